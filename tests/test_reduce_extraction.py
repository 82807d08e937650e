import os
import sys

import pytest

HERE = os.path.dirname(__file__)
sys.path.insert(0, os.path.join(HERE, "..", "tools"))

import reduce_extraction  # noqa: E402

CASE = os.path.join(HERE, "cases", "reduce_fingers.spice")


def reduced(text):
    name, ports, devices, wires, summary = reduce_extraction.reduce(text)
    return {device["name"]: device for device in devices}, wires, summary


def case_text():
    with open(CASE) as handle:
        return handle.read()


# FINGERS
def test_fingers_become_one_device_with_their_diffusion_on_each_net():
    devices, _, summary = reduced(case_text())
    merged = devices["X0"]
    assert merged["nodes"] == ["A", "G", "B", "VSS"]
    assert merged["params"]["m"] == "3"
    assert merged["params"]["mult"] == "3"
    # A carries 0.2 + 0.3 + 0.6 and B carries 0.1 + 0.4 + 0.5, shared over three fingers
    assert float(merged["params"]["ad"]) == pytest.approx(1.1 / 3)
    assert float(merged["params"]["as"]) == pytest.approx(1.0 / 3)
    assert float(merged["params"]["pd"]) == pytest.approx(5.5 / 3)
    assert float(merged["params"]["ps"]) == pytest.approx(5.0 / 3)
    assert summary["transistors"] == (4, 2)


def test_a_finger_of_another_width_stays_apart():
    devices, _, _ = reduced(case_text())
    assert "m" not in devices["X3"]["params"]
    assert "mult" not in devices["X3"]["params"]
    assert devices["X3"]["params"]["w"] == "2"


# CAPACITOR UNITS
def test_units_with_the_same_plates_merge_and_swapped_plates_stay_apart():
    devices, _, summary = reduced(case_text())
    assert devices["X4"]["params"]["m"] == "2"
    assert devices["X4"]["params"]["mult"] == "2"
    assert devices["X6"]["nodes"] == ["B", "A"]
    assert "m" not in devices["X6"]["params"]
    assert "mult" not in devices["X6"]["params"]
    assert summary["mim"] == (3, 2)


# MISMATCH AREA
def test_every_merged_device_passes_the_kit_mult_equal_to_m():
    devices, _, _ = reduced(case_text())
    merged = [device for device in devices.values() if "m" in device["params"]]
    assert sorted(device["name"] for device in merged) == ["X0", "X4"]
    for device in merged:
        assert device["params"].get("mult") == device["params"]["m"], device["name"]


def test_a_device_already_multiplied_is_left_alone():
    text = case_text().replace("X3 A G B VSS sky130_fd_pr__nfet_01v8 ad=0.2 pd=1.0 as=0.1 ps=0.5 w=2 l=0.5",
                               "X3 A G B VSS sky130_fd_pr__nfet_01v8 ad=0.2 pd=1.0 as=0.1 ps=0.5 w=1 l=0.5 m=2 mult=2")
    devices, _, summary = reduced(text)
    assert devices["X3"]["params"]["m"] == "2"
    assert devices["X3"]["params"]["mult"] == "2"
    assert devices["X0"]["params"]["m"] == "3"
    assert summary["transistors"] == (4, 2)


# WIRES
def test_wire_capacitors_sum_in_either_order_and_a_shorted_one_is_dropped():
    _, wires, summary = reduced(case_text())
    values = {tuple(sorted(pair[:2])): pair[2] for pair in wires}
    assert values[("A", "B")] == pytest.approx(3e-15)
    assert values[("A", "VSS")] == pytest.approx(3e-15)
    assert len(values) == 2
    assert summary["wire_fF"] == (pytest.approx(11.0), pytest.approx(6.0))


def test_written_netlist_reads_back_to_the_same_devices(tmp_path):
    output = tmp_path / "out.spice"
    assert reduce_extraction.main([CASE, "-o", str(output)]) == 0
    text = output.read_text()
    assert "m=3 mult=3" in text
    assert "m=2 mult=2" in text
    again, _, summary = reduced(text)
    assert again["X0"]["params"]["m"] == "3"
    assert again["X0"]["params"]["mult"] == "3"
    assert summary["transistors"] == (2, 2)


# BAD INPUT
@pytest.mark.parametrize("text", [
    "",
    "X0 A G B VSS sky130_fd_pr__nfet_01v8 w=1 l=1\n",
    ".subckt cell A B\nX0 A G B VSS sky130_fd_pr__nfet_01v8 w=1 l=1\n",
    ".subckt cell A B\nR0 A B 1k\n.ends cell\n",
    ".subckt cell A B\nCw0 A B one\n.ends cell\n",
    ".subckt cell A B\nX0 A B sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends cell\n",
])
def test_a_garbled_netlist_fails(text):
    with pytest.raises(reduce_extraction.NetlistError):
        reduce_extraction.reduce(text)


def test_a_missing_file_fails(tmp_path):
    assert reduce_extraction.main([str(tmp_path / "absent.spice"), "-o", str(tmp_path / "out.spice")]) == 1
