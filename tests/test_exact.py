"""settle_time.exact: logarithms, exponentials, sums and the least-squares line of committed
figures."""
import math

import pytest

from settle_time import exact


def test_hand_values():
    assert exact.ln(1.0) == 0.0
    assert exact.ln(math.e) == 1.0
    assert exact.exp(0.0) == 1.0
    assert exact.exp(1.0) == math.e
    assert exact.pow10(2.0) == 100.0
    assert exact.pow10(-1.0) == 0.1
    # ln 10 = 2.302585092994046 (a table value, to the double)
    assert exact.ln(10.0) == 2.302585092994046


def test_ln_and_exp_agree_with_glibc_to_an_ulp_on_the_fit_lattice():
    for i in range(-120, -40):
        d = exact.pow10(i / 5)
        assert d == pytest.approx(10.0 ** (i / 5), rel=2.3e-16)
        assert exact.ln(d) == pytest.approx(math.log(d), rel=2.3e-16)
        assert exact.exp(exact.ln(d)) == pytest.approx(d, rel=5e-15)


@pytest.mark.parametrize("bad", [0.0, -1e-21, math.nan, math.inf, "x", None])
def test_ln_of_a_bad_value_fails(bad):
    with pytest.raises((ValueError, TypeError)):
        exact.ln(bad)


def test_exp_just_below_and_past_the_double_range():
    assert math.isfinite(exact.exp(709.7))
    with pytest.raises(OverflowError):
        exact.exp(709.8)
    with pytest.raises(OverflowError):
        exact.pow10(308.3)
    with pytest.raises(ValueError):
        exact.exp(math.nan)


def test_fsum_is_correctly_rounded_in_either_order():
    values = [1e16, 1.0, -1e16, 3e-17]
    assert exact.fsum(values) == exact.fsum(list(reversed(values))) == 1.0 + 3e-17
    naive = 0.0
    for v in values:
        naive += v
    assert naive != exact.fsum(values)      # plain left-to-right addition loses the 1


def test_mean_of_nothing_fails():
    with pytest.raises(ValueError):
        exact.mean([])


def test_line_by_hand():
    """y = 2 + 3x through (0, 2), (1, 5), (2, 8); with (1, 5) moved to (1, 6) the slope stays 3
    and the intercept becomes 2 + 1/3, the mean residual being zero."""
    assert exact.line([0.0, 1.0, 2.0], [2.0, 5.0, 8.0]) == (2.0, 3.0)
    a, b = exact.line([0.0, 1.0, 2.0], [2.0, 6.0, 8.0])
    assert b == pytest.approx(3.0, rel=1e-15)
    assert a == pytest.approx(2.0 + 1.0 / 3.0, rel=1e-15)
    # the order of the points does not matter, to the bit
    assert exact.line([2.0, 0.0, 1.0], [8.0, 2.0, 6.0]) == (a, b)


def test_line_of_a_steep_law_at_attoseconds():
    """tcq = 190 ps - 64.5 ps ln(delta / 12.7 ps) over delta 1e-20 to 1e-12 s: intercept and slope
    back to 1e-12 relative."""
    tau, tw, tcq0 = 64.5e-12, 12.7e-12, 190e-12
    x = [exact.ln(exact.pow10(i / 5)) for i in range(-100, -59)]
    y = [tcq0 + tau * (math.log(tw) - u) for u in x]
    a, b = exact.line(x, y)
    assert b == pytest.approx(-tau, rel=1e-12)
    assert a == pytest.approx(tcq0 + tau * math.log(tw), rel=1e-12)


@pytest.mark.parametrize("x, y", [([1.0], [2.0]), ([1.0, 1.0], [2.0, 3.0]), ([1.0, 2.0], [2.0]),
                                  ([1.0, math.nan], [2.0, 3.0]), ([1.0, 2.0], [2.0, "z"])])
def test_line_refuses_what_has_no_line(x, y):
    with pytest.raises(ValueError):
        exact.line(x, y)
