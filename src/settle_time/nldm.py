"""Clock-to-Q delay and slew tables (NLDM) from direct ngspice runs, one run a slew and load point.

Delays are CLK threshold to Q threshold; slews are between the library's slew thresholds,
all read from the shipped header. Each point is one run with the same load on every output
(cells.loads); that run gives both edges of the output of its table.
"""
from __future__ import annotations

from concurrent.futures import Executor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import balance, cells as cl, kit, netlist as nl, spice, table
from .cells import Cell

KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


class NldmError(RuntimeError):
    pass


@dataclass
class Point:
    cell: Cell
    corner: kit.Corner
    clock_slew: float      # s
    load: float            # F
    out: str               # the loaded output pin, e.g. Q or Q_N
    header: str
    netlist: str
    data_slew: float = 18.6e-12
    reltol: float = 1e-6
    slew_lo: float = 0.2
    slew_hi: float = 0.8
    in_th: float = 0.5
    out_th: float = 0.5

    @property
    def vdd(self):
        return self.corner.vdd

    @property
    def rc(self):
        return self.clock_slew / (self.slew_hi - self.slew_lo)

    @property
    def rd(self):
        return self.data_slew / (self.slew_hi - self.slew_lo)

    @property
    def period(self):
        # clock ramps, data ramp, and room for Q to settle at the largest load and slew
        return 2 * self.rc + self.rd + 2.0e-9 + 8e3 * self.load   # 8 ns per pF of load

    def edges(self) -> list[float]:
        """Start times of the three rising clock edges."""
        t0 = 0.1e-9
        return [t0 + k * self.period for k in range(3)]

    def clk_pwl(self) -> str:
        v, rc, P = self.vdd, self.rc, self.period
        pts = [(0.0, 0.0)]
        for t in self.edges():
            pts += [(t, 0.0), (t + rc, v), (t + P / 2, v), (t + P / 2 + rc, 0.0)]
        return " ".join(f"{spice.num(balance.fs(t))} {spice.num(x)}" for t, x in pts)

    def d_pwl(self) -> str:
        # D = 0 for the first edge, 1 for the second, 0 for the third; it moves a quarter
        # period after each edge, while the clock is high and the master latch holds.
        v, rd, P = self.vdd, self.rd, self.period
        e = self.edges()
        pts = [(0.0, 0.0), (e[0] + P / 4, 0.0), (e[0] + P / 4 + rd, v),
               (e[1] + P / 4, v), (e[1] + P / 4 + rd, 0.0)]
        return " ".join(f"{spice.num(balance.fs(t))} {spice.num(x)}" for t, x in pts)

    tmax_s: float | None = None

    def tmax(self) -> float:
        return self.tmax_s if self.tmax_s else max(2e-12, min(20e-12, self.rc / 10))

    def deck(self) -> str:
        c = self.cell
        outs = [c.q] + ([c.qn] if c.qn else [])
        if self.out not in outs:
            raise NldmError(f"{self.out} is not an output of {c.name}")
        return spice.render(
            "clock_to_q.sp", cell=c.name, out=self.out.lower(), header=self.header,
            netlist=self.netlist, ties=cl.ties(c), clk_pwl=self.clk_pwl(), d_pwl=self.d_pwl(),
            pins=" ".join(cl.nodes(c, nl.ports_in(self.netlist, c.name))), loads=cl.loads(c, spice.num(self.load)),
            options=f"reltol={self.reltol!r}", q=c.q.lower(),
            outs=" ".join(f"v({o.lower()})" for o in outs), tstep=spice.num(self.tmax()),
            tstop=spice.num(balance.end_time(self.edges()[2] + self.period)), tmax=spice.num(self.tmax()))

    def folder_name(self) -> str:
        return f"{self.out}_s{self.clock_slew * 1e12:.4f}ps_c{self.load * 1e15:.4f}fF"


def measure(p: Point, folder: Path) -> dict:
    """Delays and slews of the loaded output at both of its edges: {kind: seconds}."""
    run = spice.run(p.deck(), folder / p.folder_name())
    blocks = spice.read_wrdata(run.file("runs.txt"))
    if len(blocks) != 1:
        raise NldmError(f"ngspice run {run.deck}: expected one data block, found {len(blocks)}")
    b = blocks[0]
    name = f"v({p.out.lower()})"
    if name not in b or "v(clk)" not in b:
        raise NldmError(f"ngspice run {run.deck}: {name} or v(clk) missing")
    t, clk, v = b["time"], b["v(clk)"], b[name]
    e = p.edges()
    rises = p.out == p.cell.q      # Q rises at the second edge; Q_N falls there
    out = {}
    for k, direction in ((1, "rise" if rises else "fall"), (2, "fall" if rises else "rise")):
        t_clk = spice.first_crossing(t, clk, p.in_th * p.vdd, "rise", e[k], "CLK", run.deck)
        if t_clk > e[k] + p.rc:
            raise NldmError(f"ngspice run {run.deck}: CLK edge {k} not where it was placed")
        t_mid = spice.first_crossing(t, v, p.out_th * p.vdd, direction, t_clk, p.out, run.deck)
        if t_mid > e[k] + p.period / 2:
            raise NldmError(f"ngspice run {run.deck}: {p.out} switched after the clock fell")
        lo, hi = p.slew_lo * p.vdd, p.slew_hi * p.vdd
        if direction == "rise":
            t_a = spice.first_crossing(t, v, lo, "rise", t_clk - p.rc - 1e-12, p.out, run.deck)
            t_b = spice.first_crossing(t, v, hi, "rise", t_a, p.out, run.deck)
        else:
            t_a = spice.first_crossing(t, v, hi, "fall", t_clk - p.rc - 1e-12, p.out, run.deck)
            t_b = spice.first_crossing(t, v, lo, "fall", t_a, p.out, run.deck)
        out[f"cell_{direction}"] = t_mid - t_clk
        out[f"{direction}_transition"] = t_b - t_a
    return out


TARGET_PCT = 3.0        # a cell centre must interpolate within this share of ngspice ...
TARGET_S = 1.5e-12      # ... or within this many seconds; below the 5% / 2 ps arc limits
MAX_ROUNDS = 4


@dataclass
class Tables:
    index_1: list[float]            # clock slews, s
    index_2: list[float]            # loads, F
    values: dict                    # {out: {kind: array}}
    centre_error: dict              # {(out, kind): worst relative error at cell centres}
    runs: int


def _miss(interp: float, sim: float) -> float:
    """How far an interpolated value misses: 0 within TARGET_S, else the relative error."""
    err = abs(interp - sim)
    return 0.0 if err <= TARGET_S else err / abs(sim)


def refined_tables(cell: Cell, corner: kit.Corner, index_1: list[float], index_2: list[float],
                   header: str, netlist: str, folder: Path, pool: Executor, progress=None,
                   data_slew: float = 18.6e-12, thresholds: dict | None = None,
                   plan=None) -> Tables:
    """Tables on the template's grid, with midpoints added wherever a cell centre, simulated,
    misses bilinear interpolation by more than TARGET_PCT (and TARGET_S). A centre that still
    misses after MAX_ROUNDS raises."""
    outs = [cell.q] + ([cell.qn] if cell.qn else [])
    th = thresholds or {}
    idx1, idx2 = sorted(index_1), sorted(index_2)
    cache: dict[tuple, dict] = {}

    def ensure(keys):
        if plan:
            plan(len({k for k in keys if k not in cache}))
        todo = {k: pool.submit(measure, Point(cell, corner, k[1], k[2], k[0], header, netlist,
                                              data_slew=data_slew, **th), folder)
                for k in keys if k not in cache}
        for k, fut in todo.items():
            cache[k] = fut.result()
            if progress:
                progress(1)

    for rnd in range(MAX_ROUNDS + 1):
        nodes = [(o, s, c) for o in outs for s in idx1 for c in idx2]
        centres = [(o, (idx1[i] + idx1[i + 1]) / 2, (idx2[j] + idx2[j + 1]) / 2)
                   for o in outs for i in range(len(idx1) - 1) for j in range(len(idx2) - 1)]
        ensure(nodes + centres)
        vals = {o: {k: np.array([[cache[(o, s, c)][k] for c in idx2] for s in idx1]) for k in KINDS}
                for o in outs}
        worst: dict = {}
        failing = []
        for o in outs:
            for i in range(len(idx1) - 1):
                for j in range(len(idx2) - 1):
                    s1, s2 = (idx1[i] + idx1[i + 1]) / 2, (idx2[j] + idx2[j + 1]) / 2
                    sim = cache[(o, s1, s2)]
                    for k in KINDS:
                        m = _miss(table.bilinear(idx1, idx2, vals[o][k], s1, s2), sim[k])
                        worst[(o, k)] = max(worst.get((o, k), 0.0), m)
                        if m * 100 > TARGET_PCT:
                            failing.append((i, j))
        if not failing:
            return Tables(idx1, idx2, vals, worst, len(cache))
        if rnd == MAX_ROUNDS:
            w = max(worst.items(), key=lambda kv: kv[1])
            raise NldmError(f"{cell.name} at {corner.name}: {w[0][0]} {w[0][1]} still misses by "
                            f"{w[1] * 100:.2f}% between grid points after {MAX_ROUNDS} rounds")
        rows: dict[int, int] = {}
        cols: dict[int, int] = {}
        for i, j in set(failing):
            rows[i] = rows.get(i, 0) + 1
            cols[j] = cols.get(j, 0) + 1
        split1, split2 = set(), set()
        for i, j in set(failing):
            if cols[j] >= rows[i]:
                split2.add(j)
            if rows[i] >= cols[j]:
                split1.add(i)
        idx1 = sorted(idx1 + [(idx1[i] + idx1[i + 1]) / 2 for i in split1])
        idx2 = sorted(idx2 + [(idx2[j] + idx2[j + 1]) / 2 for j in split2])
    raise AssertionError("unreachable")
