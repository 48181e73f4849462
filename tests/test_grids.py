# ----------------------------------------------------------------------------
# test_grids.py : every grid spans the kit's own range for its cell
# ----------------------------------------------------------------------------
import re

import pytest

from pidra import flow, kit

CELLS = flow.load_toml("cells.toml")["cells"]


def kit_range(cell):
    """Smallest and largest slew and load of the cell's delay tables in the kit."""
    text = kit.cell_liberty().read_text()
    start = text.index(f'cell ("{cell}")')
    end = text.find('\n    cell ("', start + 1)
    body = text[start:end]
    slews, loads = [], []
    for group in re.finditer(r'cell_(?:rise|fall) \("[^"]+"\) \{\s*index_1\("([^"]+)"\);\s*index_2\("([^"]+)"\)', body):
        slews += [float(v) for v in group.group(1).split(",")]
        loads += [float(v) for v in group.group(2).split(",")]
    if not slews:
        raise AssertionError(f"no delay table of {cell} found in {kit.cell_liberty()}")
    return min(slews), max(slews), min(loads), max(loads)


@pytest.mark.parametrize("cell", sorted(CELLS))
def test_grid_spans_kit_range(cell):
    slews, loads = CELLS[cell]["slews"], CELLS[cell]["loads"]
    assert slews == sorted(set(slews)) and loads == sorted(set(loads))
    low_slew, high_slew, low_load, high_load = kit_range(cell)
    assert slews[0] <= low_slew and slews[-1] >= high_slew
    assert loads[0] <= low_load and loads[-1] >= high_load


def test_buf_8_slews_reach_5_ns():
    assert kit_range("sky130_fd_sc_hd__buf_8")[1] == pytest.approx(5.0)
    assert CELLS["sky130_fd_sc_hd__buf_8"]["slews"][-1] >= 5.0
