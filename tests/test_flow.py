# ----------------------------------------------------------------------------
# test_flow.py : sample corner from the DC scan
# ----------------------------------------------------------------------------
import csv
import json

import pytest

from pidra import flow

CORNERS = [
    {"name": "c_old", "gr": "6.4e-08", "years": "9.5", "product": "19", "resistance": "68000", "simulation": "s2"},
    {"name": "c_young", "gr": "6.4e-08", "years": "9.0", "product": "18", "resistance": "186000", "simulation": "s1"},
    {"name": "c_young_slow", "gr": "3.2e-08", "years": "18.0", "product": "18", "resistance": "186000", "simulation": "s1"},
]


def scan(tmp_path, monkeypatch, works, sample="c_young", corners=CORNERS):
    """Two cells of one site each; `works` maps (cell, simulation) to the DC verdict."""
    build = tmp_path
    (build / "ageing").mkdir()
    with open(build / "ageing" / "corners.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(CORNERS[0]))
        writer.writeheader()
        writer.writerows(corners)
    with open(build / "sites.csv", "w") as handle:
        handle.write("cell,site,kind,gate,terminal,devices\nc1,X0_gd,gd,A,Y,X0\nc2,X0_gd,gd,A,Y,X0\n")
    for cell in ("c1", "c2"):
        runs = [{"simulation": s, "works": works[(cell, s)],
                 "dc": [{"state": "A", "works": works[(cell, s)], "level": 1.0}]} for s in ("s1", "s2")]
        path = build / "records" / cell / "X0_gd.json"
        path.parent.mkdir(parents=True)
        path.write_text(json.dumps({"runs": runs}))
    config = {"cells.toml": {"cells": {"c1": {}, "c2": {}}}, "ageing.toml": {"sample": sample}}
    monkeypatch.setattr(flow, "load_toml", lambda name: config[name])
    return flow.choose_sample(build)


@pytest.mark.parametrize("order", [1, -1])
def test_oldest_working_corner_is_chosen(tmp_path, monkeypatch, order):
    works = {("c1", "s1"): True, ("c1", "s2"): False, ("c2", "s1"): True, ("c2", "s2"): True}
    assert scan(tmp_path, monkeypatch, works, corners=CORNERS[::order])["chosen"] == "c_young"


@pytest.mark.parametrize("order", [1, -1])
def test_fastest_rate_names_a_shared_simulation(tmp_path, monkeypatch, order):
    works = {(c, s): s == "s1" for c in ("c1", "c2") for s in ("s1", "s2")}
    result = scan(tmp_path, monkeypatch, works, sample="c_young_slow", corners=CORNERS[::order])
    assert result["chosen"] == "c_young"


@pytest.mark.parametrize("failing", ["c1", "c2"])
def test_either_cell_failing_moves_the_sample(tmp_path, monkeypatch, failing):
    works = {(c, s): not (c == failing and s == "s2") for c in ("c1", "c2") for s in ("s1", "s2")}
    result = scan(tmp_path, monkeypatch, works)
    assert result["chosen"] == "c_young"
    assert [row["cell"] for row in result["failing"]["s2"]] == [failing]


def test_older_sample_when_all_work(tmp_path, monkeypatch):
    works = {(c, s): True for c in ("c1", "c2") for s in ("s1", "s2")}
    with pytest.raises(flow.FlowError, match="picks c_old"):
        scan(tmp_path, monkeypatch, works)


def test_a_missing_record_fails(tmp_path, monkeypatch):
    works = {(c, s): True for c in ("c1", "c2") for s in ("s1", "s2")}
    monkeypatch.setattr(flow, "_record_path", lambda build, cell, site: build / "absent.json")
    with pytest.raises(flow.FlowError, match="absent.json is missing"):
        scan(tmp_path, monkeypatch, works, sample="c_old")


@pytest.mark.parametrize("order", [1, -1])
def test_worst_miss_between_points(order):
    slews, loads = [1e-11, 1e-10], [1e-15, 1e-14]
    table = [[10e-12, 20e-12], [30e-12, 40e-12]]
    # midpoint of the table is 25 ps; two runs miss it by 1 ps and by 3 ps
    misses = [26e-12, 28e-12][::order]
    ratio, at = flow.worst_miss(slews, loads, table, [0.055, 0.055], [0.0055], [[misses[0]], [misses[1]]],
                                0.05, 2e-12)
    # 3 ps against the larger of 5% of 28 ps and 2 ps
    assert ratio == pytest.approx(3e-12 / 2e-12)
    assert at[3] == 28e-12


def test_limits_come_from_the_locked_file():
    assert flow.spec_limits() == (0.05, pytest.approx(2e-12))
