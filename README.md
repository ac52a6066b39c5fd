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

All figures are from the schematic with estimated wire loads. Nothing is drawn or extracted yet, so the rows that the specification judges on the extracted clock path are held to the schematic for now. The run named "ci" is one whole run of `.ci/run` in a fresh clone beside a copy of shared, with an empty HOME, on 2026-12-20 from 08:13 UTC at commit b86cb26. It ended `SIGNOFF OPEN` with exit 0 after 59.5 minutes on 8 cores.

| Row | Limit | Worst figure | At | Run | State |
|---|---|---|---|---|---|
| function_typical | at most 5 mV | 1.69 mV | tt | ci, top | met |
| function_corners | at most 5 mV | 2.40 mV (1.69 tt, 1.44 fast) | slow | ci, top | met |
| sfdr | at least 52 dB | 72.6 dB (81.8 tt, 81.7 fast) | slow | ci, sfdr | met |
| delay_span_below | at least 8 ps | 9.68 ps | fast, 0 C | ci, delay_line | met |
| delay_span_above | at least 8 ps | 9.18 ps | fast, 0 C | ci, delay_line | met |
| delay_step | at most 0.6 ps | 0.510 ps | slow, 0 C | ci, delay_line | met |
| delay_monotonic | at least 0 ps | 0.282 ps | fast, 0 C | ci, delay_line | met |
| skew_before_calibration | within 6 ps | -68.7 ps, 83 of 120 values outside | slow, sample 18 | ci, clock_skew | unmet |
| trim_span_below | at least 12 mV | 13.26 mV | slow | ci, offset_trim | met |
| trim_span_above | at least 12 mV | 13.06 mV | slow | ci, offset_trim | met |
| trim_step | at most 0.3 mV | 0.239 mV | fast | ci, offset_trim | met |
| power | at most 3.5 mW | 2.34 mW | tt | ci, power | met |
| strobe_interval (R1) | at least 50 ps | 87.8 ps | fast, 0 C | ci, delay_line | met |
| capture_errors (R2) | 0 bits | 8 of 120 (0 at tt and fast) | slow | ci, top | unmet |
| reset_alignment (R3) | 0 of 48 cases | 0 | every corner | ci, reset_align | met |
| divider_startup | 0 of 48 cases | 0 | every corner | ci, reset_align | met |
| class_spread (R4) | at most 0.5 ps | 2.92 ps (2.21 fast, 4.76 slow, not judged there) | tt | ci, top | unmet |
| comparator_noise_typical (R5) | at most 160 uV | 123 uV (estimate from .noise) | tt | ci, comparator_noise | met |
| comparator_noise_fast (R5) | at most 180 uV | 169 uV (estimate from .noise) | fast | ci, comparator_noise | met |
| capture_function | 0 of 240 bits | 0 | every corner | ci, capture | met |
| phase_function | 0 periods | 0 | every corner | ci, capture | met |
| residual_skew, image, model_agreement, logic and flow rows | | not built | | | pending |

At tt the top bench fits both channels at a gain of 0.952, channel 0 at 620.9 ps and channel 1 at 620.6 ps after the master edge, and puts channel 0 1.21 ps and channel 1 1.45 ps ahead of the reference at mid-code. All 120 frame-word bits checked against the signs of their held values agree at tt and at fast (ci, top).

The clock_skew bench gave these channel-to-reference skews over its 20 samples (ci, clock_skew):

| Corner | Channel 0 mean, sigma | Channel 1 mean, sigma | Range |
|---|---|---|---|
| tt | -10.6 ps, 14.5 ps | -7.7 ps, 17.7 ps | -46.1 to 19.8 ps |
| slow | -13.3 ps, 24.6 ps | -9.0 ps, 28.2 ps | -68.7 to 41.4 ps |
| fast | -8.6 ps, 9.6 ps | -6.5 ps, 12.6 ps | -35.7 to 13.5 ps |

The stretch rows gate nothing and are not measured yet. Not run at all: any mismatch run but clock_skew's, any layout check, and the model, logic and flow rows, which have no bench yet.

### CPU time

Each run uses one core. The times below are from the ci run, taken from the run folders' file times while eight runs shared eight cores. The whole `signoff run` took 409 CPU minutes, so it does not yet fit the 120 minutes of CI on a machine with 2 cores, and the top bench at fast is the one run above 20 minutes.

| Bench | Runs | CPU minutes | Longest run |
|---|---|---|---|
| clock_skew | 60 | 211.1 | 4.2 |
| top | 3 | 67.2 | 25.7 |
| delay_line | 6 | 48.9 | 8.5 |
| sfdr | 3 | 39.5 | 14.6 |
| reset_align | 3 | 32.4 | 11.8 |
| offset_trim | 3 | 6.0 | 2.1 |
| power | 1 | 3.5 | 3.5 |
| capture | 3 | 2.0 | 0.7 |
| comparator_noise | 2 | 0.1 | 0.0 |

## Use

You need the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`, ngspice, xschem, Python 3 with numpy and pytest, and `signoff`, the project's sign-off command. signoff's last line is the verdict, and only `SIGNOFF PASS` is signed off: `SIGNOFF OPEN` means that everything that failed stands in signoff/pending.

Run the whole-circuit bench at the typical corner:

    make netlists && signoff sim signoff/himtrim.toml top --corner tt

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
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | design review and design notes |
