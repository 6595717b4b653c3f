v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=d_even}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=d_odd}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=ck_p}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=ck_n}
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=out_p}
C {devices/opin.sym} -400 200 0 0 {name=p6 lab=out_n}
C {devices/ipin.sym} -400 240 0 0 {name=p7 lab=nbias}
C {devices/iopin.sym} -400 280 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -400 320 0 0 {name=p9 lab=vss}
T {INPUT COMPLEMENTS} 0 0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M1n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l1 lab=d_even_b}
C {devices/lab_pin.sym} 380 0 0 0 {name=l2 lab=d_even}
C {devices/lab_pin.sym} 420 30 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 420 0 0 0 {name=l4 lab=vss}
T {inverter sets the complement, full swing keeps the tail saturated} 450 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=M1p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 780 0 0 0 {name=l6 lab=d_even}
C {devices/lab_pin.sym} 820 30 0 0 {name=l7 lab=d_even_b}
C {devices/lab_pin.sym} 820 0 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M3n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l9 lab=d_odd_b}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l10 lab=d_odd}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=M3p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l14 lab=d_odd}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l15 lab=d_odd_b}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l16 lab=vdd}
T {EVEN LATCH} 0 300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=M101 l=0.3u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 270 0 0 {name=l17 lab=even_source}
C {devices/lab_pin.sym} 380 300 0 0 {name=l18 lab=nbias}
C {devices/lab_pin.sym} 420 330 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 420 300 0 0 {name=l20 lab=vss}
T {unit tail 0.5 mA} 450 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=M102 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 270 0 0 {name=l21 lab=even_track}
C {devices/lab_pin.sym} 780 300 0 0 {name=l22 lab=lck_n}
C {devices/lab_pin.sym} 820 330 0 0 {name=l23 lab=even_source}
C {devices/lab_pin.sym} 820 300 0 0 {name=l24 lab=vss}
T {unit switch} 850 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=M103 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l25 lab=even_hold}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l26 lab=lck_p}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l27 lab=even_source}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 300 0 0 {name=M104 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 270 0 0 {name=l29 lab=even_n}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l30 lab=d_even}
C {devices/lab_pin.sym} 1620 330 0 0 {name=l31 lab=even_track}
C {devices/lab_pin.sym} 1620 300 0 0 {name=l32 lab=vss}
T {CMOS driven, small against kickback} 1650 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M105 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l33 lab=even_p}
C {devices/lab_pin.sym} -20 600 0 0 {name=l34 lab=d_even_b}
C {devices/lab_pin.sym} 20 630 0 0 {name=l35 lab=even_track}
C {devices/lab_pin.sym} 20 600 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=M106 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 570 0 0 {name=l37 lab=even_n}
C {devices/lab_pin.sym} 380 600 0 0 {name=l38 lab=even_p}
C {devices/lab_pin.sym} 420 630 0 0 {name=l39 lab=even_hold}
C {devices/lab_pin.sym} 420 600 0 0 {name=l40 lab=vss}
T {unit regeneration pair} 450 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=M107 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 570 0 0 {name=l41 lab=even_p}
C {devices/lab_pin.sym} 780 600 0 0 {name=l42 lab=even_n}
C {devices/lab_pin.sym} 820 630 0 0 {name=l43 lab=even_hold}
C {devices/lab_pin.sym} 820 600 0 0 {name=l44 lab=vss}
C {sg13g2_pr/rppd.sym} 1200 600 0 0 {name=R101 w=1u l=5.1u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 570 0 0 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 1200 630 0 0 {name=l46 lab=even_p}
T {1.38 kOhm, 16 % over the bias replica's load so that the held swing clears 550 mV after extraction (cml_bias gives 0.55 vdd)} 1250 640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 600 0 0 {name=R102 w=1u l=5.1u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1600 570 0 0 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 1600 630 0 0 {name=l48 lab=even_n}
T {ODD LATCHES} 800 900 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 900 0 0 {name=M201 l=0.3u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 870 0 0 {name=l53 lab=odd_early_source}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l54 lab=nbias}
C {devices/lab_pin.sym} 1220 930 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 1220 900 0 0 {name=l56 lab=vss}
T {unit tail 0.5 mA} 1250 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 900 0 0 {name=M202 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 870 0 0 {name=l57 lab=odd_early_track}
C {devices/lab_pin.sym} 1580 900 0 0 {name=l58 lab=lck_n}
C {devices/lab_pin.sym} 1620 930 0 0 {name=l59 lab=odd_early_source}
C {devices/lab_pin.sym} 1620 900 0 0 {name=l60 lab=vss}
T {unit switch} 1650 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=M203 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l61 lab=odd_early_hold}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l62 lab=lck_p}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l63 lab=odd_early_source}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1200 0 0 {name=M204 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1170 0 0 {name=l65 lab=odd_early_n}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l66 lab=d_odd}
C {devices/lab_pin.sym} 420 1230 0 0 {name=l67 lab=odd_early_track}
C {devices/lab_pin.sym} 420 1200 0 0 {name=l68 lab=vss}
T {CMOS driven, small against kickback} 450 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1200 0 0 {name=M205 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 1170 0 0 {name=l69 lab=odd_early_p}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l70 lab=d_odd_b}
C {devices/lab_pin.sym} 820 1230 0 0 {name=l71 lab=odd_early_track}
C {devices/lab_pin.sym} 820 1200 0 0 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1200 0 0 {name=M206 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1170 0 0 {name=l73 lab=odd_early_n}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l74 lab=odd_early_p}
C {devices/lab_pin.sym} 1220 1230 0 0 {name=l75 lab=odd_early_hold}
C {devices/lab_pin.sym} 1220 1200 0 0 {name=l76 lab=vss}
T {unit regeneration pair} 1250 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1200 0 0 {name=M207 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 1170 0 0 {name=l77 lab=odd_early_p}
C {devices/lab_pin.sym} 1580 1200 0 0 {name=l78 lab=odd_early_n}
C {devices/lab_pin.sym} 1620 1230 0 0 {name=l79 lab=odd_early_hold}
C {devices/lab_pin.sym} 1620 1200 0 0 {name=l80 lab=vss}
C {sg13g2_pr/rppd.sym} 0 1500 0 0 {name=R201 w=1u l=5.1u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 1470 0 0 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 0 1530 0 0 {name=l82 lab=odd_early_p}
T {1.38 kOhm, 16 % over the bias replica's load so that the held swing clears 550 mV after extraction (cml_bias gives 0.55 vdd)} 50 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 1500 0 0 {name=R202 w=1u l=5.1u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 1470 0 0 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 400 1530 0 0 {name=l84 lab=odd_early_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1500 0 0 {name=M301 l=0.3u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 1470 0 0 {name=l89 lab=odd_source}
C {devices/lab_pin.sym} 1580 1500 0 0 {name=l90 lab=nbias}
C {devices/lab_pin.sym} 1620 1530 0 0 {name=l91 lab=vss}
C {devices/lab_pin.sym} 1620 1500 0 0 {name=l92 lab=vss}
T {unit tail 0.5 mA} 1650 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=M302 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1770 0 0 {name=l93 lab=odd_track}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l94 lab=lck_p}
C {devices/lab_pin.sym} 20 1830 0 0 {name=l95 lab=odd_source}
C {devices/lab_pin.sym} 20 1800 0 0 {name=l96 lab=vss}
T {unit switch} 50 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1800 0 0 {name=M303 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1770 0 0 {name=l97 lab=odd_hold}
C {devices/lab_pin.sym} 380 1800 0 0 {name=l98 lab=lck_n}
C {devices/lab_pin.sym} 420 1830 0 0 {name=l99 lab=odd_source}
C {devices/lab_pin.sym} 420 1800 0 0 {name=l100 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1800 0 0 {name=M304 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 1770 0 0 {name=l101 lab=odd_n}
C {devices/lab_pin.sym} 780 1800 0 0 {name=l102 lab=odd_early_p}
C {devices/lab_pin.sym} 820 1830 0 0 {name=l103 lab=odd_track}
C {devices/lab_pin.sym} 820 1800 0 0 {name=l104 lab=vss}
T {unit switch} 850 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1800 0 0 {name=M305 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1770 0 0 {name=l105 lab=odd_p}
C {devices/lab_pin.sym} 1180 1800 0 0 {name=l106 lab=odd_early_n}
C {devices/lab_pin.sym} 1220 1830 0 0 {name=l107 lab=odd_track}
C {devices/lab_pin.sym} 1220 1800 0 0 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1800 0 0 {name=M306 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 1770 0 0 {name=l109 lab=odd_n}
C {devices/lab_pin.sym} 1580 1800 0 0 {name=l110 lab=odd_p}
C {devices/lab_pin.sym} 1620 1830 0 0 {name=l111 lab=odd_hold}
C {devices/lab_pin.sym} 1620 1800 0 0 {name=l112 lab=vss}
T {unit regeneration pair} 1650 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2100 0 0 {name=M307 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2070 0 0 {name=l113 lab=odd_p}
C {devices/lab_pin.sym} -20 2100 0 0 {name=l114 lab=odd_n}
C {devices/lab_pin.sym} 20 2130 0 0 {name=l115 lab=odd_hold}
C {devices/lab_pin.sym} 20 2100 0 0 {name=l116 lab=vss}
C {sg13g2_pr/rppd.sym} 400 2100 0 0 {name=R301 w=1u l=5.1u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 2070 0 0 {name=l117 lab=vdd}
C {devices/lab_pin.sym} 400 2130 0 0 {name=l118 lab=odd_p}
T {1.38 kOhm, 16 % over the bias replica's load so that the held swing clears 550 mV after extraction (cml_bias gives 0.55 vdd)} 450 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 2100 0 0 {name=R302 w=1u l=5.1u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 800 2070 0 0 {name=l119 lab=vdd}
C {devices/lab_pin.sym} 800 2130 0 0 {name=l120 lab=odd_n}
T {LATCH CLOCK} 0 2400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2400 0 0 {name=M501 l=0.3u w=16u ng=4 m=2 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 2370 0 0 {name=l125 lab=latch_clock_source}
C {devices/lab_pin.sym} 380 2400 0 0 {name=l126 lab=nbias}
C {devices/lab_pin.sym} 420 2430 0 0 {name=l127 lab=vss}
C {devices/lab_pin.sym} 420 2400 0 0 {name=l128 lab=vss}
T {two unit tails 1 mA} 450 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2400 0 0 {name=M502 l=0.13u w=8u ng=2 m=2 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 2370 0 0 {name=l129 lab=lck_n}
C {devices/lab_pin.sym} 780 2400 0 0 {name=l130 lab=ck_p}
C {devices/lab_pin.sym} 820 2430 0 0 {name=l131 lab=latch_clock_source}
C {devices/lab_pin.sym} 820 2400 0 0 {name=l132 lab=vss}
T {one stage behind the selector, so a latch that has just been deselected changes only after the selector has let go of it} 850 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2400 0 0 {name=M503 l=0.13u w=8u ng=2 m=2 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 2370 0 0 {name=l133 lab=lck_p}
C {devices/lab_pin.sym} 1180 2400 0 0 {name=l134 lab=ck_n}
C {devices/lab_pin.sym} 1220 2430 0 0 {name=l135 lab=latch_clock_source}
C {devices/lab_pin.sym} 1220 2400 0 0 {name=l136 lab=vss}
C {sg13g2_pr/rppd.sym} 1600 2400 0 0 {name=R501 w=1u l=4.35u model=rppd body=vss spiceprefix=X b=0 m=2}
C {devices/lab_pin.sym} 1600 2370 0 0 {name=l137 lab=vdd}
C {devices/lab_pin.sym} 1600 2430 0 0 {name=l138 lab=lck_p}
T {600 Ohm, 0.6 V swing at 1 mA} 1650 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 2700 0 0 {name=R502 w=1u l=4.35u model=rppd body=vss spiceprefix=X b=0 m=2}
C {devices/lab_pin.sym} 0 2670 0 0 {name=l139 lab=vdd}
C {devices/lab_pin.sym} 0 2730 0 0 {name=l140 lab=lck_n}
T {SELECTOR} 1200 2700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2700 0 0 {name=M40 l=0.3u w=16u ng=4 m=2 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 2670 0 0 {name=l145 lab=select_source}
C {devices/lab_pin.sym} 1580 2700 0 0 {name=l146 lab=nbias}
C {devices/lab_pin.sym} 1620 2730 0 0 {name=l147 lab=vss}
C {devices/lab_pin.sym} 1620 2700 0 0 {name=l148 lab=vss}
T {two unit tails 1 mA} 1650 2740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3000 0 0 {name=M41 l=0.3u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2970 0 0 {name=l149 lab=select_even}
C {devices/lab_pin.sym} -20 3000 0 0 {name=l150 lab=ck_p}
C {devices/lab_pin.sym} 20 3030 0 0 {name=l151 lab=select_source}
C {devices/lab_pin.sym} 20 3000 0 0 {name=l152 lab=vss}
T {9.6 um2, pair offset sigma 1.8 mV (3.9 mV um Pelgrom, 2 nm dL, 0.5 % beta)} 50 3040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 3000 0 0 {name=M42 l=0.3u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 2970 0 0 {name=l153 lab=select_odd}
C {devices/lab_pin.sym} 380 3000 0 0 {name=l154 lab=ck_n}
C {devices/lab_pin.sym} 420 3030 0 0 {name=l155 lab=select_source}
C {devices/lab_pin.sym} 420 3000 0 0 {name=l156 lab=vss}
T {L 0.3 um because the 2 nm dL term alone is 2.1 mV at 0.13 um} 450 3040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 3000 0 0 {name=M43 l=0.13u w=8u ng=2 m=2 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 2970 0 0 {name=l157 lab=out_n}
C {devices/lab_pin.sym} 780 3000 0 0 {name=l158 lab=even_p}
C {devices/lab_pin.sym} 820 3030 0 0 {name=l159 lab=select_even}
C {devices/lab_pin.sym} 820 3000 0 0 {name=l160 lab=vss}
T {two unit switches} 850 3040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 3000 0 0 {name=M44 l=0.13u w=8u ng=2 m=2 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 2970 0 0 {name=l161 lab=out_p}
C {devices/lab_pin.sym} 1180 3000 0 0 {name=l162 lab=even_n}
C {devices/lab_pin.sym} 1220 3030 0 0 {name=l163 lab=select_even}
C {devices/lab_pin.sym} 1220 3000 0 0 {name=l164 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 3000 0 0 {name=M45 l=0.13u w=8u ng=2 m=2 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 2970 0 0 {name=l165 lab=out_n}
C {devices/lab_pin.sym} 1580 3000 0 0 {name=l166 lab=odd_p}
C {devices/lab_pin.sym} 1620 3030 0 0 {name=l167 lab=select_odd}
C {devices/lab_pin.sym} 1620 3000 0 0 {name=l168 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3300 0 0 {name=M46 l=0.13u w=8u ng=2 m=2 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 3270 0 0 {name=l169 lab=out_p}
C {devices/lab_pin.sym} -20 3300 0 0 {name=l170 lab=odd_n}
C {devices/lab_pin.sym} 20 3330 0 0 {name=l171 lab=select_odd}
C {devices/lab_pin.sym} 20 3300 0 0 {name=l172 lab=vss}
C {sg13g2_pr/rppd.sym} 400 3300 0 0 {name=R40 w=1u l=4.35u model=rppd body=vss spiceprefix=X b=0 m=2}
C {devices/lab_pin.sym} 400 3270 0 0 {name=l173 lab=vdd}
C {devices/lab_pin.sym} 400 3330 0 0 {name=l174 lab=out_p}
T {600 Ohm, 0.6 V swing at 1 mA} 450 3340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 3300 0 0 {name=R41 w=1u l=4.35u model=rppd body=vss spiceprefix=X b=0 m=2}
C {devices/lab_pin.sym} 800 3270 0 0 {name=l175 lab=vdd}
C {devices/lab_pin.sym} 800 3330 0 0 {name=l176 lab=out_n}
