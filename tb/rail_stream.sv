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

  int cycles;
  int seed;

  // rails of every cycle from the launch of the first word of the seed
  initial begin
    if (!$value$plusargs("cycles=%d", cycles)) $fatal(1, "rail_stream: +cycles= is missing");
    if (!$value$plusargs("seed=%d", seed)) seed = 'h1fff;
    repeat (4) @(negedge clk312);
    rst_n = 1'b1;
    @(negedge clk312);
    reg_addr  = 6'h10;
    reg_wdata = 16'(seed);
    reg_wr    = 1'b1;
    @(negedge clk312);
    reg_wr = 1'b0;
    @(negedge clk312);
    while (!word_en) @(negedge clk312);
    repeat (cycles) begin
      @(negedge clk312);
      $display("rails %02x %02x", rail_msb, rail_lsb);
    end
    $finish;
  end

endmodule
