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

RESULTS_TABLE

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
