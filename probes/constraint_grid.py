"""Setup and hold of sg13g2_dfrbp_1 at tt at points of long ramps, searched under the sessions'
5 ps timestep limit and under a 20 ps one (reports/constraint_grid.md):

    PDK_ROOT=... PYTHONPATH=src python probes/constraint_grid.py TMAX_PS
"""
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from settle_time import cells, constraint as ct, flow, kit, netlist

CELL = cells.cell("sg13g2_dfrbp_1")
TT = kit.corner("tt")
POINTS = [(516.36e-12, 516.36e-12), (267.48e-12, 889.68e-12), (1263e-12, 2507.4e-12),
          (2507.4e-12, 1263e-12), (2507.4e-12, 2507.4e-12)]
CHECKS = ("setup_rise", "hold_rise")


def main():
    ct.TMAX = float(sys.argv[1]) * 1e-12
    header = str(kit.header_file(TT).resolve())
    net = str(netlist.write(CELL.name).resolve())
    th = flow.thresholds(TT)

    def one(job):
        check, (d, c) = job
        t0 = time.time()
        t = ct.search(CELL, TT, check, [d], [c], header, net,
                      Path(f"build/probes/constraint_grid/{sys.argv[1]}/{check}_{d:.4g}_{c:.4g}"), th)
        return (f"| {check} | {d * 1e12:g} | {c * 1e12:g} | {ct.TMAX * 1e12:g} | "
                f"{t.values[0][0] * 1e12:.3f} | {t.points[0]['delay_ref'][0] * 1e12:.3f} | "
                f"{t.runs} | {(time.time() - t0) / t.runs:.2f} |")

    print("| check | D slew (ps) | CLK slew (ps) | tmax (ps) | value (ps) | reference delay (ps) | runs | s a run |")
    print("|---|---|---|---|---|---|---|---|")
    with ThreadPoolExecutor(2) as pool:
        for line in pool.map(one, [(k, p) for k in CHECKS for p in POINTS]):
            print(line, flush=True)


if __name__ == "__main__":
    main()
