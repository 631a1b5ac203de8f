"""Probe: does the slope of tcq against ln(delta) change when the settling crosses a falling
clock edge? (review case "flip-flop MTBF uses the master latch's tau for the whole clock period")

sg13g2_dfrbp_1 at tt, data rising, clock and data slew 18.6 ps (20-80%), 5 fF on Q, thresholds
from flow.thresholds, the solver options of balance.Setup. Two clocks:
  plain    balance.Setup as it is: CLK stays high after the deciding edge t2;
  falling  the deciding pulse falls again, CLK's 50% crossings T_HIGH apart (its runs also
           write the master's net4 and the slave's net5).
Each finds its own dt_b by balance.search (coarse and fine sessions, resolution 1e-21 s, the floor
sweep), then runs fresh offsets dt_b + delta, delta = 1e-21 ... 1e-12 s five a decade, in one
balance.offsets_session. Three controls put the falling clock on the plain search's coarse start
(the same data-ramp start, so the same time grid): a warm balance.search, runs at that dt_b +
delta, and runs at the plain runs' own offsets, whose Q must match the plain runs wherever it
switched before CLK fell.

    .venv/bin/python probes/slave_tau.py      (from the project root, PDK_ROOT set)

Run folders and result.json go to build/probes/slave_tau/.
"""
from __future__ import annotations

import hashlib
import json
import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from settle_time import balance, cells, fit, flow, kit, netlist, spice

T_HIGH = 0.5e-9                      # s, CLK high time of the deciding pulse (50% to 50%)
TSTOP_AFTER_T2 = 6e-9                # s, tstop of the falling clock's sessions, after t2
DELTAS = [10.0 ** (i / 5) for i in range(-105, -59)]     # 1e-21 ... 1e-12 s
INTERNAL = ("net4", "net5")          # master and slave output nodes of the kit netlist
# Spans of delta the slopes are fitted over, chosen from the local slopes (see the report)
SPAN_DEEP = (6e-20, 1.01e-18)        # 100x the floor and up: Q resolves >= 0.95 ns after the fall
SPAN_MID = (1.5e-17, 2.6e-16)        # Q resolves 0.4 to 0.7 ns after the fall
ROOT = Path("build/probes/slave_tau")


class FallingClock(balance.Setup):
    """The deciding clock pulse falls again T_HIGH after it rose (50% to 50%); the runs also
    write the latch nodes (saving more vectors does not change the solution)."""

    def clk_pwl(self) -> str:
        start = self.t_fall_start
        base = super().clk_pwl()
        sep = ", " if "," in base else " "        # as the template takes the list
        xs = [float(x) for x in base.replace(",", " ").split()]
        pts = list(zip(xs[::2], xs[1::2]))
        hold = [t for t, _ in pts if t > start]   # a last point that holds the level, if any
        if any(t < 1e-6 for t in hold):
            raise RuntimeError(f"clock points after the falling edge: {hold}")
        pts = [p for p in pts if p[0] <= start] + [(start, self.vdd), (balance.fs(start + self.rc), 0.0)]
        pts += [(t, 0.0) for t in hold]
        return sep.join(f"{spice.num(t)}{sep}{spice.num(v)}" for t, v in pts)

    @property
    def t_fall_start(self) -> float:
        return balance.fs(self.t_clk + T_HIGH - (1 - self.in_th) * self.rc)

    def deck(self, **kw) -> str:
        text = super().deck(**kw)
        q = self.cell.q.lower()
        extra = "".join(f" v(xdut.{n})" for n in INTERNAL)
        for line in (f"save v(clk) v(d) v({q})", f"wrdata runs.txt v(clk) v(d) v({q})"):
            if line not in text:
                raise RuntimeError(f"balance.sp changed: no line {line!r}")
            text = text.replace(line, line + extra)
        return text


def setup(kind: type) -> balance.Setup:
    corner = kit.corner("tt")
    return kind(cell=cells.cell("sg13g2_dfrbp_1"), corner=corner, edge="rise",
                clock_slew=18.6e-12, data_slew=18.6e-12, load=5e-15,
                header=str(flow.header_file(corner).resolve()),
                netlist=str(netlist.write("sg13g2_dfrbp_1").resolve()), **flow.thresholds(corner))


def points(s: balance.Setup, folder: Path, recs: list, dt_b: float) -> list[dict]:
    """Per run: delta, outcome, tcq, when CLK fell, how often Q crossed, the latch nodes when
    CLK began to fall."""
    blocks = spice.read_wrdata(folder / "runs.txt")
    mid, q = s.vdd / 2, s.cell.q.lower()
    out = []
    for r in recs:
        b = blocks[r.k]
        t = b["time"]
        t_clk = spice.first_crossing(t, b["v(clk)"], mid, "rise", s.t2 - s.rc, "CLK")
        fall = spice.crossings(t, b["v(clk)"], mid, "fall")
        fall = fall[fall > t_clk]
        nq = sum(spice.crossings(t, b[f"v({q})"], s.out_th * s.vdd, d).size for d in ("rise", "fall"))
        p = dict(dt=r.dt, delta=r.dt - dt_b, outcome=r.outcome, tcq=r.tcq, q_crossings=int(nq),
                 fall=float(fall[0] - t_clk) if fall.size else None, nodes={})
        if isinstance(s, FallingClock):
            p["nodes"] = {n: float(np.interp(s.t_fall_start, t, b[f"v(xdut.{n})"])) for n in INTERNAL}
        out.append(p)
    return out


def own(s: balance.Setup, name: str, tstop: float | None) -> dict:
    """Search and fresh runs of one clock on its own coarse start."""
    srch = balance.search(s, ROOT / name, tstop=tstop)
    br = srch.bracket
    recs = balance.offsets_session(s, ROOT / name, [br.dt_b + d for d in DELTAS], srch.tstop,
                                   coarse=srch.coarse_start)
    return dict(dt_b=br.dt_b, floor=br.floor, monotonic=br.monotonic, coarse_start=srch.coarse_start,
                tstop=srch.tstop, tstop_after_t2=srch.tstop - s.t2,
                runs=len(srch.coarse) + len(srch.fine) + len(recs),
                wrong_side=sum((r.outcome == "new") != (r.dt > br.dt_b) for r in srch.fine),
                points=points(s, ROOT / name / "fit", recs, br.dt_b))


def control_search(s: FallingClock, plain: dict, tstop: float) -> dict:
    """The falling clock's dt_b on the plain search's coarse start: a warm search over
    +-49 fs about that start's own offset (well inside the fine path's range)."""
    base = s.dt_of(plain["coarse_start"], 0.0)
    srch = balance.search(s, ROOT / "falling_on_plain_start", warm=(base + 49e-15, base - 49e-15),
                          tstop=tstop, coarse=plain["coarse_start"], sweep=[])
    br = srch.bracket
    return dict(dt_b=br.dt_b, floor=br.floor, monotonic=br.monotonic, runs=len(srch.fine))


def control_offsets(s: FallingClock, plain: dict, tstop: float) -> list[dict]:
    """The falling clock at the plain runs' own offsets and coarse starts."""
    dts = [p["dt"] for p in plain["points"]]
    recs = balance.offsets_session(s, ROOT / "falling_on_plain_start", dts, tstop,
                                   coarse=plain["coarse_start"])
    return points(s, ROOT / "falling_on_plain_start" / "fit", recs, plain["dt_b"])


def control_law(s: FallingClock, plain: dict, ctrl: dict, tstop: float) -> list[dict]:
    """The falling clock at its own dt_b + DELTAS, on the plain search's coarse start."""
    recs = balance.offsets_session(s, ROOT / "falling_on_plain_start", [ctrl["dt_b"] + d for d in DELTAS],
                                   tstop, coarse=plain["coarse_start"], name="law")
    return points(s, ROOT / "falling_on_plain_start" / "law", recs, ctrl["dt_b"])


def slope_fit(pts: list[dict], span=(0.0, 1.0)) -> dict | None:
    """tau = -d tcq / d ln(delta), least squares over the points in span."""
    pts = [p for p in pts if span[0] <= p["delta"] <= span[1]]
    if len(pts) < 3:
        return None
    d, t = [p["delta"] for p in pts], [p["tcq"] for p in pts]
    a, b = fit.line(d, t)
    res = np.asarray(t) - (a + b * np.log(d))
    return dict(tau=-b, n=len(pts), delta_lo=min(d), delta_hi=max(d), rms=float(np.sqrt(np.mean(res ** 2))))


def sources() -> dict:
    """sha256 (first 12 digits) of the sources the runs depend on (they are being edited)."""
    files = [balance.__file__, spice.DECKS / "balance.sp", Path(__file__)]
    return {Path(f).name: hashlib.sha256(Path(f).read_bytes()).hexdigest()[:12] for f in files}


def main() -> None:
    src = sources()
    sp, sf = setup(balance.Setup), setup(FallingClock)
    tstop_f = sf.t2 + TSTOP_AFTER_T2
    with ThreadPoolExecutor(2) as pool:      # at most two ngspice processes at once
        jp, jf = pool.submit(own, sp, "plain", None), pool.submit(own, sf, "falling", tstop_f)
        plain, falling = jp.result(), jf.result()
        ja = pool.submit(control_search, sf, plain, tstop_f)
        jb = pool.submit(control_offsets, sf, plain, tstop_f)
        ctrl_search = ja.result()
        jc = pool.submit(control_law, sf, plain, ctrl_search, tstop_f)
        ctrl_pts, ctrl_law = jb.result(), jc.result()
    if sources() != src:
        raise RuntimeError(f"the sources changed during the run ({src} -> {sources()}); run again")
    new = lambda pts: [p for p in pts if p["outcome"] == "new"]
    pp = [p for p in new(plain["points"]) if p["delta"] >= 10 * plain["floor"]]
    knee = fit.knee([p["delta"] for p in pp], [p["tcq"] for p in pp])
    after = [p for p in new(falling["points"]) if p["tcq"] >= p["fall"]]
    after_c = [p for p in new(ctrl_law) if p["tcq"] >= p["fall"]]
    before = [p for p in new(falling["points"]) if p["tcq"] < p["fall"]]
    # control: plain and falling runs at the same offsets on the same start, Q before the fall
    same = [(a, b) for a, b in zip(plain["points"], ctrl_pts) if b["tcq"] is not None
            and a["tcq"] is not None and b["tcq"] < b["fall"]]
    fits = {"plain, method rule (10x floor .. knee)": slope_fit(pp, (0, knee))}
    for name, span in (("SPAN_DEEP", SPAN_DEEP), ("SPAN_MID", SPAN_MID)):
        fits[f"plain, {name}"] = slope_fit(new(plain["points"]), span)
        fits[f"falling, Q after the fall, {name}"] = slope_fit(after, span)
        fits[f"falling on the plain start, Q after the fall, {name}"] = slope_fit(after_c, span)
    fits["falling, Q before the fall, up to the plain knee"] = slope_fit(before, (0, knee))
    fits["falling, Q before the fall, all"] = slope_fit(before)
    out = dict(plain=plain, falling=falling, control_search=ctrl_search, control_points=ctrl_pts,
               control_law=ctrl_law, knee=knee, fits=fits, sources=src,
               options=dict(tmax=sp.tmax, reltol=sp.reltol, extra_options=sp.extra_options, **flow.thresholds(sp.corner)),
               control_before=dict(n=len(same), delta_lo=min((a["delta"] for a, _ in same), default=None),
                                   max_abs_diff=max((abs(a["tcq"] - b["tcq"]) for a, b in same), default=None)))
    (ROOT / "result.json").write_text(json.dumps(out, indent=1))
    report(out)


def report(out: dict) -> None:
    p, f, c = out["plain"], out["falling"], out["control_search"]
    for n, r in (("plain", p), ("falling", f)):
        print(f"{n}: dt_b = {r['dt_b'] * 1e12:.9f} ps, floor = {r['floor']:.3g} s, monotonic = "
              f"{r['monotonic']} ({r['wrong_side']} fine-session runs on the wrong side), "
              f"tstop - t2 = {r['tstop_after_t2'] * 1e9:.4g} ns, runs = {r['runs']}")
    print(f"falling on the plain start: dt_b = {c['dt_b'] * 1e12:.9f} ps, floor = {c['floor']:.3g} s, "
          f"monotonic = {c['monotonic']}, runs = {c['runs']}")
    print(f"dt_b(falling) - dt_b(plain): own starts {(f['dt_b'] - p['dt_b']) * 1e15:.4f} fs, "
          f"plain start {(c['dt_b'] - p['dt_b']) * 1e15:.4f} fs")
    cb = out["control_before"]
    print(f"control, same offsets and start, Q before the fall: {cb['n']} runs (delta >= "
          f"{cb['delta_lo']:.3g} s), max |tcq(falling) - tcq(plain)| = {cb['max_abs_diff'] * 1e15:.3g} fs")
    print("\n| delta (s, nominal) | plain | tcq (ps) | slope (ps) | falling | tcq (ps) | slope (ps) "
          "| Q vs CLK fall | Q crossings | net4, net5 at fall start (V) | falling, plain start | tcq (ps) | slope (ps) |")
    print("|---|---|---|---|---|---|---|---|---|---|---|---|---|")
    prev = {}

    def cells(n: str, x: dict) -> list[str]:      # outcome, tcq and the slope from the row above
        sl, q = "", prev.get(n)
        if x["tcq"] is not None and q and q["tcq"] is not None:
            sl = f"{-(x['tcq'] - q['tcq']) / math.log(x['delta'] / q['delta']) * 1e12:.2f}"
        prev[n] = x
        return [x["outcome"], f"{x['tcq'] * 1e12:.3f}" if x["tcq"] is not None else "-", sl]

    for d, a, b, cl in zip(DELTAS, p["points"], f["points"], out["control_law"]):
        side = "-" if b["tcq"] is None else ("before" if b["tcq"] < b["fall"] else "after")
        nodes = ", ".join(f"{b['nodes'][k]:.4f}" for k in INTERNAL)
        row = ([f"{d:.3g}"] + cells("plain", a) + cells("falling", b) + [side, str(b["q_crossings"]), nodes]
               + cells("control", cl))
        print("| " + " | ".join(row) + " |")
    print(f"\nplain knee (method rule) = {out['knee']:.3g} s")
    for k, x in out["fits"].items():
        print(f"tau, {k}: " + ("fewer than 3 points" if not x else
              f"{x['tau'] * 1e12:.2f} ps over {x['n']} points, delta {x['delta_lo']:.3g} .. "
              f"{x['delta_hi']:.3g} s, rms residual {x['rms'] * 1e12:.2f} ps"))
    print("options: " + ", ".join(f"{k} {v}" for k, v in out["options"].items()))
    print("sources (sha256, 12 digits): " + ", ".join(f"{k} {v}" for k, v in out["sources"].items()))


if __name__ == "__main__":
    main()
