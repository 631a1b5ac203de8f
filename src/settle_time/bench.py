"""The sign-off bench of the metastability method: `python -m settle_time.bench CELL [CONFIG]`.

signoff runs it once a corner with SIGNOFF_HEADER (models, temperature, vdd), SIGNOFF_NETLIST
(the cells), SIGNOFF_DIR (its run folder), SIGNOFF_CORNER, SIGNOFF_VDD and SIGNOFF_TEMP set.
It runs the whole method for both data edges, with the master latch's divergence and the
convergence search at half the maximum timestep, then the calculator's held-out points
(settle_time.calcbench), and prints `name = value` lines; it exits non-zero when any
simulation fails.
"""
from __future__ import annotations

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import balance, calc, calcbench, cells as cl, config, flow, kit, liberty, method, pulse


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


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if not argv:
        raise SystemExit("usage: python -m settle_time.bench CELL [CONFIG]")
    cell = cl.cell(argv[0])
    cfg = config.load(argv[1] if len(argv) > 1 else None)
    corner = signoff_corner()
    name = corner.name
    header, netlist = signoff_files()
    folder = Path(env("SIGNOFF_DIR"))
    th = flow.thresholds(kit.corner(name))
    setups = {e: balance.Setup(cell=cell, corner=corner, edge=e, clock_slew=cfg.clock_slew,
                               data_slew=cfg.data_slew, load=cfg.load, header=header,
                               netlist=netlist, **th) for e in ("rise", "fall")}
    hdr = kit.liberty_header(name)
    i1, i2 = flow.delay_grid(hdr)

    # The master's curve past the floor is built, and half-step checked, at tt alone; at every
    # corner the committed curve is run again at a few points at its committed knob values
    # (design review DR25).
    deep = name == "tt"
    model = calc.read_model(calc.model_path(Path("liberty") / name / f"{cell.name}.lib"), cell.name)

    def edge(e: str, s: balance.Setup):
        r = method.characterise_edge(s, folder / "method" / e, True, deep=deep)
        got = model.edges[e]
        if not got.master_curve:
            raise SystemExit(f"settle_time.bench: the committed model at {name} has no master's "
                             f"curve for data {e}")
        again = pulse.recheck(s, folder / "recheck" / e, got.master_curve, got.dt_b, got.coarse_start)
        return r, calcbench.edge_bench(s, r, tabs, folder / "calc" / e, th), again

    with ThreadPoolExecutor(max_workers=2) as pool:
        tabs = calcbench.tables(cell, corner, i1, i2, header, netlist, folder / "calc" / "nldm",
                                pool, cfg.data_slew, th)
        futs = {e: pool.submit(edge, e, s) for e, s in setups.items()}
        both = {e: f.result() for e, f in futs.items()}
    res = {e: r for e, (r, _, _) in both.items()}
    for e, (_, (pts, calc_runs), _) in both.items():
        for p in pts:
            print(f"# calc {e} {p.name} {p.conditions}: delta {p.delta:.4g} s, {p.region}, "
                  f"calculator {p.calc * 1e12:.4f} ps, run {p.sim * 1e12:.4f} ps")
        for k, v in calcbench.figures(e, pts).items():
            print(f"{k} = {v}")
        print(f"calc_runs_{e} = {calc_runs}")
    # the committed Liberty's law at this corner, against the bench's own
    committed = liberty.read_metastability(Path("liberty") / name / f"{cell.name}.lib")
    for e, r in res.items():
        diff = max(abs(committed[f"tau_{e}"] - r.tau) / r.tau, abs(committed[f"tw_{e}"] - r.tw) / r.tw)
        print(f"committed_law_{e}_diff_pct = {diff * 100:.6g}")
        print(f"committed_dt_b_{e}_diff_as = {(committed[f'dt_b_{e}'] - r.dt_b) * 1e18:.6g}")
    for e, r in res.items():
        print(f"tau_{e}_ps = {r.tau * 1e12:.6g}")
        print(f"tw_{e}_ps = {r.tw * 1e12:.6g}")
        print(f"dt_b_{e}_ps = {r.dt_b * 1e12:.9g}")
        # printed only: CI's rebuild runs no half-step search, and committed files must match it
        print(f"dt_b_half_shift_{e}_as = {(r.dt_b_half - r.dt_b) * 1e18:.6g}")
        print(f"tcq0_{e}_ps = {r.tcq0 * 1e12:.6g}")
        print(f"floor_{e}_as = {r.floor * 1e18:.6g}")
        print(f"law_from_{e}_as = {r.delta_lo * 1e18:.6g}")
        print(f"knee_{e}_fs = {r.knee * 1e15:.6g}")
        print(f"tau_shift_{e}_pct = {r.tau_shift_pct:.6g}")
        print(f"heldout_tau_err_{e}_pct = {r.heldout_err_pct:.6g}")
        print(f"tau_div_{e}_ps = {r.tau_div * 1e12:.6g}")
        print(f"div_err_{e}_pct = {r.div_err_pct:.6g}")
        print(f"runs_{e} = {r.runs}")
        print(f"search_runs_{e} = {r.search_runs}")
        print(f"sweep_runs_{e} = {r.sweep_runs}")
    for e, r in res.items():
        if r.deep:
            d = r.deep
            for k in d["knobs"]:
                print(f"# pulse {k['index']} {e}: at {k['at'] * 1e12:.6g} ps, balance {k['balance']!r} A, "
                      f"{k['search_runs']} search runs, scale {k['scale']:.6g} s/A, floor {k['floor']:.4g} s")
            print(f"deep_heldout_err_{e}_of_bound_pct = {d['heldout_worst_pct']:.6g}")
            print(f"deep_heldout_tau_err_{e}_pct = {d['heldout_tau_worst_pct']:.6g}")
            print(f"deep_overlap_{e}_ps = {d['overlap_worst_ps']:.6g}")
            print(f"deep_calibration_{e}_ppm = {d['agreement_worst'] * 1e6:.6g}")
            # printed only: CI's rebuild runs no half-step search, and committed files must match it
            print(f"deep_tau_shift_{e}_pct = {r.tau_deep_shift_pct:.6g}")
            print(f"deep_tau_fit_range_{e}_ps = {d['tau_fit_range'] * 1e12:.6g}")
            print(f"deep_tau_deepest_{e}_ps = {d['tau_deep'] * 1e12:.6g}")
            print(f"deep_tau_deepest_half_{e}_ps = {r.tau_deep_half * 1e12:.6g}")
            print(f"deep_delta_{e}_s = {d['deepest'][0]:.6g}")
            print(f"deep_settling_{e}_ps = {d['deepest'][1] * 1e12:.6g}")
            print(f"deep_miss_{e}_ps = {d['miss_ps']:.6g}")
            print(f"deep_window_ratio_{e} = {d['window_ratio']:.6g}")
            print(f"deep_runs_{e} = {d['runs']}")
    for e, (_, _, again) in both.items():
        print(f"committed_deep_heldout_err_{e}_of_bound_pct = {again['heldout_pct']:.6g}")
        print(f"committed_deep_heldout_tau_err_{e}_pct = {again['heldout_tau_pct']:.6g}")
        print(f"committed_deep_overlap_{e}_ps = {again['overlap_ps']:.6g}")
        print(f"committed_deep_runs_{e} = {again['runs']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
