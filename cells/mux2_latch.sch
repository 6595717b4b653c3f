v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 40 0 0 {name=p1 lab=d0}
C {devices/ipin.sym} -400 80 0 0 {name=p2 lab=d1}
C {devices/ipin.sym} -400 120 0 0 {name=p3 lab=clk}
C {devices/ipin.sym} -400 160 0 0 {name=p4 lab=clk_b}
C {devices/opin.sym} -400 200 0 0 {name=p5 lab=q}
C {devices/iopin.sym} -400 240 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -400 280 0 0 {name=p7 lab=vss}
T {EVEN LATCH TRANSPARENT WHILE CLK LOW} 0 0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M1Ap1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 380 0 0 0 {name=l2 lab=d0}
C {devices/lab_pin.sym} 420 30 0 0 {name=l3 lab=m1a_up}
C {devices/lab_pin.sym} 420 0 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=M1Ap2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l5 lab=m1a_up}
C {devices/lab_pin.sym} 780 0 0 0 {name=l6 lab=clk}
C {devices/lab_pin.sym} 820 30 0 0 {name=l7 lab=first_b}
C {devices/lab_pin.sym} 820 0 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M1An1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l9 lab=first_b}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l10 lab=clk_b}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l11 lab=m1a_down}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=M1An2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l13 lab=m1a_down}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l14 lab=d0}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=M1Bn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l17 lab=first}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l18 lab=first_b}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=M1Bp l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l21 lab=vdd}
C {devices/lab_pin.sym} -20 300 0 0 {name=l22 lab=first_b}
C {devices/lab_pin.sym} 20 330 0 0 {name=l23 lab=first}
C {devices/lab_pin.sym} 20 300 0 0 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 300 0 0 {name=M1Cp1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 270 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 380 300 0 0 {name=l26 lab=first}
C {devices/lab_pin.sym} 420 330 0 0 {name=l27 lab=m1c_up}
C {devices/lab_pin.sym} 420 300 0 0 {name=l28 lab=vdd}
T {weak keeper} 450 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 300 0 0 {name=M1Cp2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 270 0 0 {name=l29 lab=m1c_up}
C {devices/lab_pin.sym} 780 300 0 0 {name=l30 lab=clk_b}
C {devices/lab_pin.sym} 820 330 0 0 {name=l31 lab=first_b}
C {devices/lab_pin.sym} 820 300 0 0 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=M1Cn1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l33 lab=first_b}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l34 lab=clk}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l35 lab=m1c_down}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 300 0 0 {name=M1Cn2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 270 0 0 {name=l37 lab=m1c_down}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l38 lab=first}
C {devices/lab_pin.sym} 1620 330 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 1620 300 0 0 {name=l40 lab=vss}
T {ODD LATCHES} 2000 300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=M2Ap1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l41 lab=vdd}
C {devices/lab_pin.sym} -20 600 0 0 {name=l42 lab=d1}
C {devices/lab_pin.sym} 20 630 0 0 {name=l43 lab=m2a_up}
C {devices/lab_pin.sym} 20 600 0 0 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=M2Ap2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 570 0 0 {name=l45 lab=m2a_up}
C {devices/lab_pin.sym} 380 600 0 0 {name=l46 lab=clk}
C {devices/lab_pin.sym} 420 630 0 0 {name=l47 lab=second_early_b}
C {devices/lab_pin.sym} 420 600 0 0 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=M2An1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 570 0 0 {name=l49 lab=second_early_b}
C {devices/lab_pin.sym} 780 600 0 0 {name=l50 lab=clk_b}
C {devices/lab_pin.sym} 820 630 0 0 {name=l51 lab=m2a_down}
C {devices/lab_pin.sym} 820 600 0 0 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=M2An2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l53 lab=m2a_down}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l54 lab=d1}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 600 0 0 {name=M2Bn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 570 0 0 {name=l57 lab=second_early}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l58 lab=second_early_b}
C {devices/lab_pin.sym} 1620 630 0 0 {name=l59 lab=vss}
C {devices/lab_pin.sym} 1620 600 0 0 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 600 0 0 {name=M2Bp l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 570 0 0 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l62 lab=second_early_b}
C {devices/lab_pin.sym} 2020 630 0 0 {name=l63 lab=second_early}
C {devices/lab_pin.sym} 2020 600 0 0 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=M2Cp1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 870 0 0 {name=l65 lab=vdd}
C {devices/lab_pin.sym} -20 900 0 0 {name=l66 lab=second_early}
C {devices/lab_pin.sym} 20 930 0 0 {name=l67 lab=m2c_up}
C {devices/lab_pin.sym} 20 900 0 0 {name=l68 lab=vdd}
T {weak keeper} 50 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 900 0 0 {name=M2Cp2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 870 0 0 {name=l69 lab=m2c_up}
C {devices/lab_pin.sym} 380 900 0 0 {name=l70 lab=clk_b}
C {devices/lab_pin.sym} 420 930 0 0 {name=l71 lab=second_early_b}
C {devices/lab_pin.sym} 420 900 0 0 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 900 0 0 {name=M2Cn1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 870 0 0 {name=l73 lab=second_early_b}
C {devices/lab_pin.sym} 780 900 0 0 {name=l74 lab=clk}
C {devices/lab_pin.sym} 820 930 0 0 {name=l75 lab=m2c_down}
C {devices/lab_pin.sym} 820 900 0 0 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 900 0 0 {name=M2Cn2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 870 0 0 {name=l77 lab=m2c_down}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l78 lab=second_early}
C {devices/lab_pin.sym} 1220 930 0 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 1220 900 0 0 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 900 0 0 {name=M3Ap1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 870 0 0 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 1580 900 0 0 {name=l82 lab=second_early}
C {devices/lab_pin.sym} 1620 930 0 0 {name=l83 lab=m3a_up}
C {devices/lab_pin.sym} 1620 900 0 0 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 900 0 0 {name=M3Ap2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 870 0 0 {name=l85 lab=m3a_up}
C {devices/lab_pin.sym} 1980 900 0 0 {name=l86 lab=clk_b}
C {devices/lab_pin.sym} 2020 930 0 0 {name=l87 lab=second_b}
C {devices/lab_pin.sym} 2020 900 0 0 {name=l88 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=M3An1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l89 lab=second_b}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l90 lab=clk}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l91 lab=m3a_down}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1200 0 0 {name=M3An2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1170 0 0 {name=l93 lab=m3a_down}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l94 lab=second_early}
C {devices/lab_pin.sym} 420 1230 0 0 {name=l95 lab=vss}
C {devices/lab_pin.sym} 420 1200 0 0 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1200 0 0 {name=M3Bn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 1170 0 0 {name=l97 lab=second}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l98 lab=second_b}
C {devices/lab_pin.sym} 820 1230 0 0 {name=l99 lab=vss}
C {devices/lab_pin.sym} 820 1200 0 0 {name=l100 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1200 0 0 {name=M3Bp l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1170 0 0 {name=l101 lab=vdd}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l102 lab=second_b}
C {devices/lab_pin.sym} 1220 1230 0 0 {name=l103 lab=second}
C {devices/lab_pin.sym} 1220 1200 0 0 {name=l104 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1200 0 0 {name=M3Cp1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 1170 0 0 {name=l105 lab=vdd}
C {devices/lab_pin.sym} 1580 1200 0 0 {name=l106 lab=second}
C {devices/lab_pin.sym} 1620 1230 0 0 {name=l107 lab=m3c_up}
C {devices/lab_pin.sym} 1620 1200 0 0 {name=l108 lab=vdd}
T {weak keeper} 1650 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1200 0 0 {name=M3Cp2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 1170 0 0 {name=l109 lab=m3c_up}
C {devices/lab_pin.sym} 1980 1200 0 0 {name=l110 lab=clk}
C {devices/lab_pin.sym} 2020 1230 0 0 {name=l111 lab=second_b}
C {devices/lab_pin.sym} 2020 1200 0 0 {name=l112 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=M3Cn1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1470 0 0 {name=l113 lab=second_b}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l114 lab=clk_b}
C {devices/lab_pin.sym} 20 1530 0 0 {name=l115 lab=m3c_down}
C {devices/lab_pin.sym} 20 1500 0 0 {name=l116 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1500 0 0 {name=M3Cn2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1470 0 0 {name=l117 lab=m3c_down}
C {devices/lab_pin.sym} 380 1500 0 0 {name=l118 lab=second}
C {devices/lab_pin.sym} 420 1530 0 0 {name=l119 lab=vss}
C {devices/lab_pin.sym} 420 1500 0 0 {name=l120 lab=vss}
T {SELECTOR} 800 1500 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1500 0 0 {name=M4Ap1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1470 0 0 {name=l121 lab=vdd}
C {devices/lab_pin.sym} 1180 1500 0 0 {name=l122 lab=first}
C {devices/lab_pin.sym} 1220 1530 0 0 {name=l123 lab=m4a_up}
C {devices/lab_pin.sym} 1220 1500 0 0 {name=l124 lab=vdd}
T {first while clk high} 1250 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1500 0 0 {name=M4Ap2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 1470 0 0 {name=l125 lab=m4a_up}
C {devices/lab_pin.sym} 1580 1500 0 0 {name=l126 lab=clk_b}
C {devices/lab_pin.sym} 1620 1530 0 0 {name=l127 lab=q_b}
C {devices/lab_pin.sym} 1620 1500 0 0 {name=l128 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1500 0 0 {name=M4An1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 1470 0 0 {name=l129 lab=q_b}
C {devices/lab_pin.sym} 1980 1500 0 0 {name=l130 lab=clk}
C {devices/lab_pin.sym} 2020 1530 0 0 {name=l131 lab=m4a_down}
C {devices/lab_pin.sym} 2020 1500 0 0 {name=l132 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=M4An2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1770 0 0 {name=l133 lab=m4a_down}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l134 lab=first}
C {devices/lab_pin.sym} 20 1830 0 0 {name=l135 lab=vss}
C {devices/lab_pin.sym} 20 1800 0 0 {name=l136 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1800 0 0 {name=M4Bp1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1770 0 0 {name=l137 lab=vdd}
C {devices/lab_pin.sym} 380 1800 0 0 {name=l138 lab=second}
C {devices/lab_pin.sym} 420 1830 0 0 {name=l139 lab=m4b_up}
C {devices/lab_pin.sym} 420 1800 0 0 {name=l140 lab=vdd}
T {second while clk low} 450 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1800 0 0 {name=M4Bp2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 1770 0 0 {name=l141 lab=m4b_up}
C {devices/lab_pin.sym} 780 1800 0 0 {name=l142 lab=clk}
C {devices/lab_pin.sym} 820 1830 0 0 {name=l143 lab=q_b}
C {devices/lab_pin.sym} 820 1800 0 0 {name=l144 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1800 0 0 {name=M4Bn1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1770 0 0 {name=l145 lab=q_b}
C {devices/lab_pin.sym} 1180 1800 0 0 {name=l146 lab=clk_b}
C {devices/lab_pin.sym} 1220 1830 0 0 {name=l147 lab=m4b_down}
C {devices/lab_pin.sym} 1220 1800 0 0 {name=l148 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1800 0 0 {name=M4Bn2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 1770 0 0 {name=l149 lab=m4b_down}
C {devices/lab_pin.sym} 1580 1800 0 0 {name=l150 lab=second}
C {devices/lab_pin.sym} 1620 1830 0 0 {name=l151 lab=vss}
C {devices/lab_pin.sym} 1620 1800 0 0 {name=l152 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1800 0 0 {name=M5n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 1770 0 0 {name=l153 lab=q}
C {devices/lab_pin.sym} 1980 1800 0 0 {name=l154 lab=q_b}
C {devices/lab_pin.sym} 2020 1830 0 0 {name=l155 lab=vss}
C {devices/lab_pin.sym} 2020 1800 0 0 {name=l156 lab=vss}
T {drives the next mux2_latch or cml_pmux input} 2050 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2100 0 0 {name=M5p l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2070 0 0 {name=l157 lab=vdd}
C {devices/lab_pin.sym} -20 2100 0 0 {name=l158 lab=q_b}
C {devices/lab_pin.sym} 20 2130 0 0 {name=l159 lab=q}
C {devices/lab_pin.sym} 20 2100 0 0 {name=l160 lab=vdd}
