module nelquo_prbs
  import nelquo_pkg::*;
(
  input  logic        clk312,
  input  logic        rst_n,
  input  logic        tick,
  input  logic        load,
  input  logic [12:0] seed,
  output logic [31:0] word
);

  // state bit 12 holds the oldest of the 13 bits, b[n]
  logic [12:0] state;
  logic [44:0] bits;

  // which state bits sum into bit j of b[n] .. b[n+44]
  function automatic logic [12:0] taps(input int j);
    logic [12:0] mask [0:44];
    for (int i = 0; i < 13; i++) mask[i] = 13'd1 << (12 - i);
    for (int i = 13; i <= j; i++) mask[i] = mask[i-1] ^ mask[i-2] ^ mask[i-12] ^ mask[i-13];
    return mask[j];
  endfunction

  for (genvar j = 0; j < 45; j++) begin : sequence_bits
    localparam logic [12:0] TAPS = taps(j);
    assign bits[j] = ^(state & TAPS);
  end

  assign word = bits[31:0];

  always_ff @(posedge clk312 or negedge rst_n) begin
    if (!rst_n) state <= PRBS_SEED;
    else if (load) state <= seed;
    else if (tick) state <= {bits[32], bits[33], bits[34], bits[35], bits[36], bits[37], bits[38],
                             bits[39], bits[40], bits[41], bits[42], bits[43], bits[44]};
  end

endmodule
