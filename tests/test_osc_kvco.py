import re
import shutil
import subprocess
from pathlib import Path

import pytest

BENCH = Path(__file__).resolve().parents[1] / "benches" / "osc.sp"

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


def kvco_section():
    text = BENCH.read_text()
    start = text.index("* kvco at 0.3, 0.5 and 0.7 of vdd")
    end = text.index("* band figures", start)
    return text[start:end]


def run(tmp_path, bands, supply=1.2):
    lines = ["kvco figures", "r1 a 0 1", "v1 a 0 1", ".control", "setplot const", f"let supply = {supply}"]
    for name, index in (("f2", 0), ("f4", 1), ("f6", 2), ("f8", 3)):
        values = " ".join(f"{band[index]:.9g}" for band in bands)
        lines.append(f"compose {name} values {values}")
    lines.append(kvco_section())
    lines += [
        'echo "kvco_spread_pct = $&kvco_spread"',
        'echo "kvco_min_mhz_per_v = $&kvco_min"',
        'echo "kvco_max_mhz_per_v = $&kvco_max"',
        "quit 0",
        ".endc",
        ".end",
    ]
    deck = tmp_path / "kvco.sp"
    deck.write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path)
    figures = {}
    for name, value in re.findall(r"^(kvco_\w+) = (\S+)$", done.stdout, re.M):
        figures[name] = float(value)
    return done, figures


def band(start_ghz, gains_mhz_per_v, supply=1.2):
    step = 0.2 * supply
    points = [start_ghz]
    for gain in gains_mhz_per_v:
        points.append(points[-1] + gain * step / 1000)
    return points


def test_flat_gain(tmp_path):
    bands = [band(4.3 - 0.022 * code, (80, 80, 80)) for code in range(32)]
    done, figures = run(tmp_path, bands)
    assert done.returncode == 0, done.stdout + done.stderr
    assert figures["kvco_min_mhz_per_v"] == pytest.approx(80, rel=1e-4)
    assert figures["kvco_max_mhz_per_v"] == pytest.approx(80, rel=1e-4)
    assert figures["kvco_spread_pct"] == pytest.approx(0, abs=1e-3)


def test_step_follows_supply(tmp_path):
    bands = [band(3.4 - 0.022 * code, (60, 60, 60), supply=1.14) for code in range(32)]
    done, figures = run(tmp_path, bands, supply=1.14)
    assert done.returncode == 0, done.stdout + done.stderr
    assert figures["kvco_min_mhz_per_v"] == pytest.approx(60, rel=1e-4)


@pytest.mark.parametrize("first, second", [(3, 20), (20, 3)])
def test_worst_code_in_either_order(tmp_path, first, second):
    gains = [(80, 80, 80)] * 32
    gains[first] = (70, 91, 70)
    gains[second] = (60, 90, 120)
    bands = [band(4.3 - 0.022 * code, gains[code]) for code in range(32)]
    done, figures = run(tmp_path, bands)
    assert done.returncode == 0, done.stdout + done.stderr
    assert figures["kvco_spread_pct"] == pytest.approx(100 * 30 / 90, rel=1e-4)
    assert figures["kvco_min_mhz_per_v"] == pytest.approx(60, rel=1e-4)
    assert figures["kvco_max_mhz_per_v"] == pytest.approx(120, rel=1e-4)


def test_edge_and_middle_both_count(tmp_path):
    gains = [(80, 80, 80)] * 32
    gains[7] = (100, 70, 70)
    bands = [band(4.3 - 0.022 * code, gains[code]) for code in range(32)]
    done, figures = run(tmp_path, bands)
    assert figures["kvco_spread_pct"] == pytest.approx(100 * 20 / 80, rel=1e-4)


def test_falling_band_shows_negative_gain(tmp_path):
    gains = [(80, 80, 80)] * 32
    gains[12] = (-50, -50, -50)
    bands = [band(4.3 - 0.022 * code, gains[code]) for code in range(32)]
    done, figures = run(tmp_path, bands)
    assert figures["kvco_min_mhz_per_v"] == pytest.approx(-50, rel=1e-4)


def test_missing_frequency_fails(tmp_path):
    bands = [band(4.3 - 0.022 * code, (80, 80, 80)) for code in range(32)]
    bands[9][2] = 0
    done, figures = run(tmp_path, bands)
    assert done.returncode != 0
    assert "error: a band frequency is missing" in done.stdout
    assert "kvco_spread_pct" not in figures

