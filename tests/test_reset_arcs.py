"""Clear arcs (RESET_B falling): the slowest side state, run outputs that must fail, and a few
seconds of ngspice against a direct deck written here."""
import hashlib
import json
import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from settle_time import cells, flow, kit, netlist, nldm, spice

ROOT = Path(__file__).resolve().parents[1]
DIRECT = ROOT / "tests/cases/reset_direct.sp"
DFRBP = cells.cell("sg13g2_dfrbp_1")
DFRBPQ = cells.cell("sg13g2_dfrbpq_2")
TT = kit.corner("tt")
HDR = kit.liberty_header("tt")
SLEW = HDR.index(flow.TEMPLATE, 1)[0] * HDR.time_unit_s
LOAD = HDR.index(flow.TEMPLATE, 2)[0] * HDR.cap_unit_f


def test_slowest_state_either_order():
    a = {"CLK=0 D=0": {"Q": (236e-12, 18e-12)}, "CLK=1 D=1": {"Q": (228e-12, 15e-12)}}
    b = {"CLK=0 D=0": {"Q": (228e-12, 15e-12)}, "CLK=1 D=1": {"Q": (236e-12, 18e-12)}}
    assert nldm.slowest(a, "Q") == ("CLK=0 D=0", 236e-12, 18e-12)
    assert nldm.slowest(b, "Q") == ("CLK=1 D=1", 236e-12, 18e-12)


def test_greatest_slew_from_another_state():
    a = {"CLK=0 D=0": {"Q_N": (192.1e-12, 35.6e-12)}, "CLK=1 D=0": {"Q_N": (192.3e-12, 24.9e-12)}}
    b = {"CLK=0 D=0": {"Q_N": (192.3e-12, 24.9e-12)}, "CLK=1 D=0": {"Q_N": (192.1e-12, 35.6e-12)}}
    assert nldm.slowest(a, "Q_N", "greatest") == ("CLK=1 D=0", 192.3e-12, 35.6e-12)
    assert nldm.slowest(b, "Q_N", "greatest") == ("CLK=0 D=0", 192.3e-12, 35.6e-12)


# synthetic waveforms: linear ramps on the deck's own timeline, written out in the test

def point(cell=DFRBP):
    return nldm.ResetPoint(cell, TT, SLEW, LOAD, "header.sp", "netlist.sp", **flow.thresholds(TT))


def waves(p, delays, width=20e-12, stuck=None, clear_at=None):
    """RESET_B, Q and Q_N of a run where, in each side state, both outputs cross their
    threshold delays[state] after RESET_B does, each a linear ramp of the given width. Q stays
    high in the state named stuck. In a state named in clear_at, RESET_B falls instead from
    VDD 1 ps before that time to 0 V 1 ps after it, through a sample at its threshold there."""
    vdd = p.vdd
    tq, vq, tr, vr = [0.0], [0.0], [0.0], [0.0]
    for s in p.segments():
        mid = s.asserted + p.ramp / 2 + delays[s.state]
        tr += [s.release, s.release + 1e-12]
        vr += [0.0, vdd]
        if clear_at and s.state in clear_at:
            at = clear_at[s.state]
            tr += [at - 1e-12, at, at + 1e-12]
            vr += [vdd, p.in_th * vdd, 0.0]
        else:
            tr += [s.asserted, s.asserted + p.ramp]
            vr += [vdd, 0.0]
        tq += [s.clock + 5e-12, s.clock + 25e-12, mid - width / 2, mid + width / 2]
        vq += [0.0, vdd, vdd, vdd if s.state == stuck else 0.0]
    t = np.linspace(0.0, p.tstop(), 400001)
    t = np.unique(np.concatenate([t, tq, tr]))
    q = np.interp(t, tq, vq)
    return {"time": t, "v(reset_b)": np.interp(t, tr, vr), "v(q)": q, "v(q_n)": vdd - q}


DELAYS = {"CLK=0 D=0": 236e-12, "CLK=0 D=1": 237e-12, "CLK=1 D=0": 228e-12, "CLK=1 D=1": 229e-12}


def test_synthetic_run_read_back():
    p = point()
    got = nldm.reset_values(p, waves(p, DELAYS), "synthetic.sp")
    for state, delay in DELAYS.items():
        for out in ("Q", "Q_N"):
            assert got[state][out][0] == pytest.approx(delay, rel=1e-6)
            assert got[state][out][1] == pytest.approx(0.6 * 20e-12, rel=1e-6)
    assert nldm.slowest(got, "Q")[0] == "CLK=0 D=1"


def test_output_that_never_clears_fails():
    p = point()
    with pytest.raises((nldm.NldmError, spice.SpiceError), match="synthetic.sp"):
        nldm.reset_values(p, waves(p, DELAYS, stuck="CLK=1 D=0"), "synthetic.sp")


def test_output_just_short_of_its_rail_fails():
    p = point()
    block = waves(p, DELAYS)
    block["v(q)"] = np.maximum(block["v(q)"], 1.01 * nldm.RAIL * p.vdd)
    with pytest.raises(nldm.NldmError, match="not at its rail after"):
        nldm.reset_values(p, block, "synthetic.sp")


def test_output_just_inside_its_rail_passes():
    p = point()
    block = waves(p, DELAYS)
    block["v(q)"] = np.maximum(block["v(q)"], 0.99 * nldm.RAIL * p.vdd)
    block["v(q_n)"] = np.minimum(block["v(q_n)"], (1 - 0.99 * nldm.RAIL) * p.vdd)
    got = nldm.reset_values(p, block, "synthetic.sp")
    assert got["CLK=1 D=1"]["Q"][0] == pytest.approx(DELAYS["CLK=1 D=1"], rel=1e-6)


def test_output_not_loaded_before_the_clear_fails():
    p = point()
    block = waves(p, DELAYS)
    block["v(q_n)"] = np.maximum(block["v(q_n)"], 1.01 * nldm.RAIL * p.vdd)
    with pytest.raises(nldm.NldmError, match="Q_N is not at its rail before"):
        nldm.reset_values(p, block, "synthetic.sp")


@pytest.mark.parametrize("state", ["CLK=0 D=0", "CLK=1 D=1"])
def test_clear_arriving_at_the_end_of_its_ramp_and_just_past(state):
    """RESET_B crossing its threshold exactly at its placed fall's end is read; one ulp later
    the run fails, as it does when the crossing comes past the end by a picosecond."""
    p = point()
    s = next(x for x in p.segments() if x.state == state)
    end = s.asserted + p.ramp
    for at, fails in ((end, False), (math.nextafter(end, 1.0), True), (end + 1e-12, True)):
        block = waves(p, DELAYS, clear_at={state: at})
        t_in = spice.first_crossing(block["time"], block["v(reset_b)"], p.in_th * p.vdd, "fall",
                                    s.asserted, "RESET_B")
        assert t_in == at
        if fails:
            with pytest.raises(nldm.NldmError, match=f"RESET_B fall of {state} not where it was"):
                nldm.reset_values(p, block, "synthetic.sp")
        else:
            got = nldm.reset_values(p, block, "synthetic.sp")
            # Q crosses where waves put it, half a ramp past asserted, so end less that
            assert got[state]["Q"][0] == pytest.approx(DELAYS[state] - p.ramp / 2, rel=1e-6)


def test_missing_output_column_fails():
    p = point()
    block = waves(p, DELAYS)
    del block["v(q_n)"]
    with pytest.raises(nldm.NldmError, match="v\\(q_n\\) missing"):
        nldm.reset_values(p, block, "synthetic.sp")


def finished_folder(p, folder, data):
    """A run folder that the runner takes as finished, so measure_reset reads it unrun."""
    run = folder / p.folder_name()
    run.mkdir(parents=True)
    deck = p.deck()
    (run / "deck.sp").write_text(deck)
    (run / "run.log").write_text("")
    (run / "done.json").write_text(json.dumps({"sha256": hashlib.sha256(deck.encode()).hexdigest()}))
    (run / "runs.txt").write_text(data)


def test_garbled_run_output_fails(tmp_path):
    net = str(netlist.write(DFRBP.name, tmp_path / "netlists").resolve())
    p = nldm.ResetPoint(DFRBP, TT, SLEW, LOAD, "header.sp", net, **flow.thresholds(TT))
    finished_folder(p, tmp_path / "runs", " time v(clk) v(d) v(reset_b) v(q) v(q_n)\n"
                    " 0 0 1.2 0 0 1.2\n 1e-12 0 1.2 0 0 1,2\n")
    with pytest.raises(spice.SpiceError, match="garbled data line"):
        nldm.measure_reset(p, tmp_path / "runs")


def test_truncated_run_output_fails(tmp_path):
    net = str(netlist.write(DFRBP.name, tmp_path / "netlists").resolve())
    p = nldm.ResetPoint(DFRBP, TT, SLEW, LOAD, "header.sp", net, **flow.thresholds(TT))
    finished_folder(p, tmp_path / "runs", " time v(clk) v(d) v(reset_b) v(q) v(q_n)\n"
                    " 0 0 1.2 0 0 1.2\n 1e-9 0 1.2 1.2 0 1.2\n")
    with pytest.raises(nldm.NldmError, match="stopped at"):
        nldm.measure_reset(p, tmp_path / "runs")


# ngspice: the smallest slew and load of the kit grid

@pytest.fixture(scope="module")
def files(tmp_path_factory):
    work = tmp_path_factory.mktemp("reset")
    header = str(kit.header_file(TT, work / "headers").resolve())
    nets = {c.name: str(netlist.write(c.name, work / "netlists").resolve()) for c in (DFRBP, DFRBPQ)}
    return work, header, nets


def one_point(cell, files):
    work, header, nets = files
    with ThreadPoolExecutor(max_workers=2) as pool:
        return nldm.reset_tables(cell, TT, [SLEW], [LOAD], header, nets[cell.name],
                                 work / "runs" / cell.name, pool, thresholds=flow.thresholds(TT))


def direct_delay(cell, state, files):
    """Q's clear delay from a deck of one side state and one RESET_B fall, measured by ngspice."""
    work, header, nets = files
    clk, d = nldm.SIDE_STATES[state]
    vdd, th = TT.vdd, flow.thresholds(TT)
    text = DIRECT.read_text().format(
        cell=cell.name, state=state, header=header, netlist=nets[cell.name], vdd=vdd,
        clk_end=vdd if clk else 0, d_end=vdd if d else 0,
        fall_end=repr(3e-9 + SLEW / (th["slew_hi"] - th["slew_lo"])), half=vdd * th["in_th"],
        pins=" ".join(cells.nodes(cell, netlist.ports_in(nets[cell.name], cell.name))),
        loads=cells.loads(cell, repr(LOAD)))
    run = spice.run(text, work / "direct" / cell.name / state.replace(" ", "_").replace("=", ""))
    return spice.printed(run.log, run.deck)["tclear"][-1]


def test_clear_delay_against_a_direct_deck(files):
    tb = one_point(DFRBP, files)
    assert set(tb.values) == {"Q", "Q_N"}
    assert set(tb.values["Q_N"]) == {"cell_rise", "rise_transition"}
    delay = tb.values["Q"]["cell_fall"][0, 0]
    assert 0 < delay < 1e-9
    state = tb.slowest[("Q", 0, 0)]
    assert direct_delay(DFRBP, state, files) == pytest.approx(delay, rel=0.01)


def test_no_q_n_gives_q_alone(files):
    tb = one_point(DFRBPQ, files)
    assert set(tb.values) == {"Q"}
    assert set(tb.values["Q"]) == {"cell_fall", "fall_transition"}
    assert 0 < tb.values["Q"]["cell_fall"][0, 0] < 1e-9
    assert set(tb.slowest) == {("Q", 0, 0)}


def test_states_at_a_clock_level():
    by = {s: {"Q": (float(k), 1.0)} for k, s in enumerate(nldm.SIDE_STATES)}
    assert set(nldm.states_at(by, 1)) == {"CLK=1 D=0", "CLK=1 D=1"}
    assert set(nldm.states_at(by, 0)) == {"CLK=0 D=0", "CLK=0 D=1"}
    assert nldm.states_at(by, None) is by
    # the slower D level within a clock level, whichever is listed first
    assert nldm.slowest(nldm.states_at(by, 0), "Q")[0] == "CLK=0 D=1"
    flipped = {s: {"Q": (10.0 - k, 1.0)} for k, s in enumerate(nldm.SIDE_STATES)}
    assert nldm.slowest(nldm.states_at(flipped, 1), "Q")[0] == "CLK=1 D=0"
    with pytest.raises(ValueError, match="not 0 or 1"):
        nldm.states_at(by, 2)
    with pytest.raises(nldm.NldmError, match="no side state"):
        nldm.states_at({"CLK=0 D=0": by["CLK=0 D=0"]}, 1)
