# ----------------------------------------------------------------------------
# test_envelope_bench.py : envelope bench parts and one real run
# ----------------------------------------------------------------------------
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from pidra.checks import envelope_bench as bench
from pidra.checks import reader
from pidra.checks.reader import BenchError

ROOT    = Path(__file__).parent.parent
CASES   = Path(__file__).parent / "cases"
LIMITS  = ROOT / "signoff" / "sky130_aged.limits.toml"
CHECKS  = ROOT / "config" / "checks.toml"
CELL    = "sky130_fd_sc_hd__inv_4"
CORNER  = "tt_025C_1v80_gr6p4_9y"
SMALL   = CASES / "envelope_site_library.lib"
MUX     = CASES / "envelope_mux2i.lib"
EBUFN   = CASES / "envelope_ebufn.lib"
WAVE    = CASES / "envelope_disable_wave.txt"
MUX_CELL   = "sky130_fd_sc_hd__mux2i_1"
EBUFN_CELL = "sky130_fd_sc_hd__ebufn_2"
FIGURES = ["arc_error_ratio", "leakage_error_ratio", "site_arc_error_ratio",
           "site_leakage_error_ratio", "early_error_ratio", "points", "resistance_ohm"]


def arc_limits():
    limits = reader.read_settings(LIMITS, "limits", ["arc_error_pct", "arc_error_ps"])
    return limits["arc_error_pct"] / 100, limits["arc_error_ps"] * 1e-12


# ---------------------------------------------------------------- resistance
def test_resistance_at_sample_corner():
    # t = 9 * 365.25 * 86400 s = 284018400 s, t * GR = 18.1771776
    # exp(-18.1771776) = 1.27571e-8, Vdd / I0 = 1.8 / 1.231898e-13 = 1.461160e13 Ohm
    # R = 1.461160e13 * 1.27571e-8 = 186401.7 Ohm
    resistance = reader.breakdown_resistance(1.8, 1.231898e-13, 9.0, 6.4e-8)
    assert resistance == pytest.approx(186401.7, abs=0.1)


# ---------------------------------------------------------------- ratio
def test_ratio_on_the_percentage_side():
    share, floor = arc_limits()
    simulated = 100e-12
    bound = share * simulated
    assert bound > floor
    assert 1 < reader.error_ratio(simulated + 1.001 * bound, simulated, share, floor) < 1.01
    assert 0.99 < reader.error_ratio(simulated - 0.999 * bound, simulated, share, floor) < 1


def test_ratio_on_the_floor_side():
    share, floor = arc_limits()
    simulated = 10e-12
    assert share * simulated < floor
    assert 1 < reader.error_ratio(simulated - 1.001 * floor, simulated, share, floor) < 1.01
    assert 0.99 < reader.error_ratio(simulated + 0.999 * floor, simulated, share, floor) < 1


def test_ratio_of_a_negative_delay_uses_its_size():
    share, floor = arc_limits()
    simulated = -200e-12
    bound = share * abs(simulated)
    assert reader.error_ratio(simulated + 0.5 * bound, simulated, share, floor) == pytest.approx(0.5)


# ---------------------------------------------------------------- largest over sites
@pytest.mark.parametrize("values, expected", [
    ({"X0_gs": 2.0, "X0_gd": 3.0}, (3.0, "X0_gd")),
    ({"X0_gd": 3.0, "X0_gs": 2.0}, (3.0, "X0_gd")),
    ({"X0_gs": 3.0, "X0_gd": 2.0}, (3.0, "X0_gs")),
    ({"X0_gd": 2.0, "X0_gs": 3.0}, (3.0, "X0_gs")),
    ({"X0_gs": -0.05, "X0_gd": -0.04}, (-0.04, "X0_gd")),
])
def test_largest_over_sites(values, expected):
    assert bench.largest_over_sites(values) == expected


# ---------------------------------------------------------------- points
INDEX_1 = [0.005, 0.0125, 0.03, 0.07, 0.15, 0.3, 0.55, 0.9, 1.25, 1.6]
INDEX_2 = [0.0004, 0.0012, 0.0022, 0.0035, 0.006, 0.01, 0.016, 0.025, 0.04, 0.055,
           0.11, 0.2, 0.33, 0.45, 0.6]


def interval(axis, value):
    for number, (low, high) in enumerate(zip(axis, axis[1:])):
        if low < value < high:
            return number
    return None


def test_points_are_fixed_and_off_the_grid():
    settings = reader.read_settings(CHECKS, "envelope", ["points", "seed"])
    assert settings["points"] >= 8
    first = reader.choose_points(INDEX_1, INDEX_2, settings["points"], settings["seed"])
    second = reader.choose_points(INDEX_1, INDEX_2, settings["points"], settings["seed"])
    assert first == second
    assert len(first) == settings["points"]

    intervals = []
    for slew, load in first:
        assert slew not in INDEX_1 and load not in INDEX_2
        intervals.append((interval(INDEX_1, slew), interval(INDEX_2, load)))
    assert None not in [number for pair in intervals for number in pair]
    last_1, last_2 = len(INDEX_1) - 2, len(INDEX_2) - 2
    for corner in [(0, 0), (last_1, last_2), (0, last_2), (last_1, 0)]:
        assert corner in intervals


def test_another_seed_moves_the_points():
    assert reader.choose_points(INDEX_1, INDEX_2, 10, 1) != reader.choose_points(INDEX_1, INDEX_2, 10, 2)


# ---------------------------------------------------------------- side states
def test_side_states_of_nand3():
    tree = reader.parse_function("!(A&B&C)")
    for pin in "ABC":
        others = {name: True for name in "ABC" if name != pin}
        assert reader.side_states(tree, pin) == [(others, "negative")]


def test_side_states_of_mux2i():
    tree = reader.parse_function("!((A0&!S)|(A1&S))")
    assert reader.side_states(tree, "A0") == [({"A1": False, "S": False}, "negative"),
                                             ({"A1": True, "S": False}, "negative")]
    assert reader.side_states(tree, "A1") == [({"A0": False, "S": True}, "negative"),
                                             ({"A0": True, "S": True}, "negative")]
    assert reader.side_states(tree, "S") == [({"A0": False, "A1": True}, "negative"),
                                            ({"A0": True, "A1": False}, "positive")]


@pytest.mark.parametrize("text, truth", [
    ("A' + A B",      lambda a, b: (not a) or (a and b)),
    ("(A^B)' | !A*B", lambda a, b: (a == b) or ((not a) and b)),
    ("!(A & B) + 0",  lambda a, b: not (a and b)),
])
def test_function_operators(text, truth):
    tree = reader.parse_function(text)
    for a in (False, True):
        for b in (False, True):
            assert reader.evaluate(tree, {"A": a, "B": b}) == truth(a, b)


def test_xor_binds_before_and():
    tree = reader.parse_function("A&B^C")
    assert reader.evaluate(tree, {"A": True, "B": True, "C": True}) is False
    assert reader.evaluate(tree, {"A": False, "B": True, "C": False}) is False


@pytest.mark.parametrize("text", ["(A&B", "A&", "A$B"])
def test_garbled_function(text):
    with pytest.raises(BenchError, match="function"):
        reader.parse_function(text)


def test_when_names_one_state():
    assert reader.when_state("!A&B", ["A", "B"]) == {"A": False, "B": True}
    with pytest.raises(BenchError, match="2 input states"):
        reader.when_state("A", ["A", "B"])


# ---------------------------------------------------------------- subcircuit copy
def test_site_subcircuit_places_the_resistor_inside():
    text = (CASES / "envelope_cells.spice").read_text()
    ports, copy = reader.site_subcircuit(text, "sky130_fd_sc_hd__nand3_1",
                                        "sky130_fd_sc_hd__nand3_1__bench_X1_gd",
                                        "B", "a_193_47#", 186401.7)
    lines = copy.splitlines()
    assert ports == ["A", "B", "C", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert lines[0] == ".subckt sky130_fd_sc_hd__nand3_1__bench_X1_gd A B C VGND VNB VPB VPWR Y"
    assert lines[-2] == "Rsbd B a_193_47# 186401.7"
    assert lines[-1] == ".ends sky130_fd_sc_hd__nand3_1__bench_X1_gd"
    assert sum(line.startswith("X") for line in lines) == 6
    assert "sky130_fd_sc_hd__inv_4" not in copy


def test_netlist_follows_include_lines(tmp_path):
    # signoff hands a configured netlist over as an .include line
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "cells.spice").write_text((CASES / "envelope_cells.spice").read_text())
    top = tmp_path / "top.spice"
    top.write_text('* The cells of bench envelope\n.include "cells/cells.spice"\n')
    text = reader.read_netlist(top)
    ports, _ = reader.site_subcircuit(text, "sky130_fd_sc_hd__nand3_1", "copy", "B", "a_193_47#", 1e5)
    assert ports == ["A", "B", "C", "VGND", "VNB", "VPB", "VPWR", "Y"]


def test_netlist_with_a_missing_include_fails(tmp_path):
    top = tmp_path / "top.spice"
    top.write_text(".include absent.spice\n")
    with pytest.raises(reader.BenchError, match="absent.spice cannot be read"):
        reader.read_netlist(top)


def test_site_subcircuit_refuses_a_foreign_net():
    text = (CASES / "envelope_cells.spice").read_text()
    with pytest.raises(BenchError, match="a_109_47# is not in subcircuit sky130_fd_sc_hd__inv_4"):
        reader.site_subcircuit(text, "sky130_fd_sc_hd__inv_4", "copy", "A", "a_109_47#", 1e5)
    with pytest.raises(BenchError, match="no subcircuit nokit_inv"):
        reader.site_subcircuit(text, "nokit_inv", "copy", "A", "Y", 1e5)


# ---------------------------------------------------------------- bad inputs
def test_garbled_sites_line():
    with pytest.raises(BenchError, match=r"envelope_sites_garbled.csv line 6: expected 7 fields"):
        reader.read_sites(CASES / "envelope_sites_garbled.csv", CELL)


def test_sites_of_an_undeclared_cell():
    with pytest.raises(BenchError, match="declares no site of nokit_inv"):
        reader.read_sites(ROOT / "config" / "sites.csv", "nokit_inv")


def test_i0_that_is_not_a_number():
    with pytest.raises(BenchError, match="i0 is not a positive number: '1.231898e-13 A'"):
        reader.read_i0(CASES / "envelope_i0_text.json")


def test_missing_limit_key():
    with pytest.raises(BenchError, match=r"\[limits\] has no key arc_error_ps"):
        reader.read_settings(CASES / "envelope_limits_missing.toml", "limits",
                            ["arc_error_pct", "arc_error_ps"])


def test_missing_library_file(tmp_path):
    with pytest.raises(BenchError, match="no library at"):
        reader.load_library(tmp_path / f"{CORNER}.lib")


def test_cell_absent_from_site_library():
    library = reader.load_library(SMALL)
    with pytest.raises(BenchError, match=f"cell {CELL}__sbd_X0_gd is not in"):
        reader.read_cell(library, f"{CELL}__sbd_X0_gd")


def test_small_library_reads():
    library = reader.load_library(SMALL)
    cell = reader.read_cell(library, f"{CELL}__sbd_X0_gs")
    assert library.time_scale == 1e-9 and library.capacity_scale == 1e-12
    assert library.power_scale == 1e-9
    assert cell.supplies == {"VGND": 0.0, "VNB": 0.0, "VPB": 1.0, "VPWR": 1.0}
    assert cell.leakage == {"!A": 0.0009, "A": 17381.8}
    assert reader.common_grid([cell]) == ((0.01, 0.1, 1.0), (0.001, 0.01, 0.1))
    assert cell.arcs[0].tables["cell_fall"].at(0.055, 0.0055) == pytest.approx(0.0235)


def project(tmp_path, aged=True, site_text=None, aged_text=None, i0=1.231898e-13, early_text=None):
    """A project root with the bench's inputs and no simulation behind them; the
    early library is the aged one under its own name unless given."""
    (tmp_path / "config").mkdir()
    shutil.copy(CHECKS, tmp_path / "config")
    shutil.copy(ROOT / "config" / "sites.csv", tmp_path / "config")
    (tmp_path / "build" / "ageing").mkdir(parents=True)
    (tmp_path / "build" / "ageing" / "i0.json").write_text(f'{{"i0": {i0!r}, "vdd": 1.8}}')
    (tmp_path / "build" / "lib" / "sites").mkdir(parents=True)
    site_text = site_text if site_text is not None else SMALL.read_text()
    (tmp_path / "build" / "lib" / "sites" / f"{CORNER}.lib").write_text(site_text)
    if aged and aged_text is None:
        aged_text = site_text.replace(f'"{CELL}__sbd_X0_gd"', f'"{CELL}"')
        if aged_text == site_text:
            aged_text = site_text.replace(f'"{CELL}__sbd_X0_gs"', f'"{CELL}"')
    if aged:
        (tmp_path / "build" / "lib" / f"{CORNER}.lib").write_text(aged_text)
        if early_text is None:
            early_text = aged_text.replace(f'library ("{CORNER}")', f'library ("{CORNER}_early")', 1)
        (tmp_path / "build" / "lib" / f"{CORNER}_early.lib").write_text(early_text)
    return tmp_path


def environment(root, header, netlist):
    return dict(os.environ, PYTHONPATH=str(ROOT), SIGNOFF_HEADER=str(header),
                SIGNOFF_NETLIST=str(netlist), SIGNOFF_DIR=str(root / "run"),
                SIGNOFF_CORNER=CORNER, SIGNOFF_VDD="1.8", SIGNOFF_TEMP="25",
                SIGNOFF_YEARS="9.0", SIGNOFF_GR="6.4e-08")


def run_bench(root, variables, *extra, cell=CELL):
    return subprocess.run([sys.executable, "-m", "pidra.checks.envelope_bench", "--cell", cell,
                           "--limits", str(LIMITS), *extra],
                          cwd=root, env=variables, capture_output=True, text=True)


def test_command_without_aged_library(tmp_path):
    root = project(tmp_path, aged=False)
    result = run_bench(root, environment(root, CASES / "envelope_cells.spice",
                                         CASES / "envelope_cells.spice"))
    assert result.returncode == 1
    assert f"no library at build/lib/{CORNER}.lib" in result.stderr
    assert result.stdout == ""


def test_command_with_site_cell_absent(tmp_path):
    root = project(tmp_path)
    result = run_bench(root, environment(root, CASES / "envelope_cells.spice",
                                         CASES / "envelope_cells.spice"))
    assert result.returncode == 1
    assert f"cell {CELL}__sbd_X0_gd is not in build/lib/sites/{CORNER}.lib" in result.stderr
    assert result.stdout == ""


def test_command_with_a_three_state_site_cell_absent(tmp_path):
    root = project(tmp_path, site_text=EBUFN.read_text(), aged_text=EBUFN.read_text())
    result = run_bench(root, environment(root, CASES / "envelope_cells.spice",
                                         CASES / "envelope_cells.spice"), cell=EBUFN_CELL)
    assert result.returncode == 1
    assert f"cell {EBUFN_CELL}__sbd_X0_gd is not in build/lib/sites/{CORNER}.lib" in result.stderr
    assert result.stdout == ""


def test_command_without_environment(tmp_path):
    root = project(tmp_path)
    variables = environment(root, CASES / "envelope_cells.spice", CASES / "envelope_cells.spice")
    del variables["SIGNOFF_GR"]
    result = run_bench(root, variables)
    assert result.returncode == 1
    assert "environment variable SIGNOFF_GR is not set" in result.stderr


# ---------------------------------------------------------------- reading a log
GOOD_LOG = """\
c0_in               =  1.000000e-10
c0_mid              =  1.300000e-10
c0_lower            =  1.200000e-10
c0_upper            =  1.500000e-10
c0_end              =  1.799000e+00
c0_late             =  1.798000e+00
l0_power = 1.000000e-12
envelope bench done
"""


def read_log(tmp_path, monkeypatch, text, returncode=0):
    def fake_run(command, cwd, stdout, stderr, env):
        stdout.write(text)
        return subprocess.CompletedProcess(command, returncode)

    monkeypatch.setattr(bench.subprocess, "run", fake_run)
    library = reader.load_library(SMALL)
    case = bench.Case("c0", "Y", "A", "rise", "fall", {}, 0, 0.05, 0.005, 1e-9)
    leak = bench.LeakageCase("l0", "!A", {"A": False})
    run = bench.SiteRun(reader.Site("X0_gs", "gs", "A", "VGND"), tmp_path / "deck.sp",
                        tmp_path / "deck.log")
    return bench.run_site(run, [case], [leak], library, 1.8)


def test_good_log(tmp_path, monkeypatch):
    run = read_log(tmp_path, monkeypatch, GOOD_LOG)
    assert run.failures == []
    arc = ("Y", "A", "combinational", "")
    assert run.arcs[(arc, "cell_rise", 0)] == pytest.approx(30e-12)
    assert run.arcs[(arc, "rise_transition", 0)] == pytest.approx(30e-12)
    assert run.leakage == {"!A": 1e-12}


@pytest.mark.parametrize("change, message", [
    (("c0_upper            =  1.500000e-10\n",
      "Error: measure  c0_upper  when(WHEN) : out of interval\n"), "no reading c0_upper"),
    (("c0_end              =  1.799000e+00", "c0_end              =  1.200000e+00"), "not settled"),
    (("c0_late             =  1.798000e+00", "c0_late             =  1.700000e+00"), "not settled"),
    (("c0_mid              =  1.300000e-10", "c0_mid              =  nan"), "reading c0_mid"),
    (("envelope bench done\n", ""), "stopped before the end"),
    (("l0_power = 1.000000e-12\n", ""), "leakage when !A: no reading l0_power"),
])
def test_bad_log(tmp_path, monkeypatch, change, message):
    run = read_log(tmp_path, monkeypatch, GOOD_LOG.replace(*change))
    assert any(message in failure for failure in run.failures)


def test_nonzero_exit(tmp_path, monkeypatch):
    run = read_log(tmp_path, monkeypatch, GOOD_LOG, returncode=1)
    assert "ngspice exited with 1" in run.failures


def test_largest_over_side_states(tmp_path, monkeypatch):
    arc = ("Y", "A0", "combinational", "")
    log = ("c0_in = 1.0e-10\nc0_mid = 1.5e-10\nc0_lower = 1.2e-10\nc0_upper = 1.4e-10\n"
           "c0_end = 1.799\nc0_late = 1.798\n"
           "c1_in = 1.0e-10\nc1_mid = 1.3e-10\nc1_lower = 1.1e-10\nc1_upper = 1.6e-10\n"
           "c1_end = 1.799\nc1_late = 1.798\nenvelope bench done\n")
    for order in (log, log.replace("c0_", "cx_").replace("c1_", "c0_").replace("cx_", "c1_")):
        def fake_run(command, cwd, stdout, stderr, env, text=order):
            stdout.write(text)
            return subprocess.CompletedProcess(command, 0)

        monkeypatch.setattr(bench.subprocess, "run", fake_run)
        cases = [bench.Case(f"c{number}", "Y", "A0", "rise", "fall", {"A1": level, "S": False},
                            0, 0.05, 0.005, 1e-9) for number, level in enumerate((False, True))]
        run = bench.SiteRun(reader.Site("X9_gd", "gd", "A0", "Y"), tmp_path / "deck.sp",
                            tmp_path / "deck.log")
        run = bench.run_site(run, cases, [], reader.load_library(SMALL), 1.8)
        assert run.failures == []
        assert run.arcs[(arc, "cell_rise", 0)] == pytest.approx(50e-12)
        assert run.arcs[(arc, "rise_transition", 0)] == pytest.approx(50e-12)


# ---------------------------------------------------------------- arcs keyed by when
def mux_cell(text=None):
    path = MUX
    if text is not None:
        path = Path(text[0]) / "mux.lib"
        path.write_text(MUX.read_text().replace(*text[1:]))
    library = reader.load_library(path)
    return reader.read_cell(library, MUX_CELL), library


def test_when_keyed_arcs_are_found_apart():
    cell, _ = mux_cell()
    negative, positive = ("Y", "S", "combinational", "!A0&A1"), ("Y", "S", "combinational", "A0&!A1")
    assert [arc.key for arc in cell.arcs] == [("Y", "A0", "combinational", ""), negative, positive]
    assert cell.arc(negative).sense == "negative_unate"
    assert cell.arc(negative).tables["cell_rise"].at(0.01, 0.001) == pytest.approx(0.05)
    assert cell.arc(positive).sense == "positive_unate"
    assert cell.arc(positive).tables["cell_rise"].at(0.01, 0.001) == pytest.approx(0.08)


def test_when_keyed_arcs_get_their_own_side_states():
    cell, library = mux_cell()
    cases = bench.transient_cases(cell, [], [(0.05, 0.005), (0.5, 0.05)], library)
    found = {}
    for case in cases:
        found.setdefault((case.related, case.when), set()).add(
            (case.output_edge, case.input_edge, tuple(sorted(case.state.items()))))
    assert found[("S", "!A0&A1")] == {("rise", "fall", (("A0", False), ("A1", True))),
                                      ("fall", "rise", (("A0", False), ("A1", True)))}
    assert found[("S", "A0&!A1")] == {("rise", "rise", (("A0", True), ("A1", False))),
                                      ("fall", "fall", (("A0", True), ("A1", False)))}
    assert found[("A0", "")] == {(edge, other, (("A1", level), ("S", False)))
                                 for edge, other in (("rise", "fall"), ("fall", "rise"))
                                 for level in (False, True)}
    assert len(cases) == 2 * (4 + 2 + 2)


def test_when_that_no_state_satisfies(tmp_path):
    cell, library = mux_cell((tmp_path, 'when : "!A0&A1"', 'when : "A0&A1"'))
    with pytest.raises(BenchError, match="when A0&A1 of S to Y when A0&A1 allows none"):
        bench.transient_cases(cell, [], [(0.05, 0.005)], library)


def test_when_with_a_sense_against_the_function(tmp_path):
    cell, library = mux_cell((tmp_path, '"positive_unate"', '"negative_unate"'))
    with pytest.raises(BenchError, match="S to Y when A0&!A1 is negative_unate, but the "
                                         "function goes the other way"):
        bench.transient_cases(cell, [], [(0.05, 0.005)], library)


def test_when_naming_the_related_pin(tmp_path):
    cell, library = mux_cell((tmp_path, 'when : "A0&!A1"', 'when : "A0&S"'))
    with pytest.raises(BenchError, match=r"names \['S'\], not side inputs"):
        bench.transient_cases(cell, [], [(0.05, 0.005)], library)


# ---------------------------------------------------------------- three-state arcs
def ebufn_cell(name=EBUFN_CELL):
    library = reader.load_library(EBUFN)
    return reader.read_cell(library, name), library


def test_three_state_groups_read():
    cell, _ = ebufn_cell()
    assert cell.three_states == {"Z": "TE_B"}
    assert [arc.key for arc in cell.arcs] == [("Z", "A", "combinational", ""),
                                              ("Z", "TE_B", "three_state_enable", ""),
                                              ("Z", "TE_B", "three_state_disable", "")]
    disable = cell.arc(("Z", "TE_B", "three_state_disable", ""))
    assert set(disable.tables) == set(reader.TABLE_NAMES)
    # one value per slew along the load axis, read between the slews as any table
    assert disable.tables["cell_rise"].at(0.055, 0.002) == pytest.approx(0.0365)
    assert disable.tables["cell_rise"].at(0.055, 0.09) == pytest.approx(0.0365)


def test_three_state_cases():
    cell, library = ebufn_cell()
    slew, load = 0.05, 0.005
    cases = bench.transient_cases(cell, [], [(slew, load)], library)
    found = {(case.timing_type, case.output_edge): (case.input_edge, case.state, case.hold)
             for case in cases}
    assert len(found) == len(cases) == 6
    assert found == {
        ("combinational", "rise"):       ("rise", {"TE_B": False}, None),
        ("combinational", "fall"):       ("fall", {"TE_B": False}, None),
        ("three_state_enable", "rise"):  ("fall", {"A": True}, 0.0),
        ("three_state_enable", "fall"):  ("fall", {"A": False}, 1.0),
        ("three_state_disable", "rise"): ("rise", {"A": False}, 0.5),
        ("three_state_disable", "fall"): ("rise", {"A": True}, 0.5),
    }
    ramp = slew * 1e-9 / 0.6
    for case in cases:
        if case.timing_type == "three_state_disable":
            assert case.window == pytest.approx(bench.RAMP_START + ramp + bench.DISABLE_AFTER)


def test_enable_sense_against_the_edge(tmp_path):
    path = tmp_path / "ebufn.lib"
    path.write_text(EBUFN.read_text().replace(
        '"negative_unate";\n                timing_type : "three_state_enable"',
        '"positive_unate";\n                timing_type : "three_state_enable"'))
    library = reader.load_library(path)
    cell = reader.read_cell(library, EBUFN_CELL)
    with pytest.raises(BenchError, match="is positive_unate, but TE_B falls on that edge"):
        bench.transient_cases(cell, [], [(0.05, 0.005)], library)


def test_three_state_deck(tmp_path):
    cell, library = ebufn_cell()
    cases = bench.transient_cases(cell, [], [(0.05, 0.005)], library)
    corner = bench.Corner(header=tmp_path / "header.spice", netlist=tmp_path / "cells.spice",
                          folder=tmp_path, name=CORNER, vdd=1.8, temp=25.0, years=9.0, gr=6.4e-8)
    deck = tmp_path / "deck.sp"
    bench.write_deck(deck, corner, cell, reader.Site("X0_gs", "gs", "TE_B", "VGND"), "copy",
                     ["A", "TE_B", "VGND", "VNB", "VPB", "VPWR", "Z"], ".subckt copy\n.ends\n",
                     cases, bench.leakage_cases(cell), library, [(0.05, 0.005)])
    lines = deck.read_text().splitlines()
    assert "svhold_z z vhold_z_node vgate_z_node 0 holdswitch" in lines
    blocks = "\n".join(lines).split("destroy all")
    by_case = {case.key: next(block for block in blocks if f"{case.key}_" in block
                              or f"_{case.key}.txt" in block) for case in cases}
    for case in cases:
        block = by_case[case.key]
        if case.timing_type == "three_state_enable":
            assert f"alter vhold_z dc = {case.hold * 1.8!r}" in block
            assert "alter @vgate_z[pulse] = [ 1.0 0.0 1e-11 " in block
            assert f"meas tran {case.key}_start find v(Z) at=2e-11" in block
        elif case.timing_type == "three_state_disable":
            assert "alter vhold_z dc = 0.9" in block
            assert "alter @vgate_z[pulse] = [ 1.0 1.0 1e-11 " in block
            assert f"wrdata deck_{case.key}.txt v(te_b) i(vhold_z)" in block
        else:
            assert "alter @vgate_z[pulse] = [ 0.0 0.0 1e-11 " in block
    leakage = blocks[-1 - len(cell.leakage)]
    assert "option gmin=1e-18" in leakage and "alter @vgate_z[pulse] = [ 0.0 0.0 1e-11 " in leakage


@pytest.mark.parametrize("level, good", [(0.0359, True), (0.0361, False)])
def test_enable_output_off_its_rail_at_the_edge(level, good):
    # 2% of 1.8 V is 0.036 V
    _, library = ebufn_cell()
    case = bench.Case("c0", "Z", "TE_B", "rise", "fall", {"A": True}, 0, 0.05, 0.005, 1e-9,
                      "three_state_enable", "", 0.0)
    readings = {"c0_in": 1e-10, "c0_mid": 1.3e-10, "c0_lower": 1.2e-10, "c0_upper": 1.5e-10,
                "c0_end": 1.799, "c0_late": 1.798, "c0_start": level}
    if good:
        delay, transition = bench.case_values(case, readings.get, Path("deck.sp"), library, 1.8)
        assert delay == pytest.approx(30e-12) and transition == pytest.approx(30e-12)
    else:
        with pytest.raises(BenchError, match="not at 0 V, when the enable edge starts"):
            bench.case_values(case, readings.get, Path("deck.sp"), library, 1.8)


# ---------------------------------------------------------------- three-state comparison
def filled_runs(aged, points):
    """Two site runs that hold each aged table value."""
    runs = [bench.SiteRun(reader.Site(name, name[-2:], "TE_B", "VGND"), Path(f"{name}.sp"),
                          Path(f"{name}.log")) for name in ("X0_gs", "X0_gd")]
    for run in runs:
        for arc in aged.arcs:
            for table_name, table in arc.tables.items():
                for number, (slew, load) in enumerate(points):
                    run.arcs[(arc.key, table_name, number)] = table.at(slew, load) * 1e-9
        run.leakage = {when: value * 1e-9 for when, value in aged.leakage.items()}
    return runs


@pytest.mark.parametrize("first, second", [(66e-12, 64e-12), (64e-12, 66e-12)])
def test_largest_over_sites_of_a_disable_table(first, second):
    aged, library = ebufn_cell()
    site, _ = ebufn_cell(f"{EBUFN_CELL}__sbd_X0_gs")
    points = [(0.05, 0.005)]
    runs = filled_runs(aged, points)
    key = (("Z", "TE_B", "three_state_disable", ""), "cell_rise", 0)
    runs[0].arcs[key], runs[1].arcs[key] = first, second
    arcs, _, (least, _) = bench.compare(aged, [site, site], runs, points, library,
                                        {"arc_error_pct": 5, "arc_error_ps": 2},
                                        {"leakage_pct": 5, "leakage_nw": 2})
    item = next(item for item in arcs if item["timing_type"] == "three_state_disable"
                and item["table"] == "cell_rise")
    table = 0.028 + 0.04 / 0.09 * 0.017
    assert item["table_value"] == pytest.approx(table)
    assert item["simulated"] == pytest.approx(0.066)
    assert item["site"] == ("X0_gs" if first > second else "X0_gd")
    assert item["ratio"] == pytest.approx((0.066 - table) / (0.05 * 0.066))
    assert item["sites"]["X0_gd"]["simulated"] == pytest.approx(second / 1e-9)
    assert least == 1


def test_site_cell_with_an_arc_the_aged_cell_lacks():
    aged, library = ebufn_cell()
    site, _ = ebufn_cell(f"{EBUFN_CELL}__sbd_X0_gs")
    aged.arcs = aged.arcs[:2]
    runs = filled_runs(aged, [(0.05, 0.005)])
    with pytest.raises(BenchError, match=r"has arcs \['TE_B to Z three_state_disable'\] "
                                         "that the aged cell has not"):
        bench.compare(aged, [site, site], runs, [(0.05, 0.005)], library,
                      {"arc_error_pct": 5, "arc_error_ps": 2}, {"leakage_pct": 5, "leakage_nw": 2})


def test_garbled_disable_table():
    library = reader.load_library(CASES / "envelope_ebufn_garbled.lib")
    with pytest.raises(BenchError, match="three_state_disable timing from TE_B fall_transition: "
                                         "values are not rows of numbers of one length"):
        reader.read_cell(library, EBUFN_CELL)


# ---------------------------------------------------------------- disable waveform
def wave(tmp_path, *changes):
    text = WAVE.read_text()
    for old, new in changes:
        assert old in text
        text = text.replace(old, new)
    path = tmp_path / "wave.txt"
    path.write_text(text)
    return path


LAST = " 1.00000000e-09  1.80000000e+00 -1.50000000e-05 "
LATE = " 9.50000000e-10  1.80000000e+00 -1.50000000e-05 "


def test_disable_times_of_a_written_wave():
    # TE_B crosses 0.9 V at 30 ps, the share falls through 0.8 at 40 ps,
    # 0.2 at 70 ps and 0.1 at 75 ps
    delay, transition, enabled = bench.disable_times(WAVE, "te_b", "vhold_z", 1.8, 0.5)
    assert enabled == pytest.approx(-3e-4)
    assert delay == pytest.approx(45e-12)
    assert transition == pytest.approx(30e-12)


@pytest.mark.parametrize("current, good", [("-2.09700000e-05", True), ("-2.10300000e-05", False)])
def test_disable_drift_at_the_settle_limit(tmp_path, current, good):
    # the share moves 0.0199 or 0.0201 over the last 5%, against 0.02
    path = wave(tmp_path, (LAST, LAST.replace("-1.50000000e-05", current)))
    if good:
        assert bench.disable_times(path, "te_b", "vhold_z", 1.8, 0.5)[0] == pytest.approx(45e-12)
    else:
        with pytest.raises(BenchError, match="current share not settled"):
            bench.disable_times(path, "te_b", "vhold_z", 1.8, 0.5)


@pytest.mark.parametrize("current, good", [("-2.98500000e-05", True), ("-3.01500000e-05", False)])
def test_disable_end_at_the_settle_limit(tmp_path, current, good):
    # the share ends at 0.0995 or 0.1005, against 0.1
    path = wave(tmp_path, (LAST, LAST.replace("-1.50000000e-05", current)),
                (LATE, LATE.replace("-1.50000000e-05", current)))
    if good:
        assert bench.disable_times(path, "te_b", "vhold_z", 1.8, 0.5)[0] == pytest.approx(45e-12)
    else:
        with pytest.raises(BenchError, match="current share not settled, 0.1005 at the end"):
            bench.disable_times(path, "te_b", "vhold_z", 1.8, 0.5)


def test_disable_current_that_never_falls(tmp_path):
    path = wave(tmp_path, *[(value, "-2.40000000e-04")
                            for value in ("-6.00000000e-05", "-3.00000000e-05", "-1.50000000e-05")])
    with pytest.raises(BenchError, match="never falls through 0.1"):
        bench.disable_times(path, "te_b", "vhold_z", 1.8, 0.5)


def test_disable_wave_of_another_source(tmp_path):
    with pytest.raises(BenchError, match=r"header is not time v\(te_b\) i\(vhold_y\)"):
        bench.disable_times(WAVE, "te_b", "vhold_y", 1.8, 0.5)
    path = wave(tmp_path, (LAST, " 1.00000000e-09  1.80000000e+00 "))
    with pytest.raises(BenchError, match="line 11: expected 3 finite numbers"):
        bench.disable_times(path, "te_b", "vhold_z", 1.8, 0.5)
    with pytest.raises(BenchError, match="no waveform at"):
        bench.disable_times(tmp_path / "absent.txt", "te_b", "vhold_z", 1.8, 0.5)


def test_disable_case_without_its_wave(tmp_path, monkeypatch):
    def fake_run(command, cwd, stdout, stderr, env):
        stdout.write("envelope bench done\n")
        return subprocess.CompletedProcess(command, 0)

    monkeypatch.setattr(bench.subprocess, "run", fake_run)
    _, library = ebufn_cell()
    case = bench.Case("c0", "Z", "TE_B", "rise", "rise", {"A": False}, 0, 0.05, 0.005, 3e-9,
                      "three_state_disable", "", 0.5)
    stale = tmp_path / "deck_c0.txt"
    stale.write_text(WAVE.read_text())
    run = bench.SiteRun(reader.Site("X0_gs", "gs", "TE_B", "VGND"), tmp_path / "deck.sp",
                        tmp_path / "deck.log")
    run = bench.run_site(run, [case], [], library, 1.8)
    assert run.arcs == {}
    assert any("no waveform at" in failure for failure in run.failures)


# ---------------------------------------------------------------- real run
@pytest.mark.spice
def test_two_points_end_to_end(tmp_path):
    """Committed site and aged libraries of the sample corner."""
    pdk = Path(os.environ["PDK_ROOT"])
    root = project(tmp_path, site_text=(ROOT / "lib" / "sites" / f"{CORNER}.lib").read_text(),
                   aged_text=(ROOT / "lib" / f"{CORNER}.lib").read_text(),
                   early_text=(ROOT / "lib" / f"{CORNER}_early.lib").read_text())
    header = tmp_path / "header.spice"
    header.write_text(f"* {CORNER}\n"
                      f".lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice tt\n"
                      ".temp 25\n.param vdd=1.8\n.param years=9.0\n.param gr=6.4e-08\n")
    netlist = pdk / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"

    result = run_bench(root, environment(root, header, netlist), "--points", "2", "--jobs", "1")
    assert result.returncode == 0, result.stderr
    figures = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line)
        assert match, line
        figures[match.group(1)] = float(match.group(2))
    assert list(figures) == FIGURES
    assert figures["points"] == 2
    assert figures["resistance_ohm"] == pytest.approx(186401.7, abs=0.1)
    for name in ("arc_error_ratio", "leakage_error_ratio", "site_arc_error_ratio",
                 "site_leakage_error_ratio", "early_error_ratio"):
        assert figures[name] <= 1, name

    detail = json.loads((root / "run" / "envelope.json").read_text())
    assert len(detail["arcs"]) == 4 * 2 and len(detail["leakage"]) == 2
    for item in detail["arcs"] + detail["leakage"]:
        assert set(item["sites"]) == {"X0_gs", "X0_gd", "load_gs", "load_vdd", "load_gd"}
        largest = max(own["simulated"] for own in item["sites"].values())
        assert item["simulated"] == largest
        assert item["sites"][item["site"]]["simulated"] == largest
    assert "Rsbd A Y 186401.68" in (root / "run" / f"{CELL}__sbd_X0_gd.sp").read_text()
    assert "Rsbd Y sbd_inv 186401.68" in (root / "run" / f"{CELL}__sbd_load_gd.sp").read_text()
    assert "Rsbd" not in (root / "run" / f"{CELL}__fresh.sp").read_text()
    assert len(detail["early"]) == 4 * 2
    for item in detail["early"]:
        own = [detail_item for detail_item in detail["arcs"]
               if (detail_item["table"], detail_item["slew_ns"], detail_item["load_pf"])
               == (item["table"], item["slew_ns"], item["load_pf"])][0]
        assert item["simulated"] <= min(site["simulated"] for site in own["sites"].values())

    # a second run takes every deck's readings from the first
    again = run_bench(root, environment(root, header, netlist), "--points", "2", "--jobs", "1", "--early")
    assert again.returncode == 0, again.stderr
    assert "kept from an earlier run" in again.stderr
    assert f"early_error_ratio = {figures['early_error_ratio']:.7g}" in again.stdout


def cell_block(text, name):
    """One cell group of a Liberty text, braces matched."""
    start = text.index(f'    cell ("{name}") {{')
    depth, position = 0, text.index("{", start)
    while True:
        depth += {"{": 1, "}": -1}.get(text[position], 0)
        position += 1
        if depth == 0:
            return text[start:position] + "\n"


@pytest.mark.spice
def test_three_state_end_to_end_at_fresh(tmp_path):
    """Fresh ebufn_2 as the aged cell and two site cells, at R = 1e15 Ohm, one point."""
    pdk = Path(os.environ["PDK_ROOT"])
    fresh = (ROOT / "lib" / "tt_025C_1v80.lib").read_text()
    head, block = fresh[:fresh.index('    cell ("')], cell_block(fresh, EBUFN_CELL)
    sites = ["X0_gs", "X1_gd"]
    site_text = head + "".join(block.replace(f'cell ("{EBUFN_CELL}")',
                                             f'cell ("{EBUFN_CELL}__sbd_{site}")')
                               for site in sites) + "}\n"
    root = project(tmp_path, site_text=site_text, aged_text=head + block + "}\n", i0=1.8e-15)
    declared = [line for line in (ROOT / "config" / "sites.csv").read_text().splitlines()
                if line.startswith("#") or line.startswith("cell,")
                or any(line.startswith(f"{EBUFN_CELL},{site},") for site in sites)]
    (root / "config" / "sites.csv").write_text("\n".join(declared) + "\n")
    header = tmp_path / "header.spice"
    header.write_text(f"* {CORNER}\n"
                      f".lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice tt\n"
                      ".temp 25\n.param vdd=1.8\n.param years=0\n.param gr=6.4e-08\n")
    netlist = pdk / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
    variables = dict(environment(root, header, netlist), SIGNOFF_YEARS="0")

    result = run_bench(root, variables, "--points", "1", "--jobs", "1", cell=EBUFN_CELL)
    assert result.returncode == 0, result.stderr
    figures = dict(re.fullmatch(r"(\w+) = (\S+)", line).groups() for line in result.stdout.splitlines())
    assert float(figures["resistance_ohm"]) == pytest.approx(1e15)
    assert int(figures["points"]) == 1
    for name in ("arc_error_ratio", "leakage_error_ratio", "site_arc_error_ratio",
                 "site_leakage_error_ratio"):
        assert float(figures[name]) <= 1, name
    detail = json.loads((root / "run" / "envelope.json").read_text())
    kinds = {(item["timing_type"], item["table"]) for item in detail["arcs"]}
    assert len(kinds) == len(detail["arcs"]) == 12
    assert len(detail["leakage"]) == 4


# ---------------------------------------------------------------- early tables
LIMIT_TABLE = reader.read_settings(LIMITS, "limits", ["arc_error_pct", "arc_error_ps"])
FLOOR = LIMIT_TABLE["arc_error_ps"] * 1e-12


@pytest.mark.parametrize("order", [("X0_gs", "fresh"), ("fresh", "X0_gs")])
def test_smallest_over_sites_and_fresh_in_both_orders(order):
    values = {"X0_gs": 30e-12, "fresh": -2e-12}
    assert bench.smallest_over_sites({name: values[name] for name in order}) == (-2e-12, "fresh")


def early_runs(cell, point, offset, order):
    """A site run and a fresh run whose smallest lies `offset` s from the table at one point."""
    runs = {}
    for name in ("X0_gs", "fresh"):
        run = bench.SiteRun(reader.Site(name, "gs", "A", "VGND"), Path(f"{name}.sp"), Path(f"{name}.log"))
        for arc in cell.arcs:
            for table_name, table in arc.tables.items():
                value = table.at(*point) * 1e-9 + offset
                run.arcs[(arc.key, table_name, 0)] = value if name == "X0_gs" else value + 5e-12
        runs[name] = run
    return [runs[name] for name in order]


@pytest.mark.parametrize("order", [("X0_gs", "fresh"), ("fresh", "X0_gs")])
@pytest.mark.parametrize("offset, within", [(0.999 * FLOOR, True), (1.001 * FLOOR, False)])
def test_early_table_just_inside_and_just_past_its_bound(order, offset, within):
    # the table's delays lie near 20 ps, so the 2 ps floor is the bound
    library = reader.load_library(SMALL)
    cell = reader.read_cell(library, f"{CELL}__sbd_X0_gs")
    point = (0.055, 0.0055)
    items = bench.compare_early(cell, cell, early_runs(cell, point, offset, order), [point], library,
                                LIMIT_TABLE)
    worst = max(items, key=lambda item: item["ratio"])
    assert (worst["ratio"] <= 1) == within
    assert worst["site"] == "X0_gs"
    assert len(items) == sum(len(arc.tables) for arc in cell.arcs)


def test_early_cell_with_other_tables_fails():
    library = reader.load_library(SMALL)
    aged = reader.read_cell(library, f"{CELL}__sbd_X0_gs")
    early = reader.read_cell(library, f"{CELL}__sbd_X0_gs")
    del early.arcs[0].tables["cell_fall"]
    with pytest.raises(BenchError, match="differ in the tables of"):
        bench.compare_early(early, aged, early_runs(aged, (0.055, 0.0055), 0.0, ("X0_gs", "fresh")),
                            [(0.055, 0.0055)], library, LIMIT_TABLE)


def test_early_point_missing_from_a_run_fails():
    library = reader.load_library(SMALL)
    cell = reader.read_cell(library, f"{CELL}__sbd_X0_gs")
    runs = early_runs(cell, (0.055, 0.0055), 0.0, ("X0_gs", "fresh"))
    runs[1].arcs.clear()
    with pytest.raises(BenchError, match=r"no simulated .* for \['fresh'\]"):
        bench.compare_early(cell, cell, runs, [(0.055, 0.0055)], library, LIMIT_TABLE)


def test_garbled_kept_readings_fail(tmp_path):
    library = reader.load_library(SMALL)
    deck, header = tmp_path / "deck.sp", tmp_path / "header.spice"
    deck.write_text("* deck\n")
    header.write_text("* header\n")
    run = bench.SiteRun(reader.Site("X0_gs", "gs", "A", "VGND"), deck, tmp_path / "deck.log")
    kept = tmp_path / "kept"
    kept.mkdir()
    (kept / f"{bench.run_key(deck, header, library, 1.8)}.json").write_text('{"arcs": [{"arc": 1}]')
    with pytest.raises(BenchError, match="cannot be read"):
        bench.kept_run(run, [], [], library, 1.8, header, kept)


def test_kept_readings_follow_the_deck_and_the_header(tmp_path):
    library = reader.load_library(SMALL)
    deck, header = tmp_path / "deck.sp", tmp_path / "header.spice"
    deck.write_text(f".include {header}\n* deck\n")
    header.write_text("* header\n")
    first = bench.run_key(deck, header, library, 1.8)
    moved = tmp_path / "other.spice"
    moved.write_text("* header\n")
    deck.write_text(f".include {moved}\n* deck\n")
    assert bench.run_key(deck, moved, library, 1.8) == first
    moved.write_text("* header of another corner\n")
    assert bench.run_key(deck, moved, library, 1.8) != first
    assert bench.run_key(deck, header, library, 1.62) != bench.run_key(deck, header, library, 1.8)
