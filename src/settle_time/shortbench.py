"""The short sign-off bench of a committed Liberty: `python -m settle_time.shortbench CELL`."""
from __future__ import annotations

import json
import shutil
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from . import (balance, bench, calc, calcbench, cells as cl, divergence, flow, kit, liberty,
               pulse)

# calcbench's held-out points that the short bench runs, one or two a region
POINTS = ("law_low", "law_last", "pushout_mid", "nldm_first")
# The Liberty writes dt_b with 17 digits and the rest with 8, and the model keeps doubles, so
# files of one run agree to a few 1e-26 s in dt_b and to 5e-8 of any other value.
DT_B_TOLERANCE = 1e-24      # s
LAW_TOLERANCE = 1e-7        # relative
EDGES = ("rise", "fall")


class ShortBenchError(RuntimeError):
    pass


@dataclass
class Committed:
    lib: Path
    meta: dict                # liberty.read_metastability
    model: calc.Model


def committed(root: Path, cell: str, corner: str) -> Committed | None:
    """The committed Liberty of a cell at a corner and the calculator model beside it; None
    where neither exists. One without the other, either unreadable, or the two at odds raises."""
    lib = Path(root) / corner / f"{cell}.lib"
    model_file = calc.model_path(lib)
    if not lib.is_file() and not model_file.is_file():
        return None
    for missing, other in ((lib, model_file), (model_file, lib)):
        if not missing.is_file():
            raise ShortBenchError(f"{missing} is missing, and {other} is committed")
    try:
        meta = liberty.read_metastability(lib)
        model = calc.read_model(model_file, cell)
    except (ValueError, KeyError, kit.KitError) as e:
        raise ShortBenchError(f"{e.args[0] if isinstance(e, KeyError) else e}") from None
    except (AttributeError, TypeError) as e:
        raise ShortBenchError(f"{model_file}: not a calculator model ({e})") from None
    named = json.loads(model_file.read_text()).get("liberty")
    if named != lib.name:
        raise ShortBenchError(f"{model_file} belongs to {named}, not {lib.name}")
    if model.corner.name != corner:
        raise ShortBenchError(f"{model_file} is of corner {model.corner.name}, not {corner}")
    check_agree(lib, meta, model)
    return Committed(lib, meta, model)


def agree(a: float, b: float, tolerance: float = LAW_TOLERANCE) -> bool:
    return abs(a - b) <= tolerance * max(abs(a), abs(b))


def check_agree(lib: Path, meta: dict, model: calc.Model) -> None:
    """The model must carry the Liberty's law, balance point and conditions."""
    where = f"{lib} and {model.source or 'its model'}"
    for key in ("clock_slew", "data_slew", "load"):
        if not agree(meta[key], getattr(model.char, key)):
            raise ShortBenchError(f"{where} differ in {key}: {meta[key]!r} against "
                                  f"{getattr(model.char, key)!r}")
    if set(model.edges) != set(EDGES):
        raise ShortBenchError(f"{where}: the model has edges {sorted(model.edges)}, not rise and fall")
    for edge, e in model.edges.items():
        for key in ("tau", "tw", "knee"):
            if not agree(meta[f"{key}_{edge}"], getattr(e, key)):
                raise ShortBenchError(f"{where} differ in {key}_{edge}: {meta[f'{key}_{edge}']!r} "
                                      f"against {getattr(e, key)!r}")
        if not abs(meta[f"dt_b_{edge}"] - e.dt_b) <= DT_B_TOLERANCE:
            raise ShortBenchError(f"{where} differ in dt_b_{edge} by "
                                  f"{abs(meta[f'dt_b_{edge}'] - e.dt_b):.3g} s")


def chosen(e: calc.Edge, top: float) -> list[tuple[str, float]]:
    """The held-out offsets the short bench runs, as calcbench places them."""
    return [(name, d) for name, d in calcbench.points(e, top) if name in POINTS]


@dataclass
class EdgeFigures:
    points: list              # calcbench.Point
    tau_div: float            # s
    div_err_pct: float
    runs: int
    deep: dict                # pulse.recheck's figures of the committed master's curve


def run_edge(c: Committed, s: balance.Setup, folder: Path) -> EdgeFigures:
    """Direct runs at the chosen offsets from the committed dt_b, and the master latch's
    divergence about it, on the time grid of the committed search."""
    e = c.model.edges[s.edge]
    dt_b = c.meta[f"dt_b_{s.edge}"]
    pts = chosen(e, 0.9 * (s.dt_new - dt_b))
    sims = calcbench.direct(s, folder, [dt_b + d for _, d in pts], e.tstop, e.coarse_start,
                            "heldout")
    out = []
    for (name, d), sim in zip(pts, sims):
        a = calc.delay(c.model, s.edge, dt_b + d)
        out.append(calcbench.Point(name, c.model.char.key(), a.delta, a.region, a.tcq, sim))
    div = divergence.master(s, folder, dt_b, e.tstop, e.coarse_start)
    err = divergence.error_pct(c.meta[f"tau_{s.edge}"], div.tau)
    if not e.master_curve:
        raise ShortBenchError(f"{c.model.path}: no master's curve for data {s.edge}")
    again = pulse.recheck(s, folder / "recheck", e.master_curve, dt_b, e.coarse_start)
    return EdgeFigures(out, div.tau, err, len(pts) + div.runs + again["runs"], again)


def env(name: str) -> str:
    return bench.env(name, "settle_time.shortbench")


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        raise SystemExit("usage: python -m settle_time.shortbench CELL")
    cell = cl.cell(argv[0])
    name = env("SIGNOFF_CORNER")
    known = kit.corner(name)
    try:
        c = committed(Path("liberty"), cell.name, name)
    except ShortBenchError as e:
        print(f"settle_time.shortbench: {e}", file=sys.stderr)
        return 1
    if c is None:
        print(f"# {cell.name} at {name}: no committed liberty/{name}/{cell.name}.lib, so the cell "
              "stands on signoff/pending at this corner")
        return 0

    corner = bench.signoff_corner("settle_time.shortbench")
    header, netlist = bench.signoff_files("settle_time.shortbench")
    # An empty folder each time: spice.run reuses a finished run whose deck is unchanged, and
    # this bench is there to simulate the committed figures again.
    folder = Path(env("SIGNOFF_DIR")) / "short"
    shutil.rmtree(folder, ignore_errors=True)
    char = c.model.char
    th = flow.thresholds(known)
    start = time.monotonic()
    figures = {}
    try:
        for edge in EDGES:
            s = balance.Setup(cell=cell, corner=corner, edge=edge, clock_slew=char.clock_slew,
                              data_slew=char.data_slew, load=char.load, header=header,
                              netlist=netlist, **th)
            figures[edge] = run_edge(c, s, folder / edge)
        lines = {edge: calcbench.figures(edge, f.points, unseen=False)
                 for edge, f in figures.items()}
    except flow.FAILED + (calcbench.CalcBenchError, calc.CalcError, ShortBenchError) as e:
        print(f"settle_time.shortbench: {e}", file=sys.stderr)
        return 1

    print(f"# {cell.name} at {name}: committed {c.lib.as_posix()} and its calculator model, "
          f"{sum(f.runs for f in figures.values())} runs in {time.monotonic() - start:.1f} s")
    for edge, f in figures.items():
        for p in f.points:
            print(f"# calc {edge} {p.name} {p.conditions}: delta {p.delta:.4g} s, {p.region}, "
                  f"calculator {p.calc * 1e12:.4f} ps, run {p.sim * 1e12:.4f} ps")
        for k, v in lines[edge].items():
            print(f"{k} = {v}")
        print(f"tau_{edge}_ps = {c.meta[f'tau_{edge}'] * 1e12:.6g}")
        print(f"tw_{edge}_ps = {c.meta[f'tw_{edge}'] * 1e12:.6g}")
        print(f"dt_b_{edge}_ps = {c.meta[f'dt_b_{edge}'] * 1e12:.9g}")
        print(f"tau_div_{edge}_ps = {f.tau_div * 1e12:.6g}")
        print(f"div_err_{edge}_pct = {f.div_err_pct:.6g}")
        print(f"committed_deep_heldout_err_{edge}_of_bound_pct = {f.deep['heldout_pct']:.6g}")
        print(f"committed_deep_heldout_tau_err_{edge}_pct = {f.deep['heldout_tau_pct']:.6g}")
        print(f"committed_deep_overlap_{edge}_ps = {f.deep['overlap_ps']:.6g}")
        print(f"runs_{edge} = {f.runs}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
