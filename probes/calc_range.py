"""Probe: does the calculator hold its bound at conditions far from the characterised ones?

sg13g2_dfrbp_1 at tt, from the committed model (liberty/tt/sg13g2_dfrbp_1.calc.json). At each
of the conditions below, for both data edges, the calculator's own fresh search (calc.Searcher)
gives dt_b and Tw, and direct runs at the sign-off bench's unseen offsets (calcbench.unseen_points,
one each in the law, the pushout curve and the far region) are compared with its answer.

    .venv/bin/python probes/calc_range.py      (from the project root, PDK_ROOT set)

Run folders go to build/probes/calc_range/.
"""
from __future__ import annotations

from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from settle_time import balance, calc, calcbench, cells, flow, kit, netlist

ROOT = Path("build/probes/calc_range")
# (clock slew, data slew, load): slow data, slow clock, a heavy load
CONDITIONS = [(18.6e-12, 96.6e-12, 5e-15), (18.6e-12, 500e-12, 5e-15),
              (500e-12, 18.6e-12, 5e-15), (18.6e-12, 18.6e-12, 100e-15)]


def one(model, header, net, th, edge, cs, ds, load):
    corner, cell = model.corner, model.cell
    e = model.edges[edge]
    s = balance.Setup(cell=cell, corner=corner, edge=edge, clock_slew=cs, data_slew=ds,
                      load=load, header=header, netlist=net, **th)
    searcher = calc.Searcher(model, ROOT / "search", header, net, th)
    c = calc.Conditions(cs, ds, load)
    bal = searcher(edge, c, calc.SEARCH_RES)
    pts = calcbench.unseen_points(e)
    dts = [bal.dt_b + d * bal.tw / e.tw for _, d in pts]
    sims = calcbench.direct(s, ROOT / edge / c.key(), dts, bal.tstop, bal.coarse_start, "direct")
    rows = []
    for (name, _), dt, sim in zip(pts, dts, sims):
        a = calc.delay(model, edge, dt, load, cs, ds, searcher=searcher)
        rows.append(f"| {edge} | {cs * 1e12:g} | {ds * 1e12:g} | {load * 1e15:g} | "
                    f"{bal.dt_b * 1e12:.3f} | {bal.tw * 1e12:.3f} | {a.region} | {a.delta:.3g} | "
                    f"{a.tcq * 1e12:.2f} | {sim * 1e12:.2f} | "
                    f"{abs(a.tcq - sim) / calc.bound(sim) * 100:.1f} |")
    return rows


def main() -> int:
    corner = kit.corner("tt")
    cell = cells.cell("sg13g2_dfrbp_1")
    model = calc.read_model("liberty/tt/sg13g2_dfrbp_1.calc.json", cell.name)
    th = flow.thresholds(corner)
    header = str(flow.header_file(corner).resolve())
    net = str(netlist.write(cell.name).resolve())
    cases = [(edge, *c) for edge in ("rise", "fall") for c in CONDITIONS]
    print("| edge | clock slew (ps) | data slew (ps) | load (fF) | dt_b (ps) | Tw (ps) | region "
          "| delta (s) | calculator (ps) | ngspice (ps) | error, % of bound |")
    print("|---|---|---|---|---|---|---|---|---|---|---|")
    with ThreadPoolExecutor(6) as pool:
        for rows in pool.map(lambda a: one(model, header, net, th, *a), cases):
            print("\n".join(rows), flush=True)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
