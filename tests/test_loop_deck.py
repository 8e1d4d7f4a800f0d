import re

import numpy as np
import pytest

from tanfrac import fit, loop
from tanfrac.waves import WaveError

SETTINGS = {"vdd": 1.2, "header": "header.spice", "netlist": "cells.spice"}


def settling(tmp_path, **options):
    vtune = np.linspace(0.24, 0.96, 7)
    curve = fit.Curve(vtune, 3.98e9 + 40e6 * (vtune - 0.24))
    return loop.settling_deck(SETTINGS, tmp_path, curve, 25, 0.7, 350e-12, 100, 0.85e-12, **options)


def ratio(deck):
    found = re.search(r"alogic \[osc div_rst mash_rstn ([a-z ]+)\]", deck)
    word = "".join("1" if bit == "one" else "0" for bit in found.group(1).split())
    return int(word[:5], 2), int(word[5:], 2)


def test_settling_deck_step_limit(tmp_path):
    assert re.search(r"^tran 1e-10 6\.42e-07 0 1e-10$", settling(tmp_path), re.M)
    assert re.search(r"^tran 1e-11 6\.42e-07 0 1e-11$", settling(tmp_path, step=10e-12), re.M)


def test_settling_deck_ratio_and_period(tmp_path):
    deck = settling(tmp_path)
    assert ratio(deck) == (25, loop.N_FRAC)
    assert "pulse(0 1.2 2e-09 2.5e-11 2.5e-11 3.175e-09 6.4e-09)" in deck
    deck = settling(tmp_path, n_int=26, n_frac=0)
    assert ratio(deck) == (26, 0)
    assert "pulse(0 1.2 2e-09 2.5e-11 2.5e-11 3.225e-09 6.5e-09)" in deck


def test_tank_state():
    time = np.linspace(0, 10e-9, 2001)
    swinging = 0.3 * np.sin(2 * np.pi * 4e9 * time)
    amp_high = np.where(time > 5e-9, 1.2, 0.0)
    assert loop.tank_state(time, swinging, amp_high, 1.2) == (True, True)
    assert loop.tank_state(time, 0.02 * swinging, np.zeros_like(time), 1.2) == (False, False)
    # a kick that dies away is not a start
    dying = 0.3 * np.exp(-time / 1e-9) * np.sin(2 * np.pi * 4e9 * time)
    assert loop.tank_state(time, dying, 1.2 - amp_high, 1.2) == (False, False)
    with pytest.raises(WaveError):
        loop.tank_state(time[:5], swinging[:5], amp_high[:5], 1.2)
    with pytest.raises(WaveError):
        loop.tank_state(time, np.full_like(time, np.nan), amp_high, 1.2)


def test_trim_steps_up_through_a_still_tank(monkeypatch, tmp_path):
    results = {3: (None, False), 4: (None, False), 5: (4.0e9, False), 6: (4.0e9, True), 7: (4.0e9, True)}
    asked = []

    def fake_run(settings, folder, code, tail, vtune, quiet_ok=False):
        assert quiet_ok
        asked.append(tail)
        return results[tail]

    monkeypatch.setattr(loop, "oscillator_run", fake_run)
    assert loop.trim_tail({"vdd": 1.2}, tmp_path, 16) == 6
    assert asked == [3, 4, 5, 6]


def test_reference_steps_late_after_the_settling_cycles():
    source = loop.reference_source(1.2, 2e-9, 6.4e-9, 3, step_cycles=2, phase_step=1e-9)
    values = [float(value) for value in re.search(r"pwl\((.*)\)", source.replace("\n+", " ")).group(1).split()]
    time, level = np.array(values[0::2]), np.array(values[1::2])
    assert np.all(np.diff(time) > 0)
    rises = time[1:][(level[1:] == 1.2) & (level[:-1] == 0)]
    assert rises - loop.EDGE == pytest.approx([2e-9, 8.4e-9, 14.8e-9, 22.2e-9, 28.6e-9])
    assert "pulse(" in loop.reference_source(1.2, 2e-9, 6.4e-9, 3)


def test_settling_deck_runs_on_through_the_step(tmp_path):
    deck = settling(tmp_path, step_cycles=64)
    assert re.search(r"^tran 1e-10 1.0516e-06 0 1e-10$", deck, re.M)
    assert re.search(r"^vref ref_source 0 pwl\(", deck, re.M)
    assert re.search(r"^cvaractor vtune 0 8.5e-13$", deck, re.M)


def test_varactor_deck_steps_vtune_across_the_lock_level(tmp_path):
    deck = loop.varactor_deck(SETTINGS, 12, 6, 0.56)
    source = re.search(r"^vtune vtune 0 pwl\((.*)\)$", deck, re.M).group(1).split()
    levels = [float(value) for value in source[1::2]]
    times = [float(value) for value in source[0::2]]
    assert levels == pytest.approx([0.535, 0.535, 0.585])
    assert times == pytest.approx([0, loop.LOAD_FLAT, loop.LOAD_FLAT + loop.LOAD_RAMP])
    assert loop.LOAD_FLAT + loop.LOAD_RAMP < loop.LOAD_SETTLED < loop.LOAD_STOP
    assert re.search(r"^wrdata load\.txt v\(outp\)-v\(outn\) i\(vtune\)$", deck, re.M)
    assert "xvco vdd 0 vtune 0 0 vdd vdd 0 0 vdd vdd 0 ibvco" in deck
