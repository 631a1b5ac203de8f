"""tau from the exponential divergence of a latch's two storage nodes, V1 - V2 ~ e^(t/tau)
(metastability slides, "Circuit Model Analysis"), as a check on the fitted tau."""
from __future__ import annotations

import dataclasses
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import balance, exact, spice

# The deviation is fitted while it lies between these (V): above the solver's voltage
# tolerance (reltol 1e-3 of a 0.6 V node) and below where the latch leaves its linear region.
LOW = 1e-3
HIGH = 0.1
MIN_SAMPLES = 8
STRAIGHT = 0.02            # rms residual of ln|deviation| allowed over the stretch
DELTA = 1e-20              # s, the two runs sit this far either side of dt_b


class DivergenceError(RuntimeError):
    pass


@dataclass
class Divergence:
    tau: float             # s
    t_from: float          # s after the deciding clock edge, start of the straight stretch
    t_to: float
    samples: int
    rms: float             # rms residual of ln|deviation|
    delta: float           # s
    runs: int

    def to_json(self) -> dict:
        return dataclasses.asdict(self)


def rate(t, deviation, low: float = LOW, high: float = HIGH) -> tuple[float, float, float, int, float]:
    """tau of the stretch where |deviation| grows from low to high: least squares of
    ln|deviation| against t. Returns (tau, t_from, t_to, samples, rms)."""
    t = np.asarray(t, dtype=float)
    a = np.abs(np.asarray(deviation, dtype=float))
    if t.size != a.size or t.size < 2:
        raise DivergenceError(f"time and deviation differ in length ({t.size}, {a.size})")
    if not np.all(np.isfinite(a)):
        raise DivergenceError("the deviation holds a value that is not finite")
    if a.max() < low:
        raise DivergenceError(f"the deviation never leaves the noise: at most {a.max():.3g} V, "
                              f"under {low:g} V")
    top = np.nonzero(a >= high)[0]
    if top.size == 0:
        raise DivergenceError(f"the deviation stops at {a.max():.3g} V, short of {high:g} V "
                              "(saturated before it)")
    hi = int(top[0])
    below = np.nonzero(a[:hi] < low)[0]
    if below.size == 0:
        raise DivergenceError(f"the deviation starts above {low:g} V")
    lo = int(below[-1]) + 1
    n = hi - lo
    if n < MIN_SAMPLES:
        raise DivergenceError(f"{n} samples between {low:g} and {high:g} V; "
                              f"at least {MIN_SAMPLES} needed")
    x = t[lo:hi].tolist()
    y = [exact.ln(v) for v in a[lo:hi].tolist()]
    icpt, slope = exact.line(x, y)
    if not slope > 0:
        raise DivergenceError("the deviation does not grow")
    residuals = [w - (icpt + slope * u) for u, w in zip(x, y)]
    rms = math.sqrt(exact.mean(r * r for r in residuals))
    if rms > STRAIGHT:
        raise DivergenceError(f"ln|deviation| is not straight between {low:g} and {high:g} V "
                              f"(rms residual {rms:.3g})")
    return 1.0 / slope, x[0], x[-1], n, rms


def differential(blocks: list[dict], nodes: tuple[str, str], deck="?") -> tuple[np.ndarray, ...]:
    """V1 - V2 of the first two runs of a session, the second on the first's time points."""
    if len(blocks) < 2:
        raise DivergenceError(f"ngspice run {deck}: {len(blocks)} runs written, two needed")
    out = []
    for b in blocks[:2]:
        for n in nodes:
            if f"v(xdut.{n})" not in b:
                raise DivergenceError(f"ngspice run {deck}: node {n} was not written")
        out.append(b[f"v(xdut.{nodes[0]})"] - b[f"v(xdut.{nodes[1]})"])
    t = blocks[0]["time"]
    return t, out[0], np.interp(t, blocks[1]["time"], out[1])


def master(s: balance.Setup, folder: Path, dt_b: float, tstop: float, coarse: float,
           delta: float = DELTA) -> Divergence:
    """The master latch's tau with the clock held high. The two nodes' metastable levels differ
    (by 7 mV at tt, data rising, and 20 mV falling), so ln|V1 - V2| of one run is not straight;
    half the difference between a run delta above dt_b and one delta below cancels that level
    and leaves the growing part."""
    if not s.cell.master:
        raise DivergenceError(f"{s.cell.name}: no master latch nodes named")
    probe = dataclasses.replace(s, nodes=tuple(s.cell.master))
    recs = balance.offsets_session(probe, folder, [dt_b + delta, dt_b - delta], tstop, coarse=coarse,
                                   name="divergence")
    got = [r.outcome for r in recs]
    if got != ["new", "keep"]:
        raise DivergenceError(f"{folder}/divergence: runs at dt_b +- {delta:g} s gave {', '.join(got)}; "
                              "expected new, keep")
    run = folder / "divergence"
    t, v_new, v_keep = differential(spice.read_wrdata(run / "runs.txt"), probe.cell.master, run)
    after = t >= s.t_clk
    tau, t0, t1, n, rms = rate(t[after], 0.5 * (v_new - v_keep)[after])
    return Divergence(tau, t0 - s.t_clk, t1 - s.t_clk, n, rms, delta, len(recs))


def error_pct(tau_fit: float, tau_div: float) -> float:
    """The fitted tau against the divergence tau, in percent of the latter."""
    if not (tau_fit > 0 and tau_div > 0 and math.isfinite(tau_fit) and math.isfinite(tau_div)):
        raise DivergenceError(f"tau values must be positive, not {tau_fit!r}, {tau_div!r}")
    return abs(tau_fit - tau_div) / tau_div * 100.0
