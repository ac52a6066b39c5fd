* Phase generator

.include spice/decision_capture.spice

.subckt phase_gen clk rst_n dec0 dec1 decr ph0 ph1 phr phd1 phd2
+ word[7] word[6] word[5] word[4] word[3] word[2] word[1] word[0] clk_frame vdd vddl vss

* Clock buffer
* The dividers count on the master falling edge, so one inverter gives their rising edge.
xbuffer clk clkb vdd vss clock_inverter

* Dividers, reset to the state of n mod 6 = 5
xdiv2 clkb rst ph0 ph1 vdd vss tspc_div2
xdiv3 clkb rst phr phd1 phd2 vdd vss tspc_div3

* Decision capture and frame clock, on the logic supply
xcapture clkb rst_n dec0 dec1 decr ph0 ph1 phr phd1 phd2
+ word[7] word[6] word[5] word[4] word[3] word[2] word[1] word[0] clk_frame rst vddl vss decision_capture

* Wire estimates, phases to the clock path
cw_ph0 ph0 vss 15f
cw_ph1 ph1 vss 15f
cw_phr phr vss 15f
cw_phd1 phd1 vss 15f
cw_phd2 phd2 vss 15f

* Wire estimates, inside the block
cw_rst rst vss 5f
cw_clk clk vss 5f
cw_clkb clkb vss 5f

* Wire estimates, word and frame clock to the logic
cw_word7 word[7] vss 10f
cw_word6 word[6] vss 10f
cw_word5 word[5] vss 10f
cw_word4 word[4] vss 10f
cw_word3 word[3] vss 10f
cw_word2 word[2] vss 10f
cw_word1 word[1] vss 10f
cw_word0 word[0] vss 10f
cw_frame clk_frame vss 20f

.ends
