v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=inp}
C {ipin.sym} 300 0 0 1 {name=p2 lab=inn}
C {ipin.sym} 400 0 0 0 {name=p3 lab=clk}
C {iopin.sym} -300 -300 0 0 {name=p4 lab=vdd}
C {iopin.sym} -300 300 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 0 0 0 {name=MINP l=0.2u w=20u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
T {input pair of the comparator} -240 -70 0 0 0.2 0.2 {}
T {drain and tail sit at vdd in reset} -240 50 0 0 0.2 0.2 {}
C {lab_pin.sym} -80 0 2 1 {name=l1 lab=vss}
N -300 0 -120 0 {}
N -80 -30 -80 -300 {}
N -80 30 -60 30 {}
N -60 30 -60 -300 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 1 {name=MINN l=0.2u w=20u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
T {same as MINP} 130 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 80 0 0 0 {name=l2 lab=vss}
N 300 0 120 0 {}
N 80 -30 80 -300 {}
N 80 30 60 30 {}
N 60 30 60 -300 {}
N 400 0 440 0 {}
N 440 -120 440 120 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -200 0 0 {name=MPRE l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {tail precharge} 510 -270 0 0 0.15 0.15 {}
C {lab_pin.sym} 540 -200 2 1 {name=l3 lab=vdd}
N 540 -230 540 -300 {}
N 540 -170 540 -150 {}
N 540 -150 560 -150 {}
N 560 -150 560 -300 {}
N 500 -200 500 -120 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 -200 0 0 {name=MRIP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {integration reset} 610 -270 0 0 0.15 0.15 {}
C {lab_pin.sym} 640 -200 2 1 {name=l4 lab=vdd}
N 640 -230 640 -300 {}
N 640 -170 640 -150 {}
N 640 -150 660 -150 {}
N 660 -150 660 -300 {}
N 600 -200 600 -120 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -200 0 0 {name=MRIN l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {same as MRIP} 710 -270 0 0 0.15 0.15 {}
C {lab_pin.sym} 740 -200 2 1 {name=l5 lab=vdd}
N 740 -230 740 -300 {}
N 740 -170 740 -150 {}
N 740 -150 760 -150 {}
N 760 -150 760 -300 {}
N 700 -200 700 -120 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 -200 0 0 {name=MRLP l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {latch reset} 810 -270 0 0 0.15 0.15 {}
C {lab_pin.sym} 840 -200 2 1 {name=l6 lab=vdd}
N 840 -230 840 -300 {}
N 840 -170 840 -150 {}
N 840 -150 860 -150 {}
N 860 -150 860 -300 {}
N 800 -200 800 -120 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 -200 0 0 {name=MRLN l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {same as MRLP} 910 -270 0 0 0.15 0.15 {}
C {lab_pin.sym} 940 -200 2 1 {name=l7 lab=vdd}
N 940 -230 940 -300 {}
N 940 -170 940 -150 {}
N 940 -150 960 -150 {}
N 960 -150 960 -300 {}
N 900 -200 900 -120 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 -200 0 0 {name=MEQ l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {equaliser} 1010 -270 0 0 0.15 0.15 {}
C {lab_pin.sym} 1040 -200 2 1 {name=l8 lab=vdd}
N 1040 -230 1040 -300 {}
N 1040 -170 1040 -150 {}
N 1040 -150 1060 -150 {}
N 1060 -150 1060 -300 {}
N 1000 -200 1000 -120 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 -200 0 0 {name=MDP1 l=0.14u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {delay chain input} 1110 -270 0 0 0.15 0.15 {}
C {lab_pin.sym} 1140 -200 2 1 {name=l10 lab=vdd}
N 1140 -230 1140 -300 {}
N 1140 -170 1140 -150 {}
N 1140 -150 1160 -150 {}
N 1160 -150 1160 -300 {}
N 1100 -200 1100 -120 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 -200 0 0 {name=MSP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {stop nand input} 1210 -270 0 0 0.15 0.15 {}
C {lab_pin.sym} 1240 -200 2 1 {name=l11 lab=vdd}
N 1240 -230 1240 -300 {}
N 1240 -170 1240 -150 {}
N 1240 -150 1260 -150 {}
N 1260 -150 1260 -300 {}
N 1200 -200 1200 -120 {}
N 440 -120 1200 -120 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 200 0 0 {name=MTAIL l=0.13u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
T {tail switch} 570 150 0 0 0.15 0.15 {}
C {lab_pin.sym} 540 200 2 1 {name=l9 lab=vss}
N 440 120 900 120 {}
N 500 120 500 200 {}
N 540 230 540 300 {}
N 540 170 560 170 {}
N 560 170 560 300 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 200 0 0 {name=MDN1 l=0.14u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {delay chain input} 770 150 0 0 0.15 0.15 {}
C {lab_pin.sym} 740 200 2 1 {name=l12 lab=vss}
N 700 120 700 200 {}
N 740 230 740 300 {}
N 740 170 760 170 {}
N 760 170 760 300 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 200 0 0 {name=MSN1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stop nand input} 970 150 0 0 0.15 0.15 {}
C {lab_pin.sym} 940 200 2 1 {name=l13 lab=vss}
N 900 120 900 200 {}
N 940 230 940 300 {}
N 940 170 960 170 {}
N 960 170 960 300 {}
T {clock-pin devices of the comparator, drain and source on one rail so no current flows} 400 320 0 0 0.2 0.2 {}
N -300 -300 1260 -300 {}
N -300 300 960 300 {}
