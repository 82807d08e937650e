import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "tools"))

import crossed_table  # noqa: E402
from results_table import TableError  # noqa: E402

GAIN = {"name": "gain", "figure": "frontend_gain.gain_db", "min": 39, "max": 41, "unit": "dB"}
DENSITY = {"name": "density", "figure": "modulator_density.error_pct", "max": 1, "unit": "%"}


def write_values(path, lines):
    path.write_text("row,where,value,unit,netlist\n" + "".join(line + "\n" for line in lines))
    return str(path)


def test_meets_both_bounds():
    assert crossed_table.meets(GAIN, 40.0)
    assert not crossed_table.meets(GAIN, 38.99)
    assert not crossed_table.meets(GAIN, 41.01)
    assert crossed_table.meets(DENSITY, -5.0)
    assert not crossed_table.meets(DENSITY, 1.5)


def test_table_marks_misses_and_missing_runs(tmp_path):
    path = write_values(tmp_path / "values.csv", [
        "gain,ss_hot,40.2,dB,schematic",
        "gain,ff_cold,41.3,dB,schematic",
        "density,ss_hot dc_input=-0.5,0.3,%,schematic",
        "density,ss_hot dc_input=0.5,1.4,%,schematic",
        "density,ff_cold dc_input=0.5,0.2,%,schematic",
    ])
    values = crossed_table.load_values(path)
    text = crossed_table.crossing_table([GAIN, DENSITY], ["ss_hot", "ff_cold"], values, "test run")
    assert "| ss_hot | 40.2 | 0.3 | **1.4 fails** |" in text
    assert "| ff_cold | **41.3 fails** | no figure | 0.2 |" in text
    assert "- gain at ff_cold: 41.3 dB" in text
    assert "- density at ff_cold dc_input=-0.5: no figure" in text
    assert "- density at ss_hot dc_input=0.5: 1.4 %" in text


def test_every_figure_met(tmp_path):
    path = write_values(tmp_path / "values.csv", ["gain,a,40,dB,schematic", "gain,b,39.5,dB,schematic"])
    text = crossed_table.crossing_table([GAIN], ["a", "b"], crossed_table.load_values(path), "run")
    assert "Every figure meets its row." in text


def test_missing_or_garbled_values_fail(tmp_path):
    with pytest.raises(TableError):
        crossed_table.load_values(str(tmp_path / "absent.csv"))
    garbled = write_values(tmp_path / "garbled.csv", ["gain,a,forty,dB,schematic"])
    with pytest.raises(TableError):
        crossed_table.load_values(garbled)
    empty = write_values(tmp_path / "empty.csv", [])
    with pytest.raises(TableError):
        crossed_table.load_values(empty)
    (tmp_path / "wrong.csv").write_text("name,value\ngain,40\n")
    with pytest.raises(TableError):
        crossed_table.load_values(str(tmp_path / "wrong.csv"))
