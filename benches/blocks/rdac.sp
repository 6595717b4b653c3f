* rdac transfer, settling and kickback
* cells: rdac strongarm
.include header.spice
.include cells.spice

.param from=0 to=0 tstep=100n clocked=0
.param f0={from-2*floor(from/2)} f1={floor(from/2)-2*floor(from/4)} f2={floor(from/4)-2*floor(from/8)}
.param f3={floor(from/8)-2*floor(from/16)} f4={floor(from/16)-2*floor(from/32)}
.param f5={floor(from/32)-2*floor(from/64)} f6={floor(from/64)-2*floor(from/128)}
.param t0={to-2*floor(to/2)} t1={floor(to/2)-2*floor(to/4)} t2={floor(to/4)-2*floor(to/8)}
.param t3={floor(to/8)-2*floor(to/16)} t4={floor(to/16)-2*floor(to/32)}
.param t5={floor(to/32)-2*floor(to/64)} t6={floor(to/64)-2*floor(to/128)}

* SUPPLIES
vdd vdd 0 {vdd}
vddq vddq 0 {vddq}

* CODE BITS WITH 50 PS EDGES
* No dc value is given, so the operating point before each step starts from the code at time zero.
vcode0 code_bit0 0 pwl(0 {vdd*f0} {tstep} {vdd*f0} {tstep+50p} {vdd*t0})
vcode1 code_bit1 0 pwl(0 {vdd*f1} {tstep} {vdd*f1} {tstep+50p} {vdd*t1})
vcode2 code_bit2 0 pwl(0 {vdd*f2} {tstep} {vdd*f2} {tstep+50p} {vdd*t2})
vcode3 code_bit3 0 pwl(0 {vdd*f3} {tstep} {vdd*f3} {tstep+50p} {vdd*t3})
vcode4 code_bit4 0 pwl(0 {vdd*f4} {tstep} {vdd*f4} {tstep+50p} {vdd*t4})
vcode5 code_bit5 0 pwl(0 {vdd*f5} {tstep} {vdd*f5} {tstep+50p} {vdd*t5})
vcode6 code_bit6 0 pwl(0 {vdd*f6} {tstep} {vdd*f6} {tstep+50p} {vdd*t6})

* CODE DECODER FOR THE DC SWEEP, BENCH ONLY
vsweep code_value 0 0
bsweep0 code_out0 code_bit0 v = {vdd} * (floor(v(code_value) / 1 + 1e-6) - 2 * floor(v(code_value) / 2 + 1e-6))
bsweep1 code_out1 code_bit1 v = {vdd} * (floor(v(code_value) / 2 + 1e-6) - 2 * floor(v(code_value) / 4 + 1e-6))
bsweep2 code_out2 code_bit2 v = {vdd} * (floor(v(code_value) / 4 + 1e-6) - 2 * floor(v(code_value) / 8 + 1e-6))
bsweep3 code_out3 code_bit3 v = {vdd} * (floor(v(code_value) / 8 + 1e-6) - 2 * floor(v(code_value) / 16 + 1e-6))
bsweep4 code_out4 code_bit4 v = {vdd} * (floor(v(code_value) / 16 + 1e-6) - 2 * floor(v(code_value) / 32 + 1e-6))
bsweep5 code_out5 code_bit5 v = {vdd} * (floor(v(code_value) / 32 + 1e-6) - 2 * floor(v(code_value) / 64 + 1e-6))
bsweep6 code_out6 code_bit6 v = {vdd} * (floor(v(code_value) / 64 + 1e-6) - 2 * floor(v(code_value) / 128 + 1e-6))

* REGISTER OUTPUT IMPEDANCE AND WIRE
rcode0 code_out0 code0 1k
rcode1 code_out1 code1 1k
rcode2 code_out2 code2 1k
rcode3 code_out3 code3 1k
rcode4 code_out4 code4 1k
rcode5 code_out5 code5 1k
rcode6 code_out6 code6 1k
Xwire_code[0] code0 0 cparasitic C=10f
Xwire_code[1] code1 0 cparasitic C=10f
Xwire_code[2] code2 0 cparasitic C=10f
Xwire_code[3] code3 0 cparasitic C=10f
Xwire_code[4] code4 0 cparasitic C=10f
Xwire_code[5] code5 0 cparasitic C=10f
Xwire_code[6] code6 0 cparasitic C=10f

* DAC AND ITS SLICER
xdac code0 code1 code2 code3 code4 code5 code6 ref vdd vddq 0 rdac
Xwire_ref ref 0 cparasitic C=20f

* Pad toggles 40 mV about the code 64 level in the kickback run, so the slicer decides both ways.
vpad pad 0 dc 0.84 pulse({0.84-0.04*clocked} {0.84+0.04*clocked} 0.9n 50p 50p 0.95n 2n)
vclock sclk 0 dc 0 pulse(0 {vdd*clocked} 0.25n 30p 30p 470p 1n)
xslicer pad ref sclk q q_b vdd 0 strongarm
cq q 0 5f
cq_b q_b 0 5f

.control
let v = vector(128)
let vq = 0
let iq = 0
let lsb = 0
let band = 0

* TRANSFER, DC SWEEP OVER ALL CODES
dc vsweep 0 127 1
let const.v = v(ref)
let const.iq = -i(vddq)
let const.vq = v(vddq)[0]
destroy all
let const.lsb = (v[127] - v[0]) / 127
let steps = (v[1,127] - v[0,126]) / lsb
let ideal = v[0] + lsb * vector(128)
let bends = (v - ideal) / lsb
let dnl_max = vecmax(abs(steps - 1))
let step_min = vecmin(steps)
let inl_max = vecmax(abs(bends))
let ref_code0_over_vddq = v[0] / vq
let ref_code127_over_vddq = v[127] / vq
let lsb_mv = lsb * 1000
let lsb_over_nominal = lsb * 320 / vq
let vddq_current_max = vecmax(iq)
let vddq_current_min = vecmin(iq)
echo ref_code0_over_vddq = $&ref_code0_over_vddq
echo ref_code127_over_vddq = $&ref_code127_over_vddq
echo lsb_mv = $&lsb_mv
echo lsb_over_nominal = $&lsb_over_nominal
echo dnl_max_lsb = $&dnl_max
echo inl_max_lsb = $&inl_max
echo step_min_lsb = $&step_min
echo vddq_current_max = $&vddq_current_max
echo vddq_current_min = $&vddq_current_min

* SETTLING TO HALF AN LSB, CARRY STEP AND FULL SCALE
* The settled time is the last sample outside the band, found from both sides.
* The carry glitch is the largest distance from the final value after the step.
let band = 0.5 * lsb
alterparam from = 63
alterparam to = 64
reset
tran 1n 1.1u 0 1n
let final = v(ref)[length(time) - 1]
let outside = abs(v(ref) - final) gt const.band
let settling_carry_step = vecmax(time * outside) - 100n
let carry_glitch_lsb = vecmax(abs(v(ref) - final) * (time gt 100n)) / const.lsb
echo settling_carry_step = $&settling_carry_step
echo carry_glitch_lsb = $&carry_glitch_lsb
destroy all

alterparam from = 0
alterparam to = 127
reset
tran 1n 1.1u 0 1n
let final = v(ref)[length(time) - 1]
let outside = abs(v(ref) - final) gt const.band
let settling_full_scale = vecmax(time * outside) - 100n
echo settling_full_scale = $&settling_full_scale
destroy all

* SLICER KICKBACK AT CODE 64, 1 GHZ CLOCK
alterparam from = 64
alterparam to = 64
alterparam clocked = 1
reset
tran 5p 40n 0 5p
meas tran ref_high max v(ref) from=30n to=40n
meas tran ref_low min v(ref) from=30n to=40n
let kickback_ripple_lsb = (ref_high - ref_low) / const.lsb
echo kickback_ripple_lsb = $&kickback_ripple_lsb
.endc
.end
