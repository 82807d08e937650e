import argparse
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib import ticker
import numpy

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import bitstream  # noqa: E402

CLOCK = 640e3
MIDBAND_HZ = 1e3


# BITSTREAM SPECTRUM

def bit_spectrum(bits):
    """Level in dB of the reference of a 0/1 record."""
    signal = numpy.array(bits) * 2.0 - 1.0
    # A 4-term Blackman-Harris window keeps the shaped noise above 30 kHz from leaking into the band,
    # at the cost of spreading the tone over its neighbouring bins
    index = numpy.arange(len(signal)) * 2 * numpy.pi / len(signal)
    window = 0.35875 - 0.48829 * numpy.cos(index) + 0.14128 * numpy.cos(2 * index) - 0.01168 * numpy.cos(3 * index)
    spectrum = numpy.abs(numpy.fft.rfft(signal * window)) / (window.sum() / 2)
    frequency = numpy.fft.rfftfreq(len(signal), 1 / CLOCK)
    return frequency, 20 * numpy.log10(numpy.maximum(spectrum, 1e-9))


def spectrum_axes(title):
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    axes.axvline(5, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("amplitude (dB of the reference)")
    axes.set_title(title, fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    return figure, axes


def spectrum_plot(source, output, vdd, cycles, title):
    times, clk, bs = bitstream.read_wrdata(source)
    frequency, level = bit_spectrum(bitstream.sample_bits(times, clk, bs, vdd, cycles))
    figure, axes = spectrum_axes(title)
    axes.semilogx(frequency[1:] / 1e3, level[1:], linewidth=0.8)
    figure.tight_layout()
    figure.savefig(output)


def read_bits(path):
    """One 0 or 1 a line, as the model's testbench writes them."""
    if not os.path.isfile(path):
        raise bitstream.MeasurementError(f"no bit file {path}")
    bits = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            text = line.strip()
            if text not in ("0", "1"):
                raise bitstream.MeasurementError(f"{path}:{number}: '{text}' is not a bit")
            bits.append(int(text))
    return bits


def comparison_plot(source, model_bits, output, vdd, cycles, title):
    """Spectra of the transistor record and the model's bits on the same record, overlaid."""
    times, clk, bs = bitstream.read_wrdata(source)
    transistor_bits = bitstream.sample_bits(times, clk, bs, vdd, cycles)
    model = read_bits(model_bits)
    if len(model) < cycles:
        raise bitstream.MeasurementError(f"{model_bits}: {len(model)} bits, {cycles} needed")
    figure, axes = spectrum_axes(title)
    for bits, label in ((transistor_bits, "transistors"), (model[-cycles:], "model")):
        frequency, level = bit_spectrum(bits)
        axes.semilogx(frequency[1:] / 1e3, level[1:], linewidth=0.7, label=label)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(output)


def read_curve(path):
    """Return (frequency, value) from `wrdata FILE VECTOR` of one real vector."""
    if not os.path.isfile(path):
        raise bitstream.MeasurementError(f"no curve file {path}")
    frequency, value = [], []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2:
                raise bitstream.MeasurementError(f"{path}:{number}: expected 2 columns, found {len(fields)}")
            try:
                hertz, level = float(fields[0]), float(fields[1])
            except ValueError:
                raise bitstream.MeasurementError(f"{path}:{number}: not a number in '{line.strip()}'")
            if not (numpy.isfinite(hertz) and numpy.isfinite(level)):
                raise bitstream.MeasurementError(f"{path}:{number}: value is not finite")
            if hertz <= 0 or (frequency and hertz <= frequency[-1]):
                raise bitstream.MeasurementError(f"{path}:{number}: frequency {hertz} is not above the last one")
            frequency.append(hertz)
            value.append(level)
    if len(frequency) < 2:
        raise bitstream.MeasurementError(f"{path}: fewer than two points")
    return numpy.array(frequency), numpy.array(value)


def join_curves(paths):
    """One curve from sweeps in rising frequency, each point that an earlier sweep holds dropped."""
    frequency, value = read_curve(paths[0])
    for path in paths[1:]:
        more_frequency, more_value = read_curve(path)
        above = more_frequency > frequency[-1] * (1 + 1e-9)
        frequency = numpy.concatenate((frequency, more_frequency[above]))
        value = numpy.concatenate((value, more_value[above]))
    return frequency, value


# FRONT-END GAIN

def crossing(frequency, drop, indices):
    """First frequency, walking the indices, at which the drop passes -3 dB, or None."""
    for before, after in zip(indices[:-1], indices[1:]):
        if drop[after] < -3:
            x = (-3 - drop[before]) / (drop[after] - drop[before])
            return frequency[before] * (frequency[after] / frequency[before]) ** x
    return None


def corners(frequency, gain):
    """(high-pass, low-pass) corners in Hz, either None where the curve does not reach it."""
    if not frequency[0] <= MIDBAND_HZ <= frequency[-1]:
        raise bitstream.MeasurementError(f"the gain curve does not cover {MIDBAND_HZ:g} Hz")
    # Both corners are taken 3 dB below the gain at 1 kHz, the reference of frontend_highpass's corner,
    # rather than below the peak of the mid band
    drop = gain - numpy.interp(numpy.log(MIDBAND_HZ), numpy.log(frequency), gain)
    middle = int(numpy.searchsorted(frequency, MIDBAND_HZ))
    below = list(range(middle, -1, -1))
    above = list(range(max(middle - 1, 0), len(frequency)))
    return crossing(frequency, drop, below), crossing(frequency, drop, above)


def gain_plot(sources, output, title):
    frequency, gain = join_curves(sources)
    high_pass, low_pass = corners(frequency, gain)

    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    axes.semilogx(frequency, gain, linewidth=0.8)
    if high_pass is not None:
        axes.axvline(high_pass, color="grey", linestyle="--", linewidth=0.8, label=f"high-pass {high_pass:.3g} Hz")
    if low_pass is not None:
        axes.axvline(low_pass, color="grey", linestyle=":", linewidth=0.8, label=f"low-pass {low_pass / 1e3:.3g} kHz")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("differential gain (dB)")
    axes.set_title(title, fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    if high_pass is not None or low_pass is not None:
        axes.legend(fontsize=8, loc="lower center")
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)
    return high_pass, low_pass


# INPUT-REFERRED NOISE

def density_at(frequency, density, target):
    """Density at one frequency, interpolated on log scales as noise_figures.inc does."""
    if not frequency[0] <= target <= frequency[-1]:
        raise bitstream.MeasurementError(f"the noise curve does not cover {target:g} Hz")
    return float(numpy.exp(numpy.interp(numpy.log(target), numpy.log(frequency), numpy.log(density))))


def minor_label(value, _):
    leading = round(value / 10 ** numpy.floor(numpy.log10(value)))
    return f"{value:g}" if leading in (2, 3, 5) else ""


def noise_plot(source, output, title):
    frequency, density = read_curve(source)
    density = density * 1e9
    if numpy.any(density <= 0):
        raise bitstream.MeasurementError(f"{source}: a noise density that is not positive")
    marks = [target for target in (10, 100, 1e3) if frequency[0] <= target <= frequency[-1]]
    values = [density_at(frequency, density, target) for target in marks]

    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    axes.loglog(frequency, density, linewidth=0.8)
    axes.plot(marks, values, "o", markersize=3, color="black")
    for target, value in zip(marks, values):
        axes.annotate(f"{value:.0f}", (target, value), textcoords="offset points", xytext=(4, 4), fontsize=8)
    axes.set_xlabel("frequency (Hz)")
    axes.yaxis.set_major_formatter(ticker.FuncFormatter(lambda value, _: f"{value:g}"))
    axes.yaxis.set_minor_formatter(ticker.FuncFormatter(minor_label))
    axes.margins(y=0.12)
    axes.set_ylabel("input noise (nV/rtHz)")
    axes.set_title(title, fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)
    return dict(zip(marks, values))


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Plots for the datasheet from bench outputs")
    parser.add_argument("--bitstream", help="wrdata file of CLK and BS from a channel bench")
    parser.add_argument("--cycles", type=int, help="rising CLK edges to take from the end of the record")
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--title", help="title of the spectrum plot")
    parser.add_argument("--output", help="spectrum plot")
    parser.add_argument("--gain", nargs="+", help="wrdata files of the front-end gain in dB, in rising frequency")
    parser.add_argument("--gain-output", help="front-end gain plot")
    parser.add_argument("--noise", help="wrdata file of inoise_spectrum from frontend_noise")
    parser.add_argument("--noise-output", help="input-referred noise plot")
    parser.add_argument("--corner", default="tt", help="corner of the front-end runs, for the titles")
    parser.add_argument("--model-bits", help="bits of the model on the record of --bitstream, to overlay")
    options = parser.parse_args(arguments)

    spectrum = [options.bitstream, options.cycles, options.title, options.output]
    if any(item is not None for item in spectrum) and None in spectrum:
        parser.error("the spectrum plot needs --bitstream, --cycles, --title and --output")
    if options.model_bits is not None and options.bitstream is None:
        parser.error("--model-bits needs the spectrum plot's options")
    if (options.gain is None) != (options.gain_output is None):
        parser.error("the gain plot needs --gain and --gain-output")
    if (options.noise is None) != (options.noise_output is None):
        parser.error("the noise plot needs --noise and --noise-output")
    if options.bitstream is None and options.gain is None and options.noise is None:
        parser.error("nothing to plot")

    try:
        if options.bitstream is not None and options.model_bits is not None:
            comparison_plot(options.bitstream, options.model_bits, options.output, options.vdd, options.cycles, options.title)
        elif options.bitstream is not None:
            spectrum_plot(options.bitstream, options.output, options.vdd, options.cycles, options.title)
        if options.gain is not None:
            title = f"front-end differential gain after trim, extracted front end, {options.corner}"
            gain_plot(options.gain, options.gain_output, title)
        if options.noise is not None:
            title = f"input-referred noise density, a .noise estimate, extracted front end, {options.corner}"
            noise_plot(options.noise, options.noise_output, title)
    except bitstream.MeasurementError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
