module nelquo_level_loop
  import nelquo_pkg::*;
(
  input  logic        clk312,
  input  logic        rst_n,
  input  logic        tick,
  input  logic        start,
  input  logic        clear,
  input  logic [1:0]  decision,
  input  logic [1:0]  symbol_first,
  input  logic [1:0]  symbol_second,
  output logic [4:0]  trim_msb,
  output logic [4:0]  trim_lsb,
  output logic [6:0]  thr_code,
  output logic [5:0]  ofs_trim,
  output logic        done,
  output logic        range_flag,
  output logic        level_flag,
  output logic [23:0] flips
);

  // split is offset binary, code 16 moves neither trim
  logic [2:0] pass;
  logic       inner;
  logic       lower;
  logic [2:0] bit_index;
  logic [4:0] found, trial;
  logic [4:0] common, split;
  logic [5:0] first_flip;
  logic       flip_start, flip_done, finishing, last_flip, last_stored;
  logic [4:0] stored_msb, stored_lsb;
  logic [5:0] flip_result;
  logic       keep;
  logic [1:0] target;
  logic [1:0] counted, ones;
  logic [4:0] common_trial, split_trial;
  logic signed [6:0] error;
  logic       busy;

  assign trial        = found | (5'd1 << bit_index);
  assign common_trial = busy && !inner ? trial : common;
  assign split_trial  = busy && inner ? trial : split;

  // msb = common + split, lsb = common - 2 split, each held to 0..31
  function automatic logic [4:0] clamp(input logic signed [7:0] value);
    if (value < 0) return 5'd0;
    if (value > 31) return TRIM_MAX;
    return value[4:0];
  endfunction

  function automatic logic [9:0] trims(input logic [4:0] common_code, input logic [4:0] split_code);
    return {clamp($signed({3'b000, common_code}) + $signed({3'b000, split_code}) - 8'sd16),
            clamp($signed({3'b000, common_code}) - 2 * ($signed({3'b000, split_code}) - 8'sd16))};
  endfunction

  assign {stored_msb, stored_lsb} = trims(common, split);

  // level and threshold of the present flip
  always_comb begin
    case ({inner, lower})
      2'b00:   begin target = SYMBOL_PLUS3;  thr_code = FLIP_CODE_PLUS3;  end
      2'b01:   begin target = SYMBOL_MINUS3; thr_code = FLIP_CODE_MINUS3; end
      2'b10:   begin target = SYMBOL_PLUS1;  thr_code = FLIP_CODE_PLUS1;  end
      default: begin target = SYMBOL_MINUS1; thr_code = FLIP_CODE_MINUS1; end
    endcase
  end

  assign counted = 2'(symbol_first == target) + 2'(symbol_second == target);
  assign ones    = 2'(symbol_first == target && decision[0]) + 2'(symbol_second == target && decision[1]);

  nelquo_flip_search search (
    .clk312        (clk312),
    .rst_n         (rst_n),
    .tick          (tick),
    .start         (flip_start),
    .measure_words (8'(FLIP_MEASURE_WORDS)),
    .counted       (counted),
    .ones          (ones),
    .ofs_trim      (ofs_trim),
    .done          (flip_done),
    .result        (flip_result)
  );

  // twice the level error in ofs_trim codes, at or below target keeps the bit
  assign error = $signed({first_flip[5], first_flip}) - $signed({flip_result[5], flip_result});
  assign keep  = error <= 0;

  // the next flip starts on the edge after the last one ends, so no word clock is lost
  assign finishing  = lower && bit_index == 3'd0 && inner && pass == 3'(PASSES - 1);
  assign flip_start = start || (busy && flip_done && !finishing);
  assign last_flip  = busy && flip_done && finishing;

  function automatic logic at_end(input logic [5:0] code);
    return code == 6'b100000 || code == 6'b011111;
  endfunction

  always_ff @(posedge clk312 or negedge rst_n) begin
    if (!rst_n) begin
      pass       <= '0;
      inner      <= 1'b0;
      lower      <= 1'b0;
      bit_index  <= '0;
      found      <= '0;
      common     <= TRIM_START;
      split      <= 5'd16;
      first_flip <= '0;
      busy       <= 1'b0;
      flips      <= '0;
    end else begin
      // a self-test that stops before this step must not read back the last one's flips
      if (clear) flips <= '0;

      if (start) begin
        pass       <= '0;
        inner      <= 1'b0;
        lower      <= 1'b0;
        bit_index  <= 3'd4;
        found      <= '0;
        common     <= TRIM_START;
        split      <= 5'd16;
        busy       <= 1'b1;
      end else if (busy && flip_done) begin
        // flips hold +3, -3, +1, -1 from the top
        case ({inner, lower})
          2'b00:   flips[23:18] <= flip_result;
          2'b01:   flips[17:12] <= flip_result;
          2'b10:   flips[11:6]  <= flip_result;
          default: flips[5:0]   <= flip_result;
        endcase

        if (!lower) begin
          first_flip <= flip_result;
          lower      <= 1'b1;
        end else begin
          lower <= 1'b0;
          if (bit_index != 3'd0) begin
            found     <= keep ? trial : found;
            bit_index <= bit_index - 3'd1;
          end else if (!inner) begin
            common    <= keep ? trial : found;
            inner     <= 1'b1;
            found     <= '0;
            bit_index <= 3'd4;
          end else begin
            split     <= keep ? trial : found;
            inner     <= 1'b0;
            found     <= '0;
            bit_index <= 3'd4;
            if (finishing) begin
              busy <= 1'b0;
            end else begin
              pass <= pass + 3'd1;
            end
          end
        end
      end
    end
  end

  // The trims are registered, one cycle behind the codes. The last flip's split and result are
  // stored on the edge that ends it, and the flags are formed from the stored codes alone in the
  // next cycle and registered with done and the final trims, so none of them waits on a trial.
  always_ff @(posedge clk312 or negedge rst_n) begin
    if (!rst_n) begin
      trim_msb    <= TRIM_START;
      trim_lsb    <= TRIM_START;
      last_stored <= 1'b0;
      done        <= 1'b0;
      range_flag  <= 1'b0;
      level_flag  <= 1'b0;
    end else begin
      {trim_msb, trim_lsb} <= trims(common_trial, split_trial);
      last_stored <= last_flip;
      done        <= last_stored;
      range_flag  <= stored_msb == 5'd0 || stored_msb == TRIM_MAX || stored_lsb == 5'd0 || stored_lsb == TRIM_MAX;
      level_flag  <= at_end(flips[23:18]) || at_end(flips[17:12]) || at_end(flips[11:6]) || at_end(flips[5:0]);
    end
  end

endmodule
