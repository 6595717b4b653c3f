v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=inn}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=clk}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=q}
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=q_b}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=vss}
T {INPUT PAIR AND TAIL} -400 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l1 lab=drain_p}
C {devices/lab_pin.sym} 20 330 0 0 {name=l2 lab=tail}
C {devices/lab_pin.sym} -20 300 0 0 {name=l3 lab=inp}
C {devices/lab_pin.sym} 20 300 0 0 {name=l4 lab=vss}
T {NMOS pair for a 0.5 to 1.15 V common mode, 4u x 0.13u gives 7.7 mV sigma} 40 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=M2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 270 0 0 {name=l5 lab=drain_n}
C {devices/lab_pin.sym} 420 330 0 0 {name=l6 lab=tail}
C {devices/lab_pin.sym} 380 300 0 0 {name=l7 lab=inn}
C {devices/lab_pin.sym} 420 300 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 420 0 0 {name=M0 l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 390 0 0 {name=l9 lab=tail}
C {devices/lab_pin.sym} 220 450 0 0 {name=l10 lab=vss}
C {devices/lab_pin.sym} 180 420 0 0 {name=l11 lab=clk}
C {devices/lab_pin.sym} 220 420 0 0 {name=l12 lab=vss}
T {pulls the pair sources low within 25 ps} 240 370 0 0 0.2 0.2 {}
T {REGENERATION} -400 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 180 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 150 0 0 {name=l13 lab=regen_p}
C {devices/lab_pin.sym} 20 210 0 0 {name=l14 lab=drain_p}
C {devices/lab_pin.sym} -20 180 0 0 {name=l15 lab=regen_n}
C {devices/lab_pin.sym} 20 180 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 180 0 0 {name=M4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 150 0 0 {name=l17 lab=regen_n}
C {devices/lab_pin.sym} 420 210 0 0 {name=l18 lab=drain_n}
C {devices/lab_pin.sym} 380 180 0 0 {name=l19 lab=regen_p}
C {devices/lab_pin.sym} 420 180 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 60 0 0 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 20 90 0 0 {name=l22 lab=regen_p}
C {devices/lab_pin.sym} -20 60 0 0 {name=l23 lab=regen_n}
C {devices/lab_pin.sym} 20 60 0 0 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 60 0 0 {name=M6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 30 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 420 90 0 0 {name=l26 lab=regen_n}
C {devices/lab_pin.sym} 380 60 0 0 {name=l27 lab=regen_p}
C {devices/lab_pin.sym} 420 60 0 0 {name=l28 lab=vdd}
T {RESET AND EQUALISE} 600 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 60 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 30 0 0 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 720 90 0 0 {name=l30 lab=regen_p}
C {devices/lab_pin.sym} 680 60 0 0 {name=l31 lab=clk}
C {devices/lab_pin.sym} 720 60 0 0 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 60 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 30 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 920 90 0 0 {name=l34 lab=regen_n}
C {devices/lab_pin.sym} 880 60 0 0 {name=l35 lab=clk}
C {devices/lab_pin.sym} 920 60 0 0 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 180 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 150 0 0 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 720 210 0 0 {name=l38 lab=drain_p}
C {devices/lab_pin.sym} 680 180 0 0 {name=l39 lab=clk}
C {devices/lab_pin.sym} 720 180 0 0 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 180 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 150 0 0 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 920 210 0 0 {name=l42 lab=drain_n}
C {devices/lab_pin.sym} 880 180 0 0 {name=l43 lab=clk}
C {devices/lab_pin.sym} 920 180 0 0 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 300 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 270 0 0 {name=l45 lab=regen_p}
C {devices/lab_pin.sym} 720 330 0 0 {name=l46 lab=regen_n}
C {devices/lab_pin.sym} 680 300 0 0 {name=l47 lab=clk}
C {devices/lab_pin.sym} 720 300 0 0 {name=l48 lab=vdd}
T {equalisers clear the last decision, which otherwise leaves a 2 mV memory} 740 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 300 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 270 0 0 {name=l49 lab=drain_p}
C {devices/lab_pin.sym} 920 330 0 0 {name=l50 lab=drain_n}
C {devices/lab_pin.sym} 880 300 0 0 {name=l51 lab=clk}
C {devices/lab_pin.sym} 920 300 0 0 {name=l52 lab=vdd}
T {SET INVERTERS} 1100 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 60 0 0 {name=M13 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 1220 90 0 0 {name=l54 lab=set_q}
C {devices/lab_pin.sym} 1180 60 0 0 {name=l55 lab=regen_p}
C {devices/lab_pin.sym} 1220 60 0 0 {name=l56 lab=vdd}
T {threshold near 0.5 V, below the 0.59 V where both regeneration nodes pause} 1240 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 180 0 0 {name=M14 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 150 0 0 {name=l57 lab=set_q}
C {devices/lab_pin.sym} 1220 210 0 0 {name=l58 lab=vss}
C {devices/lab_pin.sym} 1180 180 0 0 {name=l59 lab=regen_p}
C {devices/lab_pin.sym} 1220 180 0 0 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 60 0 0 {name=M15 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 1420 90 0 0 {name=l62 lab=set_q_b}
C {devices/lab_pin.sym} 1380 60 0 0 {name=l63 lab=regen_n}
C {devices/lab_pin.sym} 1420 60 0 0 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 180 0 0 {name=M16 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 150 0 0 {name=l65 lab=set_q_b}
C {devices/lab_pin.sym} 1420 210 0 0 {name=l66 lab=vss}
C {devices/lab_pin.sym} 1380 180 0 0 {name=l67 lab=regen_n}
C {devices/lab_pin.sym} 1420 180 0 0 {name=l68 lab=vss}
T {RATIOED SET-RESET LATCH} 1600 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 300 0 0 {name=M17 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 270 0 0 {name=l69 lab=hold_q_b}
C {devices/lab_pin.sym} 1720 330 0 0 {name=l70 lab=vss}
C {devices/lab_pin.sym} 1680 300 0 0 {name=l71 lab=set_q}
C {devices/lab_pin.sym} 1720 300 0 0 {name=l72 lab=vss}
T {set devices overpower the 1u keeper pull-ups, faster than a NOR latch} 1740 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 300 0 0 {name=M18 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1920 270 0 0 {name=l73 lab=hold_q}
C {devices/lab_pin.sym} 1920 330 0 0 {name=l74 lab=vss}
C {devices/lab_pin.sym} 1880 300 0 0 {name=l75 lab=set_q_b}
C {devices/lab_pin.sym} 1920 300 0 0 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 60 0 0 {name=M19 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 30 0 0 {name=l77 lab=vdd}
C {devices/lab_pin.sym} 1720 90 0 0 {name=l78 lab=hold_q}
C {devices/lab_pin.sym} 1680 60 0 0 {name=l79 lab=hold_q_b}
C {devices/lab_pin.sym} 1720 60 0 0 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 180 0 0 {name=M20 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 150 0 0 {name=l81 lab=hold_q}
C {devices/lab_pin.sym} 1720 210 0 0 {name=l82 lab=vss}
C {devices/lab_pin.sym} 1680 180 0 0 {name=l83 lab=hold_q_b}
C {devices/lab_pin.sym} 1720 180 0 0 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 60 0 0 {name=M21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1920 30 0 0 {name=l85 lab=vdd}
C {devices/lab_pin.sym} 1920 90 0 0 {name=l86 lab=hold_q_b}
C {devices/lab_pin.sym} 1880 60 0 0 {name=l87 lab=hold_q}
C {devices/lab_pin.sym} 1920 60 0 0 {name=l88 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 180 0 0 {name=M22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1920 150 0 0 {name=l89 lab=hold_q_b}
C {devices/lab_pin.sym} 1920 210 0 0 {name=l90 lab=vss}
C {devices/lab_pin.sym} 1880 180 0 0 {name=l91 lab=hold_q}
C {devices/lab_pin.sym} 1920 180 0 0 {name=l92 lab=vss}
T {OUTPUT DRIVERS} 2500 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 60 0 0 {name=M23 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2620 30 0 0 {name=l93 lab=vdd}
C {devices/lab_pin.sym} 2620 90 0 0 {name=l94 lab=q}
C {devices/lab_pin.sym} 2580 60 0 0 {name=l95 lab=hold_q_b}
C {devices/lab_pin.sym} 2620 60 0 0 {name=l96 lab=vdd}
T {drives a latch input and 50 um of wire} 2640 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 180 0 0 {name=M24 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2620 150 0 0 {name=l97 lab=q}
C {devices/lab_pin.sym} 2620 210 0 0 {name=l98 lab=vss}
C {devices/lab_pin.sym} 2580 180 0 0 {name=l99 lab=hold_q_b}
C {devices/lab_pin.sym} 2620 180 0 0 {name=l100 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 60 0 0 {name=M25 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 30 0 0 {name=l101 lab=vdd}
C {devices/lab_pin.sym} 2820 90 0 0 {name=l102 lab=q_b}
C {devices/lab_pin.sym} 2780 60 0 0 {name=l103 lab=hold_q}
C {devices/lab_pin.sym} 2820 60 0 0 {name=l104 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 180 0 0 {name=M26 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 150 0 0 {name=l105 lab=q_b}
C {devices/lab_pin.sym} 2820 210 0 0 {name=l106 lab=vss}
C {devices/lab_pin.sym} 2780 180 0 0 {name=l107 lab=hold_q}
C {devices/lab_pin.sym} 2820 180 0 0 {name=l108 lab=vss}
