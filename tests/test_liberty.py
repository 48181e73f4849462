# ----------------------------------------------------------------------------
# test_liberty.py : written libraries read back
# ----------------------------------------------------------------------------
import pytest
from liberty.parser import parse_liberty

from pidra import flow, kit, liberty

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


@pytest.mark.parametrize("path", ["lib/tt_025C_1v80.lib", "lib/sites/tt_025C_1v80_gr6p4_9y.lib",
                                  "lib/tt_025C_1v80_gr6p4_9y.lib"])
def test_built_libraries_parse(path):
    built = kit.BUILD / path
    assert built.is_file(), f"{built} is missing; run make first"
    library = parse_liberty(built.read_text())
    names = [str(cell.args[0]).strip('"') for cell in library.get_groups("cell")]
    assert names and all(name.startswith(CELL) for name in names)
