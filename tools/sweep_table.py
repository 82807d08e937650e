import argparse
import glob
import json
import math
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

CORNERS = ["tt", "ss_cold", "ff_hot"]
TONE_KEYS = {"level_dbfs", "sndr_db", "hd3_db", "swing1_v", "swing2_v", "clipped", "outside_window"}
DC_KEYS = {"level", "reading", "error_pct", "lowest_word", "highest_word", "swing1_v", "swing2_v", "clipped",
           "outside_window"}
RECORD_KEYS = ("corner", "record_words", "window1_v", "window2_v", "tones", "dc", "phases", "short_phases")


class SweepError(Exception):
    pass


def read_sweep(path):
    if not os.path.isfile(path):
        raise SweepError(f"no sweep record {path}")
    try:
        with open(path) as handle:
            record = json.load(handle)
    except json.JSONDecodeError as error:
        raise SweepError(f"{path}: {error}") from None
    if not isinstance(record, dict):
        raise SweepError(f"{path}: not a sweep record")
    for key in RECORD_KEYS:
        if key not in record:
            raise SweepError(f"{path}: no '{key}'")
    for key in ("window1_v", "window2_v"):
        if not number(record[key]) or record[key] <= 0:
            raise SweepError(f"{path}: {key} is {record[key]!r}")
    for name, keys in (("tones", TONE_KEYS), ("dc", DC_KEYS)):
        if not isinstance(record[name], list) or not record[name]:
            raise SweepError(f"{path}: no {name}")
        for point in record[name]:
            if not isinstance(point, dict) or set(point) != keys:
                raise SweepError(f"{path}: a {name} point has {sorted(point) if isinstance(point, dict) else point}")
            check_point(path, record, point)
    for key in ("phases", "short_phases"):
        if not isinstance(record[key], list) or not record[key] or not all(number(value) for value in record[key]):
            raise SweepError(f"{path}: no usable {key}")
    return record


def number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def check_point(path, record, point):
    """A point's figures are numbers, and its outside_window flag agrees with its swings and the windows."""
    for key, value in point.items():
        if key in ("clipped", "outside_window"):
            if not isinstance(value, bool):
                raise SweepError(f"{path}: {key} is {value!r}, not true or false")
        elif not number(value):
            raise SweepError(f"{path}: {key} is {value!r}")
    if point["swing1_v"] < 0 or point["swing2_v"] < 0:
        raise SweepError(f"{path}: a negative swing")
    beyond = point["swing1_v"] > record["window1_v"] or point["swing2_v"] > record["window2_v"]
    if beyond != point["outside_window"]:
        raise SweepError(f"{path}: outside_window is {point['outside_window']} for swings of "
                         f"{point['swing1_v']} / {point['swing2_v']} V in windows of "
                         f"{record['window1_v']} / {record['window2_v']} V")


def read_all(folder):
    records = {}
    for corner in CORNERS:
        path = os.path.join(folder, corner, "sweep.json")
        records[corner] = read_sweep(path)
        if records[corner]["corner"] != corner:
            raise SweepError(f"{path}: a record of {records[corner]['corner']!r}")
    extra = set(os.path.basename(os.path.dirname(path)) for path in glob.glob(os.path.join(folder, "*", "sweep.json")))
    if extra - set(CORNERS):
        raise SweepError(f"records of unknown corners: {sorted(extra - set(CORNERS))}")
    return records


def aligned(records, name, key):
    """Each level of a sweep with the points of every corner at it, in the order of the first corner."""
    table = []
    for index, point in enumerate(records[CORNERS[0]][name]):
        row = [records[corner][name][index] if index < len(records[corner][name]) else None for corner in CORNERS]
        if any(entry is None or entry[key] != point[key] for entry in row):
            raise SweepError(f"the corners' {name} levels differ")
        table.append((point[key], row))
    if any(len(records[corner][name]) != len(table) for corner in CORNERS):
        raise SweepError(f"the corners' {name} levels differ")
    return table


def corners_with(row, flag):
    return [corner for corner, entry in zip(CORNERS, row) if entry[flag]]


def corner_list(corners):
    return "every corner" if corners == CORNERS else ", ".join(corners)


def joined(items):
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


def swing_cell(record, point):
    return (f"{point['swing1_v']:.3f} / {point['swing2_v']:.3f} "
            f"({record['window1_v']:.3f} / {record['window2_v']:.3f})")


def outside_sentences(records):
    """Which levels take an output beyond its window, with levels of the same corners named together."""
    sentences = []
    for name, key, single, plural, unit, form in (("tones", "level_dbfs", "tone", "Tones", " dBFS", "{}"),
                                                  ("dc", "level", "DC input", "DC inputs", " of full scale", "{:+.1f}")):
        groups = {}
        for level, row in aligned(records, name, key):
            corners = corners_with(row, "outside_window")
            if corners:
                groups.setdefault(tuple(corners), []).append(form.format(level))
        if not groups:
            sentences.append(f"Every {single} keeps both outputs inside their windows at every corner.")
            continue
        parts = [f"at {joined(levels)}{unit} ({corner_list(list(corners))})" for corners, levels in groups.items()]
        sentences.append(f"{plural} leave the windows {joined(parts)}.")
    return " ".join(sentences)


def markdown(records, run):
    lines = [f"Model amplitude sweep from `make sweep` ({run}). Figures come from the model, with parameters "
             "taken at each corner from runs of the modulator as wired.", "",
             "Each swing is the largest magnitude of an integrator's differential output at the end of P1 over the "
             "record. The window in brackets after it is the range of that output over which the integrator's "
             "equation was fitted in the corner's parameter run, and the model is trusted only inside it. A point "
             "lies outside the fitted range when either swing exceeds its own window.", "",
             outside_sentences(records), ""]
    words = records[CORNERS[0]]["record_words"]
    swing_heads = " | ".join(f"Swing 1 / 2 (window) {corner} (V)" for corner in CORNERS)
    lines += [f"### Tones, -3 dBFS to 0 dBFS and below ({words:,} words a record)", "",
              "| Level (dBFS) | " + " | ".join(f"SNDR {corner} (dB)" for corner in CORNERS) + f" | {swing_heads} "
              "| Clipped | Outside window |",
              "|" + "---|" * (2 * len(CORNERS) + 3)]
    for level, row in aligned(records, "tones", "level_dbfs"):
        lines.append(f"| {level} | " + " | ".join(f"{entry['sndr_db']:.1f}" for entry in row) + " | "
                     + " | ".join(swing_cell(records[corner], entry) for corner, entry in zip(CORNERS, row))
                     + f" | {', '.join(corners_with(row, 'clipped')) or 'no'}"
                     + f" | {', '.join(corners_with(row, 'outside_window')) or 'no'} |")
    lines += ["", "### DC inputs", "",
              "| Input (of full scale) | " + " | ".join(f"Error {corner} (% FS)" for corner in CORNERS)
              + f" | {swing_heads} | Clipped | Outside window |",
              "|" + "---|" * (2 * len(CORNERS) + 3)]
    for level, row in aligned(records, "dc", "level"):
        lines.append(f"| {level:+.1f} | " + " | ".join(f"{entry['error_pct']:+.2f}" for entry in row) + " | "
                     + " | ".join(swing_cell(records[corner], entry) for corner, entry in zip(CORNERS, row))
                     + f" | {', '.join(corners_with(row, 'clipped')) or 'no'}"
                     + f" | {', '.join(corners_with(row, 'outside_window')) or 'no'} |")
    lines += ["", "### Spread over the tone's phase at -3 dBFS", "",
              "| Corner | Long record, min to max (dB) | 4,096-cycle record, min to max (dB) |", "|---|---|---|"]
    for corner in CORNERS:
        phases, short = records[corner]["phases"], records[corner]["short_phases"]
        lines.append(f"| {corner} | {min(phases):.2f} to {max(phases):.2f} | {min(short):.2f} to {max(short):.2f} |")
    return "\n".join(lines) + "\n"


def plot(records, output, run):
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    outside_levels, outside_sndr = [], []
    for corner in CORNERS:
        tones = records[corner]["tones"]
        axes.plot([point["level_dbfs"] for point in tones], [point["sndr_db"] for point in tones], marker=".", label=corner)
        for point in tones:
            if point["outside_window"]:
                outside_levels.append(point["level_dbfs"])
                outside_sndr.append(point["sndr_db"])
    if outside_levels:
        axes.scatter(outside_levels, outside_sndr, s=60, facecolors="none", edgecolors="black", linewidths=0.8,
                     label="outside the fitted window", zorder=3)
    axes.axhline(60, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("input (dBFS)")
    axes.set_ylabel("SNDR in 5 kHz (dB)")
    axes.set_title(f"model SNDR against input amplitude, 12-bit words\n{run}", fontsize=9)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(output)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Table and plot of make sweep")
    parser.add_argument("--folder", default="build/sweep/spec/model_sweep")
    parser.add_argument("--run", required=True, help="the run that made the records, for the text")
    parser.add_argument("--table", default="doc/model_sweep.md")
    parser.add_argument("--plot", default="doc/model_sweep.png")
    options = parser.parse_args(arguments)
    try:
        records = read_all(options.folder)
        text = markdown(records, options.run)
        with open(options.table, "w") as handle:
            handle.write(text)
        plot(records, options.plot, options.run)
    except SweepError as error:
        print(f"sweep_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
