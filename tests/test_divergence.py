import numpy as np
import pytest

from settle_time import divergence as dv

TAU = 65e-12
T = np.arange(0.0, 2e-9, 1e-12)


def grow(tau=TAU, v0=1e-9, cap=0.6):
    """A latch leaving balance: v0 e^(t/tau), clipped at the rail's half swing."""
    return np.minimum(v0 * np.exp(T / tau), cap)


def test_known_tau():
    tau, t0, t1, n, rms = dv.rate(T, grow())
    assert tau == pytest.approx(TAU, rel=1e-9)
    assert 1e-9 * np.exp(t0 / TAU) >= dv.LOW and 1e-9 * np.exp(t1 / TAU) < dv.HIGH
    assert rms < 1e-9


def test_sign_of_the_deviation_does_not_matter():
    assert dv.rate(T, -grow())[0] == pytest.approx(TAU, rel=1e-9)


def test_never_leaves_the_noise():
    noise = 1e-4 * np.sin(T / 7e-12)
    with pytest.raises(dv.DivergenceError, match="never leaves the noise"):
        dv.rate(T, noise)


def test_saturates_before_100_mV():
    with pytest.raises(dv.DivergenceError, match="saturated"):
        dv.rate(T, grow(cap=0.05))


def test_starts_above_1_mV():
    with pytest.raises(dv.DivergenceError, match="starts above"):
        dv.rate(T, grow(v0=2e-3))


def test_sample_count_at_and_just_past_the_limit():
    # ln(100) = 4.6 e-folds between LOW and HIGH: the step sets how many samples fall in it
    span = TAU * np.log(dv.HIGH / dv.LOW)
    for n, ok in ((dv.MIN_SAMPLES, True), (dv.MIN_SAMPLES - 1, False)):
        t = np.linspace(0.0, 3 * span, 1 + round(3 * n))
        v = 1e-5 * np.exp(t / TAU)
        if ok:
            assert dv.rate(t, v)[3] >= dv.MIN_SAMPLES
        else:
            with pytest.raises(dv.DivergenceError, match="samples"):
                dv.rate(t, v)


def test_bent_curve_is_not_straight():
    # a knee in the middle of the stretch: the rate halves at 100 ps past 1 mV
    t1 = TAU * np.log(dv.LOW / 1e-9) + 100e-12
    v = np.where(T < t1, 1e-9 * np.exp(T / TAU), 1e-9 * np.exp(t1 / TAU) * np.exp((T - t1) / (2 * TAU)))
    with pytest.raises(dv.DivergenceError, match="not straight"):
        dv.rate(T, np.minimum(v, 0.6))


def test_garbled_input():
    with pytest.raises(dv.DivergenceError, match="length"):
        dv.rate(T[:-1], grow())
    v = grow().copy()
    v[500] = np.nan
    with pytest.raises(dv.DivergenceError, match="not finite"):
        dv.rate(T, v)


def test_two_runs_cancel_the_metastable_level():
    """The nodes sit 20 mV apart at balance, so one run's V1 - V2 is not straight; half the
    difference of runs either side of dt_b is."""
    level = 0.02
    new = {"time": T, "v(xdut.a)": 0.6 + level + grow(), "v(xdut.b)": np.full_like(T, 0.6)}
    keep = {"time": T, "v(xdut.a)": 0.6 + level - grow(), "v(xdut.b)": np.full_like(T, 0.6)}
    t, v_new, v_keep = dv.differential([new, keep], ("a", "b"))
    with pytest.raises(dv.DivergenceError):
        dv.rate(t, v_new)
    assert dv.rate(t, 0.5 * (v_new - v_keep))[0] == pytest.approx(TAU, rel=1e-9)


def test_missing_node():
    run = {"time": T, "v(xdut.a)": grow()}
    with pytest.raises(dv.DivergenceError, match="node b was not written"):
        dv.differential([run, run], ("a", "b"))
    with pytest.raises(dv.DivergenceError, match="two needed"):
        dv.differential([run], ("a", "a"))


def test_error_against_the_fit_both_orders():
    """59.43 ps fitted against 65.77 ps from divergence: |59.43 - 65.77| / 65.77 = 9.64%."""
    assert dv.error_pct(59.43e-12, 65.77e-12) == pytest.approx(9.6396, abs=1e-4)
    assert dv.error_pct(65.77e-12, 59.43e-12) == pytest.approx(10.6680, abs=1e-4)
    with pytest.raises(dv.DivergenceError):
        dv.error_pct(0.0, 65e-12)


def test_master_reports_its_interval_from_the_clock_edge(monkeypatch, tmp_path):
    """With the two runs standing in for ngspice, half their difference grows as
    1 nV e^((t - t_clk) / 65 ps) from the deciding clock edge, so it passes 1 mV at
    65 ps ln(1e6) = 898.0 ps and 100 mV at 65 ps ln(1e8) = 1197.3 ps after the edge: the
    interval reported, to one 1 ps sample."""
    from settle_time import balance, cells, kit

    s = balance.Setup(cell=cells.cell("sg13g2_dfrbp_1"), corner=kit.corner("tt"), edge="rise",
                      clock_slew=18.6e-12, data_slew=18.6e-12, load=5e-15, header="h", netlist="n")
    t = np.arange(0.0, s.t_clk + 2e-9, 1e-12)
    after = np.clip(t - s.t_clk, 0.0, None)
    grow_ = np.minimum(1e-9 * np.exp(after / TAU), 0.6)
    runs = [{"time": t, "v(xdut.net6)": 0.6 + sign * grow_, "v(xdut.net4)": np.full_like(t, 0.6)}
            for sign in (1, -1)]

    def offsets(probe, folder, dts, tstop, coarse, name):
        assert probe.nodes == ("net6", "net4") and dts == [1e-10 + dv.DELTA, 1e-10 - dv.DELTA]
        return [balance.Record(0, "fixed", coarse, 0.0, dts[0], "new", 1.2, 2e-10),
                balance.Record(1, "fixed", coarse, 0.0, dts[1], "keep", 0.0, None)]

    monkeypatch.setattr(dv.balance, "offsets_session", offsets)
    monkeypatch.setattr(dv.spice, "read_wrdata", lambda path: runs)
    got = dv.master(s, tmp_path, 1e-10, 5e-9, 2e-9)
    assert got.tau == pytest.approx(TAU, rel=1e-6)
    assert got.t_from == pytest.approx(898.0e-12, abs=1.1e-12)
    assert got.t_to == pytest.approx(1197.3e-12, abs=1.1e-12)
    assert got.runs == 2
