v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=in_p}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=in_n}
C {devices/opin.sym} -400 80 0 0 {name=p3 lab=out}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=out_b}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=vss}
T {AMPLIFIER ON OUT, RISES WITH IN_P} 0 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=M1 l=0.5u w=9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 lab=tail}
C {devices/lab_pin.sym} -20 60 0 0 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 20 90 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 60 0 0 {name=l4 lab=vss}
T {gate on vdd, about 0.55 mA at typical} 50 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 60 0 0 {name=M2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 30 0 0 {name=l5 lab=mirror}
C {devices/lab_pin.sym} 380 60 0 0 {name=l6 lab=in_p}
C {devices/lab_pin.sym} 420 90 0 0 {name=l7 lab=tail}
C {devices/lab_pin.sym} 420 60 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 60 0 0 {name=M3 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 30 0 0 {name=l9 lab=out}
C {devices/lab_pin.sym} 780 60 0 0 {name=l10 lab=in_n}
C {devices/lab_pin.sym} 820 90 0 0 {name=l11 lab=tail}
C {devices/lab_pin.sym} 820 60 0 0 {name=l12 lab=vss}
T {twice M2 for the 2:1 mirror, so the threshold stays at the crossing} 850 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 60 0 0 {name=M4 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 1180 60 0 0 {name=l14 lab=mirror}
C {devices/lab_pin.sym} 1220 90 0 0 {name=l15 lab=mirror}
C {devices/lab_pin.sym} 1220 60 0 0 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 60 0 0 {name=M5 l=0.13u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 1580 60 0 0 {name=l18 lab=mirror}
C {devices/lab_pin.sym} 1620 90 0 0 {name=l19 lab=out}
C {devices/lab_pin.sym} 1620 60 0 0 {name=l20 lab=vdd}
T {2:1 mirror, twice the current into out} 1650 100 0 0 0.2 0.2 {}
T {AMPLIFIER ON OUT_B} 0 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 460 0 0 {name=M11 l=0.5u w=9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 430 0 0 {name=l21 lab=tail_b}
C {devices/lab_pin.sym} -20 460 0 0 {name=l22 lab=vdd}
C {devices/lab_pin.sym} 20 490 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 20 460 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 460 0 0 {name=M12 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 430 0 0 {name=l25 lab=mirror_b}
C {devices/lab_pin.sym} 380 460 0 0 {name=l26 lab=in_n}
C {devices/lab_pin.sym} 420 490 0 0 {name=l27 lab=tail_b}
C {devices/lab_pin.sym} 420 460 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 460 0 0 {name=M13 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 430 0 0 {name=l29 lab=out_b}
C {devices/lab_pin.sym} 780 460 0 0 {name=l30 lab=in_p}
C {devices/lab_pin.sym} 820 490 0 0 {name=l31 lab=tail_b}
C {devices/lab_pin.sym} 820 460 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 460 0 0 {name=M14 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 430 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 1180 460 0 0 {name=l34 lab=mirror_b}
C {devices/lab_pin.sym} 1220 490 0 0 {name=l35 lab=mirror_b}
C {devices/lab_pin.sym} 1220 460 0 0 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 460 0 0 {name=M15 l=0.13u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 430 0 0 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 1580 460 0 0 {name=l38 lab=mirror_b}
C {devices/lab_pin.sym} 1620 490 0 0 {name=l39 lab=out_b}
C {devices/lab_pin.sym} 1620 460 0 0 {name=l40 lab=vdd}
T {OUTPUTS} 0 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 860 0 0 {name=M6 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 830 0 0 {name=l41 lab=vdd}
C {devices/lab_pin.sym} -20 860 0 0 {name=l42 lab=out_b}
C {devices/lab_pin.sym} 20 890 0 0 {name=l43 lab=out}
C {devices/lab_pin.sym} 20 860 0 0 {name=l44 lab=vdd}
T {cross-coupled pull-ups: the rising output follows the falling one, so out and out_b cross together} 50 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 860 0 0 {name=M16 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 830 0 0 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 380 860 0 0 {name=l46 lab=out}
C {devices/lab_pin.sym} 420 890 0 0 {name=l47 lab=out_b}
C {devices/lab_pin.sym} 420 860 0 0 {name=l48 lab=vdd}
T {no inverter after the amplifier: each costs about 55 ps at slow, and clkdrv has the only one} 450 900 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 860 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 800 830 0 0 {name=l49 lab=out}
C {devices/lab_pin.sym} 800 890 0 0 {name=l50 lab=vss}
T {10 um wire} 850 900 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 860 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1200 830 0 0 {name=l51 lab=out_b}
C {devices/lab_pin.sym} 1200 890 0 0 {name=l52 lab=vss}
