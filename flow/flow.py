import os
import re
import resource
import shutil
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FLOW_DIR = os.path.join(ROOT, "flow")
CONFIG = os.path.join(FLOW_DIR, "config.mk")
SDC = os.path.join(FLOW_DIR, "constraint.sdc")
DESIGN = "sinc3_decimator"
PLATFORM = "sky130hd"
MAX_CORES = 4
OUTPUT_FOLDERS = ("logs", "objects", "reports", "results", "final")

# Fill, tap and decap cells are left out of the cell count; decaps are class CORE in sky130's LEF
UNCOUNTED_CLASSES = ("CORE_SPACER", "CORE_WELLTAP")
UNCOUNTED_NAMES = re.compile(r"__(fill|decap|tap)|decapkapwr")

NUMBER = r"-?\d+(?:\.\d+)?"
SLACK_TOLERANCE = 5e-4


class ReportError(Exception):
    pass


class FlowError(Exception):
    pass


# READING

def read_text(path):
    if not os.path.isfile(path):
        raise ReportError(f"no report {path}")
    with open(path) as handle:
        return handle.read()


def path_slacks(text, path_type):
    """Return [(startpoint, endpoint, slack)] from report_checks, each checked against its own times.

    path_type is "max" (setup, recovery, max_delay) or "min" (hold, removal).
    """
    if path_type not in ("max", "min"):
        raise ValueError(path_type)
    blocks = re.split(r"^(?=Startpoint: )", text, flags=re.M)
    if blocks[0].strip():
        raise ReportError(f"unexpected text before the first path: '{blocks[0].strip().splitlines()[0]}'")
    if len(blocks) < 2:
        raise ReportError("no timing paths")
    paths = []
    for block in blocks[1:]:
        start = re.search(r"^Startpoint: (\S+)", block, re.M)
        end = re.search(r"^Endpoint: (\S+)", block, re.M)
        kind = re.search(r"^Path Type: (\w+)\s*$", block, re.M)
        if not (start and end and kind):
            raise ReportError(f"path without start, end or type: '{block.splitlines()[0]}'")
        name = f"{start.group(1)} to {end.group(1)}"
        if kind.group(1) != path_type:
            raise ReportError(f"{name}: path type {kind.group(1)}, expected {path_type}")
        required = [float(value) for value in re.findall(rf"^\s*({NUMBER})\s+data required time\s*$", block, re.M)]
        arrival = [float(value) for value in re.findall(rf"^\s*({NUMBER})\s+data arrival time\s*$", block, re.M)]
        slacks = re.findall(rf"^\s*({NUMBER})\s+slack \((MET|VIOLATED)\)\s*$", block, re.M)
        if len(required) != 2 or len(arrival) != 2 or len(slacks) != 1:
            raise ReportError(f"{name}: expected two required times, two arrival times and one slack")

        # The summary repeats the required time and negates the arrival
        if abs(required[1] - required[0]) > SLACK_TOLERANCE or abs(arrival[1] + arrival[0]) > SLACK_TOLERANCE:
            raise ReportError(f"{name}: the summary disagrees with the path")
        slack = float(slacks[0][0])
        expected = required[0] - arrival[0] if path_type == "max" else arrival[0] - required[0]
        if abs(slack - expected) > SLACK_TOLERANCE:
            raise ReportError(f"{name}: slack {slack} where required and arrival give {expected:.4f}")
        if (slacks[0][1] == "VIOLATED") != (slack < 0) and slack != 0:
            raise ReportError(f"{name}: slack {slack} marked {slacks[0][1]}")
        paths.append((start.group(1), end.group(1), slack))
    return paths


def worst_slack(paths):
    if not paths:
        raise ReportError("no timing paths")
    return min(slack for _, _, slack in paths)


def worst_corner(slacks):
    """Return (corner, slack) for the smallest of {corner: slack}."""
    if not slacks:
        raise ReportError("no corner was timed")
    corner = min(slacks, key=lambda name: slacks[name])
    return corner, slacks[corner]


def drc_count(text):
    """Violations in a detailed router's DRC report (detailed_route -output_drc or drt::check_drc); empty is none."""
    count = 0
    boxed = True
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        if line.startswith("violation type: "):
            if not boxed:
                raise ReportError(f"line {number}: violation {count} has no bbox")
            count += 1
            boxed = False
        elif count and line[0].isspace() and line.strip().startswith("bbox = "):
            if not re.fullmatch(rf"bbox = \(\s*{NUMBER},\s*{NUMBER}\s*\) - \(\s*{NUMBER},\s*{NUMBER}\s*\) on Layer \S+",
                                line.strip()):
                raise ReportError(f"line {number}: unreadable bbox '{line.strip()}'")
            boxed = True
        elif count and line[0].isspace() and re.match(r"[a-z][a-z ]*: ", line.strip()):
            continue
        else:
            raise ReportError(f"line {number}: not a DRC report line '{line.strip()}'")
    if not boxed:
        raise ReportError(f"violation {count} has no bbox")
    return count


def antenna_counts(log_text):
    """Return (nets, pins) from the single check_antennas run in an OpenROAD log."""
    nets = re.findall(r"^\[INFO ANT-0002\] Found (\d+) net violations\.\s*$", log_text, re.M)
    pins = re.findall(r"^\[INFO ANT-0001\] Found (\d+) pin violations\.\s*$", log_text, re.M)
    if len(nets) != 1 or len(pins) != 1:
        raise ReportError(f"expected one antenna net count and one pin count, found {len(nets)} and {len(pins)}")
    return int(nets[0]), int(pins[0])


def cell_table(text):
    """Return ({(master, class): count}, (x0, y0, x1, y1) of the core in um) from final_checks.tcl's cell report."""
    cells, core = {}, None
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "cell" and len(fields) == 4 and fields[3].isdigit():
            cells[(fields[1], fields[2])] = cells.get((fields[1], fields[2]), 0) + int(fields[3])
        elif fields[0] == "core" and len(fields) == 5 and core is None:
            try:
                core = tuple(float(field) for field in fields[1:])
            except ValueError:
                raise ReportError(f"line {number}: unreadable core '{line.strip()}'")
        else:
            raise ReportError(f"line {number}: not a cell report line '{line.strip()}'")
    if not cells:
        raise ReportError("no cells")
    if core is None:
        raise ReportError("no core")
    return cells, core


def counted_cells(cells):
    """Standard cells other than fill, tap and decap: logic, registers, buffers, clock tree, ties and diodes."""
    return sum(count for (master, kind), count in cells.items()
               if kind not in UNCOUNTED_CLASSES and not UNCOUNTED_NAMES.search(master))


def core_area_um2(core):
    x0, y0, x1, y1 = core
    if x1 <= x0 or y1 <= y0:
        raise ReportError(f"empty core {core}")
    return (x1 - x0) * (y1 - y0)


def setup_warnings(log_text):
    """check_setup's findings in an OpenROAD log: unclocked registers, unconstrained endpoints, loops."""
    return re.findall(r"^Warning: There (?:is|are) \d+ .*$", log_text, re.M)


def make_values(text, names):
    """Values from `make print-NAME`, one 'NAME: value' line each."""
    values = {}
    for line in text.splitlines():
        name, separator, value = line.partition(": ")
        if separator and name in names:
            values[name] = value.split()
    missing = [name for name in names if not values.get(name)]
    if missing:
        raise ReportError(f"make gave no value for {', '.join(missing)}")
    return values


# RUNNING

def cores():
    return min(len(os.sched_getaffinity(0)), MAX_CORES)


def flow_environment():
    environment = dict(os.environ)
    environment.setdefault("FLOW_HOME", "/opt/orfs/flow")
    environment.setdefault("PDK_ROOT", "/opt/pdk")
    environment["NUM_CORES"] = str(cores())
    # Yosys's ABC hangs under a long TMPDIR
    environment["TMPDIR"] = "/tmp"
    return environment


def make_command(environment, *targets):
    return ["make", "-f", os.path.join(environment["FLOW_HOME"], "Makefile"), f"DESIGN_CONFIG={CONFIG}", *targets]


def run(command, log_path, work, environment, extra=None):
    """Run a command with its output in a log; return the log's text, or raise with its tail."""
    with open(log_path, "w") as log:
        status = subprocess.run(command, cwd=work, env=environment | (extra or {}),
                                stdout=log, stderr=subprocess.STDOUT).returncode
    with open(log_path) as log:
        text = log.read()
    if status:
        tail = "\n".join(text.splitlines()[-30:])
        raise FlowError(f"{' '.join(command[:3])} ... exited with {status}; log {log_path}:\n{tail}")
    return text


def timed(action):
    """Run action(); return its result with wall and child CPU seconds."""
    wall = time.monotonic()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = action()
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    return result, time.monotonic() - wall, cpu


def openroad(script, log_path, work, environment, extra):
    command = ["openroad", "-exit", "-no_init", "-threads", environment["NUM_CORES"], os.path.join(FLOW_DIR, script)]
    return run(command, log_path, work, environment, extra)


def final_timing(work, environment, final_odb, corners):
    """Worst setup and hold slack at each corner on the final database, extracted at that corner's RC."""
    setup, hold = {}, {}
    for corner, (liberty, rules) in corners.items():
        reports = {"max": os.path.join(work, "final", f"{corner}_setup.rpt"),
                   "min": os.path.join(work, "final", f"{corner}_hold.rpt")}
        log = openroad("corner_timing.tcl", os.path.join(work, "final", f"{corner}_timing.log"), work, environment, {
            "CORNER_LIBERTY": liberty, "CORNER_RC_RULES": rules, "FINAL_ODB": final_odb,
            "CORNER_SPEF": os.path.join(work, "final", f"{corner}.spef"), "SDC_FILE": SDC,
            "CORNER_SETUP_REPORT": reports["max"], "CORNER_HOLD_REPORT": reports["min"]})

        findings = setup_warnings(log)
        if findings:
            raise ReportError(f"check_setup at {corner}: {'; '.join(findings)}")

        for path_type, table in (("max", setup), ("min", hold)):
            paths = path_slacks(read_text(reports[path_type]), path_type)
            table[corner] = worst_slack(paths)
            for start, end, slack in paths:
                print(f"{corner} {'setup' if path_type == 'max' else 'hold'}: {slack:.3f} ns, {start} to {end}")
    return setup, hold


def flow_corners(work, environment):
    """Return {corner: (Liberty, extraction rules)} as the flow resolves them from the configuration."""
    def ask(names):
        command = make_command(environment, "-s", *[f"print-{name}" for name in names])
        listing = subprocess.run(command, cwd=work, env=environment, capture_output=True, text=True)
        if listing.returncode:
            raise FlowError(f"make print exited with {listing.returncode}: {listing.stderr.strip()}")
        return make_values(listing.stdout, names)

    names = ask(["CORNERS"])["CORNERS"]
    if len(names) < 2:
        raise ReportError(f"the flow names {len(names)} corner; the figures need a slow and a fast one")
    keys = {name: (f"{name.upper()}_LIB_FILES", f"{name.upper()}_RC_RULES") for name in names}
    values = ask([key for pair in keys.values() for key in pair])
    corners = {}
    for name, (liberty_key, rules_key) in keys.items():
        if len(values[liberty_key]) != 1 or len(values[rules_key]) != 1:
            raise ReportError(f"corner {name} needs one Liberty file and one rules file")
        for path in values[liberty_key] + values[rules_key]:
            if not os.path.isfile(path):
                raise ReportError(f"corner {name}: no file {path}")
        corners[name] = (values[liberty_key][0], values[rules_key][0])
    return corners


def main():
    environment = flow_environment()

    # WORK FOLDER
    # Outputs of an earlier run are removed first, so that no report of it can be read as this run's
    work = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "flow")
    os.makedirs(work, exist_ok=True)
    for folder in OUTPUT_FOLDERS:
        shutil.rmtree(os.path.join(work, folder), ignore_errors=True)
    final = os.path.join(work, "final")
    os.makedirs(final)
    final_odb = os.path.join(work, "results", PLATFORM, DESIGN, "base", "6_final.odb")
    router_report = os.path.join(work, "reports", PLATFORM, DESIGN, "base", "5_route_drc.rpt")
    failed = []

    # STOCK FLOW
    try:
        corners = flow_corners(work, environment)
        print("flow: corners " + ", ".join(f"{name} ({os.path.basename(liberty)}, {os.path.basename(rules)})"
                                           for name, (liberty, rules) in corners.items()))
        print(f"flow: make in {work} on {environment['NUM_CORES']} cores")
        _, wall, cpu = timed(lambda: run(make_command(environment), os.path.join(work, "flow.log"), work, environment))
        print(f"flow: wall {wall:.1f} s, cpu {cpu:.1f} s")
    except (FlowError, ReportError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    # TIMING AT EACH CORNER
    try:
        (setup, hold), wall, cpu = timed(lambda: final_timing(work, environment, final_odb, corners))
        print(f"flow: final timing wall {wall:.1f} s, cpu {cpu:.1f} s")
        setup_corner, setup_slack = worst_corner(setup)
        hold_corner, hold_slack = worst_corner(hold)
        print(f"worst setup at {setup_corner}, worst hold at {hold_corner}")
        print(f"setup_slack_ns = {setup_slack:.4f}")
        print(f"hold_slack_ns = {hold_slack:.4f}")
    except (FlowError, ReportError) as error:
        print(f"flow: timing: {error}", file=sys.stderr)
        failed.append("timing")

    # ROUTING RULES AND ANTENNAS
    try:
        log = openroad("final_checks.tcl", os.path.join(final, "checks.log"), work, environment, {
            "FINAL_ODB": final_odb,
            "DRC_REPORT": os.path.join(final, "drc.rpt"),
            "ANTENNA_REPORT": os.path.join(final, "antenna.rpt"),
            "CELL_REPORT": os.path.join(final, "cells.rpt")})
    except FlowError as error:
        print(f"flow: checks: {error}", file=sys.stderr)
        return 1
    try:
        routed = drc_count(read_text(router_report))
        checked = drc_count(read_text(os.path.join(final, "drc.rpt")))
        nets, pins = antenna_counts(log)
        print(f"routing drc: router {routed}, final database {checked}")
        print(f"antenna: {nets} nets, {pins} pins")
        # The larger of the router's own report and a fresh check of the final database, which also sees the fill
        print(f"violations = {max(routed, checked) + nets}")
    except ReportError as error:
        print(f"flow: violations: {error}", file=sys.stderr)
        failed.append("violations")

    # CELLS AND CORE
    try:
        cells, core = cell_table(read_text(os.path.join(final, "cells.rpt")))
        area = core_area_um2(core)
        print(f"cells: {sum(cells.values())} in all, {sum(cells.values()) - counted_cells(cells)} fill, tap or decap")
        print(f"cell_count = {counted_cells(cells)}")
        print(f"core_area_um2 = {area:.1f}")
    except ReportError as error:
        print(f"flow: cells: {error}", file=sys.stderr)
        failed.append("cells")

    if failed:
        print(f"flow: failed: {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
