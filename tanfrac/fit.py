import numpy as np


class FitError(ValueError):
    pass


class Curve:
    """Oscillator frequency against vtune, piecewise linear through measured points, in Hz and V.

    A polynomial through the varactor's S-shaped curve overshoots at the flat
    end and turns back, so the curve keeps the measured points and interpolates
    between them. The residual is the largest leave-one-out error at the inner
    points, which shows how far the straight segments miss the real curve.
    """

    def __init__(self, vtune, frequency):
        vtune = np.asarray(vtune, dtype=float)
        frequency = np.asarray(frequency, dtype=float)
        if vtune.shape != frequency.shape or vtune.ndim != 1:
            raise FitError("vtune and frequency must be equal vectors")
        if vtune.size < 4:
            raise FitError(f"the curve needs four points or more, got {vtune.size}")
        if not (np.all(np.isfinite(vtune)) and np.all(np.isfinite(frequency))):
            raise FitError("non-finite point")
        order = np.argsort(vtune)
        self.vtune, self.frequency = vtune[order], frequency[order]
        if np.any(np.diff(self.vtune) <= 0):
            raise FitError("repeated vtune point")
        steps = np.diff(self.frequency)
        if not (np.all(steps > 0) or np.all(steps < 0)):
            raise FitError("frequency is not monotonic in vtune")
        self.residual = max(abs(self.frequency[index] - np.interp(
            self.vtune[index], np.delete(self.vtune, index), np.delete(self.frequency, index)))
            for index in range(1, self.vtune.size - 1))

    def __call__(self, vtune):
        return np.interp(vtune, self.vtune, self.frequency)

    def gain(self, vtune):
        """Kvco in Hz/V, the slope of the segment that holds vtune."""
        high = int(np.clip(np.searchsorted(self.vtune, vtune), 1, self.vtune.size - 1))
        return float((self.frequency[high] - self.frequency[high - 1]) / (self.vtune[high] - self.vtune[high - 1]))

    def vtune_for(self, frequency):
        """The vtune inside the measured range that gives frequency."""
        rising = self.frequency[-1] > self.frequency[0]
        ordered = self.frequency if rising else self.frequency[::-1]
        if not ordered[0] <= frequency <= ordered[-1]:
            raise FitError(f"{frequency / 1e9:.4f} GHz is not reached within vtune "
                           f"{self.vtune[0]:.3f} to {self.vtune[-1]:.3f} V")
        return float(np.interp(frequency, ordered, self.vtune if rising else self.vtune[::-1]))


def nearest_code(code_a, frequency_a, code_b, frequency_b, target, codes=range(32)):
    """Bank code whose frequency is nearest target, from two codes along a straight band step."""
    if code_a == code_b:
        raise FitError("two different codes are needed for the band step")
    step = (frequency_b - frequency_a) / (code_b - code_a)
    if step == 0 or not np.isfinite(step):
        raise FitError("the band step is zero")
    code = code_a + round((target - frequency_a) / step)
    return int(min(max(code, min(codes)), max(codes)))


def pump_code(kvco, n, nominal_current=127e-6, nominal_kvco=100e6, nominal_n=25.6, step=5e-6, largest=63):
    """Pump code that keeps Icp * Kvco / N at the plan's value."""
    if not kvco > 0:
        raise FitError(f"Kvco must be positive, got {kvco}")
    code = round(nominal_current * (nominal_kvco / kvco) * (n / nominal_n) / step)
    if not 1 <= code <= largest:
        raise FitError(f"pump code {code} outside 1 to {largest}")
    return int(code)


def divider_lag(clock, feedback):
    """Delay of each feedback edge behind the latest clock edge before it, as a fraction of the clock period in [0, 1)."""
    clock = np.asarray(clock, dtype=float)
    feedback = np.asarray(feedback, dtype=float)
    feedback = feedback[(feedback > clock[0]) & (feedback < clock[-1])] if clock.size >= 2 else feedback[:0]
    if feedback.size == 0:
        raise FitError("no feedback edge inside the clock record")
    index = np.searchsorted(clock, feedback, side="right") - 1
    angle = 2 * np.pi * (feedback - clock[index]) / (clock[index + 1] - clock[index])
    return float(np.angle(np.mean(np.exp(1j * angle))) % (2 * np.pi) / (2 * np.pi))
