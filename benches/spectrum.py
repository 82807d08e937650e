import argparse
import math
import os
import sys

import numpy

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import bitstream  # noqa: E402
from bitstream import MeasurementError  # noqa: E402

REFERENCE_V = 0.5    # modulator reference, differential
BAND_HZ = 5e3
HARMONICS = 5        # harmonics left out of the noise for a signal-to-noise ratio
MID_SCALE = 2048
WORD_MAX = 4095

# IDEAL LOOP
INPUT_GAIN_1 = 0.25
DAC_GAIN_1 = 0.25
INPUT_GAIN_2 = 1.0
DAC_GAIN_2 = 0.5


def ideal_loop(samples):
    """Bits of a second-order loop with delaying integrators, from rest, input in units of the reference."""
    first, second, bits = 0.0, 0.0, []
    for value in samples:
        if not math.isfinite(value):
            raise MeasurementError("ideal loop input is not finite")
        bit = 1 if second >= 0 else 0
        feedback = 2 * bit - 1
        bits.append(bit)
        second += INPUT_GAIN_2 * first - DAC_GAIN_2 * feedback
        first += INPUT_GAIN_1 * value - DAC_GAIN_1 * feedback
    return bits


# SPECTRUM

def tone_bin(count, frequency, sample_rate):
    periods = count * frequency / sample_rate
    if abs(periods - round(periods)) > 1e-6:
        raise MeasurementError(f"{periods:.4f} tone periods in the record; a whole number is needed")
    return int(round(periods))


def spectrum_figures(bits, frequency, sample_rate, band=BAND_HZ):
    """SNDR, harmonics in dBc and tone amplitude of a 0/1 record, Hann window.

    The tone and each harmonic take three bins. Bins 0 and 1 hold DC and its window skirt, and
    are left out of the noise.
    """
    count = len(bits)
    if count < 64:
        raise MeasurementError(f"{count} bits are too few for a spectrum")
    if any(bit not in (0, 1) for bit in bits):
        raise MeasurementError("the record holds values other than 0 and 1")
    signal = 2 * numpy.asarray(bits, dtype=float) - 1
    return _figures(signal, frequency, sample_rate, band)


def word_figures(words, frequency, word_rate, band=BAND_HZ, bits=12):
    """SNDR, harmonics in dBc and tone amplitude of offset-binary words, in units of the reference.

    For 12-bit words code 2048 is mid-scale and 2048 codes are one reference, so a density of one
    stands at 4096; 16-bit words scale the same way from 32768.
    """
    if bits not in (12, 16):
        raise MeasurementError(f"words of {bits} bits")
    mid_scale, word_max = 1 << (bits - 1), (1 << bits) - 1
    count = len(words)
    if count < 64:
        raise MeasurementError(f"{count} words are too few for a spectrum")
    if any(isinstance(word, bool) or not isinstance(word, (int, numpy.integer)) or not 0 <= word <= word_max
           for word in words):
        raise MeasurementError(f"the record holds values that are not {bits}-bit words")
    signal = (numpy.asarray(words, dtype=float) - mid_scale) / mid_scale
    return _figures(signal, frequency, word_rate, band)


def _figures(signal, frequency, sample_rate, band):
    count = len(signal)
    tone = tone_bin(count, frequency, sample_rate)
    top = int(math.floor(band * count / sample_rate))
    if tone < 3 or tone + 1 > top:
        raise MeasurementError(f"tone bin {tone} is not inside the band (bins 2 to {top})")
    window = numpy.hanning(count + 1)[:count]    # periodic Hann
    power = numpy.abs(numpy.fft.rfft(signal * window)) ** 2
    tone_bins = range(tone - 1, tone + 2)
    tone_power = float(sum(power[index] for index in tone_bins))
    noise_power = float(sum(power[index] for index in range(2, top + 1) if index not in tone_bins))
    if tone_power <= 0:
        raise MeasurementError("no tone in the record")
    if noise_power <= 0:
        raise MeasurementError("no noise in the band, the record cannot be real")
    harmonics = {}
    harmonic_bins = set()
    for order in range(2, HARMONICS + 1):
        centre = order * tone
        if centre + 1 > top:
            harmonics[order] = None
            continue
        harmonic_bins.update(range(centre - 1, centre + 2))
        harmonic_power = float(sum(power[index] for index in range(centre - 1, centre + 2)))
        harmonics[order] = 10 * math.log10(max(harmonic_power, 1e-30) / tone_power)
    # Noise alone, without the harmonics, for a signal-to-noise ratio
    quiet_power = float(sum(power[index] for index in range(2, top + 1)
                            if index not in tone_bins and index not in harmonic_bins))
    # Hann coherent gain is one half, so a full-scale sine of amplitude A gives a peak of A N / 4
    amplitude = 4 * abs(numpy.fft.rfft(signal * window)[tone]) / count
    return {
        "sndr_db": 10 * math.log10(tone_power / noise_power),
        "hd2_db": harmonics[2],
        "hd3_db": harmonics[3],
        "fundamental_ref": amplitude,
        "noise_to_tone": quiet_power / tone_power,
    }


# RECORD

def tone_samples(edges, amplitude, frequency, phase=0.0):
    """Input in units of the reference at each sampling edge, for a sine of that phase at time zero."""
    return [amplitude / REFERENCE_V * math.sin(2 * math.pi * frequency * edge + phase) for edge in edges]


def sampling_edges(times, clk, vdd, after):
    edges = [edge for edge in bitstream.rising_edges(times, clk, vdd / 2) if edge > after]
    if not edges:
        raise MeasurementError(f"no rising CLK edge after {after:.4e} s")
    return edges


# COMMAND LINE

def main(arguments=None):
    parser = argparse.ArgumentParser(description="SNDR of a bitstream against an ideal loop on the same record")
    parser.add_argument("--file", default="bitstream.txt")
    parser.add_argument("--cycles", type=int, default=4096)
    parser.add_argument("--freq", type=float, required=True, help="tone frequency, Hz")
    parser.add_argument("--amplitude", type=float, required=True, help="differential amplitude at the modulator input, V")
    parser.add_argument("--phase-deg", type=float, default=0.0, help="tone phase at time zero, degrees")
    parser.add_argument("--reset", type=float, required=True, help="time of the reset release, s")
    parser.add_argument("--decision", help="wrdata file of STROBE, SETB and RESETB, for decision_ns")
    parser.add_argument("--clock", type=float, default=640e3)
    options = parser.parse_args(arguments)
    try:
        folder = os.environ.get("SIGNOFF_DIR", ".")
        vdd = bitstream.environment_float("SIGNOFF_VDD")
        times, clk, bs = bitstream.read_wrdata(os.path.join(folder, options.file))
        bits = bitstream.sample_bits(times, clk, bs, vdd, options.cycles)
        measured = spectrum_figures(bits, options.freq, options.clock)

        edges = sampling_edges(times, clk, vdd, options.reset)
        if len(edges) < options.cycles:
            raise MeasurementError(f"only {len(edges)} rising CLK edges after the reset release")
        ideal_bits = ideal_loop(tone_samples(edges, options.amplitude, options.freq, math.radians(options.phase_deg)))
        ideal = spectrum_figures(ideal_bits[-options.cycles:], options.freq, options.clock)

        late = bitstream.late_edges(times, clk, bs, vdd, options.cycles)
        timing = None
        if options.decision is not None:
            start, end = bitstream.record_span(times, clk, vdd, options.cycles)
            strobe_times, (strobe, setb, resetb) = bitstream.read_signals(os.path.join(folder, options.decision), 3)
            timing = bitstream.decisions(strobe_times, strobe, setb, resetb, vdd, start, end)
        print(f"sndr_db = {measured['sndr_db']:.2f}")
        for order in (2, 3):
            value = measured[f"hd{order}_db"]
            if value is None:
                raise MeasurementError(f"harmonic {order} is outside the band")
            print(f"hd{order}_db = {value:.2f}")
        print(f"fundamental_ref = {measured['fundamental_ref']:.5f}")
        print(f"ideal_sndr_db = {ideal['sndr_db']:.2f}")
        print(f"sndr_loss_db = {ideal['sndr_db'] - measured['sndr_db']:.2f}")
        bitstream.print_timing(late, timing)
    except MeasurementError as error:
        print(f"spectrum: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
