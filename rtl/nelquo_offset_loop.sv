module nelquo_offset_loop
  import nelquo_pkg::*;
(
  input  logic       clk312,
  input  logic       rst_n,
  input  logic       tick,
  input  logic       start,
  input  logic [1:0] decision,
  output logic [5:0] ofs_trim,
  output logic       done,
  output logic [5:0] result,
  output logic       range_flag
);

  // inputs shorted by cal_en, so every decision counts
  nelquo_flip_search search (
    .clk312        (clk312),
    .rst_n         (rst_n),
    .tick          (tick),
    .start         (start),
    .measure_words (8'(OFFSET_MEASURE_WORDS)),
    .counted       (2'd2),
    .ones          (2'(decision[0]) + 2'(decision[1])),
    .ofs_trim      (ofs_trim),
    .done          (done),
    .result        (result)
  );

  assign range_flag = (result == 6'b100000) || (result == 6'b011111);

endmodule
