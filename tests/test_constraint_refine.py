"""Check tables between their grid points: the limit, the one-index interpolation, the centres'
misses, the refinement's rounds on made-up checks (constraint.search replaced by a surface), and
the sign-off bench's figures and inputs (settle_time.checkbench)."""
import math
import shutil
from pathlib import Path

import pytest

from settle_time import checkbench as cb, constraint as ct, liberty, table

ROOT = Path(__file__).resolve().parents[1]
LIB = ROOT / "liberty/tt/sg13g2_dfrbp_1.lib"
PS = 1e-12


# -- the limit and the one-index table --------------------------------------------------------

def test_bound_is_5_pct_or_2_ps_whichever_is_larger():
    assert ct.bound(40 * PS) == pytest.approx(2 * PS)
    assert ct.bound(40.1 * PS) == pytest.approx(2.005 * PS)
    assert ct.bound(39.9 * PS) == pytest.approx(2 * PS)
    assert ct.bound(-100 * PS) == pytest.approx(5 * PS)
    assert ct.bound(0.0) == pytest.approx(2 * PS)


I = [18.6, 516.36, 1263.0, 2507.4]
W = [108.9, 298.2, 455.1, 614.3]          # every value differs, and every slope


def test_linear_off_grid_and_in_the_last_interval():
    assert table.linear(I, W, 100.0) == pytest.approx(108.9 + (100 - 18.6) / (516.36 - 18.6) * (298.2 - 108.9))
    assert table.linear(I, W, 2000.0) == pytest.approx(455.1 + (2000 - 1263) / (2507.4 - 1263) * (614.3 - 455.1))
    assert table.linear(I, W, 2507.4) == pytest.approx(614.3)
    assert table.linear(I, W, 18.6) == pytest.approx(108.9)


def test_linear_refuses_outside_and_garbled():
    with pytest.raises(table.TableError, match="outside"):
        table.linear(I, W, 2600.0)
    with pytest.raises(table.TableError, match="shape"):
        table.linear(I, W[:3], 100.0)
    with pytest.raises(table.TableError, match="rising"):
        table.linear([18.6, 18.6, 1263.0, 2507.4], W, 100.0)


def test_interpolate_takes_the_table_as_opensta_does():
    rows = [[w] for w in W]
    assert ct.interpolate(I, None, rows, 2000.0, None) == pytest.approx(table.linear(I, W, 2000.0))
    v = [[1.0, 2.0], [4.0, 9.0]]
    assert ct.interpolate([0.0, 1.0], [0.0, 1.0], v, 0.25, 0.5) == pytest.approx(
        table.bilinear([0.0, 1.0], [0.0, 1.0], v, 0.25, 0.5))


def test_midpoints_and_split_pick_the_axis_with_more_failing_cells():
    assert table.midpoints([0.0, 2.0, 6.0]) == [1.0, 4.0]
    i1, i2 = [0.0, 2.0, 6.0], [0.0, 10.0, 30.0]
    # two failing cells in row 0: the row interval splits, then the column intervals' counts tie
    assert table.split(i1, i2, [(0, 0), (0, 1)]) == ([0.0, 1.0, 2.0, 6.0], i2)
    assert table.split(i1, i2, [(0, 1), (1, 1)]) == (i1, [0.0, 10.0, 20.0, 30.0])
    # one failing cell: both
    assert table.split(i1, i2, [(1, 0)]) == ([0.0, 2.0, 4.0, 6.0], [0.0, 5.0, 10.0, 30.0])


# -- the centres' misses --------------------------------------------------------------------

def test_centre_shares_by_hand_on_a_table_whose_corners_all_differ():
    i1, i2 = [0.0, 100 * PS, 300 * PS], [0.0, 200 * PS]
    nodes = [[10 * PS, 20 * PS], [40 * PS, 30 * PS], [100 * PS, 130 * PS]]
    # centres: (50, 100) interpolates to 25 ps, (200, 100) to 75 ps
    centres = [[27 * PS], [80 * PS]]
    shares = ct.centre_shares(i1, i2, nodes, centres)
    assert shares[(0, 0)] == pytest.approx(2 / 2)           # 2 ps off, limit 2 ps
    assert shares[(1, 0)] == pytest.approx(5 / 4)           # 5 ps off, limit 5% of 80 ps
    # one index
    rows = [[10 * PS], [40 * PS], [100 * PS]]
    one = ct.centre_shares(i1, None, rows, [[26 * PS], [69 * PS]])
    assert one == {(0, 0): pytest.approx(1 / 2), (1, 0): pytest.approx(1 / 3.45)}


# -- the refinement, on surfaces instead of ngspice -------------------------------------------

class Surface:
    """constraint.search replaced: each point's value from f, every point it is asked to search
    recorded, and a point that `known` already holds refused."""

    def __init__(self, f):
        self.f = f
        self.searched = []

    def __call__(self, cell, corner, check_name, index_1, index_2, header, netlist, folder,
                 thresholds, known=None, prior=None):
        known = known or {}
        cols = index_2 if index_2 is not None else [None]
        values, runs = [], 0
        for s in index_1:
            row = []
            for r in cols:
                if (s, r) in known:
                    row.append(known[(s, r)])
                    continue
                assert (s, r) not in self.searched, f"({s}, {r}) searched twice"
                self.searched.append((s, r))
                runs += 1
                row.append(self.f(s, r))
            values.append(row)
        return ct.Table(check_name, "setup_rising", "rise_constraint", "D", list(index_1),
                        None if index_2 is None else list(index_2), values, runs)


GRID = [18.6 * PS, 516.36 * PS, 1263 * PS, 2507.4 * PS]


def refine(monkeypatch, f, check="setup_rise"):
    s = Surface(f)
    monkeypatch.setattr(ct, "search", s)
    rel = GRID if ct.CHECKS[check].related else None
    named = type("Named", (), {"name": "made_up"})()
    t = ct.refined(named, named, check, GRID, rel, "", "", Path("unused"), {})
    return t, s


def test_a_plane_needs_no_point_added(monkeypatch):
    t, s = refine(monkeypatch, lambda x, y: 0.3 * x - 0.2 * y + 50 * PS)
    assert (t.index_1, t.index_2, t.rounds) == (GRID, GRID, 1)
    assert t.centre_share == pytest.approx(0.0, abs=1e-9)
    assert t.runs == 16 + 9 == len(s.searched)


def test_a_bend_in_d_gains_points_there_only(monkeypatch):
    # steep below the first interval's midpoint in D, flat above it: the first row interval
    # splits, nothing else
    bend = (GRID[0] + GRID[1]) / 2

    def f(x, y):
        return 0.5 * min(x, bend) + 0.05 * x - 0.1 * y
    t, s = refine(monkeypatch, f)
    assert t.index_2 == GRID
    assert t.index_1[0] == GRID[0] and t.index_1[-3:] == GRID[1:]
    assert len(t.index_1) > 4 and all(x < GRID[1] for x in t.index_1[1:-3])
    assert t.centre_share <= ct.TARGET
    assert len(s.searched) == len(set(s.searched)) == t.runs
    # the table's values are the surface's at its own grid
    assert t.values == [[f(x, y) for y in t.index_2] for x in t.index_1]


def test_a_centre_at_exactly_the_target_holds_and_one_just_past_splits(monkeypatch):
    # one bump at the first cell's centre, of TARGET and then a little more of its 2 ps limit
    c1, c2 = (GRID[0] + GRID[1]) / 2, (GRID[0] + GRID[1]) / 2

    def bump(size):
        return lambda x, y: 30 * PS + (size if (x, y) == (c1, c2) else 0.0)
    t, _ = refine(monkeypatch, bump(ct.TARGET * 2 * PS))
    assert t.rounds == 1 and t.centre_share == pytest.approx(ct.TARGET)
    t, _ = refine(monkeypatch, bump(ct.TARGET * 2 * PS * 1.001))
    assert t.rounds == 2 and c1 in t.index_1 and c2 in t.index_2


def test_the_worst_centre_is_kept_in_either_order(monkeypatch):
    a, b = (GRID[0] + GRID[1]) / 2, (GRID[2] + GRID[3]) / 2
    for small, large in ((a, b), (b, a)):
        def f(x, y, small=small, large=large):
            return 30 * PS + {small: 0.2 * PS, large: 1.0 * PS}.get(x, 0.0) * (y == a)
        t, _ = refine(monkeypatch, f)
        assert t.rounds == 1 and t.centre_share == pytest.approx(0.5)


def test_a_step_that_never_interpolates_raises_after_the_last_round(monkeypatch):
    # a jump of 50 ps at D = 300 ps stays inside one cell however often it is halved
    with pytest.raises(ct.ConstraintError, match=f"after {ct.MAX_ROUNDS} rounds"):
        refine(monkeypatch, lambda x, y: 30 * PS + (50 * PS if x > 300 * PS else 0.0))


def test_a_width_table_refines_along_its_one_index(monkeypatch):
    t, s = refine(monkeypatch, lambda x, y: 100 * PS + 0.6 * min(x, 700 * PS) + 0.1 * x,
                  check="width_clock_high")
    assert t.index_2 is None and all(r is None for _, r in s.searched)
    assert len(t.index_1) > 4 and set(GRID) <= set(t.index_1)
    assert t.centre_share <= ct.TARGET


# -- the committed tables as the bench reads them ------------------------------------------

def test_read_constraints_of_the_committed_liberty():
    tabs = liberty.read_constraints(LIB)
    assert set(tabs) == set(ct.CHECKS)
    i1, i2, v = tabs["setup_rise"]
    assert i1[0] == pytest.approx(18.6 * PS) and i2 is not None
    assert len(v) == len(i1) and all(len(r) == len(i2) for r in v)
    w1, w2, wv = tabs["width_clear_low"]
    assert w2 is None and len(wv) == len(w1) and all(len(r) == 1 for r in wv)
    # the first table of the file: setup, D rising, at D 18.6 ps and CLK 18.6 ps
    text = LIB.read_text()
    first = text[text.index("timing_type : setup_rising"):]
    row = first[first.index("values"):].split('"')[1]
    assert v[0][0] == pytest.approx(float(row.split(",")[0]) * 1e-9)


def in_setup(text, old, new):
    """The first setup table's text with old made new."""
    at = text.index("timing_type : setup_rising")
    return text[:at] + text[at:].replace(old, new, 1)


@pytest.mark.parametrize("garble, match", [
    (lambda s: s.replace("timing_type : hold_rising;", "timing_type : hold_falling;", 1), "0 tables"),
    (lambda s: in_setup(s, 'index_2 ("0.0186', 'index_9 ("0.0186'), "own"),
    (lambda s: in_setup(s, 'values ( \\\n            "0.', 'values ( \\\n            "0.1, 0.'),
     "values are not"),
    (lambda s: s.replace('time_unit : "1ns";', 'time_unit : "1parsec";'), "time_unit"),
])
def test_a_garbled_liberty_fails(tmp_path, garble, match):
    bad = tmp_path / "bad.lib"
    text = LIB.read_text()
    out = garble(text)
    assert out != text
    bad.write_text(out)
    with pytest.raises(liberty.LibertyError, match=match):
        liberty.read_constraints(bad)


def test_a_missing_liberty_fails(tmp_path):
    with pytest.raises(liberty.LibertyError, match="missing"):
        liberty.read_constraints(tmp_path / "none.lib")


# -- the bench's figures ----------------------------------------------------------------------

def test_a_point_s_share_by_hand():
    # a setup, D rising, as first found on the template's grid: table 92.6 ps, search 103.2 ps,
    # 10.6 ps off a 5.16 ps limit
    p = cb.Point("setup_rise", 250 * PS, 900 * PS, 92.6 * PS, 103.2 * PS)
    assert p.share == pytest.approx(10.6 / 5.16)
    # a hold near zero takes the 2 ps limit
    assert cb.Point("hold_fall", 250 * PS, 900 * PS, 1.0 * PS, -0.5 * PS).share == pytest.approx(0.75)


def points(setup_shares):
    pts = [cb.Point(c, 250 * PS, None, 100 * PS, 100 * PS) for c in ct.CHECKS]
    for k, share in enumerate(setup_shares):
        pts.append(cb.Point("setup_fall", (300 + k) * PS, 900 * PS, (100 + share * 5) * PS, 100 * PS))
    return pts


def test_figures_take_the_worst_of_each_group_in_either_order():
    for order in ((0.3, 1.4), (1.4, 0.3)):
        f = cb.figures(points(order))
        assert f["between_setup_of_bound_pct"] == pytest.approx(140)
        assert f["between_hold_of_bound_pct"] == 0.0
    assert set(f) == {f"between_{g}_of_bound_pct" for g in cb.GROUPS}
    text = cb.lines(points((1.4,)))
    assert text[-5:] == [f"{k} = {v:.6g}" for k, v in f.items()]


def test_figures_refuse_a_group_without_points():
    pts = [p for p in points(()) if p.check != "removal"]
    with pytest.raises(cb.CheckBenchError, match="removal"):
        cb.figures(pts)


def test_the_bench_s_points_are_on_no_grid_line_of_the_template():
    for s in cb.CONSTRAINED:
        assert all(abs(s - g) > 100 * PS for g in GRID)
    for r in cb.CLOCK:
        assert all(abs(r - g) > 100 * PS for g in GRID)
    # the last interval of both axes, and the point inside the template's first interval of D
    assert max(cb.CONSTRAINED) > GRID[-2] and max(cb.CLOCK) > GRID[-2]
    assert (250 * PS, 900 * PS) == (cb.CONSTRAINED[0], cb.CLOCK[0])


def test_a_point_on_a_grid_line_is_refused(monkeypatch):
    tabs = liberty.read_constraints(LIB)
    i1, i2, v = tabs["setup_rise"]
    moved = dict(tabs, setup_rise=([*i1[:1], cb.CONSTRAINED[0], *i1[2:]], i2, v))
    with pytest.raises(cb.CheckBenchError, match="grid line"):
        cb.run_check(None, None, "setup_rise", moved, "", "", Path("unused"), {})


def test_the_bench_without_its_inputs(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    # no committed Liberty of the cell: a comment line, no figure
    assert cb.main(["sg13g2_dfrbpq_2"]) == 0
    assert capsys.readouterr().out.startswith("# sg13g2_dfrbpq_2 at tt: no committed")
    # no rebuild where one is asked for: a failure
    assert cb.main(["sg13g2_dfrbpq_2", "--rebuilt", "tt"]) == 1
    # a garbled committed Liberty: a failure
    (tmp_path / "liberty/tt").mkdir(parents=True)
    (tmp_path / "liberty/tt/sg13g2_dfrbpq_2.lib").write_text("library (x) { cell (y) {")
    assert cb.main(["sg13g2_dfrbpq_2"]) == 1
    with pytest.raises(SystemExit):
        cb.main(["sg13g2_dfrbpq_2", "--rebuilt", "nokit"])
    with pytest.raises(SystemExit):
        cb.main(["nokit_dff"])
    monkeypatch.delenv("SIGNOFF_CORNER")
    with pytest.raises(SystemExit, match="SIGNOFF_CORNER"):
        cb.main(["sg13g2_dfrbpq_2"])


def test_prior_bends_the_interpolation_by_the_centres_misses():
    i1, i2 = [0.0, 100 * PS, 300 * PS], [0.0, 200 * PS]
    nodes = [[10 * PS, 20 * PS], [40 * PS, 30 * PS], [100 * PS, 130 * PS]]
    centres = [[27 * PS], [80 * PS]]            # misses +2 ps and +5 ps, as above
    g = ct.prior_from(i1, i2, nodes, centres)
    assert g(50 * PS, 100 * PS) == pytest.approx(27 * PS)              # a centre: its search
    assert g(0.0, 200 * PS) == pytest.approx(20 * PS)                  # a node: itself
    # the middle of the first cell's lower side: half its miss
    assert g(50 * PS, 0.0) == pytest.approx(25 * PS + 1 * PS)
    # on the side the two cells share, at its middle: the mean of half of each miss
    assert g(100 * PS, 100 * PS) == pytest.approx(35 * PS + (1 + 2.5) / 2 * PS)
    # a quarter point of the second cell in both axes: 2 u (1 - u) + 2 w (1 - w) = 0.75
    assert g(250 * PS, 50 * PS) == pytest.approx(
        table.bilinear(i1, i2, nodes, 250 * PS, 50 * PS) + 0.75 * 5 * PS)
    one = ct.prior_from(i1, None, [[10 * PS], [40 * PS], [100 * PS]], [[26 * PS], [69 * PS]])
    assert one(50 * PS, None) == pytest.approx(26 * PS)
    assert one(100 * PS, None) == pytest.approx(40 * PS)
    assert one(250 * PS, None) == pytest.approx(85 * PS + 0.75 * -1 * PS)


def test_a_kink_reached_on_the_last_round_holds_and_one_split_further_raises(monkeypatch):
    # a kink in D that the halving of the first interval reaches after MAX_ROUNDS splits holds;
    # one that it would reach one split later raises
    x = GRID[1]
    for _ in range(ct.MAX_ROUNDS):
        x = (GRID[0] + x) / 2

    def kink(at):
        return lambda s, r: 30 * PS + 3.0 * max(0.0, at - s)
    t, _ = refine(monkeypatch, kink(x))
    assert t.rounds == ct.MAX_ROUNDS + 1 and x in t.index_1
    with pytest.raises(ct.ConstraintError, match="still misses"):
        refine(monkeypatch, kink((GRID[0] + x) / 2))



def test_grown_splits_the_axis_whose_cells_fail_together():
    i1, i2 = [1.0, 3.0, 9.0, 15.0], [1.0, 101.0, 401.0, 901.0]
    # a row interval failing across two columns: that row interval alone, at its midpoint
    assert ct.grown(i1, i2, [(0, 0), (0, 2)]) == ([1.0, 2.0, 3.0, 9.0, 15.0], i2)
    # a column interval failing down two rows: that column interval alone
    assert ct.grown(i1, i2, [(0, 1), (2, 1)]) == (i1, [1.0, 101.0, 251.0, 401.0, 901.0])
    # a cell alone in its row and its column: both
    assert ct.grown(i1, i2, [(1, 2)]) == ([1.0, 3.0, 6.0, 9.0, 15.0],
                                          [1.0, 101.0, 401.0, 651.0, 901.0])
    # a failing row crossed by a failing column: both, and the cell that only the column
    # explains adds no row, in either order of the cells
    for cells in ([(0, 0), (0, 2), (1, 2)], [(1, 2), (0, 2), (0, 0)]):
        assert ct.grown(i1, i2, cells) == ([1.0, 2.0, 3.0, 9.0, 15.0],
                                           [1.0, 101.0, 401.0, 651.0, 901.0])
    # one index
    assert ct.grown(i1, None, [(2, 0), (0, 0)]) == ([1.0, 2.0, 3.0, 9.0, 12.0, 15.0], None)


# -- the grids file ---------------------------------------------------------------------------

def grid_table(i1, i2, share=0.5):
    return ct.Table("setup_rise", "setup_rising", "rise_constraint", "D", i1, i2,
                    [[0.0] * (len(i2) if i2 else 1) for _ in i1], 40, centre_share=share, rounds=2)


def test_grids_file_round_trip_and_merge(tmp_path):
    path = tmp_path / "grids.json"
    a = ct.grid_record(grid_table(GRID + [3000 * PS], GRID))
    ct.write_grids({"c/tt/setup_rise": a}, path)
    b = ct.grid_record(grid_table(GRID, None))
    ct.write_grids({"c/ss/width_clock_high": b}, path)
    grids = ct.read_grids(path)
    assert grids == {"c/ss/width_clock_high": b, "c/tt/setup_rise": a}
    assert list(grids) == sorted(grids)
    assert ct.stored_grid("c", "tt", "setup_rise", GRID, GRID, path) == a
    assert ct.stored_grid("c", "ff", "setup_rise", GRID, GRID, path) is None
    # the same bytes again when nothing changes
    before = path.read_bytes()
    ct.write_grids({"c/tt/setup_rise": a}, path)
    assert path.read_bytes() == before


def test_a_stored_grid_must_hold_its_template(tmp_path):
    path = tmp_path / "grids.json"
    ct.write_grids({"c/tt/setup_rise": ct.grid_record(grid_table(GRID[1:], GRID)),
                    "c/tt/hold_rise": ct.grid_record(grid_table(GRID, GRID[::-1])),
                    "c/tt/recovery": ct.grid_record(grid_table(GRID, None))}, path)
    for check, match in (("setup_rise", "template"), ("hold_rise", "rising"),
                         ("recovery", "missing")):
        with pytest.raises(ct.ConstraintError, match=match):
            ct.stored_grid("c", "tt", check, GRID, GRID, path)


@pytest.mark.parametrize("text", ["", "{", '{"grids": {"c/tt/x": {"index_1": 3}}}', '{"note": 1}'])
def test_a_missing_or_garbled_grids_file_fails(tmp_path, text):
    path = tmp_path / "grids.json"
    with pytest.raises(ct.ConstraintError, match="missing"):
        ct.read_grids(path)
    path.write_text(text)
    with pytest.raises(ct.ConstraintError, match="garbled"):
        ct.read_grids(path)


def test_submit_searches_a_stored_grid_and_refines_the_rest(tmp_path, monkeypatch):
    path = tmp_path / "grids.json"
    wide = GRID + [3000 * PS]
    ct.write_grids({"c/tt/setup_rise": ct.grid_record(grid_table(wide, GRID, 0.25))}, path)
    calls = []

    class Pool:
        def submit(self, f, *args):
            calls.append((f.__name__, args))
            return f.__name__

    monkeypatch.setattr(ct, "search", lambda *a, **k: grid_table(a[3], a[4]))
    cell = type("Cell", (), {"name": "c"})()
    corner = type("Corner", (), {"name": "tt"})()
    out = ct.submit(cell, corner, GRID, GRID, "", "", tmp_path, Pool(), {}, path)
    assert out["setup_rise"] == "on_grid" and out["hold_rise"] == "refined"
    assert set(out) == set(ct.CHECKS)
    name, args = calls[0]
    t = ct.on_grid(*args)
    assert (t.index_1, t.index_2, t.centre_share, t.rounds) == (wide, GRID, 0.25, 2)


def test_the_package_grids_file_is_readable():
    grids = ct.read_grids()
    for key, g in grids.items():
        cell, corner, check = key.split("/")
        assert check in ct.CHECKS and corner in ("tt", "ss", "ff")
        assert (g["index_2"] is None) != ct.CHECKS[check].related
        assert g["centre_share"] <= ct.TARGET


def test_settle_time_grids_writes_what_came_out_and_fails_on_a_miss(tmp_path, monkeypatch, capsys):
    from concurrent.futures import Future

    from settle_time import cli

    def done(value=None, error=None):
        f = Future()
        f.set_exception(error) if error else f.set_result(value)
        return f

    def refine_all(cell, corner, i1, i2, *rest):
        assert i1 == pytest.approx(GRID) and i2 == pytest.approx(GRID)
        out = {n: done(grid_table(i1, i2 if c.related else None, 0.5)) for n, c in ct.CHECKS.items()}
        out["hold_fall"] = done(error=ct.ConstraintError("the centre still misses"))
        return out
    monkeypatch.setattr(ct, "refine_all", refine_all)
    path = tmp_path / "grids.json"
    status = cli.main(["grids", "--out", str(path), "--jobs", "1"])
    captured = capsys.readouterr()
    assert status == 1
    assert "sg13g2_dfrbp_1/tt/hold_fall: the centre still misses" in captured.err
    grids = ct.read_grids(path)
    assert set(grids) == {f"sg13g2_dfrbp_1/tt/{n}" for n in ct.CHECKS if n != "hold_fall"}
    assert "grid sg13g2_dfrbp_1/tt/setup_rise = 4 x 4, centre 50% of its bound" in captured.out


def test_a_stored_grid_s_values_must_fill_it(tmp_path):
    path = tmp_path / "grids.json"
    good = ct.grid_record(grid_table(GRID, GRID))
    short = {**good, "values": good["values"][:3]}
    narrow = {**good, "values": [r[:3] for r in good["values"]]}
    ct.write_grids({"c/tt/setup_rise": short, "c/tt/hold_rise": narrow,
                    "c/tt/setup_fall": {k: v for k, v in good.items() if k != "values"}}, path)
    for check in ("setup_rise", "hold_rise", "setup_fall"):
        with pytest.raises(ct.ConstraintError, match="values are not 4 x 4"):
            ct.stored_grid("c", "tt", check, GRID, GRID, path)
    path = tmp_path / "one.json"
    ct.write_grids({"c/tt/setup_rise": good}, path)
    assert ct.stored_grid("c", "tt", "setup_rise", GRID, GRID, path) == good
    path.write_text(path.read_text().replace("0.0", "NaN", 1))
    with pytest.raises(ct.ConstraintError, match="values are not"):
        ct.stored_grid("c", "tt", "setup_rise", GRID, GRID, path)


def test_on_grid_starts_each_point_at_its_stored_value(monkeypatch):
    i1, i2 = GRID[:2], GRID[1:3]
    record = ct.grid_record(grid_table(i1, i2))
    record["values"] = [[1 * PS, 2 * PS], [3 * PS, 4 * PS]]
    seen = {}

    def search(cell, corner, check, index_1, index_2, header, netlist, folder, th, known=None,
               prior=None):
        for s_ in index_1:
            for r in index_2:
                seen[(s_, r)] = prior(s_, r)
        return grid_table(index_1, index_2)
    monkeypatch.setattr(ct, "search", search)
    ct.on_grid(None, None, "setup_rise", record, "", "", Path("unused"), {})
    assert seen == {(i1[0], i2[0]): 1 * PS, (i1[0], i2[1]): 2 * PS,
                    (i1[1], i2[0]): 3 * PS, (i1[1], i2[1]): 4 * PS}
