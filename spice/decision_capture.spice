* Decision capture

.subckt decision_capture clkb rst_n dec0 dec1 decr ph0 ph1 phr phd1 phd2
+ word[7] word[6] word[5] word[4] word[3] word[2] word[1] word[0] clk_frame rst vdd vss

* Local clocks
* A small first inverter keeps the load on the dividers' clock low. clkb_local rises on
* the master falling edge and clk_local on the master rising edge.
xclock_in clkb clock_in vdd vss logic_inverter
xclockb clock_in clkb_local vdd vss clock_inverter
xclock clkb_local clk_local vdd vss clock_inverter

* Reset synchronizer
xsync1 rst_n clkb_local sync vdd vss tspc_flop
xsync2 sync clkb_local rstb vdd vss tspc_flop
xreset rstb rst vdd vss logic_inverter

* Slot enables, high while the phases show state k of the mod-6 count
xslot0 ph1 phd1 enb0 vdd vss logic_nand
xslot1 ph0 phd2 enb1 vdd vss logic_nand
xslot2 ph1 phr enb2 vdd vss logic_nand
xslot3 ph0 phd1 enb3 vdd vss logic_nand
xslot4 ph1 phd2 enb4 vdd vss logic_nand
xslot5 ph0 phr enb5 vdd vss logic_nand
xslotb0 enb0 en0 vdd vss logic_inverter
xslotb1 enb1 en1 vdd vss logic_inverter
xslotb2 enb2 en2 vdd vss logic_inverter
xslotb3 enb3 en3 vdd vss logic_inverter
xslotb4 enb4 en4 vdd vss logic_inverter
xslotb5 enb5 en5 vdd vss logic_inverter

* Channel decisions, loaded on the master falling edge after their own sampling edge
* The falling edge sits 0.975 ns after the decision is valid at slow and 0.775 ns
* before the same comparator's next strobe can change it.
xload0 hold0 dec0 en1 enb1 next0 vdd vss logic_mux
xload1 hold1 dec1 en2 enb2 next1 vdd vss logic_mux
xload2 hold2 dec0 en3 enb3 next2 vdd vss logic_mux
xload3 hold3 dec1 en4 enb4 next3 vdd vss logic_mux
xload4 hold4 dec0 en5 enb5 next4 vdd vss logic_mux
xload5 hold5 dec1 en0 enb0 next5 vdd vss logic_mux
xhold0 next0 clkb_local hold0 vdd vss tspc_flop
xhold1 next1 clkb_local hold1 vdd vss tspc_flop
xhold2 next2 clkb_local hold2 vdd vss tspc_flop
xhold3 next3 clkb_local hold3 vdd vss tspc_flop
xhold4 next4 clkb_local hold4 vdd vss tspc_flop
xhold5 next5 clkb_local hold5 vdd vss tspc_flop

* Reference decisions, loaded on the second master rising edge after their sampling edge
xload6 hold6 decr en2 enb2 next6 vdd vss logic_mux
xload7 hold7 decr en5 enb5 next7 vdd vss logic_mux
xhold6 next6 clk_local hold6 vdd vss tspc_flop
xhold7 next7 clk_local hold7 vdd vss tspc_flop

* Frame clock, high after the rising edges of states 4, 5 and 0
* The next value is ph1 XOR phr, taken as a multiplexer on phr.
xframe_sel phr phrb vdd vss logic_inverter
xframe_next ph1 ph0 phr phrb frame_next vdd vss logic_mux
xframe frame_next clk_local frame vdd vss tspc_flop
xframe_b frame frame_b vdd vss clock_inverter
xframe_out frame_b clk_frame vdd vss clock_inverter

* Frame word, loaded as clk_frame falls after the rising edge of state 1
xword0 hold0 frame_b word[0] vdd vss tspc_flop
xword1 hold1 frame_b word[1] vdd vss tspc_flop
xword2 hold2 frame_b word[2] vdd vss tspc_flop
xword3 hold3 frame_b word[3] vdd vss tspc_flop
xword4 hold4 frame_b word[4] vdd vss tspc_flop
xword5 hold5 frame_b word[5] vdd vss tspc_flop
xword6 hold6 frame_b word[6] vdd vss tspc_flop
xword7 hold7 frame_b word[7] vdd vss tspc_flop

.ends
