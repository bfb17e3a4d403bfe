// Half-word to word gearbox
module rx_gearbox
  import word_layout_pkg::*;
(
    input  logic                 ck4,
    input  logic                 ck8,
    input  logic                 rst_n,
    input  logic [HALF_BITS-1:0] din,
    input  logic [HALF_BITS-1:0] ein,
    output logic [WORD_BITS-1:0] data,
    output logic [WORD_BITS-1:0] edges
);

  logic                 ck8_high;
  logic                 load_pair;
  logic [HALF_BITS-1:0] held_data;
  logic [HALF_BITS-1:0] held_edges;

  // Sample ck8 as data on the rising edge of ck4, 2 ns from either of its edges.
  // It resets high, so no pair is loaded before ck8 has been sampled once.
  always_ff @(posedge ck4 or negedge rst_n) begin
    if (!rst_n) ck8_high <= 1'b1;
    else        ck8_high <= ck8;
  end

  // Capture every half-word, and mark the falling edge of ck4 one cycle ahead of the
  // one on which ck8 falls. ck8 was low at the rising edge just before it, and the flag
  // then has a whole ck4 cycle to reach the pair's enables instead of 2 ns after the sample.
  always_ff @(negedge ck4 or negedge rst_n) begin
    if (!rst_n) begin
      held_data  <= '0;
      held_edges <= '0;
      load_pair  <= 1'b0;
    end else begin
      held_data  <= din;
      held_edges <= ein;
      load_pair  <= !ck8_high;
    end
  end

  // Load the pair only where ck8 falls, so it holds still for 4 ns across the ck8
  // rising edge that takes it. A half-word never reaches the ck8 domain on the edge
  // that captured it, whichever of the coincident edges is seen first.
  always_ff @(negedge ck4 or negedge rst_n) begin
    if (!rst_n) begin
      data  <= '0;
      edges <= '0;
    end else if (load_pair) begin
      data  <= {din, held_data};
      edges <= {ein, held_edges};
    end
  end

endmodule
