# nowdq

nowdq is the controller side of one DQ pin of a GDDR-style DRAM interface on IHP SG13G2
1.2 V CMOS. It writes and reads 2 Gb/s single-ended pseudo-open-drain (POD) NRZ through one pad
with a forwarded read clock, and has a 1 Gb/s half-speed mode. Every high-speed clock is a
half-rate CML clock (1 GHz at 2 Gb/s). Each clock pair's DC component, which is its duty error,
is sensed by a low-pass filter and a StrongARM whose inputs are swapped on alternate reads, and is
nulled by a current-steering DAC in a CML stage.

## Block diagram

```
 bench clock 1 GHz, 50 ohm
 ckin_p/n -> clk_term -> cml_buf -> cml_dcc -> cml_clkdrv -+-> ck_p/n --------------------------+
                                     ^ dcc_tx[6:0]         +-> duty_sense -> q_duty_tx          |
                                                           +-> cml2cmos_diff -> div2 x3         |
                                                                 ck500, ck250, ck125            |
 wdata[15:0] -> RTL 16:8 -> wd[7:0] (kit flops, ck250) -> mux2_latch x6 -> cml_pmux <-----------+
                                        -> cml2cmos -> predrv -> pod_drv (40 ohm, oe) --+
                                                                                        |
                        odt (60 ohm to vddq, odt_en) -------------- dq + pad_esd <=> channel <=> DRAM bench
                                                                                        |
 ve[6:0] -> rdac -> strongarm (sclk)   -> retime_lat -+                                 |
 vo[6:0] -> rdac -> strongarm (sclk_b) --------------+-> demux2 x6 (2:8) -> rd[7:0] (kit flip-flops on ck_rx250)
                                                          -> RTL 8:16, read FIFO, word shift -> rdata[15:0]
                                                          ck_rx500, ck_rx250 from div2 of sclk
 rck_p/n (forwarded, centre-aligned) -> pad_esd x2 -> ck_ac -> cml_buf -+-> cml_quad (I, Q) -> cml_pi <- pi[7:0]
                                                                       |     -> cml_dcc <- dcc_rx[6:0] -> cml2cmos_diff
                                                                       |     -> clkdrv (in, in_b) -> sclk, sclk_b
                                                                       |        -> edge_latch -> duty_sense -> q_duty_rx
                                                                       +-> cml2cmos_diff (reference) -> ref
                                       sclk -> replica -> clocks the phase-detector strongarm on ref -> q_dll
```

## Results

The figures below come from one run of the CI script (`.ci/run`) on a clean clone with an empty
HOME at commit 328bfe6, which runs `signoff run signoff/nowdq.toml` whole. That run ended after
78 minutes (4,680 s) on 8 cores with SIGNOFF PASS on every configuration, the four drawn blocks
and nowdq, and exit 0. The own figures and unbuilt parts that `signoff/pending` still lists have no
locked row, so signoff prints them and judges none of them. Its lane, clock, duty and offset
figures are the same as in the previous clean-clone runs at 3da064f and 673d350, which had the
same circuits. The model's read margin at typical moved from 0.590 to 0.587 UI when the model
bench's phase walk changed from four quadrants to 128 codes in four walks of 32 (below).
The lane, clock, duty and offset figures
are ngspice simulations of the transistor leaf cells with the kit's models at each corner. The model figures come from the Python model built
from that corner's own characterisation. The four drawn blocks of the write path (cml_pmux,
cml_clkdrv, cml2cmos and predrv) are simulated from their extracted layouts in every bench, and
every other cell from its schematic. The lane compares 120 bits a corner (60 written, 60 read),
which proves no low error rate.

| Figure | typical | slow | fast | Specification |
|---|---|---|---|---|
| PRBS7 bit errors, lane (`lane.bit_errors`) | 0 | 0 | 0 | 0 |
| bits compared (`lane.bits_checked`) | 120 | 120 | 120 | at least 120 |
| read eye height at the decision instant (`lane.read_eye_height_mv`) | 321 mV | 322 mV | 317 mV | at least 120 mV |
| read eye width at the reference (`lane.read_eye_width_ui`) | 0.84 UI | 0.85 UI | 0.83 UI | recorded |
| model against transistors, eye height (`lane.model_height_error_pct`) | 6.9 % | 8.2 % | 6.9 % | at most 20 % |
| model against transistors, eye width (`lane.model_width_error_pct`) | 2.5 % | 2.3 % | 3.1 % | at most 20 % |
| write energy, controller supplies (`lane.write_energy_pj`) | 11.6 pJ/bit | 9.0 pJ/bit | 14.9 pJ/bit | at most 24 pJ/bit at typical |
| read energy, termination included (`lane.read_energy_pj`) | 14.5 pJ/bit | 11.3 pJ/bit | 18.4 pJ/bit | at most 24 pJ/bit at typical |
| write eye at the DRAM pin, height | 243 mV | 201 mV | 283 mV |  |
| write eye at the DRAM pin, width | 0.66 UI | 0.62 UI | 0.69 UI |  |
| write even/odd on the lane's burst at 52 % bench duty | -1.3 ps | 5.3 ps | -4.1 ps |  |
| slicer decision after the forwarded clock edge at the pad, even / odd | 5 / 9 ps | -3 / 1 ps | 11 / 13 ps |  |
| receive spacing error, worst over the burst (`rx_spacing_error_ps`) | 4.9 ps | 5.1 ps | 2.9 ps | 10 ps (plan) |
| pad to sclk, delay in use (`pad_to_sclk_ps`) | 1472 ps | 1949 ps | 1489 ps |  |
| cml_dcc / converter / clkdrv delay in the lane | 64 / 79 / 67 ps | 76 / 106 / 96 ps | 60 / 66 / 49 ps | sum at most 300 ps at slow (plan) |
| capture margin, even / odd stream at the first demux2 (R7) | 421 / 395 ps | 390 / 340 ps | 441 / 429 ps |  |
| logic's own read check after ready: lock / errors | 1 / 0 | 1 / 0 | 1 / 0 |  |
| read margin through the ramp and step (`model.read_margin_ui`), model | 0.587 UI | 0.479 UI | 0.599 UI | at least 0.30 UI |
| peak-distortion read eye height (`model.read_eye_height_mv`), model | 304 mV | 309 mV | 300 mV | recorded |
| peak-distortion read eye width (`model.read_eye_width_ui`), model | 0.85 UI | 0.85 UI | 0.84 UI | recorded |
| training from reset (`model.training_us`), logic on the model | 228 us | 233 us | 231 us | stretch 400 us |
| clock fundamental at the multiplexer, 1 GHz (`clock.amp_1g_mvppd`) | 1477 mVppd | 1328 mVppd | 1585 mVppd | at least 400 mVppd |
| clock fundamental at the multiplexer, 500 MHz (`clock.amp_500m_mvppd`) | 1632 mVppd | 1519 mVppd | 1718 mVppd | at least 400 mVppd |
| even/odd at the write pad after correction, -20 / 105 C (`duty.even_odd_ps`) | 8.8 / **11.1** ps | 4.2 / 2.3 ps | 7.9 / **10.1** ps | at most 20 ps (stretch 10 ps) |
| slicer residual offset, worst of 20 of 20 mismatch samples (`offset.residual_mv`) | 3.3 mV | | | at most 12 mV |

Bold figures miss their specification or stretch figure.

The read eye of that run's typical lane, folded on the even slicer's clock with both decision
instants marked, is `doc/img/read_eye.png` (`doc/plot_eye.py` on the lane's wave).

Each lane and model run trains the SystemVerilog logic in Icarus under cocotb, with the model of
that corner closing every loop (duty sensors with their filter lag, the phase detector on the
interpolator's measured curve, the slicers' decisions from the model's eye at the DAC and
interpolator codes, PRBS from the DRAM side). After ready the DRAM side sends PRBS and the logic's
own checker must show lock and no errors over at least 64 words. The lane then simulates the
whole transistor deck with the codes that the logic found: dcc_tx 55 / 56 / 54, dcc_rx
70 / 71 / 68, interpolator 65 / 128 / 115 and references 67 / 61 / 73 (even and odd alike) at
typical / slow / fast. The read eye is taken at each slicer's own decision
instant, the clock's 50 % crossing plus the aperture measured on the strongarm (33 ps at
typical, 47 ps at slow, 22 ps at fast), and the model's eye of the same burst at the same codes
is compared with it. The lane's bench clock carries a 2 % duty error (52 %), so the transmit duty
loop has work to do. The lane's characterisation walks only 32 interpolator codes around the
detector's predicted null, and the lane fails if training ends within three codes of that
window's ends.

The read margin is the model's: a -20 to 105 C ramp at 10 C/ms with a 5 % supply step at the
worst instant, codes moving only in idle gaps every 4 us, worst setup over the run plus worst hold
over the run for each slicer, with 3 ps rms random jitter at 1e-12 (7.03 sigma each side) and the
slicer's window. It is met at every corner since the read phase is set in CML: the CMOS left in
use is the converter and `clkdrv` (278 ps from the interpolator to sclk in the lane at slow), and a 5 % step moves pad to sclk
by 19 to 25 ps at typical and fast and 38 to 57 ps at slow (the characterisation's worst edge).
The budget lines at slow are the peak-distortion width 0.851 UI, the supply step 0.163, the
slicer window 0.092 and random jitter 0.084 (the model on the committed slow record). The
detector's aperture exceeds the slicer's by 0.100 UI there, which the replica's trim takes up
(below), so it is no loss in the margin. The delay-line attempts are in `doc/failures.rst`.

The replica is trimmed so that the slicers decide at the read eye's centre. That centre lies
about 15 ps after the forwarded clock edge at the pad, because the clock legs end open at `ck_ac`
and the data line ends in its termination: the clock's edge takes 429 ps from the DRAM bench's
source to the pad, the data's step crossing 481 ps. The detector also decides later after its
clock than the slicer does (63.8 against 33.0 ps at typical), since it samples a CMOS edge. The
trim absorbs both at typical, and the replica, being CMOS, scales them over the corners: on the
records the slicers decide 8.8 to 13.9 ps after the pad clock edge at typical, 2.0 to 3.5 ps at
slow and 16.3 to 18.2 ps at fast, between -20 and 105 C. The model takes the clock's arrival from
the measured flight.

| Logic bench (Icarus, cocotb, on the model's committed parameter sets) | Result |
|---|---|
| cases passed / failed (`logic.tests_passed`, `logic.failures`) | 22 / 0 |
| outputs unknown after reset (`logic.reset_unknown_outputs`) | 0 |
| training from reset to ready, full mode (typical / slow / fast parameters) | 227 / 231 / 231 us |
| training from reset to ready, half mode (typical parameters) | 460 us |

The cases cover training at each corner's parameters, +-45 mV sensor offsets, a duty error
beyond the DCC range, a stuck forwarded clock, a detector that never changes, acquisition of
either polarity, a phase drift that makes tracking wrap through code 0, DQ stuck low and high,
read words rotated by 0, 5 and 11 bits with ordinary PRBS15 words checked after ready, idle gaps
shorter and longer than 5 tau, a trip code at a rail, half mode with and without +3 % input duty
and a 45 mV offset, and a change from full to half mode and back. The cases that must fail end in
a named failed step and never in ready. The training trace is `doc/img/training_trace.png`
(`doc/plot_training.py`), and the margin scan `doc/img/margin_scan.png` (`doc/plot_margin.py`,
the committed typical record at the codes that the model's own acquisition finds, interpolator
code 64).

The lane at typical was also run at the trained codes and with each code one step either side
(`make lane-codes`, `doc/results/lane_codes.md`, eleven whole lanes of 2,269 to 2,455 CPU s on
the same netlists as the sign-off). Every one of the eleven carries its 120 bits with 0 errors.
The trained case gives the sign-off lane's figures (321 mV, 5.2 / 9.3 ps). The interpolator's
step moves both decision instants by 3.6 ps and the eye height by 3 mV, and a dcc_rx step moves
the receive spacing by 1.8 ps.

Every bench prints its CPU seconds. In that CI run the lane bench took 3,000 / 2,733 / 3,147 CPU s
at typical / slow / fast, of which the characterisation took 881 / 809 / 913 s and the whole-lane
transient 2,111 / 1,918 / 2,225 s (16,146 / 15,600 / 16,915 time points at the resolved setting).
The model bench took 3,658 / 3,360 / 3,232 CPU s, nearly all of it the characterisation's read
clock runs, the logic bench 92 and the flow bench 1,105. Against the plan's 1,000 a lane and 450
a model bench this is over budget (`lane_cpu` in `signoff/pending`). The model's loop visited
codes 47 to 74, 104 to 154 and 99 to 123 at typical / slow / fast, inside its walked codes 0 to
128, 64 to 192 and 64 to 192. CI starts the slice's sign-off run first and runs the tests and
the drawn blocks' runs beside it, and the model bench's simulations run at a lower scheduling
priority than the lanes, which set the run's length. The spec check took 3,181 s and the faults
1,476 s of wall time.

Four planted faults run in CI, each a patch under `tests/faults/` applied to a copy. Two belong
to the drawn blocks (below). The duty loop's mean taken from one trip code twice is caught by the
logic bench's offset cases. The replica's delay-stage pull-down drawn 1 um wide instead of 10 um
lengthens the replica by 88 / 128 / 67 ps at typical / slow / fast (replica bench), which moves
the slicers early by about as much. The read margin is setup plus hold, so it catches the fault
only where the setup slack runs out. In the CI run the faulty copy's model bench gave -0.072 UI
at slow, which fails the row, and 0.554 and 0.575 UI at typical and fast, where both slacks stay
positive.

Rows that are not met or not built yet stand in `signoff/pending`, each with its reason and best
figure. The crossed corners are run outside CI by `nowdq/crossed.py`, with results in
`doc/results/crossed_corners.md` (the page still shows the previous converter's run). The duty
bench over 20 mismatch samples at typical is recorded in `doc/results/duty_mismatch.md` (`make
duty-mismatch`, before the converter change). Plots, each with its script: the read eye
(`doc/plot_eye.py`, from `make lane` at typical on a fresh clone at the logic's codes), the
channel loss (`doc/plot_channel.py`), the margin scan and the training trace.

## Drawn blocks

The write path's fastest blocks are drawn in Magic, one script a block (`layout/BLOCK.tcl`,
`make layout`), from the kit's device generators. Differential pairs, the selector's clock pair and
the multiplexer's latch pairs are split into equal units placed ABBA with dummies at both ends, and
the two halves of every CML stage are mirrored. `layout/fix_gds.py` adds the EXTBlock layer that
Magic leaves off its rppd resistors. Each block has a configuration of its own,
`signoff/BLOCK.toml`, that checks DRC with the kit's KLayout deck, LVS with Magic and netgen,
extracts the layout (capacitance only) and runs the block's locked row at every corner on the
extracted netlist, with the block driven and loaded by its real neighbours from their schematics
(`benches/drawn/`). `signoff/nowdq.toml` gives the same four cells their layouts, so the lane,
model, clock and duty benches simulate them extracted.

| Block | Locked row (figure) | typical | slow | fast | Limit | Area | Wiring |
|---|---|---|---|---|---|---|---|
| cml_pmux | settled latch swing (`pmux.latch_swing_mv`) | 654 mV | 576 mV | 694 mV | at least 550 mV | 6,590 um2 | 458 fF |
| cml_clkdrv | fundamental at 1 GHz into the multiplexer (`clkdrv.amp_1g_mvppd`) | 1509 mVppd | 1364 mVppd | 1613 mVppd | at least 400 mVppd | 1,260 um2 | 201 fF |
| cml2cmos | pulse-width distortion on 1010, magnitude (`converter.pwd_ps`) | 1.9 ps | 3.9 ps | 0.7 ps | at most 10 ps | 113 um2 | 21.7 fF |
| predrv | slowest 20 to 80 % edge at the pod_drv gate (`predriver.edge_ps`) | 39.1 ps | 51.4 ps | 31.1 ps | at most 75 ps | 180 um2 | 27.7 fF |

The rows are from `signoff run` of each block's configuration, extracted. Area and wiring
capacitance are signoff's `BLOCK.area_um2` and `BLOCK.wiring_fF`.

The layout plot is `doc/img/layout.png` (`doc/plot_layout.py`, from the GDS that `make layout`
writes). Each block configuration also plants one fault: in cml2cmos the labels of in_p and in_n
are swapped (LVS catches it), and in predrv the output pull-up is drawn with two fingers in place
of eight in both schematic and layout (its gate-edge row catches it at every corner).

## Logic flow

The logic, `nowdq_ctrl`, goes through the stock OpenROAD flow for ihp-sg13g2 by one script,
`flow/run.sh`, which reads the RTL with read_slang, places, builds the clock trees, routes and
fills at the kit's slow and fast Liberty corners together, and then reads the routed design back
at one Liberty corner at a time with the flow's extraction and a 5 % derate. `flow/nowdq_ctrl.sdc`
states the three clocks and the port budgets against the slice's own cells, each number with its
source, and `doc/logic.rst` describes them. The bench `flow` of `signoff/nowdq.toml` runs the
script (`python3 -m nowdq.flow`) and prints these figures. The run below is `signoff sim
signoff/nowdq.toml flow` on the committed design, a routed layout read by OpenSTA. The clean-clone
CI run of 673d350 gave the same figures and took 1,044 CPU s with every core loaded, which misses
the plan's 900 (`flow_cpu` in `signoff/pending`).

| Figure (`flow.*`) | Result | Specification |
|---|---|---|
| detailed-route violations (`route_violations`) | 0 | 0 |
| worst setup slack, slow Liberty corner (`setup_slack_slow_ns`) | 0.475 ns | at least 0 |
| worst hold slack, slow Liberty corner (`hold_slack_slow_ns`) | 0.232 ns | at least 0 |
| worst setup slack, fast Liberty corner (`setup_slack_fast_ns`) | 1.194 ns | at least 0 |
| worst hold slack, fast Liberty corner (`hold_slack_fast_ns`) | 0.080 ns | at least 0 |
| standard cells without fillers (`cells`, `cell_area_um2`) | 5,975, 100,806 um2 | |
| core area at 40 % utilisation (`core_area_um2`) | 217,369 um2 | |
| CPU of the whole flow and read-back (`cpu_seconds`) | 763 s (**1,044 s** in CI) | 900 s (plan) |

The routed logic is `doc/img/logic_layout.png` (`doc/plot_logic_layout.py`, from the flow's
final GDS).

## Read clock in CML

The read phase is set in CML, where a supply step moves delay about a ninth as much as in CMOS.
The forwarded clock passes ck_ac and `cml_buf`, and then:

- `cml_quad` shapes it into a near-sine with four poles (a limiting stage, a passive section, a
  degenerated linear stage and a second passive section), splits it in an RC-CR network of rppd
  and cap_cmim (high pass to I, low pass to Q) and limits each output after three low-current
  gain stages. No stage after the network has gain at DC, so an offset cannot split Q's rising
  and falling crossings. `half` halves every tail and doubles every load and network capacitance.
- `cml_pi` band-limits I and Q at its inputs, swaps their polarity on the pair without weight,
  and steers 64 equal tail units between the two pairs, each unit through its own gate and switch
  pair from a row and column thermometer of the code, so that every code step moves one unit.
  Two stages limit the sum. The code has 8 bits and wraps, 256 codes to a period.
- `cml_dcc` trims the receive duty, and the converter (`cml2cmos_diff`, two mirror amplifiers
  with a small cross-coupled latch and no output inverter) drives `clkdrv` from both its outputs,
  so sclk and sclk_b each follow one amplifier edge.
- The phase detector is a `strongarm` clocked by the `replica` of sclk that samples a second
  converter on the un-rotated `cml_buf` output. That converter carries a dummy `clkdrv`, so its
  delay tracks the rotated path's, and the replica is trimmed at typical so that the slicers
  decide at the read eye's centre.

| Figure (read clock deck `benches/blocks/rx_clock.sp`, schematic, code held) | typical | slow | fast | Target |
|---|---|---|---|---|
| interpolator output to sclk, 1 GHz (`pi_to_sclk_ps`) | 209.7 ps | 286.6 ps | 174.4 ps | at most 300 ps at slow |
| the same at 500 MHz | 243.5 ps | **340.0** ps | 203.1 ps | |
| sclk_b rising against half a period after sclk, 1 GHz | -2.5 ps | -5.5 ps | -1.9 ps | within 10 ps |

That deck runs at reltol=5e-4 and a 15 ps step, which leaves 0.3 to 1.4 ps against a resolved
run. It ran before the replica's re-trim, which put 7.5 um more gate on sclk, and is not re-run.
In the lane at slow in the CI run, at the resolved setting, the interpolator output reaches sclk
in 278 ps (cml_dcc 76, converter 106, clkdrv 96 ps).

The characterisation (`nowdq/characterise.py`) measures the read clock on the lane's own deck
(DRAM clock source, channel, pads, the read clock and the slicers' clock loads) at the timing
setting of the lane. The model bench walks the phase curve once a corner, one code a period,
over the 128 codes around the detector's predicted null, in four walks of 32 codes that each
start from a code held from the start. No walk passes a quadrant boundary. The rest of the turn is
straight lines, and the model fails when its loop leaves the walked codes over the temperature
ramp and the supply steps.
The shift under a 5 % supply step, the replica and the reference delay are taken at code 32 held
from the start, at -20 C, 105 C and the corner's temperature, with the step's worst sclk edge
before the loop can re-track; the slicer's and the detector's decision instants come from small
decks at the same temperatures and supplies. The model combines these, and its supply-step line
is the peak to peak of the decision instant through the loop's re-tracking. From the committed
records (`tests/cases/char_*.json`, `make char-cases`, schematic), which were made before the
span walk and walk the whole turn:

| Figure (characterisation, schematic) | typical | slow | fast |
|---|---|---|---|
| phase steps over the turn, smallest / largest | 2.09 / 5.73 ps | -1.52 / 9.35 ps | 2.22 / 5.79 ps |
| pad to sclk at code 32 | 1357 ps | 1576 ps | 1174 ps |
| pad-to-sclk shift at +5 % / -5 % supply, worst edge, corner's temperature | -19.4 / +23.9 ps | -41.0 / +57.1 ps | -20.9 / +25.3 ps |
| forwarded clock flight, DRAM bench source to pad | 429.0 ps | 429.5 ps | 428.6 ps |
| replica / pad to reference, corner's temperature | 61.7 / 102.9 ps | 88.4 / 133.1 ps | 44.1 / 84.6 ps |
| slicer / detector decision after its clock, corner's temperature and supply | 33.0 / 63.8 ps | 47.4 / 90.2 ps | 22.4 / 46.5 ps |
| slicers' decision at the detector's null after the pad clock edge, -20 C / 105 C | +8.8 / +13.9 ps | +3.5 / +2.0 ps | +16.3 / +18.2 ps |
| CPU of the characterisation, all runs | 4,814 s | 4,759 s | 4,392 s |

A walk measures each code on the first interpolator crossing after its step, which still
carries up to about 5 ps of the step's transient (codes held two periods, slow), so the curve's
steps carry that much.

The quadrature generator and the interpolator were proven on their own block benches
(`benches/blocks/cml_quad.sp`, `cml_pi.sp` at 1 GHz, `cml_pi_half.sp` at 500 MHz), which sweep all
256 codes at reltol=2e-4 and a 200th of a period. These runs predate the installed converter and
`clkdrv`; the two cells are unchanged since. Bold figures miss their targets, and the misses stand
in `signoff/pending` (`pi_monotonic`, `quad_limiting`, `crossed_cml_pi`).

| Figure (block bench, schematic) | typical | slow | fast | Target |
|---|---|---|---|---|
| I to Q crossing angle, 1 GHz / 500 MHz | 88.8 / 89.6 | 89.0 / 90.7 | 90.9 / 91.6 | 90 ± 5 degrees |
| third harmonic at the network, 1 GHz / 500 MHz | 1.3 / 1.8 % | 1.1 / 1.5 % | 1.7 / 2.2 % | at most 3 % |
| interpolator steps at 1 GHz over 256 codes, smallest / largest | 2.92 / 4.58 ps | 1.82 / **5.18** ps | 2.98 / 4.97 ps | monotonic, at most 5 ps |
| the same with mismatch seed 1 | 2.79 / **5.35** ps | | | monotonic, at most 5 ps |
| interpolator steps at 500 MHz over 256 codes | 5.65 / 9.81 ps | 5.32 / 9.56 ps | 5.34 / **11.16** ps | monotonic, at most 10 ps |
| monotonic over the turn, runts, divider slips, both modes | yes, 0, 0 | yes, 0, 0 | yes, 0, 0 | |
| cml_quad supply current, 1 GHz / 500 MHz | 2.81 / 1.47 mA | 2.33 / 1.25 mA | 3.34 / 1.73 mA | |
| cml_pi supply current, 1 GHz / 500 MHz | 1.20 / 0.66 mA | 0.92 / 0.46 mA | 1.52 / 0.89 mA | |

## Tools

The project needs `signoff`, the sign-off command installed on this machine (`signoff help`).
`signoff run signoff/nowdq.toml` is the sign-off. Its last line gives the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list in
`signoff/pending`, which CI prints. It also needs ngspice 45, xschem, Magic, Icarus Verilog,
Yosys (with read_slang), OpenROAD with the OpenROAD-flow-scripts under `$FLOW_HOME`, KLayout,
the IHP SG13G2 kit under `$PDK_ROOT`, GNU make and Python 3.11 with the packages in
`requirements.txt` (cocotb and the KLayout module among them).

## Use

```
make lane      # netlists, then characterisation, training and the lane at the typical corner
make test      # installs the Python packages, builds the netlists and runs the tests
```

`make lane CORNER=slow` runs another corner. `make lane` runs the sign-off's own lane bench
through `signoff sim`, with the four drawn blocks extracted from their layouts, shows its steps
as they come and ends with its figures; it fails when the bench does not finish. `python3 -m
nowdq.run model --corner slow` runs the model bench, `python3 -m nowdq.logic` the logic bench,
`python3 -m nowdq.duty --corner slow --temp 105` and `python3 -m nowdq.offset --seed 3` the duty
and offset benches. `make bench B=NAME [CORNER=slow] [SEED=1]` runs one block bench from
`benches/blocks/`, with the kit's mismatch models at a fixed seed where SEED is given, and `make
clock` the clock bench. `make rtl-check` reads the logic with Icarus and Yosys, and `python3 -m
nowdq.flow` runs it through the stock OpenROAD flow (about 15 minutes on one core). Recorded runs
outside CI: `make char-cases` (the logic bench's parameter sets, about 5,000 CPU s a corner),
`make lane-solver` (the timing setting's check, `doc/results/lane_solver.md`), `make lane-codes
CODES=...` (the lane at typical at trained codes and one step either side of each), `make
crossed` and `make duty-mismatch`. The characterisation runs up to four ngspice decks at once
(`NOWDQ_JOBS`, default 4), each on one thread. `make layout` draws the four blocks into
`build/layout/`, and `signoff run signoff/cml_pmux.toml` (or another block's configuration)
checks one of them. `.ci/run` runs the tests, draws the layouts, runs `signoff run` on every
configuration in `signoff/` (the four drawn blocks and `signoff/nowdq.toml`), fails if any ends
in FAIL or ERROR, and prints each verdict and the pending list.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | xschem leaf cells, one block a file, with the reason for each size beside the device |
| `spice/` | the levels above the cells (`tx_path`, `rx_clock`, `rx_path`, `dq_slice`) |
| `rtl/` | SystemVerilog logic, one module a file (`doc/logic.rst` has its ports and registers) |
| `flow/` | the logic's run through the stock OpenROAD flow (`run.sh`), its settings, SDC and timing read-back |
| `nowdq/` | characterisation, model, training on the logic, lane, clock, duty and offset benches, channel, DRAM bench model, measurement code |
| `benches/blocks/` | block benches, plain ngspice decks |
| `benches/drawn/` | the drawn blocks' benches, one a block, run by their configurations on the extracted netlist |
| `layout/` | Magic scripts of the drawn blocks and the GDS repair script |
| `tests/` | tests of the measurement code, model, channel, DRAM bench and logic; the cocotb cases in `tests/logic/`; planted faults in `tests/faults/` |
| `doc/` | design review table, design failures, logic notes, recorded results, plots |
| `signoff/` | sign-off configurations (the lane and one for each drawn block), the locked limits, the pending list |
