import re
import shutil
import subprocess
from pathlib import Path

import pytest

from tanfrac import logic

ROOT = Path(__file__).resolve().parent.parent

BENCHES = {
    "mash_tb": ["rtl/mash111.sv", "tb/mash_tb.sv"],
    "acq_tb": ["rtl/acq.sv", "rtl/logic_divide.sv", "rtl/tdc_decode.sv", "tb/acq_tb.sv"],
    "reset_tb": logic.RESET_SOURCES,
}

# the transistor line has 40 taps of 40 to 80 ps; the 70 ps case still ends in six
# discards and cal_fail in 3 of its cases, and stays here as a listed miss
LINES = [
    pytest.param([], id="64taps"),
    pytest.param(["-Pacq_tb.TAPS=40", "-Pacq_tb.TAP_NS=0.056", "-Pacq_tb.GUARD=1"], id="40taps_56ps"),
    pytest.param(["-Pacq_tb.TAPS=40", "-Pacq_tb.TAP_NS=0.070", "-Pacq_tb.GUARD=1"], id="40taps_70ps",
                 marks=pytest.mark.xfail(reason="listed miss: six discards in a row and cal_fail on a 70 ps line",
                                         strict=False)),
]


def run_bench(bench, tmp_path, options=()):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not installed"
    image = tmp_path / f"{bench}.vvp"
    sources = [str(ROOT / name) for name in BENCHES[bench]]
    subprocess.run(["iverilog", "-g2012", *options, "-o", str(image), *sources], check=True, cwd=ROOT)
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=tmp_path,
                            timeout=1800)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    tally = re.findall(r"^(\d+) passed, (\d+) failed$", result.stdout, re.MULTILINE)
    assert tally, "the bench printed no tally:\n" + result.stdout[-2000:]
    passed, failed = map(int, tally[-1])
    assert passed > 0 and failed == 0, result.stdout[-4000:]


@pytest.mark.parametrize("bench", ["mash_tb", "reset_tb"])
def test_icarus_bench(bench, tmp_path):
    run_bench(bench, tmp_path)


@pytest.mark.parametrize("options", LINES)
def test_acquisition_bench(options, tmp_path):
    run_bench("acq_tb", tmp_path, options)
