// Clock-domain state of one lane: the request side of the count handshake, the
// binary search of both slicer trims, the delay-search tracker and the per-rate
// delay codes. The applied delay code walks one step at a time toward its target.
// Each step is followed by a one-word load strobe and a quiet word, so the line
// never sees a jump, and the code is steady a word either side of the strobe.
// The sweep strobes and code, the rate-move flag and the time-outs are
// registered on entry and the target is registered again, so at_target follows
// a new sweep code two words after the sequencer's own register.
module span_lane #(
  parameter int DLY_BITS   = 8,
  parameter int TRIM_BITS  = 6,
  parameter int SWEEP_FULL = 128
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
  output logic                 full_rejected,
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

  // sequencer inputs, one register from the sequencer
  logic                sweep_init_q;
  logic                sweep_result_q;
  logic                sweep_finish_q;
  logic                sweep_last_q;
  logic [DLY_BITS-1:0] sweep_code_q;
  logic                rate_move_q;
  logic                force_load_q;
  logic                timeout_cal_q;
  logic                timeout_train_q;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      sweep_init_q    <= 1'b0;
      sweep_result_q  <= 1'b0;
      sweep_finish_q  <= 1'b0;
      sweep_last_q    <= 1'b0;
      sweep_code_q    <= '0;
      rate_move_q     <= 1'b0;
      force_load_q    <= 1'b0;
      timeout_cal_q   <= 1'b0;
      timeout_train_q <= 1'b0;
    end else begin
      sweep_init_q    <= sweep_init;
      sweep_result_q  <= sweep_result;
      sweep_finish_q  <= sweep_finish;
      sweep_last_q    <= sweep_last;
      sweep_code_q    <= sweep_code;
      rate_move_q     <= rate_move;
      force_load_q    <= force_load;
      timeout_cal_q   <= timeout_cal;
      timeout_train_q <= timeout_train;
    end
  end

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
    end else if (timeout_cal_q && selected && !done) begin
      fail_a_q <= 1'b1;
      fail_b_q <= 1'b1;
    end else if (write_trim && !freeze) begin
      biased_a_q <= to_biased(write_data[TRIM_BITS-1:0]);
      biased_b_q <= to_biased(write_data[8 +: TRIM_BITS]);
    end
  end

  // delay search tracker
  logic                in_run_q;
  logic                run_from_zero_q;
  logic [LenBits-1:0]  run_length_q;
  logic [DLY_BITS-1:0] run_centre_q;
  logic [DLY_BITS-1:0] run_centre_d;
  logic [LenBits-1:0]  bounded_length_q;
  logic [DLY_BITS-1:0] bounded_centre_q;
  logic [LenBits-1:0]  any_length_q;
  logic [DLY_BITS-1:0] any_centre_q;
  logic [DLY_BITS-1:0] centre;
  logic                found;

  // run_length_q counts the clean codes of the run so far and is 0 outside a
  // run. A clean last code closes a run of run_length_q + 1 codes. The centre
  // of a run of n codes is its start plus (n - 1) / 2, so run_centre_q moves up
  // on every other clean code and no adder sits between a length and a centre.
  always_comb begin
    if (!in_run_q) begin
      run_centre_d = sweep_code_q;
    end else if (!run_length_q[0]) begin
      run_centre_d = run_centre_q + DLY_BITS'(1);
    end else begin
      run_centre_d = run_centre_q;
    end
  end

  // The longest run with errors on both sides wins, but only if it is at least
  // half as long as the longest run of all. A clean code or two inside a noisy
  // crossing also has errors on both sides, and must not beat a wide eye that
  // touches an end of the sweep. Without such a run the longest run is used.
  logic use_bounded;

  assign use_bounded = (bounded_length_q != '0) &&
                       ({bounded_length_q, 1'b0} >= {1'b0, any_length_q});
  assign found       = use_bounded || (any_length_q != '0);
  assign centre      = use_bounded ? bounded_centre_q : any_centre_q;

  // The length compares are registered. Results come at least ten words apart,
  // so each compare has settled by the time the next result uses it.
  logic run_ge_any_q;
  logic run_gt_any_q;
  logic run_gt_bounded_q;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      run_ge_any_q     <= 1'b0;
      run_gt_any_q     <= 1'b0;
      run_gt_bounded_q <= 1'b0;
    end else begin
      run_ge_any_q     <= run_length_q >= any_length_q;
      run_gt_any_q     <= run_length_q > any_length_q;
      run_gt_bounded_q <= run_length_q > bounded_length_q;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      sweeping         <= 1'b0;
      in_run_q         <= 1'b0;
      run_from_zero_q  <= 1'b0;
      run_length_q     <= '0;
      run_centre_q     <= '0;
      bounded_length_q <= '0;
      bounded_centre_q <= '0;
      any_length_q     <= '0;
      any_centre_q     <= '0;
    end else if (sweep_init_q) begin
      sweeping         <= selected;
      in_run_q         <= 1'b0;
      run_from_zero_q  <= 1'b0;
      run_length_q     <= '0;
      run_centre_q     <= '0;
      bounded_length_q <= '0;
      bounded_centre_q <= '0;
      any_length_q     <= '0;
      any_centre_q     <= '0;
    end else if (sweep_result_q && sweeping) begin
      if (!code_bad) begin
        in_run_q     <= 1'b1;
        run_length_q <= run_length_q + LenBits'(1);
        run_centre_q <= run_centre_d;
        if (!in_run_q) begin
          run_from_zero_q <= sweep_code_q == '0;
        end
        if (sweep_last_q && run_ge_any_q) begin
          any_length_q <= run_length_q + LenBits'(1);
          any_centre_q <= run_centre_d;
        end
      end else if (in_run_q) begin
        in_run_q     <= 1'b0;
        run_length_q <= '0;
        if (!run_from_zero_q && run_gt_bounded_q) begin
          bounded_length_q <= run_length_q;
          bounded_centre_q <= run_centre_q;
        end
        if (run_gt_any_q) begin
          any_length_q <= run_length_q;
          any_centre_q <= run_centre_q;
        end
      end
    end else if (sweep_finish_q) begin
      sweeping <= 1'b0;
    end
  end

  // We refuse a written full-rate code beyond the sweep, because full rate
  // would then walk the line to a code it never trained.
  logic write_full_legal;

  assign write_full_legal = int'(write_data[DLY_BITS-1:0]) < SWEEP_FULL;

  // per-rate codes and status
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      code_full     <= '0;
      code_half     <= '0;
      valid_full    <= 1'b0;
      valid_half    <= 1'b0;
      full_rejected <= 1'b0;
      train_fail    <= 1'b0;
    end else if (cal_init) begin
      valid_full    <= 1'b0;
      valid_half    <= 1'b0;
      full_rejected <= 1'b0;
      train_fail    <= 1'b0;
    end else if (sweep_finish_q && sweeping) begin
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
    end else if (timeout_train_q && selected && !done) begin
      train_fail <= 1'b1;
    end else if (!freeze) begin
      if (write_full && write_full_legal) begin
        code_full     <= write_data[DLY_BITS-1:0];
        valid_full    <= 1'b1;
        full_rejected <= 1'b0;
      end else if (write_full) begin
        full_rejected <= 1'b1;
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
  logic [DLY_BITS-1:0] target_d;
  logic [DLY_BITS-1:0] target_q;
  logic                step_pending_q;

  // On the way to full rate the code walks to its full-rate value (or to 0 if
  // there is none) before the rate changes, so full rate never applies a code
  // above its range. On the way to half rate it walks after the change.
  always_comb begin
    if (sweeping) begin
      target_d = sweep_code_q;
    end else if (rate_move_q) begin
      target_d = valid_full ? code_full : '0;
    end else if (half_rate) begin
      target_d = code_half;
    end else begin
      target_d = code_full;
    end
  end

  assign at_target = (dly_code == target_q) && !step_pending_q;

  // The compare is registered too. A code steps at most every third word, so
  // below_q and above_q always see the code it holds, and a new target only
  // starts its walk a word later.
  logic below_q;
  logic above_q;

  // One incrementer serves both directions, because x - 1 = ~(~x + 1). A
  // shared adder with a B of +1 or -1 maps to a slower carry chain.
  logic [DLY_BITS-1:0] step_flipped;
  logic [DLY_BITS-1:0] step_code;

  assign step_flipped = dly_code ^ {DLY_BITS{above_q}};
  assign step_code    = (step_flipped + DLY_BITS'(1)) ^ {DLY_BITS{above_q}};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      target_q       <= '0;
      below_q        <= 1'b0;
      above_q        <= 1'b0;
      dly_code       <= '0;
      dly_load       <= 1'b0;
      step_pending_q <= 1'b0;
    end else begin
      target_q       <= target_d;
      below_q        <= dly_code < target_q;
      above_q        <= dly_code > target_q;
      dly_load       <= step_pending_q;
      step_pending_q <= 1'b0;
      if (!step_pending_q && !dly_load && !freeze) begin
        if (below_q || above_q) begin
          dly_code       <= step_code;
          step_pending_q <= 1'b1;
        end else if (force_load_q) begin
          step_pending_q <= 1'b1;
        end
      end
    end
  end

  // Wake time, taken when the 64-word window closes. We also take off the four
  // words that the receive data register, the registered checks and the
  // acknowledge synchroniser add at least, so the figure still errs high, by one
  // or two words.
  localparam logic [9:0] WakeOffset = 10'd68;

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
