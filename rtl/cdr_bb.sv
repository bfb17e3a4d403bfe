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
    output logic [15:0]          therm,
    output logic                 si,
    output logic                 sq,
    output logic                 locked,
    output logic [4:0]           run_late,
    output logic [4:0]           run_total,
    output logic [4:0]           single_late,
    output logic [4:0]           single_total
);

  // Phase in codes with 12 fractional bits, the proportional gain's unit. Frequency in codes
  // a word with 20 fractional bits, the integral gain's unit, of which the phase takes the top.
  localparam int FRACTION    = 12;
  localparam int PHASE_BITS  = 6 + FRACTION;
  localparam int FREQ_BITS   = 20;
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

  // Register the scored edges at the edge that takes the pair, already summed in pairs of
  // edges, and the vote as early less late for each pair. The pair is loaded on the falling
  // edge of ck4 only 4 ns before this edge, so the scoring and one add of two edges lie between
  // them, and the rest of each count has a whole word.
  localparam int PAIRS = WORD_BITS / 2;

  logic [WORD_BITS-1:0] early_edge;
  logic [WORD_BITS-1:0] late_edge;
  logic [PAIRS-1:0][2:0] net_pairs;
  logic [PAIRS-1:0][1:0] run_early_pairs;
  logic [PAIRS-1:0][1:0] run_crossing_pairs;
  logic [PAIRS-1:0][1:0] single_early_pairs;
  logic [PAIRS-1:0][1:0] single_crossing_pairs;

  assign early_edge = crossing_late;
  assign late_edge  = crossing & ~crossing_late;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      held_data  <= '0;
      held_edges <= '0;
      net_pairs             <= '0;
      run_early_pairs       <= '0;
      run_crossing_pairs    <= '0;
      single_early_pairs    <= '0;
      single_crossing_pairs <= '0;
    end else begin
      held_data  <= data;
      held_edges <= edges;
      for (int pair = 0; pair < PAIRS; pair++) begin
        net_pairs[pair]             <= pair_net(early_edge, late_edge, pair);
        run_early_pairs[pair]       <= pair_sum(early_edge & after_run, pair);
        run_crossing_pairs[pair]    <= pair_sum(crossing & after_run, pair);
        single_early_pairs[pair]    <= pair_sum(early_edge & ~after_run, pair);
        single_crossing_pairs[pair] <= pair_sum(crossing & ~after_run, pair);
      end
    end
  end

  function automatic logic [1:0] pair_sum(input logic [WORD_BITS-1:0] bits, input int pair);
    return 2'(bits[2*pair]) + 2'(bits[2*pair + 1]);
  endfunction

  function automatic logic [2:0] pair_net(input logic [WORD_BITS-1:0] early, input logic [WORD_BITS-1:0] late,
                                          input int pair);
    return 3'(early[2*pair]) + 3'(early[2*pair + 1]) - 3'(late[2*pair]) - 3'(late[2*pair + 1]);
  endfunction

  // Count the votes as one tree of early less late, and register the vote, together with the
  // one-hot select of the step that it makes. A crossing that comes after the edge sample means
  // the clock is early. The vote's sign comes out of the tree's last add, because a compare of two
  // counts after their trees took one add too many for the word at the slow corner. Synthesis
  // keeps the tree whole, so abc maps it for its own depth and not that of the loop around it.
  localparam int NET_BITS = COUNT_BITS + 1;

  logic                  vote_up;
  logic                  vote_down;
  logic                  voted_up;
  logic                  voted_down;
  logic                  step_manual;
  logic                  step_up;
  logic                  step_down;
  logic                  step_hold;
  logic                  step_none;
  logic                  step_keep;
  logic                  held_manual;

  // Copies of the selects for the interpolator lines and the frequency. Each select drives
  // about 56 loads at the half word, so each register group gets its own flops, and keep
  // stops synthesis from merging them back.
  (* keep *) logic       lines_manual_select;
  (* keep *) logic       lines_up_select;
  (* keep *) logic       lines_down_select;
  (* keep *) logic       lines_hold_select;
  (* keep *) logic       lines_none_select;
  (* keep *) logic       frequency_up_select;
  (* keep *) logic       frequency_down_select;
  logic                  held_enable;

  cdr_vote #(
      .PAIRS    (PAIRS),
      .NET_BITS (NET_BITS)
  ) vote (
      .net_pairs (net_pairs),
      .vote_up   (vote_up),
      .vote_down (vote_down)
  );

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      voted_up    <= 1'b0;
      voted_down  <= 1'b0;
      step_manual <= 1'b0;
      step_up     <= 1'b0;
      step_down   <= 1'b0;
      step_hold   <= 1'b0;
      step_none   <= 1'b1;
      step_keep   <= 1'b1;
      lines_manual_select   <= 1'b0;
      lines_up_select       <= 1'b0;
      lines_down_select     <= 1'b0;
      lines_hold_select     <= 1'b0;
      lines_none_select     <= 1'b1;
      frequency_up_select   <= 1'b0;
      frequency_down_select <= 1'b0;
    end else begin
      voted_up    <= vote_up;
      voted_down  <= vote_down;
      step_manual <= held_manual;
      step_up     <= !held_manual && held_enable && vote_up;
      step_down   <= !held_manual && held_enable && vote_down;
      step_hold   <= !held_manual && held_enable && !vote_up && !vote_down;
      step_none   <= !held_manual && !held_enable;
      step_keep   <= !held_manual && (!held_enable || (!vote_up && !vote_down));
      lines_manual_select   <= held_manual;
      lines_up_select       <= !held_manual && held_enable && vote_up;
      lines_down_select     <= !held_manual && held_enable && vote_down;
      lines_hold_select     <= !held_manual && held_enable && !vote_up && !vote_down;
      lines_none_select     <= !held_manual && !held_enable;
      frequency_up_select   <= !held_manual && held_enable && vote_up;
      frequency_down_select <= !held_manual && held_enable && vote_down;
    end
  end

  function automatic logic [COUNT_BITS-1:0] count_pairs(input logic [PAIRS-1:0][1:0] pairs);
    logic [COUNT_BITS-1:0] sums [2*PAIRS];
    for (int pair = 0; pair < PAIRS; pair++)
      sums[PAIRS + pair] = COUNT_BITS'(pairs[pair]);
    for (int node = PAIRS - 1; node >= 1; node--)
      sums[node] = sums[2*node] + sums[2*node + 1];
    return sums[1];
  endfunction

  // Step the phase on the falling edge of the word clock, half a word after the vote.
  // The vote's tree fills the word between the pair's handover and the vote register, and
  // the select that follows fits in the half word, which keeps the loop's latency near two words.
  // The falling-edge side works from its own copies of the controls, so each add has a whole word.
  logic [15:0]                 step_gain;
  logic [15:0]                 integral_gain;
  logic [5:0]                  held_code;
  logic [PHASE_BITS-1:0]       phase;
  logic signed [FREQ_BITS-1:0] frequency;
  logic [PHASE_BITS-1:0]       drift;
  logic [PHASE_BITS-1:0]       drift_up;
  logic [PHASE_BITS-1:0]       drift_down;
  logic [PHASE_BITS-1:0]       drift_next;
  logic [PHASE_BITS-1:0]       drift_up_next;
  logic [PHASE_BITS-1:0]       drift_down_next;

  // Keep the frequency's drift with each proportional step added, one word behind the
  // frequency, so every candidate phase is a single add of registers
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      step_gain     <= '0;
      integral_gain <= '0;
      held_manual   <= 1'b0;
      held_enable   <= 1'b0;
      held_code     <= '0;
      drift         <= '0;
      drift_up      <= '0;
      drift_down    <= '0;
    end else begin
      step_gain     <= prop_gain;
      integral_gain <= int_gain;
      held_manual   <= manual;
      held_enable   <= enable;
      held_code     <= manual_code;
      drift         <= drift_next;
      drift_up      <= drift_up_next;
      drift_down    <= drift_down_next;
    end
  end

  // Add and decode every candidate in parallel, so only the select follows the vote.
  // Synthesis keeps loop_candidates whole, or it shares one adder behind the select and
  // the vote's half word then holds an add.
  logic signed [FREQ_BITS-1:0] frequency_up;
  logic signed [FREQ_BITS-1:0] frequency_down;
  logic [PHASE_BITS-1:0]       phase_hold;
  logic [PHASE_BITS-1:0]       phase_up;
  logic [PHASE_BITS-1:0]       phase_down;
  logic [17:0]                 lines_hold;
  logic [17:0]                 lines_up;
  logic [17:0]                 lines_down;
  logic [17:0]                 lines_manual;

  loop_candidates #(
      .FRACTION   (FRACTION),
      .PHASE_BITS (PHASE_BITS),
      .FREQ_BITS  (FREQ_BITS)
  ) candidates (
      .phase          (phase),
      .frequency      (frequency),
      .drift          (drift),
      .drift_up       (drift_up),
      .drift_down     (drift_down),
      .integral_gain  (integral_gain),
      .step_gain      (step_gain),
      .drift_next     (drift_next),
      .drift_up_next  (drift_up_next),
      .drift_down_next(drift_down_next),
      .phase_hold     (phase_hold),
      .phase_up       (phase_up),
      .phase_down     (phase_down),
      .frequency_up   (frequency_up),
      .frequency_down (frequency_down),
      .lines_hold     (lines_hold),
      .lines_up       (lines_up),
      .lines_down     (lines_down)
  );

  // Move toward the manual code one code a word, the shorter way round. The code and both its
  // neighbours are decoded beside the distance, so only a select follows it.
  logic [5:0]  manual_distance;
  logic [5:0]  manual_next;
  logic [5:0]  code_up;
  logic [5:0]  code_down;
  logic [17:0] lines_code;
  logic [17:0] lines_code_up;
  logic [17:0] lines_code_down;

  assign manual_distance = held_code - code;
  assign code_up         = code + 6'd1;
  assign code_down       = code - 6'd1;
  assign manual_next     = manual_distance == 6'd0 ? code : manual_distance[5] ? code_down : code_up;
  assign lines_manual    = manual_distance == 6'd0 ? lines_code : manual_distance[5] ? lines_code_down : lines_code_up;

  pi_decode decode_code (.code(code), .therm(lines_code[17:2]), .si(lines_code[1]), .sq(lines_code[0]));
  pi_decode decode_up (.code(code_up), .therm(lines_code_up[17:2]), .si(lines_code_up[1]), .sq(lines_code_up[0]));
  pi_decode decode_down (.code(code_down), .therm(lines_code_down[17:2]), .si(lines_code_down[1]),
                         .sq(lines_code_down[0]));

  // Step the phase and frequency by the registered vote, and load the interpolator lines
  // with the new phase. The selects are one-hot flops, so each register takes one AND-OR
  // level after its candidates in the half word.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase           <= '0;
      frequency       <= '0;
      {therm, si, sq} <= '0;
    end else begin
      phase <= ({PHASE_BITS{step_manual}} & {manual_next, FRACTION'(0)})
               | ({PHASE_BITS{step_up}} & phase_up)
               | ({PHASE_BITS{step_down}} & phase_down)
               | ({PHASE_BITS{step_hold}} & phase_hold)
               | ({PHASE_BITS{step_none}} & phase);
      frequency <= ({FREQ_BITS{frequency_up_select}} & frequency_up)
                   | ({FREQ_BITS{frequency_down_select}} & frequency_down)
                   | ({FREQ_BITS{step_keep}} & frequency);
      {therm, si, sq} <= ({18{lines_manual_select}} & lines_manual)
                         | ({18{lines_up_select}} & lines_up)
                         | ({18{lines_down_select}} & lines_down)
                         | ({18{lines_hold_select}} & lines_hold)
                         | ({18{lines_none_select}} & {therm, si, sq});
    end
  end

  assign code = phase[PHASE_BITS-1:FRACTION];

  // Count crossings for training, split by the bit before the crossing
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      run_late     <= '0;
      run_total    <= '0;
      single_late  <= '0;
      single_total <= '0;
    end else begin
      run_late     <= count_pairs(run_early_pairs);
      run_total    <= count_pairs(run_crossing_pairs);
      single_late  <= count_pairs(single_early_pairs);
      single_total <= count_pairs(single_crossing_pairs);
    end
  end

  // Call the loop locked over a window with enough votes and no strong net pull
  logic [WINDOW_BITS-1:0]      window_words;
  logic [WINDOW_BITS-1:0]      active_words;
  logic signed [WINDOW_BITS:0] net_votes;
  logic [WINDOW_BITS-1:0]      active_next;
  logic signed [WINDOW_BITS:0] net_next;

  assign active_next = active_words + WINDOW_BITS'(voted_up || voted_down);
  assign net_next    = voted_up ? net_votes + 1'b1 : voted_down ? net_votes - 1'b1 : net_votes;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      window_words <= '0;
      active_words <= '0;
      net_votes    <= '0;
      locked       <= 1'b0;
    end else begin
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
