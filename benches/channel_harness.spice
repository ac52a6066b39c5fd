* Single-channel harness
* Channel 0 alone with its own path, comparator and sub-ADC load, beside the one
* divide-by-three sampler that tracks with it before every instant (its comparator
* held in reset, as on a dummy).
.include benches/stimulus.spice

.subckt channel_bench inp inn clk rst hold0p hold0n hi lo vdd vss
xdiv2 clk rst ph0 ph1 vdd vss tspc_div2
cwph1 ph1 vss 15f

* Channel path
xflop0 ph0 clk q0 vdd vss retime_flop
xline0 q0 line0 hi lo lo lo lo lo vdd vss delay_line
xdriver0 line0 track0 strobe0 vdd vss switch_driver
xtah0 inp inn track0 hold0p hold0n vdd vss tah
xcmp0 hold0p hold0n strobe0 hi lo lo lo lo lo lo dec0 dec0b vdd vss comparator

* Companion sampler on the same phase
xflopc ph0 clk qc vdd vss retime_flop
xlinec qc linec hi lo lo lo lo lo vdd vss delay_line
xdriverc linec trackc strobec vdd vss switch_driver
xtahc inp inn trackc holdcp holdcn vdd vss tah
xcmpc holdcp holdcn vss hi lo lo lo lo lo lo decc deccb vdd vss comparator
xloadc holdcp holdcn vss adc_load
cstrobec strobec vss 20f

* Wire estimates, as in the front end
cwclk clk vss 25f
cwtrack0 track0 vss 10f
cwtrackc trackc vss 10f
cwstrobe0 strobe0 vss 5f
cwinp inp vss 20f
cwinn inn vss 20f
cwh0p hold0p vss 5f
cwh0n hold0n vss 5f
cwdec0 dec0 vss 10f
.ends channel_bench

xdut inp inn clk rst hold0p hold0n hi lo vdd 0 channel_bench
xadc0 hold0p hold0n 0 adc_load
.save v(clk) v(hold0p) v(hold0n) v(xdut.track0)
.csparam record_set=2
