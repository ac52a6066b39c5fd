Himtrim channel-to-reference skew at mid-code
.param tone_hz=180e6
.csparam stop_time=29n
.include benches/sampler_harness.spice
.include benches/record.spice
.end
