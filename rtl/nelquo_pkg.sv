package nelquo_pkg;

  // decision latency a phase, launch edge to capture edge in clk312 cycles
  localparam int LATENCY_PH0 = 4;
  localparam int LATENCY_PH1 = 4;
  localparam int LATENCY_PH2 = 4;
  localparam int LATENCY_PH3 = 4;
  localparam int LATENCY_DEPTH = 15;

  // prbs13
  localparam logic [12:0] PRBS_SEED = 13'h1fff;

  // codes
  localparam logic [6:0] MID_CODE = 7'd64;
  localparam logic [6:0] UPPER_CHECK_CODE = 7'd96;
  localparam logic [6:0] LOWER_CHECK_CODE = 7'd32;
  localparam logic [6:0] FLIP_CODE_PLUS3 = 7'd112;
  localparam logic [6:0] FLIP_CODE_MINUS3 = 7'd16;
  localparam logic [6:0] FLIP_CODE_PLUS1 = 7'd80;
  localparam logic [6:0] FLIP_CODE_MINUS1 = 7'd48;
  localparam logic [4:0] TRIM_START = 5'd16;
  localparam logic [4:0] TRIM_MAX = 5'd31;
  localparam int SCAN_CODES = 128;

  // symbols as {msb, lsb}
  localparam logic [1:0] SYMBOL_MINUS3 = 2'b00;
  localparam logic [1:0] SYMBOL_MINUS1 = 2'b01;
  localparam logic [1:0] SYMBOL_PLUS1 = 2'b10;
  localparam logic [1:0] SYMBOL_PLUS3 = 2'b11;

  // step lengths in word clocks
  localparam int SETTLE_WORDS = 16;
  // The threshold DAC's string settles slowly (about 0.75 us to half a code after a move of
  // 96 codes at ss), so every step that moves thr_code far waits this long before it measures.
  localparam int THR_SETTLE_WORDS = 192;
  // the scan's one-code steps
  localparam int SCAN_SETTLE_WORDS = 48;
  localparam int OFFSET_MEASURE_WORDS = 128;
  localparam int FLIP_MEASURE_WORDS = 64;
  localparam int OFFSET_STEPS = 6;
  localparam int TRIM_STEPS = 5;
  localparam int PASSES = 8;
  localparam int HUNT_WORDS = 240;
  localparam int EYE_CHECK_WORDS = 112;
  localparam int LOCK_RUN_CYCLES = 64;
  localparam int DWELL_DEFAULT = 2048;

  // the first step of a search follows a threshold move, the others an offset trim step
  localparam int OFFSET_WORDS = THR_SETTLE_WORDS + OFFSET_MEASURE_WORDS +
                                (OFFSET_STEPS - 1) * (SETTLE_WORDS + OFFSET_MEASURE_WORDS);
  localparam int LOCK_PHASE_WORDS = THR_SETTLE_WORDS + HUNT_WORDS + 2 * (THR_SETTLE_WORDS + EYE_CHECK_WORDS);
  localparam int LOCK_WORDS = 4 * LOCK_PHASE_WORDS;
  localparam int FLIP_WORDS = THR_SETTLE_WORDS + FLIP_MEASURE_WORDS +
                              (OFFSET_STEPS - 1) * (SETTLE_WORDS + FLIP_MEASURE_WORDS);
  localparam int LEVEL_WORDS = PASSES * 2 * TRIM_STEPS * 2 * FLIP_WORDS;

  // time-outs, an eighth above each step's own count
  localparam int OFFSET_TIMEOUT = OFFSET_WORDS + OFFSET_WORDS / 8;
  localparam int LOCK_TIMEOUT = LOCK_WORDS + LOCK_WORDS / 8;
  localparam int LEVEL_TIMEOUT = LEVEL_WORDS + LEVEL_WORDS / 8;

  // sequencer steps
  localparam logic [2:0] STEP_IDLE = 3'd0;
  localparam logic [2:0] STEP_OFFSET = 3'd1;
  localparam logic [2:0] STEP_LOCK = 3'd2;
  localparam logic [2:0] STEP_LEVEL = 3'd3;
  localparam logic [2:0] STEP_SCAN = 3'd4;

  // status flags
  localparam int FLAG_OFFSET_RANGE = 0;
  localparam int FLAG_LOCK_TIMEOUT = 1;
  localparam int FLAG_CHECK_ERROR = 2;
  localparam int FLAG_TRIM_RANGE = 3;
  localparam int FLAG_LEVEL_ORDER = 4;
  localparam int FLAG_EYE_CLOSED = 5;
  localparam int FLAG_STEP_TIMEOUT = 6;

  // register addresses
  localparam logic [5:0] ADDR_CONTROL = 6'h00;
  localparam logic [5:0] ADDR_STATUS = 6'h01;
  localparam logic [5:0] ADDR_FLAGS = 6'h02;
  localparam logic [5:0] ADDR_TRIM = 6'h03;
  localparam logic [5:0] ADDR_OFFSET = 6'h04;
  localparam logic [5:0] ADDR_THRESHOLD = 6'h05;
  localparam logic [5:0] ADDR_PHASE = 6'h06;
  localparam logic [5:0] ADDR_LATENCY = 6'h07;
  localparam logic [5:0] ADDR_DWELL = 6'h08;
  localparam logic [5:0] ADDR_WORDS_LOW = 6'h09;
  localparam logic [5:0] ADDR_WORDS_HIGH = 6'h0a;
  localparam logic [5:0] ADDR_EYE_LOWER = 6'h0b;
  localparam logic [5:0] ADDR_EYE_MIDDLE = 6'h0c;
  localparam logic [5:0] ADDR_EYE_UPPER = 6'h0d;
  localparam logic [5:0] ADDR_FLIPS_OUTER = 6'h0e;
  localparam logic [5:0] ADDR_FLIPS_INNER = 6'h0f;
  localparam logic [5:0] ADDR_PRBS_SEED = 6'h10;
  localparam logic [5:0] ADDR_IDENTITY = 6'h3f;
  localparam logic [15:0] IDENTITY = 16'h4e51;

endpackage
