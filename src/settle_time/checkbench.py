"""The sign-off bench of a committed Liberty's checks between their grid points: `python -m
settle_time.checkbench CELL [--rebuilt CORNER ...]`.

Each check of constraint.CHECKS is searched afresh at points on no grid line of the kit's
template, by the Liberty comment's own criterion (constraint.search), and held against the
committed table read as OpenSTA reads it, to the arcs' limit (5% or 2 ps, whichever is larger)."""
from __future__ import annotations

import argparse
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import cells as cl, constraint, flow, kit, liberty, table
from .bench import COMMITTED, REBUILT, corners, env, signoff_corner, signoff_files

# constrained pin's transition by the clock's (s), on no line of the kit's template: in its
# first interval of D and second of CLK, and in the last interval of each; widths take the first
CONSTRAINED = (250e-12, 2300e-12)
CLOCK = (900e-12, 2200e-12)
GROUPS = {"setup": ("setup_rise", "setup_fall"), "hold": ("hold_rise", "hold_fall"),
          "recovery": ("recovery",), "removal": ("removal",),
          "width": ("width_clock_high", "width_clock_low", "width_clear_low")}


class CheckBenchError(RuntimeError):
    pass


@dataclass
class Point:
    check: str
    s_con: float            # s
    s_rel: float | None     # s; None for min_pulse_width
    lib: float              # the committed table there, s
    sim: float              # the direct search there, s

    @property
    def share(self) -> float:
        """|table - search| as a share of the limit about the search."""
        return abs(self.lib - self.sim) / constraint.bound(self.sim)


def held(tables: dict, check: str, s_con: float, s_rel: float | None) -> float:
    i1, i2, values = tables[check]
    return constraint.interpolate(i1, i2, values, s_con, s_rel)


def run_check(cell: cl.Cell, corner: kit.Corner, check: str, tables: dict, header: str,
              netlist: str, folder: Path, th: dict) -> tuple[list[Point], int]:
    """One check at the bench's points, one ngspice session; the first point starts from the
    committed table's value there."""
    related = constraint.CHECKS[check].related
    rel = list(CLOCK) if related else None
    for s in CONSTRAINED:
        for r in rel or [None]:
            if s in tables[check][0] or (r is not None and r in tables[check][1]):
                raise CheckBenchError(f"{check}: the bench's point ({s:.4g} s, {r}) lies on a grid "
                                      f"line of the committed table")
    t = constraint.search(cell, corner, check, list(CONSTRAINED), rel, header, netlist, folder,
                          th, prior=lambda s, r: held(tables, check, s, r))
    pts = [Point(check, s, r, held(tables, check, s, r), t.values[i][j])
           for i, s in enumerate(CONSTRAINED) for j, r in enumerate(rel or [None])]
    return pts, t.runs


def figures(points: list[Point]) -> dict[str, float]:
    """The worst share of the limit in each group of checks, in %; every group must have points."""
    out = {}
    for group, checks in GROUPS.items():
        shares = [p.share for p in points if p.check in checks]
        if not shares:
            raise CheckBenchError(f"no point of the {group} checks")
        out[f"between_{group}_of_bound_pct"] = max(shares) * 100
    return out


def lines(points: list[Point]) -> list[str]:
    out = []
    for p in points:
        where = f"{p.s_con * 1e12:g} ps"
        if p.s_rel is not None:
            where += f", CLK {p.s_rel * 1e12:g} ps"
        out.append(f"# {p.check} at {where}: table {p.lib * 1e12:.4f} ps, search "
                   f"{p.sim * 1e12:.4f} ps, limit {constraint.bound(p.sim) * 1e12:.4f} ps, "
                   f"{p.share * 100:.4g}% of it")
    return out + [f"{k} = {v:.6g}" for k, v in figures(points).items()]


def main(argv=None) -> int:
    prog = "settle_time.checkbench"
    ap = argparse.ArgumentParser(prog=f"python -m {prog}")
    ap.add_argument("cell")
    ap.add_argument("--rebuilt", nargs="+", default=[], metavar="CORNER",
                    help=f"at these corners read CI's rebuild in {REBUILT} instead of {COMMITTED}")
    args = ap.parse_args(sys.argv[1:] if argv is None else argv)
    try:
        cell = cl.cell(args.cell)
        rebuilt = corners(args.rebuilt)
    except (KeyError, ValueError, kit.KitError) as e:
        raise SystemExit(f"{prog}: {e}") from None

    name = env("SIGNOFF_CORNER", prog)
    known = kit.corner(name)
    lib = (REBUILT if name in rebuilt else COMMITTED) / name / f"{cell.name}.lib"
    if not lib.is_file():
        if name in rebuilt:
            print(f"{prog}: {lib} is missing: CI's characterise stage writes it", file=sys.stderr)
            return 1
        print(f"# {cell.name} at {name}: no committed {lib.as_posix()}, so the cell stands on "
              "signoff/pending at this corner")
        return 0
    try:
        tables = liberty.read_constraints(lib)
    except (liberty.LibertyError, constraint.ConstraintError) as e:
        print(f"{prog}: {e}", file=sys.stderr)
        return 1
    corner = signoff_corner(prog)
    header, netlist = signoff_files(prog)
    # an empty folder each time: a search reads back a finished record of the same deck
    folder = Path(env("SIGNOFF_DIR", prog)) / "checkbench"
    shutil.rmtree(folder, ignore_errors=True)
    th = flow.thresholds(known)
    start = time.monotonic()
    try:
        with ThreadPoolExecutor(max_workers=2) as pool:
            futs = [pool.submit(run_check, cell, corner, c, tables, header, netlist, folder / c, th)
                    for c in constraint.CHECKS]
            done = [f.result() for f in futs]
        points = [p for pts, _ in done for p in pts]
        out = lines(points)
    except flow.FAILED + (CheckBenchError, table.TableError) as e:
        print(f"{prog}: {e}", file=sys.stderr)
        return 1
    runs = sum(n for _, n in done)
    print(f"# {cell.name} at {name}: the checks of {lib.as_posix()} between grid points, "
          f"{runs} runs in {time.monotonic() - start:.1f} s")
    print("\n".join(out))
    print(f"runs = {runs}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
