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
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=16u l=16u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=in_p}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=out_p}
T {380 fF coupling} 50 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=C2 model=cap_cmim w=16u l=16u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l3 lab=in_n}
C {devices/lab_pin.sym} 400 30 0 0 {name=l4 lab=out_n}
C {sg13g2_pr/rhigh.sym} 800 0 0 0 {name=R1 w=0.5u l=1.5u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l5 lab=out_p}
C {devices/lab_pin.sym} 800 30 0 0 {name=l6 lab=cm}
T {4.8 k, tau about 2 ns} 850 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1200 0 0 0 {name=R2 w=0.5u l=1.5u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l7 lab=out_n}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l8 lab=cm}
C {sg13g2_pr/rhigh.sym} 1600 0 0 0 {name=R3 w=0.5u l=6.6u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1600 -30 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 1600 30 0 0 {name=l10 lab=cm}
T {0.75 vdd} 1650 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2000 0 0 0 {name=R4 w=0.5u l=6.6u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2000 -30 0 0 {name=l11 lab=cm}
C {devices/lab_pin.sym} 2000 30 0 0 {name=l12 lab=lower}
C {sg13g2_pr/rhigh.sym} 0 300 0 0 {name=R5 w=0.5u l=13.2u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 270 0 0 {name=l13 lab=lower}
C {devices/lab_pin.sym} 0 330 0 0 {name=l14 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 400 300 0 0 {name=C3 model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 270 0 0 {name=l15 lab=cm}
C {devices/lab_pin.sym} 400 330 0 0 {name=l16 lab=vss}
T {1.35 pF} 450 340 0 0 0.2 0.2 {}
