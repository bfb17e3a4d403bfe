// Shift-add step of the training's products
module train_product #(
    parameter int MULTIPLICAND_BITS = 19,
    parameter int MULTIPLIER_BITS   = 13
) (
    input  logic [MULTIPLICAND_BITS+MULTIPLIER_BITS-1:0] share,
    input  logic [MULTIPLICAND_BITS-1:0]                 multiplicand,
    output logic [MULTIPLICAND_BITS+MULTIPLIER_BITS-1:0] share_next
);

  // Add the multiplicand under the low multiplier bit into the upper half, and shift right
  logic [MULTIPLICAND_BITS:0] partial;

  assign partial    = (MULTIPLICAND_BITS+1)'(share[MULTIPLICAND_BITS+MULTIPLIER_BITS-1:MULTIPLIER_BITS])
                      + (share[0] ? (MULTIPLICAND_BITS+1)'(multiplicand) : '0);
  assign share_next = {partial, share[MULTIPLIER_BITS-1:1]};

endmodule
