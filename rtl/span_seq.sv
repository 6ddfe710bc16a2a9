// Link sequencer shared by all lanes. After reset it calibrates the slicer
// offsets, sweeps the delay code of the current rate, waits for every lane's
// code to walk to its trained value, and then holds ACTIVE, from where it
// leaves for idle, a rate change or a retrain. Every lane steps through
// calibration and the sweep in lockstep, and a count handshake that does not
// come back within its time-out sends the link to FAIL. The 16-lane done and
// at-target reductions are registered, and StepMove and StepArrive ignore the
// at-target reduction until a new target has had time to reach it.
module span_seq #(
  parameter int LANES      = 16,
  parameter int DLY_BITS   = 8,
  parameter int SWEEP_FULL = 128,
  parameter int SWEEP_HALF = 256
) (
  input  logic                clk,
  input  logic                rst_n,

  input  logic                rate_request,
  input  logic                idle_request,
  input  logic                retrain,

  input  logic [LANES-1:0]    lane_done,
  input  logic [LANES-1:0]    lane_at_target,
  input  logic [LANES-1:0]    lane_valid_full,
  input  logic [LANES-1:0]    lane_valid_half,
  input  logic [LANES-1:0]    lane_failed,

  output logic [2:0]          state_code,
  output logic                half_rate,
  output logic                rate_move,
  output logic                tx_enable,
  output logic                rx_enable,
  output logic                clk_enable,
  output logic                cal,
  output logic                active,
  output logic                freeze,
  output logic                hold,
  output logic                force_load,
  output logic [1:0]          mode,
  output logic                request,
  output logic [LANES-1:0]    selected,
  output logic                cal_init,
  output logic                cal_try,
  output logic                cal_decide,
  output logic [2:0]          cal_bit,
  output logic                sweep_init,
  output logic                sweep_result,
  output logic                sweep_finish,
  output logic [DLY_BITS-1:0] sweep_code,
  output logic                sweep_last,
  output logic                wake_wait,
  output logic [9:0]          wake_timer,
  output logic                timeout_cal,
  output logic                timeout_train
);

  import span_pkg::*;

  typedef enum logic [2:0] {
    StReset      = 3'd0,
    StOffsetCal  = 3'd1,
    StDelayTrain = 3'd2,
    StActive     = 3'd3,
    StIdle       = 3'd4,
    StWake       = 3'd5,
    StFail       = 3'd6,
    StRate       = 3'd7
  } state_e;

  typedef enum logic [3:0] {
    StepHold    = 4'd0,
    StepSettle  = 4'd1,
    StepStart   = 4'd2,
    StepMove    = 4'd3,
    StepPause   = 4'd4,
    StepRequest = 4'd5,
    StepAck     = 4'd6,
    StepResult  = 4'd7,
    StepArrive  = 4'd8
  } step_e;

  localparam int TimerBits   = 10;
  localparam int ResetWords  = 8;
  localparam int HoldWords   = 8;
  // Waking 16 lanes loads the bias line for about 0.6 us (80 words at 2 Gb/s),
  // so we wait 256 words after the enables rise before calibrating.
  localparam int EnableWords = 256;
  localparam int SettleWords = 8;
  localparam int PauseWords  = 2;
  localparam int CountLimit  = 64;
  localparam int WakeLimit   = 512;

  // A new sweep code, rate move or sweep finish passes two lane registers
  // before at_target follows it, and all_at_target_q adds a third word. The
  // reduction register also takes one word of the two-word pause between a
  // load and the request, so the sweep keeps the same distance from dly_load
  // to the count.
  localparam int TargetWords    = 3;
  localparam int LoadPauseWords = PauseWords - 1;

  state_e                 state_q, state_d;
  step_e                  step_q, step_d;
  logic [TimerBits-1:0]   timer_q, timer_d;
  logic [2:0]             bit_q, bit_d;
  logic [DLY_BITS-1:0]    code_q, code_d;
  logic [LANES-1:0]       selected_q, selected_d;
  logic                   half_rate_q, half_rate_d;
  logic                   clk_enable_q, clk_enable_d;
  logic [1:0]             mode_q, mode_d;
  logic [9:0]             wake_timer_q;

  logic                   all_done_q;
  logic                   all_at_target_q;
  logic [DLY_BITS-1:0]    last_code;
  logic                   code_last_q;
  logic [LANES-1:0]       valid_next_rate;

  assign last_code       = half_rate_q ? DLY_BITS'(SWEEP_HALF - 1) : DLY_BITS'(SWEEP_FULL - 1);
  assign valid_next_rate = rate_request ? lane_valid_half : lane_valid_full;

  // Lane reductions, a word late. A request clears all_done_q, because the
  // lanes' done only falls in the word after it.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      all_done_q      <= 1'b0;
      all_at_target_q <= 1'b0;
    end else begin
      all_done_q      <= !request && &(lane_done | ~selected_q);
      all_at_target_q <= &(lane_at_target | ~selected_q);
    end
  end

  // The last-code compare is registered. The code changes only at a result
  // and the next result comes at least ten words later.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      code_last_q <= 1'b0;
    end else begin
      code_last_q <= code_q == last_code;
    end
  end

  // timer_q counts words within a step
  function automatic logic reached(input logic [TimerBits-1:0] timer, input int words);
    return timer == TimerBits'(words - 1);
  endfunction

  function automatic logic passed(input logic [TimerBits-1:0] timer, input int words);
    return timer >= TimerBits'(words);
  endfunction

  always_comb begin
    state_d      = state_q;
    step_d       = step_q;
    timer_d      = timer_q + TimerBits'(1);
    bit_d        = bit_q;
    code_d       = code_q;
    selected_d   = selected_q;
    half_rate_d  = half_rate_q;
    clk_enable_d = clk_enable_q;
    mode_d       = mode_q;

    force_load    = 1'b0;
    request       = 1'b0;
    sweep_init    = 1'b0;
    sweep_result  = 1'b0;
    sweep_finish  = 1'b0;
    timeout_cal   = 1'b0;
    timeout_train = 1'b0;

    case (state_q)
      StReset: begin
        if (reached(timer_q, ResetWords)) begin
          state_d      = StOffsetCal;
          step_d       = StepHold;
          timer_d      = '0;
          clk_enable_d = 1'b1;
        end
      end

      StOffsetCal: begin
        case (step_q)
          StepHold: begin
            selected_d = '1;
            mode_d     = ModeOnes;
            if (reached(timer_q, HoldWords)) begin
              step_d  = StepSettle;
              timer_d = '0;
            end
          end
          StepSettle: begin
            // The line keeps its last code through our reset, so we load ours
            // once. The lanes register force_load, so we raise it a word before
            // the step ends to keep three words from dly_load to the first count.
            if (reached(timer_q, EnableWords - 1)) begin
              force_load = 1'b1;
            end
            if (reached(timer_q, EnableWords)) begin
              step_d = StepStart;
              bit_d  = 3'd5;
            end
          end
          StepStart: begin
            step_d  = StepPause;
            timer_d = '0;
          end
          StepPause: begin
            if (reached(timer_q, PauseWords)) begin
              step_d = StepRequest;
            end
          end
          StepRequest: begin
            request = 1'b1;
            step_d  = StepAck;
            timer_d = '0;
          end
          StepAck: begin
            if (all_done_q) begin
              step_d = StepResult;
            end else if (reached(timer_q, CountLimit)) begin
              timeout_cal = 1'b1;
              state_d     = StFail;
            end
          end
          StepResult: begin
            if (bit_q == '0) begin
              state_d = StDelayTrain;
              step_d  = StepSettle;
              timer_d = '0;
            end else begin
              bit_d  = bit_q - 3'd1;
              step_d = StepStart;
            end
          end
          default: step_d = StepHold;
        endcase
      end

      StDelayTrain: begin
        mode_d = ModeErrors;
        case (step_q)
          StepSettle: begin
            if (reached(timer_q, SettleWords)) begin
              step_d = StepStart;
            end
          end
          StepStart: begin
            sweep_init = 1'b1;
            code_d     = '0;
            step_d     = StepMove;
            timer_d    = '0;
          end
          StepMove: begin
            if (passed(timer_q, TargetWords) && all_at_target_q) begin
              step_d  = StepPause;
              timer_d = '0;
            end
          end
          StepPause: begin
            if (reached(timer_q, LoadPauseWords)) begin
              step_d = StepRequest;
            end
          end
          StepRequest: begin
            request = 1'b1;
            step_d  = StepAck;
            timer_d = '0;
          end
          StepAck: begin
            if (all_done_q) begin
              step_d = StepResult;
            end else if (reached(timer_q, CountLimit)) begin
              timeout_train = 1'b1;
              state_d       = StFail;
            end
          end
          StepResult: begin
            sweep_result = 1'b1;
            if (code_last_q) begin
              step_d = StepHold;
            end else begin
              code_d  = code_q + DLY_BITS'(1);
              step_d  = StepMove;
              timer_d = '0;
            end
          end
          // Every lane's code now walks from the last sweep code to its trained
          // one, and crosses codes outside its eye on the way, so ACTIVE waits.
          StepHold: begin
            sweep_finish = 1'b1;
            step_d       = StepArrive;
            timer_d      = '0;
            selected_d   = '1;
          end
          StepArrive: begin
            if (passed(timer_q, TargetWords) && all_at_target_q) begin
              state_d = StActive;
            end
          end
          default: step_d = StepSettle;
        endcase
      end

      StActive: begin
        if (retrain) begin
          state_d = StOffsetCal;
          step_d  = StepHold;
          timer_d = '0;
        end else if (rate_request && !half_rate_q) begin
          state_d     = StRate;
          step_d      = StepHold;
          timer_d     = '0;
          half_rate_d = 1'b1;
          selected_d  = ~lane_valid_half;
        end else if (!rate_request && half_rate_q) begin
          state_d    = StRate;
          step_d     = StepMove;
          timer_d    = '0;
          selected_d = '1;
        end else if (idle_request) begin
          state_d = StIdle;
        end
      end

      StRate: begin
        case (step_q)
          StepMove: begin
            if (passed(timer_q, TargetWords) && all_at_target_q) begin
              step_d      = StepHold;
              timer_d     = '0;
              half_rate_d = rate_request;
              selected_d  = ~valid_next_rate;
            end
          end
          StepHold: begin
            if (reached(timer_q, HoldWords)) begin
              step_d  = StepSettle;
              timer_d = '0;
            end
          end
          // On the way to half rate the codes walk only after the change.
          StepArrive: begin
            if (passed(timer_q, TargetWords) && all_at_target_q) begin
              state_d = StActive;
            end
          end
          default: begin
            if (reached(timer_q, SettleWords)) begin
              timer_d = '0;
              if (selected_q == '0) begin
                step_d     = StepArrive;
                selected_d = '1;
              end else begin
                state_d = StDelayTrain;
                step_d  = StepStart;
              end
            end
          end
        endcase
      end

      StIdle: begin
        if (!idle_request) begin
          state_d    = StWake;
          step_d     = StepRequest;
          selected_d = ~lane_failed;
          mode_d     = ModeWake;
        end
      end

      StWake: begin
        case (step_q)
          StepRequest: begin
            request = 1'b1;
            step_d  = StepAck;
            timer_d = '0;
          end
          default: begin
            if (all_done_q) begin
              state_d = StActive;
            end else if (reached(timer_q, WakeLimit)) begin
              timeout_train = 1'b1;
              state_d       = StFail;
            end
          end
        endcase
      end

      StFail: begin
        if (retrain) begin
          state_d = StOffsetCal;
          step_d  = StepHold;
          timer_d = '0;
        end
      end

      default: state_d = StReset;
    endcase
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state_q      <= StReset;
      step_q       <= StepHold;
      timer_q      <= '0;
      bit_q        <= '0;
      code_q       <= '0;
      selected_q   <= '0;
      half_rate_q  <= 1'b0;
      clk_enable_q <= 1'b0;
      mode_q       <= ModeErrors;
    end else begin
      state_q      <= state_d;
      step_q       <= step_d;
      timer_q      <= timer_d;
      bit_q        <= bit_d;
      code_q       <= code_d;
      selected_q   <= selected_d;
      half_rate_q  <= half_rate_d;
      clk_enable_q <= clk_enable_d;
      mode_q       <= mode_d;
    end
  end

  // wake time in word clocks, held at its top value
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      wake_timer_q <= '0;
    end else if (state_q != StWake) begin
      wake_timer_q <= '0;
    end else if (wake_timer_q != '1) begin
      wake_timer_q <= wake_timer_q + 10'd1;
    end
  end

  // Registered pins. The calibration strobes and hold are decoded from the next
  // state, so they rise in the same word as a decode of state_q would, but reach
  // the lanes straight from a flop. hold clears each lane's receive side
  // asynchronously, and a decode of state_q could glitch when several state
  // bits move at once.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      tx_enable  <= 1'b0;
      rx_enable  <= 1'b0;
      cal        <= 1'b0;
      active     <= 1'b0;
      freeze     <= 1'b0;
      hold       <= 1'b0;
      cal_init   <= 1'b0;
      cal_try    <= 1'b0;
      cal_decide <= 1'b0;
    end else begin
      tx_enable  <= (state_d != StReset) && (state_d != StIdle);
      rx_enable  <= (state_d != StReset) && (state_d != StIdle);
      cal        <= state_d == StOffsetCal;
      active     <= state_d == StActive;
      freeze     <= state_d == StIdle;
      hold       <= ((state_d == StOffsetCal) || (state_d == StRate)) && (step_d == StepHold);
      cal_init   <= (state_d == StOffsetCal) && (step_d == StepHold);
      cal_try    <= (state_d == StOffsetCal) && (step_d == StepStart);
      cal_decide <= (state_d == StOffsetCal) && (step_d == StepResult);
    end
  end

  assign state_code   = state_q;
  assign half_rate    = half_rate_q;
  assign rate_move    = (state_q == StRate) && (step_q == StepMove);
  assign clk_enable   = clk_enable_q;
  assign mode         = mode_q;
  assign selected     = selected_q;
  assign cal_bit      = bit_q;
  assign sweep_code   = code_q;
  assign sweep_last   = code_last_q;
  assign wake_wait    = state_q == StWake;
  assign wake_timer   = wake_timer_q;

endmodule
