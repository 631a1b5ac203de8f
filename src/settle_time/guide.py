"""The law-guided balance search on one knob: the data edge's offset, or a pulse's amplitude.

On the setup side the law Ts = tau ln(Tw / (x - x_b)) makes e^(-Ts/tau) linear in the knob x,
vanishing at the balance x_b. A line through the nearest new runs predicts x_b, the next run is
placed a few decades closer to it, keep runs bound it from below, and bisection closes whatever
bracket the law leaves (reports/past_the_floor.md).
"""
from __future__ import annotations

from dataclasses import dataclass
from typing import Callable

from . import exact

STEP = 1e-2               # next run at this share of the nearest new run's predicted distance
STEP_BACK = 10.0          # after a law run that kept the old value, the share grows this much
CLOSE = 4.0               # within this many resolutions of the prediction, the bracket is closed
CLOSE_AT = 0.45           # closing runs sit this share of the resolution either side of it
ROOT_HALVINGS = 200       # bisection steps of the three-point solve, in ln(x1 - x_b)
MIN_RISE = 1e-12          # s, least settling rise between neighbouring runs that a solve uses
ROUGH = 2.0               # a law run this far off its predicted distance marks the law rough
BELOW = 2.0               # while it is rough, keep-side runs go this many distances below it


class GuideError(RuntimeError):
    pass


class NotBracketed(GuideError):
    """The first two runs of a search do not give the new and the old value."""


class StepLimit(GuideError):
    """The bracket did not close within the search's run limit."""


@dataclass
class Step:
    x: float                  # knob value as run, oriented so that new lies above keep
    outcome: str              # new or keep
    ts: float | None          # s, settling measure of a new run
    how: str                  # start, law, close or bisect
    record: object = None     # what the runner gave back, kept for the caller


@dataclass
class Result:
    steps: list
    x_new: float              # least x that gave the new value
    x_keep: float             # greatest x that kept the old value
    monotonic: bool
    floor: float              # bracket width, or the width of the region holding both outcomes
    tau: float | None         # local tau of the last prediction (s), where there was one
    predicted: float | None = None   # x_b the law gave where the search stopped on trust

    @property
    def x_b(self) -> float:
        return 0.5 * (self.x_new + self.x_keep)

    @property
    def runs(self) -> int:
        return len(self.steps)


def solve(points, lo: float) -> tuple[float, float] | None:
    """x_b and the local tau from the three new runs nearest the balance, (x, ts) with x rising:
    the x_b in (lo, x1) where the two neighbouring pairs give one tau. None where the three do
    not fall as the law does or no such x_b lies above lo."""
    if len(points) < 3:
        return None
    (x1, t1), (x2, t2), (x3, t3) = points[:3]
    # far from the balance Q's delay hardly moves, and such runs say nothing of it
    if not (x1 < x2 < x3 and t1 - t2 > MIN_RISE and t2 - t3 > MIN_RISE and x1 > lo):
        return None
    d21, d31 = x2 - x1, x3 - x1

    def g(ln_u):
        u = exact.exp(ln_u)
        return (t1 - t2) * exact.ln((d31 + u) / (d21 + u)) - (t2 - t3) * exact.ln((d21 + u) / u)

    hi = exact.ln(x1 - lo)
    if not g(hi) > 0:
        return None
    low = hi - 120.0                  # 52 decades below the bracket: g is negative there
    if not g(low) < 0:
        return None
    for _ in range(ROOT_HALVINGS):
        mid = 0.5 * (low + hi)
        if g(mid) > 0:
            hi = mid
        else:
            low = mid
    u = exact.exp(0.5 * (low + hi))
    tau = (t1 - t2) / exact.ln((d21 + u) / u)
    return x1 - u, tau


def through(points, lo: float, tau: float) -> float | None:
    """x_b from the two nearest new runs and a given tau: the zero of the line through
    e^(-ts/tau). None where it does not lie in (lo, x1)."""
    if len(points) < 2 or not tau > 0:
        return None
    (x1, t1), (x2, t2) = points[:2]
    if not (x1 < x2 and t1 - t2 > MIN_RISE):
        return None
    ratio = exact.exp((t1 - t2) / tau)
    xb = x1 - (x2 - x1) / (ratio - 1.0)
    return xb if lo < xb < x1 else None


def predict(points, lo: float, tau_hint: float | None = None) -> tuple[float, float] | None:
    """x_b and tau from the new runs (x, ts), nearest first, above the greatest keep lo."""
    got = solve(points, lo)
    if got is not None:
        return got
    if tau_hint:
        xb = through(points, lo, tau_hint)
        if xb is not None:
            return xb, tau_hint
    return None


def search(run: Callable[[float, str], Step], x_new: float, x_keep: float, resolution: float,
           limit: int, hints=(), tau_hint: float | None = None, stop_width: float | None = None,
           step: float = STEP, snap: Callable[[float], float] | None = None,
           trust: float | None = None) -> Result:
    """Bracket the balance to `resolution` (or to `stop_width`, where a coarse path can go no
    finer), in at most `limit` runs. run(x, how) runs the knob at x and returns its Step; hints
    are (x, ts) of new runs of an earlier search, used for predictions and never as bracket ends.
    snap gives the x that a path with a quantum will run for a requested x. With trust, the
    search also stops once a law run has landed where predicted and the balance lies within
    trust of the nearest new run; the result's predicted x_b then says where."""
    snap = snap or (lambda x: x)
    if not (resolution > 0 and x_new > x_keep and limit >= 2):
        raise GuideError(f"search needs x_new > x_keep, a positive resolution and a limit of 2 or "
                         f"more, not {x_new!r}, {x_keep!r}, {resolution!r}, {limit!r}")
    steps: list[Step] = []
    target = max(resolution, stop_width or 0.0)

    def go(x, how):
        if len(steps) >= limit:
            raise StepLimit(f"the bracket did not close to {target:.3g} in {limit} runs "
                            f"(last {steps[-1].how} run at {steps[-1].x!r})")
        st = run(x, how)
        if st.outcome not in ("new", "keep"):
            raise GuideError(f"run at {x!r} gave {st.outcome!r}, neither new nor keep")
        if st.outcome == "new" and st.ts is None:
            raise GuideError(f"new run at {x!r} has no settling time")
        steps.append(st)
        return st

    snapped = {snap(x_new), snap(x_keep)}
    first, second = go(x_new, "start"), go(x_keep, "start")
    if first.outcome != "new" or second.outcome != "keep":
        raise NotBracketed(f"the start does not bracket the balance: {x_new!r} gave {first.outcome}, "
                           f"{x_keep!r} gave {second.outcome} (expected new, keep)")
    share, closing, tau, rough, probed, landed = step, True, tau_hint, False, False, False
    while True:
        news = sorted((s for s in steps if s.outcome == "new"), key=lambda s: s.x)
        lo_new = news[0].x
        hi_keep = max(s.x for s in steps if s.outcome == "keep")
        if hi_keep >= lo_new:
            return Result(steps, lo_new, hi_keep, False, hi_keep - lo_new, tau)
        if lo_new - hi_keep <= target:
            return Result(steps, lo_new, hi_keep, True, lo_new - hi_keep, tau)
        points = sorted([(s.x, s.ts) for s in news] + [(x, t) for x, t in hints if x > lo_new])
        got = predict(points, hi_keep, tau)
        x, how = 0.5 * (lo_new + hi_keep), "bisect"
        if got is not None:
            xb, tau = got
            near = lo_new - xb
            if trust and landed and near <= trust:
                return Result(steps, lo_new, hi_keep, True, lo_new - hi_keep, tau, xb)
            # far from the balance, or where the law has not yet landed a run where it said
            # (above the knee), the law steps on; near it, two runs close the bracket about it
            if near > CLOSE * target or not (landed or near <= CLOSE * resolution):
                if rough and not probed and hi_keep < xb - BELOW * near:
                    x, how = xb - BELOW * near, "law"
                else:
                    x, how = xb + share * near, "law"
            elif closing and lo_new - xb > CLOSE_AT * target:
                x, how = xb + CLOSE_AT * target, "close"
            elif closing and xb - hi_keep > CLOSE_AT * target:
                x, how = xb - CLOSE_AT * target, "close"
            if not hi_keep < snap(x) < lo_new or snap(x) in snapped:
                x, how = 0.5 * (lo_new + hi_keep), "bisect"
        if snap(x) in snapped:
            # a path with a quantum (the data ramp's start) would run an offset it has run
            raise GuideError(f"the path cannot go finer than its bracket of {lo_new - hi_keep:.3g}")
        snapped.add(snap(x))
        st = go(x, how)
        probed = how == "law" and x < xb
        if how == "law" and x > xb and st.outcome == "new":
            # the distance the law predicted for this run, against the one its settling implies
            off = (st.ts - news[0].ts) / tau - exact.ln((lo_new - xb) / (x - xb))
            rough = abs(off) > exact.ln(ROUGH)
            landed = not rough
        if how == "law" and x > xb and st.outcome == "keep":
            share = min(0.5, share * STEP_BACK)
        if how == "close" and (st.outcome == "new") != (x > xb):
            closing = False
