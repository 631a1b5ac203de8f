"""A stage's settling law dt(T): one segment, or a flip-flop's master and slave phases."""
from __future__ import annotations

import math
from dataclasses import dataclass
from typing import Sequence

from . import logdomain

AGREE_PCT = 5.0
HIGH_RTOL = 1e-12


class LawError(ValueError):
    pass


class SlaveFasterError(LawError):
    pass


def _time(name: str, value) -> float:
    return logdomain.positive(name, value, LawError)


def _ps(t: float) -> str:
    return f"{t * 1e12:.6g} ps"


@dataclass(frozen=True)
class StageLaw:
    """dt(T), the data-to-clock offset that settles in T = tcq - tcq0.

    Master segment Tw_m e^(-T/tau_m) below T_f. With a slave segment, from T_f on,
    Tw_sf e^(-T_n/tau_m) e^(-(T - T_n)/tau_s), where T_n = high - tcq0 is the clock's fall and
    Tw_sf the slave's window referred to it. Such a law holds only at the clock high time it
    was built for. A law without one holds at any."""
    tau_m: float
    tw_m: float
    tcq0: float | None = None
    tau_s: float | None = None
    tw_sf: float | None = None
    high: float | None = None
    knee: float | None = None

    def __post_init__(self):
        for name in ("tau_m", "tw_m", "tcq0", "tau_s", "tw_sf", "high", "knee"):
            value = getattr(self, name)
            if value is not None or name in ("tau_m", "tw_m"):
                object.__setattr__(self, name, _time(name, value))

        slave = {name: getattr(self, name) for name in ("tau_s", "tw_sf", "high", "tcq0")}
        if any(v is not None for k, v in slave.items() if k != "tcq0"):
            missing = [k for k, v in slave.items() if v is None]
            if missing:
                raise LawError(f"a slave segment needs tau_s, tw_sf, high and tcq0: "
                               f"{', '.join(missing)} missing")
            # The exact window's invariants rest on the slave being the slower phase.
            if self.tau_s < self.tau_m:
                raise SlaveFasterError(f"tau_s {_ps(self.tau_s)} is below tau_m "
                                       f"{_ps(self.tau_m)}; the slave may not resolve faster "
                                       f"than the master")
            if self.tau_s == self.tau_m and self.tw_sf != self.tw_m:
                raise LawError(f"tau_s and tau_m are both {_ps(self.tau_m)} with a step of "
                               f"{math.log(self.tw_sf / self.tw_m):.6g} in ln dt, so the two "
                               f"segments never meet")

    # phase boundary

    @property
    def t_n(self) -> float:
        """The clock's fall in settling time, high - tcq0; inf for one segment."""
        if self.high is None:
            return math.inf
        return self.high - self.tcq0

    @property
    def t_f(self) -> float:
        """Where the two segments meet; inf for one segment."""
        if self.high is None:
            return math.inf
        if self.tau_s == self.tau_m:
            return self.t_n
        step = math.log(self.tw_sf / self.tw_m)
        return self.t_n - step * self.tau_m * self.tau_s / (self.tau_s - self.tau_m)

    def _slave(self, t: float) -> bool:
        return self.high is not None and t >= self.t_f

    def ln_dt(self, t: float) -> float:
        """ln dt(T)."""
        if self._slave(t):
            return (math.log(self.tw_sf) - self.t_n / self.tau_m
                    - (t - self.t_n) / self.tau_s)
        return math.log(self.tw_m) - t / self.tau_m

    def local_tau(self, t: float) -> float:
        """-dt/(d dt/dT) at T; at T_f the slave's."""
        return self.tau_s if self._slave(t) else self.tau_m

    def settling(self, delta: float) -> float:
        """The settling time T of an offset delta, the inverse of dt."""
        ln_delta = math.log(_time("delta", delta))
        if self.high is None or ln_delta > self.ln_dt(self.t_f):
            return self.tau_m * (math.log(self.tw_m) - ln_delta)
        return self.t_n + self.tau_s * (math.log(self.tw_sf) - self.t_n / self.tau_m - ln_delta)

    # clock high time

    def check_high(self, high: float) -> None:
        if self.high is None:
            return
        h = _time("high", high)
        if abs(h - self.high) > HIGH_RTOL * max(h, self.high):
            raise LawError(f"the law was built for a clock high time of {_ps(self.high)}, "
                           f"not {_ps(h)}")

    def at(self, high: float) -> StageLaw:
        self.check_high(high)
        return self

    # nested window of a stage followed by a window W

    def _pieces(self, ts: float, ln_w: float) -> list[tuple[float, float, float]]:
        """(start, ln length, tau) of each segment that [ts, ts + W] covers."""
        w = math.exp(ln_w) if ln_w < 709.0 else math.inf
        before = self.t_f - ts
        if ts < self.t_f and w > before:
            rest = w - before
            ln_rest = math.log(rest) if math.isfinite(rest) else ln_w
            return [(ts, math.log(before), self.tau_m), (self.t_f, ln_rest, self.tau_s)]
        return [(ts, ln_w, self.local_tau(ts))]

    def ln_window(self, ts: float, ln_w_next: float) -> float:
        """ln(dt(ts) - dt(ts + W)), W = e^ln_w_next."""
        terms = [self.ln_dt(start) + logdomain.ln_one_minus_exp(ln_len - math.log(tau))
                 for start, ln_len, tau in self._pieces(ts, ln_w_next)]
        return terms[0] if len(terms) == 1 else logdomain.logsumexp(terms)

    def ln_linear(self, ts: float, ln_w_next: float) -> float:
        """ln of the truncated step, dt(start) length / tau summed over the pieces."""
        # the same order of sums as ln_window, so that rounding keeps exact <= linear
        terms = [self.ln_dt(start) + (ln_len - math.log(tau))
                 for start, ln_len, tau in self._pieces(ts, ln_w_next)]
        return terms[0] if len(terms) == 1 else logdomain.logsumexp(terms)

    def ln_step_error(self, ts: float, ln_w_next: float) -> float:
        """ln eps of the truncated step, eps = linear / exact - 1."""
        pieces = self._pieces(ts, ln_w_next)
        if len(pieces) == 1:
            _, ln_len, tau = pieces[0]
            return logdomain.ln_step_error(ln_len - math.log(tau))

        # remainders summed over the pieces, over the whole exact window
        exact = []
        remainder = []
        for start, ln_len, tau in pieces:
            ln_x = ln_len - math.log(tau)
            ln_piece = self.ln_dt(start) + logdomain.ln_one_minus_exp(ln_x)
            exact.append(ln_piece)
            remainder.append(ln_piece + logdomain.ln_step_error(ln_x))
        return logdomain.logsumexp(remainder) - logdomain.logsumexp(exact)


# law from the slave fits at two characterisation high times

def _slave_fits(slave_fits) -> list[tuple[float, float, float]]:
    try:
        fits = list(slave_fits)
    except TypeError:
        raise LawError(f"slave fits must be a sequence, not {slave_fits!r}") from None
    if len(fits) != 2:
        raise LawError(f"two slave fits are needed, not {len(fits)}")
    out = []
    for i, fit in enumerate(fits, 1):
        try:
            high, tau_s, tw_s = fit
        except (TypeError, ValueError):
            raise LawError(f"slave fit {i}: expected (high, tau_s, tw_s), not {fit!r}") from None
        out.append((_time(f"slave fit {i} high", high), _time(f"slave fit {i} tau_s", tau_s),
                    _time(f"slave fit {i} tw_s", tw_s)))
    return out


def _ln_tw_sf(fit: tuple[float, float, float], tau_m: float, tcq0: float) -> float:
    """ln Tw_sf from a direct fit dt(T) = Tw_s e^(-T/tau_s) at its own high time."""
    high, tau_s, tw_s = fit
    t_n = high - tcq0
    return math.log(tw_s) + t_n / tau_m - t_n / tau_s


def agreement(slave_fits: Sequence, tau_m: float, tcq0: float) -> tuple[float, float]:
    """tau_s and Tw_sf of the two fits, each as |a - b| / min(a, b) in percent."""
    first, second = _slave_fits(slave_fits)
    tau_m = _time("tau_m", tau_m)
    tcq0 = _time("tcq0", tcq0)
    tau_pct = abs(first[1] - second[1]) / min(first[1], second[1]) * 100
    ln_ratio = abs(_ln_tw_sf(first, tau_m, tcq0) - _ln_tw_sf(second, tau_m, tcq0))
    return tau_pct, math.expm1(ln_ratio) * 100


def build(tau_m: float, tw_m: float, tcq0: float, slave_fits: Sequence, high: float,
          knee: float | None = None) -> StageLaw:
    """The two-phase law at clock high time high, from slave fits (H_i, tau_s_i, Tw_s_i) at two
    characterisation high times that agree within 5%."""
    fits = _slave_fits(slave_fits)
    tau_m = _time("tau_m", tau_m)
    tcq0 = _time("tcq0", tcq0)
    tau_pct, tw_pct = agreement(fits, tau_m, tcq0)
    ln_tw_sf = [_ln_tw_sf(fit, tau_m, tcq0) for fit in fits]
    if tau_pct > AGREE_PCT or tw_pct > AGREE_PCT:
        (h1, tau1, _), (h2, tau2, _) = fits
        raise LawError(f"the slave fits at high {_ps(h1)} and {_ps(h2)} disagree: tau_s "
                       f"{_ps(tau1)} and {_ps(tau2)} ({tau_pct:.6g}%), Tw_sf "
                       f"{_ps(math.exp(ln_tw_sf[0]))} and {_ps(math.exp(ln_tw_sf[1]))} "
                       f"({tw_pct:.6g}%); both must agree within {AGREE_PCT:g}%")
    tau_s = (fits[0][1] + fits[1][1]) / 2
    return StageLaw(tau_m, tw_m, tcq0, tau_s, math.exp(sum(ln_tw_sf) / 2), high, knee)
