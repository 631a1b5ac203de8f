"""Settling time against the offset delta as a measured curve, monotone cubic in Ts (PCHIP)."""
from __future__ import annotations

import bisect
import math
from dataclasses import dataclass

from . import exact

HELDOUT_LIMIT_PCT = 5.0        # tau of neighbouring held-out runs, against the curve's local tau
SHARE_OF_TS = 0.05             # a held-out run may miss the curve by this share of its Ts
FLOOR_S = 2e-12                # or by this much, whichever is larger

# 64 halvings bring any interval up to 18 s below 1e-18 s. The count is fixed so that ts_at
# takes the same steps on every host.
HALVINGS = 64


class CurveError(ValueError):
    pass


def _ln(delta) -> float:
    d = float(delta)
    if not (d > 0 and math.isfinite(d)):
        raise CurveError(f"delta {delta!r} s is not positive and finite")
    return exact.ln(d)


def _end_slope(h0: float, h1: float, m0: float, m1: float) -> float:
    d = ((2 * h0 + h1) * m0 - h0 * m1) / (h0 + h1)
    # PCHIP would set a slope of the wrong sign to zero, which makes tau infinite at the end
    # node. We refuse the curve instead, because only a badly bent end can produce it.
    if not d < 0:
        raise CurveError(f"the curve bends too sharply at its end for a monotone cubic "
                         f"(end slope {d!r} from secants {m0!r} and {m1!r})")
    return d


def _slopes(ts, ln_delta) -> tuple:
    h = [b - a for a, b in zip(ts, ts[1:])]
    m = [(ln_delta[k + 1] - ln_delta[k]) / h[k] for k in range(len(h))]

    # weighted harmonic mean inside, in scipy's order of operations
    inner = []
    for k in range(1, len(h)):
        w1 = 2 * h[k] + h[k - 1]
        w2 = h[k] + 2 * h[k - 1]
        inner.append(1.0 / ((w1 / m[k - 1] + w2 / m[k]) / (w1 + w2)))

    first = _end_slope(h[0], h[1], m[0], m[1])
    last = _end_slope(h[-1], h[-2], m[-1], m[-2])
    return (first, *inner, last)


def _check_nodes(ts, ln_delta) -> None:
    if len(ts) != len(ln_delta):
        raise CurveError(f"{len(ts)} settling times and {len(ln_delta)} offsets")
    if len(ts) < 3:
        raise CurveError(f"{len(ts)} points: the curve needs at least 3")
    for t, y in zip(ts, ln_delta):
        if not (math.isfinite(t) and math.isfinite(y)):
            raise CurveError(f"node (ts {t!r}, ln delta {y!r}) is not finite")
    for k in range(len(ts) - 1):
        if not (ts[k + 1] > ts[k] and ln_delta[k + 1] < ln_delta[k]):
            raise CurveError(f"the curve must fall strictly: ln delta {ln_delta[k]!r} at ts "
                             f"{ts[k]!r} s, then {ln_delta[k + 1]!r} at {ts[k + 1]!r} s")


@dataclass(frozen=True)
class Curve:
    ts: tuple                  # s, strictly increasing
    ln_delta: tuple            # ln(delta / 1 s), strictly decreasing
    slopes: tuple              # d ln(delta) / dTs at each node, 1/s, negative

    def __post_init__(self):
        _check_nodes(self.ts, self.ln_delta)
        if len(self.slopes) != len(self.ts):
            raise CurveError(f"{len(self.slopes)} slopes for {len(self.ts)} nodes")
        if not all(s < 0 and math.isfinite(s) for s in self.slopes):
            raise CurveError("every node slope must be negative and finite")

    @classmethod
    def from_points(cls, points) -> Curve:
        """points: (delta, ts) of the fitted runs, in any order."""
        pts = [(float(d), float(t)) for d, t in points]
        for d, t in pts:
            _ln(d)
            if not math.isfinite(t):
                raise CurveError(f"no settling time at delta {d!r} s (ts {t!r})")
        pts.sort(key=lambda p: p[0], reverse=True)

        for (d0, t0), (d1, t1) in zip(pts, pts[1:]):
            if d0 == d1:
                raise CurveError(f"two runs at delta {d0!r} s")
            if not t1 > t0:
                raise CurveError(f"the curve must fall strictly: ts {t0!r} s at delta {d0!r} s, "
                                 f"but {t1!r} s at the smaller delta {d1!r} s")

        ts = tuple(t for _, t in pts)
        ln_delta = tuple(_ln(d) for d, _ in pts)
        _check_nodes(ts, ln_delta)
        return cls(ts, ln_delta, _slopes(ts, ln_delta))

    def _interval(self, ts: float) -> tuple[int, float]:
        x = float(ts)
        if not x >= self.ts[0]:
            raise CurveError(f"ts {ts!r} s lies before the curve's first point ({self.ts[0]!r} s)")
        if not x <= self.ts[-1]:
            raise CurveError(f"ts {ts!r} s lies past the curve's last point ({self.ts[-1]!r} s)")
        k = min(bisect.bisect_right(self.ts, x) - 1, len(self.ts) - 2)
        return k, (x - self.ts[k]) / (self.ts[k + 1] - self.ts[k])

    def _value(self, k: int, t: float) -> float:
        h = self.ts[k + 1] - self.ts[k]
        return ((2 * t * t * t - 3 * t * t + 1) * self.ln_delta[k]
                + (t * t * t - 2 * t * t + t) * h * self.slopes[k]
                + (-2 * t * t * t + 3 * t * t) * self.ln_delta[k + 1]
                + (t * t * t - t * t) * h * self.slopes[k + 1])

    def _derivative(self, k: int, t: float) -> float:
        h = self.ts[k + 1] - self.ts[k]
        secant = (self.ln_delta[k + 1] - self.ln_delta[k]) / h
        return (6 * t * (1 - t) * secant
                + (3 * t * t - 4 * t + 1) * self.slopes[k]
                + (3 * t * t - 2 * t) * self.slopes[k + 1])

    def ln_delta_at(self, ts: float) -> float:
        return self._value(*self._interval(ts))

    def delta_at(self, ts: float) -> float:
        return exact.exp(self.ln_delta_at(ts))

    def local_tau(self, ts: float) -> float:
        """-dTs / d ln(delta) at ts, s."""
        return -1.0 / self._derivative(*self._interval(ts))

    def _ts_at_ln(self, y: float) -> float:
        if not self.ln_delta[-1] <= y <= self.ln_delta[0]:
            raise CurveError(f"delta exp({y!r}) s lies outside the curve's points "
                             f"(exp({self.ln_delta[-1]!r}) to exp({self.ln_delta[0]!r}) s)")
        if y in self.ln_delta:
            return self.ts[self.ln_delta.index(y)]

        # ln_delta falls, so count the nodes above y
        k = sum(1 for v in self.ln_delta if v > y) - 1
        lo, hi = self.ts[k], self.ts[k + 1]
        h = hi - lo
        for _ in range(HALVINGS):
            mid = 0.5 * (lo + hi)
            if self._value(k, (mid - self.ts[k]) / h) > y:
                lo = mid
            else:
                hi = mid
        return 0.5 * (lo + hi)

    def ts_at(self, delta: float) -> float:
        return self._ts_at_ln(_ln(delta))

    def node_taus(self) -> list[float]:
        return [-1.0 / s for s in self.slopes]

    def to_json(self) -> dict:
        return {"ts": list(self.ts), "ln_delta": list(self.ln_delta), "slopes": list(self.slopes)}

    @classmethod
    def from_json(cls, data: dict) -> Curve:
        try:
            ts, ln_delta, slopes = (tuple(float(v) for v in data[key])
                                    for key in ("ts", "ln_delta", "slopes"))
        except KeyError as e:
            raise CurveError(f"curve without {e.args[0]!r}") from None
        curve = cls(ts, ln_delta, slopes)
        if slopes != _slopes(ts, ln_delta):
            raise CurveError("the stored slopes are not the PCHIP slopes of the stored nodes")
        return curve


def heldout_errors(curve: Curve, points) -> list[tuple]:
    """(delta, ts_run, ts_curve, error_s, share_pct) for each held-out run, largest delta first.
    error_s is ts_curve - ts_run, and share_pct its size in percent of the bound."""
    rows = []
    for d, ts_run in sorted(points, key=lambda p: p[0], reverse=True):
        if not math.isfinite(ts_run):
            raise CurveError(f"no settling time at delta {d!r} s (ts {ts_run!r})")
        ts_curve = curve.ts_at(d)
        error = ts_curve - ts_run
        bound = max(SHARE_OF_TS * ts_run, FLOOR_S)
        rows.append((d, ts_run, ts_curve, error, abs(error) / bound * 100.0))
    return rows


def heldout_taus(curve: Curve, points) -> list[tuple]:
    """(delta_i, delta_j, tau_pair, tau_curve, error_pct) for each neighbouring pair of held-out
    runs, delta_i > delta_j. The curve's tau is taken at the pair's midpoint in ln(delta)."""
    pts = sorted(points, key=lambda p: p[0], reverse=True)
    if len(pts) < 2:
        raise CurveError(f"{len(pts)} held-out points: a tau needs two")
    rows = []
    for (di, ti), (dj, tj) in zip(pts, pts[1:]):
        if not (math.isfinite(ti) and math.isfinite(tj)):
            raise CurveError(f"no settling time at delta {di!r} or {dj!r} s")
        ln_i, ln_j = _ln(di), _ln(dj)
        if not ln_i > ln_j:
            raise CurveError(f"two held-out runs at delta {di!r} s")
        tau_pair = (tj - ti) / (ln_i - ln_j)
        tau_curve = curve.local_tau(curve._ts_at_ln(0.5 * (ln_i + ln_j)))
        rows.append((di, dj, tau_pair, tau_curve, abs(tau_pair - tau_curve) / tau_curve * 100.0))
    return rows
