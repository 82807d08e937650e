import os
import sys

import pytest

HERE = os.path.dirname(__file__)
sys.path.insert(0, os.path.join(HERE, "..", "flow"))

import flow  # noqa: E402

CASES = os.path.join(HERE, "cases")


def case(name):
    return flow.read_text(os.path.join(CASES, name))


def worst(text, path_type):
    return flow.worst_slack(flow.path_slacks(text, path_type))


def swapped_paths(text):
    first, second = text.split("\n\n\nStartpoint: ")
    return "Startpoint: " + second.rstrip("\n") + "\n\n\n" + first + "\n"


# TIMING PATHS
def test_setup_slack_is_required_less_arrival():
    paths = flow.path_slacks(case("flow_setup.rpt"), "max")
    assert [(start, slack) for start, _, slack in paths] == [("rst_n", pytest.approx(7.7)),
                                                            ("integ2[3]$_DFF_PN0_", pytest.approx(7.5))]
    assert worst(case("flow_setup.rpt"), "max") == pytest.approx(7.5)


def test_hold_slack_is_arrival_less_required():
    assert worst(case("flow_hold.rpt"), "min") == pytest.approx(0.25)


def test_a_violated_path_reads_negative():
    assert worst(case("flow_setup_violated.rpt"), "max") == pytest.approx(-2.0)


def test_the_worse_path_wins_in_either_order():
    text = case("flow_setup.rpt")
    assert worst(swapped_paths(text), "max") == pytest.approx(7.5)
    assert [start for start, _, _ in flow.path_slacks(swapped_paths(text), "max")] == ["integ2[3]$_DFF_PN0_", "rst_n"]


# WORST CORNER
def test_the_worse_corner_wins_in_either_order():
    good = worst(case("flow_setup.rpt"), "max")
    bad = worst(case("flow_setup_violated.rpt"), "max")
    assert flow.worst_corner({"slow": good, "fast": bad}) == ("fast", pytest.approx(-2.0))
    assert flow.worst_corner({"slow": bad, "fast": good}) == ("slow", pytest.approx(-2.0))
    assert flow.worst_corner({"slow": 0.7784, "fast": 0.2098}) == ("fast", 0.2098)
    assert flow.worst_corner({"slow": 0.2098, "fast": 0.7784}) == ("slow", 0.2098)


def test_no_corner_fails():
    with pytest.raises(flow.ReportError):
        flow.worst_corner({})


# BROKEN TIMING REPORTS
def test_a_hold_report_read_as_setup_fails():
    with pytest.raises(flow.ReportError, match="path type min"):
        flow.path_slacks(case("flow_hold.rpt"), "max")


@pytest.mark.parametrize("old, new", [
    ("7.5000   slack (MET)", "15.0000   slack (MET)"),
    ("7.5000   slack (MET)", "-7.5000   slack (MET)"),
    ("7.5000   slack (MET)", "7.5000   slack (VIOLATED)"),
    ("7.5000   slack (MET)", "nan   slack (MET)"),
    ("           -12.5000   data arrival time", "           -10.5000   data arrival time"),
])
def test_a_slack_that_disagrees_with_its_path_fails(old, new):
    text = case("flow_setup.rpt")
    assert old in text
    with pytest.raises(flow.ReportError):
        flow.path_slacks(text.replace(old, new), "max")


@pytest.mark.parametrize("text", ["", "No paths found.\n", "Error: cannot open file\n"])
def test_a_report_without_paths_fails(text):
    with pytest.raises(flow.ReportError):
        flow.path_slacks(text, "max")


def test_a_cut_report_fails():
    text = case("flow_setup.rpt")
    with pytest.raises(flow.ReportError):
        flow.path_slacks(text[:text.rindex("data required time")], "max")


def test_a_missing_report_fails():
    with pytest.raises(flow.ReportError, match="no report"):
        flow.read_text(os.path.join(CASES, "flow_absent.rpt"))


def test_check_setup_findings_are_found():
    log = "[INFO RCX-0443] 837 nets finished\nWarning: There are 13 output ports missing set_output_delay.\n  dout[0]\n"
    assert flow.setup_warnings(log) == ["Warning: There are 13 output ports missing set_output_delay."]
    assert flow.setup_warnings("[INFO RCX-0443] 837 nets finished\n") == []
    assert flow.setup_warnings("Warning: There is 1 unconstrained endpoint.\n  lfp_meta$_DFF_PN0_/D\n") == [
        "Warning: There is 1 unconstrained endpoint."]


# ROUTING AND ANTENNAS
def test_drc_violations_are_counted():
    assert flow.drc_count(case("flow_drc.rpt")) == 2


def test_an_empty_drc_report_is_clean():
    assert flow.drc_count("") == 0


def test_a_garbled_drc_report_fails():
    with pytest.raises(flow.ReportError):
        flow.drc_count(case("flow_drc_garbled.rpt"))
    with pytest.raises(flow.ReportError):
        flow.drc_count("[ERROR DRT-0613] -output_file is required\n")


def test_antenna_nets_and_pins_are_read():
    assert flow.antenna_counts(case("flow_checks.log")) == (3, 5)


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("[INFO ANT-0001] Found 5 pin violations.\n", ""),
    lambda text: text.replace("Found 3 net", "Found three net"),
    lambda text: text + "[INFO ANT-0002] Found 0 net violations.\n",
])
def test_a_missing_or_doubled_antenna_count_fails(edit):
    with pytest.raises(flow.ReportError):
        flow.antenna_counts(edit(case("flow_checks.log")))


# CELLS AND CORE
def test_fill_tap_and_decap_are_left_out_of_the_count():
    cells, core = flow.cell_table(case("flow_cells.rpt"))
    assert sum(cells.values()) == 1476
    assert flow.counted_cells(cells) == 113 + 150 + 17 + 4 + 1


def test_core_area_is_width_times_height():
    _, core = flow.cell_table(case("flow_cells.rpt"))
    assert flow.core_area_um2(core) == pytest.approx(131.56 * 127.84)


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("core 1.3800 2.7200 132.9400 130.5600\n", ""),
    lambda text: text.replace("CORE 113", "CORE 11x"),
    lambda text: text.replace("130.5600", "2.0000"),
    lambda text: text.replace("core 1.3800", "core"),
])
def test_a_garbled_cell_report_fails(edit):
    with pytest.raises(flow.ReportError):
        cells, core = flow.cell_table(edit(case("flow_cells.rpt")))
        flow.core_area_um2(core)


# FLOW SETTINGS
def test_corner_settings_are_read_from_make():
    text = "CORNERS: slow fast\nSLOW_LIB_FILES: /pdk/ss.lib\n"
    assert flow.make_values(text, ["CORNERS", "SLOW_LIB_FILES"]) == {"CORNERS": ["slow", "fast"],
                                                                     "SLOW_LIB_FILES": ["/pdk/ss.lib"]}
    with pytest.raises(flow.ReportError):
        flow.make_values("CORNERS: \n", ["CORNERS"])
    with pytest.raises(flow.ReportError):
        flow.make_values(text, ["CORNERS", "FAST_LIB_FILES"])
