// One lane of the controller as the flow hardens it: the clk side (span_lane)
// and the lane's own rx_clk side (span_rx_lane), joined by the count handshake.
// The lane's own registers are read here, by the offset that span_regs sends,
// and registered, so only 16 bits a lane travel to the register port.
module span_lane_unit #(
  parameter int DLY_BITS   = 8,
  parameter int TRIM_BITS  = 6,
  parameter int SWEEP_FULL = 128
) (
  input  logic                 clk,
  input  logic                 rst_n,
  input  logic                 rx_clk,

  // sequencer
  input  logic                 half_rate,
  input  logic                 rate_move,
  input  logic                 hold,
  input  logic                 freeze,
  input  logic                 force_load,
  input  logic                 active,
  input  logic [1:0]           mode,
  input  logic                 request,
  input  logic                 selected,
  input  logic                 cal_init,
  input  logic                 cal_try,
  input  logic                 cal_decide,
  input  logic [2:0]           cal_bit,
  input  logic                 sweep_init,
  input  logic                 sweep_result,
  input  logic                 sweep_finish,
  input  logic [DLY_BITS-1:0]  sweep_code,
  input  logic                 sweep_last,
  input  logic                 wake_wait,
  input  logic [9:0]           wake_timer,
  input  logic                 timeout_cal,
  input  logic                 timeout_train,

  // register writes
  input  logic                 write_trim,
  input  logic                 write_full,
  input  logic                 write_half,
  input  logic                 write_gain,
  input  logic [15:0]          write_data,
  input  logic [2:0]           read_offset,
  output logic [15:0]          read_value,

  // receive words
  input  logic [15:0]          rx_data,
  output logic [15:0]          rx_word,

  output logic                 done,
  output logic                 at_target,
  output logic                 code_bad,
  output logic [TRIM_BITS-1:0] trim_a,
  output logic [TRIM_BITS-1:0] trim_b,
  output logic [1:0]           la_gain,
  output logic [DLY_BITS-1:0]  dly_code,
  output logic                 dly_load,
  output logic                 valid_full,
  output logic                 valid_half,
  output logic                 cal_fail,
  output logic                 train_fail
);

  import span_pkg::*;

  logic [DLY_BITS-1:0] code_full;
  logic [DLY_BITS-1:0] code_half;
  logic [9:0]          wake_cycles;
  logic                full_rejected;

  logic       req;
  logic       ack;
  logic [6:0] count_a;
  logic [6:0] count_b;

  span_rx_lane u_rx (
    .rx_clk  (rx_clk),
    .rst_n   (rst_n),
    .hold    (hold),
    .rx_data (rx_data),
    .active  (active),
    .mode    (mode),
    .req     (req),
    .ack     (ack),
    .count_a (count_a),
    .count_b (count_b),
    .rx_word (rx_word)
  );

  span_lane #(
    .DLY_BITS   (DLY_BITS),
    .TRIM_BITS  (TRIM_BITS),
    .SWEEP_FULL (SWEEP_FULL)
  ) u_lane (
    .clk           (clk),
    .rst_n         (rst_n),
    .half_rate     (half_rate),
    .rate_move     (rate_move),
    .hold          (hold),
    .freeze        (freeze),
    .force_load    (force_load),
    .request       (request),
    .selected      (selected),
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
    .req           (req),
    .ack           (ack),
    .count_a       (count_a),
    .count_b       (count_b),
    .write_trim    (write_trim),
    .write_full    (write_full),
    .write_half    (write_half),
    .write_gain    (write_gain),
    .write_data    (write_data),
    .done          (done),
    .at_target     (at_target),
    .code_bad      (code_bad),
    .trim_a        (trim_a),
    .trim_b        (trim_b),
    .la_gain       (la_gain),
    .dly_code      (dly_code),
    .dly_load      (dly_load),
    .code_full     (code_full),
    .code_half     (code_half),
    .valid_full    (valid_full),
    .valid_half    (valid_half),
    .full_rejected (full_rejected),
    .cal_fail      (cal_fail),
    .train_fail    (train_fail),
    .wake_cycles   (wake_cycles)
  );

  // register read, beside the lane's own codes, registered before it travels
  logic [15:0] read_next;

  always_comb begin
    read_next = '0;
    case (read_offset)
      LaneTrim: begin
        read_next[TRIM_BITS-1:0]  = trim_a;
        read_next[8 +: TRIM_BITS] = trim_b;
      end
      LaneFull: begin
        read_next[DLY_BITS-1:0] = code_full;
        read_next[14]           = full_rejected;
        read_next[15]           = valid_full;
      end
      LaneHalf: begin
        read_next[DLY_BITS-1:0] = code_half;
        read_next[15]           = valid_half;
      end
      LaneGain: read_next[1:0]          = la_gain;
      LaneCode: read_next[DLY_BITS-1:0] = dly_code;
      LaneWake: read_next[9:0]          = wake_cycles;
      default: ;
    endcase
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      read_value <= '0;
    end else begin
      read_value <= read_next;
    end
  end

endmodule
