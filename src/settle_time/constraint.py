"""Setup, hold, recovery, removal and minimum pulse width tables, one ngspice session a table."""
from __future__ import annotations

import functools
import hashlib
import json
import math
from concurrent.futures import Executor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import balance, cells as cl, kit, netlist as nl, spice, table as tb
from .cells import Cell

PUSHOUT = 0.10          # the output's delay may grow by this share of its reference
GLITCH = 0.10           # removal: share of the swing the cleared output may move
RESOLUTION = 0.1e-12    # width of the final bracket about each table value, or
RELATIVE = 1e-4         # this share of the longer ramp, whichever is larger
                        # (reports/constraint_grid.md)
MAX_RUNS = 24           # runs a point, bracketing and refining together
FIRST_STEP = 20e-12     # the first point's trial step; later points start from their neighbours
WARM_STEP = 1e-12
PRIOR_STEP = 2e-12      # from a prior: the table's limit about a small value
STEP_SHARE = 0.1        # of the ramps' change from the neighbour, when nothing better is known
FAST = 10e-12           # full ramp of every edge that is not measured
MARGIN = 0.5e-9         # the reference offset leaves this much between the two edges' ramps
SETTLE = 1.0e-9         # simulated time after the last measured edge, for the reference run
SETTLE_DELAYS = 3       # and after it, this many reference delays
RELTOL = 1e-4           # reports/constraint_tolerance.md
TMAX = 5e-12            # at every point of a table alike (reports/constraint_grid.md)

# preamble: clear released, a 1 loaded where the check needs it, the data's level set
RELEASE = 0.2e-9
LOAD_D = 0.4e-9
LOAD_CLK = (0.6e-9, 0.9e-9)
PRESET_D = 1.1e-9
START = 1.3e-9


class ConstraintError(RuntimeError):
    pass


class NotBracketed(ConstraintError):
    pass


@dataclass(frozen=True)
class Check:
    name: str
    timing_type: str       # Liberty's timing_type
    role: str              # the constrained pin: data, clear or clock
    table: str             # rise_constraint or fall_constraint
    related: bool = True   # a related-pin transition (index_2); false for min_pulse_width


CHECKS = {c.name: c for c in (
    Check("setup_rise", "setup_rising", "data", "rise_constraint"),
    Check("setup_fall", "setup_rising", "data", "fall_constraint"),
    Check("hold_rise", "hold_rising", "data", "rise_constraint"),
    Check("hold_fall", "hold_rising", "data", "fall_constraint"),
    Check("recovery", "recovery_rising", "clear", "rise_constraint"),
    Check("removal", "removal_rising", "clear", "rise_constraint"),
    Check("width_clock_high", "min_pulse_width", "clock", "rise_constraint", related=False),
    Check("width_clock_low", "min_pulse_width", "clock", "fall_constraint", related=False),
    Check("width_clear_low", "min_pulse_width", "clear", "fall_constraint", related=False),
)}


# checks against the clock edge: the constrained input, the sign of its offset from the clock
# (before it for setup and recovery), the level it goes to, and Q's move
EDGES = {"setup_rise": ("data", -1, 1, "rise"), "setup_fall": ("data", -1, 0, "fall"),
         "hold_rise": ("data", 1, 1, "fall"), "hold_fall": ("data", 1, 0, "rise"),
         "recovery": ("clear", -1, 1, "rise"), "removal": ("clear", 1, 1, "low")}


def pin_of(cell: Cell, check: Check) -> str:
    pin = {"data": cell.data, "clear": cell.clear, "clock": cell.clock}[check.role]
    if not pin:
        raise ConstraintError(f"cell {cell.name} has no {check.role} pin for {check.name}")
    return pin


class Wave:
    """A piecewise-linear input: a start level and edges placed by their 50% crossings."""

    def __init__(self, vdd: float, level: int):
        self.vdd = vdd
        self.level = level
        self.points = [(0.0, level * vdd)]

    def _add(self, t: float, v: float) -> None:
        t = balance.fs(t)
        if t <= self.points[-1][0]:
            raise ConstraintError(f"edges overlap at {t:.6g} s")
        self.points.append((t, v))

    def edge(self, t50: float, ramp: float, level: int) -> None:
        if level == self.level:
            raise ConstraintError(f"an edge to the level the input has at {t50:.6g} s")
        self._add(t50 - ramp / 2, self.level * self.vdd)
        self._add(t50 + ramp / 2, level * self.vdd)
        self.level = level

    def pulse(self, t50: float, width: float, ramp: float) -> None:
        """Away from the present level and back, 50% to 50% apart by width. A pulse narrower
        than its ramp is a triangle with the same slopes, so both crossings stay in place."""
        base = self.level * self.vdd
        sign = 1 - 2 * self.level
        peak = min(1.0, 0.5 + width / (2 * ramp))
        up = t50 - ramp / 2 + peak * ramp
        end = t50 + width + ramp / 2
        self._add(t50 - ramp / 2, base)
        self._add(up, base + sign * peak * self.vdd)
        # the top needs a grid step of its own once the corners are on the fs grid
        self._add(max(end - peak * ramp, balance.fs(up) + 1e-15), base + sign * peak * self.vdd)
        self._add(end, base)

    def pwl(self) -> str:
        return " ".join(f"{spice.num(t)} {spice.num(v)}" for t, v in self.points)


@dataclass
class Stimulus:
    clock: Wave
    data: Wave
    clear: Wave
    event: float           # 50% crossing that the output's delay is counted from, s
    expect: str            # the output's move: rise, fall, or low (removal: stays cleared)
    window: float          # from here on the output is judged
    tstop: float
    end: float | None = None           # where the output must be at its rail (default tstop)
    second: "Stimulus | None" = None   # a later event in another side state, judged alike

    def events(self) -> list["Stimulus"]:
        return [self] + ([self.second] if self.second else [])


def reference_offset(check: Check, ramp_con: float, ramp_rel: float) -> float:
    """The offset at which the check is met by a wide margin; the search stays below it."""
    if check.related:
        return ramp_con / 2 + ramp_rel / 2 + MARGIN
    return ramp_con + 2 * MARGIN


def least_offset(check: Check, ramp_con: float, ramp_rel: float) -> float:
    """The other end of the searched range: an offset at which the check must fail."""
    if check.related:
        return -reference_offset(check, ramp_con, ramp_rel)
    return 1e-12


def stimulus(check: Check, x: float, ramp_con: float, ramp_rel: float, vdd: float,
             delay_ref: list | None = None) -> Stimulus:
    """The three inputs for one run at offset x (s) with the constrained and related pins' full
    ramps. Offsets are 50% to 50%: setup and recovery count the constrained edge before the
    clock, hold and removal after it, a width from the pulse's first crossing to its second.
    With the reference delays known (one an event), the run stops SETTLE_DELAYS of the greatest
    after the later of the last event and the inputs' last edge."""
    st = _stimulus(check, x, ramp_con, ramp_rel, vdd)
    if delay_ref is not None and all(d is not None for d in delay_ref):
        last = max(w.points[-1][0] for w in (st.clock, st.data, st.clear))
        st.tstop = max(st.events()[-1].event, last) + SETTLE_DELAYS * max(delay_ref)
        if st.second:
            st.second.tstop = st.tstop
    return st


def _stimulus(check: Check, x: float, ramp_con: float, ramp_rel: float, vdd: float) -> Stimulus:
    clock, data, clear = Wave(vdd, 0), Wave(vdd, 0), Wave(vdd, 0)
    ref = reference_offset(check, ramp_con, ramp_rel)
    name = check.name
    if name in ("recovery", "removal"):
        data.edge(LOAD_D, FAST, 1)
    else:
        clear.edge(RELEASE, FAST, 1)
    # a 1 in the flip-flop first where the output must fall
    if name in ("setup_fall", "hold_rise", "width_clear_low"):
        data.edge(LOAD_D, FAST, 1)
        clock.pulse(LOAD_CLK[0], LOAD_CLK[1] - LOAD_CLK[0], FAST)
        if name == "hold_rise":
            data.edge(PRESET_D, FAST, 0)
    elif name in ("hold_fall", "width_clock_high"):
        data.edge(LOAD_D, FAST, 1)
    elif name == "width_clock_low":
        clock.edge(LOAD_CLK[0], FAST, 1)
        data.edge(LOAD_CLK[1], FAST, 1)

    if check.related:
        tc = START + ref + ramp_con / 2
        clock.edge(tc, ramp_rel, 1)
        tstop = tc + ref + ramp_con / 2 + SETTLE
        window = tc - ramp_rel / 2
        wave, sign, level, expect = EDGES[name]
        {"data": data, "clear": clear}[wave].edge(tc + sign * x, ramp_con, level)
        return Stimulus(clock, data, clear, tc, expect, window, tstop)
    t0 = START + ramp_con / 2
    again = t0 + ref + ramp_con / 2 + SETTLE
    t1 = again + 1.0e-9 + ramp_con / 2
    tstop = t1 + ref + ramp_con / 2 + SETTLE
    if name in ("width_clock_high", "width_clock_low"):
        # a 1 taken in, then a 0: the two values pass the latches by different transistors,
        # and the width holds only where both do
        low = name == "width_clock_low"
        clock.pulse(t0, x, ramp_con)
        data.edge(again + 0.2e-9, FAST, 0)
        clock.pulse(t1, x, ramp_con)
        fall = Stimulus(clock, data, clear, t1 + x if low else t1, "fall", t1 - ramp_con / 2,
                        tstop)
        return Stimulus(clock, data, clear, t0 + x if low else t0, "rise", t0 - ramp_con / 2,
                        tstop, end=again, second=fall)
    if name == "width_clear_low":
        # the pulse with the clock low, then again with it high: the slave and the master
        # clear by different paths, and the check holds only where both do
        clear.pulse(t0, x, ramp_con)
        clock.edge(again + 0.2e-9, FAST, 1)
        clear.pulse(t1, x, ramp_con)
        high = Stimulus(clock, data, clear, t1, "fall", t1 - ramp_con / 2, tstop)
        return Stimulus(clock, data, clear, t0, "fall", t0 - ramp_con / 2, tstop, end=again,
                        second=high)
    raise ConstraintError(f"no stimulus for check {name!r}")


def margin(t, v, st: Stimulus, vdd: float, out_th: float, delay_ref: list | None):
    """How well one run meets its check, as a share of the swing: positive when it holds, the
    least over the stimulus's events, and the first failing event's where one fails. Returns
    (margin, delays), a delay an event, None for removal, where the output never crossed, or
    after a failed event. Without delay_ref each event's own delay is its reference."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.size < 2 or t[-1] < st.tstop * (1 - 1e-9):
        raise ConstraintError(f"the run stopped at {t[-1] if t.size else 0:.6g} s, "
                              f"before {st.tstop:.6g} s")
    events = st.events()
    if delay_ref is not None and len(delay_ref) != len(events):
        raise ConstraintError(f"{len(delay_ref)} reference delays for {len(events)} events")
    margins, delays = [], []
    for k, ev in enumerate(events):
        # a failed event leaves the next one without its starting state, and the check failed
        if margins and margins[-1] <= 0:
            delays.append(None)
            continue
        m, d = _event_margin(t, v, ev, vdd, out_th, None if delay_ref is None else delay_ref[k])
        margins.append(m)
        delays.append(d)
    return min(margins), delays


def _event_margin(t, v, ev: Stimulus, vdd: float, out_th: float, delay_ref: float | None):
    before = v[(t >= ev.window - 0.1e-9) & (t <= ev.window)]
    start = 0.0 if ev.expect in ("rise", "low") else vdd
    if before.size == 0 or np.max(np.abs(before - start)) > GLITCH * vdd:
        raise ConstraintError("the output was not at its starting rail before the checked edge")
    end = ev.tstop if ev.end is None else ev.end
    after = (t >= ev.window) & (t <= end)
    if ev.expect == "low":
        return GLITCH - float(np.max(np.abs(v[after]))) / vdd, None
    rail = vdd if ev.expect == "rise" else 0.0
    ends_right = abs(float(np.interp(end, t, v)) - rail) <= GLITCH * vdd
    sign = 1.0 if ev.expect == "rise" else -1.0
    level = out_th * vdd
    cross = spice.crossings(t[after], v[after], level, ev.expect)
    delay = float(cross[0]) - ev.event if cross.size else None
    if delay_ref is None:
        delay_ref = delay
    if not ends_right or delay_ref is None:
        return -0.5, delay
    late = ev.event + (1 + PUSHOUT) * delay_ref
    return sign * (float(np.interp(late, t, v)) - level) / vdd, delay


def boundary(f, guess: float, step: float, lo: float, hi: float, m_hi: float,
             resolution: float = RESOLUTION, max_runs: int = MAX_RUNS):
    """The least x in [lo, hi] where the check holds (f(x) > 0), within resolution, for a check
    that holds at hi (m_hi > 0) and holds more the larger x is. Brackets from the guess by
    doubling steps, then closes the bracket by regula falsi (Illinois), kept resolution / 2
    inside it, with a bisection after every regula falsi step that has not halved it. Returns
    (x, runs) with runs the (x, f(x)) of every call."""
    if not m_hi > 0:
        raise ConstraintError(f"the check does not hold at the reference offset {hi:.6g} s")
    runs: list[tuple[float, float]] = []

    def call(x):
        if len(runs) >= max_runs:
            raise ConstraintError(f"no bracket of {resolution:.3g} s within {max_runs} runs; "
                                  f"runs {runs}")
        x = balance.fs(x)
        m = f(x)
        runs.append((x, m))
        return x, m

    x, m = call(min(max(guess, lo), hi - resolution))
    if m > 0:
        b, mb = x, m
        while True:
            x = b - step
            if x < lo:
                x, m = call(lo)
                if m > 0:
                    raise NotBracketed(f"the check still holds at {lo:.6g} s, the least offset "
                                       f"searched")
                a, ma = x, m
                break
            x, m = call(x)
            if m > 0:
                b, mb, step = x, m, step * 2
            else:
                a, ma = x, m
                break
    else:
        a, ma = x, m
        while True:
            x = a + step
            if x >= hi:
                b, mb = hi, m_hi
                break
            x, m = call(x)
            if m > 0:
                b, mb = x, m
                break
            a, ma, step = x, m, step * 2

    kept = 0
    widths = [b - a]
    falsi = False          # whether the last step was regula falsi
    while b - a > resolution:
        pad = resolution / 2
        if falsi and widths[-1] > widths[-2] / 2:
            x, falsi = (a + b) / 2, False
        else:
            x, falsi = a - ma * (b - a) / (mb - ma), True
        x = min(max(x, a + pad), b - pad)
        x, m = call(x)
        if m > 0:
            b, mb = x, m
            if kept < 0:
                ma /= 2
            kept = min(kept, 0) - 1
        else:
            a, ma = x, m
            if kept > 0:
                mb /= 2
            kept = max(kept, 0) + 1
        widths.append(b - a)
    return b, runs


def resolution_at(ramp_con: float, ramp_rel: float) -> float:
    """The bracket a table value is searched to: RESOLUTION, or a share of the longer ramp."""
    return max(RESOLUTION, RELATIVE * max(ramp_con, ramp_rel))


def first_step(values: dict, i: int, j: int, guess: float | None, spread: float) -> float:
    """A point's first trial step: half the change its guess makes on the nearest neighbour, or,
    where the guess is a neighbour's value unchanged, STEP_SHARE of the ramps' change `spread`."""
    if guess is None:
        return FIRST_STEP
    near = values.get((i, j - 1), values.get((i, j + 1), values.get((i - 1, j))))
    if near is None:
        return FIRST_STEP
    if guess == near:
        return max(WARM_STEP, STEP_SHARE * spread)
    return max(WARM_STEP, abs(guess - near) / 2)


def guess_at(values: dict, i: int, j: int) -> float | None:
    """A point's first trial from the points searched before it (row i, column j): the
    neighbour along the row (left, or right where the row runs right to left) moved by the row
    above's step, or a straight line along the row, or down the column; None for the first
    point."""
    up = values.get((i - 1, j))
    for side in (-1, 1):
        near = values.get((i, j + side))
        if near is None:
            continue
        corner = values.get((i - 1, j + side))
        if up is not None and corner is not None:
            return near + up - corner
        before = values.get((i, j + 2 * side))
        return 2 * near - before if before is not None else near
    if up is not None:
        before = values.get((i - 2, j))
        return 2 * up - before if before is not None else up
    return None


@dataclass
class Table:
    check: str
    timing_type: str
    table: str
    pin: str
    index_1: list[float]            # constrained pin transition, s
    index_2: list[float] | None     # related pin transition, s; None for min_pulse_width
    values: list[list[float]]       # [index_1][index_2] (one column for min_pulse_width), s
    runs: int
    points: list[dict] = field(default_factory=list)
    centre_share: float | None = None   # refined: the worst centre's miss, a share of its bound
    rounds: int | None = None           # refined: the rounds of centres searched

    def to_json(self) -> dict:
        return dict(self.__dict__)

    @classmethod
    def from_json(cls, d: dict) -> "Table":
        return cls(**d)


def deck(cell: Cell, check: Check, header: str, netlist: str) -> str:
    outs = [cell.q] + ([cell.qn] if cell.qn else [])
    if not cell.clear:
        raise ConstraintError(f"cell {cell.name} has no clear pin; the decks drive one")
    return spice.render(
        "constraint.sp", cell=cell.name, check=check.name, header=header, netlist=netlist,
        clear=cell.clear.lower(), pins=" ".join(cl.nodes(cell, nl.ports_in(netlist, cell.name))),
        loads=cl.loads(cell, spice.num(LOAD)), options=f"reltol={RELTOL!r}",
        outs=" ".join(f"v({o.lower()})" for o in outs))


LOAD = 1e-15            # on every output: the template's least load


def search(cell: Cell, corner: kit.Corner, check_name: str, index_1: list[float],
           index_2: list[float] | None, header: str, netlist: str, folder: Path,
           thresholds: dict, known: dict | None = None, prior=None) -> Table:
    """One table in one ngspice session. `known` holds values already searched, {(constrained
    slew, related slew or None): s}, which the table takes without a run. Each point starts from its
    neighbours, or, given `prior(s_con, s_rel)`, from that with a first step of PRIOR_STEP. A
    folder whose record matches this search's deck, grid, known values, first trials and code is
    read back instead of searched again."""
    check = CHECKS[check_name]
    pin = pin_of(cell, check)
    if check.related != (index_2 is not None):
        raise ConstraintError(f"{check_name}: index_2 must be {'given' if check.related else 'None'}")
    known = known or {}
    span = thresholds["slew_hi"] - thresholds["slew_lo"]
    text = deck(cell, check, header, netlist)
    spec = json.dumps({"deck": text, "index_1": index_1, "index_2": index_2,
                       "known": sorted([k[0], k[1], v] for k, v in known.items()),
                       "prior": None if prior is None else
                       [[a, b, prior(a, b)] for a in index_1 for b in (index_2 or [None])
                        if (a, b) not in known],
                       "thresholds": thresholds, "vdd": corner.vdd,
                       "code": Path(__file__).read_text()}, sort_keys=True)
    digest = hashlib.sha256(spec.encode()).hexdigest()
    record = folder / "table.json"
    if record.is_file():
        try:
            saved = json.loads(record.read_text())
            if saved.get("sha256") == digest:
                return Table.from_json(saved["table"])
        except (json.JSONDecodeError, OSError, TypeError):
            pass
        record.unlink()

    vdd, out = corner.vdd, cell.q.lower()
    columns = index_2 if index_2 is not None else [None]
    values: dict[tuple[int, int], float] = {}
    points = []
    total = 0
    with spice.Session(text, folder) as ses:
        def run(x, ramp_con, ramp_rel, delay_ref):
            st = stimulus(check, x, ramp_con, ramp_rel, vdd, delay_ref)
            ses.command(f"alter @vclk[pwl] = [ {st.clock.pwl()} ]",
                        f"alter @vdat[pwl] = [ {st.data.pwl()} ]",
                        f"alter @vclr[pwl] = [ {st.clear.pwl()} ]",
                        f"tran {spice.num(TMAX)} {spice.num(balance.end_time(st.tstop))} 0 "
                        f"{spice.num(TMAX)}",
                        f"wrdata run.txt v({out})",
                        "destroy all")
            blocks = spice.read_wrdata(folder / "run.txt")
            if len(blocks) != 1 or f"v({out})" not in blocks[0]:
                raise ConstraintError(f"ngspice session {ses.deck}: run.txt holds no v({out})")
            b = blocks[0]
            try:
                return margin(b["time"], b[f"v({out})"], st, vdd, thresholds["out_th"], delay_ref)
            except ConstraintError as e:
                raise ConstraintError(f"ngspice session {ses.deck}, {check_name} at "
                                      f"{x:.6g} s: {e}") from None

        for i, s_con in enumerate(index_1):
            js = range(len(columns)) if i % 2 == 0 else reversed(range(len(columns)))
            for j in js:
                s_rel = columns[j]
                if (s_con, s_rel) in known:
                    values[(i, j)] = known[(s_con, s_rel)]
                    continue
                ramp_con = s_con / span
                ramp_rel = (s_rel if s_rel is not None else s_con) / span
                hi = reference_offset(check, ramp_con, ramp_rel)
                lo = least_offset(check, ramp_con, ramp_rel)
                m_hi, delay_ref = run(hi, ramp_con, ramp_rel, None)
                if None in delay_ref and check.name != "removal":
                    raise ConstraintError(f"{check_name}: no output transition at the reference "
                                          f"offset {hi:.6g} s (session {ses.deck})")
                if prior is not None:
                    guess, step = prior(s_con, s_rel), PRIOR_STEP
                else:
                    guess = guess_at(values, i, j)
                    near = [(a, b) for a, b in ((i, j - 1), (i, j + 1), (i - 1, j))
                            if (a, b) in values]
                    spread = 0.0
                    if near:
                        a, b = near[0]
                        spread = abs(index_1[a] - s_con) + (abs(columns[b] - s_rel)
                                                            if s_rel else 0.0)
                        spread /= span
                    step = first_step(values, i, j, guess, spread)
                    if guess is None:
                        guess = ramp_con if not check.related else 0.0
                try:
                    x, runs = boundary(lambda x: run(x, ramp_con, ramp_rel, delay_ref)[0],
                                       guess, step, lo, hi, m_hi,
                                       resolution_at(ramp_con, ramp_rel))
                except ConstraintError as e:
                    raise type(e)(f"{cell.name} {check_name} at constrained slew {s_con:.6g} s"
                                  f"{'' if s_rel is None else f', related slew {s_rel:.6g} s'}"
                                  f" (session {ses.deck}): {e}") from None
                values[(i, j)] = x
                n = len(runs) + 1
                total += n
                points.append({"i": i, "j": j, "slews": [s_con, s_rel], "value": x,
                               "delay_ref": delay_ref, "runs": n, "trials": runs})
        ses.close()

    table = Table(check_name, check.timing_type, check.table, pin, list(index_1),
                  list(index_2) if index_2 is not None else None,
                  [[values[(i, j)] for j in range(len(columns))] for i in range(len(index_1))],
                  total, points)
    record.write_text(json.dumps({"sha256": digest, "table": table.to_json()}, indent=1))
    return table


# Between grid points a table must hold the arcs' limit against a direct search: 5% or 2 ps,
# whichever is larger.
BOUND_SHARE = 0.05
BOUND_S = 2e-12
TARGET = 0.6            # a cell centre must interpolate within this share of its bound
MAX_ROUNDS = 6


def bound(value: float) -> float:
    """The limit between grid points about a directly searched value, s."""
    return max(BOUND_SHARE * abs(value), BOUND_S)


def interpolate(index_1: list[float], index_2: list[float] | None, values, s_con: float,
                s_rel: float | None) -> float:
    """A check table at a point as OpenSTA reads it: bilinear, or linear along index_1 where the
    table has one index (min_pulse_width)."""
    if index_2 is None:
        return tb.linear(index_1, [row[0] for row in values], s_con)
    return tb.bilinear(index_1, index_2, values, s_con, s_rel)


def centre_shares(index_1: list[float], index_2: list[float] | None, nodes, centres) -> dict:
    """Each cell's miss at its centre, |interpolated - searched| as a share of bound(searched):
    {(i, j): share}, with `centres` the table searched on the midpoints of both indices."""
    mids2 = tb.midpoints(index_2) if index_2 is not None else [None]
    out = {}
    for i, s_con in enumerate(tb.midpoints(index_1)):
        for j, s_rel in enumerate(mids2):
            sim = centres[i][j]
            out[(i, j)] = abs(interpolate(index_1, index_2, nodes, s_con, s_rel) - sim) / bound(sim)
    return out


def prior_from(index_1: list[float], index_2: list[float] | None, nodes, centres) -> callable:
    """A first trial anywhere in a searched table: its interpolation, bent by the mean of the
    misses at the centres of the cells about the point, each weighted 1 at its centre, 1/2 at
    the middle of its sides and 0 at its corners (2u(1 - u) + 2w(1 - w); 4u(1 - u) along one
    index)."""
    mids1 = tb.midpoints(index_1)
    mids2 = tb.midpoints(index_2) if index_2 is not None else [None]
    miss = {(i, j): centres[i][j] - interpolate(index_1, index_2, nodes, a, b)
            for i, a in enumerate(mids1) for j, b in enumerate(mids2)}

    def cells(index, x):
        return [k for k in range(len(index) - 1) if index[k] <= x <= index[k + 1]]

    def guess(s_con: float, s_rel: float | None) -> float:
        bends = []
        for i in cells(index_1, s_con):
            u = (s_con - index_1[i]) / (index_1[i + 1] - index_1[i])
            if index_2 is None:
                bends.append(miss[(i, 0)] * 4 * u * (1 - u))
                continue
            for j in cells(index_2, s_rel):
                w = (s_rel - index_2[j]) / (index_2[j + 1] - index_2[j])
                bends.append(miss[(i, j)] * (2 * u * (1 - u) + 2 * w * (1 - w)))
        return interpolate(index_1, index_2, nodes, s_con, s_rel) + sum(bends) / len(bends)
    return guess


def grown(index_1: list[float], index_2: list[float] | None, failing) -> tuple:
    """Both indices with a point added in the failing cells (i, j): in a cell's row interval where
    another cell of that row fails too, in its column interval where another cell of that column
    does, and in both for a cell alone in its row and its column. One index: in the failing
    intervals. The point is the interval's midpoint."""
    rows: dict[int, int] = {}
    cols: dict[int, int] = {}
    for i, j in set(failing):
        rows[i] = rows.get(i, 0) + 1
        cols[j] = cols.get(j, 0) + 1

    def added(index, intervals):
        return sorted(index + [(index[k] + index[k + 1]) / 2 for k in intervals])
    if index_2 is None:
        return added(index_1, rows), None
    return (added(index_1, {i for i, j in failing if rows[i] >= 2 or cols[j] == 1}),
            added(index_2, {j for i, j in failing if cols[j] >= 2 or rows[i] == 1}))


def refined(cell: Cell, corner: kit.Corner, check_name: str, index_1: list[float],
            index_2: list[float] | None, header: str, netlist: str, folder: Path,
            thresholds: dict) -> Table:
    """A check's table on the template's grid, with midpoints added wherever a cell centre,
    searched, misses the table's interpolation by more than TARGET of its bound. Each round
    searches the new grid points and then the centres, one session each, and no point twice. A
    centre that still misses after MAX_ROUNDS raises."""
    idx1 = sorted(index_1)
    idx2 = sorted(index_2) if index_2 is not None else None
    known: dict[tuple, float] = {}
    runs, points = 0, []

    def take(t: Table, rows: list[float], cols: list[float] | None) -> None:
        nonlocal runs
        runs += t.runs
        points.extend(t.points)
        for i, s_con in enumerate(rows):
            for j, s_rel in enumerate(cols if cols is not None else [None]):
                known[(s_con, s_rel)] = t.values[i][j]

    prior = None
    for rnd in range(MAX_ROUNDS + 1):
        nodes = search(cell, corner, check_name, idx1, idx2, header, netlist,
                       folder / f"round{rnd}", thresholds, known, prior)
        take(nodes, idx1, idx2)
        mids1 = tb.midpoints(idx1)
        mids2 = tb.midpoints(idx2) if idx2 is not None else None
        centres = search(cell, corner, check_name, mids1, mids2, header, netlist,
                         folder / f"round{rnd}_centres", thresholds, known,
                         functools.partial(interpolate, idx1, idx2, nodes.values))
        take(centres, mids1, mids2)
        shares = centre_shares(idx1, idx2, nodes.values, centres.values)
        worst = max(shares.values())
        failing = [k for k, v in shares.items() if v > TARGET]
        if not failing:
            return Table(check_name, nodes.timing_type, nodes.table, nodes.pin, idx1, idx2,
                         nodes.values, runs, points, centre_share=worst, rounds=rnd + 1)
        if rnd == MAX_ROUNDS:
            (i, j), share = max(shares.items(), key=lambda kv: kv[1])
            raise ConstraintError(
                f"{cell.name} {check_name} at {corner.name}: the centre at constrained slew "
                f"{mids1[i]:.6g} s{'' if mids2 is None else f', related slew {mids2[j]:.6g} s'} "
                f"still misses by {share:.0%} of its bound between grid points after "
                f"{MAX_ROUNDS} rounds")
        prior = prior_from(idx1, idx2, nodes.values, centres.values)
        idx1, idx2 = grown(idx1, idx2, failing)
    raise AssertionError("unreachable")


# Each table's grid and values as `settle-time grids` refined it, for the cells and corners
# characterised here; a table without one is refined where it is searched.
GRIDS = Path(__file__).parent / "check_grids.json"
GRIDS_NOTE = "generated by settle-time grids (settle_time.cli); do not edit"


def read_grids(path: Path = GRIDS) -> dict:
    """{"CELL/CORNER/CHECK": record} from the grids file; a missing or garbled file raises."""
    try:
        data = json.loads(Path(path).read_text())
        grids = data["grids"]
        for key, g in grids.items():
            if not (isinstance(g["index_1"], list) and (g["index_2"] is None
                                                         or isinstance(g["index_2"], list))):
                raise TypeError(key)
    except FileNotFoundError:
        raise ConstraintError(f"the grids file {path} is missing") from None
    except (json.JSONDecodeError, KeyError, TypeError) as e:
        raise ConstraintError(f"the grids file {path} is garbled ({e})") from None
    return grids


def stored_grid(cell: str, corner: str, check_name: str, index_1: list[float],
                index_2: list[float] | None, path: Path = GRIDS) -> dict | None:
    """A table's refined grid from the grids file, or None where the file has none. A grid that
    lacks a point of the template it was grown from, or has an index it should not, raises."""
    key = f"{cell}/{corner}/{check_name}"
    g = read_grids(path).get(key)
    if g is None:
        return None
    for name, template, grid in (("index_1", index_1, g["index_1"]),
                                 ("index_2", index_2, g["index_2"])):
        if (template is None) != (grid is None):
            raise ConstraintError(f"{path}: {key} {name} is "
                                  f"{'missing' if grid is None else 'not expected'}")
        if grid is not None and (not set(template) <= set(grid) or grid != sorted(set(grid))):
            raise ConstraintError(f"{path}: {key} {name} does not hold the template's points in "
                                  f"rising order")
    values = g.get("values")
    cols = 1 if g["index_2"] is None else len(g["index_2"])
    if (not isinstance(values, list) or len(values) != len(g["index_1"])
            or any(not isinstance(r, list) or len(r) != cols
                   or not all(isinstance(v, float) and math.isfinite(v) for v in r)
                   for r in values)):
        raise ConstraintError(f"{path}: {key} values are not {len(g['index_1'])} x {cols} numbers")
    return g


def on_grid(cell: Cell, corner: kit.Corner, check_name: str, grid: dict, header: str,
            netlist: str, folder: Path, thresholds: dict) -> Table:
    """A table searched on its stored grid, each point started at the value the refinement
    found there with a first step of PRIOR_STEP (a value that still holds is bracketed in about
    three runs after the point's reference run), carrying the refinement's record of its
    centres."""
    at = {(s, r): grid["values"][i][j] for i, s in enumerate(grid["index_1"])
          for j, r in enumerate(grid["index_2"] if grid["index_2"] is not None else [None])}
    t = search(cell, corner, check_name, grid["index_1"], grid["index_2"], header, netlist,
               folder, thresholds, prior=lambda s, r: at[(s, r)])
    t.centre_share, t.rounds = grid["centre_share"], grid["rounds"]
    return t


def submit(cell: Cell, corner: kit.Corner, index_1: list[float], index_2: list[float],
           header: str, netlist: str, folder: Path, pool: Executor, thresholds: dict,
           grids: Path = GRIDS) -> dict:
    """Every check of the cell, one task a table, into the pool: on its stored grid, from its
    stored values, where the grids file holds one, else refined from the template's. Returns
    {check name: future of its Table}. index_1 is the constrained pin's transition, index_2 the
    clock's (s)."""
    out = {}
    for name, check in CHECKS.items():
        rel = index_2 if check.related else None
        g = stored_grid(cell.name, corner.name, name, index_1, rel, grids)
        if g is None:
            out[name] = pool.submit(refined, cell, corner, name, index_1, rel, header, netlist,
                                    folder / name, thresholds)
        else:
            out[name] = pool.submit(on_grid, cell, corner, name, g, header, netlist,
                                    folder / name, thresholds)
    return out


def refine_all(cell: Cell, corner: kit.Corner, index_1: list[float], index_2: list[float],
               header: str, netlist: str, folder: Path, pool: Executor,
               thresholds: dict) -> dict:
    """Every check of the cell refined from the template's grid, one task a table, into the
    pool: {check name: future of its Table}."""
    return {name: pool.submit(refined, cell, corner, name, index_1,
                              index_2 if check.related else None, header, netlist,
                              folder / name, thresholds)
            for name, check in CHECKS.items()}


def grid_record(t: Table) -> dict:
    """A refined table's record in the grids file: its grid and values, its worst centre as a
    share of its limit, its rounds and runs."""
    return {"index_1": t.index_1, "index_2": t.index_2, "values": t.values,
            "centre_share": t.centre_share, "rounds": t.rounds, "runs": t.runs}


def write_grids(records: dict, path: Path = GRIDS) -> None:
    """The grids file with these {"CELL/CORNER/CHECK": grid_record} added or replaced."""
    grids = read_grids(path) if Path(path).is_file() else {}
    grids.update(records)
    Path(path).write_text(json.dumps({"note": GRIDS_NOTE, "grids": dict(sorted(grids.items()))},
                                     indent=1) + "\n")
