v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/opin.sym} -400 0 0 0 {name=p1 lab=nbias}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=vdd}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=vss}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=1u l=1.8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=tap}
T {unit load split 0.45 : 0.55, so the tap at vdd/4 below vdd puts 0.55 vdd (0.62 V at slow) across the whole load} 50 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=R2 w=1u l=2.28u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l3 lab=tap}
C {devices/lab_pin.sym} 400 30 0 0 {name=l4 lab=replica}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M1 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l5 lab=replica}
C {devices/lab_pin.sym} 780 0 0 0 {name=l6 lab=vdd}
C {devices/lab_pin.sym} 820 30 0 0 {name=l7 lab=source}
C {devices/lab_pin.sym} 820 0 0 0 {name=l8 lab=vss}
T {switch fully on} 850 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M2 l=0.3u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l9 lab=source}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l10 lab=nbias}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l12 lab=vss}
T {unit tail} 1250 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1600 0 0 0 {name=R3 w=0.5u l=6.6u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1600 -30 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 1600 30 0 0 {name=l14 lab=reference}
T {0.75 vdd, the tap reference} 1650 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2000 0 0 0 {name=R4 w=0.5u l=6.6u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2000 -30 0 0 {name=l15 lab=reference}
C {devices/lab_pin.sym} 2000 30 0 0 {name=l16 lab=lower1}
C {sg13g2_pr/rhigh.sym} 0 300 0 0 {name=R5 w=0.5u l=6.6u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 270 0 0 {name=l17 lab=lower1}
C {devices/lab_pin.sym} 0 330 0 0 {name=l18 lab=lower2}
C {sg13g2_pr/rhigh.sym} 400 300 0 0 {name=R6 w=0.5u l=6.6u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 270 0 0 {name=l19 lab=lower2}
C {devices/lab_pin.sym} 400 330 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=M3 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 270 0 0 {name=l21 lab=mirror}
C {devices/lab_pin.sym} 780 300 0 0 {name=l22 lab=reference}
C {devices/lab_pin.sym} 820 330 0 0 {name=l23 lab=common}
C {devices/lab_pin.sym} 820 300 0 0 {name=l24 lab=vss}
T {tap high pulls drive low} 850 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=M4 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l25 lab=drive}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l26 lab=tap}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l27 lab=common}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 300 0 0 {name=M5 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 270 0 0 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l30 lab=mirror}
C {devices/lab_pin.sym} 1620 330 0 0 {name=l31 lab=mirror}
C {devices/lab_pin.sym} 1620 300 0 0 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 300 0 0 {name=M6 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 270 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 1980 300 0 0 {name=l34 lab=mirror}
C {devices/lab_pin.sym} 2020 330 0 0 {name=l35 lab=drive}
C {devices/lab_pin.sym} 2020 300 0 0 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M7 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l37 lab=common}
C {devices/lab_pin.sym} -20 600 0 0 {name=l38 lab=bias}
C {devices/lab_pin.sym} 20 630 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 20 600 0 0 {name=l40 lab=vss}
T {about 10 uA, sets the loop gain} 50 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=M8 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 570 0 0 {name=l41 lab=bias}
C {devices/lab_pin.sym} 380 600 0 0 {name=l42 lab=bias}
C {devices/lab_pin.sym} 420 630 0 0 {name=l43 lab=vss}
C {devices/lab_pin.sym} 420 600 0 0 {name=l44 lab=vss}
C {sg13g2_pr/rhigh.sym} 800 600 0 0 {name=R7 w=0.5u l=10.7u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 800 570 0 0 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 800 630 0 0 {name=l46 lab=bias}
T {resistor reference, no start-up needed} 850 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 600 0 0 {name=C1 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 570 0 0 {name=l47 lab=drive}
C {devices/lab_pin.sym} 1200 630 0 0 {name=l48 lab=vdd}
T {1 pF, dominant pole of the loop} 1250 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 600 0 0 {name=M9 l=0.5u w=50u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 570 0 0 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l50 lab=drive}
C {devices/lab_pin.sym} 1620 630 0 0 {name=l51 lab=nbias}
C {devices/lab_pin.sym} 1620 600 0 0 {name=l52 lab=vdd}
T {25 times M5, so drive sits at the mirror voltage} 1650 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 600 0 0 {name=M10 l=0.3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 570 0 0 {name=l53 lab=nbias}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l54 lab=nbias}
C {devices/lab_pin.sym} 2020 630 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 2020 600 0 0 {name=l56 lab=vss}
T {quarter unit diode, low impedance on nbias} 2050 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 900 0 0 {name=C2 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 870 0 0 {name=l57 lab=nbias}
C {devices/lab_pin.sym} 0 930 0 0 {name=l58 lab=vss}
T {600 fF, keeps the nbias pole near 250 MHz} 50 940 0 0 0.2 0.2 {}
