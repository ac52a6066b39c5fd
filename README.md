# Himtrim

Himtrim is a two-way time-interleaved, 800 MS/s differential track-and-hold front end in IHP SG13G2. It feeds the two sub-ADCs of an ADC-based link receiver. Two channel samplers take alternate rising edges of the 800 MHz master clock, and a third, identical reference sampler runs at the master clock divided by three, so its instants coincide with channel 0 and channel 1 in turn. Comparators after every sampler give the signs that the background calibration correlates: each channel's delay code is stepped toward fewer sign disagreements with the reference, and each comparator's offset trim is stepped toward a zero sign balance.

```
             50 ohm a side
 inp, inn ──────┬───────────┬───────────┬──────────┬──────────┐
                │           │           │          │          │
             ┌──┴──┐     ┌──┴──┐     ┌──┴──┐    ┌──┴──┐    ┌──┴──┐
             │ tah │     │ tah │     │ tah │    │ tah │    │ tah │   200 fF a side
             │ ch0 │     │ ch1 │     │ ref │    │ dm1 │    │ dm2 │
             └┬─┬──┘     └┬─┬──┘     └┬─┬──┘    └┬─┬──┘    └┬─┬──┘
       hold0 ─┘ │  hold1 ─┘ │         │ │        │ │        │ │
             comparator  comparator  comparator  comparators held in reset
                │           │           │
                └────── decision_capture ──── word[7:0], clk_frame
   track/strobe ▲           ▲           ▲          ▲          ▲
             ┌──┴───────────┴───────────┴──────────┴──────────┴──┐
             │ clock_path: spine_buffer → delay_line → switch_driver │
             │             retime_flop enables each path          │
             └──▲──────────────────────────▲──────────────────────┘
     dcode0, dcode1                 ph0 ph1 phr phd1 phd2
                    phase_gen: tspc_div2, tspc_div3 ◄── clk, rst_n
```

## Ports

| Port | Direction | Description |
|---|---|---|
| inp, inn | in | Differential input from a 50 ohm source a side, common mode 0.6 V, full scale 0.6 Vppd |
| clk | in | 800 MHz master clock, CMOS levels |
| rst_n | in | Reset, low active, synchronized on the chip |
| dcode0[5:0], dcode1[5:0] | in | Delay codes of channels 0 and 1, mid-code 32 |
| trim0[6:0], trim1[6:0], trimr[6:0] | in | Offset trims of the channel and reference comparators, mid-code 64 |
| hold0p, hold0n, hold1p, hold1n | out | Held voltages to the sub-ADCs, each loaded by 50 fF. A channel holds from its sampling edge until its track opens again on the master falling edge 1.875 ns (three half periods of the master clock) after that edge, and both edges pass through the same clock path. The sub-ADC must take the held value 100 ps before the hold ends, when the comparator has returned to reset and the value has settled. The top and sfdr benches read it there. |
| clk0, clk1 | out | Buffered copies of the strobes of the channel 0 and channel 1 comparators. Each is high while its comparator decides. It rises after its channel's hold edge and falls after the next master rising edge, shortly after the comparator has returned to reset. At that falling edge the reset still moves the held value by an amount that depends on the signal, so a sub-ADC that samples there fails the specification's SFDR. No bench reads the held value at that edge. |
| word[7:0] | out | Decisions of one frame, stable for a whole frame. The six master rising edges of a frame are its slots 0 to 5, and slot 0 is the edge on which channel 0 and the reference sample together. word[0], word[2] and word[4] carry channel 0's decisions of slots 0, 2 and 4, and word[1], word[3] and word[5] carry channel 1's decisions of slots 1, 3 and 5. word[6] and word[7] carry the reference's decisions of slots 0 and 3, so word[6] pairs with word[0] and word[7] with word[3]. A bit is 1 when its comparator decided that the held voltage, p minus n, was positive. The word that loads on the falling edge of clk_frame after slot 1 carries the decisions of the frame before. |
| clk_frame | out | 133.33 MHz frame clock, the word changes on its falling edge |
| vdd | | 1.2 V supply of the samplers, comparators, clock path and dividers |
| vddl | | 1.2 V supply of decision capture and the frame clock, kept apart so that the power row can leave the logic out |
| vss | | Ground |

The first frame word after reset carries a wrong decision, so the calibration logic must ignore it.

## Results

Every figure is from the run named beside it. A row not met stands in signoff/pending with its figure and reason.

The clock path is drawn (layout/clock_path.tcl) and passes the kit's DRC and LVS. Every bench that places the clock path simulates its extracted netlist, so the delay, skew and power rows are judged on it: Magic's extraction in the whole-circuit configuration, and in the clock path's own configuration the same netlist with the copies of each schematic device merged (without mismatch the delay sweep at tt, 0 C reads the same on both to every printed digit and the skew bench at tt within 0.003 ps, see the design notes). The single-channel sfdr harness places the clock path's leaf cells on their own and keeps their schematics with estimated wire loads. The track-and-holds, comparators and phase generator are schematics.

The run named "ci" is one whole run of `.ci/run` in a fresh clone beside a copy of shared, with an empty HOME, on 2026-12-21 from 20:01 UTC at commit 1862db6. It took 89 minutes on 8 cores and ended with exit status 0: the himtrim configuration `SIGNOFF OPEN` (22 of its 35 rows met, every other row in signoff/pending) and the clock path's own configuration `SIGNOFF PASS`. Beside it ran three scratch simulations of the sfdr deck at slow, one at a time on one core, until 21:05 UTC (design notes, "The time stop cost 5.6 dB of SFDR at slow"). The himtrim configuration simulates Magic's netlist in every bench that places the clock path, every drawn device with its own mismatch draw. Against the ci run of 64d794e, whose comparators stopped their trim units at a voltage (design notes, "The trim range fell to 8.8 mV at ss, 1.32 V, 0 C"), the trim, sfdr, top, power, oxide, strobe_interval and comparator noise figures moved and three trim rows at 1.32 V and 0 C were added. The delay rows read the same to their printed digits, and the extremes of the skew table below move by up to 0.12 ps, because the dummies' comparator replicas carry four more clock-pin devices.

| Row | Limit | Worst figure | At | Run, netlist | State |
|---|---|---|---|---|---|
| function_typical | at most 5 mV | 0.179 mV | tt | ci, top, extracted | met |
| function_corners | at most 5 mV | 1.359 mV (0.179 tt, 0.092 fast) | slow | ci, top, extracted | met |
| sfdr | at least 52 dB | 55.4 dB (78.7 fast) | slow | ci, sfdr, schematic | met |
| delay_span_below | at least 8 ps | 9.062 ps | fast, 0 C | ci, delay_line, extracted | met |
| delay_span_above | at least 8 ps | 6.764 ps (14.76 ps at most) | fast, 0 C | ci, delay_line, extracted | unmet |
| delay_step | at most 0.6 ps | 0.566 ps | slow, 105 C | ci, delay_line, extracted | met |
| delay_monotonic | at least 0 ps | 0.204 ps | fast, 0 C | ci, delay_line, extracted | met |
| skew_before_calibration | within 6 ps | -4.18 ps, all 120 values within | slow | ci, clock_skew, extracted | met |
| trim_span_below | at least 12 mV | 13.85 mV | slow | ci, offset_trim, schematic | met |
| trim_span_above | at least 12 mV | 13.68 mV | tt | ci, offset_trim, schematic | met |
| trim_step | at most 0.3 mV | 0.280 mV | fast | ci, offset_trim, schematic | met |
| power | at most 3.5 mW | 4.51 mW | tt | ci, power, extracted | unmet |
| strobe_interval (R1) | at least 50 ps | 146.0 ps | fast, 0 C | ci, delay_line, extracted | met |
| capture_errors (R2) | 0 bits | 0 | every corner | ci, top, extracted | met |
| reset_alignment (R3) | 0 of 48 cases | 0 | every corner | ci, reset_align, schematic | met |
| divider_startup | 0 of 32 start states | 0 | every corner | ci, reset_align, schematic | met |
| class_spread (R14) | at most 0.5 ps | 0.130 ps (0.028 at best) | slow | ci, top, extracted | met |
| comparator_noise_typical (R5) | at most 160 uV | 124 uV (estimate from .noise) | tt | ci, comparator_noise, schematic | met |
| comparator_noise_fast (R5) | at most 180 uV | 173 uV (estimate from .noise) | fast | ci, comparator_noise, schematic | met |
| trim_span_below_cold_high_supply | at least 12 mV | 13.04 mV (at 1.32 V, 0 C) | tt | ci, offset_trim, schematic | met |
| trim_span_above_cold_high_supply | at least 12 mV | 12.83 mV (at 1.32 V, 0 C) | tt | ci, offset_trim, schematic | met |
| trim_step_cold_high_supply | at most 0.3 mV | 0.255 mV (at 1.32 V, 0 C) | slow | ci, offset_trim, schematic | met |
| capture_function | 0 of 240 bits | 0 | every corner | ci, capture, schematic | met |
| phase_function | 0 periods | 0 | every corner | ci, capture, schematic | met |
| oxide_stress (R18) | at most 1.32 V | 1.530 V (1.394 tt, 1.282 slow) | fast | ci, oxide, extracted | unmet |
| residual_skew, image, model_agreement, logic and flow rows | | not built | | | pending |

The drawn clock path's own configuration, signoff/clockpath.toml, ends `SIGNOFF PASS` in the ci run: DRC (the kit's KLayout deck), LVS (769 devices and 30 ports of the clock path), extraction (1263 fF of wiring), both rows and the planted fault. Its benches place only the clock path, with kit-device clock buffers and kit-device replicas of the track-and-hold, comparator and sub-ADC clock-buffer inputs on its pins, and simulate the merged netlist. Its delay_step row reads 0.566 ps at slow, 105 C (0.361 ps at best), and its own hold_skew row, the systematic hold-edge skew of each channel path against the reference path read at the track pins without mismatch, 0.017 ps at slow (0.008 ps at fast), at most 1.0 ps. The planted fault, channel 1's track wire drawn with a 100 um detour on metal 1, fails hold_skew at every corner (1.52 to 2.68 ps in signoff sim runs recorded in the design notes).

The clock_skew bench gave these channel-to-reference skews over its 20 samples, each from two coincident pairs on a rising and a falling zero crossing of the tone (ci run, Magic's netlist):

| Corner | Channel 0 mean, sigma | Channel 1 mean, sigma | Range | Spine to switch |
|---|---|---|---|---|
| tt | -0.50 ps, 1.73 ps | 0.18 ps, 1.23 ps | -3.95 to 2.56 ps | 209 to 213 ps |
| slow | -0.67 ps, 2.22 ps | -0.03 ps, 1.73 ps | -4.18 to 3.39 ps | 316 to 323 ps |
| fast | -0.40 ps, 1.45 ps | 0.21 ps, 1.00 ps | -3.68 to 1.97 ps | 165 to 169 ps |

The first frame after reset is left out of every fit. The crossed corners ran once outside CI and are recorded in doc/design_notes.md. The comparator's trim range, which missed there at ss, 1.32 V, 0 C, is mended and kept as three project rows at 1.32 V and 0 C, and sfdr at ss, 1.08 V, 0 C with bcs passives reads 54.3 dB, the lowest of the crossings.

The stretch rows gate nothing and are not measured yet. Not run at all: the model, logic and flow rows, which have no bench yet.

### CPU time

Each run uses one core. The table gives each bench's ngspice CPU minutes in the ci run, added up from what each run printed (benches/cpu_time.sh reads them from /proc, because ngspice's own rusage times are wall-clock here), while the eight sign-off workers shared eight cores, for part of the run with one scratch simulation beside them. The runs add up to 572 CPU minutes, and `time` gave 575 CPU minutes (user and system) and 89 minutes for the whole `.ci/run`, against 564 and 83 in the ci run of 64d794e, which had three offset_trim runs fewer. That is far over the 200 of the budget and the 300 of the cap, and CI would not land within 120 minutes on a machine with 2 cores. Five runs take over 20 CPU minutes: top at fast (34.2), tt (32.5) and slow (26.8), and sfdr at fast (22.8) and tt (20.7); the delay sweep's runs take 16.5 to 18.6. The design notes (Bench cost) give each bench's profile, share and attempts, and ci_cpu_minutes stands in signoff/pending.

| Bench | Runs | CPU minutes | Longest run | Netlist in the ci run |
|---|---|---|---|---|
| clock_skew | 60 | 133.8 | 2.8 | Magic's |
| delay_line | 6 | 104.7 | 18.6 | Magic's |
| top | 3 | 93.5 | 34.2 | Magic's |
| sfdr | 3 | 60.6 | 22.8 | schematic leaves |
| reset_align | 3 | 39.3 | 13.4 | no clock path |
| offset_trim | 6 | 31.5 | 6.1 | no clock path |
| oxide | 3 | 12.7 | 4.6 | Magic's |
| power | 1 | 8.1 | 8.1 | Magic's |
| capture | 3 | 3.7 | 1.3 | no clock path |
| comparator_noise | 2 | 0.1 | 0.1 | no clock path |
| clockpath: delay_line | 6 | 77.9 | 13.3 | merged |
| clockpath: hold_skew | 3 | 2.9 | 1.0 | merged |
| clockpath: track_detour fault (hold_skew) | 3 | 2.7 | 0.9 | merged, patched |
| all | 102 | 571.5 | | |

## Use

You need the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`, ngspice, xschem, Magic, KLayout, Python 3 with numpy and pytest, and `signoff`, the project's sign-off command. signoff's last line is the verdict, and only `SIGNOFF PASS` is signed off: `SIGNOFF OPEN` means that everything that failed stands in signoff/pending.

Run the whole-circuit bench at the typical corner:

    make netlists layout && signoff sim signoff/himtrim.toml top --corner tt

Run one block's bench at a crossed corner, outside CI (the corners are named in benches/crossed.toml):

    signoff sim benches/crossed.toml sfdr --corner ss_low_cold_bcs

Run the tests (measurement code, then every bench at every corner through signoff, for signoff/himtrim.toml and for the drawn clock path's signoff/clockpath.toml):

    make test

`make` netlists every xschem cell into build/xschem/, and `make layout` draws the clock path into build/layout/ with layout/clock_path.tcl in Magic, writes the extracted netlist that the clock path's own configuration simulates (Magic's extraction through signoff, with the copies of each schematic device merged back into one device by layout/merge_copies.py; the whole-circuit configuration simulates Magic's extraction as it is), and renders build/layout/clock_path.png. `make picture` regenerates doc/clock_path.png, the committed picture of the layout. The benches are plain ngspice decks in benches/, and the figures of the sampled benches are computed by the `himtrim` Python package from the waveforms that each deck writes into its run folder.

## Layout of the sources

| Folder | Contents |
|---|---|
| xschem/ | leaf cells: tah, comparator, comparator_load (the dummies' comparator replica), delay_line, retime_flop, switch_driver, spine_buffer, tspc_div2, tspc_div3, clock_inverter, adc_load, clock_buffer, and the logic leaves tspc_flop, logic_inverter, logic_nand, logic_mux |
| spice/ | levels above the leaves: clock_path, decision_capture, phase_gen, sampler_core, front_end |
| layout/ | the clock path drawn in one Magic Tcl script, its make rules, its extraction and merge, and its picture renderer |
| benches/ | ngspice decks, their shared harness files and the crossed-corner configuration (crossed.toml), which CI does not run |
| himtrim/ | fit, spectrum, sweep, skew and oxide figures from bench data |
| signoff/ | the configurations of the whole circuit (himtrim.toml) and of the drawn clock path (clockpath.toml), the locked limits and the pending list |
| doc/ | design review, design notes and the clock path's picture |
