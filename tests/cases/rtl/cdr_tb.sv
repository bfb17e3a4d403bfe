// Bang-bang CDR votes, pairing and loop
`timescale 1ns / 1ps
module cdr_tb;
  `include "report.svh"

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic [15:0] data = '0;
  logic [15:0] edges = '0;
  logic        enable = 1'b1;
  logic        manual = 1'b0;
  logic [5:0]  manual_code = '0;
  logic [15:0] prop_gain = 16'd2048;
  logic [15:0] int_gain = 16'd0;
  logic [5:0]  code;
  logic        locked;
  logic [4:0]  run_late, run_total, single_late, single_total;

  logic [15:0] therm;
  logic        si, sq;

  cdr_bb cdr (.clk, .rst_n, .data, .edges, .enable, .manual, .manual_code, .prop_gain, .int_gain, .code, .therm, .si,
              .sq, .locked, .run_late, .run_total, .single_late, .single_total);

  always #4 clk = ~clk;

  // The interpolator lines must always be the decode of the code, since both load on one edge
  logic [15:0] expected_therm;
  logic        expected_si, expected_sq;
  int          line_mismatches = 0;
  int          line_checks = 0;

  pi_decode expected (.code(code), .therm(expected_therm), .si(expected_si), .sq(expected_sq));

  always @(posedge clk) begin
    line_checks++;
    if ({therm, si, sq} !== {expected_therm, expected_si, expected_sq}) line_mismatches++;
  end

  // Present one word and let the loop take it
  task automatic send(input logic [15:0] word_data, input logic [15:0] word_edges);
    @(negedge clk);
    data  = word_data;
    edges = word_edges;
    @(posedge clk) #1;
  endtask

  // Present two words with no crossing, so the last word's votes reach the code. The edges
  // are scored at the clock that takes a word, the vote is registered at the next, and the
  // code steps on the falling edge after that.
  task automatic flush();
    repeat (2) send({16{data[15]}}, {16{data[15]}});
  endtask

  task automatic restart_loop();
    data  = '0;
    edges = '0;
    #1 rst_n = 1'b0;
    #10 rst_n = 1'b1;
    @(posedge clk) #1;
  endtask

  // Signed distance from one code to another, modulo 64
  function automatic int code_step(input logic [5:0] from, input logic [5:0] to);
    int step;
    step = int'(to) - int'(from);
    if (step > 31) step -= 64;
    if (step < -32) step += 64;
    return step;
  endfunction

  localparam logic [15:0] ALTERNATE = 16'h5555;

  initial begin
    logic [5:0] start_code;
    int total, first_half, second_half, step, largest_step;

    // Edges that still hold the earlier bit mean the clock is early
    $display("cdr_tb: early clock on an alternating pattern");
    restart_loop();
    start_code = code;
    repeat (16) send(ALTERNATE, ALTERNATE);
    flush();
    total = code_step(start_code, code);
    report("cdr_early_moves_code_up", total == 8, $sformatf("moved %0d codes in 16 words, expected +8", total));

    $display("cdr_tb: late clock on an alternating pattern");
    restart_loop();
    start_code = code;
    repeat (16) send(ALTERNATE, ~ALTERNATE);
    flush();
    total = code_step(start_code, code);
    report("cdr_late_moves_code_down", total == -8 && code == 6'd56,
           $sformatf("moved %0d codes to %0d in 16 words, expected -8 to 56 across the wrap", total, code));

    // Runs of 16 equal bits leave only the edge between words, which votes one word late
    // with the earlier word's edge 15. The other edges disagree with it and must be ignored.
    $display("cdr_tb: edge 15 across the word boundary");
    restart_loop();
    start_code = code;
    for (int w = 0; w < 16; w++) begin
      if (w % 2 == 0) send(16'h0000, 16'h7fff);
      else            send(16'hffff, 16'h8000);
    end
    flush();
    total = code_step(start_code, code);
    report("cdr_boundary_edge_early", total >= 7,
           $sformatf("moved %0d codes, expected at least +7 from the edges between words", total));
    restart_loop();
    start_code = code;
    for (int w = 0; w < 16; w++) begin
      if (w % 2 == 0) send(16'h0000, 16'hffff);
      else            send(16'hffff, 16'h0000);
    end
    flush();
    total = code_step(start_code, code);
    report("cdr_boundary_edge_late", total <= -7,
           $sformatf("moved %0d codes, expected at most -7 from the edges between words", total));

    $display("cdr_tb: majority of the word decides");
    restart_loop();
    start_code = code;
    repeat (8) send(ALTERNATE, (ALTERNATE & 16'h0fff) | (~ALTERNATE & 16'hf000));
    flush();
    total = code_step(start_code, code);
    report("cdr_majority_early", total == 4, $sformatf("moved %0d codes, expected +4 from 12 early and 4 late", total));
    restart_loop();
    start_code = code;
    repeat (8) send(ALTERNATE, (ALTERNATE & 16'h00ff) | (~ALTERNATE & 16'hff00));
    flush();
    total = code_step(start_code, code);
    report("cdr_tied_votes_hold", total == 0, $sformatf("moved %0d codes on a tie", total));

    $display("cdr_tb: integral path");
    restart_loop();
    int_gain = 16'd8192;
    start_code = code;
    repeat (16) send(ALTERNATE, ALTERNATE);
    first_half = code_step(start_code, code);
    start_code = code;
    repeat (16) send(ALTERNATE, ALTERNATE);
    second_half = code_step(start_code, code);
    report("cdr_integral_accelerates", second_half > first_half + 2,
           $sformatf("moved %0d then %0d codes", first_half, second_half));
    start_code = code;
    repeat (16) send(ALTERNATE, 16'h0000 ^ ALTERNATE ^ 16'h0000);
    repeat (16) send(16'h0000, 16'h0000);
    total = code_step(start_code, code);
    report("cdr_frequency_kept_without_votes", total > 16,
           $sformatf("moved %0d codes in 32 words with frequency held", total));
    int_gain = 16'd0;

    $display("cdr_tb: manual code");
    manual_code = 6'd41;
    manual = 1'b1;
    repeat (36) send(ALTERNATE, ALTERNATE);
    report("cdr_manual_holds_code", code == 6'd41, $sformatf("code %0d in manual mode", code));
    manual = 1'b0;
    send(ALTERNATE, ALTERNATE);
    report("cdr_leaves_manual_from_its_code", code == 6'd41, $sformatf("code %0d after one word at 41.5", code));
    enable = 1'b0;
    send(ALTERNATE, ALTERNATE);
    start_code = code;
    repeat (8) send(ALTERNATE, ALTERNATE);
    report("cdr_disabled_holds", code == start_code, $sformatf("code %0d from %0d while disabled", code, start_code));
    enable = 1'b1;

    // Every step is at most one code, in manual mode and at the largest gains
    $display("cdr_tb: manual code from 40 to 8");
    manual_code = 6'd40;
    manual = 1'b1;
    repeat (36) send(ALTERNATE, ALTERNATE);
    manual_code = 6'd8;
    largest_step = 0;
    total = 0;
    start_code = code;
    while (code != 6'd8 && total < 40) begin
      send(ALTERNATE, ALTERNATE);
      step = code_step(start_code, code);
      if (step < 0) step = -step;
      if (step > largest_step) largest_step = step;
      start_code = code;
      total++;
    end
    // The new code reaches the loop half a word after it changes, so the walk takes 32 steps and a word
    report("cdr_manual_walks_one_code_a_word", code == 6'd8 && largest_step == 1 && total == 33,
           $sformatf("code %0d after %0d words, largest step %0d", code, total, largest_step));
    manual = 1'b0;

    $display("cdr_tb: largest gains");
    restart_loop();
    prop_gain = 16'hffff;
    int_gain = 16'hffff;
    largest_step = 0;
    start_code = code;
    repeat (64) begin
      send(ALTERNATE, ALTERNATE);
      step = code_step(start_code, code);
      if (step < 0) step = -step;
      if (step > largest_step) largest_step = step;
      start_code = code;
    end
    repeat (64) begin
      send(ALTERNATE, ~ALTERNATE);
      step = code_step(start_code, code);
      if (step < 0) step = -step;
      if (step > largest_step) largest_step = step;
      start_code = code;
    end
    report("cdr_largest_gains_step_one_code", largest_step == 1,
           $sformatf("largest step %0d codes a word", largest_step));
    prop_gain = 16'd2048;
    int_gain = 16'd0;

    $display("cdr_tb: lock indication");
    restart_loop();
    repeat (140) begin
      send(ALTERNATE, ALTERNATE);
      send(ALTERNATE, ~ALTERNATE);
    end
    report("cdr_locked_on_dither", locked, "not locked with alternating votes");
    repeat (140) send(ALTERNATE, ALTERNATE);
    report("cdr_unlocked_while_slewing", !locked, "locked with every vote early");
    repeat (140) send(16'h0000, 16'h0000);
    report("cdr_unlocked_without_crossings", !locked, "locked with no crossing");

    // 0011 repeated gives crossings after runs only, 0101 after single bits only
    $display("cdr_tb: crossing classes for training");
    restart_loop();
    send(16'h3333, 16'h3333);
    send(16'h3333, 16'h3333);
    @(posedge clk) #1;
    report("cdr_counts_after_run", run_total == 8 && run_late == 8 && single_total == 0,
           $sformatf("run %0d of %0d late, single %0d", run_late, run_total, single_total));
    send(ALTERNATE, ~ALTERNATE);
    send(ALTERNATE, ~ALTERNATE);
    @(posedge clk) #1;
    report("cdr_counts_after_single", single_total == 16 && single_late == 0 && run_total == 0,
           $sformatf("single %0d of %0d late, run %0d", single_late, single_total, run_total));

    report("cdr_lines_follow_code", line_mismatches == 0 && line_checks > 500,
           $sformatf("%0d of %0d words with lines that are not the code's decode", line_mismatches, line_checks));

    $display("cdr_tb finished, %0d failed", failures);
    $finish;
  end

endmodule
