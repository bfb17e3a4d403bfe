// PRBS7 checker lock and error counting
`timescale 1ns / 1ps
module prbs_chk_tb;
  `include "report.svh"

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic [15:0] word = '0;
  logic        clear_count = 1'b0;
  logic        locked;
  logic        word_error;
  logic [15:0] error_count;

  prbs7_chk checker_under_test (.clk, .rst_n, .word, .clear_count, .locked, .word_error, .error_count);

  always #4 clk = ~clk;

  logic [6:0] state = 7'h55;
  logic [31:0] noise = 32'h1234_5678;

  // Next 16 bits of the sequence, bit 0 first
  function automatic logic [15:0] next_word();
    logic [15:0] bits;
    for (int k = 0; k < 16; k++) begin
      bits[k] = state[6] ^ state[5];
      state = {state[5:0], bits[k]};
    end
    return bits;
  endfunction

  function automatic logic [15:0] noise_word();
    for (int k = 0; k < 16; k++) noise = {noise[30:0], noise[31] ^ noise[21] ^ noise[1] ^ noise[0]};
    return noise[15:0];
  endfunction

  // Present a new word at every falling edge, noise or the sequence with planned flips
  logic        use_noise = 1'b0;
  logic [15:0] planned_flips = '0;

  always @(negedge clk) begin
    if (use_noise) word = noise_word();
    else           word = next_word() ^ planned_flips;
    planned_flips = '0;
  end

  task automatic send(input logic [15:0] flips);
    planned_flips = flips;
    @(posedge clk) #1;
  endtask

  task automatic send_clean(input int count);
    repeat (count) send(16'h0000);
  endtask

  // Count the errors a pattern of flips adds once the checker has recovered
  task automatic count_case(input string name, input logic [15:0] first, input logic [15:0] second, input int want);
    int before_count;
    send_clean(4);
    before_count = error_count;
    send(first);
    send(second);
    send_clean(4);
    report(name, error_count - before_count == want && locked,
           $sformatf("counted %0d, expected %0d, locked %0b", error_count - before_count, want, locked));
  endtask

  task automatic pulse_clear();
    @(negedge clk) clear_count = 1'b1;
    @(negedge clk) clear_count = 1'b0;
    @(posedge clk) #1;
  endtask

  initial begin
    int lock_word, count_before;
    bit never_wrapped;

    $display("prbs_chk_tb: lock on a clean stream");
    #1 rst_n = 1'b0;
    #10 rst_n = 1'b1;
    @(posedge clk) #1;
    lock_word = -1;
    for (int w = 0; w < 20 && lock_word < 0; w++) begin
      send(16'h0000);
      if (locked) lock_word = w;
    end
    report("prbs_chk_locks", lock_word >= 7 && lock_word <= 9, $sformatf("locked after word %0d", lock_word));
    send_clean(100);
    report("prbs_chk_clean_counts_nothing", error_count == 0 && locked, $sformatf("count %0d", error_count));

    $display("prbs_chk_tb: single and paired flips");
    count_case("prbs_chk_one_flip_mid_word", 16'h0020, 16'h0000, 1);
    count_case("prbs_chk_one_flip_bit0", 16'h0001, 16'h0000, 1);
    count_case("prbs_chk_one_flip_bit15", 16'h8000, 16'h0000, 1);
    count_case("prbs_chk_flip_across_boundary", 16'h8000, 16'h0001, 2);
    count_case("prbs_chk_two_flips_adjacent", 16'h0018, 16'h0000, 2);
    count_case("prbs_chk_two_flips_6_apart", 16'h0041, 16'h0000, 2);
    count_case("prbs_chk_two_flips_7_apart", 16'h0081, 16'h0000, 2);
    count_case("prbs_chk_whole_word_inverted", 16'hffff, 16'h0000, 16);
    count_case("prbs_chk_flips_in_two_words", 16'h0100, 16'h0004, 2);

    $display("prbs_chk_tb: word error flag");
    send(16'h0200);
    send(16'h0000);
    report("prbs_chk_word_error_flag", word_error, "no word error after a flipped bit");
    send_clean(3);
    report("prbs_chk_word_error_clears", !word_error, "word error stays after clean words");

    $display("prbs_chk_tb: clear");
    pulse_clear();
    report("prbs_chk_clear", error_count == 0, $sformatf("count %0d after clear", error_count));

    $display("prbs_chk_tb: saturation with one inverted word in three");
    never_wrapped = 1'b1;
    for (int pattern = 0; pattern < 4200; pattern++) begin
      count_before = error_count;
      send(16'hffff);
      send_clean(2);
      if (error_count < count_before || !locked) never_wrapped = 1'b0;
      // The count trails the words by three, so after 101 inverted words it holds 100 of them
      if (pattern == 100 && error_count != 1600) begin
        report("prbs_chk_sixteen_per_inverted_word", 1'b0, $sformatf("count %0d after 101 words", error_count));
      end else if (pattern == 100) begin
        report("prbs_chk_sixteen_per_inverted_word", 1'b1, "");
      end
    end
    report("prbs_chk_saturates", error_count == 16'hffff && never_wrapped,
           $sformatf("count %0d, monotonic and locked %0b", error_count, never_wrapped));

    $display("prbs_chk_tb: loss of lock on noise");
    use_noise = 1'b1;
    repeat (4) @(posedge clk) #1;
    report("prbs_chk_unlocks_on_noise", !locked, "still locked after four noise words");
    pulse_clear();
    repeat (50) @(posedge clk) #1;
    report("prbs_chk_noise_not_counted_unlocked", error_count == 0 && !locked,
           $sformatf("count %0d, locked %0b", error_count, locked));

    $display("prbs_chk_tb: relock");
    use_noise = 1'b0;
    send_clean(12);
    report("prbs_chk_relocks", locked, "no lock after 12 clean words");

    $display("prbs_chk_tb: a lane stuck at zero");
    use_noise = 1'b0;
    force word = 16'h0000;
    repeat (20) @(posedge clk) #1;
    report("prbs_chk_stuck_zero_unlocked", !locked && word_error,
           $sformatf("locked %0b, word error %0b on a stuck lane", locked, word_error));
    release word;
    send_clean(12);
    report("prbs_chk_relocks_after_stuck", locked, "no lock after 12 clean words");

    $display("prbs_chk_tb finished, %0d failed", failures);
    $finish;
  end

endmodule
