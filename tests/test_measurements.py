import math
import os
import re
import shutil
import subprocess

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases")
BENCHES = os.path.join(HERE, "..", "benches")

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


# DECK RUNNER

def run_case(tmp_path, name, params=None, drop=None, replace=None):
    """Runs tests/cases/NAME.sp with some .param values or lines replaced and returns (figures, log)."""
    with open(os.path.join(CASES, name + ".sp")) as handle:
        text = handle.read()
    text = text.replace("../../benches/", os.path.abspath(BENCHES) + "/")
    for old, new in (replace or {}).items():
        assert old in text, old
        text = text.replace(old, new)
    for key, value in (params or {}).items():
        text, count = re.subn(r"(\.param .*\b%s)=\S+" % key, r"\g<1>=%s" % value, text)
        assert count == 1, key
    if drop:
        text = "\n".join(line for line in text.splitlines() if not line.startswith(drop)) + "\n"
    deck = tmp_path / (name + ".sp")
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    log = result.stdout + result.stderr
    figures = {}
    for match in re.finditer(r"^(\w+) = (\S+)\s*$", result.stdout, re.M):
        try:
            figures[match.group(1)] = float(match.group(2))
        except ValueError:
            pass
    return figures, log


def failed(log):
    return re.search(r"^\s*(Error|error:)", log, re.M) is not None


# HARMONICS

def test_harmonics_known_third(tmp_path):
    figures, log = run_case(tmp_path, "harmonics")
    assert not failed(log)
    assert figures["gain_db"] == pytest.approx(40.0, abs=0.01)
    assert figures["hd3_db"] == pytest.approx(-40.0, abs=0.05)


def test_harmonics_gain_doubles(tmp_path):
    figures, _ = run_case(tmp_path, "harmonics", {"first": 0.8, "third": "8m"})
    assert figures["gain_db"] == pytest.approx(46.02, abs=0.01)
    assert figures["hd3_db"] == pytest.approx(-40.0, abs=0.05)


def test_harmonics_phase_of_third(tmp_path):
    figures, _ = run_case(tmp_path, "harmonics", {"third": "40m", "shift": 1.5708})
    assert figures["hd3_db"] == pytest.approx(-20.0, abs=0.05)


def test_harmonics_ignores_second(tmp_path):
    figures, _ = run_case(tmp_path, "harmonics", {"third": 0, "second": "40m"})
    assert figures["hd3_db"] < -100


def test_harmonics_swing(tmp_path):
    figures, _ = run_case(tmp_path, "harmonics", {"third": 0})
    assert figures["swing_high"] == pytest.approx(0.4, abs=1e-3)
    assert figures["swing_low"] == pytest.approx(-0.4, abs=1e-3)


def test_harmonics_flat_output_fails(tmp_path):
    figures, log = run_case(tmp_path, "harmonics", {"first": 0, "third": 0})
    assert failed(log)
    assert "hd3_db" not in figures


def test_harmonics_missing_output_fails(tmp_path):
    figures, log = run_case(tmp_path, "harmonics", drop="XCH")
    assert failed(log)
    assert "hd3_db" not in figures


# COMPRESSION

def expected_limit(scale):
    # tanh has its slope 1 dB down at acosh(10^(1/40)) of the scale
    return scale * math.tanh(math.acosh(10 ** (1 / 40)))


@pytest.mark.parametrize("upper, lower", [(1.0, 2.0), (2.0, 1.0)])
def test_compression_takes_the_worse_side(tmp_path, upper, lower):
    figures, log = run_case(tmp_path, "compression", {"upper": upper, "lower": lower})
    assert not failed(log)
    assert figures["limit_high"] == pytest.approx(expected_limit(upper), rel=0.02)
    assert figures["limit_low"] == pytest.approx(-expected_limit(lower), rel=0.02)
    worse = min(expected_limit(upper), expected_limit(lower))
    assert figures["headroom_mv"] == pytest.approx(1000 * (worse - 0.2) / 2, abs=2)


def test_compression_below_full_scale_is_negative(tmp_path):
    figures, _ = run_case(tmp_path, "compression", {"upper": 0.4, "lower": 0.4})
    assert figures["headroom_mv"] == pytest.approx(1000 * (expected_limit(0.4) - 0.2) / 2, abs=2)
    assert figures["headroom_mv"] < 0


def test_compression_linear_output_fails(tmp_path):
    figures, log = run_case(tmp_path, "compression", {"upper": 100, "lower": 100})
    assert failed(log)
    assert "headroom_mv" not in figures


# TRIM SEARCH

def test_trim_search_ascending(tmp_path):
    figures, log = run_case(tmp_path, "trim_search")
    assert not failed(log)
    assert figures["trim_code"] == 6
    assert figures["corner_hz"] == pytest.approx(0.4 * 1.25 ** 6, rel=0.02)


def test_trim_search_descending(tmp_path):
    figures, _ = run_case(tmp_path, "trim_search", {"ascending": 0})
    assert figures["trim_code"] == 9
    assert figures["corner_hz"] == pytest.approx(0.4 * 1.25 ** 6, rel=0.02)


def test_trim_search_keeps_the_upper_code_of_the_pair_when_it_is_nearer(tmp_path):
    # 0.45 Hz x 1.25^5 = 1.37 Hz and x 1.25^6 = 1.72 Hz lie around 1.6 Hz, and 1.72 Hz is nearer
    figures, _ = run_case(tmp_path, "trim_search", {"base": 0.45})
    assert figures["trim_code"] == 6
    figures, _ = run_case(tmp_path, "trim_search", {"base": 0.45, "ascending": 0})
    assert figures["trim_code"] == 9


@pytest.mark.parametrize("base, ascending, code", [(2.0, 1, 0), (2.0, 0, 15), (0.01, 1, 15), (0.01, 0, 0)])
def test_trim_search_ends_at_the_nearer_end_when_every_code_is_on_one_side(tmp_path, base, ascending, code):
    figures, _ = run_case(tmp_path, "trim_search", {"base": base, "ascending": ascending})
    assert figures["trim_code"] == code


def test_trim_search_sweeps_every_code_after_a_failed_solve(tmp_path):
    # code 5 is one of the binary search's probes, and code 6 is the nearest
    figures, log = run_case(tmp_path, "trim_search", {"broken": 5})
    assert figures["trim_code"] == 6
    assert "every code swept" in log
    # with code 6 itself failed, 7 (1.91 Hz) is nearer than 5 (1.22 Hz)
    figures, _ = run_case(tmp_path, "trim_search", {"broken": 6})
    assert figures["trim_code"] == 7


def test_trim_search_stays_binary_when_no_probe_fails(tmp_path):
    figures, log = run_case(tmp_path, "trim_search", {"broken": 12})
    assert figures["trim_code"] == 6
    assert "every code swept" not in log
    # codes 7, 8, 3, 5 and 6
    assert log.count("No. of Data Rows") == 5


def test_trim_search_missing_output_fails(tmp_path):
    figures, log = run_case(tmp_path, "trim_search", drop="XCH")
    assert failed(log)


# NOISE FIGURES

def white_density(resistance, kelvin=300.15):
    return math.sqrt(4 * BOLTZMANN * kelvin * resistance)


def nef(vrms, current, kelvin):
    thermal = BOLTZMANN * kelvin
    return vrms * math.sqrt(2 * current / (math.pi * thermal / CHARGE * 4 * thermal * 4990))


def test_noise_figures_known_resistor(tmp_path):
    figures, log = run_case(tmp_path, "noise_figures")
    assert not failed(log)
    density = white_density(1e3)
    for name in ("vin_density_10_nv", "vin_density_100_nv", "vin_density_1k_nv"):
        assert figures[name] == pytest.approx(1e9 * density, rel=0.005)
    vrms = density * math.sqrt(5000 - 9.976312)
    assert figures["vin_uvrms"] == pytest.approx(1e6 * vrms, rel=0.005)
    assert figures["nef"] == pytest.approx(nef(vrms, 2e-6, 300.15), rel=0.005)


def test_noise_figures_density_doubles(tmp_path):
    figures, _ = run_case(tmp_path, "noise_figures", {"resistance": "4k"})
    assert figures["vin_density_100_nv"] == pytest.approx(2e9 * white_density(1e3), rel=0.005)


def test_noise_figures_uses_the_corner_temperature(tmp_path):
    figures, _ = run_case(tmp_path, "noise_figures", replace={"set celsius = 27": "set celsius = 70"})
    vrms = white_density(1e3) * math.sqrt(5000 - 9.976312)
    assert figures["nef"] == pytest.approx(nef(vrms, 2e-6, 343.15), rel=0.005)


def test_noise_figures_current_scales(tmp_path):
    figures, _ = run_case(tmp_path, "noise_figures", replace={"set supply_ua = 2": "set supply_ua = 8"})
    vrms = white_density(1e3) * math.sqrt(5000 - 9.976312)
    assert figures["nef"] == pytest.approx(nef(vrms, 8e-6, 300.15), rel=0.005)


def test_noise_figures_missing_analysis_fails(tmp_path):
    figures, log = run_case(tmp_path, "noise_figures", drop="noise ")
    assert failed(log)
    assert "nef" not in figures


# SETTLING

def test_settling_keeps_the_worst(tmp_path):
    figures, log = run_case(tmp_path, "settling")
    assert not failed(log)
    assert figures["time_us"] == pytest.approx(50.1 - 9.9, abs=0.2)
    assert figures["iref_ua"] == pytest.approx(0.5, rel=1e-3)


def test_settling_worst_in_other_order(tmp_path):
    params = {"first": "50u", "second": "20u", "third": "30u",
              "current1": "0.5u", "current2": "1u", "current3": "0.8u"}
    figures, _ = run_case(tmp_path, "settling", params)
    assert figures["time_us"] == pytest.approx(50.1 - 9.9, abs=0.2)
    assert figures["iref_ua"] == pytest.approx(0.5, rel=1e-3)


def test_settling_last_run_worst(tmp_path):
    params = {"first": "20u", "second": "30u", "third": "60u",
              "current1": "1u", "current2": "0.8u", "current3": "0.3u"}
    figures, _ = run_case(tmp_path, "settling", params)
    assert figures["time_us"] == pytest.approx(60.1 - 9.9, abs=0.2)
    assert figures["iref_ua"] == pytest.approx(0.3, rel=1e-3)


def test_settling_dead_reference_fails_the_rows(tmp_path):
    figures, _ = run_case(tmp_path, "settling", {"current2": 0})
    assert figures["iref_ua"] == 0
    assert figures["time_us"] > 100


def test_settling_missing_supply_fails(tmp_path):
    figures, log = run_case(tmp_path, "settling", drop="VS ")
    assert failed(log)


# RELEASE FROM RESET

def test_release_known_answer(tmp_path):
    figures, log = run_case(tmp_path, "release")
    assert not failed(log)
    assert figures["replica_settle_us"] == pytest.approx(445.9, abs=1.5)
    assert figures["vres_spread_mv"] == pytest.approx(20, abs=0.5)


@pytest.mark.parametrize("params, settle_us", [
    ({"fall_end": "300u"}, 198.1),         # an earlier fall
    ({"top": 0.1}, 439.8),                 # settling from below
    ({"kick_at": "700u"}, 648.9),          # a kick before the release counts
])
def test_release_settling_known_answers(tmp_path, params, settle_us):
    figures, _ = run_case(tmp_path, "release", params)
    assert figures["replica_settle_us"] == pytest.approx(settle_us, abs=1.5)


def test_release_vres_dip_and_bump(tmp_path):
    dip, _ = run_case(tmp_path, "release", {"bump": "-30m"})
    bump, _ = run_case(tmp_path, "release", {"bump": "15m"})
    assert dip["vres_spread_mv"] == pytest.approx(30, abs=0.5)
    assert bump["vres_spread_mv"] == pytest.approx(15, abs=0.5)


def test_release_vres_window_starts_100us_after_release(tmp_path):
    figures, _ = run_case(tmp_path, "release", {"bump_at": "1.04m"})
    assert figures["vres_spread_mv"] == pytest.approx(0, abs=0.5)


def test_release_dead_replica_fails(tmp_path):
    figures, log = run_case(tmp_path, "release", {"top": 0, "final": 0, "kick": 0})
    assert "replica_settle_us" not in figures
    assert "error: the replica gate never came up" in log


def test_release_short_run_fails(tmp_path):
    figures, log = run_case(tmp_path, "release", {"stop": "1.05m"})
    assert "vres_spread_mv" not in figures
    assert "error: the run ends within 100 us of the release" in log


def test_release_missing_replica_fails(tmp_path):
    figures, log = run_case(tmp_path, "release", drop="VG ")
    assert failed(log)
    assert "replica_settle_us" not in figures


def test_release_unsettled_at_the_release_fails(tmp_path):
    figures, log = run_case(tmp_path, "release", {"fall_end": "1.2m", "kick_at": "1.25m"})
    assert "replica_settle_us" not in figures
    assert "replica gate not settled by the release" in log
    assert not failed(log)
