import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

RESET_SOURCES = ["rtl/mash111.sv", "rtl/acq.sv", "rtl/tdc_decode.sv", "rtl/logic_divide.sv", "rtl/logic_lock.sv",
                 "rtl/logic_registers.sv", "rtl/logic_search.sv", "rtl/logic_sequencer.sv",
                 "rtl/logic_window.sv", "rtl/tanfrac_logic.sv", "tb/reset_tb.sv"]


class LogicError(RuntimeError):
    pass


def reset_unknowns(output):
    counts = re.findall(r"^reset_unknowns = (\d+)$", output, re.MULTILINE)
    if len(counts) != 1:
        raise LogicError(f"the reset bench printed {len(counts)} counts of unknown outputs, not one")
    return int(counts[0])


def run_reset(folder):
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            raise LogicError(f"{tool} is not installed")
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "reset_tb.vvp"
    sources = [str(ROOT / name) for name in RESET_SOURCES]
    built = subprocess.run(["iverilog", "-g2012", "-o", str(image), *sources], capture_output=True, text=True,
                           cwd=ROOT)
    if built.returncode != 0:
        raise LogicError("iverilog failed on the reset bench:\n" + built.stderr[-2000:])
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=folder, timeout=600)
    (folder / "reset.log").write_text(result.stdout + result.stderr)
    return reset_unknowns(result.stdout)


def main():
    if "SIGNOFF_DIR" not in os.environ:
        raise LogicError("SIGNOFF_DIR is not set; the bench runs under signoff")
    folder = Path(os.environ["SIGNOFF_DIR"]) / "reset"
    print(f"reset_unknowns = {run_reset(folder)}")

    # the self-checking bench around the edge-by-edge model is not built, so no failures figure is printed
    print("logic bench around the model: not built, no failures figure")


if __name__ == "__main__":
    try:
        main()
    except (LogicError, subprocess.TimeoutExpired) as failure:
        print(f"logic bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
