"""Himtrim measurements"""

import csv
import math
import operator
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    """Raised when bench data cannot give a figure."""


# Table input

def read_table(path, columns):
    """Read a CSV file with the named numeric columns into a dict of arrays."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: file not found")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        header = reader.fieldnames or []
        missing = [name for name in columns if name not in header]
        if missing:
            raise MeasureError(f"{path}: missing column(s) {', '.join(missing)}")
        values = {name: [] for name in columns}
        for line, row in enumerate(reader, start=2):
            for name in columns:
                text = (row.get(name) or "").strip()
                try:
                    number = float(text)
                except ValueError:
                    raise MeasureError(f"{path}:{line}: {name} is not a number: {text!r}") from None
                if not math.isfinite(number):
                    raise MeasureError(f"{path}:{line}: {name} is not finite: {text!r}")
                values[name].append(number)
    if not values[columns[0]]:
        raise MeasureError(f"{path}: no data rows")
    return {name: np.array(items) for name, items in values.items()}


# Worst-case picking

def worst(items, sense):
    """Return the (label, value) pair that is worst: the largest for 'max', the smallest for 'min'."""
    pairs = list(items.items()) if isinstance(items, dict) else list(items)
    if not pairs:
        raise MeasureError("no values to pick a worst from")
    if sense not in ("max", "min"):
        raise MeasureError(f"unknown sense {sense!r}")
    for label, value in pairs:
        if not math.isfinite(value):
            raise MeasureError(f"{label}: value is not finite")
    pick = max if sense == "max" else min
    return pick(pairs, key=lambda pair: pair[1])


# Code sweeps

def code_curve(codes, values, count):
    """Order a per-code curve and check that it holds every code 0..count-1 once."""
    codes = np.asarray(codes)
    if np.any(codes != np.round(codes)):
        raise MeasureError("codes are not whole numbers")
    codes = codes.astype(int)
    if sorted(codes.tolist()) != list(range(count)):
        raise MeasureError(f"expected each code 0..{count - 1} once, got {len(codes)} rows")
    order = np.argsort(codes)
    return np.asarray(values, dtype=float)[order]


def sweep_figures(curve, middle):
    """Span below and above the middle code, signed by the curve's overall direction, and steps."""
    curve = np.asarray(curve, dtype=float)
    direction = 1.0 if curve[-1] >= curve[0] else -1.0
    steps = np.diff(curve) * direction
    return {
        "span_below": (curve[middle] - curve[0]) * direction,
        "span_above": (curve[-1] - curve[middle]) * direction,
        "step_max": float(np.max(steps)),
        "step_min": float(np.min(steps)),
        "direction": direction,
    }


def channel_curves(table, column):
    """Per-code curves of both channels, each holding codes 0..63 once."""
    channels = sorted(set(table["channel"].astype(int).tolist()))
    if channels != [0, 1]:
        raise MeasureError(f"expected channels 0 and 1, got {channels}")
    curves = {}
    for channel in channels:
        rows = table["channel"] == channel
        curves[channel] = code_curve(table["code"][rows], table[column][rows], 64)
    return curves


def delay_line_figures(table):
    """Delay-line figures over both channels from rows of channel, code, delay_ps."""
    per_channel = {}
    for channel, curve in channel_curves(table, "delay_ps").items():
        figures = sweep_figures(curve, 32)
        if figures["direction"] < 0:
            raise MeasureError(f"channel {channel}: delay falls with code")
        per_channel[channel] = figures
    return {
        "span_below_ps": worst({c: f["span_below"] for c, f in per_channel.items()}, "min")[1],
        "span_above_ps": worst({c: f["span_above"] for c, f in per_channel.items()}, "min")[1],
        "step_max_ps": worst({c: f["step_max"] for c, f in per_channel.items()}, "max")[1],
        "step_min_ps": worst({c: f["step_min"] for c, f in per_channel.items()}, "min")[1],
    }


def strobe_interval_figure(table):
    """Shortest sampling-edge-to-strobe interval over every code of both channels."""
    shortest = {channel: float(np.min(curve)) for channel, curve in channel_curves(table, "interval_ps").items()}
    return worst(shortest, "min")[1]


def offset_trim_figures(table):
    """Offset-trim figures from rows of code, offset_mv, in the trim's own direction."""
    curve = code_curve(table["code"], table["offset_mv"], 128)
    figures = sweep_figures(curve, 64)
    steps = np.abs(np.diff(curve))
    return {
        "span_below_mv": figures["span_below"],
        "span_above_mv": figures["span_above"],
        "step_max_mv": float(np.max(steps)),
        "step_min_mv": figures["step_min"],
    }


# Sine fit

def fit_sine(times, values, frequency, amplitude, phase=0.0):
    """Fit gain, delay and offset of samples against a known sine.

    The input is amplitude * sin(2 pi frequency t + phase); the model of the samples
    is gain * input(t + delay) + offset. The delay is chosen in (-period/2, period/2].
    """
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.shape != values.shape or times.size < 4:
        raise MeasureError("a sine fit needs at least four samples with one time each")
    if amplitude <= 0 or frequency <= 0:
        raise MeasureError("a sine fit needs a positive amplitude and frequency")
    omega = 2 * math.pi * frequency
    angle = omega * times + phase
    basis = np.column_stack([np.sin(angle), np.cos(angle), np.ones_like(angle)])
    (a, b, offset), *_ = np.linalg.lstsq(basis, values, rcond=None)
    gain = math.hypot(a, b) / amplitude
    delay = math.atan2(b, a) / omega
    model = basis @ np.array([a, b, offset])
    # Refer the residual to the input so it reads as input voltage
    error = (values - model) / gain
    return {"gain": gain, "delay": delay, "offset": offset, "error": error}


# Spectrum

def tone_bin(frequency, rate, count):
    """Bin of a coherently sampled tone in the spectrum of count samples taken at rate, after aliasing."""
    if frequency <= 0 or rate <= 0:
        raise MeasureError("a tone bin needs a positive frequency and sample rate")
    if count < 2:
        raise MeasureError(f"a tone bin needs at least two samples, got {count}")
    cycles = frequency * count / rate
    whole = round(cycles)
    if abs(cycles - whole) > 1e-6:
        raise MeasureError(f"{frequency:.9g} Hz makes {cycles:.6f} cycles in {count} samples at {rate:.9g} Hz, "
                           f"so it is not coherent")
    folded = whole % count
    return min(folded, count - folded)


def carrier_spectrum(samples, carrier_bin, minimum=16):
    """Power spectrum of a coherent record without its DC bin, after checking that the carrier is its largest bin."""
    try:
        samples = np.asarray(samples, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"the record is not numeric: {error}") from None
    if samples.ndim != 1:
        raise MeasureError(f"a spectrum needs a one-dimensional record, got shape {samples.shape}")
    if samples.size < minimum:
        raise MeasureError(f"a spectrum needs at least {minimum} samples, got {samples.size}")
    if not np.all(np.isfinite(samples)):
        raise MeasureError("the record holds a value that is not finite")
    try:
        carrier_bin = operator.index(carrier_bin)
    except TypeError:
        raise MeasureError(f"carrier bin {carrier_bin!r} is not a whole number") from None
    if not 0 < carrier_bin < samples.size // 2:
        raise MeasureError(f"carrier bin {carrier_bin} lies outside 1 to {samples.size // 2 - 1} "
                           f"of a {samples.size}-sample record")
    spectrum = np.abs(np.fft.rfft(samples - samples.mean())) ** 2
    spectrum[0] = 0.0
    if spectrum[carrier_bin] <= 0:
        raise MeasureError(f"no carrier in bin {carrier_bin}")

    # Refuse a record whose largest bin is not the carrier
    largest = int(np.argmax(spectrum))
    if largest != carrier_bin:
        ratio = 10 * math.log10(spectrum[largest] / spectrum[carrier_bin])
        raise MeasureError(f"the largest bin is {largest}, {ratio:.1f} dB above the carrier's bin {carrier_bin}")
    return spectrum


def sfdr_db(samples, carrier_bin):
    """SFDR of coherently sampled data, no window: the carrier's bin against the largest other bin."""
    spectrum = carrier_spectrum(samples, carrier_bin)
    others = spectrum.copy()
    others[carrier_bin] = 0.0
    spur = float(np.max(others))
    if spur <= 0:
        return math.inf
    return 10 * math.log10(spectrum[carrier_bin] / spur)


def image_dbc(samples, carrier_bin):
    """Image of an interleaved record at fs/2 - fin, against the carrier, in dBc."""
    count = np.size(samples)
    if count % 2:
        raise MeasureError(f"an image needs an even record, got {count} samples")
    spectrum = carrier_spectrum(samples, carrier_bin)
    image = count // 2 - carrier_bin
    if image == carrier_bin:
        raise MeasureError(f"the image falls on the carrier's bin {carrier_bin}")
    if spectrum[image] <= 0:
        return -math.inf
    return 10 * math.log10(spectrum[image] / spectrum[carrier_bin])
