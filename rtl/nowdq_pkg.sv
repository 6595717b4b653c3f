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
  localparam logic [2:0] STEP_PHASE    = 3'd3;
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
  localparam logic [7:0] CHECK_WORDS_DEFAULT = 8'd32;

  // CODE RANGES
  localparam logic [6:0] CODE_MID = 7'd64;

  // PHASE LOOP
  // The interpolator turns through one clock period in 256 codes and wraps, so a scan that
  // sees no detector transition in a turn and 16 codes has a stuck detector or no clock.
  localparam int PHASE_SCAN_CODES = 272;
  localparam int PHASE_BACK_OFF = 16;  // codes below the present one where a second lock starts

  // A new DRAM bench pattern reaches the checkers within this many word clocks.
  localparam int PATTERN_LATENCY = 64;

endpackage
