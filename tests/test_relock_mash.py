import json
import os
from pathlib import Path

import cocotb
import pytest
from cocotb.triggers import Timer
from cocotb_tools.runner import get_results, get_runner

from tanfrac import model, relock

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = "TANFRAC_MASH_OUTPUT"

# ratios in the order written, each held for a number of fb edges; the integer ratio clears the accumulators
RATIOS = [(25.6, 3000), (26.24, 3000), (24.96, 2000), (25.0, 200), (25.125, 600), (26.24, 1000)]


async def reference_edges(dut, count):
    for _ in range(count):
        dut.ref_clk.value = 1
        await Timer(3, unit="ns")
        dut.ref_clk.value = 0
        await Timer(3, unit="ns")


@cocotb.test()
async def mash_edges(dut):
    """fb edges at the fb period, with each ratio changed while fb is stopped and taken by three reference
    edges; p after every edge."""
    dut.fb.value = 0
    dut.ref_clk.value = 0
    dut.ref_rst_n.value = 0
    dut.fb_rst_n.value = 0
    n_int, n_frac = relock.ratio_words(RATIOS[0][0])
    dut.n_int.value, dut.n_frac.value = n_int, n_frac
    await Timer(10, unit="ns")
    dut.ref_rst_n.value = 1
    dut.fb_rst_n.value = 1
    outputs = [int(dut.p.value)]
    for n, edges in RATIOS:
        dut.n_int.value, dut.n_frac.value = relock.ratio_words(n)
        await reference_edges(dut, 3)
        for _ in range(edges):
            dut.fb.value = 1
            await Timer(2, unit="ns")
            outputs.append(int(dut.p.value))
            dut.fb.value = 0
            await Timer(4, unit="ns")
    Path(os.environ[OUTPUT]).write_text(json.dumps(outputs))


def register_outputs():
    """The register's MASH 1-1-1 from reset, p after each fb edge, with the same ratio changes."""
    mash = model.Mash111(*relock.ratio_words(RATIOS[0][0]))
    outputs = [mash.p]
    for n, edges in RATIOS:
        mash.n_int, mash.n_frac = relock.ratio_words(n)
        outputs += [mash.clock() for _ in range(edges)]
    return outputs


def latencies(logic, register, largest=8):
    """Every delay in fb edges at which the logic's p equals the register's modulator, after the first delay edges."""
    if len(logic) != len(register) or len(logic) <= largest:
        raise ValueError("the two sequences differ in length or are too short")
    return [delay for delay in range(largest + 1) if logic[delay:] == register[:len(register) - delay]]


def test_latency_found_in_both_directions():
    register = register_outputs()
    assert latencies(register, register) == [0]
    assert latencies([9, 9] + register[:-2], register) == [2]
    with pytest.raises(ValueError):
        latencies(register[:-1], register)


def test_register_modulator_mean_follows_each_ratio():
    register = register_outputs()
    first = register[1:3001]
    assert 16 + sum(first) / len(first) == pytest.approx(25.6, abs=2e-3)
    integer = register[8001:8201]
    assert set(integer) == {9}


def test_logic_moduli_equal_the_register_modulator(tmp_path):
    runner = get_runner("icarus")
    runner.build(sources=[ROOT / "rtl/mash111.sv"], hdl_toplevel="mash111", build_dir=tmp_path,
                 timescale=("1ns", "1ps"), always=True)
    path = os.pathsep.join([str(ROOT), str(ROOT / "tests"), os.environ.get("PYTHONPATH", "")])
    output = tmp_path / "outputs.json"
    results = runner.test(hdl_toplevel="mash111", test_module="test_relock_mash", build_dir=tmp_path,
                          test_dir=tmp_path, extra_env={"PYTHONPATH": path, OUTPUT: str(output)})
    total, failed = get_results(results)
    assert total == 1 and failed == 0
    logic = json.loads(output.read_text())
    assert latencies(logic, register_outputs()) == [relock.MASH_LATENCY]


@pytest.mark.parametrize("n", [25.6, 24.96, 26.24])
def test_outputs_before_a_state_are_the_ones_that_led_there(n):
    mash = model.Mash111(*relock.ratio_words(n))
    outputs = [mash.clock() for _ in range(700)]
    assert mash.before(300) == outputs[-300:]


def test_outputs_before_a_ratio_change_lead_in_at_the_new_ratio():
    mash = model.Mash111(*relock.ratio_words(24.96))
    for _ in range(500):
        mash.clock()
    mash.n_int, mash.n_frac = relock.ratio_words(26.24)
    run_in = mash.before(2000)
    assert 16 + sum(run_in) / len(run_in) == pytest.approx(26.24, abs=2e-3)
    after = [mash.clock() for _ in range(2000)]
    running = [sum(run_in[:index]) - index * (26.24 - 16) for index in range(len(run_in))]
    running += [running[-1] + sum(after[:index]) - index * (26.24 - 16) for index in range(len(after))]
    assert max(running) - min(running) < 4


def test_integer_ratio_clears_the_accumulators():
    mash = model.Mash111(*relock.ratio_words(25.6))
    for _ in range(100):
        mash.clock()
    mash.n_int, mash.n_frac = 25, 0
    assert mash.clock() == 9 and mash.state() == (0, 0, 0, 0, 0, 0)
    mash.n_int, mash.n_frac = relock.ratio_words(25.6)
    fresh = model.Mash111(*relock.ratio_words(25.6))
    assert [mash.clock() for _ in range(50)] == [fresh.clock() for _ in range(50)]
