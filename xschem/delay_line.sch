v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=in}
C {opin.sym} 1700 0 0 0 {name=p2 lab=out}
C {ipin.sym} -2300 1300 0 0 {name=p3 lab=code[5:0]}
C {iopin.sym} -400 -500 0 1 {name=p4 lab=vdd}
C {iopin.sym} -400 500 0 1 {name=p5 lab=vss}
N -400 0 -160 0 {lab=in}
N -160 -260 -160 260 {lab=in}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MP1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 -200 40 -200 {}
N 40 -200 40 -230 {}
N 40 -230 20 -230 {}
N -20 -200 -20 -260 {lab=in}
N 20 -230 20 -500 {lab=vdd}
N 20 -170 20 0 {lab=n1}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 -200 0 0 {name=MP2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 140 -200 160 -200 {}
N 160 -200 160 -230 {}
N 160 -230 140 -230 {}
N 100 -200 100 -260 {lab=in}
N 140 -230 140 -500 {lab=vdd}
N 140 -170 140 0 {lab=n1}
N -160 -260 100 -260 {lab=in}
T {pull-up for the track edge, 4u so the window opens on time at slow} -20 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MN1 l=0.6u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 200 40 200 {}
N 40 200 40 230 {}
N 40 230 20 230 {}
N -20 200 -20 260 {lab=in}
N 20 230 20 500 {lab=vss}
N 20 170 20 0 {lab=n1}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 200 0 0 {name=MN2 l=0.6u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 140 200 160 200 {}
N 160 200 160 230 {}
N 160 230 140 230 {}
N 100 200 100 260 {lab=in}
N 140 230 140 500 {lab=vss}
N 140 170 140 0 {lab=n1}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 200 0 0 {name=MN3 l=0.6u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 260 200 280 200 {}
N 280 200 280 230 {}
N 280 230 260 230 {}
N 220 200 220 260 {lab=in}
N 260 230 260 500 {lab=vss}
N 260 170 260 0 {lab=n1}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 200 0 0 {name=MN4 l=0.6u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 380 200 400 200 {}
N 400 200 400 230 {}
N 400 230 380 230 {}
N 340 200 340 260 {lab=in}
N 380 230 380 500 {lab=vss}
N 380 170 380 0 {lab=n1}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 200 0 0 {name=MN5 l=0.6u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 500 200 520 200 {}
N 520 200 520 230 {}
N 520 230 500 230 {}
N 460 200 460 260 {lab=in}
N 500 230 500 500 {lab=vss}
N 500 170 500 0 {lab=n1}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=MN6 l=0.6u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 620 200 640 200 {}
N 640 200 640 230 {}
N 640 230 620 230 {}
N 580 200 580 260 {lab=in}
N 620 230 620 500 {lab=vss}
N 620 170 620 0 {lab=n1}
N -160 260 580 260 {lab=in}
T {six separate 2u/0.6u: the area and six draws average the threshold and length shifts of the sampling edge} -20 290 0 0 0.2 0.2 {}
N 20 0 900 0 {lab=n1}
N 880 -260 1480 -260 {lab=n1}
N 880 -260 880 260 {lab=n1}
N 880 0 900 0 {lab=n1}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -200 0 0 {name=MP3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 920 -200 940 -200 {}
N 940 -200 940 -230 {}
N 940 -230 920 -230 {}
N 880 -200 880 -260 {lab=n1}
N 920 -230 920 -500 {lab=vdd}
N 920 -170 920 0 {lab=out}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 -200 0 0 {name=MP4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1040 -200 1060 -200 {}
N 1060 -200 1060 -230 {}
N 1060 -230 1040 -230 {}
N 1000 -200 1000 -260 {lab=n1}
N 1040 -230 1040 -500 {lab=vdd}
N 1040 -170 1040 0 {lab=out}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 -200 0 0 {name=MP5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1160 -200 1180 -200 {}
N 1180 -200 1180 -230 {}
N 1180 -230 1160 -230 {}
N 1120 -200 1120 -260 {lab=n1}
N 1160 -230 1160 -500 {lab=vdd}
N 1160 -170 1160 0 {lab=out}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 -200 0 0 {name=MP6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1280 -200 1300 -200 {}
N 1300 -200 1300 -230 {}
N 1300 -230 1280 -230 {}
N 1240 -200 1240 -260 {lab=n1}
N 1280 -230 1280 -500 {lab=vdd}
N 1280 -170 1280 0 {lab=out}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 -200 0 0 {name=MP7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1400 -200 1420 -200 {}
N 1420 -200 1420 -230 {}
N 1420 -230 1400 -230 {}
N 1360 -200 1360 -260 {lab=n1}
N 1400 -230 1400 -500 {lab=vdd}
N 1400 -170 1400 0 {lab=out}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -200 0 0 {name=MP8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1520 -200 1540 -200 {}
N 1540 -200 1540 -230 {}
N 1540 -230 1520 -230 {}
N 1480 -200 1480 -260 {lab=n1}
N 1520 -230 1520 -500 {lab=vdd}
N 1520 -170 1520 0 {lab=out}
T {six separate 2u: out rises on the n1 fall, so the PMOS sets the edge} 880 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 200 0 0 {name=MN7 l=0.26u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 920 200 940 200 {}
N 940 200 940 230 {}
N 940 230 920 230 {}
N 880 200 880 260 {lab=n1}
N 920 230 920 500 {lab=vss}
N 920 170 920 0 {lab=out}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 200 0 0 {name=MN8 l=0.26u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1040 200 1060 200 {}
N 1060 200 1060 230 {}
N 1060 230 1040 230 {}
N 1000 200 1000 260 {lab=n1}
N 1040 230 1040 500 {lab=vss}
N 1040 170 1040 0 {lab=out}
N 880 260 1000 260 {lab=n1}
T {2u/0.26u each: opens the track window on time at slow, area for matching} 880 290 0 0 0.2 0.2 {}
N 920 0 1700 0 {lab=out}
N -400 -500 1620 -500 {lab=vdd}
N -400 500 1620 500 {lab=vss}
N 700 0 700 680 {lab=n1}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 800 0 0 {name=MU0 l=0.40u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -220 800 -220 680 {lab=n1}
N -180 770 -160 770 {lab=sd0}
N -160 770 -160 830 {lab=sd0}
N -160 830 -180 830 {lab=sd0}
N -160 830 -160 920 {lab=sd0}
C {lab_pin.sym} -180 800 2 1 {name=l1 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -120 800 0 0 {name=MU1 l=0.40u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -140 800 -140 680 {lab=n1}
N -100 770 -80 770 {lab=sd1}
N -80 770 -80 830 {lab=sd1}
N -80 830 -100 830 {lab=sd1}
N -80 830 -80 940 {lab=sd1}
C {lab_pin.sym} -100 800 2 1 {name=l2 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -40 800 0 0 {name=MU2 l=0.40u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -60 800 -60 680 {lab=n1}
N -20 770 0 770 {lab=sd1}
N 0 770 0 830 {lab=sd1}
N 0 830 -20 830 {lab=sd1}
N 0 830 0 940 {lab=sd1}
C {lab_pin.sym} -20 800 2 1 {name=l3 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 800 0 0 {name=MU3 l=0.40u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 800 20 680 {lab=n1}
N 60 770 80 770 {lab=sd2}
N 80 770 80 830 {lab=sd2}
N 80 830 60 830 {lab=sd2}
N 80 830 80 960 {lab=sd2}
C {lab_pin.sym} 60 800 2 1 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 800 0 0 {name=MU4 l=0.40u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 100 800 100 680 {lab=n1}
N 140 770 160 770 {lab=sd2}
N 160 770 160 830 {lab=sd2}
N 160 830 140 830 {lab=sd2}
N 160 830 160 960 {lab=sd2}
C {lab_pin.sym} 140 800 2 1 {name=l5 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 800 0 0 {name=MU5 l=0.40u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 180 800 180 680 {lab=n1}
N 220 770 240 770 {lab=sd2}
N 240 770 240 830 {lab=sd2}
N 240 830 220 830 {lab=sd2}
N 240 830 240 960 {lab=sd2}
C {lab_pin.sym} 220 800 2 1 {name=l6 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 800 0 0 {name=MU6 l=0.40u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 260 800 260 680 {lab=n1}
N 300 770 320 770 {lab=sd2}
N 320 770 320 830 {lab=sd2}
N 320 830 300 830 {lab=sd2}
N 320 830 320 960 {lab=sd2}
C {lab_pin.sym} 300 800 2 1 {name=l7 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 800 0 0 {name=MU7 l=0.40u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 340 800 340 680 {lab=n1}
N 380 770 400 770 {lab=sd3}
N 400 770 400 830 {lab=sd3}
N 400 830 380 830 {lab=sd3}
N 400 830 400 980 {lab=sd3}
C {lab_pin.sym} 380 800 2 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 800 0 0 {name=MU8 l=0.40u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 420 800 420 680 {lab=n1}
N 460 770 480 770 {lab=sd3}
N 480 770 480 830 {lab=sd3}
N 480 830 460 830 {lab=sd3}
N 480 830 480 980 {lab=sd3}
C {lab_pin.sym} 460 800 2 1 {name=l9 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 800 0 0 {name=MU9 l=0.40u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 500 800 500 680 {lab=n1}
N 540 770 560 770 {lab=sd3}
N 560 770 560 830 {lab=sd3}
N 560 830 540 830 {lab=sd3}
N 560 830 560 980 {lab=sd3}
C {lab_pin.sym} 540 800 2 1 {name=l10 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 800 0 0 {name=MU10 l=0.40u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 580 800 580 680 {lab=n1}
N 620 770 640 770 {lab=sd3}
N 640 770 640 830 {lab=sd3}
N 640 830 620 830 {lab=sd3}
N 640 830 640 980 {lab=sd3}
C {lab_pin.sym} 620 800 2 1 {name=l11 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 800 0 0 {name=MU11 l=0.40u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 660 800 660 680 {lab=n1}
N 700 770 720 770 {lab=sd3}
N 720 770 720 830 {lab=sd3}
N 720 830 700 830 {lab=sd3}
N 720 830 720 980 {lab=sd3}
C {lab_pin.sym} 700 800 2 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 800 0 0 {name=MU12 l=0.40u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 740 800 740 680 {lab=n1}
N 780 770 800 770 {lab=sd3}
N 800 770 800 830 {lab=sd3}
N 800 830 780 830 {lab=sd3}
N 800 830 800 980 {lab=sd3}
C {lab_pin.sym} 780 800 2 1 {name=l13 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 800 0 0 {name=MU13 l=0.40u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 820 800 820 680 {lab=n1}
N 860 770 880 770 {lab=sd3}
N 880 770 880 830 {lab=sd3}
N 880 830 860 830 {lab=sd3}
N 880 830 880 980 {lab=sd3}
C {lab_pin.sym} 860 800 2 1 {name=l14 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 800 0 0 {name=MU14 l=0.40u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 900 800 900 680 {lab=n1}
N 940 770 960 770 {lab=sd3}
N 960 770 960 830 {lab=sd3}
N 960 830 940 830 {lab=sd3}
N 960 830 960 980 {lab=sd3}
C {lab_pin.sym} 940 800 2 1 {name=l15 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 800 0 0 {name=MU15 l=0.40u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 980 800 980 680 {lab=n1}
N 1020 770 1040 770 {lab=sd4}
N 1040 770 1040 830 {lab=sd4}
N 1040 830 1020 830 {lab=sd4}
N 1040 830 1040 1000 {lab=sd4}
C {lab_pin.sym} 1020 800 2 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 800 0 0 {name=MU16 l=0.40u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1060 800 1060 680 {lab=n1}
N 1100 770 1120 770 {lab=sd4}
N 1120 770 1120 830 {lab=sd4}
N 1120 830 1100 830 {lab=sd4}
N 1120 830 1120 1000 {lab=sd4}
C {lab_pin.sym} 1100 800 2 1 {name=l17 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 800 0 0 {name=MU17 l=0.40u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1140 800 1140 680 {lab=n1}
N 1180 770 1200 770 {lab=sd4}
N 1200 770 1200 830 {lab=sd4}
N 1200 830 1180 830 {lab=sd4}
N 1200 830 1200 1000 {lab=sd4}
C {lab_pin.sym} 1180 800 2 1 {name=l18 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 800 0 0 {name=MU18 l=0.40u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1220 800 1220 680 {lab=n1}
N 1260 770 1280 770 {lab=sd4}
N 1280 770 1280 830 {lab=sd4}
N 1280 830 1260 830 {lab=sd4}
N 1280 830 1280 1000 {lab=sd4}
C {lab_pin.sym} 1260 800 2 1 {name=l19 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 800 0 0 {name=MU19 l=0.40u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1300 800 1300 680 {lab=n1}
N 1340 770 1360 770 {lab=sd4}
N 1360 770 1360 830 {lab=sd4}
N 1360 830 1340 830 {lab=sd4}
N 1360 830 1360 1000 {lab=sd4}
C {lab_pin.sym} 1340 800 2 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 800 0 0 {name=MU20 l=0.40u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1380 800 1380 680 {lab=n1}
N 1420 770 1440 770 {lab=sd4}
N 1440 770 1440 830 {lab=sd4}
N 1440 830 1420 830 {lab=sd4}
N 1440 830 1440 1000 {lab=sd4}
C {lab_pin.sym} 1420 800 2 1 {name=l21 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 800 0 0 {name=MU21 l=0.40u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1460 800 1460 680 {lab=n1}
N 1500 770 1520 770 {lab=sd4}
N 1520 770 1520 830 {lab=sd4}
N 1520 830 1500 830 {lab=sd4}
N 1520 830 1520 1000 {lab=sd4}
C {lab_pin.sym} 1500 800 2 1 {name=l22 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 800 0 0 {name=MU22 l=0.40u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1540 800 1540 680 {lab=n1}
N 1580 770 1600 770 {lab=sd4}
N 1600 770 1600 830 {lab=sd4}
N 1600 830 1580 830 {lab=sd4}
N 1600 830 1600 1000 {lab=sd4}
C {lab_pin.sym} 1580 800 2 1 {name=l23 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 800 0 0 {name=MU23 l=0.40u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1620 800 1620 680 {lab=n1}
N 1660 770 1680 770 {lab=sd4}
N 1680 770 1680 830 {lab=sd4}
N 1680 830 1660 830 {lab=sd4}
N 1680 830 1680 1000 {lab=sd4}
C {lab_pin.sym} 1660 800 2 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1720 800 0 0 {name=MU24 l=0.40u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1700 800 1700 680 {lab=n1}
N 1740 770 1760 770 {lab=sd4}
N 1760 770 1760 830 {lab=sd4}
N 1760 830 1740 830 {lab=sd4}
N 1760 830 1760 1000 {lab=sd4}
C {lab_pin.sym} 1740 800 2 1 {name=l25 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 800 0 0 {name=MU25 l=0.40u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1780 800 1780 680 {lab=n1}
N 1820 770 1840 770 {lab=sd4}
N 1840 770 1840 830 {lab=sd4}
N 1840 830 1820 830 {lab=sd4}
N 1840 830 1840 1000 {lab=sd4}
C {lab_pin.sym} 1820 800 2 1 {name=l26 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 800 0 0 {name=MU26 l=0.40u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1860 800 1860 680 {lab=n1}
N 1900 770 1920 770 {lab=sd4}
N 1920 770 1920 830 {lab=sd4}
N 1920 830 1900 830 {lab=sd4}
N 1920 830 1920 1000 {lab=sd4}
C {lab_pin.sym} 1900 800 2 1 {name=l27 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1960 800 0 0 {name=MU27 l=0.40u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1940 800 1940 680 {lab=n1}
N 1980 770 2000 770 {lab=sd4}
N 2000 770 2000 830 {lab=sd4}
N 2000 830 1980 830 {lab=sd4}
N 2000 830 2000 1000 {lab=sd4}
C {lab_pin.sym} 1980 800 2 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2040 800 0 0 {name=MU28 l=0.40u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2020 800 2020 680 {lab=n1}
N 2060 770 2080 770 {lab=sd4}
N 2080 770 2080 830 {lab=sd4}
N 2080 830 2060 830 {lab=sd4}
N 2080 830 2080 1000 {lab=sd4}
C {lab_pin.sym} 2060 800 2 1 {name=l29 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2120 800 0 0 {name=MU29 l=0.40u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2100 800 2100 680 {lab=n1}
N 2140 770 2160 770 {lab=sd4}
N 2160 770 2160 830 {lab=sd4}
N 2160 830 2140 830 {lab=sd4}
N 2160 830 2160 1000 {lab=sd4}
C {lab_pin.sym} 2140 800 2 1 {name=l30 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 800 0 0 {name=MU30 l=0.40u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2180 800 2180 680 {lab=n1}
N 2220 770 2240 770 {lab=sd4}
N 2240 770 2240 830 {lab=sd4}
N 2240 830 2220 830 {lab=sd4}
N 2240 830 2240 1000 {lab=sd4}
C {lab_pin.sym} 2220 800 2 1 {name=l31 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 800 0 0 {name=MU31 l=0.40u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2260 800 2260 680 {lab=n1}
N 2300 770 2320 770 {lab=sd5}
N 2320 770 2320 830 {lab=sd5}
N 2320 830 2300 830 {lab=sd5}
N 2320 830 2320 1020 {lab=sd5}
C {lab_pin.sym} 2300 800 2 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2360 800 0 0 {name=MU32 l=0.40u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2340 800 2340 680 {lab=n1}
N 2380 770 2400 770 {lab=sd5}
N 2400 770 2400 830 {lab=sd5}
N 2400 830 2380 830 {lab=sd5}
N 2400 830 2400 1020 {lab=sd5}
C {lab_pin.sym} 2380 800 2 1 {name=l33 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2440 800 0 0 {name=MU33 l=0.40u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2420 800 2420 680 {lab=n1}
N 2460 770 2480 770 {lab=sd5}
N 2480 770 2480 830 {lab=sd5}
N 2480 830 2460 830 {lab=sd5}
N 2480 830 2480 1020 {lab=sd5}
C {lab_pin.sym} 2460 800 2 1 {name=l34 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 800 0 0 {name=MU34 l=0.40u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2500 800 2500 680 {lab=n1}
N 2540 770 2560 770 {lab=sd5}
N 2560 770 2560 830 {lab=sd5}
N 2560 830 2540 830 {lab=sd5}
N 2560 830 2560 1020 {lab=sd5}
C {lab_pin.sym} 2540 800 2 1 {name=l35 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 800 0 0 {name=MU35 l=0.40u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2580 800 2580 680 {lab=n1}
N 2620 770 2640 770 {lab=sd5}
N 2640 770 2640 830 {lab=sd5}
N 2640 830 2620 830 {lab=sd5}
N 2640 830 2640 1020 {lab=sd5}
C {lab_pin.sym} 2620 800 2 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2680 800 0 0 {name=MU36 l=0.40u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2660 800 2660 680 {lab=n1}
N 2700 770 2720 770 {lab=sd5}
N 2720 770 2720 830 {lab=sd5}
N 2720 830 2700 830 {lab=sd5}
N 2720 830 2720 1020 {lab=sd5}
C {lab_pin.sym} 2700 800 2 1 {name=l37 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2760 800 0 0 {name=MU37 l=0.40u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2740 800 2740 680 {lab=n1}
N 2780 770 2800 770 {lab=sd5}
N 2800 770 2800 830 {lab=sd5}
N 2800 830 2780 830 {lab=sd5}
N 2800 830 2800 1020 {lab=sd5}
C {lab_pin.sym} 2780 800 2 1 {name=l38 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2840 800 0 0 {name=MU38 l=0.40u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2820 800 2820 680 {lab=n1}
N 2860 770 2880 770 {lab=sd5}
N 2880 770 2880 830 {lab=sd5}
N 2880 830 2860 830 {lab=sd5}
N 2880 830 2880 1020 {lab=sd5}
C {lab_pin.sym} 2860 800 2 1 {name=l39 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2920 800 0 0 {name=MU39 l=0.40u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2900 800 2900 680 {lab=n1}
N 2940 770 2960 770 {lab=sd5}
N 2960 770 2960 830 {lab=sd5}
N 2960 830 2940 830 {lab=sd5}
N 2960 830 2960 1020 {lab=sd5}
C {lab_pin.sym} 2940 800 2 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 800 0 0 {name=MU40 l=0.40u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2980 800 2980 680 {lab=n1}
N 3020 770 3040 770 {lab=sd5}
N 3040 770 3040 830 {lab=sd5}
N 3040 830 3020 830 {lab=sd5}
N 3040 830 3040 1020 {lab=sd5}
C {lab_pin.sym} 3020 800 2 1 {name=l41 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3080 800 0 0 {name=MU41 l=0.40u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3060 800 3060 680 {lab=n1}
N 3100 770 3120 770 {lab=sd5}
N 3120 770 3120 830 {lab=sd5}
N 3120 830 3100 830 {lab=sd5}
N 3120 830 3120 1020 {lab=sd5}
C {lab_pin.sym} 3100 800 2 1 {name=l42 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3160 800 0 0 {name=MU42 l=0.40u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3140 800 3140 680 {lab=n1}
N 3180 770 3200 770 {lab=sd5}
N 3200 770 3200 830 {lab=sd5}
N 3200 830 3180 830 {lab=sd5}
N 3200 830 3200 1020 {lab=sd5}
C {lab_pin.sym} 3180 800 2 1 {name=l43 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3240 800 0 0 {name=MU43 l=0.40u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3220 800 3220 680 {lab=n1}
N 3260 770 3280 770 {lab=sd5}
N 3280 770 3280 830 {lab=sd5}
N 3280 830 3260 830 {lab=sd5}
N 3280 830 3280 1020 {lab=sd5}
C {lab_pin.sym} 3260 800 2 1 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3320 800 0 0 {name=MU44 l=0.40u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3300 800 3300 680 {lab=n1}
N 3340 770 3360 770 {lab=sd5}
N 3360 770 3360 830 {lab=sd5}
N 3360 830 3340 830 {lab=sd5}
N 3360 830 3360 1020 {lab=sd5}
C {lab_pin.sym} 3340 800 2 1 {name=l45 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 800 0 0 {name=MU45 l=0.40u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3380 800 3380 680 {lab=n1}
N 3420 770 3440 770 {lab=sd5}
N 3440 770 3440 830 {lab=sd5}
N 3440 830 3420 830 {lab=sd5}
N 3440 830 3440 1020 {lab=sd5}
C {lab_pin.sym} 3420 800 2 1 {name=l46 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3480 800 0 0 {name=MU46 l=0.40u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3460 800 3460 680 {lab=n1}
N 3500 770 3520 770 {lab=sd5}
N 3520 770 3520 830 {lab=sd5}
N 3520 830 3500 830 {lab=sd5}
N 3520 830 3520 1020 {lab=sd5}
C {lab_pin.sym} 3500 800 2 1 {name=l47 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3560 800 0 0 {name=MU47 l=0.40u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3540 800 3540 680 {lab=n1}
N 3580 770 3600 770 {lab=sd5}
N 3600 770 3600 830 {lab=sd5}
N 3600 830 3580 830 {lab=sd5}
N 3600 830 3600 1020 {lab=sd5}
C {lab_pin.sym} 3580 800 2 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3640 800 0 0 {name=MU48 l=0.40u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3620 800 3620 680 {lab=n1}
N 3660 770 3680 770 {lab=sd5}
N 3680 770 3680 830 {lab=sd5}
N 3680 830 3660 830 {lab=sd5}
N 3680 830 3680 1020 {lab=sd5}
C {lab_pin.sym} 3660 800 2 1 {name=l49 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3720 800 0 0 {name=MU49 l=0.40u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3700 800 3700 680 {lab=n1}
N 3740 770 3760 770 {lab=sd5}
N 3760 770 3760 830 {lab=sd5}
N 3760 830 3740 830 {lab=sd5}
N 3760 830 3760 1020 {lab=sd5}
C {lab_pin.sym} 3740 800 2 1 {name=l50 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3800 800 0 0 {name=MU50 l=0.40u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3780 800 3780 680 {lab=n1}
N 3820 770 3840 770 {lab=sd5}
N 3840 770 3840 830 {lab=sd5}
N 3840 830 3820 830 {lab=sd5}
N 3840 830 3840 1020 {lab=sd5}
C {lab_pin.sym} 3820 800 2 1 {name=l51 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3880 800 0 0 {name=MU51 l=0.40u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3860 800 3860 680 {lab=n1}
N 3900 770 3920 770 {lab=sd5}
N 3920 770 3920 830 {lab=sd5}
N 3920 830 3900 830 {lab=sd5}
N 3920 830 3920 1020 {lab=sd5}
C {lab_pin.sym} 3900 800 2 1 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3960 800 0 0 {name=MU52 l=0.40u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3940 800 3940 680 {lab=n1}
N 3980 770 4000 770 {lab=sd5}
N 4000 770 4000 830 {lab=sd5}
N 4000 830 3980 830 {lab=sd5}
N 4000 830 4000 1020 {lab=sd5}
C {lab_pin.sym} 3980 800 2 1 {name=l53 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4040 800 0 0 {name=MU53 l=0.40u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 4020 800 4020 680 {lab=n1}
N 4060 770 4080 770 {lab=sd5}
N 4080 770 4080 830 {lab=sd5}
N 4080 830 4060 830 {lab=sd5}
N 4080 830 4080 1020 {lab=sd5}
C {lab_pin.sym} 4060 800 2 1 {name=l54 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4120 800 0 0 {name=MU54 l=0.40u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 4100 800 4100 680 {lab=n1}
N 4140 770 4160 770 {lab=sd5}
N 4160 770 4160 830 {lab=sd5}
N 4160 830 4140 830 {lab=sd5}
N 4160 830 4160 1020 {lab=sd5}
C {lab_pin.sym} 4140 800 2 1 {name=l55 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 800 0 0 {name=MU55 l=0.40u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 4180 800 4180 680 {lab=n1}
N 4220 770 4240 770 {lab=sd5}
N 4240 770 4240 830 {lab=sd5}
N 4240 830 4220 830 {lab=sd5}
N 4240 830 4240 1020 {lab=sd5}
C {lab_pin.sym} 4220 800 2 1 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4280 800 0 0 {name=MU56 l=0.40u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 4260 800 4260 680 {lab=n1}
N 4300 770 4320 770 {lab=sd5}
N 4320 770 4320 830 {lab=sd5}
N 4320 830 4300 830 {lab=sd5}
N 4320 830 4320 1020 {lab=sd5}
C {lab_pin.sym} 4300 800 2 1 {name=l57 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4360 800 0 0 {name=MU57 l=0.40u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 4340 800 4340 680 {lab=n1}
N 4380 770 4400 770 {lab=sd5}
N 4400 770 4400 830 {lab=sd5}
N 4400 830 4380 830 {lab=sd5}
N 4400 830 4400 1020 {lab=sd5}
C {lab_pin.sym} 4380 800 2 1 {name=l58 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4440 800 0 0 {name=MU58 l=0.40u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 4420 800 4420 680 {lab=n1}
N 4460 770 4480 770 {lab=sd5}
N 4480 770 4480 830 {lab=sd5}
N 4480 830 4460 830 {lab=sd5}
N 4480 830 4480 1020 {lab=sd5}
C {lab_pin.sym} 4460 800 2 1 {name=l59 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4520 800 0 0 {name=MU59 l=0.40u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 4500 800 4500 680 {lab=n1}
N 4540 770 4560 770 {lab=sd5}
N 4560 770 4560 830 {lab=sd5}
N 4560 830 4540 830 {lab=sd5}
N 4560 830 4560 1020 {lab=sd5}
C {lab_pin.sym} 4540 800 2 1 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4600 800 0 0 {name=MU60 l=0.40u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 4580 800 4580 680 {lab=n1}
N 4620 770 4640 770 {lab=sd5}
N 4640 770 4640 830 {lab=sd5}
N 4640 830 4620 830 {lab=sd5}
N 4640 830 4640 1020 {lab=sd5}
C {lab_pin.sym} 4620 800 2 1 {name=l61 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4680 800 0 0 {name=MU61 l=0.40u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 4660 800 4660 680 {lab=n1}
N 4700 770 4720 770 {lab=sd5}
N 4720 770 4720 830 {lab=sd5}
N 4720 830 4700 830 {lab=sd5}
N 4720 830 4720 1020 {lab=sd5}
C {lab_pin.sym} 4700 800 2 1 {name=l62 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4760 800 0 0 {name=MU62 l=0.40u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 4740 800 4740 680 {lab=n1}
N 4780 770 4800 770 {lab=sd5}
N 4800 770 4800 830 {lab=sd5}
N 4800 830 4780 830 {lab=sd5}
N 4800 830 4800 1020 {lab=sd5}
C {lab_pin.sym} 4780 800 2 1 {name=l63 lab=vss}
N -260 680 4740 680 {lab=n1}
C {lab_pin.sym} -260 680 0 0 {name=l64 lab=n1}
T {63 identical 0.15u/0.40u units: the long channel forms only above threshold, and each weight is a count of units} -220 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -2020 1220 0 0 {name=MPB0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -2020 1400 0 0 {name=MNB0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -2000 1250 -2000 1370 {lab=sd0}
N -2000 1310 -1940 1310 {lab=sd0}
N -1940 1310 -1940 920 {lab=sd0}
N -1940 920 -140 920 {lab=sd0}
C {lab_pin.sym} -140 920 2 1 {name=l65 lab=sd0}
C {lab_pin.sym} -2000 1190 0 0 {name=l66 lab=vdd}
C {lab_pin.sym} -2000 1430 0 0 {name=l67 lab=vss}
C {lab_pin.sym} -2000 1220 2 1 {name=l68 lab=vdd}
C {lab_pin.sym} -2000 1400 2 1 {name=l69 lab=vss}
N -2040 1220 -2040 1400 {lab=code[0]}
N -2080 1310 -2040 1310 {lab=code[0]}
C {lab_pin.sym} -2080 1310 0 0 {name=l70 lab=code[0]}
T {1 x} -2060 1460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1760 1220 0 0 {name=MPB1 l=0.13u w=0.3u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1760 1400 0 0 {name=MNB1 l=0.13u w=0.5u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
N -1740 1250 -1740 1370 {lab=sd1}
N -1740 1310 -1680 1310 {lab=sd1}
N -1680 1310 -1680 940 {lab=sd1}
N -1680 940 20 940 {lab=sd1}
C {lab_pin.sym} 20 940 2 1 {name=l71 lab=sd1}
C {lab_pin.sym} -1740 1190 0 0 {name=l72 lab=vdd}
C {lab_pin.sym} -1740 1430 0 0 {name=l73 lab=vss}
C {lab_pin.sym} -1740 1220 2 1 {name=l74 lab=vdd}
C {lab_pin.sym} -1740 1400 2 1 {name=l75 lab=vss}
N -1780 1220 -1780 1400 {lab=code[1]}
N -1820 1310 -1780 1310 {lab=code[1]}
C {lab_pin.sym} -1820 1310 0 0 {name=l76 lab=code[1]}
T {2 x} -1800 1460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1500 1220 0 0 {name=MPB2 l=0.13u w=0.3u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1500 1400 0 0 {name=MNB2 l=0.13u w=0.5u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
N -1480 1250 -1480 1370 {lab=sd2}
N -1480 1310 -1420 1310 {lab=sd2}
N -1420 1310 -1420 960 {lab=sd2}
N -1420 960 340 960 {lab=sd2}
C {lab_pin.sym} 340 960 2 1 {name=l77 lab=sd2}
C {lab_pin.sym} -1480 1190 0 0 {name=l78 lab=vdd}
C {lab_pin.sym} -1480 1430 0 0 {name=l79 lab=vss}
C {lab_pin.sym} -1480 1220 2 1 {name=l80 lab=vdd}
C {lab_pin.sym} -1480 1400 2 1 {name=l81 lab=vss}
N -1520 1220 -1520 1400 {lab=code[2]}
N -1560 1310 -1520 1310 {lab=code[2]}
C {lab_pin.sym} -1560 1310 0 0 {name=l82 lab=code[2]}
T {4 x} -1540 1460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1240 1220 0 0 {name=MPB3 l=0.13u w=0.3u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1240 1400 0 0 {name=MNB3 l=0.13u w=0.5u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
N -1220 1250 -1220 1370 {lab=sd3}
N -1220 1310 -1160 1310 {lab=sd3}
N -1160 1310 -1160 980 {lab=sd3}
N -1160 980 980 980 {lab=sd3}
C {lab_pin.sym} 980 980 2 1 {name=l83 lab=sd3}
C {lab_pin.sym} -1220 1190 0 0 {name=l84 lab=vdd}
C {lab_pin.sym} -1220 1430 0 0 {name=l85 lab=vss}
C {lab_pin.sym} -1220 1220 2 1 {name=l86 lab=vdd}
C {lab_pin.sym} -1220 1400 2 1 {name=l87 lab=vss}
N -1260 1220 -1260 1400 {lab=code[3]}
N -1300 1310 -1260 1310 {lab=code[3]}
C {lab_pin.sym} -1300 1310 0 0 {name=l88 lab=code[3]}
T {8 x} -1280 1460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -980 1220 0 0 {name=MPB4 l=0.13u w=0.3u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -980 1400 0 0 {name=MNB4 l=0.13u w=0.5u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
N -960 1250 -960 1370 {lab=sd4}
N -960 1310 -900 1310 {lab=sd4}
N -900 1310 -900 1000 {lab=sd4}
N -900 1000 2260 1000 {lab=sd4}
C {lab_pin.sym} 2260 1000 2 1 {name=l89 lab=sd4}
C {lab_pin.sym} -960 1190 0 0 {name=l90 lab=vdd}
C {lab_pin.sym} -960 1430 0 0 {name=l91 lab=vss}
C {lab_pin.sym} -960 1220 2 1 {name=l92 lab=vdd}
C {lab_pin.sym} -960 1400 2 1 {name=l93 lab=vss}
N -1000 1220 -1000 1400 {lab=code[4]}
N -1040 1310 -1000 1310 {lab=code[4]}
C {lab_pin.sym} -1040 1310 0 0 {name=l94 lab=code[4]}
T {16 x} -1020 1460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -720 1220 0 0 {name=MPB5 l=0.13u w=0.3u ng=1 m=32 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -720 1400 0 0 {name=MNB5 l=0.13u w=0.5u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
N -700 1250 -700 1370 {lab=sd5}
N -700 1310 -640 1310 {lab=sd5}
N -640 1310 -640 1020 {lab=sd5}
N -640 1020 4820 1020 {lab=sd5}
C {lab_pin.sym} 4820 1020 2 1 {name=l95 lab=sd5}
C {lab_pin.sym} -700 1190 0 0 {name=l96 lab=vdd}
C {lab_pin.sym} -700 1430 0 0 {name=l97 lab=vss}
C {lab_pin.sym} -700 1220 2 1 {name=l98 lab=vdd}
C {lab_pin.sym} -700 1400 2 1 {name=l99 lab=vss}
N -740 1220 -740 1400 {lab=code[5]}
N -780 1310 -740 1310 {lab=code[5]}
C {lab_pin.sym} -780 1310 0 0 {name=l100 lab=code[5]}
T {32 x} -760 1460 0 0 0.2 0.2 {}
T {bit drivers: code high grounds the units of its bit} -2080 1540 0 0 0.2 0.2 {}
