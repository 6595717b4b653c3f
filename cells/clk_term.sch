v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=in_p}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=in_n}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=cm}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=vss}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=10u l=1.655u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=in_p}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=cm}
T {50 ohm} 50 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=R2 w=10u l=1.655u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l3 lab=cm}
C {devices/lab_pin.sym} 400 30 0 0 {name=l4 lab=in_n}
T {50 ohm} 450 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=R3 w=0.5u l=19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 800 30 0 0 {name=l6 lab=cm}
T {10 k} 850 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=R4 w=0.5u l=57u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l7 lab=cm}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l8 lab=vss}
T {30 k, so cm sits at 0.75 vdd} 1250 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 0 0 0 {name=C1 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 -30 0 0 {name=l9 lab=cm}
C {devices/lab_pin.sym} 1600 30 0 0 {name=l10 lab=vss}
T {600 fF} 1650 40 0 0 0.2 0.2 {}
