Himtrim channel-to-reference skew at mid-code
* Each channel meets the reference at two coincident instants, one on a rising and one on a
* falling zero crossing of the tone, and the record ends once the last pair has been read.
.param tone_hz=466.6666667e6
.csparam stop_time=14.1n
.include benches/sampler_harness.spice

* Tolerances for held values
* Keep reltol=1e-4 for the held values, and let trtol=25 take longer steps. The steps move the
* edges of every path alike, so a held value may be 1.5 mV off, but a channel's difference from
* the reference stays within 0.11 mV and its skew within 0.05 ps of a run at reltol=2e-5.
.options method=gear reltol=1e-4 trtol=25 klu

.control
* Start from the harness state with uic, because the dynamic logic has no operating point
tran 5p $&stop_time 0 50p uic
linearize
set wr_singlescale
set wr_vecnames
option numdgt=7

* Write the held values, the tone and the clock-path stages
let master = v(clk)
let source = v(srcp) - v(srcn)
let hold0 = v(hold0p) - v(hold0n)
let hold1 = v(hold1p) - v(hold1n)
let holdr = v(xdut.holdrp) - v(xdut.holdrn)
let track0 = v(xdut.xcore.track0)
let track1 = v(xdut.xcore.track1)
let trackr = v(xdut.xcore.trackr)
let spine = v(xdut.xcore.xclock.spine)
let clk0 = v(xdut.xcore.xclock.clk0)
let clk1 = v(xdut.xcore.xclock.clk1)
let clkr = v(xdut.xcore.xclock.clkr)
let gate0 = v(xdut.xcore.xtah0.gate_p)
let gate1 = v(xdut.xcore.xtah1.gate_p)
let gater = v(xdut.xcore.xtahr.gate_p)
wrdata wave.txt master source hold0 hold1 holdr track0 track1 trackr spine clk0 clk1 clkr gate0 gate1 gater

* Report the time points, iterations and CPU time for the CI budget
rusage tranpoints traniter
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
