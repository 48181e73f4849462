# ----------------------------------------------------------------------------
# test_flow.py : sample corner from the DC scan
# ----------------------------------------------------------------------------
import csv
import json

import pytest

from pidra import flow

CORNERS = [
    {"name": "c_old", "gr": "6.4e-08", "years": "9.5", "product": "19", "resistance": "68000", "simulation": "s2"},
    {"name": "c_young", "gr": "6.4e-08", "years": "9.0", "product": "18", "resistance": "186000", "simulation": "s1"},
    {"name": "c_young_slow", "gr": "3.2e-08", "years": "18.0", "product": "18", "resistance": "186000", "simulation": "s1"},
]


def write_corners(build, corners):
    (build / "ageing").mkdir()
    with open(build / "ageing" / "corners.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(CORNERS[0]))
        writer.writeheader()
        writer.writerows(corners)


def scan(tmp_path, monkeypatch, works, sample="c_young", corners=CORNERS, older=None):
    """Two cells of one site each; `works` maps (cell, simulation) to the DC verdict."""
    build = tmp_path
    write_corners(build, corners)
    with open(build / "sites.csv", "w") as handle:
        handle.write("cell,site,kind,gate,terminal,devices,classes\nc1,X0_gd,gd,A,Y,X0,-\nc2,X0_gd,gd,A,Y,X0,-\n")
    for cell in ("c1", "c2"):
        runs = [{"simulation": s, "works": works[(cell, s)],
                 "dc": [{"state": "A", "works": works[(cell, s)], "level": 1.0}]} for s in ("s1", "s2")]
        path = build / "records" / cell / "X0_gd.json"
        path.parent.mkdir(parents=True)
        path.write_text(json.dumps({"runs": runs}))
    config = {"cells.toml": {"cells": {"c1": {}, "c2": {}}}, "ageing.toml": {"sample": sample}}
    if older is not None:
        config["ageing.toml"].update(older=older, defaults={"step": 0.5})
    monkeypatch.setattr(flow, "load_toml", lambda name: config[name])
    return flow.choose_sample(build)


@pytest.mark.parametrize("order", [1, -1])
def test_oldest_working_corner_is_chosen(tmp_path, monkeypatch, order):
    works = {("c1", "s1"): True, ("c1", "s2"): False, ("c2", "s1"): True, ("c2", "s2"): True}
    assert scan(tmp_path, monkeypatch, works, corners=CORNERS[::order])["chosen"] == "c_young"


@pytest.mark.parametrize("order", [1, -1])
def test_fastest_rate_names_a_shared_simulation(tmp_path, monkeypatch, order):
    works = {(c, s): s == "s1" for c in ("c1", "c2") for s in ("s1", "s2")}
    result = scan(tmp_path, monkeypatch, works, sample="c_young_slow", corners=CORNERS[::order])
    assert result["chosen"] == "c_young"


@pytest.mark.parametrize("failing", ["c1", "c2"])
def test_either_cell_failing_moves_the_sample(tmp_path, monkeypatch, failing):
    works = {(c, s): not (c == failing and s == "s2") for c in ("c1", "c2") for s in ("s1", "s2")}
    result = scan(tmp_path, monkeypatch, works)
    assert result["chosen"] == "c_young"
    assert [row["cell"] for row in result["failing"]["s2"]] == [failing]


def test_older_sample_when_all_work(tmp_path, monkeypatch):
    works = {(c, s): True for c in ("c1", "c2") for s in ("s1", "s2")}
    with pytest.raises(flow.FlowError, match="picks c_old"):
        scan(tmp_path, monkeypatch, works)


def test_a_missing_record_fails(tmp_path, monkeypatch):
    works = {(c, s): True for c in ("c1", "c2") for s in ("s1", "s2")}
    monkeypatch.setattr(flow, "_record_path", lambda build, cell, site: build / "absent.json")
    with pytest.raises(flow.FlowError, match="absent.json is missing"):
        scan(tmp_path, monkeypatch, works, sample="c_old")


# ---------------------------------------------------------------- older corner
OLDER_WORKS = {("c1", "s1"): True, ("c2", "s1"): True, ("c1", "s2"): True, ("c2", "s2"): False}


def test_older_corner_with_its_working_cells_passes(tmp_path, monkeypatch):
    result = scan(tmp_path, monkeypatch, OLDER_WORKS, older={"corner": "c_old", "cells": ["c1"]})
    assert result["ci"][1]["corner"] == "c_old" and result["ci"][1]["cells"] == ["c1"]
    assert list(result["ci"][1]["ended"]) == ["c2"]
    assert result["ci"][1]["ended"]["c2"]["X0_gd"][0]["level"] == 1.0


def test_older_corner_listing_an_ended_cell_fails(tmp_path, monkeypatch):
    with pytest.raises(flow.FlowError, match=r"c2 is listed at c_old but has ended there: X0_gd \(A\)"):
        scan(tmp_path, monkeypatch, OLDER_WORKS, older={"corner": "c_old", "cells": ["c1", "c2"]})


def test_older_corner_leaving_out_a_working_cell_fails(tmp_path, monkeypatch):
    with pytest.raises(flow.FlowError, match="c1 works at c_old .* but is not listed"):
        scan(tmp_path, monkeypatch, OLDER_WORKS, older={"corner": "c_old", "cells": []})


def test_older_corner_at_another_rate_fails(tmp_path, monkeypatch):
    works = {(c, s): s == "s1" for c in ("c1", "c2") for s in ("s1", "s2")}
    with pytest.raises(flow.FlowError, match="c_young_slow must be one step of 0.5 years older"):
        scan(tmp_path, monkeypatch, works, older={"corner": "c_young_slow", "cells": ["c1", "c2"]})


def test_older_corner_not_in_the_list_fails(tmp_path, monkeypatch):
    with pytest.raises(flow.FlowError, match="'nokit' of config/ageing.toml is not in the corner list"):
        scan(tmp_path, monkeypatch, OLDER_WORKS, older={"corner": "nokit", "cells": ["c1"]})


def test_limits_come_from_the_locked_file():
    assert flow.spec_limits() == (0.05, pytest.approx(2e-12))


# ---------------------------------------------------------------- site library
def site_build(tmp_path, monkeypatch, works):
    """Cells c1 and c2 of two sites each at corner c_young; `works` maps (cell, site) to the DC verdict."""
    build = tmp_path
    write_corners(build, CORNERS)
    rows = [f"{cell},{site},gd,A,Y,{site[:2]},-" for cell in ("c1", "c2") for site in ("X0_gd", "X1_gd")]
    (build / "sites.csv").write_text("cell,site,kind,gate,terminal,devices,classes\n" + "\n".join(rows) + "\n")
    for (cell, site), verdict in works.items():
        run = {"simulation": "s1", "works": verdict,
               "dc": [{"state": "A", "works": verdict, "level": 1.0 if verdict else 1.3}]}
        if verdict:
            run["arcs"] = []
        path = build / "records" / cell / f"{site}.json"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps({"runs": [run]}))
    grid = {"slews": [0.1, 1.0], "loads": [0.01, 0.1]}
    for cell in ("c1", "c2"):
        (build / "records" / cell / "fresh.json").write_text(
            json.dumps({"grid": grid, "runs": [{"simulation": "fresh", "arcs": []}]}))

    written = []
    config = {"cells.toml": {"cells": {"c1": dict(grid), "c2": dict(grid)}, "fresh": ["c1", "c2"],
                             "aged": ["c1", "c2"]},
              "ageing.toml": {"sample": "c_young"}}
    monkeypatch.setattr(flow, "load_toml", lambda name: config[name])
    monkeypatch.setattr(flow, "_area", lambda name: 1.0)
    monkeypatch.setattr(flow.liberty, "library",
                        lambda name, corner, entries, note: written.append([e[0] for e in entries]) or "")
    import pidra.netlist
    monkeypatch.setattr(pidra.netlist, "read_subckt", lambda name, path: None)
    monkeypatch.setattr(pidra.netlist, "write_site_netlist", lambda *args: None)
    flow.libraries(build)
    ended = json.loads((build / "lib" / "sites" / "c_young.ended").read_text())
    return written[1], ended


@pytest.mark.parametrize("failing", ["X0_gd", "X1_gd"])
def test_one_failing_site_takes_the_whole_cell_out(tmp_path, monkeypatch, failing):
    works = {(cell, site): not (cell == "c1" and site == failing)
             for cell in ("c1", "c2") for site in ("X0_gd", "X1_gd")}
    cells, ended = site_build(tmp_path, monkeypatch, works)
    assert cells == ["c2__sbd_X0_gd", "c2__sbd_X1_gd"]
    assert list(ended) == ["c1"] and list(ended["c1"]) == [failing]
    assert ended["c1"][failing][0]["level"] == 1.3


def test_every_site_working_keeps_both_cells(tmp_path, monkeypatch):
    works = {(cell, site): True for cell in ("c1", "c2") for site in ("X0_gd", "X1_gd")}
    cells, ended = site_build(tmp_path, monkeypatch, works)
    assert cells == ["c1__sbd_X0_gd", "c1__sbd_X1_gd", "c2__sbd_X0_gd", "c2__sbd_X1_gd"]
    assert ended == {}


def test_a_missing_site_record_fails(tmp_path, monkeypatch):
    works = {(cell, site): True for cell in ("c1", "c2") for site in ("X0_gd", "X1_gd")}
    del works[("c2", "X1_gd")]
    with pytest.raises(flow.FlowError, match="X1_gd.json is missing"):
        site_build(tmp_path, monkeypatch, works)


def test_a_record_without_the_corner_fails(tmp_path, monkeypatch):
    works = {(cell, site): True for cell in ("c1", "c2") for site in ("X0_gd", "X1_gd")}
    monkeypatch.setattr(flow, "_corners", lambda build: [dict(CORNERS[1], simulation="s9")])
    with pytest.raises(flow.FlowError, match="no DC check at c_young"):
        site_build(tmp_path, monkeypatch, works)


# ---------------------------------------------------------------- arcs left out
LEFT_OUT = {"left_out": [{"pin": "TE_B", "timing_type": "three_state_enable", "output_edge": "fall",
                          "sites": ["X5_gd"]}]}
RUN = {"arcs": [{"pin": "TE_B", "timing_type": "three_state_enable", "output_edge": edge,
                 "delay": [[1e-10]], "transition": [[2e-11]], "energy": [[1e-14]]} for edge in ("rise", "fall")]}


def test_left_out_names_only_its_sites():
    assert flow.left_out(LEFT_OUT, ["X0_gs", "X5_gd"]) == [("TE_B", "three_state_enable", "fall")]
    assert flow.left_out(LEFT_OUT, ["X0_gs", "X5_gs"]) == []
    assert flow.left_out({}, ["X5_gd"]) == []


def test_left_out_edge_keeps_its_energy_and_loses_its_tables():
    run = flow.without(RUN, [("TE_B", "three_state_enable", "fall")], "cell")
    rise, fall = run["arcs"]
    assert fall["delay"] is None and fall["transition"] is None and fall["energy"] == [[1e-14]]
    assert rise["delay"] == [[1e-10]]
    assert RUN["arcs"][1]["delay"] == [[1e-10]]


def test_left_out_of_an_arc_the_run_lacks_fails():
    with pytest.raises(flow.FlowError, match="does not hold"):
        flow.without(RUN, [("A", "combinational", "fall")], "cell")


def test_garbled_left_out_entry_fails():
    with pytest.raises(flow.FlowError, match="must give exactly"):
        flow.left_out({"left_out": [{"pin": "TE_B", "sites": ["X5_gd"]}]}, ["X5_gd"])


def test_left_out_rows_stand_on_the_unmet_list():
    from pidra import kit
    rows = (kit.ROOT / "signoff" / "pending").read_text()
    for cell, spec in flow.load_toml("cells.toml")["cells"].items():
        for entry in spec.get("left_out", []):
            key = f"pidra:left_out:{cell}:{entry['pin']}:{entry['timing_type']}:{entry['output_edge']}"
            assert key in rows, key


# ---------------------------------------------------------------- session jobs
def _timed(job):
    return [simulation for simulation, _, timed in job.runs if timed]


def test_each_ci_corner_times_its_own_cells():
    from pidra import kit
    corners = {row["name"]: row["simulation"] for row in flow._corners(kit.BUILD)}
    ageing = flow.load_toml("ageing.toml")
    sample, older = corners[ageing["sample"]], corners[ageing["older"]["corner"]]
    for job in flow.jobs(kit.BUILD):
        if job.site is None:
            assert job.runs == [("fresh", None, True)]
            continue
        if job.cell in ageing["older"]["cells"]:
            assert sorted(_timed(job)) == sorted([sample, older]), job.name
        else:
            assert _timed(job) == [sample], job.name
        assert len(job.runs) == len(set(corners.values()))


def test_a_narrowed_job_runs_one_site_at_one_corner_into_an_update():
    from pidra import kit
    older = flow.load_toml("ageing.toml")["older"]["corner"]
    simulation = next(row["simulation"] for row in flow._corners(kit.BUILD) if row["name"] == older)
    (job,) = flow.jobs(kit.BUILD, ["sky130_fd_sc_hd__nand3_1"], sites=["X3_gd"], corners=[older])
    assert job.site["site"] == "X3_gd" and [run[0] for run in job.runs] == [simulation]
    assert _timed(job) == [simulation]
    assert job.record.name == "X3_gd.update.json"
    assert job.run_dir == kit.BUILD / "run" / "sky130_fd_sc_hd__nand3_1" / "X3_gd" / "update"


@pytest.mark.parametrize("sites, corners, match", [(["X9_gd"], None, "X9_gd"),
                                                   (None, ["nokit_corner"], "nokit_corner")])
def test_a_narrowing_that_names_nothing_known_fails(sites, corners, match):
    from pidra import kit
    with pytest.raises(flow.FlowError, match=match):
        flow.jobs(kit.BUILD, ["sky130_fd_sc_hd__nand3_1"], sites=sites, corners=corners)


# ---------------------------------------------------------------- record update
def _record(path, runs, **more):
    path.write_text(json.dumps({"site": {"site": "X0_gd"}, "deck": "d", "log": "l", "transients": 5,
                                "seconds": 1.0, "resident_mb": 90.0, "runs": runs, **more}))
    return path


def test_an_update_replaces_only_its_own_run(tmp_path):
    base = _record(tmp_path / "X0_gd.json", [{"simulation": "s1", "v": 1}, {"simulation": "s2", "v": 2},
                                             {"simulation": "s3", "v": 3}])
    update = _record(tmp_path / "X0_gd.update.json", [{"simulation": "s2", "v": 20}], transients=7)
    flow.merge_record(base, update)
    merged = json.loads(base.read_text())
    assert [run["v"] for run in merged["runs"]] == [1, 20, 3]
    assert merged["transients"] == 5
    assert merged["updates"][0]["simulations"] == ["s2"] and merged["updates"][0]["transients"] == 7
    assert not update.exists()


def test_an_update_from_other_inputs_marks_the_record_mixed(tmp_path):
    base = _record(tmp_path / "X0_gd.json", [{"simulation": "s1"}, {"simulation": "s2"}], inputs="a")
    _record(tmp_path / "X0_gd.update.json", [{"simulation": "s2"}], inputs="a")
    flow.merge_record(base, tmp_path / "X0_gd.update.json")
    assert json.loads(base.read_text())["inputs"] == "a"
    _record(tmp_path / "X0_gd.update.json", [{"simulation": "s2"}], inputs="b")
    flow.merge_record(base, tmp_path / "X0_gd.update.json")
    assert json.loads(base.read_text())["inputs"] == "mixed"


def test_an_update_without_a_full_record_fails_and_keeps_the_update(tmp_path):
    update = _record(tmp_path / "X0_gd.update.json", [{"simulation": "s2"}])
    with pytest.raises(flow.FlowError, match="X0_gd.json is missing"):
        flow.merge_record(tmp_path / "X0_gd.json", update)
    assert update.exists()


def test_an_update_of_a_garbled_record_fails_and_loses_nothing(tmp_path):
    base = tmp_path / "X0_gd.json"
    base.write_text('{"runs": [')
    update = _record(tmp_path / "X0_gd.update.json", [{"simulation": "s2"}])
    with pytest.raises(flow.FlowError, match="X0_gd.json cannot be read"):
        flow.merge_record(base, update)
    assert base.read_text() == '{"runs": [' and update.exists()


def test_an_update_at_a_corner_the_record_lacks_fails(tmp_path):
    base = _record(tmp_path / "X0_gd.json", [{"simulation": "s1"}])
    update = _record(tmp_path / "X0_gd.update.json", [{"simulation": "s9"}])
    with pytest.raises(flow.FlowError, match="holds no run at s9"):
        flow.merge_record(base, update)
    assert json.loads(base.read_text())["runs"] == [{"simulation": "s1"}]
