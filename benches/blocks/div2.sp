div2 at 1 GHz and 1.2 GHz with its tree load, and asynchronous reset
* cells: div2 mux2_latch
.include header.spice
.include cells.spice

vdd vdd 0 {vdd}

* CLOCKS
vfast fast_source 0 pulse(0 {vdd} 0.975n 50p 50p 450p 1n)
vfast_b fast_b_source 0 pulse({vdd} 0 0.975n 50p 50p 450p 1n)
rfast fast_source fast 200
rfast_b fast_b_source fast_b 200
vfaster faster_source 0 pulse(0 {vdd} 0.808n 50p 50p 367p 833p)
vfaster_b faster_b_source 0 pulse({vdd} 0 0.808n 50p 50p 367p 833p)
rfaster faster_source faster 200
rfaster_b faster_b_source faster_b 200

* RESET
* released at 2.3 ns, asserted again from 20.3 ns to 22.3 ns
vreset rst_n 0 pwl(0 0 2.25n 0 2.3n {vdd} 20.25n {vdd} 20.3n 0 22.25n 0 22.3n {vdd})

* DIVIDERS
* each drives two mux2_latch clocks, the next div2 and 40 um of wire
xdivide fast fast_b rst_n half half_b vdd 0 stage
xdivide_fast faster faster_b rst_n faster_half faster_half_b vdd 0 stage
.subckt stage clk clk_b rst_n q q_b vdd vss
xdiv clk clk_b rst_n q q_b vdd vss div2
xmux1 vss vdd q q_b out1 vdd vss mux2_latch
xmux2 vdd vss q q_b out2 vdd vss mux2_latch
xnext q q_b rst_n next next_b vdd vss div2
xwire1 q vss cparasitic C=8f
xwire2 q_b vss cparasitic C=8f
.ends

.control
tran 1p 26n

* DIVISION
* q period over eight periods against twice the input period
meas tran half_start when v(half)=0.6 rise=3
meas tran half_stop when v(half)=0.6 rise=7
let half_period_ns = (half_stop - half_start) / 4 * 1e9
echo "q_period_at_1ghz_ns = $&half_period_ns"
meas tran faster_start when v(faster_half)=0.6 rise=3
meas tran faster_stop when v(faster_half)=0.6 rise=7
let faster_period_ns = (faster_stop - faster_start) / 4 * 1e9
echo "q_period_at_1200mhz_ns = $&faster_period_ns"
meas tran faster_high trig v(faster_half) val=0.6 rise=4 targ v(faster_half) val=0.6 fall=4
let faster_duty = faster_high * 1e9 / faster_period_ns
echo "q_duty_at_1200mhz = $&faster_duty"

* DELAY AND COMPLEMENT SKEW
meas tran clock_edge when v(fast)=0.6 rise=5
meas tran q_edge when v(half)=0.6 cross=3
meas tran q_b_edge when v(half_b)=0.6 cross=3
let clock_to_q_ps = (q_edge - 5e-9) * 1e12
let q_b_skew_ps = (q_b_edge - q_edge) * 1e12
echo "clock_to_q_ps = $&clock_to_q_ps"
echo "q_b_after_q_ps = $&q_b_skew_ps"

* RESET
meas tran reset_high max v(half) from=20.6n to=22.3n
meas tran reset_fast_high max v(faster_half) from=20.6n to=22.3n
meas tran reset_b_low min v(half_b) from=20.6n to=22.3n
echo "q_max_in_reset_v = $&reset_high"
echo "q_b_min_in_reset_v = $&reset_b_low"
meas tran first_rise when v(half)=0.6 rise=1 td=22.3n
let first_rise_ns = first_rise * 1e9
echo "first_q_rise_after_release_ns = $&first_rise_ns"
.endc
.end
