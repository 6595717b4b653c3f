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
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=vss}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=1u l=4.35u model=rppd body=vss spiceprefix=X b=0 m=4}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=out_p}
T {300 ohm} 50 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=R2 w=1u l=4.35u model=rppd body=vss spiceprefix=X b=0 m=4}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 400 30 0 0 {name=l4 lab=out_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M1 l=0.13u w=8u ng=2 m=4 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l5 lab=out_n}
C {devices/lab_pin.sym} 780 0 0 0 {name=l6 lab=in_p}
C {devices/lab_pin.sym} 820 30 0 0 {name=l7 lab=tail}
C {devices/lab_pin.sym} 820 0 0 0 {name=l8 lab=vss}
T {switch, 8u per unit} 850 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M2 l=0.13u w=8u ng=2 m=4 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l9 lab=out_p}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l10 lab=in_n}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l11 lab=tail}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=M3 l=0.3u w=16u ng=4 m=4 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l13 lab=tail}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l14 lab=nbias}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l16 lab=vss}
T {4 units, 2 mA} 1650 40 0 0 0.2 0.2 {}
