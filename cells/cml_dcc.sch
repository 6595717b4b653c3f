v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=in_p}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=in_n}
C {devices/opin.sym} -400 80 0 0 {name=p3 lab=out_p}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=out_n}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=nbias}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=code0}
C {devices/ipin.sym} -400 240 0 0 {name=p7 lab=code1}
C {devices/ipin.sym} -400 280 0 0 {name=p8 lab=code2}
C {devices/ipin.sym} -400 320 0 0 {name=p9 lab=code3}
C {devices/ipin.sym} -400 360 0 0 {name=p10 lab=code4}
C {devices/ipin.sym} -400 400 0 0 {name=p11 lab=code5}
C {devices/ipin.sym} -400 440 0 0 {name=p12 lab=code6}
C {devices/ipin.sym} -400 460 0 0 {name=p15 lab=half}
T {high in half mode, doubles the DAC unit current} -340 450 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 480 0 0 {name=p13 lab=vdd}
C {devices/iopin.sym} -400 520 0 0 {name=p14 lab=vss}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=1u l=4.35u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=out_p}
T {1.2 k, edges left slow for a linear duty gain} 50 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=R2 w=1u l=4.35u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 400 30 0 0 {name=l4 lab=out_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M1 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l5 lab=out_n}
C {devices/lab_pin.sym} 780 0 0 0 {name=l6 lab=in_p}
C {devices/lab_pin.sym} 820 30 0 0 {name=l7 lab=tail}
C {devices/lab_pin.sym} 820 0 0 0 {name=l8 lab=vss}
T {switch, 8u per unit} 850 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M2 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l9 lab=out_p}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l10 lab=in_n}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l11 lab=tail}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=M3 l=0.3u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l13 lab=tail}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l14 lab=nbias}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l16 lab=vss}
T {0.75 unit, the DAC mean makes up the rest} 1650 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=MI0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l18 lab=code0}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l19 lab=code0_b}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l20 lab=vdd}
T {code inverter} 2050 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MJ0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l21 lab=code0_b}
C {devices/lab_pin.sym} -20 300 0 0 {name=l22 lab=code0}
C {devices/lab_pin.sym} 20 330 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 20 300 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=MS0 l=6.6u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 270 0 0 {name=l25 lab=source0}
C {devices/lab_pin.sym} 380 300 0 0 {name=l26 lab=dac_gate}
C {devices/lab_pin.sym} 420 330 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 420 300 0 0 {name=l28 lab=vss}
T {LSB 1.05 uA, tracks the tails through nbias} 450 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=MN0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 270 0 0 {name=l29 lab=out_n}
C {devices/lab_pin.sym} 780 300 0 0 {name=l30 lab=code0}
C {devices/lab_pin.sym} 820 330 0 0 {name=l31 lab=source0}
C {devices/lab_pin.sym} 820 300 0 0 {name=l32 lab=vss}
T {a one pulls out_n down} 850 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=MP0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l33 lab=out_p}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l34 lab=code0_b}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l35 lab=source0}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l36 lab=vss}
T {switches scale with the bit, so every source sees the same drain voltage} 1250 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 300 0 0 {name=MI1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 270 0 0 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l38 lab=code1}
C {devices/lab_pin.sym} 1620 330 0 0 {name=l39 lab=code1_b}
C {devices/lab_pin.sym} 1620 300 0 0 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 300 0 0 {name=MJ1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 270 0 0 {name=l41 lab=code1_b}
C {devices/lab_pin.sym} 1980 300 0 0 {name=l42 lab=code1}
C {devices/lab_pin.sym} 2020 330 0 0 {name=l43 lab=vss}
C {devices/lab_pin.sym} 2020 300 0 0 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MS1 l=6.6u w=0.3u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l45 lab=source1}
C {devices/lab_pin.sym} -20 600 0 0 {name=l46 lab=dac_gate}
C {devices/lab_pin.sym} 20 630 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 20 600 0 0 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=MN1 l=0.13u w=0.3u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 570 0 0 {name=l49 lab=out_n}
C {devices/lab_pin.sym} 380 600 0 0 {name=l50 lab=code1}
C {devices/lab_pin.sym} 420 630 0 0 {name=l51 lab=source1}
C {devices/lab_pin.sym} 420 600 0 0 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=MP1 l=0.13u w=0.3u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 570 0 0 {name=l53 lab=out_p}
C {devices/lab_pin.sym} 780 600 0 0 {name=l54 lab=code1_b}
C {devices/lab_pin.sym} 820 630 0 0 {name=l55 lab=source1}
C {devices/lab_pin.sym} 820 600 0 0 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=MI2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l58 lab=code2}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l59 lab=code2_b}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 600 0 0 {name=MJ2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 570 0 0 {name=l61 lab=code2_b}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l62 lab=code2}
C {devices/lab_pin.sym} 1620 630 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1620 600 0 0 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 600 0 0 {name=MS2 l=6.6u w=0.3u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 570 0 0 {name=l65 lab=source2}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l66 lab=dac_gate}
C {devices/lab_pin.sym} 2020 630 0 0 {name=l67 lab=vss}
C {devices/lab_pin.sym} 2020 600 0 0 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=MN2 l=0.13u w=0.3u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 870 0 0 {name=l69 lab=out_n}
C {devices/lab_pin.sym} -20 900 0 0 {name=l70 lab=code2}
C {devices/lab_pin.sym} 20 930 0 0 {name=l71 lab=source2}
C {devices/lab_pin.sym} 20 900 0 0 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 900 0 0 {name=MP2 l=0.13u w=0.3u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 870 0 0 {name=l73 lab=out_p}
C {devices/lab_pin.sym} 380 900 0 0 {name=l74 lab=code2_b}
C {devices/lab_pin.sym} 420 930 0 0 {name=l75 lab=source2}
C {devices/lab_pin.sym} 420 900 0 0 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 900 0 0 {name=MI3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 870 0 0 {name=l77 lab=vdd}
C {devices/lab_pin.sym} 780 900 0 0 {name=l78 lab=code3}
C {devices/lab_pin.sym} 820 930 0 0 {name=l79 lab=code3_b}
C {devices/lab_pin.sym} 820 900 0 0 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 900 0 0 {name=MJ3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 870 0 0 {name=l81 lab=code3_b}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l82 lab=code3}
C {devices/lab_pin.sym} 1220 930 0 0 {name=l83 lab=vss}
C {devices/lab_pin.sym} 1220 900 0 0 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 900 0 0 {name=MS3 l=6.6u w=0.3u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 870 0 0 {name=l85 lab=source3}
C {devices/lab_pin.sym} 1580 900 0 0 {name=l86 lab=dac_gate}
C {devices/lab_pin.sym} 1620 930 0 0 {name=l87 lab=vss}
C {devices/lab_pin.sym} 1620 900 0 0 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 900 0 0 {name=MN3 l=0.13u w=0.3u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 870 0 0 {name=l89 lab=out_n}
C {devices/lab_pin.sym} 1980 900 0 0 {name=l90 lab=code3}
C {devices/lab_pin.sym} 2020 930 0 0 {name=l91 lab=source3}
C {devices/lab_pin.sym} 2020 900 0 0 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MP3 l=0.13u w=0.3u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l93 lab=out_p}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l94 lab=code3_b}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l95 lab=source3}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1200 0 0 {name=MI4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1170 0 0 {name=l97 lab=vdd}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l98 lab=code4}
C {devices/lab_pin.sym} 420 1230 0 0 {name=l99 lab=code4_b}
C {devices/lab_pin.sym} 420 1200 0 0 {name=l100 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1200 0 0 {name=MJ4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 1170 0 0 {name=l101 lab=code4_b}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l102 lab=code4}
C {devices/lab_pin.sym} 820 1230 0 0 {name=l103 lab=vss}
C {devices/lab_pin.sym} 820 1200 0 0 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1200 0 0 {name=MS4 l=6.6u w=0.3u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1170 0 0 {name=l105 lab=source4}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l106 lab=dac_gate}
C {devices/lab_pin.sym} 1220 1230 0 0 {name=l107 lab=vss}
C {devices/lab_pin.sym} 1220 1200 0 0 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1200 0 0 {name=MN4 l=0.13u w=0.3u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 1170 0 0 {name=l109 lab=out_n}
C {devices/lab_pin.sym} 1580 1200 0 0 {name=l110 lab=code4}
C {devices/lab_pin.sym} 1620 1230 0 0 {name=l111 lab=source4}
C {devices/lab_pin.sym} 1620 1200 0 0 {name=l112 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1200 0 0 {name=MP4 l=0.13u w=0.3u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 1170 0 0 {name=l113 lab=out_p}
C {devices/lab_pin.sym} 1980 1200 0 0 {name=l114 lab=code4_b}
C {devices/lab_pin.sym} 2020 1230 0 0 {name=l115 lab=source4}
C {devices/lab_pin.sym} 2020 1200 0 0 {name=l116 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1500 0 0 {name=MI5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1470 0 0 {name=l117 lab=vdd}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l118 lab=code5}
C {devices/lab_pin.sym} 20 1530 0 0 {name=l119 lab=code5_b}
C {devices/lab_pin.sym} 20 1500 0 0 {name=l120 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1500 0 0 {name=MJ5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1470 0 0 {name=l121 lab=code5_b}
C {devices/lab_pin.sym} 380 1500 0 0 {name=l122 lab=code5}
C {devices/lab_pin.sym} 420 1530 0 0 {name=l123 lab=vss}
C {devices/lab_pin.sym} 420 1500 0 0 {name=l124 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1500 0 0 {name=MS5 l=6.6u w=0.3u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 1470 0 0 {name=l125 lab=source5}
C {devices/lab_pin.sym} 780 1500 0 0 {name=l126 lab=dac_gate}
C {devices/lab_pin.sym} 820 1530 0 0 {name=l127 lab=vss}
C {devices/lab_pin.sym} 820 1500 0 0 {name=l128 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1500 0 0 {name=MN5 l=0.13u w=0.3u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1470 0 0 {name=l129 lab=out_n}
C {devices/lab_pin.sym} 1180 1500 0 0 {name=l130 lab=code5}
C {devices/lab_pin.sym} 1220 1530 0 0 {name=l131 lab=source5}
C {devices/lab_pin.sym} 1220 1500 0 0 {name=l132 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1500 0 0 {name=MP5 l=0.13u w=0.3u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 1470 0 0 {name=l133 lab=out_p}
C {devices/lab_pin.sym} 1580 1500 0 0 {name=l134 lab=code5_b}
C {devices/lab_pin.sym} 1620 1530 0 0 {name=l135 lab=source5}
C {devices/lab_pin.sym} 1620 1500 0 0 {name=l136 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1500 0 0 {name=MI6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 1470 0 0 {name=l137 lab=vdd}
C {devices/lab_pin.sym} 1980 1500 0 0 {name=l138 lab=code6}
C {devices/lab_pin.sym} 2020 1530 0 0 {name=l139 lab=code6_b}
C {devices/lab_pin.sym} 2020 1500 0 0 {name=l140 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=MJ6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1770 0 0 {name=l141 lab=code6_b}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l142 lab=code6}
C {devices/lab_pin.sym} 20 1830 0 0 {name=l143 lab=vss}
C {devices/lab_pin.sym} 20 1800 0 0 {name=l144 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1800 0 0 {name=MS6 l=6.6u w=0.3u ng=1 m=64 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1770 0 0 {name=l145 lab=source6}
C {devices/lab_pin.sym} 380 1800 0 0 {name=l146 lab=dac_gate}
C {devices/lab_pin.sym} 420 1830 0 0 {name=l147 lab=vss}
C {devices/lab_pin.sym} 420 1800 0 0 {name=l148 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1800 0 0 {name=MN6 l=0.13u w=0.3u ng=1 m=64 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 1770 0 0 {name=l149 lab=out_n}
C {devices/lab_pin.sym} 780 1800 0 0 {name=l150 lab=code6}
C {devices/lab_pin.sym} 820 1830 0 0 {name=l151 lab=source6}
C {devices/lab_pin.sym} 820 1800 0 0 {name=l152 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1800 0 0 {name=MP6 l=0.13u w=0.3u ng=1 m=64 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1770 0 0 {name=l153 lab=out_p}
C {devices/lab_pin.sym} 1180 1800 0 0 {name=l154 lab=code6_b}
C {devices/lab_pin.sym} 1220 1830 0 0 {name=l155 lab=source6}
C {devices/lab_pin.sym} 1220 1800 0 0 {name=l156 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1800 0 0 {name=MS7 l=6.6u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 1770 0 0 {name=l157 lab=source7}
C {devices/lab_pin.sym} 1580 1800 0 0 {name=l158 lab=dac_gate}
C {devices/lab_pin.sym} 1620 1830 0 0 {name=l159 lab=vss}
C {devices/lab_pin.sym} 1620 1800 0 0 {name=l160 lab=vss}
T {extra LSB on out_p, zero at code 64} 1650 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1800 0 0 {name=MP7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 1770 0 0 {name=l161 lab=out_p}
C {devices/lab_pin.sym} 1980 1800 0 0 {name=l162 lab=vdd}
C {devices/lab_pin.sym} 2020 1830 0 0 {name=l163 lab=source7}
C {devices/lab_pin.sym} 2020 1800 0 0 {name=l164 lab=vss}
T {HALF MODE, SOURCE GATES SET FOR TWICE THE LSB} -400 2000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2100 0 0 {name=MIhalf l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2070 0 0 {name=l200 lab=vdd}
C {devices/lab_pin.sym} -20 2100 0 0 {name=l201 lab=half}
C {devices/lab_pin.sym} 20 2130 0 0 {name=l202 lab=half_b}
C {devices/lab_pin.sym} 20 2100 0 0 {name=l203 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2100 0 0 {name=MJhalf l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 2070 0 0 {name=l204 lab=half_b}
C {devices/lab_pin.sym} 380 2100 0 0 {name=l205 lab=half}
C {devices/lab_pin.sym} 420 2130 0 0 {name=l206 lab=vss}
C {devices/lab_pin.sym} 420 2100 0 0 {name=l207 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2100 0 0 {name=MTfull l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 2070 0 0 {name=l208 lab=nbias}
C {devices/lab_pin.sym} 780 2100 0 0 {name=l209 lab=half_b}
C {devices/lab_pin.sym} 820 2130 0 0 {name=l210 lab=dac_gate}
C {devices/lab_pin.sym} 820 2100 0 0 {name=l211 lab=vss}
T {full mode puts the source gates on nbias} 850 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2100 0 0 {name=MRref l=6.6u w=0.3u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 2070 0 0 {name=l212 lab=ref_n}
C {devices/lab_pin.sym} 1180 2100 0 0 {name=l213 lab=nbias}
C {devices/lab_pin.sym} 1220 2130 0 0 {name=l214 lab=vss}
C {devices/lab_pin.sym} 1220 2100 0 0 {name=l215 lab=vss}
T {8 LSB copied from nbias} 1250 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2100 0 0 {name=MRenable l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 2070 0 0 {name=l216 lab=ref_p}
C {devices/lab_pin.sym} 1580 2100 0 0 {name=l217 lab=half}
C {devices/lab_pin.sym} 1620 2130 0 0 {name=l218 lab=ref_n}
C {devices/lab_pin.sym} 1620 2100 0 0 {name=l219 lab=vss}
T {on the drain, so its drop leaves the reference alone} 1650 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 2100 0 0 {name=MRdiode l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 2070 0 0 {name=l220 lab=vdd}
C {devices/lab_pin.sym} 1980 2100 0 0 {name=l221 lab=ref_p}
C {devices/lab_pin.sym} 2020 2130 0 0 {name=l222 lab=ref_p}
C {devices/lab_pin.sym} 2020 2100 0 0 {name=l223 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2400 0 0 {name=MRmirror l=1u w=1u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2370 0 0 {name=l224 lab=vdd}
C {devices/lab_pin.sym} -20 2400 0 0 {name=l225 lab=ref_p}
C {devices/lab_pin.sym} 20 2430 0 0 {name=l226 lab=dac_gate}
C {devices/lab_pin.sym} 20 2400 0 0 {name=l227 lab=vdd}
T {2:1, 1 um long to hold the ratio with unequal drain voltages} 50 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2400 0 0 {name=MDdiode l=6.6u w=0.3u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 2370 0 0 {name=l228 lab=diode_n}
C {devices/lab_pin.sym} 380 2400 0 0 {name=l229 lab=dac_gate}
C {devices/lab_pin.sym} 420 2430 0 0 {name=l230 lab=vss}
C {devices/lab_pin.sym} 420 2400 0 0 {name=l231 lab=vss}
T {same unit as the sources, so each carries about twice the LSB} 450 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2400 0 0 {name=MDswitch l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 2370 0 0 {name=l232 lab=dac_gate}
C {devices/lab_pin.sym} 780 2400 0 0 {name=l233 lab=half}
C {devices/lab_pin.sym} 820 2430 0 0 {name=l234 lab=diode_n}
C {devices/lab_pin.sym} 820 2400 0 0 {name=l235 lab=vss}
T {keeps the diode off the source gates in full mode} 850 2440 0 0 0.2 0.2 {}
T {half inverter} 450 2140 0 0 0.2 0.2 {}
T {reference diode, 1 um like the mirror} 2050 2140 0 0 0.2 0.2 {}
