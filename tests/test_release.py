# ----------------------------------------------------------------------------
# test_release.py : release sessions, configurations, rule and report
# ----------------------------------------------------------------------------
import importlib
import json
import os
import re
import shutil
import tomllib

import pytest

from pidra import flow, kit, session
from pidra import release as rel
from pidra.release import ReleaseError

INV     = "sky130_fd_sc_hd__inv_4"
BUF     = "sky130_fd_sc_hd__buf_8"
MUX     = "sky130_fd_sc_hd__mux2i_1"
SPECS   = flow.load_toml("cells.toml")["cells"]
METHOD  = flow.load_toml("method.toml")


def corner(name):
    rows = [row for row in flow._corners(kit.BUILD) if row["name"] == name]
    if len(rows) != 1:
        pytest.fail(f"corner {name} is not once in the build's corner list")
    return rows[0]


def site_rows(cell):
    """The cell's own sites of the build, without its load sites."""
    return [row for row in flow._sites(kit.BUILD) if row["cell"] == cell and row["kind"] != "load"]


# ---------------------------------------------------------------- stand-in records
def dc_rows(works):
    return [{"state": "A", "expected": 0, "level": 0.0 if works else 0.5, "works": works},
            {"state": "!A", "expected": 1, "level": 1.8, "works": True}]


def failing(rows):
    return [row for row in rows if not row["works"]]


def run_at(simulation, resistance, works=True, timed=True):
    run = {"simulation": simulation, "resistance": resistance, "works": works, "dc": dc_rows(works),
           "leakage": []}
    if works and timed:
        run["arcs"] = [{"pin": "A"}]
    return run


def small_build(tmp_path):
    """A build folder with the fresh netlist of inv_4, which the records' inputs hash reads."""
    build = tmp_path / "build"
    source = kit.BUILD / "netlists" / f"{INV}.sp"
    if not source.is_file():
        pytest.fail(f"{source} is missing; make writes it before the tests run")
    (build / "netlists").mkdir(parents=True)
    shutil.copy(source, build / "netlists")
    return build, build / "release"


def inputs(build, cell, site):
    return session.fingerprint(rel._job(build, build / "release", SPECS[cell], METHOD, cell, site, [], "x"))


def write_record(build, path, cell, site, runs, grid=None, hashed=None):
    spec = SPECS[cell]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps({"cell": cell, "site": site, "runs": runs,
                                "inputs": hashed or inputs(build, cell, site),
                                "grid": grid or {"slews": spec["slews"], "loads": spec["loads"]}}))
    return path


# ---------------------------------------------------------------- finding runs
def test_timed_run_needs_the_present_grid():
    spec = SPECS[INV]
    grid = {"slews": spec["slews"], "loads": spec["loads"]}
    other = {"slews": spec["slews"][:-1], "loads": spec["loads"]}
    records = [("old.json", {"grid": other, "runs": [run_at("sim03", 1e5)]}),
               ("new.json", {"grid": grid, "runs": [run_at("sim03", 1e5)]})]
    assert rel.find_run(records, "sim03", 1e5, True, grid)[0] == "new.json"
    assert rel.find_run(records[:1], "sim03", 1e5, True, grid) is None

    # the DC check does not depend on the grid
    assert rel.find_run(records, "sim03", 1e5, False, None)[0] == "old.json"


def test_run_at_another_resistance_is_not_taken():
    records = [("a.json", {"grid": {}, "runs": [run_at("sim03", 1e5 * (1 + 2e-9))]}),
               ("b.json", {"grid": {}, "runs": [run_at("sim03", 1e5 * (1 + 0.5e-9))]})]
    assert rel.find_run(records, "sim03", 1e5, False, None)[0] == "b.json"
    assert rel.find_run(records[:1], "sim03", 1e5, False, None) is None


def test_dc_only_run_is_not_taken_as_timed():
    records = [("a.json", {"grid": {}, "runs": [run_at("sim03", 1e5, timed=False)]})]
    assert rel.find_run(records, "sim03", 1e5, True, {}) is None
    assert rel.find_run(records, "sim03", 1e5, False, None)[0] == "a.json"


def test_scans_take_finished_runs_and_list_the_rest(tmp_path):
    build, release = small_build(tmp_path)
    gs, gd = site_rows(INV)
    simulations = {"simA": 2e5, "simB": 5e3}

    # CI records: both sites hold DC at both resistances, X0_gs timed at A,
    # X0_gd fails at B
    write_record(build, flow._record_path(build, INV, gs["site"]), INV, gs,
                 [run_at("simA", 2e5), run_at("simB", 5e3, timed=False)])
    write_record(build, flow._record_path(build, INV, gd["site"]), INV, gd,
                 [run_at("simA", 2e5, timed=False), run_at("simB", 5e3, works=False)])

    dc, todo = rel.dc_scan(build, release, SPECS, [INV], site_rows(INV), simulations, METHOD)
    assert todo == []
    timed, ended, todo = rel.timed_scan(build, release, SPECS, [INV], site_rows(INV), simulations, dc, METHOD)
    assert list(timed[(INV, "simA")]) == [gs["site"]]
    assert list(ended[(INV, "simB")]) == [gd["site"]]
    assert ended[(INV, "simB")][gd["site"]][0]["state"] == "A"
    assert (INV, "simB") not in timed
    assert [(job.site["site"], job.runs) for job in todo] == [(gd["site"], [("simA", 2e5, True)])]
    assert todo[0].record == release / "records" / INV / f"{gd['site']}.timed.simA.json"

    # the missing run, once recorded by the release, is taken
    write_record(build, todo[0].record, INV, gd, [run_at("simA", 2e5)])
    timed, _, todo = rel.timed_scan(build, release, SPECS, [INV], site_rows(INV), simulations, dc, METHOD)
    assert todo == [] and sorted(timed[(INV, "simA")]) == sorted([gs["site"], gd["site"]])


def test_missing_dc_makes_a_dc_session(tmp_path):
    build, release = small_build(tmp_path)
    gs, gd = site_rows(INV)
    write_record(build, flow._record_path(build, INV, gs["site"]), INV, gs, [run_at("simA", 2e5)])
    dc, todo = rel.dc_scan(build, release, SPECS, [INV], site_rows(INV), {"simA": 2e5}, METHOD)
    assert [(job.site["site"], job.runs) for job in todo] == [(gd["site"], [("simA", 2e5, False)])]
    assert todo[0].record.name == f"{gd['site']}.dc.simA.json"


@pytest.mark.parametrize("text", ['{"cell": "sky130_fd_sc_hd__inv_4", "runs": [', "",
                                  '{"cell": "sky130_fd_sc_hd__inv_4", "runs": []}', "[1, 2]"])
def test_garbled_release_record_is_refused_with_its_path(tmp_path, text):
    build, release = small_build(tmp_path)
    gs = site_rows(INV)[0]
    path = release / "records" / INV / f"{gs['site']}.timed.simA.json"
    path.parent.mkdir(parents=True)
    path.write_text(text)
    with pytest.raises(ReleaseError, match=re.escape(str(path))):
        rel.dc_scan(build, release, SPECS, [INV], site_rows(INV), {"simA": 2e5}, METHOD)


def test_garbled_ci_record_is_refused_with_its_path(tmp_path):
    build, _ = small_build(tmp_path)
    path = flow._record_path(build, INV, site_rows(INV)[0]["site"])
    path.parent.mkdir(parents=True)
    path.write_text('{"cell": "sky130_fd_sc_hd__inv_4", "grid": {}, "runs": [{"simulation"')
    with pytest.raises(ReleaseError, match=re.escape(str(path))):
        rel.dc_scan(build, build / "release", SPECS, [INV], site_rows(INV), {"simA": 2e5}, METHOD)


def test_record_from_other_inputs_is_run_again(tmp_path):
    build, release = small_build(tmp_path)
    gs = site_rows(INV)[0]
    path = release / "records" / INV / f"{gs['site']}.timed.simA.json"
    write_record(build, path, INV, gs, [run_at("simA", 2e5)], hashed="0" * 20)
    _, todo = rel.dc_scan(build, release, SPECS, [INV], [gs], {"simA": 2e5}, METHOD)
    assert [job.site["site"] for job in todo] == [gs["site"]]
    write_record(build, path, INV, gs, [run_at("simA", 2e5)])
    assert rel.dc_scan(build, release, SPECS, [INV], [gs], {"simA": 2e5}, METHOD)[1] == []

    # another site row, another method rule or another netlist is another input
    assert inputs(build, INV, dict(gs, terminal="VPWR")) != inputs(build, INV, gs)
    job = rel._job(build, release, SPECS[INV], dict(METHOD, vdd=1.62), INV, gs, [], "x")
    assert session.fingerprint(job) != inputs(build, INV, gs)
    netlist = build / "netlists" / f"{INV}.sp"
    netlist.write_text(netlist.read_text() + "* changed\n")
    assert inputs(build, INV, gs) != json.loads(path.read_text())["inputs"]


def test_record_of_another_cell_is_refused_with_its_path(tmp_path):
    build, release = small_build(tmp_path)
    gs = site_rows(INV)[0]
    path = write_record(build, release / "records" / INV / f"{gs['site']}.timed.simA.json", INV, gs,
                        [run_at("simA", 2e5)])
    path.write_text(path.read_text().replace(INV, BUF))
    with pytest.raises(ReleaseError, match=re.escape(str(path))):
        rel.dc_scan(build, release, SPECS, [INV], [gs], {"simA": 2e5}, METHOD)


@pytest.mark.parametrize("cell, edges", [(INV, 2), ("sky130_fd_sc_hd__nand3_1", 6), (MUX, 12),
                                         ("sky130_fd_sc_hd__ebufn_2", 6), (BUF, 2)])
def test_transients_a_point_as_the_design_counts_them(cell, edges):
    # architecture section 8 gives 2, 6, 12, 6 and 2 transients a table point
    spec = dict(SPECS[cell], slews=[0.1, 0.2, 0.3], loads=[0.01, 0.02])
    job = rel._job(kit.BUILD, kit.BUILD / "release", spec, METHOD, cell, site_rows(cell)[0],
                   [("simA", 2e5, True), ("simB", 5e3, True), ("simC", 1e3, False)], "timed")
    assert rel.estimate(job) == 2 * edges * 6


# ---------------------------------------------------------------- interrupted release
@pytest.mark.long(5)
def test_interrupted_release_runs_only_the_missing_session(fresh_netlists, tmp_path):
    build = tmp_path / "build"
    shutil.copytree(fresh_netlists, build)
    for row in site_rows(INV):
        source = flow._record_path(kit.BUILD, INV, row["site"])
        if not source.is_file():
            pytest.fail(f"{source} is missing; make characterises it before the tests run")
        # The build's DC runs stand in for the first wave, so they are marked
        # as coming from the present inputs; their timing is on the full grid,
        # and the small grid needs one timed session for each of the two sites.
        record = json.loads(source.read_text())
        record["inputs"] = inputs(build, INV, row)
        target = flow._record_path(build, INV, row["site"])
        target.parent.mkdir(parents=True, exist_ok=True)
        target.write_text(json.dumps(record))

    specs = {INV: dict(SPECS[INV], slews=[0.05, 0.5], loads=[0.002, 0.02])}
    sample = corner("tt_025C_1v80_gr6p4_9y")
    simulations = {sample["simulation"]: sample["resistance"]}
    rows, release = site_rows(INV), build / "release"
    folder = release / "records" / INV

    # the two timed site sessions run first, then the fresh one
    def interrupt(text):
        if " session 1/3 " in text:
            raise KeyboardInterrupt
    with pytest.raises(KeyboardInterrupt):
        rel.characterise(build, release, specs, [INV], rows, simulations, METHOD, 1, interrupt)
    first = sorted(folder.glob("*.json"))
    assert len(first) == 1
    kept = first[0].read_bytes()

    lines = []
    timed, ended, fresh, counts = rel.characterise(build, release, specs, [INV], rows, simulations,
                                                   METHOD, 1, lines.append)
    assert counts[0] == 2 and counts[1] > 0
    assert lines[0].startswith("release: 2 sessions")
    assert first[0].name not in "".join(lines)
    assert first[0].read_bytes() == kept
    assert len(sorted(folder.glob("*.json"))) == 3
    assert sorted(timed[(INV, sample["simulation"])]) == sorted(row["site"] for row in site_rows(INV))
    assert fresh[INV][0] == folder / "fresh.timed.json"

    # a third run finds every session done
    lines = []
    _, _, _, counts = rel.characterise(build, release, specs, [INV], rows, simulations, METHOD, 1,
                                       lines.append)
    assert counts == (0, 0) and lines == []


def session_that_dies(job):
    os._exit(3)


def test_session_process_that_dies_stops_the_release_with_its_name(tmp_path):
    build, release = small_build(tmp_path)
    job = rel._job(build, release, SPECS[INV], METHOD, INV, site_rows(INV)[0], [("simA", 2e5, True)], "timed")
    with pytest.raises(ReleaseError, match=re.escape(job.name)):
        rel.run_sessions([job], 1, lambda text: None, session_that_dies)
    assert not job.record.exists()


# ---------------------------------------------------------------- configuration
def ended_at(name):
    aged = flow.load_toml("cells.toml")["aged"]
    return {cell: sites for cell, sites in flow.dc_failures(kit.BUILD, aged, corner(name)).items() if sites}


def test_generated_configuration_follows_the_dc_runs(tmp_path):
    name = "tt_025C_1v80_gr6p4_10y"
    ended = ended_at(name)
    working = [cell for cell in flow.load_toml("cells.toml")["aged"] if cell not in ended]
    assert working == [INV, BUF], "the build's DC runs at 10 years changed; pick another corner"
    rows = flow._sites(kit.BUILD)
    folder = tmp_path / name
    folder.mkdir()
    path = folder / "sky130_aged.toml"
    fresh = "build/release/runs/x/tt_025C_1v80.lib"
    path.write_text(rel.configuration(corner(name), working, rows, folder, METHOD, fresh))
    assert flow.configuration_errors(kit.BUILD, path, ended) == []
    early = folder / "sky130_early.toml"
    early.write_text(rel.early_configuration(corner(name), working, folder, METHOD))
    assert flow.configuration_errors(kit.BUILD, early, ended, kind="early") == []
    assert tomllib.loads(early.read_text())["corner"][0]["lib"] == [f"{rel._relative(folder)}/{name}_early.lib"]

    text = path.read_text()
    assert "Generated by python -m pidra release" in text.splitlines()[3]
    configuration = tomllib.loads(text)
    assert configuration["include"] == "signoff/sky130_aged.limits.toml"
    assert (kit.ROOT / configuration["include"]).is_file()
    assert configuration["name"] == f"sky130_aged-{name}"
    assert configuration["corner"][0]["params"] == {"years": 10.0, "gr": 6.4e-8}
    assert all(entry.startswith(rel._relative(folder)) for entry in configuration["corner"][0]["lib"])
    assert all(f"--libraries {rel._relative(folder)}" in bench["command"] for bench in configuration["bench"])
    assert all(f"--fresh {fresh}" in bench["command"] for bench in configuration["bench"]
               if "derate_check" in bench["command"] or "checks.ring" in bench["command"])
    # the ring check judges inv_4 alone, with the corner's site netlists
    rings = [bench for bench in configuration["bench"] if bench["name"].startswith("ring_")]
    assert [bench["name"] for bench in rings] == ["ring_inv_4"]
    assert f"--netlists {rel._relative(folder)}/netlists" in rings[0]["command"]
    bounds = {row["name"]: (row.get("min"), row.get("max")) for row in configuration["spec"]}
    assert bounds["ring_error_inv_4"] == (None, 1) and bounds["ring_sdf_inv_4"] == (None, 1)
    assert bounds["ring_cases_inv_4"] == (21, None)
    assert not any(row.startswith("ring_") and not row.endswith("inv_4") for row in bounds)

    # every bench command is one that its module's options accept; without
    # signoff's environment each then stops on the first variable it lacks
    for bench in configuration["bench"] + tomllib.loads(early.read_text())["bench"]:
        words = bench["command"].split()
        assert words[:2] == [".venv/bin/python", "-m"]
        module = importlib.import_module(words[2])
        try:
            assert module.main(words[3:]) == 1, bench["command"]
        except SystemExit as error:
            pytest.fail(f"{bench['command']}: its options were refused ({error.code})")

    # a working cell left out, and an ended cell listed, are each named
    path.write_text(rel.configuration(corner(name), [INV], rows, folder, METHOD, fresh))
    assert any(BUF in error for error in flow.configuration_errors(kit.BUILD, path, ended))
    path.write_text(rel.configuration(corner(name), [INV, MUX, BUF], rows, folder, METHOD, fresh))
    assert any(MUX in error for error in flow.configuration_errors(kit.BUILD, path, ended))


def test_corner_without_a_working_cell_is_not_written(tmp_path):
    name = "tt_025C_1v80_gr6p4_12y"
    row = corner(name)
    ended = {(MUX, row["simulation"]): {"X3_gd": failing(dc_rows(False))}}
    written, empty = rel.assemble(kit.BUILD, tmp_path / "next", [row], SPECS, [MUX], site_rows(MUX),
                                  {}, ended, {}, METHOD)
    assert written == [] and [item["corner"]["name"] for item in empty] == [name]
    assert not (tmp_path / "next" / name).exists()
    text = rel.report_text(RUN, [], empty, ["no corner was written"])
    assert f"| {name} | 436 Ohm | mux2i_1: X3_gd (A) | none |" in text


def pending_row(cell, name):
    return (1, f"pidra:left_out:{cell}:{name}", "left out: measured error")


def test_left_out_cell_needs_its_row():
    corners = flow._corners(kit.BUILD)
    name = "tt_025C_1v80_gr6p4_9p5y"
    ageing = {"left_out": [{"cell": INV, "corners": [name]}]}
    assert rel.left_out_cells(ageing, corners, list(SPECS), [pending_row(INV, name)]) == {name: [INV]}
    with pytest.raises(ReleaseError, match=f"pidra:left_out:{INV}:{name} is not on"):
        rel.left_out_cells(ageing, corners, list(SPECS), [pending_row(BUF, name)])


@pytest.mark.parametrize("entry, message", [
    ({"cell": INV}, "must give exactly"),
    ({"cell": INV, "corners": "tt_025C_1v80_gr6p4_9p5y"}, "must give exactly"),
    ({"cell": INV, "corners": ["tt_025C_1v80_gr6p4_9p5y"], "reason": "x"}, "must give exactly"),
    ({"cell": "nokit_inv", "corners": ["tt_025C_1v80_gr6p4_9p5y"]}, "which is no cell"),
    ({"cell": INV, "corners": ["tt_025C_1v80_gr6p4_99y"]}, "not in the corner list")])
def test_garbled_left_out_entry_fails(entry, message):
    rows = [pending_row(INV, "tt_025C_1v80_gr6p4_9p5y")]
    with pytest.raises(ReleaseError, match=message):
        rel.left_out_cells({"left_out": [entry]}, flow._corners(kit.BUILD), list(SPECS), rows)


def test_cell_left_out_for_a_miss_leaves_the_corner_and_its_configuration(tmp_path):
    row = corner("tt_025C_1v80_gr6p4_9p5y")
    simulation, cells, rows = row["simulation"], list(SPECS), flow._sites(kit.BUILD)
    timed, ended = {}, {}
    for cell in cells:
        failing = flow.dc_failures(kit.BUILD, [cell], row)[cell]
        if failing:
            ended[(cell, simulation)] = failing
        else:
            runs = flow.site_runs(kit.BUILD, cell, row)[0]
            timed[(cell, simulation)] = {site: (flow._record_path(kit.BUILD, cell, site), run)
                                         for site, run in runs.items()}
    assert sorted(cell for cell, _ in timed) == sorted([INV, "sky130_fd_sc_hd__nand3_1", BUF])
    fresh = {cell: (flow._record_path(kit.BUILD, cell, None), flow.fresh_run(kit.BUILD, cell, SPECS[cell]))
             for cell in cells}
    written, _ = rel.assemble(kit.BUILD, tmp_path, [row], SPECS, cells, rows, timed, ended, fresh, METHOD,
                              {row["name"]: [INV]})
    assert written[0]["cells"] == ["sky130_fd_sc_hd__nand3_1", BUF]
    for view in (f"{row['name']}_early.lib", f"{row['name']}.sites.json", f"derate_{row['name']}.tcl",
                 "sky130_early.toml"):
        assert INV not in (tmp_path / row["name"] / view).read_text(), view
        assert BUF in (tmp_path / row["name"] / view).read_text(), view
    assert (tmp_path / "tt_025C_1v80.lib").is_file()
    assert written[0]["left_out"] == [INV]
    text = (tmp_path / row["name"] / "sky130_aged.toml").read_text()
    assert INV not in text
    library = (tmp_path / row["name"] / f"{row['name']}.lib").read_text()
    assert INV not in library and BUF in library

    report = rel.report_text(RUN, written, [], ["x"], [pending_row(INV, row["name"])])
    assert f"| {row['name']} | inv_4 | left out: measured error |" in report


# ---------------------------------------------------------------- judging and rule
@pytest.mark.parametrize("text, verdict", [
    ("PASS  spec  15 of 15\nSIGNOFF PASS sky130_aged-x: 5 passed\n", "PASS"),
    ("SIGNOFF FAIL sky130_aged-x: 1 failed\n\n", "FAIL"),
    ("SIGNOFF OPEN sky130_aged-x\n", "OPEN"),
    ("SIGNOFF PASS sky130_aged-x\nTraceback (most recent call last):\n", None),
    ("SIGNOFF PASSED\n", None),
    ("", None)])
def test_verdict_is_the_last_line(text, verdict):
    assert rel.read_verdict(text) == verdict


def item(name, passed=True, energy=None, early=True, derate=()):
    result = {"corner": {"name": name}, "signoff": {"passed": passed, "verdict": "PASS" if passed else "FAIL"},
              "signoff_early": {"passed": early, "verdict": "PASS" if early else "FAIL"},
              "derate_left_out": list(derate)}
    if energy is not None:
        result["aged_energy"] = {"passed": energy, "log": "aged_energy.out"}
    return result


def test_release_rule():
    assert rel.standing([item("a"), item("b", energy=True)], []) == []
    assert rel.standing([item("a"), item("b", passed=False)], []) == ["b: signoff of sky130_aged said FAIL"]
    assert rel.standing([item("b", passed=False), item("a")], []) == ["b: signoff of sky130_aged said FAIL"]
    assert rel.standing([item("a", early=False)], []) == ["a: signoff of sky130_early said FAIL"]
    assert rel.standing([item("a", energy=False)], [])[0].startswith("a: the aged energy check failed")
    assert rel.standing([item("a", derate=[("inv_4:rise:early", "misses")])], []) == \
        ["a: derate factor inv_4:rise:early is left out: misses"]
    assert rel.standing([item("a")], [(3, "pidra:ring", "not built")]) == ["signoff/pending holds pidra:ring"]
    assert rel.standing([{"corner": {"name": "c"}}], []) == ["c: signoff of sky130_aged said nothing",
                                                              "c: signoff of sky130_early said nothing"]
    assert rel.standing([], []) == ["no corner was written"]


def grid_row(ratio, library="aged", corner_name="a"):
    return {"corner": corner_name, "cell": INV, "library": library, "ratio": ratio, "site": "X0_gd",
            "pin": "A", "timing_type": "combinational", "when": None, "edge": "rise", "kind": "delay",
            "slew_ns": 1.0, "load_pf": 0.01, "table": 30e-12, "simulated": 28e-12, "misses": 1, "points": 4}


@pytest.mark.parametrize("ratio, stops", [(1.001, True), (0.999, False)])
def test_table_past_the_bound_between_grid_points_stops_the_release(ratio, stops):
    reasons = rel.standing([dict(item("a"), grid=[grid_row(0.5), grid_row(ratio, "early")])], [])
    assert bool(reasons) is stops
    if stops:
        assert reasons[0].startswith(f"a: {INV} early table misses between grid points, {ratio:.3f}")


def test_report_gives_the_worst_share_between_grid_points():
    written = [dict(item("a"), corner={"name": "a", "resistance": 1e5}, cells=[INV],
                    grid=[grid_row(0.4, "site"), grid_row(1.2, "site"), grid_row(0.7), grid_row(0.3, "early")])]
    text = "\n".join(rel.grid_lines(written, [grid_row(0.2, "fresh", kit.CORNER)]))
    assert "| a | inv_4 | 1.200 (X0_gd) | 0.700 (X0_gd) | 0.300 (X0_gd) | 1 of 4 |" in text
    assert f"| {kit.CORNER} | inv_4 | - | - | - | 0 of 1 (fresh, worst 0.200) |" in text


def fill(folder, text):
    folder.mkdir(parents=True)
    (folder / "mark").write_text(text)


def test_nothing_of_the_earlier_release_moves_until_nothing_stands(tmp_path):
    earlier, candidate = tmp_path / "runs" / "1", tmp_path / "runs" / "2"
    fill(earlier, "earlier")
    assert rel.finish(tmp_path, earlier, []) == tmp_path / "current"
    fill(candidate, "new")
    with pytest.raises(ReleaseError, match="pidra:ring"):
        rel.finish(tmp_path, candidate, ["signoff/pending holds pidra:ring"])
    assert (tmp_path / "current" / "mark").read_text() == "earlier"
    assert (candidate / "mark").read_text() == "new"

    # an unreleased candidate goes at the next run, the release stays
    rel.clear_candidates(tmp_path)
    assert not candidate.exists() and (tmp_path / "current" / "mark").read_text() == "earlier"

    fill(candidate, "new")
    assert rel.finish(tmp_path, candidate, []) == tmp_path / "current"
    assert (tmp_path / "current" / "mark").read_text() == "new"
    assert not earlier.exists() and candidate.exists()


# ---------------------------------------------------------------- report
RUN = {"date": "2026-12-21", "commit": "abc1234", "folder": "build/release/runs/x", "workers": 8,
       "cores": 8, "seconds": 1800.0,
       "sessions": 29, "transients": 50000}


def test_report_row_against_its_signoff_figures():
    row = corner("tt_025C_1v80_gr6p4_9p5y")
    figures = {"spec.envelope_arcs_inv_4": 0.4891985, "spec.site_arcs_inv_4": 0.4952952,
               "spec.envelope_leakage_inv_4": 8.513681e-06, "spec.site_leakage_inv_4": 1.25e-3,
               "spec.early_arcs_inv_4": 0.4952952, "spec.derate_error_inv_4": 4.07e-3,
               "spec.derate_bound_inv_4": 0.0, "spec.ring_error_inv_4": 0.6530994,
               "spec.envelope_points_inv_4": 10.0}
    written = [{"corner": row, "cells": [INV], "ended": {MUX: {"X6_gd": failing(dc_rows(False))}},
                "signoff": {"verdict": "PASS", "passed": True, "figures": figures},
                "signoff_early": {"verdict": "PASS", "passed": True, "figures": {}},
                "derate_left_out": [("sky130_fd_sc_hd__inv_4:rise:early", "misses by 4.6 ps")]}]
    text = rel.report_text(RUN, written, [], [])
    assert ("| tt_025C_1v80_gr6p4_9p5y | 67.9 kOhm | PASS | PASS | inv_4 | 0.489 | 0.495 | 8.5e-06 | 0.001 "
            "| 0.495 | 0.004 | 0.00 | 0.653 | 10 |") in text
    assert "| tt_025C_1v80_gr6p4_9p5y | sky130_fd_sc_hd__inv_4:rise:early | misses by 4.6 ps |" in text
    assert "| tt_025C_1v80_gr6p4_9p5y | mux2i_1: X6_gd (A) |" in text
    assert "Outcome: released." in text
    assert text.splitlines()[2].startswith("Generated by `python -m pidra release`")

    # a missing figure shows as a dash, never as zero
    del figures["spec.site_arcs_inv_4"]
    assert "| inv_4 | 0.489 | - |" in rel.report_text(RUN, written, [], ["x"])


def test_committed_left_out_cells_stand_on_the_unmet_list():
    from pidra.pending import read
    left_out = rel.left_out_cells(flow.load_toml("ageing.toml"), flow._corners(kit.BUILD), list(SPECS),
                                  read(rel.PENDING))
    assert all(left_out.values())
