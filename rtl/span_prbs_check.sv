// Self-synchronising PRBS7 check of one slicer's byte a word, oldest bit in bit 0
module span_prbs_check (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [7:0] data,
  output logic       error
);

  logic [6:0]  history_q;
  logic [14:0] stream;
  logic [7:0]  predicted;
  logic        mismatch;
  logic        no_transition;

  assign stream = {data, history_q};

  always_comb begin
    for (int i = 0; i < 8; i++) begin
      predicted[i] = stream[i] ^ stream[i+1];
    end
  end

  // A stuck input is self-consistent to the predictor, so a byte with no
  // transition is an error too. PRBS7 never runs for more than seven bits.
  assign mismatch      = |(predicted ^ data);
  assign no_transition = (data == 8'h00) || (data == 8'hff);
  assign error         = mismatch || no_transition;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      history_q <= '0;
    end else begin
      history_q <= data[7:1];
    end
  end

endmodule
