import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from converter_sweep import (  # noqa: E402
    MeasureError,
    SweepError,
    controls,
    devices,
    figures,
    line_deviation_pct,
    lowest,
    slope_at,
    span,
)

X = numpy.round(numpy.arange(-0.2, 0.2 + 1e-9, 0.002), 6)


# STRAIGHT-LINE DEVIATION
@pytest.mark.parametrize("gain", [1.3e-6, -1.3e-6])
def test_straight_line_has_no_deviation(gain):
    assert line_deviation_pct(X, gain * X + 0.4e-6, 0.15) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("half", [0.15, 0.075])
def test_parabola_deviation(half):
    # y = x + x^2 fits to slope 1 and offset mean(x^2), so the edges are furthest off
    inner = X[numpy.abs(X) <= half + 1e-9]
    edge = inner.max()  # 74 mV for the 75 mV range, as the 2 mV grid has no point at 75 mV
    expected = (edge**2 - numpy.mean(inner**2)) / (2 * edge) * 100
    assert expected == pytest.approx(100 * half / 3, rel=0.05)
    assert line_deviation_pct(X, X + X**2, half) == pytest.approx(expected, rel=1e-6)


def test_doubled_bend_doubles_deviation():
    single = line_deviation_pct(X, X + X**2, 0.15)
    assert line_deviation_pct(X, X + 2 * X**2, 0.15) == pytest.approx(2 * single, rel=1e-6)


def test_deviation_ignores_points_outside_the_range():
    y = X.copy()
    y[numpy.abs(X) > 0.16] = 5.0
    assert line_deviation_pct(X, y, 0.15) == pytest.approx(0.0, abs=1e-9)


# SLOPE AND SPAN
def test_slope_at_centre_keeps_sign():
    assert slope_at(X, 1.2e-6 * X + 3e-6 * X**2 + 0.6e-6) == pytest.approx(1.2e-6, rel=1e-6)
    assert slope_at(X, -1.2e-6 * X + 3e-6 * X**2) == pytest.approx(-1.2e-6, rel=1e-6)


def test_slope_away_from_centre():
    assert slope_at(X, X**2, point=0.1) == pytest.approx(0.2, rel=1e-6)


def test_span_within_range():
    low, high = span(X, X + 1.0, 0.15)
    assert (low, high) == (pytest.approx(0.85), pytest.approx(1.15))


# WORST PICK
def test_lowest_in_both_orders():
    assert lowest({"XMA": [0.30, 0.09], "XPA1": [0.16, 0.20]}) == ("XMA", pytest.approx(0.09))
    assert lowest({"XPA1": [0.20, 0.16], "XMA": [0.09, 0.30]}) == ("XMA", pytest.approx(0.09))
    assert lowest({"XMA": [0.30, 0.16], "XPA1": [0.09, 0.20]}) == ("XPA1", pytest.approx(0.09))
    assert lowest({"XPA1": [0.20, 0.09], "XMA": [0.16, 0.30]}) == ("XPA1", pytest.approx(0.09))


def test_lowest_keeps_negative_margin():
    assert lowest({"XT1": [0.2, -0.05], "XUP": [0.1]}) == ("XT1", pytest.approx(-0.05))


# BAD INPUT
@pytest.mark.parametrize(
    "x, y",
    [
        ([], []),
        (numpy.array([]), numpy.array([])),
        (X, X[:-1]),
        (X, numpy.full(X.size, numpy.nan)),
        (["a", "b", "c"], ["x", "y", "z"]),
        (X[::-1], X),
        (X[numpy.abs(X) <= 0.1], X[numpy.abs(X) <= 0.1]),
        (X, numpy.zeros(X.size)),
        (numpy.zeros((2, 5)), numpy.zeros((2, 5))),
    ],
    ids=["empty list", "empty array", "unequal lengths", "nan", "text", "falling sweep", "range not covered", "flat", "two rows"],
)
def test_bad_sweep_raises(x, y):
    with pytest.raises(MeasureError):
        line_deviation_pct(x, y, 0.15)


@pytest.mark.parametrize("x, y", [([], []), (X, X[:-1]), (X, numpy.full(X.size, numpy.nan))], ids=["empty", "unequal lengths", "nan"])
def test_bad_sweep_raises_for_slope_and_span(x, y):
    with pytest.raises(MeasureError):
        slope_at(x, y)
    with pytest.raises(MeasureError):
        span(x, y, 0.15)


@pytest.mark.parametrize("curves", [{}, {"XMA": []}, {"XMA": [0.1], "XMB": [numpy.nan]}], ids=["none", "empty", "nan"])
def test_bad_pick_raises(curves):
    with pytest.raises(MeasureError):
        lowest(curves)


# FIGURES FROM A SWEEP
def pair_sweep(overdrive):
    """Square-law pair at IG0 = 1.58 uA with beta 42.9 uA/V^2, read as if it came from ngspice."""
    vd = X
    total = numpy.sqrt(4 * overdrive**2 - vd**2)
    data = {"vin": vd + 1.0, "kp": 0.58e-6 + 1.4e-6 * vd, "km": 0.58e-6 - 1.4e-6 * vd, "vl_v": numpy.full(vd.size, 0.48)}
    for name, value in (("xma", (total + vd) / 2), ("xmb", (total - vd) / 2)):
        data |= {f"{name}_vgs": value + 0.5, f"{name}_vth": numpy.full(vd.size, 0.5), f"{name}_vds": numpy.full(vd.size, 0.4), f"{name}_vdsat": value}
    return data


PAIR = [("XMA", "sky130_fd_pr__nfet_01v8_lvt"), ("XMB", "sky130_fd_pr__nfet_01v8_lvt")]


def test_figures_of_a_square_law_pair():
    results, misses = figures(pair_sweep(0.192), PAIR)
    low = (numpy.sqrt(4 * 0.192**2 - 0.15**2) - 0.15) / 2
    assert results["vov_ma_min_v"] == pytest.approx(low, rel=1e-6)
    assert results["vov_mb_min_v"] == pytest.approx(low, rel=1e-6)
    assert results["vov_ma_max_v"] == pytest.approx(low + 0.15, rel=1e-6)
    assert results["vov_ma_min_v_200"] < results["vov_ma_min_v"]
    assert results["g0_internal_us"] == pytest.approx(1.4, rel=1e-6)
    assert results["g0_pin_us"] == pytest.approx(5.6, rel=1e-6)
    assert results["headroom_min_device"] == "XMA"
    assert results["headroom_min_v"] == pytest.approx(0.4 - (low + 0.15), rel=1e-6)
    assert results["window_ok"] == 0
    assert any(miss.startswith("vov_ma_min_v") for miss in misses)
    assert any(miss.startswith("vov_mb_min_v") for miss in misses)


def test_figures_inside_the_window():
    results, misses = figures(pair_sweep(0.23), PAIR)
    assert results["window_ok"] == 1
    assert misses == []


def test_figures_above_the_window():
    results, misses = figures(pair_sweep(0.29), PAIR)
    assert results["window_ok"] == 0
    assert [miss.split()[0] for miss in misses] == ["vov_ma_max_v", "vov_mb_max_v"]


def test_missing_column_raises():
    data = pair_sweep(0.23)
    del data["xmb_vdsat"]
    with pytest.raises(KeyError):
        figures(data, PAIR)


def test_netlist_without_the_pair_raises(tmp_path):
    netlist = tmp_path / "converter.spice"
    netlist.write_text(".subckt converter VIN VREF NG UP UM VL VDD VSS\nXMA DP VIN S S sky130_fd_pr__nfet_01v8_lvt L=7 W=1\n.ends\n")
    with pytest.raises(SweepError):
        devices(netlist)


# CONTROL CURRENTS
@pytest.mark.parametrize("beta_u, ig0, it0", [(25e-6, 1.0e-6, 3.38e-6), (12.5e-6, 2.0e-6, 1.69e-6)])
def test_controls_follow_the_corner_beta(beta_u, ig0, it0):
    currents = controls(beta_u)
    assert currents["ig0"] == pytest.approx(ig0, rel=1e-9)
    assert currents["it0"] == pytest.approx(it0, rel=1e-9)
    assert (currents["i0"], currents["i05"], currents["i06"]) == (0.8e-6, 0.8e-6, 0.4e-6)
