v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -500 -600 0 0 {name=p1 lab=a}
C {opin.sym} -350 -560 0 0 {name=p2 lab=y}
C {iopin.sym} -350 -520 0 0 {name=p3 lab=vdd}
C {iopin.sym} -350 -480 0 0 {name=p4 lab=vss}
T {Clock inverter} -500 -700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=M1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 -60 40 -60 {}
C {lab_pin.sym} 40 -60 0 1 {name=l1 lab=vdd}
T {P/N 2 for equal edges} 50 -85 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=M2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 60 40 60 {}
C {lab_pin.sym} 40 60 0 1 {name=l2 lab=vss}
T {drives five flop clocks in 30 ps, input 7 fF} 50 65 0 0 0.2 0.2 {}
N 20 -90 20 -200 {}
N 20 90 20 200 {}
N -20 -60 -60 -60 {}
N -20 60 -60 60 {}
N -60 -60 -60 0 {}
N -60 0 -60 60 {}
N -60 0 -80 0 {}
C {lab_pin.sym} -80 0 0 0 {name=l3 lab=a}
N 20 -30 20 0 {}
N 20 0 20 30 {}
N 20 0 80 0 {}
C {lab_pin.sym} 80 0 0 1 {name=l4 lab=y}
N -60 -200 20 -200 {}
C {lab_pin.sym} -60 -200 0 0 {name=l5 lab=vdd}
N -60 200 20 200 {}
C {lab_pin.sym} -60 200 0 0 {name=l6 lab=vss}
