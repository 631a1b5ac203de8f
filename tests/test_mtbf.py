"""MTBF of single stages and chains: hand calculations, the invariants, the numerics at the
limits of a double, and the input limits."""
import math

import mpmath
import pytest
from hypothesis import given, settings, strategies as st

from settle_time import logdomain, mtbf
from settle_time.law import StageLaw
from settle_time.mtbf import Stage

PS = 1e-12


def test_two_stage_chain_hand_calculation():
    """Stage 1: tau 20 ps, Tw 10 ps, Ts 200 ps. Stage 2: tau 30 ps, Tw 15 ps, Ts 210 ps.
    Tc 1 ns, Td 2 ns.

    dt1(Ts1) = 10 ps e^-10 = 4.539993e-16 s
    W2 = 15 ps e^-7 = 1.367823e-14 s, x = W2 / tau1 = 6.839115e-4
    truncated (eq. 15): W1 = dt1 x = 3.104953e-19 s, MTBF = 2e-18 / W1 = 6.441321 s
    exact: W1 = dt1 (1 - e^-x) = 3.103892e-19 s, MTBF = 6.443524 s
    error (eq. 17): x/2 + x^2/12 = 3.419557e-4 + 3.897791e-8 = 3.419947e-4

    Stage 2 with stage 1's tau would give 213.3 s truncated; the error with its second term's
    sign flipped would be 3.419168e-4."""
    m = mtbf.mtbf(1e-9, 2e-9, {"data": [Stage.single(20 * PS, 10 * PS, 200 * PS),
                                        Stage.single(30 * PS, 15 * PS, 210 * PS)]})
    assert math.exp(m.ln_truncated_s) == pytest.approx(6.441321, rel=1e-6), "truncated MTBF"
    assert math.exp(m.ln_exact_s) == pytest.approx(6.443524, rel=1e-6), "exact MTBF"
    assert m.truncation_error == pytest.approx(3.419947e-4, rel=1e-6), "truncation error"
    assert math.exp(m.edges["data"].step_error[0]) == pytest.approx(3.419947e-4, rel=1e-6)


def test_single_stage_hand_calculation():
    """tau 25 ps, Tw 20 ps, Ts 500 ps, Tc 1 ns, Td 4 ns: MTBF = 4e-18 e^20 / 20 ps = 97.03304 s."""
    s = Stage.single(25 * PS, 20 * PS, 500 * PS)
    assert math.exp(mtbf.single(1e-9, 4e-9, s)) == pytest.approx(97.03304, rel=1e-6)
    m = mtbf.mtbf(1e-9, 4e-9, {"data": [s]})
    assert math.exp(m.ln_exact_s) == pytest.approx(97.03304, rel=1e-6)


def test_edges_share_the_data_rate_hand_calculation():
    """One stage, Ts 200 ps, Tc 1 ns, Td 2 ns. Rising: tau 20 ps, Tw 10 ps, W = 4.539993e-16 s.
    Falling: tau 25 ps, Tw 5 ps, W = 1.677313e-15 s. Half the transitions each:
    MTBF = 2e-18 / ((W_rise + W_fall) / 2) = 1.876778e-3 s (1.116811e-3 s with the two Tw
    swapped)."""
    rise = [Stage.single(20 * PS, 10 * PS, 200 * PS)]
    fall = [Stage.single(25 * PS, 5 * PS, 200 * PS)]
    for chains in ({"rise": rise, "fall": fall}, {"fall": fall, "rise": rise}):
        m = mtbf.mtbf(1e-9, 2e-9, chains)
        assert math.exp(m.ln_exact_s) == pytest.approx(1.876778e-3, rel=1e-6)


def test_two_phase_stage_in_a_chain():
    """Stage 1 has a slave phase (tau_s 93 ps from T_f on) and settles 1.5 ns, past T_f; stage 2
    is stage 2 of the hand calculation above. Stage 1's step takes tau_s: the exact window is
    dt1(Ts1) (1 - e^(-W2/tau_s)), the truncated one dt1(Ts1) W2/tau_s."""
    law = StageLaw(65 * PS, 8.5 * PS, 100 * PS, 93 * PS, 12 * PS, 1e-9)
    stages = [Stage(law, 1.5e-9), Stage.single(30 * PS, 15 * PS, 210 * PS)]
    w = mtbf.windows(stages)
    with mpmath.workdps(50):
        t_n = mpmath.mpf(1e-9) - mpmath.mpf(100 * PS)
        dt1 = 12 * PS * mpmath.exp(-t_n / (65 * PS) - (mpmath.mpf(1.5e-9) - t_n) / (93 * PS))
        x = 15 * PS * mpmath.exp(-7) / (93 * PS)
        exact = mpmath.log(dt1 * -mpmath.expm1(-x))
        linear = mpmath.log(dt1 * x)
    assert law.t_f < 1.5e-9
    assert w.exact[0] == pytest.approx(float(exact), abs=1e-12)
    assert w.linear[0] == pytest.approx(float(linear), abs=1e-12)
    assert near(w.step_error[0], mtbf.taylor_error(float(mpmath.log(x))), 1e-9)


def test_stage_needs_a_law():
    with pytest.raises(mtbf.MtbfError, match="StageLaw"):
        Stage(20 * PS, 200 * PS)


# -- reference in mpmath, independent of the module's logarithms

def reference(stages):
    """(ln W1 exact, ln W1 linear, chain error), each step's error formed as in eq. 17 at a
    working precision that keeps it to 30 digits."""
    with mpmath.workdps(60):
        dts = [mpmath.mpf(s.law.tw_m) * mpmath.exp(-mpmath.mpf(s.ts) / mpmath.mpf(s.law.tau_m))
               for s in stages]
    w = lin = dts[-1]
    err = mpmath.mpf(0)
    for s, dt in zip(reversed(stages[:-1]), reversed(dts[:-1])):
        with mpmath.workdps(60):
            x = w / mpmath.mpf(s.law.tau_m)
        # x / (1 - e^-x) - 1 leaves x/2 of 1, so 1 - e^-x needs |log10 x| digits more
        digits = 30 + 2 * int(abs(mpmath.log10(x)))
        with mpmath.workdps(digits):
            w = dt * (1 - mpmath.exp(-x))
            lin = dt * lin / mpmath.mpf(s.law.tau_m)
            e = x / (1 - mpmath.exp(-x)) - 1
        # (1 + err)(1 + e) - 1, without forming the product
        with mpmath.workdps(60):
            err = err + e + err * e
    return float(mpmath.log(w)), float(mpmath.log(lin)), err


def near(ln_a, b, rel):
    """ln_a against the mpmath value b, relatively."""
    if b == 0:
        return ln_a == -math.inf
    return abs(ln_a - float(mpmath.log(b))) <= rel


@pytest.mark.parametrize("ratio", [28, 40, 800, 4000])
@pytest.mark.parametrize("taus", [(25, 25), (20, 30), (30, 20)])
def test_limits_of_a_double(ratio, taus):
    """Two stages at Ts/tau = ratio (Tw 20 ps): the doubles' x / (-expm1(-x)) - 1 is 5e-4 off
    at 28 and 0 at 40; W2 underflows a double near 745."""
    stages = [Stage.single(t * PS, 20 * PS, ratio * t * PS) for t in taus]
    w = mtbf.windows(stages)
    ln_w, ln_lin, err = reference(stages)
    assert w.exact[0] == pytest.approx(ln_w, abs=1e-9)
    assert w.linear[0] == pytest.approx(ln_lin, abs=1e-9)
    assert near(w.error, err, 1e-9), "chain error against the mpmath product"
    taylor = mtbf.taylor_error(w.exact[1] - math.log(stages[0].law.tau_m))
    assert near(w.step_error[0], taylor, 1e-9), "error against the summed Taylor remainder"


def test_taylor_sum_against_plain_doubles():
    """At x = 0.5 doubles are exact enough: eps = 0.5 / (1 - e^-0.5) - 1 = 0.2707470..."""
    plain = 0.5 / (1 - math.exp(-0.5)) - 1
    assert float(mtbf.taylor_error(math.log(0.5))) == pytest.approx(plain, rel=1e-12)
    assert math.exp(logdomain.ln_step_error(math.log(0.5))) == pytest.approx(plain, rel=1e-12)


@pytest.mark.parametrize("x", [1.5, 40.0, 200.0, 700.0])
def test_taylor_sum_past_x_1_against_its_closed_form(x):
    """Above x = 1 the alternating terms grow to about e^x before they fall; the sum is
    e^-x - 1 + x, so eps = (x - 1 + e^-x) / (1 - e^-x), here in 400 digits."""
    with mpmath.workdps(400):
        xm = mpmath.mpf(x)
        closed = (xm - 1 + mpmath.exp(-xm)) / (1 - mpmath.exp(-xm))
        got = mtbf.taylor_error(math.log(x))
        assert abs(got / closed - 1) < mpmath.mpf(10) ** -14


@pytest.mark.parametrize("x", [logdomain.SERIES_BELOW * (1 - 1e-9), logdomain.SERIES_BELOW * (1 + 1e-9)])
def test_series_switch_on_both_sides(x):
    with mpmath.workdps(40):
        one_minus = 1 - mpmath.exp(-mpmath.mpf(x))
    assert logdomain.ln_one_minus_exp(math.log(x)) == pytest.approx(float(mpmath.log(one_minus)), abs=1e-13)
    assert near(logdomain.ln_step_error(math.log(x)), mtbf.taylor_error(math.log(x)), 1e-12)


# -- invariants over the property range (fixed seed)

stage_st = st.builds(
    lambda tau, tw, ratio: Stage.single(tau, tw, ratio * tau),
    st.floats(5 * PS, 200 * PS),
    st.floats(math.log(1e-15), math.log(1e-9)).map(math.exp),
    st.floats(math.log(0.5), math.log(4000.0)).map(math.exp))
chain_st = st.lists(stage_st, min_size=1, max_size=5)
PROPERTY = settings(derandomize=True, max_examples=150, deadline=None)


@PROPERTY
@given(chain_st)
def test_exact_window_never_exceeds_linear(stages):
    w = mtbf.windows(stages)
    for exact, linear in zip(w.exact, w.linear):
        assert exact <= linear
    m = mtbf.mtbf(1e-9, 2e-9, {"data": stages})
    if not m.domain:
        assert m.ln_truncated_s <= m.ln_exact_s


@PROPERTY
@given(chain_st)
def test_error_equals_taylor_remainder(stages):
    w = mtbf.windows(stages)
    if len(stages) == 1:
        assert w.error == -math.inf and w.step_error == ()
        return
    for k, ln_e in enumerate(w.step_error):
        ln_x = w.exact[k + 1] - math.log(stages[k].law.tau_m)
        assert near(ln_e, mtbf.taylor_error(ln_x), 1e-9), f"stage {k + 1}"
    ln_w, _, err = reference(stages)
    assert w.exact[0] == pytest.approx(ln_w, abs=1e-9)
    assert near(w.error, err, 1e-9), "chain error"


@PROPERTY
@given(chain_st, st.data())
def test_mtbf_rises_with_settling_time(stages, data):
    i = data.draw(st.integers(0, len(stages) - 1))
    more = data.draw(st.floats(1e-6, 1.0))
    longer = list(stages)
    s = stages[i]
    longer[i] = Stage.single(s.law.tau_m, s.law.tw_m, s.ts * (1 + more))
    a = mtbf.mtbf(1e-9, 2e-9, {"data": stages})
    b = mtbf.mtbf(1e-9, 2e-9, {"data": longer})
    assert b.ln_exact_s >= a.ln_exact_s
    if not a.domain and not b.domain:
        assert b.ln_truncated_s >= a.ln_truncated_s


@PROPERTY
@given(chain_st, stage_st)
def test_mtbf_rises_with_stage_count(stages, extra):
    a = mtbf.mtbf(1e-9, 2e-9, {"data": stages})
    b = mtbf.mtbf(1e-9, 2e-9, {"data": stages + [extra]})
    assert b.ln_exact_s >= a.ln_exact_s
    if not a.domain and not b.domain:
        assert b.ln_truncated_s >= a.ln_truncated_s
        step = b.edges["data"].linear[-1] - math.log(stages[-1].law.tau_m)
        if step < math.log(0.5):
            assert b.ln_truncated_s > a.ln_truncated_s


@PROPERTY
@given(stage_st)
def test_one_stage_is_eq_5(stage):
    m = mtbf.mtbf(1e-9, 2e-9, {"data": [stage]})
    assert m.ln_exact_s == m.ln_truncated_s
    assert m.ln_exact_s == pytest.approx(mtbf.single(1e-9, 2e-9, stage), rel=1e-15)
    if stage.ts / stage.law.tau_m < 700:
        plain = 1e-9 * 2e-9 * math.exp(stage.ts / stage.law.tau_m) / stage.law.tw_m
        assert math.exp(m.ln_exact_s) == pytest.approx(plain, rel=1e-12)
    assert m.truncation_error == 0.0


# -- worst over corners

def test_worst_corner_is_the_least_in_either_order():
    low = mtbf.mtbf(1e-9, 2e-9, {"data": [Stage.single(30 * PS, 10 * PS, 300 * PS)]})
    high = mtbf.mtbf(1e-9, 2e-9, {"data": [Stage.single(20 * PS, 10 * PS, 300 * PS)]})
    assert low.ln_exact_s < high.ln_exact_s
    assert mtbf.worst({"ss": low, "ff": high})[0] == "ss"
    assert mtbf.worst({"ff": high, "ss": low})[0] == "ss"
    assert mtbf.worst({"ff": high, "ss": low}, method="truncated")[0] == "ss"


def test_worst_corner_refuses_nothing_or_an_unknown_method():
    m = mtbf.mtbf(1e-9, 2e-9, {"data": [Stage.single(30 * PS, 10 * PS, 300 * PS)]})
    with pytest.raises(mtbf.MtbfError, match="no corner"):
        mtbf.worst({})
    with pytest.raises(mtbf.MtbfError, match="unknown method"):
        mtbf.worst({"tt": m}, method="linear")


# -- input limits

@pytest.mark.parametrize("field", ["tau", "tw", "ts"])
@pytest.mark.parametrize("bad", [0.0, -1e-30, math.nan, math.inf, "20ps", None, True])
def test_stage_refuses_a_bad_value(field, bad):
    args = dict(tau=20 * PS, tw=10 * PS, ts=200 * PS)
    args[field] = bad
    with pytest.raises(mtbf.MtbfError, match=field):
        Stage.single(**args)


@pytest.mark.parametrize("name", ["tc", "td"])
def test_periods_must_be_positive(name):
    args = dict(tc=1e-9, td=2e-9)
    args[name] = 0.0
    with pytest.raises(mtbf.MtbfError, match=name.capitalize()):
        mtbf.mtbf(chains={"data": [Stage.single(20 * PS, 10 * PS, 200 * PS)]}, **args)


def test_empty_chain_and_no_edges_fail():
    with pytest.raises(mtbf.MtbfError, match="at least one stage"):
        mtbf.mtbf(1e-9, 2e-9, {"data": []})
    with pytest.raises(mtbf.MtbfError, match="no data edge"):
        mtbf.mtbf(1e-9, 2e-9, {})


def test_edges_with_different_stage_counts_fail():
    s = Stage.single(20 * PS, 10 * PS, 200 * PS)
    with pytest.raises(mtbf.MtbfError, match="stage counts"):
        mtbf.mtbf(1e-9, 2e-9, {"rise": [s, s], "fall": [s]})


def test_settling_time_just_under_the_knee_fails():
    knee = 63e-15
    at = Stage.single(65 * PS, 8.5 * PS, 1.0, knee).knee_ts()
    mtbf.windows([Stage.single(65 * PS, 8.5 * PS, at * (1 + 1e-9), knee)])
    with pytest.raises(mtbf.MtbfError, match="stage 2: .* below the knee"):
        mtbf.windows([Stage.single(65 * PS, 8.5 * PS, 1e-9, knee),
                      Stage.single(65 * PS, 8.5 * PS, at * (1 - 1e-9), knee)])
    # the message gives the knee's settling time and its window: 65 ps ln(8.5 ps / 63 fs)
    # = 318.805 ps, and 63 fs
    with pytest.raises(mtbf.MtbfError, match=r"knee of its law \(318\.805 ps, where the "
                                             r"window is 63 fs\)"):
        mtbf.windows([Stage.single(65 * PS, 8.5 * PS, at * (1 - 1e-9), knee)])


@pytest.mark.parametrize("x, inside", [(1 - 1e-9, True), (1 + 1e-9, False)])
def test_truncated_domain_edge(x, inside):
    """Stage 2's window is x tau1: W2 = Tw2 e^-1 with Tw2 = x tau1 e."""
    tau1 = 20 * PS
    stages = [Stage.single(tau1, 10 * PS, 200 * PS),
              Stage.single(30 * PS, x * tau1 * math.e, 30 * PS)]
    m = mtbf.mtbf(1e-9, 2e-9, {"data": stages})
    if inside:
        assert not m.domain
        assert m.ln_truncated_s <= m.ln_exact_s
    else:
        with pytest.raises(mtbf.TruncationDomainError, match="stage 1: the linear step W2/tau1"):
            m.ln_truncated_s
        assert math.isfinite(m.ln_exact_s)
