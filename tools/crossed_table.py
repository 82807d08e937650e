import argparse
import os
import sys
import tomllib

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from results_table import END, TableError, load_rows, read_values, replace_block  # noqa: E402

BEGIN = "<!-- crossed-corner table: written by tools/crossed_table.py from the files of a signoff sim run -->"


# READING

def load_corners(config):
    with open(config, "rb") as handle:
        data = tomllib.load(handle)
    corners = [corner["name"] for corner in data.get("corner", [])]
    if not corners:
        raise TableError(f"{config} names no corner")
    return corners


def load_values(path):
    """{(row, condition): {corner: value}} from a run's spec/values.csv."""
    values = {}
    for name, where, value in read_values(path):
        corner, _, condition = where.partition(" ")
        values.setdefault((name, condition.strip()), {})[corner] = value
    if not values:
        raise TableError(f"{path} holds no figure")
    return values


# JUDGING

def meets(row, value):
    if "min" in row and value < row["min"]:
        return False
    if "max" in row and value > row["max"]:
        return False
    return True


def columns(rows, values):
    """One column a row and condition, in the configuration's order."""
    found = []
    for row in rows:
        conditions = sorted({condition for name, condition in values if name == row["name"]})
        found.extend((row, condition) for condition in conditions or [""])
    return found


def cell_text(row, value):
    if value is None:
        return "no figure"
    text = f"{value:.4g}"
    return text if meets(row, value) else f"**{text} fails**"


def crossing_table(rows, corners, values, run_name):
    heads = columns(rows, values)
    titles = [f"{row['name']} {condition}".strip() + (f" ({row['unit']})" if row.get("unit") else "")
              for row, condition in heads]
    lines = ["| corner | " + " | ".join(titles) + " |", "|---" * (len(heads) + 1) + "|"]
    misses = []
    for corner in corners:
        cells = []
        for row, condition in heads:
            value = values.get((row["name"], condition), {}).get(corner)
            cells.append(cell_text(row, value))
            if value is None or not meets(row, value):
                where = f"{corner} {condition}".strip()
                misses.append(f"- {row['name']} at {where}: " +
                              ("no figure" if value is None else f"{value:.4g} {row.get('unit', '')}".strip()))
        lines.append(f"| {corner} | " + " | ".join(cells) + " |")
    summary = "Every figure meets its row." if not misses else "Figures that miss their row:\n\n" + "\n".join(misses)
    return f"Figures from run: {run_name}.\n\n" + "\n".join(lines) + "\n\n" + summary


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Write the crossed-corner table from a signoff sim run")
    parser.add_argument("--config", default="crossed/crossed.toml")
    parser.add_argument("--values", nargs="+", default=["build/crossed/spec/values.csv"])
    parser.add_argument("--document", default="doc/crossed_corners.md")
    parser.add_argument("--run", required=True, help="name of the run that made the values")
    options = parser.parse_args(arguments)
    try:
        rows = load_rows(options.config)
        values = {}
        for path in options.values:
            for key, found in load_values(path).items():
                values.setdefault(key, {}).update(found)
        block = crossing_table(rows, load_corners(options.config), values, options.run)
        with open(options.document) as handle:
            text = handle.read()
        with open(options.document, "w") as handle:
            handle.write(replace_block(text, block, BEGIN, END))
    except (TableError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"crossed_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
