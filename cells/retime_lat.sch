v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=d}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=clk_b}
C {devices/opin.sym} -400 80 0 0 {name=p3 lab=q}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=vss}
T {LOCAL CLOCK} -400 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 lab=clk}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=clk_b}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {local inverse for the clocked inverters} 40 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 120 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 90 0 0 {name=l5 lab=clk}
C {devices/lab_pin.sym} 20 150 0 0 {name=l6 lab=vss}
C {devices/lab_pin.sym} -20 120 0 0 {name=l7 lab=clk_b}
C {devices/lab_pin.sym} 20 120 0 0 {name=l8 lab=vss}
T {LATCH, TRANSPARENT WHILE CLK_B IS HIGH} 200 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MPa1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 320 30 0 0 {name=l10 lab=pin_a}
C {devices/lab_pin.sym} 280 0 0 0 {name=l11 lab=d}
C {devices/lab_pin.sym} 320 0 0 0 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 120 0 0 {name=MPa2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 90 0 0 {name=l13 lab=pin_a}
C {devices/lab_pin.sym} 320 150 0 0 {name=l14 lab=store_a}
C {devices/lab_pin.sym} 280 120 0 0 {name=l15 lab=clk}
C {devices/lab_pin.sym} 320 120 0 0 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 240 0 0 {name=MNa2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 210 0 0 {name=l17 lab=store_a}
C {devices/lab_pin.sym} 320 270 0 0 {name=l18 lab=nin_a}
C {devices/lab_pin.sym} 280 240 0 0 {name=l19 lab=clk_b}
C {devices/lab_pin.sym} 320 240 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 360 0 0 {name=MNa1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 330 0 0 {name=l21 lab=nin_a}
C {devices/lab_pin.sym} 320 390 0 0 {name=l22 lab=vss}
C {devices/lab_pin.sym} 280 360 0 0 {name=l23 lab=d}
C {devices/lab_pin.sym} 320 360 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=MPa3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 520 30 0 0 {name=l26 lab=loop_a}
C {devices/lab_pin.sym} 480 0 0 0 {name=l27 lab=store_a}
C {devices/lab_pin.sym} 520 0 0 0 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 120 0 0 {name=MNa3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 90 0 0 {name=l29 lab=loop_a}
C {devices/lab_pin.sym} 520 150 0 0 {name=l30 lab=vss}
C {devices/lab_pin.sym} 480 120 0 0 {name=l31 lab=store_a}
C {devices/lab_pin.sym} 520 120 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 0 0 {name=MPa4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 720 30 0 0 {name=l34 lab=pfb_a}
C {devices/lab_pin.sym} 680 0 0 0 {name=l35 lab=loop_a}
C {devices/lab_pin.sym} 720 0 0 0 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 120 0 0 {name=MPa5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 90 0 0 {name=l37 lab=pfb_a}
C {devices/lab_pin.sym} 720 150 0 0 {name=l38 lab=store_a}
C {devices/lab_pin.sym} 680 120 0 0 {name=l39 lab=clk_b}
C {devices/lab_pin.sym} 720 120 0 0 {name=l40 lab=vdd}
T {weak clocked feedback keeps the bit while opaque} 740 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 240 0 0 {name=MNa5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 210 0 0 {name=l41 lab=store_a}
C {devices/lab_pin.sym} 720 270 0 0 {name=l42 lab=nfb_a}
C {devices/lab_pin.sym} 680 240 0 0 {name=l43 lab=clk}
C {devices/lab_pin.sym} 720 240 0 0 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 360 0 0 {name=MNa4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 330 0 0 {name=l45 lab=nfb_a}
C {devices/lab_pin.sym} 720 390 0 0 {name=l46 lab=vss}
C {devices/lab_pin.sym} 680 360 0 0 {name=l47 lab=loop_a}
C {devices/lab_pin.sym} 720 360 0 0 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MPa6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 920 30 0 0 {name=l50 lab=q}
C {devices/lab_pin.sym} 880 0 0 0 {name=l51 lab=store_a}
C {devices/lab_pin.sym} 920 0 0 0 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 120 0 0 {name=MNa6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 90 0 0 {name=l53 lab=q}
C {devices/lab_pin.sym} 920 150 0 0 {name=l54 lab=vss}
C {devices/lab_pin.sym} 880 120 0 0 {name=l55 lab=store_a}
C {devices/lab_pin.sym} 920 120 0 0 {name=l56 lab=vss}
T {output drives two demux2 latches and 100 um of wire} 900 -150 0 0 0.2 0.2 {}
