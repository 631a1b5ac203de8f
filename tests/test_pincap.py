"""Input pin capacitance by charge over swing (settle_time.pincap), sg13g2_dfrbp_1 at tt."""
import os
from pathlib import Path

import pytest

from settle_time import cells, kit, netlist, pincap, spice


CELL = cells.cell("sg13g2_dfrbp_1")
TT = kit.corner("tt")
EXTRA = 10e-15   # F, a known capacitor added on the pin


@pytest.fixture(scope="module")
def inputs(tmp_path_factory):
    work = tmp_path_factory.mktemp("pincap")
    return work, pincap.write_header(TT, work), netlist.write(CELL.name, work / "netlists")


@pytest.fixture(scope="module")
def clk(inputs):
    work, header, net = inputs
    return pincap.measure_pin(CELL, TT, "CLK", work / "plain", header, net)


@pytest.fixture(scope="module")
def clk_extra(inputs):
    work, header, net = inputs
    return pincap.measure_pin(CELL, TT, "CLK", work / "extra", header, net, extra_cap=EXTRA)


def test_clk_order_of_magnitude(clk):
    for edge in ("rise", "fall"):
        c = getattr(clk, edge)
        assert 0.5e-15 < c < 10e-15, f"CLK {edge} capacitance {c:.4g} F"


def test_clk_rise_and_fall_within_factor_two(clk):
    assert 0.5 < clk.rise / clk.fall < 2.0


def test_known_capacitor_adds_its_value(clk, clk_extra):
    """A second method: a known 10 fF on the pin raises the measured value by 10 fF (2%)."""
    for edge in ("rise", "fall"):
        added = getattr(clk_extra, edge) - getattr(clk, edge)
        assert added == pytest.approx(EXTRA, rel=0.02), f"{edge}: added {added:.6g} F"


def test_missing_netlist_raises(inputs, tmp_path):
    _, header, _ = inputs
    missing = tmp_path / "no_such_netlist.sp"
    with pytest.raises(pincap.PincapError, match=r"netlist file missing: .*no_such_netlist\.sp"):
        pincap.measure_pin(CELL, TT, "CLK", tmp_path, header, missing)


def test_missing_netlist_stops_ngspice(inputs, tmp_path):
    """Past the check in Python, ngspice itself stops on the missing include, and the run raises
    naming the deck."""
    _, header, _ = inputs
    missing = tmp_path / "no_such_netlist.sp"
    deck = pincap.deck(CELL, TT, "CLK", header, missing)
    with pytest.raises(spice.SpiceError, match=str(tmp_path / "run" / "deck.sp")):
        spice.run(deck, tmp_path / "run")
    assert "no_such_netlist.sp" in (tmp_path / "run" / "run.log").read_text()


def test_unknown_pin_raises(inputs):
    _, header, net = inputs
    with pytest.raises(pincap.PincapError, match="no input"):
        pincap.deck(CELL, TT, "Q", header, net)
