"""The setup search against a second simulation: at the setup it finds, Q's delay is within the
10% pushout of its delay with setup met by far, and 1 ps less setup pushes it past. The second
simulation is a plain deck with its own sources, run apart from the search's session."""
from pathlib import Path

import numpy as np
import pytest

from settle_time import cells, constraint as ct, flow, kit, liberty, netlist, spice

CELL = cells.cell("sg13g2_dfrbp_1")
TT = kit.corner("tt")
SLEW = 18.6e-12

PLAIN = """* second simulation of one check
.include {header}
.include {netlist}
vsup vdd 0 {{vdd}}
vgnd vss 0 0
vclk clk 0 pwl({clk})
vdat d 0 pwl({data})
vclr reset_b 0 pwl({clear})
xdut {pins} {cell}
{loads}
.options reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=17
tran 5p {tstop!r} 0 5p
wrdata q.txt v(q)
.endc
.end
"""


def plain_deck(cell, header, net, **waves):
    """PLAIN for a cell, with 1 fF on each of its outputs."""
    pins = " ".join(p.lower() for p in netlist.ports_in(net, cell.name))
    loads = "\n".join(f"c{o.lower()} {o.lower()} 0 1f" for o in (cell.q, cell.qn) if o)
    return PLAIN.format(header=header, netlist=net, vdd=TT.vdd, pins=pins, cell=cell.name,
                        loads=loads, **waves)


def delay(folder, header, net, setup):
    """Q's delay from a plain deck with setup `setup`: RESET_B released early, D rising, then
    the clock, both on 18.6 ps ramps placed in this test apart from the search's stimulus."""
    ramp = SLEW / 0.6
    tc = 2e-9
    text = plain_deck(CELL, header, net,
                        clk=f"0 0 {tc - ramp / 2!r} 0 {tc + ramp / 2!r} {TT.vdd}",
                        data=f"0 0 {tc - setup - ramp / 2!r} 0 {tc - setup + ramp / 2!r} {TT.vdd}",
                        clear=f"0 0 0.15n 0 0.25n {TT.vdd}", tstop=4e-9)
    run = spice.run(text, folder, reuse=False)
    b = spice.read_wrdata(run.file("q.txt"))[0]
    return spice.first_crossing(b["time"], b["v(q)"], 0.5 * TT.vdd, "rise", tc, "Q") - tc


def test_pushout_at_setup_by_a_second_simulation(tmp_path):
    header = str(kit.header_file(TT).resolve())
    net = str(netlist.write(CELL.name).resolve())
    table = ct.search(CELL, TT, "setup_rise", [SLEW], [SLEW], header, net, tmp_path / "search",
                      flow.thresholds(TT))
    setup = table.values[0][0]
    assert 0 < setup < 1e-9 and table.runs <= ct.MAX_RUNS + 1
    ref = delay(tmp_path / "ref", header, net, 0.5e-9)
    at = delay(tmp_path / "at", header, net, setup)
    short = delay(tmp_path / "short", header, net, setup - 1e-12)
    assert ref == pytest.approx(table.points[0]["delay_ref"][0], abs=0.2e-12)
    assert at <= 1.1 * ref < short




def written(check):
    """The committed tt Liberty's value of a check at the smallest slews, in seconds."""
    from liberty.parser import parse_liberty
    lib = parse_liberty((Path(__file__).resolve().parents[1] / "liberty" / "tt" /
                         "sg13g2_dfrbp_1.lib").read_text())
    c = ct.CHECKS[check]
    pin = lib.get_group("cell", CELL.name).get_group("pin", ct.pin_of(CELL, c))
    for g in pin.get_groups("timing"):
        if str(g["timing_type"]) == c.timing_type and g.get_groups(c.table):
            return float(g.get_group(c.table).get_array("values")[0][0]) * 1e-9
    raise AssertionError(f"no {check} in the committed Liberty")


def plain(folder, header, net, check, x, slew_con=SLEW, slew_rel=SLEW):
    """Q's waveform from a plain deck with the search's placement of the edges at offset x."""
    st = ct.stimulus(ct.CHECKS[check], x, slew_con / 0.6, slew_rel / 0.6, TT.vdd)
    text = plain_deck(CELL, header, net, clk=st.clock.pwl(), data=st.data.pwl(),
                      clear=st.clear.pwl(), tstop=st.tstop)
    b = spice.read_wrdata(spice.run(text, folder, reuse=False).file("q.txt"))[0]
    return st, b["time"], b["v(q)"]


@pytest.mark.parametrize("check", ["hold_rise", "recovery", "width_clock_high",
                                   "width_clock_low", "width_clear_low", "removal"])
def test_committed_check_by_a_second_simulation(tmp_path, check):
    """At the committed value the check holds and 1 ps short of it it does not, measured on a
    plain deck's waveform apart from the search's margin."""
    header = str(kit.header_file(TT).resolve())
    net = str(netlist.write(CELL.name).resolve())
    value = written(check)
    c = ct.CHECKS[check]
    ref = ct.reference_offset(c, SLEW / 0.6, SLEW / 0.6)
    runs = {k: plain(tmp_path / k, header, net, check, x)
            for k, x in (("ref", ref), ("at", value), ("short", value - 1e-12))}
    vdd = TT.vdd
    if check == "removal":
        for k, holds in (("ref", True), ("at", True), ("short", False)):
            st, t, v = runs[k]
            peak = float(np.max(v[t >= st.window]))
            assert (peak <= 0.1 * vdd) == holds, f"{k}: Q rose to {peak:.3f} V"
        return
    # every event of the run (a pulse width has two, in two side states)
    delays = {}
    for k, (st, t, v) in runs.items():
        delays[k] = []
        for ev in st.events():
            end = ev.end if ev.end is not None else t[-1]
            seen = (t >= ev.window) & (t <= end)
            crossed = spice.crossings(t[seen], v[seen], 0.5 * vdd, ev.expect)
            rail = vdd if ev.expect == "rise" else 0.0
            ends = abs(float(np.interp(end, t, v)) - rail) <= 0.1 * vdd
            delays[k].append(float(crossed[0]) - ev.event if crossed.size and ends else np.inf)
    pairs = list(zip(delays["ref"], delays["at"], delays["short"]))
    assert all(at <= 1.1 * ref for ref, at, _ in pairs), delays
    assert any(short > 1.1 * ref for ref, _, short in pairs), delays


def test_setup_between_grid_points_by_a_second_simulation(tmp_path):
    """Setup with D rising at D 250 ps and CLK 900 ps, off the template's grid: the search there,
    started from the committed table, holds on a plain deck and fails 1 ps short, and the
    committed table interpolates to it within 5% or 2 ps."""
    header = str(kit.header_file(TT).resolve())
    net = str(netlist.write(CELL.name).resolve())
    d, c = 250e-12, 900e-12
    tabs = liberty.read_constraints(Path(__file__).resolve().parents[1] / "liberty/tt" /
                                    f"{CELL.name}.lib")
    i1, i2, v = tabs["setup_rise"]
    lib = ct.interpolate(i1, i2, v, d, c)
    t = ct.search(CELL, TT, "setup_rise", [d], [c], header, net, tmp_path / "search",
                  flow.thresholds(TT), prior=lambda a, b: lib)
    setup = t.values[0][0]
    assert t.points[0]["trials"][0][0] == pytest.approx(lib, abs=1e-15)
    runs = {k: plain(tmp_path / k, header, net, "setup_rise", x, d, c)
            for k, x in (("ref", ct.reference_offset(ct.CHECKS["setup_rise"], d / 0.6, c / 0.6)),
                         ("at", setup), ("short", setup - 1e-12))}
    delays = {}
    for k, (st, tt, vv) in runs.items():
        seen = tt >= st.window
        crossed = spice.crossings(tt[seen], vv[seen], 0.5 * TT.vdd, "rise")
        delays[k] = float(crossed[0]) - st.event if crossed.size else np.inf
    assert delays["at"] <= 1.1 * delays["ref"] < delays["short"], delays
    assert abs(lib - setup) <= ct.bound(setup), f"table {lib * 1e12:.3f} ps, search {setup * 1e12:.3f} ps"


def test_a_search_takes_known_points_without_a_run(tmp_path):
    header = str(kit.header_file(TT).resolve())
    net = str(netlist.write(CELL.name).resolve())
    known = {(SLEW, None): 123e-12}
    t = ct.search(CELL, TT, "width_clock_high", [SLEW, 40e-12], None, header, net,
                  tmp_path / "search", flow.thresholds(TT), known)
    assert t.values[0][0] == 123e-12
    assert [p["slews"] for p in t.points] == [[40e-12, None]]
    assert t.runs == t.points[0]["runs"] and 0 < t.values[1][0] < 1e-9

