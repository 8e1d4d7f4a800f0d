import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CELL = (ROOT / "cells" / "cp.spice").read_text()
PORTS = ("vdd vss up upb dn dnb icp0 icp1 icp2 icp3 icp4 icp5 hl0 hl1 hl2 hl3 hold ibcp en vctrl")


def device(text, name):
    for line in text.splitlines():
        fields = line.split(";")[0].split()
        if fields and fields[0] == name:
            values = dict(field.split("=") for field in fields if "=" in field)
            nodes = [field for field in fields[1:] if "=" not in field]
            return nodes, values
    raise AssertionError(f"no device {name}")


def microns(value):
    assert value.endswith("u"), value
    return float(value[:-1])


def ratio(text, output, diode):
    sizes = []
    for name in (output, diode):
        _, values = device(text, name)
        fingers = int(values.get("ng", 1))
        sizes.append((microns(values["w"]) * int(values.get("m", 1)), microns(values["w"]) / fingers,
                      microns(values["l"])))
    (out_width, out_finger, out_length), (diode_width, diode_finger, diode_length) = sizes
    assert out_finger == diode_finger and out_length == diode_length, "mirror fingers differ"
    return out_width / diode_width


def test_ports_unchanged():
    assert re.search(rf"^\.subckt cp {PORTS}$", CELL, re.MULTILINE)


@pytest.mark.parametrize("output, diode", [("xal4", "xal1"), ("xam4", "xam1")])
def test_output_mirrors_are_an_eighth(output, diode):
    assert ratio(CELL, output, diode) == pytest.approx(1 / 8)


def test_ratio_reader_sees_both_orders():
    text = ("xa out g vdd vdd sg13_lv_pmos w=5u l=2u ng=1\n"
            "xb g g vdd vdd sg13_lv_pmos w=40u l=2u ng=8\n")
    assert ratio(text, "xa", "xb") == pytest.approx(1 / 8)
    assert ratio(text, "xb", "xa") == pytest.approx(8)
    with pytest.raises(AssertionError):
        ratio(text.replace("l=2u ng=8", "l=1u ng=8"), "xa", "xb")
    with pytest.raises(AssertionError):
        ratio(text, "xa", "xmissing")


def test_miller_path_from_vbpc_to_rep():
    resistor, _ = device(CELL, "xmz")
    capacitor, _ = device(CELL, "xmc")
    assert resistor == ["vbpc", "mz", "vss", "rppd"]
    assert capacitor == ["mz", "rep", "cap_cmim"]


def same_size(text, first, second):
    _, first_values = device(text, first)
    _, second_values = device(text, second)
    keys = ("w", "l", "ng", "m")
    return all(first_values.get(key, "1") == second_values.get(key, "1") for key in keys)


@pytest.mark.parametrize("first, second", [("xsup", "xsud"), ("xsup", "xrsp"), ("xsdn", "xsdd"), ("xsdn", "xrsn"),
                                           ("xbn1", "xbn2"), ("xbp1", "xbp2"), ("xbm1", "xbm2"), ("xbl1", "xbl2")])
def test_matched_pairs(first, second):
    assert same_size(CELL, first, second)


def test_size_reader_sees_a_changed_device():
    text = ("xa a b c d sg13_lv_pmos w=24u l=0.13u ng=6\n"
            "xb e f g h sg13_lv_pmos w=24u l=0.13u ng=6\n")
    assert same_size(text, "xa", "xb")
    assert not same_size(text.replace("ng=6\nxb", "ng=3\nxb"), "xa", "xb")
    with pytest.raises(AssertionError):
        same_size(text, "xa", "xmissing")
