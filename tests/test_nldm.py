"""The clock-to-Q stimulus's timing and the clear-arc tables' refinement, with no ngspice."""
from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest

from settle_time import cells, kit, nldm

PS, FF = 1e-12, 1e-15
TT = kit.corner("tt")
CELL = cells.cell("sg13g2_dfrbp_1")


def pwl(text):
    v = [float(x) for x in text.split()]
    return np.array(v[0::2]), np.array(v[1::2])


# At the grid's largest clock slews the quarter period ends inside the clock's rising ramp:
# listed on signoff/pending (plan:stimulus:data_in_clock_ramp).
@pytest.mark.parametrize("slew, load", [
    (18.6 * PS, 1 * FF), (96.6 * PS, 300 * FF),
    pytest.param(2.5074e-9, 300 * FF, marks=pytest.mark.xfail(
        strict=True, reason="listed: plan:stimulus:data_in_clock_ramp"))])
def test_data_moves_while_the_clock_is_high(slew, load):
    """D starts each ramp a quarter period after the first and second clock edges, so it moves
    while CLK is high and the master latch holds: both its ramps lie between the end of a
    clock ramp and the start of the clock's fall."""
    p = nldm.Point(CELL, TT, slew, load, "Q", "header.sp", "netlist.sp")
    tc, vc = pwl(p.clk_pwl())
    td, vd = pwl(p.d_pwl())
    assert list(vd) == [0.0, 0.0, TT.vdd, TT.vdd, 0.0]
    assert all(b > a for a, b in zip(td, td[1:]))
    for k, start in ((0, td[1]), (1, td[3])):
        edge = p.edges()[k]
        assert start == pytest.approx(edge + p.period / 4, abs=1e-15)
        assert edge + p.rc < start and start + p.rd < edge + p.period / 2
        assert np.interp(start, tc, vc) == TT.vdd
        assert np.interp(start + p.rd, tc, vc) == TT.vdd


def test_data_moves_half_a_nanosecond_past_the_clock_edge():
    """Over the kit's whole delay grid D starts at least 0.5 ns after CLK's 50% crossing."""
    hdr = kit.liberty_header("tt")
    for slew in hdr.index("TIMING_DELAY_7x7ds1", 1):
        for load in hdr.index("TIMING_DELAY_7x7ds1", 2):
            p = nldm.Point(CELL, TT, slew * hdr.time_unit_s, load * hdr.cap_unit_f, "Q",
                           "header.sp", "netlist.sp")
            td, _ = pwl(p.d_pwl())
            for k, start in ((0, td[1]), (1, td[3])):
                assert start - (p.edges()[k] + p.rc / 2) > 0.5e-9


def fake_reset(measured):
    """measure_reset on a made-up cell: delays bilinear in (slew, load), every state and
    corner unlike the others, CLK=0 D=1 the slowest."""
    extra = {"CLK=0 D=0": 0.0, "CLK=0 D=1": 7 * PS, "CLK=1 D=0": 3 * PS, "CLK=1 D=1": 5 * PS}

    def measure(p, folder):
        measured.append((p.reset_slew, p.load))
        base = 150 * PS + 0.4 * p.reset_slew + 2e3 * p.load + 1e7 * p.reset_slew * p.load
        return {s: {"Q": (base + x, 20 * PS + x), "Q_N": (base + 30 * PS + x, 25 * PS + x)}
                for s, x in extra.items()}
    return measure


def test_clear_tables_check_each_cell_at_its_centre(monkeypatch, tmp_path):
    """On a bilinear surface the first round passes: each grid node and each cell's centre is
    run once, and the centres are exactly half way between neighbouring nodes."""
    measured = []
    monkeypatch.setattr(nldm, "measure_reset", fake_reset(measured))
    slews = [18.6 * PS, 96.6 * PS, 329.4 * PS]
    loads = [1 * FF, 23.4 * FF, 108 * FF]
    with ThreadPoolExecutor(max_workers=1) as pool:
        t = nldm.reset_tables(CELL, TT, slews, loads, "header.sp", "netlist.sp", tmp_path, pool)
    nodes = {(s, c) for s in slews for c in loads}
    centres = {((slews[i] + slews[i + 1]) / 2, (loads[j] + loads[j + 1]) / 2)
               for i in range(2) for j in range(2)}
    assert set(measured) == nodes | centres and len(measured) == 13 == t.runs
    assert (t.index_1, t.index_2) == (slews, loads)
    assert set(t.slowest.values()) == {"CLK=0 D=1"}
    q = t.values["Q"]["cell_fall"]
    assert q[2, 1] == pytest.approx(150 * PS + 0.4 * slews[2] + 2e3 * loads[1]
                                    + 1e7 * slews[2] * loads[1] + 7 * PS, rel=1e-12)
    assert set(t.centre_error.values()) == {0.0}
