Decision capture function

.include spice/phase_gen.spice

.param per=1.25n
.csparam vsup={vdd}
.csparam per={per}
.options method=gear reltol=1e-3 klu

* Supplies, the dividers and the logic on sources of their own
vbench vb 0 {vdd}
vdut vd 0 {vdd}
vlogic vl 0 {vdd}

* Master clock through two inverters
vclk clk_src 0 pulse(0 {vdd} 0.5n 30p 30p {per/2-30p} {per})
xclk1 clk_src clk_mid vb 0 drive_small
xclk2 clk_mid clk vb 0 drive_large
.ic v(clk_mid)={vdd} v(clk)=0

* Reset released between edges 1 and 2, so the dividers first count on the falling edge
* after edge 3 and edge 4 is slot 0
vrst rst_src 0 pwl(0 {vdd} 2.2n {vdd} 2.23n 0)
xrst rst_src rst_n vb 0 drive_small

* Decisions of edge k, valid from 0.9 ns after the edge (slow, late end) until 0.15 ns
* after the same comparator's next edge (fast, early end), and the complement of the
* next decision in between. Edge k sits at 0.6 ns + k per, 0.1 ns after the source edge.
vdec0 dec0 0 pwl(
+ 0.000n 0 1.500n 0 1.530n {vdd} 4.000n {vdd} 4.030n 0
+ 6.500n 0 6.530n {vdd} 9.000n {vdd} 9.030n 0 10.750n 0
+ 10.780n {vdd} 11.500n {vdd} 11.530n 0 13.250n 0 13.280n {vdd}
+ 14.000n {vdd} 14.030n 0 16.500n 0 16.530n {vdd} 19.000n {vdd}
+ 19.030n 0 20.750n 0 20.780n {vdd} 21.500n {vdd} 21.530n 0
+ 23.250n 0 23.280n {vdd} 24.000n {vdd} 24.030n 0 25.750n 0
+ 25.780n {vdd} 26.500n {vdd} 26.530n 0 29.000n 0 29.030n {vdd}
+ 30.750n {vdd} 30.780n 0 31.500n 0 31.530n {vdd} 34.000n {vdd}
+ 34.030n 0 35.750n 0 35.780n {vdd} 36.500n {vdd} 36.530n 0
+ 38.250n 0 38.280n {vdd} 39.000n {vdd} 39.030n 0 41.500n 0
+ 41.530n {vdd} 44.000n {vdd} 44.030n 0 45.750n 0 45.780n {vdd}
+ 46.500n {vdd} 46.530n 0 48.250n 0 48.280n {vdd} 49.000n {vdd}
+ 49.030n 0 50.750n 0 50.780n {vdd} 51.500n {vdd} 51.530n 0
+ 54.000n 0 54.030n {vdd} 56.500n {vdd} 56.530n 0 58.250n 0
+ 58.280n {vdd} 59.000n {vdd} 59.030n 0 60.750n 0 60.780n {vdd}
+ 61.500n {vdd} 61.530n 0)
vdec1 dec1 0 pwl(
+ 0.000n {vdd} 2.750n {vdd} 2.780n 0 5.250n 0 5.280n {vdd}
+ 7.000n {vdd} 7.030n 0 7.750n 0 7.780n {vdd} 10.250n {vdd}
+ 10.280n 0 12.000n 0 12.030n {vdd} 12.750n {vdd} 12.780n 0
+ 15.250n 0 15.280n {vdd} 17.750n {vdd} 17.780n 0 19.500n 0
+ 19.530n {vdd} 20.250n {vdd} 20.280n 0 22.000n 0 22.030n {vdd}
+ 22.750n {vdd} 22.780n 0 25.250n 0 25.280n {vdd} 27.750n {vdd}
+ 27.780n 0 29.500n 0 29.530n {vdd} 30.250n {vdd} 30.280n 0
+ 32.000n 0 32.030n {vdd} 32.750n {vdd} 32.780n 0 34.500n 0
+ 34.530n {vdd} 35.250n {vdd} 35.280n 0 37.750n 0 37.780n {vdd}
+ 39.500n {vdd} 39.530n 0 40.250n 0 40.280n {vdd} 42.000n {vdd}
+ 42.030n 0 42.750n 0 42.780n {vdd} 44.500n {vdd} 44.530n 0
+ 45.250n 0 45.280n {vdd} 47.000n {vdd} 47.030n 0 47.750n 0
+ 47.780n {vdd} 49.500n {vdd} 49.530n 0 50.250n 0 50.280n {vdd}
+ 52.000n {vdd} 52.030n 0 52.750n 0 52.780n {vdd} 55.250n {vdd}
+ 55.280n 0 57.000n 0 57.030n {vdd} 57.750n {vdd} 57.780n 0
+ 59.500n 0 59.530n {vdd} 60.250n {vdd} 60.280n 0 62.000n 0
+ 62.030n {vdd} 62.750n {vdd} 62.780n 0)
vdecr decr 0 pwl(
+ 0.000n 0 2.750n 0 2.780n {vdd} 5.750n {vdd} 5.780n 0
+ 6.500n 0 6.530n {vdd} 9.500n {vdd} 9.530n 0 10.250n 0
+ 10.280n {vdd} 13.250n {vdd} 13.280n 0 14.000n 0 14.030n {vdd}
+ 17.000n {vdd} 17.030n 0 17.750n 0 17.780n {vdd} 21.500n {vdd}
+ 21.530n 0 24.500n 0 24.530n {vdd} 25.250n {vdd} 25.280n 0
+ 29.000n 0 29.030n {vdd} 32.750n {vdd} 32.780n 0 36.500n 0
+ 36.530n {vdd} 40.250n {vdd} 40.280n 0 44.000n 0 44.030n {vdd}
+ 47.000n {vdd} 47.030n 0 47.750n 0 47.780n {vdd} 51.500n {vdd}
+ 51.530n 0 54.500n 0 54.530n {vdd} 55.250n {vdd} 55.280n 0
+ 59.000n 0 59.030n {vdd} 62.000n {vdd} 62.030n 0 62.750n 0
+ 62.780n {vdd})

xpg clk rst_n dec0 dec1 decr ph0 ph1 phr phd1 phd2
+ word7 word6 word5 word4 word3 word2 word1 word0 clk_frame vd vl 0 phase_gen

* Retime flop inputs, estimate
cret0 ph0 0 3f
cret1 ph1 0 3f
cretr phr 0 3f
cretd1 phd1 0 3f
cretd2 phd2 0 3f

* Logic inputs, estimate
clog7 word7 0 2f
clog6 word6 0 2f
clog5 word5 0 2f
clog4 word4 0 2f
clog3 word3 0 2f
clog2 word2 0 2f
clog1 word1 0 2f
clog0 word0 0 2f
cframe clk_frame 0 5f

* Bench drivers
.subckt drive_small a y vdd vss
xp y a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xn y a vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends

.subckt drive_large a y vdd vss
xp y a vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 m=1
xn y a vss vss sg13_lv_nmos w=4u l=0.13u ng=2 m=1
.ends

.control
save clk ph0 ph1 phr phd1 phd2 clk_frame dec0 dec1 decr
save word0 word1 word2 word3 word4 word5 word6 word7 i(vdut) i(vlogic)
tran 5p 60n 0 50p uic
linearize
let half = vsup/2
let step = 5e-12
* Retime flops sample the phases on their delayed clocks, 90 to 250 ps after the master
* rising edge, so each phase must hold from 150 ps before to 450 ps after that edge.
let before = 150e-12
let after = 450e-12

* Find edge 0 of the master clock at the pin
meas tran tclk0 when v(clk)=$&half rise=1 td=0.2n
if tclk0 lt 0.4e-9
  echo "error: no master edge found"
  quit 1
end

* Measure each phase's delay after the master falling edge before it, and its distance
* from the nearest master rising edge
let delay_max = 0
let delay_min = per
let margin_min = per
foreach signal ph0 ph1 phr phd1 phd2
  let n = 1
  while n le 12
    let tcross = -1
    meas tran tcross when v($signal)=$&half cross=$&n td=10n
    if tcross lt 10e-9
      echo "error: $signal has no crossing $&n"
      quit 1
    end
    let tfall = tclk0 + per/2 + per*floor((tcross - tclk0 - per/2)/per)
    let delay = tcross - tfall
    let delay_max = max(delay_max, delay)
    let delay_min = min(delay_min, delay)
    let from_edge = tcross - tclk0 - per*floor((tcross - tclk0)/per)
    let margin = min(from_edge, per - from_edge)
    let margin_min = min(margin_min, margin)
    let n = n + 1
  end
end

* Measure the frame clock fall after its master rising edge
meas tran tframe when v(clk_frame)=$&half fall=3
let frame_delay = tframe - tclk0 - per*floor((tframe - tclk0)/per)

* Average the supply powers over five frames
meas tran idut avg i(vdut) from=13n to=50.5n
meas tran ilogic avg i(vlogic) from=13n to=50.5n
let power = -idut*vsup
let logic_power = -ilogic*vsup

let mask = vector(8)
let mask = 2^mask

* Check every phase over the retime window of every master rising edge, and the frame
* clock 100 ps before the end of each period, since it falls 0.8 ns after its edge at
* slow; edge 4 is slot 0
let phase_errors = 0
let edge = 6
while edge le 44
  let tedge = tclk0 + edge*per
  let lo = floor((tedge - before)/step + 0.5)
  let hi = floor((tedge + after)/step + 0.5)
  let late = floor((tedge + per - 100e-12)/step + 0.5)
  let m = (edge - 4) % 6
  let e0 = (m % 2) eq 1
  let er = (m % 3) eq 2
  let e1 = (m % 3) eq 0
  let e2 = (m % 3) eq 1
  let ef = (m ge 4) or (m eq 0)
  let bad = 0
  let bad = bad + ((vecmin(v(ph0)[lo,hi]) gt half) ne e0) + ((vecmax(v(ph0)[lo,hi]) gt half) ne e0)
  let bad = bad + ((vecmin(v(ph1)[lo,hi]) gt half) eq e0) + ((vecmax(v(ph1)[lo,hi]) gt half) eq e0)
  let bad = bad + ((vecmin(v(phr)[lo,hi]) gt half) ne er) + ((vecmax(v(phr)[lo,hi]) gt half) ne er)
  let bad = bad + ((vecmin(v(phd1)[lo,hi]) gt half) ne e1) + ((vecmax(v(phd1)[lo,hi]) gt half) ne e1)
  let bad = bad + ((vecmin(v(phd2)[lo,hi]) gt half) ne e2) + ((vecmax(v(phd2)[lo,hi]) gt half) ne e2)
  let bad = bad + ((v(clk_frame)[late] gt half) ne ef)
  let phase_errors = phase_errors + (bad gt 0)
  let edge = edge + 1
end

* Check each frame's word over every period it must hold, from 0.3 ns after clk_frame
* falls near the rising edge of slot 1 of the next frame until it falls a frame later
echo "frame,period,expected,word,errors" > capture.csv
let slot = vector(8)
let slot[0] = 0
let slot[1] = 1
let slot[2] = 2
let slot[3] = 3
let slot[4] = 4
let slot[5] = 5
let slot[6] = 0
let slot[7] = 3
let capture_errors = 0
let capture_bits = 0
let frame = 0
while frame lt 5
  let n0 = 4 + 6*frame
  let expected = vector(8)
  let b = 0
  while b lt 8
    let slot_b = slot[b]
    if b ge 6
      let idx = floor((tclk0 + (n0 + slot_b)*per + 2.4e-9)/step + 0.5)
      let expected[$&b] = v(decr)[idx] gt half
    else
      let idx = floor((tclk0 + (n0 + slot_b)*per + 1.775e-9)/step + 0.5)
      if (b % 2) eq 0
        let expected[$&b] = v(dec0)[idx] gt half
      else
        let expected[$&b] = v(dec1)[idx] gt half
      end
    end
    let b = b + 1
  end
  let expected_code = 8*mean(expected*mask)
  let tload = tclk0 + (n0 + 7)*per
  let tfall = -1
  meas tran tfall when v(clk_frame)=$&half fall=1 td=$&tload
  if (tfall lt tload) or (tfall gt tload + per)
    echo "error: clk_frame does not fall in the period after slot 1 of frame $&frame"
    quit 1
  end
  let p = 7
  while p le 12
    let lo = floor((tfall + (p - 7)*per)/step + 0.5)
    if p eq 7
      let lo = floor((tfall + 0.3e-9)/step + 0.5)
    end
    let hi = floor((tfall + (p - 6)*per)/step + 0.5)
    let got = vector(8)
    let high = vector(8)
    let got[0] = vecmin(v(word0)[lo,hi]) gt half
    let high[0] = vecmax(v(word0)[lo,hi]) gt half
    let got[1] = vecmin(v(word1)[lo,hi]) gt half
    let high[1] = vecmax(v(word1)[lo,hi]) gt half
    let got[2] = vecmin(v(word2)[lo,hi]) gt half
    let high[2] = vecmax(v(word2)[lo,hi]) gt half
    let got[3] = vecmin(v(word3)[lo,hi]) gt half
    let high[3] = vecmax(v(word3)[lo,hi]) gt half
    let got[4] = vecmin(v(word4)[lo,hi]) gt half
    let high[4] = vecmax(v(word4)[lo,hi]) gt half
    let got[5] = vecmin(v(word5)[lo,hi]) gt half
    let high[5] = vecmax(v(word5)[lo,hi]) gt half
    let got[6] = vecmin(v(word6)[lo,hi]) gt half
    let high[6] = vecmax(v(word6)[lo,hi]) gt half
    let got[7] = vecmin(v(word7)[lo,hi]) gt half
    let high[7] = vecmax(v(word7)[lo,hi]) gt half
    * A bit is wrong if it reads the other value or moves inside the period
    let errors = 8*mean((got ne expected) + (high ne expected) gt 0)
    let got_code = 8*mean(high*mask)
    let capture_errors = capture_errors + errors
    let capture_bits = capture_bits + 8
    let period = n0 + p
    echo "$&frame,$&period,$&expected_code,$&got_code,$&errors" >> capture.csv
    let p = p + 1
  end
  let frame = frame + 1
end

let delay_max_ps = delay_max*1e12
let delay_min_ps = delay_min*1e12
let margin_ps = margin_min*1e12
let frame_delay_ps = frame_delay*1e12
let power_uw = power*1e6
let logic_power_uw = logic_power*1e6
echo "capture_errors = $&capture_errors"
echo "capture_bits = $&capture_bits"
echo "phase_errors = $&phase_errors"
echo "phase_delay_max_ps = $&delay_max_ps"
echo "phase_delay_min_ps = $&delay_min_ps"
echo "phase_margin_ps = $&margin_ps"
echo "frame_delay_ps = $&frame_delay_ps"
echo "power_uw = $&power_uw"
echo "logic_power_uw = $&logic_power_uw"

* Report the time points, iterations and CPU time for the CI budget
rusage tranpoints traniter
shell sh $ROOT/benches/cpu_time.sh
.endc

.end
