v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=in}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=in_b}
C {devices/opin.sym} -400 80 0 0 {name=p3 lab=sclk}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=sclk_b}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=vss}
T {SLICER CLOCK DRIVERS} 0 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 60 0 0 {name=MPsclk l=0.13u w=11.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 60 0 0 {name=l2 lab=in}
C {devices/lab_pin.sym} 20 90 0 0 {name=l3 lab=sclk}
C {devices/lab_pin.sym} 20 60 0 0 {name=l4 lab=vdd}
T {edges 60 ps rising and 42 ps falling at typical on the read path's loads} 50 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 60 0 0 {name=MNsclk l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 30 0 0 {name=l5 lab=sclk}
C {devices/lab_pin.sym} 380 60 0 0 {name=l6 lab=in}
C {devices/lab_pin.sym} 420 90 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 420 60 0 0 {name=l8 lab=vss}
T {5 um so that sclk falls as sclk_b rises} 450 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 60 0 0 {name=MPsclk_b l=0.13u w=11.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 30 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 780 60 0 0 {name=l10 lab=in_b}
C {devices/lab_pin.sym} 820 90 0 0 {name=l11 lab=sclk_b}
C {devices/lab_pin.sym} 820 60 0 0 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 60 0 0 {name=MNsclk_b l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l13 lab=sclk_b}
C {devices/lab_pin.sym} 1180 60 0 0 {name=l14 lab=in_b}
C {devices/lab_pin.sym} 1220 90 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1220 60 0 0 {name=l16 lab=vss}
