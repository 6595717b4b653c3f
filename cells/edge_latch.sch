v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=clk_set}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=clk_reset}
C {devices/opin.sym} -400 80 0 0 {name=p3 lab=q}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=q_b}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=vss}
T {SET PULSE ON THE RISING EDGE OF CLK_SET} -400 300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MPset_delay1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 400 0 0 {name=l2 lab=clk_set}
C {devices/lab_pin.sym} 20 430 0 0 {name=l3 lab=set_delay1}
C {devices/lab_pin.sym} 20 400 0 0 {name=l4 lab=vdd}
T {small load on the clock} 50 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MNset_delay1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l5 lab=set_delay1}
C {devices/lab_pin.sym} -20 600 0 0 {name=l6 lab=clk_set}
C {devices/lab_pin.sym} 20 630 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 600 0 0 {name=l8 lab=vss}
T {half the pmos} 50 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 400 0 0 {name=MPset_delay2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 370 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 380 400 0 0 {name=l10 lab=set_delay1}
C {devices/lab_pin.sym} 420 430 0 0 {name=l11 lab=set_delay2}
C {devices/lab_pin.sym} 420 400 0 0 {name=l12 lab=vdd}
T {minimum, three stages hold the pulse past the latch flip} 450 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=MNset_delay2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 570 0 0 {name=l13 lab=set_delay2}
C {devices/lab_pin.sym} 380 600 0 0 {name=l14 lab=set_delay1}
C {devices/lab_pin.sym} 420 630 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 420 600 0 0 {name=l16 lab=vss}
T {half the pmos} 450 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 400 0 0 {name=MPset_delay3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 370 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 780 400 0 0 {name=l18 lab=set_delay2}
C {devices/lab_pin.sym} 820 430 0 0 {name=l19 lab=set_delay3}
C {devices/lab_pin.sym} 820 400 0 0 {name=l20 lab=vdd}
T {drives the wide second input of the pulse gate} 850 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=MNset_delay3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 570 0 0 {name=l21 lab=set_delay3}
C {devices/lab_pin.sym} 780 600 0 0 {name=l22 lab=set_delay2}
C {devices/lab_pin.sym} 820 630 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 820 600 0 0 {name=l24 lab=vss}
T {half the pmos} 850 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MPset_pulse_a l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} -20 800 0 0 {name=l26 lab=clk_set}
C {devices/lab_pin.sym} 20 830 0 0 {name=l27 lab=set_b}
C {devices/lab_pin.sym} 20 800 0 0 {name=l28 lab=vdd}
T {restores the pulse, wide to match the nmos stack} 50 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 800 0 0 {name=MPset_pulse_b l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 770 0 0 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 380 800 0 0 {name=l30 lab=set_delay3}
C {devices/lab_pin.sym} 420 830 0 0 {name=l31 lab=set_b}
C {devices/lab_pin.sym} 420 800 0 0 {name=l32 lab=vdd}
T {ends the pulse, as wide as its pair} 450 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 800 0 0 {name=MNset_pulse_a l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 770 0 0 {name=l33 lab=set_b}
C {devices/lab_pin.sym} 780 800 0 0 {name=l34 lab=clk_set}
C {devices/lab_pin.sym} 820 830 0 0 {name=l35 lab=set_stack}
C {devices/lab_pin.sym} 820 800 0 0 {name=l36 lab=vss}
T {clock on the top device, so its edge alone starts the pulse, 8u for matching} 850 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 800 0 0 {name=MNset_pulse_b l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 770 0 0 {name=l37 lab=set_stack}
C {devices/lab_pin.sym} 1580 800 0 0 {name=l38 lab=set_delay3}
C {devices/lab_pin.sym} 1620 830 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 1620 800 0 0 {name=l40 lab=vss}
T {8u with the top device, its mismatch counts twice in the spacing} 1650 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 800 0 0 {name=MPset_latch_a l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 770 0 0 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 1980 800 0 0 {name=l42 lab=q_reset}
C {devices/lab_pin.sym} 2020 830 0 0 {name=l43 lab=q_set}
C {devices/lab_pin.sym} 2020 800 0 0 {name=l44 lab=vdd}
T {holds the state between pulses, off the timing path} 2050 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 800 0 0 {name=MPset_latch_b l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 770 0 0 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 2380 800 0 0 {name=l46 lab=set_b}
C {devices/lab_pin.sym} 2420 830 0 0 {name=l47 lab=q_set}
C {devices/lab_pin.sym} 2420 800 0 0 {name=l48 lab=vdd}
T {the pulse raises the node through it, counts twice in the spacing, 8u for speed and matching} 2450 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 800 0 0 {name=MNset_latch_a l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 770 0 0 {name=l49 lab=q_set}
C {devices/lab_pin.sym} 2780 800 0 0 {name=l50 lab=q_reset}
C {devices/lab_pin.sym} 2820 830 0 0 {name=l51 lab=latch_set_stack}
C {devices/lab_pin.sym} 2820 800 0 0 {name=l52 lab=vss}
T {4u for matching, the two halves must switch alike} 2850 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 800 0 0 {name=MNset_latch_b l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3620 770 0 0 {name=l53 lab=latch_set_stack}
C {devices/lab_pin.sym} 3580 800 0 0 {name=l54 lab=set_b}
C {devices/lab_pin.sym} 3620 830 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 3620 800 0 0 {name=l56 lab=vss}
T {4u, in series with the cross-coupled device} 3650 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 800 0 0 {name=MPset_out l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4020 770 0 0 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 3980 800 0 0 {name=l58 lab=q_set}
C {devices/lab_pin.sym} 4020 830 0 0 {name=l59 lab=q_b}
C {devices/lab_pin.sym} 4020 800 0 0 {name=l60 lab=vdd}
T {buffer keeps the filter and wire off the latch nodes, 4u for matching} 4050 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 800 0 0 {name=MNset_out l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4820 770 0 0 {name=l61 lab=q_b}
C {devices/lab_pin.sym} 4780 800 0 0 {name=l62 lab=q_set}
C {devices/lab_pin.sym} 4820 830 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 4820 800 0 0 {name=l64 lab=vss}
T {half the pmos, equal edges into the filter} 4850 840 0 0 0.2 0.2 {}
T {RESET PULSE ON THE RISING EDGE OF CLK_RESET} -400 1500 0 0 0.3 0.3 {}
T {device for device the same as the set half, so the two paths match} -400 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=MPreset_delay1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1570 0 0 {name=l65 lab=vdd}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l66 lab=clk_reset}
C {devices/lab_pin.sym} 20 1630 0 0 {name=l67 lab=reset_delay1}
C {devices/lab_pin.sym} 20 1600 0 0 {name=l68 lab=vdd}
T {small load on the clock} 50 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=MNreset_delay1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1770 0 0 {name=l69 lab=reset_delay1}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l70 lab=clk_reset}
C {devices/lab_pin.sym} 20 1830 0 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 20 1800 0 0 {name=l72 lab=vss}
T {half the pmos} 50 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1600 0 0 {name=MPreset_delay2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1570 0 0 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 380 1600 0 0 {name=l74 lab=reset_delay1}
C {devices/lab_pin.sym} 420 1630 0 0 {name=l75 lab=reset_delay2}
C {devices/lab_pin.sym} 420 1600 0 0 {name=l76 lab=vdd}
T {minimum, three stages hold the pulse past the latch flip} 450 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1800 0 0 {name=MNreset_delay2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1770 0 0 {name=l77 lab=reset_delay2}
C {devices/lab_pin.sym} 380 1800 0 0 {name=l78 lab=reset_delay1}
C {devices/lab_pin.sym} 420 1830 0 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 420 1800 0 0 {name=l80 lab=vss}
T {half the pmos} 450 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1600 0 0 {name=MPreset_delay3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 1570 0 0 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 780 1600 0 0 {name=l82 lab=reset_delay2}
C {devices/lab_pin.sym} 820 1630 0 0 {name=l83 lab=reset_delay3}
C {devices/lab_pin.sym} 820 1600 0 0 {name=l84 lab=vdd}
T {drives the wide second input of the pulse gate} 850 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1800 0 0 {name=MNreset_delay3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 1770 0 0 {name=l85 lab=reset_delay3}
C {devices/lab_pin.sym} 780 1800 0 0 {name=l86 lab=reset_delay2}
C {devices/lab_pin.sym} 820 1830 0 0 {name=l87 lab=vss}
C {devices/lab_pin.sym} 820 1800 0 0 {name=l88 lab=vss}
T {half the pmos} 850 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2000 0 0 {name=MPreset_pulse_a l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1970 0 0 {name=l89 lab=vdd}
C {devices/lab_pin.sym} -20 2000 0 0 {name=l90 lab=clk_reset}
C {devices/lab_pin.sym} 20 2030 0 0 {name=l91 lab=reset_b}
C {devices/lab_pin.sym} 20 2000 0 0 {name=l92 lab=vdd}
T {restores the pulse, wide to match the nmos stack} 50 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2000 0 0 {name=MPreset_pulse_b l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1970 0 0 {name=l93 lab=vdd}
C {devices/lab_pin.sym} 380 2000 0 0 {name=l94 lab=reset_delay3}
C {devices/lab_pin.sym} 420 2030 0 0 {name=l95 lab=reset_b}
C {devices/lab_pin.sym} 420 2000 0 0 {name=l96 lab=vdd}
T {ends the pulse, as wide as its pair} 450 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2000 0 0 {name=MNreset_pulse_a l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 1970 0 0 {name=l97 lab=reset_b}
C {devices/lab_pin.sym} 780 2000 0 0 {name=l98 lab=clk_reset}
C {devices/lab_pin.sym} 820 2030 0 0 {name=l99 lab=reset_stack}
C {devices/lab_pin.sym} 820 2000 0 0 {name=l100 lab=vss}
T {clock on the top device, so its edge alone starts the pulse, 8u for matching} 850 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2000 0 0 {name=MNreset_pulse_b l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 1970 0 0 {name=l101 lab=reset_stack}
C {devices/lab_pin.sym} 1580 2000 0 0 {name=l102 lab=reset_delay3}
C {devices/lab_pin.sym} 1620 2030 0 0 {name=l103 lab=vss}
C {devices/lab_pin.sym} 1620 2000 0 0 {name=l104 lab=vss}
T {8u with the top device, its mismatch counts twice in the spacing} 1650 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 2000 0 0 {name=MPreset_latch_a l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 1970 0 0 {name=l105 lab=vdd}
C {devices/lab_pin.sym} 1980 2000 0 0 {name=l106 lab=q_set}
C {devices/lab_pin.sym} 2020 2030 0 0 {name=l107 lab=q_reset}
C {devices/lab_pin.sym} 2020 2000 0 0 {name=l108 lab=vdd}
T {holds the state between pulses, off the timing path} 2050 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 2000 0 0 {name=MPreset_latch_b l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 1970 0 0 {name=l109 lab=vdd}
C {devices/lab_pin.sym} 2380 2000 0 0 {name=l110 lab=reset_b}
C {devices/lab_pin.sym} 2420 2030 0 0 {name=l111 lab=q_reset}
C {devices/lab_pin.sym} 2420 2000 0 0 {name=l112 lab=vdd}
T {the pulse raises the node through it, counts twice in the spacing, 8u for speed and matching} 2450 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 2000 0 0 {name=MNreset_latch_a l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 1970 0 0 {name=l113 lab=q_reset}
C {devices/lab_pin.sym} 2780 2000 0 0 {name=l114 lab=q_set}
C {devices/lab_pin.sym} 2820 2030 0 0 {name=l115 lab=latch_reset_stack}
C {devices/lab_pin.sym} 2820 2000 0 0 {name=l116 lab=vss}
T {4u for matching, the two halves must switch alike} 2850 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 2000 0 0 {name=MNreset_latch_b l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3620 1970 0 0 {name=l117 lab=latch_reset_stack}
C {devices/lab_pin.sym} 3580 2000 0 0 {name=l118 lab=reset_b}
C {devices/lab_pin.sym} 3620 2030 0 0 {name=l119 lab=vss}
C {devices/lab_pin.sym} 3620 2000 0 0 {name=l120 lab=vss}
T {4u, in series with the cross-coupled device} 3650 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 2000 0 0 {name=MPreset_out l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4020 1970 0 0 {name=l121 lab=vdd}
C {devices/lab_pin.sym} 3980 2000 0 0 {name=l122 lab=q_reset}
C {devices/lab_pin.sym} 4020 2030 0 0 {name=l123 lab=q}
C {devices/lab_pin.sym} 4020 2000 0 0 {name=l124 lab=vdd}
T {buffer keeps the filter and wire off the latch nodes, 4u for matching} 4050 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 2000 0 0 {name=MNreset_out l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4820 1970 0 0 {name=l125 lab=q}
C {devices/lab_pin.sym} 4780 2000 0 0 {name=l126 lab=q_reset}
C {devices/lab_pin.sym} 4820 2030 0 0 {name=l127 lab=vss}
C {devices/lab_pin.sym} 4820 2000 0 0 {name=l128 lab=vss}
T {half the pmos, equal edges into the filter} 4850 2040 0 0 0.2 0.2 {}
