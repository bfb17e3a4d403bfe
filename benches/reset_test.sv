// Reset state of every lane logic output
`timescale 1ps / 1ps
module reset_bench;

  logic        ck4 = 1'b0;
  logic        ck8 = 1'b0;
  logic        rst_n = 1'b1;
  logic [7:0]  din;
  logic [7:0]  ein;
  logic        reg_write;
  logic [3:0]  reg_addr;
  logic [15:0] reg_wdata;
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

  // Every output, in one vector
  logic [101:0] outputs;
  assign outputs = {reg_rdata, word, pi_code, pi_therm, pi_si, pi_sq, boost, ctle_long, rs1, rs2, cs1, cs2,
                    cal, trim_d0, trim_d1, trim_e0, trim_e1, prbs_lock, trained, timeout};

  always #2000 ck4 = ~ck4;
  always @(negedge ck4) ck8 = ~ck8;

  initial begin
    int level, unknown;
    string mask;

    if (!$value$plusargs("inputs=%d", level) || (level != 0 && level != 1)) begin
      $fatal(1, "reset_bench: give +inputs=0 or +inputs=1");
    end
    $display("reset_bench: all inputs at %0d", level);
    {din, ein, reg_write, reg_addr, reg_wdata} = level != 0 ? '1 : '0;

    // Pull the reset low after time 0, since Icarus gives no edge to a reset low from the start
    #1000 rst_n = 1'b0;
    repeat (4) @(posedge ck8);
    #1000;

    unknown = 0;
    mask = "";
    for (int bit_index = $bits(outputs) - 1; bit_index >= 0; bit_index--) begin
      unknown += $isunknown(outputs[bit_index]);
      mask = {mask, $isunknown(outputs[bit_index]) ? "1" : "0"};
    end
    $display("unknown_bits = %0d", unknown);
    $display("checked_bits = %0d", $bits(outputs));
    $display("unknown_mask = %s", mask);
    $finish;
  end

endmodule
