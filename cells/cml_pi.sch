v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -1160 0 0 {name=p1 lab=i_p}
C {devices/ipin.sym} -400 -1120 0 0 {name=p2 lab=i_n}
C {devices/ipin.sym} -400 -1080 0 0 {name=p3 lab=q_p}
C {devices/ipin.sym} -400 -1040 0 0 {name=p4 lab=q_n}
C {devices/ipin.sym} -400 -1000 0 0 {name=p5 lab=code0}
C {devices/ipin.sym} -400 -960 0 0 {name=p6 lab=code1}
C {devices/ipin.sym} -400 -920 0 0 {name=p7 lab=code2}
C {devices/ipin.sym} -400 -880 0 0 {name=p8 lab=code3}
C {devices/ipin.sym} -400 -840 0 0 {name=p9 lab=code4}
C {devices/ipin.sym} -400 -800 0 0 {name=p10 lab=code5}
C {devices/ipin.sym} -400 -760 0 0 {name=p11 lab=code6}
C {devices/ipin.sym} -400 -720 0 0 {name=p12 lab=code7}
C {devices/ipin.sym} -400 -680 0 0 {name=p13 lab=half}
C {devices/opin.sym} -400 -640 0 0 {name=p14 lab=out_p}
C {devices/opin.sym} -400 -600 0 0 {name=p15 lab=out_n}
C {devices/ipin.sym} -400 -560 0 0 {name=p16 lab=nbias}
C {devices/iopin.sym} -400 -520 0 0 {name=p17 lab=vdd}
C {devices/iopin.sym} -400 -480 0 0 {name=p18 lab=vss}
T {INPUT COUPLING AND BAND LIMIT} 0 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 100 0 0 {name=Ccouple[3:0] model=cap_cmim w=16u l=16u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 70 0 0 {name=l1 lab=q_n,q_p,i_n,i_p}
C {devices/lab_pin.sym} 0 130 0 0 {name=l2 lab=gate_q_n,gate_q_p,gate_i_n,gate_i_p}
T {about 380 fF, in series with Cshunt the quad's 1.2 k load sees 190 fF, so the edges span the I-to-Q spacing} 50 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 100 0 0 {name=Cshunt[3:0] model=cap_cmim w=15u l=15u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 70 0 0 {name=l3 lab=gate_q_n,gate_q_p,gate_i_n,gate_i_p}
C {devices/lab_pin.sym} 400 130 0 0 {name=l4 lab=vss}
T {with the pairs' gates, halves the swing at the pair; the quad's load doubles in half mode and so does the time constant} 450 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 800 100 0 0 {name=Rbias[3:0] w=0.5u l=10u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 800 70 0 0 {name=l5 lab=gate_q_n,gate_q_p,gate_i_n,gate_i_p}
C {devices/lab_pin.sym} 800 130 0 0 {name=l6 lab=gate_bias}
T {about 30 k, 23 ns with the coupling caps} 850 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1200 100 0 0 {name=Rtop w=0.5u l=6.6u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 70 0 0 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 1200 130 0 0 {name=l8 lab=gate_bias}
T {gate bias 0.82 vdd, so the tails keep 0.35 V at slow} 1250 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1600 100 0 0 {name=Rbottom w=0.5u l=30.1u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1600 70 0 0 {name=l9 lab=gate_bias}
C {devices/lab_pin.sym} 1600 130 0 0 {name=l10 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2000 100 0 0 {name=Cbias model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 70 0 0 {name=l11 lab=gate_bias}
C {devices/lab_pin.sym} 2000 130 0 0 {name=l12 lab=vss}
T {POLARITY, SWAPPED ONLY ON A PAIR WITHOUT WEIGHT} 0 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=MIstraight[1:0] l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 0 {name=l13 lab=gate_i_n,gate_i_p}
C {devices/lab_pin.sym} -20 500 0 0 {name=l14 lab=negative_i}
C {devices/lab_pin.sym} 20 530 0 0 {name=l15 lab=swap_i_n,swap_i_p}
C {devices/lab_pin.sym} 20 500 0 0 {name=l16 lab=vdd}
T {PMOS alone, the gates sit at 0.82 vdd; 6 um against the 32 um pairs' gates} 50 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 500 0 0 {name=MIcross[1:0] l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 470 0 0 {name=l17 lab=gate_i_n,gate_i_p}
C {devices/lab_pin.sym} 380 500 0 0 {name=l18 lab=negative_i_b}
C {devices/lab_pin.sym} 420 530 0 0 {name=l19 lab=swap_i_p,swap_i_n}
C {devices/lab_pin.sym} 420 500 0 0 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 500 0 0 {name=MQstraight[1:0] l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 470 0 0 {name=l21 lab=gate_q_n,gate_q_p}
C {devices/lab_pin.sym} 780 500 0 0 {name=l22 lab=negative_q}
C {devices/lab_pin.sym} 820 530 0 0 {name=l23 lab=swap_q_n,swap_q_p}
C {devices/lab_pin.sym} 820 500 0 0 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 500 0 0 {name=MQcross[1:0] l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 470 0 0 {name=l25 lab=gate_q_n,gate_q_p}
C {devices/lab_pin.sym} 1180 500 0 0 {name=l26 lab=negative_q_b}
C {devices/lab_pin.sym} 1220 530 0 0 {name=l27 lab=swap_q_p,swap_q_n}
C {devices/lab_pin.sym} 1220 500 0 0 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 500 0 0 {name=MPcode7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 470 0 0 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 1580 500 0 0 {name=l30 lab=code7}
C {devices/lab_pin.sym} 1620 530 0 0 {name=l31 lab=negative_q_b}
C {devices/lab_pin.sym} 1620 500 0 0 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 500 0 0 {name=MNcode7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 470 0 0 {name=l33 lab=negative_q_b}
C {devices/lab_pin.sym} 1980 500 0 0 {name=l34 lab=code7}
C {devices/lab_pin.sym} 2020 530 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 2020 500 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MQbuffer l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 0 {name=l37 lab=negative_q}
C {devices/lab_pin.sym} -20 800 0 0 {name=l38 lab=negative_q_b}
C {devices/lab_pin.sym} 20 830 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 20 800 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 800 0 0 {name=MPQbuffer l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 770 0 0 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 380 800 0 0 {name=l42 lab=negative_q_b}
C {devices/lab_pin.sym} 420 830 0 0 {name=l43 lab=negative_q}
C {devices/lab_pin.sym} 420 800 0 0 {name=l44 lab=vdd}
T {Q negative in quadrants 2 and 3} 850 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 800 0 0 {name=MPcode6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 770 0 0 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 780 800 0 0 {name=l46 lab=code6}
C {devices/lab_pin.sym} 820 830 0 0 {name=l47 lab=code6_b}
C {devices/lab_pin.sym} 820 800 0 0 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 800 0 0 {name=MNcode6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 770 0 0 {name=l49 lab=code6_b}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l50 lab=code6}
C {devices/lab_pin.sym} 1220 830 0 0 {name=l51 lab=vss}
C {devices/lab_pin.sym} 1220 800 0 0 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 800 0 0 {name=MXIn0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 770 0 0 {name=l53 lab=negative_i}
C {devices/lab_pin.sym} 1580 800 0 0 {name=l54 lab=code6_b}
C {devices/lab_pin.sym} 1620 830 0 0 {name=l55 lab=code7}
C {devices/lab_pin.sym} 1620 800 0 0 {name=l56 lab=vss}
T {I negative when code7 xor code6} 1650 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 800 0 0 {name=MXIp0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 770 0 0 {name=l57 lab=code7}
C {devices/lab_pin.sym} 1980 800 0 0 {name=l58 lab=code6}
C {devices/lab_pin.sym} 2020 830 0 0 {name=l59 lab=negative_i}
C {devices/lab_pin.sym} 2020 800 0 0 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1100 0 0 {name=MXIn1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1070 0 0 {name=l61 lab=negative_i}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l62 lab=code6}
C {devices/lab_pin.sym} 20 1130 0 0 {name=l63 lab=negative_q_b}
C {devices/lab_pin.sym} 20 1100 0 0 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1100 0 0 {name=MXIp1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1070 0 0 {name=l65 lab=negative_q_b}
C {devices/lab_pin.sym} 380 1100 0 0 {name=l66 lab=code6_b}
C {devices/lab_pin.sym} 420 1130 0 0 {name=l67 lab=negative_i}
C {devices/lab_pin.sym} 420 1100 0 0 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1100 0 0 {name=MPnegative_i l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 1070 0 0 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 780 1100 0 0 {name=l70 lab=negative_i}
C {devices/lab_pin.sym} 820 1130 0 0 {name=l71 lab=negative_i_b}
C {devices/lab_pin.sym} 820 1100 0 0 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1100 0 0 {name=MNnegative_i l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1070 0 0 {name=l73 lab=negative_i_b}
C {devices/lab_pin.sym} 1180 1100 0 0 {name=l74 lab=negative_i}
C {devices/lab_pin.sym} 1220 1130 0 0 {name=l75 lab=vss}
C {devices/lab_pin.sym} 1220 1100 0 0 {name=l76 lab=vss}
T {WEIGHT FOLDED IN ODD QUADRANTS} 0 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1500 0 0 {name=MPcode[5:0] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1470 0 0 {name=l77 lab=vdd}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l78 lab=code5,code4,code3,code2,code1,code0}
C {devices/lab_pin.sym} 20 1530 0 0 {name=l79 lab=code_b[5:0]}
C {devices/lab_pin.sym} 20 1500 0 0 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1500 0 0 {name=MNcode[5:0] l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1470 0 0 {name=l81 lab=code_b[5:0]}
C {devices/lab_pin.sym} 380 1500 0 0 {name=l82 lab=code5,code4,code3,code2,code1,code0}
C {devices/lab_pin.sym} 420 1530 0 0 {name=l83 lab=vss}
C {devices/lab_pin.sym} 420 1500 0 0 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1500 0 0 {name=MFn0[5:0] l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 1470 0 0 {name=l85 lab=fold[5:0]}
C {devices/lab_pin.sym} 780 1500 0 0 {name=l86 lab=code6_b}
C {devices/lab_pin.sym} 820 1530 0 0 {name=l87 lab=code5,code4,code3,code2,code1,code0}
C {devices/lab_pin.sym} 820 1500 0 0 {name=l88 lab=vss}
T {fold = code xor code6, so the thermometer counts 63 - w in quadrants 1 and 3} 850 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1500 0 0 {name=MFp0[5:0] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1470 0 0 {name=l89 lab=code5,code4,code3,code2,code1,code0}
C {devices/lab_pin.sym} 1180 1500 0 0 {name=l90 lab=code6}
C {devices/lab_pin.sym} 1220 1530 0 0 {name=l91 lab=fold[5:0]}
C {devices/lab_pin.sym} 1220 1500 0 0 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1500 0 0 {name=MFn1[5:0] l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 1470 0 0 {name=l93 lab=fold[5:0]}
C {devices/lab_pin.sym} 1580 1500 0 0 {name=l94 lab=code6}
C {devices/lab_pin.sym} 1620 1530 0 0 {name=l95 lab=code_b[5:0]}
C {devices/lab_pin.sym} 1620 1500 0 0 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1500 0 0 {name=MFp1[5:0] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 1470 0 0 {name=l97 lab=code_b[5:0]}
C {devices/lab_pin.sym} 1980 1500 0 0 {name=l98 lab=code6_b}
C {devices/lab_pin.sym} 2020 1530 0 0 {name=l99 lab=fold[5:0]}
C {devices/lab_pin.sym} 2020 1500 0 0 {name=l100 lab=vdd}
T {ROW AND COLUMN THERMOMETERS, ROW FROM fold[5:3], COLUMN FROM fold[2:0]} 0 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1900 0 0 {name=MPfold[5:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1870 0 0 {name=l101 lab=vdd}
C {devices/lab_pin.sym} -20 1900 0 0 {name=l102 lab=fold[5:0]}
C {devices/lab_pin.sym} 20 1930 0 0 {name=l103 lab=fold_b[5:0]}
C {devices/lab_pin.sym} 20 1900 0 0 {name=l104 lab=vdd}
T {fold complements into the thermometer gates; each stack is as wide per device as it is deep} 50 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1900 0 0 {name=MNfold[5:0] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1870 0 0 {name=l105 lab=fold_b[5:0]}
C {devices/lab_pin.sym} 380 1900 0 0 {name=l106 lab=fold[5:0]}
C {devices/lab_pin.sym} 420 1930 0 0 {name=l107 lab=vss}
C {devices/lab_pin.sym} 420 1900 0 0 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1900 0 0 {name=MT0a[1:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 1870 0 0 {name=l109 lab=vdd}
C {devices/lab_pin.sym} 780 1900 0 0 {name=l110 lab=fold_b[5],fold_b[2]}
C {devices/lab_pin.sym} 820 1930 0 0 {name=l111 lab=row_decoded[0],column_decoded[0]}
C {devices/lab_pin.sym} 820 1900 0 0 {name=l112 lab=vdd}
T {T0 = x > 0, NAND3} 850 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1900 0 0 {name=MT0b[1:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1870 0 0 {name=l113 lab=vdd}
C {devices/lab_pin.sym} 1180 1900 0 0 {name=l114 lab=fold_b[4],fold_b[1]}
C {devices/lab_pin.sym} 1220 1930 0 0 {name=l115 lab=row_decoded[0],column_decoded[0]}
C {devices/lab_pin.sym} 1220 1900 0 0 {name=l116 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1900 0 0 {name=MT0c[1:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 1870 0 0 {name=l117 lab=vdd}
C {devices/lab_pin.sym} 1580 1900 0 0 {name=l118 lab=fold_b[3],fold_b[0]}
C {devices/lab_pin.sym} 1620 1930 0 0 {name=l119 lab=row_decoded[0],column_decoded[0]}
C {devices/lab_pin.sym} 1620 1900 0 0 {name=l120 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1900 0 0 {name=MT0d[1:0] l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 1870 0 0 {name=l121 lab=row_decoded[0],column_decoded[0]}
C {devices/lab_pin.sym} 1980 1900 0 0 {name=l122 lab=fold_b[5],fold_b[2]}
C {devices/lab_pin.sym} 2020 1930 0 0 {name=l123 lab=t0d[1:0]}
C {devices/lab_pin.sym} 2020 1900 0 0 {name=l124 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2200 0 0 {name=MT0e[1:0] l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2170 0 0 {name=l125 lab=t0d[1:0]}
C {devices/lab_pin.sym} -20 2200 0 0 {name=l126 lab=fold_b[4],fold_b[1]}
C {devices/lab_pin.sym} 20 2230 0 0 {name=l127 lab=t0e[1:0]}
C {devices/lab_pin.sym} 20 2200 0 0 {name=l128 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2200 0 0 {name=MT0f[1:0] l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 2170 0 0 {name=l129 lab=t0e[1:0]}
C {devices/lab_pin.sym} 380 2200 0 0 {name=l130 lab=fold_b[3],fold_b[0]}
C {devices/lab_pin.sym} 420 2230 0 0 {name=l131 lab=vss}
C {devices/lab_pin.sym} 420 2200 0 0 {name=l132 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2200 0 0 {name=MT1a[1:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 2170 0 0 {name=l133 lab=vdd}
C {devices/lab_pin.sym} 780 2200 0 0 {name=l134 lab=fold_b[5],fold_b[2]}
C {devices/lab_pin.sym} 820 2230 0 0 {name=l135 lab=row_decoded[1],column_decoded[1]}
C {devices/lab_pin.sym} 820 2200 0 0 {name=l136 lab=vdd}
T {T1 = x > 1, NAND2} 850 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2200 0 0 {name=MT1b[1:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 2170 0 0 {name=l137 lab=vdd}
C {devices/lab_pin.sym} 1180 2200 0 0 {name=l138 lab=fold_b[4],fold_b[1]}
C {devices/lab_pin.sym} 1220 2230 0 0 {name=l139 lab=row_decoded[1],column_decoded[1]}
C {devices/lab_pin.sym} 1220 2200 0 0 {name=l140 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2200 0 0 {name=MT1c[1:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 2170 0 0 {name=l141 lab=row_decoded[1],column_decoded[1]}
C {devices/lab_pin.sym} 1580 2200 0 0 {name=l142 lab=fold_b[5],fold_b[2]}
C {devices/lab_pin.sym} 1620 2230 0 0 {name=l143 lab=t1c[1:0]}
C {devices/lab_pin.sym} 1620 2200 0 0 {name=l144 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 2200 0 0 {name=MT1d[1:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 2170 0 0 {name=l145 lab=t1c[1:0]}
C {devices/lab_pin.sym} 1980 2200 0 0 {name=l146 lab=fold_b[4],fold_b[1]}
C {devices/lab_pin.sym} 2020 2230 0 0 {name=l147 lab=vss}
C {devices/lab_pin.sym} 2020 2200 0 0 {name=l148 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2500 0 0 {name=MT2a[1:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2470 0 0 {name=l149 lab=vdd}
C {devices/lab_pin.sym} -20 2500 0 0 {name=l150 lab=fold_b[5],fold_b[2]}
C {devices/lab_pin.sym} 20 2530 0 0 {name=l151 lab=row_decoded[2],column_decoded[2]}
C {devices/lab_pin.sym} 20 2500 0 0 {name=l152 lab=vdd}
T {T2 = x > 2, OAI21} 50 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2500 0 0 {name=MT2b[1:0] l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 2470 0 0 {name=l153 lab=t2b[1:0]}
C {devices/lab_pin.sym} 380 2500 0 0 {name=l154 lab=fold_b[4],fold_b[1]}
C {devices/lab_pin.sym} 420 2530 0 0 {name=l155 lab=row_decoded[2],column_decoded[2]}
C {devices/lab_pin.sym} 420 2500 0 0 {name=l156 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2500 0 0 {name=MT2c[1:0] l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 2470 0 0 {name=l157 lab=vdd}
C {devices/lab_pin.sym} 780 2500 0 0 {name=l158 lab=fold_b[3],fold_b[0]}
C {devices/lab_pin.sym} 820 2530 0 0 {name=l159 lab=t2b[1:0]}
C {devices/lab_pin.sym} 820 2500 0 0 {name=l160 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2500 0 0 {name=MT2d[1:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 2470 0 0 {name=l161 lab=row_decoded[2],column_decoded[2]}
C {devices/lab_pin.sym} 1180 2500 0 0 {name=l162 lab=fold_b[5],fold_b[2]}
C {devices/lab_pin.sym} 1220 2530 0 0 {name=l163 lab=t2d[1:0]}
C {devices/lab_pin.sym} 1220 2500 0 0 {name=l164 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2500 0 0 {name=MT2e[1:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 2470 0 0 {name=l165 lab=t2d[1:0]}
C {devices/lab_pin.sym} 1580 2500 0 0 {name=l166 lab=fold_b[4],fold_b[1]}
C {devices/lab_pin.sym} 1620 2530 0 0 {name=l167 lab=vss}
C {devices/lab_pin.sym} 1620 2500 0 0 {name=l168 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 2500 0 0 {name=MT2f[1:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 2470 0 0 {name=l169 lab=t2d[1:0]}
C {devices/lab_pin.sym} 1980 2500 0 0 {name=l170 lab=fold_b[3],fold_b[0]}
C {devices/lab_pin.sym} 2020 2530 0 0 {name=l171 lab=vss}
C {devices/lab_pin.sym} 2020 2500 0 0 {name=l172 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2800 0 0 {name=MT3a[1:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2770 0 0 {name=l173 lab=vdd}
C {devices/lab_pin.sym} -20 2800 0 0 {name=l174 lab=fold_b[5],fold_b[2]}
C {devices/lab_pin.sym} 20 2830 0 0 {name=l175 lab=row_decoded[3],column_decoded[3]}
C {devices/lab_pin.sym} 20 2800 0 0 {name=l176 lab=vdd}
T {T3 = x2} 50 2840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2800 0 0 {name=MT3b[1:0] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 2770 0 0 {name=l177 lab=row_decoded[3],column_decoded[3]}
C {devices/lab_pin.sym} 380 2800 0 0 {name=l178 lab=fold_b[5],fold_b[2]}
C {devices/lab_pin.sym} 420 2830 0 0 {name=l179 lab=vss}
C {devices/lab_pin.sym} 420 2800 0 0 {name=l180 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2800 0 0 {name=MT4a[1:0] l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 2770 0 0 {name=l181 lab=t4a[1:0]}
C {devices/lab_pin.sym} 780 2800 0 0 {name=l182 lab=fold_b[5],fold_b[2]}
C {devices/lab_pin.sym} 820 2830 0 0 {name=l183 lab=row_decoded[4],column_decoded[4]}
C {devices/lab_pin.sym} 820 2800 0 0 {name=l184 lab=vdd}
T {T4 = x > 4, AOI21} 850 2840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2800 0 0 {name=MT4b[1:0] l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 2770 0 0 {name=l185 lab=vdd}
C {devices/lab_pin.sym} 1180 2800 0 0 {name=l186 lab=fold_b[4],fold_b[1]}
C {devices/lab_pin.sym} 1220 2830 0 0 {name=l187 lab=t4a[1:0]}
C {devices/lab_pin.sym} 1220 2800 0 0 {name=l188 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 2800 0 0 {name=MT4c[1:0] l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 2770 0 0 {name=l189 lab=vdd}
C {devices/lab_pin.sym} 1580 2800 0 0 {name=l190 lab=fold_b[3],fold_b[0]}
C {devices/lab_pin.sym} 1620 2830 0 0 {name=l191 lab=t4a[1:0]}
C {devices/lab_pin.sym} 1620 2800 0 0 {name=l192 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 2800 0 0 {name=MT4d[1:0] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 2770 0 0 {name=l193 lab=row_decoded[4],column_decoded[4]}
C {devices/lab_pin.sym} 1980 2800 0 0 {name=l194 lab=fold_b[5],fold_b[2]}
C {devices/lab_pin.sym} 2020 2830 0 0 {name=l195 lab=vss}
C {devices/lab_pin.sym} 2020 2800 0 0 {name=l196 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3100 0 0 {name=MT4e[1:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 3070 0 0 {name=l197 lab=row_decoded[4],column_decoded[4]}
C {devices/lab_pin.sym} -20 3100 0 0 {name=l198 lab=fold_b[4],fold_b[1]}
C {devices/lab_pin.sym} 20 3130 0 0 {name=l199 lab=t4e[1:0]}
C {devices/lab_pin.sym} 20 3100 0 0 {name=l200 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 3100 0 0 {name=MT4f[1:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 3070 0 0 {name=l201 lab=t4e[1:0]}
C {devices/lab_pin.sym} 380 3100 0 0 {name=l202 lab=fold_b[3],fold_b[0]}
C {devices/lab_pin.sym} 420 3130 0 0 {name=l203 lab=vss}
C {devices/lab_pin.sym} 420 3100 0 0 {name=l204 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 3100 0 0 {name=MT5a[1:0] l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 3070 0 0 {name=l205 lab=t5a[1:0]}
C {devices/lab_pin.sym} 780 3100 0 0 {name=l206 lab=fold_b[5],fold_b[2]}
C {devices/lab_pin.sym} 820 3130 0 0 {name=l207 lab=row_decoded[5],column_decoded[5]}
C {devices/lab_pin.sym} 820 3100 0 0 {name=l208 lab=vdd}
T {T5 = x > 5, NOR2} 850 3140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 3100 0 0 {name=MT5b[1:0] l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 3070 0 0 {name=l209 lab=vdd}
C {devices/lab_pin.sym} 1180 3100 0 0 {name=l210 lab=fold_b[4],fold_b[1]}
C {devices/lab_pin.sym} 1220 3130 0 0 {name=l211 lab=t5a[1:0]}
C {devices/lab_pin.sym} 1220 3100 0 0 {name=l212 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 3100 0 0 {name=MT5c[1:0] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 3070 0 0 {name=l213 lab=row_decoded[5],column_decoded[5]}
C {devices/lab_pin.sym} 1580 3100 0 0 {name=l214 lab=fold_b[5],fold_b[2]}
C {devices/lab_pin.sym} 1620 3130 0 0 {name=l215 lab=vss}
C {devices/lab_pin.sym} 1620 3100 0 0 {name=l216 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 3100 0 0 {name=MT5d[1:0] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 3070 0 0 {name=l217 lab=row_decoded[5],column_decoded[5]}
C {devices/lab_pin.sym} 1980 3100 0 0 {name=l218 lab=fold_b[4],fold_b[1]}
C {devices/lab_pin.sym} 2020 3130 0 0 {name=l219 lab=vss}
C {devices/lab_pin.sym} 2020 3100 0 0 {name=l220 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3400 0 0 {name=MT6a[1:0] l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 3370 0 0 {name=l221 lab=t6a[1:0]}
C {devices/lab_pin.sym} -20 3400 0 0 {name=l222 lab=fold_b[5],fold_b[2]}
C {devices/lab_pin.sym} 20 3430 0 0 {name=l223 lab=row_decoded[6],column_decoded[6]}
C {devices/lab_pin.sym} 20 3400 0 0 {name=l224 lab=vdd}
T {T6 = x > 6, NOR3} 50 3440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 3400 0 0 {name=MT6b[1:0] l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 3370 0 0 {name=l225 lab=t6b[1:0]}
C {devices/lab_pin.sym} 380 3400 0 0 {name=l226 lab=fold_b[4],fold_b[1]}
C {devices/lab_pin.sym} 420 3430 0 0 {name=l227 lab=t6a[1:0]}
C {devices/lab_pin.sym} 420 3400 0 0 {name=l228 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 3400 0 0 {name=MT6c[1:0] l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 3370 0 0 {name=l229 lab=vdd}
C {devices/lab_pin.sym} 780 3400 0 0 {name=l230 lab=fold_b[3],fold_b[0]}
C {devices/lab_pin.sym} 820 3430 0 0 {name=l231 lab=t6b[1:0]}
C {devices/lab_pin.sym} 820 3400 0 0 {name=l232 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 3400 0 0 {name=MT6d[1:0] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 3370 0 0 {name=l233 lab=row_decoded[6],column_decoded[6]}
C {devices/lab_pin.sym} 1180 3400 0 0 {name=l234 lab=fold_b[5],fold_b[2]}
C {devices/lab_pin.sym} 1220 3430 0 0 {name=l235 lab=vss}
C {devices/lab_pin.sym} 1220 3400 0 0 {name=l236 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 3400 0 0 {name=MT6e[1:0] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 3370 0 0 {name=l237 lab=row_decoded[6],column_decoded[6]}
C {devices/lab_pin.sym} 1580 3400 0 0 {name=l238 lab=fold_b[4],fold_b[1]}
C {devices/lab_pin.sym} 1620 3430 0 0 {name=l239 lab=vss}
C {devices/lab_pin.sym} 1620 3400 0 0 {name=l240 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 3400 0 0 {name=MT6f[1:0] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 3370 0 0 {name=l241 lab=row_decoded[6],column_decoded[6]}
C {devices/lab_pin.sym} 1980 3400 0 0 {name=l242 lab=fold_b[3],fold_b[0]}
C {devices/lab_pin.sym} 2020 3430 0 0 {name=l243 lab=vss}
C {devices/lab_pin.sym} 2020 3400 0 0 {name=l244 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3700 0 0 {name=MTbuffer_p[13:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 3670 0 0 {name=l245 lab=vdd}
C {devices/lab_pin.sym} -20 3700 0 0 {name=l246 lab=row_decoded[6:0],column_decoded[6:0]}
C {devices/lab_pin.sym} 20 3730 0 0 {name=l247 lab=row_b[6:0],column_b[6:0]}
C {devices/lab_pin.sym} 20 3700 0 0 {name=l248 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 3700 0 0 {name=MTbuffer_n[13:0] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 3670 0 0 {name=l249 lab=row_b[6:0],column_b[6:0]}
C {devices/lab_pin.sym} 380 3700 0 0 {name=l250 lab=row_decoded[6:0],column_decoded[6:0]}
C {devices/lab_pin.sym} 420 3730 0 0 {name=l251 lab=vss}
C {devices/lab_pin.sym} 420 3700 0 0 {name=l252 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 3700 0 0 {name=MTrow_p[6:0] l=0.13u w=3.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 3670 0 0 {name=l253 lab=vdd}
C {devices/lab_pin.sym} 780 3700 0 0 {name=l254 lab=row_b[6:0]}
C {devices/lab_pin.sym} 820 3730 0 0 {name=l255 lab=row[6:0]}
C {devices/lab_pin.sym} 820 3700 0 0 {name=l256 lab=vdd}
T {a row line drives 16 unit gates, a column line 8, so rows get 1.8 times the drive and the carry's row and column edges land together} 850 3740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 3700 0 0 {name=MTrow_n[6:0] l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 3670 0 0 {name=l257 lab=row[6:0]}
C {devices/lab_pin.sym} 1180 3700 0 0 {name=l258 lab=row_b[6:0]}
C {devices/lab_pin.sym} 1220 3730 0 0 {name=l259 lab=vss}
C {devices/lab_pin.sym} 1220 3700 0 0 {name=l260 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 3700 0 0 {name=MTcolumn_p[6:0] l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 3670 0 0 {name=l261 lab=vdd}
C {devices/lab_pin.sym} 1580 3700 0 0 {name=l262 lab=column_b[6:0]}
C {devices/lab_pin.sym} 1620 3730 0 0 {name=l263 lab=column[6:0]}
C {devices/lab_pin.sym} 1620 3700 0 0 {name=l264 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 3700 0 0 {name=MTcolumn_n[6:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 3670 0 0 {name=l265 lab=column[6:0]}
C {devices/lab_pin.sym} 1980 3700 0 0 {name=l266 lab=column_b[6:0]}
C {devices/lab_pin.sym} 2020 3730 0 0 {name=l267 lab=vss}
C {devices/lab_pin.sym} 2020 3700 0 0 {name=l268 lab=vss}
T {STEERING: UNIT (r, s) ON Q WHEN fold[5:3] > r, OR fold[5:3] = r AND fold[2:0] > s} 0 4040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4100 0 0 {name=Munit[62:0] l=1.2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 4070 0 0 {name=l269 lab=unit[62:0]}
C {devices/lab_pin.sym} -20 4100 0 0 {name=l270 lab=tail_gate}
C {devices/lab_pin.sym} 20 4130 0 0 {name=l271 lab=vss}
C {devices/lab_pin.sym} 20 4100 0 0 {name=l272 lab=vss}
T {63 thermometer units of 7.6 uA; 0.6 um2 keeps the current mismatch near 4 %} 50 4140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 4100 0 0 {name=MGrow_p[62:0] l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 4070 0 0 {name=l273 lab=gate_p[62:0]}
C {devices/lab_pin.sym} 380 4100 0 0 {name=l274 lab=vss,vss,vss,vss,vss,vss,vss,row[6],row[6],row[6],row[6],row[6],row[6],row[6],row[6],row[5],row[5],row[5],row[5],row[5],row[5],row[5],row[5],row[4],row[4],row[4],row[4],row[4],row[4],row[4],row[4],row[3],row[3],row[3],row[3],row[3],row[3],row[3],row[3],row[2],row[2],row[2],row[2],row[2],row[2],row[2],row[2],row[1],row[1],row[1],row[1],row[1],row[1],row[1],row[1],row[0],row[0],row[0],row[0],row[0],row[0],row[0],row[0]}
C {devices/lab_pin.sym} 420 4130 0 0 {name=l275 lab=steer_b[62:0]}
C {devices/lab_pin.sym} 420 4100 0 0 {name=l276 lab=vdd}
T {a gate per unit, so every code step, a row carry too, moves the switches of one unit only; row switches shared by eight units dumped their channel charge into the tails at each carry} 450 4140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 4100 0 0 {name=MGge_p[62:0] l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 4070 0 0 {name=l277 lab=vdd}
C {devices/lab_pin.sym} 780 4100 0 0 {name=l278 lab=row[6],row[6],row[6],row[6],row[6],row[6],row[6],row[5],row[5],row[5],row[5],row[5],row[5],row[5],row[5],row[4],row[4],row[4],row[4],row[4],row[4],row[4],row[4],row[3],row[3],row[3],row[3],row[3],row[3],row[3],row[3],row[2],row[2],row[2],row[2],row[2],row[2],row[2],row[2],row[1],row[1],row[1],row[1],row[1],row[1],row[1],row[1],row[0],row[0],row[0],row[0],row[0],row[0],row[0],row[0],vdd,vdd,vdd,vdd,vdd,vdd,vdd,vdd}
C {devices/lab_pin.sym} 820 4130 0 0 {name=l279 lab=gate_p[62:0]}
C {devices/lab_pin.sym} 820 4100 0 0 {name=l280 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 4100 0 0 {name=MGcolumn_p[62:0] l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 4070 0 0 {name=l281 lab=vdd}
C {devices/lab_pin.sym} 1180 4100 0 0 {name=l282 lab=column[6],column[5],column[4],column[3],column[2],column[1],column[0],vss,column[6],column[5],column[4],column[3],column[2],column[1],column[0],vss,column[6],column[5],column[4],column[3],column[2],column[1],column[0],vss,column[6],column[5],column[4],column[3],column[2],column[1],column[0],vss,column[6],column[5],column[4],column[3],column[2],column[1],column[0],vss,column[6],column[5],column[4],column[3],column[2],column[1],column[0],vss,column[6],column[5],column[4],column[3],column[2],column[1],column[0],vss,column[6],column[5],column[4],column[3],column[2],column[1],column[0]}
C {devices/lab_pin.sym} 1220 4130 0 0 {name=l283 lab=gate_p[62:0]}
C {devices/lab_pin.sym} 1220 4100 0 0 {name=l284 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 4100 0 0 {name=MGrow_n[62:0] l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 4070 0 0 {name=l285 lab=steer_b[62:0]}
C {devices/lab_pin.sym} 1580 4100 0 0 {name=l286 lab=vss,vss,vss,vss,vss,vss,vss,row[6],row[6],row[6],row[6],row[6],row[6],row[6],row[6],row[5],row[5],row[5],row[5],row[5],row[5],row[5],row[5],row[4],row[4],row[4],row[4],row[4],row[4],row[4],row[4],row[3],row[3],row[3],row[3],row[3],row[3],row[3],row[3],row[2],row[2],row[2],row[2],row[2],row[2],row[2],row[2],row[1],row[1],row[1],row[1],row[1],row[1],row[1],row[1],row[0],row[0],row[0],row[0],row[0],row[0],row[0],row[0]}
C {devices/lab_pin.sym} 1620 4130 0 0 {name=l287 lab=vss}
C {devices/lab_pin.sym} 1620 4100 0 0 {name=l288 lab=vss}
T {AOI21; row lines in the place of a missing row or column tie to a rail} 1650 4140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 4100 0 0 {name=MGge_n[62:0] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 4070 0 0 {name=l289 lab=steer_b[62:0]}
C {devices/lab_pin.sym} 1980 4100 0 0 {name=l290 lab=row[6],row[6],row[6],row[6],row[6],row[6],row[6],row[5],row[5],row[5],row[5],row[5],row[5],row[5],row[5],row[4],row[4],row[4],row[4],row[4],row[4],row[4],row[4],row[3],row[3],row[3],row[3],row[3],row[3],row[3],row[3],row[2],row[2],row[2],row[2],row[2],row[2],row[2],row[2],row[1],row[1],row[1],row[1],row[1],row[1],row[1],row[1],row[0],row[0],row[0],row[0],row[0],row[0],row[0],row[0],vdd,vdd,vdd,vdd,vdd,vdd,vdd,vdd}
C {devices/lab_pin.sym} 2020 4130 0 0 {name=l291 lab=gate_n[62:0]}
C {devices/lab_pin.sym} 2020 4100 0 0 {name=l292 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4400 0 0 {name=MGcolumn_n[62:0] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 4370 0 0 {name=l293 lab=gate_n[62:0]}
C {devices/lab_pin.sym} -20 4400 0 0 {name=l294 lab=column[6],column[5],column[4],column[3],column[2],column[1],column[0],vss,column[6],column[5],column[4],column[3],column[2],column[1],column[0],vss,column[6],column[5],column[4],column[3],column[2],column[1],column[0],vss,column[6],column[5],column[4],column[3],column[2],column[1],column[0],vss,column[6],column[5],column[4],column[3],column[2],column[1],column[0],vss,column[6],column[5],column[4],column[3],column[2],column[1],column[0],vss,column[6],column[5],column[4],column[3],column[2],column[1],column[0],vss,column[6],column[5],column[4],column[3],column[2],column[1],column[0]}
C {devices/lab_pin.sym} 20 4430 0 0 {name=l295 lab=vss}
C {devices/lab_pin.sym} 20 4400 0 0 {name=l296 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 4400 0 0 {name=MGinv_p[62:0] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 4370 0 0 {name=l297 lab=vdd}
C {devices/lab_pin.sym} 380 4400 0 0 {name=l298 lab=steer_b[62:0]}
C {devices/lab_pin.sym} 420 4430 0 0 {name=l299 lab=steer[62:0]}
C {devices/lab_pin.sym} 420 4400 0 0 {name=l300 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 4400 0 0 {name=MGinv_n[62:0] l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 4370 0 0 {name=l301 lab=steer[62:0]}
C {devices/lab_pin.sym} 780 4400 0 0 {name=l302 lab=steer_b[62:0]}
C {devices/lab_pin.sym} 820 4430 0 0 {name=l303 lab=vss}
C {devices/lab_pin.sym} 820 4400 0 0 {name=l304 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 4400 0 0 {name=Msteer_q[62:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 4370 0 0 {name=l305 lab=tail_q}
C {devices/lab_pin.sym} 1180 4400 0 0 {name=l306 lab=steer[62:0]}
C {devices/lab_pin.sym} 1220 4430 0 0 {name=l307 lab=unit[62:0]}
C {devices/lab_pin.sym} 1220 4400 0 0 {name=l308 lab=vss}
T {1 um, 10 mV at a unit's current; the only switch between unit and pair, so the headroom gains the 25 mV of the old row switch} 1250 4440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 4400 0 0 {name=Msteer_i[62:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 4370 0 0 {name=l309 lab=tail_i}
C {devices/lab_pin.sym} 1580 4400 0 0 {name=l310 lab=steer_b[62:0]}
C {devices/lab_pin.sym} 1620 4430 0 0 {name=l311 lab=unit[62:0]}
C {devices/lab_pin.sym} 1620 4400 0 0 {name=l312 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 4400 0 0 {name=Mzero l=1.2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 4370 0 0 {name=l313 lab=unit_zero}
C {devices/lab_pin.sym} 1980 4400 0 0 {name=l314 lab=tail_gate}
C {devices/lab_pin.sym} 2020 4430 0 0 {name=l315 lab=vss}
C {devices/lab_pin.sym} 2020 4400 0 0 {name=l316 lab=vss}
T {64th unit, on Q in quadrants 1 and 3, so c = fold + code6; a whole unit, as the boundary step is one unit of weight once the dummy tails are loaded} 2050 4440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4700 0 0 {name=Mzero_q l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 4670 0 0 {name=l317 lab=tail_q}
C {devices/lab_pin.sym} -20 4700 0 0 {name=l318 lab=code6}
C {devices/lab_pin.sym} 20 4730 0 0 {name=l319 lab=unit_zero}
C {devices/lab_pin.sym} 20 4700 0 0 {name=l320 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 4700 0 0 {name=Mzero_i l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 4670 0 0 {name=l321 lab=tail_i}
C {devices/lab_pin.sym} 380 4700 0 0 {name=l322 lab=code6_b}
C {devices/lab_pin.sym} 420 4730 0 0 {name=l323 lab=unit_zero}
C {devices/lab_pin.sym} 420 4700 0 0 {name=l324 lab=vss}
T {MIXING PAIRS AND SUM LOAD} 0 5040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 5100 0 0 {name=MI[1:0] l=0.13u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 5070 0 0 {name=l325 lab=sum_p,sum_n}
C {devices/lab_pin.sym} -20 5100 0 0 {name=l326 lab=swap_i_n,swap_i_p}
C {devices/lab_pin.sym} 20 5130 0 0 {name=l327 lab=tail_i}
C {devices/lab_pin.sym} 20 5100 0 0 {name=l328 lab=vss}
T {32 um, in moderate inversion, so a pair's gain follows its tail current and the curve keeps its shape at slow, where 8 um pairs bent it towards each axis} 50 5140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 5100 0 0 {name=MQ[1:0] l=0.13u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 5070 0 0 {name=l329 lab=sum_p,sum_n}
C {devices/lab_pin.sym} 380 5100 0 0 {name=l330 lab=swap_q_n,swap_q_p}
C {devices/lab_pin.sym} 420 5130 0 0 {name=l331 lab=tail_q}
C {devices/lab_pin.sym} 420 5100 0 0 {name=l332 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 5100 0 0 {name=MIdummy[1:0] l=0.13u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 5070 0 0 {name=l333 lab=sum_n,sum_p}
C {devices/lab_pin.sym} 780 5100 0 0 {name=l334 lab=swap_i_n,swap_i_p}
C {devices/lab_pin.sym} 820 5130 0 0 {name=l335 lab=dummy_i}
C {devices/lab_pin.sym} 820 5100 0 0 {name=l336 lab=vss}
T {crossed copy at the keep-alive current, cancels it at zero weight} 850 5140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 5100 0 0 {name=MQdummy[1:0] l=0.13u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 5070 0 0 {name=l337 lab=sum_n,sum_p}
C {devices/lab_pin.sym} 1180 5100 0 0 {name=l338 lab=swap_q_n,swap_q_p}
C {devices/lab_pin.sym} 1220 5130 0 0 {name=l339 lab=dummy_q}
C {devices/lab_pin.sym} 1220 5100 0 0 {name=l340 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 5100 0 0 {name=Mkeep[3:0] l=1.2u w=0.5u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 5070 0 0 {name=l341 lab=dummy_q,dummy_i,tail_q,tail_i}
C {devices/lab_pin.sym} 1580 5100 0 0 {name=l342 lab=tail_gate}
C {devices/lab_pin.sym} 1620 5130 0 0 {name=l343 lab=vss}
C {devices/lab_pin.sym} 1620 5100 0 0 {name=l344 lab=vss}
T {two units on each tail and its copy, so a pair without weight never floats up to its gates} 1650 5140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 5100 0 0 {name=Mdummy_load[1:0] l=0.13u w=1u ng=1 m=64 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 5070 0 0 {name=l345 lab=dummy_q,dummy_i}
C {devices/lab_pin.sym} 1980 5100 0 0 {name=l346 lab=vss}
C {devices/lab_pin.sym} 2020 5130 0 0 {name=l347 lab=vss}
C {devices/lab_pin.sym} 2020 5100 0 0 {name=l348 lab=vss}
T {64 off switches, as many as on each tail, so a pair and its crossed copy see the same tail at 1 GHz and the polarity swap at zero weight moves no edge} 2050 5140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 5400 0 0 {name=Rsum[1:0] w=1u l=8.96u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 5370 0 0 {name=l349 lab=vdd}
C {devices/lab_pin.sym} 0 5430 0 0 {name=l350 lab=sum_p,sum_n}
T {2.4 k, the load in half mode} 50 5440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 5400 0 0 {name=Msum_full[1:0] l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 5370 0 0 {name=l351 lab=vdd}
C {devices/lab_pin.sym} 380 5400 0 0 {name=l352 lab=half}
C {devices/lab_pin.sym} 420 5430 0 0 {name=l353 lab=sum_full_p,sum_full_n}
C {devices/lab_pin.sym} 420 5400 0 0 {name=l354 lab=vdd}
T {load switch at the supply end} 450 5440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 5400 0 0 {name=Rsum_full[1:0] w=1u l=8.96u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 800 5370 0 0 {name=l355 lab=sum_full_p,sum_full_n}
C {devices/lab_pin.sym} 800 5430 0 0 {name=l356 lab=sum_p,sum_n}
T {in parallel in full mode, 1.2 k under 0.5 mA of units} 850 5440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 5400 0 0 {name=Csum[1:0] model=cap_cmim w=11u l=11u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 5370 0 0 {name=l357 lab=sum_p,sum_n}
C {devices/lab_pin.sym} 1200 5430 0 0 {name=l358 lab=vss}
T {second pole, rounds the weighted sum; 11 um, as the pairs' drains add the rest; its time constant doubles with the load in half mode} 1250 5440 0 0 0.2 0.2 {}
T {LIMITER, TWO STAGES} 0 5740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 5800 0 0 {name=ML[1:0] l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 5770 0 0 {name=l359 lab=limit_n,limit_p}
C {devices/lab_pin.sym} -20 5800 0 0 {name=l360 lab=sum_p,sum_n}
C {devices/lab_pin.sym} 20 5830 0 0 {name=l361 lab=tail_limit}
C {devices/lab_pin.sym} 20 5800 0 0 {name=l362 lab=vss}
T {0.3 mA, gain of about 3 on the rounded sum} 50 5840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 5800 0 0 {name=MLtail l=1.2u w=0.5u ng=1 m=40 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 5770 0 0 {name=l363 lab=tail_limit}
C {devices/lab_pin.sym} 380 5800 0 0 {name=l364 lab=tail_gate}
C {devices/lab_pin.sym} 420 5830 0 0 {name=l365 lab=vss}
C {devices/lab_pin.sym} 420 5800 0 0 {name=l366 lab=vss}
T {unit devices, so half mode halves it too} 450 5840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 5800 0 0 {name=RL[1:0] w=1u l=14.9u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 800 5770 0 0 {name=l367 lab=vdd}
C {devices/lab_pin.sym} 800 5830 0 0 {name=l368 lab=limit_p,limit_n}
T {4 k, the load in half mode} 850 5840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 5800 0 0 {name=MLfull[1:0] l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 5770 0 0 {name=l369 lab=vdd}
C {devices/lab_pin.sym} 1180 5800 0 0 {name=l370 lab=half}
C {devices/lab_pin.sym} 1220 5830 0 0 {name=l371 lab=limit_full_p,limit_full_n}
C {devices/lab_pin.sym} 1220 5800 0 0 {name=l372 lab=vdd}
C {sg13g2_pr/rppd.sym} 1600 5800 0 0 {name=RLfull[1:0] w=1u l=14.9u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1600 5770 0 0 {name=l373 lab=limit_full_p,limit_full_n}
C {devices/lab_pin.sym} 1600 5830 0 0 {name=l374 lab=limit_p,limit_n}
T {in parallel in full mode, 0.6 V swing in both} 1650 5840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 5800 0 0 {name=MO[1:0] l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 5770 0 0 {name=l375 lab=out_n,out_p}
C {devices/lab_pin.sym} 1980 5800 0 0 {name=l376 lab=limit_p,limit_n}
C {devices/lab_pin.sym} 2020 5830 0 0 {name=l377 lab=tail_out}
C {devices/lab_pin.sym} 2020 5800 0 0 {name=l378 lab=vss}
T {second stage squares the edges for cml_dcc} 2050 5840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 6100 0 0 {name=MOtail l=1.2u w=0.5u ng=1 m=40 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 6070 0 0 {name=l379 lab=tail_out}
C {devices/lab_pin.sym} -20 6100 0 0 {name=l380 lab=tail_gate}
C {devices/lab_pin.sym} 20 6130 0 0 {name=l381 lab=vss}
C {devices/lab_pin.sym} 20 6100 0 0 {name=l382 lab=vss}
C {sg13g2_pr/rppd.sym} 400 6100 0 0 {name=RO[1:0] w=1u l=14.9u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 6070 0 0 {name=l383 lab=vdd}
C {devices/lab_pin.sym} 400 6130 0 0 {name=l384 lab=out_p,out_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 6100 0 0 {name=MOfull[1:0] l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 6070 0 0 {name=l385 lab=vdd}
C {devices/lab_pin.sym} 780 6100 0 0 {name=l386 lab=half}
C {devices/lab_pin.sym} 820 6130 0 0 {name=l387 lab=out_full_p,out_full_n}
C {devices/lab_pin.sym} 820 6100 0 0 {name=l388 lab=vdd}
C {sg13g2_pr/rppd.sym} 1200 6100 0 0 {name=ROfull[1:0] w=1u l=14.9u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 6070 0 0 {name=l389 lab=out_full_p,out_full_n}
C {devices/lab_pin.sym} 1200 6130 0 0 {name=l390 lab=out_p,out_n}
T {TAIL GATE: NBIAS IN FULL MODE, A HALF-CURRENT DIODE IN HALF MODE} 0 6440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 6500 0 0 {name=MPhalf l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 6470 0 0 {name=l391 lab=vdd}
C {devices/lab_pin.sym} -20 6500 0 0 {name=l392 lab=half}
C {devices/lab_pin.sym} 20 6530 0 0 {name=l393 lab=half_b}
C {devices/lab_pin.sym} 20 6500 0 0 {name=l394 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 6500 0 0 {name=MNhalf l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 6470 0 0 {name=l395 lab=half_b}
C {devices/lab_pin.sym} 380 6500 0 0 {name=l396 lab=half}
C {devices/lab_pin.sym} 420 6530 0 0 {name=l397 lab=vss}
C {devices/lab_pin.sym} 420 6500 0 0 {name=l398 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 6500 0 0 {name=MTfull l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 6470 0 0 {name=l399 lab=nbias}
C {devices/lab_pin.sym} 780 6500 0 0 {name=l400 lab=half_b}
C {devices/lab_pin.sym} 820 6530 0 0 {name=l401 lab=bias_in}
C {devices/lab_pin.sym} 820 6500 0 0 {name=l402 lab=vss}
C {sg13g2_pr/rhigh.sym} 1200 6500 0 0 {name=Rtail w=0.5u l=10u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 6470 0 0 {name=l403 lab=bias_in}
C {devices/lab_pin.sym} 1200 6530 0 0 {name=l404 lab=tail_gate}
T {30 k and Ctail keep the code steps' kicks off nbias, which also biases cml_buf, cml_quad and cml_dcc} 1250 6540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 6500 0 0 {name=Ctail model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 6470 0 0 {name=l405 lab=tail_gate}
C {devices/lab_pin.sym} 1600 6530 0 0 {name=l406 lab=vss}
T {1.3 pF, 40 ns} 1650 6540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 6500 0 0 {name=MRref l=1.2u w=0.5u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 6470 0 0 {name=l407 lab=ref_n}
C {devices/lab_pin.sym} 1980 6500 0 0 {name=l408 lab=nbias}
C {devices/lab_pin.sym} 2020 6530 0 0 {name=l409 lab=vss}
C {devices/lab_pin.sym} 2020 6500 0 0 {name=l410 lab=vss}
T {8 units copied from nbias} 2050 6540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 6800 0 0 {name=MRenable l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 6770 0 0 {name=l411 lab=ref_p}
C {devices/lab_pin.sym} -20 6800 0 0 {name=l412 lab=half}
C {devices/lab_pin.sym} 20 6830 0 0 {name=l413 lab=ref_n}
C {devices/lab_pin.sym} 20 6800 0 0 {name=l414 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 6800 0 0 {name=MRdiode l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 6770 0 0 {name=l415 lab=vdd}
C {devices/lab_pin.sym} 380 6800 0 0 {name=l416 lab=ref_p}
C {devices/lab_pin.sym} 420 6830 0 0 {name=l417 lab=ref_p}
C {devices/lab_pin.sym} 420 6800 0 0 {name=l418 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 6800 0 0 {name=MRmirror l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 6770 0 0 {name=l419 lab=vdd}
C {devices/lab_pin.sym} 780 6800 0 0 {name=l420 lab=ref_p}
C {devices/lab_pin.sym} 820 6830 0 0 {name=l421 lab=tail_gate}
C {devices/lab_pin.sym} 820 6800 0 0 {name=l422 lab=vdd}
T {1:1, 1 um long to hold the ratio} 850 6840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 6800 0 0 {name=MDdiode l=1.2u w=0.5u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 6770 0 0 {name=l423 lab=diode_n}
C {devices/lab_pin.sym} 1180 6800 0 0 {name=l424 lab=tail_gate}
C {devices/lab_pin.sym} 1220 6830 0 0 {name=l425 lab=vss}
C {devices/lab_pin.sym} 1220 6800 0 0 {name=l426 lab=vss}
T {16 units carry 8, half a unit each} 1250 6840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 6800 0 0 {name=MDswitch l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 6770 0 0 {name=l427 lab=tail_gate}
C {devices/lab_pin.sym} 1580 6800 0 0 {name=l428 lab=half}
C {devices/lab_pin.sym} 1620 6830 0 0 {name=l429 lab=diode_n}
C {devices/lab_pin.sym} 1620 6800 0 0 {name=l430 lab=vss}
