// CTLE training sequencer
module train_seq #(
    parameter int MEASURE_WORDS = 256,
    parameter int CHECK_WORDS   = 1024,
    parameter int MARGIN_SHIFT  = 5
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        run,
    input  logic        restart,
    input  logic        cdr_lock,
    input  logic        prbs_lock,
    input  logic        word_error,
    input  logic [4:0]  run_late,
    input  logic [4:0]  run_total,
    input  logic [4:0]  single_late,
    input  logic [4:0]  single_total,
    input  logic [15:0] lock_timeout,
    input  logic [15:0] check_timeout,
    input  logic [15:0] settle_words,
    output logic [4:0]  boost,
    output logic        trained,
    output logic        timeout,
    output logic [31:0] qualified
);

  localparam int SUM_BITS = $clog2(MEASURE_WORDS * 16 + 1);

  typedef enum logic [2:0] {
    SETTLE,
    WAIT_LOCK,
    MEASURE,
    FINAL_SETTLE,
    CHECK,
    DONE
  } state_t;

  state_t                state;
  logic [15:0]           words;
  logic [15:0]           clean_words;
  logic                  have_best;
  logic [4:0]            best_boost;
  logic [SUM_BITS-1:0]   run_late_sum;
  logic [SUM_BITS-1:0]   run_sum;
  logic [SUM_BITS-1:0]   single_late_sum;
  logic [SUM_BITS-1:0]   single_sum;
  localparam int SCALED_BITS = SUM_BITS + MARGIN_SHIFT + 1;

  logic [SCALED_BITS-1:0]          run_late_scaled;
  logic [SCALED_BITS-1:0]          single_late_scaled;
  logic [SCALED_BITS+SUM_BITS-1:0] run_late_share;
  logic [SCALED_BITS+SUM_BITS-1:0] single_late_share;
  logic                  run_not_late;
  logic                  last_setting;

  // Compare the late fractions after a run and after a single bit by cross products.
  // Runs must come earlier by 2^-MARGIN_SHIFT of their crossings, because near the
  // balance point the two fractions differ by less than their noise over 256 words
  // and a plain comparison picks the setting by chance.
  assign run_late_scaled    = (SCALED_BITS'(run_late_sum) << MARGIN_SHIFT) + SCALED_BITS'(run_sum);
  assign single_late_scaled = SCALED_BITS'(single_late_sum) << MARGIN_SHIFT;
  assign run_late_share     = run_late_scaled * single_sum;
  assign single_late_share  = single_late_scaled * run_sum;
  assign run_not_late       = run_late_share <= single_late_share;
  assign last_setting      = boost == 5'd31;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state           <= SETTLE;
      words           <= '0;
      clean_words     <= '0;
      boost           <= '0;
      have_best       <= 1'b0;
      best_boost      <= '0;
      trained         <= 1'b0;
      timeout         <= 1'b0;
      qualified       <= '0;
      run_late_sum    <= '0;
      run_sum         <= '0;
      single_late_sum <= '0;
      single_sum      <= '0;
    end else if (restart) begin
      state       <= SETTLE;
      words       <= '0;
      clean_words <= '0;
      boost       <= '0;
      have_best   <= 1'b0;
      best_boost  <= '0;
      trained     <= 1'b0;
      timeout     <= 1'b0;
      qualified   <= '0;
    end else if (run) begin
      case (state)

        // Let the CDR settle after a boost change
        SETTLE, FINAL_SETTLE: begin
          words <= words + 1'b1;
          if (words >= settle_words) begin
            if (state == SETTLE) state <= WAIT_LOCK;
            else                 state <= CHECK;
            words       <= '0;
            clean_words <= '0;
          end
        end

        // Wait for both locks, or give up on this setting
        WAIT_LOCK: begin
          words <= words + 1'b1;
          if (cdr_lock && prbs_lock) begin
            state           <= MEASURE;
            words           <= '0;
            run_late_sum    <= '0;
            run_sum         <= '0;
            single_late_sum <= '0;
            single_sum      <= '0;
          end else if (words >= lock_timeout) begin
            words <= '0;
            if (!last_setting) begin
              state <= SETTLE;
              boost <= boost + 1'b1;
            end else if (have_best) begin
              state <= FINAL_SETTLE;
              boost <= best_boost;
            end else begin
              state   <= DONE;
              timeout <= 1'b1;
            end
          end
        end

        // Collect crossings, then keep the first setting where runs no longer cross late.
        // At setting 31 this one is the highest qualified.
        MEASURE: begin
          words <= words + 1'b1;
          if (words < 16'(MEASURE_WORDS)) begin
            run_late_sum    <= run_late_sum + SUM_BITS'(run_late);
            run_sum         <= run_sum + SUM_BITS'(run_total);
            single_late_sum <= single_late_sum + SUM_BITS'(single_late);
            single_sum      <= single_sum + SUM_BITS'(single_total);
          end else begin
            qualified[boost] <= 1'b1;
            have_best        <= 1'b1;
            best_boost       <= boost;
            words            <= '0;
            if (run_not_late || last_setting) begin
              state <= FINAL_SETTLE;
            end else begin
              state <= SETTLE;
              boost <= boost + 1'b1;
            end
          end
        end

        // Require a long error-free run of the checker
        CHECK: begin
          words <= words + 1'b1;
          if (prbs_lock && !word_error && clean_words == 16'(CHECK_WORDS - 1)) begin
            state   <= DONE;
            trained <= 1'b1;
          end else if (words >= check_timeout) begin
            state   <= DONE;
            timeout <= 1'b1;
          end else if (prbs_lock && !word_error) begin
            clean_words <= clean_words + 1'b1;
          end else begin
            clean_words <= '0;
          end
        end

        default: ;
      endcase
    end
  end

endmodule
