"""Measurement code tests"""

import math

import numpy as np
import pytest

from himtrim import post
from himtrim.measure import (
    MeasureError,
    delay_line_figures,
    fit_sine,
    image_dbc,
    offset_trim_figures,
    strobe_interval_figure,
    read_table,
    sfdr_db,
    tone_bin,
    worst,
)

TONE = 390.625e6
PERIOD = 1.25e-9


# Sine fit

def held_values(gain, delay, offset, count=128, step=2 * PERIOD):
    times = np.arange(count) * step
    return times, gain * 0.3 * np.sin(2 * math.pi * TONE * (times + delay)) + offset


def test_fit_recovers_gain_delay_offset():
    times, values = held_values(0.93, 12.5e-12, 4e-3)
    fit = fit_sine(times, values, TONE, 0.3)
    assert fit["gain"] == pytest.approx(0.93, rel=1e-9)
    assert fit["delay"] == pytest.approx(12.5e-12, abs=1e-16)
    assert fit["offset"] == pytest.approx(4e-3, abs=1e-12)
    assert np.max(np.abs(fit["error"])) < 1e-12


def test_fit_delay_sign_follows_late_sampling():
    times, values = held_values(1.0, -7e-12, 0.0)
    assert fit_sine(times, values, TONE, 0.3)["delay"] == pytest.approx(-7e-12, abs=1e-16)


def test_fit_error_is_referred_to_input():
    times, values = held_values(0.5, 0.0, 0.0)
    values[10] += 1e-3
    fit = fit_sine(times, values, TONE, 0.3)
    # A 1 mV step on a gain of 0.5 reads near 2 mV at the input
    assert np.max(np.abs(fit["error"])) == pytest.approx(2e-3, rel=0.05)


def test_fit_refuses_too_few_samples():
    with pytest.raises(MeasureError):
        fit_sine([0, 1e-9], [0, 0.1], TONE, 0.3)


# Spectrum

def test_sfdr_of_known_harmonic():
    count = 128
    phase = 2 * math.pi * 3 * np.arange(count) / count
    signal = np.sin(phase) + 10 ** (-60 / 20) * np.sin(3 * phase)
    assert sfdr_db(signal, 3) == pytest.approx(60.0, abs=0.01)


def test_sfdr_picks_largest_spur():
    count = 128
    phase = 2 * math.pi * 5 * np.arange(count) / count
    signal = np.sin(phase) + 10 ** (-70 / 20) * np.sin(2 * phase) + 10 ** (-55 / 20) * np.sin(3 * phase)
    assert sfdr_db(signal, 5) == pytest.approx(55.0, abs=0.01)


def test_image_of_known_skew():
    count, carrier = 256, 125
    skew = 1e-12
    instants = np.arange(count) * PERIOD + np.where(np.arange(count) % 2, skew, 0.0)
    signal = np.sin(2 * math.pi * TONE * instants)
    # Small-skew image: (pi fin skew) relative to the carrier
    expected = 20 * math.log10(math.pi * TONE * skew)
    assert image_dbc(signal, carrier) == pytest.approx(expected, abs=0.1)


def channel_record(count=128, spurs=(), rate=1 / (2 * PERIOD)):
    """A tone sampled by one channel at rate, with spurs given as (frequency, level in dBc)."""
    times = np.arange(count) / rate
    signal = 0.3 * np.sin(2 * math.pi * TONE * times)
    for frequency, level in spurs:
        signal = signal + 0.3 * 10 ** (level / 20) * np.sin(2 * math.pi * frequency * times + 0.4)
    return signal


def test_tone_bin_of_a_channel_and_of_both():
    print("spectrum: 390.625 MHz falls in bin 3 of 128 samples at 400 MS/s and in bin 125 of 256 at 800 MS/s")
    assert tone_bin(TONE, 400e6, 128) == 3
    assert tone_bin(TONE, 800e6, 256) == 125
    assert tone_bin(3 * TONE, 400e6, 128) == 9
    assert tone_bin(TONE, 200e6, 128) == 6


def test_tone_bin_refuses_an_incoherent_tone():
    with pytest.raises(MeasureError, match="not coherent"):
        tone_bin(TONE, 800e6, 128)
    with pytest.raises(MeasureError, match="positive"):
        tone_bin(TONE, 0.0, 128)


def test_sfdr_of_a_channel_record_with_its_third_harmonic():
    print("spectrum: a channel record with its third harmonic at -57 dBc reads 57 dB in bin 3")
    signal = channel_record(spurs=[(3 * TONE, -57.0)])
    assert sfdr_db(signal, tone_bin(TONE, 400e6, 128)) == pytest.approx(57.0, abs=0.01)


@pytest.mark.parametrize("levels", [(-63.0, -58.0), (-58.0, -63.0)])
def test_sfdr_takes_the_larger_spur_in_either_order(levels):
    count = 128
    phase = 2 * math.pi * 3 * np.arange(count) / count
    signal = np.sin(phase) + 10 ** (levels[0] / 20) * np.sin(3 * phase) + 10 ** (levels[1] / 20) * np.sin(5 * phase)
    assert sfdr_db(signal, 3) == pytest.approx(58.0, abs=0.01)


def test_sfdr_refuses_a_spur_above_the_tone():
    print("spectrum: a spur 6 dB above the tone must not pass as the carrier")
    signal = channel_record(spurs=[(3 * TONE, 6.0)])
    with pytest.raises(MeasureError, match="largest bin is 9"):
        sfdr_db(signal, 3)


def test_sfdr_refuses_a_wrong_carrier_bin():
    signal = channel_record()
    with pytest.raises(MeasureError, match="largest bin is 3"):
        sfdr_db(signal, 6)
    with pytest.raises(MeasureError, match="outside"):
        sfdr_db(signal, 125)
    with pytest.raises(MeasureError, match="whole number"):
        sfdr_db(signal, 3.0)


def test_sfdr_refuses_a_short_record():
    with pytest.raises(MeasureError, match="at least 16"):
        sfdr_db(channel_record(count=8), 3)
    with pytest.raises(MeasureError, match="outside"):
        sfdr_db(channel_record(count=16), 9)


@pytest.mark.parametrize("record, message", [
    (np.full(128, np.nan), "not finite"),
    (np.concatenate([channel_record()[:100], [np.inf], channel_record()[101:]]), "not finite"),
    (channel_record().reshape(2, 64), "one-dimensional"),
    ([], "at least 16"),
    (["0.1"] * 64 + ["x"] * 64, "not numeric"),
])
def test_sfdr_refuses_a_garbled_record(record, message):
    with pytest.raises(MeasureError, match=message):
        sfdr_db(record, 3)


def interleaved_record(gain_error=0.0, image_level=None, count=256):
    """Both channels at 800 MS/s, channel 1 with a relative gain error and an optional image tone in dBc."""
    times = np.arange(count) * PERIOD
    signal = 0.3 * np.sin(2 * math.pi * TONE * times) * np.where(np.arange(count) % 2, 1 + gain_error, 1.0)
    if image_level is not None:
        image = 1 / (2 * PERIOD) - TONE
        signal = signal + 0.3 * 10 ** (image_level / 20) * np.sin(2 * math.pi * image * times + 1.1)
    return signal


def test_image_of_a_known_tone():
    print("spectrum: an image tone at -50 dBc reads -50 dBc")
    carrier = tone_bin(TONE, 800e6, 256)
    assert image_dbc(interleaved_record(image_level=-50.0), carrier) == pytest.approx(-50.0, abs=0.01)


def test_image_of_a_known_gain_error():
    print("spectrum: a 2% gain error of channel 1 gives an image of 0.01 / 1.01 of the carrier")
    expected = 20 * math.log10(0.01 / 1.01)
    assert image_dbc(interleaved_record(gain_error=0.02), 125) == pytest.approx(expected, abs=0.01)
    assert image_dbc(interleaved_record(gain_error=-0.02), 125) == pytest.approx(20 * math.log10(0.01 / 0.99), abs=0.01)


def test_image_refuses_a_spur_above_the_tone():
    with pytest.raises(MeasureError, match="largest bin is 3"):
        image_dbc(interleaved_record(image_level=3.0), 125)


def test_image_refuses_a_wrong_carrier_bin():
    record = interleaved_record(gain_error=0.02)
    with pytest.raises(MeasureError, match="largest bin is 125"):
        image_dbc(record, 3)
    with pytest.raises(MeasureError, match="outside"):
        image_dbc(record, 128)
    with pytest.raises(MeasureError, match="falls on the carrier"):
        image_dbc(np.sin(2 * math.pi * 64 * np.arange(256) / 256), 64)


def test_image_refuses_short_and_garbled_records():
    with pytest.raises(MeasureError, match="at least 16"):
        image_dbc(interleaved_record(count=8), 3)
    with pytest.raises(MeasureError, match="even record"):
        image_dbc(interleaved_record()[:255], 125)
    with pytest.raises(MeasureError, match="not finite"):
        image_dbc(np.where(np.arange(256) == 7, np.nan, interleaved_record()), 125)
    with pytest.raises(MeasureError, match="one-dimensional"):
        image_dbc(interleaved_record().reshape(16, 16), 3)
    with pytest.raises(MeasureError, match="at least 16"):
        image_dbc([], 3)


# Worst-case picking

@pytest.mark.parametrize("items", [[("a", 3.0), ("b", 5.0)], [("b", 5.0), ("a", 3.0)]])
def test_worst_max_in_both_orders(items):
    assert worst(items, "max") == ("b", 5.0)


@pytest.mark.parametrize("items", [{"a": -1.0, "b": 2.0}, {"b": 2.0, "a": -1.0}])
def test_worst_min_in_both_orders(items):
    assert worst(items, "min") == ("a", -1.0)


def test_worst_refuses_empty_and_nan():
    with pytest.raises(MeasureError):
        worst([], "max")
    with pytest.raises(MeasureError):
        worst({"a": float("nan")}, "max")


# Code sweeps

def delay_table(steps0, steps1):
    rows = {"channel": [], "code": [], "delay_ps": []}
    for channel, steps in ((0, steps0), (1, steps1)):
        curve = np.concatenate([[100.0], 100.0 + np.cumsum(steps)])
        rows["channel"] += [channel] * 64
        rows["code"] += list(range(64))
        rows["delay_ps"] += curve.tolist()
    return {name: np.array(values, dtype=float) for name, values in rows.items()}


def test_delay_figures_pick_worst_channel_both_orders():
    narrow = np.full(63, 0.3)
    wide = np.full(63, 0.5)
    for first, second in ((narrow, wide), (wide, narrow)):
        figures = delay_line_figures(delay_table(first, second))
        assert figures["span_below_ps"] == pytest.approx(32 * 0.3)
        assert figures["span_above_ps"] == pytest.approx(31 * 0.3)
        assert figures["step_max_ps"] == pytest.approx(0.5)
        assert figures["step_min_ps"] == pytest.approx(0.3)


def test_delay_figures_see_a_backward_step():
    steps = np.full(63, 0.4)
    steps[31] = -0.2
    figures = delay_line_figures(delay_table(steps, np.full(63, 0.4)))
    assert figures["step_min_ps"] == pytest.approx(-0.2)


def test_delay_figures_refuse_missing_code():
    table = delay_table(np.full(63, 0.4), np.full(63, 0.4))
    keep = table["code"] != 17
    with pytest.raises(MeasureError):
        delay_line_figures({name: values[keep] for name, values in table.items()})


def write_delay_csv(path, table):
    lines = ["channel,code,delay_ps"]
    lines += [f"{int(c)},{int(k)},{d:.6f}" for c, k, d in zip(table["channel"], table["code"], table["delay_ps"])]
    path.write_text("\n".join(lines) + "\n")


def test_clock_path_delay_post_prints_steps(tmp_path, capsys):
    print("clock path delay post reads delay.csv alone")
    write_delay_csv(tmp_path / "delay.csv", delay_table(np.full(63, 0.3), np.full(63, 0.55)))
    assert post.main(["clock_path_delay", "--dir", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "step_max_ps = 0.55" in out
    assert "span_below_ps = 9.6" in out
    assert "strobe_interval_ps" not in out


def test_clock_path_delay_post_refuses_a_bad_table(tmp_path, capsys):
    print("clock path delay post fails on a missing, garbled or falling table")
    assert post.main(["clock_path_delay", "--dir", str(tmp_path)]) == 1
    assert "not found" in capsys.readouterr().err
    write_delay_csv(tmp_path / "delay.csv", delay_table(np.full(63, 0.4), np.full(63, 0.4)))
    text = (tmp_path / "delay.csv").read_text().replace("0,5,", "0,5x,", 1)
    (tmp_path / "delay.csv").write_text(text)
    assert post.main(["clock_path_delay", "--dir", str(tmp_path)]) == 1
    assert "not a number" in capsys.readouterr().err
    write_delay_csv(tmp_path / "delay.csv", delay_table(np.full(63, -0.4), np.full(63, 0.4)))
    assert post.main(["clock_path_delay", "--dir", str(tmp_path)]) == 1
    assert "falls with code" in capsys.readouterr().err


def test_trim_figures_follow_either_direction():
    for sign in (1.0, -1.0):
        curve = sign * 0.2 * (np.arange(128) - 64)
        figures = offset_trim_figures({"code": np.arange(128.0), "offset_mv": curve})
        assert figures["span_below_mv"] == pytest.approx(12.8)
        assert figures["span_above_mv"] == pytest.approx(12.6)
        assert figures["step_max_mv"] == pytest.approx(0.2)


def test_trim_figures_see_a_doubled_step():
    curve = 0.2 * (np.arange(128) - 64.0)
    curve[65:] += 0.2
    assert offset_trim_figures({"code": np.arange(128.0), "offset_mv": curve})["step_max_mv"] == pytest.approx(0.4)


# Table input

def test_table_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="not found"):
        read_table(tmp_path / "absent.csv", ["code"])


def test_table_garbled_value(tmp_path):
    path = tmp_path / "trim.csv"
    path.write_text("code,offset_mv\n0,1.5\n1,oops\n")
    with pytest.raises(MeasureError, match="not a number"):
        read_table(path, ["code", "offset_mv"])


def test_table_missing_column(tmp_path):
    path = tmp_path / "trim.csv"
    path.write_text("code,offset\n0,1.5\n")
    with pytest.raises(MeasureError, match="missing column"):
        read_table(path, ["code", "offset_mv"])


def test_table_empty(tmp_path):
    path = tmp_path / "trim.csv"
    path.write_text("code,offset_mv\n")
    with pytest.raises(MeasureError, match="no data"):
        read_table(path, ["code", "offset_mv"])


def strobe_table(shortest_channel, shortest_code, shortest):
    rows = {"channel": [], "code": [], "interval_ps": []}
    for channel in (0, 1):
        for code in range(64):
            rows["channel"].append(channel)
            rows["code"].append(code)
            value = shortest if (channel, code) == (shortest_channel, shortest_code) else 70.0
            rows["interval_ps"].append(value)
    return {name: np.array(values, dtype=float) for name, values in rows.items()}


@pytest.mark.parametrize("channel", [0, 1])
def test_strobe_interval_takes_shortest_of_either_channel(channel):
    assert strobe_interval_figure(strobe_table(channel, 63, 41.0)) == pytest.approx(41.0)


def test_strobe_interval_sees_a_strobe_before_the_edge():
    assert strobe_interval_figure(strobe_table(1, 0, -5.0)) == pytest.approx(-5.0)
