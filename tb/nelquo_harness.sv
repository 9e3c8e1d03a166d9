`timescale 1ps / 1ps

module nelquo_harness;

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

  // 312.5 MHz
  always #1600 clk312 = !clk312;

  nelquo_logic dut (.*);

  // every output the lane model reads, packed so one read serves a cycle
  logic [69:0] probe;

  assign probe = {dut.sequencer.step_words, dut.sequencer.step, dut.sequencer.busy, rail_msb, rail_lsb,
                  trim_msb, trim_lsb, thr_code, ofs_trim, mon_phase, cal_en};

endmodule
