Himtrim delay line against code, both channels
.csparam vsup={vdd}
.param period=1.25n
.param first=0.1n
.param lag=0.725n
.param warm=1
.param settle=1.4n
.param grid=15p
.csparam period={period}
.csparam first={first}
.csparam warm={warm}
.csparam grid={grid}

* Step on a fixed grid with the trapezoidal rule, the truncation-error control off (trtol=1000).
* Error-controlled steps moved each code's hold edge by up to 0.5 ps against its neighbours, while a
* fixed grid, restarted at every source edge, gives every code the same steps.
.options method=trap reltol=1e-4 trtol=1000 klu

* Add a shunt at every node, because the tah's bootstrap nodes float at the operating point and
* it fails at 0 C without one.
.options rshunt=1e12

* Two-inverter buffer for bench sources
.subckt source_buffer in out vdd vss
xmp1 mid in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xmn1 mid in vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xmp2 out mid vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
xmn2 out mid vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
.ends source_buffer

* Supplies
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}

* Master clock, rising edges n = 0, 1, 2 from first
vclk clksrc 0 pulse(0 {vdd} {first} 25p 25p {period/2-25p} {period})
xclkbuf clksrc clk vddb 0 source_buffer

* Channel phases, changing 100 ps after a master falling edge as the dividers' do
* Channel 0 holds on even edges from 2, channel 1 on odd edges from 3.
vph0 ph0src 0 pulse(0 {vdd} {first+lag} 25p 25p {period-25p} {2*period})
vph1 ph1src 0 pulse(0 {vdd} {first+period+lag} 25p 25p {period-25p} {2*period})
xph0buf ph0src ph0 vddb 0 source_buffer
xph1buf ph1src ph1 vddb 0 source_buffer

* Hold the reference and dummy paths disabled
* Their lines still toggle on the spine every period as in the product, and their drivers'
* edge gates still load the delayed clocks. Only their track pins stay low, which reaches the
* spine through two inverting stages and moved the channels' hold edges by 0.02 ps (scratch
* probe at tt).
vphr phr 0 0
vphd1 phd1 0 0
vphd2 phd2 0 0

* Delay codes, counting up at each hold edge of a channel
* Each channel holds at code 0 for warm hold edges first. A code changes settle before its
* channel's master edge, after the previous hold edge has left the line at every corner.
.param start0={first+(2+2*warm)*period-settle}
.param start1={start0+period}
.param step={2*period}
vc05 dcode05 hold05 pulse(0 {vdd} {start0+32*step-25p} 50p 50p {32*step-50p} {64*step})
vc04 dcode04 hold04 pulse(0 {vdd} {start0+16*step-25p} 50p 50p {16*step-50p} {32*step})
vc03 dcode03 hold03 pulse(0 {vdd} {start0+8*step-25p} 50p 50p {8*step-50p} {16*step})
vc02 dcode02 hold02 pulse(0 {vdd} {start0+4*step-25p} 50p 50p {4*step-50p} {8*step})
vc01 dcode01 hold01 pulse(0 {vdd} {start0+2*step-25p} 50p 50p {2*step-50p} {4*step})
vc00 dcode00 hold00 pulse(0 {vdd} {start0+step-25p} 50p 50p {step-50p} {2*step})
* Hold channel 0 at code 63 after its sweep
* Its six bits would wrap to code 0 0.15 ns before channel 1's last edge, and that
* change moved channel 1's edge by 1.8 ps at slow, 105 C. A step in series with each
* bit cancels the wrap.
.param wrap={start0+64*step-25p}
vhold00 hold00 0 pwl(0 0 {wrap} 0 {wrap+50p} {vdd})
vhold01 hold01 0 pwl(0 0 {wrap} 0 {wrap+50p} {vdd})
vhold02 hold02 0 pwl(0 0 {wrap} 0 {wrap+50p} {vdd})
vhold03 hold03 0 pwl(0 0 {wrap} 0 {wrap+50p} {vdd})
vhold04 hold04 0 pwl(0 0 {wrap} 0 {wrap+50p} {vdd})
vhold05 hold05 0 pwl(0 0 {wrap} 0 {wrap+50p} {vdd})

vc15 dcode15 0 pulse(0 {vdd} {start1+32*step-25p} 50p 50p {32*step-50p} {64*step})
vc14 dcode14 0 pulse(0 {vdd} {start1+16*step-25p} 50p 50p {16*step-50p} {32*step})
vc13 dcode13 0 pulse(0 {vdd} {start1+8*step-25p} 50p 50p {8*step-50p} {16*step})
vc12 dcode12 0 pulse(0 {vdd} {start1+4*step-25p} 50p 50p {4*step-50p} {8*step})
vc11 dcode11 0 pulse(0 {vdd} {start1+2*step-25p} 50p 50p {2*step-50p} {4*step})
vc10 dcode10 0 pulse(0 {vdd} {start1+step-25p} 50p 50p {step-50p} {2*step})

xclock clk ph0 ph1 phr phd1 phd2 dcode05 dcode04 dcode03 dcode02 dcode01 dcode00
+ dcode15 dcode14 dcode13 dcode12 dcode11 dcode10
+ track0 track1 trackr trackd1 trackd2 strobe0 strobe1 strober strobed1 strobed2 vdd 0 clock_path

* Channel samplers on a 50 ohm input near common mode
* The reference and dummy samplers are left out, as their track pins never switch here.
vinp inpsrc 0 0.602
vinn innsrc 0 0.598
rinp inpsrc inp 50
rinn innsrc inn 50
xtah0 inp inn track0 hold0p hold0n vdd 0 tah
xtah1 inp inn track1 hold1p hold1n vdd 0 tah
xadc0 hold0p hold0n 0 adc_load
xadc1 hold1p hold1n 0 adc_load

* Channel strobe loads, a comparator and the sub-ADC clock buffer each
* The comparators decide a fixed 200 mV input, so every decision is quick. The input moved
* the strobe's rise by 0.02 ps against one on the held values (scratch probe at tt).
vcmpp cmpp 0 0.7
vcmpn cmpn 0 0.5
xcmp0 cmpp cmpn strobe0 vdd 0 0 0 0 0 0 dec0 dec0b vdd 0 comparator
xcmp1 cmpp cmpn strobe1 vdd 0 0 0 0 0 0 dec1 dec1b vdd 0 comparator
xsub0 strobe0 subclk0 vdd 0 clock_buffer
xsub1 strobe1 subclk1 vdd 0 clock_buffer
csub0 subclk0 0 10f
csub1 subclk1 0 10f

.save v(clk) v(track0) v(track1) v(strobe0) v(strobe1) v(xtah0.gate_p) v(xtah1.gate_p)

.control
let half = vsup / 2
let stop = first + (3 + 2 * (warm + 63)) * period + 2n
tran $&grid $&stop

let delay0 = vector(64)
let delay1 = vector(64)
echo "channel,code,delay_ps" > delay.csv
echo "channel,code,interval_ps" > strobe.csv

* Measure each code's hold edges, master edge 2 + 2 * (warm + code) for channel 0
* A measure's result keeps only seven digits of its time, so each delay is measured as one
* trig-targ difference. A failed measure keeps the zero set here, which the check below catches.
let code = 0
while code < 64
  let rise0 = 3 + 2 * (warm + code)
  let rise1 = rise0 + 1
  let edge0 = 0
  let edge1 = 0
  let hold0 = 0
  let hold1 = 0
  let fire0 = 0
  let fire1 = 0
  meas tran edge0 when v(clk)=$&half rise=$&rise0
  meas tran edge1 when v(clk)=$&half rise=$&rise1
  meas tran hold0 trig v(clk) val=$&half rise=$&rise0 targ v(track0) val=$&half fall=1 td=$&edge0
  meas tran hold1 trig v(clk) val=$&half rise=$&rise1 targ v(track1) val=$&half fall=1 td=$&edge1
  meas tran fire0 trig v(xtah0.gate_p) val=$&half fall=1 td=$&edge0 targ v(strobe0) val=$&half rise=1 td=$&edge0
  meas tran fire1 trig v(xtah1.gate_p) val=$&half fall=1 td=$&edge1 targ v(strobe1) val=$&half rise=1 td=$&edge1
  if (edge0 <= 0) | (edge1 <= edge0) | (hold0 <= 0) | (hold1 <= 0) | (fire0 <= 0) | (fire1 <= 0)
    echo "error: a measure failed at code $&code"
    quit 1
  end
  if (hold0 > period) | (hold1 > period)
    echo "error: no hold edge within a period at code $&code"
    quit 1
  end

  * Record both channels
  let d0 = hold0 * 1e12
  let d1 = hold1 * 1e12
  let i0 = fire0 * 1e12
  let i1 = fire1 * 1e12
  echo "0,$&code,$&d0" >> delay.csv
  echo "1,$&code,$&d1" >> delay.csv
  echo "0,$&code,$&i0" >> strobe.csv
  echo "1,$&code,$&i1" >> strobe.csv
  let delay0[code] = d0
  let delay1[code] = d1
  let code = code + 1
end

* Spans and steps, the worse channel
let below0 = delay0[32] - delay0[0]
let below1 = delay1[32] - delay1[0]
let above0 = delay0[63] - delay0[32]
let above1 = delay1[63] - delay1[32]
let step0 = delay0[1,63] - delay0[0,62]
let step1 = delay1[1,63] - delay1[0,62]
let span_below_ps = (below0 + below1 - abs(below0 - below1)) / 2
let span_above_ps = (above0 + above1 - abs(above0 - above1)) / 2
let step_max_ps = (vecmax(step0) + vecmax(step1) + abs(vecmax(step0) - vecmax(step1))) / 2
let step_min_ps = (vecmin(step0) + vecmin(step1) - abs(vecmin(step0) - vecmin(step1))) / 2
echo "span_below_ps = $&span_below_ps"
echo "span_above_ps = $&span_above_ps"
echo "step_max_ps = $&step_max_ps"
echo "step_min_ps = $&step_min_ps"

* Report the time points, iterations and CPU time for the CI budget
rusage tranpoints traniter
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
