Himtrim channel-to-reference skew at mid-code
* Each channel steps a sixth of the tone's cycle from sample to sample, and the reference a quarter.
.param tone_hz=466.6666667e6
.csparam stop_time=23.5n
.include benches/sampler_harness.spice
.include benches/record.spice
.end
