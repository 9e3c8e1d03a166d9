module nelquo_prbs
  import nelquo_pkg::*;
(
  input  logic        clk312,
  input  logic        rst_n,
  input  logic        tick,
  output logic [31:0] word
);

  // state bit 12 holds the oldest of the 13 bits, b[n]
  logic [12:0] state;
  logic [44:0] bits;

  // b[n] = b[n-1] ^ b[n-2] ^ b[n-12] ^ b[n-13]
  always_comb begin
    for (int j = 0; j < 13; j++) bits[j] = state[12-j];
    for (int j = 13; j < 45; j++) bits[j] = bits[j-1] ^ bits[j-2] ^ bits[j-12] ^ bits[j-13];
  end

  assign word = bits[31:0];

  always_ff @(posedge clk312 or negedge rst_n) begin
    if (!rst_n) state <= PRBS_SEED;
    else if (tick) begin
      for (int j = 0; j < 13; j++) state[12-j] <= bits[32+j];
    end
  end

endmodule
