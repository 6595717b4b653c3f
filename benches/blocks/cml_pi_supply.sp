read clock chain, forwarded clock to sclk through cml_quad and cml_pi, pad-to-sclk shift for a 5 % supply step at eight codes, 1 GHz and 500 MHz
* cells: cml_bias pad_esd ck_ac cml_buf cml_quad cml_pi cml_dcc cml2cmos_diff clkdrv strongarm retime_lat div2
* timeout: 7200
.include header.spice
.include cells.spice

* SOLVER
* The maximum step sets the phase error here, not the tolerance: the truncation control never
* cuts a 200th of a period, and halving that step and reltol together moved no code's phase by
* more than 0.18 ps at slow and 0.26 ps at fast in full mode, where a 100th left errors up to
* 1.1 ps. In half mode the same 200th is 10 ps and moves every code by about 0.7 ps together,
* which cancels in every figure that mode prints. At that step this deck's six runs took 3,370
* to 3,595 CPU s at the locked corners, hence the time-out above.
.option klu reltol=2e-4
.save v(p_p) v(p_n) v(c_p) v(c_n) v(cko) v(sclk) v(ck_rx500) v(ck_rx250) v(vdd) i(vdd_pi) i(vdd_quad)

* MODE AND STIMULUS
* In the supply runs (stride = 1) each code is held four clock periods plus the nominal phase
* step of its increment of 32 codes, an eighth of a period, so the code change keeps its place
* against the interpolator's edge. A step of 32 codes moves the phase by an eighth of a period at
* once, which the converter need not follow on the edges just after it (at slow it lost an sclk
* edge there), so the edge measured is the third after the change. Only the placement run holds
* code 0 (stride = 0).
.param halfmode=0 scale=1 stride=0 lead=0.5n
.param period={1n + halfmode*1n}
.param hold={(2 + 2*stride)*period + (1 + 31*stride)*period/256}
.param settle=16n
.param first={settle + lead}
.param clock_delay=0.5n
.param level={vdd*scale}

* SUPPLIES
vdd vdd 0 {vdd*scale}
vddq vddq 0 {vddq*scale}
vdd_quad vdd_quad 0 {vdd*scale}
vdd_pi vdd_pi 0 {vdd*scale}
vddq_dram vddq_dram 0 {vddq}
xbias nbias vdd 0 cml_bias
vhalf half 0 {halfmode*level}

* FORWARDED CLOCK
* Each leg 40 ohm push-pull from the DRAM's vddq with 60 ps edges, at mid-level until the first edge.
vphase_p phase_p 0 pulse(0 1 {clock_delay} 60p 60p {period/2 - 60p} {period})
vphase_n phase_n 0 pulse(1 0 {clock_delay} 60p 60p {period/2 - 60p} {period})
bsource_p source_p 0 v = v(vddq_dram) * (time < {clock_delay} ? 0.5 : v(phase_p))
bsource_n source_n 0 v = v(vddq_dram) * (time < {clock_delay} ? 0.5 : v(phase_n))
rdrive_p source_p rck_p 40
rdrive_n source_n rck_n 40
cpin_p rck_p 0 250f
cpin_n rck_n 0 250f

* CHAIN
xesd_p rck_p vddq 0 pad_esd
xesd_n rck_n vddq 0 pad_esd
xac rck_p rck_n a_p a_n vdd 0 ck_ac
xbuf a_p a_n b_p b_n nbias vdd 0 cml_buf
xquad b_p b_n i_p i_n q_p q_n nbias half vdd_quad 0 cml_quad
xpi i_p i_n q_p q_n code0 code1 code2 code3 code4 code5 code6 code7 half p_p p_n nbias vdd_pi 0 cml_pi
xdcc p_p p_n c_p c_n nbias dcc_low dcc_low dcc_low dcc_low dcc_low dcc_low vdd half vdd 0 cml_dcc
xcvt c_p c_n cko cko_b vdd 0 cml2cmos_diff
xcd cko_b cko sclk sclk_b vdd 0 clkdrv
vdcc_low dcc_low 0 0

* SLICER CLOCK LOADS
* The slicers see 20 mV, so they decide at once and never hold the solver on a balanced ramp.
vload_p load_p 0 {0.7*level + 0.02}
vload_n load_n 0 {0.7*level}
xeven load_p load_n sclk even even_b vdd 0 strongarm
xodd load_p load_n sclk_b odd odd_b vdd 0 strongarm
xretime even sclk_b retimed vdd 0 retime_lat
xdiv500 sclk sclk_b rst_n ck_rx500 ck_rx500_b vdd 0 div2
xdiv250 ck_rx500 ck_rx500_b rst_n ck_rx250 ck_rx250_b vdd 0 div2
* reset released in the settling time, away from the first measured edge
vrst rst_n 0 pwl(0 0 {settle/2 + period/4} 0 {settle/2 + period/4 + 50p} {level})

* WIRES
xw_rck_p rck_p 0 cparasitic c=8f
xw_rck_n rck_n 0 cparasitic c=8f
xw_a_p a_p 0 cparasitic c=4f
xw_a_n a_n 0 cparasitic c=4f
xw_b_p b_p 0 cparasitic c=4f
xw_b_n b_n 0 cparasitic c=4f
xw_i_p i_p 0 cparasitic c=4f
xw_i_n i_n 0 cparasitic c=4f
xw_q_p q_p 0 cparasitic c=4f
xw_q_n q_n 0 cparasitic c=4f
xw_p_p p_p 0 cparasitic c=4f
xw_p_n p_n 0 cparasitic c=4f
xw_c_p c_p 0 cparasitic c=4f
xw_c_n c_n 0 cparasitic c=4f
xw_cko cko 0 cparasitic c=6f
xw_cko_b cko_b 0 cparasitic c=6f
xw_sclk sclk 0 cparasitic c=16f
xw_sclk_b sclk_b 0 cparasitic c=16f
xw_sclk_load sclk 0 cparasitic c=10f
xw_sclk_b_load sclk_b 0 cparasitic c=10f
xw_rx500 ck_rx500 0 cparasitic c=4f
xw_rx500_b ck_rx500_b 0 cparasitic c=4f
xw_rx250 ck_rx250 0 cparasitic c=4f

* CODE COUNTER
* Bit k toggles every 2^k holds, through 100 ohm with 30 ps edges. In the supply runs
* (stride = 1) bits 0 to 4 rest low and bits 5 to 7 count, so the code steps by 32.
.param unit0={hold}
.param unit5={hold*(1 - stride*31/32)}
vbit0 bit0 0 pulse(0 {level*(1 - stride)} {first + unit0 - 15p} 30p 30p {unit0 - 30p} {2*unit0})
vbit1 bit1 0 pulse(0 {level*(1 - stride)} {first + 2*unit0 - 15p} 30p 30p {2*unit0 - 30p} {4*unit0})
vbit2 bit2 0 pulse(0 {level*(1 - stride)} {first + 4*unit0 - 15p} 30p 30p {4*unit0 - 30p} {8*unit0})
vbit3 bit3 0 pulse(0 {level*(1 - stride)} {first + 8*unit0 - 15p} 30p 30p {8*unit0 - 30p} {16*unit0})
vbit4 bit4 0 pulse(0 {level*(1 - stride)} {first + 16*unit0 - 15p} 30p 30p {16*unit0 - 30p} {32*unit0})
vbit5 bit5 0 pulse(0 {level} {first + 32*unit5 - 15p} 30p 30p {32*unit5 - 30p} {64*unit5})
vbit6 bit6 0 pulse(0 {level} {first + 64*unit5 - 15p} 30p 30p {64*unit5 - 30p} {128*unit5})
vbit7 bit7 0 pulse(0 {level} {first + 128*unit5 - 15p} 30p 30p {128*unit5 - 30p} {256*unit5})
rbit0 bit0 code0 100
rbit1 bit1 code1 100
rbit2 bit2 code2 100
rbit3 bit3 code3 100
rbit4 bit4 code4 100
rbit5 bit5 code5 100
rbit6 bit6 code6 100
rbit7 bit7 code7 100

.control
let nominal = vector(8)
let valid = vector(8)
* lost edges in lost[0]; a vector of one would be a scalar, which cannot be indexed
let lost = vector(2)
echo "supply runs at codes 0 32 64 96 128 160 192 224"

foreach halfmode 0 1
  * Values that outlive a run are kept as strings, since each run opens a new plot.
  if $halfmode = 0
    set mode = full
    set period = 1e-9
  else
    set mode = half
    set period = 2e-9
  end

  * CHANGE INSTANT
  * A short run at code 0 finds the interpolator's rising crossing, and the codes change 0.3 of a
  * period after it, so the measured crossing comes 2.7 periods after its change at every corner.
  * This run only places the change, so it keeps the coarse step.
  alterparam halfmode=$halfmode
  alterparam scale=1
  alterparam stride=0
  reset
  let tmax = $period/25
  let stop = 16n + 3*$period
  tran 5p $&stop 0 $&tmax
  let pi_diff = v(p_p) - v(p_n)
  let from = 16n
  meas tran pi_zero when pi_diff=0 rise=1 td=$&from
  let lead = pi_zero - 16n + 0.3*$period
  set lead = "$&lead"

  * SUPPLY RUNS
  * Codes 0, 32, ... 224 each held four periods and an eighth, the third edge measured, at the
  * corner's supply and 5 % above and below it on vdd, vddq and the cells' own supplies.
  * A 32-code step leaves a differential offset on the interpolator's output that has not
  * settled by the measured edge, so the phases here stray from the sweep's by tens of ps at
  * slow. Each shift compares one code after the same sequence of steps at two supplies, and
  * keeps the part of that error that the supply changes.
  foreach scale 1 1.05 0.95
    alterparam scale=$scale
    alterparam stride=1
    alterparam lead=$lead
    reset
    let stop = 16n + $lead + 8*(4*$period + 32*$period/256) + $period
    let tmax = $period/200
    tran 5p $&stop 0 $&tmax
    let period = $period
    let hold = 4*period + 32*period/256
    let first = 16n + $lead
    let vmid = mean(v(vdd))/2
    let pi_diff = v(p_p) - v(p_n)
    let worst = 0
    let m = 0
    while m < 8
      let from = first + m*hold + 2.2*period
      meas tran pi_m when pi_diff=0 rise=1 td=$&from
      let before = pi_m - period
      let edge = 0.53n + period*floor((before - 0.53n)/period + 1)
      meas tran phase_m trig at=$&edge targ v(sclk) val=$&vmid rise=1 td=$&pi_m
      * An sclk edge more than 0.9 of a period after its interpolator crossing is the next one:
      * the converter lost an edge. Such a code is counted and left out of the shifts.
      let good = (edge + phase_m - pi_m) lt 0.9*period
      if good = 0
        let lost[0] = lost[0] + 1
      end
      if $scale = 1
        let nominal[m] = phase_m
        let valid[m] = good
      else
        let shift = phase_m - nominal[m]
        let shift = 1e12*abs(shift - period*(shift gt period/2) + period*(shift lt -period/2))
        if (shift gt worst) & (good = 1) & (valid[m] = 1)
          let worst = shift
        end
      end
      let m = m + 1
    end
    if $scale = 1.05
      set shift_plus = "$&worst"
    end
    if $scale = 0.95
      set shift_minus = "$&worst"
    end
  end

  let value = lost[0]
  set lost_edges = "$&value"
  let lost[0] = 0
  if $halfmode = 0
    echo "shift_plus5_max_full_ps = $shift_plus"
    echo "shift_minus5_max_full_ps = $shift_minus"
    echo "lost_edges_full = $lost_edges"
  end
  if $halfmode = 1
    echo "shift_plus5_max_half_ps = $shift_plus"
    echo "shift_minus5_max_half_ps = $shift_minus"
    echo "lost_edges_half = $lost_edges"
  end
end
.endc
.end
