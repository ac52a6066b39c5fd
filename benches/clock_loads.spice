* Clock path bench sources and loads

* Two-inverter buffer for bench sources
.subckt source_buffer in out vdd vss
xmp1 mid in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xmn1 mid in vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xmp2 out mid vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
xmn2 out mid vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
.ends source_buffer

* Track pin load, the tah's clk pin
* Each load keeps the devices gated by the pin in the cell that it replicates, at the same sizes,
* and the gates that their outputs drive, so that the Miller charge matches the cell's.
* The lift and bootstrap-control NMOS sources sit on cm, the input common mode, where the
* tah's bottom plates sit while it tracks.
.subckt tah_clock_load clk cm vdd vss

* Replicate XMCKP1-4 and XMCKN1-4, the clkb inverters
xckp1 clkb clk vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 m=1
xckn1 clkb clk vss vss sg13_lv_nmos w=1.5u l=0.13u ng=2 m=1
xckp2 clkb clk vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 m=1
xckn2 clkb clk vss vss sg13_lv_nmos w=1.5u l=0.13u ng=2 m=1
xckp3 clkb clk vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 m=1
xckn3 clkb clk vss vss sg13_lv_nmos w=1.5u l=0.13u ng=2 m=1
xckp4 clkb clk vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 m=1
xckn4 clkb clk vss vss sg13_lv_nmos w=1.5u l=0.13u ng=2 m=1

* Load clkb with the gate pull-downs XMGDP1-4 and XMGDN1-4 and the inverter XMDAP, XMDAN
xgdp1 pull_p clkb vss vss sg13_lv_nmos w=3u l=0.13u ng=2 m=1
xgdp2 pull_p clkb vss vss sg13_lv_nmos w=3u l=0.13u ng=2 m=1
xgdp3 pull_p clkb vss vss sg13_lv_nmos w=3u l=0.13u ng=2 m=1
xgdp4 pull_p clkb vss vss sg13_lv_nmos w=3u l=0.13u ng=2 m=1
xgdn1 pull_n clkb vss vss sg13_lv_nmos w=3u l=0.13u ng=2 m=1
xgdn2 pull_n clkb vss vss sg13_lv_nmos w=3u l=0.13u ng=2 m=1
xgdn3 pull_n clkb vss vss sg13_lv_nmos w=3u l=0.13u ng=2 m=1
xgdn4 pull_n clkb vss vss sg13_lv_nmos w=3u l=0.13u ng=2 m=1
xdap clkd clkb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xdan clkd clkb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1

* Replicate the bootstrap control XMZUP, XMZCP, XMZUN, XMZCN
xzup ctl_p clk vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 m=1
xzcp ctl_p clk cm vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xzun ctl_n clk vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 m=1
xzcn ctl_n clk cm vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1

* Load ctl with the bootstrap PMOS gates XMPGP and XMPGN
xpgp vdd ctl_p vdd vdd sg13_lv_pmos w=12u l=0.13u ng=6 m=1
xpgn vdd ctl_n vdd vdd sg13_lv_pmos w=12u l=0.13u ng=6 m=1

* Replicate the lift switches XMLCP and XMLCN
xlcp cm clk cm vss sg13_lv_nmos w=4u l=0.13u ng=2 m=1
xlcn cm clk cm vss sg13_lv_nmos w=4u l=0.13u ng=2 m=1
.ends tah_clock_load

* Strobe pin load, a comparator's clk pin and a sub-ADC clock buffer's input
* The comparator's reset PMOS hold int and latch at the supply, as they do in reset. Their
* input pair and latch are left out, so those nodes keep their charge while the strobe is high.
.subckt strobe_load clk vdd vss

* Replicate the comparator's XMTAIL, XMPRE, XMRIP, XMRIN, XMRLP, XMRLN and XMEQ
xtail tail clk vss vss sg13_lv_nmos w=12u l=0.13u ng=6 m=1
xpre tail clk vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
xrip int_p clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xrin int_n clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xrlp latch_p clk vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1
xrln latch_n clk vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1
xeq int_p clk int_n vdd sg13_lv_pmos w=3u l=0.13u ng=1 m=1

* Replicate the clk inputs of the comparator's unit-stop delay, XMDN1 and XMDP1 loaded by
* XMDN2 and XMDP2, and XMSN1 and XMSP1 of its NAND
xdn1 delay1 clk vss vss sg13_lv_nmos w=0.3u l=0.14u ng=1 m=1
xdp1 delay1 clk vdd vdd sg13_lv_pmos w=0.6u l=0.14u ng=1 m=1
xdn2 delay2 delay1 vss vss sg13_lv_nmos w=0.3u l=0.14u ng=1 m=1
xdp2 delay2 delay1 vdd vdd sg13_lv_pmos w=0.6u l=0.14u ng=1 m=1
xsn1 stop_b clk vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
xsp1 stop_b clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1

* Replicate the clock_buffer's first stage XM1, XM2, loaded by its second stage XM3, XM4
xbp1 mid clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 m=1
xbn1 mid clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xbp2 out mid vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 m=1
xbn2 out mid vss vss sg13_lv_nmos w=4u l=0.13u ng=2 m=1
.ends strobe_load
