Himtrim supply power at fixed codes
.param tone_hz=390.625e6
.csparam stop_time=42.5n
.include benches/front_end_harness.spice
.save i(vdd) i(vddl)

.control
* Start from zero with uic, because the dynamic logic has no operating point
tran 10p $&stop_time 0 50p uic

* Average four frames after start-up
meas tran supply_current avg i(vdd) from=12.5n to=42.5n
meas tran logic_current avg i(vddl) from=12.5n to=42.5n
let supply_mw = -supply_current * vsup * 1e3
let logic_mw = -logic_current * vsup * 1e3
echo "supply_mw = $&supply_mw"
echo "logic_mw = $&logic_mw"

* Report the time points, iterations and CPU time for the CI budget
rusage tranpoints traniter
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
