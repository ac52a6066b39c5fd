"""Sampled-data readout tests"""

import math

import numpy as np
import pytest

from himtrim import post, waves
from himtrim.measure import MeasureError
from signals import square

TONE = 390.625e6
PERIOD = 1.25e-9
STEP = 1e-12


def synthetic_run(delays, count=40, vdd=1.2, step=STEP):
    """Front-end waveforms: ideal samplers that close at master edge plus their delay."""
    time = np.arange(0, (count + 2) * PERIOD, step)
    master = square(time, np.arange(count + 2) * PERIOD, PERIOD / 2, vdd)
    source = lambda t: 0.3 * np.sin(2 * math.pi * TONE * t)
    data = {"time": time, "master": master}
    for sampler, modulus, phase in (("0", 2, 0), ("1", 2, 1), ("r", 3, 0)):
        closes = np.array([n * PERIOD + delays[sampler] for n in range(1, count + 1) if n % modulus == phase])
        track = square(time, closes - 0.7e-9, 0.7e-9, vdd)
        held = source(time)
        for close in closes:
            hold = (time >= close) & (time < close + modulus * PERIOD - 0.7e-9)
            held[hold] = source(close)
        data["track" + sampler] = track
        data["hold" + sampler] = held
    return data


def write_wave(path, data):
    names = list(data)
    with path.open("w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, np.column_stack([data[name] for name in names]), fmt="%.9e")


def test_crossings_rise_and_fall():
    time = np.linspace(0, 4e-9, 4001)
    value = square(time, [1e-9], 2e-9)
    assert waves.crossings(time, value, 0.6, "rise") == pytest.approx([1e-9], abs=1e-15)
    assert waves.crossings(time, value, 0.6, "fall") == pytest.approx([3e-9], abs=1e-15)
    assert waves.crossings(time, value, 0.6, "rise")[0] != pytest.approx(3e-9, abs=1e-12)


def test_samples_find_edges_and_delay():
    data = synthetic_run({"0": 150e-12, "1": 162e-12, "r": 155e-12})
    fits = {}
    for sampler in waves.SAMPLERS:
        record = waves.samples(data, sampler, 0.6, settle=2e-9)
        modulus = 3 if sampler == "r" else 2
        assert len(set((record["edge"] % modulus).tolist())) == 1
        fits[sampler] = waves.fit_sampler(record, TONE, 0.3)
    assert fits["0"]["delay"] == pytest.approx(150e-12, abs=0.3e-12)
    assert fits["1"]["delay"] == pytest.approx(162e-12, abs=0.3e-12)
    skews = post.channel_skews(fits)
    # Channel 1 closes 7 ps after the reference, so its skew is positive
    assert skews["1"] == pytest.approx(7e-12, abs=0.3e-12)
    assert skews["0"] == pytest.approx(-5e-12, abs=0.3e-12)


def test_samples_need_their_waveforms():
    data = synthetic_run({"0": 150e-12, "1": 150e-12, "r": 150e-12}, count=8)
    del data["hold1"]
    with pytest.raises(MeasureError, match="hold1"):
        waves.samples(data, "1", 0.6, settle=0.0)


def test_read_waves_round_trip_and_errors(tmp_path):
    data = synthetic_run({"0": 150e-12, "1": 150e-12, "r": 150e-12}, count=6)
    path = tmp_path / "wave.txt"
    write_wave(path, data)
    assert set(waves.read_waves(path)) == set(data)

    with pytest.raises(MeasureError, match="not found"):
        waves.read_waves(tmp_path / "none.txt")

    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time hold0\n0 0.1\n1e-12 x\n")
    with pytest.raises(MeasureError):
        waves.read_waves(garbled)

    headless = tmp_path / "headless.txt"
    headless.write_text("0 0.1\n1e-12 0.2\n")
    with pytest.raises(MeasureError, match="header"):
        waves.read_waves(headless)


def test_post_fails_on_missing_run(tmp_path, capsys):
    assert post.main(["top", "--dir", str(tmp_path)]) == 1
    assert "not found" in capsys.readouterr().err


def sfdr_run(tmp_path, spur=None, skip=None):
    """wave.txt of channel 0 over 128 samples of the tone, with an optional spur (frequency, volts) on its held
    values and one hold left out."""
    data = synthetic_run({"0": 150e-12, "1": 150e-12, "r": 150e-12}, count=266, step=5e-12)
    time = data["time"]
    if spur is not None:
        data["hold0"] = data["hold0"] + spur[1] * np.sin(2 * math.pi * spur[0] * time)
    if skip is not None:
        track = data["track0"]
        data["track0"] = np.where(np.abs(time - skip) < 0.5e-9, 0.0, track)
    write_wave(tmp_path / "wave.txt", {name: data[name] for name in ("time", "master", "track0", "hold0")})
    return ["sfdr", "--dir", str(tmp_path), "--count", "128"]


def test_post_sfdr_finds_the_carrier_in_bin_3(tmp_path, capsys):
    print("waves: post sfdr on an ideal channel finds its carrier in bin 3")
    assert post.main(sfdr_run(tmp_path)) == 0
    output = capsys.readouterr().out
    assert "carrier expected in bin 3 of 128 samples" in output
    assert float(output.split("sfdr_db = ")[1].split()[0]) > 150


def test_post_sfdr_refuses_a_spur_above_the_tone(tmp_path, capsys):
    assert post.main(sfdr_run(tmp_path, spur=(2 * 9.375e6, 0.6))) == 1
    assert "largest bin is 6" in capsys.readouterr().err


def test_post_sfdr_refuses_a_missing_hold(tmp_path, capsys):
    print("waves: post sfdr refuses a channel record with one hold left out")
    assert post.main(sfdr_run(tmp_path, skip=40 * PERIOD - 0.2e-9)) == 1
    assert "every second master edge" in capsys.readouterr().err


# Frame word against held values

def frame_run(flip=None, latency=1, frames=8, vdd=1.2):
    """Master edges, records and a frame word that reports slot 0 at edge 6k."""
    time = np.arange(0, (6 * frames + 4) * PERIOD, 5e-12)
    data = {"time": time, "master": square(time, np.arange(6 * frames + 4) * PERIOD, PERIOD / 2, vdd)}
    rng = np.random.default_rng(7)
    held = {edge: rng.choice([-1, 1]) * rng.uniform(0.01, 0.2) for edge in range(6 * frames + 4)}
    records = {
        "0": {"edge": np.arange(0, 6 * frames, 2)},
        "1": {"edge": np.arange(1, 6 * frames, 2)},
        "r": {"edge": np.arange(0, 6 * frames, 3)},
    }
    for record in records.values():
        record["held"] = np.array([held[edge] for edge in record["edge"]])
    # The word of the frame at slot 0 = 6k is read at the frame clock rise after edge 6(k + latency) + 5
    bits = {bit: np.zeros_like(time) for bit in range(8)}
    reads = []
    for frame in range(frames - latency - 1):
        read = (6 * (frame + latency) + 5) * PERIOD + 0.3e-9
        reads.append(read)
        window = (time >= read - 1e-9) & (time < read + 1e-9)
        for bit, (sampler, slot) in waves.SLOT_OF_BIT.items():
            value = held[6 * frame + slot] > 0
            if flip == (frame, bit):
                value = not value
            bits[bit][window] = vdd * value
    data["frame"] = square(time, np.array(reads) - 0.2e-9, 0.4e-9, vdd)
    for bit in range(8):
        data[f"word{bit}"] = bits[bit]
    return data, records


def test_decision_word_matches_held_signs():
    data, records = frame_run(latency=1)
    latency, checked, misses = waves.decision_misses(data, records, 0.6, settle=0.0)
    assert latency == 1
    assert checked == 8 * 6
    assert misses == []


def test_decision_word_lists_a_flipped_bit():
    data, records = frame_run(flip=(2, 7), latency=0)
    latency, checked, misses = waves.decision_misses(data, records, 0.6, settle=0.0, latency=0)
    assert latency == 0
    assert len(misses) == 1
    assert misses[0][1] == 7 and misses[0][2] == "r" and misses[0][3] == 12 + 3


def test_decision_word_refuses_an_odd_latency():
    data, records = frame_run()
    for latency in (-1, 0.5, True):
        with pytest.raises(MeasureError, match="frame latency"):
            waves.decision_misses(data, records, 0.6, settle=0.0, latency=latency)


def test_decision_word_needs_one_slot_0():
    data, records = frame_run()
    records["r"]["edge"] = records["r"]["edge"] + np.where(np.arange(records["r"]["edge"].size) < 4, 0, 2)
    with pytest.raises(MeasureError, match="more than one slot"):
        waves.decision_misses(data, records, 0.6, settle=0.0)


def captured_run(slip=0, count=62, delay=0.5e-9, vdd=1.2):
    """A synthetic run whose frame clock and word follow the decision capture.

    The word of the frame at slot 0 = s loads as clk_frame falls after edge s + 7 and holds
    until the fall after edge s + 13, and clk_frame rises after edge s + 10. A slip of k
    frames puts the decisions of the frame at s - 6k into that word.
    """
    data = synthetic_run({"0": 150e-12, "1": 150e-12, "r": 150e-12}, count=count)
    records = {sampler: waves.samples(data, sampler, vdd / 2, settle=0.0) for sampler in waves.SAMPLERS}
    time = data["time"]
    edges = waves.crossings(time, data["master"], vdd / 2, "rise")
    held = {sampler: dict(zip(record["edge"].tolist(), record["held"].tolist())) for sampler, record in records.items()}
    first = min(set(held["0"]) & set(held["r"]))
    bits = {bit: np.zeros_like(time) for bit in range(8)}
    rises = []
    for start in range(first % 6, edges.size - 13, 6):
        rises.append(edges[start + 10] + delay)
        window = (time >= edges[start + 7] + delay) & (time < edges[start + 13] + delay)
        for bit, (sampler, slot) in waves.SLOT_OF_BIT.items():
            if held[sampler].get(start - 6 * slip + slot, 0.0) > 0:
                bits[bit][window] = vdd
    data["frame"] = square(time, rises, 3 * PERIOD, vdd)
    for bit in range(8):
        data[f"word{bit}"] = bits[bit]
    return data, records, held, edges, rises


def expected_misses(held, edges, rises, slip):
    """Bits whose word value differs from the sign of the held value of their own frame."""
    misses = []
    for read in rises:
        start = int(np.nonzero(edges < read)[0][-1]) - 10
        for bit, (sampler, slot) in waves.SLOT_OF_BIT.items():
            own = held[sampler].get(start + slot)
            if own is None:
                continue
            carried = held[sampler].get(start - 6 * slip + slot, 0.0)
            if (carried > 0) != (own > 0):
                misses.append((bit, start + slot))
    return misses


def test_decision_word_at_the_capture_latency():
    print("waves: a word read as clk_frame rises after slot 4 reports the frame before, with no miss")
    data, records, held, edges, rises = captured_run()
    assert waves.WORD_LATENCY == 1
    latency, checked, misses = waves.decision_misses(data, records, 0.6, settle=0.0)
    assert latency == 1
    assert checked >= 8 * (len(rises) - 1)
    assert misses == []


@pytest.mark.parametrize("slip", [1, -1])
def test_decision_word_a_frame_off_gives_misses(slip):
    print(f"waves: a word {slip:+d} frame off the capture's latency lists its disagreeing bits")
    data, records, held, edges, rises = captured_run(slip=slip)
    expected = expected_misses(held, edges, rises, slip)
    assert len(expected) >= 8
    latency, checked, misses = waves.decision_misses(data, records, 0.6, settle=0.0)
    assert latency == 1
    assert sorted((bit, edge) for _, bit, _, edge, _ in misses) == sorted(expected)


def post_lines(tmp_path, data, capsys):
    write_wave(tmp_path / "wave.txt", data)
    assert post.main(["top", "--dir", str(tmp_path), "--settle", "6e-9"]) == 0
    lines = capsys.readouterr().out.splitlines()
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines if " = " in line}


def test_post_top_reports_a_slipped_word(tmp_path, capsys):
    print("waves: post top on a synthetic run counts a word one frame late as capture errors")
    data, *_ = captured_run()
    figures = post_lines(tmp_path, data, capsys)
    assert figures["capture_checked"] >= 40
    assert figures["capture_misses"] == 0
    assert figures["capture_errors"] == 0

    data, *_ = captured_run(slip=1)
    figures = post_lines(tmp_path, data, capsys)
    assert figures["capture_misses"] >= 8
    assert figures["capture_errors"] >= 8


def test_decision_word_needs_frame_clock():
    data, records = frame_run()
    del data["frame"]
    with pytest.raises(MeasureError, match="frame"):
        waves.decision_misses(data, records, 0.6, settle=0.0)


def test_paired_falls_give_signed_offsets():
    time = np.arange(0, 12e-9, STEP)
    early = square(time, [1e-9, 5e-9, 9e-9], 1e-9)
    late = square(time, [1.003e-9, 5.003e-9, 7e-9], 1e-9)
    offsets = waves.paired_fall_offsets(time, late, early, 0.6, 0.0)
    assert offsets == pytest.approx([3e-12, 3e-12], abs=1e-14)
    assert waves.paired_fall_offsets(time, early, late, 0.6, 0.0) == pytest.approx([-3e-12, -3e-12], abs=1e-14)


def test_paired_falls_need_a_pair():
    time = np.arange(0, 6e-9, STEP)
    first = square(time, [1e-9], 1e-9)
    second = square(time, [3e-9], 1e-9)
    with pytest.raises(MeasureError):
        waves.paired_fall_offsets(time, first, second, 0.6, 0.0)
    with pytest.raises(MeasureError):
        waves.paired_fall_offsets(time, first, np.zeros_like(time), 0.6, 0.0)


def test_coincident_stages_split_the_skew():
    print("waves: stage split of a channel 2 ps late in its line and 1 ps early at its switch")
    time = np.arange(0, 14e-9, STEP)
    vdd = 1.2
    edges = np.array([1.25e-9, 6.25e-9, 11.25e-9])
    data = {"time": time, "spine": square(time, edges - 100e-12, 0.6e-9)}
    for sampler, late_line, late_switch in (("0", 2e-12, -1e-12), ("r", 0.0, 0.0)):
        data["clk" + sampler] = square(time, edges + late_line, 0.6e-9)
        data["track" + sampler] = square(time, edges - 0.6e-9 + 30e-12 + late_line, 0.6e-9)
        data["gate" + sampler] = square(time, edges - 0.6e-9 + 80e-12 + late_line + late_switch, 0.6e-9)
    stages = waves.coincident_stages(data, "0", vdd / 2, 0.0)
    assert stages["pairs"] == 3
    assert stages["line"] == pytest.approx(2e-12, abs=1e-14)
    assert stages["edge"] == pytest.approx(0.0, abs=1e-14)
    assert stages["switch"] == pytest.approx(-1e-12, abs=1e-14)
    assert stages["path"] == pytest.approx(181e-12, abs=1e-14)
    assert stages["line_delay"] == pytest.approx(102e-12, abs=1e-14)
    assert stages["edge_delay"] == pytest.approx(30e-12, abs=1e-14)
    assert stages["switch_delay"] == pytest.approx(49e-12, abs=1e-14)


def test_coincident_stages_need_the_gate_record():
    time = np.arange(0, 4e-9, STEP)
    data = {"time": time, "spine": square(time, [1e-9], 0.6e-9), "track0": square(time, [1e-9], 0.6e-9),
            "trackr": square(time, [1e-9], 0.6e-9), "clk0": square(time, [1e-9], 0.6e-9)}
    with pytest.raises(MeasureError, match="gate0"):
        waves.coincident_stages(data, "0", 0.6, 0.0)


def test_long_hold_is_read_after_a_channel_hold():
    print("waves: a reference hold is read 1.775 ns after its instant, not at its own end")
    time = np.arange(0, 8e-9, STEP)
    master = square(time, np.arange(7) * PERIOD, PERIOD / 2)
    track = square(time, [1.0e-9], 0.25e-9)
    held = np.where(time > 1.25e-9 + 2.0e-9, 0.05, 0.0)
    data = {"time": time, "master": master, "trackr": track + square(time, [5.0e-9], 0.25e-9), "holdr": held}
    record = waves.samples(data, "r", 0.6, settle=0.0)
    assert record["held"][0] == pytest.approx(0.0)
    record = waves.samples(data, "r", 0.6, settle=0.0, longest_hold=10e-9)
    assert record["held"][0] == pytest.approx(0.05)
