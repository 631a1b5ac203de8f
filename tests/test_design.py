"""The synchroniser's structural Verilog: the committed examples, the port variant and refusals."""
import importlib.util
from pathlib import Path

import pytest

from settle_time import cells
from settle_time.design import DesignError, design, verilog

CASES = Path(__file__).resolve().parent / "cases"


def generator():
    spec = importlib.util.spec_from_file_location("make_designs", CASES / "make_designs.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_committed_designs_are_the_generators():
    for name, text in generator().designs().items():
        path = CASES / name
        if not path.is_file():
            raise FileNotFoundError(f"committed design missing: {path}")
        assert path.read_text() == text, f"{name} differs from tests/cases/make_designs.py's output"


def test_default_design_ends_at_the_receiver():
    d = generator().default_design()
    assert d.chain == ("sg13g2_dfrbp_1", "sg13g2_dfrbp_1") and d.receiver == "sg13g2_dfrbp_1"
    assert [d.endpoint(k) for k in (1, 2)] == ["s2/D", "rx/D"]
    assert d.cells() == ["sg13g2_dfrbp_1"]


def test_one_stage_ends_at_port_q():
    d = design(["sg13g2_dfrbpq_2"], None)
    assert d.endpoint(1) == "q" and d.q_net(1) == "q" and d.cells() == ["sg13g2_dfrbpq_2"]
    text = verilog(d)
    assert "    .Q(q)\n" in text and " rx " not in text and "wire" not in text
    assert "receiver outside the design (port q)" in text


def test_mixed_chain_names_each_cell_once():
    d = generator().mixed_design()
    assert d.cells() == ["sg13g2_dfrbp_1", "sg13g2_dfrbpq_2"]
    assert d.endpoint(1) == "s2/D" and d.endpoint(2) == "rx/D"


def test_empty_chain_fails():
    with pytest.raises(DesignError, match="at least one stage"):
        design([], "sg13g2_dfrbp_1")


@pytest.mark.parametrize("chain,receiver", [
    (["nokit_dff"], "sg13g2_dfrbp_1"),
    (["sg13g2_dfrbp_1", "nokit_dff"], None),
    (["sg13g2_dfrbp_1"], "nokit_dff"),
    (["sg13g2_dfrbp_1"], ""),
])
def test_unknown_cell_fails(chain, receiver):
    with pytest.raises(cells.CellError, match="nokit_dff|''"):
        design(chain, receiver)
