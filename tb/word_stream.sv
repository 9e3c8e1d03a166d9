`timescale 1ps / 1ps

module word_stream;

  logic        clk312 = 1'b0;
  logic        rst_n = 1'b0;
  logic [31:0] word = '0;
  logic        word_en;
  logic [5:0]  reg_addr = '0;
  logic [15:0] reg_wdata = '0;
  logic        reg_wr = 1'b0;
  logic [15:0] reg_rdata;
  logic [7:0]  rail_msb, rail_lsb;
  logic [4:0]  trim_msb, trim_lsb;
  logic [6:0]  thr_code;
  logic [5:0]  ofs_trim;
  logic [1:0]  mon_phase;
  logic        cal_en;
  logic [1:0]  mon_dec = '0;

  nelquo_logic dut (.*);

  always #1600 clk312 = !clk312;

  int          count;
  string       path;
  logic [31:0] words [0:4095];

  // rails of both cycles of every word given on the word port, in order
  initial begin
    if (!$value$plusargs("words=%s", path)) $fatal(1, "word_stream: +words= is missing");
    if (!$value$plusargs("count=%d", count)) $fatal(1, "word_stream: +count= is missing");
    if (count <= 0 || count > 4096) $fatal(1, "word_stream: +count=%0d is out of range", count);
    words[count-1] = 'x;
    $readmemh(path, words, 0, count - 1);
    if ($isunknown(words[count-1])) $fatal(1, "word_stream: %s holds fewer than %0d words", path, count);

    // mission data from the word port
    repeat (4) @(negedge clk312);
    rst_n = 1'b1;
    @(negedge clk312);
    reg_addr  = 6'h00;
    reg_wdata = 16'h0000;
    reg_wr    = 1'b1;
    @(negedge clk312);
    reg_wr = 1'b0;
    repeat (2) @(negedge clk312);
    while (!word_en) @(negedge clk312);

    for (int i = 0; i < count; i++) begin
      if (!word_en) $fatal(1, "word_stream: word_en low where word %0d starts", i);
      word = words[i];
      @(negedge clk312);
      $display("rails %02x %02x", rail_msb, rail_lsb);
      @(negedge clk312);
      $display("rails %02x %02x", rail_msb, rail_lsb);
    end
    $finish;
  end

endmodule
