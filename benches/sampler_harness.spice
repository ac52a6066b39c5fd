* Sampler harness
* The samplers run from ideal phases, without dividers or decision capture. A phase only
* enables its path, so its timing moves no sampling instant, and the mismatch runs stay short.
.include spice/sampler_core.spice
.include benches/stimulus.spice
.include benches/channel_loads.spice

* Phases
* A phase high at master edge m lets its sampler hold at edge m + 1. Each phase changes
* 100 ps after a master falling edge, as the dividers' do.
.param phase_lead={0.625n - 0.1n}
vph0 ph0src 0 pulse(0 {vdd} {1.25n - phase_lead} 25p 25p {1.25n - 25p} 2.5n)
vph1 ph1src 0 pulse(0 {vdd} {2.5n - phase_lead} 25p 25p {1.25n - 25p} 2.5n)
vphr phrsrc 0 pulse(0 {vdd} {2.5n - phase_lead} 25p 25p {1.25n - 25p} 3.75n)
vphd1 phd1src 0 pulse(0 {vdd} {3.75n - phase_lead} 25p 25p {1.25n - 25p} 3.75n)
vphd2 phd2src 0 pulse(0 {vdd} {1.25n - phase_lead} 25p 25p {1.25n - 25p} 3.75n)
xph0buf ph0src ph0 vddb 0 clock_buffer
xph1buf ph1src ph1 vddb 0 clock_buffer
xphrbuf phrsrc phr vddb 0 clock_buffer
xphd1buf phd1src phd1 vddb 0 clock_buffer
xphd2buf phd2src phd2 vddb 0 clock_buffer

* Samplers at delay code 32 and trim code 64
.subckt sampler_bench inp inn clk ph0 ph1 phr phd1 phd2 hold0p hold0n hold1p hold1n clk0 clk1 hi lo vdd vss
xcore inp inn clk ph0 ph1 phr phd1 phd2
+ hi lo lo lo lo lo  hi lo lo lo lo lo
+ hi lo lo lo lo lo lo  hi lo lo lo lo lo lo  hi lo lo lo lo lo lo
+ hold0p hold0n hold1p hold1n clk0 clk1 dec0 dec1 decr vdd vss sampler_core
.ends sampler_bench

xdut inp inn clk ph0 ph1 phr phd1 phd2 hold0p hold0n hold1p hold1n clk0 clk1 hi lo vdd 0 sampler_bench
.save v(clk) v(hold0p) v(hold0n) v(hold1p) v(hold1n) v(xdut.xcore.holdrp) v(xdut.xcore.holdrn)
+ v(xdut.xcore.track0) v(xdut.xcore.track1) v(xdut.xcore.trackr) v(xdut.xcore.xclock.spine)
+ v(xdut.xcore.xclock.clk0) v(xdut.xcore.xclock.clk1) v(xdut.xcore.xclock.clkr)
+ v(xdut.xcore.xtah0.gate_p) v(xdut.xcore.xtah1.gate_p) v(xdut.xcore.xtahr.gate_p)
.csparam record_set=0
