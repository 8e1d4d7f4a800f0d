import json
import math
import os
import pickle
import shutil
from pathlib import Path

import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer
from cocotb.utils import get_sim_time
from cocotb_tools.runner import get_results, get_runner

from tanfrac import model

ROOT = Path(__file__).resolve().parent.parent
TOP = "tanfrac_logic"
TAPS = 40
INPUTS = "TANFRAC_RELOCK_INPUTS"

SP0, CTRL, GUARD, INDEX, PUMP_TABLE, KVCO, STATUS = 0, 4, 6, 7, 8, 9, 10
PRESET = 16
LOW_N, HIGH_N = 24.96, 26.24

WINDOW = 32
LIMIT = 10e-6
OBSERVED = 2400
SETTLED = 640
TABLE_CYCLES = 150000
LOCK_CYCLES = 6000


class RelockError(RuntimeError):
    pass


def ratio_words(n):
    whole = math.floor(n)
    return whole, round((n - whole) * 2**24)


def setpoint_word(n, postdiv=0):
    whole, fraction = ratio_words(n)
    return (postdiv << 29) | (whole << 24) | fraction


def control_word(enable=True, search=False, preset=PRESET, force_code=None):
    word = int(enable) | (int(search) << 1) | (preset << 2)
    if force_code is not None:
        word |= (1 << 7) | (force_code << 8)
    return word


def window_errors(phases, start, target, window=WINDOW):
    """Relative error of the mean frequency over each window of reference edges that ends after start + window."""
    phases = np.asarray(phases, dtype=float)
    if phases.ndim != 1 or not np.all(np.isfinite(phases)):
        raise RelockError("the phase record is garbled")
    if not 0 <= start < phases.size - window:
        raise RelockError(f"the phase record holds {phases.size} edges, too few after edge {start}")
    ends = np.arange(start + window, phases.size)
    return ends, (phases[ends] - phases[ends - window]) / (window * model.PERIOD) / target - 1


def settled_edge(phases, start, target, window=WINDOW, limit=LIMIT, settled=SETTLED):
    """First reference edge after start that ends a window with every later window's mean frequency
    within limit of target; phases are oscillator cycles at consecutive reference edges."""
    ends, errors = window_errors(phases, start, target, window)
    if ends.size <= settled:
        raise RelockError(f"the phase record holds {ends.size} windows after edge {start}, too few")
    outside = np.nonzero(np.abs(errors) > limit)[0]
    if outside.size and ends[outside[-1]] > ends[-1] - settled:
        raise RelockError(f"not within {limit * 1e6:.0f} ppm of {target / 1e9:.4f} GHz "
                          f"{settled} edges before the record ends")
    return int(ends[outside[-1] + 1]) if outside.size else int(ends[0])


class ShiftedTank:
    """A tank moved by a fixed frequency offset, for a drift after lock."""

    def __init__(self, tank, shift):
        self.tank, self.shift = tank, shift
        self.vdd, self.shares = tank.vdd, tank.shares

    def __call__(self, code, vtune):
        return self.tank(code, vtune) + self.shift

    def gain(self, code, vtune):
        return self.tank.gain(code, vtune)

    def vtune_for(self, code, frequency):
        return self.tank.vtune_for(code, frequency - self.shift)


class Bench:
    """The logic top around model.Plant, one plant step at each reference edge.

    The plant restarts the divider at the edge where div_rst is first seen low. Its modulator
    follows the logic's ratio word, which the logic changes only in hold.
    """

    def __init__(self, dut, tank, filter, pump, tap, delay, vdd, trimmed_tail, taps=TAPS):
        self.dut, self.vdd, self.tank = dut, vdd, tank
        loop = model.EdgeLoop(tank, filter, pump, PRESET, pump.code, delay, 0.5 * vdd)
        self.plant = model.Plant(loop, vdd, tap, trimmed_tail, taps=taps)
        self.edges = 0
        self.phases = [loop.phase]
        self.vctrl = [0.5 * vdd]
        self.releases = []
        self.ratio = None
        self.restart = False
        self.phase_kick = 0.0
        self.filter = filter
        self.leak_filter = None
        self.holds = []
        self.rails = []
        self.closed_loop_ratio_changes = 0
        self.neighbour_edges = []
        self.restart_delays = []
        self.failures = []
        self.failing = False

    @property
    def loop(self):
        return self.plant.loop

    def vctrl_now(self):
        return float(self.loop.filter.vectors[1] @ np.array(self.loop.state))

    def leak(self, resistance):
        """A leak from vctrl to ground that the hold buffer overcomes and the pump does not; None removes it."""
        base = self.filter
        self.leak_filter = None if resistance is None else model.Filter(base.r1, base.c1, base.c2, base.r3, base.c3,
                                                                       leak=resistance)

    def drift(self, shift):
        self.loop.tank = ShiftedTank(self.tank, shift) if shift else self.tank
        self.loop.set_code(self.loop.code)

    async def start(self):
        dut = self.dut
        cocotb.start_soon(Clock(dut.ref_clk, 6.4, unit="ns").start())
        dut.rst_n.value = 0
        for name in ("fb", "cfg_addr", "cfg_wdata", "cfg_we", "setpoint", "cnt_q", "tdc_t", "win", "vc_hi",
                     "vc_lo", "amp_hi"):
            getattr(dut, name).value = 0
        await Timer(20, unit="ns")
        dut.rst_n.value = 1
        await FallingEdge(dut.ref_clk)
        cocotb.start_soon(self.run())
        cocotb.start_soon(self.watch_restart())

    async def watch_restart(self):
        """Delay from each divider restart to the PFD's release."""
        dut = self.dut
        while True:
            await FallingEdge(dut.div_rst)
            restarted = get_sim_time("ns")
            await FallingEdge(dut.pfd_rst)
            self.restart_delays.append(get_sim_time("ns") - restarted)

    async def run(self):
        dut = self.dut
        while True:
            await RisingEdge(dut.ref_clk)
            await ReadOnly()
            code, icp, hl = int(dut.code.value), int(dut.icp.value), int(dut.hl.value)
            hold, tail, smp = bool(int(dut.hold.value)), int(dut.tail.value), bool(int(dut.smp.value))
            late, div_rst, cp_en = int(dut.smp_late.value), bool(int(dut.div_rst.value)), bool(int(dut.cp_en.value))
            ratio = (int(dut.sequencer.ratio_int.value), int(dut.sequencer.ratio_frac.value))
            failing = bool(int(dut.cal_fail.value))
            if failing and not self.failing:
                self.failures.append(self.edges)
            self.failing = failing
            if int(dut.sequencer.other_active.value):
                self.neighbour_edges.append(self.edges)
            await Timer(1, unit="ns")
            loop = self.loop
            if ratio != self.ratio:
                if self.ratio is not None and not hold:
                    self.closed_loop_ratio_changes += 1
                self.plant.set_ratio(*ratio)
                self.ratio = ratio
            loop.set_filter(self.leak_filter if self.leak_filter is not None and not hold else self.filter)
            if div_rst:
                self.restart = True
            elif self.restart:
                self.restart = False
                self.releases.append(self.edges)
                self.plant.restart(code)
            if self.phase_kick:
                loop.phase += self.phase_kick
                self.phase_kick = 0.0
            readings = self.plant.step(code, icp if cp_en else 0, hold=hold, hold_level=hl, tail=tail, smp=smp,
                                       late=min(late, 2))
            self.edges += 1
            self.phases.append(loop.phase)
            self.vctrl.append(self.vctrl_now())
            self.holds.append(hold)
            self.rails.append(readings["vc_hi"] or readings["vc_lo"])
            dut.win.value = int(readings["win"])
            dut.vc_hi.value = int(readings["vc_hi"])
            dut.vc_lo.value = int(readings["vc_lo"])
            dut.amp_hi.value = int(readings["amp_hi"])
            if smp:
                dut.cnt_q.value = readings["cnt_q"]
                dut.tdc_t.value = readings["tdc_t"]

    async def write(self, address, data):
        """Register write; returns the reference edge that takes it."""
        dut = self.dut
        await FallingEdge(dut.ref_clk)
        dut.cfg_addr.value = address
        dut.cfg_wdata.value = data
        dut.cfg_we.value = 1
        taken = self.edges
        await FallingEdge(dut.ref_clk)
        dut.cfg_we.value = 0
        return taken

    async def read(self, address):
        dut = self.dut
        await FallingEdge(dut.ref_clk)
        dut.cfg_addr.value = address
        await ReadOnly()
        return int(dut.cfg_rdata.value)

    async def cycles(self, count):
        for _ in range(count):
            await FallingEdge(self.dut.ref_clk)

    async def until(self, condition, limit):
        """Wait for condition() at falling edges; True when it held within limit cycles."""
        for _ in range(limit):
            await FallingEdge(self.dut.ref_clk)
            if condition():
                return True
        return False

    def flag(self, name):
        return bool(int(getattr(self.dut, name).value))

    async def power_up(self, n, search=False):
        await self.write(SP0, setpoint_word(n))
        await self.write(CTRL, control_word(search=search))
        filled = await self.until(lambda: self.flag("lock") or self.flag("cal_fail"), TABLE_CYCLES)
        return filled and self.flag("lock")

    async def settle(self, limit=LOCK_CYCLES):
        """Wait for lock or cal_fail after a change; True on lock."""
        await self.cycles(4)
        done = await self.until(lambda: (self.flag("lock") and not self.flag("hold")) or self.flag("cal_fail"), limit)
        return done and self.flag("lock")

    async def relock(self, n, observed=OBSERVED):
        """Write the active set-point and follow the loop for observed edges; the relock time in s (None
        when the record ends first), the released code, the lock level and the largest frequency error
        over the record's last settled edges."""
        taken = await self.write(SP0, setpoint_word(n))
        await self.until(lambda: self.edges >= taken + observed, observed + 8)
        if self.flag("cal_fail"):
            raise RelockError(f"cal_fail on the relock to N {n}")
        releases = [edge for edge in self.releases if edge > taken]
        if len(releases) != 1:
            raise RelockError(f"{len(releases)} releases on the relock to N {n}, not one")
        try:
            time = (settled_edge(self.phases, taken, n * model.FREF) - taken) * model.PERIOD
        except RelockError:
            time = None
        errors = window_errors(self.phases, taken, n * model.FREF)[1][-SETTLED:]
        return {"time": time, "record": observed * model.PERIOD, "release": (releases[0] - taken) * model.PERIOD,
                "code": int(self.dut.code.value), "level": float(np.mean(self.vctrl[-64:])) / self.vdd,
                "wander": float(np.max(np.abs(errors)))}


# The model bench runs as __main__, whose classes the simulator's Python can't unpickle, so the tank,
# filter and pump travel as their attributes and are rebuilt on this module's classes.
FITTED = {"tank": "Tank", "filter": "Filter", "pump": "Pump"}


def packed(plant):
    return {name: (vars(value).copy() if name in FITTED else value) for name, value in plant.items()}


def unpacked(plant):
    rebuilt = dict(plant)
    for name, kind in FITTED.items():
        value = getattr(model, kind).__new__(getattr(model, kind))
        value.__dict__.update(plant[name])
        rebuilt[name] = value
    return rebuilt


def load_inputs():
    with open(os.environ[INPUTS], "rb") as source:
        inputs = pickle.load(source)
    inputs["plant"] = unpacked(inputs["plant"])
    return inputs


@cocotb.test()
async def relock_sequence(dut):
    """Power-up with the Kvco table, then 3.9 to 4.1 GHz and back, computed and then searched."""
    inputs = load_inputs()
    bench = Bench(dut, **inputs["plant"])
    await bench.start()
    results = {"relocks": []}
    if not await bench.power_up(LOW_N):
        raise RelockError("no lock after power-up at 3.9 GHz")
    results["table_edges"] = bench.releases[0]
    for search in (False, True):
        if search:
            await bench.write(CTRL, control_word(search=True))
            if not await bench.settle():
                raise RelockError("no lock after the change to search mode")
        for n in (HIGH_N, LOW_N):
            results["relocks"].append({"search": search, "n": n} | await bench.relock(n))
    Path(os.environ[INPUTS]).with_suffix(".json").write_text(json.dumps(results, indent=1))


def simulate(folder, module, testcase, inputs, taps=TAPS):
    """Build the logic top and run one cocotb test of module around the inputs; returns the JSON it wrote."""
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            raise RelockError(f"{tool} is not installed")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    source = folder / f"{testcase}.pkl"
    result = source.with_suffix(".json")
    result.unlink(missing_ok=True)
    with open(source, "wb") as sink:
        pickle.dump(inputs | {"plant": packed(inputs["plant"])}, sink)
    runner = get_runner("icarus")
    build = folder / "build"
    runner.build(sources=sorted((ROOT / "rtl").glob("*.sv")), hdl_toplevel=TOP, build_dir=build,
                 parameters={"TAPS": taps}, timescale=("1ns", "1ps"), always=True,
                 log_file=folder / "build.log")
    path = os.pathsep.join([str(ROOT), os.environ.get("PYTHONPATH", "")])
    log = folder / f"{testcase}.log"
    # the runner exits the process when a test fails, so that exit is turned back into an error here
    try:
        results = runner.test(hdl_toplevel=TOP, test_module=module, testcase=testcase, build_dir=build,
                              test_dir=folder, extra_env={"PYTHONPATH": path, INPUTS: str(source)}, seed=1,
                              results_xml=str(folder / f"{testcase}.xml"), log_file=log)
        total, failed = get_results(results)
    except SystemExit:
        total, failed = 1, 1
    if total != 1 or failed or not result.exists():
        raise RelockError(f"the cocotb test {testcase} failed; see {log}")
    return json.loads(result.read_text())


def figures(results):
    """Worse direction in each mode, and the largest code distance between the modes at each target.

    A relock still outside the limit when its record ends counts as the record's length, which fails
    the limit and is printed as a bound."""
    relocks = results["relocks"]
    out = {}
    for search, name in ((False, "computed"), (True, "search")):
        times = [entry["time"] if entry["time"] is not None else entry["record"]
                 for entry in relocks if entry["search"] == search]
        if len(times) != 2 or not all(math.isfinite(time) and time > 0 for time in times):
            raise RelockError(f"the {name} relocks are missing or garbled")
        out[f"relock_{name}_us"] = max(times) * 1e6
    codes = {}
    for entry in relocks:
        codes.setdefault(entry["n"], {})[entry["search"]] = entry["code"]
    if not codes or any(len(pair) != 2 for pair in codes.values()):
        raise RelockError("a target lacks a computed or a searched code")
    out["code_error_steps"] = max(abs(pair[True] - pair[False]) for pair in codes.values())
    return out


def check_plant(tank, filter, pump, tap, delay, vdd, trimmed_tail):
    for name, value in (("tap", tap), ("vdd", vdd)):
        if not (isinstance(value, (float, int)) and math.isfinite(value) and value > 0):
            raise RelockError(f"{name} must be a positive number, not {value!r}")
    if not (isinstance(delay, (float, int)) and math.isfinite(delay) and delay >= 0):
        raise RelockError(f"the divider delay must be a number of zero or more, not {delay!r}")
    if not (isinstance(trimmed_tail, (int, np.integer)) and 0 <= trimmed_tail < 15):
        raise RelockError(f"the trimmed tail code must lie within 0 to 14, not {trimmed_tail!r}")
    for value, kind in zip((tank, filter, pump), FITTED.values()):
        if type(value).__name__ != kind:
            raise RelockError(f"the plant needs a fitted {kind.lower()}, not {type(value).__name__}")
    ends = [float(tank(code, 0.5 * vdd)) for code in (0, 31)]
    if not all(math.isfinite(value) and value > 0 for value in ends):
        raise RelockError("the tank gives no frequency at mid-supply")


def relock(tank, filter, pump, tap, delay, vdd, trimmed_tail, folder, taps=TAPS):
    """Relock figures of the logic top around the model at one corner, with every relock printed."""
    check_plant(tank, filter, pump, tap, delay, vdd, trimmed_tail)
    inputs = {"plant": {"tank": tank, "filter": filter, "pump": pump, "tap": tap, "delay": delay, "vdd": vdd,
                        "trimmed_tail": trimmed_tail, "taps": taps}}
    results = simulate(folder, "tanfrac.relock", "relock_sequence", inputs, taps)
    for entry in results["relocks"]:
        mode = "search" if entry["search"] else "computed"
        time = (f"{entry['time'] * 1e6:.3f} us" if entry["time"] is not None
                else f"not within 10 ppm by the record's end, counted as {entry['record'] * 1e6:.2f} us")
        print(f"relock {mode} to {entry['n'] * model.FREF / 1e9:.4f} GHz: {time}, release "
              f"{entry['release'] * 1e6:.3f} us, code {entry['code']}, lock level {entry['level']:.3f} VDD, "
              f"largest error over the last {SETTLED} windows {entry['wander'] * 1e6:.1f} ppm")
    return figures(results)
