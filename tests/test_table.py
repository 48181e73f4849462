# ----------------------------------------------------------------------------
# test_table.py : table lookup off the grid and outside it
# ----------------------------------------------------------------------------
import os
import re
import shutil
import subprocess

import pytest

from pidra.kit import ROOT
from pidra.table import TableError, lookup

STA_SCRIPT = ROOT / "sta" / "lookup.tcl"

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


def sta_rise_delay(slew, load):
    """Input slew, total load and delay of the A fall to Y rise arc, as OpenSTA reports them."""
    if shutil.which("sta") is None:
        pytest.fail("sta (OpenSTA) is not on PATH")
    command = ["sta", "-no_init", "-no_splash", "-exit", str(STA_SCRIPT)]
    environment = {**os.environ, "PIDRA_SLEW": repr(slew), "PIDRA_LOAD": repr(load)}
    try:
        result = subprocess.run(command, capture_output=True, text=True, env=environment, timeout=60)
    except subprocess.TimeoutExpired:
        pytest.fail(f"sta took over 60 s on {STA_SCRIPT}")
    output = result.stdout + result.stderr
    if result.returncode != 0:
        pytest.fail(f"sta exited {result.returncode} on {STA_SCRIPT}:\n{output[-2000:]}")

    # the rise arc block
    blocks = re.findall(r"^A v -> Y \^\n(.*?)^\.{10,}", result.stdout, re.M | re.S)
    if len(blocks) != 1:
        pytest.fail(f"sta printed {len(blocks)} blocks for the arc A v -> Y ^:\n{output[-2000:]}")
    figures = {}
    for name in ("input_net_transition", "total_output_net_capacitance", "Delay"):
        found = re.findall(rf"^\W*{name} = ([-+0-9.eE]+)$", blocks[0], re.M)
        if not found:
            pytest.fail(f"sta printed no {name} line for the arc A v -> Y ^:\n{blocks[0]}")
        figures[name] = float(found[0])
    return figures["input_net_transition"], figures["total_output_net_capacitance"], figures["Delay"]


@pytest.mark.sta
@pytest.mark.parametrize("slew, load", [
    (0.775, 0.0325),    # last interval of both axes
    (2.0,   0.3),       # beyond both axes
    (0.005, 0.0005),    # below both axes
])
def test_matches_opensta(slew, load):
    used_slew, used_load, delay = sta_rise_delay(slew, load)

    # OpenSTA prints six decimals
    assert used_slew == pytest.approx(slew, abs=5e-7)
    assert used_load == pytest.approx(load, abs=5e-7)
    assert delay == pytest.approx(lookup(SLEWS, LOADS, VALUES, slew, load), rel=1e-4)
