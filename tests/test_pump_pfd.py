import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CELL = (ROOT / "cells" / "pfd.spice").read_text()
PORTS = "vdd vss ref fb up upb dn dnb win rst"


def test_ports_unchanged():
    assert re.search(rf"^\.subckt pfd {PORTS}$", CELL, re.MULTILINE)
