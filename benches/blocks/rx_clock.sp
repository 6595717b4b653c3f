read clock from the forwarded clock pads to sclk, sclk_b and the phase detector, codes held, 1 GHz and 500 MHz
* cells: cml_bias pad_esd ck_ac cml_buf cml_quad cml_pi cml_dcc cml2cmos_diff clkdrv replica strongarm edge_latch duty_sense retime_lat div2
* timeout: 1800
.include header.spice
.include cells.spice

* SOLVER
* reltol=5e-4 and a 15 ps maximum step. Against reltol=2e-4 and a 5 ps step at typical and code
* 0 they moved the delays by 0.3 to 0.6 ps and the replica by up to 1.4 ps, at under half the CPU.
.option klu reltol=5e-4
.save v(rck_p) v(rck_n) v(xck.p_p) v(xck.p_n) v(xck.c_p) v(xck.c_n) v(sclk) v(sclk_b) v(xck.ref) v(xck.rep)
+ v(ck_rx500) v(vdd)

* READ CLOCK
* A copy of the rx_clock level, which the block benches cannot include from their run folders.
.subckt rx_clock rck_p rck_n half
+ dcc0 dcc1 dcc2 dcc3 dcc4 dcc5 dcc6 chop dclk q_duty
+ pi0 pi1 pi2 pi3 pi4 pi5 pi6 pi7 q_dll
+ sclk sclk_b nbias vdd vss

* FORWARDED CLOCK
xac rck_p rck_n a_p a_n vdd vss ck_ac
xbuf a_p a_n b_p b_n nbias vdd vss cml_buf
xquad b_p b_n i_p i_n q_p q_n nbias half vdd vss cml_quad
xpi i_p i_n q_p q_n pi0 pi1 pi2 pi3 pi4 pi5 pi6 pi7 half p_p p_n nbias vdd vss cml_pi
xdcc p_p p_n c_p c_n nbias dcc0 dcc1 dcc2 dcc3 dcc4 dcc5 dcc6 half vdd vss cml_dcc
xcvt c_p c_n cko cko_b vdd vss cml2cmos_diff
* clkdrv inverts, so sclk takes the converter's out_b and rises with cko
xcd cko_b cko sclk sclk_b vdd vss clkdrv
xw_a_p a_p vss cparasitic c=4f
xw_a_n a_n vss cparasitic c=4f
xw_b_p b_p vss cparasitic c=6f
xw_b_n b_n vss cparasitic c=6f
xw_i_p i_p vss cparasitic c=4f
xw_i_n i_n vss cparasitic c=4f
xw_q_p q_p vss cparasitic c=4f
xw_q_n q_n vss cparasitic c=4f
xw_p_p p_p vss cparasitic c=4f
xw_p_n p_n vss cparasitic c=4f
xw_c_p c_p vss cparasitic c=4f
xw_c_n c_n vss cparasitic c=4f
xw_cko cko vss cparasitic c=6f
xw_cko_b cko_b vss cparasitic c=6f
xw_sclk sclk vss cparasitic c=16f
xw_sclk_b sclk_b vss cparasitic c=16f
xw_sp sp vss cparasitic c=4f
xw_sp_b sp_b vss cparasitic c=4f

* SPACING SENSOR
* The duty sensor reads a latch set by sclk rising and reset by sclk_b rising, so its pair
* carries a DC component exactly when the rising-edge spacing is off half a period.
xspace sclk sclk_b sp sp_b vdd vss edge_latch
xduty sp sp_b chop dclk q_duty vdd vss duty_sense

* START STATE
* The forwarded clock is AC coupled, so at DC the converters sit at their switching points and
* the latch holds no state. The first transient point starts from converters low, latch reset
* and pulse gates idle, to avoid an operating point that Newton cannot settle. The sensor
* filters start at the mean of a half-period spacing, because they take microseconds to get there.
.ic v(cko)=0 v(cko_b)={vdd} v(ref)=0 v(ref_b)={vdd}
.ic v(xspace.q_set)=0 v(xspace.q_reset)={vdd}
.ic v(xspace.set_b)={vdd} v(xspace.reset_b)={vdd}
.ic v(xduty.filter_a)={vdd/2} v(xduty.filter_b)={vdd/2}

* PHASE DETECTOR
* A reference converter on the un-rotated clock, sampled by a strongarm that the replica
* clocks, so the slicer aperture cancels at the detector's null. The reference converter
* also drives a clkdrv that drives nothing, so it carries the same load and delay as xcvt.
* The replica's output wire is routed like sclk's.
xref b_p b_n ref ref_b vdd vss cml2cmos_diff
xref_load ref_b ref ref_load ref_load_b vdd vss clkdrv
xrep sclk rep vdd vss replica
xpd ref ref_b rep q_dll q_dll_b vdd vss strongarm
xw_ref ref vss cparasitic c=6f
xw_ref_b ref_b vss cparasitic c=6f
xw_ref_load ref_load vss cparasitic c=4f
xw_ref_load_b ref_load_b vss cparasitic c=4f
xw_rep rep vss cparasitic c=16f

.ends rx_clock

* MODE AND CODE
.param halfmode=0 code=0
.param period={1n + halfmode*1n}
.param level={vdd}
.param clock_delay=0.5n

* SUPPLIES
vdd vdd 0 {vdd}
vddq vddq 0 {vddq}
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
xesd_p rck_p vddq 0 pad_esd
xesd_n rck_n vddq 0 pad_esd
xw_rck_p rck_p 0 cparasitic c=8f
xw_rck_n rck_n 0 cparasitic c=8f

* CODES
* The interpolator code is held from the start, the duty code at mid-range and the sensor idle.
vpi0 pi0 0 {level*(floor(code/1) - 2*floor(code/2))}
vpi1 pi1 0 {level*(floor(code/2) - 2*floor(code/4))}
vpi2 pi2 0 {level*(floor(code/4) - 2*floor(code/8))}
vpi3 pi3 0 {level*(floor(code/8) - 2*floor(code/16))}
vpi4 pi4 0 {level*(floor(code/16) - 2*floor(code/32))}
vpi5 pi5 0 {level*(floor(code/32) - 2*floor(code/64))}
vpi6 pi6 0 {level*(floor(code/64) - 2*floor(code/128))}
vpi7 pi7 0 {level*(floor(code/128) - 2*floor(code/256))}
vdcc0 dcc0 0 0
vdcc1 dcc1 0 0
vdcc2 dcc2 0 0
vdcc3 dcc3 0 0
vdcc4 dcc4 0 0
vdcc5 dcc5 0 0
vdcc6 dcc6 0 {level}
vchop chop 0 0
vdclk dclk 0 0

xck rck_p rck_n half dcc0 dcc1 dcc2 dcc3 dcc4 dcc5 dcc6 chop dclk q_duty
+ pi0 pi1 pi2 pi3 pi4 pi5 pi6 pi7 q_dll sclk sclk_b nbias vdd 0 rx_clock

* SLICER CLOCK LOADS
* As the read path places them. The slicers see 20 mV, so they decide at once and never hold
* the solver on a balanced ramp.
vload_p load_p 0 {0.7*level + 0.02}
vload_n load_n 0 {0.7*level}
xeven load_p load_n sclk even even_b vdd 0 strongarm
xodd load_p load_n sclk_b odd odd_b vdd 0 strongarm
xretime even sclk_b retimed vdd 0 retime_lat
xdiv500 sclk sclk_b rst_n ck_rx500 ck_rx500_b vdd 0 div2
xdiv250 ck_rx500 ck_rx500_b rst_n ck_rx250 ck_rx250_b vdd 0 div2
xw_even even 0 cparasitic c=2f
xw_rx500 ck_rx500 0 cparasitic c=8f
xw_rx500_b ck_rx500_b 0 cparasitic c=8f
xw_rx250 ck_rx250 0 cparasitic c=12f
xw_rx250_b ck_rx250_b 0 cparasitic c=12f
* reset released after the first few periods; the dividers' phase is not measured here
vrst rst_n 0 pwl(0 0 {4*period + period/4} 0 {4*period + period/4 + 50p} {level})

.control
* RUNS
* Each run holds its code from the start. The interpolator's start-up transient moves the sclk
* spacing for about 10 ns at 1 GHz and 19 ns at 500 MHz, so the two edges measured come after
* that. Values that outlive a run are kept as strings, since each run opens a new plot.
set full_codes = ( 0 96 )
set half_codes = ( 32 )

foreach halfmode 0 1
  if $halfmode = 0
    set period = 1e-9
    set settle = 10e-9
    set codes = ( $full_codes )
  else
    set period = 2e-9
    set settle = 19e-9
    set codes = ( $half_codes )
  end
  set worst_pi = -1
  set worst_converter = -1
  set spacing = 0
  set divider = 1
  set duty = 0
  set pad_to_ref = 0
  set replica = 0
  set runts = 0
  set runs = 0

  foreach code $codes
    alterparam halfmode=$halfmode
    alterparam code=$code
    reset
    let stop = $settle + 3.2*$period
    tran 5p $&stop 0 15p

    let period = $period
    let vmid = mean(v(vdd))/2
    let pi_diff = v(xck.p_p) - v(xck.p_n)
    let dcc_diff = v(xck.c_p) - v(xck.c_n)
    let pad_diff = v(rck_p) - v(rck_n)

    * TWO EDGES
    * Each delay runs from a crossing to the first edge after it, averaged over two periods.
    let pi_to_sclk = 0
    let converter_to_sclk = 0
    let spacing = 0
    let high = 0
    let pad_to_ref = 0
    let replica = 0
    let short = 0
    let k = 0
    while k < 2
      let from = $settle + k*period
      meas tran pi_k when pi_diff=0 rise=1 td=$&from
      meas tran rise_k when v(sclk)=$&vmid rise=1 td=$&pi_k
      let before = rise_k - period/2
      meas tran dcc_k when dcc_diff=0 rise=1 td=$&before
      meas tran fall_k when v(sclk)=$&vmid fall=1 td=$&rise_k
      meas tran next_k when v(sclk)=$&vmid rise=1 td=$&fall_k
      meas tran rise_b_k when v(sclk_b)=$&vmid rise=1 td=$&rise_k
      meas tran rep_k when v(xck.rep)=$&vmid rise=1 td=$&rise_k
      meas tran pad_k when pad_diff=0 rise=1 td=$&from
      meas tran ref_k when v(xck.ref)=$&vmid rise=1 td=$&pad_k
      let pi_to_sclk = pi_to_sclk + (rise_k - pi_k)/2
      let converter_to_sclk = converter_to_sclk + (rise_k - dcc_k)/2
      let spacing = spacing + (rise_b_k - rise_k - period/2)/2
      let high = high + (fall_k - rise_k)/2
      let pad_to_ref = pad_to_ref + (ref_k - pad_k)/2
      let replica = replica + (rep_k - rise_k)/2
      let short = short + (fall_k - rise_k lt 0.4*period) + (next_k - fall_k lt 0.4*period)
      let k = k + 1
    end

    * DIVIDER
    * ck_rx500 is high for one sclk period.
    let from = $settle
    meas tran div_rise when v(ck_rx500)=$&vmid rise=1 td=$&from
    meas tran div_fall when v(ck_rx500)=$&vmid fall=1 td=$&div_rise
    let divider = (div_fall - div_rise)/period

    * WORST OVER THE CODES
    let value = 1e12*pi_to_sclk
    echo "code $code at $period s: pi_to_sclk $&value ps"
    if value gt $worst_pi
      set worst_pi = "$&value"
    end
    let value = 1e12*converter_to_sclk
    echo "code $code at $period s: converter_to_sclk $&value ps"
    if value gt $worst_converter
      set worst_converter = "$&value"
    end
    let value = 1e12*spacing
    echo "code $code at $period s: sclk_b rising $&value ps off half a period after sclk"
    if abs(value) gt abs($spacing)
      set spacing = "$&value"
    end
    let value = divider
    if abs(value - 1) gt abs($divider - 1)
      set divider = "$&value"
    end
    let value = $runts + short
    set runts = "$&value"

    * SUMS FOR THE MEANS
    let value = $duty + high/period
    set duty = "$&value"
    let value = $pad_to_ref + 1e12*pad_to_ref
    set pad_to_ref = "$&value"
    let value = $replica + 1e12*replica
    set replica = "$&value"
    let value = $runs + 1
    set runs = "$&value"
  end

  let duty = $duty/$runs
  let pad_to_ref = $pad_to_ref/$runs
  let replica = $replica/$runs
  let error = replica - pad_to_ref
  if $halfmode = 0
    echo "pi_to_sclk_ps = $worst_pi"
    echo "converter_to_sclk_ps = $worst_converter"
    echo "spacing_error_ps = $spacing"
    echo "sclk_duty = $&duty"
    echo "pad_to_ref_ps = $&pad_to_ref"
    echo "replica_ps = $&replica"
    echo "replica_error_ps = $&error"
    echo "runts = $runts"
    echo "divider_ratio = $divider"
  else
    echo "pi_to_sclk_half_ps = $worst_pi"
    echo "converter_to_sclk_half_ps = $worst_converter"
    echo "spacing_error_half_ps = $spacing"
    echo "sclk_duty_half = $&duty"
    echo "pad_to_ref_half_ps = $&pad_to_ref"
    echo "replica_half_ps = $&replica"
    echo "replica_error_half_ps = $&error"
    echo "runts_half = $runts"
    echo "divider_ratio_half = $divider"
  end
end
.endc
.end
