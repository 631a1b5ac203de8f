"""The sign-off bench: its reading of the committed files, its points and its figures."""
import json
import math
import shutil
from pathlib import Path

import pytest

from settle_time import (balance, bench, calc, calcbench, curve, flow, liberty, method, netlist,
                         pulse)

ROOT = Path(__file__).resolve().parents[1]
CELL = "sg13g2_dfrbp_1"
LIB = ROOT / "liberty/tt" / f"{CELL}.lib"
MODEL = ROOT / "liberty/tt" / f"{CELL}.calc.json"
PS = 1e-12


@pytest.fixture
def root(tmp_path):
    (tmp_path / "tt").mkdir()
    shutil.copy(LIB, tmp_path / "tt" / LIB.name)
    shutil.copy(MODEL, tmp_path / "tt" / MODEL.name)
    return tmp_path


def model_file(root):
    return root / "tt" / MODEL.name


def rewrite_model(root, change):
    d = json.loads(model_file(root).read_text())
    change(d)
    model_file(root).write_text(json.dumps(d))


# -- the committed pair ------------------------------------------------------------------------

def test_committed_pair_reads(root):
    c = bench.committed(root, CELL, "tt")
    meta = liberty.read_metastability(LIB)
    assert c.meta == meta
    assert c.model.edges["rise"].dt_b == pytest.approx(meta["dt_b_rise"], rel=0, abs=1e-24)


def test_neither_file_is_pending(root):
    assert bench.committed(root, CELL, "ss") is None


def test_model_missing_beside_liberty_fails(root):
    model_file(root).unlink()
    with pytest.raises(bench.BenchError, match=r"calc.json is missing, and .*\.lib is committed"):
        bench.committed(root, CELL, "tt")


def test_liberty_missing_beside_model_fails(root):
    (root / "tt" / LIB.name).unlink()
    with pytest.raises(bench.BenchError, match=r"\.lib is missing, and .*calc.json is committed"):
        bench.committed(root, CELL, "tt")


def test_garbled_liberty_fails(root):
    lib = root / "tt" / LIB.name
    lib.write_text(lib.read_text()[:3000])
    with pytest.raises(bench.BenchError, match="not readable as Liberty"):
        bench.committed(root, CELL, "tt")


@pytest.mark.parametrize("text,says", [
    ('{"format": 1, "cell": "sg13g2_dfrbp_1", "edges": {', "not JSON"),
    ("[1, 2]", "not a calculator model"),
])
def test_garbled_model_fails(root, text, says):
    model_file(root).write_text(text)
    with pytest.raises(bench.BenchError, match=says):
        bench.committed(root, CELL, "tt")


def test_liberty_without_the_law_fails(root):
    lib = root / "tt" / LIB.name
    lib.write_text(lib.read_text().replace("metastability_tw_fall :", "metastability_tw_xfall :"))
    with pytest.raises(bench.BenchError, match="has no metastability_tw_fall"):
        bench.committed(root, CELL, "tt")


def test_model_of_another_cell_fails(root):
    with pytest.raises(bench.BenchError, match="holds sg13g2_dfrbp_1, not sg13g2_dfrbpq_2"):
        shutil.copy(root / "tt" / LIB.name, root / "tt" / "sg13g2_dfrbpq_2.lib")
        shutil.copy(model_file(root), root / "tt" / "sg13g2_dfrbpq_2.calc.json")
        bench.committed(root, "sg13g2_dfrbpq_2", "tt")


def test_model_of_another_corner_fails(root):
    shutil.copytree(root / "tt", root / "ff")
    with pytest.raises(bench.BenchError, match="of corner tt, not ff"):
        bench.committed(root, CELL, "ff")


def test_model_naming_another_liberty_fails(root):
    shutil.copy(root / "tt" / LIB.name, root / "tt" / "other.lib")
    rewrite_model(root, lambda d: d.update(liberty="other.lib"))
    with pytest.raises(bench.BenchError, match="belongs to other.lib"):
        bench.committed(root, CELL, "tt")


# each limit, once just inside and once just past it
@pytest.mark.parametrize("shift,fails", [(0.5e-24, False), (2e-24, True), (-2e-24, True)])
def test_dt_b_against_the_liberty(root, shift, fails):
    meta = liberty.read_metastability(LIB)
    rewrite_model(root, lambda d: d["edges"]["fall"].update(dt_b=meta["dt_b_fall"] + shift))
    if fails:
        with pytest.raises(bench.BenchError, match="differ in dt_b_fall"):
            bench.committed(root, CELL, "tt")
    else:
        bench.committed(root, CELL, "tt")


@pytest.mark.parametrize("key", ["tau", "tw", "knee"])
@pytest.mark.parametrize("factor,fails", [(1 + 0.5e-7, False), (1 + 1.5e-7, True), (1 - 1.5e-7, True)])
def test_law_against_the_liberty(root, key, factor, fails):
    meta = liberty.read_metastability(LIB)
    rewrite_model(root, lambda d: d["edges"]["rise"].update({key: meta[f"{key}_rise"] * factor}))
    if fails:
        with pytest.raises(bench.BenchError, match=f"differ in {key}_rise"):
            bench.committed(root, CELL, "tt")
    else:
        bench.committed(root, CELL, "tt")


def test_conditions_against_the_liberty(root):
    meta = liberty.read_metastability(LIB)
    rewrite_model(root, lambda d: d["conditions"].update(load=meta["load"] * (1 + 1.5e-7)))
    with pytest.raises(bench.BenchError, match="differ in load"):
        bench.committed(root, CELL, "tt")


# -- points and figures ------------------------------------------------------------------------

def test_heldout_points_cover_every_region():
    model = calc.read_model(MODEL, CELL)
    for edge, e in model.edges.items():
        pts = calcbench.points(e, 1e-9)
        regions = {calc.delay(model, edge, e.dt_b + d).region for _, d in pts}
        assert regions == {"law", "pushout", "nldm"}


def test_figures_pick_the_worst_in_either_order():
    a = calcbench.Point("law_low", "x", 1e-19, "law", 1100 * PS, 1130 * PS)
    b = calcbench.Point("law_last", "x", 1e-13, "law", 253 * PS, 245 * PS)
    p = calcbench.Point("pushout_mid", "x", 1e-11, "pushout", 200 * PS, 201 * PS)
    n = calcbench.Point("nldm_first", "x", 1e-10, "nldm", 180 * PS, 180.5 * PS)
    for order in ([a, b, p, n], [n, p, b, a]):
        f = characterised_figures(order)
        assert float(f["calc_err_fall_law_ps"]) == pytest.approx(-30, rel=1e-5)
        # 8 ps against a bound of 12.25 ps outweighs 30 ps against 56.5 ps
        assert float(f["calc_err_fall_of_bound_pct"]) == pytest.approx(8 / 12.25 * 100, rel=1e-5)
        assert not any("unseen" in k for k in f)


def test_figures_need_every_region():
    a = calcbench.Point("law_low", "x", 1e-19, "law", 1100 * PS, 1130 * PS)
    n = calcbench.Point("nldm_first", "x", 1e-10, "nldm", 180 * PS, 180.5 * PS)
    with pytest.raises(calcbench.CalcBenchError, match="pushout region"):
        characterised_figures([a, n])


def characterised_figures(pts):
    return calcbench.figures("fall", pts, unseen=False)


# -- the command at a corner without figures -----------------------------------------------------

def test_pending_corner_prints_one_comment(root, monkeypatch, capsys):
    (root / "liberty").mkdir()
    shutil.move(root / "tt", root / "liberty" / "tt")
    monkeypatch.chdir(root)
    monkeypatch.setenv("SIGNOFF_CORNER", "ss")
    assert bench.main([CELL]) == 0
    out = capsys.readouterr().out.splitlines()
    assert len(out) == 1 and out[0].startswith("# ") and "signoff/pending" in out[0]


def test_half_committed_corner_fails(root, monkeypatch, capsys):
    (root / "liberty").mkdir()
    shutil.move(root / "tt", root / "liberty" / "tt")
    (root / "liberty" / "tt" / LIB.name).unlink()
    monkeypatch.chdir(root)
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    assert bench.main([CELL]) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and "is missing" in captured.err


# -- the committed master's curve --------------------------------------------------------------

@pytest.mark.parametrize("key", ["balance", "scale"])
def test_a_knob_without_a_value_fails_with_its_name(root, key):
    rewrite_model(root, lambda d: d["edges"]["rise"]["master_curve"]["knobs"][1].pop(key))
    with pytest.raises(bench.BenchError, match=f"pulse 2 of the master's curve has no {key}"):
        bench.committed(root, CELL, "tt")


def test_a_garbled_knob_value_fails(root):
    rewrite_model(root, lambda d: d["edges"]["fall"]["master_curve"]["knobs"][0].update(balance="3e-10"))
    with pytest.raises(bench.BenchError, match="pulse 1's balance is not a number"):
        bench.committed(root, CELL, "tt")


def test_a_curve_without_switch_points_fails(root):
    rewrite_model(root, lambda d: d["edges"]["fall"]["master_curve"].pop("switch"))
    with pytest.raises(bench.BenchError, match="the master's curve has no switch"):
        bench.committed(root, CELL, "tt")


def test_knob_of_a_delta_at_and_about_each_switch_point():
    switch = [1.6e-19, 4e-25]
    assert pulse.knob_of(1.6e-19, switch) == 0
    assert pulse.knob_of(1.6e-19 * (1 - 1e-8), switch) == 1
    assert pulse.knob_of(1.6e-19 * (1 + 1e-8), switch) == 0
    assert pulse.knob_of(4e-25, switch) == 1
    assert pulse.knob_of(4e-25 * (1 - 1e-8), switch) == 2
    assert pulse.knob_of(1e-30, switch) == 2


def test_deepest_decade_gives_the_run_s_printed_local_tau():
    """settle-time run on the embedded default printed deep_tau_deepest_rise_ps = 65.022 and
    _fall_ps = 64.981 from the curve it built; the committed curve gives the same again."""
    model = calc.read_model(MODEL, CELL)
    for edge, printed in (("rise", 65.022), ("fall", 64.981)):
        law = curve.Curve.from_json(model.edges[edge].master_curve["curve"])
        lo, hi = pulse.deepest_decade(law)
        assert hi / lo == pytest.approx(10.0, rel=1e-12)
        tau = (law.ts_at(lo) - law.ts_at(hi)) / math.log(10.0)
        assert tau / PS == pytest.approx(printed, abs=5e-4)


# -- printed figures ---------------------------------------------------------------------------

def edge_figures(half=None, wrong=()):
    a = calcbench.Point("law_low", "x", 1e-19, "law", 1100 * PS, 1130 * PS)
    p = calcbench.Point("pushout_mid", "x", 1e-11, "pushout", 200 * PS, 201 * PS)
    n = calcbench.Point("nldm_first", "x", 1e-10, "nldm", 180 * PS, 180.5 * PS)
    u = calcbench.Point("unseen_law", "y", 1e-18, "law", 900 * PS, 901 * PS)
    sweep = balance.Bracket(9.3742264627135e-11 + 1e-21, 9.3742264627135e-11 - 1e-21, True, 2e-21)
    deep = {"heldout_pct": 512.5, "heldout_tau_pct": 3.0, "overlap_ps": 0.1, "runs": 11,
            "wrong": list(wrong)}
    return bench.EdgeFigures([a, p, n, u], 60 * PS, 7.5, sweep, deep, half, None, 30)


def printed(f):
    c = bench.committed(ROOT / "liberty", CELL, "tt")
    got = {}
    for line in bench.lines("rise", c, f):
        if not line.startswith("#"):
            k, v = line.split(" = ")
            got[k] = float(v)
    return c, got


@pytest.mark.parametrize("tau_factor,tw_factor", [
    (1.01, 1.03),     # Tw the farther
    (1.03, 1.01),     # tau the farther
])
def test_half_step_figures_by_hand(tau_factor, tw_factor):
    meta = liberty.read_metastability(LIB)
    tau, tw, dt_b = meta["tau_rise"], meta["tw_rise"], meta["dt_b_rise"]
    h = method.HalfStep(dt_b - 8e-15, 4e-22, 1e-15, tau * tau_factor, tw * tw_factor, tau * 0.96, 40)
    _, got = printed(edge_figures(half=h))
    assert got["tau_shift_rise_pct"] == pytest.approx((tau_factor - 1) * 100, rel=1e-6)
    assert got["heldout_tau_err_rise_pct"] == pytest.approx(4.0, rel=1e-5)
    worst = max(1 - 1 / tau_factor, 1 - 1 / tw_factor) * 100
    assert got["committed_law_rise_diff_pct"] == pytest.approx(worst, rel=1e-5)
    assert got["dt_b_half_shift_rise_as"] == pytest.approx(-8000, rel=1e-5)
    assert got["floor_rise_as"] == pytest.approx(2e-3, rel=1e-5)
    assert got["committed_deep_heldout_err_rise_of_bound_pct"] == 512.5


def test_without_a_half_step_no_half_figures():
    _, got = printed(edge_figures())
    assert not any("half" in k or k.startswith(("tau_shift", "committed_law", "deep_")) for k in got)
    assert got["div_err_rise_pct"] == 7.5 and got["runs_rise"] == 30


def test_a_run_on_the_old_side_is_printed_and_judged():
    c = bench.committed(ROOT / "liberty", CELL, "tt")
    out = bench.lines("rise", c, edge_figures(wrong=[(1, 1e-24, 1350 * PS)]))
    assert "# recheck rise: knob 1 at delta 1e-24 s kept the old value (settled 1350.0000 ps)" in out
    assert "committed_deep_heldout_err_rise_of_bound_pct = 512.5" in out


# -- the command's options ---------------------------------------------------------------------

def test_rebuilt_corner_without_ci_s_files_fails(root, monkeypatch, capsys):
    (root / "liberty").mkdir()
    shutil.move(root / "tt", root / "liberty" / "tt")
    monkeypatch.chdir(root)
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    assert bench.main([CELL, "--rebuilt", "tt"]) == 1
    assert "build/liberty/tt/sg13g2_dfrbp_1.lib is missing" in capsys.readouterr().err


@pytest.mark.parametrize("args,says", [
    (["--half-step", "tt", "--deep-half", "tt", "ss"], "--deep-half needs --half-step"),
    (["--half-step", "nokit"], "unknown corner 'nokit'"),
])
def test_bad_options_stop(args, says):
    with pytest.raises(SystemExit, match=says):
        bench.main([CELL] + args)


# -- a committed balance point one resolution step off -----------------------------------------

def test_a_dt_b_one_step_off_fails_the_heldout_rows_on_a_value(tmp_path):
    """The committed curve of data rising down to its second pulse's switch point, with its first
    pulse alone, run again at the committed dt_b and one search resolution (1e-21 s) early. At
    the committed dt_b the held-out runs lie on the curve; from the early one they fall on the
    old side and settle about where 1e-21 s settles, hundreds of ps short of the curve, so the
    row's figure is far past 100% of its bound and nothing raises."""
    c = bench.committed(ROOT / "liberty", CELL, "tt")
    e = c.model.edges["rise"]
    master = json.loads(json.dumps(e.master_curve))
    cut = master["switch"][1]
    nodes = [(math.exp(y), t) for y, t in zip(master["curve"]["ln_delta"], master["curve"]["ts"])]
    master["curve"] = curve.Curve.from_points([(d, t) for d, t in nodes if d >= cut * (1 - 1e-9)]).to_json()
    master["knobs"], master["switch"] = master["knobs"][:1], master["switch"][:1]
    char = c.model.char
    header = str(flow.header_file(c.model.corner, tmp_path / "headers").resolve())
    net = str(netlist.write(CELL, tmp_path / "netlists").resolve())
    s = balance.Setup(cell=c.model.cell, corner=c.model.corner, edge="rise",
                      clock_slew=char.clock_slew, data_slew=char.data_slew, load=char.load,
                      header=header, netlist=net, **flow.thresholds(c.model.corner))
    good = pulse.recheck(s, tmp_path / "at", master, e.dt_b, e.coarse_start)
    assert not good["wrong"] and good["heldout_pct"] < 1
    off = pulse.recheck(s, tmp_path / "off", master, e.dt_b - method.RESOLUTION, e.coarse_start)
    assert off["wrong"] and all(k == 1 for k, _, _ in off["wrong"])
    assert off["heldout_pct"] > 300
