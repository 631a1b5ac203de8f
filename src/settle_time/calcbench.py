"""The calculator against direct ngspice runs at held-out offsets, for the sign-off bench.

Held-out offsets lie half a lattice step off the fit's grid and the curves' nodes.
"""
from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

from . import balance, calc, fit

HALF = 10 ** (0.5 / fit.PER_DECADE)     # half a lattice step of the fit's grid

# unseen conditions, all three at once: between the method's 18.6 ps, 18.6 ps and 5 fF and the
# tables' next grid values, 96.6 ps and 23.4 fF
UNSEEN_CLOCK_SLEW = 30e-12
UNSEEN_DATA_SLEW = 27e-12
UNSEEN_LOAD = 12e-15


class CalcBenchError(RuntimeError):
    pass


def half_lattice(x: float) -> float:
    """The point half a lattice step above the lattice point nearest below x."""
    i = math.floor(fit.PER_DECADE * math.log10(x) + 1e-9)
    return 10 ** ((i + 0.5) / fit.PER_DECADE)


def points(e: calc.Edge, top: float) -> list[tuple[str, float]]:
    """Held-out offsets at the characterised conditions, by region; none past top."""
    lo, knee, far = e.offset[0][0], e.pushout[0][0], e.far
    deep = far * 10 * HALF
    if deep > top:
        deep = half_lattice(top) / HALF ** 2
    out = [("law_low", lo * HALF), ("law_mid", half_lattice(math.sqrt(lo * knee))),
           ("law_last", knee / HALF), ("pushout_first", knee * HALF),
           ("pushout_mid", half_lattice(math.sqrt(knee * far))), ("pushout_last", far / HALF),
           ("nldm_first", far * HALF), ("nldm_deep", deep)]
    seen, keep = set(), []
    for name, d in out:
        k = round(math.log10(d) * 1000)
        if k not in seen:
            seen.add(k)
            keep.append((name, d))
    return keep


def unseen_points(e: calc.Edge) -> list[tuple[str, float]]:
    lo, knee, far = e.offset[0][0], e.pushout[0][0], e.far
    return [("unseen_law", half_lattice(math.sqrt(lo * knee) * 10)),
            ("unseen_pushout", half_lattice(math.sqrt(knee * far))),
            ("unseen_nldm", far * HALF)]


@dataclass
class Point:
    name: str
    conditions: str
    delta: float              # s, from the calculator's dt_b
    region: str
    calc: float               # s
    sim: float                # s
    runs: int = 0

    @property
    def error(self) -> float:
        return self.calc - self.sim

    @property
    def of_bound(self) -> float:
        return abs(self.error) / calc.bound(self.sim)


def direct(s: balance.Setup, folder: Path, dts: list[float], tstop: float, coarse: float,
           name: str) -> list[float]:
    """Q's clock-to-Q of fresh runs at the offsets dts; each must take the new value."""
    recs = balance.offsets_session(s, folder, dts, tstop, coarse=coarse, name=name)
    out = []
    for dt, r in zip(dts, recs):
        if r.outcome != "new" or r.tcq is None:
            raise CalcBenchError(f"{folder}/{name}: the run at dt {dt!r} s kept the old value")
        out.append(r.tcq)
    return out


def figures(edge: str, pts: list[Point], unseen: bool = True) -> dict[str, str]:
    """The bench's printed lines for one edge; without unseen, the points at the characterised
    conditions alone."""
    if not pts:
        raise CalcBenchError(f"{edge}: no held-out points")
    out = {f"calc_err_{edge}_of_bound_pct": f"{max(p.of_bound for p in pts) * 100:.6g}",
           f"calc_points_{edge}": str(len(pts))}
    for region in ("law", "pushout", "nldm"):
        sel = [p for p in pts if p.region == region]
        if not sel:
            raise CalcBenchError(f"{edge}: no held-out point fell in the {region} region")
        w = max(sel, key=lambda p: abs(p.error))
        out[f"calc_err_{edge}_{region}_ps"] = f"{w.error * 1e12:.6g}"
        out[f"calc_err_{edge}_{region}_pct"] = f"{w.error / w.sim * 100:.6g}"
    if not unseen:
        return out
    un = [p for p in pts if p.name.startswith("unseen")]
    if not un:
        raise CalcBenchError(f"{edge}: no point at the unseen conditions")
    w = max(un, key=lambda p: abs(p.error))
    out[f"calc_err_{edge}_unseen_ps"] = f"{w.error * 1e12:.6g}"
    out[f"calc_err_{edge}_unseen_pct"] = f"{w.error / w.sim * 100:.6g}"
    return out
