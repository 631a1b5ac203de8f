"""settle-time: characterise the configured cells and corners, and write their Liberty; MTBF of a
synchroniser chain.

    settle-time run [CONFIG]     (default: the embedded examples/default.toml); the configured
                                 synchroniser's MTBF at each corner after the Liberty
    settle-time mtbf --tc 5ns --td 7.519ns --stage tau=64.8ps,tw=8.47ps,ts=4.6ns [--stage ...]

An interrupted run resumes from its run folders (build/runs): a run whose deck is unchanged and
that finished cleanly is not run again.
"""
from __future__ import annotations

import argparse
import json
import math
import sys
from pathlib import Path

from tqdm import tqdm

from . import (calc, cells as cl, config, constraint, design, flow, kit, law, liberty, mtbf,
               netlist, pulse, spice, units)
from .flow import EDGES, ChainResult, InputError, header_file, thresholds


def print_summary(s: dict) -> None:
    print(f"# {s['cell']} at {s['corner']}: {s['run']}")
    for e, r in s["edges"].items():
        print(f"tau_{e}_ps = {r['tau'] * 1e12:.4f}")
        print(f"tw_{e}_ps = {r['tw'] * 1e12:.6g}")
        print(f"dt_b_{e}_ps = {r['dt_b'] * 1e12:.6f}")
        print(f"floor_{e}_as = {r['floor'] * 1e18:.4g}")
        print(f"law_from_{e}_as = {r['delta_lo'] * 1e18:.4g}")
        print(f"heldout_tau_err_{e}_pct = {r['heldout_err_pct']:.3f}")
        if s["calculator"]:
            print(f"far_{e}_ps = {s['calculator'][e]['far_ps']:.6g}")
        print(f"search_runs_{e} = {r['search_runs']}")
        d = r.get("deep")
        if d:
            # the master's curve past the floor, CLK held high
            print(f"deep_delta_{e}_s = {d['deepest'][0]:.4g}")
            print(f"deep_settling_{e}_ps = {d['deepest'][1] * 1e12:.2f}")
            print(f"deep_tau_fit_range_{e}_ps = {d['tau_fit_range'] * 1e12:.3f}")
            print(f"deep_tau_deepest_{e}_ps = {d['tau_deep'] * 1e12:.3f}")
            print(f"deep_miss_{e}_ps = {d['miss_ps']:.2f}")
            print(f"deep_window_ratio_{e} = {d['window_ratio']:.4g}")
            print(f"deep_heldout_err_{e}_of_bound_pct = {d['heldout_worst_pct']:.3g}")
            print(f"deep_overlap_{e}_ps = {d['overlap_worst_ps']:.3g}")
            print(f"deep_calibration_{e}_ppm = {d['agreement_worst'] * 1e6:.3g}")
            print(f"deep_runs_{e} = {d['runs']}")
            missed = pulse.Deep.from_json(d).misses()
            if missed:
                print(f"NOTE: the master's curve (data {e}) missed its limits ({'; '.join(missed)}); "
                      "it was left out of the calculator's model")
    for name, t in s["constraints"].items():
        grid = f"{len(t['index_1'])}" + ("" if t["index_2"] is None else f" x {len(t['index_2'])}")
        print(f"constraint_runs_{name} = {t['runs']}")
        print(f"constraint_grid_{name} = {grid}")
        print(f"constraint_centre_{name}_of_bound_pct = {t['centre_share'] * 100:.3g}")
    for c in s["clear"]:
        print(f"clear_runs_{'low' if c['when'].startswith('!') else 'high'} = {c['runs']}")
    if not s["metastability_written"]:
        print("NOTE: the held-out tau missed its bound; the metastability attributes were left out "
              "of the Liberty. List the cell and corner on signoff/pending with that error.")
    if s["liberty"]:
        print(f"liberty = {s['liberty']}")
        if s["calculator"]:
            print(f"calculator = {calc.model_path(s['liberty']).as_posix()}")


class Lines:
    """Progress for a log: a line every EVERY jobs, where a bar would write one per job."""
    EVERY = 50

    def __init__(self, stream=sys.stderr):
        self.n = 0
        self.total = 0
        self.stream = stream

    def update(self, n: int = 1) -> None:
        before = self.n // self.EVERY
        self.n += n
        if self.n // self.EVERY > before:
            self.line()

    def grow(self, n: int) -> None:
        self.total += n

    def line(self) -> None:
        print(f"ngspice jobs: {self.n} of {self.total} done", file=self.stream, flush=True)

    def __enter__(self):
        return self

    def __exit__(self, kind, *exc):
        if kind is None:
            self.line()


class Bar(tqdm):
    """tqdm whose total grows as jobs are planned."""

    def grow(self, n: int) -> None:
        self.total = (self.total or 0) + n
        self.refresh()


def progress():
    """A bar on a terminal, a few lines otherwise (CI's log). A job is one clock-to-Q point,
    one edge's metastability method, one pushout session or one cell's pin capacitances; the
    total grows as the tables are refined and as each cell and corner starts."""
    if sys.stderr.isatty():
        return Bar(desc="ngspice jobs", unit="job", total=0, file=sys.stderr)
    return Lines()


def cmd_run(args) -> int:
    cfg = config.load(args.config)
    # the file as the user named it; the embedded default by its place in the repository
    label = args.config or "examples/default.toml (the embedded default)"
    pool = spice.executor(args.jobs)
    with progress() as bar:
        out = [flow.characterise(cfg, c, k, pool, bar, out_root=Path(args.out), label=label)
               for c in cfg.cells for k in cfg.corners]
    pool.shutdown()
    for s in out:
        print_summary(s)

    by_corner = {k: flow.chain_mtbf(cfg, k, Path(args.out), Path(args.sta_dir) / k)
                 for k in cfg.corners}
    for k, c in by_corner.items():
        print_chain(k, c)
    print_worst(by_corner)
    return 0


MASTER_ONLY = ("master latch's law only, setup-side window; optimistic past the clock's fall "
               "(the stage law at the clock high time is not built), and extrapolated past "
               "law_measured (MTBF does not read the master's curve past the floor yet)")


def law_note(laws: list[str], high: float) -> str:
    """What every MTBF line of a chain rests on: the window and each stage's law."""
    at_h = [k for k, x in enumerate(laws, 1) if x != "master"]
    if not at_h:
        return "setup-side window, master law only (optimistic past the fall)"
    if len(at_h) == len(laws):
        return f"setup-side window, stage law at H = {high * 1e9:g} ns"
    master = [k for k, x in enumerate(laws, 1) if x == "master"]
    return (f"setup-side window, stage law at H = {high * 1e9:g} ns for stage "
            f"{', '.join(map(str, at_h))}, master law only for stage "
            f"{', '.join(map(str, master))} (optimistic past the fall)")


def _mtbf_lines(prefix: str, result: mtbf.Mtbf, note: str) -> list[str]:
    ln_year = math.log(mtbf.YEAR_S)
    methods = [("exact", result.ln_exact_s)]
    if not result.domain:
        methods.insert(0, ("truncated", result.ln_truncated_s))
    out = []
    for method, ln_s in methods:
        out.append(f"{prefix}_{method}_s = {sci(ln_s)}  # {note}")
        out.append(f"{prefix}_{method}_log10_years = {(ln_s - ln_year) / mtbf.LN10:.9f}  # {note}")
    return out


def print_chain(corner: str, c: ChainResult) -> None:
    d = c.design
    parts = [f"s{k} {name}" for k, name in enumerate(d.chain, 1)]
    rx = f"receiver {d.receiver}" if d.receiver else "receiving setup given"
    print(f"# synchroniser at {corner}: {', '.join(parts)}, {rx}; settling times from OpenSTA")
    for k, name in enumerate(d.chain, 1):
        law_name = MASTER_ONLY if c.laws[k - 1] == "master" else c.laws[k - 1]
        print(f"# stage {k} law: {law_name}")
        for e in EDGES:
            p = c.paths[(k, e)]
            print(f"{corner}_stage{k}_{e}_ts_ps = {p.slack * 1e12:.3f}")
            print(f"{corner}_stage{k}_{e}_law_measured_ps = {c.measured[(k, e)] * 1e12:.3f}")
    ln_year = math.log(mtbf.YEAR_S)
    first = law_note(c.laws[:1], c.high)
    print(f"{corner}_mtbf_stage1_s = {sci(c.single.ln_exact_s)}  # {first}")
    print(f"{corner}_mtbf_stage1_log10_years = "
          f"{(c.single.ln_exact_s - ln_year) / mtbf.LN10:.9f}  # {first}")
    for line in _mtbf_lines(f"{corner}_mtbf_{len(d.chain)}stage", c.chain,
                            law_note(c.laws, c.high)):
        print(line)
    if c.chain.domain:
        print(f"# no truncated MTBF at {corner}: {c.chain.domain}")
    else:
        print(f"{corner}_truncation_error_rel = {sci(c.chain.ln_error)}")


def print_worst(by_corner: dict[str, ChainResult]) -> None:
    corner, worst = mtbf.worst({k: c.chain for k, c in by_corner.items()})
    print(f"worst_corner = {corner}")
    c = by_corner[corner]
    for line in _mtbf_lines("worst_mtbf", worst, law_note(c.laws, c.high)):
        print(line)


def cmd_tables(args) -> int:
    cfg = config.load(args.config)
    pool = spice.executor(args.jobs)
    record = flow.delay_tables(args.cell, args.corner, cfg.data_slew, pool)
    pool.shutdown()
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(record, indent=1) + "\n")
    print(f"tables = {out.as_posix()}")
    print(f"runs = {record['runs']}")
    return 0


def cmd_grids(args) -> int:
    """Every check table of the configured cells at the configured corners refined from the
    template's grid, into the grids file that settle-time run reads."""
    cfg = config.load(args.config)
    pool = spice.executor(args.jobs)
    futures = {}
    for cell_name in cfg.cells:
        cell = cl.cell(cell_name)
        for corner_name in cfg.corners:
            corner = kit.corner(corner_name)
            header = str(flow.header_file(corner).resolve())
            net = str(netlist.write(cell.name).resolve())
            i1, i2 = flow.delay_grid(kit.liberty_header(corner.name),
                                     liberty.CONSTRAINT_TEMPLATE)
            folder = Path("build/runs") / cell.name / corner.name / "constraint_grid"
            for name, f in constraint.refine_all(cell, corner, i1, i2, header, net, folder, pool,
                                                 flow.thresholds(corner)).items():
                futures[f"{cell.name}/{corner.name}/{name}"] = f
    records, failed = {}, []
    for k, f in futures.items():
        try:
            records[k] = constraint.grid_record(f.result())
        except constraint.ConstraintError as e:
            failed.append(f"{k}: {e}")
    pool.shutdown()
    # the grids that did come out are written, so that a table that missed can be studied
    # without searching the others again; the command still fails
    constraint.write_grids(records, Path(args.out))
    for k, r in records.items():
        size = f"{len(r['index_1'])}" + ("" if r["index_2"] is None else f" x {len(r['index_2'])}")
        print(f"grid {k} = {size}, centre {r['centre_share'] * 100:.3g}% of its bound, "
              f"{r['rounds']} rounds, {r['runs']} runs")
    print(f"grids = {Path(args.out).as_posix()}")
    for line in failed:
        print(f"settle-time grids: {line}", file=sys.stderr)
    return 1 if failed else 0


ONE_EDGE = ("tau", "tw", "knee")
PER_EDGE = tuple(f"{k}_{e}" for e in EDGES for k in ONE_EDGE)


def parse_stage(text: str, number: int, high: float | None = None) -> dict[str, mtbf.Stage]:
    """One --stage: key=value pairs, times as in SPICE. Either tau and tw (one law for both data
    edges), or tau_rise, tw_rise, tau_fall and tw_fall, or lib=FILE (the Liberty's metastability
    attributes); ts always, knee (or knee_rise, knee_fall) where known. Returns {edge: Stage},
    edge "data" for one law. A Liberty law with a slave segment is built for the clock high
    time high, which it then needs."""
    name = f"stage {number}"
    fields = {}
    for part in text.split(","):
        key, eq, value = (x.strip() for x in part.partition("="))
        if not eq or not key or not value:
            raise InputError(f"{name}: cannot read {part!r} as key=value")
        if key not in ONE_EDGE + PER_EDGE + ("ts", "lib"):
            raise InputError(f"{name}: unknown key {key!r}")
        if key in fields:
            raise InputError(f"{name}: {key} given twice")
        fields[key] = value
    if "ts" not in fields:
        raise InputError(f"{name}: ts (the settling time) is missing")
    ts = units.parse(fields.pop("ts"), "s", f"{name} ts")

    if "lib" in fields:
        if len(fields) > 1:
            raise InputError(f"{name}: lib= gives tau, tw and knee; give only ts with it")
        m = liberty.read_metastability(fields["lib"])
        return {e: mtbf.Stage(flow.liberty_law(m, e, high, f"{name}: {fields['lib']}"), ts)
                for e in EDGES}
    q = {k: units.parse(v, "s", f"{name} {k}") for k, v in fields.items()}
    if set(q) <= set(ONE_EDGE):
        need = ("tau", "tw")
    elif set(q) <= set(PER_EDGE):
        need = ("tau_rise", "tw_rise", "tau_fall", "tw_fall")
    else:
        raise InputError(f"{name}: give tau and tw, or their _rise and _fall forms, not both")
    missing = [k for k in need if k not in q]
    if missing:
        raise InputError(f"{name}: {', '.join(missing)} missing")
    if "tau" in q:
        return {"data": mtbf.Stage.single(q["tau"], q["tw"], ts, q.get("knee"))}
    return {e: mtbf.Stage.single(q[f"tau_{e}"], q[f"tw_{e}"], ts, q.get(f"knee_{e}"))
            for e in EDGES}


def chains(stages: list[dict[str, mtbf.Stage]]) -> dict[str, list[mtbf.Stage]]:
    """Per data edge, the chain of stages; a stage with one law serves both edges."""
    if all("data" in s for s in stages):
        return {"data": [s["data"] for s in stages]}
    return {e: [s.get(e) or s["data"] for s in stages] for e in EDGES}


def sci(ln_value: float, digits: int = 7) -> str:
    """e^ln_value in decimal, also beyond the range of a double."""
    if ln_value == -math.inf:
        return "0"
    l10 = ln_value / mtbf.LN10
    exponent = math.floor(l10)
    mantissa = 10.0 ** (l10 - exponent)
    if float(f"{mantissa:.{digits - 1}f}") >= 10.0:
        mantissa /= 10.0
        exponent += 1
    return f"{mantissa:.{digits - 1}f}e{exponent:+d}"


def cmd_mtbf(args) -> int:
    tc = units.parse(args.tc, "s", "--tc")
    td = units.parse(args.td, "s", "--td")
    high = None
    if args.high is not None:
        high = units.parse(args.high, "s", "--high")
        if not high > 0:
            raise InputError(f"--high must be positive, not {args.high!r}")
    if not args.stage:
        raise InputError("at least one --stage is needed")
    stages = [parse_stage(t, i, high) for i, t in enumerate(args.stage, 1)]
    result = mtbf.mtbf(tc, td, chains(stages))
    ln_year = math.log(mtbf.YEAR_S)

    print("window = setup-side")
    print(f"stages = {len(args.stage)}")
    print(f"edges = {' '.join(result.edges)}")
    for k, stage in enumerate(stages, 1):
        for edge, s in stage.items():
            if s.law.high is not None:
                print(f"stage_{k}_t_f_{edge}_ps = {s.law.t_f * 1e12:.6f}")
    methods = [("exact", result.ln_exact_s)]
    if not result.domain:
        methods.insert(0, ("truncated", result.ln_truncated_s))
    for method, ln_s in methods:
        print(f"mtbf_{method}_s = {sci(ln_s)}")
        print(f"mtbf_{method}_log10_s = {ln_s / mtbf.LN10:.9f}")
        print(f"mtbf_{method}_years = {sci(ln_s - ln_year)}")
        print(f"mtbf_{method}_log10_years = {(ln_s - ln_year) / mtbf.LN10:.9f}")
    if result.domain:
        print(f"settle-time mtbf: no truncated MTBF: {result.domain}", file=sys.stderr)
        return 1
    print(f"truncation_error_rel = {sci(result.ln_error)}")
    print(f"truncation_error_log10 = {result.ln_error / mtbf.LN10:.9f}")
    for edge, w in result.edges.items():
        for k, ln_e in enumerate(w.step_error, 1):
            print(f"truncation_error_{edge}_stage{k}_rel = {sci(ln_e)}")
    return 0


def cmd_delay(args) -> int:
    cell = cl.cell(args.cell)
    corner = kit.corner(args.corner)
    if args.edge not in EDGES:
        raise InputError(f"--edge must be rise or fall, not {args.edge!r}")
    if (args.dt is None) == (args.delta is None):
        raise InputError("give either --dt or --delta")
    dt = None if args.dt is None else units.parse(args.dt, "s", "--dt")
    delta = None if args.delta is None else units.parse(args.delta, "s", "--delta")
    load = None if args.load is None else units.parse(args.load, "f", "--load")
    if load is not None and not load > 0:
        raise InputError(f"--load must be positive, not {args.load!r}")
    cs = None if args.clock_slew is None else units.parse(args.clock_slew, "s", "--clock-slew")
    ds = None if args.data_slew is None else units.parse(args.data_slew, "s", "--data-slew")
    for name, v in (("--clock-slew", cs), ("--data-slew", ds)):
        if v is not None and not v > 0:
            raise InputError(f"{name} must be positive")
    high = None if args.high is None else units.parse(args.high, "s", "--high")
    if high is not None and not high > 0:
        raise InputError(f"--high must be positive, not {args.high!r}")
    lib = Path(args.lib_dir) / corner.name / f"{cell.name}.lib"
    model = calc.read_model(calc.model_path(lib), cell.name)
    searcher = calc.Searcher(model, Path(args.cache) / cell.name / corner.name,
                             str(header_file(corner).resolve()),
                             str(netlist.write(cell.name).resolve()), thresholds(corner))
    a = calc.delay(model, args.edge, dt, load, cs, ds, high, searcher, delta)
    print(f"cell = {cell.name}")
    print(f"corner = {corner.name}")
    print(f"edge = {args.edge}")
    print(f"region = {a.region}")
    print(f"tcq_ps = {'none' if a.tcq is None else f'{a.tcq * 1e12:.4f}'}")
    print(f"q_final = {a.q_final}")
    print(f"delta_s = {a.delta:.6g}")
    print(f"dt_b_ps = {a.dt_b * 1e12:.9f}")
    print(f"tcq0_ps = {a.tcq0 * 1e12:.4f}")
    print(f"tw_ps = {a.tw * 1e12:.6g}")
    print(f"balance = {'fresh search' if a.fresh else 'characterised'}")
    print(f"runs = {a.runs}")
    if a.tcq is None:
        print("settle-time delay: delta <= 0, so Q keeps its old value (the hold side is not "
              "characterised)", file=sys.stderr)
    return 0


class Parser(argparse.ArgumentParser):
    """Usage errors end in one line that names the command and the input, and status 2."""

    def error(self, message):
        self.exit(2, f"{self.prog}: {message}\n")


def jobs(text: str) -> int:
    try:
        n = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"must be a whole number, not {text!r}") from None
    if n < 1:
        raise argparse.ArgumentTypeError(f"must be at least 1, not {n}")
    return n


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    ap = Parser(prog="settle-time", description=__doc__,
                formatter_class=argparse.RawDescriptionHelpFormatter)
    sub = ap.add_subparsers(dest="cmd", metavar="COMMAND")
    r = sub.add_parser("run", help="characterise, write Liberty, print tau and Tw")
    r.add_argument("config", nargs="?", help="TOML configuration (default: the embedded default)")
    r.add_argument("--jobs", type=jobs, default=None, help="ngspice runs at once (default: the cores this process may use)")
    r.add_argument("--out", default="liberty", help="folder of the Liberty files (default: liberty)")
    r.add_argument("--sta-dir", default="build/sta", help="Yosys and OpenSTA runs, a folder a "
                   "corner (default: build/sta)")
    r.set_defaults(func=cmd_run)
    t = sub.add_parser("tables", help="a cell's clock-to-Q delay and slew tables at a corner, "
                       "as a JSON record")
    t.add_argument("config", nargs="?", help="TOML configuration, for the data slew (default: "
                   "the embedded default)")
    t.add_argument("--cell", required=True)
    t.add_argument("--corner", required=True)
    t.add_argument("--out", required=True, help="the JSON file to write")
    t.add_argument("--jobs", type=jobs, default=None, help="ngspice runs at once")
    t.set_defaults(func=cmd_tables)
    g = sub.add_parser("grids", help="refine each check table's grid from the template's, for "
                       "settle-time run")
    g.add_argument("config", nargs="?", help="TOML configuration, for its cells and corners "
                   "(default: the embedded default)")
    g.add_argument("--out", default=str(constraint.GRIDS), help="the grids file to add to "
                   "(default: the package's, which settle-time run reads)")
    g.add_argument("--jobs", type=jobs, default=None, help="ngspice runs at once")
    g.set_defaults(func=cmd_grids)
    m = sub.add_parser("mtbf", help="MTBF of a synchroniser chain, truncated and exact",
                       description="MTBF of a chain of stages, each given by its law and settling "
                       "time; times as in SPICE (5ns, 39.83ps, 1.759n). The data transitions "
                       "(one each Td on average) split evenly between the edges given.")
    m.add_argument("--tc", required=True, help="clock period Tc")
    m.add_argument("--td", required=True, help="average time between data transitions Td")
    m.add_argument("--high", metavar="TIME", help="clock high time, needed by a Liberty law "
                   "with a slave segment")
    m.add_argument("--stage", action="append", metavar="KEY=VALUE,...",
                   help="one stage, first to last: tau=..,tw=..,ts=..[,knee=..], or "
                   "tau_rise, tw_rise, tau_fall, tw_fall and ts, or lib=FILE.lib,ts=..")
    m.set_defaults(func=cmd_mtbf)
    d = sub.add_parser("delay", help="Q's clock-to-Q at a data-to-clock offset (the calculator)",
                       description="Q's clock-to-Q of a characterised cell at offset dt = "
                       "t(CLK 50%%) - t(D 50%%), times and loads as in SPICE (12.3ps, 5fF). "
                       "Conditions default to the characterised ones; at others a fresh balance "
                       "search runs first (cached in --cache).")
    d.add_argument("--cell", required=True)
    d.add_argument("--corner", required=True)
    d.add_argument("--edge", required=True, help="data edge: rise or fall")
    d.add_argument("--dt", help="data-to-clock offset, positive when data came first "
                   "(a negative one as --dt=-3ps)")
    d.add_argument("--delta", help="offset from the balance point, instead of --dt")
    d.add_argument("--load", help="load on each output (default: the characterised one)")
    d.add_argument("--clock-slew", help="clock transition, 20-80%% (default: the characterised one)")
    d.add_argument("--data-slew", help="data transition, 20-80%% (default: the characterised one)")
    d.add_argument("--high", metavar="TIME", help="clock high time (default: held high)")
    d.add_argument("--lib-dir", default="liberty", help="folder of the Liberty files and their "
                   "calculator models (default: liberty)")
    d.add_argument("--cache", default="build/calc", help="fresh searches' folder (default: build/calc)")
    d.set_defaults(func=cmd_delay)
    args = ap.parse_args(argv)
    if args.cmd is None:
        ap.error(f"a command is needed: {', '.join(sub.choices)} (settle-time --help)")
    try:
        return args.func(args)
    except (InputError, mtbf.MtbfError, law.LawError, units.UnitError, liberty.LibertyError,
            kit.KitError, config.ConfigError, cl.CellError, calc.CalcError,
            design.DesignError) as e:
        print(f"settle-time {args.cmd}: {e.args[0] if isinstance(e, KeyError) else e}",
              file=sys.stderr)
        return 2
    except flow.FAILED as e:
        print(f"settle-time {args.cmd}: {e}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
