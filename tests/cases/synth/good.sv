// Registered analog outputs and synchronised resets
module rx_logic (
    input  logic       ck4,
    input  logic       ck8,
    input  logic       rst_n,
    input  logic [3:0] din,
    input  logic [1:0] code,
    input  logic [1:0] bank,
    output logic [3:0] word,
    output logic       cal,
    output logic [1:0] trim_d0,
    output logic [1:0] trim_d1,
    output logic [1:0] trim_e0,
    output logic [1:0] trim_e1,
    output logic [3:0] pi_therm,
    output logic       pi_si,
    output logic       pi_sq,
    output logic       ctle_long,
    output logic [1:0] rs1,
    output logic [1:0] rs2,
    output logic [3:0] cs1,
    output logic [3:0] cs2
);

  logic       ck4_first, ck4_reset_n;
  logic       ck8_first, ck8_reset_n;
  logic       ck8_high;
  logic [3:0] held;
  logic [3:0] held_late;
  logic [3:0] therm_next;

  // Synchronise the reset release in each domain
  always_ff @(negedge ck4 or negedge rst_n) begin
    if (!rst_n) {ck4_reset_n, ck4_first} <= '0;
    else        {ck4_reset_n, ck4_first} <= {ck4_first, 1'b1};
  end

  always_ff @(posedge ck8 or negedge rst_n) begin
    if (!rst_n) {ck8_reset_n, ck8_first} <= '0;
    else        {ck8_reset_n, ck8_first} <= {ck8_first, 1'b1};
  end

  // Sample ck8 on the rising edge of ck4
  always_ff @(posedge ck4 or negedge ck4_reset_n) begin
    if (!ck4_reset_n) ck8_high <= 1'b0;
    else              ck8_high <= ck8;
  end

  // Capture on the falling edge, once directly and once through an inverted clock
  always_ff @(negedge ck4 or negedge ck4_reset_n) begin
    if (!ck4_reset_n)  held <= '0;
    else if (ck8_high) held <= din;
  end

  wire ck4_inverted = ~ck4;
  always_ff @(posedge ck4_inverted or negedge ck4_reset_n) begin
    if (!ck4_reset_n) held_late <= '0;
    else              held_late <= held;
  end

  // Decode ahead of the output registers
  always_comb begin
    case (code)
      2'd0:    therm_next = 4'b0001;
      2'd1:    therm_next = 4'b0011;
      2'd2:    therm_next = 4'b0111;
      default: therm_next = 4'b1111;
    endcase
  end

  always_ff @(posedge ck8 or negedge ck8_reset_n) begin
    if (!ck8_reset_n) begin
      word      <= '0;
      pi_therm  <= '0;
      pi_si     <= 1'b0;
      pi_sq     <= 1'b0;
      ctle_long <= 1'b0;
      cs1       <= '0;
      cs2       <= '0;
    end else begin
      word      <= held ^ held_late;
      pi_therm  <= therm_next;
      pi_si     <= code[1];
      pi_sq     <= code[0] ^ code[1];
      ctle_long <= bank[1];
      cs1       <= {bank, bank};
      cs2       <= {bank[0], bank[1], bank[0] & bank[1], bank[0] | bank[1]};
    end
  end

  // Load the trim codes, written or searched, into their output flops
  logic [1:0] searched;

  always_ff @(posedge ck8 or negedge ck8_reset_n) begin
    if (!ck8_reset_n) begin
      searched <= '0;
      cal      <= 1'b0;
      trim_d0  <= '0;
      trim_d1  <= '0;
      trim_e0  <= '0;
      trim_e1  <= '0;
    end else begin
      searched <= searched + 1'b1;
      cal      <= searched != 2'd3;
      trim_d0  <= bank[0] ? code : searched;
      trim_d1  <= bank[0] ? code : ~searched;
      trim_e0  <= searched;
      trim_e1  <= ~searched;
    end
  end

  // Tie off the unused banks
  assign rs1 = '0;
  assign rs2 = '0;

endmodule
