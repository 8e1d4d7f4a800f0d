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


def test_failures_counted():
    results = {"checks": [{"name": "a", "ok": True}, {"name": "b", "ok": False, "detail": "x"},
                          {"name": "c", "ok": False, "detail": ""}]}
    misses, total = logic.failures(results)
    assert [entry["name"] for entry in misses] == ["b", "c"] and total == 3


@pytest.mark.parametrize("results", [{}, {"checks": []}, {"checks": [{"name": "a"}]}, {"relocks": []}, None])
def test_failures_garbled(results):
    with pytest.raises(logic.LogicError):
        logic.failures(results)


def test_synthetic_table_entry():
    # 4 ladder steps of 32 mV at about 87 MHz/V on the oscillator, halved by the counter's divider,
    # over 64 reference cycles in 1/256 periods
    plant = logic.synthetic_plant()
    entry = logic.table_entry(plant["tank"], 16, 0)
    step = (logic.synthetic_frequency(16, 0.3 + 0.4 * 4 / 15) - logic.synthetic_frequency(16, 0.3)) / 4
    assert entry == pytest.approx(step / 2 * 64 * 6.4e-9 * 256, rel=0.01)
    assert 100 < entry < 200


def test_logic_bench_around_the_model(tmp_path):
    results = logic.run_bench(tmp_path)
    misses, total = logic.failures(results)
    assert total > 100
    assert not misses, misses
