"""settle-time: characterise the configured cells and corners, and write their Liberty.

    settle-time run [CONFIG]     (default: the embedded examples/default.toml)

An interrupted run resumes from its run folders (build/runs): a run whose deck is unchanged and
that finished cleanly is not run again.
"""
from __future__ import annotations

import argparse
import json
import sys
import threading
from pathlib import Path

from tqdm import tqdm

from . import __version__, balance, cells as cl, config, fit, kit, liberty, method, netlist, nldm, spice

TEMPLATE = "TIMING_DELAY_7x7ds1"


header_file = kit.header_file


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

    edges = {}
    for edge in ("rise", "fall"):
        s = balance.Setup(cell=cell, corner=corner, edge=edge, clock_slew=cfg.clock_slew,
                          data_slew=cfg.data_slew, load=cfg.load, header=header, netlist=net, **th)
        edges[edge] = pool.submit(method.characterise_edge, s, folder / "method" / edge)
    tu = hdr.time_unit_s
    i1 = [x * tu for x in hdr.index(TEMPLATE, 1)]
    i2 = [x * hdr.cap_unit_f for x in hdr.index(TEMPLATE, 2)]
    tables = nldm.refined_tables(cell, corner, i1, i2, header, net, folder / "nldm", pool,
                                 progress=tick, data_slew=cfg.data_slew, thresholds=th)
    from . import pincap
    caps = pincap.caps(pincap.measure(cell, corner, folder / "pincap", netlist=Path(net),
                                      header=Path(header)))
    res = {e: f.result() for e, f in edges.items()}
    tick(2)
    ok = all(fit.heldout_ok(r.heldout_err_pct) for r in res.values())
    meta = None
    if ok:
        meta = {"tau_rise": res["rise"].tau, "tau_fall": res["fall"].tau,
                "tw_rise": res["rise"].tw, "tw_fall": res["fall"].tw,
                "clock_slew": cfg.clock_slew, "data_slew": cfg.data_slew, "load": cfg.load}
    run = (f"settle-time run {label} (settle_time {__version__}); "
           f"runs in {folder.as_posix()}")
    lib_path = out_root / corner.name / f"{cell.name}.lib"
    if write_lib:
        liberty.write_liberty(lib_path, cell, corner, tables.values, tables.index_1,
                              tables.index_2, caps, meta, run)
    summary = {"cell": cell.name, "corner": corner.name, "run": run,
               "liberty": lib_path.as_posix() if write_lib else None,
               "metastability_written": ok,
               "nldm": {"index_1_s": tables.index_1, "index_2_f": tables.index_2,
                        "runs": tables.runs,
                        "centre_error_pct": {f"{o}.{k}": v * 100 for (o, k), v in
                                             tables.centre_error.items()}},
               "edges": {e: r.to_json() for e, r in res.items()}}
    (folder / "summary.json").write_text(json.dumps(summary, indent=1))
    return summary


def print_summary(s: dict) -> None:
    print(f"# {s['cell']} at {s['corner']}: {s['run']}")
    for e, r in s["edges"].items():
        print(f"tau_{e}_ps = {r['tau'] * 1e12:.4f}")
        print(f"tw_{e}_ps = {r['tw'] * 1e12:.6g}")
        print(f"dt_b_{e}_ps = {r['dt_b'] * 1e12:.6f}")
        print(f"floor_{e}_as = {r['floor'] * 1e18:.4g}")
        print(f"law_from_{e}_as = {r['delta_lo'] * 1e18:.4g}")
        print(f"heldout_tau_err_{e}_pct = {r['heldout_err_pct']:.3f}")
    if not s["metastability_written"]:
        print("NOTE: the held-out tau missed its bound; the metastability attributes were left out "
              "of the Liberty. List the cell and corner on signoff/pending with that error.")
    if s["liberty"]:
        print(f"liberty = {s['liberty']}")


def cmd_run(args) -> int:
    cfg = config.load(args.config)
    # the file as the user named it; the embedded default by its place in the repository
    label = args.config or "examples/default.toml (the embedded default)"
    pool = spice.executor(args.jobs)
    with tqdm(desc="ngspice runs", unit="run", file=sys.stderr) as bar:
        out = [characterise(cfg, c, k, pool, bar, out_root=Path(args.out), label=label)
               for c in cfg.cells for k in cfg.corners]
    pool.shutdown()
    for s in out:
        print_summary(s)
    return 0


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="settle-time", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    sub = ap.add_subparsers(dest="cmd", required=True)
    r = sub.add_parser("run", help="characterise, write Liberty, print tau and Tw")
    r.add_argument("config", nargs="?", help="TOML configuration (default: the embedded default)")
    r.add_argument("--jobs", type=int, default=None, help="ngspice runs at once (default: the cores this process may use)")
    r.add_argument("--out", default="liberty", help="folder of the Liberty files (default: liberty)")
    r.set_defaults(func=cmd_run)
    args = ap.parse_args(argv)
    return args.func(args)


if __name__ == "__main__":
    sys.exit(main())
