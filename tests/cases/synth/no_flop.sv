// Analog outputs decoded from inputs with no flop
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
    output logic [3:0] cs2
);

  assign pi_therm  = {code[1] & code[0], code[1], code[1] | code[0], 1'b1};
  assign pi_si     = code[1] & rst_n & ck8;
  assign pi_sq     = code[0] ^ code[1];
  assign ctle_long = bank[1];
  assign rs1       = '0;
  assign rs2       = '0;
  assign cs1       = {bank, bank};
  assign cs2       = {bank[0], bank[1], bank[0] & bank[1], bank[0] | bank[1]};

endmodule
