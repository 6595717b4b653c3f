v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=in}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=coarse0}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=coarse1}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=coarse2}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=coarse3}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=coarse4}
C {devices/ipin.sym} -400 240 0 0 {name=p7 lab=fine0}
C {devices/ipin.sym} -400 280 0 0 {name=p8 lab=fine1}
C {devices/ipin.sym} -400 320 0 0 {name=p9 lab=fine2}
C {devices/ipin.sym} -400 360 0 0 {name=p10 lab=fine3}
C {devices/ipin.sym} -400 400 0 0 {name=p11 lab=fine4}
C {devices/ipin.sym} -400 440 0 0 {name=p12 lab=half}
C {devices/opin.sym} -400 480 0 0 {name=p13 lab=out}
C {devices/iopin.sym} -400 520 0 0 {name=p14 lab=vdd}
C {devices/iopin.sym} -400 560 0 0 {name=p15 lab=vss}
T {CONTROL INVERTERS} 0 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 100 0 0 {name=MPhalf l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 130 0 0 {name=l1 lab=half_n}
C {devices/lab_pin.sym} -20 100 0 0 {name=l2 lab=half}
C {devices/lab_pin.sym} 20 70 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 100 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 100 0 0 {name=MNhalf l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 380 70 0 0 {name=l5 lab=half_n}
C {devices/lab_pin.sym} 340 100 0 0 {name=l6 lab=half}
C {devices/lab_pin.sym} 380 130 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 380 100 0 0 {name=l8 lab=vss}
T {carries the channel charge of every mode load} 400 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 100 0 0 {name=MPcoarse0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 740 130 0 0 {name=l9 lab=coarse0_n}
C {devices/lab_pin.sym} 700 100 0 0 {name=l10 lab=coarse0}
C {devices/lab_pin.sym} 740 70 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 740 100 0 0 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 100 0 0 {name=MNcoarse0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 70 0 0 {name=l13 lab=coarse0_n}
C {devices/lab_pin.sym} 1060 100 0 0 {name=l14 lab=coarse0}
C {devices/lab_pin.sym} 1100 130 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1100 100 0 0 {name=l16 lab=vss}
T {pass gate selects} 1120 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 100 0 0 {name=MPcoarse1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 130 0 0 {name=l17 lab=coarse1_n}
C {devices/lab_pin.sym} 1420 100 0 0 {name=l18 lab=coarse1}
C {devices/lab_pin.sym} 1460 70 0 0 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 1460 100 0 0 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 100 0 0 {name=MNcoarse1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 70 0 0 {name=l21 lab=coarse1_n}
C {devices/lab_pin.sym} 1780 100 0 0 {name=l22 lab=coarse1}
C {devices/lab_pin.sym} 1820 130 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 1820 100 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 100 0 0 {name=MPcoarse2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2180 130 0 0 {name=l25 lab=coarse2_n}
C {devices/lab_pin.sym} 2140 100 0 0 {name=l26 lab=coarse2}
C {devices/lab_pin.sym} 2180 70 0 0 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 2180 100 0 0 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 100 0 0 {name=MNcoarse2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2540 70 0 0 {name=l29 lab=coarse2_n}
C {devices/lab_pin.sym} 2500 100 0 0 {name=l30 lab=coarse2}
C {devices/lab_pin.sym} 2540 130 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 2540 100 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 360 0 0 {name=MPcoarse3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 390 0 0 {name=l33 lab=coarse3_n}
C {devices/lab_pin.sym} -20 360 0 0 {name=l34 lab=coarse3}
C {devices/lab_pin.sym} 20 330 0 0 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 20 360 0 0 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 360 0 0 {name=MNcoarse3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 380 330 0 0 {name=l37 lab=coarse3_n}
C {devices/lab_pin.sym} 340 360 0 0 {name=l38 lab=coarse3}
C {devices/lab_pin.sym} 380 390 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 380 360 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 360 0 0 {name=MPcoarse4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 740 390 0 0 {name=l41 lab=coarse4_n}
C {devices/lab_pin.sym} 700 360 0 0 {name=l42 lab=coarse4}
C {devices/lab_pin.sym} 740 330 0 0 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 740 360 0 0 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 360 0 0 {name=MNcoarse4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 330 0 0 {name=l45 lab=coarse4_n}
C {devices/lab_pin.sym} 1060 360 0 0 {name=l46 lab=coarse4}
C {devices/lab_pin.sym} 1100 390 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 1100 360 0 0 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 360 0 0 {name=MPfine0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 390 0 0 {name=l49 lab=fine0_n}
C {devices/lab_pin.sym} 1420 360 0 0 {name=l50 lab=fine0}
C {devices/lab_pin.sym} 1460 330 0 0 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 1460 360 0 0 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 360 0 0 {name=MNfine0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 330 0 0 {name=l53 lab=fine0_n}
C {devices/lab_pin.sym} 1780 360 0 0 {name=l54 lab=fine0}
C {devices/lab_pin.sym} 1820 390 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 1820 360 0 0 {name=l56 lab=vss}
T {NMOS scaled with the bit, so every bit sees the same source bounce} 1840 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 360 0 0 {name=MPfine1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2180 390 0 0 {name=l57 lab=fine1_n}
C {devices/lab_pin.sym} 2140 360 0 0 {name=l58 lab=fine1}
C {devices/lab_pin.sym} 2180 330 0 0 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 2180 360 0 0 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 360 0 0 {name=MNfine1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2540 330 0 0 {name=l61 lab=fine1_n}
C {devices/lab_pin.sym} 2500 360 0 0 {name=l62 lab=fine1}
C {devices/lab_pin.sym} 2540 390 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 2540 360 0 0 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 620 0 0 {name=MPfine2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 650 0 0 {name=l65 lab=fine2_n}
C {devices/lab_pin.sym} -20 620 0 0 {name=l66 lab=fine2}
C {devices/lab_pin.sym} 20 590 0 0 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 20 620 0 0 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 620 0 0 {name=MNfine2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 380 590 0 0 {name=l69 lab=fine2_n}
C {devices/lab_pin.sym} 340 620 0 0 {name=l70 lab=fine2}
C {devices/lab_pin.sym} 380 650 0 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 380 620 0 0 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 620 0 0 {name=MPfine3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 740 650 0 0 {name=l73 lab=fine3_n}
C {devices/lab_pin.sym} 700 620 0 0 {name=l74 lab=fine3}
C {devices/lab_pin.sym} 740 590 0 0 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 740 620 0 0 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 620 0 0 {name=MNfine3 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 590 0 0 {name=l77 lab=fine3_n}
C {devices/lab_pin.sym} 1060 620 0 0 {name=l78 lab=fine3}
C {devices/lab_pin.sym} 1100 650 0 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 1100 620 0 0 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 620 0 0 {name=MPfine4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 650 0 0 {name=l81 lab=fine4_n}
C {devices/lab_pin.sym} 1420 620 0 0 {name=l82 lab=fine4}
C {devices/lab_pin.sym} 1460 590 0 0 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 1460 620 0 0 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 620 0 0 {name=MNfine4 l=0.13u w=4.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 590 0 0 {name=l85 lab=fine4_n}
C {devices/lab_pin.sym} 1780 620 0 0 {name=l86 lab=fine4}
C {devices/lab_pin.sym} 1820 650 0 0 {name=l87 lab=vss}
C {devices/lab_pin.sym} 1820 620 0 0 {name=l88 lab=vss}
T {INPUT BUFFER} 0 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1020 0 0 {name=MPentry l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1050 0 0 {name=l89 lab=entry}
C {devices/lab_pin.sym} -20 1020 0 0 {name=l90 lab=in}
C {devices/lab_pin.sym} 20 990 0 0 {name=l91 lab=vdd}
C {devices/lab_pin.sym} 20 1020 0 0 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 1020 0 0 {name=MNentry l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 380 990 0 0 {name=l93 lab=entry}
C {devices/lab_pin.sym} 340 1020 0 0 {name=l94 lab=in}
C {devices/lab_pin.sym} 380 1050 0 0 {name=l95 lab=vss}
C {devices/lab_pin.sym} 380 1020 0 0 {name=l96 lab=vss}
T {one unit inverter on the converter} 400 1060 0 0 0.2 0.2 {}
T {FINE SECTION} 0 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1420 0 0 {name=MPdrive1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1450 0 0 {name=l97 lab=fine_node1}
C {devices/lab_pin.sym} -20 1420 0 0 {name=l98 lab=entry}
C {devices/lab_pin.sym} 20 1390 0 0 {name=l99 lab=vdd}
C {devices/lab_pin.sym} 20 1420 0 0 {name=l100 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 1420 0 0 {name=MNdrive1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 380 1390 0 0 {name=l101 lab=fine_node1}
C {devices/lab_pin.sym} 340 1420 0 0 {name=l102 lab=entry}
C {devices/lab_pin.sym} 380 1450 0 0 {name=l103 lab=vss}
C {devices/lab_pin.sym} 380 1420 0 0 {name=l104 lab=vss}
T {always on, sets the half mode step, P wide for equal edges} 400 1460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1420 0 0 {name=MPenable1 l=0.13u w=3.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 740 1450 0 0 {name=l105 lab=enable_p1}
C {devices/lab_pin.sym} 700 1420 0 0 {name=l106 lab=half}
C {devices/lab_pin.sym} 740 1390 0 0 {name=l107 lab=vdd}
C {devices/lab_pin.sym} 740 1420 0 0 {name=l108 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 1420 0 0 {name=MPassist1 l=0.13u w=3.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 1450 0 0 {name=l109 lab=fine_node1}
C {devices/lab_pin.sym} 1060 1420 0 0 {name=l110 lab=entry}
C {devices/lab_pin.sym} 1100 1390 0 0 {name=l111 lab=enable_p1}
C {devices/lab_pin.sym} 1100 1420 0 0 {name=l112 lab=vdd}
T {assist leg off in half mode doubles the step} 1120 1460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1420 0 0 {name=MNassist1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 1390 0 0 {name=l113 lab=fine_node1}
C {devices/lab_pin.sym} 1420 1420 0 0 {name=l114 lab=entry}
C {devices/lab_pin.sym} 1460 1450 0 0 {name=l115 lab=enable_n1}
C {devices/lab_pin.sym} 1460 1420 0 0 {name=l116 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1420 0 0 {name=MNenable1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 1390 0 0 {name=l117 lab=enable_n1}
C {devices/lab_pin.sym} 1780 1420 0 0 {name=l118 lab=half_n}
C {devices/lab_pin.sym} 1820 1450 0 0 {name=l119 lab=vss}
C {devices/lab_pin.sym} 1820 1420 0 0 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 1420 0 0 {name=MLfine1_0 l=0.39u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2180 1390 0 0 {name=l121 lab=fine0_n}
C {devices/lab_pin.sym} 2140 1420 0 0 {name=l122 lab=fine_node1}
C {devices/lab_pin.sym} 2180 1450 0 0 {name=l123 lab=fine0_n}
C {devices/lab_pin.sym} 2180 1420 0 0 {name=l124 lab=vss}
T {binary gate load, on with its source low} 2200 1460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 1420 0 0 {name=MLfine1_1 l=0.39u w=0.3u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2540 1390 0 0 {name=l125 lab=fine1_n}
C {devices/lab_pin.sym} 2500 1420 0 0 {name=l126 lab=fine_node1}
C {devices/lab_pin.sym} 2540 1450 0 0 {name=l127 lab=fine1_n}
C {devices/lab_pin.sym} 2540 1420 0 0 {name=l128 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1680 0 0 {name=MLfine1_2 l=0.39u w=0.3u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1650 0 0 {name=l129 lab=fine2_n}
C {devices/lab_pin.sym} -20 1680 0 0 {name=l130 lab=fine_node1}
C {devices/lab_pin.sym} 20 1710 0 0 {name=l131 lab=fine2_n}
C {devices/lab_pin.sym} 20 1680 0 0 {name=l132 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 1680 0 0 {name=MLfine1_3 l=0.39u w=0.3u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 380 1650 0 0 {name=l133 lab=fine3_n}
C {devices/lab_pin.sym} 340 1680 0 0 {name=l134 lab=fine_node1}
C {devices/lab_pin.sym} 380 1710 0 0 {name=l135 lab=fine3_n}
C {devices/lab_pin.sym} 380 1680 0 0 {name=l136 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1680 0 0 {name=MLfine1_4 l=0.39u w=0.3u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 1650 0 0 {name=l137 lab=fine4_n}
C {devices/lab_pin.sym} 700 1680 0 0 {name=l138 lab=fine_node1}
C {devices/lab_pin.sym} 740 1710 0 0 {name=l139 lab=fine4_n}
C {devices/lab_pin.sym} 740 1680 0 0 {name=l140 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 1680 0 0 {name=MPdrive2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 1710 0 0 {name=l141 lab=fine_node2}
C {devices/lab_pin.sym} 1060 1680 0 0 {name=l142 lab=fine_node1}
C {devices/lab_pin.sym} 1100 1650 0 0 {name=l143 lab=vdd}
C {devices/lab_pin.sym} 1100 1680 0 0 {name=l144 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1680 0 0 {name=MNdrive2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 1650 0 0 {name=l145 lab=fine_node2}
C {devices/lab_pin.sym} 1420 1680 0 0 {name=l146 lab=fine_node1}
C {devices/lab_pin.sym} 1460 1710 0 0 {name=l147 lab=vss}
C {devices/lab_pin.sym} 1460 1680 0 0 {name=l148 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1680 0 0 {name=MPenable2 l=0.13u w=3.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 1710 0 0 {name=l149 lab=enable_p2}
C {devices/lab_pin.sym} 1780 1680 0 0 {name=l150 lab=half}
C {devices/lab_pin.sym} 1820 1650 0 0 {name=l151 lab=vdd}
C {devices/lab_pin.sym} 1820 1680 0 0 {name=l152 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 1680 0 0 {name=MPassist2 l=0.13u w=3.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2180 1710 0 0 {name=l153 lab=fine_node2}
C {devices/lab_pin.sym} 2140 1680 0 0 {name=l154 lab=fine_node1}
C {devices/lab_pin.sym} 2180 1650 0 0 {name=l155 lab=enable_p2}
C {devices/lab_pin.sym} 2180 1680 0 0 {name=l156 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 1680 0 0 {name=MNassist2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2540 1650 0 0 {name=l157 lab=fine_node2}
C {devices/lab_pin.sym} 2500 1680 0 0 {name=l158 lab=fine_node1}
C {devices/lab_pin.sym} 2540 1710 0 0 {name=l159 lab=enable_n2}
C {devices/lab_pin.sym} 2540 1680 0 0 {name=l160 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1940 0 0 {name=MNenable2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1910 0 0 {name=l161 lab=enable_n2}
C {devices/lab_pin.sym} -20 1940 0 0 {name=l162 lab=half_n}
C {devices/lab_pin.sym} 20 1970 0 0 {name=l163 lab=vss}
C {devices/lab_pin.sym} 20 1940 0 0 {name=l164 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 1940 0 0 {name=MLfine2_0 l=0.39u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 380 1910 0 0 {name=l165 lab=fine0_n}
C {devices/lab_pin.sym} 340 1940 0 0 {name=l166 lab=fine_node2}
C {devices/lab_pin.sym} 380 1970 0 0 {name=l167 lab=fine0_n}
C {devices/lab_pin.sym} 380 1940 0 0 {name=l168 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1940 0 0 {name=MLfine2_1 l=0.39u w=0.3u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 1910 0 0 {name=l169 lab=fine1_n}
C {devices/lab_pin.sym} 700 1940 0 0 {name=l170 lab=fine_node2}
C {devices/lab_pin.sym} 740 1970 0 0 {name=l171 lab=fine1_n}
C {devices/lab_pin.sym} 740 1940 0 0 {name=l172 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 1940 0 0 {name=MLfine2_2 l=0.39u w=0.3u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 1910 0 0 {name=l173 lab=fine2_n}
C {devices/lab_pin.sym} 1060 1940 0 0 {name=l174 lab=fine_node2}
C {devices/lab_pin.sym} 1100 1970 0 0 {name=l175 lab=fine2_n}
C {devices/lab_pin.sym} 1100 1940 0 0 {name=l176 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1940 0 0 {name=MLfine2_3 l=0.39u w=0.3u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 1910 0 0 {name=l177 lab=fine3_n}
C {devices/lab_pin.sym} 1420 1940 0 0 {name=l178 lab=fine_node2}
C {devices/lab_pin.sym} 1460 1970 0 0 {name=l179 lab=fine3_n}
C {devices/lab_pin.sym} 1460 1940 0 0 {name=l180 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1940 0 0 {name=MLfine2_4 l=0.39u w=0.3u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 1910 0 0 {name=l181 lab=fine4_n}
C {devices/lab_pin.sym} 1780 1940 0 0 {name=l182 lab=fine_node2}
C {devices/lab_pin.sym} 1820 1970 0 0 {name=l183 lab=fine4_n}
C {devices/lab_pin.sym} 1820 1940 0 0 {name=l184 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 1940 0 0 {name=MPrestore l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2180 1970 0 0 {name=l185 lab=link0}
C {devices/lab_pin.sym} 2140 1940 0 0 {name=l186 lab=fine_node2}
C {devices/lab_pin.sym} 2180 1910 0 0 {name=l187 lab=vdd}
C {devices/lab_pin.sym} 2180 1940 0 0 {name=l188 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 1940 0 0 {name=MNrestore l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2540 1910 0 0 {name=l189 lab=link0}
C {devices/lab_pin.sym} 2500 1940 0 0 {name=l190 lab=fine_node2}
C {devices/lab_pin.sym} 2540 1970 0 0 {name=l191 lab=vss}
C {devices/lab_pin.sym} 2540 1940 0 0 {name=l192 lab=vss}
T {sized like a mux inverter so group 0 sees the same bypass} 2560 1980 0 0 0.2 0.2 {}
T {COARSE GROUP 0} 0 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2300 0 0 {name=MPchain0[2:1] l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2330 0 0 {name=l193 lab=chain0[2:1]}
C {devices/lab_pin.sym} -20 2300 0 0 {name=l194 lab=chain0[1],link0}
C {devices/lab_pin.sym} 20 2270 0 0 {name=l195 lab=vdd}
C {devices/lab_pin.sym} 20 2300 0 0 {name=l196 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 2300 0 0 {name=MNchain0[2:1] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 380 2270 0 0 {name=l197 lab=chain0[2:1]}
C {devices/lab_pin.sym} 340 2300 0 0 {name=l198 lab=chain0[1],link0}
C {devices/lab_pin.sym} 380 2330 0 0 {name=l199 lab=vss}
C {devices/lab_pin.sym} 380 2300 0 0 {name=l200 lab=vss}
T {unit inverter, P wide enough that a group adds no duty error} 400 2340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 2300 0 0 {name=MLchain0[2:1] l=2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 2270 0 0 {name=l201 lab=half_n}
C {devices/lab_pin.sym} 700 2300 0 0 {name=l202 lab=chain0[2:1]}
C {devices/lab_pin.sym} 740 2330 0 0 {name=l203 lab=half_n}
C {devices/lab_pin.sym} 740 2300 0 0 {name=l204 lab=vss}
T {mode load, on with half_n low} 760 2340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 2300 0 0 {name=MNthrough0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 2270 0 0 {name=l205 lab=chain0[2]}
C {devices/lab_pin.sym} 1060 2300 0 0 {name=l206 lab=coarse0}
C {devices/lab_pin.sym} 1100 2330 0 0 {name=l207 lab=mux0}
C {devices/lab_pin.sym} 1100 2300 0 0 {name=l208 lab=vss}
T {group taken with the bit set} 1120 2340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 2300 0 0 {name=MPthrough0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 2330 0 0 {name=l209 lab=chain0[2]}
C {devices/lab_pin.sym} 1420 2300 0 0 {name=l210 lab=coarse0_n}
C {devices/lab_pin.sym} 1460 2270 0 0 {name=l211 lab=mux0}
C {devices/lab_pin.sym} 1460 2300 0 0 {name=l212 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2300 0 0 {name=MNbypass0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 2270 0 0 {name=l213 lab=link0}
C {devices/lab_pin.sym} 1780 2300 0 0 {name=l214 lab=coarse0_n}
C {devices/lab_pin.sym} 1820 2330 0 0 {name=l215 lab=mux0}
C {devices/lab_pin.sym} 1820 2300 0 0 {name=l216 lab=vss}
T {small pass gates, matched on both paths} 1840 2340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 2300 0 0 {name=MPbypass0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2180 2330 0 0 {name=l217 lab=link0}
C {devices/lab_pin.sym} 2140 2300 0 0 {name=l218 lab=coarse0}
C {devices/lab_pin.sym} 2180 2270 0 0 {name=l219 lab=mux0}
C {devices/lab_pin.sym} 2180 2300 0 0 {name=l220 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 2300 0 0 {name=MPmux0 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2540 2330 0 0 {name=l221 lab=link1}
C {devices/lab_pin.sym} 2500 2300 0 0 {name=l222 lab=mux0}
C {devices/lab_pin.sym} 2540 2270 0 0 {name=l223 lab=vdd}
C {devices/lab_pin.sym} 2540 2300 0 0 {name=l224 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2560 0 0 {name=MNmux0 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2530 0 0 {name=l225 lab=link1}
C {devices/lab_pin.sym} -20 2560 0 0 {name=l226 lab=mux0}
C {devices/lab_pin.sym} 20 2590 0 0 {name=l227 lab=vss}
C {devices/lab_pin.sym} 20 2560 0 0 {name=l228 lab=vss}
T {drives like a group end, so the bypass adds no offset} 40 2600 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 360 2560 0 0 {name=Cbypass0 model=cparasitic C=2.6f spiceprefix=X}
C {devices/lab_pin.sym} 360 2530 0 0 {name=l229 lab=link0}
C {devices/lab_pin.sym} 360 2590 0 0 {name=l230 lab=vss}
T {bypass wire, 3 um a unit} 400 2600 0 0 0.2 0.2 {}
T {COARSE GROUP 1} 0 2900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2960 0 0 {name=MPchain1[4:1] l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2990 0 0 {name=l231 lab=chain1[4:1]}
C {devices/lab_pin.sym} -20 2960 0 0 {name=l232 lab=chain1[3:1],link1}
C {devices/lab_pin.sym} 20 2930 0 0 {name=l233 lab=vdd}
C {devices/lab_pin.sym} 20 2960 0 0 {name=l234 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 2960 0 0 {name=MNchain1[4:1] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 380 2930 0 0 {name=l235 lab=chain1[4:1]}
C {devices/lab_pin.sym} 340 2960 0 0 {name=l236 lab=chain1[3:1],link1}
C {devices/lab_pin.sym} 380 2990 0 0 {name=l237 lab=vss}
C {devices/lab_pin.sym} 380 2960 0 0 {name=l238 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 2960 0 0 {name=MLchain1[4:1] l=2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 2930 0 0 {name=l239 lab=half_n}
C {devices/lab_pin.sym} 700 2960 0 0 {name=l240 lab=chain1[4:1]}
C {devices/lab_pin.sym} 740 2990 0 0 {name=l241 lab=half_n}
C {devices/lab_pin.sym} 740 2960 0 0 {name=l242 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 2960 0 0 {name=MNthrough1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 2930 0 0 {name=l243 lab=chain1[4]}
C {devices/lab_pin.sym} 1060 2960 0 0 {name=l244 lab=coarse1}
C {devices/lab_pin.sym} 1100 2990 0 0 {name=l245 lab=mux1}
C {devices/lab_pin.sym} 1100 2960 0 0 {name=l246 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 2960 0 0 {name=MPthrough1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 2990 0 0 {name=l247 lab=chain1[4]}
C {devices/lab_pin.sym} 1420 2960 0 0 {name=l248 lab=coarse1_n}
C {devices/lab_pin.sym} 1460 2930 0 0 {name=l249 lab=mux1}
C {devices/lab_pin.sym} 1460 2960 0 0 {name=l250 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2960 0 0 {name=MNbypass1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 2930 0 0 {name=l251 lab=link1}
C {devices/lab_pin.sym} 1780 2960 0 0 {name=l252 lab=coarse1_n}
C {devices/lab_pin.sym} 1820 2990 0 0 {name=l253 lab=mux1}
C {devices/lab_pin.sym} 1820 2960 0 0 {name=l254 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 2960 0 0 {name=MPbypass1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2180 2990 0 0 {name=l255 lab=link1}
C {devices/lab_pin.sym} 2140 2960 0 0 {name=l256 lab=coarse1}
C {devices/lab_pin.sym} 2180 2930 0 0 {name=l257 lab=mux1}
C {devices/lab_pin.sym} 2180 2960 0 0 {name=l258 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 2960 0 0 {name=MPmux1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2540 2990 0 0 {name=l259 lab=link2}
C {devices/lab_pin.sym} 2500 2960 0 0 {name=l260 lab=mux1}
C {devices/lab_pin.sym} 2540 2930 0 0 {name=l261 lab=vdd}
C {devices/lab_pin.sym} 2540 2960 0 0 {name=l262 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3220 0 0 {name=MNmux1 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 3190 0 0 {name=l263 lab=link2}
C {devices/lab_pin.sym} -20 3220 0 0 {name=l264 lab=mux1}
C {devices/lab_pin.sym} 20 3250 0 0 {name=l265 lab=vss}
C {devices/lab_pin.sym} 20 3220 0 0 {name=l266 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 360 3220 0 0 {name=Cbypass1 model=cparasitic C=3.2f spiceprefix=X}
C {devices/lab_pin.sym} 360 3190 0 0 {name=l267 lab=link1}
C {devices/lab_pin.sym} 360 3250 0 0 {name=l268 lab=vss}
T {COARSE GROUP 2} 0 3560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3620 0 0 {name=MPchain2[8:1] l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 3650 0 0 {name=l269 lab=chain2[8:1]}
C {devices/lab_pin.sym} -20 3620 0 0 {name=l270 lab=chain2[7:1],link2}
C {devices/lab_pin.sym} 20 3590 0 0 {name=l271 lab=vdd}
C {devices/lab_pin.sym} 20 3620 0 0 {name=l272 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 3620 0 0 {name=MNchain2[8:1] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 380 3590 0 0 {name=l273 lab=chain2[8:1]}
C {devices/lab_pin.sym} 340 3620 0 0 {name=l274 lab=chain2[7:1],link2}
C {devices/lab_pin.sym} 380 3650 0 0 {name=l275 lab=vss}
C {devices/lab_pin.sym} 380 3620 0 0 {name=l276 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 3620 0 0 {name=MLchain2[8:1] l=2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 3590 0 0 {name=l277 lab=half_n}
C {devices/lab_pin.sym} 700 3620 0 0 {name=l278 lab=chain2[8:1]}
C {devices/lab_pin.sym} 740 3650 0 0 {name=l279 lab=half_n}
C {devices/lab_pin.sym} 740 3620 0 0 {name=l280 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 3620 0 0 {name=MNthrough2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 3590 0 0 {name=l281 lab=chain2[8]}
C {devices/lab_pin.sym} 1060 3620 0 0 {name=l282 lab=coarse2}
C {devices/lab_pin.sym} 1100 3650 0 0 {name=l283 lab=mux2}
C {devices/lab_pin.sym} 1100 3620 0 0 {name=l284 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 3620 0 0 {name=MPthrough2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 3650 0 0 {name=l285 lab=chain2[8]}
C {devices/lab_pin.sym} 1420 3620 0 0 {name=l286 lab=coarse2_n}
C {devices/lab_pin.sym} 1460 3590 0 0 {name=l287 lab=mux2}
C {devices/lab_pin.sym} 1460 3620 0 0 {name=l288 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 3620 0 0 {name=MNbypass2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 3590 0 0 {name=l289 lab=link2}
C {devices/lab_pin.sym} 1780 3620 0 0 {name=l290 lab=coarse2_n}
C {devices/lab_pin.sym} 1820 3650 0 0 {name=l291 lab=mux2}
C {devices/lab_pin.sym} 1820 3620 0 0 {name=l292 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 3620 0 0 {name=MPbypass2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2180 3650 0 0 {name=l293 lab=link2}
C {devices/lab_pin.sym} 2140 3620 0 0 {name=l294 lab=coarse2}
C {devices/lab_pin.sym} 2180 3590 0 0 {name=l295 lab=mux2}
C {devices/lab_pin.sym} 2180 3620 0 0 {name=l296 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 3620 0 0 {name=MPmux2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2540 3650 0 0 {name=l297 lab=link3}
C {devices/lab_pin.sym} 2500 3620 0 0 {name=l298 lab=mux2}
C {devices/lab_pin.sym} 2540 3590 0 0 {name=l299 lab=vdd}
C {devices/lab_pin.sym} 2540 3620 0 0 {name=l300 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3880 0 0 {name=MNmux2 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 3850 0 0 {name=l301 lab=link3}
C {devices/lab_pin.sym} -20 3880 0 0 {name=l302 lab=mux2}
C {devices/lab_pin.sym} 20 3910 0 0 {name=l303 lab=vss}
C {devices/lab_pin.sym} 20 3880 0 0 {name=l304 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 360 3880 0 0 {name=Cbypass2 model=cparasitic C=4.4f spiceprefix=X}
C {devices/lab_pin.sym} 360 3850 0 0 {name=l305 lab=link2}
C {devices/lab_pin.sym} 360 3910 0 0 {name=l306 lab=vss}
T {COARSE GROUP 3} 0 4220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4280 0 0 {name=MPchain3[16:1] l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 4310 0 0 {name=l307 lab=chain3[16:1]}
C {devices/lab_pin.sym} -20 4280 0 0 {name=l308 lab=chain3[15:1],link3}
C {devices/lab_pin.sym} 20 4250 0 0 {name=l309 lab=vdd}
C {devices/lab_pin.sym} 20 4280 0 0 {name=l310 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 4280 0 0 {name=MNchain3[16:1] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 380 4250 0 0 {name=l311 lab=chain3[16:1]}
C {devices/lab_pin.sym} 340 4280 0 0 {name=l312 lab=chain3[15:1],link3}
C {devices/lab_pin.sym} 380 4310 0 0 {name=l313 lab=vss}
C {devices/lab_pin.sym} 380 4280 0 0 {name=l314 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 4280 0 0 {name=MLchain3[16:1] l=2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 4250 0 0 {name=l315 lab=half_n}
C {devices/lab_pin.sym} 700 4280 0 0 {name=l316 lab=chain3[16:1]}
C {devices/lab_pin.sym} 740 4310 0 0 {name=l317 lab=half_n}
C {devices/lab_pin.sym} 740 4280 0 0 {name=l318 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 4280 0 0 {name=MNthrough3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 4250 0 0 {name=l319 lab=chain3[16]}
C {devices/lab_pin.sym} 1060 4280 0 0 {name=l320 lab=coarse3}
C {devices/lab_pin.sym} 1100 4310 0 0 {name=l321 lab=mux3}
C {devices/lab_pin.sym} 1100 4280 0 0 {name=l322 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 4280 0 0 {name=MPthrough3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 4310 0 0 {name=l323 lab=chain3[16]}
C {devices/lab_pin.sym} 1420 4280 0 0 {name=l324 lab=coarse3_n}
C {devices/lab_pin.sym} 1460 4250 0 0 {name=l325 lab=mux3}
C {devices/lab_pin.sym} 1460 4280 0 0 {name=l326 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 4280 0 0 {name=MNbypass3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 4250 0 0 {name=l327 lab=link3}
C {devices/lab_pin.sym} 1780 4280 0 0 {name=l328 lab=coarse3_n}
C {devices/lab_pin.sym} 1820 4310 0 0 {name=l329 lab=mux3}
C {devices/lab_pin.sym} 1820 4280 0 0 {name=l330 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 4280 0 0 {name=MPbypass3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2180 4310 0 0 {name=l331 lab=link3}
C {devices/lab_pin.sym} 2140 4280 0 0 {name=l332 lab=coarse3}
C {devices/lab_pin.sym} 2180 4250 0 0 {name=l333 lab=mux3}
C {devices/lab_pin.sym} 2180 4280 0 0 {name=l334 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 4280 0 0 {name=MPmux3 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2540 4310 0 0 {name=l335 lab=link4}
C {devices/lab_pin.sym} 2500 4280 0 0 {name=l336 lab=mux3}
C {devices/lab_pin.sym} 2540 4250 0 0 {name=l337 lab=vdd}
C {devices/lab_pin.sym} 2540 4280 0 0 {name=l338 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4540 0 0 {name=MNmux3 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 4510 0 0 {name=l339 lab=link4}
C {devices/lab_pin.sym} -20 4540 0 0 {name=l340 lab=mux3}
C {devices/lab_pin.sym} 20 4570 0 0 {name=l341 lab=vss}
C {devices/lab_pin.sym} 20 4540 0 0 {name=l342 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 360 4540 0 0 {name=Cbypass3 model=cparasitic C=6.8f spiceprefix=X}
C {devices/lab_pin.sym} 360 4510 0 0 {name=l343 lab=link3}
C {devices/lab_pin.sym} 360 4570 0 0 {name=l344 lab=vss}
T {COARSE GROUP 4} 0 4880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4940 0 0 {name=MPchain4[32:1] l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 4970 0 0 {name=l345 lab=chain4[32:1]}
C {devices/lab_pin.sym} -20 4940 0 0 {name=l346 lab=chain4[31:1],link4}
C {devices/lab_pin.sym} 20 4910 0 0 {name=l347 lab=vdd}
C {devices/lab_pin.sym} 20 4940 0 0 {name=l348 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 4940 0 0 {name=MNchain4[32:1] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 380 4910 0 0 {name=l349 lab=chain4[32:1]}
C {devices/lab_pin.sym} 340 4940 0 0 {name=l350 lab=chain4[31:1],link4}
C {devices/lab_pin.sym} 380 4970 0 0 {name=l351 lab=vss}
C {devices/lab_pin.sym} 380 4940 0 0 {name=l352 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 4940 0 0 {name=MLchain4[32:1] l=2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 4910 0 0 {name=l353 lab=half_n}
C {devices/lab_pin.sym} 700 4940 0 0 {name=l354 lab=chain4[32:1]}
C {devices/lab_pin.sym} 740 4970 0 0 {name=l355 lab=half_n}
C {devices/lab_pin.sym} 740 4940 0 0 {name=l356 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 4940 0 0 {name=MNthrough4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 4910 0 0 {name=l357 lab=chain4[32]}
C {devices/lab_pin.sym} 1060 4940 0 0 {name=l358 lab=coarse4}
C {devices/lab_pin.sym} 1100 4970 0 0 {name=l359 lab=mux4}
C {devices/lab_pin.sym} 1100 4940 0 0 {name=l360 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 4940 0 0 {name=MPthrough4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 4970 0 0 {name=l361 lab=chain4[32]}
C {devices/lab_pin.sym} 1420 4940 0 0 {name=l362 lab=coarse4_n}
C {devices/lab_pin.sym} 1460 4910 0 0 {name=l363 lab=mux4}
C {devices/lab_pin.sym} 1460 4940 0 0 {name=l364 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 4940 0 0 {name=MNbypass4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 4910 0 0 {name=l365 lab=link4}
C {devices/lab_pin.sym} 1780 4940 0 0 {name=l366 lab=coarse4_n}
C {devices/lab_pin.sym} 1820 4970 0 0 {name=l367 lab=mux4}
C {devices/lab_pin.sym} 1820 4940 0 0 {name=l368 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 4940 0 0 {name=MPbypass4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2180 4970 0 0 {name=l369 lab=link4}
C {devices/lab_pin.sym} 2140 4940 0 0 {name=l370 lab=coarse4}
C {devices/lab_pin.sym} 2180 4910 0 0 {name=l371 lab=mux4}
C {devices/lab_pin.sym} 2180 4940 0 0 {name=l372 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 4940 0 0 {name=MPmux4 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2540 4970 0 0 {name=l373 lab=link5}
C {devices/lab_pin.sym} 2500 4940 0 0 {name=l374 lab=mux4}
C {devices/lab_pin.sym} 2540 4910 0 0 {name=l375 lab=vdd}
C {devices/lab_pin.sym} 2540 4940 0 0 {name=l376 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 5200 0 0 {name=MNmux4 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 5170 0 0 {name=l377 lab=link5}
C {devices/lab_pin.sym} -20 5200 0 0 {name=l378 lab=mux4}
C {devices/lab_pin.sym} 20 5230 0 0 {name=l379 lab=vss}
C {devices/lab_pin.sym} 20 5200 0 0 {name=l380 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 360 5200 0 0 {name=Cbypass4 model=cparasitic C=11.6f spiceprefix=X}
C {devices/lab_pin.sym} 360 5170 0 0 {name=l381 lab=link4}
C {devices/lab_pin.sym} 360 5230 0 0 {name=l382 lab=vss}
T {OUTPUT} 0 5540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 5600 0 0 {name=MPout l=0.13u w=2.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 5630 0 0 {name=l383 lab=out}
C {devices/lab_pin.sym} -20 5600 0 0 {name=l384 lab=link5}
C {devices/lab_pin.sym} 20 5570 0 0 {name=l385 lab=vdd}
C {devices/lab_pin.sym} 20 5600 0 0 {name=l386 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 5600 0 0 {name=MNout l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 380 5570 0 0 {name=l387 lab=out}
C {devices/lab_pin.sym} 340 5600 0 0 {name=l388 lab=link5}
C {devices/lab_pin.sym} 380 5630 0 0 {name=l389 lab=vss}
C {devices/lab_pin.sym} 380 5600 0 0 {name=l390 lab=vss}
T {P wide to center the duty at the clkdrv input} 400 5640 0 0 0.2 0.2 {}
