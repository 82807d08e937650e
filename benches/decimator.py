import argparse
import math
import os
import shutil
import subprocess
import sys
from typing import NamedTuple

import numpy

ORDER = 3
LATENCY = 3                             # integrator registers between the sampling edge and the combs
SYNC_EDGES = 2                          # lfp reaches the mode register through two flops
PARTIAL_WORDS = 3                       # words after a restart whose window reaches back past it
CLOCK_HZ = 640e3
SPEC_FULL_SCALE = 0.8                   # specification's full scale over the modulator reference
SEED = 7
SIMULATION_TIMEOUT_S = 600              # a hung simulator fails the bench

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
SOURCES = [os.path.join(ROOT, "benches", "decimator_tb.sv"), os.path.join(ROOT, "rtl", "sinc3_decimator.sv")]
MODEL_PARAMETERS = os.path.join(ROOT, "model", "parameters_tt.svh")
MODEL_CYCLES = 8192


class BenchError(Exception):
    pass


class Mode(NamedTuple):
    ratio: int
    round_shift: int                    # bits of the filter's result below the word
    word_max: int

    @property
    def full_scale(self):
        return self.ratio ** ORDER      # the filter's result for a run of ones

    @property
    def mid_scale(self):
        return (self.word_max + 1) // 2

    @property
    def word_rate_hz(self):
        return CLOCK_HZ / self.ratio


NORMAL = Mode(ratio=32, round_shift=3, word_max=4095)        # 94 taps, 12-bit words at 20 kS/s
LFP = Mode(ratio=256, round_shift=8, word_max=65535)         # 766 taps, 16-bit words at 2.5 kS/s


# REFERENCE
# A direct convolution with the sinc3 kernel, so that it shares no structure with the RTL's
# integrators and combs.

def sinc3_kernel(mode=NORMAL):
    box = numpy.ones(mode.ratio, dtype=numpy.int64)
    return numpy.convolve(numpy.convolve(box, box), box)


def round_word(value, mode=NORMAL):
    """Filter result to a word: round half up, and hold a run of ones (4096 or 65536) at the top code."""
    value = int(value)
    if not 0 <= value <= mode.full_scale:
        raise BenchError(f"filter result {value} outside 0 to {mode.full_scale}")
    return min((value + (1 << (mode.round_shift - 1))) >> mode.round_shift, mode.word_max)


def reference_words(bits, mode=NORMAL):
    """Words from the start of the filter: word m covers the samples up to index R m + R - 4."""
    samples = numpy.array(bits, dtype=numpy.int64)
    if not numpy.isin(samples, (0, 1)).all():
        raise BenchError("a bit is neither 0 nor 1")
    if samples.size < mode.ratio:
        return []
    filtered = numpy.convolve(samples, sinc3_kernel(mode))[:samples.size]
    count = samples.size // mode.ratio
    return [round_word(filtered[mode.ratio * index + mode.ratio - 1 - LATENCY], mode) for index in range(count)]


def split_segments(tokens):
    """(bits, lfp level at each bit's edge) between the 'reset' lines of a stimulus. lfp keeps its
    level through a reset."""
    segments = [([], [])]
    level = 0
    for token in tokens:
        if token == "reset":
            segments.append(([], []))
        elif token in ("lfp_high", "lfp_low"):
            level = int(token == "lfp_high")
        elif token in ("0", "1"):
            segments[-1][0].append(int(token))
            segments[-1][1].append(level)
        else:
            raise BenchError(f"stimulus token '{token}' is not 0, 1, reset, lfp_high or lfp_low")
    return segments


# MODE CHANGES
# The mode register leaves reset low and takes lfp at the third edge that samples it, and a change
# there restarts the filter. The bit of that edge starts no stretch, since no whole word covers it.

def mode_stretches(levels):
    """(first bit, end, lfp, after a restart) for each stretch of one mode in a segment."""
    def level(edge):
        return levels[edge] if edge >= 0 else 0

    stretches = []
    start, mode, restarted = 0, 0, False
    for edge in range(len(levels)):
        if level(edge - SYNC_EDGES) != mode:
            stretches.append((start, edge, bool(mode), restarted))
            start, mode, restarted = edge + 1, level(edge - SYNC_EDGES), True
    stretches.append((start, len(levels), bool(mode), restarted))
    return stretches


def expected_words(bits, levels):
    """Valid words of one segment. Only whole words are valid after a restart, and every word of the
    first stretch after a reset, which is always in the normal mode."""
    if len(bits) != len(levels):
        raise BenchError(f"{len(bits)} bits with {len(levels)} lfp levels")
    words = []
    for start, end, lfp, restarted in mode_stretches(levels):
        stretch = reference_words(bits[start:end], LFP if lfp else NORMAL)
        words += stretch[PARTIAL_WORDS:] if restarted else stretch
    return words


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


def lfp_tokens(*parts):
    """lfp high from the start, and bit lists and tokens in turn."""
    tokens = ["lfp_high"]
    for part in parts:
        tokens += [part] if isinstance(part, str) else tokens_of(part)
    return tokens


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


def lfp_stimuli():
    """Cases of the LFP mode, and of changes between the modes, in the same form."""
    tone_3dbfs = SPEC_FULL_SCALE * 10 ** (-3 / 20)
    normal = second_order_loop(tone(tone_3dbfs, 1000, 16384), SEED)
    slow = second_order_loop(tone(tone_3dbfs, 250, 32768), SEED + 250)
    droop = second_order_loop(tone(0.5, 625, 52224, phase=0.4), SEED + 625)
    cases = {
        "lfp_all_ones": (lfp_tokens([1] * 4096), None),
        "lfp_all_zeros": (lfp_tokens([0] * 4096), None),
        "lfp_alternating": (lfp_tokens([1, 0] * 2048), None),
        "lfp_step_quarter_to_three_quarters": (lfp_tokens([1, 0, 0, 0] * 1024 + [1, 1, 1, 0] * 1024), None),
        "lfp_overload_and_recovery": (lfp_tokens(slow[:8192] + [1] * 1600 + slow[9792:16384]
                                                 + [0] * 1600 + slow[17984:24576]), None),
        "lfp_second_order_tone": (lfp_tokens(slow), None),
        "lfp_reset_midway": (lfp_tokens(slow[:5000], "reset", slow[5000:13000]), None),
        "lfp_droop_625": (lfp_tokens(droop), 625),
    }

    # NORMAL TO LFP
    # Normal words end at edges 32 m + 31, and lfp moving before bit i restarts the filter at edge
    # i + 2: before bit 640 just after a word, before bit 637 on the edge of a word, before 656 mid-word.
    for name, bit in (("after_word", 640), ("on_word_edge", 637), ("mid_word", 656)):
        cases[f"lfp_rise_{name}"] = (tokens_of(normal[:bit]) + ["lfp_high"] + tokens_of(normal[bit:8000]), None)

    # LFP TO NORMAL
    # With lfp high from the start the filter restarts at edge 2, so LFP words end at edges 256 m + 258
    for name, bit in (("after_word", 2051), ("on_word_edge", 2048), ("mid_word", 2179)):
        cases[f"lfp_fall_{name}"] = (lfp_tokens(slow[:bit], "lfp_low", slow[bit:6000]), None)

    # PULSES, RESETS AND RETURNS
    cases.update({
        "lfp_pulse_high": (tokens_of(normal[:1000]) + ["lfp_high"] + tokens_of(normal[1000:1001]) + ["lfp_low"]
                           + tokens_of(normal[1001:3000]), None),
        "lfp_pulse_low": (lfp_tokens(slow[:3000], "lfp_low", slow[3000:3001], "lfp_high", slow[3001:8000]), None),
        "lfp_rise_before_reset": (tokens_of(normal[:1000]) + ["lfp_high"] + tokens_of(normal[1000:1001])
                                  + ["reset"] + tokens_of(normal[1001:5000]), None),
        "lfp_fall_before_reset": (lfp_tokens(slow[:3000], "lfp_low", "reset", slow[3000:6000]), None),
        "lfp_back_and_forth": (tokens_of(normal[:700]) + lfp_tokens(slow[:2500], "lfp_low", normal[700:1500],
                                                                    "lfp_high", slow[2500:5000]), None),
    })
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
            if len(value) != 16 or any(char not in "01xzXZ" for char in value) or valid not in ("1", "x", "z", "X", "Z"):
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

def tone_amplitude(words, frequency, rate=NORMAL.word_rate_hz):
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


def droop_db(words, bits, frequency, mode=NORMAL, settle_words=4):
    """Attenuation of a tone against DC, from the words and the bitstream that made them. The tone
    is read from the bitstream itself, because a loop's one-bit quantizer moves it by about 0.02 dB
    at 5 kHz; a tone of amplitude A in the +-1 stream moves the word by A times mid-scale."""
    stream = 2 * numpy.asarray(bits, dtype=float) - 1
    stream_amplitude = tone_amplitude(stream[mode.ratio * settle_words:], frequency, CLOCK_HZ)
    word_amplitude = tone_amplitude(words[settle_words:], frequency, mode.word_rate_hz)
    if stream_amplitude <= 0 or word_amplitude <= 0:
        raise BenchError(f"no tone at {frequency} Hz")
    return -20 * math.log10(word_amplitude / (mode.mid_scale * stream_amplitude))


def sinc3_droop_db(frequency, mode=NORMAL):
    """The filter's own attenuation at a frequency, for comparison."""
    ratio = frequency / CLOCK_HZ
    gain = math.sin(math.pi * ratio * mode.ratio) / (mode.ratio * math.sin(math.pi * ratio))
    return -20 * math.log10(abs(gain) ** ORDER)


def frequency_name(frequency):
    return f"{frequency // 1000}k" if frequency % 1000 == 0 else str(frequency)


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

        # Cases that move lfp count into the lfp figures, and the others into today's figures
        totals = {False: [0, 0, 0], True: [0, 0, 0]}            # failures, unknown bits, words
        tone_records = {}
        cases = stimuli()
        model_tokens = model_stimulus(options.folder)
        cases["modulator_model"] = (model_tokens, None)
        cases.update(lfp_stimuli())
        cases["lfp_modulator_model"] = (lfp_tokens(model_tokens), None)
        for name, (tokens, droop_tone) in cases.items():
            bits_path = os.path.join(options.folder, f"{name}.bits")
            out_path = os.path.join(options.folder, f"{name}.words")
            with open(bits_path, "w") as handle:
                handle.write("\n".join(tokens) + "\n")
            if os.path.exists(out_path):
                os.remove(out_path)
            run([vvp, "-n", image, f"+bits={bits_path}", f"+out={out_path}"], options.folder)

            segments = split_segments(tokens)
            expected = [expected_words(bits, levels) for bits, levels in segments]
            received, cycles, unknown_bits = parse_words(out_path)
            case_failures = count_failures(expected, received)
            case_words = sum(len(segment) for segment in expected)
            print(f"case {name}: {case_words} words, {cycles} cycles, {case_failures} failures, "
                  f"{unknown_bits} unknown output bits")
            total = totals[any(any(levels) for _, levels in segments)]
            total[0] += case_failures
            total[1] += unknown_bits
            total[2] += case_words
            if droop_tone is not None:
                bits, levels = segments[0]
                start, _, lfp, _ = mode_stretches(levels)[-1]
                tone_records[droop_tone] = (received.get(0, []), len(expected[0]), bits[start:], LFP if lfp else NORMAL)

        print(f"words = {totals[False][2]}")
        print(f"failures = {totals[False][0]}")
        print(f"unknown_outputs = {totals[False][1]}")
        print(f"lfp_words = {totals[True][2]}")
        print(f"lfp_failures = {totals[True][0]}")
        print(f"lfp_unknown_outputs = {totals[True][1]}")

        # DROOP
        # Read after the counts, so that a bad word still leaves the rows their figures.
        for frequency, (received_words, due, bits, mode) in sorted(tone_records.items()):
            if len(received_words) != due or any(word is None for word in received_words):
                raise BenchError(f"{frequency} Hz: words missing or unknown, so no droop")
            name = frequency_name(frequency)
            print(f"droop_{name}_db = {droop_db(received_words, bits, frequency, mode):.4f}")
            print(f"sinc3_{name}_db = {sinc3_droop_db(frequency, mode):.4f}")
    except BenchError as error:
        print(f"decimator: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
