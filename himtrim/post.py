"""Bench figures from run data"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from himtrim import waves
from himtrim.measure import (
    MeasureError, delay_line_figures, offset_trim_figures, read_table, sfdr_db, strobe_interval_figure, tone_bin, worst,
)

TONE_HZ = 390.625e6
TONE_AMPLITUDE = 0.3
COMMON_MODE = 0.6
TURN_OFF_OVERDRIVE = 0.45
READ_AFTER_TURN_OFF = 120e-12


def emit(name, value):
    print(waves.summary_line(name, value), flush=True)


def run_folder(arguments):
    folder = arguments.dir or os.environ.get("SIGNOFF_DIR") or "."
    return Path(folder)


# Code sweeps

def post_clock_path_delay(arguments):
    table = read_table(run_folder(arguments) / "delay.csv", ["channel", "code", "delay_ps"])
    for name, value in delay_line_figures(table).items():
        emit(name, value)


def post_delay_line(arguments):
    post_clock_path_delay(arguments)
    strobes = read_table(run_folder(arguments) / "strobe.csv", ["channel", "code", "interval_ps"])
    emit("strobe_interval_ps", strobe_interval_figure(strobes))


def post_offset_trim(arguments):
    table = read_table(run_folder(arguments) / "trim.csv", ["code", "offset_mv"])
    figures = offset_trim_figures(table)
    for name in ("span_below_mv", "span_above_mv", "step_max_mv"):
        emit(name, figures[name])


# Sampled front-end runs

def sampled(arguments, samplers=waves.SAMPLERS):
    data = waves.read_waves(run_folder(arguments) / "wave.txt")
    level = arguments.vdd / 2
    records = {sampler: waves.samples(data, sampler, level, arguments.settle) for sampler in samplers}
    fits = {sampler: waves.fit_sampler(records[sampler], arguments.tone, TONE_AMPLITUDE, arguments.count if sampler != "r" else None)
            for sampler in samplers}
    return data, level, records, fits


def channel_skews(fits, tone=TONE_HZ):
    return {channel: waves.wrap_delay(fits[channel]["delay"] - fits["r"]["delay"], tone) for channel in ("0", "1")}


def post_top(arguments):
    data, level, records, fits = sampled(arguments)
    errors = {channel: float(np.max(np.abs(fits[channel]["error"]))) * 1e3 for channel in ("0", "1")}
    for channel in ("0", "1"):
        fit = fits[channel]
        print(f"channel {channel}: {fit['error'].size} samples, gain {fit['gain']:.5f}, "
              f"delay {fit['delay'] * 1e12:.2f} ps, offset {fit['offset'] * 1e3:.3f} mV, worst error {errors[channel]:.3f} mV")
    emit("fit_error_mv", worst(errors, "max")[1])

    skews = channel_skews(fits, arguments.tone)
    emit("channel0_minus_reference_ps", skews["0"] * 1e12)
    emit("channel1_minus_reference_ps", skews["1"] * 1e12)

    spreads = {}
    for channel in ("0", "1"):
        spread, delays = waves.class_spread(fits[channel]["record"], arguments.tone, TONE_AMPLITUDE)
        spreads[channel] = spread * 1e12
        listing = ", ".join(f"{group}: {delay * 1e12:.2f}" for group, delay in delays.items())
        print(f"channel {channel} fitted delay by n mod 6 (ps): {listing}")
    emit("class_spread_ps", worst(spreads, "max")[1])

    latency, checked, misses = waves.decision_misses(data, records, level, arguments.settle)
    print(f"frame word: {checked} bits checked, latency {latency} frames")
    for read, bit, sampler, edge, held in misses:
        print(f"listed miss: word[{bit}] read at {read * 1e9:.3f} ns, sampler {sampler}, edge {edge}, held {held * 1e3:+.3f} mV")
    emit("capture_checked", checked)
    emit("capture_misses", len(misses))
    emit("capture_errors", sum(1 for miss in misses if abs(miss[4]) > arguments.clear_mv * 1e-3))


def post_sfdr(arguments):
    _, _, _, fits = sampled(arguments, ("0",))
    record = fits["0"]["record"]
    held = record["held"]
    print(f"channel 0: {held.size} samples, worst error {np.max(np.abs(fits['0']['error'])) * 1e3:.3f} mV")

    # Check that channel 0 holds on every second edge
    steps = np.diff(record["edge"])
    if np.any(steps != 2):
        skipped = record["edge"][1:][steps != 2]
        raise MeasureError(f"channel 0 does not hold every second master edge (at edges {skipped.tolist()[:5]})")

    carrier = tone_bin(arguments.tone, 1 / (2 * waves.PERIOD), held.size)
    print(f"channel 0: carrier expected in bin {carrier} of {held.size} samples")
    emit("sfdr_db", sfdr_db(held, carrier))


def post_clock_skew(arguments):
    data = waves.read_waves(run_folder(arguments) / "wave.txt")
    level = arguments.vdd / 2
    time, source = waves.need(data, "time", "source")
    gate_level = COMMON_MODE + TURN_OFF_OVERDRIVE
    records = {sampler: waves.held_values(data, sampler, level, arguments.settle, gate_level, READ_AFTER_TURN_OFF)
               for sampler in waves.SAMPLERS}
    skews = {}
    for channel in ("0", "1"):
        fit = waves.fit_source(records[channel], time, source)
        pairs = waves.coincident_skew(records[channel], records["r"], time, source, fit["gain"], fit["delay"])
        skews[channel] = pairs["skew"]
        print(f"channel {channel}: gain {fit['gain']:.5f} and delay {fit['delay'] * 1e12:.2f} ps over "
              f"{records[channel]['held'].size} samples; pairs at edges {pairs['edges']}, "
              f"source {', '.join(f'{value * 1e3:+.1f}' for value in pairs['levels'])} mV")
        print(f"channel {channel} minus reference: {pairs['skew'] * 1e12:.3f} ps, offset {pairs['offset'] * 1e3:+.3f} mV")
        emit("channel_to_reference_ps", pairs["skew"] * 1e12)

    # Compare with the track edges at the coincident instants
    time, reference = waves.need(data, "time", "trackr")
    for channel in ("0", "1"):
        offsets = waves.paired_fall_offsets(time, data["track" + channel], reference, level, arguments.settle)
        print(f"channel {channel} track edge minus reference track edge: {np.mean(offsets) * 1e12:.3f} ps over {offsets.size} pairs")
        emit("track_edge_skew_ps", np.mean(offsets) * 1e12)

    # Split the skew into the clock path's stages
    for channel in ("0", "1"):
        stages = waves.coincident_stages(data, channel, level, arguments.settle, COMMON_MODE + TURN_OFF_OVERDRIVE)
        sampler = skews[channel] - stages["line"] - stages["edge"] - stages["switch"]
        print(f"channel {channel} minus reference by stage over {stages['pairs']} pairs (ps): "
              f"line {stages['line'] * 1e12:.3f}, edge gate {stages['edge'] * 1e12:.3f}, "
              f"switch {stages['switch'] * 1e12:.3f}, sampler {sampler * 1e12:.3f}; "
              f"spine to switch {stages['path'] * 1e12:.1f} ({stages['line_delay'] * 1e12:.1f} line, "
              f"{stages['edge_delay'] * 1e12:.1f} edge gate, {stages['switch_delay'] * 1e12:.1f} switch)")
        emit("stage_line_ps", stages["line"] * 1e12)
        emit("stage_edge_ps", stages["edge"] * 1e12)
        emit("stage_switch_ps", stages["switch"] * 1e12)
        emit("stage_sampler_ps", sampler * 1e12)
        emit("spine_to_switch_ps", stages["path"] * 1e12)


BENCHES = {
    "clock_path_delay": post_clock_path_delay,
    "delay_line": post_delay_line,
    "offset_trim": post_offset_trim,
    "top": post_top,
    "sfdr": post_sfdr,
    "clock_skew": post_clock_skew,
}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="himtrim.post", description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR, else the current folder)")
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "1.2")))
    parser.add_argument("--tone", type=float, default=TONE_HZ, help="input tone in Hz")
    parser.add_argument("--settle", type=float, default=6e-9, help="seconds skipped at the start")
    parser.add_argument("--count", type=int, default=None, help="samples a channel is fitted over")
    parser.add_argument("--clear-mv", type=float, default=1.0, help="held level beyond which a miss is an error")
    arguments = parser.parse_args(argv)
    try:
        BENCHES[arguments.bench](arguments)
    except MeasureError as error:
        print(f"error: {arguments.bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
