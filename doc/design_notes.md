# Design notes

Each entry is a design failure met while building Himtrim, with its cause and the fix. Figures come from `signoff sim` runs of the named bench unless a scratch run is named.

## Clock path

**Plain switched MOS capacitors missed the delay window.** Units of 0.3u NMOS with no fixed load gave a slow-to-fast step ratio of 1.82, and the step shrank with code (1.08 from code 0 to 63), so the range above mid-code at ff, 0 C was only 6.9 ps. The loaded node slows as code grows, and ss at 0 C turned out slower than ss at 105 C. A fixed 60 fF MIM capacitor on the loaded node and 0.5u units brought the ratio to 1.66 to 1.70 and the code non-uniformity to 1.05. Fingered units (ng) are not equivalent to separate units, because the kit scales fringe capacitance by 1/ng, so every unit is its own device.

**The delay-line netlist had the wrong ports.** xschem ships an ideal transmission line called delay_line, and its symbol won over the schematic's pins. The project keeps its own xschem/delay_line.sym and the Makefile puts xschem/ first in the symbol path.

**The operating point failed.** The bootstrap nodes of the track-and-hold float during hold, so the operating point stopped with "timestep too small" at every corner. The whole-circuit benches start from zero with `uic` and release reset after 5 ns.

**The strobe came too late.** Three inverters after the track node gave 120 to 176 ps at tt. One inverter off the track node gives 65 ps at tt, 104 ps at ss, 105 C and 43 ps at ff, 0 C, still after the hold edge at every corner.

**The track window was too short.** A six-inverter chain at L = 0.5u delayed the opening by 956 ps and left 294 ps of track. Four inverters at L = 0.37u give 468 ps of chain and 782 ps of track at tt (481 ps at ss, 105 C).

**The dummy extra delay was too long.** The first pair gave about 200 ps, which moves the dummy instant far from its channel. The pair now adds 57 ps at tt, above the code range plus three sigma.

## Track-and-hold

**The bootstrap bottom plate went to -0.45 V at track start.** The gate node was charged from the bootstrap capacitor while the bottom plate still floated, which put 1.65 V across two gate oxides. The bottom-plate pull-down is now released from a delayed clock, the gate-charging PMOS shrank to 3u and the top-plate recharge PMOS grew to 6u.

**Pulling the bottom plate down at hold start drew current from the input at the sampling instant.** The same delayed clock removes it.

**The bootstrap capacitor recharged to only 1.17 V.** Its pull-downs were too weak, and 6u devices fixed it.

## Comparator

**The offset depended on the previous decision by 0.1 to 0.3 mV.** A NAND set-reset latch loaded the latch nodes differently in its two states. Inverter buffers in front of a NOR latch remove the hysteresis.

**The first trim units made decisions slow.** Units of 0.3u by 0.2u put about 100 fF on each integration node and decisions took over 500 ps at tt. Near-minimum 0.22u by 0.13u units fixed it.

**A comparator still evaluating at the read ruins the held value.** With the strobe high until the hold ends, SFDR of a single channel fell to 33.7 dB and its gain to 0.86 (scratch bench of the track-and-hold). A strobe that returns low 600 ps after the hold edge gave 84.5 dB. The switch driver's strobe is therefore NOR(track, input delayed two stages), which resets the comparator about 0.3 ns before the track opens again.

**The trim step spread 2.7 times between slow and fast against 1.6 allowed.** The input pair ran in strong inversion, because the tail switch collapses and the overdrive is Vcm minus Vth (about 0.13 V at ss, 0 C and 0.33 V at ff, 105 C), and a MOS trim unit's capacitance step grows 1.7 to 3 times from slow to fast by itself, whichever way it is connected. A current-limited tail, weaker or stronger pairs and longer units did not help, because the offset forms at different integration-node voltages (74% below 0.7 V at slow, 67% above it at fast). The unit is now an always-on 0.15u PMOS and a 0.15u NMOS switch from the integration node to a unit node, which puts the switched capacitance low in the swing, where the fast corner integrates least. The span ratio between fast and slow is about 1.1, and the trim rows pass at every corner (offset_trim bench).

**A switched floating junction looked flat only at the operating point.** The operating point charged the floating node near the supply, while after a real decision and reset it starts at vdd minus Vth, where the span fell to 1 to 2 mV and the steps turned non-monotonic. The always-on PMOS gives the unit node a reset path.

**The 63 to 64 step went negative.** Trim enable lines driven by equal drivers bounced with the larger weights. Each weight now has drivers in proportion to it.

**The reset was incomplete at slow.** The pair conducted during reset, so after 1.3 ns the integration nodes reached only 1.00 V of 1.08 V and carried 20 mV of the previous decision. A bench that starts from the operating point hid it. A 1u PMOS now precharges the tail during reset, which holds the pair off, and the integration-node reset PMOS grew to 2u. The same device gives the hold node the same comparator charge before the strobe and after the reset, so the kickback does not stay on the held value.

**The offset search scattered at slow.** Decisions near threshold were still unresolved when q was read. The bench now reads q after the 1.2 ns strobe has ended, and sets the latch with .ic, because a .nodeset left it at its metastable 0.55 V.

## Phase generator and capture

**ph1 came 375 ps after the edge.** qb was an inverter on a 25 fF net. A second flop now gives qb, so ph0 and ph1 have the same delay, with larger flops and a 1.2u/2.4u output inverter. The phase delay at slow is still 270 ps.

**63 of 240 captured bits were wrong at slow.** A local clock buffer delayed the capture clock by 220 ps with a 300 ps edge, past the 250 ps for which a decision outlives the next strobe. The capture flops now run directly on clk, which is why the clock pin of phase_gen presents about 78 fF.

**Shared bench clock edges broke the divider start-up check.** One clock net across many bench drivers gave slow edges. Each divider in the reset bench has its own driver pair.

**Error-controlled steps made the delay steps noisy.** With `tran 10p STOP 0 50p`, each code's hold edge moved by up to 0.5 ps against its neighbours, and rejected steps cost as many iterations as a 5 ps grid. The delay_line bench steps on a fixed 15 ps grid with the trapezoidal rule and trtol=1000, which stays within 0.013 ps a step of a 2.5 ps grid at fast, 0 C. It sweeps every code of both channels in one transient, with the code bits as pulse sources that settle 1.4 ns before their channel's edge, and takes 8.5 to 12 minutes a corner and temperature.

**`meas ... when` keeps seven digits of time.** At 165 ns that quantises a delay to 0.01 to 0.1 ps. Each delay is a trig/targ difference instead.

**A measure named strobe0 hid the node v(strobe0).** The measures are renamed.

**The retime flop's window matters at slow, 105 C.** A phase that changes 94 ps after clk slows the flop's clock-to-q by 18 ps. The phase generator's phases change 87 to 270 ps after the edge, so the retime flop's hold and setup window must be checked against phase_gen's own outputs at every corner.

**A code change settles slowly at slow, 105 C.** With the code bits changing 1.4 ns before the master edge the 31 to 32 step reads 0.33 then 0.50 ps (0.40 and 0.39 ps with one transient a code). Changing them 1.0 ns before gives 1.5 to 2.3 ps of error, and 1.7 ns before 2 to 13 ps. Charge from the code switches on the line's loaded node is the likely cause and is not confirmed. It matters for live dithering of the code and pushes delay_step to 0.500 ps at slow, 105 C.

## Benches

**Whole-circuit transients ran at a 2 ps step.** `tran 2p STOP` caps ngspice's internal step at 2 ps, so a 50 ns run of the front end took 25,000 points and 12 minutes. `tran 10p STOP 0 50p` lets the step follow the edges and took 42 to 65 s for 20 ns (scratch run of the power deck at tt).

**The first decision capture check needed the comparator reset.** In the first whole-circuit run the comparator kicked the held value about 30 mV toward zero at regeneration and left about 10 mV after reset, because the tail node floated at a history-dependent voltage during reset. The tail precharge of the comparator removes the residual, and the strobe now ends before the read.

## Whole circuit

**The held values missed the 5 mV function limit.** The top bench at tt fitted a gain of 0.835 and left 9.18 mV of worst error on both channels, largest where the tone's slope is largest. Two causes were found in scratch runs of the sfdr deck. The strobe, NOR(track, d2) with a 0.7u pull-down, fell only about 150 ps before the track rose, so the comparator was still resetting at the read (33 dB and 8 mV in a single channel at tt). The comparator also left a decision-dependent charge on the hold node. The NOR now takes its second input from the driver's input with a 1.5u pull-down, so the strobe ends as soon as the delayed clock rises, about 380 ps before the read at tt (545 ps at slow, 323 ps at fast), and rises about 127 ps after the hold edge. The comparator's tail precharge grew from 1u to 4u, and a 3u PMOS equalises the integration nodes during reset. The top bench at tt now fits a gain of 0.952 and leaves 1.64 mV of worst error, and the sfdr bench reads 81.8 dB at tt, 72.6 dB at slow and 81.7 dB at fast (sim runs of both benches at reltol=1e-4).

**The n mod 6 classes of a channel differ by 2.9 ps.** With the comparator residual gone the spread stayed. The top bench at tt fits channel 0 at 620.6, 621.7 and 620.3 ps for classes 0, 2 and 4, and channel 1 at 619.8, 619.6 and 622.5 ps for classes 1, 3 and 5. On both channels the late class is the one beside the dummy that samples at n mod 3 = 2, while the class beside the other dummy agrees with the class beside the reference within 0.3 ps. The dummy paths still carry their fixed extra delay, which the revised plan removes. The row class_spread stands in signoff/pending.

**Eight frame-word bits were wrong at slow.** The top bench at slow found 8 of 120 bits that disagree with their held values, in four frames, with held values up to 118 mV. Each wrong bit equals the previous decision of the same comparator (for example, word[7] at 69.2 ns reads the reference's decision of edge 44, -59 mV, in place of edge 47, +118 mV). The capture flop therefore samples before its strobe's decision has resolved and still sees the latch's old state. Consecutive decisions of one comparator mostly share their sign on this tone, so the fault shows only where the sign changes. The row capture_errors stands in signoff/pending until the capture timing at slow is mended.

**Channel-to-reference skew spreads about 13 ps rms over mismatch at tt.** The first 16 samples of the clock_skew deck at tt gave -27 to +21 ps. Track-fall times alone differ by similar amounts, so the clock path's small inverters (1u/2u at L = 0.13u against a 350 ps loaded stage) dominate. The plan's split of 1.0 ps random and 1.0 ps systematic at tt calls for much larger devices in the delay line and the switch driver, which the next step must size.

**Whole-circuit runs are long.** The front end has about 1,650 devices, and 330 ns of the top bench took 37 minutes of one core at tt. The mismatch runs of clock_skew therefore use the sampler core with the dividers alone, without the 360-device decision capture, and a 180 MHz tone that spreads eight samples a channel over the sine, so 29 ns suffice.

## Simulator settings

**reltol=1e-3 added up to 2.5 mV of numerical error to a held value.** On a 45 ns section of the sfdr deck, 1e-3 gave 1.10 mV worst and 0.52 mV rms of difference from a converged run, and 1e-4 gave 0.13 and 0.05 mV. Every sampled bench now runs at reltol=1e-4 through benches/record.spice.

**The tighter tolerance doubled the run time.** KLU brought one clock_skew sample at tt from 4.3 to 3.5 CPU minutes with the same skews to 0.03 ps, so the sampled benches use it. None of them runs .noise, which KLU breaks. The top bench now fits 48 samples a channel over 132 ns instead of 128 over 330 ns. Each channel steps 3/128 of a cycle along the tone's alias at every sample, so 48 samples cover the whole sine with 16 in each n mod 6 class.

## Track-and-hold rework

**The switch conducted 200 ps or more after the track edge.** The bottom plate was released by a slow chain and the gate PMOS was 3u. A series pair now releases the plate three stages after the track edge and grounds it two stages after the hold edge, and MPG is 12u, MZC 2u and MBI 6u. Conduction starts 133 ps after the track pin's 50% point at tt (229 ps at slow), against 217 and 358 ps before. Much of what is left is the track pin's own 190 ps rise at tt, set by the switch driver's NAND stack.

**Releasing the plate with clkb alone dipped it to -0.3 V.** MZC and MZU saw 1.41 V. The release now comes three stages after the track edge.

**A symmetric release chain grounded the plate while MBI still conducted at the hold edge.** That loaded the input at the sampling instant and gave -53 dBc of third harmonic. The asymmetric series pair fixes it.

**A 12u MPG with a 1u control pull-up stayed on at the hold edge** and fed the falling gate from the boosted top plate (about -60 dBc of third harmonic). MZU is now 3u.

**MBZ sees 1.30 V gate to plate at tt and 1.40 V at fast for 30 to 50 ps a cycle.** The plate dips to -0.1 V at track start. The first cut had 1.26 V on the same device. This short overstress of about 0.1 V is not fixed yet.
