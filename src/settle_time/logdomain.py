"""Logarithms of windows and errors, so that nothing overflows or underflows a double:
e^(Ts/tau) overflows past Ts/tau = 709 and the nested window underflows near 745."""
from __future__ import annotations

import math
from typing import Sequence

LN2 = math.log(2.0)

# Below this x the window and the error are taken from their series: in doubles
# x / (-expm1(-x)) - 1 is already 5e-4 off at Ts/tau = 28 and reads 0 at 40.
SERIES_BELOW = 1e-3


def positive(name: str, value, error: type[Exception]) -> float:
    """value as a float, or `error` where it is not a positive finite number."""
    if isinstance(value, bool):
        raise error(f"{name} must be a number, not {value!r}")
    try:
        v = float(value)
    except (TypeError, ValueError):
        raise error(f"{name} must be a number, not {value!r}") from None
    if not (math.isfinite(v) and v > 0):
        raise error(f"{name} must be positive and finite, not {value!r}")
    return v


def exp_or_inf(ln: float) -> float:
    return math.exp(ln) if ln < 709.0 else math.inf


def ln_one_minus_exp(ln_x: float) -> float:
    """ln(1 - e^-x) from ln x, without forming x where it would underflow."""
    x = exp_or_inf(ln_x)
    if x < SERIES_BELOW:
        # 1 - e^-x = x (1 - x/2 + x^2/6 - x^3/24 + x^4/120)
        return ln_x + math.log1p(x * (-1 / 2 + x * (1 / 6 + x * (-1 / 24 + x / 120))))
    return math.log(-math.expm1(-x))


def ln_step_error(ln_x: float) -> float:
    """ln eps of one linear step, eps = x / (1 - e^-x) - 1 (eq. 17), x = W_(k+1) / tau_k."""
    x = exp_or_inf(ln_x)
    if x < SERIES_BELOW:
        # eps = x/2 + x^2/12 - x^4/720 + x^6/30240
        return ln_x - LN2 + math.log1p(x / 6 - x ** 3 / 360 + x ** 5 / 15120)
    if math.isinf(x):
        return ln_x
    return math.log(x / -math.expm1(-x) - 1)


def ln_log1p(ln_e: float) -> float:
    """ln log1p(e) from ln e."""
    e = exp_or_inf(ln_e)
    if e < SERIES_BELOW:
        return ln_e + math.log1p(e * (-1 / 2 + e * (1 / 3 - e / 4)))
    if math.isinf(e):
        return math.log(ln_e)
    return math.log(math.log1p(e))


def ln_expm1(ln_y: float) -> float:
    """ln(e^y - 1) from ln y."""
    y = exp_or_inf(ln_y)
    if y < SERIES_BELOW:
        return ln_y + math.log1p(y * (1 / 2 + y * (1 / 6 + y / 24)))
    if y > 700.0:
        return y + math.log1p(-math.exp(-y))
    return math.log(math.expm1(y))


def logsumexp(values: Sequence[float]) -> float:
    top = max(values)
    if top == -math.inf:
        return -math.inf
    return top + math.log(math.fsum(math.exp(v - top) for v in values))
