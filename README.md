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
 wd[7:0] (kit flip-flops on ck250) -> mux2_latch x6 (8:2) -> even, odd 1 Gb/s -> cml_pmux <----+
                                        -> cml2cmos -> predrv -> pod_drv (40 ohm, oe) --+
                                                                                        |
                        odt (60 ohm to vddq, odt_en) -------------- dq + pad_esd <=> channel <=> DRAM bench
                                                                                        |
 ve[6:0] -> rdac -> strongarm (sclk)   -> retime_lat -+                                 |
 vo[6:0] -> rdac -> strongarm (sclk_b) --------------+-> demux2 x6 (2:8) -> rd[7:0] (kit flip-flops on ck_rx250)
                                                          ck_rx500, ck_rx250 from div2 of sclk
 rck_p/n (forwarded, centre-aligned) -> pad_esd x2 -> ck_ac -> cml_buf -> cml_dcc -> cml2cmos_diff
     -> dcdl (coarse and fine) -> clkdrv -> sclk, sclk_b -> duty_sense -> q_duty_rx
                                    sclk -> replica -> clocks the phase-detector strongarm,
                                            which samples the converter output -> q_dll
```

## Results

RESULTS_TABLE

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
