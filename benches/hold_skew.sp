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

* Add a shunt at every node, because the tah's bootstrap nodes float at the operating point.
.options rshunt=1e12

* Supplies
* Bench drivers sit on their own supply.
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}

* Master clock through a real buffer
* Hold the clock low for its first 0.6 ns, so that every delay line starts from its hold state.
vclk clksrc 0 pulse(0 {vdd} {first_edge} 25p 25p 600p {period})
xclkbuf clksrc clk vddb 0 clock_buffer

* Phases as the dividers give them
.include benches/ideal_phases.spice

* Codes at mid-code 32
vhi hi 0 {vdd}
vlo lo 0 0

xclock clk ph0 ph1 phr phd1 phd2 hi lo lo lo lo lo hi lo lo lo lo lo
+ track0 track1 trackr trackd1 trackd2 strobe0 strobe1 strober strobed1 strobed2 vdd 0 clock_path

* Samplers on a 50 ohm input near common mode
vinp inpsrc 0 0.602
vinn innsrc 0 0.598
rinp inpsrc inp 50
rinn innsrc inn 50
xtah0 inp inn track0 hold0p hold0n vdd 0 tah
xtah1 inp inn track1 hold1p hold1n vdd 0 tah
xtahr inp inn trackr holdrp holdrn vdd 0 tah
xtahd1 inp inn trackd1 holdd1p holdd1n vdd 0 tah
xtahd2 inp inn trackd2 holdd2p holdd2n vdd 0 tah

* Comparators at trim mid-code 64, the dummies held in reset
xcmp0 hold0p hold0n strobe0 hi lo lo lo lo lo lo dec0 dec0b vdd 0 comparator
xcmp1 hold1p hold1n strobe1 hi lo lo lo lo lo lo dec1 dec1b vdd 0 comparator
xcmpr holdrp holdrn strober hi lo lo lo lo lo lo decr decrb vdd 0 comparator
xcmpd1 holdd1p holdd1n 0 hi lo lo lo lo lo lo decd1 decd1b vdd 0 comparator
xcmpd2 holdd2p holdd2n 0 hi lo lo lo lo lo lo decd2 decd2b vdd 0 comparator
cstrobed1 strobed1 0 20f
cstrobed2 strobed2 0 20f

* Sub-ADC inputs and hold clocks
xadc0 hold0p hold0n 0 adc_load
xadc1 hold1p hold1n 0 adc_load
xadcr holdrp holdrn 0 adc_load
xadcd1 holdd1p holdd1n 0 adc_load
xadcd2 holdd2p holdd2n 0 adc_load
xsub0 strobe0 subclk0 vdd 0 clock_buffer
xsub1 strobe1 subclk1 vdd 0 clock_buffer
csub0 subclk0 0 10f
csub1 subclk1 0 10f

.save v(clk) v(xtah0.gate_p) v(xtah1.gate_p) v(xtahr.gate_p)

.control
tran $&grid $&stop_time 0 $&grid uic
rusage time

* Write the master clock and the three switch gates
set wr_singlescale
set wr_vecnames
option numdgt=8
let master = v(clk)
let gate0 = v(xtah0.gate_p)
let gate1 = v(xtah1.gate_p)
let gater = v(xtahr.gate_p)
wrdata gates.txt master gate0 gate1 gater
.endc
.end
