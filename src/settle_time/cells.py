"""The cells the project characterises: pins, the state they store and their Liberty group.

Only cells whose method is built are here; the others of the scope stand on signoff/pending.
"""
from __future__ import annotations

from dataclasses import dataclass, field


@dataclass(frozen=True)
class Cell:
    name: str
    kind: str                      # "ff" (rising clock)
    clock: str
    data: str
    q: str
    qn: str | None
    ties: dict = field(default_factory=dict)     # other inputs: pin -> 0 or 1 (logic level)
    group: dict = field(default_factory=dict)    # Liberty ff/latch group attributes
    inputs: tuple = ()                           # every input pin, for capacitance
    # internal nodes of the kit netlist
    master: tuple = ()             # the master latch's two storage nodes
    slave: tuple = ()              # the slave latch's two storage nodes
    storage: str = ""              # the slave node that Q buffers, same polarity as Q
    clear: str = ""                # active-low asynchronous clear pin, if any


CELLS = {
    "sg13g2_dfrbp_1": Cell(
        name="sg13g2_dfrbp_1", kind="ff", clock="CLK", data="D", q="Q", qn="Q_N",
        ties={"RESET_B": 1},
        group={"clear": "!RESET_B", "clocked_on": "CLK", "next_state": "D"},
        inputs=("CLK", "D", "RESET_B"),
        master=("net6", "net4"), slave=("net5", "net2"), storage="net5", clear="RESET_B",
    ),
    # the same core as dfrbp_1; Q is buffered from net5 by two inverters, and there is no Q_N
    "sg13g2_dfrbpq_2": Cell(
        name="sg13g2_dfrbpq_2", kind="ff", clock="CLK", data="D", q="Q", qn=None,
        ties={"RESET_B": 1},
        group={"clear": "!RESET_B", "clocked_on": "CLK", "next_state": "D"},
        inputs=("CLK", "D", "RESET_B"),
        master=("net6", "net4"), slave=("net5", "net2"), storage="net5", clear="RESET_B",
    ),
}


class CellError(KeyError):
    pass


def cell(name: str) -> Cell:
    try:
        return CELLS[name]
    except KeyError:
        raise CellError(f"cell {name!r} has no method yet: built are {', '.join(CELLS)}") from None


def nodes(c: Cell, ports: list[str]) -> list[str]:
    """Deck node names of a cell's ports, in port order: clk, d, vdd, vss, the rest lower case."""
    fixed = {c.clock: "clk", c.data: "d", "VDD": "vdd", "VSS": "vss"}
    return [fixed.get(p, p.lower()) for p in ports]


def loads(c: Cell, load: str) -> str:
    """One capacitor on every output of the cell, of the same value (a SPICE number). The output
    that is not measured carries the load too: signoff's direct runs load both outputs so, and
    with Q_N unloaded Q's rise at 96.6 ps and 23.4 fF was 280.2 ps against 270.5 ps
    (reports/other_output_load_probe.md)."""
    outs = [c.q] + ([c.qn] if c.qn else [])
    return "\n".join(f"cload_{o.lower()} {o.lower()} 0 {load}" for o in outs)


def ties(c: Cell) -> str:
    """Sources that hold the cell's other inputs at their quiet level."""
    return "\n".join(f"vtie_{p.lower()} {p.lower()} 0 {{{'vdd' if lvl else '0'}}}"
                     for p, lvl in c.ties.items())
