// CDR loop step candidates
module loop_candidates #(
    parameter int FRACTION   = 12,
    parameter int PHASE_BITS = 18,
    parameter int FREQ_BITS  = 20
) (
    input  logic [PHASE_BITS-1:0]       phase,
    input  logic signed [FREQ_BITS-1:0] frequency,
    input  logic [PHASE_BITS-1:0]       drift,
    input  logic [PHASE_BITS-1:0]       drift_up,
    input  logic [PHASE_BITS-1:0]       drift_down,
    input  logic [15:0]                 integral_gain,
    input  logic [15:0]                 step_gain,
    output logic [PHASE_BITS-1:0]       drift_next,
    output logic [PHASE_BITS-1:0]       drift_up_next,
    output logic [PHASE_BITS-1:0]       drift_down_next,
    output logic [PHASE_BITS-1:0]       phase_hold,
    output logic [PHASE_BITS-1:0]       phase_up,
    output logic [PHASE_BITS-1:0]       phase_down,
    output logic signed [FREQ_BITS-1:0] frequency_up,
    output logic signed [FREQ_BITS-1:0] frequency_down,
    output logic [17:0]                 lines_hold,
    output logic [17:0]                 lines_up,
    output logic [17:0]                 lines_down
);

  // Take the frequency's top bits as the phase's drift, alone and with each proportional step
  assign drift_next      = PHASE_BITS'(frequency >>> (20 - FRACTION));
  assign drift_up_next   = drift_next + PHASE_BITS'(step_gain);
  assign drift_down_next = drift_next - PHASE_BITS'(step_gain);

  // Hold the frequency off its limit by one integral step, so no add can overflow it
  localparam logic signed [FREQ_BITS-1:0] FREQ_LIMIT = FREQ_BITS'((1 << (FREQ_BITS - 1)) - (1 << 16));

  assign frequency_up   = frequency >= FREQ_LIMIT ? frequency : frequency + FREQ_BITS'(integral_gain);
  assign frequency_down = frequency <= -FREQ_LIMIT ? frequency : frequency - FREQ_BITS'(integral_gain);

  // Add the fraction and the code of each candidate apart, and take the code with or without
  // the fraction's carry. The code and its decode then run beside the fraction's add.
  logic [PHASE_BITS-1:0] addends [3];
  logic [PHASE_BITS-1:0] sums [3];
  logic [17:0]           lines [3];

  assign addends[0] = drift;
  assign addends[1] = drift_up;
  assign addends[2] = drift_down;
  assign phase_hold = sums[0];
  assign phase_up   = sums[1];
  assign phase_down = sums[2];
  assign lines_hold = lines[0];
  assign lines_up   = lines[1];
  assign lines_down = lines[2];

  for (genvar index = 0; index < 3; index++) begin : gen_candidate
    logic [FRACTION:0] fraction_sum;
    logic [5:0]        code_sum;
    logic [5:0]        code_carried;
    logic [17:0]       lines_plain;
    logic [17:0]       lines_carried;

    assign fraction_sum = (FRACTION+1)'(phase[FRACTION-1:0]) + (FRACTION+1)'(addends[index][FRACTION-1:0]);
    assign code_sum     = phase[PHASE_BITS-1:FRACTION] + addends[index][PHASE_BITS-1:FRACTION];
    assign code_carried = code_sum + 6'd1;

    pi_decode plain (.code(code_sum), .therm(lines_plain[17:2]), .si(lines_plain[1]), .sq(lines_plain[0]));
    pi_decode carried (.code(code_carried), .therm(lines_carried[17:2]), .si(lines_carried[1]),
                       .sq(lines_carried[0]));

    assign lines[index] = fraction_sum[FRACTION] ? lines_carried : lines_plain;
    assign sums[index]  = {fraction_sum[FRACTION] ? code_carried : code_sum, fraction_sum[FRACTION-1:0]};
  end

endmodule
