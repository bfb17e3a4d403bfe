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

  // Take the frequency's top bits as the phase's drift, alone and with each proportional step.
  // Each step is held to one code, because the divided clocks come from the stepped clock and a
  // larger step shortens their cycle by more than the flow allows. The drift alone stays within
  // half a code, since the frequency does.
  localparam logic signed [PHASE_BITS-1:0] ONE_CODE = PHASE_BITS'(1 << FRACTION);

  logic signed [PHASE_BITS-1:0] free_up;
  logic signed [PHASE_BITS-1:0] free_down;

  assign drift      = PHASE_BITS'(frequency >>> (20 - FRACTION));
  assign free_up    = signed'(drift) + signed'(PHASE_BITS'(step_gain));
  assign free_down  = signed'(drift) - signed'(PHASE_BITS'(step_gain));
  assign drift_up   = free_up > ONE_CODE ? ONE_CODE : free_up;
  assign drift_down = free_down < -ONE_CODE ? -ONE_CODE : free_down;

endmodule
