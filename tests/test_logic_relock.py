import json
import pickle
import math

import numpy as np
import pytest

from tanfrac import logic, model, relock

TARGET = 4.1e9


def record(error, until, edges=1000, target=TARGET):
    steps = np.full(edges, target * model.PERIOD)
    steps[:until] *= 1 + error
    return np.concatenate([[0.0], np.cumsum(steps)])


@pytest.mark.parametrize("error, expected", [(100e-6, 129), (-100e-6, 129), (200e-6, 131)])
def test_settled_edge_known_answer(error, expected):
    assert relock.settled_edge(record(error, 100), 0, TARGET, settled=320) == expected


def test_settled_edge_window_length():
    assert relock.settled_edge(record(100e-6, 100), 0, TARGET, window=64, settled=320) == 158


def test_settled_edge_counts_from_start():
    assert relock.settled_edge(record(0.0, 0), 40, TARGET, settled=320) == 72


@pytest.mark.parametrize("phases", [record(100e-6, 900), np.array([0.0, 1.0, np.nan] * 400), record(0.0, 0, 100)])
def test_settled_edge_garbled(phases):
    with pytest.raises(relock.RelockError):
        relock.settled_edge(phases, 0, TARGET, settled=320)


def entries(times, codes, record=15e-6):
    out = []
    for (search, n), time, code in zip([(False, 26.24), (False, 24.96), (True, 26.24), (True, 24.96)], times, codes):
        out.append({"search": search, "n": n, "time": time, "record": record, "code": code, "level": 0.5})
    return {"relocks": out}


@pytest.mark.parametrize("times", [(3e-6, 4e-6, 5e-6, 6e-6), (4e-6, 3e-6, 6e-6, 5e-6)])
def test_figures_take_the_worse_direction(times):
    found = relock.figures(entries(times, (10, 20, 10, 20)))
    assert found["relock_computed_us"] == pytest.approx(4.0)
    assert found["relock_search_us"] == pytest.approx(6.0)
    assert found["code_error_steps"] == 0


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
    for entry in results["relocks"]:
        levels = logic.lock_levels(plant["tank"], entry["n"] * model.FREF)
        best = min(levels, key=lambda code: abs(levels[code] - 0.5))
        assert abs(levels[entry["code"]] - 0.5) <= abs(levels[best] - 0.5) + 0.05, entry
        assert 0.25 <= entry["level"] <= 0.75, entry
        assert 0 < entry["time"] < 20e-6, entry
    assert 0 < found["relock_computed_us"] < 20 and 0 < found["relock_search_us"] < 20
    assert found["code_error_steps"] <= 1


def test_plant_from_main_travels_by_its_attributes():
    plant = logic.synthetic_plant()
    kind = type("Tank", (model.Tank,), {"__module__": "__main__"})
    foreign = kind.__new__(kind)
    foreign.__dict__.update(vars(plant["tank"]))
    with pytest.raises(pickle.PicklingError):
        pickle.dumps(foreign)
    plant["tank"] = foreign
    relock.check_plant(**{name: plant[name] for name in ("tank", "filter", "pump", "tap", "delay", "vdd",
                                                          "trimmed_tail")})
    rebuilt = relock.unpacked(pickle.loads(pickle.dumps(relock.packed(plant))))
    assert type(rebuilt["tank"]) is model.Tank
    assert rebuilt["tank"](16, 0.6) == pytest.approx(logic.synthetic_frequency(16, 0.5), rel=1e-3)
    assert rebuilt["pump"](0.1e-9) == pytest.approx(12.5e-15)


def test_failed_simulation_is_an_error(tmp_path):
    plant = logic.synthetic_plant()
    plant["trimmed_tail"] = "eight"
    with pytest.raises(relock.RelockError):
        relock.simulate(tmp_path, "tanfrac.relock", "relock_sequence", {"plant": plant})
