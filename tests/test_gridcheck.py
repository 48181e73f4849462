# ----------------------------------------------------------------------------
# test_gridcheck.py : tables against runs at the interval midpoints
# ----------------------------------------------------------------------------
import json
from pathlib import Path

import pytest

from pidra import flow, gridcheck, session
from pidra.checks import reader
from pidra.checks.reader import BenchError
from pidra.gridcheck import GridError

ROOT   = Path(__file__).parent.parent
CHECKS = ROOT / "config" / "checks.toml"
PS = 1e-12
# the specification's bound, from the locked limits file
SHARE, FLOOR = flow.spec_limits("sky130_aged")

# 3 by 3 grid whose midpoints are 2 and 8 ns, 0.02 and 0.08 pF
SLEWS, LOADS = [1.0, 4.0, 16.0], [0.01, 0.04, 0.16]
MIDDLE = ([2.0, 8.0], [0.02, 0.08])


def constant(value, rows=3, columns=3):
    return [[value] * columns for _ in range(rows)]


# ---------------------------------------------------------------- midpoints
def test_midpoints_are_geometric():
    assert gridcheck.midpoints(SLEWS) == pytest.approx([2.0, 8.0])
    assert gridcheck.midpoints(LOADS) == pytest.approx([0.02, 0.08])


@pytest.mark.parametrize("axis", [[1.0], [1.0, 1.0], [2.0, 1.0], [0.0, 1.0], [1.0, "2"], [True, 2.0],
                                  [1.0, float("nan")], "1,2"])
def test_garbled_axis_fails(axis):
    with pytest.raises(GridError, match="not a rising list"):
        gridcheck.midpoints(axis)


# ---------------------------------------------------------------- one table
def test_lookup_off_the_grid_in_both_axes_and_in_the_last_interval():
    # corners that all differ; hand values of the bilinear lookup at each midpoint
    table = [[10 * PS, 20 * PS, 40 * PS], [30 * PS, 50 * PS, 90 * PS], [70 * PS, 110 * PS, 200 * PS]]
    exact = [[190 / 9 * PS, 350 / 9 * PS], [470 / 9 * PS, 800 / 9 * PS]]
    worst, misses = gridcheck.table_miss((SLEWS, LOADS), table, MIDDLE, exact, SHARE, FLOOR)
    assert worst["ratio"] == pytest.approx(0, abs=1e-9) and misses == 0

    # one picosecond off in the last interval of both axes, where 5% of 89.9 ps is the bound
    off = [row[:] for row in exact]
    off[1][1] += 1 * PS
    worst, misses = gridcheck.table_miss((SLEWS, LOADS), table, MIDDLE, off, SHARE, FLOOR)
    assert worst["index"] == [1, 1]
    assert worst["ratio"] == pytest.approx(1 * PS / (SHARE * (800 / 9 + 1) * PS))
    assert worst["table"] == pytest.approx(800 / 9 * PS)

    # the axes swapped read other values at the two off-diagonal midpoints
    swapped = [[exact[0][0], exact[1][0]], [exact[0][1], exact[1][1]]]
    worst, _ = gridcheck.table_miss((SLEWS, LOADS), table, MIDDLE, swapped, SHARE, FLOOR)
    assert worst["ratio"] > 1


@pytest.mark.parametrize("ratio", [1.0025, 0.9975])
@pytest.mark.parametrize("side", ["floor", "share"])
def test_just_past_and_just_inside_the_bound(side, ratio):
    past = ratio > 1
    if side == "floor":
        table, simulated = constant(10 * PS), 10 * PS + ratio * FLOOR
        assert SHARE * simulated < FLOOR
    else:
        table, simulated = constant(100 * PS), 100 * PS / (1 + SHARE * ratio)
        assert SHARE * simulated > FLOOR
    worst, misses = gridcheck.table_miss((SLEWS, LOADS), table, MIDDLE, constant(simulated, 2, 2),
                                         SHARE, FLOOR)
    assert (worst["ratio"] > 1) is past
    assert misses == (4 if past else 0)
    assert abs(worst["ratio"] - 1) < 0.005


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_two_unequal_misses_in_both_orders(order):
    first, second = [[13 * PS, 15 * PS][::order], [10 * PS, 10 * PS]]
    worst, misses = gridcheck.table_miss((SLEWS, LOADS), constant(10 * PS), MIDDLE, [first, second],
                                         SHARE, FLOOR)
    assert worst["ratio"] == pytest.approx(5 * PS / FLOOR)
    assert worst["simulated"] == 15 * PS
    assert worst["load_pf"] == pytest.approx(MIDDLE[1][first.index(15 * PS)])
    assert misses == 2


@pytest.mark.parametrize("simulated", [constant(PS, 2, 1), constant(PS, 1, 2), [[PS, None], [PS, PS]],
                                       [[PS, float("nan")], [PS, PS]], [[PS, True], [PS, PS]], None])
def test_garbled_runs_between_points_fail(simulated):
    with pytest.raises(GridError):
        gridcheck.table_miss((SLEWS, LOADS), constant(PS), MIDDLE, simulated, SHARE, FLOOR)


def test_garbled_table_fails():
    table = constant(PS)
    table[2][2] = float("nan")
    with pytest.raises(GridError, match="table cannot be read"):
        gridcheck.table_miss((SLEWS, LOADS), table, MIDDLE, constant(PS, 2, 2), SHARE, FLOOR)


# ---------------------------------------------------------------- runs
def arc(pin, edge, delay, transition, timing_type="combinational", rows=3, columns=3):
    return {"pin": pin, "timing_type": timing_type, "when": None, "output_edge": edge,
            "sense": "negative_unate", "sides": None, "delay": constant(delay, rows, columns),
            "transition": constant(transition, rows, columns), "energy": None}


def run(delay, transition=20 * PS, middle=False, fall=None):
    rows, columns = (2, 2) if middle else (3, 3)
    arcs = [arc("A", "rise", delay, transition, rows=rows, columns=columns),
            arc("A", "fall", delay if fall is None else fall, transition, rows=rows, columns=columns)]
    return {"arcs": arcs, "leakage": [{"state": "A", "power": 1e-9}],
            "capacitance": {"A": {"rise": 1e-3, "fall": 1e-3}}, "input_energy": None}


SPEC = {"slews": SLEWS, "loads": LOADS}


@pytest.mark.parametrize("order", [1, -1])
def test_aged_takes_the_largest_and_early_the_smallest_at_the_midpoint(order):
    # on the grid: s1 10 ps, s2 20 ps, fresh 15 ps; between points s1 30 ps, s2 20 ps, fresh 15 ps
    names = ["s1", "s2"][::order]
    grid = {"s1": run(10 * PS), "s2": run(20 * PS)}
    middle = {"s1": run(30 * PS, middle=True), "s2": run(20 * PS, middle=True)}
    rows = gridcheck.cell_rows("c", SPEC, {name: grid[name] for name in names}, run(15 * PS),
                               {name: middle[name] for name in names}, run(15 * PS, middle=True),
                               SHARE, FLOOR)
    worst = {(row["library"], row["site"] if row["library"] == "site" else "-", row["edge"], row["kind"]): row
             for row in rows}
    aged = worst[("aged", "-", "rise", "delay")]
    assert aged["ratio"] == pytest.approx(10 * PS / FLOOR) and aged["site"] == "s1"
    assert aged["table"] == pytest.approx(20 * PS) and aged["simulated"] == pytest.approx(30 * PS)
    early = worst[("early", "-", "rise", "delay")]
    assert early["ratio"] == pytest.approx(5 * PS / FLOOR) and early["site"] == "fresh"
    assert early["table"] == pytest.approx(10 * PS) and early["simulated"] == pytest.approx(15 * PS)
    assert worst[("site", "s1", "rise", "delay")]["ratio"] == pytest.approx(20 * PS / FLOOR)
    assert worst[("site", "s2", "rise", "delay")]["ratio"] == pytest.approx(0)
    assert {row["library"] for row in rows} == {"site", "aged", "early"}
    # two arcs, two kinds, two sites, aged and early
    assert len(rows) == 2 * 2 * (2 + 2)


def test_left_out_edge_is_not_compared():
    spec = dict(SPEC, left_out=[{"pin": "A", "timing_type": "combinational", "output_edge": "fall",
                                 "sites": ["s2"]}])
    grid = {"s1": run(10 * PS), "s2": run(20 * PS)}
    middle = {"s1": run(10 * PS, middle=True), "s2": run(20 * PS, middle=True, fall=90 * PS)}
    rows = gridcheck.cell_rows("c", spec, grid, run(15 * PS), middle, run(15 * PS, middle=True), SHARE, FLOOR)
    falls = [(row["library"], row["site"]) for row in rows if row["edge"] == "fall"]
    # s1's own fall is kept; the aged and early cells leave it out with s2
    assert sorted(falls) == [("site", "s1"), ("site", "s1")]
    assert max(row["ratio"] for row in rows) == pytest.approx(0)


def test_runs_between_points_with_other_arcs_fail():
    middle = run(10 * PS, middle=True)
    middle["arcs"] = middle["arcs"][:1]
    with pytest.raises(GridError, match="differ in their arcs"):
        gridcheck.compare("c", run(10 * PS), middle, (SLEWS, LOADS), MIDDLE, SHARE, FLOOR)


def test_a_table_in_one_run_only_fails():
    middle = run(10 * PS, middle=True)
    middle["arcs"][0]["transition"] = None
    with pytest.raises(GridError, match="in one run only"):
        gridcheck.compare("c", run(10 * PS), middle, (SLEWS, LOADS), MIDDLE, SHARE, FLOOR)


def test_a_site_missing_between_points_fails():
    with pytest.raises(GridError, match="sites between points differ"):
        gridcheck.cell_rows("c", SPEC, {"s1": run(PS), "s2": run(PS)}, run(PS), {"s1": run(PS, middle=True)},
                            run(PS, middle=True), SHARE, FLOOR)


@pytest.mark.parametrize("order", [1, -1])
def test_summary_keeps_the_worst_of_each_library(order):
    rows = [{"corner": "k", "cell": "c", "library": "aged", "ratio": ratio} for ratio in (0.4, 1.3)][::order]
    rows.append({"corner": "k", "cell": "c", "library": "early", "ratio": 0.2})
    result = gridcheck.summary(rows)
    assert result[("k", "c", "aged")]["worst"]["ratio"] == 1.3
    assert result[("k", "c", "aged")]["tables"] == 2 and result[("k", "c", "aged")]["missed"] == 1
    assert result[("k", "c", "early")]["missed"] == 0


# ---------------------------------------------------------------- records
def job(tmp_path):
    return session.Job(cell="c", spec={"slews": MIDDLE[0], "loads": MIDDLE[1], "inputs": ["A"]}, method={},
                       netlist=tmp_path / "c.sp", run_dir=tmp_path / "run", record=tmp_path / "c" / "s1.json")


@pytest.mark.parametrize("content, match", [
    (None, "cannot be read"),
    ("{", "cannot be read"),
    (json.dumps({"grid": {"slews": SLEWS, "loads": LOADS}, "runs": []}), "not a run at the midpoints"),
    (json.dumps({"grid": {"slews": MIDDLE[0], "loads": MIDDLE[1]},
                 "runs": [{"simulation": "s", "dc": [{"state": "A", "works": False}]}]}), "the DC check fails"),
    (json.dumps({"grid": {"slews": MIDDLE[0], "loads": MIDDLE[1]}, "runs": [{"simulation": "t"}]}),
     "no timed run at s"),
])
def test_unusable_midpoint_record_fails(tmp_path, content, match):
    middle = job(tmp_path)
    if content is not None:
        middle.record.parent.mkdir(parents=True)
        middle.record.write_text(content)
    with pytest.raises(GridError, match=match):
        gridcheck.middle_run(middle, "s")


def test_grid_check_error_is_a_flow_error():
    assert issubclass(GridError, flow.FlowError)


# ---------------------------------------------------------------- fixed bench points
def test_fixed_points_of_a_cell(tmp_path):
    path = tmp_path / "checks.toml"
    path.write_text('[envelope]\npoints = 10\n[envelope.fixed]\n"c" = [[2.0, 0.02], [8.0, 0.08]]\n')
    assert reader.fixed_points(path, "envelope", "c") == [(2.0, 0.02), (8.0, 0.08)]
    assert reader.fixed_points(path, "envelope", "other") == []
    # library units of ps and fF
    assert reader.place_fixed(SLEWS, LOADS, [(2.0, 0.02)], 1e-9, 1e-12) == [(2.0, 0.02)]
    assert reader.place_fixed([1e3, 4e3], [10, 40], [(2.0, 0.02)], 1e-12, 1e-15) == \
        [(pytest.approx(2e3), pytest.approx(20))]


@pytest.mark.parametrize("entry", ['[[2.0]]', '[[2.0, "0.02"]]', '[[2.0, -0.02]]', '[[true, 0.02]]',
                                   '[2.0, 0.02]', '"2.0, 0.02"', '[[2.0, 0.02, 1.0]]'])
def test_garbled_fixed_points_fail(tmp_path, entry):
    path = tmp_path / "checks.toml"
    path.write_text(f'[envelope]\npoints = 10\n[envelope.fixed]\n"c" = {entry}\n')
    with pytest.raises(BenchError):
        reader.fixed_points(path, "envelope", "c")


@pytest.mark.parametrize("text", ['envelope = 3\n', '[envelope]\nfixed = 3\n', '[envelope\n'])
def test_garbled_fixed_table_fails(tmp_path, text):
    path = tmp_path / "checks.toml"
    path.write_text(text)
    with pytest.raises(BenchError):
        reader.fixed_points(path, "envelope", "c")


def test_missing_settings_file_fails(tmp_path):
    with pytest.raises(BenchError, match="no settings file"):
        reader.fixed_points(tmp_path / "checks.toml", "envelope", "c")


@pytest.mark.parametrize("point, match", [((4.0, 0.02), "on a grid point"), ((2.0, 0.04), "on a grid point"),
                                          ((0.5, 0.02), "outside the grid"), ((2.0, 0.2), "outside the grid")])
def test_fixed_point_on_or_off_the_grid_fails(point, match):
    with pytest.raises(BenchError, match=match):
        reader.place_fixed(SLEWS, LOADS, [point], 1e-9, 1e-12)


def test_committed_fixed_points_lie_between_the_grid_points():
    specs = flow.load_toml("cells.toml")["cells"]
    named = reader.fixed_points(CHECKS, "envelope", "sky130_fd_sc_hd__buf_8") \
        + reader.fixed_points(CHECKS, "envelope", "sky130_fd_sc_hd__nand3_1")
    assert len(named) == 5
    for cell in specs:
        points = reader.fixed_points(CHECKS, "envelope", cell)
        assert len(reader.place_fixed(specs[cell]["slews"], specs[cell]["loads"], points, 1e-9, 1e-12)) \
            == len(points)
