// Lane logic on an abstract channel
`timescale 1ps / 1ps
module logic_tb;
  `include "report.svh"

  logic        ck4 = 1'b0;
  logic        ck8 = 1'b0;
  logic        rst_n = 1'b1;
  logic [7:0]  din = '0;
  logic [7:0]  ein = '0;
  logic        reg_write = 1'b0;
  logic [3:0]  reg_addr = '0;
  logic [15:0] reg_wdata = '0;
  logic [15:0] reg_rdata;
  logic [15:0] word;
  logic [5:0]  pi_code;
  logic [15:0] pi_therm;
  logic        pi_si, pi_sq;
  logic [4:0]  boost;
  logic        ctle_long;
  logic [1:0]  rs1, rs2;
  logic [3:0]  cs1, cs2;
  logic        cal;
  logic [5:0]  trim_d0, trim_d1, trim_e0, trim_e1;
  logic        prbs_lock, trained, timeout;

  rx_logic dut (.*);

  // The status register shows the code as it stood at the last rising edge of ck8
  logic [5:0] code_at_rise;
  always @(posedge ck8) code_at_rise <= pi_code;

  // ck4 of 4 ns, and ck8 toggling on every falling edge of ck4
  always #2000 ck4 = ~ck4;
  always @(negedge ck4) ck8 = ~ck8;

  // The channel: PRBS7 bits, crossings at code CENTRE after a single bit and late by
  // (RUN_ZERO - boost) codes after a run, or noise on both streams
  localparam int CENTRE   = 20;
  localparam int RUN_ZERO = 12;

  bit          noise_channel = 1'b0;
  logic [6:0]  prbs_state = 7'h7f;
  logic [31:0] noise_state = 32'hace1_2345;
  logic        serial [$];

  function automatic logic next_bit();
    logic bit_value;
    bit_value = prbs_state[6] ^ prbs_state[5];
    prbs_state = {prbs_state[5:0], bit_value};
    return bit_value;
  endfunction

  function automatic logic noise_bit();
    noise_state = {noise_state[30:0], noise_state[31] ^ noise_state[21] ^ noise_state[1] ^ noise_state[0]};
    return noise_state[0];
  endfunction

  function automatic int wrapped(input int codes);
    int value;
    value = codes % 64;
    if (value < 0) value += 64;
    if (value > 31) value -= 64;
    return value;
  endfunction

  logic previous_bit = 1'b0;

  // Half-words change 300 ps after ck4 rises, as from the demultiplexers
  always @(posedge ck4) begin
    #300;
    while (serial.size() < 10) serial.push_back(next_bit());
    for (int k = 0; k < 8; k++) begin
      logic bit_before, bit_now, bit_next;
      int crossing;
      bit_before = k == 0 ? previous_bit : serial[k-1];
      bit_now    = serial[k];
      bit_next   = serial[k+1];
      crossing   = CENTRE + (bit_before == bit_now ? RUN_ZERO - int'(boost) : 0);
      din[k] = bit_now;
      ein[k] = wrapped(int'(pi_code) - crossing) < 0 ? bit_now : bit_next;
      if (noise_channel) begin
        din[k] = noise_bit();
        ein[k] = noise_bit();
      end
    end
    previous_bit = serial[7];
    repeat (8) void'(serial.pop_front());
  end

  task automatic write_register(input logic [3:0] address, input logic [15:0] value);
    @(negedge ck8);
    reg_addr  = address;
    reg_wdata = value;
    reg_write = 1'b1;
    @(negedge ck8);
    reg_write = 1'b0;
  endtask

  task automatic read_register(input logic [3:0] address, output logic [15:0] value);
    @(negedge ck8);
    reg_addr = address;
    #1 value = reg_rdata;
  endtask

  // The bus takes writes once the ck8 domain's reset synchroniser has released
  task automatic reset_lane();
    #1000 rst_n = 1'b0;
    #10000 rst_n = 1'b1;
    repeat (2) @(posedge ck8);
  endtask

  task automatic wait_flags(input int limit, output int words);
    words = 0;
    while (!trained && !timeout && words < limit) begin
      @(posedge ck8);
      words++;
    end
  endtask

  initial begin
    logic [15:0] value;
    int words, codes_seen, lowest, highest, cal_high;

    $display("logic_tb: register reset values");
    reset_lane();
    read_register(4'h0, value);
    report("logic_control_reset", value == 16'h0005, $sformatf("control %h", value));
    read_register(4'h5, value);
    report("logic_prop_gain_reset", value == 16'd2048, $sformatf("proportional gain %0d", value));

    $display("logic_tb: training from reset on a PRBS7 channel");
    reset_lane();
    cal_high = 0;
    words = 0;
    while ((cal || cal_high == 0) && words < 400) begin
      @(posedge ck8) #1;
      cal_high += cal;
      words++;
      if (boost != 0 || pi_code != 0) break;
    end
    report("logic_calibrates_first", !cal && cal_high > 0 && words <= 260 && boost == 0 && pi_code == 0,
           $sformatf("cal high for %0d words, low after %0d, boost %0d and code %0d by then", cal_high, words, boost,
                     pi_code));
    wait_flags(40000, words);
    $display("logic_tb: trained %0b, timeout %0b, boost %0d, code %0d after %0d words", trained, timeout, boost,
             pi_code, words);
    report("logic_trains", trained && !timeout && boost >= 5'd11 && boost <= 5'd13,
           $sformatf("trained %0b timeout %0b boost %0d after %0d words", trained, timeout, boost, words));
    lowest = 64;
    highest = -64;
    repeat (200) begin
      @(posedge ck8);
      codes_seen = wrapped(int'(pi_code) - CENTRE);
      if (codes_seen < lowest) lowest = codes_seen;
      if (codes_seen > highest) highest = codes_seen;
    end
    report("logic_code_near_crossing", lowest >= -8 && highest <= 8,
           $sformatf("code from %0d to %0d about the crossing", lowest, highest));
    read_register(4'h4, value);
    report("logic_no_errors_after_training", value == 0 && prbs_lock, $sformatf("%0d errors, lock %0b", value, prbs_lock));
    read_register(4'h3, value);
    report("logic_status_register", value[0] == 1'b1 && value[8:4] == boost && value[14:9] == code_at_rise,
           $sformatf("status %h", value));

    $display("logic_tb: manual boost and code");
    write_register(4'h1, 16'd17);
    write_register(4'h2, 16'd33);
    write_register(4'h0, 16'h0007);
    repeat (36) @(posedge ck8);
    #1;
    report("logic_manual_outputs", boost == 5'd17 && pi_code == 6'd33 && ctle_long && cs1 == 4'd9 && cs2 == 4'd0
           && pi_therm == 16'h0001 && pi_si && pi_sq,
           $sformatf("boost %0d code %0d long %0b cs1 %0d cs2 %0d therm %h si %0b sq %0b", boost, pi_code, ctle_long,
                     cs1, cs2, pi_therm, pi_si, pi_sq));

    $display("logic_tb: a channel that never locks");
    noise_channel = 1'b1;
    reset_lane();
    write_register(4'h7, 16'd64);
    write_register(4'h9, 16'd32);
    write_register(4'h0, 16'h000d);
    wait_flags(20000, words);
    report("logic_noise_times_out", timeout && !trained && boost == 5'd31,
           $sformatf("trained %0b timeout %0b boost %0d after %0d words", trained, timeout, boost, words));
    read_register(4'ha, value);
    report("logic_noise_nothing_qualified", value == 0, $sformatf("qualified short settings %h", value));

    $display("logic_tb finished, %0d failed", failures);
    $finish;
  end

endmodule
