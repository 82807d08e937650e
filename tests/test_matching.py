import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(__file__)
ROOT = os.path.join(HERE, "..")
sys.path.insert(0, os.path.join(ROOT, "layout"))
sys.path.insert(0, os.path.join(HERE, "cases"))

import matching  # noqa: E402
import matching_layouts  # noqa: E402

CASES = os.path.join(HERE, "cases")
UNIT_FARADS = 200e-15


def unit_value(sizes):
    return {size: UNIT_FARADS * size[0] * size[1] / 100.0 for size in sizes}


def pair_offset(path):
    groups = matching.layout_groups(path)
    return matching.centroid_offset({"input_pair": groups["input_pair"]})[0]


# CENTROID FROM THE LAYOUT
def test_common_centroid_quad_gives_zero(tmp_path):
    path = matching_layouts.quad(str(tmp_path / "abba.gds"), ("ABBA", "BAAB"))
    assert pair_offset(path) == pytest.approx(0.0, abs=1e-6)


def test_aabb_quad_gives_two_finger_pitches(tmp_path):
    path = matching_layouts.quad(str(tmp_path / "aabb.gds"), ("AABB", "AABB"))
    assert pair_offset(path) == pytest.approx(2 * matching_layouts.FINGER_PITCH, abs=1e-3)


def test_swapped_sides_give_the_same_offset(tmp_path):
    straight = matching_layouts.quad(str(tmp_path / "straight.gds"), ("AABB", "AABB"))
    swapped = matching_layouts.quad(str(tmp_path / "swapped.gds"), ("AABB", "AABB"), swap=True)
    assert pair_offset(swapped) == pytest.approx(pair_offset(straight), abs=1e-6)


def test_sides_come_from_the_input_ports(tmp_path):
    path = matching_layouts.quad(str(tmp_path / "abba.gds"), ("AAAB", "BBBA"))
    groups = matching.layout_groups(path)
    positive, negative = groups["input_pair"]
    assert len(positive) == 4 and len(negative) == 4
    assert len(groups["cin"][0]) == 1 and len(groups["cf"][1]) == 1


def test_largest_group_is_reported_in_either_order():
    near = ([(1.0, (0.0, 0.0))], [(1.0, (0.0, 0.5))])
    far = ([(1.0, (0.0, 0.0))], [(1.0, (3.0, 4.0))])
    assert matching.centroid_offset({"a": near, "b": far})[0] == pytest.approx(5.0)
    assert matching.centroid_offset({"a": far, "b": near})[0] == pytest.approx(5.0)


def test_missing_layout_fails(tmp_path):
    with pytest.raises(matching.MeasurementError):
        matching.layout_groups(str(tmp_path / "none.gds"))


def test_garbled_layout_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58 this is not a stream file")
    with pytest.raises(matching.MeasurementError):
        matching.layout_groups(str(path))


# RATIO FROM THE NETLIST
def test_known_ratio_mismatch():
    mismatch, ratios = matching.netlist_ratio(os.path.join(CASES, "ratio_known.spice"), unit_value)
    assert ratios[0] == pytest.approx(80.0)
    assert ratios[1] == pytest.approx(84.0)
    assert mismatch == pytest.approx(100 * 4 / 82)


def test_ratio_mismatch_is_the_same_with_sides_swapped(tmp_path):
    text = open(os.path.join(CASES, "ratio_known.spice")).read().replace("C1 RN VSS", "C1 RP VSS")
    path = tmp_path / "swapped.spice"
    path.write_text(text)
    mismatch, ratios = matching.netlist_ratio(str(path), unit_value)
    assert ratios[0] == pytest.approx(84.0)
    assert mismatch == pytest.approx(100 * 4 / 82)


def test_mult_does_not_add_capacitance(tmp_path):
    text = open(os.path.join(CASES, "ratio_known.spice")).read().replace("m=20", "m=20 mult=20")
    path = tmp_path / "mult.spice"
    path.write_text(text)
    mismatch, ratios = matching.netlist_ratio(str(path), unit_value)
    assert ratios[0] == pytest.approx(80.0)
    assert mismatch == pytest.approx(100 * 4 / 82)


def test_garbled_netlist_fails():
    with pytest.raises(matching.MeasurementError):
        matching.netlist_ratio(os.path.join(CASES, "ratio_garbled.spice"), unit_value)


def test_netlist_without_mim_fails(tmp_path):
    path = tmp_path / "empty.spice"
    path.write_text(".subckt frontend INP INN\nC1 INP INN 1f\n.ends frontend\n")
    with pytest.raises(matching.MeasurementError):
        matching.netlist_ratio(str(path), unit_value)


def test_command_fails_without_inputs(tmp_path):
    result = subprocess.run([sys.executable, os.path.join(ROOT, "layout", "matching.py"),
                             "--gds", str(tmp_path / "none.gds"), "--netlist", str(tmp_path / "none.spice")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "centroid_offset_um" not in result.stdout
