import math
import os
import re
import subprocess

import numpy

import transistor
from transistor import MeasurementError

BOLTZMANN = 1.380649e-23
EXTRACTION_CYCLES = 192
EXTRACTION_AMPLITUDE_V = 0.2832     # -3 dBFS, differential
EXTRACTION_PERIOD_CYCLES = 48       # 13.3 kHz, three periods
START_CYCLES = 16                   # at the input of the run that the model is to follow
OVERLOAD_CYCLES = 48                # then twice full scale, each way, to find where the outputs clip
OVERLOAD_V = 0.8
FIT_GOAL_V = 80e-6                  # residual of a fit within the linear range
FIT_RESIDUAL_LIMIT_V = 5e-3         # a fit this poor, 2 % of a DAC step, means the equations do not hold
LINEAR_QUANTILES = numpy.linspace(1.0, 0.3, 36)    # output ranges tried for the fit, widest first
NAMES = ["LEAK1", "GAIN1", "DAC1_ONE", "DAC1_ZERO", "SETTLE1", "HIGH1", "LOW1",
         "LEAK2", "GAIN2", "DAC2_ONE", "DAC2_ZERO", "SETTLE2", "HIGH2", "LOW2",
         "THRESHOLD", "RESET1", "RESET2", "FIRST_BIT", "NOISE1", "NOISE2"]


# EXTRACTION RUN

def extraction_input(start=None, cycles=EXTRACTION_CYCLES):
    """A -3 dBFS sine through the integrators' range, then an overload that drives them into their limits.

    With a start level, the run begins at that DC input, so that its reset release is the one that a
    run at that input sees.
    """
    tone = cycles - OVERLOAD_CYCLES
    turn = cycles - OVERLOAD_CYCLES // 2
    values = []
    for index in range(cycles + 1):
        if start is not None and index < START_CYCLES:
            values.append(start)
        elif index < tone:
            values.append(EXTRACTION_AMPLITUDE_V * math.sin(2 * math.pi * index / EXTRACTION_PERIOD_CYCLES))
        else:
            values.append(OVERLOAD_V if index < turn else -OVERLOAD_V)
    return values


# FIT
# Cycle k's states are read at the end of its P1 and its decision is made in that P1, so
#   y1[k+1] = LEAK1 y1[k] + GAIN1 u[k] + DAC1(d[k]) + SETTLE1 (2 d[k-1] - 1)
#   y2[k+1] = LEAK2 y2[k] + GAIN2 y1[k] + DAC2(d[k]) + SETTLE2 (2 d[k-1] - 1)
# with one constant for each decision, so that each DAC polarity and the offsets come out apart.

def linear_fit(design, target, magnitude):
    """Fit on the cycles whose outputs stay below a level: the widest level at which the equations hold
    to FIT_GOAL_V, or failing that the level that fits best, if within FIT_RESIDUAL_LIMIT_V.

    Returns the coefficients, the rms residual and the mask of the cycles used.
    """
    best = None
    for level in sorted(set(numpy.quantile(magnitude, LINEAR_QUANTILES)), reverse=True):
        kept = magnitude <= level
        if kept.sum() < design.shape[1] * 4 or numpy.linalg.matrix_rank(design[kept]) < design.shape[1]:
            break
        coefficients, *_ = numpy.linalg.lstsq(design[kept], target[kept], rcond=None)
        residual = float(numpy.sqrt(numpy.mean((target[kept] - design[kept] @ coefficients) ** 2)))
        if residual < FIT_GOAL_V:
            return coefficients, residual, kept
        if best is None or residual < best[1]:
            best = (coefficients, residual, kept)
    if best is None or not best[1] < FIT_RESIDUAL_LIMIT_V:
        found = "no fit" if best is None else f"{best[1] * 1e3:.3f} mV rms at best"
        raise MeasurementError(f"the difference equations do not hold: {found}")
    return best


def fit_integrators(rows):
    """Coefficients of both integrators, fitted on the cycles that they follow linearly.

    Cycles left out of the fit are those in which an output went beyond its linear range, and
    where an output went beyond that range on one side, its limit there is the extreme that it
    reached in the run. A side that never left the range is held within the supply only.
    """
    if len(rows) < 16:
        raise MeasurementError(f"{len(rows)} cycles are too few for a fit")
    vdd = transistor.bitstream.environment_float("SIGNOFF_VDD")
    first, second, target1, target2, magnitude1, magnitude2 = [], [], [], [], [], []
    for index in range(1, len(rows) - 1):
        now, after, before = rows[index], rows[index + 1], rows[index - 1]
        one = float(now["bit"])
        previous = 2.0 * before["bit"] - 1.0
        first.append([now["y1"], now["input"], one, 1.0 - one, previous])
        second.append([now["y2"], now["y1"], one, 1.0 - one, previous])
        target1.append(after["y1"])
        target2.append(after["y2"])
        magnitude1.append(max(abs(now["y1"]), abs(after["y1"])))
        magnitude2.append(max(abs(now["y1"]), abs(now["y2"]), abs(after["y2"])))
    result = {}
    for prefix, design, target, magnitude in (("1", first, target1, magnitude1), ("2", second, target2, magnitude2)):
        coefficients, residual, kept = linear_fit(numpy.array(design), numpy.array(target), numpy.array(magnitude))
        leak, gain, one, zero, settle = (float(value) for value in coefficients)
        outputs = [row[f"y{prefix}"] for row in rows]
        clipped = int(len(kept) - kept.sum())
        level = float(numpy.array(magnitude)[kept].max())
        result.update({f"LEAK{prefix}": leak, f"GAIN{prefix}": gain, f"DAC{prefix}_ONE": one,
                       f"DAC{prefix}_ZERO": zero, f"SETTLE{prefix}": settle, f"RESIDUAL{prefix}": residual,
                       f"CLIPPED{prefix}": clipped,
                       f"HIGH{prefix}": max(outputs) if max(outputs) > level else 2 * vdd,
                       f"LOW{prefix}": min(outputs) if min(outputs) < -level else -2 * vdd})
    return result


def threshold(rows):
    """Comparator offset at integrator 2's output, and the decisions that it leaves unexplained.

    The comparator also sees how far integrator 2 is still settling, so a few decisions within
    about 2 mV of zero can fall on the other side. The threshold is the middle of the widest gap
    between outputs that gives the fewest such misfits.
    """
    pairs = sorted((row["y2"], row["bit"]) for row in rows[1:])
    if not pairs or len({bit for _, bit in pairs}) < 2:
        raise MeasurementError("the run has decisions of one polarity only")
    best = None
    # Misfits with the threshold below every output: every zero is one
    misfits = sum(1 for _, bit in pairs if bit == 0)
    for index in range(len(pairs) - 1):
        misfits += 1 if pairs[index][1] == 1 else -1
        low, high = pairs[index][0], pairs[index + 1][0]
        candidate = (misfits, -(high - low), (low + high) / 2)
        if high > low and (best is None or candidate < best):
            best = candidate
    if best is None:
        raise MeasurementError("integrator 2's outputs are all equal")
    return best[2], best[0]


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
    states = transistor.run(folder, "extraction", extraction_input(start), EXTRACTION_CYCLES)
    rows = transistor.read_states(states, EXTRACTION_CYCLES)
    values = fit_integrators(rows)
    values["THRESHOLD"], values["MISFITS"] = threshold(rows)
    values["RESET1"], values["RESET2"], values["FIRST_BIT"] = rows[0]["y1"], rows[0]["y2"], rows[0]["bit"]

    with open(os.environ["SIGNOFF_NETLIST"]) as handle:
        line = sampling_capacitor_line(handle.read())
    with open(transistor.MODULATOR) as handle:
        instances = integrator_values(handle.read())
    kelvin = transistor.bitstream.environment_float("SIGNOFF_TEMP") + 273.15
    for prefix, instance in (("1", "XINT1"), ("2", "XINT2")):
        capacitance = simulate_capacitor(folder, instance.lower(), line, instances[instance]["cs"])
        values[f"CS{prefix}"] = capacitance
        # Integrator 1 sees its input through GAIN1, integrator 2 sees integrator 1 through GAIN2
        values[f"NOISE{prefix}"] = ktc_noise(capacitance, abs(values[f"GAIN{prefix}"]), kelvin)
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
    print(f"dac1_one_v = {values['DAC1_ONE']:.6f}")
    print(f"dac1_zero_v = {values['DAC1_ZERO']:.6f}")
    print(f"offset_mv = {-offset / values['GAIN1'] * 1e3:.4f}")
    print(f"leak1 = {values['LEAK1']:.6f}")
    print(f"settle1_mv = {values['SETTLE1'] * 1e3:.4f}")
    print(f"gain2 = {values['GAIN2']:.6f}")
    print(f"dac2_one_v = {values['DAC2_ONE']:.6f}")
    print(f"dac2_zero_v = {values['DAC2_ZERO']:.6f}")
    print(f"leak2 = {values['LEAK2']:.6f}")
    print(f"settle2_mv = {values['SETTLE2'] * 1e3:.4f}")
    print(f"high1_v = {values['HIGH1']:.4f}")
    print(f"low1_v = {values['LOW1']:.4f}")
    print(f"high2_v = {values['HIGH2']:.4f}")
    print(f"low2_v = {values['LOW2']:.4f}")
    print(f"clipped1 = {values['CLIPPED1']}")
    print(f"clipped2 = {values['CLIPPED2']}")
    print(f"threshold_mv = {values['THRESHOLD'] * 1e3:.4f}")
    print(f"comparator_misfits = {values['MISFITS']}")
    print(f"fit1_uv = {values['RESIDUAL1'] * 1e6:.2f}")
    print(f"fit2_uv = {values['RESIDUAL2'] * 1e6:.2f}")
    print(f"cs1_ff = {values['CS1'] * 1e15:.3f}")
    print(f"cs2_ff = {values['CS2'] * 1e15:.3f}")
    print(f"ktc1_uv = {values['NOISE1'] * 1e6:.2f}")
