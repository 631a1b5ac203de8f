"""Clock-to-Q and clear-arc delay and slew tables (NLDM) from direct ngspice runs, one run a
slew and load point.

Delays are input threshold to output threshold; slews are between the library's slew
thresholds, all read from the shipped header. Each point is one run with the same load on every
output (cells.loads). A clock-to-Q run gives both edges of the output of its table; a clear run
gives both outputs in each of the four side states of CLK and D.
"""
from __future__ import annotations

from concurrent.futures import Executor
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from . import balance, cells as cl, kit, netlist as nl, spice, table
from .cells import Cell

KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


class NldmError(RuntimeError):
    pass


@dataclass(kw_only=True)
class Solver:
    """What every direct run takes beside its own conditions: reltol, the timestep limit
    (default: a tenth of the measured input's ramp, 2 to 20 ps), and the library's thresholds
    as shares of the swing."""
    reltol: float = 1e-6
    slew_lo: float = 0.2
    slew_hi: float = 0.8
    in_th: float = 0.5
    out_th: float = 0.5
    tmax_s: float | None = None

    @property
    def vdd(self):
        return self.corner.vdd

    def tmax_for(self, ramp: float) -> float:
        return self.tmax_s if self.tmax_s else max(2e-12, min(20e-12, ramp / 10))


@dataclass
class Point(Solver):
    cell: Cell
    corner: kit.Corner
    clock_slew: float      # s
    load: float            # F
    out: str               # the loaded output pin, e.g. Q or Q_N
    header: str
    netlist: str
    data_slew: float = 18.6e-12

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
        # D = 0 for the first edge, 1 for the second, 0 for the third. It moves a quarter
        # period after each edge, at least 0.5 ns after CLK's 50% crossing and so past the hold
        # time, but from a clock slew of 0.64 ns on still inside the clock's rising ramp.
        v, rd, P = self.vdd, self.rd, self.period
        e = self.edges()
        pts = [(0.0, 0.0), (e[0] + P / 4, 0.0), (e[0] + P / 4 + rd, v),
               (e[1] + P / 4, v), (e[1] + P / 4 + rd, 0.0)]
        return " ".join(f"{spice.num(balance.fs(t))} {spice.num(x)}" for t, x in pts)

    def tmax(self) -> float:
        return self.tmax_for(self.rc)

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
    slowest: dict = field(default_factory=dict)     # clear arcs: {(out, i, j): side state}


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
        idx1, idx2 = table.split(idx1, idx2, failing)
    raise AssertionError("unreachable")


# Clear arcs (RESET_B falling to Q falling and Q_N rising)

FAST = 10e-12           # ramp of every edge but the measured RESET_B fall
RAIL = 0.01             # share of the supply within which an output counts as at its rail
SIDE_STATES = {"CLK=0 D=0": (0, 0), "CLK=0 D=1": (0, 1), "CLK=1 D=0": (1, 0), "CLK=1 D=1": (1, 1)}


@dataclass
class Segment:
    state: str
    clk: int
    d: int
    start: float
    release: float      # RESET_B rises
    clock: float        # CLK rises with D = 1, loading 1
    side: float         # D, then CLK, go to the side state
    asserted: float     # RESET_B starts its measured fall
    end: float          # outputs checked at their rails; CLK falls


@dataclass
class ResetPoint(Solver):
    cell: Cell
    corner: kit.Corner
    reset_slew: float      # s
    load: float            # F, on every output
    header: str
    netlist: str

    @property
    def ramp(self):
        return self.reset_slew / (self.slew_hi - self.slew_lo)

    @property
    def settle(self):
        return 1e-9 + 15e3 * self.load      # 15 ns per pF of load

    def outs(self) -> list[str]:
        return [self.cell.q] + ([self.cell.qn] if self.cell.qn else [])

    def segments(self) -> list[Segment]:
        out, t = [], 0.0
        for state, (clk, d) in SIDE_STATES.items():
            release = t + 0.2e-9
            clock = release + 0.5e-9
            side = clock + self.settle
            asserted = side + 1.3e-9
            end = asserted + self.ramp + self.settle
            out.append(Segment(state, clk, d, t, release, clock, side, asserted, end))
            t = end + 0.2e-9
        return out

    def tstop(self) -> float:
        return self.segments()[-1].end + 0.2e-9

    def tmax(self) -> float:
        return self.tmax_for(self.ramp)

    def _pwl(self, start: int, changes) -> str:
        v = self.vdd
        pts, level = [(0.0, start * v)], start
        for t, ramp, new in sorted(changes):
            if new != level:
                pts += [(t, level * v), (t + ramp, new * v)]
                level = new
        return " ".join(f"{spice.num(balance.fs(t))} {spice.num(x)}" for t, x in pts)

    def clk_pwl(self) -> str:
        changes = []
        for s in self.segments():
            changes += [(s.clock, FAST, 1), (s.side + 0.3e-9, FAST, s.clk), (s.end, FAST, 0)]
        return self._pwl(0, changes)

    def d_pwl(self) -> str:
        changes = []
        for s in self.segments():
            changes += [(s.start, FAST, 1), (s.side, FAST, s.d)]
        return self._pwl(1, changes)

    def clear_pwl(self) -> str:
        changes = []
        for s in self.segments():
            changes += [(s.release, FAST, 1), (s.asserted, self.ramp, 0)]
        return self._pwl(0, changes)

    def deck(self) -> str:
        c = self.cell
        if not c.clear:
            raise NldmError(f"{c.name} has no clear pin")
        held = replace(c, ties={p: v for p, v in c.ties.items() if p != c.clear})
        return spice.render(
            "reset_arc.sp", cell=c.name, header=self.header, netlist=self.netlist,
            ties=cl.ties(held), clear=c.clear.lower(), clk_pwl=self.clk_pwl(),
            d_pwl=self.d_pwl(), clear_pwl=self.clear_pwl(),
            pins=" ".join(cl.nodes(c, nl.ports_in(self.netlist, c.name))),
            loads=cl.loads(c, spice.num(self.load)), options=f"reltol={self.reltol!r}",
            outs=" ".join(f"v({o.lower()})" for o in self.outs()), tstep=spice.num(self.tmax()),
            tstop=spice.num(balance.end_time(self.tstop())), tmax=spice.num(self.tmax()))

    def folder_name(self) -> str:
        return f"s{self.reset_slew * 1e12:.4f}ps_c{self.load * 1e15:.4f}fF"


def reset_values(p: ResetPoint, block: dict, deck) -> dict:
    """Delay and slew of each output in each side state: {state: {out: (delay, slew)}}. Q
    falls and Q_N rises; delays run from RESET_B's falling threshold crossing."""
    clear = f"v({p.cell.clear.lower()})"
    names = [clear] + [f"v({o.lower()})" for o in p.outs()]
    missing = [n for n in ["time"] + names if n not in block]
    if missing:
        raise NldmError(f"ngspice run {deck}: {', '.join(missing)} missing")
    t, v_clear = block["time"], block[clear]
    lo, hi, vdd = p.slew_lo * p.vdd, p.slew_hi * p.vdd, p.vdd
    if t[-1] < p.segments()[-1].end:
        raise NldmError(f"ngspice run {deck}: the transient stopped at {t[-1]:.6g} s")
    out = {}
    for s in p.segments():
        t_in = spice.first_crossing(t, v_clear, p.in_th * vdd, "fall", s.asserted,
                                    p.cell.clear, deck)
        if t_in > s.asserted + p.ramp:
            raise NldmError(f"ngspice run {deck}: {p.cell.clear} fall of {s.state} not where "
                            f"it was placed")
        out[s.state] = {}
        for o in p.outs():
            v = block[f"v({o.lower()})"]
            rises = o != p.cell.q
            before, after = (0.0, vdd) if rises else (vdd, 0.0)
            for when, level, what in ((s.asserted, before, "before"), (s.end, after, "after")):
                if abs(float(np.interp(when, t, v)) - level) > RAIL * vdd:
                    raise NldmError(f"ngspice run {deck}: {o} is not at its rail {what} the "
                                    f"clear in {s.state} (at {when:.6g} s)")
            direction = "rise" if rises else "fall"
            t_mid = spice.first_crossing(t, v, p.out_th * vdd, direction, s.asserted, o, deck)
            if rises:
                t_a = spice.first_crossing(t, v, lo, "rise", s.asserted, o, deck)
                t_b = spice.first_crossing(t, v, hi, "rise", t_a, o, deck)
            else:
                t_a = spice.first_crossing(t, v, hi, "fall", s.asserted, o, deck)
                t_b = spice.first_crossing(t, v, lo, "fall", t_a, o, deck)
            if max(t_mid, t_b) > s.end:
                raise NldmError(f"ngspice run {deck}: {o} switched after the end of {s.state}")
            out[s.state][o] = (t_mid - t_in, t_b - t_a)
    return out


def measure_reset(p: ResetPoint, folder: Path) -> dict:
    """One run of the four side states: {state: {out: (delay, slew)}}."""
    run = spice.run(p.deck(), folder / p.folder_name())
    blocks = spice.read_wrdata(run.file("runs.txt"))
    if len(blocks) != 1:
        raise NldmError(f"ngspice run {run.deck}: expected one data block, found {len(blocks)}")
    return reset_values(p, blocks[0], run.deck)


SLEW_RULES = ("slowest", "greatest")


def slowest(by_state: dict, out: str, slew_rule: str = "slowest") -> tuple[str, float, float]:
    """The side state of the greatest delay of one output, with that delay and a slew: the same
    state's (slowest) or the greatest of all the states (greatest). A tie goes to the state
    listed first."""
    if slew_rule not in SLEW_RULES:
        raise ValueError(f"slew rule {slew_rule!r} is not one of {', '.join(SLEW_RULES)}")
    state = max(by_state, key=lambda s: by_state[s][out][0])
    delay, slew = by_state[state][out]
    if slew_rule == "greatest":
        slew = max(v[out][1] for v in by_state.values())
    return state, delay, slew


def states_at(by_state: dict, clock_level: int | None) -> dict:
    """The side states with CLK at clock_level (all of them for None)."""
    if clock_level is None:
        return by_state
    if clock_level not in (0, 1):
        raise ValueError(f"clock level {clock_level!r} is not 0 or 1")
    out = {s: v for s, v in by_state.items() if SIDE_STATES[s][0] == clock_level}
    if not out:
        raise NldmError(f"no side state with CLK = {clock_level} among {sorted(by_state)}")
    return out


def reset_tables(cell: Cell, corner: kit.Corner, index_1: list[float], index_2: list[float],
                 header: str, netlist: str, folder: Path, pool: Executor, progress=None,
                 plan=None, thresholds: dict | None = None, slew_rule: str = "slowest",
                 clock_level: int | None = None) -> Tables:
    """Clear-arc tables of RESET_B's fall on the template's grid, refined as refined_tables
    does: index_1 is RESET_B's transition, index_2 the load on every output. Each delay is the
    slowest of the four side states, which Tables.slowest names; each slew is that state's or,
    with slew_rule "greatest", the greatest of the four.

    Note that the slowest state's slew jumps where the slowest state changes (Q_N of
    sg13g2_dfrbp_1 at 1 fF: 35.7 ps with CLK low, 25.0 ps with CLK high, at equal delays), so
    with "slowest" a table can fail to refine there. With clock_level 0 or 1 only the side
    states with CLK at that level count, as for an arc whose `when` is !CLK or CLK."""
    if not cell.clear:
        raise NldmError(f"{cell.name} has no clear pin")
    if slew_rule not in SLEW_RULES:
        raise ValueError(f"slew rule {slew_rule!r} is not one of {', '.join(SLEW_RULES)}")
    outs = [cell.q] + ([cell.qn] if cell.qn else [])
    kinds = {cell.q: ("cell_fall", "fall_transition")}
    if cell.qn:
        kinds[cell.qn] = ("cell_rise", "rise_transition")
    th = thresholds or {}
    idx1, idx2 = sorted(index_1), sorted(index_2)
    cache: dict[tuple, dict] = {}

    def ensure(keys):
        new = list(dict.fromkeys(k for k in keys if k not in cache))
        if plan:
            plan(len(new))
        todo = {k: pool.submit(measure_reset, ResetPoint(cell, corner, k[0], k[1], header,
                                                         netlist, **th), folder)
                for k in new}
        for k, fut in todo.items():
            cache[k] = fut.result()
            if progress:
                progress(1)

    for rnd in range(MAX_ROUNDS + 1):
        nodes = [(s, c) for s in idx1 for c in idx2]
        centres = [((idx1[i] + idx1[i + 1]) / 2, (idx2[j] + idx2[j + 1]) / 2)
                   for i in range(len(idx1) - 1) for j in range(len(idx2) - 1)]
        ensure(nodes + centres)
        pick = {k: {o: slowest(states_at(cache[k], clock_level), o, slew_rule) for o in outs}
                for k in nodes + centres}
        vals = {o: {kind: np.array([[pick[(s, c)][o][n + 1] for c in idx2] for s in idx1])
                    for n, kind in enumerate(kinds[o])} for o in outs}
        worst: dict = {}
        failing = []
        for o in outs:
            for i in range(len(idx1) - 1):
                for j in range(len(idx2) - 1):
                    s1, s2 = (idx1[i] + idx1[i + 1]) / 2, (idx2[j] + idx2[j + 1]) / 2
                    for n, kind in enumerate(kinds[o]):
                        m = _miss(table.bilinear(idx1, idx2, vals[o][kind], s1, s2),
                                  pick[(s1, s2)][o][n + 1])
                        worst[(o, kind)] = max(worst.get((o, kind), 0.0), m)
                        if m * 100 > TARGET_PCT:
                            failing.append((i, j))
        if not failing:
            states = {(o, i, j): pick[(s, c)][o][0] for o in outs
                      for i, s in enumerate(idx1) for j, c in enumerate(idx2)}
            return Tables(idx1, idx2, vals, worst, len(cache), states)
        if rnd == MAX_ROUNDS:
            w = max(worst.items(), key=lambda kv: kv[1])
            raise NldmError(f"{cell.name} at {corner.name}: clear arc {w[0][0]} {w[0][1]} still "
                            f"misses by {w[1] * 100:.2f}% between grid points after "
                            f"{MAX_ROUNDS} rounds")
        idx1, idx2 = table.split(idx1, idx2, failing)
    raise AssertionError("unreachable")
