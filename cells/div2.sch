v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 40 0 0 {name=p1 lab=clk}
C {devices/ipin.sym} -400 80 0 0 {name=p2 lab=clk_b}
C {devices/ipin.sym} -400 120 0 0 {name=p3 lab=rst_n}
C {devices/opin.sym} -400 160 0 0 {name=p4 lab=q}
C {devices/opin.sym} -400 200 0 0 {name=p5 lab=q_b}
C {devices/iopin.sym} -400 240 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -400 280 0 0 {name=p7 lab=vss}
T {RESET} 0 0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M1n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l1 lab=rst}
C {devices/lab_pin.sym} 380 0 0 0 {name=l2 lab=rst_n}
C {devices/lab_pin.sym} 420 30 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 420 0 0 0 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=M1p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 780 0 0 0 {name=l6 lab=rst_n}
C {devices/lab_pin.sym} 820 30 0 0 {name=l7 lab=rst}
C {devices/lab_pin.sym} 820 0 0 0 {name=l8 lab=vdd}
T {MASTER TRANSPARENT WHILE CLK LOW} 1200 0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=M2n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l9 lab=master}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l10 lab=clk_b}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l11 lab=state}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=M2p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l13 lab=state}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l14 lab=clk}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l15 lab=master}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=M3p1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} -20 300 0 0 {name=l18 lab=rst}
C {devices/lab_pin.sym} 20 330 0 0 {name=l19 lab=m3_up}
C {devices/lab_pin.sym} 20 300 0 0 {name=l20 lab=vdd}
T {reset holds master_b low} 50 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 300 0 0 {name=M3p2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 270 0 0 {name=l21 lab=m3_up}
C {devices/lab_pin.sym} 380 300 0 0 {name=l22 lab=master}
C {devices/lab_pin.sym} 420 330 0 0 {name=l23 lab=master_b}
C {devices/lab_pin.sym} 420 300 0 0 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=M3n1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 270 0 0 {name=l25 lab=master_b}
C {devices/lab_pin.sym} 780 300 0 0 {name=l26 lab=master}
C {devices/lab_pin.sym} 820 330 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 820 300 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=M3n2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l29 lab=master_b}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l30 lab=rst}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 300 0 0 {name=M4p1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 270 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l34 lab=master_b}
C {devices/lab_pin.sym} 1620 330 0 0 {name=l35 lab=m4_up}
C {devices/lab_pin.sym} 1620 300 0 0 {name=l36 lab=vdd}
T {weak keeper} 1650 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 300 0 0 {name=M4p2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 270 0 0 {name=l37 lab=m4_up}
C {devices/lab_pin.sym} 1980 300 0 0 {name=l38 lab=clk_b}
C {devices/lab_pin.sym} 2020 330 0 0 {name=l39 lab=master}
C {devices/lab_pin.sym} 2020 300 0 0 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M4n1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l41 lab=master}
C {devices/lab_pin.sym} -20 600 0 0 {name=l42 lab=clk}
C {devices/lab_pin.sym} 20 630 0 0 {name=l43 lab=m4_down}
C {devices/lab_pin.sym} 20 600 0 0 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=M4n2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 570 0 0 {name=l45 lab=m4_down}
C {devices/lab_pin.sym} 380 600 0 0 {name=l46 lab=master_b}
C {devices/lab_pin.sym} 420 630 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 420 600 0 0 {name=l48 lab=vss}
T {SLAVE TRANSPARENT WHILE CLK HIGH} 800 600 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=M5n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l49 lab=slave}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l50 lab=clk}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l51 lab=master_b}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 600 0 0 {name=M5p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 570 0 0 {name=l53 lab=master_b}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l54 lab=clk_b}
C {devices/lab_pin.sym} 1620 630 0 0 {name=l55 lab=slave}
C {devices/lab_pin.sym} 1620 600 0 0 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 600 0 0 {name=M6p1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 570 0 0 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l58 lab=slave}
C {devices/lab_pin.sym} 2020 630 0 0 {name=l59 lab=state_b}
C {devices/lab_pin.sym} 2020 600 0 0 {name=l60 lab=vdd}
T {reset holds state_b high} 2050 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=M6p2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 870 0 0 {name=l61 lab=vdd}
C {devices/lab_pin.sym} -20 900 0 0 {name=l62 lab=rst_n}
C {devices/lab_pin.sym} 20 930 0 0 {name=l63 lab=state_b}
C {devices/lab_pin.sym} 20 900 0 0 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 900 0 0 {name=M6n1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 870 0 0 {name=l65 lab=state_b}
C {devices/lab_pin.sym} 380 900 0 0 {name=l66 lab=slave}
C {devices/lab_pin.sym} 420 930 0 0 {name=l67 lab=m6_down}
C {devices/lab_pin.sym} 420 900 0 0 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 900 0 0 {name=M6n2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 870 0 0 {name=l69 lab=m6_down}
C {devices/lab_pin.sym} 780 900 0 0 {name=l70 lab=rst_n}
C {devices/lab_pin.sym} 820 930 0 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 820 900 0 0 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 900 0 0 {name=M7p1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 870 0 0 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l74 lab=state_b}
C {devices/lab_pin.sym} 1220 930 0 0 {name=l75 lab=m7_up}
C {devices/lab_pin.sym} 1220 900 0 0 {name=l76 lab=vdd}
T {weak keeper} 1250 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 900 0 0 {name=M7p2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 870 0 0 {name=l77 lab=m7_up}
C {devices/lab_pin.sym} 1580 900 0 0 {name=l78 lab=clk}
C {devices/lab_pin.sym} 1620 930 0 0 {name=l79 lab=slave}
C {devices/lab_pin.sym} 1620 900 0 0 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 900 0 0 {name=M7n1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 870 0 0 {name=l81 lab=slave}
C {devices/lab_pin.sym} 1980 900 0 0 {name=l82 lab=clk_b}
C {devices/lab_pin.sym} 2020 930 0 0 {name=l83 lab=m7_down}
C {devices/lab_pin.sym} 2020 900 0 0 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=M7n2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l85 lab=m7_down}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l86 lab=state_b}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l87 lab=vss}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1200 0 0 {name=M8n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1170 0 0 {name=l89 lab=state}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l90 lab=state_b}
C {devices/lab_pin.sym} 420 1230 0 0 {name=l91 lab=vss}
C {devices/lab_pin.sym} 420 1200 0 0 {name=l92 lab=vss}
T {fast, q_b lags q by this gate} 450 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1200 0 0 {name=M8p l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 1170 0 0 {name=l93 lab=vdd}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l94 lab=state_b}
C {devices/lab_pin.sym} 820 1230 0 0 {name=l95 lab=state}
C {devices/lab_pin.sym} 820 1200 0 0 {name=l96 lab=vdd}
T {OUTPUTS} 1200 1200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1200 0 0 {name=M9n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 1170 0 0 {name=l97 lab=q}
C {devices/lab_pin.sym} 1580 1200 0 0 {name=l98 lab=state_b}
C {devices/lab_pin.sym} 1620 1230 0 0 {name=l99 lab=vss}
C {devices/lab_pin.sym} 1620 1200 0 0 {name=l100 lab=vss}
T {q follows slave after two gates} 1650 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1200 0 0 {name=M9p l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 1170 0 0 {name=l101 lab=vdd}
C {devices/lab_pin.sym} 1980 1200 0 0 {name=l102 lab=state_b}
C {devices/lab_pin.sym} 2020 1230 0 0 {name=l103 lab=q}
C {devices/lab_pin.sym} 2020 1200 0 0 {name=l104 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=M10n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1470 0 0 {name=l105 lab=q_b}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l106 lab=state}
C {devices/lab_pin.sym} 20 1530 0 0 {name=l107 lab=vss}
C {devices/lab_pin.sym} 20 1500 0 0 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1500 0 0 {name=M10p l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1470 0 0 {name=l109 lab=vdd}
C {devices/lab_pin.sym} 380 1500 0 0 {name=l110 lab=state}
C {devices/lab_pin.sym} 420 1530 0 0 {name=l111 lab=q_b}
C {devices/lab_pin.sym} 420 1500 0 0 {name=l112 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1500 0 0 {name=M11n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 1470 0 0 {name=l113 lab=q_b}
C {devices/lab_pin.sym} 780 1500 0 0 {name=l114 lab=q}
C {devices/lab_pin.sym} 820 1530 0 0 {name=l115 lab=vss}
C {devices/lab_pin.sym} 820 1500 0 0 {name=l116 lab=vss}
T {weak cross coupling pulls q and q_b together} 850 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1500 0 0 {name=M11p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1470 0 0 {name=l117 lab=vdd}
C {devices/lab_pin.sym} 1180 1500 0 0 {name=l118 lab=q}
C {devices/lab_pin.sym} 1220 1530 0 0 {name=l119 lab=q_b}
C {devices/lab_pin.sym} 1220 1500 0 0 {name=l120 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1500 0 0 {name=M12n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 1470 0 0 {name=l121 lab=q}
C {devices/lab_pin.sym} 1580 1500 0 0 {name=l122 lab=q_b}
C {devices/lab_pin.sym} 1620 1530 0 0 {name=l123 lab=vss}
C {devices/lab_pin.sym} 1620 1500 0 0 {name=l124 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1500 0 0 {name=M12p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 1470 0 0 {name=l125 lab=vdd}
C {devices/lab_pin.sym} 1980 1500 0 0 {name=l126 lab=q_b}
C {devices/lab_pin.sym} 2020 1530 0 0 {name=l127 lab=q}
C {devices/lab_pin.sym} 2020 1500 0 0 {name=l128 lab=vdd}
