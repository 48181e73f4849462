# ----------------------------------------------------------------------------
# table.py : NLDM table lookup as OpenSTA does it
# ----------------------------------------------------------------------------
import bisect

import numpy as np


class TableError(ValueError):
    pass


def _interval(axis, value):
    """Index of the interval used; the end intervals extend outwards."""
    if len(axis) < 2:
        raise TableError("an axis needs at least two points")
    if any(b <= a for a, b in zip(axis, axis[1:])):
        raise TableError(f"axis {list(axis)} is not increasing")
    index = bisect.bisect_right(axis, value) - 1
    return min(max(index, 0), len(axis) - 2)


def lookup(index_1, index_2, values, x, y):
    """Bilinear inside the grid, linear extrapolation outside it."""
    values = np.asarray(values, dtype=float)
    if values.shape != (len(index_1), len(index_2)):
        raise TableError(f"values are {values.shape}, axes {len(index_1)} by {len(index_2)}")
    if not np.all(np.isfinite(values)):
        raise TableError("table holds a value that is not finite")
    i = _interval(index_1, x)
    j = _interval(index_2, y)
    x0, x1 = index_1[i], index_1[i + 1]
    y0, y1 = index_2[j], index_2[j + 1]
    u = (x - x0) / (x1 - x0)
    v = (y - y0) / (y1 - y0)
    return float((1 - u) * (1 - v) * values[i, j] + u * (1 - v) * values[i + 1, j]
                 + (1 - u) * v * values[i, j + 1] + u * v * values[i + 1, j + 1])
