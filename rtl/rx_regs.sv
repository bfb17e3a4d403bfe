// Lane control and status registers
module rx_regs (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        write,
    input  logic [3:0]  addr,
    input  logic [15:0] wdata,
    output logic [15:0] rdata,

    output logic        train_enable,
    output logic        manual,
    output logic        cdr_enable,
    output logic        restart,
    output logic [4:0]  manual_boost,
    output logic [5:0]  manual_code,
    output logic [15:0] prop_gain,
    output logic [15:0] int_gain,
    output logic [15:0] lock_timeout,
    output logic [15:0] check_timeout,
    output logic [15:0] settle_words,
    output logic        clear_errors,
    output logic        manual_trim,
    output logic [3:0][5:0] manual_trims,

    input  logic        trained,
    input  logic        timeout,
    input  logic        prbs_lock,
    input  logic        cdr_lock,
    input  logic [4:0]  boost,
    input  logic [5:0]  code,
    input  logic [15:0] error_count,
    input  logic [31:0] qualified,
    input  logic [3:0][5:0] trim,
    input  logic        cal_range
);

  localparam logic [3:0] CONTROL         = 4'h0;
  localparam logic [3:0] MANUAL_BOOST    = 4'h1;
  localparam logic [3:0] MANUAL_CODE     = 4'h2;
  localparam logic [3:0] STATUS          = 4'h3;
  localparam logic [3:0] ERROR_COUNT     = 4'h4;
  localparam logic [3:0] PROP_GAIN       = 4'h5;
  localparam logic [3:0] INT_GAIN        = 4'h6;
  localparam logic [3:0] LOCK_TIMEOUT    = 4'h7;
  localparam logic [3:0] CHECK_TIMEOUT   = 4'h8;
  localparam logic [3:0] SETTLE_WORDS    = 4'h9;
  localparam logic [3:0] QUALIFIED_SHORT = 4'ha;
  localparam logic [3:0] QUALIFIED_LONG  = 4'hb;
  localparam logic [3:0] TRIM_DATA       = 4'hc;
  localparam logic [3:0] TRIM_EDGE       = 4'hd;

  localparam logic [15:0] PROP_GAIN_RESET     = 16'd2048;
  localparam logic [15:0] INT_GAIN_RESET      = 16'd128;
  localparam logic [15:0] LOCK_TIMEOUT_RESET  = 16'd1024;
  localparam logic [15:0] CHECK_TIMEOUT_RESET = 16'd4096;
  localparam logic [15:0] SETTLE_WORDS_RESET  = 16'd256;

  // Write
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      train_enable  <= 1'b1;
      manual        <= 1'b0;
      cdr_enable    <= 1'b1;
      restart       <= 1'b0;
      manual_boost  <= '0;
      manual_code   <= '0;
      prop_gain     <= PROP_GAIN_RESET;
      int_gain      <= INT_GAIN_RESET;
      lock_timeout  <= LOCK_TIMEOUT_RESET;
      check_timeout <= CHECK_TIMEOUT_RESET;
      settle_words  <= SETTLE_WORDS_RESET;
      clear_errors  <= 1'b0;
      manual_trim   <= 1'b0;
      manual_trims  <= '0;
    end else begin
      restart      <= write && addr == CONTROL && wdata[3];
      clear_errors <= write && addr == ERROR_COUNT;
      if (write) begin
        case (addr)
          CONTROL: begin
            {cdr_enable, manual, train_enable} <= wdata[2:0];
            manual_trim <= wdata[4];
          end
          MANUAL_BOOST:  manual_boost  <= wdata[4:0];
          MANUAL_CODE:   manual_code   <= wdata[5:0];
          PROP_GAIN:     prop_gain     <= wdata;
          INT_GAIN:      int_gain      <= wdata;
          LOCK_TIMEOUT:  lock_timeout  <= wdata;
          CHECK_TIMEOUT: check_timeout <= wdata;
          SETTLE_WORDS:  settle_words  <= wdata;
          TRIM_DATA:     {manual_trims[1], manual_trims[0]} <= {wdata[13:8], wdata[5:0]};
          TRIM_EDGE:     {manual_trims[3], manual_trims[2]} <= {wdata[13:8], wdata[5:0]};
          default: ;
        endcase
      end
    end
  end

  // Read the code from a copy on the rising edge. The loop steps it on the falling edge,
  // and the bus must not see that half word.
  logic [5:0] status_code;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) status_code <= '0;
    else        status_code <= code;
  end

  // Read
  logic [15:0] qualified_short;
  logic [15:0] qualified_long;

  assign qualified_short = qualified[15:0];
  assign qualified_long  = qualified[31:16];

  logic [15:0] trim_data;
  logic [15:0] trim_edge;

  assign trim_data = {2'b0, trim[1], 2'b0, trim[0]};
  assign trim_edge = {2'b0, trim[3], 2'b0, trim[2]};

  always_comb begin
    case (addr)
      CONTROL:         rdata = {11'd0, manual_trim, 1'b0, cdr_enable, manual, train_enable};
      MANUAL_BOOST:    rdata = {11'd0, manual_boost};
      MANUAL_CODE:     rdata = {10'd0, manual_code};
      STATUS:          rdata = {cal_range, status_code, boost, cdr_lock, prbs_lock, timeout, trained};
      ERROR_COUNT:     rdata = error_count;
      PROP_GAIN:       rdata = prop_gain;
      INT_GAIN:        rdata = int_gain;
      LOCK_TIMEOUT:    rdata = lock_timeout;
      CHECK_TIMEOUT:   rdata = check_timeout;
      SETTLE_WORDS:    rdata = settle_words;
      QUALIFIED_SHORT: rdata = qualified_short;
      QUALIFIED_LONG:  rdata = qualified_long;
      TRIM_DATA:       rdata = trim_data;
      TRIM_EDGE:       rdata = trim_edge;
      default:         rdata = '0;
    endcase
  end

endmodule
