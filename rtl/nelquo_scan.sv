module nelquo_scan
  import nelquo_pkg::*;
(
  input  logic        clk312,
  input  logic        rst_n,
  input  logic        tick,
  input  logic        start,
  input  logic        clear,
  input  logic [15:0] dwell,
  input  logic [1:0]  miss_lower,
  input  logic [1:0]  miss_middle,
  input  logic [1:0]  miss_upper,
  output logic [6:0]  thr_code,
  output logic        done,
  output logic [44:0] eyes
);

  // eyes holds lower, middle, upper from the bottom, each {clean, last, first}
  logic        measuring;
  logic [15:0] words, measure_last;
  logic        last_word, ending, first;
  logic [15:0] settle_words;
  logic [2:0]  missed, missed_next;
  logic        busy;

  // the last word of a measurement, loaded every cycle as the dwell is held during the self-test
  always_ff @(posedge clk312 or negedge rst_n) begin
    if (!rst_n) measure_last <= 16'(DWELL_DEFAULT - 1);
    else measure_last <= dwell == 16'd0 ? 16'd0 : dwell - 16'd1;
  end

  // the first code follows a move from the level loop's last code
  assign settle_words  = first ? 16'(THR_SETTLE_WORDS) : 16'(SCAN_SETTLE_WORDS);

  // The count is compared one cycle ahead and registered, to keep the compare off the path to the
  // eyes. words, measuring and first change only on a tick or at start, and a tick comes every
  // second cycle, so the cycle before a tick already holds the tick's values.
  always_ff @(posedge clk312 or negedge rst_n) begin
    if (!rst_n) ending <= 1'b0;
    else ending <= !start && words == (measuring ? measure_last : settle_words - 16'd1);
  end

  assign last_word     = tick && ending;
  assign missed_next   = missed | {miss_upper != 2'b00, miss_middle != 2'b00, miss_lower != 2'b00};

  always_ff @(posedge clk312 or negedge rst_n) begin
    if (!rst_n) begin
      thr_code  <= '0;
      measuring <= 1'b0;
      words     <= '0;
      missed    <= '0;
      busy      <= 1'b0;
      first     <= 1'b0;
      done      <= 1'b0;
      eyes      <= '0;
    end else begin
      done <= 1'b0;
      // a self-test that stops before the scan must not read back the last one's eyes
      if (clear) eyes <= '0;

      if (start) begin
        thr_code  <= '0;
        measuring <= 1'b0;
        words     <= '0;
        busy      <= 1'b1;
        first     <= 1'b1;
        eyes      <= '0;
      end else if (busy) begin
        if (measuring) missed <= missed_next;
        if (tick) words <= last_word ? 16'd0 : words + 16'd1;

        if (last_word && !measuring) begin
          first     <= 1'b0;
          missed    <= '0;
          measuring <= 1'b1;
        end

        // first and last clean code of each eye
        if (last_word && measuring) begin
          measuring <= 1'b0;
          for (int j = 0; j < 3; j++) begin
            if (!missed_next[j]) begin
              if (!eyes[15*j+14]) eyes[15*j +: 7] <= thr_code;
              eyes[15*j+7 +: 7] <= thr_code;
              eyes[15*j+14]     <= 1'b1;
            end
          end
          if (thr_code == 7'(SCAN_CODES - 1)) begin
            busy <= 1'b0;
            done <= 1'b1;
          end else begin
            thr_code <= thr_code + 7'd1;
          end
        end
      end
    end
  end

endmodule
