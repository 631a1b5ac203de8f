"""tau and Tw from fresh runs on the setup side of the balance point.

The law (truncation paper, eq. 1): Ts(delta) = tcq(delta) - tcq0 = tau ln(Tw / delta), with
delta = dt - dt_b > 0. The runs lie on a grid of five points a decade in ln(delta), from ten
times the resolution floor up past the knee where tcq bends toward tcq0; of each decade's five,
three are fitted and two, at the midpoints between fitted neighbours, are held out. Least
squares of tcq against ln(delta) over the fitted points where tcq follows the law (law_range:
below the knee, and above any offset where tcq stops growing) gives tau = -slope and Tw from the
intercept and tcq0. tau from the held-out points' own slope must lie within HELDOUT_LIMIT_PCT of
it; held-out points are never fitted and never set the range.
"""
from __future__ import annotations

import math
import statistics
from dataclasses import dataclass, field

from . import exact

PER_DECADE = 5
FIT_SLOTS = (0, 2, 4)          # of the five grid points a decade, these are fitted
HELD_SLOTS = (1, 3)            # and these held out (midpoints between fitted neighbours)
KNEE_RATIO = 0.95              # the law holds where the local slope keeps this share of its own
MIN_FIT_POINTS = 4
HELDOUT_LIMIT_PCT = 5.0        # tau from the held-out slope, against the fitted tau
SHIFT_LIMIT_PCT = 2.0          # tau under timestep halving


class FitError(RuntimeError):
    pass


@dataclass(frozen=True)
class GridPoint:
    index: int                 # position on the lattice: log10(delta) = index / PER_DECADE
    delta: float               # s, nominal
    role: str                  # "fit" or "held"


def grid(delta_lo: float, delta_hi: float) -> list[GridPoint]:
    """Lattice points 10^(i/5) from the first at or above delta_lo to the last at or below delta_hi."""
    if not (0 < delta_lo < delta_hi):
        raise FitError(f"grid needs 0 < delta_lo < delta_hi, not {delta_lo!r}, {delta_hi!r}")
    i0 = math.ceil(PER_DECADE * math.log10(delta_lo) - 1e-9)
    i1 = math.floor(PER_DECADE * math.log10(delta_hi) + 1e-9)
    pts = []
    for i in range(i0, i1 + 1):
        slot = i % PER_DECADE
        pts.append(GridPoint(i, exact.pow10(i / PER_DECADE), "fit" if slot in FIT_SLOTS else "held"))
    return pts


def law(delta, tau: float, tw: float, tcq0: float) -> list[float]:
    """tcq from the law: tcq0 + tau ln(Tw / delta), at each delta."""
    return [tcq0 + tau * exact.ln(tw / d) for d in delta]


def line(delta, tcq) -> tuple[float, float]:
    """Least squares tcq = a + b ln(delta); returns (a, b). Its figures go into committed
    files, so it takes no kernel that the CPU picks (exact.line)."""
    try:
        x = [exact.ln(d) for d in delta]
        return exact.line(x, tcq)
    except ValueError as e:
        raise FitError(f"no line through the points: {e}") from None


def fit_law(delta, tcq, tcq0: float) -> tuple[float, float]:
    """tau and Tw of the law through the points (least squares in ln(delta))."""
    a, b = line(delta, tcq)
    tau = -b
    if not tau > 0:
        raise FitError(f"tcq does not fall with delta (slope {b:.4g} s per e-fold)")
    return tau, exact.exp((a - tcq0) / tau)


def law_range(delta, tcq) -> tuple[float, float]:
    """Where tcq follows the law, from fitted-grid points sorted by delta: the run of intervals
    around the steepest one whose slope -dtcq/dln(delta) stays at or above KNEE_RATIO of the
    reference slope, the median of the steeper half. Above it is the knee where tcq bends
    toward tcq0; below it, where there is one, tcq stops growing as delta shrinks (seen at ff,
    data falling, below about 1e-17 s). Returns the least and greatest delta of that run."""
    d = [float(x) for x in delta]
    t = [float(x) for x in tcq]
    if len(d) != len(t):
        raise FitError(f"law range: {len(d)} offsets and {len(t)} delays")
    if len(d) < MIN_FIT_POINTS + 1:
        raise FitError(f"{len(d)} points: the law's range needs at least {MIN_FIT_POINTS + 1}")
    if any(not b > a for a, b in zip(d, d[1:])) or not d[0] > 0:
        raise FitError("law range: offsets must be positive and rise strictly")
    ln_d = [exact.ln(x) for x in d]
    if any(not b > a for a, b in zip(ln_d, ln_d[1:])):
        raise FitError("law range: offsets so close that their logarithms are equal")
    s = [-(t[i + 1] - t[i]) / (ln_d[i + 1] - ln_d[i]) for i in range(len(d) - 1)]
    ref = statistics.median(sorted(s)[len(s) // 2:])
    if not ref > 0:
        raise FitError("law range: tcq does not fall with delta")
    ok = [v >= KNEE_RATIO * ref for v in s]
    peak = max(range(len(s)), key=s.__getitem__)
    lo = peak
    while lo > 0 and ok[lo - 1]:
        lo -= 1
    hi = peak
    while hi < len(s) - 1 and ok[hi + 1]:
        hi += 1
    return d[lo], d[hi + 1]



def knee(delta, tcq) -> float:
    """The knee: the greatest delta where tcq still follows the law (law_range)."""
    return law_range(delta, tcq)[1]


@dataclass
class Fit:
    tau: float                 # s
    tw: float                  # s
    tcq0: float                # s
    knee: float                # s, greatest delta fitted
    delta_lo: float            # s, least delta fitted
    tau_heldout: float         # s, from the held-out points' own slope
    heldout_err_pct: float
    n_fit: int
    n_held: int
    points: list = field(default_factory=list)    # (delta, tcq, role, used)

    def as_dict(self) -> dict:
        return dict(self.__dict__)


def characterise(points: list[tuple[float, float, str]], tcq0: float) -> Fit:
    """points: (delta measured, tcq, role) of the fresh runs; role 'fit' or 'held'."""
    for dlt, tcq, role in points:
        if role not in ("fit", "held"):
            raise FitError(f"unknown role {role!r}")
        if not dlt > 0:
            raise FitError(f"a setup-side point has delta {dlt!r} <= 0")
        if tcq is None or not math.isfinite(tcq):
            raise FitError(f"no clock-to-Q at delta {dlt!r}")
    fit_pts = sorted((d, t) for d, t, r in points if r == "fit")
    held_pts = sorted((d, t) for d, t, r in points if r == "held")
    lo, k = law_range([d for d, _ in fit_pts], [t for _, t in fit_pts])
    used = [(d, t) for d, t in fit_pts if lo <= d <= k]
    held = [(d, t) for d, t in held_pts if lo < d < k]
    if len(used) < MIN_FIT_POINTS:
        raise FitError(f"{len(used)} fitted points below the knee; at least {MIN_FIT_POINTS} needed")
    tau, tw = fit_law([d for d, _ in used], [t for _, t in used], tcq0)
    tau_h = heldout_tau(held, lo, k)
    err = abs(tau_h - tau) / tau * 100.0
    pts = [(d, t, r, (r == "fit" and lo <= d <= k)) for d, t, r in sorted(points)]
    return Fit(tau, tw, tcq0, k, used[0][0], tau_h, err, len(used), len(held), pts)


def heldout_tau(points, lo: float, hi: float) -> float:
    """tau from the slope of the held-out points (delta, tcq) with lo < delta < hi."""
    held = sorted((d, t) for d, t in points if lo < d < hi)
    if len(held) < 2:
        raise FitError(f"{len(held)} held-out points below the knee; at least 2 needed")
    _, b = line([d for d, _ in held], [t for _, t in held])
    return -b


def fit_in_range(points, lo: float, hi: float, tcq0: float) -> tuple[float, float]:
    """tau and Tw from the points (delta, tcq) with lo <= delta <= hi: the range another fit
    found, as the convergence search at half the timestep uses the full-step fit's range."""
    used = [(d, t) for d, t in points if lo <= d <= hi]
    if len(used) < MIN_FIT_POINTS:
        raise FitError(f"{len(used)} points in [{lo:.3g}, {hi:.3g}] s; at least {MIN_FIT_POINTS} needed")
    return fit_law([d for d, _ in used], [t for _, t in used], tcq0)


def heldout_ok(err_pct: float, limit: float = HELDOUT_LIMIT_PCT) -> bool:
    """The held-out slope agrees with the fit: error under the limit."""
    if not math.isfinite(err_pct) or err_pct < 0:
        raise FitError(f"held-out error {err_pct!r} is not a percentage")
    return err_pct < limit


def shift_pct(tau: float, tau_half: float) -> float:
    """How far tau moves under timestep halving, in percent of tau."""
    if not (tau > 0 and tau_half > 0):
        raise FitError(f"tau values must be positive, not {tau!r}, {tau_half!r}")
    return abs(tau_half - tau) / tau * 100.0


def shift_ok(pct: float, limit: float = SHIFT_LIMIT_PCT) -> bool:
    if not math.isfinite(pct) or pct < 0:
        raise FitError(f"tau shift {pct!r} is not a percentage")
    return pct < limit
