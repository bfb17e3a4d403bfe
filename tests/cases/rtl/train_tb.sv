// Training sequencer against scripted channels
`timescale 1ns / 1ps
module train_tb;
  `include "report.svh"

  localparam int SETTLE  = 16;
  localparam int LOCK    = 40;
  localparam int CHECK   = 2000;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        run = 1'b1;
  logic        restart = 1'b0;
  logic        cdr_lock = 1'b0;
  logic        prbs_lock = 1'b0;
  logic        word_error = 1'b1;
  logic [4:0]  run_late = '0, run_total = '0, single_late = '0, single_total = '0;
  logic [15:0] lock_timeout = 16'(LOCK);
  logic [15:0] check_timeout = 16'(CHECK);
  logic [15:0] settle_words = 16'(SETTLE);
  logic [4:0]  boost;
  logic        trained;
  logic        timeout;
  logic [31:0] qualified;

  train_seq sequencer (.clk, .rst_n, .run, .restart, .cdr_lock, .prbs_lock, .word_error, .run_late, .run_total,
                       .single_late, .single_total, .lock_timeout, .check_timeout, .settle_words, .boost, .trained,
                       .timeout, .qualified);

  always #4 clk = ~clk;

  // The scripted channel: which settings lock, where runs stop crossing late, and
  // whether the checker sees errors once locked. The setting just below flat_from
  // is balanced, runs as late as single bits, which must not stop the search.
  logic [31:0] locks_at;
  int          flat_from;
  bit          errors_after_lock;
  int          word_count;

  always @(negedge clk) begin
    cdr_lock     = locks_at[boost];
    prbs_lock    = locks_at[boost];
    word_error   = !locks_at[boost] || (errors_after_lock && word_count % 100 == 0);
    run_total    = 5'd8;
    single_total = 5'd8;
    single_late  = 5'd4;
    run_late     = int'(boost) >= flat_from ? 5'd3 : int'(boost) == flat_from - 1 ? 5'd4 : 5'd6;
    word_count++;
  end

  // Run from reset until a flag or a word limit, and return the words taken
  task automatic train(input logic [31:0] locking, input int flat, input bit errors, output int words);
    locks_at = locking;
    flat_from = flat;
    errors_after_lock = errors;
    #1 rst_n = 1'b0;
    #10 rst_n = 1'b1;
    words = 0;
    while (!trained && !timeout && words < 400000) begin
      @(posedge clk) #1;
      words++;
    end
  endtask

  // Bound on words: every setting times out, then the final check times out
  localparam int BOUND = 32 * (SETTLE + LOCK + 260) + SETTLE + CHECK + 40;

  // The documented bound from the start of training, for the registers' values. The sequencer
  // starts when the calibration has ended, so the calibration's words are left out.
  function automatic int training_bound(input int settle, input int lock, input int check);
    return 32 * (settle + lock + 277) + settle + check + 2;
  endfunction

  // Run with the time-out registers at the given values, and report the ending and the bound
  task automatic limit_case(input string name, input logic [31:0] locking, input bit errors, input int settle,
                            input int lock, input int check, input bit want_trained, input int want_boost);
    int words, bound;
    settle_words  = 16'(settle);
    lock_timeout  = 16'(lock);
    check_timeout = 16'(check);
    bound = training_bound(settle, lock, check);
    train(locking, 0, errors, words);
    $display("train_tb: %s ended with trained %0b, timeout %0b at boost %0d after %0d words, bound %0d", name,
             trained, timeout, boost, words, bound);
    report({name, "_ends"}, trained == want_trained && timeout == !want_trained && int'(boost) == want_boost,
           $sformatf("trained %0b timeout %0b boost %0d after %0d words", trained, timeout, boost, words));
    report({name, "_bounded"}, words <= bound, $sformatf("%0d words against a bound of %0d", words, bound));
    settle_words  = 16'(SETTLE);
    lock_timeout  = 16'(LOCK);
    check_timeout = 16'(CHECK);
  endtask

  initial begin
    int words;

    $display("train_tb: long channel, locks from 18, runs stop crossing late at 22");
    train(32'hffff_0000 << 2, 22, 1'b0, words);
    report("train_long_channel_trained", trained && !timeout && boost == 5'd22,
           $sformatf("trained %0b timeout %0b boost %0d after %0d words", trained, timeout, boost, words));
    report("train_long_channel_qualified", qualified == 32'h007c_0000, $sformatf("qualified %h", qualified));

    $display("train_tb: locks at 18 to 20 only, runs always late");
    train(32'h001c_0000, 40, 1'b0, words);
    report("train_highest_qualified_kept", trained && !timeout && boost == 5'd20 && qualified == 32'h001c_0000,
           $sformatf("trained %0b timeout %0b boost %0d qualified %h", trained, timeout, boost, qualified));

    $display("train_tb: only the last setting locks");
    train(32'h8000_0000, 40, 1'b0, words);
    report("train_last_setting_qualifies", trained && !timeout && boost == 5'd31,
           $sformatf("trained %0b timeout %0b boost %0d", trained, timeout, boost));

    $display("train_tb: short channel, locks from 0, flat from 3");
    train(32'hffff_ffff, 3, 1'b0, words);
    report("train_short_channel_trained", trained && !timeout && boost == 5'd3 && qualified == 32'h0000_000f,
           $sformatf("trained %0b timeout %0b boost %0d qualified %h", trained, timeout, boost, qualified));

    $display("train_tb: nothing locks");
    train(32'h0000_0000, 0, 1'b0, words);
    report("train_no_lock_times_out", timeout && !trained && qualified == 0 && boost == 5'd31,
           $sformatf("trained %0b timeout %0b boost %0d qualified %h", trained, timeout, boost, qualified));
    report("train_no_lock_bounded", words <= BOUND, $sformatf("%0d words against a bound of %0d", words, BOUND));

    $display("train_tb: locks but the final check keeps seeing errors");
    train(32'h0000_0100, 0, 1'b1, words);
    report("train_final_check_times_out", timeout && !trained && boost == 5'd8,
           $sformatf("trained %0b timeout %0b boost %0d after %0d words", trained, timeout, boost, words));
    report("train_final_check_bounded", words <= BOUND, $sformatf("%0d words against a bound of %0d", words, BOUND));

    // Each limit at 0xFFFF, where a wrapping count never reaches it
    $display("train_tb: settle limit at 0xFFFF, locks at 0 and 1");
    limit_case("train_settle_limit_top", 32'h0000_0003, 1'b0, 65535, LOCK, CHECK, 1'b1, 0);
    $display("train_tb: lock limit at 0xFFFF, locks at 1 only");
    limit_case("train_lock_limit_top", 32'h0000_0002, 1'b0, SETTLE, 65535, CHECK, 1'b1, 1);
    $display("train_tb: check limit at 0xFFFF, errors after lock");
    limit_case("train_check_limit_top", 32'h0000_0001, 1'b1, SETTLE, LOCK, 65535, 1'b0, 0);

    $display("train_tb: hold and restart");
    locks_at = 32'h0;
    #1 rst_n = 1'b0;
    #10 rst_n = 1'b1;
    repeat (3 * (SETTLE + LOCK + 2)) @(posedge clk);
    #1 run = 1'b0;
    words = int'(boost);
    repeat (500) @(posedge clk);
    #1 report("train_holds_while_stopped", int'(boost) == words && words > 0,
              $sformatf("boost %0d, was %0d", boost, words));
    run = 1'b1;
    @(negedge clk) restart = 1'b1;
    @(negedge clk) restart = 1'b0;
    report("train_restart_from_zero", boost == 5'd0 && !timeout && !trained, $sformatf("boost %0d", boost));

    $display("train_tb finished, %0d failed", failures);
    $finish;
  end

endmodule
