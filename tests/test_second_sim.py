"""Figures that signoff does not re-simulate, against direct ngspice runs (tens of seconds).

- tau, Tw and dt_b of the recorded search (tests/cases/dfrbp_1_tt_rise.json) against fresh runs
  at chosen offsets: tau as the difference of two settling times a decade apart over the
  natural log of ten, Tw from one run and that tau, and dt_b from one run on each side of it.
  A settling time is the storage node's resolution less that of the session's run with a
  nanosecond of setup.
- tcq0, from the clock-to-Q deck, against the balance session's run with a nanosecond of setup.
- The committed Liberty's clock-to-Q at one point off its grid, in both axes, against a run there.
"""
import dataclasses
import json
import math
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from settle_time import balance, cells, config, flow, kit, netlist, nldm, table

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests/cases/dfrbp_1_tt_rise.json"
LIB = ROOT / "liberty/tt/sg13g2_dfrbp_1.lib"
CELL = cells.cell("sg13g2_dfrbp_1")
TT = kit.corner("tt")


@pytest.fixture(scope="module")
def case():
    if not CASE.is_file():
        raise FileNotFoundError(f"committed case missing: {CASE}")
    return json.loads(CASE.read_text())


@pytest.fixture(scope="module")
def setup(case, tmp_path_factory):
    work = tmp_path_factory.mktemp("second")
    header = str(flow.header_file(TT, work / "headers").resolve())
    net = str(netlist.write(CELL.name, work / "netlists").resolve())
    return balance.Setup(cell=CELL, corner=TT, edge=case["edge"], clock_slew=case["clock_slew"],
                         data_slew=case["data_slew"], load=case["load"], header=header,
                         netlist=net, **flow.thresholds(TT)), work


@pytest.fixture(scope="module")
def direct(case, setup):
    """One session at dt_b - 1e-19 and dt_b + 1e-20, 1e-19, 1e-18, 1e-17, 1e-16 (s), and the
    reference with setup met."""
    s, work = setup
    s = dataclasses.replace(s, nodes=(CELL.storage,))
    dt_b = case["result"]["dt_b"]
    offs = [-1e-19, 1e-20, 1e-19, 1e-18, 1e-17, 1e-16]
    recs = balance.offsets_session(s, work, [dt_b + o for o in offs] + [s.dt_new], case["tstop"],
                                   coarse=case["coarse_start"], name="direct")
    ref = recs.pop()
    out = dict(zip(offs, recs))
    out["ts"] = {o: r.tres - ref.tres for o, r in out.items() if r.tres is not None}
    return out


def test_balance_point_by_one_run_each_side(direct):
    assert direct[-1e-19].outcome == "keep", "1e-19 s after dt_b the old value must stay"
    assert direct[1e-19].outcome == "new", "1e-19 s before dt_b the new value must win"


def tau_by_hand(case, direct, lo, hi):
    d1, d2 = direct[lo].dt - case["result"]["dt_b"], direct[hi].dt - case["result"]["dt_b"]
    return (direct["ts"][lo] - direct["ts"][hi]) / math.log(d2 / d1)


def tw_by_hand(case, direct, at):
    d = direct[at].dt - case["result"]["dt_b"]
    return d * math.exp(direct["ts"][at] / case["result"]["tau"])


def test_tau_by_hand_from_two_runs_a_decade_apart(case, direct):
    assert case["result"]["tau"] == pytest.approx(tau_by_hand(case, direct, 1e-18, 1e-17), rel=0.03)


def test_tau_by_hand_from_two_runs_four_decades_apart(case, direct):
    assert case["result"]["tau"] == pytest.approx(tau_by_hand(case, direct, 1e-20, 1e-16), rel=0.03)


def test_tw_by_hand_from_one_run_at_1e18(case, direct):
    assert case["result"]["tw"] == pytest.approx(tw_by_hand(case, direct, 1e-18), rel=0.10)


def test_tw_by_hand_from_one_run_at_1e20(case, direct):
    assert case["result"]["tw"] == pytest.approx(tw_by_hand(case, direct, 1e-20), rel=0.10)


def test_tcq0_against_the_far_setup_run(case):
    """Two decks: the clock-to-Q deck (tcq0) and the balance deck's run with dt about 1 ns."""
    assert case["dt_far_setup"] > 0.9e-9
    assert case["result"]["tcq0"] == pytest.approx(case["tcq_far_setup"], abs=0.5e-12)


def liberty_table(lib_path, pin, kind):
    lib = parse_liberty(Path(lib_path).read_text())
    cell = lib.get_group("cell", CELL.name)
    tu, cu = 1e-9, 1e-12
    for p in cell.get_groups("pin"):
        if str(p.args[0]).strip('"') != pin:
            continue
        for tg in p.get_groups("timing"):
            if str(tg["related_pin"]).strip('"') != "CLK":
                continue
            g = tg.get_groups(kind)[0]
            i1 = [float(x) * tu for x in str(g["index_1"][0]).strip('"').split(",")] \
                if g.get("index_1") else None
            i2 = [float(x) * cu for x in str(g["index_2"][0]).strip('"').split(",")] \
                if g.get("index_2") else None
            vals = [[float(x) * tu for x in str(row).strip('"').split(",")] for row in g["values"]]
            return i1, i2, vals
    raise KeyError(f"{pin} {kind} not in {lib_path}")


def test_liberty_off_grid_against_a_run(tmp_path):
    if not LIB.is_file():
        raise FileNotFoundError(f"committed Liberty missing: {LIB}")
    hdr = kit.liberty_header("tt")
    slew, load = 0.06e-9, 0.05e-12            # inside the grid, on no grid line of either axis
    header = str(flow.header_file(TT, tmp_path / "headers").resolve())
    net = str(netlist.write(CELL.name, tmp_path / "netlists").resolve())
    sim = nldm.measure(nldm.Point(CELL, TT, slew, load, "Q", header, net, **flow.thresholds(TT)),
                       tmp_path)
    for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        i1, i2, vals = liberty_table(LIB, "Q", kind)
        i1 = i1 or [x * hdr.time_unit_s for x in hdr.index("TIMING_DELAY_7x7ds1", 1)]
        i2 = i2 or [x * hdr.cap_unit_f for x in hdr.index("TIMING_DELAY_7x7ds1", 2)]
        assert slew not in i1 and load not in i2
        lib_v = table.bilinear(i1, i2, vals, slew, load)
        err = abs(lib_v - sim[kind])
        assert err <= max(0.05 * sim[kind], 2e-12), f"{kind}: Liberty {lib_v:.4g} s, ngspice {sim[kind]:.4g} s"
