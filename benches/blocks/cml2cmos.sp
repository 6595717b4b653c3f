cml2cmos and cml2cmos_diff pulse-width distortion and skew
* cells: cml2cmos cml2cmos_diff
.include header.spice
.include cells.spice

vdd vdd 0 {vdd}
* own supply for the current of one converter
vdd_clock vdd_clock 0 {vdd}

* SOURCES
* clock from a four unit driver (300 Ohm), data from the 600 Ohm multiplexer output
vclock_p clock_source_p 0 pulse(0.6 {vdd} 0.2n 60p 60p 440p 1n)
vclock_n clock_source_n 0 pulse({vdd} 0.6 0.2n 60p 60p 440p 1n)
rclock_p clock_source_p clock_p 300
rclock_n clock_source_n clock_n 300
vdata_p data_source_p 0 pulse(0.6 {vdd} 0.2n 100p 100p 400p 1n)
vdata_n data_source_n 0 pulse({vdd} 0.6 0.2n 100p 100p 400p 1n)
rdata_p data_source_p data_p 600
rdata_n data_source_n data_n 600
vslow_p slow_source_p 0 pulse(0.6 {vdd} 0.2n 60p 60p 940p 2n)
vslow_n slow_source_n 0 pulse({vdd} 0.6 0.2n 60p 60p 940p 2n)
rslow_p slow_source_p slow_p 300
rslow_n slow_source_n slow_n 300

* CONVERTERS
xclock clock_p clock_n clock_out vdd_clock 0 cml2cmos
xdata data_p data_n data_out vdd 0 cml2cmos
xfast clock_p clock_n fast_out fast_out_b vdd 0 cml2cmos_diff
xslow slow_p slow_n slow_out slow_out_b vdd 0 cml2cmos_diff

* LOADS
* each output drives a 5 um / 2.5 um inverter over 25 um of wire
.subckt load in vdd vss
xn out in vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 m=1
xp out in vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1 m=1
xwire in vss cparasitic C=5f
.ends
xload1 clock_out vdd 0 load
xload2 data_out vdd 0 load
xload3 fast_out vdd 0 load
xload4 fast_out_b vdd 0 load
xload5 slow_out vdd 0 load
xload6 slow_out_b vdd 0 load
xwire1 clock_p 0 cparasitic C=5f
xwire2 clock_n 0 cparasitic C=5f
xwire3 data_p 0 cparasitic C=5f
xwire4 data_n 0 cparasitic C=5f

.control
tran 0.5p 9n

* PULSE WIDTH
* high time at the output minus high time at the input, over three periods from 3 ns
let clock_in = v(clock_p) - v(clock_n)
let data_in = v(data_p) - v(data_n)
meas tran clock_in_high trig clock_in val=0 rise=4 targ clock_in val=0 fall=6
meas tran clock_out_high trig v(clock_out) val=0.6 rise=4 targ v(clock_out) val=0.6 fall=6
meas tran data_in_high trig data_in val=0 rise=4 targ data_in val=0 fall=6
meas tran data_out_high trig v(data_out) val=0.6 rise=4 targ v(data_out) val=0.6 fall=6
meas tran fast_out_high trig v(fast_out) val=0.6 rise=4 targ v(fast_out) val=0.6 fall=6
meas tran clock_in_rise when clock_in=0 rise=4
meas tran clock_out_rise when v(clock_out)=0.6 rise=4
let pwd_clock_ps = (clock_out_high - clock_in_high) / 3 * 1e12
let pwd_data_1010_ps = (data_out_high - data_in_high) / 3 * 1e12
let pwd_diff_clock_ps = (fast_out_high - clock_in_high) / 3 * 1e12
let delay_clock_ps = (clock_out_rise - clock_in_rise) * 1e12
echo "pwd_clock_ps = $&pwd_clock_ps"
echo "pwd_data_1010_ps = $&pwd_data_1010_ps"
echo "pwd_diff_clock_ps = $&pwd_diff_clock_ps"
echo "delay_clock_ps = $&delay_clock_ps"

* SKEW OF THE COMPLEMENTARY OUTPUTS
meas tran fast_rise when v(fast_out)=0.6 rise=4
meas tran fast_b_fall when v(fast_out_b)=0.6 fall=4
meas tran fast_fall when v(fast_out)=0.6 fall=4
meas tran fast_b_rise when v(fast_out_b)=0.6 rise=4
meas tran slow_rise when v(slow_out)=0.6 rise=2
meas tran slow_b_fall when v(slow_out_b)=0.6 fall=2
meas tran slow_fall when v(slow_out)=0.6 fall=2
meas tran slow_b_rise when v(slow_out_b)=0.6 rise=2
let skew_1ghz_rise_ps = (fast_rise - fast_b_fall) * 1e12
let skew_1ghz_fall_ps = (fast_fall - fast_b_rise) * 1e12
let skew_500mhz_rise_ps = (slow_rise - slow_b_fall) * 1e12
let skew_500mhz_fall_ps = (slow_fall - slow_b_rise) * 1e12
echo "skew_1ghz_rise_ps = $&skew_1ghz_rise_ps"
echo "skew_1ghz_fall_ps = $&skew_1ghz_fall_ps"
echo "skew_500mhz_rise_ps = $&skew_500mhz_rise_ps"
echo "skew_500mhz_fall_ps = $&skew_500mhz_fall_ps"

* SUPPLY
meas tran supply avg i(vdd_clock) from=3n to=9n
let converter_ma = -supply * 1000
echo "converter_current_ma = $&converter_ma"
.endc
.end
