* nowdq read path: pad and forwarded clock to the deserialiser

.subckt rx_path pad rck_p rck_n rst_n half
+ dcc0 dcc1 dcc2 dcc3 dcc4 dcc5 dcc6 chop dclk q_duty
+ pi0 pi1 pi2 pi3 pi4 pi5 pi6 pi7 q_dll
+ ve0 ve1 ve2 ve3 ve4 ve5 ve6 vo0 vo1 vo2 vo3 vo4 vo5 vo6
+ rd0 rd1 rd2 rd3 rd4 rd5 rd6 rd7 ck_rx250 ck_rx250_b sclk sclk_b vref_e vref_o
+ nbias vdd vddq vss

xck rck_p rck_n half
+ dcc0 dcc1 dcc2 dcc3 dcc4 dcc5 dcc6 chop dclk q_duty
+ pi0 pi1 pi2 pi3 pi4 pi5 pi6 pi7 q_dll
+ sclk sclk_b nbias vdd vss rx_clock

* SLICERS
xdace ve0 ve1 ve2 ve3 ve4 ve5 ve6 vref_e vdd vddq vss rdac
xdaco vo0 vo1 vo2 vo3 vo4 vo5 vo6 vref_o vdd vddq vss rdac
xse pad vref_e sclk se se_b vdd vss strongarm
xso pad vref_o sclk_b so so_b vdd vss strongarm
xrl se sclk_b se_r vdd vss retime_lat
xw_vref_e vref_e vss cparasitic c=6f
xw_vref_o vref_o vss cparasitic c=6f
xw_se se vss cparasitic c=2f
xw_se_r se_r vss cparasitic c=4f
xw_so so vss cparasitic c=4f

* DESERIALISER 2:8
* Each demux2 updates after its clock's falling edge, half a period away from the
* rising edges that the next stage's clock follows.
xdv1 sclk sclk_b rst_n ck_rx500 ck_rx500_b vdd vss div2
xdv2 ck_rx500 ck_rx500_b rst_n ck_rx250 ck_rx250_b vdd vss div2
xe1 se_r ck_rx500 ck_rx500_b e0 e1 vdd vss demux2
xo1 so ck_rx500 ck_rx500_b o0 o1 vdd vss demux2
xe2a e0 ck_rx250 ck_rx250_b rd0 rd4 vdd vss demux2
xe2b e1 ck_rx250 ck_rx250_b rd2 rd6 vdd vss demux2
xo2a o0 ck_rx250 ck_rx250_b rd1 rd5 vdd vss demux2
xo2b o1 ck_rx250 ck_rx250_b rd3 rd7 vdd vss demux2
xw_ck_rx500 ck_rx500 vss cparasitic c=8f
xw_ck_rx500_b ck_rx500_b vss cparasitic c=8f
xw_ck_rx250 ck_rx250 vss cparasitic c=12f
xw_ck_rx250_b ck_rx250_b vss cparasitic c=12f
xw_e0 e0 vss cparasitic c=4f
xw_e1 e1 vss cparasitic c=4f
xw_o0 o0 vss cparasitic c=4f
xw_o1 o1 vss cparasitic c=4f
.ends rx_path
