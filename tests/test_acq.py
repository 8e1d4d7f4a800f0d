import math
import random

import numpy as np
import pytest

from tanfrac import acq

TAPS = 64
TAP_NS = 0.009

# the replay's sample delays, 37 and 74 sixteenths of a tap
DELAYS_NS = (0.0, 37 / 16 * TAP_NS, 74 / 16 * TAP_NS)
GAINS = (123, 123, 123)


def bank_ghz(code):
    # code adds capacitance, 4.30 GHz at code 0 down to 3.70 GHz at code 31
    top, bottom = 1 / 4.30 ** 2, 1 / 3.70 ** 2
    return 1 / math.sqrt(top + (bottom - top) * code / 31)


def ideal_sample(phase, period_ns, taps=TAPS, tap_ns=TAP_NS):
    count = (math.floor(phase) + 1) % 256
    word = 0
    for index in range(taps):
        if (phase - index * tap_ns / period_ns) % 1.0 < 0.5:
            word |= 1 << index
    return count, word


def fake_windows(seed=1, taps=TAPS, tap_ns=TAP_NS):
    generator = random.Random(seed)
    calls = []
    phases = {}
    delays_ns = [0.0, 37 / 16 * tap_ns, 74 / 16 * tap_ns]

    # the oscillator keeps its phase at a code, as the transistor runs do through the first sample delay
    def run_window(code, late, cycle, cycles):
        period_ns = 2 / bank_ghz(code)
        phases.setdefault(code, generator.random() * 1000 - cycle * acq.REFERENCE_NS / period_ns)
        start = phases[code] + (cycle * acq.REFERENCE_NS + delays_ns[late]) / period_ns
        calls.append((code, late, cycles))
        first = ideal_sample(start, period_ns, taps, tap_ns)
        if cycles == 0:
            return [first]
        return [first, ideal_sample(start + cycles * acq.REFERENCE_NS / period_ns, period_ns, taps, tap_ns)]

    return run_window, calls


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    return acq.build_replay(tmp_path_factory.mktemp("logic"), TAPS)


def nearest(target_ghz):
    return min(range(32), key=lambda code: abs(bank_ghz(code) - target_ghz))


@pytest.mark.parametrize("n", [24.96, 26.24])
def test_acquire_reaches_nearest_band(image, tmp_path, n):
    run_window, calls = fake_windows()
    asked = []
    result = acq.acquire(run_window, image, tmp_path, n, 16, TAPS, gains=lambda code: asked.append(code) or GAINS)
    assert result["cal_fail"] == 0
    assert result["code"] == nearest(n * 0.15625)
    assert calls[0][0] == 16 and calls[0][2] == 8
    assert abs(next(code for code, _, _ in calls if code != 16) - 16) == 8
    # the last window is the sixteen-cycle check after its pilot sample, and the table is read for the
    # centre and one neighbour
    assert calls[-1][2] == 16 and calls[-2] == (calls[-1][0], calls[-2][1], 0)
    assert all(cycles == 8 for _, _, cycles in calls[:-2])
    assert len(asked) == 2 and abs(asked[0] - asked[1]) == 1 and result["code"] in asked
    assert set(result["table"]) == set(asked)


@pytest.fixture(scope="module")
def line40(tmp_path_factory):
    return acq.build_replay(tmp_path_factory.mktemp("logic40"), 40)


def test_check_window_placed_from_its_lead(line40, tmp_path):
    # With 54 ps taps a divided period holds about nine, and with a guard of one tap an unplaced
    # window loses an end to the wrap in about a third of the cases. The pilot sample and the
    # predicted frequency place the check clear of it. A case that runs out of windows at the two
    # measured codes is left out, and the sixteen-cycle repeats before the pilot are not checks.
    placed = discarded = 0
    for n in (24.96, 25.3, 25.6, 26.0, 26.24):
        for seed in range(1, 5):
            run_window, calls = fake_windows(seed, 40, 0.054)
            try:
                acq.acquire(run_window, line40, tmp_path, n, 16, 40, gains=lambda code: GAINS)
            except acq.AcqError:
                pass
            pilots = [index for index, (_, _, cycles) in enumerate(calls) if cycles == 0]
            if not pilots:
                continue
            assert len(pilots) == 1 and calls[pilots[0] + 1][0] == calls[pilots[0]][0]
            assert calls[pilots[0] + 1][2] == 16 and calls[-1][2] == 16
            placed += 1
            discarded += sum(cycles == 16 for _, _, cycles in calls[pilots[0] + 1:]) > 1
    assert placed >= 15 and discarded <= 2


def test_acquire_counts_a_lead_apart(image, tmp_path):
    run_window, calls = fake_windows()

    def doubled_lead(code, late, cycle, cycles):
        samples = run_window(code, late, cycle, cycles)
        return samples * 2 if cycles == 0 else samples

    with pytest.raises(acq.AcqError):
        acq.acquire(doubled_lead, image, tmp_path, 26.24, 16, TAPS, gains=lambda code: GAINS)
    run_window, calls = fake_windows()
    result = acq.acquire(run_window, image, tmp_path, 26.24, 16, TAPS, max_windows=3, gains=lambda code: GAINS)
    assert [cycles for _, _, cycles in calls] == [8, 8, 0, 16] and result["cal_fail"] == 0


def test_acquire_keeps_the_nearer_lock_level(image, tmp_path):
    # a quarter of the gain on the band nearest in frequency sends its lock level farther away
    target = 26.24 * 0.15625
    near = nearest(target)
    run_window, _ = fake_windows()
    result = acq.acquire(run_window, image, tmp_path, 26.24, 16, TAPS,
                         gains=lambda code: (30, 30, 30) if code == near else GAINS)
    neighbour = near - 1 if bank_ghz(near) < target else near + 1
    near_level = abs(target - bank_ghz(near)) / 30
    far_level = abs(target - bank_ghz(neighbour)) / 123
    assert result["cal_fail"] == 0
    assert result["code"] == (neighbour if far_level < near_level else near)
    levels = acq.predicted_levels(result["choice"])
    assert set(levels) == {near, neighbour}


def test_acquire_without_table_fails(image, tmp_path):
    run_window, _ = fake_windows()
    with pytest.raises(acq.AcqError):
        acq.acquire(run_window, image, tmp_path, 26.24, 16, TAPS)


def test_acquire_out_of_reach_fails(image, tmp_path):
    run_window, _ = fake_windows()
    result = acq.acquire(run_window, image, tmp_path, 29.0, 16, TAPS, gains=lambda code: GAINS)
    assert result["cal_fail"] == 1


def test_acquire_lock_level_out_of_range_fails(image, tmp_path):
    # 8 counts per quarter of vdd is 1.2 MHz, so no band holds the target within the release range
    run_window, _ = fake_windows()
    result = acq.acquire(run_window, image, tmp_path, 26.24, 16, TAPS, gains=lambda code: (8, 8, 8))
    assert result["cal_fail"] == 1


def test_replay_first_request_is_start_code(image, tmp_path):
    step = acq.replay(image, tmp_path, [], 26.24, 21, TAPS)
    assert step[:3] == ("request", 21, 0) and step[3] > 0 and step[4] == 8


def test_replay_rejects_half_window(image, tmp_path):
    run_window, _ = fake_windows()
    first = run_window(16, 0, 4, 8)
    with pytest.raises(acq.AcqError):
        acq.replay(image, tmp_path, first[:1], 26.24, 16, TAPS)


def test_parse_replay():
    assert acq.parse_replay("request code=9 late=2 cycle=40 cycles=16\n") == ("request", 9, 2, 40, 16)
    assert acq.parse_replay("request code=9 late=1 cycle=31 cycles=0\n") == ("request", 9, 1, 31, 0)
    assert acq.parse_replay("x\ndone code=30 cal_fail=1 samples=6\n") == ("done", 30, 1, None)
    assert acq.parse_replay("request kvco code=12 level=2\n") == ("kvco", 12, 2)
    choice = acq.parse_replay("choice centre=9 neighbour=8 exists=1 centre_distance=-120 neighbour_distance=400 "
                              "reference=-7 centre_gain=240 neighbour_gain=250\ndone code=9 cal_fail=0 samples=6\n")
    assert choice[:3] == ("done", 9, 0) and choice[3]["centre_distance"] == -120 and choice[3]["reference"] == -7
    for garbled in ("", "request code=40 late=0 cycle=4 cycles=8\n", "request code=3 late=3 cycle=4 cycles=8\n",
                    "request code=3 late=0 cycle=4\n", "request code=3 late=0 cycle=4 cycles=12\n",
                    "request kvco code=3 level=3\n",
                    "request code=3 late=0 cycle=4 cycles=8\ndone code=3 cal_fail=0 samples=2\n",
                    "choice centre=9 neighbour=8 exists=1 centre_distance=1 neighbour_distance=1 reference=0 "
                    "centre_gain=1 neighbour_gain=1\ndone code=9 cal_fail=0 samples=6\n"):
        with pytest.raises(acq.AcqError):
            acq.parse_replay(garbled)


def probed(vdd, ends, taps=48, moving=None):
    """Measures of both ends at every probe; moving = (end, probe, bit) reads the other level there
    and at every earlier probe."""
    values = {}
    for end, count, word in ends:
        for probe in range(acq.PROBES):
            early = f"p{probe}x" if probe else ""
            for index in range(8 + taps):
                bit = count >> index & 1 if index < 8 else word >> (index - 8) & 1
                if moving and moving[0] == end and probe >= moving[1] and moving[2] == index:
                    bit ^= 1
                name = f"q{end}{early}{index}" if index < 8 else f"t{end}{early}{index - 8}"
                values[name] = vdd * bit
    return values


def test_read_samples_known_levels():
    vdd = 1.2
    ends = (("s", 0xA5, 0x3), ("e", 0x0F, 1 << 47))
    values = probed(vdd, ends)
    assert acq.read_samples(values, vdd, 48) == [(0xA5, 0x3), (0x0F, 1 << 47)]
    values["ts5"] = 0.6
    with pytest.raises(acq.AcqError):
        acq.read_samples(values, vdd, 48)
    del values["ts5"]
    with pytest.raises(acq.AcqError):
        acq.read_samples(values, vdd, 48)


def test_read_samples_fail_on_a_bit_still_moving():
    vdd = 1.2
    ends = (("s", 0xA5, 0x3), ("e", 0x0F, 1 << 47))
    # a count bit that changed between the last probe that must agree and the read
    with pytest.raises(acq.AcqError):
        acq.read_samples(probed(vdd, ends, moving=("e", acq.SETTLED_PROBES, 2)), vdd, 48)
    # a tap that changed only before that probe is settled
    values = probed(vdd, ends, moving=("s", acq.SETTLED_PROBES + 1, 20))
    assert acq.read_samples(values, vdd, 48) == [(0xA5, 0x3), (0x0F, 1 << 47)]


def test_settled_after_known_probe():
    vdd = 1.2
    ends = (("s", 0xA5, 0x3), ("e", 0x0F, 1 << 47))
    assert acq.settled_after_ns(probed(vdd, ends), vdd, 48) == pytest.approx(
        acq.READ_AFTER_NS - (acq.PROBES - 1) * acq.PROBE_NS)
    # the end's bit differs from the fifth probe back, so it settled four probes before the read
    late_end = probed(vdd, ends, moving=("e", 5, 30))
    assert acq.settled_after_ns(late_end, vdd, 48) == pytest.approx(acq.READ_AFTER_NS - 4 * acq.PROBE_NS)
    # the worse end counts, in either order
    late_start = probed(vdd, ends, moving=("s", 2, 3))
    assert acq.settled_after_ns(late_start, vdd, 48) == pytest.approx(acq.READ_AFTER_NS - acq.PROBE_NS)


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
    deck = acq.window_deck(settings, 21, 2, 48, 15, delay_ns=0.25)
    assert deck.startswith("acq window at code 21 late 2\n")
    assert " tap47 tdc\n" in deck and " tap48 " not in deck
    assert sum(line.startswith("meas tran ") for line in deck.splitlines()) == 2 * acq.PROBES * (8 + 48)
    assert "\nsave outp outn smpd dck q0 " in deck and " tap47\ntran " in deck
    assert "vb4src b4src 0 {vdd}" in deck and "vb0src b0src 0 {vdd}" in deck and "vb1src b1src 0 0" in deck
    assert "vlate1src late1src 0 {vdd}" in deck and "vlate0src late0src 0 0" in deck
    # tail 15 at ss, hold code 7, first sample 0.25 ns late and the second 51.2 ns after it
    assert all(f"vt{index}src t{index}src 0 {{vdd}}" in deck for index in range(4))
    assert "vhl0src hl0src 0 {vdd}" in deck and "vhl3src hl3src 0 0" in deck
    assert f"pulse(0 {{vdd}} {acq.FIRST_SAMPLE_NS + 0.25:.4f}n 25p 25p 3.2n 51.2n)" in deck
    end = acq.FIRST_SAMPLE_NS + 0.25 + 51.2 + acq.READ_AFTER_NS
    assert f"meas tran qe3 find v(q3) at={end:.4f}n" in deck
    assert f"meas tran tep2x5 find v(tap5) at={end - 2 * acq.PROBE_NS:.4f}n" in deck


def test_check_window_deck_is_sixteen_cycles():
    settings = {"header": "header.spice", "netlist": "cells.spice", "vdd": 1.2, "corner": "tt"}
    deck = acq.window_deck(settings, 9, 0, 40, 8, cycles=16)
    assert f"pulse(0 {{vdd}} {acq.FIRST_SAMPLE_NS:.4f}n 25p 25p 3.2n 102.4n)" in deck
    end = acq.FIRST_SAMPLE_NS + 102.4 + acq.READ_AFTER_NS
    assert f"meas tran te0 find v(tap0) at={end:.4f}n" in deck
    assert f"tran {acq.STEP_PS}p {end + 0.1:.4f}n" in deck
    # tail 8 is 1000 in t3..t0
    assert "vt3src t3src 0 {vdd}" in deck and "vt0src t0src 0 0" in deck


def test_lead_deck_has_one_sample_edge():
    settings = {"header": "header.spice", "netlist": "cells.spice", "vdd": 1.2, "corner": "tt"}
    deck = acq.window_deck(settings, 9, 1, 40, 8, cycles=0)
    assert f"pulse(0 {{vdd}} {acq.FIRST_SAMPLE_NS:.4f}n 25p 25p 3.2n {2 * acq.PILOT_STOP_NS}n)" in deck
    assert f"tran {acq.STEP_PS}p {acq.PILOT_STOP_NS:.4f}n" in deck
    assert sum(line.startswith("meas tran ") for line in deck.splitlines()) == acq.PROBES * (8 + 40)
    assert "meas tran te" not in deck and "meas tran qs7 " in deck
    assert "vlate0src late0src 0 {vdd}" in deck and "vlate1src late1src 0 0" in deck


def test_window_and_operating_point_decks_use_klu():
    settings = {"header": "header.spice", "netlist": "cells.spice", "vdd": 1.2, "corner": "tt"}
    deck = acq.window_deck(settings, 9, 0, 40, 8)
    assert "\n.options klu\n" in deck
    assert "\n.options klu\n" in acq.operating_point_deck(deck)
    band = acq.band_deck(settings, 9, 0.5, 8, acq.STEP_PS)
    assert "klu" not in band


def test_lead_reference_known_tone():
    time = np.arange(0, 12e-9, 2e-12)
    tank = np.sin(2 * np.pi * 4.1e9 * time) * (time > 1e-9)
    sample = 1.2 * ((time > 7e-9) & (time < 10.2e-9))
    edge, frequency, span = acq.pilot_reference(time, tank, sample, 1.2)
    assert edge == pytest.approx(7e-9, abs=3e-12)
    assert frequency == pytest.approx(4.1e9, rel=1e-5)
    assert span == pytest.approx(6e-9, abs=0.3e-9)
    with pytest.raises(acq.AcqError):
        acq.pilot_reference(time, tank, 0 * sample, 1.2)
    with pytest.raises(acq.AcqError):
        acq.pilot_reference(time, tank, sample + 1.2 * (time > 11e-9), 1.2)
    with pytest.raises(acq.AcqError):
        acq.pilot_reference(time, tank * (time < 5e-9), sample, 1.2)


def test_window_deck_keeps_word_apart_from_tail_code():
    # the oscillator's tail code t0..t3 and the tdc word once shared nets, which tied the
    # first four taps to the tail code
    settings = {"header": "header.spice", "netlist": "cells.spice", "vdd": 1.2, "corner": "tt"}
    deck = acq.window_deck(settings, 8, 0, 40, 8)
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


def test_phase_keeper_takes_the_period_of_the_longest_span():
    # a pilot's short run starts the code, and the check window's longer run then sets the period
    keeper = acq.PhaseKeeper()
    keeper.record(9, 30, 0.51, 5.0)
    assert keeper.delay_ns(9, 35) == pytest.approx(5 * 6.4 % 0.51)
    keeper.record(9, 35, 0.49, 100.0)
    keeper.record(9, 60, 0.53, 50.0)
    assert keeper.delay_ns(9, 60) == pytest.approx(30 * 6.4 % 0.49)
    with pytest.raises(acq.AcqError):
        keeper.record(9, 60, 0.5, -1.0)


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


def test_latch_nodesets_set_every_tap_low():
    lines = acq.latch_nodesets(4).splitlines()
    assert lines == [".nodeset v(tap0)=0 v(xtdc.ta0)={vdd}", ".nodeset v(tap1)=0 v(xtdc.tb1)={vdd}",
                     ".nodeset v(tap2)=0 v(xtdc.ta2)={vdd}", ".nodeset v(tap3)=0 v(xtdc.tb3)={vdd}"]
    settings = {"header": "header.spice", "netlist": "cells.spice", "vdd": 1.2, "corner": "tt"}
    deck = acq.operating_point_deck(acq.window_deck(settings, 16, 0, 40, 8, nodeset=acq.latch_nodesets(40)))
    assert ".nodeset v(tap39)=0 v(xtdc.tb39)={vdd}\n" in deck and "xtdc.ta39" not in deck
    with pytest.raises(acq.AcqError):
        acq.latch_nodesets(0)


def test_operating_point_deck_keeps_the_circuit():
    settings = {"header": "header.spice", "netlist": "cells.spice", "vdd": 1.2, "corner": "tt"}
    deck = acq.operating_point_deck(acq.window_deck(settings, 16, 0, 40, 8, nodeset=".nodeset v(a)=1\n"))
    assert ".nodeset v(a)=1\n" in deck and "xtdc vdd 0 dck en smpd" in deck
    assert "\nop\n" in deck and "tran " not in deck and "meas " not in deck


def test_extrapolated_known_warp():
    # f(h) = f0 - a h^2 with f0 4.1 GHz and 0.2 MHz/ps^2
    runs = {step: 4.1 - 0.0002 * step ** 2 for step in (4, 8)}
    assert acq.extrapolated(runs) == pytest.approx(4.1, abs=1e-9)
    assert acq.extrapolated(dict(reversed(list(runs.items())))) == pytest.approx(4.1, abs=1e-9)
    with pytest.raises(acq.AcqError):
        acq.extrapolated({4: 4.1, 8: float("nan")})
    with pytest.raises(ValueError):
        acq.extrapolated({4: 4.1})


def test_kvco_entries_give_back_the_chords():
    # 4.08, 4.09 and 4.11 GHz at 0.35, 0.5 and 0.65 vdd
    entries = acq.kvco_entries((4.08, 4.09, 4.11))
    per_ghz = 0.25 * acq.COUNTS_PER_GHZ / 0.15
    assert entries[1] == round(0.015 * per_ghz)
    assert entries[0] == round(0.005 * per_ghz) and entries[2] == round(0.025 * per_ghz)
    # the mean of mid and high entries is the chord from 0.5 to 0.65 vdd
    assert (entries[1] + entries[2]) / 2 == pytest.approx(0.02 * per_ghz, abs=1)
    assert (entries[1] + entries[0]) / 2 == pytest.approx(0.01 * per_ghz, abs=1)
    # a band that falls with vtune has no gain, and the table holds none
    assert acq.kvco_entries((4.11, 4.10, 4.09)) == (0, 0, 0)
    with pytest.raises(acq.AcqError):
        acq.kvco_entries((4.08, float("nan"), 4.11))


def test_predicted_levels_known_answer():
    # 100 counts below the target over a step of -7 codes, gains of 100 and 120 counts per quarter
    choice = {"centre": 9, "neighbour": 8, "exists": 1, "centre_distance": 700, "neighbour_distance": -1400,
              "reference": -7, "centre_gain": 200, "neighbour_gain": 240}
    levels = acq.predicted_levels(choice, hold=0.5)
    assert levels[9] == pytest.approx(0.75)
    assert levels[8] == pytest.approx(0.5 - 0.25 * 200 / 120)
    alone = acq.predicted_levels(dict(choice, exists=0), hold=0.5)
    assert set(alone) == {9}


def test_trim_high_levels():
    assert acq.trim_high(1.19, 1.2) is True
    assert acq.trim_high(0.01, 1.2) is False
    for bad in (0.6, float("nan"), 5.0):
        with pytest.raises(acq.AcqError):
            acq.trim_high(bad, 1.2)


def test_swing_trim_stops_at_first_high(monkeypatch, tmp_path):
    levels = {3: 0.0, 4: 0.01, 5: 0.0, 6: 1.19, 7: 1.2}
    asked = []

    def fake_run(deck, folder, name):
        tail = int(deck.split(", tail ")[1].split(",")[0])
        asked.append(tail)
        assert "tran 5p 20.0n" in deck and "meas tran swing_hi avg v(amp_hi) from=19.0n to=20.0n" in deck
        return f"swing_hi = {levels[tail]}\n"

    monkeypatch.setattr(acq.spice, "run", fake_run)
    for corner, vdd in (("tt", 1.2), ("ss", 1.14), ("ff", 1.26)):
        asked.clear()
        settings = {"header": "h", "netlist": "n", "vdd": vdd, "corner": corner}
        tail, tried = acq.swing_trim(settings, tmp_path)
        assert tail == 6 and asked == [3, 4, 5, 6] and tried[-1] == (6, 1.19)

    monkeypatch.setattr(acq.spice, "run", lambda deck, folder, name: "no measure here\n")
    with pytest.raises(acq.AcqError):
        acq.swing_trim(settings, tmp_path)


def test_swing_trim_undecided_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(acq.spice, "run", lambda deck, folder, name: "swing_hi = 0.356\n")
    settings = {"header": "h", "netlist": "n", "vdd": 1.14, "corner": "ss"}
    with pytest.raises(acq.AcqError, match="between logic levels"):
        acq.swing_trim(settings, tmp_path)


def test_band_deck_steps_down_to_its_level():
    settings = {"header": "h", "netlist": "n", "vdd": 1.26, "corner": "ff"}
    deck = acq.band_deck(settings, 16, 0.25, 4, 8)
    source = next(line for line in deck.splitlines() if line.startswith("vtn "))
    assert source == "vtn vctrl 0 pwl(0 {0.2520*vdd} 0.5n {0.2500*vdd})"
    assert "uic" not in deck and "tran 8p 12.0n" in deck
    assert acq.BAND_START_OFFSET * 1.26 < 0.005


def test_write_table_refuses_bad_entries(tmp_path):
    acq.write_table(tmp_path / "k.txt", {3: (1, 2, 3)})
    assert (tmp_path / "k.txt").read_text() == "3 0 1\n3 1 2\n3 2 3\n"
    for bad in ({3: (1, 2, 1024)}, {32: (1, 2, 3)}, {3: (-1, 2, 3)}):
        with pytest.raises(acq.AcqError):
            acq.write_table(tmp_path / "k.txt", bad)


def test_check_error_known_answer():
    # a tap of a nine-tap period over sixteen cycles is 14.2 counts of an eight-cycle window
    assert acq.check_error_vdd(9, 16, 123) == pytest.approx(0.25 * (256 / 9 / 2) / 123)
    assert acq.check_error_vdd(9, 16, 123, error_taps=2) == pytest.approx(2 * acq.check_error_vdd(9, 16, 123))
    # eight cycles double it, and a finer line halves it
    assert acq.check_error_vdd(9, 8, 123) == pytest.approx(2 * acq.check_error_vdd(9, 16, 123))
    assert acq.check_error_vdd(18, 16, 123) == pytest.approx(acq.check_error_vdd(9, 16, 123) / 2)
    for bad in ((0, 16, 123), (9, 16, 0), (9, 16, float("nan"))):
        with pytest.raises(acq.AcqError):
            acq.check_error_vdd(*bad)


def test_line_filled():
    # a nine-tap period through all 40 taps, and the same line with its far 12 taps not reached yet
    full = sum(1 << index for index in range(40) if index % 9 < 4)
    assert acq.line_filled(full, 40, 9) is True
    filling = full & ((1 << 28) - 1)
    assert acq.line_filled(filling, 40, 9) is False
    assert acq.line_filled(filling | (((1 << 12) - 1) << 28), 40, 9) is False
    for bad in (0, 40):
        with pytest.raises(acq.AcqError):
            acq.line_filled(full, 40, bad)


def test_decks_keep_the_default_tolerances_and_print_time_points():
    settings = {"header": "header.spice", "netlist": "cells.spice", "vdd": 1.2, "corner": "tt"}
    window = acq.window_deck(settings, 9, 0, 40, 8)
    decks = (window, acq.operating_point_deck(window), acq.band_deck(settings, 9, 0.5, 8, acq.STEP_PS),
             acq.band_deck(settings, 16, 0.49, 8, acq.TRIM_STEP_PS, acq.TRIM_STOP_NS, trim=True))
    for deck in decks:
        assert not any(name in deck for name in ("reltol", "abstol", "vntol", "chgtol", "trtol"))
    assert "\nrusage traniter accept rejected\n" in window


def test_window_read_comes_after_the_slowest_count_bit():
    # at ss a rising count bit passes 0.8 of vdd about 3.0 ns after the sample
    assert acq.READ_AFTER_NS - acq.SETTLED_PROBES * acq.PROBE_NS >= 3.4 - 1e-9
    settings = {"header": "header.spice", "netlist": "cells.spice", "vdd": 1.14, "corner": "ss"}
    deck = acq.window_deck(settings, 0, 2, 40, 10, cycles=16)
    start = acq.FIRST_SAMPLE_NS + 3.8
    assert f"meas tran qs0 find v(q0) at={start:.4f}n" in deck
    assert f"meas tran qsp2x0 find v(q0) at={start - 0.4:.4f}n" in deck


def test_time_points_known_log():
    log = ("Transient iterations = 24556\n\nAccepted timepoints = 7791\n\nRejected timepoints = 1\n"
           "Note: Simulation executed from .control section\n")
    assert acq.time_points(log) == {"accepted": 7791, "rejected": 1, "iterations": 24556}
    assert acq.profile(acq.time_points(log)) == "7791 time points accepted and 1 rejected, 3.15 iterations a point"


@pytest.mark.parametrize("log", ["", "Accepted timepoints = 7791\nRejected timepoints = 1\n",
                                 "Transient iterations = 9\nAccepted timepoints = 0\nRejected timepoints = 0\n",
                                 "Transient iterations = 9\nAccepted timepoints = x\nRejected timepoints = 0\n",
                                 "Transient iterations = 9\nAccepted timepoints = 5\nAccepted timepoints = 5\n"
                                 "Rejected timepoints = 0\n"])
def test_time_points_missing_or_garbled_fails(log):
    with pytest.raises(acq.AcqError):
        acq.time_points(log)
