v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=in}
C {devices/iopin.sym} -200 40 0 0 {name=p2 lab=pad}
C {devices/iopin.sym} -200 80 0 0 {name=p3 lab=vss}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=30u l=3u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=pad}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=drain}
T {28 ohm of the 40 for linearity, 30 um wide for 12 mA} 60 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M1 l=0.13u w=66u ng=33 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l3 lab=drain}
C {devices/lab_pin.sym} 380 0 0 0 {name=l4 lab=in}
C {devices/lab_pin.sym} 420 30 0 0 {name=l5 lab=vss}
C {devices/lab_pin.sym} 420 0 0 0 {name=l6 lab=vss}
T {12 ohm at 0.14 V drain, 2 um fingers} 460 40 0 0 0.2 0.2 {}
