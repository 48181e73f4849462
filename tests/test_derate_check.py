# ----------------------------------------------------------------------------
# test_derate_check.py : derate check parts, a real run and the hand check
# ----------------------------------------------------------------------------
import json
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from pidra import flow, kit
from pidra.checks import derate_check as check
from pidra.checks import reader
from pidra.checks.reader import BenchError
from pidra.pending import read as read_pending

ROOT    = Path(__file__).parent.parent
LIB     = kit.BUILD / "lib"
STA     = kit.BUILD / "sta"
INV     = "sky130_fd_sc_hd__inv_4"
MUX     = "sky130_fd_sc_hd__mux2i_1"
EBUFN   = "sky130_fd_sc_hd__ebufn_2"
LIMITS  = ROOT / "signoff" / "sky130_aged.limits.toml"


def sample():
    return flow.ci_corners(flow._corners(kit.BUILD), flow.load_toml("ageing.toml"),
                           flow.load_toml("cells.toml")["aged"])[0][0]["name"]


def derate_file():
    path = STA / f"derate_{sample()}.tcl"
    if not path.is_file():
        pytest.fail(f"{path} is missing; make writes it before the tests run")
    return path


# ---------------------------------------------------------------- derate file
def test_factors_read_from_the_built_file():
    factors = check.read_derates(derate_file(), INV)
    assert sorted(factors) == [(edge, sense) for edge in ("fall", "rise") for sense in ("early", "late")]
    late = factors[("fall", "late")]
    assert late.value > 0 and late.label.startswith("A to Y cell_rise")
    text = derate_file().read_text()
    assert re.search(rf"-late -fall {late.value:.6g} \[get_lib_cells \*/{INV}\]", text)


def test_left_out_factor_reads_as_none():
    factors = check.read_derates(derate_file(), "sky130_fd_sc_hd__nand3_1")
    assert factors[("rise", "late")].value is None
    assert factors[("fall", "late")].value is not None


def test_missing_derate_file_fails(tmp_path):
    with pytest.raises(BenchError, match="no derate file at"):
        check.read_derates(tmp_path / "derate.tcl", INV)


def test_garbled_line_fails(tmp_path):
    path = tmp_path / "derate.tcl"
    path.write_text(derate_file().read_text() + "set_timing_derate -cell_delay -late 1.1\n")
    with pytest.raises(BenchError, match="cannot read"):
        check.read_derates(path, INV)


def test_factor_without_its_point_fails(tmp_path):
    path = tmp_path / "derate.tcl"
    text = derate_file().read_text()
    path.write_text(re.sub(rf"^# {INV} fall late .*$\n", "", text, flags=re.MULTILINE))
    with pytest.raises(BenchError, match="no point is given for the late fall factor"):
        check.read_derates(path, INV)


def test_second_factor_of_one_edge_fails(tmp_path):
    path = tmp_path / "derate.tcl"
    path.write_text(derate_file().read_text() + f"set_timing_derate -cell_delay -late -fall 1.2 "
                                                f"[get_lib_cells */{INV}]\n")
    with pytest.raises(BenchError, match="a second late fall factor"):
        check.read_derates(path, INV)


# ---------------------------------------------------------------- points
def test_three_state_load_below_the_pin_capacitance_is_looked_up_at_it():
    library = reader.load_library(LIB / f"{kit.CORNER}.lib")
    fresh = reader.read_cell(library, EBUFN)
    extra = check.output_capacitance(library, EBUFN, "Z")
    assert 0 < extra["fall"] < extra["rise"] < 0.0035
    points = check.queries(fresh, fresh, library)
    smallest = [query for query in points if query.set_load == 0.0]
    assert smallest and all(query.load == extra[query.table.split("_")[1]] for query in smallest)
    for query in points:
        assert query.set_load + extra[query.table.split("_")[1]] == pytest.approx(query.load)


def test_when_of_an_arc_becomes_case_analysis():
    library = reader.load_library(LIB / f"{kit.CORNER}.lib")
    fresh = reader.read_cell(library, MUX)
    cases = {query.arc.when: query.cases for query in check.queries(fresh, fresh, library)
             if query.arc.related == "S"}
    assert cases == {"!A0&A1": {"A0": False, "A1": True}, "A0&!A1": {"A0": True, "A1": False}}


def views(fresh, aged, early):
    """inv_4 cells whose cell_fall tables hold the given delays in ns over two slews."""
    def view(values):
        table = reader.Table([0.1, 0.2], [0.01, 0.02], np.array([[value, value] for value in values]))
        return reader.CellView(INV, ["A"], {"Y": "!A"}, {},
                               [reader.Arc("Y", "A", "negative_unate", {"cell_fall": table})])
    return view(fresh), view(aged), view(early)


def points_of(cell):
    return [check.Query(f"q{number}", cell.arcs[0], "cell_fall", "rise", slew, 0.01, 0.01, {})
            for number, slew in enumerate((0.1, 0.2))]


def factors_of(late=1.0, early=1.0):
    return {("rise", "late"): check.Factor("rise", "late", late),
            ("rise", "early"): check.Factor("rise", "early", early)}


@pytest.mark.parametrize("first, second", [(0.0015, 0.0021), (0.0021, 0.0015)])
def test_worst_bound_miss_in_both_orders(first, second):
    fresh, aged, early = views([0.030, 0.030], [0.030 + first, 0.030 + second], [0.030, 0.030])
    arrivals = {"q0": (0.030, 0.030), "q1": (0.030, 0.030)}
    inside, outside, count = check.bound_misses(points_of(fresh), arrivals, fresh, aged, early, factors_of())
    assert inside[0] == pytest.approx(max(first, second))
    assert inside[1] == "late"
    assert outside is None and count == 4


@pytest.mark.parametrize("fresh_delay, inside", [(0.019999, False), (0.020001, True)])
def test_point_just_under_and_over_20_ps_of_fresh_delay(fresh_delay, inside):
    fresh, aged, early = views([fresh_delay] * 2, [fresh_delay + 0.003] * 2, [fresh_delay] * 2)
    arrivals = {"q0": (fresh_delay, fresh_delay), "q1": (fresh_delay, fresh_delay)}
    found = check.bound_misses(points_of(fresh), arrivals, fresh, aged, early, factors_of())
    assert (found[0] is not None) == inside and (found[1] is not None) != inside
    assert (found[0] or found[1])[0] == pytest.approx(0.003)


def test_left_out_factor_is_not_judged():
    fresh, aged, early = views([0.030] * 2, [0.090] * 2, [0.030] * 2)
    arrivals = {"q0": (0.030, 0.030), "q1": (0.030, 0.030)}
    assert check.bound_misses(points_of(fresh), arrivals, fresh, aged, early,
                              factors_of(late=None, early=None)) == (None, None, 0)


# ---------------------------------------------------------------- OpenSTA
def _point(cell, table="cell_rise", input_edge="fall", slew=0.3, load=0.01):
    library = reader.load_library(LIB / f"{kit.CORNER}.lib")
    view = reader.read_cell(library, cell)
    arc = view.arcs[0]
    return library, view, [check.Query("q0", arc, table, input_edge, slew, load, load, {})]


def test_factor_on_which_opensta_warns_fails(tmp_path):
    library, view, points = _point(INV)
    path = tmp_path / "derate.tcl"
    path.write_text(f"set_timing_derate -cell_delay -late -fall 2.5 [get_lib_cells */{INV}]\n")
    with pytest.raises(BenchError, match="OpenSTA: Warning"):
        check.run_sta(tmp_path, library.path, view, points, path, library.time_scale)


def test_missing_library_fails_in_opensta(tmp_path):
    library, view, points = _point(INV)
    with pytest.raises(BenchError, match="OpenSTA"):
        check.run_sta(tmp_path, tmp_path / "absent.lib", view, points, None, library.time_scale)


def test_opensta_applies_the_factor_of_the_input_edge(tmp_path):
    library, view, points = _point(INV)
    path = tmp_path / "derate.tcl"
    path.write_text(f"set_timing_derate -cell_delay -late -fall 1.5 [get_lib_cells */{INV}]\n"
                    f"set_timing_derate -cell_delay -late -rise 1.25 [get_lib_cells */{INV}]\n"
                    f"set_timing_derate -cell_delay -early -fall 0.5 [get_lib_cells */{INV}]\n")
    table = view.arcs[0].tables["cell_rise"].at(0.3, 0.01)
    late, early = check.run_sta(tmp_path, library.path, view, points, path, library.time_scale)["q0"]
    # inv_4's rising output comes from a falling input
    assert late == pytest.approx(1.5 * table, rel=1e-5)
    assert early == pytest.approx(0.5 * table, rel=1e-5)


# ---------------------------------------------------------------- hand check
def _taken(cell, edge, sense):
    factor = check.read_derates(derate_file(), cell)[(edge, sense)]
    assert factor.value is not None, f"{cell} {sense} {edge} is left out at {sample()}"
    library = reader.load_library(LIB / f"{kit.CORNER}.lib")
    view = reader.read_cell(library, cell)
    query = check.taken_query(check.queries(view, view, library), factor)
    return factor, query, library, view


@pytest.mark.parametrize("edge, sense, library, other", [
    ("rise", "late", "{corner}.lib", ("fall", "late")),
    ("fall", "early", "{corner}_early.lib", ("fall", "late"))])
def test_factor_recomputed_from_opensta_delays_of_two_libraries(tmp_path, edge, sense, library, other):
    """The mux2i_1 factor as OpenSTA's delay with the aged (or early) library
    over its delay with the fresh library at the factor's point; the other
    edge or sense gives another value, so a swap would show."""
    factor, query, fresh_library, view = _taken(MUX, edge, sense)
    delays = {}
    for name, path in (("fresh", fresh_library.path), ("other", LIB / library.format(corner=sample()))):
        folder = tmp_path / name
        folder.mkdir()
        late, early = check.run_sta(folder, path, view, [query], None, fresh_library.time_scale)[query.key]
        assert late == early
        delays[name] = late
    ratio = delays["other"] / delays["fresh"]
    assert ratio == pytest.approx(factor.value, rel=1e-4)
    swapped = check.read_derates(derate_file(), MUX)[other].value
    assert swapped is not None and abs(swapped - ratio) > 1e-3 * ratio


# ---------------------------------------------------------------- a real run
def test_check_of_inv_4_at_the_sample_corner(tmp_path):
    pdk = Path(os.environ["PDK_ROOT"])
    corner = sample()
    header = tmp_path / "header.spice"
    header.write_text(f"* {corner}\n.lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice tt\n"
                      ".temp 25\n.param vdd=1.8\n.param years=9.0\n.param gr=6.4e-08\n")
    variables = dict(os.environ, PYTHONPATH=str(ROOT), SIGNOFF_HEADER=str(header),
                     SIGNOFF_NETLIST=str(kit.BUILD / "netlists" / f"{INV}.sp"),
                     SIGNOFF_DIR=str(tmp_path / "run"), SIGNOFF_CORNER=corner, SIGNOFF_VDD="1.8",
                     SIGNOFF_TEMP="25", SIGNOFF_YEARS="9.0", SIGNOFF_GR="6.4e-08")
    result = subprocess.run([sys.executable, "-m", "pidra.checks.derate_check", "--cell", INV,
                             "--limits", str(LIMITS), "--libraries", str(LIB), "--derates", str(STA),
                             "--fresh", str(LIB / f"{kit.CORNER}.lib"), "--jobs", "2"],
                            cwd=ROOT, env=variables, capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stderr
    figures = dict(re.fullmatch(r"(\w+) = (\S+)", line).groups() for line in result.stdout.splitlines())
    assert list(figures) == ["derate_error_ratio", "derate_bound_miss_ps", "derate_outside_miss_ps",
                             "derate_points"]
    assert float(figures["derate_error_ratio"]) <= 1
    assert float(figures["derate_bound_miss_ps"]) <= 2
    assert int(figures["derate_points"]) > 0
    detail = json.loads((tmp_path / "run" / "derate.json").read_text())
    # every factor but those that the unmet list holds out of the file
    prefix = f"pidra:left_out:derate:{corner}:{INV}:"
    held = {tuple(key.removeprefix(prefix).split(":")) for _, key, _ in read_pending(ROOT / "signoff" / "pending")
            if key.startswith(prefix)}
    assert {(item["edge"], item["sense"]) for item in detail["factors"]} == \
        {(edge, sense) for edge in ("rise", "fall") for sense in ("late", "early")} - held
    decks = [name for name in os.listdir(tmp_path / "run") if name.endswith(".sp") and "fresh" not in name]
    assert decks and all("Rsbd" in (tmp_path / "run" / name).read_text() for name in decks)
