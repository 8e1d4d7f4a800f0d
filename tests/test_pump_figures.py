import re
import shutil
import subprocess
from pathlib import Path

import pytest

BENCH = (Path(__file__).resolve().parents[1] / "benches" / "pump.sp").read_text()

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


def section(start, end):
    first = BENCH.index(start) + len(start)
    return BENCH[first:BENCH.index(end, first)]


def run(tmp_path, vectors, code, echoes):
    lines = ["pump figures", "r1 a 0 1", "v1 a 0 1", ".control", "setplot const"]
    for name, values in vectors.items():
        lines.append(f"let {name} = vector({len(values)})")
        lines += [f"let {name}[{index}] = {value:.9g}" for index, value in enumerate(values)]
    lines += [code] + [f'echo "{name} = $&{name}"' for name in echoes] + ["quit 0", ".endc", ".end"]
    deck = tmp_path / "figures.sp"
    deck.write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "rror" not in done.stdout + done.stderr, done.stdout + done.stderr
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", done.stdout, re.M)}


def pair_zero(tmp_path, phases, charges):
    code = section("    let pair_charge = charges[0,1]\n", "    let zeros[0] = zero_pair")
    vectors = {"pair_phase": phases, "pair_charge": charges}
    return run(tmp_path, vectors, code, ["zero_pair", "slope_pair"])


def curve_gains(tmp_path, phases, charges):
    code = section("      * gain each side of the middle point by least squares\n", "      let eps[m] = eps_curve")
    zero = section("      * zero of the curve between the points either side\n", "      echo ")
    vectors = {"curve_phase": phases, "curve_charge": charges, "points": [len(phases)], "half": [len(phases) // 2]}
    read = "let gain_down = gains[0]\nlet gain_up = gains[1]\n"
    return run(tmp_path, vectors, code + zero + read, ["eps_curve", "gain_down", "gain_up", "zero_curve"])


def ramp(up, down, offset=0.0):
    phases = [25.0 * step - 500 for step in range(41)]
    return phases, [(up if phase > 0 else down) * phase + offset for phase in phases]


@pytest.mark.parametrize("phases, charges", [((-25, 25), (-3.9, 1.1)), ((25, -25), (1.1, -3.9))])
def test_zero_between_two_cycles(tmp_path, phases, charges):
    figures = pair_zero(tmp_path, phases, charges)
    assert figures["zero_pair"] == pytest.approx(14, abs=1e-6)
    assert figures["slope_pair"] == pytest.approx(0.1, rel=1e-6)


def test_zero_outside_the_pair(tmp_path):
    figures = pair_zero(tmp_path, (-30, 20), (-8.0, -3.0))
    assert figures["zero_pair"] == pytest.approx(50, abs=1e-6)


@pytest.mark.parametrize("phases, charges", [((-25, 25), (1.1, -3.9)), ((10, 10.5), (-1, 1))])
def test_zero_from_a_wrong_pair_fails(tmp_path, phases, charges):
    assert pair_zero(tmp_path, phases, charges)["zero_pair"] >= 1e6


@pytest.mark.parametrize("up, down, expected", [(0.1, 0.095, 200 * 0.005 / 0.195), (0.095, 0.1, -200 * 0.005 / 0.195)])
def test_gain_mismatch_keeps_its_sign(tmp_path, up, down, expected):
    figures = curve_gains(tmp_path, *ramp(up, down, offset=-1.4))
    assert figures["eps_curve"] == pytest.approx(expected, rel=1e-5)
    assert figures["gain_down"] == pytest.approx(down, rel=1e-6)
    assert figures["gain_up"] == pytest.approx(up, rel=1e-6)
    assert figures["zero_curve"] == pytest.approx(1.4 / up, abs=1e-3)


def test_equal_gains_read_zero(tmp_path):
    assert curve_gains(tmp_path, *ramp(0.1, 0.1, offset=0.7))["eps_curve"] == pytest.approx(0, abs=1e-9)


def test_falling_curve_fails(tmp_path):
    figures = curve_gains(tmp_path, *ramp(-0.1, -0.1))
    assert figures["eps_curve"] >= 1e3
    assert figures["zero_curve"] >= 1e6


def test_curve_ramps_cover_the_window():
    assert re.search(r"^let points = 41$", BENCH, re.M) and re.search(r"^let half = 20$", BENCH, re.M)
    assert "let targets[at] = 25 * i" in BENCH and "let targets[at] = -25 * (i + 1)" in BENCH


def test_samples_print_no_gain_figure():
    figures = section("* figures\n", ".endc")
    assert figures.index("if sample = 0") < figures.index('echo "eps_window_pct')
    assert figures.index('echo "phase_error_ps') < figures.index("if sample = 0")
