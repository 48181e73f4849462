# ----------------------------------------------------------------------------
# test_sites.py : site derivation and site list files
# ----------------------------------------------------------------------------
from pathlib import Path

import pytest

from pidra.netlist import read_subckt
from pidra.sites import (Site, SiteError, derive_sites, orient, read_sites_csv,
                         write_sites_csv)

CASES = Path(__file__).parent / "cases"
DECLARED = Path(__file__).parent.parent / "config" / "sites.csv"
CELLS = ["sky130_fd_sc_hd__inv_4", "sky130_fd_sc_hd__nand3_1", "sky130_fd_sc_hd__mux2i_1",
         "sky130_fd_sc_hd__ebufn_2", "sky130_fd_sc_hd__buf_8"]
COUNTS = [2, 6, 9, 8, 4]


# ------------------------------------------------------------ kit cells
@pytest.mark.parametrize("cell_name", CELLS)
def test_derived_sites_match_declared(cell_name):
    declared = [site for site in read_sites_csv(DECLARED) if site.cell == cell_name]
    assert derive_sites(read_subckt(cell_name)) == declared


def test_declared_site_counts():
    declared = read_sites_csv(DECLARED)
    assert len(declared) == 29
    assert [sum(site.cell == cell for site in declared) for cell in CELLS] == COUNTS


def test_merged_site_lists_every_device():
    sites = {site.name: site for site in derive_sites(read_subckt("sky130_fd_sc_hd__buf_8"))}
    assert sites["X0_gs"].devices == ("X0", "X1", "X5", "X7", "X10", "X11", "X12", "X20")
    assert sites["X13_gd"] == Site("sky130_fd_sc_hd__buf_8", "X13_gd", "gd", "A", "a_27_47#",
                                   ("X13", "X14", "X16"))


# ------------------------------------------------------------ source and drain
def test_source_is_nearer_terminal_in_both_orders():
    # inv_4 X0 lists VGND as source, X1 lists it as drain
    terminals = orient(read_subckt("sky130_fd_sc_hd__inv_4"))
    assert terminals["X0"] == ("VGND", "Y")
    assert terminals["X1"] == ("VGND", "Y")


def test_one_channel_apart_resolves():
    cell = read_subckt("one_apart", CASES / "equal_distance.sp")
    assert orient(cell) == {"X0": ("a_10_10#", "Y"), "X1": ("VGND", "a_10_10#")}


def test_equal_distance_stops():
    cell = read_subckt("equal_distance", CASES / "equal_distance.sp")
    with pytest.raises(SiteError, match=r"cell equal_distance device X2: .*both lie 1 channels"):
        derive_sites(cell)


def test_unreachable_terminals_stop():
    cell = read_subckt("unreachable", CASES / "equal_distance.sp")
    with pytest.raises(SiteError, match=r"cell unreachable device X1: .*neither reaches VGND"):
        derive_sites(cell)


def test_missing_ground_stops():
    cell = read_subckt("no_ground", CASES / "equal_distance.sp")
    with pytest.raises(SiteError, match="cell no_ground has no VGND port"):
        derive_sites(cell)


# ------------------------------------------------------------ site list files
def test_site_list_round_trip(tmp_path):
    sites = [site for cell in CELLS for site in derive_sites(read_subckt(cell))]
    path = write_sites_csv(sites, tmp_path / "sites.csv")
    assert read_sites_csv(path) == sites


def test_missing_site_list(tmp_path):
    with pytest.raises(SiteError, match=r"site list .*absent\.csv could not be read"):
        read_sites_csv(tmp_path / "absent.csv")


@pytest.mark.parametrize("name, message", [
    ("sites_garbled.csv", r"sites_garbled\.csv:6: expected 6 non-empty fields"),
    ("sites_bad_kind.csv", r"sites_bad_kind\.csv:5: kind gb is not gs or gd"),
    ("sites_bad_header.csv", r"sites_bad_header\.csv:4: header must be cell,site,kind,gate,terminal"),
])
def test_garbled_site_list(name, message):
    with pytest.raises(SiteError, match=message):
        read_sites_csv(CASES / name)
