v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -500 -600 0 0 {name=p1 lab=d}
C {ipin.sym} -500 -560 0 0 {name=p2 lab=clk}
C {opin.sym} -350 -520 0 0 {name=p3 lab=q}
C {iopin.sym} -350 -480 0 0 {name=p4 lab=vdd}
C {iopin.sym} -350 -440 0 0 {name=p5 lab=vss}
T {True-single-phase flop, rising edge, static output} -500 -700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -140 0 0 {name=M1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 -140 40 -140 {}
C {lab_pin.sym} 40 -140 0 1 {name=l1 lab=vdd}
T {series pair 2x, light load on d} 50 -165 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=M2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 -60 40 -60 {}
C {lab_pin.sym} 40 -60 0 1 {name=l2 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=M3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 60 40 60 {}
C {lab_pin.sym} 40 60 0 1 {name=l3 lab=vss}
T {minimum} 50 65 0 0 0.2 0.2 {}
N 20 -110 20 -90 {}
N 20 -170 20 -200 {}
N 20 90 20 200 {}
N -20 -140 -60 -140 {}
N -20 60 -60 60 {}
N -60 -140 -60 -40 {}
N -60 -40 -60 60 {}
N -60 -40 -80 -40 {}
C {lab_pin.sym} -80 -40 0 0 {name=l4 lab=d}
N -20 -60 -40 -60 {}
C {lab_pin.sym} -40 -60 0 0 {name=l5 lab=clk}
N 20 -30 20 0 {}
N 20 0 20 30 {}
N 20 0 80 0 {}
N 80 0 140 0 {}
C {lab_pin.sym} 80 0 0 1 {name=l6 lab=s1}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -60 0 0 {name=M4 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 220 -60 240 -60 {}
C {lab_pin.sym} 240 -60 0 1 {name=l7 lab=vdd}
T {precharges in half a period} 250 -85 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 60 0 0 {name=M5 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 220 60 240 60 {}
C {lab_pin.sym} 240 60 0 1 {name=l8 lab=vss}
T {discharge beats stage 3 droop} 250 65 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 140 0 0 {name=M6 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 220 140 240 140 {}
C {lab_pin.sym} 240 140 0 1 {name=l9 lab=vss}
N 220 90 220 110 {}
N 220 -90 220 -200 {}
N 220 170 220 200 {}
N 180 -60 160 -60 {}
C {lab_pin.sym} 160 -60 0 0 {name=l10 lab=clk}
N 180 140 160 140 {}
C {lab_pin.sym} 160 140 0 0 {name=l11 lab=clk}
N 140 0 140 60 {}
N 140 60 180 60 {}
N 220 -30 220 0 {}
N 220 0 220 30 {}
N 220 0 280 0 {}
N 280 0 340 0 {}
C {lab_pin.sym} 280 0 0 1 {name=l12 lab=s2}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -60 0 0 {name=M7 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 420 -60 440 -60 {}
C {lab_pin.sym} 440 -60 0 1 {name=l13 lab=vdd}
T {restores q low} 450 -85 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 60 0 0 {name=M8 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 420 60 440 60 {}
C {lab_pin.sym} 440 60 0 1 {name=l14 lab=vss}
T {half of stage 2, limits droop} 450 65 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 140 0 0 {name=M9 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 420 140 440 140 {}
C {lab_pin.sym} 440 140 0 1 {name=l15 lab=vss}
N 420 90 420 110 {}
N 420 -90 420 -200 {}
N 420 170 420 200 {}
N 380 140 360 140 {}
C {lab_pin.sym} 360 140 0 0 {name=l16 lab=clk}
N 340 0 340 -60 {}
N 340 -60 380 -60 {}
N 340 0 340 60 {}
N 340 60 380 60 {}
N 420 -30 420 0 {}
N 420 0 420 30 {}
N 420 0 480 0 {}
N 480 0 540 0 {}
C {lab_pin.sym} 480 0 0 1 {name=l17 lab=s3}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -60 0 0 {name=M10 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 620 -60 640 -60 {}
C {lab_pin.sym} 640 -60 0 1 {name=l18 lab=vdd}
T {P/N 2} 650 -85 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 60 0 0 {name=M11 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 620 60 640 60 {}
C {lab_pin.sym} 640 60 0 1 {name=l19 lab=vss}
T {drives 15 fF of wire and logic} 650 65 0 0 0.2 0.2 {}
N 620 -90 620 -200 {}
N 620 90 620 200 {}
N 540 0 540 -60 {}
N 540 -60 580 -60 {}
N 540 0 540 60 {}
N 540 60 580 60 {}
N 620 -30 620 0 {}
N 620 0 620 30 {}
N 620 0 680 0 {}
C {lab_pin.sym} 680 0 0 1 {name=l20 lab=q}
N -60 -200 20 -200 {}
N 20 -200 220 -200 {}
N 220 -200 420 -200 {}
N 420 -200 620 -200 {}
C {lab_pin.sym} -60 -200 0 0 {name=l21 lab=vdd}
N -60 200 20 200 {}
N 20 200 220 200 {}
N 220 200 420 200 {}
N 420 200 620 200 {}
C {lab_pin.sym} -60 200 0 0 {name=l22 lab=vss}
