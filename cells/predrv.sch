v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=in}
C {devices/ipin.sym} -200 40 0 0 {name=p2 lab=oe}
C {devices/opin.sym} -200 80 0 0 {name=p3 lab=out}
C {devices/iopin.sym} -200 120 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -200 160 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 lab=in_b}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {2 um of gate on the converter output} 60 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l5 lab=in_b}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 lab=in}
C {devices/lab_pin.sym} 420 30 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 420 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=M3 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 30 0 0 {name=l9 lab=out_b}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 lab=in_b}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 820 0 0 0 {name=l12 lab=vdd}
T {nand of data and oe, 6 um to raise the 36 um output gate} 860 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=M4 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l13 lab=out_b}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l14 lab=oe}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M5 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l17 lab=out_b}
C {devices/lab_pin.sym} -20 300 0 0 {name=l18 lab=in_b}
C {devices/lab_pin.sym} 20 330 0 0 {name=l19 lab=stack}
C {devices/lab_pin.sym} 20 300 0 0 {name=l20 lab=vss}
T {data transistor next to the output, 8 um stack for the gate's rising edge} 60 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=M6 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 270 0 0 {name=l21 lab=stack}
C {devices/lab_pin.sym} 380 300 0 0 {name=l22 lab=oe}
C {devices/lab_pin.sym} 420 330 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 420 300 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 300 0 0 {name=M7 l=0.13u w=24u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 330 0 0 {name=l25 lab=out}
C {devices/lab_pin.sym} 780 300 0 0 {name=l26 lab=out_b}
C {devices/lab_pin.sym} 820 270 0 0 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 820 300 0 0 {name=l28 lab=vdd}
T {49 ps edges on the pod_drv gate at slow, 51 ps extracted, 3 um fingers} 860 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=M8 l=0.13u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l29 lab=out}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l30 lab=out_b}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l32 lab=vss}
