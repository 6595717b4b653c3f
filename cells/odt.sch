v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=pad}
C {devices/ipin.sym} -200 40 0 0 {name=p2 lab=en}
C {devices/iopin.sym} -200 80 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -200 120 0 0 {name=p4 lab=vddq}
C {devices/iopin.sym} -200 160 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=120u ng=60 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 lab=tail}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=en_b}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 lab=vddq}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vddq}
T {20 ohm at 12 mA, small beside the rppd so the sum stays flat over the pad range} 60 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=R1 w=30u l=4.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l5 lab=tail}
C {devices/lab_pin.sym} 400 30 0 0 {name=l6 lab=pad}
T {42 ohm, 30 um wide for 12 mA} 460 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=M2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 30 0 0 {name=l7 lab=en_b}
C {devices/lab_pin.sym} 780 0 0 0 {name=l8 lab=en}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 820 0 0 0 {name=l10 lab=vdd}
T {static enable, a slow edge is fine} 860 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l11 lab=en_b}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l12 lab=en}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l13 lab=vss}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l14 lab=vss}
