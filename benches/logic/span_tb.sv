// Testbench top for span_ctrl: bench clocks and per-lane receive timing
`timescale 1ps / 1ps
module span_tb;

  localparam int LANES      = 16;
  localparam int PhaseBits  = 16;

  // written by the Python harness
  int unsigned                half_period_ps = 2000;
  logic [PhaseBits*LANES-1:0] rx_phase_ps = '0;
  logic [16*LANES-1:0]        rx_next = '0;
  logic [LANES-1:0]           rx_stop = '0;

  logic                       clk = 1'b0;
  logic                       clk2x = 1'b0;
  logic                       rst_n;
  logic [16*LANES-1:0]        tx_data;
  logic [8*LANES-1:0]         tx_byte;
  logic [16*LANES-1:0]        tx_pair;
  logic [LANES-1:0]           rx_clk = '0;
  logic [16*LANES-1:0]        rx_data = '0;
  logic [16*LANES-1:0]        rx_word;
  logic [8*LANES-1:0]         dly_code;
  logic [LANES-1:0]           dly_load;
  logic                       half_rate;
  logic [6*LANES-1:0]         trim_a;
  logic [6*LANES-1:0]         trim_b;
  logic [2*LANES-1:0]         la_gain;
  logic [LANES-1:0]           tx_en;
  logic [LANES-1:0]           rx_en;
  logic [LANES-1:0]           cal;
  logic [LANES-1:0]           clk_en;
  logic [LANES-1:0]           cal_fail;
  logic [LANES-1:0]           train_fail;
  logic [7:0]                 reg_addr;
  logic [15:0]                reg_wdata;
  logic                       reg_write;
  logic                       reg_read;
  logic [15:0]                reg_rdata;

  // Both clocks change in one process with blocking assignments, so every
  // flop on either clock samples the values from before the shared edge.
  always begin
    #(half_period_ps * 1ps);
    clk2x = ~clk2x;
    if (clk2x) begin
      clk = ~clk;
    end
  end

  // each lane's word clock is clk delayed by its own phase, or held still
  for (genvar lane = 0; lane < LANES; lane++) begin : gen_lane
    always @(clk) begin
      if (!rx_stop[lane]) begin
        rx_clk[lane] <= #(rx_phase_ps[PhaseBits*lane +: PhaseBits] * 1ps) clk;
      end
    end

    always @(posedge rx_clk[lane]) begin
      rx_data[16*lane +: 16] <= rx_next[16*lane +: 16];
    end

    // the two bytes the serialiser took in the last word, first in [7:0]
    always @(posedge clk2x) begin
      tx_pair[16*lane +: 16] <= {tx_byte[8*lane +: 8], tx_pair[16*lane + 8 +: 8]};
    end
  end

  span_ctrl u_dut (
    .clk        (clk),
    .clk2x      (clk2x),
    .rst_n      (rst_n),
    .tx_data    (tx_data),
    .tx_byte    (tx_byte),
    .rx_clk     (rx_clk),
    .rx_data    (rx_data),
    .rx_word    (rx_word),
    .dly_code   (dly_code),
    .dly_load   (dly_load),
    .half_rate  (half_rate),
    .trim_a     (trim_a),
    .trim_b     (trim_b),
    .la_gain    (la_gain),
    .tx_en      (tx_en),
    .rx_en      (rx_en),
    .cal        (cal),
    .clk_en     (clk_en),
    .cal_fail   (cal_fail),
    .train_fail (train_fail),
    .reg_addr   (reg_addr),
    .reg_wdata  (reg_wdata),
    .reg_write  (reg_write),
    .reg_read   (reg_read),
    .reg_rdata  (reg_rdata)
  );

endmodule
