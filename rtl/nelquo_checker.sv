module nelquo_checker
  import nelquo_pkg::*;
(
  input  logic        clk312,
  input  logic        rst_n,
  input  logic        tick,
  input  logic [31:0] prbs_word,
  input  logic [1:0]  mon_dec,
  input  logic [1:0]  mon_phase,
  input  logic [15:0] latency,
  input  logic        hunt,
  output logic [1:0]  decision,
  output logic [1:0]  symbol_first,
  output logic [1:0]  symbol_second,
  output logic [1:0]  miss_lower,
  output logic [1:0]  miss_middle,
  output logic [1:0]  miss_upper,
  output logic        locked,
  output logic        lock_error
);

  // the reference comes from the generator, not the rails, so the gearbox is checked too
  logic [15:0] sent, held;

  always_ff @(posedge clk312 or negedge rst_n) begin
    if (!rst_n) begin
      sent <= '0;
      held <= '0;
    end else if (tick) begin
      sent <= prbs_word[15:0];
      held <= prbs_word[31:16];
    end else begin
      sent <= held;
    end
  end

  // half words sent 1 to LATENCY_DEPTH - 1 edges before the present one
  logic [LATENCY_DEPTH-1:1][15:0] history;
  logic [15:0] launched;
  logic [3:0]  delay;
  logic [1:0]  pair_first, pair_second;

  always_ff @(posedge clk312 or negedge rst_n) begin
    if (!rst_n) history <= '0;
    else history <= {history[LATENCY_DEPTH-2:1], sent};
  end

  // The selected latency is registered to shorten the path into the symbols. mon_phase and the
  // latency register change only before a settle, while no decision is compared.
  always_ff @(posedge clk312 or negedge rst_n) begin
    if (!rst_n) delay <= 4'(LATENCY_PH0);
    else delay <= latency[4*mon_phase +: 4];
  end

  // a latency of 0 reads as 1
  assign launched    = delay <= 4'd1 ? sent : history[delay-1];
  assign pair_first  = launched[2*mon_phase +: 2];
  assign pair_second = launched[2*mon_phase + 8 +: 2];

  // capture decisions with the symbols they were taken on
  always_ff @(posedge clk312 or negedge rst_n) begin
    if (!rst_n) begin
      decision      <= '0;
      symbol_first  <= '0;
      symbol_second <= '0;
    end else begin
      decision      <= mon_dec;
      // gray pair (g1, g0) to (msb, lsb)
      symbol_first  <= {pair_first[0], pair_first[0] ^ pair_first[1]};
      symbol_second <= {pair_second[0], pair_second[0] ^ pair_second[1]};
    end
  end

  // expected decisions in the lower, middle and upper eye
  assign miss_lower[0]  = decision[0] != (symbol_first != SYMBOL_MINUS3);
  assign miss_lower[1]  = decision[1] != (symbol_second != SYMBOL_MINUS3);
  assign miss_middle[0] = decision[0] != symbol_first[1];
  assign miss_middle[1] = decision[1] != symbol_second[1];
  assign miss_upper[0]  = decision[0] != (symbol_first == SYMBOL_PLUS3);
  assign miss_upper[1]  = decision[1] != (symbol_second == SYMBOL_PLUS3);

  // self-seeded predictor on the msb decisions at the mid code
  logic [12:0] seed_first, seed_second;
  logic [11:0] sent_first, sent_second;
  logic [12:0] next_first, next_second, next_sent_first, next_sent_second;
  logic [3:0]  seeded;
  logic [6:0]  run;
  logic        predicting;
  logic        predict_first, predict_second, hit;

  assign next_first       = {seed_first[11:0], decision[0]};
  assign next_second      = {seed_second[11:0], decision[1]};
  assign next_sent_first  = {sent_first[11:0], symbol_first[1]};
  assign next_sent_second = {sent_second[11:0], symbol_second[1]};

  assign predict_first  = seed_first[0] ^ seed_first[1] ^ seed_first[11] ^ seed_first[12];
  assign predict_second = seed_second[0] ^ seed_second[1] ^ seed_second[11] ^ seed_second[12];
  assign hit = (decision[0] == predict_first) && (decision[1] == predict_second);

  always_ff @(posedge clk312 or negedge rst_n) begin
    if (!rst_n) begin
      seed_first  <= '0;
      seed_second <= '0;
      sent_first  <= '0;
      sent_second <= '0;
      seeded      <= '0;
      run         <= '0;
      predicting  <= 1'b0;
      locked      <= 1'b0;
      lock_error  <= 1'b0;
    end else if (!hunt) begin
      seeded     <= '0;
      run        <= '0;
      predicting <= 1'b0;
      locked     <= 1'b0;
      lock_error <= 1'b0;
    end else if (!predicting) begin
      seed_first  <= next_first;
      seed_second <= next_second;
      sent_first  <= next_sent_first[11:0];
      sent_second <= next_sent_second[11:0];
      lock_error  <= 1'b0;
      if (seeded == 4'd12) begin
        seeded <= '0;
        // an all-zero seed is the lock-up state, and a seed that differs from the
        // sent bits means a slot, order or latency error
        if (next_first != '0 && next_second != '0 &&
            next_first == next_sent_first && next_second == next_sent_second)
          predicting <= 1'b1;
      end else begin
        seeded <= seeded + 4'd1;
      end
    end else begin
      seed_first  <= {seed_first[11:0], predict_first};
      seed_second <= {seed_second[11:0], predict_second};
      lock_error  <= locked && !hit;
      if (!locked) begin
        if (!hit) begin
          predicting <= 1'b0;
          run        <= '0;
        end else if (run == 7'(LOCK_RUN_CYCLES - 1)) begin
          locked <= 1'b1;
        end else begin
          run <= run + 7'd1;
        end
      end
    end
  end

endmodule
