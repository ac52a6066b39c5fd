# Hold-skew measurement tests

import numpy as np
import pytest

from himtrim import hold_skew
from himtrim.hold_skew import HoldSkewError, hold_skew_figures, main, read_tracks

PERIOD = 1.25e-9
FIRST = 0.6e-9
STEP = 1e-12
VDD = 1.2


def ramp_track(time, falls, width=20e-12, high=VDD):
    """A track pin that is high, and falls linearly through half its swing at each listed instant."""
    value = np.full(time.shape, high)
    for instant in falls:
        start = instant - width / 2
        inside = (time >= start) & (time < start + width)
        value[inside] = high * (1 - (time[inside] - start) / width)
        after = (time >= start + width) & (time < instant + PERIOD / 2)
        value[after] = 0.0
    return value


def record(skew0=0.0, skew1=0.0, delay=150e-12, vdd=VDD):
    """Track record of the bench's pattern with known channel skews against the reference."""
    time = np.arange(0, FIRST + 13 * PERIOD + 0.5e-9, STEP)
    master = np.where(((time - FIRST) % PERIOD < PERIOD / 2) & (time >= FIRST), vdd, 0.0)
    edge = lambda n: FIRST + n * PERIOD + delay
    return {
        "time": time,
        "master": master,
        "track0": ramp_track(time, [edge(n) + skew0 for n in (1, 3, 5, 7, 9, 11, 13)], high=vdd),
        "track1": ramp_track(time, [edge(n) + skew1 for n in (2, 4, 6, 8, 10, 12)], high=vdd),
        "trackr": ramp_track(time, [edge(n) for n in (1, 4, 7, 10, 13)], high=vdd),
    }


def write(path, data, columns=("master", "track0", "track1", "trackr")):
    rows = np.column_stack([data["time"]] + [data[name] for name in columns])
    header = "time " + " ".join(columns)
    np.savetxt(path, rows, header=header, comments="", fmt="%.9e")


def test_known_skews():
    print("known skews of +0.8 ps and -1.3 ps")
    figures = hold_skew_figures(record(skew0=0.8e-12, skew1=-1.3e-12))
    assert figures["skew0_ps"] == pytest.approx(0.8, abs=0.01)
    assert figures["skew1_ps"] == pytest.approx(-1.3, abs=0.01)
    assert figures["skew_max_ps"] == pytest.approx(1.3, abs=0.01)


def test_worst_in_both_orders():
    print("worst channel picked whichever channel holds it")
    first = hold_skew_figures(record(skew0=2.0e-12, skew1=0.5e-12))
    second = hold_skew_figures(record(skew0=0.5e-12, skew1=2.0e-12))
    assert first["skew_max_ps"] == pytest.approx(2.0, abs=0.01)
    assert second["skew_max_ps"] == pytest.approx(2.0, abs=0.01)


def test_swapped_sign():
    print("a late reference gives a negative skew")
    late = record(skew0=-0.6e-12, skew1=-0.6e-12)
    early = record(skew0=0.6e-12, skew1=0.6e-12)
    assert hold_skew_figures(late)["skew0_ps"] == pytest.approx(-0.6, abs=0.01)
    assert hold_skew_figures(early)["skew0_ps"] == pytest.approx(0.6, abs=0.01)


def test_only_coincident_edges_count():
    print("channel 1 pairs only at edges 4 and 10, channel 0 at 1, 7 and 13")
    figures = hold_skew_figures(record(skew0=0.3e-12, skew1=0.4e-12))
    assert figures["pairs0"] == 3
    assert figures["pairs1"] == 2


def test_settle_leaves_out_early_edges():
    print("edges before the settling time are left out")
    data = record(skew0=0.3e-12)
    data["track0"] = ramp_track(data["time"], [FIRST + PERIOD + 150e-12 + 5e-12]
                              + [FIRST + n * PERIOD + 150e-12 + 0.3e-12 for n in (3, 5, 7, 9, 11, 13)])
    assert hold_skew_figures(data)["skew0_ps"] == pytest.approx((5 + 0.3 + 0.3) / 3, abs=0.01)
    figures = hold_skew_figures(data, settle=FIRST + 2 * PERIOD)
    assert figures["skew0_ps"] == pytest.approx(0.3, abs=0.01)
    assert figures["pairs0"] == 2


def slow_channel_record(vdd):
    """Channel tracks falling twice as slowly as the reference's, all through vdd/2 at the same instant."""
    data = record(vdd=vdd)
    time = data["time"]
    edge = lambda n: FIRST + n * PERIOD + 150e-12
    data["track0"] = ramp_track(time, [edge(n) for n in (1, 3, 5, 7, 9, 11, 13)], width=40e-12, high=vdd)
    data["track1"] = ramp_track(time, [edge(n) for n in (2, 4, 6, 8, 10, 12)], width=40e-12, high=vdd)
    return data


def test_level_follows_the_supply():
    print("the hold edge is read at half the master clock's swing at 1.08 V and 1.32 V")
    for vdd in (1.08, 1.32):
        figures = hold_skew_figures(slow_channel_record(vdd))
        assert figures["skew0_ps"] == pytest.approx(0.0, abs=0.01)
        assert figures["skew1_ps"] == pytest.approx(0.0, abs=0.01)


def test_given_level():
    print("a level a quarter of the swing reads the slower channel 5 ps late, three quarters 5 ps early")
    low = hold_skew_figures(slow_channel_record(1.2), level=0.3)
    high = hold_skew_figures(slow_channel_record(1.2), level=0.9)
    assert low["skew0_ps"] == pytest.approx(5.0, abs=0.01)
    assert high["skew0_ps"] == pytest.approx(-5.0, abs=0.01)


def test_command_reads_run_folder(tmp_path, capsys):
    print("command prints the figures from tracks.txt")
    write(tmp_path / "tracks.txt", record(skew0=0.5e-12, skew1=-0.25e-12))
    assert main(["--dir", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "skew0_ps = 0.5" in out
    assert "skew1_ps = -0.25" in out
    assert "skew_max_ps = 0.5" in out


def test_missing_file(tmp_path, capsys):
    print("a missing record fails")
    assert main(["--dir", str(tmp_path)]) == 1
    assert "file not found" in capsys.readouterr().err
    with pytest.raises(HoldSkewError):
        read_tracks(tmp_path / "tracks.txt")


def test_missing_column(tmp_path):
    print("a record without the reference track fails")
    write(tmp_path / "tracks.txt", record(), columns=("master", "track0", "track1"))
    with pytest.raises(HoldSkewError, match="trackr"):
        read_tracks(tmp_path / "tracks.txt")


def test_garbled_record(tmp_path):
    print("a garbled value fails")
    path = tmp_path / "tracks.txt"
    write(path, record())
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(HoldSkewError, match="not a number"):
        read_tracks(path)


def test_short_row(tmp_path):
    print("a row with a value missing fails")
    path = tmp_path / "tracks.txt"
    write(path, record())
    lines = path.read_text().splitlines()
    lines[7] = " ".join(lines[7].split()[:-1])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(HoldSkewError):
        read_tracks(path)


def test_no_coincident_edge():
    print("a record without a coincident edge fails")
    data = record()
    data["trackr"] = hold_skew.np.full(data["time"].shape, 1.6)
    with pytest.raises(HoldSkewError, match="never falls"):
        hold_skew_figures(data)
    data = record()
    data["track1"] = ramp_track(data["time"], [FIRST + n * PERIOD + 150e-12 for n in (2, 6)])
    with pytest.raises(HoldSkewError, match="no hold edge coincides"):
        hold_skew_figures(data)
