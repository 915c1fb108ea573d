import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import state_sweep  # noqa: E402
from state_sweep import CurveError, crossings, loss_slope_min  # noqa: E402

V = numpy.round(numpy.arange(0, 1.8 + 1e-9, 0.01), 6)


def places(found):
    return [round(place, 3) for place, _ in found]


# CROSSING COUNT
def test_one_stable_crossing():
    found = crossings(V, 2e-6 * (1.0 - V))
    assert places(found) == [1.0]
    assert found[0][1] is True


def test_one_unstable_crossing():
    found = crossings(V, -2e-6 * (1.0 - V))
    assert places(found) == [1.0]
    assert found[0][1] is False


def test_two_crossings():
    # current in at both ends, out between 0.5 V and 1.3 V
    found = crossings(V, 1e-6 * (V - 0.5) * (V - 1.3))
    assert places(found) == [0.5, 1.3]
    assert [stable for _, stable in found] == [True, False]


def test_three_crossings():
    found = crossings(V, -1e-6 * (V - 0.4) * (V - 0.9) * (V - 1.5))
    assert places(found) == [0.4, 0.9, 1.5]
    assert [stable for _, stable in found] == [True, False, True]


@pytest.mark.parametrize("sign", [1, -1])
def test_no_crossing(sign):
    assert crossings(V, sign * (1e-6 + 1e-7 * V)) == []


def test_touch_without_crossing():
    assert crossings(V, 1e-6 * (V - 0.9) ** 2) == []


def test_current_below_the_floor_counts_as_zero():
    current = 1e-6 * (1.0 - V)
    current[20:40] = 1e-14 * (-1) ** numpy.arange(20)
    assert places(crossings(V, current)) == [1.0]


def test_crossing_between_grid_points():
    assert crossings(V, 1e-6 * (1.234 - V))[0][0] == pytest.approx(1.234, abs=1e-9)


# SLOPE OF THE RESTORING CURRENT
def test_slope_of_a_straight_loss():
    assert loss_slope_min(V, 2e-6 * (1.0 - V)) == pytest.approx(2.0, rel=1e-6)
    assert loss_slope_min(V, 4e-6 * (1.0 - V)) == pytest.approx(4.0, rel=1e-6)


def test_slope_of_a_growing_current_is_negative():
    assert loss_slope_min(V, 2e-6 * (V - 1.0)) == pytest.approx(-2.0, rel=1e-6)


@pytest.mark.parametrize("order", [1, -1])
def test_slope_finds_the_turn_back(order):
    # restoring current rises at 3 uA/V, then turns back at -1 uA/V over one half of the range
    restoring = numpy.where(V < 0.9, 3e-6 * V, 2.7e-6 - 1e-6 * (V - 0.9))
    if order < 0:
        restoring = numpy.where(V < 0.9, -1e-6 * V, -0.9e-6 + 3e-6 * (V - 0.9))
    assert loss_slope_min(V, -restoring) == pytest.approx(-1.0, rel=1e-6)


# BAD CURVES
@pytest.mark.parametrize("voltage, current", [
    ([], []),
    ([0.0, 0.1], [1e-6, -1e-6]),
    (V, V[:-1]),
    (V[::-1], 1e-6 * (1.0 - V)),
    (V, numpy.where(V > 1.0, numpy.nan, 1e-6)),
    (V, ["garbled"] * V.size),
    (V.reshape(-1, 1), 1e-6 * (1.0 - V).reshape(-1, 1)),
    (None, None),
])
def test_bad_curve_fails(voltage, current):
    with pytest.raises(CurveError):
        crossings(voltage, current)
    with pytest.raises(CurveError):
        loss_slope_min(voltage, current)


# FALLBACK TUNE
# Where the AC-corrected tune finds no biquad, the sweep runs at the point fitted from beta alone. That
# path once called a tune function that no longer existed and crashed at slow_cold in make crossings.
def test_fitted_point_uses_the_tune(monkeypatch):
    betas = {state_sweep.bench.UNIT: (20e-6, None), state_sweep.bench.CONVERTER: (35e-6, None)}
    monkeypatch.setattr(state_sweep.bench, "fit_beta", lambda sim, size: betas[size])
    capacitances = {code: (5 + int(code, 2)) * 1e-12 for code in state_sweep.tune.CODES}
    monkeypatch.setattr(state_sweep.bench, "capacitances", lambda sim: capacitances)
    monkeypatch.setattr(state_sweep.bench, "targets", lambda: ("80k", "1", "5u"))
    point = state_sweep.fitted_point(None)
    assert point.beta_u == 20e-6
    assert point.f0 == 80e3
    assert point.ig0 == pytest.approx((5e-6) ** 2 / 20e-6)
