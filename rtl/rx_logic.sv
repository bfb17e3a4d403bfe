// Receive lane logic
module rx_logic (
    input  logic        ck4,
    input  logic        ck8,
    input  logic        rst_n,
    input  logic [7:0]  din,
    input  logic [7:0]  ein,
    input  logic        reg_write,
    input  logic [3:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    output logic [15:0] reg_rdata,
    output logic [15:0] word,
    output logic [5:0]  pi_code,
    output logic [15:0] pi_therm,
    output logic        pi_si,
    output logic        pi_sq,
    output logic [4:0]  boost,
    output logic        ctle_long,
    output logic [1:0]  rs1,
    output logic [1:0]  rs2,
    output logic [3:0]  cs1,
    output logic [3:0]  cs2,
    output logic        cal,
    output logic [5:0]  trim_d0,
    output logic [5:0]  trim_d1,
    output logic [5:0]  trim_e0,
    output logic [5:0]  trim_e1,
    output logic        prbs_lock,
    output logic        trained,
    output logic        timeout
);

  logic        rst4_n;
  logic        rst8_n;
  logic [15:0] pair_data;
  logic [15:0] pair_edges;
  logic        train_enable;
  logic        manual;
  logic        cdr_enable;
  logic        restart;
  logic [4:0]  manual_boost;
  logic [5:0]  manual_code;
  logic [15:0] prop_gain;
  logic [15:0] int_gain;
  logic [15:0] lock_timeout;
  logic [15:0] check_timeout;
  logic [15:0] settle_words;
  logic        clear_errors;
  logic        cdr_lock;
  logic        word_error;
  logic [15:0] error_count;
  logic [4:0]  run_late;
  logic [4:0]  run_total;
  logic [4:0]  single_late;
  logic [4:0]  single_total;
  logic [4:0]  train_boost;
  logic [31:0] qualified;
  logic [4:0]  boost_next;
  logic        long_next;
  logic [1:0]  rs1_next;
  logic [1:0]  rs2_next;
  logic [3:0]  cs1_next;
  logic [3:0]  cs2_next;
  logic        manual_trim;
  logic [3:0][5:0] manual_trims;
  logic [3:0][5:0] trim;
  logic        cal_range;
  logic        calibrated;

  // Release the reset in each clock domain through its own synchroniser.
  // The ck4 domain's flops capture on its falling edge, so its synchroniser does too.
  reset_sync #(.FALLING(1'b1)) ck4_reset (
      .clk        (ck4),
      .rst_n      (rst_n),
      .rst_sync_n (rst4_n)
  );

  reset_sync ck8_reset (
      .clk        (ck8),
      .rst_n      (rst_n),
      .rst_sync_n (rst8_n)
  );

  rx_gearbox gearbox (
      .ck4   (ck4),
      .ck8   (ck8),
      .rst_n (rst4_n),
      .din   (din),
      .ein   (ein),
      .data  (pair_data),
      .edges (pair_edges)
  );

  // Take the word at the ck8 edge that takes the pair
  always_ff @(posedge ck8 or negedge rst8_n) begin
    if (!rst8_n) word <= '0;
    else        word <= pair_data;
  end

  prbs7_chk prbs_check (
      .clk         (ck8),
      .rst_n       (rst8_n),
      .word        (word),
      .clear_count (clear_errors),
      .locked      (prbs_lock),
      .word_error  (word_error),
      .error_count (error_count)
  );

  // Trim the slicers before training, with the interpolator held
  offset_cal calibration (
      .clk          (ck8),
      .rst_n        (rst8_n),
      .restart      (restart),
      .manual_trim  (manual_trim),
      .manual_codes (manual_trims),
      .data         (pair_data),
      .edges        (pair_edges),
      .cal          (cal),
      .done         (calibrated),
      .trim         (trim),
      .out_of_range (),
      .range_flag   (cal_range)
  );

  assign {trim_e1, trim_e0, trim_d1, trim_d0} = trim;

  // The loop scores the pair's edges at the edge that takes it and steps one word later
  cdr_bb cdr (
      .clk          (ck8),
      .rst_n        (rst8_n),
      .data         (pair_data),
      .edges        (pair_edges),
      .enable       (cdr_enable && calibrated),
      .manual       (manual && calibrated),
      .manual_code  (manual_code),
      .prop_gain    (prop_gain),
      .int_gain     (int_gain),
      .code         (pi_code),
      .therm        (pi_therm),
      .si           (pi_si),
      .sq           (pi_sq),
      .locked       (cdr_lock),
      .run_late     (run_late),
      .run_total    (run_total),
      .single_late  (single_late),
      .single_total (single_total)
  );

  train_seq sequencer (
      .clk           (ck8),
      .rst_n         (rst8_n),
      .run           (train_enable && !manual && calibrated),
      .restart       (restart),
      .cdr_lock      (cdr_lock),
      .prbs_lock     (prbs_lock),
      .word_error    (word_error),
      .run_late      (run_late),
      .run_total     (run_total),
      .single_late   (single_late),
      .single_total  (single_total),
      .lock_timeout  (lock_timeout),
      .check_timeout (check_timeout),
      .settle_words  (settle_words),
      .boost         (train_boost),
      .trained       (trained),
      .timeout       (timeout),
      .qualified     (qualified)
  );

  // Apply the manual boost in manual mode
  assign boost_next = manual ? manual_boost : train_boost;

  // Decode the CTLE controls from the next boost into flops that load with it, so each
  // line changes once at a step. The loop drives the interpolator lines from its own flops.
  ctle_map banks (
      .boost     (boost_next),
      .ctle_long (long_next),
      .rs1       (rs1_next),
      .cs1       (cs1_next),
      .rs2       (rs2_next),
      .cs2       (cs2_next)
  );

  // Reset to the decode of boost 0, which is all zeros
  always_ff @(posedge ck8 or negedge rst8_n) begin
    if (!rst8_n) begin
      boost     <= '0;
      ctle_long <= 1'b0;
      rs1       <= '0;
      cs1       <= '0;
      rs2       <= '0;
      cs2       <= '0;
    end else begin
      boost     <= boost_next;
      ctle_long <= long_next;
      rs1       <= rs1_next;
      cs1       <= cs1_next;
      rs2       <= rs2_next;
      cs2       <= cs2_next;
    end
  end

  rx_regs registers (
      .clk           (ck8),
      .rst_n         (rst8_n),
      .write         (reg_write),
      .addr          (reg_addr),
      .wdata         (reg_wdata),
      .rdata         (reg_rdata),
      .train_enable  (train_enable),
      .manual        (manual),
      .cdr_enable    (cdr_enable),
      .restart       (restart),
      .manual_boost  (manual_boost),
      .manual_code   (manual_code),
      .prop_gain     (prop_gain),
      .int_gain      (int_gain),
      .lock_timeout  (lock_timeout),
      .check_timeout (check_timeout),
      .settle_words  (settle_words),
      .clear_errors  (clear_errors),
      .trained       (trained),
      .timeout       (timeout),
      .prbs_lock     (prbs_lock),
      .cdr_lock      (cdr_lock),
      .boost         (boost),
      .code          (pi_code),
      .error_count   (error_count),
      .qualified     (qualified),
      .manual_trim   (manual_trim),
      .manual_trims  (manual_trims),
      .trim          (trim),
      .cal_range     (cal_range)
  );

endmodule
