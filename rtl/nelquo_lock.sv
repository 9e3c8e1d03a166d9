module nelquo_lock
  import nelquo_pkg::*;
(
  input  logic       clk312,
  input  logic       rst_n,
  input  logic       tick,
  input  logic       start,
  input  logic       locked,
  input  logic       lock_error,
  input  logic [1:0] miss_lower,
  input  logic [1:0] miss_upper,
  output logic [1:0] mon_phase,
  output logic [6:0] thr_code,
  output logic       hunt,
  output logic       done,
  output logic       timeout_flag,
  output logic       error_flag
);

  // each phase: settle, hunt at the mid code, then both outer eye centres, each after a threshold move
  localparam logic [2:0] PART_SETTLE = 3'd0;
  localparam logic [2:0] PART_HUNT = 3'd1;
  localparam logic [2:0] PART_UPPER_SETTLE = 3'd2;
  localparam logic [2:0] PART_UPPER = 3'd3;
  localparam logic [2:0] PART_LOWER_SETTLE = 3'd4;
  localparam logic [2:0] PART_LOWER = 3'd5;

  logic [2:0] part;
  logic [7:0] words, part_words;
  logic       last_word;
  logic       errors;
  logic       busy;

  always_comb begin
    case (part)
      PART_HUNT:  part_words = 8'(HUNT_WORDS);
      PART_UPPER,
      PART_LOWER: part_words = 8'(EYE_CHECK_WORDS);
      default:    part_words = 8'(THR_SETTLE_WORDS);
    endcase
    case (part)
      PART_UPPER_SETTLE,
      PART_UPPER:        thr_code = UPPER_CHECK_CODE;
      PART_LOWER_SETTLE,
      PART_LOWER:        thr_code = LOWER_CHECK_CODE;
      default:           thr_code = MID_CODE;
    endcase
  end

  assign hunt      = busy && part == PART_HUNT;
  assign last_word = tick && words == part_words - 8'd1;

  always_ff @(posedge clk312 or negedge rst_n) begin
    if (!rst_n) begin
      part         <= PART_SETTLE;
      words        <= '0;
      mon_phase    <= '0;
      errors       <= 1'b0;
      busy         <= 1'b0;
      done         <= 1'b0;
      timeout_flag <= 1'b0;
      error_flag   <= 1'b0;
    end else begin
      done <= 1'b0;
      if (start) begin
        part         <= PART_SETTLE;
        words        <= '0;
        mon_phase    <= '0;
        errors       <= 1'b0;
        busy         <= 1'b1;
        timeout_flag <= 1'b0;
        error_flag   <= 1'b0;
      end else if (busy) begin
        if ((part == PART_HUNT && lock_error) ||
            (part == PART_UPPER && miss_upper != 2'b00) ||
            (part == PART_LOWER && miss_lower != 2'b00))
          errors <= 1'b1;

        if (tick) words <= last_word ? 8'd0 : words + 8'd1;

        // a phase fails at the end of the part that found the fault
        if (last_word) begin
          if (part == PART_HUNT && !locked) begin
            timeout_flag <= 1'b1;
            busy         <= 1'b0;
            done         <= 1'b1;
          end else if ((part == PART_HUNT || part == PART_UPPER || part == PART_LOWER) &&
                       (errors || (part == PART_UPPER && miss_upper != 2'b00) ||
                        (part == PART_LOWER && miss_lower != 2'b00))) begin
            error_flag <= 1'b1;
            busy       <= 1'b0;
            done       <= 1'b1;
          end else if (part != PART_LOWER) begin
            part <= part + 3'd1;
          end else if (mon_phase != 2'd3) begin
            part      <= PART_SETTLE;
            mon_phase <= mon_phase + 2'd1;
          end else begin
            busy <= 1'b0;
            done <= 1'b1;
          end
        end
      end
    end
  end

endmodule
