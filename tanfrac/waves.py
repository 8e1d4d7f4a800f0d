import numpy as np


class WaveError(ValueError):
    pass


def read_wrdata(path, names):
    """Read an ngspice wrdata file written with one vector per name.

    wrdata repeats the time column before every vector, so a file of n vectors
    has 2n columns.
    """
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise WaveError(f"{path}: {error}") from error
    if data.shape[0] < 2 or data.shape[1] != 2 * len(names):
        raise WaveError(f"{path}: expected {2 * len(names)} columns of data, found shape {data.shape}")
    if not np.all(np.isfinite(data)):
        raise WaveError(f"{path}: non-finite values")
    # wrdata prints time to ten digits, so timepoints closer than that print equal; the last of each is kept
    step = np.diff(data[:, 0])
    if np.any(step < 0):
        raise WaveError(f"{path}: time does not increase")
    data = data[np.append(step > 0, True)]
    if data.shape[0] < 2:
        raise WaveError(f"{path}: fewer than two distinct timepoints")
    time = data[:, 0]
    return time, {name: data[:, 2 * index + 1] for index, name in enumerate(names)}


def crossings(time, value, level, edge="rise"):
    """Times at which value crosses level, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float) - level
    if time.shape != value.shape or time.size < 2:
        raise WaveError("time and value must be equal-length vectors of two or more points")
    before, after = value[:-1], value[1:]
    if edge == "rise":
        hit = (before < 0) & (after >= 0)
    elif edge == "fall":
        hit = (before > 0) & (after <= 0)
    else:
        raise WaveError(f"unknown edge {edge!r}")
    index = np.nonzero(hit)[0]
    share = before[index] / (before[index] - after[index])
    return time[index] + share * (time[index + 1] - time[index])


def periods(edges):
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2:
        raise WaveError("fewer than two edges")
    return np.diff(edges)


def frequency(time, value, level, start=None, edge="rise"):
    """Mean frequency from the first to the last edge after start."""
    edges = crossings(time, value, level, edge)
    if start is not None:
        edges = edges[edges >= start]
    if edges.size < 3:
        raise WaveError("fewer than three edges after start")
    return (edges.size - 1) / (edges[-1] - edges[0])


def edge_pairs(reference, feedback, period):
    """Phase error of each reference edge against the nearest feedback edge, feedback minus reference."""
    reference = np.asarray(reference, dtype=float)
    feedback = np.asarray(feedback, dtype=float)
    if reference.size == 0 or feedback.size == 0:
        raise WaveError("no edges to pair")
    index = np.searchsorted(feedback, reference)
    left = feedback[np.clip(index - 1, 0, feedback.size - 1)]
    right = feedback[np.clip(index, 0, feedback.size - 1)]
    nearest = np.where(np.abs(left - reference) <= np.abs(right - reference), left, right)
    error = nearest - reference
    keep = np.abs(error) < period / 2
    return reference[keep], error[keep]
