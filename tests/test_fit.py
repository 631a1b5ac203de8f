"""tau and Tw from the law, the knee, the grid and the limits of the method."""
import math

import numpy as np
import pytest

from settle_time import fit

TAU, TW, TCQ0 = 64.9e-12, 1.8e-12, 194.7e-12


def law_points(lo=1e-20, hi=3e-11, bend=True):
    """Made from tcq = tcq0 + tau ln(1 + Tw/delta): the law below Tw, tcq0 far above it."""
    pts = []
    for g in fit.grid(lo, hi):
        tcq = TCQ0 + TAU * (math.log1p(TW / g.delta) if bend else math.log(TW / g.delta))
        pts.append((g.delta, tcq, g.role))
    return pts


def test_fit_of_the_law_returns_tau_and_tw():
    d = np.logspace(-20, -15, 16)
    tau, tw = fit.fit_law(d, fit.law(d, TAU, TW, TCQ0), TCQ0)
    assert tau == pytest.approx(TAU, rel=1e-9) and tw == pytest.approx(TW, rel=1e-9)


def test_grid_has_three_fitted_and_two_held_a_decade():
    g = fit.grid(1e-20, 1e-10)
    roles = [p.role for p in g if 1e-19 <= p.delta < 1e-18 * 0.999]
    assert roles.count("fit") == 3 and roles.count("held") == 2
    held = [p for p in g if p.role == "held"][0]
    i = g.index(held)
    assert math.log(held.delta) == pytest.approx(0.5 * (math.log(g[i - 1].delta) + math.log(g[i + 1].delta)))
    with pytest.raises(fit.FitError):
        fit.grid(1e-12, 1e-15)


def test_characterise_on_the_bending_law():
    f = fit.characterise(law_points(), TCQ0)
    assert f.knee < TW                      # the knee lies below Tw, where ln(1 + Tw/d) bends
    assert f.tau == pytest.approx(TAU, rel=0.02)
    assert f.heldout_err_pct < 1.0
    assert all(not used for d, t, r, used in f.points if r == "held")


def test_knee_where_the_slope_falls_off():
    d = np.logspace(-20, -10, 21)
    t = TCQ0 + TAU * np.log1p(TW / d)
    k = fit.knee(d, t)
    s = -np.diff(t) / np.diff(np.log(d))
    i = list(d).index(k)
    assert s[i] < fit.KNEE_RATIO * TAU <= s[i - 1]
    assert fit.law_range(d, t)[0] == d[0]


def test_range_stops_where_tcq_stops_growing():
    """Made from tcq0 + tau ln(1 + Tw/(delta + d0)): below d0 tcq flattens."""
    d0 = 1e-18
    d = np.logspace(-21, -10, 56)
    t = TCQ0 + TAU * np.log1p(TW / (d + d0))
    lo, hi = fit.law_range(d, t)
    assert d0 < lo < 1e-16 and hi < TW
    pts = [(x, y, g.role) for x, y, g in zip(d, t, fit.grid(1e-21, 1e-10))]
    f = fit.characterise(pts, TCQ0)
    fitted = [(x, y) for x, y, r in pts if r == "fit"]
    assert f.delta_lo == fit.law_range([x for x, _ in fitted], [y for _, y in fitted])[0] > d0
    assert f.tau == pytest.approx(TAU, rel=0.03)


def test_too_few_points_raise():
    with pytest.raises(fit.FitError, match="at least"):
        fit.knee([1e-20, 1e-19, 1e-18], [3e-10, 2e-10, 1e-10])
    # one short of the least, and the message names the least: four intervals, five points
    d = [1e-20, 1e-19, 1e-18, 1e-17]
    with pytest.raises(fit.FitError, match="^4 points: the law's range needs at least 5$"):
        fit.law_range(d, fit.law(d, TAU, TW, TCQ0))
    d.append(1e-16)
    assert fit.law_range(d, fit.law(d, TAU, TW, TCQ0)) == (1e-20, 1e-16)
    pts = law_points(lo=3e-12)
    with pytest.raises(fit.FitError):
        fit.characterise(pts, TCQ0)


@pytest.mark.parametrize("at", [0, 2, 3])
def test_law_range_refuses_equal_neighbouring_deltas(at):
    """Delta at + 1 moved onto delta at fails; 1e-12 above it (ln delta apart by 1e-12) the
    deltas rise, and on the law the range is all of them."""
    d = [1e-20, 1e-19, 1e-18, 1e-17, 1e-16]
    t = fit.law(d, TAU, TW, TCQ0)
    d[at + 1] = d[at]
    with pytest.raises(fit.FitError, match="offsets must be positive and rise strictly"):
        fit.law_range(d, t)
    d[at + 1] = d[at] * (1 + 1e-12)
    assert fit.law_range(d, fit.law(d, TAU, TW, TCQ0)) == (d[0], d[-1])


def test_law_range_refuses_deltas_one_ulp_apart():
    d = [1e-20, 1e-19, 1e-18, 1e-17, 1e-16]
    d[2] = math.nextafter(d[1], 1.0)
    with pytest.raises(fit.FitError, match="logarithms are equal"):
        fit.law_range(d, fit.law(d, TAU, TW, TCQ0))


def test_missing_or_garbled_point_raises():
    pts = law_points()
    pts[3] = (pts[3][0], None, pts[3][2])
    with pytest.raises(fit.FitError, match="no clock-to-Q"):
        fit.characterise(pts, TCQ0)
    pts = law_points()
    pts[0] = (-1e-20, pts[0][1], pts[0][2])
    with pytest.raises(fit.FitError, match="<= 0"):
        fit.characterise(pts, TCQ0)
    pts = law_points()
    pts[0] = (pts[0][0], pts[0][1], "nokit")
    with pytest.raises(fit.FitError, match="unknown role"):
        fit.characterise(pts, TCQ0)


def test_rising_tcq_raises():
    with pytest.raises(fit.FitError, match="does not fall"):
        fit.fit_law([1e-20, 1e-19], [1e-10, 2e-10], TCQ0)


def test_heldout_limit_just_past_and_just_inside():
    assert fit.heldout_ok(4.99)
    assert not fit.heldout_ok(5.01)
    with pytest.raises(fit.FitError):
        fit.heldout_ok(float("nan"))


def test_shift_limit_just_past_and_just_inside():
    assert fit.shift_ok(1.99)
    assert not fit.shift_ok(2.01)
    with pytest.raises(fit.FitError):
        fit.shift_ok(-1.0)


def test_shift_is_the_same_in_both_orders_of_unequal_taus():
    assert fit.shift_pct(100e-12, 102.01e-12) == pytest.approx(2.01)
    assert fit.shift_pct(102.01e-12, 100e-12) == pytest.approx(2.01 / 1.0201)
    with pytest.raises(fit.FitError):
        fit.shift_pct(0.0, 1e-12)


def test_fit_in_range_leaves_out_points_below_and_above():
    """The half-step fit takes the full-step fit's range: a flattened point below it and a bent
    one above it would pull tau off."""
    d = np.logspace(-20, -14, 13)
    t = list(fit.law(d, TAU, TW, TCQ0))
    t[0] -= 30e-12                    # below the range: tcq stopped growing
    t[-1] += 30e-12                   # above it: bending toward tcq0, above the law
    pts = list(zip(d, t))
    tau, tw = fit.fit_in_range(pts, d[1], d[-2], TCQ0)
    assert tau == pytest.approx(TAU, rel=1e-9) and tw == pytest.approx(TW, rel=1e-9)
    assert fit.fit_in_range(pts, d[0], d[-1], TCQ0)[0] != pytest.approx(TAU, rel=1e-3)
    with pytest.raises(fit.FitError, match="at least"):
        fit.fit_in_range(pts, d[5], d[7], TCQ0)
