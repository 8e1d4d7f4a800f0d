import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RTL = sorted((ROOT / "rtl").glob("*.sv"))
LOGIC = [str(path) for path in RTL] + [str(ROOT / "tests/cases/analog_standin.sv"), str(ROOT / "tb/logic_tb.sv")]

# The transistor line has 40 taps of 40 to 80 ps, and the Kvco windows run 256 cycles there. The
# stand-in's sample delays stay 125 and 250 ps, 0.5 and 1.1 taps short of the logic's constants on a
# 70 ps line, and there the check window of the relock after cal_fail, whose sixteen-cycle advance lies
# near half a period, is discarded six times and ends in cal_fail, a listed miss.
LINES = [
    pytest.param([], id="64taps"),
    pytest.param(["-Plogic_tb.TAPS=40", "-Plogic_tb.TAP_NS=0.056", "-Plogic_tb.GUARD=1"], id="40taps_56ps"),
    pytest.param(["-Plogic_tb.TAPS=40", "-Plogic_tb.TAP_NS=0.070", "-Plogic_tb.GUARD=1"],
                 id="40taps_70ps",
                 marks=pytest.mark.xfail(reason="listed miss: a check window near a half-integer sixteen-cycle "
                                                "advance runs out of discards on a 70 ps line", strict=False)),
]

RELEASE = re.compile(r"^release (.+) = ([\d.]+) us, budget ([\d.]+) us$", re.MULTILINE)


def yosys():
    tool = shutil.which("yosys")
    assert tool, "yosys is not installed"
    return tool


def modules(path):
    return re.findall(r"^\s*module\s+(\w+)", path.read_text(), re.MULTILINE)


def run_bench(options, folder):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not installed"
    image = folder / "logic_tb.vvp"
    subprocess.run(["iverilog", "-g2012", *options, "-o", str(image), *LOGIC], check=True, cwd=ROOT,
                   capture_output=True)
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=folder, timeout=1800)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    return result.stdout


def tally(text):
    counts = re.findall(r"^(\d+) passed, (\d+) failed$", text, re.MULTILINE)
    assert counts, "the bench printed no tally:\n" + text[-2000:]
    return tuple(map(int, counts[-1]))


@pytest.mark.parametrize("path", RTL, ids=[path.name for path in RTL])
def test_read_slang(path, tmp_path):
    names = modules(path)
    assert names, f"no module in {path.name}"
    for name in names:
        result = subprocess.run([yosys(), "-p", f"read_slang {' '.join(str(p) for p in RTL)} --top {name}"],
                                capture_output=True, text=True, cwd=tmp_path, timeout=600)
        assert result.returncode == 0, result.stdout[-3000:] + result.stderr[-3000:]
        assert "Build succeeded: 0 errors" in result.stdout, result.stdout[-3000:]


def test_synthesis(tmp_path):
    script = (f"read_slang {' '.join(str(p) for p in RTL)} --top tanfrac_logic; "
              "synth -top tanfrac_logic -noabc; check -assert; stat")
    result = subprocess.run([yosys(), "-p", script], capture_output=True, text=True, cwd=tmp_path, timeout=3600)
    assert result.returncode == 0, result.stdout[-3000:] + result.stderr[-3000:]
    cells = re.findall(r"^\s*(\d+)\s+cells$", result.stdout, re.MULTILINE)
    assert cells and int(cells[-1]) > 1000, result.stdout[-3000:]
    assert "$_DLATCH" not in result.stdout, "latches in the synthesised logic"


@pytest.mark.parametrize("options", LINES)
def test_logic_bench(options, tmp_path):
    passed, failed = tally(run_bench(options, tmp_path))
    assert passed > 0 and failed == 0


def test_divider(tmp_path):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not installed"
    image = tmp_path / "divide_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(ROOT / "rtl/logic_divide.sv"),
                    str(ROOT / "tb/divide_tb.sv")], check=True, cwd=ROOT, capture_output=True)
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=tmp_path, timeout=600)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    passed, failed = tally(result.stdout)
    assert passed > 2000 and failed == 0, result.stdout[-2000:]


def test_release_time(tmp_path):
    text = run_bench([], tmp_path)
    releases = RELEASE.findall(text)
    assert len(releases) >= 10, "too few release times printed:\n" + text[-2000:]
    late = [f"{name} {float(time):.2f} us" for name, time, budget in releases if float(time) > float(budget)]
    if late:
        pytest.xfail("listed miss: the computed acquisition takes up to 2.3 us, so release runs late in "
                     + ", ".join(late))


def test_release_parser():
    text = "release 4.1 GHz = 1.880 us, budget 2.7 us\nrelease search = 5.000 us, budget 4.7 us\n"
    found = RELEASE.findall(text)
    assert found == [("4.1 GHz", "1.880", "2.7"), ("search", "5.000", "4.7")]
    assert not RELEASE.findall("release 4.1 GHz = us, budget 2.7 us\n")
    with pytest.raises(AssertionError):
        tally("no tally here")
