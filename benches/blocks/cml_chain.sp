cml clock chain from the bench clock to the multiplexer clock pins
* cells: cml_bias clk_term cml_buf cml_dcc cml_clkdrv cml_pmux
.include header.spice
.include cells.spice

* DUTY SENSOR AND CONVERTER INPUTS
.subckt sense_load a b vdd vss
xra a fa vss rhigh w=0.5u l=50u m=1 b=0
xrb b fb vss rhigh w=0.5u l=50u m=1 b=0
xca fa vss cap_cmim w=30u l=30u m=1
xcb fb vss cap_cmim w=30u l=30u m=1
.ends
.subckt converter_load in_p in_n nbias vdd vss
xm1 o_n in_p tail vss sg13_lv_nmos w=4u l=0.13u ng=1 m=2
xm2 o_p in_n tail vss sg13_lv_nmos w=4u l=0.13u ng=1 m=2
xm3 tail nbias vss vss sg13_lv_nmos w=16u l=0.3u ng=4 m=1
xr1 vdd o_p vss rppd w=1u l=4.35u m=1 b=0
xr2 vdd o_n vss rppd w=1u l=4.35u m=1 b=0
.ends

.option klu reltol=2e-3

.param period=1n edge=37.5p
vdd vdd 0 {vdd}
xbias nbias vdd 0 cml_bias

* BENCH CLOCK, 50 OHM PER LEG, 30 PS 10-90 EDGES
vsp src_p 0 pulse(0.5 1.3 0 {edge} {edge} {period/2-edge} {period})
vsn src_n 0 pulse(1.3 0.5 0 {edge} {edge} {period/2-edge} {period})
rsp src_p pin_p 50
rsn src_n pin_n 50
xterm pin_p pin_n cm vdd 0 clk_term

* CHAIN
xbuf pin_p pin_n b_p b_n nbias vdd 0 cml_buf
xdcc b_p b_n d_p d_n nbias code0 code1 code2 code3 code4 code5 code6 half vdd 0 cml_dcc
xdrv d_p d_n ck_p ck_n nbias vdd 0 cml_clkdrv
xpmux d_even d_odd ck_p ck_n mux_p mux_n nbias vdd 0 cml_pmux
xwm1 mux_p 0 cparasitic C=10f
xwm2 mux_n 0 cparasitic C=10f
xsense ck_p ck_n vdd 0 sense_load
* filters start at the pair's mean, a microsecond from the operating point otherwise
.ic v(xsense.fa)={vdd-0.3} v(xsense.fb)={vdd-0.3}
xconv ck_p ck_n nbias vdd 0 converter_load

* WIRES
xw1 pin_p 0 cparasitic C=8f
xw2 pin_n 0 cparasitic C=8f
xw3 b_p 0 cparasitic C=4f
xw4 b_n 0 cparasitic C=4f
xw5 d_p 0 cparasitic C=4f
xw6 d_n 0 cparasitic C=4f
xw7 ck_p 0 cparasitic C=40f
xw8 ck_n 0 cparasitic C=40f
xw9 nbias 0 cparasitic C=40f

* MULTIPLEXER DATA, 1010 AT 1 GB/S PER STREAM FROM A CMOS SOURCE
vde de_src 0 pulse(0 {vdd} {period/4} 50p 50p {period-50p} {2*period})
vdo do_src 0 pulse({vdd} 0 {period/4} 50p 50p {period-50p} {2*period})
rde de_src d_even 200
rdo do_src d_odd 200

* CODE, CMOS LEVELS
vc0 code0 0 0
vc1 code1 0 0
vc2 code2 0 0
vc3 code3 0 0
vc4 code4 0 0
vc5 code5 0 0
vc6 code6 0 {vdd}
vhalf half 0 0

.control
op
let replica_ir = v(vdd) - v(xbias.replica)
print replica_ir
set vdd_value = "$&v(vdd)"

foreach code 64 63 65 0 127
  foreach b 0 1 2 3 4 5 6
    let level = (floor($code / 2^$b) - 2 * floor($code / 2^($b + 1))) * $vdd_value
    alter vc$b dc = $&level
  end
  tran 2p 16n
  let vd = v(ck_p) - v(ck_n)
  meas tran r1 when vd=0 rise=1 td=11n
  meas tran f1 when vd=0 fall=1 td=$&r1
  meas tran r2 when vd=0 rise=1 td=$&f1
  meas tran f2 when vd=0 fall=1 td=$&r2
  meas tran r3 when vd=0 rise=1 td=$&f2
  let duty = 100 * (f1 - r1 + f2 - r2) / (r3 - r1)
  set duty_$code = "$&duty"
  let vdcc = v(d_p) - v(d_n)
  meas tran s1 when vdcc=0 rise=1 td=11n
  meas tran g1 when vdcc=0 fall=1 td=$&s1
  meas tran s2 when vdcc=0 rise=1 td=$&g1
  let duty = 100 * (g1 - s1) / (s2 - s1)
  set dcc_duty_$code = "$&duty"
  if $code = 64
    meas tran ck_max max v(ck_p) from=12n to=16n
    meas tran ck_min min v(ck_p) from=12n to=16n
    meas tran d_max max v(d_p) from=12n to=16n
    meas tran d_min min v(d_p) from=12n to=16n
    let swing_mv = 1000 * (ck_max - ck_min)
    let dcc_swing_mv = 1000 * (d_max - d_min)
    let wc = vd * cos(2 * pi * 1e9 * time)
    let ws = vd * sin(2 * pi * 1e9 * time)
    meas tran ic integ wc from=12n to=16n
    meas tran is integ ws from=12n to=16n
    let fundamental_1g_mvppd = 1000 * 4 * sqrt(ic^2 + is^2) / 4n
    print swing_mv dcc_swing_mv fundamental_1g_mvppd
  end
end

* HALF MODE, 500 MHZ, WITH THE DCC UNIT CURRENT DOUBLED
alter vhalf dc = $vdd_value
alter @vsp[pulse] = [ 0.5 1.3 0 37.5p 37.5p 962.5p 2n ]
alter @vsn[pulse] = [ 1.3 0.5 0 37.5p 37.5p 962.5p 2n ]
alter @vde[pulse] = [ 0 $vdd_value 0.5n 50p 50p 1.95n 4n ]
alter @vdo[pulse] = [ $vdd_value 0 0.5n 50p 50p 1.95n 4n ]
foreach code 64 63 65 0 127
  foreach b 0 1 2 3 4 5 6
    let level = (floor($code / 2^$b) - 2 * floor($code / 2^($b + 1))) * $vdd_value
    alter vc$b dc = $&level
  end
  tran 2p 24n
  let vd = v(ck_p) - v(ck_n)
  meas tran r1 when vd=0 rise=1 td=15n
  meas tran f1 when vd=0 fall=1 td=$&r1
  meas tran r2 when vd=0 rise=1 td=$&f1
  meas tran f2 when vd=0 fall=1 td=$&r2
  meas tran r3 when vd=0 rise=1 td=$&f2
  let duty = 100 * (f1 - r1 + f2 - r2) / (r3 - r1)
  set half_duty_$code = "$&duty"
  if $code = 64
    let wc = vd * cos(2 * pi * 0.5e9 * time)
    let ws = vd * sin(2 * pi * 0.5e9 * time)
    meas tran ic integ wc from=16n to=24n
    meas tran is integ ws from=16n to=24n
    let fundamental_500m_mvppd = 1000 * 4 * sqrt(ic^2 + is^2) / 8n
    meas tran d_max max v(d_p) from=16n to=24n
    meas tran d_min min v(d_p) from=16n to=24n
    let half_dcc_low_mv = 1000 * d_min
    print fundamental_500m_mvppd half_dcc_low_mv
  end
end

echo "duty_mid = $duty_64"
echo "duty_code0 = $duty_0"
echo "duty_code127 = $duty_127"
let step_mid = ($duty_65 - $duty_63) / 2
print step_mid
echo "dcc_duty_mid = $dcc_duty_64"
echo "dcc_duty_code0 = $dcc_duty_0"
echo "dcc_duty_code127 = $dcc_duty_127"

* RANGE AND STEP IN PERCENT OF THE PERIOD
* The range is the smaller of the two swings from mid-code, the duty that the DCC can
* still correct in either direction.
let up = $duty_127 - $duty_64
let down = $duty_64 - $duty_0
let range_1g_pct = (up lt down) * up + (up ge down) * down
let step_1g_pct = ($duty_65 - $duty_63) / 2
echo "duty_500m = $half_duty_64"
echo "duty_500m_code0 = $half_duty_0"
echo "duty_500m_code127 = $half_duty_127"
let up = $half_duty_127 - $half_duty_64
let down = $half_duty_64 - $half_duty_0
let range_500m_pct = (up lt down) * up + (up ge down) * down
let step_500m_pct = ($half_duty_65 - $half_duty_63) / 2
print range_1g_pct step_1g_pct range_500m_pct step_500m_pct
.endc
.end
