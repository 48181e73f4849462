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
from pidra.checks.envelope_bench import BenchError

ROOT    = Path(__file__).parent.parent
CASES   = Path(__file__).parent / "cases"
LIMITS  = ROOT / "signoff" / "sky130_aged.limits.toml"
CHECKS  = ROOT / "config" / "checks.toml"
CELL    = "sky130_fd_sc_hd__inv_4"
CORNER  = "tt_025C_1v80_gr6p4_9y"
SMALL   = CASES / "envelope_site_library.lib"
FIGURES = ["arc_error_ratio", "leakage_error_ratio", "site_arc_error_ratio",
           "site_leakage_error_ratio", "points", "resistance_ohm"]


def arc_limits():
    limits = bench.read_settings(LIMITS, "limits", ["arc_error_pct", "arc_error_ps"])
    return limits["arc_error_pct"] / 100, limits["arc_error_ps"] * 1e-12


# ---------------------------------------------------------------- resistance
def test_resistance_at_sample_corner():
    # t = 9 * 365.25 * 86400 s = 284018400 s, t * GR = 18.1771776
    # exp(-18.1771776) = 1.27571e-8, Vdd / I0 = 1.8 / 1.231898e-13 = 1.461160e13 Ohm
    # R = 1.461160e13 * 1.27571e-8 = 186401.7 Ohm
    resistance = bench.breakdown_resistance(1.8, 1.231898e-13, 9.0, 6.4e-8)
    assert resistance == pytest.approx(186401.7, abs=0.1)


# ---------------------------------------------------------------- ratio
def test_ratio_on_the_percentage_side():
    share, floor = arc_limits()
    simulated = 100e-12
    bound = share * simulated
    assert bound > floor
    assert 1 < bench.error_ratio(simulated + 1.001 * bound, simulated, share, floor) < 1.01
    assert 0.99 < bench.error_ratio(simulated - 0.999 * bound, simulated, share, floor) < 1


def test_ratio_on_the_floor_side():
    share, floor = arc_limits()
    simulated = 10e-12
    assert share * simulated < floor
    assert 1 < bench.error_ratio(simulated - 1.001 * floor, simulated, share, floor) < 1.01
    assert 0.99 < bench.error_ratio(simulated + 0.999 * floor, simulated, share, floor) < 1


def test_ratio_of_a_negative_delay_uses_its_size():
    share, floor = arc_limits()
    simulated = -200e-12
    bound = share * abs(simulated)
    assert bench.error_ratio(simulated + 0.5 * bound, simulated, share, floor) == pytest.approx(0.5)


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
    settings = bench.read_settings(CHECKS, "envelope", ["points", "seed"])
    assert settings["points"] >= 8
    first = bench.choose_points(INDEX_1, INDEX_2, settings["points"], settings["seed"])
    second = bench.choose_points(INDEX_1, INDEX_2, settings["points"], settings["seed"])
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
    assert bench.choose_points(INDEX_1, INDEX_2, 10, 1) != bench.choose_points(INDEX_1, INDEX_2, 10, 2)


# ---------------------------------------------------------------- side states
def test_side_states_of_nand3():
    tree = bench.parse_function("!(A&B&C)")
    for pin in "ABC":
        others = {name: True for name in "ABC" if name != pin}
        assert bench.side_states(tree, pin) == [(others, "negative")]


def test_side_states_of_mux2i():
    tree = bench.parse_function("!((A0&!S)|(A1&S))")
    assert bench.side_states(tree, "A0") == [({"A1": False, "S": False}, "negative"),
                                             ({"A1": True, "S": False}, "negative")]
    assert bench.side_states(tree, "A1") == [({"A0": False, "S": True}, "negative"),
                                             ({"A0": True, "S": True}, "negative")]
    assert bench.side_states(tree, "S") == [({"A0": False, "A1": True}, "negative"),
                                            ({"A0": True, "A1": False}, "positive")]


@pytest.mark.parametrize("text, truth", [
    ("A' + A B",      lambda a, b: (not a) or (a and b)),
    ("(A^B)' | !A*B", lambda a, b: (a == b) or ((not a) and b)),
    ("!(A & B) + 0",  lambda a, b: not (a and b)),
])
def test_function_operators(text, truth):
    tree = bench.parse_function(text)
    for a in (False, True):
        for b in (False, True):
            assert bench.evaluate(tree, {"A": a, "B": b}) == truth(a, b)


def test_xor_binds_before_and():
    tree = bench.parse_function("A&B^C")
    assert bench.evaluate(tree, {"A": True, "B": True, "C": True}) is False
    assert bench.evaluate(tree, {"A": False, "B": True, "C": False}) is False


@pytest.mark.parametrize("text", ["(A&B", "A&", "A$B"])
def test_garbled_function(text):
    with pytest.raises(BenchError, match="function"):
        bench.parse_function(text)


def test_when_names_one_state():
    assert bench.when_state("!A&B", ["A", "B"]) == {"A": False, "B": True}
    with pytest.raises(BenchError, match="2 input states"):
        bench.when_state("A", ["A", "B"])


# ---------------------------------------------------------------- subcircuit copy
def test_site_subcircuit_places_the_resistor_inside():
    text = (CASES / "envelope_cells.spice").read_text()
    ports, copy = bench.site_subcircuit(text, "sky130_fd_sc_hd__nand3_1",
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
    text = bench.read_netlist(top)
    ports, _ = bench.site_subcircuit(text, "sky130_fd_sc_hd__nand3_1", "copy", "B", "a_193_47#", 1e5)
    assert ports == ["A", "B", "C", "VGND", "VNB", "VPB", "VPWR", "Y"]


def test_netlist_with_a_missing_include_fails(tmp_path):
    top = tmp_path / "top.spice"
    top.write_text(".include absent.spice\n")
    with pytest.raises(bench.BenchError, match="absent.spice cannot be read"):
        bench.read_netlist(top)


def test_site_subcircuit_refuses_a_foreign_net():
    text = (CASES / "envelope_cells.spice").read_text()
    with pytest.raises(BenchError, match="a_109_47# is not in subcircuit sky130_fd_sc_hd__inv_4"):
        bench.site_subcircuit(text, "sky130_fd_sc_hd__inv_4", "copy", "A", "a_109_47#", 1e5)
    with pytest.raises(BenchError, match="no subcircuit nokit_inv"):
        bench.site_subcircuit(text, "nokit_inv", "copy", "A", "Y", 1e5)


# ---------------------------------------------------------------- bad inputs
def test_garbled_sites_line():
    with pytest.raises(BenchError, match=r"envelope_sites_garbled.csv line 6: expected 6 fields"):
        bench.read_sites(CASES / "envelope_sites_garbled.csv", CELL)


def test_sites_of_an_undeclared_cell():
    with pytest.raises(BenchError, match="declares no site of nokit_inv"):
        bench.read_sites(ROOT / "config" / "sites.csv", "nokit_inv")


def test_i0_that_is_not_a_number():
    with pytest.raises(BenchError, match="i0 is not a positive number: '1.231898e-13 A'"):
        bench.read_i0(CASES / "envelope_i0_text.json")


def test_missing_limit_key():
    with pytest.raises(BenchError, match=r"\[limits\] has no key arc_error_ps"):
        bench.read_settings(CASES / "envelope_limits_missing.toml", "limits",
                            ["arc_error_pct", "arc_error_ps"])


def test_missing_library_file(tmp_path):
    with pytest.raises(BenchError, match="no library at"):
        bench.load_library(tmp_path / f"{CORNER}.lib")


def test_cell_absent_from_site_library():
    library = bench.load_library(SMALL)
    with pytest.raises(BenchError, match=f"cell {CELL}__sbd_X0_gd is not in"):
        bench.read_cell(library, f"{CELL}__sbd_X0_gd")


def test_small_library_reads():
    library = bench.load_library(SMALL)
    cell = bench.read_cell(library, f"{CELL}__sbd_X0_gs")
    assert library.time_scale == 1e-9 and library.capacity_scale == 1e-12
    assert library.power_scale == 1e-9
    assert cell.supplies == {"VGND": 0.0, "VNB": 0.0, "VPB": 1.0, "VPWR": 1.0}
    assert cell.leakage == {"!A": 0.0009, "A": 17381.8}
    assert bench.common_grid([cell]) == ((0.01, 0.1, 1.0), (0.001, 0.01, 0.1))
    assert cell.arcs[0].tables["cell_fall"].at(0.055, 0.0055) == pytest.approx(0.0235)


def project(tmp_path, aged=True, site_text=None, aged_text=None):
    """A project root with the bench's inputs and no simulation behind them."""
    (tmp_path / "config").mkdir()
    shutil.copy(CHECKS, tmp_path / "config")
    shutil.copy(ROOT / "config" / "sites.csv", tmp_path / "config")
    (tmp_path / "build" / "ageing").mkdir(parents=True)
    (tmp_path / "build" / "ageing" / "i0.json").write_text('{"i0": 1.231898e-13, "vdd": 1.8}')
    (tmp_path / "build" / "lib" / "sites").mkdir(parents=True)
    site_text = site_text if site_text is not None else SMALL.read_text()
    (tmp_path / "build" / "lib" / "sites" / f"{CORNER}.lib").write_text(site_text)
    if aged and aged_text is None:
        aged_text = site_text.replace(f'"{CELL}__sbd_X0_gd"', f'"{CELL}"')
        if aged_text == site_text:
            aged_text = site_text.replace(f'"{CELL}__sbd_X0_gs"', f'"{CELL}"')
    if aged:
        (tmp_path / "build" / "lib" / f"{CORNER}.lib").write_text(aged_text)
    return tmp_path


def environment(root, header, netlist):
    return dict(os.environ, PYTHONPATH=str(ROOT), SIGNOFF_HEADER=str(header),
                SIGNOFF_NETLIST=str(netlist), SIGNOFF_DIR=str(root / "run"),
                SIGNOFF_CORNER=CORNER, SIGNOFF_VDD="1.8", SIGNOFF_TEMP="25",
                SIGNOFF_YEARS="9.0", SIGNOFF_GR="6.4e-08")


def run_bench(root, variables, *extra):
    return subprocess.run([sys.executable, "-m", "pidra.checks.envelope_bench", "--cell", CELL,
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
    library = bench.load_library(SMALL)
    case = bench.Case("c0", "Y", "A", "rise", "fall", {}, 0, 0.05, 0.005, 1e-9)
    leak = bench.LeakageCase("l0", "!A", {"A": False})
    run = bench.SiteRun(bench.Site("X0_gs", "gs", "A", "VGND"), tmp_path / "deck.sp",
                        tmp_path / "deck.log")
    return bench.run_site(run, [case], [leak], library, 1.8)


def test_good_log(tmp_path, monkeypatch):
    run = read_log(tmp_path, monkeypatch, GOOD_LOG)
    assert run.failures == []
    assert run.arcs[("Y", "A", "cell_rise", 0)] == pytest.approx(30e-12)
    assert run.arcs[("Y", "A", "rise_transition", 0)] == pytest.approx(30e-12)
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


# ---------------------------------------------------------------- real run
@pytest.mark.spice
def test_two_points_end_to_end(tmp_path):
    """Committed site and aged libraries of the sample corner."""
    pdk = Path(os.environ["PDK_ROOT"])
    root = project(tmp_path, site_text=(ROOT / "lib" / "sites" / f"{CORNER}.lib").read_text(),
                   aged_text=(ROOT / "lib" / f"{CORNER}.lib").read_text())
    header = tmp_path / "header.spice"
    header.write_text(f"* {CORNER}\n"
                      f".lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice tt\n"
                      ".temp 25\n.param vdd=1.8\n.param years=9.0\n.param gr=6.4e-08\n")
    netlist = pdk / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"

    result = run_bench(root, environment(root, header, netlist), "--points", "2")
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
                 "site_leakage_error_ratio"):
        assert figures[name] <= 1, name

    detail = json.loads((root / "run" / "envelope.json").read_text())
    assert len(detail["arcs"]) == 4 * 2 and len(detail["leakage"]) == 2
    for item in detail["arcs"] + detail["leakage"]:
        assert set(item["sites"]) == {"X0_gs", "X0_gd"}
        largest = max(own["simulated"] for own in item["sites"].values())
        assert item["simulated"] == largest
        assert item["sites"][item["site"]]["simulated"] == largest
    assert "Rsbd A Y 186401.68" in (root / "run" / f"{CELL}__sbd_X0_gd.sp").read_text()
