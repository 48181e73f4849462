# ----------------------------------------------------------------------------
# test_liberty.py : written libraries read back
# ----------------------------------------------------------------------------
import copy
import json

import numpy as np
import pytest
from liberty.parser import parse_liberty

from pidra import envelope, flow, kit, liberty

CELL = "sky130_fd_sc_hd__inv_4"
SPEC = dict(flow.load_toml("cells.toml")["cells"][CELL], slews=[0.01, 0.1], loads=[0.001, 0.01])


def run():
    table = [[10e-12, 20e-12], [30e-12, 40e-12]]
    return {
        "leakage": [{"state": "!A", "power": 1e-12}, {"state": "A", "power": 3e-12}],
        "capacitance": {"A": {"rise": 9e-15, "fall": 8e-15}},
        "arcs": [{"pin": "A", "output_edge": edge, "sense": "negative_unate",
                  "delay": table, "transition": table} for edge in ("rise", "fall")],
    }


def test_units_and_values_read_back():
    text = liberty.library("probe", kit.CORNER, [(CELL, CELL, SPEC, 6.256, run(), None)], "test")
    library = parse_liberty(text)
    assert library["time_unit"] == "1ns"
    assert library["leakage_power_unit"] == "1nW"
    cell = library.get_groups("cell")[0]
    # 1 pW and 3 pW in nW, their mean in cell_leakage_power
    assert float(cell["cell_leakage_power"]) == pytest.approx(0.002)
    pin = next(p for p in cell.get_groups("pin") if p.args[0] == "A")
    assert float(pin["rise_capacitance"]) == pytest.approx(0.009)
    assert float(pin["fall_capacitance"]) == pytest.approx(0.008)
    output = next(p for p in cell.get_groups("pin") if p.args[0] == "Y")
    timing = output.get_groups("timing")[0]
    rise = timing.get_groups("cell_rise")[0]
    assert rise.get_array("values")[1][0] == pytest.approx(0.030)


def test_a_missing_value_is_refused():
    broken = run()
    broken["arcs"][0]["delay"] = [[10e-12, float("-inf")], [30e-12, 40e-12]]
    with pytest.raises(liberty.LibertyError, match="cannot go into a table"):
        liberty.library("probe", kit.CORNER, [(CELL, CELL, SPEC, 6.256, broken, None)], "test")
    broken = run()
    broken["capacitance"] = {}
    with pytest.raises(liberty.LibertyError, match="no capacitance"):
        liberty.library("probe", kit.CORNER, [(CELL, CELL, SPEC, 6.256, broken, None)], "test")


# ---------------------------------------------------------------- three-state and power
BUFFER = "sky130_fd_sc_hd__ebufn_2"
BUFFER_SPEC = dict(flow.load_toml("cells.toml")["cells"][BUFFER], slews=[0.01, 0.1], loads=[0.003, 0.01])


def _grid(base):
    return [[base, base + 1e-12], [base + 2e-12, base + 3e-12]]


def buffer_run():
    arcs = []
    for kind, pin, sense, edge, side, base in [
            ("combinational", "A", "positive_unate", "rise", "!TE_B", 100e-12),
            ("combinational", "A", "positive_unate", "fall", "!TE_B", 110e-12),
            ("three_state_enable", "TE_B", "negative_unate", "rise", "A", 120e-12),
            ("three_state_enable", "TE_B", "negative_unate", "fall", "!A", 130e-12),
            ("three_state_disable", "TE_B", "positive_unate", "rise", "!A", 140e-12),
            ("three_state_disable", "TE_B", "positive_unate", "fall", "A", 150e-12)]:
        arcs.append({"pin": pin, "timing_type": kind, "sense": sense, "when": None, "output_edge": edge,
                     "sides": [side], "delay": _grid(base), "transition": _grid(base / 2),
                     "energy": [[value * 1e-4 for value in row] for row in _grid(base)]})
    return {"leakage": [{"state": s, "power": 1e-12} for s in ("!A&!TE_B", "!A&TE_B", "A&!TE_B", "A&TE_B")],
            "capacitance": {"A": {"rise": 1e-15, "fall": 1e-15}, "TE_B": {"rise": 3e-15, "fall": 3e-15},
                            "Z": {"rise": 3.2e-15, "fall": 3.0e-15}},
            "input_energy": {"A": {"rise": [2e-15, 3e-15], "fall": [7e-15, 8e-15], "when": "TE_B"}},
            "arcs": arcs}


def _group(groups, **attributes):
    found = [g for g in groups if all(str(g[k]).strip('"') == v for k, v in attributes.items())]
    assert len(found) == 1, attributes
    return found[0]


def test_three_state_groups_and_power_read_back():
    text = liberty.library("probe", kit.CORNER, [(BUFFER, BUFFER, BUFFER_SPEC, 11.26, buffer_run(), None)], "test")
    cell = parse_liberty(text).get_groups("cell")[0]
    output = next(p for p in cell.get_groups("pin") if p.args[0] == "Z")
    assert str(output["three_state"]).strip('"') == "TE_B"
    assert float(output["rise_capacitance"]) == pytest.approx(0.0032)
    timing = output.get_groups("timing")
    disable = _group(timing, timing_type="three_state_disable")
    # rise is the 0-to-Z arc, written from the record's rise entry
    assert disable.get_groups("cell_rise")[0].get_array("values")[0][0] == pytest.approx(0.140)
    assert disable.get_groups("cell_fall")[0].get_array("values")[0][0] == pytest.approx(0.150)
    assert str(disable["timing_sense"]).strip('"') == "positive_unate"
    # TE_B energy groups pair the enable and disable arcs of one level of A, in pJ
    power = output.get_groups("internal_power")
    high = _group(power, related_pin="TE_B", when="A")
    assert high.get_groups("rise_power")[0].get_array("values")[0][0] == pytest.approx(0.012)
    assert high.get_groups("fall_power")[0].get_array("values")[0][0] == pytest.approx(0.015)
    low = _group(power, related_pin="TE_B", when="!A")
    assert low.get_groups("rise_power")[0].get_array("values")[0][0] == pytest.approx(0.014)
    assert low.get_groups("fall_power")[0].get_array("values")[0][0] == pytest.approx(0.013)
    data = next(p for p in cell.get_groups("pin") if p.args[0] == "A")
    quiet = data.get_groups("internal_power")[0]
    assert str(quiet["when"]).strip('"') == "TE_B"
    rise = quiet.get_groups("rise_power")[0]
    assert rise.get_array("values")[0] == pytest.approx([0.002, 0.003])


def test_non_unate_pin_gets_a_group_per_sense_with_its_when():
    mux = "sky130_fd_sc_hd__mux2i_1"
    spec = dict(flow.load_toml("cells.toml")["cells"][mux], slews=[0.01, 0.1], loads=[0.001, 0.01])
    arcs = []
    for pin, sense, condition in [("A0", "negative_unate", None), ("A1", "negative_unate", None),
                                  ("S", "negative_unate", "!A0&A1"), ("S", "positive_unate", "A0&!A1")]:
        for edge in ("rise", "fall"):
            arcs.append({"pin": pin, "timing_type": "combinational", "sense": sense, "when": condition,
                         "output_edge": edge, "sides": [], "delay": _grid(50e-12),
                         "transition": _grid(30e-12), "energy": _grid(5e-15)})
    run = {"leakage": [{"state": "!A0&!A1&!S", "power": 1e-12}],
           "capacitance": {pin: {"rise": 2e-15, "fall": 2e-15} for pin in ("A0", "A1", "S")}, "arcs": arcs}
    cell = parse_liberty(liberty.library("probe", kit.CORNER, [(mux, mux, spec, 10.0, run, None)],
                                         "test")).get_groups("cell")[0]
    output = next(p for p in cell.get_groups("pin") if p.args[0] == "Y")
    select = [g for g in output.get_groups("timing") if str(g["related_pin"]).strip('"') == "S"]
    assert {(str(g["timing_sense"]).strip('"'), str(g["when"]).strip('"')) for g in select} == {
        ("negative_unate", "!A0&A1"), ("positive_unate", "A0&!A1")}
    assert len([g for g in output.get_groups("internal_power")
                if str(g["related_pin"]).strip('"') == "S"]) == 2


def test_power_group_lacking_an_edge_fails():
    broken = buffer_run()
    broken["arcs"] = [arc for arc in broken["arcs"]
                      if not (arc["timing_type"] == "three_state_disable" and arc["output_edge"] == "fall")]
    with pytest.raises(liberty.LibertyError, match="lacks an edge"):
        liberty.library("probe", kit.CORNER, [(BUFFER, BUFFER, BUFFER_SPEC, 11.26, broken, None)], "test")
    broken = buffer_run()
    del broken["capacitance"]["Z"]
    with pytest.raises(liberty.LibertyError, match="three-state pin Z has no capacitance"):
        liberty.library("probe", kit.CORNER, [(BUFFER, BUFFER, BUFFER_SPEC, 11.26, broken, None)], "test")


@pytest.mark.parametrize("path, cells", [
    ("lib/tt_025C_1v80.lib", "fresh"), ("lib/sites/tt_025C_1v80_gr6p4_9y.lib", "aged"),
    ("lib/tt_025C_1v80_gr6p4_9y.lib", "aged")])
def test_built_libraries_parse(path, cells):
    built = kit.BUILD / path
    assert built.is_file(), f"{built} is missing; run make first"
    library = parse_liberty(built.read_text())
    names = [str(cell.args[0]).strip('"') for cell in library.get_groups("cell")]
    expected = flow.load_toml("cells.toml")[cells]
    assert names and {name.split("__sbd_")[0] for name in names} == set(expected)


# ---------------------------------------------------------------- site and aged cells with power
# two ebufn_2 site runs at 186.4 kOhm on a 3 by 3 grid
SITE_CASE = json.loads((kit.ROOT / "tests" / "cases" / "aged_ebufn_2_runs.json").read_text())
SITE_SPEC = dict(flow.load_toml("cells.toml")["cells"][BUFFER], slews=SITE_CASE["slews"], loads=SITE_CASE["loads"])


def _arc(run, timing_type, output_edge, pin="TE_B"):
    return next(a for a in run["arcs"] if (a["pin"], a["timing_type"], a["output_edge"]) == (pin, timing_type, output_edge))


def _power(cell, related, condition=None):
    output = next(p for p in cell.get_groups("pin") if p.args[0] == "Z")
    found = [g for g in output.get_groups("internal_power") if str(g["related_pin"]).strip('"') == related
             and (condition is None or str(g["when"]).strip('"') == condition)]
    assert len(found) == 1, (related, condition)
    return {edge: found[0].get_groups(f"{edge}_power")[0].get_array("values") for edge in ("rise", "fall")}


def _largest(kind, timing_type, output_edge, pin="TE_B"):
    tables = [_arc(run, timing_type, output_edge, pin)[kind] for run in SITE_CASE["runs"].values()]
    return [[max(table[i][j] for table in tables) for j in range(3)] for i in range(3)]


def test_site_cells_carry_internal_power():
    entries = [(f"{BUFFER}__sbd_{site}", BUFFER, SITE_SPEC, 11.26, run, None)
               for site, run in SITE_CASE["runs"].items()]
    cells = parse_liberty(liberty.library("sites", kit.CORNER, entries, "test")).get_groups("cell")
    assert [str(c.args[0]).strip('"') for c in cells] == [f"{BUFFER}__sbd_X1_gd", f"{BUFFER}__sbd_X7_gs"]
    run = SITE_CASE["runs"]["X1_gd"]
    high = _power(cells[0], "TE_B", "A")
    assert high["rise"] == pytest.approx(np.array(_arc(run, "three_state_enable", "rise")["energy"]) * 1e12)
    assert high["fall"] == pytest.approx(np.array(_arc(run, "three_state_disable", "fall")["energy"]) * 1e12)
    data = next(p for p in cells[0].get_groups("pin") if p.args[0] == "A")
    assert data.get_groups("internal_power")[0].get_groups("fall_power")[0].get_array("values")[0] == \
        pytest.approx(np.array(run["input_energy"]["A"]["fall"]) * 1e12)


def test_aged_three_state_cell_reads_back():
    aged = envelope.largest(copy.deepcopy(SITE_CASE["runs"]))
    text = liberty.library("aged", kit.CORNER, [(BUFFER, BUFFER, SITE_SPEC, 11.26, aged, "largest over sites")],
                           "test")
    cell = parse_liberty(text).get_groups("cell")[0]

    # output groups: A, then TE_B paired by the level of A, each the largest of the two sites, in pJ
    through = _power(cell, "A")
    assert through["rise"] == pytest.approx(np.array(_largest("energy", "combinational", "rise", "A")) * 1e12)
    assert through["fall"] == pytest.approx(np.array(_largest("energy", "combinational", "fall", "A")) * 1e12)
    high, low = _power(cell, "TE_B", "A"), _power(cell, "TE_B", "!A")
    assert high["rise"] == pytest.approx(np.array(_largest("energy", "three_state_enable", "rise")) * 1e12)
    assert high["fall"] == pytest.approx(np.array(_largest("energy", "three_state_disable", "fall")) * 1e12)
    assert low["rise"] == pytest.approx(np.array(_largest("energy", "three_state_disable", "rise")) * 1e12)
    assert low["fall"] == pytest.approx(np.array(_largest("energy", "three_state_enable", "fall")) * 1e12)

    # three-state timing keeps its type, each table the largest of the two sites
    output = next(p for p in cell.get_groups("pin") if p.args[0] == "Z")
    disable = _group(output.get_groups("timing"), timing_type="three_state_disable")
    assert disable.get_groups("cell_rise")[0].get_array("values") == pytest.approx(
        np.array(_largest("delay", "three_state_disable", "rise")) * 1e9)

    # input pin A over the quiet side state, and Z's own capacitance
    runs = SITE_CASE["runs"].values()
    data = next(p for p in cell.get_groups("pin") if p.args[0] == "A")
    [group] = data.get_groups("internal_power")
    assert str(group["when"]).strip('"') == "TE_B"
    for edge in ("rise", "fall"):
        expected = [max(run["input_energy"]["A"][edge][k] for run in runs) * 1e12 for k in range(3)]
        assert group.get_groups(f"{edge}_power")[0].get_array("values")[0] == pytest.approx(expected)
    for edge in ("rise", "fall"):
        expected = max(run["capacitance"]["Z"][edge] for run in runs) * 1e12
        assert float(output[f"{edge}_capacitance"]) == pytest.approx(expected, rel=1e-6)
