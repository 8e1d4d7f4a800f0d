import copy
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

from tanfrac import model, spice

ROOT = Path(__file__).resolve().parent.parent
TOP = "tanfrac_logic"
TAPS = 40
INPUTS = "TANFRAC_RELOCK_INPUTS"

SP0, CTRL, GUARD, INDEX, PUMP_TABLE, KVCO, STATUS = 0, 4, 6, 7, 8, 9, 10
PRESET = 16
LOW_N, HIGH_N = 24.96, 26.24

WINDOW = 32
LONG_WINDOW = 256
LIMIT = 10e-6
OBSERVED = 2400
SETTLED = 640
TABLE_CYCLES = 150000
LOCK_CYCLES = 6000

# fb edges from the register's MASH 1-1-1 to the logic's p, found by the modulator's test
MASH_LATENCY = 3

# edges of each clock that the logic's reset synchronisers hold its domain in reset after rst_n rises
REF_RESET_EDGES = 2
FB_RESET_EDGES = 2

# reference cycles run ahead of the release, so that the reference loop is locked when the compared
# record begins; the filter's slowest time constant is under 1 us
RUN_IN_CYCLES = 4000

# hold settling run: start level, hold edge and the band that counts as settled
HOLD_START = 0.2
HOLD_EDGE = 5e-9
HOLD_BAND = 2e-3
LADDER_STEPS = (0, 5, 10, 15)

# sim time between an fb edge and the read of the p that it clocks out, in ps
FB_PULSE_PS = 5

# oscillator cycles from a divider restart to its first fb edge that the logic's restart modulus assumes
RESTART_CYCLES = 32


class RelockError(RuntimeError):
    pass


class RelockMissed(RelockError):
    """The logic did not lock or relock around the plant: an outcome that fails the relock rows."""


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


def record(phases, edges=None):
    phases = np.asarray(phases, dtype=float)
    if phases.ndim != 1 or not np.all(np.isfinite(phases)) or (edges is not None and phases.size != edges):
        raise RelockError("the phase record is garbled")
    return phases


def window_errors(phases, start, target, window=WINDOW):
    """Relative error of the mean frequency over each window of reference edges that ends after start + window."""
    phases = record(phases)
    if not 0 <= start < phases.size - window:
        raise RelockError(f"the phase record holds {phases.size} edges, too few after edge {start}")
    ends = np.arange(start + window, phases.size)
    return ends, (phases[ends] - phases[ends - window]) / (window * model.PERIOD) / target - 1


def relock_edge(phases, reference, start, target, window=WINDOW, long_window=LONG_WINDOW, limit=LIMIT,
                settled=SETTLED):
    """Reference edge that ends the relock.

    phases are oscillator cycles at consecutive reference edges from the relock run, and reference
    the same from the plant locked at target under the reference modulator sequence. The relock ends
    at the first window after start after which every window's mean frequency, less the reference's
    over the same edges, stays within limit of target, and from which every long window's own mean
    frequency stays within limit of target. The difference takes the modulator's pattern out, and the
    long windows catch a wrong ratio that both records would share. A relock that leaves fewer than
    settled edges before the record's end has not ended.
    """
    phases = record(phases)
    reference = record(reference, phases.size)
    if settled < long_window:
        raise RelockError(f"a settled span of {settled} edges holds no window of {long_window}")
    ends, errors = window_errors(phases, start, target, window)
    locked = window_errors(reference, start, target, window)[1]
    outside = np.nonzero(np.abs(errors - locked) > limit)[0]
    edge = int(ends[0]) if not outside.size else int(ends[outside[-1]]) + 1
    if edge < phases.size - long_window:
        ends, errors = window_errors(phases, edge, target, long_window)
        outside = np.nonzero(np.abs(errors) > limit)[0]
        if outside.size:
            edge = int(ends[outside[-1]]) - long_window + 1
    if edge > phases.size - 1 - settled:
        raise RelockError(f"not within {limit * 1e6:.0f} ppm of {target / 1e9:.4f} GHz "
                          f"{settled} edges before the record ends")
    return edge


def worst_error(phases, start, target, window=WINDOW):
    """Largest absolute error of the mean frequency over the windows that begin at start or later."""
    errors = window_errors(phases, start, target, window)[1]
    return float(np.max(np.abs(errors)))


class Playback:
    """Modulus offsets played in order, for a loop divided by a sequence made elsewhere."""

    def __init__(self, offsets):
        self.offsets = [int(value) for value in offsets]
        if not self.offsets:
            raise RelockError("no moduli to play")
        self.index = 0
        self.p = self.offsets[0]

    def clock(self):
        self.index += 1
        if self.index >= len(self.offsets):
            raise RelockError("the reference loop ran past its moduli")
        self.p = self.offsets[self.index]
        return self.p


def locked_phases(tank, filter, pump, code, pump_code, delay, target, cycles, edges):
    """Oscillator cycles at each reference edge of the plant locked at target, divided by cycles
    (whole moduli, one for each fb cycle), edges reference edges long.

    The loop starts at the code's lock level with its first fb edge on reference edge 1, so that
    fb cycle i ends near reference edge i + 1.
    """
    vtune = tank.vtune_for(code, target)
    if vtune is None:
        raise RelockError(f"code {code} does not reach {target / 1e9:.4f} GHz")
    loop = model.EdgeLoop(tank, filter, pump, code, pump_code, delay, vtune)
    loop.mash = Playback([value - 16 for value in cycles[1:]])
    loop.count = float(16 + loop.mash.p)
    loop.phase = loop.count - float(tank(code, vtune)) * (model.PERIOD - delay)
    phases = [loop.phase]
    for index in range(edges - 1):
        loop.run_until((index + 1) * model.PERIOD + 1e-15)
        phases.append(loop.phase)
    return np.array(phases)


def hold_tau(time, vctrl, zero, start, edge=HOLD_EDGE, band=HOLD_BAND):
    """Time constant of an exponential that settles from start to the final level within band when
    both vctrl and C1's node do, counted from the hold edge."""
    time, vctrl, zero = (np.asarray(values, dtype=float) for values in (time, vctrl, zero))
    if time.ndim != 1 or time.size < 20 or vctrl.shape != time.shape or zero.shape != time.shape \
            or not np.all(np.isfinite(np.concatenate([time, vctrl, zero]))) or np.any(np.diff(time) <= 0):
        raise RelockError("the hold run's waveform is garbled")
    final = vctrl[-1]
    if abs(final - start) < 10 * band:
        raise RelockError("the hold run did not move vctrl")
    outside = np.nonzero((np.abs(vctrl - final) > band) | (np.abs(zero - final) > band))[0]
    if not outside.size or time[outside[-1]] <= edge or time[outside[-1]] > time[0] + 0.8 * (time[-1] - time[0]):
        raise RelockError("the hold run did not settle within its record, or moved before hold")
    return float((time[outside[-1]] - edge) / math.log(abs(final - start) / band))


def ladder_levels(measured):
    """All 16 hold levels from the measured steps, by the cubic through them.

    The ladder is resistive and its buffer's error grows smoothly with the level, so four steps hold
    the rest within a fraction of a millivolt, and each operating point costs seconds.
    """
    steps = sorted(measured)
    levels = [measured[step] for step in steps]
    if len(steps) != 4 or not all(math.isfinite(level) for level in levels):
        raise RelockError(f"the hold deck gave ladder levels {measured}")
    return [float(value) for value in np.polyval(np.polyfit(steps, levels, 3), np.arange(16))]


def plant_levels(settings, folder, load):
    """The hold ladder, hold settling, window comparator levels and late-code sample delays at the corner,
    from the model's short decks of the pump, filter, window and sample delay cells."""
    folder = Path(folder)
    vdd = settings["vdd"]
    values = spice.measures(model.simulate(settings, folder / "hold", "hold", {"cload": load}))
    ladder = ladder_levels({step: values.get(f"ladder_{step}", math.nan) for step in LADDER_STEPS})
    data = np.loadtxt(folder / "hold" / "hold.txt", ndmin=2)
    if data.shape[1] != 3:
        raise RelockError(f"hold.txt has {data.shape[1]} columns, not 3")
    tau = hold_tau(data[:, 0], data[:, 1], data[:, 2], HOLD_START * vdd)
    values = spice.measures(model.simulate(settings, folder / "vwin", "vwin", {}))
    window = tuple(values.get(name, math.nan) for name in ("high_on_v", "high_off_v", "low_on_v", "low_off_v"))
    values = spice.measures(model.simulate(settings, folder / "smpdly", "smpdly", {}))
    delays = [values.get(f"sample_delay_{code}", math.nan) for code in range(4)]
    return checked_levels({"ladder": ladder, "hold_tau": tau, "window": window,
                           "late": [delay - delays[0] for delay in delays]}, vdd)


def checked_levels(levels, vdd):
    ladder, window, late = levels["ladder"], levels["window"], levels["late"]
    numbers = list(ladder) + list(window) + list(late) + [levels["hold_tau"]]
    if len(ladder) != 16 or len(window) != 4 or len(late) != 4 or not all(math.isfinite(value) for value in numbers):
        raise RelockError("a plant level is missing or not a number")
    if np.any(np.diff(ladder) <= 0) or not 0 < ladder[0] < ladder[-1] < vdd:
        raise RelockError("the hold ladder does not rise within the supply")
    high_on, high_off, low_on, low_off = window
    if not 0 < low_on < low_off < high_off < high_on < vdd:
        raise RelockError("the window's levels are out of order")
    if not 0 < late[1] < late[2] < late[3] < 2e-9 or not 0 < levels["hold_tau"] < 1e-6:
        raise RelockError("a late code's delay or the hold time constant is out of range")
    return levels


def legal(n_int, n_frac):
    return 19 <= n_int <= 27 if n_frac else 16 <= n_int <= 31


def restart_offset(n_int, n_frac, cycles=RESTART_CYCLES):
    """Modulus offset of the divider's cycle after its first edge from a restart, so that the two cycles
    together span two reference periods: round(2 N) - cycles - 16, held within 0 to 15."""
    return min(max(2 * n_int + ((n_frac + 2**22) >> 23) - cycles - 16, 0), 15)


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

    The plant's fb edges clock the logic, and the plant divides by the logic's p. The register's
    MASH 1-1-1, modelled here from the words written, is clocked by the same edges and takes the
    active set-point's ratio at each release. It gives the reference sequence and checks p.
    """

    def __init__(self, dut, tank, filter, pump, tap, delay, vdd, trimmed_tail, restart_cycles, taps=TAPS, levels=None):
        self.dut, self.vdd, self.tank = dut, vdd, tank
        loop = model.EdgeLoop(tank, filter, pump, PRESET, pump.code, delay, 0.5 * vdd)
        self.plant = model.Plant(loop, vdd, tap, trimmed_tail, taps=taps, levels=levels, restart_cycles=restart_cycles)
        self.pump, self.delay = pump, delay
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

        # the register's modulator, from reset
        self.registers = {SP0 + index: ratio_words(25.6) for index in range(4)}
        self.mash = model.Mash111(*self.registers[SP0])
        self.outputs = [self.mash.p]
        self.marks = []
        self.fb_edges = 0
        self.mismatches = 0
        self.edge_time = 0
        self.latest = 0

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

        # the reset synchroniser releases the registers on the second reference edge
        for _ in range(REF_RESET_EDGES + 1):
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
        sequencer = dut.sequencer
        reads = [dut.code, dut.icp, dut.hl, dut.hold, dut.tail, dut.smp, dut.smp_late, dut.div_rst, dut.cp_en,
                 dut.pfd_rst, sequencer.restart_wait, sequencer.ratio_int, sequencer.ratio_frac, dut.p, dut.cal_fail,
                 sequencer.other_active]
        outputs = [dut.win, dut.vc_hi, dut.vc_lo, dut.amp_hi]

        # the flags are written only when they change, which saves most of the simulator's writes
        written = [0, 0, 0, 0]
        while True:
            await RisingEdge(dut.ref_clk)
            await ReadOnly()
            self.edge_time = round(get_sim_time("ps"))
            self.latest = self.edge_time + round(model.PERIOD * 1e12) - 4 * FB_PULSE_PS
            (code, icp, hl, hold, tail, smp, late, div_rst, cp_en, pfd_rst, restart_wait, ratio_int, ratio_frac, p,
             failing, other_active) = (int(handle.value) for handle in reads)
            hold, smp, div_rst, cp_en, failing = bool(hold), bool(smp), bool(div_rst), bool(cp_en), bool(failing)

            # the pfd's reset changes on the falling edge, so its second half comes from what it samples there
            pfd_reset = (bool(pfd_rst), hold or div_rst or bool(restart_wait))
            ratio = (ratio_int, ratio_frac)
            if failing and not self.failing:
                self.failures.append(self.edges)
            self.failing = failing
            if other_active:
                self.neighbour_edges.append(self.edges)
            await Timer(1, unit="ns")
            loop = self.loop
            if ratio != self.ratio:
                if self.ratio is not None and not hold:
                    self.closed_loop_ratio_changes += 1
                self.ratio = ratio
            loop.set_filter(self.leak_filter if self.leak_filter is not None and not hold else self.filter)
            if div_rst:
                self.restart = True
                self.plant.hold_divider()
            elif self.restart:
                self.restart = False
                self.releases.append(self.edges)
                self.release(p, code)
            if self.phase_kick:
                loop.phase += self.phase_kick
                self.phase_kick = 0.0
            start = loop.reference_edges * model.PERIOD
            walk = self.plant.walk(code, icp if cp_en else 0, hold=hold, hold_level=hl, tail=tail, smp=smp, late=late,
                                   pfd_reset=pfd_reset)
            try:
                moment = next(walk)
                while True:
                    moment = walk.send(await self.clock_fb(self.edge_time + (moment - start) * 1e12))
            except StopIteration as done:
                readings = done.value
            self.edges += 1
            self.phases.append(loop.phase)
            self.vctrl.append(self.vctrl_now())
            self.holds.append(hold)
            self.rails.append(readings["vc_hi"] or readings["vc_lo"])
            for index, name in enumerate(("win", "vc_hi", "vc_lo", "amp_hi")):
                value = int(readings[name])
                if value != written[index]:
                    outputs[index].value = value
                    written[index] = value
            if smp:
                dut.cnt_q.value = readings["cnt_q"]
                dut.tdc_t.value = readings["tdc_t"]

    def release(self, p, code):
        """div_rst falls: the register's modulator takes the active set-point's ratio, and the divider
        restarts with the logic's restart modulus for its second cycle."""
        self.mash.n_int, self.mash.n_frac = self.registers[SP0 + int(self.dut.setpoint.value)]
        offset = restart_offset(self.mash.n_int, self.mash.n_frac)
        self.marks.append({"edge": self.edges, "fb": self.fb_edges, "mash": copy.deepcopy(self.mash),
                           "cycle": len(self.loop.moduli), "restart": offset})
        if p != offset:
            self.mismatches += 1
        self.plant.restart(code, p)

    def check_p(self, p, edge):
        if edge - MASH_LATENCY >= 0 and p != self.outputs[edge - MASH_LATENCY]:
            self.mismatches += 1

    async def clock_fb(self, moment):
        """An fb edge at sim time moment in ps, kept after now and ahead of the next reference edge;
        returns the p that it clocks out of the logic."""
        dut = self.dut
        now = round(get_sim_time("ps"))
        moment = min(max(round(moment), now + 1), max(self.latest, now + 1))
        await Timer(moment - now, unit="ps")
        dut.fb.value = 1
        await Timer(FB_PULSE_PS, unit="ps")
        p = int(dut.p.value)
        dut.fb.value = 0
        self.fb_edges += 1
        self.outputs.append(self.mash.clock() if self.fb_edges > FB_RESET_EDGES else self.mash.p)
        self.check_p(p, self.fb_edges)
        return p

    def modulator_cycles(self, mark, count):
        """Whole moduli of the count fb cycles from a release on, from the register's modulator: the
        relock's own, and the reference sequence that runs into them at the new ratio."""
        last = mark["fb"] + count
        future = copy.deepcopy(self.mash)
        outputs = list(self.outputs)
        while len(outputs) <= last:
            outputs.append(future.clock())
        before = mark["mash"].before(RUN_IN_CYCLES + MASH_LATENCY + 2)

        def sequence(index):
            return before[len(before) - 1 - (mark["fb"] - index)] if index <= mark["fb"] else outputs[index]

        own = [16 + mark["restart"]] + [16 + outputs[mark["fb"] + cycle - MASH_LATENCY] for cycle in range(1, count)]
        reference = [16 + sequence(mark["fb"] + cycle - 1 - MASH_LATENCY) for cycle in range(-RUN_IN_CYCLES, count)]
        return own, reference

    def measure(self, taken, n, settled=SETTLED):
        """Relock figures of the record since the set-point write at edge taken, to ratio n."""
        marks = [mark for mark in self.marks if mark["edge"] > taken]
        if not marks:
            raise RelockError("no release after the set-point write")

        # a rail retry releases again, and the loop is compared from the last release
        mark = marks[-1]
        n_int, n_frac = self.registers[SP0 + int(self.dut.setpoint.value)]
        target = (n_int + n_frac / 2**24) * model.FREF
        if abs(target / model.FREF - n) > 1e-6:
            raise RelockError(f"the active set-point holds {target / model.FREF:.6f}, not the written {n}")
        phases = np.array(self.phases)
        count = phases.size - mark["edge"] + 2
        own, reference = self.modulator_cycles(mark, count)
        used = self.loop.moduli[mark["cycle"]:]
        if used != own[:len(used)]:
            raise RelockError("the plant's moduli are not the register's MASH 1-1-1 after the release")
        code, pump_code = int(self.dut.code.value), int(self.dut.icp.value)
        locked = locked_phases(self.tank, self.filter, self.pump, code, pump_code, self.delay, target, reference,
                               RUN_IN_CYCLES + phases.size - mark["edge"])
        first = mark["edge"] - RUN_IN_CYCLES
        aligned = np.empty(phases.size)
        aligned[max(first, 0):] = locked[max(-first, 0):]
        if first > 0:
            aligned[:first] = locked[0] - np.arange(first, 0, -1) * target * model.PERIOD
        out = {"release": (marks[0]["edge"] - taken) * model.PERIOD, "releases": len(marks),
               "record": (phases.size - 1 - taken) * model.PERIOD,
               "code": code, "level": float(np.mean(self.vctrl[-64:])) / self.vdd, "mismatches": self.mismatches}
        try:
            edge = relock_edge(phases, aligned, taken, target, settled=settled)
            out["time"] = (edge - taken) * model.PERIOD
        except RelockError as failure:
            out["time"], out["miss"] = None, str(failure)
            edge = phases.size - settled
        out["worst_ppm"] = worst_error(phases, edge, target) * 1e6
        tail = phases.size - settled
        difference = window_errors(phases, tail, target)[1] - window_errors(aligned, tail, target)[1]
        out["tail_difference_ppm"] = float(np.max(np.abs(difference))) * 1e6
        out["worst_long_ppm"] = worst_error(phases, min(edge, phases.size - LONG_WINDOW - 1), target,
                                            LONG_WINDOW) * 1e6
        return out

    async def write(self, address, data):
        """Register write; returns the reference edge that takes it."""
        dut = self.dut
        await FallingEdge(dut.ref_clk)
        dut.cfg_addr.value = address
        dut.cfg_wdata.value = data
        dut.cfg_we.value = 1
        taken = self.edges
        if SP0 <= address < SP0 + 4 and legal((data >> 24) & 0x1F, data & 0xFFFFFF):
            self.registers[address] = ((data >> 24) & 0x1F, data & 0xFFFFFF)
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
        """Write the active set-point and follow the loop for observed edges; the relock's figures."""
        taken = await self.write(SP0, setpoint_word(n))
        await self.until(lambda: self.edges >= taken + observed, observed + 8)
        if self.flag("cal_fail"):
            raise RelockError(f"cal_fail on the relock to N {n}")
        return self.measure(taken, n)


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
    try:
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
    except RelockError as failure:
        results["missed"] = f"{failure} at edge {bench.edges}, cal_fail {bench.flag('cal_fail')}"
    results["fb_edges"], results["mismatches"] = bench.fb_edges, bench.mismatches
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
        releases = [entry["release"] for entry in relocks if entry["search"] == search]
        if len(times) != 2 or not all(math.isfinite(time) and time > 0 for time in times + releases):
            raise RelockError(f"the {name} relocks are missing or garbled")
        out[f"relock_{name}_us"] = max(times) * 1e6
        out[f"release_{name}_us"] = max(releases) * 1e6
        out[f"retries_{name}"] = sum(entry["releases"] - 1 for entry in relocks if entry["search"] == search)
    codes = {}
    for entry in relocks:
        codes.setdefault(entry["n"], {})[entry["search"]] = entry["code"]
    if not codes or any(len(pair) != 2 for pair in codes.values()):
        raise RelockError("a target lacks a computed or a searched code")
    out["code_error_steps"] = max(abs(pair[True] - pair[False]) for pair in codes.values())
    return out


def check_plant(tank, filter, pump, tap, delay, vdd, trimmed_tail, restart_cycles):
    for name, value in (("tap", tap), ("vdd", vdd)):
        if not (isinstance(value, (float, int)) and math.isfinite(value) and value > 0):
            raise RelockError(f"{name} must be a positive number, not {value!r}")
    if not (isinstance(restart_cycles, (float, int)) and 16 <= restart_cycles <= 64):
        raise RelockError(f"the divider's restart must take 16 to 64 oscillator cycles, not {restart_cycles!r}")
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


def relock(tank, filter, pump, tap, delay, vdd, trimmed_tail, restart_cycles, folder, taps=TAPS, levels=None):
    """Relock figures of the logic top around the model at one corner, with every relock printed."""
    check_plant(tank, filter, pump, tap, delay, vdd, trimmed_tail, restart_cycles)
    inputs = {"plant": {"tank": tank, "filter": filter, "pump": pump, "tap": tap, "delay": delay, "vdd": vdd,
                        "trimmed_tail": trimmed_tail, "restart_cycles": restart_cycles, "taps": taps,
                        "levels": levels}}
    results = simulate(folder, "tanfrac.relock", "relock_sequence", inputs, taps)
    if "missed" in results:
        raise RelockMissed(results["missed"])
    if results.get("mismatches") != 0 or not results.get("fb_edges"):
        raise RelockError(f"the logic's p left the register's MASH 1-1-1 {results.get('mismatches')} times "
                          f"over {results.get('fb_edges')} fb edges")
    print(f"logic's p equal to the register's MASH 1-1-1 over {results['fb_edges']} fb edges")
    for entry in results["relocks"]:
        mode = "search" if entry["search"] else "computed"
        if entry["time"] is not None:
            time = (f"{entry['time'] * 1e6:.3f} us, then 32-cycle windows within {entry['worst_ppm']:.1f} ppm "
                    f"of the target")
        else:
            time = (f"not within 10 ppm by the record's end ({entry['miss']}), counted as "
                    f"{entry['record'] * 1e6:.2f} us, 32-cycle windows within {entry['worst_ppm']:.1f} ppm "
                    f"over the last {SETTLED} edges")
        print(f"relock {mode} to {entry['n'] * model.FREF / 1e9:.4f} GHz: {time} and 256-cycle windows within "
              f"{entry['worst_long_ppm']:.1f} ppm, release {entry['release'] * 1e6:.3f} us, code {entry['code']}, "
              f"lock level {entry['level']:.3f} VDD, last {SETTLED} windows within "
              f"{entry['tail_difference_ppm']:.2f} ppm of the reference run's")
    return figures(results)
