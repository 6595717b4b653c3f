v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=pad}
C {devices/iopin.sym} -200 40 0 0 {name=p2 lab=vddq}
C {devices/iopin.sym} -200 80 0 0 {name=p3 lab=vss}
C {sg13g2_pr/diodevdd_2kv.sym} 0 0 0 0 {name=D1 model=diodevdd_2kv m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=vddq}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=pad}
C {devices/lab_pin.sym} -30 0 0 0 {name=l3 lab=vss}
T {26 fF at 0.8 V} 60 40 0 0 0.2 0.2 {}
C {sg13g2_pr/diodevss_2kv.sym} 400 0 0 0 {name=D2 model=diodevss_2kv m=1 spiceprefix=X}
C {devices/lab_pin.sym} 370 0 0 0 {name=l4 lab=vddq}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l5 lab=pad}
C {devices/lab_pin.sym} 400 30 0 0 {name=l6 lab=vss}
T {26 fF at 0.8 V} 460 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=C1 model=cap_cmim w=9.88u l=9.88u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l7 lab=pad}
C {devices/lab_pin.sym} 800 30 0 0 {name=l8 lab=vss}
T {148 fF, 34 fF of it stands for the 80 um pad metal since the bondpad model is empty} 860 40 0 0 0.2 0.2 {}
