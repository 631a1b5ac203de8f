"""The synchroniser through Yosys and OpenSTA: the capture's parser, the Yosys log checks, every
committed Liberty mapped, and each stage's slack at tt."""
import re
from collections import Counter
from dataclasses import replace
from pathlib import Path

import pytest

from settle_time import sta
from settle_time.design import TOP, design

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
TT = ROOT / "liberty" / "tt"
DFRBP = TT / "sg13g2_dfrbp_1.lib"
DFRBPQ = TT / "sg13g2_dfrbpq_2.lib"

DEFAULT = design(["sg13g2_dfrbp_1", "sg13g2_dfrbp_1"], "sg13g2_dfrbp_1")
MIXED = design(["sg13g2_dfrbp_1", "sg13g2_dfrbpq_2"], "sg13g2_dfrbp_1")
AT_TT = sta.Conditions(period=5e-9, clock_slew=18.6e-12, data_slew=18.6e-12, load=5e-15,
                       downstream=1e-9)


def case(name):
    path = CASES / name
    if not path.is_file():
        raise FileNotFoundError(f"committed case missing: {path}")
    return path.read_text()


def captured():
    """sync.tcl's stdout, less the generator's header."""
    lines = case("sta_sync_default.txt").splitlines(keepends=True)
    head = [x for x in lines if x.startswith("# ")]
    assert head and lines[:len(head)] == head
    return "".join(lines[len(head):])


def mutate(text, old, new):
    assert old in text, f"{old!r} is not in the capture"
    return text.replace(old, new, 1)


# sync.tcl's output

def test_parse_capture():
    paths = sta.parse(captured(), DEFAULT)
    assert len(paths) == 4
    assert {p.endpoint for p in paths.values() if p.stage == 1} == {"s2/D"}
    assert {p.endpoint for p in paths.values() if p.stage == 2} == {"rx/D"}
    assert paths[(1, "rise")].slack == pytest.approx(4.680564e-9)
    assert paths[(2, "fall")].arrival == pytest.approx(0.172515e-9)


def test_parse_refuses_the_header():
    with pytest.raises(sta.StaError, match="unparsed line"):
        sta.parse(case("sta_sync_default.txt"), DEFAULT)


STAGE2_FALL = "stage 2 fall endpoint rx/D arrival_ns 0.172515 slack_ns 3.703380\n"


@pytest.mark.parametrize("old,new,msg", [
    (STAGE2_FALL, "", "no line for stage 2 fall"),
    (STAGE2_FALL, STAGE2_FALL + "stage 3 rise endpoint q arrival_ns 0.192286 slack_ns 3.681412\n",
     "stage 3 in a chain of 2"),
    (STAGE2_FALL, STAGE2_FALL + "stage 0 rise endpoint s1/D arrival_ns 0.1 slack_ns 4.7\n",
     "stage 0 in a chain of 2"),
    ("slack_ns 4.680564", "slack_ns 4.68x0564", "garbled number"),
    ("arrival_ns 0.172515 slack_ns 4.703380", "arrival_ns nan slack_ns 4.703380",
     "garbled number"),
    (STAGE2_FALL, STAGE2_FALL + STAGE2_FALL, "stage 2 fall twice"),
    (STAGE2_FALL, STAGE2_FALL + "Warning: sync_mapped.v line 12, module nokit_dff not found.\n",
     "unparsed line"),
    ("stage 2 rise endpoint rx/D", "stage 2 rise endpoint q", "ends at q, not rx/D"),
])
def test_parse_refuses(old, new, msg):
    with pytest.raises(sta.StaError, match=msg):
        sta.parse(mutate(captured(), old, new), DEFAULT)


def test_parse_refuses_nothing():
    with pytest.raises(sta.StaError, match="no line for stage 1 rise"):
        sta.parse("", DEFAULT)


# Yosys log checks

STAT = """settle_time: mapped cells

8. Printing statistics.

=== sync ===

        5        - wires
        3        - ports
        3  157.853 cells
        2  105.235   sg13g2_dfrbp_1
        1   50.803   sg13g2_dfrbpq_2

   Chip area for module '\\sync': 156.038400
"""

ABC = ("Warning: ABC: failed to rename build/sta/tt/tmp/yosys-liberty-scl-cache-0/yosys_merged_"
       "801d.scl.11875.tmp to build/sta/tt/tmp/yosys-liberty-scl-cache-0/yosys_merged_801d.scl, "
       "falling back to liberty format\n"
       "Warning: ABC: Merged scl conversion failed, using liberty format\n")


def test_mapped_cells():
    assert sta.mapped_cells(STAT) == Counter({"sg13g2_dfrbp_1": 2, "sg13g2_dfrbpq_2": 1})


@pytest.mark.parametrize("log,msg", [
    (STAT.replace("settle_time: mapped cells", "stat"), "expected the mark"),
    (STAT + STAT, "expected the mark"),
    (STAT.replace("  3  157.853 cells", "  4  157.853 cells"), "4 cells counted, 3 named"),
    (STAT.replace("  1   50.803", "  2   50.803"), "3 cells counted, 4 named"),
    (STAT.replace("  3  157.853 cells\n", ""), "no cell count"),
])
def test_mapped_cells_refuses(log, msg):
    with pytest.raises(sta.StaError, match=msg):
        sta.mapped_cells(log)


def test_warnings_pass_only_abc():
    assert sta.warnings("Yosys log\n" + ABC) == []
    missing = "Warning: no cell named nokit_dff in the Liberty, kept as a blackbox.\n"
    assert sta.warnings(ABC + missing) == [missing.strip()]
    assert sta.warnings(missing + ABC) == [missing.strip()]
    other = "Warning: ABC: Merged scl conversion failed, using nokit format\n"
    assert sta.warnings(other) == [other.strip()]


# Yosys mapping

BEHAVIOURAL = """module one (clk, rst_n, d, q);
  input clk, rst_n, d;
  output reg q;
  always @(posedge clk or negedge rst_n)
    if (!rst_n) q <= 1'b0;
    else q <= d;
endmodule
"""


def test_every_liberty_maps_a_flip_flop(tmp_path):
    libs = sorted((ROOT / "liberty").glob("*/*.lib"))
    assert len(libs) >= 4
    for lib in libs:
        names = re.findall(r'^\s*cell\s*\(\s*"?(\w+)"?\s*\)', lib.read_text(), re.M)
        assert len(names) == 1, f"{lib}: cells {names}"
        _, found = sta.map_design(BEHAVIOURAL, "one", [lib],
                                  tmp_path / lib.parent.name / lib.stem)
        assert found == Counter({names[0]: 1}), f"{lib}: {dict(found)}"


@pytest.fixture(scope="module")
def mapped(tmp_path_factory):
    root = tmp_path_factory.mktemp("mapped")
    default = sta.map_design(case("sync_default.v"), TOP, [DFRBP], root / "default")
    mixed = sta.map_design(case("sync_mixed.v"), TOP, [DFRBP, DFRBPQ], root / "mixed")
    return {"default": default, "mixed": mixed}


def test_structural_designs_map(mapped):
    sta.check_cells(mapped["default"][1], DEFAULT)
    sta.check_cells(mapped["mixed"][1], MIXED)
    assert mapped["mixed"][1] == Counter({"sg13g2_dfrbp_1": 2, "sg13g2_dfrbpq_2": 1})


@pytest.mark.parametrize("name,other", [("default", MIXED), ("mixed", DEFAULT)])
def test_check_cells_refuses_another_chain(mapped, name, other):
    with pytest.raises(sta.StaError, match="not the configured"):
        sta.check_cells(mapped[name][1], other)


def test_check_cells_refuses_a_missing_receiver(mapped):
    with pytest.raises(sta.StaError, match="not the configured"):
        sta.check_cells(mapped["default"][1], design(DEFAULT.chain, None))


# OpenSTA at tt

def test_default_at_tt(tmp_path):
    paths = sta.run(DEFAULT, [DFRBP], AT_TT, tmp_path)
    assert len(paths) == 4
    assert all(p.slack > 0 for p in paths.values())
    for edge in sta.EDGES:
        lost = paths[(1, edge)].slack - paths[(2, edge)].slack
        assert lost == pytest.approx(1e-9, abs=0.1e-9)

    # the capture is what today's tools print
    for key, p in sta.parse(captured(), DEFAULT).items():
        assert paths[key].slack == pytest.approx(p.slack)
        assert paths[key].arrival == pytest.approx(p.arrival)


def test_port_slack_follows_receiver_setup(tmp_path):
    d = design(["sg13g2_dfrbp_1"], None)
    slack = {}
    for setup in (0.1e-9, 0.2e-9):
        c = replace(AT_TT, receiver_setup=setup)
        paths = sta.run(d, [DFRBP], c, tmp_path / f"setup{setup:.1e}")
        assert {p.endpoint for p in paths.values()} == {"q"}
        slack[setup] = {edge: paths[(1, edge)].slack for edge in sta.EDGES}
    for edge in sta.EDGES:
        assert slack[0.1e-9][edge] - slack[0.2e-9][edge] == pytest.approx(0.1e-9, abs=2e-15)


def test_timing_refuses_setup_against_receiver(mapped, tmp_path):
    with_setup = replace(AT_TT, receiver_setup=0.1e-9)
    with pytest.raises(sta.StaError, match="takes its setup from the Liberty"):
        sta.timing(DEFAULT, mapped["default"][0], [DFRBP], with_setup, tmp_path)
    with pytest.raises(sta.StaError, match="takes its setup from the Liberty"):
        sta.timing(design(["sg13g2_dfrbp_1"], None), mapped["default"][0], [DFRBP], AT_TT,
                   tmp_path)


def test_missing_liberty_fails(mapped, tmp_path):
    nokit = TT / "nokit_dff.lib"
    with pytest.raises(sta.StaError, match="Liberty file missing"):
        sta.run(DEFAULT, [nokit], AT_TT, tmp_path / "run")
    with pytest.raises(sta.StaError, match="OpenSTA failed"):
        sta.timing(DEFAULT, mapped["default"][0], [nokit], AT_TT, tmp_path / "timing")
