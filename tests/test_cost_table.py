import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "tools"))

import cost_table  # noqa: E402
from results_table import TableError  # noqa: E402


def make_run(root, bench, corner, start, end):
    folder = root / bench / corner
    folder.mkdir(parents=True)
    (folder / "run.log.cmd").write_text("ngspice -b run.sp\n")
    (folder / "run.log").write_text("log\n")
    os.utime(folder / "run.log.cmd", (start, start))
    os.utime(folder / "run.log", (end, end))


def test_runs_timed_and_summed(tmp_path):
    make_run(tmp_path, "chain", "tt", 1000, 1300)
    make_run(tmp_path, "chain", "ss_cold", 1000, 1600)
    make_run(tmp_path, "startup", "tt", 1000, 1002)
    times = cost_table.bench_times(str(tmp_path))
    assert sorted(times["chain"]) == [300, 600]
    text = cost_table.cost_table([("channel", times)])
    assert "| channel | chain | 2 | 600 | 15.0 |" in text
    assert "| channel | startup | 1 | 2 | 0.0 |" in text
    assert text.index("chain") < text.index("startup")
    assert text.endswith("| all | | | | 15.0 |")


def test_command_bench_timed(tmp_path):
    folder = tmp_path / "frontend_matching" / "tt"
    folder.mkdir(parents=True)
    (folder / "command.log.cmd").write_text("python3 layout/matching.py\n")
    (folder / "command.log").write_text("figures\n")
    os.utime(folder / "command.log.cmd", (100, 100))
    os.utime(folder / "command.log", (112, 112))
    assert cost_table.bench_times(str(tmp_path)) == {"frontend_matching": [12]}


def test_longest_run_picked_in_either_order(tmp_path):
    make_run(tmp_path, "density", "a", 0, 50)
    make_run(tmp_path, "density", "b", 0, 20)
    assert max(cost_table.bench_times(str(tmp_path))["density"]) == 50
    other = tmp_path / "other"
    make_run(other, "density", "a", 0, 20)
    make_run(other, "density", "b", 0, 50)
    assert max(cost_table.bench_times(str(other))["density"]) == 50


def test_missing_or_broken_runs_fail(tmp_path):
    with pytest.raises(TableError):
        cost_table.bench_times(str(tmp_path / "absent"))
    (tmp_path / "empty").mkdir()
    with pytest.raises(TableError):
        cost_table.bench_times(str(tmp_path / "empty"))
    folder = tmp_path / "nolog" / "chain" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.log.cmd").write_text("ngspice -b run.sp\n")
    with pytest.raises(TableError):
        cost_table.bench_times(str(tmp_path / "nolog"))
    make_run(tmp_path / "backwards", "chain", "tt", 500, 100)
    with pytest.raises(TableError):
        cost_table.bench_times(str(tmp_path / "backwards"))
