"""Bilinear interpolation on a table whose corners all differ, off the grid in both axes and in
the last interval."""
import numpy as np
import pytest

from settle_time import table

I1 = [0.0186, 0.0966, 0.174, 0.3294]
I2 = [0.001, 0.0234, 0.039]


def f(x, y):
    """Bilinear in x and y (so the interpolation is exact), with every corner different."""
    return 0.1 + 2.0 * x + 5.0 * y + 30.0 * x * y


V = [[f(x, y) for y in I2] for x in I1]


def test_on_grid():
    assert table.bilinear(I1, I2, V, I1[2], I2[1]) == pytest.approx(f(I1[2], I2[1]), rel=1e-12)


def test_off_grid_both_axes():
    x, y = 0.13, 0.03
    assert table.bilinear(I1, I2, V, x, y) == pytest.approx(f(x, y), rel=1e-12)


def test_last_interval_both_axes():
    x, y = 0.3, 0.035
    assert table.bilinear(I1, I2, V, x, y) == pytest.approx(f(x, y), rel=1e-12)
    assert table.bilinear(I1, I2, V, I1[-1], I2[-1]) == pytest.approx(f(I1[-1], I2[-1]), rel=1e-12)


def test_axes_not_swapped():
    """A transposed lookup gives another value on this table."""
    x, y = 0.13, 0.03
    vt = np.array(V).T
    assert table.bilinear(I2, I1, vt, y, x) == pytest.approx(f(x, y), rel=1e-12)
    assert abs(table.bilinear(I1, I2, V, x, y) - f(y, x)) > 1e-3


def test_outside_and_garbled():
    with pytest.raises(table.TableError, match="outside"):
        table.bilinear(I1, I2, V, 0.5, 0.01)
    with pytest.raises(table.TableError, match="shape"):
        table.bilinear(I1, I2, [row[:2] for row in V], 0.1, 0.01)
    with pytest.raises(table.TableError, match="rising"):
        table.bilinear([0.1, 0.1, 0.2, 0.3], I2, V, 0.15, 0.01)
