import math
import os
from pathlib import Path

import numpy as np

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ReadOnly, RisingEdge, Timer
from cocotb_tools.runner import get_results, get_runner

from tanfrac import model

ROOT = Path(__file__).resolve().parent.parent
TAPS = 40
TAP = 54e-12
N_TARGET = 26.24
START_CODE = 16
CYCLE_LIMIT = 600


def falling_tank():
    # code adds capacitance, 4.30 GHz at code 0 down to 3.70 GHz at code 31, and about 100 MHz/V
    top, bottom = 1 / 4.30e9 ** 2, 1 / 3.70e9 ** 2

    def frequency(code, share):
        return (top + (bottom - top) * code / 31 - 0.06 * top * (share - 0.5)) ** -0.5

    points = [(code, 0.5, frequency(code, 0.5)) for code in model.BIT_CODES]
    points += [(START_CODE, share, frequency(START_CODE, share)) for share in model.FIT_VTUNE if share != 0.5]
    points += [(code, share, frequency(code, share)) for code in model.EDGE_CODES for share in (0.2, 0.8)]
    return model.Tank(points, 1.2)


def ratio_words(n):
    n_int = math.floor(n)
    return n_int, round((n - n_int) * 2**24)


def expected_code(tank, target):
    reach = {code: tank.vtune_for(code, target) for code in range(32)}
    return min((code for code in reach if reach[code] is not None), key=lambda code: abs(reach[code] - 0.6))


async def acquire(dut, n):
    """Run the logic's computed acquisition around the model with vctrl held, and return the plant's tank."""
    tank = falling_tank()
    n_int, n_frac = ratio_words(n)
    offsets = np.array([-0.6, -0.3, -0.1, 0, 0.1, 0.3, 0.6]) * 1e-9
    pump = model.Pump(offsets, 125e-6 * offsets, 25, 0.2e-9)
    loop = model.EdgeLoop(tank, model.Filter(13e3, 60e-12, 1.5e-12, 8e3, 1.2e-12), pump,
                          START_CODE, 25, 300e-12, 0.6, n_int=n_int, n_frac=n_frac)
    plant = model.Plant(loop, 1.2, TAP, trimmed_tail=8, taps=TAPS)

    cocotb.start_soon(Clock(dut.ref_clk, 6.4, unit="ns").start())
    dut.rst_n.value = 0
    dut.start.value = 0
    dut.n_int.value = n_int
    dut.n_frac.value = n_frac
    dut.c0.value = START_CODE
    dut.cnt_q.value = 0
    dut.tdc_t.value = 0
    dut.guard.value = 1
    await Timer(20, unit="ns")
    dut.rst_n.value = 1
    await RisingEdge(dut.ref_clk)
    dut.start.value = 1
    await RisingEdge(dut.ref_clk)
    dut.start.value = 0

    windows = 0
    for cycle in range(CYCLE_LIMIT):
        await RisingEdge(dut.ref_clk)
        await ReadOnly()
        if int(dut.done.value) or int(dut.cal_fail.value):
            break
        code, smp, late = int(dut.code.value), bool(int(dut.smp.value)), int(dut.late.value)
        await Timer(1, unit="ns")
        readings = plant.step(code, 25, hold=True, hold_level=8, smp=smp, late=late)
        if smp:
            windows += 1
            dut.cnt_q.value = readings["cnt_q"]
            dut.tdc_t.value = readings["tdc_t"]
    dut._log.info(f"logic finished after {cycle} reference cycles and {windows} sample edges")
    return tank


@cocotb.test()
async def computed_code_around_the_model(dut):
    tank = await acquire(dut, N_TARGET)
    assert int(dut.done.value) == 1, "the logic did not finish"
    assert int(dut.cal_fail.value) == 0
    chosen = int(dut.code.value)
    wanted = expected_code(tank, N_TARGET * model.FREF)
    dut._log.info(f"chosen code {chosen}, band nearest mid-supply {wanted}")
    assert abs(chosen - wanted) <= 1


@cocotb.test()
async def target_beyond_the_bank_fails(dut):
    await acquire(dut, 27.9)
    assert int(dut.cal_fail.value) == 1


def test_logic_chooses_the_model_band(tmp_path):
    runner = get_runner("icarus")
    runner.build(sources=[ROOT / "rtl/tdc_decode.sv", ROOT / "rtl/logic_divide.sv", ROOT / "rtl/acq.sv"],
                 hdl_toplevel="acq",
                 build_dir=tmp_path, parameters={"TAPS": TAPS}, timescale=("1ns", "1ps"), always=True)
    path = os.pathsep.join([str(ROOT), str(ROOT / "tests"), os.environ.get("PYTHONPATH", "")])
    results = runner.test(hdl_toplevel="acq", test_module="test_model_cocotb", build_dir=tmp_path,
                          test_dir=tmp_path, extra_env={"PYTHONPATH": path})
    total, failed = get_results(results)
    assert total == 2 and failed == 0
