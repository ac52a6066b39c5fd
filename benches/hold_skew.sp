Himtrim systematic hold-edge skew of the clock path at mid-code
* Channel 1 and the reference hold together at master edge 4, channel 0 and the reference at
* edges 1 and 7, and the record stops 0.8 ns after edge 7. The measure leaves out edge 1, the
* first hold after the start from zero.
.param period=1.25n
.param first_edge=0.6n
.param grid=10p
.csparam stop_time={first_edge + 7 * period + 0.8n}
.csparam grid={grid}

* Step on a fixed grid with the trapezoidal rule, the truncation-error control off (trtol=1000).
* Every path then takes the same steps about its edge, so the grid error cancels in the skew.
.options method=trap reltol=1e-4 trtol=1000 klu

* Add a shunt at every node, because some drain nodes of the load replicas float while their devices are off
.options rshunt=1e12

.include benches/clock_loads.spice

* Supplies
* Bench drivers sit on their own supply.
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}

* Master clock through a bench buffer
* Hold the clock low for its first 0.6 ns, so that every delay line starts from its hold state.
vclk clksrc 0 pulse(0 {vdd} {first_edge} 25p 25p 600p {period})
xclkbuf clksrc clk vddb 0 source_buffer

* Phases as the dividers give them
* A phase high at master edge e lets its sampler hold at edge e + 1, and changes 100 ps after
* a master falling edge, as the dividers' do.
.param phase_lead={period / 2 - 0.1n}
vph0 ph0src 0 pulse(0 {vdd} {first_edge - phase_lead} 25p 25p {period - 25p} {2 * period})
vph1 ph1src 0 pulse(0 {vdd} {first_edge + period - phase_lead} 25p 25p {period - 25p} {2 * period})
vphr phrsrc 0 pulse(0 {vdd} {first_edge - phase_lead} 25p 25p {period - 25p} {3 * period})
vphd1 phd1src 0 pulse(0 {vdd} {first_edge + period - phase_lead} 25p 25p {period - 25p} {3 * period})
vphd2 phd2src 0 pulse(0 {vdd} {first_edge + 2 * period - phase_lead} 25p 25p {period - 25p} {3 * period})
xph0buf ph0src ph0 vddb 0 source_buffer
xph1buf ph1src ph1 vddb 0 source_buffer
xphrbuf phrsrc phr vddb 0 source_buffer
xphd1buf phd1src phd1 vddb 0 source_buffer
xphd2buf phd2src phd2 vddb 0 source_buffer

* Codes at mid-code 32
vhi hi 0 {vdd}
vlo lo 0 0

xclock clk ph0 ph1 phr phd1 phd2 hi lo lo lo lo lo hi lo lo lo lo lo
+ track0 track1 trackr trackd1 trackd2 strobe0 strobe1 strober strobed1 strobed2 vdd 0 clock_path

* Track loads at the input common mode
vcm cm 0 0.6
xtrack0 track0 cm vdd 0 tah_clock_load
xtrack1 track1 cm vdd 0 tah_clock_load
xtrackr trackr cm vdd 0 tah_clock_load
xtrackd1 trackd1 cm vdd 0 tah_clock_load
xtrackd2 trackd2 cm vdd 0 tah_clock_load

* Strobe loads, the dummies' too
xstrobe0 strobe0 vdd 0 strobe_load
xstrobe1 strobe1 vdd 0 strobe_load
xstrober strober vdd 0 strobe_load
xstrobed1 strobed1 vdd 0 strobe_load
xstrobed2 strobed2 vdd 0 strobe_load

.save v(clk) v(track0) v(track1) v(trackr)

.control
tran $&grid $&stop_time 0 $&grid uic

* Write the master clock and the three track pins
set wr_singlescale
set wr_vecnames
option numdgt=8
let master = v(clk)
wrdata tracks.txt master track0 track1 trackr

* Report the time points, iterations and CPU time for the CI budget
rusage tranpoints traniter
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
