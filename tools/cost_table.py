import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from results_table import TableError, replace_block  # noqa: E402

BEGIN = "<!-- cost table: written by tools/cost_table.py from the run folders of a signoff run -->"
END = "<!-- end of cost table -->"


# READING

LOGS = ("run.log", "command.log")     # a deck's and a command bench's


def is_run(folder):
    return any(os.path.isfile(os.path.join(folder, log + ".cmd")) for log in LOGS)


def run_seconds(folder):
    """Wall time of one run: from its command line being written to the last line of its log."""
    for log in LOGS:
        start = os.path.join(folder, log + ".cmd")
        if os.path.isfile(start):
            end = os.path.join(folder, log)
            if not os.path.isfile(end):
                raise TableError(f"no {log} in {folder}")
            seconds = os.path.getmtime(end) - os.path.getmtime(start)
            if seconds < 0:
                raise TableError(f"the log in {folder} is older than its command line")
            return seconds
    raise TableError(f"no run in {folder}")


def bench_times(spec_folder):
    """{bench: [seconds of each run]} from a signoff run's spec folder."""
    if not os.path.isdir(spec_folder):
        raise TableError(f"no run folder {spec_folder}")
    times = {}
    for bench in sorted(os.listdir(spec_folder)):
        path = os.path.join(spec_folder, bench)
        if not os.path.isdir(path):
            continue
        runs = [os.path.join(path, run) for run in sorted(os.listdir(path)) if is_run(os.path.join(path, run))]
        if runs:
            times[bench] = [run_seconds(run) for run in runs]
    if not times:
        raise TableError(f"{spec_folder} holds no simulation run")
    return times


# TABLE

def cost_table(times_by_config):
    lines = ["| Configuration | Bench | Runs | Longest run (s) | All runs (min) |", "|---|---|---|---|---|"]
    total = 0.0
    for config, times in times_by_config:
        for bench, seconds in sorted(times.items(), key=lambda item: -sum(item[1])):
            total += sum(seconds)
            lines.append(f"| {config} | {bench} | {len(seconds)} | {max(seconds):.0f} | {sum(seconds) / 60:.1f} |")
    lines.append(f"| all | | | | {total / 60:.1f} |")
    return "\n".join(lines)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Write the README's cost table from signoff run folders")
    parser.add_argument("--configs", nargs="+", default=["channel", "frontend"])
    parser.add_argument("--readme", default="README.md")
    options = parser.parse_args(arguments)
    try:
        found = [(name, bench_times(os.path.join("build", "signoff", name, "spec"))) for name in options.configs]
        with open(options.readme) as handle:
            text = handle.read()
        with open(options.readme, "w") as handle:
            handle.write(replace_block(text, cost_table(found), BEGIN, END))
    except (TableError, OSError) as error:
        print(f"cost_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
