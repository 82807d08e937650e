import math
import os
import subprocess
import sys

import numpy
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

import spectrum  # noqa: E402
from test_bitstream import bs_transitions, write_decisions, write_timed_waveform  # noqa: E402

RATE = 640e3
COUNT = 4096
TONE = 1093.75      # 7 periods in 4,096 cycles
PERIOD = 1 / RATE


def sine(amplitude, frequency=TONE, count=COUNT, phase=0.3):
    index = numpy.arange(count)
    return amplitude * numpy.sin(2 * math.pi * frequency * index / RATE + phase)


# KNOWN SPECTRA

def test_clean_tone_amplitude_and_harmonics():
    signal = sine(0.5) + sine(0.5e-3, 3 * TONE) + sine(0.05e-3, 2 * TONE)
    noise = numpy.random.default_rng(1).normal(0, 1e-5, COUNT)
    figures = spectrum._figures(signal + noise, TONE, RATE, 5e3)
    assert figures["fundamental_ref"] == pytest.approx(0.5, rel=1e-3)
    assert figures["hd3_db"] == pytest.approx(-60.0, abs=0.2)
    assert figures["hd2_db"] == pytest.approx(-80.0, abs=0.5)


def test_known_noise_floor_of_tones():
    # seven in-band tones of 1 mV, three bins apart so that their Hann skirts do not meet
    noise = sum(sine(1e-3, bin_index * RATE / COUNT, phase=bin_index) for bin_index in (3, 11, 15, 18, 22, 25, 29))
    figures = spectrum._figures(sine(0.5) + noise, TONE, RATE, 5e3)
    assert figures["sndr_db"] == pytest.approx(10 * math.log10(0.25 / 7e-6), abs=0.01)


def test_known_white_noise_floor():
    # 28 of the 4,096 bins count as noise: 2 to 32, less the tone's three
    sigma = 1e-3
    amplitude = 0.5
    noise_power = 0.0
    for seed in range(16):
        signal = sine(amplitude) + numpy.random.default_rng(seed).normal(0, sigma, COUNT)
        figures = spectrum._figures(signal, TONE, RATE, 5e3)
        noise_power += (amplitude ** 2 / 2) / 10 ** (figures["sndr_db"] / 10) / 16
    assert 10 * math.log10(noise_power / (sigma ** 2 * 28 / (COUNT / 2))) == pytest.approx(0.0, abs=0.5)


def test_factor_of_two_in_amplitude_moves_sndr_six_db():
    noise = numpy.random.default_rng(3).normal(0, 1e-3, COUNT)
    full = spectrum._figures(sine(0.5) + noise, TONE, RATE, 5e3)
    half = spectrum._figures(sine(0.25) + noise, TONE, RATE, 5e3)
    assert full["sndr_db"] - half["sndr_db"] == pytest.approx(6.02, abs=0.1)
    assert full["fundamental_ref"] / half["fundamental_ref"] == pytest.approx(2.0, rel=1e-3)


def test_out_of_band_noise_is_left_out():
    rng = numpy.random.default_rng(5)
    spectrum_bins = numpy.zeros(COUNT // 2 + 1, dtype=complex)
    spectrum_bins[200:1800] = rng.normal(0, 1, 1600) + 1j * rng.normal(0, 1, 1600)
    out_of_band = numpy.fft.irfft(spectrum_bins, COUNT)
    out_of_band *= 0.3 / numpy.std(out_of_band)
    figures = spectrum._figures(sine(0.5) + out_of_band, TONE, RATE, 5e3)
    assert figures["sndr_db"] > 80


# IDEAL LOOP

def test_ideal_loop_reaches_its_sndr():
    bits = spectrum.ideal_loop(list(sine(0.2832 / 0.5, count=COUNT + 10)))
    figures = spectrum.spectrum_figures(bits[-COUNT:], TONE, RATE)
    assert 66 < figures["sndr_db"] < 74
    assert figures["fundamental_ref"] == pytest.approx(0.5664, rel=0.01)


def test_ideal_loop_follows_sign_of_input():
    positive = spectrum.ideal_loop([0.4] * 1024)
    negative = spectrum.ideal_loop([-0.4] * 1024)
    assert sum(positive[24:]) / 1000 == pytest.approx(0.7, abs=0.005)
    assert sum(negative[24:]) / 1000 == pytest.approx(0.3, abs=0.005)


def test_ideal_loop_with_swapped_feedback_fails():
    original = spectrum.DAC_GAIN_2
    spectrum.DAC_GAIN_2 = -original
    try:
        bits = spectrum.ideal_loop(list(sine(0.2832 / 0.5, count=COUNT + 10)))
    finally:
        spectrum.DAC_GAIN_2 = original
    figures = spectrum.spectrum_figures(bits[-COUNT:], TONE, RATE)
    assert figures["sndr_db"] < 40


def test_halved_input_gain_costs_sndr():
    original = spectrum.INPUT_GAIN_1
    spectrum.INPUT_GAIN_1 = original / 2
    try:
        bits = spectrum.ideal_loop(list(sine(0.2832 / 0.5, count=COUNT + 10)))
    finally:
        spectrum.INPUT_GAIN_1 = original
    figures = spectrum.spectrum_figures(bits[-COUNT:], TONE, RATE)
    assert figures["fundamental_ref"] == pytest.approx(0.2832, rel=0.02)


# BAD RECORDS

def test_incoherent_tone_fails():
    with pytest.raises(spectrum.MeasurementError):
        spectrum._figures(sine(0.5), 1000.0, RATE, 5e3)


def test_record_of_other_values_fails():
    with pytest.raises(spectrum.MeasurementError):
        spectrum.spectrum_figures([0, 1, 2, 1] * 1024, TONE, RATE)


def test_short_record_fails():
    with pytest.raises(spectrum.MeasurementError):
        spectrum.spectrum_figures([0, 1] * 16, TONE, RATE)


def test_silent_record_fails():
    with pytest.raises(spectrum.MeasurementError):
        spectrum._figures(numpy.zeros(COUNT), TONE, RATE, 5e3)


def test_ideal_loop_rejects_nan():
    with pytest.raises(spectrum.MeasurementError):
        spectrum.ideal_loop([0.1, float("nan"), 0.1])


# COMMAND LINE

def run_command(arguments, folder, vdd="1.8"):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=vdd)
    script = os.path.join(HERE, "..", "benches", "spectrum.py")
    return subprocess.run([sys.executable, script] + arguments, env=environment,
                          capture_output=True, text=True)


ARGUMENTS = ["--freq", str(TONE), "--amplitude", "0.2832", "--reset", "0", "--cycles", str(COUNT)]


def write_ideal_record(folder, cycles):
    """BS of the ideal loop itself, with the tone sampled on the rising CLK edges of the file."""
    edges = [cycle * PERIOD + PERIOD / 2 + 0.5e-9 for cycle in range(cycles)]
    bits = spectrum.ideal_loop(spectrum.tone_samples(edges, 0.2832, TONE))
    write_timed_waveform(folder / "bitstream.txt", cycles, bits[0], bs_transitions(bits, 20e-9), step=PERIOD / 4)
    return bits


def test_command_matches_ideal_loop(tmp_path):
    write_ideal_record(tmp_path, COUNT + 2)
    write_decisions(tmp_path / "decision.txt", COUNT + 2, [3e-9] * (COUNT + 2), step=PERIOD / 4)
    result = run_command(ARGUMENTS + ["--decision", "decision.txt"], tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.strip().splitlines())
    assert float(figures["sndr_loss_db"]) == pytest.approx(0.0, abs=0.01)
    assert 66 < float(figures["sndr_db"]) < 74
    assert float(figures["late_edges"]) == 0
    assert float(figures["decision_ns"]) == pytest.approx(3.0, abs=0.05)


def test_command_fails_without_record(tmp_path):
    result = run_command(ARGUMENTS, tmp_path)
    assert result.returncode != 0
    assert "sndr_db" not in result.stdout


def test_command_fails_on_short_record(tmp_path):
    write_ideal_record(tmp_path, 1024)
    result = run_command(ARGUMENTS, tmp_path)
    assert result.returncode != 0
    assert "sndr_db" not in result.stdout


def test_command_fails_on_garbled_record(tmp_path):
    write_ideal_record(tmp_path, COUNT + 2)
    with open(tmp_path / "bitstream.txt", "a") as handle:
        handle.write(" 1.0e-2 1.8 1.0e-2 x\n")
    result = run_command(ARGUMENTS, tmp_path)
    assert result.returncode != 0
    assert "sndr_db" not in result.stdout


# DECIMATED WORDS

WORD_RATE = 20e3
WORD_COUNT = 4096
WORD_TONE = 205 * WORD_RATE / WORD_COUNT     # 1,000.98 Hz, coherent


def word_record(amplitude, sigma, seed=5, frequency=WORD_TONE, count=WORD_COUNT):
    index = numpy.arange(count)
    noise = numpy.random.default_rng(seed).normal(0, sigma, count)
    values = 2048 + 2048 * amplitude * numpy.sin(2 * math.pi * frequency * index / WORD_RATE + 0.4) + noise
    return [int(value) for value in numpy.clip(numpy.round(values), 0, 4095)]


def test_words_of_known_tone_and_floor():
    # white noise of 4 codes rms, plus rounding, and half of the words' band counts
    amplitude, sigma = 0.566, 4.0
    figures = spectrum.word_figures(word_record(amplitude, sigma), WORD_TONE, WORD_RATE)
    expected = 10 * math.log10((2048 * amplitude) ** 2 / 2 / ((sigma ** 2 + 1 / 12) * 0.5))
    assert figures["sndr_db"] == pytest.approx(expected, abs=0.5)
    assert figures["fundamental_ref"] == pytest.approx(amplitude, rel=2e-3)


def test_words_factor_of_two_in_noise_moves_sndr_six_db():
    quiet = spectrum.word_figures(word_record(0.566, 4.0), WORD_TONE, WORD_RATE)
    loud = spectrum.word_figures(word_record(0.566, 8.0), WORD_TONE, WORD_RATE)
    assert quiet["sndr_db"] - loud["sndr_db"] == pytest.approx(6.0, abs=0.6)


def test_words_of_inverted_tone_give_the_same_figures():
    record = word_record(0.3, 4.0)
    inverted = [4096 - word if word > 0 else 4095 for word in record]
    upright = spectrum.word_figures(record, WORD_TONE, WORD_RATE)
    flipped = spectrum.word_figures(inverted, WORD_TONE, WORD_RATE)
    assert flipped["sndr_db"] == pytest.approx(upright["sndr_db"], abs=0.05)


def test_words_read_from_mid_scale():
    # a record read about code 0 instead of 2048 would put a full-scale step into DC and bin 1 only,
    # so check the amplitude scale against a swapped offset: 1024 codes are half a reference
    record = [2048 + int(round(1024 * math.sin(2 * math.pi * WORD_TONE * index / WORD_RATE))) for index in range(WORD_COUNT)]
    assert spectrum.word_figures(record, WORD_TONE, WORD_RATE)["fundamental_ref"] == pytest.approx(0.5, rel=1e-3)


def test_words_noise_above_band_is_left_out():
    index = numpy.arange(WORD_COUNT)
    base = word_record(0.5, 2.0)
    spur = numpy.round(40 * numpy.sin(2 * math.pi * 1500 * index / WORD_COUNT)).astype(int)   # 7.3 kHz
    figures = spectrum.word_figures(base, WORD_TONE, WORD_RATE)
    spurred = spectrum.word_figures([int(value) for value in numpy.asarray(base) + spur], WORD_TONE, WORD_RATE)
    assert spurred["sndr_db"] == pytest.approx(figures["sndr_db"], abs=0.1)
    inside = numpy.round(40 * numpy.sin(2 * math.pi * 700 * index / WORD_COUNT)).astype(int)     # 3.4 kHz
    spoiled = spectrum.word_figures([int(value) for value in numpy.asarray(base) + inside], WORD_TONE, WORD_RATE)
    assert spoiled["sndr_db"] < figures["sndr_db"] - 10


def test_words_outside_twelve_bits_fail():
    record = word_record(0.3, 4.0)
    for bad in (4096, -1):
        with pytest.raises(spectrum.MeasurementError):
            spectrum.word_figures(record[:-1] + [bad], WORD_TONE, WORD_RATE)


def test_words_garbled_or_short_fail():
    record = word_record(0.3, 4.0)
    with pytest.raises(spectrum.MeasurementError):
        spectrum.word_figures(record[:-1] + [2048.5], WORD_TONE, WORD_RATE)
    with pytest.raises(spectrum.MeasurementError):
        spectrum.word_figures(record[:-1] + [None], WORD_TONE, WORD_RATE)
    with pytest.raises(spectrum.MeasurementError):
        spectrum.word_figures(record[:40], WORD_TONE, WORD_RATE)
    with pytest.raises(spectrum.MeasurementError):
        spectrum.word_figures(record, WORD_TONE * 1.0003, WORD_RATE)
