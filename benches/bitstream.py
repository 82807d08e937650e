import argparse
import cmath
import math
import os
import sys

REFERENCE_V = 0.5          # modulator reference, differential
FULL_SCALE_RATIO = 1.25    # reference over the specification's full scale (0.5 V / 0.4 V)


class MeasurementError(Exception):
    pass


# READING

def read_signals(path, count):
    """Return (time, [signal, ...]) from `wrdata FILE` with `count` vectors of one plot."""
    if not os.path.isfile(path):
        raise MeasurementError(f"no waveform file {path}")
    columns = 2 * count
    times, signals = [], [[] for _ in range(count)]
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != columns:
                raise MeasurementError(f"{path}:{number}: expected {columns} columns, found {len(fields)}")
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise MeasurementError(f"{path}:{number}: not a number in '{line.strip()}'")
            if any(math.isnan(value) or math.isinf(value) for value in values):
                raise MeasurementError(f"{path}:{number}: value is not finite")
            for column in range(2, columns, 2):
                if abs(values[0] - values[column]) > 1e-15 + 1e-9 * abs(values[0]):
                    raise MeasurementError(f"{path}:{number}: the time columns differ")
            if times and values[0] < times[-1]:
                raise MeasurementError(f"{path}:{number}: time runs backwards")
            times.append(values[0])
            for index in range(count):
                signals[index].append(values[2 * index + 1])
    if len(times) < 2:
        raise MeasurementError(f"{path}: no waveform")
    return times, signals


def read_wrdata(path):
    """Return (time, clk, bs) from `wrdata FILE v(clk) v(bs)`."""
    times, (clk, bs) = read_signals(path, 2)
    return times, clk, bs


# SAMPLING

def crossings(times, signal, threshold, direction):
    """Times at which the signal crosses the threshold (direction +1 rising, -1 falling, 0 either)."""
    edges = []
    for index in range(1, len(times)):
        before, after = signal[index - 1], signal[index]
        rising = before < threshold <= after
        falling = before >= threshold > after
        if (rising and direction >= 0) or (falling and direction <= 0):
            fraction = (threshold - before) / (after - before)
            edges.append(times[index - 1] + fraction * (times[index] - times[index - 1]))
    return edges


def rising_edges(times, signal, threshold):
    return crossings(times, signal, threshold, +1)


def falling_edges(times, signal, threshold):
    return crossings(times, signal, threshold, -1)


def value_at(times, signal, when):
    """Linear interpolation of the signal at one time, by bisection."""
    low, high = 0, len(times) - 1
    if when < times[low] or when > times[high]:
        raise MeasurementError(f"time {when} outside the waveform")
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= when:
            low = middle
        else:
            high = middle
    span = times[high] - times[low]
    if span <= 0:
        return signal[low]
    fraction = (when - times[low]) / span
    return signal[low] + fraction * (signal[high] - signal[low])


def sample_bits(times, clk, bs, vdd, cycles):
    """BS as 0/1 at the last `cycles` rising CLK edges."""
    threshold = vdd / 2
    edges = rising_edges(times, clk, threshold)
    if len(edges) < cycles:
        raise MeasurementError(f"only {len(edges)} rising CLK edges, {cycles} needed")
    bits = []
    for edge in edges[-cycles:]:
        level = value_at(times, bs, edge)
        if abs(level - threshold) < 0.1 * vdd:
            raise MeasurementError(f"BS at {level:.3f} V on the edge at {edge:.4e} s is no logic level")
        bits.append(1 if level > threshold else 0)
    return bits


# TIMING
# BS may change only within VALID_WINDOW after a falling CLK edge, which is where the comparator
# decides. The decimator samples it on the rising edge, half a period later.
VALID_WINDOW = 100e-9


def record_span(times, clk, vdd, cycles):
    """Start and end of the last `cycles` cycles: one period before the first sampled edge, to the last."""
    edges = rising_edges(times, clk, vdd / 2)
    if len(edges) < cycles + 1:
        raise MeasurementError(f"only {len(edges)} rising CLK edges, {cycles + 1} needed")
    used = edges[-cycles:]
    period = used[0] - edges[-cycles - 1]
    return used[0] - period, used[-1]


def late_edges(times, clk, bs, vdd, cycles):
    """BS crossings of vdd/2 in the record that are not within VALID_WINDOW after a falling CLK edge."""
    threshold = vdd / 2
    start, end = record_span(times, clk, vdd, cycles)
    falls = falling_edges(times, clk, threshold)
    late = 0
    fall_index = 0
    for edge in crossings(times, bs, threshold, 0):
        if edge < start or edge > end:
            continue
        while fall_index + 1 < len(falls) and falls[fall_index + 1] <= edge:
            fall_index += 1
        if not falls or falls[fall_index] > edge or edge - falls[fall_index] > VALID_WINDOW:
            late += 1
    return late


def decisions(times, strobe, setb, resetb, vdd, start, end):
    """(time, decided) for each STROBE rise in [start, end], time taken to the first of SETB and RESETB falling.

    A strobe that ends with neither fallen counts its whole length and is not decided, so an
    undecided cycle is never short.
    """
    threshold = vdd / 2
    rises = [edge for edge in rising_edges(times, strobe, threshold) if start <= edge <= end]
    if not rises:
        raise MeasurementError("no strobe in the record")
    falls = falling_edges(times, strobe, threshold)
    decided = sorted(falling_edges(times, setb, threshold) + falling_edges(times, resetb, threshold))
    result = []
    fall_index = decided_index = 0
    for rise in rises:
        while fall_index < len(falls) and falls[fall_index] <= rise:
            fall_index += 1
        while decided_index < len(decided) and decided[decided_index] < rise:
            decided_index += 1
        strobe_end = falls[fall_index] if fall_index < len(falls) else times[-1]
        if decided_index < len(decided) and decided[decided_index] <= strobe_end:
            result.append((decided[decided_index] - rise, True))
        else:
            result.append((strobe_end - rise, False))
    return result


def decision_times(times, strobe, setb, resetb, vdd, start, end):
    return [time for time, _ in decisions(times, strobe, setb, resetb, vdd, start, end)]


# FIGURES

def density(bits):
    if not bits:
        raise MeasurementError("no bits")
    return sum(bits) / len(bits)


def density_error_pct(ones_density, dc_input):
    """Error in percent of the specification's full scale (0.4 V differential)."""
    return abs((2 * ones_density - 1) * FULL_SCALE_RATIO - dc_input) * 100


def fundamental(bits, frequency, sample_rate):
    """Amplitude of the +-1 bitstream at one frequency, in units of the reference."""
    count = len(bits)
    periods = count * frequency / sample_rate
    if count == 0 or abs(periods - round(periods)) > 1e-6 or round(periods) < 1:
        raise MeasurementError(f"{periods:.4f} tone periods in the window; a whole number is needed")
    total = 0j
    for index, bit in enumerate(bits):
        total += (2 * bit - 1) * cmath.exp(-2j * math.pi * frequency * index / sample_rate)
    return 2 * abs(total) / count


def offset_pct(bits):
    """Mean of the +-1 bitstream in percent of the specification's full scale."""
    if not bits:
        raise MeasurementError("no bits")
    mean = sum(2 * bit - 1 for bit in bits) / len(bits)
    return mean * FULL_SCALE_RATIO * 100


def gain_db(amplitude_reference, input_amplitude):
    if amplitude_reference <= 0 or input_amplitude <= 0:
        raise MeasurementError("gain of a zero amplitude")
    return 20 * math.log10(amplitude_reference * REFERENCE_V / input_amplitude)


# COMMAND LINE

def print_timing(late, timing):
    print(f"late_edges = {late}")
    if timing is not None:
        print(f"decision_ns = {max(time for time, _ in timing) * 1e9:.3f}")
        print(f"undecided = {sum(1 for _, decided in timing if not decided)}")


def environment_float(name):
    text = os.environ.get(name)
    if text is None:
        raise MeasurementError(f"{name} is not set")
    try:
        return float(text)
    except ValueError:
        raise MeasurementError(f"{name} is not a number: {text}")


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Bitstream figures from a wrdata file of CLK and BS")
    parser.add_argument("figure", choices=["density", "gain", "mean"])
    parser.add_argument("--file", default="bitstream.txt")
    parser.add_argument("--decision", help="wrdata file of STROBE, SETB and RESETB (density reads decision.txt)")
    parser.add_argument("--cycles", type=int, default=1024)
    parser.add_argument("--freq", type=float, help="tone frequency, Hz (gain)")
    parser.add_argument("--amplitude", type=float, help="differential input amplitude, V (gain)")
    parser.add_argument("--clock", type=float, default=640e3)
    options = parser.parse_args(arguments)
    try:
        folder = os.environ.get("SIGNOFF_DIR", ".")
        vdd = environment_float("SIGNOFF_VDD")
        times, clk, bs = read_wrdata(os.path.join(folder, options.file))
        bits = sample_bits(times, clk, bs, vdd, options.cycles)
        late = late_edges(times, clk, bs, vdd, options.cycles)
        decision = options.decision
        if decision is None and options.figure == "density":
            decision = "decision.txt"
        timing = None
        if decision is not None:
            start, end = record_span(times, clk, vdd, options.cycles)
            strobe_times, (strobe, setb, resetb) = read_signals(os.path.join(folder, decision), 3)
            timing = decisions(strobe_times, strobe, setb, resetb, vdd, start, end)
        if options.figure == "density":
            dc_input = environment_float("SIGNOFF_DC_INPUT")
            ones = density(bits)
            print(f"density = {ones:.6f}")
            print(f"error_pct = {density_error_pct(ones, dc_input):.4f}")
        elif options.figure == "mean":
            print(f"offset_pct = {offset_pct(bits):.4f}")
        else:
            if options.freq is None or options.amplitude is None:
                raise MeasurementError("gain needs --freq and --amplitude")
            amplitude = fundamental(bits, options.freq, options.clock)
            print(f"fundamental_ref = {amplitude:.6f}")
            print(f"gain_db = {gain_db(amplitude, options.amplitude):.4f}")
            print(f"offset_pct = {offset_pct(bits):.4f}")
        print_timing(late, timing)
    except MeasurementError as error:
        print(f"bitstream: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
