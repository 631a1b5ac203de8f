"""The calculator on a made-up model whose every value differs, and on the committed tt model."""
import dataclasses
import json
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from settle_time import calc, calcbench, cells, kit, liberty

ROOT = Path(__file__).resolve().parents[1]
LIB = ROOT / "liberty/tt/sg13g2_dfrbp_1.lib"
MODEL = ROOT / "liberty/tt/sg13g2_dfrbp_1.calc.json"
CORNERS = ("tt", "ss", "ff")
PS, FF = 1e-12, 1e-15

# Tables whose corners all differ, rise unlike fall
I1 = [10 * PS, 20 * PS, 40 * PS]
I2 = [1 * FF, 5 * FF, 20 * FF]
RISE = [[100 * PS, 110 * PS, 140 * PS], [105 * PS, 117 * PS, 150 * PS], [115 * PS, 130 * PS, 170 * PS]]
FALL = [[80 * PS, 91 * PS, 120 * PS], [84 * PS, 96 * PS, 131 * PS], [93 * PS, 107 * PS, 149 * PS]]


def edge(name="rise", **kw):
    base = dict(edge=name, dt_b=50 * PS, floor=1e-21, tau=60 * PS, tw=10 * PS, knee=1e-13,
                tcq_ref=110 * PS, offset=[[1e-20, -30 * PS], [1e-16, -20 * PS], [1e-13, -10 * PS]],
                pushout=[[1e-13, 300 * PS], [1e-12, 100 * PS], [1e-11, 30 * PS], [1e-10, 1 * PS]],
                far=1e-10, coarse_start=1e-9, tstop=5e-9)
    if name == "fall":
        base.update(dt_b=60 * PS, tau=50 * PS, tw=20 * PS,
                    offset=[[1e-20, -200 * PS], [1e-16, -70 * PS], [1e-13, -30 * PS]])
    base.update(kw)
    return calc.Edge(**base)


def model(**kw):
    m = calc.Model(cells.cell("sg13g2_dfrbp_1"), kit.corner("tt"),
                   calc.Conditions(10 * PS, 10 * PS, 5 * FF),
                   {"rise": edge("rise"), "fall": edge("fall")}, calc.Tables(I1, I2, RISE, FALL))
    return dataclasses.replace(m, **kw)


# -- interpolation -----------------------------------------------------------------------

def test_table_off_grid_in_both_axes_and_in_the_last_interval():
    t = calc.Tables(I1, I2, RISE, FALL)
    # 15 ps, 3 fF: halfway in both axes of the first cell
    assert t.tcq0("rise", 15 * PS, 3 * FF) == pytest.approx((100 + 110 + 105 + 117) / 4 * PS)
    # 30 ps, 12.5 fF: the last interval of both axes, halfway
    assert t.tcq0("fall", 30 * PS, 12.5 * FF) == pytest.approx((96 + 131 + 107 + 149) / 4 * PS)
    # a quarter of the way in slew, three quarters in load, last cell, rise
    v = 0.75 * (0.25 * 117 + 0.75 * 150) + 0.25 * (0.25 * 130 + 0.75 * 170)
    assert t.tcq0("rise", 25 * PS, 16.25 * FF) == pytest.approx(v * PS)


@pytest.mark.parametrize("slew,load,says", [
    (9.99 * PS, 5 * FF, r"clock slew 9\.99 ps lies outside the characterised 10 to 40 ps"),
    (40.01 * PS, 5 * FF, r"clock slew 40\.01 ps lies outside the characterised 10 to 40 ps"),
    (20 * PS, 0.99 * FF, r"load 0\.99 fF lies outside the characterised 1 to 20 fF"),
    (20 * PS, 20.01 * FF, r"load 20\.01 fF lies outside the characterised 1 to 20 fF")])
def test_table_just_past_its_ends_raises(slew, load, says):
    t = calc.Tables(I1, I2, RISE, FALL)
    with pytest.raises(calc.CalcError, match=says):
        t.tcq0("rise", slew, load)


def test_table_at_its_ends():
    t = calc.Tables(I1, I2, RISE, FALL)
    assert t.tcq0("rise", 10 * PS, 1 * FF) == pytest.approx(100 * PS)
    assert t.tcq0("fall", 40 * PS, 20 * FF) == pytest.approx(149 * PS)


def test_curve_in_ln_delta_off_nodes_and_in_the_last_interval():
    nodes = [[1e-13, 300 * PS], [1e-12, 100 * PS], [1e-11, 30 * PS], [1e-10, 1 * PS]]
    # a third of a decade above 1e-12
    assert calc.curve(nodes, 10 ** (-12 + 1 / 3)) == pytest.approx((100 - 70 / 3) * PS)
    # the last interval, 0.9 of the decade
    assert calc.curve(nodes, 10 ** -10.1) == pytest.approx((30 - 29 * 0.9) * PS)
    assert calc.curve(nodes, 1e-10) == pytest.approx(1 * PS)
    for d in (0.999e-13, 1.001e-10):
        with pytest.raises(calc.CalcError, match="outside the curve"):
            calc.curve(nodes, d)


# -- the three regions, hand calculations ---------------------------------------------------

def test_law_region_by_hand_rise_and_fall():
    m = model()
    # rise, delta 1e-18: offset halfway in ln between 1e-20 and 1e-16 is -25 ps
    a = calc.delay(m, "rise", 50 * PS + 1e-18)
    assert a.region == "law" and a.q_final == 1
    assert a.tcq == pytest.approx(110 * PS + 60 * PS * math.log(10 * PS / 1e-18) - 25 * PS, rel=1e-9)
    assert a.tcq == pytest.approx(1052.0857 * PS, abs=1e-4 * PS)
    # fall, delta 1e-18: offset -200 + 0.5 * 130 = -135 ps, tcq0 from cell_fall (91 ps)
    b = calc.delay(m, "fall", 60 * PS + 1e-18)
    assert b.region == "law" and b.q_final == 0
    assert b.tcq == pytest.approx(91 * PS + 50 * PS * math.log(20 * PS / 1e-18) - 135 * PS, rel=1e-9)
    assert b.tcq == pytest.approx(796.5621 * PS, abs=1e-4 * PS)


def test_pushout_region_by_hand():
    a = calc.delay(model(), "rise", 50 * PS + 10 ** -11.5)
    assert a.region == "pushout"
    assert a.tcq == pytest.approx(110 * PS + 65 * PS)
    b = calc.delay(model(), "fall", 60 * PS + 10 ** -11.5)
    assert b.tcq == pytest.approx(91 * PS + 65 * PS)


def test_nldm_region_is_the_table():
    m = model()
    for dt in (50 * PS + 1.0001e-10, 50 * PS + 1e-9):
        a = calc.delay(m, "rise", dt)
        assert a.region == "nldm" and a.tcq == pytest.approx(110 * PS)
    a = calc.delay(m, "rise", 50 * PS + 1e-9, load=12.5 * FF, clock_slew=30 * PS,
                   searcher=FakeSearcher(50 * PS, 10 * PS))
    assert a.tcq == pytest.approx(m.tables.tcq0("rise", 30 * PS, 12.5 * FF))


def test_region_switches():
    # dt_b 0, so that delta is dt exactly
    m = model(edges={"rise": edge(dt_b=0.0), "fall": edge("fall")})
    assert calc.delay(m, "rise", 1e-13).region == "law"
    assert calc.delay(m, "rise", math.nextafter(1e-13, 1.0)).region == "pushout"
    assert calc.delay(m, "rise", math.nextafter(1e-10, 0.0)).region == "pushout"
    assert calc.delay(m, "rise", 1e-10).region == "nldm"


# -- limits ------------------------------------------------------------------------------

def test_delta_zero_keeps_and_one_step_above_is_under_the_least_offset():
    m = model()
    a = calc.delay(m, "rise", 50 * PS)
    assert a.region == "keep" and a.tcq is None and a.q_final == 0
    assert calc.delay(m, "fall", 60 * PS).q_final == 1
    with pytest.raises(calc.CalcError, match="under the law's least fitted offset"):
        calc.delay(m, "rise", math.nextafter(50 * PS, 1.0))


def test_least_offset_and_just_below():
    # an offset added to dt_b lands on the doubles near it: take the least offset from there
    at = 50 * PS + 1e-20
    least = at - 50 * PS
    e = edge(offset=[[least, -30 * PS], [1e-16, -20 * PS], [1e-13, -10 * PS]])
    m = model(edges={"rise": e, "fall": edge("fall")})
    a = calc.delay(m, "rise", at)
    assert a.region == "law" and a.delta == least
    with pytest.raises(calc.CalcError, match="least fitted offset"):
        calc.delay(m, "rise", math.nextafter(at, 0.0))


def test_data_slew_range_ends_and_just_past():
    m = model()
    s = FakeSearcher(52 * PS, 10 * PS)
    assert calc.delay(m, "rise", 52 * PS + 1e-9, data_slew=40 * PS, searcher=s).region == "nldm"
    assert calc.delay(m, "rise", 50 * PS + 1e-9, data_slew=10 * PS).region == "nldm"
    for ds in (9.99 * PS, 40.01 * PS):
        with pytest.raises(calc.CalcError, match="data slew"):
            calc.delay(m, "rise", 52 * PS + 1e-9, data_slew=ds, searcher=s)


def test_clock_high_time_just_past_the_law():
    m = model()
    dt = 50 * PS + 1e-18
    settle = 60 * PS * math.log(10 * PS / 1e-18)
    a = calc.delay(m, "rise", dt, high=110 * PS + settle + 1 * PS)
    assert a.region == "law"
    with pytest.raises(calc.CalcError, match="slave segment"):
        calc.delay(m, "rise", dt, high=110 * PS + settle - 1 * PS)


@pytest.mark.parametrize("kw,says", [(dict(load=-1 * FF), "load must be positive"),
                                     (dict(load=math.nan), "load is not a number"),
                                     (dict(dt=math.inf), "dt is not a number")])
def test_garbled_numbers_raise(kw, says):
    args = dict(dt=50 * PS + 1e-9)
    args.update(kw)
    with pytest.raises(calc.CalcError, match=says):
        calc.delay(model(), "rise", **args)


def test_unknown_edge_raises():
    with pytest.raises(calc.CalcError, match="rise or fall"):
        calc.delay(model(), "both", 50 * PS + 1e-9)


# -- unseen conditions -----------------------------------------------------------------------

class FakeSearcher:
    """Stands in for ngspice: a fixed dt_b and Tw, a bracket that narrows to what is asked."""

    def __init__(self, dt_b, tw, width=1e-17):
        self.dt_b, self.tw, self.width = dt_b, tw, width
        self.asked = []

    def __call__(self, edge, c, resolution):
        self.asked.append(resolution)
        w = min(self.width, resolution)
        return calc.Balance(self.dt_b, w, self.tw, True, 3, 1e-9, 5e-9)


def test_unseen_conditions_need_a_searcher():
    with pytest.raises(calc.CalcError, match="fresh balance search"):
        calc.delay(model(), "rise", 50 * PS + 1e-15, load=12 * FF)


def test_unseen_conditions_use_the_fresh_dt_b_and_tw():
    m = model()
    s = FakeSearcher(53 * PS, 20 * PS)
    a = calc.delay(m, "rise", 53 * PS + 1e-15, load=12 * FF, searcher=s)
    assert a.fresh and a.dt_b == 53 * PS and a.tw == 20 * PS
    # u = delta * 10 / 20 = 5e-16: offset between 1e-16 and 1e-13 in ln
    q = -20 * PS + 10 * PS * math.log(5e-16 / 1e-16) / math.log(1e-13 / 1e-16)
    tcq0 = m.tables.tcq0("rise", 10 * PS, 12 * FF)
    assert a.tcq == pytest.approx(tcq0 + 60 * PS * math.log(20 * PS / 1e-15) + q, rel=1e-9)
    # the pushout curve scales with Tw the same way
    b = calc.delay(m, "rise", 53 * PS + 2 * 10 ** -11.5, load=12 * FF, searcher=s)
    assert b.region == "pushout" and b.tcq == pytest.approx(tcq0 + 65 * PS)


def test_a_coarse_bracket_is_refined_as_far_as_the_offset_needs():
    m = model()
    s = FakeSearcher(53 * PS, 10 * PS, width=1e-17)
    delta = 1e-18
    calc.delay(m, "rise", 53 * PS + delta, load=12 * FF, searcher=s)
    tcq0 = m.tables.tcq0("rise", 10 * PS, 12 * FF)
    tcq = tcq0 + 60 * PS * math.log(10 * PS / delta)
    need = 2 * delta * math.expm1(calc.bound(tcq0) / (2 * 60 * PS))
    assert s.asked[0] == calc.SEARCH_RES
    assert s.asked[1] == pytest.approx(need)


class StuckSearcher(FakeSearcher):
    """A search that cannot narrow its bracket below a fixed width."""

    def __call__(self, edge, c, resolution):
        self.asked.append(resolution)
        return calc.Balance(self.dt_b, self.width, self.tw, True, 3, 1e-9, 5e-9)


def test_a_bracket_that_cannot_be_refined_enough_raises():
    m = model()
    delta = 1e-18
    tcq0 = m.tables.tcq0("rise", 10 * PS, 12 * FF)
    need = 2 * delta * math.expm1(calc.bound(tcq0) / (2 * 60 * PS))
    just_past = StuckSearcher(53 * PS, 10 * PS, width=need * 1.01)
    with pytest.raises(calc.CalcError, match="resolves dt_b to"):
        calc.delay(m, "rise", 53 * PS + delta, load=12 * FF, searcher=just_past)
    within = StuckSearcher(53 * PS, 10 * PS, width=need * 0.99)
    assert calc.delay(m, "rise", 53 * PS + delta, load=12 * FF, searcher=within).region == "law"


def test_tolerable_dtb_error_by_hand():
    # bound of 300 ps is 15 ps; tau 60 ps: e = delta (e^(7.5/60) - 1)
    assert calc.tolerable_dtb_error(300 * PS, 60 * PS, 1e-15) == pytest.approx(1e-15 * 0.1331484531)
    assert calc.bound(30 * PS) == 2 * PS and calc.bound(300 * PS) == pytest.approx(15 * PS)


def test_searcher_tw_by_hand():
    m = model()
    srch = calc.Searcher(m, Path("unused"), "h", "n", {})
    br = calc.balance.Bracket(1e-12 + 1e-21, 1e-12, True, 1e-21)
    tau, tw = 60 * PS, 15 * PS
    runs = [[br.dt_b + d, 200 * PS + tau * math.log(tw / d)] for d in (1e-17, 1e-16, 1e-15)]
    state = {"tw_runs": runs, "ref_tres": 200 * PS}
    assert srch.tw("rise", state, br) == pytest.approx(tw, rel=1e-9)
    with pytest.raises(calc.CalcError, match="2 runs for Tw; 3 are needed"):
        srch.tw("rise", {"tw_runs": runs[:2], "ref_tres": 200 * PS}, br)
    # a run within five bracket widths of dt_b, once the bracket is wider
    wide = calc.balance.Bracket(1e-12 + 2.1e-18, 1e-12 - 2.1e-18, True, 4.2e-18)
    with pytest.raises(calc.CalcError, match="within 5 bracket widths"):
        srch.tw("rise", state, wide)


# -- the far region's start ----------------------------------------------------------------

def test_far_start_takes_the_tail_under_the_allowance():
    tcq0 = 200 * PS                      # bound 10 ps, tables' target 6 ps: allowance 4 ps
    nodes = [[1e-13, 300 * PS], [1e-12, 4.1 * PS], [1e-11, 3.9 * PS], [1e-10, 1 * PS]]
    assert calc.far_start(nodes, tcq0) == 1e-11
    # a bump past the first node under the allowance keeps the far region out
    nodes = [[1e-13, 300 * PS], [1e-12, 3.9 * PS], [1e-11, 4.1 * PS], [1e-10, 1 * PS]]
    assert calc.far_start(nodes, tcq0) == 1e-10
    with pytest.raises(calc.CalcError, match="does not fall"):
        calc.far_start([[1e-13, 300 * PS], [1e-10, 4.1 * PS]], tcq0)
    with pytest.raises(calc.CalcError, match="at the knee already"):
        calc.far_start([[1e-13, 3 * PS], [1e-10, 1 * PS]], tcq0)


def test_far_start_takes_a_node_exactly_at_the_allowance():
    tcq0 = 200 * PS
    allowance = calc.bound(tcq0) - calc.table_target(tcq0)
    nodes = [[1e-13, 300 * PS], [1e-12, 4.1 * PS], [1e-11, allowance], [1e-10, 1 * PS]]
    assert calc.far_start(nodes, tcq0) == 1e-11
    nodes[2][1] = -allowance
    assert calc.far_start(nodes, tcq0) == 1e-11


def test_edge_refuses_garbled_data():
    with pytest.raises(calc.CalcError, match="tau must be a positive"):
        edge(tau=-1.0)
    with pytest.raises(calc.CalcError, match="pushout curve needs"):
        edge(pushout=[[1e-12, 1.0], [1e-13, 2.0]])
    with pytest.raises(calc.CalcError, match="offset curve needs"):
        edge(offset=[[1e-20, 1.0]])


@pytest.mark.parametrize("name", ["offset", "pushout"])
@pytest.mark.parametrize("at", [0, 1])
def test_edge_refuses_equal_neighbouring_offsets(name, at):
    """Node at + 1 moved onto node at fails; one ulp above it, the curve rises and passes."""
    nodes = [list(n) for n in getattr(edge(), name)]
    nodes[at + 1][0] = nodes[at][0]
    with pytest.raises(calc.CalcError, match=f"the {name} curve needs two or more nodes at rising"):
        edge(**{name: nodes})
    nodes[at + 1][0] = math.nextafter(nodes[at][0], 1.0)
    assert getattr(edge(**{name: nodes}), name)[at + 1][0] > nodes[at][0]


# -- the committed model ---------------------------------------------------------------------

@pytest.fixture(scope="module")
def committed():
    return calc.read_model(MODEL, "sg13g2_dfrbp_1")


@pytest.fixture(scope="module", params=CORNERS)
def each(request):
    return request.param, calc.read_model(ROOT / f"liberty/{request.param}/sg13g2_dfrbp_1.calc.json",
                                          "sg13g2_dfrbp_1")


def test_committed_model_agrees_with_its_liberty(each):
    corner, committed = each
    assert committed.corner.name == corner
    m = liberty.read_metastability(ROOT / f"liberty/{corner}/sg13g2_dfrbp_1.lib")
    for e in ("rise", "fall"):
        x = committed.edges[e]
        assert x.tau == pytest.approx(m[f"tau_{e}"], rel=1e-7)
        assert x.tw == pytest.approx(m[f"tw_{e}"], rel=1e-7)
        assert x.dt_b == pytest.approx(m[f"dt_b_{e}"], rel=1e-15)
        assert x.knee == pytest.approx(m[f"knee_{e}"], rel=1e-7)


def test_committed_model_by_hand(each):
    """One figure of each region from the committed numbers, and rise unlike fall."""
    c = each[1]
    for e, kind in (("rise", "cell_rise"), ("fall", "cell_fall")):
        x = c.edges[e]
        tcq0 = c.tables.tcq0(e, c.char.clock_slew, c.char.load)
        d = x.offset[1][0]
        law = tcq0 + x.tau * math.log(x.tw / d) + x.offset[1][1]
        assert calc.delay(c, e, x.dt_b + d).tcq == pytest.approx(law, rel=1e-6)
        d2 = x.pushout[2][0]
        push = tcq0 + x.pushout[2][1]
        assert calc.delay(c, e, x.dt_b + d2 * (1 + 1e-12)).tcq == pytest.approx(push, rel=1e-6)
        assert calc.delay(c, e, x.dt_b + 1e-9).tcq == pytest.approx(tcq0, rel=1e-12)
    r = calc.delay(c, "rise", c.edges["rise"].dt_b + 1e-9).tcq
    f = calc.delay(c, "fall", c.edges["fall"].dt_b + 1e-9).tcq
    assert r / f > 1.05, "rise and fall swapped or equal"


def test_heldout_points_are_off_every_node(each):
    committed = each[1]
    for e in committed.edges.values():
        nodes = [d for d, _ in e.offset] + [d for d, _ in e.pushout]
        lattice = lambda d: abs(calcbench.fit.PER_DECADE * math.log10(d) - round(calcbench.fit.PER_DECADE * math.log10(d)))
        for name, d in calcbench.points(e, 1e-9) + calcbench.unseen_points(e):
            assert lattice(d) == pytest.approx(0.5, abs=0.01), name
            assert min(abs(math.log10(d / n)) for n in nodes) >= 0.09, name
        regions = {name: calc.delay(committed, e.edge, e.dt_b + d).region
                   for name, d in calcbench.points(e, 1e-9)}
        for name, region in regions.items():
            assert name.startswith(region), (name, region)


def test_heldout_points_stop_short_of_the_deck(committed):
    e = committed.edges["rise"]
    assert dict(calcbench.points(e, 1e-8))["nldm_deep"] == pytest.approx(e.far * 10 * calcbench.HALF)
    top = e.far * 5
    deep = dict(calcbench.points(e, top))["nldm_deep"]
    assert e.far * calcbench.HALF < deep < top


def test_bench_figures_pick_the_worst_in_either_order():
    a = calcbench.Point("law_mid", "x", 1e-16, "law", 1000 * PS, 990 * PS)
    b = calcbench.Point("law_low", "x", 1e-19, "law", 1100 * PS, 1130 * PS)
    p = calcbench.Point("pushout_mid", "x", 1e-11, "pushout", 200 * PS, 201 * PS)
    n = calcbench.Point("nldm_first", "x", 1e-10, "nldm", 180 * PS, 180.5 * PS)
    u = calcbench.Point("unseen_law", "y", 1e-15, "law", 800 * PS, 801 * PS)
    for order in ([a, b, p, n, u], [u, n, p, b, a]):
        f = calcbench.figures("rise", order)
        assert float(f["calc_err_rise_law_ps"]) == pytest.approx(-30)
        assert float(f["calc_err_rise_of_bound_pct"]) == pytest.approx(30 / 56.5 * 100, rel=1e-5)
        assert float(f["calc_err_rise_unseen_ps"]) == pytest.approx(-1)
    with pytest.raises(calcbench.CalcBenchError, match="pushout region"):
        calcbench.figures("rise", [a, n, u])
    with pytest.raises(calcbench.CalcBenchError, match="no held-out points"):
        calcbench.figures("rise", [])


# -- the model file --------------------------------------------------------------------------

def test_missing_model_raises_naming_it(tmp_path):
    with pytest.raises(calc.CalcError, match="calculator model missing: .*nokit.calc.json"):
        calc.read_model(tmp_path / "nokit.calc.json")


@pytest.mark.parametrize("change,says", [
    (lambda d: d.update(format=99), "format 99"),
    (lambda d: d.pop("edges"), "not a calculator model"),
    (lambda d: d["edges"]["rise"].pop("tau"), "not a calculator model"),
    (lambda d: d["edges"]["rise"].update(far=-1.0), "far must be a positive"),
    (lambda d: d.update(liberty="nokit.lib"), "Liberty file missing"),
])
def test_garbled_model_raises(tmp_path, change, says):
    d = json.loads(MODEL.read_text())
    change(d)
    shutil.copy(LIB, tmp_path / LIB.name)
    p = tmp_path / MODEL.name
    p.write_text(json.dumps(d))
    with pytest.raises(calc.CalcError, match=says):
        calc.read_model(p)


def test_model_not_json(tmp_path):
    p = tmp_path / "x.calc.json"
    p.write_text("{not json")
    with pytest.raises(calc.CalcError, match="not JSON"):
        calc.read_model(p)


def test_model_of_another_cell(tmp_path):
    with pytest.raises(calc.CalcError, match="holds sg13g2_dfrbp_1"):
        calc.read_model(MODEL, "sg13g2_dfrbpq_2")


def test_read_tables_gives_the_written_grid_point():
    t = calc.read_tables(LIB, "sg13g2_dfrbp_1")
    text = LIB.read_text()
    block = text[text.index('pin ("Q")') if 'pin ("Q")' in text else text.index("pin (Q)"):]
    rise = block[block.index("cell_rise"):]
    first = re.search(r'values \( \\\s*"([^"]+)"', rise).group(1)
    assert t.cell_rise[0][0] == pytest.approx(float(first.split(",")[0]) * 1e-9, rel=1e-12)
    with pytest.raises(calc.CalcError, match="no cell nokit"):
        calc.read_tables(LIB, "nokit")


def on_template(text: str, template: str = "TIMING_DELAY_7x7ds1") -> str:
    """The Liberty with its tables' own grid moved into the template and taken out of them."""
    arc = text.split("cell (")[1].split("cell_rise (TIMING_DELAY_7x7ds1)")[1]
    own = re.search(r'^ +index_2 \("([^"]+)"\);$', arc, re.M).group(1)
    head, cells = text.split("  cell (", 1)
    delay = head.split("lu_table_template (TIMING_DELAY_7x7ds1)")
    delay[1] = re.sub(r'(index_2 \(")[^"]+', lambda m: m.group(1) + own, delay[1], count=1)
    head = f"lu_table_template ({template})".join(delay)
    return head + "  cell (" + re.sub(r"^ +index_[12] \(.*\n", "", cells, flags=re.M)


def test_read_tables_takes_the_grid_from_the_template(tmp_path):
    lib = tmp_path / LIB.name
    lib.write_text(on_template(LIB.read_text()))
    assert "index_1" not in lib.read_text().split("  cell (")[1]
    assert calc.read_tables(lib, "sg13g2_dfrbp_1") == calc.read_tables(LIB, "sg13g2_dfrbp_1")
    lib.write_text(on_template(LIB.read_text(), template="nokit"))
    with pytest.raises(calc.CalcError, match="cell_rise has no index_1, nor a template"):
        calc.read_tables(lib, "sg13g2_dfrbp_1")


# -- OpenSTA's report_dcalc on the same Liberty --------------------------------------------------

def test_far_region_agrees_with_report_dcalc(each, tmp_path):
    """At three off-grid (clock slew, load) points the far region's tcq equals OpenSTA's delay
    to the digits it prints (8, in ns). OpenSTA keeps table values in single precision, so the
    printed digits past that carry its rounding: the two may differ by half a unit of the last
    printed digit plus 2^-22 of the value (a float's rounding of the table entries and of the
    interpolation's few steps)."""
    sta = shutil.which("sta")
    assert sta, "sta is not on PATH: this check cannot run"
    v = tmp_path / "top.v"
    v.write_text("module top (clk, d, rst_n, q, qn);\n  input clk, d, rst_n;\n  output q, qn;\n"
                 "  sg13g2_dfrbp_1 ff (.CLK(clk), .D(d), .RESET_B(rst_n), .Q(q), .Q_N(qn));\n"
                 "endmodule\n")
    corner, committed = each
    lib = ROOT / f"liberty/{corner}/sg13g2_dfrbp_1.lib"
    t = committed.tables
    pts = [(0.05e-9, 3e-15), (0.5e-9, 0.1e-12), (2.0e-9, 0.25e-12)]
    for slew, load in pts:
        assert slew not in t.index_1 and load not in t.index_2
        env = dict(LIBERTY_FILE=str(lib), VERILOG_FILE=str(v), TOP="top", INSTANCE="ff",
                   CLOCK_PORT="clk", OUT_PORT="q", CLOCK_PIN="CLK", OUT_PIN="Q",
                   CLOCK_SLEW=repr(slew / 1e-9), LOAD=repr(load / 1e-12))
        proc = subprocess.run([sta, "-no_splash", "-exit", str(ROOT / "sta/dcalc.tcl")],
                              env={**os.environ, **env}, capture_output=True, text=True, timeout=120)
        out = proc.stdout + proc.stderr
        assert proc.returncode == 0, out
        rise, fall = out.split("CLK ^ -> Q v")
        for part, e in ((rise, "rise"), (fall, "fall")):
            printed = re.search(r"^Delay = (\S+)", part, re.M).group(1)
            digits = len(printed.split(".")[1])
            ours = calc.delay(committed, e, committed.edges[e].dt_b + 1e-9, load=load,
                              clock_slew=slew, searcher=NoSearch(committed.edges[e])).tcq
            allowed = 0.5 * 10 ** -digits + 2.0 ** -22 * abs(float(printed))
            assert abs(ours / 1e-9 - float(printed)) <= allowed, (slew, load, e, printed)


class NoSearch:
    """Stands in for the fresh search with the characterised balance point; the points lie a
    nanosecond past it, in the far region."""

    def __init__(self, e):
        self.e = e

    def __call__(self, edge, c, resolution):
        return calc.Balance(self.e.dt_b, 1e-15, self.e.tw, True)


def test_delta_instead_of_dt():
    m = model(edges={"rise": edge(dt_b=0.0), "fall": edge("fall")})
    assert calc.delay(m, "rise", delta=1e-18).tcq == calc.delay(m, "rise", 1e-18).tcq
    assert calc.delay(m, "rise", delta=0.0).region == "keep"
    for kw in ({}, {"dt": 1e-18, "delta": 1e-18}):
        with pytest.raises(calc.CalcError, match="either dt or delta"):
            calc.delay(m, "rise", **kw)


def test_searcher_caches_and_refines_warm(monkeypatch, tmp_path):
    """The first ask runs a whole search and the runs for Tw, a finer one continues the search
    warm from the cached bracket on the same coarse start, and an ask the cache already meets
    runs nothing."""
    m = model()
    tau, tw, dt_b = 60 * PS, 15 * PS, 1e-12
    calls, sessions = [], []

    def search(s, folder, resolution, sweep, warm=None, coarse=None, tstop=None, name=None):
        calls.append(dict(resolution=resolution, warm=warm, coarse=coarse, tstop=tstop))
        out = calc.balance.Search()
        width = resolution * 0.9
        if warm is None:
            out.coarse = [None] * 17
            out.coarse_start, out.tstop = 2e-9, 5e-9
        out.fine = [None] * 5
        out.bracket = calc.balance.Bracket(dt_b + width / 2, dt_b - width / 2, True, width)
        return out

    def offsets(s, folder, dts, tstop, coarse, name):
        sessions.append(dict(dts=dts, tstop=tstop, coarse=coarse, name=name))
        out = []
        for dt in dts[:-1]:
            d = dt - dt_b
            out.append(calc.balance.Record(0, "fixed", coarse, 0.0, dt, "new", 1.2, None,
                                           200 * PS + tau * math.log(tw / d)))
        out.append(calc.balance.Record(0, "fixed", coarse, 0.0, dts[-1], "new", 1.2, None, 200 * PS))
        return out

    monkeypatch.setattr(calc.balance, "guided_search", search)
    monkeypatch.setattr(calc.balance, "offsets_session", offsets)
    s = calc.Searcher(m, tmp_path, "h", "n", {})
    c = calc.Conditions(20 * PS, 20 * PS, 12 * FF)
    first = s("rise", c, calc.SEARCH_RES)
    assert len(calls) == 1 and calls[0]["warm"] is None and first.runs == 17 + 5 + 4
    assert len(sessions) == 1 and sessions[0]["coarse"] == 2e-9 and sessions[0]["tstop"] == 5e-9
    deltas = [dt - dt_b for dt in sessions[0]["dts"][:-1]]
    # from ten times five bracket widths (0.9e-17 s) to a tenth of the knee
    assert deltas[0] == pytest.approx(4.5e-16, rel=1e-6) and deltas[-1] == pytest.approx(1e-14, rel=1e-6)
    assert first.tw == pytest.approx(tw, rel=1e-6) and first.fresh
    again = s("rise", c, calc.SEARCH_RES)
    assert len(calls) == 1 and len(sessions) == 1 and again.runs == 0 and again.dt_b == first.dt_b
    finer = s("rise", c, 1e-19)
    assert len(calls) == 2 and calls[1]["resolution"] == 1e-19 and len(sessions) == 1
    assert calls[1]["warm"] == (first.dt_b + first.width / 2, first.dt_b - first.width / 2)
    assert calls[1]["coarse"] == 2e-9 and calls[1]["tstop"] == 5e-9
    assert finer.width < 1e-19 and finer.runs == 5
    # another edge or other conditions are searched on their own
    s("fall", c, calc.SEARCH_RES)
    s("rise", calc.Conditions(20 * PS, 20 * PS, 13 * FF), calc.SEARCH_RES)
    assert len(calls) == 4 and calls[2]["warm"] is None and calls[3]["warm"] is None


# -- boundaries that the review's mutants found untested ----------------------------------

def test_a_load_of_exactly_zero_is_refused_as_such():
    m = model()
    with pytest.raises(calc.CalcError, match="load must be positive, not 0 fF"):
        calc.delay(m, "rise", delta=1e-15, load=0.0)


def test_pushout_nodes_end_at_398_ps():
    """The curve runs up to 10^-9.4 s (398.1 ps), where the tables take over."""
    for knee in (3.3e-13, 1e-15):
        assert calc.pushout_nodes(knee)[-1] == pytest.approx(398.107e-12, rel=1e-5)


def test_pushout_nodes_start_past_the_knee():
    """The knee's own run is the first node; the next is the first lattice point at least 5%
    above it. With the knee 2% under the lattice point 1e-12 s that point is skipped and the
    curve goes on at 10^-11.8 s; with the knee 2% above it, 1e-12 s lies below the knee and is
    no node either."""
    below = 1e-12 / 1.02
    nodes = calc.pushout_nodes(below, top=1e-11)
    assert nodes[0] == below
    assert nodes[1] == pytest.approx(10 ** -11.8, rel=1e-12)
    assert nodes[-1] == pytest.approx(1e-11, rel=1e-12)
    above = 1e-12 * 1.02
    nodes = calc.pushout_nodes(above, top=1e-11)
    assert nodes[0] == above and nodes[1] == pytest.approx(10 ** -11.8, rel=1e-12)
    for knee in (below, above, 3.3e-13):
        nodes = calc.pushout_nodes(knee)
        assert all(b > a for a, b in zip(nodes, nodes[1:]))
        assert nodes[1] >= 1.05 * knee


def test_searcher_leaves_a_bracket_already_at_the_resolution(monkeypatch, tmp_path):
    """A cached bracket exactly as wide as the resolution asked for is resolved: no warm
    session runs. One double wider, and one does."""
    m = model()
    dt_b, width = 1e-12, 1e-17
    calls = []
    state = {"coarse_start": 2e-9, "tstop": 5e-9, "sessions": 1,
             "bracket": dataclasses.asdict(calc.balance.Bracket(dt_b + width / 2, dt_b - width / 2,
                                                                 True, width)),
             "tw_runs": [[dt_b + d, 200 * PS + 60 * PS * math.log(15 * PS / d)]
                         for d in (1e-15, 1e-14, 1e-13)],
             "ref_tres": 200 * PS}

    def search(s, folder, resolution, sweep, warm=None, coarse=None, tstop=None, name=None):
        calls.append(resolution)
        out = calc.balance.Search()
        out.fine = [None] * 3
        out.bracket = calc.balance.Bracket(dt_b + resolution / 4, dt_b - resolution / 4, True,
                                           resolution / 2)
        return out

    monkeypatch.setattr(calc.balance, "guided_search", search)
    c = calc.Conditions(20 * PS, 20 * PS, 12 * FF)
    folder = tmp_path / "rise" / c.key()
    folder.mkdir(parents=True)
    (folder / "search.json").write_text(json.dumps(state))
    s = calc.Searcher(m, tmp_path, "h", "n", {})
    got = s("rise", c, width)
    assert calls == [] and got.runs == 0 and got.width == width
    finer = math.nextafter(width, 0.0)
    got = s("rise", c, finer)
    assert calls == [finer] and got.runs == 3
