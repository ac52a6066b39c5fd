* Himtrim sampler core

.subckt sampler_core inp inn clk ph0 ph1 phr phd1 phd2
+ dcode0[5] dcode0[4] dcode0[3] dcode0[2] dcode0[1] dcode0[0]
+ dcode1[5] dcode1[4] dcode1[3] dcode1[2] dcode1[1] dcode1[0]
+ hold0p hold0n hold1p hold1n holdrp holdrn strobe0 strobe1 strober clk0 clk1 vdd vss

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

* Dummy comparators
* A dummy's comparator only loads its hold node and strobe, so it is the comparator's input
* pair as held in reset and its clock-pin devices.
xcmpd1 holdd1p holdd1n strobed1 vdd vss comparator_load
xcmpd2 holdd2p holdd2n strobed2 vdd vss comparator_load

* Sub-ADC input replicas
* The channels' own sub-ADCs load hold0p to hold1n from outside.
xloadr holdrp holdrn vss adc_load
xloadd1 holdd1p holdd1n vss adc_load
xloadd2 holdd2p holdd2n vss adc_load

* Hold clocks to the sub-ADCs
xclk0 strobe0 clk0 vdd vss clock_buffer
xclk1 strobe1 clk1 vdd vss clock_buffer

* Sub-ADC clock buffer replicas
* Every strobe drives a comparator clock pin and a sub-ADC clock buffer, so every driver
* sees the same load.
xclkr strober clkr_replica vdd vss clock_buffer
xclkd1 strobed1 clkd1_replica vdd vss clock_buffer
xclkd2 strobed2 clkd2_replica vdd vss clock_buffer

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

.ends sampler_core
