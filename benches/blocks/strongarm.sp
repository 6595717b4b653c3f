* strongarm slicer at 1 GHz
* cells: strongarm retime_lat
.include header.spice
.include cells.spice

.param vref={vddq*224/320} p0=0.79 p1=0.85 p2=0.85 p3=0.83 ts=1.7n
* SUPPLIES
vdd vdd 0 {vdd}
vddq vddq 0 {vddq}

* CLOCK DRIVER
.subckt clock_inverter y a vdd vss
XP y a vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 m=1
XN y a vss vss sg13_lv_nmos w=4u l=0.13u ng=2 m=1
.ends
vclock clock_source 0 pulse(0 {vdd} 0.5n 30p 30p 0.47n 1n)
xclock1 clock_mid clock_source vdd 0 clock_inverter
xclock2 sclk clock_mid vdd 0 clock_inverter
xclock3 sclk_b sclk vdd 0 clock_inverter
csclk sclk 0 20f
csclk_b sclk_b 0 20f

* REFERENCE SOURCE
* the DAC seen from its output, 10 kohm of string and switches and its own 3 pF decoupling
vref ref_source 0 {vref}
rref ref_source ref 10k
Xdecouple ref 0 cap_cmim w=45u l=45u m=1
Xwire_ref ref 0 cparasitic C=20f

* PAD SOURCE
* 25 ohm is the 60 ohm termination in parallel with the 40 ohm line, 200 fF the pad and ESD
vpad pad_source 0 pwl(0 {p0} 1.25n {p0} 1.26n {p1} {ts} {p1} {ts+5p} {p2} 2.25n {p2} 2.26n {p3})
rpad pad_source pad 25
cpad pad 0 200f

* SLICER AND ITS LOAD
xslicer pad ref sclk q q_b vdd 0 strongarm
Xwire_q q 0 cparasitic C=10f
Xwire_q_b q_b 0 cparasitic C=2f
xretime q sclk_b retimed vdd 0 retime_lat
Xwire_retimed retimed 0 cparasitic C=20f

.control
let vr = 0
let vq = 0
let a = 0
let b = 0
let c = 0
let edge2 = 0
let edge3 = 0
let lo = 0
let hi = 0
let mid = 0
let n = 0
let dv = 0
let ap0.9 = 0
let ap0.5 = 0
let ap0.1 = 0
op
let const.vr = v(ref)
let const.vq = v(vddq)
destroy all

* CLOCK-TO-Q
foreach dv 0.1 0.01
  let const.a = const.vr - 0.05
  let const.b = const.vr + $dv
  let const.c = const.vr - $dv
  alterparam p0 = $&const.a
  alterparam p1 = $&const.b
  alterparam p2 = $&const.b
  alterparam p3 = $&const.c
  reset
  tran 2p 3.1n
  if $dv = 0.1
    meas tran tcq_rise_100mv trig v(sclk) val=0.6 rise=2 targ v(q) val=0.6 rise=LAST
    meas tran tcq_fall_100mv trig v(sclk) val=0.6 rise=3 targ v(q) val=0.6 fall=LAST
  else
    meas tran tcq_rise_10mv trig v(sclk) val=0.6 rise=2 targ v(q) val=0.6 rise=LAST
    meas tran tcq_fall_10mv trig v(sclk) val=0.6 rise=3 targ v(q) val=0.6 fall=LAST
    meas tran sclk_edge_2 when v(sclk)=0.6 rise=2
    meas tran sclk_edge_3 when v(sclk)=0.6 rise=3
    let const.edge2 = sclk_edge_2
    let const.edge3 = sclk_edge_3
  end
  destroy all
end

* KICKBACK WITH THE PAD 10 MV ABOVE THE REFERENCE
let const.a = const.vr + 0.01
alterparam p0 = $&const.a
alterparam p1 = $&const.a
alterparam p2 = $&const.a
alterparam p3 = $&const.a
reset
tran 2p 3.1n
meas tran ref_max max v(ref) from=1.4n to=2.4n
meas tran ref_min min v(ref) from=1.4n to=2.4n
meas tran pad_max max v(pad) from=1.4n to=2.4n
meas tran pad_min min v(pad) from=1.4n to=2.4n
let t = const.edge3 - 5p
meas tran ref_before_edge find v(ref) at=$&t
let kickback_ref_pp = ref_max - ref_min
let kickback_pad_pp = pad_max - pad_min
let ref_error_at_sampling = ref_before_edge - const.vr
echo kickback_ref_pp = $&kickback_ref_pp
echo kickback_pad_pp = $&kickback_pad_pp
echo ref_error_at_sampling = $&ref_error_at_sampling
destroy all

* SENSITIVITY, SMALLEST INPUT WITH Q VALID 400 PS AFTER THE EDGE
let const.lo = -7
let const.hi = -1
let const.n = 0
while const.n < 10
  let const.mid = (const.lo + const.hi) / 2
  let const.dv = 10 ^ const.mid
  let const.a = const.vr - 0.05
  let const.b = const.vr + const.dv
  let const.c = const.vr - const.dv
  alterparam p0 = $&const.a
  alterparam p1 = $&const.b
  alterparam p2 = $&const.b
  alterparam p3 = $&const.c
  reset
  tran 2p 3.1n
  let w2 = (time ge const.edge2 + 400p) * (time le const.edge2 + 405p)
  let w3 = (time ge const.edge3 + 400p) * (time le const.edge3 + 405p)
  let q2 = mean(v(q) * w2) / mean(w2)
  let q3 = mean(v(q) * w3) / mean(w3)
  if (q2 > 0.6) & (q3 < 0.6)
    let const.hi = const.mid
  else
    let const.lo = const.mid
  end
  destroy all
  let const.n = const.n + 1
end
let sensitivity = 10 ^ const.hi
echo sensitivity_400ps = $&sensitivity

* SYSTEMATIC OFFSET AFTER A 0 AND AFTER A 1
foreach history -0.05 0.05
  let const.lo = -0.002
  let const.hi = 0.002
  let const.n = 0
  while const.n < 10
    let const.mid = (const.lo + const.hi) / 2
    let const.a = const.vr + $history
    let const.b = const.vr + const.mid
    alterparam p0 = $&const.a
    alterparam p1 = $&const.b
    alterparam p2 = $&const.b
    alterparam p3 = $&const.b
    reset
    tran 3p 2.05n
    let w2 = (time ge const.edge2 + 440p) * (time le const.edge2 + 450p)
    let q2 = mean(v(q) * w2) / mean(w2)
    if q2 > 0.6
      let const.hi = const.mid
    else
      let const.lo = const.mid
    end
    destroy all
    let const.n = const.n + 1
  end
  let offset = (const.lo + const.hi) / 2
  if $history < 0
    echo offset_after_0 = $&offset
  else
    echo offset_after_1 = $&offset
  end
end

* APERTURE, STEP OF 20 MV AGAINST A PEDESTAL OF -H TIMES THE STEP
foreach h 0.9 0.5 0.1
  let const.lo = const.edge2 - 250p
  let const.hi = const.edge2 + 250p
  let const.n = 0
  while const.n < 9
    let const.mid = (const.lo + const.hi) / 2
    let const.a = const.vr - 0.05
    let const.b = const.vr - $h * 0.02
    let const.c = const.vr + (1 - $h) * 0.02
    alterparam p0 = $&const.a
    alterparam p1 = $&const.b
    alterparam p2 = $&const.c
    alterparam p3 = $&const.c
    alterparam ts = $&const.mid
    reset
    tran 3p 2.05n
    let w2 = (time ge const.edge2 + 440p) * (time le const.edge2 + 450p)
    let q2 = mean(v(q) * w2) / mean(w2)
    if q2 > 0.6
      let const.lo = const.mid
    else
      let const.hi = const.mid
    end
    destroy all
    let const.n = const.n + 1
  end
  let const.ap{$h} = (const.lo + const.hi) / 2 - const.edge2
end
let aperture_delay = const.ap0.5
let aperture_window = const.ap0.1 - const.ap0.9
echo aperture_delay = $&aperture_delay
echo aperture_window_10_90 = $&aperture_window

* CLOCK-TO-Q AT BOTH ENDS OF THE REFERENCE RANGE
foreach level 160 287
  let const.vr = const.vq * $level / 320
  let const.a = const.vr - 0.05
  let const.b = const.vr + 0.01
  let const.c = const.vr - 0.01
  alterparam vref = $&const.vr
  alterparam p0 = $&const.a
  alterparam p1 = $&const.b
  alterparam p2 = $&const.b
  alterparam p3 = $&const.c
  reset
  tran 2p 3.4n
  if $level = 160
    meas tran tcq_rise_10mv_ref_low trig v(sclk) val=0.6 rise=2 targ v(q) val=0.6 rise=LAST
    meas tran tcq_fall_10mv_ref_low trig v(sclk) val=0.6 rise=3 targ v(q) val=0.6 fall=LAST
  else
    meas tran tcq_rise_10mv_ref_high trig v(sclk) val=0.6 rise=2 targ v(q) val=0.6 rise=LAST
    meas tran tcq_fall_10mv_ref_high trig v(sclk) val=0.6 rise=3 targ v(q) val=0.6 fall=LAST
  end
  destroy all
end
.endc
.end
