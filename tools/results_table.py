import argparse
import csv
import json
import os
import re
import sys
import tomllib

BEGIN = "<!-- results table: written by tools/results_table.py from the files of a signoff run -->"
END = "<!-- end of results table -->"


class TableError(Exception):
    pass


# READING

def load_rows(config):
    """Rows of the configuration and of the files it includes, in order."""
    rows, seen = [], set()

    def visit(path):
        if path in seen:
            return
        seen.add(path)
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
        includes = data.get("include", [])
        for include in [includes] if isinstance(includes, str) else includes:
            visit(include)
        rows.extend(data.get("spec", []))

    visit(config)
    return rows


def load_report(path):
    if not os.path.isfile(path):
        raise TableError(f"no report at {path}")
    with open(path) as handle:
        report = json.load(handle)
    try:
        items = report["checks"]["spec"]["items"]
    except (KeyError, TypeError):
        raise TableError(f"{path} has no spec check")
    found = {item["name"]: item for item in items}
    found.update(stretch_items(report["checks"]["spec"].get("notes", [])))
    return report, found


def stretch_items(notes):
    """Stretch rows, which signoff reports as notes: 'stretch row NAME, met on ...: FIGURE (LIMIT) at WHERE'."""
    items = {}
    for note in notes:
        match = re.match(r"stretch row (\S+), (met|missed)[^:]*: (.*)$", note)
        if match:
            items[match.group(1)] = {"name": match.group(1), "status": match.group(2), "text": match.group(3)}
    return items


# TABLE

def limit_text(row):
    unit = row.get("unit", "")
    if "min" in row and "max" in row:
        return f"{row['min']} to {row['max']} {unit}".strip()
    if "min" in row:
        return f">= {row['min']} {unit}".strip()
    return f"<= {row['max']} {unit}".strip()


def source_text(row, status):
    figure = row["figure"]
    if figure.startswith("model."):
        return "model, from the schematic modulator"
    if figure.startswith(("model_agreement.", "model_fidelity.")):
        return "model against the schematic modulator"
    if figure.startswith("decimator."):
        return "RTL in Icarus"
    if figure.startswith("flow."):
        return "routed decimator, stock flow"
    if figure.startswith("frontend_matching."):
        return "extracted layout"
    if figure.startswith(("chain.", "frontend_")):
        return "extracted front end, schematic elsewhere"
    return "schematic"


def result_text(item):
    if item is None:
        return "not run", ""
    text = item.get("text", "")
    match = re.match(r"(\S+(?: [^\s(]+)?) \(.*?\) at ([^;]+)", text)
    if match:
        return match.group(1).strip(), match.group(2).strip()
    if text.startswith("there is no [[bench]]"):
        return "not built", ""
    return text.split(";")[0][:80], ""


def range_text(item):
    """'A to B over N' from signoff's "; N values from A to B[, K outside]", or '' for a row judged on one value."""
    if item is None:
        return ""
    match = re.search(r"; (\d+) values from (\S+) to ([^\s,]+)(?:, (\d+) outside)?$", item.get("text", ""))
    if not match:
        return ""
    count, low, high, outside = match.groups()
    text = f"{low} to {high} over {count}"
    return f"{text}, {outside} outside" if outside else text


def open_rows(path, name):
    """Rows of this configuration that the pending list holds open."""
    if not os.path.isfile(path):
        raise TableError(f"no pending list at {path}")
    found = set()
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if fields and not fields[0].startswith("#") and fields[0].startswith(f"{name}:spec:"):
                found.add(fields[0].split(":", 2)[2])
    return found


def table(rows, items, run_name, pending):
    lines = ["| row | figure | limit | worst | at | all values | status | from | run |",
             "|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        item = items.get(row["name"])
        worst, corner = result_text(item)
        if row.get("stretch"):
            status = f"stretch, {item['status']}" if item else "stretch, not run"
        else:
            status = item["status"] if item else "not run"
        if status == "fail" and row["name"] in pending:
            status = "open (signoff/pending)"
        lines.append(f"| {row['name']} | {row['figure']} | {limit_text(row)} | {worst} | {corner} | {range_text(item)} | "
                     f"{status} | {source_text(row, status)} | {run_name} |")
    return "\n".join(lines)


def read_values(path):
    """(row, where, value) of every figure in a run's spec/values.csv."""
    if not os.path.isfile(path):
        raise TableError(f"no values at {path}")
    records = []
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if not {"row", "where", "value"} <= set(reader.fieldnames or []):
            raise TableError(f"{path} lacks the row, where and value columns")
        for record in reader:
            try:
                value = float(record["value"])
            except ValueError:
                raise TableError(f"{path}: {record['row']} at {record['where']} has no number: {record['value']}")
            records.append((record["row"], record["where"], value))
    return records


def corner_table(values_path, rows):
    """Each row's figure at each corner, and its range over mismatch samples, from spec/values.csv."""
    by_row = {}
    for name, where, value in read_values(values_path):
        by_row.setdefault(name, []).append((where, value))
    lines = ["| row | tt | ss_cold | ff_hot | mismatch samples | unit |", "|---|---|---|---|---|---|"]
    for row in rows:
        found = by_row.get(row["name"])
        if not found or row.get("samples"):
            if found:
                values = [value for _, value in found]
                lines.append(f"| {row['name']} | | | | {min(values):.4g} to {max(values):.4g} ({len(values)}) | {row.get('unit', '')} |")
            continue
        cells = []
        for corner in ("tt", "ss_cold", "ff_hot"):
            values = [value for where, value in found if where.split()[0] == corner]
            cells.append(f"{min(values):.4g}" if len(values) == 1 else
                         f"{min(values):.4g} to {max(values):.4g}" if values else "")
        lines.append(f"| {row['name']} | {' | '.join(cells)} | | {row.get('unit', '')} |")
    return "\n".join(lines)


def replace_block(text, block, begin=BEGIN, end=END):
    if begin not in text or end not in text:
        raise TableError("the document has no table markers")
    head, rest = text.split(begin, 1)
    _, tail = rest.split(end, 1)
    return f"{head}{begin}\n{block}\n{end}{tail}"


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Write the README's results table from signoff reports")
    parser.add_argument("--configs", nargs="+", default=["signoff/channel.toml", "signoff/frontend.toml"])
    parser.add_argument("--readme", default="README.md")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--datasheet", default="doc/datasheet.md")
    parser.add_argument("--run", required=True, help="name of the run that made the reports")
    options = parser.parse_args(arguments)
    try:
        verdicts, blocks, corner_blocks = [], [], []
        for config in options.configs:
            name = os.path.splitext(os.path.basename(config))[0]
            folder = os.path.join("build", "signoff", name)
            rows = load_rows(config)
            report, items = load_report(os.path.join(folder, "report.json"))
            verdicts.append(f"{name} {report.get('verdict', 'unknown')}")
            blocks.append(table(rows, items, options.run, open_rows(options.pending, name)))
            corner_blocks.append(corner_table(os.path.join(folder, "spec", "values.csv"), rows))
        block = f"Verdicts of that run: {', '.join(verdicts)}.\n\n" + "\n".join(
            [blocks[0]] + [text.split("\n", 2)[2] for text in blocks[1:]])
        corners = f"Figures from run: {options.run}.\n\n" + "\n".join(
            [corner_blocks[0]] + [text.split("\n", 2)[2] for text in corner_blocks[1:]])
        with open(options.readme) as handle:
            text = handle.read()
        with open(options.readme, "w") as handle:
            handle.write(replace_block(text, block))
        with open(options.datasheet) as handle:
            text = handle.read()
        with open(options.datasheet, "w") as handle:
            handle.write(replace_block(text, corners))
    except (TableError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"results_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
