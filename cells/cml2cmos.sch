v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 40 0 0 {name=p1 lab=in_p}
C {devices/ipin.sym} -400 80 0 0 {name=p2 lab=in_n}
C {devices/opin.sym} -400 120 0 0 {name=p3 lab=out}
C {devices/iopin.sym} -400 160 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -400 200 0 0 {name=p5 lab=vss}
T {INPUT AMPLIFIER} 0 0 0 0 0.3 0.3 {}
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
T {OUTPUT INVERTERS} 0 300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=M6n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 270 0 0 {name=l21 lab=amp_b}
C {devices/lab_pin.sym} 380 300 0 0 {name=l22 lab=amp}
C {devices/lab_pin.sym} 420 330 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 420 300 0 0 {name=l24 lab=vss}
T {PMOS 2.2 um sets the threshold for equal edge delays, between the schematic and the extracted load on amp} 450 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 300 0 0 {name=M6p l=0.13u w=2.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 270 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 780 300 0 0 {name=l26 lab=amp}
C {devices/lab_pin.sym} 820 330 0 0 {name=l27 lab=amp_b}
C {devices/lab_pin.sym} 820 300 0 0 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=M8n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l29 lab=out}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l30 lab=amp_b}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l32 lab=vss}
T {drives a 5 um / 2.5 um inverter} 1250 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 300 0 0 {name=M8p l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 270 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l34 lab=amp_b}
C {devices/lab_pin.sym} 1620 330 0 0 {name=l35 lab=out}
C {devices/lab_pin.sym} 1620 300 0 0 {name=l36 lab=vdd}
