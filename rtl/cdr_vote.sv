// Bang-bang vote of one word
module cdr_vote #(
    parameter int PAIRS    = 8,
    parameter int NET_BITS = 6
) (
    input  logic [PAIRS-1:0][2:0] net_pairs,
    output logic                  vote_up,
    output logic                  vote_down
);

  logic signed [NET_BITS-1:0] sums [2*PAIRS];

  // Sum the pairs' early less late as one tree
  always_comb begin
    for (int pair = 0; pair < PAIRS; pair++)
      sums[PAIRS + pair] = NET_BITS'(signed'(net_pairs[pair]));
    for (int node = PAIRS - 1; node >= 1; node--)
      sums[node] = sums[2*node] + sums[2*node + 1];
  end

  assign vote_up   = !sums[1][NET_BITS-1] && sums[1] != '0;
  assign vote_down = sums[1][NET_BITS-1];

endmodule
