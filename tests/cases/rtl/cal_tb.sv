// Offset calibration against modelled slicers
`timescale 1ns / 1ps
module cal_tb;
  `include "report.svh"

  // Words from reset to the end of the search ("Lane logic registers", Calibration)
  localparam int CAL_WORDS = 260;
  localparam real STEP_MV  = 1.5;
  localparam real NOISE_MV = 2.0;

  logic            clk = 1'b0;
  logic            rst_n = 1'b1;
  logic            restart = 1'b0;
  logic            manual_trim = 1'b0;
  logic [3:0][5:0] manual_codes = '0;
  logic [15:0]     data = '0;
  logic [15:0]     edges = '0;
  logic            cal;
  logic            done;
  logic [3:0][5:0] trim;
  logic [3:0]      out_of_range;

  offset_cal calibration (.clk, .rst_n, .restart, .manual_trim, .manual_codes, .data, .edges, .cal, .done, .trim,
                          .out_of_range);

  always #4 clk = ~clk;

  // Slicer k decides one when the noise exceeds its offset plus the trim's shift. The samples of
  // a word see the codes of two words earlier, as the lane's demultiplexer and gearbox delay them.
  real             offset_mv [4];
  integer          seed = 11;
  logic [3:0][5:0] trim_late [2];

  function automatic int signed_code(input logic [5:0] code);
    return code[5] ? -int'(code[4:0]) : int'(code[4:0]);
  endfunction

  function automatic logic decide(input int slicer);
    real noise;
    noise = NOISE_MV * $dist_normal(seed, 0, 1000) / 1000.0;
    return noise > offset_mv[slicer] + STEP_MV * signed_code(trim_late[1][slicer]);
  endfunction

  always @(posedge clk) begin
    #1;
    for (int k = 0; k < 8; k++) begin
      data[2*k]      = decide(0);
      data[2*k + 1]  = decide(1);
      edges[2*k]     = decide(2);
      edges[2*k + 1] = decide(3);
    end
    trim_late[1] = trim_late[0];
    trim_late[0] = trim;
  end

  // Count the words that cal is high and the changes of each code
  int cal_words;
  int changes [4];
  logic [3:0][5:0] trim_before;

  always @(posedge clk) begin
    #2;
    if (cal) cal_words++;
    for (int s = 0; s < 4; s++) if (trim[s] != trim_before[s]) changes[s]++;
    trim_before = trim;
  end

  // Reset, then run until the search ends or a word limit
  task automatic calibrate(input real sd0, input real sd1, input real se0, input real se1, output int words);
    offset_mv = '{sd0, sd1, se0, se1};
    #1 rst_n = 1'b0;
    #10 rst_n = 1'b1;
    cal_words = 0;
    changes = '{0, 0, 0, 0};
    trim_before = '0;
    words = 0;
    while (!done && words < 2000) begin
      @(posedge clk) #3;
      words++;
    end
  endtask

  // Largest threshold left after the trim, in mV
  function automatic real worst_residual();
    real worst, residual;
    worst = 0;
    for (int s = 0; s < 4; s++) begin
      residual = offset_mv[s] + STEP_MV * signed_code(trim[s]);
      if (residual < 0) residual = -residual;
      if (residual > worst) worst = residual;
    end
    return worst;
  endfunction

  function automatic string codes_text();
    return $sformatf("codes %0d %0d %0d %0d", signed_code(trim[0]), signed_code(trim[1]), signed_code(trim[2]),
                     signed_code(trim[3]));
  endfunction

  initial begin
    int words;
    real residual;

    $display("cal_tb: offsets of +10.0, -7.3, +0.4 and -20.0 mV");
    calibrate(10.0, -7.3, 0.4, -20.0, words);
    residual = worst_residual();
    $display("cal_tb: %s after %0d words, cal high for %0d, worst residual %.2f mV", codes_text(), words, cal_words,
             residual);
    report("cal_codes_cancel_offsets", done && residual <= STEP_MV,
           $sformatf("%s, worst residual %.2f mV", codes_text(), residual));
    report("cal_signs", trim[0][5] && !trim[1][5] && !trim[3][5], codes_text());
    report("cal_words_exact", words == CAL_WORDS && cal_words == CAL_WORDS - 1,
           $sformatf("ended after %0d words with cal high for %0d, expected %0d and %0d", words, cal_words,
                     CAL_WORDS, CAL_WORDS - 1));
    report("cal_low_after_search", !cal, "cal still high");
    report("cal_in_range", out_of_range == 4'b0000, $sformatf("out of range %b", out_of_range));
    report("cal_each_code_changes_at_most_six_times", changes[0] <= 6 && changes[1] <= 6 && changes[2] <= 6
           && changes[3] <= 6, $sformatf("changes %0d %0d %0d %0d", changes[0], changes[1], changes[2], changes[3]));

    $display("cal_tb: offsets of -46.0, +47.0, +60.0 and -75.0 mV, the last two beyond the range");
    calibrate(-46.0, 47.0, 60.0, -75.0, words);
    $display("cal_tb: %s, out of range %b", codes_text(), out_of_range);
    report("cal_range_flags_beyond", out_of_range == 4'b1100,
           $sformatf("out of range %b, expected 1100, %s", out_of_range, codes_text()));
    report("cal_range_full_scale", trim[2] == 6'b111111 && trim[3] == 6'b011111, codes_text());

    $display("cal_tb: manual trim in the middle of a search");
    offset_mv = '{5.0, 5.0, 5.0, 5.0};
    #1 rst_n = 1'b0;
    #10 rst_n = 1'b1;
    repeat (100) @(posedge clk);
    #1 manual_codes = '{6'd3, 6'd42, 6'd17, 6'd33};
    manual_trim = 1'b1;
    @(posedge clk) #1;
    report("cal_manual_ends_search", done && !cal && trim == manual_codes,
           $sformatf("done %0b cal %0b trim %h", done, cal, trim));
    cal_words = 0;
    @(negedge clk) restart = 1'b1;
    @(negedge clk) restart = 1'b0;
    repeat (4) @(posedge clk);
    #3 report("cal_restart_skipped_in_manual", done && cal_words == 0 && trim == manual_codes,
              $sformatf("done %0b, cal high for %0d words, trim %h", done, cal_words, trim));
    manual_trim = 1'b0;
    @(negedge clk) restart = 1'b1;
    @(negedge clk) restart = 1'b0;
    repeat (2) @(posedge clk);
    #1 report("cal_restart_searches_again", !done && cal && trim == '0,
              $sformatf("done %0b cal %0b trim %h", done, cal, trim));
    words = 0;
    while (!done && words < 2000) begin
      @(posedge clk) #3;
      words++;
    end
    residual = worst_residual();
    report("cal_restart_finishes", done && residual <= STEP_MV,
           $sformatf("done %0b after %0d words, %s, worst residual %.2f mV", done, words, codes_text(), residual));

    $display("cal_tb finished, %0d failed", failures);
    $finish;
  end

endmodule
