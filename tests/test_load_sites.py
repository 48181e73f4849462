# ----------------------------------------------------------------------------
# test_load_sites.py : load-site netlists, DC check and disable current
# ----------------------------------------------------------------------------
import json

import numpy as np
import pytest

from pidra import flow, kit, session
from pidra.netlist import NetlistError, read_subckt, write_site_netlist
from pidra.sites import Site, read_sites_csv
from conftest import build_run, run_jobs
from test_session import job

INV = "sky130_fd_sc_hd__inv_4"
MUX = "sky130_fd_sc_hd__mux2i_1"
EBUF = "sky130_fd_sc_hd__ebufn_2"
SAMPLE = "tt_025C_1v80_gr6p4_9y"
END_OHMS = 9010.353683195428     # the 10.5-year corner of gr6p4


def declared(cell, name):
    return next(site for site in read_sites_csv(kit.CONFIG / "sites.csv")
                if site.cell == cell and site.name == name)


# ------------------------------------------------------------ netlists
@pytest.mark.parametrize("name, lines", [
    ("load_gs", ["Rsbd Y VGND 33000"]),
    ("load_vdd", ["Rsbd Y VPWR 33000"]),
    ("load_gd", ["Bsbd sbd_inv VGND v = 0.9 - 0.9*tanh(20*(v(Y, VGND) - 0.9))", "Rsbd Y sbd_inv 33000"]),
])
def test_load_site_netlist_of_a_plain_cell(tmp_path, name, lines):
    cell = read_subckt(INV)
    text = write_site_netlist(cell, declared(INV, name), 33000.0, tmp_path / "site.sp").read_text()
    body = text.splitlines()
    assert body[1] == f".subckt {INV}__sbd_{name} A VGND VNB VPB VPWR Y"
    assert body[-1 - len(lines):] == lines + [".ends"]


def test_load_site_of_a_three_state_output_opens_while_disabled(tmp_path):
    cell = read_subckt(EBUF)
    text = write_site_netlist(cell, declared(EBUF, "load_gs"), 33000.0, tmp_path / "site.sp", "TE_B").read_text()
    assert text.splitlines()[-4:] == ["Rsbd Z sbd_open 33000", "Ssbd sbd_open VGND VPWR TE_B sbd_enable",
                                      ".model sbd_enable sw vt=0.9 vh=0 ron=0.001 roff=1000000000000000.0",
                                      ".ends"]


def test_load_site_with_a_foreign_far_end_or_control_stops(tmp_path):
    cell = read_subckt(INV)
    wrong = Site(INV, "load_gs", "load", "Y", "VPWR", ())
    with pytest.raises(NetlistError, match="load site load_gs of .* goes to VPWR, not to VGND"):
        write_site_netlist(cell, wrong, 1e3, tmp_path / "site.sp")
    with pytest.raises(NetlistError, match="site load_gs names net EN, which .* does not have"):
        write_site_netlist(cell, declared(INV, "load_gs"), 1e3, tmp_path / "site.sp", "EN")


# ------------------------------------------------------------ DC check
@pytest.mark.spice
def test_mux2i_1_ends_cleanly_against_load_gd(fresh_netlists):
    # design review H2: with an ideal inverter as the far end there is no DC
    # solution here; the finite gain gives a level, which ends the cell
    [(path, error)] = run_jobs([job(fresh_netlists, "mux_load_gd", "load_gd", [("end", END_OHMS, False)],
                                    cell=MUX)])
    assert error is None
    [run] = json.loads(open(path).read())["runs"]
    assert not run["works"]
    failing = [row for row in run["dc"] if not row["works"]]
    assert {row["state"] for row in failing} == {row["state"] for row in run["dc"]}
    rail = flow.load_toml("method.toml")["dc"]["rail_share"] * 1.8
    assert all(rail < row["level"] < 1.8 - rail for row in failing)


@pytest.mark.spice
def test_three_state_switch_opens_the_load_while_disabled(fresh_netlists):
    build = fresh_netlists
    bench = session.open_bench(job(build, "ebuf_switch", "load_vdd", [("r", 67901.68, False)], cell=EBUF))
    try:
        bench.resistor(67901.68)
        currents = {}
        for te_b, held in ((1, 0.0), (0, 0.9)):
            bench.state({"A": 0, "TE_B": te_b})
            bench.hold(held)
            bench.op(f"TE_B {te_b}")
            currents[te_b] = float(bench.spice.vector("@r.xdut.rsbd[i]")[0])
            bench.spice.destroy()
    finally:
        bench.close()
    assert abs(currents[1]) < 1e-12
    assert currents[0] == pytest.approx(-0.9 / 67901.68, rel=1e-3)


# ------------------------------------------------------------ disable delay
@pytest.mark.parametrize("site", ["load_gs", "load_vdd", "load_gd"])
def test_load_sites_leave_the_driver_current_of_a_disable_edge(site):
    # Z is held at Vdd/2, so the driver's own current, with the resistor's added
    # back, falls as the fresh cell's does
    def disable(run):
        return {arc["output_edge"]: np.array(arc["delay"])[:, 0] for arc in run["arcs"]
                if arc["timing_type"] == "three_state_disable"}
    _, fresh = build_run(EBUF, None, kit.CORNER)
    _, loaded = build_run(EBUF, site, SAMPLE)
    for edge, delays in disable(fresh).items():
        assert disable(loaded)[edge] == pytest.approx(delays, abs=0.2e-12)
