import argparse
import math
import os
import sys

import numpy

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import bitstream  # noqa: E402
import icarus  # noqa: E402
import transistor  # noqa: E402
from bitstream import MeasurementError  # noqa: E402

# A 0 dBFS tone at 1,250 Hz, two periods in the 1,024 counted cycles, starting at its positive peak.
# The parameter run uses a -3 dBFS tone at 13.3 kHz and DC, so this run is one that the fit never saw.
TONE_V = 0.4
TONE_HZ = 1250.0
RECORD_CYCLES = 1030
COUNTED = 1024
CLOCK_HZ = 640e3
BAND_HZ = 5e3
RATIO = 32                      # the decimator's sinc3, by 32
MISFIT_SCALE = 256              # misfits are printed per 256 decisions


# IN-BAND RESIDUAL

def sinc3_power(frequencies, clock=CLOCK_HZ, ratio=RATIO):
    """Power response of the decimator's sinc3, one at DC."""
    x = numpy.pi * numpy.asarray(frequencies, dtype=float) / clock
    gain = numpy.ones_like(x)
    inside = x != 0
    gain[inside] = numpy.sin(ratio * x[inside]) / (ratio * numpy.sin(x[inside]))
    return gain ** 6


def band_bins(count, clock=CLOCK_HZ, band=BAND_HZ):
    """Bins 1 to the band's edge of a count-point spectrum, with their frequencies."""
    top = int(math.floor(band * count / clock + 1e-9))
    if top < 1:
        raise MeasurementError(f"{count} samples hold no bin inside {band} Hz")
    bins = numpy.arange(1, top + 1)
    return bins, bins * clock / count


def inband_rms(sequence, clock=CLOCK_HZ, band=BAND_HZ):
    """Rms of a sequence in the band after the decimator's sinc3, its mean removed, periodic Hann window."""
    values = numpy.asarray(sequence, dtype=float)
    if values.ndim != 1 or values.size < 64:
        raise MeasurementError(f"{values.size} samples are too few for an in-band figure")
    if not numpy.isfinite(values).all():
        raise MeasurementError("a sample is not a finite number")
    values = values - values.mean()
    window = 0.5 - 0.5 * numpy.cos(2 * numpy.pi * numpy.arange(values.size) / values.size)
    spectrum = numpy.fft.rfft(values * window)
    bins, frequencies = band_bins(values.size, clock, band)
    power = 2 * numpy.sum(numpy.abs(spectrum[bins]) ** 2 * sinc3_power(frequencies, clock)) / (values.size * numpy.sum(window ** 2))
    return math.sqrt(power)


def inband_noise_rms(sigma_white, sigma_shaped, count, clock=CLOCK_HZ, band=BAND_HZ):
    """Expected in-band rms, as inband_rms reads it, of white noise of sigma_white plus noise of
    sigma_shaped through a first difference (1 - 1/z)."""
    if sigma_white < 0 or sigma_shaped < 0 or not (math.isfinite(sigma_white) and math.isfinite(sigma_shaped)):
        raise MeasurementError(f"noise of {sigma_white} and {sigma_shaped} V rms")
    bins, frequencies = band_bins(count, clock, band)
    shaping = (2 * numpy.sin(numpy.pi * bins / count)) ** 2
    density = sigma_white ** 2 + sigma_shaped ** 2 * shaping
    return math.sqrt(2 * numpy.sum(density * sinc3_power(frequencies, clock)) / count)


def input_referred(residual1, residual2, gain1, gain2):
    """Both integrators' one-step residuals referred to the modulator's input.

    An error e1 in integrator 1's update is an input error of e1 / GAIN1. An error e2 in integrator 2's
    update enters the loop one integration later than integrator 1's output, so it equals an input
    error of (e2[k+1] - e2[k]) / (GAIN1 GAIN2). residual2 must hold one value more than residual1.
    """
    first = numpy.asarray(residual1, dtype=float)
    second = numpy.asarray(residual2, dtype=float)
    if second.size != first.size + 1:
        raise MeasurementError(f"{first.size} and {second.size} residuals: integrator 2 needs one more")
    if gain1 == 0 or gain2 == 0:
        raise MeasurementError("an integrator gain of zero")
    return first / gain1, numpy.diff(second) / (gain1 * gain2)


def misfits(recorded, decided):
    """Decisions of the model's comparator on the recorded integrator 2 that differ from the circuit's."""
    if len(recorded) != len(decided) or not recorded:
        raise MeasurementError(f"{len(recorded)} recorded and {len(decided)} model decisions")
    if any(bit not in (0, 1) for bit in list(recorded) + list(decided)):
        raise MeasurementError("a decision is neither 0 nor 1")
    return sum(1 for a, b in zip(recorded, decided) if a != b)


# RUN

def held_out_input(cycles=RECORD_CYCLES):
    return [TONE_V * math.cos(2 * math.pi * TONE_HZ * index / CLOCK_HZ) for index in range(cycles + 1)]


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Model's one-step updates against a transistor run that its fit did not use")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    options = parser.parse_args(arguments)
    try:
        if not options.folder:
            raise MeasurementError("no run folder: SIGNOFF_DIR is not set")
        values, _ = icarus.prepare(options.folder)
        states = transistor.run(options.folder, "held_out", held_out_input(), RECORD_CYCLES)
        rows = transistor.read_states(states, RECORD_CYCLES)
        updates = icarus.one_step(options.folder, rows)

        # The last COUNTED cycles, with one more for integrator 2's difference
        first = len(rows) - 2 - COUNTED
        residual1 = [rows[k + 1]["y1"] - updates[k][0] for k in range(first + 1, len(rows) - 1)]
        residual2 = [rows[k + 1]["y2"] - updates[k][1] for k in range(first, len(rows) - 1)]
        referred1, referred2 = input_referred(residual1, residual2, values["GAIN1"], values["GAIN2"])
        counted = range(first + 1, len(rows) - 1)
        wrong = misfits([rows[k]["bit"] for k in counted], [updates[k][2] for k in counted])

        error = inband_rms(referred1 + referred2)
        ktc = inband_noise_rms(values["NOISE1"] / abs(values["GAIN1"]),
                               values["NOISE2"] / abs(values["GAIN1"] * values["GAIN2"]), COUNTED)
        swing1 = max(abs(rows[k]["y1"]) for k in counted)
        swing2 = max(abs(rows[k]["y2"]) for k in counted)
        print(f"inband_error_uv = {error * 1e6:.2f}")
        print(f"inband_ktc_uv = {ktc * 1e6:.2f}")
        print(f"inband_ratio = {error / ktc:.4f}")
        print(f"inband1_uv = {inband_rms(referred1) * 1e6:.2f}")
        print(f"inband2_uv = {inband_rms(referred2) * 1e6:.2f}")
        print(f"broadband1_uv = {numpy.std(residual1) * 1e6:.2f}")
        print(f"broadband2_uv = {numpy.std(residual2) * 1e6:.2f}")
        print(f"misfits = {wrong}")
        print(f"misfits_per_256 = {wrong * MISFIT_SCALE / COUNTED:.3f}")
        print(f"held_swing1_v = {swing1:.4f}")
        print(f"held_swing2_v = {swing2:.4f}")
        print(f"outside_window = {int(swing1 > values['WINDOW1'] or swing2 > values['WINDOW2'])}")
    except MeasurementError as error:
        print(f"model_fidelity: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
