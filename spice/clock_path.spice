* Clock path

.subckt clock_path clk ph0 ph1 phr phd1 phd2
+ dcode0[5] dcode0[4] dcode0[3] dcode0[2] dcode0[1] dcode0[0]
+ dcode1[5] dcode1[4] dcode1[3] dcode1[2] dcode1[1] dcode1[0]
+ track0 track1 trackr trackd1 trackd2 strobe0 strobe1 strober strobed1 strobed2 vdd vss

* Spine buffer
xspine clk spine vdd vss spine_buffer

* Reference path, on the axis
xliner spine clkr vdd vss vss vss vss vss vdd vss delay_line
xflopr phr clkr enr vdd vss retime_flop
xarmr enr clkbr armedr vdd vss retime_flop
xheldr enr clkr heldr vdd vss retime_flop
xdriverr clkr enr armedr heldr trackr strober clkbr spine vdd vss switch_driver

* Channel 0 path
xline0 spine clk0 dcode0[5] dcode0[4] dcode0[3] dcode0[2] dcode0[1] dcode0[0] vdd vss delay_line
xflop0 ph0 clk0 en0 vdd vss retime_flop
xarm0 en0 clkb0 armed0 vdd vss retime_flop
xheld0 en0 clk0 held0 vdd vss retime_flop
xdriver0 clk0 en0 armed0 held0 track0 strobe0 clkb0 spine vdd vss switch_driver

* Channel 1 path, mirror image of channel 0
xline1 spine clk1 dcode1[5] dcode1[4] dcode1[3] dcode1[2] dcode1[1] dcode1[0] vdd vss delay_line
xflop1 ph1 clk1 en1 vdd vss retime_flop
xarm1 en1 clkb1 armed1 vdd vss retime_flop
xheld1 en1 clk1 held1 vdd vss retime_flop
xdriver1 clk1 en1 armed1 held1 track1 strobe1 clkb1 spine vdd vss switch_driver

* Dummy paths, outside the channels, replicas of the reference path
xlined1 spine clkd1 vdd vss vss vss vss vss vdd vss delay_line
xflopd1 phd1 clkd1 end1 vdd vss retime_flop
xarmd1 end1 clkbd1 armedd1 vdd vss retime_flop
xheldd1 end1 clkd1 heldd1 vdd vss retime_flop
xdriverd1 clkd1 end1 armedd1 heldd1 trackd1 strobed1 clkbd1 spine vdd vss switch_driver

xlined2 spine clkd2 vdd vss vss vss vss vss vdd vss delay_line
xflopd2 phd2 clkd2 end2 vdd vss retime_flop
xarmd2 end2 clkbd2 armedd2 vdd vss retime_flop
xheldd2 end2 clkd2 heldd2 vdd vss retime_flop
xdriverd2 clkd2 end2 armedd2 heldd2 trackd2 strobed2 clkbd2 spine vdd vss switch_driver

.ends clock_path
