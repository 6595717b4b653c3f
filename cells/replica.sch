v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=in}
C {devices/opin.sym} -400 40 0 0 {name=p2 lab=out}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=vss}
T {DELAY CHAIN} 0 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 100 0 0 {name=MPentry l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 130 0 0 {name=l1 lab=delay[1]}
C {devices/lab_pin.sym} -20 100 0 0 {name=l2 lab=in}
C {devices/lab_pin.sym} 20 70 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 100 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 100 0 0 {name=MNentry l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 380 70 0 0 {name=l5 lab=delay[1]}
C {devices/lab_pin.sym} 340 100 0 0 {name=l6 lab=in}
C {devices/lab_pin.sym} 380 130 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 380 100 0 0 {name=l8 lab=vss}
T {one small gate on sclk} 400 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 100 0 0 {name=MPdelay l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 740 130 0 0 {name=l9 lab=delay[2]}
C {devices/lab_pin.sym} 700 100 0 0 {name=l10 lab=delay[1]}
C {devices/lab_pin.sym} 740 70 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 740 100 0 0 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 100 0 0 {name=MNdelay l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 70 0 0 {name=l13 lab=delay[2]}
C {devices/lab_pin.sym} 1060 100 0 0 {name=l14 lab=delay[1]}
C {devices/lab_pin.sym} 1100 130 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1100 100 0 0 {name=l16 lab=vss}
T {add stages in pairs for a coarse trim} 1120 140 0 0 0.2 0.2 {}
T {TRIM} 0 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 500 0 0 {name=Ctrim[1:0] model=cap_cmim w=2u l=2u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 470 0 0 {name=l17 lab=delay[2:1]}
C {devices/lab_pin.sym} 0 530 0 0 {name=l18 lab=vss}
T {trim cap on two nodes of opposite polarity, change w and l together} 40 540 0 0 0.2 0.2 {}
T {OUTPUT} 0 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=MPtaper l=0.13u w=3.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 930 0 0 {name=l19 lab=taper}
C {devices/lab_pin.sym} -20 900 0 0 {name=l20 lab=delay[2]}
C {devices/lab_pin.sym} 20 870 0 0 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 20 900 0 0 {name=l22 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 900 0 0 {name=MNtaper l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 380 870 0 0 {name=l23 lab=taper}
C {devices/lab_pin.sym} 340 900 0 0 {name=l24 lab=delay[2]}
C {devices/lab_pin.sym} 380 930 0 0 {name=l25 lab=vss}
C {devices/lab_pin.sym} 380 900 0 0 {name=l26 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 900 0 0 {name=MPout l=0.13u w=11.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 740 930 0 0 {name=l27 lab=out}
C {devices/lab_pin.sym} 700 900 0 0 {name=l28 lab=taper}
C {devices/lab_pin.sym} 740 870 0 0 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 740 900 0 0 {name=l30 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 900 0 0 {name=MNout l=0.13u w=4.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 870 0 0 {name=l31 lab=out}
C {devices/lab_pin.sym} 1060 900 0 0 {name=l32 lab=taper}
C {devices/lab_pin.sym} 1100 930 0 0 {name=l33 lab=vss}
C {devices/lab_pin.sym} 1100 900 0 0 {name=l34 lab=vss}
T {same stage and edge as the slicer clocks} 1120 940 0 0 0.2 0.2 {}
