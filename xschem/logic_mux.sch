v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -500 -600 0 0 {name=p1 lab=a}
C {ipin.sym} -500 -560 0 0 {name=p2 lab=b}
C {ipin.sym} -500 -520 0 0 {name=p3 lab=s}
C {ipin.sym} -500 -480 0 0 {name=p4 lab=sb}
C {opin.sym} -350 -440 0 0 {name=p5 lab=y}
C {iopin.sym} -350 -400 0 0 {name=p6 lab=vdd}
C {iopin.sym} -350 -360 0 0 {name=p7 lab=vss}
T {Transmission-gate multiplexer, y is a while s is low and b while s is high} -500 -750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 0 40 0 {}
C {lab_pin.sym} 40 0 0 1 {name=l1 lab=vss}
T {minimum, drives one flop input} 50 5 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 0 0 0 {name=M2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 120 0 140 0 {}
C {lab_pin.sym} 140 0 0 1 {name=l2 lab=vdd}
T {2x for the weaker hole mobility} 150 -25 0 0 0.2 0.2 {}
N -20 0 -40 0 {}
C {lab_pin.sym} -40 0 0 0 {name=l3 lab=sb}
N 80 0 60 0 {}
C {lab_pin.sym} 60 0 0 0 {name=l4 lab=s}
N 20 -30 20 -60 {}
N 20 -60 70 -60 {}
N 70 -60 120 -60 {}
N 120 -60 120 -30 {}
N 70 -60 70 -100 {}
C {lab_pin.sym} 70 -100 0 0 {name=l5 lab=a}
N 20 30 20 60 {}
N 20 60 70 60 {}
N 70 60 120 60 {}
N 120 60 120 30 {}
N 70 60 70 100 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 320 0 340 0 {}
C {lab_pin.sym} 340 0 0 1 {name=l6 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 420 0 440 0 {}
C {lab_pin.sym} 440 0 0 1 {name=l7 lab=vdd}
N 280 0 260 0 {}
C {lab_pin.sym} 260 0 0 0 {name=l8 lab=s}
N 380 0 360 0 {}
C {lab_pin.sym} 360 0 0 0 {name=l9 lab=sb}
N 320 -30 320 -60 {}
N 320 -60 370 -60 {}
N 370 -60 420 -60 {}
N 420 -60 420 -30 {}
N 370 -60 370 -100 {}
C {lab_pin.sym} 370 -100 0 0 {name=l10 lab=b}
N 320 30 320 60 {}
N 320 60 370 60 {}
N 370 60 420 60 {}
N 420 60 420 30 {}
N 370 60 370 100 {}
N 70 100 370 100 {}
N 370 100 470 100 {}
C {lab_pin.sym} 470 100 0 1 {name=l11 lab=y}
