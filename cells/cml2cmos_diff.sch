v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 40 0 0 {name=p1 lab=in_p}
C {devices/ipin.sym} -400 80 0 0 {name=p2 lab=in_n}
C {devices/opin.sym} -400 120 0 0 {name=p3 lab=out}
C {devices/opin.sym} -400 160 0 0 {name=p4 lab=out_b}
C {devices/iopin.sym} -400 200 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -400 240 0 0 {name=p6 lab=vss}
T {INPUT AMPLIFIERS} 0 0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l1 lab=amp_tail}
C {devices/lab_pin.sym} 380 0 0 0 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 420 30 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 420 0 0 0 {name=l4 lab=vss}
T {gate on vdd, about 0.26 mA at 0.9 V input common mode} 450 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l5 lab=amp_mirror}
C {devices/lab_pin.sym} 780 0 0 0 {name=l6 lab=in_p}
C {devices/lab_pin.sym} 820 30 0 0 {name=l7 lab=amp_tail}
C {devices/lab_pin.sym} 820 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l9 lab=amp}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l10 lab=in_n}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l11 lab=amp_tail}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=M4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l14 lab=amp_mirror}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l15 lab=amp_mirror}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=M5 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l18 lab=amp_mirror}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l19 lab=amp}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M11 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l21 lab=amp_b_tail}
C {devices/lab_pin.sym} -20 300 0 0 {name=l22 lab=vdd}
C {devices/lab_pin.sym} 20 330 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 20 300 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=M12 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 270 0 0 {name=l25 lab=amp_b_mirror}
C {devices/lab_pin.sym} 380 300 0 0 {name=l26 lab=in_n}
C {devices/lab_pin.sym} 420 330 0 0 {name=l27 lab=amp_b_tail}
C {devices/lab_pin.sym} 420 300 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=M13 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 270 0 0 {name=l29 lab=amp_b}
C {devices/lab_pin.sym} 780 300 0 0 {name=l30 lab=in_p}
C {devices/lab_pin.sym} 820 330 0 0 {name=l31 lab=amp_b_tail}
C {devices/lab_pin.sym} 820 300 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=M14 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l34 lab=amp_b_mirror}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l35 lab=amp_b_mirror}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 300 0 0 {name=M15 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 270 0 0 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l38 lab=amp_b_mirror}
C {devices/lab_pin.sym} 1620 330 0 0 {name=l39 lab=amp_b}
C {devices/lab_pin.sym} 1620 300 0 0 {name=l40 lab=vdd}
T {OUTPUT INVERTERS} 2000 300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M6n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l41 lab=out_early_b}
C {devices/lab_pin.sym} -20 600 0 0 {name=l42 lab=amp}
C {devices/lab_pin.sym} 20 630 0 0 {name=l43 lab=vss}
C {devices/lab_pin.sym} 20 600 0 0 {name=l44 lab=vss}
T {PMOS 2.5 um centres the threshold for equal edge delays} 50 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=M6p l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 570 0 0 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 380 600 0 0 {name=l46 lab=amp}
C {devices/lab_pin.sym} 420 630 0 0 {name=l47 lab=out_early_b}
C {devices/lab_pin.sym} 420 600 0 0 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=M16n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 570 0 0 {name=l49 lab=out_early}
C {devices/lab_pin.sym} 780 600 0 0 {name=l50 lab=amp_b}
C {devices/lab_pin.sym} 820 630 0 0 {name=l51 lab=vss}
C {devices/lab_pin.sym} 820 600 0 0 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=M16p l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l54 lab=amp_b}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l55 lab=out_early}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 600 0 0 {name=M8n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 570 0 0 {name=l57 lab=out}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l58 lab=out_early_b}
C {devices/lab_pin.sym} 1620 630 0 0 {name=l59 lab=vss}
C {devices/lab_pin.sym} 1620 600 0 0 {name=l60 lab=vss}
T {drives a 5 um / 2.5 um inverter} 1650 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 600 0 0 {name=M8p l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 570 0 0 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l62 lab=out_early_b}
C {devices/lab_pin.sym} 2020 630 0 0 {name=l63 lab=out}
C {devices/lab_pin.sym} 2020 600 0 0 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=M18n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 870 0 0 {name=l65 lab=out_b}
C {devices/lab_pin.sym} -20 900 0 0 {name=l66 lab=out_early}
C {devices/lab_pin.sym} 20 930 0 0 {name=l67 lab=vss}
C {devices/lab_pin.sym} 20 900 0 0 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 900 0 0 {name=M18p l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 870 0 0 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 380 900 0 0 {name=l70 lab=out_early}
C {devices/lab_pin.sym} 420 930 0 0 {name=l71 lab=out_b}
C {devices/lab_pin.sym} 420 900 0 0 {name=l72 lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 800 900 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 800 870 0 0 {name=l73 lab=amp}
C {devices/lab_pin.sym} 800 930 0 0 {name=l74 lab=vss}
T {10 um wire} 850 940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 900 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1200 870 0 0 {name=l75 lab=amp_b}
C {devices/lab_pin.sym} 1200 930 0 0 {name=l76 lab=vss}
