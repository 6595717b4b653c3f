replica delay from sclk to the phase detector clock
* cells: replica clkdrv
.include header.spice
.include cells.spice

* LOADS
* StrongARM clock input as tail and precharge gates, about 15 fF
.subckt slicer_clock clk vdd vss
XMN vss clk vss vss sg13_lv_nmos w=5u l=0.13u ng=1 m=1
XMP vdd clk vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1 m=1
.ends
.subckt latch_clock clk vdd vss
XMN vss clk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMP vdd clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
.ends

vdd vdd 0 {vdd}
vss vss 0 0

* SOURCE
* sclk from clkdrv behind the delay line's output stage
vclock clock 0 pulse(0 {vdd} 200p 40p 40p 460p 1n)
XMP1 line clock vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMN1 line clock vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMP2 drive line vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 m=1
XMN2 drive line vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
xdrv drive sclk sclk_b vdd vss clkdrv
xeven sclk vdd vss slicer_clock
xdiv sclk vdd vss latch_clock
xwire_sclk sclk vss cparasitic C=10f
xodd sclk_b vdd vss slicer_clock
xretime1 sclk_b vdd vss latch_clock
xretime2 sclk_b vdd vss latch_clock
xdiv_b sclk_b vdd vss latch_clock
xwire_sclk_b sclk_b vss cparasitic C=10f

xdut sclk out vdd vss replica
* phase detector clock and wire
xdetector out vdd vss slicer_clock
xwire_out out vss cparasitic C=10f

.control
tran 1p 5n
meas tran rise_delay trig v(sclk) val=0.6 rise=4 targ v(out) val=0.6 rise=4
meas tran fall_delay trig v(sclk) val=0.6 fall=4 targ v(out) val=0.6 fall=4
meas tran out_rise_time trig v(out) val=0.12 rise=4 targ v(out) val=1.08 rise=4
meas tran out_fall_time trig v(out) val=1.08 fall=4 targ v(out) val=0.12 fall=4
meas tran out_high trig v(out) val=0.6 rise=4 targ v(out) val=0.6 fall=4
meas tran sclk_high trig v(sclk) val=0.6 rise=4 targ v(sclk) val=0.6 fall=4
let replica_delay = (rise_delay + fall_delay)/2
let duty_out = out_high/1n
let duty_sclk = sclk_high/1n
echo "replica_delay = $&replica_delay"
echo "duty_sclk = $&duty_sclk"
echo "duty_out = $&duty_out"
.endc
.end
