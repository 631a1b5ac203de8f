"""The master's law past the time shift's floor, with CLK held high: re-balancing pulses into a
master storage node, each balanced by the law-guided search and calibrated against the knob
before it, and the curve of settling time against ln(delta) that their runs give
(reports/past_the_floor.md)."""
from __future__ import annotations

import dataclasses
import math
from dataclasses import asdict, dataclass, field
from pathlib import Path

from . import balance, curve as cv, exact, fit, guide, spice

PULSES = 2                # pulses an edge: with two the curve reaches DEPTH_TAUS at every corner
PULSE_TAUS = 13.0         # the first pulse starts this many fitted taus after CLK's 50% crossing,
                          # each next one as many after the one before
LINEAR_TAUS = 6.0         # a pulse's runs start where the latch resolves this long after it ends
READ_TAUS = 4.0           # calibration read this long after the pulse ends (fast modes gone)
CAL_TAUS = 4.0            # a calibration pair resolves this long after the read: its deviation
                          # there, about 5 mV, is linear and far above Newton's 1 uV tolerance
CAL_AGREE = 1e-3          # the two pairs' ratios must agree to this
DEPTH_TAUS = 45.0         # the curve ends where the fitted law settles this many taus
START_AMP = 1e-7          # A, the pulse search's first bracket (+-), widened tenfold if needed
START_TRIES = 3
LIMIT = 40                # runs a pulse's search may take
OVERLAP_POINTS = 3        # the highest lattice points two knobs share, run by both
TSTOP_TAUS = 12.0         # runs stop this many fitted taus past the deepest settling
OVERLAP_LIMIT = 1e-12     # s, settling time of two knobs at one equivalent delta


class PulseError(RuntimeError):
    pass


@dataclass
class Knob:
    index: int                # 1, 2, ...: place in the chain (0 is the data edge)
    node: str
    at: float                 # s after CLK's 50% crossing, start of the triangle
    balance: float            # A drawn from the node at the balance
    sign: int                 # +1 where more current than the balance gives the new value
    rough: float              # s per A, first scale from the fitted law (sets the resolution)
    bracket: float            # A, width of the search's last bracket
    monotonic: bool
    search_runs: int
    scale: float = 0.0        # s of equivalent delta per A past the balance, on the new side
    floor: float = 0.0        # s, the bracket as an equivalent delta
    ratios: tuple = ()        # the two pairs' ratios: this knob's sensitivity over the last's
    agreement: float = 0.0    # |r1 - r2| / r1
    ref_tres: float = 0.0     # s, storage node's resolution in this knob's run with setup met

    def pulse(self) -> balance.Pulse:
        return balance.Pulse(self.node, self.at)


@dataclass
class Point:
    delta: float              # s, equivalent
    ts: float                 # s, settling time: storage node's resolution less the reference's
    tcq: float                # s, CLK to Q
    role: str                 # fit (a node of the curve) or held
    knob: int


@dataclass
class Deep:
    tau: float                # s, the fit's constant tau, which sets the pulses' times
    tw: float
    knobs: list
    points: list              # the curve's points, each from the first knob whose range holds it
    # [delta, knob, settling time by the knob before, by this knob, their clocks-to-Q]; the
    # check is on the settling time, because with data falling Q crosses its threshold while
    # the latch is still undecided (balance.RESOLVED), so Q's crossing follows the pulse's kick
    overlap: list
    curve: dict
    heldout_worst_pct: float  # worst held-out error along the curve, as a share of its bound
    heldout_tau_worst_pct: float
    overlap_worst_ps: float   # on the settling time
    agreement_worst: float
    tau_fit_range: float      # s, the curve's local tau at the middle of the fit's range
    tau_deep: float           # s, over the curve's deepest decade of nodes
    deepest: list             # [delta, ts] of the deepest node
    miss_ps: float            # settling by the constant-tau law less the curve's, there
    window_ratio: float       # the constant-tau law's window over the curve's at that settling
    runs: int
    tstop: float
    switch: list = field(default_factory=list)   # s, where the curve takes pulse k, k = 1, 2, ...

    def to_json(self) -> dict:
        return asdict(self)

    def misses(self) -> list[str]:
        """The limits the curve misses; a curve that misses one is not written to a model."""
        out = []
        if not self.heldout_worst_pct < 100.0:
            out.append(f"held-out settling at {self.heldout_worst_pct:.4g}% of its bound")
        if not self.heldout_tau_worst_pct < cv.HELDOUT_LIMIT_PCT:
            out.append(f"held-out local tau {self.heldout_tau_worst_pct:.4g}% off")
        if not self.overlap_worst_ps * 1e-12 < OVERLAP_LIMIT:
            out.append(f"knobs' overlap {self.overlap_worst_ps:.4g} ps apart")
        if not self.agreement_worst < CAL_AGREE:
            out.append(f"calibration pairs {self.agreement_worst:.3g} apart")
        return out

    @classmethod
    def from_json(cls, d: dict) -> "Deep":
        d = dict(d)
        d["knobs"] = [Knob(**{**k, "ratios": tuple(k["ratios"])}) for k in d["knobs"]]
        d["points"] = [Point(**p) for p in d["points"]]
        return cls(**d)


class Runner:
    """Runs of one edge on the fine path of the search's coarse start, pulses at given amplitudes,
    each run in a folder of its own, memoised by what it runs."""

    def __init__(self, s: balance.Setup, folder: Path, dt_b: float, coarse: float, tstop: float,
                 tmax: float | None = None):
        nodes = tuple(dict.fromkeys(s.nodes + (s.cell.storage,) + tuple(s.cell.master)))
        self.s = dataclasses.replace(s, nodes=nodes)
        self.folder, self.dt_b, self.coarse, self.tstop, self.tmax = folder, dt_b, coarse, tstop, tmax
        self.base = s.dt_of(coarse, 0.0)
        self.count = 0
        self.memo: dict = {}

    def __call__(self, pulses: tuple, amps: tuple, dt: float | None = None, name: str = "run"):
        dt = self.dt_b if dt is None else dt
        key = (tuple(pulses), tuple(amps), dt)
        if key not in self.memo:
            fine = dt - self.base
            coarse = self.coarse
            if abs(fine) > self.s.fine_max:
                # the run with setup met
                coarse, fine = self.s.coarse_for(dt), 0.0
                fine = dt - self.s.dt_of(coarse, 0.0)
            folder = self.folder / f"{name}{self.count:03d}"
            self.count += 1
            deck = self.s.deck(tstop=self.tstop, mode=0, fixed=[(coarse, fine)], coarse=coarse,
                               tmax=self.tmax, pulses=tuple(pulses), amps=[tuple(amps)])
            run = spice.run(deck, folder)
            rec = balance.parse_session(run, self.s, 1, 0)[0]
            self.memo[key] = (rec, spice.read_wrdata(run.file("runs.txt"))[0])
        return self.memo[key]


def law_delta(ts: float, tau: float, tw: float) -> float:
    """delta of the fitted law at a settling time: a first guess for placing runs, never a figure."""
    return tw * exact.exp(-ts / tau)


def find_balance(run: Runner, knobs: list, node: str, at: float, resolution: float,
                 ref_tres: float, tau: float, tw: float, name: str) -> Knob:
    """A new pulse's balance amplitude, the earlier knobs held at theirs. resolution is in
    seconds of equivalent delta, turned into amperes by a first scale from the fitted law."""
    held = tuple(k.balance for k in knobs)
    pulses = tuple(k.pulse() for k in knobs) + (balance.Pulse(node, at),)
    amp = START_AMP
    for _ in range(START_TRIES):
        plus, _ = run(pulses, held + (amp,), name=name)
        minus, _ = run(pulses, held + (-amp,), name=name)
        if plus.outcome != minus.outcome:
            break
        amp *= 10.0
    else:
        raise PulseError(f"{run.folder}/{name}: pulses of +-{amp / 10:.3g} A do not bracket the balance")
    sign = 1 if plus.outcome == "new" else -1
    start = plus if sign == 1 else minus
    rough = law_delta(start.tres - ref_tres, tau, tw) / amp

    def step(x, how):
        rec, _ = run(pulses, held + (sign * x,), name=name)
        return guide.Step(x, rec.outcome, None if rec.tres is None else rec.tres - ref_tres, how, rec)

    try:
        res = guide.search(step, amp, -amp, resolution / rough, LIMIT)
    except guide.GuideError as e:
        raise PulseError(f"{run.folder}/{name}: {e}") from None
    return Knob(len(knobs) + 1, node, at, sign * res.x_b, sign, rough, res.floor, res.monotonic,
                res.runs)


def differential(block: dict, nodes: tuple, t_read: float, deck="?") -> tuple[float, float]:
    """V1 - V2 at the first time point at or after t_read, and that point's time."""
    t = block["time"]
    late = t >= t_read
    if not late.any():
        raise PulseError(f"{deck}: the run ends before the read at {t_read:.6g} s")
    i = int(late.argmax())
    a, b = (block[f"v(xdut.{n})"] for n in nodes)
    return float(a[i] - b[i]), float(t[i])


def ratio(pairs_before: tuple, step_before: float, pairs_this: tuple, step_this: float) -> float:
    """This knob's sensitivity over the last one's, from a symmetric pair of each: (V at +step,
    V at -step) and the step, in the last knob's seconds of equivalent delta and this one's
    amperes. The result is in s per A."""
    up, down = pairs_before
    per_second = (up - down) / (2.0 * step_before)
    up, down = pairs_this
    per_amp = (up - down) / (2.0 * step_this)
    if per_second == 0.0:
        raise PulseError("the knob before moved the latch by nothing at the read")
    return per_amp / per_second


def agreement(r1: float, r2: float) -> float:
    if not (r1 > 0 and r2 > 0):
        raise PulseError(f"the pairs' ratios {r1!r} and {r2!r} are not both positive: the knob's "
                         "sense is not the one its search found")
    return abs(r1 - r2) / r1


def calibrate(run: Runner, knobs: list, knob: Knob, ref_tres: float, tau: float,
              tw: float) -> None:
    """knob's scale from symmetric pairs of it and of the knob before it (the data edge for the
    first pulse), read on the master's differential voltage after the pulse's fast modes have
    decayed: two pairs of each, the second twice the first, whose ratios must agree."""
    s = run.s
    pulses = tuple(k.pulse() for k in knobs) + (knob.pulse(),)
    held = tuple(k.balance for k in knobs) + (knob.balance,)
    t_read = s.t_clk + knob.at + 2 * balance.PULSE_EDGE + READ_TAUS * tau
    delta = law_delta(t_read - s.t_clk - ref_tres + CAL_TAUS * tau, tau, tw)
    before = knobs[-1] if knobs else None
    ratios, times = [], set()
    for m in (1.0, 2.0):
        sides = {"before": [], "this": []}
        for sgn in (1, -1):
            for which in sides:
                amps, dt = list(held), run.dt_b
                if which == "this":
                    amps[-1] = knob.balance + sgn * knob.sign * m * delta / knob.rough
                elif before is None:
                    dt = run.dt_b + sgn * m * delta
                else:
                    amps[-2] = before.balance + sgn * before.sign * m * delta / before.scale
                rec, block = run(pulses, tuple(amps), dt=dt, name="cal")
                v, t = differential(block, s.cell.master, t_read, run.folder)
                times.add(t)
                sides[which].append(v)
        ratios.append(ratio(tuple(sides["before"]), m * delta, tuple(sides["this"]),
                            m * delta / knob.rough))
    if len(times) != 1:
        raise PulseError(f"{run.folder}: the calibration runs read at different times {sorted(times)}")
    knob.agreement = agreement(*ratios)
    knob.ratios = tuple(ratios)
    knob.scale = ratios[0]
    knob.floor = knob.bracket * knob.scale


def reference(run: Runner, knobs: list, name: str) -> balance.Record:
    """The run with setup met, the knobs at their balances: the zero of every settling time."""
    rec, _ = run(tuple(k.pulse() for k in knobs), tuple(k.balance for k in knobs),
                 dt=run.dt_b + run.s.dt_new, name=name)
    if rec.outcome != "new" or rec.tres is None:
        raise PulseError(f"{run.folder}/{name}: the reference run with setup met did not resolve")
    return rec


def knob_run(run: Runner, knobs: list, k: int, delta: float, name: str):
    """A run of knob k (1, 2, ...) at an equivalent delta, the knobs after it absent."""
    used = knobs[:k]
    amps = [kb.balance for kb in used]
    amps[-1] = used[-1].balance + used[-1].sign * delta / used[-1].scale
    return run(tuple(x.pulse() for x in used), tuple(amps), name=name)


def knob_point(run: Runner, knobs: list, k: int, delta: float, role: str, name: str) -> Point:
    """knob_run's record as a point of the curve; a run that keeps the old value raises."""
    rec, _ = knob_run(run, knobs, k, delta, name)
    kb = knobs[k - 1]
    if rec.outcome != "new":
        raise PulseError(f"{run.folder}/{name}: knob {k} at delta {delta:.3g} s kept the old value")
    return Point(delta, rec.tres - kb.ref_tres, rec.tcq, role, k)


def plan(lo_fit: float, knee: float, knobs: list, top: list, depth: float,
         floor_factor: float) -> tuple[dict, dict]:
    """Which knob runs each lattice point. Knob 0's range is the fit's, from lo_fit to the knee;
    knob k's runs from top[k - 1] down to ten times its floor, and not below the depth. Where
    two knobs overlap, the OVERLAP_POINTS highest common lattice points (farthest from the
    earlier knob's floor) are run by both, and the curve takes the later knob below them.
    Returns ({k: [GridPoint]} the points each pulse runs, and {k: [GridPoint]} its overlap)."""
    ranges = [(lo_fit, knee)] + [(max(floor_factor * kb.floor, depth), hi) for kb, hi in zip(knobs, top)]
    switch, overlap = {}, {}
    for kb, (lo, hi), (lo_prev, hi_prev) in zip(knobs, ranges[1:], ranges):
        if not hi > lo_prev:
            raise PulseError(f"pulse {kb.index} reaches up to {hi:.3g} s only, under the knob "
                             f"before it, which starts at {lo_prev:.3g} s: the knobs do not overlap")
        if not lo < lo_prev:
            raise PulseError(f"pulse {kb.index} goes no deeper ({lo:.3g} s) than the knob before it")
        common = fit.grid(max(lo, lo_prev), min(hi, hi_prev))
        if not common:
            raise PulseError(f"pulse {kb.index} and the knob before it share no lattice point")
        overlap[kb.index] = common[-OVERLAP_POINTS:]
        switch[kb.index] = overlap[kb.index][0].delta
    own = {}
    for kb, (lo, _) in zip(knobs, ranges[1:]):
        below = switch.get(kb.index + 1, lo * (1 - 1e-9))
        own[kb.index] = [g for g in fit.grid(lo, switch[kb.index]) if below <= g.delta < switch[kb.index]]
    return own, overlap


def lattice_index(delta: float) -> int:
    return round(fit.PER_DECADE * exact.ln(delta) / exact.ln(10.0))


def deep_law(s: balance.Setup, folder: Path, dt_b: float, coarse: float, tau: float, tw: float,
             floor: float, knee: float, fit_points: list, resolution: float,
             floor_factor: float) -> Deep:
    """The master's curve from the fit's range down to DEPTH_TAUS, CLK held high. fit_points are
    the method's fresh runs as (delta, ts, tcq, role), the time shift's part of the curve from
    floor_factor times its floor up to the knee; resolution is the time shift's, and each pulse
    takes it e^-PULSE_TAUS deeper."""
    tstop = s.t_clk + (DEPTH_TAUS + TSTOP_TAUS) * tau + 0.6e-9
    run = Runner(s, folder, dt_b, coarse, tstop)
    node = s.cell.master[0]
    depth = law_delta(DEPTH_TAUS * tau, tau, tw)
    start = reference(run, [], "ref")
    knobs, top = [], []
    for i in range(1, PULSES + 1):
        at = i * PULSE_TAUS * tau
        kb = find_balance(run, knobs, node, at, resolution * exact.exp(-i * PULSE_TAUS), start.tres,
                          tau, tw, f"pulse{i}_")
        calibrate(run, knobs, kb, start.tres, tau, tw)
        kb.ref_tres = reference(run, knobs + [kb], f"ref{i}_").tres
        knobs.append(kb)
        top.append(law_delta(at + 2 * balance.PULSE_EDGE + LINEAR_TAUS * tau - start.tres, tau, tw))

    lo_fit = floor_factor * floor
    own, overlap_at = plan(lo_fit, knee, knobs, top, depth, floor_factor)
    switch = overlap_at[1][0].delta
    runs = [Point(d, ts, tcq, role, 0) for d, ts, tcq, role in fit_points if lo_fit <= d <= knee]
    by_index = {0: {lattice_index(p.delta): p for p in runs}}
    points = [p for p in runs if p.delta >= switch * (1 - 1e-9)]
    overlap = []
    for kb in knobs:
        mine = [knob_point(run, knobs, kb.index, g.delta, g.role, f"k{kb.index}_") for g in own[kb.index]]
        points += mine
        by_index[kb.index] = {lattice_index(p.delta): p for p in mine}
        for g in overlap_at[kb.index]:
            other = by_index[kb.index - 1].get(g.index)
            if other is None:
                raise PulseError(f"{folder}: no run of the knob before pulse {kb.index} at delta {g.delta:.3g} s")
            this = knob_point(run, knobs, kb.index, g.delta, g.role, f"k{kb.index}_")
            overlap.append([g.delta, kb.index, other.ts, this.ts, other.tcq, this.tcq])

    return summarise(tau, tw, knobs, points, overlap, lo_fit, knee, run.count, tstop,
                     [overlap_at[kb.index][0].delta for kb in knobs])


def summarise(tau: float, tw: float, knobs: list, points: list, overlap: list, lo_fit: float,
              knee: float, runs: int, tstop: float, switch: list) -> Deep:
    """The curve and its figures from the runs: what a committed file carries is computed here,
    with settle_time.exact, so that a recorded case rebuilds it to the bit on any host."""
    nodes = [(p.delta, p.ts) for p in points if p.role == "fit"]
    law = cv.Curve.from_points(nodes)
    lo, hi = min(d for d, _ in nodes), max(d for d, _ in nodes)
    held = [(p.delta, p.ts) for p in points if p.role == "held" and lo < p.delta < hi]
    errors = cv.heldout_errors(law, held)
    taus = cv.heldout_taus(law, held)
    deep_ts = law.ts_at(lo)
    tau_deep = (deep_ts - law.ts_at(10.0 * lo)) / exact.ln(10.0)
    miss, ratio_w = constant_law_miss(tau, tw, lo, deep_ts)
    middle = exact.exp(0.5 * (exact.ln(lo_fit) + exact.ln(knee)))
    return Deep(tau, tw, knobs, points, overlap, law.to_json(),
                max(e[4] for e in errors), max(e[4] for e in taus),
                max(abs(o[3] - o[2]) for o in overlap) * 1e12,
                max(k.agreement for k in knobs), law.local_tau(law.ts_at(middle)), tau_deep,
                [lo, deep_ts], miss, ratio_w, runs, tstop, switch)


def constant_law_miss(tau: float, tw: float, delta: float, ts: float) -> tuple[float, float]:
    """How far the fit's constant-tau law misses a point (delta, ts) of the curve: the settling
    it gives at delta less the curve's (ps), and its window at the curve's settling time over
    delta (tau ln(Tw/delta) - ts, and Tw e^(-ts/tau) / delta)."""
    ts_law = tau * exact.ln(tw / delta)
    return (ts_law - ts) * 1e12, exact.exp((ts_law - ts) / tau)


def resolution(run: Runner, rec: balance.Record, block: dict) -> float:
    """CLK to the storage node's resolution in a run, on either side. A run that kept the old
    value resolved the other way, RESOLVED of the swing past mid-rail toward the old rail, so
    that a run on the wrong side of a committed balance still gives a settling time to judge."""
    if rec.outcome == "new":
        return rec.tres
    s = run.s
    up = s.edge == "rise"
    level = (0.5 - balance.RESOLVED * (1 if up else -1)) * s.vdd
    t = block["time"]
    t_clk = spice.first_crossing(t, block["v(clk)"], s.in_th * s.vdd, "rise", s.t2 - s.rc, "CLK",
                                 run.folder)
    node = s.cell.storage
    return spice.first_crossing(t, block[f"v(xdut.{node})"], level, "fall" if up else "rise",
                                t_clk, node, run.folder) - t_clk


def settled(run: Runner, knobs: list, k: int, delta: float, name: str,
            ref_tres: float) -> tuple[float, str]:
    """Settling time and outcome of a run of knob k (0 is the data edge) at an equivalent
    delta, the knobs after it absent; either outcome gives a time."""
    if k == 0:
        rec, block = run((), (), dt=run.dt_b + delta, name=name)
    else:
        rec, block = knob_run(run, knobs, k, delta, name)
    return resolution(run, rec, block) - ref_tres, rec.outcome


KNOB_KEYS = ("index", "node", "at", "balance", "sign", "scale", "floor")
MASTER_KEYS = ("curve", "tstop", "deepest", "switch", "knobs")


def committed_knobs(master: dict, where: str = "the model") -> list[Knob]:
    """The knobs of a committed master's curve, each with every value the runs need."""
    missing = [k for k in MASTER_KEYS if k not in master]
    if missing:
        raise PulseError(f"{where}: the master's curve has no {', '.join(missing)}")
    knobs = []
    for i, k in enumerate(master["knobs"], start=1):
        gone = [key for key in KNOB_KEYS if key not in k]
        if gone:
            raise PulseError(f"{where}: pulse {i} of the master's curve has no {', '.join(gone)}")
        for key in KNOB_KEYS[2:]:
            v = k[key]
            if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
                raise PulseError(f"{where}: pulse {i}'s {key} is not a number: {v!r}")
        if k["index"] != i:
            raise PulseError(f"{where}: pulse {i} of the master's curve is numbered {k['index']!r}")
        if k["sign"] not in (1, -1) or not k["scale"] > 0:
            raise PulseError(f"{where}: pulse {i} has sign {k['sign']!r} and scale {k['scale']!r}")
        knobs.append(Knob(i, k["node"], k["at"], k["balance"], k["sign"], 0.0, 0.0, True, 0,
                          scale=k["scale"], floor=k["floor"]))
    if len(master["switch"]) != len(knobs):
        raise PulseError(f"{where}: {len(master['switch'])} switch points for {len(knobs)} pulses")
    return knobs


def knob_of(delta: float, switch: list) -> int:
    """The knob whose part of the curve holds delta: 0 down to the first switch point, pulse k
    from below switch k - 1 down to switch k."""
    k = 0
    for at in switch:
        if delta < at * (1 - 1e-9):
            k += 1
    return k


def _recheck(run: Runner, knobs: list, law: cv.Curve, switch: list, per_knob: int,
             wrong: list) -> dict:
    """Held-out points and the overlap of each pulse against a committed curve, on the knobs
    given (their reference runs set)."""
    deepest = law.delta_at(law.ts[-1])
    ref0 = reference(run, [], "ref0_").tres
    errors, taus, overlap = [], [], []
    for kb in knobs:
        top = switch[kb.index - 1]
        bottom = switch[kb.index] if kb.index < len(knobs) else deepest
        held = [g for g in fit.grid(bottom, top) if g.role == "held" and bottom < g.delta < top]
        if len(held) < per_knob:
            raise PulseError(f"{run.folder}: pulse {kb.index}'s part of the curve holds {len(held)} "
                             f"held-out points, {per_knob} wanted")
        pts = []
        for g in held[:per_knob]:
            ts, outcome = settled(run, knobs, kb.index, g.delta, f"k{kb.index}_", kb.ref_tres)
            if outcome != "new":
                wrong.append((kb.index, g.delta, ts))
            pts.append((g.delta, ts))
        errors += cv.heldout_errors(law, pts)
        taus += cv.heldout_taus(law, pts)
        sides = []
        for k in (kb.index, kb.index - 1):
            ref = ref0 if k == 0 else knobs[k - 1].ref_tres
            ts, outcome = settled(run, knobs, k, top, f"k{k}_", ref)
            if outcome != "new":
                wrong.append((k, top, ts))
            sides.append(ts)
        overlap.append(abs(sides[0] - sides[1]) * 1e12)
    return {"heldout_pct": max(e[4] for e in errors), "heldout_tau_pct": max(e[4] for e in taus),
            "overlap_ps": max(overlap)}


def recheck(s: balance.Setup, folder: Path, master: dict, dt_b: float, coarse: float,
            per_knob: int = 2) -> dict:
    """A committed curve against fresh runs at its committed knob values, with no search: for
    each pulse, the deepest `per_knob` held-out lattice points of its part of the curve, and its
    highest overlap point run by it and by the knob before it. A run that falls on the old side
    is judged by its settling time like any other and listed under `wrong`. Returns the worst
    held-out error (share of its bound, %), the worst local tau from the held-out pair (%), the
    worst overlap (ps) and the runs."""
    knobs = committed_knobs(master, str(folder))
    law = cv.Curve.from_json(master["curve"])
    run = Runner(s, folder, dt_b, coarse, master["tstop"])
    for kb in knobs:
        kb.ref_tres = reference(run, knobs[:kb.index], f"ref{kb.index}_").tres
    wrong = []
    out = _recheck(run, knobs, law, master["switch"], per_knob, wrong)
    return {**out, "wrong": wrong, "runs": run.count}


def deepest_decade(law: cv.Curve) -> tuple[float, float]:
    """The curve's two deepest nodes a decade apart (deltas, rising), and its local tau over them."""
    nodes = {lattice_index(exact.exp(y)): exact.exp(y) for y in law.ln_delta}
    i = min(nodes)
    if i + fit.PER_DECADE not in nodes:
        raise PulseError(f"the curve has no node a decade above its deepest, {nodes[i]:.3g} s")
    return nodes[i], nodes[i + fit.PER_DECADE]


def half_step(s: balance.Setup, folder: Path, master: dict, tau: float, tw: float, dt_b: float,
              coarse: float, tmax: float, resolution_s: float, per_knob: int = 2) -> dict:
    """A committed curve at another maximum timestep: every pulse balanced there again (dt_b is
    the half-step search's) and calibrated against the knob before it, then the held-out
    points and overlaps of recheck and the deepest decade's two end nodes on those knobs,
    against the committed curve. tau and Tw are the committed fit's, which place the pulses'
    searches."""
    committed = committed_knobs(master, str(folder))
    law = cv.Curve.from_json(master["curve"])
    run = Runner(s, folder, dt_b, coarse, master["tstop"], tmax)
    start = reference(run, [], "ref")
    knobs = []
    for full in committed:
        kb = find_balance(run, knobs, full.node, full.at,
                          resolution_s * exact.exp(-full.index * PULSE_TAUS), start.tres, tau, tw,
                          f"pulse{full.index}_")
        calibrate(run, knobs, kb, start.tres, tau, tw)
        kb.ref_tres = reference(run, knobs + [kb], f"ref{full.index}_").tres
        knobs.append(kb)
    wrong = []
    out = _recheck(run, knobs, law, master["switch"], per_knob, wrong)
    lo, hi = deepest_decade(law)
    ts = []
    for d in (lo, hi):
        k = knob_of(d, master["switch"])
        if k == 0:
            raise PulseError(f"{folder}: the deepest decade's node at {d:.3g} s is not a pulse run")
        t, outcome = settled(run, knobs, k, d, f"k{k}_", knobs[k - 1].ref_tres)
        if outcome != "new":
            wrong.append((k, d, t))
        ts.append(t)
    tau_half = (ts[0] - ts[1]) / exact.ln(hi / lo)
    tau_deep = (law.ts_at(lo) - law.ts_at(hi)) / exact.ln(hi / lo)
    return {**out, "agreement_worst": max(k.agreement for k in knobs), "tau_deep": tau_deep,
            "tau_deep_half": tau_half, "tau_shift_pct": fit.shift_pct(tau_deep, tau_half),
            "knobs": [asdict(k) for k in knobs], "wrong": wrong, "runs": run.count}
