import argparse
import math
import os
import shutil
import subprocess
import sys

import numpy

RATIO = 32
ORDER = 3
TAPS = ORDER * (RATIO - 1) + 1          # 94
FULL_SCALE = RATIO ** ORDER             # 32768, the filter's result for a run of ones
ROUND_SHIFT = 3                         # 16-bit result to 12-bit word
WORD_MAX = 4095
MID_SCALE = 2048
LATENCY = 3                             # integrator registers between the sampling edge and the combs
CLOCK_HZ = 640e3
WORD_RATE_HZ = CLOCK_HZ / RATIO
SPEC_FULL_SCALE = 0.8                   # specification's full scale over the modulator reference
SEED = 7
SIMULATION_TIMEOUT_S = 600              # a hung simulator fails the bench

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
SOURCES = [os.path.join(ROOT, "benches", "decimator_tb.sv"), os.path.join(ROOT, "rtl", "sinc3_decimator.sv")]
MODEL_PARAMETERS = os.path.join(ROOT, "model", "parameters_tt.svh")
MODEL_CYCLES = 8192


class BenchError(Exception):
    pass


# REFERENCE
# A direct convolution with the sinc3 kernel, so that it shares no structure with the RTL's
# integrators and combs.

def sinc3_kernel():
    box = numpy.ones(RATIO, dtype=numpy.int64)
    return numpy.convolve(numpy.convolve(box, box), box)


def round_word(value):
    """16-bit filter result to a 12-bit word: round half up, and hold 4096 at 4095."""
    value = int(value)
    if not 0 <= value <= FULL_SCALE:
        raise BenchError(f"filter result {value} outside 0 to {FULL_SCALE}")
    return min((value + (1 << (ROUND_SHIFT - 1))) >> ROUND_SHIFT, WORD_MAX)


def reference_words(bits):
    """Words of one segment: word m covers the samples up to index 32 m + 28."""
    samples = numpy.array(bits, dtype=numpy.int64)
    if samples.size and not numpy.isin(samples, (0, 1)).all():
        raise BenchError("a bit is neither 0 nor 1")
    filtered = numpy.convolve(samples, sinc3_kernel())[:samples.size]
    count = samples.size // RATIO
    return [round_word(filtered[RATIO * index + RATIO - 1 - LATENCY]) for index in range(count)]


def split_segments(tokens):
    """Bit lists between the 'reset' lines of a stimulus."""
    segments = [[]]
    for token in tokens:
        if token == "reset":
            segments.append([])
        elif token in ("0", "1"):
            segments[-1].append(int(token))
        else:
            raise BenchError(f"stimulus token '{token}' is not 0, 1 or reset")
    return segments


# STIMULI

def second_order_loop(inputs, seed):
    """Bits of an ideal second-order loop, NTF (1 - 1/z)^2 and STF 1/z^2, with a seeded dither."""
    dither = numpy.random.default_rng(seed).uniform(-1e-3, 1e-3, len(inputs))
    first = second = 0.0
    bits = []
    for value, noise in zip(inputs, dither):
        decision = 1.0 if second + noise >= 0 else -1.0
        bits.append(1 if decision > 0 else 0)
        second += first - 2 * decision
        first += value - decision
    return bits


def tone(amplitude, frequency, cycles, phase=0.0):
    index = numpy.arange(cycles)
    return amplitude * numpy.sin(2 * math.pi * frequency * index / CLOCK_HZ + phase)


def tokens_of(bits):
    return [str(bit) for bit in bits]


def stimuli():
    """Each case as a list of tokens, with its tone if the droop is read from it."""
    tone_3dbfs = SPEC_FULL_SCALE * 10 ** (-3 / 20)
    modulated = second_order_loop(tone(tone_3dbfs, 1000, 16384), SEED)
    quarter = [1, 0, 0, 0] * 260
    three_quarters = [1, 1, 1, 0] * 252
    cases = {
        "all_ones": (tokens_of([1] * 2048), None),
        "all_zeros": (tokens_of([0] * 2048), None),
        "alternating": (tokens_of([1, 0] * 1024), None),
        "step_quarter_to_three_quarters": (tokens_of(quarter + three_quarters), None),
        "overload_and_recovery": (tokens_of(modulated[:2048] + [1] * 200 + modulated[2248:4096]
                                            + [0] * 200 + modulated[4296:6144]), None),
        "second_order_tone": (tokens_of(modulated), None),
        "reset_midway": (tokens_of(modulated[:1000]) + ["reset"] + tokens_of(modulated[1000:3000]), None),
    }
    for frequency in (1000, 5000):
        bits = second_order_loop(tone(0.5, frequency, 12800, phase=0.4), SEED + frequency)
        cases[f"droop_{frequency // 1000}k"] = (tokens_of(bits), frequency)
    return cases


def model_stimulus(folder):
    """Bits of the modulator model with the parameters of a run at tt, a -3 dBFS tone and its kT/C noise."""
    sys.path.insert(0, os.path.join(ROOT, "model"))
    import icarus
    from transistor import MeasurementError
    model_folder = os.path.join(folder, "model")
    os.makedirs(model_folder, exist_ok=True)
    if not os.path.isfile(MODEL_PARAMETERS):
        raise BenchError(f"no model parameters {MODEL_PARAMETERS}")
    shutil.copyfile(MODEL_PARAMETERS, os.path.join(model_folder, "parameters.svh"))
    amplitude = SPEC_FULL_SCALE * 0.5 * 10 ** (-3 / 20)     # in volts: full scale is 0.8 of the 0.5 V reference
    try:
        image = icarus.compile_model(model_folder)
        bits, _, _, _ = icarus.simulate(image, model_folder, "tone", MODEL_CYCLES, amplitude=amplitude,
                                        frequency=1000.0, noise=True)
    except MeasurementError as error:
        raise BenchError(f"model stimulus: {error}") from None
    return tokens_of(bits)


# READING THE SIMULATION

def parse_words(path):
    """Return ({segment: [word or None]}, cycles, unknown bits) from the testbench's output file."""
    if not os.path.isfile(path):
        raise BenchError(f"no testbench output {path}")
    with open(path) as handle:
        lines = handle.read().splitlines()
    segments, summary, done = {}, None, False
    for number, line in enumerate(lines, 1):
        where = f"{path}:{number}"
        fields = line.split()
        if done:
            raise BenchError(f"{where}: text after 'done'")
        if fields == ["done"]:
            done = True
        elif len(fields) == 5 and fields[0] == "word":
            if summary is not None:
                raise BenchError(f"{where}: word after the summary")
            try:
                segment, index = int(fields[1]), int(fields[2])
            except ValueError:
                raise BenchError(f"{where}: segment or index is not a number") from None
            valid, value = fields[3], fields[4]
            if len(value) != 12 or any(char not in "01xzXZ" for char in value) or valid not in ("1", "x", "z", "X", "Z"):
                raise BenchError(f"{where}: word line not understood: '{line}'")
            if segments and segment not in segments and segment != max(segments) + 1:
                raise BenchError(f"{where}: segment {segment} out of order")
            if not segments and segment != 0:
                raise BenchError(f"{where}: first segment is {segment}")
            words = segments.setdefault(segment, [])
            if index != len(words):
                raise BenchError(f"{where}: word {index} where {len(words)} was due")
            known = valid == "1" and all(char in "01" for char in value)
            words.append(int(value, 2) if known else None)
        elif len(fields) == 4 and fields[0] == "cycles" and fields[2] == "unknown":
            if summary is not None:
                raise BenchError(f"{where}: second summary line")
            try:
                summary = (int(fields[1]), int(fields[3]))
            except ValueError:
                raise BenchError(f"{where}: summary not understood: '{line}'") from None
        else:
            raise BenchError(f"{where}: line not understood: '{line}'")
    if summary is None or not done:
        raise BenchError(f"{path}: output ends before its summary and 'done'")
    return segments, summary[0], summary[1]


# COMPARING

def count_failures(expected, received):
    """Words that differ, are unknown, are missing or are extra, over every segment."""
    failures = 0
    for segment in set(range(len(expected))) | set(received):
        want = expected[segment] if segment < len(expected) else []
        got = received.get(segment, [])
        for index in range(max(len(want), len(got))):
            if index >= len(want) or index >= len(got) or got[index] is None or got[index] != want[index]:
                failures += 1
    return failures


# DROOP

def tone_amplitude(words, frequency, rate=WORD_RATE_HZ):
    """Amplitude of a tone at a known frequency, from a least-squares fit with an offset."""
    values = numpy.asarray(words, dtype=float)
    if values.size < 8 or not numpy.isfinite(values).all():
        raise BenchError("too few words, or a word that is not a number, for a tone fit")
    phase = 2 * math.pi * frequency * numpy.arange(values.size) / rate
    basis = numpy.column_stack([numpy.ones(values.size), numpy.sin(phase), numpy.cos(phase)])
    if numpy.linalg.matrix_rank(basis) < 3:
        raise BenchError(f"{frequency} Hz cannot be fitted at a word rate of {rate} Hz")
    (_, sine, cosine), *_ = numpy.linalg.lstsq(basis, values, rcond=None)
    return math.hypot(sine, cosine)


def droop_db(words, bits, frequency, settle_words=4):
    """Attenuation of a tone against DC, from the words and the bitstream that made them. The tone
    is read from the bitstream itself, because a loop's one-bit quantizer moves it by about 0.02 dB
    at 5 kHz; a tone of amplitude A in the +-1 stream moves the word by 2048 A."""
    stream = 2 * numpy.asarray(bits, dtype=float) - 1
    stream_amplitude = tone_amplitude(stream[RATIO * settle_words:], frequency, CLOCK_HZ)
    word_amplitude = tone_amplitude(words[settle_words:], frequency)
    if stream_amplitude <= 0 or word_amplitude <= 0:
        raise BenchError(f"no tone at {frequency} Hz")
    return -20 * math.log10(word_amplitude / (MID_SCALE * stream_amplitude))


def sinc3_droop_db(frequency):
    """The filter's own attenuation at a frequency, for comparison."""
    ratio = frequency / CLOCK_HZ
    gain = math.sin(math.pi * ratio * RATIO) / (RATIO * math.sin(math.pi * ratio))
    return -20 * math.log10(abs(gain) ** ORDER)


# RUNNING

def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not installed")
    return path


def run(command, folder):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=SIMULATION_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{os.path.basename(command[0])} did not finish in {SIMULATION_TIMEOUT_S} s") from None
    if result.returncode != 0:
        raise BenchError(f"{' '.join(command)} exited {result.returncode}:\n{result.stdout}{result.stderr}")
    return result


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Self-checking bench of sinc3_decimator in Icarus")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", os.path.join(ROOT, "build", "decimator")))
    options = parser.parse_args(arguments)
    try:
        iverilog, vvp = tool("iverilog"), tool("vvp")
        os.makedirs(options.folder, exist_ok=True)
        image = os.path.join(options.folder, "decimator_tb.vvp")
        run([iverilog, "-g2012", "-o", image] + SOURCES, options.folder)

        failures = unknown = words = 0
        tone_records = {}
        cases = stimuli()
        cases["modulator_model"] = (model_stimulus(options.folder), None)
        for name, (tokens, droop_tone) in cases.items():
            bits_path = os.path.join(options.folder, f"{name}.bits")
            out_path = os.path.join(options.folder, f"{name}.words")
            with open(bits_path, "w") as handle:
                handle.write("\n".join(tokens) + "\n")
            if os.path.exists(out_path):
                os.remove(out_path)
            run([vvp, "-n", image, f"+bits={bits_path}", f"+out={out_path}"], options.folder)

            expected = [reference_words(bits) for bits in split_segments(tokens)]
            received, cycles, unknown_bits = parse_words(out_path)
            case_failures = count_failures(expected, received)
            case_words = sum(len(segment) for segment in expected)
            print(f"case {name}: {case_words} words, {cycles} cycles, {case_failures} failures, "
                  f"{unknown_bits} unknown output bits")
            failures += case_failures
            unknown += unknown_bits
            words += case_words
            if droop_tone is not None:
                tone_records[droop_tone] = (received.get(0, []), split_segments(tokens)[0])

        print(f"words = {words}")
        print(f"failures = {failures}")
        print(f"unknown_outputs = {unknown}")

        # DROOP
        # Read after the counts, so that a bad word still leaves the rows their figures.
        for frequency, (received_words, bits) in sorted(tone_records.items()):
            if len(received_words) != len(bits) // RATIO or any(word is None for word in received_words):
                raise BenchError(f"{frequency} Hz: words missing or unknown, so no droop")
            droop = droop_db(received_words, bits, frequency)
            print(f"droop_{frequency // 1000}k_db = {droop:.4f}")
            print(f"sinc3_{frequency // 1000}k_db = {sinc3_droop_db(frequency):.4f}")
    except BenchError as error:
        print(f"decimator: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
