v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=clk}
C {ipin.sym} -400 -560 0 0 {name=p2 lab=rst}
C {opin.sym} -250 -520 0 0 {name=p3 lab=p0}
C {opin.sym} -250 -480 0 0 {name=p4 lab=p1}
C {opin.sym} -250 -440 0 0 {name=p5 lab=p2}
C {iopin.sym} -250 -400 0 0 {name=p6 lab=vdd}
C {iopin.sym} -250 -360 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=rstb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=rst}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {min inverter} 60 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 0 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -30 0 0 {name=l5 lab=rstb}
C {lab_pin.sym} 400 0 0 0 {name=l6 lab=rst}
C {lab_pin.sym} 440 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 440 0 0 0 {name=l8 lab=vss}
T {min inverter} 480 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 0 0 0 {name=M3 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 30 0 0 {name=l9 lab=g0_pm}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=p0}
C {lab_pin.sym} 860 -30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 860 0 0 0 {name=l12 lab=vdd}
T {OAI21, series 2x} 900 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 0 0 0 {name=M4 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 30 0 0 {name=l13 lab=d0}
C {lab_pin.sym} 1240 0 0 0 {name=l14 lab=p1}
C {lab_pin.sym} 1280 -30 0 0 {name=l15 lab=g0_pm}
C {lab_pin.sym} 1280 0 0 0 {name=l16 lab=vdd}
T {OAI21, series 2x} 1320 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 0 0 0 {name=M5 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 30 0 0 {name=l17 lab=d0}
C {lab_pin.sym} 1660 0 0 0 {name=l18 lab=rstb}
C {lab_pin.sym} 1700 -30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1700 0 0 0 {name=l20 lab=vdd}
T {OAI21, series 2x} 1740 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=M6 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 0 {name=l21 lab=d0}
C {lab_pin.sym} 2080 0 0 0 {name=l22 lab=p0}
C {lab_pin.sym} 2120 30 0 0 {name=l23 lab=g0_nm}
C {lab_pin.sym} 2120 0 0 0 {name=l24 lab=vss}
T {OAI21, series 2x} 2160 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 0 0 0 {name=M7 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 -30 0 0 {name=l25 lab=d0}
C {lab_pin.sym} 2500 0 0 0 {name=l26 lab=p1}
C {lab_pin.sym} 2540 30 0 0 {name=l27 lab=g0_nm}
C {lab_pin.sym} 2540 0 0 0 {name=l28 lab=vss}
T {OAI21, series 2x} 2580 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 0 0 0 {name=M8 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2960 -30 0 0 {name=l29 lab=g0_nm}
C {lab_pin.sym} 2920 0 0 0 {name=l30 lab=rstb}
C {lab_pin.sym} 2960 30 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 2960 0 0 0 {name=l32 lab=vss}
T {OAI21, series 2x} 3000 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 160 0 0 {name=M9 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 0 {name=l33 lab=p0b}
C {lab_pin.sym} -20 160 0 0 {name=l34 lab=p0}
C {lab_pin.sym} 20 130 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 20 160 0 0 {name=l36 lab=vdd}
T {min inverter} 60 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 160 0 0 {name=M10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 130 0 0 {name=l37 lab=p0b}
C {lab_pin.sym} 400 160 0 0 {name=l38 lab=p0}
C {lab_pin.sym} 440 190 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 440 160 0 0 {name=l40 lab=vss}
T {min inverter} 480 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 160 0 0 {name=M11 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 190 0 0 {name=l41 lab=g1_m}
C {lab_pin.sym} 820 160 0 0 {name=l42 lab=p0b}
C {lab_pin.sym} 860 130 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 860 160 0 0 {name=l44 lab=vdd}
T {NOR2, series p 2x} 900 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 160 0 0 {name=M12 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 190 0 0 {name=l45 lab=d1}
C {lab_pin.sym} 1240 160 0 0 {name=l46 lab=rst}
C {lab_pin.sym} 1280 130 0 0 {name=l47 lab=g1_m}
C {lab_pin.sym} 1280 160 0 0 {name=l48 lab=vdd}
T {NOR2, series p 2x} 1320 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 160 0 0 {name=M13 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 130 0 0 {name=l49 lab=d1}
C {lab_pin.sym} 1660 160 0 0 {name=l50 lab=p0b}
C {lab_pin.sym} 1700 190 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 1700 160 0 0 {name=l52 lab=vss}
T {NOR2, series p 2x} 1740 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 160 0 0 {name=M14 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 130 0 0 {name=l53 lab=d1}
C {lab_pin.sym} 2080 160 0 0 {name=l54 lab=rst}
C {lab_pin.sym} 2120 190 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 2120 160 0 0 {name=l56 lab=vss}
T {NOR2, series p 2x} 2160 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 160 0 0 {name=M15 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 190 0 0 {name=l57 lab=p1b}
C {lab_pin.sym} 2500 160 0 0 {name=l58 lab=p1}
C {lab_pin.sym} 2540 130 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 2540 160 0 0 {name=l60 lab=vdd}
T {min inverter} 2580 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 160 0 0 {name=M16 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2960 130 0 0 {name=l61 lab=p1b}
C {lab_pin.sym} 2920 160 0 0 {name=l62 lab=p1}
C {lab_pin.sym} 2960 190 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 2960 160 0 0 {name=l64 lab=vss}
T {min inverter} 3000 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 320 0 0 {name=M17 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 350 0 0 {name=l65 lab=g2_m}
C {lab_pin.sym} -20 320 0 0 {name=l66 lab=p1b}
C {lab_pin.sym} 20 290 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 20 320 0 0 {name=l68 lab=vdd}
T {NOR2, series p 2x} 60 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 320 0 0 {name=M18 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 350 0 0 {name=l69 lab=d2}
C {lab_pin.sym} 400 320 0 0 {name=l70 lab=rst}
C {lab_pin.sym} 440 290 0 0 {name=l71 lab=g2_m}
C {lab_pin.sym} 440 320 0 0 {name=l72 lab=vdd}
T {NOR2, series p 2x} 480 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 320 0 0 {name=M19 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 290 0 0 {name=l73 lab=d2}
C {lab_pin.sym} 820 320 0 0 {name=l74 lab=p1b}
C {lab_pin.sym} 860 350 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 860 320 0 0 {name=l76 lab=vss}
T {NOR2, series p 2x} 900 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 320 0 0 {name=M20 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 290 0 0 {name=l77 lab=d2}
C {lab_pin.sym} 1240 320 0 0 {name=l78 lab=rst}
C {lab_pin.sym} 1280 350 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 1280 320 0 0 {name=l80 lab=vss}
T {NOR2, series p 2x} 1320 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 320 0 0 {name=M21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 350 0 0 {name=l81 lab=f0_m1}
C {lab_pin.sym} 1660 320 0 0 {name=l82 lab=d0}
C {lab_pin.sym} 1700 290 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 1700 320 0 0 {name=l84 lab=vdd}
T {stage 1, phase delay} 1740 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 320 0 0 {name=M22 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 350 0 0 {name=l85 lab=f0_s1}
C {lab_pin.sym} 2080 320 0 0 {name=l86 lab=clk}
C {lab_pin.sym} 2120 290 0 0 {name=l87 lab=f0_m1}
C {lab_pin.sym} 2120 320 0 0 {name=l88 lab=vdd}
T {stage 1, phase delay} 2160 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 320 0 0 {name=M23 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 290 0 0 {name=l89 lab=f0_s1}
C {lab_pin.sym} 2500 320 0 0 {name=l90 lab=d0}
C {lab_pin.sym} 2540 350 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 2540 320 0 0 {name=l92 lab=vss}
T {stage 1, phase delay} 2580 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2940 320 0 0 {name=M24 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2960 350 0 0 {name=l93 lab=f0_s2}
C {lab_pin.sym} 2920 320 0 0 {name=l94 lab=clk}
C {lab_pin.sym} 2960 290 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} 2960 320 0 0 {name=l96 lab=vdd}
T {precharge, phase delay} 3000 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 480 0 0 {name=M25 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 450 0 0 {name=l97 lab=f0_s2}
C {lab_pin.sym} -20 480 0 0 {name=l98 lab=f0_s1}
C {lab_pin.sym} 20 510 0 0 {name=l99 lab=f0_m2}
C {lab_pin.sym} 20 480 0 0 {name=l100 lab=vss}
T {discharge beats stage 3 droop} 60 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 480 0 0 {name=M26 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 450 0 0 {name=l101 lab=f0_m2}
C {lab_pin.sym} 400 480 0 0 {name=l102 lab=clk}
C {lab_pin.sym} 440 510 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 440 480 0 0 {name=l104 lab=vss}
T {discharge beats stage 3 droop} 480 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 480 0 0 {name=M27 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 510 0 0 {name=l105 lab=f0_s3}
C {lab_pin.sym} 820 480 0 0 {name=l106 lab=f0_s2}
C {lab_pin.sym} 860 450 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} 860 480 0 0 {name=l108 lab=vdd}
T {stage 3 rise, phase delay} 900 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 480 0 0 {name=M28 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 450 0 0 {name=l109 lab=f0_s3}
C {lab_pin.sym} 1240 480 0 0 {name=l110 lab=f0_s2}
C {lab_pin.sym} 1280 510 0 0 {name=l111 lab=f0_m3}
C {lab_pin.sym} 1280 480 0 0 {name=l112 lab=vss}
T {stage 3 fall, limits droop} 1320 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 480 0 0 {name=M29 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 450 0 0 {name=l113 lab=f0_m3}
C {lab_pin.sym} 1660 480 0 0 {name=l114 lab=clk}
C {lab_pin.sym} 1700 510 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 1700 480 0 0 {name=l116 lab=vss}
T {stage 3 fall, limits droop} 1740 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 480 0 0 {name=M30 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 510 0 0 {name=l117 lab=p0}
C {lab_pin.sym} 2080 480 0 0 {name=l118 lab=f0_s3}
C {lab_pin.sym} 2120 450 0 0 {name=l119 lab=vdd}
C {lab_pin.sym} 2120 480 0 0 {name=l120 lab=vdd}
T {drives 25 fF phase load} 2160 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 480 0 0 {name=M31 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 450 0 0 {name=l121 lab=p0}
C {lab_pin.sym} 2500 480 0 0 {name=l122 lab=f0_s3}
C {lab_pin.sym} 2540 510 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 2540 480 0 0 {name=l124 lab=vss}
T {drives 25 fF phase load} 2580 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2940 480 0 0 {name=M32 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2960 510 0 0 {name=l125 lab=f1_m1}
C {lab_pin.sym} 2920 480 0 0 {name=l126 lab=d1}
C {lab_pin.sym} 2960 450 0 0 {name=l127 lab=vdd}
C {lab_pin.sym} 2960 480 0 0 {name=l128 lab=vdd}
T {stage 1, phase delay} 3000 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 640 0 0 {name=M33 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 0 {name=l129 lab=f1_s1}
C {lab_pin.sym} -20 640 0 0 {name=l130 lab=clk}
C {lab_pin.sym} 20 610 0 0 {name=l131 lab=f1_m1}
C {lab_pin.sym} 20 640 0 0 {name=l132 lab=vdd}
T {stage 1, phase delay} 60 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 640 0 0 {name=M34 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 610 0 0 {name=l133 lab=f1_s1}
C {lab_pin.sym} 400 640 0 0 {name=l134 lab=d1}
C {lab_pin.sym} 440 670 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 440 640 0 0 {name=l136 lab=vss}
T {stage 1, phase delay} 480 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 640 0 0 {name=M35 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 670 0 0 {name=l137 lab=f1_s2}
C {lab_pin.sym} 820 640 0 0 {name=l138 lab=clk}
C {lab_pin.sym} 860 610 0 0 {name=l139 lab=vdd}
C {lab_pin.sym} 860 640 0 0 {name=l140 lab=vdd}
T {precharge, phase delay} 900 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 640 0 0 {name=M36 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 610 0 0 {name=l141 lab=f1_s2}
C {lab_pin.sym} 1240 640 0 0 {name=l142 lab=f1_s1}
C {lab_pin.sym} 1280 670 0 0 {name=l143 lab=f1_m2}
C {lab_pin.sym} 1280 640 0 0 {name=l144 lab=vss}
T {discharge beats stage 3 droop} 1320 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 640 0 0 {name=M37 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 610 0 0 {name=l145 lab=f1_m2}
C {lab_pin.sym} 1660 640 0 0 {name=l146 lab=clk}
C {lab_pin.sym} 1700 670 0 0 {name=l147 lab=vss}
C {lab_pin.sym} 1700 640 0 0 {name=l148 lab=vss}
T {discharge beats stage 3 droop} 1740 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 640 0 0 {name=M38 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 670 0 0 {name=l149 lab=f1_s3}
C {lab_pin.sym} 2080 640 0 0 {name=l150 lab=f1_s2}
C {lab_pin.sym} 2120 610 0 0 {name=l151 lab=vdd}
C {lab_pin.sym} 2120 640 0 0 {name=l152 lab=vdd}
T {stage 3 rise, phase delay} 2160 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 640 0 0 {name=M39 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 610 0 0 {name=l153 lab=f1_s3}
C {lab_pin.sym} 2500 640 0 0 {name=l154 lab=f1_s2}
C {lab_pin.sym} 2540 670 0 0 {name=l155 lab=f1_m3}
C {lab_pin.sym} 2540 640 0 0 {name=l156 lab=vss}
T {stage 3 fall, limits droop} 2580 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 640 0 0 {name=M40 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2960 610 0 0 {name=l157 lab=f1_m3}
C {lab_pin.sym} 2920 640 0 0 {name=l158 lab=clk}
C {lab_pin.sym} 2960 670 0 0 {name=l159 lab=vss}
C {lab_pin.sym} 2960 640 0 0 {name=l160 lab=vss}
T {stage 3 fall, limits droop} 3000 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=M41 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 830 0 0 {name=l161 lab=p1}
C {lab_pin.sym} -20 800 0 0 {name=l162 lab=f1_s3}
C {lab_pin.sym} 20 770 0 0 {name=l163 lab=vdd}
C {lab_pin.sym} 20 800 0 0 {name=l164 lab=vdd}
T {drives 25 fF phase load} 60 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 800 0 0 {name=M42 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 770 0 0 {name=l165 lab=p1}
C {lab_pin.sym} 400 800 0 0 {name=l166 lab=f1_s3}
C {lab_pin.sym} 440 830 0 0 {name=l167 lab=vss}
C {lab_pin.sym} 440 800 0 0 {name=l168 lab=vss}
T {drives 25 fF phase load} 480 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 800 0 0 {name=M43 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 830 0 0 {name=l169 lab=f2_m1}
C {lab_pin.sym} 820 800 0 0 {name=l170 lab=d2}
C {lab_pin.sym} 860 770 0 0 {name=l171 lab=vdd}
C {lab_pin.sym} 860 800 0 0 {name=l172 lab=vdd}
T {stage 1, phase delay} 900 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 800 0 0 {name=M44 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 830 0 0 {name=l173 lab=f2_s1}
C {lab_pin.sym} 1240 800 0 0 {name=l174 lab=clk}
C {lab_pin.sym} 1280 770 0 0 {name=l175 lab=f2_m1}
C {lab_pin.sym} 1280 800 0 0 {name=l176 lab=vdd}
T {stage 1, phase delay} 1320 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 800 0 0 {name=M45 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 770 0 0 {name=l177 lab=f2_s1}
C {lab_pin.sym} 1660 800 0 0 {name=l178 lab=d2}
C {lab_pin.sym} 1700 830 0 0 {name=l179 lab=vss}
C {lab_pin.sym} 1700 800 0 0 {name=l180 lab=vss}
T {stage 1, phase delay} 1740 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 800 0 0 {name=M46 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 830 0 0 {name=l181 lab=f2_s2}
C {lab_pin.sym} 2080 800 0 0 {name=l182 lab=clk}
C {lab_pin.sym} 2120 770 0 0 {name=l183 lab=vdd}
C {lab_pin.sym} 2120 800 0 0 {name=l184 lab=vdd}
T {precharge, phase delay} 2160 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 800 0 0 {name=M47 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 770 0 0 {name=l185 lab=f2_s2}
C {lab_pin.sym} 2500 800 0 0 {name=l186 lab=f2_s1}
C {lab_pin.sym} 2540 830 0 0 {name=l187 lab=f2_m2}
C {lab_pin.sym} 2540 800 0 0 {name=l188 lab=vss}
T {discharge beats stage 3 droop} 2580 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 800 0 0 {name=M48 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2960 770 0 0 {name=l189 lab=f2_m2}
C {lab_pin.sym} 2920 800 0 0 {name=l190 lab=clk}
C {lab_pin.sym} 2960 830 0 0 {name=l191 lab=vss}
C {lab_pin.sym} 2960 800 0 0 {name=l192 lab=vss}
T {discharge beats stage 3 droop} 3000 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 960 0 0 {name=M49 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 990 0 0 {name=l193 lab=f2_s3}
C {lab_pin.sym} -20 960 0 0 {name=l194 lab=f2_s2}
C {lab_pin.sym} 20 930 0 0 {name=l195 lab=vdd}
C {lab_pin.sym} 20 960 0 0 {name=l196 lab=vdd}
T {stage 3 rise, phase delay} 60 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 960 0 0 {name=M50 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 930 0 0 {name=l197 lab=f2_s3}
C {lab_pin.sym} 400 960 0 0 {name=l198 lab=f2_s2}
C {lab_pin.sym} 440 990 0 0 {name=l199 lab=f2_m3}
C {lab_pin.sym} 440 960 0 0 {name=l200 lab=vss}
T {stage 3 fall, limits droop} 480 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 960 0 0 {name=M51 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 930 0 0 {name=l201 lab=f2_m3}
C {lab_pin.sym} 820 960 0 0 {name=l202 lab=clk}
C {lab_pin.sym} 860 990 0 0 {name=l203 lab=vss}
C {lab_pin.sym} 860 960 0 0 {name=l204 lab=vss}
T {stage 3 fall, limits droop} 900 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 960 0 0 {name=M52 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 990 0 0 {name=l205 lab=p2}
C {lab_pin.sym} 1240 960 0 0 {name=l206 lab=f2_s3}
C {lab_pin.sym} 1280 930 0 0 {name=l207 lab=vdd}
C {lab_pin.sym} 1280 960 0 0 {name=l208 lab=vdd}
T {drives 25 fF phase load} 1320 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 960 0 0 {name=M53 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 930 0 0 {name=l209 lab=p2}
C {lab_pin.sym} 1660 960 0 0 {name=l210 lab=f2_s3}
C {lab_pin.sym} 1700 990 0 0 {name=l211 lab=vss}
C {lab_pin.sym} 1700 960 0 0 {name=l212 lab=vss}
T {drives 25 fF phase load} 1740 1000 0 0 0.2 0.2 {}
