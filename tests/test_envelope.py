# ----------------------------------------------------------------------------
# test_envelope.py : aged library, the largest value over sites
# ----------------------------------------------------------------------------
import copy
import json

import pytest
from liberty.parser import parse_liberty

from pidra import flow, kit
from pidra.envelope import EnvelopeError, largest

CELL = "sky130_fd_sc_hd__inv_4"


def site_run(delay, transition, leakage, capacitance):
    """One site's run on a 1 by 2 grid, both arcs alike."""
    arcs = [{"pin": "A", "output_edge": edge, "sense": "negative_unate",
             "delay": [list(delay)], "transition": [list(transition)]} for edge in ("rise", "fall")]
    return {"arcs": arcs,
            "leakage": [{"state": "!A", "power": leakage[0]}, {"state": "A", "power": leakage[1]}],
            "capacitance": {"A": {"rise": capacitance[0], "fall": capacitance[1]}}}


# each quantity is largest at a different site, and the delay table changes site between points
GS = site_run([30e-12, 50e-12], [20e-12, 60e-12], [1e-12, 17e-6], [8.2e-15, 8.0e-15])
GD = site_run([40e-12, 45e-12], [25e-12, 55e-12], [17e-6, 16e-6], [8.1e-15, 8.3e-15])


@pytest.mark.parametrize("order", [("X0_gs", "X0_gd"), ("X0_gd", "X0_gs")])
def test_largest_in_either_order(order):
    runs = {"X0_gs": GS, "X0_gd": GD}
    result = largest({name: runs[name] for name in order})
    arc = next(a for a in result["arcs"] if a["output_edge"] == "fall")
    assert arc["delay"] == [[40e-12, 50e-12]]
    assert arc["delay_site"] == [["X0_gd", "X0_gs"]]
    assert arc["transition"] == [[25e-12, 60e-12]]
    assert arc["transition_site"] == [["X0_gd", "X0_gs"]]
    leakage = {row["state"]: (row["power"], row["site"]) for row in result["leakage"]}
    assert leakage == {"!A": (17e-6, "X0_gd"), "A": (17e-6, "X0_gs")}
    assert result["capacitance"] == {"A": {"rise": 8.2e-15, "fall": 8.3e-15}}


@pytest.mark.parametrize("value", [None, float("-inf"), float("nan"), "40e-12"])
def test_site_missing_at_one_point_fails(value):
    broken = copy.deepcopy(GD)
    broken["arcs"][1]["delay"][0][1] = value
    with pytest.raises(EnvelopeError, match=r"site X0_gd: A fall delay at point \(0, 1\)"):
        largest({"X0_gs": GS, "X0_gd": broken})


def test_site_missing_an_arc_fails():
    broken = copy.deepcopy(GD)
    del broken["arcs"][0]
    with pytest.raises(EnvelopeError, match="differ in their arcs"):
        largest({"X0_gs": GS, "X0_gd": broken})


def test_site_with_a_short_table_fails():
    broken = copy.deepcopy(GD)
    broken["arcs"][0]["transition"] = [[25e-12]]
    with pytest.raises(EnvelopeError, match="is not 1 by 2"):
        largest({"X0_gs": GS, "X0_gd": broken})


def test_site_missing_a_leakage_state_fails():
    broken = copy.deepcopy(GD)
    broken["leakage"] = broken["leakage"][:1]
    with pytest.raises(EnvelopeError, match="0 leakage values in state A"):
        largest({"X0_gs": GS, "X0_gd": broken})
    with pytest.raises(EnvelopeError, match="leakage states"):
        largest({"X0_gd": broken, "X0_gs": GS})


def test_site_missing_a_capacitance_fails():
    broken = copy.deepcopy(GD)
    broken["capacitance"] = {}
    with pytest.raises(EnvelopeError, match="pin capacitances"):
        largest({"X0_gs": GS, "X0_gd": broken})


def test_sites_disagreeing_on_sense_fail():
    broken = copy.deepcopy(GD)
    for arc in broken["arcs"]:
        arc["sense"] = "positive_unate"
    with pytest.raises(EnvelopeError, match="disagree on the sense"):
        largest({"X0_gs": GS, "X0_gd": broken})


def test_site_without_timing_fails():
    with pytest.raises(EnvelopeError, match="site X0_gd has no timing"):
        largest({"X0_gs": GS, "X0_gd": {"leakage": GD["leakage"]}})


# ---------------------------------------------------------------- sample run
def test_built_aged_library_is_the_largest_over_sites():
    corner = flow.sample_corner(flow._corners(kit.BUILD), flow.load_toml("ageing.toml"))
    path = kit.BUILD / "lib" / f"{corner['name']}.lib"
    assert path.is_file(), f"{path} is missing; run make first"
    library = parse_liberty(path.read_text())
    [cell] = library.get_groups("cell")
    assert str(cell.args[0]).strip('"') == CELL
    timing = next(p for p in cell.get_groups("pin") if p.args[0] == "Y").get_groups("timing")[0]
    table = timing.get_groups("cell_fall")[0].get_array("values")

    sites = {}
    for name in ("X0_gs", "X0_gd"):
        record = json.loads((kit.BUILD / "records" / CELL / f"{name}.json").read_text())
        run = next(r for r in record["runs"] if r["simulation"] == corner["simulation"])
        sites[name] = next(a for a in run["arcs"] if a["output_edge"] == "fall")["delay"]
    for i, row in enumerate(table):
        for j, value in enumerate(row):
            expected = max(sites["X0_gs"][i][j], sites["X0_gd"][i][j]) * 1e9
            assert value == pytest.approx(expected, rel=1e-6, abs=1e-9)
