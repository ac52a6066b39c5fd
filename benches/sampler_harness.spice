* Sampler harness
* The samplers run from ideal phases, without dividers or decision capture. A phase only
* enables its path, so its timing moves no sampling instant, and the mismatch runs stay short.
.include spice/sampler_core.spice

* Supplies
* Bench drivers sit on their own supply.
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}

* Master clock through a real buffer
* Hold the clock low for its first 0.6 ns, so that every delay line starts from its hold state.
.param first_edge=0.6n
.param period=1.25n
vclk clksrc 0 pulse(0 {vdd} {first_edge} 25p 25p 600p {period})
xclkbuf clksrc clk vddb 0 clock_buffer

* Idle reset drivers
* They keep the device order of benches/stimulus.spice, so that every sampler draws the same
* mismatch for a given sample as it does under that stimulus.
vrst rstsrc 0 0
xrstbuf rstsrc rst_n vddb 0 clock_buffer
vrsthigh rsthighsrc 0 0
xrsthighbuf rsthighsrc rst vddb 0 clock_buffer

* Input tone, 50 ohm a side
* The tone crosses zero at each coincident instant, rising at edges 1 and 4 and falling at 7
* and 10, so a channel's offset against the reference cancels between its two pairs. Between
* samples its phase steps, 0.8 to 1.0 ns after a master edge, when every sampler holds and
* none is read. A held value keeps about 0.16% of the sample before it, so the steps also put
* the sample before each pair at the same level in both pairs of a channel, and that memory
* cancels with the offset. The samples between pairs set the channel's gain.
* The instant, after the master clock source's edge, is 374 ps at tt, 564 ps at slow and
* 293 ps at fast. It follows the supply here, so a crossed corner needs it set by hand.
.param instant={(374 - 1129 * (vdd - 1.2) + 3785 * (vdd - 1.2) * (vdd - 1.2)) * 1p}
.param zero_time={first_edge + period + instant}
.param step_start=0.8n
.param step_end=1.0n
.param half_turn=3.1415927
.param quarter_turn=1.5707963
.param sixth_turn=1.0471976
vshift shift 0 pwl(0 0
+ {first_edge + 2 * period + step_start} 0 {first_edge + 2 * period + step_end} {quarter_turn}
+ {first_edge + 4 * period + step_start} {quarter_turn} {first_edge + 4 * period + step_end} {sixth_turn}
+ {first_edge + 5 * period + step_start} {sixth_turn} {first_edge + 5 * period + step_end} 0
+ {first_edge + 7 * period + step_start} 0 {first_edge + 7 * period + step_end} {half_turn}
+ {first_edge + 8 * period + step_start} {half_turn} {first_edge + 8 * period + step_end} {quarter_turn}
+ {first_edge + 10 * period + step_start} {quarter_turn} {first_edge + 10 * period + step_end} {sixth_turn})
bsp srcp 0 v = 0.6 + 0.15 * sin(2 * pi * tone_hz * (time - zero_time) + v(shift))
bsn srcn 0 v = 0.6 - 0.15 * sin(2 * pi * tone_hz * (time - zero_time) + v(shift))
rsp srcp inp 50
rsn srcn inn 50

* Code levels
vhi hi 0 {vdd}
vlo lo 0 0

* Sub-ADC loads
.include benches/channel_loads.spice

* Phases
* Channel 0 and the reference hold together at edges 1 and 7, and channel 1 and the reference
* at 4 and 10.
.include benches/ideal_phases.spice

* Samplers at delay code 32
* Every held value is read before its comparator's strobe rises, so the comparators of the
* channels and the reference only load their hold nodes and strobes, and their load replicas
* stand in for them.
.subckt sampler_bench inp inn clk ph0 ph1 phr phd1 phd2 hold0p hold0n hold1p hold1n clk0 clk1 hi lo vdd vss
xcore inp inn clk ph0 ph1 phr phd1 phd2
+ hi lo lo lo lo lo  hi lo lo lo lo lo
+ hold0p hold0n hold1p hold1n holdrp holdrn strobe0 strobe1 strober clk0 clk1 vdd vss sampler_core
xcmp0 hold0p hold0n strobe0 vdd vss comparator_load
xcmp1 hold1p hold1n strobe1 vdd vss comparator_load
xcmpr holdrp holdrn strober vdd vss comparator_load
.ends sampler_bench

xdut inp inn clk ph0 ph1 phr phd1 phd2 hold0p hold0n hold1p hold1n clk0 clk1 hi lo vdd 0 sampler_bench
.save v(clk) v(srcp) v(srcn) v(hold0p) v(hold0n) v(hold1p) v(hold1n) v(xdut.holdrp) v(xdut.holdrn)
+ v(xdut.xcore.track0) v(xdut.xcore.track1) v(xdut.xcore.trackr) v(xdut.xcore.xclock.spine)
+ v(xdut.xcore.xclock.clk0) v(xdut.xcore.xclock.clk1) v(xdut.xcore.xclock.clkr)
+ v(xdut.xcore.xtah0.gate_p) v(xdut.xcore.xtah1.gate_p) v(xdut.xcore.xtahr.gate_p)

* Start state
* Every hold node starts at the common mode and every bootstrap capacitor charged, as after a
* hold of zero, so that the pair at edge 1 already finds its samplers as in steady state.
.ic v(hold0p)=0.6 v(hold0n)=0.6 v(hold1p)=0.6 v(hold1n)=0.6
+ v(xdut.holdrp)=0.6 v(xdut.holdrn)=0.6 v(xdut.xcore.holdd1p)=0.6 v(xdut.xcore.holdd1n)=0.6
+ v(xdut.xcore.holdd2p)=0.6 v(xdut.xcore.holdd2n)=0.6
+ v(xdut.xcore.xtah0.top_p)={vdd} v(xdut.xcore.xtah0.top_n)={vdd} v(xdut.xcore.xtah1.top_p)={vdd} v(xdut.xcore.xtah1.top_n)={vdd}
+ v(xdut.xcore.xtahr.top_p)={vdd} v(xdut.xcore.xtahr.top_n)={vdd} v(xdut.xcore.xtahd1.top_p)={vdd} v(xdut.xcore.xtahd1.top_n)={vdd}
+ v(xdut.xcore.xtahd2.top_p)={vdd} v(xdut.xcore.xtahd2.top_n)={vdd}
