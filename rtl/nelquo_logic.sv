module nelquo_logic
  import nelquo_pkg::*;
(
  input  logic        clk312,
  input  logic        rst_n,
  input  logic [31:0] word,
  output logic        word_en,

  input  logic [5:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  input  logic        reg_wr,
  output logic [15:0] reg_rdata,

  output logic [7:0]  rail_msb,
  output logic [7:0]  rail_lsb,
  output logic [4:0]  trim_msb,
  output logic [4:0]  trim_lsb,
  output logic [6:0]  thr_code,
  output logic [5:0]  ofs_trim,
  output logic [1:0]  mon_phase,
  output logic        cal_en,
  input  logic [1:0]  mon_dec
);

  // word clock
  always_ff @(posedge clk312 or negedge rst_n) begin
    if (!rst_n) word_en <= 1'b0;
    else word_en <= !word_en;
  end

  // settings and results
  logic        start, send_prbs;
  logic [4:0]  set_msb, set_lsb;
  logic [5:0]  set_ofs;
  logic [6:0]  set_thr;
  logic [1:0]  set_phase;
  logic [15:0] latency, dwell;
  logic        load_seed;
  logic [12:0] prbs_seed;
  logic        busy, finished, load_offset, load_trims;
  logic [2:0]  step;
  logic [6:0]  flags;
  logic [23:0] words;
  logic [44:0] eyes;
  logic [23:0] flips;

  // data path
  logic [31:0] prbs_word, sent_word;

  nelquo_prbs prbs (
    .clk312 (clk312),
    .rst_n  (rst_n),
    .tick   (word_en),
    .load   (load_seed),
    .seed   (prbs_seed),
    .word   (prbs_word)
  );

  assign sent_word = busy || send_prbs ? prbs_word : word;

  nelquo_gearbox gearbox (
    .clk312   (clk312),
    .rst_n    (rst_n),
    .tick     (word_en),
    .word     (sent_word),
    .rail_msb (rail_msb),
    .rail_lsb (rail_lsb)
  );

  // monitor
  logic [1:0] decision, symbol_first, symbol_second;
  logic [1:0] miss_lower, miss_middle, miss_upper;
  logic       hunt, locked, lock_error;

  nelquo_checker monitor_checker (
    .clk312        (clk312),
    .rst_n         (rst_n),
    .tick          (word_en),
    .prbs_word     (prbs_word),
    .mon_dec       (mon_dec),
    .mon_phase     (mon_phase),
    .latency       (latency),
    .hunt          (hunt),
    .decision      (decision),
    .symbol_first  (symbol_first),
    .symbol_second (symbol_second),
    .miss_lower    (miss_lower),
    .miss_middle   (miss_middle),
    .miss_upper    (miss_upper),
    .locked        (locked),
    .lock_error    (lock_error)
  );

  // steps
  logic       offset_start, offset_done, offset_range;
  logic [5:0] offset_trim, offset_found;

  nelquo_offset_loop offset_loop (
    .clk312     (clk312),
    .rst_n      (rst_n),
    .tick       (word_en),
    .start      (offset_start),
    .decision   (decision),
    .ofs_trim   (offset_trim),
    .done       (offset_done),
    .result     (offset_found),
    .range_flag (offset_range)
  );

  logic       lock_start, lock_done, lock_timeout, lock_fault;
  logic [1:0] lock_phase;
  logic [6:0] lock_thr;

  nelquo_lock lock (
    .clk312       (clk312),
    .rst_n        (rst_n),
    .tick         (word_en),
    .start        (lock_start),
    .locked       (locked),
    .lock_error   (lock_error),
    .miss_lower   (miss_lower),
    .miss_upper   (miss_upper),
    .mon_phase    (lock_phase),
    .thr_code     (lock_thr),
    .hunt         (hunt),
    .done         (lock_done),
    .timeout_flag (lock_timeout),
    .error_flag   (lock_fault)
  );

  logic       level_start, level_done, level_range, level_order;
  logic [4:0] level_msb, level_lsb;
  logic [6:0] level_thr;
  logic [5:0] level_ofs;

  nelquo_level_loop level_loop (
    .clk312        (clk312),
    .rst_n         (rst_n),
    .tick          (word_en),
    .start         (level_start),
    .clear         (offset_start),
    .decision      (decision),
    .symbol_first  (symbol_first),
    .symbol_second (symbol_second),
    .trim_msb      (level_msb),
    .trim_lsb      (level_lsb),
    .thr_code      (level_thr),
    .ofs_trim      (level_ofs),
    .done          (level_done),
    .range_flag    (level_range),
    .level_flag    (level_order),
    .flips         (flips)
  );

  logic       scan_start, scan_done;
  logic [6:0] scan_thr;

  nelquo_scan scan (
    .clk312      (clk312),
    .rst_n       (rst_n),
    .tick        (word_en),
    .start       (scan_start),
    .clear       (offset_start),
    .dwell       (dwell),
    .miss_lower  (miss_lower),
    .miss_middle (miss_middle),
    .miss_upper  (miss_upper),
    .thr_code    (scan_thr),
    .done        (scan_done),
    .eyes        (eyes)
  );

  nelquo_sequencer sequencer (
    .clk312       (clk312),
    .rst_n        (rst_n),
    .tick         (word_en),
    .start        (start),
    .dwell        (dwell),
    .offset_start (offset_start),
    .offset_done  (offset_done),
    .offset_range (offset_range),
    .lock_start   (lock_start),
    .lock_done    (lock_done),
    .lock_timeout (lock_timeout),
    .lock_error   (lock_fault),
    .level_start  (level_start),
    .level_done   (level_done),
    .level_range  (level_range),
    .level_order  (level_order),
    .scan_start   (scan_start),
    .scan_done    (scan_done),
    .eyes_clean   ({eyes[44], eyes[29], eyes[14]}),
    .busy         (busy),
    .finished     (finished),
    .step         (step),
    .flags        (flags),
    .words        (words),
    .load_offset  (load_offset),
    .load_trims   (load_trims)
  );

  nelquo_registers registers (
    .clk312       (clk312),
    .rst_n        (rst_n),
    .reg_addr     (reg_addr),
    .reg_wdata    (reg_wdata),
    .reg_wr       (reg_wr),
    .reg_rdata    (reg_rdata),
    .start        (start),
    .send_prbs    (send_prbs),
    .trim_msb     (set_msb),
    .trim_lsb     (set_lsb),
    .ofs_trim     (set_ofs),
    .thr_code     (set_thr),
    .mon_phase    (set_phase),
    .latency      (latency),
    .dwell        (dwell),
    .load_seed    (load_seed),
    .prbs_seed    (prbs_seed),
    .busy         (busy),
    .finished     (finished),
    .step         (step),
    .lock_phase   (lock_phase),
    .flags        (flags),
    .words        (words),
    .eyes         (eyes),
    .flips        (flips),
    .load_offset  (load_offset),
    .found_offset (offset_found),
    .load_trims   (load_trims),
    .found_msb    (level_msb),
    .found_lsb    (level_lsb)
  );

  // analog controls, from the running step or the registers
  always_ff @(posedge clk312 or negedge rst_n) begin
    if (!rst_n) begin
      trim_msb  <= TRIM_START;
      trim_lsb  <= TRIM_START;
      thr_code  <= MID_CODE;
      ofs_trim  <= '0;
      mon_phase <= '0;
      cal_en    <= 1'b0;
    end else begin
      trim_msb  <= set_msb;
      trim_lsb  <= set_lsb;
      thr_code  <= set_thr;
      ofs_trim  <= set_ofs;
      mon_phase <= set_phase;
      cal_en    <= 1'b0;
      if (busy) begin
        case (step)
          STEP_OFFSET: begin
            thr_code <= MID_CODE;
            ofs_trim <= offset_trim;
            cal_en   <= 1'b1;
          end
          STEP_LOCK: begin
            thr_code  <= lock_thr;
            mon_phase <= lock_phase;
          end
          STEP_LEVEL: begin
            trim_msb <= level_msb;
            trim_lsb <= level_lsb;
            thr_code <= level_thr;
            ofs_trim <= level_ofs;
          end
          STEP_SCAN: thr_code <= scan_thr;
          default: ;
        endcase
      end
    end
  end

endmodule
