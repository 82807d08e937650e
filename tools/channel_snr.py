import argparse
import csv
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from results_table import TableError, replace_block  # noqa: E402

BEGIN = "<!-- channel SNR table: written by tools/channel_snr.py from the values of a signoff run -->"
END = "<!-- end of channel SNR table -->"

CORNERS = ["tt", "ss_cold", "ff_hot"]
NOISE_ROW = ("noise", "uVrms")      # frontend_noise.vin_uvrms, input-referred, 10 Hz to 5 kHz
SNDR_ROW = ("sndr", "dB")           # model.sndr_db, 12-bit words, 5 kHz band
FULL_SCALE_MV = 4.0                 # sine peak at the electrodes
MODULATOR_FULL_SCALE_V = 0.4        # sine peak, differential at the modulator input
GAIN = 100.0
SNDR_LEVEL_DBFS = -3.0              # tone level of the model bench


# READING

def read_figures(paths):
    """{(row, corner): value} for the noise and sndr rows, from one or more spec/values.csv files."""
    wanted = dict([NOISE_ROW, SNDR_ROW])
    figures = {}
    for path in paths:
        if not os.path.isfile(path):
            raise TableError(f"no values at {path}")
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if not {"row", "where", "value", "unit"} <= set(reader.fieldnames or []):
                raise TableError(f"{path} lacks the row, where, value and unit columns")
            for record in reader:
                if record["row"] not in wanted:
                    continue
                where = (record["where"] or "").split()
                if not where:
                    raise TableError(f"{path}: {record['row']} has no corner")
                if record["unit"] != wanted[record["row"]]:
                    raise TableError(f"{path}: {record['row']} is in {record['unit']!r}, not {wanted[record['row']]}")
                try:
                    value = float(record["value"])
                except (TypeError, ValueError):
                    raise TableError(f"{path}: {record['row']} at {record['where']} has no number: {record['value']}")
                if not math.isfinite(value):
                    raise TableError(f"{path}: {record['row']} at {record['where']} is {value}")
                key = (record["row"], where[0])
                if key in figures:
                    raise TableError(f"{path}: {record['row']} has more than one value at {where[0]}")
                figures[key] = value
    return figures


# CHANNEL SNR

def signal_uv(level_dbfs):
    """Rms of a sine at this level, at the electrodes."""
    return 1e3 * FULL_SCALE_MV / math.sqrt(2) * 10 ** (level_dbfs / 20)


def converter_uv(sndr_db):
    """The converter's noise and distortion, taken from its SNDR and referred to the electrodes through the front end."""
    tone_v = MODULATOR_FULL_SCALE_V / math.sqrt(2) * 10 ** (SNDR_LEVEL_DBFS / 20)
    return 1e6 * tone_v / 10 ** (sndr_db / 20) / GAIN


def channel(frontend_uv, sndr_db):
    if frontend_uv <= 0:
        raise TableError(f"front-end noise of {frontend_uv} uVrms")
    converter = converter_uv(sndr_db)
    total = math.hypot(frontend_uv, converter)
    return {
        "frontend_uv": frontend_uv,
        "sndr_db": sndr_db,
        "converter_uv": converter,
        "total_uv": total,
        "snr_full_db": 20 * math.log10(signal_uv(0.0) / total),
        "snr_3db_db": 20 * math.log10(signal_uv(-3.0) / total),
    }


def results(figures):
    rows = {}
    for corner in CORNERS:
        for name, _ in (NOISE_ROW, SNDR_ROW):
            if (name, corner) not in figures:
                raise TableError(f"no {name} figure at {corner}")
        rows[corner] = channel(figures[(NOISE_ROW[0], corner)], figures[(SNDR_ROW[0], corner)])
    return rows


def table(rows, run_name):
    lines = [f"Figures from run: {run_name}.", "",
             "| Corner | Front-end noise | Converter SNDR, -3 dBFS | Converter at the electrodes | Total | SNR, full scale | SNR, -3 dBFS |",
             "|---|---|---|---|---|---|---|"]
    for corner in CORNERS:
        row = rows[corner]
        lines.append(f"| {corner} | {row['frontend_uv']:.3f} uVrms | {row['sndr_db']:.2f} dB | {row['converter_uv']:.3f} uVrms | "
                     f"{row['total_uv']:.3f} uVrms | {row['snr_full_db']:.2f} dB | {row['snr_3db_db']:.2f} dB |")
    return "\n".join(lines)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Write the channel's SNR table into the datasheet from a run's values")
    parser.add_argument("--values", nargs="+", required=True, help="spec/values.csv of the run, or one file a bench")
    parser.add_argument("--run", required=True, help="name of the run that made the values")
    parser.add_argument("--datasheet", default="doc/datasheet.md")
    options = parser.parse_args(arguments)
    try:
        block = table(results(read_figures(options.values)), options.run)
        with open(options.datasheet) as handle:
            text = handle.read()
        text = replace_block(text, block, BEGIN, END)
        with open(options.datasheet, "w") as handle:
            handle.write(text)
    except (TableError, OSError) as error:
        print(f"channel_snr: {error}", file=sys.stderr)
        return 1
    print(block)
    return 0


if __name__ == "__main__":
    sys.exit(main())
