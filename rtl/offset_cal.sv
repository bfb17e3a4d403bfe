// Slicer offset calibration
module offset_cal #(
    parameter int SETTLE_WORDS = 32,
    parameter int FLUSH_WORDS  = 6,
    parameter int SAMPLE_WORDS = 32
) (
    input  logic                 clk,
    input  logic                 rst_n,
    input  logic                 restart,
    input  logic                 manual_trim,
    input  logic [3:0][5:0]      manual_codes,
    input  logic [15:0]          data,
    input  logic [15:0]          edges,
    output logic                 cal,
    output logic                 done,
    output logic [3:0][5:0]      trim,
    output logic [3:0]           out_of_range,
    output logic                 range_flag
);

  // Slicers in the order of trim: sd0, sd1, se0, se1
  localparam int SLICERS     = 4;
  localparam int SAMPLES     = SAMPLE_WORDS * 8;
  localparam int SUM_BITS    = $clog2(SAMPLES + 1);
  localparam int WAIT_BITS   = $clog2((SETTLE_WORDS > FLUSH_WORDS ? SETTLE_WORDS : FLUSH_WORDS) + 1);
  localparam int SAMPLE_BITS = $clog2(SAMPLE_WORDS + 1);

  typedef enum logic [1:0] {
    WAIT,
    COUNT,
    DECIDE,
    DONE
  } state_t;

  // Register the pair, then count each slicer's ones in it.
  // Data bit 2k comes from sd0 and bit 2k + 1 from sd1, and the edges likewise from se0 and se1.
  logic [15:0]                          held_data;
  logic [15:0]                          held_edges;
  logic [SLICERS-1:0][3:0]              ones;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      held_data  <= '0;
      held_edges <= '0;
      ones       <= '0;
    end else begin
      held_data  <= data;
      held_edges <= edges;
      ones[0]    <= count_ones(held_data, 0);
      ones[1]    <= count_ones(held_data, 1);
      ones[2]    <= count_ones(held_edges, 0);
      ones[3]    <= count_ones(held_edges, 1);
    end
  end

  function automatic logic [3:0] count_ones(input logic [15:0] bits, input int first);
    logic [3:0] sum;
    sum = '0;
    for (int k = first; k < 16; k += 2) sum += 4'(bits[k]);
    return sum;
  endfunction

  // Search from the sign bit down, all four slicers at once
  state_t                             state;
  logic                               settled;
  logic [WAIT_BITS-1:0]               wait_words;
  logic [SAMPLE_BITS-1:0]             sample_words;
  logic [2:0]                         step;
  logic [SLICERS-1:0][SUM_BITS-1:0]   sums;
  logic [SLICERS-1:0][5:0]            codes;
  logic [SLICERS-1:0][5:0]            codes_next;
  logic [SLICERS-1:0]                 range_next;
  logic                               leaving;

  // Keep the trial bit while the ones keep the majority that chose the sign. The trial of the
  // next bit is set on the same edge, so each step changes a code once.
  for (genvar s = 0; s < SLICERS; s++) begin : gen_slicer
    logic       majority_ones;
    logic       negative;
    logic [4:0] searched;
    logic [4:0] kept;
    logic [4:0] magnitude;

    assign majority_ones = sums[s] > SUM_BITS'(SAMPLES / 2);
    assign negative      = codes[s][5];
    assign searched      = codes[s][4:0];

    always_comb begin
      kept = searched;
      if (step != 3'd0) kept[3'd5 - step] = majority_ones != negative;
      magnitude = kept;
      if (step != 3'd5) magnitude[3'd4 - step] = 1'b1;
    end

    assign codes_next[s] = step == 3'd0 ? {!majority_ones, 5'b10000} : {negative, magnitude};
    assign range_next[s] = kept == 5'd31
                           && (sums[s] > SUM_BITS'(SAMPLES * 7 / 8) || sums[s] < SUM_BITS'(SAMPLES / 8));
  end

  assign leaving = state == DECIDE && step == 3'd5;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state        <= WAIT;
      settled      <= 1'b0;
      wait_words   <= '0;
      sample_words <= '0;
      step         <= '0;
      sums         <= '0;
      codes        <= '0;
      out_of_range <= '0;
      range_flag   <= 1'b0;
      cal          <= 1'b0;
    end else if (restart) begin
      if (manual_trim) state <= DONE;
      else             state <= WAIT;
      settled      <= 1'b0;
      wait_words   <= '0;
      sample_words <= '0;
      step         <= '0;
      codes        <= '0;
      out_of_range <= '0;
      range_flag   <= 1'b0;
      cal          <= !manual_trim;
    end else if (manual_trim) begin
      state <= DONE;
      cal   <= 1'b0;
    end else begin
      cal <= state != DONE && !leaving;
      case (state)

        // Let the lane settle after cal rises, and the pipeline flush after each code change
        WAIT: begin
          wait_words <= wait_words + 1'b1;
          if (wait_words == WAIT_BITS'((settled ? FLUSH_WORDS : SETTLE_WORDS) - 1)) begin
            state        <= COUNT;
            settled      <= 1'b1;
            wait_words   <= '0;
            sample_words <= '0;
            sums         <= '0;
          end
        end

        // Count each slicer's ones over its samples
        COUNT: begin
          sample_words <= sample_words + 1'b1;
          for (int s = 0; s < SLICERS; s++) sums[s] <= sums[s] + SUM_BITS'(ones[s]);
          if (sample_words == SAMPLE_BITS'(SAMPLE_WORDS - 1)) state <= DECIDE;
        end

        DECIDE: begin
          codes <= codes_next;
          step  <= step + 1'b1;
          if (step == 3'd5) begin
            state        <= DONE;
            out_of_range <= range_next;
            range_flag   <= |range_next;
          end else begin
            state <= WAIT;
          end
        end

        default: ;
      endcase
    end
  end

  assign done = state == DONE;

  // Drive the slicers from flops, loaded with the codes that the search or the registers give
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      trim <= '0;
    end else if (manual_trim) begin
      trim <= manual_codes;
    end else if (restart) begin
      trim <= '0;
    end else if (state == DECIDE) begin
      trim <= codes_next;
    end else begin
      trim <= codes;
    end
  end

endmodule
