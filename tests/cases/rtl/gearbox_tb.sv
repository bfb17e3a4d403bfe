// Gearbox word order and clock skew
`timescale 1ps / 1ps
module gearbox_tb;
  `include "report.svh"

  localparam int WORDS = 40;

  logic        ck4 = 1'b0;
  logic        ck8 = 1'b0;
  logic        rst_n = 1'b1;
  logic [7:0]  din = '0;
  logic [7:0]  ein = '0;
  logic [15:0] data;
  logic [15:0] edges;

  rx_gearbox gearbox (.ck4, .ck8, .rst_n, .din, .ein, .data, .edges);

  logic [31:0] taken [$];
  logic [31:0] reference [$];

  // Take the pair as a ck8 flop would
  always @(posedge ck8) taken.push_back({edges, data});

  // Drive ck4 and the demultiplexer outputs. ck8 moves with ck4's falling edges, skewed by
  // skew_ps. At zero skew, ck8_first picks which of the coincident edges is seen first.
  task automatic run_clocks(input int skew_ps, input bit ck8_first);
    int half_word;
    half_word = 0;
    taken.delete();
    ck4 = 1'b0;
    ck8 = 1'b0;
    rst_n = 1'b1;
    #1000 rst_n = 1'b0;
    #1000;
    fork
      begin
        if (skew_ps != 0) begin
          #(2000 + skew_ps);
          forever begin
            ck8 = ~ck8;
            #4000;
          end
        end
      end
      begin
        #5100 rst_n = 1'b1;
      end
    join_none

    // ck4 rises at 4n ns and the demultiplexer changes 300 ps later
    for (int n = 0; n < 2 * WORDS + 8; n++) begin
      ck4 = 1'b1;
      #300;
      din = 8'(half_word);
      ein = ~8'(half_word);
      half_word++;
      #1700;
      if (skew_ps == 0 && ck8_first) begin
        ck8 = ~ck8;
        #0 ck4 = 1'b0;
      end else if (skew_ps == 0) begin
        ck4 = 1'b0;
        #0 ck8 = ~ck8;
      end else begin
        ck4 = 1'b0;
      end
      #2000;
    end
    disable fork;
  endtask

  function automatic string check_order(input int skew_ps);
    if (taken.size() < WORDS)
      return $sformatf("only %0d words at skew %0d ps", taken.size(), skew_ps);
    for (int w = 2; w < WORDS; w++) begin
      logic [31:0] this_word, last_word;
      this_word    = taken[w];
      last_word = taken[w-1];
      if (this_word[15:8] != this_word[7:0] + 8'd1 || this_word[23:16] != ~this_word[7:0] || this_word[31:24] != ~this_word[15:8])
        return $sformatf("word %0d is %h at skew %0d ps", w, this_word, skew_ps);
      if (this_word[7:0] != last_word[7:0] + 8'd2)
        return $sformatf("word %0d does not follow word %0d at skew %0d ps", w, w - 1, skew_ps);
    end
    return "";
  endfunction

  function automatic string check_same(input int skew_ps);
    for (int w = 2; w < WORDS; w++)
      if (taken[w] != reference[w])
        return $sformatf("word %0d is %h at skew %0d ps against %h with coincident edges", w, taken[w],
                         skew_ps, reference[w]);
    return "";
  endfunction

  int skews[6] = '{-1000, -300, -1, 1, 300, 1000};

  initial begin
    string problem, name;
    $display("gearbox_tb: coincident edges, ck4 seen first");
    run_clocks(0, 1'b0);
    problem = check_order(0);
    report("gearbox_word_order", problem == "", problem);
    reference = taken;

    $display("gearbox_tb: coincident edges, ck8 seen first");
    run_clocks(0, 1'b1);
    problem = check_order(0);
    if (problem == "") problem = check_same(0);
    report("gearbox_ck8_evaluated_first", problem == "", problem);

    foreach (skews[index]) begin
      $display("gearbox_tb: ck8 skewed by %0d ps", skews[index]);
      run_clocks(skews[index], 1'b0);
      problem = check_order(skews[index]);
      if (problem == "") problem = check_same(skews[index]);
      if (skews[index] < 0) name = $sformatf("gearbox_skew_minus_%0dps", -skews[index]);
      else                  name = $sformatf("gearbox_skew_plus_%0dps", skews[index]);
      report(name, problem == "", problem);
    end

    $display("gearbox_tb finished, %0d failed", failures);
    $finish;
  end

endmodule
