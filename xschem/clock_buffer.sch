v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -100 0 0 {name=p1 lab=in}
C {opin.sym} -200 -60 0 0 {name=p2 lab=out}
C {iopin.sym} -200 -20 0 0 {name=p3 lab=vdd}
C {iopin.sym} -200 20 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -40 0 0 {name=M1 l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -40 0 0 {name=l1 lab=in}
C {lab_pin.sym} 20 -70 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -40 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -10 0 0 {name=l4 lab=mid}
T {first stage, 1/4 of the second} 40 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 40 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 40 0 0 {name=l5 lab=in}
C {lab_pin.sym} 20 10 0 0 {name=l6 lab=mid}
C {lab_pin.sym} 20 40 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 70 0 0 {name=l8 lab=vss}
T {P/N 2 for equal edges} 40 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -40 0 0 {name=M3 l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -40 0 0 {name=l9 lab=mid}
C {lab_pin.sym} 320 -70 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 320 -40 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 320 -10 0 0 {name=l12 lab=out}
T {drives 200 fF in 30 ps} 340 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 40 0 0 {name=M4 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 40 0 0 {name=l13 lab=mid}
C {lab_pin.sym} 320 10 0 0 {name=l14 lab=out}
C {lab_pin.sym} 320 40 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 320 70 0 0 {name=l16 lab=vss}
T {P/N 2} 340 30 0 0 0.2 0.2 {}
