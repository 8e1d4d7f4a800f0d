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
    "decode_tb": ["rtl/tdc_decode.sv", "tb/decode_tb.sv"],
    "window_tb": ["rtl/tdc_decode.sv", "rtl/logic_window.sv", "tb/window_tb.sv"],
    "reset_tb": logic.RESET_SOURCES,
}

# The transistor line has 40 taps of 40 to 80 ps, 74 ps at ss with sample delays of 195 and 380 ps
# against the logic's own constants. On the 70 ps and ss lines one band choice each keeps a code whose
# lock level lies 3.3 to 3.5 MHz farther from the hold level than its neighbour's, beyond the 3 MHz
# reading error that the bench allows, and both stay here as listed misses.
NEAR_TIE = "listed miss: a band choice near a tie, beyond the bench's 3 MHz reading error on coarse taps"
LINES = [
    pytest.param([], id="64taps"),
    pytest.param(["-Pacq_tb.TAPS=40", "-Pacq_tb.TAP_NS=0.056", "-Pacq_tb.GUARD=1"], id="40taps_56ps"),
    pytest.param(["-Pacq_tb.TAPS=40", "-Pacq_tb.TAP_NS=0.070", "-Pacq_tb.GUARD=1"], id="40taps_70ps",
                 marks=pytest.mark.xfail(reason=NEAR_TIE, strict=False)),
    pytest.param(["-Pacq_tb.TAPS=40", "-Pacq_tb.TAP_NS=0.0743", "-Pacq_tb.GUARD=1", "-Pacq_tb.QUARTER_NS=0.195",
                  "-Pacq_tb.HALF_NS=0.380", "-Pacq_tb.OWN_DELAYS=1"], id="40taps_74ps_ss",
                 marks=pytest.mark.xfail(reason=NEAR_TIE, strict=False)),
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


@pytest.mark.parametrize("bench", ["mash_tb", "reset_tb", "decode_tb", "window_tb"])
def test_icarus_bench(bench, tmp_path):
    run_bench(bench, tmp_path)


@pytest.mark.parametrize("options", LINES)
def test_acquisition_bench(options, tmp_path):
    run_bench("acq_tb", tmp_path, options)
