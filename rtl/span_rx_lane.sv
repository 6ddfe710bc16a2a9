// Receive side of one lane, on that lane's own rx_clk. It checks each slicer's
// byte as its own PRBS7 stream and, on a toggle of req, runs one job: count
// ones or errored bytes over 8 words, or wait for 64 error-free words in a row.
// ack is set equal to req when the job is done, and the counts then hold still
// until the next toggle, so the clk side can read them without a copy. The
// checks and the popcounts are registered a word before they are counted.
module span_rx_lane (
  input  logic        rx_clk,
  input  logic        rst_n,
  input  logic        hold,
  input  logic [15:0] rx_data,
  input  logic        active,
  input  logic [1:0]  mode,
  input  logic        req,
  output logic        ack,
  output logic [6:0]  count_a,
  output logic [6:0]  count_b,
  output logic [15:0] rx_word
);

  import span_pkg::*;

  localparam int WindowWords = 8;
  localparam int CleanWords  = 64;

  // reset, released 4 words after rst_n rises and hold falls
  logic       reset_async_n;
  logic [3:0] reset_chain_q;
  logic       lane_rst_n;

  assign reset_async_n = rst_n & ~hold;
  assign lane_rst_n    = reset_chain_q[3];

  always_ff @(posedge rx_clk or negedge reset_async_n) begin
    if (!reset_async_n) begin
      reset_chain_q <= '0;
    end else begin
      reset_chain_q <= {reset_chain_q[2:0], 1'b1};
    end
  end

  // control from clk
  // req takes a third stage, so a job starts one word later and counts the same
  // words through the registered checks as it would without them.
  logic [2:0] req_sync_q;
  logic [1:0] active_sync_q;

  always_ff @(posedge rx_clk or negedge lane_rst_n) begin
    if (!lane_rst_n) begin
      req_sync_q    <= '0;
      active_sync_q <= '0;
    end else begin
      req_sync_q    <= {req_sync_q[1:0], req};
      active_sync_q <= {active_sync_q[0], active};
    end
  end

  // PRBS checks
  logic [15:0] data_q;
  logic        error_a;
  logic        error_b;

  span_prbs_check u_check_a (
    .clk   (rx_clk),
    .rst_n (lane_rst_n),
    .data  (data_q[7:0]),
    .error (error_a)
  );

  span_prbs_check u_check_b (
    .clk   (rx_clk),
    .rst_n (lane_rst_n),
    .data  (data_q[15:8]),
    .error (error_b)
  );

  assign rx_word = active_sync_q[1] ? data_q : '0;

  // registered checks and popcounts
  logic [3:0] ones_a;
  logic [3:0] ones_b;
  logic [3:0] ones_a_q;
  logic [3:0] ones_b_q;
  logic       error_a_q;
  logic       error_b_q;
  logic       clean_q;

  always_comb begin
    ones_a = '0;
    ones_b = '0;
    for (int i = 0; i < 8; i++) begin
      ones_a = ones_a + 4'(data_q[i]);
      ones_b = ones_b + 4'(data_q[8+i]);
    end
  end

  always_ff @(posedge rx_clk or negedge lane_rst_n) begin
    if (!lane_rst_n) begin
      ones_a_q  <= '0;
      ones_b_q  <= '0;
      error_a_q <= 1'b0;
      error_b_q <= 1'b0;
      clean_q   <= 1'b0;
    end else begin
      ones_a_q  <= ones_a;
      ones_b_q  <= ones_b;
      error_a_q <= error_a;
      error_b_q <= error_b;
      clean_q   <= !(error_a || error_b);
    end
  end

  // jobs
  logic       busy_q;
  logic [1:0] job_mode_q;
  logic [6:0] words_q;
  logic       job_start;
  logic       job_end;

  // mode comes from clk without a synchroniser. It changes at least a word
  // before req toggles and holds until ack, so it is steady when a job starts.
  assign job_start = !busy_q && (req_sync_q[2] != ack);

  always_comb begin
    if (job_mode_q == ModeWake) begin
      job_end = clean_q && (words_q == 7'(CleanWords - 1));
    end else begin
      job_end = words_q == 7'(WindowWords - 1);
    end
  end

  always_ff @(posedge rx_clk or negedge lane_rst_n) begin
    if (!lane_rst_n) begin
      data_q     <= '0;
      busy_q     <= 1'b0;
      job_mode_q <= ModeErrors;
      words_q    <= '0;
      count_a    <= '0;
      count_b    <= '0;
      ack        <= 1'b0;
    end else begin
      data_q <= rx_data;

      if (job_start) begin
        busy_q     <= 1'b1;
        job_mode_q <= mode;
        words_q    <= '0;
        count_a    <= '0;
        count_b    <= '0;
      end else if (busy_q) begin
        case (job_mode_q)
          ModeOnes: begin
            count_a <= count_a + 7'(ones_a_q);
            count_b <= count_b + 7'(ones_b_q);
          end
          ModeWake: ;
          default: begin
            count_a <= count_a + 7'(error_a_q);
            count_b <= count_b + 7'(error_b_q);
          end
        endcase

        // in wake mode words_q counts error-free words in a row
        if (job_mode_q == ModeWake && !clean_q) begin
          words_q <= '0;
        end else begin
          words_q <= words_q + 7'd1;
        end

        if (job_end) begin
          busy_q <= 1'b0;
          ack    <= req_sync_q[2];
        end
      end
    end
  end

endmodule
