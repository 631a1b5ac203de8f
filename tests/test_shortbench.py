"""The short bench's reading of the committed files, its points and its figures (no ngspice)."""
import json
import shutil
from pathlib import Path

import pytest

from settle_time import calc, calcbench, liberty, shortbench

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
    c = shortbench.committed(root, CELL, "tt")
    meta = liberty.read_metastability(LIB)
    assert c.meta == meta
    assert c.model.edges["rise"].dt_b == pytest.approx(meta["dt_b_rise"], rel=0, abs=1e-24)


def test_neither_file_is_pending(root):
    assert shortbench.committed(root, CELL, "ss") is None


def test_model_missing_beside_liberty_fails(root):
    model_file(root).unlink()
    with pytest.raises(shortbench.ShortBenchError, match=r"calc.json is missing, and .*\.lib is committed"):
        shortbench.committed(root, CELL, "tt")


def test_liberty_missing_beside_model_fails(root):
    (root / "tt" / LIB.name).unlink()
    with pytest.raises(shortbench.ShortBenchError, match=r"\.lib is missing, and .*calc.json is committed"):
        shortbench.committed(root, CELL, "tt")


def test_garbled_liberty_fails(root):
    lib = root / "tt" / LIB.name
    lib.write_text(lib.read_text()[:3000])
    with pytest.raises(shortbench.ShortBenchError, match="not readable as Liberty"):
        shortbench.committed(root, CELL, "tt")


@pytest.mark.parametrize("text,says", [
    ('{"format": 1, "cell": "sg13g2_dfrbp_1", "edges": {', "not JSON"),
    ("[1, 2]", "not a calculator model"),
])
def test_garbled_model_fails(root, text, says):
    model_file(root).write_text(text)
    with pytest.raises(shortbench.ShortBenchError, match=says):
        shortbench.committed(root, CELL, "tt")


def test_liberty_without_the_law_fails(root):
    lib = root / "tt" / LIB.name
    lib.write_text(lib.read_text().replace("metastability_tw_fall :", "metastability_tw_xfall :"))
    with pytest.raises(shortbench.ShortBenchError, match="has no metastability_tw_fall"):
        shortbench.committed(root, CELL, "tt")


def test_model_of_another_cell_fails(root):
    with pytest.raises(shortbench.ShortBenchError, match="holds sg13g2_dfrbp_1, not sg13g2_dfrbpq_2"):
        shutil.copy(root / "tt" / LIB.name, root / "tt" / "sg13g2_dfrbpq_2.lib")
        shutil.copy(model_file(root), root / "tt" / "sg13g2_dfrbpq_2.calc.json")
        shortbench.committed(root, "sg13g2_dfrbpq_2", "tt")


def test_model_of_another_corner_fails(root):
    shutil.copytree(root / "tt", root / "ff")
    with pytest.raises(shortbench.ShortBenchError, match="of corner tt, not ff"):
        shortbench.committed(root, CELL, "ff")


def test_model_naming_another_liberty_fails(root):
    shutil.copy(root / "tt" / LIB.name, root / "tt" / "other.lib")
    rewrite_model(root, lambda d: d.update(liberty="other.lib"))
    with pytest.raises(shortbench.ShortBenchError, match="belongs to other.lib"):
        shortbench.committed(root, CELL, "tt")


# each limit, once just inside and once just past it
@pytest.mark.parametrize("shift,fails", [(0.5e-24, False), (2e-24, True), (-2e-24, True)])
def test_dt_b_against_the_liberty(root, shift, fails):
    meta = liberty.read_metastability(LIB)
    rewrite_model(root, lambda d: d["edges"]["fall"].update(dt_b=meta["dt_b_fall"] + shift))
    if fails:
        with pytest.raises(shortbench.ShortBenchError, match="differ in dt_b_fall"):
            shortbench.committed(root, CELL, "tt")
    else:
        shortbench.committed(root, CELL, "tt")


@pytest.mark.parametrize("key", ["tau", "tw", "knee"])
@pytest.mark.parametrize("factor,fails", [(1 + 0.5e-7, False), (1 + 1.5e-7, True), (1 - 1.5e-7, True)])
def test_law_against_the_liberty(root, key, factor, fails):
    meta = liberty.read_metastability(LIB)
    rewrite_model(root, lambda d: d["edges"]["rise"].update({key: meta[f"{key}_rise"] * factor}))
    if fails:
        with pytest.raises(shortbench.ShortBenchError, match=f"differ in {key}_rise"):
            shortbench.committed(root, CELL, "tt")
    else:
        shortbench.committed(root, CELL, "tt")


def test_conditions_against_the_liberty(root):
    meta = liberty.read_metastability(LIB)
    rewrite_model(root, lambda d: d["conditions"].update(load=meta["load"] * (1 + 1.5e-7)))
    with pytest.raises(shortbench.ShortBenchError, match="differ in load"):
        shortbench.committed(root, CELL, "tt")


# -- points and figures ------------------------------------------------------------------------

def test_chosen_points_cover_every_region():
    model = calc.read_model(MODEL, CELL)
    for edge, e in model.edges.items():
        pts = shortbench.chosen(e, 1e-9)
        assert [name for name, _ in pts] == list(shortbench.POINTS)
        regions = {calc.delay(model, edge, e.dt_b + d).region for _, d in pts}
        assert regions == {"law", "pushout", "nldm"}


def test_figures_pick_the_worst_in_either_order():
    a = calcbench.Point("law_low", "x", 1e-19, "law", 1100 * PS, 1130 * PS)
    b = calcbench.Point("law_last", "x", 1e-13, "law", 253 * PS, 245 * PS)
    p = calcbench.Point("pushout_mid", "x", 1e-11, "pushout", 200 * PS, 201 * PS)
    n = calcbench.Point("nldm_first", "x", 1e-10, "nldm", 180 * PS, 180.5 * PS)
    for order in ([a, b, p, n], [n, p, b, a]):
        f = shortbench_figures(order)
        assert float(f["calc_err_fall_law_ps"]) == pytest.approx(-30, rel=1e-5)
        # 8 ps against a bound of 12.25 ps outweighs 30 ps against 56.5 ps
        assert float(f["calc_err_fall_of_bound_pct"]) == pytest.approx(8 / 12.25 * 100, rel=1e-5)
        assert not any("unseen" in k for k in f)


def test_figures_need_every_region():
    a = calcbench.Point("law_low", "x", 1e-19, "law", 1100 * PS, 1130 * PS)
    n = calcbench.Point("nldm_first", "x", 1e-10, "nldm", 180 * PS, 180.5 * PS)
    with pytest.raises(calcbench.CalcBenchError, match="pushout region"):
        shortbench_figures([a, n])


def shortbench_figures(pts):
    return calcbench.figures("fall", pts, unseen=False)


# -- the command at a corner without figures -----------------------------------------------------

def test_pending_corner_prints_one_comment(root, monkeypatch, capsys):
    (root / "liberty").mkdir()
    shutil.move(root / "tt", root / "liberty" / "tt")
    monkeypatch.chdir(root)
    monkeypatch.setenv("SIGNOFF_CORNER", "ss")
    assert shortbench.main([CELL]) == 0
    out = capsys.readouterr().out.splitlines()
    assert len(out) == 1 and out[0].startswith("# ") and "signoff/pending" in out[0]


def test_half_committed_corner_fails(root, monkeypatch, capsys):
    (root / "liberty").mkdir()
    shutil.move(root / "tt", root / "liberty" / "tt")
    (root / "liberty" / "tt" / LIB.name).unlink()
    monkeypatch.chdir(root)
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    assert shortbench.main([CELL]) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and "is missing" in captured.err
