import argparse
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import bitstream  # noqa: E402

CLOCK = 640e3


# BITSTREAM SPECTRUM

def spectrum_plot(source, output, vdd, cycles, title):
    times, clk, bs = bitstream.read_wrdata(source)
    bits = numpy.array(bitstream.sample_bits(times, clk, bs, vdd, cycles)) * 2.0 - 1.0
    # A 4-term Blackman-Harris window keeps the shaped noise above 30 kHz from leaking into the band,
    # at the cost of spreading the tone over its neighbouring bins
    index = numpy.arange(len(bits)) * 2 * numpy.pi / len(bits)
    window = 0.35875 - 0.48829 * numpy.cos(index) + 0.14128 * numpy.cos(2 * index) - 0.01168 * numpy.cos(3 * index)
    spectrum = numpy.abs(numpy.fft.rfft(bits * window)) / (window.sum() / 2)
    frequency = numpy.fft.rfftfreq(len(bits), 1 / CLOCK)
    level = 20 * numpy.log10(numpy.maximum(spectrum, 1e-9))

    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    axes.semilogx(frequency[1:] / 1e3, level[1:], linewidth=0.8)
    axes.axvline(5, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("amplitude (dB of the reference)")
    axes.set_title(title, fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Plots for the datasheet from bench outputs")
    parser.add_argument("--bitstream", required=True, help="wrdata file of CLK and BS from a channel bench")
    parser.add_argument("--cycles", type=int, required=True, help="rising CLK edges to take from the end of the record")
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--title", required=True)
    parser.add_argument("--output", required=True)
    options = parser.parse_args(arguments)
    try:
        spectrum_plot(options.bitstream, options.output, options.vdd, options.cycles, options.title)
    except bitstream.MeasurementError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
