"""Hold-edge skew of the clock path"""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

CHANNELS = ("0", "1")
COLUMNS = ("master", "track0", "track1", "trackr")
RECORD = "tracks.txt"


class HoldSkewError(Exception):
    """Raised when the track record cannot give a skew."""


# Record input

def read_tracks(path):
    """Read the wrdata table of the master clock and the three track pins."""
    path = Path(path)
    if not path.is_file():
        raise HoldSkewError(f"{path}: file not found")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise HoldSkewError(f"{path}: empty file")
    header = lines[0]
    missing = [name for name in COLUMNS if name not in header]
    if missing:
        raise HoldSkewError(f"{path}: missing column(s) {', '.join(missing)}")
    try:
        data = np.array([[float(field) for field in line] for line in lines[1:]])
    except ValueError as error:
        raise HoldSkewError(f"{path}: a value is not a number ({error})") from None
    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != len(header):
        raise HoldSkewError(f"{path}: rows do not match the {len(header)} columns of the header")
    if not np.all(np.isfinite(data)):
        raise HoldSkewError(f"{path}: a value is not finite")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise HoldSkewError(f"{path}: time does not increase")
    record = {name: data[:, header.index(name)] for name in COLUMNS}
    record["time"] = time
    return record


# Edges

def falls(time, value, level):
    """Times at which value falls through level, by linear interpolation."""
    above = value > level
    index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def rises(time, value, level):
    return falls(time, -value, -level)


def master_level(record):
    """Half way through the master clock's swing."""
    master = record["master"]
    return float((np.max(master) + np.min(master)) / 2)


def master_period(record):
    """Median period of the master clock's rising edges."""
    edges = rises(record["time"], record["master"], master_level(record))
    if edges.size < 3:
        raise HoldSkewError(f"only {edges.size} master rising edges in the record")
    return float(np.median(np.diff(edges)))


def coincident_skews(record, channel, level=None, settle=0.0):
    """Channel minus reference track fall at each edge after settle where both fall within a quarter period."""
    period = master_period(record)
    if level is None:
        level = master_level(record)
    time = record["time"]
    own = falls(time, record["track" + channel], level)
    own = own[own >= settle]
    reference = falls(time, record["trackr"], level)
    if own.size == 0:
        raise HoldSkewError(f"channel {channel}: its track pin never falls through {level:.3f} V")
    if reference.size == 0:
        raise HoldSkewError(f"reference: its track pin never falls through {level:.3f} V")
    skews = []
    for instant in own:
        nearest = reference[np.argmin(np.abs(reference - instant))]
        if abs(instant - nearest) < period / 4:
            skews.append(instant - nearest)
    if not skews:
        raise HoldSkewError(f"channel {channel}: no hold edge coincides with the reference's")
    return np.array(skews)


def hold_skew_figures(record, level=None, settle=0.0):
    """Mean skew of each channel against the reference in ps, and the larger magnitude."""
    figures = {}
    for channel in CHANNELS:
        skews = coincident_skews(record, channel, level, settle) * 1e12
        figures[f"skew{channel}_ps"] = float(np.mean(skews))
        figures[f"pairs{channel}"] = skews.size
        figures[f"spread{channel}_ps"] = float(np.max(skews) - np.min(skews))
    figures["skew_max_ps"] = max(abs(figures[f"skew{channel}_ps"]) for channel in CHANNELS)
    return figures


# Command line

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m himtrim.hold_skew", description=__doc__)
    parser.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR, then .)")
    parser.add_argument("--level", type=float, default=None,
                        help="track level of the hold edge in V (default: half the master clock's swing)")
    parser.add_argument("--settle", type=float, default=0.0, help="time in s before which hold edges are left out")
    arguments = parser.parse_args(argv)
    folder = Path(arguments.dir or os.environ.get("SIGNOFF_DIR") or ".")
    try:
        record = read_tracks(folder / RECORD)
        figures = hold_skew_figures(record, arguments.level, arguments.settle)
    except HoldSkewError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for channel in CHANNELS:
        print(f"channel {channel}: {figures[f'pairs{channel}']} coincident edges, "
              f"spread {figures[f'spread{channel}_ps']:.3f} ps", flush=True)
    for name in ("skew0_ps", "skew1_ps", "skew_max_ps"):
        if not math.isfinite(figures[name]):
            print(f"error: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {figures[name]:.6g}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
