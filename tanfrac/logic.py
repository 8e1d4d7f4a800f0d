import json
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

import cocotb
import numpy as np

from tanfrac import model, relock, synthesis
from tanfrac.relock import CTRL, GUARD, INDEX, KVCO, PUMP_TABLE, SP0, STATUS, control_word, setpoint_word

ROOT = Path(__file__).resolve().parent.parent

RESET_SOURCES = synthesis.LOGIC_SOURCES + ["tb/reset_tb.sv"]

# synthetic plant: 4.30 GHz at code 0 down to 3.70 GHz at code 31, about 87 MHz/V, 54 ps taps
TOP_HZ, BOTTOM_HZ = 4.30e9, 3.70e9
VARACTOR = 0.06
VDD = 1.2
TAP = 54e-12
DELAY = 300e-12
TRIMMED_TAIL = 8
RESTART_CYCLES = 32.0

# plant ladder, vdd (0.3 + 0.4 step / 15), and the steps of the Kvco table's points
LADDER_POINTS = (0, 4, 11, 15)

OBSERVED = 1600
SETTLED = 320
RELEASE_CYCLES = 6000
LOCK_CYCLES = 3000
LEAK_OHMS = 200.0

# the post divider's ratio for each {s1, s0} (cells/postdiv.spice), and the frequency plan's ratio of each set-point
POSTDIV_RATIO = {0b00: 2, 0b01: 3, 0b10: 5, 0b11: 6}
PLAN_RATIO = (2, 3, 5, 6)
DRIFT_HZ = -45e6
KICK_CYCLES = 6


class LogicError(RuntimeError):
    pass


def synthetic_frequency(code, share):
    top, bottom = TOP_HZ ** -2, BOTTOM_HZ ** -2
    return (top + (bottom - top) * code / 31 - VARACTOR * top * (share - 0.5)) ** -0.5


def synthetic_plant():
    points = [(code, 0.5, synthetic_frequency(code, 0.5)) for code in model.BIT_CODES]
    points += [(model.PRESET_CODE, share, synthetic_frequency(model.PRESET_CODE, share))
               for share in model.FIT_VTUNE if share != 0.5]
    points += [(code, share, synthetic_frequency(code, share)) for code in model.EDGE_CODES for share in (0.2, 0.8)]
    offsets = np.array([-0.6, -0.3, -0.1, 0, 0.1, 0.3, 0.6]) * 1e-9
    return {"tank": model.Tank(points, VDD), "filter": model.Filter(13e3, 60e-12, 1.5e-12, 8e3, 1.2e-12),
            "pump": model.Pump(offsets, 125e-6 * offsets, 25, 0.2e-9), "tap": TAP, "delay": DELAY, "vdd": VDD,
            "trimmed_tail": TRIMMED_TAIL, "restart_cycles": RESTART_CYCLES, "taps": relock.TAPS}


def ladder(step):
    return VDD * (0.3 + 0.4 * step / 15)


def table_entry(tank, code, level):
    """Kvco table entry in 1/256 divided periods per 64 reference cycles and ladder step."""
    low, high = LADDER_POINTS[level], LADDER_POINTS[level + 1]
    step = (float(tank(code, ladder(high))) - float(tank(code, ladder(low)))) / (high - low)
    return step / 2 * 64 * model.PERIOD * 256


def lock_levels(tank, frequency):
    levels = {}
    for code in range(32):
        level = tank.vtune_for(code, frequency)
        if level is not None:
            levels[code] = level / VDD
    return levels


class Checks:
    def __init__(self, dut):
        self.dut = dut
        self.entries = []

    def check(self, ok, name, detail=""):
        self.entries.append({"name": name, "ok": bool(ok), "detail": detail})
        if not ok:
            self.dut._log.warning(f"miss: {name} {detail}")


class LogicBench:
    def __init__(self, dut, plant):
        self.dut = dut
        self.bench = relock.Bench(dut, **plant)
        self.tank = plant["tank"]
        self.checks = Checks(dut)
        self.check = self.checks.check
        self.relocks = []

    def flag(self, name):
        return self.bench.flag(name)

    async def status(self):
        return await self.bench.read(STATUS)

    async def released(self, since):
        """Wait for the release that follows edge since, or cal_fail."""
        bench = self.bench
        failed = lambda: any(edge > since for edge in bench.failures)
        done = await bench.until(lambda: failed() or any(edge > since for edge in bench.releases), RELEASE_CYCLES)
        return done and not failed()

    async def expected_pump(self):
        code = int(self.dut.code.value)
        level = self.dut.sequencer.chosen_level.value.to_signed()
        column = 0 if level < 76 else 2 if level > 164 else 1
        await self.bench.write(INDEX, code | (column << 5))
        kvco = await self.bench.read(KVCO) & 0xFFF
        entry = await self.bench.read(PUMP_TABLE)
        nominal, pump = (entry >> 16) & 0xFFF, entry & 0x3F
        ratio = ((int(self.dut.sequencer.ratio_int.value) << 8) | (int(self.dut.sequencer.ratio_frac.value) >> 16)) / 256
        if kvco <= 0 or kvco >= 2048:
            return None
        return int(np.floor(pump * ratio / 25.6 * nominal / kvco + 0.5))

    async def relock(self, name, n, pin=None, search=False):
        """A relock to ratio n, through the active set-point or by moving the set-point pin."""
        bench, dut = self.bench, self.dut
        if pin is None:
            taken = await bench.write(SP0 + int(dut.setpoint.value), setpoint_word(n))
        else:
            await bench.write(SP0 + pin, setpoint_word(n, 1))
            taken = bench.edges
            dut.setpoint.value = pin
        neighbours = len(bench.neighbour_edges)
        released = await self.released(taken)
        self.check(released, f"{name}: released", f"cal_fail {int(self.flag('cal_fail'))}")
        if not released:
            return None
        levels = lock_levels(self.tank, n * model.FREF)
        locked = await bench.until(lambda: self.flag("lock"), LOCK_CYCLES)
        self.check(locked, f"{name}: lock")
        if not locked:
            return None
        code = int(dut.code.value)
        expected = await self.expected_pump()
        icp = int(dut.icp.value)
        self.check(icp == expected, f"{name}: pump code", f"{icp}, the tables give {expected}")
        await bench.until(lambda: bench.edges >= taken + OBSERVED, OBSERVED + 8)
        level = float(np.mean(bench.vctrl[-64:])) / VDD
        self.check(0.25 <= level <= 0.75, f"{name}: lock level", f"{level:.3f} VDD on code {code}")
        best = min(levels, key=lambda key: abs(levels[key] - 0.5)) if levels else None
        near = best is not None and code in levels and abs(levels[code] - 0.5) <= abs(levels[best] - 0.5) + 0.05
        self.check(near, f"{name}: code", f"{code}, nearest mid-supply {best}")
        releases = [edge for edge in bench.releases if edge > taken]
        self.check(len(releases) == 1, f"{name}: one release", f"{len(releases)}")
        release = (releases[0] - taken) * model.PERIOD if releases else None
        try:
            figures = bench.measure(taken, n, settled=SETTLED)
            time = figures["time"]
            self.check(time is not None, f"{name}: within 10 ppm", figures.get("miss", ""))
        except relock.RelockError as failure:
            time = None
            self.check(False, f"{name}: within 10 ppm", str(failure))
        measured = len(bench.neighbour_edges) > neighbours
        self.relocks.append({"name": name, "n": n, "code": code, "level": level, "time": time, "release": release,
                             "neighbour": measured, "search": search})
        dut._log.info(f"{name}: N {n:.4f}, code {code} (best {best}), level {level:.3f} VDD, icp {icp}, "
                      f"relock {time * 1e6 if time else float('nan'):.3f} us, neighbour window {measured}")
        return code

    async def refused(self, name, n):
        bench = self.bench
        before = await bench.read(SP0 + 2)
        await bench.write(SP0 + 2, setpoint_word(n, 1))
        self.check(await bench.read(SP0 + 2) == before, f"registers: N {n} refused")
        self.check(await self.status() & 0b100, f"registers: refused flag after N {n}")

    async def registers(self):
        bench = self.bench
        self.check(await bench.read(SP0) == setpoint_word(25.6, 0), "registers: SP0 after reset")
        for setpoint, planned in enumerate(PLAN_RATIO):
            field = (await bench.read(SP0 + setpoint)) >> 29 & 0b11
            self.check(POSTDIV_RATIO[field] == planned, f"registers: SP{setpoint} post divider after reset",
                       f"field {field:#04b} divides by {POSTDIV_RATIO[field]}, the plan by {planned}")
        self.check(await bench.read(CTRL) == 16 << 2, "registers: CTRL after reset")
        guard = await bench.read(GUARD)
        self.check(guard == (2 << 8) | 1, "registers: GUARD after reset, 256-cycle Kvco windows", f"{guard:#x}")
        await self.refused("n_int 28 with a fraction", 28.25)
        await self.refused("n_int 18 with a fraction", 18.5)
        await self.refused("n_int 15", 15.0)
        for n in (19.75, 27.5, 16.0, 31.0):
            await bench.write(SP0 + 2, setpoint_word(n, 1))
            self.check(await bench.read(SP0 + 2) == setpoint_word(n, 1), f"registers: N {n} accepted")
        self.check(not await self.status() & 0b100, "registers: refused flag cleared")
        await bench.write(INDEX, 3)
        original = await bench.read(PUMP_TABLE)
        await bench.write(PUMP_TABLE, (200 << 16) | 33)
        self.check(await bench.read(PUMP_TABLE) == (200 << 16) | 33, "registers: PUMP_TABLE read-back")
        await bench.write(PUMP_TABLE, original)
        self.check(await bench.read(PUMP_TABLE) == original, "registers: PUMP_TABLE restored")
        await bench.write(KVCO, 0x7FF)
        self.check(await bench.read(KVCO) == 0, "registers: KVCO read-only")
        status = await self.status()
        self.check(status & 0b11 == 0, "registers: lock and cal_fail clear after reset", f"{status:#x}")
        await bench.write(SP0 + 2, setpoint_word(25.6, 1))

    async def power_up(self):
        bench, dut = self.bench, self.dut
        await bench.write(CTRL, control_word())
        filled = await bench.until(lambda: bool(int(dut.sequencer.table_ready.value)) or self.flag("cal_fail"),
                                   relock.TABLE_CYCLES)
        self.check(filled and (await bench.read(KVCO)) >> 31, "power-up: Kvco table filled",
                   f"after {bench.edges} edges")
        dut._log.info(f"Kvco table filled after {bench.edges} edges")
        worst, where = 0.0, None
        for code in range(32):
            for level in range(3):
                await bench.write(INDEX, code | (level << 5))
                entry = (await bench.read(KVCO)) & 0xFFF
                entry = entry - 4096 if entry >= 2048 else entry
                expected = table_entry(self.tank, code, level)
                error = abs(entry - expected) / expected
                if error > worst:
                    worst, where = error, (code, level, entry, expected)
        self.check(worst < 0.05, "power-up: every Kvco table entry within 5 %",
                   f"worst {100 * worst:.2f} % at code {where[0]}, level {where[1]}: {where[2]} against {where[3]:.1f}")
        locked = await bench.until(lambda: self.flag("lock") or self.flag("cal_fail"), relock.LOCK_CYCLES)
        self.check(locked and self.flag("lock"), "power-up: lock at 4.0 GHz")
        self.check(int(dut.tail.value) == TRIMMED_TAIL + 1, "power-up: swing trim ends on the first code over the swing",
                   f"tail {int(dut.tail.value)}")
        delays = bench.restart_delays
        self.check(bool(delays) and all(1.4 * 6.4 < delay < 1.6 * 6.4 for delay in delays),
                   "power-up: PFD released a reference cycle and a half after the divider restart", f"{delays}")
        self.check(self.flag("postdiv_en") and self.flag("cp_en"), "power-up: post divider and pump enabled in lock")

    async def lock_loss(self):
        bench, dut = self.bench, self.dut
        bench.phase_kick = KICK_CYCLES
        start = bench.edges
        fell = await bench.until(lambda: not self.flag("lock"), 16)
        self.check(fell, "loss of lock: lock falls after a phase step of six oscillator cycles")
        back = await bench.until(lambda: self.flag("lock"), LOCK_CYCLES)
        self.check(back, "loss of lock: lock returns")
        self.check(not any(bench.holds[start:]), "loss of lock: the loop stays released without a rail")

    async def drift(self):
        bench, dut = self.bench, self.dut
        first = int(dut.code.value)
        start = bench.edges
        bench.drift(DRIFT_HZ)
        held = await bench.until(lambda: self.flag("hold"), 2000)
        self.check(held, "rail retry: hold after the drift rails vctrl")
        railed = next((edge for edge in range(start, len(bench.rails)) if bench.rails[edge]), None)
        holding = next((edge for edge in range(start, len(bench.holds)) if bench.holds[edge]), None)
        late = None if railed is None or holding is None else holding - railed
        self.check(late is not None and 16 <= late <= 21, "rail retry: hold 16 reference cycles after the rail",
                   f"{late} cycles")
        released = await self.released(start)
        locked = released and await bench.until(lambda: self.flag("lock"), LOCK_CYCLES)
        self.check(locked and int(dut.code.value) != first, "rail retry: relock on a new code",
                   f"code {first} to {int(dut.code.value)}")
        start = bench.edges
        bench.drift(0.0)
        released = await self.released(start)
        locked = released and await bench.until(lambda: self.flag("lock"), LOCK_CYCLES)
        self.check(locked, "rail retry: relock after the drift returns")

    async def leak(self, mode, search):
        bench, dut = self.bench, self.dut
        bench.leak(LEAK_OHMS)
        failed = await bench.until(lambda: self.flag("cal_fail"), 4 * RELEASE_CYCLES)
        status = await self.status()
        releases = len(bench.releases)
        self.check(failed and self.flag("hold") and (status >> 25) & 0b11 == 2,
                   f"{mode}: two retries, then cal_fail with hold on a leaking filter",
                   f"cal_fail {int(failed)}, retries {(status >> 25) & 0b11}")
        await bench.cycles(400)
        self.check(self.flag("cal_fail") and self.flag("hold") and self.flag("div_rst") and len(bench.releases) == releases,
                   f"{mode}: hold kept after cal_fail")
        bench.leak(None)
        start = await bench.write(CTRL, control_word(search=search))
        released = await self.released(start)
        locked = released and await bench.until(lambda: self.flag("lock"), LOCK_CYCLES)
        self.check(locked and not self.flag("cal_fail"), f"{mode}: a CTRL write restarts after cal_fail")

    async def beyond(self, name, n):
        bench = self.bench
        taken = await bench.write(SP0 + int(self.dut.setpoint.value), setpoint_word(n))
        failed = await bench.until(lambda: self.flag("cal_fail"), RELEASE_CYCLES)
        self.check(failed and self.flag("hold") and not self.flag("lock"), f"{name}: cal_fail with hold")
        await bench.cycles(400)
        self.check(self.flag("cal_fail") and self.flag("hold") and self.flag("div_rst") and self.flag("pfd_rst")
                   and not [edge for edge in bench.releases if edge > taken], f"{name}: hold kept after cal_fail")

    def band_targets(self, band):
        """Three quarters of a step past band's mid-supply frequency, toward each neighbour."""
        here = float(self.tank(band, 0.5 * VDD))
        above, below = float(self.tank(band - 1, 0.5 * VDD)), float(self.tank(band + 1, 0.5 * VDD))
        return (here + 0.75 * (above - here)) / model.FREF, (here - 0.75 * (here - below)) / model.FREF


@cocotb.test()
async def logic_bench(dut):
    inputs = relock.load_inputs()
    bench = LogicBench(dut, inputs["plant"])
    await bench.bench.start()

    # registers
    await bench.registers()

    # power-up with the Kvco table
    await bench.power_up()

    # computed acquisition on the frequency plan
    above, below = bench.band_targets(16)
    for name, n in (("computed 4.1 GHz", 26.24), ("computed same frequency", 26.24), ("computed 3.9 GHz", 24.96),
                    ("computed 4.0 GHz", 25.6), ("computed integer ratio", 25.0),
                    ("computed half-integer window", 25.125), ("computed above band 16", above),
                    ("computed below band 16", below)):
        await bench.relock(name, n)
    await bench.relock("set-point pin to SP1", 26.0, pin=1)
    bench.check(int(dut.postdiv_sel.value) == 1, "set-point pin to SP1: post divider field", f"{int(dut.postdiv_sel.value)}")
    await bench.beyond("computed beyond the top band", 27.9)
    await bench.relock("computed back in range", 25.6)

    # lock, loss of lock and the rail timer
    await bench.lock_loss()
    await bench.drift()
    await bench.leak("computed rail timer", search=False)

    # band search
    start = await bench.bench.write(CTRL, control_word(search=True))
    released = await bench.released(start)
    bench.check(released and await bench.bench.until(lambda: bench.flag("lock"), LOCK_CYCLES), "search: lock after CTRL")
    for name, n in (("search 4.1 GHz", 26.24), ("search 3.9 GHz", 24.96), ("search above band 16", above),
                    ("search below band 16", below)):
        await bench.relock(name, n, search=True)
    measured = [entry["neighbour"] for entry in bench.relocks if entry["name"] == "search below band 16"]
    bench.check(measured and measured[-1], "search below band 16: ends with the neighbour's window")
    await bench.beyond("search beyond the bottom band", 22.0)
    await bench.relock("search back in range", 25.6, search=True)
    await bench.leak("search rail timer", search=True)

    # forced code
    start = await bench.bench.write(CTRL, control_word(force_code=14))
    await bench.released(start)
    bench.check(int(dut.code.value) == 14, "forced code", f"{int(dut.code.value)}")

    bench.check(bench.bench.closed_loop_ratio_changes == 0, "modulator word changes only in hold",
                f"{bench.bench.closed_loop_ratio_changes} changes with the loop closed")
    bench.check(bench.bench.fb_edges > 0 and bench.bench.mismatches == 0,
                "modulator: p equal to the register's MASH 1-1-1 at every fb edge",
                f"{bench.bench.mismatches} differ over {bench.bench.fb_edges} fb edges")

    Path(os.environ[relock.INPUTS]).with_suffix(".json").write_text(
        json.dumps({"checks": bench.checks.entries, "relocks": bench.relocks}, indent=1))


def failures(results):
    checks = results.get("checks") if isinstance(results, dict) else None
    if not checks or not all(isinstance(entry, dict) and {"name", "ok"} <= entry.keys() for entry in checks):
        raise LogicError("the logic bench wrote no checks")
    return [entry for entry in checks if not entry["ok"]], len(checks)


def run_bench(folder):
    try:
        return relock.simulate(folder, "tanfrac.logic", "logic_bench", {"plant": synthetic_plant()})
    except relock.RelockError as failure:
        raise LogicError(str(failure)) from failure


def reset_unknowns(output):
    counts = re.findall(r"^reset_unknowns = (\d+)$", output, re.MULTILINE)
    if len(counts) != 1:
        raise LogicError(f"the reset bench printed {len(counts)} counts of unknown outputs, not one")
    return int(counts[0])


def run_reset(folder):
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            raise LogicError(f"{tool} is not installed")
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "reset_tb.vvp"
    sources = [str(ROOT / name) for name in RESET_SOURCES]
    built = subprocess.run(["iverilog", "-g2012", "-o", str(image), *sources], capture_output=True, text=True,
                           cwd=ROOT)
    if built.returncode != 0:
        raise LogicError("iverilog failed on the reset bench:\n" + built.stderr[-2000:])
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=folder, timeout=600)
    (folder / "reset.log").write_text(result.stdout + result.stderr)
    return reset_unknowns(result.stdout)


def main():
    if "SIGNOFF_DIR" not in os.environ:
        raise LogicError("SIGNOFF_DIR is not set; the bench runs under signoff")
    folder = Path(os.environ["SIGNOFF_DIR"])
    print(f"reset_unknowns = {run_reset(folder / 'reset')}")

    results = run_bench(folder / "bench")
    for entry in results["relocks"]:
        time = f"{entry['time'] * 1e6:.3f} us" if entry["time"] is not None else "not within 10 ppm"
        release = f"{entry['release'] * 1e6:.3f} us" if entry["release"] is not None else "none"
        print(f"{entry['name']}: code {entry['code']}, lock level {entry['level']:.3f} VDD, release {release}, "
              f"relock {time}")
    misses, total = failures(results)
    for entry in misses:
        print(f"miss: {entry['name']} {entry['detail']}".rstrip())
    print(f"checks = {total}")
    print(f"failures = {len(misses)}")
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"cpu_s = {sum(entry.ru_utime + entry.ru_stime for entry in usage):.0f}")


if __name__ == "__main__":
    try:
        main()
    except (LogicError, subprocess.TimeoutExpired) as failure:
        print(f"logic bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
