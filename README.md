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

All figures are from the schematic with estimated wire loads. Nothing is drawn or extracted yet, so the rows that the specification judges on the extracted clock path are held to the schematic for now. The run named "ci" is one whole run of `.ci/run` in a fresh clone beside a copy of shared, with an empty HOME, on 2026-12-20 from 14:16 UTC at commit 9891ea9, which differs from the present sources only in signoff/pending and the documents. It ended `SIGNOFF FAIL` with exit 2 after 69.4 minutes on 8 cores, because sfdr, function_corners and class_spread missed at slow and were not yet listed in signoff/pending. They are listed now, with the figures of that run, and nothing else failed outside the list.

| Row | Limit | Worst figure | At | Run | State |
|---|---|---|---|---|---|
| function_typical | at most 5 mV | 0.60 mV | tt | ci, top | met |
| function_corners | at most 5 mV | 5.93 mV (0.60 tt, 0.13 fast) | slow | ci, top | unmet |
| sfdr | at least 52 dB | 36.9 dB (67.8 tt, 84.1 fast) | slow | ci, sfdr | unmet |
| delay_span_below | at least 8 ps | 8.88 ps | fast, 0 C | ci, delay_line | met |
| delay_span_above | at least 8 ps | 8.30 ps | fast, 0 C | ci, delay_line | met |
| delay_step | at most 0.6 ps | 0.596 ps | slow, 105 C | ci, delay_line | met |
| delay_monotonic | at least 0 ps | 0.231 ps | fast, 0 C | ci, delay_line | met |
| skew_before_calibration | within 6 ps | 4.78 ps, all 120 values within | slow | ci, clock_skew | met |
| trim_span_below | at least 12 mV | 13.26 mV | slow | ci, offset_trim | met |
| trim_span_above | at least 12 mV | 13.06 mV | slow | ci, offset_trim | met |
| trim_step | at most 0.3 mV | 0.239 mV | fast | ci, offset_trim | met |
| power | at most 3.5 mW | 4.00 mW, logic 0.15 mW apart | tt | ci, power | unmet |
| strobe_interval (R1) | at least 50 ps | 133.4 ps | fast, 0 C | ci, delay_line | met |
| capture_errors (R2) | 0 bits | 5 of 96 (0 at tt and fast) | slow | ci, top | unmet |
| reset_alignment (R3) | 0 of 48 cases | 0 | every corner | ci, reset_align | met |
| divider_startup | 0 of 48 cases | 0 | every corner | ci, reset_align | met |
| class_spread (R14) | at most 0.5 ps | 1.76 ps (0.36 tt, 0.03 fast) | slow | ci, top | unmet |
| comparator_noise_typical (R5) | at most 160 uV | 123 uV (estimate from .noise) | tt | ci, comparator_noise | met |
| comparator_noise_fast (R5) | at most 180 uV | 169 uV (estimate from .noise) | fast | ci, comparator_noise | met |
| capture_function | 0 of 240 bits | 0 | every corner | ci, capture | met |
| phase_function | 0 periods | 0 | every corner | ci, capture | met |
| oxide_stress (R18) | at most 1.32 V | 1.484 V (1.387 tt, 1.281 slow) | fast | ci, oxide | unmet |
| residual_skew, image, model_agreement, logic and flow rows | | not built | | | pending |

The clock_skew bench gave these channel-to-reference skews over its 20 samples, and splits each into the clock path's stages (ci, clock_skew; the stage table is in doc/design_notes.md):

| Corner | Channel 0 mean, sigma | Channel 1 mean, sigma | Range | Spine to switch |
|---|---|---|---|---|
| tt | -1.04 ps, 1.67 ps | -1.50 ps, 1.03 ps | -4.18 to 2.64 ps | 215 to 220 ps |
| slow | 0.55 ps, 2.38 ps | -0.15 ps, 1.04 ps | -3.82 to 4.78 ps | 324 to 332 ps |
| fast | -1.47 ps, 1.48 ps | -1.55 ps, 0.96 ps | -3.83 to 2.37 ps | 171 to 175 ps |

At tt the top bench fits both channels at a gain of 0.952 and puts channel 0 0.25 ps and channel 1 0.23 ps after the reference at mid-code (ci, top). The first frame after reset is left out of every fit. The crossed corners ran once outside CI and are recorded in doc/design_notes.md; there the comparator's trim range at ss, 1.32 V, 0 C and sfdr at ss, 1.08 V, 0 C with bcs passives miss, and stand in signoff/pending.

The stretch rows gate nothing and are not measured yet. Not run at all: any mismatch run but clock_skew's, any layout check, and the model, logic and flow rows, which have no bench yet.

### CPU time

Each run uses one core. The times below are from the ci run, taken from the run folders' file times while eight runs shared eight cores. The whole `signoff run` took about 508 CPU minutes, partly on cores that other runs shared for its first 15 minutes, so it does not fit the 200 CPU minutes and 120 minutes of CI on a machine with 2 cores that the plan sets (R17). The top bench and the delay_line and sfdr runs at slow are above 20 minutes a run or close to it.

| Bench | Runs | CPU minutes | Longest run |
|---|---|---|---|
| clock_skew | 60 | 239.9 | 5.6 |
| delay_line | 6 | 86.8 | 15.4 |
| top | 3 | 66.3 | 24.4 |
| sfdr | 3 | 54.3 | 19.4 |
| reset_align | 3 | 41.6 | 15.1 |
| offset_trim | 3 | 7.6 | 2.6 |
| oxide | 3 | 5.7 | 2.0 |
| power | 1 | 4.1 | 4.1 |
| capture | 3 | 2.1 | 0.8 |
| comparator_noise | 2 | 0.1 | 0.0 |

## Use

You need the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`, ngspice, xschem, Python 3 with numpy and pytest, and `signoff`, the project's sign-off command. signoff's last line is the verdict, and only `SIGNOFF PASS` is signed off: `SIGNOFF OPEN` means that everything that failed stands in signoff/pending.

Run the whole-circuit bench at the typical corner:

    make netlists && signoff sim signoff/himtrim.toml top --corner tt

Run one block's bench at a crossed corner, outside CI (the corners are named in signoff/crossed.toml):

    signoff sim signoff/crossed.toml sfdr --corner ss_low_cold_bcs

Run the tests (measurement code, then every bench at every corner through signoff):

    make test

`make` netlists every xschem cell into build/xschem/. The benches are plain ngspice decks in benches/, and the figures of the sampled benches are computed by the `himtrim` Python package from the waveforms that each deck writes into its run folder.

## Layout of the sources

| Folder | Contents |
|---|---|
| xschem/ | leaf cells: tah, comparator, delay_line, retime_flop, switch_driver, spine_buffer, tspc_div2, tspc_div3, clock_inverter, adc_load, clock_buffer, and the logic leaves tspc_flop, logic_inverter, logic_nand, logic_mux |
| spice/ | levels above the leaves: clock_path, decision_capture, phase_gen, sampler_core, front_end |
| benches/ | ngspice decks and their shared harness files |
| himtrim/ | fit, spectrum and sweep figures from bench data |
| signoff/ | the configuration, the locked limits, the crossed-corner configuration and the pending list |
| doc/ | design review and design notes |
