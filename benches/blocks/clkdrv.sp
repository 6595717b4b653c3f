clkdrv skew and edges at the slicer clocks
* cells: clkdrv
.include header.spice
.include cells.spice

* LOADS
* StrongARM clock input as tail and precharge gates, about 15 fF
.subckt slicer_clock clk vdd vss
XMN vss clk vss vss sg13_lv_nmos w=5u l=0.13u ng=1 m=1
XMP vdd clk vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1 m=1
.ends
* one clocked inverter pair, about 1.5 fF
.subckt latch_clock clk vdd vss
XMN vss clk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMP vdd clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
.ends

vdd vdd 0 {vdd}
vss vss 0 0

* SOURCE
* the delay line's output inverter behind a unit inverter
vclock clock 0 pulse(0 {vdd} 200p 40p 40p 460p 1n)
XMP1 line clock vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMN1 line clock vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMP2 in line vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMN2 in line vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1

xdut in sclk sclk_b vdd vss clkdrv

* even slicer, div2 clk, wire
xeven sclk vdd vss slicer_clock
xdiv sclk vdd vss latch_clock
xdiv2 sclk vdd vss latch_clock
xwire sclk vss cparasitic C=10f
* odd slicer, two retime latches, div2 clk_b, wire
xodd sclk_b vdd vss slicer_clock
xretime1 sclk_b vdd vss latch_clock
xretime2 sclk_b vdd vss latch_clock
xdiv_b sclk_b vdd vss latch_clock
xdiv_b2 sclk_b vdd vss latch_clock
xwire_b sclk_b vss cparasitic C=10f

.control
tran 0.5p 5n
meas tran skew_fall_rise trig v(sclk) val=0.6 fall=3 targ v(sclk_b) val=0.6 rise=3
meas tran skew_rise_fall trig v(sclk) val=0.6 rise=4 targ v(sclk_b) val=0.6 fall=4
meas tran delay_in_sclk trig v(in) val=0.6 rise=4 targ v(sclk) val=0.6 rise=4
meas tran delay_in_sclk_b trig v(in) val=0.6 rise=4 targ v(sclk_b) val=0.6 fall=4
meas tran sclk_rise_time trig v(sclk) val=0.12 rise=4 targ v(sclk) val=1.08 rise=4
meas tran sclk_fall_time trig v(sclk) val=1.08 fall=4 targ v(sclk) val=0.12 fall=4
meas tran sclk_b_rise_time trig v(sclk_b) val=0.12 rise=4 targ v(sclk_b) val=1.08 rise=4
meas tran sclk_b_fall_time trig v(sclk_b) val=1.08 fall=4 targ v(sclk_b) val=0.12 fall=4
meas tran in_high trig v(in) val=0.6 rise=4 targ v(in) val=0.6 fall=4
meas tran sclk_high trig v(sclk) val=0.6 rise=4 targ v(sclk) val=0.6 fall=4
meas tran sclk_b_high trig v(sclk_b) val=0.6 rise=4 targ v(sclk_b) val=0.6 fall=5
let duty_in = in_high/1n
let duty_sclk = sclk_high/1n
let duty_sclk_b = sclk_b_high/1n
echo "duty_in = $&duty_in"
echo "duty_sclk = $&duty_sclk"
echo "duty_sclk_b = $&duty_sclk_b"
.endc
.end
