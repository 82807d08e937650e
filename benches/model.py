import argparse
import math
import os
import sys

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import icarus  # noqa: E402
import ota_noise  # noqa: E402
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
REFERENCE_V = 0.5               # differential, one unit of spectrum's figures
# Words for local field potentials: 2.5 kS/s in a band of 0.5 to 625 Hz. 8,192 words hold the SNR's
# spread over the tone's phase well under half a dB, since kT/C noise, not quantization, fills the band.
LFP_RATIO = 256
LFP_WORD_RATE_HZ = CLOCK_HZ / LFP_RATIO
LFP_WORDS = 8192
LFP_SETTLE_WORDS = 1
LFP_START_WORDS = 4             # the decimator holds valid low until its first whole LFP word, four words in
LFP_TONE_BIN = 327              # 99.79 Hz, coherent and odd
LFP_BAND_HZ = (0.5, 625.0)


def long_record(image, folder, words=RECORD_WORDS, tone_bin=TONE_BIN, amplitude=AMPLITUDE_V, phase=0.0, name="record"):
    frequency = tone_bin * WORD_RATE_HZ / words
    cycles = RATIO * (words + SETTLE_WORDS) + RATIO - 1
    bits, received, swing1, swing2 = icarus.simulate(image, folder, name, cycles, amplitude=amplitude,
                                                    frequency=frequency, phase=phase, noise=True)
    if len(received) < words + SETTLE_WORDS:
        raise MeasurementError(f"{len(received)} words from {cycles} cycles")
    figures = spectrum.word_figures(received[SETTLE_WORDS:SETTLE_WORDS + words], frequency, WORD_RATE_HZ)
    return figures, swing1, swing2


def short_record(image, folder, phase=0.0):
    """The record of make sndr, bits at the rising edges, the model silent as the transistors are."""
    bits, _, _, _ = icarus.simulate(image, folder, "short", SHORT_CYCLES + 2, amplitude=AMPLITUDE_V,
                                   frequency=SHORT_TONE_HZ, phase=phase)
    return spectrum.spectrum_figures(bits[-SHORT_CYCLES:], SHORT_TONE_HZ, CLOCK_HZ)


def lfp_record(image, folder, phase=0.0):
    """16-bit words of a -3 dBFS tone near 100 Hz with kT/C noise, and their figures in the LFP band."""
    frequency = LFP_TONE_BIN * LFP_WORD_RATE_HZ / LFP_WORDS
    cycles = LFP_RATIO * (LFP_START_WORDS + LFP_SETTLE_WORDS + LFP_WORDS) + LFP_RATIO - 1
    _, received, _, _ = icarus.simulate(image, folder, "lfp", cycles, amplitude=AMPLITUDE_V, frequency=frequency,
                                        phase=phase, noise=True, lfp=True)
    if len(received) < LFP_WORDS + LFP_SETTLE_WORDS:
        raise MeasurementError(f"{len(received)} LFP words from {cycles} cycles")
    words = received[LFP_SETTLE_WORDS:LFP_SETTLE_WORDS + LFP_WORDS]
    return spectrum.word_figures(words, frequency, LFP_WORD_RATE_HZ, band=LFP_BAND_HZ[1], bits=16)


def snr_db(figures, added_noise_v):
    """Signal-to-noise ratio of a record's tone against its own noise (harmonics left out) and an added noise, V rms."""
    if not added_noise_v >= 0 or not math.isfinite(added_noise_v):
        raise MeasurementError(f"added noise of {added_noise_v} V rms")
    tone_power = (figures["fundamental_ref"] * REFERENCE_V) ** 2 / 2
    if not tone_power > 0:
        raise MeasurementError("no tone in the record")
    noise_power = tone_power * figures["noise_to_tone"] + added_noise_v ** 2
    return 10 * math.log10(tone_power / noise_power)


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

        # LOCAL FIELD POTENTIALS
        # Integrator 1's OTA noise is not shaped by the loop and the model does not carry it, so a
        # .noise estimate of it over the band is added to the noise of the model's words
        lfp = lfp_record(image, options.folder)
        ota_v = ota_noise.ota_noise_uv(os.path.join(options.folder, "ota_noise"), *LFP_BAND_HZ) * 1e-6
        words_noise_v = math.sqrt(lfp["noise_to_tone"]) * lfp["fundamental_ref"] * REFERENCE_V / math.sqrt(2)
        print(f"sndr_lfp_db = {lfp['sndr_db']:.2f}")
        print(f"hd3_lfp_db = {lfp['hd3_db']:.2f}")
        print(f"lfp_words_noise_uv = {words_noise_v * 1e6:.2f}")
        print(f"lfp_ota_noise_uv = {ota_v * 1e6:.2f}")
        print(f"snr_lfp_db = {snr_db(lfp, ota_v):.2f}")
    except MeasurementError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
