import argparse
import os
import sys

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import bitstream  # noqa: E402
import icarus  # noqa: E402
import transistor  # noqa: E402
from bitstream import MeasurementError  # noqa: E402

CYCLES = 1026                   # as the density bench: 1,024 counted after three decisions
COUNTED = 1024
SPEC_FULL_SCALE_V = 0.4         # differential, at the modulator input


def transistor_bits(folder, dc_input):
    states = transistor.run(folder, "transistor", [dc_input * SPEC_FULL_SCALE_V] * (CYCLES + 1), CYCLES,
                            vectors=["v(clk)", "v(bs)"])
    times, clk, bs = bitstream.read_wrdata(states)
    return bitstream.sample_bits(times, clk, bs, bitstream.environment_float("SIGNOFF_VDD"), COUNTED)


def model_bits(image, folder, dc_input):
    # kT/C stays off: ngspice's devices are silent in transient, so the transistors have none
    bits, _, _, _ = icarus.simulate(image, folder, "model", CYCLES + 1, dc=dc_input * SPEC_FULL_SCALE_V)
    return bits[-COUNTED:]


def agreement_pct(model_ones, transistor_ones, count=COUNTED):
    """Difference of two ones-densities in percent of the specification's full scale."""
    if count <= 0 or not (0 <= model_ones <= count and 0 <= transistor_ones <= count):
        raise MeasurementError(f"counts {model_ones} and {transistor_ones} of {count} decisions")
    return abs(model_ones - transistor_ones) / count * 2 * bitstream.FULL_SCALE_RATIO * 100


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Model against transistors on the ones-density at a DC input")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    options = parser.parse_args(arguments)
    try:
        if not options.folder:
            raise MeasurementError("no run folder: SIGNOFF_DIR is not set")
        dc_input = bitstream.environment_float("SIGNOFF_DC_INPUT")
        _, image = icarus.prepare(options.folder, start=dc_input * SPEC_FULL_SCALE_V)
        from_model = model_bits(image, options.folder, dc_input)
        from_transistors = transistor_bits(options.folder, dc_input)
        differing = next((index for index, (a, b) in enumerate(zip(from_model, from_transistors)) if a != b), COUNTED)
        print(f"model_ones = {sum(from_model)}")
        print(f"transistor_ones = {sum(from_transistors)}")
        print(f"same_decisions = {differing}")
        print(f"density_error_pct = {agreement_pct(sum(from_model), sum(from_transistors)):.4f}")
    except MeasurementError as error:
        print(f"model_agreement: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
