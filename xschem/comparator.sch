v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 40 0 0 {name=p1 lab=inp}
C {ipin.sym} -200 80 0 0 {name=p2 lab=inn}
C {ipin.sym} -200 120 0 0 {name=p3 lab=clk}
C {ipin.sym} -200 160 0 0 {name=p4 lab=trim[6:0]}
C {opin.sym} -200 200 0 0 {name=p5 lab=q}
C {opin.sym} -200 240 0 0 {name=p6 lab=qb}
C {iopin.sym} -200 280 0 0 {name=p7 lab=vdd}
C {iopin.sym} -200 320 0 0 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MTAIL l=0.13u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l1 lab=tail}
C {lab_pin.sym} 20 330 0 0 {name=l2 lab=vss}
C {lab_pin.sym} -20 300 0 0 {name=l3 lab=clk}
C {lab_pin.sym} 20 300 0 0 {name=l4 lab=vss}
T {12u, integration current} -60 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 300 0 0 {name=MPRE l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 330 0 0 {name=l5 lab=tail}
C {lab_pin.sym} 280 270 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} 240 300 0 0 {name=l7 lab=clk}
C {lab_pin.sym} 280 300 0 0 {name=l8 lab=vdd}
T {tail high in reset, pair off, 4u for ss} 200 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 300 0 0 {name=MINP l=0.2u w=20u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 270 0 0 {name=l9 lab=int_p}
C {lab_pin.sym} 540 330 0 0 {name=l10 lab=tail}
C {lab_pin.sym} 500 300 0 0 {name=l11 lab=inp}
C {lab_pin.sym} 540 300 0 0 {name=l12 lab=vss}
T {WL 4 um2, 3 mV rms offset} 460 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 300 0 0 {name=MINN l=0.2u w=20u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 270 0 0 {name=l13 lab=int_n}
C {lab_pin.sym} 800 330 0 0 {name=l14 lab=tail}
C {lab_pin.sym} 760 300 0 0 {name=l15 lab=inn}
C {lab_pin.sym} 800 300 0 0 {name=l16 lab=vss}
T {WL 4 um2, 3 mV rms offset} 720 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 300 0 0 {name=MLNP l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 270 0 0 {name=l17 lab=latch_n}
C {lab_pin.sym} 1060 330 0 0 {name=l18 lab=int_p}
C {lab_pin.sym} 1020 300 0 0 {name=l19 lab=latch_p}
C {lab_pin.sym} 1060 300 0 0 {name=l20 lab=vss}
T {small, int nodes carry the bank} 980 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 300 0 0 {name=MLNN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 270 0 0 {name=l21 lab=latch_p}
C {lab_pin.sym} 1320 330 0 0 {name=l22 lab=int_n}
C {lab_pin.sym} 1280 300 0 0 {name=l23 lab=latch_n}
C {lab_pin.sym} 1320 300 0 0 {name=l24 lab=vss}
T {small, int nodes carry the bank} 1240 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 300 0 0 {name=MLPP l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 330 0 0 {name=l25 lab=latch_n}
C {lab_pin.sym} 1580 270 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 1540 300 0 0 {name=l27 lab=latch_p}
C {lab_pin.sym} 1580 300 0 0 {name=l28 lab=vdd}
T {small latch load} 1500 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 300 0 0 {name=MLPN l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 330 0 0 {name=l29 lab=latch_p}
C {lab_pin.sym} 1840 270 0 0 {name=l30 lab=vdd}
C {lab_pin.sym} 1800 300 0 0 {name=l31 lab=latch_n}
C {lab_pin.sym} 1840 300 0 0 {name=l32 lab=vdd}
T {small latch load} 1760 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=MRIP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 530 0 0 {name=l33 lab=int_p}
C {lab_pin.sym} 20 470 0 0 {name=l34 lab=vdd}
C {lab_pin.sym} -20 500 0 0 {name=l35 lab=clk}
C {lab_pin.sym} 20 500 0 0 {name=l36 lab=vdd}
T {resets int and bank in 1.3 ns at ss} -60 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 500 0 0 {name=MRIN l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 530 0 0 {name=l37 lab=int_n}
C {lab_pin.sym} 280 470 0 0 {name=l38 lab=vdd}
C {lab_pin.sym} 240 500 0 0 {name=l39 lab=clk}
C {lab_pin.sym} 280 500 0 0 {name=l40 lab=vdd}
T {resets int and bank in 1.3 ns at ss} 200 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 500 0 0 {name=MRLP l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 530 0 0 {name=l41 lab=latch_p}
C {lab_pin.sym} 540 470 0 0 {name=l42 lab=vdd}
C {lab_pin.sym} 500 500 0 0 {name=l43 lab=clk}
C {lab_pin.sym} 540 500 0 0 {name=l44 lab=vdd}
T {resets within the track phase} 460 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 500 0 0 {name=MRLN l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 530 0 0 {name=l45 lab=latch_n}
C {lab_pin.sym} 800 470 0 0 {name=l46 lab=vdd}
C {lab_pin.sym} 760 500 0 0 {name=l47 lab=clk}
C {lab_pin.sym} 800 500 0 0 {name=l48 lab=vdd}
T {resets within the track phase} 720 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 500 0 0 {name=MBSN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 470 0 0 {name=l49 lab=set}
C {lab_pin.sym} 1060 530 0 0 {name=l50 lab=vss}
C {lab_pin.sym} 1020 500 0 0 {name=l51 lab=latch_n}
C {lab_pin.sym} 1060 500 0 0 {name=l52 lab=vss}
T {small load on latch node} 980 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 500 0 0 {name=MBSP l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 530 0 0 {name=l53 lab=set}
C {lab_pin.sym} 1320 470 0 0 {name=l54 lab=vdd}
C {lab_pin.sym} 1280 500 0 0 {name=l55 lab=latch_n}
C {lab_pin.sym} 1320 500 0 0 {name=l56 lab=vdd}
T {small load on latch node} 1240 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 500 0 0 {name=MBRN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 470 0 0 {name=l57 lab=reset}
C {lab_pin.sym} 1580 530 0 0 {name=l58 lab=vss}
C {lab_pin.sym} 1540 500 0 0 {name=l59 lab=latch_p}
C {lab_pin.sym} 1580 500 0 0 {name=l60 lab=vss}
T {small load on latch node} 1500 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 500 0 0 {name=MBRP l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 530 0 0 {name=l61 lab=reset}
C {lab_pin.sym} 1840 470 0 0 {name=l62 lab=vdd}
C {lab_pin.sym} 1800 500 0 0 {name=l63 lab=latch_p}
C {lab_pin.sym} 1840 500 0 0 {name=l64 lab=vdd}
T {small load on latch node} 1760 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 700 0 0 {name=MSQN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 0 {name=l65 lab=q}
C {lab_pin.sym} 20 730 0 0 {name=l66 lab=vss}
C {lab_pin.sym} -20 700 0 0 {name=l67 lab=reset}
C {lab_pin.sym} 20 700 0 0 {name=l68 lab=vss}
T {drives 3 fF flop input} -60 745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 700 0 0 {name=MSQN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 670 0 0 {name=l69 lab=q}
C {lab_pin.sym} 280 730 0 0 {name=l70 lab=vss}
C {lab_pin.sym} 240 700 0 0 {name=l71 lab=qb}
C {lab_pin.sym} 280 700 0 0 {name=l72 lab=vss}
T {drives 3 fF flop input} 200 745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 700 0 0 {name=MSQP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 730 0 0 {name=l73 lab=stack_q}
C {lab_pin.sym} 540 670 0 0 {name=l74 lab=vdd}
C {lab_pin.sym} 500 700 0 0 {name=l75 lab=reset}
C {lab_pin.sym} 540 700 0 0 {name=l76 lab=vdd}
T {series pair, 2x width} 460 745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 700 0 0 {name=MSQP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 730 0 0 {name=l77 lab=q}
C {lab_pin.sym} 800 670 0 0 {name=l78 lab=stack_q}
C {lab_pin.sym} 760 700 0 0 {name=l79 lab=qb}
C {lab_pin.sym} 800 700 0 0 {name=l80 lab=vdd}
T {series pair, 2x width} 720 745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 700 0 0 {name=MSBN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 670 0 0 {name=l81 lab=qb}
C {lab_pin.sym} 1060 730 0 0 {name=l82 lab=vss}
C {lab_pin.sym} 1020 700 0 0 {name=l83 lab=set}
C {lab_pin.sym} 1060 700 0 0 {name=l84 lab=vss}
T {drives 3 fF flop input} 980 745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 700 0 0 {name=MSBN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 670 0 0 {name=l85 lab=qb}
C {lab_pin.sym} 1320 730 0 0 {name=l86 lab=vss}
C {lab_pin.sym} 1280 700 0 0 {name=l87 lab=q}
C {lab_pin.sym} 1320 700 0 0 {name=l88 lab=vss}
T {drives 3 fF flop input} 1240 745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 700 0 0 {name=MSBP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 730 0 0 {name=l89 lab=stack_qb}
C {lab_pin.sym} 1580 670 0 0 {name=l90 lab=vdd}
C {lab_pin.sym} 1540 700 0 0 {name=l91 lab=set}
C {lab_pin.sym} 1580 700 0 0 {name=l92 lab=vdd}
T {series pair, 2x width} 1500 745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 700 0 0 {name=MSBP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 730 0 0 {name=l93 lab=qb}
C {lab_pin.sym} 1840 670 0 0 {name=l94 lab=stack_qb}
C {lab_pin.sym} 1800 700 0 0 {name=l95 lab=q}
C {lab_pin.sym} 1840 700 0 0 {name=l96 lab=vdd}
T {series pair, 2x width} 1760 745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=MEAN0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l97 lab=en_n0}
C {lab_pin.sym} 20 930 0 0 {name=l98 lab=vss}
C {lab_pin.sym} -20 900 0 0 {name=l99 lab=trim[0]}
C {lab_pin.sym} 20 900 0 0 {name=l100 lab=vss}
T {1 unit, driver per unit} -60 945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 900 0 0 {name=MEAP0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 930 0 0 {name=l101 lab=en_n0}
C {lab_pin.sym} 280 870 0 0 {name=l102 lab=vdd}
C {lab_pin.sym} 240 900 0 0 {name=l103 lab=trim[0]}
C {lab_pin.sym} 280 900 0 0 {name=l104 lab=vdd}
T {1 unit, driver per unit} 200 945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 900 0 0 {name=MEBN0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 870 0 0 {name=l105 lab=en_p0}
C {lab_pin.sym} 540 930 0 0 {name=l106 lab=vss}
C {lab_pin.sym} 500 900 0 0 {name=l107 lab=en_n0}
C {lab_pin.sym} 540 900 0 0 {name=l108 lab=vss}
T {1 unit, driver per unit} 460 945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 900 0 0 {name=MEBP0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 930 0 0 {name=l109 lab=en_p0}
C {lab_pin.sym} 800 870 0 0 {name=l110 lab=vdd}
C {lab_pin.sym} 760 900 0 0 {name=l111 lab=en_n0}
C {lab_pin.sym} 800 900 0 0 {name=l112 lab=vdd}
T {1 unit, driver per unit} 720 945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 900 0 0 {name=MSWN0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 870 0 0 {name=l113 lab=int_n}
C {lab_pin.sym} 1060 930 0 0 {name=l114 lab=unit_n0}
C {lab_pin.sym} 1020 900 0 0 {name=l115 lab=en_n0}
C {lab_pin.sym} 1060 900 0 0 {name=l116 lab=vss}
T {1 unit, minimum switch} 980 945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 900 0 0 {name=MFLN0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 930 0 0 {name=l117 lab=int_n}
C {lab_pin.sym} 1320 870 0 0 {name=l118 lab=unit_n0}
C {lab_pin.sym} 1280 900 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 1320 900 0 0 {name=l120 lab=vdd}
T {1 unit, minimum follower} 1240 945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 900 0 0 {name=MSWP0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 870 0 0 {name=l121 lab=int_p}
C {lab_pin.sym} 1580 930 0 0 {name=l122 lab=unit_p0}
C {lab_pin.sym} 1540 900 0 0 {name=l123 lab=en_p0}
C {lab_pin.sym} 1580 900 0 0 {name=l124 lab=vss}
T {1 unit, minimum switch} 1500 945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 900 0 0 {name=MFLP0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 930 0 0 {name=l125 lab=int_p}
C {lab_pin.sym} 1840 870 0 0 {name=l126 lab=unit_p0}
C {lab_pin.sym} 1800 900 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 1840 900 0 0 {name=l128 lab=vdd}
T {1 unit, minimum follower} 1760 945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1100 0 0 {name=MEAN1 l=0.13u w=0.15u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 0 {name=l129 lab=en_n1}
C {lab_pin.sym} 20 1130 0 0 {name=l130 lab=vss}
C {lab_pin.sym} -20 1100 0 0 {name=l131 lab=trim[1]}
C {lab_pin.sym} 20 1100 0 0 {name=l132 lab=vss}
T {2 units, driver per unit} -60 1145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1100 0 0 {name=MEAP1 l=0.13u w=0.15u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1130 0 0 {name=l133 lab=en_n1}
C {lab_pin.sym} 280 1070 0 0 {name=l134 lab=vdd}
C {lab_pin.sym} 240 1100 0 0 {name=l135 lab=trim[1]}
C {lab_pin.sym} 280 1100 0 0 {name=l136 lab=vdd}
T {2 units, driver per unit} 200 1145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1100 0 0 {name=MEBN1 l=0.13u w=0.15u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1070 0 0 {name=l137 lab=en_p1}
C {lab_pin.sym} 540 1130 0 0 {name=l138 lab=vss}
C {lab_pin.sym} 500 1100 0 0 {name=l139 lab=en_n1}
C {lab_pin.sym} 540 1100 0 0 {name=l140 lab=vss}
T {2 units, driver per unit} 460 1145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 1100 0 0 {name=MEBP1 l=0.13u w=0.15u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 1130 0 0 {name=l141 lab=en_p1}
C {lab_pin.sym} 800 1070 0 0 {name=l142 lab=vdd}
C {lab_pin.sym} 760 1100 0 0 {name=l143 lab=en_n1}
C {lab_pin.sym} 800 1100 0 0 {name=l144 lab=vdd}
T {2 units, driver per unit} 720 1145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1100 0 0 {name=MSWN1 l=0.13u w=0.15u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1070 0 0 {name=l145 lab=int_n}
C {lab_pin.sym} 1060 1130 0 0 {name=l146 lab=unit_n1}
C {lab_pin.sym} 1020 1100 0 0 {name=l147 lab=en_n1}
C {lab_pin.sym} 1060 1100 0 0 {name=l148 lab=vss}
T {2 units, minimum switch} 980 1145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1100 0 0 {name=MFLN1 l=0.13u w=0.15u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 1130 0 0 {name=l149 lab=int_n}
C {lab_pin.sym} 1320 1070 0 0 {name=l150 lab=unit_n1}
C {lab_pin.sym} 1280 1100 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 1320 1100 0 0 {name=l152 lab=vdd}
T {2 units, minimum follower} 1240 1145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1100 0 0 {name=MSWP1 l=0.13u w=0.15u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1070 0 0 {name=l153 lab=int_p}
C {lab_pin.sym} 1580 1130 0 0 {name=l154 lab=unit_p1}
C {lab_pin.sym} 1540 1100 0 0 {name=l155 lab=en_p1}
C {lab_pin.sym} 1580 1100 0 0 {name=l156 lab=vss}
T {2 units, minimum switch} 1500 1145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 1100 0 0 {name=MFLP1 l=0.13u w=0.15u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 1130 0 0 {name=l157 lab=int_p}
C {lab_pin.sym} 1840 1070 0 0 {name=l158 lab=unit_p1}
C {lab_pin.sym} 1800 1100 0 0 {name=l159 lab=vss}
C {lab_pin.sym} 1840 1100 0 0 {name=l160 lab=vdd}
T {2 units, minimum follower} 1760 1145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1300 0 0 {name=MEAN2 l=0.13u w=0.15u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 0 {name=l161 lab=en_n2}
C {lab_pin.sym} 20 1330 0 0 {name=l162 lab=vss}
C {lab_pin.sym} -20 1300 0 0 {name=l163 lab=trim[2]}
C {lab_pin.sym} 20 1300 0 0 {name=l164 lab=vss}
T {4 units, driver per unit} -60 1345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1300 0 0 {name=MEAP2 l=0.13u w=0.15u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1330 0 0 {name=l165 lab=en_n2}
C {lab_pin.sym} 280 1270 0 0 {name=l166 lab=vdd}
C {lab_pin.sym} 240 1300 0 0 {name=l167 lab=trim[2]}
C {lab_pin.sym} 280 1300 0 0 {name=l168 lab=vdd}
T {4 units, driver per unit} 200 1345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1300 0 0 {name=MEBN2 l=0.13u w=0.15u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1270 0 0 {name=l169 lab=en_p2}
C {lab_pin.sym} 540 1330 0 0 {name=l170 lab=vss}
C {lab_pin.sym} 500 1300 0 0 {name=l171 lab=en_n2}
C {lab_pin.sym} 540 1300 0 0 {name=l172 lab=vss}
T {4 units, driver per unit} 460 1345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 1300 0 0 {name=MEBP2 l=0.13u w=0.15u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 1330 0 0 {name=l173 lab=en_p2}
C {lab_pin.sym} 800 1270 0 0 {name=l174 lab=vdd}
C {lab_pin.sym} 760 1300 0 0 {name=l175 lab=en_n2}
C {lab_pin.sym} 800 1300 0 0 {name=l176 lab=vdd}
T {4 units, driver per unit} 720 1345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1300 0 0 {name=MSWN2 l=0.13u w=0.15u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1270 0 0 {name=l177 lab=int_n}
C {lab_pin.sym} 1060 1330 0 0 {name=l178 lab=unit_n2}
C {lab_pin.sym} 1020 1300 0 0 {name=l179 lab=en_n2}
C {lab_pin.sym} 1060 1300 0 0 {name=l180 lab=vss}
T {4 units, minimum switch} 980 1345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1300 0 0 {name=MFLN2 l=0.13u w=0.15u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 1330 0 0 {name=l181 lab=int_n}
C {lab_pin.sym} 1320 1270 0 0 {name=l182 lab=unit_n2}
C {lab_pin.sym} 1280 1300 0 0 {name=l183 lab=vss}
C {lab_pin.sym} 1320 1300 0 0 {name=l184 lab=vdd}
T {4 units, minimum follower} 1240 1345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1300 0 0 {name=MSWP2 l=0.13u w=0.15u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1270 0 0 {name=l185 lab=int_p}
C {lab_pin.sym} 1580 1330 0 0 {name=l186 lab=unit_p2}
C {lab_pin.sym} 1540 1300 0 0 {name=l187 lab=en_p2}
C {lab_pin.sym} 1580 1300 0 0 {name=l188 lab=vss}
T {4 units, minimum switch} 1500 1345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 1300 0 0 {name=MFLP2 l=0.13u w=0.15u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 1330 0 0 {name=l189 lab=int_p}
C {lab_pin.sym} 1840 1270 0 0 {name=l190 lab=unit_p2}
C {lab_pin.sym} 1800 1300 0 0 {name=l191 lab=vss}
C {lab_pin.sym} 1840 1300 0 0 {name=l192 lab=vdd}
T {4 units, minimum follower} 1760 1345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=MEAN3 l=0.13u w=0.15u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 0 {name=l193 lab=en_n3}
C {lab_pin.sym} 20 1530 0 0 {name=l194 lab=vss}
C {lab_pin.sym} -20 1500 0 0 {name=l195 lab=trim[3]}
C {lab_pin.sym} 20 1500 0 0 {name=l196 lab=vss}
T {8 units, driver per unit} -60 1545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1500 0 0 {name=MEAP3 l=0.13u w=0.15u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1530 0 0 {name=l197 lab=en_n3}
C {lab_pin.sym} 280 1470 0 0 {name=l198 lab=vdd}
C {lab_pin.sym} 240 1500 0 0 {name=l199 lab=trim[3]}
C {lab_pin.sym} 280 1500 0 0 {name=l200 lab=vdd}
T {8 units, driver per unit} 200 1545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1500 0 0 {name=MEBN3 l=0.13u w=0.15u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1470 0 0 {name=l201 lab=en_p3}
C {lab_pin.sym} 540 1530 0 0 {name=l202 lab=vss}
C {lab_pin.sym} 500 1500 0 0 {name=l203 lab=en_n3}
C {lab_pin.sym} 540 1500 0 0 {name=l204 lab=vss}
T {8 units, driver per unit} 460 1545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 1500 0 0 {name=MEBP3 l=0.13u w=0.15u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 1530 0 0 {name=l205 lab=en_p3}
C {lab_pin.sym} 800 1470 0 0 {name=l206 lab=vdd}
C {lab_pin.sym} 760 1500 0 0 {name=l207 lab=en_n3}
C {lab_pin.sym} 800 1500 0 0 {name=l208 lab=vdd}
T {8 units, driver per unit} 720 1545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1500 0 0 {name=MSWN3 l=0.13u w=0.15u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1470 0 0 {name=l209 lab=int_n}
C {lab_pin.sym} 1060 1530 0 0 {name=l210 lab=unit_n3}
C {lab_pin.sym} 1020 1500 0 0 {name=l211 lab=en_n3}
C {lab_pin.sym} 1060 1500 0 0 {name=l212 lab=vss}
T {8 units, minimum switch} 980 1545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1500 0 0 {name=MFLN3 l=0.13u w=0.15u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 1530 0 0 {name=l213 lab=int_n}
C {lab_pin.sym} 1320 1470 0 0 {name=l214 lab=unit_n3}
C {lab_pin.sym} 1280 1500 0 0 {name=l215 lab=vss}
C {lab_pin.sym} 1320 1500 0 0 {name=l216 lab=vdd}
T {8 units, minimum follower} 1240 1545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1500 0 0 {name=MSWP3 l=0.13u w=0.15u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1470 0 0 {name=l217 lab=int_p}
C {lab_pin.sym} 1580 1530 0 0 {name=l218 lab=unit_p3}
C {lab_pin.sym} 1540 1500 0 0 {name=l219 lab=en_p3}
C {lab_pin.sym} 1580 1500 0 0 {name=l220 lab=vss}
T {8 units, minimum switch} 1500 1545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 1500 0 0 {name=MFLP3 l=0.13u w=0.15u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 1530 0 0 {name=l221 lab=int_p}
C {lab_pin.sym} 1840 1470 0 0 {name=l222 lab=unit_p3}
C {lab_pin.sym} 1800 1500 0 0 {name=l223 lab=vss}
C {lab_pin.sym} 1840 1500 0 0 {name=l224 lab=vdd}
T {8 units, minimum follower} 1760 1545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1700 0 0 {name=MEAN4 l=0.13u w=0.15u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1670 0 0 {name=l225 lab=en_n4}
C {lab_pin.sym} 20 1730 0 0 {name=l226 lab=vss}
C {lab_pin.sym} -20 1700 0 0 {name=l227 lab=trim[4]}
C {lab_pin.sym} 20 1700 0 0 {name=l228 lab=vss}
T {16 units, driver per unit} -60 1745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1700 0 0 {name=MEAP4 l=0.13u w=0.15u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1730 0 0 {name=l229 lab=en_n4}
C {lab_pin.sym} 280 1670 0 0 {name=l230 lab=vdd}
C {lab_pin.sym} 240 1700 0 0 {name=l231 lab=trim[4]}
C {lab_pin.sym} 280 1700 0 0 {name=l232 lab=vdd}
T {16 units, driver per unit} 200 1745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1700 0 0 {name=MEBN4 l=0.13u w=0.15u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1670 0 0 {name=l233 lab=en_p4}
C {lab_pin.sym} 540 1730 0 0 {name=l234 lab=vss}
C {lab_pin.sym} 500 1700 0 0 {name=l235 lab=en_n4}
C {lab_pin.sym} 540 1700 0 0 {name=l236 lab=vss}
T {16 units, driver per unit} 460 1745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 1700 0 0 {name=MEBP4 l=0.13u w=0.15u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 1730 0 0 {name=l237 lab=en_p4}
C {lab_pin.sym} 800 1670 0 0 {name=l238 lab=vdd}
C {lab_pin.sym} 760 1700 0 0 {name=l239 lab=en_n4}
C {lab_pin.sym} 800 1700 0 0 {name=l240 lab=vdd}
T {16 units, driver per unit} 720 1745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1700 0 0 {name=MSWN4 l=0.13u w=0.15u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1670 0 0 {name=l241 lab=int_n}
C {lab_pin.sym} 1060 1730 0 0 {name=l242 lab=unit_n4}
C {lab_pin.sym} 1020 1700 0 0 {name=l243 lab=en_n4}
C {lab_pin.sym} 1060 1700 0 0 {name=l244 lab=vss}
T {16 units, minimum switch} 980 1745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1700 0 0 {name=MFLN4 l=0.13u w=0.15u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 1730 0 0 {name=l245 lab=int_n}
C {lab_pin.sym} 1320 1670 0 0 {name=l246 lab=unit_n4}
C {lab_pin.sym} 1280 1700 0 0 {name=l247 lab=vss}
C {lab_pin.sym} 1320 1700 0 0 {name=l248 lab=vdd}
T {16 units, minimum follower} 1240 1745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1700 0 0 {name=MSWP4 l=0.13u w=0.15u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1670 0 0 {name=l249 lab=int_p}
C {lab_pin.sym} 1580 1730 0 0 {name=l250 lab=unit_p4}
C {lab_pin.sym} 1540 1700 0 0 {name=l251 lab=en_p4}
C {lab_pin.sym} 1580 1700 0 0 {name=l252 lab=vss}
T {16 units, minimum switch} 1500 1745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 1700 0 0 {name=MFLP4 l=0.13u w=0.15u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 1730 0 0 {name=l253 lab=int_p}
C {lab_pin.sym} 1840 1670 0 0 {name=l254 lab=unit_p4}
C {lab_pin.sym} 1800 1700 0 0 {name=l255 lab=vss}
C {lab_pin.sym} 1840 1700 0 0 {name=l256 lab=vdd}
T {16 units, minimum follower} 1760 1745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1900 0 0 {name=MEAN5 l=0.13u w=0.15u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1870 0 0 {name=l257 lab=en_n5}
C {lab_pin.sym} 20 1930 0 0 {name=l258 lab=vss}
C {lab_pin.sym} -20 1900 0 0 {name=l259 lab=trim[5]}
C {lab_pin.sym} 20 1900 0 0 {name=l260 lab=vss}
T {32 units, driver per unit} -60 1945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1900 0 0 {name=MEAP5 l=0.13u w=0.15u ng=1 m=32 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1930 0 0 {name=l261 lab=en_n5}
C {lab_pin.sym} 280 1870 0 0 {name=l262 lab=vdd}
C {lab_pin.sym} 240 1900 0 0 {name=l263 lab=trim[5]}
C {lab_pin.sym} 280 1900 0 0 {name=l264 lab=vdd}
T {32 units, driver per unit} 200 1945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1900 0 0 {name=MEBN5 l=0.13u w=0.15u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1870 0 0 {name=l265 lab=en_p5}
C {lab_pin.sym} 540 1930 0 0 {name=l266 lab=vss}
C {lab_pin.sym} 500 1900 0 0 {name=l267 lab=en_n5}
C {lab_pin.sym} 540 1900 0 0 {name=l268 lab=vss}
T {32 units, driver per unit} 460 1945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 1900 0 0 {name=MEBP5 l=0.13u w=0.15u ng=1 m=32 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 1930 0 0 {name=l269 lab=en_p5}
C {lab_pin.sym} 800 1870 0 0 {name=l270 lab=vdd}
C {lab_pin.sym} 760 1900 0 0 {name=l271 lab=en_n5}
C {lab_pin.sym} 800 1900 0 0 {name=l272 lab=vdd}
T {32 units, driver per unit} 720 1945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1900 0 0 {name=MSWN5 l=0.13u w=0.15u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1870 0 0 {name=l273 lab=int_n}
C {lab_pin.sym} 1060 1930 0 0 {name=l274 lab=unit_n5}
C {lab_pin.sym} 1020 1900 0 0 {name=l275 lab=en_n5}
C {lab_pin.sym} 1060 1900 0 0 {name=l276 lab=vss}
T {32 units, minimum switch} 980 1945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1900 0 0 {name=MFLN5 l=0.13u w=0.15u ng=1 m=32 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 1930 0 0 {name=l277 lab=int_n}
C {lab_pin.sym} 1320 1870 0 0 {name=l278 lab=unit_n5}
C {lab_pin.sym} 1280 1900 0 0 {name=l279 lab=vss}
C {lab_pin.sym} 1320 1900 0 0 {name=l280 lab=vdd}
T {32 units, minimum follower} 1240 1945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1900 0 0 {name=MSWP5 l=0.13u w=0.15u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1870 0 0 {name=l281 lab=int_p}
C {lab_pin.sym} 1580 1930 0 0 {name=l282 lab=unit_p5}
C {lab_pin.sym} 1540 1900 0 0 {name=l283 lab=en_p5}
C {lab_pin.sym} 1580 1900 0 0 {name=l284 lab=vss}
T {32 units, minimum switch} 1500 1945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 1900 0 0 {name=MFLP5 l=0.13u w=0.15u ng=1 m=32 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 1930 0 0 {name=l285 lab=int_p}
C {lab_pin.sym} 1840 1870 0 0 {name=l286 lab=unit_p5}
C {lab_pin.sym} 1800 1900 0 0 {name=l287 lab=vss}
C {lab_pin.sym} 1840 1900 0 0 {name=l288 lab=vdd}
T {32 units, minimum follower} 1760 1945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2100 0 0 {name=MEAN6 l=0.13u w=0.15u ng=1 m=64 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2070 0 0 {name=l289 lab=en_n6}
C {lab_pin.sym} 20 2130 0 0 {name=l290 lab=vss}
C {lab_pin.sym} -20 2100 0 0 {name=l291 lab=trim[6]}
C {lab_pin.sym} 20 2100 0 0 {name=l292 lab=vss}
T {64 units, driver per unit} -60 2145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 2100 0 0 {name=MEAP6 l=0.13u w=0.15u ng=1 m=64 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 2130 0 0 {name=l293 lab=en_n6}
C {lab_pin.sym} 280 2070 0 0 {name=l294 lab=vdd}
C {lab_pin.sym} 240 2100 0 0 {name=l295 lab=trim[6]}
C {lab_pin.sym} 280 2100 0 0 {name=l296 lab=vdd}
T {64 units, driver per unit} 200 2145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2100 0 0 {name=MEBN6 l=0.13u w=0.15u ng=1 m=64 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 2070 0 0 {name=l297 lab=en_p6}
C {lab_pin.sym} 540 2130 0 0 {name=l298 lab=vss}
C {lab_pin.sym} 500 2100 0 0 {name=l299 lab=en_n6}
C {lab_pin.sym} 540 2100 0 0 {name=l300 lab=vss}
T {64 units, driver per unit} 460 2145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 2100 0 0 {name=MEBP6 l=0.13u w=0.15u ng=1 m=64 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 2130 0 0 {name=l301 lab=en_p6}
C {lab_pin.sym} 800 2070 0 0 {name=l302 lab=vdd}
C {lab_pin.sym} 760 2100 0 0 {name=l303 lab=en_n6}
C {lab_pin.sym} 800 2100 0 0 {name=l304 lab=vdd}
T {64 units, driver per unit} 720 2145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 2100 0 0 {name=MSWN6 l=0.13u w=0.15u ng=1 m=64 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 2070 0 0 {name=l305 lab=int_n}
C {lab_pin.sym} 1060 2130 0 0 {name=l306 lab=unit_n6}
C {lab_pin.sym} 1020 2100 0 0 {name=l307 lab=en_n6}
C {lab_pin.sym} 1060 2100 0 0 {name=l308 lab=vss}
T {64 units, minimum switch} 980 2145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 2100 0 0 {name=MFLN6 l=0.13u w=0.15u ng=1 m=64 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 2130 0 0 {name=l309 lab=int_n}
C {lab_pin.sym} 1320 2070 0 0 {name=l310 lab=unit_n6}
C {lab_pin.sym} 1280 2100 0 0 {name=l311 lab=vss}
C {lab_pin.sym} 1320 2100 0 0 {name=l312 lab=vdd}
T {64 units, minimum follower} 1240 2145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 2100 0 0 {name=MSWP6 l=0.13u w=0.15u ng=1 m=64 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 2070 0 0 {name=l313 lab=int_p}
C {lab_pin.sym} 1580 2130 0 0 {name=l314 lab=unit_p6}
C {lab_pin.sym} 1540 2100 0 0 {name=l315 lab=en_p6}
C {lab_pin.sym} 1580 2100 0 0 {name=l316 lab=vss}
T {64 units, minimum switch} 1500 2145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 2100 0 0 {name=MFLP6 l=0.13u w=0.15u ng=1 m=64 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 2130 0 0 {name=l317 lab=int_p}
C {lab_pin.sym} 1840 2070 0 0 {name=l318 lab=unit_p6}
C {lab_pin.sym} 1800 2100 0 0 {name=l319 lab=vss}
C {lab_pin.sym} 1840 2100 0 0 {name=l320 lab=vdd}
T {64 units, minimum follower} 1760 2145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2300 0 0 {name=MEANx l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2270 0 0 {name=l321 lab=en_nx}
C {lab_pin.sym} 20 2330 0 0 {name=l322 lab=vss}
C {lab_pin.sym} -20 2300 0 0 {name=l323 lab=vss}
C {lab_pin.sym} 20 2300 0 0 {name=l324 lab=vss}
T {mid-code unit, driver per unit} -60 2345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 2300 0 0 {name=MEAPx l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 2330 0 0 {name=l325 lab=en_nx}
C {lab_pin.sym} 280 2270 0 0 {name=l326 lab=vdd}
C {lab_pin.sym} 240 2300 0 0 {name=l327 lab=vss}
C {lab_pin.sym} 280 2300 0 0 {name=l328 lab=vdd}
T {mid-code unit, driver per unit} 200 2345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2300 0 0 {name=MEBNx l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 2270 0 0 {name=l329 lab=en_px}
C {lab_pin.sym} 540 2330 0 0 {name=l330 lab=vss}
C {lab_pin.sym} 500 2300 0 0 {name=l331 lab=en_nx}
C {lab_pin.sym} 540 2300 0 0 {name=l332 lab=vss}
T {mid-code unit, driver per unit} 460 2345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 2300 0 0 {name=MEBPx l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 2330 0 0 {name=l333 lab=en_px}
C {lab_pin.sym} 800 2270 0 0 {name=l334 lab=vdd}
C {lab_pin.sym} 760 2300 0 0 {name=l335 lab=en_nx}
C {lab_pin.sym} 800 2300 0 0 {name=l336 lab=vdd}
T {mid-code unit, driver per unit} 720 2345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 2300 0 0 {name=MSWNx l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 2270 0 0 {name=l337 lab=int_n}
C {lab_pin.sym} 1060 2330 0 0 {name=l338 lab=unit_nx}
C {lab_pin.sym} 1020 2300 0 0 {name=l339 lab=en_nx}
C {lab_pin.sym} 1060 2300 0 0 {name=l340 lab=vss}
T {mid-code unit, minimum switch} 980 2345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 2300 0 0 {name=MFLNx l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 2330 0 0 {name=l341 lab=int_n}
C {lab_pin.sym} 1320 2270 0 0 {name=l342 lab=unit_nx}
C {lab_pin.sym} 1280 2300 0 0 {name=l343 lab=vss}
C {lab_pin.sym} 1320 2300 0 0 {name=l344 lab=vdd}
T {mid-code unit, minimum follower} 1240 2345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 2300 0 0 {name=MSWPx l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 2270 0 0 {name=l345 lab=int_p}
C {lab_pin.sym} 1580 2330 0 0 {name=l346 lab=unit_px}
C {lab_pin.sym} 1540 2300 0 0 {name=l347 lab=en_px}
C {lab_pin.sym} 1580 2300 0 0 {name=l348 lab=vss}
T {mid-code unit, minimum switch} 1500 2345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 2300 0 0 {name=MFLPx l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 2330 0 0 {name=l349 lab=int_p}
C {lab_pin.sym} 1840 2270 0 0 {name=l350 lab=unit_px}
C {lab_pin.sym} 1800 2300 0 0 {name=l351 lab=vss}
C {lab_pin.sym} 1840 2300 0 0 {name=l352 lab=vdd}
T {mid-code unit, minimum follower} 1760 2345 0 0 0.2 0.2 {}
T {Trim unit: the cell node follows int through the pmos down to |Vthp| in both states,} -200 400 0 0 0.2 0.2 {}
T {and below that only while the nmos is enabled, so the step holds over corners.} -200 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 500 0 0 {name=MEQ l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 530 0 0 {name=l901 lab=int_p}
C {lab_pin.sym} 2100 470 0 0 {name=l902 lab=int_n}
C {lab_pin.sym} 2060 500 0 0 {name=l903 lab=clk}
C {lab_pin.sym} 2100 500 0 0 {name=l904 lab=vdd}
T {equalises int nodes in reset} 2020 545 0 0 0.2 0.2 {}
