import re

import numpy as np
import pytest

from tanfrac import tdc


def ideal_word(rise, period, taps=tdc.TAPS):
    """Word of a 50 % clock whose last rising edge lies rise taps before the sample."""
    return sum(1 << index for index in range(taps) if ((rise - index) / period) % 1.0 < 0.5)


def test_decoder_known_answer(tmp_path):
    # last rise between taps 3 and 4, period 12 taps: next rise 8.5 taps away, 181.3 / 256
    words = [ideal_word(3.7, 12.0), ideal_word(9.7, 12.0)]
    fracs, periods, keep = tdc.decode(words, 1, tmp_path)
    assert list(periods) == [12, 12]
    assert list(fracs) == [181, 53]
    assert list(keep) == [True, True]


def test_decoder_low_at_sample(tmp_path):
    # dck low at the sample: the last rise is the second edge, not the first
    word = ideal_word(8.2, 10.0)
    assert word & 1 == 0
    fracs, periods, keep = tdc.decode([word], 1, tmp_path)
    assert periods[0] == 10
    assert fracs[0] == round(256 * (10 - 8.5) / 10)
    assert keep[0]


def test_decoder_two_edges_use_twice_the_pulse(tmp_path):
    # a period of 40 taps shows two edges in 48 taps
    word = ideal_word(25.5, 40.0)
    fracs, periods, keep = tdc.decode([word], 1, tmp_path)
    assert periods[0] == 40
    assert fracs[0] == round(256 * (40 - 25.5) / 40)


def test_decoder_guard_both_ends(tmp_path):
    words = [ideal_word(0.5, 12.0), ideal_word(11.5, 12.0), ideal_word(1.5, 12.0), ideal_word(10.5, 12.0)]
    _, _, keep = tdc.decode(words, 1, tmp_path)
    assert list(keep) == [False, False, True, True]
    _, _, keep = tdc.decode(words, 2, tmp_path)
    assert list(keep) == [False, False, False, False]


def test_decoder_needs_two_edges(tmp_path):
    single = (1 << 20) - 1
    _, _, keep = tdc.decode([0, (1 << tdc.TAPS) - 1, single], 0, tmp_path)
    assert not keep.any()


def test_decoder_refuses_bad_words(tmp_path):
    with pytest.raises(tdc.TdcError):
        tdc.decode([], 1, tmp_path)
    with pytest.raises(tdc.TdcError):
        tdc.decode([1 << tdc.TAPS], 1, tmp_path)


def test_levels_unresolved_fail():
    assert list(tdc.levels_to_bits([0.02, 1.18], 1.2)) == [0, 1]
    with pytest.raises(tdc.TdcError):
        tdc.levels_to_bits([0.02, 0.6], 1.2)
    with pytest.raises(tdc.TdcError):
        tdc.levels_to_bits([], 1.2)
    with pytest.raises(tdc.TdcError):
        tdc.levels_to_bits([np.nan], 1.2)


def test_pack_bit_order():
    assert tdc.pack([[1, 0, 0], [0, 0, 1]]) == [1, 4]


def sweep(latency=37e-12, period=500e-12, count=40):
    times = 2e-9 + np.arange(count) * (period * 6 + period / count)
    edge = times + latency
    counts = (np.ceil(edge / period)).astype(int) % 256
    fracs = np.round((np.ceil(edge / period) - edge / period) * 256)
    return counts, fracs, times


def test_timing_errors_known_answer():
    counts, fracs, times = sweep()
    errors = tdc.timing_errors(counts, fracs, times, 500e-12)
    assert np.max(np.abs(errors)) < 2e-12


def test_timing_errors_catch_a_count():
    counts, fracs, times = sweep()
    counts[5] = (counts[5] + 1) % 256
    fracs[9] = (fracs[9] + 128) % 256
    errors = tdc.timing_errors(counts, fracs, times, 500e-12)
    assert errors[5] == pytest.approx(500e-12, abs=3e-12)
    assert abs(errors[9]) == pytest.approx(250e-12, abs=3e-12)
    keep = np.ones(len(errors), dtype=bool)
    wrong, _ = tdc.misreads(errors, keep, 40e-12, 500e-12)
    assert wrong == 2
    keep[[5, 9]] = False
    assert tdc.misreads(errors, keep, 40e-12, 500e-12)[0] == 0


def test_timing_errors_across_count_wrap():
    counts, fracs, times = sweep(latency=100e-9)
    assert np.any(np.diff(counts) < 0)
    assert np.max(np.abs(tdc.timing_errors(counts, fracs, times, 500e-12))) < 2e-12


def test_misreads_latency_is_midpoint_in_either_order():
    errors = np.array([-30e-12, 5e-12, 35e-12, 10e-12])
    keep = np.ones(4, dtype=bool)
    forward = tdc.misreads(errors, keep, 33e-12, 500e-12)
    backward = tdc.misreads(errors[::-1], keep, 33e-12, 500e-12)
    assert forward == backward
    assert forward[1] == pytest.approx(2.5e-12)
    assert forward[0] == 0
    assert tdc.misreads(errors, keep, 31e-12, 500e-12)[0] == 2


def test_misreads_need_kept_samples():
    with pytest.raises(tdc.TdcError):
        tdc.misreads([1e-12, 2e-12], [False, False], 30e-12, 500e-12)
    with pytest.raises(tdc.TdcError):
        tdc.timing_errors([], [], [], 500e-12)


def test_line_delay_and_pairing():
    first = np.arange(12) * 500e-12
    tap = 45e-12
    near, last = first + 4 * tap, first + 46 * tap
    assert tdc.line_delay(first, near, last[3:], 4, 46) == pytest.approx(tap)
    assert tdc.line_delay(first, near, last, 4, 46) != pytest.approx(tap / 2)
    with pytest.raises(tdc.TdcError):
        tdc.line_delay(first, near + np.r_[np.zeros(6), np.full(6, 100e-12)], last, 4, 46)
    with pytest.raises(tdc.TdcError):
        tdc.line_delay(first[:2], near[:2], last[:2], 4, 46)


def test_pairing_bound_grows_with_the_delay():
    assert tdc.pairing_bound(300e-12, 500e-12) == pytest.approx(50e-12)
    assert tdc.pairing_bound(2.9e-9, 500e-12) == pytest.approx(116e-12)
    assert tdc.pairing_bound(1.25e-9, 500e-12) == pytest.approx(50e-12)
    with pytest.raises(tdc.TdcError):
        tdc.pairing_bound(0.0, 500e-12)
    with pytest.raises(tdc.TdcError):
        tdc.pairing_bound(np.nan, 500e-12)


def clocked_line(tap, slowed=20e-12, spread=0.0, high=1.75e-9, repeat=5.53125e-9, count=100, taps=38):
    """Edges at taps 0, 4 and taps of a line sampled every repeat, and the taps' clock edges. An edge
    that entered with the clock high, or met one of its edges, arrives slowed late at the last node,
    and the others alternate by spread."""
    period = 500e-12
    first = 1e-9 + np.arange(count) * period
    near = first + 4 * tap
    last = first + taps * tap + spread / 2 * (-1) ** np.arange(count)
    rises = 3e-9 + np.arange(int(count * period / repeat) + 1) * repeat
    falls = rises + high
    switches = np.sort(np.r_[rises, falls])
    met = np.array([np.any((switches > start - 0.3e-9) & (switches < start + taps * tap + period / 4))
                    for start in first])
    high_at_entry = np.array([np.any((rises <= start) & (start < falls)) for start in first])
    last[met | high_at_entry] += slowed
    return first, near, last, rises, falls, ~(met | high_at_entry)


def test_line_delay_from_edges_that_met_no_sample():
    tap = 76e-12
    first, near, last, rises, falls, free = clocked_line(tap, slowed=60e-12)
    assert 3 <= free.sum() < free.size / 2
    assert tdc.line_delay(first, near, last, 4, 38, rises, falls) == pytest.approx(tap)
    assert tdc.line_delay(first, near, last, 4, 38, rises[::-1], falls[::-1]) == pytest.approx(tap)
    assert tdc.line_delay(first, near, last, 4, 38) == pytest.approx(tap + 60e-12 / 38)


def test_line_delay_skips_edges_that_ran_while_the_clock_was_high():
    # at 39 ps taps a whole flight fits between a rise and its fall
    tap = 39e-12
    first, near, last, rises, falls, _ = clocked_line(tap, slowed=45e-12, high=2.5e-9)
    assert tdc.line_delay(first, near, last, 4, 38, rises, falls) == pytest.approx(tap)


def test_line_delay_far_bound_scales_with_the_delay():
    # 100 ps of spread passes at the end of a 2.9 ns line and fails at the end of a 1.9 ns one
    first, near, last, rises, falls, _ = clocked_line(76e-12, spread=100e-12)
    assert tdc.line_delay(first, near, last, 4, 38, rises, falls) == pytest.approx(76e-12, abs=1.5e-12)
    first, near, last, rises, falls, _ = clocked_line(50e-12, spread=100e-12)
    with pytest.raises(tdc.TdcError):
        tdc.line_delay(first, near, last, 4, 38, rises, falls)
    first, near, last, rises, falls, _ = clocked_line(50e-12, spread=40e-12)
    assert tdc.line_delay(first, near, last, 4, 38, rises, falls) == pytest.approx(50e-12, abs=1e-12)


def test_line_delay_refuses_a_lost_edge_that_met_no_sample():
    first, near, last, rises, falls, free = clocked_line(76e-12)
    missing = np.nonzero(free)[0][2]
    with pytest.raises(tdc.TdcError):
        tdc.line_delay(first, near, np.delete(last, missing), 4, 38, rises, falls)
    with pytest.raises(tdc.TdcError):
        tdc.line_delay(first, near, np.sort(np.r_[last, last[missing] + 200e-12]), 4, 38, rises, falls)


def test_lost_edges_counts_pulses_lost_after_a_sample():
    first, near, last, rises, falls, free = clocked_line(76e-12)
    assert tdc.lost_edges(first, last, 38 * 76e-12) == 0
    lost = np.nonzero(~free)[0][[10, 20, 30]]
    thinned = np.delete(last, lost)
    assert tdc.line_delay(first, near, thinned, 4, 38, rises, falls) == pytest.approx(76e-12)
    assert tdc.lost_edges(first, thinned, 38 * 76e-12) == 3
    with pytest.raises(tdc.TdcError):
        tdc.lost_edges(first, thinned, 0.0)


def test_line_delay_needs_edges_that_met_no_sample():
    first, near, last, rises, falls, _ = clocked_line(76e-12, repeat=3.5e-9)
    with pytest.raises(tdc.TdcError):
        tdc.line_delay(first, near, last, 4, 38, rises, falls)
    first, near, last, rises, falls, _ = clocked_line(76e-12)
    with pytest.raises(tdc.TdcError):
        tdc.line_delay(first, near, last, 4, 38, np.r_[rises, np.nan], falls)
    with pytest.raises(tdc.TdcError):
        tdc.line_delay(first, near, last, 4, 38, rises, falls[:-3])


def test_duty_error_sign():
    rises = np.arange(10) * 500e-12
    assert tdc.duty_error(rises, rises + 260e-12) == pytest.approx(0.02)
    assert tdc.duty_error(rises, rises + 240e-12) == pytest.approx(-0.02)
    with pytest.raises(tdc.TdcError):
        tdc.duty_error(rises[:2], rises[:2] + 1e-10)


def test_sample_delays_per_code():
    starts = 1e-9 + np.arange(8) * 2e-9
    codes = [tdc.LATE[index % 4] for index in range(8)]
    added = {(0, 0): 0.0, (1, 0): 125e-12, (0, 1): 250e-12}
    delayed = np.array([start + 200e-12 + added[code] for start, code in zip(starts, codes)])
    delays = tdc.sample_delays(starts, starts + 3e-12, delayed, codes)
    assert delays[(0, 0)] == pytest.approx(197e-12)
    assert delays[(1, 0)] - delays[(0, 0)] == pytest.approx(125e-12)
    assert delays[(0, 1)] - delays[(0, 0)] == pytest.approx(250e-12)
    with pytest.raises(tdc.TdcError):
        tdc.sample_delays(starts, starts[:4], delayed, codes)
    with pytest.raises(tdc.TdcError):
        tdc.sample_delays(starts, starts, delayed, [(1, 0)] * 8)


def counter_samples(threshold, period=500e-12, count=32, start=17):
    rises = np.arange(200) * period
    samples = 3e-9 + np.arange(count) * (4 * period + period / count)
    counts = np.array([(start + np.nonzero(rises - sample > threshold)[0][0]) % 256 for sample in samples])
    return samples, counts, rises


@pytest.mark.parametrize("threshold", [120e-12, 480e-12, -60e-12])
def test_counter_threshold_known_answer(threshold):
    samples, counts, rises = counter_samples(threshold)
    found, spread = tdc.counter_threshold(samples, counts, rises, 0.0)
    assert spread <= 500e-12 / 32 / 2 + 1e-15
    assert abs((found - threshold + 250e-12) % 500e-12 - 250e-12) <= spread
    assert tdc.counter_threshold(samples[::-1], counts[::-1], rises, 0.0) == (found, spread)
    assert tdc.counter_threshold(samples, counts, rises, 25e-12) == (found, spread)


def test_counter_threshold_across_count_wrap():
    samples, counts, rises = counter_samples(120e-12, start=200)
    assert np.any(np.diff(counts) < 0)
    found, spread = tdc.counter_threshold(samples, counts, rises, 0.0)
    assert abs(found - 120e-12) <= spread


def straddled(early, late, threshold=260.1e-12, period=500e-12):
    """Two samples whose first dck edge lies early and late seconds after them, caught on the wrong
    sides of the threshold: the earlier edge missed, the later one counted."""
    rises = np.arange(200) * period
    samples = list(3e-9 + np.arange(16) * (9 * period + period / 16))
    samples += [rises[40] - early, rises[60] - late]
    samples = np.array(samples)
    counts = [17 + np.nonzero(rises - sample > threshold)[0][0] for sample in samples[:-2]]
    counts += [17 + 41, 17 + 60]
    return samples, np.array(counts) % 256, rises


def test_counter_threshold_accepts_a_straddle_within_the_aperture():
    # the ff case: 260.0 ps counted, 260.2 ps missed
    samples, counts, rises = straddled(260.2e-12, 260.0e-12)
    with pytest.raises(tdc.TdcError):
        tdc.counter_threshold(samples, counts, rises, 0.0)
    found, spread = tdc.counter_threshold(samples, counts, rises, 20e-12)
    assert found == pytest.approx(260.1e-12, abs=1e-15)
    assert spread == pytest.approx(0.1e-12, abs=1e-15)
    assert tdc.counter_threshold(samples[::-1], counts[::-1], rises, 20e-12) == pytest.approx((found, spread))


def test_counter_threshold_refuses_a_straddle_wider_than_the_aperture():
    samples, counts, rises = straddled(275e-12, 245e-12)
    found, spread = tdc.counter_threshold(samples, counts, rises, 31e-12)
    assert found == pytest.approx(260e-12) and spread == pytest.approx(15e-12)
    for aperture in (29e-12, 0.0):
        with pytest.raises(tdc.TdcError):
            tdc.counter_threshold(samples, counts, rises, aperture)
        with pytest.raises(tdc.TdcError):
            tdc.counter_threshold(samples[::-1], counts[::-1], rises, aperture)


def test_counter_threshold_refuses_garbled_counts():
    samples, counts, rises = counter_samples(120e-12)
    counts[3] += 5
    with pytest.raises(tdc.TdcError):
        tdc.counter_threshold(samples, counts, rises, 25e-12)
    with pytest.raises(tdc.TdcError):
        tdc.counter_threshold(samples[:1], counts[:1], rises, 25e-12)
    samples, counts, rises = counter_samples(120e-12)
    for aperture in (-1e-12, np.nan, 300e-12):
        with pytest.raises(tdc.TdcError):
            tdc.counter_threshold(samples, counts, rises, aperture)


def test_a_straddled_count_against_its_word_is_a_misread():
    # a count an edge late inside the aperture, read with the word of the edge before, is a whole period off
    counts, fracs, times = sweep()
    counts[7] = (counts[7] + 1) % 256
    errors = tdc.timing_errors(counts, fracs, times, 500e-12)
    wrong, _ = tdc.misreads(errors, np.ones(len(errors), dtype=bool), 40e-12, 500e-12)
    assert wrong == 1


@pytest.mark.parametrize("offset", [80e-12, 490e-12])
def test_tdc_offset_known_answer(offset):
    period = 500e-12
    rises = np.arange(100) * period
    samples = 3e-9 + np.arange(16) * (4 * period + period / 16)
    fracs = []
    for sample in samples:
        edge = rises[rises >= sample + offset][0]
        fracs.append(np.round((edge - sample - offset) / period * 256))
    fracs = np.array(fracs)
    found = tdc.tdc_offset(samples, fracs, rises, period)
    assert (found - offset + period / 2) % period - period / 2 == pytest.approx(0, abs=2e-12)
    assert tdc.tdc_offset(samples[::-1], fracs[::-1], rises, period) == pytest.approx(found)
    with pytest.raises(tdc.TdcError):
        tdc.tdc_offset(samples, fracs[:3], rises, period)


def flop_waves(vdd=1.2, period=500e-12):
    clock = 1e-9 + np.arange(40) * 3 * period
    offsets = np.linspace(-100e-12, 100e-12, 40)
    data = clock - offsets
    time = np.arange(0, clock[-1] + 2 * period, 1e-12)
    seen = np.full(time.size, vdd)
    for edge, offset in zip(clock, offsets):
        seen[(time > edge + 20e-12) & (time < edge + 40e-12)] = 0.2 * vdd
        if offset > 30e-12:
            delay = 40e-12 if offset > 45e-12 else 60e-12
            seen[(time > edge + delay) & (time < edge + period)] = 0.0
        elif offset > 20e-12:
            seen[(time > edge + 40e-12) & (time < edge + period)] = 0.5 * vdd
    return clock, data, np.column_stack([time, seen])


def test_aperture_known_answer():
    clock, data, seen = flop_waves()
    width = tdc.aperture(clock, data, seen, 1.2, 250e-12)
    step = 200e-12 / 39
    assert 25e-12 - 2 * step <= width <= 25e-12 + 2 * step
    assert tdc.aperture(clock[::-1], data[::-1], seen, 1.2, 250e-12) == pytest.approx(width)


def test_aperture_needs_both_outcomes():
    clock, data, seen = flop_waves()
    with pytest.raises(tdc.TdcError):
        tdc.aperture(clock, clock - 80e-12, np.column_stack([seen[:, 0], np.zeros(len(seen))]), 1.2, 250e-12)
    with pytest.raises(tdc.TdcError):
        tdc.aperture(clock[:2], data[:2], seen, 1.2, 250e-12)


def test_decoder_removes_one_tap_bubbles(tmp_path):
    clean = ideal_word(3.7, 9.0)
    inside = [i for i in range(2, tdc.TAPS - 2) if (clean >> (i - 2)) & 31 in (0, 31)]
    bubbled = clean ^ (1 << inside[2]) ^ (1 << inside[-3])
    fracs, periods, keep = tdc.decode([clean, bubbled], 1, tmp_path)
    assert fracs[0] == fracs[1] and periods[0] == periods[1] == 9


DECK_SETTINGS = {"vdd": 1.2, "header": "header.spice", "netlist": "cells.spice"}


def test_deck_uses_klu_and_saves_every_vector_it_writes():
    deck = tdc.deck(DECK_SETTINGS)
    assert re.search(r"^\.options klu$", deck, re.M)
    assert not re.search(r"^\.noise", deck, re.M)
    saved = set(re.search(r"^\.save (.*)$", deck, re.M).group(1).split())
    written = [vector for line in re.findall(r"^wrdata \S+ (.*)$", deck, re.M) for vector in line.split()]
    assert len(written) == 8 + tdc.BITS + tdc.TAPS
    assert set(written) <= saved


def test_samples_5_5_ns_apart_from_8_ns_and_the_late_code_steps_while_smp_is_low():
    starts, count_reads = tdc.sample_times()
    assert starts[0] == pytest.approx(8.0125e-9)
    assert np.diff(starts) == pytest.approx(np.full(tdc.POSITIONS - 1, 5.53125e-9))
    assert count_reads - starts == pytest.approx(np.full(tdc.POSITIONS, 5.48125e-9))
    deck = tdc.deck(DECK_SETTINGS)
    pulse = re.search(r"^vsmp smpsource 0 pulse\(0 \{vdd\} (\S+) 25p 25p (\S+) (\S+)\)$", deck, re.M).groups()
    assert [float(value) for value in pulse] == pytest.approx([8e-9, 1.75e-9, 5.53125e-9])
    stop = float(re.search(r"^\.tran 50p (\S+) ", deck, re.M).group(1))
    assert count_reads[-1] < stop < count_reads[-1] + 1e-9
    late = re.search(r"^vlate0 late0source 0 pwl\((.*)\)$", deck, re.M).group(1).split()
    changes = np.array(late[2::4], dtype=float)
    assert changes.size == tdc.POSITIONS - 1
    falls = starts[:-1] + 1.75e-9
    assert np.all((changes > falls + 1.8e-9) & (changes < starts[1:] - 1.8e-9))


def test_sample_positions_cover_a_dck_period_evenly():
    starts, _ = tdc.sample_times()
    added = {(0, 0): 0.0, (1, 0): 125e-12, (0, 1): 250e-12}
    late = np.array([added[tdc.LATE[index % len(tdc.LATE)]] for index in range(tdc.POSITIONS)])
    phases = np.sort((starts - starts[0] + late) % 500e-12)
    assert np.diff(phases) == pytest.approx(np.full(tdc.POSITIONS - 1, 500e-12 / tdc.POSITIONS), abs=1e-15)


def test_words_read_2_5_ns_after_the_taps_clock():
    starts, _ = tdc.sample_times()
    clocks = np.sort(np.r_[starts + 0.45e-9 + 0.3e-9 * (np.arange(starts.size) % 2), starts + 3.9e-9])
    reads = tdc.word_reads(starts, clocks)
    assert reads - starts == pytest.approx(2.95e-9 + 0.3e-9 * (np.arange(starts.size) % 2))
    with pytest.raises(tdc.TdcError):
        tdc.word_reads(starts, clocks[starts.size // 2:])
    with pytest.raises(tdc.TdcError):
        tdc.word_reads(starts, starts[:3] + 0.4e-9)
    with pytest.raises(tdc.TdcError):
        tdc.word_reads(starts, [])


def test_capture_lead_known_answer_and_one_capture_a_sample():
    starts, reads = tdc.sample_times()
    captures = starts + 1.5e-9 + 0.1e-9 * (np.arange(starts.size) % 3)
    assert tdc.capture_lead(starts, reads, captures) == pytest.approx(5.48125e-9 - 1.7e-9)
    assert tdc.capture_lead(starts, reads, captures[::-1]) == pytest.approx(5.48125e-9 - 1.7e-9)
    with pytest.raises(tdc.TdcError):
        tdc.capture_lead(starts, reads, np.delete(captures, 4))
    with pytest.raises(tdc.TdcError):
        tdc.capture_lead(starts, reads, np.r_[captures, starts[2] + 2.5e-9])
    with pytest.raises(tdc.TdcError):
        tdc.capture_lead(starts, reads[:-1], captures)


def trapezoid_level(line, time):
    expression = line.split(" v=", 1)[1]
    return eval(expression, {"min": min, "max": max, "floor": np.floor, "time": time})


def test_trapezoid_clock_known_answer_and_direction():
    line = tdc.trapezoid("bsourcep", "sourcep", 0.75, 1.15)
    assert line.startswith("bsourcep sourcep 0 v=")
    period, edge = 1 / tdc.CLOCK_HZ, tdc.EDGE
    for cycle in (0, 7):
        start = cycle * period
        assert trapezoid_level(line, start + 1e-15) == pytest.approx(0.75, abs=1e-4)
        assert trapezoid_level(line, start + edge / 2) == pytest.approx(0.95)
        assert trapezoid_level(line, start + edge + 1e-12) == pytest.approx(1.15)
        assert trapezoid_level(line, start + period / 2) == pytest.approx(1.15)
        assert trapezoid_level(line, start + period / 2 + edge / 4) == pytest.approx(1.05)
        assert trapezoid_level(line, start + period / 2 + edge + 1e-12) == pytest.approx(0.75)
    falling = tdc.trapezoid("bsourcen", "sourcen", 1.15, 0.75)
    assert trapezoid_level(falling, edge / 4) == pytest.approx(1.05)
    assert trapezoid_level(falling, 0.7 * period) == pytest.approx(1.15)


def test_cpu_seconds_counts_this_process():
    before = tdc.cpu_seconds()
    total = 0
    for index in range(3_000_000):
        total += index
    after = tdc.cpu_seconds()
    assert before >= 0 and after > before
