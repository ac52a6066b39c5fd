"""Gate-oxide stress tests"""

import numpy as np
import pytest

from himtrim import oxide
from himtrim.measure import MeasureError

LISTING = """\
\t* test deck

    12 : .model xa.xm1:sg13g2_lv_nmos_psp psp103va type=+1 level=103.60 toxo=2.24e-09
    13 : .model xa.xm2:sg13g2_lv_pmos_psp psp103va type=-1 level=103.60 toxo=1.97e-09
    14 : .model cmim_core c (tc1=3.6e-6)
    20 : n.xa.xm1.nsg13_lv_nmos out in 0 0 xa.xm1:sg13g2_lv_nmos_psp w=1e-06 l=1.3e-07
    21 : n.xa.xm2.nsg13_lv_pmos out in vdd vdd xa.xm2:sg13g2_lv_pmos_psp w=2e-06 l=1.3e-07
    22 : c.xa.xc1.c1 out 0 cmim_core c=1e-15
    23 : vdd vdd 0 1.2
"""


def write_raw(path, time, voltages, points=None):
    names = ["time"] + list(voltages)
    lines = ["Title: test", "Date: today", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points if points is not None else len(time)}",
             "Variables:"]
    lines.append("\t0\ttime\ttime")
    for index, name in enumerate(names[1:], start=1):
        lines.append(f"\t{index}\tv({name})\tvoltage")
    data = np.column_stack([time] + [voltages[name] for name in names[1:]]).astype("<f8")
    path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + data.tobytes())


def run_folder(tmp_path, gate_peak, drain_dip):
    """Inverter whose input peaks above vdd and whose output dips below ground."""
    time = np.linspace(0, 10e-9, 1001)
    vin = np.where((time > 4e-9) & (time < 4.1e-9), gate_peak, 1.2)
    out = np.where((time > 6e-9) & (time < 6.1e-9), drain_dip, 0.0)
    (tmp_path / "listing.txt").write_text(LISTING)
    write_raw(tmp_path / "oxide.raw", time, {"in": vin, "out": out, "vdd": np.full(time.size, 1.2)})
    return tmp_path


def test_known_answer(tmp_path, capsys):
    print("oxide: known answer from a two-device listing")
    folder = run_folder(tmp_path, gate_peak=1.30, drain_dip=-0.05)
    assert oxide.main(["--dir", str(folder), "--scope", "xa"]) == 0
    output = capsys.readouterr().out
    assert "worst_oxide_v = 1.3\n" in output
    assert "n.xa.xm1.nsg13_lv_nmos, gate to source" in output


def test_worst_from_unequal_values_in_both_orders(tmp_path):
    print("oxide: worst picked from gate peak against drain dip, both orders")
    devices = oxide.read_listing(run_folder(tmp_path, 1.25, -0.10) / "listing.txt")
    assert set(devices) == {"n.xa.xm1.nsg13_lv_nmos", "n.xa.xm2.nsg13_lv_pmos"}
    assert devices["n.xa.xm2.nsg13_lv_pmos"] == ("out", "in", "vdd", "vdd")

    time, voltages = oxide.read_raw(tmp_path / "oxide.raw")
    volts, device, pair, when = oxide.worst_of(oxide.oxide_stress(devices, time, voltages))
    assert device == "n.xa.xm1.nsg13_lv_nmos" and pair == "gate to drain"
    assert volts == pytest.approx(1.30) and 6e-9 < when < 6.1e-9

    time, voltages = oxide.read_raw(run_folder(tmp_path, 1.35, -0.10) / "oxide.raw")
    volts, device, pair, when = oxide.worst_of(oxide.oxide_stress(devices, time, voltages))
    assert pair == "gate to source" and volts == pytest.approx(1.35) and 4e-9 < when < 4.1e-9

    stress = {"a": {"gate to bulk": (1.1, 0.0)}, "b": {"gate to drain": (1.2, 0.0)}}
    assert oxide.worst_of(stress)[1] == "b"
    assert oxide.worst_of(dict(reversed(list(stress.items()))))[1] == "b"
    assert oxide.worst_of(stress, ("gate to bulk",))[1] == "a"


def test_pmos_below_ground_gate(tmp_path):
    print("oxide: a PMOS gate below ground counts by magnitude")
    devices = {"n.xa.xm2.nsg13_lv_pmos": ("out", "in", "vdd", "vdd")}
    time = np.array([0.0, 1e-9, 2e-9])
    voltages = {"in": np.array([0.0, -0.08, 0.0]), "out": np.array([1.2, 1.2, 1.2]), "vdd": np.full(3, 1.2)}
    volts, device, pair, when = oxide.worst_of(oxide.oxide_stress(devices, time, voltages))
    assert volts == pytest.approx(1.28) and when == 1e-9 and pair == "gate to source"


def test_missing_node_fails(tmp_path):
    print("oxide: a device node absent from the record is an error")
    folder = run_folder(tmp_path, 1.2, 0.0)
    time = np.linspace(0, 10e-9, 11)
    write_raw(folder / "oxide.raw", time, {"in": np.zeros(11), "vdd": np.full(11, 1.2)})
    assert oxide.main(["--dir", str(folder), "--scope", "xa"]) == 1
    with pytest.raises(MeasureError, match="node out"):
        devices = oxide.read_listing(folder / "listing.txt")
        oxide.oxide_stress(devices, *oxide.read_raw(folder / "oxide.raw"))


def test_missing_files_fail(tmp_path):
    print("oxide: missing listing or record fails")
    assert oxide.main(["--dir", str(tmp_path), "--scope", "xa"]) == 1
    (tmp_path / "listing.txt").write_text(LISTING)
    assert oxide.main(["--dir", str(tmp_path), "--scope", "xa"]) == 1


def test_garbled_input_fails(tmp_path):
    print("oxide: garbled record, short record, empty or unknown listing fail")
    folder = run_folder(tmp_path, 1.2, 0.0)
    blob = (folder / "oxide.raw").read_bytes()
    (folder / "oxide.raw").write_bytes(blob[:-12])
    with pytest.raises(MeasureError, match="values"):
        oxide.read_raw(folder / "oxide.raw")
    (folder / "oxide.raw").write_bytes(blob.replace(b"Binary:", b"Values:"))
    with pytest.raises(MeasureError, match="binary"):
        oxide.read_raw(folder / "oxide.raw")

    run_folder(tmp_path, 1.2, 0.0)
    assert oxide.main(["--dir", str(folder), "--scope", "xa", "--span", "20e-9"]) == 1

    (folder / "listing.txt").write_text("    1 : vdd vdd 0 1.2\n")
    with pytest.raises(MeasureError, match="no MOS"):
        oxide.read_listing(folder / "listing.txt")
    (folder / "listing.txt").write_text(LISTING.replace("psp103va type=-1", "hicumL2va type=-1"))
    with pytest.raises(MeasureError, match="not known"):
        oxide.read_listing(folder / "listing.txt")
    (folder / "listing.txt").write_text(LISTING.replace("    13 : .model xa.xm2", "    13 : .model xa.xm9"))
    with pytest.raises(MeasureError, match="not in the listing"):
        oxide.read_listing(folder / "listing.txt")


def test_gate_to_bulk_counts_only_without_a_channel():
    print("oxide: a bootstrapped switch's gate to substrate is not oxide stress while it conducts")
    devices = {"n.xa.xm1.nsg13_lv_nmos": ("d", "g", "s", "0")}
    time = np.array([0.0, 1e-9, 2e-9])
    voltages = {"g": np.array([1.8, 0.1, 0.0]), "d": np.array([0.7, 0.5, 0.5]), "s": np.array([0.7, 0.5, 0.5])}
    stress = oxide.oxide_stress(devices, time, voltages)["n.xa.xm1.nsg13_lv_nmos"]
    assert stress["gate to source"][0] == pytest.approx(1.1)
    assert stress["gate to bulk"][0] == pytest.approx(0.1) and stress["gate to bulk"][1] == 1e-9
    voltages["g"] = np.array([0.1, 1.8, 0.0])
    stress = oxide.oxide_stress(devices, time, voltages)["n.xa.xm1.nsg13_lv_nmos"]
    assert stress["gate to bulk"][0] == pytest.approx(0.1) and stress["gate to bulk"][1] == 0.0


def test_unknown_polarity_and_empty_scope_fail(tmp_path):
    print("oxide: a device of unknown polarity or a scope with no device fails")
    with pytest.raises(MeasureError, match="neither"):
        oxide.oxide_stress({"n.xa.xm1.nsg13_lv_res": ("a", "b", "a", "0")}, np.array([0.0, 1e-9]),
                           {"a": np.zeros(2), "b": np.ones(2)})
    folder = run_folder(tmp_path, 1.2, 0.0)
    assert oxide.main(["--dir", str(folder), "--scope", "xdut"]) == 1
