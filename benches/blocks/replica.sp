replica delay from sclk to the phase detector clock
* cells: cml2cmos_diff clkdrv replica strongarm retime_lat div2 edge_latch
.include header.spice
.include cells.spice

vdd vdd 0 {vdd}
vss vss 0 0

* SOURCE
* sclk from clkdrv and cml2cmos_diff on a 1 GHz CML clock from a four unit driver (300 ohm)
vclock_p clock_source_p 0 pulse(0.6 {vdd} 200p 60p 60p 440p 1n)
vclock_n clock_source_n 0 pulse({vdd} 0.6 200p 60p 60p 440p 1n)
rclock_p clock_source_p clock_p 300
rclock_n clock_source_n clock_n 300
xw_clock_p clock_p 0 cparasitic C=4f
xw_clock_n clock_n 0 cparasitic C=4f
xcvt clock_p clock_n cko cko_b vdd vss cml2cmos_diff
xdrv cko_b cko sclk sclk_b vdd vss clkdrv
xw_cko cko 0 cparasitic C=6f
xw_cko_b cko_b 0 cparasitic C=6f

* SCLK LOADS
vload_p load_p 0 {0.7*vdd + 0.02}
vload_n load_n 0 {0.7*vdd}
xeven load_p load_n sclk even even_b vdd vss strongarm
xodd load_p load_n sclk_b odd odd_b vdd vss strongarm
xretime even sclk_b retimed vdd vss retime_lat
xdiv sclk sclk_b vdd ck_rx500 ck_rx500_b vdd vss div2
xspace sclk sclk_b sp sp_b vdd vss edge_latch
xw_sclk sclk 0 cparasitic C=16f
xw_sclk_b sclk_b 0 cparasitic C=16f
xw_sp sp 0 cparasitic C=4f
xw_sp_b sp_b 0 cparasitic C=4f
xw_rx500 ck_rx500 0 cparasitic C=8f
xw_rx500_b ck_rx500_b 0 cparasitic C=8f
.ic v(xspace.q_set)=0 v(xspace.q_reset)={vdd} v(xspace.set_b)={vdd} v(xspace.reset_b)={vdd}

* REPLICA
* Its output clocks the phase detector over a wire routed like sclk's.
xdut sclk out vdd vss replica
xdetector load_p load_n out q_dll q_dll_b vdd vss strongarm
xw_out out 0 cparasitic C=16f

.control
tran 1p 5n
let vmid = mean(v(vdd))/2
let vlow = 0.2*mean(v(vdd))
let vhigh = 0.8*mean(v(vdd))
meas tran rise_delay trig v(sclk) val=$&vmid rise=4 targ v(out) val=$&vmid rise=4
meas tran fall_delay trig v(sclk) val=$&vmid fall=4 targ v(out) val=$&vmid fall=4
meas tran out_rise_time trig v(out) val=$&vlow rise=4 targ v(out) val=$&vhigh rise=4
meas tran sclk_rise_time trig v(sclk) val=$&vlow rise=4 targ v(sclk) val=$&vhigh rise=4
meas tran out_fall_time trig v(out) val=$&vhigh fall=4 targ v(out) val=$&vlow fall=4
meas tran out_high trig v(out) val=$&vmid rise=4 targ v(out) val=$&vmid fall=4
meas tran sclk_high trig v(sclk) val=$&vmid rise=4 targ v(sclk) val=$&vmid fall=4
* The detector clocks on the rising edge, so the replica's delay is the rising one.
let replica_delay = rise_delay
let edge_ratio = out_rise_time/sclk_rise_time
let duty_out = out_high/1n
let duty_sclk = sclk_high/1n
echo "replica_delay = $&replica_delay"
echo "edge_ratio = $&edge_ratio"
echo "duty_sclk = $&duty_sclk"
echo "duty_out = $&duty_out"
.endc
.end
