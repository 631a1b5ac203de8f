"""The setup search against a second simulation: at the setup it finds, Q's delay is within the
10% pushout of its delay with setup met by far, and 1 ps less setup pushes it past. The second
simulation is a plain deck with its own sources, run apart from the search's session."""
import shutil
from pathlib import Path

import numpy as np
import pytest

from settle_time import cells, cli, constraint as ct, kit, netlist, spice

CELL = cells.cell("sg13g2_dfrbp_1")
TT = kit.corner("tt")
SLEW = 18.6e-12

DECK = """* second simulation of one setup offset
.include {header}
.include {netlist}
vsup vdd 0 {{vdd}}
vgnd vss 0 0
vclk clk 0 pwl(0 0 {c0} 0 {c1} {vdd})
vdat d 0 pwl(0 0 {d0} 0 {d1} {vdd})
vclr reset_b 0 pwl(0 0 0.15n 0 0.25n {vdd})
xdut q q_n clk d reset_b vdd vss sg13g2_dfrbp_1
cq q 0 1f
cqn q_n 0 1f
.options reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=17
tran 5p 4n 0 5p
wrdata q.txt v(q)
.endc
.end
"""


def delay(folder, header, net, setup):
    ramp = SLEW / 0.6
    tc = 2e-9
    text = DECK.format(header=header, netlist=net, vdd=TT.vdd, c0=tc - ramp / 2, c1=tc + ramp / 2,
                       d0=tc - setup - ramp / 2, d1=tc - setup + ramp / 2)
    run = spice.run(text, folder, reuse=False)
    b = spice.read_wrdata(run.file("q.txt"))[0]
    return spice.first_crossing(b["time"], b["v(q)"], 0.5 * TT.vdd, "rise", tc, "Q") - tc


def test_pushout_at_setup_by_a_second_simulation(tmp_path):
    header = str(kit.header_file(TT).resolve())
    net = str(netlist.write(CELL.name).resolve())
    table = ct.search(CELL, TT, "setup_rise", [SLEW], [SLEW], header, net, tmp_path / "search",
                      cli.thresholds(TT))
    setup = table.values[0][0]
    assert 0 < setup < 1e-9 and table.runs <= ct.MAX_RUNS + 1
    ref = delay(tmp_path / "ref", header, net, 0.5e-9)
    at = delay(tmp_path / "at", header, net, setup)
    short = delay(tmp_path / "short", header, net, setup - 1e-12)
    assert ref == pytest.approx(table.points[0]["delay_ref"], abs=0.2e-12)
    assert at <= 1.1 * ref < short
