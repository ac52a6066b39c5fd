v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -500 -600 0 0 {name=p1 lab=clk}
C {ipin.sym} -500 -560 0 0 {name=p2 lab=rst}
C {opin.sym} -350 -520 0 0 {name=p3 lab=q}
C {opin.sym} -350 -480 0 0 {name=p4 lab=qb}
C {iopin.sym} -350 -440 0 0 {name=p5 lab=vdd}
C {iopin.sym} -350 -400 0 0 {name=p6 lab=vss}
T {Divide-by-two on the rising edge of clk, two matched flops so q and qb move together, reset to q high} -500 -750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1900 -60 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -1880 -60 -1860 -60 {}
C {lab_pin.sym} -1860 -60 0 1 {name=l1 lab=vdd}
T {local complement clock} -1850 -85 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1900 60 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -1880 60 -1860 60 {}
C {lab_pin.sym} -1860 60 0 1 {name=l2 lab=vss}
T {P/N 2} -1850 65 0 0 0.2 0.2 {}
N -1880 -90 -1880 -200 {}
N -1880 90 -1880 200 {}
N -1920 -60 -1960 -60 {}
N -1920 60 -1960 60 {}
N -1960 -60 -1960 0 {}
N -1960 0 -1960 60 {}
N -1960 0 -1980 0 {}
C {lab_pin.sym} -1980 0 0 0 {name=l3 lab=clk}
N -1880 -30 -1880 0 {}
N -1880 0 -1880 30 {}
N -1880 0 -1820 0 {}
C {lab_pin.sym} -1820 0 0 1 {name=l4 lab=clkn}
C {sg13g2_pr/sg13_lv_pmos.sym} -1300 -140 0 0 {name=M3 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -1280 -140 -1260 -140 {}
C {lab_pin.sym} -1260 -140 0 1 {name=l5 lab=vdd}
T {series pull-ups 3x} -1250 -165 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1300 -60 0 0 {name=M4 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -1280 -60 -1260 -60 {}
C {lab_pin.sym} -1260 -60 0 1 {name=l6 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -1300 60 0 0 {name=M5 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -1280 60 -1260 60 {}
C {lab_pin.sym} -1260 60 0 1 {name=l7 lab=vss}
T {near minimum} -1250 65 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1180 60 0 0 {name=M6 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -1160 60 -1140 60 {}
C {lab_pin.sym} -1140 60 0 1 {name=l8 lab=vss}
N -1280 -110 -1280 -90 {}
N -1280 -170 -1280 -200 {}
N -1280 90 -1280 200 {}
N -1160 90 -1160 200 {}
N -1320 -140 -1360 -140 {}
N -1320 60 -1360 60 {}
N -1360 -140 -1360 -40 {}
N -1360 -40 -1360 60 {}
N -1360 -40 -1380 -40 {}
C {lab_pin.sym} -1380 -40 0 0 {name=l9 lab=qb}
N -1320 -60 -1340 -60 {}
C {lab_pin.sym} -1340 -60 0 0 {name=l10 lab=rst}
N -1200 60 -1220 60 {}
C {lab_pin.sym} -1220 60 0 0 {name=l11 lab=rst}
N -1280 -30 -1280 0 {}
N -1280 0 -1280 30 {}
N -1280 0 -1160 0 {}
N -1160 30 -1160 0 {}
N -1160 0 -1100 0 {}
C {lab_pin.sym} -1100 0 0 1 {name=l12 lab=n}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 -60 0 0 {name=M7 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -780 -60 -760 -60 {}
C {lab_pin.sym} -760 -60 0 1 {name=l13 lab=vdd}
T {P/N 2} -750 -85 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 60 0 0 {name=M8 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -780 60 -760 60 {}
C {lab_pin.sym} -760 60 0 1 {name=l14 lab=vss}
T {near minimum} -750 65 0 0 0.2 0.2 {}
N -780 -90 -780 -200 {}
N -780 90 -780 200 {}
N -820 -60 -860 -60 {}
N -820 60 -860 60 {}
N -860 -60 -860 0 {}
N -860 0 -860 60 {}
N -860 0 -880 0 {}
C {lab_pin.sym} -880 0 0 0 {name=l15 lab=n}
N -780 -30 -780 0 {}
N -780 0 -780 30 {}
N -780 0 -720 0 {}
C {lab_pin.sym} -720 0 0 1 {name=l16 lab=d}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M9 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 0 40 0 {}
C {lab_pin.sym} 40 0 0 1 {name=l17 lab=vss}
T {master input, off a period before d moves} 50 5 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 0 0 0 {name=M10 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 120 0 140 0 {}
C {lab_pin.sym} 140 0 0 1 {name=l18 lab=vdd}
N -20 0 -40 0 {}
C {lab_pin.sym} -40 0 0 0 {name=l19 lab=clkn}
N 80 0 60 0 {}
C {lab_pin.sym} 60 0 0 0 {name=l20 lab=clk}
N 20 -30 20 -60 {}
N 20 -60 70 -60 {}
N 70 -60 120 -60 {}
N 120 -60 120 -30 {}
N 70 -60 70 -100 {}
C {lab_pin.sym} 70 -100 0 0 {name=l21 lab=d}
N 20 30 20 60 {}
N 20 60 70 60 {}
N 70 60 120 60 {}
N 120 60 120 30 {}
N 70 60 70 100 {}
C {lab_pin.sym} 70 100 0 0 {name=l22 lab=a_m}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 -60 0 0 {name=M11 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 470 -60 490 -60 {}
C {lab_pin.sym} 490 -60 0 1 {name=l23 lab=vdd}
T {P/N 2, charges the slave node through the gate} 500 -85 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 60 0 0 {name=M12 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 470 60 490 60 {}
C {lab_pin.sym} 490 60 0 1 {name=l24 lab=vss}
N 470 -90 470 -200 {}
N 470 90 470 200 {}
N 430 -60 390 -60 {}
N 430 60 390 60 {}
N 390 -60 390 0 {}
N 390 0 390 60 {}
N 390 0 370 0 {}
C {lab_pin.sym} 370 0 0 0 {name=l25 lab=a_m}
N 470 -30 470 0 {}
N 470 0 470 30 {}
N 470 0 530 0 {}
C {lab_pin.sym} 530 0 0 1 {name=l26 lab=a_mb}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 0 0 0 {name=M13 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 770 0 790 0 {}
C {lab_pin.sym} 790 0 0 1 {name=l27 lab=vss}
T {slave gate on the phase path} 800 5 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 850 0 0 0 {name=M14 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 870 0 890 0 {}
C {lab_pin.sym} 890 0 0 1 {name=l28 lab=vdd}
N 730 0 710 0 {}
C {lab_pin.sym} 710 0 0 0 {name=l29 lab=clk}
N 830 0 810 0 {}
C {lab_pin.sym} 810 0 0 0 {name=l30 lab=clkn}
N 770 -30 770 -60 {}
N 770 -60 820 -60 {}
N 820 -60 870 -60 {}
N 870 -60 870 -30 {}
N 820 -60 820 -100 {}
C {lab_pin.sym} 820 -100 0 0 {name=l31 lab=a_mb}
N 770 30 770 60 {}
N 770 60 820 60 {}
N 820 60 870 60 {}
N 870 60 870 30 {}
N 820 60 820 100 {}
C {lab_pin.sym} 820 100 0 0 {name=l32 lab=a_s}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -60 0 0 {name=M15 l=0.13u w=3.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1220 -60 1240 -60 {}
C {lab_pin.sym} 1240 -60 0 1 {name=l33 lab=vdd}
T {P/N 2} 1250 -85 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 60 0 0 {name=M16 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1220 60 1240 60 {}
C {lab_pin.sym} 1240 60 0 1 {name=l34 lab=vss}
T {drives 30 fF of phase line} 1250 65 0 0 0.2 0.2 {}
N 1220 -90 1220 -200 {}
N 1220 90 1220 200 {}
N 1180 -60 1140 -60 {}
N 1180 60 1140 60 {}
N 1140 -60 1140 0 {}
N 1140 0 1140 60 {}
N 1140 0 1120 0 {}
C {lab_pin.sym} 1120 0 0 0 {name=l35 lab=a_s}
N 1220 -30 1220 0 {}
N 1220 0 1220 30 {}
N 1220 0 1280 0 {}
C {lab_pin.sym} 1280 0 0 1 {name=l36 lab=q}
N -1960 -200 -1880 -200 {}
N -1880 -200 -1280 -200 {}
N -1280 -200 -780 -200 {}
N -780 -200 470 -200 {}
N 470 -200 1220 -200 {}
C {lab_pin.sym} -1960 -200 0 0 {name=l37 lab=vdd}
N -1960 200 -1880 200 {}
N -1880 200 -1280 200 {}
N -1280 200 -1160 200 {}
N -1160 200 -780 200 {}
N -780 200 470 200 {}
N 470 200 1220 200 {}
C {lab_pin.sym} -1960 200 0 0 {name=l38 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 490 0 0 {name=M17 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 470 490 490 490 {}
C {lab_pin.sym} 490 490 0 1 {name=l39 lab=vdd}
T {weak keeper, overridden in one gate delay} 500 465 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 610 0 0 {name=M18 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 470 610 490 610 {}
C {lab_pin.sym} 490 610 0 1 {name=l40 lab=vss}
N 470 460 470 350 {}
N 470 640 470 750 {}
N 430 490 390 490 {}
N 430 610 390 610 {}
N 390 490 390 550 {}
N 390 550 390 610 {}
N 390 550 370 550 {}
C {lab_pin.sym} 370 550 0 0 {name=l41 lab=a_mb}
N 470 520 470 550 {}
N 470 550 470 580 {}
N 470 550 530 550 {}
C {lab_pin.sym} 530 550 0 1 {name=l42 lab=a_mf}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 550 0 0 {name=M19 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 550 40 550 {}
C {lab_pin.sym} 40 550 0 1 {name=l43 lab=vss}
T {minimum} 50 555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 550 0 0 {name=M20 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 120 550 140 550 {}
C {lab_pin.sym} 140 550 0 1 {name=l44 lab=vdd}
N -20 550 -40 550 {}
C {lab_pin.sym} -40 550 0 0 {name=l45 lab=clk}
N 80 550 60 550 {}
C {lab_pin.sym} 60 550 0 0 {name=l46 lab=clkn}
N 20 520 20 490 {}
N 20 490 70 490 {}
N 70 490 120 490 {}
N 120 490 120 520 {}
N 70 490 70 450 {}
C {lab_pin.sym} 70 450 0 0 {name=l47 lab=a_mf}
N 20 580 20 610 {}
N 20 610 70 610 {}
N 70 610 120 610 {}
N 120 610 120 580 {}
N 70 610 70 650 {}
C {lab_pin.sym} 70 650 0 0 {name=l48 lab=a_m}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 490 0 0 {name=M21 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1220 490 1240 490 {}
C {lab_pin.sym} 1240 490 0 1 {name=l49 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 610 0 0 {name=M22 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1220 610 1240 610 {}
C {lab_pin.sym} 1240 610 0 1 {name=l50 lab=vss}
N 1220 460 1220 350 {}
N 1220 640 1220 750 {}
N 1180 490 1140 490 {}
N 1180 610 1140 610 {}
N 1140 490 1140 550 {}
N 1140 550 1140 610 {}
N 1140 550 1120 550 {}
C {lab_pin.sym} 1120 550 0 0 {name=l51 lab=q}
N 1220 520 1220 550 {}
N 1220 550 1220 580 {}
N 1220 550 1280 550 {}
C {lab_pin.sym} 1280 550 0 1 {name=l52 lab=a_sf}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 550 0 0 {name=M23 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 770 550 790 550 {}
C {lab_pin.sym} 790 550 0 1 {name=l53 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 850 550 0 0 {name=M24 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 870 550 890 550 {}
C {lab_pin.sym} 890 550 0 1 {name=l54 lab=vdd}
N 730 550 710 550 {}
C {lab_pin.sym} 710 550 0 0 {name=l55 lab=clkn}
N 830 550 810 550 {}
C {lab_pin.sym} 810 550 0 0 {name=l56 lab=clk}
N 770 520 770 490 {}
N 770 490 820 490 {}
N 820 490 870 490 {}
N 870 490 870 520 {}
N 820 490 820 450 {}
C {lab_pin.sym} 820 450 0 0 {name=l57 lab=a_sf}
N 770 580 770 610 {}
N 770 610 820 610 {}
N 820 610 870 610 {}
N 870 610 870 580 {}
N 820 610 820 650 {}
C {lab_pin.sym} 820 650 0 0 {name=l58 lab=a_s}
N 390 350 470 350 {}
N 470 350 1220 350 {}
C {lab_pin.sym} 390 350 0 0 {name=l59 lab=vdd}
N 390 750 470 750 {}
N 470 750 1220 750 {}
C {lab_pin.sym} 390 750 0 0 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1300 0 0 {name=M25 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 1300 40 1300 {}
C {lab_pin.sym} 40 1300 0 1 {name=l61 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1300 0 0 {name=M26 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 120 1300 140 1300 {}
C {lab_pin.sym} 140 1300 0 1 {name=l62 lab=vdd}
N -20 1300 -40 1300 {}
C {lab_pin.sym} -40 1300 0 0 {name=l63 lab=clkn}
N 80 1300 60 1300 {}
C {lab_pin.sym} 60 1300 0 0 {name=l64 lab=clk}
N 20 1270 20 1240 {}
N 20 1240 70 1240 {}
N 70 1240 120 1240 {}
N 120 1240 120 1270 {}
N 70 1240 70 1200 {}
C {lab_pin.sym} 70 1200 0 0 {name=l65 lab=n}
N 20 1330 20 1360 {}
N 20 1360 70 1360 {}
N 70 1360 120 1360 {}
N 120 1360 120 1330 {}
N 70 1360 70 1400 {}
C {lab_pin.sym} 70 1400 0 0 {name=l66 lab=b_m}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 1240 0 0 {name=M27 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 470 1240 490 1240 {}
C {lab_pin.sym} 490 1240 0 1 {name=l67 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 1360 0 0 {name=M28 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 470 1360 490 1360 {}
C {lab_pin.sym} 490 1360 0 1 {name=l68 lab=vss}
N 470 1210 470 1100 {}
N 470 1390 470 1500 {}
N 430 1240 390 1240 {}
N 430 1360 390 1360 {}
N 390 1240 390 1300 {}
N 390 1300 390 1360 {}
N 390 1300 370 1300 {}
C {lab_pin.sym} 370 1300 0 0 {name=l69 lab=b_m}
N 470 1270 470 1300 {}
N 470 1300 470 1330 {}
N 470 1300 530 1300 {}
C {lab_pin.sym} 530 1300 0 1 {name=l70 lab=b_mb}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 1300 0 0 {name=M29 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 770 1300 790 1300 {}
C {lab_pin.sym} 790 1300 0 1 {name=l71 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 850 1300 0 0 {name=M30 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 870 1300 890 1300 {}
C {lab_pin.sym} 890 1300 0 1 {name=l72 lab=vdd}
N 730 1300 710 1300 {}
C {lab_pin.sym} 710 1300 0 0 {name=l73 lab=clk}
N 830 1300 810 1300 {}
C {lab_pin.sym} 810 1300 0 0 {name=l74 lab=clkn}
N 770 1270 770 1240 {}
N 770 1240 820 1240 {}
N 820 1240 870 1240 {}
N 870 1240 870 1270 {}
N 820 1240 820 1200 {}
C {lab_pin.sym} 820 1200 0 0 {name=l75 lab=b_mb}
N 770 1330 770 1360 {}
N 770 1360 820 1360 {}
N 820 1360 870 1360 {}
N 870 1360 870 1330 {}
N 820 1360 820 1400 {}
C {lab_pin.sym} 820 1400 0 0 {name=l76 lab=b_s}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1240 0 0 {name=M31 l=0.13u w=3.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1220 1240 1240 1240 {}
C {lab_pin.sym} 1240 1240 0 1 {name=l77 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1360 0 0 {name=M32 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1220 1360 1240 1360 {}
C {lab_pin.sym} 1240 1360 0 1 {name=l78 lab=vss}
N 1220 1210 1220 1100 {}
N 1220 1390 1220 1500 {}
N 1180 1240 1140 1240 {}
N 1180 1360 1140 1360 {}
N 1140 1240 1140 1300 {}
N 1140 1300 1140 1360 {}
N 1140 1300 1120 1300 {}
C {lab_pin.sym} 1120 1300 0 0 {name=l79 lab=b_s}
N 1220 1270 1220 1300 {}
N 1220 1300 1220 1330 {}
N 1220 1300 1280 1300 {}
C {lab_pin.sym} 1280 1300 0 1 {name=l80 lab=qb}
N 390 1100 470 1100 {}
N 470 1100 1220 1100 {}
C {lab_pin.sym} 390 1100 0 0 {name=l81 lab=vdd}
N 390 1500 470 1500 {}
N 470 1500 1220 1500 {}
C {lab_pin.sym} 390 1500 0 0 {name=l82 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 1790 0 0 {name=M33 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 470 1790 490 1790 {}
C {lab_pin.sym} 490 1790 0 1 {name=l83 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 1910 0 0 {name=M34 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 470 1910 490 1910 {}
C {lab_pin.sym} 490 1910 0 1 {name=l84 lab=vss}
N 470 1760 470 1650 {}
N 470 1940 470 2050 {}
N 430 1790 390 1790 {}
N 430 1910 390 1910 {}
N 390 1790 390 1850 {}
N 390 1850 390 1910 {}
N 390 1850 370 1850 {}
C {lab_pin.sym} 370 1850 0 0 {name=l85 lab=b_mb}
N 470 1820 470 1850 {}
N 470 1850 470 1880 {}
N 470 1850 530 1850 {}
C {lab_pin.sym} 530 1850 0 1 {name=l86 lab=b_mf}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1850 0 0 {name=M35 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 1850 40 1850 {}
C {lab_pin.sym} 40 1850 0 1 {name=l87 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1850 0 0 {name=M36 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 120 1850 140 1850 {}
C {lab_pin.sym} 140 1850 0 1 {name=l88 lab=vdd}
N -20 1850 -40 1850 {}
C {lab_pin.sym} -40 1850 0 0 {name=l89 lab=clk}
N 80 1850 60 1850 {}
C {lab_pin.sym} 60 1850 0 0 {name=l90 lab=clkn}
N 20 1820 20 1790 {}
N 20 1790 70 1790 {}
N 70 1790 120 1790 {}
N 120 1790 120 1820 {}
N 70 1790 70 1750 {}
C {lab_pin.sym} 70 1750 0 0 {name=l91 lab=b_mf}
N 20 1880 20 1910 {}
N 20 1910 70 1910 {}
N 70 1910 120 1910 {}
N 120 1910 120 1880 {}
N 70 1910 70 1950 {}
C {lab_pin.sym} 70 1950 0 0 {name=l92 lab=b_m}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1790 0 0 {name=M37 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1220 1790 1240 1790 {}
C {lab_pin.sym} 1240 1790 0 1 {name=l93 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1910 0 0 {name=M38 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1220 1910 1240 1910 {}
C {lab_pin.sym} 1240 1910 0 1 {name=l94 lab=vss}
N 1220 1760 1220 1650 {}
N 1220 1940 1220 2050 {}
N 1180 1790 1140 1790 {}
N 1180 1910 1140 1910 {}
N 1140 1790 1140 1850 {}
N 1140 1850 1140 1910 {}
N 1140 1850 1120 1850 {}
C {lab_pin.sym} 1120 1850 0 0 {name=l95 lab=qb}
N 1220 1820 1220 1850 {}
N 1220 1850 1220 1880 {}
N 1220 1850 1280 1850 {}
C {lab_pin.sym} 1280 1850 0 1 {name=l96 lab=b_sf}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 1850 0 0 {name=M39 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 770 1850 790 1850 {}
C {lab_pin.sym} 790 1850 0 1 {name=l97 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 850 1850 0 0 {name=M40 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 870 1850 890 1850 {}
C {lab_pin.sym} 890 1850 0 1 {name=l98 lab=vdd}
N 730 1850 710 1850 {}
C {lab_pin.sym} 710 1850 0 0 {name=l99 lab=clkn}
N 830 1850 810 1850 {}
C {lab_pin.sym} 810 1850 0 0 {name=l100 lab=clk}
N 770 1820 770 1790 {}
N 770 1790 820 1790 {}
N 820 1790 870 1790 {}
N 870 1790 870 1820 {}
N 820 1790 820 1750 {}
C {lab_pin.sym} 820 1750 0 0 {name=l101 lab=b_sf}
N 770 1880 770 1910 {}
N 770 1910 820 1910 {}
N 820 1910 870 1910 {}
N 870 1910 870 1880 {}
N 820 1910 820 1950 {}
C {lab_pin.sym} 820 1950 0 0 {name=l102 lab=b_s}
N 390 1650 470 1650 {}
N 470 1650 1220 1650 {}
C {lab_pin.sym} 390 1650 0 0 {name=l103 lab=vdd}
N 390 2050 470 2050 {}
N 470 2050 1220 2050 {}
C {lab_pin.sym} 390 2050 0 0 {name=l104 lab=vss}
T {qb flop, same as the q flop} -1300 1150 0 0 0.2 0.2 {}
