"""The two-phase stage law: boundary, windows across it, high time, build, a hand calculation."""
import math

import mpmath
import pytest
from hypothesis import given, settings, strategies as st

from settle_time import law, mtbf
from settle_time.law import LawError, SlaveFasterError, StageLaw

PS = 1e-12
NS = 1e-9

# step ln(Tw_sf / Tw_m) of either sign, so T_f lies before or after the fall at 0.9 ns
LAWS = {
    "step up": StageLaw(65 * PS, 8.5 * PS, 100 * PS, 93 * PS, 12 * PS, 1 * NS),
    "step down": StageLaw(65 * PS, 8.5 * PS, 100 * PS, 93 * PS, 5 * PS, 1 * NS),
}


def dt_reference(g: StageLaw, t) -> mpmath.mpf:
    """dt(T) in mpmath as the greater of the two lines, which holds because tau_s >= tau_m."""
    t = mpmath.mpf(t)
    t_n = mpmath.mpf(g.high) - mpmath.mpf(g.tcq0)
    master = mpmath.mpf(g.tw_m) * mpmath.exp(-t / g.tau_m)
    slave = mpmath.mpf(g.tw_sf) * mpmath.exp(-t_n / g.tau_m - (t - t_n) / g.tau_s)
    return max(master, slave)


# -- boundary

@pytest.mark.parametrize("name", LAWS)
def test_boundary(name):
    g = LAWS[name]
    below = math.nextafter(g.t_f, 0)
    master_line = math.log(g.tw_m) - g.t_f / g.tau_m
    assert g.ln_dt(g.t_f) == pytest.approx(master_line, rel=1e-12)
    assert g.ln_dt(below) == pytest.approx(g.ln_dt(g.t_f), rel=1e-12)
    assert g.local_tau(g.t_f) == g.tau_s
    assert g.local_tau(below) == g.tau_m
    for t in (0.5 * g.t_f, g.t_f, 1.5 * g.t_f):
        assert g.settling(math.exp(g.ln_dt(t))) == pytest.approx(t, rel=1e-12)


# -- windows at and across the boundary

def check_window(g: StageLaw, ts: float, w: float):
    ln_w = math.log(w)
    exact = g.ln_window(ts, ln_w)
    linear = g.ln_linear(ts, ln_w)
    assert exact <= linear
    with mpmath.workdps(50):
        direct = dt_reference(g, ts) - dt_reference(g, mpmath.mpf(ts) + mpmath.mpf(w))
        assert abs(exact - float(mpmath.log(direct))) <= 1e-12
    assert g.ln_step_error(ts, ln_w) == pytest.approx(
        math.log(math.expm1(linear - exact)), abs=1e-9)


@pytest.mark.parametrize("name", LAWS)
@pytest.mark.parametrize("w_ps", [20, 50])
@pytest.mark.parametrize("where", [0, -0.5, 0.5])
def test_window_at_and_across_the_boundary(name, w_ps, where):
    """Windows starting at T_f, and centred on T_f - W/2 and T_f + W/2 (the first straddles)."""
    g = LAWS[name]
    w = w_ps * PS
    check_window(g, g.t_f + where * w, w)


@settings(derandomize=True, max_examples=40, deadline=None)
@given(st.sampled_from(sorted(LAWS)), st.floats(-100, 100), st.floats(1, 100))
def test_window_near_the_boundary(name, offset_ps, w_ps):
    g = LAWS[name]
    check_window(g, g.t_f + offset_ps * PS, w_ps * PS)


def test_step_error_at_the_boundary_takes_tau_s():
    """A settling time exactly at T_f followed by a 1e-15 s window: the step is W / tau_s."""
    g = LAWS["step up"]
    ln_w = math.log(1e-15)
    taylor = mtbf.taylor_error(ln_w - math.log(g.tau_s))
    assert g.ln_step_error(g.t_f, ln_w) == pytest.approx(float(mpmath.log(taylor)), abs=1e-9)


def test_tiny_windows_stay_in_logarithms():
    g = LAWS["step up"]
    for ts in (0.5 * g.t_f, g.t_f, 2 * g.t_f):
        exact = g.ln_window(ts, -800.0)
        assert exact == pytest.approx(g.ln_dt(ts) - 800.0 - math.log(g.local_tau(ts)), abs=1e-12)
        assert g.ln_linear(ts, -800.0) == pytest.approx(exact, abs=1e-12)


# -- the two taus

def test_slower_slave_builds():
    g = StageLaw(65 * PS, 8.5 * PS, 100 * PS, 65.001 * PS, 8.5 * PS, 1 * NS)
    assert g.t_f == pytest.approx(900 * PS, rel=1e-12)
    g = StageLaw(65 * PS, 8.5 * PS, 100 * PS, 65 * PS, 8.5 * PS, 1 * NS)
    assert g.t_f == g.t_n


def test_faster_slave_is_a_miss():
    """A stage whose slave resolves faster than its master has no law here: the exact window's
    invariants need tau_s >= tau_m. Such a stage goes on signoff/pending by name."""
    with pytest.raises(SlaveFasterError, match=r"tau_s 60 ps is below tau_m 65 ps"):
        StageLaw(65 * PS, 8.5 * PS, 100 * PS, 60 * PS, 8.5 * PS, 1 * NS)


def test_equal_taus_with_a_step_never_meet():
    with pytest.raises(LawError, match="never meet"):
        StageLaw(65 * PS, 8.5 * PS, 100 * PS, 65 * PS, 9 * PS, 1 * NS)


@pytest.mark.parametrize("field, bad", [("tau_m", 0.0), ("tw_m", -1 * PS), ("tcq0", math.nan),
                                        ("tau_s", math.inf), ("tw_sf", "12ps"), ("high", None),
                                        ("knee", True)])
def test_bad_field_is_named(field, bad):
    args = dict(tau_m=65 * PS, tw_m=8.5 * PS, tcq0=100 * PS, tau_s=93 * PS, tw_sf=12 * PS,
                high=1 * NS, knee=60e-15)
    args[field] = bad
    with pytest.raises(LawError, match=field):
        StageLaw(**args)


# -- clock high time

def test_another_high_time_raises():
    g = LAWS["step up"]
    assert g.at(1 * NS * (1 + 1e-13)) is g
    with pytest.raises(LawError, match="1000 ps, not 1100 ps"):
        g.at(1.1 * NS)
    with pytest.raises(LawError, match="1000 ps, not 1000.01 ps"):
        g.check_high(1.00001 * NS)


def test_one_segment_answers_at_any_high_time():
    g = StageLaw(65 * PS, 8.5 * PS)
    for high in (0.2 * NS, 1 * NS, 5 * NS):
        assert g.at(high) is g
    assert g.t_f == math.inf and g.local_tau(1e-6) == g.tau_m


# -- build from two slave fits

TAU_M, TCQ0, TW_SF = 65 * PS, 100 * PS, 12 * PS


def fit(high, tau_s, tw_sf=TW_SF):
    """The direct fit at high time high of a slave segment with window Tw_sf."""
    t_n = high - TCQ0
    return high, tau_s, tw_sf * math.exp(t_n / tau_s - t_n / TAU_M)


def test_build_recovers_the_law():
    g = law.build(TAU_M, 8.5 * PS, TCQ0, [fit(0.4 * NS, 93 * PS), fit(0.6 * NS, 93 * PS)],
                  1 * NS, knee=60e-15)
    assert (g.tau_s, g.high, g.knee) == (93 * PS, 1 * NS, 60e-15)
    assert g.tw_sf == pytest.approx(TW_SF, rel=1e-12)


@pytest.mark.parametrize("which", ["tau", "tw"])
@pytest.mark.parametrize("ratio, agrees", [(1.05 * (1 - 1e-6), True), (1.05 * (1 + 1e-6), False)])
@pytest.mark.parametrize("order", [1, -1])
def test_build_agreement_at_5_pct(which, ratio, agrees, order):
    base = fit(0.4 * NS, 93 * PS)
    other = fit(0.6 * NS, 93 * PS * ratio) if which == "tau" else fit(0.6 * NS, 93 * PS,
                                                                       TW_SF * ratio)
    fits = [base, other][::order]
    tau_pct, tw_pct = law.agreement(fits, TAU_M, TCQ0)
    assert (tau_pct if which == "tau" else tw_pct) == pytest.approx((ratio - 1) * 100, rel=1e-9)
    assert (tw_pct if which == "tau" else tau_pct) == pytest.approx(0, abs=1e-9)
    if agrees:
        g = law.build(TAU_M, 8.5 * PS, TCQ0, fits, 1 * NS)
        if which == "tau":
            assert g.tau_s == pytest.approx(93 * PS * (1 + ratio) / 2, rel=1e-12)
        else:
            assert g.tw_sf == pytest.approx(TW_SF * math.sqrt(ratio), rel=1e-12)
    else:
        figure = "tau_s" if which == "tau" else "Tw_sf"
        with pytest.raises(LawError, match=rf"disagree: .*{figure} [^(]*\(5\.0001\d*%\)"):
            law.build(TAU_M, 8.5 * PS, TCQ0, fits, 1 * NS)


@pytest.mark.parametrize("order", [1, -1])
def test_build_takes_exactly_5_pct(order):
    """tau_s of 75 ps and 78.75 ps differ by exactly 5.0% in floating point: they agree."""
    fits = [fit(0.4 * NS, 75 * PS), fit(0.6 * NS, 78.75 * PS)][::order]
    tau_pct, tw_pct = law.agreement(fits, TAU_M, TCQ0)
    assert tau_pct == 5.0 and tw_pct < 1e-9
    g = law.build(TAU_M, 8.5 * PS, TCQ0, fits, 1 * NS)
    assert g.tau_s == pytest.approx(76.875 * PS, rel=1e-12)


PAST_5 = math.nextafter(5.0, 6.0)


@pytest.mark.parametrize("pcts, agrees", [((0.0, 5.0), True), ((5.0, 5.0), True),
                                          ((0.0, PAST_5), False), ((PAST_5, 0.0), False),
                                          ((5.0, PAST_5), False), ((PAST_5, 5.0), False)])
def test_build_takes_tw_sf_at_exactly_5_pct(monkeypatch, pcts, agrees):
    """tau_s and Tw_sf apart by exactly 5.0% agree, one ulp past it either fails. No two fits
    with windows of picoseconds give Tw_sf exactly 5.0% apart (ln Tw_sf lies near -25, so the
    two differ by a multiple of 2^-48, and no such multiple gives 5.0), so the agreement that
    build reads is replaced by the figures here."""
    fits = [fit(0.4 * NS, 93 * PS), fit(0.6 * NS, 93 * PS)]
    monkeypatch.setattr(law, "agreement", lambda f, tau_m, tcq0: pcts)
    if agrees:
        g = law.build(TAU_M, 8.5 * PS, TCQ0, fits, 1 * NS)
        assert g.tw_sf == pytest.approx(TW_SF, rel=1e-12)
    else:
        with pytest.raises(LawError, match=r"disagree: .*both must agree within 5%"):
            law.build(TAU_M, 8.5 * PS, TCQ0, fits, 1 * NS)


@pytest.mark.parametrize("bad, says", [((0.6 * NS, -93 * PS, 1 * PS), "slave fit 2 tau_s"),
                                       ((0.6 * NS, 93 * PS, math.nan), "slave fit 2 tw_s"),
                                       ((0.6 * NS, 93 * PS), "slave fit 2: expected")])
def test_garbled_fit_raises(bad, says):
    with pytest.raises(LawError, match=says):
        law.build(TAU_M, 8.5 * PS, TCQ0, [fit(0.4 * NS, 93 * PS), bad], 1 * NS)


# -- one stage, hand calculation

def test_two_phase_stage_hand_calculation():
    """Tc 2 ns at 50% duty (high 1 ns), Td 10 ns, tcq0 100 ps, tau_m 65 ps, tau_s 93 ps,
    Tw_m = Tw_sf = 8.5 ps (no step), so T_n = T_f = 0.9 ns. Ts = 1.8 ns, 0.9 ns of it after the
    fall:

    exponent = T_f/tau_m + (Ts - T_f)/tau_s = 900/65 + 900/93
             = 13.846153846 + 9.677419355 = 23.523573201
    ln MTBF = ln(Tc Td / Tw_m) + exponent = -12.959844448 + 23.523573201 = 10.563728753
    (38705.18 s)

    With the segments swapped at Ts (the master's line past T_f) the exponent is 1800/65 =
    27.692307692 and ln MTBF = 14.732463244. Swapping the two taus between the phases gives
    the same 23.52 here, because both phases last 0.9 ns, and such a law is refused anyway."""
    g = StageLaw(65 * PS, 8.5 * PS, 100 * PS, 93 * PS, 8.5 * PS, 1 * NS)
    assert g.t_f == pytest.approx(0.9 * NS, rel=1e-15)
    stage = mtbf.Stage(g, 1.8 * NS)
    want = 10.5637287530860019
    got = mtbf.single(2 * NS, 10 * NS, stage)
    assert got == pytest.approx(want, rel=1e-12)
    exact = mtbf.mtbf(2 * NS, 10 * NS, {"data": [stage]}).ln_exact_s
    assert exact == pytest.approx(want, rel=1e-12)

    swapped = math.log(2 * NS * 10 * NS) - (math.log(g.tw_m) - stage.ts / g.tau_m)
    assert swapped == pytest.approx(14.7324632444011384, rel=1e-12)
    assert abs(swapped - want) > 1e-12 * want
    with pytest.raises(SlaveFasterError):
        StageLaw(93 * PS, 8.5 * PS, 100 * PS, 65 * PS, 8.5 * PS, 1 * NS)


def test_settling_at_the_meeting_point_is_the_same_from_either_segment():
    """At delta = dt(T_f) exactly, settling() may take either segment, because both give T_f
    there. With tau_m = 1 s, Tw_m = Tw_sf = 1 s, tau_s = 2 s and the fall at T_n = 3 s, T_f = 3 s
    and ln dt(T_f) = -3 exactly; the master gives 1 (0 + 3) = 3 and the slave
    3 + 2 (0 - 3 + 3) = 3. A double either side, each segment's own formula holds."""
    g = StageLaw(1.0, 1.0, tcq0=1.0, tau_s=2.0, tw_sf=1.0, high=4.0)
    assert g.t_f == 3.0 and g.ln_dt(g.t_f) == -3.0
    at = math.exp(-3.0)
    assert math.log(at) == -3.0
    assert g.settling(at) == 3.0
    above, below = math.nextafter(at, 1.0), math.nextafter(at, 0.0)
    assert g.settling(above) == 1.0 * (0.0 - math.log(above))
    assert g.settling(below) == 3.0 + 2.0 * (0.0 - 3.0 - math.log(below))
