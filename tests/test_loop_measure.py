import numpy as np
import pytest

from tanfrac import loopmeasure
from tanfrac.waves import WaveError

PERIOD = 6.4e-9


def reference_edges(count):
    return 2e-9 + PERIOD * np.arange(count)


def test_phase_errors_keep_sign():
    reference = reference_edges(8)
    offsets = np.array([1e-9, -3e-10, 5e-11, 0.0, -2e-9, 2e-9, 1e-12, -1e-12])
    error = loopmeasure.phase_errors(reference, reference + offsets, PERIOD)
    assert error == pytest.approx(offsets, abs=1e-15)


def test_phase_errors_missing_feedback_fails():
    reference = reference_edges(8)
    feedback = np.delete(reference + 1e-10, 4)
    with pytest.raises(WaveError):
        loopmeasure.phase_errors(reference, feedback, PERIOD)
    with pytest.raises(WaveError):
        loopmeasure.phase_errors(reference, [], PERIOD)


def test_settled_takes_largest_window_in_both_orders():
    error = np.zeros(100)
    error[-40:-24] = 80e-12
    error[-20:-4] = -50e-12
    assert loopmeasure.settled_ps(error) == pytest.approx(80.0)
    error[-40:-24] = -80e-12
    error[-20:-4] = 120e-12
    assert loopmeasure.settled_ps(error) == pytest.approx(120.0)


def test_settled_uses_last_64_cycles_only():
    error = np.zeros(100)
    error[:30] = 1e-9
    assert loopmeasure.settled_ps(error) == pytest.approx(0.0)
    error[-64:-48] = 1e-9
    assert loopmeasure.settled_ps(error) == pytest.approx(1000.0)


def test_settled_mean_not_peak():
    error = np.tile([300e-12, -100e-12], 50)
    assert loopmeasure.settled_ps(error) == pytest.approx(100.0)


def test_settled_short_or_garbled_fails():
    with pytest.raises(WaveError):
        loopmeasure.settled_ps(np.zeros(63))
    error = np.zeros(80)
    error[70] = np.nan
    with pytest.raises(WaveError):
        loopmeasure.settled_ps(error)


def test_lock_time_known_answer():
    times = reference_edges(200)
    error = np.where(np.arange(200) < 50, 1e-9, 10e-12)
    # a window mean drops under 100 ps once it holds one large error, from cycle 49
    assert loopmeasure.lock_time(times, error, 100e-12) == pytest.approx(times[64])


def test_lock_time_counts_a_late_excursion():
    times = reference_edges(200)
    error = np.full(200, 10e-12)
    error[120:140] = -500e-12
    # windows holding four of the excursion's cycles exceed 100 ps, up to the one from 136
    assert loopmeasure.lock_time(times, error, 100e-12) == pytest.approx(times[152])


def test_lock_time_never_locked_fails():
    times = reference_edges(100)
    with pytest.raises(WaveError):
        loopmeasure.lock_time(times, np.full(100, 200e-12), 100e-12)


def divided(counts, delay, period=250e-12, start=1e-9):
    clock = start + period * np.arange(sum(counts) + 40)
    index = np.concatenate([[0], np.cumsum(counts)]) + 5
    return clock, clock[index] + delay


@pytest.mark.parametrize("delay", [0.0, 30e-12, 240e-12, 410e-12, 620e-12])
def test_edge_counts_any_delay(delay):
    counts = [25, 26, 24, 27, 25, 21, 30]
    clock, feedback = divided(counts, delay)
    assert list(loopmeasure.edge_counts(clock, feedback)) == counts


def test_edge_counts_and_errors_catch_a_wrong_cycle():
    counts = [25, 26, 24, 27]
    clock, feedback = divided(counts, 100e-12)
    measured = loopmeasure.edge_counts(clock, feedback)
    assert loopmeasure.count_errors(measured, [25, 26, 24, 27]) == 0
    assert loopmeasure.count_errors(measured, [25, 25, 24, 27]) == 1
    assert loopmeasure.count_errors(measured, [26, 25, 24, 27]) == 2


def test_count_inputs_must_match():
    with pytest.raises(WaveError):
        loopmeasure.count_errors([25, 26], [25])
    with pytest.raises(WaveError):
        loopmeasure.count_errors([], [])
    with pytest.raises(WaveError):
        loopmeasure.edge_counts([1e-9, 2e-9], [1.5e-9])


def pump_waves(reference, offsets, reset=150e-12, step=1e-12):
    """UP rises on ref and DN on fb; both clear a reset delay after the later one."""
    time = np.arange(0, reference[-1] + PERIOD, step)
    up = np.zeros_like(time)
    down = np.zeros_like(time)
    for edge, offset in zip(reference, offsets):
        clear = edge + max(offset, 0.0) + reset
        up[(time >= edge) & (time < clear)] = 1.2
        down[(time >= edge + offset) & (time < clear)] = 1.2
    return time, up, down


def test_net_widths_follow_offset():
    reference = reference_edges(4)
    offsets = np.array([100e-12, -200e-12, 40e-12, -60e-12])
    time, up, down = pump_waves(reference, offsets)
    net = loopmeasure.net_widths(reference, loopmeasure.pulses(time, up, 0.6),
                                 loopmeasure.pulses(time, down, 0.6), PERIOD)
    assert net == pytest.approx(offsets, abs=3e-12)
    assert loopmeasure.sign_errors(offsets, net) == 0


def test_sign_errors_catch_swapped_pump():
    reference = reference_edges(4)
    offsets = np.array([100e-12, -200e-12, 40e-12, -60e-12])
    time, up, down = pump_waves(reference, offsets)
    swapped = loopmeasure.net_widths(reference, loopmeasure.pulses(time, down, 0.6),
                                     loopmeasure.pulses(time, up, 0.6), PERIOD)
    assert loopmeasure.sign_errors(offsets, swapped) == 4
    assert loopmeasure.sign_errors(offsets, np.zeros(4)) == 4


def test_sign_inputs_must_match():
    with pytest.raises(WaveError):
        loopmeasure.sign_errors([1e-12, 2e-12], [1e-12])
    with pytest.raises(WaveError):
        loopmeasure.sign_errors([], [])
    with pytest.raises(WaveError):
        loopmeasure.sign_errors([np.nan], [1e-12])


def ripple_wave(amplitude, period, cycles=100, step=50e-12):
    time = np.arange(0, 2e-9 + cycles * PERIOD, step)
    return time, 0.75 + amplitude * np.sin(2 * np.pi * time / period)


def test_ripple_known_answer():
    time, value = ripple_wave(10e-3, 75e-9)
    reference = reference_edges(100)
    assert loopmeasure.ripple_mv(time, value, reference) == pytest.approx(20.0, rel=0.01)


def test_ripple_reads_the_last_cycles_only():
    time, value = ripple_wave(0.0, 75e-9)
    reference = reference_edges(100)
    value[time < reference[-70]] += 0.3
    high = (time > reference[-30]) & (time < reference[-29])
    low = (time > reference[-10]) & (time < reference[-9])
    value[high] += 0.05
    value[low] -= 0.02
    assert loopmeasure.ripple_mv(time, value, reference) == pytest.approx(70.0)
    value[high] -= 0.07
    value[low] += 0.07
    assert loopmeasure.ripple_mv(time, value, reference) == pytest.approx(70.0)


def test_ripple_span_sets_the_window():
    time, value = ripple_wave(0.0, 75e-9)
    reference = reference_edges(100)
    value[(time > reference[-40]) & (time < reference[-39])] += 0.01
    assert loopmeasure.ripple_mv(time, value, reference, span=32) == pytest.approx(0.0)
    assert loopmeasure.ripple_mv(time, value, reference, span=64) == pytest.approx(10.0)


def test_ripple_garbled_or_short_fails():
    time, value = ripple_wave(10e-3, 75e-9)
    reference = reference_edges(100)
    with pytest.raises(WaveError):
        loopmeasure.ripple_mv(time, value, reference[:60])
    with pytest.raises(WaveError):
        loopmeasure.ripple_mv(time[time < reference[-2]], value[time < reference[-2]], reference)
    with pytest.raises(WaveError):
        loopmeasure.ripple_mv(time, value[:-1], reference)
    broken = value.copy()
    broken[-100] = np.nan
    with pytest.raises(WaveError):
        loopmeasure.ripple_mv(time, broken, reference)
    with pytest.raises(WaveError):
        loopmeasure.ripple_mv(time[::200], value[::200], reference)
    with pytest.raises(WaveError):
        loopmeasure.ripple_mv(time, value, reference[::-1])


# model comparison

def step_response(step=1e-9, before=64, after=64, tau=12.0):
    response = np.zeros(before + after)
    response[before:] = -step * np.exp(-np.arange(after) / tau)
    return response


def test_model_error_zero_for_equal_responses():
    response = step_response() + 30e-12
    assert loopmeasure.model_error_pct(response, response, 64, 1e-9) == pytest.approx(0.0, abs=1e-9)


def test_model_error_removes_static_offsets():
    response = step_response()
    assert loopmeasure.model_error_pct(response + 40e-12, response - 25e-12, 64, 1e-9) == pytest.approx(0.0, abs=1e-9)


def test_model_error_of_a_doubled_response():
    response = step_response()
    expected = 100 * np.sqrt(np.mean(np.exp(-2 * np.arange(64) / 12.0)))
    assert loopmeasure.model_error_pct(2 * response, response, 64, 1e-9) == pytest.approx(expected, rel=1e-9)
    assert loopmeasure.model_error_pct(response, 2 * response, 64, 1e-9) == pytest.approx(expected, rel=1e-9)
    assert 25 < expected < 45


def test_model_error_of_a_swapped_sign():
    response = step_response()
    doubled = loopmeasure.model_error_pct(2 * response, response, 64, 1e-9)
    assert loopmeasure.model_error_pct(-response, response, 64, 1e-9) == pytest.approx(2 * doubled, rel=1e-9)


def test_model_error_reads_only_after_the_step():
    response = step_response()
    early = response.copy()
    early[:64] += np.linspace(-50e-12, 50e-12, 64)
    assert loopmeasure.model_error_pct(early, response, 64, 1e-9) == pytest.approx(0.0, abs=1e-9)


def test_model_error_missing_or_garbled_fails():
    response = step_response()
    with pytest.raises(WaveError):
        loopmeasure.model_error_pct(response[:-1], response, 64, 1e-9)
    with pytest.raises(WaveError):
        loopmeasure.model_error_pct([], [], 0, 1e-9)
    with pytest.raises(WaveError):
        loopmeasure.model_error_pct(response, response, 128, 1e-9)
    garbled = response.copy()
    garbled[70] = np.nan
    with pytest.raises(WaveError):
        loopmeasure.model_error_pct(garbled, response, 64, 1e-9)
    with pytest.raises(WaveError):
        loopmeasure.model_error_pct(response, response, 64, 0.0)


def test_fb_moduli_known_answer():
    moduli = np.array([25, 26, 24, 27, 25, 26, 28, 23, 25, 27])
    feedback = 1e-9 + np.concatenate([[0.0], np.cumsum(moduli)]) / 4.0e9
    feedback += 3e-12 * np.sin(np.arange(feedback.size))
    assert list(loopmeasure.fb_moduli(feedback, 4, 4.0e9, 4, 6)) == list(moduli)
    assert list(loopmeasure.fb_moduli(feedback, 5, 4.0e9, 2, 3)) == list(moduli[3:8])


def test_fb_moduli_short_or_garbled_fails():
    moduli = np.full(10, 25)
    feedback = np.concatenate([[0.0], np.cumsum(moduli)]) / 4.0e9
    with pytest.raises(WaveError):
        loopmeasure.fb_moduli(feedback, 4, 4.0e9, 5, 6)
    with pytest.raises(WaveError):
        loopmeasure.fb_moduli(feedback, 4, 4.0e9, 4, 7)
    late = feedback.copy()
    late[6:] += 0.4 / 4.0e9
    with pytest.raises(WaveError):
        loopmeasure.fb_moduli(late, 4, 4.0e9, 4, 6)
    late[6] = np.nan
    with pytest.raises(WaveError):
        loopmeasure.fb_moduli(late, 4, 4.0e9, 4, 6)


def stepped_source(capacitance, step=0.05, swing=20e-15, leak=0.0):
    """Time, source current and tank edges of a load stepped by step volts from 10 to 11 ns, with a charge
    that swings at twice the 4 GHz tank and a leakage current."""
    time = np.linspace(0, 30e-9, 60001)
    volts = np.interp(time, [0, 10e-9, 11e-9], [0.0, 0.0, step])
    charge = capacitance * volts + swing * np.sin(2 * np.pi * 8e9 * time + 0.3) + leak * time
    clock = np.arange(0.13e-9, 30e-9, 0.25e-9)
    return time, -np.gradient(charge, time), clock


def test_load_capacitance_known_answer():
    for capacitance in (0.4e-12, 1.3e-12):
        time, current, clock = stepped_source(capacitance)
        found = loopmeasure.load_capacitance(time, current, clock, 6e-9, 10e-9, 22e-9, 0.05)
        assert found == pytest.approx(capacitance, rel=0.01)


def test_load_capacitance_sign_follows_the_step_and_the_current():
    time, current, clock = stepped_source(0.8e-12, step=-0.05)
    assert loopmeasure.load_capacitance(time, current, clock, 6e-9, 10e-9, 22e-9, -0.05) == pytest.approx(0.8e-12, rel=0.01)
    assert loopmeasure.load_capacitance(time, -current, clock, 6e-9, 10e-9, 22e-9, -0.05) == pytest.approx(-0.8e-12, rel=0.01)


def test_load_capacitance_takes_whole_periods_of_a_large_swing():
    time, current, clock = stepped_source(0.4e-12, swing=200e-15)
    assert loopmeasure.load_capacitance(time, current, clock, 6e-9, 10e-9, 22e-9, 0.05) == pytest.approx(0.4e-12, rel=0.01)


def test_load_capacitance_missing_or_garbled_fails():
    time, current, clock = stepped_source(0.8e-12)
    with pytest.raises(WaveError):
        loopmeasure.load_capacitance(time, current, clock, 6e-9, 10e-9, 22e-9, 0.0)
    with pytest.raises(WaveError):
        loopmeasure.load_capacitance(time, current[:-1], clock, 6e-9, 10e-9, 22e-9, 0.05)
    with pytest.raises(WaveError):
        loopmeasure.load_capacitance(time[time < 20e-9], current[time < 20e-9], clock, 6e-9, 10e-9, 22e-9, 0.05)
    with pytest.raises(WaveError):
        loopmeasure.load_capacitance(time, current, clock[clock < 9.6e-9], 6e-9, 10e-9, 22e-9, 0.05)
    with pytest.raises(WaveError):
        loopmeasure.load_capacitance(time, current, clock, 10e-9, 6e-9, 22e-9, 0.05)
    garbled = current.copy()
    garbled[100] = np.nan
    with pytest.raises(WaveError):
        loopmeasure.load_capacitance(time, garbled, clock, 6e-9, 10e-9, 22e-9, 0.05)
    with pytest.raises(WaveError):
        loopmeasure.load_capacitance(time[::-1], current, clock, 6e-9, 10e-9, 22e-9, 0.05)
