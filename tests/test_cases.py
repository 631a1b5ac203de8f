"""The fit on committed cases, in seconds (the target of the fit's planted faults):
data made from the law with known tau and Tw, and one recorded search of sg13g2_dfrbp_1 at tt
(tests/cases/, written by tests/cases/make_cases.py)."""
import json
import math
from pathlib import Path

import pytest

from settle_time import fit

CASES = Path(__file__).resolve().parent / "cases"


def load(name):
    path = CASES / name
    if not path.is_file():
        raise FileNotFoundError(f"committed case missing: {path}")
    return json.loads(path.read_text())


def test_law_case_gives_back_tau_and_tw():
    c = load("law_tau64.9ps.json")
    d = [p[0] for p in c["points"] if p[2] == "fit"]
    t = [p[1] for p in c["points"] if p[2] == "fit"]
    tau, tw = fit.fit_law(d, t, c["tcq0"])
    assert tau == pytest.approx(c["tau"], rel=1e-9), "tau of the law case"
    assert tw == pytest.approx(c["tw"], rel=1e-9), "Tw of the law case"


def test_law_case_characterised_whole():
    c = load("law_tau64.9ps.json")
    f = fit.characterise([tuple(p) for p in c["points"]], c["tcq0"])
    assert f.tau == pytest.approx(c["tau"], rel=1e-9)
    assert f.tw == pytest.approx(c["tw"], rel=1e-9)
    assert f.heldout_err_pct == pytest.approx(0.0, abs=1e-6)


def test_recorded_search_refits_to_its_record():
    c = load("dfrbp_1_tt_rise.json")
    f = fit.characterise([(p[0], p[1], p[2]) for p in c["points"]], c["result"]["tcq0"])
    assert f.tau == pytest.approx(c["result"]["tau"], rel=1e-9), "tau of the recorded search"
    assert f.tw == pytest.approx(c["result"]["tw"], rel=1e-9), "Tw of the recorded search"


def test_recorded_tau_and_tw_by_hand():
    """tau from two recorded points a decade apart deep in the law, as the difference of their
    clock-to-Q over the natural log of their offsets' ratio; Tw from one point and the fitted
    tau: Tw = delta e^((tcq - tcq0) / tau) (with the two-point tau instead, its 1% from the fit
    becomes 30% in Tw at Ts/tau = 18). A log10 for ln moves tau by 2.3x; Tw/delta inverted moves
    Tw by many decades."""
    c = load("dfrbp_1_tt_rise.json")
    tcq0 = c["result"]["tcq0"]
    pts = sorted((p[0], p[1]) for p in c["points"] if p[2] == "fit")
    (d1, t1), (d2, t2) = pts[2], pts[5]            # one decade apart, near the floor
    tau_hand = (t1 - t2) / math.log(d2 / d1)
    f = fit.characterise([(p[0], p[1], p[2]) for p in c["points"]], tcq0)
    tw_hand = d1 * math.exp((t1 - tcq0) / f.tau)
    assert f.tau == pytest.approx(tau_hand, rel=0.03), "fitted tau against the two-point hand calculation"
    assert f.tw == pytest.approx(tw_hand, rel=0.15), "fitted Tw against the one-point hand calculation"
