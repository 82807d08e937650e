import json
import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases")
sys.path.insert(0, os.path.join(HERE, "..", "tools"))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

import model_sweep  # noqa: E402
import sweep_table  # noqa: E402
from bitstream import MeasurementError  # noqa: E402

# WINDOWS AND TOP SWINGS
# tt leaves its window through integrator 2, ss_cold through integrator 1, ff_hot stays inside
WINDOWS = {"tt": (0.5, 1.0), "ss_cold": (0.45, 1.2), "ff_hot": (0.5, 1.1)}
TOP_SWINGS = {"tt": (0.45, 1.05), "ss_cold": (0.46, 1.05), "ff_hot": (0.45, 1.05)}


def tone(level, swings, window, sndr, clipped=False):
    return {"level_dbfs": level, "sndr_db": sndr, "hd3_db": -80.0, "swing1_v": swings[0], "swing2_v": swings[1],
            "clipped": clipped, "outside_window": swings[0] > window[0] or swings[1] > window[1]}


def dc(level, swings, window, clipped=False):
    return {"level": level, "reading": level + 0.001, "error_pct": 0.1, "lowest_word": 10, "highest_word": 4000,
            "swing1_v": swings[0], "swing2_v": swings[1], "clipped": clipped,
            "outside_window": swings[0] > window[0] or swings[1] > window[1]}


def record(corner, offset=0.0, phases=(67.5, 67.9)):
    window = WINDOWS[corner]
    tones = [tone(-60, (0.3, 0.6), window, 10.0 + offset), tone(-3, (0.4, 0.8), window, 67.0 + offset),
             tone(0, TOP_SWINGS[corner], window, 70.0 + offset)]
    points = [dc(-1.2, (0.5, 1.6), window, clipped=corner == "tt"), dc(1.0, (0.4, 0.9), window)]
    return {"corner": corner, "record_words": 32768, "window1_v": window[0], "window2_v": window[1],
            "tones": tones, "dc": points, "phases": list(phases), "short_phases": [66.0, 71.0]}


def all_records():
    return {"tt": record("tt"), "ss_cold": record("ss_cold", -1.0), "ff_hot": record("ff_hot", 0.5)}


def write_records(folder, records):
    for corner, content in records.items():
        os.makedirs(folder / corner, exist_ok=True)
        (folder / corner / "sweep.json").write_text(json.dumps(content) if isinstance(content, dict) else content)


def table(folder, records):
    write_records(folder, records)
    return sweep_table.markdown(sweep_table.read_all(str(folder)), "a run")


# KNOWN TABLE

def test_table_gives_each_swing_with_its_window(tmp_path):
    text = table(tmp_path, all_records())
    assert "(a run)" in text
    assert "| -3 | 67.0 | 66.0 | 67.5 |" in text
    assert ("| 0 | 70.0 | 69.0 | 70.5 | 0.450 / 1.050 (0.500 / 1.000) | 0.460 / 1.050 (0.450 / 1.200) "
            "| 0.450 / 1.050 (0.500 / 1.100) | no | tt, ss_cold |") in text
    assert ("| -1.2 | +0.10 | +0.10 | +0.10 | 0.500 / 1.600 (0.500 / 1.000) | 0.500 / 1.600 (0.450 / 1.200) "
            "| 0.500 / 1.600 (0.500 / 1.100) | tt | tt, ss_cold, ff_hot |") in text
    assert "| +1.0 |" in text and text.count("| no | no |") == 3
    assert "| ss_cold | 67.50 to 67.90 | 66.00 to 71.00 |" in text


def test_text_names_the_points_outside_the_windows(tmp_path):
    text = table(tmp_path, all_records())
    assert ("Tones leave the windows at 0 dBFS (tt, ss_cold). "
            "DC inputs leave the windows at -1.2 of full scale (every corner).") in text
    assert text.index("Tones leave the windows") < text.index("### Tones")


def test_levels_outside_at_the_same_corners_are_named_together(tmp_path):
    records = all_records()
    for content in records.values():
        content["dc"].append(dc(1.2, (0.5, 1.6), (content["window1_v"], content["window2_v"])))
    records["tt"]["dc"][1] = dc(1.0, (0.4, 1.01), WINDOWS["tt"])
    text = table(tmp_path, records)
    assert "DC inputs leave the windows at -1.2 and +1.2 of full scale (every corner) and at +1.0 of full scale (tt)." in text


def test_text_says_when_every_point_is_inside(tmp_path):
    records = all_records()
    for content in records.values():
        content["window1_v"], content["window2_v"] = 2.0, 2.0
        for point in content["tones"] + content["dc"]:
            point["outside_window"] = False
    text = table(tmp_path, records)
    assert ("Every tone keeps both outputs inside their windows at every corner. "
            "Every DC input keeps both outputs inside their windows at every corner.") in text
    assert "leave the windows" not in text


@pytest.mark.parametrize("phases", [(67.5, 67.9), (67.9, 67.5)])
def test_phase_spread_in_either_order(tmp_path, phases):
    records = all_records()
    records["ff_hot"] = record("ff_hot", 0.5, phases)
    assert "| ff_hot | 67.50 to 67.90 | 66.00 to 71.00 |" in table(tmp_path, records)


def test_plot_is_written(tmp_path):
    write_records(tmp_path, all_records())
    output = tmp_path / "sweep.png"
    sweep_table.plot(sweep_table.read_all(str(tmp_path)), str(output), "a run")
    assert output.stat().st_size > 1000


# BENCH FLAG

@pytest.mark.parametrize("swings, outside", [
    ((0.40, 1.00), False),
    ((0.51, 1.00), True),
    ((0.40, 1.11), True),
    ((1.00, 0.40), True),
    ((0.50, 1.10), False),
])
def test_bench_flags_a_swing_beyond_its_own_window(swings, outside):
    assert model_sweep.outside_window({"WINDOW1": 0.5, "WINDOW2": 1.1}, *swings) is outside


@pytest.mark.parametrize("values", [{"WINDOW1": 0.5}, {"WINDOW1": 0.5, "WINDOW2": float("nan")},
                                    {"WINDOW1": 0.0, "WINDOW2": 1.1}, {"WINDOW1": "0.5", "WINDOW2": 1.1}])
def test_bench_without_usable_windows_fails(values):
    with pytest.raises(MeasurementError):
        model_sweep.outside_window(values, 0.1, 0.1)


# MISSING AND GARBLED INPUT

def test_missing_corner_fails(tmp_path):
    records = all_records()
    del records["ff_hot"]
    write_records(tmp_path, records)
    with pytest.raises(sweep_table.SweepError):
        sweep_table.read_all(str(tmp_path))


def test_record_of_another_corner_fails(tmp_path):
    records = all_records()
    records["ss_cold"] = dict(record("ss_cold"), corner="tt")
    write_records(tmp_path, records)
    with pytest.raises(sweep_table.SweepError):
        sweep_table.read_all(str(tmp_path))


@pytest.mark.parametrize("name", ["sweep_cut.json", "sweep_no_windows.json"])
def test_cut_or_windowless_record_fails(name):
    with pytest.raises(sweep_table.SweepError):
        sweep_table.read_sweep(os.path.join(CASES, name))


def test_missing_file_fails(tmp_path):
    with pytest.raises(sweep_table.SweepError):
        sweep_table.read_sweep(str(tmp_path / "tt" / "sweep.json"))


def garble(content, change):
    change(content)
    return content


@pytest.mark.parametrize("change", [
    lambda content: content["tones"][1].pop("sndr_db"),
    lambda content: content["dc"][0].pop("outside_window"),
    lambda content: content.pop("window2_v"),
    lambda content: content.update(window1_v=-0.5),
    lambda content: content.update(window2_v="1.0"),
    lambda content: content["tones"][0].update(swing2_v=float("nan")),
    lambda content: content["tones"][0].update(clipped="no"),
    lambda content: content["dc"][1].update(outside_window=1),
    lambda content: content.update(phases=[]),
    lambda content: content.update(tones=[]),
])
def test_garbled_record_fails(tmp_path, change):
    write_records(tmp_path, {"tt": garble(record("tt"), change)})
    with pytest.raises(sweep_table.SweepError):
        sweep_table.read_sweep(str(tmp_path / "tt" / "sweep.json"))


@pytest.mark.parametrize("point, flag", [(0, True), (2, False)])
def test_flag_that_disagrees_with_the_swings_fails(tmp_path, point, flag):
    content = record("tt")
    assert content["tones"][point]["outside_window"] is not flag
    content["tones"][point]["outside_window"] = flag
    write_records(tmp_path, {"tt": content})
    with pytest.raises(sweep_table.SweepError):
        sweep_table.read_sweep(str(tmp_path / "tt" / "sweep.json"))


def test_corners_with_other_levels_fail(tmp_path):
    for name, key, level in (("tones", "level_dbfs", -50), ("dc", "level", -1.1)):
        records = all_records()
        records["ff_hot"][name][0][key] = level
        write_records(tmp_path, records)
        with pytest.raises(sweep_table.SweepError):
            sweep_table.markdown(sweep_table.read_all(str(tmp_path)), "a run")
    records = all_records()
    records["ss_cold"]["dc"].pop()
    write_records(tmp_path, records)
    with pytest.raises(sweep_table.SweepError):
        sweep_table.markdown(sweep_table.read_all(str(tmp_path)), "a run")
