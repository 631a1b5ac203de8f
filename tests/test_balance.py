"""The balance search's reading of its runs, on made-up sessions (no ngspice)."""
from pathlib import Path

import numpy as np
import pytest

from settle_time import balance, cells, kit, spice

TT = kit.corner("tt")


def setup(edge="rise"):
    return balance.Setup(cell=cells.cell("sg13g2_dfrbp_1"), corner=TT, edge=edge,
                         clock_slew=18.6e-12, data_slew=18.6e-12, load=5e-15,
                         header="h.sp", netlist="n.sp")


def rec(dt, outcome):
    return balance.Record(0, "bisect", 0.0, 0.0, dt, outcome, 0.0, None)


def test_bracket_monotonic_in_either_order():
    recs = [rec(1e-12, "new"), rec(-1e-12, "keep"), rec(2e-21, "new"), rec(1e-21, "keep")]
    for rs in (recs, recs[::-1]):
        b = balance.bracket(rs)
        assert b.monotonic and b.dt_new == 2e-21 and b.dt_keep == 1e-21
        assert b.floor == pytest.approx(1e-21)


def test_bracket_non_monotonic_gives_the_disordered_width():
    recs = [rec(5e-18, "keep"), rec(1e-18, "new"), rec(-3e-18, "keep"), rec(9e-18, "new")]
    for rs in (recs, recs[::-1]):
        b = balance.bracket(rs)
        assert not b.monotonic and b.floor == pytest.approx(4e-18)


def test_bracket_needs_both_outcomes():
    with pytest.raises(balance.BalanceError, match="do not bracket"):
        balance.bracket([rec(1e-12, "new"), rec(2e-12, "new")])


def test_non_bracketing_start():
    with pytest.raises(balance.NotBracketed, match="expected new, keep"):
        balance._check_start([rec(1e-12, "new"), rec(-1e-12, "new")], "deck.sp")


def test_steps():
    assert balance.steps_for(1e-12, 1e-21) == 30
    with pytest.raises(balance.BalanceError):
        balance.steps_for(0.0, 1e-21)


def test_coarse_start_keeps_six_digits_and_fine_path_is_exact():
    s = setup()
    c = s.coarse_for(97.3456789e-12)
    assert c == float(f"{c:.6g}")
    for edge in ("rise", "fall"):
        s = setup(edge)
        assert s.dt_of(c, 3e-18) - s.dt_of(c, 0.0) == pytest.approx(3e-18, abs=1e-25)


def test_setup_refuses_nonsense():
    with pytest.raises(balance.BalanceError, match="rise or fall"):
        balance.Setup(cell=cells.cell("sg13g2_dfrbp_1"), corner=TT, edge="up", clock_slew=1e-11,
                      data_slew=1e-11, load=1e-15, header="h", netlist="n")
    with pytest.raises(balance.BalanceError, match="load must be positive"):
        balance.Setup(cell=cells.cell("sg13g2_dfrbp_1"), corner=TT, edge="rise", clock_slew=1e-11,
                      data_slew=1e-11, load=0.0, header="h", netlist="n")


def fake_session(tmp_path, s, vqs, fines, shift=0.0, node=None):
    """A session log and runs.txt as the balance deck writes them: ramps placed as the deck
    places them, Q ending at the given levels, and node(t) as v(xdut.net5) where given."""
    t = np.linspace(s.t1, s.t2 + 2e-9, 4001)
    lines, log = [], []
    c = s.coarse_for(0.0)
    for k, (vq, x) in enumerate(zip(vqs, fines)):
        clk = np.clip((t - s.t2) / s.rc, 0, 1) * s.vdd
        td = c - x + (shift if k == 1 else 0.0)       # the fine path moves the data threshold by -x
        ramp = np.clip((t - td) / s.rd, 0, 1)
        d = (ramp if s.edge == "rise" else 1 - ramp) * s.vdd
        q = np.where(t < s.t2 + 2e-10, s.old_level, vq)
        cols = [t, clk, d, q] + ([node(t)] if node else [])
        lines.append(" time v(clk) v(d) v(q)" + (" v(xdut.net5)" if node else ""))
        lines += [" ".join(repr(float(v)) for v in row) for row in zip(*cols)]
        log += [f"k = {k}", f"c = {c!r}", f"x = {x!r}", f"vq = {vq!r}"]
    (tmp_path / "runs.txt").write_text("\n".join(lines) + "\n")
    return spice.Run(tmp_path, tmp_path / "deck.sp", "\n".join(log) + "\n")


def test_undecided_run_raises(tmp_path):
    s = setup()
    run = fake_session(tmp_path, s, [1.2, 0.6], [1e-12, -1e-12])
    with pytest.raises(balance.BalanceError, match="undecided"):
        balance.parse_session(run, s, 2, 0)


def test_session_outcomes_and_applied_offset(tmp_path):
    s = setup()
    run = fake_session(tmp_path, s, [1.2, 5e-8], [1e-12, -1e-12])
    recs = balance.parse_session(run, s, 2, 0)
    assert [r.outcome for r in recs] == ["new", "keep"]
    assert recs[0].tcq is not None and recs[1].tcq is None
    assert recs[0].dt - recs[1].dt == pytest.approx(2e-12, rel=1e-9)


def test_applied_offset_that_differs_raises(tmp_path):
    s = setup()
    run = fake_session(tmp_path, s, [1.2, 5e-8], [1e-12, -1e-12], shift=1e-18)
    with pytest.raises(balance.BalanceError, match="applied offset differs"):
        balance.parse_session(run, s, 2, 0)


def test_unequal_counts_raise(tmp_path):
    s = setup()
    run = fake_session(tmp_path, s, [1.2, 5e-8], [1e-12, -1e-12])
    run = spice.Run(run.folder, run.deck, run.log + "k = 2\n")
    with pytest.raises(balance.BalanceError, match="unequal count"):
        balance.parse_session(run, s, 2, 0)


def storage(s, t_res, top):
    """The storage node: at mid-rail until 1 ns after the clock, then a 100 ps ramp that passes
    the resolution level at t_res after CLK 50%, on its way to top (a share of VDD)."""
    t_clk = s.t2 + s.in_th * s.rc
    start = t_clk + t_res - 100e-12 * balance.RESOLVED / (top - 0.5)
    up = lambda t: (0.5 + (top - 0.5) * np.clip((t - start) / 100e-12, 0, 1)) * s.vdd
    if s.edge == "fall":
        return lambda t: s.vdd - up(t)
    return up


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_resolution_at_the_storage_node(tmp_path, edge):
    import dataclasses
    s = dataclasses.replace(setup(edge), nodes=("net5",))
    new = 1.2 if edge == "rise" else 5e-8
    run = fake_session(tmp_path, s, [new, 1.2 - new], [1e-12, -1e-12], node=storage(s, 1.3e-9, 1.0))
    recs = balance.parse_session(run, s, 2, 0)
    assert recs[0].tres == pytest.approx(1.3e-9, abs=1e-13)
    assert recs[1].tres is None


def test_storage_node_just_short_of_the_level_raises(tmp_path):
    import dataclasses
    s = dataclasses.replace(setup(), nodes=("net5",))
    short = 0.5 + balance.RESOLVED - 1e-4
    run = fake_session(tmp_path, s, [1.2, 5e-8], [1e-12, -1e-12], node=storage(s, 1.3e-9, short))
    with pytest.raises(spice.SpiceError, match="net5 never crosses"):
        balance.parse_session(run, s, 2, 0)
    just = 0.5 + balance.RESOLVED + 1e-4
    run = fake_session(tmp_path, s, [1.2, 5e-8], [1e-12, -1e-12], node=storage(s, 1.3e-9, just))
    assert balance.parse_session(run, s, 2, 0)[0].tres is not None


def test_storage_node_not_written_raises(tmp_path):
    import dataclasses
    s = dataclasses.replace(setup(), nodes=("net5",))
    run = fake_session(tmp_path, s, [1.2, 5e-8], [1e-12, -1e-12])
    with pytest.raises(balance.BalanceError, match="wrote no v\\(xdut.net5\\)"):
        balance.parse_session(run, s, 2, 0)


class Stop(Exception):
    pass


def coarse_stop(monkeypatch, s):
    """tstop of the coarse session's deck, caught before ngspice runs."""
    seen = {}

    def run(deck, folder):
        seen["deck"] = deck
        raise Stop

    from settle_time import netlist
    monkeypatch.setattr(netlist, "ports_in",
                        lambda path, name: ["CLK", "D", "RESET_B", "Q", "Q_N", "VDD", "VSS"])
    monkeypatch.setattr(balance.spice, "run", run)
    with pytest.raises(Stop):
        balance.search(s, Path("unused"))
    line = next(l for l in seen["deck"].splitlines() if l.strip().startswith("tran "))
    return float(line.split()[2])


def test_coarse_session_reaches_the_keep_runs_data_edge(monkeypatch):
    slow = balance.Setup(cell=cells.cell("sg13g2_dfrbp_1"), corner=TT, edge="rise",
                         clock_slew=1e-9, data_slew=18.6e-12, load=5e-15,
                         header="h.sp", netlist="n.sp")
    keep_edge_end = slow.coarse_for(slow.dt_keep) + slow.rd
    assert keep_edge_end > slow.t2 + 3e-9
    assert coarse_stop(monkeypatch, slow) > keep_edge_end
    # at the default's slews the session stops 3 ns after the deciding edge, as before
    fast = setup()
    assert coarse_stop(monkeypatch, fast) == pytest.approx(balance.end_time(fast.t2 + 3e-9))
