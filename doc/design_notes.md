# Design notes

Each entry is a design failure met while building Himtrim, with its cause and the fix. Figures come from `signoff sim` runs of the named bench unless a scratch run is named.

## Clock path

**Plain switched MOS capacitors missed the delay window.** Units of 0.3u NMOS with no fixed load gave a slow-to-fast step ratio of 1.82, and the step shrank with code (1.08 from code 0 to 63), so the range above mid-code at ff, 0 C was only 6.9 ps. The loaded node slows as code grows, and ss at 0 C turned out slower than ss at 105 C. A fixed 60 fF MIM capacitor on the loaded node and 0.5u units brought the ratio to 1.66 to 1.70 and the code non-uniformity to 1.05. Fingered units (ng) are not equivalent to separate units, because the kit scales fringe capacitance by 1/ng, so every unit is its own device.

**The delay-line netlist had the wrong ports.** xschem ships an ideal transmission line called delay_line, and its symbol won over the schematic's pins. The project keeps its own xschem/delay_line.sym and the Makefile puts xschem/ first in the symbol path.

**The operating point failed.** The bootstrap nodes of the track-and-hold float during hold, so the operating point stopped with "timestep too small" at every corner. The whole-circuit benches start from zero with `uic` and release reset after 5 ns.

**The strobe came too late.** Three inverters after the track node gave 120 to 176 ps at tt. One inverter off the track node gives 65 ps at tt, 104 ps at ss, 105 C and 43 ps at ff, 0 C, still after the hold edge at every corner.

**The track window was too short.** A six-inverter chain at L = 0.5u delayed the opening by 956 ps and left 294 ps of track. Four inverters at L = 0.37u give 468 ps of chain and 782 ps of track at tt (481 ps at ss, 105 C).

**The dummy extra delay was too long.** The first pair gave about 200 ps, which moves the dummy instant far from its channel. The pair now adds 57 ps at tt, above the code range plus three sigma.

## Direct sampling path

The sampling edge now runs from the clk pin through the spine buffer, the sampler's delay line and the edge gate of its switch driver to the track-and-hold. The retime flop, clocked by the delayed clock, only sets the enable. Two more flops take the enable, one on the delayed clock's rising edge (held) and one on its falling edge (armed), and the strobe is held AND (not clock OR armed). It rises a clock-to-q after the hold edge and falls at the next rising edge, with no glitch at either end.

**The edge gate took 49 ps.** Four 1u pull-downs drove the 36u clock pin of the track-and-hold and its wire (clock_skew deck at tt without mismatch, scratch). Eight separate 1u pull-downs take 35 ps.

**The spine slowed every line.** The 8u/4u clock_buffer drove five line inputs and 25 fF, and the path from the spine to the switch took 206 ps at tt against 200 ps. A spine buffer ending in 16u/8u brought it to 187 to 191 ps (clock_skew, four samples at tt).

**The track window opened late at slow.** The series 8u PMOS of the edge gate took 152 ps to raise the track pin at slow, 0 C, on top of the line's late falling edge. 16u and 12u PMOS take 116 ps (scratch probe of one path at slow).

**The delay step grew in the clock path.** The cell bench gave 0.59 ps as the largest step at ss, 105 C, but the whole path gave 0.64 to 0.78 ps there (delay_line bench at slow, 105 C), because the restoring stage and the edge gate follow the loaded node's slope, which changes with code. The units went from 0.52u to 0.40u long.

**The strobe ended before a small decision resolved.** The first strobe lasted for the delayed clock's high half, about 620 ps, and the top bench at tt found 2 of 96 frame-word bits that carried the previous decision, at held values of -2.3 and +4.6 mV. The comparator needs about 750 ps at tt and 460 ps at fast to resolve 4 mV (scratch probe of one path with an input that alternates between +4 and -4 mV). The strobe now comes from a third flop, which takes the enable on the delayed clock's rising edge, and lasts until that clock's next rising edge, 1.18 ns at tt. It ends 475 ps before the track opens again at tt and 384 ps at slow.

**The first sample after reset is wrong.** The dividers rest in the state before slot 0 while reset is held, so channel 0 and the reference stay enabled, their strobe flops hold the enable, and their comparators stay in evaluation until the first real sample. That sample then carries a 10 mV error and the previous decision (top bench at tt, edge 5). The top bench skips the first frame after reset, 7.5 ns, and the calibration logic must ignore the first frame word. Resetting the strobe flops with the dividers would remove it and is not done yet.

**The long strobe cost the slow corner its accuracy.** With the strobe ending at the next rising edge of the delayed clock, the comparator reset only 290 ps before the read at slow, and its reset still moved the held value there by up to 3.3 mV (scratch run of the single-channel harness at slow, 24 ns). sfdr fell from 77.6 dB with the half-period strobe to 36.9 dB at slow, and the top bench at slow fitted 5.93 mV of worst error. The strobe now ends on the spine's rising edge instead of the delayed clock's. A new inverter in the switch driver takes the spine, and its output replaces the delayed clock's inverse in the strobe gate, whose series PMOS grew from 2u to 4u. The three strobe inverters grew to 1.5u/1u, 2.4u/1u and 4u/4u. The strobe now falls 1.45 ns after the hold edge at slow against 1.61 ns, and the comparator has reset 453 ps before the read (501 ps at tt, 523 ps at fast). The held value then moves by at most 0.23 mV between the strobe and the read at slow (same harness). A larger clkb inverter on the delayed clock did nearly as well, but its 2u of extra gate cut the delay span above mid-code at fast, 0 C to 7.98 ps (delay_line bench), so the delayed clock keeps its 1u/0.5u inverter.

**The held common mode starved the comparator at slow.** The switch's charge leaves the hold nodes 68 mV below the input's 0.6 V at slow and 87 mV below at tt, so the comparator's input pair evaluated at 0.53 V, and at ss, 0 C it decided a 50 mV input in 1.0 ns and an 8 mV input not at all within the 1.1 ns strobe (single-channel harness at slow). That is the cause of the capture errors at slow. In a scratch probe of the comparator alone at 0.6 V it decided 4 mV in 740 ps at slow and 472 ps at tt. Of that, the trim bank's load on the integration nodes costs about 190 ps at slow, the tail precharge 65 ps, and a twice wider input pair or tail each about 60 ps (probe of each change alone). Each track-and-hold now lifts its hold nodes after the switch opens, through a 30 fF MIM capacitor a side from a new inverter on clkd, which rises three stages after the hold edge, well after the gate has fallen. The lift is the same on both sides and does not depend on the input, so it moves only the common mode, to 0.61 V at slow and tt and 0.60 V at fast before the strobe. The comparator now decides 200 mV in 356 ps and 6 mV in 631 ps at slow, and 6 to 200 mV in 290 to 360 ps at tt. The comparator itself is unchanged, so its trim and noise rows keep their figures.

**Power stays 0.8 mW over its 3.5 mW.** The front end draws 4.27 mW at tt with the extracted clock path (power bench), 0.15 mW of logic apart. Each block on its own supply in the single-channel harness at tt (two paths at the channel rate) gives where it goes:

| Block | Power at tt |
|---|---|
| spine buffer, driving two lines | 0.33 mW |
| delay line, each | 0.19 mW |
| three flops of a path | 0.04 mW |
| switch driver, each | 0.16 mW |
| track-and-hold at 400 MS/s, each | 0.30 mW |
| comparator at 400 MS/s | 0.16 mW |

Every path and the spine toggle at 800 MHz, so the clock distribution takes about half of the total. The six 2u/0.6u line drivers, long for matching, load the spine with about 75 fF a line. The common-mode lift and the faster strobe added about 0.2 mW. This is not fixed.

**The line spread 0.70 ps channel to reference at tt.** Eight samples of the clock_skew deck at tt split the channel-to-reference sigma of 1.46 ps into 0.70 ps in the line, 0.52 ps in the edge gate, 0.45 ps in the switch and 0.50 ps in the sampler. Six separate 2u/0.6u drivers and two 2u/0.26u pull-downs in the restoring stage, with four times the area, brought the line to 0.60 ps and the total to 1.31 ps, but the drivers put about 300 fF on the spine and the path from the spine to the switch grew to 215 ps. A spine buffer ending in 32u/16u brought it back to 201 ps and the sigma to 1.16 ps, but the sharper input edge cut the range above mid-code at ff, 0 C to 6.05 ps (delay_line bench), so the spine stays at 16u/8u and the path is about 15 ps over its 200 ps budget.

**Stage table.** The 20 mismatch samples of the clock_skew bench at tt in the CI run of this revision, both channels (40 values), split each channel's skew against the reference at their coincident instants. The delays are those of channel 0 in sample 1; the switch turns off where its gate falls through 1.05 V.

| Stage | Delay | Mean, channel minus reference | Sigma |
|---|---|---|---|
| Line, spine to delayed clock | 116.0 ps | -0.13 ps | 0.89 ps |
| Edge gate, delayed clock to track pin | 37.3 ps | 0.00 ps | 0.43 ps |
| Switch, track pin to gate at 1.05 V | 62.9 ps | -0.01 ps | 0.57 ps |
| Sampler, gate to fitted instant | | -1.13 ps | 0.36 ps |
| Whole, fitted | 216.2 ps from the spine | -1.27 ps | 1.39 ps |

The path from the spine to the switch takes 215.2 to 219.7 ps over the samples, against 200 ps, and the sigma of 1.39 ps is above the 0.8 ps design target. The line carries most of it, then the switch. The whole is larger than the 1.2 ps quadrature sum of its parts, so the stages' errors are partly correlated, as a slow line also gives the edge gate a slower input. At slow the whole sigma is 1.85 ps and at fast 1.23 ps, and every one of the 120 values lies within 4.8 ps.

**The channels sample 1.2 to 1.5 ps before the reference without mismatch.** The hold edges and the switch gates of a channel and the reference fall within 0.05 ps of each other at every coincident instant, and their bootstrap capacitors hold the same 1.198 V (clock_skew deck and a scratch probe at tt). The difference lies in the sampler itself. Reading the reference after a channel's hold length instead of at the end of its own moved it by only 0.1 ps. A reference that samples every second edge, like a channel, halved it at 180 MHz (scratch run), so the sampling rate is a likely part of the cause. This is not fixed.

## Track-and-hold

**The bootstrap bottom plate went to -0.45 V at track start.** The gate node was charged from the bootstrap capacitor while the bottom plate still floated, which put 1.65 V across two gate oxides. The bottom-plate pull-down is now released from a delayed clock, the gate-charging PMOS shrank to 3u and the top-plate recharge PMOS grew to 6u.

**Pulling the bottom plate down at hold start drew current from the input at the sampling instant.** The same delayed clock removes it.

**The bootstrap capacitor recharged to only 1.17 V.** Its pull-downs were too weak, and 6u devices fixed it.

## Comparator

**The offset depended on the previous decision by 0.1 to 0.3 mV.** A NAND set-reset latch loaded the latch nodes differently in its two states. Inverter buffers in front of a NOR latch remove the hysteresis at tt. At slow the trip point still moves with the previous decision, which no row limits and no bench measures.

**The first trim units made decisions slow.** Units of 0.3u by 0.2u put about 100 fF on each integration node and decisions took over 500 ps at tt. Near-minimum 0.22u by 0.13u units fixed it.

**A comparator still evaluating at the read ruins the held value.** With the strobe high until the hold ends, SFDR of a single channel fell to 33.7 dB and its gain to 0.86 (scratch bench of the track-and-hold). A strobe that returns low 600 ps after the hold edge gave 84.5 dB. The switch driver's strobe is therefore NOR(track, input delayed two stages), which resets the comparator about 0.3 ns before the track opens again.

**The trim step spread 2.7 times between slow and fast against 1.6 allowed.** The input pair ran in strong inversion, because the tail switch collapses and the overdrive is Vcm minus Vth (about 0.13 V at ss, 0 C and 0.33 V at ff, 105 C), and a MOS trim unit's capacitance step grows 1.7 to 3 times from slow to fast by itself, whichever way it is connected. A current-limited tail, weaker or stronger pairs and longer units did not help, because the offset forms at different integration-node voltages (74% below 0.7 V at slow, 67% above it at fast). The unit became an always-on 0.15u PMOS and a 0.15u NMOS switch from the integration node to a unit node, which puts the switched capacitance low in the swing, where the fast corner integrates least. The span ratio between fast and slow is about 1.1, and the trim rows pass at every corner (offset_trim bench).

**A switched floating junction looked flat only at the operating point.** The operating point charged the floating node near the supply, while after a real decision and reset it starts at vdd minus Vth, where the span fell to 1 to 2 mV and the steps turned non-monotonic. The follower PMOS, on through every reset, gives the unit node a reset path.

**The 63 to 64 step went negative.** Trim enable lines driven by equal drivers bounced with the larger weights. Each weight now has drivers in proportion to it.

**The reset was incomplete at slow.** The pair conducted during reset, so after 1.3 ns the integration nodes reached only 1.00 V of 1.08 V and carried 20 mV of the previous decision. A bench that starts from the operating point hid it. A 1u PMOS now precharges the tail during reset, which holds the pair off, and the integration-node reset PMOS grew to 2u. The same device gives the hold node the same comparator charge before the strobe and after the reset, so the kickback does not stay on the held value.

**The offset search scattered at slow.** Decisions near threshold were still unresolved when q was read. The bench now reads q after the 1.2 ns strobe has ended, and sets the latch with .ic, because a .nodeset left it at its metastable 0.55 V.

**The trim range fell to 8.8 mV at ss, 1.32 V, 0 C.** The followers held the disabled units on the integration node down to |Vthp| and let them go there. At a slow process most of the offset forms low in the swing, which is what gave the slow corner its range, but a higher supply starts the integration higher and the offset forms higher, so less of it falls below |Vthp|. At ss, 0 C the range fell from 12.95 mV at 1.08 V to 8.96 mV at 1.32 V, while at ff, 105 C it fell only from 16.6 to 14.8 mV (crossed corners below). Larger units do not close it, because the largest step, 0.272 mV at ff, 1.08 V, 105 C, passes 0.3 mV before the smallest range reaches 12 mV, and the bank is most of the integration node's capacitance, so wider units raise the range only a little (with a stop after 14 inverters, 0.17u units gave 11.54 mV at tt where 0.15u units gave 11.37 mV). The followers' gates now take unit_stop, which rises ten inverters, a NAND and a driver after the strobe rises, so a disabled unit lets go at a time, or at |Vthp| if the node gets there first. An inverter chain speeds up with the supply while an integration at a fixed input common mode does not, so the time stop gains range at a high supply where the voltage stop lost it. The NAND takes clk directly, so unit_stop falls two gates after the strobe and the units reset with the integration nodes, not late in the reset near the sub-ADC's read. The switches are 0.155u long, which sets the unit step. Every condition below holds the rows (offset_trim bench, `signoff sim` of himtrim.toml with `--at vdd=1.32 --at temp=0` for the 1.32 V, 0 C runs and of benches/crossed.toml for the crossings).

| Condition | Span below | Span above | Largest step |
|---|---|---|---|
| tt | 13.90 mV | 13.68 mV | 0.232 mV |
| slow | 13.85 mV | 13.69 mV | 0.240 mV |
| fast | 17.25 mV | 16.98 mV | 0.280 mV |
| tt, 1.32 V, 0 C | 13.04 mV | 12.83 mV | 0.218 mV |
| ss, 1.32 V, 0 C, wcs | 13.77 mV | 13.53 mV | 0.255 mV |
| ff, 1.32 V, 0 C, bcs | 14.22 mV | 14.00 mV | 0.235 mV |
| ss, 1.08 V, 0 C, bcs | 13.66 mV | 13.54 mV | 0.238 mV |
| ff, 1.08 V, 105 C | 17.38 mV | 17.10 mV | 0.282 mV |
| ff, 1.32 V, 105 C, wcs | 17.49 mV | 17.21 mV | 0.284 mV |
| ss, 1.32 V, 0 C | 14.29 mV | 14.03 mV | 0.268 mV |

The ways tried before are below, each a scratch copy of the comparator netlist run through the same bench (the smaller span and the largest step at ss, 1.32 V, 0 C and at ff, 1.08 V, 105 C). A stop that only follows the voltage cannot track the supply, and a stop that only follows time overshoots at ss, 1.32 V, 0 C unless its delay is long, where the range at tt, 1.32 V, 0 C falls below 12 mV. The switch length then moves every range together.

| Stop of the disabled unit | ss, 1.32 V, 0 C | ff, 1.08 V, 105 C |
|---|---|---|
| Follower gate at vss (before) | 8.82, 0.156 mV | 16.34, 0.272 mV |
| Follower gate at clk, so a unit follows only while enabled | 41.11, 0.828 mV | 61.05, 1.032 mV |
| Follower 0.3u long | 7.17, 0.128 mV | 18.53, 0.310 mV |
| Bank on the latch nodes, follower gate at clk | 6.85, 0.174 mV, 2.1 mV offset at mid-code | 17.86, 0.314 mV |
| Follower gate from an inverter on its own integration node | 5.69, 0.101 mV | 11.48, 0.192 mV |
| Follower gate from 2, 4, 8 or 16 inverters after clk (smaller span only) | 28.47, 25.91, 20.59, 9.69 mV | 20.32, 15.75, 12.82, 13.08 mV |
| Transmission-gate switch, 12 inverters | 25.84, 0.450 mV | 22.11, 0.360 mV |
| NAND release, 12 inverters, 0.15u switch | 12.06, 0.230 mV (11.83 mV at tt, 1.32 V, 0 C) | 16.27, 0.268 mV |
| NAND release, 10 inverters, 0.15u switch | 14.99, 0.290 mV | 16.27, 0.271 mV |
| NAND release, 10 inverters 0.14u long, 0.15u switch | 13.76, 0.261 mV (12.40 mV at tt, 1.32 V, 0 C) | 16.27, 0.270 mV |

The chain draws power at the strobe rate, because unit_stop drives 256 follower gates, and the clk pin now carries the chain's first inverter and one NAND input. The comparator_load replica and the clock path's strobe_load carry the same four devices.

**The time stop cost 5.6 dB of SFDR at slow and 0.18 mW.** The sfdr bench at slow fell from 61.0 dB to 55.4 dB (ci runs of 64d794e and 1862db6), still above 52 dB, with the third harmonic at -55.4 dBc, and at ss, 1.08 V, 0 C with bcs passives from 61.8 dB to 54.3 dB (crossed corners below). A disabled unit keeps the integration node's level at its stop, and that level follows the input, so the units draw a signal-dependent charge when the reset recharges them, and at slow the integration nodes have not fully recovered when the sub-ADC reads the held value. With the follower gates back at vss and everything else unchanged the bench gave 59.6 dB, and with unit_stop also falling as soon as the latch has decided (a NOR of set and reset as a third NAND input), so that the units follow the integration node down to |Vthp| again after the decision, it gave 60.6 dB (scratch runs of the sfdr deck at slow, beside the ci run). That release has not been run through the trim rows and is not in the circuit. The power bench reads 4.51 mW at tt against 4.33 mW before, because unit_stop and the chain toggle at each comparator's strobe rate. The oxide bench at fast finds unit_stop 0.215 V below ground while the integration nodes fall, because the 256 follower overlaps couple their fall onto it faster than the 1u driver holds it, which puts 1.530 V across the driver's gate oxide (ci run of 1862db6). The oxide_stress row was already unmet at 1.491 V, and this is not fixed.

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

**reltol=1e-4 with gear leaves 0.5 to 0.76 mV on a held value in the whole front end.** Against gear at reltol=1e-5 over the first 30 ns of the top bench, the held values differ by up to 0.50 mV at tt and 0.76 mV at slow, most of it a per-channel offset that the fit takes out. The trapezoidal rule at 1e-4 gives 0.30 and 0.36 mV and 30% fewer iterations (scratch runs of the top deck). The 0.3 mV aim for sampled benches is therefore not met by top, sfdr and clock_skew as they run now.

## Track-and-hold rework

**The switch conducted 200 ps or more after the track edge.** The bottom plate was released by a slow chain and the gate PMOS was 3u. A series pair now releases the plate three stages after the track edge and grounds it two stages after the hold edge, and MPG is 12u, MZC 2u and MBI 6u. Conduction starts 133 ps after the track pin's 50% point at tt (229 ps at slow), against 217 and 358 ps before. Much of what is left is the track pin's own 190 ps rise at tt, set by the switch driver's NAND stack.

**Releasing the plate with clkb alone dipped it to -0.3 V.** MZC and MZU saw 1.41 V. The release now comes three stages after the track edge.

**A symmetric release chain grounded the plate while MBI still conducted at the hold edge.** That loaded the input at the sampling instant and gave -53 dBc of third harmonic. The asymmetric series pair fixes it.

**A 12u MPG with a 1u control pull-up stayed on at the hold edge** and fed the falling gate from the boosted top plate (about -60 dBc of third harmonic). MZU is now 3u.

**MBZ sees 1.30 V gate to plate at tt and 1.40 V at fast for 30 to 50 ps a cycle.** The plate dips to -0.1 V at track start. The first cut had 1.26 V on the same device. This short overstress of about 0.1 V is not fixed yet.

## Track-and-hold oxide stress

**The gate charge still came through the plate pull-down.** At track start the top plate charges the switch gate, and the bottom plate must supply the same charge while MBZ and MBD still ground it, so the plate dipped to -0.09 V at fast and MBZ saw 1.40 V gate to drain (scratch run of one track-and-hold at fast, inn = 0.45 V). A series pair now lifts the plate from the input at track start. MLC closes on clk and MLI opens five stages later on clkb_late, so nothing that touches the input switches at the hold edge. With MLC at 4u and MLI at 8u the plate stays at -0.015 V or above, and MBZ sees 1.23 V at tt and 1.34 V at fast in the front end (oxide bench). What is left at fast is the plate's small dip plus the overshoot of clkbd, described below.

**Separate instances slowed the hold edge by 9 ps.** Four 1u NMOS and four 2u PMOS for the clock inverter and four 2u devices for each pull-down gave 81.7 ps from the clk pin to turn-off at tt, against 72.6 ps for the fingered devices. Each single-finger instance carries its own drain and narrow fingers drive less. Two fingers an instance and half as much width again (1.5u and 3u in the inverter, 3u in the pull-down) give 69.5 ps at tt (52.8 ps at fast, against 58.4) with the plate lift in place. At slow the turn-off takes 106.2 ps against 102.3, and 161 ps against 145 ps from the input of the clock driver, because clk now carries 36u of gate against 22u, 8u of it on MLC. This is not fixed (scratch pair bench of two copies on one 8u/4u driver).

**Inverter edges overshoot the rails at fast.** A fast input edge feeds through the gate-drain capacitance and pushes the output 15 to 75 mV beyond the rail for a few picoseconds. At fast the supply is already 1.32 V, so the delay chain of the track-and-hold (MDA to MDD) and every other inverter of the front end exceed 1.32 V gate to drain or gate to source there. This is not fixed.

**The boosted devices carry their gate voltage to the bulk.** MS, MBI and MZG sit on a substrate bulk while their gate rides at the input plus about 1.1 V, which is 1.78 V gate to bulk at tt. Their channel is inverted at that moment, so the oxide itself sees the gate to channel voltage of about 1.1 V, but a figure that counts gate to bulk is set by these devices in every sampler.

## Phase generator on the falling edge

**True-single-phase dividers behind a clock inverter moved the phases 360 to 410 ps after the master falling edge at slow.** The first stage's output floats high while the clock is high, and the large evaluation device's gate dragged it down to 0.6 V as its source fell, so the precharged node discharged slowly. With the clock device on top instead, the precharged node drooped to 0.67 V by charge sharing and the output rose as slowly (scratch probe of phase_gen at slow). The dividers now use static master-slave flops whose slave gate drives the phase line through one inverter, which gives 252 to 386 ps at slow (capture bench, slow). The cells keep the names tspc_div2 and tspc_div3.

**A symmetric 400 ps window around the master rising edge failed at tt and slow.** One clock inverter from the pin, at most 9 fF so that the pin stays at 14 fF with its wire, takes 66 ps at tt and 97 ps at slow to drive about 30 fF of divider clock, and the slave node then needs the local complement clock before it rises. The phases move 161 to 242 ps after the falling edge at tt, 252 to 386 ps at slow and 114 to 165 ps at fast, so the nearest phase edge lies 383 ps, 239 ps and 460 ps before a rising edge. The retime flops sample on their delayed clocks, 90 to 250 ps after the rising edge, so the capture bench checks every phase from 150 ps before to 450 ps after each rising edge, and finds no error at slow (capture bench at slow).

**Capture edges.** Each channel decision is loaded on the master falling edge after the next rising edge, n + 1.875 ns, and each reference decision on the second rising edge after its own, n + 2.5 ns, both through the capture's local clock delay d. The margins below are from the master edge, before d is added to the first column and taken from the second.

| Decision | Valid at slow | Valid at fast | Capture edge | Margin after valid, slow | Margin before next strobe |
|---|---|---|---|---|---|
| Channel | n + 0.9 to n + 2.65 ns | n + 0.35 to n + 2.65 ns | n + 1.875 ns | 0.975 ns | 0.775 ns |
| Reference | n + 0.9 to n + 3.9 ns | n + 0.35 to n + 3.9 ns | n + 2.5 ns | 1.6 ns | 1.4 ns |

The rising edge n + 1.25 ns would leave 0.35 ns at slow and the rising edge n + 2.5 ns only 0.15 ns before a channel's next strobe. The word loads as clk_frame falls after the rising edge of slot 1, between the last channel load at slot 0 plus half a period and the first reload of slot 0 half a period later, so no second hold flop is needed. The dividers reset to the state of n mod 6 = 5, so slot 0 follows the first count by half a period.

**The word check at slow counted 21 wrong bits, all in the first period of a frame.** clk_frame falls about 0.8 ns after the master edge at slow, and the bench read the word from 0.75 ns after that edge, while it was still changing (capture bench, slow). The bench now checks each word from 0.3 ns after clk_frame's own falling edge until that edge a frame later, which is the word's specified window.

**The reset bench failed 12 of 48 cases at tt on its own decision timing.** Its reference decisions changed 1.4 ns after every edge, so a bit lived only 0.1 ns past the second rising edge that loads it, and the capture's local clock is slower than that at tt. The cases where reset made edge 4 slot 0 read the next bit in two word bits (reset_align at tt, before the fix). The channel and reference decisions now change 1.3 ns and 1.9 ns after each edge, which leaves more than 0.5 ns on both sides of every load edge, and the word is compared with the decision read in the middle of that span.

**The reset bench released the synchronizer at once at slow.** It started each synchronizer flop with its precharged node high, but the flops now run on the inverted master clock, which is high at the start, so the third stage evaluated to a released reset and the dividers ran on from their start states (first slot 0 anywhere from edge 0 to edge 7, reset_align at slow). The bench now starts each synchronizer flop evaluated with the reset held.

**clk_frame falls 0.8 ns after its master edge at slow.** It passes the capture's local clock inverters, the frame flop and two inverters, which gives 807 ps at slow, 519 ps at tt and 366 ps at fast (capture bench). A read in the middle of the period found the old value at slow, so both benches read clk_frame 100 ps before the end of each period. The logic reads the word on the rising edge, three periods from either word change, so the delay stays.

**reset_align takes 11.6 to 12.3 CPU minutes a corner.** Each case needs 17.2 ns, because the first whole frame word loads seven periods after slot 0, and the whole phase generator with the free-running dividers is about 520 devices, so a case costs about 15 CPU seconds. This misses the 3 minute aim and is not fixed.

**The dividers and their clock buffer draw 223 uW at tt against the 0.2 mW budget.** The capture bench reads 223 uW on vdd and 157 uW on the logic supply at tt, 174 and 124 uW at slow, and 290 and 216 uW at fast. Five master-slave flops with their local complement clocks switch every period. This is not fixed.

**The capture check accepted a word one frame late.** It compared the frame word with every latency from 0 to 5 frames and kept the one with the fewest misses, so a word that slipped by a frame read as clean. The word of a frame loads as clk_frame falls after slot 1 of the next frame, and the post reads it as clk_frame rises after slot 4, so the post now holds every word against the frame before the one it is read in. In the top bench at tt the reads lie 485 to 489 ps after slot 4 edges and no bit of 102 misses. Held against the frame it is read in, or against two and three frames back, the same words give 22, 16 and 25 misses (top bench at tt, record re-posted).

**The sfdr figure took the largest bin as the carrier.** A spur above the tone would have passed as the carrier. The post now computes the tone's bin from the tone and the channel's 400 MS/s (bin 3 of 128 samples) and refuses a record whose largest bin lies elsewhere, or whose channel skips a sampling edge. The image figure checks its carrier the same way. The sfdr record at tt reads 77.597 dB as before (sfdr bench at tt, record re-posted).

## Delay line for the direct sampling path

**The four-inverter line was far too slow to match.** Its loaded node of 1u/2u devices took about 350 ps, so a 1 to 2.6% spread a stage gave several ps of skew. The cell is now two inversions. Six separate 1u/0.3u NMOS pull the loaded node n1 down on the sampling edge, and six separate 2u PMOS restore it to out. The scratch cell bench (tests/cases/delay_line_cell.sp, 20 fF and two 2u/1u inverters on out, an 8u/4u source) gives 78.9 ps at tt and mid-code, 46.1 ps of it in the loaded stage and 32.7 ps in the restoring stage.

**Short units gave too little step for the load they put on n1.** The step a unit adds is its on-off difference over the driver current, while the loaded delay is the whole node capacitance over the same current, and a 0.4u/0.26u unit carries an off-state capacitance near 40% of its on-state one. At tt it needed 68 ps of loaded delay for a 0.6 ps step (scratch probe of the line at tt). Units of 0.15u by 0.55u carry far less overlap against their channel, and give steps of 0.39 to 0.43 ps at 46 ps.

**Thick-oxide units compressed the step but made the line slow.** 0.5u/0.45u sg13_hv_nmos units form their channel only in the upper part of the swing, and gave a slow-to-fast ratio of 1.27 on the 31 to 32 step. Their off-state capacitance is as large as their step, so the loaded stage took 69 ps and the cell 109 ps at tt, and the difference of two copies spread 1.17 ps over 16 samples (scratch probes at tt, ff at 0 C and ss at 105 C). The core units are used instead.

**A weak pull-up left n1 short of the rail at ss, 1.08 V, 105 C.** With one 1u driver PMOS the track edge took 580 ps, the next sampling edge started from below the rail, and the range above mid-code fell to 1.4 ps (scratch probe at slow, 105 C). Two 2u PMOS recover n1 within 460 ps at that point.

**A single small NMOS in the restoring stage spread the edge.** Its threshold shift on the slow n1 edge gave 0.62 ps of a 1.17 ps difference between two copies (scratch probe, 16 samples at tt). The pull-down is now two separate 0.5u/0.5u NMOS, weak enough to barely fight the PMOS, and the restoring stage spreads 0.31 ps.

**The weak pull-down closed the track window at slow.** In the clock path the delayed clock fell 800 ps after the master falling edge at slow, 0 C, so the track pin was high for only 135 ps of its 625 ps and sfdr read 56.1 dB at slow (sfdr bench at slow). Two 1u/0.13u pull-downs and two 4u pull-ups on n1 move that edge to 190 ps and give a 484 ps window at slow, 0 C (scratch probe of one path). The stronger pull-down fights the sampling edge and raised the largest step at ss, 105 C to 0.631 ps, so the units are now 0.52u long instead of 0.55u. The cell bench then gives 0.591 ps as the largest step at ss, 105 C and 8.51 ps above mid-code at ff, 0 C. The table below is for the earlier sizes.

| Point | Below mid-code | Above mid-code | Steps | Delay at mid-code |
|---|---|---|---|---|
| ff, 1.32 V, 0 C | 10.03 ps | 8.97 ps | 0.281 to 0.331 ps | 55.2 ps |
| ff, 1.32 V, 105 C | 11.67 ps | 10.36 ps | 0.323 to 0.386 ps | 64.0 ps |
| tt, 1.2 V, 0 C | 12.58 ps | 11.67 ps | 0.371 to 0.408 ps | 76.1 ps |
| tt, 1.2 V, 27 C | 13.24 ps | 12.18 ps | 0.385 to 0.430 ps | 78.9 ps |
| tt, 1.2 V, 105 C | 14.87 ps | 13.30 ps | 0.415 to 0.489 ps | 86.3 ps |
| ss, 1.08 V, 0 C | 14.71 ps | 13.64 ps | 0.432 to 0.473 ps | 111.7 ps |
| ss, 1.08 V, 105 C | 18.00 ps | 16.40 ps | 0.514 to 0.584 ps | 120.2 ps |

**The slow-to-fast step ratio is 2.08, against an aim of 1.8.** The largest step at ss, 105 C is 0.584 ps, 0.016 ps inside the row, and the smallest at ff, 0 C is 0.281 ps. The units form their channel over most of the swing at every corner, so they compress little. This is not fixed.

**Two copies from one source differ by 0.65 ps rms at tt, against an aim of 0.5 ps.** 16 samples give 0.51 ps in the loaded stage and 0.31 ps in the restoring stage (scratch match bench). The six 1u/0.3u drivers dominate. This is not fixed.

**The line draws 132 fF of switched capacitance from its supply at tt,** which includes the 20 fF and the two inverters on out, and its input adds about 39 fF to the source. This is not fixed against the 150 fF aim.

**A code change moves the edge it lands on.** A change ending just before the sampling edge, with n1 still high, shifts that edge by up to 6.3 ps at tt and 11.3 ps at ss, 105 C for 0 to 63, and by up to 0.76 ps for the 31 to 32 carry. The next edge, one period later, matches a line held at the new code (scratch settle bench at tt and at slow, 105 C). The calibration logic must therefore change codes away from the sampling edge, or ignore the edge that follows a change.

## Crossed corners

Each block's shortest bench ran once outside CI at the crossings of the process, supply, temperature and passive ranges, through benches/crossed.toml with `signoff sim`. The delay line ran at each crossing's own temperature only. The comparator and capture runs used the cells of this revision's comparator and phase generator, the delay line and sfdr runs its final clock path and track-and-hold.

| Bench, figure | ss, 1.08 V, 0 C, bcs | ff, 1.08 V, 105 C | ff, 1.32 V, 105 C, wcs | ss, 1.32 V, 0 C |
|---|---|---|---|---|
| offset_trim, span below and above mid-code, largest step | 13.66, 13.54, 0.238 mV | 17.38, 17.10, 0.282 mV | 17.49, 17.21, 0.284 mV | 14.29, 14.03, 0.268 mV |
| delay_line, span below and above mid-code, largest step | 12.72, 11.89, 0.469 ps | 12.96, 11.77, 0.483 ps | 10.25, 9.07, 0.409 ps | 10.33, 9.55, 0.390 ps |
| sfdr | 54.3 dB | 76.5 dB | 82.8 dB | 79.9 dB |
| capture, wrong bits and phase errors | 0, 0 | 0, 0 | 0, 0 | 0, 0 |

**The earlier trim bank missed the range at ss, 1.32 V, 0 C.** The bank whose units stopped at |Vthp| gave 12.95, 12.76 and 0.227 mV, 16.60, 16.34 and 0.272 mV, 14.82, 14.58 and 0.244 mV, and 8.96, 8.82 and 0.156 mV at the four crossings in the order of the table, while the three locked corners gave 13.1 mV or more. The offset_trim row above is the comparator whose units stop at a time (see the comparator). The case is kept as three project rows, trim_span_below_cold_high_supply, trim_span_above_cold_high_supply and trim_step_cold_high_supply, which run offset_trim at 1.32 V and 0 C at every corner. The delay_line and sfdr rows of the table were rerun with it on the clone of the ci run of 1862db6 (the delay line as Magic extracts it). Before, with the schematic clock path and the earlier comparator, the delay_line crossings gave 14.03, 12.93 and 0.479 ps, 14.17, 12.92 and 0.498 ps, 11.07, 9.34 and 0.410 ps, and 11.12, 9.93 and 0.388 ps, and sfdr 61.8, 65.6, 80.1 and 77.9 dB. The capture bench holds no comparator and was not rerun.

**SFDR fell to 35.6 dB at ss, 1.08 V, 0 C with bcs passives.** The gain dropped to 0.910 and the error followed the signal up to 7.3 mV. That run used the strobe that lasted until the next rising edge, whose late comparator reset also brought the slow corner down to 36.9 dB. With the strobe ending on the spine edge and the held common mode lifted (see the direct sampling path), the same crossing gives 61.8 dB (sfdr bench with benches/crossed.toml), so the late reset was the cause. With the timed trim stop the same crossing reads 54.3 dB (see the comparator).

The configuration is kept in benches/, because CI runs every configuration in signoff/ whole. Rerun with the post that checks the carrier bin, the crossing at ss, 1.08 V, 0 C with bcs passives read 61.774 dB with the earlier comparator (sfdr bench with benches/crossed.toml).

## Clock path layout

layout/clock_path.tcl draws the four leaf cells, one sampler path and the clock path in one Magic run and writes their GDS and .mag files to build/layout. `make -f layout/layout.mk layout` runs it and renders build/layout/clock_path.png. The faults below showed in `signoff run signoff/dev_layout.toml --only drc,lvs` on a scratch configuration of kind analog, whose logs are in build/signoff/dev_layout.

**The first delay line shorted n1 to both rails.** Every drain got 0.4 um more metal 1 for the least metal area, and on the 2u and 4u drivers that reached the rails. Only drains narrower than 1 um are lengthened now.

**The dummy units at the right end of the capacitor rows floated.** Their ties ran to a vss line at the far end of the cell, past the code switches, instead of the end of the rows. The second vss line now stands at the end of the rows.

**The enable and clock straps of the switch driver stood 0.11 um apart (M1.b).** Every gate strap had been widened to 0.4 um for its metal area, which its 0.74 um height already gives. Straps now take the width of their contacts.

**The series nodes x1 and y2 of the retime flop fell below the least metal 1 area (M1.d).** Each is a single contact column, so both are lengthened by 0.4 um away from the gate straps.

**A rerun kept the previous run's instances.** Loading a cell read its saved .mag, and erasing its paint left the old subcells, which overlapped the new ones and gave contact bars (CntB) in the clock path. The script now deletes a cell's saved file before drawing it.

**The power trunks missed every path, and the spine buffer's well came within 0.2 um of the reference delay line's (NW.b).** The clock path mapped points of a path as if its origin were its box corner, which lies 0.8 um away. LVS then found vdd and vss without any devices. Every point is now mapped through the placed box.

**The spine tap's metal 2 pad left a notch beside the spine buffer's drain strap (M2.b).** The pad now runs along the buffer's output connector.

**The clock path netlist holds its estimated wire loads as ideal capacitors, which the match refuses.** The script copies spice/clock_path.spice without its cw lines to build/layout/clock_path.spice for the match. The drawn wires replace those estimates once the extracted clock path is simulated.

Extracted wiring on the nets of interest, as totals of every extracted capacitor on the net, against the estimates that spice/clock_path.spice adds to its schematic (signoff extract, build/extracted/clock_path.spice):

| Net | Extracted | Estimate | Spread over the five paths |
|---|---|---|---|
| spine | 30.9 fF | 25 fF | one net |
| delayed clock of each path | 12.9 fF | 3 fF | 12.90 to 12.95 fF |
| track of each path, to the block edge | 5.9 fF | 10 fF to the tah | 5.86 to 5.87 fF |
| strobe of each path, to the block edge | 1.6 fF | 5 fF to the comparator | 1.60 to 1.63 fF |
| n1 of each delay line | 31.3 fF | none | 31.30 to 31.32 fF |

**Each delay line's n1 carries 31 fF of wiring that the schematic never had.** n1 runs along both unit rows on metal 1 and drops to them on metal 3. 21 fF of its wiring goes to the supplies and 9 fF to the code switch outputs. The redraw below cuts it to 20 fF.

**n1 carried 31 fF because each unit row had its own gate strap beside a vss line, and every gate its own contact.** Moving the two straps to metal 2 over the units left 27.9 fF, as every gate then needed a metal 1 pad and a via. The two units of a slot now share one poly line and one contact, on a single metal 1 strap midway between the rows and more than 2 um from either rail. Row b's loops face the bus channel below it, and row a's loops face the vss rail and drop to the channel on metal 3. The slot under bit 0, which row b leaves empty, keeps the same poly line, so every live unit sees the same wiring. n1 now carries 20.0 fF, of which 8.4 fF goes to vss, 2.1 fF to vdd and 8.3 fF to the code switch outputs, mostly the units' own poly beside their contacts (signoff extract on dev_layout). The delayed clock still carries 13.0 fF. About 3 fF of it is the 42 um run on metal 4 from the line's output to the driver, whose length the placement sets, and the rest lies in the driver's and flops' gate wiring.

**The switch driver's strobe group no longer matched its schematic.** The strobe gate's series PMOS and the strobe buffer grew, and the gate now ends the strobe on the spine's inverse from a new inverter, with the spine as a new port, so LVS refused the drawn driver (signoff run on dev_layout_cp). The group is redrawn from the new netlist, and the buffer's last NMOS is drawn as 2u fingers, as 4u does not fit under the driver's n row. Each path carries the spine from its tap to the driver on metal 4, 0.8 um above the tap's row because the held riser's pad sits on that row, and drops to the inverter on metal 5. The spine then carries 52.9 fF of wiring against 30.9 fF before, 2.1 fF of it to each path's clkb, whose riser runs 0.66 um beside the spine's drop (signoff extract on dev_layout).

**The delay span misses at fast, 0 C on the extracted clock path.** The delay_line bench on the extracted path gives these figures, with the schematic's from the CI run in brackets (signoff run on dev_layout_cp, in a copy of the deck without its .include and with 2 ns after the last edge). The deck has changed since the CI run, with one warm-up edge and the reference and dummy paths held disabled, and it has not been run on the schematic since.

| Corner | Span below mid-code | Span above mid-code | Largest step | Smallest step | Strobe interval |
|---|---|---|---|---|---|
| tt, 0 C | 9.66 ps (11.61) | 9.45 ps (10.28) | 0.363 ps (0.407) | 0.265 ps | 207.3 ps (199.3) |
| tt, 105 C | 12.29 ps (14.12) | 11.02 ps (12.94) | 0.443 ps (0.503) | 0.332 ps | 215.6 ps (205.3) |
| slow, 0 C | 11.96 ps (14.03) | 11.27 ps (12.93) | 0.441 ps (0.479) | 0.313 ps | 347.0 ps (337.1) |
| slow, 105 C | 15.25 ps (17.63) | 14.08 ps (16.15) | 0.534 ps (0.596) | 0.413 ps | 345.7 ps (331.6) |
| fast, 0 C | 7.27 ps (8.88) | 7.88 ps (8.30) | 0.318 ps (0.357) | 0.201 ps | 139.8 ps (133.4) |
| fast, 105 C | 9.17 ps (11.07) | 8.68 ps (9.34) | 0.375 ps (0.411) | 0.236 ps | 151.2 ps (143.7) |

These runs had the driver before its spine input, whose clkb inverter of 2u and 1.5u loaded the delayed clock. With the present driver the bench gives 16.14 ps below and 14.76 ps above mid-code, a largest step of 0.566 ps and a strobe interval of 353.7 ps at slow, 105 C, and 9.06 ps, 6.76 ps, 0.360 ps and 144.0 ps at fast, 0 C (signoff sim on dev_layout_v3). The step row holds everywhere, but the span above mid-code misses 8 ps at fast, 0 C by 1.24 ps. The wiring on n1 costs span and step alike. At slow, 105 C the first layout, with 31 fF on n1, gave 14.35 ps, 13.38 ps and 0.511 ps, so each fF there costs about 1% of the span. The layout can still give back the 10.5 fF of n1 wiring to the supplies, which would recover about 10%, not the 16% that the span above mid-code needs at fast, 0 C. The span there moved from 7.88 ps to 6.76 ps with the driver alone, while the span below grew from 7.27 ps to 9.06 ps, so the driver's change bears on the split between the two. This is not fixed.

**An unmirrored channel 1 moves the hold-edge skew by 0.02 to 0.05 ps.** The hold_skew bench gave 0.022 ps at tt, 0.088 ps at slow and 0.010 ps at fast on the drawn clock path, and 0.051, 0.136 and 0.031 ps with channel 1 drawn unmirrored (signoff sim on scratch configurations of the two layouts). Every path is the same cell, and channel 1's spine tap lies 22.65 um from the feed when mirrored and 23.0 um when not, against 23.0 um for channel 0, so the unmirrored channel removed an asymmetry rather than adding one and no row could catch it. The planted fault is now a track wire that breaks the mirror (see the clock path's own benches below).

## Clock path on its own

**The clock path's benches loaded it with cells that have no layout.** The hold_skew and delay_line benches of signoff/clockpath.toml placed five track-and-holds, comparators and sub-ADC clock buffers on the drawn block, so signoff judged their rows on the schematic only. Both benches now place the clock path and nothing else that has a layout. The master clock and the phases come through a two-inverter buffer of kit devices, and benches/clock_loads.spice holds the loads. Each track pin drives `tah_clock_load`, which has the tah's devices gated by clk at their own sizes (the four clkb inverters, the bootstrap control and the lift switches) and the gates that clkb and ctl drive. Each strobe pin drives `strobe_load`, which has the comparator's devices on clk and the two stages of the sub-ADC clock buffer. Every path carries the same loads, the dummies included. The hold skew is read where the track pin falls through half the master clock's swing, and the delay deck is benches/clock_path_delay.sp, with the grid, tolerances and code sequence of benches/delay_line.sp.

On the same extracted netlist the two benches agree as below (signoff sim on signoff/clockpath.toml before and after the change, both on Magic's unmerged extraction). At fast, 0 C the new deck's hold edges are 0.26 to 0.35 ps later, and every step agrees within 0.007 ps except the step from code 9 to 10 of each channel. There the step jumps by 0.03 to 0.05 ps from one code to the next in both benches, and the later edge moves that jump by one code, so that step differs by 0.034 ps (channel 0) and 0.038 ps (channel 1). The row's figure moves by 0.001 ps.

| Figure | Old bench | New bench | Difference |
|---|---|---|---|
| hold_skew, tt, channel 0 | -0.0124 ps | -0.0017 ps | +0.011 ps |
| hold_skew, tt, channel 1 | -0.0223 ps | -0.0106 ps | +0.012 ps |
| delay_line, fast, 0 C, span below | 9.062 ps | 9.074 ps | +0.012 ps |
| delay_line, fast, 0 C, span above | 6.764 ps | 6.765 ps | +0.001 ps |
| delay_line, fast, 0 C, largest step | 0.360 ps | 0.361 ps | +0.001 ps |
| delay_line, fast, 0 C, smallest step | 0.204 ps | 0.203 ps | -0.001 ps |
| CPU time, hold_skew, tt | 112.6 s | 87.6 s | -22% |
| CPU time, delay_line, fast, 0 C | 1154 s | 1041 s | -10% |

The new hold_skew bench gives 0.011 ps at tt, 0.017 ps at slow and 0.008 ps at fast, and the new delay deck 16.15 ps below and 14.77 ps above mid-code with a largest step of 0.566 ps at slow, 105 C, as the old bench did.

**The planted layout fault is a track wire that breaks the mirror.** Channel 1's track leaves its path at the block edge, drops to metal 1 and runs 49 um out and 48 um back, and the track1 pin sits at the end (tests/cases/faults/track_detour.patch). The patched layout passes DRC and LVS. The fault moves the hold skew as below (signoff sim on a scratch configuration of the patched layout).

| Corner | Drawn | With the detour | Moved by |
|---|---|---|---|
| tt | 0.011 ps | 1.789 ps | 1.80 ps |
| slow | 0.017 ps | 2.679 ps | 2.70 ps |
| fast | 0.008 ps | 1.521 ps | 1.53 ps |

**A 100 um detour adds far less than 6 ps.** The track net carries 6.11 fF of wiring on every path. The same detour on metal 3, the track wire's own layer, adds 4.37 fF and moved channel 1 by 1.05 ps at tt and 0.91 ps at fast, inside the 1.0 ps row there. On metal 1 it adds 7.35 fF. The track pin's fall moves by about 0.24 ps per fF at tt, 0.21 ps at fast and 0.37 ps at slow, so the 6 ps that was expected would need about 25 fF.

## Short delay and reset benches

**The delay_line bench simulated loads that never reach a channel's edge.** It ran five samplers and five comparators held in reset on the hold nodes, and took 13.2 CPU minutes at tt, 0 C on one core here (14 to 15 minutes a run in the CI run). The bench now keeps the whole clock path, the two channel samplers on their track pins, and each channel strobe's load as in the sampler core, a comparator and the sub-ADC clock buffer. The reference and dummy paths are held disabled, so their lines still toggle on the spine and their drivers still load their delayed clocks, and their samplers and all comparators on the hold nodes are gone. In scratch probes at tt, holding those paths still moved the channels' hold edges by 0.02 ps, and a comparator input of 200 mV instead of the held value moved the strobe by 0.02 ps. Each channel warms up for one hold edge instead of two, from the operating point, and the run stops 1.5 ns after the last edge. Against the CI run of the old bench on the same netlists, the spans agree within 0.012 ps, the worst step within 0.001 ps and every step within 0.003 ps at all six points, tt, slow and fast at 0 C and 105 C. A run takes 7.5 to 9.4 CPU minutes on a busy machine, against 13.2 for the old bench there (delay_line runs on copies of the CI netlists).

**The 20 fF strobe estimate made the strobe interval 13 to 22 ps short.** A comparator clock pin and the sub-ADC clock buffer load each channel strobe in the sampler core, and they make the strobe rise later than 20 fF does. On the CI netlists strobe_interval_ps reads 146.2 ps instead of 133.4 ps at fast, 0 C, the shortest point, and 13 to 22 ps more than before at the other five. The 20 fF loads on the dummy strobes in the sampler core are the same estimate.

**A coarser grid moved the spans.** A 25 ps grid at reltol=1e-3 moved the spans at fast, 0 C by 0.63 and 1.95 ps, and a 20 ps grid at reltol=1e-4 by 0.27 and 0.50 ps while it saved no CPU time (scratch runs c25 and c20). The grid stays at 15 ps.

**The delay_line bench still takes about twice its 4-minute share.** Five delay lines of 91 devices each stay on the spine, and the grid cannot grow, so each run costs 7.5 to 9.4 CPU minutes. This is not fixed.

**Parallel copies did not shorten reset_align.** Eight runs, one for each release phase, of six phase generators (one for each divider start state) and four free-running divider pairs, took 114 CPU seconds a run at tt, about 15 minutes a corner and no less than the 48 cases in sequence (scratch run at tt, stopped after the first run). The cost follows devices times time points, and each case's phase generator keeps all of its 411 devices because the first frame word is checked. The free-running dividers ride along in every case and make the run about a fifth longer. The bench is unchanged and still takes 12 to 15 CPU minutes a corner. This is not fixed.

**reset_align ran the free-running dividers in every case.** A profile of the bench at tt (one core, `rusage all` after every transient) gave 48 transients of 17.2 ns, each after a deck reload, on 531 MOS (phase generator 409, free-running dividers 112, bench drivers 10), with 48,929 time points (17% rejected) and 208,698 Newton iterations. Device evaluation took 84% of the time and the 48 reloads 8%, and no step ever reached the 100 ps maximum. The bench now simulates the alignment cases on the phase generator alone, with the free-running dividers' clock drivers kept on the master clock as its load. The 32 divider start states run once each, one pair a state on its own clock drivers in a 13.4 ns run, where the old bench ran 48 cases over those 32 states. The release phase is moved between runs by `alter` on its PWL source, so six reloads replace 48. Each case ends once its last read is in, and it integrates with the trapezoidal rule at the same reltol=1e-3, which takes 20% fewer iterations than gear and rejects 10% of the points instead of 17%, and moves the phase edges by about 7 ps, with no read within 200 ps of an edge. Every case's first slot 0, phase errors, word errors and result agree with the old bench at tt and slow, both rows read 0 failures at tt, slow and fast, and with two faults planted in scratch copies (the channel decisions swapped, the divide-by-three's self-correction removed) both benches report the same failure in every case and the same error count in every divider state. The bench took 789 CPU s at tt and 774 s at slow against 1425 s and 1344 s for the old one, run side by side on the shared machine. Looser variants (trtol 15, reltol 3e-3, chgtol, vntol and abstol) saved 3 to 30% by moving the edges 6 to 30 ps, and bypass and smooth decision edges saved nothing or changed the stimulus, so all were left out.

## Short skew bench

**The clock_skew bench took 4.2 CPU minutes a sample.** It recorded 23.5 ns, skipped 6 ns and fitted six held values a channel against the tone (1994 s for eight samples at tt). The bench now compares each channel with the reference at its two coincident instants only, one on a rising and one on a falling zero crossing of the tone, so the offset difference cancels and the gain difference does not enter. It starts from a set state and stops at 14.1 ns after edge 10. One sample took 116 s at tt (929 s for eight), 70 s at slow and 96 s at fast, on a machine shared with other runs. That is 2.1 times shorter, but still above the 30 s share of the budget.

**A pure tone cannot put both channels on both slopes.** A channel samples every second edge, so a tone that crosses zero at both of one channel's coincident instants with opposite slopes sits at a peak at the other channel's. The tone's phase now steps between samples, 0.8 to 1.0 ns after a master edge, when every sampler holds and none is read.

**A held value keeps 0.16% of the sample before it.** With the samples before the pairs at ±162 mV, the first stepped tone gave +0.33 ps on channel 0 and -0.30 ps on channel 1 without mismatch, signs that follow those earlier samples. With the earlier samples at one level for both pairs of a channel, both channels read -0.02 ps, and the offsets left by earlier samples at 0.87 and 0.5 of full scale (+0.40 and +0.23 mV) give the coefficient. A sine fit reads this memory as a phase, about -1.0 ps for a channel against the reference at 466.7 MHz, which is the systematic part of the old bench.

**The first hold after a cold start was 0.3 to 0.55 mV off.** The bootstrap capacitors reached only 1.188 V by the first track, against 1.198 V in steady state (scratch probe at tt). The harness now starts every hold node at 0.6 V and every bootstrap top plate at the supply, and the pair at edge 1 then matches the same pair twelve edges later within 0.014 mV.

**The late read moved with the comparator.** From about 300 ps after the hold edge the strobe moves the held value by several mV, and a mismatched hold node drifts by 1 to 2 mV/ns. The bench reads 120 ps after the switch gate passes 1.05 V, where the value is flat within 0.01 mV without mismatch, and the post fails a read where it moves more than 0.2 mV within 20 ps.

**The common-mode lift moved mismatched held values at the read.** In the CI run of the present circuit, 4 of the 60 clock_skew samples (fast 1, 9 and 14, tt 14) stopped in the post, because a held value moved by 0.21 to 0.29 mV within 20 ps of its read. With mismatch the lift steps the two sides of a hold node slightly apart while it rises, 120 to 200 ps after the hold edge, so a held value drifts by up to 7 mV/ns there. No fixed read time between 70 and 160 ps after the gate passed 1.05 V read every sample, and the skews read at 100, 120 and 140 ps agree within 0.014 ps, because both reads of a pair drift alike. The post now accepts 0.4 mV within 20 ps, which still refuses a 20 mV/ns droop, the switch turning off and the strobe's kick. Re-run on the 60 waveforms of that CI run, it reads every sample, from -4.17 to 3.30 ps.

**Loose time steps shifted every edge.** Against reltol=2e-5, trtol=25 left held values up to 1.5 mV off but the channel-to-reference differences within 0.11 mV and the skews within 0.05 ps (two samples at tt). trtol=50 put one skew 0.17 ps off, and trapezoidal integration 0.1 to 3.5 ps.

**The tone's zero crossing missed the instant at slow.** The instant lies 374 ps after the clock source's edge at tt, 564 ps at slow and 293 ps at fast, so a fixed zero put the slow pairs 190 ps off and the fast ones at ±71 mV, where the memory no longer cancels (±0.15 ps). The harness now sets the zero from the supply, and the post refuses a pair more than a tenth of full scale from zero.

**The short bench reads about 1 ps later than the fitted one.** On the same netlists and mismatch samples, the channel-to-reference skew differs as below (old: the fitted bench of 23.5 ns, new: the coincident pairs). The line, edge-gate and switch stages agree within 0.12 ps in every run, so the whole difference lies in the sampler stage, where the fit reads the held value's memory of the sample before as a phase. Over the eight values at tt the difference is +0.99 ps with a spread of 0.15 ps, and two samples rerun after the switch driver's strobe changed gave +0.91 to +1.43 ps. Without mismatch the short bench puts both channels within 0.15 ps of the reference at every corner, while the fitted bench put them 1.1 to 2.5 ps early, and 1.4 ps apart at slow.

| Run | Old, channel 0 | New, channel 0 | Old, channel 1 | New, channel 1 |
|---|---|---|---|---|
| tt, sample 1 | -3.42 ps | -2.55 ps | -0.83 ps | +0.27 ps |
| tt, sample 2 | -0.91 ps | +0.38 ps | -3.22 ps | -2.29 ps |
| tt, sample 3 | +0.21 ps | +1.17 ps | -0.85 ps | +0.00 ps |
| tt, sample 4 | -0.42 ps | +0.43 ps | -0.00 ps | +1.07 ps |
| slow, no mismatch | -2.49 ps | -0.08 ps | -1.10 ps | -0.14 ps |
| fast, no mismatch | -1.17 ps | -0.00 ps | -1.17 ps | -0.00 ps |

## Bench cost

The whole `signoff run` of both configurations took 542 CPU minutes and 88 minutes on 8 cores in the run that drew the clock path. The table below profiles one run of each bench at tt on the design of that run (commit bce8563), each deck with `rusage all` added and run alone by `signoff sim` under `/usr/bin/time`. The eleven runs started together and shared eight cores with up to four other simulations, so the CPU seconds run higher than on a quiet machine (an earlier delay sweep took 13.2 CPU minutes there, this one 20). The sweep and record lengths are those of the benches, and each device count is the flattened run's MOS transistors.

| Bench | Runs in CI | CPU s a run, tt | Time points | Rejected | Newton iterations | MOS devices | Equations |
|---|---|---|---|---|---|---|---|
| top | 3 | 2573 | 24,128 | 7,242 | 90,721 | 2,523 | 8,383 |
| sfdr | 3 | 1909 | 74,309 | 21,909 | 273,603 | 616 | 2,107 |
| delay_line (tt, 0 C) | 6 | 1200 | 14,313 | 1 | 58,544 | 1,679 | 5,458 |
| clockpath delay_line | 6 | same deck and netlist | | | | | |
| reset_align | 3 | 1415 (48 cases) | 1,021 a case | 182 a case | 4,375 a case | 531 | 1,875 |
| clock_skew (a sample) | 60 | 205 | 1,940 | 503 | 7,743 | 2,134 | 7,022 |
| power | 1 | 511 | 3,482 | 831 | 15,074 | 2,523 | 8,383 |
| oxide | 3 | 286 | 2,213 | 6 | 8,479 | 2,523 | 8,383 |
| offset_trim | 3 | 207 (trim search) | 57,592 | 939 | 173,725 | 93 | 353 |
| clockpath hold_skew | 3 | 134 | 1,162 | 1 | 4,461 | 2,126 | 6,988 |
| capture | 3 | 74 | 3,683 | 554 | 15,100 | 415 | 1,479 |
| comparator_noise | 2 | 4 | 615 | 0 | 1,628 | 96 | 363 |

Device evaluation takes 87 to 93% of every run's analysis time, and the matrix factor and solve under 5%, so a run costs about its Newton iterations times its MOS devices, some 10 us a device and iteration under that load. Reading the netlist and expanding the kit's subcircuits takes 2 to 24 s a run, most in the runs with mismatch. The extracted clock path holds 1,369 MOS against 769 in its schematic, because Magic extracts every finger of a device and every code switch of a delay-line unit apart, so it is more than half of the devices of every bench that places it. Gear integration at reltol=1e-4 rejects 25 to 30% of the time points of the sampled benches (top, sfdr, clock_skew, power), and each rejected point costs its iterations. The delay sweep steps on a fixed 15 ps grid and needs 4.1 iterations a point.

**Every dummy comparator was a whole comparator held in reset.** It only loads its hold node and its strobe, so each dummy now carries comparator_load, the comparator's input pair with its drain and tail at the supply as they sit in reset, and the comparator's clock-pin devices with every other terminal at the rail it rests at. Every strobe, the reference's and the dummies' included, also drives a sub-ADC clock buffer, so every switch driver sees the same load; the dummy strobes drove 20 fF ideal capacitors before. The active comparators moved from the sampler core to the front end, so that the clock_skew harness, whose held values are all read before any strobe rises, places the same replica for them as well. Without mismatch the skew bench at tt gives -0.0372 to -0.0164 ps against -0.0372 to -0.0135 ps before, with 1,746 MOS instead of 2,134 and 151 CPU s instead of 197 (signoff sim runs on a scratch configuration without samples, both on Magic's unmerged extraction).

**The replica moved the strobe in the delay sweep.** With comparator_load on the channel strobes of the delay_line bench, every span and step at tt, 0 C agreed with the real comparators to 0.001 ps and the run took 15% less CPU, but the strobe interval read 214.98 ps against 213.19 ps, because the replica's clock-pin devices keep their drains at the rails while an evaluating comparator's drains fall and take charge off the strobe. The strobe interval is a margin row, so the delay sweep keeps the real comparators.

**Magic extracts every copy of a device apart.** The schematic gives each delay line's code switches as one device with m = 2 to 32 and the clock path has 769 devices, but the extraction holds 1,369, one for each copy. layout/merge_copies.py groups the extracted devices by their nets and size, and where the schematic has one device with m = N on the same nets it writes one device with that m, with the copies' junction areas and perimeters summed and shared out, so the circuit is the same without mismatch. Separate schematic instances on the same nets, such as the delay line's 63 units, stay separate. The merged netlist has 799 devices, matches the schematic in signoff's LVS (769 devices and 30 ports) and keeps every extracted capacitor, and the clock path's own configuration simulates it through its extracted key. With mismatch, the copies of one device share one draw, as they do in the schematic, instead of drawing one each as the drawn devices do. Against Magic's netlist without mismatch, the skew bench at tt gives -0.0368 to -0.0142 ps against -0.0372 to -0.0164 ps in 84 CPU s instead of 151, and the hold_skew bench at tt -0.00166 and -0.01059 ps against -0.0017 and -0.0106 ps in 54 CPU s instead of 88. KLU found no operating point of the merged netlist at tt, 0 C in the delay sweep, and the default solver found it by dynamic gmin stepping, so the clock path's own delay deck keeps the default solver. On the merged netlist the delay_line bench at tt, 0 C gives the same spans, steps and strobe interval as on Magic's netlist with KLU, to every printed digit (10.802, 9.794, 0.402 and 0.285 ps, 213.19 ps), in 818 CPU s against 1200 s in the profile above.

**The merged netlist overstated the skew spread.** With the whole himtrim configuration on the merged netlist, the ci run of commit cb35401 read channel-to-reference skews from -5.42 to 6.11 ps at slow, one value over the 6 ps row, with sigmas of 2.04 and 3.05 ps at slow, 1.61 and 1.97 ps at tt and 1.38 and 1.40 ps at fast, against 2.21 and 1.72, 1.71 and 1.20, and 1.44 and 0.96 ps in the run that drew the clock path. A code switch bank drawn as 32 devices then draws one mismatch for all of them, where the layout has 32 independent devices, so the spread grows beyond the drawn circuit's. The himtrim configuration therefore simulates Magic's netlist again, every device with its own draw, and only the clock path's own configuration, which has no mismatch row, keeps the merged netlist. The delay sweep of the himtrim configuration goes back to KLU, with which it found its operating point on Magic's netlist. The top bench, which has no mismatch, reads slightly more on Magic's netlist: in the ci run of 64d794e function_typical is 0.167 mV against 0.157 mV in the ci run of cb35401, function_corners 1.502 against 1.418 mV at slow and class_spread 0.352 against 0.347 ps at slow. These differences of up to 0.08 mV lie below the 0.3 mV aim for the numerical error of a held value; which part of them the netlists cause and which the solvers' different time steps was not looked at.

**Gear rejected a third of the sampled benches' time points.** In the profile, top rejected 7,242 of 24,128 points and sfdr 21,909 of 74,309, each rejection costing its iterations. The sampled record benches (top and sfdr, through benches/record.spice) now integrate with the trapezoidal rule at the same reltol=1e-4. The top bench at tt, with the comparator replicas and trap, fits 0.167 mV of worst error against 0.179 mV, channel skews of 0.190 and 0.193 ps against 0.197 and 0.186 ps, a class spread of 0.069 ps against 0.056 ps and no capture error of 96 in either, in 1820 CPU s against 2573 s (gear on the profile's design, both on Magic's unmerged extraction). The sfdr bench at slow gives 61.0 dB with trap against 60.4 dB with gear on the same design, in 1054 CPU s against 1390 s.

**The sub-ADC clock buffer in the single-channel harness shorted the delayed clock.** The buffer added to channel 0's strobe first drove a net named clk0, which inside the harness is the channel's delayed clock, so at slow the path sampled only every fourth edge and the post found 64 of the 128 samples it needs. The buffer now drives its own net.

**Trap at reltol=1e-4 moves every instant alike.** Over the first 30 ns of the top bench at tt, the held values at 1e-4 differ from a run at 1e-5 (both trap) by up to 0.54 mV. A shift of every sampler's instant by the same 0.61 ps, with offsets of 0.05 mV or less, accounts for all but 0.18 mV of it (0.08 mV rms), and the fits of the top bench take such a shift out as delay, while the skews between samplers do not see it. The raw difference is therefore above the 0.3 mV aim for a held value, and the part that reaches a figure is below it. The slow corner was not run this way.

**The budget is not met.** The shares below split the 200 CPU-minute aim over the benches by what their rows need. The ci run of commit cb35401 gives each bench's ngspice CPU minutes, with every bench that places the clock path on the merged netlist. In the present configuration the whole-circuit benches that place the clock path (clock_skew, delay_line, top, power, oxide) simulate Magic's netlist again, which costs 1.5 to 1.7 times as much in clock_skew (151 against 84 CPU s a sample at tt without mismatch), 1.5 times in the delay sweep (1200 against 818 s at tt, 0 C) and about 1.3 times in top. The ci run of commit 64d794e measured that configuration at 561 CPU minutes of ngspice in all (564 by `time`), about as much as the run that drew the clock path. The ci run of commit 1862db6, the README's run named "ci", measured 572 (575 by `time`) with three more offset_trim runs and the comparators' timed trim stop, and for part of it one scratch simulation ran beside it. CI on a 2-core machine would not land within 120 minutes.

| Bench | Share | ci run of cb35401 (merged netlist) | ci run of 64d794e (Magic's netlist) | ci run of 1862db6 | Attempts |
|---|---|---|---|---|---|
| clock_skew | 60 | 96.8 | 154.4, longest 3.2 | 133.8, longest 2.8 | coincident pairs (4.2 to 2.0 CPU min a sample); comparator replicas (197 to 151 s); merged netlist (151 to 84 s, not kept for its mismatch); trtol 50 and trap left out for 0.17 ps and up to 3.5 ps of error |
| delay_line | 30 | 82.4, longest 15.0 | 113.6, longest 19.8 at fast, 0 C | 104.7, longest 18.6 at tt, 0 C | idle paths held and samplers dropped (13.2 to 7.5 to 9.4 CPU min); comparator replicas (15% less, strobe 1.8 ps later, not kept); merged netlist (1200 to 818 s, not kept); coarser grids moved the spans |
| clockpath delay_line | 25 | 74.7, longest 12.9 | 68.9, longest 11.9 (merged netlist in every run) | 77.9, longest 13.3 | clock path alone with kit-device loads (1154 to 1041 s); merged netlist; coarser grids moved the spans |
| top | 25 | 66.9, longest 24.6 at fast | 89.2, longest 32.6 at fast | 93.5, longest 34.2 at fast | 48 to 40 samples a channel; comparator replicas and trap (2573 to 1820 s at tt); merged netlist, not kept |
| sfdr | 20 | 58.2, longest 21.0 at fast | 57.6, longest 20.6 at tt and fast | 60.6, longest 22.8 at fast | companion comparator replica; trap (1390 to 1054 s at slow); KLU |
| reset_align | 15 | 38.0, longest 13.2 | 37.9, longest 12.9 | 39.3, longest 13.4 | free-running dividers apart, six reloads, each case ended at its last read, trap (1425 to 789 s at tt) |
| oxide, power, offset_trim, capture, comparator_noise, hold_skew | 25 | 31.0 with hold_skew | 36.6 with hold_skew | 59.0 with hold_skew, six offset_trim runs | |

In the ci run of 1862db6 the runs of top take 26.8 to 34.2 CPU minutes, those of sfdr 17.1 to 22.8 and those of the delay sweep 16.5 to 18.6 (25.5 to 32.6, 16.3 to 20.6 and 18.3 to 19.8 in the ci run of 64d794e), so top and sfdr stand above the 20-minute limit for one run and the delay sweep just below it. What is left is device evaluation on the extracted clock path with one mismatch draw a drawn device, and the time points that the rows need.
