# ----------------------------------------------------------------------------
# test_site_capacitance.py : one site pin capacitance by a second simulation
# ----------------------------------------------------------------------------
import re
import subprocess

import numpy as np
import pytest
from liberty.parser import parse_liberty

from pidra import flow, kit

# nand3_1 X3_gd puts Rsbd from pin A to Y, the largest share of conduction at a
# pin in the sample, which signoff's charge over swing cannot leave out
CELL       = "sky130_fd_sc_hd__nand3_1"
SITE       = "X3_gd"
PIN        = "A"
SIDE       = {"B": 1, "C": 1}
SHARE      = 0.03     # of the second simulation's figure
SETTLE     = 3e-9     # s, after the ramp
STEPS      = 20000
START      = 20e-12


def charge_over_swing(time, into_pin, gate, terminal, ohms, vdd, direction):
    """Charge into the pin after START less what flows through Rsbd, from its node voltages."""
    current = into_pin - (gate - terminal) / ohms
    keep = time >= START
    charge = np.trapezoid(current[keep], time[keep])
    return (charge if direction == "rise" else -charge) / vdd


def library_capacitance(path, cell, pin):
    library = parse_liberty(path.read_text())
    groups = [g for g in library.get_groups("cell") if str(g.args[0]).strip('"') == cell]
    if len(groups) != 1:
        raise ValueError(f"{path} holds {len(groups)} cells {cell}")
    pins = [p for p in groups[0].get_groups("pin") if str(p.args[0]).strip('"') == pin]
    if len(pins) != 1 or pins[0].get("rise_capacitance") is None:
        raise ValueError(f"{path} cell {cell} has no pin {pin} with its capacitances")
    pin_group = pins[0]
    return {edge: float(pin_group[f"{edge}_capacitance"]) * 1e-12 for edge in ("rise", "fall")}


# ---------------------------------------------------------------- hand figures
def test_conduction_is_taken_off_the_pin_current():
    time = np.array([0.0, START, START + 1e-9])
    into_pin = np.array([0.0, 2e-6, 2e-6])
    gate, terminal = np.array([0.0, 0.0, 1.8]), np.array([1.8, 1.8, 0.0])
    # 2 uA over 1 ns into the pin, less the resistor's -9.66 uA to 9.66 uA mean of zero
    value = charge_over_swing(time, into_pin, gate, terminal, 186.4e3, 1.8, "rise")
    assert value == pytest.approx(2e-6 * 1e-9 / 1.8)


def test_falling_edge_counts_the_charge_drawn_out():
    time = np.array([START, START + 1e-9])
    into_pin = np.array([-1e-6, -1e-6])
    zero = np.zeros(2)
    assert charge_over_swing(time, into_pin, zero, zero, 1e5, 1.8, "fall") == pytest.approx(1e-15 / 1.8)


def test_missing_pin_fails(tmp_path):
    path = tmp_path / "lib.lib"
    path.write_text('library (x) { cell ("c") { pin ("B") { direction : "input"; } } }')
    with pytest.raises(ValueError, match="has no pin A"):
        library_capacitance(path, "c", "A")
    with pytest.raises(ValueError, match="holds 0 cells d"):
        library_capacitance(path, "d", "A")


# ---------------------------------------------------------------- second simulation
def _run(netlist, cell, ohms, slew, load, direction, vdd, folder):
    ramp = slew / 0.6
    low, high = (0.0, vdd) if direction == "rise" else (vdd, 0.0)
    side = "\n".join(f"v{name.lower()} {name.lower()} 0 {vdd * level!r}" for name, level in SIDE.items())
    stop = START + ramp + SETTLE
    deck = folder / f"{direction}.sp"
    wave = folder / f"{direction}.txt"
    deck.write_text(f"""* second simulation of {cell} pin {PIN}, {direction}
.lib {kit.model_lib()} tt
.include {netlist}
.temp {kit.TEMP}
vpwr vpwr 0 {vdd!r}
vgnd vgnd 0 0
va a 0 pwl(0 {low!r} {START!r} {low!r} {START + ramp!r} {high!r})
{side}
cload y 0 {load!r}
xdut a b c vgnd vgnd vpwr vpwr y {cell}
.control
set num_threads=1
tran {stop / STEPS!r} {stop!r} 0 {stop / STEPS!r}
wrdata {wave} -i(va) v(a) v(y)
.endc
.end
""")
    result = subprocess.run(["ngspice", "-n", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0 and wave.is_file(), result.stdout[-2000:]
    columns = np.loadtxt(wave)
    return columns[:, 0], columns[:, 1], columns[:, 3], columns[:, 5]


@pytest.mark.spice
def test_site_pin_capacitance_against_a_second_simulation(tmp_path):
    corner = flow.sample_corner(flow._corners(kit.BUILD), flow.load_toml("ageing.toml"))
    library = kit.BUILD / "lib" / "sites" / f"{corner['name']}.lib"
    name = f"{CELL}__sbd_{SITE}"
    netlist = kit.BUILD / "netlists" / "sites" / corner["name"] / f"{name}.sp"
    assert library.is_file() and netlist.is_file(), "run make first"
    ohms = float(re.search(r"^Rsbd \S+ \S+ (\S+)", netlist.read_text(), re.MULTILINE).group(1))
    assert ohms == pytest.approx(corner["resistance"])

    spec = flow.load_toml("cells.toml")["cells"][CELL]
    reference = flow.load_toml("method.toml")["capacitance"]
    slew = spec["slews"][reference["slew_index"]] * 1e-9
    load = spec["loads"][reference["load_index"]] * 1e-12
    table = library_capacitance(library, name, PIN)
    for direction in ("rise", "fall"):
        time, into_pin, gate, terminal = _run(netlist, name, ohms, slew, load, direction, kit.VDD, tmp_path)
        second = charge_over_swing(time, into_pin, gate, terminal, ohms, kit.VDD, direction)
        print(f"{name} {PIN} {direction}: table {table[direction] * 1e15:.4f} fF, "
              f"second simulation {second * 1e15:.4f} fF")
        assert abs(table[direction] - second) <= SHARE * abs(second)
