# ----------------------------------------------------------------------------
# test_early.py : early library, the smallest over sites and fresh
# ----------------------------------------------------------------------------
import copy
import json
import re
import shutil
import subprocess

import pytest
from liberty.parser import parse_liberty

from pidra import envelope, flow, kit
from pidra.envelope import EnvelopeError, corner_entries, early, smallest

CELL = "sky130_fd_sc_hd__inv_4"


def run_of(delay, transition, capacitance, leakage=(1e-12, 2e-12)):
    """One run on a 1 by 2 grid, both arcs alike."""
    arcs = [{"pin": "A", "timing_type": "combinational", "when": None, "output_edge": edge,
             "sense": "negative_unate", "delay": [list(delay)], "transition": [list(transition)]}
            for edge in ("rise", "fall")]
    return {"arcs": arcs,
            "leakage": [{"state": "!A", "power": leakage[0]}, {"state": "A", "power": leakage[1]}],
            "capacitance": {"A": {"rise": capacitance[0], "fall": capacitance[1]}}}


# X0_gd is faster than fresh at the first point, fresh faster than both sites at
# the second; transition and capacitance take other sources again
FRESH = run_of([35e-12, 44e-12], [22e-12, 58e-12], [8.15e-15, 8.25e-15])
GS = run_of([36e-12, 50e-12], [20e-12, 60e-12], [8.2e-15, 8.0e-15], (1e-12, 17e-6))
GD = run_of([30e-12, 45e-12], [25e-12, 55e-12], [8.1e-15, 8.3e-15], (17e-6, 16e-6))


def _arc(result, edge):
    return next(arc for arc in result["arcs"] if arc["output_edge"] == edge)


@pytest.mark.parametrize("order", [("X0_gs", "X0_gd"), ("X0_gd", "X0_gs")])
def test_smallest_in_either_order(order):
    runs = {"X0_gs": GS, "X0_gd": GD}
    result = early({name: runs[name] for name in order}, FRESH)
    arc = _arc(result, "fall")
    assert arc["delay"] == [[30e-12, 44e-12]]
    assert arc["delay_site"] == [["X0_gd", "fresh"]]
    assert arc["transition"] == [[20e-12, 55e-12]]
    assert arc["transition_site"] == [["X0_gs", "X0_gd"]]
    assert result["capacitance"] == {"A": {"rise": 8.1e-15, "fall": 8.0e-15}}
    assert result["capacitance_site"] == {"A": {"rise": "X0_gd", "fall": "X0_gs"}}
    # leakage stays the aged one, the largest over the sites
    assert {row["state"]: row["power"] for row in result["leakage"]} == {"!A": 17e-6, "A": 17e-6}


def test_site_faster_than_fresh_is_taken():
    faster = run_of([20e-12, 40e-12], [10e-12, 50e-12], [8.0e-15, 8.0e-15])
    result = smallest({"X0_gs": GS, "X0_gd": faster}, FRESH)
    arc = next(iter(result["arcs"].values()))
    assert arc["delay"] == [[20e-12, 40e-12]]
    assert arc["delay_site"] == [["X0_gd", "X0_gd"]]


def test_fresh_faster_than_every_site_is_taken():
    fastest = run_of([1e-12, 2e-12], [3e-12, 4e-12], [1e-15, 1e-15])
    result = smallest({"X0_gs": GS, "X0_gd": GD}, fastest)
    for arc in result["arcs"].values():
        assert arc["delay"] == [[1e-12, 2e-12]]
        assert arc["delay_site"] == [["fresh", "fresh"]]
        assert arc["transition_site"] == [["fresh", "fresh"]]
    assert result["capacitance_site"] == {"A": {"rise": "fresh", "fall": "fresh"}}


def test_negative_delay_is_the_smallest():
    negative = run_of([-5e-12, 45e-12], [25e-12, 55e-12], [8.1e-15, 8.3e-15])
    arc = _arc(early({"X0_gs": GS, "X0_gd": negative}, FRESH), "rise")
    assert arc["delay"] == [[-5e-12, 44e-12]]


@pytest.mark.parametrize("value", [None, float("nan"), "30e-12"])
def test_garbled_fresh_value_fails(value):
    broken = copy.deepcopy(FRESH)
    broken["arcs"][0]["delay"][0][0] = value
    with pytest.raises(EnvelopeError, match=r"site fresh: A rise delay at point \(0, 0\)"):
        smallest({"X0_gs": GS, "X0_gd": GD}, broken)


def test_fresh_missing_an_arc_fails():
    broken = copy.deepcopy(FRESH)
    del broken["arcs"][1]
    with pytest.raises(EnvelopeError, match="differ in their arcs"):
        smallest({"X0_gs": GS, "X0_gd": GD}, broken)


def test_fresh_on_another_grid_fails():
    broken = copy.deepcopy(FRESH)
    broken["arcs"][0]["delay"] = [[35e-12]]
    with pytest.raises(EnvelopeError, match="A rise delay is not 1 by 1"):
        smallest({"X0_gs": GS, "X0_gd": GD}, broken)


def test_fresh_disagreeing_on_sense_fails():
    broken = copy.deepcopy(FRESH)
    broken["arcs"][0]["sense"] = "positive_unate"
    with pytest.raises(EnvelopeError, match="sense"):
        smallest({"X0_gs": GS, "X0_gd": GD}, broken)


def test_site_named_fresh_fails():
    with pytest.raises(EnvelopeError, match="named fresh"):
        smallest({"fresh": GS}, FRESH)


# ---------------------------------------------------------------- left-out edges
def test_edge_left_out_of_aged_is_left_out_of_early():
    spec = {"left_out": [{"pin": "A", "timing_type": "combinational", "output_edge": "fall",
                          "sites": ["X0_gd"]}]}
    corner = {"name": "tt_025C_1v80_gr6p4_9y", "resistance": 1.864e5}
    aged, soon, sites = corner_entries(CELL, spec, {"X0_gs": GS, "X0_gd": GD}, FRESH, corner)
    for entry, which in ((aged, "aged"), (soon, "early")):
        assert _arc(entry[4], "fall")["delay"] is None, which
        assert _arc(entry[4], "rise")["delay"] is not None, which
        fall = next(arc for arc in sites[which]["arcs"] if arc["output_edge"] == "fall")
        assert fall["delay"] is None and fall["transition"] is None
    assert "left out: A combinational fall" in soon[5]


# ---------------------------------------------------------------- missing records
def _small_build(tmp_path, sites, fresh=True):
    """A build folder holding inv_4's site list and the records that are asked for."""
    build = tmp_path / "build"
    shutil.copytree(kit.BUILD / "ageing", build / "ageing")
    shutil.copy(kit.BUILD / "sites.csv", build / "sites.csv")
    for site in sites:
        target = build / "records" / CELL / f"{site}.json"
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(kit.BUILD / "records" / CELL / f"{site}.json", target)
    if fresh:
        shutil.copy(kit.BUILD / "records" / CELL / "fresh.json", build / "records" / CELL / "fresh.json")
    return build


def _sample_corner():
    return flow.ci_corners(flow._corners(kit.BUILD), flow.load_toml("ageing.toml"),
                           flow.load_toml("cells.toml")["aged"])[0][0]


def test_missing_site_record_fails(tmp_path):
    build = _small_build(tmp_path, ["X0_gs"])
    with pytest.raises(flow.FlowError, match=r"X0_gd\.json is missing"):
        flow.site_runs(build, CELL, _sample_corner())


def test_missing_fresh_record_fails(tmp_path):
    build = _small_build(tmp_path, ["X0_gs", "X0_gd"], fresh=False)
    spec = flow.load_toml("cells.toml")["cells"][CELL]
    with pytest.raises(flow.FlowError, match=r"fresh\.json is missing"):
        flow.fresh_run(build, CELL, spec)


def test_garbled_fresh_record_fails(tmp_path):
    build = _small_build(tmp_path, ["X0_gs", "X0_gd"])
    path = build / "records" / CELL / "fresh.json"
    path.write_text(path.read_text()[:200])
    spec = flow.load_toml("cells.toml")["cells"][CELL]
    with pytest.raises(flow.FlowError, match="cannot be read"):
        flow.fresh_run(build, CELL, spec)


def test_fresh_record_of_another_grid_fails(tmp_path):
    build = _small_build(tmp_path, ["X0_gs", "X0_gd"])
    spec = dict(flow.load_toml("cells.toml")["cells"][CELL])
    spec["slews"] = spec["slews"][:-1]
    with pytest.raises(flow.FlowError, match="another grid"):
        flow.fresh_run(build, CELL, spec)


def test_site_record_of_another_grid_fails(tmp_path):
    sites = [row["site"] for row in flow._sites(kit.BUILD) if row["cell"] == CELL]
    build = _small_build(tmp_path, sites)
    spec = flow.load_toml("cells.toml")["cells"][CELL]
    grid = {"slews": spec["slews"], "loads": spec["loads"]}
    assert set(flow.site_runs(build, CELL, _sample_corner(), grid)[0]) == set(sites)
    with pytest.raises(flow.FlowError, match=rf"{sites[0]}\.json was timed on another grid"):
        flow.site_runs(build, CELL, _sample_corner(), dict(grid, loads=grid["loads"][:-1]))


# ---------------------------------------------------------------- sample run
def _text(value):
    return str(value).strip('"')


def _ci(index):
    return flow.ci_corners(flow._corners(kit.BUILD), flow.load_toml("ageing.toml"),
                           flow.load_toml("cells.toml")["aged"])[index]


def _records(name, corner):
    runs = {}
    for row in [r for r in flow._sites(kit.BUILD) if r["cell"] == name]:
        record = json.loads((kit.BUILD / "records" / name / f"{row['site']}.json").read_text())
        runs[row["site"]] = next(r for r in record["runs"] if r["simulation"] == corner["simulation"])
    fresh = json.loads((kit.BUILD / "records" / name / "fresh.json").read_text())["runs"][0]
    return runs, fresh


@pytest.mark.parametrize("index", [0, 1], ids=["sample", "older"])
def test_built_early_library_is_the_smallest_over_sites_and_fresh(index):
    corner, aged = _ci(index)
    path = kit.BUILD / "lib" / f"{corner['name']}_early.lib"
    assert path.is_file(), f"{path} is missing; run make first"
    library = parse_liberty(path.read_text())
    assert _text(library.args[0]) == f"{corner['name']}_early"
    cells = {_text(group.args[0]): group for group in library.get_groups("cell")}
    assert sorted(cells) == sorted(aged)
    sites_map = json.loads((kit.BUILD / "lib" / f"{corner['name']}.sites.json").read_text())
    assert sorted(sites_map["cells"]) == sorted(aged)

    compared = 0
    specs = flow.load_toml("cells.toml")["cells"]
    for name in aged:
        runs, fresh = _records(name, corner)
        named = {"fresh": fresh, **runs}
        left_out = flow.left_out(specs[name], runs)
        output = [g for g in cells[name].get_groups("pin") if g.get("direction") == "output"][0]
        for arc in fresh["arcs"]:
            key = (arc["pin"], arc["timing_type"], arc["when"], arc["output_edge"])
            groups = [g for g in output.get_groups("timing")
                      if (_text(g["related_pin"]), _text(g.get("timing_type", "combinational")),
                          _text(g["when"]) if g.get("when") is not None else None) == key[:3]]
            mapped = next(entry for entry in sites_map["cells"][name]["early"]["arcs"]
                          if (entry["pin"], entry["timing_type"], entry["when"], entry["output_edge"]) == key)
            for kind, table_name in (("delay", f"cell_{key[3]}"), ("transition", f"{key[3]}_transition")):
                if (key[0], key[1], key[3]) in left_out:
                    assert not any(g.get_groups(table_name) for g in groups), (name, key, "left out")
                    assert mapped[kind] is None
                    continue
                assert len(groups) == 1, (name, key)
                table = groups[0].get_groups(table_name)[0].get_array("values")
                tables = {source: next(a for a in run["arcs"] if (a["pin"], a["timing_type"], a["when"],
                                                                  a["output_edge"]) == key)[kind]
                          for source, run in named.items()}
                for i, row in enumerate(table):
                    for j, value in enumerate(row):
                        expected = min(source_table[i][j] for source_table in tables.values()) * 1e9
                        assert value == pytest.approx(expected, rel=1e-6, abs=1e-9), (name, key, kind, i, j)
                        assert tables[mapped[kind][i][j]][i][j] * 1e9 == pytest.approx(expected, rel=1e-12)
                        compared += 1

        # pin capacitance, the smallest over the same runs
        for pin in [g for g in cells[name].get_groups("pin") if g.get("capacitance") is not None]:
            pin_name = _text(pin.args[0])
            for edge in ("rise", "fall"):
                expected = min(run["capacitance"][pin_name][edge] for run in named.values()) * 1e12
                assert float(pin[f"{edge}_capacitance"]) == pytest.approx(expected, rel=1e-6), (name, pin_name)
                site = sites_map["cells"][name]["early"]["capacitance"][pin_name][edge]
                assert named[site]["capacitance"][pin_name][edge] * 1e12 == pytest.approx(expected, rel=1e-12)
                compared += 1
    assert compared > 0


@pytest.mark.parametrize("index", [0, 1], ids=["sample", "older"])
def test_site_map_names_the_largest_of_the_aged_library(index):
    corner, aged = _ci(index)
    sites_map = json.loads((kit.BUILD / "lib" / f"{corner['name']}.sites.json").read_text())
    assert sites_map["corner"] == corner["name"]
    checked = 0
    for name in aged:
        runs, _ = _records(name, corner)
        for entry in sites_map["cells"][name]["aged"]["arcs"]:
            key = (entry["pin"], entry["timing_type"], entry["when"], entry["output_edge"])
            if entry["delay"] is None:
                continue
            tables = {site: next(a for a in run["arcs"] if (a["pin"], a["timing_type"], a["when"],
                                                             a["output_edge"]) == key)["delay"]
                      for site, run in runs.items()}
            for i, row in enumerate(entry["delay"]):
                for j, site in enumerate(row):
                    assert tables[site][i][j] == max(table[i][j] for table in tables.values())
                    checked += 1
        leakage = sites_map["cells"][name]["aged"]["leakage"]
        for state, site in leakage.items():
            powers = {s: next(row["power"] for row in run["leakage"] if row["state"] == state)
                      for s, run in runs.items()}
            assert powers[site] == max(powers.values())
    assert checked > 0


# ---------------------------------------------------------------- OpenSTA
@pytest.mark.parametrize("index", [0, 1], ids=["sample", "older"])
def test_aged_and_early_read_together_without_warning(index, tmp_path):
    corner, _ = _ci(index)
    aged = kit.BUILD / "lib" / f"{corner['name']}.lib"
    soon = kit.BUILD / "lib" / f"{corner['name']}_early.lib"
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty -max {aged}\nread_liberty -min {soon}\n"
                      f"puts \"read [llength [get_lib_cells */*]] cells\"\nexit\n")
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                            capture_output=True, text=True, timeout=120)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert not re.search(r"warning|error", output, re.IGNORECASE), output
    assert re.search(r"read [1-9]\d* cells", output), output
