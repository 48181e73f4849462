# ----------------------------------------------------------------------------
# test_second_simulation.py : leakage and pin capacitance against batch decks
# ----------------------------------------------------------------------------
import functools
import re
import subprocess

import pytest

from pidra import flow, kit
from conftest import build_run
from test_session import CELL

SAMPLE = "tt_025C_1v80_gr6p4_9y"
SAMPLE_OHMS = 186401.68     # SAMPLE, from the corners stage, to 1e-7
START = 20e-12
SLEW = 0.07e-9
LOAD = 2.2e-15


def batch(tmp_path, name, body):
    deck = tmp_path / f"{name}.sp"
    deck.write_text(f"""* second simulation: {name}
.lib {kit.model_lib()} tt
.include {kit.cell_spice()}
.temp 25
{body}
.end
""")
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True,
                            cwd=tmp_path, env={"OMP_NUM_THREADS": "1", "PATH": "/usr/bin:/bin:/usr/local/bin"})
    values = dict(re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)", result.stdout, re.M))
    if result.returncode != 0 or not values:
        raise AssertionError(f"ngspice failed on {deck}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return {key: float(value) for key, value in values.items()}


def cell_line(rsbd):
    if rsbd is None:
        return f"X1 a 0 0 vpwr vpwr y {CELL}"
    # the kit's inv_4 with the resistor beside it: gate A to VGND, the X0_gs site
    return f"X1 a 0 0 vpwr vpwr y {CELL}\nRsbd a 0 {rsbd}"


def edges(sources, body, measures):
    """Both input edges in one deck: the rising run, then the falling one."""
    ramp = SLEW / 0.6
    stop = 3e-9
    lines = []
    for edge, (low, high) in (("rise", (0, 1.8)), ("fall", (1.8, 0))):
        lines += [f"alter @{source}[pulse] = [ {low} {high} {START} {ramp} {ramp} 1 2 ]"
                  for source in sources]
        lines += [f"tran 0.2p {stop}"]
        lines += [line.format(edge=edge, start=START, stop=stop) for line in measures]
        lines += ["destroy all"]
    control = ["", ".control", "set num_threads=1"] + lines + [".endc", ""]
    return body.format(ramp=ramp) + "\n".join(control)


def measured_charges(folder, name, rsbd):
    """Charge of the input source and through Rsbd over each edge, in C."""
    resistor = (["let ir = v(a) / " + repr(rsbd),
                 "meas tran qr_{edge} integ ir from={start} to={stop}"]
                if rsbd else ["let qr_{edge} = 0"])
    values = batch(folder, name, edges(["va"], f"""
Vdd vpwr 0 1.8
Va a 0 pulse(0 1.8 {START} {{ramp}} {{ramp}} 1 2)
{cell_line(rsbd)}
Cl y 0 {LOAD}""", ["meas tran qa_{edge} integ i(Va) from={start} to={stop}"] + resistor
                      + ["print qa_{edge}", "print qr_{edge}"]))
    return {edge: (values[f"qa_{edge}"], values[f"qr_{edge}"]) for edge in ("rise", "fall")}


def copy_driven_charges(folder, name):
    """X0_gd with the resistor's A end on its own copy of the input waveform."""
    values = batch(folder, name, edges(["va", "vcopy"], f"""
Vdd vpwr 0 1.8
Va a 0 pulse(0 1.8 {START} {{ramp}} {{ramp}} 1 2)
Vcopy acopy 0 pulse(0 1.8 {START} {{ramp}} {{ramp}} 1 2)
X1 a 0 0 vpwr vpwr y {CELL}
Rsbd acopy y {SAMPLE_OHMS}
Cl y 0 {LOAD}""", ["meas tran qa_{edge} integ i(Va) from={start} to={stop}"]))
    return {edge: values[f"qa_{edge}"] for edge in ("rise", "fall")}


@pytest.fixture(scope="module")
def charges(tmp_path_factory):
    """Batch charges of one circuit, both edges in one deck, run once a circuit.

    The tests that read them share an xdist group and run on the same worker."""
    folder = tmp_path_factory.mktemp("charges")
    decks = {"fresh": lambda: measured_charges(folder, "cap_fresh", None),
             "X0_gs": lambda: measured_charges(folder, "cap_gs", SAMPLE_OHMS),
             "X0_gd": lambda: copy_driven_charges(folder, "copy_gd")}
    return functools.cache(lambda circuit: decks[circuit]())


@pytest.fixture(scope="module")
def records():
    """The build's runs of the fresh cell, X0_gs and X0_gd, which measured leakage
    and the pin capacitance at the batch decks' point."""
    spec = flow.load_toml("cells.toml")["cells"][CELL]
    reference = flow.load_toml("method.toml")["capacitance"]
    assert spec["slews"][reference["slew_index"]] * 1e-9 == pytest.approx(SLEW, rel=1e-12)
    assert spec["loads"][reference["load_index"]] * 1e-12 == pytest.approx(LOAD, rel=1e-12)
    runs = [build_run(CELL, site, corner)[1]
            for site, corner in ((None, kit.CORNER), ("X0_gs", SAMPLE), ("X0_gd", SAMPLE))]
    for run in runs[1:]:
        assert run["resistance"] == pytest.approx(SAMPLE_OHMS, rel=1e-7)
    return runs


@pytest.mark.spice
def test_fresh_leakage_against_a_batch_operating_point(records, tmp_path):
    fresh = records[0]
    values = batch(tmp_path, "leak", f"""
.option gmin=1e-18
Vdd vpwr 0 1.8
Va a 0 1.8
{cell_line(None)}
.control
set num_threads=1
op
let p_a = -1.8 * i(Vdd) - 1.8 * i(Va)
print p_a
alter va dc = 0
op
let p_not_a = -1.8 * i(Vdd)
print p_not_a
.endc
""")
    for state, name in (("A", "p_a"), ("!A", "p_not_a")):
        ours = next(row["power"] for row in fresh["leakage"] if row["state"] == state)
        assert ours == pytest.approx(values[name], rel=1e-3)


def test_site_leakage_against_vdd_squared_over_r(records):
    site = records[1]
    high = next(row["power"] for row in site["leakage"] if row["state"] == "A")
    # A high across 186.4 kOhm: 1.8^2 / 186401.68 = 17.382 uW, plus picowatts of the cell
    assert high == pytest.approx(1.8 ** 2 / SAMPLE_OHMS, rel=1e-3)


@pytest.mark.spice
@pytest.mark.xdist_group("second_simulation_charges")
@pytest.mark.parametrize("rising", [True, False])
def test_pin_capacitance_against_a_batch_integral(records, charges, rising):
    edge = "rise" if rising else "fall"
    for run, circuit in ((records[0], "fresh"), (records[1], "X0_gs")):
        source, resistor = charges(circuit)[edge]
        # charge into the pin is -i(Va); the resistor's share leaves through Rsbd
        charge = -source - resistor
        expected = (charge if rising else -charge) / 1.8
        assert run["capacitance"]["A"][edge] == pytest.approx(expected, rel=5e-3)


@pytest.mark.spice
@pytest.mark.xdist_group("second_simulation_charges")
@pytest.mark.parametrize("rising", [True, False])
def test_site_capacitance_against_a_copy_driven_resistor(records, charges, rising):
    # the input source then supplies no resistor current at all, so its charge
    # is the pin's own, with no subtraction in either computation
    edge = "rise" if rising else "fall"
    charge = -charges("X0_gd")[edge]
    expected = (charge if rising else -charge) / 1.8
    assert records[2]["capacitance"]["A"][edge] == pytest.approx(expected, rel=5e-3)
