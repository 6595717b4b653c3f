cml_pmux input latch swing, clocked through cml_clkdrv, fed by CMOS drivers, loaded by cml2cmos
* cells: cml_bias cml_clkdrv cml_pmux cml2cmos cml2cmos_diff
.include header.spice
.include cells.spice

vdd vdd 0 {vdd}
xbias nbias vdd 0 cml_bias
xwire_bias nbias 0 cparasitic C=40f

* CML CLOCK
* A pulse behind the rppd load of cml_dcc stands in for that stage. clock_p crosses clock_n
* rising at whole nanoseconds.
vclock_p clock_source_p 0 pulse({vdd - 0.66} {vdd} 0.96n 80p 80p 420p 1n)
vclock_n clock_source_n 0 pulse({vdd} {vdd - 0.66} 0.96n 80p 80p 420p 1n)
xsource_p clock_source_p clock_p 0 rppd w=1u l=4.35u m=1 b=0
xsource_n clock_source_n clock_n 0 rppd w=1u l=4.35u m=1 b=0
xwire1 clock_p 0 cparasitic C=4f
xwire2 clock_n 0 cparasitic C=4f
xdriver clock_p clock_n ck_p ck_n nbias vdd 0 cml_clkdrv
xwire3 ck_p 0 cparasitic C=16f
xwire4 ck_n 0 cparasitic C=16f
xconvert_clock ck_p ck_n clock clock_b vdd 0 cml2cmos_diff
xwire5 clock 0 cparasitic C=4f
xwire6 clock_b 0 cparasitic C=4f

* DATA
* Inverters of the mux2_latch output size drive d_even and d_odd. The streams change 0.3 ns
* after a rising crossing of the source clock, while the first latches hold.
vdata_even data_source_even 0 pwl(0 0 6.3n 0 6.36n {vdd} 7.3n {vdd} 7.36n 0 8.3n 0 8.36n {vdd} 10.3n {vdd} 10.36n 0 12.3n 0 12.36n {vdd})
vdata_odd data_source_odd 0 pwl(0 {vdd} 6.3n {vdd} 6.36n 0 8.3n 0 8.36n {vdd} 9.3n {vdd} 9.36n 0 10.3n 0 10.36n {vdd} 11.3n {vdd} 11.36n 0)
xseries_even data_source_even data_gate_even 0 rppd w=1u l=2u m=1 b=0
xseries_odd data_source_odd data_gate_odd 0 rppd w=1u l=2u m=1 b=0
xdrive_even_n d_even data_gate_even 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xdrive_even_p d_even data_gate_even vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
xdrive_odd_n d_odd data_gate_odd 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xdrive_odd_p d_odd data_gate_odd vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
xwire7 d_even 0 cparasitic C=6f
xwire8 d_odd 0 cparasitic C=6f

* MULTIPLEXER AND CONVERTER
xpmux d_even d_odd ck_p ck_n out_p out_n nbias vdd 0 cml_pmux
xwire9 out_p 0 cparasitic C=4f
xwire10 out_n 0 cparasitic C=4f
xconvert out_p out_n data vdd 0 cml2cmos
xload_n data_b data 0 0 sg13_lv_nmos w=2.5u l=0.13u ng=1 m=1
xload_p data_b data vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1 m=1
xwire11 data 0 cparasitic C=5f

.control
tran 2p 14.5n

* SETTLED SWING
* Each latch is read 0.35 ns into its hold phase, timed from the clock crossing at the
* multiplexer's own pins, for every bit from 8 ns on. The even and odd_early latches hold after
* a rising crossing of ck_p - ck_n, the odd latch after a falling one.
let clock_diff = v(ck_p) - v(ck_n)
let even_diff = v(xpmux.even_p) - v(xpmux.even_n)
let odd_early_diff = v(xpmux.odd_early_p) - v(xpmux.odd_early_n)
let odd_diff = v(xpmux.odd_p) - v(xpmux.odd_n)
let even_swing = 10
let odd_early_swing = 10
let odd_swing = 10
let bit = 8
while bit <= 13
  let start = bit * 1e-9
  meas tran rising when clock_diff=0 rise=1 td=$&start
  let hold_time = rising + 0.35e-9
  meas tran even_level find even_diff at=$&hold_time
  meas tran odd_early_level find odd_early_diff at=$&hold_time
  let start = (bit + 0.5) * 1e-9
  meas tran falling when clock_diff=0 fall=1 td=$&start
  let hold_time = falling + 0.35e-9
  meas tran odd_level find odd_diff at=$&hold_time
  let even_swing = min(even_swing, abs(even_level))
  let odd_early_swing = min(odd_early_swing, abs(odd_early_level))
  let odd_swing = min(odd_swing, abs(odd_level))
  let bit = bit + 1
end
let clock_delay_ps = (rising - 13e-9) * 1e12
echo "clock_delay_ps = $&clock_delay_ps"
let latch_swing_mv = 1000 * min(min(even_swing, odd_early_swing), odd_swing)
let even_swing_mv = 1000 * even_swing
let odd_early_swing_mv = 1000 * odd_early_swing
let odd_swing_mv = 1000 * odd_swing
echo "even_swing_mv = $&even_swing_mv"
echo "odd_early_swing_mv = $&odd_early_swing_mv"
echo "odd_swing_mv = $&odd_swing_mv"
echo "latch_swing_mv = $&latch_swing_mv"

* BIAS AND CLOCK
meas tran nbias_early find v(nbias) at=6n
meas tran nbias_late find v(nbias) at=14.5n
meas tran clock_high max clock_diff from=8n to=14n
meas tran clock_low min clock_diff from=8n to=14n
let clock_mvppd = 1000 * (clock_high - clock_low)
echo "clock_mvppd = $&clock_mvppd"
.endc
.end
