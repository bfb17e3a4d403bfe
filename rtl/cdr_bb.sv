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
    output logic [5:0]           code_next,
    output logic                 locked,
    output logic [4:0]           run_late,
    output logic [4:0]           run_total,
    output logic [4:0]           single_late,
    output logic [4:0]           single_total
);

  // Phase in codes with 20 fractional bits, frequency in codes a word with 20 fractional bits.
  // The proportional gain is in 2^-12 code and the integral gain in 2^-20 code a word per vote.
  localparam int FRACTION    = 20;
  localparam int PHASE_BITS  = 6 + FRACTION;
  localparam int FREQ_BITS   = 24;
  localparam int COUNT_BITS  = $clog2(WORD_BITS + 1);
  localparam int WINDOW_BITS = $clog2(LOCK_WINDOW + 1);

  logic [WORD_BITS-1:0]   held_data;
  logic [WORD_BITS-1:0]   held_edges;
  logic [2*WORD_BITS-1:0] serial;
  logic [WORD_BITS-1:0]   crossing;
  logic [WORD_BITS-1:0]   crossing_late;
  logic [WORD_BITS-1:0]   after_run;

  // Score each edge against the data bits on either side of it, from the word layout.
  // An edge whose later bit is in the next word is scored one word late from held bits.
  assign serial = {data, held_data};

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

  // Register the scored edges at the edge that takes the pair.
  // The pair is loaded on the falling edge of ck4 only 4 ns before this edge, so nothing
  // but the scoring lies between them, and the count has the next whole word.
  logic [WORD_BITS-1:0] early_edges;
  logic [WORD_BITS-1:0] late_edges;
  logic [WORD_BITS-1:0] run_edges;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      held_data   <= '0;
      held_edges  <= '0;
      early_edges <= '0;
      late_edges  <= '0;
      run_edges   <= '0;
    end else begin
      held_data   <= data;
      held_edges  <= edges;
      early_edges <= crossing_late;
      late_edges  <= crossing & ~crossing_late;
      run_edges   <= after_run;
    end
  end

  // Count votes as adder trees. A crossing that comes after the edge sample means the clock is early.
  logic [COUNT_BITS-1:0] early_count;
  logic [COUNT_BITS-1:0] late_count;
  logic                  vote_up;
  logic                  vote_down;

  assign early_count = count_ones(early_edges);
  assign late_count  = count_ones(late_edges);
  assign vote_up     = early_count > late_count;
  assign vote_down   = late_count > early_count;

  function automatic logic [COUNT_BITS-1:0] count_ones(input logic [WORD_BITS-1:0] bits);
    logic [COUNT_BITS-1:0] sums [2*WORD_BITS];
    for (int k = 0; k < WORD_BITS; k++)
      sums[WORD_BITS + k] = COUNT_BITS'(bits[k]);
    for (int node = WORD_BITS - 1; node >= 1; node--)
      sums[node] = sums[2*node] + sums[2*node + 1];
    return sums[1];
  endfunction

  // Form every candidate from registers alone, so only the vote's select follows the count
  logic [PHASE_BITS-1:0]       phase;
  logic signed [FREQ_BITS-1:0] frequency;
  logic [PHASE_BITS-1:0]       phase_drift;
  logic [PHASE_BITS-1:0]       phase_step;
  logic [PHASE_BITS-1:0]       phase_hold;
  logic [PHASE_BITS-1:0]       phase_up;
  logic [PHASE_BITS-1:0]       phase_down;
  logic signed [FREQ_BITS-1:0] frequency_up;
  logic signed [FREQ_BITS-1:0] frequency_down;
  logic [PHASE_BITS-1:0]       phase_next;
  logic signed [FREQ_BITS-1:0] frequency_next;

  assign phase_drift    = PHASE_BITS'(signed'(frequency));
  assign phase_step     = PHASE_BITS'({prop_gain, 8'd0});
  assign phase_hold     = phase + phase_drift;
  assign phase_up       = phase + phase_drift + phase_step;
  assign phase_down     = phase + phase_drift - phase_step;
  assign frequency_up   = saturate((FREQ_BITS+1)'(frequency) + (FREQ_BITS+1)'(signed'({1'b0, int_gain})));
  assign frequency_down = saturate((FREQ_BITS+1)'(frequency) - (FREQ_BITS+1)'(signed'({1'b0, int_gain})));

  function automatic logic signed [FREQ_BITS-1:0] saturate(input logic signed [FREQ_BITS:0] value);
    if (value > (FREQ_BITS+1)'((1 << (FREQ_BITS - 1)) - 1))
      return FREQ_BITS'((1 << (FREQ_BITS - 1)) - 1);
    else if (value < -(FREQ_BITS+1)'((1 << (FREQ_BITS - 1)) - 1))
      return -FREQ_BITS'((1 << (FREQ_BITS - 1)) - 1);
    else
      return value[FREQ_BITS-1:0];
  endfunction

  // Step the phase and frequency
  always_comb begin
    phase_next     = phase;
    frequency_next = frequency;
    if (manual) begin
      phase_next     = {manual_code, FRACTION'(0)};
      frequency_next = '0;
    end else if (enable) begin
      if (vote_up) begin
        phase_next     = phase_up;
        frequency_next = frequency_up;
      end else if (vote_down) begin
        phase_next     = phase_down;
        frequency_next = frequency_down;
      end else begin
        phase_next     = phase_hold;
      end
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase     <= '0;
      frequency <= '0;
    end else begin
      phase     <= phase_next;
      frequency <= frequency_next;
    end
  end

  assign code      = phase[PHASE_BITS-1:FRACTION];
  assign code_next = phase_next[PHASE_BITS-1:FRACTION];

  // Count crossings for training, split by the bit before the crossing
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      run_late     <= '0;
      run_total    <= '0;
      single_late  <= '0;
      single_total <= '0;
    end else begin
      run_late     <= 5'(count_ones(early_edges & run_edges));
      run_total    <= 5'(count_ones((early_edges | late_edges) & run_edges));
      single_late  <= 5'(count_ones(early_edges & ~run_edges));
      single_total <= 5'(count_ones((early_edges | late_edges) & ~run_edges));
    end
  end

  // Call the loop locked over a window with enough votes and no strong net pull.
  // The votes are registered first, so the window's counts never follow the vote's tree.
  logic                        voted_up;
  logic                        voted_down;
  logic [WINDOW_BITS-1:0]      window_words;
  logic [WINDOW_BITS-1:0]      active_words;
  logic signed [WINDOW_BITS:0] net_votes;
  logic [WINDOW_BITS-1:0]      active_next;
  logic signed [WINDOW_BITS:0] net_next;

  assign active_next = active_words + WINDOW_BITS'(voted_up || voted_down);
  assign net_next    = voted_up ? net_votes + 1'b1 : voted_down ? net_votes - 1'b1 : net_votes;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      voted_up     <= 1'b0;
      voted_down   <= 1'b0;
      window_words <= '0;
      active_words <= '0;
      net_votes    <= '0;
      locked       <= 1'b0;
    end else begin
      voted_up   <= vote_up;
      voted_down <= vote_down;
      if (window_words == WINDOW_BITS'(LOCK_WINDOW - 1)) begin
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
  end

endmodule
