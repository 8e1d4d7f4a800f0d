import numpy as np
import pytest

from tanfrac import fit


def s_curve(vtune):
    return 4.0e9 + 60e6 * np.tanh(4 * (vtune - 0.6))


VTUNE = np.linspace(0.24, 0.96, 7)


def test_curve_through_points():
    curve = fit.Curve(VTUNE, s_curve(VTUNE))
    assert curve(VTUNE[2]) == pytest.approx(s_curve(VTUNE[2]), rel=1e-12)
    assert curve(0.54) == pytest.approx((s_curve(0.48) + s_curve(0.60)) / 2, rel=1e-12)
    assert curve.vtune_for(s_curve(0.72)) == pytest.approx(0.72, abs=1e-9)


def test_curve_gain_is_local_segment():
    curve = fit.Curve(VTUNE, s_curve(VTUNE))
    middle = (s_curve(0.72) - s_curve(0.60)) / 0.12
    edge = (s_curve(0.96) - s_curve(0.84)) / 0.12
    assert curve.gain(0.65) == pytest.approx(middle, rel=1e-9)
    assert curve.gain(0.90) == pytest.approx(edge, rel=1e-9)
    assert middle > 2 * edge


def test_curve_falling_and_unsorted():
    frequency = 4.0e9 - 80e6 * (VTUNE - 0.6)
    curve = fit.Curve(VTUNE[::-1], frequency[::-1])
    assert curve.gain(0.5) == pytest.approx(-80e6, rel=1e-9)
    assert curve.vtune_for(4.008e9) == pytest.approx(0.5, abs=1e-9)


def test_curve_residual_known_answer():
    straight = fit.Curve(VTUNE, 4.0e9 + 100e6 * VTUNE)
    assert straight.residual == pytest.approx(0.0, abs=1e-3)
    bumped = 4.0e9 + 100e6 * VTUNE
    bumped[3] += 2e6
    assert fit.Curve(VTUNE, bumped).residual == pytest.approx(2e6, rel=1e-6)


def test_curve_target_out_of_range_fails():
    curve = fit.Curve(VTUNE, s_curve(VTUNE))
    with pytest.raises(fit.FitError):
        curve.vtune_for(4.2e9)
    with pytest.raises(fit.FitError):
        curve.vtune_for(3.8e9)


def test_curve_bad_input_fails():
    with pytest.raises(fit.FitError):
        fit.Curve(VTUNE[:3], s_curve(VTUNE[:3]))
    with pytest.raises(fit.FitError):
        fit.Curve(VTUNE, np.append(s_curve(VTUNE[:-1]), np.nan))
    with pytest.raises(fit.FitError):
        fit.Curve(VTUNE, 4e9 + 1e9 * (VTUNE - 0.6) ** 2)
    with pytest.raises(fit.FitError):
        fit.Curve(VTUNE, s_curve(VTUNE)[:-1])
    with pytest.raises(fit.FitError):
        fit.Curve(np.append(VTUNE[:-1], VTUNE[0]), s_curve(VTUNE))


def test_nearest_code_either_slope():
    assert fit.nearest_code(16, 4.05e9, 24, 3.89e9, 4.0e9) == 18
    assert fit.nearest_code(24, 3.89e9, 16, 4.05e9, 4.0e9) == 18
    assert fit.nearest_code(16, 3.95e9, 24, 4.11e9, 4.0e9) == 18
    assert fit.nearest_code(16, 4.05e9, 24, 3.89e9, 3.0e9) == 31
    with pytest.raises(fit.FitError):
        fit.nearest_code(16, 4.0e9, 16, 4.1e9, 4.0e9)
    with pytest.raises(fit.FitError):
        fit.nearest_code(16, 4.0e9, 24, 4.0e9, 4.1e9)


def test_pump_code_scales_with_gain_and_ratio():
    assert fit.pump_code(100e6, 25.6) == 25
    assert fit.pump_code(200e6, 25.6) == 13
    assert fit.pump_code(50e6, 25.6) == 51
    assert fit.pump_code(100e6, 2 * 25.6) == 51
    with pytest.raises(fit.FitError):
        fit.pump_code(-100e6, 25.6)
    with pytest.raises(fit.FitError):
        fit.pump_code(10e6, 25.6)


@pytest.mark.parametrize("lag", [0.05, 0.3, 0.7, 0.97])
def test_divider_lag(lag):
    period = 250e-12
    clock = 1e-9 + period * np.arange(200)
    feedback = clock[[10, 35, 61, 86, 112]] + lag * period + 3 * period
    assert fit.divider_lag(clock, feedback) == pytest.approx(lag, abs=1e-6)


def test_divider_lag_without_edges_fails():
    with pytest.raises(fit.FitError):
        fit.divider_lag(np.arange(10) * 1e-9, np.array([20e-9]))
