import argparse
import glob
import json
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

CORNERS = ["tt", "ss_cold", "ff_hot"]
TONE_KEYS = {"level_dbfs", "sndr_db", "hd3_db", "swing1_v", "swing2_v", "clipped"}
DC_KEYS = {"level", "reading", "error_pct", "lowest_word", "highest_word", "swing1_v", "swing2_v", "clipped"}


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
    for key in ("corner", "record_words", "tones", "dc", "phases", "short_phases"):
        if key not in record:
            raise SweepError(f"{path}: no '{key}'")
    for name, keys in (("tones", TONE_KEYS), ("dc", DC_KEYS)):
        if not record[name]:
            raise SweepError(f"{path}: no {name}")
        for point in record[name]:
            if set(point) != keys:
                raise SweepError(f"{path}: a {name} point has {sorted(point)}")
    if not record["phases"] or not record["short_phases"]:
        raise SweepError(f"{path}: no phase runs")
    return record


def read_all(folder):
    records = {}
    for corner in CORNERS:
        records[corner] = read_sweep(os.path.join(folder, corner, "sweep.json"))
    extra = set(os.path.basename(os.path.dirname(path)) for path in glob.glob(os.path.join(folder, "*", "sweep.json")))
    if extra - set(CORNERS):
        raise SweepError(f"records of unknown corners: {sorted(extra - set(CORNERS))}")
    return records


def yes_no(flag):
    return "yes" if flag else "no"


def markdown(records, run):
    lines = [f"Model amplitude sweep from `make sweep` ({run}). Figures come from the model, with parameters "
             "taken at each corner from runs of the modulator as wired.", ""]
    words = records[CORNERS[0]]["record_words"]
    lines += [f"### Tones, -3 dBFS to 0 dBFS and below ({words:,} words a record)", "",
              "| Level (dBFS) | " + " | ".join(f"SNDR {c} (dB)" for c in CORNERS) + " | "
              + " | ".join(f"Swing 1 / 2 {c} (V)" for c in CORNERS) + " | Clipped |",
              "|" + "---|" * (2 * len(CORNERS) + 2)]
    for index, point in enumerate(records[CORNERS[0]]["tones"]):
        row = [records[c]["tones"][index] for c in CORNERS]
        if any(entry["level_dbfs"] != point["level_dbfs"] for entry in row):
            raise SweepError("the corners' tone levels differ")
        clipped = ", ".join(c for c, entry in zip(CORNERS, row) if entry["clipped"]) or "no"
        lines.append(f"| {point['level_dbfs']} | " + " | ".join(f"{entry['sndr_db']:.1f}" for entry in row) + " | "
                     + " | ".join(f"{entry['swing1_v']:.2f} / {entry['swing2_v']:.2f}" for entry in row)
                     + f" | {clipped} |")
    lines += ["", "### DC inputs", "",
              "| Input (of full scale) | " + " | ".join(f"Error {c} (% FS)" for c in CORNERS) + " | "
              + " | ".join(f"Swing 1 / 2 {c} (V)" for c in CORNERS) + " | Clipped |",
              "|" + "---|" * (2 * len(CORNERS) + 2)]
    for index, point in enumerate(records[CORNERS[0]]["dc"]):
        row = [records[c]["dc"][index] for c in CORNERS]
        clipped = ", ".join(c for c, entry in zip(CORNERS, row) if entry["clipped"]) or "no"
        lines.append(f"| {point['level']:+.1f} | " + " | ".join(f"{entry['error_pct']:+.2f}" for entry in row) + " | "
                     + " | ".join(f"{entry['swing1_v']:.2f} / {entry['swing2_v']:.2f}" for entry in row)
                     + f" | {clipped} |")
    lines += ["", "### Spread over the tone's phase at -3 dBFS", "",
              "| Corner | Long record, min to max (dB) | 4,096-cycle record, min to max (dB) |", "|---|---|---|"]
    for corner in CORNERS:
        phases, short = records[corner]["phases"], records[corner]["short_phases"]
        lines.append(f"| {corner} | {min(phases):.2f} to {max(phases):.2f} | {min(short):.2f} to {max(short):.2f} |")
    return "\n".join(lines) + "\n"


def plot(records, output):
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    for corner in CORNERS:
        tones = records[corner]["tones"]
        axes.plot([point["level_dbfs"] for point in tones], [point["sndr_db"] for point in tones], marker=".", label=corner)
    axes.axhline(60, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("input (dBFS)")
    axes.set_ylabel("SNDR in 5 kHz (dB)")
    axes.set_title("model SNDR against input amplitude, 12-bit words", fontsize=9)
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
        plot(records, options.plot)
    except SweepError as error:
        print(f"sweep_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
