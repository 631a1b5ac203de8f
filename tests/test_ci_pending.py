"""CI's check that no accuracy row stands on signoff/pending."""
import re
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
ACCURACY = ("heldout", "calc", "path", "div", "deep_", "committed_deep_", "between_")


def pattern() -> re.Pattern:
    text = (ROOT / ".ci" / "run").read_text()
    m = re.search(r"grep -E -i '([^']+)' signoff/pending", text)
    assert m, ".ci/run has no accuracy pattern"
    return re.compile(m.group(1), re.I)


def spec_names() -> list[str]:
    with open(ROOT / "signoff" / "settle_time.toml", "rb") as f:
        return [row["name"] for row in tomllib.load(f)["spec"]]


def test_the_curve_rows_are_there():
    names = spec_names()
    for row in ("deep_heldout", "deep_heldout_tau", "deep_overlap", "deep_calibration",
                "deep_tau_shift", "committed_deep_heldout", "committed_deep_heldout_tau",
                "committed_deep_overlap"):
        for edge in ("rise", "fall"):
            assert f"{row}_{edge}" in names


@pytest.mark.parametrize("name", [n for n in spec_names() if n.startswith(ACCURACY)])
def test_an_accuracy_row_on_pending_is_caught(name):
    assert pattern().search(f"settle_time:spec:{name}  measured, missed")


@pytest.mark.parametrize("key", ["settle_time:liberty:sg13g2_dfrbpq_2/ss/present",
                                 "plan:review3:past_floor", "settle_time:spec:floor_rise"])
def test_other_rows_pass(key):
    assert not pattern().search(f"{key}  a reason")


def test_the_rows_between_grid_points_are_there():
    names = spec_names()
    for group in ("setup", "hold", "recovery", "removal", "width"):
        for suffix in ("", "_dfrbpq_2"):
            assert f"between_{group}{suffix}" in names
