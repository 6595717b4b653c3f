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
T {DELAY} 0 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 60 0 0 {name=MPdelay l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 60 0 0 {name=l2 lab=in}
C {devices/lab_pin.sym} 20 90 0 0 {name=l3 lab=delay}
C {devices/lab_pin.sym} 20 60 0 0 {name=l4 lab=vdd}
T {the detector clocks on out rising, so the pull-down is wide and the pull-up only resets the trim node within half a period} 50 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 60 0 0 {name=MNdelay l=0.13u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 30 0 0 {name=l5 lab=delay}
C {devices/lab_pin.sym} 380 60 0 0 {name=l6 lab=in}
C {devices/lab_pin.sym} 420 90 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 420 60 0 0 {name=l8 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 800 60 0 0 {name=Ctrim model=cap_cmim w=1.14u l=1.14u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 30 0 0 {name=l9 lab=delay}
C {devices/lab_pin.sym} 800 90 0 0 {name=l10 lab=vss}
T {trim at typical so that the slicers decide at the read eye's centre, smallest MIM, change w and l together} 850 100 0 0 0.2 0.2 {}
T {OUTPUT} 0 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 460 0 0 {name=MPout l=0.13u w=14u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 430 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} -20 460 0 0 {name=l12 lab=delay}
C {devices/lab_pin.sym} 20 490 0 0 {name=l13 lab=out}
C {devices/lab_pin.sym} 20 460 0 0 {name=l14 lab=vdd}
T {out rises faster than sclk, which shortens the detector's aperture} 50 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 460 0 0 {name=MNout l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 430 0 0 {name=l15 lab=out}
C {devices/lab_pin.sym} 380 460 0 0 {name=l16 lab=delay}
C {devices/lab_pin.sym} 420 490 0 0 {name=l17 lab=vss}
C {devices/lab_pin.sym} 420 460 0 0 {name=l18 lab=vss}
T {MATCHED LOAD} 0 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 860 0 0 {name=MPload l=0.13u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 830 0 0 {name=l19 lab=vdd}
C {devices/lab_pin.sym} -20 860 0 0 {name=l20 lab=out}
C {devices/lab_pin.sym} 20 890 0 0 {name=l21 lab=load}
C {devices/lab_pin.sym} 20 860 0 0 {name=l22 lab=vdd}
T {the divider, edge latch and replica gates on sclk beside its slicer} 50 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 860 0 0 {name=MNload l=0.13u w=19.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 830 0 0 {name=l23 lab=load}
C {devices/lab_pin.sym} 380 860 0 0 {name=l24 lab=out}
C {devices/lab_pin.sym} 420 890 0 0 {name=l25 lab=vss}
C {devices/lab_pin.sym} 420 860 0 0 {name=l26 lab=vss}
