# ----------------------------------------------------------------------------
# test_aged_energy.py : aged ebufn_2 energy check parts and real runs
# ----------------------------------------------------------------------------
import dataclasses
import json
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from pidra.checks import aged_energy as check
from pidra.checks.aged_energy import AgedEnergyError
from pidra.checks.reader import BenchError, Site
from test_power_hand import doubled, swapped, variant

ROOT     = Path(__file__).parent.parent
CASES    = Path(__file__).parent / "cases"
SMALL    = CASES / "aged_energy_library.lib"
NETLIST  = CASES / "aged_energy_cell.sp"
SITES    = CASES / "aged_energy_sites.csv"
CORNERS  = CASES / "aged_energy_corners.csv"
FRESH    = ROOT / "lib" / "tt_025C_1v80.lib"
CORNER   = "tt_025C_1v80_gr6p4_9y"
AGED     = ROOT / "build" / "lib" / f"{CORNER}.lib"

SHARE    = check.read_bound()
VDD      = 1.8
KEYS     = [("smallest_slew", "rise"), ("smallest_slew", "fall"),
            ("largest_slew", "rise"), ("largest_slew", "fall")]

# table figures of the case library at the compared points, in pJ
CASE_FIGURES = {("smallest_slew", "rise"): 0.0102, ("smallest_slew", "fall"): 0.0151,
                ("largest_slew", "rise"): 0.0095, ("largest_slew", "fall"): 0.0139}


def case_values(scale=1.0):
    """Two sites a point, the larger at the table figure times scale."""
    return {key: {"X7_gd": 0.5 * figure * 1e-12, "X0_gs": scale * figure * 1e-12}
            for key, figure in CASE_FIGURES.items()}


def case_targets():
    return check.read_targets(SMALL, check.read_method())[1]


# ---------------------------------------------------------------- settings
def test_bound_comes_from_the_checks_file(tmp_path):
    assert check.read_bound() == SHARE == 0.015
    garbled = tmp_path / "checks.toml"
    garbled.write_text("[aged_energy]\nshare = \"twelve percent\"\n")
    with pytest.raises(BenchError, match="share is not a number"):
        check.read_bound(garbled)
    missing = tmp_path / "none.toml"
    missing.write_text("[power_hand]\nshare = 0.05\n")
    with pytest.raises(BenchError, match="no table \\[aged_energy\\]"):
        check.read_bound(missing)
    zero = tmp_path / "zero.toml"
    zero.write_text("[aged_energy]\nshare = 0.0\n")
    with pytest.raises(AgedEnergyError, match="not positive"):
        check.read_bound(zero)


def test_corner_resistance_at_full_precision():
    assert check.corner_resistance(CORNER, CORNERS) == 186401.6819162265
    assert check.sample_corner() == CORNER


@pytest.mark.parametrize("text, message", [
    ("name,resistance\nnokit_corner,12.0\n", "holds corner tt_025C_1v80_gr6p4_9y 0 times"),
    (f"name,resistance\n{CORNER},1.0\n{CORNER},2.0\n", "2 times, not once"),
    (f"name,resistance\n{CORNER},186k\n", "line 2: resistance '186k' is not a number"),
    (f"name,resistance\n{CORNER},-5\n", "is not positive"),
    (f"name,resistance\n{CORNER}\n", "line 2: 1 fields"),
    (f"name,ohms\n{CORNER},5\n", "header lacks name, resistance"),
])
def test_corner_resistance_refuses(tmp_path, text, message):
    path = tmp_path / "corners.csv"
    path.write_text(text)
    with pytest.raises(AgedEnergyError, match=message):
        check.corner_resistance(CORNER, path)
    with pytest.raises(AgedEnergyError, match="no corners file"):
        check.corner_resistance(CORNER, tmp_path / "absent.csv")


# ---------------------------------------------------------------- points
def test_points_of_the_case_library():
    smallest, largest = case_targets()
    assert (smallest.label, smallest.slew, smallest.load) == ("smallest_slew", 0.005, 0.015)
    assert (largest.label, largest.slew, largest.load) == ("largest_slew", 1.6, 0.015)
    for target in (smallest, largest):
        for edge in check.EDGES:
            expected = CASE_FIGURES[(target.label, edge)] * 1e-12
            assert target.table[edge] == pytest.approx(expected, rel=1e-12)


def test_windows_are_twice_the_characterisation_rule():
    smallest, largest = case_targets()
    # neighbour at the smaller load, 6 (delay + transition) times the load ratio 6, then doubled
    # rise at 0.005 ns: 2 * 6 * (0.076 + 0.046) ns * 6 = 8.784 ns
    assert smallest.settle["rise"] == pytest.approx(8.784e-9, rel=1e-12)
    # fall at 0.005 ns: 2 * 6 * (0.092 + 0.024) ns * 6 = 8.352 ns
    assert smallest.settle["fall"] == pytest.approx(8.352e-9, rel=1e-12)
    # rise at 1.6 ns: 2 * 6 * (0.21 + 0.07) ns * 6 = 20.16 ns
    assert largest.settle["rise"] == pytest.approx(20.16e-9, rel=1e-12)
    # fall at 1.6 ns: 2 * 6 * (0.52 + 0.059) ns * 6 = 41.688 ns
    assert largest.settle["fall"] == pytest.approx(41.688e-9, rel=1e-12)


def test_window_is_at_least_twice_the_first_settle(tmp_path):
    text = SMALL.read_text().replace('values ("0.076, 0.18, 1.16"', 'values ("0.001, 0.18, 1.16"')
    text = text.replace('values ("0.046, 0.18, 1.52"', 'values ("0.001, 0.18, 1.52"')
    path = variant(tmp_path, text, [])
    smallest, _ = check.read_targets(path, check.read_method())[1]
    # 6 * 0.002 ns * 6 is shorter than the 3 ns of the first point, so 2 * 3 ns
    assert smallest.settle["rise"] == pytest.approx(6e-9, rel=1e-12)


def test_transients_ramp_as_the_characterisation():
    transients = check.plan_transients(case_targets(), check.read_method(),
                                       check.load_library(SMALL))
    assert [(item.target, item.edge) for item in transients] == KEYS
    first, last = transients[0], transients[-1]
    assert first.ramp == pytest.approx(0.005e-9 / 0.6)
    assert first.end == pytest.approx(20e-12 + 0.005e-9 / 0.6 + 8.784e-9)
    assert first.step == pytest.approx(first.end / check.STEPS)
    assert last.ramp == pytest.approx(1.6e-9 / 0.6)
    assert last.load == pytest.approx(15e-15)


# ---------------------------------------------------------------- comparison
def test_case_library_against_its_own_figures():
    results = check.compare(case_targets(), case_values(), SHARE)
    assert [(item.target, item.edge) for item in results] == KEYS
    assert all(item.ratio == pytest.approx(0.0, abs=1e-9) for item in results)
    assert all(item.site == "X0_gs" for item in results)


@pytest.mark.parametrize("miss, passes", [(1.001, False), (0.999, True)])
def test_bound_just_past_and_just_under(miss, passes):
    # the table lies miss times the bound above the largest simulated figure
    scale = 1.0 / (1.0 + miss * SHARE)
    results = check.compare(case_targets(), case_values(scale), SHARE)
    for item in results:
        assert item.ratio == pytest.approx(miss, rel=1e-9)
        assert (item.ratio <= 1) is passes


# per-site changes of the runs behind the bound, as shares of the largest figure
WINDOW_EFFECT = 0.0031649     # the characterisation's window against twice it
STEP_EFFECT   = 0.0037061     # 40000 steps a run against 20000


def test_bound_holds_twice_the_measured_effects():
    assert SHARE > 2 * (WINDOW_EFFECT + STEP_EFFECT)
    scale = 1.0 / (1.0 + 2 * (WINDOW_EFFECT + STEP_EFFECT))
    for item in check.compare(case_targets(), case_values(scale), SHARE):
        assert item.ratio <= 1, item


@pytest.mark.parametrize("values, expected", [
    ({"X1_gs": 1.0e-14, "X7_gd": 1.5e-14, "X0_gs": 1.2e-14}, (1.5e-14, "X7_gd")),
    ({"X7_gd": 1.5e-14, "X1_gs": 1.0e-14, "X0_gs": 1.2e-14}, (1.5e-14, "X7_gd")),
    ({"X0_gs": 1.2e-14, "X1_gs": 1.0e-14, "X7_gd": 1.5e-14}, (1.5e-14, "X7_gd")),
    ({"X1_gd": -2.5e-15, "X5_gd": -1.0e-15}, (-1.0e-15, "X5_gd")),
    ({"X5_gd": -1.0e-15, "X1_gd": -2.5e-15}, (-1.0e-15, "X5_gd")),
])
def test_largest_over_sites(values, expected):
    assert check.largest_over_sites(values) == expected


@pytest.mark.parametrize("order", [("X7_gd", "X0_gs"), ("X0_gs", "X7_gd")])
def test_comparison_takes_the_largest_site_in_either_order(order):
    values = {}
    for key, figure in CASE_FIGURES.items():
        own = {"X7_gd": 0.7 * figure * 1e-12, "X0_gs": figure * 1e-12}
        values[key] = {site: own[site] for site in order}
    results = check.compare(case_targets(), values, SHARE)
    assert all(item.site == "X0_gs" and item.ratio == pytest.approx(0.0, abs=1e-9)
               for item in results)


def test_no_site_figure_is_refused():
    values = case_values()
    values[("largest_slew", "fall")] = {}
    with pytest.raises(AgedEnergyError, match="no simulated largest_slew fall energy"):
        check.compare(case_targets(), values, SHARE)
    del values[("largest_slew", "fall")]
    with pytest.raises(AgedEnergyError, match="no simulated largest_slew fall energy"):
        check.compare(case_targets(), values, SHARE)


def test_swapped_tables_fail(tmp_path):
    path = variant(tmp_path, swapped(SMALL.read_text()), [])
    for item in check.judge(path, case_values(), SHARE):
        assert item.ratio > 1, item


def test_doubled_tables_fail(tmp_path):
    path = variant(tmp_path, doubled(SMALL.read_text()), [])
    for item in check.judge(path, case_values(), SHARE):
        assert item.ratio > 1, item


def test_missing_internal_power_group(tmp_path):
    text = SMALL.read_text()
    start = text.rindex("internal_power ()", 0, text.index('related_pin : "A";'))
    end = text.index("internal_power ()", start + 1)
    path = variant(tmp_path, text[:start] + text[end:], [])
    with pytest.raises(AgedEnergyError, match="no internal_power group in the library"):
        check.read_targets(path, check.read_method())


def test_missing_fall_power(tmp_path):
    text = SMALL.read_text()
    start = text.index("fall_power", text.index('related_pin : "A";'))
    end = text.index("}", start) + 1
    path = variant(tmp_path, text[:start] + text[end:], [])
    with pytest.raises(AgedEnergyError, match="the group has no fall_power"):
        check.read_targets(path, check.read_method())


def test_missing_cell(tmp_path):
    path = variant(tmp_path, SMALL.read_text(), [('cell ("sky130_fd_sc_hd__ebufn_2")',
                                                  'cell ("sky130_fd_sc_hd__ebufn_1")')])
    with pytest.raises(AgedEnergyError, match="cell sky130_fd_sc_hd__ebufn_2 is not in"):
        check.read_targets(path, check.read_method())


@pytest.mark.parametrize("change, message", [
    (('values ("0.0089, 0.0102, 0.0108"', 'values ("0.0089, 0.01x2, 0.0108"'),
     "values cannot be read"),
    (('library ("aged_energy_cases") {', 'library ("aged_energy_cases") {{'), "does not parse"),
    (('index_2 ("0.0025, 0.015, 0.14");\n    }\n    power_lut_template ("energy_ebufn_2")',
      'index_2 ("0.0025, 0.016, 0.14");\n    }\n    power_lut_template ("energy_ebufn_2")'),
     "another grid than its energy"),
])
def test_garbled_library(tmp_path, change, message):
    path = variant(tmp_path, SMALL.read_text(), [change])
    with pytest.raises(AgedEnergyError, match=message):
        check.read_targets(path, check.read_method())


# ---------------------------------------------------------------- supply share
def test_share_from_a_small_sweep():
    # floor 1 uA: the ends carry less, so each takes its neighbour's share
    share = check.supply_share([0.0, 0.6, 1.2, 1.8], [5e-6, 3e-6, 4e-6, 2.0e-6],
                               [4e-6, 2e-6, 1e-6, 1.9e-6], [0.5e-6, 4e-6, 6e-6, -0.2e-6], 1e-6)
    assert share.values == pytest.approx([0.25, 0.25, 0.5, 0.5], rel=1e-12)


def test_share_at_the_floor_is_its_own():
    # 1 uA exactly is not below the floor, 0.999 uA is
    share = check.supply_share([0.0, 0.9, 1.8], [3e-6, 3e-6, 3e-6], [2e-6, 2e-6, 2e-6],
                               [1e-6, 0.999e-6, 4e-6], 1e-6)
    assert share.values == pytest.approx([1.0, 1.0, 0.25], rel=1e-12)


@pytest.mark.parametrize("resistor, expected", [
    ([2e-6, 0.0, 4e-6], [0.5, 0.5, 0.25]),
    ([4e-6, 0.0, 2e-6], [0.25, 0.25, 0.5]),
])
def test_share_takes_the_lower_level_on_a_tie(resistor, expected):
    share = check.supply_share([0.0, 0.5, 1.0], [2e-6] * 3, [1e-6] * 3, resistor, 1e-6)
    assert share.values == pytest.approx(expected, rel=1e-12)


def test_share_without_any_level_past_the_floor_is_zero():
    share = check.supply_share([0.0, 0.9, 1.8], [3e-6] * 3, [1e-6] * 3, [1e-7, -1e-7, 0.0],
                               1e-6)
    assert list(share.values) == [0.0, 0.0, 0.0]


@pytest.mark.parametrize("levels, currents, floor, message", [
    ([0.0, 1.8, 0.9], [1e-6] * 3, 1e-7, "do not increase"),
    ([0.0, 0.9, 1.8], [1e-6] * 2, 1e-7, "three currents"),
    ([0.0, 0.9, 1.8], [1e-6] * 3, 0.0, "not positive"),
])
def test_share_refuses_a_broken_sweep(levels, currents, floor, message):
    with pytest.raises(AgedEnergyError, match=message):
        check.supply_share(levels, currents, currents, currents, floor)


def test_share_floor_and_sweep_come_from_the_method(tmp_path):
    method = check.read_method()
    assert (method["sweep_steps"], method["share_floor"]) == (100, 0.01)
    text = check.METHOD_FILE.read_text()
    for old, new, message in [("sweep_steps     = 100", "sweep_steps     = 2.5",
                               "sweep_steps is 2.5"),
                              ("share_floor     = 0.01", "share_floor     = 0.0",
                               "share_floor is 0.0")]:
        path = variant(tmp_path, text, [(old, new)], "method.toml")
        with pytest.raises(AgedEnergyError, match=message):
            check.read_method(path)
    path = variant(tmp_path, text, [("share_floor     = 0.01", "")], "method.toml")
    with pytest.raises(BenchError, match="\\[site_energy\\] has no key share_floor"):
        check.read_method(path)


# ---------------------------------------------------------------- site rule
def transient(edge="rise", end=1e-9, load=10e-15):
    return check.Transient("smallest_slew", edge, 20e-12, 100e-12, end, 1e-12, load, "wave.txt")


def triangle(time, begin, peak_at, finish, peak):
    return np.interp(time, [begin, peak_at, finish], [0.0, peak, 0.0], left=0.0, right=0.0)


# k is 0.2 at 0 V, 1.0 at 0.9 V and 0.6 at 1.8 V
HAND_SHARE = check.Share(np.array([0.0, 0.9, VDD]), np.array([0.2, 1.0, 0.6]))


def rising_case(static_before, static_after, resistor=1e-6):
    """A rising edge on a 1 ps grid.

    A ramps 20 to 120 ps and Z 50 to 150 ps (50% at 100 ps). The static
    current moves linearly from 95 to 105 ps, so its integral is that of a
    step at the split. The triangle from 40 to 140 ps carries 23 fC, and VPWR
    also delivers k(A) of a steady Rsbd current."""
    time = np.linspace(0.0, 1e-9, 1001)
    level = np.interp(time, [20e-12, 120e-12], [0.0, VDD])
    output = np.interp(time, [50e-12, 150e-12], [0.0, VDD])
    current = np.full_like(time, resistor)
    supply = np.interp(time, [95e-12, 105e-12], [static_before, static_after]) \
        + triangle(time, 40e-12, 90e-12, 140e-12, 4.6e-4) \
        + np.interp(level, HAND_SHARE.levels, HAND_SHARE.values) * current
    return check.Waves(time, level, output, supply, current)


def test_site_rule_by_hand():
    waves = rising_case(1e-6, 2e-6)
    energy = check.edge_energy(waves, HAND_SHARE, transient(), VDD, VDD * 1e-6, VDD * 2e-6,
                               1.62)
    # k averages 0.6 over 20 to 70 ps and 0.8 over 70 to 120 ps, then stays 0.6 for
    # 880 ps, so 1 uA carries 0.598 fC of the site's share, times 1.8 V
    assert energy.through_site == pytest.approx(1.0764e-15, rel=1e-9)
    # 1 uA * 80 ps + 2 uA * 900 ps + 23 fC + 0.598 fC, times 1.8 V
    assert energy.supplied == pytest.approx(45.8604e-15, rel=1e-9)
    assert energy.split == pytest.approx(100e-12, rel=1e-9)
    # 1.8 uW * 80 ps + 3.6 uW * 900 ps
    assert energy.static == pytest.approx(3.384e-15, rel=1e-9)
    # 10 fF * 1.8 V * 1.62 V, the site's own swing short of the rail
    assert energy.charging == pytest.approx(29.16e-15, rel=1e-12)
    # 41.4 fJ of the triangle less the load term
    assert energy.internal == pytest.approx(12.24e-15, rel=1e-6)


def test_site_rule_with_the_current_reversed():
    # k times a reversed current enters the supply with the same sign, so it cancels
    waves = rising_case(0.0, 0.0, resistor=-3e-6)
    energy = check.edge_energy(waves, HAND_SHARE, transient(), VDD, 0.0, 0.0, VDD)
    assert energy.through_site == pytest.approx(-3 * 1.0764e-15, rel=1e-9)
    assert energy.internal == pytest.approx(VDD * 23e-15 - 10e-15 * VDD ** 2, rel=1e-6)


def test_load_site_rule_takes_nothing_off_the_supply():
    # a load site: the static powers given are the site circuit's own, which
    # hold the steady Rsbd share, so only the triangle and the load remain
    waves = rising_case(1e-6, 2e-6)
    share_before = VDD * (1e-6 + 0.2e-6)
    share_after = VDD * (2e-6 + 0.6e-6)
    energy = check.edge_energy(waves, None, transient(), VDD, share_before, share_after, 1.62)
    assert energy.through_site == 0.0
    assert energy.supplied == pytest.approx(45.8604e-15, rel=1e-9)
    # 2.16 uW * 80 ps + 4.68 uW * 900 ps
    assert energy.static == pytest.approx(4.3848e-15, rel=1e-9)
    # what VPWR gave, less the site circuit's statics and the load term
    assert energy.internal == pytest.approx(45.8604e-15 - 4.3848e-15 - 29.16e-15, rel=1e-9)


def test_falling_output_has_no_load_term():
    time = np.linspace(0.0, 1e-9, 1001)
    level = np.interp(time, [20e-12, 120e-12], [VDD, 0.0])
    output = np.interp(time, [50e-12, 150e-12], [VDD, 0.0])
    waves = check.Waves(time, level, output, triangle(time, 40e-12, 90e-12, 140e-12, 1e-4),
                        np.zeros_like(time))
    energy = check.edge_energy(waves, HAND_SHARE, transient("fall"), VDD, 0.0, 0.0, -1.62)
    assert energy.charging == 0.0
    assert energy.internal == pytest.approx(VDD * 5e-15, rel=1e-9)


def test_output_that_never_crosses():
    waves = rising_case(0.0, 0.0)
    waves.output = np.full_like(waves.time, 0.3)
    with pytest.raises(AgedEnergyError, match="never rises through 0.9 V"):
        check.edge_energy(waves, HAND_SHARE, transient(), VDD, 0.0, 0.0, VDD)


# ---------------------------------------------------------------- decks and results
def site_run(tmp_path, site=Site("X7_gd", "gd", "A", "a_27_47#"), index=0):
    chosen = case_targets()
    transients = check.plan_transients(chosen, check.read_method(), check.load_library(SMALL))
    folder = tmp_path / site.name
    folder.mkdir()
    return check.SiteRun(site, 186401.68, folder, tmp_path / check.DECK_FILE,
                         tmp_path / check.LOG_FILE, transients, VDD, 100, index)


def test_deck_of_a_load_site_opens_it_while_disabled(tmp_path):
    run = site_run(tmp_path, Site("load_gd", "load", "Z", "sbd_inv"))
    check.write_deck([run], NETLIST, NETLIST.read_text(), Path("/models/sky130.lib.spice"), 25.0)
    text = run.deck.read_text()
    assert "Bsbd sbd_inv VGND v = 0.9 - 0.9*tanh(20*(v(Z) - v(VGND) - 0.9))" in text
    assert "Rsbd Z sbd_open 186401.68\nSsbd sbd_open sbd_inv VPWR TE_B sbdswitch\n" in text


def test_deck(tmp_path):
    runs = [site_run(tmp_path), site_run(tmp_path, Site("X1_gs", "gs", "a_27_47#", "a_392_47#"), 1)]
    check.write_deck(runs, NETLIST, NETLIST.read_text(), Path("/models/sky130.lib.spice"), 25.0)
    text = runs[0].deck.read_text()
    assert ".subckt sky130_fd_sc_hd__ebufn_2__check_X7_gd A TE_B VGND VNB VPB VPWR Z" in text
    assert ".subckt sky130_fd_sc_hd__ebufn_2__check_X1_gs A TE_B VGND VNB VPB VPWR Z" in text
    assert "Rsbd A a_27_47# 186401.68" in text
    assert "Rsbd a_27_47# a_392_47# 186401.68" in text
    assert "xsite0 a 0 0 0 vsite0 vsite0 zsite0 sky130_fd_sc_hd__ebufn_2__check_X7_gd" in text
    assert "xsite1 a 0 0 0 vsite1 vsite1 zsite1 sky130_fd_sc_hd__ebufn_2__check_X1_gs" in text
    assert "csite0 zsite0 0 1.5e-14" in text
    assert text.count("\nxopen a 0 0 0 vopen vopen zopen sky130_fd_sc_hd__ebufn_2\n") == 1
    assert ("save v(a) vopen#branch v(zsite0) vsite0#branch @r.xsite0.rsbd[i] "
            "v(zsite1) vsite1#branch @r.xsite1.rsbd[i]\n") in text
    assert ("dc va 0 1.8 0.018000000000000002\n"
            "wrdata X7_gd/sweep.txt vsite0#branch vopen#branch @r.xsite0.rsbd[i]\n"
            "wrdata X1_gs/sweep.txt vsite1#branch vopen#branch @r.xsite1.rsbd[i]\n") in text
    assert "let high_zsite1 = v(zsite1)\nprint high_zsite1\n" in text
    assert "let low_psite1 = vsite1#branch\nprint low_psite1\n" in text
    assert text.count("\ntran ") == 4
    for index, site in enumerate(["X7_gd", "X1_gs"]):
        assert (f"wrdata {site}/largest_slew_fall.txt v(a) v(zsite{index}) vsite{index}#branch "
                f"@r.xsite{index}.rsbd[i]\n") in text
    assert "alter @va[pulse] = [ 1.8 0.0 2e-11 2.6666666666666666e-09 " in text
    assert "set num_threads=1" in text

    # sites that disagree, share an index, or keep a folder outside the deck's are refused
    for other, message in (
            (dataclasses.replace(runs[1], resistance=1e5),
             "X1_gs differs from site X7_gd in resistance"),
            (dataclasses.replace(runs[1], index=0), "an index and a folder of its own"),
            (dataclasses.replace(runs[1], folder=tmp_path.parent / "astray"),
             "is not under the deck's folder")):
        with pytest.raises(AgedEnergyError, match=message):
            check.write_deck([runs[0], other], NETLIST, NETLIST.read_text(), Path("/m.spice"), 25.0)


def test_deck_with_a_foreign_port(tmp_path):
    run = site_run(tmp_path)
    text = NETLIST.read_text().replace("VPB VPWR Z", "VPB VPWR KAPWR Z")
    with pytest.raises(AgedEnergyError, match="port KAPWR"):
        check.write_deck([run], NETLIST, text, Path("/m.spice"), 25.0)


def test_deck_with_a_site_net_not_in_the_cell(tmp_path):
    run = site_run(tmp_path, Site("X9_gd", "gd", "A", "a_999_9#"))
    with pytest.raises(AgedEnergyError, match="net a_999_9# is not in subcircuit"):
        check.write_deck([run], NETLIST, NETLIST.read_text(), Path("/m.spice"), 25.0)


# Z of the site circuit settles 0.1 V short of the rail. Rsbd carries A / R,
# and VPWR delivers a quarter of it.
GOOD_READINGS = {"low_open": "-1.0e-11", "low_zsite0": "0.0", "low_psite0": "-1.2e-11",
                 "high_open": "-9.7e-06", "high_zsite0": "1.7", "high_psite0": "-9.9e-06"}
FAKE_SHARE    = 0.25


def write_columns(path, names, columns):
    lines = [" ".join(names)]
    lines += [" ".join(f"{value:.9e}" for value in row) for row in np.array(columns).T]
    path.write_text("\n".join(lines) + "\n")


def fake_static(output, low=1e-11, high=9.7e-6):
    # linear from 0.1 V to 1.7 V, so even about the 0.9 V split
    return low + (high - low) * np.clip((output - 0.1) / 1.6, 0.0, 1.0)


def fake_sweep(run):
    levels = np.linspace(0.0, VDD, run.sweep_steps + 1)
    resistor = levels / run.resistance
    open_circuit = fake_static(levels * 1.7 / VDD)
    write_columns(run.folder / check.SWEEP_FILE,
                  ["v-sweep", "vsite#branch", "vopen#branch", "@r.xsite.rsbd[i]"],
                  [levels, -(open_circuit + FAKE_SHARE * resistor), -open_circuit, resistor])


def fake_results(run):
    """Sweep and waves of a site as ngspice would write them."""
    fake_sweep(run)
    for item in run.transients:
        time = np.linspace(0.0, item.end, 4001)
        first, last = (0.0, 1.7) if item.edge == "rise" else (1.7, 0.0)
        level = np.interp(time, [item.start, item.start + item.ramp],
                          [0.0, VDD] if item.edge == "rise" else [VDD, 0.0])
        output = np.interp(time, [item.start + 0.5 * item.ramp, item.start + item.ramp + 1e-10],
                           [first, last])
        resistor = level / run.resistance
        supply = fake_static(output) + FAKE_SHARE * resistor
        write_columns(run.folder / item.wave,
                      ["time", "v(a)", "v(zsite)", "vsite#branch", "@r.xsite.rsbd[i]"],
                      [time, level, output, -supply, resistor])


def test_simulation_from_ngspice_results(tmp_path, monkeypatch):
    runs = [site_run(tmp_path), site_run(tmp_path, Site("X1_gs", "gs", "a_27_47#", "a_392_47#"), 1)]
    readings = dict(GOOD_READINGS, low_zsite1="0.0", high_zsite1="1.7", low_psite1="-1.2e-11",
                    high_psite1="-9.9e-06")

    def run_deck(runs):
        for run in runs:
            fake_results(run)
        return readings
    monkeypatch.setattr(check, "run_deck", run_deck)
    results = check.simulate(runs, NETLIST, NETLIST.read_text(), Path("/m.spice"), 25.0,
                             check.read_method())
    assert [result.site for result in results] == ["X7_gd", "X1_gs"]
    for result in results:
        assert sorted(result.energies) == sorted(KEYS)
        # A at 0 V carries no Rsbd current and takes the share of 0.018 V
        assert result.share.values == pytest.approx(np.full(101, FAKE_SHARE), rel=1e-6)
        for (target, edge), energy in result.energies.items():
            assert energy.through_site > 0
            # Only the load term is left, on the site's 1.7 V swing. The off-grid corners
            # of the fake waves leave about 1e-19 J.
            load_term = 15e-15 * VDD * 1.7 if edge == "rise" else 0.0
            assert energy.internal == pytest.approx(-load_term, abs=1e-18)
        assert result.statics.open["high"] == pytest.approx(VDD * 9.7e-6)

    # each site reads its own Z levels: the second site alone has not settled
    readings["high_zsite1"] = "1.5"
    with pytest.raises(AgedEnergyError, match=r"1 of 2 sites failed:\nsite X1_gs .* not settled"):
        check.simulate(runs, NETLIST, NETLIST.read_text(), Path("/m.spice"), 25.0,
                       check.read_method())


def garble_line(path):
    lines = path.read_text().splitlines()
    lines[2] = lines[2].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")


def drop_last_row(path):
    path.write_text("\n".join(path.read_text().splitlines()[:-1]) + "\n")


DAMAGES = {
    "wave":      (lambda folder: (folder / "largest_slew_fall.txt").unlink(),
                  "no ngspice result at .*largest_slew_fall.txt"),
    "garbled":   (lambda folder: garble_line(folder / "smallest_slew_rise.txt"),
                  "line 3: .* is not numbers"),
    "short":     (lambda folder: (folder / "smallest_slew_fall.txt")
                  .write_text("time v(zsite)\n0 0\n"), "header does not name 5 columns"),
    "sweep":     (lambda folder: (folder / "sweep.txt").unlink(),
                  "no ngspice result at .*sweep.txt"),
    "sweep_garbled": (lambda folder: garble_line(folder / "sweep.txt"),
                      "sweep.txt line 3: .* is not numbers"),
    "sweep_cut": (lambda folder: drop_last_row(folder / "sweep.txt"),
                  "the sweep holds 100 levels from 0 to 1.782 V, not 101 from 0 to 1.8 V"),
}


@pytest.mark.parametrize("name", DAMAGES)
def test_missing_or_garbled_ngspice_result(tmp_path, monkeypatch, name):
    damage, message = DAMAGES[name]
    run = site_run(tmp_path)

    def run_deck(runs):
        fake_results(run)
        damage(run.folder)
        return dict(GOOD_READINGS)
    monkeypatch.setattr(check, "run_deck", run_deck)
    with pytest.raises(AgedEnergyError, match=message):
        check.simulate([run], NETLIST, NETLIST.read_text(), Path("/m.spice"), 25.0,
                       check.read_method())


@pytest.mark.parametrize("change, message", [
    ({"high_open": None}, "no reading high_open"),
    ({"low_open": "nan"}, "reading low_open is not finite"),
    ({"high_zsite0": "1.5"}, "Z has not settled to 1.5 V"),
    ({"low_psite0": None}, "no reading low_psite0"),
])
def test_missing_or_unsettled_reading(tmp_path, monkeypatch, change, message):
    run = site_run(tmp_path)
    readings = {name: value for name, value in {**GOOD_READINGS, **change}.items()
                if value is not None}
    monkeypatch.setattr(check, "run_deck", lambda runs: fake_results(run) or readings)
    with pytest.raises(AgedEnergyError, match=message):
        check.simulate([run], NETLIST, NETLIST.read_text(), Path("/m.spice"), 25.0,
                       check.read_method())


@pytest.mark.parametrize("name, written", [("sweep.txt", lambda run: None),
                                           ("smallest_slew_rise.txt", fake_sweep)])
def test_an_earlier_run_is_not_read(tmp_path, monkeypatch, name, written):
    run = site_run(tmp_path)
    fake_results(run)
    monkeypatch.setattr(check, "run_deck", lambda runs: written(run) or dict(GOOD_READINGS))
    with pytest.raises(AgedEnergyError, match=f"no ngspice result at .*{name}"):
        check.simulate([run], NETLIST, NETLIST.read_text(), Path("/m.spice"), 25.0,
                       check.read_method())


# ---------------------------------------------------------------- logs
def fake_ngspice(monkeypatch, text, returncode=0):
    def run(command, cwd, stdout, stderr, env):
        assert env["OMP_NUM_THREADS"] == "1"
        stdout.write(text)
        return subprocess.CompletedProcess(command, returncode)
    monkeypatch.setattr(subprocess, "run", run)


GOOD_LOG = "low_open = -1.0e-11\nhigh_open = -9.7e-06\naged energy done\n"


def test_good_log(tmp_path, monkeypatch):
    fake_ngspice(monkeypatch, GOOD_LOG)
    assert check.run_deck([site_run(tmp_path)]) == {"low_open": "-1.0e-11", "high_open": "-9.7e-06"}


@pytest.mark.parametrize("text, returncode, message", [
    (GOOD_LOG, 1, "ngspice exited with 1"),
    (GOOD_LOG.replace("aged energy done\n", ""), 0, "stopped before the end"),
    (GOOD_LOG + "Error: no such vector vsite#branch\n", 0, "ngspice: Error"),
    (GOOD_LOG + "Warning: timestep too small\n", 0, "too small"),
])
def test_bad_log(tmp_path, monkeypatch, text, returncode, message):
    fake_ngspice(monkeypatch, text, returncode)
    with pytest.raises(AgedEnergyError, match=message):
        check.run_deck([site_run(tmp_path)])


def test_no_ngspice(tmp_path, monkeypatch):
    def run(*args, **kwargs):
        raise FileNotFoundError("ngspice")
    monkeypatch.setattr(subprocess, "run", run)
    with pytest.raises(AgedEnergyError, match="ngspice is not on PATH"):
        check.run_deck([site_run(tmp_path)])


# ---------------------------------------------------------------- command line
def fake_measure(values):
    def measure(library, resistance, work, netlist):
        chosen = case_targets()
        sites = sorted({site for own in values.values() for site in own})
        statics = check.Statics({}, {})
        share = check.Share(np.array([0.0, VDD]), np.zeros(2))
        results, runs = [], []
        for index, site in enumerate(sites):
            energies = {}
            for target in chosen:
                for edge in check.EDGES:
                    value = values[(target.label, edge)][site]
                    energies[(target.label, edge)] = check.Energy(value, 0.0, 1e-10, 0.0, 0.0,
                                                                  0.0, 0.0, value)
            results.append(check.SiteResult(site, energies, statics, share))
            runs.append(check.SiteRun(Site(site, "gd", "A", "a_27_47#"), resistance, Path(site),
                                      Path(check.DECK_FILE), Path(check.LOG_FILE), [], VDD, 100,
                                      index))
        measure.resistance = resistance
        return chosen, runs, results
    return measure


def test_command_prints_one_line_a_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(check, "measure", fake_measure(case_values()))
    assert check.main(["--library", str(SMALL), "--resistance", "1e15",
                       "--work", str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines == ["smallest_slew_rise_ratio = 0", "smallest_slew_fall_ratio = 0",
                     "largest_slew_rise_ratio = 0", "largest_slew_fall_ratio = 0",
                     "worst_ratio = 0"]
    detail = json.loads((tmp_path / check.DETAIL_FILE).read_text())
    assert detail["resistance_ohm"] == 1e15


def test_command_takes_the_corner_resistance(tmp_path, monkeypatch, capsys):
    measure = fake_measure(case_values())
    monkeypatch.setattr(check, "measure", measure)
    assert check.main(["--library", str(SMALL), "--corner", CORNER, "--corners", str(CORNERS),
                       "--work", str(tmp_path)]) == 0
    assert measure.resistance == 186401.6819162265


def test_command_exits_on_a_miss(tmp_path, monkeypatch, capsys):
    values = case_values()
    values[("largest_slew", "fall")]["X7_gd"] = 0.0139e-12 * 1.02
    monkeypatch.setattr(check, "measure", fake_measure(values))
    assert check.main(["--library", str(SMALL), "--resistance", "1e15",
                       "--work", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    # 2% of the table over 1.5% of 1.02 times it
    assert "largest_slew_fall_ratio = 1.30719" in captured.out
    assert "1 of 4 comparisons past the 1.5% bound" in captured.err


def test_command_without_library(tmp_path, capsys):
    assert check.main(["--library", str(tmp_path / "absent.lib"), "--resistance", "1e15",
                       "--work", str(tmp_path)]) == 1
    assert "no library at" in capsys.readouterr().err


def test_command_with_garbled_library(tmp_path, capsys):
    path = variant(tmp_path, SMALL.read_text(),
                   [('values ("0.0089, 0.0102, 0.0108"', 'values ("0.0089, 0.01x2, 0.0108"')])
    assert check.main(["--library", str(path), "--resistance", "1e15",
                       "--work", str(tmp_path)]) == 1
    assert "values cannot be read" in capsys.readouterr().err


def test_command_without_corner_row(tmp_path, capsys):
    assert check.main(["--library", str(SMALL), "--corner", "nokit_corner", "--corners",
                       str(CORNERS), "--work", str(tmp_path)]) == 1
    assert "holds corner nokit_corner 0 times" in capsys.readouterr().err


def test_command_with_a_failed_site(tmp_path, monkeypatch, capsys):
    def failing(*args, **kwargs):
        raise AgedEnergyError("1 of 8 sites failed:\nsite X7_gd (deck aged_energy.sp, log "
                              "aged_energy.log) smallest_slew rise: Z has not settled to 1.5 V")
    monkeypatch.setattr(check, "measure", failing)
    assert check.main(["--library", str(SMALL), "--resistance", "1e15",
                       "--work", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "site X7_gd (deck aged_energy.sp, log aged_energy.log)" in captured.err


# ---------------------------------------------------------------- real runs
def run_command(library, work, *extra):
    result = subprocess.run([sys.executable, "-m", "pidra.checks.aged_energy",
                             "--library", str(library), "--work", str(work), *extra],
                            cwd=ROOT, capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result, figures


def simulated(work):
    detail = json.loads((work / check.DETAIL_FILE).read_text())
    return {(item["target"], item["edge"]): item["sites"] for item in detail["comparisons"]}


@pytest.mark.spice
@pytest.mark.long(3)
def test_fresh_library_with_open_sites(tmp_path):
    """Every site at 1e15 Ohm: the fresh tables against the site runs."""
    assert FRESH.is_file(), f"no fresh library at {FRESH}"
    work = tmp_path / "runs"
    result, figures = run_command(FRESH, work, "--resistance", "1e15")
    assert result.returncode == 0, result.stdout + result.stderr
    assert list(figures) == [f"{label}_{edge}_ratio" for label, edge in KEYS] + ["worst_ratio"]
    assert figures["worst_ratio"] <= 1


@pytest.fixture(scope="module")
def aged_run(tmp_path_factory):
    """The eight sites and three load sites in one deck on the built aged library, by the command line."""
    if not AGED.is_file():
        pytest.fail(f"no aged library at {AGED}; the envelope stage writes it")
    try:
        check.read_targets(AGED, check.read_method())
    except AgedEnergyError as error:
        pytest.fail(f"the aged library holds no usable ebufn_2 internal energy: {error}")
    work = tmp_path_factory.mktemp("aged_energy") / "runs"
    result, figures = run_command(AGED, work, "--corner", CORNER)
    if sorted(figures) != sorted([f"{label}_{edge}_ratio" for label, edge in KEYS]
                                 + ["worst_ratio"]):
        pytest.fail(f"the check did not finish:\n{result.stdout}{result.stderr}")
    values = simulated(work)
    if sorted(values) != sorted(KEYS) or any(len(sites) != 11 for sites in values.values()):
        pytest.fail(f"the detail file of {work} lacks a point or a site")
    return result, figures, values


@pytest.mark.spice
@pytest.mark.long(2)
@pytest.mark.xdist_group("aged_energy_run")
@pytest.mark.parametrize("key", KEYS, ids=lambda key: "_".join(key))
def test_aged_library_against_site_runs(aged_run, key):
    _, figures, _ = aged_run
    label, edge = key
    assert figures[f"{label}_{edge}_ratio"] <= 1


@pytest.mark.spice
@pytest.mark.long(2)
@pytest.mark.xdist_group("aged_energy_run")
def test_aged_command_exit_follows_the_ratios(aged_run):
    result, figures, _ = aged_run
    assert result.returncode == (0 if figures["worst_ratio"] <= 1 else 1), result.stderr


@pytest.mark.spice
@pytest.mark.long(2)
@pytest.mark.xdist_group("aged_energy_run")
@pytest.mark.parametrize("name, change", [("doubled", doubled), ("swapped", swapped)])
def test_aged_figures_catch_doubled_and_swapped_tables(aged_run, tmp_path, name, change):
    _, _, values = aged_run
    path = variant(tmp_path, change(AGED.read_text()), [], f"{name}.lib")
    for item in check.judge(path, values, SHARE):
        assert item.ratio > 1, f"{name}: {check.describe(item)}"
