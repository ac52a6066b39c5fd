* Front-end harness
.include spice/front_end.spice
.include benches/stimulus.spice
.include benches/channel_loads.spice

* Logic supply for decision capture and the frame clock
vddl vddl 0 {vdd}

* Front end at delay code 32 and trim code 64
xdut inp inn clk rst_n
+ hi lo lo lo lo lo  hi lo lo lo lo lo
+ hi lo lo lo lo lo lo  hi lo lo lo lo lo lo  hi lo lo lo lo lo lo
+ hold0p hold0n hold1p hold1n clk0 clk1
+ w7 w6 w5 w4 w3 w2 w1 w0 frame vdd vddl 0 front_end

* Calibration logic inputs
cw0 w0 0 3f
cw1 w1 0 3f
cw2 w2 0 3f
cw3 w3 0 3f
cw4 w4 0 3f
cw5 w5 0 3f
cw6 w6 0 3f
cw7 w7 0 3f
cframe frame 0 5f
.save v(frame) v(w0) v(w1) v(w2) v(w3) v(w4) v(w5) v(w6) v(w7)
.save v(clk) v(hold0p) v(hold0n) v(hold1p) v(hold1n) v(xdut.holdrp) v(xdut.holdrn)
+ v(xdut.xcore.track0) v(xdut.xcore.track1) v(xdut.xcore.trackr)
.csparam record_set=1
