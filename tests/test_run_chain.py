"""The configured synchroniser's MTBF in settle-time run, on the committed tt Liberty."""
import math
import re
import shutil
from pathlib import Path

import pytest

from settle_time import cli, config, flow, liberty, mtbf

ROOT = Path(__file__).resolve().parents[1]
BASE = (ROOT / "examples/default.toml").read_text()


def load(tmp_path, **changes):
    text = BASE
    for key, value in changes.items():
        text = re.sub(rf"^{key} = .*$", f"{key} = {value}", text, flags=re.M)
    p = tmp_path / "c.toml"
    p.write_text(text)
    return config.load(p)


def chain(tmp_path, cfg, folder="sta"):
    return flow.chain_mtbf(cfg, "tt", ROOT / "liberty", tmp_path / folder)


def test_one_stage_is_the_single_stage_figure(tmp_path):
    cfg = load(tmp_path, stages=1, chain='["sg13g2_dfrbp_1"]')
    r = chain(tmp_path, cfg)
    assert r.chain.ln_exact_s == r.single.ln_exact_s
    assert r.chain.ln_truncated_s == r.single.ln_exact_s

    # eq. 5 with the data edges sharing 1/Td: MTBF = Tc Td / (dt_rise(Ts) + dt_fall(Ts)) * 2
    m = liberty.read_metastability(ROOT / "liberty/tt/sg13g2_dfrbp_1.lib")
    window = sum(m[f"tw_{e}"] * math.exp(-r.paths[(1, e)].slack / m[f"tau_{e}"])
                 for e in ("rise", "fall"))
    assert r.single.ln_exact_s == pytest.approx(math.log(2 * 5e-9 * 7.519e-9 / window), rel=1e-12)


def test_two_stages_take_each_stage_settling_time(tmp_path):
    r = chain(tmp_path, config.load(None))
    assert [p for p in sorted(r.paths)] == [(1, "fall"), (1, "rise"), (2, "fall"), (2, "rise")]
    for e in ("rise", "fall"):
        # the last stage gives up the downstream delay, 1 ns
        assert 0.95e-9 < r.paths[(1, e)].slack - r.paths[(2, e)].slack < 1.05e-9
    assert r.chain.ln_exact_s > r.single.ln_exact_s
    assert r.laws == ["master", "master"]


def test_a_path_that_misses_setup_is_refused(tmp_path):
    cfg = load(tmp_path, downstream_delay_ns=4.9)
    with pytest.raises(flow.InputError, match=r"stage 2 .* misses its setup"):
        chain(tmp_path, cfg)


def test_a_chain_cell_without_liberty_is_refused(tmp_path):
    libs = tmp_path / "libs" / "tt"
    libs.mkdir(parents=True)
    shutil.copy(ROOT / "liberty/tt/sg13g2_dfrbp_1.lib", libs)
    cfg = load(tmp_path, chain='["sg13g2_dfrbp_1", "sg13g2_dfrbpq_2"]')
    with pytest.raises(flow.InputError, match="sg13g2_dfrbpq_2 has no Liberty at tt"):
        flow.chain_mtbf(cfg, "tt", tmp_path / "libs", tmp_path / "sta")


def test_worst_corner_in_both_orders(tmp_path, capsys):
    near = chain(tmp_path, load(tmp_path, downstream_delay_ns=2.0), "near")
    far = chain(tmp_path, config.load(None), "far")
    assert near.chain.ln_exact_s < far.chain.ln_exact_s
    for order in (("ss", "tt"), ("tt", "ss")):
        results = dict(zip(order, (near, far)))
        cli.print_worst(results)
        out = capsys.readouterr().out
        assert f"worst_corner = {order[0]}\n" in out
        assert f"worst_mtbf_exact_s = {cli.sci(near.chain.ln_exact_s)}  # " in out
        results = dict(zip(order, (far, near)))
        cli.print_worst(results)
        assert f"worst_corner = {order[1]}\n" in capsys.readouterr().out


def test_printed_lines(tmp_path, capsys):
    r = chain(tmp_path, config.load(None))
    cli.print_chain("tt", r)
    out = capsys.readouterr().out
    assert f"tt_stage2_rise_ts_ps = {r.paths[(2, 'rise')].slack * 1e12:.3f}\n" in out
    # the fit's least offset, 6.3e-21 s (data rising), is about 1.38 ns of settling at tt
    assert 1.3e-9 < r.measured[(2, "rise")] < 1.45e-9
    assert f"tt_stage2_rise_law_measured_ps = {r.measured[(2, 'rise')] * 1e12:.3f}\n" in out
    assert "# stage 1 law: master latch's law only" in out
    for name in ("tt_mtbf_stage1_s", "tt_mtbf_2stage_truncated_s", "tt_mtbf_2stage_exact_s",
                 "tt_truncation_error_rel"):
        assert re.search(rf"^{name} = \d\.\d{{6}}e[-+]\d+(  # .*)?$", out, re.M), name
    ln_year = math.log(mtbf.YEAR_S)
    note = "  # setup-side window, master law only (optimistic past the fall)\n"
    assert (f"tt_mtbf_2stage_exact_log10_years = "
            f"{(r.chain.ln_exact_s - ln_year) / mtbf.LN10:.9f}{note}") in out
    # every MTBF line names its law
    for line in out.splitlines():
        if "_mtbf_" in line:
            assert line.endswith(note.rstrip("\n")), line


def test_law_note_names_each_stage():
    assert cli.law_note(["master", "master"], 2.5e-9).endswith("master law only (optimistic "
                                                                "past the fall)")
    assert cli.law_note(["at H", "at H"], 2.5e-9) == "setup-side window, stage law at H = 2.5 ns"
    assert cli.law_note(["at H", "master"], 2.5e-9) == (
        "setup-side window, stage law at H = 2.5 ns for stage 1, master law only for stage 2 "
        "(optimistic past the fall)")
