import math
import re
from pathlib import Path

import pytest

DECK = (Path(__file__).resolve().parent.parent / "benches" / "mmd.sp").read_text()


def test_deck_keeps_the_default_trtol_before_every_transient():
    control = DECK[DECK.index(".control"):]
    assert re.search(r"^set xtrtol=7$", control, re.M)
    first = re.search(r"^\s*tran ", control, re.M).start()
    assert control.index("set xtrtol=7") < first


def test_deck_checks_every_modulus_at_both_frequencies():
    assert "let freqs[0] = 4.1e9" in DECK and "let freqs[1] = 3.9e9" in DECK
    assert re.search(r"^\s*while k le 16$", DECK, re.M)
    assert 'echo "moduli_covered = $&moduli"' in DECK
    assert re.search(r"^\s*while step lt 3$", DECK, re.M)


def clock_level(name, time, vdd=1.2, fin=4.1e9):
    line = re.search(rf"^{name} \S+ 0 v=(.*)$", DECK, re.M).group(1)
    line = re.sub(r"\{([^}]*)\}", lambda found: repr(eval(found.group(1).replace("30p", "30e-12"),
                                                        {"vdd": vdd, "fin": fin})), line)
    line = line.replace("30p", "30e-12")
    return eval(line, {"min": min, "max": max, "floor": math.floor, "time": time})


def test_clock_is_the_pulse_trapezoid_at_both_frequencies():
    for fin in (4.1e9, 3.9e9):
        period = 1 / fin
        for start in (0.0, 11 * period):
            assert clock_level("bckp", start + 1e-15, fin=fin) == pytest.approx(0.75, abs=1e-3)
            assert clock_level("bckp", start + 15e-12, fin=fin) == pytest.approx(0.95)
            assert clock_level("bckp", start + 31e-12, fin=fin) == pytest.approx(1.15)
            assert clock_level("bckp", start + period / 2, fin=fin) == pytest.approx(1.15)
            assert clock_level("bckp", start + period / 2 + 7.5e-12, fin=fin) == pytest.approx(1.05)
            assert clock_level("bckp", start + period / 2 + 31e-12, fin=fin) == pytest.approx(0.75)
            assert clock_level("bckn", start + 15e-12, fin=fin) == pytest.approx(0.95)
            assert clock_level("bckn", start + 0.8 * period, fin=fin) == pytest.approx(1.15)
