// Controller for LANES data lanes of the die-to-die link. It sends PRBS7 or
// user words through a 16:8 gearbox, checks each lane's words in that lane's
// own rx_clk domain, and trains the slicer trims and the delay code of every
// lane through span_seq. Counts cross to clk by request and acknowledge, and
// codes cross the other way as quasi-static values.
module span_ctrl #(
  parameter int LANES      = 16,
  parameter int DLY_BITS   = 8,
  parameter int TRIM_BITS  = 6,
  parameter int SWEEP_FULL = 128,
  parameter int SWEEP_HALF = 256
) (
  input  logic                       clk,
  input  logic                       clk2x,
  input  logic                       rst_n,

  input  logic [16*LANES-1:0]        tx_data,
  output logic [8*LANES-1:0]         tx_byte,

  input  logic [LANES-1:0]           rx_clk,
  input  logic [16*LANES-1:0]        rx_data,
  output logic [16*LANES-1:0]        rx_word,

  output logic [DLY_BITS*LANES-1:0]  dly_code,
  output logic [LANES-1:0]           dly_load,
  output logic                       half_rate,
  output logic [TRIM_BITS*LANES-1:0] trim_a,
  output logic [TRIM_BITS*LANES-1:0] trim_b,
  output logic [2*LANES-1:0]         la_gain,
  output logic [LANES-1:0]           tx_en,
  output logic [LANES-1:0]           rx_en,
  output logic [LANES-1:0]           cal,
  output logic [LANES-1:0]           clk_en,
  output logic [LANES-1:0]           cal_fail,
  output logic [LANES-1:0]           train_fail,

  input  logic [7:0]                 reg_addr,
  input  logic [15:0]                reg_wdata,
  input  logic                       reg_write,
  input  logic                       reg_read,
  output logic [15:0]                reg_rdata
);

  // The pin's release reaches every register, the gearbox's clk2x half too,
  // from a clk flop, so no port delay eats into the 4 ns clk2x recovery window.
  logic rst_sync_n;

  span_reset_sync u_reset (
    .clk        (clk),
    .rst_n      (rst_n),
    .rst_sync_n (rst_sync_n)
  );

  // sequencer
  logic [2:0]          state_code;
  logic                rate_move;
  logic                tx_enable;
  logic                rx_enable;
  logic                clk_enable;
  logic                cal_enable;
  logic                active;
  logic                freeze;
  logic                hold;
  logic                force_load;
  logic [1:0]          mode;
  logic                request;
  logic [LANES-1:0]    selected;
  logic                cal_init;
  logic                cal_try;
  logic                cal_decide;
  logic [2:0]          cal_bit;
  logic                sweep_init;
  logic                sweep_result;
  logic                sweep_finish;
  logic [DLY_BITS-1:0] sweep_code;
  logic                sweep_last;
  logic                wake_wait;
  logic [9:0]          wake_timer;
  logic                timeout_cal;
  logic                timeout_train;

  logic                rate_request;
  logic                idle_request;
  logic                retrain;

  logic [LANES-1:0]    lane_done;
  logic [LANES-1:0]    lane_at_target;
  logic [LANES-1:0]    code_bad;
  logic [LANES-1:0]    valid_full;
  logic [LANES-1:0]    valid_half;
  logic [LANES-1:0]    write_trim;
  logic [LANES-1:0]    write_full;
  logic [LANES-1:0]    write_half;
  logic [LANES-1:0]    write_gain;
  logic [15:0]         write_data;

  logic [2:0]                read_offset;
  logic [16*LANES-1:0]       lane_values;

  span_seq #(
    .LANES      (LANES),
    .DLY_BITS   (DLY_BITS),
    .SWEEP_FULL (SWEEP_FULL),
    .SWEEP_HALF (SWEEP_HALF)
  ) u_seq (
    .clk             (clk),
    .rst_n           (rst_sync_n),
    .rate_request    (rate_request),
    .idle_request    (idle_request),
    .retrain         (retrain),
    .lane_done       (lane_done),
    .lane_at_target  (lane_at_target),
    .lane_valid_full (valid_full),
    .lane_valid_half (valid_half),
    .lane_failed     (cal_fail | train_fail),
    .state_code      (state_code),
    .half_rate       (half_rate),
    .rate_move       (rate_move),
    .tx_enable       (tx_enable),
    .rx_enable       (rx_enable),
    .clk_enable      (clk_enable),
    .cal             (cal_enable),
    .active          (active),
    .freeze          (freeze),
    .hold            (hold),
    .force_load      (force_load),
    .mode            (mode),
    .request         (request),
    .selected        (selected),
    .cal_init        (cal_init),
    .cal_try         (cal_try),
    .cal_decide      (cal_decide),
    .cal_bit         (cal_bit),
    .sweep_init      (sweep_init),
    .sweep_result    (sweep_result),
    .sweep_finish    (sweep_finish),
    .sweep_code      (sweep_code),
    .sweep_last      (sweep_last),
    .wake_wait       (wake_wait),
    .wake_timer      (wake_timer),
    .timeout_cal     (timeout_cal),
    .timeout_train   (timeout_train)
  );

  assign tx_en  = {LANES{tx_enable}};
  assign rx_en  = {LANES{rx_enable}};
  assign cal    = {LANES{cal_enable}};
  assign clk_en = {LANES{clk_enable}};

  // transmit
  logic [15:0]         prbs_word;
  logic [16*LANES-1:0] tx_word;

  span_prbs_gen #(
    .WIDTH (16)
  ) u_prbs (
    .clk   (clk),
    .rst_n (rst_sync_n),
    .word  (prbs_word)
  );

  assign tx_word = active ? tx_data : {LANES{prbs_word}};

  span_tx_gearbox #(
    .LANES (LANES)
  ) u_gearbox (
    .clk     (clk),
    .clk2x   (clk2x),
    .rst_n   (rst_sync_n),
    .word    (tx_word),
    .tx_byte (tx_byte)
  );

  // lanes
  for (genvar lane = 0; lane < LANES; lane++) begin : gen_lane
    span_lane_unit #(
      .DLY_BITS   (DLY_BITS),
      .TRIM_BITS  (TRIM_BITS),
      .SWEEP_FULL (SWEEP_FULL)
    ) u_unit (
      .clk           (clk),
      .rst_n         (rst_sync_n),
      .rx_clk        (rx_clk[lane]),
      .half_rate     (half_rate),
      .rate_move     (rate_move),
      .hold          (hold),
      .freeze        (freeze),
      .force_load    (force_load),
      .active        (active),
      .mode          (mode),
      .request       (request),
      .selected      (selected[lane]),
      .cal_init      (cal_init),
      .cal_try       (cal_try),
      .cal_decide    (cal_decide),
      .cal_bit       (cal_bit),
      .sweep_init    (sweep_init),
      .sweep_result  (sweep_result),
      .sweep_finish  (sweep_finish),
      .sweep_code    (sweep_code),
      .sweep_last    (sweep_last),
      .wake_wait     (wake_wait),
      .wake_timer    (wake_timer),
      .timeout_cal   (timeout_cal),
      .timeout_train (timeout_train),
      .write_trim    (write_trim[lane]),
      .write_full    (write_full[lane]),
      .write_half    (write_half[lane]),
      .write_gain    (write_gain[lane]),
      .write_data    (write_data),
      .read_offset   (read_offset),
      .read_value    (lane_values[16*lane +: 16]),
      .rx_data       (rx_data[16*lane +: 16]),
      .rx_word       (rx_word[16*lane +: 16]),
      .done          (lane_done[lane]),
      .at_target     (lane_at_target[lane]),
      .code_bad      (code_bad[lane]),
      .trim_a        (trim_a[TRIM_BITS*lane +: TRIM_BITS]),
      .trim_b        (trim_b[TRIM_BITS*lane +: TRIM_BITS]),
      .la_gain       (la_gain[2*lane +: 2]),
      .dly_code      (dly_code[DLY_BITS*lane +: DLY_BITS]),
      .dly_load      (dly_load[lane]),
      .valid_full    (valid_full[lane]),
      .valid_half    (valid_half[lane]),
      .cal_fail      (cal_fail[lane]),
      .train_fail    (train_fail[lane])
    );
  end

  // registers
  span_regs #(
    .LANES     (LANES),
    .DLY_BITS  (DLY_BITS),
    .TRIM_BITS (TRIM_BITS)
  ) u_regs (
    .clk          (clk),
    .rst_n        (rst_sync_n),
    .reg_addr     (reg_addr),
    .reg_wdata    (reg_wdata),
    .reg_write    (reg_write),
    .reg_read     (reg_read),
    .reg_rdata    (reg_rdata),
    .rate_request (rate_request),
    .idle_request (idle_request),
    .retrain      (retrain),
    .write_trim   (write_trim),
    .write_full   (write_full),
    .write_half   (write_half),
    .write_gain   (write_gain),
    .write_data   (write_data),
    .state_code   (state_code),
    .half_rate    (half_rate),
    .cal_fail     (cal_fail),
    .train_fail   (train_fail),
    .valid_full   (valid_full),
    .valid_half   (valid_half),
    .read_offset  (read_offset),
    .lane_values  (lane_values),
    .tx_en        (tx_en),
    .rx_en        (rx_en),
    .cal          (cal),
    .clk_en       (clk_en)
  );

endmodule
