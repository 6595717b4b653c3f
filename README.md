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
 rck_p/n (forwarded, centre-aligned) -> pad_esd x2 -> ck_ac -> cml_buf -> cml_dcc -> cml2cmos_diff
     -> dcdl (coarse and fine) -> clkdrv -> sclk, sclk_b -> edge_latch -> duty_sense -> q_duty_rx
                                    sclk -> replica -> clocks the phase-detector strongarm,
                                            which samples the converter output -> q_dll
```

## Results

All figures below come from one `signoff run signoff/nowdq.toml` on a clean clone (the CI
script), simulated in ngspice on the schematic netlists of the transistor leaf cells, with the
kit's models at each corner. Nothing is extracted yet and no model figure exists yet. The lane
compares 120 bits a corner (60 written, 60 read), which proves no low error rate.

| Figure | typical | slow | fast | Specification |
|---|---|---|---|---|
| PRBS7 bit errors, lane (`lane.bit_errors`) | 0 | 0 | 0 | 0 |
| bits compared (`lane.bits_checked`) | 120 | 120 | 120 | at least 120 |
| read eye height at the slicer instant (`lane.read_eye_height_mv`) | 252 mV | 180 mV | 257 mV | at least 120 mV |
| read eye width at the slicer reference (`lane.read_eye_width_ui`) | 0.84 UI | 0.68 UI | 0.83 UI | recorded |
| write energy, controller supplies (`lane.write_energy_pj`) | 6.4 pJ/bit | 5.1 | 7.9 | at most 24 pJ/bit at typical |
| read energy, termination included (`lane.read_energy_pj`) | 9.3 pJ/bit | 7.5 | 11.5 | at most 24 pJ/bit at typical |
| capture margin of the even / odd stream at the first demux2 (R7) | 409 / 393 ps | 398 / 338 ps | 432 / 407 ps | |
| sclk edge against the forwarded clock edge at the pad (R3) | -72 ps | -121 ps | -69 ps | |
| clock fundamental at the multiplexer, 1 GHz (`clock.amp_1g_mvppd`) | 1229 mVppd | 1085 | 1337 | at least 400 mVppd |
| clock fundamental at the multiplexer, 500 MHz (`clock.amp_500m_mvppd`) | 1407 mVppd | 1299 | 1491 | at least 400 mVppd |

The codes of each lane run come from the lane script's own searches on short transistor benches
(duty trip codes in both swap states of the sensor, the DLL detector clocked by the replica, and
each slicer's reference at the centre of its sampled eye), not from the logic, which is not built
yet. At typical they were dcc_tx 64, dcc_rx 70, DLL coarse 16 fine 20, references 71 and 68. The
sclk edge leads the pad's clock edge because the detector, like the slicers, samples about one
aperture after its clock edge. One lane run cost 1,573 CPU seconds of ngspice at typical, of which the
whole-lane transient took about 14 minutes, and the CI script took 31 minutes on 8 cores.

Rows that are not met or not built yet stand in `signoff/pending`: the duty, offset, model,
logic and flow benches and everything that waits for them. The read eye plot (`doc/img/read_eye.png`,
made by `doc/plot_eye.py` from the typical lane run) and the channel loss (`doc/img/channel_loss.png`,
made by `doc/plot_channel.py` from the channel model) are committed with their scripts.

The behavioural quick deck (`spice/quick/cells.spice`, `python3 -m nowdq.lane --quick`) stands in
for every leaf cell with behavioural sources and XSPICE gates. It was used to close the lane before
the transistor cells existed and is never used by sign-off.

## Tools

The project needs `signoff`, the sign-off command installed on this machine (`signoff help`).
`signoff run signoff/nowdq.toml` is the sign-off. Its last line gives the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list in
`signoff/pending`, which CI prints. It also needs ngspice 45, xschem, the IHP SG13G2 kit under
`$PDK_ROOT`, GNU make and Python 3.11 with the packages in `requirements.txt`.

## Use

```
make lane      # netlists, then the lane at the typical corner; prints its figures
make test      # installs the Python packages, builds the netlists and runs the tests
```

`make bench B=NAME [CORNER=slow]` runs one block bench from `benches/blocks/`. `make clock` runs
the clock bench at typical. `.ci/run` runs the tests, then `signoff run signoff/nowdq.toml` whole,
then prints the pending list.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | xschem leaf cells, one block a file, with the reason for each size beside the device |
| `spice/` | the levels above the cells (`tx_path`, `rx_clock`, `rx_path`, `dq_slice`) and the behavioural quick deck |
| `nowdq/` | lane and clock benches, channel, DRAM bench model, measurement code |
| `benches/blocks/` | block benches, plain ngspice decks |
| `tests/` | tests of the measurement code, the channel and the DRAM bench |
| `doc/` | design review table, design failures, plots |
| `signoff/` | sign-off configuration, the locked limits, the pending list |
