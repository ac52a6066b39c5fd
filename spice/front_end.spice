* Himtrim front end

.include spice/sampler_core.spice
.include spice/phase_gen.spice

.subckt front_end inp inn clk rst_n
+ dcode0[5] dcode0[4] dcode0[3] dcode0[2] dcode0[1] dcode0[0]
+ dcode1[5] dcode1[4] dcode1[3] dcode1[2] dcode1[1] dcode1[0]
+ trim0[6] trim0[5] trim0[4] trim0[3] trim0[2] trim0[1] trim0[0]
+ trim1[6] trim1[5] trim1[4] trim1[3] trim1[2] trim1[1] trim1[0]
+ trimr[6] trimr[5] trimr[4] trimr[3] trimr[2] trimr[1] trimr[0]
+ hold0p hold0n hold1p hold1n clk0 clk1
+ word[7] word[6] word[5] word[4] word[3] word[2] word[1] word[0] clk_frame vdd vddl vss

* Phases and decision capture
xphase clk rst_n dec0 dec1 decr ph0 ph1 phr phd1 phd2
+ word[7] word[6] word[5] word[4] word[3] word[2] word[1] word[0] clk_frame vdd vddl vss phase_gen

* Samplers and their clock path
xcore inp inn clk ph0 ph1 phr phd1 phd2
+ dcode0[5] dcode0[4] dcode0[3] dcode0[2] dcode0[1] dcode0[0]
+ dcode1[5] dcode1[4] dcode1[3] dcode1[2] dcode1[1] dcode1[0]
+ hold0p hold0n hold1p hold1n holdrp holdrn strobe0 strobe1 strober clk0 clk1 vdd vss sampler_core

* Comparators of the two channels and the reference
xcmp0 hold0p hold0n strobe0 trim0[6] trim0[5] trim0[4] trim0[3] trim0[2] trim0[1] trim0[0] dec0 dec0b vdd vss comparator
xcmp1 hold1p hold1n strobe1 trim1[6] trim1[5] trim1[4] trim1[3] trim1[2] trim1[1] trim1[0] dec1 dec1b vdd vss comparator
xcmpr holdrp holdrn strober trimr[6] trimr[5] trimr[4] trimr[3] trimr[2] trimr[1] trimr[0] decr decrb vdd vss comparator

* Wire estimates, decisions to the capture flops, 100 um each
cwdec0 dec0 vss 10f
cwdec1 dec1 vss 10f
cwdecr decr vss 10f

.ends front_end
