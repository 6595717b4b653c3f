v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=in}
C {devices/opin.sym} -400 40 0 0 {name=p2 lab=sclk}
C {devices/opin.sym} -400 80 0 0 {name=p3 lab=sclk_b}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=vss}
T {TRUE PATH} 0 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MNpass l=0.13u w=0.425u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 0 {name=l1 lab=in}
C {devices/lab_pin.sym} -20 100 0 0 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 20 130 0 0 {name=l3 lab=true0}
C {devices/lab_pin.sym} 20 100 0 0 {name=l4 lab=vss}
T {pass gate matched to the first inverter of the other path} 40 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 100 0 0 {name=MPpass l=0.13u w=0.85u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 380 130 0 0 {name=l5 lab=in}
C {devices/lab_pin.sym} 340 100 0 0 {name=l6 lab=vss}
C {devices/lab_pin.sym} 380 70 0 0 {name=l7 lab=true0}
C {devices/lab_pin.sym} 380 100 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 100 0 0 {name=MPtrue1 l=0.13u w=2.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 740 130 0 0 {name=l9 lab=true1}
C {devices/lab_pin.sym} 700 100 0 0 {name=l10 lab=true0}
C {devices/lab_pin.sym} 740 70 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 740 100 0 0 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 100 0 0 {name=MNtrue1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 70 0 0 {name=l13 lab=true1}
C {devices/lab_pin.sym} 1060 100 0 0 {name=l14 lab=true0}
C {devices/lab_pin.sym} 1100 130 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1100 100 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 100 0 0 {name=MPsclk l=0.13u w=11.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 130 0 0 {name=l17 lab=sclk}
C {devices/lab_pin.sym} 1420 100 0 0 {name=l18 lab=true1}
C {devices/lab_pin.sym} 1460 70 0 0 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 1460 100 0 0 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 100 0 0 {name=MNsclk l=0.13u w=4.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 70 0 0 {name=l21 lab=sclk}
C {devices/lab_pin.sym} 1780 100 0 0 {name=l22 lab=true1}
C {devices/lab_pin.sym} 1820 130 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 1820 100 0 0 {name=l24 lab=vss}
T {edges 30 to 50 ps on one slicer clock} 1840 140 0 0 0.2 0.2 {}
T {INVERTING PATH} 0 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=MPinvert0 l=0.13u w=1.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 530 0 0 {name=l25 lab=invert0}
C {devices/lab_pin.sym} -20 500 0 0 {name=l26 lab=in}
C {devices/lab_pin.sym} 20 470 0 0 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 20 500 0 0 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 500 0 0 {name=MNinvert0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 380 470 0 0 {name=l29 lab=invert0}
C {devices/lab_pin.sym} 340 500 0 0 {name=l30 lab=in}
C {devices/lab_pin.sym} 380 530 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 380 500 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 500 0 0 {name=MPinvert1 l=0.13u w=4.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 740 530 0 0 {name=l33 lab=invert1}
C {devices/lab_pin.sym} 700 500 0 0 {name=l34 lab=invert0}
C {devices/lab_pin.sym} 740 470 0 0 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 740 500 0 0 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 500 0 0 {name=MNinvert1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 470 0 0 {name=l37 lab=invert1}
C {devices/lab_pin.sym} 1060 500 0 0 {name=l38 lab=invert0}
C {devices/lab_pin.sym} 1100 530 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 1100 500 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 500 0 0 {name=MPsclk_b l=0.13u w=11.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 530 0 0 {name=l41 lab=sclk_b}
C {devices/lab_pin.sym} 1420 500 0 0 {name=l42 lab=invert1}
C {devices/lab_pin.sym} 1460 470 0 0 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 1460 500 0 0 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 500 0 0 {name=MNsclk_b l=0.13u w=4.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 470 0 0 {name=l45 lab=sclk_b}
C {devices/lab_pin.sym} 1780 500 0 0 {name=l46 lab=invert1}
C {devices/lab_pin.sym} 1820 530 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 1820 500 0 0 {name=l48 lab=vss}
T {EDGE ALIGNMENT} 0 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=MPalign_true l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 930 0 0 {name=l49 lab=true1}
C {devices/lab_pin.sym} -20 900 0 0 {name=l50 lab=invert1}
C {devices/lab_pin.sym} 20 870 0 0 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 20 900 0 0 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 900 0 0 {name=MNalign_true l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 380 870 0 0 {name=l53 lab=true1}
C {devices/lab_pin.sym} 340 900 0 0 {name=l54 lab=invert1}
C {devices/lab_pin.sym} 380 930 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 380 900 0 0 {name=l56 lab=vss}
T {weak cross coupling pulls the two edges together} 400 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 900 0 0 {name=MPalign_invert l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 740 930 0 0 {name=l57 lab=invert1}
C {devices/lab_pin.sym} 700 900 0 0 {name=l58 lab=true1}
C {devices/lab_pin.sym} 740 870 0 0 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 740 900 0 0 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 900 0 0 {name=MNalign_invert l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 870 0 0 {name=l61 lab=invert1}
C {devices/lab_pin.sym} 1060 900 0 0 {name=l62 lab=true1}
C {devices/lab_pin.sym} 1100 930 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1100 900 0 0 {name=l64 lab=vss}
