"""One stage's settling time from OpenSTA against a hand calculation on the committed Liberty."""
from pathlib import Path

import pytest

from settle_time import design, liberty, sta

ROOT = Path(__file__).resolve().parents[1]
LIB = ROOT / "liberty/tt/sg13g2_dfrbp_1.lib"


def table(lib, pin, related, timing_type, kind):
    for t in liberty.parse(lib).get_groups("cell")[0].get_groups("pin"):
        if t.args[0] != pin:
            continue
        for g in t.get_groups("timing"):
            attrs = {a.name: str(a.value).strip('"') for a in g.attributes}
            if attrs.get("related_pin") == related and attrs.get("timing_type") == timing_type:
                (tab,) = g.get_groups(kind)
                return [[float(x) for x in row] for row in tab.get_array("values").tolist()]
    raise AssertionError(f"no {kind} of {pin} ({timing_type}) in {lib}")


def test_stage_one_rise_by_hand(tmp_path):
    """The embedded default at tt, stage 1, data rising (Q of s1 rising into s2/D).

    Load on q1: set_load 0.005 pF plus s2/D's rise_capacitance 0.0017204254 pF, 0.0067204254 pF.
    The clock slew 0.0186 ns is the first row of the delay tables, so cell_rise is linear in load
    between 0.0066 and 0.0122 pF, at the share (0.0067204254 - 0.0066) / 0.0056 = 0.0215045357:

        cell_rise       = 0.19196916 + 0.0215045357 * (0.2066964 - 0.19196916)  = 0.19228586 ns
        rise_transition = 0.037262363 + 0.0215045357 * (0.058379226 - 0.037262363)
                        = 0.03771647 ns

    setup_rising's rise_constraint has the constrained pin's (D's) slew first and the clock's
    second, each on the table's own grid. The clock's 0.0186 ns is the first column, and D's
    0.03771647 ns lies between the rows at 0.0186 and 0.26748 ns, at the share
    (0.03771647 - 0.0186) / 0.24888 = 0.076809989:

        setup = 0.120087 + 0.076809989 * (0.212045 - 0.120087) = 0.12715029 ns

    So the settling time is 5 - 0.19228586 - 0.12715029 = 4.68056385 ns. Q falling would use
    cell_fall (0.17251 ns) and fall_constraint, about 23 ps away.
    """
    rise = table(LIB, "Q", "CLK", "rising_edge", "cell_rise")
    transition = table(LIB, "Q", "CLK", "rising_edge", "rise_transition")
    setup = table(LIB, "D", "CLK", "setup_rising", "rise_constraint")
    # the entries the hand calculation took from the committed file
    assert rise[0][1:3] == [0.19196916, 0.2066964]
    assert transition[0][1:3] == [0.037262363, 0.058379226]
    assert [setup[0][0], setup[1][0]] == [0.120087, 0.212045]

    by_hand = 5.0 - 0.19228586 - 0.12715029
    d = design.design(["sg13g2_dfrbp_1", "sg13g2_dfrbp_1"], "sg13g2_dfrbp_1")
    paths = sta.run(d, [LIB], sta.Conditions(5e-9, 18.6e-12, 18.6e-12, 5e-15, 1e-9), tmp_path)
    assert paths[(1, "rise")].slack * 1e9 == pytest.approx(by_hand, abs=1e-6)
    assert paths[(1, "rise")].arrival * 1e9 == pytest.approx(0.19228586, abs=1e-6)
    assert abs(paths[(1, "fall")].slack * 1e9 - by_hand) > 0.02
