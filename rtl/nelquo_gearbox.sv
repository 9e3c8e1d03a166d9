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

  // symbol n is (bits[2n], bits[2n+1]), gray to binary segment controls
  always_comb begin
    for (int k = 0; k < 8; k++) begin
      msb_first[k]  = word[2*k];
      lsb_first[k]  = word[2*k] ^ word[2*k+1];
      msb_second[k] = held[2*k];
      lsb_second[k] = held[2*k] ^ held[2*k+1];
    end
  end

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
