import os
import shutil
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases", "model_table")
sys.path.insert(0, os.path.join(HERE, "..", "tools"))

import model_table  # noqa: E402
from results_table import TableError  # noqa: E402

MARKERS = [(model_table.PARAMETER_BEGIN, model_table.PARAMETER_END),
           (model_table.HELD_OUT_BEGIN, model_table.HELD_OUT_END),
           (model_table.LFP_BEGIN, model_table.LFP_END)]


def copy_known(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(os.path.join(CASES, "known"), folder)
    return folder


def log(folder, bench, corner):
    return folder / "spec" / bench / corner / "command.log"


def datasheet(tmp_path):
    path = tmp_path / "datasheet.md"
    parts = ["# Datasheet\n\nFirst section.\n"]
    for index, (begin, end) in enumerate(MARKERS):
        parts.append(f"{begin}\nstale table {index}\n{end}\n\nText after table {index}.\n")
    path.write_text("\n".join(parts))
    return path


def run(folder, sheet):
    return model_table.main(["--folder", str(folder), "--datasheet", str(sheet), "--run", "test run"])


# KNOWN TABLES

def test_parameter_table():
    text = model_table.blocks(os.path.join(CASES, "known"), "test run")[0][0]
    assert text.startswith("Figures from run: test run.\n\n| Parameter | tt | ss_cold | ff_hot |\n|---|---|---|---|\n")
    assert "| Integrator 1 input gain | 0.25302 | 0.25545 | 0.25094 |" in text
    assert "| Integrator 1 step for a one, for a zero | -126.54, +126.54 mV | -127.67, +127.66 mV | -125.41, +125.42 mV |" in text
    assert "| Input offset | -0.0088 mV | +0.0090 mV | -0.0078 mV |" in text
    assert "| Integrator 1 input gain change when the decision repeats | -3.90e-05 | -4.50e-05 | +2.00e-05 |" in text
    assert "| Integrator 2 output compression C3 (1/V^2), C5 (1/V^4) | +6.76e-04, -1.12e-03 | +9.00e-04, -8.00e-04 |" in text
    assert "| Integrator 1 fitted window | +-0.991 V | +-0.950 V | +-1.010 V |" in text
    assert "| Integrator 1 output limits | -1.538 to +1.534 V | -1.469 to +1.476 V | -1.602 to +1.576 V |" in text
    assert "| Integrator 2 step left by the previous decision | +0.011 mV | -0.007 mV | -0.007 mV |" in text
    assert "| Comparator threshold at integrator 2 | +3.08 mV | -3.00 mV | +1.08 mV |" in text
    assert "| Comparator misfits in the parameter run | 0 (0.00 per 256) | 1 (1.00 per 256) | 2 (2.00 per 256) |" in text
    assert "| Fit residual, integrator 1 and 2 | 33, 33 uV rms | 74, 40 uV rms | 46, 6 uV rms |" in text
    assert "| kT/C at the output a cycle, integrator 1 and 2 | 65.1, 256.3 uV rms | 58.9, 230.1 uV rms | 73.8, 290.5 uV rms |" in text
    assert text.count("\n| ") == len(model_table.PARAMETER_ROWS) + 1


def test_held_out_table():
    text = model_table.blocks(os.path.join(CASES, "known"), "test run")[1][0]
    assert text.startswith("Figures from run: test run.\n\n| Figure | tt | ss_cold | ff_hot |")
    assert "| In-band error, referred to the input | 13.11 uV rms | 20.40 uV rms | 9.80 uV rms |" in text
    assert "| Error over kT/C noise | 0.454 | 0.750 | 0.326 |" in text
    assert "| In-band error of integrator 1 and 2 | 13.09, 0.61 uV rms | 19.90, 1.25 uV rms | 9.75, 0.42 uV rms |" in text
    assert "| Broadband residual, integrator 1 and 2 | 27.0, 18.7 uV rms | 31.5, 22.4 uV rms | 22.3, 15.6 uV rms |" in text
    assert "| Misfits per 256 decisions | 1.75 | 0.50 | 0.00 |" in text
    assert "| Largest swing of integrator 2 (fitted window) | 0.624 V (0.784 V) | 0.725 V (0.700 V) | 0.612 V (0.800 V) |" in text
    assert "| Outside a window | no | yes | no |" in text


def test_lfp_table():
    text = model_table.blocks(os.path.join(CASES, "known"), "test run")[2][0]
    lines = text.split("\n")
    assert lines[0] == "Figures from run: test run."
    assert lines[2] == model_table.LFP_HEADER
    assert lines[4:] == ["| tt | 84.12 dB | -101.5 dBc | 12.34 uV rms | 5.67 uV rms | 83.21 dB |",
                         "| ss_cold | 82.50 dB | -98.7 dBc | 13.50 uV rms | 7.25 uV rms | 81.40 dB |",
                         "| ff_hot | 85.75 dB | -103.2 dBc | 11.10 uV rms | 4.05 uV rms | 84.90 dB |"]


def test_tables_are_written_between_the_markers(tmp_path, capsys):
    sheet = datasheet(tmp_path)
    assert run(os.path.join(CASES, "known"), sheet) == 0
    text = sheet.read_text()
    assert "stale table" not in text
    assert text.startswith("# Datasheet\n\nFirst section.\n")
    assert text.count("Figures from run: test run.") == 3
    for index, (begin, end) in enumerate(MARKERS):
        assert text.index(begin) < text.index(end) < text.index(f"Text after table {index}.")
    assert text.index("| Integrator 1 input gain |") < text.index(model_table.PARAMETER_END)
    assert text.index(model_table.HELD_OUT_BEGIN) < text.index("| Outside a window |") < text.index(model_table.HELD_OUT_END)
    assert text.index(model_table.LFP_BEGIN) < text.index("| ff_hot | 85.75 dB |") < text.index(model_table.LFP_END)
    assert "| Error over kT/C noise |" in capsys.readouterr().out

    assert run(os.path.join(CASES, "known"), sheet) == 0
    assert sheet.read_text() == text


# FAILURES

def fails(folder, tmp_path, capsys, words):
    sheet = datasheet(tmp_path)
    before = sheet.read_text()
    assert run(folder, sheet) == 1
    message = capsys.readouterr().err
    assert message.startswith("model_table: ")
    for word in words:
        assert word in message
    assert sheet.read_text() == before


@pytest.mark.parametrize("bench", ["model", "model_fidelity"])
def test_missing_corner_fails(tmp_path, capsys, bench):
    folder = copy_known(tmp_path)
    shutil.rmtree(folder / "spec" / bench / "ss_cold")
    fails(folder, tmp_path, capsys, [bench, "ss_cold"])


def test_missing_folder_or_log_fails(tmp_path, capsys):
    fails(tmp_path / "absent", tmp_path, capsys, ["tt"])
    folder = copy_known(tmp_path)
    log(folder, "model_fidelity", "ff_hot").unlink()
    fails(folder, tmp_path, capsys, ["no log", "ff_hot"])


def test_missing_figure_fails(tmp_path, capsys):
    folder = copy_known(tmp_path)
    path = log(folder, "model", "ff_hot")
    path.write_text("".join(line for line in path.read_text().splitlines(True) if not line.startswith("ktc2_uv ")))
    fails(folder, tmp_path, capsys, ["ktc2_uv", "ff_hot"])


def test_missing_source_of_a_converted_figure_fails(tmp_path, capsys):
    folder = copy_known(tmp_path)
    path = log(folder, "model", "tt")
    path.write_text(path.read_text().replace("dac2_zero_v = 0.249155\n", ""))
    fails(folder, tmp_path, capsys, ["dac2_zero_v"])


def test_empty_log_fails(tmp_path, capsys):
    folder = copy_known(tmp_path)
    log(folder, "model_fidelity", "tt").write_text("")
    fails(folder, tmp_path, capsys, ["holds no figures"])


@pytest.mark.parametrize("case", ["garbled.log", "cut.log"])
def test_garbled_or_cut_log_fails(tmp_path, capsys, case):
    folder = copy_known(tmp_path)
    shutil.copy(os.path.join(CASES, case), log(folder, "model", "tt"))
    fails(folder, tmp_path, capsys, ["line 50"])


@pytest.mark.parametrize("line", ["sndr_lfp_db = nan", "sndr_lfp_db = inf", "gain1 = 0.3", "sndr_lfp_db: 84.1",
                                  "Traceback (most recent call last):"])
def test_bad_line_fails(tmp_path, line):
    folder = copy_known(tmp_path)
    for bench in ("model", "model_fidelity"):
        path = log(folder, bench, "ss_cold")
        path.write_text(path.read_text() + line + "\n")
    with pytest.raises(TableError):
        model_table.blocks(str(folder), "test run")


def test_flag_other_than_zero_or_one_fails(tmp_path, capsys):
    folder = copy_known(tmp_path)
    path = log(folder, "model_fidelity", "ff_hot")
    path.write_text(path.read_text().replace("outside_window = 0", "outside_window = 2"))
    fails(folder, tmp_path, capsys, ["outside_window is 2"])


def test_datasheet_without_markers_fails(tmp_path, capsys):
    sheet = tmp_path / "datasheet.md"
    sheet.write_text(f"# Datasheet\n\n{model_table.PARAMETER_BEGIN}\nold\n{model_table.PARAMETER_END}\n")
    assert run(os.path.join(CASES, "known"), sheet) == 1
    assert model_table.HELD_OUT_BEGIN in capsys.readouterr().err
    assert "old" in sheet.read_text()
