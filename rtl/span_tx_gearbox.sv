// 16:8 transmit gearbox, low byte first. The word is registered on clk, and
// clk2x flops take its low and high byte in turn under a byte phase flop. The
// low byte of a word leaves on the clk2x edge in the middle of the word after
// it is registered, and the high byte on the next clk2x edge.
module span_tx_gearbox #(
  parameter int LANES       = 16,
  parameter int GROUP_LANES = 1
) (
  input  logic                clk,
  input  logic                clk2x,
  input  logic                rst_n,
  input  logic [16*LANES-1:0] word,
  output logic [8*LANES-1:0]  tx_byte
);

  localparam int Groups = (LANES + GROUP_LANES - 1) / GROUP_LANES;

  // Word and start on clk. Both crossings into clk2x depend on the two clock
  // trees' latencies. word_q is taken a clk2x period after its clk edge, so its
  // setup window is 4 ns less the clk tree's latency over the clk2x tree's. At
  // the clk2x edge that coincides with a clk edge high_phase_q is 1 and word_q
  // is not taken, so that hold check is false and the constraints move it one
  // clk2x period back. run_q has no such exception: the start relies on that
  // coincident edge not seeing it, so its hold check there is real.
  logic [16*LANES-1:0] word_q;
  logic                run_q;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      word_q <= '0;
      run_q  <= 1'b0;
    end else begin
      word_q <= word;
      run_q  <= 1'b1;
    end
  end

  // Byte phase, one flop for each group of lanes to keep the fanout low. run_q
  // rises on a clk edge, so the first clk2x edge to see it is the one in the
  // middle of a word, and every phase flop starts there with the low byte.
  // Until then the bytes take word_q, which still holds its reset value.
  logic [Groups-1:0]  high_phase_q;
  logic [8*LANES-1:0] high_q;

  always_ff @(posedge clk2x or negedge rst_n) begin
    if (!rst_n) begin
      high_phase_q <= '0;
    end else begin
      for (int group = 0; group < Groups; group++) begin
        high_phase_q[group] <= run_q && !high_phase_q[group];
      end
    end
  end

  always_ff @(posedge clk2x or negedge rst_n) begin
    if (!rst_n) begin
      tx_byte <= '0;
      high_q  <= '0;
    end else begin
      for (int lane = 0; lane < LANES; lane++) begin
        if (high_phase_q[lane / GROUP_LANES]) begin
          tx_byte[8*lane +: 8] <= high_q[8*lane +: 8];
        end else begin
          tx_byte[8*lane +: 8] <= word_q[16*lane +: 8];
          high_q[8*lane +: 8]  <= word_q[16*lane + 8 +: 8];
        end
      end
    end
  end

endmodule
