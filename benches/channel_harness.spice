* Single-channel harness
* Channel 0 alone with its own path, comparator and sub-ADC load, beside the one
* divide-by-three sampler that tracks with it before every instant, loaded as a dummy.
.include benches/stimulus.spice

* Phase
* High at odd master edges, so the channel holds on even edges, changing 100 ps after a
* master falling edge as the divider's does.
vph0 ph0src 0 pulse(0 {vdd} {1.25n - 0.525n} 25p 25p {1.25n - 25p} 2.5n)
xph0buf ph0src ph0 vddb 0 clock_buffer

.subckt channel_bench inp inn clk ph0 hold0p hold0n hi lo vdd vss
xspine clk spine vdd vss spine_buffer

* Channel path
xline0 spine clk0 hi lo lo lo lo lo vdd vss delay_line
xflop0 ph0 clk0 en0 vdd vss retime_flop
xarm0 en0 clkb0 armed0 vdd vss retime_flop
xheld0 en0 clk0 held0 vdd vss retime_flop
xdriver0 clk0 en0 armed0 held0 track0 strobe0 clkb0 spine vdd vss switch_driver
xtah0 inp inn track0 hold0p hold0n vdd vss tah
xcmp0 hold0p hold0n strobe0 hi lo lo lo lo lo lo dec0 dec0b vdd vss comparator
xclk0 strobe0 subclk0 vdd vss clock_buffer

* Companion sampler on the same phase
xlinec spine clkc hi lo lo lo lo lo vdd vss delay_line
xflopc ph0 clkc enc vdd vss retime_flop
xarmc enc clkbc armedc vdd vss retime_flop
xheldc enc clkc heldc vdd vss retime_flop
xdriverc clkc enc armedc heldc trackc strobec clkbc spine vdd vss switch_driver
xtahc inp inn trackc holdcp holdcn vdd vss tah
xcmpc holdcp holdcn strobec vdd vss comparator_load
xloadc holdcp holdcn vss adc_load
xclkc strobec clkc_replica vdd vss clock_buffer

* Wire estimates, as in the front end
cwspine spine vss 25f
cwclk0 clk0 vss 3f
cwclkc clkc vss 3f
cwtrack0 track0 vss 10f
cwtrackc trackc vss 10f
cwstrobe0 strobe0 vss 5f
cwinp inp vss 20f
cwinn inn vss 20f
cwh0p hold0p vss 5f
cwh0n hold0n vss 5f
cwdec0 dec0 vss 10f
.ends channel_bench

xdut inp inn clk ph0 hold0p hold0n hi lo vdd 0 channel_bench
xadc0 hold0p hold0n 0 adc_load
.save v(clk) v(hold0p) v(hold0n) v(xdut.track0)
.csparam record_set=2
