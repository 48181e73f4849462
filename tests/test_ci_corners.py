# ----------------------------------------------------------------------------
# test_ci_corners.py : cell lists of the aged configurations against DC
# ----------------------------------------------------------------------------
import json

import pytest

from pidra import flow, kit
from tests.test_flow import CORNERS, write_corners

CONFIGURATIONS = sorted(str(path.relative_to(kit.ROOT)) for path in (kit.ROOT / "signoff").glob("sky130_aged*.toml")
                        if not path.name.endswith(".limits.toml"))
EARLY_CONFIGURATIONS = sorted(str(path.relative_to(kit.ROOT))
                              for path in (kit.ROOT / "signoff").glob("sky130_early*.toml"))


def small_build(tmp_path, monkeypatch, failing=()):
    """Cells c1 and c2 of sites X0_gd and X1_gd at corner c_old; `failing` names (cell, site) pairs."""
    build = tmp_path / "build"
    build.mkdir()
    write_corners(build, CORNERS)
    rows = [f"{cell},{site},gd,A,Y,{site[:2]},-" for cell in ("c1", "c2") for site in ("X0_gd", "X1_gd")]
    (build / "sites.csv").write_text("cell,site,kind,gate,terminal,devices,classes\n" + "\n".join(rows) + "\n")
    for cell in ("c1", "c2"):
        for site in ("X0_gd", "X1_gd"):
            works = (cell, site) not in failing
            run = {"simulation": "s2", "works": works,
                   "dc": [{"state": "!A", "expected": 1, "works": works, "level": 1.7 if works else 1.1}]}
            path = build / "records" / cell / f"{site}.json"
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(json.dumps({"runs": [run]}))
    monkeypatch.setattr(flow, "load_toml", lambda name: {"cells": {"c1": {}, "c2": {}}, "aged": ["c1", "c2"]})
    return build


def configuration(tmp_path, aged, sites, benches=None, dropped=(), kind="aged"):
    """A configuration listing `aged` and `sites`, with the benches and rows of
    its kind for each of `benches`."""
    path = tmp_path / f"{kind}.toml"
    cells = ", ".join(f'"{name}"' for name in sites + aged)
    first = flow.BENCHES[kind][0][0]
    text = f'[[corner]]\nname = "c_old"\n\n[library]\ncells = [{cells}]\n'
    text += "".join(f'\n[[cell]]\nname = "{name}"\nbench = "{first}_{name}"\n' for name in aged)
    for name in aged if benches is None else benches:
        for prefix, module, option, figures in flow.BENCHES[kind]:
            if not flow.judged_by(prefix, name):
                continue
            text += (f'\n[[bench]]\nname = "{prefix}_{name}"\ncell = "{name}"\n'
                     f'command = "python -m pidra.checks.{module} --cell {name} --limits x.toml'
                     f'{" " + option if option else ""}"\n')
            for row, figure in figures.items():
                if f"{row}_{name}" not in dropped:
                    text += f'\n[[spec]]\nname = "{row}_{name}"\nfigure = "{prefix}_{name}.{figure}"\n'
    path.write_text(text)
    return path


def site_cells(*cells):
    return [f"{cell}__sbd_{site}" for cell in cells for site in ("X0_gd", "X1_gd")]


# ---------------------------------------------------------------- small builds
def test_lists_that_match_the_dc_scan_pass(tmp_path, monkeypatch):
    build = small_build(tmp_path, monkeypatch, failing={("c2", "X1_gd")})
    assert flow.configuration_errors(build, configuration(tmp_path, ["c1"], site_cells("c1"))) == []
    early = configuration(tmp_path, ["c1"], [], kind="early")
    assert flow.configuration_errors(build, early, kind="early") == []


def test_early_configuration_with_a_site_cell_or_without_its_bench_fails(tmp_path, monkeypatch):
    build = small_build(tmp_path, monkeypatch, failing={("c2", "X1_gd")})
    errors = flow.configuration_errors(build, configuration(tmp_path, ["c1"], site_cells("c1"), kind="early"),
                                       kind="early")
    assert any("c1__sbd_X0_gd is listed" in error for error in errors)
    errors = flow.configuration_errors(build, configuration(tmp_path, ["c1"], [], dropped=("early_arcs_c1",),
                                                            kind="early"), kind="early")
    assert errors == [f"{tmp_path / 'early.toml'} has no [[spec]] early_arcs_c1 on figure early_c1.early_error_ratio"]


def test_aged_configuration_without_its_derate_rows_fails(tmp_path, monkeypatch):
    build = small_build(tmp_path, monkeypatch, failing={("c2", "X1_gd")})
    path = configuration(tmp_path, ["c1"], site_cells("c1"), dropped=("derate_bound_c1",))
    assert flow.configuration_errors(build, path) == \
        [f"{path} has no [[spec]] derate_bound_c1 on figure derate_c1.derate_bound_miss_ps"]


@pytest.mark.parametrize("site", ["X0_gd", "X1_gd"])
def test_a_listed_cell_that_has_ended_is_named_with_its_site(tmp_path, monkeypatch, site):
    build = small_build(tmp_path, monkeypatch, failing={("c1", site)})
    errors = flow.configuration_errors(build, configuration(tmp_path, ["c1", "c2"], site_cells("c1", "c2")))
    assert any(f"c1 is listed at c_old but has ended there: {site} (!A)" in error for error in errors)
    assert any(f"site cell c1__sbd_X0_gd is listed" in error for error in errors)
    assert not any(error.startswith("c2") for error in errors)


@pytest.mark.parametrize("missing", ["c1", "c2"])
def test_a_working_cell_not_listed_is_named(tmp_path, monkeypatch, missing):
    build = small_build(tmp_path, monkeypatch)
    kept = [cell for cell in ("c1", "c2") if cell != missing]
    errors = flow.configuration_errors(build, configuration(tmp_path, kept, site_cells(*kept)))
    assert f"{missing} works at c_old (every site passes the DC check) but is not listed" in errors
    assert f"site cell {missing}__sbd_X0_gd of a working cell is not listed in {tmp_path / 'aged.toml'}" in errors


def test_a_site_cell_left_off_a_working_cell_is_named(tmp_path, monkeypatch):
    build = small_build(tmp_path, monkeypatch)
    errors = flow.configuration_errors(build, configuration(tmp_path, ["c1", "c2"],
                                                            site_cells("c1", "c2")[1:]))
    assert errors == [f"site cell c1__sbd_X0_gd of a working cell is not listed in {tmp_path / 'aged.toml'}"]


@pytest.mark.parametrize("row", ["envelope_arcs_c1", "site_leakage_c1", "envelope_points_c1"])
def test_a_working_cell_without_one_of_its_rows_is_named(tmp_path, monkeypatch, row):
    build = small_build(tmp_path, monkeypatch)
    errors = flow.configuration_errors(build, configuration(tmp_path, ["c1", "c2"], site_cells("c1", "c2"),
                                                            dropped={row}))
    assert len(errors) == 1 and f"has no [[spec]] {row} on figure" in errors[0]


def test_a_working_cell_without_its_bench_is_named(tmp_path, monkeypatch):
    build = small_build(tmp_path, monkeypatch)
    errors = flow.configuration_errors(build, configuration(tmp_path, ["c1", "c2"], site_cells("c1", "c2"),
                                                            benches=["c1"]))
    assert any("no [[bench]] envelope_c2 that runs pidra.checks.envelope_bench on c2" in error for error in errors)
    assert any("no [[bench]] derate_c2 that runs pidra.checks.derate_check on c2" in error for error in errors)


def test_a_bench_left_for_an_ended_cell_is_named(tmp_path, monkeypatch):
    build = small_build(tmp_path, monkeypatch, failing={("c2", "X0_gd")})
    errors = flow.configuration_errors(build, configuration(tmp_path, ["c1"], site_cells("c1"),
                                                            benches=["c1", "c2"]))
    assert any("[[bench]] envelope_c2" in error and "judges no working cell" in error for error in errors)
    assert any("[[spec]] envelope_arcs_c2" in error and "binds no working cell" in error for error in errors)


def test_a_missing_dc_record_fails(tmp_path, monkeypatch):
    build = small_build(tmp_path, monkeypatch)
    (build / "records" / "c2" / "X1_gd.json").unlink()
    with pytest.raises(flow.FlowError, match="X1_gd.json is missing"):
        flow.configuration_errors(build, configuration(tmp_path, ["c1", "c2"], site_cells("c1", "c2")))


@pytest.mark.parametrize("text", ["{\"runs\": [", "{\"runs\": [{\"simulation\": \"s2\"}]}", "[]"])
def test_a_garbled_or_empty_dc_record_fails(tmp_path, monkeypatch, text):
    build = small_build(tmp_path, monkeypatch)
    (build / "records" / "c1" / "X0_gd.json").write_text(text)
    with pytest.raises(flow.FlowError, match="X0_gd.json"):
        flow.configuration_errors(build, configuration(tmp_path, ["c1", "c2"], site_cells("c1", "c2")))


def test_a_configuration_without_a_known_corner_fails(tmp_path, monkeypatch):
    build = small_build(tmp_path, monkeypatch)
    path = tmp_path / "aged.toml"
    path.write_text('[[corner]]\nname = "nokit_corner"\n')
    with pytest.raises(flow.FlowError, match="nokit_corner, which is not in the corner list"):
        flow.configuration_errors(build, path)


# ---------------------------------------------------------------- the build
@pytest.mark.parametrize("name", CONFIGURATIONS)
def test_each_aged_configuration_lists_exactly_the_working_cells(name):
    assert flow.configuration_errors(kit.BUILD, kit.ROOT / name) == []


@pytest.mark.parametrize("name", EARLY_CONFIGURATIONS)
def test_each_early_configuration_lists_exactly_the_working_cells(name):
    assert flow.configuration_errors(kit.BUILD, kit.ROOT / name, kind="early") == []


def test_both_aged_configurations_are_held():
    assert CONFIGURATIONS == ["signoff/sky130_aged.toml", "signoff/sky130_aged_older.toml"]
    assert EARLY_CONFIGURATIONS == ["signoff/sky130_early.toml", "signoff/sky130_early_older.toml"]


def test_the_older_corner_of_the_flow_matches_its_configuration():
    import tomllib
    with open(kit.ROOT / CONFIGURATIONS[1], "rb") as handle:
        configuration = tomllib.load(handle)
    older = flow.load_toml("ageing.toml")["older"]
    assert configuration["corner"][0]["name"] == older["corner"]
    assert [row["name"] for row in configuration["cell"]] == older["cells"]


def test_every_site_record_was_run_at_the_corner_tables_resistance():
    # a record left from another corner table would pair its tables with a netlist of another R
    resistance = {row["simulation"]: row["resistance"] for row in flow._corners(kit.BUILD)}
    for row in flow._sites(kit.BUILD):
        record = json.loads(flow._record_path(kit.BUILD, row["cell"], row["site"]).read_text())
        assert sorted(run["simulation"] for run in record["runs"]) == sorted(resistance)
        for run in record["runs"]:
            assert run["resistance"] == resistance[run["simulation"]], (row, run["simulation"])
