* Free-running dividers for the start-up check

* One divide-by-two and one divide-by-three with reset low, started from flop state
* "state" (bit 0 the divide-by-two's q flop, bit 1 its qb flop, bits 2 to 4 the
* divide-by-three's p0 to p2 flops), each on its own pair of clock drivers from the
* master clock source, which the dividers count on as it falls
.subckt free_dividers clk_src q qb p0 p1 p2 vb vd state=0
.param q_start={vdd*(state - 2*floor(state/2))}
.param qb_start={vdd*(floor(state/2) - 2*floor(state/4))}
.param p0_start={vdd*(floor(state/4) - 2*floor(state/8))}
.param p1_start={vdd*(floor(state/8) - 2*floor(state/16))}
.param p2_start={vdd*(floor(state/16) - 2*floor(state/32))}

* Clock drivers
xclka clk_src clk_mid vb 0 drive_small
xclkc clk_mid clk_free_mid vb 0 drive_small
xclkd clk_free_mid clk_free vb 0 drive_large
.ic v(clk_mid)={vdd} v(clk_free_mid)=0 v(clk_free)={vdd}

* Dividers and their loads
xdiv2 clk_free 0 q qb vd 0 tspc_div2
xdiv3 clk_free 0 p0 p1 p2 vd 0 tspc_div3
cq q 0 18f
cqb qb 0 18f
cp0 p0 0 18f
cp1 p1 0 18f
cp2 p2 0 18f

* Start state, master and slave of each flop, with the clock high so each slave follows its master
.ic v(xdiv2.a_m)={q_start} v(xdiv2.a_s)={vdd-q_start}
.ic v(xdiv2.b_m)={qb_start} v(xdiv2.b_s)={vdd-qb_start}
.ic v(xdiv3.f0_m)={p0_start} v(xdiv3.f0_s)={vdd-p0_start}
.ic v(xdiv3.f1_m)={p1_start} v(xdiv3.f1_s)={vdd-p1_start}
.ic v(xdiv3.f2_m)={p2_start} v(xdiv3.f2_s)={vdd-p2_start}
.ends
