import numpy as np
import pytest

from tanfrac import longruns
from tanfrac.waves import WaveError

PERIOD = 6.4e-9


def test_settled_over_all_cycles_when_short():
    error = np.zeros(40)
    error[:16] = 400e-12
    value, used = longruns.settled_over(error)
    assert used == 40
    assert value == pytest.approx(400.0)


def test_settled_over_last_64_when_long():
    error = np.zeros(100)
    error[:30] = 1e-9
    value, used = longruns.settled_over(error)
    assert used == 64
    assert value == pytest.approx(0.0)


def test_settled_over_keeps_worst_in_both_orders():
    error = np.zeros(40)
    error[:16] = -90e-12
    error[20:36] = 60e-12
    assert longruns.settled_over(error)[0] == pytest.approx(90.0)
    error[:16] = 60e-12
    error[20:36] = -90e-12
    assert longruns.settled_over(error)[0] == pytest.approx(90.0)


def test_settled_over_too_short_fails():
    with pytest.raises(WaveError):
        longruns.settled_over(np.zeros(10))


def test_paired_edges_keep_sign_and_drop_unfinished_cycle():
    reference = 10e-9 + PERIOD * np.arange(6)
    feedback = reference[:5] + np.array([1e-9, 0.5e-9, -0.2e-9, 0.1e-9, -0.3e-9])
    kept, error = longruns.paired_edges(reference, feedback, PERIOD)
    assert kept.size == 5
    assert error * 1e9 == pytest.approx([1.0, 0.5, -0.2, 0.1, -0.3])


def test_paired_edges_missing_feedback_fails():
    reference = 10e-9 + PERIOD * np.arange(6)
    feedback = np.delete(reference + 1e-10, 2)
    with pytest.raises(WaveError):
        longruns.paired_edges(reference, feedback, PERIOD)
    with pytest.raises(WaveError):
        longruns.paired_edges(reference, [], PERIOD)


def test_first_above_finds_growing_oscillation():
    time = np.linspace(0, 20e-9, 20001)
    tank = 1e-3 * np.exp(time / 2e-9) * np.sin(2 * np.pi * 4e9 * time)
    start = longruns.first_above(time, tank, 0.2)
    # envelope reaches 0.2 V at 2 ns * ln(200), the first peak within a period after
    assert 2e-9 * np.log(200) <= start < 2e-9 * np.log(200) + 0.25e-9


def test_first_above_never_fails():
    time = np.linspace(0, 1e-9, 100)
    with pytest.raises(WaveError):
        longruns.first_above(time, 0.1 * np.ones(100), 0.2)
    with pytest.raises(WaveError):
        longruns.first_above(time, np.ones(99), 0.2)


def test_settle_time_of_rising_and_falling_exponentials():
    time = np.linspace(0, 100e-9, 10001)
    rising = 0.5 * (1 - np.exp(-time / 5e-9))
    at, final = longruns.settle_time(time, rising, 0.01, 80e-9)
    assert final == pytest.approx(0.5, abs=1e-6)
    assert at == pytest.approx(5e-9 * np.log(50), abs=0.02e-9)
    at, final = longruns.settle_time(time, 1.0 - rising, 0.01, 80e-9)
    assert final == pytest.approx(0.5, abs=1e-6)
    assert at == pytest.approx(5e-9 * np.log(50), abs=0.02e-9)


def test_settle_time_still_moving_fails():
    time = np.linspace(0, 100e-9, 1001)
    with pytest.raises(WaveError):
        longruns.settle_time(time, time / 100e-9, 0.01, 80e-9)
    with pytest.raises(WaveError):
        longruns.settle_time(time, time, 0.01, 200e-9)


def test_logic_events_read_in_order():
    log = "\n".join([
        "noise before",
        "trim cycle=5 tail=15 amp_hi=1",
        "trim cycle=6 tail=14 amp_hi=0",
        "sample cycle=20 code=16 late=0 count=5 word=00000f0000",
        "sample cycle=28 code=16 late=2 count=107 word=ff00000000",
        "done cycle=60 code=13 cal_fail=0",
    ])
    events = longruns.logic_events(log, 40)
    assert [step["tail"] for step in events["trim"]] == [15, 14]
    assert [step["amp_hi"] for step in events["trim"]] == [1, 0]
    assert [sample["count"] for sample in events["sample"]] == [5, 107]
    assert events["sample"][0]["word"] == 0xf0000
    assert events["sample"][1]["late"] == 2
    assert events["done"] == [{"cycle": 60, "code": 13, "cal_fail": 0}]


def test_logic_events_garbled_fails():
    with pytest.raises(longruns.LongRunError):
        longruns.logic_events("sample cycle=20 code=16 late=0 count=5 word=zz", 40)
    with pytest.raises(longruns.LongRunError):
        longruns.logic_events("sample cycle=20 code=16 late=0 count=5", 40)
    with pytest.raises(longruns.LongRunError):
        longruns.logic_events("sample cycle=20 code=16 late=0 count=5 word=1" + "0" * 10, 40)


def test_header_names_corner_libraries():
    text = longruns.header_text("tt")
    assert "cornerMOSlv.lib mos_tt" in text
    assert "cornerRES.lib res_typ" in text
    assert ".param vdd=1.2" in text and ".temp 27" in text and ".param coil_rs=1.0" in text
    slow = longruns.header_text("ss")
    assert "cornerCAP.lib cap_wcs" in slow and ".param coil_rs=1.1" in slow
    with pytest.raises(longruns.LongRunError):
        longruns.header_text("nokit")


def test_assemble_holds_every_leaf(tmp_path):
    settings = longruns.assemble("tt", tmp_path)
    netlist = (tmp_path / "cells.spice").read_text().lower()
    for cell in longruns.LEAVES:
        assert f".subckt {cell} " in netlist
    assert settings["vdd"] == 1.2
