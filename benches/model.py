import argparse
import os
import sys

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import icarus  # noqa: E402
import spectrum  # noqa: E402
from bitstream import MeasurementError  # noqa: E402

AMPLITUDE_V = 0.2832            # -3 dBFS, differential at the modulator input
WORD_RATE_HZ = 20e3
RATIO = 32
SETTLE_WORDS = 8                # the decimator's first words hold the reset
# 32,768 words hold the SNDR's spread over the tone's phase to 0.4 dB or less (make sweep records it)
RECORD_WORDS = 32768
TONE_BIN = 1639                 # 1,000.37 Hz, coherent and odd
# The transistor record of make sndr: 4,096 cycles after the release, 7 periods
SHORT_CYCLES = 4096
SHORT_TONE_HZ = 1093.75
CLOCK_HZ = 640e3


def long_record(image, folder, words=RECORD_WORDS, tone_bin=TONE_BIN, amplitude=AMPLITUDE_V, phase=0.0, name="record"):
    frequency = tone_bin * WORD_RATE_HZ / words
    cycles = RATIO * (words + SETTLE_WORDS) + RATIO - 1
    bits, received, swing1, swing2 = icarus.simulate(image, folder, name, cycles, amplitude=amplitude,
                                                    frequency=frequency, phase=phase, noise=True)
    if len(received) < words + SETTLE_WORDS:
        raise MeasurementError(f"{len(received)} words from {cycles} cycles")
    figures = spectrum.word_figures(received[SETTLE_WORDS:SETTLE_WORDS + words], frequency, WORD_RATE_HZ)
    return figures, swing1, swing2


def short_record(image, folder):
    """The record of make sndr, bits at the rising edges, the model silent as the transistors are."""
    bits, _, _, _ = icarus.simulate(image, folder, "short", SHORT_CYCLES + 2, amplitude=AMPLITUDE_V,
                                   frequency=SHORT_TONE_HZ)
    return spectrum.spectrum_figures(bits[-SHORT_CYCLES:], SHORT_TONE_HZ, CLOCK_HZ)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Model of the modulator from runs of the circuit as wired, and its SNDR")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    options = parser.parse_args(arguments)
    try:
        if not options.folder:
            raise MeasurementError("no run folder: SIGNOFF_DIR is not set")
        _, image = icarus.prepare(options.folder)

        figures, swing1, swing2 = long_record(image, options.folder)
        print(f"record_words = {RECORD_WORDS}")
        print(f"sndr_db = {figures['sndr_db']:.2f}")
        print(f"hd2_db = {figures['hd2_db']:.2f}")
        print(f"hd3_db = {figures['hd3_db']:.2f}")
        print(f"fundamental_ref = {figures['fundamental_ref']:.5f}")
        print(f"swing1_v = {swing1:.4f}")
        print(f"swing2_v = {swing2:.4f}")

        short = short_record(image, options.folder)
        print(f"sndr_4096_db = {short['sndr_db']:.2f}")
        print(f"hd3_4096_db = {short['hd3_db']:.2f}")
    except MeasurementError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
