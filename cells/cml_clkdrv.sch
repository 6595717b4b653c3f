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
T {LIMITING STAGE} 0 0 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=R3 w=1u l=4.35u model=rppd body=vss spiceprefix=X b=0 m=2}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 400 30 0 0 {name=l2 lab=mid_p}
T {600 Ohm} 450 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=R4 w=1u l=4.35u model=rppd body=vss spiceprefix=X b=0 m=2}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 800 30 0 0 {name=l4 lab=mid_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M4 l=0.13u w=8u ng=2 m=4 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l5 lab=mid_n}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l6 lab=in_p}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l7 lab=pre_tail}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l8 lab=vss}
T {squares the DCC output, so that the DC that the sensor reads at the pins follows the crossing duty} 1250 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=M5 l=0.13u w=8u ng=2 m=4 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l9 lab=mid_p}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l10 lab=in_n}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l11 lab=pre_tail}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l12 lab=vss}
T {same gate area as the driver pair, since a lighter load speeds the DCC output and takes range from the DCC} 1650 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M6 l=0.3u w=16u ng=4 m=2 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l13 lab=pre_tail}
C {devices/lab_pin.sym} -20 300 0 0 {name=l14 lab=nbias}
C {devices/lab_pin.sym} 20 330 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 20 300 0 0 {name=l16 lab=vss}
T {2 units, 1 mA} 50 340 0 0 0.2 0.2 {}
T {DRIVER} 400 300 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 800 300 0 0 {name=R1 w=1u l=4.35u model=rppd body=vss spiceprefix=X b=0 m=4}
C {devices/lab_pin.sym} 800 270 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 800 330 0 0 {name=l18 lab=out_p}
T {300 ohm} 850 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 300 0 0 {name=R2 w=1u l=4.35u model=rppd body=vss spiceprefix=X b=0 m=4}
C {devices/lab_pin.sym} 1200 270 0 0 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 1200 330 0 0 {name=l20 lab=out_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 300 0 0 {name=M1 l=0.13u w=8u ng=2 m=4 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 270 0 0 {name=l21 lab=out_n}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l22 lab=mid_p}
C {devices/lab_pin.sym} 1620 330 0 0 {name=l23 lab=tail}
C {devices/lab_pin.sym} 1620 300 0 0 {name=l24 lab=vss}
T {switch, 8u per unit} 1650 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M2 l=0.13u w=8u ng=2 m=4 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l25 lab=out_p}
C {devices/lab_pin.sym} -20 600 0 0 {name=l26 lab=mid_n}
C {devices/lab_pin.sym} 20 630 0 0 {name=l27 lab=tail}
C {devices/lab_pin.sym} 20 600 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=M3 l=0.3u w=16u ng=4 m=4 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 570 0 0 {name=l29 lab=tail}
C {devices/lab_pin.sym} 380 600 0 0 {name=l30 lab=nbias}
C {devices/lab_pin.sym} 420 630 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 420 600 0 0 {name=l32 lab=vss}
T {4 units, 2 mA} 450 640 0 0 0.2 0.2 {}
