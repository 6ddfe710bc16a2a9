// 16:8 transmit gearbox on clk2x, low byte first
module span_tx_gearbox #(
  parameter int LANES = 16
) (
  input  logic               clk,
  input  logic               clk2x,
  input  logic               rst_n,
  input  logic [16*LANES-1:0] word,
  output logic [8*LANES-1:0]  tx_byte
);

  logic                word_toggle_q;
  logic                toggle_seen_q;
  logic [8*LANES-1:0]  high_q;
  logic                first_half;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      word_toggle_q <= 1'b0;
    end else begin
      word_toggle_q <= ~word_toggle_q;
    end
  end

  // clk and clk2x rise together, so the clk2x edge in the middle of a word is
  // the first to see it. The word is taken there, which leaves half a word
  // from clk for the input and for word_toggle_q.
  assign first_half = word_toggle_q != toggle_seen_q;

  always_ff @(posedge clk2x or negedge rst_n) begin
    if (!rst_n) begin
      toggle_seen_q <= 1'b0;
      tx_byte       <= '0;
      high_q        <= '0;
    end else begin
      toggle_seen_q <= word_toggle_q;
      if (first_half) begin
        for (int lane = 0; lane < LANES; lane++) begin
          tx_byte[8*lane +: 8] <= word[16*lane +: 8];
          high_q[8*lane +: 8]  <= word[16*lane + 8 +: 8];
        end
      end else begin
        tx_byte <= high_q;
      end
    end
  end

endmodule
