"""Setup of sg13g2_dfrbp_1 at tt, D rising, at one grid point, under the search's own settings
and under a looser timestep limit or a tighter reltol (reports/constraint_tolerance.md):

    PDK_ROOT=... PYTHONPATH=src python probes/constraint_tolerance.py
"""
import time
from pathlib import Path

from settle_time import cells, constraint as ct, flow, kit, netlist

CELL = cells.cell("sg13g2_dfrbp_1")
TT = kit.corner("tt")


def main():
    header = str(kit.header_file(TT).resolve())
    net = str(netlist.write(CELL.name).resolve())
    th = flow.thresholds(TT)
    grid = [x * 1e-9 for x in kit.liberty_header("tt").index("CONSTRAINT_4x4", 1)]
    print("| clock and D slew (ps) | tmax (ps) | reltol | setup (ps) | reference delay (ps) | runs | s |")
    print("|---|---|---|---|---|---|---|")
    for k in (0, 2):
        for tmax, reltol in ((5e-12, 1e-4), (20e-12, 1e-4), (5e-12, 1e-6)):
            ct.TMAX, ct.RELTOL = tmax, reltol
            t0 = time.time()
            t = ct.search(CELL, TT, "setup_rise", [grid[k]], [grid[k]], header, net,
                          Path(f"build/probes/constraint_tolerance/{k}_{tmax}_{reltol}"), th)
            print(f"| {grid[k] * 1e12:g} | {tmax * 1e12:g} | {reltol:g} | "
                  f"{t.values[0][0] * 1e12:.3f} | {t.points[0]['delay_ref'] * 1e12:.3f} | "
                  f"{t.runs} | {time.time() - t0:.1f} |")


if __name__ == "__main__":
    main()
