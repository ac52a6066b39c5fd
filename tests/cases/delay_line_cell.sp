Himtrim delay line cell against code
.csparam vsup={vdd}
.param period=1.25n
.param first=0.2n
.param warm=2
.param change=0.3n
.param grid=1p
.csparam period={period}
.csparam first={first}
.csparam warm={warm}
.csparam grid={grid}

* Step on a fixed grid with the trapezoidal rule, the truncation-error control off (trtol=1000).
* A fixed grid, restarted at every source edge, gives every code the same steps.
.options method=trap reltol=1e-4 trtol=1000

* Source buffer ending in 8u/4u
.subckt source_buffer in out vdd vss
xmp1 mid in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xmn1 mid in vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xmp2 out mid vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1 m=1
xmn2 out mid vss vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1
.ends source_buffer

* Edge gate and two flop clocks
.subckt line_load in vdd vss
cin in vss 20f
xmp1 gate in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xmn1 gate in vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xmp2 flop in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xmn2 flop in vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends line_load

* Supplies, the line on its own
vdd vdd 0 {vdd}
vline vline 0 {vdd}

* Master clock, rising edges n = 0, 1, 2 from first
vclk clksrc 0 pulse(0 {vdd} {first} 25p 25p {period/2-25p} {period})
xbuf clksrc in vdd 0 source_buffer

* Codes, counting up after each sampling edge from warm edges on
* Each code changes change after a sampling edge and is measured on the next one.
.param start={first+(warm-1)*period+change}
vc5 code5 0 pulse(0 {vdd} {start+32*period-25p} 50p 50p {32*period-50p} {64*period})
vc4 code4 0 pulse(0 {vdd} {start+16*period-25p} 50p 50p {16*period-50p} {32*period})
vc3 code3 0 pulse(0 {vdd} {start+8*period-25p} 50p 50p {8*period-50p} {16*period})
vc2 code2 0 pulse(0 {vdd} {start+4*period-25p} 50p 50p {4*period-50p} {8*period})
vc1 code1 0 pulse(0 {vdd} {start+2*period-25p} 50p 50p {2*period-50p} {4*period})
vc0 code0 0 pulse(0 {vdd} {start+period-25p} 50p 50p {period-50p} {2*period})

xline in out code5 code4 code3 code2 code1 code0 vline 0 delay_line
xload out vdd 0 line_load

.save v(in) v(out) v(xline.n1) i(vline)

.control
let half = vsup / 2
let stop = first + (warm + 64) * period
tran $&grid $&stop

let delay = vector(64)
let loaded = vector(64)
echo "code,delay_ps,loaded_ps" > delay.csv

* Measure each code on rising edge warm + code, one period after its change
* A measure's result keeps only seven digits of its time, so each delay is one trig-targ
* difference. A failed measure keeps the zero set here, which the check below catches.
let code = 0
while code < 64
  let rise = warm + code + 1
  let edge = 0
  let total = 0
  let load = 0
  meas tran edge when v(in)=$&half rise=$&rise
  let begin = edge - 0.1n
  meas tran total trig v(in) val=$&half rise=1 td=$&begin targ v(out) val=$&half rise=1 td=$&edge
  meas tran load trig v(in) val=$&half rise=1 td=$&begin targ v(xline.n1) val=$&half fall=1 td=$&edge
  if (edge <= 0) | (total <= 0) | (load <= 0) | (total > period/2)
    echo "error: a measure failed at code $&code"
    quit 1
  end
  let total_ps = total * 1e12
  let load_ps = load * 1e12
  let delay[code] = total_ps
  let loaded[code] = load_ps
  echo "$&code,$&total_ps,$&load_ps" >> delay.csv
  let code = code + 1
end

* Spans, steps and the mid-code figures
let span_below_ps = delay[32] - delay[0]
let span_above_ps = delay[63] - delay[32]
let steps = delay[1,63] - delay[0,62]
let step_max_ps = vecmax(steps)
let step_min_ps = vecmin(steps)
let delay_mid_ps = delay[32]
let loaded_mid_ps = loaded[32]
let restore_mid_ps = delay[32] - loaded[32]
echo "span_below_ps = $&span_below_ps"
echo "span_above_ps = $&span_above_ps"
echo "step_max_ps = $&step_max_ps"
echo "step_min_ps = $&step_min_ps"
echo "delay_mid_ps = $&delay_mid_ps"
echo "loaded_mid_ps = $&loaded_mid_ps"
echo "restore_mid_ps = $&restore_mid_ps"

* Line supply as an equivalent switched capacitance, averaged over the sweep
let from = first + warm * period
meas tran supply avg i(vline) from=$&from to=$&stop
let line_switched_ff = -supply / (vsup / period) * 1e15
echo "line_switched_ff = $&line_switched_ff"
.endc
.end
