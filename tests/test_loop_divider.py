import re
import subprocess

import pytest

from tanfrac.spice import ROOT


def test_behavioural_divider_applies_modulus_one_cycle_late(tmp_path):
    output = tmp_path / "tb.vvp"
    sources = [ROOT / "rtl/cosim/mmd_behav.sv", ROOT / "tests/cases/mmd_behav_tb.sv"]
    subprocess.run(["iverilog", "-g2012", "-o", str(output), *map(str, sources)], check=True)
    log = subprocess.run(["vvp", str(output)], capture_output=True, text=True, check=True).stdout
    found = re.search(r"(\d+) passed, (\d+) failed", log)
    assert found, log
    assert int(found.group(2)) == 0, log
    assert int(found.group(1)) >= 20, log
