module nelquo_gearbox (
  input  logic        clk312,
  input  logic        rst_n,
  input  logic        tick,
  input  logic [31:0] word,
  output logic [7:0]  rail_msb,
  output logic [7:0]  rail_lsb
);

  logic [15:0] held;
  logic [7:0]  msb_first, lsb_first, msb_second, lsb_second;

  // symbol k is (bits[2k], bits[2k+1]), gray to binary segment controls
  function automatic logic [15:0] controls(input logic [15:0] bits);
    logic [7:0] msb, lsb;
    for (int k = 0; k < 8; k++) begin
      msb[k] = bits[2*k];
      lsb[k] = bits[2*k] ^ bits[2*k+1];
    end
    return {msb, lsb};
  endfunction

  assign {msb_first, lsb_first}   = controls(word[15:0]);
  assign {msb_second, lsb_second} = controls(held);

  always_ff @(posedge clk312 or negedge rst_n) begin
    if (!rst_n) begin
      rail_msb <= '0;
      rail_lsb <= '0;
      held     <= '0;
    end else if (tick) begin
      rail_msb <= msb_first;
      rail_lsb <= lsb_first;
      held     <= word[31:16];
    end else begin
      rail_msb <= msb_second;
      rail_lsb <= lsb_second;
    end
  end

endmodule
