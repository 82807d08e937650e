import argparse
import math
import os
import re
import string
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from results_table import TableError, replace_block  # noqa: E402

PARAMETER_BEGIN = "<!-- model parameter table: written by tools/model_table.py from the run folders of a signoff run -->"
PARAMETER_END = "<!-- end of model parameter table -->"
HELD_OUT_BEGIN = "<!-- held-out table: written by tools/model_table.py from the run folders of a signoff run -->"
HELD_OUT_END = "<!-- end of held-out table -->"
LFP_BEGIN = "<!-- LFP table: written by tools/model_table.py from the run folders of a signoff run -->"
LFP_END = "<!-- end of LFP table -->"

CORNERS = ["tt", "ss_cold", "ff_hot"]
MODEL = "model"
FIDELITY = "model_fidelity"

# PARAMETERS, corners across
PARAMETER_ROWS = [
    ("Integrator 1 input gain", "{gain1:.5f}"),
    ("Integrator 1 input gain change when the decision repeats", "{repeat1:+.2e}"),
    ("Integrator 1 cubic input term (1/V^2)", "{cubic1:+.2e}"),
    ("Integrator 1 step for a one, for a zero", "{dac1_one_mv:+.2f}, {dac1_zero_mv:+.2f} mV"),
    ("Input offset", "{offset_mv:+.4f} mV"),
    ("Integrator 1 leak a cycle", "{leak1:.5f}"),
    ("Integrator 1 step left by the previous decision", "{settle1_mv:+.3f} mV"),
    ("Integrator 1 output compression C3 (1/V^2), C5 (1/V^4)", "{compress1_3:+.2e}, {compress1_5:+.2e}"),
    ("Integrator 1 fitted window", "+-{window1_v:.3f} V"),
    ("Integrator 1 output limits", "{low1_v:+.3f} to {high1_v:+.3f} V"),
    ("Integrator 2 gain", "{gain2:.5f}"),
    ("Integrator 2 gain change when the decision repeats", "{repeat2:+.2e}"),
    ("Integrator 2 cubic input term (1/V^2)", "{cubic2:+.2e}"),
    ("Integrator 2 step for a one, for a zero", "{dac2_one_mv:+.2f}, {dac2_zero_mv:+.2f} mV"),
    ("Integrator 2 leak a cycle", "{leak2:.5f}"),
    ("Integrator 2 step left by the previous decision", "{settle2_mv:+.3f} mV"),
    ("Integrator 2 output compression C3 (1/V^2), C5 (1/V^4)", "{compress2_3:+.2e}, {compress2_5:+.2e}"),
    ("Integrator 2 fitted window", "+-{window2_v:.3f} V"),
    ("Integrator 2 output limits", "{low2_v:+.3f} to {high2_v:+.3f} V"),
    ("Comparator threshold at integrator 2", "{threshold_mv:+.2f} mV"),
    ("Comparator misfits in the parameter run", "{comparator_misfits:.0f} ({comparator_misfits_per_256:.2f} per 256)"),
    ("Fit residual, integrator 1 and 2", "{fit1_uv:.0f}, {fit2_uv:.0f} uV rms"),
    ("Sampling capacitor, integrator 1 and 2", "{cs1_ff:.1f}, {cs2_ff:.1f} fF"),
    ("kT/C at the output a cycle, integrator 1 and 2", "{ktc1_uv:.1f}, {ktc2_uv:.1f} uV rms"),
]

# HELD-OUT RUN, corners across
HELD_OUT_ROWS = [
    ("In-band error, referred to the input", "{inband_error_uv:.2f} uV rms"),
    ("Model's kT/C noise, read the same way", "{inband_ktc_uv:.2f} uV rms"),
    ("Error over kT/C noise", "{inband_ratio:.3f}"),
    ("In-band error of integrator 1 and 2", "{inband1_uv:.2f}, {inband2_uv:.2f} uV rms"),
    ("Broadband residual, integrator 1 and 2", "{broadband1_uv:.1f}, {broadband2_uv:.1f} uV rms"),
    ("Misfits per 256 decisions", "{misfits_per_256:.2f}"),
    ("Largest swing of integrator 1 (fitted window)", "{held_swing1_v:.3f} V ({window1_v:.3f} V)"),
    ("Largest swing of integrator 2 (fitted window)", "{held_swing2_v:.3f} V ({window2_v:.3f} V)"),
    ("Outside a window", "{outside}"),
]

# LFP WORDS, one corner a row
LFP_HEADER = "| Corner | SNDR | HD3 | Noise of the words | Integrator 1 OTA noise | SNR |"
LFP_CELLS = ["{sndr_lfp_db:.2f} dB", "{hd3_lfp_db:.1f} dBc", "{lfp_words_noise_uv:.2f} uV rms",
             "{lfp_ota_noise_uv:.2f} uV rms", "{snr_lfp_db:.2f} dB"]

LINE = re.compile(r"^([A-Za-z_]\w*) = (\S+)$")
DERIVED = {"dac1_one_mv": "dac1_one_v", "dac1_zero_mv": "dac1_zero_v", "dac2_one_mv": "dac2_one_v",
           "dac2_zero_mv": "dac2_zero_v", "outside": "outside_window"}


# READING

def read_log(path):
    """{name: value} of the 'name = number' lines of a command bench's log.

    signoff writes the bench's stderr into the same log, so any other line, a warning included, is an error.
    """
    if not os.path.isfile(path):
        raise TableError(f"no log at {path}")
    figures = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            text = line.strip()
            if not text:
                continue
            match = LINE.match(text)
            try:
                value = float(match.group(2)) if match else math.nan
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                raise TableError(f"{path}, line {number} is not a figure: {text[:80]}")
            if match.group(1) in figures:
                raise TableError(f"{path} gives {match.group(1)} twice")
            figures[match.group(1)] = value
    return figures


def names_in(templates):
    return {field for template in templates for _, field, _, _ in string.Formatter().parse(template) if field}


def read_bench(folder, bench, templates):
    """{corner: figures} of one bench at every corner, with each figure that the templates use."""
    wanted = sorted({DERIVED.get(name, name) for name in names_in(templates)})
    found = {}
    for corner in CORNERS:
        run = os.path.join(folder, "spec", bench, corner)
        if not os.path.isdir(run):
            raise TableError(f"no {bench} run at {corner} under {folder}")
        path = os.path.join(run, "command.log")
        figures = read_log(path)
        if not figures:
            raise TableError(f"{path} holds no figures")
        missing = [name for name in wanted if name not in figures]
        if missing:
            raise TableError(f"{path} has no {', '.join(missing)}")
        found[corner] = with_derived(figures, path)
    return found


def with_derived(figures, path):
    result = dict(figures)
    for name, source in DERIVED.items():
        if source not in figures:
            continue
        if name == "outside":
            if figures[source] not in (0, 1):
                raise TableError(f"{path}: {source} is {figures[source]:g}, not 0 or 1")
            result[name] = "yes" if figures[source] else "no"
        else:
            result[name] = figures[source] * 1e3
    return result


# TABLES

def corner_table(rows, figures, run_name, heading):
    lines = [f"Figures from run: {run_name}.", "",
             f"| {heading} | " + " | ".join(CORNERS) + " |", "|---" * (len(CORNERS) + 1) + "|"]
    for label, template in rows:
        lines.append(f"| {label} | " + " | ".join(template.format_map(figures[corner]) for corner in CORNERS) + " |")
    return "\n".join(lines)


def lfp_table(figures, run_name):
    lines = [f"Figures from run: {run_name}.", "", LFP_HEADER, "|---" * (len(LFP_CELLS) + 1) + "|"]
    for corner in CORNERS:
        lines.append(f"| {corner} | " + " | ".join(cell.format_map(figures[corner]) for cell in LFP_CELLS) + " |")
    return "\n".join(lines)


def blocks(folder, run_name):
    """(block, begin, end) of the three tables, from a run folder that holds both benches at every corner."""
    model = read_bench(folder, MODEL, [template for _, template in PARAMETER_ROWS] + LFP_CELLS)
    fidelity = read_bench(folder, FIDELITY, [template for _, template in HELD_OUT_ROWS])
    return [(corner_table(PARAMETER_ROWS, model, run_name, "Parameter"), PARAMETER_BEGIN, PARAMETER_END),
            (corner_table(HELD_OUT_ROWS, fidelity, run_name, "Figure"), HELD_OUT_BEGIN, HELD_OUT_END),
            (lfp_table(model, run_name), LFP_BEGIN, LFP_END)]


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Write the datasheet's model tables from the run folders of a signoff run")
    parser.add_argument("--folder", default=os.path.join("build", "signoff", "channel"))
    parser.add_argument("--datasheet", default="doc/datasheet.md")
    parser.add_argument("--run", required=True, help="name of the run that made the folders")
    options = parser.parse_args(arguments)
    try:
        tables = blocks(options.folder, options.run)
        with open(options.datasheet) as handle:
            text = handle.read()
        for block, begin, end in tables:
            if begin not in text or end not in text:
                raise TableError(f"{options.datasheet} has no marker {begin if begin not in text else end}")
            text = replace_block(text, block, begin, end)
        with open(options.datasheet, "w") as handle:
            handle.write(text)
    except (TableError, OSError) as error:
        print(f"model_table: {error}", file=sys.stderr)
        return 1
    print("\n\n".join(block for block, _, _ in tables))
    return 0


if __name__ == "__main__":
    sys.exit(main())
