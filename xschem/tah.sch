v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 40 0 0 {name=p1 lab=inp}
C {ipin.sym} -200 80 0 0 {name=p2 lab=inn}
C {ipin.sym} -200 120 0 0 {name=p3 lab=clk}
C {opin.sym} -200 160 0 0 {name=p4 lab=outp}
C {opin.sym} -200 200 0 0 {name=p5 lab=outn}
C {iopin.sym} -200 240 0 0 {name=p6 lab=vdd}
C {iopin.sym} -200 280 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MCKN l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l1 lab=clkb}
C {lab_pin.sym} 20 330 0 0 {name=l2 lab=vss}
C {lab_pin.sym} -20 300 0 0 {name=l3 lab=clk}
C {lab_pin.sym} 20 300 0 0 {name=l4 lab=vss}
T {drives both gate pull-downs} -60 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 300 0 0 {name=MCKP l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 330 0 0 {name=l5 lab=clkb}
C {lab_pin.sym} 280 270 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} 240 300 0 0 {name=l7 lab=clk}
C {lab_pin.sym} 280 300 0 0 {name=l8 lab=vdd}
T {2x nmos, equal edges} 200 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 300 0 0 {name=MDAN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 270 0 0 {name=l9 lab=clkd}
C {lab_pin.sym} 540 330 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 500 300 0 0 {name=l11 lab=clkb}
C {lab_pin.sym} 540 300 0 0 {name=l12 lab=vss}
T {fast stage, early plate release} 460 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 300 0 0 {name=MDAP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 330 0 0 {name=l13 lab=clkd}
C {lab_pin.sym} 800 270 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} 760 300 0 0 {name=l15 lab=clkb}
C {lab_pin.sym} 800 300 0 0 {name=l16 lab=vdd}
T {fast stage, early plate release} 720 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 300 0 0 {name=MDBN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 270 0 0 {name=l17 lab=clkbd}
C {lab_pin.sym} 1060 330 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 1020 300 0 0 {name=l19 lab=clkd}
C {lab_pin.sym} 1060 300 0 0 {name=l20 lab=vss}
T {drives both early plate switches} 980 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 300 0 0 {name=MDBP l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 330 0 0 {name=l21 lab=clkbd}
C {lab_pin.sym} 1320 270 0 0 {name=l22 lab=vdd}
C {lab_pin.sym} 1280 300 0 0 {name=l23 lab=clkd}
C {lab_pin.sym} 1320 300 0 0 {name=l24 lab=vdd}
T {drives both early plate switches} 1240 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 300 0 0 {name=MDCN l=0.37u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 270 0 0 {name=l25 lab=clk_late}
C {lab_pin.sym} 1580 330 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 1540 300 0 0 {name=l27 lab=clkbd}
C {lab_pin.sym} 1580 300 0 0 {name=l28 lab=vss}
T {L 0.37u, plate grounds late} 1500 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 300 0 0 {name=MDCP l=0.37u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 330 0 0 {name=l29 lab=clk_late}
C {lab_pin.sym} 1840 270 0 0 {name=l30 lab=vdd}
C {lab_pin.sym} 1800 300 0 0 {name=l31 lab=clkbd}
C {lab_pin.sym} 1840 300 0 0 {name=l32 lab=vdd}
T {L 0.37u, plate grounds late} 1760 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=MDDN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l33 lab=clkb_late}
C {lab_pin.sym} 20 530 0 0 {name=l34 lab=vss}
C {lab_pin.sym} -20 500 0 0 {name=l35 lab=clk_late}
C {lab_pin.sym} 20 500 0 0 {name=l36 lab=vss}
T {holds late gates against kick} -60 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 500 0 0 {name=MDDP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 530 0 0 {name=l37 lab=clkb_late}
C {lab_pin.sym} 280 470 0 0 {name=l38 lab=vdd}
C {lab_pin.sym} 240 500 0 0 {name=l39 lab=clk_late}
C {lab_pin.sym} 280 500 0 0 {name=l40 lab=vdd}
T {holds late gates against kick} 200 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 500 0 0 {name=MSP l=0.13u w=28u ng=14 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 470 0 0 {name=l41 lab=inp}
C {lab_pin.sym} 540 530 0 0 {name=l42 lab=outp}
C {lab_pin.sym} 500 500 0 0 {name=l43 lab=gate_p}
C {lab_pin.sym} 540 500 0 0 {name=l44 lab=vss}
T {W for 60 ohm at ss} 460 545 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 780 500 0 0 {name=CHP model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
C {lab_pin.sym} 780 470 0 0 {name=l45 lab=outp}
C {lab_pin.sym} 780 530 0 0 {name=l46 lab=vss}
T {200 fF hold} 720 545 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 500 0 0 {name=CBP model=cap_cmim w=22u l=22u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 470 0 0 {name=l47 lab=top_p}
C {lab_pin.sym} 1040 530 0 0 {name=l48 lab=bottom_p}
T {boost cap, 7x gate load} 980 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 500 0 0 {name=MBIP l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 470 0 0 {name=l49 lab=inp}
C {lab_pin.sym} 1320 530 0 0 {name=l50 lab=bottom_p}
C {lab_pin.sym} 1280 500 0 0 {name=l51 lab=gate_p}
C {lab_pin.sym} 1320 500 0 0 {name=l52 lab=vss}
T {plate follows input, 2x for ss} 1240 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 500 0 0 {name=MBZP l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 470 0 0 {name=l53 lab=bottom_p}
C {lab_pin.sym} 1580 530 0 0 {name=l54 lab=foot_p}
C {lab_pin.sym} 1540 500 0 0 {name=l55 lab=clkbd}
C {lab_pin.sym} 1580 500 0 0 {name=l56 lab=vss}
T {releases plate 3 stages after track} 1500 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 500 0 0 {name=MBDP l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 470 0 0 {name=l57 lab=foot_p}
C {lab_pin.sym} 1840 530 0 0 {name=l58 lab=vss}
C {lab_pin.sym} 1800 500 0 0 {name=l59 lab=clkb_late}
C {lab_pin.sym} 1840 500 0 0 {name=l60 lab=vss}
T {grounds plate after gate is off} 1760 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 700 0 0 {name=MTCP l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 730 0 0 {name=l61 lab=top_p}
C {lab_pin.sym} 20 670 0 0 {name=l62 lab=vdd}
C {lab_pin.sym} -20 700 0 0 {name=l63 lab=gate_p}
C {lab_pin.sym} 20 700 0 0 {name=l64 lab=top_p}
T {holds top plate at track start} -60 745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 700 0 0 {name=MPGP l=0.13u w=12u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 730 0 0 {name=l65 lab=gate_p}
C {lab_pin.sym} 280 670 0 0 {name=l66 lab=top_p}
C {lab_pin.sym} 240 700 0 0 {name=l67 lab=ctl_p}
C {lab_pin.sym} 280 700 0 0 {name=l68 lab=top_p}
T {gate rise in 80 ps at tt} 200 745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 700 0 0 {name=MZUP l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 730 0 0 {name=l69 lab=ctl_p}
C {lab_pin.sym} 540 670 0 0 {name=l70 lab=vdd}
C {lab_pin.sym} 500 700 0 0 {name=l71 lab=clk}
C {lab_pin.sym} 540 700 0 0 {name=l72 lab=vdd}
T {shuts gate PMOS at hold edge} 460 745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 700 0 0 {name=MZCP l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 670 0 0 {name=l73 lab=ctl_p}
C {lab_pin.sym} 800 730 0 0 {name=l74 lab=bottom_p}
C {lab_pin.sym} 760 700 0 0 {name=l75 lab=clk}
C {lab_pin.sym} 800 700 0 0 {name=l76 lab=vss}
T {starts gate rise} 720 745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 700 0 0 {name=MZGP l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 670 0 0 {name=l77 lab=ctl_p}
C {lab_pin.sym} 1060 730 0 0 {name=l78 lab=bottom_p}
C {lab_pin.sym} 1020 700 0 0 {name=l79 lab=gate_p}
C {lab_pin.sym} 1060 700 0 0 {name=l80 lab=vss}
T {holds Vsg at VDD} 980 745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 700 0 0 {name=MGCP l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 670 0 0 {name=l81 lab=gate_p}
C {lab_pin.sym} 1320 730 0 0 {name=l82 lab=pull_p}
C {lab_pin.sym} 1280 700 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 1320 700 0 0 {name=l84 lab=vss}
T {cascode, stress below VDD} 1240 745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 700 0 0 {name=MGDP l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 670 0 0 {name=l85 lab=pull_p}
C {lab_pin.sym} 1580 730 0 0 {name=l86 lab=vss}
C {lab_pin.sym} 1540 700 0 0 {name=l87 lab=clkb}
C {lab_pin.sym} 1580 700 0 0 {name=l88 lab=vss}
T {fast gate fall} 1500 745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 700 0 0 {name=MSN l=0.13u w=28u ng=14 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 670 0 0 {name=l89 lab=inn}
C {lab_pin.sym} 1840 730 0 0 {name=l90 lab=outn}
C {lab_pin.sym} 1800 700 0 0 {name=l91 lab=gate_n}
C {lab_pin.sym} 1840 700 0 0 {name=l92 lab=vss}
T {W for 60 ohm at ss} 1760 745 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 900 0 0 {name=CHN model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
C {lab_pin.sym} 0 870 0 0 {name=l93 lab=outn}
C {lab_pin.sym} 0 930 0 0 {name=l94 lab=vss}
T {200 fF hold} -60 945 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 260 900 0 0 {name=CBN model=cap_cmim w=22u l=22u m=1 spiceprefix=X}
C {lab_pin.sym} 260 870 0 0 {name=l95 lab=top_n}
C {lab_pin.sym} 260 930 0 0 {name=l96 lab=bottom_n}
T {boost cap, 7x gate load} 200 945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 900 0 0 {name=MBIN l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 870 0 0 {name=l97 lab=inn}
C {lab_pin.sym} 540 930 0 0 {name=l98 lab=bottom_n}
C {lab_pin.sym} 500 900 0 0 {name=l99 lab=gate_n}
C {lab_pin.sym} 540 900 0 0 {name=l100 lab=vss}
T {plate follows input, 2x for ss} 460 945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 900 0 0 {name=MBZN l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 870 0 0 {name=l101 lab=bottom_n}
C {lab_pin.sym} 800 930 0 0 {name=l102 lab=foot_n}
C {lab_pin.sym} 760 900 0 0 {name=l103 lab=clkbd}
C {lab_pin.sym} 800 900 0 0 {name=l104 lab=vss}
T {releases plate 3 stages after track} 720 945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 900 0 0 {name=MBDN l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 870 0 0 {name=l105 lab=foot_n}
C {lab_pin.sym} 1060 930 0 0 {name=l106 lab=vss}
C {lab_pin.sym} 1020 900 0 0 {name=l107 lab=clkb_late}
C {lab_pin.sym} 1060 900 0 0 {name=l108 lab=vss}
T {grounds plate after gate is off} 980 945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 900 0 0 {name=MTCN l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 930 0 0 {name=l109 lab=top_n}
C {lab_pin.sym} 1320 870 0 0 {name=l110 lab=vdd}
C {lab_pin.sym} 1280 900 0 0 {name=l111 lab=gate_n}
C {lab_pin.sym} 1320 900 0 0 {name=l112 lab=top_n}
T {holds top plate at track start} 1240 945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 900 0 0 {name=MPGN l=0.13u w=12u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 930 0 0 {name=l113 lab=gate_n}
C {lab_pin.sym} 1580 870 0 0 {name=l114 lab=top_n}
C {lab_pin.sym} 1540 900 0 0 {name=l115 lab=ctl_n}
C {lab_pin.sym} 1580 900 0 0 {name=l116 lab=top_n}
T {gate rise in 80 ps at tt} 1500 945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 900 0 0 {name=MZUN l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 930 0 0 {name=l117 lab=ctl_n}
C {lab_pin.sym} 1840 870 0 0 {name=l118 lab=vdd}
C {lab_pin.sym} 1800 900 0 0 {name=l119 lab=clk}
C {lab_pin.sym} 1840 900 0 0 {name=l120 lab=vdd}
T {shuts gate PMOS at hold edge} 1760 945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1100 0 0 {name=MZCN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 0 {name=l121 lab=ctl_n}
C {lab_pin.sym} 20 1130 0 0 {name=l122 lab=bottom_n}
C {lab_pin.sym} -20 1100 0 0 {name=l123 lab=clk}
C {lab_pin.sym} 20 1100 0 0 {name=l124 lab=vss}
T {starts gate rise} -60 1145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1100 0 0 {name=MZGN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1070 0 0 {name=l125 lab=ctl_n}
C {lab_pin.sym} 280 1130 0 0 {name=l126 lab=bottom_n}
C {lab_pin.sym} 240 1100 0 0 {name=l127 lab=gate_n}
C {lab_pin.sym} 280 1100 0 0 {name=l128 lab=vss}
T {holds Vsg at VDD} 200 1145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1100 0 0 {name=MGCN l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1070 0 0 {name=l129 lab=gate_n}
C {lab_pin.sym} 540 1130 0 0 {name=l130 lab=pull_n}
C {lab_pin.sym} 500 1100 0 0 {name=l131 lab=vdd}
C {lab_pin.sym} 540 1100 0 0 {name=l132 lab=vss}
T {cascode, stress below VDD} 460 1145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1100 0 0 {name=MGDN l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1070 0 0 {name=l133 lab=pull_n}
C {lab_pin.sym} 800 1130 0 0 {name=l134 lab=vss}
C {lab_pin.sym} 760 1100 0 0 {name=l135 lab=clkb}
C {lab_pin.sym} 800 1100 0 0 {name=l136 lab=vss}
T {fast gate fall} 720 1145 0 0 0.2 0.2 {}
