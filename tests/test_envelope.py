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
def _text(value):
    return str(value).strip('"')


def _timing(cell, key):
    """The timing group of the written cell that holds one recorded arc."""
    pin, timing_type, condition, output_edge = key
    found = []
    for group in [g for g in cell.get_groups("pin") if g.get("direction") == "output"][0].get_groups("timing"):
        if (_text(group["related_pin"]), _text(group.get("timing_type", "combinational")),
                _text(group["when"]) if group.get("when") is not None else None) == (pin, timing_type, condition):
            found.append(group)
    assert len(found) == 1, f"{key}: {len(found)} timing groups"
    return found[0]


@pytest.mark.parametrize("index", [0, 1], ids=["sample", "older"])
def test_built_aged_library_is_the_largest_over_sites(index):
    corner, aged = flow.ci_corners(flow._corners(kit.BUILD), flow.load_toml("ageing.toml"),
                                   flow.load_toml("cells.toml")["aged"])[index]
    path = kit.BUILD / "lib" / f"{corner['name']}.lib"
    assert path.is_file(), f"{path} is missing; run make first"
    library = parse_liberty(path.read_text())
    cells = {_text(group.args[0]): group for group in library.get_groups("cell")}
    assert sorted(cells) == sorted(aged)

    compared = 0
    for name in aged:
        runs = {}
        for row in [r for r in flow._sites(kit.BUILD) if r["cell"] == name]:
            record = json.loads((kit.BUILD / "records" / name / f"{row['site']}.json").read_text())
            runs[row["site"]] = next(r for r in record["runs"] if r["simulation"] == corner["simulation"])
        left_out = flow.left_out(flow.load_toml("cells.toml")["cells"][name], runs)
        for arc in next(iter(runs.values()))["arcs"]:
            key = (arc["pin"], arc["timing_type"], arc["when"], arc["output_edge"])
            timing = _timing(cells[name], key)
            for kind, table_name in (("delay", f"cell_{key[3]}"), ("transition", f"{key[3]}_transition")):
                if (key[0], key[1], key[3]) in left_out:
                    assert not timing.get_groups(table_name), (name, key, "left out")
                    continue
                table = timing.get_groups(table_name)[0].get_array("values")
                tables = [next(a for a in run["arcs"] if (a["pin"], a["timing_type"], a["when"],
                                                          a["output_edge"]) == key)[kind]
                          for run in runs.values()]
                for i, row in enumerate(table):
                    for j, value in enumerate(row):
                        expected = max(site_table[i][j] for site_table in tables) * 1e9
                        assert value == pytest.approx(expected, rel=1e-6, abs=1e-9), (name, key, kind, i, j)
                        compared += 1
        for group in cells[name].get_groups("leakage_power"):
            state = _text(group["when"])
            expected = max(next(row["power"] for row in run["leakage"] if row["state"] == state)
                           for run in runs.values()) * 1e9
            assert float(group["value"]) == pytest.approx(expected, rel=1e-6), (name, state)
    assert compared > 0


# ---------------------------------------------------------------- three-state and energy
# two ebufn_2 sites on a 1 by 2 grid: X1_gd is the larger at the first point, X7_gs at the second
TWO_SITES = json.loads((kit.ROOT / "tests" / "cases" / "aged_ebufn_2_two_sites.json").read_text())


def _arc(result, timing_type, output_edge, pin="TE_B"):
    return next(a for a in result["arcs"]
                if (a["pin"], a["timing_type"], a["output_edge"]) == (pin, timing_type, output_edge))


@pytest.mark.parametrize("order", [("X1_gd", "X7_gs"), ("X7_gs", "X1_gd")])
def test_three_state_and_energy_tables_in_either_order(order):
    result = largest({name: copy.deepcopy(TWO_SITES[name]) for name in order})
    assert len(result["arcs"]) == 6

    disable = _arc(result, "three_state_disable", "rise")
    assert disable["delay"] == [[pytest.approx(168e-12), pytest.approx(154e-12)]]
    assert disable["delay_site"] == [["X1_gd", "X7_gs"]]
    assert disable["transition"] == [[pytest.approx(84e-12), pytest.approx(77e-12)]]
    assert disable["transition_site"] == [["X1_gd", "X7_gs"]]
    assert disable["sides"] == ["!A"] and disable["sense"] == "positive_unate" and disable["when"] is None

    enable = _arc(result, "three_state_enable", "fall")
    assert enable["energy"] == [[pytest.approx(19.5e-15), pytest.approx(13e-15)]]
    assert enable["energy_site"] == [["X1_gd", "X7_gs"]]
    combinational = _arc(result, "combinational", "fall", pin="A")
    assert combinational["energy"] == [[pytest.approx(16.5e-15), pytest.approx(11e-15)]]
    assert combinational["energy_site"] == [["X1_gd", "X7_gs"]]

    data = result["input_energy"]["A"]
    assert data["when"] == "TE_B"
    assert data["rise"] == [pytest.approx(3.6e-15), pytest.approx(3.3e-15)]
    assert data["rise_site"] == ["X1_gd", "X7_gs"]
    assert data["fall"] == [pytest.approx(7.7e-15), pytest.approx(8.4e-15)]
    assert data["fall_site"] == ["X1_gd", "X7_gs"]
    # Z's rise from X1_gd and its fall from X7_gs; the per-state values are not carried
    assert result["capacitance"]["Z"] == {"rise": pytest.approx(3.72e-15), "fall": pytest.approx(3.3e-15)}


@pytest.mark.parametrize("order", [("X1_gd", "X7_gs"), ("X7_gs", "X1_gd")])
def test_site_missing_an_energy_table_fails(order):
    runs = {name: copy.deepcopy(TWO_SITES[name]) for name in order}
    _arc(runs["X7_gs"], "three_state_disable", "fall")["energy"] = None
    with pytest.raises(EnvelopeError, match="site X7_gs has no internal energy for TE_B three_state_disable "
                                            "fall, while site X1_gd has"):
        largest(runs)


def test_sites_without_any_energy_give_none():
    runs = copy.deepcopy(TWO_SITES)
    for run in runs.values():
        for arc in run["arcs"]:
            del arc["energy"]
    assert all(arc["energy"] is None for arc in largest(runs)["arcs"])


@pytest.mark.parametrize("value", [float("nan"), float("inf"), "13e-15", None])
def test_garbled_energy_value_fails(value):
    runs = copy.deepcopy(TWO_SITES)
    _arc(runs["X7_gs"], "three_state_enable", "fall")["energy"][0][1] = value
    with pytest.raises(EnvelopeError, match=r"site X7_gs: TE_B three_state_enable fall energy at point \(0, 1\) "
                                            r"holds .*, not a finite value"):
        largest(runs)


def test_energy_that_is_not_a_table_fails():
    runs = copy.deepcopy(TWO_SITES)
    _arc(runs["X7_gs"], "combinational", "rise", pin="A")["energy"] = "13e-15"
    with pytest.raises(EnvelopeError, match="site X7_gs: A rise energy holds '13e-15', not a table"):
        largest(runs)


def test_input_energy_when_mismatch_fails():
    runs = copy.deepcopy(TWO_SITES)
    runs["X7_gs"]["input_energy"]["A"]["when"] = "!TE_B"
    with pytest.raises(EnvelopeError, match="sites disagree on the when of pin A input energy"):
        largest(runs)


@pytest.mark.parametrize("value", [float("nan"), "3e-15"])
def test_garbled_input_energy_fails(value):
    runs = copy.deepcopy(TWO_SITES)
    runs["X1_gd"]["input_energy"]["A"]["fall"][1] = value
    with pytest.raises(EnvelopeError, match="site X1_gd: pin A fall input energy at slew 1 holds"):
        largest(runs)


def test_input_energy_missing_or_short_fails():
    runs = copy.deepcopy(TWO_SITES)
    del runs["X7_gs"]["input_energy"]
    with pytest.raises(EnvelopeError, match=r"site X7_gs and site X1_gd differ in their input-pin energies: \['A'\]"):
        largest(runs)
    runs = copy.deepcopy(TWO_SITES)
    runs["X7_gs"]["input_energy"]["A"]["rise"] = [3e-15]
    with pytest.raises(EnvelopeError, match="site X7_gs: pin A rise input energy is not 2 long"):
        largest(runs)


def test_sites_disagreeing_on_side_states_fail():
    runs = copy.deepcopy(TWO_SITES)
    _arc(runs["X7_gs"], "three_state_enable", "rise")["sides"] = ["!A"]
    with pytest.raises(EnvelopeError, match="disagree on the side states of TE_B three_state_enable rise"):
        largest(runs)


def test_garbled_three_state_capacitance_fails():
    runs = copy.deepcopy(TWO_SITES)
    runs["X7_gs"]["capacitance"]["Z"]["fall"] = float("nan")
    with pytest.raises(EnvelopeError, match="site X7_gs: pin Z fall capacitance holds nan"):
        largest(runs)
