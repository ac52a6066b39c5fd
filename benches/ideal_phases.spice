* Ideal phases
* A phase high at master edge e lets its sampler hold at edge e + 1, and changes 100 ps after
* a master falling edge, as the dividers' do. Edge e is slot e + 5 of the frame, as in the
* product after reset. The deck sets first_edge and period first.
.param phase_lead={period / 2 - 0.1n}
vph0 ph0src 0 pulse(0 {vdd} {first_edge - phase_lead} 25p 25p {period - 25p} {2 * period})
vph1 ph1src 0 pulse(0 {vdd} {first_edge + period - phase_lead} 25p 25p {period - 25p} {2 * period})
vphr phrsrc 0 pulse(0 {vdd} {first_edge - phase_lead} 25p 25p {period - 25p} {3 * period})
vphd1 phd1src 0 pulse(0 {vdd} {first_edge + period - phase_lead} 25p 25p {period - 25p} {3 * period})
vphd2 phd2src 0 pulse(0 {vdd} {first_edge + 2 * period - phase_lead} 25p 25p {period - 25p} {3 * period})
xph0buf ph0src ph0 vddb 0 clock_buffer
xph1buf ph1src ph1 vddb 0 clock_buffer
xphrbuf phrsrc phr vddb 0 clock_buffer
xphd1buf phd1src phd1 vddb 0 clock_buffer
xphd2buf phd2src phd2 vddb 0 clock_buffer
