import os
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, Timer
from cocotb_tools.runner import get_results, get_runner

ROOT = Path(__file__).resolve().parent.parent
TAPS = 40
CTRL, STATUS = 4, 10


async def start(dut):
    cocotb.start_soon(Clock(dut.ref_clk, 6.4, unit="ns").start())
    dut.rst_n.value = 0
    dut.fb.value = 0
    for name in ("cfg_addr", "cfg_wdata", "cfg_we", "setpoint", "cnt_q", "tdc_t", "win", "vc_hi", "vc_lo"):
        getattr(dut, name).value = 0
    dut.amp_hi.value = 1
    await Timer(20, unit="ns")
    dut.rst_n.value = 1

    # the reset synchroniser releases the registers on the second reference edge
    for _ in range(3):
        await FallingEdge(dut.ref_clk)


async def write(dut, address, data):
    await FallingEdge(dut.ref_clk)
    dut.cfg_addr.value = address
    dut.cfg_wdata.value = data
    dut.cfg_we.value = 1
    await FallingEdge(dut.ref_clk)
    dut.cfg_we.value = 0


async def read(dut, address):
    await FallingEdge(dut.ref_clk)
    dut.cfg_addr.value = address
    await ReadOnly()
    return int(dut.cfg_rdata.value)


@cocotb.test()
async def registers_after_reset(dut):
    await start(dut)
    assert await read(dut, 0) == (25 << 24) | 10066330
    assert await read(dut, CTRL) == 16 << 2
    await write(dut, 1, (28 << 24) | 1)
    assert await read(dut, 1) == (1 << 29) | (25 << 24) | 10066330
    assert (await read(dut, STATUS)) & 0b100


@cocotb.test()
async def enable_holds_and_trims(dut):
    await start(dut)
    assert int(dut.hold.value) == 1 and int(dut.cp_en.value) == 0
    await write(dut, CTRL, (16 << 2) | 1)
    for _ in range(100):
        await FallingEdge(dut.ref_clk)
    assert int(dut.hold.value) == 1 and int(dut.cp_en.value) == 1
    assert int(dut.pfd_rst.value) == 1 and int(dut.div_rst.value) == 1
    # amp_hi is high from the start, so the trim keeps its first code
    assert int(dut.tail.value) == 3
    assert int(dut.lock.value) == 0


def test_top_from_cocotb(tmp_path):
    runner = get_runner("icarus")
    runner.build(sources=sorted((ROOT / "rtl").glob("*.sv")), hdl_toplevel="tanfrac_logic", build_dir=tmp_path,
                 parameters={"TAPS": TAPS}, timescale=("1ns", "1ps"), always=True)
    path = os.pathsep.join([str(ROOT / "tests"), os.environ.get("PYTHONPATH", "")])
    results = runner.test(hdl_toplevel="tanfrac_logic", test_module="test_logic_cocotb", build_dir=tmp_path,
                          test_dir=tmp_path, extra_env={"PYTHONPATH": path}, seed=1)
    total, failed = get_results(results)
    assert total == 2 and failed == 0
