// PRBS7 generator against rxmeasure's sequence
`timescale 1ns / 1ps
module prbs_gen_tb;
  `include "report.svh"

  localparam int WORDS = 20;
  localparam int BITS  = 16 * WORDS;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        enable = 1'b0;
  logic [15:0] word;
  logic        expected [BITS];
  logic        received [BITS];

  prbs7_gen generator (.clk, .rst_n, .enable, .word);

  always #4 clk = ~clk;

  initial begin
    string path;
    int mismatches, first_mismatch, unknown;

    // Read the expected bits, one a line
    if (!$value$plusargs("expected=%s", path)) begin
      report("prbs_gen_expected_file", 1'b0, "no +expected=FILE given");
      $finish;
    end
    foreach (expected[n]) expected[n] = 1'bx;
    $readmemb(path, expected);
    unknown = 0;
    foreach (expected[n]) unknown += $isunknown(expected[n]);
    report("prbs_gen_expected_file", unknown == 0, $sformatf("%0d of %0d bits missing from %s", unknown, BITS, path));

    // Collect words, bit 0 first
    #1 rst_n = 1'b0;
    #10 rst_n = 1'b1;
    @(negedge clk) enable = 1'b1;
    for (int w = 0; w < WORDS; w++) begin
      @(posedge clk) #1;
      for (int k = 0; k < 16; k++) received[16 * w + k] = word[k];
    end

    mismatches = 0;
    first_mismatch = -1;
    for (int n = 0; n < BITS; n++) begin
      if (received[n] !== expected[n]) begin
        mismatches++;
        if (first_mismatch < 0) first_mismatch = n;
      end
    end
    report("prbs_gen_matches_rxmeasure", mismatches == 0,
           $sformatf("%0d of %0d bits differ, first at bit %0d", mismatches, BITS, first_mismatch));

    // Check the recurrence across word boundaries
    mismatches = 0;
    for (int n = 7; n < BITS; n++) mismatches += received[n] != (received[n-7] ^ received[n-6]);
    report("prbs_gen_recurrence", mismatches == 0, $sformatf("%0d bits break b[n] = b[n-7] ^ b[n-6]", mismatches));

    $display("prbs_gen_tb finished, %0d failed", failures);
    $finish;
  end

endmodule
