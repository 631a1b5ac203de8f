"""Bilinear interpolation in a Liberty table, as OpenSTA interpolates between grid points."""
from __future__ import annotations

import bisect

import numpy as np


class TableError(ValueError):
    pass


def bilinear(index_1, index_2, values, x: float, y: float) -> float:
    """values[i][j] at (index_1[i], index_2[j]); x along index_1, y along index_2. Inside the grid
    only: a point outside it raises (the calculator never extrapolates a table)."""
    i1 = np.asarray(index_1, dtype=float)
    i2 = np.asarray(index_2, dtype=float)
    v = np.asarray(values, dtype=float)
    if v.shape != (i1.size, i2.size):
        raise TableError(f"table of shape {v.shape} for indices of {i1.size} and {i2.size}")
    if i1.size < 2 or i2.size < 2 or np.any(np.diff(i1) <= 0) or np.any(np.diff(i2) <= 0):
        raise TableError("indices must hold at least two strictly rising values")
    if not (i1[0] <= x <= i1[-1] and i2[0] <= y <= i2[-1]):
        raise TableError(f"({x!r}, {y!r}) lies outside the table")
    a = min(max(bisect.bisect_right(i1.tolist(), x) - 1, 0), i1.size - 2)
    b = min(max(bisect.bisect_right(i2.tolist(), y) - 1, 0), i2.size - 2)
    u = (x - i1[a]) / (i1[a + 1] - i1[a])
    w = (y - i2[b]) / (i2[b + 1] - i2[b])
    return float((1 - u) * (1 - w) * v[a, b] + u * (1 - w) * v[a + 1, b]
                 + (1 - u) * w * v[a, b + 1] + u * w * v[a + 1, b + 1])
