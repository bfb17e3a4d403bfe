// Self-synchronising PRBS7 checker
module prbs7_chk #(
    parameter int WIDTH        = 16,
    parameter int LOCK_WORDS   = 8,
    parameter int UNLOCK_WORDS = 4
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic [WIDTH-1:0] word,
    input  logic             clear_count,
    output logic             locked,
    output logic             word_error,
    output logic [15:0]      error_count
);

  localparam int RUN_LIMIT = LOCK_WORDS > UNLOCK_WORDS ? LOCK_WORDS : UNLOCK_WORDS;
  localparam int RUN_BITS  = $clog2(RUN_LIMIT + 1);

  logic [6:0]          received;
  logic [6:0]          mismatch_history;
  logic [6:0]          flip_history;
  logic [WIDTH-1:0]    mismatch;
  logic [WIDTH-1:0]    flipped;
  logic [RUN_BITS-1:0] clean_run;
  logic [RUN_BITS-1:0] errored_run;
  logic [6:0]          received_next;
  logic [6:0]          flip_next;
  logic                dead;
  logic                errored;

  // Predict each bit from the seven received before it. A flipped bit then mismatches
  // itself and the two bits it predicts 6 and 7 bits later, so the flips are recovered
  // from the mismatches and each flipped bit is counted once. The recursion stops after
  // seven clean bits, since the checker has then resynchronised to whatever it receives.
  // The flips are recovered a word after the mismatches, from registered mismatches, so the
  // prediction and the recovery each have a word.
  function automatic logic [WIDTH+7:0] predict_word(input logic [WIDTH-1:0] bits, input logic [6:0] received_before);
    logic [WIDTH-1:0] mismatch_bits;
    logic [6:0]       received_run;
    logic             dead_run;
    dead_run     = 1'b0;
    received_run = received_before;
    for (int bit_index = 0; bit_index < WIDTH; bit_index++) begin
      mismatch_bits[bit_index] = bits[bit_index] ^ received_run[6] ^ received_run[5];
      received_run = {received_run[5:0], bits[bit_index]};
      dead_run     = dead_run | (received_run == 7'd0);
    end
    return {dead_run, received_run, mismatch_bits};
  endfunction

  function automatic logic [WIDTH+6:0] recover_flips(input logic [WIDTH-1:0] mismatch_bits,
                                                     input logic [6:0] mismatch_before,
                                                     input logic [6:0] flip_before);
    logic [WIDTH-1:0] flipped_bits;
    logic [6:0]       mismatch_run;
    logic [6:0]       flip_run;
    mismatch_run = mismatch_before;
    flip_run     = flip_before;
    for (int bit_index = 0; bit_index < WIDTH; bit_index++) begin
      flipped_bits[bit_index] = mismatch_bits[bit_index] ^ ((|mismatch_run) & (flip_run[6] ^ flip_run[5]));
      mismatch_run = {mismatch_run[5:0], mismatch_bits[bit_index]};
      flip_run     = {flip_run[5:0], flipped_bits[bit_index]};
    end
    return {flip_run, flipped_bits};
  endfunction

  assign {dead, received_next, mismatch} = predict_word(word, received);

  // Refuse seven zeros in a row. The predictor accepts a stream stuck at 0, but PRBS7
  // never holds more than six zeros, so a dead lane must not lock.
  assign errored = (|mismatch) | dead;

  // Keep the word's mismatches, and the seven before them, for the recovery
  logic [WIDTH-1:0] mismatch_word;
  logic [6:0]       mismatch_before;
  logic             count_word;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      received         <= '0;
      mismatch_history <= '0;
      mismatch_word    <= '0;
      mismatch_before  <= '0;
      count_word       <= 1'b0;
      word_error       <= 1'b1;
    end else begin
      received         <= received_next;
      mismatch_history <= last_seven(mismatch);
      mismatch_word    <= mismatch;
      mismatch_before  <= mismatch_history;
      count_word       <= locked && !clear_count;
      word_error       <= errored;
    end
  end

  // The seven latest mismatches, the latest in bit 0, as the recovery shifts them
  function automatic logic [6:0] last_seven(input logic [WIDTH-1:0] mismatch_bits);
    for (int k = 0; k < 7; k++)
      last_seven[k] = mismatch_bits[WIDTH-1-k];
  endfunction

  assign {flip_next, flipped} = recover_flips(mismatch_word, mismatch_before, flip_history);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) flip_history <= '0;
    else        flip_history <= flip_next;
  end

  // Lock after LOCK_WORDS clean words, unlock after UNLOCK_WORDS errored words in a row
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      locked      <= 1'b0;
      clean_run   <= '0;
      errored_run <= '0;
    end else if (errored) begin
      clean_run <= '0;
      if (locked) begin
        errored_run <= errored_run + 1'b1;
        if (errored_run == RUN_BITS'(UNLOCK_WORDS - 1)) begin
          locked      <= 1'b0;
          errored_run <= '0;
        end
      end
    end else begin
      errored_run <= '0;
      if (!locked) begin
        clean_run <= clean_run + 1'b1;
        if (clean_run == RUN_BITS'(LOCK_WORDS - 1)) begin
          locked    <= 1'b1;
          clean_run <= '0;
        end
      end
    end
  end

  // Count errors while locked, saturating. The flipped bits are registered, then their
  // count, so the recovery, the count and the add into the total each have a word.
  logic [WIDTH-1:0] flips_seen;
  logic [4:0]       flips_counted;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      flips_seen    <= '0;
      flips_counted <= '0;
    end else begin
      flips_seen    <= (clear_count || !count_word) ? '0 : flipped;
      flips_counted <= clear_count ? '0 : count_flips(flips_seen);
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      error_count <= '0;
    else if (clear_count)
      error_count <= '0;
    else
      error_count <= (error_count > 16'hffff - 16'(flips_counted)) ? 16'hffff : error_count + 16'(flips_counted);
  end

  function automatic logic [4:0] count_flips(input logic [WIDTH-1:0] bits);
    logic [4:0] sums [2*WIDTH];
    for (int bit_index = 0; bit_index < WIDTH; bit_index++)
      sums[WIDTH + bit_index] = 5'(bits[bit_index]);
    for (int node = WIDTH - 1; node >= 1; node--)
      sums[node] = sums[2*node] + sums[2*node + 1];
    return sums[1];
  endfunction

endmodule
