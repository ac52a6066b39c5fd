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
C {sg13g2_pr/sg13_lv_nmos.sym} 260 300 0 0 {name=MINP l=0.2u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 270 0 0 {name=l5 lab=int_p}
C {lab_pin.sym} 280 330 0 0 {name=l6 lab=tail}
C {lab_pin.sym} 240 300 0 0 {name=l7 lab=inp}
C {lab_pin.sym} 280 300 0 0 {name=l8 lab=vss}
T {WL 4.8 um2, 2.5 mV sigma} 200 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 300 0 0 {name=MINN l=0.2u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 270 0 0 {name=l9 lab=int_n}
C {lab_pin.sym} 540 330 0 0 {name=l10 lab=tail}
C {lab_pin.sym} 500 300 0 0 {name=l11 lab=inn}
C {lab_pin.sym} 540 300 0 0 {name=l12 lab=vss}
T {WL 4.8 um2, 2.5 mV sigma} 460 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 300 0 0 {name=MLNP l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 270 0 0 {name=l13 lab=latch_n}
C {lab_pin.sym} 800 330 0 0 {name=l14 lab=int_p}
C {lab_pin.sym} 760 300 0 0 {name=l15 lab=latch_p}
C {lab_pin.sym} 800 300 0 0 {name=l16 lab=vss}
T {regeneration at ss} 720 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 300 0 0 {name=MLNN l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 270 0 0 {name=l17 lab=latch_p}
C {lab_pin.sym} 1060 330 0 0 {name=l18 lab=int_n}
C {lab_pin.sym} 1020 300 0 0 {name=l19 lab=latch_n}
C {lab_pin.sym} 1060 300 0 0 {name=l20 lab=vss}
T {regeneration at ss} 980 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 300 0 0 {name=MLPP l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 330 0 0 {name=l21 lab=latch_n}
C {lab_pin.sym} 1320 270 0 0 {name=l22 lab=vdd}
C {lab_pin.sym} 1280 300 0 0 {name=l23 lab=latch_p}
C {lab_pin.sym} 1320 300 0 0 {name=l24 lab=vdd}
T {regeneration at ss} 1240 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 300 0 0 {name=MLPN l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 330 0 0 {name=l25 lab=latch_p}
C {lab_pin.sym} 1580 270 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 1540 300 0 0 {name=l27 lab=latch_n}
C {lab_pin.sym} 1580 300 0 0 {name=l28 lab=vdd}
T {regeneration at ss} 1500 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 300 0 0 {name=MRIP l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 330 0 0 {name=l29 lab=int_p}
C {lab_pin.sym} 1840 270 0 0 {name=l30 lab=vdd}
C {lab_pin.sym} 1800 300 0 0 {name=l31 lab=clk}
C {lab_pin.sym} 1840 300 0 0 {name=l32 lab=vdd}
T {resets within the track phase} 1760 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=MRIN l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 530 0 0 {name=l33 lab=int_n}
C {lab_pin.sym} 20 470 0 0 {name=l34 lab=vdd}
C {lab_pin.sym} -20 500 0 0 {name=l35 lab=clk}
C {lab_pin.sym} 20 500 0 0 {name=l36 lab=vdd}
T {resets within the track phase} -60 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 500 0 0 {name=MRLP l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 530 0 0 {name=l37 lab=latch_p}
C {lab_pin.sym} 280 470 0 0 {name=l38 lab=vdd}
C {lab_pin.sym} 240 500 0 0 {name=l39 lab=clk}
C {lab_pin.sym} 280 500 0 0 {name=l40 lab=vdd}
T {resets within the track phase} 200 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 500 0 0 {name=MRLN l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 530 0 0 {name=l41 lab=latch_n}
C {lab_pin.sym} 540 470 0 0 {name=l42 lab=vdd}
C {lab_pin.sym} 500 500 0 0 {name=l43 lab=clk}
C {lab_pin.sym} 540 500 0 0 {name=l44 lab=vdd}
T {resets within the track phase} 460 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 500 0 0 {name=MBSN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 470 0 0 {name=l45 lab=set}
C {lab_pin.sym} 800 530 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 760 500 0 0 {name=l47 lab=latch_n}
C {lab_pin.sym} 800 500 0 0 {name=l48 lab=vss}
T {small load on latch node} 720 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 500 0 0 {name=MBSP l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 530 0 0 {name=l49 lab=set}
C {lab_pin.sym} 1060 470 0 0 {name=l50 lab=vdd}
C {lab_pin.sym} 1020 500 0 0 {name=l51 lab=latch_n}
C {lab_pin.sym} 1060 500 0 0 {name=l52 lab=vdd}
T {small load on latch node} 980 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 500 0 0 {name=MBRN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 470 0 0 {name=l53 lab=reset}
C {lab_pin.sym} 1320 530 0 0 {name=l54 lab=vss}
C {lab_pin.sym} 1280 500 0 0 {name=l55 lab=latch_p}
C {lab_pin.sym} 1320 500 0 0 {name=l56 lab=vss}
T {small load on latch node} 1240 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 500 0 0 {name=MBRP l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 530 0 0 {name=l57 lab=reset}
C {lab_pin.sym} 1580 470 0 0 {name=l58 lab=vdd}
C {lab_pin.sym} 1540 500 0 0 {name=l59 lab=latch_p}
C {lab_pin.sym} 1580 500 0 0 {name=l60 lab=vdd}
T {small load on latch node} 1500 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 500 0 0 {name=MSQN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 470 0 0 {name=l61 lab=q}
C {lab_pin.sym} 1840 530 0 0 {name=l62 lab=vss}
C {lab_pin.sym} 1800 500 0 0 {name=l63 lab=reset}
C {lab_pin.sym} 1840 500 0 0 {name=l64 lab=vss}
T {drives 3 fF flop input} 1760 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 700 0 0 {name=MSQN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 0 {name=l65 lab=q}
C {lab_pin.sym} 20 730 0 0 {name=l66 lab=vss}
C {lab_pin.sym} -20 700 0 0 {name=l67 lab=qb}
C {lab_pin.sym} 20 700 0 0 {name=l68 lab=vss}
T {drives 3 fF flop input} -60 745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 700 0 0 {name=MSQP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 730 0 0 {name=l69 lab=stack_q}
C {lab_pin.sym} 280 670 0 0 {name=l70 lab=vdd}
C {lab_pin.sym} 240 700 0 0 {name=l71 lab=reset}
C {lab_pin.sym} 280 700 0 0 {name=l72 lab=vdd}
T {series pair, 2x width} 200 745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 700 0 0 {name=MSQP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 730 0 0 {name=l73 lab=q}
C {lab_pin.sym} 540 670 0 0 {name=l74 lab=stack_q}
C {lab_pin.sym} 500 700 0 0 {name=l75 lab=qb}
C {lab_pin.sym} 540 700 0 0 {name=l76 lab=vdd}
T {series pair, 2x width} 460 745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 700 0 0 {name=MSBN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 670 0 0 {name=l77 lab=qb}
C {lab_pin.sym} 800 730 0 0 {name=l78 lab=vss}
C {lab_pin.sym} 760 700 0 0 {name=l79 lab=set}
C {lab_pin.sym} 800 700 0 0 {name=l80 lab=vss}
T {drives 3 fF flop input} 720 745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 700 0 0 {name=MSBN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 670 0 0 {name=l81 lab=qb}
C {lab_pin.sym} 1060 730 0 0 {name=l82 lab=vss}
C {lab_pin.sym} 1020 700 0 0 {name=l83 lab=q}
C {lab_pin.sym} 1060 700 0 0 {name=l84 lab=vss}
T {drives 3 fF flop input} 980 745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 700 0 0 {name=MSBP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 730 0 0 {name=l85 lab=stack_qb}
C {lab_pin.sym} 1320 670 0 0 {name=l86 lab=vdd}
C {lab_pin.sym} 1280 700 0 0 {name=l87 lab=set}
C {lab_pin.sym} 1320 700 0 0 {name=l88 lab=vdd}
T {series pair, 2x width} 1240 745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 700 0 0 {name=MSBP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 730 0 0 {name=l89 lab=qb}
C {lab_pin.sym} 1580 670 0 0 {name=l90 lab=stack_qb}
C {lab_pin.sym} 1540 700 0 0 {name=l91 lab=q}
C {lab_pin.sym} 1580 700 0 0 {name=l92 lab=vdd}
T {series pair, 2x width} 1500 745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 700 0 0 {name=MTN0 l=0.13u w=0.22u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 670 0 0 {name=l93 lab=trim[0]}
C {lab_pin.sym} 1840 730 0 0 {name=l94 lab=trim[0]}
C {lab_pin.sym} 1800 700 0 0 {name=l95 lab=int_n}
C {lab_pin.sym} 1840 700 0 0 {name=l96 lab=vss}
T {1 units, 0.2 mV a unit at tt} 1760 745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=MTP0 l=0.13u w=0.22u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l97 lab=vss}
C {lab_pin.sym} 20 930 0 0 {name=l98 lab=vss}
C {lab_pin.sym} -20 900 0 0 {name=l99 lab=int_p}
C {lab_pin.sym} 20 900 0 0 {name=l100 lab=vss}
T {1 units, 0.2 mV a unit at tt} -60 945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 900 0 0 {name=MTN1 l=0.13u w=0.22u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 870 0 0 {name=l101 lab=trim[1]}
C {lab_pin.sym} 280 930 0 0 {name=l102 lab=trim[1]}
C {lab_pin.sym} 240 900 0 0 {name=l103 lab=int_n}
C {lab_pin.sym} 280 900 0 0 {name=l104 lab=vss}
T {2 units, 0.2 mV a unit at tt} 200 945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 900 0 0 {name=MTP1 l=0.13u w=0.22u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 870 0 0 {name=l105 lab=vss}
C {lab_pin.sym} 540 930 0 0 {name=l106 lab=vss}
C {lab_pin.sym} 500 900 0 0 {name=l107 lab=int_p}
C {lab_pin.sym} 540 900 0 0 {name=l108 lab=vss}
T {2 units, 0.2 mV a unit at tt} 460 945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 900 0 0 {name=MTN2 l=0.13u w=0.22u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 870 0 0 {name=l109 lab=trim[2]}
C {lab_pin.sym} 800 930 0 0 {name=l110 lab=trim[2]}
C {lab_pin.sym} 760 900 0 0 {name=l111 lab=int_n}
C {lab_pin.sym} 800 900 0 0 {name=l112 lab=vss}
T {4 units, 0.2 mV a unit at tt} 720 945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 900 0 0 {name=MTP2 l=0.13u w=0.22u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 870 0 0 {name=l113 lab=vss}
C {lab_pin.sym} 1060 930 0 0 {name=l114 lab=vss}
C {lab_pin.sym} 1020 900 0 0 {name=l115 lab=int_p}
C {lab_pin.sym} 1060 900 0 0 {name=l116 lab=vss}
T {4 units, 0.2 mV a unit at tt} 980 945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 900 0 0 {name=MTN3 l=0.13u w=0.22u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 870 0 0 {name=l117 lab=trim[3]}
C {lab_pin.sym} 1320 930 0 0 {name=l118 lab=trim[3]}
C {lab_pin.sym} 1280 900 0 0 {name=l119 lab=int_n}
C {lab_pin.sym} 1320 900 0 0 {name=l120 lab=vss}
T {8 units, 0.2 mV a unit at tt} 1240 945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 900 0 0 {name=MTP3 l=0.13u w=0.22u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 870 0 0 {name=l121 lab=vss}
C {lab_pin.sym} 1580 930 0 0 {name=l122 lab=vss}
C {lab_pin.sym} 1540 900 0 0 {name=l123 lab=int_p}
C {lab_pin.sym} 1580 900 0 0 {name=l124 lab=vss}
T {8 units, 0.2 mV a unit at tt} 1500 945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 900 0 0 {name=MTN4 l=0.13u w=0.22u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 870 0 0 {name=l125 lab=trim[4]}
C {lab_pin.sym} 1840 930 0 0 {name=l126 lab=trim[4]}
C {lab_pin.sym} 1800 900 0 0 {name=l127 lab=int_n}
C {lab_pin.sym} 1840 900 0 0 {name=l128 lab=vss}
T {16 units, 0.2 mV a unit at tt} 1760 945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1100 0 0 {name=MTP4 l=0.13u w=0.22u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 0 {name=l129 lab=vss}
C {lab_pin.sym} 20 1130 0 0 {name=l130 lab=vss}
C {lab_pin.sym} -20 1100 0 0 {name=l131 lab=int_p}
C {lab_pin.sym} 20 1100 0 0 {name=l132 lab=vss}
T {16 units, 0.2 mV a unit at tt} -60 1145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1100 0 0 {name=MTN5 l=0.13u w=0.22u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1070 0 0 {name=l133 lab=trim[5]}
C {lab_pin.sym} 280 1130 0 0 {name=l134 lab=trim[5]}
C {lab_pin.sym} 240 1100 0 0 {name=l135 lab=int_n}
C {lab_pin.sym} 280 1100 0 0 {name=l136 lab=vss}
T {32 units, 0.2 mV a unit at tt} 200 1145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1100 0 0 {name=MTP5 l=0.13u w=0.22u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1070 0 0 {name=l137 lab=vss}
C {lab_pin.sym} 540 1130 0 0 {name=l138 lab=vss}
C {lab_pin.sym} 500 1100 0 0 {name=l139 lab=int_p}
C {lab_pin.sym} 540 1100 0 0 {name=l140 lab=vss}
T {32 units, 0.2 mV a unit at tt} 460 1145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1100 0 0 {name=MTN6 l=0.13u w=0.22u ng=1 m=64 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1070 0 0 {name=l141 lab=trim[6]}
C {lab_pin.sym} 800 1130 0 0 {name=l142 lab=trim[6]}
C {lab_pin.sym} 760 1100 0 0 {name=l143 lab=int_n}
C {lab_pin.sym} 800 1100 0 0 {name=l144 lab=vss}
T {64 units, 0.2 mV a unit at tt} 720 1145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1100 0 0 {name=MTP6 l=0.13u w=0.22u ng=1 m=64 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1070 0 0 {name=l145 lab=vdd}
C {lab_pin.sym} 1060 1130 0 0 {name=l146 lab=vdd}
C {lab_pin.sym} 1020 1100 0 0 {name=l147 lab=int_p}
C {lab_pin.sym} 1060 1100 0 0 {name=l148 lab=vss}
T {64 units, 0.2 mV a unit at tt} 980 1145 0 0 0.2 0.2 {}
