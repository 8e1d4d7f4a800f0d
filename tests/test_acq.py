import math
import random

import numpy as np
import pytest

from tanfrac import acq

TAPS = 64
TAP_NS = 0.009


def bank_ghz(code):
    # code adds capacitance, 4.30 GHz at code 0 down to 3.70 GHz at code 31
    top, bottom = 1 / 4.30 ** 2, 1 / 3.70 ** 2
    return 1 / math.sqrt(top + (bottom - top) * code / 31)


def ideal_sample(phase, period_ns):
    count = (math.floor(phase) + 1) % 256
    word = 0
    for index in range(TAPS):
        if (phase - index * TAP_NS / period_ns) % 1.0 < 0.5:
            word |= 1 << index
    return count, word


def fake_windows(seed=1):
    generator = random.Random(seed)
    calls = []
    phases = {}

    # the oscillator keeps its phase at a code, as the transistor runs do through the first sample delay
    def run_window(code, late, cycle):
        period_ns = 2 / bank_ghz(code)
        phases.setdefault(code, generator.random() * 1000 - cycle * acq.REFERENCE_NS / period_ns)
        start = phases[code] + (cycle * acq.REFERENCE_NS + (0.0, 0.125, 0.25)[late]) / period_ns
        calls.append((code, late))
        return [ideal_sample(start, period_ns), ideal_sample(start + acq.WINDOW_NS / period_ns, period_ns)]

    return run_window, calls


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    return acq.build_replay(tmp_path_factory.mktemp("logic"), TAPS)


def nearest(target_ghz):
    return min(range(32), key=lambda code: abs(bank_ghz(code) - target_ghz))


@pytest.mark.parametrize("n", [24.96, 26.24])
def test_acquire_reaches_nearest_band(image, tmp_path, n):
    run_window, calls = fake_windows()
    result = acq.acquire(run_window, image, tmp_path, n, 16, TAPS)
    assert result["cal_fail"] == 0
    assert result["code"] == nearest(n * 0.15625)
    assert calls[0][0] == 16
    assert abs(next(code for code, _ in calls if code != 16) - 16) == 8


def test_acquire_out_of_reach_fails(image, tmp_path):
    run_window, _ = fake_windows()
    result = acq.acquire(run_window, image, tmp_path, 29.0, 16, TAPS)
    assert result["cal_fail"] == 1


def test_replay_first_request_is_start_code(image, tmp_path):
    step = acq.replay(image, tmp_path, [], 26.24, 21, TAPS)
    assert step[:3] == ("request", 21, 0) and step[3] > 0


def test_replay_rejects_half_window(image, tmp_path):
    run_window, _ = fake_windows()
    first = run_window(16, 0, 4)
    with pytest.raises(acq.AcqError):
        acq.replay(image, tmp_path, first[:1], 26.24, 16, TAPS)


def test_parse_replay():
    assert acq.parse_replay("request code=9 late=2 cycle=40\n") == ("request", 9, 2, 40)
    assert acq.parse_replay("x\ndone code=30 cal_fail=1 samples=6\n") == ("done", 30, 1)
    for garbled in ("", "request code=40 late=0 cycle=4\n", "request code=3 late=3 cycle=4\n",
                    "request code=3 late=0\n",
                    "request code=3 late=0 cycle=4\ndone code=3 cal_fail=0 samples=2\n"):
        with pytest.raises(acq.AcqError):
            acq.parse_replay(garbled)


def test_read_samples_known_levels():
    vdd = 1.2
    values = {}
    for end, count, word in (("s", 0xA5, 0x3), ("e", 0x0F, 1 << 47)):
        for index in range(8):
            values[f"q{end}{index}"] = vdd * (count >> index & 1)
        for index in range(48):
            values[f"t{end}{index}"] = vdd * (word >> index & 1)
    assert acq.read_samples(values, vdd, 48) == [(0xA5, 0x3), (0x0F, 1 << 47)]
    values["ts5"] = 0.6
    with pytest.raises(acq.AcqError):
        acq.read_samples(values, vdd, 48)
    del values["ts5"]
    with pytest.raises(acq.AcqError):
        acq.read_samples(values, vdd, 48)


def test_tdc_taps():
    assert acq.tdc_taps(".subckt tdc vdd vss dck en smp t0 t1 t2\n") == 3
    with pytest.raises(acq.AcqError):
        acq.tdc_taps(".subckt tdc vdd vss dck en smp t0 t2\n")
    with pytest.raises(acq.AcqError):
        acq.tdc_taps(".subckt counter vdd vss\n")


def test_lock_level_known_answer():
    # 40 MHz over half of VDD: 4.1 GHz is a quarter of the way from 0.25 to 0.75
    assert acq.lock_level([0.25, 0.75], [4.09, 4.13], 4.1) == pytest.approx(0.375)
    # the segment that holds the target, not the first one
    assert acq.lock_level([0.25, 0.5, 0.75], [4.0967, 4.1053, 4.1353], 4.1) == pytest.approx(0.3459, abs=1e-3)
    assert acq.lock_level([0.25, 0.5, 0.75], [4.0733, 4.0816, 4.1116], 4.1) == pytest.approx(0.6533, abs=1e-3)


def test_lock_level_falling_band():
    assert acq.lock_level([0.25, 0.75], [4.13, 4.09], 4.1) == pytest.approx(0.625)


def test_lock_level_outside():
    assert acq.lock_level([0.25, 0.5, 0.75], [4.1214, 4.1302, 4.1604], 4.1) is None
    assert acq.lock_level([0.25, 0.5, 0.75], [4.0494, 4.0574, 4.0872], 4.1) is None


def test_lock_level_garbled():
    with pytest.raises(acq.AcqError):
        acq.lock_level([0.25, 0.75], [float("nan"), 4.2], 4.1)
    with pytest.raises(acq.AcqError):
        acq.lock_level([0.75, 0.25], [4.09, 4.13], 4.1)
    with pytest.raises(acq.AcqError):
        acq.lock_level([0.25, 0.75], [4.09], 4.1)
    with pytest.raises(acq.AcqError):
        acq.lock_level([0.25, 0.75], [4.09, 0.0], 4.1)


def test_covers_release_range():
    assert acq.covers(0.5) == 1
    assert acq.covers(0.25) == 1
    assert acq.covers(0.22) == 0
    assert acq.covers(0.78) == 0
    assert acq.covers(None) == 0


def test_split_n():
    assert acq.split_n(24.96) == (24, 16106127)
    assert acq.split_n(26.24) == (26, 4026532)
    assert acq.split_n(25.0) == (25, 0)


def test_window_deck_reads_every_tap_at_both_ends():
    settings = {"header": "header.spice", "netlist": "cells.spice", "vdd": 1.2, "corner": "ss"}
    deck = acq.window_deck(settings, 21, 2, 48, delay_ns=0.25)
    assert deck.startswith("acq window at code 21 late 2\n")
    assert " tap47 tdc\n" in deck and " tap48 " not in deck
    assert sum(line.startswith("meas tran ") for line in deck.splitlines()) == 2 * (8 + 48)
    assert "vb4src b4src 0 {vdd}" in deck and "vb0src b0src 0 {vdd}" in deck and "vb1src b1src 0 0" in deck
    assert "vlate1src late1src 0 {vdd}" in deck and "vlate0src late0src 0 0" in deck
    # tail 15 at ss, hold code 7, first sample 0.25 ns late and the second 51.2 ns after it
    assert all(f"vt{index}src t{index}src 0 {{vdd}}" in deck for index in range(4))
    assert "vhl0src hl0src 0 {vdd}" in deck and "vhl3src hl3src 0 0" in deck
    assert f"pulse(0 {{vdd}} {acq.FIRST_SAMPLE_NS + 0.25:.4f}n 25p 25p 3.2n 51.2n)" in deck
    with pytest.raises(acq.AcqError):
        acq.window_deck(dict(settings, corner="nokit"), 21, 2, 48)


def test_window_deck_keeps_word_apart_from_tail_code():
    # the oscillator's tail code t0..t3 and the tdc word once shared nets, which tied the
    # first four taps to the tail code
    settings = {"header": "header.spice", "netlist": "cells.spice", "vdd": 1.2, "corner": "tt"}
    deck = acq.window_deck(settings, 8, 0, 40)
    lines = deck.splitlines()
    tdc_nets = next(line for line in lines if line.startswith("xtdc ")).split()[1:-1]
    vco_nets = next(line for line in lines if line.startswith("xvco ")).split()[1:-1]
    assert not set(tdc_nets[5:]) & set(vco_nets)
    assert "meas tran ts3 find v(tap3)" in deck


def test_window_periods_count_and_fraction():
    # 102 whole periods across a count wrap, plus (200 - 72) / 256 of a period
    assert acq.window_periods([(250, 0), (96, 0)], [200, 72]) == pytest.approx(102.5)
    assert acq.window_periods([(96, 0), (250, 0)], [72, 200]) == pytest.approx(153.5)


def test_zero_crossing_reference_known_tone():
    time = np.arange(0, 60e-9, 2e-12)
    tank = np.sin(2 * np.pi * 4.1e9 * time)
    sample = 1.2 * (((time > 4e-9) & (time < 7.2e-9)) | ((time > 55.2e-9) & (time < 58.4e-9)))
    edges, frequency, periods = acq.zero_crossing_reference(time, tank, sample, 1.2)
    assert edges == pytest.approx([4e-9, 55.2e-9], abs=3e-12)
    assert frequency == pytest.approx(4.1e9, rel=1e-5)
    assert periods == pytest.approx(51.2e-9 * 4.1e9 / 2, abs=0.01)
    with pytest.raises(acq.AcqError):
        acq.zero_crossing_reference(time, tank, sample * (time < 30e-9), 1.2)
    with pytest.raises(acq.AcqError):
        acq.zero_crossing_reference(time, 0 * tank - 1, sample, 1.2)


def test_phase_keeper_delays_repeats_by_elapsed_time():
    keeper = acq.PhaseKeeper()
    assert keeper.delay_ns(16, 4) == 0.0
    keeper.record(16, 4, 0.5)
    keeper.record(16, 20, 0.7)
    assert keeper.delay_ns(16, 20) == pytest.approx(16 * 6.4 % 0.5)
    assert keeper.delay_ns(8, 20) == 0.0
    with pytest.raises(acq.AcqError):
        keeper.record(9, 4, float("nan"))


def test_worst_by_size_either_order():
    assert acq.worst_by_size([3.0, -7.5, 5.0]) == -7.5
    assert acq.worst_by_size([-7.5, 5.0, 3.0]) == -7.5
    assert acq.worst_by_size([2.0, 9.0]) == 9.0
    with pytest.raises(acq.AcqError):
        acq.worst_by_size([])
    with pytest.raises(acq.AcqError):
        acq.worst_by_size([1.0, float("nan")])


def test_nodeset_lines_keep_node_voltages_only():
    text = " vdd  xcnt.b0  vsup#branch  n.xm1.n#GP\n 1.2e+00 -3.5e-01 2.0e-03 0.5\n"
    assert acq.nodeset_lines(text) == ".nodeset v(vdd)=1.2\n.nodeset v(xcnt.b0)=-0.35\n"
    for garbled in ("", " vdd xcnt.b0\n 1.2\n", " vdd\n x\n", " vsup#branch\n 1.0\n"):
        with pytest.raises(acq.AcqError):
            acq.nodeset_lines(garbled)


def test_operating_point_deck_keeps_the_circuit():
    settings = {"header": "header.spice", "netlist": "cells.spice", "vdd": 1.2, "corner": "tt"}
    deck = acq.operating_point_deck(acq.window_deck(settings, 16, 0, 40, nodeset=".nodeset v(a)=1\n"))
    assert ".nodeset v(a)=1\n" in deck and "xtdc vdd 0 dck en smpd" in deck
    assert "\nop\n" in deck and "tran " not in deck and "meas " not in deck
