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


def linear(index, values, x: float) -> float:
    """values[i] at index[i], linear between neighbours, as OpenSTA reads a one-index table.
    Inside the index only."""
    i = np.asarray(index, dtype=float)
    v = np.asarray(values, dtype=float)
    if v.shape != (i.size,):
        raise TableError(f"table of shape {v.shape} for an index of {i.size}")
    if i.size < 2 or np.any(np.diff(i) <= 0):
        raise TableError("an index must hold at least two strictly rising values")
    if not i[0] <= x <= i[-1]:
        raise TableError(f"{x!r} lies outside the table")
    a = min(max(bisect.bisect_right(i.tolist(), x) - 1, 0), i.size - 2)
    u = (x - i[a]) / (i[a + 1] - i[a])
    return float((1 - u) * v[a] + u * v[a + 1])


def midpoints(index) -> list[float]:
    return [(index[k] + index[k + 1]) / 2 for k in range(len(index) - 1)]


def split(idx1: list[float], idx2: list[float], failing) -> tuple[list[float], list[float]]:
    """Both indices with midpoints added at the failing cells (i, j): a cell's row interval, its
    column interval or both, whichever holds more of the failing cells."""
    rows: dict[int, int] = {}
    cols: dict[int, int] = {}
    for i, j in set(failing):
        rows[i] = rows.get(i, 0) + 1
        cols[j] = cols.get(j, 0) + 1
    split1, split2 = set(), set()
    for i, j in set(failing):
        if cols[j] >= rows[i]:
            split2.add(j)
        if rows[i] >= cols[j]:
            split1.add(i)
    return (sorted(idx1 + [(idx1[i] + idx1[i + 1]) / 2 for i in split1]),
            sorted(idx2 + [(idx2[j] + idx2[j + 1]) / 2 for j in split2]))
