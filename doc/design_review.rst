Design review
=============

The plan was reviewed before any circuit existed, against the specification only. Each finding below is a case that breaks the plan as first written, the fix that was folded into it, and the bench or run that now covers it. A run marked pending has not been built yet and stands in signoff/pending. R13 to R18 come from a second review, held after the first cut had been measured, and R19 to R33 from a third, held after the clock path had been drawn and extracted. The last table lists faults found while building, which no review had named.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At ss, 1.08 V, a strobe taken from the master clock fires before the sampling switch opens, so comparators decide on a tracking node and the disagreement count loses its dependence on the code.
     - Blocks residual_skew
     - Each strobe is taken from its own switch driver after the hold edge, plus a fixed delay.
     - delay_line bench, row strobe_interval: every code of both channels at every corner, 0 C and 105 C.
   * - R2
     - A frame clock edge every 7.5 ns sees only 3 of the 8 decisions and no coincident pair.
     - Blocks residual_skew
     - decision_capture takes every decision before its comparator's next strobe and presents a frame word stable for a whole frame.
     - top bench, row capture_errors: every word bit against the sign of its held value, misses listed.
   * - R3
     - A reset released inside an edge's recovery window, or dividers started in another state, slip the divide-by-two against the divide-by-three, so the reference is paired with a channel 1.25 ns away.
     - Blocks residual_skew and image
     - One mod-6 state from a synchronized reset sets every phase, strobe and the frame clock.
     - reset_align bench, row reset_alignment: eight release phases and every divider start state.
   * - R4
     - Dummies without comparator and sub-ADC loads, or opening before their channel, move the channel instant between n mod 6 classes by up to 2.5 ps.
     - Degrades function and skew rows
     - Every hold node carries 200 fF, a comparator and a 50 fF sub-ADC load; dummy paths got a fixed extra delay, which R14 replaced.
     - top bench, row class_spread: one delay fitted per n mod 6 class.
   * - R5
     - kT/C plus 0.25 mV of comparator noise gives 0.32 to 0.37 mV of channel noise, above the 0.30 mV the calibration needs.
     - Degrades residual_skew
     - Comparator input-referred noise at most 0.16 mV rms at tt and 0.18 mV at fast.
     - comparator_noise bench, rows comparator_noise_typical and comparator_noise_fast (a .noise estimate).
   * - R6
     - The comparator's input pair draws charge from the hold node at the strobe, which a read before the strobe hides.
     - Degrades function rows
     - Held values are read 100 ps before the hold ends.
     - top bench reads there (himtrim.waves).
   * - R7
     - Plain sign-stepping puts 9 to 15% of seeds above 1.5 ps of residual skew in 2^24 samples.
     - Blocks residual_skew
     - Both channels dither at once, an acquisition scan at every fourth code, growing blocks, channel noise at most 0.30 mV.
     - Pending: calibration bench on the model.
   * - R8
     - A 5 mV offset difference between channel and reference flattens the disagreement minimum over the whole delay range, and long blocks cannot walk the trim off a 7 mV offset in time.
     - Blocks residual_skew
     - Offset loops acquire with short blocks; the fine skew search waits for two trim reversals on both loops.
     - Pending: calibration bench with seeds near three sigma of offset.
   * - R9
     - Plain switched capacitors spread 2.35 in step between ff, 1.32 V, 0 C and ss, 1.08 V, 105 C against 2.33 allowed, and the 31 to 32 carry sits at mid-code.
     - Blocks delay rows
     - A compressive capacitor element, aiming at a step ratio of 1.8 or less, with every weight built from identical units.
     - delay_line bench at every corner at 0 C and 105 C.
   * - R10
     - A 1.5 ps random plus 1.5 ps systematic skew met at tt grows 1.5 times at ss and fails the 6 ps limit over 40 channel draws.
     - Blocks skew_before_calibration
     - Meet the split at ss, which is 1.0 ps each at tt.
     - clock_skew bench, 20 mismatch samples at every corner.
   * - R11
     - An idle link makes every dither decision a coin flip, and the codes random-walk about 18 codes rms in a second.
     - Degrades image in a normal mode
     - The skew loops freeze while a block's disagreement rate exceeds 0.25.
     - Pending: model run of noise, idle, then noise.
   * - R12
     - A 4 GHz bandwidth target is not reachable with 80 ohm and 500 fF, and the two mismatch benches take 168 of 200 CPU minutes.
     - Minor
     - A 3.5 GHz target; the calibration and skew benches are kept near 2 and 0.8 minutes a run.
     - Timed CI run: about 508 CPU minutes against 200, 240 of them in the 60 clock_skew runs, so the budget is pending (R17).
   * - R13
     - The first cut's sampling instant lay about 600 ps after the master edge, through the retime flop, a 350 ps loaded stage of 1u/2u devices, a pulse gate and the tah's clock inverters, and spread 14.5 ps rms channel to reference at tt.
     - Blocks skew_before_calibration and the delay range
     - The master edge itself samples, through the spine buffer, the sampler's delay line and its edge gate. The retime flop, clocked by its sampler's delayed clock, only enables the path, and the dividers count on the falling edge.
     - clock_skew bench, 20 samples at every corner, with each channel's figure split into line, edge gate, switch and sampler parts; the stage table in the design notes. The CI run keeps all 120 values within 4.8 ps, against a sigma of 1.39 ps at tt that is above the 0.8 ps target.
   * - R14
     - Dummies with a fixed extra delay close 57 ps after the channel in two classes of three, which moves the channel's instant by 0.4 to 1.8 ps between classes.
     - Degrades function rows and image
     - Dummy paths are exact replicas of the reference path.
     - top bench, row class_spread at tt, slow and fast: 0.056 ps at tt, 0.353 ps at slow and 0.138 ps at fast on the extracted clock path (ci run of the README).
   * - R15
     - A 50 ps loaded node with a slow output edge adds 0.54 to 0.63 ps channel to reference in the next stage alone.
     - Blocks skew_before_calibration
     - Stages near 30 ps built from separate instances, and one stage table.
     - Stage table in the design notes, from the 20 clock_skew samples at tt. The extracted path takes 209 to 213 ps at tt against 200 ps, and the sigma stays above its 0.8 ps target.
   * - R16
     - Every delay line and driver input now toggles at 800 MHz, which puts the clock path near 1.7 mW.
     - Blocks power if the estimate is low
     - Decision capture and the frame clock sit on their own supply pin (vddl), which the power bench reads apart.
     - power bench, row power, with logic_mw printed beside it: 4.27 mW on the extracted clock path against 3.5 mW, pending.
   * - R17
     - The benches as first built take 246 to 323 CPU minutes, and some single runs exceed 20 minutes.
     - Degrades the CI time
     - At most 200 CPU minutes in all and 20 a run.
     - Timed CI run; the README gives each bench's time. The clock_skew bench now takes two coincident pairs a channel, and the delay sweep holds the idle paths still, but the run still takes 542 CPU minutes, so this stays open.
   * - R18
     - The bootstrap plate dipped at track start, so MBZ carried 1.30 V at tt and 1.40 V at fast across its gate oxide.
     - Degrades reliability
     - A plate-lift pair from the input at track start, and a row on the worst oxide voltage of any device.
     - oxide bench, row oxide_stress at tt, slow and fast: MBZ now sees 1.23 V at tt and 1.34 V at fast, but flop nodes and inverter overshoot reach 1.39 V at tt and 1.49 V at fast, pending.
   * - R19
     - The extracted delay line gives 6.76 ps above mid-code at ff, 0 C against 8 ps, and its steps bow from 0.36 to 0.20 ps, because the extraction puts a shared code node's whole junction on one unit and n1 couples 11.6 fF to a code node.
     - Blocks delay_span_above
     - Find the bow on the extracted line cell, removing its parasitics one at a time, then fix the layout or the unit.
     - Pending: delay_line bench on the extracted path at fast, 0 C; delay_span_above stands in signoff/pending.
   * - R20
     - The front end draws 4.27 mW at tt against 3.5 mW, because every line and driver toggles at 800 MHz and the six long-channel line inputs load the spine.
     - Blocks power
     - Gate each path at its spine tap from an enable retimed on the spine, so a line and its driver toggle only in their own periods.
     - Pending: power bench with a per-block table; power stands in signoff/pending.
   * - R21
     - Every true-single-phase flop lets a node float behind a clocked device, which swings 0.2 V beyond the rails and puts 1.49 V across an oxide at fast.
     - Degrades reliability
     - Static master-slave flops with no floating node in the retime flops and decision capture.
     - Pending: oxide bench, row oxide_stress at every corner; it stands in signoff/pending.
   * - R22
     - Class spread is measured only without mismatch, while each partner's own random instant moves the channel through the partner coupling, about 0.5 ps of class spread at tt.
     - Degrades residual_skew
     - Measure the coupling on a short bench and give the model one instant per sampler and class.
     - Pending: the coupling bench and the model are not built.
   * - R23
     - The bootstrap switch's turn-off draws about 30 fC of signal-dependent charge from the shared input within 3 ps of the gate crossing.
     - Degrades sfdr and function margins
     - Isolate the top plate from the gate before the pull-down conducts, where sfdr at slow needs margin.
     - sfdr bench at slow and top bench at every corner; the isolation is not built.
   * - R24
     - The drawn clock path's configuration loads the block with undrawn cells, so signoff judges its rows on the schematic only.
     - Blocks the drawn block's sign-off
     - Its benches place only the clock path, with kit-device clock buffers and kit-device loads on every track and strobe pin.
     - clockpath configuration: delay_line and hold_skew benches on the drawn block alone (benches/clock_path_delay.sp, benches/hold_skew.sp).
   * - R25
     - The planted unmirrored-channel patch removes an asymmetry rather than adding one, so no row can catch it.
     - Blocks the layout fault
     - Plant a track wire that breaks the mirror.
     - Fault tests/cases/faults/track_detour.patch, caught by hold_skew at every corner in CI.
   * - R26
     - The dummies' strobes drive 20 fF ideal capacitors, while every active strobe drives a comparator's clock pin and a sub-ADC clock buffer.
     - Minor, and against the kit-devices rule
     - Load every strobe with the same devices.
     - spice/sampler_core.spice: every strobe drives a comparator clock pin (comparator_load on the dummies) and a sub-ADC clock buffer; class_spread in the top bench and hold_skew in the clockpath configuration.
   * - R27
     - CI takes 542 CPU minutes, the miss is in no pending row, and signoff/crossed.toml sits among the configurations that CI must run but never runs.
     - Blocks landing on a 2-core machine
     - Profile every bench, shorten them by design, list the CPU figure in signoff/pending until it is met, and move crossed.toml out of signoff/.
     - Profile in the design notes, the README's CPU table from the CI run, ci_cpu_minutes in signoff/pending while over 200; benches/crossed.toml.
   * - R28
     - The capture check picks the frame latency with the fewest misses, so a one-frame slip passes capture_errors, and the sfdr figure takes the largest bin as the carrier.
     - Degrades the function checks
     - Pin the design's latency, check the carrier bin, and test too-short and garbled records.
     - tests/test_waves.py and tests/test_measure.py.
   * - R29
     - An enable from a flop on the spine's rising edge drops while the gate's output is still switching, so the flop's clock-to-q enters the instant, and the present strobe flop would capture no enable.
     - Blocks capture_errors and the function rows
     - The enable changes 150 to 450 ps after the spine's rising edge, and the strobe is a latch set by the delayed clock and cleared on the spine's next rise.
     - Pending: the gated clock path is not built.
   * - R30
     - A small gate ahead of the line drives its 75 fF input at a fan-out of 10 to 19 and adds 1.0 to 1.8 ps rms channel to reference.
     - Blocks skew_before_calibration
     - The gate is the line's own input stage, a NOR whose spine-driven device alone carries the sampling edge.
     - Pending: the gated clock path is not built.
   * - R31
     - The 3.2 mW target counted the line savings but not the line inputs that still switch behind the gates, so the whole reaches 3.4 to 3.55 mW.
     - Degrades power to no margin
     - Budget the clock path at 1.6 mW and design for 3.3 mW.
     - Pending: power bench with its per-block table.
   * - R32
     - The partner coupling is a slope term of the shared 50 ohm source, 0.13 to 0.25 ps per ps, so a 0.1 ps per ps limit cannot be met.
     - Would have set an unreachable row
     - Measure the coupling, with no limit, and carry it into the model's per-class instants.
     - Pending: the coupling bench and the model are not built.
   * - R33
     - At measured rates the benches need 470 to 520 CPU minutes, so shortening records cannot meet the plan's shares, and a spine-tap detour adds only 0.8 ps.
     - Blocks the 200 CPU-minute aim
     - Cut the cost of a time point, set the budget from a measured profile, and make the layout fault a track-wire detour.
     - Profile and the cuts in the design notes (Bench cost), the README's CPU table from the CI run, and the track-wire fault in CI.

Found while building
--------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - The switch's charge leaves the held common mode 68 to 87 mV below the input's 0.6 V, where the comparator's input pair at ss, 0 C decides 50 mV in 1.0 ns and 8 mV not within its strobe.
     - Blocks capture_errors and function_corners at slow
     - Each track-and-hold lifts its hold nodes after the switch opens through 30 fF a side from an inverter on its own delayed clock, which moves only the common mode.
     - top bench at every corner: no capture error, 1.39 mV of worst fit error at slow; single-channel harness probes in the design notes.
   * - B2
     - A strobe that ends at the delayed clock's next rising edge leaves the comparator only 290 ps to reset before the read at slow, and its reset moves the held value by up to 3.3 mV.
     - Blocks sfdr at slow
     - The strobe ends on the spine's rising edge through one inverter in each switch driver, 453 ps before the read at slow.
     - sfdr bench: 60.6 dB at slow, 77.6 dB at tt and 80.6 dB at fast, and 61.8 dB at ss, 1.08 V, 0 C with bcs passives. With the spine now feeding the drivers, the extracted delay range above mid-code at fast, 0 C fell from 7.88 to 6.76 ps, which is pending.
   * - B3
     - A sub-ADC sampling as clk0 or clk1 falls sees the comparator's reset moving the held value.
     - Fails sfdr
     - The port table sets the read 100 ps before the hold ends.
     - The sfdr and top benches read there.
