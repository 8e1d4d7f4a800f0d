import numpy as np
import pytest

from tanfrac import model
from test_model import NOMINAL, slope_tank

OFFSETS = np.array([-0.6, -0.3, -0.1, 0, 0.1, 0.3, 0.6]) * 1e-9


def pump_of(up, down, overlap=0.3e-9):
    return model.Pump(OFFSETS, np.where(OFFSETS > 0, up, down) * OFFSETS, 25, overlap)


def short_sweep(pump, fractions, kvco=100e6):
    return model.edge_errors(model.Filter(*NOMINAL), [pump], 25, kvco, 25, fractions, record=4096, settle=1024)


# modulator

def test_mash_moduli_match_the_modulator():
    words = [0, round(0.6 * 2**24), round(2**24 / 3), 1]
    moduli = model.mash_moduli(25, words, 300)
    for row, word in zip(moduli, words):
        mash = model.Mash111(25, word)
        assert list(row) == [16 + mash.p] + [16 + mash.clock() for _ in range(299)]


def test_sweep_fractions_cover_the_named_set():
    words = model.sweep_fractions()
    for step in range(32):
        assert step * 2**19 in words
    for power in range(6, 14):
        assert 2**(24 - power) in words and 2**24 - 2**(24 - power) in words
    assert round(2**24 / 3) in words and round(2**25 / 3) in words
    assert round(0.6 * 2**24) in words
    assert 45 <= len(words) <= 55 and len(set(words)) == len(words)
    assert all(0 <= word < 2**24 for word in words)


# noiseless edge runs

def test_integer_ratio_has_no_quantization_or_folding():
    errors, offsets = short_sweep(pump_of(130e-6, 120e-6), [0])
    assert np.std(errors) < 1e-16
    assert model.record_jitter(errors, 2048)[0] < 1e-16


def test_quantization_matches_the_exact_spectrum_through_the_loop():
    filter = model.Filter(*NOMINAL)
    word = round(0.3 * 2**24)
    errors, _ = model.edge_errors(filter, [pump_of(125e-6, 125e-6)], 25, 100e6, 25, [word], record=2**14, settle=2048)
    moduli = model.mash_moduli(25, [word], 2048 + 2**14)[0]
    ratio = 25 + word / 2**24
    running = np.cumsum(moduli - ratio) / (ratio * model.FREF)
    frequency, density = model.record_density(running[None, 2048:])
    loop = model.Loop(filter, 125e-6, 100e6, ratio)
    exact = np.sqrt(model.integrate(frequency, density[0] * np.abs(loop.closed(frequency)) ** 2))
    assert model.record_jitter(errors)[0] == pytest.approx(exact, rel=0.05)
    assert 0.1e-12 < exact < 0.5e-12


def test_edge_errors_follow_the_edge_loop():
    tank, _ = slope_tank()
    code = 30
    vtune = tank.vtune_for(code, 4.0e9)
    pump = pump_of(130e-6, 120e-6, 0.36e-9)
    loop = model.EdgeLoop(tank, model.Filter(*NOMINAL), pump, code, 25, 300e-12, vtune)
    reference = loop.time_error(4096 + 1024, 4.0e9)[1024:]
    errors, offsets = model.edge_errors(model.Filter(*NOMINAL), [pump], 25, float(tank.gain(code, vtune)), 25,
                                        [model.N_FRAC], record=4096, settle=1024)
    assert model.record_jitter(errors, 2048)[0] == pytest.approx(model.record_jitter(reference, 2048)[0], rel=0.03)
    logged = np.array([offset for _, offset in loop.log[-4096:]])
    assert np.mean(np.abs(offsets)) == pytest.approx(np.mean(np.abs(logged)), rel=0.02)


def test_linear_pump_folds_nothing():
    rows = model.modulator_sweep(model.Filter(*NOMINAL), pump_of(125e-6, 125e-6), 25, 100e6,
                                 fractions=[round(0.6 * 2**24)], record=4096, segment=2048)
    assert rows[0]["folding"] < 1e-3 * rows[0]["quantization"]
    assert rows[0]["quantization"] > 0.05e-12


def test_mismatch_folds_in_either_direction():
    fractions = [round(2**24 / 3)]
    filter = model.Filter(*NOMINAL)
    weak_up = model.modulator_sweep(filter, pump_of(115e-6, 135e-6), 25, 100e6, fractions=fractions, record=4096,
                                     segment=2048)[0]
    weak_down = model.modulator_sweep(filter, pump_of(135e-6, 115e-6), 25, 100e6, fractions=fractions, record=4096,
                                     segment=2048)[0]
    small = model.modulator_sweep(filter, pump_of(123e-6, 127e-6), 25, 100e6, fractions=fractions, record=4096,
                                     segment=2048)[0]
    assert weak_up["folding"] > 2 * small["folding"]
    assert weak_down["folding"] > 2 * small["folding"]
    assert weak_up["folding"] == pytest.approx(weak_down["folding"], rel=0.5)
    assert weak_up["quantization"] == pytest.approx(weak_down["quantization"], rel=0.1)


def test_worst_fraction_in_both_orders():
    low = {"fraction": 0.25, "quantization": 0.3e-12, "folding": 0.1e-12}
    high = {"fraction": 1 / 3, "quantization": 0.1e-12, "folding": 0.4e-12}
    assert model.worst_fraction([low, high]) is high
    assert model.worst_fraction([high, low]) is high
    with pytest.raises(model.ModelError):
        model.worst_fraction([])


def test_record_jitter_refuses_short_or_garbled():
    with pytest.raises(model.ModelError):
        model.record_jitter(np.zeros(100), 2048)
    errors = np.zeros(4096)
    errors[7] = np.nan
    with pytest.raises(model.ModelError):
        model.record_jitter(errors, 2048)


def test_edge_errors_refuse_no_pump_or_fraction():
    with pytest.raises(model.ModelError):
        model.edge_errors(model.Filter(*NOMINAL), [], 25, 100e6, 25, [0])
    with pytest.raises(model.ModelError):
        model.edge_errors(model.Filter(*NOMINAL), [pump_of(125e-6, 125e-6)], 25, 100e6, 25, [])


# output path and the varactor load

def test_edge_density_known_answer():
    frequency = np.logspace(2, 10, 161)
    density = np.full_like(frequency, 1e-18)
    grid, value = model.edge_density(frequency, density, 1e10, 2e9)
    variance = 1e-18 * (1e10 - 1e2)
    expected = (1e-18 + variance / 1e9) / 1e20 * (50e6 - 10e3)
    assert model.integrate(grid, value) == pytest.approx(expected, rel=1e-3)
    faster = model.integrate(*model.edge_density(frequency, density, 2e10, 2e9))
    assert faster == pytest.approx(expected / 4, rel=1e-3)
    with pytest.raises(model.ModelError):
        model.edge_density(frequency, density, 0.0, 2e9)


def load_log(shares, points=8, scale=1.0, frequency=model.LOAD_HZ):
    lines = ["noise and other lines"]
    for point in range(points):
        for share in shares:
            capacitance = scale * (1.5e-12 - 1.2e-12 * share)
            lines.append(f"load_point {point} {share} {frequency} 1e-9 {-2 * np.pi * frequency * capacitance:.9e}")
    return "\n".join(lines)


def test_load_points_known_answer():
    shares = model.LOAD_SHARES
    loads = model.load_points(load_log(shares), shares)
    assert loads == pytest.approx([1.5e-12 - 1.2e-12 * share for share in shares], rel=1e-6)


def test_load_points_refuse_missing_garbled_or_inductive():
    shares = model.LOAD_SHARES
    with pytest.raises(model.ModelError):
        model.load_points(load_log(shares, points=7), shares)
    with pytest.raises(model.ModelError):
        model.load_points(load_log(shares).replace("load_point 3 0.5", "load_point 3 nan"), shares)
    with pytest.raises(model.ModelError):
        model.load_points(load_log(shares, scale=-1), shares)
    with pytest.raises(model.ModelError):
        model.load_points(load_log(shares, frequency=1e6), shares)


def test_varactor_load_follows_level_and_code():
    tank, _ = slope_tank()
    shares = (0.3, 0.4, 0.5, 0.6, 0.7)
    load = model.VaractorLoad(tank, 16, shares, [1.3e-12, 1.0e-12, 0.85e-12, 0.65e-12, 0.4e-12])
    assert load(16, 0.6) == pytest.approx(0.85e-12)
    assert load(16, 0.42) > load(16, 0.6) > load(16, 0.78)
    assert load(20, 0.6) == pytest.approx(0.85e-12 * tank.weight(20) / tank.weight(16))
    with pytest.raises(model.ModelError):
        model.VaractorLoad(tank, 16, shares, [1.3e-12, 1.0e-12, 0.0, 0.65e-12, 0.4e-12])


def test_held_points_span_one_cycle():
    period = 250e-12
    time = np.linspace(0, 10 * period, 4001)
    tank = 0.7 * np.sin(2 * np.pi * time / period)
    value = {"tank": tank, "outp": 1.2 + tank / 2, "outn": 1.2 - tank / 2}
    held = model.held_points(time, value, period)
    assert len(held) == model.BIAS_POINTS
    assert held[0]["vp"] == pytest.approx(1.2, abs=2e-3)
    assert held[2]["vp"] == pytest.approx(1.55, abs=2e-3) and held[2]["vn"] == pytest.approx(0.85, abs=2e-3)
    assert held[6]["vp"] == pytest.approx(0.85, abs=2e-3)


# filter with the load

def test_filter_load_replaces_the_fitted_one():
    fitted = model.Filter(*NOMINAL[:4], 1.2e-12, load=0.2e-12)
    loaded = fitted.with_load(0.85e-12)
    assert loaded.c3 == pytest.approx(1.85e-12)
    assert loaded.load == pytest.approx(0.85e-12)
    assert loaded.with_load(0.2e-12).c3 == pytest.approx(1.2e-12)
    with pytest.raises(model.ModelError):
        fitted.with_load(0.0)


def test_band_loops_take_the_load_at_each_level():
    tank, _ = slope_tank(0.05)
    filter = model.Filter(*NOMINAL[:4], 1.0e-12)
    entries = model.kvco_table(tank, 1.2, 50e-12)[3]
    pump = pump_of(125e-6, 125e-6)
    calls = []

    def heavy(code, vtune):
        calls.append((code, round(vtune, 6)))
        return 1.3e-12

    light = model.band_loops(tank, filter, pump, entries, 1.2, lambda code, vtune: 0.05e-12)
    loaded = model.band_loops(tank, filter, pump, entries, 1.2, heavy)
    assert max(row[5] for row in loaded) > max(row[5] for row in light) + 0.1
    assert (7, 0.42) in calls and (31, 0.78) in calls


def test_phase_noise_table(tmp_path):
    grid = np.logspace(3, 9, 61)
    densities = {"osc": (grid, np.full_like(grid, 1e-30)), "pump": (grid, np.full_like(grid, 4e-30))}
    worst = {"fraction": 0.25, "spectrum": (grid, np.full_like(grid, 1e-31), np.zeros_like(grid))}
    path = tmp_path / "phase_noise.txt"
    model.write_phase_noise(path, densities, worst)
    text = path.read_text()
    assert "model estimate" in text and "offset_hz osc pump random quantization folding" in text
    table = np.loadtxt(path)
    expected = 10 * np.log10((2 * np.pi * 2.0e9) ** 2 * 1e-30 / 2)
    assert table.shape == (121, 6)
    assert table[:, 3] == pytest.approx(expected + 10 * np.log10(5), abs=1e-3)
    assert table[:, 1] == pytest.approx(expected, abs=1e-3)
    assert table[:, 2] - table[:, 1] == pytest.approx(10 * np.log10(4), abs=1e-3)


def output_spectra(folder):
    grid = np.logspace(3, 10, 71)
    (folder / "output").mkdir()
    for name in ("divnoise.txt", "outnoise.txt"):
        np.savetxt(folder / "output" / name, np.stack([grid, np.full_like(grid, 1e-8)], axis=1))
    return grid


def test_output_fit_reads_slopes_and_refuses_a_missing_line(tmp_path, monkeypatch):
    grid = output_spectra(tmp_path)
    monkeypatch.setattr(model, "simulate", lambda *args, **kwargs: "output_edges 6e9 5e9 1.0 0.62\n")
    parts = model.output_fit({}, tmp_path)
    assert parts["postdiv"][2] == pytest.approx(6e9) and parts["cml2cmos"][2] == pytest.approx(5e9)
    assert parts["postdiv"][1] == pytest.approx(np.full_like(grid, 1e-16))
    monkeypatch.setattr(model, "simulate", lambda *args, **kwargs: "output_edges 6e9 nan-garbled\n")
    with pytest.raises(model.ModelError):
        model.output_fit({}, tmp_path)


def test_output_fit_refuses_a_divider_that_does_not_toggle(tmp_path, monkeypatch):
    output_spectra(tmp_path)
    monkeypatch.setattr(model, "simulate", lambda *args, **kwargs: "output_edges 1.3e6 1.8e7 0.95 0.002\n")
    with pytest.raises(model.ModelError, match="does not toggle"):
        model.output_fit({}, tmp_path)
