Design failures
===============

Each note gives what failed, its cause and the fix. All were met at the typical
corner unless a corner is named.

CML clock chain
---------------

* **CML unit infeasible.** A 4/0.3 um tail needed nbias = 0.90 V for 0.5 mA
  and could not hold 0.6 V across 1.2 kohm at slow, and a 4/0.13 um switch
  left the tail about 0.15 V at the crossing. The unit is now a 16/0.3 um tail
  and an 8/0.13 um switch pair, with nbias near 0.57 V.
* **cml_bias, first OTA.** Its PMOS mirror diode took 0.7 V, so the NMOS input
  pair ran in triode and I·R came out at 0.51 V (0.29 V at slow). The OTA now
  drives a PMOS into a quarter-unit NMOS diode that forms nbias.
* **cml_bias oscillated at fast.** The loop crossed over above the nbias pole.
  A 10 uA OTA tail, a 1 pF dominant pole and 600 fF on nbias fixed it. A
  250 fC kick on nbias now recovers within 50 ns at all three corners.
* **cml_dcc step too small at mid-code.** With 1 um switches on every bit the
  MSB source was starved and the step was 0.065 %/LSB. Switch widths now scale
  with the bit weight, giving 0.177 %/LSB.
* **Clock fundamental too low.** A 37 fF cap across the cml_dcc outputs left
  1042 mVppd at the multiplexer pins, and more driver units made it worse
  because they load the dcc. The cap was removed and the DAC LSB raised.
* **DCC range.** A 6-bit DCC of +-5 % cannot cover a 45 mV sensor offset plus
  a 3 % clock error at slow, where one trip code clips and the mean leaves
  21 ps of even/odd. cml_dcc has 7 bits and +-11.6 % at typical.

* **I·R_L under 0.6 V at slow.** The replica loop held the drop of half its
  load at a quarter of vdd, so I·R_L followed vdd/2 and came out at 0.562 V at
  slow. The input latches of cml_pmux settle to about 95 % of it, which left
  11 mV above the 550 mV row before any extraction. The replica load is now
  split 0.45 to 0.55 at the tap, so the whole load drops 0.55 vdd: 0.622,
  0.664 and 0.700 V at slow, typical and fast on the cml_bias block bench, and
  0.6 V or more at every crossing.

* **DCC half mode disturbed full mode.** A second switched current source on
  each bit's source node moved the code-0 end by 0.4 % and the mid-code step
  from 0.21 to 0.26 % at slow, through the extra drain junctions on the
  steering nodes. The bit sources are left as they were, and their gates are
  switched between nbias and a local 2:1 mirror when ``half`` is high.

Write multiplexer and converters
--------------------------------

* **cml_pmux latch swing.** With the first CML unit the latches swung 0.50 to
  0.53 V, under the 0.55 V a latch needs, because the three-high latch left the
  tail 0.25 to 0.35 V. The revised unit gives 0.568 V at typical.
* **Selector pair sized by area alone.** 64/0.13 um gave 3.5 mV, not 1.9 mV,
  because the kit's length mismatch does not scale with area and adds 2.1 mV
  at L = 0.13 um. The pair is 32/0.3 um, 1.8 mV.
* **cml2cmos polarity and pulse-width distortion.** The first output was taken
  from the wrong side of the mirror, and the slower falling edge of the mirror
  amplifier gave 10.8 ps of distortion. The output now comes from the in_n
  side and a 2.5 um PMOS in the first inverter brings it to 0.2 ps.
* **div2 q/q_b skew.** q_b lagged q by 57 ps from a third inverter and led it
  by 72 ps from the slave node. A fast state inverter and a weak cross-coupled
  pair give 11.5 ps.
* **Divider start phase.** Reset released 75 ps before a clock edge made the
  dividers start one cycle early. Reset is released between edges, in the
  block benches and in the lane.

Pad side
--------

* **Pre-driver edges too slow.** The pod_drv gate is about 100 fF, and the
  first cut gave 79 ps rise. A 4 um NAND and a 7/17 um last inverter give
  48/47 ps.
* **Pad capacitance above pad_esd.** pad_esd is 200 fF, but the whole pad in
  write mode is 322 fF. The off pod_drv adds 48 fF and the off odt 74 fF. This
  is kept and simulated as it is.
* **Bench line stopped with timestep too small.** ngspice's lossless line and
  the devices on the pad did not converge where the driver released the pad.
  ``rel=10`` on the line fixed it.

Read receiver
-------------

* **StrongARM history-dependent offset.** A NAND latch on the regeneration
  nodes loaded them differently after each decision. Set inverters now isolate
  them, PMOS equalisers complete the reset, and the inverters are skewed to
  0.5 V so that both do not fire while the nodes pause near 0.59 V. A 1.1 mV
  history-dependent offset remains open.
* **StrongARM slow at the lowest reference.** At a 0.6 V reference the NMOS
  pair has about 0.1 V of overdrive, and clock-to-q at 10 mV is 538 ps. This
  is open. The read eye centre lies near 0.84 V, where it is 352 ps.
* **Reference DAC too heavy to simulate.** A 320-unit string with a 7-level
  tree (857 devices, two in the slice) made each receive-side run several
  minutes long. The DAC is now a rppd R-2R ladder switched by inverters on
  vddq and a resistive summing node (45 devices), with the same transfer and
  DNL of 0.001 LSB. Its 63 to 64 carry gives a 2.7 LSB glitch that settles in
  63 ns, which is accepted because the code changes only in calibration.

Read clock
----------

* **Delay-line modes.** Gate loads with L = 0.5 um raised the unit delay only
  1.3 times in half mode. Loads of 0.3/2 um give 1.9 times.
* **Delay-line fine span.** Binary gate loads of L = 0.2 um spanned only 0.93
  coarse units. L = 0.33 um gives about 1.3 units, kept under 2 so that the
  fine step at slow stays under 5 ps.
* **Long chains miss the operating point.** Newton and gmin stepping failed on
  the line's 75 stages in series. ``.option gminsteps=40`` lets source stepping
  converge quickly.
* **clkdrv skew.** The first pass gate sat in front of the last inverter,
  which then saw a slow edge, and sclk_b rose 12 ps before sclk fell. The pass
  gate now sits at the input, matched to the first inverter of the other path,
  and the skew is under 2 ps.
* **Replica too slow.** Five middle stages gave 425 ps. One stage gives 199 ps.
* **Delay line at slow, open.** The dcdl block bench at slow gives a full-mode
  fine step of 5.21 ps at code 15 to 16 (target 5 ps, every other step 4.0 to
  4.7 ps), and in half mode the duty cycle drifts from 0.498 to 0.461 over the
  fine code, because the fine loads depend on the drivers' P/N balance. A
  shorter fine gate and matched NMOS and PMOS fine loads are the proposed
  fixes, not yet simulated.

* **Receive operating point.** Every receive clock run reached source stepping
  after both gmin methods failed, with a singular-matrix warning at an internal
  node of duty_sense's rhigh. The forwarded clock is AC coupled, so at DC the
  converter sits at its switching point and the delay line, driver and sensor
  start metastable. Newton then drove the high-impedance sensor filter to
  kilovolts, where the kit's rhigh loses its conductance and its internal node
  goes singular. ``rx_clock`` now starts the transient from a decided state
  with ``.ic`` (converter low, latch reset, sensor filters at vdd/2), and one
  solver setting converges on every deck at all three corners.
* **Spacing latch race.** With minimum-size latch devices the nulled spacing
  error reached -7 ps over 8 mismatch samples. The latch node rose 67 ps after
  the pulse, so the set pulse ended while the latch was still flipping. An
  8 um pulse-input PMOS, 4/2 um output buffers and a 3-stage pulse chain now
  cover the flip about three times at every corner.
* **Unsettled sensor filters offset the spacing reading.** In the receive deck
  the sp pair read 4 mV (about 1.7 ps) off the measured spacing, because the
  filters started at the rails and their charging currents loaded sp and sp_b
  unequally. The filters start at vdd/2, which leaves 0.3 ps.
* **Simulated timing not converged.** At ``reltol=2e-3`` and the default
  truncation tolerance the lane's sclk edges came out 68 ps late against a
  ``reltol=5e-4`` run, growing along the delay line, which shows up as tens of
  ps of apparent sclk jitter. ``trtol=3`` cut that to 10 ps at 1.45 times the
  iterations, but then the characterisation's sensor ramp at fast stopped with
  a time step of 1e-22 s in a metastable comparator. The single setting keeps
  the default, so the lane's timing figures (receive spacing, pad to sclk)
  carried this error. Timing decks now have a setting of their own (Lane,
  "Timing setting left edges apart").

* **Delay in use too long for the supply step.** The model's read margin is
  lost to the 5 % supply step: the read clock path from the converter to sclk
  is about 1 ns at the smallest delay code at typical (1.5 ns at slow), so the
  DLL's first lock point leaves 1.2 to 2 ns of CMOS delay in use, which moves
  by 160 ps (typical) to 280 ps (slow) for a 5 % step before the next idle
  gap. A folded NAND delay line with switched-capacitor fine loads and a
  two-stage clkdrv was designed on copies of the cells (332 / 468 / 242 ps
  from converter to sclk at code 0 at typical / slow / fast, against about
  970 ps). A tap chain with a 5-level mux tree first gave 731 ps, because each
  tree level cost about 70 ps. The folded line is not installed: at slow in
  full mode its fine node's fall and rise delays differ by 133 ps at the top
  fine code, and its fine section spans 1.0 to 1.5 coarse units where the
  logic's linear code needs about two.
* **Switched-off gate loads.** Fine-step gate loads that are switched off
  still carry about 30 % of their on capacitance, which added about 60 ps at
  code 0 in the folded line. Switched capacitors behind full-drive switches
  took 30 ps of it back.
* **Floating mode-load plates.** A MIM mode load behind a series switch left
  its plate with no DC path while the switch was open, and with 62 of them
  neither gmin nor source stepping found the operating point. The MIM now sits
  on the signal node with its other plate switched to ground.
* **Start-up clamp on ground-switched caps.** With the switch open, the first
  falling edge of a node that starts high drove the plate below ground and the
  switch junction clamped it, which single-pulse benches read as a duty error
  growing by about 8 ps a cell. Delays are measured on the third edge of a
  running clock, after the plates have biased themselves.
* **Select trees and pass-gate returns are slow.** Each tristate or pass-gate
  select level cost 40 to 90 ps at typical, and a pass-gate return step 84 ps.
  Only a folded line of NAND gates reaches a short code 0.
* **Folded unit against fine step.** An inverter pair costs 50 / 72 / 36 ps
  and a NAND2 pair 70 / 99 / 52 ps at typical / slow / fast (FO1), so a folded
  unit is over 80 ps at slow, while the plan's fine step of 5 ps at slow with a
  fine section spanning two units needs a unit of 80 ps or less. Two folded
  lines half a cell apart average 68 ps at slow, but the half-cell offset
  cannot be matched by two inverters over corners and modes (steps of 41 and
  127 ps in half mode at typical).

* **Converter on the interpolator, three inversions.** The first converter on
  the interpolator kept an output inverter between its amplifier and
  ``clkdrv``, so sclk came after three CMOS inversions, about 55 ps each at
  slow. The converter is now two mirror amplifiers, one for each output, with
  a 3 um cross-coupled PMOS latch across them and no output inverter, and
  ``clkdrv`` takes both outputs.
* **Converter outputs skewed.** Without output inverters the two amplifier
  outputs first crossed 27 ps apart, because each output rises through its
  mirror's pole and falls through its pair. A 2:1 mirror balances the two
  edges, and the read clock deck gives a receive spacing of -2.5 / -5.5 /
  -1.9 ps at typical / slow / fast.
* **Replica could not match the reference path.** The reference converter
  first drove only the detector, while the rotated converter drives
  ``clkdrv``, so the replica had to make up a load difference that moves with
  the corner. A dummy ``clkdrv`` now loads the reference converter as
  ``clkdrv`` loads the other one, and the replica follows pad to reference
  within +0.7 / +16.1 / -8.1 ps at typical / slow / fast.
* **Replica trim node did not recharge.** With a weak first stage the
  replica's trim capacitor did not settle within half a period at slow, so
  the replica delay depended on the duty of sclk. The first stage is now a
  2.5/2.5 um inverter with the pull-up as wide as the pull-down.
* **Model eye above the lane's.** The model's read eye was 25.3 / 30.7 /
  22.7 % taller than the lane's at typical / slow / fast in the clean-clone CI
  run of e33fba4, which missed the agreement row. The model put the forwarded
  clock's edge at the pad with the read pulse's step crossing, but the clock
  legs end open at ``ck_ac`` and the data line ends in its termination, so the
  clock edge arrives 52 ps ahead of the data (429 ps flight against a 481 ps
  step crossing at typical). Shifted by that much, the model's waveform
  matched the lane's pad samples of that run within 5 mV rms. The read clock's
  start run now times the clock's flight from the DRAM bench's source edge to
  the pad, and the model takes its arrival from it. The comparison is a
  scratch script on that run's lane waves, not a committed bench.
* **Slicers decided early at the detector's null.** The detector decided 68 ps
  after the replica edge at typical (97 ps at slow), the slicer 33 ps after
  sclk (47 ps), because the detector samples a CMOS reference edge and the
  slicer a small data swing. With the clock's own flight in the model, the
  slicers decided 46 / 75 / 32 ps ahead of the eye's centre, which lies about
  15 ps after the forwarded clock edge at the pad. The replica is now trimmed
  shorter by that much at typical: a 10 um delay-stage pull-down, a 14 um
  output pull-up and the smallest MIM trim take it from 95.8 to 59.3 ps on
  the replica bench (138.6 to 85.2 ps at slow, 69.8 to 42.6 ps at fast), and
  its faster edge takes 4.0 / 7.0 / 3.2 ps off the detector's aperture on the
  regenerated records. Only the rising edge clocks the detector, so the
  pull-up stays 2.5 um and the sclk load grows by 7.5 um of gate, which the
  matched load follows.
* **A measure named with "error" failed the runner.** The runner fails any log
  line that holds the word error, which a measure named after a spacing error
  matched. Such measures carry other names.

Read margin attempts
~~~~~~~~~~~~~~~~~~~~

The specification's read margin (at least 0.30 UI, from the model) was missed
at typical and slow with the CMOS delay line. Four attempts were made, each
scored by the model bench or by the model on a corner's record.

1. **Least-delay DLL acquisition** (review finding D1) in the logic and the
   model, with a guard of 8 linear codes. Read margin at the logic's codes
   -0.09 / -0.28 / 0.44 UI at typical / slow / fast (clean-clone CI run), with
   1.48 / 1.96 / 1.03 ns from pad to sclk in use.
2. **Folded NAND delay line and a two-stage clkdrv**, on copies of the cells:
   332 / 468 / 242 ps from converter to sclk at code 0 on the block bench,
   against about 977 / 1405 / 698 ps. Not installed and not scored on the
   model, because its fine node's fall and rise delays differed by 133 ps at
   slow at the top fine code and its fine section spanned 1.0 to 1.5 coarse
   units.
3. **Two NAND folded lines half a cell apart, chosen by coarse0, fine loads
   on two nodes of opposite edge, clkdrv driving sclk through its pass gate**
   (640 transistors against 266), on a copy of the tree: 404 / 571 / 293 ps
   from converter to sclk at code 0 on the block bench, a mean coarse step of
   48 / 68 / 35 ps. The model bench on that copy gave 0.44 UI at typical (lock
   at 0.93 ns from pad to sclk) and -0.17 UI at slow. At slow the first lock
   point (0.95 ns) lay 3 ps below code 0 plus the guard, so the DLL took the
   next one, 1.45 ns from the pad, where the -5 % step moves the sampling
   instant by 211 ps. Not installed: it fails at slow, its duty error
   alternates by about 15 ps with the parity of the coarse code, its
   half-mode steps alternate between 41 and 127 ps, and it adds 370
   transistors to the lane's transient.
4. **The read phase in CML** (installed): the quadrature generator and the
   interpolator set the phase, and only the converter and ``clkdrv`` remain
   as CMOS after it (276 ps in the lane at slow). A 5 % supply step then moves
   pad to sclk by 19 to 25 ps at typical and fast (41 and 57 ps at
   slow), where the delay line moved it by 160 to 280 ps. The logic trained on
   each corner's record (``tests/cases/char_*.json``) and the model's margin
   at its codes give 0.573 / 0.457 / 0.595 UI at typical / slow /
   fast; the model bench's own figures in CI are in the README.

Quadrature generator and interpolator
-------------------------------------

* **cml_quad, passive poles lost the signal.** Four poles from one CML stage and
  passive RC sections met the harmonic target (1.7 %) but left 26 mV at the
  network's input, because each section loaded the one before it. A
  degenerated linear stage now sits between the passive sections, and the
  passive pole after the shaper has four times its load's impedance.
* **cml_quad, too little gain.** One limiter on each output swung only 0.37 V
  into the interpolator's inputs. Three low-current gain stages (31 uA a side,
  9.6 kohm loads) now come before each limiter.
* **cml_quad, linear stage clipped at fast.** The third harmonic was 3.0 % at
  1 GHz and 4.1 % at 500 MHz with 0.5 V differential at the linear stage
  against its tail. More filtering ahead of it (250 fF on the shaper, 25 fF
  after it) and 2.4 kohm of degeneration fixed it.
* **cml_quad, half-mode network off by 2.8 degrees.** The extra low-pass
  capacitor was first set from an estimated gate load (86.7 degrees). It is
  now set on the ac phase at 500 MHz, 68 fF after the gain stages' tails were
  split.
* **cml_quad, DC through the low-pass side.** Any offset ahead of the network
  moves Q's rising and falling crossings in opposite directions. Mismatch
  seed 1 gave 46 and 132 degrees, and a 0.4 mV numerical offset alone split
  them by 2.4 degrees. A 0.8 pF, 50 kohm coupling at the network's input
  (40 ns) still carried 1 to 3 mV of its start-up offset into the measured
  window, and a 1 pF capacitor between the linear stage's sources took 4 ns
  to settle at slow in half mode. Every gain stage and limiter now has split
  tails joined by a capacitor, so no stage has gain at DC. Seed 1 then gave
  90.1 and 89.3 degrees at 1 GHz and 86.2 and 94.2 degrees at 500 MHz.
* **CMOS after the interpolator, mirror ratio.** A converter whose mirror ratio
  was raised without scaling its pair looked fast (230 to 257 ps from the
  cml_dcc input to sclk at slow) only because its threshold moved. The sclk
  duty was 58 to 63 %, and sclk and sclk_b were both high for 80 to 130 ps,
  which races the dividers.
* **CMOS after the interpolator, rising edge through the mirror pole.** A
  mirror amplifier, an inverter and a driver stayed at 305 to 325 ps at slow
  whatever the current, because sclk rose on the mirror's slow edge. With an
  odd number of inversions after the amplifier, sclk rises on its direct edge.
* **CMOS after the interpolator, slow edge without regeneration.** An
  amplifier driving one inverter left the sclk edge at the CML slope times the
  amplifier's gain (61 to 63 ps at fast against 57 ps today). A small inverter
  latch across the amplifier's outputs restores it. A three-inverter taper
  instead costs about 55 ps an inverter at slow (325 ps at 500 MHz).
* **cml_pi, not monotonic on the bench.** On the first cut's block bench the
  phase of sclk over the 256 codes ran in steps of -19.3 to 26.0 ps at slow
  in full mode and -5.2 to 11.0 ps at typical, against at most 5 ps. Most of
  it was the bench's own numerical error (next note); beneath it lay the row
  carry and the quadrant boundary errors of the notes after it. The input
  band limit (a series coupling of about 380 fF into a shunt, so that the
  quadrature generator's 1.2 kohm load sees about 190 fF), a second pole on
  the weighted sum, a keep-alive current on each pair and a partial 64th unit
  at the quadrant boundary did not change the figure.
* **cml_pi bench not resolved by the solver.** At the default tolerance and a
  maximum step of a 25th of a period the per-code phases carried 2.5 to
  3.4 ps rms of numerical error at typical and more at slow, so consecutive
  steps alternated in sign. The maximum step, not the tolerance, sets that
  error: the truncation control never cuts a 200th of a period, and halving
  that step and reltol together moved no code's phase by more than 0.18 ps at
  slow and 0.26 ps at fast, where a 100th left errors up to 1.1 ps. The
  benches now run at reltol=2e-4 and a 200th of a period. With the larger
  cell of the next note a run then takes one to two CPU hours, over the
  runner's hour, so the decks carry their own time-out.
* **cml_pi, phase early after a row carry.** At the resolved setting the
  phase at every code 8r + 8 sat about 1.7 ps early (steps of about 2.0 and
  5.4 ps either side against 3.9). Codes held from the start gave even steps
  (4.18 and 3.71 ps at 7 to 8 and 8 to 9), and a code held six periods read
  6.5 ps early on its first edge, 1.3 ps on the second and none on the third,
  so the error was dynamic. At a carry the row and column steering toggled
  seven column lines and two pairs of 4 um row switches at once; the NOR3
  column line took about 1 ns to rise, the B node of a row floated meanwhile,
  and the misrouted current and the switches' charge left 24 mV on the sum
  node for about two periods. A faster decoder alone (lines in about 100 ps)
  halved the error on the measured edge but worsened the first edge, since
  the switches' charge remained. Each unit now has its own gate and its own
  pair of switches to the I and Q tails, so every step moves one unit; the
  carry steps at typical are 3.8 to 4.1 ps. The cell grew from 440 to 952
  devices.
* **cml_pi, step at the quadrant boundary.** The step from code 63 to 64 was
  5.9 ps with codes held at typical, against 4.4 and 4.5 ps either side: 3.35
  ps from the 0.7-unit 64th unit, and 2.6 ps from swapping the polarity of
  the I pair at zero weight, because at 1 GHz that pair and its crossed dummy
  did not cancel; the pair's tail carried the drains of 64 off switches and
  the dummy's none. Each dummy tail now carries 64 off switches and the 64th
  unit is a whole one: the boundary step at typical fell to 4.59 ps (10.82 to
  7.77 ps in half mode), but not at slow (7.39 ps).
* **cml_pi, steps growing towards each axis at slow.** At slow the steps
  grew smoothly from 3.6 ps mid-quadrant to 6.5 ps near the Q axis. A linear
  weighting of the measured gate waves predicts the largest steps
  mid-quadrant, so the shape came from the mixing pairs: with 100 mV at their
  gates at slow, the 8 um pairs stayed linear and their gain rose with about
  the square root of the tail current, which crowds the phase change at the
  axes. Pairs of 32 um in moderate inversion follow the current more
  closely; the largest step at slow fell from 7.39 to 5.09 ps on codes 44 to
  80, at no extra current.
* **cml_quad, outputs not limited at slow.** The quadrature generator's
  output stage is linear at slow (225 mV in, 211 mV out on I, 174 mV on Q),
  so the network's amplitude ratio of about 1.2 reaches the interpolator and
  leaves the Q axis's steps about 1.5 times the I axis's. A wider output pair
  with a larger tail capacitor (228 and 188 mV, largest step 7.23 ps before
  the wider mixing pairs) and more gain in front (410 mV into the output
  stage, ratio 1.15, 6.91 ps) both left the output stage linear at 1 GHz
  into the interpolator's input load. A further limiting stage on each output
  is the likely fix and is not built (``quad_limiting``).
* **cml_pi, first edge after a boundary step.** The first edge after 63 to 64
  still lands 6.3 ps (typical) to 11.0 ps (slow) off the settled phase, and
  the second is settled. The swap switches' charge onto the AC-coupled gates
  is the likely cause, not tested. It matters where a read edge follows a
  code step within two periods; the lane's idle gaps are not yet checked
  against it, as the lane still runs the delay line.
* **cml_pi, headroom and floating tails.** Pairs DC-coupled at the quadrature
  generator's common mode left the tails near 0.16 V at slow, so the inputs
  are now AC coupled with the gates at 0.82 vdd. The tail of a pair without
  weight floated to 0.93 V and took about 4 ns to pull down, so two keep-alive
  units and a crossed dummy pair now sit on each tail. Code steps kicked the
  shared nbias, which cml_bias takes about 50 ns to restore, so the tail gate
  is filtered by 30 kohm and 1.3 pF.
* **cml_pi bench run time.** One pass of 256 codes, each held two periods,
  with the supply runs at eight codes, took about 30 CPU minutes a mode on
  the first cut at the default tolerance, so the full and half modes were
  split into two decks. At the resolved setting and with the per-unit
  decode a sweep takes 5,368 to 6,537 CPU s and the supply runs of both
  modes 2,942 to 3,201 CPU s at the locked corners, so the crossed corners
  in half mode are not run (``crossed_cml_pi``).
* **cml_pi, phase shape over a quadrant.** On the whole benches the steps
  over each quadrant rise from the smallest next to an axis to the largest
  between the axes and fall again, at every corner: 2.92 to 4.58 ps at
  typical at 1 GHz, and 5.34 to 11.16 ps at fast at 500 MHz, where the
  band-limited inputs are most nearly sines and the largest step (code 22 to
  23) misses 10 ps. It is the shape that a sum of two sines with equal unit
  weights gives. Mismatch seed 1 at typical adds up to 0.8 ps to the
  mid-quadrant steps (5.35 ps at 221 to 222). Unit weights graded against
  the shape, larger next to the axes, would even the steps; they are not
  built (``pi_monotonic``).
* **cml_pi bench, supply runs at slow.** The whole bench at slow in full mode
  swept its 256 codes (1.82 to 5.18 ps, monotonic) and then failed the
  sclk measure of the last code in each of its three supply runs (out of
  interval), so it printed no figures. A copy of the supply runs at slow with
  the waveforms written showed the cause: those runs stepped the code by 32
  at once, and over the codes 128 to 224 the interpolator's output carried a
  differential offset averaged over a period of +125 to +225 mV that did not
  settle within the 2.1 ns hold. At code 224 its low half-period shrank to a
  100 mV dip, cml2cmos_diff put out no edge for it, and sclk stayed high for
  1.86 ns and did not rise again before the run ended. Codes 32, 160 and 224 held from the start
  at slow give under 0.5 mV of offset, so the offset is left by the 32-code
  steps themselves, most of it after the quadrant boundaries at 128 and 192,
  where the swap switches of a pair at zero weight move. The supply runs
  are now a deck of their own (``cml_pi_supply.sp``) that holds each code
  four periods and an eighth and measures the third edge after its change,
  and the sweep decks print their figures without waiting for them. The
  phase loop steps one code at a time, so a 32-code step is the bench's
  own; what a boundary step leaves on the interpolator's AC-coupled gates,
  and how long it lasts, is measured on the lane's code steps with the
  interpolator in the lane (``interpolator_in_lane``).
* **cml_pi bench measures, checked on an ideal chain.** The sweep and the
  supply runs measure phases, steps, delays, runts, divider slips and
  currents in ngspice's control language. A copy of each deck with an ideal
  chain of behavioural sources in place of the cells
  (``tests/cases/cml_pi_ideal_chain.spice``, ``tests/test_cml_pi_bench.py``)
  must give the known figures: steps of a 256th of the period, 400 ps from
  the interpolator to sclk, shifts of 20 and 30 ps at +5 and -5 %, three
  runts for a glitch put into sclk, and a failure for an sclk that never
  toggles. The first ideal chain took each stage's delay at the code of the
  moment, so an edge in flight picked up the next code's step (3.9 ps on
  the delay and 125 ps on the -5 % shift); each stage now takes the code
  through a line of its own delay, as a real edge in flight does.

Lane
----

* **Forwarded clock start-up.** The DRAM bench clock started at a rail, which
  charged the ck_ac coupling caps to a DC difference. The receive duty read
  0.5 V off over the first 10 ns. The bench clock now starts at mid-level.
* **Lane run time.** With a 2 ps maximum step and the 857-device DAC, one 7 ns
  receive-clock run took 3 to 5 minutes. The light DAC, KLU (1.6 times faster
  on the channel's many nodes), a time step left to ngspice and searches on
  the clock path alone bring it to about 40 s.
* **Operating points that do not converge.** The slice's operating point is
  fragile. Under KLU the duty sensor's rhigh filters reported a singular
  matrix, a 1e12 ohm shunt then made the first time step fail at the clock
  pads, the delay line's 75 stages in series needed many stepping iterations,
  and the receive side with reference code 64 went to NaN under three of the
  settings tried. No single setting converged on every deck, so a run that
  fails to converge is retried with the next of five solver settings
  (``SOLVER_OPTIONS`` in ``nowdq/lane.py``). The circuit is the same in each.
* **DLL search missed the detector's transition.** Walking the fine code on
  the measured timing error settled where the replica edge met the converter
  edge, but the detector flipped about 40 ps earlier, at its own aperture. The
  search now bisects the fine code between two codes at which the detector
  disagrees, so its aperture is part of the lock point (R3).
* **Delay-line unit read negative.** The line's delay was read modulo a
  period, and eight coarse units wrapped past it. The difference is now taken
  modulo a period.
* **Detector decisions before the clock path settled.** At slow the first
  slicer clock edge comes after 4 ns, and the first decisions were taken on an
  unsettled edge. Decisions and the timing error (a median) now come from
  4.5 ns on, in 9 ns runs.
* **Quick deck.** The behavioural replica's lossless line stopped with
  timestep too small. A small cap at the line's end and a 2 ps step fixed it.

* **Write even/odd read half a UI off.** The measurement first failed with
  more than one crossing near one UI boundary, because the bit start was taken
  as the write sampler's instant minus its phase. It is now the mid-eye sample
  minus half a UI, which also moved the write-energy window (energy unchanged
  to 0.01 pJ).
* **Lane run time, second pass.** Load time was 87 % of the transient. A
  bench clock with smooth edges (same 50 % crossings) removed the step cuts at
  the pulse source's breakpoints, and a shorter schedule cut 6.5 ns of
  simulated time. Fewer channel sections, a step limit, saving only the probes
  and a smooth forwarded clock each gained under 3 %.

* **Floating DQ line at the operating point.** With the DRAM termination
  switched on after the start the read line had no DC path at the operating
  point, and a lane run ended in NaN. The DRAM bench's termination is on from
  the start.
* **Time step collapsed at the turnaround.** The lane stopped at 53.45 ns in
  the write-to-read turnaround with "Timestep too small" in the pad's ESD
  diode. The controller's driver went off before the DRAM end's driver came
  on, so the line had no driven DC path for a moment. A change of 4e-6 in a
  capacitor let the same deck pass, which shows the stop was numerical, but
  the gap was real. The turnaround is now make-before-break: odt_en rises
  0.5 ns after the write ends, the DRAM termination goes off at 1.5 ns, its
  driver comes on at 2 ns and the first read bit starts at 3 ns.
* **Timing setting left edges apart.** reltol=5e-4 with a 15 ps maximum step
  left sclk edges up to 4 ps apart from the run at half the tolerance and
  step. At reltol=2.5e-4 and 7.5 ps, halving both moves sclk edges, the
  receive spacing and the slicers' decisions by at most 0.5 ps on the lane's
  read burst at slow (``make lane-solver``, ``doc/results/lane_solver.md``).
* **sclk settles slowly after the clock starts.** The read clock needs about
  9 ns after the forwarded clock starts before its sclk edges stay within a
  picosecond, because the quadrature generator's AC couplings charge. The
  lane's read burst starts after that.

Logic
-----

* **The odd reference search read the even checker.** Icarus bound a package
  constant in an instance port expression as an implicit wire, so the odd step
  never selected the odd checker, and only ``-Wall`` showed it. The select is a
  continuous assignment now, and the RTL check and the reset test fail on any
  Icarus warning.
* **Logic too slow for the bench.** The PRBS checkers were bit loops in
  functions, and 200 us of training took 72 s in Icarus. They are whole-vector
  operations now (shifted ORs for zero runs, ``$countones``), and the same run
  takes 3 to 5 s.
* **oe pulsed during training.** Writing drive and start together raised oe for
  one word clock, because busy rises a cycle after the start pulse. oe and
  ``dram_pattern`` are gated by the start pulse too.

* **Logic bench could not see a rotated word.** PRBS7 repeats every 127 bits,
  so a rotated read stream still matched it somewhere. The check after ready
  uses PRBS15.
* **Logic bench too slow.** Driving every receive clock edge from Python cost
  about 46 CPU s a training. The SystemVerilog bench top now holds 256 receive
  cycles of slicer decisions, and Python runs once a buffer or code change,
  about 5 s a training.
* **Register writes lost after reset.** Writes just after reset release fell
  inside the logic's reset synchronisers. The bench waits four word clocks.

Model
-----

* **Sensor reads saw the old code.** The plant first dated a code change at the
  read that revealed it, so every read after a change saw the old filter
  level. The bench now tells the plant the time of each code change.
* **Setup plus hold hid a bad sampling point.** The sum of the worst setup and
  the worst hold can be positive with the sampling point outside the eye. The
  margin is the negative slack alone when either is negative.

Characterisation
----------------

* **Forwarded clock not settled on a 9 ns run.** The first clock edges kick
  the ck_ac coupling (cap_cmim into rhigh) by up to 55 mV differential, and it
  decays with a time constant of 1.6 to 2.3 ns. Every receive clock run holds
  its first codes for 16 ns and checks that the sensed pair's two-period means
  agree to 2 mV before it measures.
* **The duty sensor's filter pulled on its own input.** Starting at the rails,
  the filter loaded the pair it reads through 260 kohm for microseconds (-39
  instead of -32 mV at slow). The filter nodes start at the pair's common mode.
* **Write pulse baseline sloped.** The DRAM bench's termination switched on at
  0.2 ns, and the line then charged through its slow dielectric branches over
  about 10 ns. The write deck has the termination on from the operating point.
* **Slicer decisions read too early.** At slow the strongarm's output settles
  more than 400 ps after the edge, so a read at +400 ps returned the previous
  decision. Decisions are read just before the next edge.
* **Receive sensor dead band at fast.** At its 0.59 V common mode and -20 C the
  receive sensor's decisions flip back and forth over -3.3 to +3.6 mV, because
  each strobe kicks its 1 pF filter nodes. The record holds the band and takes
  its centre as the threshold. The cell is not changed. Since the sensor deck
  holds its steps to 50 ps the band at fast is 0.04 mV wide (CI run and the
  logic bench's parameter sets), so most of it came from the time steps.
* **Logic bench lost its receive duty step.** With a settle of 188 word clocks
  (4.0 time constants at slow) the search read a code just past the trip on the
  previous code's side, both trip codes ended one code off, and verify saw one
  decision only. SETTLE is 256 word clocks (5 time constants of 410 ns) and
  verify steps two codes either side of the mean.
* **Sensor deck stopped at fast.** With the limiting stage in cml_clkdrv the
  transmit pair's common mode rose to about 0.95 V, and at fast one strobe fell
  at the comparator's balance point. At 100 ps maximum steps the run stopped
  there with a time step of 1e-22 s on the transmit input. The sensor deck now
  holds its steps to 50 ps, at about 1.6 times the time points of that run.

* **Phase walk drifted over the turn.** One walk through all 256 codes at one
  code a period read the codes 32 after a quadrant boundary 8 to 20 ps late
  at typical against the same codes held from the start, and left a step of
  -1.1 ps from 255 to 0. A boundary step swaps the polarity of a pair at zero
  weight and leaves an offset on its AC-coupled gates that lasts tens of
  nanoseconds. The curve is now four walks, one a quadrant, each from its
  boundary code held from the start; each walk's last code and the next
  walk's held start agree within 0.8 ps.
* **Code edges of 30 ps stopped a walk.** A five-bit carry with 30 ps edges on
  the interpolator's code stopped a walk at slow with a time step of 1e-23 s.
  The walk's code sources have 50 ps edges, closer to the logic's flip-flops
  driving the code through wires.
* **First crossing after a code step.** A code is measured on the first
  interpolator crossing after its step, which still carries the step: at the
  codes held two periods the first crossing lay up to 5.3 ps from the second
  at slow. Two periods a code would double the walk's CPU. The walk keeps one
  code a period, so the curve carries up to about 5 ps at a code, and the
  model takes a step down by less than one nominal step as measured.
* **Walk stopped at a clock corner.** The walk of the first quadrant at slow
  stopped at 44.08 ns, 250 ps after the carry from code 31 to 32, with a time
  step of 9.4e-24 s, at a corner of the forwarded clock's pulse sources. The
  same deck stopped at the same instant with its stop time moved by 1 ps,
  and a copy whose code sources were only printed with another number of
  digits ran past it, so the step was cut by a rounding error at a source
  breakpoint, not by the circuit. A run that stops with a step under 1e-20 s
  is repeated once with a maximum step 1 % shorter, which moves every time
  point; the record lists such runs (``repeated_after_a_breakpoint_stop``).
* **sclk missed an edge while starting.** In a clean-clone CI run the lane's
  window walk at slow, with code 96 held from the start, stopped because the
  interpolator crossing at 4.94 ns had no sclk edge within a period: sclk
  gave two start-up edges, missed one period and then ran. The warm-up now
  starts after the last crossing that sclk missed, and its last three
  crossings must all have their edges.
* **Lane characterisation too long.** The four quadrant walks cost about
  3,100 CPU s, which with the whole-lane transient put a lane corner over an
  hour and a half. The lane trains at its own corner only, so it walks 32
  codes around the detector's first null predicted from the held code 0, and
  fails if training ends within three codes of the window's ends.
* **CI over its time.** The clean-clone CI run of 673d350 took 7,235 s on
  8 cores, and the same commit did not finish within the 7,200 s that CI
  allows on another machine. The three lanes (about 4,200 s each with every
  core loaded) and then the replica fault (three model benches, 2,672 s)
  ran one after the other, and the model bench's four quadrant walks took
  3,100 of its 5,400 CPU s. The model's loop visits at most 50 codes over
  the temperature ramp and the supply steps (104 to 154 at slow), so the
  model bench now walks 128 codes around the detector's predicted null in
  four walks of 32, each from its first code held from the start. Every
  walk starts on a multiple of 32, so none passes a quadrant boundary. The
  rest of the turn is straight lines, and the model fails when its loop
  visits a code outside the walked ones. The slice's sign-off run now starts
  before the tests and the drawn blocks' runs, which run beside it, and the
  model bench's simulations yield cores to the lanes. The clean-clone CI run
  of 328bfe6 then took 4,680 s on 8 cores, with model benches of 3,232 to
  3,658 CPU s and the same figures except the model's read margin at typical
  (0.587 against 0.590 UI).

Duty bench
----------

* **Threshold search stopped again at fast and 105 C.** In a clean-clone CI
  run after the converter change the sensor threshold search at fast and
  105 C stopped with a time step of 6e-23 s at the comparator's input node,
  70 ps after a clock edge, although it integrates by gear. The search's
  transients now have a 10 ps maximum step, with which the same deck runs
  through.

* **Nulling the pair's DC does not null its duty.** After correction the clock
  pair at the multiplexer was within 3 mV of the sensor's null, but its
  crossing duty was 50.7 to 50.9 % at +3 % input duty, and the sign followed
  the input duty. At slow the pair was close to a 1 GHz sine (200 ps edges),
  so the DCC's injected offset and the input duty error gave different DC for
  the same edge shift. A limiting stage (1 mA, 600 ohm) now sits in front of
  the cml_clkdrv driver, the edges are about 130 ps and the error at the null
  is about 0.15 %.
* **A lighter clock-driver input cost DCC range.** With a 16 um input pair on
  the limiting stage the DCC output sped up and its range at slow fell from
  10.5 % to 8.3 %. The stage keeps the old 32 um pair, so the DCC sees the
  same load as before.
* **cml_pmux edge asymmetry at slow and 105 C.** An output rising edge after a
  rising clock edge came 16 ps early. At slow the even latch's input arrived
  about 645 ps after the rising clock and changed late in its deselected
  half, while the odd latch changed about 70 ps after the selector edge with
  the selector still steering part of the tail to it. At fast both latches
  changed early, so the corners disagreed. The latches now run from a local
  CML clock buffer one stage behind the selector clock, so a deselected latch
  changes only after the selector has let it go. The duty bench's worst
  even/odd fell from 31.6 to 12.6 ps.
* **Five-latch multiplexer.** Holding both selector inputs in latches was
  symmetric (2.5 ps at slow and 105 C) but added one UI of latency, and the
  duty bench's pad window then fell 60 ps short at fast and -20 C. The
  three-latch form was kept.
* **Coarse time step.** At a 50 ps step the pad crossings scattered by +-8 ps.
  The pad run uses a 10 ps step, which agrees with a 32 ns run to 0.1 ps.
* **A behavioural bench clock moved the pair's mean.** A bench clock with no
  breakpoints read -82 and -66 mV at code 32 against -49 mV from a PULSE
  source at a 50 ps step. Every deck now uses one PULSE bench clock.
* **Pad operating point with the driver on.** It failed with the driver on and
  the DRAM termination off at time zero. The driver is enabled at 1 ns and the
  DRAM terminates from the start.
* **Sensor threshold search lost its time step.** After the bias change, the
  first search point at fast and 105 C ended with "timestep too small" at a
  comparator input, so its measure failed and CI failed the duty bench. The
  trapezoidal steps rang at the input kickback through the 100 ohm source.
  The threshold search now integrates by gear. At that point it found
  46.0 mV, against 45.5 mV with trapezoidal steps at half the tolerance, less
  than the search's last step.

Offset bench and crossed corners
--------------------------------

* **Full code sweep over budget.** Sweeping all 128 codes cost about 3 CPU s a
  code. Each slicer's code now walks from the nominal edge code until its
  decision changes, at both window edges, and the flip level is bisected at
  the centre code, about 23 s a sample.
* **Comparisons dropped in ngspice control.** ``let x = a < b`` is read as a
  redirection and the figure is silently lost. Decks use ``lt`` and ``gt``.
* **cml_pmux at slow and cold.** At ss, -20 C and 1.14 V the multiplexer's
  block bench showed 10 bit errors and a latch swing of 535 mV (18 errors and
  532 mV at slow). The latch swing was short because cml_bias holds I.R at
  vdd/2. The latch loads are now 1.3 kohm, 561 mV at slow and 573 mV at slow
  and cold. The errors came from the bench: words launched at fixed times were
  captured one word early at slow, and a fixed 300 ps sample sat on data
  transitions. Kit flip-flops on clock250 now launch the words and the bits
  are sampled half a UI after the measured crossing phase, 0 errors at every
  corner and at slow and cold.
* **cml2cmos_diff skew at the crossings.** 18 ps at slow and cold, -7.5 ps at
  fast and hot with low supply, against 5 ps; the two mirror amplifiers do not
  track. Open.

Measurement code and models
---------------------------

* **Duty extractor accepted a glitch.** A glitch splits one period into two
  and the mean duty still looked plausible. A period more than 25 % off the
  median now raises.
* **Eye width at mid threshold.** With linear edges and no ISI every crossing
  sits on its boundary, so the width at mid threshold is 1 UI for any edge.
  The tests use exact answers at a quarter-swing threshold and with known ISI.
* **Channel dielectric loss 3.5 times too low.** The R-C branch admittance was
  normalised with the skin cell's shape. Found by comparing the dielectric
  loss with G·Z0/2, then corrected.
* **Channel loss branches too stiff.** Branches up to 100 GHz gave 1.6 ps time
  constants. The top corner is 10 GHz, which moves ``|S21|`` by under 0.6 dB to
  5 GHz.
* **Tests that could not fail.** ``pytest.approx`` has an absolute tolerance
  of 1e-12, so picosecond checks passed whatever the value. They now compare
  in ps.

Layout
------

The drawn blocks are built by Magic scripts from the kit's device generators,
and checked by the kit's KLayout DRC deck and by Magic and netgen for LVS.

* **predrv too slow for extraction.** The first sizing gave 64 ps at slow on
  the schematic against the 75 ps row, and enlarging the output stage alone
  gained little because the NAND stage set the edge. The NAND devices went to
  6 and 8 um and the output stage to 24 and 12 um, for 49 ps at slow on the
  schematic and 51 ps extracted. The input inverter, the converter's load, is
  unchanged.
* **predrv, generator vias.** By default the generator puts via1 and metal2 on
  every finger. The script's metal2 straps then shorted out to vdd in LVS, and
  the merged cuts broke the via rules. The devices are now generated without
  vias and the script draws every via.
* **predrv, pSD clearance.** With gate contacts on one end only, the generator
  pulls its guard ring in on the other end and the pSD came 0.30 um from the
  gate. Gate contacts are now drawn at both ends.
* **predrv, small metal1.** Without vias the generator's gate bars are 0.16 um
  high, too thin for a via1 cut and, on single fingers, under the metal1 area
  rule. The script widens the metal1 at each gate via to 0.21 um.
* **predrv, wide metal1 spacing.** A wide metal1 rail merged with the guard
  ring became a wide line 0.21 um from a gate bar, under the 0.22 um rule for
  wide lines. The rails now stand 0.25 um clear of the rings and join them
  through narrow tabs at the corners.

* **cml2cmos over 10 ps extracted.** The first drawing gave -10.4 ps of
  pulse-width distortion at slow on 1010, against +0.9 ps on the schematic.
  About 7 fF of wiring on the amp node slows its edges, which the mirror
  amplifier drives with only about 0.16 mA, so the first inverter's threshold
  offset costs more time. A second floorplan left 6.7 fF and -11.5 ps. The
  first inverter's pull-up went from 2.5 to 2.2 um, which gives -1.9, -3.9 and
  +0.7 ps extracted and +5.8, +8.4 and +5.4 ps on the schematic at typical,
  slow and fast. The figure moves about 30 ps per um of that pull-up at slow.
* **cml2cmos, metal2 end rules.** A metal2 riser ended flush with its via1,
  and another entered a two-finger gate pad between the generator's via stubs
  and left 0.055 um notches. The riser now runs 0.05 um past the via, and a
  metal2 strip spans the stubs.
* **cml2cmos, 0.5 um gate pad.** On the 0.5 um tail the generator's metal2 gate
  pad came 0.105 um from the drain strip. The tail is generated without gate
  vias, and the script draws its own via1 on a 0.3 um metal1 pad.
* **cml2cmos, metal3 landing pads.** Tall metal3 pads of the via stacks came
  0.15 um from the tail bus. They are now drawn across, 0.5 by 0.3 um.
* **cml2cmos, contact to implant.** After the pull-up resize its p+ implant
  came 0.09 um from the n-well tap contacts. The vdd rail and tap moved up
  0.2 um.
* **Generator gate pads.** With separate gates (conn_gates 0) and more than one
  finger, the generator draws gate pads 0.08 um apart, under the metal1 space.
  Each half of the converter's pairs is therefore its own one-finger device.
* **cml_clkdrv, generator vias.** The generator's via1 and metal2 on every
  source, drain and gate strap met the script's metal2 drain stripes, so LVS
  found the ports shorted to the substrate, and the two via grids merged into
  cuts of the wrong size and space. The devices are now generated without vias
  and the script draws them. The rppd terminals keep the generator's vias.
* **cml_clkdrv, gate strap too thin for a via.** Without gate vias the
  generator's strap is 0.16 um tall. A 0.22 um metal1 patch under each gate
  via, the most that fits at the 0.18 um space, encloses it.
* **cml_clkdrv, pSD to gate.** Tails drawn with gate contacts at one end only
  had the diffusion moved to 0.22 um from the ring's pSD, against 0.30 um.
  Contacts are at both ends again, and the tail sources reach the outer ring on
  metal2.
* **cml_clkdrv, unequal wiring.** The first floorplan ran every track on one
  side of the pair row, and extraction gave 41.9 fF on mid_p against 33.2 fF on
  mid_n. The rows are now mirrored about the pairs, with each tail track
  between the two phases: 34.9 and 36.2 fF on mid, 24.6 and 24.3 fF on out.
* **cml_pmux latch swing extracted.** The first drawing gave 538 mV at slow
  against the 550 mV row. The latch outputs carried 36 to 57 fF of wiring,
  because they ran about 75 um to the selector. With the selector placed
  between the latches that feed it even_p fell from 57 to 28 fF, but the odd
  latch, the slowest to settle, still gave 536 mV. The six latch loads went
  from 4.7 to 5.1 um (1.38 kohm at typical, 16 % over the bias replica's load)
  at the same current. With matched-pair tracks, no metal2 over the fingers
  and a tighter pitch the extracted swing is 654, 576 and 694 mV at typical,
  slow and fast.
* **cml_pmux, pSD to gate.** With gate contacts on top only the generator's
  guard ring came 0.22 um from the NMOS gate ends and the PMOS pSD missed its
  0.30 um enclosure. Gate contacts are at both ends.
* **cml_pmux, small metal.** With the generator's gate vias on, some gate
  metal2 pieces were under the 0.144 um2 area rule, and with them off the
  lower gate contacts were 0.26 by 0.16 um pieces under the metal1 area rule.
  Every gate now takes one via1 on a metal1 bar, and metal1 bars join the lower
  contacts in pairs, each shorter than 1 um so that the 0.22 um space for long
  runs is not needed.
* **cml_pmux, gate vias against drain stripes.** The script's gate via1 and
  its metal2 pad came too close to the generator's full-height source and
  drain metal2. The guard ring is open at the top, and each gate leaves the
  ring in metal1 for its via.
* **cml_pmux, lower gate contacts on vss.** Once gate contacts were at both
  ends, the metal1 ties from the vss columns to the ring shorted them to vss
  and LVS lost 6 of 10 resistors and two nbias gates. The ties now drop in
  metal2 to a via1 on the ring.

Logic flow
----------

* **Logic in the serialiser's half period.** The transmit side compared the
  word clock's toggle with its own copy and muxed the word register into
  ``wd`` and the upper half in the half period from the word clock edge to
  the falling ``clk_tx`` edge. The word clock's tree is about 0.5 ns deeper
  than the transmit clock's, and ck125 lags ck250 by the divider, so after the
  tree the path missed by 0.20 ns at the slow Liberty corner. The half is now
  chosen from transmit-side flip-flops alone, only the toggle crosses in the
  half period, and the word register is taken at the second falling edge
  (a two-cycle path in the SDC).
* **Transmit reset released on the wrong edge.** The transmit domain's reset
  synchroniser released on the rising edge of ``clk_tx`` and every flip-flop
  it resets takes the falling edge, so recovery had half a period and missed
  by 0.13 ns routed at slow. The synchroniser releases on the falling edge.
* **Register reads against a 40 % host budget.** ``reg_rdata`` is
  combinational from ``reg_addr``, and with 40 % of the word clock on each
  side of the host's ports the read missed by 0.13 ns after the tree. The host
  has 30 % on each side.
* **FIFO words bound to the receive period.** The read FIFO's words were held
  to the 4 ns that its gray pointers need and missed by 0.12 ns routed at
  slow. A word is read two word clocks after its write at the earliest, so the
  words are bound to one word clock.
* **Sensor decisions unconstrained.** A maximum delay from the asynchronous
  sensor ports without an input delay left the synchronisers' first stages as
  unconstrained endpoints in ``check_setup``. The ports have an input delay of
  0 on ``clk_word`` under the same bound.
* **Routing cost.** With the platform's tracks the router's pin access took
  797 CPU s in global routing alone. Tracks on the cells' grid cut it to 139 s,
  and one site of padding beside every cell to 27 s. The detailed router then
  took about 4 minutes an iteration with 1,200 to 1,600 violations after the
  first, mostly on Metal2. Global routing capacity taken off Metal2 and Metal3
  (60 and 40 %) moved wire up. The detailed route took 837 CPU s with the
  padding alone and 634 s with the capacity change as well, a run that also
  had the serialiser and reset changes above. A core at 55 % instead of 40 %
  made the first iteration slower (341 s).
