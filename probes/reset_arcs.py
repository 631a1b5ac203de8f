"""Probe: clear-arc tables of RESET_B's fall at tt, and how far the four side states differ.

Runs settle_time.nldm.reset_tables on the kit template's grid with two ngspice jobs at once and
prints the run count, wall time, worst centre errors, the values at the smallest slew and load
and the slowest side state at each kit grid point. Then, from the same run folders, each
output's spread over the side states: the delay of the slowest state less the fastest, and the
slew of the slowest state against the greatest slew of any state.

    .venv/bin/python probes/reset_arcs.py CELL RULE      (RULE: slowest or greatest)

Run folders go to build/runs/CELL/tt/reset/.
"""
from __future__ import annotations

import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from settle_time import cells, flow, kit, netlist, nldm

TEMPLATE = "TIMING_DELAY_7x7ds1"


def main(cell_name: str, rule: str) -> int:
    cell = cells.cell(cell_name)
    tt = kit.corner("tt")
    hdr = kit.liberty_header("tt")
    grid1 = [x * hdr.time_unit_s for x in hdr.index(TEMPLATE, 1)]
    grid2 = [x * hdr.cap_unit_f for x in hdr.index(TEMPLATE, 2)]
    header = str(kit.header_file(tt).resolve())
    net = str(netlist.write(cell.name).resolve())
    th = flow.thresholds(tt)
    folder = Path("build/runs") / cell.name / "tt" / "reset"

    # tables
    start = time.time()
    status = 0
    with ThreadPoolExecutor(max_workers=2) as pool:
        try:
            tables = nldm.reset_tables(cell, tt, grid1, grid2, header, net, folder, pool,
                                       thresholds=th, slew_rule=rule)
        except nldm.NldmError as e:
            print(f"failed after {time.time() - start:.0f} s: {e}")
            tables, status = None, 1
    if tables:
        print(f"runs = {tables.runs}")
        print(f"wall_s = {time.time() - start:.1f}")
        print(f"index_1_ps = {[round(x * 1e12, 3) for x in tables.index_1]}")
        print(f"index_2_fF = {[round(x * 1e15, 3) for x in tables.index_2]}")
        for (out, kind), err in tables.centre_error.items():
            print(f"centre_error_{out}_{kind}_pct = {err * 100:.3f}")
        for out, kinds in tables.values.items():
            for kind, values in kinds.items():
                print(f"{out}_{kind}_smallest_ps = {values[0, 0] * 1e12:.3f}")

    # side states at the kit grid, read back from the run folders
    outs = [cell.q] + ([cell.qn] if cell.qn else [])
    for out in outs:
        print(f"{out}: slowest state (CLK level) by RESET_B slew (rows) and load (columns)")
        delay_spread, slew_short = [], []
        for slew in grid1:
            row = []
            for load in grid2:
                point = nldm.ResetPoint(cell, tt, slew, load, header, net, **th)
                by_state = nldm.measure_reset(point, folder)
                state, delay, own = nldm.slowest(by_state, out)
                greatest = max(v[out][1] for v in by_state.values())
                fastest = min(v[out][0] for v in by_state.values())
                delay_spread.append((delay - fastest) / delay)
                slew_short.append((greatest - own, slew, load, state))
                row.append(state.split()[0])
            print("  " + " ".join(row))
        print(f"{out}: greatest delay spread over the side states {max(delay_spread) * 100:.1f}%")
        worst = max(slew_short)
        print(f"{out}: the slowest state's slew is up to {worst[0] * 1e12:.2f} ps under the "
              f"greatest ({worst[1] * 1e12:g} ps, {worst[2] * 1e15:g} fF, {worst[3]})")
    return status


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:3]))
