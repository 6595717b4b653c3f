v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=code0}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=code1}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=code2}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=code3}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=code4}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=code5}
C {devices/ipin.sym} -400 240 0 0 {name=p7 lab=code6}
C {devices/opin.sym} -400 280 0 0 {name=p8 lab=ref}
C {devices/iopin.sym} -400 320 0 0 {name=p9 lab=vdd}
C {devices/iopin.sym} -400 360 0 0 {name=p10 lab=vddq}
C {devices/iopin.sym} -400 400 0 0 {name=p11 lab=vss}
T {CODE INVERTERS} -400 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MI1[6:0] l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 lab=code_b[6:0]}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=code6,code5,code4,code3,code2,code1,code0}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 120 0 0 {name=MI2[6:0] l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 90 0 0 {name=l5 lab=code_b[6:0]}
C {devices/lab_pin.sym} 20 150 0 0 {name=l6 lab=vss}
C {devices/lab_pin.sym} -20 120 0 0 {name=l7 lab=code6,code5,code4,code3,code2,code1,code0}
C {devices/lab_pin.sym} 20 120 0 0 {name=l8 lab=vss}
T {small, one leg driver each and no speed need} 40 -50 0 0 0.2 0.2 {}
T {LEG DRIVERS ON VDDQ} 200 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MD1[6:0] l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l9 lab=vddq}
C {devices/lab_pin.sym} 220 30 0 0 {name=l10 lab=drive[6:0]}
C {devices/lab_pin.sym} 180 0 0 0 {name=l11 lab=code_b[6:0]}
C {devices/lab_pin.sym} 220 0 0 0 {name=l12 lab=vddq}
T {337 ohm on, matches the NMOS within 7 ohm} 240 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 120 0 0 {name=MD2[6:0] l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 90 0 0 {name=l13 lab=drive[6:0]}
C {devices/lab_pin.sym} 220 150 0 0 {name=l14 lab=vss}
C {devices/lab_pin.sym} 180 120 0 0 {name=l15 lab=code_b[6:0]}
C {devices/lab_pin.sym} 220 120 0 0 {name=l16 lab=vss}
T {330 ohm on, under 1 % of a leg} 240 170 0 0 0.2 0.2 {}
T {R-2R LADDER, 25 KOHM OUT} -400 500 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=RL[6:0] w=1u l=193.11u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 570 0 0 {name=l17 lab=drive[6:0]}
C {devices/lab_pin.sym} 0 630 0 0 {name=l18 lab=ref,node[5:0]}
T {50 kohm less the 334 ohm driver} 40 560 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 800 0 0 {name=RS[5:0] w=1u l=194.41u model=rppd body=vss spiceprefix=X b=0 m=2}
C {devices/lab_pin.sym} 0 770 0 0 {name=l19 lab=ref,node[5:1]}
C {devices/lab_pin.sym} 0 830 0 0 {name=l20 lab=node[5:0]}
T {25 kohm, two 50 kohm units in parallel} 40 760 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1000 0 0 {name=RT w=1u l=194.41u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 970 0 0 {name=l21 lab=node[0]}
C {devices/lab_pin.sym} 0 1030 0 0 {name=l22 lab=vss}
T {50 kohm termination} 40 960 0 0 0.2 0.2 {}
T {SUMMING NODE} 400 500 0 0 0.2 0.2 {}
T {The ladder drives ref through its own 25 kohm, so no series resistor is placed.
With 20 kohm to vddq and 100 kohm to vss the conductances stand 0.4 to 0.5 to 0.1,
and ref = 0.5 vddq + 0.4 vddq code / 128 behind 10 kohm.} 400 530 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 700 0 0 {name=RU w=1u l=77.60u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 670 0 0 {name=l23 lab=vddq}
C {devices/lab_pin.sym} 400 730 0 0 {name=l24 lab=ref}
T {20 kohm} 440 660 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 900 0 0 {name=RD w=1u l=389.10u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 870 0 0 {name=l25 lab=ref}
C {devices/lab_pin.sym} 400 930 0 0 {name=l26 lab=vss}
T {100 kohm} 440 860 0 0 0.2 0.2 {}
T {REFERENCE DECOUPLING} -400 1200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1300 0 0 {name=C1 model=cap_cmim w=45u l=45u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1270 0 0 {name=l27 lab=ref}
C {devices/lab_pin.sym} 0 1330 0 0 {name=l28 lab=vss}
T {3 pF holds the slicer kickback well under an LSB and settles in 30 ns with 10 kohm} 40 1250 0 0 0.2 0.2 {}
