// PRBS7 (x^7 + x^6 + 1) source, WIDTH serial bits a clock, bit 0 first
module span_prbs_gen #(
  parameter int WIDTH = 16
) (
  input  logic             clk,
  input  logic             rst_n,
  output logic [WIDTH-1:0] word
);

  // stream[0] is the oldest of the last seven bits sent
  logic [6:0]        history_q;
  logic [WIDTH+6:0]  stream;

  assign stream[6:0] = history_q;

  for (genvar i = 0; i < WIDTH; i++) begin : gen_bit
    assign stream[i+7] = stream[i] ^ stream[i+1];
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      history_q <= 7'h7f;
      word      <= '0;
    end else begin
      history_q <= stream[WIDTH+6:WIDTH];
      word      <= stream[WIDTH+6:7];
    end
  end

endmodule
