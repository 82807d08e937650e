import argparse
import math
import os
import re
import sys

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import icarus  # noqa: E402
import model  # noqa: E402
from bitstream import MeasurementError  # noqa: E402

DECK = os.path.join(ROOT, "benches", "sndr_modulator.sp")
TESTBENCH = os.path.join(ROOT, "model", "model_tb.sv")


def deck_parameters(path=DECK):
    if not os.path.isfile(path):
        raise MeasurementError(f"no deck {path}")
    with open(path) as handle:
        found = re.findall(r"(?im)^\.param\s+(\w+)\s*=\s*(\S+)\s*$", handle.read())
    return {name.lower(): value for name, value in found}


def reset_cycles(path=TESTBENCH):
    if not os.path.isfile(path):
        raise MeasurementError(f"no model testbench {path}")
    with open(path) as handle:
        match = re.search(r"RESET_CYCLES\s*=\s*(\d+)", handle.read())
    if not match:
        raise MeasurementError(f"{path} sets no RESET_CYCLES")
    return int(match.group(1))


def check_record(deck, reset):
    """The model's record must be the transistor deck's: tone, amplitude, release and length."""
    expected = {"amplitude": model.AMPLITUDE_V, "frequency": model.SHORT_TONE_HZ, "settle_cycles": reset,
                "cycles": model.SHORT_CYCLES + 2}
    for name, value in expected.items():
        if name not in deck:
            raise MeasurementError(f"the transistor deck sets no {name}")
        try:
            found = float(deck[name])
        except ValueError:
            raise MeasurementError(f"the transistor deck's {name} is not a plain number: {deck[name]}")
        if not math.isclose(found, value, rel_tol=1e-9):
            raise MeasurementError(f"the transistor deck has {name} = {found:g}, the model's record {value:g}")


def tone_phase(text):
    """Radians from the deck's phase in degrees."""
    if text is None:
        raise MeasurementError("no tone phase: give --phase-deg or run through a row with at = {phase_deg = [...]}")
    try:
        degrees = float(text)
    except ValueError:
        raise MeasurementError(f"the tone phase is not a number: {text}")
    if not math.isfinite(degrees):
        raise MeasurementError(f"the tone phase is not finite: {text}")
    return math.radians(degrees)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Model on the transistor SNDR record of the modulator, its noise off")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--phase-deg", default=os.environ.get("SIGNOFF_PHASE_DEG"))
    options = parser.parse_args(arguments)
    try:
        if not options.folder:
            raise MeasurementError("no run folder: SIGNOFF_DIR is not set")
        phase = tone_phase(options.phase_deg)
        check_record(deck_parameters(), reset_cycles())
        _, image = icarus.prepare(options.folder)

        figures = model.short_record(image, options.folder, phase)
        print(f"sndr_db = {figures['sndr_db']:.2f}")
        for order in (2, 3):
            value = figures[f"hd{order}_db"]
            if value is None:
                raise MeasurementError(f"harmonic {order} is outside the band")
            print(f"hd{order}_db = {value:.2f}")
        print(f"fundamental_ref = {figures['fundamental_ref']:.5f}")
    except MeasurementError as error:
        print(f"sndr_model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
