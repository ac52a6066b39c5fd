Himtrim delay line against code, both channels
.include spice/clock_path.spice
.csparam vsup={vdd}
.param period=1.25n
.param first=0.1n
.param lag=0.15n
.options method=gear reltol=1e-4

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

* Phases, one period each, changing lag after a master edge
* Channel 0 and the second dummy start high and sample on edge 1, channel 1 and the reference
* sample on edge 2, the first dummy on edge 3 after the run.
vph0 ph0src 0 pulse({vdd} 0 {first+lag} 25p 25p 10n 20n)
vph1 ph1src 0 pulse(0 {vdd} {first+lag} 25p 25p {period-25p} 20n)
vphr phrsrc 0 pulse(0 {vdd} {first+lag} 25p 25p {period-25p} 20n)
vphd1 phd1src 0 pulse(0 {vdd} {first+period+lag} 25p 25p {period-25p} 20n)
vphd2 phd2src 0 pulse({vdd} 0 {first+lag} 25p 25p 10n 20n)
xph0buf ph0src ph0 vddb 0 source_buffer
xph1buf ph1src ph1 vddb 0 source_buffer
xphrbuf phrsrc phr vddb 0 source_buffer
xphd1buf phd1src phd1 vddb 0 source_buffer
xphd2buf phd2src phd2 vddb 0 source_buffer

* Delay code, both channels together
vc5 c5 0 0
vc4 c4 0 0
vc3 c3 0 0
vc2 c2 0 0
vc1 c1 0 0
vc0 c0 0 0

xclock clk ph0 ph1 phr phd1 phd2 c5 c4 c3 c2 c1 c0 c5 c4 c3 c2 c1 c0
+ track0 track1 trackr trackd1 trackd2 strobe0 strobe1 strober strobed1 strobed2 vdd 0 clock_path

* Samplers on a quiet 50 ohm input at common mode
vcm cm 0 0.6
rinp cm inp 50
rinn cm inn 50
xtah0 inp inn track0 hold0p hold0n vdd 0 tah
xtah1 inp inn track1 hold1p hold1n vdd 0 tah
xtahr inp inn trackr holdrp holdrn vdd 0 tah
xtahd1 inp inn trackd1 holdd1p holdd1n vdd 0 tah
xtahd2 inp inn trackd2 holdd2p holdd2n vdd 0 tah

* Comparators at trim mid-code 64, the dummies' strobes on an estimate of a comparator clock pin
xcmp0 hold0p hold0n strobe0 vdd 0 0 0 0 0 0 dec0 dec0b vdd 0 comparator
xcmp1 hold1p hold1n strobe1 vdd 0 0 0 0 0 0 dec1 dec1b vdd 0 comparator
xcmpr holdrp holdrn strober vdd 0 0 0 0 0 0 decr decrb vdd 0 comparator
cstrobed1 strobed1 0 20f
cstrobed2 strobed2 0 20f

.save v(clk) v(track0) v(track1) v(trackr)

.control
let half = vsup / 2
let stop = 0.1n + 2 * 1.25n + 1.2n
let delay0 = vector(64)
let delay1 = vector(64)
let delayr = vector(64)
echo "channel,code,delay_ps" > delay.csv

* Sweep the code, one short transient each
let code = 0
while code < 64
  let bits = code
  let v5 = floor(bits / 32)
  let bits = bits - 32 * v5
  let v4 = floor(bits / 16)
  let bits = bits - 16 * v4
  let v3 = floor(bits / 8)
  let bits = bits - 8 * v3
  let v2 = floor(bits / 4)
  let bits = bits - 4 * v2
  let v1 = floor(bits / 2)
  let v0 = bits - 2 * v1
  alter vc5 dc = v5 * vsup
  alter vc4 dc = v4 * vsup
  alter vc3 dc = v3 * vsup
  alter vc2 dc = v2 * vsup
  alter vc1 dc = v1 * vsup
  alter vc0 dc = v0 * vsup
  tran 5p $&stop

  * Master edges 1 and 2 at the clock pin, then each hold edge after them
  * A failed measure keeps the zero set here, which the check below catches.
  let edge1 = 0
  let edge2 = 0
  let hold0 = 0
  let hold1 = 0
  let holdr = 0
  meas tran edge1 when v(clk)=$&half rise=2
  meas tran edge2 when v(clk)=$&half rise=3
  meas tran hold0 when v(track0)=$&half fall=1 from=$&edge1
  meas tran hold1 when v(track1)=$&half fall=1 from=$&edge2
  meas tran holdr when v(trackr)=$&half fall=1 from=$&edge2
  if (edge1 <= 0) | (edge2 <= edge1) | (hold0 <= edge1) | (hold1 <= edge2) | (holdr <= edge2)
    echo "error: a measure failed at code $&code"
    quit 1
  end

  * Record the delays and keep them past the next run
  let d0 = (hold0 - edge1) * 1e12
  let d1 = (hold1 - edge2) * 1e12
  let dr = (holdr - edge2) * 1e12
  echo "0,$&code,$&d0" >> delay.csv
  echo "1,$&code,$&d1" >> delay.csv
  set d0text = "$&d0"
  set d1text = "$&d1"
  set drtext = "$&dr"
  destroy all
  let delay0[code] = $d0text
  let delay1[code] = $d1text
  let delayr[code] = $drtext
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
let reference_delay_ps = delayr[32]
echo "span_below_ps = $&span_below_ps"
echo "span_above_ps = $&span_above_ps"
echo "step_max_ps = $&step_max_ps"
echo "step_min_ps = $&step_min_ps"
echo "reference_delay_ps = $&reference_delay_ps"
.endc
.end
