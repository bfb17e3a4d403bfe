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

  localparam int SUM_BITS    = $clog2(MEASURE_WORDS * 16 + 1);
  localparam int SCALED_BITS = SUM_BITS + MARGIN_SHIFT + 1;
  localparam int STEP_BITS   = $clog2(SUM_BITS + 1);

  typedef enum logic [3:0] {
    SETTLE,
    WAIT_LOCK,
    MEASURE,
    MULTIPLY,
    COMPARE,
    DECIDE,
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
  logic                  last_setting;

  // Compare the late fractions after a run and after a single bit by cross products.
  // Runs must come earlier by 2^-MARGIN_SHIFT of their crossings, because near the
  // balance point the two fractions differ by less than their noise over 256 words
  // and a plain comparison picks the setting by chance. Each product is formed one
  // multiplier bit a word, so no cycle holds more than one add of SCALED_BITS.
  logic [SCALED_BITS-1:0]          run_late_scaled;
  logic [SCALED_BITS-1:0]          single_late_scaled;
  logic [SCALED_BITS+SUM_BITS-1:0] run_late_share;
  logic [SCALED_BITS+SUM_BITS-1:0] single_late_share;
  logic [SCALED_BITS+SUM_BITS-1:0] run_late_next;
  logic [SCALED_BITS+SUM_BITS-1:0] single_late_next;
  logic [STEP_BITS-1:0]            multiply_step;

  // Compare the two products a byte at a time into flops, and decide from the bytes a word later
  localparam int SHARE_BYTES = (SCALED_BITS + SUM_BITS + 7) / 8;

  logic [8*SHARE_BYTES-1:0] run_share_bytes;
  logic [8*SHARE_BYTES-1:0] single_share_bytes;
  logic [SHARE_BYTES-1:0]   share_below;
  logic [SHARE_BYTES-1:0]   share_equal;
  logic                     runs_not_late;

  assign run_share_bytes    = (8*SHARE_BYTES)'(run_late_share);
  assign single_share_bytes = (8*SHARE_BYTES)'(single_late_share);

  always_comb begin
    runs_not_late = 1'b1;
    for (int part = 0; part < SHARE_BYTES; part++)
      runs_not_late = share_below[part] || (share_equal[part] && runs_not_late);
  end

  // Each step is a module that synthesis keeps whole, so that its add is mapped for its own
  // depth and not relaxed to the depth of the vote's tree
  train_product #(.MULTIPLICAND_BITS(SCALED_BITS), .MULTIPLIER_BITS(SUM_BITS)) run_product (
      .share        (run_late_share),
      .multiplicand (run_late_scaled),
      .share_next   (run_late_next)
  );

  train_product #(.MULTIPLICAND_BITS(SCALED_BITS), .MULTIPLIER_BITS(SUM_BITS)) single_product (
      .share        (single_late_share),
      .multiplicand (single_late_scaled),
      .share_next   (single_late_next)
  );


  assign last_setting = boost == 5'd31;

  // Compare the word counts with their limits into flops, a byte at a time, so no wide compare
  // meets the state's decode. A flag describes the count of the word before, so each wait ends
  // one word after its limit, and a flag is ignored while its count has just restarted.
  logic [2:0] settle_parts;
  logic [2:0] lock_parts;
  logic [2:0] check_parts;
  logic       settle_done;
  logic       lock_given_up;
  logic       check_given_up;
  logic       check_passed;
  logic       counting;
  logic       clean_counting;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      settle_parts <= '0;
      lock_parts   <= '0;
      check_parts  <= '0;
      check_passed <= 1'b0;
    end else begin
      settle_parts <= compare_bytes(words, settle_words);
      lock_parts   <= compare_bytes(words, lock_timeout);
      check_parts  <= compare_bytes(words, check_timeout);
      check_passed <= clean_words >= 16'(CHECK_WORDS - 1);
    end
  end

  // Upper byte greater, upper byte equal, lower byte at least
  function automatic logic [2:0] compare_bytes(input logic [15:0] count, input logic [15:0] limit);
    return {count[15:8] > limit[15:8], count[15:8] == limit[15:8], count[7:0] >= limit[7:0]};
  endfunction

  // Hold a word count at its top, so a limit of 0xFFFF is still reached
  function automatic logic [15:0] count_up(input logic [15:0] count);
    return &count ? count : count + 1'b1;
  endfunction

  assign settle_done    = settle_parts[2] || (settle_parts[1] && settle_parts[0]);
  assign lock_given_up  = lock_parts[2] || (lock_parts[1] && lock_parts[0]);
  assign check_given_up = check_parts[2] || (check_parts[1] && check_parts[0]);
  assign counting       = words != '0;
  assign clean_counting = clean_words != '0;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state             <= SETTLE;
      words             <= '0;
      clean_words       <= '0;
      boost             <= '0;
      have_best         <= 1'b0;
      best_boost        <= '0;
      trained           <= 1'b0;
      timeout           <= 1'b0;
      qualified         <= '0;
      run_late_sum      <= '0;
      run_sum           <= '0;
      single_late_sum   <= '0;
      single_sum        <= '0;
      run_late_scaled    <= '0;
      single_late_scaled <= '0;
      run_late_share     <= '0;
      single_late_share  <= '0;
      multiply_step      <= '0;
      share_below        <= '0;
      share_equal        <= '0;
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
          words <= count_up(words);
          if (settle_done && counting) begin
            if (state == SETTLE) state <= WAIT_LOCK;
            else                 state <= CHECK;
            words       <= '0;
            clean_words <= '0;
          end
        end

        // Wait for both locks, or give up on this setting
        WAIT_LOCK: begin
          words <= count_up(words);
          if (cdr_lock && prbs_lock) begin
            state           <= MEASURE;
            words           <= '0;
            run_late_sum    <= '0;
            run_sum         <= '0;
            single_late_sum <= '0;
            single_sum      <= '0;
          end else if (lock_given_up && counting) begin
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

        // Collect crossings, then load the multipliers
        MEASURE: begin
          words <= count_up(words);
          if (words < 16'(MEASURE_WORDS)) begin
            run_late_sum    <= run_late_sum + SUM_BITS'(run_late);
            run_sum         <= run_sum + SUM_BITS'(run_total);
            single_late_sum <= single_late_sum + SUM_BITS'(single_late);
            single_sum      <= single_sum + SUM_BITS'(single_total);
          end else begin
            state             <= MULTIPLY;
            words             <= '0;
            run_late_scaled    <= (SCALED_BITS'(run_late_sum) << MARGIN_SHIFT) + SCALED_BITS'(run_sum);
            single_late_scaled <= SCALED_BITS'(single_late_sum) << MARGIN_SHIFT;
            run_late_share     <= (SCALED_BITS+SUM_BITS)'(single_sum);
            single_late_share  <= (SCALED_BITS+SUM_BITS)'(run_sum);
            multiply_step     <= '0;
          end
        end

        // Add one shifted multiplicand a word, low multiplier bit first
        MULTIPLY: begin
          run_late_share    <= run_late_next;
          single_late_share <= single_late_next;
          multiply_step     <= multiply_step + 1'b1;
          if (multiply_step == STEP_BITS'(SUM_BITS - 1)) state <= COMPARE;
        end

        COMPARE: begin
          for (int part = 0; part < SHARE_BYTES; part++) begin
            share_below[part] <= run_share_bytes[8*part +: 8] < single_share_bytes[8*part +: 8];
            share_equal[part] <= run_share_bytes[8*part +: 8] == single_share_bytes[8*part +: 8];
          end
          state <= DECIDE;
        end

        // Keep the first setting where runs no longer cross late.
        // At setting 31 this one is the highest qualified.
        DECIDE: begin
          qualified[boost] <= 1'b1;
          have_best        <= 1'b1;
          best_boost       <= boost;
          if (runs_not_late || last_setting) begin
            state <= FINAL_SETTLE;
          end else begin
            state <= SETTLE;
            boost <= boost + 1'b1;
          end
        end

        // Require a long error-free run of the checker
        CHECK: begin
          words <= count_up(words);
          if (prbs_lock && !word_error && check_passed && clean_counting) begin
            state   <= DONE;
            trained <= 1'b1;
          end else if (check_given_up && counting) begin
            state   <= DONE;
            timeout <= 1'b1;
          end else if (prbs_lock && !word_error) begin
            clean_words <= count_up(clean_words);
          end else begin
            clean_words <= '0;
          end
        end

        default: ;
      endcase
    end
  end

endmodule
