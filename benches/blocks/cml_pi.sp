read clock chain, forwarded clock to sclk through cml_quad and cml_pi, 256 codes a turn at 1 GHz
* cells: cml_bias pad_esd ck_ac cml_buf cml_quad cml_pi cml_dcc cml2cmos_diff clkdrv strongarm retime_lat div2
* timeout: 14400
.include header.spice
.include cells.spice

* SOLVER
* The maximum step sets the phase error here, not the tolerance: the truncation control never
* cuts a 200th of a period, and halving that step and reltol together moved no code's phase by
* more than 0.18 ps at slow and 0.26 ps at fast in full mode, where a 100th left errors up to
* 1.1 ps. In half mode the same 200th is 10 ps and moves every code by about 0.7 ps together,
* which cancels in every figure that mode prints. At that step a run takes one to two CPU
* hours, hence the time-out above.
.option klu reltol=2e-4
.save v(p_p) v(p_n) v(c_p) v(c_n) v(cko) v(sclk) v(ck_rx500) v(ck_rx250) v(vdd) i(vdd_pi) i(vdd_quad)

* MODE AND STIMULUS
* Each code is held two clock periods plus the nominal phase step of its increment, 1/256 of a
* period, so the code change keeps its place against the interpolator's edge while the phase
* walks a whole turn. The supply runs are in cml_pi_supply.sp.
.param halfmode=0 scale=1 lead=0.5n
.param period={1n + halfmode*1n}
.param hold={2*period + period/256}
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
* Bit k toggles every 2^k holds, through 100 ohm with 30 ps edges.
vbit0 bit0 0 pulse(0 {level} {first + hold - 15p} 30p 30p {hold - 30p} {2*hold})
vbit1 bit1 0 pulse(0 {level} {first + 2*hold - 15p} 30p 30p {2*hold - 30p} {4*hold})
vbit2 bit2 0 pulse(0 {level} {first + 4*hold - 15p} 30p 30p {4*hold - 30p} {8*hold})
vbit3 bit3 0 pulse(0 {level} {first + 8*hold - 15p} 30p 30p {8*hold - 30p} {16*hold})
vbit4 bit4 0 pulse(0 {level} {first + 16*hold - 15p} 30p 30p {16*hold - 30p} {32*hold})
vbit5 bit5 0 pulse(0 {level} {first + 32*hold - 15p} 30p 30p {32*hold - 30p} {64*hold})
vbit6 bit6 0 pulse(0 {level} {first + 64*hold - 15p} 30p 30p {64*hold - 30p} {128*hold})
vbit7 bit7 0 pulse(0 {level} {first + 128*hold - 15p} 30p 30p {128*hold - 30p} {256*hold})
rbit0 bit0 code0 100
rbit1 bit1 code1 100
rbit2 bit2 code2 100
rbit3 bit3 code3 100
rbit4 bit4 code4 100
rbit5 bit5 code5 100
rbit6 bit6 code6 100
rbit7 bit7 code7 100

.control
set codes = 256

foreach halfmode 0
  * Values that outlive a run are kept as strings, since each run opens a new plot.
  if $halfmode = 0
    set mode = full
    set period = 1e-9
    set curve_file = cml_pi_phase_full.txt
  else
    set mode = half
    set period = 2e-9
    set curve_file = cml_pi_phase_half.txt
  end

  * CHANGE INSTANT
  * A short run at code 0 finds the interpolator's rising crossing, and the codes change 0.3 of a
  * period after it, so the measured crossing comes 1.7 periods after its change at every corner.
  * This run only places the change, so it keeps the coarse step.
  alterparam halfmode=$halfmode
  alterparam scale=1
  reset
  let tmax = $period/25
  let stop = 16n + 3*$period
  tran 5p $&stop 0 $&tmax
  let pi_diff = v(p_p) - v(p_n)
  let from = 16n
  meas tran pi_zero when pi_diff=0 rise=1 td=$&from
  let lead = pi_zero - 16n + 0.3*$period
  set lead = "$&lead"

  * SWEEP
  alterparam lead=$lead
  reset
  let stop = 16n + $lead + ($codes + 1)*(2*$period + $period/256) + 4*$period
  let tmax = $period/200
  tran 5p $&stop 0 $&tmax
  let period = $period
  let hold = 2*period + period/256
  let first = 16n + $lead
  let count = $codes
  let vmid = mean(v(vdd))/2
  let pi_diff = v(p_p) - v(p_n)
  let dcc_diff = v(c_p) - v(c_n)

  * PHASE PER CODE
  * The phase is taken against the forwarded clock's source edge, 30 ps after the pulse starts,
  * with a trig-targ measure: a measured instant keeps only seven digits, a tenth of a picosecond
  * this far into the run, and the pad's slow crossing picks up several picoseconds of
  * interpolation error from one period to the next. The pad lags the source by a fixed delay.
  let phase = vector(count + 1)
  let pi_delay = vector(count + 1)
  let dcc_delay = vector(count + 1)
  let driver_delay = vector(count + 1)
  let margin = period
  let k = 0
  while k <= count
    let change = first + k*hold
    let from = change + 1.2*period
    meas tran pi_k when pi_diff=0 rise=1 td=$&from
    let before = pi_k - period
    let quarter_before = pi_k - period/4
    let edge = 0.53n + period*floor((before - 0.53n)/period + 1)
    meas tran phase_k trig at=$&edge targ v(sclk) val=$&vmid rise=1 td=$&pi_k
    meas tran pi_delay_k trig pi_diff val=0 rise=1 td=$&quarter_before targ v(sclk) val=$&vmid rise=1 td=$&pi_k
    meas tran dcc_delay_k trig dcc_diff val=0 rise=1 td=$&quarter_before targ v(sclk) val=$&vmid rise=1 td=$&pi_k
    let phase[k] = phase_k
    let pi_delay[k] = pi_delay_k
    let dcc_delay[k] = dcc_delay_k
    meas tran driver_delay_k trig v(cko) val=$&vmid rise=1 td=$&quarter_before targ v(sclk) val=$&vmid rise=1 td=$&pi_k
    let driver_delay[k] = driver_delay_k
    meas tran pi_near when pi_diff=0 rise=1 td=$&change
    if pi_near - change lt margin
      let margin = pi_near - change
    end
    let k = k + 1
  end
  let gap = 1e12*margin
  echo "$mode mode: the nearest interpolator rising crossing comes $&gap ps after a code change"
  let step = phase[1,count] - phase[0,count - 1]
  let step = 1e12*(step - period*(step gt period/2) + period*(step lt -period/2))

  * PHASE CURVE FILE
  * The phase is unwrapped from code 0, so the curve climbs one period over the turn.
  let curve = vector(count)
  let curve[0] = 1e12*phase[0]
  let k = 1
  while k < count
    let curve[k] = curve[k - 1] + step[k - 1]
    let k = k + 1
  end
  set sweep = $curplot
  setplot new
  let code = vector($codes)
  let phase_ps = {$sweep}.curve
  let step_ps = {$sweep}.step
  wrdata $curve_file phase_ps step_ps
  setplot $sweep

  let value = maximum(step)
  set step_max = "$&value"
  let value = minimum(step)
  set step_min = "$&value"
  let value = mean(step)*length(step)
  set turn = "$&value"
  let value = minimum(step) gt 0
  set monotonic = "$&value"
  let value = 1e12*mean(pi_delay)
  set pi_to_sclk = "$&value"
  let value = 1e12*mean(dcc_delay)
  set converter_to_sclk = "$&value"
  let dcc_part = 1e12*mean(pi_delay - dcc_delay)
  let converter_part = 1e12*mean(dcc_delay - driver_delay)
  let driver_part = 1e12*mean(driver_delay)
  echo "$mode mode split of the interpolator to sclk: cml_dcc $&dcc_part ps, cml2cmos_diff $&converter_part ps, clkdrv $&driver_part ps"

  * SCLK EDGES AND RUNTS
  * A failed measure keeps its old value, so every loop is also bounded by a count.
  let window_from = first
  let window_to = first + count*hold
  let limit = 3*count + 10
  let shortest = 0.4*period
  let edges = 0
  let runts = 0
  let guard = 0
  meas tran rise_t when v(sclk)=$&vmid rise=1 td=$&window_from
  while (rise_t lt window_to) & (guard lt limit)
    let guard = guard + 1
    meas tran fall_t when v(sclk)=$&vmid fall=1 td=$&rise_t
    meas tran next_t when v(sclk)=$&vmid rise=1 td=$&fall_t
    let edges = edges + 1
    if fall_t - rise_t lt shortest
      let runts = runts + 1
    end
    if next_t - fall_t lt shortest
      let runts = runts + 1
    end
    let rise_t = next_t
  end
  set sclk_edges = "$&edges"
  set runts = "$&runts"

  * DIVIDER PHASE
  * Each divider output must rise once in every pair of its clock's rising edges. The windows
  * open a little before each clock edge, because a measure can miss a crossing in the time
  * step that holds its start.
  let slips = 0
  let guard = 0
  meas tran window when v(sclk)=$&vmid rise=1 td=$&window_from
  while (window lt window_to) & (guard lt limit)
    let guard = guard + 1
    let past = window + period/4
    meas tran window_end when v(sclk)=$&vmid rise=2 td=$&past
    let opening = window - period/4
    meas tran cross1 when v(ck_rx500)=$&vmid rise=1 td=$&opening
    meas tran cross2 when v(ck_rx500)=$&vmid rise=2 td=$&opening
    if cross1 ge window_end - period/4
      let slips = slips + 1
    end
    if cross2 lt window_end - period/4
      let slips = slips + 1
    end
    let window = window_end
  end
  let guard = 0
  meas tran window when v(ck_rx500)=$&vmid rise=1 td=$&window_from
  while (window lt window_to) & (guard lt limit)
    let guard = guard + 1
    let past = window + period/2
    meas tran window_end when v(ck_rx500)=$&vmid rise=2 td=$&past
    let opening = window - period/2
    meas tran cross1 when v(ck_rx250)=$&vmid rise=1 td=$&opening
    meas tran cross2 when v(ck_rx250)=$&vmid rise=2 td=$&opening
    if cross1 ge window_end - period/2
      let slips = slips + 1
    end
    if cross2 lt window_end - period/2
      let slips = slips + 1
    end
    let window = window_end
  end
  set divider_slips = "$&slips"

  * CURRENTS
  meas tran pi_supply avg i(vdd_pi) from=$&window_from to=$&window_to
  meas tran quad_supply avg i(vdd_quad) from=$&window_from to=$&window_to
  let value = -1000*pi_supply
  set current_pi = "$&value"
  let value = -1000*quad_supply
  set current_quad = "$&value"

  if $halfmode = 0
    echo "monotonic_full = $monotonic"
    echo "step_max_full_ps = $step_max"
    echo "step_min_full_ps = $step_min"
    echo "turn_full_ps = $turn"
    echo "sclk_edges_full = $sclk_edges"
    echo "divider_slips_full = $divider_slips"
    echo "runts_full = $runts"
    echo "current_pi_full_ma = $current_pi"
    echo "current_quad_full_ma = $current_quad"
    echo "pi_to_sclk_ps = $pi_to_sclk"
    echo "converter_to_sclk_ps = $converter_to_sclk"
  end
  if $halfmode = 1
    echo "monotonic_half = $monotonic"
    echo "step_max_half_ps = $step_max"
    echo "step_min_half_ps = $step_min"
    echo "turn_half_ps = $turn"
    echo "sclk_edges_half = $sclk_edges"
    echo "divider_slips_half = $divider_slips"
    echo "runts_half = $runts"
    echo "current_pi_half_ma = $current_pi"
    echo "current_quad_half_ma = $current_quad"
  end
end
.endc
.end
