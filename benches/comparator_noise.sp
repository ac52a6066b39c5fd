Comparator input noise
.csparam vsup={vdd}
.options method=gear reltol=1e-4 num_threads=1

* The figure is an estimate: .noise refers the input pair's noise to the input at its integration
* operating point, and an integrator's sinc^2 over the integration window weights it. Latch noise,
* divided by the integration gain, is left out.

.subckt bench_inverter a y vdd vss wn=1u wp=2u
XN y a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 m=1
XP y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 m=1
.ends

Vdd vdd 0 {vdd}
Vss vss 0 0

* integration window from the cell itself at mid-code, clock edge to the latch nodes leaving their precharge
Vclock clock_source 0 pulse(0 {vdd} 100p 20p 20p 1.2n 10n)
Xdrive1 clock_source clock_mid vdd vss bench_inverter wn=2u wp=4u
Xdrive2 clock_mid clk vdd vss bench_inverter wn=8u wp=16u
Vinp source_p 0 0.6005
Vinn source_n 0 0.5995
Rholdp source_p inp 100k
Rholdn source_n inn 100k
Xholdp inp vss cap_cmim w=11.5u l=11.5u m=1
Xholdn inn vss cap_cmim w=11.5u l=11.5u m=1
Cadcp inp 0 50f
Cadcn inn 0 50f
Xdut inp inn clk vdd vss vss vss vss vss vss q qb vdd vss comparator
Cflopq q 0 3f
Cflopqb qb 0 3f
.ic v(q)=0 v(qb)={vdd}

* copy of the cell's input pair and tail at the integration operating point, so keep the sizes in step
* with the cell; the drains sit 0.2 V below the supply and their currents are read as 1 ohm voltages
Vnoise_in gate_p 0 dc 0.6 ac 1
Vgate_n gate_n 0 0.6
XMTAIL stage_tail vdd vss vss sg13_lv_nmos w=12u l=0.13u ng=6 m=1
XMINP drain_p gate_p stage_tail vss sg13_lv_nmos w=20u l=0.2u ng=5 m=1
XMINN drain_n gate_n stage_tail vss sg13_lv_nmos w=20u l=0.2u ng=5 m=1
Vdrain_p drain_supply drain_p 0
Vdrain_n drain_supply drain_n 0
Vdrain drain_supply 0 {vdd - 0.2}
Hsense_p sense_p 0 Vdrain_p 1
Hsense_n sense_n 0 Vdrain_n 1

.control
* integration window
tran 2p 1.2n
let clock_high = v(clk) gt vsup / 2
let latch_low = v(xdut.latch_p) lt vsup - 0.05
let tclock = vecmin(time + (1 - clock_high))
let tlatch = vecmin(time + (1 - latch_low))
let window = tlatch - tclock
set window_s = $&window
setplot const

* input-referred density, weighted by the window and integrated
noise v(sense_p, sense_n) vnoise_in dec 20 1e6 1e11
setplot noise1
let f = frequency
let x = pi * f * $window_s
let weight = (sin(x) / x) ^ 2
let density = inoise_spectrum ^ 2 * weight
let n = length(f)
let lower = density[0, n - 2]
let upper = density[1, n - 1]
let fl = f[0, n - 2]
let fu = f[1, n - 1]
let total = mean((lower + upper) / 2 * (fu - fl)) * (n - 1)
let input_noise = sqrt(total) * 1e6
let window_ps = $window_s * 1e12
echo "window_ps = $&window_ps"
echo "input_noise_uv = $&input_noise"

* Report the time points, iterations and CPU time for the CI budget
rusage tranpoints traniter
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
