import re

import numpy as np
import pytest

from tanfrac import inlock
from tanfrac.waves import WaveError

SETTINGS = {"vdd": 1.2, "header": "header.spice", "netlist": "cells.spice"}


def test_transistor_deck_keeps_counter_and_tdc_and_saves_dck(tmp_path):
    deck = inlock.transistor_deck(SETTINGS, tmp_path, 14, 8, 25, 0.75, 8e-9)
    assert re.search(r"^xcount .* counter$", deck, re.M)
    assert re.search(r"^xtdc .* tdc$", deck, re.M)
    saved = re.search(r"^save (.*)$", deck, re.M).group(1).split()
    written = re.search(r"^wrdata transistor\.txt (.*)$", deck, re.M).group(1).split()
    assert "v(dck)" in saved and written[-1] == "v(dck)"


def test_check_idle():
    inlock.check_idle(np.full(50, 0.01), 1.2)
    toggling = np.zeros(50)
    toggling[20:30] = 1.2
    with pytest.raises(WaveError):
        inlock.check_idle(toggling, 1.2)
    with pytest.raises(WaveError):
        inlock.check_idle([], 1.2)
    with pytest.raises(WaveError):
        inlock.check_idle([0.0, np.nan], 1.2)


def test_transistor_deck_uses_klu_in_its_transient(tmp_path):
    deck = inlock.transistor_deck(SETTINGS, tmp_path, 14, 8, 25, 0.75, 8e-9)
    assert re.search(r"^\.options klu$", deck, re.M)
    assert not re.search(r"^\.noise", deck, re.M) and re.search(r"^tran 5p ", deck, re.M)


def test_transistor_deck_starts_at_the_lock_level_and_releases_the_divider_after_its_latency(tmp_path):
    deck = inlock.transistor_deck(SETTINGS, tmp_path, 14, 8, 25, 0.6123, 8e-9)
    assert "v(vctrl)=0.61230 v(vtune)=0.61230" in deck
    release = inlock.FIRST_EDGE + inlock.loop.EDGE / 2 + inlock.OFFSET - 8e-9
    assert f"vmmd_rst mmd_rst_source 0 pwl(0 1.2 {release:.6g} 1.2" in deck


def test_transistor_deck_keeps_the_default_trtol_before_its_transient(tmp_path):
    deck = inlock.transistor_deck(SETTINGS, tmp_path, 14, 8, 25, 0.75, 8e-9)
    control = deck[deck.index(".control"):]
    assert re.search(r"^set xtrtol=7$", control, re.M)
    assert control.index("set xtrtol=7") < control.index("\ntran 5p ")
