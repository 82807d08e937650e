import math
import os
import re
import shutil
import subprocess

import pytest

HERE = os.path.dirname(__file__)
DECK = os.path.join(HERE, "cases", "mult_spread.sp")
SUPPLY = 1.8
COUNTS = {"merged": 300, "wide": 300, "shared": 100}
DRAIN = re.compile(r"^x(merged|wide|shared)\d+(?:\.x\d+)+\.d = (\S+)\s*$", re.MULTILINE)


class SpreadError(Exception):
    pass


def spread(values):
    """Sample standard deviation."""
    if len(values) < 2:
        raise SpreadError("a spread needs two values at least")
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def source_gate_voltages(text):
    groups = {name: [] for name in COUNTS}
    for match in DRAIN.finditer(text):
        try:
            groups[match[1]].append(SUPPLY - float(match[2]))
        except ValueError:
            raise SpreadError(f"not a number: {match[0]}") from None
    for name, count in COUNTS.items():
        if len(groups[name]) != count:
            raise SpreadError(f"{len(groups[name])} drains of group {name} in the output, not {count}")
    return groups


# MEASUREMENT
def test_spread_of_a_known_set():
    assert spread([2, 4, 4, 4, 5, 5, 7, 9]) == pytest.approx(math.sqrt(32 / 7))
    assert spread([1.0, 1.0, 1.0]) == 0.0


def test_spread_of_one_value_fails():
    with pytest.raises(SpreadError):
        spread([1.0])


def test_output_with_a_group_missing_fails():
    text = "".join(f"xmerged0.x0.x{index}.d = 1.33\n" for index in range(300))
    with pytest.raises(SpreadError):
        source_gate_voltages(text)


def test_output_with_a_garbled_value_fails():
    lines = [f"x{name}0.x{index // 10}.x{index % 10}.d = 1.33" for name, count in COUNTS.items() for index in range(count)]
    lines[5] = "xmerged0.x0.x5.d = 1.3x"
    with pytest.raises(SpreadError):
        source_gate_voltages("\n".join(lines))


# NGSPICE RUN
@pytest.fixture(scope="module")
def groups(tmp_path_factory):
    assert shutil.which("ngspice"), "ngspice is not on the path"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    folder = tmp_path_factory.mktemp("mult_spread")
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", DECK], cwd=folder, capture_output=True, text=True, timeout=300,
                          env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)))
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    return source_gate_voltages(done.stdout)


def test_every_instance_draws_its_own_sample(groups):
    for name, values in groups.items():
        assert len(set(values)) == len(values), name


def test_merged_device_with_mult_draws_the_spread_of_its_whole_area(groups):
    merged, wide = spread(groups["merged"]), spread(groups["wide"])
    assert merged == pytest.approx(wide, rel=0.2)


def test_merged_device_without_mult_draws_the_spread_of_one_finger(groups):
    # the kit's threshold term goes as 1/sqrt(area), so eight fingers drawn as one are sqrt(8) too wide
    assert spread(groups["shared"]) > 2 * spread(groups["merged"])
