// Reset synchroniser
module reset_sync #(
    parameter bit FALLING = 1'b0
) (
    input  logic clk,
    input  logic rst_n,
    output logic rst_sync_n
);

  logic released;

  // Assert at once, release two edges of the domain's clock after rst_n
  if (FALLING) begin : gen_falling
    always_ff @(negedge clk or negedge rst_n) begin
      if (!rst_n) {rst_sync_n, released} <= 2'b00;
      else        {rst_sync_n, released} <= {released, 1'b1};
    end
  end else begin : gen_rising
    always_ff @(posedge clk or negedge rst_n) begin
      if (!rst_n) {rst_sync_n, released} <= 2'b00;
      else        {rst_sync_n, released} <= {released, 1'b1};
    end
  end

endmodule
