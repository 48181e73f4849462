# ----------------------------------------------------------------------------
# test_derate.py : derate factors and the derate file
# ----------------------------------------------------------------------------
import re

import numpy as np
import pytest

from pidra import derate, flow, kit
from pidra.checks.reader import Arc, CellView, Table
from pidra.derate import DerateError, cell_factors, input_edges

CELL    = "sky130_fd_sc_hd__inv_4"
SLEWS   = [0.01, 0.1]
LOADS   = [0.001, 0.01]


def view(tables, sense="negative_unate", timing_type="combinational", related="A"):
    """A one-arc cell whose cell_rise and cell_fall are 2 by 2 tables in ns."""
    arc = Arc("Y", related, sense, {name: Table(SLEWS, LOADS, np.array(values, dtype=float))
                                    for name, values in tables.items()}, timing_type)
    return CellView(CELL, [related], {"Y": "!A"}, {}, [arc])


FRESH = {"cell_rise": [[0.030, 0.040], [0.050, 0.060]], "cell_fall": [[0.025, 0.035], [0.045, 0.055]]}


def factor(factors, edge, sense):
    return next(f for f in factors if (f.edge, f.sense) == (edge, sense))


# ---------------------------------------------------------------- edges
@pytest.mark.parametrize("sense, timing_type, output_edge, expected", [
    ("negative_unate", "combinational", "rise", ["fall"]),
    ("negative_unate", "combinational", "fall", ["rise"]),
    ("positive_unate", "combinational", "rise", ["rise"]),
    ("non_unate", "combinational", "fall", ["rise", "fall"]),
    ("negative_unate", "three_state_enable", "rise", ["fall"]),
    ("negative_unate", "three_state_enable", "fall", ["fall"]),
    ("positive_unate", "three_state_disable", "fall", ["rise"]),
    ("positive_unate", "three_state_disable", "rise", ["rise"]),
])
def test_input_edge_of_each_table(sense, timing_type, output_edge, expected):
    arc = Arc("Z", "TE_B", sense, {}, timing_type)
    assert input_edges(arc, output_edge) == expected


# ---------------------------------------------------------------- ratios
def test_factors_keyed_by_input_edge():
    aged = {"cell_rise": [[0.033, 0.044], [0.055, 0.066]], "cell_fall": [[0.030, 0.042], [0.054, 0.066]]}
    early = {"cell_rise": [[0.027, 0.036], [0.045, 0.054]], "cell_fall": [[0.0225, 0.0315], [0.0405, 0.0495]]}
    factors = cell_factors(view(FRESH), view(aged), view(early))
    # inv_4's rising output comes from a falling input
    assert factor(factors, "fall", "late").value == pytest.approx(1.1)
    assert factor(factors, "rise", "late").value == pytest.approx(1.2)
    assert factor(factors, "fall", "early").value == pytest.approx(0.9)
    assert factor(factors, "rise", "early").value == pytest.approx(0.9)
    assert "cell_fall" in factor(factors, "rise", "late").point.label


@pytest.mark.parametrize("first, second", [(1.5, 1.2), (1.2, 1.5)])
def test_unequal_ratios_in_both_orders(first, second):
    aged = {"cell_rise": [[0.030 * first, 0.040], [0.050, 0.060 * second]], "cell_fall": FRESH["cell_fall"]}
    early = {"cell_rise": [[0.030 / first, 0.040], [0.050, 0.060 / second]], "cell_fall": FRESH["cell_fall"]}
    factors = cell_factors(view(FRESH), view(aged), view(early))
    assert factor(factors, "fall", "late").value == pytest.approx(1.5)
    assert factor(factors, "fall", "early").value == pytest.approx(1 / 1.5, rel=1e-5)
    assert factor(factors, "rise", "late").value == pytest.approx(1.0)


@pytest.mark.parametrize("fresh_delay, taken", [(0.019999, False), (0.020001, True)])
def test_fresh_delay_just_under_and_just_over_20_ps(fresh_delay, taken):
    fresh = {"cell_rise": [[fresh_delay, 0.040], [0.050, 0.060]], "cell_fall": FRESH["cell_fall"]}
    aged = {"cell_rise": [[0.060, 0.040], [0.050, 0.060]], "cell_fall": FRESH["cell_fall"]}
    late = factor(cell_factors(view(fresh), view(aged), view(fresh)), "fall", "late")
    expected = 0.060 / fresh_delay if taken else 1.0
    assert late.value == pytest.approx(expected, rel=1e-5)
    assert late.ratios == (4 if taken else 3)


@pytest.mark.parametrize("site_delay, taken", [(0.019999, False), (0.020001, True)])
def test_site_delay_just_under_and_just_over_20_ps(site_delay, taken):
    early = {"cell_rise": [[0.030, 0.040], [0.050, site_delay]], "cell_fall": FRESH["cell_fall"]}
    soon = factor(cell_factors(view(FRESH), view(FRESH), view(early)), "fall", "early")
    expected = site_delay / 0.060 if taken else 1.0
    assert soon.value == pytest.approx(expected, rel=1e-5)


def test_negative_site_delay_is_left_out_and_its_miss_reported():
    early = {"cell_rise": [[0.027, 0.036], [0.045, -0.030]], "cell_fall": FRESH["cell_fall"]}
    soon = factor(cell_factors(view(FRESH), view(FRESH), view(early)), "fall", "early")
    assert soon.value == pytest.approx(0.9)
    miss, point = soon.worst
    assert miss == pytest.approx(0.9 * 0.060 + 0.030)
    assert (point.slew, point.load) == (0.1, 0.01)


def test_factor_that_would_come_out_at_or_below_zero_is_refused():
    # every early delay of the falling input is negative or zero, so no ratio
    # is formed and no factor is written
    early = {"cell_rise": [[-0.010, -0.020], [0.0, -0.030]], "cell_fall": FRESH["cell_fall"]}
    with pytest.raises(DerateError, match="no fall input point"):
        cell_factors(view(FRESH), view(FRESH), view(early))


def test_arcs_of_aged_and_early_must_agree():
    other = view(FRESH, related="B")
    with pytest.raises(DerateError, match="different arcs"):
        cell_factors(view(FRESH), view(FRESH), other)


def test_rounding_away_from_the_bound():
    assert derate._round(1.0000001, up=True) == 1.00001
    assert derate._round(0.99999999, up=False) == 0.999999
    assert derate._round(1.23456789, up=True) == 1.23457
    assert derate._round(1.23456789, up=False) == 1.23456


def test_three_state_enable_uses_both_tables_for_one_edge():
    fresh = view(FRESH, timing_type="three_state_enable", related="TE_B")
    aged = view({"cell_rise": [[0.030, 0.040], [0.050, 0.060]],
                 "cell_fall": [[0.025, 0.035], [0.045, 0.077]]},
                timing_type="three_state_enable", related="TE_B")
    factors = cell_factors(fresh, aged, fresh)
    assert [f.edge for f in factors] == ["fall", "fall"]
    assert factor(factors, "fall", "late").value == pytest.approx(1.4)


# ---------------------------------------------------------------- left out
@pytest.mark.parametrize("ratio, kept", [(2.0, True), (2.00001, False)])
def test_factor_just_over_2_is_left_out(ratio, kept):
    aged = {"cell_rise": FRESH["cell_rise"], "cell_fall": [[0.025 * ratio, 0.035], [0.045, 0.055]]}
    factors = derate.judge(cell_factors(view(FRESH), view(aged), view(FRESH)), 0.002)
    late = factor(factors, "rise", "late")
    assert late.value == pytest.approx(ratio)
    assert (late.reason is None) == kept
    if not kept:
        assert "OpenSTA warns" in late.reason


@pytest.mark.parametrize("early_delay, kept", [(0.0156, True), (0.0154, False)])
def test_early_miss_just_inside_and_past_the_bound(early_delay, kept):
    # the point's fresh delay is 25 ps, its early delay under 20 ps, so it is
    # out of the ratio domain and held by the bound of 2 ps at 0.7 * 25 = 17.5 ps
    early = {"cell_rise": FRESH["cell_rise"], "cell_fall": [[early_delay, 0.0245], [0.0405, 0.0495]]}
    soon = factor(derate.judge(cell_factors(view(FRESH), view(FRESH), view(early)), 0.002), "rise", "early")
    assert soon.value == pytest.approx(0.7)
    assert soon.bound[0] == pytest.approx(0.7 * 0.025 - early_delay)
    assert (soon.reason is None) == kept


def test_rows_of_left_out_factors_in_both_directions():
    early = {"cell_rise": FRESH["cell_rise"], "cell_fall": [[0.010, 0.0315], [0.0405, 0.0495]]}
    factors = derate.judge(cell_factors(view(FRESH), view(FRESH), view(early)), 0.002)
    corner = "tt_025C_1v80_gr6p4_9y"
    key = f"pidra:left_out:derate:{corner}:{CELL}:rise:early"
    assert derate.row_errors(corner, factors, [(1, key, "misses")]) == []
    assert any("is not on signoff/pending" in error for error in derate.row_errors(corner, factors, []))
    written = f"pidra:left_out:derate:{corner}:{CELL}:fall:late"
    errors = derate.row_errors(corner, factors, [(1, key, "misses"), (2, written, "x")])
    assert errors == [f"{written} is on signoff/pending, but the factor is written"]
    stray = f"pidra:left_out:derate:{corner}:nokit_inv:rise:late"
    assert any("names no factor" in error
               for error in derate.row_errors(corner, factors, [(1, key, "m"), (2, stray, "x")]))


def test_left_out_factor_is_a_comment_in_the_file():
    early = {"cell_rise": FRESH["cell_rise"], "cell_fall": [[0.010, 0.0315], [0.0405, 0.0495]]}
    factors = derate.judge(cell_factors(view(FRESH), view(FRESH), view(early)), 0.002)
    text = derate.tcl_text("tt_025C_1v80_gr6p4_9y", factors, ["a.lib", "b.lib", "c.lib"])
    assert f"# set_timing_derate -cell_delay -early -rise 0.9 [get_lib_cells */{CELL}]" in text
    assert not re.search(r"^set_timing_derate -cell_delay -early -rise", text, re.MULTILINE)


# ---------------------------------------------------------------- file
def test_file_has_one_line_per_cell_edge_and_sense():
    aged = {"cell_rise": [[0.033, 0.044], [0.055, 0.066]], "cell_fall": [[0.030, 0.042], [0.054, 0.066]]}
    factors = cell_factors(view(FRESH), view(aged), view(FRESH))
    text = derate.tcl_text("tt_025C_1v80_gr6p4_9y", factors, ["a.lib", "b.lib", "c.lib"])
    lines = [line for line in text.splitlines() if line and not line.startswith("#")]
    assert lines == [f"set_timing_derate -cell_delay -late -rise 1.2 [get_lib_cells */{CELL}]",
                     f"set_timing_derate -cell_delay -late -fall 1.1 [get_lib_cells */{CELL}]",
                     f"set_timing_derate -cell_delay -early -rise 1 [get_lib_cells */{CELL}]",
                     f"set_timing_derate -cell_delay -early -fall 1 [get_lib_cells */{CELL}]"]


def test_missing_library_fails(tmp_path):
    lib = kit.BUILD / "lib"
    corner = "tt_025C_1v80_gr6p4_9y"
    with pytest.raises(DerateError, match="no library at"):
        derate.write(lib / f"{kit.CORNER}.lib", tmp_path / "absent.lib", lib / f"{corner}_early.lib",
                     corner, tmp_path / "derate.tcl", 0.002)
    with pytest.raises(DerateError, match="no library at"):
        derate.write(tmp_path / "absent.lib", lib / f"{corner}.lib", lib / f"{corner}_early.lib",
                     corner, tmp_path / "derate.tcl", 0.002)


def test_garbled_library_fails(tmp_path):
    garbled = tmp_path / "garbled.lib"
    garbled.write_text("library (x) { cell (y) { area : ; }")
    with pytest.raises(DerateError, match="does not parse"):
        derate.write(garbled, garbled, garbled, "x", tmp_path / "derate.tcl", 0.002)


# ---------------------------------------------------------------- sample run
@pytest.mark.parametrize("index", [0, 1], ids=["sample", "older"])
def test_built_derate_file_covers_every_working_cell(index):
    from pidra.pending import read
    corner, aged = flow.ci_corners(flow._corners(kit.BUILD), flow.load_toml("ageing.toml"),
                                   flow.load_toml("cells.toml")["aged"])[index]
    path = kit.BUILD / "sta" / f"derate_{corner['name']}.tcl"
    assert path.is_file(), f"{path} is missing; run make first"
    written, left = set(), set()
    lines = path.read_text().splitlines()
    for number, line in enumerate(lines):
        commented = line.startswith("# set_timing_derate")
        if line.startswith("#") and not commented or not line:
            continue
        match = re.fullmatch(r"set_timing_derate -cell_delay -(late|early) -(rise|fall) (\S+) "
                             r"\[get_lib_cells \*/(\S+)\]", line[2:] if commented else line)
        assert match, line
        assert 0 < float(match.group(3)), line
        key = (match.group(4), match.group(2), match.group(1))
        if commented:
            assert lines[number - 1].startswith("# left out: "), line
            left.add(key)
        else:
            assert float(match.group(3)) <= derate.WARN_ABOVE, line
            written.add(key)
    assert written | left == {(cell, edge, sense) for cell in aged for edge in ("rise", "fall")
                              for sense in ("late", "early")}
    assert not written & left
    rows = {key for _, key, _ in read(kit.ROOT / "signoff" / "pending")
            if key.startswith(f"pidra:left_out:derate:{corner['name']}:")}
    assert rows == {f"pidra:left_out:derate:{corner['name']}:{cell}:{edge}:{sense}" for cell, edge, sense in left}
