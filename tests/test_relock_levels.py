import math

import numpy as np
import pytest

from tanfrac import model, relock

VDD = 1.2


def hold_wave(tau, start=0.24, final=0.84, edge=5e-9, stop=200e-9, lag=0.0):
    """vctrl from start to final with time constant tau after the hold edge, and C1's node lag behind it."""
    time = np.linspace(0, stop, 2001)
    after = np.clip(time - edge, 0, None)
    vctrl = final + (start - final) * np.exp(-after / tau)
    zero = final + (start - final) * np.exp(-np.clip(after - lag, 0, None) / tau)
    return time, vctrl, zero


@pytest.mark.parametrize("tau", [8e-9, 16e-9])
def test_hold_tau_known_answer(tau):
    assert relock.hold_tau(*hold_wave(tau), 0.24) == pytest.approx(tau, rel=0.02)


def test_hold_tau_waits_for_the_slower_node():
    lagging = relock.hold_tau(*hold_wave(8e-9, lag=10e-9), 0.24)
    assert lagging == pytest.approx(8e-9 + 10e-9 / math.log(0.6 / 2e-3), rel=0.02)


@pytest.mark.parametrize("wave", [
    hold_wave(60e-9),
    hold_wave(8e-9, final=0.245),
    (np.linspace(0, 1e-7, 10), np.ones(10), np.ones(10)),
    (hold_wave(8e-9)[0], hold_wave(8e-9)[1][:-1], hold_wave(8e-9)[2]),
    (hold_wave(8e-9)[0], np.full(2001, np.nan), hold_wave(8e-9)[2]),
])
def test_hold_tau_garbled_or_unsettled(wave):
    with pytest.raises(relock.RelockError):
        relock.hold_tau(*wave, 0.24)


def test_ladder_levels_follow_the_measured_steps():
    bow = lambda step: 0.36 + 0.032 * step - 2e-5 * (step - 7.5) ** 2
    levels = relock.ladder_levels({step: bow(step) for step in relock.LADDER_STEPS})
    assert levels == pytest.approx([bow(step) for step in range(16)], abs=1e-9)


@pytest.mark.parametrize("measured", [{0: 0.36, 5: 0.52, 10: 0.68}, {0: 0.36, 5: math.nan, 10: 0.68, 15: 0.84}])
def test_ladder_levels_missing(measured):
    with pytest.raises(relock.RelockError):
        relock.ladder_levels(measured)


def nominal():
    return {"ladder": [VDD * (0.3 + 0.4 * step / 15) for step in range(16)], "hold_tau": 8e-9,
            "window": (0.964, 0.934, 0.237, 0.265), "late": [0.0, 127e-12, 251e-12, 358e-12]}


@pytest.mark.parametrize("change", [
    {"window": (0.934, 0.964, 0.237, 0.265)},
    {"window": (0.964, 0.934, 0.265, 0.237)},
    {"late": [0.0, 251e-12, 127e-12, 358e-12]},
    {"late": [0.0, 127e-12, 251e-12]},
    {"hold_tau": math.nan},
    {"ladder": [VDD * (0.7 - 0.4 * step / 15) for step in range(16)]},
    {"ladder": [VDD * (0.5 + 0.04 * step) for step in range(16)]},
])
def test_checked_levels_refuse_disorder(change):
    relock.checked_levels(nominal(), VDD)
    with pytest.raises(relock.RelockError):
        relock.checked_levels(nominal() | change, VDD)


def plant(levels=None):
    tank_points = [(code, 0.5, (4.3e9 ** -2 + (3.7e9 ** -2 - 4.3e9 ** -2) * code / 31) ** -0.5)
                   for code in model.BIT_CODES]
    tank_points += [(16, share, (4.3e9 ** -2 + (3.7e9 ** -2 - 4.3e9 ** -2) * 16 / 31 - 0.06 * 4.3e9 ** -2
                                 * (share - 0.5)) ** -0.5) for share in model.FIT_VTUNE if share != 0.5]
    tank_points += [(code, share, (4.3e9 ** -2 + (3.7e9 ** -2 - 4.3e9 ** -2) * code / 31 - 0.06 * 4.3e9 ** -2
                                   * (share - 0.5)) ** -0.5) for code in model.EDGE_CODES for share in (0.2, 0.8)]
    tank = model.Tank(tank_points, VDD)
    offsets = np.array([-0.6, -0.3, -0.1, 0, 0.1, 0.3, 0.6]) * 1e-9
    loop = model.EdgeLoop(tank, model.Filter(13e3, 60e-12, 1.5e-12, 8e3, 1.2e-12),
                          model.Pump(offsets, 125e-6 * offsets, 25, 0.2e-9), 16, 25, 300e-12, 0.5 * VDD)
    return model.Plant(loop, VDD, 54e-12, trimmed_tail=8, levels=levels), loop


def test_plant_holds_at_the_measured_ladder_with_its_time_constant():
    levels = nominal()
    levels["ladder"] = [level + 0.01 for level in levels["ladder"]]
    held, loop = plant(levels)
    held.step(16, 25, hold=True, hold_level=15)
    moved = abs(loop.vtune() - 0.5 * VDD)
    expected = (levels["ladder"][15] - 0.5 * VDD) * (1 - math.exp(-model.PERIOD / 8e-9))
    assert loop.filter.vectors[1] @ np.array(loop.state) == pytest.approx(0.5 * VDD + expected, abs=1e-6)
    for _ in range(40):
        held.step(16, 25, hold=True, hold_level=15)
    assert loop.filter.vectors[1] @ np.array(loop.state) == pytest.approx(levels["ladder"][15], abs=1e-6)
    assert moved > 0


def test_plant_window_has_its_hysteresis():
    held, loop = plant(nominal())
    readings = [held.step(16, 25, hold=True, hold_level=15)["vc_hi"] for _ in range(40)]
    assert not any(readings)
    for vctrl, expected in ((0.95, False), (0.97, True), (0.95, True), (0.93, False), (0.25, False), (0.23, True),
                            (0.26, True), (0.27, False)):
        loop.state = [float(value) for value in loop.filter.inverse @ np.full(3, vctrl)]
        readings = held.step(16, 0)
        flag = readings["vc_hi"] if vctrl > 0.6 else readings["vc_lo"]
        assert flag is expected, vctrl


def test_plant_samples_after_the_measured_late_delay():
    levels = nominal()
    sampled, loop = plant(levels)
    sampled.step(16, 25)
    phase = loop.phase + float(loop.oscillator(loop.vtune())[0]) * levels["late"][3]
    readings = sampled.step(16, 25, smp=True, late=3)
    assert readings["cnt_q"] == (int(np.floor(phase / 2)) + 1) % 256
