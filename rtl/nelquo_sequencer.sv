module nelquo_sequencer
  import nelquo_pkg::*;
(
  input  logic        clk312,
  input  logic        rst_n,
  input  logic        tick,
  input  logic        start,
  input  logic [15:0] dwell,

  // steps
  output logic        offset_start,
  input  logic        offset_done,
  input  logic        offset_range,
  output logic        lock_start,
  input  logic        lock_done,
  input  logic        lock_timeout,
  input  logic        lock_error,
  output logic        level_start,
  input  logic        level_done,
  input  logic        level_range,
  input  logic        level_order,
  output logic        scan_start,
  input  logic        scan_done,
  input  logic [2:0]  eyes_clean,

  // status
  output logic        busy,
  output logic        finished,
  output logic [2:0]  step,
  output logic [6:0]  flags,
  output logic [23:0] words,
  output logic        load_offset,
  output logic        load_trims
);

  logic [15:0] measure_words;
  logic [23:0] step_words, step_limit, scan_words, scan_limit;
  logic        overrun, low_full;

  // A step that overruns its own count by an eighth is stopped. The dwell is held while the
  // self-test runs, so the scan's limit is derived from it through registers that load every
  // cycle. They are exact long before the scan, also when the dwell is written in the cycle
  // that starts the self-test.
  always_ff @(posedge clk312 or negedge rst_n) begin
    if (!rst_n) begin
      measure_words <= 16'(DWELL_DEFAULT);
      scan_words    <= '0;
      scan_limit    <= '0;
    end else begin
      measure_words <= dwell == 16'd0 ? 16'd1 : dwell;
      scan_words    <= ((24'(measure_words) + 24'(SCAN_SETTLE_WORDS)) << 7) +
                       24'(THR_SETTLE_WORDS - SCAN_SETTLE_WORDS);
      scan_limit    <= scan_words + (scan_words >> 3);
    end
  end

  always_comb begin
    case (step)
      STEP_OFFSET: step_limit = 24'(OFFSET_TIMEOUT);
      STEP_LOCK:   step_limit = 24'(LOCK_TIMEOUT);
      STEP_LEVEL:  step_limit = 24'(LEVEL_TIMEOUT);
      default:     step_limit = scan_limit;
    endcase
  end

  // The time-out is acted on one cycle after the word that reaches the limit. That cycle has no
  // tick, so the word count is the same, and a step that ends on that word is not stopped.
  always_ff @(posedge clk312 or negedge rst_n) begin
    if (!rst_n) overrun <= 1'b0;
    else overrun <= busy && tick && step_words == step_limit && !lock_start && !level_start && !scan_start;
  end

  // The word count's upper half takes its carry from a flag registered in the cycle before the
  // tick, when the lower half already holds its value, so no carry runs through all 24 bits.
  always_ff @(posedge clk312 or negedge rst_n) begin
    if (!rst_n) low_full <= 1'b0;
    else low_full <= !offset_start && words[11:0] == 12'hfff;
  end

  assign offset_start = start && !busy;
  assign lock_start   = busy && !overrun && step == STEP_OFFSET && offset_done && !offset_range;
  assign level_start  = busy && !overrun && step == STEP_LOCK && lock_done && !lock_timeout && !lock_error;
  assign scan_start   = busy && !overrun && step == STEP_LEVEL && level_done && !level_range && !level_order;

  assign load_offset = busy && step == STEP_OFFSET && offset_done;
  assign load_trims  = busy && step == STEP_LEVEL && level_done;

  always_ff @(posedge clk312 or negedge rst_n) begin
    if (!rst_n) begin
      busy       <= 1'b0;
      finished   <= 1'b0;
      step       <= STEP_IDLE;
      flags      <= '0;
      words      <= '0;
      step_words <= '0;
    end else if (offset_start) begin
      busy       <= 1'b1;
      finished   <= 1'b0;
      step       <= STEP_OFFSET;
      flags      <= '0;
      words      <= '0;
      step_words <= '0;
    end else if (busy) begin
      if (tick) begin
        words      <= {words[23:12] + 12'(low_full), words[11:0] + 12'd1};
        step_words <= step_words + 24'd1;
      end

      if (overrun) begin
        flags[FLAG_STEP_TIMEOUT] <= 1'b1;
        busy     <= 1'b0;
        finished <= 1'b1;
      end else if (lock_start || level_start || scan_start) begin
        step       <= step + 3'd1;
        step_words <= '0;
      end else if (step == STEP_OFFSET && offset_done) begin
        flags[FLAG_OFFSET_RANGE] <= 1'b1;
        busy     <= 1'b0;
        finished <= 1'b1;
      end else if (step == STEP_LOCK && lock_done) begin
        flags[FLAG_LOCK_TIMEOUT] <= lock_timeout;
        flags[FLAG_CHECK_ERROR]  <= lock_error;
        busy     <= 1'b0;
        finished <= 1'b1;
      end else if (step == STEP_LEVEL && level_done) begin
        flags[FLAG_TRIM_RANGE]  <= level_range;
        flags[FLAG_LEVEL_ORDER] <= level_order;
        busy     <= 1'b0;
        finished <= 1'b1;
      end else if (step == STEP_SCAN && scan_done) begin
        flags[FLAG_EYE_CLOSED] <= eyes_clean != 3'b111;
        busy     <= 1'b0;
        finished <= 1'b1;
      end
    end
  end

endmodule
