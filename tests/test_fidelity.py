import math
import os
import sys

import numpy
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "model"))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

import model  # noqa: E402
import model_fidelity as fidelity  # noqa: E402
from bitstream import MeasurementError  # noqa: E402

CLOCK = 640e3


def sine(amplitude, frequency, count=1024, phase=0.3):
    return amplitude * numpy.sin(2 * math.pi * frequency * numpy.arange(count) / CLOCK + phase)


# SINC3

def test_sinc3_is_one_at_dc_and_nulls_at_the_word_rate():
    power = fidelity.sinc3_power([0.0, 20e3, 40e3])
    assert power[0] == pytest.approx(1.0)
    assert power[1] == pytest.approx(0.0, abs=1e-20) and power[2] == pytest.approx(0.0, abs=1e-20)
    # 2.74 dB of droop at 5 kHz, as the decimator bench reads it
    assert 10 * math.log10(fidelity.sinc3_power([5e3])[0]) == pytest.approx(-2.74, abs=0.01)


# IN-BAND RMS

def test_inband_rms_of_a_tone_in_band():
    # 1,250 Hz is bin 2 of 1,024 samples; its rms after the sinc3 is A / sqrt(2) times the filter's gain,
    # within the filter's slope over the window's neighbouring bins
    amplitude = 1e-3
    expected = amplitude / math.sqrt(2) * math.sqrt(fidelity.sinc3_power([1250.0])[0])
    assert fidelity.inband_rms(sine(amplitude, 1250.0)) == pytest.approx(expected, rel=3e-3)
    assert fidelity.inband_rms(sine(2 * amplitude, 1250.0)) == pytest.approx(2 * expected, rel=3e-3)


def test_inband_rms_leaves_out_tones_beyond_the_band_and_dc():
    assert fidelity.inband_rms(sine(1e-3, 60e3)) < 1e-3 * 1e-4
    assert fidelity.inband_rms(sine(1e-3, 1250.0) + 0.5) == pytest.approx(fidelity.inband_rms(sine(1e-3, 1250.0)), rel=1e-9)


def test_inband_rms_of_white_and_shaped_noise_matches_its_expectation():
    generator = numpy.random.default_rng(11)
    count = 65536
    white = generator.normal(0, 100e-6, count)
    assert fidelity.inband_rms(white) == pytest.approx(fidelity.inband_noise_rms(100e-6, 0.0, count), rel=0.05)
    # an eighth of the rms falls in 5 kHz of 320 kHz, less the sinc3's droop over the band
    assert 0.85 * 100e-6 / 8 < fidelity.inband_noise_rms(100e-6, 0.0, count) < 0.95 * 100e-6 / 8
    shaped = numpy.diff(generator.normal(0, 100e-6, count + 1))
    assert fidelity.inband_rms(shaped) == pytest.approx(fidelity.inband_noise_rms(0.0, 100e-6, count), rel=0.1)
    assert fidelity.inband_noise_rms(0.0, 100e-6, count) < 100e-6 / 8 / 20


def test_inband_rms_of_a_short_or_garbled_sequence_fails():
    with pytest.raises(MeasurementError):
        fidelity.inband_rms([1.0] * 10)
    with pytest.raises(MeasurementError):
        fidelity.inband_rms(list(sine(1e-3, 1250.0)[:-1]) + [float("nan")])
    with pytest.raises(MeasurementError):
        fidelity.inband_noise_rms(-1.0, 0.0, 1024)


# REFERRING TO THE INPUT

def test_residuals_referred_to_the_input():
    first, second = fidelity.input_referred([0.25e-3, -0.5e-3], [1e-3, 3e-3, 2e-3], 0.25, 0.5)
    assert list(first) == pytest.approx([1e-3, -2e-3])
    # integrator 2's residual through its first difference and both gains
    assert list(second) == pytest.approx([16e-3, -8e-3])


def test_residuals_of_the_wrong_length_or_gain_fail():
    with pytest.raises(MeasurementError):
        fidelity.input_referred([1e-3, 1e-3], [1e-3, 1e-3], 0.25, 1.0)
    with pytest.raises(MeasurementError):
        fidelity.input_referred([1e-3], [1e-3, 1e-3], 0.0, 1.0)


# MISFITS

def test_misfits_counted_in_either_order():
    assert fidelity.misfits([1, 0, 1, 1], [1, 1, 0, 1]) == 2
    assert fidelity.misfits([1, 1, 0, 1], [1, 0, 1, 1]) == 2
    assert fidelity.misfits([0, 0], [0, 0]) == 0


def test_misfits_of_unequal_or_garbled_decisions_fail():
    with pytest.raises(MeasurementError):
        fidelity.misfits([1, 0], [1])
    with pytest.raises(MeasurementError):
        fidelity.misfits([1, 2], [1, 0])
    with pytest.raises(MeasurementError):
        fidelity.misfits([], [])


def test_held_out_input_is_a_full_scale_tone_from_its_peak():
    values = fidelity.held_out_input()
    assert len(values) == fidelity.RECORD_CYCLES + 1
    assert values[0] == pytest.approx(0.4) and max(values) == pytest.approx(0.4)
    assert values[256] == pytest.approx(-0.4)      # half a period of 1,250 Hz is 256 cycles


# LFP SIGNAL-TO-NOISE RATIO

def test_snr_adds_the_ota_noise_as_power():
    # a tone of 0.2832 V (0.5664 of the 0.5 V reference) and words' noise 80 dB below it
    figures = {"fundamental_ref": 0.5664, "noise_to_tone": 1e-8}
    assert model.snr_db(figures, 0.0) == pytest.approx(80.0, abs=1e-9)
    tone_rms = 0.2832 / math.sqrt(2)
    # the same noise again from outside halves the ratio: 3 dB
    assert model.snr_db(figures, tone_rms * 1e-4) == pytest.approx(80.0 - 10 * math.log10(2), abs=1e-6)


def test_snr_of_no_tone_or_a_bad_noise_fails():
    with pytest.raises(MeasurementError):
        model.snr_db({"fundamental_ref": 0.0, "noise_to_tone": 1e-8}, 0.0)
    with pytest.raises(MeasurementError):
        model.snr_db({"fundamental_ref": 0.5, "noise_to_tone": 1e-8}, float("nan"))
