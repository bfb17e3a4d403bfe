// Drift terms of the CDR loop's phase
module drift_terms #(
    parameter int FRACTION   = 12,
    parameter int PHASE_BITS = 18,
    parameter int FREQ_BITS  = 20
) (
    input  logic signed [FREQ_BITS-1:0] frequency,
    input  logic [15:0]                 step_gain,
    output logic [PHASE_BITS-1:0]       drift,
    output logic [PHASE_BITS-1:0]       drift_up,
    output logic [PHASE_BITS-1:0]       drift_down
);

  // Take the frequency's top bits as the phase's drift, alone and with each proportional step
  assign drift      = PHASE_BITS'(frequency >>> (20 - FRACTION));
  assign drift_up   = drift + PHASE_BITS'(step_gain);
  assign drift_down = drift - PHASE_BITS'(step_gain);

endmodule
