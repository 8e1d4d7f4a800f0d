import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CELL = (ROOT / "cells" / "pfd.spice").read_text()
PORTS = "vdd vss ref fb up upb dn dnb win rst"


def devices(text):
    found = {}
    for line in text.splitlines():
        fields = line.split(";")[0].split()
        if fields and fields[0].startswith("x"):
            found[fields[0]] = fields[1:]
    return found


def driver(text, prefix, flop, true, inverted):
    names = {"q" + flop: "in", true: "out", inverted: "outb"}
    lines = {}
    for name, fields in devices(text).items():
        if name.startswith("x" + prefix) and name[2] in "atcxo":
            renamed = [names.get(field, field.replace(prefix, "", 1) if field.startswith(prefix) else field)
                       for field in fields]
            lines[name[2:]] = renamed
    assert lines, f"no driver {prefix}"
    return lines


def loads(text, node):
    count = 0
    for name, fields in devices(text).items():
        if "sg13_lv_nmos" in fields or "sg13_lv_pmos" in fields:
            count += fields[1] == node
        else:
            count += node in fields[1:-3] if fields[-1].startswith("sg13g2_") else 0
    return count


def test_ports_unchanged():
    assert re.search(rf"^\.subckt pfd {PORTS}$", CELL, re.MULTILINE)


def topology(lines):
    return {name: [field for field in fields if "=" not in field] for name, fields in lines.items()}


def width(lines, name):
    fields = dict(field.split("=") for field in lines[name] if "=" in field)
    assert fields["w"].endswith("u")
    return float(fields["w"][:-1])


def test_up_and_dn_drivers_are_the_same_cell():
    up = driver(CELL, "u", "u", "up", "upb")
    down = driver(CELL, "d", "d", "dn", "dnb")
    assert topology(up) == topology(down)
    splitter = [name for name in up if not name.startswith("o")]
    assert splitter and all(up[name] == down[name] for name in splitter)


@pytest.mark.parametrize("stage", ["o", "ob"])
def test_output_skew_keeps_each_steering_pair_on(stage):
    up = driver(CELL, "u", "u", "up", "upb")
    down = driver(CELL, "d", "d", "dn", "dnb")
    assert width(up, stage + "_n") > 1.5 * width(up, stage + "_p")
    assert width(down, stage + "_p") > 6 * width(down, stage + "_n")


def test_driver_reader_sees_a_changed_size():
    changed = CELL.replace("xda_p da qd vdd vdd sg13_lv_pmos w=1u", "xda_p da qd vdd vdd sg13_lv_pmos w=4u")
    assert changed != CELL
    up = driver(changed, "u", "u", "up", "upb")
    down = driver(changed, "d", "d", "dn", "dnb")
    assert up["a_p"] != down["a_p"]
    assert topology(driver(CELL, "u", "u", "up", "upb")) != topology(driver(CELL.replace("xuo_p up uc", "xuo_p up ut"), "u", "u", "up", "upb"))
    with pytest.raises(AssertionError):
        driver(CELL, "z", "z", "zp", "zpb")


@pytest.mark.parametrize("flop", ["qu", "qd"])
def test_flop_outputs_drive_one_buffer_and_the_driver(flop):
    assert loads(CELL, flop) == 3


def test_gates_hang_on_the_buffered_outputs():
    for name in ("xrck", "xfck", "xclr", "xany"):
        fields = devices(CELL)[name]
        assert "qu" not in fields and "qd" not in fields, name
