# ----------------------------------------------------------------------------
# test_site_currents.py : breakdown current per state against Ohm's law
# ----------------------------------------------------------------------------
import json

import pytest

from pidra import flow, kit
from pidra.checks import site_currents
from pidra.checks.site_currents import SiteCurrentError

CELL = "sky130_fd_sc_hd__inv_4"
SPEC = flow.load_toml("cells.toml")["cells"][CELL]
SITES = {"X0_gs": {"site": "X0_gs", "gate": "A", "terminal": "VGND"},
         "X0_gd": {"site": "X0_gd", "gate": "A", "terminal": "Y"}}
OHMS = 180000.0
FRESH = {"dc": [{"state": "!A", "expected": 1, "level": 1.8}, {"state": "A", "expected": 0, "level": 0.0}]}


def site_run(current, gate=1.8, terminal=0.0, state="A"):
    return {"resistance": OHMS, "dc": [{"state": state, "expected": 0, "rsbd_current": current,
                                        "gate_level": gate, "terminal_level": terminal, "level": terminal}]}


# ---------------------------------------------------------------- limit
def test_share_is_the_architecture_figure():
    assert site_currents.share() == 0.001


@pytest.mark.parametrize("factor, passes", [(1.00099, True), (1.00101, False), (0.99899, False)])
def test_current_just_inside_and_just_past_the_share(factor, passes):
    # 1.8 V across 180 kOhm is 10 uA by hand
    [row] = site_currents.compare(SITES["X0_gs"], site_run(10e-6 * factor), FRESH, SPEC, 1.8)
    assert row["own"] == pytest.approx(10e-6, rel=1e-12)
    assert (row["own_error"] <= site_currents.share()) is passes
    assert (row["fresh_error"] <= site_currents.share()) is passes


@pytest.mark.parametrize("current, passes", [(9.9e-9, True), (1.01e-8, False), (-1.01e-8, False)])
def test_equal_rails_carry_none(current, passes):
    # gate A low and VGND: no current, judged against 0.1% of Vdd / R = 10 nA
    [row] = site_currents.compare(SITES["X0_gs"], site_run(current, 0.0, 0.0, "!A"), FRESH, SPEC, 1.8)
    assert row["own"] == 0.0 and row["fresh"] == 0.0
    assert (row["own_error"] <= site_currents.share()) is passes


def test_fresh_levels_differ_from_the_site_circuit():
    # the site pulls Y 10 mV off the rail: the own figure follows, the fresh one does not
    run = site_run(-1.79 / OHMS, 0.0, 1.79, "!A")
    [row] = site_currents.compare(SITES["X0_gd"], run, FRESH, SPEC, 1.8)
    assert row["own_error"] == pytest.approx(0.0, abs=1e-12)
    assert row["fresh"] == pytest.approx(-1.8 / OHMS)
    assert row["fresh_error"] == pytest.approx(0.01 / 1.8, rel=1e-6)


# ---------------------------------------------------------------- bad input
@pytest.mark.parametrize("field, value, message", [
    ("rsbd_current", None, "current through Rsbd"),
    ("gate_level", "high", "gate level"),
    ("terminal_level", float("nan"), "terminal level"),
])
def test_missing_or_garbled_levels_fail(field, value, message):
    run = site_run(10e-6)
    run["dc"][0][field] = value
    with pytest.raises(SiteCurrentError, match=message):
        site_currents.compare(SITES["X0_gs"], run, FRESH, SPEC, 1.8)


def test_missing_fresh_level_fails():
    with pytest.raises(SiteCurrentError, match="no output level in state A"):
        site_currents.compare(SITES["X0_gd"], site_run(10e-6, 1.8, 0.0), {"dc": FRESH["dc"][:1]}, SPEC, 1.8)


def test_inner_net_and_garbled_state_fail():
    with pytest.raises(SiteCurrentError, match="inner net a_27_47#"):
        site_currents.compare({"site": "X", "gate": "A", "terminal": "a_27_47#"}, site_run(1e-6), FRESH, SPEC, 1.8)
    with pytest.raises(SiteCurrentError, match="cannot be read"):
        site_currents.compare(SITES["X0_gs"], site_run(1e-6, state="A&!"), FRESH, SPEC, 1.8)


def test_run_without_dc_rows_fails():
    with pytest.raises(SiteCurrentError, match="no DC row"):
        site_currents.compare(SITES["X0_gs"], {"resistance": OHMS, "dc": []}, FRESH, SPEC, 1.8)


def test_garbled_share_fails(tmp_path):
    path = tmp_path / "checks.toml"
    path.write_text("[hand]\nshare = 'tight'\n")
    with pytest.raises(SiteCurrentError, match="not a fraction"):
        site_currents.share(path)
    path.write_text("[envelope]\n")
    with pytest.raises(SiteCurrentError, match="does not give"):
        site_currents.share(path)


# ---------------------------------------------------------------- sample run
def sample_rows(site):
    corners = flow._corners(kit.BUILD)
    sample = flow.sample_corner(corners, flow.load_toml("ageing.toml"))
    records = kit.BUILD / "records" / CELL
    assert (records / f"{site}.json").is_file(), f"{records} is missing; run make first"
    record = json.loads((records / f"{site}.json").read_text())
    run = next(r for r in record["runs"] if r["simulation"] == sample["simulation"])
    fresh = json.loads((records / "fresh.json").read_text())["runs"][0]
    row = next(r for r in flow._sites(kit.BUILD) if r["cell"] == CELL and r["site"] == site)
    return site_currents.compare(row, run, fresh, SPEC, kit.VDD)


@pytest.mark.parametrize("site", ["X0_gs", "X0_gd"])
def test_sample_currents_against_the_site_circuit(site):
    rows = sample_rows(site)
    assert [row["state"] for row in rows] == ["!A", "A"]
    for row in rows:
        assert row["own_error"] <= site_currents.share(), row


def test_sample_currents_of_x0_gs_against_the_fresh_cell():
    rows = {row["state"]: row for row in sample_rows("X0_gs")}
    # A low: gate and source both at VGND, so no current
    assert rows["!A"]["fresh"] == 0.0
    for row in rows.values():
        assert row["fresh_error"] <= site_currents.share(), row


@pytest.mark.xfail(strict=True, reason="listed miss pidra:hand:site_currents: the site pulls Y "
                                       "off the fresh level by more than 0.1%")
def test_sample_currents_of_x0_gd_against_the_fresh_cell():
    for row in sample_rows("X0_gd"):
        assert row["fresh_error"] <= site_currents.share(), row
