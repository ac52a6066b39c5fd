v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -900 -80 0 0 {name=p1 lab=inp}
C {ipin.sym} -900 180 0 0 {name=p2 lab=inn}
C {ipin.sym} -900 90 0 0 {name=p3 lab=clk}
C {ipin.sym} -900 880 0 0 {name=p4 lab=trim[6:0]}
C {opin.sym} 2180 180 0 0 {name=p5 lab=q}
C {opin.sym} 2180 -60 0 0 {name=p6 lab=qb}
C {iopin.sym} -900 -520 0 1 {name=p7 lab=vdd}
C {iopin.sym} -900 240 0 1 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 90 0 0 {name=MTAIL l=0.13u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
N 0 90 0 120 {}
N 0 120 0 240 {}
N -900 90 -40 90 {}
T {12u, integration current} 70 75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -30 0 0 {name=MPRE l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 0 -30 0 -60 {}
N 0 -60 0 -80 {}
C {lab_pin.sym} 0 -80 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -40 -30 0 0 {name=l2 lab=clk}
T {tail high in reset, pair off, 4u for ss} 70 -35 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -320 -80 0 0 {name=MINP l=0.2u w=20u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 -80 0 1 {name=MINN l=0.2u w=20u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -300 -80 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 300 -80 0 1 {name=l4 lab=vss}
N -900 -80 -340 -80 {}
N -900 180 380 180 {}
N 380 180 380 -80 {}
N 380 -80 340 -80 {}
N -300 -50 -300 20 {}
N -300 20 0 20 {}
N 300 -50 300 20 {}
N 300 20 0 20 {}
N 0 0 0 20 {}
N 0 20 0 60 {}
C {lab_wire.sym} -60 20 0 0 {name=l5 lab=tail}
T {WL 4 um2, 3 mV rms offset} -580 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -280 -260 0 1 {name=MLNP l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 -260 0 0 {name=MLNN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -300 -260 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 300 -260 0 0 {name=l7 lab=vss}
N -300 -230 -300 -210 {}
N -300 -210 -300 -130 {}
N -300 -130 -300 -110 {}
N 300 -230 300 -210 {}
N 300 -210 300 -130 {}
N 300 -130 300 -110 {}
T {small, int nodes carry the bank} -85 -285 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -280 -380 0 1 {name=MLPP l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 -380 0 0 {name=MLPN l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -300 -380 -300 -410 {}
N -300 -410 -300 -520 {}
N 300 -380 300 -410 {}
N 300 -410 300 -520 {}
N -300 -350 -300 -330 {}
N -300 -330 -300 -290 {}
N 300 -350 300 -310 {}
N 300 -310 300 -290 {}
T {small latch load} -50 -440 0 0 0.2 0.2 {}
N -260 -380 -260 -310 {}
N -260 -310 -260 -260 {}
N 260 -380 260 -330 {}
N 260 -330 260 -260 {}
N -300 -330 260 -330 {}
N 300 -310 -260 -310 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -560 -380 0 0 {name=MRLN l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -380 0 1 {name=MRLP l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -540 -380 -540 -410 {}
N -540 -410 -540 -520 {}
N 540 -380 540 -410 {}
N 540 -410 540 -520 {}
C {lab_pin.sym} -580 -380 0 0 {name=l8 lab=clk}
C {lab_pin.sym} 580 -380 0 1 {name=l9 lab=clk}
N -540 -350 -540 -330 {}
N -540 -330 -300 -330 {}
N 540 -350 540 -310 {}
N 540 -310 300 -310 {}
C {lab_wire.sym} -320 -330 0 0 {name=l10 lab=latch_n}
C {lab_wire.sym} 520 -310 0 0 {name=l11 lab=latch_p}
T {resets within the track phase} -800 -395 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -700 -180 0 0 {name=MRIP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -180 0 1 {name=MRIN l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -680 -180 -680 -210 {}
N -680 -210 -680 -230 {}
C {lab_pin.sym} -680 -230 0 0 {name=l12 lab=vdd}
N 680 -180 680 -210 {}
N 680 -210 680 -230 {}
C {lab_pin.sym} 680 -230 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} -720 -180 0 0 {name=l14 lab=clk}
C {lab_pin.sym} 720 -180 0 1 {name=l15 lab=clk}
N -680 -150 -680 -130 {}
N -680 -130 -300 -130 {}
N 680 -150 680 -130 {}
N 680 -130 300 -130 {}
C {lab_wire.sym} -320 -130 0 0 {name=l16 lab=int_p}
C {lab_wire.sym} 640 -130 0 0 {name=l17 lab=int_n}
T {resets int and bank, 1.3 ns at ss} -760 -115 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -170 0 0 {name=MEQ l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 0 -140 0 -130 {}
N 0 -130 -300 -130 {}
N 0 -200 0 -220 {}
N 0 -220 300 -220 {}
C {lab_pin.sym} -40 -170 0 0 {name=l18 lab=clk}
C {lab_pin.sym} 0 -170 0 0 {name=l19 lab=vdd}
T {equalises int nodes in reset} 70 -185 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 -200 0 0 {name=MBRP l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 0 0 0 {name=MBRN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 -200 0 0 {name=MBSP l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 0 0 0 {name=MBSN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 900 -200 900 -230 {}
N 900 -230 900 -520 {}
N 1140 -200 1140 -230 {}
N 1140 -230 1140 -520 {}
N 900 0 900 30 {}
N 900 30 900 240 {}
N 1140 0 1140 30 {}
N 1140 30 1140 240 {}
N 540 -310 860 -310 {}
N 860 -310 860 -200 {}
N 860 -200 860 0 {}
N 260 -380 260 -480 {}
N 260 -480 1100 -480 {}
N 1100 -480 1100 -200 {}
N 1100 -200 1100 0 {}
N 900 -170 900 -100 {}
N 900 -100 900 -30 {}
N 1140 -170 1140 -100 {}
N 1140 -100 1140 -30 {}
T {small load on latch node} 860 60 0 0 0.2 0.2 {}
N 900 -100 1000 -100 {}
N 1000 -100 1000 180 {}
N 1000 180 1300 180 {}
C {lab_wire.sym} 990 -100 0 0 {name=l20 lab=reset}
N 1140 -100 1220 -100 {}
N 1220 -100 1220 -480 {}
N 1220 -480 2060 -480 {}
C {lab_wire.sym} 1210 -100 0 0 {name=l21 lab=set}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 -380 0 0 {name=MSQP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 -260 0 1 {name=MSQP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 0 0 0 {name=MSQN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 0 0 1 {name=MSQN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 -380 0 1 {name=MSBP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -260 0 0 {name=MSBP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2040 0 0 1 {name=MSBN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MSBN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1540 -380 1540 -410 {}
N 1540 -410 1540 -520 {}
N 1820 -380 1820 -410 {}
N 1820 -410 1820 -520 {}
N 1340 0 1340 30 {}
N 1340 30 1340 240 {}
N 1540 0 1540 30 {}
N 1540 30 1540 240 {}
N 2020 0 2020 30 {}
N 2020 30 2020 240 {}
N 1820 0 1820 30 {}
N 1820 30 1820 240 {}
C {lab_pin.sym} 1540 -260 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} 1820 -260 0 0 {name=l23 lab=vdd}
N 1540 -350 1540 -290 {}
N 1820 -350 1820 -290 {}
C {lab_wire.sym} 1540 -320 0 0 {name=l24 lab=stack_q}
C {lab_wire.sym} 1820 -320 0 0 {name=l25 lab=stack_qb}
N 1540 -230 1540 -120 {}
N 1540 -120 1540 -60 {}
N 1540 -60 1540 -30 {}
N 1340 -30 1340 -60 {}
N 1340 -60 1540 -60 {}
N 1300 180 1300 0 {}
N 1300 0 1300 -380 {}
N 1300 -380 1500 -380 {}
N 1820 -230 1820 -140 {}
N 1820 -140 1820 -60 {}
N 1820 -60 1820 -30 {}
N 2020 -30 2020 -60 {}
N 2020 -60 1820 -60 {}
N 2060 -480 2060 -380 {}
N 2060 -380 2060 0 {}
N 2060 -380 1860 -380 {}
N 1580 -260 1580 -140 {}
N 1580 -140 1580 0 {}
N 1780 -260 1780 -120 {}
N 1780 -120 1780 0 {}
N 1540 -120 1680 -120 {}
N 1680 -120 1780 -120 {}
N 1820 -140 1580 -140 {}
N 1680 -120 1680 180 {}
N 1680 180 2180 180 {}
N 2020 -60 2180 -60 {}
T {series pair, 2x width} 1600 -440 0 0 0.2 0.2 {}
T {drives 3 fF flop input} 1600 60 0 0 0.2 0.2 {}
N -900 -520 -540 -520 {}
N -540 -520 -300 -520 {}
N -300 -520 300 -520 {}
N 300 -520 540 -520 {}
N 540 -520 900 -520 {}
N 900 -520 1140 -520 {}
N 1140 -520 1540 -520 {}
N 1540 -520 1820 -520 {}
N -900 240 0 240 {}
N 0 240 900 240 {}
N 900 240 1140 240 {}
N 1140 240 1340 240 {}
N 1340 240 1540 240 {}
N 1540 240 1820 240 {}
N 1820 240 2020 240 {}
N -900 360 -680 360 {}
N -680 360 -520 360 {}
N -520 360 -320 360 {}
N -320 360 -160 360 {}
N -160 360 40 360 {}
N 40 360 200 360 {}
N 200 360 400 360 {}
N 400 360 560 360 {}
N 560 360 760 360 {}
N 760 360 920 360 {}
N 920 360 1120 360 {}
N 1120 360 1280 360 {}
N 1280 360 1480 360 {}
N 1480 360 1640 360 {}
N 1640 360 1840 360 {}
N 1840 360 2000 360 {}
N -900 560 -680 560 {}
N -680 560 -520 560 {}
N -520 560 -320 560 {}
N -320 560 -160 560 {}
N -160 560 40 560 {}
N 40 560 200 560 {}
N 200 560 400 560 {}
N 400 560 560 560 {}
N 560 560 760 560 {}
N 760 560 920 560 {}
N 920 560 1120 560 {}
N 1120 560 1280 560 {}
N 1280 560 1480 560 {}
N 1480 560 1640 560 {}
N 1640 560 1840 560 {}
N 1840 560 2000 560 {}
C {lab_pin.sym} -900 360 0 0 {name=l26 lab=int_p}
C {lab_pin.sym} -900 560 0 0 {name=l27 lab=int_n}
T {bit 0, 1 unit} -720 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -700 420 0 0 {name=MSWP0 l=0.155u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -540 420 2 1 {name=MFLP0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -680 360 -680 390 {}
N -520 360 -520 390 {}
N -680 450 -680 470 {}
N -680 470 -520 470 {}
N -520 470 -520 450 {}
C {lab_wire.sym} -570 470 0 0 {name=l28 lab=unit_p0}
C {lab_pin.sym} -720 420 0 0 {name=l29 lab=en_p0}
C {lab_pin.sym} -680 420 0 0 {name=l30 lab=vss}
N -560 420 -560 380 {}
C {lab_pin.sym} -560 380 0 0 {name=l31 lab=unit_stop}
C {lab_pin.sym} -520 420 0 0 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -700 620 0 0 {name=MSWN0 l=0.155u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -540 620 2 1 {name=MFLN0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -680 560 -680 590 {}
N -520 560 -520 590 {}
N -680 650 -680 670 {}
N -680 670 -520 670 {}
N -520 670 -520 650 {}
C {lab_wire.sym} -570 670 0 0 {name=l33 lab=unit_n0}
C {lab_pin.sym} -720 620 0 0 {name=l34 lab=en_n0}
C {lab_pin.sym} -680 620 0 0 {name=l35 lab=vss}
N -560 620 -560 580 {}
C {lab_pin.sym} -560 580 0 0 {name=l36 lab=unit_stop}
C {lab_pin.sym} -520 620 0 0 {name=l37 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -700 820 0 0 {name=MEAP0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -700 940 0 0 {name=MEAN0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -540 820 0 0 {name=MEBP0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -540 940 0 0 {name=MEBN0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -680 820 -680 790 {}
N -680 790 -680 740 {}
N -520 820 -520 790 {}
N -520 790 -520 740 {}
N -680 940 -680 970 {}
N -680 970 -680 1040 {}
N -520 940 -520 970 {}
N -520 970 -520 1040 {}
N -720 820 -720 880 {}
N -720 880 -720 940 {}
N -560 820 -560 880 {}
N -560 880 -560 940 {}
N -680 850 -680 880 {}
N -680 880 -680 910 {}
N -520 850 -520 880 {}
N -520 880 -520 910 {}
N -680 880 -560 880 {}
C {lab_wire.sym} -590 880 0 0 {name=l38 lab=en_n0}
C {lab_pin.sym} -520 880 0 1 {name=l39 lab=en_p0}
N -740 880 -720 880 {}
C {lab_pin.sym} -740 880 0 0 {name=l40 lab=trim[0]}
T {bit 1, 2 units} -360 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -340 420 0 0 {name=MSWP1 l=0.155u w=0.15u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -180 420 2 1 {name=MFLP1 l=0.13u w=0.15u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
N -320 360 -320 390 {}
N -160 360 -160 390 {}
N -320 450 -320 470 {}
N -320 470 -160 470 {}
N -160 470 -160 450 {}
C {lab_wire.sym} -210 470 0 0 {name=l41 lab=unit_p1}
C {lab_pin.sym} -360 420 0 0 {name=l42 lab=en_p1}
C {lab_pin.sym} -320 420 0 0 {name=l43 lab=vss}
N -200 420 -200 380 {}
C {lab_pin.sym} -200 380 0 0 {name=l44 lab=unit_stop}
C {lab_pin.sym} -160 420 0 0 {name=l45 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -340 620 0 0 {name=MSWN1 l=0.155u w=0.15u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -180 620 2 1 {name=MFLN1 l=0.13u w=0.15u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
N -320 560 -320 590 {}
N -160 560 -160 590 {}
N -320 650 -320 670 {}
N -320 670 -160 670 {}
N -160 670 -160 650 {}
C {lab_wire.sym} -210 670 0 0 {name=l46 lab=unit_n1}
C {lab_pin.sym} -360 620 0 0 {name=l47 lab=en_n1}
C {lab_pin.sym} -320 620 0 0 {name=l48 lab=vss}
N -200 620 -200 580 {}
C {lab_pin.sym} -200 580 0 0 {name=l49 lab=unit_stop}
C {lab_pin.sym} -160 620 0 0 {name=l50 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -340 820 0 0 {name=MEAP1 l=0.13u w=0.15u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -340 940 0 0 {name=MEAN1 l=0.13u w=0.15u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -180 820 0 0 {name=MEBP1 l=0.13u w=0.15u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -180 940 0 0 {name=MEBN1 l=0.13u w=0.15u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
N -320 820 -320 790 {}
N -320 790 -320 740 {}
N -160 820 -160 790 {}
N -160 790 -160 740 {}
N -320 940 -320 970 {}
N -320 970 -320 1040 {}
N -160 940 -160 970 {}
N -160 970 -160 1040 {}
N -360 820 -360 880 {}
N -360 880 -360 940 {}
N -200 820 -200 880 {}
N -200 880 -200 940 {}
N -320 850 -320 880 {}
N -320 880 -320 910 {}
N -160 850 -160 880 {}
N -160 880 -160 910 {}
N -320 880 -200 880 {}
C {lab_wire.sym} -230 880 0 0 {name=l51 lab=en_n1}
C {lab_pin.sym} -160 880 0 1 {name=l52 lab=en_p1}
N -380 880 -360 880 {}
C {lab_pin.sym} -380 880 0 0 {name=l53 lab=trim[1]}
T {bit 2, 4 units} 0 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 20 420 0 0 {name=MSWP2 l=0.155u w=0.15u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 420 2 1 {name=MFLP2 l=0.13u w=0.15u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
N 40 360 40 390 {}
N 200 360 200 390 {}
N 40 450 40 470 {}
N 40 470 200 470 {}
N 200 470 200 450 {}
C {lab_wire.sym} 150 470 0 0 {name=l54 lab=unit_p2}
C {lab_pin.sym} 0 420 0 0 {name=l55 lab=en_p2}
C {lab_pin.sym} 40 420 0 0 {name=l56 lab=vss}
N 160 420 160 380 {}
C {lab_pin.sym} 160 380 0 0 {name=l57 lab=unit_stop}
C {lab_pin.sym} 200 420 0 0 {name=l58 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 20 620 0 0 {name=MSWN2 l=0.155u w=0.15u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 620 2 1 {name=MFLN2 l=0.13u w=0.15u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
N 40 560 40 590 {}
N 200 560 200 590 {}
N 40 650 40 670 {}
N 40 670 200 670 {}
N 200 670 200 650 {}
C {lab_wire.sym} 150 670 0 0 {name=l59 lab=unit_n2}
C {lab_pin.sym} 0 620 0 0 {name=l60 lab=en_n2}
C {lab_pin.sym} 40 620 0 0 {name=l61 lab=vss}
N 160 620 160 580 {}
C {lab_pin.sym} 160 580 0 0 {name=l62 lab=unit_stop}
C {lab_pin.sym} 200 620 0 0 {name=l63 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 20 820 0 0 {name=MEAP2 l=0.13u w=0.15u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 20 940 0 0 {name=MEAN2 l=0.13u w=0.15u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 820 0 0 {name=MEBP2 l=0.13u w=0.15u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 940 0 0 {name=MEBN2 l=0.13u w=0.15u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
N 40 820 40 790 {}
N 40 790 40 740 {}
N 200 820 200 790 {}
N 200 790 200 740 {}
N 40 940 40 970 {}
N 40 970 40 1040 {}
N 200 940 200 970 {}
N 200 970 200 1040 {}
N 0 820 0 880 {}
N 0 880 0 940 {}
N 160 820 160 880 {}
N 160 880 160 940 {}
N 40 850 40 880 {}
N 40 880 40 910 {}
N 200 850 200 880 {}
N 200 880 200 910 {}
N 40 880 160 880 {}
C {lab_wire.sym} 130 880 0 0 {name=l64 lab=en_n2}
C {lab_pin.sym} 200 880 0 1 {name=l65 lab=en_p2}
N -20 880 0 880 {}
C {lab_pin.sym} -20 880 0 0 {name=l66 lab=trim[2]}
T {bit 3, 8 units} 360 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 420 0 0 {name=MSWP3 l=0.155u w=0.15u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 420 2 1 {name=MFLP3 l=0.13u w=0.15u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
N 400 360 400 390 {}
N 560 360 560 390 {}
N 400 450 400 470 {}
N 400 470 560 470 {}
N 560 470 560 450 {}
C {lab_wire.sym} 510 470 0 0 {name=l67 lab=unit_p3}
C {lab_pin.sym} 360 420 0 0 {name=l68 lab=en_p3}
C {lab_pin.sym} 400 420 0 0 {name=l69 lab=vss}
N 520 420 520 380 {}
C {lab_pin.sym} 520 380 0 0 {name=l70 lab=unit_stop}
C {lab_pin.sym} 560 420 0 0 {name=l71 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 620 0 0 {name=MSWN3 l=0.155u w=0.15u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 620 2 1 {name=MFLN3 l=0.13u w=0.15u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
N 400 560 400 590 {}
N 560 560 560 590 {}
N 400 650 400 670 {}
N 400 670 560 670 {}
N 560 670 560 650 {}
C {lab_wire.sym} 510 670 0 0 {name=l72 lab=unit_n3}
C {lab_pin.sym} 360 620 0 0 {name=l73 lab=en_n3}
C {lab_pin.sym} 400 620 0 0 {name=l74 lab=vss}
N 520 620 520 580 {}
C {lab_pin.sym} 520 580 0 0 {name=l75 lab=unit_stop}
C {lab_pin.sym} 560 620 0 0 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 820 0 0 {name=MEAP3 l=0.13u w=0.15u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 940 0 0 {name=MEAN3 l=0.13u w=0.15u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 820 0 0 {name=MEBP3 l=0.13u w=0.15u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 940 0 0 {name=MEBN3 l=0.13u w=0.15u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
N 400 820 400 790 {}
N 400 790 400 740 {}
N 560 820 560 790 {}
N 560 790 560 740 {}
N 400 940 400 970 {}
N 400 970 400 1040 {}
N 560 940 560 970 {}
N 560 970 560 1040 {}
N 360 820 360 880 {}
N 360 880 360 940 {}
N 520 820 520 880 {}
N 520 880 520 940 {}
N 400 850 400 880 {}
N 400 880 400 910 {}
N 560 850 560 880 {}
N 560 880 560 910 {}
N 400 880 520 880 {}
C {lab_wire.sym} 490 880 0 0 {name=l77 lab=en_n3}
C {lab_pin.sym} 560 880 0 1 {name=l78 lab=en_p3}
N 340 880 360 880 {}
C {lab_pin.sym} 340 880 0 0 {name=l79 lab=trim[3]}
T {bit 4, 16 units} 720 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 420 0 0 {name=MSWP4 l=0.155u w=0.15u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 420 2 1 {name=MFLP4 l=0.13u w=0.15u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
N 760 360 760 390 {}
N 920 360 920 390 {}
N 760 450 760 470 {}
N 760 470 920 470 {}
N 920 470 920 450 {}
C {lab_wire.sym} 870 470 0 0 {name=l80 lab=unit_p4}
C {lab_pin.sym} 720 420 0 0 {name=l81 lab=en_p4}
C {lab_pin.sym} 760 420 0 0 {name=l82 lab=vss}
N 880 420 880 380 {}
C {lab_pin.sym} 880 380 0 0 {name=l83 lab=unit_stop}
C {lab_pin.sym} 920 420 0 0 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 620 0 0 {name=MSWN4 l=0.155u w=0.15u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 620 2 1 {name=MFLN4 l=0.13u w=0.15u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
N 760 560 760 590 {}
N 920 560 920 590 {}
N 760 650 760 670 {}
N 760 670 920 670 {}
N 920 670 920 650 {}
C {lab_wire.sym} 870 670 0 0 {name=l85 lab=unit_n4}
C {lab_pin.sym} 720 620 0 0 {name=l86 lab=en_n4}
C {lab_pin.sym} 760 620 0 0 {name=l87 lab=vss}
N 880 620 880 580 {}
C {lab_pin.sym} 880 580 0 0 {name=l88 lab=unit_stop}
C {lab_pin.sym} 920 620 0 0 {name=l89 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 820 0 0 {name=MEAP4 l=0.13u w=0.15u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 940 0 0 {name=MEAN4 l=0.13u w=0.15u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 820 0 0 {name=MEBP4 l=0.13u w=0.15u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 940 0 0 {name=MEBN4 l=0.13u w=0.15u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
N 760 820 760 790 {}
N 760 790 760 740 {}
N 920 820 920 790 {}
N 920 790 920 740 {}
N 760 940 760 970 {}
N 760 970 760 1040 {}
N 920 940 920 970 {}
N 920 970 920 1040 {}
N 720 820 720 880 {}
N 720 880 720 940 {}
N 880 820 880 880 {}
N 880 880 880 940 {}
N 760 850 760 880 {}
N 760 880 760 910 {}
N 920 850 920 880 {}
N 920 880 920 910 {}
N 760 880 880 880 {}
C {lab_wire.sym} 850 880 0 0 {name=l90 lab=en_n4}
C {lab_pin.sym} 920 880 0 1 {name=l91 lab=en_p4}
N 700 880 720 880 {}
C {lab_pin.sym} 700 880 0 0 {name=l92 lab=trim[4]}
T {bit 5, 32 units} 1080 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 420 0 0 {name=MSWP5 l=0.155u w=0.15u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 420 2 1 {name=MFLP5 l=0.13u w=0.15u ng=1 m=32 model=sg13_lv_pmos spiceprefix=X}
N 1120 360 1120 390 {}
N 1280 360 1280 390 {}
N 1120 450 1120 470 {}
N 1120 470 1280 470 {}
N 1280 470 1280 450 {}
C {lab_wire.sym} 1230 470 0 0 {name=l93 lab=unit_p5}
C {lab_pin.sym} 1080 420 0 0 {name=l94 lab=en_p5}
C {lab_pin.sym} 1120 420 0 0 {name=l95 lab=vss}
N 1240 420 1240 380 {}
C {lab_pin.sym} 1240 380 0 0 {name=l96 lab=unit_stop}
C {lab_pin.sym} 1280 420 0 0 {name=l97 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 620 0 0 {name=MSWN5 l=0.155u w=0.15u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 620 2 1 {name=MFLN5 l=0.13u w=0.15u ng=1 m=32 model=sg13_lv_pmos spiceprefix=X}
N 1120 560 1120 590 {}
N 1280 560 1280 590 {}
N 1120 650 1120 670 {}
N 1120 670 1280 670 {}
N 1280 670 1280 650 {}
C {lab_wire.sym} 1230 670 0 0 {name=l98 lab=unit_n5}
C {lab_pin.sym} 1080 620 0 0 {name=l99 lab=en_n5}
C {lab_pin.sym} 1120 620 0 0 {name=l100 lab=vss}
N 1240 620 1240 580 {}
C {lab_pin.sym} 1240 580 0 0 {name=l101 lab=unit_stop}
C {lab_pin.sym} 1280 620 0 0 {name=l102 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 820 0 0 {name=MEAP5 l=0.13u w=0.15u ng=1 m=32 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 940 0 0 {name=MEAN5 l=0.13u w=0.15u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 820 0 0 {name=MEBP5 l=0.13u w=0.15u ng=1 m=32 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 940 0 0 {name=MEBN5 l=0.13u w=0.15u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
N 1120 820 1120 790 {}
N 1120 790 1120 740 {}
N 1280 820 1280 790 {}
N 1280 790 1280 740 {}
N 1120 940 1120 970 {}
N 1120 970 1120 1040 {}
N 1280 940 1280 970 {}
N 1280 970 1280 1040 {}
N 1080 820 1080 880 {}
N 1080 880 1080 940 {}
N 1240 820 1240 880 {}
N 1240 880 1240 940 {}
N 1120 850 1120 880 {}
N 1120 880 1120 910 {}
N 1280 850 1280 880 {}
N 1280 880 1280 910 {}
N 1120 880 1240 880 {}
C {lab_wire.sym} 1210 880 0 0 {name=l103 lab=en_n5}
C {lab_pin.sym} 1280 880 0 1 {name=l104 lab=en_p5}
N 1060 880 1080 880 {}
C {lab_pin.sym} 1060 880 0 0 {name=l105 lab=trim[5]}
T {bit 6, 64 units} 1440 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 420 0 0 {name=MSWP6 l=0.155u w=0.15u ng=1 m=64 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1620 420 2 1 {name=MFLP6 l=0.13u w=0.15u ng=1 m=64 model=sg13_lv_pmos spiceprefix=X}
N 1480 360 1480 390 {}
N 1640 360 1640 390 {}
N 1480 450 1480 470 {}
N 1480 470 1640 470 {}
N 1640 470 1640 450 {}
C {lab_wire.sym} 1590 470 0 0 {name=l106 lab=unit_p6}
C {lab_pin.sym} 1440 420 0 0 {name=l107 lab=en_p6}
C {lab_pin.sym} 1480 420 0 0 {name=l108 lab=vss}
N 1600 420 1600 380 {}
C {lab_pin.sym} 1600 380 0 0 {name=l109 lab=unit_stop}
C {lab_pin.sym} 1640 420 0 0 {name=l110 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 620 0 0 {name=MSWN6 l=0.155u w=0.15u ng=1 m=64 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1620 620 2 1 {name=MFLN6 l=0.13u w=0.15u ng=1 m=64 model=sg13_lv_pmos spiceprefix=X}
N 1480 560 1480 590 {}
N 1640 560 1640 590 {}
N 1480 650 1480 670 {}
N 1480 670 1640 670 {}
N 1640 670 1640 650 {}
C {lab_wire.sym} 1590 670 0 0 {name=l111 lab=unit_n6}
C {lab_pin.sym} 1440 620 0 0 {name=l112 lab=en_n6}
C {lab_pin.sym} 1480 620 0 0 {name=l113 lab=vss}
N 1600 620 1600 580 {}
C {lab_pin.sym} 1600 580 0 0 {name=l114 lab=unit_stop}
C {lab_pin.sym} 1640 620 0 0 {name=l115 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 820 0 0 {name=MEAP6 l=0.13u w=0.15u ng=1 m=64 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 940 0 0 {name=MEAN6 l=0.13u w=0.15u ng=1 m=64 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1620 820 0 0 {name=MEBP6 l=0.13u w=0.15u ng=1 m=64 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1620 940 0 0 {name=MEBN6 l=0.13u w=0.15u ng=1 m=64 model=sg13_lv_nmos spiceprefix=X}
N 1480 820 1480 790 {}
N 1480 790 1480 740 {}
N 1640 820 1640 790 {}
N 1640 790 1640 740 {}
N 1480 940 1480 970 {}
N 1480 970 1480 1040 {}
N 1640 940 1640 970 {}
N 1640 970 1640 1040 {}
N 1440 820 1440 880 {}
N 1440 880 1440 940 {}
N 1600 820 1600 880 {}
N 1600 880 1600 940 {}
N 1480 850 1480 880 {}
N 1480 880 1480 910 {}
N 1640 850 1640 880 {}
N 1640 880 1640 910 {}
N 1480 880 1600 880 {}
C {lab_wire.sym} 1570 880 0 0 {name=l116 lab=en_n6}
C {lab_pin.sym} 1640 880 0 1 {name=l117 lab=en_p6}
N 1420 880 1440 880 {}
C {lab_pin.sym} 1420 880 0 0 {name=l118 lab=trim[6]}
T {mid-code unit} 1800 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 420 0 0 {name=MSWPx l=0.155u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 420 2 1 {name=MFLPx l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1840 360 1840 390 {}
N 2000 360 2000 390 {}
N 1840 450 1840 470 {}
N 1840 470 2000 470 {}
N 2000 470 2000 450 {}
C {lab_wire.sym} 1950 470 0 0 {name=l119 lab=unit_px}
C {lab_pin.sym} 1800 420 0 0 {name=l120 lab=en_px}
C {lab_pin.sym} 1840 420 0 0 {name=l121 lab=vss}
N 1960 420 1960 380 {}
C {lab_pin.sym} 1960 380 0 0 {name=l122 lab=unit_stop}
C {lab_pin.sym} 2000 420 0 0 {name=l123 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 620 0 0 {name=MSWNx l=0.155u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 620 2 1 {name=MFLNx l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1840 560 1840 590 {}
N 2000 560 2000 590 {}
N 1840 650 1840 670 {}
N 1840 670 2000 670 {}
N 2000 670 2000 650 {}
C {lab_wire.sym} 1950 670 0 0 {name=l124 lab=unit_nx}
C {lab_pin.sym} 1800 620 0 0 {name=l125 lab=en_nx}
C {lab_pin.sym} 1840 620 0 0 {name=l126 lab=vss}
N 1960 620 1960 580 {}
C {lab_pin.sym} 1960 580 0 0 {name=l127 lab=unit_stop}
C {lab_pin.sym} 2000 620 0 0 {name=l128 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 820 0 0 {name=MEAPx l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 940 0 0 {name=MEANx l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 820 0 0 {name=MEBPx l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 940 0 0 {name=MEBNx l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1840 820 1840 790 {}
N 1840 790 1840 740 {}
N 2000 820 2000 790 {}
N 2000 790 2000 740 {}
N 1840 940 1840 970 {}
N 1840 970 1840 1040 {}
N 2000 940 2000 970 {}
N 2000 970 2000 1040 {}
N 1800 820 1800 880 {}
N 1800 880 1800 940 {}
N 1960 820 1960 880 {}
N 1960 880 1960 940 {}
N 1840 850 1840 880 {}
N 1840 880 1840 910 {}
N 2000 850 2000 880 {}
N 2000 880 2000 910 {}
N 1840 880 1960 880 {}
C {lab_wire.sym} 1930 880 0 0 {name=l129 lab=en_nx}
C {lab_pin.sym} 2000 880 0 1 {name=l130 lab=en_px}
N 1800 940 1800 1040 {}
N -900 740 -680 740 {}
N -680 740 -520 740 {}
N -520 740 -320 740 {}
N -320 740 -160 740 {}
N -160 740 40 740 {}
N 40 740 200 740 {}
N 200 740 400 740 {}
N 400 740 560 740 {}
N 560 740 760 740 {}
N 760 740 920 740 {}
N 920 740 1120 740 {}
N 1120 740 1280 740 {}
N 1280 740 1480 740 {}
N 1480 740 1640 740 {}
N 1640 740 1840 740 {}
N 1840 740 2000 740 {}
N -900 1040 -680 1040 {}
N -680 1040 -520 1040 {}
N -520 1040 -320 1040 {}
N -320 1040 -160 1040 {}
N -160 1040 40 1040 {}
N 40 1040 200 1040 {}
N 200 1040 400 1040 {}
N 400 1040 560 1040 {}
N 560 1040 760 1040 {}
N 760 1040 920 1040 {}
N 920 1040 1120 1040 {}
N 1120 1040 1280 1040 {}
N 1280 1040 1480 1040 {}
N 1480 1040 1640 1040 {}
N 1640 1040 1800 1040 {}
N 1800 1040 1840 1040 {}
N 1840 1040 2000 1040 {}
C {lab_pin.sym} -900 740 0 0 {name=l131 lab=vdd}
C {lab_pin.sym} -900 1040 0 0 {name=l132 lab=vss}
T {longer switch sets the unit step} -900 670 0 0 0.2 0.2 {}
T {driver per unit} -900 900 0 0 0.2 0.2 {}
T {Each unit node follows its integration node through the pmos until unit_stop rises, a fixed delay after clk rises,} -900 1070 0 0 0.2 0.2 {}
T {or until the node falls to |Vthp|, and after that only while its switch is enabled.} -900 1090 0 0 0.2 0.2 {}
T {The delay chain speeds up with the supply while the integration does not,} -900 1110 0 0 0.2 0.2 {}
T {so the timed stop holds the trim range at a high supply, where a stop at |Vthp| alone lost it.} -900 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -700 1300 0 0 {name=MDP1 l=0.14u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -700 1500 0 0 {name=MDN1 l=0.14u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -680 1300 -680 1270 {}
N -680 1270 -680 1220 {}
N -680 1500 -680 1530 {}
N -680 1530 -680 1580 {}
N -720 1300 -720 1400 {}
N -720 1400 -720 1500 {}
N -680 1330 -680 1400 {}
N -680 1400 -680 1470 {}
N -740 1400 -720 1400 {}
C {lab_pin.sym} -740 1400 0 0 {name=l133 lab=clk}
C {lab_wire.sym} -590 1400 0 0 {name=l134 lab=delay1}
C {sg13g2_pr/sg13_lv_pmos.sym} -540 1300 0 0 {name=MDP2 l=0.14u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -540 1500 0 0 {name=MDN2 l=0.14u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -520 1300 -520 1270 {}
N -520 1270 -520 1220 {}
N -520 1500 -520 1530 {}
N -520 1530 -520 1580 {}
N -560 1300 -560 1400 {}
N -560 1400 -560 1500 {}
N -520 1330 -520 1400 {}
N -520 1400 -520 1470 {}
N -680 1400 -560 1400 {}
C {lab_wire.sym} -430 1400 0 0 {name=l135 lab=delay2}
C {sg13g2_pr/sg13_lv_pmos.sym} -380 1300 0 0 {name=MDP3 l=0.14u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -380 1500 0 0 {name=MDN3 l=0.14u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -360 1300 -360 1270 {}
N -360 1270 -360 1220 {}
N -360 1500 -360 1530 {}
N -360 1530 -360 1580 {}
N -400 1300 -400 1400 {}
N -400 1400 -400 1500 {}
N -360 1330 -360 1400 {}
N -360 1400 -360 1470 {}
N -520 1400 -400 1400 {}
C {lab_wire.sym} -270 1400 0 0 {name=l136 lab=delay3}
C {sg13g2_pr/sg13_lv_pmos.sym} -220 1300 0 0 {name=MDP4 l=0.14u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -220 1500 0 0 {name=MDN4 l=0.14u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -200 1300 -200 1270 {}
N -200 1270 -200 1220 {}
N -200 1500 -200 1530 {}
N -200 1530 -200 1580 {}
N -240 1300 -240 1400 {}
N -240 1400 -240 1500 {}
N -200 1330 -200 1400 {}
N -200 1400 -200 1470 {}
N -360 1400 -240 1400 {}
C {lab_wire.sym} -110 1400 0 0 {name=l137 lab=delay4}
C {sg13g2_pr/sg13_lv_pmos.sym} -60 1300 0 0 {name=MDP5 l=0.14u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -60 1500 0 0 {name=MDN5 l=0.14u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -40 1300 -40 1270 {}
N -40 1270 -40 1220 {}
N -40 1500 -40 1530 {}
N -40 1530 -40 1580 {}
N -80 1300 -80 1400 {}
N -80 1400 -80 1500 {}
N -40 1330 -40 1400 {}
N -40 1400 -40 1470 {}
N -200 1400 -80 1400 {}
C {lab_wire.sym} 50 1400 0 0 {name=l138 lab=delay5}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1300 0 0 {name=MDP6 l=0.14u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1500 0 0 {name=MDN6 l=0.14u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 120 1300 120 1270 {}
N 120 1270 120 1220 {}
N 120 1500 120 1530 {}
N 120 1530 120 1580 {}
N 80 1300 80 1400 {}
N 80 1400 80 1500 {}
N 120 1330 120 1400 {}
N 120 1400 120 1470 {}
N -40 1400 80 1400 {}
C {lab_wire.sym} 210 1400 0 0 {name=l139 lab=delay6}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1300 0 0 {name=MDP7 l=0.14u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1500 0 0 {name=MDN7 l=0.14u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 280 1300 280 1270 {}
N 280 1270 280 1220 {}
N 280 1500 280 1530 {}
N 280 1530 280 1580 {}
N 240 1300 240 1400 {}
N 240 1400 240 1500 {}
N 280 1330 280 1400 {}
N 280 1400 280 1470 {}
N 120 1400 240 1400 {}
C {lab_wire.sym} 370 1400 0 0 {name=l140 lab=delay7}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1300 0 0 {name=MDP8 l=0.14u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1500 0 0 {name=MDN8 l=0.14u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 440 1300 440 1270 {}
N 440 1270 440 1220 {}
N 440 1500 440 1530 {}
N 440 1530 440 1580 {}
N 400 1300 400 1400 {}
N 400 1400 400 1500 {}
N 440 1330 440 1400 {}
N 440 1400 440 1470 {}
N 280 1400 400 1400 {}
C {lab_wire.sym} 530 1400 0 0 {name=l141 lab=delay8}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 1300 0 0 {name=MDP9 l=0.14u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 1500 0 0 {name=MDN9 l=0.14u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 600 1300 600 1270 {}
N 600 1270 600 1220 {}
N 600 1500 600 1530 {}
N 600 1530 600 1580 {}
N 560 1300 560 1400 {}
N 560 1400 560 1500 {}
N 600 1330 600 1400 {}
N 600 1400 600 1470 {}
N 440 1400 560 1400 {}
C {lab_wire.sym} 690 1400 0 0 {name=l142 lab=delay9}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 1300 0 0 {name=MDP10 l=0.14u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 1500 0 0 {name=MDN10 l=0.14u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 760 1300 760 1270 {}
N 760 1270 760 1220 {}
N 760 1500 760 1530 {}
N 760 1530 760 1580 {}
N 720 1300 720 1400 {}
N 720 1400 720 1500 {}
N 760 1330 760 1400 {}
N 760 1400 760 1470 {}
N 600 1400 720 1400 {}
C {lab_wire.sym} 850 1400 0 0 {name=l143 lab=delay10}
T {delays the unit stop} -720 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 1300 0 0 {name=MSP2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 1300 0 0 {name=MSP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 1400 0 0 {name=MSN1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 1500 0 0 {name=MSN2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1160 1300 1160 1270 {}
N 1160 1270 1160 1220 {}
N 960 1300 960 1270 {}
N 960 1270 960 1220 {}
N 1160 1500 1160 1530 {}
N 1160 1530 1160 1580 {}
C {lab_pin.sym} 1160 1400 0 0 {name=l144 lab=vss}
N 760 1400 920 1400 {}
N 920 1300 920 1400 {}
N 920 1400 920 1500 {}
N 920 1500 1120 1500 {}
C {lab_pin.sym} 1120 1300 0 0 {name=l145 lab=clk}
C {lab_pin.sym} 1120 1400 0 0 {name=l146 lab=clk}
N 1160 1430 1160 1450 {}
N 1160 1450 1160 1470 {}
C {lab_pin.sym} 1160 1450 0 1 {name=l147 lab=stop_mid}
N 960 1330 960 1350 {}
N 960 1350 1160 1350 {}
N 1160 1330 1160 1350 {}
N 1160 1350 1160 1370 {}
T {fast release on the falling clk} 920 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 1300 0 0 {name=MSP3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 1500 0 0 {name=MSN3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1360 1300 1360 1270 {}
N 1360 1270 1360 1220 {}
N 1360 1500 1360 1530 {}
N 1360 1530 1360 1580 {}
N 1160 1350 1320 1350 {}
N 1320 1300 1320 1350 {}
N 1320 1350 1320 1500 {}
C {lab_wire.sym} 1310 1350 0 0 {name=l148 lab=unit_stop_b}
N 1360 1330 1360 1400 {}
N 1360 1400 1360 1470 {}
N 1360 1400 1440 1400 {}
C {lab_pin.sym} 1440 1400 0 1 {name=l149 lab=unit_stop}
T {drives 256 follower gates} 1320 1180 0 0 0.2 0.2 {}
N -900 1220 -680 1220 {}
N -680 1220 -520 1220 {}
N -520 1220 -360 1220 {}
N -360 1220 -200 1220 {}
N -200 1220 -40 1220 {}
N -40 1220 120 1220 {}
N 120 1220 280 1220 {}
N 280 1220 440 1220 {}
N 440 1220 600 1220 {}
N 600 1220 760 1220 {}
N 760 1220 960 1220 {}
N 960 1220 1160 1220 {}
N 1160 1220 1360 1220 {}
N -900 1580 -680 1580 {}
N -680 1580 -520 1580 {}
N -520 1580 -360 1580 {}
N -360 1580 -200 1580 {}
N -200 1580 -40 1580 {}
N -40 1580 120 1580 {}
N 120 1580 280 1580 {}
N 280 1580 440 1580 {}
N 440 1580 600 1580 {}
N 600 1580 760 1580 {}
N 760 1580 1160 1580 {}
N 1160 1580 1360 1580 {}
C {lab_pin.sym} -900 1220 0 0 {name=l150 lab=vdd}
C {lab_pin.sym} -900 1580 0 0 {name=l151 lab=vss}
