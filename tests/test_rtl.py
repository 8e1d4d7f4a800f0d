import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

BENCHES = {
    "mash_tb": ["rtl/mash111.sv", "tb/mash_tb.sv"],
    "acq_tb": ["rtl/acq.sv", "rtl/tdc_decode.sv", "tb/acq_tb.sv"],
    "reset_tb": ["rtl/mash111.sv", "rtl/acq.sv", "rtl/tdc_decode.sv", "tb/reset_tb.sv"],
}


@pytest.mark.parametrize("bench", sorted(BENCHES))
def test_icarus_bench(bench, tmp_path):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not installed"
    image = tmp_path / f"{bench}.vvp"
    sources = [str(ROOT / name) for name in BENCHES[bench]]
    subprocess.run(["iverilog", "-g2012", "-o", str(image), *sources], check=True, cwd=ROOT)
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=tmp_path,
                            timeout=1800)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    tally = re.findall(r"^(\d+) passed, (\d+) failed$", result.stdout, re.MULTILINE)
    assert tally, "the bench printed no tally:\n" + result.stdout[-2000:]
    passed, failed = map(int, tally[-1])
    assert passed > 0 and failed == 0, result.stdout[-4000:]
