import math
import os
import re
import subprocess

import numpy

import transistor
from transistor import MeasurementError

BOLTZMANN = 1.380649e-23
EXTRACTION_CYCLES = 273
EXTRACTION_AMPLITUDE_V = 0.2832     # -3 dBFS, differential
EXTRACTION_PERIOD_CYCLES = 48       # 13.3 kHz
START_CYCLES = 16                   # at the input of the run that the model is to follow
TONE_END = 112                      # two periods after the start
# DC at 1.05 of full scale drives integrator 2 as far as a 0 dBFS tone usually goes, and at some
# corners into its compression. A push at 1.5 of full scale each way then takes integrator 1 beyond a
# 0 dBFS tone's peak, and twice full scale each way drives both outputs into their limits.
DC_V = 0.42
DC_CYCLES = 48
PUSH_V = 0.6
PUSH_CYCLES = 8
OVERLOAD_V = 0.8
OVERLOAD_CYCLES = 49
# Integrator 2 steps through the push and the overload by more than any in-range signal takes it, and
# slews there, so its fit ends with the DC; integrator 1's fit takes the push, and the overload sets
# only the limits
FITTED_ROWS = (TONE_END + 2 * DC_CYCLES + 2 * PUSH_CYCLES + 1, TONE_END + 2 * DC_CYCLES + 1)
THRESHOLD_STEP_V = 10e-6           # a threshold at a gap's edge stands this far inside it
LINEAR_QUANTILES = numpy.linspace(1.0, 0.3, 36)    # output ranges tried for the fit, widest first
COEFFICIENTS = ["LEAK", "GAIN", "REPEAT", "CUBIC", "DAC{}_ONE", "DAC{}_ZERO", "SETTLE", "COMPRESS{}_3", "COMPRESS{}_5"]
NAMES = ["LEAK1", "GAIN1", "REPEAT1", "CUBIC1", "DAC1_ONE", "DAC1_ZERO", "SETTLE1", "COMPRESS1_3", "COMPRESS1_5",
         "HIGH1", "LOW1",
         "LEAK2", "GAIN2", "REPEAT2", "CUBIC2", "DAC2_ONE", "DAC2_ZERO", "SETTLE2", "COMPRESS2_3", "COMPRESS2_5",
         "HIGH2", "LOW2",
         "THRESHOLD", "RESET1", "RESET2", "FIRST_BIT", "NOISE1", "NOISE2"]


# EXTRACTION RUN

def extraction_input(start=None, cycles=EXTRACTION_CYCLES):
    """A -3 dBFS sine through the integrators' range, DC and then a push beyond full scale each way,
    and an overload.

    With a start level, the run begins at that DC input, so that its reset release is the one that a
    run at that input sees.
    """
    if cycles != EXTRACTION_CYCLES:
        raise MeasurementError(f"the parameter run is {EXTRACTION_CYCLES} cycles, not {cycles}")
    segments = [(DC_V, DC_CYCLES), (-DC_V, DC_CYCLES), (PUSH_V, PUSH_CYCLES), (-PUSH_V, PUSH_CYCLES),
                (OVERLOAD_V, OVERLOAD_CYCLES - OVERLOAD_CYCLES // 2), (-OVERLOAD_V, OVERLOAD_CYCLES // 2 + 1)]
    values = []
    for index in range(TONE_END):
        if start is not None and index < START_CYCLES:
            values.append(start)
        else:
            values.append(EXTRACTION_AMPLITUDE_V * math.sin(2 * math.pi * index / EXTRACTION_PERIOD_CYCLES))
    for level, count in segments:
        values.extend([level] * count)
    if len(values) != cycles + 1:
        raise MeasurementError(f"the parameter run's input holds {len(values)} values for {cycles} cycles")
    return values


# FIT
# Cycle k's states are read at the end of its P1 and its decision d is made in that P1. With s the
# sign of a decision, x the integrator's input and q(y) = y + C3 y^3 + C5 y^5 its charge,
#   q(y[k+1]) = LEAK y[k] + C3 y[k]^3 + C5 y[k]^5 + (GAIN + REPEAT s[k] s[k-1]) x[k] + CUBIC x[k]^3
#               + DAC(d[k]) + SETTLE s[k-1]
# which is linear in the coefficients once the compression terms of y[k+1] move to the right-hand side.
# One constant for each decision keeps each DAC polarity and the offsets apart.

def design_rows(rows, which):
    """Design matrix, target and largest magnitude of each cycle for integrator 1 or 2."""
    design, target, magnitude = [], [], []
    for index in range(1, len(rows) - 1):
        now, after, before = rows[index], rows[index + 1], rows[index - 1]
        one = float(now["bit"])
        sign = 2.0 * one - 1.0
        earlier = 2.0 * before["bit"] - 1.0
        state, following = (now["y1"], after["y1"]) if which == 1 else (now["y2"], after["y2"])
        source = now["input"] if which == 1 else now["y1"]
        design.append([state, source, source * sign * earlier, source ** 3, one, 1.0 - one, earlier,
                       state ** 3 - following ** 3, state ** 5 - following ** 5])
        target.append(following)
        if which == 1:
            magnitude.append(max(abs(state), abs(following)))
        else:
            magnitude.append(max(abs(now["y1"]), abs(state), abs(following)))
    return numpy.array(design), numpy.array(target), numpy.array(magnitude)


def linear_fit(design, target, magnitude, goal):
    """Fit on the cycles whose outputs stay below a level, at the widest level at which the residual,
    divided by the fitted input gain, is within goal (the kT/C noise at the integrator's input).
    Where no level holds to it, the level that comes nearest is taken, and its ratio to the goal,
    above one, is reported for a row to judge.

    Returns the coefficients, the rms residual, the mask of the cycles used and the referred
    residual over the goal.
    """
    best = None
    for level in sorted(set(numpy.quantile(magnitude, LINEAR_QUANTILES)), reverse=True):
        kept = magnitude <= level
        if kept.sum() < design.shape[1] * 4 or numpy.linalg.matrix_rank(design[kept]) < design.shape[1]:
            break
        coefficients, *_ = numpy.linalg.lstsq(design[kept], target[kept], rcond=None)
        residual = float(numpy.sqrt(numpy.mean((target[kept] - design[kept] @ coefficients) ** 2)))
        referred = residual / abs(coefficients[1]) if coefficients[1] != 0 else math.inf
        if referred <= goal:
            return coefficients, residual, kept, referred / goal
        if best is None or referred < best[3]:
            best = (coefficients, residual, kept, referred)
    if best is None or not math.isfinite(best[3]):
        raise MeasurementError("the difference equations cannot be fitted: too few cycles or no input gain")
    return best[0], best[1], best[2], best[3] / goal


def monotonic(cube, fifth, limit):
    """Whether q(y) = y + cube y^3 + fifth y^5 rises over |y| <= limit, so that each charge has one output."""
    grid = numpy.linspace(0.0, limit, 401)
    return bool(numpy.all(1.0 + 3.0 * cube * grid ** 2 + 5.0 * fifth * grid ** 4 > 0.0))


def fit_integrators(rows, ktc_input, fitted=(None, None)):
    """Coefficients of both integrators, fitted over the widest output range over which each holds to
    the kT/C noise at its input (ktc_input, a pair in V rms), with the ratio of the residual to it.

    Each integrator is fitted on the first rows of the run that fitted gives it (all where None), and
    the whole run serves for the limits. Cycles left out of the fit are those in which an output went
    beyond that range (the window), and where an output went beyond it on one side, its limit there is
    the extreme that it reached in the run. A side that never left the range is held within the
    supply only.
    """
    counts = [len(rows) if count is None else count for count in fitted]
    if any(count < 48 or count > len(rows) for count in counts):
        raise MeasurementError(f"{counts} of {len(rows)} cycles cannot be fitted")
    vdd = transistor.bitstream.environment_float("SIGNOFF_VDD")
    result = {}
    for which in (1, 2):
        design, target, magnitude = design_rows(rows[:counts[which - 1]], which)
        coefficients, residual, kept, ratio = linear_fit(design, target, magnitude, ktc_input[which - 1])
        outputs = [row[f"y{which}"] for row in rows]
        window = float(magnitude[kept].max())
        high = max(outputs) if max(outputs) > window else 2 * vdd
        low = min(outputs) if min(outputs) < -window else -2 * vdd

        # A compression that turns over inside the limits leaves an output with two charges, so the
        # integrator is fitted again without it, and the ratio then tells how far the fit is off. A
        # differential output cannot pass the supply, whatever limit an unclipped side was given.
        dropped = not monotonic(coefficients[-2], coefficients[-1], min(max(high, -low), vdd))
        if dropped:
            linear, residual, kept, ratio = linear_fit(design[:, :-2], target, magnitude, ktc_input[which - 1])
            coefficients = list(linear) + [0.0, 0.0]
            window = float(magnitude[kept].max())
        for name, value in zip(COEFFICIENTS, coefficients):
            key = name.format(which) if "{}" in name else f"{name}{which}"
            result[key] = float(value)
        result.update({f"RESIDUAL{which}": residual, f"FIT_RATIO{which}": ratio, f"CLIPPED{which}": int(len(kept) - kept.sum()),
                       f"WINDOW{which}": window, f"HIGH{which}": high, f"LOW{which}": low,
                       f"COMPRESSION_DROPPED{which}": int(dropped)})
    return result


def threshold(rows):
    """Comparator offset at integrator 2's output, and the decisions that it leaves unexplained.

    The comparator also sees how far integrator 2 is still settling, so a few decisions within
    about 1 mV of zero can fall on the other side. A short run holds few decisions near zero and
    leaves gaps of several millivolts there, whose middle can lie far from the trip point, so of the
    thresholds that leave the fewest misfits, the one nearest zero is taken: the latch is drawn
    symmetric.
    """
    pairs = sorted((row["y2"], row["bit"]) for row in rows[1:])
    if not pairs or len({bit for _, bit in pairs}) < 2:
        raise MeasurementError("the run has decisions of one polarity only")
    # Misfits with the threshold below every output: every zero is one
    misfits = sum(1 for _, bit in pairs if bit == 0)
    gaps = []
    for index in range(len(pairs) - 1):
        misfits += 1 if pairs[index][1] == 1 else -1
        low, high = pairs[index][0], pairs[index + 1][0]
        if high > low:
            gaps.append((misfits, low, high))
    if not gaps:
        raise MeasurementError("integrator 2's outputs are all equal")
    fewest = min(gap[0] for gap in gaps)
    best = None
    for count, low, high in gaps:
        if count != fewest:
            continue
        # Inside the open gap, so that no output sits on the threshold itself
        inside = min((high - low) / 2, THRESHOLD_STEP_V)
        candidate = min(max(0.0, low + inside), high - inside)
        if best is None or abs(candidate) < abs(best):
            best = candidate
    return best, fewest


# SAMPLING CAPACITORS
# Each capacitor is simulated as the integrator draws it, from its own line in the cell netlist,
# with the value that the modulator level gives it.

CAPACITOR_DECK = """sampling capacitor of {name}
.include {header}
.subckt sampling_capacitor TOPP BOTP cs=250f
{line}
.ends
XCAP top 0 sampling_capacitor cs={value}
VAC top 0 dc 0.72 ac 1
.control
set num_threads=1
ac lin 1 1meg 1meg
let farad = abs(i(vac)) / (2 * pi * 1e6)
print farad
.endc
.end
"""


def sampling_capacitor_line(netlist_text):
    inside = False
    for line in netlist_text.splitlines():
        if re.match(r"\s*\.subckt\s+integrator\s", line, re.IGNORECASE):
            inside = True
        elif inside and re.match(r"\s*\.ends", line, re.IGNORECASE):
            break
        elif inside and re.match(r"\s*XCSP\s+TOPP\s+BOTP\s", line, re.IGNORECASE):
            return line.split("$")[0].strip()
    raise MeasurementError("no XCSP line in the integrator of the cell netlist")


def integrator_values(modulator_text):
    """cs and ci of each integrator instance of the modulator level."""
    values = {}
    for line in modulator_text.splitlines():
        fields = line.split("$")[0].split()
        if fields and fields[0].upper() in ("XINT1", "XINT2"):
            parameters = dict(field.split("=", 1) for field in fields if "=" in field)
            if "cs" not in parameters or "ci" not in parameters:
                raise MeasurementError(f"{fields[0]} has no cs or ci")
            values[fields[0].upper()] = parameters
    if set(values) != {"XINT1", "XINT2"}:
        raise MeasurementError("the modulator level lacks XINT1 or XINT2")
    return values


def simulate_capacitor(folder, name, line, value):
    header = os.environ.get("SIGNOFF_HEADER")
    if not header:
        raise MeasurementError("SIGNOFF_HEADER is not set")
    deck = os.path.join(folder, f"capacitor_{name}.sp")
    with open(deck, "w") as handle:
        handle.write(CAPACITOR_DECK.format(name=name, header=header, line=line, value=value))
    try:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True, timeout=300)
    except subprocess.TimeoutExpired:
        raise MeasurementError(f"capacitor run of {name} did not finish")
    with open(deck.replace(".sp", ".log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    match = re.search(r"^farad\s*=\s*(\S+)", result.stdout, re.MULTILINE)
    if result.returncode != 0 or match is None:
        raise MeasurementError(f"capacitor run of {name} gave no value (exit {result.returncode})")
    farad = float(match.group(1))
    if not 1e-15 < farad < 1e-11:
        raise MeasurementError(f"capacitor of {name} reads {farad} F")
    return farad


def ktc_noise(capacitance, gain, kelvin):
    """Output noise a cycle of a differential integrator: kT/C on each side in each phase, 4 kT/Cs at the input."""
    return gain * math.sqrt(4 * BOLTZMANN * kelvin / capacitance)


# ALL PARAMETERS

def extract(folder, start=None):
    """Parameters from one run of the modulator as wired. The reset release and first decision are those
    of a run that begins at the start input (volts), or at the -3 dBFS tone's start without one.

    The comparator decides on integrator 2 within a few uV of zero at the first strobe after the
    release, so that decision depends on the input and is taken from a run that starts at it.
    """
    os.makedirs(folder, exist_ok=True)
    with open(os.environ["SIGNOFF_NETLIST"]) as handle:
        line = sampling_capacitor_line(handle.read())
    with open(transistor.MODULATOR) as handle:
        instances = integrator_values(handle.read())
    kelvin = transistor.bitstream.environment_float("SIGNOFF_TEMP") + 273.15
    capacitances = [simulate_capacitor(folder, instance.lower(), line, instances[instance]["cs"])
                    for instance in ("XINT1", "XINT2")]
    ktc_input = [ktc_noise(capacitance, 1.0, kelvin) for capacitance in capacitances]

    states = transistor.run(folder, "extraction", extraction_input(start), EXTRACTION_CYCLES)
    rows = transistor.read_states(states, EXTRACTION_CYCLES)
    values = fit_integrators(rows, ktc_input, FITTED_ROWS)
    # Integrator 2 slews through the push and the overload, and the comparator then strobes on an
    # output still on its way, so only the decisions of its fitted cycles place the threshold
    values["THRESHOLD"], values["MISFITS"] = threshold(rows[:FITTED_ROWS[1]])
    values["DECISIONS"] = FITTED_ROWS[1] - 1
    values["RESET1"], values["RESET2"], values["FIRST_BIT"] = rows[0]["y1"], rows[0]["y2"], rows[0]["bit"]
    for prefix, capacitance, noise in zip("12", capacitances, ktc_input):
        values[f"CS{prefix}"] = capacitance
        # Integrator 1 sees its input through GAIN1, integrator 2 sees integrator 1 through GAIN2
        values[f"NOISE{prefix}"] = noise * abs(values[f"GAIN{prefix}"])
    return values


def write_header(values, path, source):
    lines = [f"// Model parameters written by model/parameters.py from {source}"]
    for name in NAMES:
        if name not in values:
            raise MeasurementError(f"parameter {name} missing")
        if name == "FIRST_BIT":
            lines.append(f"localparam bit  {name} = 1'b{int(values[name])};")
        else:
            lines.append(f"localparam real {name} = {values[name]:.9e};")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def print_figures(values):
    """The parameters as figures, the offsets referred to the input in mV."""
    offset = (values["DAC1_ONE"] + values["DAC1_ZERO"]) / 2
    print(f"gain1 = {values['GAIN1']:.6f}")
    print(f"repeat1 = {values['REPEAT1']:.4e}")
    print(f"cubic1 = {values['CUBIC1']:.4e}")
    print(f"dac1_one_v = {values['DAC1_ONE']:.6f}")
    print(f"dac1_zero_v = {values['DAC1_ZERO']:.6f}")
    print(f"offset_mv = {-offset / values['GAIN1'] * 1e3:.4f}")
    print(f"leak1 = {values['LEAK1']:.6f}")
    print(f"settle1_mv = {values['SETTLE1'] * 1e3:.4f}")
    print(f"compress1_3 = {values['COMPRESS1_3']:.4e}")
    print(f"compress1_5 = {values['COMPRESS1_5']:.4e}")
    print(f"gain2 = {values['GAIN2']:.6f}")
    print(f"repeat2 = {values['REPEAT2']:.4e}")
    print(f"cubic2 = {values['CUBIC2']:.4e}")
    print(f"dac2_one_v = {values['DAC2_ONE']:.6f}")
    print(f"dac2_zero_v = {values['DAC2_ZERO']:.6f}")
    print(f"leak2 = {values['LEAK2']:.6f}")
    print(f"settle2_mv = {values['SETTLE2'] * 1e3:.4f}")
    print(f"compress2_3 = {values['COMPRESS2_3']:.4e}")
    print(f"compress2_5 = {values['COMPRESS2_5']:.4e}")
    print(f"window1_v = {values['WINDOW1']:.4f}")
    print(f"window2_v = {values['WINDOW2']:.4f}")
    print(f"high1_v = {values['HIGH1']:.4f}")
    print(f"low1_v = {values['LOW1']:.4f}")
    print(f"high2_v = {values['HIGH2']:.4f}")
    print(f"low2_v = {values['LOW2']:.4f}")
    print(f"clipped1 = {values['CLIPPED1']}")
    print(f"clipped2 = {values['CLIPPED2']}")
    print(f"threshold_mv = {values['THRESHOLD'] * 1e3:.4f}")
    print(f"comparator_misfits = {values['MISFITS']}")
    print(f"comparator_misfits_per_256 = {values['MISFITS'] * 256 / values['DECISIONS']:.3f}")
    print(f"fit1_uv = {values['RESIDUAL1'] * 1e6:.2f}")
    print(f"fit2_uv = {values['RESIDUAL2'] * 1e6:.2f}")
    print(f"compression_dropped1 = {values['COMPRESSION_DROPPED1']}")
    print(f"compression_dropped2 = {values['COMPRESSION_DROPPED2']}")
    print(f"fit1_ratio = {values['FIT_RATIO1']:.4f}")
    print(f"fit2_ratio = {values['FIT_RATIO2']:.4f}")
    print(f"fit_ratio = {max(values['FIT_RATIO1'], values['FIT_RATIO2']):.4f}")
    print(f"cs1_ff = {values['CS1'] * 1e15:.3f}")
    print(f"cs2_ff = {values['CS2'] * 1e15:.3f}")
    print(f"ktc1_uv = {values['NOISE1'] * 1e6:.2f}")
    print(f"ktc2_uv = {values['NOISE2'] * 1e6:.2f}")
