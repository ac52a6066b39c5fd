Himtrim single-channel SFDR, 390.625 MHz tone
.param tone_hz=390.625e6
.csparam stop_time=330n
.include benches/channel_harness.spice
.include benches/record.spice
.end
