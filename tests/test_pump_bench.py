import re
from pathlib import Path

import numpy as np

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
    assert pairs[0] == (smallest, 0.5), "run 0's slope is scaled from the smallest code"
    assert len(pairs) == len(set(pairs)) == 4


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
