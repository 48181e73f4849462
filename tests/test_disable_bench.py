# ----------------------------------------------------------------------------
# test_disable_bench.py : disable bench parts and one short run
# ----------------------------------------------------------------------------
import dataclasses
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from pidra.checks import disable_bench as bench
from pidra.checks.reader import (BenchError, Table, choose_points, error_ratio, load_library,
                                 read_settings)

ROOT     = Path(__file__).parent.parent
CASES    = Path(__file__).parent / "cases"
CELL     = "sky130_fd_sc_hd__ebufn_2"
LIBRARY  = CASES / "disable_library.lib"
SETTINGS = CASES / "disable_checks.toml"
LIMITS   = ROOT / "signoff" / "sky130_fresh.limits.toml"
FIGURES  = ["disable_error_ratio", "disable_points", "disable_second_ratio"]


def case_view(path=LIBRARY):
    return bench.read_disable(load_library(path), CELL)


# ---------------------------------------------------------------- reading
def test_disable_groups_read():
    view = case_view()
    assert (view.output, view.related, view.enabled) == ("Z", "TE_B", False)
    assert view.states == {"cell_rise": {"A": False}, "cell_fall": {"A": True}}
    assert view.supplies == {"VGND": 0.0, "VNB": 0.0, "VPB": 1.0, "VPWR": 1.0}
    assert view.tables["cell_rise"].at(0.005, 0.0025) == pytest.approx(0.02779251)
    assert view.tables["cell_fall"].at(0.005, 0.14) == pytest.approx(0.03478543)
    assert view.tables["cell_fall"].at(1.6, 0.0025) == pytest.approx(-0.1175013)


def test_missing_library(tmp_path):
    with pytest.raises(BenchError, match="no library at"):
        load_library(tmp_path / "tt_025C_1v80.lib")


def test_garbled_library():
    with pytest.raises(BenchError, match="disable_garbled.lib does not parse"):
        load_library(CASES / "disable_garbled.lib")


def test_missing_disable_group():
    with pytest.raises(BenchError, match="has 0 three_state_disable timing groups"):
        case_view(CASES / "disable_no_group.lib")


def test_cell_absent():
    with pytest.raises(BenchError, match="cell nokit_ebufn is not in"):
        bench.read_disable(load_library(LIBRARY), "nokit_ebufn")


def test_missing_setting():
    with pytest.raises(BenchError, match=r"\[disable\] has no key second_share"):
        bench.read_disable_settings(CASES / "disable_checks_missing.toml")


# ---------------------------------------------------------------- points
def test_points_off_the_grid_with_both_end_intervals():
    settings = bench.read_disable_settings(SETTINGS)
    table = case_view().tables["cell_rise"]
    points = choose_points(table.index_1, table.index_2, settings["points"], settings["seed"])
    assert len(points) == settings["points"] == 10
    intervals = set()
    for slew, load in points:
        i = next(n for n, pair in enumerate(zip(table.index_1, table.index_1[1:]))
                 if pair[0] < slew < pair[1])
        j = next(n for n, pair in enumerate(zip(table.index_2, table.index_2[1:]))
                 if pair[0] < load < pair[1])
        intervals.add((i, j))
    last_1, last_2 = len(table.index_1) - 2, len(table.index_2) - 2
    assert {(0, 0), (last_1, last_2), (0, last_2), (last_1, 0)} <= intervals


def test_second_point_outside_the_grid():
    settings = dict(bench.read_disable_settings(SETTINGS), second_slew_ns=2.0)
    with pytest.raises(BenchError, match="outside the grid of cell_rise"):
        bench.second_point(settings, case_view(), load_library(LIBRARY))


# ---------------------------------------------------------------- direct comparison
def arc_limits():
    limits = read_settings(LIMITS, "limits", ["arc_error_pct", "arc_error_ps"])
    return limits["arc_error_pct"] / 100, limits["arc_error_ps"] * 1e-12


@pytest.mark.parametrize("simulated", [100e-12, -100e-12, 20e-12])
def test_direct_point_just_past_and_just_inside(simulated):
    share, floor = arc_limits()
    bound = max(share * abs(simulated), floor)
    assert 1 < error_ratio(simulated + 1.001 * bound, simulated, share, floor) < 1.01
    assert 0.99 < error_ratio(simulated - 0.999 * bound, simulated, share, floor) < 1


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_in_both_orders(order):
    items = [{"table": "cell_rise", "ratio": 0.4}, {"table": "cell_fall", "ratio": 0.9}]
    assert bench.worst([items[number] for number in order])["table"] == "cell_fall"


def test_direct_worst_and_least_points():
    view = case_view()
    library = load_library(LIBRARY)
    points = {"cell_rise": [(0.05, 0.003), (0.3, 0.05)], "cell_fall": [(0.05, 0.003)]}
    rise = view.tables["cell_rise"].at(0.3, 0.05) * 1e-9
    fall = view.tables["cell_fall"].at(0.05, 0.003) * 1e-9
    delays = {"cell_rise": [(view.tables["cell_rise"].at(0.05, 0.003) * 1e-9, -3e-4),
                            (rise * 1.08, -3e-4)],
              "cell_fall": [(fall * 1.03, 1e-4)]}
    items = bench.compare_direct(view, points, delays, library, *arc_limits())
    assert [item["table"] for item in items] == ["cell_rise", "cell_rise", "cell_fall"]
    assert bench.worst(items)["slew_ns"] == pytest.approx(0.3)


# ---------------------------------------------------------------- waveforms
def test_delay_of_a_signed_current():
    # TE_B crosses 0.9 V at 30 ps; the share falls from 0.5 at 40 ps to 0 at 60 ps,
    # so it passes 0.1 at 56 ps, and ends at -0.033 with the current the other way
    delay, enabled = bench.disable_delay(CASES / "disable_wave.txt", "te_b", 1.8, 0.5)
    assert enabled == pytest.approx(-3e-4)
    assert delay == pytest.approx(26e-12)


def test_current_that_comes_back_is_not_settled(tmp_path):
    wave = tmp_path / "wave.txt"
    wave.write_text((CASES / "disable_wave.txt").read_text()
                    .replace("1.80000000e+00  1.00000000e-05", "1.80000000e+00 -1.50000000e-04"))
    with pytest.raises(BenchError, match="not settled"):
        bench.disable_delay(wave, "te_b", 1.8, 0.5)


def test_garbled_waveform():
    with pytest.raises(BenchError, match="disable_wave_garbled.txt line 5: expected 3 finite"):
        bench.disable_delay(CASES / "disable_wave_garbled.txt", "te_b", 1.8, 0.5)


def test_waveform_of_another_net():
    with pytest.raises(BenchError, match=r"header is not time v\(en_held\) i\(vhold\)"):
        bench.disable_delay(CASES / "disable_wave.txt", "en", 1.8, 0.5)


# ---------------------------------------------------------------- second comparison
def test_second_estimate_by_hand():
    # Z held at 1.646 V against 50 kOhm to ground: the driver is 0.154 / 1.646 of R,
    # and 0.334 / 1.466 of R at 1.466 V, so g = 0.09356 / 0.22783 = 0.41066.
    # tau = 50 kOhm * 8 fF = 400 ps, ln(1.646 / 1.466) = 0.115812, relax 46.325 ps.
    result = bench.second_estimate(30e-12, 60e-12, 1.646, 5e-15, 3e-15, 83.333e-12, 1.8, True, 0.3)
    assert result["conductance_share"] == pytest.approx(0.41066, abs=1e-5)
    assert result["relax"] == pytest.approx(46.325e-12, abs=0.001e-12)
    assert result["estimate"] == pytest.approx(13.675e-12, abs=0.001e-12)
    assert result["later_allowance"] == pytest.approx(0.3 * 46.325e-12, abs=0.001e-12)
    assert result["earlier_allowance"] == pytest.approx(0.31066 * 83.333e-12, abs=0.001e-12)


@pytest.mark.parametrize("driven, settled", [(True, 1.646), (False, 0.0503)])
def test_second_just_past_and_just_inside_each_allowance(driven, settled):
    arguments = (60e-12, settled, 4e-15, 3e-15, 83.333e-12, 1.8, driven, 0.3)
    base = bench.second_estimate(0.0, *arguments)
    estimate, later, earlier = base["estimate"], base["later_allowance"], base["earlier_allowance"]
    ratio = lambda table: bench.second_estimate(table, *arguments)["ratio"]
    assert 1 < ratio(estimate - 1.001 * later) < 1.01
    assert 0.99 < ratio(estimate - 0.999 * later) < 1
    assert 1 < ratio(estimate + 1.001 * earlier) < 1.01
    assert 0.99 < ratio(estimate + 0.999 * earlier) < 1


# ---------------------------------------------------------------- command
def environment(root, header=SETTINGS, netlist=SETTINGS):
    return dict(os.environ, PYTHONPATH=str(ROOT), SIGNOFF_HEADER=str(header),
                SIGNOFF_NETLIST=str(netlist), SIGNOFF_DIR=str(root / "run"),
                SIGNOFF_CORNER="tt_025C_1v80", SIGNOFF_VDD="1.8", SIGNOFF_TEMP="25")


def run_bench(root, variables, library=LIBRARY, settings=SETTINGS, *extra):
    return subprocess.run([sys.executable, "-m", "pidra.checks.disable_bench", "--cell", CELL,
                           "--library", str(library), "--limits", str(LIMITS),
                           "--settings", str(settings), *extra],
                          cwd=root, env=variables, capture_output=True, text=True)


def test_command_without_environment(tmp_path):
    variables = environment(tmp_path)
    del variables["SIGNOFF_TEMP"]
    result = run_bench(tmp_path, variables)
    assert result.returncode == 1
    assert "environment variable SIGNOFF_TEMP is not set" in result.stderr
    assert result.stdout == ""


def test_command_without_library(tmp_path):
    result = run_bench(tmp_path, environment(tmp_path), library=tmp_path / "absent.lib")
    assert result.returncode == 1
    assert "no library at" in result.stderr
    assert result.stdout == ""


# ---------------------------------------------------------------- short run
@pytest.fixture(scope="module")
def short_run(tmp_path_factory):
    """Two points per table and the second simulation, against the kit's netlist."""
    root = tmp_path_factory.mktemp("disable")
    pdk = Path(os.environ["PDK_ROOT"])
    header = root / "header.spice"
    header.write_text("* tt_025C_1v80\n"
                      f".lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice tt\n"
                      ".temp 25\n.param vdd=1.8\n")
    netlist = root / "netlist.spice"
    netlist.write_text(f".include {pdk}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice\n")
    settings = root / "checks.toml"
    settings.write_text(SETTINGS.read_text().replace("points         = 10", "points         = 2"))
    result = run_bench(root, environment(root, header, netlist), LIBRARY, settings, "--jobs", "1")
    return root, result


@pytest.mark.spice
@pytest.mark.xdist_group("disable_short_run")
def test_short_run(short_run):
    root, result = short_run
    assert result.returncode == 0, result.stderr
    figures = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line)
        assert match, line
        figures[match.group(1)] = float(match.group(2))
    assert list(figures) == FIGURES
    assert figures["disable_points"] == 2
    assert figures["disable_error_ratio"] <= 1
    assert figures["disable_second_ratio"] <= 1

    detail = json.loads((root / "run" / "disable.json").read_text())
    assert [item["table"] for item in detail["points"]] == ["cell_rise"] * 2 + ["cell_fall"] * 2
    second = {item["table"]: item for item in detail["second"]}
    # the rise arc starts from Z low and is pulled up, the fall arc the other way
    assert second["cell_rise"]["settled_v"] < 0.18 and second["cell_fall"]["settled_v"] > 1.62
    assert 3e-15 < second["cell_rise"]["capacity_f"] < 8e-15


def faulty(view, fault):
    tables = dict(view.tables)
    doubled = {name: Table(table.index_1, table.index_2, 2 * table.values)
               for name, table in tables.items()}
    if fault == "both doubled":
        tables = doubled
    elif fault == "rise doubled":
        tables["cell_rise"] = doubled["cell_rise"]
    elif fault == "fall doubled":
        tables["cell_fall"] = doubled["cell_fall"]
    elif fault == "swapped":
        tables = {"cell_rise": tables["cell_fall"], "cell_fall": tables["cell_rise"]}
    return dataclasses.replace(view, tables=tables)


@pytest.mark.spice
@pytest.mark.xdist_group("disable_short_run")
@pytest.mark.parametrize("fault", ["none", "both doubled", "rise doubled", "fall doubled",
                                   "swapped"])
def test_second_simulation_catches_faults(short_run, fault):
    root, result = short_run
    assert result.returncode == 0, result.stderr
    detail = json.loads((root / "run" / "disable.json").read_text())
    readings = {item["table"]: (item["crossing_ns"] * 1e-9, item["settled_v"], item["capacity_f"])
                for item in detail["second"]}
    library = load_library(LIBRARY)
    settings = bench.read_disable_settings(SETTINGS)
    view = faulty(case_view(), fault)
    items = bench.compare_second(view, readings, bench.second_point(settings, view, library),
                                 library, 1.8, settings["second_share"])
    ratio = bench.worst(items)["ratio"]
    assert math.isfinite(ratio)
    if fault == "none":
        assert ratio <= 1
    else:
        assert ratio > 1
