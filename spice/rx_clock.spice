* nowdq read clock: forwarded clock pads to the slicer clocks, with its duty sensor and DLL detector

.subckt rx_clock rck_p rck_n half
+ dcc0 dcc1 dcc2 dcc3 dcc4 dcc5 dcc6 chop dclk q_duty
+ dllc0 dllc1 dllc2 dllc3 dllc4 dllf0 dllf1 dllf2 dllf3 dllf4 q_dll
+ sclk sclk_b nbias vdd vss

* FORWARDED CLOCK
xac rck_p rck_n a_p a_n vdd vss ck_ac
xbuf a_p a_n b_p b_n nbias vdd vss cml_buf
xdcc b_p b_n c_p c_n nbias dcc0 dcc1 dcc2 dcc3 dcc4 dcc5 dcc6 half vdd vss cml_dcc
xcvt c_p c_n cko cko_b vdd vss cml2cmos_diff
xdl cko dllc0 dllc1 dllc2 dllc3 dllc4 dllf0 dllf1 dllf2 dllf3 dllf4 half ckd vdd vss dcdl
xcd ckd sclk sclk_b vdd vss clkdrv
xw_a_p a_p vss cparasitic c=4f
xw_a_n a_n vss cparasitic c=4f
xw_b_p b_p vss cparasitic c=4f
xw_b_n b_n vss cparasitic c=4f
xw_c_p c_p vss cparasitic c=4f
xw_c_n c_n vss cparasitic c=4f
xw_cko cko vss cparasitic c=6f
xw_cko_b cko_b vss cparasitic c=6f
xw_ckd ckd vss cparasitic c=4f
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
* The forwarded clock is AC coupled, so at DC the converter sits at its switching point and
* the latch holds no state. The first transient point starts from converter low, latch reset
* and pulse gates idle, to avoid an operating point that Newton cannot settle. The sensor
* filters start at the mean of a half-period spacing, because they take microseconds to get there.
.ic v(cko)=0 v(cko_b)={vdd} v(xspace.q_set)=0 v(xspace.q_reset)={vdd}
.ic v(xspace.set_b)={vdd} v(xspace.reset_b)={vdd}
.ic v(xduty.filter_a)={vdd/2} v(xduty.filter_b)={vdd/2}

* DLL PHASE DETECTOR
* Clocked by the replica and sampling the converter, so the slicer aperture cancels.
xrep sclk rep vdd vss replica
xpd cko cko_b rep q_dll q_dll_b vdd vss strongarm
xw_rep rep vss cparasitic c=4f

.ends rx_clock
