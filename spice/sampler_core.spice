* Himtrim sampler core

.subckt sampler_core inp inn clk ph0 ph1 phr phd1 phd2
+ dcode0[5] dcode0[4] dcode0[3] dcode0[2] dcode0[1] dcode0[0]
+ dcode1[5] dcode1[4] dcode1[3] dcode1[2] dcode1[1] dcode1[0]
+ trim0[6] trim0[5] trim0[4] trim0[3] trim0[2] trim0[1] trim0[0]
+ trim1[6] trim1[5] trim1[4] trim1[3] trim1[2] trim1[1] trim1[0]
+ trimr[6] trimr[5] trimr[4] trimr[3] trimr[2] trimr[1] trimr[0]
+ hold0p hold0n hold1p hold1n clk0 clk1 dec0 dec1 decr vdd vss

* Clock path
xclock clk ph0 ph1 phr phd1 phd2
+ dcode0[5] dcode0[4] dcode0[3] dcode0[2] dcode0[1] dcode0[0]
+ dcode1[5] dcode1[4] dcode1[3] dcode1[2] dcode1[1] dcode1[0]
+ track0 track1 trackr trackd1 trackd2 strobe0 strobe1 strober strobed1 strobed2 vdd vss clock_path

* Samplers
xtah0 inp inn track0 hold0p hold0n vdd vss tah
xtah1 inp inn track1 hold1p hold1n vdd vss tah
xtahr inp inn trackr holdrp holdrn vdd vss tah
xtahd1 inp inn trackd1 holdd1p holdd1n vdd vss tah
xtahd2 inp inn trackd2 holdd2p holdd2n vdd vss tah

* Comparators
xcmp0 hold0p hold0n strobe0 trim0[6] trim0[5] trim0[4] trim0[3] trim0[2] trim0[1] trim0[0] dec0 dec0b vdd vss comparator
xcmp1 hold1p hold1n strobe1 trim1[6] trim1[5] trim1[4] trim1[3] trim1[2] trim1[1] trim1[0] dec1 dec1b vdd vss comparator
xcmpr holdrp holdrn strober trimr[6] trimr[5] trimr[4] trimr[3] trimr[2] trimr[1] trimr[0] decr decrb vdd vss comparator

* Dummy comparators held in reset, trim at mid-code 64
xcmpd1 holdd1p holdd1n vss vdd vss vss vss vss vss vss decd1 decd1b vdd vss comparator
xcmpd2 holdd2p holdd2n vss vdd vss vss vss vss vss vss decd2 decd2b vdd vss comparator

* Sub-ADC input replicas
* The channels' own sub-ADCs load hold0p to hold1n from outside.
xloadr holdrp holdrn vss adc_load
xloadd1 holdd1p holdd1n vss adc_load
xloadd2 holdd2p holdd2n vss adc_load

* Hold clocks to the sub-ADCs
xclk0 strobe0 clk0 vdd vss clock_buffer
xclk1 strobe1 clk1 vdd vss clock_buffer

* Loads on the dummy strobes
* These are estimates of a comparator clock pin, so the dummy drivers match the active ones.
cstrobed1 strobed1 vss 20f
cstrobed2 strobed2 vss 20f

* Wire estimates
* Input pair: 1 fF/10 um of metal over 200 um to five samplers.
cwinp inp vss 20f
cwinn inn vss 20f
* Hold nodes: 50 um from each tah to its comparator and sub-ADC tap.
cwh0p hold0p vss 5f
cwh0n hold0n vss 5f
cwh1p hold1p vss 5f
cwh1n hold1n vss 5f
cwhrp holdrp vss 5f
cwhrn holdrn vss 5f
cwhd1p holdd1p vss 5f
cwhd1n holdd1n vss 5f
cwhd2p holdd2p vss 5f
cwhd2n holdd2n vss 5f
* Decisions: 100 um each to the capture flops.
cwdec0 dec0 vss 10f
cwdec1 dec1 vss 10f
cwdecr decr vss 10f

.ends sampler_core
