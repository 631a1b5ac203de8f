"""The pulse knob in the balance deck, a pulse run's equivalent delta and the constant-tau
law's miss, without ngspice."""
import math
from pathlib import Path

import pytest

from settle_time import balance, cells, kit, pulse

TT = kit.corner("tt")


def setup(netlist="n.sp"):
    return balance.Setup(cell=cells.cell("sg13g2_dfrbp_1"), corner=TT, edge="rise",
                         clock_slew=18.6e-12, data_slew=18.6e-12, load=5e-15,
                         header="h.sp", netlist=str(netlist))


@pytest.fixture
def deck(tmp_path):
    net = tmp_path / "n.sp"
    net.write_text(".SUBCKT sg13g2_dfrbp_1 Q Q_N CLK D RESET_B VDD VSS\n.ENDS\n")

    def render(**kw):
        s = setup(net)
        return s, s.deck(tstop=5e-9, coarse=s.coarse_for(0.0), **kw)
    return render


def test_pulses_draw_from_the_named_node_at_full_precision(deck):
    s, text = deck(fixed=[(setup().coarse_for(0.0), 1e-15)],
                   pulses=(balance.Pulse("net6", 0.84e-9), balance.Pulse("net6", 1.68e-9)),
                   amps=[(5.404555473572812e-10, -4.486291981752274e-10)])
    t1, t2 = balance.fs(s.t_clk + 0.84e-9), balance.fs(s.t_clk + 1.68e-9)
    assert (f"ipulse1 xdut.net6 0 pwl(0.0 0.0 {t1!r} 0.0 {t1 + 10e-12!r} 5.404555473572812e-10 "
            f"{t1 + 20e-12!r} 0.0)\n") in text
    assert (f"ipulse2 xdut.net6 0 pwl(0.0 0.0 {t2!r} 0.0 {t2 + 10e-12!r} -4.486291981752274e-10 "
            f"{t2 + 20e-12!r} 0.0)\n") in text
    # one run: a spare value keeps the vector indexable
    assert "compose ff values (1e-15) (0.0)\n" in text


def test_a_deck_without_pulses_has_none(deck):
    _, text = deck(fixed=[(setup().coarse_for(0.0), 0.0), (setup().coarse_for(0.0), 1e-15)])
    assert "ipulse" not in text


@pytest.mark.parametrize("kw", [
    dict(fixed=[(1e-9, 0.0)], pulses=(balance.Pulse("net6", 1e-9),), amps=[]),
    dict(fixed=[(1e-9, 0.0)], pulses=(balance.Pulse("net6", 1e-9),), amps=[(1e-9, 2e-9)]),
    dict(fixed=[(1e-9, 0.0)], pulses=(balance.Pulse("net6", 1e-9),), amps=[(1e-9,)], n_bisect=3),
    dict(fixed=[(1e-9, 0.0), (1e-9, 1e-15)], pulses=(balance.Pulse("net6", 1e-9),),
         amps=[(1e-9,), (2e-9,)]),
])
def test_a_pulse_deck_holds_one_run_with_an_amplitude_a_pulse(deck, kw):
    with pytest.raises(balance.BalanceError, match="one fixed run"):
        deck(**kw)


class FakeRun:
    """Returns a new run whose storage node resolves by the law at the equivalent delta that
    the amplitudes give, with knob 1's balance 2e-9 A and 3e-13 s per A on the new side."""

    def __init__(self, sign):
        self.sign, self.asked = sign, []
        self.folder = Path("fake")

    def __call__(self, pulses, amps, dt=None, name="run"):
        self.asked.append(amps)
        delta = (amps[-1] - 2e-9) * self.sign * 3e-13
        tres = 64.5e-12 * math.log(12.7e-12 / delta) + 0.15e-9
        return balance.Record(0, "fixed", 0.0, 0.0, 0.0, "new", 1.2, tres + 0.01e-9, tres), None


@pytest.mark.parametrize("sign", [1, -1])
def test_a_pulse_run_at_an_equivalent_delta(sign):
    kb = pulse.Knob(1, "net6", 0.84e-9, 2e-9, sign, 3e-13, 1e-15, True, 10, scale=3e-13,
                    ref_tres=0.15e-9)
    run = FakeRun(sign)
    p = pulse.knob_point(run, [kb], 1, 6e-21, "held", "k")
    assert run.asked == [(2e-9 + sign * 2e-8,)]
    assert p.ts == pytest.approx(64.5e-12 * math.log(12.7e-12 / 6e-21), rel=1e-12)
    assert (p.delta, p.role, p.knob) == (6e-21, "held", 1)


def test_a_pulse_run_that_keeps_the_old_value_fails():
    kb = pulse.Knob(1, "net6", 0.84e-9, 2e-9, 1, 3e-13, 1e-15, True, 10, scale=3e-13)

    def keeps(pulses, amps, dt=None, name="run"):
        return balance.Record(0, "fixed", 0.0, 0.0, 0.0, "keep", 0.0, None), None
    keeps.folder = Path("fake")
    with pytest.raises(pulse.PulseError, match="kept the old value"):
        pulse.knob_point(keeps, [kb], 1, 6e-21, "fit", "k")


def test_constant_law_miss_by_hand():
    # tau ln(Tw/delta) = 64.5 ps * (ln 1.27 + 20 ln 10) = 64.5 ps * 46.290720 = 2985.751 ps
    miss, ratio = pulse.constant_law_miss(64.5e-12, 12.7e-12, 1e-31, 2.9e-9)
    assert miss == pytest.approx(85.751, abs=1e-3)
    assert ratio == pytest.approx(math.exp(85.751 / 64.5), rel=1e-5)
    # a curve above the law: the law's window is the smaller
    miss, ratio = pulse.constant_law_miss(64.5e-12, 12.7e-12, 1e-31, 3.0e-9)
    assert miss < 0 and ratio < 1


def test_deep_json_round_trip():
    kb = pulse.Knob(1, "net6", 0.84e-9, 2e-9, 1, 3e-13, 1e-15, True, 10, scale=3e-13,
                    ratios=(3e-13, 3.0001e-13), agreement=3.3e-5)
    d = pulse.Deep(64.5e-12, 12.7e-12, [kb], [pulse.Point(1e-20, 1.3e-9, 1.5e-9, "fit", 1)],
                   [[1e-19, 1, 1.2e-9, 1.2e-9, 1.4e-9, 1.4e-9]], {}, 1.0, 0.5, 0.1, 3.3e-5,
                   64.6e-12, 65.0e-12, [1e-31, 2.9e-9], -10.0, 0.85, 100, 7e-9, [1e-19])
    assert pulse.Deep.from_json(d.to_json()) == d
