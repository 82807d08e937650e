import math
import os
import subprocess
import sys

import numpy
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

import bitstream  # noqa: E402

PERIOD = 1 / 640e3
VDD = 1.8


# WAVEFORM BUILDERS

def write_waveform(path, bits, vdd=VDD, bs_on_falling=None, points_per_half=4):
    """CLK starts low; BS holds bit k from the falling edge before rising edge k.

    With bs_on_falling, BS takes those other values just after each rising edge and
    holds them to the falling edge, so a sampler on the wrong edge reads them.
    """
    lines = []
    half = PERIOD / 2
    for cycle, bit in enumerate(bits):
        start = cycle * PERIOD
        for step in range(points_per_half):
            time = start + step * half / points_per_half
            level = vdd * bit
            lines.append((time, 0.0, level))
        for step in range(points_per_half):
            time = start + half + step * half / points_per_half
            other = bit if bs_on_falling is None or step == 0 else bs_on_falling[cycle]
            lines.append((time, vdd, vdd * other))
    with open(path, "w") as handle:
        for time, clk, bs in lines:
            handle.write(f" {time:.10e} {clk:.10e} {time:.10e} {bs:.10e}\n")


EDGE = 1e-9


def clock_points(cycles):
    """CLK low in the first half of each cycle, 1 ns edges, ending low."""
    points = [(0.0, 0.0)]
    for cycle in range(cycles):
        rise = cycle * PERIOD + PERIOD / 2
        fall = (cycle + 1) * PERIOD
        points += [(rise, 0.0), (rise + EDGE, VDD), (fall, VDD), (fall + EDGE, 0.0)]
    return points


def toggle_points(start_level, transitions, end):
    level = start_level
    points = [(0.0, VDD * level)]
    for time in transitions:
        points += [(time, VDD * level), (time + EDGE, VDD * (1 - level))]
        level = 1 - level
    points.append((end, VDD * level))
    return points


def write_columns(path, signal_points, end, step=5e-9):
    grid = set()
    for points in signal_points:
        grid.update(time for time, _ in points)
    grid.update(index * step for index in range(int(end / step) + 1))
    grid = sorted(time for time in grid if time <= end)
    columns = []
    for points in signal_points:
        times = [time for time, _ in points]
        values = [value for _, value in points]
        columns.append(numpy.interp(grid, times, values))
    with open(path, "w") as handle:
        for row, time in enumerate(grid):
            handle.write("".join(f" {time:.12e} {column[row]:.6e}" for column in columns) + "\n")


def bs_transitions(bits, delay):
    """BS takes bit k `delay` after the falling edge that precedes rising edge k."""
    transitions = []
    for cycle in range(1, len(bits)):
        if bits[cycle] != bits[cycle - 1]:
            transitions.append(cycle * PERIOD + delay)
    return transitions


def write_timed_waveform(path, cycles, first_bit, transitions, step=5e-9):
    end = cycles * PERIOD
    write_columns(path, [clock_points(cycles), toggle_points(first_bit, transitions, end)], end, step)


def write_decisions(path, cycles, delays, undecided=(), step=5e-9):
    """STROBE high from 3 ns after each falling edge to 10 ns before the rising edge.

    In each cycle SETB (even cycles) or RESETB (odd cycles) falls `delays[cycle]` after the strobe.
    """
    end = cycles * PERIOD
    strobe, setb, resetb = [(0.0, 0.0)], [(0.0, VDD)], [(0.0, VDD)]
    for cycle in range(cycles):
        rise = cycle * PERIOD + 3e-9
        fall = cycle * PERIOD + PERIOD / 2 - 10e-9
        strobe += [(rise, 0.0), (rise + EDGE, VDD), (fall, VDD), (fall + EDGE, 0.0)]
        if cycle in undecided:
            continue
        target = setb if cycle % 2 == 0 else resetb
        # the strobe crosses vdd/2 half an edge after it starts to rise
        decide = rise + EDGE / 2 + delays[cycle] - EDGE / 2
        target += [(decide, VDD), (decide + EDGE, 0.0), (fall + 2 * EDGE, 0.0), (fall + 3 * EDGE, VDD)]
    for points in (strobe, setb, resetb):
        points.append((end, points[-1][1]))
    write_columns(path, [strobe, setb, resetb], end, step)


def first_order_bits(signal):
    integrator, bits = 0.0, []
    for value in signal:
        bit = 1 if integrator >= 0 else 0
        bits.append(bit)
        integrator += value - (2 * bit - 1)
    return bits


# DENSITY

def test_density_known_answer(tmp_path):
    bits = [1, 1, 1, 0] * 256
    path = tmp_path / "bitstream.txt"
    write_waveform(path, bits)
    times, clk, bs = bitstream.read_wrdata(str(path))
    sampled = bitstream.sample_bits(times, clk, bs, VDD, 1024)
    assert bitstream.density(sampled) == pytest.approx(0.75, abs=1e-12)


def test_samples_on_rising_edge_not_falling(tmp_path):
    bits = [1] * 64
    path = tmp_path / "bitstream.txt"
    write_waveform(path, bits, bs_on_falling=[0] * 64)
    times, clk, bs = bitstream.read_wrdata(str(path))
    sampled = bitstream.sample_bits(times, clk, bs, VDD, 60)
    assert bitstream.density(sampled) == 1.0


def test_takes_last_cycles(tmp_path):
    bits = [0] * 100 + [1] * 64
    path = tmp_path / "bitstream.txt"
    write_waveform(path, bits)
    times, clk, bs = bitstream.read_wrdata(str(path))
    assert bitstream.density(bitstream.sample_bits(times, clk, bs, VDD, 64)) == 1.0


def test_density_error_sign_and_scale():
    assert bitstream.density_error_pct(0.7, 0.5) == pytest.approx(0.0, abs=1e-9)
    assert bitstream.density_error_pct(0.3, -0.5) == pytest.approx(0.0, abs=1e-9)
    assert bitstream.density_error_pct(0.3, 0.5) == pytest.approx(100.0)
    assert bitstream.density_error_pct(0.6, -0.15) == pytest.approx(40.0)
    assert bitstream.density_error_pct(0.5, 0.0) == 0.0
    assert bitstream.density_error_pct(0.504, 0.0) == pytest.approx(1.0)


# LATE EDGES

def late_count(tmp_path, bits, transitions):
    path = tmp_path / "bitstream.txt"
    write_timed_waveform(path, len(bits), bits[0], transitions)
    times, clk, bs = bitstream.read_wrdata(str(path))
    return bitstream.late_edges(times, clk, bs, VDD, len(bits) - 2)


def test_transitions_after_falling_edge_are_valid(tmp_path):
    bits = [1, 0, 1, 1, 0, 0, 0, 1] * 8
    assert late_count(tmp_path, bits, bs_transitions(bits, 20e-9)) == 0
    assert late_count(tmp_path, bits, bs_transitions(bits, 95e-9)) == 0


def test_transition_on_sampling_edge_is_late(tmp_path):
    bits = [1, 0, 1, 1, 0, 0, 0, 1] * 8
    transitions = bs_transitions(bits, 20e-9)
    glitch = 30 * PERIOD + PERIOD / 2 + EDGE / 2     # out and back at the rising edge
    transitions = sorted(transitions + [glitch, glitch + 3e-9])
    assert late_count(tmp_path, bits, transitions) == 2


def test_late_edge_on_either_side_of_window(tmp_path):
    bits = [1, 0] * 32
    after = bs_transitions(bits, 20e-9)
    after[9] = 10 * PERIOD + 120e-9      # past the 100 ns window
    assert late_count(tmp_path, bits, after) == 1
    before = bs_transitions(bits, 20e-9)
    before[9] = 10 * PERIOD - 10e-9      # ahead of the falling edge
    assert late_count(tmp_path, bits, before) == 1


def test_late_edges_needs_enough_cycles(tmp_path):
    bits = [1, 0] * 8
    path = tmp_path / "bitstream.txt"
    write_timed_waveform(path, len(bits), 1, bs_transitions(bits, 20e-9))
    times, clk, bs = bitstream.read_wrdata(str(path))
    with pytest.raises(bitstream.MeasurementError):
        bitstream.late_edges(times, clk, bs, VDD, 64)


# DECISION TIME

def longest_decision(tmp_path, delays, undecided=()):
    path = tmp_path / "decision.txt"
    write_decisions(path, len(delays), delays, undecided)
    times, (strobe, setb, resetb) = bitstream.read_signals(str(path), 3)
    return max(bitstream.decision_times(times, strobe, setb, resetb, VDD, 0.0, times[-1]))


def test_decision_time_known_answer(tmp_path):
    assert longest_decision(tmp_path, [2e-9] * 16) == pytest.approx(2e-9, abs=0.05e-9)


def test_decision_time_worst_in_both_orders(tmp_path):
    set_slow = [2e-9] * 16
    set_slow[4] = 25e-9       # SETB, even cycle
    assert longest_decision(tmp_path, set_slow) == pytest.approx(25e-9, abs=0.05e-9)
    reset_slow = [2e-9] * 16
    reset_slow[11] = 25e-9    # RESETB, odd cycle
    reset_slow[3] = 7e-9
    assert longest_decision(tmp_path, reset_slow) == pytest.approx(25e-9, abs=0.05e-9)


def test_undecided_strobe_counts_whole_length(tmp_path):
    length = PERIOD / 2 - 13e-9
    assert longest_decision(tmp_path, [2e-9] * 16, undecided=[5]) == pytest.approx(length, abs=0.1e-9)
    path = tmp_path / "decision.txt"
    times, (strobe, setb, resetb) = bitstream.read_signals(str(path), 3)
    flags = [decided for _, decided in bitstream.decisions(times, strobe, setb, resetb, VDD, 0.0, times[-1])]
    assert flags.count(False) == 1 and flags.index(False) == 5


def test_decision_file_garbled(tmp_path):
    path = tmp_path / "decision.txt"
    write_decisions(path, 8, [2e-9] * 8)
    with open(path, "a") as handle:
        handle.write(" 1e-5 1.8 1e-5\n")
    with pytest.raises(bitstream.MeasurementError):
        bitstream.read_signals(str(path), 3)


def test_no_strobe_fails():
    times = [0.0, 1e-6, 2e-6]
    low = [0.0, 0.0, 0.0]
    high = [VDD] * 3
    with pytest.raises(bitstream.MeasurementError):
        bitstream.decision_times(times, low, high, high, VDD, 0.0, 2e-6)


# FUNDAMENTAL AND GAIN

def test_fundamental_of_modulated_tone():
    count, frequency, rate = 1024, 1250.0, 640e3
    signal = [0.4 * math.sin(2 * math.pi * frequency * n / rate) for n in range(count)]
    amplitude = bitstream.fundamental(first_order_bits(signal), frequency, rate)
    assert amplitude == pytest.approx(0.4, rel=0.01)


def test_gain_known_answer():
    assert bitstream.gain_db(0.4, 0.002) == pytest.approx(40.0, abs=1e-9)
    assert bitstream.gain_db(0.2, 0.002) == pytest.approx(33.98, abs=0.01)


def test_offset_sign_and_scale():
    assert bitstream.offset_pct([1, 0] * 512) == 0.0
    assert bitstream.offset_pct([1, 1, 1, 0] * 256) == pytest.approx(62.5)
    assert bitstream.offset_pct([0, 0, 0, 1] * 256) == pytest.approx(-62.5)
    with pytest.raises(bitstream.MeasurementError):
        bitstream.offset_pct([])


def test_offset_of_tone_over_whole_periods_is_zero():
    count, frequency, rate = 1024, 1250.0, 640e3
    signal = [0.4 * math.sin(2 * math.pi * frequency * n / rate) for n in range(count)]
    assert abs(bitstream.offset_pct(first_order_bits(signal))) < 0.5


def test_fundamental_rejects_incoherent_window():
    with pytest.raises(bitstream.MeasurementError):
        bitstream.fundamental([1, 0] * 512, 1000.0, 640e3)


def test_gain_rejects_zero():
    with pytest.raises(bitstream.MeasurementError):
        bitstream.gain_db(0.0, 0.002)


# BAD INPUT

def test_missing_file(tmp_path):
    with pytest.raises(bitstream.MeasurementError):
        bitstream.read_wrdata(str(tmp_path / "absent.txt"))


def test_garbled_line(tmp_path):
    path = tmp_path / "bitstream.txt"
    write_waveform(path, [1, 0] * 8)
    with open(path, "a") as handle:
        handle.write(" 1.0e-3 abc 1.0e-3 1.8\n")
    with pytest.raises(bitstream.MeasurementError):
        bitstream.read_wrdata(str(path))


def test_short_line(tmp_path):
    path = tmp_path / "bitstream.txt"
    path.write_text(" 0.0 0.0 0.0\n")
    with pytest.raises(bitstream.MeasurementError):
        bitstream.read_wrdata(str(path))


def test_empty_file(tmp_path):
    path = tmp_path / "bitstream.txt"
    path.write_text("")
    with pytest.raises(bitstream.MeasurementError):
        bitstream.read_wrdata(str(path))


def test_too_few_edges(tmp_path):
    path = tmp_path / "bitstream.txt"
    write_waveform(path, [1, 0] * 8)
    times, clk, bs = bitstream.read_wrdata(str(path))
    with pytest.raises(bitstream.MeasurementError):
        bitstream.sample_bits(times, clk, bs, VDD, 1024)


def test_mid_level_bit_fails(tmp_path):
    path = tmp_path / "bitstream.txt"
    write_waveform(path, [0.5] * 16)
    times, clk, bs = bitstream.read_wrdata(str(path))
    with pytest.raises(bitstream.MeasurementError):
        bitstream.sample_bits(times, clk, bs, VDD, 8)


# COMMAND LINE

def run_command(arguments, folder, extra):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), **extra)
    script = os.path.join(HERE, "..", "benches", "bitstream.py")
    return subprocess.run([sys.executable, script] + arguments, env=environment,
                          capture_output=True, text=True)


def test_command_density(tmp_path):
    write_waveform(tmp_path / "bitstream.txt", [1, 1, 1, 0] * 256 + [1])
    write_decisions(tmp_path / "decision.txt", 1025, [4e-9] * 1025)
    result = run_command(["density"], tmp_path, {"SIGNOFF_VDD": "1.8", "SIGNOFF_DC_INPUT": "0.5"})
    assert result.returncode == 0
    assert "density = 0.750000" in result.stdout
    assert "error_pct = 12.5000" in result.stdout
    assert "late_edges = 0" in result.stdout
    assert "decision_ns = 4.000" in result.stdout
    assert "undecided = 0" in result.stdout


def test_command_density_fails_without_decisions(tmp_path):
    write_waveform(tmp_path / "bitstream.txt", [1, 1, 1, 0] * 256 + [1])
    result = run_command(["density"], tmp_path, {"SIGNOFF_VDD": "1.8", "SIGNOFF_DC_INPUT": "0.5"})
    assert result.returncode != 0
    assert "error_pct" not in result.stdout


def test_command_gain_reports_late_edges(tmp_path):
    bits = [1, 0, 0, 1] * 256 + [1]
    transitions = bs_transitions(bits, 30e-9)
    transitions.append(400 * PERIOD + 0.25 * PERIOD)
    transitions.append(400 * PERIOD + 0.25 * PERIOD + 5e-9)
    write_timed_waveform(tmp_path / "bitstream.txt", len(bits), bits[0], sorted(transitions))
    result = run_command(["gain", "--freq", "1250", "--amplitude", "0.002"], tmp_path, {"SIGNOFF_VDD": "1.8"})
    assert result.returncode == 0
    assert "late_edges = 2" in result.stdout
    assert "decision_ns" not in result.stdout


def test_command_fails_without_dc_input(tmp_path):
    write_waveform(tmp_path / "bitstream.txt", [1, 0] * 520)
    result = run_command(["density"], tmp_path, {"SIGNOFF_VDD": "1.8"})
    assert result.returncode != 0
    assert "error_pct" not in result.stdout


def test_command_fails_without_file(tmp_path):
    result = run_command(["gain", "--freq", "1250", "--amplitude", "0.002"], tmp_path, {"SIGNOFF_VDD": "1.8"})
    assert result.returncode != 0
    assert "gain_db" not in result.stdout


def test_command_mean_reads_only_the_last_cycles(tmp_path):
    write_waveform(tmp_path / "bitstream.txt", [1] * 64 + [0, 0, 0, 1] * 48)
    result = run_command(["mean", "--cycles", "192"], tmp_path, {"SIGNOFF_VDD": "1.8"})
    assert result.returncode == 0
    assert "offset_pct = -62.5000" in result.stdout
    assert "late_edges = 0" in result.stdout


def test_command_mean_sign(tmp_path):
    write_waveform(tmp_path / "bitstream.txt", [0] * 64 + [1, 1, 1, 0] * 48)
    result = run_command(["mean", "--cycles", "192"], tmp_path, {"SIGNOFF_VDD": "1.8"})
    assert result.returncode == 0
    assert "offset_pct = 62.5000" in result.stdout


def test_command_mean_fails_on_garbled_file(tmp_path):
    write_waveform(tmp_path / "bitstream.txt", [1, 0] * 128)
    with open(tmp_path / "bitstream.txt", "a") as handle:
        handle.write(" 4.1e-04 0.0 4.1e-04 high\n")
    result = run_command(["mean", "--cycles", "192"], tmp_path, {"SIGNOFF_VDD": "1.8"})
    assert result.returncode != 0
    assert "offset_pct" not in result.stdout


def test_command_mean_fails_on_short_record(tmp_path):
    write_waveform(tmp_path / "bitstream.txt", [1, 0] * 64)
    result = run_command(["mean", "--cycles", "192"], tmp_path, {"SIGNOFF_VDD": "1.8"})
    assert result.returncode != 0
    assert "offset_pct" not in result.stdout
