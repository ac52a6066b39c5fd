v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=in}
C {opin.sym} 600 0 0 0 {name=p2 lab=out}
C {iopin.sym} -200 -300 0 0 {name=p3 lab=vdd}
C {iopin.sym} -200 300 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -120 0 0 {name=MP1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -120 2 1 {name=l5 lab=vdd}
T {light load on the clock pin} 40 -165 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 120 0 0 {name=MN1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 120 2 1 {name=l6 lab=vss}
N 20 -150 20 -300 {}
N 20 150 20 300 {}
N 20 -90 20 0 {}
N 20 0 20 90 {}
N -20 -120 -20 0 {}
N -20 0 -20 120 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -120 0 0 {name=MP2 l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -120 2 1 {name=l7 lab=vdd}
T {five line inputs, about 300 fF} 340 -165 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 120 0 0 {name=MN2 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 120 2 1 {name=l8 lab=vss}
N 320 -150 320 -300 {}
N 320 150 320 300 {}
N 320 -90 320 0 {}
N 320 0 320 90 {}
N 280 -120 280 0 {}
N 280 0 280 120 {}
N -200 0 -20 0 {}
N 20 0 280 0 {}
C {lab_pin.sym} 20 0 0 0 {name=l9 lab=mid}
N 320 0 600 0 {}
N -200 -300 320 -300 {}
N -200 300 320 300 {}
