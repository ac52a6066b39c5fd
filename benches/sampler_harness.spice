* Sampler harness
* The samplers run from the dividers alone, without decision capture, which does not
* move a sampling instant and would double the run time of the mismatch runs.
.include spice/sampler_core.spice
.include benches/stimulus.spice
.include benches/channel_loads.spice

.subckt sampler_bench inp inn clk rst hold0p hold0n hold1p hold1n clk0 clk1 hi lo vdd vss
xdiv2 clk rst ph0 ph1 vdd vss tspc_div2
xdiv3 clk rst phr phd1 phd2 vdd vss tspc_div3
xcore inp inn clk ph0 ph1 phr phd1 phd2
+ hi lo lo lo lo lo  hi lo lo lo lo lo
+ hi lo lo lo lo lo lo  hi lo lo lo lo lo lo  hi lo lo lo lo lo lo
+ hold0p hold0n hold1p hold1n clk0 clk1 dec0 dec1 decr vdd vss sampler_core
.ends sampler_bench

xdut inp inn clk rst hold0p hold0n hold1p hold1n clk0 clk1 hi lo vdd 0 sampler_bench
.save v(clk) v(hold0p) v(hold0n) v(hold1p) v(hold1n) v(xdut.xcore.holdrp) v(xdut.xcore.holdrn)
+ v(xdut.xcore.track0) v(xdut.xcore.track1) v(xdut.xcore.trackr)
.csparam record_set=0
