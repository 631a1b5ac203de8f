"""Probe: can the slave segment be built from two short clock high times and hold at a third?
And how does its window move with the high time?

sg13g2_dfrbp_1, both data edges, at tt, ss and ff, the embedded default's slews and load. For each
edge the method (settle_time.method, clock held high) gives dt_b, tcq0, tau_m and Tw_m; then, for
five high times H = tcq0 + (6, 7.5, 9, 10.5, 12) tau_m, the deciding clock pulse falls after H and:
  - a warm balance search on the method's coarse start finds that clock's own dt_b;
  - fresh runs at dt_b + delta, five a decade from ten times the floor, give the settling time
    at the slave's storage node (balance.RESOLVED), as the method takes it;
  - the slave segment is fitted over the runs whose storage node resolves at least ten tau_m
    after the fall, where the local slope has settled (three tau_m, as first planned, still
    takes in the bend after the fall);
  - the last two runs of the search (new, keep) give the slave's divergence tau after the fall.
law.agreement compares the first two high times; law.build, when they agree, gives the law at the
third, whose error is taken on the third high time's own runs. With one tau_s for all high times
(the mean of the fits), each run past the bend gives the slave's window referred to the fall,
ln Tw_sf = ln delta + T_n / tau_m + (T - T_n) / tau_s; their mean shows how the window moves
with the high time, also where too few points remain for a fit.

    .venv/bin/python probes/slave_segment.py     (from the project root, PDK_ROOT set)

Run folders go to build/probes/slave_segment/, the figures to its result.json.
"""
from __future__ import annotations

import dataclasses
import json
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from settle_time import balance, cells, divergence, fit, flow, kit, law, method, netlist, spice

ROOT = Path("build/probes/slave_segment")
MULTIPLES = (6.0, 7.5, 9.0, 10.5, 12.0)    # H - tcq0 in units of tau_m
AFTER_FALL = 10                    # tau_m between the fall and the fitted resolutions
WARM = 40e-15                      # s, half-width of the warm start about the method's dt_b


def setup(corner: str, edge: str) -> balance.Setup:
    k = kit.corner(corner)
    return balance.Setup(cell=cells.cell("sg13g2_dfrbp_1"), corner=k, edge=edge,
                         clock_slew=18.6e-12, data_slew=18.6e-12, load=5e-15,
                         header=str(flow.header_file(k).resolve()),
                         netlist=str(netlist.write("sg13g2_dfrbp_1").resolve()), **flow.thresholds(k))


def slave_divergence(s: balance.Setup, folder: Path, pair: list[int], t_fall: float) -> float:
    """The slave's tau from the search's closest new and keep runs, after the clock's fall."""
    blocks = spice.read_wrdata(folder / "runs.txt")
    t, v1, v2 = divergence.differential([blocks[k] for k in pair], s.cell.slave, folder)
    after = t >= t_fall
    return divergence.rate(t[after], 0.5 * (v1 - v2)[after])[0]


def one_high(s: balance.Setup, m: method.EdgeResult, srch: balance.Search, high: float,
             folder: Path) -> dict:
    probe = dataclasses.replace(s, high=high, nodes=(s.cell.storage,) + tuple(s.cell.slave))
    tstop = s.t2 + high + 0.4e-9 + 1.8 * m.tau * max(0.0, math.log(m.tw / 1e-21) - (high - m.tcq0) / m.tau)
    w = balance.search(probe, folder, warm=(m.dt_b + WARM, m.dt_b - WARM), tstop=tstop,
                       coarse=srch.coarse_start, sweep=[], name="search")
    br = w.bracket
    pair = [next(r.k for r in w.fine if r.dt == br.dt_new), next(r.k for r in w.fine if r.dt == br.dt_keep)]
    tau_div = slave_divergence(probe, folder / "search", pair, probe.t_fall + probe.rc)
    grid = fit.grid(method.FLOOR_FACTOR * m.floor, 3e-13)
    recs = balance.offsets_session(probe, folder, [br.dt_b + g.delta for g in grid] + [s.dt_new],
                                   tstop, coarse=srch.coarse_start)
    ref = recs.pop()
    pts = [(r.dt - br.dt_b, r.tres - ref.tres, g.role) for g, r in zip(grid, recs)]
    t_fall = high - m.tcq0                                   # the fall, in settling time
    fitted = [(d, t) for d, t, role in pts if role == "fit" and t >= t_fall + AFTER_FALL * m.tau]
    held = [(d, t) for d, t, role in pts if role == "held" and t >= t_fall + AFTER_FALL * m.tau]
    out = dict(high=high, dt_b=br.dt_b, shift=br.dt_b - m.dt_b, floor=br.floor,
               monotonic=br.monotonic, tau_div=tau_div, runs=len(w.fine) + len(recs) + 1,
               points=pts, n_fit=len(fitted), n_held=len(held))
    if len(fitted) >= fit.MIN_FIT_POINTS and len(held) >= 2:
        tau_s, tw_s = fit.fit_law([d for d, _ in fitted], [m.tcq0 + t for _, t in fitted], m.tcq0)
        _, b = fit.line([d for d, _ in held], [t for _, t in held])
        out.update(tau_s=tau_s, tw_s=tw_s, tau_held=-b, held_err_pct=abs(-b - tau_s) / tau_s * 100)
    return out


def one_edge(corner: str, edge: str) -> dict:
    s = setup(corner, edge)
    folder = ROOT / corner / edge
    m = method.characterise_edge(s, folder / "method")
    srch = json.loads((folder / "method" / "result.json").read_text())["search"]
    search = balance.Search(coarse_start=srch["coarse_start"], tstop=srch["tstop"])
    highs = [m.tcq0 + a * m.tau for a in MULTIPLES]
    res = [one_high(s, m, search, balance.fs(h), folder / f"high{i + 1}") for i, h in enumerate(highs)]
    out = dict(corner=corner, edge=edge, master=m.to_json(), highs=res)
    taus = [r["tau_s"] for r in res if "tau_s" in r]
    tau_s = sum(taus) / len(taus)
    out["tau_s_mean"] = tau_s
    for r in res:
        t_n = r["high"] - m.tcq0
        est = [math.log(d) + t_n / m.tau + (t - t_n) / tau_s for d, t, _ in r["points"]
               if t >= t_n + AFTER_FALL * m.tau]
        r["tw_sf_points"] = len(est)
        if est:
            r["tw_sf_mean"] = math.exp(sum(est) / len(est))
            r["tw_sf_sd"] = float(np.std(est))
    fits = [(r["high"], r["tau_s"], r["tw_s"]) for r in res[:2] if "tau_s" in r]
    for a, b in ((1, 2), (0, 2)):
        if "tau_s" in res[a] and "tau_s" in res[b]:
            pair = [(r["high"], r["tau_s"], r["tw_s"]) for r in (res[a], res[b])]
            out[f"agree_{a + 1}{b + 1}_pct"] = law.agreement(pair, m.tau, m.tcq0)
    if len(fits) == 2:
        out["agree_tau_pct"], out["agree_tw_pct"] = law.agreement(fits, m.tau, m.tcq0)
        try:
            built = law.build(m.tau, m.tw, m.tcq0, fits, res[2]["high"])
            third = [(d, t) for d, t, role in res[2]["points"] if role == "held"
                     and t >= res[2]["high"] - m.tcq0 + AFTER_FALL * m.tau]
            errs = [abs(built.settling(d) - t) / (m.tcq0 + t) * 100 for d, t in third]
            out["third_err_pct"] = max(errs) if errs else None
        except law.LawError as e:
            out["build"] = str(e)
    return out


def main() -> int:
    jobs = [(c, e) for c in ("tt", "ss", "ff") for e in ("rise", "fall")]
    with ThreadPoolExecutor(max_workers=6) as pool:
        results = list(pool.map(lambda a: one_edge(*a), jobs))
    ROOT.mkdir(parents=True, exist_ok=True)
    (ROOT / "result.json").write_text(json.dumps(results, indent=1))
    for r in results:
        print(f"{r['corner']} {r['edge']}: tau_m {r['master']['tau'] * 1e12:.2f} ps "
              f"(divergence {r['master']['tau_div'] * 1e12:.2f} ps)")
        for h in r["highs"]:
            print(f"  H {h['high'] * 1e12:.0f} ps: dt_b shift {h['shift'] * 1e15:.4g} fs, "
                  f"tau_s {h.get('tau_s', math.nan) * 1e12:.2f} ps, held-out "
                  f"{h.get('held_err_pct', math.nan):.2f}%, divergence "
                  f"{(h['tau_div'] or math.nan) * 1e12:.2f} ps, {h['n_fit']} fitted, {h['n_held']} held; "
                  f"Tw_sf at tau_s {r['tau_s_mean'] * 1e12:.2f} ps: "
                  f"{h.get('tw_sf_mean', math.nan) * 1e12:.3f} ps from {h['tw_sf_points']} runs "
                  f"(sd of ln {h.get('tw_sf_sd', math.nan):.3f})")
        print(f"  agreement: tau_s {r.get('agree_tau_pct', math.nan):.2f}%, "
              f"Tw_sf {r.get('agree_tw_pct', math.nan):.2f}%; third: "
              f"{r.get('third_err_pct', r.get('build'))}")
        for key in ("agree_23_pct", "agree_13_pct"):
            if key in r:
                print(f"  high times {key[6]} and {key[7]}: tau_s {r[key][0]:.2f}%, Tw_sf {r[key][1]:.2f}%")
    return 0


if __name__ == "__main__":
    sys.exit(main())
