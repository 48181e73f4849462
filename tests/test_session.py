# ----------------------------------------------------------------------------
# test_session.py : DC check, failed measurements and the record
# ----------------------------------------------------------------------------
import json

import pytest

from pidra import flow, session
from pidra.logic import Function, when
from conftest import run_jobs

CELL = "sky130_fd_sc_hd__inv_4"
# X0_gd pulls Y to 1.62 V, 10% below Vdd, in state !A at 10505.15 Ohm (bisection run)
EDGE_OHMS = 10505.15


def job(build, name, site=None, runs=(), spec=None, method=None, cell=CELL):
    specs = flow.load_toml("cells.toml")["cells"]
    row = None
    if site:
        row = next(r for r in flow._sites(build) if r["cell"] == cell and r["site"] == site)
    return session.Job(cell=cell, spec=spec or specs[cell], method=method or flow.load_toml("method.toml"),
                       netlist=build / "netlists" / f"{cell}.sp", run_dir=build / "run" / name,
                       record=build / "records" / f"{name}.json", site=row, runs=list(runs))


@pytest.mark.spice
def test_site_fails_just_below_its_edge_and_works_just_above(fresh_netlists):
    build = fresh_netlists
    runs = [("below", EDGE_OHMS * 0.99, False), ("above", EDGE_OHMS * 1.01, False)]
    [(path, error)] = run_jobs([job(build, "edge", "X0_gd", runs)])
    assert error is None
    below, above = json.loads(open(path).read())["runs"]
    assert not below["works"] and above["works"]
    failing = [row for row in below["dc"] if not row["works"]]
    assert [row["state"] for row in failing] == ["!A"]
    assert failing[0]["level"] < 1.62 < next(r for r in above["dc"] if r["state"] == "!A")["level"]
    # no timing is measured where the site fails
    assert "arcs" not in below


@pytest.mark.spice
def test_disabled_output_just_past_its_release_share(fresh_netlists):
    # ebufn_2 X1_gd: with TE_B high, Z held at a rail draws 10% of the enabled
    # drive (106.8 uA at Vdd/2) at 166130.5 Ohm (bisection run)
    edge = 166130.5
    runs = [("below", edge * 0.99, False), ("above", edge * 1.01, False)]
    [(path, error)] = run_jobs([job(fresh_netlists, "release", "X1_gd", runs,
                                    cell="sky130_fd_sc_hd__ebufn_2")])
    assert error is None
    below, above = json.loads(open(path).read())["runs"]
    assert not below["works"] and above["works"]
    failing = [row for row in below["dc"] if not row["works"]]
    assert [row["state"] for row in failing] == ["A&TE_B"]
    assert failing[0]["current"] > 0.1 * failing[0]["drive"]
    # enabled states keep the level rule
    assert all(row["works"] for row in below["dc"] if row["expected"] != "z")


@pytest.mark.spice
def test_measurement_that_never_crosses_stops_the_cell(fresh_netlists):
    build = fresh_netlists
    specs = flow.load_toml("cells.toml")["cells"]
    spec = dict(specs[CELL], slews=[0.05, 0.1], loads=[0.5, 0.6])
    method = flow.load_toml("method.toml")
    # a window far too short for the output to reach 50%, even when doubled
    method["transient"] = dict(method["transient"], first_settle=1e-13)
    [(path, error)] = run_jobs([job(build, "short", None, [("fresh", None, True)], spec, method)])
    assert path is None
    assert "with the window doubled" in error
    assert "slew 0.05 ns load 0.5 pF" in error
    assert "bench.sp" in error and "ngspice.log" in error


@pytest.mark.parametrize("first, second", [((30e-12, 20e-12), (40e-12, 10e-12)),
                                           ((40e-12, 10e-12), (30e-12, 20e-12))])
def test_slowest_side_state_is_kept_in_either_order(first, second):
    table = session._new_table(1, 1)
    session.keep_slowest(table, 0, 0, *first, "first", energy=first[0] / 10)
    session.keep_slowest(table, 0, 0, *second, "second", energy=second[0] / 10)
    # delay and transition are each the largest, from different side states here
    assert table["delay"][0, 0] == 40e-12
    assert table["transition"][0, 0] == 20e-12
    assert table["energy"][0, 0] == 4e-12
    assert table["delay_side"][0][0] == ("second" if second[0] == 40e-12 else "first")


def test_mux_select_gives_one_edge_set_per_sense():
    function = Function("!((A0&!S)|(A1&S))", ["A0", "A1", "S"])
    found = {(when(edge.side), edge.direction, edge.output) for edge in session.edges(function, "S")}
    assert found == {("!A0&A1", "rise", "fall"), ("!A0&A1", "fall", "rise"),
                     ("A0&!A1", "rise", "rise"), ("A0&!A1", "fall", "fall")}


def test_three_state_edges_follow_liberty_conventions():
    function = Function("A", ["A", "TE_B"], three_state="TE_B")
    found = {(edge.timing_type, edge.direction, when(edge.side), edge.output)
             for edge in session.three_state_edges(function, "TE_B")}
    # enable: TE_B falls, Z goes to A; disable rise is 0 to Z and fall is 1 to Z
    assert found == {("three_state_enable", "fall", "A", "rise"),
                     ("three_state_enable", "fall", "!A", "fall"),
                     ("three_state_disable", "rise", "!A", "rise"),
                     ("three_state_disable", "rise", "A", "fall")}


def test_three_state_edges_refuse_a_control_expression():
    function = Function("A", ["A", "E"], three_state="!E")
    with pytest.raises(session.CellError, match="not the single pin"):
        session.three_state_edges(function, "E")


def test_quiet_sides_leave_the_output_unchanged():
    nand = Function("!(A&B&C)", ["A", "B", "C"])
    assert [when(side) for side in session.quiet_sides(nand, "A")] == ["!B&!C", "!B&C", "B&!C"]
    buffer = Function("A", ["A", "TE_B"], three_state="TE_B")
    assert [when(side) for side in session.quiet_sides(buffer, "A")] == ["TE_B"]
    assert session.quiet_sides(Function("!A", ["A"]), "A") == []


def test_state_after_an_edge_keeps_input_order():
    edge = session.Edge(pin="A", direction="rise", side={"B": 1, "C": 1}, output="fall")
    assert session.state_after(edge, ["A", "B", "C"]) == "A&B&C"
    edge = session.Edge(pin="C", direction="fall", side={"A": 1, "B": 0}, output="rise")
    assert session.state_after(edge, ["A", "B", "C"]) == "A&!B&!C"


def test_deck_maps_ports_and_refuses_an_unknown_one(tmp_path):
    bench_job = job(tmp_path, "deck")
    bench_job.run_dir.mkdir(parents=True)
    deck = session.write_deck(bench_job, tmp_path / "cell.sp", CELL, ["A", "VGND", "VNB", "VPB", "VPWR", "Y"])
    assert f"Xdut a vgnd vgnd vpwr vpwr y {CELL}" in deck.read_text()
    with pytest.raises(session.CellError, match="port a_27_47# is neither a pin"):
        session.write_deck(bench_job, tmp_path / "cell.sp", CELL, ["A", "a_27_47#", "Y"])
