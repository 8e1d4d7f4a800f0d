import os
from pathlib import Path

import numpy as np
import pytest

from tanfrac import fit, loopmeasure, model

ROOT = Path(__file__).resolve().parent.parent
NOMINAL = (13e3, 60e-12, 1.5e-12, 8e3, 1.2e-12)


def slope_tank(gain_share=0.02):
    def frequency(code, share):
        return (1 / 3.6e9 ** 2 * (1 - 0.006 * code - gain_share * share)) ** -0.5

    points = [(code, 0.5, frequency(code, 0.5)) for code in model.BIT_CODES]
    points += [(16, share, frequency(16, share)) for share in model.FIT_VTUNE if share != 0.5]
    points += [(code, share, frequency(code, share)) for code in model.EDGE_CODES for share in (0.2, 0.8)]
    return model.Tank(points, 1.2), frequency


def linear_pump(current=125e-6, overlap=0.2e-9):
    offsets = np.array([-0.6, -0.3, -0.1, 0, 0.1, 0.3, 0.6]) * 1e-9
    return model.Pump(offsets, current * offsets, 25, overlap)


# filter and loop

def test_nominal_filter_bandwidth_and_peaking():
    loop = model.Loop(model.Filter(*NOMINAL), 127e-6, 100e6, 25.6)
    bandwidth, peaking = loop.bandwidth()
    assert bandwidth == pytest.approx(1.51e6, rel=0.03)
    assert peaking == pytest.approx(1.35, abs=0.1)


def test_bandwidth_follows_pump_gain():
    low = model.Loop(model.Filter(*NOMINAL), 127e-6, 100e6, 25.6).bandwidth()[0]
    high = model.Loop(model.Filter(*NOMINAL), 254e-6, 100e6, 25.6).bandwidth()[0]
    assert 1.5 < high / low < 2.2


def test_filter_fit_recovers_values():
    truth = model.Filter(12e3, 66e-12, 1.8e-12, 7e3, 1.0e-12)
    grid = np.logspace(3, 9, 121)
    fitted, error = model.fit_filter(grid, *truth.impedances(grid))
    assert error < 1e-3
    for name in ("r1", "c1", "c2", "r3", "c3"):
        assert getattr(fitted, name) == pytest.approx(getattr(truth, name), rel=0.01)


def test_filter_fit_refuses_garbled_impedance():
    grid = np.logspace(3, 9, 121)
    inner, transfer = model.Filter(*NOMINAL).impedances(grid)
    inner[5] = np.nan
    with pytest.raises(model.ModelError):
        model.fit_filter(grid, inner, transfer)


def test_filter_refuses_negative_value():
    with pytest.raises(model.ModelError):
        model.Filter(13e3, -60e-12, 1.5e-12, 8e3, 1e-12)


# pump

def test_pump_sign_and_slopes():
    offsets = np.array([-0.6, -0.3, -0.1, 0, 0.1, 0.3, 0.6]) * 1e-9
    charge = np.where(offsets > 0, 130e-6, 120e-6) * offsets + 1e-15
    pump = model.Pump(offsets, charge, 25, 0.2e-9)
    assert pump.up == pytest.approx(130e-6)
    assert pump.down == pytest.approx(120e-6)
    assert pump.mismatch == pytest.approx(10 / 125)
    assert pump.zero < 0
    assert pump(1e-9) == pytest.approx(charge[-1] + 130e-6 * 0.4e-9)
    assert pump(-1e-9) == pytest.approx(charge[0] - 120e-6 * 0.4e-9)
    assert pump(0.1e-9, code=50) == pytest.approx(2 * charge[4])


def test_pump_mismatch_in_both_orders():
    offsets = np.array([-0.6, -0.3, -0.1, 0, 0.1, 0.3, 0.6]) * 1e-9
    first = model.Pump(offsets, np.where(offsets > 0, 130e-6, 120e-6) * offsets, 25, 0.2e-9)
    second = model.Pump(offsets, np.where(offsets > 0, 120e-6, 130e-6) * offsets, 25, 0.2e-9)
    assert first.mismatch == pytest.approx(second.mismatch)
    assert first.up == pytest.approx(second.down)


def test_pump_refuses_swapped_sign():
    offsets = np.linspace(-0.6e-9, 0.6e-9, 7)
    with pytest.raises(model.ModelError):
        model.Pump(offsets, -125e-6 * offsets, 25, 0.2e-9)


def test_pump_refuses_short_curve():
    with pytest.raises(model.ModelError):
        model.Pump([-1e-10, 0, 1e-10], [-1e-14, 0, 1e-14], 25, 0.2e-9)


# tank

def test_tank_recovers_bands_and_gain():
    tank, frequency = slope_tank()
    for code in (3, 17, 30):
        for share in (0.3, 0.55, 0.75):
            assert tank(code, share * 1.2) == pytest.approx(frequency(code, share), rel=1e-6)
    step = 1e-3
    numeric = (frequency(9, 0.5 + step / 1.2) - frequency(9, 0.5 - step / 1.2)) / (2 * step)
    assert tank.gain(9, 0.6) == pytest.approx(numeric, rel=1e-3)
    assert tank.gain(9, 0.6) > 0


def test_tank_needs_mid_supply():
    tank, frequency = slope_tank()
    points = [(code, 0.4, frequency(code, 0.4)) for code in model.BIT_CODES]
    points += [(16, share, frequency(16, share)) for share in (0.2, 0.3, 0.6, 0.8)]
    with pytest.raises(model.ModelError):
        model.Tank(points, 1.2)


def test_tank_gain_follows_the_preset_sweep_through_a_bit_misfit():
    def frequency(code, share):
        ripple = 0.003 * np.sin(2 * np.pi * share / 0.3)
        misfit = 4e-4 if code == 16 else 0.0
        return (1 / 3.6e9 ** 2 * (1 - 0.006 * code - 0.04 * share - ripple + misfit)) ** -0.5

    points = [(code, 0.5, frequency(code, 0.5)) for code in model.BIT_CODES]
    points += [(16, share, frequency(16, share)) for share in model.FIT_VTUNE if share != 0.5]
    points += [(code, share, frequency(code, share)) for code in model.EDGE_CODES for share in (0.2, 0.8)]
    tank = model.Tank(points, 1.2)
    shares = np.array(model.FIT_VTUNE)
    measured = np.diff([frequency(16, share) for share in shares]) / np.diff(shares * 1.2)
    fitted = np.diff(tank(16, shares * 1.2)) / np.diff(shares * 1.2)
    assert fitted == pytest.approx(measured, rel=0.01)


def test_tank_needs_the_preset_code_at_every_point():
    tank, frequency = slope_tank()
    points = [(code, 0.5, frequency(code, 0.5)) for code in model.BIT_CODES]
    points += [(16, share, frequency(16, share)) for share in (0.2, 0.3, 0.6)]
    points += [(0, 0.8, frequency(0, 0.8)), (31, 0.8, frequency(31, 0.8))]
    with pytest.raises(model.ModelError):
        model.Tank(points, 1.2)


def test_tank_vtune_for():
    tank, frequency = slope_tank()
    target = frequency(12, 0.45)
    assert tank.vtune_for(12, target) == pytest.approx(0.45 * 1.2, abs=1e-3)
    assert tank.vtune_for(12, 10e9) is None


# kvco table

def test_kvco_table_error_follows_tap_and_window():
    tank, _ = slope_tank()
    coarse = model.kvco_table(tank, 1.2, 60e-12, window=64)[0]
    fine = model.kvco_table(tank, 1.2, 30e-12, window=64)[0]
    long = model.kvco_table(tank, 1.2, 60e-12, window=128)[0]
    assert coarse > fine
    assert long == pytest.approx(fine, rel=0.02)


def test_kvco_table_uses_the_logic_window():
    tank, _ = slope_tank()
    assert model.KVCO_WINDOW == 256
    assert model.kvco_table(tank, 1.2, 60e-12)[0] == model.kvco_table(tank, 1.2, 60e-12, window=256)[0]


def test_ladder_pair_spans_the_level():
    for level in model.LEVELS:
        low, high = model.ladder_pair(level)
        assert low < level < high
        assert high - low == pytest.approx(0.4 * model.KVCO_SPAN / 15)


# modulator and edge model

def test_mash_mean_modulus():
    mash = model.Mash111(25, round(0.6 * 2**24))
    moduli = [16 + mash.clock() for _ in range(20000)]
    assert np.mean(moduli) == pytest.approx(25.6, abs=1e-3)
    assert 22 <= min(moduli) and max(moduli) <= 29


def test_mash_integer_mode():
    mash = model.Mash111(27, 0)
    assert {mash.clock() for _ in range(10)} == {11}


def test_edge_loop_locks_at_the_ratio():
    tank, _ = slope_tank()
    code = 30
    vtune = tank.vtune_for(code, 4.0e9)
    loop = model.EdgeLoop(tank, model.Filter(*NOMINAL), linear_pump(), code, 25, 300e-12, vtune - 0.01)
    loop.run_until(3000 * model.PERIOD)
    offsets = np.array([offset for _, offset in loop.log[-1024:]])
    assert abs(np.mean(offsets)) < 5e-12
    start = loop.phase
    loop.run_until(4000 * model.PERIOD)
    assert (loop.phase - start) / (1000 * model.PERIOD) == pytest.approx(4.0e9, rel=1e-5)


def test_edge_loop_corrects_a_late_fb():
    tank, _ = slope_tank()
    code = 30
    vtune = tank.vtune_for(code, 4.0e9)
    loop = model.EdgeLoop(tank, model.Filter(*NOMINAL), linear_pump(), code, 25, 0.0, vtune, n_int=26, n_frac=0)
    loop.run_until(3.5 * model.PERIOD)
    assert loop.log[0][1] > 0
    assert loop.vtune() > vtune


def test_model_jitter_is_small_for_a_linear_pump():
    tank, _ = slope_tank()
    code = 30
    vtune = tank.vtune_for(code, 4.0e9)
    loop = model.EdgeLoop(tank, model.Filter(*NOMINAL), linear_pump(), code, 25, 300e-12, vtune)
    errors = loop.time_error(6000, 4.0e9)[2000:]
    assert 0.01e-12 < np.std(errors) < 1e-12


# noise arithmetic

def test_integrate_flat_density():
    value = model.integrate(np.array([1e3, 1e9]), np.array([2.0, 2.0]), band=(1e4, 1e6))
    assert value == pytest.approx(2.0 * (1e6 - 1e4), rel=1e-3)


def test_read_noise_refuses_garbled(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text("1e3 1e-9\n2e3 nan\n")
    with pytest.raises(model.ModelError):
        model.read_noise(path)
    with pytest.raises(model.ModelError):
        model.read_noise(tmp_path / "missing.txt")


def test_kick_response_sign_and_phase():
    period = 250e-12
    crossings = np.arange(400) * period
    kick = 100 * period + 0.25 * period
    crossings = np.where(crossings > kick, crossings - 0.5e-12, crossings)
    phases, steps = model.kick_response(crossings, [kick], period)
    assert phases[0] == pytest.approx(np.pi / 2, abs=1e-3)
    assert steps[0] == pytest.approx(2 * np.pi * 0.5e-12 / period, rel=1e-3)


def test_fourier_fit_recovers_series():
    phase = np.linspace(0, 2 * np.pi, 24, endpoint=False)
    value = 0.2 + np.cos(phase) - 0.5 * np.sin(2 * phase)
    series = model.fourier_fit(phase, value)
    assert series(1.0) == pytest.approx(0.2 + np.cos(1.0) - 0.5 * np.sin(2.0))


# plant

def test_plant_reads_counter_and_tdc():
    tank, _ = slope_tank()
    code = 30
    vtune = tank.vtune_for(code, 4.0e9)
    loop = model.EdgeLoop(tank, model.Filter(*NOMINAL), linear_pump(), code, 25, 300e-12, vtune)
    plant = model.Plant(loop, 1.2, 50e-12, trimmed_tail=8)
    plant.step(code, 25)
    phase = loop.phase + 4.0e9 * 37 / 16 * 50e-12
    readings = plant.step(code, 25, smp=True, late=1)
    assert readings["cnt_q"] == (int(np.floor(phase / 2)) + 1) % 256
    period_taps = 2 / 4.0e9 / 50e-12
    word = readings["tdc_t"]
    levels = [(word >> index) & 1 for index in range(40)]
    edges = [index for index in range(39) if levels[index] != levels[index + 1]]
    assert len(edges) >= 7
    assert np.mean(np.diff(edges)) == pytest.approx(period_taps / 2, rel=0.1)
    assert readings["amp_hi"] is False
    assert plant.step(code, 25, tail=12)["amp_hi"] is True


def test_plant_hold_moves_vctrl_to_the_level():
    tank, _ = slope_tank()
    code = 30
    loop = model.EdgeLoop(tank, model.Filter(*NOMINAL), linear_pump(), code, 25, 300e-12, 0.4)
    plant = model.Plant(loop, 1.2, 50e-12, trimmed_tail=8)
    for _ in range(40):
        readings = plant.step(code, 25, hold=True, hold_level=15)
    assert loop.vtune() == pytest.approx(0.7 * 1.2, abs=2e-3)
    assert readings["vc_hi"] is False and readings["vc_lo"] is False


def walk_cycle(plant, code, p, **options):
    """One plant cycle with every fb edge given offset p; the fb moments and the readings."""
    walk = plant.walk(code, 25, **options)
    moments = []
    try:
        moment = next(walk)
        while True:
            moments.append(moment)
            moment = walk.send(p)
    except StopIteration as done:
        return moments, done.value


@pytest.mark.parametrize("cycles", [32.0, 30.0, None])
def test_plant_restart_places_the_first_fb_edge_after_the_divider_latency(cycles):
    tank, _ = slope_tank()
    code = 30
    vtune = tank.vtune_for(code, 4.0e9)
    loop = model.EdgeLoop(tank, model.Filter(*NOMINAL), linear_pump(), code, 25, 300e-12, vtune)
    plant = model.Plant(loop, 1.2, 50e-12, trimmed_tail=8, restart_cycles=cycles)
    plant.hold_divider()
    assert walk_cycle(plant, code, 3, pfd_reset=(True, True))[0] == []
    edge = loop.reference_edges * model.PERIOD
    frequency = float(tank(code, vtune))
    plant.restart(code, 3)
    moments = walk_cycle(plant, code, 3, pfd_reset=(True, True))[0]
    moments += walk_cycle(plant, code, 3, pfd_reset=(True, False))[0]
    first = 19 / frequency + 300e-12 if cycles is None else cycles / frequency
    assert moments[0] - edge == pytest.approx(first, abs=1e-12)
    assert moments[1] - moments[0] == pytest.approx(19 / frequency, abs=1e-12)
    if cycles is not None:
        # the first fb edge falls in the pfd's reset, so the first pair is the second edge and reference edge
        assert len(loop.log) == 1
        ref_time, offset = loop.log[0]
        assert ref_time == pytest.approx(edge + 2 * model.PERIOD, abs=1e-15)
        assert offset == pytest.approx((cycles + 19) / frequency - 2 * model.PERIOD, abs=1e-12)


def test_held_pfd_ignores_edges_in_its_reset_only():
    tank, _ = slope_tank()
    loop = model.EdgeLoop(tank, model.Filter(*NOMINAL), linear_pump(), 30, 25, 0.0, 0.6)
    loop.pfd_held = (1e-9, 2e-9)
    loop.time = 1.5e-9
    loop._pfd("ref")
    assert loop.ref_time is None and loop.current == 0.0
    loop.time = 2.5e-9
    loop._pfd("ref")
    assert loop.ref_time == 2.5e-9 and loop.current > 0
    loop.ref_time, loop.current = None, 0.0
    loop.pfd_held = (3e-9, 4e-9)
    loop.time = 2.9e-9
    loop._pfd("fb")
    assert loop.fb_time == 2.9e-9 and loop.current < 0


@pytest.mark.parametrize("reset, held", [((True, True), (0.0, 1.25)), ((True, False), (0.0, 0.5)),
                                         ((False, True), (0.5, 1.25)), ((False, False), None)])
def test_plant_holds_the_pfd_over_each_half_cycle(reset, held):
    tank, _ = slope_tank()
    code = 30
    loop = model.EdgeLoop(tank, model.Filter(*NOMINAL), linear_pump(), code, 25, 300e-12, 0.6)
    plant = model.Plant(loop, 1.2, 50e-12, trimmed_tail=8)
    walk_cycle(plant, code, 9)
    edge = loop.reference_edges * model.PERIOD
    walk_cycle(plant, code, 9, pfd_reset=reset)
    if held is None:
        assert loop.pfd_held is None
    else:
        assert loop.pfd_held == pytest.approx(tuple(edge + share * model.PERIOD for share in held))


def test_settle_time_grows_with_the_start_error():
    tank, _ = slope_tank()
    code = 30
    vtune = tank.vtune_for(code, 4.0e9)
    filter = model.Filter(*NOMINAL)
    small = model.settle_time(tank, filter, linear_pump(), code, 25, 300e-12, vtune + 0.004, 4.0e9)
    large = model.settle_time(tank, filter, linear_pump(), code, 25, 300e-12, vtune + 0.04, 4.0e9)
    assert 0 < small < large < 5e-6


def test_settle_time_fails_when_not_settled():
    tank, _ = slope_tank()
    code = 30
    vtune = tank.vtune_for(code, 4.0e9)
    with pytest.raises(model.ModelError):
        model.settle_time(tank, model.Filter(*NOMINAL), linear_pump(), code, 25, 300e-12, vtune + 0.1, 4.0e9,
                          cycles=64)


class FlatLoop:
    def __init__(self, passed, pump_slope=100e-6, kvco=100e6):
        self.passed, self.pump_slope, self.kvco = passed, pump_slope, kvco

    def closed(self, frequency):
        return np.full(np.shape(frequency), self.passed, dtype=complex)


def test_oscillator_jitter_known_answer():
    offsets = np.logspace(3, 9, 61)
    density = 1e-3 / offsets ** 2
    value = model.oscillator_jitter(offsets, density, FlatLoop(0.0), 4.0e9)
    expected = np.sqrt(1e-3 * (1 / 10e3 - 1 / 50e6)) / (2 * np.pi * 4.0e9)
    assert value == pytest.approx(expected, rel=1e-3)
    assert model.oscillator_jitter(offsets, density, FlatLoop(1.0), 4.0e9) == pytest.approx(0, abs=1e-18)


def test_pump_jitter_known_answer():
    grid = np.logspace(3, 9, 61)
    density = np.full_like(grid, 1e-22)
    value = model.pump_jitter(grid, density, 0.05, FlatLoop(1.0))
    expected = np.sqrt(1e-22 * 0.05 * (50e6 - 10e3)) / (100e-6 * model.FREF)
    assert value == pytest.approx(expected, rel=1e-3)
    assert model.pump_jitter(grid, density, 0.05, FlatLoop(1.0, pump_slope=200e-6)) == pytest.approx(expected / 2, rel=1e-3)


def test_reference_jitter_known_answer():
    grid = np.linspace(1e3, 1e10, 1001)
    density = np.full_like(grid, 1e-18)
    value = model.reference_jitter(grid, density, 2e10, FlatLoop(1.0), stages=1)
    variance = 1e-18 * (1e10 - 1e3) / 2e10 ** 2
    assert value == pytest.approx(np.sqrt(variance / (model.FREF / 2) * (50e6 - 10e3)), rel=1e-3)


def test_filter_jitter_follows_temperature_and_gain():
    filter = model.Filter(*NOMINAL)
    base = model.filter_jitter(filter, FlatLoop(0.0), 300.0, 4.0e9)
    assert model.filter_jitter(filter, FlatLoop(0.0), 600.0, 4.0e9) == pytest.approx(base * np.sqrt(2), rel=1e-6)
    assert model.filter_jitter(filter, FlatLoop(0.0, kvco=200e6), 300.0, 4.0e9) == pytest.approx(2 * base, rel=1e-6)
    assert 0 < base < 1e-9


def test_table_pump_code_holds_at_the_ends():
    assert model.table_pump_code(100e6, 25.6) == (25, False)
    assert model.table_pump_code(5e6, 25.6) == (63, True)
    assert model.table_pump_code(1e11, 25.6) == (1, True)


def test_filter_fit_recovers_leak():
    truth = model.Filter(15e3, 66e-12, 1.8e-12, 9e3, 1.3e-12, 20e6)
    grid = np.logspace(3, 9, 121)
    fitted, _ = model.fit_filter(grid, *truth.impedances(grid))
    assert fitted.leak == pytest.approx(20e6, rel=0.02)
    assert fitted.r1 == pytest.approx(15e3, rel=0.01)


def test_charge_points_parse_and_refuse():
    lines = [f"charge_point {offset:.1E} {offset * 1e-4:.5E} {offset * 1e-4:.5E} 0.07 2.9E+10"
             for offset in (-6e-10, -3e-10, -1e-10, 0.0, 1e-10, 3e-10, 6e-10)]
    offsets, charge, settled, overlap, slope = model.charge_points("noise\n" + "\n".join(lines))
    assert offsets[0] == pytest.approx(-6e-10) and charge[-1] == pytest.approx(6e-14)
    assert slope[3] == pytest.approx(2.9e10)
    with pytest.raises(model.ModelError):
        model.charge_points("\n".join(lines[:-1]))
    with pytest.raises(model.ModelError):
        model.charge_points("\n".join(lines[:-1] + ["charge_point 6E-10 nan 1 0.07 2.9E+10"]))
    with pytest.raises(model.ModelError):
        model.charge_points("\n".join(lines[:-1] + ["charge_point 6E-10 oops 1 0.07 2.9E+10"]))


# phase step against a compared run

FRACTION = round(0.6 * 2**24)


def step_band():
    vtune = np.linspace(0.24, 0.96, 7)
    return fit.Curve(vtune, 3.96e9 + 80e6 * (vtune - 0.24))


def test_mash_at_matches_a_clocked_modulator():
    mash = model.Mash111(25, FRACTION)
    sequence = [mash.clock() for _ in range(300)]
    for index in (3, 4, 17, 299):
        placed = model.Mash111.at(25, FRACTION, index + 1)
        assert placed.p == sequence[index]
        assert placed.accumulators == model.Mash111.at(25, FRACTION, index + 1).accumulators
    early = model.Mash111.at(25, FRACTION, -500)
    for _ in range(600):
        early.clock()
    assert early.accumulators == model.Mash111.at(25, FRACTION, 100).accumulators


def test_mash_index_finds_the_first_place():
    mash = model.Mash111.at(25, FRACTION, 40)
    moduli = [16 + mash.p] + [16 + mash.clock() for _ in range(99)]
    found = model.mash_index(moduli, 25, FRACTION, 0, 400)
    assert found <= 40
    again = model.Mash111.at(25, FRACTION, found)
    assert [16 + again.p] + [16 + again.clock() for _ in range(99)] == moduli
    with pytest.raises(model.ModelError):
        model.mash_index([25] * 100, 25, FRACTION, 0, 400)
    with pytest.raises(model.ModelError):
        model.mash_index([], 25, FRACTION, 0, 400)


def test_band_follows_its_curve_only():
    curve = step_band()
    band = model.Band(curve, 14, 1.2)
    assert band(14, 0.6) == pytest.approx(curve(0.6))
    assert np.allclose(band.gain(14, np.array([0.3, 0.9])), 80e6)
    with pytest.raises(model.ModelError):
        band(15, 0.6)


def test_step_response_sign_and_recovery():
    curve = step_band()
    band = model.Band(curve, 14, 1.2)
    vtune = curve.vtune_for(4.0e9)
    errors, _ = model.step_response(band, model.Filter(*NOMINAL), linear_pump(), 14, 25, 350e-12, vtune, 0,
                                    1024, 256, 1e-9)
    before = np.mean(errors[1024 - 64:1024])
    assert errors[1024] - before == pytest.approx(-1e-9, abs=0.3e-9)
    assert abs(np.mean(errors[-64:]) - before) < 0.1e-9
    with pytest.raises(model.ModelError):
        model.step_response(band, model.Filter(*NOMINAL), linear_pump(), 14, 25, 350e-12, vtune, 0, 64, 64, 4e-9)


def compared_run(pump, start=7, settle=400):
    curve = step_band()
    band = model.Band(curve, 14, 1.2)
    vtune = curve.vtune_for(4.0e9)
    errors, feedback = model.step_response(band, model.Filter(*NOMINAL), pump, 14, 25, 350e-12, vtune, start,
                                           settle, 64, 1e-9)
    edge = int(np.argmin(np.abs(feedback - settle * model.PERIOD)))
    moduli = loopmeasure.fb_moduli(feedback, edge, 4.0e9, 64, 64)
    return band, vtune, errors[settle - 64:], moduli


def test_aligned_step_matches_a_run_of_the_same_loop():
    band, vtune, measured, moduli = compared_run(linear_pump())
    modelled = model.aligned_step(band, model.Filter(*NOMINAL), linear_pump(), 14, 25, 350e-12, vtune, moduli,
                                  2048, 64, 1e-9)
    assert loopmeasure.model_error_pct(measured, modelled, 64, 1e-9) < 1


def test_aligned_step_sees_a_halved_pump():
    band, vtune, measured, moduli = compared_run(linear_pump(62.5e-6))
    modelled = model.aligned_step(band, model.Filter(*NOMINAL), linear_pump(), 14, 25, 350e-12, vtune, moduli,
                                  2048, 64, 1e-9)
    assert loopmeasure.model_error_pct(measured, modelled, 64, 1e-9) > 20


def test_aligned_step_refuses_moduli_off_the_sequence():
    band, vtune, _, moduli = compared_run(linear_pump())
    with pytest.raises(model.ModelError):
        model.aligned_step(band, model.Filter(*NOMINAL), linear_pump(), 14, 25, 350e-12, vtune, np.full(128, 25),
                           2048, 64, 1e-9)


# circuit fault

def filter_rows(tmp_path, cells):
    """bw_min and peaking over the bands of a stand-in tank with the filter fitted from cells at tt."""
    tmp_path.mkdir()
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    models = kit / "libs.tech/ngspice/models"
    header = tmp_path / "header.spice"
    header.write_text(f".lib {models}/cornerMOSlv.lib mos_tt\n.lib {models}/cornerRES.lib res_typ\n"
                      f".lib {models}/cornerCAP.lib cap_typ\n.temp 27\n.param vdd=1.2\n"
                      f".include {kit}/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(f".include {cells}/lpf.spice\n")
    settings = {"header": header, "netlist": netlist, "vdd": 1.2}
    filter, _ = model.lpf_fit(settings, tmp_path)
    tank, _ = slope_tank(0.05)
    entries = model.kvco_table(tank, 1.2, 50e-12)[3]
    rows = model.band_loops(tank, filter, linear_pump(), entries, 1.2)
    assert not any(row[3] for row in rows)
    return min(row[4] for row in rows), max(row[5] for row in rows)


def test_filter_meets_the_bandwidth_rows(tmp_path):
    bandwidth, peaking = filter_rows(tmp_path / "cells", ROOT / "cells")
    assert bandwidth > 1e6, f"bandwidth_low missed with the filter as drawn: {bandwidth / 1e6:.2f} MHz"
    assert peaking < 2, f"peaking missed with the filter as drawn: {peaking:.2f} dB"
