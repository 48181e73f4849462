# ----------------------------------------------------------------------------
# test_ageing.py : defect current, R_SBD and corner table
# ----------------------------------------------------------------------------
import json
import math
import shutil
from pathlib import Path

import pytest

from pidra import ageing, kit
from pidra.ageing import AgeingError

CASES = Path(__file__).parent / "cases"
I0 = 1.232e-13            # A, the design's probe at gmin 1e-18
YEAR = 365.25 * 86400     # s


@pytest.fixture(scope="module")
def measured():
    """The record that make's defect current stage measured and wrote."""
    path = kit.BUILD / "ageing" / "i0.json"
    if not path.is_file():
        pytest.fail(f"{path} is missing; make measures I0 before the tests run")
    return kit.BUILD, json.loads(path.read_text())


def replayed(build, record, monkeypatch):
    """measure_i0 on the build's own readings, which stand in for the ngspice logs."""
    logs = iter(f"idd_avg = {-reading['current']!r}\n" for reading in record["readings"])
    monkeypatch.setattr(ageing, "_run_all", lambda jobs: [next(logs) for _ in jobs])
    monkeypatch.setattr(ageing, "leakage_per_nmos",
                        lambda build: record["inv_4"]["leakage_per_nmos"])
    return ageing.measure_i0(build)


# ---------------------------------------------------------------- I0 bench
def test_i0_bench_at_two_gmin(measured, tmp_path, monkeypatch):
    build, record = measured
    written = replayed(tmp_path, record, monkeypatch)
    on_disk = ageing.load_i0(tmp_path / "ageing" / "i0.json")
    assert on_disk == written
    assert {key: written[key] for key in ("i0", "relative_difference", "inv_4")} == \
        {key: record[key] for key in ("i0", "relative_difference", "inv_4")}

    gmins = [reading["gmin"] for reading in record["readings"]]
    assert gmins == [1e-18, 1e-21]
    used, check = (reading["current"] for reading in record["readings"])
    assert abs(used - check) / min(used, check) <= 0.01
    assert record["i0"] == used
    assert I0 / 2 <= record["i0"] <= I0 * 2
    assert record["vdd"] == 1.8
    assert record["device"] == {"model": "sky130_fd_pr__nfet_01v8", "w_um": 0.65, "l_um": 0.15}


def test_inv_4_leakage_per_nmos(measured):
    _, record = measured
    per_nmos = record["inv_4"]["leakage_per_nmos"]
    assert record["i0"] / 2 <= per_nmos <= record["i0"] * 2
    assert record["inv_4"]["ratio_to_i0"] == pytest.approx(per_nmos / record["i0"], rel=1e-12)


# ---------------------------------------------------------------- gmin comparison
@pytest.mark.parametrize("first, second", [(1.92e-12, 0.1232e-12), (0.1232e-12, 1.92e-12)])
def test_gmin_dominated_reading_fails(first, second):
    with pytest.raises(AgeingError, match="gmin dominates"):
        ageing.compare_gmin(first, second)


@pytest.mark.parametrize("first, second", [(1.0e-13, 1.0101e-13), (1.0101e-13, 1.0e-13)])
def test_gmin_just_past_limit_fails(first, second):
    with pytest.raises(AgeingError, match="1.01%"):
        ageing.compare_gmin(first, second)


@pytest.mark.parametrize("first, second", [(1.0e-13, 1.0099e-13), (1.0099e-13, 1.0e-13)])
def test_gmin_just_inside_limit_passes(first, second):
    assert ageing.compare_gmin(first, second) == pytest.approx(0.0099, rel=1e-9)


@pytest.mark.parametrize("first, second", [(0.0, 1e-13), (1e-13, -1e-13), (math.nan, 1e-13)])
def test_gmin_reading_not_positive_fails(first, second):
    with pytest.raises(AgeingError, match="not a positive reading"):
        ageing.compare_gmin(first, second)


@pytest.mark.parametrize("ratio", [2.01, 1 / 2.01])
def test_leakage_just_past_factor_fails(ratio):
    with pytest.raises(AgeingError, match="outside a factor of 2"):
        ageing.check_leakage(I0, I0 * ratio)


@pytest.mark.parametrize("ratio", [1.99, 1 / 1.99])
def test_leakage_just_inside_factor_passes(ratio):
    assert ageing.check_leakage(I0, I0 * ratio) == pytest.approx(ratio)


@pytest.mark.parametrize("text", ["Measurements for Transient Analysis\n",
                                  "idd_avg             =  failed\n"])
def test_missing_measurement_fails(text):
    with pytest.raises(AgeingError, match=r"idd_avg.*log run/ngspice.log of deck run/deck.sp"):
        ageing.read_measurement(text, "idd_avg", Path("run/deck.sp"), Path("run/ngspice.log"))


# ---------------------------------------------------------------- i0.json
def test_missing_i0_json_fails(tmp_path):
    with pytest.raises(AgeingError, match=r"i0\.json is missing"):
        ageing.load_i0(tmp_path / "i0.json")


def test_truncated_i0_json_fails():
    with pytest.raises(AgeingError, match="ageing_i0_truncated.json cannot be read as JSON"):
        ageing.load_i0(CASES / "ageing_i0_truncated.json")


def test_i0_json_with_text_value_fails():
    with pytest.raises(AgeingError, match="ageing_i0_text_value.json: 'i0' must be a positive number"):
        ageing.load_i0(CASES / "ageing_i0_text_value.json")


def test_stage_corners_without_i0_fails(tmp_path):
    with pytest.raises(AgeingError, match="defect current stage must run first"):
        ageing.stage_corners(tmp_path)


# ---------------------------------------------------------------- R_SBD
def test_resistance_at_one_corner():
    seconds = 9.5 * 365.25 * 86400            # 299,797,200 s
    exponent = seconds * 6.4e-8               # 19.1870208
    fresh = 1.8 / 1.232e-13                   # 1.461039e13 Ohm
    expected = fresh * math.exp(-exponent)    # about 67.90 kOhm
    assert seconds == 299_797_200
    assert expected == pytest.approx(67_896.05, rel=1e-6)
    assert ageing.resistance(1.232e-13, 1.8, 9.5, 6.4e-8) == pytest.approx(expected, rel=1e-3)


def test_resistance_falls_with_age():
    younger = ageing.resistance(I0, 1.8, 9.0, 6.4e-8)
    older = ageing.resistance(I0, 1.8, 9.5, 6.4e-8)
    assert older < younger < 1.8 / I0


def test_study_sweep():
    assert ageing.study_sweep() == [1e6, 5e5, 2e5, 1e5, 5e4, 2e4, 1e4, 5e3, 2e3, 1e3]


# ---------------------------------------------------------------- corners
def test_default_ages():
    # R = 1 MOhm at 8.17 y and R = 1 kOhm at 11.59 y for 6.4e-8
    high = math.log(1.8 / I0 / 1e6) / 6.4e-8 / YEAR
    low = math.log(1.8 / I0 / 1e3) / 6.4e-8 / YEAR
    assert 8.0 < high < 8.5 and 11.5 < low < 12.0

    # 8.5 to 11.5 inside, 8.0 and 12.0 added
    expected = [8.0, 8.5, 9.0, 9.5, 10.0, 10.5, 11.0, 11.5, 12.0]
    config = ageing.load_config()
    assert ageing.default_ages(I0, config) == expected

    table = ageing.corners(I0, config)
    by_rate = {}
    for corner in table:
        by_rate.setdefault(corner.gr, []).append(corner.years)
    assert by_rate == {6.4e-8: expected,
                       3.2e-8: [2 * age for age in expected],
                       1.6e-8: [4 * age for age in expected]}


def test_default_span_ends():
    table = {corner.name: corner for corner in ageing.corners(I0, ageing.load_config())}
    assert table["tt_025C_1v80_gr6p4_8y"].resistance > 1e6 > table["tt_025C_1v80_gr6p4_8p5y"].resistance
    assert table["tt_025C_1v80_gr6p4_11p5y"].resistance > 1e3 > table["tt_025C_1v80_gr6p4_12y"].resistance


def test_equal_products_share_one_simulation():
    table = {corner.name: corner for corner in ageing.corners(I0, ageing.load_config())}
    group = [table[name] for name in ("tt_025C_1v80_gr6p4_9p5y", "tt_025C_1v80_gr3p2_19y",
                                      "tt_025C_1v80_gr1p6_38y")]
    assert len({corner.simulation for corner in group}) == 1
    assert len({corner.resistance for corner in group}) == 1
    assert group[0].resistance == pytest.approx(ageing.resistance(I0, 1.8, 9.5, 6.4e-8), rel=1e-6)


def test_corner_table_takes_r_from_the_one_expression(monkeypatch):
    # a stand-in for the R_SBD function shows up in every corner, so no other expression is used
    asked = []

    def stand_in(i0, vdd, years, gr):
        asked.append((years, gr))
        return 1000.0 + years * gr * 1e8

    monkeypatch.setattr(ageing, "resistance", stand_in)
    table = ageing.corners(I0, ageing.load_config())
    for corner in table:
        first = next(pair for pair in asked if round(pair[0] * pair[1] * ageing.SECONDS_PER_YEAR, 6)
                     == round(corner.product, 6))
        assert corner.resistance == 1000.0 + first[0] * first[1] * 1e8
    assert len(asked) == len({corner.simulation for corner in table}) == 9


def test_distinct_products_get_distinct_simulations():
    table = ageing.corners(I0, ageing.load_config())
    fastest = [corner for corner in table if corner.gr == 6.4e-8]
    assert len({corner.simulation for corner in fastest}) == len(fastest) == 9
    assert len({corner.simulation for corner in table}) == 9
    for first in table:
        for second in table:
            assert (first.simulation == second.simulation) == (first.product == second.product)


def test_corner_names():
    names = {corner.name for corner in ageing.corners(I0, ageing.load_config())}
    assert {"tt_025C_1v80_gr6p4_9p5y", "tt_025C_1v80_gr3p2_19y", "tt_025C_1v80_gr1p6_38y",
            "tt_025C_1v80_gr6p4_12y", "tt_025C_1v80_gr3p2_17y"} <= names
    assert ageing.corner_name(1.6e-8, 38.0) == "tt_025C_1v80_gr1p6_38y"
    assert ageing.corner_name(6.4e-8, 9.75) == "tt_025C_1v80_gr6p4_9p75y"


def test_extra_corners():
    table = {corner.name: corner for corner in ageing.corners(I0, CASES / "ageing_extra.toml")}
    assert len(table) == 29
    shared = table["tt_025C_1v80_gr0p8_76y"]
    alone = table["tt_025C_1v80_gr6p4_9p75y"]
    assert shared.simulation == table["tt_025C_1v80_gr6p4_9p5y"].simulation
    others = [corner for corner in table.values() if corner is not alone]
    assert alone.simulation not in {corner.simulation for corner in others}


def test_rate_without_default_rule_fails():
    with pytest.raises(AgeingError, match="must be exactly the listed rates"):
        ageing.load_config(CASES / "ageing_unpaired_rate.toml")


def test_missing_config_fails(tmp_path):
    with pytest.raises(AgeingError, match="ageing.toml is missing"):
        ageing.load_config(tmp_path / "ageing.toml")


def test_i0_too_large_for_span_fails():
    with pytest.raises(AgeingError, match="lies below r_high"):
        ageing.corners(1e-5, ageing.load_config())


# ---------------------------------------------------------------- corners.csv
def test_corners_csv_round_trip(tmp_path):
    table = ageing.corners(I0, ageing.load_config())
    path = ageing.write_corners_csv(table, tmp_path / "ageing" / "corners.csv")
    assert ageing.read_corners_csv(path) == table


def test_garbled_corners_csv_fails():
    with pytest.raises(AgeingError, match="ageing_corners_garbled.csv line 3"):
        ageing.read_corners_csv(CASES / "ageing_corners_garbled.csv")


def test_missing_corners_csv_fails(tmp_path):
    with pytest.raises(AgeingError, match="corners.csv is missing"):
        ageing.read_corners_csv(tmp_path / "corners.csv")


def test_stage_corners_writes_table(tmp_path):
    (tmp_path / "ageing").mkdir()
    shutil.copy(CASES / "ageing_i0.json", tmp_path / "ageing" / "i0.json")
    table = ageing.stage_corners(tmp_path)
    assert ageing.read_corners_csv(tmp_path / "ageing" / "corners.csv") == table
