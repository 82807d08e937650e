import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "tools"))

import plots  # noqa: E402

MeasurementError = plots.bitstream.MeasurementError
GAIN_CASE = os.path.join(HERE, "cases", "plot_gain.txt")


# READER FAILURES

def test_missing_curve_file(tmp_path):
    with pytest.raises(MeasurementError, match="no curve file"):
        plots.read_curve(str(tmp_path / "absent.txt"))


def test_wrong_column_count(tmp_path):
    path = tmp_path / "gain.txt"
    path.write_text(" 1.0e+00  4.0e+01 \n 1.0e+01  4.0e+01  0.0e+00 \n")
    with pytest.raises(MeasurementError, match=":2: expected 2 columns, found 3"):
        plots.read_curve(str(path))


def test_not_a_number(tmp_path):
    path = tmp_path / "input_noise.txt"
    path.write_text(" 1.0e+01  5.7e-07 \n 1.1e+01  abc \n")
    with pytest.raises(MeasurementError, match=":2: not a number"):
        plots.read_curve(str(path))


def test_main_reports_a_missing_file(tmp_path, capsys):
    status = plots.main(["--noise", str(tmp_path / "absent.txt"), "--noise-output", str(tmp_path / "noise.png")])
    assert status == 1
    assert "no curve file" in capsys.readouterr().err


# KNOWN CURVE

def test_band_pass_corners():
    # 40 dB band-pass with poles at 1.6 Hz and 10 kHz, five points a decade; 3 dB below its gain
    # at 1 kHz it crosses 1.5880 Hz and 10.076 kHz
    frequency, gain = plots.read_curve(GAIN_CASE)
    assert len(frequency) == 31
    high_pass, low_pass = plots.corners(frequency, gain)
    assert high_pass == pytest.approx(1.5880, rel=2e-3)
    assert low_pass == pytest.approx(10076, rel=2e-3)


def test_joined_sweeps_drop_the_shared_point(tmp_path):
    above = tmp_path / "gain_above.txt"
    above.write_text(" 1.0000000000e+05  2.0e+01 \n 1.0000000000e+06  0.0e+00 \n")
    frequency, gain = plots.join_curves([GAIN_CASE, str(above)])
    assert len(frequency) == 32
    assert frequency[-1] == 1e6


def test_gain_plot_written(tmp_path):
    output = tmp_path / "gain.png"
    plots.gain_plot([GAIN_CASE], str(output), "band-pass case")
    assert output.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


# MODEL BITS

def test_model_bits_read_and_garbled_fail(tmp_path):
    path = tmp_path / "model.bits"
    path.write_text("0\n1\n1\n")
    assert plots.read_bits(str(path)) == [0, 1, 1]
    path.write_text("0\n2\n")
    with pytest.raises(MeasurementError):
        plots.read_bits(str(path))
    with pytest.raises(MeasurementError):
        plots.read_bits(str(tmp_path / "none.bits"))
