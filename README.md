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
             │ clock_path: retime_flop → delay_line → switch_driver │
             └──▲──────────────────────────▲──────────────────────┘
     dcode0, dcode1                 ph0 ph1 phr phd1 phd2
                               tspc_div2, tspc_div3 ◄── clk, rst_n
```

## Results

Every figure is from the run named beside it. A row not met stands in signoff/pending with its figure and reason.

All figures are from the schematic with estimated wire loads; nothing is drawn or extracted yet, so rows the specification judges on the extracted clock path are held to the schematic for now. Runs named "ci" are from one run of `.ci/run` in a fresh clone (2026-12-20, started 01:41 UTC), which was stopped after the delay_line bench and 18 of the 60 clock_skew samples, before the rest had run. Runs named "sim" are `signoff sim` runs of one bench at the corners given, on a configuration with the same cells and decks as signoff/himtrim.toml.

| Row | Limit | Worst figure | At | Run | State |
|---|---|---|---|---|---|
| delay_span_below | at least 8 ps | 9.70 ps | fast, 0 C | ci, delay_line, 6 runs | met |
| delay_span_above | at least 8 ps | 9.30 ps | fast, 0 C | ci, delay_line | met |
| delay_step | at most 0.6 ps | 0.514 ps | slow, 0 C | ci, delay_line | met |
| delay_monotonic | at least 0 ps | 0.286 ps | fast, 0 C | ci, delay_line | met |
| strobe_interval (R1) | at least 50 ps | 198 ps | fast, 0 C | ci, delay_line | met |
| skew_before_calibration | within 6 ps | -45.9 ps (mean -12.0, sigma 14.5 ps) | tt, 18 samples | ci, clock_skew | unmet |
| trim_span_below | at least 12 mV | 13.86 mV | slow | sim, offset_trim, each corner | met |
| trim_span_above | at least 12 mV | 13.64 mV | slow | sim, offset_trim | met |
| trim_step | at most 0.3 mV | 0.251 mV | fast | sim, offset_trim | met |
| comparator_noise_typical (R5) | at most 160 uV | 126 uV (estimate) | tt | sim, comparator_noise | met |
| comparator_noise_fast (R5) | at most 180 uV | 173 uV (estimate) | fast | sim, comparator_noise | met |
| sfdr | at least 52 dB | 34.96 dB (39.8 tt, 47.2 slow) | fast | sim, sfdr, each corner | unmet |
| power | at most 3.5 mW | 2.31 mW | tt | sim, power | met |
| function_typical | at most 5 mV | 9.18 mV | tt | sim, top | unmet |
| function_corners | at most 5 mV | 18.87 mV (9.18 tt, 7.55 fast) | slow | sim, top, each corner | unmet |
| class_spread (R4) | at most 0.5 ps | 3.01 ps (11.2 ps at slow, not judged there) | tt | sim, top | unmet |
| capture_errors (R2) | 0 bits | 22 of 328 (0 of 328 at tt and fast) | slow | sim, top, each corner | unmet |
| reset_alignment (R3) | 0 of 48 cases | 0 | every corner | sim, reset_align | met |
| divider_startup | 0 of 48 cases | 0 | every corner | sim, reset_align | met |
| capture_function | 0 of 240 bits | 0 | every corner | sim, capture | met |
| phase_function | 0 periods | 0 | every corner | sim, capture | met |
| residual_skew, image, model_agreement, logic and flow rows | | not built | | | pending |

At tt the top bench fits channel 0 at 602.7 ps and channel 1 at 601.6 ps after the master edge with a gain of 0.835, and puts the reference 1.23 ps after channel 0 and 2.40 ps after channel 1 at mid-code. Of the 328 frame-word bits checked against the signs of their held values, none disagreed (sim, top, tt). The stretch rows gate nothing and are not measured yet.

Not run to the end: the whole of `signoff run` in one piece (see above). Not run at all: any mismatch run but clock_skew's (the comparator's 2.95 mV rms of untrimmed offset comes from 24 scratch samples at tt), the remaining 42 clock_skew samples, and any layout check.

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
| xschem/ | leaf cells: tah, comparator, delay_line, retime_flop, switch_driver, dummy_delay, tspc_div2, tspc_div3, decision_capture, adc_load, clock_buffer |
| spice/ | levels above the leaves: clock_path, phase_gen, sampler_core, front_end |
| benches/ | ngspice decks and their shared harness files |
| himtrim/ | fit, spectrum and sweep figures from bench data |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | design review and design notes |
