import math
import resource
import sys
from pathlib import Path

import numpy as np
from scipy import optimize, signal
from scipy.interpolate import PchipInterpolator

from tanfrac import fit, loopmeasure, spice, tdc, waves
from tanfrac import loop as loop_bench
from tanfrac import relock

FREF = 156.25e6
PERIOD = 1 / FREF
BOLTZMANN = 1.380649e-23

TARGET = 4.0e9
N_INT = 25
N_FRAC = round(0.6 * 2**24)

LEVELS = (0.35, 0.5, 0.65)
DRIFT = (0.3, 0.7)
LADDER = tuple(0.3 + 0.4 * step / 15 for step in range(16))
KVCO_SPAN = 4
KVCO_WINDOW = 256
KVCO_LIMIT = 0.05

FIT_VTUNE = (0.2, 0.3, 0.35, 0.4, 0.45, 0.5, 0.55, 0.6, 0.65, 0.7, 0.8)
BIT_CODES = (0, 1, 2, 4, 8, 16, 31)
EDGE_CODES = (0, 31)
PRESET_CODE = 16
OSC_STOP = 10e-9
OSC_STEP = 5e-12

PUMP_CODE = 25
PUMP_UNITS = 63

KICKS = 20
KICK_SPACING = 12
KICK_CHARGE = 10e-15
KICK_WIDTH = 10e-12
KICK_START = 10e-9
KICK_STEP = 2.5e-12
BIAS_POINTS = 8
WHITE_HZ = 100e6
LOAD_HZ = 2e6
LOAD_SHARES = (0.3, 0.4, 0.5, 0.6, 0.7)

JITTER_BAND = (10e3, 50e6)
SWEEP_RECORD = 3 * 2**13
SWEEP_SEGMENT = 2**14
SWEEP_SETTLE = 2048
SWEEP_POWERS = range(6, 14)
VARACTOR_LOAD = loop_bench.VARACTOR_LOAD

# ref and fb each pass one kit buffer of two inverters on their way into the PFD, then an or gate,
# a flip-flop's clock to output and the pump's drivers, about eight gate stages more each
PATH_STAGES = 20

BENCHES = spice.ROOT / "benches"


class ModelError(RuntimeError):
    pass


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    return usage.ru_utime + usage.ru_stime + own.ru_utime + own.ru_stime


def bits(value, width):
    return [(value >> index) & 1 for index in range(width)]


def report(name, value):
    print(f"{name} = {value:.6g}", flush=True)


# block runs

def simulate(settings, folder, bench, params, analysis="", files=None):
    """Run one of the model's decks with its parameters and analysis line in setup.spice."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    lines = [f".include {settings['header']}", f".include {settings['netlist']}"]
    lines += [f".param {name}={value:.9g}" for name, value in params.items()]
    if analysis:
        lines.append(analysis)
    (folder / "setup.spice").write_text("\n".join(lines) + "\n")
    for name, text in (files or {}).items():
        (folder / name).write_text(text)
    deck = (BENCHES / f"model_{bench}.sp").read_text()
    return spice.run(deck, folder, bench)


def oscillator_params(code, tail, vtune):
    params = {f"b{index}": bit for index, bit in enumerate(bits(code, 5))}
    params |= {f"t{index}": bit for index, bit in enumerate(bits(tail, 4))}
    params["vtune"] = vtune
    return params


def oscillator_run(settings, folder, code, tail, share, kicks="* no kicks\n", stop=OSC_STOP, step=OSC_STEP):
    """Frequency in Hz, whether amp_hi is high at the end, and the waveforms."""
    vtune = share * settings["vdd"]
    name = f"osc_c{code}_t{tail}_v{round(share * 1000)}"
    simulate(settings, folder / name, "osc", oscillator_params(code, tail, vtune),
             f".tran {step:.4g} {stop:.6g} 0 {step:.4g}", {"kicks.spice": kicks})
    time, value = waves.read_wrdata(folder / name / "osc.txt", ["tank", "amp", "outp", "outn"])
    start = 0.6 * time[-1] if stop == OSC_STOP else 0.5 * KICK_START
    swing = np.max(np.abs(value["tank"][time > start]))
    if swing < 0.1:
        raise ModelError(f"{name}: the oscillator did not start (tank swing {swing:.3f} V)")
    high = np.mean(value["amp"][time > time[-1] - 1e-9]) > settings["vdd"] / 2
    frequency = waves.frequency(time, value["tank"], 0.0, start=start)
    return frequency, bool(high), time, value


def trim_tail(settings, folder):
    """Smallest tail code that sets amp_hi at the preset code and mid-supply.

    amp_hi rises monotonically with the tail code, so a bisection finds the code
    where the logic's upward steps stop.
    """
    low, high = 0, 15
    if not oscillator_run(settings, folder, PRESET_CODE, high, 0.5)[1]:
        return high
    while high - low > 1:
        middle = (low + high) // 2
        if oscillator_run(settings, folder, PRESET_CODE, middle, 0.5)[1]:
            high = middle
        else:
            low = middle
    return high


class Tank:
    """Oscillator frequency against bank code and vtune.

    The tank's inverse squared frequency is the sum of a fixed part, one part
    for each bank bit and a varactor part in vtune. The varactor part scales
    linearly with the code, because the swing, and with it the varactor's
    averaged capacitance, changes across the bank. The bit parts are fitted
    from single-bit codes, the varactor part from one code's sweep and its
    scaling from the end codes, so 32 bands follow from about twenty runs.
    """

    def __init__(self, points, vdd):
        codes = np.array([point[0] for point in points], dtype=int)
        shares = np.array([point[1] for point in points], dtype=float)
        frequency = np.array([point[2] for point in points], dtype=float)
        if np.any(~np.isfinite(frequency)) or np.any(frequency <= 0):
            raise ModelError("the tank fit needs positive frequencies")
        self.vdd = vdd
        self.shares = np.unique(shares)
        if 0.5 not in self.shares or len(self.shares) < 4:
            raise ModelError("the tank fit needs mid-supply and three more vtune points")
        preset = {share: value for code, share, value in zip(codes, shares, frequency) if code == PRESET_CODE}
        if set(preset) != set(self.shares):
            raise ModelError("the tank fit needs the preset code at every vtune point")

        # the varactor part is the preset code's own sweep, so that its local gain is never set by the
        # bit fit's residual at mid-supply, which is a large share of the step between close points
        offsets = {share: preset[share] ** -2 - preset[0.5] ** -2 for share in self.shares}
        varactor = np.array([offsets[share] for share in shares])
        best = None
        for scaling in np.linspace(-0.8, 0.8, 161):
            matrix = np.zeros((len(points), 6))
            matrix[:, 0] = 1
            for row, code in enumerate(codes):
                matrix[row, 1:6] = bits(int(code), 5)
            if np.linalg.matrix_rank(matrix) < 6:
                raise ModelError("the tank fit's runs do not fix every bit")
            weight = 1 + scaling * (codes - PRESET_CODE) / 31
            solution = np.linalg.lstsq(matrix, frequency ** -2 - weight * varactor, rcond=None)[0]
            error = np.max(np.abs(frequency - (matrix @ solution + weight * varactor) ** -0.5))
            if best is None or error < best[0]:
                best = (error, scaling, solution)
        _, self.scaling, solution = best
        self.fixed, self.bit_parts = solution[0], solution[1:6]
        self.varactor = PchipInterpolator(self.shares, [offsets[share] for share in self.shares])
        self.error = np.abs(frequency - self(codes, shares * vdd))
        self.residual = float(np.max(self.error))

    def weight(self, code):
        return 1 + self.scaling * (np.asarray(code, dtype=float) - PRESET_CODE) / 31

    def inverse_square(self, code, vtune):
        code = np.asarray(code, dtype=int)
        bank = sum(((code >> index) & 1) * part for index, part in enumerate(self.bit_parts))
        return self.fixed + bank + self.weight(code) * self.varactor(np.asarray(vtune, dtype=float) / self.vdd)

    def __call__(self, code, vtune):
        return self.inverse_square(code, vtune) ** -0.5

    def gain(self, code, vtune):
        """Kvco in Hz/V."""
        slope = self.varactor.derivative()(np.asarray(vtune, dtype=float) / self.vdd) / self.vdd
        return -0.5 * self(code, vtune) ** 3 * self.weight(code) * slope

    def vtune_for(self, code, frequency):
        """vtune within the fitted range where code reaches frequency, or None."""
        grid = np.linspace(self.shares[0], self.shares[-1], 601) * self.vdd
        values = self(code, grid)
        if not values.min() <= frequency <= values.max():
            return None
        order = np.argsort(values)
        return float(np.interp(frequency, values[order], grid[order]))


def tank_fit(settings, folder, tail):
    points = []
    for code in BIT_CODES:
        points.append((code, 0.5, oscillator_run(settings, folder, code, tail, 0.5)[0]))
    for share in FIT_VTUNE:
        if share != 0.5:
            points.append((PRESET_CODE, share, oscillator_run(settings, folder, PRESET_CODE, tail, share)[0]))
    for code in EDGE_CODES:
        for share in (FIT_VTUNE[0], FIT_VTUNE[-1]):
            points.append((code, share, oscillator_run(settings, folder, code, tail, share)[0]))
    for code, share, frequency in points:
        print(f"tank point code {code} vtune {share:.2f} VDD: {frequency / 1e9:.5f} GHz")
    return Tank(points, settings["vdd"])


class Filter:
    """Third-order passive filter as a state-space system.

    The states are the voltages on C1, at vctrl and at vtune. The input is
    the pump current into vctrl, and two more inputs are noise voltages in
    series with R1 and R3. leak is the resistance from vctrl to ground of the
    hold switches' junctions, which matters at 125 C. load is the part of C3
    that the oscillator's varactors make.
    """

    def __init__(self, r1, c1, c2, r3, c3, leak=np.inf, load=0.0):
        values = np.array([r1, c1, c2, r3, c3, leak], dtype=float)
        if np.any(np.isnan(values)) or np.any(~np.isfinite(values[:5])) or np.any(values <= 0):
            raise ModelError("filter values must be positive")
        if not 0 <= load < c3:
            raise ModelError("the varactor load must lie between zero and C3")
        self.r1, self.c1, self.c2, self.r3, self.c3, self.leak = values
        self.load = float(load)
        g1, g3, gl = 1 / r1, 1 / r3, 1 / leak
        self.a = np.array([[-g1 / c1, g1 / c1, 0],
                           [g1 / c2, -(g1 + g3 + gl) / c2, g3 / c2],
                           [0, g3 / c3, -g3 / c3]])
        self.b = np.array([[0, g1 / c1, 0],
                           [1 / c2, -g1 / c2, g3 / c2],
                           [0, 0, -g3 / c3]])
        eigenvalues, vectors = np.linalg.eig(self.a)
        order = np.argsort(np.abs(eigenvalues))
        self.eigenvalues = np.real(eigenvalues[order])
        self.vectors = np.real(vectors[:, order])
        self.inverse = np.linalg.inv(self.vectors)
        self.input = self.inverse @ self.b[:, 0]
        self.output = self.vectors[2]

    def response(self, frequency, output=2, source=0):
        s = 2j * np.pi * np.atleast_1d(np.asarray(frequency, dtype=float))
        system = s[:, None, None] * np.eye(3) - self.a
        drive = np.broadcast_to(self.b[:, source], (s.size, 3))[..., None]
        return np.linalg.solve(system, drive)[:, output, 0]

    def impedances(self, frequency):
        return self.response(frequency, 1), self.response(frequency, 2)

    def with_load(self, load):
        """The same cell with another varactor load on vtune."""
        if not load > 0:
            raise ModelError(f"the varactor load must be positive, not {load!r}")
        return Filter(self.r1, self.c1, self.c2, self.r3, self.c3 - self.load + load, self.leak, load)


def lpf_fit(settings, folder, load=VARACTOR_LOAD):
    """R1, C1, C2, R3 and C3 at the corner from the filter cell's impedances, with load on vtune."""
    simulate(settings, folder / "lpf", "lpf", {"cload": load})
    data = np.loadtxt(folder / "lpf" / "lpf.txt", ndmin=2)
    if data.shape[1] != 6 or data.shape[0] < 20:
        raise ModelError(f"lpf.txt has shape {data.shape}")
    frequency = data[:, 0]
    vctrl = data[:, 1] + 1j * data[:, 2]
    vtune = data[:, 4] + 1j * data[:, 5]
    filter, error = fit_filter(frequency, vctrl, vtune)
    return Filter(filter.r1, filter.c1, filter.c2, filter.r3, filter.c3, filter.leak, load), error


def fit_filter(frequency, input_impedance, transimpedance, guess=(13e3, 60e-12, 1.5e-12, 8e3, 1.2e-12, 1e11)):
    """Filter whose input impedance and transimpedance match the measured ones; the guess only starts the search."""
    frequency = np.asarray(frequency, dtype=float)
    measured = np.concatenate([np.log(input_impedance), np.log(transimpedance)])
    if not np.all(np.isfinite(measured)):
        raise ModelError("the filter impedances are not finite")

    def residual(logs):
        model = Filter(*np.exp(logs))
        values = np.concatenate([np.log(part) for part in model.impedances(frequency)])
        difference = values - measured
        return np.concatenate([difference.real, np.angle(np.exp(1j * difference.imag))])

    solution = optimize.least_squares(residual, np.log(guess), xtol=1e-12, ftol=1e-12)
    error = float(np.max(np.abs(residual(solution.x))))
    if error > 0.05:
        raise ModelError(f"the filter fit misses the measured impedance by {100 * error:.1f} %")
    return Filter(*np.exp(solution.x)), error


class Pump:
    """Charge into vctrl per reference cycle against fb - ref, at one pump code.

    Beyond the measured range the charge grows with the pump current at the
    range's edge, which is how the PFD holds UP or DN on through a long error.
    """

    def __init__(self, offsets, charge, code, overlap):
        self.offsets = np.asarray(offsets, dtype=float)
        self.charge = np.asarray(charge, dtype=float)
        if self.offsets.size < 5 or self.offsets.shape != self.charge.shape:
            raise ModelError("the pump curve needs five points or more")
        if np.any(np.diff(self.offsets) <= 0) or not np.all(np.isfinite(self.charge)):
            raise ModelError("the pump curve is garbled")
        if not self.charge[0] < 0 < self.charge[-1]:
            raise ModelError("the pump curve does not change sign: fb late must charge vctrl up")
        if not overlap > 0:
            raise ModelError("the PFD reset overlap must be positive")
        self.code = code
        self.overlap = overlap
        self.up = (self.charge[-1] - self.charge[-2]) / (self.offsets[-1] - self.offsets[-2])
        self.down = (self.charge[1] - self.charge[0]) / (self.offsets[1] - self.offsets[0])
        if self.up <= 0 or self.down <= 0:
            raise ModelError("the pump current at the curve's ends is not positive")
        near = np.abs(self.offsets) <= 0.2e-9
        self.slope = np.polyfit(self.offsets[near], self.charge[near], 1)[0]
        self.zero = float(np.interp(0.0, self.charge, self.offsets))
        self.mismatch = 2 * abs(self.up - self.down) / (self.up + self.down)

    def __call__(self, offset, code=None):
        scale = (code if code is not None else self.code) / self.code
        offset = float(offset)
        if offset < self.offsets[0]:
            value = self.charge[0] - self.down * (self.offsets[0] - offset)
        elif offset > self.offsets[-1]:
            value = self.charge[-1] + self.up * (offset - self.offsets[-1])
        else:
            value = np.interp(offset, self.offsets, self.charge)
        return scale * value

    def linear(self):
        """A pump of the same gain, linear through the curve's zero."""
        charge = self.slope * (self.offsets - self.zero)
        return Pump(self.offsets, charge, self.code, self.overlap)


def pump_fit(settings, folder, level=0.5):
    params = {f"c{index}": bit for index, bit in enumerate(bits(PUMP_CODE, 6))} | {"level": level}
    log = simulate(settings, folder / "pump", "pump", params)
    offsets, charge, settled, overlap, slope = charge_points(log)
    report("pump_settle_fc", float(np.max(np.abs(charge - settled))) * 1e15)
    middle = int(np.argmin(np.abs(offsets)))
    pump = Pump(offsets, charge, PUMP_CODE, overlap[middle] / settings["vdd"] * PERIOD)
    pump_noise = read_noise(folder / "pump" / "pumpnoise.txt")
    reference_noise = read_noise(folder / "pump" / "refnoise.txt")
    return pump, pump_noise, reference_noise, float(slope[middle])


def charge_points(log, count=7):
    """Offsets, charge in the last and the cycle before, dn's mean level and the reference slope from the pump log."""
    rows = []
    for line in log.splitlines():
        if line.startswith("charge_point"):
            try:
                rows.append([float(value) for value in line.split()[1:]])
            except ValueError as error:
                raise ModelError(f"garbled pump line: {line}") from error
    if len(rows) != count or any(len(row) != 5 for row in rows):
        raise ModelError(f"the pump deck gave {len(rows)} complete charge points, {count} expected")
    data = np.array(rows)
    if not np.all(np.isfinite(data)) or np.any(data[:, 4] <= 0):
        raise ModelError("the pump deck gave a non-finite charge or a non-positive reference slope")
    return data[:, 0], data[:, 1], data[:, 2], data[:, 3], data[:, 4]


def read_noise(path):
    """Frequency and one-sided noise density squared from an onoise_spectrum file."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ModelError(f"{path}: {error}") from error
    if data.shape[1] < 2 or data.shape[0] < 10 or not np.all(np.isfinite(data)):
        raise ModelError(f"{path}: garbled noise spectrum")
    return data[:, 0], data[:, -1] ** 2


def tdc_fit(settings, folder):
    """TDC tap delay at the corner, from the line with the samplers idle."""
    loads = "\n".join(f"cload_t{tap} t{tap} 0 5f" for tap in range(40))
    simulate(settings, folder / "tdc", "tdc", {}, ".tran 5p 8n 0 5p", {"loads.spice": loads + "\n"})
    time, value = waves.read_wrdata(folder / "tdc" / "line.txt", ["first", "near", "last"])
    half = settings["vdd"] / 2
    first, near, last = (waves.crossings(time, value[name], half) for name in ("first", "near", "last"))

    # the first edges through a line that sat idle run slower at ss, so timing starts at 3 ns
    try:
        return tdc.line_delay(first[first > 3e-9], near, last, 4, 38)
    except tdc.TdcError as error:
        raise ModelError(f"tdc line: {error}") from error


# oscillator noise

def kick_source(times, charge=KICK_CHARGE, width=KICK_WIDTH):
    peak = 2 * charge / width
    points = ["0 0"]
    for start in times:
        points += [f"{start:.6e} 0", f"{start + width / 2:.6e} {peak:.6e}", f"{start + width:.6e} 0"]
    return "ikick outn outp pwl(" + " ".join(points) + ")\n"


def kick_response(crossings, kicks, period):
    """Phase of each kick in the cycle (rad from the rising crossing) and the phase step it caused (rad).

    Each step is the shift of the crossings 6 to 11 cycles after the kick from
    the line through the five crossings before it.
    """
    crossings = np.asarray(crossings, dtype=float)
    phases, steps = [], []
    for kick in kicks:
        before = crossings[crossings < kick][-5:]
        after = crossings[(crossings > kick + 6 * period) & (crossings < kick + (KICK_SPACING - 1) * period)]
        if before.size < 5 or after.size < 3:
            raise ModelError("too few crossings around a kick")
        index = np.arange(before.size)
        slope, intercept = np.polyfit(index, before, 1)
        predicted = intercept + slope * (np.round((after - before[0]) / slope))
        shift = float(np.mean(after - predicted))
        phases.append(2 * np.pi * ((kick - before[-1]) / slope % 1))
        steps.append(-2 * np.pi * shift / slope)
    return np.array(phases), np.array(steps)


def fourier_fit(phase, value, order=3):
    columns = [np.ones_like(phase)]
    for harmonic in range(1, order + 1):
        columns += [np.cos(harmonic * phase), np.sin(harmonic * phase)]
    coefficients = np.linalg.lstsq(np.stack(columns, axis=1), value, rcond=None)[0]

    def series(x):
        x = np.asarray(x, dtype=float)
        total = coefficients[0] * np.ones_like(x)
        for harmonic in range(1, order + 1):
            total = total + coefficients[2 * harmonic - 1] * np.cos(harmonic * x) + coefficients[2 * harmonic] * np.sin(harmonic * x)
        return total
    return series


def oscillator_noise(settings, folder, code, tail, share, frequency):
    """Phase noise density of the free-running oscillator, rad^2/Hz against offset, an estimate.

    ngspice devices are silent in transient, so the phase sensitivity comes from
    charge kicks in one transient and the noise from .noise with the tank held
    at points of its cycle. The coil's own noise in those runs is baseband noise
    of its series loss, so it is removed with a run of the coil alone and its
    noise at the carrier is put back from its admittance there.
    """
    period = 1 / frequency
    kicks = KICK_START + np.arange(KICKS) * (KICK_SPACING + 1 / KICKS) * period
    stop = kicks[-1] + KICK_SPACING * period
    _, _, time, value = oscillator_run(settings, folder / "isf", code, tail, share, kick_source(kicks), stop, KICK_STEP)
    crossings = waves.crossings(time, value["tank"], 0.0)
    phases, steps = kick_response(crossings, kicks, period)
    sensitivity = fourier_fit(phases, steps / KICK_CHARGE)
    for phase, step in zip(phases, steps):
        print(f"kick at {np.degrees(phase):6.1f} deg: phase step {step * 1e3:.4f} mrad")

    # bias points over the last cycle before the first kick
    before = time < crossings[crossings < kicks[0]][-1]
    held = held_points(time[before], {name: value[name][before] for name in ("tank", "outp", "outn")}, period)
    points = []
    vtune = share * settings["vdd"]
    for index, point in enumerate(held):
        run = folder / f"oscnoise_{index}"
        log = simulate(settings, run, "oscnoise", oscillator_params(code, tail, vtune) | point)
        sunk = [float(line.split()[1]) for line in log.splitlines() if line.startswith("bias_sink")]
        if len(sunk) != 1 or not 0.5 < sunk[0] / 50e-6 < 1.5:
            raise ModelError(f"{run}: the bias block does not sink about 50 uA from ibvco ({sunk})")
        points.append((2 * np.pi * index / BIAS_POINTS, point, read_noise(run / "noise.txt")))

    vdd = settings["vdd"]
    simulate(settings, folder / "coil", "coil", {"vp": vdd, "vn": vdd, "f0": frequency})
    coil_frequency, coil_base = read_noise(folder / "coil" / "coilnoise.txt")
    admittance = np.loadtxt(folder / "coil" / "coilac.txt", ndmin=2)
    conductance = abs(admittance[0, 1])
    kelvin = settings["temp"] + 273.15
    coil_carrier = 4 * BOLTZMANN * kelvin * conductance

    offsets = points[0][2][0]
    white = []
    flicker = []
    for phase, _, (grid, density) in points:
        if grid.shape != offsets.shape or coil_frequency.shape != grid.shape:
            raise ModelError("noise runs on different frequency grids")
        device = np.maximum(density - coil_base, 0.0)
        floor = float(np.interp(WHITE_HZ, grid, device))
        white.append(sensitivity(phase) ** 2 * (floor + coil_carrier))
        flicker.append(sensitivity(phase) * np.sqrt(np.maximum(device - floor, 0.0)))
    upconverted = np.mean(flicker, axis=0) ** 2
    phase_density = (np.mean(white) + upconverted) / (2 * np.pi * offsets) ** 2
    gamma = sensitivity(np.linspace(0, 2 * np.pi, 256, endpoint=False))
    return offsets, phase_density, {
        "isf_rms_mrad_per_fc": float(np.sqrt(np.mean(gamma ** 2))) * 1e-12,
        "isf_dc_mrad_per_fc": float(np.mean(gamma)) * 1e-12,
        "coil_conductance_ms": conductance * 1e3,
        "bias_ibvco_ua": sunk[0] * 1e6,
    }, held


# varactor load on vtune

def held_points(time, value, period, count=BIAS_POINTS):
    """Tank voltages at count even points of the last whole cycle of a run."""
    crossings = waves.crossings(time, value["tank"], 0.0)
    crossings = crossings[crossings < time[-1] - period]
    if crossings.size < 1:
        raise ModelError("no whole oscillator cycle to take bias points from")
    moments = crossings[-1] + np.arange(count) * period / count
    return [{"vp": float(np.interp(moment, time, value["outp"])), "vn": float(np.interp(moment, time, value["outn"]))}
            for moment in moments]


def load_points(log, shares, points=BIAS_POINTS, frequency=LOAD_HZ):
    """Capacitance in F at each level, the mean over the tank's bias points, from the load deck's log of the
    vtune source's current at 1 V."""
    rows = []
    for line in log.splitlines():
        if line.startswith("load_point"):
            try:
                rows.append([float(value) for value in line.split()[1:]])
            except ValueError as error:
                raise ModelError(f"garbled load line: {line}") from error
    if len(rows) != points * len(shares) or any(len(row) != 5 for row in rows):
        raise ModelError(f"the load deck gave {len(rows)} complete points, {points * len(shares)} expected")
    data = np.array(rows).reshape(points, len(shares), 5)
    if (not np.all(np.isfinite(data)) or not np.allclose(data[..., 1], np.broadcast_to(shares, data.shape[:2]))
            or not np.allclose(data[..., 2], frequency) or not np.array_equal(data[:, 0, 0], np.arange(points))):
        raise ModelError("the load deck's points, levels or frequency are not the ones asked for")
    capacitance = -data[..., 4] / (2 * np.pi * frequency)
    if np.any(capacitance <= 0) or np.any(np.abs(data[..., 3]) > np.abs(data[..., 4])):
        raise ModelError("the vtune load is not a capacitance")
    return np.mean(capacitance, axis=0)


def varactor_load(settings, folder, code, tail, held, shares=LOAD_SHARES):
    """Varactors' load on vtune at each level with the tank running at code: the mean .ac capacitance over the
    tank's bias points.

    The bias points come from one level's run, because the swing moves by
    under 1 % across the window while the tail code is held.
    """
    if len(shares) != 5 or len(held) != BIAS_POINTS:
        raise ModelError(f"the load deck takes five levels and {BIAS_POINTS} bias points")
    params = oscillator_params(code, tail, 0.5 * settings["vdd"]) | {"fload": LOAD_HZ}
    params |= {f"l{index}": share for index, share in enumerate(shares)}
    for index, point in enumerate(held):
        params |= {f"vp{index}": point["vp"], f"vn{index}": point["vn"]}
    return load_points(simulate(settings, folder, "vload", params), shares)


class VaractorLoad:
    """Load on vtune against code and vtune, from one band's levels.

    The load scales across the bank as the tank's varactor part does, since
    both follow the swing.
    """

    def __init__(self, tank, code, shares, loads):
        shares, loads = np.asarray(shares, dtype=float), np.asarray(loads, dtype=float)
        if shares.size < 3 or np.any(np.diff(shares) <= 0) or np.any(~(loads > 0)):
            raise ModelError("the load needs three or more rising levels with positive loads")
        self.tank, self.code, self.vdd = tank, code, tank.vdd
        self.curve = PchipInterpolator(shares, loads)
        self.shares = shares

    def __call__(self, code, vtune):
        share = np.clip(np.asarray(vtune, dtype=float) / self.vdd, self.shares[0], self.shares[-1])
        return float(self.curve(share) * self.tank.weight(code) / self.tank.weight(self.code))


# loop

class Loop:
    """Linear loop at one band and lock level, for bandwidth, peaking and noise shaping."""

    def __init__(self, filter, pump_slope, kvco, n):
        self.filter, self.pump_slope, self.kvco, self.n = filter, pump_slope, kvco, n

    def open(self, frequency):
        frequency = np.asarray(frequency, dtype=float)
        return self.pump_slope * self.filter.response(frequency) * self.kvco / (2j * np.pi * frequency * self.n)

    def closed(self, frequency):
        gain = self.open(frequency)
        return gain / (1 + gain)

    def bandwidth(self):
        """-3 dB bandwidth in Hz and peaking in dB of the reference-to-output transfer."""
        grid = np.logspace(4, 8.5, 1200)
        magnitude = np.abs(self.closed(grid))
        peak = int(np.argmax(magnitude))
        below = np.nonzero(magnitude[peak:] < 2 ** -0.5)[0]
        if below.size == 0:
            raise ModelError("the closed loop does not fall 3 dB below 300 MHz")
        index = peak + below[0]
        edge = np.interp(-2 ** -0.5, -magnitude[index - 1:index + 1], grid[index - 1:index + 1])
        return float(edge), float(20 * np.log10(magnitude[peak]))


def integrate(frequency, density, band=JITTER_BAND):
    """Integral of a one-sided density over the band, on a log grid."""
    grid = np.logspace(np.log10(band[0]), np.log10(band[1]), 2000)
    values = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(np.maximum(density, 1e-300))))
    return float(np.trapezoid(values, grid))


def kvco_table(tank, vdd, tap, window=KVCO_WINDOW):
    """Kvco table entries, their worst error, the window that holds every entry within 5 %, and the
    number of entries whose secant alone misses 5 %.

    Each entry is the secant between two ladder levels KVCO_SPAN steps apart
    around the level. Each window's frequency reads within one tap over its
    length, so an entry's reading error is 2 f tap / (window Kvco dV); the
    secant's own departure from the gain at the level is added.
    """
    worst, needed, misses = 0.0, 0.0, 0
    entries = {}
    for code in range(32):
        for level in LEVELS:
            low, high = ladder_pair(level)
            delta = (high - low) * vdd
            frequency = float(tank(code, level * vdd))
            secant = float(tank(code, high * vdd) - tank(code, low * vdd)) / delta
            local = float(tank.gain(code, level * vdd))
            if secant <= 0 or local <= 0:
                raise ModelError(f"Kvco is not positive at code {code}, {level:.2f} VDD")
            entries[code, level] = secant
            reading = 2 * frequency * tap / (window * PERIOD * secant * delta)
            shape = abs(secant - local) / local
            worst = max(worst, reading + shape)
            if shape < KVCO_LIMIT:
                needed = max(needed, 2 * frequency * tap / (PERIOD * secant * delta * (KVCO_LIMIT - shape)))
            else:
                misses += 1
    return worst, int(np.ceil(needed)), misses, entries


def ladder_pair(level):
    nearest = int(np.argmin(np.abs(np.array(LADDER) - level)))
    low = max(0, min(nearest - KVCO_SPAN // 2, len(LADDER) - 1 - KVCO_SPAN))
    return LADDER[low], LADDER[low + KVCO_SPAN]


def table_pump_code(kvco, n, largest=PUMP_UNITS):
    """The pump table's code, held at the ends of its range as the logic's register holds it."""
    try:
        return fit.pump_code(kvco, n), False
    except fit.FitError:
        nominal = 127e-6 * (100e6 / kvco) * (n / 25.6) / 5e-6
        return (largest if nominal > largest else 1), True


def band_loops(tank, filter, pump, entries, vdd, load=None):
    """Bandwidth and peaking of every band at each lock level, and over the drift window with the code held.

    load(code, vtune) gives the varactors' load at the band's level; without
    it the filter keeps its own.
    """
    def loaded(code, vtune):
        return filter if load is None else filter.with_load(load(code, vtune))

    rows = []
    for code in range(32):
        for level in LEVELS:
            vtune = level * vdd
            n = float(tank(code, vtune)) / FREF
            pump_code, held = table_pump_code(entries[code, level], n)
            slope = pump.slope * pump_code / pump.code
            bandwidth, peaking = Loop(loaded(code, vtune), slope, float(tank.gain(code, vtune)), n).bandwidth()
            drift = []
            for share in np.linspace(DRIFT[0], DRIFT[1], 17):
                drift.append(Loop(loaded(code, share * vdd), slope, float(tank.gain(code, share * vdd)), n).bandwidth()[0])
            rows.append((code, level, pump_code, held, bandwidth, peaking, min(drift), max(drift)))
    return rows


# edge-by-edge model

class Mash111:
    """MASH 1-1-1 with the logic's registers, clocked by fb."""

    def __init__(self, n_int, n_frac):
        self.n_int, self.n_frac = n_int, n_frac
        self.accumulators = [0, 0, 0]
        self.c2_1 = self.c3_1 = self.c3_2 = 0
        self.p = n_int - 16

    def clock(self):
        mask = (1 << 24) - 1

        # a zero fraction clears the accumulators, as the register's modulator does
        if self.n_frac == 0:
            self.accumulators = [0, 0, 0]
            self.c2_1 = self.c3_1 = self.c3_2 = 0
            self.p = self.n_int - 16
            return self.p
        sum1 = self.accumulators[0] + self.n_frac
        sum2 = self.accumulators[1] + (sum1 & mask)
        sum3 = self.accumulators[2] + (sum2 & mask)
        c1, c2, c3 = sum1 >> 24, sum2 >> 24, sum3 >> 24
        self.p = self.n_int - 16 + c1 + c2 - self.c2_1 + c3 - 2 * self.c3_1 + self.c3_2
        self.accumulators = [sum1 & mask, sum2 & mask, sum3 & mask]
        self.c2_1, self.c3_2, self.c3_1 = c2, self.c3_1, c3
        return self.p

    def state(self):
        return tuple(self.accumulators) + (self.c2_1, self.c3_1, self.c3_2)

    def before(self, count):
        """The count outputs that run into this state at this ratio, oldest first.

        The accumulators step back exactly, and three clocks from the earliest of them refill the
        delayed carries.
        """
        mask = (1 << 24) - 1
        if self.n_frac == 0:
            return [self.n_int - 16] * count
        first, second, third = self.accumulators
        for _ in range(count + 3):
            first, second, third = (first - self.n_frac) & mask, (second - first) & mask, (third - second) & mask
        earlier = Mash111(self.n_int, self.n_frac)
        earlier.accumulators = [first, second, third]
        for _ in range(3):
            earlier.clock()
        outputs = [earlier.clock() for _ in range(count)]
        if earlier.state() != self.state():
            raise ModelError("the modulator's state is not on its own sequence")
        return outputs

    @classmethod
    def at(cls, n_int, n_frac, index):
        """The modulator as it stands after index clocks from reset.

        The accumulators after s clocks are n_frac times s, s (s + 1) / 2 and
        s (s + 1) (s + 2) / 6, so any index, negative ones too, is reached
        without clocking through it. Three clocks from there fill the delayed
        carries, so from index 3 on the state is the one a reset modulator has.
        """
        mash = cls(n_int, n_frac)
        start = index - 3
        mask = (1 << 24) - 1
        mash.accumulators = [n_frac * start & mask, n_frac * (start * (start + 1) // 2) & mask,
                             n_frac * (start * (start + 1) * (start + 2) // 6) & mask]
        for _ in range(3):
            mash.clock()
        return mash


def mash_index(moduli, n_int, n_frac, first, last):
    """First index between first and last from which the modulator gives moduli, 16 + p after each clock."""
    moduli = np.asarray(moduli)
    if moduli.ndim != 1 or moduli.size == 0:
        raise ModelError("no moduli to place the modulator by")
    mash = Mash111.at(n_int, n_frac, first)
    sequence = np.array([16 + mash.p] + [16 + mash.clock() for _ in range(last - first + moduli.size)])
    windows = np.lib.stride_tricks.sliding_window_view(sequence, moduli.size)[:last - first]
    found = np.nonzero(np.all(windows == moduli, axis=1))[0]
    if found.size == 0:
        raise ModelError(f"the fb cycles are not the modulator's sequence anywhere from index {first} to {last}")
    return first + int(found[0])


class EdgeLoop:
    """The loop stepped from edge to edge.

    The filter is solved exactly between edges in its eigenbasis, with the
    pump current constant in each interval. The oscillator runs at
    tank(code, vtune), linearised at the start of each interval, and its
    phase in cycles is a fourth state. A PFD pulse carries the pump's current
    at the curve's ends while only one edge has arrived, and the rest of the
    measured charge for that edge pair flows during the reset overlap.
    """

    def __init__(self, tank, filter, pump, code, pump_code, divider_delay, vtune, n_int=N_INT, n_frac=N_FRAC):
        self.tank, self.filter, self.pump = tank, filter, pump
        self.pump_code, self.delay = pump_code, divider_delay
        self.scale = pump_code / pump.code
        self.eigenvalues = [float(value) for value in filter.eigenvalues]
        self.input = [float(value) for value in filter.input]
        self.output = [float(value) for value in filter.output]
        self.state = [float(value) for value in filter.inverse @ np.full(3, vtune)]
        self.set_code(code)
        self.time = 0.0
        self.phase = 0.0
        self.current = 0.0
        self.mash = Mash111(n_int, n_frac)
        self.count = float(16 + self.mash.p)
        self.reference_edges = 0
        self.reference_shift = 0.0
        self.pending_fb = []
        self.ref_time = None
        self.fb_time = None
        self.overlap_end = None
        self.pfd_held = None
        self.log = []
        self.moduli = []

    def set_filter(self, filter):
        """Swap the filter, keeping its node voltages."""
        if filter is self.filter:
            return
        voltages = self.filter.vectors @ np.array(self.state)
        self.filter = filter
        self.eigenvalues = [float(value) for value in filter.eigenvalues]
        self.input = [float(value) for value in filter.input]
        self.output = [float(value) for value in filter.output]
        self.state = [float(value) for value in filter.inverse @ voltages]

    def set_code(self, code):
        """Tabulate the band's frequency and gain, so that each edge costs no spline call."""
        self.code = code
        vdd = self.tank.vdd
        grid = np.linspace(self.tank.shares[0], self.tank.shares[-1], 2001) * vdd
        self.grid_start = float(grid[0])
        self.grid_step = float(grid[1] - grid[0])
        self.frequencies = [float(value) for value in self.tank(code, grid)]
        self.gains = [float(value) for value in self.tank.gain(code, grid)]

    def oscillator(self, vtune):
        """Frequency and gain at vtune, held at the fitted range's ends outside it."""
        position = (vtune - self.grid_start) / self.grid_step
        last = len(self.frequencies) - 1
        if position <= 0:
            return self.frequencies[0], 0.0
        if position >= last:
            return self.frequencies[last], 0.0
        index = int(position)
        share = position - index
        frequency = self.frequencies[index] + share * (self.frequencies[index + 1] - self.frequencies[index])
        return frequency, self.gains[index] + share * (self.gains[index + 1] - self.gains[index])

    def vtune(self, state=None):
        state = self.state if state is None else state
        return sum(weight * value for weight, value in zip(self.output, state))

    def _advance(self, interval):
        """State after interval, and the integral of vtune over it."""
        state, area = [], 0.0
        for value, rate, drive, weight in zip(self.state, self.eigenvalues, self.input, self.output):
            product = rate * interval
            if abs(product) < 1e-4:
                grow = 1 + product * (1 + product / 2)
                first = interval * (1 + product * (1 / 2 + product / 6))
                second = interval * interval * (1 / 2 + product * (1 / 6 + product / 24))
            else:
                grow = math.exp(product)
                first = (grow - 1) / rate
                second = (grow - 1 - product) / (rate * rate)
            state.append(grow * value + first * drive * self.current)
            area += weight * (first * value + second * drive * self.current)
        return state, area

    def _step(self, interval):
        start = self.vtune()
        frequency, gain = self.oscillator(start)
        state, area = self._advance(interval)
        self.phase += frequency * interval + gain * (area - start * interval)
        self.state = state
        self.time += interval

    def _crossing(self, limit):
        """Time from now at which the phase reaches the count, if before limit."""
        start = self.vtune()
        frequency, gain = self.oscillator(start)

        def phase_after(interval):
            state, area = self._advance(interval)
            return self.phase + frequency * interval + gain * (area - start * interval), state

        if phase_after(limit)[0] < self.count:
            return None
        low, high = 0.0, limit
        guess = min(max((self.count - self.phase) / frequency, 0.0), limit)
        for _ in range(40):
            value, state = phase_after(guess)
            value -= self.count
            if abs(value) < 1e-7:
                break
            if value < 0:
                low = guess
            else:
                high = guess
            guess -= value / (frequency + gain * (self.vtune(state) - start))
            if not low < guess < high:
                guess = (low + high) / 2
        return guess

    def _pfd(self, kind):
        if self.pfd_held is not None and self.pfd_held[0] <= self.time <= self.pfd_held[1]:
            self.ref_time = self.fb_time = None
            if self.overlap_end is None:
                self.current = 0.0
            return
        if kind == "ref" and self.ref_time is None:
            self.ref_time = self.time
        if kind == "fb" and self.fb_time is None:
            self.fb_time = self.time
        if self.ref_time is not None and self.fb_time is not None:
            offset = self.fb_time - self.ref_time
            flowed = self.scale * (self.pump.up * max(offset, 0) - self.pump.down * max(-offset, 0))
            rest = self.scale * self.pump(offset) - flowed
            self.log.append((self.ref_time, offset))
            self.ref_time = self.fb_time = None
            self.current = rest / self.pump.overlap
            self.overlap_end = self.time + self.pump.overlap
        elif self.ref_time is not None:
            self.current = self.scale * self.pump.up
        else:
            self.current = -self.scale * self.pump.down

    def run_until(self, stop, pause=False):
        """Run to stop; with pause, return False at the first fb edge, before the modulator's clock."""
        while True:
            moment, kind = stop, "stop"
            edge = (self.reference_edges + 1) * PERIOD + self.reference_shift
            if edge < moment:
                moment, kind = edge, "ref"
            if self.pending_fb and self.pending_fb[0] < moment:
                moment, kind = self.pending_fb[0], "fb"
            if self.overlap_end is not None and self.overlap_end < moment:
                moment, kind = self.overlap_end, "overlap"
            crossing = self._crossing(max(moment - self.time, 0.0))
            if crossing is not None and self.time + crossing < moment:
                self._step(crossing)
                self.pending_fb.append(self.time + self.delay)
                self.moduli.append(16 + self.mash.p)
                self.count += 16 + self.mash.p
                continue
            self._step(max(moment - self.time, 0.0))
            if kind == "stop":
                return True
            if kind == "ref":
                self.reference_edges += 1
                self._pfd("ref")
            elif kind == "fb":
                self.pending_fb.pop(0)
                self._pfd("fb")
                if pause:
                    return False
                self.mash.clock()
            else:
                self.overlap_end = None
                if self.ref_time is None and self.fb_time is None:
                    self.current = 0.0

    def time_error(self, cycles, target):
        """Oscillator time error at each reference edge, in seconds."""
        errors = np.empty(cycles)
        for index in range(cycles):
            self.run_until((self.reference_edges + 1) * PERIOD - 1e-15)
            errors[index] = self.phase / target - self.time
            self.run_until((self.reference_edges + 1) * PERIOD + 1e-15)
        return errors


class Plant:
    """The analog side of the loop for a logic bench, one reference cycle a step.

    step() is called just after each reference edge with the logic's outputs
    as they stand after that edge. It runs the loop to the next reference
    edge and returns what the logic will see there: the PFD's edge pairs of
    the cycle, win, vc_hi, vc_lo and amp_hi, and when smp was raised the
    counter and TDC words captured at the sample edge (the reference edge
    delayed by the late setting). walk() does the same for a logic that
    clocks its own modulator from the plant's fb edges.

    levels holds what the block benches measured at the corner: the hold
    ladder's 16 levels and its settling time constant, the window
    comparators' assert and release levels, and the sample delay added by
    each late code. Without it the plant takes the design's nominal values.
    restart_cycles is the divider's time from its restart to its first fb
    edge in oscillator cycles, as the divider bench measures it. Without it
    the first fb edge comes one modulus and the divider's delay after the
    restart.
    """

    def __init__(self, loop, vdd, tap, trimmed_tail, taps=40, late_sixteenths=(0, 37, 74, 111), hold_tau=20e-9,
                 levels=None, restart_cycles=None):
        self.loop, self.vdd, self.tap, self.trimmed_tail, self.taps = loop, vdd, tap, trimmed_tail, taps
        self.restart_cycles = restart_cycles
        if levels is None:
            levels = {"ladder": [(0.3 + 0.4 * step / 15) * vdd for step in range(16)], "hold_tau": hold_tau,
                      "window": (0.8 * vdd, 0.8 * vdd, 0.2 * vdd, 0.2 * vdd),
                      "late": [tap * value / 16 for value in late_sixteenths]}
        self.ladder, self.hold_tau = list(levels["ladder"]), levels["hold_tau"]
        self.high_on, self.high_off, self.low_on, self.low_off = levels["window"]
        self.late_delays = list(levels["late"])
        self.high = self.low = False
        self.steps = 0
        self.logged = len(loop.log)
        self.paired = -2

    def set_ratio(self, n_int, n_frac):
        self.loop.mash = Mash111(n_int, n_frac)

    def restart(self, code, p=None):
        """Divider restart as div_rst falls on this reference edge, with the PFD cleared. The first fb
        edge comes restart_cycles later, and the cycle after it takes p."""
        loop = self.loop
        if code != loop.code:
            loop.set_code(code)
        if p is not None:
            loop.mash.p = p
        if self.restart_cycles is None:
            loop.count = loop.phase + 16 + loop.mash.p
            loop.moduli.append(16 + loop.mash.p)
        else:
            frequency = loop.oscillator(loop.vtune())[0]
            loop.count = loop.phase + self.restart_cycles - loop.delay * frequency
        loop.pending_fb = []
        loop.ref_time = loop.fb_time = loop.overlap_end = None
        loop.current = 0.0

    def hold_divider(self):
        """div_rst high: the divider sits in reset, so no fb edge reaches the PFD or the modulator."""
        self.loop.count = math.inf
        self.loop.pending_fb = []

    def step(self, code, pump_code, p=None, hold=False, hold_level=8, tail=None, smp=False, late=0):
        """One reference cycle with the loop's own modulator clocked at each fb edge."""
        walk = self.walk(code, pump_code, p, hold, hold_level, tail, smp, late)
        try:
            next(walk)
            while True:
                walk.send(self.loop.mash.clock())
        except StopIteration as done:
            return done.value

    def _run(self, stop):
        while not self.loop.run_until(stop, pause=True):
            self.loop.mash.p = yield self.loop.time

    def walk(self, code, pump_code, p=None, hold=False, hold_level=8, tail=None, smp=False, late=0, pfd_reset=None):
        """One reference cycle as a generator: it yields the time of each fb edge and takes the modulus
        offset that the edge clocks out, then returns the readings.

        pfd_reset holds the PFD's reset over the first and the second half of the cycle, the second
        half taking the reference edge that ends it. The PFD ignores edges while it is held."""
        loop = self.loop
        if code != loop.code:
            loop.set_code(code)
        loop.pump_code = pump_code
        loop.scale = 0.0 if hold else pump_code / loop.pump.code
        if p is not None:
            loop.mash.p = p
        edge = loop.reference_edges * PERIOD
        end = edge + PERIOD
        loop.pfd_held = None
        if pfd_reset is not None:
            first, second = pfd_reset
            if first or second:
                middle = edge + PERIOD / 2
                loop.pfd_held = (edge if first else middle, end + PERIOD / 4 if second else middle)
        first = len(loop.log)
        readings = {"ref_time": end}
        if smp:
            yield from self._run(edge + self.late_delays[late])
            readings["cnt_q"], readings["tdc_t"] = self.sample()
        yield from self._run(end - 1e-15)
        if hold:
            held = loop.filter.inverse @ np.full(3, self.ladder[hold_level])
            weight = math.exp(-PERIOD / self.hold_tau)
            loop.state = [weight * value + (1 - weight) * target for value, target in zip(loop.state, held)]
            loop.current = 0.0
            loop.ref_time = loop.fb_time = None
        offsets = [offset for _, offset in loop.log[first:]]
        vctrl = float(loop.filter.vectors[1] @ np.array(loop.state))
        self.high = vctrl > (self.high_off if self.high else self.high_on)
        self.low = vctrl < (self.low_off if self.low else self.low_on)
        readings["fb_offsets"] = offsets
        readings["vc_hi"] = self.high
        readings["vc_lo"] = self.low
        readings["amp_hi"] = (tail if tail is not None else self.trimmed_tail) > self.trimmed_tail
        yield from self._run(end + 1e-15)

        # a pair that the next reference edge closes after an early fb edge is logged only now
        self.steps += 1
        if len(loop.log) > self.logged:
            self.logged = len(loop.log)
            self.paired = self.steps
        readings["win"] = not hold and self.steps - self.paired <= 1 and abs(loop.log[-1][1]) < 1e-9
        return readings

    def sample(self):
        """Counter and TDC word now: the count at the first divided edge after the sample edge, and
        the divided clock as it was at each tap's delay before the sample edge."""
        frequency = self.loop.oscillator(self.loop.vtune())[0]
        phase = self.loop.phase
        count = (int(np.floor(phase / 2)) + 1) % 256
        word = 0
        for index in range(self.taps):
            if int(np.floor(phase - frequency * index * self.tap)) % 2 == 0:
                word |= 1 << index
        return count, word


def settle_time(tank, filter, pump, code, pump_code, delay, vtune_start, target, cycles=1024, window=32, limit=10e-6):
    """Time from release until the end of the first window after which every window's mean frequency,
    less that of the same plant locked at the target under the same modulator sequence, is within
    limit, and every 256-cycle window's own mean frequency is too.

    The loop starts at vtune_start with the divider restarted on a reference
    edge. The modulator's running error has a mean near half an oscillator
    cycle, so the restart is placed where the fb edges centre on the
    reference, as the best the logic can do; windows are counted from there.
    """
    n = target / FREF
    n_int = math.floor(n)
    n_frac = round((n - n_int) * 2**24)
    loop = EdgeLoop(tank, filter, pump, code, pump_code, delay, vtune_start, n_int=n_int, n_frac=n_frac)
    mash = Mash111(n_int, n_frac)
    moduli = [16 + mash.p] + [16 + mash.clock() for _ in range(cycles + 8)]
    running = np.concatenate([[0.0], np.cumsum(np.array(moduli[:256]) - n)])
    loop.phase = loop.count - float(tank(code, vtune_start)) * (PERIOD - delay) + float(np.mean(running))
    phases = [loop.phase]
    for index in range(cycles):
        loop.run_until((index + 1) * PERIOD + 1e-15)
        phases.append(loop.phase)

    # the loop's fb cycle j ends near edge j + 1 and divides by moduli[max(j, 1) - 1], so the reference
    # runs in with the outputs that reach the reset state and then follows the loop from cycle 2
    run_in = relock.RUN_IN_CYCLES
    cycles_in = [16 + value for value in Mash111(n_int, n_frac).before(run_in + 1)] + moduli[1:]
    try:
        reference = relock.locked_phases(tank, filter, pump, code, pump_code, delay, target, cycles_in,
                                         run_in + cycles)[run_in - 1:]
        settled = relock.relock_edge(phases, reference, 0, target, window, relock.LONG_WINDOW, limit,
                                     relock.LONG_WINDOW)
    except relock.RelockError as failure:
        raise ModelError(f"the loop is not within {limit * 1e6:.0f} ppm after {cycles} reference cycles: "
                         f"{failure}") from failure
    return settled * PERIOD


class Band:
    """One band's measured curve in the tank's interface, for a loop run at that band only."""

    def __init__(self, curve, code, vdd):
        self.curve, self.code, self.vdd = curve, code, vdd
        self.shares = curve.vtune / vdd
        self.slopes = np.diff(curve.frequency) / np.diff(curve.vtune)

    def _check(self, code):
        if np.any(np.asarray(code) != self.code):
            raise ModelError(f"the band holds code {self.code} only")

    def __call__(self, code, vtune):
        self._check(code)
        return self.curve(vtune)

    def gain(self, code, vtune):
        self._check(code)
        segment = np.clip(np.searchsorted(self.curve.vtune, vtune), 1, self.curve.vtune.size - 1)
        return self.slopes[segment - 1]


def step_response(tank, filter, pump, code, pump_code, delay, vtune, mash_start, settle, cycles, step):
    """fb - ref at each reference edge and the fb edges, for a reference that steps late by step
    after edge settle.

    The loop starts at vtune with the modulator at index mash_start. Edges are
    numbered from 1, so the result's entry k - 1 belongs to edge k.
    """
    if not 0 < abs(step) < PERIOD / 2:
        raise ModelError("the phase step must be shorter than half a reference period")
    loop = EdgeLoop(tank, filter, pump, code, pump_code, delay, vtune)
    loop.mash = Mash111.at(loop.mash.n_int, loop.mash.n_frac, mash_start)
    loop.count = float(16 + loop.mash.p)
    loop.run_until((settle + 0.5) * PERIOD)
    loop.reference_shift = step
    loop.run_until((settle + cycles + 0.5) * PERIOD + step)
    errors = np.full(settle + cycles, np.nan)
    feedback = []
    for reference, offset in loop.log:
        index = round(reference / PERIOD)
        if 1 <= index <= settle + cycles:
            errors[index - 1] = offset
        feedback.append(reference + offset)
    if not np.all(np.isfinite(errors)):
        raise ModelError("a reference edge of the step run has no fb edge")
    return errors, np.sort(feedback)


def aligned_step(tank, filter, pump, code, pump_code, delay, vtune, moduli, settle, cycles, step, before=64):
    """The model's fb - ref over the before edges ahead of a reference step and the cycles after it.

    moduli are the compared run's fb cycles from before cycles ahead of the
    fb edge paired with the last edge before the step. The model's modulator
    is started where it gives the same moduli over the same cycles, so that
    the modulator's pattern cancels in the comparison. The modulator's
    sequence repeats itself closely, so a stretch of moduli may be found at
    several places; any of them gives the same moduli over the compared cycles.
    The cycle that starts at the model's fb edge number i (from 0) has
    modulator index start + i.
    """
    moduli = np.asarray(moduli)
    n_int, n_frac = loop_bench.N_INT, loop_bench.N_FRAC
    index = mash_index(moduli, n_int, n_frac, 0, 4 * settle)
    _, feedback = step_response(tank, filter, pump, code, pump_code, delay, vtune, 0, settle, cycles, step)
    edge = int(np.argmin(np.abs(feedback - settle * PERIOD)))
    start = index - (edge - before)
    errors, feedback = step_response(tank, filter, pump, code, pump_code, delay, vtune, start, settle, cycles, step)
    edge = int(np.argmin(np.abs(feedback - settle * PERIOD)))
    own = loopmeasure.fb_moduli(feedback, edge, FREF * loop_bench.N, before, moduli.size - before)
    if not np.array_equal(own, moduli):
        raise ModelError("the model's fb cycles around the step differ from the compared run's")
    return errors[settle - before:]


def oscillator_density(offsets, phase_density, loop, carrier):
    """Output time-jitter density in s^2/Hz from the oscillator's phase noise (rad^2/Hz), high-passed by the loop."""
    rejection = np.abs(1 - loop.closed(offsets)) ** 2
    return offsets, phase_density * rejection / (2 * np.pi * carrier) ** 2


def pump_density(frequency, density, duty, loop):
    """Output time-jitter density from the pump's current noise (A^2/Hz with both switches on) over its on-time
    share, low-passed by the loop."""
    passed = np.abs(loop.closed(frequency)) ** 2
    return frequency, density * duty * passed / (loop.pump_slope * FREF) ** 2


def filter_density(filter, loop, kelvin, carrier):
    """Output time-jitter density from the thermal noise of R1 and R3."""
    frequency = np.logspace(3, 9, 241)
    phase = np.zeros_like(frequency)
    for source, ohms in ((1, filter.r1), (2, filter.r3)):
        vtune = np.abs(filter.response(frequency, 2, source)) ** 2 * 4 * BOLTZMANN * kelvin * ohms
        phase += vtune * loop.kvco ** 2 / (2 * np.pi * frequency) ** 2
    rejection = np.abs(1 - loop.closed(frequency)) ** 2
    return frequency, phase * rejection / carrier ** 2


def reference_density(frequency, density, slope, loop, stages=PATH_STAGES):
    """Output time-jitter density from gate noise on the paths into the PFD and through it.

    Each edge's timing error is an inverter's output noise over its edge's
    slope, white once sampled at the reference rate, and the loop passes it
    low-pass. The noise is taken at the first inverter's output with its input
    at the switching point; the buffer's output there would carry that noise
    times the second stage's small-signal gain, which a switching edge never
    sees. Every stage on the path is counted like the first.
    """
    variance = stages * np.trapezoid(density, frequency) / slope ** 2
    grid = np.logspace(3, np.log10(FREF / 2), 241)
    return grid, np.full_like(grid, variance / (FREF / 2)) * np.abs(loop.closed(grid)) ** 2


# least differential swing of a post divider that toggles, in V
OUTPUT_SWING = 0.2


def edge_density(frequency, density, slope, rate):
    """Time-jitter density of edges at rate from a stage's noise (V^2/Hz) over its slope (V/s), outside the loop.

    Slow noise moves every edge alike, and the whole spectrum folds into the
    sampled edges, so the band gets the density itself and the variance spread
    over half the edge rate.
    """
    frequency, density = np.asarray(frequency, dtype=float), np.asarray(density, dtype=float)
    if not slope > 0 or frequency.size < 10 or np.any(density < 0):
        raise ModelError("an edge's noise needs a positive slope and a spectrum")
    grid = np.logspace(np.log10(JITTER_BAND[0]) - 0.5, np.log10(JITTER_BAND[1]) + 0.5, 241)
    folded = np.trapezoid(density, frequency) / (rate / 2)
    return grid, (np.interp(grid, frequency, density) + folded) / slope ** 2


def output_fit(settings, folder):
    """Noise spectra and edge slopes of the post divider by 2 and of the output buffer's input stage."""
    log = simulate(settings, folder / "output", "output", {})
    rows = [line.split()[1:] for line in log.splitlines() if line.startswith("output_edges")]
    try:
        divider_slope, buffer_slope, _, swing = (float(value) for value in rows[0])
    except (IndexError, ValueError) as error:
        raise ModelError(f"the output deck gave no edge slopes: {rows}") from error
    if not swing > OUTPUT_SWING:
        raise ModelError(f"the post divider swings {swing:.3f} V in the output deck, so it does not toggle")
    return {"postdiv": (*read_noise(folder / "output" / "divnoise.txt"), divider_slope),
            "cml2cmos": (*read_noise(folder / "output" / "outnoise.txt"), buffer_slope)}


def oscillator_jitter(offsets, phase_density, loop, carrier):
    """Output time jitter in s from the oscillator's phase noise (rad^2/Hz), high-passed by the loop."""
    return np.sqrt(integrate(*oscillator_density(offsets, phase_density, loop, carrier)))


def pump_jitter(frequency, density, duty, loop):
    """Output time jitter in s from the pump's current noise (A^2/Hz with both switches on) over its on-time share."""
    return np.sqrt(integrate(*pump_density(frequency, density, duty, loop)))


def filter_jitter(filter, loop, kelvin, carrier):
    """Output time jitter in s from the thermal noise of R1 and R3."""
    return np.sqrt(integrate(*filter_density(filter, loop, kelvin, carrier)))


def reference_jitter(frequency, density, slope, loop, stages=PATH_STAGES):
    """Output time jitter in s from gate noise on the paths into the PFD and through it."""
    return np.sqrt(integrate(*reference_density(frequency, density, slope, loop, stages)))


# modulator's deterministic terms

def sweep_fractions(lock=N_FRAC / 2**24):
    """Set-point fractions of the sweep as 24-bit words: even thirty-seconds, thirds, 2^-k and 1 - 2^-k, and
    the lock ratio's own.

    Below 2^-13 the modulator's pattern repeats more slowly than the 10 kHz
    band edge, so k stops at 13.
    """
    values = [step / 32 for step in range(32)] + [1 / 3, 2 / 3, lock]
    values += [2.0 ** -power for power in SWEEP_POWERS] + [1 - 2.0 ** -power for power in SWEEP_POWERS]
    return sorted({round(value * 2**24) for value in values})


def mash_moduli(n_int, n_fracs, cycles):
    """Moduli of MASH 1-1-1 modulators from reset, one row for each fraction word, as Mash111 gives them."""
    n_fracs = np.asarray(n_fracs, dtype=np.int64)
    mask = (1 << 24) - 1
    accumulators = np.zeros((3, n_fracs.size), dtype=np.int64)
    c2_1, c3_1, c3_2 = (np.zeros(n_fracs.size, dtype=np.int64) for _ in range(3))
    moduli = np.empty((n_fracs.size, cycles), dtype=np.int64)
    moduli[:, 0] = n_int
    for index in range(1, cycles):
        sum1 = accumulators[0] + n_fracs
        sum2 = accumulators[1] + (sum1 & mask)
        sum3 = accumulators[2] + (sum2 & mask)
        c1, c2, c3 = sum1 >> 24, sum2 >> 24, sum3 >> 24
        moduli[:, index] = n_int + c1 + c2 - c2_1 + c3 - 2 * c3_1 + c3_2
        accumulators = np.stack([sum1 & mask, sum2 & mask, sum3 & mask])
        c2_1, c3_2, c3_1 = c2, c3_1, c3
    return moduli


def pump_charge(pump, offsets, scale=1.0):
    """The pump curve at many offsets, extended at the ends as Pump does."""
    offsets = np.asarray(offsets, dtype=float)
    inside = np.interp(offsets, pump.offsets, pump.charge)
    below = pump.charge[0] - pump.down * (pump.offsets[0] - offsets)
    above = pump.charge[-1] + pump.up * (offsets - pump.offsets[-1])
    return scale * np.where(offsets < pump.offsets[0], below, np.where(offsets > pump.offsets[-1], above, inside))


def edge_errors(filter, pumps, pump_code, kvco, n_int, n_fracs, record=SWEEP_RECORD, settle=SWEEP_SETTLE):
    """Oscillator time error and fb - ref at each reference edge of noiseless loops, one row for each pump and
    fraction word, pump by pump.

    The runs step one reference period at a time, all of them at once. The
    PFD pulse is the edge loop's: the pump's current at the curve's ends while
    one edge has arrived, then the rest of the measured charge over the reset
    overlap. The filter is solved exactly over each piece and the fb edge is
    found from the oscillator's phase by a Newton step. The oscillator is
    linearised at the lock level, which the loop's few millivolts of vtune
    ripple allow. Each run starts from the modulator's reset with the divider's
    phase at the mean of the modulator's running error.
    """
    n_fracs = np.asarray(n_fracs, dtype=np.int64)
    if n_fracs.ndim != 1 or n_fracs.size == 0 or record < 1 or not pumps:
        raise ModelError("a sweep needs pumps, fraction words and a record")
    cycles = settle + record
    ratio = n_int + n_fracs / 2**24
    carrier = np.tile(ratio * FREF, len(pumps))
    quantization = np.cumsum(mash_moduli(n_int, n_fracs, cycles) - ratio[:, None], axis=1)
    quantization = np.tile(quantization, (len(pumps), 1)) / carrier[:, None]
    scale = pump_code / np.repeat([pump.code for pump in pumps], n_fracs.size)
    up = scale * np.repeat([pump.up for pump in pumps], n_fracs.size)
    down = scale * np.repeat([pump.down for pump in pumps], n_fracs.size)
    overlap = np.repeat([pump.overlap for pump in pumps], n_fracs.size)
    groups = [slice(index * n_fracs.size, (index + 1) * n_fracs.size) for index in range(len(pumps))]
    half = PERIOD / 2

    # the integrator's mode is given a decay of 1e-9 a period, so that the closed forms below stay finite
    rates = -np.maximum(-np.asarray(filter.eigenvalues, dtype=float), 1e-9 / PERIOD)
    drive = np.asarray(filter.input, dtype=float)
    weight = np.asarray(filter.output, dtype=float)
    coupling = weight * drive
    gain = kvco / carrier
    decay = np.exp(rates * PERIOD)
    free = weight * np.expm1(rates * PERIOD) / rates

    def pieces(intervals):
        """(exp(rate t) - 1) / rate and (exp(rate t) - 1 - rate t) / rate^2 for each interval and mode."""
        first = np.expm1(rates * intervals[..., None]) / rates
        return first, (first - intervals[..., None]) / rates

    state = np.zeros((carrier.size, 3))
    error = np.mean(quantization[:, :1024], axis=1)
    errors = np.empty((carrier.size, cycles))
    offsets = np.empty((carrier.size, cycles))
    for index in range(cycles):
        errors[:, index] = error

        # fb edge within the period, which starts half a period before the reference edge
        target = quantization[:, index] - error
        moment = half + target
        grow, area = pieces(np.stack([moment, np.maximum(target, 0.0)], axis=1))
        swing = (state * weight * grow[:, 0]).sum(axis=1) + up * (coupling * area[:, 1]).sum(axis=1)
        speed = (state * weight * (1 + rates * grow[:, 0])).sum(axis=1) + up * (coupling * grow[:, 1]).sum(axis=1)
        offset = target - gain * swing / (1 + gain * speed)
        offsets[:, index] = offset

        # the pulse's charge over its two pieces
        first = np.where(offset > 0, up, -down)
        charge = np.concatenate([pump_charge(pump, offset[group], scale[group]) for pump, group in zip(pumps, groups)])
        rest = (charge - first * np.abs(offset)) / overlap
        middle = half + np.maximum(offset, 0.0)
        edges = PERIOD - np.stack([half + np.minimum(offset, 0.0), middle, middle + overlap], axis=1)
        grow, area = pieces(edges)
        currents = np.stack([first, rest], axis=1)[..., None]
        states = drive * (grow[:, :2] - grow[:, 1:]) * currents
        areas = coupling * (area[:, :2] - area[:, 1:]) * currents
        error = error + gain * (state @ free + areas.sum(axis=(1, 2)))
        state = state * decay + states.sum(axis=1)
    if np.max(np.abs(offsets) + overlap[:, None]) > half:
        raise ModelError("fb - ref of a noiseless run leaves the half period that its pulse must fit in")
    return errors[:, settle:], offsets[:, settle:]


def record_density(errors, segment=SWEEP_SEGMENT):
    """One-sided density of each row of time errors in s^2/Hz, from Welch segments as long as the band's lower
    edge needs.

    Segments of 2^14 reference cycles give bins of 9.5 kHz, so the lowest bin
    lies at the band's 10 kHz edge, and a record of one and a half segments
    gives two of them with half overlap.
    """
    errors = np.atleast_2d(errors)
    if errors.shape[1] < segment or not np.all(np.isfinite(errors)):
        raise ModelError("a time-error record is shorter than one segment or not finite")
    frequency, density = signal.welch(errors, fs=FREF, nperseg=segment, detrend="linear", axis=1)
    return frequency[1:], density[:, 1:]


def record_jitter(errors, segment=SWEEP_SEGMENT):
    """rms of each row of time errors over the band."""
    frequency, density = record_density(errors, segment)
    return np.array([np.sqrt(integrate(frequency, row)) for row in density])


def modulator_sweep(filter, pump, pump_code, kvco, n_int=N_INT, fractions=None, record=SWEEP_RECORD,
                    segment=SWEEP_SEGMENT):
    """Quantization through the linear pump and folding by the measured one at each fraction, in seconds, with
    the mean and mean |fb - ref| and both densities under the measured pump."""
    fractions = sweep_fractions() if fractions is None else list(fractions)
    errors, offsets = edge_errors(filter, [pump.linear(), pump], pump_code, kvco, n_int, fractions, record)
    frequency, density = record_density(errors, segment)
    figures = np.array([np.sqrt(integrate(frequency, row)) for row in density])
    count = len(fractions)
    quantization, total = figures[:count], figures[count:]
    folding = np.sqrt(np.maximum(total ** 2 - quantization ** 2, 0.0))
    return [{"fraction": word / 2**24, "quantization": float(quantization[index]), "folding": float(folding[index]),
             "swing": float(np.mean(np.abs(offsets[count + index]))), "offset": float(np.mean(offsets[count + index])),
             "spectrum": (frequency, density[index], np.maximum(density[count + index] - density[index], 0.0))}
            for index, word in enumerate(fractions)]


def worst_fraction(rows):
    """The sweep's row whose quantization and folding together are largest."""
    if not rows:
        raise ModelError("the fraction sweep is empty")
    return max(rows, key=lambda row: row["quantization"] ** 2 + row["folding"] ** 2)


def write_phase_noise(path, densities, worst, carrier=TARGET / 2):
    """Single-sideband phase noise in dBc/Hz at the output by source over the band, an estimate, with the
    modulator's noiseless terms at the worst fraction beside it."""
    grid = np.logspace(np.log10(JITTER_BAND[0]), np.log10(JITTER_BAND[1]), 121)

    def on_grid(frequency, density):
        return np.interp(np.log(grid), np.log(frequency), np.maximum(density, 1e-300))

    sources = {name: on_grid(*value) for name, value in densities.items()}
    sources["random"] = sum(sources.values())
    frequency, quantization, folding = worst["spectrum"]
    sources["quantization"] = on_grid(frequency, quantization)
    sources["folding"] = on_grid(frequency, folding)
    columns = [grid] + [10 * np.log10(np.maximum((2 * np.pi * carrier) ** 2 * values / 2, 1e-30))
                        for values in sources.values()]
    header = (f"model estimate at the {carrier / 1e9:.1f} GHz output in dBc/Hz, noiseless modulator terms at "
              f"fraction {worst['fraction']:.6f}\noffset_hz " + " ".join(sources))
    np.savetxt(path, np.stack(columns, axis=1), fmt="%.6g", header=header)


def main():
    settings = spice.corner()
    folder = Path(settings["dir"]) / "model"
    vdd = settings["vdd"]
    print("every jitter figure below is an estimate: ngspice devices are silent in transient and it has no "
          "periodic noise analysis, so noise comes from .noise at bias points and simulated sensitivities; the "
          "modulator's quantization and folding come from noiseless edge runs and are not random jitter")

    # block runs at the corner
    start = cpu_seconds()
    filter, filter_error = lpf_fit(settings, folder)
    for name in ("r1", "c1", "c2", "r3", "c3"):
        value = getattr(filter, name)
        report(f"lpf_{name}_{'kohm' if name[0] == 'r' else 'pf'}", value / 1e3 if name[0] == "r" else value * 1e12)
    report("lpf_leak_mohm", filter.leak / 1e6)
    report("lpf_fit_error_pct", 100 * filter_error)
    pump, pump_noise, reference_noise, reference_slope = pump_fit(settings, folder)
    report("pump_slope_ua", pump.slope * 1e6)
    report("pump_up_ua", pump.up * 1e6)
    report("pump_down_ua", pump.down * 1e6)
    report("pump_zero_ps", pump.zero * 1e12)
    report("pump_overlap_ps", pump.overlap * 1e12)
    report("pump_mismatch_pct", 100 * pump.mismatch)
    tap = tdc_fit(settings, folder)
    report("tdc_tap_ps", tap * 1e12)
    tail = trim_tail(settings, folder)
    report("tail_code", tail)
    tank = tank_fit(settings, folder, tail)
    report("tank_fit_residual_mhz", tank.residual / 1e6)
    report("cpu_blocks_s", cpu_seconds() - start)

    # lock band for 4.0 GHz, the level nearest mid-supply
    candidates = {}
    for code in range(32):
        vtune = tank.vtune_for(code, TARGET)
        if vtune is not None:
            candidates[code] = vtune
    if not candidates:
        raise ModelError(f"no band reaches {TARGET / 1e9:.2f} GHz")
    code = min(candidates, key=lambda key: abs(candidates[key] - 0.5 * vdd))
    vtune = candidates[code]
    n = N_INT + N_FRAC / 2**24
    kvco = float(tank.gain(code, vtune))
    pump_code = table_pump_code(kvco, n)[0]
    report("lock_code", code)
    report("lock_vtune_v", vtune)
    report("lock_kvco_mhz_per_v", kvco / 1e6)
    report("lock_pump_code", pump_code)
    start = cpu_seconds()
    delay, latency = loop_bench.divider_fit(settings, folder / "divider", code, tail, vtune)
    report("divider_delay_ps", delay * 1e12)
    restart_cycles = latency * float(tank(code, vtune))
    report("divider_restart_cycles", restart_cycles)

    # oscillator noise, and the varactors' load on vtune with the tank running at the lock band
    offsets, osc_density, isf, held = oscillator_noise(settings, folder / "oscnoise", code, tail, vtune / vdd, TARGET)
    for name, value in isf.items():
        report(name, value)
    loads = varactor_load(settings, folder / "vload", code, tail, held)
    for share, value in zip(LOAD_SHARES, loads):
        print(f"varactor load at code {code}, {share:.2f} VDD: {value * 1e12:.3f} pF")
    load = VaractorLoad(tank, code, LOAD_SHARES, loads)
    report("vtune_load_pf", load(code, vtune) * 1e12)
    cell = filter
    filter = cell.with_load(load(code, vtune))

    # bands
    error, window, misses, entries = kvco_table(tank, vdd, tap)
    report("kvco_table_error_pct", 100 * error)
    report("kvco_window_needed_cycles", window)
    report("kvco_secant_misses", misses)
    rows = band_loops(tank, cell, pump, entries, vdd, load)
    for code_row, level, code_pump, held_end, bandwidth, peaking, low, high in rows:
        print(f"band {code_row:2d} at {level:.2f} VDD: pump code {code_pump:2d}{' (held at the end)' if held_end else ''}, "
              f"load {load(code_row, level * vdd) * 1e12:.3f} pF, {bandwidth / 1e6:.3f} MHz, {peaking:.2f} dB, "
              f"drift {low / 1e6:.3f} to {high / 1e6:.3f} MHz")
    report("pump_code_held", sum(row[3] for row in rows))
    report("bw_min_mhz", min(row[4] for row in rows) / 1e6)
    report("bw_max_mhz", max(row[4] for row in rows) / 1e6)
    report("peaking_db", max(row[5] for row in rows))
    report("bw_drift_min_mhz", min(row[6] for row in rows) / 1e6)
    report("bw_drift_max_mhz", max(row[7] for row in rows) / 1e6)

    # modulator's quantization and folding from noiseless runs over the set-point fractions
    slope = pump.slope * pump_code / pump.code
    loop = Loop(filter, slope, kvco, n)
    sweep = modulator_sweep(filter, pump, pump_code, kvco)
    for row in sweep:
        print(f"fraction {row['fraction']:.8f}: quantization {row['quantization'] * 1e12:.4f} ps, folding "
              f"{row['folding'] * 1e12:.4f} ps, mean |fb - ref| {row['swing'] * 1e12:.1f} ps, noiseless")
    worst = worst_fraction(sweep)
    lock_row = min(sweep, key=lambda row: abs(row["fraction"] - N_FRAC / 2**24))
    swing = max(row["swing"] for row in sweep)
    report("worst_fraction", worst["fraction"])
    report("mash_quantization_ps", worst["quantization"] * 1e12)
    report("mash_folding_ps", worst["folding"] * 1e12)
    report("mash_swing_ps", swing * 1e12)
    report("model_offset_ps", lock_row["offset"] * 1e12)

    # random jitter by source, device noise alone; while fb and ref are apart one switch conducts, with
    # about half the noise of both, so the modulator's swing adds half its mean to the on-time
    grid, density = pump_noise
    output = output_fit(settings, folder)
    on_time = pump.overlap + swing / 2
    report("pump_on_time_ps", on_time * 1e12)
    densities = {
        "osc": oscillator_density(offsets, osc_density, loop, TARGET),
        "pump": pump_density(grid, density * pump_code / pump.code, on_time / PERIOD, loop),
        "filter": filter_density(filter, loop, settings["temp"] + 273.15, TARGET),
        "reference": reference_density(*reference_noise, reference_slope, loop),
    }
    parts = [edge_density(*output[name], TARGET / 2) for name in ("postdiv", "cml2cmos")]
    densities["output"] = (parts[0][0], parts[0][1] + parts[1][1])
    shares = {name: np.sqrt(integrate(*value)) for name, value in densities.items()}
    for name, value in shares.items():
        report(f"rj_{name}_ps", value * 1e12)
    random = np.sqrt(sum(value ** 2 for value in shares.values()))
    report("rj_ps", random * 1e12)
    report("jitter_total_ps", np.hypot(random, np.hypot(worst["quantization"], worst["folding"])) * 1e12)
    write_phase_noise(folder / "phase_noise.txt", densities, worst)
    level_error = 0.5 * (LADDER[1] - LADDER[0]) * vdd
    for sign, name in ((1, "settle_above_us"), (-1, "settle_below_us")):
        report(name, settle_time(tank, filter, pump, code, pump_code, delay, vtune + sign * level_error, TARGET) * 1e6)
    report("cpu_model_s", cpu_seconds() - start)

    # relock through the logic top around the fitted loop, with the plant's levels from their decks
    relock_start = cpu_seconds()
    levels = relock.plant_levels(settings, folder / "levels", filter.load)
    report("hold_ladder_low_v", levels["ladder"][0])
    report("hold_ladder_high_v", levels["ladder"][-1])
    report("hold_tau_ns", levels["hold_tau"] * 1e9)
    for name, value in zip(("vc_hi_on_v", "vc_hi_off_v", "vc_lo_on_v", "vc_lo_off_v"), levels["window"]):
        report(name, value)
    for name, value in zip(("late_quarter_ps", "late_half_ps", "late_both_ps"), levels["late"][1:]):
        report(name, value * 1e12)
    report("cpu_levels_s", cpu_seconds() - relock_start)
    # a relock that ends without lock fails the relock rows, which then print no figure
    try:
        for name, value in relock.relock(tank, filter, pump, tap, delay, vdd, tail, restart_cycles, folder / "relock",
                                         levels=levels).items():
            report(name, value)
    except relock.RelockMissed as missed:
        print(f"relock missed: {missed}; no relock figure is printed")
    report("cpu_relock_s", cpu_seconds() - relock_start)
    report("cpu_total_s", cpu_seconds())


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, waves.WaveError, fit.FitError, ModelError, relock.RelockError,
            np.linalg.LinAlgError) as failure:
        print(f"model bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
