* Held-value record for the sampled benches
* record_set 0: samplers without capture, 1: whole front end, 2: channel 0 alone

* Tighten the tolerance for held values
* reltol=1e-3 leaves up to 2.5 mV of numerical error on a held value. At 1e-4 the trapezoidal
* rule moves every sampler's instant alike against a run at 1e-5, which the fits take out, and
* each held value by at most 0.18 mV besides, with fewer iterations than gear.
.options method=trap reltol=1e-4 klu

.control
* Start from zero with uic, because the dynamic logic has no operating point
tran 5p $&stop_time 0 50p uic
linearize
set wr_singlescale
set wr_vecnames
option numdgt=7

* Name the records
let master = v(clk)
let hold0 = v(hold0p) - v(hold0n)
if record_set = 2
  let track0 = v(xdut.track0)
  wrdata wave.txt master hold0 track0
else
  let hold1 = v(hold1p) - v(hold1n)
  let holdr = v(xdut.holdrp) - v(xdut.holdrn)
  let track0 = v(xdut.xcore.track0)
  let track1 = v(xdut.xcore.track1)
  let trackr = v(xdut.xcore.trackr)
end

* Write the held values, and the frame word where the bench has one
if record_set = 0
  let spine = v(xdut.xcore.xclock.spine)
  let clk0 = v(xdut.xcore.xclock.clk0)
  let clk1 = v(xdut.xcore.xclock.clk1)
  let clkr = v(xdut.xcore.xclock.clkr)
  let gate0 = v(xdut.xcore.xtah0.gate_p)
  let gate1 = v(xdut.xcore.xtah1.gate_p)
  let gater = v(xdut.xcore.xtahr.gate_p)
  wrdata wave.txt master hold0 hold1 holdr track0 track1 trackr spine clk0 clk1 clkr gate0 gate1 gater
end
if record_set = 1
  let frame = v(frame)
  let word0 = v(w0)
  let word1 = v(w1)
  let word2 = v(w2)
  let word3 = v(w3)
  let word4 = v(w4)
  let word5 = v(w5)
  let word6 = v(w6)
  let word7 = v(w7)
  wrdata wave.txt master hold0 hold1 holdr track0 track1 trackr frame word0 word1 word2 word3 word4 word5 word6 word7
end

* Report the time points, iterations and CPU time for the CI budget
rusage tranpoints traniter
shell sh $ROOT/benches/cpu_time.sh
.endc
