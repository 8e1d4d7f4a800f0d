import numpy as np
import pytest

from tanfrac import waves


def square(freq, duration, step=1e-12, delay=0.0):
    time = np.arange(0, duration, step)
    return time, 0.6 + 0.6 * np.sign(np.sin(2 * np.pi * freq * (time - delay)) + 1e-9)


def test_frequency_known_answer():
    time, value = square(2.0e9, 20e-9)
    assert waves.frequency(time, value, 0.6) == pytest.approx(2.0e9, rel=1e-3)


def test_crossings_rise_and_fall_differ():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 1.0, 0.0, 1.0])
    assert waves.crossings(time, value, 0.5, "rise") == pytest.approx([0.5, 2.5])
    assert waves.crossings(time, value, 0.5, "fall") == pytest.approx([1.5])


def test_edge_pairs_sign():
    reference = np.arange(10) * 6.4e-9
    late, error = waves.edge_pairs(reference, reference + 100e-12, 6.4e-9)
    assert error == pytest.approx(np.full(10, 100e-12))
    early, error = waves.edge_pairs(reference, reference - 250e-12, 6.4e-9)
    assert error == pytest.approx(np.full(10, -250e-12))


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "bad.txt"
    path.write_text("0 1 2\nnot numbers\n")
    with pytest.raises(waves.WaveError):
        waves.read_wrdata(path, ["a"])
    with pytest.raises(waves.WaveError):
        waves.read_wrdata(tmp_path / "missing.txt", ["a"])


def test_wrong_column_count_fails(tmp_path):
    path = tmp_path / "short.txt"
    path.write_text("0 1\n1 2\n")
    with pytest.raises(waves.WaveError):
        waves.read_wrdata(path, ["a", "b"])


def test_too_few_edges_fails():
    time = np.linspace(0, 1e-9, 100)
    with pytest.raises(waves.WaveError):
        waves.frequency(time, np.zeros_like(time), 0.5)


def write_columns(path, rows):
    path.write_text("\n".join(" ".join(f"{value:.10e}" for value in row) for row in rows) + "\n")


def test_read_wrdata_keeps_last_of_equal_times(tmp_path):
    path = tmp_path / "run.txt"
    write_columns(path, [[0.0, 0.1], [1e-9, 0.2], [1e-9, 0.3], [2e-9, 0.4]])
    time, value = waves.read_wrdata(path, ["v"])
    assert time == pytest.approx([0.0, 1e-9, 2e-9])
    assert value["v"] == pytest.approx([0.1, 0.3, 0.4])


def test_read_wrdata_garbled_fails(tmp_path):
    path = tmp_path / "run.txt"
    write_columns(path, [[0.0, 0.1], [2e-9, 0.2], [1e-9, 0.3]])
    with pytest.raises(waves.WaveError):
        waves.read_wrdata(path, ["v"])
    write_columns(path, [[1e-9, 0.1], [1e-9, 0.2]])
    with pytest.raises(waves.WaveError):
        waves.read_wrdata(path, ["v"])
    write_columns(path, [[0.0, 0.1, 0.0], [1e-9, 0.2, 1e-9]])
    with pytest.raises(waves.WaveError):
        waves.read_wrdata(path, ["v"])
    with pytest.raises(waves.WaveError):
        waves.read_wrdata(tmp_path / "missing.txt", ["v"])
