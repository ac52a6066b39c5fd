"""Sampled-data readout of front-end runs"""

import math
from pathlib import Path

import numpy as np

from himtrim.measure import MeasureError, fit_sine, sfdr_db, worst

PERIOD = 1.25e-9
READ_BEFORE_HOLD_END = 100e-12
CHANNEL_HOLD = 1.5 * PERIOD
SAMPLERS = ("0", "1", "r")


# Waveform input

def read_waves(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: file not found")
    with path.open() as handle:
        names = handle.readline().split()
        if not names or names[0] != "time":
            raise MeasureError(f"{path}: first line is not a header that starts with time")
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise MeasureError(f"{path}: unreadable data: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != len(names):
        raise MeasureError(f"{path}: {data.shape[1] if data.size else 0} columns for {len(names)} names")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: data holds a value that is not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return {name: data[:, index] for index, name in enumerate(names)}


def need(waves, *names):
    missing = [name for name in names if name not in waves]
    if missing:
        raise MeasureError(f"missing waveform(s) {', '.join(missing)}")
    return [waves[name] for name in names]


# Edges

def crossings(time, value, level, edge):
    """Times at which value crosses level, rising or falling, by linear interpolation."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"unknown edge {edge!r}")
    above = value > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


# Samples of one sampler

def samples(waves, sampler, level, settle, longest_hold=CHANNEL_HOLD):
    """Held values of one sampler with the master edge that sampled each.

    A sampler holds from a falling edge of its track to the next rising edge. Its
    sample is read 100 ps before the hold ends, or before longest_hold has passed if
    that comes first, and is credited to the last master rising edge before the hold
    began. The reference holds for 2.5 periods against a channel's 1.5, and is read
    after the channel's hold so that the switch's feedthrough of the input after the
    instant enters both alike.
    """
    time, master, track, held = need(waves, "time", "master", "track" + sampler, "hold" + sampler)
    edges = crossings(time, master, level, "rise")
    if edges.size < 2:
        raise MeasureError("fewer than two master rising edges")
    falls = crossings(time, track, level, "fall")
    rises = crossings(time, track, level, "rise")
    result = []
    for start in falls:
        if start < settle:
            continue
        later = rises[rises > start]
        if later.size == 0:
            break
        read = min(later[0], start + longest_hold) - READ_BEFORE_HOLD_END
        if read <= start:
            raise MeasureError(f"sampler {sampler}: hold at {start:.4e} s is shorter than the read offset")
        before = np.nonzero(edges < start)[0]
        if before.size == 0:
            continue
        index = int(before[-1])
        result.append((index, edges[index], float(np.interp(read, time, held))))
    if not result:
        raise MeasureError(f"sampler {sampler}: no held values after {settle:.3e} s")
    index, instant, value = (np.array(column) for column in zip(*result))
    return {"edge": index.astype(int), "instant": instant, "held": value}


def fit_sampler(record, frequency, amplitude, count=None):
    """Fit one sampler's held values against the source sine."""
    if count is not None:
        if record["held"].size < count:
            raise MeasureError(f"{record['held'].size} samples where {count} are needed")
        record = {key: values[:count] for key, values in record.items()}
    fit = fit_sine(record["instant"], record["held"], frequency, amplitude)
    fit["record"] = record
    return fit


def class_spread(record, frequency, amplitude, classes=6):
    """Spread of fitted delay between the n mod classes groups of one sampler."""
    delays = {}
    for group in sorted(set((record["edge"] % classes).tolist())):
        rows = record["edge"] % classes == group
        if np.count_nonzero(rows) < 4:
            raise MeasureError(f"class {group}: fewer than four samples")
        delays[group] = fit_sine(record["instant"][rows], record["held"][rows], frequency, amplitude)["delay"]
    if len(delays) < 2:
        raise MeasureError("a class spread needs two classes")
    return max(delays.values()) - min(delays.values()), delays


def wrap_delay(delay, frequency):
    """Fold a delay difference into (-period/2, period/2] of the tone."""
    period = 1.0 / frequency
    return (delay + period / 2) % period - period / 2


def coincident_falls(falls, others, window):
    """Each fall paired with the nearest of others, where they lie within window."""
    pairs = []
    if others.size == 0:
        return pairs
    for fall in falls:
        nearest = others[np.argmin(np.abs(others - fall))]
        if abs(nearest - fall) <= window:
            pairs.append((fall, nearest))
    return pairs


def paired_fall_offsets(time, first, second, level, settle, window=100e-12):
    """Falls of first minus the falls of second that lie within window of them, after settle."""
    falls = crossings(time, first, level, "fall")
    falls = falls[falls > settle]
    others = crossings(time, second, level, "fall")
    if falls.size == 0 or others.size == 0:
        raise MeasureError("no falling edges to pair")
    pairs = coincident_falls(falls, others, window)
    if not pairs:
        raise MeasureError(f"no falls within {window:.1e} s of each other")
    return np.array([fall - partner for fall, partner in pairs])


def last_before(times, limit, label):
    earlier = times[times < limit]
    if earlier.size == 0:
        raise MeasureError(f"no {label} before {limit:.4e} s")
    return earlier[-1]


def first_after(times, limit, label):
    later = times[times > limit]
    if later.size == 0:
        raise MeasureError(f"no {label} after {limit:.4e} s")
    return later[0]


def stage_edges(waves, sampler, level, gate_level):
    """Rises of a sampler's delayed clock and falls of its switch gate."""
    time, clock, gate = need(waves, "time", "clk" + sampler, "gate" + sampler)
    return crossings(time, clock, level, "rise"), crossings(time, gate, gate_level, "fall")


def stage_times(edges, sampler, hold):
    """Delayed-clock rise before a hold edge, the hold edge, and the switch gate's fall after it."""
    rises, falls = edges
    rise = last_before(rises, hold, f"delayed clock rise of sampler {sampler}")
    fall = first_after(falls, hold, f"switch gate fall of sampler {sampler}")
    return rise, hold, fall


def coincident_stages(waves, channel, level, settle, gate_level=None, window=100e-12):
    """Channel minus reference time of each clock-path stage at their coincident hold edges.

    Returns the mean over the coincident pairs of the delayed clock's rise ("line"), the
    track fall ("edge") and the switch gate's fall ("switch"), each as a difference from
    the previous stage, the channel's own spine-to-gate delay ("path") and its three
    stage delays ("line_delay", "edge_delay", "switch_delay"). The switch
    turns off where its gate falls through gate_level (level unless given).
    """
    if gate_level is None:
        gate_level = level
    time, spine, track, reference = need(waves, "time", "spine", "track" + channel, "trackr")
    spine_rises = crossings(time, spine, level, "rise")
    falls = crossings(time, track, level, "fall")
    falls = falls[falls > settle]
    pairs = coincident_falls(falls, crossings(time, reference, level, "fall"), window)
    if not pairs:
        raise MeasureError(f"channel {channel}: no hold edge coincides with the reference")
    own_edges = stage_edges(waves, channel, level, gate_level)
    reference_edges = stage_edges(waves, "r", level, gate_level)
    rows = []
    for fall, partner in pairs:
        mine = stage_times(own_edges, channel, fall)
        theirs = stage_times(reference_edges, "r", partner)
        tap = last_before(spine_rises, mine[0], "spine rise")
        rows.append([mine[0] - theirs[0], (mine[1] - theirs[1]) - (mine[0] - theirs[0]),
                     (mine[2] - theirs[2]) - (mine[1] - theirs[1]), mine[2] - tap,
                     mine[0] - tap, mine[1] - mine[0], mine[2] - mine[1]])
    means = np.mean(np.array(rows), axis=0)
    names = ("line", "edge", "switch", "path", "line_delay", "edge_delay", "switch_delay")
    result = dict(zip(names, means))
    result["pairs"] = len(rows)
    return result


# Coincident pairs on a recorded source

def held_values(waves, sampler, level, settle, gate_level, read_after, around=20e-12, flat=0.4e-3):
    """Held values read read_after past the switch gate's fall through gate_level, each credited
    to the master edge before its hold edge.

    The read must find the held value flat within flat over around either side of it, so that it
    lies after the switch has turned off and before the comparator's strobe reaches the hold
    node. A mismatched sampler's held value still drifts by up to about 7 mV/ns while the
    common-mode lift settles, which the default passes. Holds whose read falls beyond the
    record are left out.
    """
    time, master, track, gate, held = need(waves, "time", "master", "track" + sampler, "gate" + sampler, "hold" + sampler)
    if read_after <= 0:
        raise MeasureError("the read must come after the switch gate's fall")
    edges = crossings(time, master, level, "rise")
    falls = crossings(time, track, level, "fall")
    rises = crossings(time, track, level, "rise")
    gate_falls = crossings(time, gate, gate_level, "fall")
    rows = []
    for start in falls[falls > settle]:
        later = gate_falls[gate_falls > start]
        if later.size == 0 or later[0] + read_after + around > time[-1]:
            break
        read = later[0] + read_after
        if np.any((rises > start) & (rises < read + around)):
            raise MeasureError(f"sampler {sampler}: the track opens again before the read of the hold at {start:.4e} s")
        values = np.interp([read - around, read, read + around], time, held)
        if np.ptp(values) > flat:
            raise MeasureError(f"sampler {sampler}: the held value moves by {np.ptp(values) * 1e3:.3f} mV "
                               f"around its read at {read:.4e} s")
        before = np.nonzero(edges < start)[0]
        if before.size == 0:
            continue
        index = int(before[-1])
        rows.append((index, edges[index], float(values[1])))
    if not rows:
        raise MeasureError(f"sampler {sampler}: no held value read after {settle:.3e} s")
    index, instant, value = (np.array(column) for column in zip(*rows))
    return {"edge": index.astype(int), "instant": instant, "held": value}


def source_at(time, source, slope, instants):
    """Recorded source and its slope (np.gradient of the source, taken once) at the given instants."""
    if np.min(instants) < time[0] or np.max(instants) > time[-1]:
        raise MeasureError("an instant lies outside the recorded source")
    return np.interp(instants, time, source), np.interp(instants, time, slope)


def fit_source(record, time, source, span=(-0.5e-9, 1.5e-9), resolution=2e-12, rounds=20):
    """Fit held values as gain * source(instant + delay) + offset against the recorded source.

    The delay is first searched on a grid over span, then refined by Gauss-Newton steps.
    """
    instants, held = record["instant"], record["held"]
    if held.size < 3:
        raise MeasureError(f"a source fit needs three samples, got {held.size}")
    slope_of_source = np.gradient(source, time)

    # Search the delay on a grid that keeps every instant within the record
    low = max(span[0], time[0] - np.min(instants))
    high = min(span[1], time[-1] - np.max(instants))
    best = None
    for delay in np.arange(low, high, resolution):
        value, _ = source_at(time, source, slope_of_source, instants + delay)
        basis = np.column_stack([value, np.ones_like(value)])
        _, residual, rank, _ = np.linalg.lstsq(basis, held, rcond=None)
        if rank < 2:
            continue
        cost = float(residual[0]) if residual.size else 0.0
        if best is None or cost < best[0]:
            best = (cost, delay)
    if best is None:
        raise MeasureError("the source does not vary over the held samples")
    delay = best[1]

    # Refine the delay
    for _ in range(rounds):
        value, slope = source_at(time, source, slope_of_source, instants + delay)
        basis = np.column_stack([value, slope, np.ones_like(value)])
        (gain, moved, offset), *_ = np.linalg.lstsq(basis, held, rcond=None)
        if gain <= 0:
            raise MeasureError("the held values do not follow the source")
        delay += moved / gain
        if abs(moved / gain) < 1e-16:
            break
    value, _ = source_at(time, source, slope_of_source, instants + delay)
    basis = np.column_stack([value, np.ones_like(value)])
    (gain, offset), *_ = np.linalg.lstsq(basis, held, rcond=None)
    return {"gain": float(gain), "delay": float(delay), "offset": float(offset),
            "error": (held - basis @ np.array([gain, offset])) / gain}


def coincident_skew(channel, reference, time, source, gain, delay, rounds=5):
    """Channel minus reference instant from their held differences at coincident edges.

    Each pair gives held difference = gain * slope * skew + offset difference, with the slope of
    the source at the reference's instant (master edge plus delay minus skew). Pairs on rising and
    on falling slopes are both needed so that the offset difference drops out, and each pair must
    lie near a zero crossing, where the gain difference between the two samplers does not enter.
    """
    common = sorted(set(channel["edge"].tolist()) & set(reference["edge"].tolist()))
    if not common:
        raise MeasureError("the channel and the reference never hold on one edge")
    mine = {edge: (instant, held) for edge, instant, held in zip(channel["edge"], channel["instant"], channel["held"])}
    theirs = {edge: held for edge, held in zip(reference["edge"], reference["held"])}
    instants = np.array([mine[edge][0] for edge in common])
    differences = np.array([mine[edge][1] - theirs[edge] for edge in common])
    amplitude = 0.5 * (np.max(source) - np.min(source))
    slope_of_source = np.gradient(source, time)
    skew = 0.0
    for _ in range(rounds):
        value, slope = source_at(time, source, slope_of_source, instants + delay - skew)
        if not (np.any(slope > 0) and np.any(slope < 0)):
            raise MeasureError("coincident pairs on both a rising and a falling slope are needed")
        far = np.abs(value) > 0.1 * amplitude
        if np.any(far):
            raise MeasureError(f"coincident pair at edge {common[int(np.argmax(far))]} lies far from a zero crossing")
        basis = np.column_stack([gain * slope, np.ones_like(slope)])
        (skew, offset), *_ = np.linalg.lstsq(basis, differences, rcond=None)
    return {"skew": float(skew), "offset": float(offset), "pairs": len(common), "edges": common,
            "slopes": slope, "levels": value}


# Decisions in the frame word

def frame_words(waves, level, settle):
    """Frame words read at the rising edges of clk_frame."""
    time, frame = need(waves, "time", "frame")
    bits = need(waves, *[f"word{bit}" for bit in range(8)])
    reads = crossings(time, frame, level, "rise")
    reads = reads[reads > settle]
    words = []
    for read in reads:
        words.append([int(np.interp(read, time, bit) > level) for bit in bits])
    return reads, np.array(words, dtype=int)


SLOT_OF_BIT = {0: ("0", 0), 1: ("1", 1), 2: ("0", 2), 3: ("1", 3), 4: ("0", 4), 5: ("1", 5), 6: ("r", 0), 7: ("r", 3)}

# The word of a frame loads as clk_frame falls after slot 1 of the next frame and is read as
# clk_frame rises after slot 4, so a word is read one frame after its own.
WORD_LATENCY = 1


def decision_misses(waves, records, level, settle, latency=WORD_LATENCY):
    """Compare every frame-word bit with the sign of its held value.

    Slot 0 is the master edge on which channel 0 and the reference both sample. A read at a
    clk_frame rising edge lies in the frame whose slot 1 is the last at or before the master
    rising edge that precedes it, and its word must carry the decisions of the frame that began
    latency frames earlier. Returns the latency, the bits checked and every disagreeing bit.
    """
    if isinstance(latency, bool) or not isinstance(latency, int) or latency < 0:
        raise MeasureError(f"frame latency {latency!r} is not a whole number of frames")
    reads, words = frame_words(waves, level, settle)
    if words.size == 0:
        raise MeasureError("no frame words after settling")
    by_edge = {sampler: dict(zip(record["edge"].tolist(), record["held"].tolist())) for sampler, record in records.items()}
    coincident = sorted(set(by_edge["0"]) & set(by_edge["r"]))
    if not coincident:
        raise MeasureError("channel 0 and the reference never sample on one edge")
    slots = sorted(set(edge % 6 for edge in coincident))
    if len(slots) != 1:
        raise MeasureError(f"channel 0 and the reference sample together in more than one slot ({slots} mod 6)")
    first_slot = slots[0]
    edges = crossings(*need(waves, "time", "master"), level, "rise")
    checked, misses = 0, []
    for read, word in zip(reads, words):
        last = np.nonzero(edges < read)[0]
        if last.size == 0:
            continue

        # Find slot 0 of the frame that this word reports
        slot1 = int(last[-1]) - (int(last[-1]) - first_slot - 1) % 6
        slot0 = slot1 - 1 - 6 * latency
        for bit, (sampler, slot) in SLOT_OF_BIT.items():
            held = by_edge[sampler].get(slot0 + slot)
            if held is None:
                continue
            checked += 1
            if word[bit] != int(held > 0):
                misses.append((float(read), bit, sampler, slot0 + slot, held))
    if not checked:
        raise MeasureError("no frame word could be matched to held values")
    return latency, checked, misses


def summary_line(name, value):
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not finite")
    return f"{name} = {value:.6g}"

