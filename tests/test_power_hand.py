# ----------------------------------------------------------------------------
# test_power_hand.py : internal energy hand check parts and one real run
# ----------------------------------------------------------------------------
import json
import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

from pidra.checks import power_hand as hand
from pidra.checks.power_hand import Point, PowerHandError

ROOT     = Path(__file__).parent.parent
CASES    = Path(__file__).parent / "cases"
SMALL    = CASES / "power_library.lib"
LIBRARY  = ROOT / "build" / "lib" / "tt_025C_1v80.lib"

INV      = hand.POINTS[0]
MUX      = hand.POINTS[2]
INPUT    = hand.POINTS[5]

# invented table figures of the case library at the chosen points, in pJ
CASE_FIGURES = [0.0183, 0.00547, 0.0146, 0.0089, 0.0519, 0.00377]


def variant(tmp_path, text, changes, name="variant.lib"):
    """A copy of a library with each (old, new) replaced exactly once."""
    for old, new in changes:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    path = tmp_path / name
    path.write_text(text)
    return path


def small_variant(tmp_path, *changes):
    return variant(tmp_path, SMALL.read_text(), changes)


def doubled(text):
    """Every number of every values statement times two."""
    def double(match):
        return re.sub(r"-?\d+\.?\d*(?:[eE][-+]?\d+)?",
                      lambda number: repr(2 * float(number.group(0))), match.group(0))
    return re.sub(r"values\s*\(.*?\)\s*;", double, text, flags=re.DOTALL)


def swapped(text):
    """rise_power and fall_power tables exchanged in every group."""
    return text.replace("rise_power", "@").replace("fall_power", "rise_power").replace("@", "fall_power")


def hands_at(values, points=hand.POINTS):
    return [hand.Hand(point, None, [], value, {}) for point, value in zip(points, values)]


def case_hands():
    return hands_at([figure * 1e-12 for figure in CASE_FIGURES])


# ---------------------------------------------------------------- reading groups
def test_points_read_from_the_case_library():
    library = hand.load_library(SMALL)
    cells = hand.read_cells(library, hand.POINTS)
    for point, figure in zip(hand.POINTS, CASE_FIGURES):
        assert hand.table_value(library, cells, point) == pytest.approx(figure * 1e-12, rel=1e-12)


def test_energy_unit_follows_the_library_units(tmp_path):
    assert hand.energy_scale(hand.load_library(SMALL)) == pytest.approx(1e-12)
    path = small_variant(tmp_path, ('capacitive_load_unit (1.0, "pf");',
                                    'capacitive_load_unit (1.0, "ff");'))
    assert hand.energy_scale(hand.load_library(path)) == pytest.approx(1e-15)


def test_grid_in_picoseconds(tmp_path):
    text = SMALL.read_text().replace('time_unit : "1ns";', 'time_unit : "1ps";')
    path = variant(tmp_path, text.replace('index_1 ("0.03, 0.07, 0.15");', 'index_1 ("30, 70, 150");'), [])
    library = hand.load_library(path)
    assert hand.table_value(library, hand.read_cells(library, [INV]), INV) \
        == pytest.approx(0.0183e-12)


def test_when_picks_the_sense_group(tmp_path):
    library = hand.load_library(SMALL)
    group, states = hand.select_group(hand.read_cell_power(library, MUX.cell), MUX)
    assert group.when == "A0&!A1"
    assert states == [({"A0": True, "A1": False}, "positive")]

    # the same groups with their when exchanged give the other table
    path = small_variant(tmp_path, ('when : "A0&!A1";', 'when : "@";'),
                         ('when : "!A0&A1";', 'when : "A0&!A1";'),
                         ('when : "@";', 'when : "!A0&A1";'))
    library = hand.load_library(path)
    cells = hand.read_cells(library, [MUX])
    assert hand.table_value(library, cells, MUX) == pytest.approx(0.0092e-12)


def test_input_point_covers_every_quiet_state():
    library = hand.load_library(SMALL)
    group, states = hand.select_group(hand.read_cell_power(library, INPUT.cell), INPUT)
    assert group.related is None and group.pin == "A"
    assert [state for state, _ in states] == [{"B": False, "C": False}, {"B": False, "C": True},
                                              {"B": True, "C": False}]


def test_three_state_output_moves_only_when_enabled():
    library = hand.load_library(SMALL)
    cell = hand.read_cell_power(library, "sky130_fd_sc_hd__ebufn_2")
    assert hand.moving_states(cell, "Z", "A") == [({"TE_B": False}, "positive")]
    assert hand.quiet_states(cell, "A") == [{"TE_B": True}]


def test_template_axes_in_either_order(tmp_path):
    text = SMALL.read_text()
    # buf_8 with its template and its tables written load first
    text = text.replace('''    power_lut_template ("energy_buf_8") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.0404, 0.0811, 0.163");
        index_2 ("0.0069, 0.0178, 0.046");''', '''    power_lut_template ("energy_buf_8") {
        variable_1 : "total_output_net_capacitance";
        variable_2 : "input_transition_time";
        index_1 ("0.0069, 0.0178, 0.046");
        index_2 ("0.0404, 0.0811, 0.163");''')
    text = text.replace('''                    values ("0.0502, 0.0517, 0.0528", \\
                            "0.0504, 0.0519, 0.0529", \\
                            "0.0506, 0.0521, 0.0530");''', '''                    values ("0.0502, 0.0504, 0.0506", \\
                            "0.0517, 0.0519, 0.0521", \\
                            "0.0528, 0.0529, 0.0530");''')
    path = tmp_path / "transposed.lib"
    path.write_text(text)
    library = hand.load_library(path)
    point = hand.POINTS[4]
    assert hand.table_value(library, hand.read_cells(library, [point]), point) \
        == pytest.approx(0.0519e-12)


# ---------------------------------------------------------------- missing and garbled
def judge_error(path, message):
    with pytest.raises(PowerHandError, match=message):
        hand.judge(path, case_hands())


def test_missing_library(tmp_path):
    judge_error(tmp_path / "absent.lib", "no library at")


def test_garbled_library(tmp_path):
    judge_error(small_variant(tmp_path, ('cell ("sky130_fd_sc_hd__buf_8") {',
                                         'cell ("sky130_fd_sc_hd__buf_8") {{')), "does not parse")


def test_missing_sense_group(tmp_path):
    text = SMALL.read_text()
    start = text.index('when : "A0&!A1";')
    start = text.rindex("internal_power ()", 0, start)
    end = text.index("internal_power ()", start + 1)
    path = tmp_path / "no_group.lib"
    path.write_text(text[:start] + text[end:])
    judge_error(path, re.escape("sky130_fd_sc_hd__mux2i_1 Y from S when A0&!A1: "
                                "no internal_power group"))


def test_missing_input_group(tmp_path):
    text = SMALL.read_text()
    start = text.index('rise_power ("energy_in_nand3_1")')
    start = text.rindex("internal_power ()", 0, start)
    end = text.index('pin ("B")', start)
    path = tmp_path / "no_input_group.lib"
    path.write_text(text[:start] + "}\n        " + text[end:])
    judge_error(path, "sky130_fd_sc_hd__nand3_1 A: no internal_power group")


def test_missing_edge_table(tmp_path):
    path = small_variant(tmp_path, ('''                rise_power ("energy_ebufn_2") {
                    values ("0.0087, 0.0089, 0.0091", \\''', '''                other_power ("energy_ebufn_2") {
                    values ("0.0087, 0.0089, 0.0091", \\'''))
    judge_error(path, "the group has no rise_power")


def test_missing_cell(tmp_path):
    judge_error(small_variant(tmp_path, ('cell ("sky130_fd_sc_hd__buf_8")',
                                         'cell ("sky130_fd_sc_hd__buf_16")')),
                "cell sky130_fd_sc_hd__buf_8 is not in")


def test_garbled_value(tmp_path):
    judge_error(small_variant(tmp_path, ('"0.0182, 0.0183, 0.0185"', '"0.0182, 0.01x3, 0.0185"')),
                "values cannot be read")


def test_value_that_is_not_finite(tmp_path):
    judge_error(small_variant(tmp_path, ('"0.0182, 0.0183, 0.0185"', '"0.0182, nan, 0.0185"')),
                "not finite")


def test_short_values_row(tmp_path):
    judge_error(small_variant(tmp_path, ('"0.0182, 0.0183, 0.0185"', '"0.0182, 0.0183"')),
                "values cannot be read|values are")


def test_unknown_template(tmp_path):
    judge_error(small_variant(tmp_path, ('power_lut_template ("energy_mux2i_1")',
                                         'lu_table_template ("energy_mux2i_1")')),
                "template 'energy_mux2i_1' is not a power_lut_template")


def test_unknown_axis(tmp_path):
    path = small_variant(tmp_path, ('''    power_lut_template ("energy_in_nand3_1") {
        variable_1 : "input_transition_time";''', '''    power_lut_template ("energy_in_nand3_1") {
        variable_1 : "input_net_transition";'''))
    judge_error(path, "variable_1 is 'input_net_transition'")


def test_point_off_the_grid():
    point = Point(INV.cell, "Y", "A", (), "rise", 0.05, 0.0035)
    with pytest.raises(PowerHandError, match="slew 0.05 is not a grid point"):
        hand.judge(SMALL, hands_at([1e-14], [point]))


def test_when_naming_an_unknown_pin(tmp_path):
    judge_error(small_variant(tmp_path, ('when : "A0&!A1";', 'when : "A0&!A2";')),
                r"names \['A2'\]")


# ---------------------------------------------------------------- bound
@pytest.mark.parametrize("simulated", [1.83e-14, -8.0e-16])
def test_just_past_and_just_inside_the_bound(simulated):
    bound = hand.BOUND_SHARE * abs(simulated)
    assert 1 < hand.error_ratio(simulated + 1.001 * bound, simulated) < 1.01
    assert 1 < hand.error_ratio(simulated - 1.001 * bound, simulated) < 1.01
    assert 0.99 < hand.error_ratio(simulated + 0.999 * bound, simulated) <= 1
    assert 0.99 < hand.error_ratio(simulated - 0.999 * bound, simulated) <= 1


def test_zero_hand_figure():
    assert hand.error_ratio(0.0, 0.0) == 0.0
    assert hand.error_ratio(1e-18, 0.0) == math.inf


def test_case_points_at_their_own_figures():
    results = hand.judge(SMALL, case_hands())
    assert [result.ratio for result in results] == pytest.approx([0.0] * 6, abs=1e-9)


def test_case_points_one_bound_away(tmp_path):
    inside = hand.judge(SMALL, hands_at([figure * 1e-12 / 1.0499 for figure in CASE_FIGURES]))
    past = hand.judge(SMALL, hands_at([figure * 1e-12 / 1.0501 for figure in CASE_FIGURES]))
    assert all(result.ratio <= 1 for result in inside)
    assert all(result.ratio > 1 for result in past)


def test_case_library_doubled_fails(tmp_path):
    path = variant(tmp_path, doubled(SMALL.read_text()), [])
    for result in hand.judge(path, case_hands()):
        assert result.ratio == pytest.approx(1 / hand.BOUND_SHARE)


def test_case_library_swapped_fails(tmp_path):
    path = variant(tmp_path, swapped(SMALL.read_text()), [])
    for result in hand.judge(path, case_hands()):
        assert result.ratio > 5, hand.line(result)


# ---------------------------------------------------------------- largest over states
def energy(internal):
    return hand.Energy(0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, internal)


@pytest.mark.parametrize("values, expected", [
    ([1.0e-15, 3.0e-15, 2.0e-15], (3.0e-15, 1)),
    ([3.0e-15, 2.0e-15, 1.0e-15], (3.0e-15, 0)),
    ([1.0e-15, 2.0e-15, 3.0e-15], (3.0e-15, 2)),
    ([-3.2e-15, -0.8e-15], (-0.8e-15, 1)),
    ([-0.8e-15, -3.2e-15], (-0.8e-15, 0)),
])
def test_largest_over_states(values, expected):
    assert hand.largest([energy(value) for value in values]) == expected


# ---------------------------------------------------------------- decks
def planned(point, tmp_path):
    library = hand.load_library(SMALL)
    cell = hand.read_cell_power(library, point.cell)
    _, states = hand.select_group(cell, point)
    return hand.plan_run(point, cell, states, library, tmp_path)


def test_input_point_deck(tmp_path):
    run = planned(INPUT, tmp_path)
    ports = ["A", "B", "C", "VGND", "VNB", "VPB", "VPWR", "Y"]
    hand.write_deck(run, ports, Path("/netlists/nand3_1.sp"), Path("/models/sky130.lib.spice"), 25.0)
    text = run.deck.read_text()
    assert "vedge edge 0 pulse(1.8 0.0 2e-11 " in text
    assert "x0 edge 0 0 0 0 vpwr0 vpwr0 out0 sky130_fd_sc_hd__nand3_1" in text
    assert "x1 edge 0 high 0 0 vpwr1 vpwr1 out1 sky130_fd_sc_hd__nand3_1" in text
    assert "x2 edge high 0 0 0 vpwr2 vpwr2 out2 sky130_fd_sc_hd__nand3_1" in text
    assert "cross" not in text
    # the window ends 3 ns after the ramp, which is 0.0649 ns / 0.6 long
    assert run.end == pytest.approx(20e-12 + 0.0649e-9 / 0.6 + 3e-9)
    assert run.step == pytest.approx(run.end / hand.STEPS)


def test_sense_point_deck(tmp_path):
    run = planned(MUX, tmp_path)
    ports = ["A0", "A1", "S", "VGND", "VNB", "VPB", "VPWR", "Y"]
    hand.write_deck(run, ports, Path("/netlists/mux2i_1.sp"), Path("/models/sky130.lib.spice"), 25.0)
    text = run.deck.read_text()
    # positive sense, so S falls with the output
    assert "vedge edge 0 pulse(1.8 0.0 " in text
    assert "x0 high 0 edge 0 0 vpwr0 vpwr0 out0 sky130_fd_sc_hd__mux2i_1" in text
    assert float(re.search(r"^cload0 out0 0 (\S+)$", text, re.MULTILINE).group(1)) \
        == pytest.approx(2.29e-15)
    assert "meas tran cross0 when v(out0)=0.9 fall=1" in text


def test_group_of_both_senses(tmp_path):
    text = SMALL.read_text()
    start = text.index('when : "!A0&A1";')
    start = text.rindex("internal_power ()", 0, start)
    end = text.index("        }\n    }\n    cell (\"sky130_fd_sc_hd__ebufn_2\")", start)
    text = text[:start] + text[end:]
    path = variant(tmp_path, text.replace('when : "A0&!A1";', ""), [])
    library = hand.load_library(path)
    cell = hand.read_cell_power(library, MUX.cell)
    point = Point(MUX.cell, "Y", "S", (), "fall", 0.0649, 0.00229)
    _, states = hand.select_group(cell, point)
    assert [sense for _, sense in states] == ["negative", "positive"]
    with pytest.raises(PowerHandError, match="covers both senses"):
        hand.plan_run(point, cell, states, library, tmp_path)


def test_foreign_port(tmp_path):
    run = planned(INV, tmp_path)
    with pytest.raises(PowerHandError, match="port KAPWR"):
        hand.write_deck(run, ["A", "KAPWR", "VGND", "VNB", "VPB", "VPWR", "Y"],
                        Path("/n.sp"), Path("/m.spice"), 25.0)


def test_netlist_without_the_cell(tmp_path):
    netlist = tmp_path / "other.sp"
    netlist.write_text(".subckt sky130_fd_sc_hd__inv_2 A VGND VNB VPB VPWR Y\n.ends\n")
    with pytest.raises(PowerHandError, match="has no .subckt sky130_fd_sc_hd__inv_4"):
        hand.subcircuit_ports(netlist, INV.cell)
    with pytest.raises(PowerHandError, match="cannot be read"):
        hand.subcircuit_ports(tmp_path / "absent.sp", INV.cell)


# ---------------------------------------------------------------- hand sum
INV_READINGS = {"charge0": "-1.64658e-14", "cross0": "1.233912e-10",
                "before0": "-1.32547e-11", "after0": "-7.69269e-12",
                "final0": "1.800000e+00", "late0": "1.800000e+00",
                "least0": "0.000000e+00", "most0": "1.800000e+00"}


def test_hand_sum_of_a_rising_output(tmp_path):
    run = planned(INV, tmp_path)
    result = hand.hand_energy(INV_READINGS, run, 0, "inv_4")
    # charge 1.64658e-14 C, supplied 1.8 * 1.64658e-14 = 2.963844e-14 J
    assert result.supplied == pytest.approx(2.963844e-14, rel=1e-9)
    # window 20 ps to 20 ps + 0.07 ns / 0.6 + 3 ns = 3.1366667 ns
    # static 1.8 * 1.32547e-11 * (123.3912 - 20) ps + 1.8 * 7.69269e-12 * (3136.6667 - 123.3912) ps
    #      = 2.466768e-21 + 4.172443e-20 = 4.419120e-20 J
    assert result.static == pytest.approx(4.419120e-20, rel=1e-6)
    # load 3.5 fF * 1.8^2 = 1.134e-14 J
    assert result.charging == pytest.approx(1.134e-14, rel=1e-12)
    # 2.963844e-14 - 4.419e-20 - 1.134e-14 = 1.8298396e-14 J
    assert result.internal == pytest.approx(1.8298396e-14, rel=1e-7)


def test_hand_sum_of_a_falling_output_has_no_load_term(tmp_path):
    run = planned(MUX, tmp_path)
    readings = dict(INV_READINGS, charge0="-8.1e-15", final0="1.0e-03", late0="1.0e-03",
                    least0="1.0e-03", most0="1.8")
    result = hand.hand_energy(readings, run, 0, "mux2i_1")
    assert result.charging == 0.0
    assert result.internal == pytest.approx(1.8 * 8.1e-15 - result.static, rel=1e-12)


@pytest.mark.parametrize("change, message", [
    ({"charge0": None}, "no reading charge0"),
    ({"cross0": None}, "no reading cross0"),
    ({"after0": None}, "no reading after0"),
    ({"charge0": "nan"}, "reading charge0 is not finite"),
    ({"before0": "1.2.3"}, "reading before0 is not a number"),
    ({"final0": "1.70"}, "not settled"),
    ({"late0": "1.788"}, "not settled"),
    ({"cross0": "4e-09"}, "outside the window"),
])
def test_hand_sum_refuses_bad_readings(tmp_path, change, message):
    run = planned(INV, tmp_path)
    readings = dict(INV_READINGS)
    for name, value in change.items():
        if value is None:
            del readings[name]
        else:
            readings[name] = value
    with pytest.raises(PowerHandError, match=message):
        hand.hand_energy(readings, run, 0, "inv_4")


def input_readings(charges):
    readings = {}
    for number, charge in enumerate(charges):
        readings.update({f"charge{number}": repr(charge), f"before{number}": "-4.7e-12",
                         f"after{number}": "-1.9e-12", f"final{number}": "1.8",
                         f"late{number}": "1.8", f"least{number}": "1.76",
                         f"most{number}": "1.8"})
    return readings


@pytest.mark.parametrize("charges, chosen", [
    ([-2.0941e-15, -2.0941e-15, -2.0945e-15], 2),
    ([-2.0945e-15, -2.0941e-15, -2.0941e-15], 0),
    ([-2.0941e-15, -2.0945e-15, -2.0941e-15], 1),
])
def test_input_point_keeps_the_largest_state(tmp_path, monkeypatch, charges, chosen):
    netlist = tmp_path / "netlists" / f"{INPUT.cell}.sp"
    netlist.parent.mkdir()
    netlist.write_text(f".subckt {INPUT.cell} A B C VGND VNB VPB VPWR Y\n.ends\n")
    model = tmp_path / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    model.parent.mkdir(parents=True)
    model.write_text("* models\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setattr(hand, "run_deck", lambda run: input_readings(charges))
    run = planned(INPUT, tmp_path)
    library = hand.load_library(SMALL)
    result = hand.simulate(run, library, netlist.parent)
    assert result.state == run.instances[chosen].state
    assert result.value == max(energy.internal for energy in result.energies)
    assert result.value == result.energies[chosen].internal


def test_input_point_whose_output_moves(tmp_path):
    run = planned(INPUT, tmp_path)
    readings = input_readings([-2.1e-15] * 3)
    readings["least1"] = "1.2"
    with pytest.raises(PowerHandError, match="output moves"):
        hand.hand_energy(readings, run, 1, "nand3_1")


# ---------------------------------------------------------------- logs
GOOD_LOG = """\
charge0             =  -1.64658e-14 from=  2.00000e-11 to=  3.13667e-09
cross0              =  1.233912e-10
before0 = -1.32547e-11
power hand done
"""


def fake_ngspice(monkeypatch, text, returncode=0):
    def run(command, cwd, stdout, stderr, env):
        assert env["OMP_NUM_THREADS"] == "1"
        stdout.write(text)
        return subprocess.CompletedProcess(command, returncode)
    monkeypatch.setattr(hand.subprocess, "run", run)


def test_good_log(tmp_path, monkeypatch):
    fake_ngspice(monkeypatch, GOOD_LOG)
    readings = hand.run_deck(planned(INV, tmp_path))
    assert readings == {"charge0": "-1.64658e-14", "cross0": "1.233912e-10",
                        "before0": "-1.32547e-11"}


@pytest.mark.parametrize("text, returncode, message", [
    (GOOD_LOG, 1, "ngspice exited with 1"),
    (GOOD_LOG.replace("power hand done\n", ""), 0, "stopped before the end"),
    (GOOD_LOG + "Error: measure  cross0  when(WHEN) : out of interval\n", 0, "ngspice: Error"),
    (GOOD_LOG + " meas tran cross0 when v(out0)=0.9 rise=1 failed!\n", 0, "failed!"),
    (GOOD_LOG + "Warning: timestep too small\n", 0, "too small"),
])
def test_bad_log(tmp_path, monkeypatch, text, returncode, message):
    fake_ngspice(monkeypatch, text, returncode)
    with pytest.raises(PowerHandError, match=message):
        hand.run_deck(planned(INV, tmp_path))


def test_no_ngspice(tmp_path, monkeypatch):
    def run(*args, **kwargs):
        raise FileNotFoundError("ngspice")
    monkeypatch.setattr(hand.subprocess, "run", run)
    with pytest.raises(PowerHandError, match="ngspice is not on PATH"):
        hand.run_deck(planned(INV, tmp_path))


def test_no_model_file(tmp_path, monkeypatch):
    (tmp_path / "sky130A").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(PowerHandError, match="sky130.lib.spice is missing"):
        hand.model_path()


def test_no_kit_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(PowerHandError, match="PDK_ROOT is not set"):
        hand.model_path()


def test_bound_comes_from_the_checks_file(tmp_path):
    assert hand.read_bound() == hand.BOUND_SHARE == 0.05
    garbled = tmp_path / "checks.toml"
    garbled.write_text("[power_hand]\nshare = \"five percent\"\n")
    with pytest.raises(hand.BenchError, match="share is not a number"):
        hand.read_bound(garbled)
    missing = tmp_path / "none.toml"
    missing.write_text("[envelope]\npoints = 10\n")
    with pytest.raises(hand.BenchError, match="no table \\[power_hand\\]"):
        hand.read_bound(missing)


# ---------------------------------------------------------------- command line
def test_command_prints_one_line_a_point(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(hand, "measure", lambda *args: case_hands())
    monkeypatch.setattr(hand, "detail", lambda hands, results: {})
    assert hand.main(["--library", str(SMALL), "--work", str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 6
    assert lines[0] == ("sky130_fd_sc_hd__inv_4 Y from A rise_power slew 0.07 ns load 0.0035 pF "
                        "table 0.0183 pJ hand 0.0183 pJ ratio 0")


def test_command_exits_on_a_miss(tmp_path, monkeypatch, capsys):
    figures = list(CASE_FIGURES)
    figures[3] *= 1.06
    monkeypatch.setattr(hand, "measure", lambda *args: hands_at([f * 1e-12 for f in figures]))
    monkeypatch.setattr(hand, "detail", lambda hands, results: {})
    assert hand.main(["--library", str(SMALL), "--work", str(tmp_path)]) == 1
    assert "1 of 6 points past the 5% bound" in capsys.readouterr().err


def test_command_without_library(tmp_path, capsys):
    assert hand.main(["--library", str(tmp_path / "absent.lib"), "--work", str(tmp_path)]) == 1
    assert "no library at" in capsys.readouterr().err


def test_command_with_garbled_library(tmp_path, capsys):
    path = small_variant(tmp_path, ('"0.0182, 0.0183, 0.0185"', '"0.0182, 0.01x3, 0.0185"'))
    assert hand.main(["--library", str(path), "--work", str(tmp_path)]) == 1
    assert "values cannot be read" in capsys.readouterr().err


def test_command_without_netlists(tmp_path, capsys):
    assert hand.main(["--library", str(SMALL), "--netlists", str(tmp_path / "absent"),
                      "--work", str(tmp_path)]) == 1
    assert "cannot be read" in capsys.readouterr().err


# ---------------------------------------------------------------- real run
@pytest.mark.spice
@pytest.mark.long(4)
def test_fresh_library_against_direct_runs(tmp_path):
    """Six transients by the command line; their figures also judge doubled and swapped tables."""
    assert LIBRARY.is_file(), f"no fresh library at {LIBRARY}; the build writes it"
    work = tmp_path / "runs"
    result = subprocess.run([sys.executable, "-m", "pidra.checks.power_hand",
                             "--library", str(LIBRARY), "--work", str(work), "--jobs", "1"],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert len(result.stdout.splitlines()) == 6, result.stdout

    detail = json.loads((work / hand.DETAIL_FILE).read_text())
    assert [item["point"] for item in detail["points"]] == [point.name for point in hand.POINTS]
    hands = hands_at([item["hand_j"] for item in detail["points"]])
    assert all(result.ratio <= 1 for result in hand.judge(LIBRARY, hands))

    text = LIBRARY.read_text()
    for name, changed in (("doubled", doubled(text)), ("swapped", swapped(text))):
        path = variant(tmp_path, changed, [], f"{name}.lib")
        for result in hand.judge(path, hands):
            assert result.ratio > 1, f"{name}: {hand.line(result)}"


def test_deck_in_a_relative_folder(tmp_path, monkeypatch):
    # the command's default work folder is relative to the project's root
    from types import SimpleNamespace
    monkeypatch.chdir(tmp_path)
    folder = Path("work")
    folder.mkdir()
    deck = folder / "divider.sp"
    deck.write_text("* divider\nv1 top 0 1.8\nr1 top mid 1k\nr2 mid 0 1k\n.control\nop\n"
                    f"let middle = v(mid)\nprint middle\necho {hand.DONE_MARK}\n.endc\n.end\n")
    run = SimpleNamespace(point=SimpleNamespace(name="divider"), deck=deck, log=folder / "divider.log")
    readings = hand.run_deck(run)
    assert float(readings["middle"]) == pytest.approx(0.9)
