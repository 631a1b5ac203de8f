"""Setup, hold, recovery, removal and minimum pulse width tables, one ngspice session a table."""
from __future__ import annotations

import hashlib
import json
from concurrent.futures import Executor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import balance, cells as cl, kit, netlist as nl, spice
from .cells import Cell

PUSHOUT = 0.10          # the output's delay may grow by this share of its reference
GLITCH = 0.10           # removal: share of the swing the cleared output may move
RESOLUTION = 0.1e-12    # width of the final bracket about each table value, or
RELATIVE = 1e-3         # this share of the longer ramp, whichever is larger
MAX_RUNS = 24           # runs a point, bracketing and refining together
FIRST_STEP = 20e-12     # the first point's trial step; later points start from their neighbours
WARM_STEP = 1e-12
STEP_SHARE = 0.1        # of the ramps' change from the neighbour, when nothing better is known
FAST = 10e-12           # full ramp of every edge that is not measured
MARGIN = 0.5e-9         # the reference offset leaves this much between the two edges' ramps
SETTLE = 1.0e-9         # simulated time after the last measured edge, for the reference run
SETTLE_DELAYS = 3       # and after it, this many reference delays
RELTOL = 1e-4           # reports/constraint_tolerance.md
TMAX = 5e-12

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
    inside it, with a bisection after every step that has not halved it. Returns (x, runs) with
    runs the (x, f(x)) of every call."""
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
    while b - a > resolution:
        pad = resolution / 2
        if len(widths) >= 2 and widths[-1] > widths[-2] / 2:
            x = (a + b) / 2
        else:
            x = a - ma * (b - a) / (mb - ma)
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
    """A point's first trial from the points searched before it (row i, column j): the left
    neighbour moved by the row above's step, or the one above; None for the first point."""
    left, up, corner = values.get((i, j - 1)), values.get((i - 1, j)), values.get((i - 1, j - 1))
    if left is not None and up is not None and corner is not None:
        return left + up - corner
    if left is not None:
        before = values.get((i, j - 2))
        return 2 * left - before if before is not None else left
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
           thresholds: dict) -> Table:
    """One table in one ngspice session. A folder whose record matches this search's deck,
    grid and code is read back instead of searched again."""
    check = CHECKS[check_name]
    pin = pin_of(cell, check)
    if check.related != (index_2 is not None):
        raise ConstraintError(f"{check_name}: index_2 must be {'given' if check.related else 'None'}")
    span = thresholds["slew_hi"] - thresholds["slew_lo"]
    text = deck(cell, check, header, netlist)
    spec = json.dumps({"deck": text, "index_1": index_1, "index_2": index_2,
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
                ramp_con = s_con / span
                ramp_rel = (s_rel if s_rel is not None else s_con) / span
                hi = reference_offset(check, ramp_con, ramp_rel)
                lo = least_offset(check, ramp_con, ramp_rel)
                m_hi, delay_ref = run(hi, ramp_con, ramp_rel, None)
                if None in delay_ref and check.name != "removal":
                    raise ConstraintError(f"{check_name}: no output transition at the reference "
                                          f"offset {hi:.6g} s (session {ses.deck})")
                guess = guess_at(values, i, j)
                near = [(a, b) for a, b in ((i, j - 1), (i, j + 1), (i - 1, j)) if (a, b) in values]
                spread = 0.0
                if near:
                    a, b = near[0]
                    spread = abs(index_1[a] - s_con) + (abs(columns[b] - s_rel) if s_rel else 0.0)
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
                points.append({"i": i, "j": j, "value": x, "delay_ref": delay_ref, "runs": n,
                               "trials": runs})
        ses.close()

    table = Table(check_name, check.timing_type, check.table, pin, list(index_1),
                  list(index_2) if index_2 is not None else None,
                  [[values[(i, j)] for j in range(len(columns))] for i in range(len(index_1))],
                  total, points)
    record.write_text(json.dumps({"sha256": digest, "table": table.to_json()}, indent=1))
    return table


def submit(cell: Cell, corner: kit.Corner, index_1: list[float], index_2: list[float],
           header: str, netlist: str, folder: Path, pool: Executor, thresholds: dict) -> dict:
    """Every check of the cell on the constraint grid, one session a table, into the pool;
    returns {check name: future of its Table}. index_1 is the constrained pin's transition,
    index_2 the clock's (s)."""
    return {name: pool.submit(search, cell, corner, name, index_1,
                              index_2 if check.related else None, header, netlist,
                              folder / name, thresholds)
            for name, check in CHECKS.items()}
