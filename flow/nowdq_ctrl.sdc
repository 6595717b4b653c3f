# Full mode (2 Gb/s). Half mode halves every clock, so it is not timed apart.
current_design nowdq_ctrl

# CLOCKS
# ck125, ck250 and ck_rx250 from the slice's div2 stages
create_clock -name clk_word -period 8.0 [get_ports clk_word]
create_clock -name clk_tx -period 4.0 [get_ports clk_tx]
create_clock -name clk_rx -period 4.0 [get_ports clk_rx]

# ck125 is one div2 after ck250, so the word clock's edges lag the transmit clock's by the
# divider's clock-to-q (benches/blocks/div2.sp, clock_to_q_ps: 144 ps at fast, 268 ps at slow).
# The timing read-back loads one Liberty corner and names it in NOWDQ_CORNER; the flow, with
# both loaded, takes the range.
set word_lag [dict create fast 0.14 slow 0.27]
if {[info exists ::env(NOWDQ_CORNER)]} {
  set_clock_latency -source [dict get $word_lag $::env(NOWDQ_CORNER)] [get_clocks clk_word]
} else {
  set_clock_latency -source -min [dict get $word_lag fast] [get_clocks clk_word]
  set_clock_latency -source -max [dict get $word_lag slow] [get_clocks clk_word]
}

# Supply steps move the slice's CMOS clock edges; the receive clock's share is the largest
# 5 % step of pad to sclk at slow, 57 ps, on the characterisation's records
set_clock_uncertainty -setup 0.06 [get_clocks {clk_word clk_tx clk_rx}]
set_clock_uncertainty -hold 0.03 [get_clocks {clk_word clk_tx clk_rx}]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVE AND LOAD
# The slice's CMOS outputs and the host's flops drive like a kit buffer of strength 4; each
# output sees one kit gate or flop pin and about 50 um of wire.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# TRANSMIT WORDS
# wd is launched on the falling edge of clk_tx and taken on the next rising edge by the
# slice's input flip-flops (sg13g2_dfrbp_1 on ck250) ahead of the 8:2 latch tree. Their set-up
# is at most 0.39 ns and their hold at most 0.09 ns at the slow Liberty corner for D slews up to
# 0.5 ns.
set_output_delay -clock clk_tx -max 0.39 [get_ports {wd[*]}]
set_output_delay -clock clk_tx -min -0.09 [get_ports {wd[*]}]

# The serialiser takes a word at the second falling clk_tx edge after the word clock edge
# (rtl/nowdq_serialiser.sv), so its word register has 6 ns to reach wd and the upper half.
set_multicycle_path 2 -setup -from [get_cells {serialiser.word_held*}] -to [get_clocks clk_tx]
set_multicycle_path 1 -hold -from [get_cells {serialiser.word_held*}] -to [get_clocks clk_tx]

# READ WORDS
# Each demux2 of the last 1:2 stage updates after the falling edge of ck_rx250
# (benches/blocks/read_word_timing.sp: rd_clock_to_q_min_ps and rd_clock_to_q_max_ps,
# 182 to 229 ps at slow and 87 to 110 ps at fast).
set rd_delay [dict create fast {0.086 0.110} slow {0.182 0.229}]
if {[info exists ::env(NOWDQ_CORNER)]} {
  lassign [dict get $rd_delay $::env(NOWDQ_CORNER)] rd_min rd_max
} else {
  set rd_min [lindex [dict get $rd_delay fast] 0]
  set rd_max [lindex [dict get $rd_delay slow] 1]
}
set_input_delay -clock clk_rx -clock_fall -max $rd_max [get_ports {rd[*]}]
set_input_delay -clock clk_rx -clock_fall -min $rd_min [get_ports {rd[*]}]

# READ FIFO
# Gray pointers and the FIFO's words cross between clk_rx and clk_word, with no hold check.
# A pointer is bound to one receive clock period, so that its bits reach the synchroniser
# within a period of each other. A word is read two word clocks after its write at the
# earliest, once its pointer has passed the synchroniser, so the words are bound to one word
# clock period.
set_max_delay 4.0 -ignore_clock_latency -from [get_clocks clk_rx] -to [get_clocks clk_word]
set_max_delay 4.0 -ignore_clock_latency -from [get_clocks clk_word] -to [get_clocks clk_rx]
set_max_delay 8.0 -ignore_clock_latency -from [get_cells {read_fifo.memory*}] -to [get_clocks clk_word]
set_false_path -hold -from [get_clocks clk_rx] -to [get_clocks clk_word]
set_false_path -hold -from [get_clocks clk_word] -to [get_clocks clk_rx]

# SENSOR DECISIONS
# q_duty_tx, q_duty_rx and q_dll change at any time and enter two-flop synchronisers on
# clk_word. The bound keeps the first stage's input path short.
set sensor_decisions [get_ports {q_duty_tx q_duty_rx q_dll}]
set_input_delay -clock clk_word 0.0 $sensor_decisions
set_max_delay 2.0 -from $sensor_decisions
set_false_path -hold -from $sensor_decisions

# RESET
# rst_n only asserts the three reset synchronisers, whose release is timed on each clock.
set_false_path -from [get_ports rst_n]

# CODES AND CONTROLS TO THE SLICE
# The DACs, the interpolator and the sensor switches are read no sooner than SETTLE word
# clocks after a change. Half a word clock is left for the slice's wiring and decoders.
set slice_controls [get_ports {oe odt_en half dcc_tx[*] chop_tx dclk_tx dcc_rx[*] chop_rx dclk_rx
  pi[*] vref_even[*] vref_odd[*] dram_pattern[*]}]
set_output_delay -clock clk_word -max 4.0 $slice_controls
set_output_delay -clock clk_word -min 0.0 $slice_controls

# HOST
# The host's flops have 30 % of the word clock on each side.
set host_inputs [get_ports {wdata[*] idle reg_addr[*] reg_write reg_wdata[*]}]
set host_outputs [get_ports {rdata[*] rvalid reg_rdata[*]}]
set_input_delay -clock clk_word -max 2.4 $host_inputs
set_input_delay -clock clk_word -min 0.0 $host_inputs
set_output_delay -clock clk_word -max 2.4 $host_outputs
set_output_delay -clock clk_word -min 0.0 $host_outputs
