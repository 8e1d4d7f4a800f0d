import re

import numpy as np
import pytest

from tanfrac import fit, loop
from tanfrac.waves import WaveError

SETTINGS = {"vdd": 1.2, "header": "header.spice", "netlist": "cells.spice"}


def settling(tmp_path, **options):
    vtune = np.linspace(0.24, 0.96, 7)
    curve = fit.Curve(vtune, 3.98e9 + 40e6 * (vtune - 0.24))
    return loop.settling_deck(SETTINGS, tmp_path, curve, 25, 0.7, 350e-12, 100, **options)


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


def test_transistor_deck_keeps_counter_and_tdc_and_saves_dck(tmp_path):
    deck = loop.transistor_deck(SETTINGS, tmp_path, 14, 8, 25, 0.75, 8e-9)
    assert re.search(r"^xcount .* counter$", deck, re.M)
    assert re.search(r"^xtdc .* tdc$", deck, re.M)
    saved = re.search(r"^save (.*)$", deck, re.M).group(1).split()
    written = re.search(r"^wrdata transistor\.txt (.*)$", deck, re.M).group(1).split()
    assert "v(dck)" in saved and written[-1] == "v(dck)"


def test_check_idle():
    loop.check_idle(np.full(50, 0.01), 1.2)
    toggling = np.zeros(50)
    toggling[20:30] = 1.2
    with pytest.raises(WaveError):
        loop.check_idle(toggling, 1.2)
    with pytest.raises(WaveError):
        loop.check_idle([], 1.2)
    with pytest.raises(WaveError):
        loop.check_idle([0.0, np.nan], 1.2)
