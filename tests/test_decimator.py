import math
import os
import shutil
import sys

import numpy
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

import decimator  # noqa: E402
from decimator import BenchError  # noqa: E402

CASES = os.path.join(HERE, "cases")


# KERNEL
# Three boxcars of 32: h[k] = C(k+2, 2) for k < 32, C(k+2, 2) - 3 C(k-30, 2) for 32 <= k < 64.

def test_kernel_by_hand():
    kernel = decimator.sinc3_kernel()
    assert len(kernel) == 94
    assert kernel.sum() == 32768
    assert list(kernel[:4]) == [1, 3, 6, 10]
    assert kernel[31] == 528
    assert kernel[46] == kernel[47] == 768
    assert list(kernel) == list(kernel[::-1])


# Three boxcars of 256: h[255] = C(257, 2), and the middle is 3/4 of 256^2
def test_lfp_kernel_by_hand():
    kernel = decimator.sinc3_kernel(decimator.LFP)
    assert len(kernel) == 766
    assert kernel.sum() == 2 ** 24
    assert list(kernel[:4]) == [1, 3, 6, 10]
    assert kernel[255] == 32896
    assert kernel[382] == kernel[383] == 49152
    assert list(kernel) == list(kernel[::-1])


# ROUNDING

@pytest.mark.parametrize("value, word", [
    (0, 0), (3, 0), (4, 1), (11, 1), (12, 2), (16384, 2048),
    (32755, 4094), (32759, 4095), (32764, 4095), (32768, 4095),
])
def test_round_half_up_and_hold_at_4095(value, word):
    assert decimator.round_word(value) == word


@pytest.mark.parametrize("value", [-1, 32769])
def test_result_outside_the_filter_range_fails(value):
    with pytest.raises(BenchError):
        decimator.round_word(value)


@pytest.mark.parametrize("value, word", [
    (0, 0), (127, 0), (128, 1), (383, 1), (384, 2), (32769, 128), (2 ** 23, 32768),
    (2 ** 24 - 385, 65534), (2 ** 24 - 384, 65535), (2 ** 24, 65535),
])
def test_lfp_rounds_half_up_and_holds_at_65535(value, word):
    assert decimator.round_word(value, decimator.LFP) == word


@pytest.mark.parametrize("value", [-1, 2 ** 24 + 1])
def test_lfp_result_outside_the_filter_range_fails(value):
    with pytest.raises(BenchError):
        decimator.round_word(value, decimator.LFP)


# REFERENCE WORDS
# Word m covers the samples up to 32 m + 28, three integrator registers behind the comb's edge.

def test_impulse_words_by_hand():
    # h[28] = 435, h[60] = 1891 - 1305 = 586, h[92] = 3
    bits = [1] + [0] * 95
    assert decimator.reference_words(bits) == [54, 73, 0]


def test_run_of_ones_by_hand():
    # sum of h[0..28] = C(31, 3) = 4495; sum of h[0..60] = 5984 + 33727 - 3 x 4495 = 26226
    assert decimator.reference_words([1] * 160) == [562, 3278, 4095, 4095, 4095]


def test_steady_densities():
    assert decimator.reference_words([0] * 128) == [0] * 4
    assert decimator.reference_words([1, 0] * 96)[3:] == [2048] * 3
    assert decimator.reference_words([1, 0, 0, 0] * 48)[3:] == [1024] * 3
    assert decimator.reference_words([1, 1, 1, 0] * 48)[3:] == [3072] * 3


def test_only_whole_words_are_due():
    assert len(decimator.reference_words([1] * 95)) == 2
    assert decimator.reference_words([1] * 31) == []


# LFP words: word m covers the samples up to 256 m + 252

def test_lfp_impulse_words_by_hand():
    # h[252] = C(254, 2) = 32131, h[508] = C(510, 2) - 3 C(254, 2) = 33402, h[764] = 3
    bits = [1] + [0] * 800
    assert decimator.reference_words(bits, decimator.LFP) == [126, 130, 0]


def test_lfp_run_of_ones_by_hand():
    # C(255, 3) = 2731135; C(511, 3) - 3 C(255, 3) = 13915010
    assert decimator.reference_words([1] * 1100, decimator.LFP) == [10668, 54356, 65535, 65535]


def test_lfp_steady_densities():
    lfp = decimator.LFP
    assert decimator.reference_words([0] * 1024, lfp) == [0] * 4
    assert decimator.reference_words([1, 0] * 768, lfp)[3:] == [32768] * 3
    assert decimator.reference_words([1, 0, 0, 0] * 384, lfp)[3:] == [16384] * 3
    assert decimator.reference_words([1, 1, 1, 0] * 384, lfp)[3:] == [49152] * 3
    assert len(decimator.reference_words([1] * 767, lfp)) == 2


def test_a_bit_that_is_not_binary_fails():
    with pytest.raises(BenchError):
        decimator.reference_words([0, 1, 2])


def test_segments_split_at_reset():
    assert decimator.split_segments(["1", "0", "reset", "1"]) == [([1, 0], [0, 0]), ([1], [0])]
    with pytest.raises(BenchError):
        decimator.split_segments(["1", "O"])
    with pytest.raises(BenchError):
        decimator.split_segments(["lfp", "1"])


def test_lfp_level_follows_its_lines_and_holds_through_a_reset():
    tokens = ["0", "lfp_high", "1", "reset", "0", "lfp_low", "1"]
    assert decimator.split_segments(tokens) == [([0, 1], [0, 1]), ([0, 1], [1, 0])]


# MODE CHANGES
# A change of lfp before bit i restarts the filter at edge i + 2, and the stretch after it starts at i + 3

def test_a_rise_restarts_two_edges_after_the_pin():
    assert decimator.mode_stretches([0] * 10 + [1] * 10) == [(0, 12, False, False), (13, 20, True, True)]


def test_a_fall_restarts_two_edges_after_the_pin():
    assert decimator.mode_stretches([1] * 10 + [0] * 10) == [
        (0, 2, False, False), (3, 12, True, True), (13, 20, False, True)]


def test_a_one_cycle_pulse_restarts_twice():
    assert decimator.mode_stretches([0, 0, 0, 1, 0, 0, 0, 0]) == [
        (0, 5, False, False), (6, 6, True, True), (7, 8, False, True)]


def test_the_mode_register_leaves_reset_low():
    assert decimator.mode_stretches([1, 1]) == [(0, 2, False, False)]
    assert decimator.mode_stretches([1, 1, 1]) == [(0, 2, False, False), (3, 3, True, True)]
    assert decimator.mode_stretches([]) == [(0, 0, False, False)]


def test_partial_words_are_valid_after_a_reset_and_not_after_a_restart():
    # normal mode on bits 0 to 101 (three words, the first two partial), LFP from bit 103
    bits = [1] * (103 + 5 * 256)
    levels = [0] * 100 + [1] * (len(bits) - 100)
    assert decimator.expected_words(bits, levels) == [562, 3278, 4095, 65535, 65535]


def test_back_to_the_normal_mode_drops_three_words():
    # LFP on bits 3 to 1025 gives three partial words, normal mode from bit 1027 gives 30
    bits = [1] * 2000
    levels = [1] * 1024 + [0] * 976
    assert decimator.expected_words(bits, levels) == [4095] * 27


def test_lfp_from_the_start():
    assert decimator.expected_words([1] * 4096, [1] * 4096) == [65535] * 12


def test_levels_that_do_not_match_the_bits_fail():
    with pytest.raises(BenchError):
        decimator.expected_words([1] * 10, [0] * 9)


# TESTBENCH OUTPUT

def test_words_and_summary_are_read():
    segments, cycles, unknown = decimator.parse_words(os.path.join(CASES, "decimator_words.txt"))
    assert segments == {0: [562, 3278, 65535], 1: [None, 32768]}
    assert (cycles, unknown) == (200, 1)


@pytest.mark.parametrize("name", ["decimator_words_garbled.txt", "decimator_words_cut.txt", "no_such_file.txt"])
def test_garbled_cut_or_missing_output_fails(name):
    with pytest.raises(BenchError):
        decimator.parse_words(os.path.join(CASES, name))


ZERO = "0" * 16


@pytest.mark.parametrize("text", [
    f"word 0 1 1 {ZERO}\ncycles 1 unknown 0\ndone\n",                   # index skipped
    f"word 1 0 1 {ZERO}\ncycles 1 unknown 0\ndone\n",                   # first segment not 0
    f"word 0 0 1 {ZERO}\ndone\n",                                       # no summary
    f"word 0 0 1 {ZERO}\ncycles 1 unknown 0\ndone\nword 0 1 1 {ZERO}\n",
    "cycles 1 unknown 0\ncycles 1 unknown 0\ndone\n",
    f"word 0 0 0 {ZERO}\ncycles 1 unknown 0\ndone\n",                   # valid low is never written
    "word 0 0 1 000000000000\ncycles 1 unknown 0\ndone\n",              # 12 bits
    f"word 0 0 1 0{ZERO}\ncycles 1 unknown 0\ndone\n",                  # 17 bits
    "cycles one unknown 0\ndone\n",
    "",
])
def test_malformed_output_fails(tmp_path, text):
    path = tmp_path / "words.txt"
    path.write_text(text)
    with pytest.raises(BenchError):
        decimator.parse_words(str(path))


# COMPARISON

def test_failures_count_each_wrong_missing_extra_and_unknown_word():
    expected = [[1, 2, 3], [4]]
    assert decimator.count_failures(expected, {0: [1, 2, 3], 1: [4]}) == 0
    assert decimator.count_failures(expected, {0: [1, 2, 4], 1: [4]}) == 1
    assert decimator.count_failures(expected, {0: [1, 2], 1: [4]}) == 1
    assert decimator.count_failures(expected, {0: [1, 2, 3, 9], 1: [4]}) == 1
    assert decimator.count_failures(expected, {0: [1, None, 3], 1: [4]}) == 1
    assert decimator.count_failures(expected, {0: [1, 2, 3]}) == 1
    assert decimator.count_failures(expected, {0: [1, 2, 3], 1: [4], 2: [5, 6]}) == 2
    assert decimator.count_failures(expected, {}) == 4


# TONE FIT AND DROOP

@pytest.mark.parametrize("frequency", [1000, 5000, 3100])
def test_tone_amplitude_known_answer(frequency):
    index = numpy.arange(400)
    words = 2048 + 700.0 * numpy.sin(2 * math.pi * frequency * index / 20e3 + 1.1)
    assert decimator.tone_amplitude(words, frequency) == pytest.approx(700.0, rel=1e-9)


def test_tone_fit_fails_on_too_few_words_a_bad_word_or_a_frequency_it_cannot_see():
    with pytest.raises(BenchError):
        decimator.tone_amplitude([2048] * 5, 1000)
    with pytest.raises(BenchError):
        decimator.tone_amplitude([2048.0] * 20 + [float("nan")], 1000)
    with pytest.raises(BenchError):
        decimator.tone_amplitude(2048 + 100 * numpy.cos(numpy.pi * numpy.arange(40)), 10e3)


def test_sinc3_droop_by_hand():
    # at 5 kHz: (sin(pi/4) / (32 sin(pi/128)))^3 = 0.72996
    assert decimator.sinc3_droop_db(5000) == pytest.approx(-20 * math.log10(0.72996), abs=1e-3)
    assert decimator.sinc3_droop_db(1000) == pytest.approx(0.1071, abs=1e-3)


def test_droop_of_reference_words_matches_the_filter():
    for frequency in (1000, 5000):
        bits = decimator.second_order_loop(decimator.tone(0.5, frequency, 6400), 3)
        words = decimator.reference_words(bits)
        assert decimator.droop_db(words, bits, frequency) == pytest.approx(
            decimator.sinc3_droop_db(frequency), abs=0.01)


def test_lfp_droop_by_hand():
    # at 625 Hz: (sin(pi/4) / (256 sin(pi/1024)))^3 = 0.72977
    assert decimator.sinc3_droop_db(625, decimator.LFP) == pytest.approx(-20 * math.log10(0.72977), abs=1e-3)
    assert decimator.sinc3_droop_db(625) == pytest.approx(0.0419, abs=1e-3)


def test_lfp_droop_of_reference_words_matches_the_filter():
    bits = decimator.second_order_loop(decimator.tone(0.5, 625, 256 * 120), 3)
    words = decimator.reference_words(bits, decimator.LFP)
    assert decimator.droop_db(words, bits, 625, decimator.LFP) == pytest.approx(
        decimator.sinc3_droop_db(625, decimator.LFP), abs=0.01)


def test_droop_grows_by_6_db_when_the_words_halve():
    bits = decimator.second_order_loop(decimator.tone(0.5, 5000, 6400), 3)
    words = numpy.array(decimator.reference_words(bits), dtype=float)
    halved = 2048 + (words - 2048) / 2
    difference = decimator.droop_db(halved, bits, 5000) - decimator.droop_db(words, bits, 5000)
    assert difference == pytest.approx(20 * math.log10(2), abs=0.01)


# STIMULUS LOOP

def test_second_order_loop_tracks_a_dc_input_and_repeats_with_its_seed():
    inputs = numpy.full(20000, 0.3)
    bits = decimator.second_order_loop(inputs, 5)
    assert (2 * numpy.mean(bits) - 1) == pytest.approx(0.3, abs=2e-3)
    assert bits == decimator.second_order_loop(inputs, 5)
    negative = decimator.second_order_loop(-inputs, 5)
    assert (2 * numpy.mean(negative) - 1) == pytest.approx(-0.3, abs=2e-3)


def test_figure_names():
    assert [decimator.frequency_name(frequency) for frequency in (625, 1000, 5000)] == ["625", "1k", "5k"]


# THE BENCH AS A WHOLE

def test_missing_simulator_fails_with_no_figure(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(decimator.shutil, "which", lambda name: None)
    assert decimator.main(["--folder", str(tmp_path)]) == 1
    assert "failures =" not in capsys.readouterr().out


def test_garbled_simulator_output_fails_with_no_figure(monkeypatch, tmp_path, capsys):
    def fake_run(command, folder):
        for argument in command:
            if argument.startswith("+out="):
                with open(argument[5:], "w") as handle:
                    handle.write("word 0 0 1 0000\n")
    monkeypatch.setattr(decimator.shutil, "which", lambda name: "/bin/true")
    monkeypatch.setattr(decimator, "run", fake_run)
    monkeypatch.setattr(decimator, "model_stimulus", lambda folder: ["0", "1"] * 64)
    assert decimator.main(["--folder", str(tmp_path)]) == 1
    assert "failures =" not in capsys.readouterr().out


def fake_testbench(wrong_case):
    """A testbench that writes the reference's words, with the first word of one case one code off."""
    def fake_run(command, folder):
        arguments = dict(argument[1:].split("=", 1) for argument in command if argument.startswith("+"))
        if not arguments:
            return
        with open(arguments["bits"]) as handle:
            tokens = handle.read().split()
        lines = []
        for segment, (bits, levels) in enumerate(decimator.split_segments(tokens)):
            for index, word in enumerate(decimator.expected_words(bits, levels)):
                if index == 0 and segment == 0 and arguments["bits"].endswith(f"/{wrong_case}.bits"):
                    word ^= 1
                lines.append(f"word {segment} {index} 1 {word:016b}")
        with open(arguments["out"], "w") as handle:
            handle.write("\n".join(lines + [f"cycles {len(tokens)} unknown 0", "done"]) + "\n")
    return fake_run


@pytest.mark.parametrize("wrong_case, normal, lfp", [("short_normal", 1, 0), ("short_lfp", 0, 1),
                                                     ("short_change", 0, 1)])
def test_a_wrong_word_counts_into_its_own_mode(monkeypatch, tmp_path, capsys, wrong_case, normal, lfp):
    ones = ["1"] * 1100
    monkeypatch.setattr(decimator.shutil, "which", lambda name: "/bin/true")
    monkeypatch.setattr(decimator, "run", fake_testbench(wrong_case))
    monkeypatch.setattr(decimator, "model_stimulus", lambda folder: ["1", "0"] * 64)
    monkeypatch.setattr(decimator, "stimuli", lambda: {"short_normal": (ones, None)})
    monkeypatch.setattr(decimator, "lfp_stimuli", lambda: {"short_lfp": (["lfp_high"] + ones, None),
                                                           "short_change": (["1"] * 64 + ["lfp_high"] + ones, None)})
    assert decimator.main(["--folder", str(tmp_path)]) == 0
    output = capsys.readouterr().out
    assert f"failures = {normal}\n" in output
    assert f"lfp_failures = {lfp}\n" in output
    assert "unknown_outputs = 0\n" in output and "lfp_unknown_outputs = 0\n" in output


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus is not installed")
def test_model_stimulus_is_a_bitstream_of_its_tone(tmp_path):
    tokens = decimator.model_stimulus(str(tmp_path))
    assert len(tokens) == decimator.MODEL_CYCLES and set(tokens) == {"0", "1"}
    bits = [int(token) for token in tokens[1024:]]
    # a -3 dBFS tone at 1 kHz in a +-1 stream of 0.5 V: 0.566 of the reference
    amplitude = decimator.tone_amplitude(2 * numpy.asarray(bits) - 1, 1000.0, decimator.CLOCK_HZ)
    assert amplitude == pytest.approx(0.566, rel=0.02)


def test_model_stimulus_without_parameters_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(decimator, "MODEL_PARAMETERS", str(tmp_path / "none.svh"))
    with pytest.raises(decimator.BenchError):
        decimator.model_stimulus(str(tmp_path))
