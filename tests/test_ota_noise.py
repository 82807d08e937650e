import math
import os
import stat
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases")
sys.path.insert(0, os.path.join(HERE, "..", "model"))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

import ota_noise  # noqa: E402
from bitstream import MeasurementError  # noqa: E402

TABLE = os.path.join(CASES, "ota_noise_table.txt")
OTA = os.path.join(HERE, "..", "spice", "integrator_ota.spice")
LOG = os.path.join(CASES, "ota_noise_log.txt")
K = 1e-12      # the table's density squared is K/f up to 100 Hz and K/100 above


def band_power(low, high):
    flicker = K * math.log(min(high, 100.0) / low) if low < 100.0 else 0.0
    white = K / 100.0 * (high - max(low, 100.0)) if high > 100.0 else 0.0
    return flicker + white


# INTEGRATION

@pytest.mark.parametrize("low, high", [(0.5, 625.0), (10.0, 5000.0), (0.1, 10000.0), (1.0, 50.0)])
def test_known_bands(low, high):
    rows = ota_noise.read_table(TABLE)
    assert ota_noise.integrate(rows, low, high) == pytest.approx(math.sqrt(band_power(low, high)), rel=1e-6)


def test_known_figures_of_the_two_bands():
    rows = ota_noise.read_table(TABLE)
    assert 1e6 * ota_noise.integrate(rows, 0.5, 625.0) == pytest.approx(3.2478, abs=1e-4)
    assert 1e6 * ota_noise.integrate(rows, 10.0, 5000.0) == pytest.approx(7.1626, abs=1e-4)


def test_swapped_or_empty_band_fails():
    rows = ota_noise.read_table(TABLE)
    for low, high in ((625.0, 0.5), (10.0, 10.0), (0.0, 10.0)):
        with pytest.raises(MeasurementError):
            ota_noise.integrate(rows, low, high)


def test_band_outside_the_table_fails():
    rows = ota_noise.read_table(TABLE)
    with pytest.raises(MeasurementError, match="spans"):
        ota_noise.integrate(rows, 0.05, 625.0)
    with pytest.raises(MeasurementError, match="spans"):
        ota_noise.integrate(rows, 10.0, 20000.0)


def test_sweep_ends_on_the_band_edge():
    start, stop = ota_noise.sweep(10.0, 5000.0)
    assert start <= 10.0 < start * 10 ** (1 / ota_noise.POINTS_PER_DECADE)
    assert 5000.0 < stop < 5000.1
    with pytest.raises(MeasurementError):
        ota_noise.sweep(625.0, 0.5)


# TABLE

def test_garbled_table_fails():
    with pytest.raises(MeasurementError, match="no number"):
        ota_noise.read_table(os.path.join(CASES, "ota_noise_garbled.txt"))


def test_missing_table_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no noise table"):
        ota_noise.read_table(str(tmp_path / "none.txt"))


@pytest.mark.parametrize("density", ["nan", "0", "-1e-7", "inf"])
def test_bad_density_fails(tmp_path, density):
    lines = open(TABLE).read().splitlines()
    lines[3] = f"{lines[3].split()[0]} {density}"
    path = tmp_path / "table.txt"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError):
        ota_noise.read_table(str(path))


def test_frequencies_must_rise(tmp_path):
    lines = open(TABLE).read().splitlines()
    lines[4], lines[5] = lines[5], lines[4]
    path = tmp_path / "table.txt"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError, match="does not rise"):
        ota_noise.read_table(str(path))


# LOG

def test_device_shares_take_whole_devices_only():
    shares = ota_noise.device_shares(open(LOG).read())
    assert shares == pytest.approx({"xota.xmn1": 0.36, "xota.xmn7": 0.64, "xota.xmp1a": 0.0})


def test_printed_values():
    text = open(LOG).read()
    assert ota_noise.printed(text, "common") == pytest.approx(0.72001)
    assert ota_noise.printed(text, "gm") == pytest.approx(22.34e-6)
    with pytest.raises(MeasurementError, match="no vdd"):
        ota_noise.printed(text, "vdd")


def test_ngspice_errors_fail():
    with pytest.raises(MeasurementError, match="Error|Fatal"):
        ota_noise.check_log(open(os.path.join(CASES, "ota_noise_error.txt")).read())
    ota_noise.check_log(open(LOG).read())


# PROBE NODES

def test_probe_nodes_of_the_schematic_ota():
    ota_noise.check_probe_nodes(open(OTA).read())


def test_renamed_probe_node_fails():
    text = open(OTA).read().replace("XMN1 FOLDN INP TAIL", "XMN1 FOLDA INP TAIL")
    with pytest.raises(MeasurementError, match="XMN1"):
        ota_noise.check_probe_nodes(text)
    with pytest.raises(MeasurementError, match="no integrator_ota"):
        ota_noise.check_probe_nodes("* empty\n")


# WHOLE CALL, WITH A STAND-IN NGSPICE

@pytest.fixture
def stand_in(tmp_path, monkeypatch):
    """A fake ngspice that prints a given log, leaves a given table and exits with a given status."""
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text("#!/usr/bin/env python3\n"
                      "import os, shutil, sys\n"
                      "sys.stdout.write(open(os.environ['FAKE_LOG']).read())\n"
                      "if os.environ.get('FAKE_TABLE'):\n"
                      "    shutil.copy(os.environ['FAKE_TABLE'], 'noise.txt')\n"
                      "sys.exit(int(os.environ.get('FAKE_STATUS', '0')))\n")
    script.chmod(script.stat().st_mode | stat.S_IXUSR)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    header = tmp_path / "header.spice"
    header.write_text("* stand-in\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", OTA)
    monkeypatch.setenv("FAKE_LOG", LOG)
    monkeypatch.setenv("FAKE_TABLE", TABLE)
    return tmp_path


def test_whole_call_gives_the_table_figure(stand_in):
    figure = ota_noise.ota_noise_uv(str(stand_in / "run"), 0.5, 625.0)
    assert figure == pytest.approx(1e6 * math.sqrt(band_power(0.5, 625.0)), rel=1e-6)
    deck = (stand_in / "run" / "ota_noise.sp").read_text()
    assert not any(key in deck for key in ("@HEADER@", "@NETLIST@", "@POINTS@", "@START@", "@STOP@", "@TABLE@"))
    assert not any(line.lower().startswith(".option") and "klu" in line.lower() for line in deck.splitlines())


def test_whole_call_fails_on_an_ngspice_error(stand_in, monkeypatch):
    monkeypatch.setenv("FAKE_LOG", os.path.join(CASES, "ota_noise_error.txt"))
    with pytest.raises(MeasurementError):
        ota_noise.ota_noise_uv(str(stand_in / "run"), 0.5, 625.0)


def test_whole_call_fails_on_a_nan_table(stand_in, monkeypatch):
    lines = open(TABLE).read().splitlines()
    lines[10] = f"{lines[10].split()[0]} nan"
    bad = stand_in / "nan.txt"
    bad.write_text("\n".join(lines) + "\n")
    monkeypatch.setenv("FAKE_TABLE", str(bad))
    with pytest.raises(MeasurementError):
        ota_noise.ota_noise_uv(str(stand_in / "run"), 0.5, 625.0)


def test_whole_call_fails_without_a_table_or_with_a_bad_status(stand_in, monkeypatch):
    monkeypatch.setenv("FAKE_TABLE", "")
    with pytest.raises(MeasurementError, match="no noise table"):
        ota_noise.ota_noise_uv(str(stand_in / "run"), 0.5, 625.0)
    monkeypatch.setenv("FAKE_TABLE", TABLE)
    monkeypatch.setenv("FAKE_STATUS", "1")
    with pytest.raises(MeasurementError, match="exit status"):
        ota_noise.ota_noise_uv(str(stand_in / "run"), 0.5, 625.0)


def test_whole_call_fails_off_the_common_mode(stand_in, monkeypatch):
    log = stand_in / "log.txt"
    log.write_text(open(LOG).read().replace("common = 7.200100e-01", "common = 9.000000e-01"))
    monkeypatch.setenv("FAKE_LOG", str(log))
    with pytest.raises(MeasurementError, match="CMFB"):
        ota_noise.ota_noise_uv(str(stand_in / "run"), 0.5, 625.0)


def test_call_fails_without_the_kit_header(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(MeasurementError, match="SIGNOFF_HEADER"):
        ota_noise.ota_noise_uv(str(tmp_path), 0.5, 625.0)
