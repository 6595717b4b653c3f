cml_clkdrv into the multiplexer clock pins, 1 GHz fundamental
* cells: cml_bias clk_term cml_buf cml_dcc cml_clkdrv cml_pmux duty_sense strongarm cml2cmos_diff div2 cml2cmos
.include header.spice
.include cells.spice

.option klu reltol=2e-3

.param period=1n edge=37.5p
vdd vdd 0 {vdd}
xbias nbias vdd 0 cml_bias
xw_nbias nbias 0 cparasitic C=40f

* BENCH CLOCK, 50 OHM PER LEG, 30 PS 10-90 EDGES
vsp src_p 0 pulse(0.5 1.3 0 {edge} {edge} {period/2-edge} {period})
vsn src_n 0 pulse(1.3 0.5 0 {edge} {edge} {period/2-edge} {period})
rsp src_p pin_p 50
rsn src_n pin_n 50
xterm pin_p pin_n cm vdd 0 clk_term

* SOURCE STAGES AT MID CODE
xbuf pin_p pin_n b_p b_n nbias vdd 0 cml_buf
xdcc b_p b_n d_p d_n nbias 0 0 0 0 0 0 vdd 0 vdd 0 cml_dcc
xw_b_p b_p 0 cparasitic C=4f
xw_b_n b_n 0 cparasitic C=4f
xw_d_p d_p 0 cparasitic C=4f
xw_d_n d_n 0 cparasitic C=4f

* DEVICE UNDER TEST
xdut d_p d_n ck_p ck_n nbias vdd 0 cml_clkdrv
xw_ck_p ck_p 0 cparasitic C=16f
xw_ck_n ck_n 0 cparasitic C=16f

* DUTY SENSOR
vchop chop 0 0
vdclk dclk 0 0
xduty ck_p ck_n chop dclk q_duty vdd 0 duty_sense
* filters start near the pair's mean, a microsecond from the operating point otherwise
.ic v(xduty.filter_a)={0.72*vdd} v(xduty.filter_b)={0.72*vdd}

* CONVERTER AND FIRST DIVIDER
vrst rst_n 0 {vdd}
xcvt ck_p ck_n ck1g ck1g_b vdd 0 cml2cmos_diff
xdiv ck1g ck1g_b rst_n ck500 ck500_b vdd 0 div2
xw_ck1g ck1g 0 cparasitic C=4f
xw_ck1g_b ck1g_b 0 cparasitic C=4f
xw_ck500 ck500 0 cparasitic C=8f
xw_ck500_b ck500_b 0 cparasitic C=8f

* MULTIPLEXER, 1010 AT 1 GB/S PER STREAM FROM A CMOS SOURCE
vde de_src 0 pulse(0 {vdd} {period/4} 50p 50p {period-50p} {2*period})
vdo do_src 0 pulse({vdd} 0 {period/4} 50p 50p {period-50p} {2*period})
rde de_src d_even 200
rdo do_src d_odd 200
xpmux d_even d_odd ck_p ck_n m_p m_n nbias vdd 0 cml_pmux
xcvd m_p m_n ser vdd 0 cml2cmos
xw_m_p m_p 0 cparasitic C=4f
xw_m_n m_n 0 cparasitic C=4f
xw_ser ser 0 cparasitic C=4f

.control
tran 2p 10n
let vd = v(ck_p) - v(ck_n)
let wc = vd * cos(2 * pi * 1e9 * time)
let ws = vd * sin(2 * pi * 1e9 * time)
meas tran ic integ wc from=6n to=10n
meas tran is integ ws from=6n to=10n
let amp_1g_mvppd = 1000 * 4 * sqrt(ic^2 + is^2) / 4n
meas tran ck_max max v(ck_p) from=6n to=10n
meas tran ck_min min v(ck_p) from=6n to=10n
let swing_mv = 1000 * (ck_max - ck_min)
meas tran r1 when vd=0 rise=1 td=6n
meas tran f1 when vd=0 fall=1 td=$&r1
meas tran r2 when vd=0 rise=1 td=$&f1
meas tran f2 when vd=0 fall=1 td=$&r2
meas tran r3 when vd=0 rise=1 td=$&f2
let duty_pct = 100 * (f1 - r1 + f2 - r2) / (r3 - r1)
print amp_1g_mvppd swing_mv duty_pct
.endc
.end
