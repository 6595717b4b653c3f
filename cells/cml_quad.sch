v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=in_p}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=in_n}
C {devices/opin.sym} -400 80 0 0 {name=p3 lab=i_p}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=i_n}
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=q_p}
C {devices/opin.sym} -400 200 0 0 {name=p6 lab=q_n}
C {devices/ipin.sym} -400 240 0 0 {name=p7 lab=nbias}
C {devices/ipin.sym} -400 280 0 0 {name=p8 lab=half}
C {devices/iopin.sym} -400 320 0 0 {name=p9 lab=vdd}
C {devices/iopin.sym} -400 360 0 0 {name=p10 lab=vss}
T {HALF MODE CONTROL} 0 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 160 0 0 {name=MHinvp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 130 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 160 0 0 {name=l2 lab=half}
C {devices/lab_pin.sym} 20 190 0 0 {name=l3 lab=half_b}
C {devices/lab_pin.sym} 20 160 0 0 {name=l4 lab=vdd}
T {half inverter} 50 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 160 0 0 {name=MHinvn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 130 0 0 {name=l5 lab=half_b}
C {devices/lab_pin.sym} 380 160 0 0 {name=l6 lab=half}
C {devices/lab_pin.sym} 420 190 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 420 160 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 160 0 0 {name=MTpass l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 130 0 0 {name=l9 lab=nbias}
C {devices/lab_pin.sym} 780 160 0 0 {name=l10 lab=half_b}
C {devices/lab_pin.sym} 820 190 0 0 {name=l11 lab=tail_gate}
C {devices/lab_pin.sym} 820 160 0 0 {name=l12 lab=vss}
T {second half of every tail on nbias in full mode} 850 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 160 0 0 {name=MToff l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 130 0 0 {name=l13 lab=tail_gate}
C {devices/lab_pin.sym} 1180 160 0 0 {name=l14 lab=half}
C {devices/lab_pin.sym} 1220 190 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1220 160 0 0 {name=l16 lab=vss}
T {and off in half mode} 1250 200 0 0 0.2 0.2 {}
T {SHAPER, LIMITING, FIRST POLE ON ITS LOAD} 0 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 620 0 0 {name=MS[1:0] l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 590 0 0 {name=l17 lab=s_n,s_p}
C {devices/lab_pin.sym} -20 620 0 0 {name=l18 lab=in_p,in_n}
C {devices/lab_pin.sym} 20 650 0 0 {name=l19 lab=s_tail}
C {devices/lab_pin.sym} 20 620 0 0 {name=l20 lab=vss}
T {switches fully on the cml_buf swing} 50 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 620 0 0 {name=MStail l=0.3u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 590 0 0 {name=l21 lab=s_tail}
C {devices/lab_pin.sym} 380 620 0 0 {name=l22 lab=nbias}
C {devices/lab_pin.sym} 420 650 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 420 620 0 0 {name=l24 lab=vss}
T {0.25 mA, half a cml_buf tail} 450 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 620 0 0 {name=MStail_full l=0.3u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 590 0 0 {name=l25 lab=s_tail}
C {devices/lab_pin.sym} 780 620 0 0 {name=l26 lab=tail_gate}
C {devices/lab_pin.sym} 820 650 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 820 620 0 0 {name=l28 lab=vss}
T {another 0.25 mA in full mode} 850 660 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 620 0 0 {name=RS[1:0] w=1u l=8.96u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 590 0 0 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 1200 650 0 0 {name=l30 lab=s_p,s_n}
T {2.4 k, the whole load in half mode} 1250 660 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 620 0 0 {name=RSfull[1:0] w=1u l=8.96u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1600 590 0 0 {name=l31 lab=s_full_p,s_full_n}
C {devices/lab_pin.sym} 1600 650 0 0 {name=l32 lab=s_p,s_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 920 0 0 {name=MSfull[1:0] l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 890 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} -20 920 0 0 {name=l34 lab=half}
C {devices/lab_pin.sym} 20 950 0 0 {name=l35 lab=s_full_p,s_full_n}
C {devices/lab_pin.sym} 20 920 0 0 {name=l36 lab=vdd}
T {on in full mode, so R_L halves as the tail doubles and the swing stays 0.6 V} 50 960 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 920 0 0 {name=CS[1:0] model=cap_cmim w=12.91u l=12.91u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 890 0 0 {name=l37 lab=s_p,s_n}
C {devices/lab_pin.sym} 400 950 0 0 {name=l38 lab=vss}
T {250 fF, its pole halves with R_L in half mode} 450 960 0 0 0.2 0.2 {}
T {SECOND POLE} 0 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1380 0 0 {name=R2[1:0] w=1u l=18.19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 1350 0 0 {name=l39 lab=s_p,s_n}
C {devices/lab_pin.sym} 0 1410 0 0 {name=l40 lab=u_p,u_n}
T {4.8 k, four times R_L, so it barely loads the shaper} 50 1420 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 1380 0 0 {name=C2[1:0] model=cap_cmim w=4.08u l=4.08u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 1350 0 0 {name=l41 lab=u_p,u_n}
C {devices/lab_pin.sym} 400 1410 0 0 {name=l42 lab=vss}
T {25 fF plus the linear stage's gate} 450 1420 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 1380 0 0 {name=C2half[1:0] model=cap_cmim w=4.69u l=4.69u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 1350 0 0 {name=l43 lab=u_p,u_n}
C {devices/lab_pin.sym} 800 1410 0 0 {name=l44 lab=u_plate_p,u_plate_n}
T {node capacitance doubled in half mode} 850 1420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1380 0 0 {name=MC2half[1:0] l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1350 0 0 {name=l45 lab=u_plate_p,u_plate_n}
C {devices/lab_pin.sym} 1180 1380 0 0 {name=l46 lab=half}
C {devices/lab_pin.sym} 1220 1410 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 1220 1380 0 0 {name=l48 lab=vss}
T {MIM on the signal, switch on its ground plate} 1250 1420 0 0 0.2 0.2 {}
T {LINEAR STAGE, THIRD POLE ON ITS LOAD} 0 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1840 0 0 {name=MA[1:0] l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1810 0 0 {name=l49 lab=y_n,y_p}
C {devices/lab_pin.sym} -20 1840 0 0 {name=l50 lab=u_p,u_n}
C {devices/lab_pin.sym} 20 1870 0 0 {name=l51 lab=a_p,a_n}
C {devices/lab_pin.sym} 20 1840 0 0 {name=l52 lab=vss}
T {split tails} 50 1880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1840 0 0 {name=MAtail[1:0] l=0.3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1810 0 0 {name=l53 lab=a_p,a_n}
C {devices/lab_pin.sym} 380 1840 0 0 {name=l54 lab=nbias}
C {devices/lab_pin.sym} 420 1870 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 420 1840 0 0 {name=l56 lab=vss}
T {0.125 mA a side} 450 1880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1840 0 0 {name=MAtail_full[1:0] l=0.3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 1810 0 0 {name=l57 lab=a_p,a_n}
C {devices/lab_pin.sym} 780 1840 0 0 {name=l58 lab=tail_gate}
C {devices/lab_pin.sym} 820 1870 0 0 {name=l59 lab=vss}
C {devices/lab_pin.sym} 820 1840 0 0 {name=l60 lab=vss}
T {another 0.125 mA a side in full mode} 850 1880 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 1840 0 0 {name=RD w=1u l=8.96u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 1810 0 0 {name=l61 lab=a_p}
C {devices/lab_pin.sym} 1200 1870 0 0 {name=l62 lab=a_n}
T {2.4 k, current swing under 70 % of a tail at fast} 1250 1880 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 1840 0 0 {name=RDfull w=1u l=8.96u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1600 1810 0 0 {name=l63 lab=a_p}
C {devices/lab_pin.sym} 1600 1870 0 0 {name=l64 lab=a_full}
T {halves the degeneration with the tails} 1650 1880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2140 0 0 {name=MDfull l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2110 0 0 {name=l65 lab=a_full}
C {devices/lab_pin.sym} -20 2140 0 0 {name=l66 lab=half_b}
C {devices/lab_pin.sym} 20 2170 0 0 {name=l67 lab=a_n}
C {devices/lab_pin.sym} 20 2140 0 0 {name=l68 lab=vss}
C {sg13g2_pr/rppd.sym} 400 2140 0 0 {name=RA[1:0] w=1u l=8.96u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 2110 0 0 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 400 2170 0 0 {name=l70 lab=y_p,y_n}
C {sg13g2_pr/rppd.sym} 800 2140 0 0 {name=RAfull[1:0] w=1u l=8.96u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 800 2110 0 0 {name=l71 lab=y_full_p,y_full_n}
C {devices/lab_pin.sym} 800 2170 0 0 {name=l72 lab=y_p,y_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2140 0 0 {name=MAfull[1:0] l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 2110 0 0 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 1180 2140 0 0 {name=l74 lab=half}
C {devices/lab_pin.sym} 1220 2170 0 0 {name=l75 lab=y_full_p,y_full_n}
C {devices/lab_pin.sym} 1220 2140 0 0 {name=l76 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1600 2140 0 0 {name=CA[1:0] model=cap_cmim w=11.72u l=11.72u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 2110 0 0 {name=l77 lab=y_p,y_n}
C {devices/lab_pin.sym} 1600 2170 0 0 {name=l78 lab=vss}
T {206 fF, third pole} 1650 2180 0 0 0.2 0.2 {}
T {FOURTH POLE} 0 2500 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 2600 0 0 {name=R4[1:0] w=1u l=4.35u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 2570 0 0 {name=l79 lab=y_p,y_n}
C {devices/lab_pin.sym} 0 2630 0 0 {name=l80 lab=x_p,x_n}
T {1.2 k} 50 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 2600 0 0 {name=C4[1:0] model=cap_cmim w=5.62u l=5.62u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 2570 0 0 {name=l81 lab=x_p,x_n}
C {devices/lab_pin.sym} 400 2630 0 0 {name=l82 lab=vss}
T {47 fF beside the network's input} 450 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 2600 0 0 {name=C4half[1:0] model=cap_cmim w=7.30u l=7.30u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 2570 0 0 {name=l83 lab=x_p,x_n}
C {devices/lab_pin.sym} 800 2630 0 0 {name=l84 lab=x_plate_p,x_plate_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2600 0 0 {name=MC4half[1:0] l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 2570 0 0 {name=l85 lab=x_plate_p,x_plate_n}
C {devices/lab_pin.sym} 1180 2600 0 0 {name=l86 lab=half}
C {devices/lab_pin.sym} 1220 2630 0 0 {name=l87 lab=vss}
C {devices/lab_pin.sym} 1220 2600 0 0 {name=l88 lab=vss}
C {sg13g2_pr/rhigh.sym} 1600 2600 0 0 {name=RCM[1:0] w=0.5u l=10u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1600 2570 0 0 {name=l89 lab=y_p,y_n}
C {devices/lab_pin.sym} 1600 2630 0 0 {name=l90 lab=cm}
T {common mode of y, bias of the high-pass side} 1650 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 2900 0 0 {name=CCM model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 2870 0 0 {name=l91 lab=cm}
C {devices/lab_pin.sym} 0 2930 0 0 {name=l92 lab=vss}
T {RC-CR NETWORK} 0 3260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 3360 0 0 {name=CH[1:0] model=cap_cmim w=4.69u l=4.69u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 3330 0 0 {name=l93 lab=x_p,x_n}
C {devices/lab_pin.sym} 0 3390 0 0 {name=l94 lab=hp_p,hp_n}
T {33 fF with 4.8 k, corner at 1 GHz, high pass to I} 50 3400 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 3360 0 0 {name=RH[1:0] w=1u l=36.65u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 3330 0 0 {name=l95 lab=hp_p,hp_n}
C {devices/lab_pin.sym} 400 3390 0 0 {name=l96 lab=cm}
T {9.6 k alone in half mode, corner at 500 MHz} 450 3400 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 3360 0 0 {name=RHfull[1:0] w=1u l=36.65u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 800 3330 0 0 {name=l97 lab=hp_p,hp_n}
C {devices/lab_pin.sym} 800 3390 0 0 {name=l98 lab=hp_full_p,hp_full_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 3360 0 0 {name=MHfull[1:0] l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 3330 0 0 {name=l99 lab=cm}
C {devices/lab_pin.sym} 1180 3360 0 0 {name=l100 lab=half}
C {devices/lab_pin.sym} 1220 3390 0 0 {name=l101 lab=hp_full_p,hp_full_n}
C {devices/lab_pin.sym} 1220 3360 0 0 {name=l102 lab=vdd}
T {PMOS, the node sits near vdd - 0.3 V} 1250 3400 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 3360 0 0 {name=RL[1:0] w=1u l=18.19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1600 3330 0 0 {name=l103 lab=x_p,x_n}
C {devices/lab_pin.sym} 1600 3390 0 0 {name=l104 lab=lp_p,lp_n}
T {4.8 k, low pass to Q} 1650 3400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 3660 0 0 {name=CL[1:0] model=cap_cmim w=4.69u l=4.69u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 3630 0 0 {name=l105 lab=lp_p,lp_n}
C {devices/lab_pin.sym} 0 3690 0 0 {name=l106 lab=vss}
T {equal to CH with equal gate loads, so Q lags I by 90 degrees} 50 3700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 3660 0 0 {name=CLhalf[1:0] model=cap_cmim w=6.73u l=6.73u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 3630 0 0 {name=l107 lab=lp_p,lp_n}
C {devices/lab_pin.sym} 400 3690 0 0 {name=l108 lab=lp_plate_p,lp_plate_n}
T {68 fF, CL plus the gate and the off switch, set for 90 degrees in ac at 500 MHz} 450 3700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 3660 0 0 {name=MLhalf[1:0] l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 3630 0 0 {name=l109 lab=lp_plate_p,lp_plate_n}
C {devices/lab_pin.sym} 780 3660 0 0 {name=l110 lab=half}
C {devices/lab_pin.sym} 820 3690 0 0 {name=l111 lab=vss}
C {devices/lab_pin.sym} 820 3660 0 0 {name=l112 lab=vss}
T {I GAIN STAGES} 0 4020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4120 0 0 {name=MI1[1:0] l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 4090 0 0 {name=l113 lab=ia_n,ia_p}
C {devices/lab_pin.sym} -20 4120 0 0 {name=l114 lab=hp_p,hp_n}
C {devices/lab_pin.sym} 20 4150 0 0 {name=l115 lab=ia_s_p,ia_s_n}
C {devices/lab_pin.sym} 20 4120 0 0 {name=l116 lab=vss}
T {same gate on both network outputs} 50 4160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 4120 0 0 {name=MI1tail[1:0] l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 4090 0 0 {name=l117 lab=ia_s_p,ia_s_n}
C {devices/lab_pin.sym} 380 4120 0 0 {name=l118 lab=nbias}
C {devices/lab_pin.sym} 420 4150 0 0 {name=l119 lab=vss}
C {devices/lab_pin.sym} 420 4120 0 0 {name=l120 lab=vss}
T {31 uA a side} 450 4160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 4120 0 0 {name=MI1tail_full[1:0] l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 4090 0 0 {name=l121 lab=ia_s_p,ia_s_n}
C {devices/lab_pin.sym} 780 4120 0 0 {name=l122 lab=tail_gate}
C {devices/lab_pin.sym} 820 4150 0 0 {name=l123 lab=vss}
C {devices/lab_pin.sym} 820 4120 0 0 {name=l124 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1200 4120 0 0 {name=CI1 model=cap_cmim w=11.55u l=11.55u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 4090 0 0 {name=l125 lab=ia_s_p}
C {devices/lab_pin.sym} 1200 4150 0 0 {name=l126 lab=ia_s_n}
T {split tails joined by a capacitor give no differential gain at DC, so no stage passes on the offsets ahead of it. About 2 ns to settle in half mode.} 1250 4160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 4120 0 0 {name=RI1[1:0] w=1u l=36.65u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1600 4090 0 0 {name=l127 lab=vdd}
C {devices/lab_pin.sym} 1600 4150 0 0 {name=l128 lab=ia_p,ia_n}
T {9.6 k, the load in half mode, gain about 2.7} 1650 4160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 4420 0 0 {name=RI1full[1:0] w=1u l=36.65u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 4390 0 0 {name=l129 lab=ia_full_p,ia_full_n}
C {devices/lab_pin.sym} 0 4450 0 0 {name=l130 lab=ia_p,ia_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 4420 0 0 {name=MI1full[1:0] l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 4390 0 0 {name=l131 lab=vdd}
C {devices/lab_pin.sym} 380 4420 0 0 {name=l132 lab=half}
C {devices/lab_pin.sym} 420 4450 0 0 {name=l133 lab=ia_full_p,ia_full_n}
C {devices/lab_pin.sym} 420 4420 0 0 {name=l134 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 4420 0 0 {name=MI2[1:0] l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 4390 0 0 {name=l135 lab=ib_n,ib_p}
C {devices/lab_pin.sym} 780 4420 0 0 {name=l136 lab=ia_p,ia_n}
C {devices/lab_pin.sym} 820 4450 0 0 {name=l137 lab=ib_s_p,ib_s_n}
C {devices/lab_pin.sym} 820 4420 0 0 {name=l138 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 4420 0 0 {name=MI2tail[1:0] l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 4390 0 0 {name=l139 lab=ib_s_p,ib_s_n}
C {devices/lab_pin.sym} 1180 4420 0 0 {name=l140 lab=nbias}
C {devices/lab_pin.sym} 1220 4450 0 0 {name=l141 lab=vss}
C {devices/lab_pin.sym} 1220 4420 0 0 {name=l142 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 4420 0 0 {name=MI2tail_full[1:0] l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 4390 0 0 {name=l143 lab=ib_s_p,ib_s_n}
C {devices/lab_pin.sym} 1580 4420 0 0 {name=l144 lab=tail_gate}
C {devices/lab_pin.sym} 1620 4450 0 0 {name=l145 lab=vss}
C {devices/lab_pin.sym} 1620 4420 0 0 {name=l146 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 4720 0 0 {name=CI2 model=cap_cmim w=11.55u l=11.55u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 4690 0 0 {name=l147 lab=ib_s_p}
C {devices/lab_pin.sym} 0 4750 0 0 {name=l148 lab=ib_s_n}
C {sg13g2_pr/rppd.sym} 400 4720 0 0 {name=RI2[1:0] w=1u l=36.65u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 4690 0 0 {name=l149 lab=vdd}
C {devices/lab_pin.sym} 400 4750 0 0 {name=l150 lab=ib_p,ib_n}
C {sg13g2_pr/rppd.sym} 800 4720 0 0 {name=RI2full[1:0] w=1u l=36.65u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 800 4690 0 0 {name=l151 lab=ib_full_p,ib_full_n}
C {devices/lab_pin.sym} 800 4750 0 0 {name=l152 lab=ib_p,ib_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 4720 0 0 {name=MI2full[1:0] l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 4690 0 0 {name=l153 lab=vdd}
C {devices/lab_pin.sym} 1180 4720 0 0 {name=l154 lab=half}
C {devices/lab_pin.sym} 1220 4750 0 0 {name=l155 lab=ib_full_p,ib_full_n}
C {devices/lab_pin.sym} 1220 4720 0 0 {name=l156 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 4720 0 0 {name=MI3[1:0] l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 4690 0 0 {name=l157 lab=ic_n,ic_p}
C {devices/lab_pin.sym} 1580 4720 0 0 {name=l158 lab=ib_p,ib_n}
C {devices/lab_pin.sym} 1620 4750 0 0 {name=l159 lab=ic_s_p,ic_s_n}
C {devices/lab_pin.sym} 1620 4720 0 0 {name=l160 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 5020 0 0 {name=MI3tail[1:0] l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 4990 0 0 {name=l161 lab=ic_s_p,ic_s_n}
C {devices/lab_pin.sym} -20 5020 0 0 {name=l162 lab=nbias}
C {devices/lab_pin.sym} 20 5050 0 0 {name=l163 lab=vss}
C {devices/lab_pin.sym} 20 5020 0 0 {name=l164 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 5020 0 0 {name=MI3tail_full[1:0] l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 4990 0 0 {name=l165 lab=ic_s_p,ic_s_n}
C {devices/lab_pin.sym} 380 5020 0 0 {name=l166 lab=tail_gate}
C {devices/lab_pin.sym} 420 5050 0 0 {name=l167 lab=vss}
C {devices/lab_pin.sym} 420 5020 0 0 {name=l168 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 800 5020 0 0 {name=CI3 model=cap_cmim w=11.55u l=11.55u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 4990 0 0 {name=l169 lab=ic_s_p}
C {devices/lab_pin.sym} 800 5050 0 0 {name=l170 lab=ic_s_n}
C {sg13g2_pr/rppd.sym} 1200 5020 0 0 {name=RI3[1:0] w=1u l=36.65u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 4990 0 0 {name=l171 lab=vdd}
C {devices/lab_pin.sym} 1200 5050 0 0 {name=l172 lab=ic_p,ic_n}
C {sg13g2_pr/rppd.sym} 1600 5020 0 0 {name=RI3full[1:0] w=1u l=36.65u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1600 4990 0 0 {name=l173 lab=ic_full_p,ic_full_n}
C {devices/lab_pin.sym} 1600 5050 0 0 {name=l174 lab=ic_p,ic_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 5320 0 0 {name=MI3full[1:0] l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 5290 0 0 {name=l175 lab=vdd}
C {devices/lab_pin.sym} -20 5320 0 0 {name=l176 lab=half}
C {devices/lab_pin.sym} 20 5350 0 0 {name=l177 lab=ic_full_p,ic_full_n}
C {devices/lab_pin.sym} 20 5320 0 0 {name=l178 lab=vdd}
T {I LIMITER} 0 5680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 5780 0 0 {name=MI[1:0] l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 5750 0 0 {name=l179 lab=i_n,i_p}
C {devices/lab_pin.sym} -20 5780 0 0 {name=l180 lab=ic_p,ic_n}
C {devices/lab_pin.sym} 20 5810 0 0 {name=l181 lab=i_s_p,i_s_n}
C {devices/lab_pin.sym} 20 5780 0 0 {name=l182 lab=vss}
T {as cml_buf} 50 5820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 5780 0 0 {name=MItail[1:0] l=0.3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 5750 0 0 {name=l183 lab=i_s_p,i_s_n}
C {devices/lab_pin.sym} 380 5780 0 0 {name=l184 lab=nbias}
C {devices/lab_pin.sym} 420 5810 0 0 {name=l185 lab=vss}
C {devices/lab_pin.sym} 420 5780 0 0 {name=l186 lab=vss}
T {0.125 mA a side} 450 5820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 5780 0 0 {name=MItail_full[1:0] l=0.3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 5750 0 0 {name=l187 lab=i_s_p,i_s_n}
C {devices/lab_pin.sym} 780 5780 0 0 {name=l188 lab=tail_gate}
C {devices/lab_pin.sym} 820 5810 0 0 {name=l189 lab=vss}
C {devices/lab_pin.sym} 820 5780 0 0 {name=l190 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1200 5780 0 0 {name=CI model=cap_cmim w=18.26u l=18.26u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 5750 0 0 {name=l191 lab=i_s_p}
C {devices/lab_pin.sym} 1200 5810 0 0 {name=l192 lab=i_s_n}
T {the same joint, restores 50 % duty against the 40 mV offsets that the gain stages leave in half mode} 1250 5820 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 5780 0 0 {name=RI[1:0] w=1u l=8.96u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1600 5750 0 0 {name=l193 lab=vdd}
C {devices/lab_pin.sym} 1600 5810 0 0 {name=l194 lab=i_p,i_n}
T {drives the interpolator's band-limited input} 1650 5820 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 6080 0 0 {name=RIfull[1:0] w=1u l=8.96u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 6050 0 0 {name=l195 lab=i_full_p,i_full_n}
C {devices/lab_pin.sym} 0 6110 0 0 {name=l196 lab=i_p,i_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 6080 0 0 {name=MIfull[1:0] l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 6050 0 0 {name=l197 lab=vdd}
C {devices/lab_pin.sym} 380 6080 0 0 {name=l198 lab=half}
C {devices/lab_pin.sym} 420 6110 0 0 {name=l199 lab=i_full_p,i_full_n}
C {devices/lab_pin.sym} 420 6080 0 0 {name=l200 lab=vdd}
T {Q GAIN STAGES} 0 6440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 6540 0 0 {name=MQ1[1:0] l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 6510 0 0 {name=l201 lab=qa_n,qa_p}
C {devices/lab_pin.sym} -20 6540 0 0 {name=l202 lab=lp_p,lp_n}
C {devices/lab_pin.sym} 20 6570 0 0 {name=l203 lab=qa_s_p,qa_s_n}
C {devices/lab_pin.sym} 20 6540 0 0 {name=l204 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 6540 0 0 {name=MQ1tail[1:0] l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 6510 0 0 {name=l205 lab=qa_s_p,qa_s_n}
C {devices/lab_pin.sym} 380 6540 0 0 {name=l206 lab=nbias}
C {devices/lab_pin.sym} 420 6570 0 0 {name=l207 lab=vss}
C {devices/lab_pin.sym} 420 6540 0 0 {name=l208 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 6540 0 0 {name=MQ1tail_full[1:0] l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 6510 0 0 {name=l209 lab=qa_s_p,qa_s_n}
C {devices/lab_pin.sym} 780 6540 0 0 {name=l210 lab=tail_gate}
C {devices/lab_pin.sym} 820 6570 0 0 {name=l211 lab=vss}
C {devices/lab_pin.sym} 820 6540 0 0 {name=l212 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1200 6540 0 0 {name=CQ1 model=cap_cmim w=11.55u l=11.55u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 6510 0 0 {name=l213 lab=qa_s_p}
C {devices/lab_pin.sym} 1200 6570 0 0 {name=l214 lab=qa_s_n}
C {sg13g2_pr/rppd.sym} 1600 6540 0 0 {name=RQ1[1:0] w=1u l=36.65u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1600 6510 0 0 {name=l215 lab=vdd}
C {devices/lab_pin.sym} 1600 6570 0 0 {name=l216 lab=qa_p,qa_n}
C {sg13g2_pr/rppd.sym} 0 6840 0 0 {name=RQ1full[1:0] w=1u l=36.65u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 6810 0 0 {name=l217 lab=qa_full_p,qa_full_n}
C {devices/lab_pin.sym} 0 6870 0 0 {name=l218 lab=qa_p,qa_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 6840 0 0 {name=MQ1full[1:0] l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 6810 0 0 {name=l219 lab=vdd}
C {devices/lab_pin.sym} 380 6840 0 0 {name=l220 lab=half}
C {devices/lab_pin.sym} 420 6870 0 0 {name=l221 lab=qa_full_p,qa_full_n}
C {devices/lab_pin.sym} 420 6840 0 0 {name=l222 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 6840 0 0 {name=MQ2[1:0] l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 6810 0 0 {name=l223 lab=qb_n,qb_p}
C {devices/lab_pin.sym} 780 6840 0 0 {name=l224 lab=qa_p,qa_n}
C {devices/lab_pin.sym} 820 6870 0 0 {name=l225 lab=qb_s_p,qb_s_n}
C {devices/lab_pin.sym} 820 6840 0 0 {name=l226 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 6840 0 0 {name=MQ2tail[1:0] l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 6810 0 0 {name=l227 lab=qb_s_p,qb_s_n}
C {devices/lab_pin.sym} 1180 6840 0 0 {name=l228 lab=nbias}
C {devices/lab_pin.sym} 1220 6870 0 0 {name=l229 lab=vss}
C {devices/lab_pin.sym} 1220 6840 0 0 {name=l230 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 6840 0 0 {name=MQ2tail_full[1:0] l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 6810 0 0 {name=l231 lab=qb_s_p,qb_s_n}
C {devices/lab_pin.sym} 1580 6840 0 0 {name=l232 lab=tail_gate}
C {devices/lab_pin.sym} 1620 6870 0 0 {name=l233 lab=vss}
C {devices/lab_pin.sym} 1620 6840 0 0 {name=l234 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 7140 0 0 {name=CQ2 model=cap_cmim w=11.55u l=11.55u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 7110 0 0 {name=l235 lab=qb_s_p}
C {devices/lab_pin.sym} 0 7170 0 0 {name=l236 lab=qb_s_n}
C {sg13g2_pr/rppd.sym} 400 7140 0 0 {name=RQ2[1:0] w=1u l=36.65u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 7110 0 0 {name=l237 lab=vdd}
C {devices/lab_pin.sym} 400 7170 0 0 {name=l238 lab=qb_p,qb_n}
C {sg13g2_pr/rppd.sym} 800 7140 0 0 {name=RQ2full[1:0] w=1u l=36.65u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 800 7110 0 0 {name=l239 lab=qb_full_p,qb_full_n}
C {devices/lab_pin.sym} 800 7170 0 0 {name=l240 lab=qb_p,qb_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 7140 0 0 {name=MQ2full[1:0] l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 7110 0 0 {name=l241 lab=vdd}
C {devices/lab_pin.sym} 1180 7140 0 0 {name=l242 lab=half}
C {devices/lab_pin.sym} 1220 7170 0 0 {name=l243 lab=qb_full_p,qb_full_n}
C {devices/lab_pin.sym} 1220 7140 0 0 {name=l244 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 7140 0 0 {name=MQ3[1:0] l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 7110 0 0 {name=l245 lab=qc_n,qc_p}
C {devices/lab_pin.sym} 1580 7140 0 0 {name=l246 lab=qb_p,qb_n}
C {devices/lab_pin.sym} 1620 7170 0 0 {name=l247 lab=qc_s_p,qc_s_n}
C {devices/lab_pin.sym} 1620 7140 0 0 {name=l248 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 7440 0 0 {name=MQ3tail[1:0] l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 7410 0 0 {name=l249 lab=qc_s_p,qc_s_n}
C {devices/lab_pin.sym} -20 7440 0 0 {name=l250 lab=nbias}
C {devices/lab_pin.sym} 20 7470 0 0 {name=l251 lab=vss}
C {devices/lab_pin.sym} 20 7440 0 0 {name=l252 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 7440 0 0 {name=MQ3tail_full[1:0] l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 7410 0 0 {name=l253 lab=qc_s_p,qc_s_n}
C {devices/lab_pin.sym} 380 7440 0 0 {name=l254 lab=tail_gate}
C {devices/lab_pin.sym} 420 7470 0 0 {name=l255 lab=vss}
C {devices/lab_pin.sym} 420 7440 0 0 {name=l256 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 800 7440 0 0 {name=CQ3 model=cap_cmim w=11.55u l=11.55u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 7410 0 0 {name=l257 lab=qc_s_p}
C {devices/lab_pin.sym} 800 7470 0 0 {name=l258 lab=qc_s_n}
C {sg13g2_pr/rppd.sym} 1200 7440 0 0 {name=RQ3[1:0] w=1u l=36.65u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 7410 0 0 {name=l259 lab=vdd}
C {devices/lab_pin.sym} 1200 7470 0 0 {name=l260 lab=qc_p,qc_n}
C {sg13g2_pr/rppd.sym} 1600 7440 0 0 {name=RQ3full[1:0] w=1u l=36.65u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1600 7410 0 0 {name=l261 lab=qc_full_p,qc_full_n}
C {devices/lab_pin.sym} 1600 7470 0 0 {name=l262 lab=qc_p,qc_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 7740 0 0 {name=MQ3full[1:0] l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 7710 0 0 {name=l263 lab=vdd}
C {devices/lab_pin.sym} -20 7740 0 0 {name=l264 lab=half}
C {devices/lab_pin.sym} 20 7770 0 0 {name=l265 lab=qc_full_p,qc_full_n}
C {devices/lab_pin.sym} 20 7740 0 0 {name=l266 lab=vdd}
T {Q LIMITER} 0 8100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 8200 0 0 {name=MQ[1:0] l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 8170 0 0 {name=l267 lab=q_n,q_p}
C {devices/lab_pin.sym} -20 8200 0 0 {name=l268 lab=qc_p,qc_n}
C {devices/lab_pin.sym} 20 8230 0 0 {name=l269 lab=q_s_p,q_s_n}
C {devices/lab_pin.sym} 20 8200 0 0 {name=l270 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 8200 0 0 {name=MQtail[1:0] l=0.3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 8170 0 0 {name=l271 lab=q_s_p,q_s_n}
C {devices/lab_pin.sym} 380 8200 0 0 {name=l272 lab=nbias}
C {devices/lab_pin.sym} 420 8230 0 0 {name=l273 lab=vss}
C {devices/lab_pin.sym} 420 8200 0 0 {name=l274 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 8200 0 0 {name=MQtail_full[1:0] l=0.3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 8170 0 0 {name=l275 lab=q_s_p,q_s_n}
C {devices/lab_pin.sym} 780 8200 0 0 {name=l276 lab=tail_gate}
C {devices/lab_pin.sym} 820 8230 0 0 {name=l277 lab=vss}
C {devices/lab_pin.sym} 820 8200 0 0 {name=l278 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1200 8200 0 0 {name=CQ model=cap_cmim w=18.26u l=18.26u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 8170 0 0 {name=l279 lab=q_s_p}
C {devices/lab_pin.sym} 1200 8230 0 0 {name=l280 lab=q_s_n}
C {sg13g2_pr/rppd.sym} 1600 8200 0 0 {name=RQ[1:0] w=1u l=8.96u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1600 8170 0 0 {name=l281 lab=vdd}
C {devices/lab_pin.sym} 1600 8230 0 0 {name=l282 lab=q_p,q_n}
C {sg13g2_pr/rppd.sym} 0 8500 0 0 {name=RQfull[1:0] w=1u l=8.96u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 8470 0 0 {name=l283 lab=q_full_p,q_full_n}
C {devices/lab_pin.sym} 0 8530 0 0 {name=l284 lab=q_p,q_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 8500 0 0 {name=MQfull[1:0] l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 8470 0 0 {name=l285 lab=vdd}
C {devices/lab_pin.sym} 380 8500 0 0 {name=l286 lab=half}
C {devices/lab_pin.sym} 420 8530 0 0 {name=l287 lab=q_full_p,q_full_n}
C {devices/lab_pin.sym} 420 8500 0 0 {name=l288 lab=vdd}
