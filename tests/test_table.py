# ----------------------------------------------------------------------------
# test_table.py : table lookup off the grid and outside it
# ----------------------------------------------------------------------------
import pytest

from pidra.table import TableError, lookup

SLEWS = [0.01, 0.1, 1.0]
LOADS = [0.001, 0.01, 0.1]
# every corner differs
VALUES = [[1.0, 2.0, 7.0],
          [3.0, 5.0, 11.0],
          [4.0, 9.0, 20.0]]


def test_on_grid_points():
    assert lookup(SLEWS, LOADS, VALUES, 0.1, 0.01) == 5.0
    assert lookup(SLEWS, LOADS, VALUES, 1.0, 0.1) == 20.0


def test_off_grid_in_both_axes():
    # u = (0.055 - 0.01) / 0.09 = 0.5, v = (0.0055 - 0.001) / 0.009 = 0.5
    expected = 0.25 * (1.0 + 3.0 + 2.0 + 5.0)
    assert lookup(SLEWS, LOADS, VALUES, 0.055, 0.0055) == pytest.approx(expected)


def test_last_interval_of_both_axes():
    # u = (0.775 - 0.1) / 0.9 = 0.75, v = (0.0325 - 0.01) / 0.09 = 0.25
    expected = (0.25 * 0.75 * 5.0 + 0.75 * 0.75 * 9.0
                + 0.25 * 0.25 * 11.0 + 0.75 * 0.25 * 20.0)
    assert lookup(SLEWS, LOADS, VALUES, 0.775, 0.0325) == pytest.approx(expected)


def test_extrapolates_linearly():
    # beyond the last load: v = (0.2 - 0.01) / 0.09 on the last row
    v = (0.2 - 0.01) / 0.09
    assert lookup(SLEWS, LOADS, VALUES, 1.0, 0.2) == pytest.approx(9.0 + v * (20.0 - 9.0))
    # below the first slew: u = (0.0 - 0.01) / 0.09 on the first column
    u = -0.01 / 0.09
    assert lookup(SLEWS, LOADS, VALUES, 0.0, 0.001) == pytest.approx(1.0 + u * (3.0 - 1.0))


def test_bad_tables_fail():
    with pytest.raises(TableError, match="values are"):
        lookup(SLEWS, LOADS, VALUES[:2], 0.1, 0.01)
    with pytest.raises(TableError, match="not increasing"):
        lookup([0.1, 0.01, 1.0], LOADS, VALUES, 0.1, 0.01)
    with pytest.raises(TableError, match="not finite"):
        lookup(SLEWS, LOADS, [[1, 2, 3], [4, float("nan"), 6], [7, 8, 9]], 0.1, 0.01)
