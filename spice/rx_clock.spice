* nowdq read clock: forwarded clock pads to the slicer clocks, with its duty sensor and phase detector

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
