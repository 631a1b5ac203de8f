"""Input pin capacitance by charge over swing (settle_time.pincap), sg13g2_dfrbp_1 at tt."""
from pathlib import Path

import numpy as np
import pytest

from settle_time import cells, kit, liberty, netlist, pincap, spice

ROOT = Path(__file__).resolve().parents[1]

CELL = cells.cell("sg13g2_dfrbp_1")
TT = kit.corner("tt")
EXTRA = 10e-15   # F, a known capacitor added on the pin


@pytest.fixture(scope="module")
def inputs(tmp_path_factory):
    work = tmp_path_factory.mktemp("pincap")
    return work, pincap.write_header(TT, work), netlist.write(CELL.name, work / "netlists")


@pytest.fixture(scope="module")
def clk(inputs):
    work, header, net = inputs
    return pincap.measure_pin(CELL, TT, "CLK", work / "plain", header, net)


@pytest.fixture(scope="module")
def clk_extra(inputs):
    work, header, net = inputs
    return pincap.measure_pin(CELL, TT, "CLK", work / "extra", header, net, extra_cap=EXTRA)


def test_clk_order_of_magnitude(clk):
    for edge in ("rise", "fall"):
        c = getattr(clk, edge)
        assert 0.5e-15 < c < 10e-15, f"CLK {edge} capacitance {c:.4g} F"


def test_clk_rise_and_fall_within_factor_two(clk):
    assert 0.5 < clk.rise / clk.fall < 2.0


def test_known_capacitor_adds_its_value(clk, clk_extra):
    """A second method: a known 10 fF on the pin raises the measured value by 10 fF (2%)."""
    for edge in ("rise", "fall"):
        added = getattr(clk_extra, edge) - getattr(clk, edge)
        assert added == pytest.approx(EXTRA, rel=0.02), f"{edge}: added {added:.6g} F"


def test_missing_netlist_raises(inputs, tmp_path):
    _, header, _ = inputs
    missing = tmp_path / "no_such_netlist.sp"
    with pytest.raises(pincap.PincapError, match=r"netlist file missing: .*no_such_netlist\.sp"):
        pincap.measure_pin(CELL, TT, "CLK", tmp_path, header, missing)


def test_missing_netlist_stops_ngspice(inputs, tmp_path):
    """Past the check in Python, ngspice itself stops on the missing include, and the run raises
    naming the deck."""
    _, header, _ = inputs
    missing = tmp_path / "no_such_netlist.sp"
    deck = pincap.deck(CELL, TT, "CLK", header, missing)
    with pytest.raises(spice.SpiceError, match=str(tmp_path / "run" / "deck.sp")):
        spice.run(deck, tmp_path / "run")
    assert "no_such_netlist.sp" in (tmp_path / "run" / "run.log").read_text()


def test_unknown_pin_raises(inputs):
    _, header, net = inputs
    with pytest.raises(pincap.PincapError, match="no input"):
        pincap.deck(CELL, TT, "Q", header, net)


# -- side states, the expected outputs and the greatest, with no ngspice

def test_side_states_of_each_pin():
    names = {p: [s.name for s in pincap.side_states(CELL, p)] for p in CELL.inputs}
    assert len(names["CLK"]) == len(names["D"]) == 6 and len(names["RESET_B"]) == 8
    # a held 1 only with the clear released
    assert "D=0 RESET_B=0 Q=1" not in names["CLK"] and "D=0 RESET_B=1 Q=1" in names["CLK"]
    assert "CLK=1 D=1 Q=1" in names["RESET_B"]
    with pytest.raises(pincap.PincapError, match="no input 'Q'"):
        pincap.side_states(CELL, "Q")


def state(pin, name):
    return next(s for s in pincap.side_states(CELL, pin) if s.name == name)


def test_expected_q_before_and_after_the_pulse():
    assert pincap.expected_q(CELL, "CLK", state("CLK", "D=1 RESET_B=1 Q=0")) == (0, 1)
    assert pincap.expected_q(CELL, "CLK", state("CLK", "D=0 RESET_B=1 Q=1")) == (1, 0)
    assert pincap.expected_q(CELL, "CLK", state("CLK", "D=1 RESET_B=0 Q=0")) == (0, 0)
    assert pincap.expected_q(CELL, "RESET_B", state("RESET_B", "CLK=1 D=1 Q=1")) == (1, 0)
    assert pincap.expected_q(CELL, "D", state("D", "CLK=0 RESET_B=1 Q=1")) == (1, 1)


def made(state, rise, fall):
    return pincap.PinCap("RESET_B", rise, fall, 0, 0, 0, 0, "deck.sp", state)


@pytest.mark.parametrize("order", [1, -1])
def test_greatest_takes_each_edge_from_its_own_state(order):
    runs = [made("CLK=1 D=1 Q=1", 4.35e-15, 4.70e-15), made("CLK=0 D=1 Q=1", 4.44e-15, 4.60e-15),
            made("CLK=0 D=0 Q=0", 3.77e-15, 3.76e-15)][::order]
    g = pincap.greatest("RESET_B", runs)
    assert (g.rise, g.rise_state) == (4.44e-15, "CLK=0 D=1 Q=1")
    assert (g.fall, g.fall_state) == (4.70e-15, "CLK=1 D=1 Q=1")
    with pytest.raises(pincap.PincapError, match="no side state"):
        pincap.greatest("RESET_B", [])


def drive(pin, s):
    lay = pincap.Layout(pincap.ramp_time(TT))
    pts = lay.pwl(CELL, pin, s, TT.vdd).split()
    return lay, [(float(t), float(v)) for t, v in zip(pts[0::2], pts[1::2])]


def moves(points):
    """Start times of the drive's ramps, with the level each reaches."""
    return [(a[0], b[1]) for a, b in zip(points, points[1:]) if b[1] != a[1]]


def test_drive_loads_the_value_then_sets_the_clock_before_the_rest():
    s = state("RESET_B", "CLK=1 D=0 Q=1")
    lay, clk = drive("CLK", s)
    _, d = drive("D", s)
    _, pin = drive("RESET_B", s)
    vdd = TT.vdd
    (d_held, _), (d_side, d_level) = moves(d)
    (load_rise, _), (load_fall, _), (clk_side, clk_level) = moves(clk)
    assert d_held < load_rise and (d_level, clk_level) == (0.0, vdd)
    # CLK rises while D still holds the loaded 1, and D leaves it only with the clock high
    assert clk_side + lay.ramp_grid < d_side
    (fall, _), (rise, _) = moves(pin)
    assert (fall, rise) == pytest.approx(lay.edges, abs=1e-18)
    assert fall - (d_side + lay.ramp_grid) == pytest.approx(pincap.SETTLE, abs=1e-15)
    assert pin[0][1] == vdd and pin[-1][1] == vdd


def run_file(tmp_path, pin, s, cap, q_after=None, drop=None, stop=None, cap_fall=None):
    """A made-up run: a capacitor on the pin that takes cap on rising edges and cap_fall (or
    cap) on falling ones, Q at the expected rails (or q_after after the pulse)."""
    lay, points = drive(pin, s)
    t = np.unique(np.concatenate([np.linspace(0, lay.tstop, 200001), [p[0] for p in points]]))
    v = np.interp(t, [p[0] for p in points], [p[1] for p in points])
    slope = np.gradient(v, t)
    i = -np.where(slope > 0, cap, cap if cap_fall is None else cap_fall) * slope
    before, after = pincap.expected_q(CELL, pin, s)
    after = after if q_after is None else q_after
    q = np.where(t < lay.edges[0], before, after) * TT.vdd
    cols = {"time": t, f"v({pin.lower()})": v, "i(vpin)": i, "v(q)": q, "v(q_n)": TT.vdd - q}
    if drop:
        del cols[drop]
    if stop:
        keep = t <= stop
        cols = {k: c[keep] for k, c in cols.items()}
    tmp_path.mkdir(parents=True, exist_ok=True)
    lines = [" ".join(cols)] + [" ".join(f"{float(x)!r}" for x in row) for row in zip(*cols.values())]
    (tmp_path / "pincap.txt").write_text("\n".join(lines) + "\n")
    return spice.Run(tmp_path, tmp_path / "deck.sp", "")


@pytest.mark.parametrize("pin, name", [("RESET_B", "CLK=1 D=1 Q=1"), ("CLK", "D=1 RESET_B=1 Q=0")])
def test_a_made_up_capacitor_gives_its_values(tmp_path, pin, name):
    """From Q = C V: a pin that takes 4 fF x 1.2 V on its rise and 3 fF x 1.2 V on its fall
    gives 4 fF and 3 fF, whether it starts high (RESET_B) or low (CLK). The sampled ramps' corners
    cost about 0.1%."""
    s = state(pin, name)
    got = pincap.parse(run_file(tmp_path, pin, s, 4e-15, cap_fall=3e-15), CELL, TT, pin, s)
    assert got.rise == pytest.approx(4e-15, rel=2e-3) and got.fall == pytest.approx(3e-15, rel=2e-3)
    assert got.state == name


def test_bad_runs_fail(tmp_path):
    s = state("RESET_B", "CLK=1 D=1 Q=1")
    lay = pincap.Layout(pincap.ramp_time(TT))
    with pytest.raises(pincap.PincapError, match=r"output Q at 1\.2 V after"):
        pincap.parse(run_file(tmp_path / "a", "RESET_B", s, 4e-15, q_after=1), CELL, TT,
                     "RESET_B", s)
    # Q cleared to 9% of the swing passes, to 11% fails
    pincap.parse(run_file(tmp_path / "e", "RESET_B", s, 4e-15, q_after=0.09), CELL, TT,
                 "RESET_B", s)
    with pytest.raises(pincap.PincapError, match=r"output Q at 0\.132 V after"):
        pincap.parse(run_file(tmp_path / "f", "RESET_B", s, 4e-15, q_after=0.11), CELL, TT,
                     "RESET_B", s)
    with pytest.raises(pincap.PincapError, match=r"no i\(vpin\) written"):
        pincap.parse(run_file(tmp_path / "b", "RESET_B", s, 4e-15, drop="i(vpin)"), CELL, TT,
                     "RESET_B", s)
    with pytest.raises(pincap.PincapError, match="stopped"):
        pincap.parse(run_file(tmp_path / "c", "RESET_B", s, 4e-15, stop=lay.tstop - 1e-10), CELL,
                     TT, "RESET_B", s)
    (tmp_path / "d").mkdir()
    (tmp_path / "d" / "pincap.txt").write_text("time v(reset_b)\n0 1.2 7\n")
    with pytest.raises(spice.SpiceError, match="garbled"):
        pincap.parse(spice.Run(tmp_path / "d", tmp_path / "d" / "deck.sp", ""), CELL, TT,
                     "RESET_B", s)


# -- ngspice: RESET_B's fall against a second deck

def test_reset_b_fall_against_a_second_deck(inputs):
    """The committed tt Liberty's RESET_B fall_capacitance is the greatest over the side states,
    found with CLK high, D high and a held 1 that the fall clears. A deck written here on
    another timeline gives that state's value; a missed state would leave the Liberty 2.1% or
    more under it."""
    work, header, net = inputs
    text = (ROOT / "tests/cases/pincap_direct.sp").read_text().format(
        header=header.resolve(), netlist=net.resolve(),
        pins=" ".join(cells.nodes(CELL, netlist.ports_in(str(net), CELL.name))))
    run = spice.run(text, work / "direct")
    p = {k: v[-1] for k, v in spice.printed(run.log, run.deck).items()}
    assert p["qbefore"] > 1.1 and p["qafter"] < 0.1
    direct = (p["qfall"] - p["leak"] * 0.8e-9) / TT.vdd
    cell = liberty.parse(ROOT / "liberty/tt/sg13g2_dfrbp_1.lib").get_groups("cell")[0]
    committed = float(cell.get_group("pin", "RESET_B")["fall_capacitance"]) * 1e-12
    assert committed == pytest.approx(direct, rel=0.005)
