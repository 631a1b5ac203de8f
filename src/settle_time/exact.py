"""Logarithms, exponentials and sums with the same bits on every host, for the figures that
committed files carry (reports/host_bits.md)."""
from __future__ import annotations

import math

import mpmath

# mpmath works on integers alone, so no kernel picked by the CPU enters. glibc's log, exp and
# pow are picked at load time by the CPU's features and their variants differ in the last bit,
# as numpy's BLAS and LAPACK kernels do.
PREC = 53


def _finite(x) -> float:
    v = float(x)
    if not math.isfinite(v):
        raise ValueError(f"not a finite number: {x!r}")
    return v


def ln(x) -> float:
    """Natural logarithm of a positive finite number."""
    v = _finite(x)
    if not v > 0:
        raise ValueError(f"ln of {x!r}: not positive")
    with mpmath.workprec(PREC):
        return float(mpmath.log(v))


def exp(x) -> float:
    v = _finite(x)
    with mpmath.workprec(PREC):
        out = float(mpmath.exp(v))
    if math.isinf(out):
        raise OverflowError(f"exp({x!r}) overflows a double")
    return out


def pow10(x) -> float:
    """10 to the power x."""
    v = _finite(x)
    with mpmath.workprec(PREC):
        out = float(mpmath.power(10, v))
    if math.isinf(out):
        raise OverflowError(f"10**{x!r} overflows a double")
    return out


def fsum(values) -> float:
    """The correctly rounded sum, whatever the order (math.fsum)."""
    return math.fsum(_finite(v) for v in values)


def mean(values) -> float:
    xs = list(values)
    if not xs:
        raise ValueError("the mean of no values")
    return fsum(xs) / len(xs)


def line(x, y) -> tuple[float, float]:
    """Least squares y = a + b x, in closed form about the means; returns (a, b)."""
    xs = [_finite(v) for v in x]
    ys = [_finite(v) for v in y]
    if len(xs) != len(ys):
        raise ValueError(f"{len(xs)} x values and {len(ys)} y values")
    if len(xs) < 2:
        raise ValueError("a line needs two points")
    mx, my = mean(xs), mean(ys)
    sxx = fsum((u - mx) * (u - mx) for u in xs)
    if not sxx > 0:
        raise ValueError("a line needs two points at different x")
    sxy = fsum((u - mx) * (w - my) for u, w in zip(xs, ys))
    b = sxy / sxx
    return my - b * mx, b
