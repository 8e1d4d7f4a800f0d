import json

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
