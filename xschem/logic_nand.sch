v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -500 -600 0 0 {name=p1 lab=a}
C {ipin.sym} -500 -560 0 0 {name=p2 lab=b}
C {opin.sym} -350 -520 0 0 {name=p3 lab=y}
C {iopin.sym} -350 -480 0 0 {name=p4 lab=vdd}
C {iopin.sym} -350 -440 0 0 {name=p5 lab=vss}
T {Two-input NAND} -500 -700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=M1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 -60 40 -60 {}
C {lab_pin.sym} 40 -60 0 1 {name=l1 lab=vdd}
T {parallel pull-ups} 50 -85 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 -60 0 0 {name=M2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 140 -60 160 -60 {}
C {lab_pin.sym} 160 -60 0 1 {name=l2 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=M3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 60 40 60 {}
C {lab_pin.sym} 40 60 0 1 {name=l3 lab=vss}
T {series pair at 2x for equal edges} 50 65 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 140 0 0 {name=M4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 140 40 140 {}
C {lab_pin.sym} 40 140 0 1 {name=l4 lab=vss}
N 20 90 20 110 {}
N 20 -90 20 -200 {}
N 140 -90 140 -200 {}
N 20 170 20 200 {}
N -20 -60 -60 -60 {}
N -20 60 -60 60 {}
N -60 -60 -60 0 {}
N -60 0 -60 60 {}
N -60 0 -80 0 {}
C {lab_pin.sym} -80 0 0 0 {name=l5 lab=a}
N 100 -60 80 -60 {}
C {lab_pin.sym} 80 -60 0 0 {name=l6 lab=b}
N -20 140 -40 140 {}
C {lab_pin.sym} -40 140 0 0 {name=l7 lab=b}
N 20 -30 20 0 {}
N 20 0 20 30 {}
N 20 0 140 0 {}
N 140 -30 140 0 {}
N 140 0 200 0 {}
C {lab_pin.sym} 200 0 0 1 {name=l8 lab=y}
N -60 -200 20 -200 {}
N 20 -200 140 -200 {}
C {lab_pin.sym} -60 -200 0 0 {name=l9 lab=vdd}
N -60 200 20 200 {}
C {lab_pin.sym} -60 200 0 0 {name=l10 lab=vss}
