import math
import os
import shutil
import sys

import numpy
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "model"))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

import icarus  # noqa: E402
import model_agreement  # noqa: E402
import parameters  # noqa: E402
import spectrum  # noqa: E402
import transistor  # noqa: E402
from bitstream import MeasurementError  # noqa: E402

KNOWN = {"LEAK1": 0.9999, "GAIN1": 0.2531, "REPEAT1": -7e-5, "CUBIC1": -4e-4, "DAC1_ONE": -0.1266,
         "DAC1_ZERO": 0.1264, "SETTLE1": 0.0004, "COMPRESS1_3": 0.0, "COMPRESS1_5": 0.0,
         "LEAK2": 0.9996, "GAIN2": 0.9965, "REPEAT2": 0.0, "CUBIC2": 0.0, "DAC2_ONE": -0.2492,
         "DAC2_ZERO": 0.2490, "SETTLE2": -0.0002, "COMPRESS2_3": 2e-3, "COMPRESS2_5": 1e-3}
IDEAL = {"LEAK1": 1.0, "GAIN1": 0.25, "REPEAT1": 0.0, "CUBIC1": 0.0, "DAC1_ONE": -0.125, "DAC1_ZERO": 0.125,
         "SETTLE1": 0.0, "COMPRESS1_3": 0.0, "COMPRESS1_5": 0.0, "HIGH1": 10.0, "LOW1": -10.0,
         "LEAK2": 1.0, "GAIN2": 1.0, "REPEAT2": 0.0, "CUBIC2": 0.0, "DAC2_ONE": -0.25, "DAC2_ZERO": 0.25,
         "SETTLE2": 0.0, "COMPRESS2_3": 0.0, "COMPRESS2_5": 0.0, "HIGH2": 10.0, "LOW2": -10.0,
         "THRESHOLD": 0.0, "RESET1": 0.0, "RESET2": 0.0, "FIRST_BIT": 1, "NOISE1": 0.0, "NOISE2": 0.0}
KTC_INPUT = (257e-6, 257e-6)


def output_of(charge, cube, fifth):
    value = charge
    for _ in range(20):
        value -= (value + cube * value ** 3 + fifth * value ** 5 - charge) / (1 + 3 * cube * value ** 2 + 5 * fifth * value ** 4)
    return value


def update(values, which, state, source, bit, earlier):
    """One cycle of an integrator, as the model's equation gives it."""
    sign = 2.0 * bit - 1.0
    key = str(which)
    moved = (values["LEAK" + key] * state + values[f"COMPRESS{key}_3"] * state ** 3 + values[f"COMPRESS{key}_5"] * state ** 5
             + (values["GAIN" + key] + values["REPEAT" + key] * sign * earlier) * source + values["CUBIC" + key] * source ** 3
             + (values[f"DAC{key}_ONE"] if bit else values[f"DAC{key}_ZERO"]) + values["SETTLE" + key] * earlier)
    return output_of(moved, values[f"COMPRESS{key}_3"], values[f"COMPRESS{key}_5"])


def loop_rows(values, inputs, limit2=None, noise=0.0, seed=3):
    """States of a loop with known coefficients, as read_states gives them."""
    generator = numpy.random.default_rng(seed)
    y1 = y2 = 0.0
    previous = None
    rows = []
    for value in inputs:
        bit = 1 if y2 > 0 else 0
        rows.append({"input": value, "y1": y1 + generator.normal(0, noise), "y2": y2 + generator.normal(0, noise), "bit": bit})
        earlier = 0.0 if previous is None else 2.0 * previous - 1.0
        y1, y2 = update(values, 1, y1, value, bit, earlier), update(values, 2, y2, y1, bit, earlier)
        if limit2 is not None:
            y2 = max(-limit2, min(limit2, y2))
        previous = bit
    return rows


def tone(count, amplitude=0.2832, period=48):
    return [amplitude * math.sin(2 * math.pi * index / period) for index in range(count)]


# INTEGRATOR FIT

def drive(count=256):
    """The parameter run's shape: a tone, DC beyond full scale each way, and no overload."""
    values = tone(112)
    return values + [0.42] * 48 + [-0.42] * 48 + tone(count - 208, amplitude=0.1, period=24)


def test_fit_recovers_known_coefficients(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    fitted = parameters.fit_integrators(loop_rows(KNOWN, drive(), noise=5e-6), KTC_INPUT)
    tolerance = {"REPEAT1": 2e-5, "CUBIC1": 2e-4, "COMPRESS2_3": 5e-4, "COMPRESS2_5": 5e-4}
    for name, value in KNOWN.items():
        if name in ("COMPRESS1_3", "COMPRESS1_5", "REPEAT2", "CUBIC2"):
            continue      # integrator 1 stays below 0.5 V, and integrator 2's input is never large
        assert fitted[name] == pytest.approx(value, abs=tolerance.get(name, 1e-4)), name
    assert fitted["CLIPPED1"] == 0 and fitted["CLIPPED2"] == 0
    assert fitted["WINDOW2"] > 0.5
    assert fitted["HIGH1"] == 3.6 and fitted["LOW2"] == -3.6     # no clipping seen: the supply bounds them


def test_fit_tells_each_dac_polarity_apart(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    skewed = dict(KNOWN, DAC1_ONE=-0.1300, DAC1_ZERO=0.1200)
    fitted = parameters.fit_integrators(loop_rows(skewed, drive(), noise=5e-6), KTC_INPUT)
    assert fitted["DAC1_ONE"] == pytest.approx(-0.1300, abs=2e-4)
    assert fitted["DAC1_ZERO"] == pytest.approx(0.1200, abs=2e-4)


def test_fit_sees_a_halved_input_gain_and_a_repeat_term_of_either_sign(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    halved = dict(KNOWN, GAIN1=KNOWN["GAIN1"] / 2)
    fitted = parameters.fit_integrators(loop_rows(halved, drive(), noise=5e-6), KTC_INPUT)
    assert fitted["GAIN1"] == pytest.approx(KNOWN["GAIN1"] / 2, rel=2e-3)
    for repeat in (3e-4, -3e-4):
        fitted = parameters.fit_integrators(loop_rows(dict(KNOWN, REPEAT1=repeat), drive(), noise=5e-6), KTC_INPUT)
        assert fitted["REPEAT1"] == pytest.approx(repeat, abs=3e-5)


def test_fit_carries_the_compression_of_integrator_2(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    flat = dict(KNOWN, COMPRESS2_3=0.0, COMPRESS2_5=0.0)
    squeezed = dict(KNOWN, COMPRESS2_3=0.02, COMPRESS2_5=0.0)
    assert parameters.fit_integrators(loop_rows(flat, drive(), noise=5e-6), KTC_INPUT)["COMPRESS2_3"] == pytest.approx(0, abs=5e-4)
    assert parameters.fit_integrators(loop_rows(squeezed, drive(), noise=5e-6), KTC_INPUT)["COMPRESS2_3"] == pytest.approx(0.02, abs=1e-3)


def test_fit_leaves_out_clipped_cycles_and_reads_the_limits(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    rows = loop_rows(KNOWN, drive(), limit2=0.7)
    fitted = parameters.fit_integrators(rows, KTC_INPUT)
    assert fitted["CLIPPED2"] > 0
    assert fitted["WINDOW2"] < 0.7
    assert fitted["HIGH2"] == pytest.approx(0.7) and fitted["LOW2"] == pytest.approx(-0.7)
    assert fitted["GAIN1"] == pytest.approx(KNOWN["GAIN1"], abs=1e-6)


def test_fit_takes_its_limits_from_rows_beyond_the_fitted_ones(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    rows = loop_rows(KNOWN, drive(), noise=5e-6)
    overload = [dict(row, y2=min(1.2, max(-1.3, 8 * row["y2"]))) for row in rows[:40]]
    fitted = parameters.fit_integrators(rows + overload, KTC_INPUT, fitted=(None, len(rows)))
    assert fitted["CLIPPED2"] == 0
    assert fitted["HIGH2"] == pytest.approx(1.2) and fitted["LOW2"] == pytest.approx(-1.3)
    assert fitted["GAIN1"] == pytest.approx(KNOWN["GAIN1"], abs=1e-4)
    for count in (10, len(rows) + len(overload) + 1):
        with pytest.raises(MeasurementError):
            parameters.fit_integrators(rows + overload, KTC_INPUT, fitted=(None, count))


def test_fit_of_a_dc_run_fails(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    # a constant input cannot be told from the DAC constants
    with pytest.raises(MeasurementError):
        parameters.fit_integrators(loop_rows(KNOWN, [0.1] * 256), KTC_INPUT)


def test_fit_of_a_short_or_noisy_run_fails(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    with pytest.raises(MeasurementError):
        parameters.fit_integrators(loop_rows(KNOWN, tone(10)), KTC_INPUT)
    # 60 uV rms on the outputs is about 340 uV at integrator 1's input, beyond its kT/C noise, which
    # the ratio tells; 20 uV is within it
    noisy = parameters.fit_integrators(loop_rows(KNOWN, drive(), noise=60e-6), KTC_INPUT)
    assert noisy["FIT_RATIO1"] > 1.0
    quiet = parameters.fit_integrators(loop_rows(KNOWN, drive(), noise=20e-6), KTC_INPUT)
    assert quiet["RESIDUAL1"] < 40e-6 and quiet["FIT_RATIO1"] <= 1.0 and quiet["FIT_RATIO2"] <= 1.0


def test_compression_that_turns_over_is_dropped(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    rows = loop_rows(KNOWN, drive(), noise=5e-6)
    kept = parameters.fit_integrators(rows, KTC_INPUT)
    assert kept["COMPRESSION_DROPPED2"] == 0 and kept["COMPRESS2_3"] != 0.0
    # a compression taken as turning over is refitted without it, and the rest still comes out
    monkeypatch.setattr(parameters, "monotonic", lambda cube, fifth, limit: False)
    dropped = parameters.fit_integrators(rows, KTC_INPUT)
    for which in "12":
        assert dropped["COMPRESSION_DROPPED" + which] == 1
        assert dropped[f"COMPRESS{which}_3"] == 0.0 and dropped[f"COMPRESS{which}_5"] == 0.0
    assert dropped["GAIN1"] == pytest.approx(KNOWN["GAIN1"], abs=1e-4)
    assert dropped["FIT_RATIO2"] >= kept["FIT_RATIO2"]


def test_compression_that_turns_over_is_found():
    assert parameters.monotonic(2e-3, 1e-3, 1.6)
    assert not parameters.monotonic(-0.2, 0.0, 1.6)
    assert not parameters.monotonic(0.0, -0.2, 1.6)


def test_extraction_input_reaches_beyond_full_scale():
    values = parameters.extraction_input()
    assert len(values) == parameters.EXTRACTION_CYCLES + 1
    assert max(values) == pytest.approx(0.8) and min(values) == pytest.approx(-0.8)
    assert values.count(0.42) == 48 and values.count(-0.42) == 48
    assert values.count(0.6) == 8 and values.count(-0.6) == 8
    assert parameters.FITTED_ROWS[0] > parameters.FITTED_ROWS[1]
    assert parameters.extraction_input(start=0.12)[:16] == [0.12] * 16
    with pytest.raises(MeasurementError):
        parameters.extraction_input(cycles=192)


# COMPARATOR THRESHOLD

def rows_at(pairs):
    return [{"y2": 0.0, "bit": 1}] + [{"y2": value, "bit": bit} for value, bit in pairs]


def test_threshold_nearest_zero_inside_the_gap():
    assert parameters.threshold(rows_at([(-1e-3, 0), (-3e-3, 0), (2e-3, 1), (5e-3, 1)])) == (0.0, 0)
    # a gap that leaves zero out gives its side nearest zero, 10 uV inside the gap
    assert parameters.threshold(rows_at([(2e-3, 0), (-3e-3, 0), (6e-3, 1), (9e-3, 1)])) == (pytest.approx(2.01e-3), 0)
    assert parameters.threshold(rows_at([(-6e-3, 0), (-9e-3, 0), (-2e-3, 1), (5e-3, 1)])) == (pytest.approx(-2.01e-3), 0)
    # a gap narrower than 20 uV gives its middle
    assert parameters.threshold(rows_at([(2e-3, 0), (2.01e-3, 1)])) == (pytest.approx(2.005e-3), 0)


def test_threshold_counts_a_misfit_in_either_order():
    pairs = [(-1e-3, 0), (-3e-3, 0), (-2e-3, 1), (2e-3, 1), (5e-3, 1), (-6e-3, 0)]
    forward = parameters.threshold(rows_at(pairs))
    backward = parameters.threshold(rows_at(list(reversed(pairs))))
    assert forward == backward
    assert forward[1] == 1
    assert forward[0] == 0.0


def test_threshold_of_one_polarity_fails():
    with pytest.raises(MeasurementError):
        parameters.threshold(rows_at([(1e-3, 1), (2e-3, 1)]))
    with pytest.raises(MeasurementError):
        parameters.threshold(rows_at([]))


# NOISE AND AGREEMENT

def test_ktc_noise_of_250_ff():
    # 4 kT/C at 300 K on 250 fF is 257 uV rms, a quarter of it at integrator 1's output
    assert parameters.ktc_noise(250e-15, 0.25, 300.0) == pytest.approx(64.4e-6, rel=2e-3)
    assert parameters.ktc_noise(125e-15, 0.25, 300.0) == pytest.approx(64.4e-6 * math.sqrt(2), rel=2e-3)


def test_agreement_of_two_counts():
    assert model_agreement.agreement_pct(348, 350) == pytest.approx(0.48828, abs=1e-4)
    assert model_agreement.agreement_pct(350, 348) == model_agreement.agreement_pct(348, 350)
    assert model_agreement.agreement_pct(512, 512) == 0


def test_agreement_of_impossible_counts_fails():
    for model_ones, transistor_ones in ((-1, 3), (3, 1025), (1025, 3)):
        with pytest.raises(MeasurementError):
            model_agreement.agreement_pct(model_ones, transistor_ones)


# NETLIST

def test_integrator_values_read_from_the_level():
    text = "XINT1 a b integrator cs=250f ci=1p\nXINT2 c d integrator cs=250f ci=250f   $ note\n"
    values = parameters.integrator_values(text)
    assert values["XINT1"] == {"cs": "250f", "ci": "1p"} and values["XINT2"]["ci"] == "250f"
    with pytest.raises(MeasurementError):
        parameters.integrator_values("XINT1 a b integrator cs=250f ci=1p\n")


def test_sampling_capacitor_line_found_in_the_integrator_only():
    text = (".subckt other A B\nXCSP TOPP BOTP wrong w=1 l=1\n.ends\n"
            ".subckt integrator A B cs=250f\nXCSP TOPP BOTP sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ top\n.ends\n")
    assert parameters.sampling_capacitor_line(text) == "XCSP TOPP BOTP sky130_fd_pr__cap_mim_m3_1 w=11 l=11"
    with pytest.raises(MeasurementError):
        parameters.sampling_capacitor_line(".subckt integrator A B\n.ends\n")


def test_used_subcircuits_skip_parameters():
    text = "XA a b c sky130_fd_sc_hd__inv_1\nXB a b integrator cs=1\n* XC not a line\n"
    assert transistor.used_subcircuits(text) == {"sky130_fd_sc_hd__inv_1", "integrator"}


def test_sources_step_after_each_falling_edge():
    positive, negative = transistor.differential_sources([0.2, 0.2, -0.1])
    assert positive.startswith("pwl(") and negative.startswith("pwl(")
    values = [float(field) for field in positive[4:-1].split()]
    times, levels = values[0::2], values[1::2]
    edge = (transistor.SETTLE_CYCLES + 2) * transistor.PERIOD_S
    assert levels[0] == pytest.approx(0.82) and levels[-1] == pytest.approx(0.67)
    assert times[-1] == pytest.approx(edge + 2e-9)
    assert transistor.differential_sources([0.1, 0.1]) == ("0.770000", "0.670000")


def write_states(path, rows, vdd=1.8, garble=False):
    """A states file of the transistor deck: CLK, BS, both inputs and both outputs of each integrator."""
    period = transistor.PERIOD_S
    lines = []
    release = transistor.SETTLE_CYCLES * period
    samples = []
    for index, row in enumerate(rows):
        start = release + index * period
        samples.append((start, row))
    def levels(time):
        index = int((time - release) // period) if time >= release else 0
        index = min(max(index, 0), len(rows) - 1)
        row = rows[index]
        phase = (time - release) % period if time >= release else (time % period)
        clk = vdd if phase >= period / 2 else 0.0
        return [clk, vdd * row["bit"], 0.72 + row["input"] / 2, 0.72 - row["input"] / 2,
                0.72 + row["y1"] / 2, 0.72 - row["y1"] / 2, 0.72 + row["y2"] / 2, 0.72 - row["y2"] / 2]
    step = period / 40
    time = 0.0
    end = release + (len(rows) + 0.9) * period
    while time < end:
        values = levels(time)
        lines.append(" ".join(f"{time:.9e} {value:.9e}" for value in values))
        time += step
    if garble:
        lines[len(lines) // 2] = lines[len(lines) // 2].replace("e", "x", 1)
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def test_states_read_per_cycle(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    rows = [{"input": 0.1 * index, "y1": -0.01 * index, "y2": 0.02 * index - 0.05, "bit": index % 2} for index in range(6)]
    path = tmp_path / "states.txt"
    write_states(path, rows)
    read = transistor.read_states(str(path), 5)
    for want, got in zip(rows, read):
        assert got["bit"] == want["bit"]
        for name in ("input", "y1", "y2"):
            assert got[name] == pytest.approx(want[name], abs=1e-9)


def test_states_garbled_short_or_missing_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    rows = [{"input": 0.1, "y1": 0.0, "y2": 0.0, "bit": 1}] * 6
    path = tmp_path / "states.txt"
    write_states(path, rows, garble=True)
    with pytest.raises(MeasurementError):
        transistor.read_states(str(path), 5)
    write_states(path, rows)
    with pytest.raises(MeasurementError):
        transistor.read_states(str(path), 40)
    with pytest.raises(MeasurementError):
        transistor.read_states(str(tmp_path / "none.txt"), 5)


# MODEL IN ICARUS

needs_icarus = pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus is not installed")


def model_image(tmp_path, values):
    parameters.write_header(values, str(tmp_path / "parameters.svh"), "a test")
    return icarus.compile_model(str(tmp_path))


@needs_icarus
def test_ideal_model_gives_the_ideal_loop_bits(tmp_path):
    # with the ideal gains the model is the difference-equation loop, the states in volts being half
    # the loop's in units of the reference
    image = model_image(tmp_path, IDEAL)
    bits, words, swing1, swing2 = icarus.simulate(image, str(tmp_path), "tone", 4098, amplitude=0.2832, frequency=1093.75)
    edges = [(transistor.SETTLE_CYCLES + index + 0.5) * transistor.PERIOD_S for index in range(4098)]
    expected = spectrum.ideal_loop(spectrum.tone_samples(edges, 0.2832, 1093.75))
    assert bits == expected
    assert 0.2 < swing1 < 0.45 and 0.2 < swing2 < 0.8
    assert len(words) == 4098 // 32


@needs_icarus
def test_model_density_follows_a_dc_input_and_its_dac(tmp_path):
    image = model_image(tmp_path, IDEAL)
    bits, _, _, _ = icarus.simulate(image, str(tmp_path), "dc", 4096, dc=0.1)
    assert sum(bits) / len(bits) == pytest.approx(0.6, abs=2e-3)
    skewed = model_image(tmp_path, dict(IDEAL, DAC1_ONE=-0.135))
    bits, _, _, _ = icarus.simulate(skewed, str(tmp_path), "skewed", 4096, dc=0.1)
    # the larger step for a one needs fewer ones: 0.025 + 0.125 (1 - d) = 0.135 d
    assert sum(bits) / len(bits) == pytest.approx(0.150 / 0.260, abs=2e-3)


@needs_icarus
def test_model_noise_is_seeded_and_costs_sndr(tmp_path):
    image = model_image(tmp_path, dict(IDEAL, NOISE1=2e-3))
    first, _, _, _ = icarus.simulate(image, str(tmp_path), "one", 4098, amplitude=0.2832, frequency=1093.75, noise=True)
    again, _, _, _ = icarus.simulate(image, str(tmp_path), "two", 4098, amplitude=0.2832, frequency=1093.75, noise=True)
    quiet, _, _, _ = icarus.simulate(image, str(tmp_path), "three", 4098, amplitude=0.2832, frequency=1093.75)
    assert first == again
    noisy = spectrum.spectrum_figures(first[-4096:], 1093.75, 640e3)["sndr_db"]
    clean = spectrum.spectrum_figures(quiet[-4096:], 1093.75, 640e3)["sndr_db"]
    assert noisy < clean - 6


@needs_icarus
def test_model_outputs_stay_inside_their_limits(tmp_path):
    image = model_image(tmp_path, dict(IDEAL, HIGH2=0.3, LOW2=-0.2))
    _, _, _, swing2 = icarus.simulate(image, str(tmp_path), "clip", 4096, amplitude=0.38, frequency=1093.75)
    assert swing2 == pytest.approx(0.3, abs=1e-9)


@needs_icarus
def test_one_step_follows_the_equations(tmp_path):
    values = dict(IDEAL)
    values.update(KNOWN)
    values.update(COMPRESS1_3=0.01, COMPRESS1_5=-2e-3, REPEAT2=1e-4, CUBIC2=-2e-4, THRESHOLD=1e-3)
    parameters.write_header(values, str(tmp_path / "parameters.svh"), "a test")
    rows = loop_rows(values, drive(64), seed=5)
    updates = icarus.one_step(str(tmp_path), rows)
    for index, (first, second, decision) in enumerate(updates):
        assert first == pytest.approx(rows[index + 1]["y1"], abs=1e-9)
        assert second == pytest.approx(rows[index + 1]["y2"], abs=1e-9)
        assert decision == int(rows[index]["y2"] > 1e-3)
    with pytest.raises(MeasurementError):
        icarus.one_step(str(tmp_path), rows[:1])


def test_model_without_parameters_fails(tmp_path):
    with pytest.raises(MeasurementError):
        icarus.compile_model(str(tmp_path))
    with pytest.raises(MeasurementError):
        parameters.write_header({"LEAK1": 1.0}, str(tmp_path / "parameters.svh"), "a test")


def test_garbled_model_output_fails(tmp_path):
    path = tmp_path / "run.words"
    path.write_text("2048\n4096\n")
    with pytest.raises(MeasurementError):
        icarus.read_values(str(path), range(4096), "word")
    path.write_text("1\n0\nx\n")
    with pytest.raises(MeasurementError):
        icarus.read_values(str(path), (0, 1), "bit")
