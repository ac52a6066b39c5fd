Himtrim whole front end, 390.625 MHz tone, fixed codes
.param tone_hz=390.625e6
.csparam stop_time=111n
.include benches/front_end_harness.spice
.include benches/record.spice
.end
