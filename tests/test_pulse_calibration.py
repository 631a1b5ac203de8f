"""A pulse knob's scale against the knob before it, the lattice plan of the knob chain."""
import math
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from settle_time import balance, fit, pulse

PER_SECOND, PER_AMP = 2e17, 6e4      # V/s of the data edge, V/A of the pulse, at the read


def test_ratio_by_hand():
    r = pulse.ratio((2.0e-3, -2.0e-3), 1e-20, (3.0e-3, -3.0e-3), 5e-8)
    assert r == pytest.approx(PER_AMP / PER_SECOND, rel=1e-12)
    assert r == pytest.approx(3e-13, rel=1e-12)
    assert 2e-8 * r == pytest.approx(6e-21, rel=1e-12)

    # lopsided pairs with the same differences: a one-sided difference would give 2.75e-13
    assert pulse.ratio((2.4e-3, -1.6e-3), 1e-20, (3.3e-3, -2.7e-3), 5e-8) == pytest.approx(3e-13, rel=1e-12)

    with pytest.raises(pulse.PulseError, match="moved the latch by nothing"):
        pulse.ratio((1e-3, 1e-3), 1e-20, (3e-3, -3e-3), 5e-8)


def test_agreement_limit():
    r = 3e-13
    for r1, r2, value in [(r, r * (1 + 0.999e-3), 0.999e-3), (r * (1 + 0.999e-3), r, 0.999e-3 / 1.000999),
                          (r, r * (1 - 0.999e-3), 0.999e-3)]:
        assert pulse.agreement(r1, r2) == pytest.approx(value, rel=1e-9)
        assert pulse.agreement(r1, r2) < pulse.CAL_AGREE
    # the measure is relative to the first pair's ratio, the one kept as the scale
    for r1, r2, value in [(r, r * (1 + 1.001e-3), 1.001e-3), (r * (1 - 1.001e-3), r, 1.001e-3 / 0.998999)]:
        assert pulse.agreement(r1, r2) == pytest.approx(value, rel=1e-9)
        assert not pulse.agreement(r1, r2) < pulse.CAL_AGREE

    # the second pair, at twice the step, reads the pulse 1% high
    first = pulse.ratio((2.0e-3, -2.0e-3), 1e-20, (3.0e-3, -3.0e-3), 5e-8)
    second = pulse.ratio((4.0e-3, -4.0e-3), 2e-20, (6.06e-3, -6.06e-3), 1e-7)
    assert pulse.agreement(first, second) == pytest.approx(0.01, rel=1e-9)
    assert not pulse.agreement(first, second) < pulse.CAL_AGREE

    for r1, r2 in [(-r, r), (r, -r), (0.0, r)]:
        with pytest.raises(pulse.PulseError, match="not both positive"):
            pulse.agreement(r1, r2)


def test_law_delta_by_hand():
    tau, tw = 64.5e-12, 12.7e-12
    assert pulse.law_delta(3 * tau * math.log(10.0), tau, tw) == pytest.approx(12.7e-15, rel=1e-12)


def knob(index, floor):
    return pulse.Knob(index, "xm", 1e-9 * index, 0.0, 1, 1e-13, 1e-9, True, 20, floor=floor)


def test_plan_of_two_knobs():
    lo_fit, knee, depth, factor = 3e-19, 2e-16, 2e-26, 10.0
    knobs, top = [knob(1, 5e-23), knob(2, 1e-28)], [4e-18, 2e-21]
    own, overlap = pulse.plan(lo_fit, knee, knobs, top, depth, factor)

    # knob 1 holds 5e-22 up to 4e-18, knob 2 from the depth 2e-26 up to 2e-21
    assert [g.index for g in overlap[1]] == [-89, -88, -87]
    assert [g.index for g in overlap[2]] == [-106, -105, -104]
    assert [g.index for g in own[1]] == list(range(-106, -89))
    assert [g.index for g in own[2]] == list(range(-128, -106))

    ranges = {0: (lo_fit, knee), 1: (5e-22, 4e-18), 2: (depth, 2e-21)}
    for k in (1, 2):
        assert len(overlap[k]) <= pulse.OVERLAP_POINTS
        for g in overlap[k]:
            assert ranges[k - 1][0] <= g.delta <= ranges[k - 1][1]
            assert ranges[k][0] <= g.delta <= ranges[k][1]
        for g in own[k]:
            assert ranges[k][0] <= g.delta < overlap[k][0].delta
    assert set(overlap[2]) <= set(own[1])
    everything = [g.index for g in fit.grid(depth, knee) if g.delta < overlap[1][0].delta]
    assert sorted(g.index for k in (1, 2) for g in own[k]) == everything


def test_plan_of_knobs_that_do_not_chain():
    def plan(floor, top):
        return pulse.plan(3e-19, 2e-16, [knob(1, 5e-23), knob(2, floor)], [4e-18, top], 2e-26, 10.0)

    with pytest.raises(pulse.PulseError, match="pulse 2 reaches up to .* the knobs do not overlap"):
        plan(1e-28, 4e-22)
    with pytest.raises(pulse.PulseError, match="pulse 2 goes no deeper"):
        plan(5e-23, 2e-21)
    with pytest.raises(pulse.PulseError, match="pulse 2 and the knob before it share no lattice point"):
        plan(1e-28, 6e-22)
    with pytest.raises(pulse.PulseError, match="pulse 1 goes no deeper"):
        pulse.plan(3e-19, 2e-16, [knob(1, 1e-19)], [4e-18], 2e-26, 10.0)


def test_lattice_index_round_trip():
    points = fit.grid(1e-33, 1e-31) + fit.grid(1e-21, 1e-20) + fit.grid(3e-13, 2e-12)
    assert points[0].index == -165
    for g in points:
        assert pulse.lattice_index(g.delta) == g.index
    assert pulse.lattice_index(1e-33) == -165


class Latch:
    """The master's differential voltage at the read: linear in the data edge's offset, and odd
    in the pulse's amplitude with a gain that is `bend` higher at twice the first pair's step."""

    def __init__(self, knob, bend):
        self.knob, self.bend, self.step = knob, bend, None
        self.s = SimpleNamespace(t_clk=1e-9, cell=SimpleNamespace(master=("m", "mb")))
        self.folder, self.dt_b = Path("latch"), 0.0

    def __call__(self, pulses, amps, dt=None, name="run"):
        a = amps[-1] - self.knob.balance
        if a and self.step is None:
            self.step = abs(a)
        cubic = self.bend * ((a / self.step) ** 2 - 1) / 3 if a else 0.0
        v = PER_SECOND * (dt - self.dt_b) + PER_AMP * a * (1 + cubic)
        return None, {"time": np.array([0.0, 1.0]), "v(xdut.m)": np.array([0.0, v]),
                      "v(xdut.mb)": np.zeros(2)}


def calibrated(bend):
    kb = pulse.Knob(1, "m", 0.8e-9, 2e-6, 1, 1e-13, 1e-9, True, 20)
    pulse.calibrate(Latch(kb, bend), [], kb, 2e-10, 64.5e-12, 12.7e-12)
    return kb


def test_calibrate_on_a_linear_latch():
    kb = calibrated(0.0)
    assert kb.scale == pytest.approx(PER_AMP / PER_SECOND, rel=1e-9)
    assert kb.floor == pytest.approx(1e-9 * 3e-13, rel=1e-9)
    assert kb.agreement < 1e-9


def deep_with(**figures):
    base = dict(tau=64.5e-12, tw=12.7e-12, knobs=[], points=[], overlap=[], curve={},
                heldout_worst_pct=10.0, heldout_tau_worst_pct=1.0, overlap_worst_ps=0.5,
                agreement_worst=1e-4, tau_fit_range=64.6e-12, tau_deep=65.0e-12,
                deepest=[1e-31, 2.9e-9], miss_ps=-10.0, window_ratio=0.85, runs=100, tstop=7e-9)
    return pulse.Deep(**{**base, **figures})


def test_a_curve_whose_pairs_disagree_is_not_written():
    assert deep_with().misses() == []
    kb = calibrated(0.01)
    assert kb.agreement > pulse.CAL_AGREE
    assert deep_with(agreement_worst=kb.agreement).misses() == [
        f"calibration pairs {kb.agreement:.3g} apart"]
    assert deep_with(agreement_worst=0.999e-3).misses() == []
    assert deep_with(agreement_worst=1.001e-3).misses()


@pytest.mark.parametrize("name, inside, past, says", [
    ("heldout_worst_pct", 99.9, 100.1, "held-out settling"),
    ("heldout_tau_worst_pct", 4.99, 5.01, "held-out local tau"),
    ("overlap_worst_ps", 0.999, 1.001, "overlap"),
])
def test_curve_limits(name, inside, past, says):
    assert deep_with(**{name: inside}).misses() == []
    (reason,) = deep_with(**{name: past}).misses()
    assert says in reason


# -- which runs of the data edge the curve takes, deep_law with its runs replaced

TAU, TW = 64.5e-12, 12.7e-12
TRES = 2 * balance.PULSE_EDGE + 4 * TAU       # knob 1's runs start at Tw e^-15, knob 2's at e^-28


def fake_deep_law(monkeypatch, fit_points):
    """deep_law on fit_points with no simulation: knob k's floor 1e-26 and 1e-33 s, each of its
    runs at its own delta; summarise gives back its arguments."""
    floors = {1: 1e-26, 2: 1e-33}
    monkeypatch.setattr(pulse, "Runner", lambda s, folder, dt_b, coarse, tstop:
                        SimpleNamespace(s=s, folder=folder, count=0))
    monkeypatch.setattr(pulse, "reference", lambda run, knobs, name: SimpleNamespace(tres=TRES))
    monkeypatch.setattr(pulse, "find_balance", lambda run, knobs, node, at, *rest: pulse.Knob(
        len(knobs) + 1, node, at, 0.0, 1, 1e-13, 1e-9, True, 20, floor=floors[len(knobs) + 1]))
    monkeypatch.setattr(pulse, "calibrate", lambda *a: None)
    monkeypatch.setattr(pulse, "knob_point", lambda run, knobs, k, delta, role, name:
                        pulse.Point(delta, TAU * math.log(TW / delta), 0.0, role, k))
    monkeypatch.setattr(pulse, "summarise", lambda *a: a)
    s = SimpleNamespace(t_clk=1e-9, cell=SimpleNamespace(master=("m", "mb")))
    args = pulse.deep_law(s, Path("deep"), 0.0, 0.0, TAU, TW, 1e-20, 2e-16, fit_points, 1e-21, 10.0)
    return args[3], args[9]


def test_a_data_edge_run_at_the_switch_stays_on_its_side(monkeypatch):
    """Knob 1 takes the curve below its switch point, the lowest lattice point it shares with the
    data edge; the data edge keeps its runs from the switch up, within 1e-9 of it for a lattice
    point's rounding. A run exactly there, one at switch * (1 - 1e-9), and one an ulp above the
    switch stay the data edge's; one an ulp below switch * (1 - 1e-9) goes."""
    lattice = [(g.delta, TAU * math.log(TW / g.delta), 0.0, g.role) for g in fit.grid(1e-19, 2e-16)]
    _, (switch, _) = fake_deep_law(monkeypatch, lattice)
    assert switch in [d for d, *_ in lattice]
    edge = switch * (1 - 1e-9)
    extra = [(d, TAU * math.log(TW / d), 0.0, "held")
             for d in (edge, math.nextafter(edge, 0.0), math.nextafter(switch, 1.0))]
    points, _ = fake_deep_law(monkeypatch, lattice + extra)

    data_edge = sorted(p.delta for p in points if p.knob == 0)
    assert data_edge == sorted([d for d, *_ in lattice if d >= switch]
                               + [edge, math.nextafter(switch, 1.0)])
    assert data_edge[0] == edge
    assert max(p.delta for p in points if p.knob == 1) < edge
    assert [p.knob for p in points if p.delta == switch] == [0]
