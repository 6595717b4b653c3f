clkdrv skew and edges at the slicer clocks
* cells: cml2cmos_diff clkdrv strongarm retime_lat div2 edge_latch replica
.include header.spice
.include cells.spice

vdd vdd 0 {vdd}
vss vss 0 0

* SOURCE
* cml2cmos_diff on a 1 GHz CML clock from a four unit driver (300 ohm), 0.6 V below vdd
vclock_p clock_source_p 0 pulse(0.6 {vdd} 200p 60p 60p 440p 1n)
vclock_n clock_source_n 0 pulse({vdd} 0.6 200p 60p 60p 440p 1n)
rclock_p clock_source_p clock_p 300
rclock_n clock_source_n clock_n 300
xw_clock_p clock_p 0 cparasitic C=4f
xw_clock_n clock_n 0 cparasitic C=4f
xcvt clock_p clock_n cko cko_b vdd vss cml2cmos_diff
xw_cko cko 0 cparasitic C=6f
xw_cko_b cko_b 0 cparasitic C=6f

* clkdrv inverts, so sclk takes the converter's out_b
xdut cko_b cko sclk sclk_b vdd vss clkdrv

* LOADS
* As the read path places them: a slicer, the first divider and the spacing sensor's latch on
* each clock, the replica on sclk and the retiming latch on sclk_b.
vload_p load_p 0 {0.7*vdd + 0.02}
vload_n load_n 0 {0.7*vdd}
xeven load_p load_n sclk even even_b vdd vss strongarm
xodd load_p load_n sclk_b odd odd_b vdd vss strongarm
xretime even sclk_b retimed vdd vss retime_lat
xdiv sclk sclk_b vdd ck_rx500 ck_rx500_b vdd vss div2
xspace sclk sclk_b sp sp_b vdd vss edge_latch
xrep sclk rep vdd vss replica
xdetector load_p load_n rep q_dll q_dll_b vdd vss strongarm
xw_sclk sclk 0 cparasitic C=16f
xw_sclk_b sclk_b 0 cparasitic C=16f
xw_rep rep 0 cparasitic C=16f
xw_sp sp 0 cparasitic C=4f
xw_sp_b sp_b 0 cparasitic C=4f
xw_rx500 ck_rx500 0 cparasitic C=8f
xw_rx500_b ck_rx500_b 0 cparasitic C=8f
* latch reset and pulse gates idle, as in the read clock
.ic v(xspace.q_set)=0 v(xspace.q_reset)={vdd} v(xspace.set_b)={vdd} v(xspace.reset_b)={vdd}

.control
tran 0.5p 5n
let vmid = mean(v(vdd))/2
let vlow = 0.2*mean(v(vdd))
let vhigh = 0.8*mean(v(vdd))
meas tran skew_fall_rise trig v(sclk) val=$&vmid fall=3 targ v(sclk_b) val=$&vmid rise=3
meas tran skew_rise_fall trig v(sclk) val=$&vmid rise=4 targ v(sclk_b) val=$&vmid fall=4
meas tran delay_in_sclk trig v(cko_b) val=$&vmid fall=4 targ v(sclk) val=$&vmid rise=4
meas tran delay_in_sclk_b trig v(cko) val=$&vmid fall=4 targ v(sclk_b) val=$&vmid rise=4
meas tran spacing trig v(sclk) val=$&vmid rise=4 targ v(sclk_b) val=$&vmid rise=4
meas tran sclk_rise_time trig v(sclk) val=$&vlow rise=4 targ v(sclk) val=$&vhigh rise=4
meas tran sclk_fall_time trig v(sclk) val=$&vhigh fall=4 targ v(sclk) val=$&vlow fall=4
meas tran sclk_b_rise_time trig v(sclk_b) val=$&vlow rise=4 targ v(sclk_b) val=$&vhigh rise=4
meas tran sclk_b_fall_time trig v(sclk_b) val=$&vhigh fall=4 targ v(sclk_b) val=$&vlow fall=4
meas tran sclk_high trig v(sclk) val=$&vmid rise=4 targ v(sclk) val=$&vmid fall=4
meas tran sclk_b_high trig v(sclk_b) val=$&vmid rise=4 targ v(sclk_b) val=$&vmid fall=5
let spacing_error_ps = (spacing - 0.5n)*1e12
let duty_sclk = sclk_high/1n
let duty_sclk_b = sclk_b_high/1n
echo "spacing_error_ps = $&spacing_error_ps"
echo "duty_sclk = $&duty_sclk"
echo "duty_sclk_b = $&duty_sclk_b"
.endc
.end
