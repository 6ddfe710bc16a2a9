// Clock-domain state of one lane: the request side of the count handshake, the
// binary search of both slicer trims, the delay-search tracker and the per-rate
// delay codes. The applied delay code walks one step at a time toward its target.
// Each step is followed by a one-word load strobe and a quiet word, so the line
// never sees a jump, and the code is steady a word either side of the strobe.
module span_lane #(
  parameter int DLY_BITS   = 8,
  parameter int TRIM_BITS  = 6
) (
  input  logic                 clk,
  input  logic                 rst_n,

  // sequencer
  input  logic                 half_rate,
  input  logic                 rate_move,
  input  logic                 hold,
  input  logic                 freeze,
  input  logic                 force_load,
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

  // rx_clk side
  output logic                 req,
  input  logic                 ack,
  input  logic [6:0]           count_a,
  input  logic [6:0]           count_b,

  // register writes
  input  logic                 write_trim,
  input  logic                 write_full,
  input  logic                 write_half,
  input  logic                 write_gain,
  input  logic [15:0]          write_data,

  output logic                 done,
  output logic                 at_target,
  output logic                 code_bad,
  output logic [TRIM_BITS-1:0] trim_a,
  output logic [TRIM_BITS-1:0] trim_b,
  output logic [1:0]           la_gain,
  output logic [DLY_BITS-1:0]  dly_code,
  output logic                 dly_load,
  output logic [DLY_BITS-1:0]  code_full,
  output logic [DLY_BITS-1:0]  code_half,
  output logic                 valid_full,
  output logic                 valid_half,
  output logic                 cal_fail,
  output logic                 train_fail,
  output logic [9:0]           wake_cycles
);

  localparam int MagBits  = TRIM_BITS - 1;
  localparam int TrimZero = 1 << MagBits;
  localparam int MagMax   = TrimZero - 1;
  localparam int LenBits  = DLY_BITS + 1;
  localparam int Samples  = 64;

  logic sweeping;

  // handshake
  logic [1:0] ack_sync_q;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ack_sync_q <= '0;
      req        <= 1'b0;
    end else begin
      ack_sync_q <= {ack_sync_q[0], ack};
      if (hold) begin
        req <= 1'b0;
      end else if (request && selected) begin
        req <= ~req;
      end
    end
  end

  assign done     = req == ack_sync_q[1];
  assign code_bad = (count_a != '0) || (count_b != '0);

  // Trims are searched biased by 32 (u = t + 32) and driven in sign and
  // magnitude. u = 0 stands for -32, which the slicer cannot take, so it is
  // driven as -31.
  logic [TRIM_BITS-1:0] biased_a_q;
  logic [TRIM_BITS-1:0] biased_b_q;
  logic                 fail_a_q;
  logic                 fail_b_q;

  function automatic logic [TRIM_BITS-1:0] to_sign_magnitude(input logic [TRIM_BITS-1:0] biased);
    logic [TRIM_BITS-1:0] negative;
    if (biased[MagBits]) begin
      return {1'b0, biased[MagBits-1:0]};
    end
    negative = TRIM_BITS'(TrimZero) - biased;
    if (negative[MagBits]) begin
      return {1'b1, MagBits'(MagMax)};
    end
    return {1'b1, negative[MagBits-1:0]};
  endfunction

  function automatic logic [TRIM_BITS-1:0] to_biased(input logic [TRIM_BITS-1:0] sign_magnitude);
    logic [MagBits-1:0] magnitude;
    magnitude = sign_magnitude[MagBits-1:0];
    if (sign_magnitude[MagBits]) begin
      return TRIM_BITS'(TrimZero) - TRIM_BITS'(magnitude);
    end
    return TRIM_BITS'(TrimZero) + TRIM_BITS'(magnitude);
  endfunction

  assign trim_a   = to_sign_magnitude(biased_a_q);
  assign trim_b   = to_sign_magnitude(biased_b_q);
  assign cal_fail = fail_a_q || fail_b_q;

  logic more_ones_a;
  logic more_ones_b;

  assign more_ones_a = count_a > 7'(Samples / 2);
  assign more_ones_b = count_b > 7'(Samples / 2);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      biased_a_q <= TRIM_BITS'(TrimZero);
      biased_b_q <= TRIM_BITS'(TrimZero);
      fail_a_q   <= 1'b0;
      fail_b_q   <= 1'b0;
    end else if (cal_init) begin
      biased_a_q <= '0;
      biased_b_q <= '0;
      fail_a_q   <= 1'b0;
      fail_b_q   <= 1'b0;
    end else if (cal_try) begin
      biased_a_q[cal_bit] <= 1'b1;
      biased_b_q[cal_bit] <= 1'b1;
    end else if (cal_decide) begin
      biased_a_q[cal_bit] <= more_ones_a;
      biased_b_q[cal_bit] <= more_ones_b;

      // the last trial sits at an end of the range
      if (cal_bit == '0) begin
        fail_a_q <= (more_ones_a && biased_a_q == '1 && count_a == 7'(Samples)) ||
                    (!more_ones_a && biased_a_q == TRIM_BITS'(1) && count_a == '0);
        fail_b_q <= (more_ones_b && biased_b_q == '1 && count_b == 7'(Samples)) ||
                    (!more_ones_b && biased_b_q == TRIM_BITS'(1) && count_b == '0);
      end
    end else if (timeout_cal && selected && !done) begin
      fail_a_q <= 1'b1;
      fail_b_q <= 1'b1;
    end else if (write_trim && !freeze) begin
      biased_a_q <= to_biased(write_data[TRIM_BITS-1:0]);
      biased_b_q <= to_biased(write_data[8 +: TRIM_BITS]);
    end
  end

  // delay search tracker
  logic                in_run_q;
  logic [DLY_BITS-1:0] run_start_q;
  logic [DLY_BITS-1:0] bounded_start_q;
  logic [LenBits-1:0]  bounded_length_q;
  logic [DLY_BITS-1:0] any_start_q;
  logic [LenBits-1:0]  any_length_q;
  logic [DLY_BITS-1:0] open_start;
  logic [LenBits-1:0]  open_length;
  logic [LenBits-1:0]  closed_length;
  logic [DLY_BITS-1:0] centre;
  logic                found;

  assign open_start    = in_run_q ? run_start_q : sweep_code;
  assign open_length   = LenBits'(sweep_code) - LenBits'(open_start) + LenBits'(1);
  assign closed_length = LenBits'(sweep_code) - LenBits'(run_start_q);

  // The longest run with errors on both sides wins, but only if it is at least
  // half as long as the longest run of all. A clean code or two inside a noisy
  // crossing also has errors on both sides, and must not beat a wide eye that
  // touches an end of the sweep. Without such a run the longest run is used.
  logic use_bounded;

  assign use_bounded = (bounded_length_q != '0) &&
                       ({bounded_length_q, 1'b0} >= {1'b0, any_length_q});

  always_comb begin
    found  = 1'b1;
    centre = '0;
    if (use_bounded) begin
      centre = bounded_start_q + DLY_BITS'((bounded_length_q - LenBits'(1)) >> 1);
    end else if (any_length_q != '0) begin
      centre = any_start_q + DLY_BITS'((any_length_q - LenBits'(1)) >> 1);
    end else begin
      found = 1'b0;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      sweeping         <= 1'b0;
      in_run_q         <= 1'b0;
      run_start_q      <= '0;
      bounded_start_q  <= '0;
      bounded_length_q <= '0;
      any_start_q      <= '0;
      any_length_q     <= '0;
    end else if (sweep_init) begin
      sweeping         <= selected;
      in_run_q         <= 1'b0;
      run_start_q      <= '0;
      bounded_start_q  <= '0;
      bounded_length_q <= '0;
      any_start_q      <= '0;
      any_length_q     <= '0;
    end else if (sweep_result && sweeping) begin
      if (!code_bad) begin
        if (!in_run_q) begin
          in_run_q    <= 1'b1;
          run_start_q <= sweep_code;
        end
        if (sweep_last && open_length > any_length_q) begin
          any_start_q  <= open_start;
          any_length_q <= open_length;
        end
      end else if (in_run_q) begin
        in_run_q <= 1'b0;
        if (run_start_q != '0 && closed_length > bounded_length_q) begin
          bounded_start_q  <= run_start_q;
          bounded_length_q <= closed_length;
        end
        if (closed_length > any_length_q) begin
          any_start_q  <= run_start_q;
          any_length_q <= closed_length;
        end
      end
    end else if (sweep_finish) begin
      sweeping <= 1'b0;
    end
  end

  // per-rate codes and status
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      code_full  <= '0;
      code_half  <= '0;
      valid_full <= 1'b0;
      valid_half <= 1'b0;
      train_fail <= 1'b0;
    end else if (cal_init) begin
      valid_full <= 1'b0;
      valid_half <= 1'b0;
      train_fail <= 1'b0;
    end else if (sweep_finish && sweeping) begin
      if (!found) begin
        train_fail <= 1'b1;
      end
      if (half_rate) begin
        code_half  <= centre;
        valid_half <= 1'b1;
      end else begin
        code_full  <= centre;
        valid_full <= 1'b1;
      end
    end else if (timeout_train && selected && !done) begin
      train_fail <= 1'b1;
    end else if (!freeze) begin
      if (write_full) begin
        code_full  <= write_data[DLY_BITS-1:0];
        valid_full <= 1'b1;
      end
      if (write_half) begin
        code_half  <= write_data[DLY_BITS-1:0];
        valid_half <= 1'b1;
      end
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      la_gain <= 2'b10;
    end else if (write_gain && !freeze) begin
      la_gain <= write_data[1:0];
    end
  end

  // applied code, one step every three words
  logic [DLY_BITS-1:0] target;
  logic                step_pending_q;

  // On the way to full rate the code walks to its full-rate value (or to 0 if
  // there is none) before the rate changes, so full rate never applies a code
  // above its range. On the way to half rate it walks after the change.
  always_comb begin
    if (sweeping) begin
      target = sweep_code;
    end else if (rate_move) begin
      target = valid_full ? code_full : '0;
    end else if (half_rate) begin
      target = code_half;
    end else begin
      target = code_full;
    end
  end

  assign at_target = (dly_code == target) && !step_pending_q;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      dly_code       <= '0;
      dly_load       <= 1'b0;
      step_pending_q <= 1'b0;
    end else begin
      dly_load       <= step_pending_q;
      step_pending_q <= 1'b0;
      if (!step_pending_q && !dly_load && !freeze) begin
        if (dly_code < target) begin
          dly_code       <= dly_code + DLY_BITS'(1);
          step_pending_q <= 1'b1;
        end else if (dly_code > target) begin
          dly_code       <= dly_code - DLY_BITS'(1);
          step_pending_q <= 1'b1;
        end else if (force_load) begin
          step_pending_q <= 1'b1;
        end
      end
    end
  end

  // Wake time, taken when the 64-word window closes. We also take off the three
  // words that the receive data register and the acknowledge synchroniser add at
  // least, so the figure still errs high, by one or two words.
  localparam logic [9:0] WakeOffset = 10'd67;

  logic wake_pending_q;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      wake_pending_q <= 1'b0;
      wake_cycles    <= '0;
    end else if (request && selected && wake_wait) begin
      wake_pending_q <= 1'b1;
    end else if (wake_pending_q && done) begin
      wake_pending_q <= 1'b0;
      wake_cycles    <= (wake_timer > WakeOffset) ? wake_timer - WakeOffset : '0;
    end else if (!wake_wait) begin
      wake_pending_q <= 1'b0;
    end
  end

endmodule
