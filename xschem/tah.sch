v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -210 0 0 {name=MBZP l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -120 0 0 {name=MBDP l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {releases plate 3 stages after track} 195 -216 0 0 0.2 0.2 {}
T {grounds plate after gate is off} 195 -126 0 0 0.2 0.2 {}
C {lab_pin.sym} 40 -210 0 0 {name=l1 sig_type=std_logic lab=clkbd}
C {lab_pin.sym} 120 -210 0 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 40 -120 0 0 {name=l3 sig_type=std_logic lab=clkb_late}
C {lab_pin.sym} 120 -165 0 0 {name=l4 sig_type=std_logic lab=foot_p}
C {lab_pin.sym} 120 -70 0 1 {name=l5 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -210 2 1 {name=MLCP l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -120 2 1 {name=MLIP l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {feeds gate charge, plate stays above vss} 695 -216 0 0 0.2 0.2 {}
T {opens before the hold edge} 695 -126 0 0 0.2 0.2 {}
C {lab_pin.sym} 540 -210 0 0 {name=l6 sig_type=std_logic lab=clk}
C {lab_pin.sym} 620 -210 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 -120 0 0 {name=l8 sig_type=std_logic lab=clkb_late}
C {lab_pin.sym} 620 -120 0 0 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 -165 0 0 {name=l10 sig_type=std_logic lab=lift_p}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 -210 2 0 {name=MBIP l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1030 -210 0 1 {name=l11 sig_type=std_logic lab=vss}
T {plate follows input, 2x for ss} 1080 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 -300 0 0 {name=CBP model=cap_cmim w=22u l=22u m=1 spiceprefix=X}
T {boost cap, 7x gate load} 1215 -262 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 -580 0 1 {name=MTCP l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1200 -630 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {holds top plate at track start} 890 -586 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 -270 0 0 {name=l13 sig_type=std_logic lab=bottom_p}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 -420 0 0 {name=MZUP l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 -300 0 0 {name=MZCP l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -300 0 1 {name=MZGP l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1400 -420 0 0 {name=l14 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1400 -300 0 0 {name=l15 sig_type=std_logic lab=clk}
T {shuts gate PMOS at hold edge} 1560 -426 0 0 0.2 0.2 {}
T {starts gate rise} 1560 -306 0 0 0.2 0.2 {}
T {holds Vsg at VDD} 1660 -262 0 0 0.2 0.2 {}
C {lab_pin.sym} 1480 -470 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 -300 0 0 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1780 -300 0 1 {name=l18 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 -370 0 0 {name=MPGP l=0.13u w=12u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
T {gate rise in 80 ps at tt} 1940 -376 0 0 0.2 0.2 {}
C {lab_pin.sym} 1480 -370 0 0 {name=l19 sig_type=std_logic lab=ctl_p}
C {lab_pin.sym} 1200 -510 0 0 {name=l20 sig_type=std_logic lab=top_p}
C {lab_pin.sym} 2120 -580 0 1 {name=l21 sig_type=std_logic lab=gate_p}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -180 0 0 {name=MGCP1 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -90 0 0 {name=MGDP1 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {1 of 4, cascode, stress below VDD} 1495 -186 0 0 0.2 0.2 {}
T {1 of 4, fast gate fall} 1495 -96 0 0 0.2 0.2 {}
C {lab_pin.sym} 1340 -180 0 0 {name=l22 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 -180 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1340 -90 0 0 {name=l24 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 1420 -40 0 1 {name=l25 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -180 0 0 {name=MGCP2 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -90 0 0 {name=MGDP2 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {1 of 4, cascode} 1895 -186 0 0 0.2 0.2 {}
T {1 of 4, fast gate fall} 1895 -96 0 0 0.2 0.2 {}
C {lab_pin.sym} 1740 -180 0 0 {name=l26 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 -180 0 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1740 -90 0 0 {name=l28 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 1820 -40 0 1 {name=l29 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -180 0 0 {name=MGCP3 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -90 0 0 {name=MGDP3 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {1 of 4, cascode} 2295 -186 0 0 0.2 0.2 {}
T {1 of 4, fast gate fall} 2295 -96 0 0 0.2 0.2 {}
C {lab_pin.sym} 2140 -180 0 0 {name=l30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2220 -180 0 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2140 -90 0 0 {name=l32 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 2220 -40 0 1 {name=l33 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 -180 0 0 {name=MGCP4 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 -90 0 0 {name=MGDP4 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {1 of 4, cascode} 2695 -186 0 0 0.2 0.2 {}
T {1 of 4, fast gate fall} 2695 -96 0 0 0.2 0.2 {}
C {lab_pin.sym} 2540 -180 0 0 {name=l34 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2620 -180 0 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2540 -90 0 0 {name=l36 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 2620 -40 0 1 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 -135 0 0 {name=l38 sig_type=std_logic lab=pull_p}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 -20 3 1 {name=MSP l=0.13u w=28u ng=14 m=1 model=sg13_lv_nmos spiceprefix=X}
T {W for 60 ohm at ss} 2950 -66 0 0 0.2 0.2 {}
C {lab_pin.sym} 2940 -210 0 1 {name=l39 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 2940 100 0 0 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 3400 30 0 0 {name=CHP model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
T {200 fF hold} 3495 24 0 0 0.2 0.2 {}
C {lab_pin.sym} 3400 80 0 1 {name=l41 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 470 2 1 {name=MBZN l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 380 2 1 {name=MBDN l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {releases plate 3 stages after track} 195 462 0 0 0.2 0.2 {}
T {grounds plate after gate is off} 195 372 0 0 0.2 0.2 {}
C {lab_pin.sym} 40 470 2 1 {name=l42 sig_type=std_logic lab=clkbd}
C {lab_pin.sym} 120 470 2 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 40 380 2 1 {name=l44 sig_type=std_logic lab=clkb_late}
C {lab_pin.sym} 120 425 2 1 {name=l45 sig_type=std_logic lab=foot_n}
C {lab_pin.sym} 120 330 2 0 {name=l46 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 470 0 0 {name=MLCN l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 380 0 0 {name=MLIN l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {feeds gate charge, plate stays above vss} 695 462 0 0 0.2 0.2 {}
T {opens before the hold edge} 695 372 0 0 0.2 0.2 {}
C {lab_pin.sym} 540 470 2 1 {name=l47 sig_type=std_logic lab=clk}
C {lab_pin.sym} 620 470 2 1 {name=l48 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 380 2 1 {name=l49 sig_type=std_logic lab=clkb_late}
C {lab_pin.sym} 620 380 2 1 {name=l50 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 425 2 1 {name=l51 sig_type=std_logic lab=lift_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 470 0 1 {name=MBIN l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1030 470 2 0 {name=l52 sig_type=std_logic lab=vss}
T {plate follows input, 2x for ss} 1080 446 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 560 2 1 {name=CBN model=cap_cmim w=22u l=22u m=1 spiceprefix=X}
T {boost cap, 7x gate load} 1215 508 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 840 2 0 {name=MTCN l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1200 890 2 0 {name=l53 sig_type=std_logic lab=vdd}
T {holds top plate at track start} 890 832 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 530 2 1 {name=l54 sig_type=std_logic lab=bottom_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 680 2 1 {name=MZUN l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 560 2 1 {name=MZCN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 560 2 0 {name=MZGN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1400 680 2 1 {name=l55 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1400 560 2 1 {name=l56 sig_type=std_logic lab=clk}
T {shuts gate PMOS at hold edge} 1560 672 0 0 0.2 0.2 {}
T {starts gate rise} 1560 552 0 0 0.2 0.2 {}
T {holds Vsg at VDD} 1660 508 0 0 0.2 0.2 {}
C {lab_pin.sym} 1480 730 2 0 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 560 2 1 {name=l58 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1780 560 2 0 {name=l59 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 630 2 1 {name=MPGN l=0.13u w=12u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
T {gate rise in 80 ps at tt} 1940 622 0 0 0.2 0.2 {}
C {lab_pin.sym} 1480 630 2 1 {name=l60 sig_type=std_logic lab=ctl_n}
C {lab_pin.sym} 1200 770 2 1 {name=l61 sig_type=std_logic lab=top_n}
C {lab_pin.sym} 2120 840 2 0 {name=l62 sig_type=std_logic lab=gate_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 440 2 1 {name=MGCN1 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 350 2 1 {name=MGDN1 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {1 of 4, cascode, stress below VDD} 1495 432 0 0 0.2 0.2 {}
T {1 of 4, fast gate fall} 1495 342 0 0 0.2 0.2 {}
C {lab_pin.sym} 1340 440 2 1 {name=l63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 440 2 1 {name=l64 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1340 350 2 1 {name=l65 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 1420 300 2 0 {name=l66 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 440 2 1 {name=MGCN2 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 350 2 1 {name=MGDN2 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {1 of 4, cascode} 1895 432 0 0 0.2 0.2 {}
T {1 of 4, fast gate fall} 1895 342 0 0 0.2 0.2 {}
C {lab_pin.sym} 1740 440 2 1 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 440 2 1 {name=l68 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1740 350 2 1 {name=l69 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 1820 300 2 0 {name=l70 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 440 2 1 {name=MGCN3 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 350 2 1 {name=MGDN3 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {1 of 4, cascode} 2295 432 0 0 0.2 0.2 {}
T {1 of 4, fast gate fall} 2295 342 0 0 0.2 0.2 {}
C {lab_pin.sym} 2140 440 2 1 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2220 440 2 1 {name=l72 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2140 350 2 1 {name=l73 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 2220 300 2 0 {name=l74 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 440 2 1 {name=MGCN4 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 350 2 1 {name=MGDN4 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {1 of 4, cascode} 2695 432 0 0 0.2 0.2 {}
T {1 of 4, fast gate fall} 2695 342 0 0 0.2 0.2 {}
C {lab_pin.sym} 2540 440 2 1 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2620 440 2 1 {name=l76 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2540 350 2 1 {name=l77 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 2620 300 2 0 {name=l78 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 395 2 1 {name=l79 sig_type=std_logic lab=pull_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 280 3 0 {name=MSN l=0.13u w=28u ng=14 m=1 model=sg13_lv_nmos spiceprefix=X}
T {W for 60 ohm at ss} 2950 312 0 0 0.2 0.2 {}
C {lab_pin.sym} 2940 470 2 0 {name=l80 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 2940 160 2 1 {name=l81 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 3400 230 2 1 {name=CHN model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
T {200 fF hold} 3495 222 0 0 0.2 0.2 {}
C {lab_pin.sym} 3400 180 2 0 {name=l82 sig_type=std_logic lab=vss}
C {ipin.sym} 0 0 0 0 {name=p1 lab=inp}
C {ipin.sym} 0 260 0 0 {name=p2 lab=inn}
C {ipin.sym} -2120 130 0 0 {name=p3 lab=clk}
C {opin.sym} 3520 0 0 0 {name=p4 lab=outp}
C {opin.sym} 3520 260 0 0 {name=p5 lab=outn}
C {iopin.sym} -2120 30 0 0 {name=p6 lab=vdd}
C {iopin.sym} -2120 230 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -1920 80 0 0 {name=MCKP1 l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1920 180 0 0 {name=MCKN1 l=0.13u w=1.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {1 of 4, 2x nmos} -1940 6 0 0 0.2 0.2 {}
T {1 of 4, own L draw} -1940 238 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1760 80 0 0 {name=MCKP2 l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1760 180 0 0 {name=MCKN2 l=0.13u w=1.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {1 of 4, 2x nmos} -1780 6 0 0 0.2 0.2 {}
T {1 of 4, own L draw} -1780 238 0 0 0.2 0.2 {}
C {lab_pin.sym} -1780 80 0 0 {name=l83 sig_type=std_logic lab=clk}
C {lab_pin.sym} -1780 180 0 0 {name=l84 sig_type=std_logic lab=clk}
C {sg13g2_pr/sg13_lv_pmos.sym} -1600 80 0 0 {name=MCKP3 l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1600 180 0 0 {name=MCKN3 l=0.13u w=1.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {1 of 4, 2x nmos} -1620 6 0 0 0.2 0.2 {}
T {1 of 4, own L draw} -1620 238 0 0 0.2 0.2 {}
C {lab_pin.sym} -1620 80 0 0 {name=l85 sig_type=std_logic lab=clk}
C {lab_pin.sym} -1620 180 0 0 {name=l86 sig_type=std_logic lab=clk}
C {sg13g2_pr/sg13_lv_pmos.sym} -1440 80 0 0 {name=MCKP4 l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1440 180 0 0 {name=MCKN4 l=0.13u w=1.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {1 of 4, 2x nmos} -1460 6 0 0 0.2 0.2 {}
T {1 of 4, own L draw} -1460 238 0 0 0.2 0.2 {}
C {lab_pin.sym} -1460 80 0 0 {name=l87 sig_type=std_logic lab=clk}
C {lab_pin.sym} -1460 180 0 0 {name=l88 sig_type=std_logic lab=clk}
C {sg13g2_pr/sg13_lv_pmos.sym} -1180 80 0 0 {name=MDAP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1180 180 0 0 {name=MDAN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {fast stage, early plate release} -1200 6 0 0 0.2 0.2 {}
T {fast stage, early plate release} -1200 238 0 0 0.2 0.2 {}
C {lab_wire.sym} -1310 130 0 0 {name=l89 sig_type=std_logic lab=clkb}
C {sg13g2_pr/sg13_lv_pmos.sym} -920 80 0 0 {name=MDBP l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -920 180 0 0 {name=MDBN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {drives both early plate switches} -940 6 0 0 0.2 0.2 {}
T {drives both early plate switches} -940 238 0 0 0.2 0.2 {}
C {lab_wire.sym} -1050 130 0 0 {name=l90 sig_type=std_logic lab=clkd}
C {sg13g2_pr/sg13_lv_pmos.sym} -660 80 0 0 {name=MDCP l=0.37u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -660 180 0 0 {name=MDCN l=0.37u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {L 0.37u, plate grounds late} -680 6 0 0 0.2 0.2 {}
T {L 0.37u, plate grounds late} -680 238 0 0 0.2 0.2 {}
C {lab_wire.sym} -790 130 0 0 {name=l91 sig_type=std_logic lab=clkbd}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 80 0 0 {name=MDDP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 180 0 0 {name=MDDN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {holds late gates against kick} -420 6 0 0 0.2 0.2 {}
T {holds late gates against kick} -420 238 0 0 0.2 0.2 {}
C {lab_wire.sym} -530 130 0 0 {name=l92 sig_type=std_logic lab=clk_late}
C {lab_pin.sym} -320 130 0 1 {name=l93 sig_type=std_logic lab=clkb_late}
C {sg13g2_pr/sg13_lv_pmos.sym} -140 80 0 0 {name=MLFP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -140 180 0 0 {name=MLFN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {lift after plate release} -160 6 0 0 0.2 0.2 {}
T {rises after the switch is off} -160 238 0 0 0.2 0.2 {}
C {lab_pin.sym} -200 130 0 0 {name=l94 sig_type=std_logic lab=clkd}
C {lab_pin.sym} -60 130 0 1 {name=l95 sig_type=std_logic lab=cm_lift}
C {sg13g2_pr/cap_cmim.sym} 3460 30 0 0 {name=CLP model=cap_cmim w=4.5u l=4.5u m=1 spiceprefix=X}
T {30 fF, lifts hold CM 70-100 mV} 3480 84 0 0 0.2 0.2 {}
C {lab_pin.sym} 3460 80 0 1 {name=l96 sig_type=std_logic lab=cm_lift}
C {sg13g2_pr/cap_cmim.sym} 3460 230 2 1 {name=CLN model=cap_cmim w=4.5u l=4.5u m=1 spiceprefix=X}
T {30 fF, lifts hold CM 70-100 mV} 3480 164 0 0 0.2 0.2 {}
C {lab_pin.sym} 3460 180 2 0 {name=l97 sig_type=std_logic lab=cm_lift}
N -2120 30 -1900 30 {}
N -2120 130 -1940 130 {}
N -2120 230 -1900 230 {}
N -1940 80 -1940 130 {}
N -1940 130 -1940 180 {}
N -1900 30 -1740 30 {}
N -1900 50 -1900 30 {}
N -1900 80 -1900 50 {}
N -1900 110 -1900 130 {}
N -1900 110 -1740 110 {}
N -1900 130 -1900 150 {}
N -1900 150 -1740 150 {}
N -1900 180 -1900 210 {}
N -1900 210 -1900 230 {}
N -1900 230 -1740 230 {}
N -1740 30 -1580 30 {}
N -1740 50 -1740 30 {}
N -1740 80 -1740 50 {}
N -1740 110 -1740 130 {}
N -1740 110 -1580 110 {}
N -1740 130 -1740 150 {}
N -1740 150 -1580 150 {}
N -1740 180 -1740 210 {}
N -1740 210 -1740 230 {}
N -1740 230 -1580 230 {}
N -1580 30 -1420 30 {}
N -1580 50 -1580 30 {}
N -1580 80 -1580 50 {}
N -1580 110 -1580 130 {}
N -1580 110 -1420 110 {}
N -1580 130 -1580 150 {}
N -1580 150 -1420 150 {}
N -1580 180 -1580 210 {}
N -1580 210 -1580 230 {}
N -1580 230 -1420 230 {}
N -1420 30 -1160 30 {}
N -1420 50 -1420 30 {}
N -1420 80 -1420 50 {}
N -1420 110 -1420 130 {}
N -1420 130 -1420 150 {}
N -1420 130 -1310 130 {}
N -1420 180 -1420 210 {}
N -1420 210 -1420 230 {}
N -1420 230 -1160 230 {}
N -1310 130 -1200 130 {}
N -1200 80 -1200 130 {}
N -1200 130 -1200 180 {}
N -1160 30 -900 30 {}
N -1160 50 -1160 30 {}
N -1160 80 -1160 50 {}
N -1160 110 -1160 130 {}
N -1160 130 -1160 150 {}
N -1160 130 -1050 130 {}
N -1160 180 -1160 210 {}
N -1160 210 -1160 230 {}
N -1160 230 -900 230 {}
N -1050 130 -940 130 {}
N -940 80 -940 130 {}
N -940 130 -940 180 {}
N -900 30 -640 30 {}
N -900 50 -900 30 {}
N -900 80 -900 50 {}
N -900 110 -900 130 {}
N -900 130 -900 150 {}
N -900 130 -790 130 {}
N -900 180 -900 210 {}
N -900 210 -900 230 {}
N -900 230 -640 230 {}
N -790 130 -680 130 {}
N -680 80 -680 130 {}
N -680 130 -680 180 {}
N -640 30 -380 30 {}
N -640 50 -640 30 {}
N -640 80 -640 50 {}
N -640 110 -640 130 {}
N -640 130 -640 150 {}
N -640 130 -530 130 {}
N -640 180 -640 210 {}
N -640 210 -640 230 {}
N -640 230 -380 230 {}
N -530 130 -420 130 {}
N -420 80 -420 130 {}
N -420 130 -420 180 {}
N -380 50 -380 30 {}
N -380 80 -380 50 {}
N -380 110 -380 130 {}
N -380 130 -380 150 {}
N -380 130 -320 130 {}
N -380 180 -380 210 {}
N -380 210 -380 230 {}
N 0 0 620 0 {}
N 0 260 620 260 {}
N 80 -210 40 -210 {}
N 80 -120 40 -120 {}
N 80 380 40 380 {}
N 80 470 40 470 {}
N 120 -240 120 -270 {}
N 120 -240 620 -240 {}
N 120 -180 120 -165 {}
N 120 -165 120 -150 {}
N 120 -120 120 -90 {}
N 120 -90 120 -70 {}
N 120 350 120 330 {}
N 120 380 120 350 {}
N 120 425 120 410 {}
N 120 440 120 425 {}
N 120 500 120 530 {}
N 120 500 620 500 {}
N 580 -210 540 -210 {}
N 580 -120 540 -120 {}
N 580 380 540 380 {}
N 580 470 540 470 {}
N 620 -240 1030 -240 {}
N 620 -180 620 -165 {}
N 620 -165 620 -150 {}
N 620 -90 620 0 {}
N 620 0 1030 0 {}
N 620 260 1030 260 {}
N 620 350 620 260 {}
N 620 425 620 410 {}
N 620 440 620 425 {}
N 620 500 1030 500 {}
N 1030 -240 1200 -240 {}
N 1030 -180 1030 0 {}
N 1030 0 2910 0 {}
N 1030 260 2910 260 {}
N 1030 440 1030 260 {}
N 1030 500 1200 500 {}
N 1070 -210 1420 -210 {}
N 1070 470 1420 470 {}
N 1200 -610 1200 -630 {}
N 1200 -580 1200 -550 {}
N 1200 -550 1200 -510 {}
N 1200 -510 1200 -330 {}
N 1200 -510 1860 -510 {}
N 1200 -270 1200 -240 {}
N 1200 -240 1480 -240 {}
N 1200 500 1480 500 {}
N 1200 530 1200 500 {}
N 1200 770 1200 590 {}
N 1200 770 1860 770 {}
N 1200 810 1200 770 {}
N 1200 840 1200 810 {}
N 1200 870 1200 890 {}
N 1380 -180 1340 -180 {}
N 1380 -90 1340 -90 {}
N 1380 350 1340 350 {}
N 1380 440 1340 440 {}
N 1420 -210 1820 -210 {}
N 1420 -150 1420 -135 {}
N 1420 -135 1420 -120 {}
N 1420 -135 1820 -135 {}
N 1420 -90 1420 -60 {}
N 1420 -60 1420 -40 {}
N 1420 320 1420 300 {}
N 1420 350 1420 320 {}
N 1420 395 1420 380 {}
N 1420 395 1820 395 {}
N 1420 410 1420 395 {}
N 1420 470 1820 470 {}
N 1440 -420 1400 -420 {}
N 1440 -300 1400 -300 {}
N 1440 560 1400 560 {}
N 1440 680 1400 680 {}
N 1480 -450 1480 -470 {}
N 1480 -420 1480 -450 {}
N 1480 -390 1480 -370 {}
N 1480 -370 1480 -330 {}
N 1480 -370 1780 -370 {}
N 1480 -270 1480 -240 {}
N 1480 -240 1780 -240 {}
N 1480 500 1780 500 {}
N 1480 530 1480 500 {}
N 1480 630 1480 590 {}
N 1480 630 1780 630 {}
N 1480 650 1480 630 {}
N 1480 680 1480 710 {}
N 1480 710 1480 730 {}
N 1780 -370 1780 -330 {}
N 1780 -370 1820 -370 {}
N 1780 -270 1780 -240 {}
N 1780 -180 1740 -180 {}
N 1780 -90 1740 -90 {}
N 1780 350 1740 350 {}
N 1780 440 1740 440 {}
N 1780 530 1780 500 {}
N 1780 630 1780 590 {}
N 1780 630 1820 630 {}
N 1820 -300 1860 -300 {}
N 1820 -210 1860 -210 {}
N 1820 -150 1820 -135 {}
N 1820 -135 1820 -120 {}
N 1820 -135 2220 -135 {}
N 1820 -90 1820 -60 {}
N 1820 -60 1820 -40 {}
N 1820 320 1820 300 {}
N 1820 350 1820 320 {}
N 1820 395 1820 380 {}
N 1820 395 2220 395 {}
N 1820 410 1820 395 {}
N 1820 470 1860 470 {}
N 1820 560 1860 560 {}
N 1860 -510 1860 -400 {}
N 1860 -370 1860 -400 {}
N 1860 -340 1860 -300 {}
N 1860 -300 1860 -210 {}
N 1860 -300 2120 -300 {}
N 1860 -210 2220 -210 {}
N 1860 470 2220 470 {}
N 1860 560 1860 470 {}
N 1860 560 2120 560 {}
N 1860 600 1860 560 {}
N 1860 630 1860 660 {}
N 1860 770 1860 660 {}
N 2120 -580 1240 -580 {}
N 2120 -300 2120 -580 {}
N 2120 560 2120 840 {}
N 2120 840 1240 840 {}
N 2180 -180 2140 -180 {}
N 2180 -90 2140 -90 {}
N 2180 350 2140 350 {}
N 2180 440 2140 440 {}
N 2220 -210 2620 -210 {}
N 2220 -150 2220 -135 {}
N 2220 -135 2220 -120 {}
N 2220 -135 2620 -135 {}
N 2220 -90 2220 -60 {}
N 2220 -60 2220 -40 {}
N 2220 320 2220 300 {}
N 2220 350 2220 320 {}
N 2220 395 2220 380 {}
N 2220 395 2620 395 {}
N 2220 410 2220 395 {}
N 2220 470 2620 470 {}
N 2580 -180 2540 -180 {}
N 2580 -90 2540 -90 {}
N 2580 350 2540 350 {}
N 2580 440 2540 440 {}
N 2620 -210 2940 -210 {}
N 2620 -150 2620 -135 {}
N 2620 -135 2620 -120 {}
N 2620 -90 2620 -60 {}
N 2620 -60 2620 -40 {}
N 2620 320 2620 300 {}
N 2620 350 2620 320 {}
N 2620 395 2620 380 {}
N 2620 410 2620 395 {}
N 2620 470 2940 470 {}
N 2940 -210 2940 -40 {}
N 2940 0 2940 100 {}
N 2940 260 2940 160 {}
N 2940 470 2940 300 {}
N 2970 0 3400 0 {}
N 2970 260 3400 260 {}
N 3400 0 3460 0 {}
N 3460 0 3520 0 {}
N 3400 60 3400 80 {}
N 3400 200 3400 180 {}
N 3400 260 3460 260 {}
N 3460 260 3520 260 {}
N -380 30 -120 30 {}
N -120 50 -120 30 {}
N -120 80 -120 50 {}
N -120 110 -120 130 {}
N -120 130 -120 150 {}
N -120 180 -120 210 {}
N -120 210 -120 230 {}
N -380 230 -120 230 {}
N -160 80 -160 130 {}
N -160 130 -160 180 {}
N -200 130 -160 130 {}
N -120 130 -60 130 {}
N 3460 60 3460 80 {}
N 3460 200 3460 180 {}
