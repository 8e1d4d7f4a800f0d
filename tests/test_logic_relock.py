import json
import pickle
import math

import numpy as np
import pytest

from tanfrac import logic, model, relock

TARGET = 4.1e9
CYCLE = TARGET * model.PERIOD


def record(errors, edges=1200, target=TARGET):
    """Phases at each reference edge for per-cycle relative frequency errors (a number or an array)."""
    steps = np.full(edges, target * model.PERIOD) * (1 + np.broadcast_to(errors, (edges,)))
    return np.concatenate([[0.0], np.cumsum(steps)])


def pattern(edges=1200):
    """A modulator-like pattern that swings 32-cycle means by about 28 ppm and 256-cycle means by 3.5 ppm."""
    swing = 600e-6 * CYCLE * np.where(np.arange(edges + 1) % 3 == 0, 1.0, -0.5)
    return swing - swing[0]


def decaying(amplitude, tau, edges=1200):
    return amplitude * np.exp(-np.arange(edges) / tau)


def first_settled(errors, window=relock.WINDOW):
    """End edge of the first window after which every window's mean error stays within 10 ppm, by brute force."""
    means = [np.mean(errors[end - window:end]) for end in range(window, errors.size + 1)]
    last = max(index for index, value in enumerate(means) if abs(value) > 10e-6)
    return last + 1 + window


@pytest.mark.parametrize("amplitude", [20e-6, -20e-6])
def test_decaying_transient_gives_its_time(amplitude):
    errors = decaying(amplitude, 100.0)
    phases = record(errors) + pattern()
    reference = record(0.0) + pattern()
    expected = first_settled(errors)
    assert 60 < expected < 140
    assert relock.relock_edge(phases, reference, 0, TARGET, settled=320) == expected


def test_pattern_alone_settles_at_once_only_against_the_reference():
    phases = record(0.0) + pattern()
    assert relock.relock_edge(phases, record(0.0) + pattern(), 0, TARGET, settled=320) == relock.WINDOW
    with pytest.raises(relock.RelockError):
        relock.relock_edge(phases, record(0.0), 0, TARGET, settled=320)


def test_time_counts_from_the_write():
    errors = decaying(20e-6, 100.0)
    phases = record(np.concatenate([np.full(40, 500e-6), errors[:-40]]))
    expected = 40 + first_settled(errors[:-40])
    assert relock.relock_edge(phases, record(0.0), 40, TARGET, settled=320) == expected


@pytest.mark.parametrize("offset", [11e-6, -11e-6])
def test_steady_offset_never_settles(offset):
    with pytest.raises(relock.RelockError):
        relock.relock_edge(record(offset), record(0.0), 0, TARGET, settled=320)


def test_offset_inside_the_limit_settles():
    assert relock.relock_edge(record(9e-6), record(0.0), 0, TARGET, settled=320) == relock.WINDOW


def test_wrong_ratio_shared_by_the_reference_never_settles():
    # 26.23828 for 26.24, a fraction that lost its low 16 bits
    wrong = 26.23828 / 26.24 - 1
    assert wrong == pytest.approx(-65.5e-6, rel=0.01)
    phases, reference = record(wrong) + pattern(), record(wrong) + pattern()
    with pytest.raises(relock.RelockError):
        relock.relock_edge(phases, reference, 0, TARGET, settled=320)


def test_long_windows_move_the_time():
    # the difference is settled from the start, but the absolute long windows only from edge 300 on
    errors = np.where(np.arange(1200) < 300, 15e-6, 0.0)
    phases, reference = record(errors), record(errors)
    edge = relock.relock_edge(phases, reference, 0, TARGET, settled=320)
    means = [np.mean(errors[start:start + relock.LONG_WINDOW]) for start in range(0, 1200 - relock.LONG_WINDOW + 1)]
    assert edge == max(index for index, value in enumerate(means) if abs(value) > 10e-6) + 1
    assert 100 < edge < 300


@pytest.mark.parametrize("phases, reference", [
    (np.array([0.0, 1.0, np.nan] * 400), record(0.0)),
    (record(0.0), record(0.0)[:-1]),
    (record(0.0)[None, :], record(0.0)[None, :]),
    (record(0.0, edges=300), record(0.0, edges=300)),
    (np.array([]), np.array([])),
])
def test_garbled_or_short_record_fails(phases, reference):
    with pytest.raises(relock.RelockError):
        relock.relock_edge(phases, reference, 0, TARGET, settled=320)


def test_late_transient_in_a_short_tail_fails():
    errors = np.where(np.arange(1200) > 1000, 30e-6, 0.0)
    with pytest.raises(relock.RelockError):
        relock.relock_edge(record(errors), record(0.0), 0, TARGET, settled=320)


@pytest.mark.parametrize("first, second", [(15e-6, -25e-6), (-25e-6, 15e-6)])
def test_worst_error_both_orders(first, second):
    errors = np.zeros(1200)
    errors[400:432], errors[800:832] = first, second
    assert relock.worst_error(record(errors), 100, TARGET) * 1e6 == pytest.approx(25, rel=1e-6)
    assert relock.worst_error(record(errors), 500, TARGET) * 1e6 == pytest.approx(abs(second) * 1e6, rel=1e-6)


def entries(times, codes, record=15e-6, releases=(1e-6, 2e-6, 3e-6, 4e-6), counts=(1, 1, 1, 1)):
    out = []
    for (search, n), time, code, release, count in zip([(False, 26.24), (False, 24.96), (True, 26.24),
                                                        (True, 24.96)], times, codes, releases, counts):
        out.append({"search": search, "n": n, "time": time, "record": record, "code": code, "level": 0.5,
                    "release": release, "releases": count})
    return {"relocks": out}


def test_figures_count_rail_retries_in_each_mode():
    found = relock.figures(entries((3e-6, 4e-6, 5e-6, 6e-6), (10, 20, 10, 20), counts=(1, 2, 3, 1)))
    assert found["retries_computed"] == 1
    assert found["retries_search"] == 2


@pytest.mark.parametrize("times", [(3e-6, 4e-6, 5e-6, 6e-6), (4e-6, 3e-6, 6e-6, 5e-6)])
def test_figures_take_the_worse_direction(times):
    found = relock.figures(entries(times, (10, 20, 10, 20)))
    assert found["relock_computed_us"] == pytest.approx(4.0)
    assert found["relock_search_us"] == pytest.approx(6.0)
    assert found["code_error_steps"] == 0


@pytest.mark.parametrize("releases, computed, search", [((1e-6, 2e-6, 4e-6, 3e-6), 2.0, 4.0),
                                                          ((2e-6, 1e-6, 3e-6, 4e-6), 2.0, 4.0)])
def test_release_figures_take_the_later(releases, computed, search):
    found = relock.figures(entries((1e-6,) * 4, (1, 2, 1, 2), releases=releases))
    assert found["release_computed_us"] == pytest.approx(computed)
    assert found["release_search_us"] == pytest.approx(search)


@pytest.mark.parametrize("codes, steps", [((10, 20, 12, 19), 2), ((12, 19, 10, 20), 2), ((10, 20, 10, 21), 1)])
def test_code_error_both_orders(codes, steps):
    assert relock.figures(entries((1e-6,) * 4, codes))["code_error_steps"] == steps


@pytest.mark.parametrize("times", [(None, 1e-6, 2e-6, 3e-6), (1e-6, None, 3e-6, 2e-6)])
def test_unsettled_relock_counts_as_its_record(times):
    found = relock.figures(entries(times, (1, 2, 1, 2)))
    assert found["relock_computed_us"] == pytest.approx(15.0)
    assert found["relock_search_us"] == pytest.approx(3.0)


@pytest.mark.parametrize("broken", [
    entries((1e-6, None, 1e-6, 1e-6), (1, 2, 1, 2), record=math.nan),
    entries((1e-6, 1e-6, math.inf, 1e-6), (1, 2, 1, 2)),
    entries((1e-6, 1e-6, -1e-6, 1e-6), (1, 2, 1, 2)),
    entries((1e-6,) * 4, (1, 2, 1, 2), releases=(1e-6, math.nan, 1e-6, 1e-6)),
    {"relocks": entries((1e-6,) * 4, (1, 2, 1, 2))["relocks"][:3]},
])
def test_figures_garbled(broken):
    with pytest.raises((relock.RelockError, TypeError)):
        relock.figures(broken)


def test_garbled_plant_fails_before_the_simulation(tmp_path):
    plant = logic.synthetic_plant()
    plant["tap"] = -54e-12
    with pytest.raises(relock.RelockError):
        relock.relock(folder=tmp_path, **plant)


def test_relock_around_the_synthetic_tank(tmp_path):
    plant = logic.synthetic_plant()
    found = relock.relock(folder=tmp_path, **plant)
    results = json.loads((tmp_path / "relock_sequence.json").read_text())
    assert results["mismatches"] == 0 and results["fb_edges"] > 2 * relock.OBSERVED
    for entry in results["relocks"]:
        levels = logic.lock_levels(plant["tank"], entry["n"] * model.FREF)
        best = min(levels, key=lambda code: abs(levels[code] - 0.5))
        assert abs(levels[entry["code"]] - 0.5) <= abs(levels[best] - 0.5) + 0.05, entry
        assert 0.25 <= entry["level"] <= 0.75, entry
        assert entry["time"] is not None and entry["release"] < entry["time"] < 10e-6, entry
        assert entry["worst_long_ppm"] < 10, entry
    assert 0 < found["relock_computed_us"] < 10 and 0 < found["relock_search_us"] < 10
    assert found["code_error_steps"] <= 1


@pytest.mark.parametrize("cycles", [None, 8.0, 90.0, "32"])
def test_garbled_restart_fails_before_the_simulation(tmp_path, cycles):
    plant = logic.synthetic_plant()
    plant["restart_cycles"] = cycles
    with pytest.raises(relock.RelockError):
        relock.relock(folder=tmp_path, **plant)


@pytest.mark.parametrize("n, offset", [(25.6, 3), (24.96, 2), (26.24, 4), (26.3, 5), (25.0, 2), (19.5, 0), (27.9, 8),
                                       (31.0, 14)])
def test_restart_offset_spans_two_reference_periods(n, offset):
    assert relock.restart_offset(*relock.ratio_words(n)) == offset
    if 0 < offset < 15:
        assert abs(relock.RESTART_CYCLES + 16 + offset - 2 * n) <= 0.5


def test_plant_from_main_travels_by_its_attributes():
    plant = logic.synthetic_plant()
    kind = type("Tank", (model.Tank,), {"__module__": "__main__"})
    foreign = kind.__new__(kind)
    foreign.__dict__.update(vars(plant["tank"]))
    with pytest.raises(pickle.PicklingError):
        pickle.dumps(foreign)
    plant["tank"] = foreign
    relock.check_plant(**{name: plant[name] for name in ("tank", "filter", "pump", "tap", "delay", "vdd",
                                                          "trimmed_tail", "restart_cycles")})
    rebuilt = relock.unpacked(pickle.loads(pickle.dumps(relock.packed(plant))))
    assert type(rebuilt["tank"]) is model.Tank
    assert rebuilt["tank"](16, 0.6) == pytest.approx(logic.synthetic_frequency(16, 0.5), rel=1e-3)
    assert rebuilt["pump"](0.1e-9) == pytest.approx(12.5e-15)


def test_failed_simulation_is_an_error(tmp_path):
    plant = logic.synthetic_plant()
    plant["trimmed_tail"] = "eight"
    with pytest.raises(relock.RelockError):
        relock.simulate(tmp_path, "tanfrac.relock", "relock_sequence", {"plant": plant})


def test_relock_that_cannot_lock_is_missed(tmp_path):
    plant = logic.synthetic_plant()
    points = [(code, 0.5, 1.25 * logic.synthetic_frequency(code, 0.5)) for code in model.BIT_CODES]
    points += [(model.PRESET_CODE, share, 1.25 * logic.synthetic_frequency(model.PRESET_CODE, share))
               for share in model.FIT_VTUNE if share != 0.5]
    points += [(code, share, 1.25 * logic.synthetic_frequency(code, share)) for code in model.EDGE_CODES
               for share in (0.2, 0.8)]
    plant["tank"] = model.Tank(points, plant["vdd"])
    with pytest.raises(relock.RelockMissed, match="no lock after power-up"):
        relock.relock(folder=tmp_path, **plant)
