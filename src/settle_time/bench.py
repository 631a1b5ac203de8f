"""The sign-off bench of a committed Liberty and its calculator model: `python -m settle_time.bench
CELL [--unseen CORNER ...] [--half-step CORNER ...] [--deep-half CORNER ...] [--rebuilt CORNER ...]`."""
from __future__ import annotations

import argparse
import dataclasses
import json
import os
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import (balance, calc, calcbench, cells as cl, divergence, fit, flow, kit, liberty, method,
               pulse)

COMMITTED = Path("liberty")
REBUILT = Path("build/liberty")       # where CI's characterise stage writes the sample
# The Liberty writes dt_b with 17 digits and the rest with 8, and the model keeps doubles, so
# files of one run agree to a few 1e-26 s in dt_b and to 5e-8 of any other value.
DT_B_TOLERANCE = 1e-24      # s
LAW_TOLERANCE = 1e-7        # relative
EDGES = ("rise", "fall")


class BenchError(RuntimeError):
    pass


def env(name: str, prog: str = "settle_time.bench") -> str:
    v = os.environ.get(name)
    if not v:
        raise SystemExit(f"{prog}: {name} is not set (run it under signoff)")
    return v


def signoff_corner(prog: str = "settle_time.bench") -> kit.Corner:
    """The corner that signoff runs the bench at, with its supply and temperature."""
    name = env("SIGNOFF_CORNER", prog)
    known = kit.corner(name)
    return kit.Corner(name, known.models, float(env("SIGNOFF_VDD", prog)),
                      float(env("SIGNOFF_TEMP", prog)), known.shipped)


def signoff_files(prog: str = "settle_time.bench") -> tuple[str, str]:
    """signoff's header and netlist as whole paths: the decks run in folders of their own."""
    return tuple(str(Path(env(k, prog)).resolve()) for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"))


# -- the committed files ----------------------------------------------------------------------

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
            raise BenchError(f"{missing} is missing, and {other} is committed")
    try:
        meta = liberty.read_metastability(lib)
        model = calc.read_model(model_file, cell)
    except (ValueError, KeyError, kit.KitError) as e:
        raise BenchError(f"{e.args[0] if isinstance(e, KeyError) else e}") from None
    except (AttributeError, TypeError) as e:
        raise BenchError(f"{model_file}: not a calculator model ({e})") from None
    named = json.loads(model_file.read_text()).get("liberty")
    if named != lib.name:
        raise BenchError(f"{model_file} belongs to {named}, not {lib.name}")
    if model.corner.name != corner:
        raise BenchError(f"{model_file} is of corner {model.corner.name}, not {corner}")
    check_agree(lib, meta, model)
    return Committed(lib, meta, model)


def agree(a: float, b: float, tolerance: float = LAW_TOLERANCE) -> bool:
    return abs(a - b) <= tolerance * max(abs(a), abs(b))


def check_agree(lib: Path, meta: dict, model: calc.Model) -> None:
    """The model must carry the Liberty's law, balance point and conditions."""
    where = f"{lib} and {model.source or 'its model'}"
    for key in ("clock_slew", "data_slew", "load"):
        if not agree(meta[key], getattr(model.char, key)):
            raise BenchError(f"{where} differ in {key}: {meta[key]!r} against "
                             f"{getattr(model.char, key)!r}")
    if set(model.edges) != set(EDGES):
        raise BenchError(f"{where}: the model has edges {sorted(model.edges)}, not rise and fall")
    for edge, e in model.edges.items():
        for key in ("tau", "tw", "knee"):
            if not agree(meta[f"{key}_{edge}"], getattr(e, key)):
                raise BenchError(f"{where} differ in {key}_{edge}: {meta[f'{key}_{edge}']!r} "
                                 f"against {getattr(e, key)!r}")
        if not abs(meta[f"dt_b_{edge}"] - e.dt_b) <= DT_B_TOLERANCE:
            raise BenchError(f"{where} differ in dt_b_{edge} by "
                             f"{abs(meta[f'dt_b_{edge}'] - e.dt_b):.3g} s")


# -- one data edge ----------------------------------------------------------------------------

@dataclass
class EdgeFigures:
    points: list              # calcbench.Point, at the characterised and the unseen conditions
    tau_div: float            # s
    div_err_pct: float
    sweep: balance.Bracket    # the floor sweep about the committed dt_b
    deep: dict                # pulse.recheck of the committed master's curve
    half: method.HalfStep | None
    deep_half: dict | None    # pulse.half_step of the committed curve
    runs: int


def heldout_points(c: Committed, s: balance.Setup, folder: Path, th: dict,
                   unseen: bool) -> tuple[list, int]:
    """The calculator against direct runs at every held-out offset from the committed dt_b,
    and with unseen at the unseen conditions, where it searches afresh and the runs take its
    dt_b."""
    e = c.model.edges[s.edge]
    # the deck's layout holds offsets up to its run with setup met
    pts = calcbench.points(e, 0.9 * (s.dt_new - e.dt_b))
    sims = calcbench.direct(s, folder, [e.dt_b + d for _, d in pts], e.tstop, e.coarse_start,
                            "heldout")
    out = []
    for (name, d), sim in zip(pts, sims):
        a = calc.delay(c.model, s.edge, e.dt_b + d)
        out.append(calcbench.Point(name, c.model.char.key(), a.delta, a.region, a.tcq, sim))
    runs = len(pts)
    if not unseen:
        return out, runs

    searcher = calc.Searcher(c.model, folder / "search", s.header, s.netlist, th)
    u = calc.Conditions(calcbench.UNSEEN_CLOCK_SLEW, calcbench.UNSEEN_DATA_SLEW,
                        calcbench.UNSEEN_LOAD)
    bal = searcher(s.edge, u, calc.SEARCH_RES)
    su = dataclasses.replace(s, clock_slew=u.clock_slew, data_slew=u.data_slew, load=u.load)
    upts = calcbench.unseen_points(e)
    dts = [bal.dt_b + d * bal.tw / e.tw for _, d in upts]
    sims = calcbench.direct(su, folder, dts, bal.tstop, bal.coarse_start, "heldout_unseen")
    runs += bal.runs + len(upts)
    for (name, _), dt, sim in zip(upts, dts, sims):
        a = calc.delay(c.model, s.edge, dt, u.load, u.clock_slew, u.data_slew, searcher=searcher)
        out.append(calcbench.Point(name, u.key(), a.delta, a.region, a.tcq, sim, a.runs))
        runs += a.runs
    return out, runs


def floor_sweep(e: calc.Edge, s: balance.Setup, folder: Path) -> balance.Bracket:
    """The search's floor sweep about the committed dt_b, on its time grid: the outcome must
    step once, from keep to new, within the sweep."""
    recs = balance.offsets_session(s, folder, [e.dt_b + d for d in balance.SWEEP], e.tstop,
                                   coarse=e.coarse_start, name="sweep")
    return balance.bracket(recs)


def run_edge(c: Committed, s: balance.Setup, folder: Path, th: dict, unseen: bool = True,
             half: bool = False, deep_half: bool = False) -> EdgeFigures:
    """Every figure of one edge from direct runs at the committed values, with no search but
    the calculator's own at the unseen conditions and, where asked, those at half the timestep."""
    e = c.model.edges[s.edge]
    if not e.master_curve:
        raise BenchError(f"{c.model.source}: no master's curve for data {s.edge}")
    pts, runs = heldout_points(c, s, folder, th, unseen)
    div = divergence.master(s, folder, e.dt_b, e.tstop, e.coarse_start)
    err = divergence.error_pct(c.meta[f"tau_{s.edge}"], div.tau)
    sweep = floor_sweep(e, s, folder)
    deep = pulse.recheck(s, folder / "recheck", e.master_curve, e.dt_b, e.coarse_start)
    runs += div.runs + len(balance.SWEEP) + deep["runs"]
    hs = dh = None
    if half:
        tcq0 = c.model.tables.tcq0(s.edge, s.clock_slew, s.load)
        hs = method.half_step(s, folder / "half", e.dt_b, e.floor, e.offset[0][0], e.knee,
                              e.tstop, e.coarse_start, tcq0)
        runs += hs.runs
        if deep_half:
            dh = pulse.half_step(s, folder / "deep_half", e.master_curve, e.tau, e.tw, hs.dt_b,
                                 e.coarse_start, s.tmax / 2, method.RESOLUTION)
            runs += dh["runs"]
    return EdgeFigures(pts, div.tau, err, sweep, deep, hs, dh, runs)


# -- printed figures --------------------------------------------------------------------------

def lines(edge: str, c: Committed, f: EdgeFigures, unseen: bool = True) -> list[str]:
    """The bench's `name = value` lines of one edge, and comment lines for the runs behind them."""
    out = []
    for p in f.points:
        out.append(f"# calc {edge} {p.name} {p.conditions}: delta {p.delta:.4g} s, {p.region}, "
                   f"calculator {p.calc * 1e12:.4f} ps, run {p.sim * 1e12:.4f} ps")
    out += [f"{k} = {v}" for k, v in calcbench.figures(edge, f.points, unseen).items()]
    tau, tw, dt_b = (c.meta[f"{k}_{edge}"] for k in ("tau", "tw", "dt_b"))
    out += [f"tau_{edge}_ps = {tau * 1e12:.6g}", f"tw_{edge}_ps = {tw * 1e12:.6g}",
            f"dt_b_{edge}_ps = {dt_b * 1e12:.9g}",
            f"tau_div_{edge}_ps = {f.tau_div * 1e12:.6g}", f"div_err_{edge}_pct = {f.div_err_pct:.6g}"]
    sw = f.sweep
    out.append(f"# sweep {edge}: outcome {'monotonic' if sw.monotonic else 'not monotonic'} about "
               f"the committed dt_b, its step at {(sw.dt_b - dt_b) * 1e18:.4g} as from it")
    out.append(f"floor_{edge}_as = {sw.floor * 1e18:.6g}")
    for k, delta, ts in f.deep["wrong"]:
        out.append(f"# recheck {edge}: knob {k} at delta {delta:.4g} s kept the old value "
                   f"(settled {ts * 1e12:.4f} ps)")
    out += [f"committed_deep_heldout_err_{edge}_of_bound_pct = {f.deep['heldout_pct']:.6g}",
            f"committed_deep_heldout_tau_err_{edge}_pct = {f.deep['heldout_tau_pct']:.6g}",
            f"committed_deep_overlap_{edge}_ps = {f.deep['overlap_ps']:.6g}",
            f"committed_deep_runs_{edge} = {f.deep['runs']}"]
    h = f.half
    if h is not None:
        law_diff = max(abs(tau - h.tau) / h.tau, abs(tw - h.tw) / h.tw) * 100
        out += [f"tau_half_{edge}_ps = {h.tau * 1e12:.6g}", f"tw_half_{edge}_ps = {h.tw * 1e12:.6g}",
                f"tau_shift_{edge}_pct = {fit.shift_pct(tau, h.tau):.6g}",
                f"heldout_tau_err_{edge}_pct = {abs(h.tau_heldout - tau) / tau * 100:.6g}",
                f"committed_law_{edge}_diff_pct = {law_diff:.6g}",
                f"dt_b_half_shift_{edge}_as = {(h.dt_b - dt_b) * 1e18:.6g}",
                f"floor_half_{edge}_as = {h.floor * 1e18:.6g}",
                f"warm_width_{edge}_fs = {h.warm_width * 1e15:.6g}",
                f"half_runs_{edge} = {h.runs}"]
    d = f.deep_half
    if d is not None:
        for k in d["knobs"]:
            out.append(f"# pulse {k['index']} {edge} at half step: at {k['at'] * 1e12:.6g} ps, "
                       f"balance {k['balance']!r} A, {k['search_runs']} search runs, scale "
                       f"{k['scale']:.6g} s/A")
        for k, delta, ts in d["wrong"]:
            out.append(f"# deep half step {edge}: knob {k} at delta {delta:.4g} s kept the old "
                       f"value (settled {ts * 1e12:.4f} ps)")
        out += [f"deep_heldout_err_{edge}_of_bound_pct = {d['heldout_pct']:.6g}",
                f"deep_heldout_tau_err_{edge}_pct = {d['heldout_tau_pct']:.6g}",
                f"deep_overlap_{edge}_ps = {d['overlap_ps']:.6g}",
                f"deep_calibration_{edge}_ppm = {d['agreement_worst'] * 1e6:.6g}",
                f"deep_tau_deepest_{edge}_ps = {d['tau_deep'] * 1e12:.6g}",
                f"deep_tau_deepest_half_{edge}_ps = {d['tau_deep_half'] * 1e12:.6g}",
                f"deep_tau_shift_{edge}_pct = {d['tau_shift_pct']:.6g}",
                f"deep_half_runs_{edge} = {d['runs']}"]
    out.append(f"runs_{edge} = {f.runs}")
    return out


def corners(names: list[str]) -> set[str]:
    for n in names:
        kit.corner(n)
    return set(names)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m settle_time.bench")
    ap.add_argument("cell")
    ap.add_argument("--unseen", nargs="+", default=[], metavar="CORNER",
                    help="the calculator also at an unseen clock slew, data slew and load")
    ap.add_argument("--rebuilt", nargs="+", default=[], metavar="CORNER",
                    help=f"at these corners read CI's rebuild in {REBUILT} instead of {COMMITTED}")
    ap.add_argument("--half-step", nargs="+", default=[], metavar="CORNER",
                    help="the balance search and the fit again at half the maximum timestep")
    ap.add_argument("--deep-half", nargs="+", default=[], metavar="CORNER",
                    help="the master's curve at half the maximum timestep, every pulse searched again")
    args = ap.parse_args(sys.argv[1:] if argv is None else argv)
    cell = cl.cell(args.cell)
    try:
        unseen, rebuilt, half, deep_half = (corners(x) for x in (args.unseen, args.rebuilt,
                                                                 args.half_step, args.deep_half))
    except kit.KitError as e:
        raise SystemExit(f"settle_time.bench: {e}") from None
    if not deep_half <= half:
        raise SystemExit("settle_time.bench: --deep-half needs --half-step at the same corners")

    name = env("SIGNOFF_CORNER")
    known = kit.corner(name)
    root = REBUILT if name in rebuilt else COMMITTED
    try:
        c = committed(root, cell.name, name)
        if c is None and root == REBUILT:
            raise BenchError(f"{REBUILT / name / (cell.name + '.lib')} is missing: CI's characterise "
                             "stage writes it")
    except BenchError as e:
        print(f"settle_time.bench: {e}", file=sys.stderr)
        return 1
    if c is None:
        print(f"# {cell.name} at {name}: no committed liberty/{name}/{cell.name}.lib, so the cell "
              "stands on signoff/pending at this corner")
        return 0

    corner = signoff_corner()
    header, netlist = signoff_files()
    # An empty folder each time: spice.run reuses a finished run whose deck is unchanged, and
    # this bench is there to simulate the committed figures again.
    folder = Path(env("SIGNOFF_DIR")) / "bench"
    shutil.rmtree(folder, ignore_errors=True)
    char = c.model.char
    th = flow.thresholds(known)
    setups = {e: balance.Setup(cell=cell, corner=corner, edge=e, clock_slew=char.clock_slew,
                               data_slew=char.data_slew, load=char.load, header=header,
                               netlist=netlist, **th) for e in EDGES}
    start = time.monotonic()
    try:
        with ThreadPoolExecutor(max_workers=2) as pool:
            futs = {e: pool.submit(run_edge, c, s, folder / e, th, name in unseen, name in half,
                                   name in deep_half) for e, s in setups.items()}
            figures = {e: f.result() for e, f in futs.items()}
        out = [line for e, f in figures.items() for line in lines(e, c, f, name in unseen)]
    except flow.FAILED + (calcbench.CalcBenchError, calc.CalcError, BenchError) as e:
        print(f"settle_time.bench: {e}", file=sys.stderr)
        return 1
    seconds = time.monotonic() - start
    print(f"# {cell.name} at {name}: {c.lib.as_posix()} and its calculator model, "
          f"{sum(f.runs for f in figures.values())} runs in {seconds:.1f} s")
    print("\n".join(out))
    print(f"bench_s = {seconds:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
