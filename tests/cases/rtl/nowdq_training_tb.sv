// Training of nowdq_ctrl against a simple behavioural slice, one case a run.
module nowdq_training_tb;

  import nowdq_pkg::*;

  // CASES
  // 0 trains, 1 duty error beyond the DCC range, 2 stuck phase detector, 3 DQ stuck low,
  // 4 DQ stuck high, 5 trains in PRBS15 and tracks in idle gaps, 6 locks on a falling
  // detector transition and tracks, 7 forced codes with the driver on, 8 detector stuck
  // from the receive duty step on, 9 tracking carries the code across 255 to 0
  int test_case = 0;

  logic        clk_word = 1'b0, clk_tx = 1'b0, clk_rx = 1'b0, rst_n = 1'b0;
  logic [15:0] wdata = '0;
  logic        idle = 1'b0;
  logic [2:0]  reg_addr = '0;
  logic        reg_write = 1'b0;
  logic [31:0] reg_wdata = '0;
  logic [7:0]  rd = '0;
  logic        q_duty_tx = 1'b0, q_duty_rx = 1'b0, q_dll = 1'b0;

  logic [15:0] rdata;
  logic        rvalid;
  logic [31:0] reg_rdata;
  logic [7:0]  wd;
  logic        oe, odt_en, half;
  logic [6:0]  dcc_tx, dcc_rx, vref_even, vref_odd;
  logic        chop_tx, dclk_tx, chop_rx, dclk_rx;
  logic [7:0]  pi;
  logic [1:0]  dram_pattern;

  nowdq_ctrl dut (.*);

  // CLOCKS, 1 ns UNITS
  always #2 clk_tx = ~clk_tx;
  always @(posedge clk_tx) clk_word <= ~clk_word;
  initial begin
    #1;
    forever #2 clk_rx = ~clk_rx;
  end

  // DUTY SENSORS
  // The sensed difference is 1.9 mV a code about the null code, with a comparator offset. A
  // read less than 1.2 us after a code or swap change sees the previous code.
  int tx_null = 70, rx_null = 58, tx_offset = 45, rx_offset = -45;
  real tx_changed = 0.0, rx_changed = 0.0;
  logic [6:0] tx_before = 64, rx_before = 64, tx_last = 64, rx_last = 64;
  logic tx_chop_last = 0, rx_chop_last = 0;

  function automatic logic sense(input int code, input int null_code, input int offset, input logic swapped);
    real difference;
    difference = 1.9 * (code - null_code);
    return swapped ? (offset - difference > 0.0) : (difference + offset > 0.0);
  endfunction

  always @(dcc_tx or chop_tx) begin
    tx_before = ($realtime - tx_changed > 1200.0) ? tx_last : tx_before;
    tx_last = dcc_tx;
    tx_changed = $realtime;
  end
  always @(dcc_rx or chop_rx) begin
    rx_before = ($realtime - rx_changed > 1200.0) ? rx_last : rx_before;
    rx_last = dcc_rx;
    rx_changed = $realtime;
  end

  always @(posedge dclk_tx)
    #1 q_duty_tx = sense(($realtime - tx_changed > 1200.0) ? dcc_tx : tx_before, tx_null, tx_offset, chop_tx);
  always @(posedge dclk_rx)
    #1 q_duty_rx = sense(($realtime - rx_changed > 1200.0) ? dcc_rx : rx_before, rx_null, rx_offset, chop_rx);

  // INTERPOLATOR AND DETECTOR
  // 1000 ps in 256 codes, lock points every 500 ps. The receive DCC moves the sclk edge by
  // 1.5 ps a code below 64, half of its correction.
  real delay_ps, path_ps = 230.0;
  logic frozen = 1'b0;
  int pi_moves_frozen = 0, pi_jumps = 0;
  logic [7:0] pi_last = '0;

  always @(posedge clk_word) begin
    delay_ps = 1000.0 / 256.0 * pi + path_ps + 1.5 * (64 - int'(dcc_rx));
    if (test_case == 8 && dut.step == STEP_DUTY_RX)
      frozen = 1'b1;
    if (test_case == 2)
      q_dll <= 1'b1;
    else if (!frozen)
      q_dll <= (delay_ps - 1000.0 * $floor(delay_ps / 1000.0)) >= 500.0;
  end

  // The code must move one step at a time, through the wrap too.
  always @(negedge clk_word) begin
    if (pi != pi_last) begin
      if (8'(pi - pi_last) != 8'd1 && 8'(pi_last - pi) != 8'd1)
        pi_jumps++;
      if (frozen)
        pi_moves_frozen++;
    end
    pi_last = pi;
  end

  // DRAM BENCH AND SLICERS
  // Each slicer reads the bit inside its window of reference codes, 1 below it and 0 above.
  int even_low = 40, even_high = 90, odd_low = 52, odd_high = 83;
  logic [14:0] history = '1;
  int align_bit = 5;
  logic [1:0] pattern_rx;
  logic sent, seen;

  always @(posedge clk_rx) begin
    pattern_rx <= dram_pattern;
    for (int i = 0; i < 8; i++) begin
      case (pattern_rx)
        PATTERN_PRBS: begin
          sent = dut.select_prbs15 ? history[13] ^ history[14] : history[5] ^ history[6];
          history = {history[13:0], sent};
        end
        PATTERN_ALIGN: begin
          sent = ALIGN_WORD[align_bit];
          align_bit = (align_bit + 1) % 16;
        end
        default: sent = 1'b1;
      endcase
      if (i % 2 == 0)
        seen = vref_even < even_low ? 1'b1 : vref_even > even_high ? 1'b0 : sent;
      else
        seen = vref_odd < odd_low ? 1'b1 : vref_odd > odd_high ? 1'b0 : sent;
      if (test_case == 3)
        seen = 1'b0;
      if (test_case == 4)
        seen = 1'b1;
      rd[i] <= seen;
    end
  end

  // MONITORS
  // Duty reads after ready must sit in idle gaps of at least SETTLE word clocks.
  int idle_run = 0, gap_reads = 0, late_reads = 0, busy_code_moves = 0;
  always @(posedge clk_word) begin
    idle_run = idle ? idle_run + 1 : 0;
  end
  always @(posedge dclk_tx) begin
    if (dut.ready) begin
      gap_reads++;
      if (idle_run < SETTLE_DEFAULT)
        late_reads++;
    end
  end
  // The first word clock edge that sees idle low may withdraw a trial code, no later one.
  logic [23:0] codes_seen;
  logic idle_last = 1'b0, idle_last2 = 1'b0;
  always @(negedge clk_word) begin
    if (dut.ready && {dcc_tx, dcc_rx, pi} != codes_seen && !idle_last && !idle_last2)
      busy_code_moves++;
    codes_seen = {2'd0, dcc_tx, dcc_rx, pi};
    idle_last2 = idle_last;
    idle_last = idle;
  end

  // The driver stays off and the termination on from the start write to the end of training.
  int driver_on_in_training = 0;
  always @(negedge clk_word)
    if ((dut.start || dut.busy) && (oe || !odt_en))
      driver_on_in_training++;

  // HOST
  task automatic write_register(input logic [2:0] address, input logic [31:0] value);
    @(posedge clk_word);
    reg_addr <= address;
    reg_wdata <= value;
    reg_write <= 1'b1;
    @(posedge clk_word);
    reg_write <= 1'b0;
  endtask

  task automatic read_register(input logic [2:0] address, output logic [31:0] value);
    @(posedge clk_word);
    reg_addr <= address;
    @(negedge clk_word);
    value = reg_rdata;
  endtask

  logic [31:0] status, codes, codes2, shift, at_ready, limits;
  real started, trained_ns;
  int aligned_words;
  logic [31:0] control;

  initial begin
    if (!$value$plusargs("case=%d", test_case))
      test_case = 0;
    if (test_case == 1)
      tx_null = 140;
    if (test_case == 6)
      path_ps = 780.0;
    if (test_case == 9)
      path_ps = 480.0;
    #37 rst_n = 1'b1;
    repeat (10) @(posedge clk_word);

    // Forced codes: dcc_tx 33, dcc_rx 97, pi 201, vref_even 60, vref_odd 70
    if (test_case == 7) begin
      write_register(REG_CODES, {10'd0, 8'd201, 7'd97, 7'd33});
      write_register(REG_CODES2, {18'd0, 7'd70, 7'd60});
    end

    // The PRBS after training is asked for with the start, so the checker runs from ready on.
    control = test_case == 7 ? 32'h1C : {22'd0, 2'd0, PATTERN_PRBS, 6'd4};
    if (test_case == 5)
      control |= 32'h2;
    write_register(REG_CTRL, control);
    started = $realtime;
    status = '0;
    while (!status[0] && status[4:2] == 0 && $realtime - started < 400000.0)
      read_register(REG_STATUS, status);

    trained_ns = $realtime - started;
    at_ready = status;

    // READ CHECKER FROM READY ON
    repeat (100) @(posedge clk_word);
    read_register(REG_STATUS, status);
    $display("ready_errors = %0d", at_ready[31:16]);
    $display("ready_prbs_lock = %0d", status[11]);
    $display("ready_read_errors = %0d", status[31:16]);

    read_register(REG_CODES, codes);
    read_register(REG_CODES2, codes2);
    read_register(REG_WORDSHIFT, shift);
    read_register(REG_LIMITS, limits);
    $display("training_us = %0.1f", trained_ns / 1000.0);
    $display("ready = %0d", status[0]);
    $display("failed_step = %0d", status[4:2]);
    $display("status_bit_8 = %0d", status[8]);
    $display("clipped = %0d", status[10:9]);
    $display("dcc_tx = %0d", codes[6:0]);
    $display("dcc_rx = %0d", codes[13:7]);
    $display("pi = %0d", codes[21:14]);
    $display("codes_top = %0d", codes[31:22]);
    $display("vref_even = %0d", codes2[6:0]);
    $display("vref_odd = %0d", codes2[13:7]);
    $display("word_shift = %0d", shift[3:0]);
    $display("aligned = %0d", shift[8]);
    $display("limits = %0d", limits);
    $display("pi_jumps = %0d", pi_jumps);
    $display("pi_moves_frozen = %0d", pi_moves_frozen);
    $display("driver_on_in_training = %0d", driver_on_in_training);
    $display("oe = %0d", oe);
    $display("odt_en = %0d", odt_en);
    $display("outputs_forced = %0d", {dcc_tx, dcc_rx, pi, vref_even, vref_odd}
                                     == {7'd33, 7'd97, 8'd201, 7'd60, 7'd70});

    // READ TRAFFIC AND IDLE GAPS
    if (status[0] && test_case != 7) begin
      write_register(REG_CTRL, {22'd0, 2'd0, PATTERN_ALIGN, 6'd0} | (test_case == 5 ? 32'h2 : 32'h0));
      repeat (50) @(posedge clk_word);
      aligned_words = 0;
      repeat (16) begin
        @(negedge clk_word);
        aligned_words += rvalid && rdata == ALIGN_WORD;
      end
      $display("aligned_words = %0d", aligned_words);
      write_register(REG_CTRL, {22'd0, 2'd0, PATTERN_PRBS, 6'd0} | (test_case == 5 ? 32'h2 : 32'h0));
      repeat (50) @(posedge clk_word);
      write_register(REG_CTRL, {22'd0, 2'd0, PATTERN_PRBS, 6'd0} | (test_case == 5 ? 32'h102 : 32'h100));
      repeat (200) @(posedge clk_word);
      read_register(REG_STATUS, status);
      $display("prbs_lock = %0d", status[11]);
      $display("read_errors = %0d", status[31:16]);
      if (test_case >= 5) begin
        tx_null = 73;
        path_ps = path_ps + (test_case == 9 ? 30.0 : 13.0);
        for (int gap = 0; gap < 24; gap++) begin
          idle <= 1'b1;
          repeat (gap % 3 == 0 ? 100 : 320) @(posedge clk_word);
          idle <= 1'b0;
          repeat (30) @(posedge clk_word);
        end
        read_register(REG_CODES, codes);
        $display("tracked_dcc_tx = %0d", codes[6:0]);
        $display("tracked_pi = %0d", codes[21:14]);
        $display("gap_reads = %0d", gap_reads);
        $display("short_gap_reads = %0d", late_reads);
        $display("busy_code_moves = %0d", busy_code_moves);
      end
    end
    $finish(0);
  end

endmodule
