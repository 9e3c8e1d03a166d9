module nelquo_flip_search
  import nelquo_pkg::*;
(
  input  logic       clk312,
  input  logic       rst_n,
  input  logic       tick,
  input  logic       start,
  input  logic [7:0] measure_words,
  input  logic [1:0] counted,
  input  logic [1:0] ones,
  output logic [5:0] ofs_trim,
  output logic       done,
  output logic [5:0] result
);

  // offset binary, code 0 is ofs_trim -32
  logic [5:0] found, trial;
  logic [2:0] bit_index;
  logic       measuring;
  logic [7:0] words;
  logic signed [3:0]  vote;
  logic signed [10:0] margin, margin_next;
  logic       last_word, keep;
  logic       busy, first;
  logic [7:0] settle_words;

  assign trial      = found | (6'd1 << bit_index);
  // Twice the ones less the decisions counted. A trial is kept when the sum with this cycle's
  // vote is above zero, which is decided from the sum so far against each vote, so the adder is
  // not on the path to found.
  assign vote        = $signed({1'b0, ones, 1'b0}) - $signed({2'b00, counted});
  assign margin_next = margin + 11'(vote);

  always_comb begin
    case (vote)
      4'sd2:   keep = margin > -11'sd2;
      4'sd1:   keep = margin > -11'sd1;
      4'sd0:   keep = margin > 11'sd0;
      -4'sd1:  keep = margin > 11'sd1;
      default: keep = margin > 11'sd2;
    endcase
  end

  assign settle_words = first ? 8'(THR_SETTLE_WORDS) : 8'(SETTLE_WORDS);
  assign last_word    = tick && (words == (measuring ? measure_words : settle_words) - 8'd1);

  assign ofs_trim = busy ? {~trial[5], trial[4:0]} : result;

  always_ff @(posedge clk312 or negedge rst_n) begin
    if (!rst_n) begin
      found     <= '0;
      bit_index <= '0;
      measuring <= 1'b0;
      words     <= '0;
      margin    <= '0;
      busy      <= 1'b0;
      first     <= 1'b0;
      done      <= 1'b0;
      result    <= '0;
    end else begin
      done <= 1'b0;
      if (start) begin
        found     <= '0;
        bit_index <= 3'd5;
        measuring <= 1'b0;
        words     <= '0;
        busy      <= 1'b1;
        first     <= 1'b1;
      end else if (busy) begin
        if (measuring) margin <= margin_next;
        if (tick && !last_word) words <= words + 8'd1;

        if (last_word && !measuring) begin
          first     <= 1'b0;
          words     <= '0;
          margin    <= '0;
          measuring <= 1'b1;
        end

        if (last_word && measuring) begin
          words     <= '0;
          measuring <= 1'b0;
          found     <= keep ? trial : found;
          if (bit_index == 3'd0) begin
            busy   <= 1'b0;
            done   <= 1'b1;
            result <= keep ? {~trial[5], trial[4:0]} : {~found[5], found[4:0]};
          end else begin
            bit_index <= bit_index - 3'd1;
          end
        end
      end
    end
  end

endmodule
