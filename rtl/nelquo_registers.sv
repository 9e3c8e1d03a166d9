module nelquo_registers
  import nelquo_pkg::*;
(
  input  logic        clk312,
  input  logic        rst_n,

  // bus
  input  logic [5:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  input  logic        reg_wr,
  output logic [15:0] reg_rdata,

  // settings
  output logic        start,
  output logic        send_prbs,
  output logic [4:0]  trim_msb,
  output logic [4:0]  trim_lsb,
  output logic [5:0]  ofs_trim,
  output logic [6:0]  thr_code,
  output logic [1:0]  mon_phase,
  output logic [15:0] latency,
  output logic [15:0] dwell,
  output logic        load_seed,
  output logic [12:0] prbs_seed,

  // results
  input  logic        busy,
  input  logic        finished,
  input  logic [2:0]  step,
  input  logic [1:0]  lock_phase,
  input  logic [6:0]  flags,
  input  logic [23:0] words,
  input  logic [44:0] eyes,
  input  logic [23:0] flips,
  input  logic        load_offset,
  input  logic [5:0]  found_offset,
  input  logic        load_trims,
  input  logic [4:0]  found_msb,
  input  logic [4:0]  found_lsb
);

  // settings are held while the self-test runs
  logic writable;

  assign writable = reg_wr && !busy;

  always_ff @(posedge clk312 or negedge rst_n) begin
    if (!rst_n) begin
      start     <= 1'b0;
      send_prbs <= 1'b1;
      trim_msb  <= TRIM_START;
      trim_lsb  <= TRIM_START;
      ofs_trim  <= '0;
      thr_code  <= MID_CODE;
      mon_phase <= '0;
      latency   <= {4'(LATENCY_PH3), 4'(LATENCY_PH2), 4'(LATENCY_PH1), 4'(LATENCY_PH0)};
      dwell     <= 16'(DWELL_DEFAULT);
      load_seed <= 1'b0;
      prbs_seed <= PRBS_SEED;
    end else begin
      start <= writable && reg_addr == ADDR_CONTROL && reg_wdata[0];

      // a zero seed would stop the generator, so it is not taken
      load_seed <= writable && reg_addr == ADDR_PRBS_SEED && reg_wdata[12:0] != '0;
      if (writable && reg_addr == ADDR_PRBS_SEED && reg_wdata[12:0] != '0) prbs_seed <= reg_wdata[12:0];

      if (writable) begin
        case (reg_addr)
          ADDR_CONTROL:   send_prbs <= reg_wdata[1];
          ADDR_TRIM:      {trim_lsb, trim_msb} <= {reg_wdata[12:8], reg_wdata[4:0]};
          ADDR_OFFSET:    ofs_trim <= reg_wdata[5:0];
          ADDR_THRESHOLD: thr_code <= reg_wdata[6:0];
          ADDR_PHASE:     mon_phase <= reg_wdata[1:0];
          ADDR_LATENCY:   latency <= reg_wdata;
          ADDR_DWELL:     dwell <= reg_wdata;
          default: ;
        endcase
      end

      if (load_offset) ofs_trim <= found_offset;
      if (load_trims) begin
        trim_msb <= found_msb;
        trim_lsb <= found_lsb;
      end
    end
  end

  // read data follows the address one cycle later
  always_ff @(posedge clk312 or negedge rst_n) begin
    if (!rst_n) reg_rdata <= '0;
    else begin
      case (reg_addr)
        ADDR_CONTROL:     reg_rdata <= {14'd0, send_prbs, 1'b0};
        ADDR_STATUS:      reg_rdata <= {6'd0, lock_phase, 1'b0, step, 1'b0, finished && flags == '0, finished, busy};
        ADDR_FLAGS:       reg_rdata <= {9'd0, flags};
        ADDR_TRIM:        reg_rdata <= {3'd0, trim_lsb, 3'd0, trim_msb};
        ADDR_OFFSET:      reg_rdata <= {10'd0, ofs_trim};
        ADDR_THRESHOLD:   reg_rdata <= {9'd0, thr_code};
        ADDR_PHASE:       reg_rdata <= {14'd0, mon_phase};
        ADDR_LATENCY:     reg_rdata <= latency;
        ADDR_DWELL:       reg_rdata <= dwell;
        ADDR_WORDS_LOW:   reg_rdata <= words[15:0];
        ADDR_WORDS_HIGH:  reg_rdata <= {8'd0, words[23:16]};
        ADDR_EYE_LOWER:   reg_rdata <= {eyes[14], eyes[13:7], 1'b0, eyes[6:0]};
        ADDR_EYE_MIDDLE:  reg_rdata <= {eyes[29], eyes[28:22], 1'b0, eyes[21:15]};
        ADDR_EYE_UPPER:   reg_rdata <= {eyes[44], eyes[43:37], 1'b0, eyes[36:30]};
        ADDR_FLIPS_OUTER: reg_rdata <= {2'd0, flips[17:12], 2'd0, flips[23:18]};
        ADDR_FLIPS_INNER: reg_rdata <= {2'd0, flips[5:0], 2'd0, flips[11:6]};
        ADDR_PRBS_SEED:   reg_rdata <= {3'd0, prbs_seed};
        ADDR_IDENTITY:    reg_rdata <= IDENTITY;
        default:          reg_rdata <= '0;
      endcase
    end
  end

endmodule
