import pytest

from tanfrac import logic


def test_reset_count_read():
    assert logic.reset_unknowns("x\nreset_unknowns = 3\n12 passed, 0 failed\n") == 3
    assert logic.reset_unknowns("reset_unknowns = 0\n") == 0


@pytest.mark.parametrize("output", ["", "reset_unknowns = many\n", "reset_unknowns = 1\nreset_unknowns = 0\n"])
def test_reset_count_garbled(output):
    with pytest.raises(logic.LogicError):
        logic.reset_unknowns(output)


def test_reset_bench_runs(tmp_path):
    assert logic.run_reset(tmp_path) == 0
