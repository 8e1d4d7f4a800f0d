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


def test_duty_error_sign():
    rises = np.arange(10) * 500e-12
    assert tdc.duty_error(rises, rises + 260e-12) == pytest.approx(0.02)
    assert tdc.duty_error(rises, rises + 240e-12) == pytest.approx(-0.02)
    with pytest.raises(tdc.TdcError):
        tdc.duty_error(rises[:2], rises[:2] + 1e-10)
