// Constants shared by the slice logic.
package nowdq_pkg;

  // ALIGNMENT WORD
  // Sent bit 0 first. Its smallest period is 16 bits, so its 16 rotations all differ,
  // and each rotation differs from it in at least 8 bits.
  localparam logic [15:0] ALIGN_WORD = 16'hE516;
  localparam int ALIGN_MATCHES = 4;  // consecutive words at one shift

  // REGISTER ADDRESSES
  localparam logic [2:0] REG_CTRL      = 3'd0;
  localparam logic [2:0] REG_STATUS    = 3'd1;
  localparam logic [2:0] REG_CODES     = 3'd2;
  localparam logic [2:0] REG_CODES2    = 3'd3;
  localparam logic [2:0] REG_TIMEOUT   = 3'd4;
  localparam logic [2:0] REG_WORDSHIFT = 3'd5;
  localparam logic [2:0] REG_SETTLE    = 3'd6;
  localparam logic [2:0] REG_LIMITS    = 3'd7;

  // TRAINING STEPS
  localparam logic [2:0] STEP_NONE     = 3'd0;
  localparam logic [2:0] STEP_DUTY_TX  = 3'd1;
  localparam logic [2:0] STEP_DUTY_RX  = 3'd2;
  localparam logic [2:0] STEP_DLL      = 3'd3;
  localparam logic [2:0] STEP_VREF_EVEN = 3'd4;
  localparam logic [2:0] STEP_VREF_ODD = 3'd5;
  localparam logic [2:0] STEP_ALIGN    = 3'd6;

  // DRAM BENCH PATTERNS
  localparam logic [1:0] PATTERN_NONE  = 2'd0;
  localparam logic [1:0] PATTERN_PRBS  = 2'd1;
  localparam logic [1:0] PATTERN_ALIGN = 2'd2;

  // REGISTER DEFAULTS
  localparam logic [23:0] TIMEOUT_DEFAULT = 24'd16384;
  localparam logic [15:0] SETTLE_DEFAULT = 16'd256;  // 5 filter time constants of 410 ns, the slow corner's 378 ns with room
  localparam logic [7:0] GUARD_DEFAULT = 8'd8;
  localparam logic [7:0] CHECK_WORDS_DEFAULT = 8'd32;

  // CODE RANGES
  localparam int DLL_CODE_MAX = 31 * 16 + 31;  // linear delay code n = coarse * 16 + fine
  localparam logic [6:0] CODE_MID = 7'd64;

endpackage
