* nowdq DQ slice: one pad, its write and read paths, and the forwarded clock pads

.subckt dq_slice ckin_p ckin_n wd0 wd1 wd2 wd3 wd4 wd5 wd6 wd7 oe odt_en rst_n half
+ dtx0 dtx1 dtx2 dtx3 dtx4 dtx5 dtx6 chop_tx dclk_tx q_duty_tx
+ drx0 drx1 drx2 drx3 drx4 drx5 drx6 chop_rx dclk_rx q_duty_rx
+ pi0 pi1 pi2 pi3 pi4 pi5 pi6 pi7 q_dll
+ ve0 ve1 ve2 ve3 ve4 ve5 ve6 vo0 vo1 vo2 vo3 vo4 vo5 vo6
+ rd0 rd1 rd2 rd3 rd4 rd5 rd6 rd7 ck250 ck125 ck_rx250 ck_rx250_b
+ dq rck_p rck_n vdd vddq vss

xbias nbias vdd vss cml_bias
xw_nbias nbias vss cparasitic c=20f

* PADS
xesd dq vddq vss pad_esd
xesdp rck_p vddq vss pad_esd
xesdn rck_n vddq vss pad_esd
xodt dq odt_en vdd vddq vss odt
xw_dq dq vss cparasitic c=10f
xw_rck_p rck_p vss cparasitic c=10f
xw_rck_n rck_n vss cparasitic c=10f

xtx ckin_p ckin_n wd0 wd1 wd2 wd3 wd4 wd5 wd6 wd7 oe rst_n half
+ dtx0 dtx1 dtx2 dtx3 dtx4 dtx5 dtx6 chop_tx dclk_tx q_duty_tx
+ ck_p ck_n ck250 ck250_b ck125 dq nbias vdd vss tx_path

xrx dq rck_p rck_n rst_n half
+ drx0 drx1 drx2 drx3 drx4 drx5 drx6 chop_rx dclk_rx q_duty_rx
+ pi0 pi1 pi2 pi3 pi4 pi5 pi6 pi7 q_dll
+ ve0 ve1 ve2 ve3 ve4 ve5 ve6 vo0 vo1 vo2 vo3 vo4 vo5 vo6
+ rd0 rd1 rd2 rd3 rd4 rd5 rd6 rd7 ck_rx250 ck_rx250_b sclk sclk_b vref_e vref_o
+ nbias vdd vddq vss rx_path
.ends dq_slice
