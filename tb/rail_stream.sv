`timescale 1ps / 1ps

module rail_stream;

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

  int          cycles;
  int          seed;
  int          count;
  string       path;
  logic [31:0] words [0:4095];

  // with +words=, rails of both cycles of every word given on the word port, in order;
  // else rails of every cycle from the launch of the first word of the PRBS13 seed
  initial begin
    if ($value$plusargs("words=%s", path)) begin
      if (!$value$plusargs("count=%d", count)) $fatal(1, "rail_stream: +count= is missing");
      if (count <= 0 || count > 4096) $fatal(1, "rail_stream: +count=%0d is out of range", count);
      words[count-1] = 'x;
      $readmemh(path, words, 0, count - 1);
      if ($isunknown(words[count-1])) $fatal(1, "rail_stream: %s holds fewer than %0d words", path, count);
    end else begin
      if (!$value$plusargs("cycles=%d", cycles)) $fatal(1, "rail_stream: +cycles= is missing");
      if (!$value$plusargs("seed=%d", seed)) seed = 'h1fff;
    end

    repeat (4) @(negedge clk312);
    rst_n = 1'b1;
    @(negedge clk312);
    if (count > 0) begin
      // mission data from the word port
      reg_addr  = 6'h00;
      reg_wdata = 16'h0000;
    end else begin
      reg_addr  = 6'h10;
      reg_wdata = 16'(seed);
    end
    reg_wr = 1'b1;
    @(negedge clk312);
    reg_wr = 1'b0;
    @(negedge clk312);
    if (count > 0) @(negedge clk312);
    while (!word_en) @(negedge clk312);

    if (count > 0) begin
      for (int i = 0; i < count; i++) begin
        if (!word_en) $fatal(1, "rail_stream: word_en low where word %0d starts", i);
        word = words[i];
        @(negedge clk312);
        $display("rails %02x %02x", rail_msb, rail_lsb);
        @(negedge clk312);
        $display("rails %02x %02x", rail_msb, rail_lsb);
      end
    end else begin
      repeat (cycles) begin
        @(negedge clk312);
        $display("rails %02x %02x", rail_msb, rail_lsb);
      end
    end
    $finish;
  end

endmodule
