import argparse
import csv
import math
import os
import re
import sys

BEGIN = "<!-- sndr table: written by tools/sndr_table.py from the values of make sndr -->"
END = "<!-- end of sndr table -->"

CORNERS = ["tt", "ss_cold", "ff_hot"]
TRANSISTOR_SNDR = "sndr_modulator"
TRANSISTOR_HD3 = "sndr_modulator_hd3"
MODEL_SNDR = "sndr_model"
MODEL_HD3 = "sndr_model_hd3"
ROWS = [TRANSISTOR_SNDR, TRANSISTOR_HD3, MODEL_SNDR, MODEL_HD3]


class TableError(Exception):
    pass


# READING

def parse_where(text):
    """(corner, phase in degrees) from signoff's 'tt phase_deg=90'."""
    fields = text.split()
    phases = [field.split("=", 1)[1] for field in fields[1:] if field.startswith("phase_deg=")]
    if not fields or len(phases) != 1:
        raise TableError(f"'{text}' names no corner and tone phase")
    try:
        phase = float(phases[0])
    except ValueError:
        raise TableError(f"'{text}' has no number for its phase")
    return fields[0], phase


def read_values(paths):
    """{(row, corner, phase): value} of the SNDR rows in one or more spec/values.csv files."""
    found = {}
    for path in paths:
        if not os.path.isfile(path):
            raise TableError(f"no values at {path}")
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if not {"row", "where", "value"} <= set(reader.fieldnames or []):
                raise TableError(f"{path} lacks the row, where and value columns")
            for record in reader:
                if record["row"] not in ROWS:
                    continue
                try:
                    value = float(record["value"])
                except (TypeError, ValueError):
                    raise TableError(f"{path}: {record['row']} at {record['where']} has no number: {record['value']}")
                if not math.isfinite(value):
                    raise TableError(f"{path}: {record['row']} at {record['where']} is not finite")
                key = (record["row"], *parse_where(record["where"] or ""))
                if key in found:
                    raise TableError(f"{path}: {record['row']} at {record['where']} is given twice")
                found[key] = value
    return found


def points(values):
    """(corner, phase) of every record, each with all four figures."""
    chosen = sorted({(corner, phase) for _, corner, phase in values},
                    key=lambda point: (CORNERS.index(point[0]) if point[0] in CORNERS else len(CORNERS), point))
    if not chosen:
        raise TableError("the values hold no SNDR record")
    for corner, phase in chosen:
        missing = [row for row in ROWS if (row, corner, phase) not in values]
        if missing:
            raise TableError(f"{corner} at {phase:g} deg has no {', '.join(missing)}")
    return chosen


# TABLE

def differences(values):
    """{corner: (mean SNDR difference, mean HD3 difference)}, model minus transistors, over the phases."""
    by_corner = {}
    for corner, phase in points(values):
        sndr = values[(MODEL_SNDR, corner, phase)] - values[(TRANSISTOR_SNDR, corner, phase)]
        hd3 = values[(MODEL_HD3, corner, phase)] - values[(TRANSISTOR_HD3, corner, phase)]
        by_corner.setdefault(corner, []).append((sndr, hd3))
    return {corner: (sum(pair[0] for pair in pairs) / len(pairs), sum(pair[1] for pair in pairs) / len(pairs))
            for corner, pairs in by_corner.items()}


def markdown(values, run):
    lines = [f"Figures from run: {run}. The transistor figures come from the modulator's schematic in ngspice, and the "
             "model's from the model in Icarus with its noise off and its parameters taken from that schematic at the "
             "corner.", "",
             "| Corner | Tone phase | SNDR, transistors | HD3, transistors | SNDR, model | HD3, model |",
             "|---|---|---|---|---|---|"]
    for corner, phase in points(values):
        figures = [values[(row, corner, phase)] for row in (TRANSISTOR_SNDR, TRANSISTOR_HD3, MODEL_SNDR, MODEL_HD3)]
        lines.append(f"| {corner} | {phase:g} deg | {figures[0]:.2f} dB | {figures[1]:.1f} dBc | "
                     f"{figures[2]:.2f} dB | {figures[3]:.1f} dBc |")
    lines += ["", "| Corner | SNDR, model minus transistors (mean) | HD3, model minus transistors (mean) |",
              "|---|---|---|"]
    for corner, (sndr, hd3) in differences(values).items():
        lines.append(f"| {corner} | {sndr:+.2f} dB | {hd3:+.1f} dB |")
    return "\n".join(lines)


def replace_block(text, block, begin=BEGIN, end=END):
    if text.count(begin) != 1 or text.count(end) != 1 or text.index(begin) > text.index(end):
        raise TableError("the document has no single pair of sndr table markers")
    head, rest = text.split(begin, 1)
    _, tail = rest.split(end, 1)
    return f"{head}{begin}\n{block}\n{end}{tail}"


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Table of the transistor and model SNDR records for the datasheet")
    parser.add_argument("--values", nargs="+", default=["build/sndr/spec/values.csv"],
                        help="spec/values.csv of the transistor runs and of the model runs")
    parser.add_argument("--datasheet", default="doc/datasheet.md")
    parser.add_argument("--run", required=True, help="name of the run that made the values")
    options = parser.parse_args(arguments)
    try:
        if not re.search(r"\S", options.run):
            raise TableError("the run has no name")
        block = markdown(read_values(options.values), options.run.strip())
        with open(options.datasheet) as handle:
            text = handle.read()
        text = replace_block(text, block)
        with open(options.datasheet, "w") as handle:
            handle.write(text)
    except (TableError, OSError) as error:
        print(f"sndr_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
