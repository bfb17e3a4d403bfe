// Registered outputs with no reset at all
module rx_logic (
    input  logic       ck8,
    input  logic       rst_n,
    input  logic [1:0] code,
    input  logic [1:0] bank,
    output logic [3:0] pi_therm,
    output logic       pi_si,
    output logic       pi_sq,
    output logic       ctle_long,
    output logic [1:0] rs1,
    output logic [1:0] rs2,
    output logic [3:0] cs1,
    output logic [3:0] cs2,
    output logic       cal,
    output logic [1:0] trim_d0,
    output logic [1:0] trim_d1,
    output logic [1:0] trim_e0,
    output logic [1:0] trim_e1
);

  // Register every line without a reset
  always_ff @(posedge ck8) begin
    pi_therm  <= {code, code};
    pi_si     <= code[1];
    pi_sq     <= code[0] ^ code[1];
    ctle_long <= bank[1] & rst_n;
    rs1       <= bank;
    rs2       <= ~bank;
    cs1       <= {bank, bank};
    cs2       <= {bank[0], bank[1], bank[0] & bank[1], bank[0] | bank[1]};
    cal       <= bank[0];
    trim_d0   <= code;
    trim_d1   <= ~code;
    trim_e0   <= bank;
    trim_e1   <= ~bank;
  end

endmodule
