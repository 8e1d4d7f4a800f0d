import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CELL = (ROOT / "cells" / "pfd.spice").read_text()
PORTS = "vdd vss ref fb up upb dn dnb win rst"


def test_ports_unchanged():
    assert re.search(rf"^\.subckt pfd {PORTS}$", CELL, re.MULTILINE)


def drive(text, name):
    for line in text.splitlines():
        fields = line.split(";")[0].split()
        if fields and fields[0] == name:
            return int(re.fullmatch(r"sg13g2_(?:inv|buf)_(\d+)", fields[-1]).group(1))
    raise AssertionError(f"no driver {name}")


def test_pump_drivers_share_one_strength():
    strengths = {drive(CELL, name) for name in ("xupb", "xup", "xdn", "xdnb")}
    assert len(strengths) == 1


def test_drive_reader_sees_each_cell():
    text = "xup up upb vdd vss sg13g2_inv_2\nxdn dn qd vdd vss sg13g2_buf_8    ; strong\n"
    assert drive(text, "xup") == 2
    assert drive(text, "xdn") == 8
    with pytest.raises(AssertionError):
        drive(text, "xdnb")
