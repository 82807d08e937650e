import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tools"))

import channel_snr  # noqa: E402
from results_table import TableError  # noqa: E402

FULL_SCALE_UV = 4000 / math.sqrt(2)
HEADER = "row,where,value,unit,netlist\n"


def sndr_for(converter_uv):
    """SNDR of a -3 dBFS tone over a converter noise given at the electrodes."""
    return 20 * math.log10(FULL_SCALE_UV * 10 ** (-3 / 20) / converter_uv)


def write(path, lines):
    path.write_text(HEADER + "".join(line + "\n" for line in lines))
    return str(path)


def corner_lines(noise, sndr):
    return [f"noise,{corner},{noise[corner]},uVrms,schematic" for corner in noise] + \
           [f"sndr,{corner},{sndr[corner]},dB,schematic" for corner in sndr]


# KNOWN ANSWERS

def test_powers_add_and_amplitudes_set_the_ratio():
    result = channel_snr.channel(6.0, sndr_for(8.0))
    assert result["converter_uv"] == pytest.approx(8.0, rel=1e-9)
    assert result["total_uv"] == pytest.approx(10.0, rel=1e-9)
    assert result["snr_full_db"] == pytest.approx(20 * math.log10(FULL_SCALE_UV / 10.0), abs=1e-9)
    assert result["snr_full_db"] == pytest.approx(49.031, abs=1e-3)
    assert result["snr_3db_db"] == pytest.approx(46.031, abs=1e-3)


def test_converter_noise_is_referred_through_the_gain():
    # 60 dB below a -3 dBFS tone of 0.2828 V peak at the modulator input is 200.2 uVrms there, 2.002 uVrms at the electrodes
    assert channel_snr.converter_uv(60.0) == pytest.approx(2.0024, abs=1e-4)


def test_front_end_noise_alone_sets_the_ceiling():
    result = channel_snr.channel(2.0, 200.0)
    assert result["snr_full_db"] == pytest.approx(20 * math.log10(FULL_SCALE_UV / 2.0), abs=1e-6)


# CORNERS

def test_each_corner_keeps_its_own_figures(tmp_path):
    noise = {"tt": 6.0, "ss_cold": 9.0, "ff_hot": 3.0}
    sndr = {"tt": sndr_for(8.0), "ss_cold": sndr_for(12.0), "ff_hot": sndr_for(4.0)}
    first = write(tmp_path / "noise.csv", corner_lines(noise, {}))
    second = write(tmp_path / "model.csv", corner_lines({}, sndr))
    for order in ([first, second], [second, first]):
        rows = channel_snr.results(channel_snr.read_figures(order))
        assert rows["tt"]["total_uv"] == pytest.approx(10.0)
        assert rows["ss_cold"]["total_uv"] == pytest.approx(15.0)
        assert rows["ff_hot"]["total_uv"] == pytest.approx(5.0)


def test_table_is_written_between_the_markers(tmp_path):
    values = write(tmp_path / "values.csv", corner_lines({"tt": 6.0, "ss_cold": 6.0, "ff_hot": 6.0},
                                                         {"tt": 70.0, "ss_cold": 70.0, "ff_hot": 70.0}))
    datasheet = tmp_path / "datasheet.md"
    datasheet.write_text(f"before\n{channel_snr.BEGIN}\nstale table\n{channel_snr.END}\nafter\n")
    assert channel_snr.main(["--values", values, "--run", "test run", "--datasheet", str(datasheet)]) == 0
    text = datasheet.read_text()
    assert "stale table" not in text and "Figures from run: test run." in text
    assert text.startswith("before\n") and text.endswith("after\n")
    assert text.count("| tt |") == 1 and text.count("| ff_hot |") == 1


# FAILURES

def test_missing_file_fails(tmp_path, capsys):
    datasheet = tmp_path / "datasheet.md"
    datasheet.write_text(f"{channel_snr.BEGIN}\n{channel_snr.END}\n")
    assert channel_snr.main(["--values", str(tmp_path / "none.csv"), "--run", "x", "--datasheet", str(datasheet)]) == 1
    assert "no values" in capsys.readouterr().err


def test_missing_corner_fails(tmp_path):
    values = write(tmp_path / "values.csv", corner_lines({"tt": 6.0, "ss_cold": 6.0}, {"tt": 70.0, "ss_cold": 70.0, "ff_hot": 70.0}))
    with pytest.raises(TableError, match="no noise figure at ff_hot"):
        channel_snr.results(channel_snr.read_figures([values]))


@pytest.mark.parametrize("line", ["noise,tt,six,uVrms,schematic", "noise,tt,nan,uVrms,schematic",
                                  "noise,tt,6.0,mVrms,schematic", "noise,,6.0,uVrms,schematic"])
def test_garbled_value_fails(tmp_path, line):
    values = write(tmp_path / "values.csv", [line])
    with pytest.raises(TableError):
        channel_snr.read_figures([values])


def test_garbled_header_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("name,corner,figure\nnoise,tt,6.0\n")
    with pytest.raises(TableError, match="lacks"):
        channel_snr.read_figures([str(path)])


def test_a_second_value_at_one_corner_fails(tmp_path):
    values = write(tmp_path / "values.csv", ["noise,tt,6.0,uVrms,schematic", "noise,tt,7.0,uVrms,schematic"])
    with pytest.raises(TableError, match="more than one"):
        channel_snr.read_figures([values])


def test_zero_noise_fails():
    with pytest.raises(TableError):
        channel_snr.channel(0.0, 68.0)


def test_missing_markers_fail(tmp_path):
    values = write(tmp_path / "values.csv", corner_lines({"tt": 6.0, "ss_cold": 6.0, "ff_hot": 6.0},
                                                         {"tt": 70.0, "ss_cold": 70.0, "ff_hot": 70.0}))
    datasheet = tmp_path / "datasheet.md"
    datasheet.write_text("no markers\n")
    assert channel_snr.main(["--values", values, "--run", "x", "--datasheet", str(datasheet)]) == 1
    assert datasheet.read_text() == "no markers\n"
