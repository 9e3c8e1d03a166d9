`timescale 1ps / 1ps

module reset_test;

  logic        clk312 = 1'b0;
  logic        rst_n = 1'bx;
  logic [31:0] word = 'x;
  logic        word_en;
  logic [5:0]  reg_addr = 6'h01;
  logic [15:0] reg_wdata = '0;
  logic        reg_wr = 1'b0;
  logic [15:0] reg_rdata;
  logic [7:0]  rail_msb, rail_lsb;
  logic [4:0]  trim_msb, trim_lsb;
  logic [6:0]  thr_code;
  logic [5:0]  ofs_trim;
  logic [1:0]  mon_phase;
  logic        cal_en;
  logic [1:0]  mon_dec = 'x;

  nelquo_logic dut (.*);

  always #1600 clk312 = !clk312;

  // each output that is ever x or z after reset counts once
  logic [9:0] unknown = '0;

  task automatic check;
    unknown[0]  |= $isunknown(word_en);
    unknown[1]  |= $isunknown(reg_rdata);
    unknown[2]  |= $isunknown(rail_msb);
    unknown[3]  |= $isunknown(rail_lsb);
    unknown[4]  |= $isunknown(trim_msb);
    unknown[5]  |= $isunknown(trim_lsb);
    unknown[6]  |= $isunknown(thr_code);
    unknown[7]  |= $isunknown(ofs_trim);
    unknown[8]  |= $isunknown(mon_phase);
    unknown[9]  |= $isunknown(cal_en);
  endtask

  // the decisions and the word stay unknown throughout, as from a sampler and a source not yet running
  initial begin
    #1000;
    rst_n = 1'b0;
    #100;
    check();
    repeat (4) @(negedge clk312) check();
    @(posedge clk312) rst_n <= 1'b1;
    repeat (256) @(negedge clk312) check();
    $display("reset_outputs_checked = 10");
    $display("reset_unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
