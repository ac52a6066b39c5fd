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
| hold0p, hold0n, hold1p, hold1n | out | Held voltages to the sub-ADCs, each loaded by 50 fF |
| clk0, clk1 | out | Hold-phase clocks for the sub-ADCs |
| word[7:0] | out | Decisions of one frame, stable for a whole frame |
| clk_frame | out | 133.33 MHz frame clock, the word changes on its falling edge |
| vdd | | 1.2 V supply of the samplers, comparators, clock path and dividers |
| vddl | | 1.2 V supply of decision capture and the frame clock, kept apart so that the power row can leave the logic out |
| vss | | Ground |

The first frame word after reset carries a wrong decision, so the calibration logic must ignore it.

## Results

Every figure is from the run named beside it. A row not met stands in signoff/pending with its figure and reason.

The clock path is drawn (layout/clock_path.tcl) and passes the kit's DRC and LVS. Every bench that places the clock path simulates its extracted netlist, so the delay, skew and power rows are judged on it. The single-channel sfdr harness places the clock path's leaf cells on their own and keeps their schematics with estimated wire loads. The track-and-holds, comparators and phase generator are schematics. The run named "ci" is one whole run of `.ci/run` in a fresh clone beside a copy of shared, with an empty HOME, on 2026-12-20 from 19:23 UTC at commit faf885a, while other simulations shared the machine. It took 88 minutes and `.ci/run` exited with an error. Its himtrim configuration ended `SIGNOFF FAIL`, because 4 of the 60 clock_skew samples stopped in their post (the held value drifted while the common-mode lift settled), and everything else that failed stood in signoff/pending. The post now accepts that drift. Re-run on the 60 waveforms of that run it reads every sample, and the skew figures below come from that re-run. Two later changes move no figure: the skew fit now takes the source's slope once, and the skew and hold-skew benches share one include for their phases. Rerun, clock_skew samples 1 and 2 at tt, the hold_skew bench at tt and four re-posted clock_skew samples repeat that run's values.

| Row | Limit | Worst figure | At | Run | State |
|---|---|---|---|---|---|
| function_typical | at most 5 mV | 0.18 mV | tt | ci, top | met |
| function_corners | at most 5 mV | 1.39 mV (0.18 tt, 0.17 fast) | slow | ci, top | met |
| sfdr | at least 52 dB | 60.6 dB (77.6 tt, 80.6 fast) | slow | ci, sfdr | met |
| delay_span_below | at least 8 ps | 9.06 ps | fast, 0 C | ci, delay_line, extracted | met |
| delay_span_above | at least 8 ps | 6.76 ps (9.07 ps at fast, 105 C) | fast, 0 C | ci, delay_line, extracted | unmet |
| delay_step | at most 0.6 ps | 0.566 ps | slow, 105 C | ci, delay_line, extracted | met |
| delay_monotonic | at least 0 ps | 0.204 ps | fast, 0 C | ci, delay_line, extracted | met |
| skew_before_calibration | within 6 ps | -4.17 ps, all 120 values within | slow | ci, clock_skew, extracted, post re-run | met |
| trim_span_below | at least 12 mV | 13.26 mV | slow | ci, offset_trim | met |
| trim_span_above | at least 12 mV | 13.06 mV | slow | ci, offset_trim | met |
| trim_step | at most 0.3 mV | 0.239 mV | fast | ci, offset_trim | met |
| power | at most 3.5 mW | 4.27 mW, logic 0.15 mW apart | tt | ci, power, extracted | unmet |
| strobe_interval (R1) | at least 50 ps | 144.0 ps | fast, 0 C | ci, delay_line, extracted | met |
| capture_errors (R2) | 0 bits | 0 | every corner | ci, top | met |
| reset_alignment (R3) | 0 of 48 cases | 0 | every corner | ci, reset_align | met |
| divider_startup | 0 of 48 cases | 0 | every corner | ci, reset_align | met |
| class_spread (R14) | at most 0.5 ps | 0.353 ps (0.056 tt, 0.138 fast) | slow | ci, top | met |
| comparator_noise_typical (R5) | at most 160 uV | 123 uV (estimate from .noise) | tt | ci, comparator_noise | met |
| comparator_noise_fast (R5) | at most 180 uV | 169 uV (estimate from .noise) | fast | ci, comparator_noise | met |
| capture_function | 0 of 240 bits | 0 | every corner | ci, capture | met |
| phase_function | 0 periods | 0 | every corner | ci, capture | met |
| oxide_stress (R18) | at most 1.32 V | 1.491 V (1.394 tt, 1.282 slow) | fast | ci, oxide | unmet |
| residual_skew, image, model_agreement, logic and flow rows | | not built | | | pending |

The drawn clock path's own configuration, signoff/clockpath.toml, passes DRC (the kit's KLayout deck), LVS (769 devices and 30 ports of the clock path) and extraction (1263 fF of wiring) in the ci run, and ends `SIGNOFF OPEN`. Its delay_step row reads 0.566 ps at slow, 105 C and its own hold_skew row, the systematic hold-edge skew of each channel path against the reference path without mismatch, 0.088 ps at slow (at most 1.0 ps). signoff judges both only as met on the schematic, because their benches load the drawn clock path with the track-and-holds, comparators and clock buffers, which are not drawn. The planted fault that draws channel 1 unmirrored moves that skew by at most 0.05 ps, so the row does not catch it. All three stand in signoff/pending.

The clock_skew bench gave these channel-to-reference skews over its 20 samples, each from two coincident pairs on a rising and a falling zero crossing of the tone (ci, clock_skew, post re-run):

| Corner | Channel 0 mean, sigma | Channel 1 mean, sigma | Range | Spine to switch |
|---|---|---|---|---|
| tt | -0.51 ps, 1.71 ps | 0.18 ps, 1.20 ps | -3.89 to 2.49 ps | 209 to 213 ps |
| slow | -0.67 ps, 2.21 ps | -0.02 ps, 1.72 ps | -4.17 to 3.30 ps | 316 to 324 ps |
| fast | -0.39 ps, 1.44 ps | 0.21 ps, 0.96 ps | -3.63 to 1.96 ps | 165 to 168 ps |

At tt the top bench puts both channels within 0.3 ps of the reference at mid-code (ci, top). The first frame after reset is left out of every fit. The crossed corners ran once outside CI and are recorded in doc/design_notes.md. There the comparator's trim range at ss, 1.32 V, 0 C misses and stands in signoff/pending, and sfdr at ss, 1.08 V, 0 C with bcs passives, which missed before, reads 61.8 dB with the present strobe.

The stretch rows gate nothing and are not measured yet. Not run at all: the model, logic and flow rows, which have no bench yet.

### CPU time

Each run uses one core. The times below are each run's wall minutes in the ci run, from its folder's file times, while eight sign-off workers and up to three other simulations shared eight cores, so the CPU time is lower. The whole run took 88 minutes on 8 cores and 542 CPU minutes by `time`, with its runs adding up to about 594 such minutes, far over the 200 CPU minutes and 120 minutes of CI on a machine with 2 cores that the plan sets (R17), and top, delay_line, sfdr and reset_align each have a run above 15 minutes.

| Bench | Runs | Minutes | Longest run |
|---|---|---|---|
| clock_skew | 60 | 159.6 | 3.7 |
| top | 3 | 104.4 | 38.6 |
| delay_line | 6 | 102.8 | 17.8 |
| sfdr | 3 | 64.4 | 22.7 |
| reset_align | 3 | 48.0 | 17.2 |
| oxide | 3 | 9.6 | 3.6 |
| offset_trim | 3 | 7.5 | 2.6 |
| power | 1 | 7.0 | 7.0 |
| capture | 3 | 2.5 | 1.0 |
| comparator_noise | 2 | 0.0 | 0.0 |
| clockpath: delay_line | 6 | 76.6 | 13.5 |
| clockpath: hold_skew | 3 | 4.8 | 1.7 |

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
