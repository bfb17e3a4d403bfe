// Bang-bang CDR loop
module cdr_bb
  import word_layout_pkg::*;
#(
    parameter int LOCK_WINDOW     = 64,
    parameter int LOCK_MIN_ACTIVE = 16,
    parameter int LOCK_MAX_NET    = 32
) (
    input  logic                 clk,
    input  logic                 rst_n,
    input  logic [WORD_BITS-1:0] data,
    input  logic [WORD_BITS-1:0] edges,
    input  logic                 enable,
    input  logic                 manual,
    input  logic [5:0]           manual_code,
    input  logic [15:0]          prop_gain,
    input  logic [15:0]          int_gain,
    output logic [5:0]           code,
    output logic                 locked,
    output logic [4:0]           run_late,
    output logic [4:0]           run_total,
    output logic [4:0]           single_late,
    output logic [4:0]           single_total
);

  // Phase in codes with 20 fractional bits, frequency in codes a word with 20 fractional bits.
  // The proportional gain is in 2^-12 code and the integral gain in 2^-20 code a word per vote.
  localparam int FRACTION   = 20;
  localparam int PHASE_BITS = 6 + FRACTION;
  localparam int FREQ_BITS  = 24;
  localparam int COUNT_BITS = $clog2(WORD_BITS + 1);
  localparam int WINDOW_BITS = $clog2(LOCK_WINDOW + 1);

  logic [WORD_BITS-1:0]   held_data;
  logic [WORD_BITS-1:0]   held_edges;
  logic [2*WORD_BITS-1:0] serial;
  logic [WORD_BITS-1:0]   crossing;
  logic [WORD_BITS-1:0]   crossing_late;
  logic [WORD_BITS-1:0]   after_run;
  logic [COUNT_BITS-1:0]  early_count;
  logic [COUNT_BITS-1:0]  late_count;
  logic                   vote_up;
  logic                   vote_down;

  logic [PHASE_BITS-1:0]       phase;
  logic signed [FREQ_BITS-1:0] frequency;
  logic [PHASE_BITS-1:0]       phase_step;
  logic [PHASE_BITS-1:0]       phase_drift;
  logic [PHASE_BITS-1:0]       phase_up;
  logic [PHASE_BITS-1:0]       phase_down;
  logic signed [FREQ_BITS:0]   frequency_gain;
  logic signed [FREQ_BITS:0]   frequency_up;
  logic signed [FREQ_BITS:0]   frequency_down;

  // Keep the previous word for the edge that straddles the word boundary
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      held_data  <= '0;
      held_edges <= '0;
    end else begin
      held_data  <= data;
      held_edges <= edges;
    end
  end

  assign serial = {data, held_data};

  // Score each edge against the data bits on either side of it, from the word layout.
  // An edge whose later bit is in the next word is scored one word late from held bits.
  for (genvar k = 0; k < WORD_BITS; k++) begin : gen_edge
    localparam int  DEFERRED = edge_after(k) >= WORD_BITS ? 1 : 0;
    localparam int  BEFORE   = DEFERRED != 0 ? edge_before(k) : WORD_BITS + edge_before(k);
    localparam int  AFTER    = DEFERRED != 0 ? edge_after(k) : WORD_BITS + edge_after(k);
    logic sample;

    assign sample           = DEFERRED != 0 ? held_edges[k] : edges[k];
    assign crossing[k]      = serial[BEFORE] != serial[AFTER];
    assign crossing_late[k] = crossing[k] && sample == serial[BEFORE];
    assign after_run[k]     = serial[BEFORE-1] == serial[BEFORE];
  end

  // Count votes. A crossing that comes after the edge sample means the clock is early.
  always_comb begin
    early_count = '0;
    late_count  = '0;
    for (int k = 0; k < WORD_BITS; k++) begin
      early_count = early_count + COUNT_BITS'(crossing_late[k]);
      late_count  = late_count + COUNT_BITS'(crossing[k] && !crossing_late[k]);
    end
  end

  assign vote_up   = early_count > late_count;
  assign vote_down = late_count > early_count;

  // Form both candidates from registers alone, so only the vote's select lies in the
  // 4 ns between the pair's load and the word clock
  assign phase_drift    = PHASE_BITS'(signed'(frequency));
  assign phase_step     = PHASE_BITS'({prop_gain, 8'd0});
  assign phase_up       = phase + phase_drift + phase_step;
  assign phase_down     = phase + phase_drift - phase_step;
  assign frequency_gain = (FREQ_BITS+1)'(signed'({1'b0, int_gain}));
  assign frequency_up   = (FREQ_BITS+1)'(frequency) + frequency_gain;
  assign frequency_down = (FREQ_BITS+1)'(frequency) - frequency_gain;

  // Step the phase and frequency
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase     <= '0;
      frequency <= '0;
    end else if (manual) begin
      phase     <= {manual_code, FRACTION'(0)};
      frequency <= '0;
    end else if (enable) begin
      if (vote_up) begin
        phase     <= phase_up;
        frequency <= saturate(frequency_up);
      end else if (vote_down) begin
        phase     <= phase_down;
        frequency <= saturate(frequency_down);
      end else begin
        phase     <= phase + phase_drift;
      end
    end
  end

  assign code = phase[PHASE_BITS-1:FRACTION];

  function automatic logic signed [FREQ_BITS-1:0] saturate(input logic signed [FREQ_BITS:0] value);
    if (value > (FREQ_BITS+1)'((1 << (FREQ_BITS - 1)) - 1))
      return FREQ_BITS'((1 << (FREQ_BITS - 1)) - 1);
    else if (value < -(FREQ_BITS+1)'((1 << (FREQ_BITS - 1)) - 1))
      return -FREQ_BITS'((1 << (FREQ_BITS - 1)) - 1);
    else
      return value[FREQ_BITS-1:0];
  endfunction

  // Count crossings for training, split by the bit before the crossing
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      run_late     <= '0;
      run_total    <= '0;
      single_late  <= '0;
      single_total <= '0;
    end else begin
      run_late     <= 5'(count_ones(crossing_late & after_run));
      run_total    <= 5'(count_ones(crossing & after_run));
      single_late  <= 5'(count_ones(crossing_late & ~after_run));
      single_total <= 5'(count_ones(crossing & ~after_run));
    end
  end

  function automatic logic [COUNT_BITS-1:0] count_ones(input logic [WORD_BITS-1:0] bits);
    count_ones = '0;
    for (int k = 0; k < WORD_BITS; k++)
      count_ones = count_ones + COUNT_BITS'(bits[k]);
  endfunction

  // Call the loop locked over a window with enough votes and no strong net pull
  logic [WINDOW_BITS-1:0]        window_words;
  logic [WINDOW_BITS-1:0]        active_words;
  logic signed [WINDOW_BITS:0]   net_votes;
  logic [WINDOW_BITS-1:0]        active_next;
  logic signed [WINDOW_BITS:0]   net_next;

  assign active_next = active_words + WINDOW_BITS'(vote_up || vote_down);
  assign net_next    = vote_up ? net_votes + 1'b1 : vote_down ? net_votes - 1'b1 : net_votes;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      window_words <= '0;
      active_words <= '0;
      net_votes    <= '0;
      locked       <= 1'b0;
    end else if (window_words == WINDOW_BITS'(LOCK_WINDOW - 1)) begin
      locked       <= active_next >= WINDOW_BITS'(LOCK_MIN_ACTIVE)
                      && net_next <= signed'((WINDOW_BITS+1)'(LOCK_MAX_NET))
                      && net_next >= -signed'((WINDOW_BITS+1)'(LOCK_MAX_NET));
      window_words <= '0;
      active_words <= '0;
      net_votes    <= '0;
    end else begin
      window_words <= window_words + 1'b1;
      active_words <= active_next;
      net_votes    <= net_next;
    end
  end

endmodule
