// Reset for the clk domain: asserted at once, released on clk two edges later
module span_reset_sync (
  input  logic clk,
  input  logic rst_n,
  output logic rst_sync_n
);

  logic [1:0] chain_q;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      chain_q <= '0;
    end else begin
      chain_q <= {chain_q[0], 1'b1};
    end
  end

  assign rst_sync_n = chain_q[1];

endmodule
