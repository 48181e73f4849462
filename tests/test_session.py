# ----------------------------------------------------------------------------
# test_session.py : DC check, failed measurements and the record
# ----------------------------------------------------------------------------
import json

import pytest

from pidra import flow, session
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
    import numpy as np
    table = {"delay": np.full((1, 1), -np.inf), "transition": np.full((1, 1), -np.inf),
             "delay_side": [[None]]}
    session.keep_slowest(table, 0, 0, *first, "first")
    session.keep_slowest(table, 0, 0, *second, "second")
    # delay and transition are each the largest, from different side states here
    assert table["delay"][0, 0] == 40e-12
    assert table["transition"][0, 0] == 20e-12
    assert table["delay_side"][0][0] == ("second" if second[0] == 40e-12 else "first")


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
