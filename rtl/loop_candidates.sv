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

  // Each part is a module that synthesis keeps whole, so that its adds are mapped for their
  // own depth and not relaxed to the depth of the deepest path beside them
  drift_terms #(
      .FRACTION   (FRACTION),
      .PHASE_BITS (PHASE_BITS),
      .FREQ_BITS  (FREQ_BITS)
  ) drifts (
      .frequency  (frequency),
      .step_gain  (step_gain),
      .drift      (drift_next),
      .drift_up   (drift_up_next),
      .drift_down (drift_down_next)
  );

  // Hold the frequency off its limit by one integral step, so no add can overflow it
  localparam logic signed [FREQ_BITS-1:0] FREQ_LIMIT = FREQ_BITS'((1 << (FREQ_BITS - 1)) - (1 << 16));

  assign frequency_up   = frequency >= FREQ_LIMIT ? frequency : frequency + FREQ_BITS'(integral_gain);
  assign frequency_down = frequency <= -FREQ_LIMIT ? frequency : frequency - FREQ_BITS'(integral_gain);

  phase_candidate #(.FRACTION(FRACTION), .PHASE_BITS(PHASE_BITS)) hold (
      .phase  (phase),
      .addend (drift),
      .sum    (phase_hold),
      .lines  (lines_hold)
  );

  phase_candidate #(.FRACTION(FRACTION), .PHASE_BITS(PHASE_BITS)) up (
      .phase  (phase),
      .addend (drift_up),
      .sum    (phase_up),
      .lines  (lines_up)
  );

  phase_candidate #(.FRACTION(FRACTION), .PHASE_BITS(PHASE_BITS)) down (
      .phase  (phase),
      .addend (drift_down),
      .sum    (phase_down),
      .lines  (lines_down)
  );

endmodule
