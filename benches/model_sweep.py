import argparse
import json
import math
import os
import sys

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import icarus  # noqa: E402
import model  # noqa: E402
import spectrum  # noqa: E402
from bitstream import MeasurementError  # noqa: E402

FULL_SCALE_V = 0.4
TONE_LEVELS_DBFS = [-60, -50, -40, -30, -20, -10, -6, -3, -2, -1, 0]
DC_LEVELS = [-1.2, -1.1, -1.0, -0.8, -0.5, 0.5, 0.8, 1.0, 1.1, 1.2]      # of full scale, and beyond it to find the overload
DC_WORDS = 2048
PHASES = 6
CLIP_MARGIN_V = 1e-3                               # an output this close to its limit has clipped


def level_name(value):
    return f"m{-value}" if value < 0 else f"p{value}"


def clipped(values, swing1, swing2):
    """Whether either output reached one of its limits."""
    return (swing1 >= min(values["HIGH1"], -values["LOW1"]) - CLIP_MARGIN_V
            or swing2 >= min(values["HIGH2"], -values["LOW2"]) - CLIP_MARGIN_V)


def windows(values):
    """The output range over which each integrator's equation was fitted, in V."""
    found = []
    for name in ("WINDOW1", "WINDOW2"):
        window = values.get(name)
        if not isinstance(window, (int, float)) or not math.isfinite(window) or window <= 0:
            raise MeasurementError(f"the parameters give no usable {name} ({window})")
        found.append(float(window))
    return found


def outside_window(values, swing1, swing2):
    """Whether either output went beyond the range that its fit covers."""
    window1, window2 = windows(values)
    return swing1 > window1 or swing2 > window2


def dc_point(image, folder, values, level):
    cycles = model.RATIO * (DC_WORDS + model.SETTLE_WORDS)
    _, words, swing1, swing2 = icarus.simulate(image, folder, f"dc_{level_name(level)}", cycles,
                                               dc=level * FULL_SCALE_V, noise=True)
    kept = words[model.SETTLE_WORDS:]
    if not kept:
        raise MeasurementError(f"no words at a DC input of {level}")
    mean = sum(kept) / len(kept)
    # words read 2048 at mid-scale and 2048 codes a reference, which is 1.25 full scales
    reading = (mean - 2048) / 2048 * 1.25
    return {"level": level, "reading": reading, "error_pct": (reading - level) * 100,
            "lowest_word": min(kept), "highest_word": max(kept),
            "swing1_v": swing1, "swing2_v": swing2, "clipped": clipped(values, swing1, swing2),
            "outside_window": outside_window(values, swing1, swing2)}


def main(arguments=None):
    parser = argparse.ArgumentParser(description="SNDR and integrator swings of the model against input amplitude")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    options = parser.parse_args(arguments)
    try:
        if not options.folder:
            raise MeasurementError("no run folder: SIGNOFF_DIR is not set")
        values, image = icarus.prepare(options.folder)
        window1, window2 = windows(values)
        results = {"corner": os.environ.get("SIGNOFF_CORNER"), "record_words": model.RECORD_WORDS,
                   "window1_v": window1, "window2_v": window2,
                   "tones": [], "dc": [], "phases": [], "short_phases": []}

        # TONES
        for level in TONE_LEVELS_DBFS:
            amplitude = FULL_SCALE_V * 10 ** (level / 20)
            figures, swing1, swing2 = model.long_record(image, options.folder, amplitude=amplitude,
                                                        name=f"tone_{level_name(level)}")
            results["tones"].append({"level_dbfs": level, "sndr_db": figures["sndr_db"], "hd3_db": figures["hd3_db"],
                                     "swing1_v": swing1, "swing2_v": swing2,
                                     "clipped": clipped(values, swing1, swing2),
                                     "outside_window": outside_window(values, swing1, swing2)})
            print(f"sndr_{level_name(level)}_db = {figures['sndr_db']:.2f}")

        # DC LEVELS
        for level in DC_LEVELS:
            point = dc_point(image, options.folder, values, level)
            results["dc"].append(point)
            print(f"dc_{level_name(level)}_error_pct = {point['error_pct']:.3f}")

        # TONE PHASE
        # The record's own spread: the same tone started at other phases
        for index in range(PHASES):
            phase = 2 * 3.141592653589793 * index / PHASES
            figures, _, _ = model.long_record(image, options.folder, phase=phase, name=f"phase_{index}")
            results["phases"].append(figures["sndr_db"])
            bits, _, _, _ = icarus.simulate(image, options.folder, f"short_{index}", model.SHORT_CYCLES + 2,
                                            amplitude=model.AMPLITUDE_V, frequency=model.SHORT_TONE_HZ, phase=phase)
            short = spectrum.spectrum_figures(bits[-model.SHORT_CYCLES:], model.SHORT_TONE_HZ, model.CLOCK_HZ)
            results["short_phases"].append(short["sndr_db"])
        print(f"phase_spread_db = {max(results['phases']) - min(results['phases']):.2f}")
        print(f"short_spread_db = {max(results['short_phases']) - min(results['short_phases']):.2f}")

        with open(os.path.join(options.folder, "sweep.json"), "w") as handle:
            json.dump(results, handle, indent=1)
    except MeasurementError as error:
        print(f"model_sweep: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
