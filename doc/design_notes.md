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

## Benches

**Whole-circuit transients ran at a 2 ps step.** `tran 2p STOP` caps ngspice's internal step at 2 ps, so a 50 ns run of the front end took 25,000 points and 12 minutes. `tran 10p STOP 0 50p` lets the step follow the edges and took 42 to 65 s for 20 ns (scratch run of the power deck at tt).
