import re
from pathlib import Path

import numpy as np
import pytest

from tanfrac import clock

FIN = 4.1e9
VDD = 1.14
BENCHES = Path(__file__).resolve().parent.parent / "benches"
DECKS = {"counter": (BENCHES / "clock.sp").read_text(), "mmd": (BENCHES / "clock_mmd.sp").read_text()}


def fb_edges(moduli, start=10e-9):
    return start + np.r_[0.0, np.cumsum([16 + p for p in moduli])] / FIN


def test_mmd_cycles_known_answer():
    moduli = list(range(16))
    edges = fb_edges(moduli)
    errors, checked, wrong = clock.mmd_cycles(edges, moduli + [0], FIN)
    assert (errors, checked, wrong) == (0, 16, [])


def test_mmd_cycles_catch_a_swallowed_cycle_and_a_swapped_p():
    moduli = list(range(16))
    lengths = list(moduli)
    lengths[6] += 8
    edges = fb_edges(lengths)
    errors, checked, wrong = clock.mmd_cycles(edges, moduli + [0], FIN)
    assert (errors, checked) == (1, 16)
    assert wrong[0][0] == 6 and wrong[0][1] == pytest.approx(30)
    # p read after its cycle instead of before: every cycle but those of equal neighbours is wrong
    errors, _, _ = clock.mmd_cycles(edges, [0] + moduli, FIN)
    assert errors >= 15


def test_mmd_cycles_count_cycles_that_never_ran():
    moduli = list(range(16))
    edges = fb_edges(moduli)[:5]
    errors, checked, _ = clock.mmd_cycles(edges, moduli[:5], FIN)
    assert (errors, checked) == (12, 4)
    errors, checked, _ = clock.mmd_cycles([], [], FIN)
    assert (errors, checked) == (16, 0)


def test_mmd_cycles_unresolved_p_is_an_error():
    moduli = list(range(16))
    edges = fb_edges(moduli)
    errors, _, _ = clock.mmd_cycles(edges, [None] + moduli[1:] + [0], FIN)
    assert errors == 1
    with pytest.raises(clock.ClockError):
        clock.mmd_cycles(edges, moduli, FIN)


def counter_case(period_dck=39, samples=6, start=8e-9, spacing=19.2e-9, first_count=200):
    """Samples, captures on dck edges and the counts a right counter gives."""
    dck = 2 / FIN
    sample_times = start + spacing * np.arange(samples)
    captures = [dck * (np.floor(t / dck) + 2) for t in sample_times]
    counts = [(first_count + int(round((c - captures[0]) / dck))) % 256 for c in captures]
    return sample_times, captures, counts


def test_counter_intervals_known_answer():
    samples, captures, counts = counter_case()
    errors, checked, wrong = clock.counter_intervals(samples, captures, counts, FIN)
    assert (errors, checked, wrong) == (0, 5, [])


def test_counter_intervals_catch_a_count_off_by_one_and_a_halved_count():
    samples, captures, counts = counter_case()
    counts[3] = (counts[3] + 1) % 256
    errors, _, wrong = clock.counter_intervals(samples, captures, counts, FIN)
    assert errors == 2 and [item[0] for item in wrong] == [2, 3]
    samples, captures, counts = counter_case()
    halved = [(counts[0] + (count - counts[0]) % 256 // 2) % 256 for count in counts]
    errors, _, _ = clock.counter_intervals(samples, captures, halved, FIN)
    assert errors == 5


def test_counter_intervals_catch_a_slow_dck():
    # captures a whole dck period late at one sample, as a dck that lost an edge would give
    samples, captures, counts = counter_case()
    captures[2] += 2 / FIN
    errors, _, _ = clock.counter_intervals(samples, captures, counts, FIN)
    assert errors == 2
    # captures off the dck grid
    samples, captures, counts = counter_case()
    captures[4] += 0.5 / FIN
    errors, _, _ = clock.counter_intervals(samples, captures, counts, FIN)
    assert errors == 2


def test_counter_intervals_count_missing_captures_and_samples():
    samples, captures, counts = counter_case()
    captures[1] = None
    errors, checked, _ = clock.counter_intervals(samples, captures, counts, FIN)
    assert (errors, checked) == (2, 5)
    samples, captures, counts = counter_case(samples=3)
    errors, checked, _ = clock.counter_intervals(samples, captures, counts, FIN)
    assert (errors, checked) == (3, 2)
    with pytest.raises(clock.ClockError):
        clock.counter_intervals(samples, captures[:-1], counts, FIN)


def square(ratio, duty=0.5, start=0.0, stop=30e-9):
    period = ratio / FIN
    rises = np.arange(start, stop, period)
    return rises, rises + duty * period


def test_output_check_known_answer_for_each_ratio():
    for ratio in clock.RATIOS:
        rises, falls = square(ratio)
        fout, duty, good = clock.output_check(rises, falls, FIN, ratio)
        assert fout == pytest.approx(FIN / ratio * 1e-9)
        assert duty == pytest.approx(50.0)
        assert good


def test_output_check_catches_duty_frequency_and_silence():
    rises, falls = square(5, duty=0.66)
    fout, duty, good = clock.output_check(rises, falls, FIN, 5)
    assert duty == pytest.approx(66.0) and not good
    rises, falls = square(3)
    assert not clock.output_check(rises, falls, FIN, 5)[2]
    rises, falls = square(2)
    assert not clock.output_check(rises, falls, FIN, 1)[2]
    assert clock.output_check([], [], FIN, 2) == (None, None, False)
    rises, falls = square(6)
    assert not clock.output_check(rises[:8], falls[:8], FIN, 6)[2]


def test_output_check_catches_one_missing_edge():
    rises, falls = square(2)
    rises, falls = np.delete(rises, 4), np.delete(falls, 4)
    assert not clock.output_check(rises, falls, FIN, 2)[2]


def test_postdiv_errors_need_every_planned_ratio():
    segments = [(2, 2.05, 50.0, True), (3, 1.367, 50.0, True), (5, 0.82, 66.0, False), (6, None, None, False)]
    assert clock.postdiv_errors(segments) == (2, 4)
    with pytest.raises(clock.ClockError):
        clock.postdiv_errors(segments[:3])
    with pytest.raises(clock.ClockError):
        clock.postdiv_errors([(3, 1.367, 50.0, True)] + segments[1:])


def waveform_nodes(time):
    """Static nodes of the bench's file, every one low."""
    return {name: np.zeros_like(time) for name in clock.NAMES["counter"]}


def test_postdiv_segments_read_the_select_and_the_output():
    time = np.arange(0, 60e-9, 2e-12)
    nodes = waveform_nodes(time)
    nodes["pden"] = np.where((time < 20e-9) | (time > 22e-9), VDD, 0.0)
    nodes["s1"] = np.where(time > 21e-9, VDD, 0.0)
    phase = (time * FIN / 2) % 1.0
    fives = (time * FIN / 5) % 1.0
    nodes["ck_out"] = np.where(time < 21e-9, np.where(phase < 0.5, VDD, 0.0), np.where(fives < 0.5, VDD, 0.0))
    segments = clock.postdiv_segments(time, nodes, FIN, VDD)
    assert [segment[0] for segment in segments] == [2, 5]
    assert segments[0][1] == pytest.approx(2.05, rel=1e-3) and segments[0][3]
    assert segments[1][1] == pytest.approx(0.82, rel=1e-3) and segments[1][3]


def test_logic_at_refuses_a_mid_level():
    time = np.array([0.0, 1e-9])
    assert clock.logic_at(time, np.array([VDD, VDD]), 0.5e-9, VDD) == 1
    assert clock.logic_at(time, np.array([0.0, 0.0]), 0.5e-9, VDD) == 0
    assert clock.logic_at(time, np.array([0.5 * VDD, 0.5 * VDD]), 0.5e-9, VDD) is None
    with pytest.raises(clock.ClockError):
        clock.logic_at(time, np.array([0.0, 0.0]), 2e-9, VDD)


def test_input_frequency_known_answer():
    time = np.arange(0, 10e-9, 1e-12)
    assert clock.input_frequency(time, 0.8 * np.sin(2 * np.pi * FIN * time)) == pytest.approx(FIN, rel=1e-4)


def test_garbled_or_missing_file_fails(tmp_path):
    path = tmp_path / "clock.txt"
    path.write_text("0 1 2\n1 2 3\n")
    with pytest.raises(clock.ClockError):
        clock.read(path, clock.NAMES["mmd"])
    with pytest.raises(clock.ClockError):
        clock.read(tmp_path / "missing.txt", clock.NAMES["mmd"])
    assert clock.main(["clock", "mmd", str(tmp_path), str(VDD)]) == 1
    assert clock.main(["clock", "counter", str(tmp_path), str(VDD)]) == 1
    assert clock.main(["clock"]) == 1


def test_unknown_part_fails(tmp_path):
    time = np.arange(0, 2e-9, 1e-12)
    rows = np.column_stack([time] + [np.zeros_like(time)] * len(clock.NAMES["mmd"]))
    np.savetxt(tmp_path / "clock.txt", rows)
    assert clock.main(["clock", "postdiv", str(tmp_path), str(VDD)]) == 1


def test_mmd_file_without_an_fb_edge_counts_every_cycle(tmp_path):
    time = np.arange(0, 20e-9, 1e-12)
    nodes = {name: np.zeros_like(time) for name in clock.NAMES["mmd"]}
    nodes["tank"] = 0.8 * np.sin(2 * np.pi * FIN * time)
    nodes["rst"] = np.where(time < 2e-9, VDD, 0.0)
    np.savetxt(tmp_path / "clock.txt", np.column_stack([time] + [nodes[name] for name in clock.NAMES["mmd"]]))
    figures = clock.measure(tmp_path / "clock.txt", VDD, "mmd")
    assert figures["mmd_errors"] == 16 and figures["mmd_checks"] == 0


@pytest.mark.parametrize("part", ["counter", "mmd"])
def test_deck_writes_every_vector_the_measure_reads(part):
    deck = DECKS[part]
    line = re.search(r"^wrdata clock\.txt (.*)$", deck, re.M).group(1)
    assert len(line.split()) == len(clock.NAMES[part])
    assert "set wr_singlescale" in deck


def test_postdiv_segments_give_the_toggle_for_6_longer_to_start():
    time = np.arange(0, 40e-9, 2e-12)
    nodes = waveform_nodes(time)
    nodes["pden"] = np.full_like(time, VDD)
    nodes["s0"] = np.full_like(time, VDD)
    nodes["s1"] = np.full_like(time, VDD)
    sixes = (time * FIN / 6) % 1.0
    slow = (time * FIN / 6.6) % 1.0
    nodes["ck_out"] = np.where(time < 16e-9, np.where(slow < 0.5, VDD, 0.0), np.where(sixes < 0.5, VDD, 0.0))
    segments = clock.postdiv_segments(time, nodes, FIN, VDD)
    assert segments[0][0] == 6 and segments[0][3]
    assert segments[0][1] == pytest.approx(FIN / 6e9, rel=1e-3)
