Himtrim supply power at fixed codes
.param tone_hz=390.625e6
.csparam stop_time=42.5n
.include benches/front_end_harness.spice
.save i(vdd)

.control
* Start from zero with uic, because the dynamic logic has no operating point
tran 10p $&stop_time 0 50p uic
meas tran supply_current avg i(vdd) from=12.5n to=42.5n
let supply_mw = -supply_current * vsup * 1e3
echo "supply_mw = $&supply_mw"
.endc
.end
