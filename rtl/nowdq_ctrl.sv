// Logic of one DQ slice.
module nowdq_ctrl
  import nowdq_pkg::*;
(
  input  logic        clk_word,
  input  logic        clk_tx,
  input  logic        clk_rx,
  input  logic        rst_n,

  // HOST
  input  logic [15:0] wdata,
  output logic [15:0] rdata,
  output logic        rvalid,
  input  logic        idle,
  input  logic [2:0]  reg_addr,
  input  logic        reg_write,
  input  logic [31:0] reg_wdata,
  output logic [31:0] reg_rdata,

  // DATA PATH
  output logic [7:0]  wd,
  output logic        oe,
  output logic        odt_en,
  output logic        half,
  input  logic [7:0]  rd,

  // DUTY SENSORS AND INTERPOLATOR
  output logic [6:0]  dcc_tx,
  output logic        chop_tx,
  output logic        dclk_tx,
  input  logic        q_duty_tx,
  output logic [6:0]  dcc_rx,
  output logic        chop_rx,
  output logic        dclk_rx,
  input  logic        q_duty_rx,
  output logic [7:0]  pi,
  input  logic        q_dll,

  // SLICER REFERENCES AND BENCH PATTERN
  output logic [6:0]  vref_even,
  output logic [6:0]  vref_odd,
  output logic [1:0]  dram_pattern
);

  // RESETS
  logic rst_word_n, rst_tx_n, rst_rx_n;

  nowdq_reset_sync word_reset (.clk(clk_word), .rst_n(rst_n), .rst_sync_n(rst_word_n));
  // The transmit side's flip-flops all take the falling edge, and so does its release.
  nowdq_reset_sync #(.FALLING_EDGE(1'b1)) tx_reset (.clk(clk_tx), .rst_n(rst_n), .rst_sync_n(rst_tx_n));
  nowdq_reset_sync rx_reset (.clk(clk_rx), .rst_n(rst_n), .rst_sync_n(rst_rx_n));

  // REGISTERS
  logic        select_prbs15, force_codes, drive, transmit_prbs, hold, start, clear_errors;
  logic [1:0]  host_pattern;
  logic [23:0] timeout;
  logic [21:0] forced_codes;
  logic [15:0] settle, error_count;
  logic [7:0]  check_words;
  logic [13:0] forced_vref;
  logic [3:0]  word_shift, align_shift;
  logic        align_found, align_load, align_enable;
  logic        ready, busy, abort, prbs_lock;
  logic [2:0]  failed_step, step;
  logic        clipped_even, clipped_odd;
  logic [1:0]  training_pattern;
  logic [6:0]  tx_code, rx_code, search_code, trained_even, trained_odd;
  logic [6:0]  tx_trip_plain, tx_trip_swapped, rx_trip_plain, rx_trip_swapped;
  logic [7:0]  loop_pi;
  logic        tx_acquire, rx_acquire, phase_acquire, phase_reacquire, vref_start;
  logic        tx_done, tx_pass, rx_done, rx_pass, phase_done, phase_pass, phase_polarity;
  logic        vref_done, vref_pass, vref_clipped, finish;

  nowdq_regs registers (
    .clk(clk_word), .rst_n(rst_word_n),
    .reg_addr, .reg_write, .reg_wdata, .reg_rdata,
    .half, .select_prbs15, .force_codes, .drive, .transmit_prbs, .pattern(host_pattern), .hold,
    .start, .clear_errors,
    .timeout, .settle, .check_words, .forced_codes, .forced_vref, .word_shift,
    .align_load, .align_shift,
    .ready, .busy, .failed_step, .step, .clipped_even, .clipped_odd,
    .prbs_lock, .error_count,
    .codes({pi, dcc_rx, dcc_tx}), .vref_codes({vref_odd, vref_even})
  );

  // WRITE PATH
  logic [15:0] prbs_word;

  nowdq_prbs_gen generator (
    .clk(clk_word), .rst_n(rst_word_n), .select_prbs15, .enable(transmit_prbs), .word(prbs_word)
  );

  nowdq_serialiser serialiser (
    .clk_word, .rst_word_n, .word(transmit_prbs ? prbs_word : wdata),
    .clk_tx, .rst_tx_n, .wd
  );

  // READ PATH
  logic [15:0] rx_word, read_word;
  logic        rx_word_valid, read_valid;

  nowdq_deserialiser deserialiser (
    .clk_rx, .rst_rx_n, .rd, .word(rx_word), .word_valid(rx_word_valid)
  );

  nowdq_read_fifo read_fifo (
    .clk_rx, .rst_rx_n, .write_data(rx_word), .write_enable(rx_word_valid),
    .clk_word, .rst_word_n, .read_data(read_word), .read_valid
  );

  nowdq_word_shift shifter (
    .clk(clk_word), .rst_n(rst_word_n), .word(read_word), .valid(read_valid), .shift(word_shift),
    .rdata, .rvalid
  );

  // CHECKERS
  // The even slicer's bits sit at the even positions of every read word, whatever the word
  // alignment, so each slicer is checked on its own 8-bit share.
  logic [7:0]  even_bits, odd_bits;
  logic [3:0]  even_errors, odd_errors;
  logic        even_valid, odd_valid, even_lock, odd_lock;
  logic [4:0]  read_errors;
  logic        read_errors_valid;

  for (genvar i = 0; i < 8; i++) begin : g_split
    assign even_bits[i] = read_word[2 * i];
    assign odd_bits[i] = read_word[2 * i + 1];
  end

  nowdq_prbs_check #(.WIDTH(8)) even_checker (
    .clk(clk_word), .rst_n(rst_word_n), .select_prbs15, .data(even_bits), .valid(read_valid),
    .errors(even_errors), .errors_valid(even_valid), .lock(even_lock)
  );

  nowdq_prbs_check #(.WIDTH(8)) odd_checker (
    .clk(clk_word), .rst_n(rst_word_n), .select_prbs15, .data(odd_bits), .valid(read_valid),
    .errors(odd_errors), .errors_valid(odd_valid), .lock(odd_lock)
  );

  nowdq_prbs_check #(.WIDTH(16)) read_checker (
    .clk(clk_word), .rst_n(rst_word_n), .select_prbs15, .data(rdata), .valid(rvalid),
    .errors(read_errors), .errors_valid(read_errors_valid), .lock(prbs_lock)
  );

  // Training clears the count as it sets ready.
  always_ff @(posedge clk_word or negedge rst_word_n) begin
    if (!rst_word_n)
      error_count <= '0;
    else if (clear_errors || finish)
      error_count <= '0;
    else if (read_errors_valid)
      error_count <= error_count + read_errors > 17'hffff ? 16'hffff : error_count + read_errors;
  end

  // SENSOR INPUTS
  logic q_tx, q_rx, q_phase;

  nowdq_sync #(.WIDTH(3)) sensor_sync (
    .clk(clk_word), .rst_n(rst_word_n), .d({q_dll, q_duty_rx, q_duty_tx}), .q({q_phase, q_rx, q_tx})
  );

  // IDLE GAPS
  // The phase loop reads at the start of a gap and the duty sensors from word clock 16 on,
  // so that a duty trial code never moves the clock under a detector read.
  logic [4:0] idle_count;
  logic       track, duty_gap;

  always_ff @(posedge clk_word or negedge rst_word_n) begin
    if (!rst_word_n)
      idle_count <= '0;
    else if (!idle)
      idle_count <= '0;
    else if (idle_count != 5'd31)
      idle_count <= idle_count + 1'b1;
  end

  assign duty_gap = idle && idle_count >= 5'd16;
  assign track = ready && !force_codes && !hold;

  // TRAINING LOOPS
  nowdq_duty_loop tx_duty (
    .clk(clk_word), .rst_n(rst_word_n), .acquire(tx_acquire), .abort, .track, .gap(duty_gap),
    .settle, .q(q_tx), .code(tx_code), .chop(chop_tx), .dclk(dclk_tx),
    .done(tx_done), .pass(tx_pass), .trip_plain(tx_trip_plain), .trip_swapped(tx_trip_swapped)
  );

  nowdq_duty_loop rx_duty (
    .clk(clk_word), .rst_n(rst_word_n), .acquire(rx_acquire), .abort, .track, .gap(duty_gap),
    .settle, .q(q_rx), .code(rx_code), .chop(chop_rx), .dclk(dclk_rx),
    .done(rx_done), .pass(rx_pass), .trip_plain(rx_trip_plain), .trip_swapped(rx_trip_swapped)
  );

  nowdq_phase_loop phase_loop (
    .clk(clk_word), .rst_n(rst_word_n), .acquire(phase_acquire), .reacquire(phase_reacquire), .abort,
    .track, .gap(idle), .q(q_phase), .code(loop_pi),
    .done(phase_done), .pass(phase_pass), .polarity(phase_polarity)
  );

  // The odd step reads the odd checker, every other time the even one.
  logic [3:0] search_errors;
  logic       search_valid;

  assign search_errors = step == STEP_VREF_ODD ? odd_errors : even_errors;
  assign search_valid = step == STEP_VREF_ODD ? odd_valid : even_valid;

  nowdq_vref_search vref_search (
    .clk(clk_word), .rst_n(rst_word_n), .start(vref_start), .abort, .check_words,
    .errors(search_errors), .errors_valid(search_valid),
    .code(search_code), .done(vref_done), .pass(vref_pass), .clipped(vref_clipped)
  );

  nowdq_align aligner (
    .clk(clk_word), .rst_n(rst_word_n), .enable(align_enable), .word(read_word), .valid(read_valid),
    .found(align_found), .shift(align_shift)
  );

  assign align_load = align_found && step == STEP_ALIGN;

  nowdq_sequencer sequencer (
    .clk(clk_word), .rst_n(rst_word_n), .start, .force_codes, .timeout,
    .duty_tx_done(tx_done), .duty_tx_pass(tx_pass),
    .duty_rx_done(rx_done), .duty_rx_pass(rx_pass),
    .phase_done, .phase_pass,
    .vref_done, .vref_pass, .vref_clipped, .vref_code(search_code),
    .align_found, .host_pattern,
    .step, .busy, .ready, .failed_step, .abort,
    .duty_tx_acquire(tx_acquire), .duty_rx_acquire(rx_acquire), .phase_acquire, .phase_reacquire,
    .vref_start, .align_enable, .pattern(training_pattern), .finish,
    .vref_even(trained_even), .vref_odd(trained_odd), .clipped_even, .clipped_odd
  );

  // OUTPUTS
  assign dcc_tx = force_codes ? forced_codes[6:0] : tx_code;
  assign dcc_rx = force_codes ? forced_codes[13:7] : rx_code;
  assign pi = force_codes ? forced_codes[21:14] : loop_pi;
  assign vref_even = force_codes ? forced_vref[6:0] : trained_even;
  assign vref_odd = force_codes ? forced_vref[13:7] : trained_odd;

  // start is high for the cycle before busy, so that oe never pulses as training begins.
  assign oe = drive && !busy && !start;
  assign odt_en = !oe;
  assign dram_pattern = busy || start ? training_pattern : host_pattern;

endmodule
