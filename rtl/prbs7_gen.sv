// PRBS7 word generator
module prbs7_gen #(
    parameter int          WIDTH = 16,
    parameter logic [6:0]  SEED  = 7'h7f
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             enable,
    output logic [WIDTH-1:0] word
);

  logic [6:0]       state;
  logic [6:0]       state_next;
  logic [WIDTH-1:0] word_next;

  // Step x^7 + x^6 + 1 once a bit, newest bit in state bit 0, bit 0 of the word first
  function automatic logic [WIDTH+6:0] step_word(input logic [6:0] start);
    logic [6:0]       register;
    logic [WIDTH-1:0] bits;
    register = start;
    for (int bit_index = 0; bit_index < WIDTH; bit_index++) begin
      bits[bit_index] = register[6] ^ register[5];
      register = {register[5:0], bits[bit_index]};
    end
    return {register, bits};
  endfunction

  assign {state_next, word_next} = step_word(state);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= SEED;
      word  <= '0;
    end else if (enable) begin
      state <= state_next;
      word  <= word_next;
    end
  end

endmodule
