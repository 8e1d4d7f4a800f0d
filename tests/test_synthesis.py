import json
import re
import subprocess

import pytest

from tanfrac import synthesis

REPORT = """Startpoint: _1 (rising edge-triggered flip-flop clocked by fb)
Endpoint: _2 (rising edge-triggered flip-flop clocked by fb)
Path Group: fb
Path Type: max

           5.180   data required time
          -4.060   data arrival time
---------------------------------------------------------
           {fb}   slack ({fb_verdict})


Startpoint: _3 (rising edge-triggered flip-flop clocked by ref)
Endpoint: _4 (rising edge-triggered flip-flop clocked by ref)
Path Group: ref
Path Type: max

           {ref}   slack ({ref_verdict})


Path Group: ref
Path Type: min

           0.390   slack (MET)
"""


def report(fb, ref):
    return REPORT.format(fb=fb, ref=ref, fb_verdict="VIOLATED" if fb.startswith("-") else "MET",
                         ref_verdict="VIOLATED" if ref.startswith("-") else "MET")


def test_cell_count_read():
    assert synthesis.cell_count(json.dumps({"design": {"num_cells": 639, "area": 1.0}})) == 639


@pytest.mark.parametrize("text", ["", "{}", json.dumps({"design": {}}), json.dumps({"design": {"num_cells": "many"}}),
                                  json.dumps({"design": {"num_cells": 0}}), "{\"design\": {\"num_cells\": 6"])
def test_cell_count_garbled(text):
    with pytest.raises(synthesis.SynthesisError):
        synthesis.cell_count(text)


def test_slack_of_each_clock_and_kind():
    slacks = synthesis.worst_slacks(report("1.120", "5.420"))
    assert slacks == {("max", "fb"): 1.12, ("max", "ref"): 5.42, ("min", "ref"): 0.39}


@pytest.mark.parametrize("fb, ref, expected", [("-0.400", "2.000", -0.4), ("2.000", "-0.400", -0.4),
                                               ("0.300", "0.600", 0.3), ("0.600", "0.300", 0.3)])
def test_worst_setup_slack_in_both_orders(fb, ref, expected):
    assert synthesis.worst(synthesis.worst_slacks(report(fb, ref)), "max") == pytest.approx(expected)


@pytest.mark.parametrize("text", ["", "No paths found.\n", report("1.0", "2.0").replace("(MET)", "(VIOLATED)", 1),
                                  "Error: stoi\n" + report("1.0", "2.0"),
                                  "           1.000   slack (MET)\n"])
def test_slack_garbled(text):
    with pytest.raises(synthesis.SynthesisError):
        synthesis.worst_slacks(text)


def test_tool_over_its_limit(tmp_path):
    with pytest.raises(synthesis.SynthesisLimit):
        synthesis.run_limited(["python3", "-c", "while True: pass"], tmp_path, 1, "spin.log")


@pytest.mark.parametrize("command", [["false"], ["nokit-yosys"]])
def test_tool_failure(command, tmp_path):
    with pytest.raises(synthesis.SynthesisError) as failure:
        synthesis.run_limited(command, tmp_path, 10, "tool.log")
    assert not isinstance(failure.value, synthesis.SynthesisLimit)


def test_missing_kit(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/nonexistent/nokit")
    with pytest.raises(synthesis.SynthesisError):
        synthesis.liberty()


def test_modulator_alone_meets_the_fb_period(tmp_path, figures):
    """The modulator alone against the fb clock and p's output delay of the logic's constraints."""
    cells, netlist = synthesis.synthesize(tmp_path, top="mash111", sources=["rtl/mash111.sv"], cpu_seconds=120)
    constraints = tmp_path / "mash111.sdc"
    constraints.write_text(synthesis.modulator_constraints())
    slacks = synthesis.timing(tmp_path, netlist, top="mash111", constraints=constraints)
    figures.append(f"mash111 alone: {cells} kit cells, worst setup slack {synthesis.worst(slacks, 'max'):.3f} ns, "
                   f"hold {synthesis.worst(slacks, 'min'):.3f} ns at {synthesis.SLOW}")
    assert 300 < cells < 1500
    assert synthesis.worst(slacks, "max") > 0 and synthesis.worst(slacks, "min") > 0


@pytest.mark.xfail(raises=synthesis.SynthesisLimit, strict=False,
                   reason="listed miss: the whole logic does not leave synthesis within its CPU limit today")
def test_logic_size_and_slack(tmp_path, figures):
    """The whole logic's kit cells and worst slack at the slow corner; the aims stand in signoff/pending."""
    cells, netlist = synthesis.synthesize(tmp_path)
    figures.append(f"tanfrac_logic: {cells} kit cells (aim under {synthesis.CELL_AIM}) at {synthesis.SLOW}")
    slacks = synthesis.timing(tmp_path, netlist)
    for (kind, group), value in sorted(slacks.items()):
        figures.append(f"tanfrac_logic: worst {'setup' if kind == 'max' else 'hold'} slack of {group} {value:.3f} ns")


def test_port_names_read():
    assert synthesis.port_names("a [get_ports {cnt_q[*] tdc_t[*]}] [get_ports fb] [get_clocks ref]") == \
        ["cnt_q", "tdc_t", "fb"]


def top_ports(folder):
    sources = " ".join(str(synthesis.ROOT / source) for source in synthesis.LOGIC_SOURCES)
    listing = folder / "ports.txt"
    result = subprocess.run(["yosys", "-q", "-p", f"read_slang --top {synthesis.TOP} {sources}; "
                             f"tee -q -o {listing} portlist {synthesis.TOP}"],
                            capture_output=True, text=True, timeout=600)
    assert result.returncode == 0 and listing.is_file(), result.stderr[-2000:]
    ports = {name: direction for direction, name in
             re.findall(r"^(input|output) \[\d+:0\] (\w+)$", listing.read_text(), re.MULTILINE)}
    assert "ref_clk" in ports and "p" in ports, listing.read_text()[-2000:]
    return ports


def test_constraints_name_every_input_of_the_top(tmp_path):
    ports = top_ports(tmp_path)
    named = set(synthesis.port_names(synthesis.CONSTRAINTS.read_text()))
    assert named <= set(ports), named - set(ports)
    inputs = {name for name, direction in ports.items() if direction == "input"}
    assert inputs <= named, inputs - named


# one flop on each clock: p[0] from an fb flop, and cnt_q[0] into a reference flop
STAND_IN = """module tanfrac_logic (input ref_clk, input rst_n, input fb, input [7:0] cnt_q, input [39:0] tdc_t,
                      output [3:0] p);
    sg13g2_dfrbpq_1 launch (.D(rst_n), .CLK(fb), .RESET_B(rst_n), .Q(p[0]));
    sg13g2_dfrbpq_1 capture (.D(cnt_q[0]), .CLK(ref_clk), .RESET_B(rst_n), .Q(p[1]));
endmodule
"""


def test_constraints_time_p_and_the_count_read(tmp_path):
    """p must land 1.4 ns after fb less the flop's delay, and the count has three reference cycles."""
    netlist = tmp_path / "stand_in.v"
    netlist.write_text(STAND_IN)
    constraints = tmp_path / "stand_in.sdc"
    constraints.write_text(synthesis.constraints_for({"ref_clk", "rst_n", "fb", "cnt_q", "tdc_t", "p"}))
    slacks = synthesis.timing(tmp_path, netlist, constraints=constraints)
    assert 0.6 < slacks[("max", "fb")] < 1.3
    assert 3 * 6.4 - 3.8 - 0.6 < slacks[("max", "ref")] < 3 * 6.4 - 3.8
