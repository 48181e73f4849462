# ----------------------------------------------------------------------------
# test_ring.py : the ring check's iteration, period, choice and bound
# ----------------------------------------------------------------------------
# The rings themselves are simulated by signoff's runs of the ring bench; these
# tests run OpenSTA and small ngspice decks of their own and reuse the built
# libraries, simulating no inv_4 ring again.
import json
import re
from pathlib import Path

import numpy as np
import pytest

from pidra import kit
from pidra.checks import ring
from pidra.checks.reader import BenchError, Site, load_library, read_cell
from pidra.table import lookup

CASES = Path(__file__).parent / "cases"
HAND = CASES / "ring_inverter.lib"
INV = "sky130_fd_sc_hd__inv_4"
LOAD = 0.005            # pF, pin A of both hand-made cells


# ---------------------------------------------------------------- linear-table library
def hand(coefficients, slew):
    """One linear table of ring_inverter.lib at a slew in ns and the pin load."""
    a, b, c = coefficients
    return a + b * slew + c * LOAD


RINGINV = {"cell_rise": (0.010, 0.2, 2.0), "cell_fall": (0.008, 0.1, 1.5),
           "rise_transition": (0.012, 0.3, 1.0), "fall_transition": (0.006, 0.25, 0.8)}


def hand_path(start_edge, slew, stages):
    """Delay and output slew of the opened ring from one input edge, in ns."""
    edge, delay = start_edge, 0.0
    for _ in range(stages):
        edge = "fall" if edge == "rise" else "rise"
        delay += hand(RINGINV[f"cell_{edge}"], slew)
        slew = hand(RINGINV[f"{edge}_transition"], slew)
    return delay, slew


def hand_ring(stages):
    """Fixed point of the input slews, iterated far past the check's tolerance."""
    rise = fall = 0.02
    for _ in range(200):
        _, out_rise = hand_path("fall", fall, stages)
        _, out_fall = hand_path("rise", rise, stages)
        rise, fall = out_rise, out_fall
    return hand_path("rise", rise, stages)[0] + hand_path("fall", fall, stages)[0], rise, fall


@pytest.mark.parametrize("stages", [3, 5])
def test_period_and_slew_iteration_on_the_hand_made_inverter(tmp_path, stages):
    timed = ring.run_sta(tmp_path, f"hand_{stages}", ["ringinv"] * (stages + 1), libraries=[HAND])["max"]
    period, rise, fall = hand_ring(stages)
    # the check stops once the slew moves by less than 0.1 ps; each round trip
    # shrinks the gap by the product of the transition slopes, under 0.02
    assert timed.slew_rise == pytest.approx(rise * 1e-9, abs=0.01e-12)
    assert timed.slew_fall == pytest.approx(fall * 1e-9, abs=0.01e-12)
    assert timed.period == pytest.approx(period * 1e-9, abs=0.01e-12)
    # a rising start ends falling: the two path delays are not each other's
    assert timed.rise_start == pytest.approx(hand_path("rise", rise, stages)[0] * 1e-9, abs=0.01e-12)
    assert timed.fall_start != pytest.approx(timed.rise_start, abs=1e-12)
    assert 1 < timed.steps < ring.settings()["iterations"]


def test_a_slew_that_never_settles_fails(tmp_path):
    with pytest.raises(BenchError, match="still moved"):
        ring.run_sta(tmp_path, "runaway", ["ringrun"] * 4, libraries=[HAND])


def test_sdf_read_back_times_every_arc_from_the_file(tmp_path):
    sdf = tmp_path / "hand.sdf"
    timed = ring.run_sta(tmp_path, "hand", ["ringinv"] * 4, libraries=[HAND], sdf_write=sdf)
    text = sdf.read_text()
    assert re.search(r"IOPATH A Y \(0\.\d{6}::0\.\d{6}\)", text), "write_sdf wrote fewer than six digits"
    again = ring.run_sta(tmp_path, "hand", ["ringinv"] * 4, libraries=[HAND], sdf_read=sdf)["sdf"]
    assert again.period == pytest.approx(timed["max"].period, abs=0.1e-12)
    # an arc that the file leaves out gets the unit calculator's delay, not
    # the library's, so the period moves far past the 0.1 ps bound
    cut = tmp_path / "cut.sdf"
    cut.write_text(re.sub(r"\(INSTANCE u2\)\s*\(DELAY\s*\(ABSOLUTE\s*\(IOPATH[^\n]*\n", "(INSTANCE u2)\n (DELAY\n (ABSOLUTE\n",
                          text, count=1))
    assert cut.read_text() != text
    missing = ring.run_sta(tmp_path, "cut", ["ringinv"] * 4, libraries=[HAND], sdf_read=cut)["sdf"]
    assert abs(missing.period - timed["max"].period) > 10e-12
    # a warning of read_sdf fails the run
    stranger = tmp_path / "stranger.sdf"
    stranger.write_text(text.replace("(INSTANCE u2)", "(INSTANCE u9)"))
    with pytest.raises(BenchError, match="(?i)warning"):
        ring.run_sta(tmp_path, "stranger", ["ringinv"] * 4, libraries=[HAND], sdf_read=stranger)


# ---------------------------------------------------------------- results file
def test_results_file_missing_or_garbled_fails(tmp_path):
    with pytest.raises(BenchError, match="wrote no results"):
        ring.read_timed(tmp_path / "none.out", "x")
    good = "max settled 1 steps 3 slew_rise 27.6 slew_fall 12.9 rise_start 72.0 fall_start 80.0"
    for text, message in [(good.replace(" fall_start 80.0", ""), "cannot read"),
                          (good.replace("80.0", "eighty"), "not a number|cannot"),
                          (good.replace("80.0", "none"), "no path"),
                          (good.replace("settled 1", "settled 0"), "still moved"),
                          (good + "\n" + good, "cannot read"),
                          ("", "cannot read")]:
        path = tmp_path / "x.out"
        path.write_text(text + "\n")
        with pytest.raises(BenchError, match=message):
            ring.read_timed(path, "x")
    path = tmp_path / "x.out"
    path.write_text(good + "\n")
    timed = ring.read_timed(path, "x")["max"]
    assert timed.period == pytest.approx(152e-12)
    assert timed.slew_rise == pytest.approx(27.6e-12)


# ---------------------------------------------------------------- period
CONFIG = ring.settings()


def wave(period=150e-12, cycles=12, low=0.0, high=1.8, step=0.5e-12):
    """A triangle wave from low to high and back, one cycle a period."""
    time = np.arange(0.0, cycles * period, step)
    phase = (time / period) % 1.0
    return time, low + (high - low) * (1 - np.abs(2 * phase - 1))


def test_period_is_the_mean_over_cycles_3_to_8():
    time, voltage = wave()
    assert ring.period(time, voltage, "r", 1.8, CONFIG, "d", "l") == pytest.approx(150e-12, rel=1e-6)
    crossings = ring.rising(time, voltage, 0.9)
    assert crossings[:2] == pytest.approx([37.5e-12, 187.5e-12], rel=1e-6)


def stretched(factor, cycle=8):
    """The wave with cycle `cycle` (from its rising crossing on) lasting `factor` periods."""
    time, voltage = wave()
    begin = 37.5e-12 + (cycle - 1) * 150e-12
    later = time > begin
    time = np.where(later, begin + (time - begin) * factor, time)
    return time, voltage


def test_cycles_that_differ_by_more_than_1_percent_fail():
    time, voltage = stretched(1.0099)
    assert ring.period(time, voltage, "r", 1.8, CONFIG, "d", "l") > 150e-12
    time, voltage = stretched(1.0101)
    with pytest.raises(BenchError, match=r"differ by 1.01%.*deck deck.sp, log deck.log"):
        ring.period(time, voltage, "r", 1.8, CONFIG, "deck.sp", "deck.log")


def test_a_ring_that_stops_early_names_the_deck_and_log():
    time, voltage = wave(cycles=8)
    with pytest.raises(BenchError, match=r"does not oscillate.*rose 8 times.*deck deck.sp, log deck.log"):
        ring.period(time, voltage, "r", 1.8, CONFIG, "deck.sp", "deck.log")


def test_a_ring_short_of_either_rail_fails():
    # 10% of Vdd is 0.18 V
    for low, high in ((0.17, 1.8), (0.0, 1.63)):
        time, voltage = wave(low=low, high=high)
        assert ring.period(time, voltage, "r", 1.8, CONFIG, "d", "l") == pytest.approx(150e-12, rel=1e-6)
    for low, high, message in ((0.19, 1.8, "from 0.19 V"), (0.0, 1.61, "from 0 V to 1.61 V")):
        time, voltage = wave(low=low, high=high)
        with pytest.raises(BenchError, match=f"cycle 3 swings {message}"):
            ring.period(time, voltage, "r", 1.8, CONFIG, "d", "l")


def test_a_ring_whose_swing_decays_fails():
    # 1% of Vdd is 0.018 V; cycle 8 alone is squeezed about the 50% level, so
    # that its crossings stay where they were
    time, voltage = wave()
    last = (time >= 37.5e-12 + 7 * 150e-12) & (time <= 37.5e-12 + 8 * 150e-12)
    for change, fails in ((0.0175, False), (0.0185, True), (-0.0185, True)):
        squeezed = np.where(last, 0.9 + (voltage - 0.9) * (1 - change / 1.8), voltage)
        if fails:
            with pytest.raises(BenchError, match="its swing moved"):
                ring.period(time, squeezed, "r", 1.8, CONFIG, "d", "l")
        else:
            assert ring.period(time, squeezed, "r", 1.8, CONFIG, "d", "l") == pytest.approx(150e-12, rel=1e-6)


def test_a_ring_that_does_not_oscillate_fails(tmp_path):
    stuck = [ring.Ring("fresh", "", 3, ["ring_stuck"] * 3, ["ring_stuck"] * 4)]
    deck = ring.write_deck(tmp_path / "stuck.sp", "stuck", (CASES / "ring_header.sp").resolve(),
                           {"ring_stuck": CASES / "ring_stuck.sp"}, stuck, {"VGND": 0.0, "VPWR": 1.0},
                           1.8, 2e-9, 5e-12)
    time, voltages, log = ring.run_deck(deck, stuck)
    with pytest.raises(BenchError, match=rf"ring fresh_3 does not oscillate.*deck {deck}, log {log}"):
        ring.period(time, voltages["fresh_3"], "fresh_3", 1.8, CONFIG, deck, log)


def test_a_deck_that_stops_short_fails(tmp_path):
    stuck = [ring.Ring("fresh", "", 3, ["ring_stuck"] * 3, ["ring_stuck"] * 4)]
    deck = ring.write_deck(tmp_path / "stuck.sp", "stuck", (CASES / "ring_header.sp").resolve(),
                           {"ring_stuck": CASES / "ring_stuck.sp"}, stuck, {"VGND": 0.0, "VPWR": 1.0},
                           1.8, 2e-9, 5e-12)
    deck.write_text(deck.read_text().replace("echo ring deck done", "quit"))
    with pytest.raises(BenchError, match="stopped before the end of the deck"):
        ring.run_deck(deck, stuck)
    deck.write_text(deck.read_text().replace("quit", "echo ring deck done").replace("wrdata", "* wrdata"))
    with pytest.raises(BenchError, match="no waveform"):
        ring.run_deck(deck, stuck)


def test_a_stage_port_that_is_no_pin_fails(tmp_path):
    odd = tmp_path / "odd.sp"
    odd.write_text(".subckt odd A B VGND Y\nR1 A Y 1k\n.ends\n")
    rings = [ring.Ring("fresh", "", 3, ["odd"] * 3, ["odd"] * 4)]
    with pytest.raises(BenchError, match="port B of odd"):
        ring.write_deck(tmp_path / "d.sp", "d", CASES / "ring_header.sp", {"odd": odd}, rings,
                        {"VGND": 0.0}, 1.8, 1e-9, 1e-12)
    with pytest.raises(BenchError, match="no netlist is given"):
        ring.write_deck(tmp_path / "d.sp", "d", CASES / "ring_header.sp", {}, rings, {"VGND": 0.0},
                        1.8, 1e-9, 1e-12)


# ---------------------------------------------------------------- cases, choice, bound
SITES = [Site("X0_gs", "gs", "A", "VGND", (("-", "vgnd"),)), Site("X0_gd", "gd", "A", "Y", (("-", "inverting"),)),
         Site("load_gs", "load", "Y", "VGND")]


def test_rings_of_each_case():
    made = {r.key: r for r in ring.rings("inv", SITES, [3], ("fresh", "aged", "site", "study"))}
    assert sorted(made) == ["aged_X0_gd_3", "aged_X0_gs_3", "aged_load_gs_3", "fresh_3", "site_X0_gd_3",
                            "site_X0_gs_3", "site_load_gs_3", "study_X0_gd_3", "study_X0_gs_3"]
    assert made["aged_X0_gd_3"].subcircuits == ["inv__sbd_X0_gd"] * 3
    assert made["aged_X0_gd_3"].cells == ["inv"] * 4
    # stage 1 broken, its driver from the load site of the site's class, and
    # the load stage standing for stage 1 of the closed ring
    assert made["site_X0_gs_3"].subcircuits == ["inv__sbd_X0_gs", "inv", "inv"]
    assert made["site_X0_gs_3"].cells == ["inv__sbd_X0_gs", "inv", "inv__sbd_load_gs", "inv__sbd_X0_gs"]
    assert made["site_X0_gd_3"].cells == ["inv__sbd_X0_gd", "inv", "inv__sbd_load_gd", "inv__sbd_X0_gd"]
    assert made["study_X0_gd_3"].cells == made["site_X0_gd_3"].cells
    # a load site's own ring keeps a fresh driver
    assert made["site_load_gs_3"].cells == ["inv__sbd_load_gs", "inv", "inv", "inv__sbd_load_gs"]
    five = {r.key: r for r in ring.rings("inv", SITES, [5], ("site",))}
    assert five["site_X0_gs_5"].cells == ["inv__sbd_X0_gs"] + ["inv"] * 3 + ["inv__sbd_load_gs", "inv__sbd_X0_gs"]


def test_a_class_whose_load_sites_differ_by_edge_cannot_drive_a_ring():
    site = Site("X3_gs", "gs", "A", "a_193_47#", (("-", "stack_high"),))
    with pytest.raises(BenchError, match="takes load_gs for a rising driver and load_vdd for a falling one"):
        ring.rings("inv", [site], [3], ("site",))


def test_a_ring_of_fewer_than_three_stages_stops():
    with pytest.raises(BenchError, match="a ring of 1 stages"):
        ring.rings("inv", SITES, [1], ("fresh",))


def test_longest_site_period_is_kept_in_either_order():
    assert ring.longest({"X0_gs": 151.9e-12, "X0_gd": 149.8e-12}) == ("X0_gs", 151.9e-12)
    assert ring.longest({"X0_gd": 149.8e-12, "X0_gs": 151.9e-12}) == ("X0_gs", 151.9e-12)
    with pytest.raises(BenchError):
        ring.longest({})


def test_error_just_past_10_percent_fails_the_bound():
    assert ring.error_share(110.01e-12, 100e-12, 10.0) > 1
    assert ring.error_share(89.99e-12, 100e-12, 10.0) > 1
    assert ring.error_share(109.99e-12, 100e-12, 10.0) < 1
    assert ring.error_share(90.01e-12, 100e-12, 10.0) < 1
    with pytest.raises(BenchError):
        ring.error_share(1e-12, 0.0, 10.0)


def signoff_environment(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 25\n")
    return {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(kit.BUILD / "netlists" / f"{INV}.sp"),
            "SIGNOFF_DIR": str(tmp_path / "run"), "SIGNOFF_CORNER": "tt_025C_1v80", "SIGNOFF_VDD": "1.8",
            "SIGNOFF_TEMP": "25"}


def test_a_library_without_inv_4_fails(tmp_path):
    libraries = ring.Libraries(fresh=HAND, study=HAND)
    with pytest.raises(BenchError, match=f"cell {INV} is not in"):
        ring.check(INV, signoff_environment(tmp_path), libraries, tmp_path, tmp_path, True, 1)


def test_a_missing_environment_variable_fails(tmp_path):
    environment = signoff_environment(tmp_path)
    del environment["SIGNOFF_CORNER"]
    with pytest.raises(BenchError, match="SIGNOFF_CORNER"):
        ring.check(INV, environment, ring.Libraries(fresh=HAND), tmp_path, tmp_path, True, 1)


def test_garbled_settings_fail(tmp_path):
    text = (kit.ROOT / "config" / "checks.toml").read_text()
    for old, new in [("stages          = [3, 5, 7]", "stages          = [3, 4, 7]"),
                     ("first_cycle     = 3", "first_cycle     = 9"),
                     ("bound_pct       = 10.0", "bound_pct       = \"ten\"")]:
        assert old in text
        path = tmp_path / "checks.toml"
        path.write_text(text.replace(old, new))
        with pytest.raises(BenchError):
            ring.settings(path)


# ---------------------------------------------------------------- built libraries
def chain_by_table(cell, start_edge, slew_ns, load_pf, stages):
    """Opened ring of one library cell by pidra/table.py: path delay in ns."""
    arc = cell.arcs[0]
    edge, delay = start_edge, 0.0
    for _ in range(stages):
        edge = "fall" if edge == "rise" else "rise"
        delay_table, slew_table = arc.tables[f"cell_{edge}"], arc.tables[f"{edge}_transition"]
        delay += lookup(delay_table.index_1, delay_table.index_2, delay_table.values, slew_ns, load_pf)
        slew_ns = lookup(slew_table.index_1, slew_table.index_2, slew_table.values, slew_ns, load_pf)
    return delay, slew_ns


@pytest.mark.parametrize("library", ["tt_025C_1v80.lib", "tt_025C_1v80_gr6p4_9p5y.lib"])
def test_timed_period_against_a_table_lookup_of_each_stage(tmp_path, library):
    path = kit.BUILD / "lib" / library
    if not path.is_file():
        pytest.fail(f"{path} is missing; make writes it before the tests run")
    cell = read_cell(load_library(path), INV)
    assert [arc.related for arc in cell.arcs] == ["A"]
    pin = re.search(r'cell \("' + INV + r'"\).*?pin \("A"\) \{[^}]*?capacitance : ([\d.e-]+);', path.read_text(),
                    re.S)
    load = float(pin.group(1))
    timed = ring.run_sta(tmp_path, "inv_3", [INV] * 4, libraries=[path])["max"]
    rise_delay, rise_slew = chain_by_table(cell, "rise", timed.slew_rise * 1e9, load, 3)
    fall_delay, fall_slew = chain_by_table(cell, "fall", timed.slew_fall * 1e9, load, 3)
    # a missing stage moves the period by a third, a swapped edge by over 10 ps
    assert timed.rise_start == pytest.approx(rise_delay * 1e-9, abs=0.01e-12)
    assert timed.fall_start == pytest.approx(fall_delay * 1e-9, abs=0.01e-12)
    # the slews have settled: a rising start ends falling, and the last
    # output's slew is the input's of that edge within the tolerance
    assert rise_slew * 1e-9 == pytest.approx(timed.slew_fall, abs=0.1e-12)
    assert fall_slew * 1e-9 == pytest.approx(timed.slew_rise, abs=0.1e-12)


def test_a_netlist_that_includes_the_cell_is_read_through(tmp_path):
    # signoff hands a bench a netlist file that includes the cell's netlist
    wrapper = tmp_path / "cells.spice"
    wrapper.write_text(f'* the cells\n.include "{(CASES / "ring_stuck.sp").resolve()}"\n')
    rings = [ring.Ring("fresh", "", 3, ["ring_stuck"] * 3, ["ring_stuck"] * 4)]
    deck = ring.write_deck(tmp_path / "d.sp", "d", CASES / "ring_header.sp", {"ring_stuck": wrapper}, rings,
                           {"VGND": 0.0, "VPWR": 1.0}, 1.8, 1e-9, 1e-12)
    assert "xfresh_3_1 fresh_3_1 0 pwr fresh_3_2 ring_stuck" in deck.read_text()
    assert f".include {wrapper}" in deck.read_text()


def test_library_at_another_voltage_temperature_or_threshold_fails(tmp_path):
    library = load_library(HAND)
    ring.same_conditions(library, 1.8, 25.0)
    with pytest.raises(BenchError, match="not the corner's 1.7 V"):
        ring.same_conditions(library, 1.7, 25.0)
    with pytest.raises(BenchError, match="not the corner's 27 C"):
        ring.same_conditions(library, 1.8, 27.0)
    shifted = tmp_path / "shifted.lib"
    shifted.write_text(HAND.read_text().replace("output_threshold_pct_rise : 50.0", "output_threshold_pct_rise : 40.0"))
    with pytest.raises(BenchError, match="thresholds of rise differ"):
        ring.same_conditions(load_library(shifted), 1.8, 25.0)


# ---------------------------------------------------------------- the whole check, simulators stubbed
def stub_simulators(monkeypatch, simulated_ps, timed_ps):
    """ngspice and OpenSTA replaced by given periods; a period of None is a ring
    that holds still."""
    def run_sta(folder, name, cells, libraries=(), max_libraries=(), min_libraries=(), sdf_write="",
                sdf_read="", config=None):
        value = timed_ps[name.removesuffix("_early")] * 1e-12
        half = ring.Timed(value / 2, value / 2, 20e-12, 15e-12, 3)
        if sdf_read:
            return {"sdf": half}
        if min_libraries:
            return {"max": half, "min": ring.Timed(value * 0.49, value * 0.49, 20e-12, 15e-12, 3)}
        return {"max": half}

    def run_deck(deck, members):
        time = np.arange(0.0, 3e-9, 0.5e-12)
        voltages = {}
        for member in members:
            period = simulated_ps[member.key]
            voltages[member.key] = np.full_like(time, 0.9) if period is None else \
                wave(period * 1e-12, cycles=int(3e-9 / (period * 1e-12)) + 1)[1][:len(time)]
        return time, voltages, Path(deck).with_suffix(".log")

    monkeypatch.setattr(ring, "run_sta", run_sta)
    monkeypatch.setattr(ring, "run_deck", run_deck)


def built(path):
    if not Path(path).exists():
        pytest.fail(f"{path} is missing; make writes it before the tests run")
    return Path(path)


def test_a_study_ring_that_stops_is_reported_and_gates_nothing(tmp_path, monkeypatch):
    simulated = {"fresh_3": 150.0, "study_X0_gs_3": 149.0, "study_X0_gd_3": None}
    stub_simulators(monkeypatch, simulated, {"fresh_3": 155.0, "study_X0_gs_3": 155.0, "study_X0_gd_3": 156.0})
    config = dict(ring.settings(), stages=[3])
    libraries = ring.Libraries(fresh=built(kit.BUILD / "lib" / "tt_025C_1v80.lib"),
                               study=built(kit.BUILD / "study" / "ring_study.lib"))
    figures, lines, detail = ring.check(INV, signoff_environment(tmp_path), libraries, tmp_path,
                                        built(kit.BUILD / "study" / "netlists"), True, 1, config)
    assert figures["ring_cases"] == 1
    assert figures["ring_error_ratio"] == pytest.approx(5 / 15, rel=1e-3)
    rows = {(row["case"], row["site"]): row for row in json.loads(detail.read_text())["rows"]}
    assert "does not oscillate" in rows[("study", "X0_gd")]["failed"]
    assert rows[("study", "X0_gs")]["change_pct"] == pytest.approx(-1 / 1.5, rel=1e-3)
    # a fresh ring that stops fails the check
    simulated["fresh_3"] = None
    with pytest.raises(BenchError, match="fresh_3 does not oscillate"):
        ring.check(INV, signoff_environment(tmp_path), libraries, tmp_path,
                   built(kit.BUILD / "study" / "netlists"), True, 1, config)


@pytest.mark.parametrize("longer", ["X0_gs", "X0_gd"])
def test_the_aged_case_keeps_the_longest_site_in_either_order(tmp_path, monkeypatch, longer):
    corner = "tt_025C_1v80_gr6p4_9y"
    other = "X0_gd" if longer == "X0_gs" else "X0_gs"
    loads = ("load_gs", "load_vdd", "load_gd")
    simulated = {"fresh_3": 150.0, f"aged_{longer}_3": 148.0, f"aged_{other}_3": 140.0,
                 "site_X0_gs_3": 150.0, "site_X0_gd_3": 149.0,
                 **{f"aged_{load}_3": 139.0 for load in loads}, **{f"site_{load}_3": 150.0 for load in loads}}
    timed = {"fresh_3": 151.0, "aged_3": 163.0, "site_X0_gs_3": 151.0, "site_X0_gd_3": 150.0,
             **{f"site_{load}_3": 151.0 for load in loads}}
    stub_simulators(monkeypatch, simulated, timed)
    environment = dict(signoff_environment(tmp_path), SIGNOFF_CORNER=corner)
    folder = built(kit.BUILD / "lib")
    libraries = ring.Libraries(fresh=folder / "tt_025C_1v80.lib", aged=folder / f"{corner}.lib",
                               early=folder / f"{corner}_early.lib", sites=folder / "sites" / f"{corner}.lib")
    figures, _, detail = ring.check(INV, environment, libraries, built(kit.BUILD / "netlists" / "sites" / corner),
                                    tmp_path, False, 1, dict(ring.settings(), stages=[3]))
    rows = {row["case"]: row for row in json.loads(detail.read_text())["rows"]}
    assert rows["aged"]["site"] == longer and rows["aged"]["simulated_ps"] == pytest.approx(148.0, rel=1e-6)
    # against 140 ps the timed 163 ps would miss the bound
    assert figures["ring_error_ratio"] == pytest.approx(15 / 14.8, rel=1e-3) and figures["ring_cases"] == 7
    assert rows["aged"]["early_ps"] < rows["aged"]["late_ps"]
