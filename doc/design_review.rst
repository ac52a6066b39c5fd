Design review
=============

The plan was reviewed before any circuit existed, against the specification only. Each finding below is a case that breaks the plan as first written, the fix that was folded into it, and the bench or run that now covers it. A run marked pending has not been built yet and stands in signoff/pending. R13 to R18 come from a second review, held after the first cut had been measured.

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
     - The switch's charge leaves the held common mode 68 to 87 mV below the input's 0.6 V, where the comparator's input pair at ss, 0 C decides 50 mV in 1.0 ns and 8 mV not within its strobe.
     - Blocks capture_errors and function_corners at slow
     - Each track-and-hold lifts its hold nodes after the switch opens through 30 fF a side from an inverter on its own delayed clock, which moves only the common mode.
     - top bench at every corner: no capture error, 1.39 mV of worst fit error at slow; single-channel harness probes in the design notes.
   * - R20
     - A strobe that ends at the delayed clock's next rising edge leaves the comparator only 290 ps to reset before the read at slow, and its reset moves the held value by up to 3.3 mV.
     - Blocks sfdr at slow
     - The strobe ends on the spine's rising edge through one inverter in each switch driver, 453 ps before the read at slow.
     - sfdr bench: 60.6 dB at slow, 77.6 dB at tt and 80.6 dB at fast, and 61.8 dB at ss, 1.08 V, 0 C with bcs passives. With the spine now feeding the drivers, the extracted delay range above mid-code at fast, 0 C fell from 7.88 to 6.76 ps, which is pending.
