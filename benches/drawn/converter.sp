cml2cmos pulse-width distortion on 1010 at 2 Gb/s, fed by cml_pmux and loaded by predrv
* cells: cml2cmos cml_bias cml_pmux predrv pod_drv
.include header.spice
.include cells.spice

vdd vdd 0 {vdd}
* own supply for the converter current
vdd_converter vdd_converter 0 {vdd}
xbias nbias vdd 0 cml_bias
xwire_bias nbias 0 cparasitic C=40f

* MULTIPLEXER
* Even data held at 1 and odd data at 0 make the selector send 1010 at 2 Gb/s, so the converter
* sees the multiplexer's own output impedance and edges.
vclock_p clock_source_p 0 pulse(0.6 {vdd} 0.96n 80p 80p 420p 1n)
vclock_n clock_source_n 0 pulse({vdd} 0.6 0.96n 80p 80p 420p 1n)
rclock_p clock_source_p ck_p 300
rclock_n clock_source_n ck_n 300
xwire_ck_p ck_p 0 cparasitic C=20f
xwire_ck_n ck_n 0 cparasitic C=20f
vd_even d_even_source 0 {vdd}
vd_odd d_odd_source 0 0
rd_even d_even_source d_even 500
rd_odd d_odd_source d_odd 500
xpmux d_even d_odd ck_p ck_n in_p in_n nbias vdd 0 cml_pmux
xwire_in_p in_p 0 cparasitic C=4f
xwire_in_n in_n 0 cparasitic C=4f

* CONVERTER
xconverter in_p in_n out vdd_converter 0 cml2cmos
xwire_out out 0 cparasitic C=4f

* PREDRIVER AND DRIVER
voe oe 0 {vdd}
xpredrv out oe gate vdd 0 predrv
xwire_gate gate 0 cparasitic C=10f
xdriver gate pad 0 pod_drv
vpad pad_source 0 {vddq}
rpad pad_source pad 60

.control
tran 1p 5.2n

* PULSE WIDTH
* high time of out at vdd/2 minus high time of in_p - in_n at zero, each the mean of three
* pulses from 2 ns
meas tran supply_level find v(vdd) at=2n
let half = supply_level / 2
let in_diff = v(in_p) - v(in_n)
let in_sum = 0
let out_sum = 0
let index = 1
while index <= 3
  meas tran in_rise when in_diff=0 rise=$&index td=2n
  meas tran in_fall when in_diff=0 fall=1 td=$&in_rise
  meas tran out_rise when v(out)=$&half rise=$&index td=2n
  meas tran out_fall when v(out)=$&half fall=1 td=$&out_rise
  let in_sum = in_sum + in_fall - in_rise
  let out_sum = out_sum + out_fall - out_rise
  let index = index + 1
end
let in_high_ps = in_sum / 3 * 1e12
let out_high_ps = out_sum / 3 * 1e12
let pwd_signed_ps = out_high_ps - in_high_ps
let pwd_ps = abs(pwd_signed_ps)
echo "in_high_ps = $&in_high_ps"
echo "out_high_ps = $&out_high_ps"
echo "pwd_signed_ps = $&pwd_signed_ps"
echo "pwd_ps = $&pwd_ps"

* DELAY AND SWING
* the last rises of the loop, taken modulo the 1 ns period
let delay = out_rise - in_rise
if delay lt 0
  let delay = delay + 1e-9
end
let delay_ps = delay * 1e12
echo "delay_ps = $&delay_ps"
meas tran in_max max in_diff from=2n to=5n
meas tran in_min min in_diff from=2n to=5n
let in_swing_mvppd = (in_max - in_min) * 1000
echo "in_swing_mvppd = $&in_swing_mvppd"
meas tran supply avg i(vdd_converter) from=2n to=5n
let converter_ma = -supply * 1000
echo "converter_ma = $&converter_ma"
.endc
.end
