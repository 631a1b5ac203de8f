"""MTBF of a synchroniser chain from each stage's settling law, after the truncation paper
(sections 2 and 3): one stage by eq. 5, n stages by the truncated product of eq. 15 and by the
exact nested window, and the relative truncation error of eqs. 16 and 17.

Windows, MTBFs and errors are carried as natural logarithms, because e^(Ts/tau) overflows a
double past Ts/tau = 709 and the nested window underflows near 745. Tw is the setup-side
window until the hold side is characterised, so every MTBF here is a setup-side figure.
"""
from __future__ import annotations

import math
from dataclasses import dataclass
from typing import Mapping, Sequence

import mpmath

from . import law
from .logdomain import exp_or_inf, ln_expm1, ln_log1p, logsumexp, positive

LN10 = math.log(10.0)
YEAR_S = 365.25 * 86400.0       # Julian year


class MtbfError(ValueError):
    pass


class TruncationDomainError(MtbfError):
    pass


def _positive(name: str, value) -> float:
    return positive(name, value, MtbfError)


@dataclass(frozen=True)
class Stage:
    """One stage's law dt(T) and the settling time Ts it is given. The law's knee is the
    greatest offset where the fit holds; a settling time whose window would lie above it is
    refused, because the law would be extrapolated there."""
    law: law.StageLaw
    ts: float                   # s

    def __post_init__(self):
        if not isinstance(self.law, law.StageLaw):
            raise MtbfError(f"the stage's law must be a StageLaw, not {self.law!r}")
        object.__setattr__(self, "ts", _positive("ts", self.ts))

    @classmethod
    def single(cls, tau: float, tw: float, ts: float, knee: float | None = None) -> Stage:
        """A stage with the one-segment law dt(T) = Tw e^(-T/tau) (eq. 2)."""
        tau = _positive("tau", tau)
        tw = _positive("tw", tw)
        ts = _positive("ts", ts)
        if knee is not None:
            knee = _positive("knee", knee)
        return cls(law.StageLaw(tau, tw, knee=knee), ts)

    @property
    def knee(self) -> float | None:
        return self.law.knee

    def ln_dt(self) -> float:
        """ln dt(Ts), the input window that settles in Ts or longer."""
        return self.law.ln_dt(self.ts)

    def knee_ts(self) -> float:
        """The least settling time where the law holds, dt(T) = knee."""
        if self.knee is None:
            raise MtbfError("the stage has no knee")
        return self.law.settling(self.knee)


@dataclass(frozen=True)
class Windows:
    """One data edge through the chain; every figure is a natural logarithm, windows in s."""
    exact: tuple[float, ...]        # W_k, the exact nested window
    linear: tuple[float, ...]       # the truncated product's window at stage k (eq. 14)
    step_error: tuple[float, ...]   # eps_k of the linear step at stages 1 .. n-1
    error: float                    # the chain's relative truncation error, -inf for one stage
    domain: str                     # why the truncated product is undefined, or ''


def windows(stages: Sequence[Stage]) -> Windows:
    """The nested windows, from the last stage back to the first: W_n = dt_n(Ts_n),
    W_k = dt_k(Ts_k) - dt_k(Ts_k + W_(k+1)), which for one segment is
    Tw_k e^(-Ts_k/tau_k) (1 - e^(-W_(k+1)/tau_k)). The truncated product and the domain
    rule take the local tau at Ts_k."""
    if len(stages) < 1:
        raise MtbfError("a chain needs at least one stage")
    for i, s in enumerate(stages, 1):
        if not isinstance(s, Stage):
            raise MtbfError(f"stage {i} is not a Stage: {s!r}")
        if s.knee is not None and s.ln_dt() > math.log(s.knee):
            raise MtbfError(f"stage {i}: settling time {s.ts * 1e12:.6g} ps lies below the knee "
                            f"of its law ({s.knee_ts() * 1e12:.6g} ps, where the window is "
                            f"{s.knee * 1e15:.6g} fs); the law would be extrapolated")

    n = len(stages)
    exact = [0.0] * n
    linear = [0.0] * n
    steps = [0.0] * (n - 1)
    domain = ""
    exact[-1] = linear[-1] = stages[-1].ln_dt()
    for k in range(n - 2, -1, -1):
        s = stages[k]
        exact[k] = s.law.ln_window(s.ts, exact[k + 1])
        linear[k] = s.law.ln_linear(s.ts, linear[k + 1])
        steps[k] = s.law.ln_step_error(s.ts, exact[k + 1])
        ln_step = linear[k + 1] - math.log(s.law.local_tau(s.ts))
        if ln_step >= 0 and not domain:
            domain = (f"stage {k + 1}: the linear step W{k + 2}/tau{k + 1} = "
                      f"{exp_or_inf(ln_step):.6g} is not below 1, so the truncated "
                      f"product (eq. 15) is outside its domain")

    # total error as expm1(sum log1p eps_k), each term kept as a logarithm
    error = ln_expm1(logsumexp([ln_log1p(e) for e in steps])) if steps else -math.inf
    return Windows(tuple(exact), tuple(linear), tuple(steps), error, domain)


@dataclass(frozen=True)
class Mtbf:
    """MTBF of a chain, data transitions split evenly between the edges given."""
    ln_exact_s: float
    ln_linear_s: float              # the truncated product's MTBF, defined where domain is ''
    ln_error: float                 # ln(MTBF_exact / MTBF_truncated - 1)
    domain: str
    edges: dict                     # edge name -> Windows

    @property
    def ln_truncated_s(self) -> float:
        if self.domain:
            raise TruncationDomainError(self.domain)
        return self.ln_linear_s

    @property
    def log10_exact_s(self) -> float:
        return self.ln_exact_s / LN10

    @property
    def log10_truncated_s(self) -> float:
        return self.ln_truncated_s / LN10

    @property
    def truncation_error(self) -> float:
        """MTBF_exact / MTBF_truncated - 1 (eq. 16 over the chain); 0 for one stage."""
        return exp_or_inf(self.ln_error)


def mtbf(tc: float, td: float, chains: Mapping[str, Sequence[Stage]]) -> Mtbf:
    """MTBF = Tc Td / W_1 for each data edge (eq. 5 and eq. 15), with 1/Td split evenly between
    the edges given in chains (edge name -> stages)."""
    ln_tc = math.log(_positive("Tc", tc))
    ln_td = math.log(_positive("Td", td))
    if not chains:
        raise MtbfError("no data edge given")
    sizes = {len(st) for st in chains.values()}
    if len(sizes) != 1:
        raise MtbfError(f"the edges' chains have different stage counts: {sorted(sizes)}")
    edges = {}
    for name, st in chains.items():
        where = f"data {name}: " if len(chains) > 1 else ""
        try:
            edges[name] = windows(st)
        except MtbfError as e:
            raise MtbfError(f"{where}{e}") from None

    share = math.log(len(edges))
    w_exact = [w.exact[0] for w in edges.values()]
    w_linear = [w.linear[0] for w in edges.values()]
    ln_exact = ln_tc + ln_td + share - logsumexp(w_exact)
    ln_linear = ln_tc + ln_td + share - logsumexp(w_linear)
    # the edges' errors weighted by their exact windows: sum W_e eps_e / sum W_e
    ln_error = logsumexp([w.exact[0] + w.error for w in edges.values()]) - logsumexp(w_exact)
    domain = "; ".join((f"data {e}: " if len(edges) > 1 else "") + w.domain
                       for e, w in edges.items() if w.domain)
    return Mtbf(ln_exact, ln_linear, ln_error, domain, edges)


def single(tc: float, td: float, stage: Stage) -> float:
    """ln MTBF of one stage, MTBF = Tc Td / dt(Ts), eq. 5 for one segment."""
    return math.log(_positive("Tc", tc)) + math.log(_positive("Td", td)) - stage.ln_dt()


def worst(by_corner: Mapping[str, Mtbf], method: str = "exact") -> tuple[str, Mtbf]:
    """The least MTBF over corners, with the corner that gives it."""
    if not by_corner:
        raise MtbfError("no corner given")
    if method not in ("exact", "truncated"):
        raise MtbfError(f"unknown method {method!r}: exact or truncated")
    attr = "ln_exact_s" if method == "exact" else "ln_truncated_s"
    return min(by_corner.items(), key=lambda item: getattr(item[1], attr))


def taylor_error(ln_x) -> mpmath.mpf:
    """eps of one linear step from the Taylor remainder (eq. 13 over eq. 16), summed in mpmath:
    sum over i >= 2 of (-1)^i x^i / i!, over 1 - e^-x. The working precision is
    20 + |log10 x| digits, so that 1 - e^-x keeps 20 digits, plus x / ln 10 above x = 1,
    where the alternating terms grow to about e^x before they fall."""
    ln_x = mpmath.mpf(ln_x)
    digits = 20 + int(abs(ln_x) / LN10) + 1
    x_guess = math.exp(min(float(ln_x), 700.0))
    if x_guess > 1:
        digits += int(x_guess / LN10) + 1
    with mpmath.workdps(digits):
        x = mpmath.exp(ln_x)
        term = x * x / 2
        total = term
        i = 2
        while True:
            i += 1
            term = -term * x / i
            total += term
            if i > x and abs(term) < abs(total) * mpmath.mpf(10) ** (-digits):
                break
        return +(total / (1 - mpmath.exp(-x)))
