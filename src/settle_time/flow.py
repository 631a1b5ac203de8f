"""The run's steps: a cell at a corner into Liberty, and the configured synchroniser's MTBF."""
from __future__ import annotations

import json
import threading
from dataclasses import dataclass
from pathlib import Path

from . import (__version__, balance, calc, cells as cl, config, constraint, curve, design,
               divergence, fit, guide, kit, law, liberty, method, mtbf, netlist, nldm, pincap,
               pulse, spice, sta)

TEMPLATE = "TIMING_DELAY_7x7ds1"
EDGES = ("rise", "fall")


class InputError(ValueError):
    """A configuration or an input file that the run cannot take: status 2."""


# A failed simulation or measurement: one line naming the deck or the figure, status 1.
FAILED = (spice.SpiceError, balance.BalanceError, method.MethodError, fit.FitError,
          nldm.NldmError, netlist.NetlistError, divergence.DivergenceError, pincap.PincapError,
          constraint.ConstraintError, sta.StaError, pulse.PulseError, curve.CurveError,
          guide.GuideError)


header_file = kit.header_file


def delay_grid(hdr: kit.LibertyHeader, template: str = TEMPLATE) -> tuple[list, list]:
    """A template's two index grids in seconds, and in farads where the second is a load."""
    t = hdr.templates[template]
    second = hdr.cap_unit_f if "capacitance" in str(t.get("variable_2", "")) else hdr.time_unit_s
    return ([x * hdr.time_unit_s for x in hdr.index(template, 1)],
            [x * second for x in hdr.index(template, 2)])


def thresholds(corner: kit.Corner) -> dict:
    h = kit.liberty_header(corner.name)
    for a, b in (("input_threshold_pct_rise", "input_threshold_pct_fall"),
                 ("output_threshold_pct_rise", "output_threshold_pct_fall"),
                 ("slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall"),
                 ("slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall")):
        if h.threshold(a) != h.threshold(b):
            raise kit.KitError(f"{h.name}: {a} and {b} differ; the decks take one threshold for both")
    if float(h.attributes["slew_derate_from_library"]) != 1.0:
        raise kit.KitError(f"{h.name}: slew_derate_from_library is not 1")
    return dict(slew_lo=h.threshold("slew_lower_threshold_pct_rise"),
                slew_hi=h.threshold("slew_upper_threshold_pct_rise"),
                in_th=h.threshold("input_threshold_pct_rise"),
                out_th=h.threshold("output_threshold_pct_rise"))


def conditions(cfg: config.Config) -> str:
    """The run folder's name for what the method's decks take from the configuration, so that
    runs at other slews or loads sit beside the finished ones instead of replacing them."""
    return (f"clock{cfg.clock_slew * 1e12:g}ps_data{cfg.data_slew * 1e12:g}ps_"
            f"load{cfg.load * 1e15:g}fF")


def method_setup(cfg: config.Config, cell_name: str, corner_name: str,
                 edge: str) -> balance.Setup:
    """One edge of the method on the project's own header and netlist, at the configured slews
    and load."""
    corner = kit.corner(corner_name)
    return balance.Setup(cell=cl.cell(cell_name), corner=corner, edge=edge,
                         clock_slew=cfg.clock_slew, data_slew=cfg.data_slew, load=cfg.load,
                         header=str(header_file(corner).resolve()),
                         netlist=str(netlist.write(cell_name).resolve()), **thresholds(corner))


def characterise(cfg: config.Config, cell_name: str, corner_name: str, pool, bar,
                 out_root: Path = Path("liberty"), run_root: Path = Path("build/runs"),
                 write_lib: bool = True, label: str | None = None) -> dict:
    cell = cl.cell(cell_name)
    corner = kit.corner(corner_name)
    label = label or cfg.path
    hdr = kit.liberty_header(corner.name)
    header = str(header_file(corner).resolve())
    net = str(netlist.write(cell.name).resolve())
    th = thresholds(corner)
    folder = run_root / cell.name / corner.name
    lock = threading.Lock()

    def tick(n=1):
        with lock:
            bar.update(n)

    def plan(n):
        with lock:
            bar.grow(n)

    # the method's two edges, the pin capacitances' side states, two pushout sessions, the
    # check tables
    plan(2 + pincap.jobs(cell) + 2 + len(constraint.CHECKS))

    edges, setups = {}, {}
    for edge in ("rise", "fall"):
        s = setups[edge] = balance.Setup(cell=cell, corner=corner, edge=edge,
                                         clock_slew=cfg.clock_slew, data_slew=cfg.data_slew,
                                         load=cfg.load, header=header, netlist=net, **th)
        edges[edge] = pool.submit(method.characterise_edge, s,
                                  folder / "method" / conditions(cfg) / edge)
    checks = constraint.submit(cell, corner, *delay_grid(hdr, liberty.CONSTRAINT_TEMPLATE),
                               header, net, folder / "constraint", pool, th)
    i1, i2 = delay_grid(hdr)
    tables = nldm.refined_tables(cell, corner, i1, i2, header, net,
                                 folder / "nldm" / f"data{cfg.data_slew * 1e12:g}ps", pool,
                                 progress=tick, plan=plan, data_slew=cfg.data_slew,
                                 thresholds=th)
    pin_runs = pincap.submit(cell, corner, folder / "pincap", Path(header), Path(net), pool)
    # the clear arcs, one for each clock level; the second reuses the first's runs where
    # their grids meet, so they go one after the other
    clear = []
    if cell.clear:
        for level, when in ((1, cell.clock), (0, f"!{cell.clock}")):
            t = nldm.reset_tables(cell, corner, i1, i2, header, net, folder / "reset", pool,
                                  progress=tick, plan=plan, thresholds=th, clock_level=level)
            clear.append({"when": when, "index_1": t.index_1, "index_2": t.index_2,
                          "values": t.values, "runs": t.runs,
                          "slowest": {f"{o} {i} {j}": v for (o, i, j), v in t.slowest.items()}})
    pins = pincap.collect(pin_runs)
    caps = pincap.caps(pins)
    tick(pincap.jobs(cell))
    res = {e: f.result() for e, f in edges.items()}
    tick(2)
    checks = {name: f.result() for name, f in checks.items()}
    tick(len(checks))
    ok = all(fit.heldout_ok(r.heldout_err_pct) for r in res.values())
    meta = liberty.metastability(res, cfg.clock_slew, cfg.data_slew, cfg.load) if ok else None
    run = (f"settle-time run {label} (settle_time {__version__}); "
           f"runs in {folder.as_posix()}")
    lib_path = out_root / corner.name / f"{cell.name}.lib"
    calc_edges = None
    if ok:
        # the calculator's pushout curve: fresh runs from the knee out, one session an edge
        futs = {e: pool.submit(calc.measure_pushout, setups[e],
                               folder / "method" / conditions(cfg) / e, r.dt_b, r.knee, r.tstop,
                               r.coarse_start) for e, r in res.items()}
        curves = {e: f.result() for e, f in futs.items()}
        tick(2)
        calc_edges = {e: calc.edge_from(r, curves[e]) for e, r in res.items()}
    else:
        plan(-2)
    if write_lib:
        liberty.write_liberty(lib_path, cell, corner, tables.values, tables.index_1,
                              tables.index_2, caps, meta, run, constraints=checks,
                              clear=clear or None)
        if calc_edges:
            calc.write_model(calc.model_path(lib_path), cell, corner,
                             calc.Conditions(cfg.clock_slew, cfg.data_slew, cfg.load), calc_edges,
                             lib_path.name, run)
    summary = {"cell": cell.name, "corner": corner.name, "run": run,
               "liberty": lib_path.as_posix() if write_lib else None,
               "metastability_written": ok,
               "nldm": {"index_1_s": tables.index_1, "index_2_f": tables.index_2,
                        "runs": tables.runs,
                        "centre_error_pct": {f"{o}.{k}": v * 100 for (o, k), v in
                                             tables.centre_error.items()}},
               "edges": {e: r.to_json() for e, r in res.items()},
               "tables": {o: {k: [list(row) for row in v] for k, v in kinds.items()}
                          for o, kinds in tables.values.items()},
               "caps": caps,
               "cap_states": {p: {"rise": c.rise_state, "fall": c.fall_state}
                              for p, c in pins.items()},
               "constraints": {n: {k: v for k, v in t.to_json().items() if k != "points"}
                               for n, t in checks.items()},
               "clear": [{**c, "values": {o: {k: [list(row) for row in v] for k, v in kinds.items()}
                                          for o, kinds in c["values"].items()}}
                         for c in clear],
               "calculator": ({e: {"far_ps": c.far * 1e12, "nodes": len(c.pushout)}
                               for e, c in calc_edges.items()} if calc_edges else None)}
    (folder / "summary.json").write_text(json.dumps(summary, indent=1))
    return summary


@dataclass
class ChainResult:
    design: design.Design
    paths: dict                     # (stage, edge) -> sta.StagePath
    laws: list                      # per stage, the law's name
    measured: dict                  # (stage, edge) -> the law's deepest fitted settling time, s
    single: mtbf.Mtbf               # the first stage alone, with its settling time here
    chain: mtbf.Mtbf
    high: float                     # s, the clock high time a stage law at H holds for


def chain_mtbf(cfg: config.Config, corner_name: str, lib_root: Path, folder: Path) -> ChainResult:
    """The configured synchroniser at one corner: each stage's settling time from OpenSTA on
    our Liberty, then the MTBF of the first stage alone and of the whole chain."""
    d = design.design(cfg.chain, cfg.receiver)
    libs = [lib_root / corner_name / f"{c}.lib" for c in d.cells()]
    for c, lib in zip(d.cells(), libs):
        if not lib.is_file():
            raise InputError(f"{c} has no Liberty at {corner_name} in {lib_root}: characterise "
                             f"it first (cells in the configuration)")
    paths = sta.run(d, libs, sta.Conditions.of(cfg), folder)

    chains: dict[str, list[mtbf.Stage]] = {e: [] for e in EDGES}
    laws = []
    measured = {}
    for k, name in enumerate(d.chain, 1):
        lib = lib_root / corner_name / f"{name}.lib"
        m = liberty.read_metastability(lib)
        model = calc.read_model(calc.model_path(lib), name)
        where = f"stage {k}: {lib}"
        stage_laws = {e: liberty_law(m, e, cfg.clock_high, where) for e in EDGES}
        for e in EDGES:
            # the calculator's offsets start at the fit's least offset
            measured[(k, e)] = stage_laws[e].settling(model.edges[e].offset[0][0])
        laws.append("stage law at H" if any(x.high is not None for x in stage_laws.values())
                    else "master")
        for e in EDGES:
            ts = paths[(k, e)].slack
            if not ts > 0:
                raise InputError(f"{corner_name}: stage {k} ({name}), data {e}: the settling "
                                 f"time to {paths[(k, e)].endpoint} is {ts * 1e12:.3f} ps; the "
                                 f"path misses its setup, so no MTBF holds")
            chains[e].append(mtbf.Stage(stage_laws[e], ts))
    single = mtbf.mtbf(cfg.clock_period, cfg.data_period, {e: c[:1] for e, c in chains.items()})
    return ChainResult(d, paths, laws, measured, single,
                       mtbf.mtbf(cfg.clock_period, cfg.data_period, chains), cfg.clock_high)


def delay_tables(cell_name: str, corner_name: str, data_slew: float, pool,
                 run_root: Path = Path("build/runs")) -> dict:
    """A cell's clock-to-Q tables at a corner, refined as settle-time run refines them, as the
    record that `settle-time tables` writes."""
    cell = cl.cell(cell_name)
    corner = kit.corner(corner_name)
    hdr = kit.liberty_header(corner.name)
    header = str(header_file(corner).resolve())
    net = str(netlist.write(cell.name).resolve())
    i1, i2 = delay_grid(hdr)
    folder = run_root / cell.name / corner.name / "nldm" / f"data{data_slew * 1e12:g}ps"
    t = nldm.refined_tables(cell, corner, i1, i2, header, net, folder, pool,
                            data_slew=data_slew, thresholds=thresholds(corner))
    return {"generator": "settle-time tables (settle_time.cli); do not edit",
            "cell": cell.name, "corner": corner.name, "data_slew": data_slew,
            "index_1": t.index_1, "index_2": t.index_2, "runs": t.runs,
            "tables": {o: {k: [[float(x) for x in row] for row in v] for k, v in kinds.items()}
                       for o, kinds in t.values.items()}}


SLAVE = ("tau_slave", "tw_slave", "tcq0")


def liberty_law(m: dict, edge: str, high: float | None, where: str) -> law.StageLaw:
    """One edge's law from read_metastability: two phases where the file has a slave segment."""
    given = [k for k in SLAVE if f"{k}_{edge}" in m]
    if not given or given == ["tcq0"]:
        return law.StageLaw(m[f"tau_{edge}"], m[f"tw_{edge}"], knee=m[f"knee_{edge}"])
    missing = [f"{k}_{edge}" for k in SLAVE if k not in given]
    if missing:
        raise InputError(f"{where}: the slave segment lacks {', '.join(missing)}")
    if high is None:
        raise InputError(f"{where}: the {edge} law has a slave segment, so --high (the clock "
                         f"high time) is needed")
    try:
        return law.StageLaw(m[f"tau_{edge}"], m[f"tw_{edge}"], m[f"tcq0_{edge}"],
                            m[f"tau_slave_{edge}"], m[f"tw_slave_{edge}"], high, m[f"knee_{edge}"])
    except law.LawError as e:
        raise type(e)(f"{where}: {edge}: {e}") from None
