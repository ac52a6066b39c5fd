v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -700 -100 0 0 {name=p1 lab=clk}
C {ipin.sym} -700 250 0 0 {name=p2 lab=en}
C {ipin.sym} 1500 250 0 0 {name=p3 lab=armed}
C {ipin.sym} 1500 330 0 0 {name=p4 lab=held}
C {opin.sym} 1200 0 0 0 {name=p5 lab=track}
C {opin.sym} 2700 0 0 0 {name=p6 lab=strobe}
C {opin.sym} 950 650 0 0 {name=p7 lab=clkb}
C {ipin.sym} 1100 650 0 0 {name=p10 lab=spine}
C {iopin.sym} -700 -400 0 0 {name=p8 lab=vdd}
C {iopin.sym} -700 400 0 0 {name=p9 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -150 0 0 {name=MPE l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -150 2 1 {name=l10 lab=vdd}
T {static while clk is high} -360 -195 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 150 0 0 {name=MNE l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 150 2 1 {name=l11 lab=vss}
N -380 -180 -380 -400 {}
N -380 180 -380 400 {}
N -380 -120 -380 0 {}
N -380 0 -380 120 {}
N -420 -150 -420 0 {}
N -420 0 -420 150 {}
N -700 250 -480 250 {}
N -480 250 -480 0 {}
N -480 0 -420 0 {}
N -380 0 -300 0 {}
C {lab_pin.sym} -300 0 0 0 {name=l12 lab=enb}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -250 0 0 {name=MPG l=0.13u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -250 2 1 {name=l13 lab=vdd}
T {track rise, static input} 40 -295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -120 0 0 {name=MPC l=0.13u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -120 2 1 {name=l14 lab=vdd}
T {opens the window, 12u} 40 -165 0 0 0.2 0.2 {}
N 20 -280 20 -400 {}
N 20 -220 20 -150 {}
N -300 0 -300 -250 {}
N -300 -250 -20 -250 {}
N 20 -90 20 0 {}
N -700 -100 -100 -100 {}
N -100 -100 -100 -120 {}
N -100 -120 -20 -120 {}
N -100 -100 -100 150 {lab=clk}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 150 0 0 {name=MNC1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 150 2 1 {name=l15 lab=vss}
T {hold edge, eight 1u for matching} 40 185 0 0 0.2 0.2 {}
N 20 120 20 60 {}
N 20 180 20 400 {}
N -100 150 -20 150 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 150 0 0 {name=MNC2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 140 150 2 1 {name=l16 lab=vss}
N 140 120 140 60 {}
N 140 180 140 400 {}
C {lab_pin.sym} 100 150 0 0 {name=l17 lab=clk}
N 20 60 140 60 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 150 0 0 {name=MNC3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 150 2 1 {name=l18 lab=vss}
N 260 120 260 60 {}
N 260 180 260 400 {}
C {lab_pin.sym} 220 150 0 0 {name=l19 lab=clk}
N 140 60 260 60 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 150 0 0 {name=MNC4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 150 2 1 {name=l20 lab=vss}
N 380 120 380 60 {}
N 380 180 380 400 {}
C {lab_pin.sym} 340 150 0 0 {name=l21 lab=clk}
N 260 60 380 60 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 150 0 0 {name=MNC5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 150 2 1 {name=l22 lab=vss}
N 500 120 500 60 {}
N 500 180 500 400 {}
C {lab_pin.sym} 460 150 0 0 {name=l23 lab=clk}
N 380 60 500 60 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 150 0 0 {name=MNC6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 150 2 1 {name=l24 lab=vss}
N 620 120 620 60 {}
N 620 180 620 400 {}
C {lab_pin.sym} 580 150 0 0 {name=l25 lab=clk}
N 500 60 620 60 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 150 0 0 {name=MNC7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 150 2 1 {name=l26 lab=vss}
N 740 120 740 60 {}
N 740 180 740 400 {}
C {lab_pin.sym} 700 150 0 0 {name=l27 lab=clk}
N 620 60 740 60 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 150 0 0 {name=MNC8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 150 2 1 {name=l28 lab=vss}
N 860 120 860 60 {}
N 860 180 860 400 {}
C {lab_pin.sym} 820 150 0 0 {name=l29 lab=clk}
N 740 60 860 60 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 150 0 0 {name=MNG l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 150 2 1 {name=l30 lab=vss}
T {holds track low when off} 1080 185 0 0 0.2 0.2 {}
N 1060 120 1060 60 {}
N 860 60 1060 60 {}
N 1060 180 1060 400 {}
C {lab_pin.sym} 1020 150 0 0 {name=l31 lab=enb}
N 20 0 20 60 {}
N 1060 60 1060 0 {}
N 1060 0 1200 0 {}
N -700 -400 380 -400 {}
N -700 400 1060 400 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 450 0 0 {name=MPK l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 450 2 1 {name=l32 lab=vdd}
T {arming flop clocks on the falling edge} 840 405 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 750 0 0 {name=MNK l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 750 2 1 {name=l33 lab=vss}
N 820 420 820 380 {}
C {lab_pin.sym} 820 380 0 0 {name=l34 lab=vdd}
N 820 780 820 820 {}
C {lab_pin.sym} 820 820 0 0 {name=l35 lab=vss}
N 820 480 820 650 {}
N 820 650 820 720 {}
N 780 450 780 650 {}
N 780 650 780 750 {}
C {lab_pin.sym} 780 650 0 0 {name=l36 lab=clk}
N 820 650 950 650 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -150 0 0 {name=MPH l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -150 2 1 {name=l37 lab=vdd}
T {strobe from the held enable} 1640 -195 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1720 -230 0 0 {name=MPB l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1740 -230 2 1 {name=l38 lab=vdd}
T {series pair, 4u for a quick end} 1760 -275 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1720 -110 0 0 {name=MPR l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1740 -110 2 1 {name=l39 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 100 0 0 {name=MNH l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 100 2 1 {name=l40 lab=vss}
T {ends at the next rising edge} 1640 135 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 230 0 0 {name=MNB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 230 2 1 {name=l41 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1720 230 0 0 {name=MNR l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1740 230 2 1 {name=l42 lab=vss}
N 1620 -180 1620 -400 {}
N 1740 -260 1740 -400 {}
N 1740 -200 1740 -140 {}
N 1620 -120 1620 0 {}
N 1740 -80 1740 -60 {}
N 1620 -60 1740 -60 {}
N 1620 0 1620 70 {}
N 1620 130 1620 200 {}
N 1620 160 1740 160 {}
N 1740 160 1740 200 {}
N 1620 260 1620 400 {}
N 1740 260 1740 400 {}
C {lab_pin.sym} 1580 -150 0 0 {name=l43 lab=held}
C {lab_pin.sym} 1580 100 0 0 {name=l44 lab=held}
C {lab_pin.sym} 1700 -230 0 0 {name=l45 lab=spineb}
C {lab_pin.sym} 1580 230 0 0 {name=l46 lab=spineb}
C {lab_pin.sym} 1700 -110 0 0 {name=l47 lab=armed}
C {lab_pin.sym} 1700 230 0 0 {name=l48 lab=armed}
N 1500 250 1560 250 {}
C {lab_pin.sym} 1560 250 0 0 {name=l49 lab=armed}
N 1500 330 1560 330 {}
C {lab_pin.sym} 1560 330 0 0 {name=l50 lab=held}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -150 0 0 {name=MPS1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 -150 2 1 {name=l51 lab=vdd}
T {sets the strobe delay} 1940 -195 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 150 0 0 {name=MNS1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 150 2 1 {name=l52 lab=vss}
N 1920 -180 1920 -400 {}
N 1920 180 1920 400 {}
N 1920 -120 1920 0 {}
N 1920 0 1920 120 {}
N 1880 -150 1880 0 {}
N 1880 0 1880 150 {}
N 1620 0 1880 0 {}
C {lab_pin.sym} 1880 0 0 0 {name=l53 lab=sn}
C {sg13g2_pr/sg13_lv_pmos.sym} 2150 -150 0 0 {name=MPS2 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2170 -150 2 1 {name=l54 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2150 150 0 0 {name=MNS2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2170 150 2 1 {name=l55 lab=vss}
N 2170 -180 2170 -400 {}
N 2170 180 2170 400 {}
N 2170 -120 2170 0 {}
N 2170 0 2170 120 {}
N 2130 -150 2130 0 {}
N 2130 0 2130 150 {}
N 1920 0 2130 0 {}
C {lab_pin.sym} 2130 0 0 0 {name=l56 lab=s1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -150 0 0 {name=MPS3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -150 2 1 {name=l57 lab=vdd}
T {comparator clock and hold clock} 2440 -195 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 150 0 0 {name=MNS3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 150 2 1 {name=l58 lab=vss}
N 2420 -180 2420 -400 {}
N 2420 180 2420 400 {}
N 2420 -120 2420 0 {}
N 2420 0 2420 120 {}
N 2380 -150 2380 0 {}
N 2380 0 2380 150 {}
N 2170 0 2380 0 {}
C {lab_pin.sym} 2380 0 0 0 {name=l59 lab=s2}
N 2420 0 2700 0 {lab=strobe}
N 1620 -400 2420 -400 {}
N 1620 400 2420 400 {}
C {lab_pin.sym} 1620 -400 0 0 {name=l60 lab=vdd}
C {lab_pin.sym} 1620 400 0 0 {name=l61 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 450 0 0 {name=MPJ l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1270 450 2 1 {name=l60 lab=vdd}
T {ends the strobe on the spine edge} 1290 405 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 750 0 0 {name=MNJ l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1270 750 2 1 {name=l61 lab=vss}
T {ahead of the line delay} 1290 795 0 0 0.2 0.2 {}
N 1270 420 1270 380 {}
C {lab_pin.sym} 1270 380 0 0 {name=l62 lab=vdd}
N 1270 780 1270 820 {}
C {lab_pin.sym} 1270 820 0 0 {name=l63 lab=vss}
N 1270 480 1270 650 {}
N 1270 650 1270 720 {}
N 1230 450 1230 650 {}
N 1230 650 1230 750 {}
N 1100 650 1230 650 {}
N 1270 650 1400 650 {}
C {lab_pin.sym} 1400 650 0 1 {name=l64 lab=spineb}
