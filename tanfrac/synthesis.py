import argparse
import json
import os
import re
import resource
import shutil
import signal
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONSTRAINTS = ROOT / "flow" / "constraint.sdc"
LOGIC_SOURCES = ["rtl/mash111.sv", "rtl/acq.sv", "rtl/tdc_decode.sv", "rtl/logic_divide.sv", "rtl/logic_lock.sv",
                 "rtl/logic_registers.sv", "rtl/logic_search.sv", "rtl/logic_sequencer.sv", "rtl/logic_window.sv",
                 "rtl/tanfrac_logic.sv"]
TOP = "tanfrac_logic"
SLOW = "slow_1p08V_125C"
CELL_AIM = 15000

# CPU seconds for yosys on the whole logic, and for OpenSTA on its netlist
SYNTHESIS_CPU = 240
TIMING_CPU = 120


class SynthesisError(RuntimeError):
    pass


class SynthesisLimit(SynthesisError):
    """A tool passed its CPU limit, so its figure was not read."""


def liberty(corner=SLOW):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SynthesisError("PDK_ROOT is not set, so the kit's Liberty cannot be found")
    path = Path(root) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib" / f"sg13g2_stdcell_{corner}.lib"
    if not path.is_file():
        raise SynthesisError(f"no Liberty file {path}")
    return path


def run_limited(command, folder, cpu_seconds, log_name):
    """Run a tool with a CPU limit; its output, or an error naming the tool and the cause."""
    if not shutil.which(command[0]):
        raise SynthesisError(f"{command[0]} is not installed")

    def limit():
        # the hard limit lies beyond the soft one, so SIGXCPU comes before any SIGKILL
        resource.setrlimit(resource.RLIMIT_CPU, (cpu_seconds, cpu_seconds + 10))

    result = subprocess.run(command, cwd=folder, capture_output=True, text=True, preexec_fn=limit)
    output = result.stdout + result.stderr
    (folder / log_name).write_text(output)
    # the limit ends the tool, or the wrapper shell that started it, with SIGXCPU
    if result.returncode in (-signal.SIGXCPU, 128 + signal.SIGXCPU):
        raise SynthesisLimit(f"{command[0]} passed its limit of {cpu_seconds} CPU seconds")
    # yosys reports ABC's end by SIGXCPU as a failure with the wait status in hexadecimal
    if any(int(status, 16) in (signal.SIGXCPU, 128 + signal.SIGXCPU)
           for status in re.findall(r"ABC failed with status ([0-9a-fA-F]+)\b", output)):
        raise SynthesisLimit(f"{command[0]}'s ABC passed its limit of {cpu_seconds} CPU seconds")
    if result.returncode != 0:
        raise SynthesisError(f"{command[0]} failed with exit {result.returncode}: {output.strip()[-800:]}")
    return output


def synthesis_script(top, sources, library):
    # the stock flow maps adders as Kogge-Stone, so the count and depth follow it
    names = " ".join(str(ROOT / source) for source in sources)
    return f"""read_slang --top {top} {names}
synth -flatten -noabc -top {top} -extra-map +/choices/kogge-stone.v
dfflibmap -liberty {library}
abc -liberty {library}
opt_clean
tee -q -o stat.json stat -json -liberty {library}
write_verilog -noattr netlist.v
"""


def cell_count(text):
    """Kit cells of the design from yosys's stat -json."""
    try:
        cells = json.loads(text)["design"]["num_cells"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise SynthesisError(f"no cell count in yosys's statistics: {error}") from None
    if not isinstance(cells, int) or isinstance(cells, bool) or cells <= 0:
        raise SynthesisError(f"yosys's cell count {cells!r} is not a positive whole number")
    return cells


def synthesize(folder, top=TOP, sources=LOGIC_SOURCES, corner=SLOW, cpu_seconds=SYNTHESIS_CPU):
    """Cell count and netlist of top mapped to the kit's standard cells at corner."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "synthesis.ys").write_text(synthesis_script(top, sources, liberty(corner)))
    run_limited(["yosys", "-q", "-l", "yosys.log", "-s", "synthesis.ys"], folder, cpu_seconds, "yosys.out")
    statistics = folder / "stat.json"
    if not statistics.is_file() or not (folder / "netlist.v").is_file():
        raise SynthesisError("yosys ended without its statistics or netlist")
    return cell_count(statistics.read_text()), folder / "netlist.v"


def port_names(text):
    """Port names, without their bit selects, in the get_ports of a constraint text."""
    groups = re.findall(r"get_ports (?:\{([^}]*)\}|([^\s\]]+))", text)
    return [name.split("[")[0] for braced, bare in groups for name in (braced or bare).split()]


def constraints_for(ports, constraints=CONSTRAINTS):
    """The logic's constraints that name only the given ports, for a block synthesised alone."""
    kept = []
    for line in Path(constraints).read_text().splitlines():
        if all(name in ports for name in port_names(line)):
            kept.append(line)
    return "\n".join(kept) + "\n"


def modulator_constraints():
    return constraints_for({"ref_clk", "fb", "p"})


def timing_script(netlist, top, constraints, library):
    return f"""read_liberty {library}
read_verilog {netlist}
link_design {top}
read_sdc {constraints}
report_checks -path_delay max -group_path_count 1 -digits 3
report_checks -path_delay min -group_path_count 1 -digits 3
exit
"""


SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$")
GROUP = re.compile(r"^Path Group: (\S+)\s*$")
KIND = re.compile(r"^Path Type: (max|min)\s*$")


def worst_slacks(report):
    """Worst setup and hold slack of each clock from OpenSTA's report_checks, as {(kind, group): ns}."""
    slacks = {}
    group = kind = None
    for line in report.splitlines():
        if line.startswith("Error"):
            raise SynthesisError(f"OpenSTA: {line.strip()}")
        if match := GROUP.match(line):
            group = match.group(1)
        elif match := KIND.match(line):
            kind = match.group(1)
        elif match := SLACK.match(line):
            value, verdict = float(match.group(1)), match.group(2)
            if group is None or kind is None:
                raise SynthesisError("a slack line before its path group and type")
            if (value < 0) != (verdict == "VIOLATED"):
                raise SynthesisError(f"slack {value} read as {verdict}")
            key = (kind, group)
            slacks[key] = min(value, slacks.get(key, value))
            group = kind = None
    if not any(kind == "max" for kind, _ in slacks):
        raise SynthesisError("OpenSTA reported no setup path")
    return slacks


def worst(slacks, kind):
    values = [value for (each, _), value in slacks.items() if each == kind]
    if not values:
        raise SynthesisError(f"no {kind} slack")
    return min(values)


def timing(folder, netlist, top=TOP, constraints=CONSTRAINTS, corner=SLOW, cpu_seconds=TIMING_CPU):
    if not Path(constraints).is_file():
        raise SynthesisError(f"no constraints {constraints}")
    (folder / "timing.tcl").write_text(timing_script(netlist, top, constraints, liberty(corner)))
    report = run_limited(["sta", "-no_init", "-no_splash", "-exit", "timing.tcl"], folder, cpu_seconds,
                         "timing.rpt")
    return worst_slacks(report)


def main():
    parser = argparse.ArgumentParser(description="the logic's kit cell count and worst slack at the slow corner")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "synthesis")
    parser.add_argument("--top", default=TOP)
    arguments = parser.parse_args()
    cells, netlist = synthesize(arguments.out, top=arguments.top)
    print(f"cells = {cells}")
    slacks = timing(arguments.out, netlist, top=arguments.top)
    for (kind, group), value in sorted(slacks.items()):
        print(f"{kind}_slack_{group}_ns = {value:.3f}")


if __name__ == "__main__":
    main()
