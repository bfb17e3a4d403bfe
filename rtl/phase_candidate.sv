// One candidate of the CDR loop's step
module phase_candidate #(
    parameter int FRACTION   = 12,
    parameter int PHASE_BITS = 18
) (
    input  logic [PHASE_BITS-1:0] phase,
    input  logic [PHASE_BITS-1:0] addend,
    output logic [PHASE_BITS-1:0] sum,
    output logic [17:0]           lines
);

  // Add the fraction and the code apart, and take the code with or without the fraction's
  // carry, so the code's add and its decode run beside the fraction's carry
  logic [FRACTION:0] fraction_sum;
  logic [5:0]        code_sum;
  logic [5:0]        code_carried;
  logic [17:0]       lines_plain;
  logic [17:0]       lines_carried;

  assign fraction_sum = (FRACTION+1)'(phase[FRACTION-1:0]) + (FRACTION+1)'(addend[FRACTION-1:0]);
  assign code_sum     = phase[PHASE_BITS-1:FRACTION] + addend[PHASE_BITS-1:FRACTION];
  assign code_carried = code_sum + 6'd1;

  pi_decode plain (.code(code_sum), .therm(lines_plain[17:2]), .si(lines_plain[1]), .sq(lines_plain[0]));
  pi_decode carried (.code(code_carried), .therm(lines_carried[17:2]), .si(lines_carried[1]),
                     .sq(lines_carried[0]));

  assign sum   = {fraction_sum[FRACTION] ? code_carried : code_sum, fraction_sum[FRACTION-1:0]};
  assign lines = fraction_sum[FRACTION] ? lines_carried : lines_plain;

endmodule
