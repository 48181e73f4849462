# ----------------------------------------------------------------------------
# test_endoflife.py : last working age per cell from the DC scan
# ----------------------------------------------------------------------------
import json
import subprocess

import pytest

from pidra import ageing, endoflife, flow, kit
from tests.test_flow import write_corners

LADDER = [
    {"name": f"c_{rate}_{years}", "gr": f"{gr:g}", "years": f"{years * factor:g}",
     "product": f"{index + 18}", "resistance": f"{resistance:g}", "simulation": f"s{index + 1}"}
    for rate, gr, factor in (("fast", 6.4e-8, 1), ("slow", 3.2e-8, 2))
    for index, (years, resistance) in enumerate(((9.0, 186400), (9.5, 67900), (10.0, 24700)))
]


def ladder_build(tmp_path, monkeypatch, first_failure, rows=None):
    """Cell c1 of sites X0_gd and X1_gd; `first_failure` maps a site to the index of its first failing simulation."""
    build = tmp_path
    write_corners(build, LADDER)
    (build / "sites.csv").write_text("cell,site,kind,gate,terminal,devices,classes\n"
                                     "c1,X0_gd,gd,A,Y,X0,-\nc1,X1_gd,gd,A,Y,X1,-\n")
    for site in ("X0_gd", "X1_gd"):
        runs = []
        for index in range(3):
            works = index < first_failure.get(site, 9)
            row = {"state": "!A", "expected": 1, "works": works, "level": 1.75 if works else 1.234}
            if rows and not works:
                row = dict(rows, works=False)
            runs.append({"simulation": f"s{index + 1}", "works": works, "dc": [row]})
        path = build / "records" / "c1" / f"{site}.json"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps({"runs": runs}))
    monkeypatch.setattr(flow, "load_toml", lambda name: {"aged": ["c1"]})
    return endoflife.scan(build)


def test_cell_ends_at_its_first_failing_corner_at_each_rate(tmp_path, monkeypatch):
    rows = ladder_build(tmp_path, monkeypatch, {"X1_gd": 1})
    assert [(row["gr"], row["last"]["years"], row["end"]["years"]) for row in rows] == \
        [(6.4e-8, 9.0, 9.5), (3.2e-8, 18.0, 19.0)]
    assert endoflife.ending(rows[0]["failing"]) == "X1_gd: 1.234 V for a 1 (!A)"


@pytest.mark.parametrize("first, second", [("X0_gd", "X1_gd"), ("X1_gd", "X0_gd")])
def test_the_site_that_fails_first_ends_the_cell(tmp_path, monkeypatch, first, second):
    rows = ladder_build(tmp_path, monkeypatch, {first: 1, second: 2})
    assert list(rows[0]["failing"]) == [first]
    assert rows[0]["end"]["years"] == 9.5


def test_two_sites_failing_at_once_are_both_named(tmp_path, monkeypatch):
    rows = ladder_build(tmp_path, monkeypatch, {"X0_gd": 2, "X1_gd": 2})
    assert sorted(rows[0]["failing"]) == ["X0_gd", "X1_gd"]
    assert rows[0]["last"]["years"] == 9.5


def test_a_cell_that_never_fails_has_no_end(tmp_path, monkeypatch):
    rows = ladder_build(tmp_path, monkeypatch, {})
    assert rows[0]["end"] is None and rows[0]["last"]["years"] == 10.0
    assert "none within the default corners" in endoflife.markdown(rows)


def test_a_cell_that_fails_at_the_first_corner_has_no_working_age(tmp_path, monkeypatch):
    rows = ladder_build(tmp_path, monkeypatch, {"X0_gd": 0})
    assert rows[0]["last"] is None and rows[0]["end"]["years"] == 9.0
    assert "| c1 | 6.4e-08 | none |  | 9 | 186.4 |" in endoflife.markdown(rows)


def test_a_released_output_reports_its_current(tmp_path, monkeypatch):
    z_row = {"state": "TE_B", "expected": "z", "current": 2.5e-6, "drive": 1.0e-5}
    rows = ladder_build(tmp_path, monkeypatch, {"X0_gd": 1}, rows=z_row)
    assert endoflife.ending(rows[0]["failing"]) == \
        "X0_gd: Z current 2.5 uA, 25% of the enabled 10 uA (TE_B)"


@pytest.mark.parametrize("order", [1, -1])
def test_the_state_furthest_from_its_rail_is_named(order):
    rows = [{"state": "!A&B", "expected": 1, "works": False, "level": 1.55},
            {"state": "A&B", "expected": 0, "works": False, "level": 0.31}][::order]
    assert endoflife.ending({"X3_gd": rows}) == "X3_gd: 0.31 V for a 0 (A&B)"


@pytest.mark.parametrize("order", [1, -1])
def test_a_release_and_a_level_compare_as_shares_of_their_bounds(order):
    # 0.27 V off the rail is 1.5 times its 0.18 V bound, 20% of the drive is 2 times its 10%
    rows = [{"state": "A&!TE_B", "expected": 0, "works": False, "level": 0.27},
            {"state": "A&TE_B", "expected": "z", "works": False, "current": 2e-5, "drive": 1e-4}][::order]
    assert endoflife.ending({"X1_gd": rows}).endswith("(A&TE_B)")


@pytest.mark.parametrize("order", [1, -1])
def test_the_largest_release_current_is_named(order):
    rows = [{"state": "!A&TE_B", "expected": "z", "works": False, "current": 2e-5, "drive": 1e-4},
            {"state": "A&TE_B", "expected": "z", "works": False, "current": 3e-5, "drive": 1e-4}][::order]
    assert endoflife.ending({"X1_gd": rows}) == "X1_gd: Z current 30 uA, 30% of the enabled 100 uA (A&TE_B)"


def test_a_missing_dc_record_fails(tmp_path, monkeypatch):
    ladder_build(tmp_path, monkeypatch, {})
    (tmp_path / "records" / "c1" / "X1_gd.json").unlink()
    with pytest.raises(flow.FlowError, match="X1_gd.json is missing"):
        endoflife.scan(tmp_path)


def test_a_record_without_a_corner_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(flow, "_corners", lambda build: [dict(row, gr=6.4e-8, years=9.0,
                                                              resistance=1.0, simulation="s9")
                                                         for row in LADDER[:1]])
    with pytest.raises(flow.FlowError, match="no DC check at c_fast_9.0"):
        ladder_build(tmp_path, monkeypatch, {})


# ---------------------------------------------------------------- the build
def test_readme_table_is_the_builds():
    generated = endoflife.markdown(endoflife.scan(kit.BUILD)).strip().splitlines()
    readme = (kit.ROOT / "README.md").read_text()
    first = readme.index(generated[0])
    assert readme[first:].splitlines()[:len(generated)] == generated


def test_each_ending_names_a_failing_dc_row_of_the_build():
    corners = {row["name"]: row for row in flow._corners(kit.BUILD)}
    for row in endoflife.scan(kit.BUILD):
        if row["end"] is None:
            continue
        runs = flow.dc_runs(kit.BUILD, row["cell"], corners[row["end"]["name"]])
        for site, failing in row["failing"].items():
            assert not runs[site]["works"] and failing
        if row["last"] is not None:
            before = flow.dc_runs(kit.BUILD, row["cell"], corners[row["last"]["name"]])
            assert all(run["works"] for run in before.values())


SECOND_DECK = """\
* inv_4 with a resistor from A to Y, A low
.lib {model_lib} tt
.include {netlist}
.temp 25
Vvpwr vpwr 0 1.8
Vvgnd vgnd 0 0
Va    a    0 0
Rsbd  a    y {resistance!r}
Xdut  a vgnd vgnd vpwr vpwr y sky130_fd_sc_hd__inv_4
.control
set num_threads=1
op
print v(y)
.endc
.end
"""


@pytest.mark.spice
def test_inv_4_ending_level_agrees_with_a_second_simulation(tmp_path):
    # X0_gd places Rsbd from A to Y, both ports, so a resistor outside the kit cell is the same circuit
    row = next(row for row in endoflife.scan(kit.BUILD)
               if row["cell"] == "sky130_fd_sc_hd__inv_4" and row["gr"] == 6.4e-8)
    (state,) = [entry for entry in row["failing"]["X0_gd"] if entry["state"] == "!A"]
    deck = tmp_path / "deck.sp"
    deck.write_text(SECOND_DECK.format(model_lib=kit.model_lib(), resistance=row["end"]["resistance"],
                                       netlist=kit.BUILD / "netlists" / "sky130_fd_sc_hd__inv_4.sp"))
    subprocess.run(["ngspice", "-b", "-o", "deck.log", "deck.sp"], cwd=tmp_path, check=True,
                   stdin=subprocess.DEVNULL, stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL, timeout=300)
    level = ageing.read_measurement((tmp_path / "deck.log").read_text(), "v(y)", deck, tmp_path / "deck.log")
    assert state["level"] == pytest.approx(level, abs=1e-3)
    assert 1.5 < level < 0.9 * kit.VDD
