# Merge of extracted copies

import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("merge_copies", ROOT / "layout" / "merge_copies.py")
merge_copies = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_copies)

SCHEMATIC = """\
.subckt leaf b g vdd vss
XS1 mid g vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=3
XU1 b mid b vss sg13_lv_nmos w=0.15u l=0.4u ng=1 m=1
XU2 b mid b vss sg13_lv_nmos w=0.15u l=0.4u ng=1 m=1
.ends
.subckt top in sel vdd vss
x1 in sel vdd vss leaf
.ends
"""

EXTRACTED = """\
* top
.subckt top in sel vdd vss
X0 x1_mid sel vss vss sg13_lv_nmos ad=1p pd=2u as=3p ps=4u w=0.5u l=0.13u
X1 vss sel x1_mid vss sg13_lv_nmos ad=5p pd=6u as=7p ps=8u w=0.5u l=0.13u
X2 x1_mid sel vss vss sg13_lv_nmos ad=9p pd=10u as=11p ps=12u w=0.5u l=0.13u
X3 in x1_mid in vss sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=0.15u l=0.4u
X4 in x1_mid in vss sg13_lv_nmos ad=2p pd=2u as=2p ps=2u w=0.15u l=0.4u
C0 x1_mid vss 1f
.ends
"""


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return str(path)


def merged_lines(tmp_path, extracted=EXTRACTED):
    schematic = write(tmp_path, "top.spice", SCHEMATIC)
    source = write(tmp_path, "extracted.spice", extracted)
    output = str(tmp_path / "merged.spice")
    assert merge_copies.main([source, output, "--top", "top", schematic]) == 0
    return pathlib.Path(output).read_text().splitlines()


def params(line):
    return dict(token.split("=") for token in line.split() if "=" in token)


def test_copies_of_one_device_merge_with_their_junctions(tmp_path):
    lines = merged_lines(tmp_path)
    switches = [line for line in lines if line.startswith("X") and " sel " in line]
    assert len(switches) == 1
    merged = params(switches[0])
    assert merged["m"] == "3"
    # The merged device is written with vss as its drain, so X0's and X2's source areas
    # and X1's drain areas add up on that side
    assert switches[0].split()[1:4] == ["vss", "sel", "x1_mid"]
    assert float(merged["ad"]) == pytest.approx((3 + 5 + 11) / 3 * 1e-12)
    assert float(merged["as"]) == pytest.approx((1 + 7 + 9) / 3 * 1e-12)
    assert float(merged["pd"]) == pytest.approx((4 + 6 + 12) / 3 * 1e-6)
    assert float(merged["ps"]) == pytest.approx((2 + 8 + 10) / 3 * 1e-6)


def test_separate_instances_stay_separate(tmp_path):
    lines = merged_lines(tmp_path)
    assert sum(line.startswith(("X3", "X4")) for line in lines) == 2
    assert "C0 x1_mid vss 1f" in lines


def test_count_that_differs_from_the_schematic_is_left_alone(tmp_path):
    lines = merged_lines(tmp_path, EXTRACTED.replace("X2 x1_mid sel vss vss sg13_lv_nmos ad=9p pd=10u as=11p ps=12u w=0.5u l=0.13u\n", ""))
    assert sum(line.startswith("X") and " sel " in line for line in lines) == 2
    assert not any("m=" in line for line in lines)


def test_copies_of_unequal_size_fail(tmp_path):
    with pytest.raises(merge_copies.MergeError, match="unequal size"):
        schematic = merge_copies.schematic_groups(
            merge_copies.flatten(merge_copies.read_subcircuits([write(tmp_path, "top.spice", SCHEMATIC)]), "top"))
        bad = EXTRACTED.replace("as=11p ps=12u w=0.5u", "as=11p ps=12u w=0.6u").splitlines()
        merge_copies.merge(bad, schematic)


def test_missing_or_empty_input_fails(tmp_path):
    schematic = write(tmp_path, "top.spice", SCHEMATIC)
    output = str(tmp_path / "merged.spice")
    assert merge_copies.main([str(tmp_path / "none.spice"), output, "--top", "top", schematic]) == 1
    empty = write(tmp_path, "empty.spice", "* nothing\n")
    assert merge_copies.main([empty, output, "--top", "top", schematic]) == 1
    assert merge_copies.main([write(tmp_path, "e.spice", EXTRACTED), output, "--top", "nocell", schematic]) == 1


def test_garbled_junction_value_fails(tmp_path):
    with pytest.raises(merge_copies.MergeError, match="not a number"):
        schematic = merge_copies.schematic_groups(
            merge_copies.flatten(merge_copies.read_subcircuits([write(tmp_path, "top.spice", SCHEMATIC)]), "top"))
        merge_copies.merge(EXTRACTED.replace("ad=5p", "ad=5q").splitlines(), schematic)
