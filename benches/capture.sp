Decision capture function

.include spice/phase_gen.spice

.param per=1.25n
.csparam vsup={vdd}
.csparam per={per}
.options method=gear reltol=1e-3 klu

* Supplies, the block on its own source
vbench vb 0 {vdd}
vdut vd 0 {vdd}

* Master clock through two inverters
vclk clk_src 0 pulse(0 {vdd} 0.5n 30p 30p {per/2-30p} {per})
xclk1 clk_src clk_mid vb 0 drive_small
xclk2 clk_mid clk vb 0 drive_large
.ic v(clk_mid)={vdd} v(clk)=0

* Reset released in the middle of the period before edge 4
vrst rst_src 0 pwl(0 {vdd} 4.875n {vdd} 4.905n 0)
xrst rst_src rst_n vb 0 drive_small

* Decisions, valid 1.2 ns after the sampling edge until 0.25 ns after the next one
* of the same comparator, and the complement in between
vdec0 dec0_src 0 pwl(
+ 0 {vdd} 1.74n {vdd} 1.77n 0 3.29n 0 3.32n {vdd} 5.79n {vdd}
+ 5.82n 0 8.29n 0 8.32n {vdd} 10.79n {vdd} 10.82n 0 11.74n 0
+ 11.77n {vdd} 13.29n {vdd} 13.32n 0 14.24n 0 14.27n {vdd} 15.79n {vdd}
+ 15.82n 0 18.29n 0 18.32n {vdd} 20.79n {vdd} 20.82n 0 21.74n 0
+ 21.77n {vdd} 23.29n {vdd} 23.32n 0 24.24n 0 24.27n {vdd} 25.79n {vdd}
+ 25.82n 0 26.74n 0 26.77n {vdd} 28.29n {vdd} 28.32n 0 30.79n 0
+ 30.82n {vdd} 31.74n {vdd} 31.77n 0 33.29n 0 33.32n {vdd} 35.79n {vdd}
+ 35.82n 0 36.74n 0 36.77n {vdd} 38.29n {vdd} 38.32n 0 39.24n 0
+ 39.27n {vdd} 40.79n {vdd} 40.82n 0 43.29n 0 43.32n {vdd} 45.79n {vdd}
+ 45.82n 0 46.74n 0 46.77n {vdd} 48.29n {vdd} 48.32n 0 49.24n 0
+ 49.27n {vdd} 50.79n {vdd} 50.82n 0 51.74n 0 51.77n {vdd} 53.29n {vdd}
+ 53.32n 0)
vdec1 dec1_src 0 pwl(
+ 0 {vdd} 4.54n {vdd} 4.57n 0 5.49n 0 5.52n {vdd} 7.04n {vdd}
+ 7.07n 0 7.99n 0 8.02n {vdd} 9.54n {vdd} 9.57n 0 10.49n 0
+ 10.52n {vdd} 12.04n {vdd} 12.07n 0 14.54n 0 14.57n {vdd} 15.49n {vdd}
+ 15.52n 0 17.04n 0 17.07n {vdd} 19.54n {vdd} 19.57n 0 20.49n 0
+ 20.52n {vdd} 22.04n {vdd} 22.07n 0 24.54n 0 24.57n {vdd} 27.04n {vdd}
+ 27.07n 0 27.99n 0 28.02n {vdd} 29.54n {vdd} 29.57n 0 30.49n 0
+ 30.52n {vdd} 32.04n {vdd} 32.07n 0 34.54n 0 34.57n {vdd} 37.04n {vdd}
+ 37.07n 0 37.99n 0 38.02n {vdd} 39.54n {vdd} 39.57n 0 40.49n 0
+ 40.52n {vdd} 42.04n {vdd} 42.07n 0 42.99n 0 43.02n {vdd} 44.54n {vdd}
+ 44.57n 0 47.04n 0 47.07n {vdd} 47.99n {vdd} 48.02n 0 49.54n 0
+ 49.57n {vdd} 50.49n {vdd} 50.52n 0 52.04n 0 52.07n {vdd} 52.99n {vdd}
+ 53.02n 0 54.54n 0 54.57n {vdd} 55.49n {vdd} 55.52n 0)
vdecr decr_src 0 pwl(
+ 0 {vdd} 2.99n {vdd} 3.02n 0 5.79n 0 5.82n {vdd} 6.74n {vdd}
+ 6.77n 0 9.54n 0 9.57n {vdd} 13.29n {vdd} 13.32n 0 14.24n 0
+ 14.27n {vdd} 17.04n {vdd} 17.07n 0 17.99n 0 18.02n {vdd} 20.79n {vdd}
+ 20.82n 0 21.74n 0 21.77n {vdd} 24.54n {vdd} 24.57n 0 28.29n 0
+ 28.32n {vdd} 29.24n {vdd} 29.27n 0 32.04n 0 32.07n {vdd} 32.99n {vdd}
+ 33.02n 0 35.79n 0 35.82n {vdd} 36.74n {vdd} 36.77n 0 39.54n 0
+ 39.57n {vdd} 40.49n {vdd} 40.52n 0 43.29n 0 43.32n {vdd} 47.04n {vdd}
+ 47.07n 0 47.99n 0 48.02n {vdd} 50.79n {vdd} 50.82n 0 54.54n 0
+ 54.57n {vdd})
xdec0 dec0_src dec0 vb 0 drive_small
xdec1 dec1_src dec1 vb 0 drive_small
xdecr decr_src decr vb 0 drive_small

xpg clk rst_n dec0 dec1 decr ph0 ph1 phr phd1 phd2
+ word7 word6 word5 word4 word3 word2 word1 word0 clk_frame vd 0 phase_gen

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
save word0 word1 word2 word3 word4 word5 word6 word7 i(vdut)
tran 5p 53n 0 50p uic
linearize
let half = vsup/2
let step = 5e-12

* Find edge 0 of the master clock at the pin
meas tran tclk0 when v(clk)=$&half rise=1 td=0.2n

* Measure clock to phase delay on both edges
let delay_max = 0
let delay_min = per
foreach signal ph0 ph1 phr phd1 phd2
  let n = 1
  while n le 12
    meas tran tcross when v($signal)=$&half cross=$&n td=10n
    let tedge = tclk0 + per*floor((tcross - tclk0)/per)
    let delay = tcross - tedge
    if delay gt delay_max
      let delay_max = delay
    end
    if delay lt delay_min
      let delay_min = delay
    end
    let n = n + 1
  end
end

* Measure the frame clock fall after its master edge
meas tran tframe when v(clk_frame)=$&half fall=2
let frame_delay = tframe - tclk0 - per*floor((tframe - tclk0)/per)

* Average the supply power over five frames
meas tran idut avg i(vdut) from=13n to=50.5n
let power = -idut*vsup

let mask = vector(8)
let mask = 2^mask

* Check phases and frame clock against their slots, edge 4 is slot 0
let phase_errors = 0
let edge = 6
while edge le 40
  let idx = floor((tclk0 + edge*per + 1e-9)/step + 0.5)
  let m = (edge - 4) % 6
  let e0 = (m % 2) eq 0
  let er = (m % 3) eq 1
  let e1 = (m % 3) eq 2
  let e2 = (m % 3) eq 0
  let ef = (m eq 5) or (m le 1)
  let got0 = v(ph0)[idx] gt half
  let got1 = v(ph1)[idx] gt half
  let gotr = v(phr)[idx] gt half
  let gotd1 = v(phd1)[idx] gt half
  let gotd2 = v(phd2)[idx] gt half
  let gotf = v(clk_frame)[idx] gt half
  let bad = (got0 ne e0) + (got1 eq e0) + (gotr ne er) + (gotd1 ne e1) + (gotd2 ne e2) + (gotf ne ef)
  let phase_errors = phase_errors + bad
  let edge = edge + 1
end

* Check each frame's word in every period it must hold
echo "frame,period,expected,word,errors" > capture.csv
let capture_errors = 0
let capture_bits = 0
let frame = 0
while frame lt 5
  let n0 = 4 + 6*frame
  let slot = vector(8)
  let slot[0] = 2
  let slot[1] = 3
  let slot[2] = 4
  let slot[3] = 5
  let slot[4] = 6
  let slot[5] = 7
  let slot[6] = 3
  let slot[7] = 5
  let expected = vector(8)
  let b = 0
  while b lt 8
    let slot_b = slot[b]
    let idx = floor((tclk0 + (n0 + slot_b)*per)/step + 0.5)
    if (b eq 6) or (b eq 7)
      let expected[$&b] = v(decr)[idx] gt half
    else
      if (b % 2) eq 0
        let expected[$&b] = v(dec0)[idx] gt half
      else
        let expected[$&b] = v(dec1)[idx] gt half
      end
    end
    let b = b + 1
  end
  let expected_code = 8*mean(expected*mask)
  let p = 8
  while p le 13
    let idx = floor((tclk0 + (n0 + p)*per + 1e-9)/step + 0.5)
    let got = vector(8)
    let got[0] = v(word0)[idx] gt half
    let got[1] = v(word1)[idx] gt half
    let got[2] = v(word2)[idx] gt half
    let got[3] = v(word3)[idx] gt half
    let got[4] = v(word4)[idx] gt half
    let got[5] = v(word5)[idx] gt half
    let got[6] = v(word6)[idx] gt half
    let got[7] = v(word7)[idx] gt half
    let errors = 8*mean(got ne expected)
    let got_code = 8*mean(got*mask)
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
let frame_delay_ps = frame_delay*1e12
let power_uw = power*1e6
echo "capture_errors = $&capture_errors"
echo "capture_bits = $&capture_bits"
echo "phase_errors = $&phase_errors"
echo "phase_delay_max_ps = $&delay_max_ps"
echo "phase_delay_min_ps = $&delay_min_ps"
echo "frame_delay_ps = $&frame_delay_ps"
echo "power_uw = $&power_uw"
.endc

.end
