import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "tools"))

import sndr_table  # noqa: E402

HEADER = "row,where,value,unit,netlist\n"


def write_values(path, figures):
    """figures: {(corner, phase): (transistor SNDR, transistor HD3, model SNDR, model HD3)}"""
    lines = [HEADER]
    for (corner, phase), numbers in figures.items():
        for row, value in zip(sndr_table.ROWS, numbers):
            lines.append(f"{row},{corner} phase_deg={phase},{value},dB,configured\n")
    path.write_text("".join(lines))
    return str(path)


def test_known_table_and_mean_difference(tmp_path):
    path = write_values(tmp_path / "values.csv", {
        ("ff_hot", 0): (70.0, -80.0, 68.0, -84.0),
        ("tt", 90): (66.0, -75.0, 67.0, -79.0),
        ("tt", 0): (70.0, -80.0, 67.0, -78.0),
    })
    values = sndr_table.read_values([path])
    assert sndr_table.differences(values) == {"tt": (-1.0, -1.0), "ff_hot": (-2.0, -4.0)}
    text = sndr_table.markdown(values, "a run")
    assert "Figures from run: a run." in text
    assert "| tt | 0 deg | 70.00 dB | -80.0 dBc | 67.00 dB | -78.0 dBc |" in text
    assert text.index("| tt | 0 deg") < text.index("| tt | 90 deg") < text.index("| ff_hot | 0 deg")
    assert "| tt | -1.00 dB | -1.0 dB |" in text
    assert "| ff_hot | -2.00 dB | -4.0 dB |" in text


def test_difference_keeps_its_sign_both_ways(tmp_path):
    above = sndr_table.read_values([write_values(tmp_path / "above.csv", {("tt", 0): (60.0, -70.0, 63.0, -76.0)})])
    below = sndr_table.read_values([write_values(tmp_path / "below.csv", {("tt", 0): (63.0, -76.0, 60.0, -70.0)})])
    assert sndr_table.differences(above)["tt"] == (3.0, -6.0)
    assert sndr_table.differences(below)["tt"] == (-3.0, 6.0)


def test_transistor_and_model_files_merge(tmp_path):
    transistors = tmp_path / "transistors.csv"
    model = tmp_path / "model.csv"
    transistors.write_text(HEADER + "sndr_modulator,tt phase_deg=0,70,dB,configured\n"
                           "sndr_modulator_hd3,tt phase_deg=0,-80,dB,configured\n"
                           "sndr_modulator_late,tt phase_deg=0,0,,configured\n")
    model.write_text(HEADER + "sndr_model,tt phase_deg=0,68.5,dB,configured\n"
                     "sndr_model_hd3,tt phase_deg=0,-81,dB,configured\n")
    values = sndr_table.read_values([str(transistors), str(model)])
    assert sndr_table.differences(values) == {"tt": (-1.5, -1.0)}
    with pytest.raises(sndr_table.TableError):
        sndr_table.read_values([str(transistors), str(transistors)])


def test_missing_file_or_figure_fails(tmp_path):
    with pytest.raises(sndr_table.TableError):
        sndr_table.read_values([str(tmp_path / "none.csv")])
    path = tmp_path / "values.csv"
    path.write_text(HEADER + "sndr_modulator,tt phase_deg=0,70,dB,configured\n")
    with pytest.raises(sndr_table.TableError):
        sndr_table.points(sndr_table.read_values([str(path)]))
    path.write_text(HEADER)
    with pytest.raises(sndr_table.TableError):
        sndr_table.points(sndr_table.read_values([str(path)]))


@pytest.mark.parametrize("content", [
    "not,a,values,file\n1,2,3,4\n",
    HEADER + "sndr_modulator,tt phase_deg=0,none,dB,configured\n",
    HEADER + "sndr_modulator,tt phase_deg=0,nan,dB,configured\n",
    HEADER + "sndr_modulator,tt,70,dB,configured\n",
    HEADER + "sndr_modulator,tt phase_deg=x,70,dB,configured\n",
])
def test_garbled_values_fail(tmp_path, content):
    path = tmp_path / "values.csv"
    path.write_text(content)
    with pytest.raises(sndr_table.TableError):
        sndr_table.read_values([str(path)])


def test_datasheet_block_is_replaced_and_markers_are_needed(tmp_path):
    values = write_values(tmp_path / "values.csv", {("tt", 0): (70.0, -80.0, 67.0, -78.0)})
    sheet = tmp_path / "datasheet.md"
    sheet.write_text(f"before\n{sndr_table.BEGIN}\nold\n{sndr_table.END}\nafter\n")
    assert sndr_table.main(["--values", values, "--datasheet", str(sheet), "--run", "a run"]) == 0
    text = sheet.read_text()
    assert "old" not in text and text.startswith("before\n") and text.endswith("after\n")
    assert "| tt | -3.00 dB | +2.0 dB |" in text
    sheet.write_text("no markers\n")
    assert sndr_table.main(["--values", values, "--datasheet", str(sheet), "--run", "a run"]) == 1
    assert sndr_table.main(["--values", str(tmp_path / "none.csv"), "--datasheet", str(sheet), "--run", "a run"]) == 1
