"""settle-time mtbf: figures at one point against a hand calculation, Liberty input, and every
bad input failing with one line that names it."""
import math
import re
from pathlib import Path

import pytest

from settle_time import cli

LIB = Path(__file__).resolve().parents[1] / "liberty" / "tt" / "sg13g2_dfrbp_1.lib"


def run(capsys, *args):
    code = cli.main(["mtbf", *args])
    out, err = capsys.readouterr()
    figures = dict(line.split(" = ", 1) for line in out.splitlines())
    return code, figures, err


def test_two_stage_chain_hand_calculation(capsys):
    """The chain of test_mtbf.test_two_stage_chain_hand_calculation: 6.441321 s truncated, 6.443524 s
    exact, error 3.419947e-4; one Julian year is 31557600 s."""
    code, f, _ = run(capsys, "--tc", "1ns", "--td", "2n", "--stage", "tau=20ps,tw=10ps,ts=200ps",
                     "--stage", "tau=30ps,tw=15ps,ts=210ps")
    assert code == 0
    assert float(f["mtbf_truncated_s"]) == pytest.approx(6.441321, rel=1e-6)
    assert float(f["mtbf_exact_s"]) == pytest.approx(6.443524, rel=1e-6)
    assert float(f["mtbf_exact_log10_s"]) == pytest.approx(math.log10(6.443524), abs=1e-6)
    assert float(f["mtbf_exact_years"]) == pytest.approx(6.443524 / 31557600, rel=1e-6)
    assert float(f["mtbf_truncated_log10_years"]) == pytest.approx(
        math.log10(6.441321 / 31557600), abs=1e-6)
    assert float(f["truncation_error_rel"]) == pytest.approx(3.419947e-4, rel=1e-6)
    assert float(f["truncation_error_data_stage1_rel"]) == pytest.approx(3.419947e-4, rel=1e-6)
    assert f["window"] == "setup-side"


def test_edges_hand_calculation(capsys):
    """test_mtbf.test_edges_share_the_data_rate_hand_calculation through the command: 1.876778e-3 s."""
    code, f, _ = run(capsys, "--tc", "1ns", "--td", "2ns", "--stage",
                     "tau_rise=20ps,tw_rise=10ps,tau_fall=25ps,tw_fall=5ps,ts=200ps")
    assert code == 0 and f["edges"] == "rise fall"
    assert float(f["mtbf_exact_s"]) == pytest.approx(1.876778e-3, rel=1e-6)
    assert float(f["truncation_error_rel"]) == 0.0


def test_beyond_a_double(capsys):
    """Ts/tau = 4000: MTBF = Tc Td e^4000 / Tw, log10 = log10(2e-18 / 20e-12) + 4000 / ln 10."""
    code, f, _ = run(capsys, "--tc", "1ns", "--td", "2ns", "--stage", "tau=25ps,tw=20ps,ts=100ns")
    assert code == 0
    want = math.log10(2e-18 / 20e-12) + 4000 / math.log(10)
    assert float(f["mtbf_exact_log10_s"]) == pytest.approx(want, abs=1e-9)
    mantissa, exponent = f["mtbf_exact_s"].split("e")
    assert int(exponent) == math.floor(want)
    assert float(mantissa) == pytest.approx(10 ** (want - math.floor(want)), rel=1e-6)


def lib_figures(path):
    """The cell's metastability attributes from the file's text, in ns."""
    text = path.read_text()
    return {k: float(re.search(rf"metastability_{k} : ([0-9.eE+-]+);", text).group(1))
            for k in ("tau_rise", "tau_fall", "tw_rise", "tw_fall", "knee_rise", "knee_fall")}


def test_liberty_stage_equals_its_figures(capsys):
    g = lib_figures(LIB)
    code, by_lib, _ = run(capsys, "--tc", "5ns", "--td", "7.519ns",
                          "--stage", f"lib={LIB},ts=4.6ns", "--stage", f"lib={LIB},ts=4.6ns")
    assert code == 0
    plain = ",".join(f"{k}={v!r}n" for k, v in g.items()) + ",ts=4.6ns"
    code, by_figures, _ = run(capsys, "--tc", "5ns", "--td", "7.519ns", "--stage", plain,
                           "--stage", plain)
    assert code == 0 and by_lib == by_figures


def test_liberty_stage_under_its_knee_fails(capsys):
    g = lib_figures(LIB)
    ts = g["tau_rise"] * math.log(g["tw_rise"] / g["knee_rise"]) * 0.99
    code, _, err = run(capsys, "--tc", "5ns", "--td", "7.519ns", "--stage", f"lib={LIB},ts={ts}n")
    assert code == 2 and "data rise: stage 1: settling time" in err and "knee" in err


TWO_PHASE = {f"{key}_{edge}": value for edge in ("rise", "fall") for key, value in (
    ("tau", 65e-12), ("tw", 8.5e-12), ("knee", 60e-15), ("tau_slave", 93e-12),
    ("tw_slave", 8.5e-12), ("tcq0", 100e-12))}


def two_phase_lib(monkeypatch, **changes):
    """read_metastability answering with a slave segment on both edges."""
    figures = dict(TWO_PHASE, **changes)
    monkeypatch.setattr(cli.liberty, "read_metastability", lambda path: dict(figures))


def test_two_phase_liberty_stage_hand_calculation(capsys, monkeypatch):
    """test_law.test_two_phase_stage_hand_calculation through the command: 38705.18 s, with
    T_f = T_n = 900 ps on both edges."""
    two_phase_lib(monkeypatch)
    code, f, _ = run(capsys, "--tc", "2ns", "--td", "10ns", "--high", "1ns",
                     "--stage", "lib=two_phase.lib,ts=1.8ns")
    assert code == 0
    assert f["stage_1_t_f_rise_ps"] == f["stage_1_t_f_fall_ps"] == "900.000000"
    assert float(f["mtbf_exact_log10_s"]) == pytest.approx(10.5637287530860 / math.log(10),
                                                           abs=1e-9)


def test_one_segment_stage_takes_any_high_time(capsys):
    _, plain, _ = run(capsys, "--tc", "1ns", "--td", "2ns", "--stage", "tau=20ps,tw=10ps,ts=200ps")
    _, with_high, _ = run(capsys, "--tc", "1ns", "--td", "2ns", "--high", "0.3ns",
                          "--stage", "tau=20ps,tw=10ps,ts=200ps")
    assert plain == with_high and not any("t_f" in k for k in plain)


@pytest.mark.parametrize("args, changes, says", [
    ([], {}, "stage 1: two_phase.lib: the rise law has a slave segment, so --high"),
    (["--high", "1ns"], {"tau_slave_fall": 60e-12}, "fall: tau_s 60 ps is below tau_m 65 ps"),
    (["--high", "0ns"], {}, "--high must be positive"),
    (["--high", "1nq"], {}, "--high: cannot read '1nq'"),
])
def test_two_phase_bad_input_fails_naming_it(capsys, monkeypatch, args, changes, says):
    two_phase_lib(monkeypatch, **changes)
    code, _, err = run(capsys, "--tc", "2ns", "--td", "10ns", *args,
                       "--stage", "lib=two_phase.lib,ts=1.8ns")
    assert code == 2
    assert says in err and len(err.strip().splitlines()) == 1 and "Traceback" not in err


def test_outside_the_truncated_domain_prints_exact_and_fails(capsys):
    code, f, err = run(capsys, "--tc", "5ns", "--td", "7.5ns", "--stage", "tau=40ps,tw=1ns,ts=4ns",
                       "--stage", "tau=5ps,tw=1ns,ts=2.5ps")
    assert code == 1
    assert "mtbf_exact_s" in f and "mtbf_truncated_s" not in f
    assert "stage 1: the linear step W2/tau1" in err


@pytest.mark.parametrize("args, says", [
    (["--stage", "tau=20ps,tw=10ps"], "stage 1: ts (the settling time) is missing"),
    (["--stage", "tau=20ps,tw=10ps,ts=1ns,tau=3ps"], "stage 1: tau given twice"),
    (["--stage", "tau=20ps,tw=10ps,ts=1ns,tauu=3ps"], "stage 1: unknown key 'tauu'"),
    (["--stage", "tau=20ps,tw=10qs,ts=1ns"], "stage 1 tw: cannot read '10qs'"),
    (["--stage", "tau=0ps,tw=10ps,ts=1ns"], "tau must be positive"),
    (["--stage", "tau=20ps,tw=10ps,ts=-1ns"], "ts must be positive"),
    (["--stage", "tau=20ps,ts=1ns"], "stage 1: tw missing"),
    (["--stage", "tau=20ps,tw=10ps,ts=1ns", "--stage", "tau=20ps tw=10ps,ts=1ns"],
     "stage 2 tau: cannot read '20ps tw=10ps'"),
    (["--stage", "tau=20ps,tw_rise=10ps,ts=1ns"], "stage 1: give tau and tw, or their _rise"),
    (["--stage", "tau_rise=20ps,tw_rise=10ps,ts=1ns"], "stage 1: tau_fall, tw_fall missing"),
    (["--stage", "lib=liberty/tt/sg13g2_dfrbp_1.lib,tau=2ps,ts=1ns"], "give only ts with it"),
    (["--stage", "lib=tests/cases/nokit.lib,ts=1ns"], "Liberty file missing"),
    ([], "at least one --stage"),
])
def test_bad_input_fails_naming_it(capsys, args, says):
    code, _, err = run(capsys, "--tc", "1ns", "--td", "2ns", *args)
    assert code == 2
    assert says in err and len(err.strip().splitlines()) == 1 and "Traceback" not in err


@pytest.mark.parametrize("which", ["--tc", "--td"])
def test_bad_period_fails_naming_it(capsys, which):
    args = {"--tc": "1ns", "--td": "2ns"}
    args[which] = "0ns"
    code, _, err = run(capsys, "--tc", args["--tc"], "--td", args["--td"],
                       "--stage", "tau=20ps,tw=10ps,ts=1ns")
    assert code == 2 and f"{which[2:].capitalize()} must be positive" in err
