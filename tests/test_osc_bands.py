import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

BENCH = Path(__file__).resolve().parents[1] / "benches" / "osc.sp"

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


def section(start, end):
    text = BENCH.read_text()
    first = text.index(start)
    return text[first:text.index(end, first)]


def figures(output):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", output, re.M)}


def run_span(tmp_path, frequency_ghz=4.0, growth_per_ns=0.0, stop_ns=3.2, tries=0, amplitude=0.4, ringing=0.0):
    # tank voltage starting at a trough, so rise k falls (k - 0.75) periods in
    period = 1e-9 / frequency_ghz
    swing = f"{amplitude}*(1+{growth_per_ns}*time*1e9)"
    wave = f"{swing}*sin(6.283185307*{frequency_ghz}e9*time-1.570796327)/2"
    if ringing:
        # the tank sits at zero until the kick, with a small fast ringing as a real operating point leaves
        wave = (f"(time<20p ? {ringing}*sin(6.283185307*300e9*time) : "
                f"{swing}*sin(6.283185307*{frequency_ghz}e9*time-1.570796327)/2)")
    lines = [
        "span test",
        f"bp outp 0 v = 1.2 + {wave}",
        f"bn outn 0 v = 1.2 - {wave}",
        "vv vtune 0 sin(0.5 0.02 8e9)",
        ".control",
        "setplot const",
        "let c = 7",
        "set fraction = 0.4",
        "let kick = 18m",
        "let reruns = 0",
        f"let tries = {tries}",
        "let settled = 0",
        "while settled = 0",
        f"tran {period / 100:.6g} {stop_ns}n 0 {period / 100:.6g}",
        "let vd = v(outp)-v(outn)",
        section("      * span and swing", "    if $fraction = 0.2"),
        'echo "f_ghz = $&f"',
        'echo "change_pct = $&change"',
        'echo "vtune_mean_v = $&vtune_mean"',
        'let kick_now = const.kick',
        'echo "kick_a = $&kick_now"',
        'echo "tries_count = $&const.tries"',
        "quit 0",
        ".endc",
        ".end",
    ]
    deck = tmp_path / "span.sp"
    deck.write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path, timeout=120)
    return done, figures(done.stdout)


def expected_change(frequency_ghz, growth_per_ns):
    # rms of one cycle scales with the envelope at the cycle's middle
    period_ns = 1 / frequency_ghz
    first = 1 + growth_per_ns * (6.5 - 0.75) * period_ns
    last = 1 + growth_per_ns * (10.5 - 0.75) * period_ns
    return 100 * abs(last - first) / first


def test_steady_swing_reads_its_frequency(tmp_path):
    done, found = run_span(tmp_path)
    assert done.returncode == 0, done.stdout + done.stderr
    assert found["f_ghz"] == pytest.approx(4.0, rel=2e-5)
    assert found["change_pct"] == pytest.approx(0, abs=0.01)
    assert found["vtune_mean_v"] == pytest.approx(0.5, abs=1e-3)
    assert found["tries_count"] == 1


def test_ringing_before_the_kick_is_not_counted(tmp_path):
    done, found = run_span(tmp_path, ringing=3e-4)
    assert done.returncode == 0, done.stdout + done.stderr
    assert found["f_ghz"] == pytest.approx(4.0, rel=2e-5)
    span_from = float(re.search(r"^span_from\s+=\s+(\S+)", done.stdout, re.M).group(1))
    assert span_from == pytest.approx(5.25e-9 / 4, rel=1e-3)


def test_lower_frequency(tmp_path):
    done, found = run_span(tmp_path, frequency_ghz=3.4, stop_ns=3.8)
    assert done.returncode == 0, done.stdout + done.stderr
    assert found["f_ghz"] == pytest.approx(3.4, rel=2e-5)


@pytest.mark.parametrize("growth", [0.002, -0.002])
def test_small_change_passes_in_either_direction(tmp_path, growth):
    done, found = run_span(tmp_path, growth_per_ns=growth)
    assert done.returncode == 0, done.stdout + done.stderr
    assert found["change_pct"] == pytest.approx(expected_change(4.0, growth), rel=0.05)
    assert found["change_pct"] < 0.25


@pytest.mark.parametrize("growth", [0.01, -0.01])
def test_moving_swing_fails_on_the_last_try(tmp_path, growth):
    done, found = run_span(tmp_path, growth_per_ns=growth, tries=2)
    assert done.returncode != 0
    assert "swing still moves" in done.stdout
    assert "f_ghz" not in found


def test_moving_swing_is_run_twice_then_fails(tmp_path):
    done, found = run_span(tmp_path, growth_per_ns=0.01)
    assert done.returncode != 0
    assert "swing still moves" in done.stdout
    assert len(re.findall(r"^swing_last\s+=", done.stdout, re.M)) == 3


def test_kick_follows_the_settled_swing(tmp_path):
    done, found = run_span(tmp_path)
    assert found["kick_a"] == pytest.approx(18e-3, rel=1e-4)
    done, found = run_span(tmp_path, growth_per_ns=0.002)
    early = 1 + 0.002 * (2.5 - 0.75) / 4
    last = 1 + 0.002 * (10.5 - 0.75) / 4
    assert found["kick_a"] == pytest.approx(18e-3 * (last / early) ** 2, rel=1e-3)


def test_too_few_cycles_fail(tmp_path):
    done, found = run_span(tmp_path, stop_ns=2.0)
    assert done.returncode != 0
    assert "too few cycles" in done.stdout
    assert "f_ghz" not in found


def test_flat_tank_fails(tmp_path):
    done, found = run_span(tmp_path, amplitude=0.0)
    assert done.returncode != 0
    assert "f_ghz" not in found


def run_levels(tmp_path, raw, measured, supply=1.2):
    lines = ["level test", "r1 a 0 1", "v1 a 0 1", ".control", "setplot const", f"let supply = {supply}", "let c = 0",
             "let vtune_offset_max = 0"]
    for name, values in (("f", raw), ("v", measured)):
        for index, level in enumerate((2, 4, 6, 8)):
            lines.append(f"compose {name}{level} values {values[index]:.12g} 0")
    lines.append(section("  * band at the levels", '  echo "band $&c'))
    lines += [
        'echo "f2_ghz = $&low"',
        'echo "f4_ghz = $&mid_low"',
        'echo "f6_ghz = $&mid_high"',
        'echo "f8_ghz = $&high"',
        'echo "offset_max_mv = $&vtune_offset_max"',
        "quit 0",
        ".endc",
        ".end",
    ]
    deck = tmp_path / "levels.sp"
    deck.write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path)
    return done, figures(done.stdout)


def band(vtune):
    return 3.9 + 0.1 * vtune


@pytest.mark.parametrize("offsets_mv", [(3, 5, 7, 4), (-4, 6, -2, 1), (0, 0, 0, 0)])
def test_points_move_to_their_levels(tmp_path, offsets_mv):
    levels = [0.24, 0.48, 0.72, 0.96]
    measured = [level + offset / 1000 for level, offset in zip(levels, offsets_mv)]
    done, found = run_levels(tmp_path, [band(value) for value in measured], measured)
    assert done.returncode == 0, done.stdout + done.stderr
    for key, level in zip(("f2_ghz", "f4_ghz", "f6_ghz", "f8_ghz"), levels):
        assert found[key] == pytest.approx(band(level), abs=1e-5)
    assert found["offset_max_mv"] == pytest.approx(max(abs(value) for value in offsets_mv), abs=1e-6)


def test_curved_band_within_ten_kilohertz(tmp_path):
    def curved(vtune):
        return 3.9 + 0.05 * vtune + 0.1 * vtune ** 2

    levels = [0.24, 0.48, 0.72, 0.96]
    measured = [level + 0.007 for level in levels]
    done, found = run_levels(tmp_path, [curved(value) for value in measured], measured)
    for key, level in zip(("f2_ghz", "f4_ghz", "f6_ghz", "f8_ghz"), levels):
        assert found[key] == pytest.approx(curved(level), abs=1e-5)
    assert not math.isclose(found["f8_ghz"], curved(0.967), abs_tol=1e-4)


def test_level_follows_supply(tmp_path):
    levels = [0.228, 0.456, 0.684, 0.912]
    measured = [level + 0.005 for level in levels]
    done, found = run_levels(tmp_path, [band(value) for value in measured], measured, supply=1.14)
    assert found["f2_ghz"] == pytest.approx(band(0.228), abs=1e-5)
    assert found["f8_ghz"] == pytest.approx(band(0.912), abs=1e-5)
