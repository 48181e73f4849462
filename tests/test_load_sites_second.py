# ----------------------------------------------------------------------------
# test_load_sites_second.py : load sites against broken receivers in ngspice
# ----------------------------------------------------------------------------
import functools
import math
import os
import re
import subprocess

import pytest

from pidra import kit, netlist, sites
from pidra.checks.reader import read_settings

INV  = "sky130_fd_sc_hd__inv_4"
NAND = "sky130_fd_sc_hd__nand3_1"

# The driver is nand3_1 entered at A with B and C high. Its three-device
# pull-down is the weakest here, so the resistor moves its delay the most.
DRIVER = NAND

OHMS      = 67901.68      # tt_025C_1v80_gr6p4_9p5y
SLEW      = 0.1e-9        # s, 0 to 100% in SLEW / 0.6
LOAD      = 5e-15         # F, on the receiver's output
RISE_AT   = 0.1e-9        # s
FALL_AT   = 1.6e-9        # s
STOP      = 3e-9          # s
STEP      = 0.5e-12       # s

EDGES = ("rise", "fall")
SHARE = read_settings(kit.CONFIG / "checks.toml", "load_sites", ["second_pct"])["second_pct"] / 100

# ------------------------------------------------------------ circuits
# Each receiver's Rsbd is placed between its port nets, outside the kit cell.
RECEIVERS = {
    "inv_4":         f"Xreceiver y 0 0 vpwr vpwr out {INV}",
    "inv_4 X0_gs":   f"Xreceiver y 0 0 vpwr vpwr out {INV}\nRsbd y 0 {OHMS!r}",
    "inv_4 X0_gd":   f"Xreceiver y 0 0 vpwr vpwr out {INV}\nRsbd y out {OHMS!r}",
    "nand3_1 !B":    f"Xreceiver y 0 vpwr 0 0 vpwr vpwr out {NAND}",
    "nand3_1 X3_gd": f"Xreceiver y 0 vpwr 0 0 vpwr vpwr out {NAND}\nRsbd y out {OHMS!r}",
}

# Every comparison comes out of one deck, because loading the kit's models
# costs ngspice several seconds, far more than the transient. The tests share
# an xdist group so that the deck runs once, on one worker.
BENCHES = {
    "gs_site":    ("load_gs",  "inv_4"),
    "gd_site":    ("load_gd",  "inv_4"),
    "vdd_site":   ("load_vdd", "nand3_1 !B"),
    "gs_broken":  (None,       "inv_4 X0_gs"),
    "gd_broken":  (None,       "inv_4 X0_gd"),
    "vdd_broken": (None,       "nand3_1 X3_gd"),
}


def load_site_netlist(folder, load):
    cell = netlist.read_subckt(DRIVER)
    rows = [site for site in sites.read_sites_csv(kit.CONFIG / "sites.csv")
            if site.cell == DRIVER and site.name == load]
    assert len(rows) == 1, f"config/sites.csv lists {load} of {DRIVER} {len(rows)} times"
    path = folder / f"{netlist.site_cell_name(DRIVER, load)}.sp"
    return netlist.write_site_netlist(cell, rows[0], OHMS, path, None)


# ------------------------------------------------------------ simulation
def delays(folder, name, benches):
    """Driver delay of each bench on both input edges, in s.

    Every bench is a subcircuit on the shared input and supply, so all of them
    are solved on the same time steps."""
    includes, lines, measures = [], [], []
    for bench, (load, receiver) in benches.items():
        driver = DRIVER
        if load:
            includes.append(f".include {load_site_netlist(folder, load)}")
            driver = netlist.site_cell_name(DRIVER, load)
        lines += [f".subckt bench_{bench} a vpwr",
                  f"Xdriver a vpwr vpwr 0 0 vpwr vpwr y {driver}",
                  RECEIVERS[receiver],
                  f"Cload out 0 {LOAD!r}",
                  ".ends",
                  f"X{bench} a vpwr bench_{bench}"]
        measures += [f"meas tran {bench}_rise trig v(a) val=0.9 rise=1 targ v(x{bench}.y) val=0.9 fall=1",
                     f"meas tran {bench}_fall trig v(a) val=0.9 fall=1 targ v(x{bench}.y) val=0.9 rise=1"]

    ramp = SLEW / 0.6
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join([
        f"* load sites against broken receivers: {name}",
        f".lib {kit.model_lib()} tt",
        f".include {kit.cell_spice()}",
        *includes,
        ".temp 25",
        "Vdd vpwr 0 1.8",
        f"Va a 0 pulse(0 1.8 {RISE_AT!r} {ramp!r} {ramp!r} {FALL_AT - RISE_AT - ramp!r} 1)",
        *lines,
        ".control",
        "set num_threads=1",
        f"tran {STEP!r} {STOP!r}",
        *measures,
        ".endc",
        ".end",
        ""]))

    # -n keeps a .spiceinit in the folder or the home directory out of the deck
    result = subprocess.run(["ngspice", "-n", "-b", deck.name], cwd=folder, capture_output=True,
                            text=True, env=dict(os.environ, OMP_NUM_THREADS="1"))
    log = f"{result.stdout[-2000:]}{result.stderr[-2000:]}"
    if result.returncode != 0:
        pytest.fail(f"ngspice failed on {deck}:\n{log}")

    values = dict(re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)", result.stdout, re.M))
    readings = {}
    for bench in benches:
        for edge in EDGES:
            key = f"{bench}_{edge}"
            if key not in values or not math.isfinite(float(values[key])):
                pytest.fail(f"{deck} gave no {key}:\n{log}")
            readings.setdefault(bench, {})[edge] = float(values[key])
    return readings


@pytest.fixture(scope="module")
def readings(tmp_path_factory):
    folder = tmp_path_factory.mktemp("load_sites")
    return functools.cache(lambda: delays(folder, "load_sites", BENCHES))


# ------------------------------------------------------------ comparison
def differences(site, broken):
    return {edge: site[edge] / broken[edge] - 1 for edge in EDGES}


def agrees(site, broken):
    return all(abs(value) <= SHARE for value in differences(site, broken).values())


def report(label, site, broken):
    text = "  ".join(f"{edge} {site[edge] * 1e12:8.3f} ps against {broken[edge] * 1e12:8.3f} ps "
                     f"({difference * 100:+.2f}%)"
                     for edge, difference in differences(site, broken).items())
    print(f"\n{DRIVER} A, {label}: {text}")
    return text


# ------------------------------------------------------------ tests
# a swapped receiver must be rejected by the same comparison
@pytest.mark.spice
@pytest.mark.xdist_group("load_sites_second")
@pytest.mark.parametrize("site, broken, label, expected", [
    ("gs_site", "gs_broken", "load_gs against inv_4 X0_gs", True),
    ("gd_site", "gd_broken", "load_gd against inv_4 X0_gd", True),
    ("gs_site", "gd_broken", "load_gs against inv_4 X0_gd", False),
    ("gd_site", "gs_broken", "load_gd against inv_4 X0_gs", False),
])
def test_load_site_against_a_broken_receiver(readings, site, broken, label, expected):
    text = report(label, readings()[site], readings()[broken])
    assert agrees(readings()[site], readings()[broken]) == expected, text


@pytest.mark.spice
@pytest.mark.xdist_group("load_sites_second")
def test_load_vdd_against_nand3_x3_gd_with_b_low(readings):
    # The far end is the receiver's output, held high through its B device
    # and not tied to VPWR, so the figure is printed and not bounded.
    site, broken = readings()["vdd_site"], readings()["vdd_broken"]
    report("load_vdd against nand3_1 X3_gd with B low", site, broken)
    for value in (*site.values(), *broken.values()):
        assert math.isfinite(value) and value > 0
