"""Every side state's pin capacitance of a cell at a corner, as settle_time.pincap measures it,
with the greatest of each pin and edge; with --long, each step 3 ns and the charge taken over
2.8 ns instead of 1 ns and 0.8 ns.

    PDK_ROOT=... PYTHONPATH=src python probes/pin_capacitance_states.py CELL CORNER [JOBS] [--long]
"""
import sys
from pathlib import Path

from settle_time import cells, kit, pincap

FOLDER = Path("build/probes/pin_capacitance_states")


def main():
    args = [a for a in sys.argv[1:] if a != "--long"]
    long = "--long" in sys.argv
    cell = cells.cell(args[0])
    corner = kit.corner(args[1])
    jobs = int(args[2]) if len(args) > 2 else 2
    if long:
        pincap.SETTLE, pincap.WINDOW = 3e-9, 2.8e-9
    pins = pincap.measure(cell, corner, FOLDER / ("long" if long else "plain"), workers=jobs)
    print(f"# {cell.name} at {corner.name}, fF, steps {pincap.SETTLE * 1e9:g} ns, "
          f"window {pincap.WINDOW * 1e9:g} ns")
    print("| pin | side state | rise | fall |")
    print("|---|---|---|---|")
    for p, c in pins.items():
        for r in c.runs:
            print(f"| {p} | {r.state} | {r.rise * 1e15:.4f} | {r.fall * 1e15:.4f} |")
    for p, c in pins.items():
        print(f"greatest {p}: rise {c.rise * 1e15:.4f} ({c.rise_state}), "
              f"fall {c.fall * 1e15:.4f} ({c.fall_state})")


if __name__ == "__main__":
    main()
