Comparator offset trim
.csparam vsup={vdd}
* reltol 1e-3 gives the same decisions as 1e-4 at 10 uV resolution in 60% of the time
.options method=gear reltol=1e-3 num_threads=1

* clock driver of kit inverters
.subckt bench_inverter a y vdd vss wn=1u wp=2u
XN y a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 m=1
XP y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 m=1
.ends

Vdd vdd 0 {vdd}
Vss vss 0 0

* one 1.2 ns strobe; the operating point is the reset phase, which leaves every comparator node
* precharged as it is at the end of a 1.3 ns reset
Vclock clock_source 0 pulse(0 {vdd} 100p 20p 20p 1.2n 10n)
Xdrive1 clock_source clock_mid vdd vss bench_inverter wn=2u wp=4u
Xdrive2 clock_mid clk vdd vss bench_inverter wn=8u wp=16u

* held inputs: the resistor stands for the opened sampling switch, so the
* operating point charges each hold node and the node floats during the decision
Vinp source_p 0 0.6
Vinn source_n 0 0.6
Rholdp source_p inp 100k
Rholdn source_n inn 100k
Xholdp inp vss cap_cmim w=11.5u l=11.5u m=1
Xholdn inn vss cap_cmim w=11.5u l=11.5u m=1

* sub-ADC input estimate
Cadcp inp 0 50f
Cadcn inn 0 50f

Vtrim6 trim6 0 0
Vtrim5 trim5 0 0
Vtrim4 trim4 0 0
Vtrim3 trim3 0 0
Vtrim2 trim2 0 0
Vtrim1 trim1 0 0
Vtrim0 trim0 0 0

Xdut inp inn clk trim6 trim5 trim4 trim3 trim2 trim1 trim0 q qb vdd vss comparator

* capture flop input estimate
Cflopq q 0 3f
Cflopqb qb 0 3f

* start every decision from q low, so a decision left unresolved at the end of the strobe reads low;
* use .ic, because with a nodeset the operating point settles the set-reset latch at its metastable point
.ic v(q)=0 v(qb)={vdd}

.save v(q)

.control
setplot const

* read after the strobe has ended, where the capture flop sees the held decision
set tstep = 10p
set tread = 1.6n

let vcm = 0.6
let half = vsup / 2
let resolution = 10e-6
let codes = vector(128)
let offset = vector(128) * 0
let index = 0
let center = 0
let previous = 0
let previous_code = 0
let halfwidth = 40e-3
echo "code,offset_mv" > trim.csv

while index < length(codes)
  let code = codes[index]

  * set trim bits
  let bit = 0
  let rest = code
  while bit < 7
    let level = (rest - 2 * floor(rest / 2)) * vsup
    alter vtrim{$&bit} dc = level
    let rest = floor(rest / 2)
    let bit = bit + 1
  end

  * bracket the threshold, widening until q differs at both ends
  let lo = center - halfwidth
  let hi = center + halfwidth
  let have_lo = 0
  let have_hi = 0
  let bracket_steps = 0
  while (have_lo = 0) | (have_hi = 0)
    if have_lo = 0
      let trial = lo
    else
      let trial = hi
    end
    let level_p = vcm + trial / 2
    let level_n = vcm - trial / 2
    alter vinp dc = level_p
    alter vinn dc = level_n
    tran {$tstep} {$tread}
    let qlast = v(q)[length(v(q)) - 1]
    set run_plot = $curplot
    setplot const
    let qlevel = {$run_plot}.qlast
    let decision = qlevel gt half
    destroy $run_plot
    if have_lo = 0
      if decision = 0
        let have_lo = 1
      else
        let hi = lo
        let have_hi = 1
        let halfwidth = 2 * halfwidth
        let lo = lo - halfwidth
      end
    else
      if decision = 1
        let have_hi = 1
      else
        let lo = hi
        let halfwidth = 2 * halfwidth
        let hi = hi + halfwidth
      end
    end
    let bracket_steps = bracket_steps + 1
    if bracket_steps > 12
      echo "error: no threshold found for code $&code"
      quit 1
    end
  end

  * bisect the threshold
  while hi - lo > resolution
    let trial = (lo + hi) / 2
    let level_p = vcm + trial / 2
    let level_n = vcm - trial / 2
    alter vinp dc = level_p
    alter vinn dc = level_n
    tran {$tstep} {$tread}
    let qlast = v(q)[length(v(q)) - 1]
    set run_plot = $curplot
    setplot const
    let qlevel = {$run_plot}.qlast
    let decision = qlevel gt half
    destroy $run_plot
    if decision = 1
      let hi = trial
    else
      let lo = trial
    end
  end

  let offset[code] = (lo + hi) / 2
  let offset_mv = offset[code] * 1000
  echo "$&code,$&offset_mv" >> trim.csv

  * predict the next threshold from the mean of the last four steps, which averages out the
  * 10 uV quantization, so most codes need only the two bracket runs
  let slope = 0
  if index > 0
    let slope = (offset[code] - previous) / (code - previous_code)
  end
  if index > 3
    let slope = (offset[code] - offset[code - 4]) / 4
  end
  let previous = offset[code]
  let previous_code = code
  let center = offset[code] + slope
  let halfwidth = 0.005e-3
  let index = index + 1
end

* figures from the code scan
* Higher codes disable trim units on int_n and enable them on int_p, so the offset rises with the code and both spans are positive.
let span_below = (offset[64] - offset[0]) * 1000
let span_above = (offset[127] - offset[64]) * 1000
let steps = vector(127)
let k = 0
while k < 127
  let steps[k] = abs(offset[k + 1] - offset[k]) * 1000
  let k = k + 1
end
let step_max = vecmax(steps)
let offset_mid = offset[64] * 1000
echo "offset_mid_mv = $&offset_mid"
echo "span_below_mv = $&span_below"
echo "span_above_mv = $&span_above"
echo "step_max_mv = $&step_max"

* Report the time points, iterations and CPU time for the CI budget
rusage tranpoints traniter
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
