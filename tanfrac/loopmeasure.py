import numpy as np

from tanfrac.waves import WaveError, crossings, edge_pairs


def phase_errors(reference, feedback, period):
    """Feedback minus reference for each reference edge, in seconds.

    Every reference edge must have a feedback edge within half a period, so a
    cycle slip or a dead divider raises rather than drops cycles.
    """
    reference = np.asarray(reference, dtype=float)
    kept, error = edge_pairs(reference, feedback, period)
    if kept.size != reference.size:
        lost = reference[~np.isin(reference, kept)][0]
        raise WaveError(f"reference edge at {lost:.4g} s has no feedback edge within half a period")
    return error


def window_means(error, width=16):
    error = np.asarray(error, dtype=float)
    if error.ndim != 1 or error.size < width:
        raise WaveError(f"need at least {width} phase errors, got {error.size}")
    if not np.all(np.isfinite(error)):
        raise WaveError("non-finite phase error")
    return np.convolve(error, np.ones(width) / width, mode="valid")


def settled_ps(error, width=16, span=64):
    """Largest magnitude of the width-cycle mean phase error over the last span cycles, in ps."""
    error = np.asarray(error, dtype=float)
    if error.size < span:
        raise WaveError(f"need {span} reference cycles, got {error.size}")
    return float(np.max(np.abs(window_means(error[-span:], width)))) * 1e12


def lock_time(times, error, limit, width=16):
    """First time after which every width-cycle mean stays within limit.

    The time is that of the last edge of the first good window. A run whose
    last window is still outside the limit raises.
    """
    times = np.asarray(times, dtype=float)
    means = window_means(error, width)
    if times.shape != np.shape(error):
        raise WaveError("times and errors differ in length")
    bad = np.nonzero(np.abs(means) > limit)[0]
    if bad.size and bad[-1] == means.size - 1:
        raise WaveError("the phase error never stays within the limit")
    first = bad[-1] + 1 if bad.size else 0
    return float(times[first + width - 1])


def edge_counts(clock, feedback):
    """Clock edges in each feedback cycle.

    The cycle boundaries are moved back from the feedback edges by the mean lag
    of feedback behind the clock, less half a clock period, so they sit between
    clock edges whatever the divider's delay.
    """
    clock = np.asarray(clock, dtype=float)
    feedback = np.asarray(feedback, dtype=float)
    if clock.size < 4 or feedback.size < 2:
        raise WaveError("too few clock or feedback edges to count")
    inside = feedback[(feedback > clock[1]) & (feedback < clock[-1])]
    if inside.size < 2:
        raise WaveError("feedback edges lie outside the clock record")
    index = np.searchsorted(clock, inside, side="right") - 1
    period = (clock[index + 1] - clock[index])
    angle = 2 * np.pi * (inside - clock[index]) / period
    lag = np.angle(np.mean(np.exp(1j * angle))) % (2 * np.pi) / (2 * np.pi)
    shift = (lag - 0.5) * np.median(period)
    boundary = np.searchsorted(clock, inside - shift, side="right")
    return np.diff(boundary)


def count_errors(counts, moduli):
    counts = np.asarray(counts)
    moduli = np.asarray(moduli)
    if counts.shape != moduli.shape or counts.size == 0:
        raise WaveError("counts and moduli must be equal non-empty vectors")
    return int(np.count_nonzero(counts != moduli))


def pulses(time, value, level):
    """Rise time and width of each complete high pulse."""
    rises = crossings(time, value, level, "rise")
    falls = crossings(time, value, level, "fall")
    pairs = []
    for rise in rises:
        after = falls[falls > rise]
        if after.size:
            pairs.append((rise, after[0] - rise))
    return np.array(pairs).reshape(-1, 2)


def net_widths(reference, up, down, period):
    """UP width minus DN width of the pulses that start within half a period of each reference edge."""
    reference = np.asarray(reference, dtype=float)

    def total(train):
        widths = np.zeros(reference.size)
        for rise, width in train:
            nearest = np.argmin(np.abs(reference - rise))
            if abs(reference[nearest] - rise) < period / 2:
                widths[nearest] += width
        return widths

    return total(up) - total(down)


def sign_errors(offsets, net):
    """Cycles whose net pump correction does not have the sign of the phase offset.

    fb late (positive offset) needs more UP than DN, so the correction must carry
    the offset's sign. A zero correction against a non-zero offset counts as wrong.
    """
    offsets = np.asarray(offsets, dtype=float)
    net = np.asarray(net, dtype=float)
    if offsets.shape != net.shape or offsets.size == 0:
        raise WaveError("offsets and corrections must be equal non-empty vectors")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(net))):
        raise WaveError("non-finite offset or correction")
    return int(np.count_nonzero(np.sign(net) != np.sign(offsets)))


def ripple_mv(time, value, reference, span=64):
    """Peak to peak of value over the last span reference cycles, in mV.

    The record must reach the last reference edge, so a run cut short fails
    rather than reading a shorter window.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    reference = np.asarray(reference, dtype=float)
    if time.shape != value.shape or time.ndim != 1 or time.size < 2:
        raise WaveError("time and value must be equal vectors of two or more points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value)) and np.all(np.isfinite(reference))):
        raise WaveError("non-finite sample or reference edge")
    if reference.size < span + 1:
        raise WaveError(f"need {span + 1} reference edges, got {reference.size}")
    if np.any(np.diff(reference) <= 0):
        raise WaveError("reference edges do not increase")
    first, last = reference[-span - 1], reference[-1]
    if time[0] > first or time[-1] < last:
        raise WaveError("the record does not cover the last reference cycles")
    inside = value[(time >= first) & (time <= last)]
    if inside.size < 2 * span:
        raise WaveError(f"{inside.size} samples over {span} reference cycles")
    return float(np.ptp(inside)) * 1e3


def model_error_pct(measured, modelled, before, step):
    """Rms difference of two phase-step responses over the cycles after the step, as a share of the step in %.

    Both are fb - ref at each reference edge, the first before edges ahead of
    the step. Their difference's mean over those edges, the two static
    offsets, is taken out first.
    """
    measured = np.asarray(measured, dtype=float)
    modelled = np.asarray(modelled, dtype=float)
    if measured.ndim != 1 or measured.shape != modelled.shape:
        raise WaveError("the two responses must be equal vectors")
    if not 1 <= before < measured.size:
        raise WaveError(f"need edges on both sides of the step, got {before} of {measured.size} before it")
    if not (np.all(np.isfinite(measured)) and np.all(np.isfinite(modelled))):
        raise WaveError("non-finite phase error in a step response")
    if not step > 0:
        raise WaveError("the step must be positive")
    difference = measured - modelled
    difference = difference[before:] - np.mean(difference[:before])
    return float(np.sqrt(np.mean(difference ** 2)) / step * 100)


def fb_moduli(feedback, edge, frequency, before, after):
    """Oscillator periods at frequency in each fb cycle from before cycles ahead of feedback[edge] to after
    cycles past it; a cycle that is not within a quarter period of a whole number fails."""
    feedback = np.asarray(feedback, dtype=float)
    if feedback.ndim != 1 or not np.all(np.isfinite(feedback)):
        raise WaveError("no finite fb record")
    if edge - before < 0 or edge + after >= feedback.size:
        raise WaveError(f"fb edges {edge - before} to {edge + after} are needed, the record has {feedback.size}")
    periods = np.diff(feedback[edge - before:edge + after + 1]) * frequency
    moduli = np.round(periods)
    if np.max(np.abs(periods - moduli)) > 0.25:
        raise WaveError("an fb cycle is not a whole number of oscillator periods")
    return moduli.astype(int)


def delivered_charge(time, current):
    """Charge that a source has delivered since the record's start.

    current is the source's own current as ngspice gives it, positive into its
    positive terminal, so the charge into the circuit is its negative integral.
    """
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.shape != current.shape or time.ndim != 1 or time.size < 2:
        raise WaveError("time and current must be equal vectors of two or more points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(current))):
        raise WaveError("non-finite sample in the current record")
    if np.any(np.diff(time) <= 0):
        raise WaveError("time does not increase")
    return -np.concatenate([[0.0], np.cumsum(np.diff(time) * (current[1:] + current[:-1]) / 2)])


def period_window(clock, start, end):
    """First and last clock edge between start and end, at least two periods apart."""
    clock = np.asarray(clock, dtype=float)
    edges = clock[(clock >= start) & (clock <= end)]
    if edges.size < 3:
        raise WaveError(f"{edges.size} clock edges between {start:.4g} and {end:.4g} s, three or more needed")
    return float(edges[0]), float(edges[-1])


def load_capacitance(time, current, clock, settle, flat_end, final_start, step):
    """Capacitance in F that a source sees when it steps by step volts between flat_end and final_start.

    The charge is averaged over whole clock periods from settle to flat_end and
    from final_start to the record's end, so a load that swings with the clock
    cancels.
    """
    if not step:
        raise WaveError("the step must not be zero")
    time = np.asarray(time, dtype=float)
    charge = delivered_charge(time, current)

    def mean(start, end):
        first, last = period_window(clock, start, end)
        grid = np.linspace(first, last, 4097)
        return float(np.mean(np.interp(grid, time, charge)))

    if not settle < flat_end <= final_start < time[-1]:
        raise WaveError("the two windows must lie in order within the record")
    return (mean(final_start, time[-1]) - mean(settle, flat_end)) / step
