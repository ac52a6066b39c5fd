v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=in}
C {opin.sym} -400 -350 0 0 {name=p2 lab=track}
C {opin.sym} -400 -300 0 0 {name=p3 lab=strobe}
C {iopin.sym} -400 -250 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 -200 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MPD1 l=0.37u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 20 -70 0 0 {name=l2 lab=d1}
C {lab_pin.sym} -20 -100 0 0 {name=l3 lab=in}
C {lab_pin.sym} 20 -100 0 0 {name=l4 lab=vdd}
T {chain sets track start, L for 0.45 ns} 40 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MND1 l=0.37u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l5 lab=d1}
C {lab_pin.sym} 20 130 0 0 {name=l6 lab=vss}
C {lab_pin.sym} -20 100 0 0 {name=l7 lab=in}
C {lab_pin.sym} 20 100 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -100 0 0 {name=MPD2 l=0.37u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -130 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 320 -70 0 0 {name=l10 lab=d2}
C {lab_pin.sym} 280 -100 0 0 {name=l11 lab=d1}
C {lab_pin.sym} 320 -100 0 0 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=MND2 l=0.37u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 70 0 0 {name=l13 lab=d2}
C {lab_pin.sym} 320 130 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 280 100 0 0 {name=l15 lab=d1}
C {lab_pin.sym} 320 100 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -100 0 0 {name=MPD3 l=0.37u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -130 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 620 -70 0 0 {name=l18 lab=d3}
C {lab_pin.sym} 580 -100 0 0 {name=l19 lab=d2}
C {lab_pin.sym} 620 -100 0 0 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=MND3 l=0.37u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 70 0 0 {name=l21 lab=d3}
C {lab_pin.sym} 620 130 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 580 100 0 0 {name=l23 lab=d2}
C {lab_pin.sym} 620 100 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -100 0 0 {name=MPD4 l=0.37u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -130 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 920 -70 0 0 {name=l26 lab=d4}
C {lab_pin.sym} 880 -100 0 0 {name=l27 lab=d3}
C {lab_pin.sym} 920 -100 0 0 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 100 0 0 {name=MND4 l=0.37u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 70 0 0 {name=l29 lab=d4}
C {lab_pin.sym} 920 130 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 880 100 0 0 {name=l31 lab=d3}
C {lab_pin.sym} 920 100 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -100 0 0 {name=MPA l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -130 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 1420 -70 0 0 {name=l34 lab=nd}
C {lab_pin.sym} 1380 -100 0 0 {name=l35 lab=in}
C {lab_pin.sym} 1420 -100 0 0 {name=l36 lab=vdd}
T {sampling edge, fast pull-up} 1440 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -100 0 0 {name=MPB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -130 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 1720 -70 0 0 {name=l38 lab=nd}
C {lab_pin.sym} 1680 -100 0 0 {name=l39 lab=d4}
C {lab_pin.sym} 1720 -100 0 0 {name=l40 lab=vdd}
T {track rise, not critical} 1740 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 100 0 0 {name=MNA l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 70 0 0 {name=l41 lab=nd}
C {lab_pin.sym} 1420 130 0 0 {name=l42 lab=m}
C {lab_pin.sym} 1380 100 0 0 {name=l43 lab=in}
C {lab_pin.sym} 1420 100 0 0 {name=l44 lab=vss}
T {2x for series stack} 1440 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 300 0 0 {name=MNB l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 270 0 0 {name=l45 lab=m}
C {lab_pin.sym} 1420 330 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 1380 300 0 0 {name=l47 lab=d4}
C {lab_pin.sym} 1420 300 0 0 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -100 0 0 {name=MPT l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -130 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 2020 -70 0 0 {name=l50 lab=track}
C {lab_pin.sym} 1980 -100 0 0 {name=l51 lab=nd}
C {lab_pin.sym} 2020 -100 0 0 {name=l52 lab=vdd}
T {30 ps track fall into 50 fF} 2040 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 100 0 0 {name=MNT l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 70 0 0 {name=l53 lab=track}
C {lab_pin.sym} 2020 130 0 0 {name=l54 lab=vss}
C {lab_pin.sym} 1980 100 0 0 {name=l55 lab=nd}
C {lab_pin.sym} 2020 100 0 0 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -220 0 0 {name=MPR l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 -250 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 2320 -190 0 0 {name=l66 lab=sr}
C {lab_pin.sym} 2280 -220 0 0 {name=l67 lab=in}
C {lab_pin.sym} 2320 -220 0 0 {name=l68 lab=vdd}
T {strobe ends as soon as in rises} 2340 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -100 0 0 {name=MPS l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 -130 0 0 {name=l57 lab=sr}
C {lab_pin.sym} 2320 -70 0 0 {name=l58 lab=strobe}
C {lab_pin.sym} 2280 -100 0 0 {name=l59 lab=track}
C {lab_pin.sym} 2320 -100 0 0 {name=l60 lab=vdd}
T {late input next to output} 2340 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 100 0 0 {name=MNS l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 70 0 0 {name=l61 lab=strobe}
C {lab_pin.sym} 2320 130 0 0 {name=l62 lab=vss}
C {lab_pin.sym} 2280 100 0 0 {name=l63 lab=track}
C {lab_pin.sym} 2320 100 0 0 {name=l64 lab=vss}
T {NOR pull-down} 2340 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 100 0 0 {name=MNR l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 70 0 0 {name=l69 lab=strobe}
C {lab_pin.sym} 2520 130 0 0 {name=l70 lab=vss}
C {lab_pin.sym} 2480 100 0 0 {name=l71 lab=in}
C {lab_pin.sym} 2520 100 0 0 {name=l72 lab=vss}
T {comparator resets before the read} 2540 90 0 0 0.2 0.2 {}
