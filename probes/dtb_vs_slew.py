"""Probe: how far does the balance point dt_b move with the data slew? (review case "the
calculator cannot be accurate near balance at a slew between characterised ones")

sg13g2_dfrbp_1 at tt, data rising, clock slew 18.6 ps, data slews 18.6, 35 and 50 ps (20-80%),
5 fF on Q, thresholds from flow.thresholds, the solver options of balance.Setup. dt_b by
balance.search (coarse session, then the fine session to a 1e-18 s bracket, no floor sweep).
Reports dt_b at each slew, its change per ps of slew, and how far linear interpolation between
18.6 and 50 ps misses the 35 ps value.

Control: moving the data ramp's coarse start moves the solver's time grid and dt_b with it
(balance.py, FINE_RAIL). At each slew the fine search is repeated, warm, on coarse starts
SHIFTS away from its own (the fine path makes up the difference), to show how far dt_b moves
with the start alone; the interpolation miss means something only where it exceeds that.

    .venv/bin/python probes/dtb_vs_slew.py      (from the project root, PDK_ROOT set)

Run folders and result.json go to build/probes/dtb_vs_slew/.
"""
from __future__ import annotations

import hashlib
import json
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from settle_time import balance, cells, flow, kit, netlist, spice

SLEWS_PS = (18.6, 35.0, 50.0)
RESOLUTION = 1e-18
SHIFTS = (-500e-15, -250e-15, 250e-15, 500e-15)   # s, coarse-start moves of the control
WARM = 60e-15                                      # s, half-width of the control's warm bracket
ROOT = Path("build/probes/dtb_vs_slew")


def setup(data_slew: float) -> balance.Setup:
    corner = kit.corner("tt")
    return balance.Setup(cell=cells.cell("sg13g2_dfrbp_1"), corner=corner, edge="rise",
                         clock_slew=18.6e-12, data_slew=data_slew, load=5e-15,
                         header=str(flow.header_file(corner).resolve()),
                         netlist=str(netlist.write("sg13g2_dfrbp_1").resolve()),
                         **flow.thresholds(corner))


def dt_b(slew_ps: float) -> dict:
    s = setup(slew_ps * 1e-12)
    folder = ROOT / f"d{slew_ps:g}ps"
    srch = balance.search(s, folder, resolution=RESOLUTION, sweep=[])
    br = srch.bracket
    if not br.monotonic:
        raise balance.BalanceError(f"data slew {slew_ps} ps: outcome not monotonic (floor {br.floor:.3g} s)")
    shifted = {}
    for sh in SHIFTS:   # the same search on another coarse start (a 10 fs quantum: round to it)
        c = float(f"{srch.coarse_start + sh:.6g}")
        w = balance.search(s, folder, resolution=RESOLUTION, sweep=[], tstop=srch.tstop, coarse=c,
                           warm=(br.dt_b + WARM, br.dt_b - WARM), name=f"start{sh * 1e15:+.0f}fs")
        if not w.bracket.monotonic:
            raise balance.BalanceError(f"data slew {slew_ps} ps, start {c!r}: outcome not monotonic")
        shifted[f"{(c - srch.coarse_start) * 1e15:+.0f}"] = w.bracket.dt_b
    # the slew the deck applies: its 0-100% ramp on the femtosecond grid, times (hi - lo)
    return dict(slew_ps=slew_ps, applied_ps=s.rd * (s.slew_hi - s.slew_lo) * 1e12, dt_b=br.dt_b,
                bracket=br.floor, coarse_start=srch.coarse_start, tau_first=srch.tau_first,
                shifted=shifted, spread=max(list(shifted.values()) + [br.dt_b]) - min(list(shifted.values()) + [br.dt_b]))


def sources(files) -> dict:
    return {Path(f).name: hashlib.sha256(Path(f).read_bytes()).hexdigest()[:12] for f in files}


def main() -> None:
    files = [balance.__file__, spice.DECKS / "balance.sp", Path(__file__)]
    src = sources(files)
    with ThreadPoolExecutor(2) as pool:          # at most two ngspice processes at once
        res = list(pool.map(dt_b, SLEWS_PS))
    if sources(files) != src:
        raise RuntimeError("the sources changed during the run; run again")
    a, m, b = res
    x = lambda r: r["applied_ps"]
    per_ps = {f"{p['slew_ps']:g}-{q['slew_ps']:g}": (q["dt_b"] - p["dt_b"]) / (x(q) - x(p))
              for p, q in ((a, m), (m, b), (a, b))}
    w = (x(m) - x(a)) / (x(b) - x(a))
    lin = a["dt_b"] + w * (b["dt_b"] - a["dt_b"])
    # how far the miss could move if each dt_b were off by its whole start-shift spread
    bound = m["spread"] + (1 - w) * a["spread"] + w * b["spread"]
    s0 = setup(18.6e-12)
    out = dict(points=res, per_ps_s=per_ps, interp_35=lin, miss=m["dt_b"] - lin, miss_bound=bound, sources=src,
               options=dict(tmax=s0.tmax, reltol=s0.reltol, extra_options=s0.extra_options))
    (ROOT / "result.json").write_text(json.dumps(out, indent=1))
    print("| data slew (ps) | applied (ps) | dt_b (ps) | bracket (s) | dt_b on shifted starts - dt_b (fs) "
          "| spread (fs) |")
    print("|---|---|---|---|---|---|")
    for r in res:
        sh = ", ".join(f"{k} fs: {(v - r['dt_b']) * 1e15:+.2f}" for k, v in r["shifted"].items())
        print(f"| {r['slew_ps']:g} | {r['applied_ps']:.4f} | {r['dt_b'] * 1e12:.6f} | {r['bracket']:.3g} "
              f"| {sh} | {r['spread'] * 1e15:.2f} |")
    for k, v in per_ps.items():
        print(f"d dt_b / d slew, {k} ps: {v * 1e15:.3f} fs per ps")
    print(f"linear interpolation 18.6-50 ps at {x(m):.4f} ps: {lin * 1e12:.6f} ps; "
          f"measured minus interpolated: {out['miss'] * 1e15:.3f} fs "
          f"(+- {bound * 1e15:.2f} fs if each dt_b were off by its whole start-shift spread)")
    print("options: " + ", ".join(f"{k} {v}" for k, v in out["options"].items()))
    print("sources (sha256, 12 digits): " + ", ".join(f"{k} {v}" for k, v in src.items()))


if __name__ == "__main__":
    main()
