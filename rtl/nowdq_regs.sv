// Register block on the word clock, with a combinational read port.
module nowdq_regs
  import nowdq_pkg::*;
(
  input  logic        clk,
  input  logic        rst_n,
  input  logic [2:0]  reg_addr,
  input  logic        reg_write,
  input  logic [31:0] reg_wdata,
  output logic [31:0] reg_rdata,

  // CTRL
  output logic        half,
  output logic        select_prbs15,
  output logic        force_codes,
  output logic        drive,
  output logic        transmit_prbs,
  output logic [1:0]  pattern,
  output logic        hold,
  output logic        start,          // pulse: start bit written, or half changed
  output logic        clear_errors,   // pulse

  // SETTINGS
  output logic [23:0] timeout,
  output logic [15:0] settle,
  output logic [7:0]  check_words,
  output logic [21:0] forced_codes,   // pi, dcc_rx, dcc_tx
  output logic [13:0] forced_vref,    // vref_odd, vref_even
  output logic [3:0]  word_shift,
  input  logic        align_load,
  input  logic [3:0]  align_shift,

  // STATUS AND CODES IN USE
  input  logic        ready,
  input  logic        busy,
  input  logic [2:0]  failed_step,
  input  logic [2:0]  step,
  input  logic        clipped_even,
  input  logic        clipped_odd,
  input  logic        prbs_lock,
  input  logic [15:0] error_count,
  input  logic [21:0] codes,
  input  logic [13:0] vref_codes
);

  logic aligned;
  logic [9:0] ctrl;

  assign ctrl = {hold, 1'b0, pattern, transmit_prbs, drive, force_codes, 1'b0, select_prbs15, half};

  // WRITES
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      half <= 1'b0;
      select_prbs15 <= 1'b0;
      force_codes <= 1'b0;
      drive <= 1'b0;
      transmit_prbs <= 1'b0;
      pattern <= PATTERN_NONE;
      hold <= 1'b0;
      start <= 1'b0;
      clear_errors <= 1'b0;
      timeout <= TIMEOUT_DEFAULT;
      settle <= SETTLE_DEFAULT;
      check_words <= CHECK_WORDS_DEFAULT;
      forced_codes <= {8'd0, CODE_MID, CODE_MID};
      forced_vref <= {CODE_MID, CODE_MID};
      word_shift <= '0;
      aligned <= 1'b0;
    end else begin
      start <= 1'b0;
      clear_errors <= 1'b0;
      if (align_load) begin
        word_shift <= align_shift;
        aligned <= 1'b1;
      end
      if (reg_write) begin
        case (reg_addr)
          REG_CTRL: begin
            half <= reg_wdata[0];
            select_prbs15 <= reg_wdata[1];
            force_codes <= reg_wdata[3];
            drive <= reg_wdata[4];
            transmit_prbs <= reg_wdata[5];
            pattern <= reg_wdata[7:6];
            hold <= reg_wdata[9];
            start <= reg_wdata[2] || reg_wdata[0] != half;
            clear_errors <= reg_wdata[8] || reg_wdata[2] || reg_wdata[0] != half;
            if (reg_wdata[2] || reg_wdata[0] != half)
              aligned <= 1'b0;
          end
          REG_CODES:     forced_codes <= reg_wdata[21:0];
          REG_CODES2:    forced_vref <= reg_wdata[13:0];
          REG_TIMEOUT:   timeout <= reg_wdata[23:0];
          REG_WORDSHIFT: word_shift <= reg_wdata[3:0];
          REG_SETTLE:    settle <= reg_wdata[15:0];
          REG_LIMITS:    check_words <= reg_wdata[7:0];
          default: ;
        endcase
      end
    end
  end

  // READS
  always_comb begin
    case (reg_addr)
      REG_CTRL:      reg_rdata = {22'd0, ctrl};
      REG_STATUS:    reg_rdata = {error_count, 3'd0, aligned, prbs_lock, clipped_odd, clipped_even,
                                  1'b0, step, failed_step, busy, ready};
      REG_CODES:     reg_rdata = {10'd0, codes};
      REG_CODES2:    reg_rdata = {18'd0, vref_codes};
      REG_TIMEOUT:   reg_rdata = {8'd0, timeout};
      REG_WORDSHIFT: reg_rdata = {23'd0, aligned, 4'd0, word_shift};
      REG_SETTLE:    reg_rdata = {16'd0, settle};
      default:       reg_rdata = {24'd0, check_words};
    endcase
  end

endmodule
