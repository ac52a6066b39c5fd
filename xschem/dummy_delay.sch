v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=in}
C {opin.sym} -400 -350 0 0 {name=p2 lab=out}
C {iopin.sym} -400 -300 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 -250 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MPA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 20 -70 0 0 {name=l2 lab=mid}
C {lab_pin.sym} -20 -100 0 0 {name=l3 lab=in}
C {lab_pin.sym} 20 -100 0 0 {name=l4 lab=vdd}
T {small, light load on the flop} 40 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MNA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l5 lab=mid}
C {lab_pin.sym} 20 130 0 0 {name=l6 lab=vss}
C {lab_pin.sym} -20 100 0 0 {name=l7 lab=in}
C {lab_pin.sym} 20 100 0 0 {name=l8 lab=vss}
T {half the pull-up, balanced edges} 40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -100 0 0 {name=MPB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -130 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 320 -70 0 0 {name=l10 lab=out}
C {lab_pin.sym} 280 -100 0 0 {name=l11 lab=mid}
C {lab_pin.sym} 320 -100 0 0 {name=l12 lab=vdd}
T {drives a line input, pair gives 59 ps at tt} 340 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=MNB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 70 0 0 {name=l13 lab=out}
C {lab_pin.sym} 320 130 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 280 100 0 0 {name=l15 lab=mid}
C {lab_pin.sym} 320 100 0 0 {name=l16 lab=vss}
T {sized for an even hold edge} 340 50 0 0 0.2 0.2 {}
