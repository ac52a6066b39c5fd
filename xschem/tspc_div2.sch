v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=clk}
C {ipin.sym} -400 -560 0 0 {name=p2 lab=rst}
C {opin.sym} -250 -520 0 0 {name=p3 lab=q}
C {opin.sym} -250 -480 0 0 {name=p4 lab=qb}
C {iopin.sym} -250 -440 0 0 {name=p5 lab=vdd}
C {iopin.sym} -250 -400 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=nor_m}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=q}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {NOR2, series p 2x} 60 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 0 0 0 {name=M2 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 30 0 0 {name=l5 lab=d}
C {lab_pin.sym} 400 0 0 0 {name=l6 lab=rst}
C {lab_pin.sym} 440 -30 0 0 {name=l7 lab=nor_m}
C {lab_pin.sym} 440 0 0 0 {name=l8 lab=vdd}
T {NOR2, series p 2x} 480 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 0 0 0 {name=M3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -30 0 0 {name=l9 lab=d}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=q}
C {lab_pin.sym} 860 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 860 0 0 0 {name=l12 lab=vss}
T {NOR2, series p 2x} 900 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 0 0 0 {name=M4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 0 {name=l13 lab=d}
C {lab_pin.sym} 1240 0 0 0 {name=l14 lab=rst}
C {lab_pin.sym} 1280 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1280 0 0 0 {name=l16 lab=vss}
T {NOR2, series p 2x} 1320 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 0 0 0 {name=M5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 30 0 0 {name=l17 lab=db}
C {lab_pin.sym} 1660 0 0 0 {name=l18 lab=d}
C {lab_pin.sym} 1700 -30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1700 0 0 0 {name=l20 lab=vdd}
T {min inverter} 1740 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=M6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 0 {name=l21 lab=db}
C {lab_pin.sym} 2080 0 0 0 {name=l22 lab=d}
C {lab_pin.sym} 2120 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 2120 0 0 0 {name=l24 lab=vss}
T {min inverter} 2160 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 0 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 30 0 0 {name=l25 lab=fq_m1}
C {lab_pin.sym} 2500 0 0 0 {name=l26 lab=d}
C {lab_pin.sym} 2540 -30 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 2540 0 0 0 {name=l28 lab=vdd}
T {stage 1, phase delay} 2580 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2940 0 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2960 30 0 0 {name=l29 lab=fq_s1}
C {lab_pin.sym} 2920 0 0 0 {name=l30 lab=clk}
C {lab_pin.sym} 2960 -30 0 0 {name=l31 lab=fq_m1}
C {lab_pin.sym} 2960 0 0 0 {name=l32 lab=vdd}
T {stage 1, phase delay} 3000 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 160 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 130 0 0 {name=l33 lab=fq_s1}
C {lab_pin.sym} -20 160 0 0 {name=l34 lab=d}
C {lab_pin.sym} 20 190 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 20 160 0 0 {name=l36 lab=vss}
T {stage 1, phase delay} 60 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 160 0 0 {name=M10 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 190 0 0 {name=l37 lab=fq_s2}
C {lab_pin.sym} 400 160 0 0 {name=l38 lab=clk}
C {lab_pin.sym} 440 130 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 440 160 0 0 {name=l40 lab=vdd}
T {precharge, phase delay} 480 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 160 0 0 {name=M11 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 130 0 0 {name=l41 lab=fq_s2}
C {lab_pin.sym} 820 160 0 0 {name=l42 lab=fq_s1}
C {lab_pin.sym} 860 190 0 0 {name=l43 lab=fq_m2}
C {lab_pin.sym} 860 160 0 0 {name=l44 lab=vss}
T {discharge beats stage 3 droop} 900 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 160 0 0 {name=M12 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 130 0 0 {name=l45 lab=fq_m2}
C {lab_pin.sym} 1240 160 0 0 {name=l46 lab=clk}
C {lab_pin.sym} 1280 190 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1280 160 0 0 {name=l48 lab=vss}
T {discharge beats stage 3 droop} 1320 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 160 0 0 {name=M13 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 190 0 0 {name=l49 lab=fq_s3}
C {lab_pin.sym} 1660 160 0 0 {name=l50 lab=fq_s2}
C {lab_pin.sym} 1700 130 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 1700 160 0 0 {name=l52 lab=vdd}
T {stage 3 rise, phase delay} 1740 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 160 0 0 {name=M14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 130 0 0 {name=l53 lab=fq_s3}
C {lab_pin.sym} 2080 160 0 0 {name=l54 lab=fq_s2}
C {lab_pin.sym} 2120 190 0 0 {name=l55 lab=fq_m3}
C {lab_pin.sym} 2120 160 0 0 {name=l56 lab=vss}
T {stage 3 fall, limits droop} 2160 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 160 0 0 {name=M15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 130 0 0 {name=l57 lab=fq_m3}
C {lab_pin.sym} 2500 160 0 0 {name=l58 lab=clk}
C {lab_pin.sym} 2540 190 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 2540 160 0 0 {name=l60 lab=vss}
T {stage 3 fall, limits droop} 2580 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2940 160 0 0 {name=M16 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2960 190 0 0 {name=l61 lab=q}
C {lab_pin.sym} 2920 160 0 0 {name=l62 lab=fq_s3}
C {lab_pin.sym} 2960 130 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 2960 160 0 0 {name=l64 lab=vdd}
T {drives 25 fF phase load} 3000 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 320 0 0 {name=M17 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l65 lab=q}
C {lab_pin.sym} -20 320 0 0 {name=l66 lab=fq_s3}
C {lab_pin.sym} 20 350 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 20 320 0 0 {name=l68 lab=vss}
T {drives 25 fF phase load} 60 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 320 0 0 {name=M18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 350 0 0 {name=l69 lab=fqb_m1}
C {lab_pin.sym} 400 320 0 0 {name=l70 lab=db}
C {lab_pin.sym} 440 290 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 440 320 0 0 {name=l72 lab=vdd}
T {stage 1, phase delay} 480 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 320 0 0 {name=M19 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 350 0 0 {name=l73 lab=fqb_s1}
C {lab_pin.sym} 820 320 0 0 {name=l74 lab=clk}
C {lab_pin.sym} 860 290 0 0 {name=l75 lab=fqb_m1}
C {lab_pin.sym} 860 320 0 0 {name=l76 lab=vdd}
T {stage 1, phase delay} 900 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 320 0 0 {name=M20 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 290 0 0 {name=l77 lab=fqb_s1}
C {lab_pin.sym} 1240 320 0 0 {name=l78 lab=db}
C {lab_pin.sym} 1280 350 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 1280 320 0 0 {name=l80 lab=vss}
T {stage 1, phase delay} 1320 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 320 0 0 {name=M21 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 350 0 0 {name=l81 lab=fqb_s2}
C {lab_pin.sym} 1660 320 0 0 {name=l82 lab=clk}
C {lab_pin.sym} 1700 290 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 1700 320 0 0 {name=l84 lab=vdd}
T {precharge, phase delay} 1740 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 320 0 0 {name=M22 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 290 0 0 {name=l85 lab=fqb_s2}
C {lab_pin.sym} 2080 320 0 0 {name=l86 lab=fqb_s1}
C {lab_pin.sym} 2120 350 0 0 {name=l87 lab=fqb_m2}
C {lab_pin.sym} 2120 320 0 0 {name=l88 lab=vss}
T {discharge beats stage 3 droop} 2160 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 320 0 0 {name=M23 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 290 0 0 {name=l89 lab=fqb_m2}
C {lab_pin.sym} 2500 320 0 0 {name=l90 lab=clk}
C {lab_pin.sym} 2540 350 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 2540 320 0 0 {name=l92 lab=vss}
T {discharge beats stage 3 droop} 2580 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2940 320 0 0 {name=M24 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2960 350 0 0 {name=l93 lab=fqb_s3}
C {lab_pin.sym} 2920 320 0 0 {name=l94 lab=fqb_s2}
C {lab_pin.sym} 2960 290 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} 2960 320 0 0 {name=l96 lab=vdd}
T {stage 3 rise, phase delay} 3000 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 480 0 0 {name=M25 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 450 0 0 {name=l97 lab=fqb_s3}
C {lab_pin.sym} -20 480 0 0 {name=l98 lab=fqb_s2}
C {lab_pin.sym} 20 510 0 0 {name=l99 lab=fqb_m3}
C {lab_pin.sym} 20 480 0 0 {name=l100 lab=vss}
T {stage 3 fall, limits droop} 60 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 480 0 0 {name=M26 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 450 0 0 {name=l101 lab=fqb_m3}
C {lab_pin.sym} 400 480 0 0 {name=l102 lab=clk}
C {lab_pin.sym} 440 510 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 440 480 0 0 {name=l104 lab=vss}
T {stage 3 fall, limits droop} 480 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 480 0 0 {name=M27 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 510 0 0 {name=l105 lab=qb}
C {lab_pin.sym} 820 480 0 0 {name=l106 lab=fqb_s3}
C {lab_pin.sym} 860 450 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} 860 480 0 0 {name=l108 lab=vdd}
T {drives 25 fF phase load} 900 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 480 0 0 {name=M28 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 450 0 0 {name=l109 lab=qb}
C {lab_pin.sym} 1240 480 0 0 {name=l110 lab=fqb_s3}
C {lab_pin.sym} 1280 510 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 1280 480 0 0 {name=l112 lab=vss}
T {drives 25 fF phase load} 1320 520 0 0 0.2 0.2 {}
