import math
import os
import re
import subprocess
import sys

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import bitstream  # noqa: E402
from bitstream import MeasurementError  # noqa: E402

TEMPLATE = os.path.join(ROOT, "model", "modulator_run.sp")
MODULATOR = os.path.join(ROOT, "spice", "modulator.spice")
KIT_CELLS = os.path.join("libs.ref", "sky130_fd_sc_hd", "spice", "sky130_fd_sc_hd.spice")
PERIOD_S = 1.5625e-6
SETTLE_CYCLES = 8             # cycles of reset ahead of the release, as in the density bench
VCM_V = 0.72
STATE_VECTORS = ["v(clk)", "v(bs)", "v(inp)", "v(inn)", "v(xmod.y1p)", "v(xmod.y1n)", "v(xmod.y2p)", "v(xmod.y2n)"]
SAMPLE_BEFORE_EDGE_S = 10e-9  # states are read this long before each rising CLK edge, at the end of P1


# NETLIST

def subcircuit_names(text):
    return {match.group(1).lower() for match in re.finditer(r"^\s*\.subckt\s+(\S+)", text, re.MULTILINE | re.IGNORECASE)}


def used_subcircuits(text):
    """Names that X lines of the text instantiate: the last field before any parameter."""
    names = set()
    for line in text.splitlines():
        fields = line.split("$")[0].split()
        if not fields or not fields[0].upper().startswith("X"):
            continue
        plain = [field for field in fields[1:] if "=" not in field]
        if plain:
            names.add(plain[-1].lower())
    return names


def kit_cells(netlist_text, pdk_root):
    """Standard cells that the modulator level uses and the cell netlist lacks, copied from the kit."""
    with open(MODULATOR) as handle:
        wanted = {name for name in used_subcircuits(handle.read()) if name.startswith("sky130_fd_sc_hd__")}
    missing = sorted(wanted - subcircuit_names(netlist_text))
    if not missing:
        return ""
    path = os.path.join(pdk_root, "sky130A", KIT_CELLS)
    if not os.path.isfile(path):
        raise MeasurementError(f"no standard-cell netlist {path}")
    with open(path) as handle:
        library = handle.read()
    blocks = []
    for name in missing:
        match = re.search(rf"^\.subckt\s+{re.escape(name)}\s.*?^\.ends", library, re.MULTILINE | re.DOTALL | re.IGNORECASE)
        if match is None:
            raise MeasurementError(f"{name} is not in {path}")
        blocks.append(match.group(0))
    return "\n".join(blocks)


# DECKS

def pwl(points):
    body = " ".join(f"{time:.6e} {value:.6f}" for time, value in points)
    return f"pwl({body})"


def differential_sources(samples):
    """PWL of both input pins for one differential value a cycle, held from each falling CLK edge.

    samples[k] is the differential input in volts for cycle k after the release. The value steps
    2 ns after the falling edge, so the pins have settled through 10 kohm and 4 pF long before the
    sampling ends at the rising edge.
    """
    points_p, points_n = [], []
    start = SETTLE_CYCLES * PERIOD_S
    first = samples[0]
    points_p.append((0.0, VCM_V + first / 2))
    points_n.append((0.0, VCM_V - first / 2))
    previous = first
    for index, value in enumerate(samples):
        if index == 0 or value == previous:
            continue
        edge = start + index * PERIOD_S
        for points, sign in ((points_p, 1), (points_n, -1)):
            points.append((edge + 1e-9, VCM_V + sign * previous / 2))
            points.append((edge + 2e-9, VCM_V + sign * value / 2))
        previous = value
    if len(points_p) == 1:
        return f"{points_p[0][1]:.6f}", f"{points_n[0][1]:.6f}"
    return pwl(points_p), pwl(points_n)


def write_deck(folder, name, samples, cycles, vectors=None):
    """Deck of the modulator as wired, from reset, with one input value a cycle."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    pdk_root = os.environ.get("PDK_ROOT")
    for label, value in (("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", netlist), ("PDK_ROOT", pdk_root)):
        if not value:
            raise MeasurementError(f"{label} is not set")
    with open(netlist) as handle:
        netlist_text = handle.read()
    with open(TEMPLATE) as handle:
        deck = handle.read()
    if len(samples) < cycles:
        raise MeasurementError(f"{len(samples)} input values for {cycles} cycles")
    input_p, input_n = differential_sources(samples[:cycles + 1])
    vectors = vectors or STATE_VECTORS
    replacements = {
        "@HEADER@": f".include {header}",
        "@NETLIST@": f".include {netlist}",
        "@ROOT@": ROOT,
        "@KIT_CELLS@": kit_cells(netlist_text, pdk_root),
        "@CYCLES@": str(cycles),
        "@INPUT_P@": input_p,
        "@INPUT_N@": input_n,
    }
    for key, value in replacements.items():
        if key not in deck:
            raise MeasurementError(f"{TEMPLATE} has no {key}")
        deck = deck.replace(key, value)
    deck = deck.replace(" ".join(STATE_VECTORS), " ".join(vectors))
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(deck)
    return path


def run(folder, name, samples, cycles, vectors=None, timeout=1800):
    """Write and run one deck in its own subfolder, and return the path of its states file."""
    run_folder = os.path.abspath(os.path.join(folder, name))
    os.makedirs(run_folder, exist_ok=True)
    deck = write_deck(run_folder, name, samples, cycles, vectors)
    log = os.path.join(run_folder, f"{name}.log")
    with open(log, "w") as handle:
        try:
            status = subprocess.run(["ngspice", "-b", deck], cwd=run_folder, stdout=handle,
                                    stderr=subprocess.STDOUT, timeout=timeout).returncode
        except subprocess.TimeoutExpired:
            raise MeasurementError(f"{name}: ngspice ran past {timeout} s")
    with open(log) as handle:
        text = handle.read()
    for pattern in (r"^Error", r"error:", r"Timestep too small", r"singular matrix"):
        if re.search(pattern, text, re.MULTILINE | re.IGNORECASE):
            raise MeasurementError(f"{name}: ngspice reports '{pattern}' in {log}")
    states = os.path.join(run_folder, "states.txt")
    if status != 0 or not os.path.isfile(states):
        raise MeasurementError(f"{name}: ngspice exit status {status}, log {log}")
    return states


# STATES

def read_states(path, cycles):
    """Per cycle after the release: input, integrator outputs at the end of P1, and the decision.

    Cycle k runs from the falling CLK edge k periods after the release. Its decision is BS at
    the rising edge that ends its P1, and its states are read just before that edge.
    """
    times, signals = bitstream.read_signals(path, len(STATE_VECTORS))
    clk, bs, inp, inn, y1p, y1n, y2p, y2n = signals
    vdd = bitstream.environment_float("SIGNOFF_VDD")
    release = SETTLE_CYCLES * PERIOD_S
    edges = [edge for edge in bitstream.rising_edges(times, clk, vdd / 2) if edge > release]
    if len(edges) < cycles:
        raise MeasurementError(f"{path}: {len(edges)} rising CLK edges after the release, {cycles} needed")
    rows = []
    for edge in edges[:cycles]:
        when = edge - SAMPLE_BEFORE_EDGE_S
        level = bitstream.value_at(times, bs, edge)
        if abs(level - vdd / 2) < 0.1 * vdd:
            raise MeasurementError(f"{path}: BS at {level:.3f} V on the edge at {edge:.4e} s is no logic level")
        rows.append({
            "input": bitstream.value_at(times, inp, when) - bitstream.value_at(times, inn, when),
            "y1": bitstream.value_at(times, y1p, when) - bitstream.value_at(times, y1n, when),
            "y2": bitstream.value_at(times, y2p, when) - bitstream.value_at(times, y2n, when),
            "bit": 1 if level > vdd / 2 else 0,
        })
    for row in rows:
        if not all(math.isfinite(value) for value in row.values()):
            raise MeasurementError(f"{path}: a state is not finite")
    return rows
