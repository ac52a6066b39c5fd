"""Coincident-pair skew tests"""

import math

import numpy as np
import pytest

from himtrim import post, waves
from himtrim.measure import MeasureError
from signals import square

TONE = 466.6666667e6
PERIOD = 1.25e-9
STEP = 1e-12
FIRST_EDGE = 0.65e-9
INSTANT = 0.3e-9
READ = 120e-12
HOLDS = {"0": range(1, 12, 2), "1": range(2, 12, 2), "r": range(1, 12, 3)}


def stepped_source(time, zero=FIRST_EDGE + PERIOD + INSTANT):
    """Tone through zero at edge 1's instant, a quarter cycle later after edges 2 and 8, back after 5."""
    corners_t, corners_v = [time[0]], [0.0]
    for edge, before, after in ((2, 0.0, 1.0), (5, 1.0, 0.0), (8, 0.0, 1.0)):
        corners_t += [FIRST_EDGE + edge * PERIOD + 0.7e-9, FIRST_EDGE + edge * PERIOD + 0.9e-9]
        corners_v += [before, after]
    corners_t.append(time[-1])
    corners_v.append(1.0)
    shift = np.interp(time, corners_t, corners_v) * math.pi / 2
    return 0.3 * np.sin(2 * math.pi * TONE * (time - zero) + shift)


def skew_run(delays, offsets=None, gains=None, stop=15.5e-9):
    """Ideal samplers that close at master edge plus their delay, held as gain * source + offset."""
    offsets = offsets or {"0": 0.0, "1": 0.0, "r": 0.0}
    gains = gains or {"0": 0.95, "1": 0.95, "r": 0.95}
    time = np.arange(0, stop, STEP)
    edges = FIRST_EDGE + np.arange(13) * PERIOD
    source = stepped_source(time)
    data = {"time": time, "master": square(time, edges, PERIOD / 2), "source": source}
    for sampler, holds in HOLDS.items():
        closes = edges[list(holds)] + delays[sampler]
        # The track pin falls 60 ps before the switch gate turns the switch off
        data["track" + sampler] = square(time, closes - 0.56e-9, 0.5e-9)
        data["gate" + sampler] = square(time, closes - 0.5e-9, 0.5e-9, vdd=2.1)
        held = gains[sampler] * source + offsets[sampler]
        for close in closes:
            hold = (time >= close) & (time < close + 1.9e-9)
            held[hold] = gains[sampler] * np.interp(close, time, source) + offsets[sampler]
        data["hold" + sampler] = held
    return data


def records_of(data, settle=0.0):
    return {sampler: waves.held_values(data, sampler, 0.6, settle, 1.05, READ) for sampler in waves.SAMPLERS}


def test_held_values_are_read_after_each_turn_off():
    print("skew: holds read 120 ps after each switch gate fall and credited to the edge before it")
    data = skew_run({"0": INSTANT, "1": INSTANT, "r": INSTANT})
    records = records_of(data)
    assert records["0"]["edge"].tolist() == [1, 3, 5, 7, 9, 11]
    assert records["r"]["edge"].tolist() == [1, 4, 7, 10]
    expected = 0.95 * np.interp(FIRST_EDGE + 4 * PERIOD + INSTANT, data["time"], data["source"])
    assert records["r"]["held"][1] == pytest.approx(expected, abs=1e-6)


def test_held_values_need_a_settled_hold_at_the_read():
    data = skew_run({"0": INSTANT, "1": INSTANT, "r": INSTANT})
    with pytest.raises(MeasureError, match="opens again"):
        waves.held_values(data, "0", 0.6, 0.0, 1.05, 2.2e-9)
    with pytest.raises(MeasureError, match="after the switch gate"):
        waves.held_values(data, "0", 0.6, 0.0, 1.05, 0.0)
    # A hold node that drifts 7 mV/ns while the lift settles still reads
    drifting = dict(data)
    drifting["hold0"] = data["hold0"] - 7e6 * data["time"]
    assert waves.held_values(drifting, "0", 0.6, 0.0, 1.05, READ)["held"].size == 6
    # A hold node that droops 20 mV/ns is not flat at the read
    data["hold0"] = data["hold0"] - 20e6 * data["time"]
    with pytest.raises(MeasureError, match="moves by"):
        waves.held_values(data, "0", 0.6, 0.0, 1.05, READ)
    del data["gate1"]
    with pytest.raises(MeasureError, match="gate1"):
        waves.held_values(data, "1", 0.6, 0.0, 1.05, READ)


def test_source_fit_finds_gain_and_delay_on_a_stepped_tone():
    print("skew: gain 0.95 and a 302 ps delay fitted against the recorded, phase-stepped tone")
    data = skew_run({"0": 302e-12, "1": INSTANT, "r": INSTANT}, offsets={"0": 1e-3, "1": 0.0, "r": 0.0})
    fit = waves.fit_source(records_of(data)["0"], data["time"], data["source"])
    assert fit["gain"] == pytest.approx(0.95, abs=1e-4)
    assert fit["delay"] == pytest.approx(302e-12, abs=0.05e-12)
    assert fit["offset"] == pytest.approx(1e-3, abs=1e-6)


def test_source_fit_needs_three_samples():
    data = skew_run({"0": INSTANT, "1": INSTANT, "r": INSTANT})
    record = {key: values[:2] for key, values in records_of(data)["0"].items()}
    with pytest.raises(MeasureError, match="three samples"):
        waves.fit_source(record, data["time"], data["source"])


@pytest.mark.parametrize("late", [2e-12, -3e-12])
def test_coincident_skew_keeps_its_sign_and_drops_the_offsets(late):
    print(f"skew: a channel {late * 1e12:+.0f} ps from the reference, with 1.5 mV of offset between them")
    delays = {"0": INSTANT + late, "1": INSTANT - late, "r": INSTANT}
    data = skew_run(delays, offsets={"0": 1e-3, "1": -0.5e-3, "r": -0.5e-3},
                    gains={"0": 0.951, "1": 0.949, "r": 0.950})
    records = records_of(data)
    for channel, expected in (("0", late), ("1", -late)):
        fit = waves.fit_source(records[channel], data["time"], data["source"])
        pairs = waves.coincident_skew(records[channel], records["r"], data["time"], data["source"],
                                      fit["gain"], fit["delay"])
        assert pairs["pairs"] == 2
        assert pairs["skew"] == pytest.approx(expected, abs=0.05e-12)
    assert pairs["offset"] == pytest.approx(0.0, abs=1e-5)


def test_coincident_skew_needs_both_slopes():
    data = skew_run({"0": INSTANT, "1": INSTANT, "r": INSTANT}, stop=7.5e-9)
    records = records_of(data)
    with pytest.raises(MeasureError, match="rising and a falling"):
        waves.coincident_skew(records["0"], records["r"], data["time"], data["source"], 0.95, INSTANT)


def test_coincident_skew_refuses_a_pair_far_from_zero():
    data = skew_run({"0": INSTANT, "1": INSTANT, "r": INSTANT})
    records = records_of(data)
    with pytest.raises(MeasureError, match="far from a zero crossing"):
        waves.coincident_skew(records["0"], records["r"], data["time"], data["source"], 0.95, INSTANT + 0.4e-9)


def test_clock_skew_post_needs_the_source(tmp_path, capsys):
    data = skew_run({"0": INSTANT, "1": INSTANT, "r": INSTANT})
    del data["source"]
    names = list(data)
    with (tmp_path / "wave.txt").open("w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, np.column_stack([data[name] for name in names])[::5], fmt="%.9e")
    assert post.main(["clock_skew", "--dir", str(tmp_path), "--settle", "0"]) == 1
    assert "source" in capsys.readouterr().err
