"""The measured settling curve: PCHIP slopes, the inverse, its range and the held-out checks."""
import json
import math
import random

import pytest

from settle_time import exact, fit
from settle_time.curve import Curve, CurveError, heldout_errors, heldout_taus

TW = 2e-12


def law(tau0, k):
    """Ts = tau0 L + k L^2 / 2 with L = ln(Tw/delta), so the local tau is tau0 + k L."""
    return lambda d: tau0 * math.log(TW / d) + 0.5 * k * math.log(TW / d) ** 2


def lattice_curve(ts_of):
    g = fit.grid(1e-33, 1e-13)
    return Curve.from_points([(p.delta, ts_of(p.delta)) for p in g if p.role == "fit"]), g


def straight_curve():
    """ts 10, 20 and 30 ps at delta 1e-12, 1e-13 and 1e-14 s: tau is 10 ps / ln(10) throughout."""
    return Curve.from_points([(1e-12, 10e-12), (1e-13, 20e-12), (1e-14, 30e-12)])


def test_pchip_against_the_hand_calculation():
    """Nodes at x = 0, 1, 3 and y = 0, -2, -5 in units of 100 ps and ln(delta) - 30. In exact
    fractions the slopes are -13/6 (end), -54/31 (weights 5 and 4 on the secants -2 and -1.5)
    and -7/6 (end), and at x = 2 the cubic is -2711/744 with derivative -1133/744."""
    unit = 1e-10
    c = Curve.from_points([(exact.exp(-30 + y), unit + x * unit) for x, y in [(0, 0), (1, -2), (3, -5)]])
    assert [s * unit for s in c.slopes] == pytest.approx([-13 / 6, -54 / 31, -7 / 6], rel=1e-12)
    assert c.ln_delta_at(3e-10) + 30 == pytest.approx(-2711 / 744, rel=1e-12)
    assert c.local_tau(3e-10) == pytest.approx(unit * 744 / 1133, rel=1e-12)
    assert c.node_taus()[1] == pytest.approx(unit * 31 / 54, rel=1e-12)


@pytest.mark.parametrize("tau0, k", [(60e-12, 0.1e-12), (70e-12, -0.1e-12)])
def test_local_tau_and_inverse_follow_a_law_whose_tau_changes(tau0, k):
    """tau moves by about 4.6 ps over the curve, rising in one case and falling in the other.
    The cubic must give Ts within 2 fs and tau within 0.02% at every lattice point, nodes, the
    held-out midpoints and the last interval (10^-32.8 s) alike."""
    ts_of = law(tau0, k)
    c, g = lattice_curve(ts_of)
    for p in g:
        ts = ts_of(p.delta)
        if p.role == "fit":
            assert c.ts_at(p.delta) == ts
        assert c.ts_at(p.delta) == pytest.approx(ts, abs=2e-15)
        assert c.local_tau(ts) == pytest.approx(tau0 + k * math.log(TW / p.delta), rel=2e-4)
    last = [p for p in g if p.index == -164][0]
    assert c.ts[-2] < ts_of(last.delta) < c.ts[-1]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_a_point_that_does_not_fall_raises(order):
    pair = [(1e-14, 30e-12), (1e-15, 29e-12)]
    pts = [(1e-12, 10e-12), (1e-13, 20e-12)] + [pair[i] for i in order]
    with pytest.raises(CurveError, match=r"must fall strictly: ts 3e-11 s at delta 1e-14 s, "
                                         r"but 2.9e-11 s at the smaller delta 1e-15 s"):
        Curve.from_points(pts)


@pytest.mark.parametrize("at, what", [(0, "ts"), (1, "ts"), (2, "ts"), (1, "ln_delta")])
def test_a_stored_curve_that_does_not_fall_names_the_pair(at, what):
    """Four stored nodes, every value distinct, node at + 1 no later (or no deeper) than node
    at: the message gives both nodes of that pair and no other."""
    ts, ln_delta = [10e-12, 20e-12, 30e-12, 40e-12], [-28.0, -30.0, -32.0, -34.0]
    if what == "ts":
        ts[at + 1] = ts[at] - 1e-12
    else:
        ln_delta[at + 1] = ln_delta[at] + 0.5
    data = dict(ts=ts, ln_delta=ln_delta, slopes=[-1e11] * 4)
    with pytest.raises(CurveError) as e:
        Curve.from_json(data)
    assert str(e.value) == (f"the curve must fall strictly: ln delta {ln_delta[at]!r} at ts "
                            f"{ts[at]!r} s, then {ln_delta[at + 1]!r} at {ts[at + 1]!r} s")


def test_missing_and_garbled_input_raises():
    pts = [(1e-12, 10e-12), (1e-13, 20e-12), (1e-14, 30e-12)]
    with pytest.raises(CurveError, match="2 points: the curve needs at least 3"):
        Curve.from_points(pts[:2])
    with pytest.raises(CurveError, match="not positive"):
        Curve.from_points(pts + [(0.0, 40e-12)])
    with pytest.raises(CurveError, match="no settling time"):
        Curve.from_points(pts[:2] + [(1e-14, float("nan"))])
    with pytest.raises(CurveError, match="two runs at delta 1e-13"):
        Curve.from_points(pts + [(1e-13, 21e-12)])

    data = straight_curve().to_json()
    with pytest.raises(CurveError, match="without 'slopes'"):
        Curve.from_json({key: v for key, v in data.items() if key != "slopes"})
    with pytest.raises(CurveError, match="2 slopes for 3 nodes"):
        Curve.from_json(dict(data, slopes=data["slopes"][:2]))
    with pytest.raises(CurveError, match="3 settling times and 2 offsets"):
        Curve.from_json(dict(data, ln_delta=data["ln_delta"][:2]))
    with pytest.raises(CurveError, match="must fall strictly"):
        Curve.from_json(dict(data, ts=data["ts"][::-1]))


def test_range_ends_at_the_last_node():
    c = straight_curve()
    assert c.ln_delta_at(c.ts[-1]) == c.ln_delta[-1]
    assert c.local_tau(c.ts[-1]) == c.node_taus()[-1]
    with pytest.raises(CurveError, match="past the curve's last point"):
        c.ln_delta_at(c.ts[-1] * (1 + 1e-12))
    with pytest.raises(CurveError, match="past the curve's last point"):
        c.local_tau(c.ts[-1] * (1 + 1e-12))
    assert c.ts_at(1e-14) == c.ts[-1]
    with pytest.raises(CurveError, match="outside"):
        c.ts_at(1e-14 * (1 - 1e-9))
    with pytest.raises(CurveError, match="before the curve's first point"):
        c.delta_at(c.ts[0] * (1 - 1e-12))


@pytest.mark.parametrize("offset, inside", [(0.99, True), (1.01, False)])
def test_heldout_errors_at_the_five_percent_bound(offset, inside):
    c, _ = lattice_curve(law(60e-12, 0.1e-12))
    d = exact.pow10(-20.4)
    ts_curve = c.ts_at(d)
    above = ts_curve / (1 + 0.05 * offset)       # the curve above the run
    below = ts_curve / (1 - 0.05 * offset)       # and below it
    rows = heldout_errors(c, [(d, above), (d, below)])
    for (_, ts_run, got, error, share), sign in zip(rows, (1, -1)):
        assert got == ts_curve and error == ts_curve - ts_run and error * sign > 0
        assert share == pytest.approx(offset * 100, rel=1e-9)
        assert (share < 100) == inside


@pytest.mark.parametrize("miss, share", [(1.98e-12, 99.0), (-2.02e-12, 101.0)])
def test_heldout_errors_at_the_two_picosecond_floor(miss, share):
    """Near 15 ps, 5% is 0.75 ps, so the 2 ps floor sets the bound."""
    c = straight_curve()
    d = exact.pow10(-12.5)
    [(_, ts_run, ts_curve, error, got)] = heldout_errors(c, [(d, c.ts_at(d) - miss)])
    assert ts_curve == pytest.approx(15e-12, rel=1e-12)
    assert error == pytest.approx(miss, rel=1e-9)
    assert got == pytest.approx(share, rel=1e-9)


def test_heldout_taus_of_a_hand_worked_pair():
    """Runs at 10^-13.5 and 10^-12.5 s, a decade apart in delta and 10.5 ps apart in Ts: tau_pair
    is 10.5 ps / ln(10), and the straight curve's tau is 10 ps / ln(10), so the error is 5%.
    An inverted ratio would give 4.76% and a sign error 205%."""
    c = straight_curve()
    lo, hi = exact.pow10(-13.5), exact.pow10(-12.5)
    [(di, dj, tau_pair, tau_curve, error)] = heldout_taus(c, [(lo, 25.5e-12), (hi, 15e-12)])
    assert (di, dj) == (hi, lo)
    assert tau_pair == pytest.approx(10.5e-12 / math.log(10), rel=1e-9)
    assert tau_curve == pytest.approx(10e-12 / math.log(10), rel=1e-9)
    assert error == pytest.approx(5.0, rel=1e-6)
    with pytest.raises(CurveError, match="a tau needs two"):
        heldout_taus(c, [(hi, 15e-12)])


def test_same_bits_whatever_the_order_of_the_points():
    g = fit.grid(1e-33, 1e-13)
    pts = [(p.delta, law(60e-12, 0.1e-12)(p.delta)) for p in g if p.role == "fit"]
    shuffled = pts[:]
    random.Random(7).shuffle(shuffled)
    first, second = Curve.from_points(pts), Curve.from_points(shuffled)
    assert first.to_json() == second.to_json()
    again = Curve.from_json(json.loads(json.dumps(first.to_json())))
    assert again == first
    with pytest.raises(CurveError, match="not the PCHIP slopes"):
        Curve.from_json(dict(first.to_json(), slopes=[s * (1 + 1e-15) for s in first.slopes]))
