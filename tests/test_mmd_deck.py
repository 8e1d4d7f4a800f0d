import re
from pathlib import Path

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
