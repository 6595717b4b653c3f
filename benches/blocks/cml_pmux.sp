cml_pmux fed by the mux2_latch tree, clocked by a 1 GHz CML clock, loaded by cml2cmos
* cells: cml_bias cml_pmux cml2cmos cml2cmos_diff div2 mux2_latch
.include header.spice
.include cells.spice
.include stdcells.spice

vdd vdd 0 {vdd}
xbias nbias vdd 0 cml_bias
xwire_bias nbias 0 cparasitic C=40f

* CML CLOCK
* 0.6 V single-ended, rising crossings at whole nanoseconds, four unit driver impedance
vclock_p clock_source_p 0 pulse(0.6 {vdd} 0.96n 80p 80p 420p 1n)
vclock_n clock_source_n 0 pulse({vdd} 0.6 0.96n 80p 80p 420p 1n)
rclock_p clock_source_p ck_p 300
rclock_n clock_source_n ck_n 300
xwire1 ck_p 0 cparasitic C=20f
xwire2 ck_n 0 cparasitic C=20f

* CMOS CLOCKS
* reset ends between clock edges so that clock500 first rises 3.3 ns in
vreset rst_n 0 pwl(0 0 2.25n 0 2.3n {vdd})
xconvert ck_p ck_n clock clock_b vdd 0 cml2cmos_diff
xdivide500 clock clock_b rst_n clock500 clock500_b vdd 0 div2
xdivide250 clock500 clock500_b rst_n clock250 clock250_b vdd 0 div2
xwire3 clock500 0 cparasitic C=20f
xwire4 clock500_b 0 cparasitic C=20f
xwire5 clock250 0 cparasitic C=30f
xwire6 clock250_b 0 cparasitic C=30f

* WORDS
* Kit flip-flops on clock250 launch each word, as in the slice, so that the launch follows the
* divider delay at every corner. The sources change between clock250 edges, words 4 and 5 are 1010.
vwd0 wd0_source 0 pwl(0 0 1.62n 0 1.70n {vdd} 5.62n {vdd} 5.70n 0 9.62n 0 9.70n {vdd} 13.62n {vdd} 13.70n 0 17.62n 0 17.70n {vdd} 21.62n {vdd} 21.70n {vdd})
rwd0 wd0_source wd0_d 500
xflop0 wd0 wd0_b clock250 wd0_d vdd vdd 0 sg13g2_dfrbp_1
vwd1 wd1_source 0 pwl(0 0 1.62n 0 1.70n 0 5.62n 0 5.70n {vdd} 9.62n {vdd} 9.70n {vdd} 13.62n {vdd} 13.70n 0 17.62n 0 17.70n 0 21.62n 0 21.70n 0)
rwd1 wd1_source wd1_d 500
xflop1 wd1 wd1_b clock250 wd1_d vdd vdd 0 sg13g2_dfrbp_1
vwd2 wd2_source 0 pwl(0 0 1.62n 0 1.70n {vdd} 5.62n {vdd} 5.70n {vdd} 9.62n {vdd} 9.70n 0 13.62n 0 13.70n {vdd} 17.62n {vdd} 17.70n {vdd} 21.62n {vdd} 21.70n {vdd})
rwd2 wd2_source wd2_d 500
xflop2 wd2 wd2_b clock250 wd2_d vdd vdd 0 sg13g2_dfrbp_1
vwd3 wd3_source 0 pwl(0 0 1.62n 0 1.70n {vdd} 5.62n {vdd} 5.70n 0 9.62n 0 9.70n 0 13.62n 0 13.70n 0 17.62n 0 17.70n 0 21.62n 0 21.70n 0)
rwd3 wd3_source wd3_d 500
xflop3 wd3 wd3_b clock250 wd3_d vdd vdd 0 sg13g2_dfrbp_1
vwd4 wd4_source 0 pwl(0 0 1.62n 0 1.70n 0 5.62n 0 5.70n {vdd} 9.62n {vdd} 9.70n 0 13.62n 0 13.70n {vdd} 17.62n {vdd} 17.70n {vdd} 21.62n {vdd} 21.70n {vdd})
rwd4 wd4_source wd4_d 500
xflop4 wd4 wd4_b clock250 wd4_d vdd vdd 0 sg13g2_dfrbp_1
vwd5 wd5_source 0 pwl(0 0 1.62n 0 1.70n 0 5.62n 0 5.70n 0 9.62n 0 9.70n {vdd} 13.62n {vdd} 13.70n {vdd} 17.62n {vdd} 17.70n 0 21.62n 0 21.70n 0)
rwd5 wd5_source wd5_d 500
xflop5 wd5 wd5_b clock250 wd5_d vdd vdd 0 sg13g2_dfrbp_1
vwd6 wd6_source 0 pwl(0 0 1.62n 0 1.70n {vdd} 5.62n {vdd} 5.70n 0 9.62n 0 9.70n {vdd} 13.62n {vdd} 13.70n {vdd} 17.62n {vdd} 17.70n {vdd} 21.62n {vdd} 21.70n {vdd})
rwd6 wd6_source wd6_d 500
xflop6 wd6 wd6_b clock250 wd6_d vdd vdd 0 sg13g2_dfrbp_1
vwd7 wd7_source 0 pwl(0 0 1.62n 0 1.70n 0 5.62n 0 5.70n {vdd} 9.62n {vdd} 9.70n 0 13.62n 0 13.70n {vdd} 17.62n {vdd} 17.70n 0 21.62n 0 21.70n 0)
rwd7 wd7_source wd7_d 500
xflop7 wd7 wd7_b clock250 wd7_d vdd vdd 0 sg13g2_dfrbp_1

* SERIALISER TREE
xmux_a wd0 wd4 clock250 clock250_b stream_a vdd 0 mux2_latch
xmux_b wd2 wd6 clock250 clock250_b stream_b vdd 0 mux2_latch
xmux_c wd1 wd5 clock250 clock250_b stream_c vdd 0 mux2_latch
xmux_d wd3 wd7 clock250 clock250_b stream_d vdd 0 mux2_latch
xwire7 stream_a 0 cparasitic C=6f
xwire8 stream_b 0 cparasitic C=6f
xwire9 stream_c 0 cparasitic C=6f
xwire10 stream_d 0 cparasitic C=6f
xmux_even stream_a stream_b clock500 clock500_b d_even vdd 0 mux2_latch
xmux_odd stream_c stream_d clock500 clock500_b d_odd vdd 0 mux2_latch
xwire11 d_even 0 cparasitic C=10f
xwire12 d_odd 0 cparasitic C=10f

* MULTIPLEXER AND CONVERTER
xpmux d_even d_odd ck_p ck_n out_p out_n nbias vdd 0 cml_pmux
xwire13 out_p 0 cparasitic C=6f
xwire14 out_n 0 cparasitic C=6f
xconvert_out out_p out_n data vdd 0 cml2cmos
xload_n data_b data 0 0 sg13_lv_nmos w=2.5u l=0.13u ng=1 m=1
xload_p data_b data vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1 m=1
xwire15 data 0 cparasitic C=5f

.control
tran 1p 34n
let out = v(out_p) - v(out_n)
let clock_diff = v(ck_p) - v(ck_n)

* SWING
* settled differential levels while each latch holds, before its next input change
let even_diff = v(xpmux.even_p) - v(xpmux.even_n)
let odd_diff = v(xpmux.odd_p) - v(xpmux.odd_n)
let odd_early_diff = v(xpmux.odd_early_p) - v(xpmux.odd_early_n)
meas tran even_level find even_diff at=13.35n
meas tran odd_level find odd_diff at=12.85n
meas tran odd_early_level find odd_early_diff at=13.35n
meas tran out_level find out at=12.35n
let even_latch_swing = abs(even_level)
let odd_latch_swing = abs(odd_level)
let odd_early_latch_swing = abs(odd_early_level)
let latch_swing_mv = 1000 * min(min(even_latch_swing, odd_latch_swing), odd_early_latch_swing)
let out_swing = abs(out_level)
echo "even_latch_swing_v = $&even_latch_swing"
echo "odd_latch_swing_v = $&odd_latch_swing"
echo "odd_early_latch_swing_v = $&odd_early_latch_swing"
echo "latch_swing_mv = $&latch_swing_mv"
echo "out_swing_single_v = $&out_swing"

* INPUT TIMING
* the streams change after the sampling edge at k ns, so that delay is the hold margin
meas tran even_edge when v(d_even)=0.6 cross=9
meas tran odd_edge when v(d_odd)=0.6 cross=9
let hold_even_ps = (even_edge - floor(even_edge * 1e9) * 1e-9) * 1e12
let hold_odd_ps = (odd_edge - floor(odd_edge * 1e9) * 1e-9) * 1e12
let setup_even_ps = 1000 - hold_even_ps
let setup_odd_ps = 1000 - hold_odd_ps
echo "input_hold_even_ps = $&hold_even_ps"
echo "input_hold_odd_ps = $&hold_odd_ps"
echo "input_setup_even_ps = $&setup_even_ps"
echo "input_setup_odd_ps = $&setup_odd_ps"

* BIT CHECK AT THE CONVERTER OUTPUT
* Word n bit b leaves the multiplexer in the UI from 10 + 4n + b/2 ns. Each bit is sampled half a
* UI after the mean crossing phase of the converter output, because the multiplexer and the
* converter together take about 300 ps at slow.
let phase_sum = 0
let index = 1
while index <= 8
  meas tran data_crossing when v(data)=0.6 cross=$&index td=10n
  let phase_sum = phase_sum + (data_crossing - 10e-9) - floor((data_crossing - 10e-9) * 2e9) * 0.5e-9
  let index = index + 1
end
let data_phase = phase_sum / 8
let data_phase_ps = data_phase * 1e12
echo "data_phase_ps = $&data_phase_ps"
compose expected values 1 0 1 1 0 0 1 0 0 1 1 0 1 0 0 1 1 1 0 0 0 1 1 0 0 0 1 0 1 1 1 1
let errors = 0
let index = 0
while index < 32
  let sample_time = (10 + index / 2 + 0.25) * 1e-9 + data_phase
  meas tran data_level find v(data) at=$&sample_time
  let bit = data_level gt 0.6
  let errors = errors + abs(bit - expected[index])
  let index = index + 1
end
let bits_checked = 32
echo "bits_checked = $&bits_checked"
echo "bit_errors = $&errors"

* EYE OF OUT
* 17 transitions of out from 10 ns, each against the clock crossing before it
let phase_min = 1
let phase_max = 0
let even_sum = 0
let even_count = 0
let odd_sum = 0
let odd_count = 0
let index = 1
while index <= 17
  meas tran crossing when out=0 cross=$&index td=9.95n
  let offset = crossing * 1e9 - floor(crossing * 1e9 * 2) / 2
  let phase_min = min(phase_min, offset)
  let phase_max = max(phase_max, offset)
  if (crossing * 1e9 - floor(crossing * 1e9)) lt 0.5
    let even_sum = even_sum + offset
    let even_count = even_count + 1
  else
    let odd_sum = odd_sum + offset
    let odd_count = odd_count + 1
  end
  let index = index + 1
end
let eye_width_ps = (0.5 - phase_max + phase_min) * 1000
let delay_even_ps = even_sum / even_count * 1000
let delay_odd_ps = odd_sum / odd_count * 1000
let even_ui_ps = 500 + delay_odd_ps - delay_even_ps
echo "out_crossing_after_rising_clock_ps = $&delay_even_ps"
echo "out_crossing_after_falling_clock_ps = $&delay_odd_ps"
echo "even_ui_ps = $&even_ui_ps"
echo "eye_width_ps = $&eye_width_ps"
let height = 10
let index = 0
while index < 32
  let centre = (10 + index / 2 + 0.25) * 1e-9 + (delay_even_ps + delay_odd_ps) / 2 * 1e-12
  meas tran level find out at=$&centre
  let height = min(height, abs(level))
  let index = index + 1
end
let eye_height_v = 2 * height
echo "eye_height_v = $&eye_height_v"

* CONVERTER PULSE WIDTH ON 1010
meas tran pulse_high trig v(data) val=0.6 rise=1 td=27.9n targ v(data) val=0.6 fall=4 td=27.9n
let pwd_1010_ps = (pulse_high - 3.5e-9) * 1e12
echo "converter_pwd_1010_ps = $&pwd_1010_ps"

.endc
.end
