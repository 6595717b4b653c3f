v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=a}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=b}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=chop}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=clk}
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=q}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=vss}
T {LOW-PASS FILTERS} -400 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 0 0 0 {name=R1 w=0.5u l=100u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=a}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=filter_a}
T {296 kohm and 1 pF, tau 300 ns} 40 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 150 0 0 {name=C1 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 120 0 0 {name=l3 lab=filter_a}
C {devices/lab_pin.sym} 0 180 0 0 {name=l4 lab=vss}
C {sg13g2_pr/rhigh.sym} 300 0 0 0 {name=R2 w=0.5u l=100u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l5 lab=b}
C {devices/lab_pin.sym} 300 30 0 0 {name=l6 lab=filter_b}
C {sg13g2_pr/cap_cmim.sym} 300 150 0 0 {name=C2 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 120 0 0 {name=l7 lab=filter_b}
C {devices/lab_pin.sym} 300 180 0 0 {name=l8 lab=vss}
T {CHOPPER} -400 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 20 430 0 0 {name=l10 lab=chop_b}
C {devices/lab_pin.sym} -20 400 0 0 {name=l11 lab=chop}
C {devices/lab_pin.sym} 20 400 0 0 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 490 0 0 {name=l13 lab=chop_b}
C {devices/lab_pin.sym} 20 550 0 0 {name=l14 lab=vss}
C {devices/lab_pin.sym} -20 520 0 0 {name=l15 lab=chop}
C {devices/lab_pin.sym} 20 520 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 400 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 370 0 0 {name=l17 lab=filter_a}
C {devices/lab_pin.sym} 320 430 0 0 {name=l18 lab=sense_p}
C {devices/lab_pin.sym} 280 400 0 0 {name=l19 lab=chop_b}
C {devices/lab_pin.sym} 320 400 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 400 0 0 {name=M4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 370 0 0 {name=l21 lab=sense_p}
C {devices/lab_pin.sym} 520 430 0 0 {name=l22 lab=filter_a}
C {devices/lab_pin.sym} 480 400 0 0 {name=l23 lab=chop}
C {devices/lab_pin.sym} 520 400 0 0 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 520 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 490 0 0 {name=l25 lab=filter_b}
C {devices/lab_pin.sym} 320 550 0 0 {name=l26 lab=sense_n}
C {devices/lab_pin.sym} 280 520 0 0 {name=l27 lab=chop_b}
C {devices/lab_pin.sym} 320 520 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 520 0 0 {name=M6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 490 0 0 {name=l29 lab=sense_n}
C {devices/lab_pin.sym} 520 550 0 0 {name=l30 lab=filter_b}
C {devices/lab_pin.sym} 480 520 0 0 {name=l31 lab=chop}
C {devices/lab_pin.sym} 520 520 0 0 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 400 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 370 0 0 {name=l33 lab=filter_b}
C {devices/lab_pin.sym} 720 430 0 0 {name=l34 lab=sense_p}
C {devices/lab_pin.sym} 680 400 0 0 {name=l35 lab=chop}
C {devices/lab_pin.sym} 720 400 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 400 0 0 {name=M8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 370 0 0 {name=l37 lab=sense_p}
C {devices/lab_pin.sym} 920 430 0 0 {name=l38 lab=filter_b}
C {devices/lab_pin.sym} 880 400 0 0 {name=l39 lab=chop_b}
C {devices/lab_pin.sym} 920 400 0 0 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 520 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 490 0 0 {name=l41 lab=filter_a}
C {devices/lab_pin.sym} 720 550 0 0 {name=l42 lab=sense_n}
C {devices/lab_pin.sym} 680 520 0 0 {name=l43 lab=chop}
C {devices/lab_pin.sym} 720 520 0 0 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 520 0 0 {name=M10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 490 0 0 {name=l45 lab=sense_n}
C {devices/lab_pin.sym} 920 550 0 0 {name=l46 lab=filter_a}
C {devices/lab_pin.sym} 880 520 0 0 {name=l47 lab=chop_b}
C {devices/lab_pin.sym} 920 520 0 0 {name=l48 lab=vdd}
T {the four switches see the same nodes in both states, so their charge cancels in the mean} 940 470 0 0 0.2 0.2 {}
T {COMPARATOR} -400 650 0 0 0.2 0.2 {}
C {strongarm.sym} 300 800 0 0 {name=x1}
C {devices/lab_pin.sym} 220 760 0 0 {name=l49 lab=sense_p}
C {devices/lab_pin.sym} 220 780 0 0 {name=l50 lab=sense_n}
C {devices/lab_pin.sym} 220 820 0 0 {name=l51 lab=clk}
C {devices/lab_pin.sym} 380 780 0 0 {name=l52 lab=q}
C {devices/lab_pin.sym} 380 820 0 0 {name=l53 lab=q_b}
C {devices/lab_pin.sym} 300 720 0 0 {name=l54 lab=vdd}
C {devices/lab_pin.sym} 300 880 0 0 {name=l55 lab=vss}
