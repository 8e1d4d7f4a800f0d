import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from tanfrac import fit

ROOT = Path(__file__).resolve().parents[1]
BENCH = (ROOT / "benches" / "pump.sp").read_text()


def devices(text, names):
    lines = {}
    for line in text.splitlines():
        fields = line.split("$")[0].split(";")[0].split()
        if fields and fields[0] in names:
            lines[fields[0]] = " ".join(fields)
    return lines


def subckt(text, name):
    match = re.search(rf"^\.subckt {name} .*?^\.ends", text, re.MULTILINE | re.DOTALL)
    assert match, f"no subckt {name}"
    return match.group(0)


def block(first, after):
    lines = BENCH.splitlines()
    start = next(index for index, line in enumerate(lines) if line.strip().startswith(first))
    end = next(index for index in range(start, len(lines)) if lines[index].strip().startswith(after))
    return "\n".join(line.strip() for line in lines[start:end])


def control(setup, text):
    deck = f"measurement check\n.control\n{setup}\n{text}\n.endc\n.end\n"
    result = subprocess.run(["ngspice", "-b"], input=deck, capture_output=True, text=True, timeout=60)
    found = dict(re.findall(r"^result (\w+) (\S+)$", result.stdout, re.MULTILINE))
    return {name: float(value) for name, value in found.items()}


def vector(name, values):
    lines = [f"let {name} = vector({len(values)})"]
    lines += [f"let {name}[{index}] = {value!r}" for index, value in enumerate(values)]
    return "\n".join(lines)


def gain_match(phase, charge):
    setup = "\n".join([f"let points = {len(phase)}", "let m = 0", "let eps = vector(1) * 0 + 1e3",
                       vector("phase", phase), vector("charge", charge)])
    text = block("* gain each side of the middle point", "let down_ua") + "\necho \"result eps $&eps\""
    return control(setup, text)


def zero_crossing(phase, charge):
    setup = "\n".join(["let m = 0", "let zeros = vector(1) * 0 + 1e6", vector("phase", phase), vector("charge", charge)])
    text = block("let slope = 0", "if m = 0") + "\necho \"result zero $&zeros\""
    return control(setup, text)


def test_codes_span_the_table():
    codes = [fit.pump_code(kvco, n) for kvco in np.linspace(60e6, 125e6, 14) for n in np.linspace(24.96, 26.24, 9)]
    match = re.search(r"^compose codes values (\d+) (\d+)$", BENCH, re.MULTILINE)
    assert match
    assert (int(match.group(1)), int(match.group(2))) == (min(codes), max(codes))


def test_every_lock_level_at_the_smallest_code():
    codes = re.search(r"^compose all_codes values (.+)$", BENCH, re.MULTILINE)
    levels = re.search(r"^compose all_levels values (.+)$", BENCH, re.MULTILINE)
    assert codes and levels
    pairs = list(zip(codes.group(1).split(), (float(value) for value in levels.group(1).split())))
    smallest, largest = re.search(r"^compose codes values (\d+) (\d+)$", BENCH, re.MULTILINE).groups()
    assert {level for code, level in pairs if code == smallest} == {0.3, 0.5, 0.7}
    assert (largest, 0.5) in pairs
    assert len(pairs) == 4


def test_curve_spans_half_a_nanosecond_in_25_ps_steps():
    assert re.search(r"^\s*let points = 41$", BENCH, re.MULTILINE)
    assert "step * 25e-12 - 500e-12" in BENCH


def test_launch_is_the_dividers_retiming_flop():
    divider = subckt((ROOT / "cells" / "mmd.spice").read_text(), "mmd")
    names = {"xfr_p", "xfr_n", "xf1_c", "xf1_p", "xf1_n", "xf2_p", "xf2_n1", "xf2_n2",
             "xf3_p", "xf3_n1", "xf3_n2", "xf3_n3", "xf3_r", "xfo_p", "xfo_n"}
    wires = {"cw_f1", "cw_f1x", "cw_f2", "cw_f2z", "cw_f3z", "cw_fbb", "cw_f3r", "cw_rstb"}
    expected = devices(divider, names | wires)
    assert set(expected) == names | wires
    assert devices(subckt(BENCH, "launch"), names | wires) == expected


def test_device_reader_sees_a_changed_size():
    line = "xfo_p fb fbb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 $ drives the pfd"
    assert devices(line, {"xfo_p"}) != devices(line.replace("w=4u", "w=8u"), {"xfo_p"})


def test_mismatch_probes_are_equal():
    probes = devices(BENCH, {"xprobe_a", "xprobe_b"})
    assert probes["xprobe_a"].split()[5:] == probes["xprobe_b"].split()[5:]
    assert probes["xprobe_a"].split()[1:3] == ["probe_a", "probe_a"]


@pytest.mark.parametrize("down, up", [(0.1, 0.12), (0.12, 0.1)])
def test_gain_match_of_a_known_curve(down, up):
    phase = [-500 + 25 * index for index in range(41)]
    charge = [(up if value > 0 else down) * value + 0.7 for value in phase]
    expected = 200 * (up - down) / (up + down)
    assert gain_match(phase, charge)["eps"] == pytest.approx(expected, abs=0.01)


def test_gain_match_of_a_garbled_curve_fails():
    phase = [-500 + 25 * index for index in range(41)]
    assert gain_match(phase, [0.1] * 5)["eps"] == 1e3
    assert gain_match(phase, [0.0] * 41)["eps"] == 1e3


@pytest.mark.parametrize("first, second", [((-25.0, -1.0), (25.0, 4.0)), ((25.0, 4.0), (-25.0, -1.0))])
def test_zero_crossing_of_two_cycles(first, second):
    phase, charge = zip(first, second)
    assert zero_crossing(list(phase), list(charge))["zero"] == pytest.approx(-15.0)


def test_zero_crossing_without_a_slope_fails():
    assert zero_crossing([10.0, 10.0], [1.0, 1.0])["zero"] == 1e6
    assert zero_crossing([-25.0, 25.0], [1.0, -1.0])["zero"] == 1e6
