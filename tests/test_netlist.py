# ----------------------------------------------------------------------------
# test_netlist.py : kit subcircuit reader, netlist writers, cell area
# ----------------------------------------------------------------------------
import dataclasses
import os
import re
import subprocess
from decimal import Decimal
from pathlib import Path

import pytest

from pidra import flow, kit
from pidra.netlist import (NetlistError, cell_area, read_subckt, stage, write_netlist,
                           write_site_netlist)
from pidra.sites import derive_sites, read_sites_csv

CASES = Path(__file__).parent / "cases"
INV = "sky130_fd_sc_hd__inv_4"
CELLS = ["sky130_fd_sc_hd__inv_4", "sky130_fd_sc_hd__nand3_1", "sky130_fd_sc_hd__mux2i_1",
         "sky130_fd_sc_hd__ebufn_2", "sky130_fd_sc_hd__buf_8"]


# ------------------------------------------------------------ reading
def test_inv_4_from_kit():
    cell = read_subckt(INV)
    assert cell.ports == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert [device.name for device in cell.devices] == [f"X{index}" for index in range(8)]
    first = cell.devices[0]
    assert (first.drain, first.gate, first.source, first.bulk) == ("Y", "A", "VGND", "VNB")
    assert first.model == "sky130_fd_pr__nfet_01v8"
    assert cell.devices[2].model == "sky130_fd_pr__pfet_01v8_hvt"


def test_sizes_against_kit_text():
    # kit writes w=650000u and w=1e+06u, which the models scale by 1u
    text = kit.cell_spice().read_text()
    body = text.split(f".subckt {INV} ", 1)[1].split(".ends", 1)[0]
    assert "X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u" in body
    assert "X2 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u" in body
    cell = read_subckt(INV)
    assert (cell.devices[0].w, cell.devices[0].l) == (0.65, 0.15)
    assert (cell.devices[2].w, cell.devices[2].l) == (1.0, 0.15)


def test_continuation_lines():
    cell = read_subckt("continued", CASES / "continued.sp")
    assert cell.ports == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert [(device.name, device.w, device.l) for device in cell.devices] == [
        ("X0", 0.42, 0.15), ("X1", 1.26, 0.15)]


def test_missing_kit_cell():
    message = r"cell sky130_fd_sc_hd__nosuchcell_1 is not in .*sky130_fd_sc_hd\.spice"
    with pytest.raises(NetlistError, match=message):
        read_subckt("sky130_fd_sc_hd__nosuchcell_1")


@pytest.mark.parametrize("cell_name, message", [
    ("missing_field", r"garbled\.sp:6: expected 8 fields in a device line, found 7: "
                      r"X0 Y A VGND sky130_fd_pr__nfet_01v8 w=650000u l=150000u"),
    ("bad_width", r"garbled\.sp:10: w value 65o000u is not a size: X0 Y A VGND VNB"),
    ("other_model", r"garbled\.sp:14: model sky130_fd_pr__special_nfet_01v8 is not one of"),
    ("no_length", r"garbled\.sp:18: expected w= and l=, found m=1: X0 Y A VGND VNB"),
    ("resistor_line", r"garbled\.sp:23: expected a device line in resistor_line: R0 Y VGND 1k"),
    ("no_end", r"subcircuit no_end in .*garbled\.sp has no \.ends"),
])
def test_garbled_netlist(cell_name, message):
    with pytest.raises(NetlistError, match=message):
        read_subckt(cell_name, CASES / "garbled.sp")


# ------------------------------------------------------------ writing
def test_written_netlist(tmp_path):
    cell = read_subckt(INV)
    path = write_netlist(cell, tmp_path / f"{INV}.sp")
    lines = path.read_text().splitlines()
    assert lines[0].startswith("*") and "python -m pidra netlist" in lines[0]
    assert lines[1] == f".subckt {INV} A VGND VNB VPB VPWR Y"
    assert lines[2] == "X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15"
    assert lines[-1] == ".ends"
    assert not any(line.lower().startswith((".include", ".lib")) for line in lines)
    assert read_subckt(INV, path) == cell


def test_site_netlist(tmp_path):
    cell = read_subckt(INV)
    site = derive_sites(cell)[1]
    path = write_site_netlist(cell, site, 33000.0, tmp_path / "site.sp")
    lines = path.read_text().splitlines()
    assert lines[1] == f".subckt {INV}__sbd_X0_gd A VGND VNB VPB VPWR Y"
    assert lines[2:10] == write_netlist(cell, tmp_path / "plain.sp").read_text().splitlines()[2:10]
    assert lines[10:] == ["Rsbd A Y 33000", ".ends"]


def test_site_netlist_rejects_foreign_site_and_bad_resistance(tmp_path):
    cell = read_subckt(INV)
    other = derive_sites(read_subckt("sky130_fd_sc_hd__nand3_1"))[0]
    with pytest.raises(NetlistError, match="site X1_gs belongs to sky130_fd_sc_hd__nand3_1"):
        write_site_netlist(cell, other, 1e3, tmp_path / "site.sp")
    site = derive_sites(cell)[0]
    for resistance in (0.0, -1e3, float("nan")):
        with pytest.raises(NetlistError, match="is not a positive finite value"):
            write_site_netlist(cell, site, resistance, tmp_path / "site.sp")


def test_stage(tmp_path):
    specs = flow.load_toml("cells.toml")["cells"]
    sites = stage({name: specs[name] for name in CELLS}, tmp_path)
    for cell_name in CELLS:
        assert read_subckt(cell_name, tmp_path / "netlists" / f"{cell_name}.sp") == read_subckt(cell_name)
    assert read_sites_csv(tmp_path / "sites.csv") == sites
    assert len(sites) == 29 + 3 * len(CELLS)


# ------------------------------------------------------------ area
def test_inv_4_area():
    text = kit.cell_lef().read_text()
    macro = text.split(f"MACRO {INV}\n", 1)[1].split(f"END {INV}", 1)[0]
    width, height = re.search(r"SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", macro).groups()
    assert cell_area(INV) == float(Decimal(width) * Decimal(height))
    assert cell_area(INV) == pytest.approx(float(width) * float(height), rel=1e-12)


def test_missing_macro():
    with pytest.raises(NetlistError, match=r"macro sky130_fd_sc_hd__nosuchcell_1 is not in .*\.lef"):
        cell_area("sky130_fd_sc_hd__nosuchcell_1")


# ------------------------------------------------------------ transient
DECK = """\
* inv_4 written netlist against the kit subcircuit
.lib {models} tt
.include {kit_spice}
.include {written}
.temp 25

Vdd vdd 0 1.8
Vin a 0 pwl(0 0 200p 0 250p 1.8 1200p 1.8 1250p 0)
Xkit a 0 0 vdd vdd ykit {cell}
Xown a 0 0 vdd vdd yown {own}
Ckit ykit 0 10f
Cown yown 0 10f

.control
set num_threads=1
tran 0.1p 2.4n
meas tran kit_fall trig v(a) val=0.9 rise=1 targ v(ykit) val=0.9 fall=1
meas tran own_fall trig v(a) val=0.9 rise=1 targ v(yown) val=0.9 fall=1
meas tran kit_rise trig v(a) val=0.9 fall=1 targ v(ykit) val=0.9 rise=1
meas tran own_rise trig v(a) val=0.9 fall=1 targ v(yown) val=0.9 rise=1
.endc
.end
"""


@pytest.mark.spice
def test_written_inv_4_matches_kit(tmp_path):
    # the copy is renamed so that both subcircuits live in one deck
    own = "pidra_inv_4"
    written = write_netlist(dataclasses.replace(read_subckt(INV), name=own), tmp_path / "own.sp")
    deck = tmp_path / "inv_4.sp"
    deck.write_text(DECK.format(models=kit.model_lib(), kit_spice=kit.cell_spice(),
                                written=written, cell=INV, own=own))

    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True,
                            cwd=tmp_path, timeout=600, env={**os.environ, "OMP_NUM_THREADS": "1"})
    output = result.stdout + result.stderr
    assert result.returncode == 0, output[-2000:]
    delays = {name: float(value) for name, value in
              re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s+targ", result.stdout, re.MULTILINE)}
    assert set(delays) == {"kit_fall", "own_fall", "kit_rise", "own_rise"}, output[-2000:]

    print({name: f"{value * 1e12:.4f} ps" for name, value in sorted(delays.items())})
    for edge in ("fall", "rise"):
        kit_delay, own_delay = delays[f"kit_{edge}"], delays[f"own_{edge}"]
        assert kit_delay > 0
        assert abs(own_delay - kit_delay) <= 1e-3 * kit_delay
