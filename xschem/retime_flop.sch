v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=d}
C {ipin.sym} -400 -350 0 0 {name=p2 lab=clk}
C {opin.sym} -400 -300 0 0 {name=p3 lab=q}
C {iopin.sym} -400 -250 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 -200 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -150 0 0 {name=MP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -180 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 20 -120 0 0 {name=l2 lab=x1}
C {lab_pin.sym} -20 -150 0 0 {name=l3 lab=d}
C {lab_pin.sym} 20 -150 0 0 {name=l4 lab=vdd}
T {input stage, 2x for series} 40 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 50 0 0 {name=MP2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 20 0 0 {name=l5 lab=x1}
C {lab_pin.sym} 20 80 0 0 {name=l6 lab=a}
C {lab_pin.sym} -20 50 0 0 {name=l7 lab=clk}
C {lab_pin.sym} 20 50 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 250 0 0 {name=MN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 220 0 0 {name=l9 lab=a}
C {lab_pin.sym} 20 280 0 0 {name=l10 lab=vss}
C {lab_pin.sym} -20 250 0 0 {name=l11 lab=d}
C {lab_pin.sym} 20 250 0 0 {name=l12 lab=vss}
T {light load on the phase line} 40 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -150 0 0 {name=MP3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -180 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 320 -120 0 0 {name=l14 lab=b}
C {lab_pin.sym} 280 -150 0 0 {name=l15 lab=clk}
C {lab_pin.sym} 320 -150 0 0 {name=l16 lab=vdd}
T {precharges b in half a period} 340 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 50 0 0 {name=MN2 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 20 0 0 {name=l17 lab=b}
C {lab_pin.sym} 320 80 0 0 {name=l18 lab=y1}
C {lab_pin.sym} 280 50 0 0 {name=l19 lab=a}
C {lab_pin.sym} 320 50 0 0 {name=l20 lab=vss}
T {b falls before qb glitches} 340 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 250 0 0 {name=MN3 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 220 0 0 {name=l21 lab=y1}
C {lab_pin.sym} 320 280 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 280 250 0 0 {name=l23 lab=clk}
C {lab_pin.sym} 320 250 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -150 0 0 {name=MP4 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -180 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 620 -120 0 0 {name=l26 lab=qb}
C {lab_pin.sym} 580 -150 0 0 {name=l27 lab=b}
C {lab_pin.sym} 620 -150 0 0 {name=l28 lab=vdd}
T {fast qb rise, sampling edge} 640 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 50 0 0 {name=MN4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 20 0 0 {name=l29 lab=qb}
C {lab_pin.sym} 620 80 0 0 {name=l30 lab=y2}
C {lab_pin.sym} 580 50 0 0 {name=l31 lab=clk}
C {lab_pin.sym} 620 50 0 0 {name=l32 lab=vss}
T {weak, limits qb glitch} 640 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 250 0 0 {name=MN5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 220 0 0 {name=l33 lab=y2}
C {lab_pin.sym} 620 280 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 580 250 0 0 {name=l35 lab=b}
C {lab_pin.sym} 620 250 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -150 0 0 {name=MP5 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -180 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 920 -120 0 0 {name=l38 lab=q}
C {lab_pin.sym} 880 -150 0 0 {name=l39 lab=qb}
C {lab_pin.sym} 920 -150 0 0 {name=l40 lab=vdd}
T {drives delay line input} 940 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 50 0 0 {name=MN6 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 20 0 0 {name=l41 lab=q}
C {lab_pin.sym} 920 80 0 0 {name=l42 lab=vss}
C {lab_pin.sym} 880 50 0 0 {name=l43 lab=qb}
C {lab_pin.sym} 920 50 0 0 {name=l44 lab=vss}
