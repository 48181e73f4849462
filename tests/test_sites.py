# ----------------------------------------------------------------------------
# test_sites.py : site derivation and site list files
# ----------------------------------------------------------------------------
import dataclasses
from pathlib import Path

import pytest

from pidra import flow
from pidra.netlist import read_subckt
from pidra.sites import (CLASSES, Site, SiteError, cell_sites, derive_sites, far_class,
                         load_site_for, orient, read_sites_csv, write_sites_csv)

CASES = Path(__file__).parent / "cases"
DECLARED = Path(__file__).parent.parent / "config" / "sites.csv"
CELLS = ["sky130_fd_sc_hd__inv_4", "sky130_fd_sc_hd__nand3_1", "sky130_fd_sc_hd__mux2i_1",
         "sky130_fd_sc_hd__ebufn_2", "sky130_fd_sc_hd__buf_8"]
COUNTS = [2, 6, 9, 8, 4]
LOADS = ("load_gs", "load_vdd", "load_gd")


def pins(cell_name):
    spec = flow.load_toml("cells.toml")["cells"][cell_name]
    return spec["inputs"], spec["output"]


# ------------------------------------------------------------ kit cells
@pytest.mark.parametrize("cell_name", CELLS)
def test_derived_sites_match_declared(cell_name):
    declared = [site for site in read_sites_csv(DECLARED) if site.cell == cell_name]
    assert cell_sites(read_subckt(cell_name), *pins(cell_name)) == declared


def test_declared_site_counts():
    declared = read_sites_csv(DECLARED)
    own = [site for site in declared if not site.load]
    assert len(own) == 29
    assert [sum(site.cell == cell for site in own) for cell in CELLS] == COUNTS
    assert [tuple(site.name for site in declared if site.cell == cell and site.load)
            for cell in CELLS] == [LOADS] * len(CELLS)


# ------------------------------------------------------------ far-terminal classes
def class_differences(derived, declared):
    """Each (cell, site, side state) whose class the two lists do not share, both ways."""
    def table(sites):
        return {(site.cell, site.name, side): name for site in sites for side, name in site.classes}
    derived, declared = table(derived), table(declared)
    lines = [f"{key} derived {derived[key]}, declared {declared.get(key, 'nothing')}"
             for key in derived if derived[key] != declared.get(key)]
    lines += [f"{key} declared {declared[key]}, not derived" for key in declared if key not in derived]
    return lines


def derived_all():
    return [site for cell in CELLS for site in cell_sites(read_subckt(cell), *pins(cell))]


def test_declared_classes_match_the_derivation():
    assert class_differences(derived_all(), read_sites_csv(DECLARED)) == []


def test_a_class_missing_from_the_declaration_is_found():
    declared = [dataclasses.replace(site, classes=site.classes[1:])
                if site.cell == CELLS[1] and site.name == "X3_gd" else site
                for site in read_sites_csv(DECLARED)]
    assert class_differences(derived_all(), declared) == [
        "('sky130_fd_sc_hd__nand3_1', 'X3_gd', 'B&C') derived inverting, declared nothing"]


def test_a_class_the_derivation_lacks_is_found():
    declared = [dataclasses.replace(site, classes=site.classes + (("A&B&C", "high"),))
                if site.cell == CELLS[1] and site.name == "X3_gd" else site
                for site in read_sites_csv(DECLARED)]
    assert class_differences(derived_all(), declared) == [
        "('sky130_fd_sc_hd__nand3_1', 'X3_gd', 'A&B&C') declared high, not derived"]


def test_a_changed_class_is_found():
    declared = [dataclasses.replace(site, classes=(("-", "vgnd"),)) if site.name == "X13_gd" else site
                for site in read_sites_csv(DECLARED)]
    assert class_differences(derived_all(), declared) == [
        "('sky130_fd_sc_hd__buf_8', 'X13_gd', '-') derived inverting, declared vgnd"]


@pytest.mark.parametrize("site_name, side, expected", [
    ("X2_gs", {"A": 1, "B": 1}, "vgnd"),
    ("X3_gs", {"B": 1, "C": 1}, "stack"),       # a_193_47# to VGND through X1 and X2
    ("X3_gd", {"B": 1, "C": 1}, "inverting"),
    ("X3_gd", {"B": 0, "C": 1}, "high"),        # Y held high by B
    ("X3_gs", {"B": 1, "C": 0}, "stack_high"),  # floats with A low, reaches Y with A high
    ("X1_gd", {"A": 0, "C": 1}, "stack"),       # floats with B low, grounded with B high
    ("X1_gs", {"A": 0, "C": 0}, "floating"),
])
def test_far_class_of_nand3_1_sites(site_name, side, expected):
    cell = read_subckt(CELLS[1])
    site = next(site for site in derive_sites(cell) if site.name == site_name)
    assert far_class(cell, site, side) == expected


def test_a_far_terminal_that_follows_its_gate_has_no_class():
    cell = read_subckt("follower", CASES / "far_classes.sp")
    site = next(site for site in derive_sites(cell) if site.name == "X4_gs")
    with pytest.raises(SiteError, match=r"far terminal n2 is at 0 and 1 .* which no class covers"):
        far_class(cell, site, {})


@pytest.mark.parametrize("far, rising, falling", [
    ("vgnd", "load_gs", "load_gs"), ("stack", "load_gs", "load_gs"), ("inverting", "load_gd", "load_gd"),
    ("high", "load_vdd", "load_vdd"), ("stack_high", "load_gs", "load_vdd"), ("floating", None, None)])
def test_each_class_has_its_load_sites(far, rising, falling):
    site = Site("cell", "X0_gd", "gd", "A", "Y", ("X0",), (("B", far), ("!B", "vgnd")))
    assert (load_site_for(site, "B", "rise"), load_site_for(site, "B", "fall")) == (rising, falling)
    assert load_site_for(site, "!B", "fall") == "load_gs"
    assert set(CLASSES) == {"vgnd", "stack", "inverting", "high", "stack_high", "floating"}


def test_a_side_state_with_no_class_or_a_wrong_edge_stops():
    site = Site("cell", "X0_gd", "gd", "A", "Y", ("X0",), (("B", "high"),))
    with pytest.raises(SiteError, match="site X0_gd of cell has no class in side state !B"):
        load_site_for(site, "!B", "rise")
    with pytest.raises(SiteError, match="edge 'up' is neither rise nor fall"):
        load_site_for(site, "B", "up")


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
    sites = derived_all()
    path = write_sites_csv(sites, tmp_path / "sites.csv")
    assert read_sites_csv(path) == sites


def test_missing_site_list(tmp_path):
    with pytest.raises(SiteError, match=r"site list .*absent\.csv could not be read"):
        read_sites_csv(tmp_path / "absent.csv")


@pytest.mark.parametrize("name, message", [
    ("sites_garbled.csv", r"sites_garbled\.csv:6: expected 7 non-empty fields"),
    ("sites_bad_kind.csv", r"sites_bad_kind\.csv:5: kind gb is not gs, gd or load"),
    ("sites_bad_header.csv", r"sites_bad_header\.csv:4: header must be cell,site,kind,gate,terminal"),
    ("sites_bad_class.csv", r"sites_bad_class\.csv:5: class 'B&!C=sideways' is not SIDE=CLASS"),
    ("sites_no_class.csv", r"sites_no_class\.csv:5: expected 7 non-empty fields"),
    ("sites_bad_load.csv", r"sites_bad_load\.csv:5: a load site is one of load_gs to VGND"),
])
def test_garbled_site_list(name, message):
    with pytest.raises(SiteError, match=message):
        read_sites_csv(CASES / name)
