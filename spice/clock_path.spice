* Clock path

.subckt clock_path clk ph0 ph1 phr phd1 phd2
+ dcode0[5] dcode0[4] dcode0[3] dcode0[2] dcode0[1] dcode0[0]
+ dcode1[5] dcode1[4] dcode1[3] dcode1[2] dcode1[1] dcode1[0]
+ track0 track1 trackr trackd1 trackd2 strobe0 strobe1 strober strobed1 strobed2 vdd vss

* Reference path, on the axis
xflopr phr clk qr vdd vss retime_flop
xliner qr liner vdd vss vss vss vss vss vdd vss delay_line
xdriver liner trackr strober vdd vss switch_driver

* Channel 0 path
xflop0 ph0 clk q0 vdd vss retime_flop
xline0 q0 line0 dcode0[5] dcode0[4] dcode0[3] dcode0[2] dcode0[1] dcode0[0] vdd vss delay_line
xdriver0 line0 track0 strobe0 vdd vss switch_driver

* Channel 1 path, mirror image of channel 0
xflop1 ph1 clk q1 vdd vss retime_flop
xline1 q1 line1 dcode1[5] dcode1[4] dcode1[3] dcode1[2] dcode1[1] dcode1[0] vdd vss delay_line
xdriver1 line1 track1 strobe1 vdd vss switch_driver

* Dummy paths, outside the channels
* An extra delay after each dummy flop holds the dummy's hold edge later than the whole code
* range plus three sigma, so a dummy never opens before the channel it loads.
xflopd1 phd1 clk qd1 vdd vss retime_flop
xextrad1 qd1 qd1d vdd vss dummy_delay
xlined1 qd1d lined1 vdd vss vss vss vss vss vdd vss delay_line
xdriverd1 lined1 trackd1 strobed1 vdd vss switch_driver

xflopd2 phd2 clk qd2 vdd vss retime_flop
xextrad2 qd2 qd2d vdd vss dummy_delay
xlined2 qd2d lined2 vdd vss vss vss vss vss vdd vss delay_line
xdriverd2 lined2 trackd2 strobed2 vdd vss switch_driver

* Wire estimates
* Master clock: one spine along the row with five equal taps.
cwclk clk vss 25f
* Tracks: equal lengths from each driver to its tah clock pin.
cwtrack0 track0 vss 10f
cwtrack1 track1 vss 10f
cwtrackr trackr vss 10f
cwtrackd1 trackd1 vss 10f
cwtrackd2 trackd2 vss 10f
* Strobes: equal lengths from each driver to its comparator.
cwstrobe0 strobe0 vss 5f
cwstrobe1 strobe1 vss 5f
cwstrober strober vss 5f
cwstrobed1 strobed1 vss 5f
cwstrobed2 strobed2 vss 5f

.ends clock_path
