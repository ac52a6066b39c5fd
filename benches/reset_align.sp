Reset alignment of the phase generator

.include spice/phase_gen.spice

.param per=1.25n
.param release_time=0.54n
.param div2_q={vdd} div2_qb=0
.param div3_p0=0 div3_p1={vdd} div3_p2={vdd}
.param free2_q=0 free2_qb=0
.param free3_p0=0 free3_p1=0 free3_p2=0
.param dividers_alone=0
.csparam vsup={vdd}
.csparam per={per}
* The trapezoidal rule takes a fifth fewer iterations here than gear at the same reltol.
.options method=trap reltol=1e-3 klu

* Supplies
vbench vb 0 {vdd}
vdut vd 0 {vdd}
vlogic vl 0 {vdd}

* Master clock through two inverters
vclk clk_src 0 pulse(0 {vdd} 0.5n 30p 30p {per/2-30p} {per})
xclka clk_src clk_mid vb 0 drive_small
xclkb clk_mid clk vb 0 drive_large
.ic v(clk_mid)={vdd} v(clk)=0

* Clock of the free-running dividers, also kept as a load on clk_mid in the alignment cases
xclkc clk_mid clk_free_mid vb 0 drive_small
xclkd clk_free_mid clk_free vb 0 drive_large
.ic v(clk_free_mid)=0 v(clk_free)={vdd}

* The phase generator runs alone in the alignment cases and the free-running dividers
* alone in the start-up runs, because neither reaches the other's figures.
.if (dividers_alone == 0)

* Reset, released at one of eight phases of the period that starts at edge 0
vrst rst_src 0 pwl(0 {vdd} {release_time} {vdd} {release_time+30p} 0)
xrst rst_src rst_n vb 0 drive_small

* Decisions, a new random bit 1.3 ns after every master edge for the channels and
* 1.9 ns after it for the reference, so each bit spans its capture edge by more than
* 0.5 ns on both sides whichever edge the reset makes slot 0
vdec0 dec0 0 pwl(
+ 0.000n {vdd} 4.400n {vdd} 4.430n 0 6.900n 0 6.930n {vdd}
+ 8.150n {vdd} 8.180n 0 10.650n 0 10.680n {vdd} 13.150n {vdd}
+ 13.180n 0 16.900n 0 16.930n {vdd})
vdec1 dec1 0 pwl(
+ 0.000n 0 10.650n 0 10.680n {vdd} 14.400n {vdd} 14.430n 0
+ 16.900n 0 16.930n {vdd})
vdecr decr 0 pwl(
+ 0.000n 0 3.750n 0 3.780n {vdd} 7.500n {vdd} 7.530n 0
+ 8.750n 0 8.780n {vdd} 11.250n {vdd} 11.280n 0 12.500n 0
+ 12.530n {vdd} 13.750n {vdd} 13.780n 0 17.500n 0 17.530n {vdd}
+ 18.750n {vdd} 18.780n 0)

xpg clk rst_n dec0 dec1 decr ph0 ph1 phr phd1 phd2
+ word7 word6 word5 word4 word3 word2 word1 word0 clk_frame vd vl 0 phase_gen

* Retime flop inputs and frame clock input, estimates
cret0 ph0 0 3f
cret1 ph1 0 3f
cretr phr 0 3f
cretd1 phd1 0 3f
cretd2 phd2 0 3f
cframe clk_frame 0 5f

* Divider start state, master and slave of each flop, with the synchronizer holding reset
* The dividers' clock is high at the start, so each slave follows its master.
.ic v(xpg.xdiv2.a_m)={div2_q} v(xpg.xdiv2.a_s)={vdd-div2_q}
.ic v(xpg.xdiv2.b_m)={div2_qb} v(xpg.xdiv2.b_s)={vdd-div2_qb}
.ic v(xpg.xdiv3.f0_m)={div3_p0} v(xpg.xdiv3.f0_s)={vdd-div3_p0}
.ic v(xpg.xdiv3.f1_m)={div3_p1} v(xpg.xdiv3.f1_s)={vdd-div3_p1}
.ic v(xpg.xdiv3.f2_m)={div3_p2} v(xpg.xdiv3.f2_s)={vdd-div3_p2}
* The synchronizer's clock is high at the start too, so its flops start evaluated.
.ic v(xpg.xcapture.xsync1.s1)={vdd} v(xpg.xcapture.xsync2.s1)={vdd}
.ic v(xpg.xcapture.xsync1.s2)=0 v(xpg.xcapture.xsync2.s2)=0
.ic v(xpg.xcapture.xsync1.s3)={vdd} v(xpg.xcapture.xsync2.s3)={vdd}

.else

* Free-running dividers from any flop state, reset low, on their own inverted clock
xfree2 clk_free 0 q_free qb_free vd 0 tspc_div2
xfree3 clk_free 0 p0_free p1_free p2_free vd 0 tspc_div3
cfree2q q_free 0 18f
cfree2qb qb_free 0 18f
cfree3p0 p0_free 0 18f
cfree3p1 p1_free 0 18f
cfree3p2 p2_free 0 18f
.ic v(xfree2.a_m)={free2_q} v(xfree2.a_s)={vdd-free2_q}
.ic v(xfree2.b_m)={free2_qb} v(xfree2.b_s)={vdd-free2_qb}
.ic v(xfree3.f0_m)={free3_p0} v(xfree3.f0_s)={vdd-free3_p0}
.ic v(xfree3.f1_m)={free3_p1} v(xfree3.f1_s)={vdd-free3_p1}
.ic v(xfree3.f2_m)={free3_p2} v(xfree3.f2_s)={vdd-free3_p2}

.endif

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
let half = vsup/2
let step = 5e-12

* Read the phases where the retime flops sample, 150 ps after each master rising edge
let phase_offset = 150e-12

* Slot of each word bit, and the offset after its slot's edge where its decision is read
let slot = vector(8)
let slot[0] = 0
let slot[1] = 1
let slot[2] = 2
let slot[3] = 3
let slot[4] = 4
let slot[5] = 5
let slot[6] = 0
let slot[7] = 3

* Results of each case, written in case order at the end
* A case that never runs stays failed.
let case_first = vector(48)*0
let case_phase_errors = vector(48)*0 + 1
let case_word_errors = vector(48)*0 + 8
let case_result = vector(48)*0

* Run the six start states, and for each the eight reset release phases
* The start state is an initial condition, which only a reset of the deck changes, while
* the release phase is a source that alter sets between runs.
let state = 0
while state lt 6
  let q_state = state % 2
  let r_state = state % 3
  let value = vsup*q_state
  alterparam div2_q=$&value
  let value = vsup*(1 - q_state)
  alterparam div2_qb=$&value
  let value = vsup*(r_state eq 2)
  alterparam div3_p0=$&value
  let value = vsup*(r_state eq 0)
  alterparam div3_p1=$&value
  let value = vsup*(r_state eq 1)
  alterparam div3_p2=$&value
  reset

  * Save the checked nodes again, since a reset drops the list
  save clk ph0 ph1 phr phd1 phd2 clk_frame dec0 dec1 decr
  save word0 word1 word2 word3 word4 word5 word6 word7

  * End a case once its last read is in, 0.2 ns after edge 11 when slot 0 is edge 3 and
  * after edge 12 when it is edge 4. ph1 and phr are both high there only in slot 2, which
  * those edges are in exactly these two cases. The windows allow for edge 0 up to 0.7 ns.
  let end3 = 0.7e-9 + 11*per + 0.2e-9
  let end3_late = end3 + 0.3e-9
  let end4 = end3 + per
  let end4_late = end4 + 0.3e-9
  stop when time > $&end3 when time < $&end3_late when v(ph1) > $&half when v(phr) > $&half
  stop when time > $&end4 when time < $&end4_late when v(ph1) > $&half when v(phr) > $&half

  let phase = 0
  while phase lt 8
    let case = phase*6 + state
    let release = 0.54e-9 + phase*per/8
    let release_end = release + 30e-12
    alter @vrst[pwl] = [ 0 $&vsup $&release $&vsup $&release_end 0 ]

    tran 5p 17.2n 0 100p uic
    linearize
    let tclk0 = 0
    meas tran tclk0 when v(clk)=$&half rise=1 td=0.2n
    if tclk0 lt 0.4e-9
      echo "error: no master edge in case $&case"
      quit 1
    end

    * Find slot 0, the first edge from 3 on with ph1 and phd1 both high
    let first = 0
    let edge = 7
    while edge ge 3
      let idx = floor((tclk0 + edge*per + phase_offset)/step + 0.5)
      let both = (v(ph1)[idx] gt half) and (v(phd1)[idx] gt half)
      if both
        let first = edge
      end
      let edge = edge - 1
    end

    * Refuse a case that ended before its last read
    let last_read = tclk0 + 7*per + phase_offset
    if first gt 0
      let last_read = tclk0 + (first + 8)*per + 0.2e-9
    end
    let end_time = time[length(time) - 1]
    if floor(last_read/step + 0.5) ge length(time)
      echo "error: case $&case ended at $&end_time s, before its last read at $&last_read s"
      quit 1
    end

    * Check every phase and the frame clock from slot 0 over more than a whole frame,
    * the frame clock 100 ps before the end of each period because it falls 0.8 ns after
    * its edge at slow
    let phase_errors = 0
    if first eq 0
      let phase_errors = 1
    else
      let edge = first
      while edge le first + 7
        let idx = floor((tclk0 + edge*per + phase_offset)/step + 0.5)
        let late = floor((tclk0 + (edge + 1)*per - 100e-12)/step + 0.5)
        let m = (edge - first) % 6
        let e0 = (m % 2) eq 1
        let er = (m % 3) eq 2
        let e1 = (m % 3) eq 0
        let e2 = (m % 3) eq 1
        let ef = (m ge 4) or (m eq 0)
        let got0 = v(ph0)[idx] gt half
        let got1 = v(ph1)[idx] gt half
        let gotr = v(phr)[idx] gt half
        let gotd1 = v(phd1)[idx] gt half
        let gotd2 = v(phd2)[idx] gt half
        let gotf = v(clk_frame)[late] gt half
        let bad = (got0 ne e0) + (got1 eq e0) + (gotr ne er) + (gotd1 ne e1) + (gotd2 ne e2) + (gotf ne ef)
        let phase_errors = phase_errors + bad
        let edge = edge + 1
      end
    end

    * Compare the first whole frame word with the decisions of its slots
    let word_errors = 8
    if (first ge 3) and (first le 5)
      let expected = vector(8)
      let b = 0
      while b lt 8
        let slot_b = slot[b]
        if b ge 6
          let idx = floor((tclk0 + (first + slot_b)*per + 2.5e-9)/step + 0.5)
          let expected[$&b] = v(decr)[idx] gt half
        else
          let idx = floor((tclk0 + (first + slot_b)*per + 1.9e-9)/step + 0.5)
          if (b % 2) eq 0
            let expected[$&b] = v(dec0)[idx] gt half
          else
            let expected[$&b] = v(dec1)[idx] gt half
          end
        end
        let b = b + 1
      end
      let idx = floor((tclk0 + (first + 8)*per + 0.2e-9)/step + 0.5)
      let got = vector(8)
      let got[0] = v(word0)[idx] gt half
      let got[1] = v(word1)[idx] gt half
      let got[2] = v(word2)[idx] gt half
      let got[3] = v(word3)[idx] gt half
      let got[4] = v(word4)[idx] gt half
      let got[5] = v(word5)[idx] gt half
      let got[6] = v(word6)[idx] gt half
      let got[7] = v(word7)[idx] gt half
      let word_errors = 8*mean(got ne expected)
    end

    let case_first[$&case] = first
    let case_phase_errors[$&case] = phase_errors
    let case_word_errors[$&case] = word_errors
    let case_result[$&case] = (phase_errors eq 0) and (word_errors eq 0)
    destroy all
    let phase = phase + 1
  end
  let state = state + 1
end

* Write the cases in order
echo "case,phase,div2_state,div3_state,first_slot0,phase_errors,word_errors,result" > reset_align.csv
let failures = 0
let case = 0
while case lt 48
  let phase = floor(case/6)
  let q_state = case % 2
  let r_state = case % 3
  let first = case_first[case]
  let phase_errors = case_phase_errors[case]
  let word_errors = case_word_errors[case]
  let result = case_result[case]
  let failures = failures + (1 - result)
  echo "$&case,$&phase,$&q_state,$&r_state,$&first,$&phase_errors,$&word_errors,$&result" >> reset_align.csv
  let case = case + 1
end

* Run the free-running dividers from each flop state
alterparam dividers_alone=1
echo "state,div2_q,div2_qb,div3_p0,div3_p1,div3_p2,free_errors" > divider_startup.csv
let startup_failures = 0
let state = 0
while state lt 32
  let value = vsup*(state % 2)
  alterparam free2_q=$&value
  let value = vsup*(floor(state/2) % 2)
  alterparam free2_qb=$&value
  let value = vsup*(floor(state/4) % 2)
  alterparam free3_p0=$&value
  let value = vsup*(floor(state/8) % 2)
  alterparam free3_p1=$&value
  let value = vsup*(floor(state/16) % 2)
  alterparam free3_p2=$&value
  reset
  save clk q_free qb_free p0_free p1_free p2_free
  tran 5p 13.4n 0 100p uic
  linearize
  let tclk0 = 0
  meas tran tclk0 when v(clk)=$&half rise=1 td=0.2n
  if tclk0 lt 0.4e-9
    echo "error: no master edge in the divider run from state $&state"
    quit 1
  end

  * Check that the pair settles into its cycles
  let free_errors = 0
  let edge = 4
  while edge le 9
    let idx = floor((tclk0 + edge*per + phase_offset)/step + 0.5)
    let idx_next = idx + floor(per/step + 0.5)
    let q_now = v(q_free)[idx] gt half
    let q_next = v(q_free)[idx_next] gt half
    let qb_now = v(qb_free)[idx] gt half
    let a0 = v(p0_free)[idx] gt half
    let a1 = v(p1_free)[idx] gt half
    let a2 = v(p2_free)[idx] gt half
    let b0 = v(p0_free)[idx_next] gt half
    let b1 = v(p1_free)[idx_next] gt half
    let b2 = v(p2_free)[idx_next] gt half
    let free_errors = free_errors + (q_now eq qb_now) + (q_now eq q_next)
    let free_errors = free_errors + ((a0 + a1 + a2) ne 1) + (b1 ne a0) + (b2 ne a1) + (b0 ne a2)
    let edge = edge + 1
  end
  let startup_failures = startup_failures + (free_errors gt 0)
  let bit0 = state % 2
  let bit1 = floor(state/2) % 2
  let bit2 = floor(state/4) % 2
  let bit3 = floor(state/8) % 2
  let bit4 = floor(state/16) % 2
  echo "$&state,$&bit0,$&bit1,$&bit2,$&bit3,$&bit4,$&free_errors" >> divider_startup.csv
  destroy all
  let state = state + 1
end

echo "alignment_failures = $&failures"
echo "alignment_cases = 48"
echo "startup_failures = $&startup_failures"
echo "startup_cases = 32"

* Report the time points, iterations and CPU time for the CI budget
rusage tranpoints traniter
shell sh $ROOT/benches/cpu_time.sh
.endc

.end
