# ----------------------------------------------------------------------------
# test_session.py : DC check, failed measurements and the record
# ----------------------------------------------------------------------------
import functools
import json
import multiprocessing

import pytest

from pidra import flow, session
from pidra.logic import Function, when

BUFFER_FUNCTION = Function("A", ["A", "TE_B"], three_state="TE_B")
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


# ---------------------------------------------------------------- site energy
# the real ebufn_2 runs; R is the sample corner's resistance to four figures
BUFFER_CELL = "sky130_fd_sc_hd__ebufn_2"
AGED_OHMS = 186400.0


def _in_child(function, *args):
    with multiprocessing.get_context("spawn").Pool(1, maxtasksperchild=1) as pool:
        return pool.apply(function, args)


def _grid_at_the_reference(cell):
    """1 by 1 grid at the capacitance reference point of the cell's own grid."""
    method = flow.load_toml("method.toml")
    spec = flow.load_toml("cells.toml")["cells"][cell]
    reference = method["capacitance"]
    spec = dict(spec, slews=[spec["slews"][reference["slew_index"]]],
                loads=[spec["loads"][reference["load_index"]]])
    method["capacitance"] = dict(reference, slew_index=0, load_index=0)
    return spec, method


@pytest.mark.spice
def test_site_with_the_resistor_open_gives_the_fresh_energies(fresh_netlists):
    # Rsbd at OPEN leaves the fresh circuit, so the site's energies must be the fresh ones
    spec, method = _grid_at_the_reference(BUFFER_CELL)
    jobs = [job(fresh_netlists, "open_fresh", None, [("fresh", None, True)], spec, method, BUFFER_CELL),
            job(fresh_netlists, "open_site", "X1_gd", [("open", session.OPEN, True)], spec, method, BUFFER_CELL)]
    results = run_jobs(jobs)
    assert [error for _, error in results] == [None, None]
    fresh, site = (json.loads(open(path).read())["runs"][0] for path, _ in results)
    assert len(site["arcs"]) == 6
    for fresh_arc, site_arc in zip(fresh["arcs"], site["arcs"]):
        assert (site_arc["pin"], site_arc["timing_type"], site_arc["output_edge"]) == \
            (fresh_arc["pin"], fresh_arc["timing_type"], fresh_arc["output_edge"])
        assert site_arc["energy"][0][0] == pytest.approx(fresh_arc["energy"][0][0], rel=1e-3)
    assert site["input_energy"]["A"]["when"] == "TE_B"
    for direction in ("rise", "fall"):
        assert site["input_energy"]["A"][direction] == pytest.approx(fresh["input_energy"]["A"][direction],
                                                                      rel=1e-3)


def _output_after_disable(bench_job, slew, load):
    """Z at the start and end of each disable energy run, by output edge, with the hold branch open."""
    bench = session.open_bench(bench_job)
    try:
        bench.resistor(AGED_OHMS)
        settle = bench_job.method["transient"]["first_settle"]
        levels = {}
        for edge in session.three_state_edges(bench.function, "TE_B"):
            if edge.timing_type == "three_state_disable":
                waves = session.transient(bench, edge, slew, load, settle, bench_job.site, "disable")
                levels[edge.output] = (float(waves["response"][0]), float(waves["response"][-1]))
        return levels
    finally:
        bench.close()


@pytest.fixture(scope="module")
def disable_levels(fresh_netlists):
    """Z levels of both disable edges of a site, simulated once a site.

    The two edges of a site share an xdist group and run on the same worker."""
    @functools.cache
    def levels_of(site):
        bench_job = job(fresh_netlists, f"disable_{site}", site, [("aged", AGED_OHMS, True)],
                        cell=BUFFER_CELL)
        return _in_child(_output_after_disable, bench_job, 0.005e-9, 0.0025e-12)
    return levels_of


@pytest.mark.spice
@pytest.mark.parametrize("site, output_edge", [
    pytest.param("X7_gs", "rise", marks=pytest.mark.xdist_group("disable_X7_gs")),
    pytest.param("X7_gs", "fall", marks=pytest.mark.xdist_group("disable_X7_gs")),
    pytest.param("X1_gd", "rise", marks=[pytest.mark.xdist_group("disable_X1_gd"), pytest.mark.xfail(
        strict=True, raises=AssertionError, reason=(
            "X1_gd at 186.4 kOhm, 0-to-Z: Rsbd pulls Z from 0.013 V to 1.750 V within the 3 ns window "
            "(slew 0.005 ns, load 0.0025 pF), which no DC sweep shows, so the supply share of its "
            "Rsbd current after the edge is taken from the enabled levels"))]),
    pytest.param("X1_gd", "fall", marks=[pytest.mark.xdist_group("disable_X1_gd"), pytest.mark.xfail(
        strict=True, raises=AssertionError, reason=(
            "X1_gd at 186.4 kOhm, 1-to-Z: Rsbd pulls Z from 1.759 V to 0.059 V within the 3 ns window "
            "(slew 0.005 ns, load 0.0025 pF)"))])])
def test_output_keeps_its_level_after_a_disable_edge(disable_levels, site, output_edge):
    # a disable run takes Z's level on the load as held for the whole window
    start, end = disable_levels(site)[output_edge]
    share = flow.load_toml("method.toml")["dc"]["rail_share"]
    assert abs(end - start) <= share * 1.8


# ---------------------------------------------------------------- load swing of a site
class _Levels:
    vdd = 1.8


def _arcs_with_levels(levels):
    arcs = session.Arcs.__new__(session.Arcs)
    arcs.bench, arcs.inputs = _Levels(), ["A", "TE_B"]
    arcs.static = {state: {"level": level} for state, level in levels.items()}
    return arcs


def test_swing_is_the_sites_own_dc_swing():
    arcs = _arcs_with_levels({"!A&!TE_B": 0.003, "A&!TE_B": 1.79, "!A&TE_B": None, "A&TE_B": None})
    rise = next(e for e in session.edges(BUFFER_FUNCTION, "A") if e.output == "rise")
    fall = next(e for e in session.edges(BUFFER_FUNCTION, "A") if e.output == "fall")
    assert arcs._swing(rise) == pytest.approx(1.787)
    assert arcs._swing(fall) == pytest.approx(-1.787)


def test_swing_of_an_enable_edge_starts_at_the_held_rail():
    arcs = _arcs_with_levels({"!A&!TE_B": 0.003, "A&!TE_B": 1.79, "!A&TE_B": None, "A&TE_B": None})
    enable = [e for e in session.three_state_edges(BUFFER_FUNCTION, "TE_B") if e.timing_type == "three_state_enable"]
    swings = {e.output: arcs._swing(e) for e in enable}
    assert swings == {"rise": pytest.approx(1.79), "fall": pytest.approx(0.003 - 1.8)}
