// Generated tables against their sources
`timescale 1ns / 1ps
module tables_tb;
  `include "report.svh"

  logic [5:0]  code;
  logic [15:0] therm;
  logic        si, sq;
  logic [4:0]  boost;
  logic        ctle_long;
  logic [1:0]  rs1, rs2;
  logic [3:0]  cs1, cs2;

  pi_decode decode (.code, .therm, .si, .sq);
  ctle_map banks (.boost, .ctle_long, .rs1, .cs1, .rs2, .cs2);

  logic [17:0] pi_expected [64];
  logic [12:0] ctle_expected [32];

  initial begin
    string pi_path, ctle_path;
    int wrong, first;

    if (!$value$plusargs("pi=%s", pi_path) || !$value$plusargs("ctle=%s", ctle_path))
      $fatal(1, "tables_tb: give +pi=FILE and +ctle=FILE");
    foreach (pi_expected[n]) pi_expected[n] = 'x;
    foreach (ctle_expected[n]) ctle_expected[n] = 'x;
    $readmemb(pi_path, pi_expected);
    $readmemb(ctle_path, ctle_expected);

    $display("tables_tb: 64 PI codes");
    wrong = 0;
    first = -1;
    for (int n = 0; n < 64; n++) begin
      code = 6'(n);
      #1;
      if ({therm, si, sq} !== pi_expected[n]) begin
        wrong++;
        if (first < 0) first = n;
      end
    end
    report("tables_pi_decode_matches_codes_py", wrong == 0, $sformatf("%0d codes differ, first %0d", wrong, first));

    $display("tables_tb: 32 boost settings");
    wrong = 0;
    first = -1;
    for (int n = 0; n < 32; n++) begin
      boost = 5'(n);
      #1;
      if ({ctle_long, rs1, cs1, rs2, cs2} !== ctle_expected[n]) begin
        wrong++;
        if (first < 0) first = n;
      end
    end
    report("tables_ctle_map_matches_csv", wrong == 0, $sformatf("%0d settings differ, first %0d", wrong, first));

    $display("tables_tb finished, %0d failed", failures);
    $finish;
  end

endmodule
