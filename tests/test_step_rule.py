# ----------------------------------------------------------------------------
# test_step_rule.py : time step rule against the rule it replaced
# ----------------------------------------------------------------------------
import copy
import json

import pytest

from pidra import flow, kit, session
from conftest import build_run, run_jobs

# The largest time step was the window over 2000 until it was loosened to cut
# the analysis time. Every delay and slew at the reference points must stay
# within a tenth of the specification's bound of what that rule gave.
REPLACED_STEPS = 2000
TENTH          = 0.1


def reference_slews(values):
    """First, middle and last slew of the grid."""
    return [values[0], values[len(values) // 2], values[-1]]


def reference_loads(values):
    """The three smallest loads, neighbours as in the grid, since each window scales
    with the load step from its neighbour."""
    return values[:3]


def tenth_of_bound():
    share, floor = flow.spec_limits()
    return TENTH * share, TENTH * floor


def moved(before, after, share, floor):
    """Largest move of any entry as a share of the allowed move, with where it was."""
    worst = (0.0, None)
    for key, tables in before.items():
        if key not in after:
            raise AssertionError(f"arc {key} is missing from the run under the current rule")
        for kind in ("delay", "transition"):
            for i, row in enumerate(tables[kind]):
                for j, value in enumerate(row):
                    other = after[key][kind][i][j]
                    ratio = abs(other - value) / max(share * abs(value), floor)
                    if ratio > worst[0]:
                        worst = (ratio, (key, kind, i, j, value, other))
    return worst


def _arc_key(arc):
    return (arc["pin"], arc.get("timing_type", "combinational"), arc["sense"], arc.get("when"),
            arc["output_edge"])


def _tables(path):
    record = json.loads(path.read_text())
    arcs = record["runs"][0]["arcs"]
    return {_arc_key(arc): arc for arc in arcs}


def _build_tables(record, run, slews, loads):
    """The build's delay and transition tables at the reference points."""
    grid = record["grid"]
    rows = [grid["slews"].index(slew) for slew in slews]
    columns = [grid["loads"].index(load) for load in loads]
    return {_arc_key(arc): {kind: [[arc[kind][i][j] for j in columns] for i in rows]
                                 for kind in ("delay", "transition")}
            for arc in run["arcs"]}


# ---------------------------------------------------------------- helpers
def test_moved_picks_the_larger_move_in_either_order():
    share, floor = 0.005, 0.2e-12
    first = {"a": {"delay": [[100e-12, 200e-12]], "transition": [[50e-12, 50e-12]]}}
    second = {"a": {"delay": [[100.4e-12, 201.5e-12]], "transition": [[50e-12, 50e-12]]}}
    ratio, where = moved(first, second, share, floor)
    assert ratio == pytest.approx(1.5)
    assert where[2:4] == (0, 1)
    ratio_back, _ = moved(second, first, share, floor)
    assert ratio_back == pytest.approx(1.5e-12 / (0.005 * 201.5e-12))


def test_moved_uses_the_floor_near_zero():
    share, floor = 0.005, 0.2e-12
    first = {"a": {"delay": [[1e-12]], "transition": [[1e-12]]}}
    second = {"a": {"delay": [[1.21e-12]], "transition": [[1e-12]]}}
    assert moved(first, second, share, floor)[0] == pytest.approx(1.05)


def test_moved_fails_on_a_missing_arc():
    with pytest.raises(AssertionError, match="missing"):
        moved({"a": {"delay": [[1.0]], "transition": [[1.0]]}}, {}, 0.005, 0.2e-12)


# ---------------------------------------------------------------- runs
@pytest.mark.spice
@pytest.mark.long(1)
def test_current_step_rule_holds_the_replaced_one(fresh_netlists, tmp_path):
    # The current rule's values are the build's fresh runs at the reference
    # points, whose windows follow the neighbours of the full grid. The
    # replaced rule runs on the three-point grid, where the window at the
    # middle and last slew follows the smaller slew before it there. Those
    # windows are shorter and the old rule's step finer still, so the run is
    # the finer reference for the library's own values.
    build = fresh_netlists
    method = flow.load_toml("method.toml")
    assert method["transient"]["steps"] != REPLACED_STEPS
    replaced = copy.deepcopy(method)
    # capacitance reference point inside the three-point grid
    replaced["capacitance"].update(slew_index=1, load_index=1)
    replaced["transient"]["steps"] = REPLACED_STEPS

    jobs, pairs = [], []
    specs = flow.load_toml("cells.toml")["cells"]
    for cell, spec in specs.items():
        slews, loads = reference_slews(spec["slews"]), reference_loads(spec["loads"])
        record, run = build_run(cell, None, kit.CORNER)
        run_dir = tmp_path / cell / "replaced"
        job = session.Job(cell=cell, spec=dict(spec, slews=slews, loads=loads), method=replaced,
                          netlist=build / "netlists" / f"{cell}.sp",
                          run_dir=run_dir, record=run_dir / "record.json",
                          runs=[("fresh", None, True)])
        jobs.append(job)
        pairs.append((cell, job.record, _build_tables(record, run, slews, loads)))

    errors = [error for _, error in run_jobs(jobs) if error]
    assert not errors, errors

    share, floor = tenth_of_bound()
    results = [(cell, *moved(_tables(before), after, share, floor))
               for cell, before, after in pairs]
    report = "\n".join(f"{cell}: {ratio:.3f} of a tenth of the bound at {where}"
                       for cell, ratio, where in results)
    print(report)
    assert max(ratio for _, ratio, _ in results) <= 1.0, report
