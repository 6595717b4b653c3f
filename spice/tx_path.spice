* nowdq write path: bench clock to pad
* Wire loads are kit cparasitic at 0.2 fF/um of estimated route.

.subckt tx_path ckin_p ckin_n wd0 wd1 wd2 wd3 wd4 wd5 wd6 wd7 oe rst_n half
+ dcc0 dcc1 dcc2 dcc3 dcc4 dcc5 dcc6 chop dclk q_duty
+ ck_p ck_n ck250 ck250_b ck125 pad nbias vdd vss

* CLOCK CHAIN
xterm ckin_p ckin_n cm vdd vss clk_term
xbuf ckin_p ckin_n b_p b_n nbias vdd vss cml_buf
xdcc b_p b_n d_p d_n nbias dcc0 dcc1 dcc2 dcc3 dcc4 dcc5 dcc6 half vdd vss cml_dcc
xdrv d_p d_n ck_p ck_n nbias vdd vss cml_clkdrv
xduty ck_p ck_n chop dclk q_duty vdd vss duty_sense
xw_b_p b_p vss cparasitic c=4f
xw_b_n b_n vss cparasitic c=4f
xw_d_p d_p vss cparasitic c=4f
xw_d_n d_n vss cparasitic c=4f
xw_ck_p ck_p vss cparasitic c=16f
xw_ck_n ck_n vss cparasitic c=16f

* DIVIDERS
xcvt ck_p ck_n ck1g ck1g_b vdd vss cml2cmos_diff
xdiv1 ck1g ck1g_b rst_n ck500 ck500_b vdd vss div2
xdiv2 ck500 ck500_b rst_n ck250 ck250_b vdd vss div2
xdiv3 ck250 ck250_b rst_n ck125 ck125_b vdd vss div2
xw_ck1g ck1g vss cparasitic c=4f
xw_ck1g_b ck1g_b vss cparasitic c=4f
xw_ck500 ck500 vss cparasitic c=8f
xw_ck500_b ck500_b vss cparasitic c=8f
xw_ck250 ck250 vss cparasitic c=12f
xw_ck250_b ck250_b vss cparasitic c=12f

* SERIALISER 8:2
* Serial order is wd0 first, then wd1 ... wd7.
xm1a wd0 wd4 ck250 ck250_b s1a vdd vss mux2_latch
xm1b wd2 wd6 ck250 ck250_b s1b vdd vss mux2_latch
xm1c wd1 wd5 ck250 ck250_b s1c vdd vss mux2_latch
xm1d wd3 wd7 ck250 ck250_b s1d vdd vss mux2_latch
xm2e s1a s1b ck500 ck500_b even vdd vss mux2_latch
xm2o s1c s1d ck500 ck500_b odd vdd vss mux2_latch
xw_s1a s1a vss cparasitic c=4f
xw_s1b s1b vss cparasitic c=4f
xw_s1c s1c vss cparasitic c=4f
xw_s1d s1d vss cparasitic c=4f
xw_even even vss cparasitic c=6f
xw_odd odd vss cparasitic c=6f

* MULTIPLEXER AND DRIVER
xpmux even odd ck_p ck_n m_p m_n nbias vdd vss cml_pmux
xcvd m_p m_n ser vdd vss cml2cmos
xpre ser oe gate vdd vss predrv
xpod gate pad vss pod_drv
xw_m_p m_p vss cparasitic c=4f
xw_m_n m_n vss cparasitic c=4f
xw_ser ser vss cparasitic c=4f
xw_gate gate vss cparasitic c=10f
.ends tx_path
