v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=in}
C {opin.sym} -400 -350 0 0 {name=p2 lab=out}
C {ipin.sym} -400 -300 0 0 {name=p3 lab=code[5:0]}
C {iopin.sym} -400 -250 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 -200 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 20 -70 0 0 {name=l2 lab=n1}
C {lab_pin.sym} -20 -100 0 0 {name=l3 lab=in}
C {lab_pin.sym} 20 -100 0 0 {name=l4 lab=vdd}
T {sets step with unit size} 40 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l5 lab=n1}
C {lab_pin.sym} 20 130 0 0 {name=l6 lab=vss}
C {lab_pin.sym} -20 100 0 0 {name=l7 lab=in}
C {lab_pin.sym} 20 100 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -100 0 0 {name=MP2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -130 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 320 -70 0 0 {name=l10 lab=n2}
C {lab_pin.sym} 280 -100 0 0 {name=l11 lab=n1}
C {lab_pin.sym} 320 -100 0 0 {name=l12 lab=vdd}
T {small, keeps n1 load low} 340 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=MN2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 70 0 0 {name=l13 lab=n2}
C {lab_pin.sym} 320 130 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 280 100 0 0 {name=l15 lab=n1}
C {lab_pin.sym} 320 100 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -100 0 0 {name=MP3 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -130 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 620 -70 0 0 {name=l18 lab=n3}
C {lab_pin.sym} 580 -100 0 0 {name=l19 lab=n2}
C {lab_pin.sym} 620 -100 0 0 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=MN3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 70 0 0 {name=l21 lab=n3}
C {lab_pin.sym} 620 130 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 580 100 0 0 {name=l23 lab=n2}
C {lab_pin.sym} 620 100 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -100 0 0 {name=MP4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -130 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 920 -70 0 0 {name=l26 lab=out}
C {lab_pin.sym} 880 -100 0 0 {name=l27 lab=n3}
C {lab_pin.sym} 920 -100 0 0 {name=l28 lab=vdd}
T {drives switch driver} 940 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 100 0 0 {name=MN4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 70 0 0 {name=l29 lab=out}
C {lab_pin.sym} 920 130 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 880 100 0 0 {name=l31 lab=n3}
C {lab_pin.sym} 920 100 0 0 {name=l32 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=C1 model=cap_cmim w=6.3e-6 l=6.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l33 lab=n1}
C {lab_pin.sym} 1200 30 0 0 {name=l34 lab=vss}
T {60 fF, linearizes step} 1240 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -100 0 0 {name=MPB0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -130 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 1520 -70 0 0 {name=l36 lab=sd0}
C {lab_pin.sym} 1480 -100 0 0 {name=l37 lab=code[0]}
C {lab_pin.sym} 1520 -100 0 0 {name=l38 lab=vdd}
T {1 x, holds bit 0 line} 1540 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 100 0 0 {name=MNB0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 70 0 0 {name=l39 lab=sd0}
C {lab_pin.sym} 1520 130 0 0 {name=l40 lab=vss}
C {lab_pin.sym} 1480 100 0 0 {name=l41 lab=code[0]}
C {lab_pin.sym} 1520 100 0 0 {name=l42 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -100 0 0 {name=MPB1 l=0.13u w=0.3u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -130 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 1820 -70 0 0 {name=l44 lab=sd1}
C {lab_pin.sym} 1780 -100 0 0 {name=l45 lab=code[1]}
C {lab_pin.sym} 1820 -100 0 0 {name=l46 lab=vdd}
T {2 x} 1840 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 100 0 0 {name=MNB1 l=0.13u w=0.5u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 70 0 0 {name=l47 lab=sd1}
C {lab_pin.sym} 1820 130 0 0 {name=l48 lab=vss}
C {lab_pin.sym} 1780 100 0 0 {name=l49 lab=code[1]}
C {lab_pin.sym} 1820 100 0 0 {name=l50 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -100 0 0 {name=MPB2 l=0.13u w=0.3u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -130 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 2120 -70 0 0 {name=l52 lab=sd2}
C {lab_pin.sym} 2080 -100 0 0 {name=l53 lab=code[2]}
C {lab_pin.sym} 2120 -100 0 0 {name=l54 lab=vdd}
T {4 x} 2140 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 100 0 0 {name=MNB2 l=0.13u w=0.5u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 70 0 0 {name=l55 lab=sd2}
C {lab_pin.sym} 2120 130 0 0 {name=l56 lab=vss}
C {lab_pin.sym} 2080 100 0 0 {name=l57 lab=code[2]}
C {lab_pin.sym} 2120 100 0 0 {name=l58 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -100 0 0 {name=MPB3 l=0.13u w=0.3u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -130 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 2420 -70 0 0 {name=l60 lab=sd3}
C {lab_pin.sym} 2380 -100 0 0 {name=l61 lab=code[3]}
C {lab_pin.sym} 2420 -100 0 0 {name=l62 lab=vdd}
T {8 x} 2440 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 100 0 0 {name=MNB3 l=0.13u w=0.5u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 70 0 0 {name=l63 lab=sd3}
C {lab_pin.sym} 2420 130 0 0 {name=l64 lab=vss}
C {lab_pin.sym} 2380 100 0 0 {name=l65 lab=code[3]}
C {lab_pin.sym} 2420 100 0 0 {name=l66 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -100 0 0 {name=MPB4 l=0.13u w=0.3u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 -130 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 2720 -70 0 0 {name=l68 lab=sd4}
C {lab_pin.sym} 2680 -100 0 0 {name=l69 lab=code[4]}
C {lab_pin.sym} 2720 -100 0 0 {name=l70 lab=vdd}
T {16 x} 2740 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 100 0 0 {name=MNB4 l=0.13u w=0.5u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 70 0 0 {name=l71 lab=sd4}
C {lab_pin.sym} 2720 130 0 0 {name=l72 lab=vss}
C {lab_pin.sym} 2680 100 0 0 {name=l73 lab=code[4]}
C {lab_pin.sym} 2720 100 0 0 {name=l74 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -100 0 0 {name=MPB5 l=0.13u w=0.3u ng=1 m=32 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -130 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 3020 -70 0 0 {name=l76 lab=sd5}
C {lab_pin.sym} 2980 -100 0 0 {name=l77 lab=code[5]}
C {lab_pin.sym} 3020 -100 0 0 {name=l78 lab=vdd}
T {32 x} 3040 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 100 0 0 {name=MNB5 l=0.13u w=0.5u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 70 0 0 {name=l79 lab=sd5}
C {lab_pin.sym} 3020 130 0 0 {name=l80 lab=vss}
C {lab_pin.sym} 2980 100 0 0 {name=l81 lab=code[5]}
C {lab_pin.sym} 3020 100 0 0 {name=l82 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MU0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l83 lab=sd0}
C {lab_pin.sym} 20 630 0 0 {name=l84 lab=sd0}
C {lab_pin.sym} -20 600 0 0 {name=l85 lab=n1}
C {lab_pin.sym} 20 600 0 0 {name=l86 lab=vss}
T {0.3 ps step at ff, 0 C} 40 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 600 0 0 {name=MU1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 570 0 0 {name=l87 lab=sd1}
C {lab_pin.sym} 220 630 0 0 {name=l88 lab=sd1}
C {lab_pin.sym} 180 600 0 0 {name=l89 lab=n1}
C {lab_pin.sym} 220 600 0 0 {name=l90 lab=vss}
T {unit, bit 1} 240 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=MU2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l91 lab=sd1}
C {lab_pin.sym} 420 630 0 0 {name=l92 lab=sd1}
C {lab_pin.sym} 380 600 0 0 {name=l93 lab=n1}
C {lab_pin.sym} 420 600 0 0 {name=l94 lab=vss}
T {unit, bit 1} 440 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=MU3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l95 lab=sd2}
C {lab_pin.sym} 620 630 0 0 {name=l96 lab=sd2}
C {lab_pin.sym} 580 600 0 0 {name=l97 lab=n1}
C {lab_pin.sym} 620 600 0 0 {name=l98 lab=vss}
T {unit, bit 2} 640 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=MU4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 0 {name=l99 lab=sd2}
C {lab_pin.sym} 820 630 0 0 {name=l100 lab=sd2}
C {lab_pin.sym} 780 600 0 0 {name=l101 lab=n1}
C {lab_pin.sym} 820 600 0 0 {name=l102 lab=vss}
T {unit, bit 2} 840 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 600 0 0 {name=MU5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 570 0 0 {name=l103 lab=sd2}
C {lab_pin.sym} 1020 630 0 0 {name=l104 lab=sd2}
C {lab_pin.sym} 980 600 0 0 {name=l105 lab=n1}
C {lab_pin.sym} 1020 600 0 0 {name=l106 lab=vss}
T {unit, bit 2} 1040 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=MU6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l107 lab=sd2}
C {lab_pin.sym} 1220 630 0 0 {name=l108 lab=sd2}
C {lab_pin.sym} 1180 600 0 0 {name=l109 lab=n1}
C {lab_pin.sym} 1220 600 0 0 {name=l110 lab=vss}
T {unit, bit 2} 1240 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 600 0 0 {name=MU7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 570 0 0 {name=l111 lab=sd3}
C {lab_pin.sym} 1420 630 0 0 {name=l112 lab=sd3}
C {lab_pin.sym} 1380 600 0 0 {name=l113 lab=n1}
C {lab_pin.sym} 1420 600 0 0 {name=l114 lab=vss}
T {unit, bit 3} 1440 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 600 0 0 {name=MU8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 570 0 0 {name=l115 lab=sd3}
C {lab_pin.sym} 1620 630 0 0 {name=l116 lab=sd3}
C {lab_pin.sym} 1580 600 0 0 {name=l117 lab=n1}
C {lab_pin.sym} 1620 600 0 0 {name=l118 lab=vss}
T {unit, bit 3} 1640 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 600 0 0 {name=MU9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 570 0 0 {name=l119 lab=sd3}
C {lab_pin.sym} 1820 630 0 0 {name=l120 lab=sd3}
C {lab_pin.sym} 1780 600 0 0 {name=l121 lab=n1}
C {lab_pin.sym} 1820 600 0 0 {name=l122 lab=vss}
T {unit, bit 3} 1840 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 600 0 0 {name=MU10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 570 0 0 {name=l123 lab=sd3}
C {lab_pin.sym} 2020 630 0 0 {name=l124 lab=sd3}
C {lab_pin.sym} 1980 600 0 0 {name=l125 lab=n1}
C {lab_pin.sym} 2020 600 0 0 {name=l126 lab=vss}
T {unit, bit 3} 2040 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 600 0 0 {name=MU11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 570 0 0 {name=l127 lab=sd3}
C {lab_pin.sym} 2220 630 0 0 {name=l128 lab=sd3}
C {lab_pin.sym} 2180 600 0 0 {name=l129 lab=n1}
C {lab_pin.sym} 2220 600 0 0 {name=l130 lab=vss}
T {unit, bit 3} 2240 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 600 0 0 {name=MU12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 570 0 0 {name=l131 lab=sd3}
C {lab_pin.sym} 2420 630 0 0 {name=l132 lab=sd3}
C {lab_pin.sym} 2380 600 0 0 {name=l133 lab=n1}
C {lab_pin.sym} 2420 600 0 0 {name=l134 lab=vss}
T {unit, bit 3} 2440 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 600 0 0 {name=MU13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 570 0 0 {name=l135 lab=sd3}
C {lab_pin.sym} 2620 630 0 0 {name=l136 lab=sd3}
C {lab_pin.sym} 2580 600 0 0 {name=l137 lab=n1}
C {lab_pin.sym} 2620 600 0 0 {name=l138 lab=vss}
T {unit, bit 3} 2640 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 600 0 0 {name=MU14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 570 0 0 {name=l139 lab=sd3}
C {lab_pin.sym} 2820 630 0 0 {name=l140 lab=sd3}
C {lab_pin.sym} 2780 600 0 0 {name=l141 lab=n1}
C {lab_pin.sym} 2820 600 0 0 {name=l142 lab=vss}
T {unit, bit 3} 2840 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 600 0 0 {name=MU15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 570 0 0 {name=l143 lab=sd4}
C {lab_pin.sym} 3020 630 0 0 {name=l144 lab=sd4}
C {lab_pin.sym} 2980 600 0 0 {name=l145 lab=n1}
C {lab_pin.sym} 3020 600 0 0 {name=l146 lab=vss}
T {unit, bit 4} 3040 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 850 0 0 {name=MU16 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 820 0 0 {name=l147 lab=sd4}
C {lab_pin.sym} 20 880 0 0 {name=l148 lab=sd4}
C {lab_pin.sym} -20 850 0 0 {name=l149 lab=n1}
C {lab_pin.sym} 20 850 0 0 {name=l150 lab=vss}
T {unit, bit 4} 40 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 850 0 0 {name=MU17 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 820 0 0 {name=l151 lab=sd4}
C {lab_pin.sym} 220 880 0 0 {name=l152 lab=sd4}
C {lab_pin.sym} 180 850 0 0 {name=l153 lab=n1}
C {lab_pin.sym} 220 850 0 0 {name=l154 lab=vss}
T {unit, bit 4} 240 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 850 0 0 {name=MU18 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 820 0 0 {name=l155 lab=sd4}
C {lab_pin.sym} 420 880 0 0 {name=l156 lab=sd4}
C {lab_pin.sym} 380 850 0 0 {name=l157 lab=n1}
C {lab_pin.sym} 420 850 0 0 {name=l158 lab=vss}
T {unit, bit 4} 440 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 850 0 0 {name=MU19 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 820 0 0 {name=l159 lab=sd4}
C {lab_pin.sym} 620 880 0 0 {name=l160 lab=sd4}
C {lab_pin.sym} 580 850 0 0 {name=l161 lab=n1}
C {lab_pin.sym} 620 850 0 0 {name=l162 lab=vss}
T {unit, bit 4} 640 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 850 0 0 {name=MU20 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 820 0 0 {name=l163 lab=sd4}
C {lab_pin.sym} 820 880 0 0 {name=l164 lab=sd4}
C {lab_pin.sym} 780 850 0 0 {name=l165 lab=n1}
C {lab_pin.sym} 820 850 0 0 {name=l166 lab=vss}
T {unit, bit 4} 840 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 850 0 0 {name=MU21 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 820 0 0 {name=l167 lab=sd4}
C {lab_pin.sym} 1020 880 0 0 {name=l168 lab=sd4}
C {lab_pin.sym} 980 850 0 0 {name=l169 lab=n1}
C {lab_pin.sym} 1020 850 0 0 {name=l170 lab=vss}
T {unit, bit 4} 1040 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 850 0 0 {name=MU22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 820 0 0 {name=l171 lab=sd4}
C {lab_pin.sym} 1220 880 0 0 {name=l172 lab=sd4}
C {lab_pin.sym} 1180 850 0 0 {name=l173 lab=n1}
C {lab_pin.sym} 1220 850 0 0 {name=l174 lab=vss}
T {unit, bit 4} 1240 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 850 0 0 {name=MU23 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 820 0 0 {name=l175 lab=sd4}
C {lab_pin.sym} 1420 880 0 0 {name=l176 lab=sd4}
C {lab_pin.sym} 1380 850 0 0 {name=l177 lab=n1}
C {lab_pin.sym} 1420 850 0 0 {name=l178 lab=vss}
T {unit, bit 4} 1440 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 850 0 0 {name=MU24 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 820 0 0 {name=l179 lab=sd4}
C {lab_pin.sym} 1620 880 0 0 {name=l180 lab=sd4}
C {lab_pin.sym} 1580 850 0 0 {name=l181 lab=n1}
C {lab_pin.sym} 1620 850 0 0 {name=l182 lab=vss}
T {unit, bit 4} 1640 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 850 0 0 {name=MU25 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 820 0 0 {name=l183 lab=sd4}
C {lab_pin.sym} 1820 880 0 0 {name=l184 lab=sd4}
C {lab_pin.sym} 1780 850 0 0 {name=l185 lab=n1}
C {lab_pin.sym} 1820 850 0 0 {name=l186 lab=vss}
T {unit, bit 4} 1840 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 850 0 0 {name=MU26 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 820 0 0 {name=l187 lab=sd4}
C {lab_pin.sym} 2020 880 0 0 {name=l188 lab=sd4}
C {lab_pin.sym} 1980 850 0 0 {name=l189 lab=n1}
C {lab_pin.sym} 2020 850 0 0 {name=l190 lab=vss}
T {unit, bit 4} 2040 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 850 0 0 {name=MU27 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 820 0 0 {name=l191 lab=sd4}
C {lab_pin.sym} 2220 880 0 0 {name=l192 lab=sd4}
C {lab_pin.sym} 2180 850 0 0 {name=l193 lab=n1}
C {lab_pin.sym} 2220 850 0 0 {name=l194 lab=vss}
T {unit, bit 4} 2240 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 850 0 0 {name=MU28 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 820 0 0 {name=l195 lab=sd4}
C {lab_pin.sym} 2420 880 0 0 {name=l196 lab=sd4}
C {lab_pin.sym} 2380 850 0 0 {name=l197 lab=n1}
C {lab_pin.sym} 2420 850 0 0 {name=l198 lab=vss}
T {unit, bit 4} 2440 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 850 0 0 {name=MU29 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 820 0 0 {name=l199 lab=sd4}
C {lab_pin.sym} 2620 880 0 0 {name=l200 lab=sd4}
C {lab_pin.sym} 2580 850 0 0 {name=l201 lab=n1}
C {lab_pin.sym} 2620 850 0 0 {name=l202 lab=vss}
T {unit, bit 4} 2640 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 850 0 0 {name=MU30 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 820 0 0 {name=l203 lab=sd4}
C {lab_pin.sym} 2820 880 0 0 {name=l204 lab=sd4}
C {lab_pin.sym} 2780 850 0 0 {name=l205 lab=n1}
C {lab_pin.sym} 2820 850 0 0 {name=l206 lab=vss}
T {unit, bit 4} 2840 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 850 0 0 {name=MU31 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 820 0 0 {name=l207 lab=sd5}
C {lab_pin.sym} 3020 880 0 0 {name=l208 lab=sd5}
C {lab_pin.sym} 2980 850 0 0 {name=l209 lab=n1}
C {lab_pin.sym} 3020 850 0 0 {name=l210 lab=vss}
T {unit, bit 5} 3040 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1100 0 0 {name=MU32 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 0 {name=l211 lab=sd5}
C {lab_pin.sym} 20 1130 0 0 {name=l212 lab=sd5}
C {lab_pin.sym} -20 1100 0 0 {name=l213 lab=n1}
C {lab_pin.sym} 20 1100 0 0 {name=l214 lab=vss}
T {unit, bit 5} 40 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1100 0 0 {name=MU33 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1070 0 0 {name=l215 lab=sd5}
C {lab_pin.sym} 220 1130 0 0 {name=l216 lab=sd5}
C {lab_pin.sym} 180 1100 0 0 {name=l217 lab=n1}
C {lab_pin.sym} 220 1100 0 0 {name=l218 lab=vss}
T {unit, bit 5} 240 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1100 0 0 {name=MU34 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1070 0 0 {name=l219 lab=sd5}
C {lab_pin.sym} 420 1130 0 0 {name=l220 lab=sd5}
C {lab_pin.sym} 380 1100 0 0 {name=l221 lab=n1}
C {lab_pin.sym} 420 1100 0 0 {name=l222 lab=vss}
T {unit, bit 5} 440 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1100 0 0 {name=MU35 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1070 0 0 {name=l223 lab=sd5}
C {lab_pin.sym} 620 1130 0 0 {name=l224 lab=sd5}
C {lab_pin.sym} 580 1100 0 0 {name=l225 lab=n1}
C {lab_pin.sym} 620 1100 0 0 {name=l226 lab=vss}
T {unit, bit 5} 640 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1100 0 0 {name=MU36 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1070 0 0 {name=l227 lab=sd5}
C {lab_pin.sym} 820 1130 0 0 {name=l228 lab=sd5}
C {lab_pin.sym} 780 1100 0 0 {name=l229 lab=n1}
C {lab_pin.sym} 820 1100 0 0 {name=l230 lab=vss}
T {unit, bit 5} 840 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1100 0 0 {name=MU37 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1070 0 0 {name=l231 lab=sd5}
C {lab_pin.sym} 1020 1130 0 0 {name=l232 lab=sd5}
C {lab_pin.sym} 980 1100 0 0 {name=l233 lab=n1}
C {lab_pin.sym} 1020 1100 0 0 {name=l234 lab=vss}
T {unit, bit 5} 1040 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1100 0 0 {name=MU38 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1070 0 0 {name=l235 lab=sd5}
C {lab_pin.sym} 1220 1130 0 0 {name=l236 lab=sd5}
C {lab_pin.sym} 1180 1100 0 0 {name=l237 lab=n1}
C {lab_pin.sym} 1220 1100 0 0 {name=l238 lab=vss}
T {unit, bit 5} 1240 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1100 0 0 {name=MU39 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1070 0 0 {name=l239 lab=sd5}
C {lab_pin.sym} 1420 1130 0 0 {name=l240 lab=sd5}
C {lab_pin.sym} 1380 1100 0 0 {name=l241 lab=n1}
C {lab_pin.sym} 1420 1100 0 0 {name=l242 lab=vss}
T {unit, bit 5} 1440 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1100 0 0 {name=MU40 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1070 0 0 {name=l243 lab=sd5}
C {lab_pin.sym} 1620 1130 0 0 {name=l244 lab=sd5}
C {lab_pin.sym} 1580 1100 0 0 {name=l245 lab=n1}
C {lab_pin.sym} 1620 1100 0 0 {name=l246 lab=vss}
T {unit, bit 5} 1640 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1100 0 0 {name=MU41 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1070 0 0 {name=l247 lab=sd5}
C {lab_pin.sym} 1820 1130 0 0 {name=l248 lab=sd5}
C {lab_pin.sym} 1780 1100 0 0 {name=l249 lab=n1}
C {lab_pin.sym} 1820 1100 0 0 {name=l250 lab=vss}
T {unit, bit 5} 1840 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1100 0 0 {name=MU42 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1070 0 0 {name=l251 lab=sd5}
C {lab_pin.sym} 2020 1130 0 0 {name=l252 lab=sd5}
C {lab_pin.sym} 1980 1100 0 0 {name=l253 lab=n1}
C {lab_pin.sym} 2020 1100 0 0 {name=l254 lab=vss}
T {unit, bit 5} 2040 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1100 0 0 {name=MU43 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 1070 0 0 {name=l255 lab=sd5}
C {lab_pin.sym} 2220 1130 0 0 {name=l256 lab=sd5}
C {lab_pin.sym} 2180 1100 0 0 {name=l257 lab=n1}
C {lab_pin.sym} 2220 1100 0 0 {name=l258 lab=vss}
T {unit, bit 5} 2240 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1100 0 0 {name=MU44 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1070 0 0 {name=l259 lab=sd5}
C {lab_pin.sym} 2420 1130 0 0 {name=l260 lab=sd5}
C {lab_pin.sym} 2380 1100 0 0 {name=l261 lab=n1}
C {lab_pin.sym} 2420 1100 0 0 {name=l262 lab=vss}
T {unit, bit 5} 2440 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 1100 0 0 {name=MU45 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 1070 0 0 {name=l263 lab=sd5}
C {lab_pin.sym} 2620 1130 0 0 {name=l264 lab=sd5}
C {lab_pin.sym} 2580 1100 0 0 {name=l265 lab=n1}
C {lab_pin.sym} 2620 1100 0 0 {name=l266 lab=vss}
T {unit, bit 5} 2640 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1100 0 0 {name=MU46 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 1070 0 0 {name=l267 lab=sd5}
C {lab_pin.sym} 2820 1130 0 0 {name=l268 lab=sd5}
C {lab_pin.sym} 2780 1100 0 0 {name=l269 lab=n1}
C {lab_pin.sym} 2820 1100 0 0 {name=l270 lab=vss}
T {unit, bit 5} 2840 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 1100 0 0 {name=MU47 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 1070 0 0 {name=l271 lab=sd5}
C {lab_pin.sym} 3020 1130 0 0 {name=l272 lab=sd5}
C {lab_pin.sym} 2980 1100 0 0 {name=l273 lab=n1}
C {lab_pin.sym} 3020 1100 0 0 {name=l274 lab=vss}
T {unit, bit 5} 3040 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1350 0 0 {name=MU48 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1320 0 0 {name=l275 lab=sd5}
C {lab_pin.sym} 20 1380 0 0 {name=l276 lab=sd5}
C {lab_pin.sym} -20 1350 0 0 {name=l277 lab=n1}
C {lab_pin.sym} 20 1350 0 0 {name=l278 lab=vss}
T {unit, bit 5} 40 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1350 0 0 {name=MU49 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1320 0 0 {name=l279 lab=sd5}
C {lab_pin.sym} 220 1380 0 0 {name=l280 lab=sd5}
C {lab_pin.sym} 180 1350 0 0 {name=l281 lab=n1}
C {lab_pin.sym} 220 1350 0 0 {name=l282 lab=vss}
T {unit, bit 5} 240 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1350 0 0 {name=MU50 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1320 0 0 {name=l283 lab=sd5}
C {lab_pin.sym} 420 1380 0 0 {name=l284 lab=sd5}
C {lab_pin.sym} 380 1350 0 0 {name=l285 lab=n1}
C {lab_pin.sym} 420 1350 0 0 {name=l286 lab=vss}
T {unit, bit 5} 440 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1350 0 0 {name=MU51 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1320 0 0 {name=l287 lab=sd5}
C {lab_pin.sym} 620 1380 0 0 {name=l288 lab=sd5}
C {lab_pin.sym} 580 1350 0 0 {name=l289 lab=n1}
C {lab_pin.sym} 620 1350 0 0 {name=l290 lab=vss}
T {unit, bit 5} 640 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1350 0 0 {name=MU52 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1320 0 0 {name=l291 lab=sd5}
C {lab_pin.sym} 820 1380 0 0 {name=l292 lab=sd5}
C {lab_pin.sym} 780 1350 0 0 {name=l293 lab=n1}
C {lab_pin.sym} 820 1350 0 0 {name=l294 lab=vss}
T {unit, bit 5} 840 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1350 0 0 {name=MU53 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1320 0 0 {name=l295 lab=sd5}
C {lab_pin.sym} 1020 1380 0 0 {name=l296 lab=sd5}
C {lab_pin.sym} 980 1350 0 0 {name=l297 lab=n1}
C {lab_pin.sym} 1020 1350 0 0 {name=l298 lab=vss}
T {unit, bit 5} 1040 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1350 0 0 {name=MU54 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1320 0 0 {name=l299 lab=sd5}
C {lab_pin.sym} 1220 1380 0 0 {name=l300 lab=sd5}
C {lab_pin.sym} 1180 1350 0 0 {name=l301 lab=n1}
C {lab_pin.sym} 1220 1350 0 0 {name=l302 lab=vss}
T {unit, bit 5} 1240 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1350 0 0 {name=MU55 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1320 0 0 {name=l303 lab=sd5}
C {lab_pin.sym} 1420 1380 0 0 {name=l304 lab=sd5}
C {lab_pin.sym} 1380 1350 0 0 {name=l305 lab=n1}
C {lab_pin.sym} 1420 1350 0 0 {name=l306 lab=vss}
T {unit, bit 5} 1440 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1350 0 0 {name=MU56 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1320 0 0 {name=l307 lab=sd5}
C {lab_pin.sym} 1620 1380 0 0 {name=l308 lab=sd5}
C {lab_pin.sym} 1580 1350 0 0 {name=l309 lab=n1}
C {lab_pin.sym} 1620 1350 0 0 {name=l310 lab=vss}
T {unit, bit 5} 1640 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1350 0 0 {name=MU57 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1320 0 0 {name=l311 lab=sd5}
C {lab_pin.sym} 1820 1380 0 0 {name=l312 lab=sd5}
C {lab_pin.sym} 1780 1350 0 0 {name=l313 lab=n1}
C {lab_pin.sym} 1820 1350 0 0 {name=l314 lab=vss}
T {unit, bit 5} 1840 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1350 0 0 {name=MU58 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1320 0 0 {name=l315 lab=sd5}
C {lab_pin.sym} 2020 1380 0 0 {name=l316 lab=sd5}
C {lab_pin.sym} 1980 1350 0 0 {name=l317 lab=n1}
C {lab_pin.sym} 2020 1350 0 0 {name=l318 lab=vss}
T {unit, bit 5} 2040 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1350 0 0 {name=MU59 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 1320 0 0 {name=l319 lab=sd5}
C {lab_pin.sym} 2220 1380 0 0 {name=l320 lab=sd5}
C {lab_pin.sym} 2180 1350 0 0 {name=l321 lab=n1}
C {lab_pin.sym} 2220 1350 0 0 {name=l322 lab=vss}
T {unit, bit 5} 2240 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1350 0 0 {name=MU60 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1320 0 0 {name=l323 lab=sd5}
C {lab_pin.sym} 2420 1380 0 0 {name=l324 lab=sd5}
C {lab_pin.sym} 2380 1350 0 0 {name=l325 lab=n1}
C {lab_pin.sym} 2420 1350 0 0 {name=l326 lab=vss}
T {unit, bit 5} 2440 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 1350 0 0 {name=MU61 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 1320 0 0 {name=l327 lab=sd5}
C {lab_pin.sym} 2620 1380 0 0 {name=l328 lab=sd5}
C {lab_pin.sym} 2580 1350 0 0 {name=l329 lab=n1}
C {lab_pin.sym} 2620 1350 0 0 {name=l330 lab=vss}
T {unit, bit 5} 2640 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1350 0 0 {name=MU62 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 1320 0 0 {name=l331 lab=sd5}
C {lab_pin.sym} 2820 1380 0 0 {name=l332 lab=sd5}
C {lab_pin.sym} 2780 1350 0 0 {name=l333 lab=n1}
C {lab_pin.sym} 2820 1350 0 0 {name=l334 lab=vss}
T {unit, bit 5} 2840 1300 0 0 0.2 0.2 {}
