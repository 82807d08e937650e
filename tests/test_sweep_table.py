import json
import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "tools"))

import sweep_table  # noqa: E402


def record(corner, offset=0.0, clip_at=None):
    tones = [{"level_dbfs": level, "sndr_db": 70.0 + level + offset, "hd3_db": -80.0, "swing1_v": 0.3,
              "swing2_v": 0.6, "clipped": level == clip_at} for level in (-60, -3, 0)]
    dc = [{"level": level, "reading": level + 0.001, "error_pct": 0.1, "lowest_word": 10, "highest_word": 4000,
           "swing1_v": 0.4, "swing2_v": 0.9, "clipped": False} for level in (-1.0, 1.0)]
    return {"corner": corner, "record_words": 32768, "tones": tones, "dc": dc,
            "phases": [67.5, 67.9], "short_phases": [66.0, 71.0]}


def write_records(folder, records):
    for corner, content in records.items():
        os.makedirs(folder / corner, exist_ok=True)
        (folder / corner / "sweep.json").write_text(json.dumps(content) if isinstance(content, dict) else content)


def test_table_gives_each_corner_and_the_clipped_ones(tmp_path):
    write_records(tmp_path, {"tt": record("tt"), "ss_cold": record("ss_cold", -1.0, clip_at=0), "ff_hot": record("ff_hot", 0.5)})
    text = sweep_table.markdown(sweep_table.read_all(str(tmp_path)), "a run")
    assert "| -3 | 67.0 | 66.0 | 67.5 |" in text
    assert "| 0 | 70.0 | 69.0 | 70.5 | 0.30 / 0.60 | 0.30 / 0.60 | 0.30 / 0.60 | ss_cold |" in text
    assert "| ss_cold | 67.50 to 67.90 | 66.00 to 71.00 |" in text


def test_missing_corner_fails(tmp_path):
    write_records(tmp_path, {"tt": record("tt"), "ss_cold": record("ss_cold")})
    with pytest.raises(sweep_table.SweepError):
        sweep_table.read_all(str(tmp_path))


def test_garbled_or_incomplete_record_fails(tmp_path):
    write_records(tmp_path, {"tt": "{not json"})
    with pytest.raises(sweep_table.SweepError):
        sweep_table.read_sweep(str(tmp_path / "tt" / "sweep.json"))
    broken = record("tt")
    del broken["tones"][1]["sndr_db"]
    write_records(tmp_path, {"tt": broken})
    with pytest.raises(sweep_table.SweepError):
        sweep_table.read_sweep(str(tmp_path / "tt" / "sweep.json"))


def test_corners_with_other_levels_fail(tmp_path):
    other = record("ff_hot")
    other["tones"][0]["level_dbfs"] = -50
    write_records(tmp_path, {"tt": record("tt"), "ss_cold": record("ss_cold"), "ff_hot": other})
    with pytest.raises(sweep_table.SweepError):
        sweep_table.markdown(sweep_table.read_all(str(tmp_path)), "a run")
