v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -500 -600 0 0 {name=p1 lab=clk}
C {ipin.sym} -500 -560 0 0 {name=p2 lab=rst}
C {opin.sym} -350 -520 0 0 {name=p3 lab=p0}
C {opin.sym} -350 -480 0 0 {name=p4 lab=p1}
C {opin.sym} -350 -440 0 0 {name=p5 lab=p2}
C {iopin.sym} -350 -400 0 0 {name=p6 lab=vdd}
C {iopin.sym} -350 -360 0 0 {name=p7 lab=vss}
T {Divide-by-three on the rising edge of clk, one-hot ring p0 to p1 to p2, reset to p0, self-correcting through NOR(p0, p1)} -500 -750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -2300 -60 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -2280 -60 -2260 -60 {}
C {lab_pin.sym} -2260 -60 0 1 {name=l1 lab=vdd}
T {local complement clock} -2250 -85 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -2300 60 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -2280 60 -2260 60 {}
C {lab_pin.sym} -2260 60 0 1 {name=l2 lab=vss}
T {P/N 2} -2250 65 0 0 0.2 0.2 {}
N -2280 -90 -2280 -200 {}
N -2280 90 -2280 200 {}
N -2320 -60 -2360 -60 {}
N -2320 60 -2360 60 {}
N -2360 -60 -2360 0 {}
N -2360 0 -2360 60 {}
N -2360 0 -2380 0 {}
C {lab_pin.sym} -2380 0 0 0 {name=l3 lab=clk}
N -2280 -30 -2280 0 {}
N -2280 0 -2280 30 {}
N -2280 0 -2220 0 {}
C {lab_pin.sym} -2220 0 0 1 {name=l4 lab=clkn}
C {sg13g2_pr/sg13_lv_pmos.sym} -1700 -140 0 0 {name=M3 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -1680 -140 -1660 -140 {}
C {lab_pin.sym} -1660 -140 0 1 {name=l5 lab=vdd}
T {series pull-ups 3x} -1650 -165 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1700 -60 0 0 {name=M4 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -1680 -60 -1660 -60 {}
C {lab_pin.sym} -1660 -60 0 1 {name=l6 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -1700 60 0 0 {name=M5 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -1680 60 -1660 60 {}
C {lab_pin.sym} -1660 60 0 1 {name=l7 lab=vss}
T {near minimum} -1650 65 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1580 60 0 0 {name=M6 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -1560 60 -1540 60 {}
C {lab_pin.sym} -1540 60 0 1 {name=l8 lab=vss}
N -1680 -110 -1680 -90 {}
N -1680 -170 -1680 -200 {}
N -1680 90 -1680 200 {}
N -1560 90 -1560 200 {}
N -1720 -140 -1760 -140 {}
N -1720 60 -1760 60 {}
N -1760 -140 -1760 -40 {}
N -1760 -40 -1760 60 {}
N -1760 -40 -1780 -40 {}
C {lab_pin.sym} -1780 -40 0 0 {name=l9 lab=p0}
N -1720 -60 -1740 -60 {}
C {lab_pin.sym} -1740 -60 0 0 {name=l10 lab=p1}
N -1600 60 -1620 60 {}
C {lab_pin.sym} -1620 60 0 0 {name=l11 lab=p1}
N -1680 -30 -1680 0 {}
N -1680 0 -1680 30 {}
N -1680 0 -1560 0 {}
N -1560 30 -1560 0 {}
N -1560 0 -1500 0 {}
C {lab_pin.sym} -1500 0 0 1 {name=l12 lab=neither}
C {sg13g2_pr/sg13_lv_pmos.sym} -1300 -140 0 0 {name=M7 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -1280 -140 -1260 -140 {}
C {lab_pin.sym} -1260 -140 0 1 {name=l13 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -1300 -60 0 0 {name=M8 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -1280 -60 -1260 -60 {}
C {lab_pin.sym} -1260 -60 0 1 {name=l14 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -1300 60 0 0 {name=M9 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -1280 60 -1260 60 {}
C {lab_pin.sym} -1260 60 0 1 {name=l15 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -1180 60 0 0 {name=M10 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -1160 60 -1140 60 {}
C {lab_pin.sym} -1140 60 0 1 {name=l16 lab=vss}
N -1280 -110 -1280 -90 {}
N -1280 -170 -1280 -200 {}
N -1280 90 -1280 200 {}
N -1160 90 -1160 200 {}
N -1320 -140 -1360 -140 {}
N -1320 60 -1360 60 {}
N -1360 -140 -1360 -40 {}
N -1360 -40 -1360 60 {}
N -1360 -40 -1380 -40 {}
C {lab_pin.sym} -1380 -40 0 0 {name=l17 lab=neither}
N -1320 -60 -1340 -60 {}
C {lab_pin.sym} -1340 -60 0 0 {name=l18 lab=rst}
N -1200 60 -1220 60 {}
C {lab_pin.sym} -1220 60 0 0 {name=l19 lab=rst}
N -1280 -30 -1280 0 {}
N -1280 0 -1280 30 {}
N -1280 0 -1160 0 {}
N -1160 30 -1160 0 {}
N -1160 0 -1100 0 {}
C {lab_pin.sym} -1100 0 0 1 {name=l20 lab=d0b}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 -60 0 0 {name=M11 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -780 -60 -760 -60 {}
C {lab_pin.sym} -760 -60 0 1 {name=l21 lab=vdd}
T {P/N 2} -750 -85 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 60 0 0 {name=M12 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -780 60 -760 60 {}
C {lab_pin.sym} -760 60 0 1 {name=l22 lab=vss}
T {near minimum} -750 65 0 0 0.2 0.2 {}
N -780 -90 -780 -200 {}
N -780 90 -780 200 {}
N -820 -60 -860 -60 {}
N -820 60 -860 60 {}
N -860 -60 -860 0 {}
N -860 0 -860 60 {}
N -860 0 -880 0 {}
C {lab_pin.sym} -880 0 0 0 {name=l23 lab=d0b}
N -780 -30 -780 0 {}
N -780 0 -780 30 {}
N -780 0 -720 0 {}
C {lab_pin.sym} -720 0 0 1 {name=l24 lab=d0}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M13 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 0 40 0 {}
C {lab_pin.sym} 40 0 0 1 {name=l25 lab=vss}
T {master input, off a period before d moves} 50 5 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 0 0 0 {name=M14 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 120 0 140 0 {}
C {lab_pin.sym} 140 0 0 1 {name=l26 lab=vdd}
N -20 0 -40 0 {}
C {lab_pin.sym} -40 0 0 0 {name=l27 lab=clkn}
N 80 0 60 0 {}
C {lab_pin.sym} 60 0 0 0 {name=l28 lab=clk}
N 20 -30 20 -60 {}
N 20 -60 70 -60 {}
N 70 -60 120 -60 {}
N 120 -60 120 -30 {}
N 70 -60 70 -100 {}
C {lab_pin.sym} 70 -100 0 0 {name=l29 lab=d0}
N 20 30 20 60 {}
N 20 60 70 60 {}
N 70 60 120 60 {}
N 120 60 120 30 {}
N 70 60 70 100 {}
C {lab_pin.sym} 70 100 0 0 {name=l30 lab=f0_m}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 -60 0 0 {name=M15 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 470 -60 490 -60 {}
C {lab_pin.sym} 490 -60 0 1 {name=l31 lab=vdd}
T {P/N 2, charges the slave node through the gate} 500 -85 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 60 0 0 {name=M16 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 470 60 490 60 {}
C {lab_pin.sym} 490 60 0 1 {name=l32 lab=vss}
N 470 -90 470 -200 {}
N 470 90 470 200 {}
N 430 -60 390 -60 {}
N 430 60 390 60 {}
N 390 -60 390 0 {}
N 390 0 390 60 {}
N 390 0 370 0 {}
C {lab_pin.sym} 370 0 0 0 {name=l33 lab=f0_m}
N 470 -30 470 0 {}
N 470 0 470 30 {}
N 470 0 530 0 {}
C {lab_pin.sym} 530 0 0 1 {name=l34 lab=f0_mb}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 0 0 0 {name=M17 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 770 0 790 0 {}
C {lab_pin.sym} 790 0 0 1 {name=l35 lab=vss}
T {slave gate on the phase path} 800 5 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 850 0 0 0 {name=M18 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 870 0 890 0 {}
C {lab_pin.sym} 890 0 0 1 {name=l36 lab=vdd}
N 730 0 710 0 {}
C {lab_pin.sym} 710 0 0 0 {name=l37 lab=clk}
N 830 0 810 0 {}
C {lab_pin.sym} 810 0 0 0 {name=l38 lab=clkn}
N 770 -30 770 -60 {}
N 770 -60 820 -60 {}
N 820 -60 870 -60 {}
N 870 -60 870 -30 {}
N 820 -60 820 -100 {}
C {lab_pin.sym} 820 -100 0 0 {name=l39 lab=f0_mb}
N 770 30 770 60 {}
N 770 60 820 60 {}
N 820 60 870 60 {}
N 870 60 870 30 {}
N 820 60 820 100 {}
C {lab_pin.sym} 820 100 0 0 {name=l40 lab=f0_s}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -60 0 0 {name=M19 l=0.13u w=3.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1220 -60 1240 -60 {}
C {lab_pin.sym} 1240 -60 0 1 {name=l41 lab=vdd}
T {P/N 2} 1250 -85 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 60 0 0 {name=M20 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1220 60 1240 60 {}
C {lab_pin.sym} 1240 60 0 1 {name=l42 lab=vss}
T {drives 30 fF of phase line} 1250 65 0 0 0.2 0.2 {}
N 1220 -90 1220 -200 {}
N 1220 90 1220 200 {}
N 1180 -60 1140 -60 {}
N 1180 60 1140 60 {}
N 1140 -60 1140 0 {}
N 1140 0 1140 60 {}
N 1140 0 1120 0 {}
C {lab_pin.sym} 1120 0 0 0 {name=l43 lab=f0_s}
N 1220 -30 1220 0 {}
N 1220 0 1220 30 {}
N 1220 0 1280 0 {}
C {lab_pin.sym} 1280 0 0 1 {name=l44 lab=p0}
N -2360 -200 -2280 -200 {}
N -2280 -200 -1680 -200 {}
N -1680 -200 -1280 -200 {}
N -1280 -200 -780 -200 {}
N -780 -200 470 -200 {}
N 470 -200 1220 -200 {}
C {lab_pin.sym} -2360 -200 0 0 {name=l45 lab=vdd}
N -2360 200 -2280 200 {}
N -2280 200 -1680 200 {}
N -1680 200 -1560 200 {}
N -1560 200 -1280 200 {}
N -1280 200 -1160 200 {}
N -1160 200 -780 200 {}
N -780 200 470 200 {}
N 470 200 1220 200 {}
C {lab_pin.sym} -2360 200 0 0 {name=l46 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 490 0 0 {name=M21 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 470 490 490 490 {}
C {lab_pin.sym} 490 490 0 1 {name=l47 lab=vdd}
T {weak keeper, overridden in one gate delay} 500 465 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 610 0 0 {name=M22 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 470 610 490 610 {}
C {lab_pin.sym} 490 610 0 1 {name=l48 lab=vss}
N 470 460 470 350 {}
N 470 640 470 750 {}
N 430 490 390 490 {}
N 430 610 390 610 {}
N 390 490 390 550 {}
N 390 550 390 610 {}
N 390 550 370 550 {}
C {lab_pin.sym} 370 550 0 0 {name=l49 lab=f0_mb}
N 470 520 470 550 {}
N 470 550 470 580 {}
N 470 550 530 550 {}
C {lab_pin.sym} 530 550 0 1 {name=l50 lab=f0_mf}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 550 0 0 {name=M23 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 550 40 550 {}
C {lab_pin.sym} 40 550 0 1 {name=l51 lab=vss}
T {minimum} 50 555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 550 0 0 {name=M24 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 120 550 140 550 {}
C {lab_pin.sym} 140 550 0 1 {name=l52 lab=vdd}
N -20 550 -40 550 {}
C {lab_pin.sym} -40 550 0 0 {name=l53 lab=clk}
N 80 550 60 550 {}
C {lab_pin.sym} 60 550 0 0 {name=l54 lab=clkn}
N 20 520 20 490 {}
N 20 490 70 490 {}
N 70 490 120 490 {}
N 120 490 120 520 {}
N 70 490 70 450 {}
C {lab_pin.sym} 70 450 0 0 {name=l55 lab=f0_mf}
N 20 580 20 610 {}
N 20 610 70 610 {}
N 70 610 120 610 {}
N 120 610 120 580 {}
N 70 610 70 650 {}
C {lab_pin.sym} 70 650 0 0 {name=l56 lab=f0_m}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 490 0 0 {name=M25 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1220 490 1240 490 {}
C {lab_pin.sym} 1240 490 0 1 {name=l57 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 610 0 0 {name=M26 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1220 610 1240 610 {}
C {lab_pin.sym} 1240 610 0 1 {name=l58 lab=vss}
N 1220 460 1220 350 {}
N 1220 640 1220 750 {}
N 1180 490 1140 490 {}
N 1180 610 1140 610 {}
N 1140 490 1140 550 {}
N 1140 550 1140 610 {}
N 1140 550 1120 550 {}
C {lab_pin.sym} 1120 550 0 0 {name=l59 lab=p0}
N 1220 520 1220 550 {}
N 1220 550 1220 580 {}
N 1220 550 1280 550 {}
C {lab_pin.sym} 1280 550 0 1 {name=l60 lab=f0_sf}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 550 0 0 {name=M27 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 770 550 790 550 {}
C {lab_pin.sym} 790 550 0 1 {name=l61 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 850 550 0 0 {name=M28 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 870 550 890 550 {}
C {lab_pin.sym} 890 550 0 1 {name=l62 lab=vdd}
N 730 550 710 550 {}
C {lab_pin.sym} 710 550 0 0 {name=l63 lab=clkn}
N 830 550 810 550 {}
C {lab_pin.sym} 810 550 0 0 {name=l64 lab=clk}
N 770 520 770 490 {}
N 770 490 820 490 {}
N 820 490 870 490 {}
N 870 490 870 520 {}
N 820 490 820 450 {}
C {lab_pin.sym} 820 450 0 0 {name=l65 lab=f0_sf}
N 770 580 770 610 {}
N 770 610 820 610 {}
N 820 610 870 610 {}
N 870 610 870 580 {}
N 820 610 820 650 {}
C {lab_pin.sym} 820 650 0 0 {name=l66 lab=f0_s}
N 390 350 470 350 {}
N 470 350 1220 350 {}
C {lab_pin.sym} 390 350 0 0 {name=l67 lab=vdd}
N 390 750 470 750 {}
N 470 750 1220 750 {}
C {lab_pin.sym} 390 750 0 0 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -1700 1240 0 0 {name=M29 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -1680 1240 -1660 1240 {}
C {lab_pin.sym} -1660 1240 0 1 {name=l69 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -1700 1360 0 0 {name=M30 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -1680 1360 -1660 1360 {}
C {lab_pin.sym} -1660 1360 0 1 {name=l70 lab=vss}
N -1680 1210 -1680 1100 {}
N -1680 1390 -1680 1500 {}
N -1720 1240 -1760 1240 {}
N -1720 1360 -1760 1360 {}
N -1760 1240 -1760 1300 {}
N -1760 1300 -1760 1360 {}
N -1760 1300 -1780 1300 {}
C {lab_pin.sym} -1780 1300 0 0 {name=l71 lab=p0}
N -1680 1270 -1680 1300 {}
N -1680 1300 -1680 1330 {}
N -1680 1300 -1620 1300 {}
C {lab_pin.sym} -1620 1300 0 1 {name=l72 lab=p0b}
C {sg13g2_pr/sg13_lv_pmos.sym} -1300 1160 0 0 {name=M31 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -1280 1160 -1260 1160 {}
C {lab_pin.sym} -1260 1160 0 1 {name=l73 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -1300 1240 0 0 {name=M32 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -1280 1240 -1260 1240 {}
C {lab_pin.sym} -1260 1240 0 1 {name=l74 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -1300 1360 0 0 {name=M33 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -1280 1360 -1260 1360 {}
C {lab_pin.sym} -1260 1360 0 1 {name=l75 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -1180 1360 0 0 {name=M34 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -1160 1360 -1140 1360 {}
C {lab_pin.sym} -1140 1360 0 1 {name=l76 lab=vss}
N -1280 1190 -1280 1210 {}
N -1280 1130 -1280 1100 {}
N -1280 1390 -1280 1500 {}
N -1160 1390 -1160 1500 {}
N -1320 1160 -1360 1160 {}
N -1320 1360 -1360 1360 {}
N -1360 1160 -1360 1260 {}
N -1360 1260 -1360 1360 {}
N -1360 1260 -1380 1260 {}
C {lab_pin.sym} -1380 1260 0 0 {name=l77 lab=p0b}
N -1320 1240 -1340 1240 {}
C {lab_pin.sym} -1340 1240 0 0 {name=l78 lab=rst}
N -1200 1360 -1220 1360 {}
C {lab_pin.sym} -1220 1360 0 0 {name=l79 lab=rst}
N -1280 1270 -1280 1300 {}
N -1280 1300 -1280 1330 {}
N -1280 1300 -1160 1300 {}
N -1160 1330 -1160 1300 {}
N -1160 1300 -1100 1300 {}
C {lab_pin.sym} -1100 1300 0 1 {name=l80 lab=d1}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1300 0 0 {name=M35 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 1300 40 1300 {}
C {lab_pin.sym} 40 1300 0 1 {name=l81 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1300 0 0 {name=M36 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 120 1300 140 1300 {}
C {lab_pin.sym} 140 1300 0 1 {name=l82 lab=vdd}
N -20 1300 -40 1300 {}
C {lab_pin.sym} -40 1300 0 0 {name=l83 lab=clkn}
N 80 1300 60 1300 {}
C {lab_pin.sym} 60 1300 0 0 {name=l84 lab=clk}
N 20 1270 20 1240 {}
N 20 1240 70 1240 {}
N 70 1240 120 1240 {}
N 120 1240 120 1270 {}
N 70 1240 70 1200 {}
C {lab_pin.sym} 70 1200 0 0 {name=l85 lab=d1}
N 20 1330 20 1360 {}
N 20 1360 70 1360 {}
N 70 1360 120 1360 {}
N 120 1360 120 1330 {}
N 70 1360 70 1400 {}
C {lab_pin.sym} 70 1400 0 0 {name=l86 lab=f1_m}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 1240 0 0 {name=M37 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 470 1240 490 1240 {}
C {lab_pin.sym} 490 1240 0 1 {name=l87 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 1360 0 0 {name=M38 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 470 1360 490 1360 {}
C {lab_pin.sym} 490 1360 0 1 {name=l88 lab=vss}
N 470 1210 470 1100 {}
N 470 1390 470 1500 {}
N 430 1240 390 1240 {}
N 430 1360 390 1360 {}
N 390 1240 390 1300 {}
N 390 1300 390 1360 {}
N 390 1300 370 1300 {}
C {lab_pin.sym} 370 1300 0 0 {name=l89 lab=f1_m}
N 470 1270 470 1300 {}
N 470 1300 470 1330 {}
N 470 1300 530 1300 {}
C {lab_pin.sym} 530 1300 0 1 {name=l90 lab=f1_mb}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 1300 0 0 {name=M39 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 770 1300 790 1300 {}
C {lab_pin.sym} 790 1300 0 1 {name=l91 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 850 1300 0 0 {name=M40 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 870 1300 890 1300 {}
C {lab_pin.sym} 890 1300 0 1 {name=l92 lab=vdd}
N 730 1300 710 1300 {}
C {lab_pin.sym} 710 1300 0 0 {name=l93 lab=clk}
N 830 1300 810 1300 {}
C {lab_pin.sym} 810 1300 0 0 {name=l94 lab=clkn}
N 770 1270 770 1240 {}
N 770 1240 820 1240 {}
N 820 1240 870 1240 {}
N 870 1240 870 1270 {}
N 820 1240 820 1200 {}
C {lab_pin.sym} 820 1200 0 0 {name=l95 lab=f1_mb}
N 770 1330 770 1360 {}
N 770 1360 820 1360 {}
N 820 1360 870 1360 {}
N 870 1360 870 1330 {}
N 820 1360 820 1400 {}
C {lab_pin.sym} 820 1400 0 0 {name=l96 lab=f1_s}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1240 0 0 {name=M41 l=0.13u w=3.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1220 1240 1240 1240 {}
C {lab_pin.sym} 1240 1240 0 1 {name=l97 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1360 0 0 {name=M42 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1220 1360 1240 1360 {}
C {lab_pin.sym} 1240 1360 0 1 {name=l98 lab=vss}
N 1220 1210 1220 1100 {}
N 1220 1390 1220 1500 {}
N 1180 1240 1140 1240 {}
N 1180 1360 1140 1360 {}
N 1140 1240 1140 1300 {}
N 1140 1300 1140 1360 {}
N 1140 1300 1120 1300 {}
C {lab_pin.sym} 1120 1300 0 0 {name=l99 lab=f1_s}
N 1220 1270 1220 1300 {}
N 1220 1300 1220 1330 {}
N 1220 1300 1280 1300 {}
C {lab_pin.sym} 1280 1300 0 1 {name=l100 lab=p1}
N -1760 1100 -1680 1100 {}
N -1680 1100 -1280 1100 {}
N -1280 1100 470 1100 {}
N 470 1100 1220 1100 {}
C {lab_pin.sym} -1760 1100 0 0 {name=l101 lab=vdd}
N -1760 1500 -1680 1500 {}
N -1680 1500 -1280 1500 {}
N -1280 1500 -1160 1500 {}
N -1160 1500 470 1500 {}
N 470 1500 1220 1500 {}
C {lab_pin.sym} -1760 1500 0 0 {name=l102 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 1790 0 0 {name=M43 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 470 1790 490 1790 {}
C {lab_pin.sym} 490 1790 0 1 {name=l103 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 1910 0 0 {name=M44 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 470 1910 490 1910 {}
C {lab_pin.sym} 490 1910 0 1 {name=l104 lab=vss}
N 470 1760 470 1650 {}
N 470 1940 470 2050 {}
N 430 1790 390 1790 {}
N 430 1910 390 1910 {}
N 390 1790 390 1850 {}
N 390 1850 390 1910 {}
N 390 1850 370 1850 {}
C {lab_pin.sym} 370 1850 0 0 {name=l105 lab=f1_mb}
N 470 1820 470 1850 {}
N 470 1850 470 1880 {}
N 470 1850 530 1850 {}
C {lab_pin.sym} 530 1850 0 1 {name=l106 lab=f1_mf}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1850 0 0 {name=M45 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 1850 40 1850 {}
C {lab_pin.sym} 40 1850 0 1 {name=l107 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1850 0 0 {name=M46 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 120 1850 140 1850 {}
C {lab_pin.sym} 140 1850 0 1 {name=l108 lab=vdd}
N -20 1850 -40 1850 {}
C {lab_pin.sym} -40 1850 0 0 {name=l109 lab=clk}
N 80 1850 60 1850 {}
C {lab_pin.sym} 60 1850 0 0 {name=l110 lab=clkn}
N 20 1820 20 1790 {}
N 20 1790 70 1790 {}
N 70 1790 120 1790 {}
N 120 1790 120 1820 {}
N 70 1790 70 1750 {}
C {lab_pin.sym} 70 1750 0 0 {name=l111 lab=f1_mf}
N 20 1880 20 1910 {}
N 20 1910 70 1910 {}
N 70 1910 120 1910 {}
N 120 1910 120 1880 {}
N 70 1910 70 1950 {}
C {lab_pin.sym} 70 1950 0 0 {name=l112 lab=f1_m}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1790 0 0 {name=M47 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1220 1790 1240 1790 {}
C {lab_pin.sym} 1240 1790 0 1 {name=l113 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1910 0 0 {name=M48 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1220 1910 1240 1910 {}
C {lab_pin.sym} 1240 1910 0 1 {name=l114 lab=vss}
N 1220 1760 1220 1650 {}
N 1220 1940 1220 2050 {}
N 1180 1790 1140 1790 {}
N 1180 1910 1140 1910 {}
N 1140 1790 1140 1850 {}
N 1140 1850 1140 1910 {}
N 1140 1850 1120 1850 {}
C {lab_pin.sym} 1120 1850 0 0 {name=l115 lab=p1}
N 1220 1820 1220 1850 {}
N 1220 1850 1220 1880 {}
N 1220 1850 1280 1850 {}
C {lab_pin.sym} 1280 1850 0 1 {name=l116 lab=f1_sf}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 1850 0 0 {name=M49 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 770 1850 790 1850 {}
C {lab_pin.sym} 790 1850 0 1 {name=l117 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 850 1850 0 0 {name=M50 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 870 1850 890 1850 {}
C {lab_pin.sym} 890 1850 0 1 {name=l118 lab=vdd}
N 730 1850 710 1850 {}
C {lab_pin.sym} 710 1850 0 0 {name=l119 lab=clkn}
N 830 1850 810 1850 {}
C {lab_pin.sym} 810 1850 0 0 {name=l120 lab=clk}
N 770 1820 770 1790 {}
N 770 1790 820 1790 {}
N 820 1790 870 1790 {}
N 870 1790 870 1820 {}
N 820 1790 820 1750 {}
C {lab_pin.sym} 820 1750 0 0 {name=l121 lab=f1_sf}
N 770 1880 770 1910 {}
N 770 1910 820 1910 {}
N 820 1910 870 1910 {}
N 870 1910 870 1880 {}
N 820 1910 820 1950 {}
C {lab_pin.sym} 820 1950 0 0 {name=l122 lab=f1_s}
N 390 1650 470 1650 {}
N 470 1650 1220 1650 {}
C {lab_pin.sym} 390 1650 0 0 {name=l123 lab=vdd}
N 390 2050 470 2050 {}
N 470 2050 1220 2050 {}
C {lab_pin.sym} 390 2050 0 0 {name=l124 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -1700 2540 0 0 {name=M51 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -1680 2540 -1660 2540 {}
C {lab_pin.sym} -1660 2540 0 1 {name=l125 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -1700 2660 0 0 {name=M52 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -1680 2660 -1660 2660 {}
C {lab_pin.sym} -1660 2660 0 1 {name=l126 lab=vss}
N -1680 2510 -1680 2400 {}
N -1680 2690 -1680 2800 {}
N -1720 2540 -1760 2540 {}
N -1720 2660 -1760 2660 {}
N -1760 2540 -1760 2600 {}
N -1760 2600 -1760 2660 {}
N -1760 2600 -1780 2600 {}
C {lab_pin.sym} -1780 2600 0 0 {name=l127 lab=p1}
N -1680 2570 -1680 2600 {}
N -1680 2600 -1680 2630 {}
N -1680 2600 -1620 2600 {}
C {lab_pin.sym} -1620 2600 0 1 {name=l128 lab=p1b}
C {sg13g2_pr/sg13_lv_pmos.sym} -1300 2460 0 0 {name=M53 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -1280 2460 -1260 2460 {}
C {lab_pin.sym} -1260 2460 0 1 {name=l129 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -1300 2540 0 0 {name=M54 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -1280 2540 -1260 2540 {}
C {lab_pin.sym} -1260 2540 0 1 {name=l130 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -1300 2660 0 0 {name=M55 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -1280 2660 -1260 2660 {}
C {lab_pin.sym} -1260 2660 0 1 {name=l131 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -1180 2660 0 0 {name=M56 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -1160 2660 -1140 2660 {}
C {lab_pin.sym} -1140 2660 0 1 {name=l132 lab=vss}
N -1280 2490 -1280 2510 {}
N -1280 2430 -1280 2400 {}
N -1280 2690 -1280 2800 {}
N -1160 2690 -1160 2800 {}
N -1320 2460 -1360 2460 {}
N -1320 2660 -1360 2660 {}
N -1360 2460 -1360 2560 {}
N -1360 2560 -1360 2660 {}
N -1360 2560 -1380 2560 {}
C {lab_pin.sym} -1380 2560 0 0 {name=l133 lab=p1b}
N -1320 2540 -1340 2540 {}
C {lab_pin.sym} -1340 2540 0 0 {name=l134 lab=rst}
N -1200 2660 -1220 2660 {}
C {lab_pin.sym} -1220 2660 0 0 {name=l135 lab=rst}
N -1280 2570 -1280 2600 {}
N -1280 2600 -1280 2630 {}
N -1280 2600 -1160 2600 {}
N -1160 2630 -1160 2600 {}
N -1160 2600 -1100 2600 {}
C {lab_pin.sym} -1100 2600 0 1 {name=l136 lab=d2}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2600 0 0 {name=M57 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 2600 40 2600 {}
C {lab_pin.sym} 40 2600 0 1 {name=l137 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 2600 0 0 {name=M58 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 120 2600 140 2600 {}
C {lab_pin.sym} 140 2600 0 1 {name=l138 lab=vdd}
N -20 2600 -40 2600 {}
C {lab_pin.sym} -40 2600 0 0 {name=l139 lab=clkn}
N 80 2600 60 2600 {}
C {lab_pin.sym} 60 2600 0 0 {name=l140 lab=clk}
N 20 2570 20 2540 {}
N 20 2540 70 2540 {}
N 70 2540 120 2540 {}
N 120 2540 120 2570 {}
N 70 2540 70 2500 {}
C {lab_pin.sym} 70 2500 0 0 {name=l141 lab=d2}
N 20 2630 20 2660 {}
N 20 2660 70 2660 {}
N 70 2660 120 2660 {}
N 120 2660 120 2630 {}
N 70 2660 70 2700 {}
C {lab_pin.sym} 70 2700 0 0 {name=l142 lab=f2_m}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 2540 0 0 {name=M59 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 470 2540 490 2540 {}
C {lab_pin.sym} 490 2540 0 1 {name=l143 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 2660 0 0 {name=M60 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 470 2660 490 2660 {}
C {lab_pin.sym} 490 2660 0 1 {name=l144 lab=vss}
N 470 2510 470 2400 {}
N 470 2690 470 2800 {}
N 430 2540 390 2540 {}
N 430 2660 390 2660 {}
N 390 2540 390 2600 {}
N 390 2600 390 2660 {}
N 390 2600 370 2600 {}
C {lab_pin.sym} 370 2600 0 0 {name=l145 lab=f2_m}
N 470 2570 470 2600 {}
N 470 2600 470 2630 {}
N 470 2600 530 2600 {}
C {lab_pin.sym} 530 2600 0 1 {name=l146 lab=f2_mb}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 2600 0 0 {name=M61 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 770 2600 790 2600 {}
C {lab_pin.sym} 790 2600 0 1 {name=l147 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 850 2600 0 0 {name=M62 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 870 2600 890 2600 {}
C {lab_pin.sym} 890 2600 0 1 {name=l148 lab=vdd}
N 730 2600 710 2600 {}
C {lab_pin.sym} 710 2600 0 0 {name=l149 lab=clk}
N 830 2600 810 2600 {}
C {lab_pin.sym} 810 2600 0 0 {name=l150 lab=clkn}
N 770 2570 770 2540 {}
N 770 2540 820 2540 {}
N 820 2540 870 2540 {}
N 870 2540 870 2570 {}
N 820 2540 820 2500 {}
C {lab_pin.sym} 820 2500 0 0 {name=l151 lab=f2_mb}
N 770 2630 770 2660 {}
N 770 2660 820 2660 {}
N 820 2660 870 2660 {}
N 870 2660 870 2630 {}
N 820 2660 820 2700 {}
C {lab_pin.sym} 820 2700 0 0 {name=l152 lab=f2_s}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2540 0 0 {name=M63 l=0.13u w=3.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1220 2540 1240 2540 {}
C {lab_pin.sym} 1240 2540 0 1 {name=l153 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2660 0 0 {name=M64 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1220 2660 1240 2660 {}
C {lab_pin.sym} 1240 2660 0 1 {name=l154 lab=vss}
N 1220 2510 1220 2400 {}
N 1220 2690 1220 2800 {}
N 1180 2540 1140 2540 {}
N 1180 2660 1140 2660 {}
N 1140 2540 1140 2600 {}
N 1140 2600 1140 2660 {}
N 1140 2600 1120 2600 {}
C {lab_pin.sym} 1120 2600 0 0 {name=l155 lab=f2_s}
N 1220 2570 1220 2600 {}
N 1220 2600 1220 2630 {}
N 1220 2600 1280 2600 {}
C {lab_pin.sym} 1280 2600 0 1 {name=l156 lab=p2}
N -1760 2400 -1680 2400 {}
N -1680 2400 -1280 2400 {}
N -1280 2400 470 2400 {}
N 470 2400 1220 2400 {}
C {lab_pin.sym} -1760 2400 0 0 {name=l157 lab=vdd}
N -1760 2800 -1680 2800 {}
N -1680 2800 -1280 2800 {}
N -1280 2800 -1160 2800 {}
N -1160 2800 470 2800 {}
N 470 2800 1220 2800 {}
C {lab_pin.sym} -1760 2800 0 0 {name=l158 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 3090 0 0 {name=M65 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 470 3090 490 3090 {}
C {lab_pin.sym} 490 3090 0 1 {name=l159 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 3210 0 0 {name=M66 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 470 3210 490 3210 {}
C {lab_pin.sym} 490 3210 0 1 {name=l160 lab=vss}
N 470 3060 470 2950 {}
N 470 3240 470 3350 {}
N 430 3090 390 3090 {}
N 430 3210 390 3210 {}
N 390 3090 390 3150 {}
N 390 3150 390 3210 {}
N 390 3150 370 3150 {}
C {lab_pin.sym} 370 3150 0 0 {name=l161 lab=f2_mb}
N 470 3120 470 3150 {}
N 470 3150 470 3180 {}
N 470 3150 530 3150 {}
C {lab_pin.sym} 530 3150 0 1 {name=l162 lab=f2_mf}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3150 0 0 {name=M67 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 3150 40 3150 {}
C {lab_pin.sym} 40 3150 0 1 {name=l163 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 3150 0 0 {name=M68 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 120 3150 140 3150 {}
C {lab_pin.sym} 140 3150 0 1 {name=l164 lab=vdd}
N -20 3150 -40 3150 {}
C {lab_pin.sym} -40 3150 0 0 {name=l165 lab=clk}
N 80 3150 60 3150 {}
C {lab_pin.sym} 60 3150 0 0 {name=l166 lab=clkn}
N 20 3120 20 3090 {}
N 20 3090 70 3090 {}
N 70 3090 120 3090 {}
N 120 3090 120 3120 {}
N 70 3090 70 3050 {}
C {lab_pin.sym} 70 3050 0 0 {name=l167 lab=f2_mf}
N 20 3180 20 3210 {}
N 20 3210 70 3210 {}
N 70 3210 120 3210 {}
N 120 3210 120 3180 {}
N 70 3210 70 3250 {}
C {lab_pin.sym} 70 3250 0 0 {name=l168 lab=f2_m}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 3090 0 0 {name=M69 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1220 3090 1240 3090 {}
C {lab_pin.sym} 1240 3090 0 1 {name=l169 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 3210 0 0 {name=M70 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1220 3210 1240 3210 {}
C {lab_pin.sym} 1240 3210 0 1 {name=l170 lab=vss}
N 1220 3060 1220 2950 {}
N 1220 3240 1220 3350 {}
N 1180 3090 1140 3090 {}
N 1180 3210 1140 3210 {}
N 1140 3090 1140 3150 {}
N 1140 3150 1140 3210 {}
N 1140 3150 1120 3150 {}
C {lab_pin.sym} 1120 3150 0 0 {name=l171 lab=p2}
N 1220 3120 1220 3150 {}
N 1220 3150 1220 3180 {}
N 1220 3150 1280 3150 {}
C {lab_pin.sym} 1280 3150 0 1 {name=l172 lab=f2_sf}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 3150 0 0 {name=M71 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 770 3150 790 3150 {}
C {lab_pin.sym} 790 3150 0 1 {name=l173 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 850 3150 0 0 {name=M72 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 870 3150 890 3150 {}
C {lab_pin.sym} 890 3150 0 1 {name=l174 lab=vdd}
N 730 3150 710 3150 {}
C {lab_pin.sym} 710 3150 0 0 {name=l175 lab=clkn}
N 830 3150 810 3150 {}
C {lab_pin.sym} 810 3150 0 0 {name=l176 lab=clk}
N 770 3120 770 3090 {}
N 770 3090 820 3090 {}
N 820 3090 870 3090 {}
N 870 3090 870 3120 {}
N 820 3090 820 3050 {}
C {lab_pin.sym} 820 3050 0 0 {name=l177 lab=f2_sf}
N 770 3180 770 3210 {}
N 770 3210 820 3210 {}
N 820 3210 870 3210 {}
N 870 3210 870 3180 {}
N 820 3210 820 3250 {}
C {lab_pin.sym} 820 3250 0 0 {name=l178 lab=f2_s}
N 390 2950 470 2950 {}
N 470 2950 1220 2950 {}
C {lab_pin.sym} 390 2950 0 0 {name=l179 lab=vdd}
N 390 3350 470 3350 {}
N 470 3350 1220 3350 {}
C {lab_pin.sym} 390 3350 0 0 {name=l180 lab=vss}
