v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=d}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=clk}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=clk_b}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=q0}
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=q1}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=vss}
T {LATER BIT, FALLING EDGE FLIP-FLOP} -400 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPa1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 lab=pin_a}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=d}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 120 0 0 {name=MPa2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 90 0 0 {name=l5 lab=pin_a}
C {devices/lab_pin.sym} 20 150 0 0 {name=l6 lab=store_a}
C {devices/lab_pin.sym} -20 120 0 0 {name=l7 lab=clk_b}
C {devices/lab_pin.sym} 20 120 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 240 0 0 {name=MNa2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 210 0 0 {name=l9 lab=store_a}
C {devices/lab_pin.sym} 20 270 0 0 {name=l10 lab=nin_a}
C {devices/lab_pin.sym} -20 240 0 0 {name=l11 lab=clk}
C {devices/lab_pin.sym} 20 240 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 360 0 0 {name=MNa1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 330 0 0 {name=l13 lab=nin_a}
C {devices/lab_pin.sym} 20 390 0 0 {name=l14 lab=vss}
C {devices/lab_pin.sym} -20 360 0 0 {name=l15 lab=d}
C {devices/lab_pin.sym} 20 360 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MPa3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 220 30 0 0 {name=l18 lab=loop_a}
C {devices/lab_pin.sym} 180 0 0 0 {name=l19 lab=store_a}
C {devices/lab_pin.sym} 220 0 0 0 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 120 0 0 {name=MNa3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 90 0 0 {name=l21 lab=loop_a}
C {devices/lab_pin.sym} 220 150 0 0 {name=l22 lab=vss}
C {devices/lab_pin.sym} 180 120 0 0 {name=l23 lab=store_a}
C {devices/lab_pin.sym} 220 120 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MPa4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 420 30 0 0 {name=l26 lab=pfb_a}
C {devices/lab_pin.sym} 380 0 0 0 {name=l27 lab=loop_a}
C {devices/lab_pin.sym} 420 0 0 0 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 120 0 0 {name=MPa5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 90 0 0 {name=l29 lab=pfb_a}
C {devices/lab_pin.sym} 420 150 0 0 {name=l30 lab=store_a}
C {devices/lab_pin.sym} 380 120 0 0 {name=l31 lab=clk}
C {devices/lab_pin.sym} 420 120 0 0 {name=l32 lab=vdd}
T {weak clocked feedback keeps the bit while opaque} 440 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 240 0 0 {name=MNa5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 210 0 0 {name=l33 lab=store_a}
C {devices/lab_pin.sym} 420 270 0 0 {name=l34 lab=nfb_a}
C {devices/lab_pin.sym} 380 240 0 0 {name=l35 lab=clk_b}
C {devices/lab_pin.sym} 420 240 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 360 0 0 {name=MNa4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 330 0 0 {name=l37 lab=nfb_a}
C {devices/lab_pin.sym} 420 390 0 0 {name=l38 lab=vss}
C {devices/lab_pin.sym} 380 360 0 0 {name=l39 lab=loop_a}
C {devices/lab_pin.sym} 420 360 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MPa6 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 620 30 0 0 {name=l42 lab=late_master}
C {devices/lab_pin.sym} 580 0 0 0 {name=l43 lab=store_a}
C {devices/lab_pin.sym} 620 0 0 0 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 120 0 0 {name=MNa6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 90 0 0 {name=l45 lab=late_master}
C {devices/lab_pin.sym} 620 150 0 0 {name=l46 lab=vss}
C {devices/lab_pin.sym} 580 120 0 0 {name=l47 lab=store_a}
C {devices/lab_pin.sym} 620 120 0 0 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MPb1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 820 30 0 0 {name=l50 lab=pin_b}
C {devices/lab_pin.sym} 780 0 0 0 {name=l51 lab=late_master}
C {devices/lab_pin.sym} 820 0 0 0 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 120 0 0 {name=MPb2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 90 0 0 {name=l53 lab=pin_b}
C {devices/lab_pin.sym} 820 150 0 0 {name=l54 lab=store_b}
C {devices/lab_pin.sym} 780 120 0 0 {name=l55 lab=clk}
C {devices/lab_pin.sym} 820 120 0 0 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 240 0 0 {name=MNb2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 210 0 0 {name=l57 lab=store_b}
C {devices/lab_pin.sym} 820 270 0 0 {name=l58 lab=nin_b}
C {devices/lab_pin.sym} 780 240 0 0 {name=l59 lab=clk_b}
C {devices/lab_pin.sym} 820 240 0 0 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 360 0 0 {name=MNb1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 330 0 0 {name=l61 lab=nin_b}
C {devices/lab_pin.sym} 820 390 0 0 {name=l62 lab=vss}
C {devices/lab_pin.sym} 780 360 0 0 {name=l63 lab=late_master}
C {devices/lab_pin.sym} 820 360 0 0 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MPb3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l66 lab=loop_b}
C {devices/lab_pin.sym} 980 0 0 0 {name=l67 lab=store_b}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 120 0 0 {name=MNb3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 90 0 0 {name=l69 lab=loop_b}
C {devices/lab_pin.sym} 1020 150 0 0 {name=l70 lab=vss}
C {devices/lab_pin.sym} 980 120 0 0 {name=l71 lab=store_b}
C {devices/lab_pin.sym} 1020 120 0 0 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MPb4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l74 lab=pfb_b}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l75 lab=loop_b}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 120 0 0 {name=MPb5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 90 0 0 {name=l77 lab=pfb_b}
C {devices/lab_pin.sym} 1220 150 0 0 {name=l78 lab=store_b}
C {devices/lab_pin.sym} 1180 120 0 0 {name=l79 lab=clk_b}
C {devices/lab_pin.sym} 1220 120 0 0 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 240 0 0 {name=MNb5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 210 0 0 {name=l81 lab=store_b}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l82 lab=nfb_b}
C {devices/lab_pin.sym} 1180 240 0 0 {name=l83 lab=clk}
C {devices/lab_pin.sym} 1220 240 0 0 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 360 0 0 {name=MNb4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l85 lab=nfb_b}
C {devices/lab_pin.sym} 1220 390 0 0 {name=l86 lab=vss}
C {devices/lab_pin.sym} 1180 360 0 0 {name=l87 lab=loop_b}
C {devices/lab_pin.sym} 1220 360 0 0 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=MPb6 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l90 lab=q1}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l91 lab=store_b}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 120 0 0 {name=MNb6 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 90 0 0 {name=l93 lab=q1}
C {devices/lab_pin.sym} 1420 150 0 0 {name=l94 lab=vss}
C {devices/lab_pin.sym} 1380 120 0 0 {name=l95 lab=store_b}
C {devices/lab_pin.sym} 1420 120 0 0 {name=l96 lab=vss}
T {EARLIER BIT, RISING EDGE LATCH THEN FALLING EDGE FLIP-FLOP} -400 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MPc1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l97 lab=vdd}
C {devices/lab_pin.sym} 20 630 0 0 {name=l98 lab=pin_c}
C {devices/lab_pin.sym} -20 600 0 0 {name=l99 lab=d}
C {devices/lab_pin.sym} 20 600 0 0 {name=l100 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 720 0 0 {name=MPc2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 690 0 0 {name=l101 lab=pin_c}
C {devices/lab_pin.sym} 20 750 0 0 {name=l102 lab=store_c}
C {devices/lab_pin.sym} -20 720 0 0 {name=l103 lab=clk}
C {devices/lab_pin.sym} 20 720 0 0 {name=l104 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 840 0 0 {name=MNc2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 810 0 0 {name=l105 lab=store_c}
C {devices/lab_pin.sym} 20 870 0 0 {name=l106 lab=nin_c}
C {devices/lab_pin.sym} -20 840 0 0 {name=l107 lab=clk_b}
C {devices/lab_pin.sym} 20 840 0 0 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 960 0 0 {name=MNc1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 930 0 0 {name=l109 lab=nin_c}
C {devices/lab_pin.sym} 20 990 0 0 {name=l110 lab=vss}
C {devices/lab_pin.sym} -20 960 0 0 {name=l111 lab=d}
C {devices/lab_pin.sym} 20 960 0 0 {name=l112 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 600 0 0 {name=MPc3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 570 0 0 {name=l113 lab=vdd}
C {devices/lab_pin.sym} 220 630 0 0 {name=l114 lab=loop_c}
C {devices/lab_pin.sym} 180 600 0 0 {name=l115 lab=store_c}
C {devices/lab_pin.sym} 220 600 0 0 {name=l116 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 720 0 0 {name=MNc3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 690 0 0 {name=l117 lab=loop_c}
C {devices/lab_pin.sym} 220 750 0 0 {name=l118 lab=vss}
C {devices/lab_pin.sym} 180 720 0 0 {name=l119 lab=store_c}
C {devices/lab_pin.sym} 220 720 0 0 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=MPc4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 570 0 0 {name=l121 lab=vdd}
C {devices/lab_pin.sym} 420 630 0 0 {name=l122 lab=pfb_c}
C {devices/lab_pin.sym} 380 600 0 0 {name=l123 lab=loop_c}
C {devices/lab_pin.sym} 420 600 0 0 {name=l124 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 720 0 0 {name=MPc5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 690 0 0 {name=l125 lab=pfb_c}
C {devices/lab_pin.sym} 420 750 0 0 {name=l126 lab=store_c}
C {devices/lab_pin.sym} 380 720 0 0 {name=l127 lab=clk_b}
C {devices/lab_pin.sym} 420 720 0 0 {name=l128 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 840 0 0 {name=MNc5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 810 0 0 {name=l129 lab=store_c}
C {devices/lab_pin.sym} 420 870 0 0 {name=l130 lab=nfb_c}
C {devices/lab_pin.sym} 380 840 0 0 {name=l131 lab=clk}
C {devices/lab_pin.sym} 420 840 0 0 {name=l132 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 960 0 0 {name=MNc4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 930 0 0 {name=l133 lab=nfb_c}
C {devices/lab_pin.sym} 420 990 0 0 {name=l134 lab=vss}
C {devices/lab_pin.sym} 380 960 0 0 {name=l135 lab=loop_c}
C {devices/lab_pin.sym} 420 960 0 0 {name=l136 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 600 0 0 {name=MPc6 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 570 0 0 {name=l137 lab=vdd}
C {devices/lab_pin.sym} 620 630 0 0 {name=l138 lab=early_hold}
C {devices/lab_pin.sym} 580 600 0 0 {name=l139 lab=store_c}
C {devices/lab_pin.sym} 620 600 0 0 {name=l140 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 720 0 0 {name=MNc6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 690 0 0 {name=l141 lab=early_hold}
C {devices/lab_pin.sym} 620 750 0 0 {name=l142 lab=vss}
C {devices/lab_pin.sym} 580 720 0 0 {name=l143 lab=store_c}
C {devices/lab_pin.sym} 620 720 0 0 {name=l144 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 600 0 0 {name=MPd1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 570 0 0 {name=l145 lab=vdd}
C {devices/lab_pin.sym} 820 630 0 0 {name=l146 lab=pin_d}
C {devices/lab_pin.sym} 780 600 0 0 {name=l147 lab=early_hold}
C {devices/lab_pin.sym} 820 600 0 0 {name=l148 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 720 0 0 {name=MPd2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 690 0 0 {name=l149 lab=pin_d}
C {devices/lab_pin.sym} 820 750 0 0 {name=l150 lab=store_d}
C {devices/lab_pin.sym} 780 720 0 0 {name=l151 lab=clk_b}
C {devices/lab_pin.sym} 820 720 0 0 {name=l152 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 840 0 0 {name=MNd2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 810 0 0 {name=l153 lab=store_d}
C {devices/lab_pin.sym} 820 870 0 0 {name=l154 lab=nin_d}
C {devices/lab_pin.sym} 780 840 0 0 {name=l155 lab=clk}
C {devices/lab_pin.sym} 820 840 0 0 {name=l156 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 960 0 0 {name=MNd1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 930 0 0 {name=l157 lab=nin_d}
C {devices/lab_pin.sym} 820 990 0 0 {name=l158 lab=vss}
C {devices/lab_pin.sym} 780 960 0 0 {name=l159 lab=early_hold}
C {devices/lab_pin.sym} 820 960 0 0 {name=l160 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 600 0 0 {name=MPd3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 570 0 0 {name=l161 lab=vdd}
C {devices/lab_pin.sym} 1020 630 0 0 {name=l162 lab=loop_d}
C {devices/lab_pin.sym} 980 600 0 0 {name=l163 lab=store_d}
C {devices/lab_pin.sym} 1020 600 0 0 {name=l164 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 720 0 0 {name=MNd3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 690 0 0 {name=l165 lab=loop_d}
C {devices/lab_pin.sym} 1020 750 0 0 {name=l166 lab=vss}
C {devices/lab_pin.sym} 980 720 0 0 {name=l167 lab=store_d}
C {devices/lab_pin.sym} 1020 720 0 0 {name=l168 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=MPd4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l169 lab=vdd}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l170 lab=pfb_d}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l171 lab=loop_d}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l172 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 720 0 0 {name=MPd5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 690 0 0 {name=l173 lab=pfb_d}
C {devices/lab_pin.sym} 1220 750 0 0 {name=l174 lab=store_d}
C {devices/lab_pin.sym} 1180 720 0 0 {name=l175 lab=clk}
C {devices/lab_pin.sym} 1220 720 0 0 {name=l176 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 840 0 0 {name=MNd5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 810 0 0 {name=l177 lab=store_d}
C {devices/lab_pin.sym} 1220 870 0 0 {name=l178 lab=nfb_d}
C {devices/lab_pin.sym} 1180 840 0 0 {name=l179 lab=clk_b}
C {devices/lab_pin.sym} 1220 840 0 0 {name=l180 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 960 0 0 {name=MNd4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 930 0 0 {name=l181 lab=nfb_d}
C {devices/lab_pin.sym} 1220 990 0 0 {name=l182 lab=vss}
C {devices/lab_pin.sym} 1180 960 0 0 {name=l183 lab=loop_d}
C {devices/lab_pin.sym} 1220 960 0 0 {name=l184 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 600 0 0 {name=MPd6 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 570 0 0 {name=l185 lab=vdd}
C {devices/lab_pin.sym} 1420 630 0 0 {name=l186 lab=early_master}
C {devices/lab_pin.sym} 1380 600 0 0 {name=l187 lab=store_d}
C {devices/lab_pin.sym} 1420 600 0 0 {name=l188 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 720 0 0 {name=MNd6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 690 0 0 {name=l189 lab=early_master}
C {devices/lab_pin.sym} 1420 750 0 0 {name=l190 lab=vss}
C {devices/lab_pin.sym} 1380 720 0 0 {name=l191 lab=store_d}
C {devices/lab_pin.sym} 1420 720 0 0 {name=l192 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 600 0 0 {name=MPe1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 570 0 0 {name=l193 lab=vdd}
C {devices/lab_pin.sym} 1620 630 0 0 {name=l194 lab=pin_e}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l195 lab=early_master}
C {devices/lab_pin.sym} 1620 600 0 0 {name=l196 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 720 0 0 {name=MPe2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 690 0 0 {name=l197 lab=pin_e}
C {devices/lab_pin.sym} 1620 750 0 0 {name=l198 lab=store_e}
C {devices/lab_pin.sym} 1580 720 0 0 {name=l199 lab=clk}
C {devices/lab_pin.sym} 1620 720 0 0 {name=l200 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 840 0 0 {name=MNe2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 810 0 0 {name=l201 lab=store_e}
C {devices/lab_pin.sym} 1620 870 0 0 {name=l202 lab=nin_e}
C {devices/lab_pin.sym} 1580 840 0 0 {name=l203 lab=clk_b}
C {devices/lab_pin.sym} 1620 840 0 0 {name=l204 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 960 0 0 {name=MNe1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 930 0 0 {name=l205 lab=nin_e}
C {devices/lab_pin.sym} 1620 990 0 0 {name=l206 lab=vss}
C {devices/lab_pin.sym} 1580 960 0 0 {name=l207 lab=early_master}
C {devices/lab_pin.sym} 1620 960 0 0 {name=l208 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 600 0 0 {name=MPe3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 570 0 0 {name=l209 lab=vdd}
C {devices/lab_pin.sym} 1820 630 0 0 {name=l210 lab=loop_e}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l211 lab=store_e}
C {devices/lab_pin.sym} 1820 600 0 0 {name=l212 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 720 0 0 {name=MNe3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 690 0 0 {name=l213 lab=loop_e}
C {devices/lab_pin.sym} 1820 750 0 0 {name=l214 lab=vss}
C {devices/lab_pin.sym} 1780 720 0 0 {name=l215 lab=store_e}
C {devices/lab_pin.sym} 1820 720 0 0 {name=l216 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 600 0 0 {name=MPe4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 570 0 0 {name=l217 lab=vdd}
C {devices/lab_pin.sym} 2020 630 0 0 {name=l218 lab=pfb_e}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l219 lab=loop_e}
C {devices/lab_pin.sym} 2020 600 0 0 {name=l220 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 720 0 0 {name=MPe5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 690 0 0 {name=l221 lab=pfb_e}
C {devices/lab_pin.sym} 2020 750 0 0 {name=l222 lab=store_e}
C {devices/lab_pin.sym} 1980 720 0 0 {name=l223 lab=clk_b}
C {devices/lab_pin.sym} 2020 720 0 0 {name=l224 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 840 0 0 {name=MNe5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 810 0 0 {name=l225 lab=store_e}
C {devices/lab_pin.sym} 2020 870 0 0 {name=l226 lab=nfb_e}
C {devices/lab_pin.sym} 1980 840 0 0 {name=l227 lab=clk}
C {devices/lab_pin.sym} 2020 840 0 0 {name=l228 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 960 0 0 {name=MNe4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 930 0 0 {name=l229 lab=nfb_e}
C {devices/lab_pin.sym} 2020 990 0 0 {name=l230 lab=vss}
C {devices/lab_pin.sym} 1980 960 0 0 {name=l231 lab=loop_e}
C {devices/lab_pin.sym} 2020 960 0 0 {name=l232 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 600 0 0 {name=MPe6 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2220 570 0 0 {name=l233 lab=vdd}
C {devices/lab_pin.sym} 2220 630 0 0 {name=l234 lab=q0}
C {devices/lab_pin.sym} 2180 600 0 0 {name=l235 lab=store_e}
C {devices/lab_pin.sym} 2220 600 0 0 {name=l236 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 720 0 0 {name=MNe6 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2220 690 0 0 {name=l237 lab=q0}
C {devices/lab_pin.sym} 2220 750 0 0 {name=l238 lab=vss}
C {devices/lab_pin.sym} 2180 720 0 0 {name=l239 lab=store_e}
C {devices/lab_pin.sym} 2220 720 0 0 {name=l240 lab=vss}
