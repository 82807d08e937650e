import argparse
import math
import os
import re
import subprocess
import sys

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
sys.path.insert(0, os.path.join(ROOT, "benches"))

from bitstream import MeasurementError  # noqa: E402

TEMPLATE = os.path.join(ROOT, "model", "ota_noise.sp")
TABLE = "noise.txt"
POINTS_PER_DECADE = 20
VCM_V = 0.72
COMMON_TOLERANCE_V = 5e-3
BANDS = {"lfp": (0.5, 625.0), "channel": (10.0, 5000.0)}
ERRORS = (r"^\s*(Error|Fatal)\b", r"error:", r"simulation\(s\) aborted", r"singular matrix", r"Timestep too small",
          r"no convergence")


# SWEEP

def sweep(low_hz, high_hz, points=POINTS_PER_DECADE):
    """Start and stop of a decade sweep whose last point is high_hz and whose first is at or below low_hz.

    ngspice stops a decade sweep at the last grid point below its stop, so the stop is given a
    hair above high_hz.
    """
    if not (math.isfinite(low_hz) and math.isfinite(high_hz) and 0 < low_hz < high_hz):
        raise MeasurementError(f"no band from {low_hz} to {high_hz} Hz")
    steps = math.ceil(points * math.log10(high_hz / low_hz) - 1e-9)
    return high_hz / 10 ** (steps / points), high_hz * (1 + 1e-5)


# TABLE

def read_table(path):
    """(frequency, density) rows of a wrdata file of one real vector."""
    if not os.path.isfile(path):
        raise MeasurementError(f"no noise table at {path}")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2:
                raise MeasurementError(f"{path}:{number}: {len(fields)} columns, 2 expected")
            try:
                frequency, density = float(fields[0]), float(fields[1])
            except ValueError:
                raise MeasurementError(f"{path}:{number}: no number in '{line.strip()}'")
            if not (math.isfinite(frequency) and math.isfinite(density)):
                raise MeasurementError(f"{path}:{number}: {fields[0]} Hz, {fields[1]}")
            if density <= 0:
                raise MeasurementError(f"{path}:{number}: density {density:g} at {frequency:g} Hz")
            if rows and frequency <= rows[-1][0]:
                raise MeasurementError(f"{path}:{number}: frequency {frequency:g} Hz does not rise")
            rows.append((frequency, density))
    if len(rows) < 2:
        raise MeasurementError(f"{path}: {len(rows)} rows")
    return rows


def integrate(rows, low_hz, high_hz):
    """Rms over the band of a density in V/rtHz, a power law between points as ngspice takes it."""
    if not 0 < low_hz < high_hz:
        raise MeasurementError(f"no band from {low_hz} to {high_hz} Hz")
    if rows[0][0] > low_hz * (1 + 1e-5) or rows[-1][0] < high_hz * (1 - 1e-5):
        raise MeasurementError(f"the table spans {rows[0][0]:g} to {rows[-1][0]:g} Hz, not {low_hz:g} to {high_hz:g} Hz")
    power = 0.0
    for (f1, d1), (f2, d2) in zip(rows, rows[1:]):
        start, stop = max(f1, low_hz), min(f2, high_hz)
        if stop <= start:
            continue
        slope = math.log((d2 * d2) / (d1 * d1)) / math.log(f2 / f1)
        at_start = d1 * d1 * (start / f1) ** slope
        if abs(slope + 1) < 1e-9:
            power += at_start * start * math.log(stop / start)
        else:
            power += at_start * start / (slope + 1) * ((stop / start) ** (slope + 1) - 1)
    return math.sqrt(power)


# LOG

def check_log(text, path="the log"):
    for pattern in ERRORS:
        if re.search(pattern, text, re.MULTILINE | re.IGNORECASE):
            raise MeasurementError(f"ngspice reports '{pattern}' in {path}")


def printed(text, name):
    match = re.search(rf"^{re.escape(name)} = (\S+)", text, re.MULTILINE)
    if match is None:
        raise MeasurementError(f"ngspice printed no {name}")
    try:
        value = float(match.group(1))
    except ValueError:
        raise MeasurementError(f"{name} = {match.group(1)} is no number")
    if not math.isfinite(value):
        raise MeasurementError(f"{name} = {value}")
    return value


def device_shares(text):
    """Each transistor's share of the noise power over the sweep, from the totals that ngspice prints per device."""
    totals = {}
    for match in re.finditer(r"^inoise_total\.m\.(\S+?)\.msky130_fd_pr__\w+ = (\S+)$", text, re.MULTILINE):
        totals[match.group(1)] = float(match.group(2)) ** 2
    whole = sum(totals.values())
    if not totals or not whole > 0:
        raise MeasurementError("ngspice printed no noise of any transistor")
    return {name: value / whole for name, value in totals.items()}


# PROBE

def check_probe_nodes(netlist_text):
    """The probe and gm reach into integrator_ota by name, and a renamed node would leave the probe floating."""
    match = re.search(r"^\.subckt\s+integrator_ota\b.*?^\.ends", netlist_text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if match is None:
        raise MeasurementError("the netlist has no integrator_ota")
    devices = {fields[0].upper(): [field.upper() for field in fields[1:4]]
               for fields in (line.split() for line in match.group(0).splitlines()) if fields}
    for name, nodes in (("XMN1", ["FOLDN", "INP", "TAIL"]), ("XMN2", ["FOLDP", "INN", "TAIL"])):
        if devices.get(name) != nodes:
            raise MeasurementError(f"integrator_ota's {name} is not on {' '.join(nodes)}, where the noise probe sits")


# RUN

def write_deck(folder, low_hz, high_hz):
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    for label, value in (("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", netlist)):
        if not value:
            raise MeasurementError(f"{label} is not set")
        if not os.path.isfile(value):
            raise MeasurementError(f"{label} names no file: {value}")
    with open(netlist) as handle:
        check_probe_nodes(handle.read())
    start, stop = sweep(low_hz, high_hz)
    with open(TEMPLATE) as handle:
        deck = handle.read()
    replacements = {
        "@HEADER@": f".include {os.path.abspath(header)}",
        "@NETLIST@": f".include {os.path.abspath(netlist)}",
        "@POINTS@": str(POINTS_PER_DECADE),
        "@START@": f"{start:.9g}",
        "@STOP@": f"{stop:.9g}",
        "@TABLE@": TABLE,
    }
    for key, value in replacements.items():
        if key not in deck:
            raise MeasurementError(f"{TEMPLATE} has no {key}")
        deck = deck.replace(key, value)
    path = os.path.join(folder, "ota_noise.sp")
    with open(path, "w") as handle:
        handle.write(deck)
    return path


def measure(folder, low_hz, high_hz, timeout=600):
    """Figures of one .noise run over the band: vn_uv, shares, and the operating point."""
    folder = os.path.abspath(folder)
    os.makedirs(folder, exist_ok=True)
    deck = write_deck(folder, low_hz, high_hz)
    log = os.path.join(folder, "ota_noise.log")
    table = os.path.join(folder, TABLE)
    if os.path.exists(table):
        os.remove(table)
    with open(log, "w") as handle:
        try:
            status = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle,
                                    stderr=subprocess.STDOUT, timeout=timeout).returncode
        except subprocess.TimeoutExpired:
            raise MeasurementError(f"ngspice ran past {timeout} s, log {log}")
    with open(log) as handle:
        text = handle.read()
    check_log(text, log)
    if status != 0:
        raise MeasurementError(f"ngspice exit status {status}, log {log}")

    common = printed(text, "common")
    if abs(common - VCM_V) > COMMON_TOLERANCE_V:
        raise MeasurementError(f"the CMFB search left the outputs at {common:.4f} V")
    gm = printed(text, "gm")
    if gm <= 0:
        raise MeasurementError(f"input pair gm of {gm:g} S")

    vn_uv = 1e6 * integrate(read_table(table), low_hz, high_hz)
    if not (math.isfinite(vn_uv) and vn_uv > 0):
        raise MeasurementError(f"input noise of {vn_uv} uVrms")
    return {"vn_uv": vn_uv, "shares": device_shares(text), "common_v": common,
            "cmfb_v": printed(text, "cmfb"), "gm_us": 1e6 * gm, "bias_ua": 1e6 * abs(printed(text, "bias"))}


def ota_noise_uv(folder, low_hz, high_hz):
    """Input-referred differential noise of integrator 1's OTA from low_hz to high_hz, in uV rms."""
    return measure(folder, low_hz, high_hz)["vn_uv"]


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Input-referred noise of integrator 1's OTA in its integrating phase")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    options = parser.parse_args(arguments)
    try:
        if not options.folder:
            raise MeasurementError("no run folder: SIGNOFF_DIR is not set")
        for name, (low, high) in BANDS.items():
            figures = measure(os.path.join(options.folder, name), low, high)
            print(f"vn_{name}_uvrms = {figures['vn_uv']:.4f}")
            for device, share in sorted(figures["shares"].items(), key=lambda item: (-item[1], item[0])):
                if share >= 0.01:
                    print(f"share_{name}_{device.split('.')[-1]}_pct = {100 * share:.1f}")
        print(f"gm_us = {figures['gm_us']:.3f}")
        print(f"bias_ua = {figures['bias_ua']:.4f}")
        print(f"cmfb_v = {figures['cmfb_v']:.5f}")
        print(f"common_v = {figures['common_v']:.5f}")
    except MeasurementError as error:
        print(f"ota_noise: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
