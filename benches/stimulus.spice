* Bench stimulus
.csparam vsup={vdd}

* Supplies
* Bench drivers sit on their own supply so the circuit's power reads alone.
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}

* Input tone, 50 ohm a side
* Each deck sets tone_hz before it includes this file.
vsp srcp 0 sin(0.6 0.15 {tone_hz} 0 0 0)
vsn srcn 0 sin(0.6 0.15 {tone_hz} 0 0 180)
rsp srcp inp 50
rsn srcn inn 50

* Master clock and reset through real buffers
vclk clksrc 0 pulse(0 {vdd} 0 25p 25p 600p 1.25n)
xclkbuf clksrc clk vddb 0 clock_buffer
vrst rstsrc 0 pwl(0 0 2.1n 0 2.15n {vdd})
xrstbuf rstsrc rst_n vddb 0 clock_buffer

* Divider reset for benches without the synchronizer, high while rst_n is low
vrsthigh rsthighsrc 0 pwl(0 {vdd} 2.1n {vdd} 2.15n 0)
xrsthighbuf rsthighsrc rst vddb 0 clock_buffer

* Code levels
vhi hi 0 {vdd}
vlo lo 0 0

.options method=gear reltol=1e-3
