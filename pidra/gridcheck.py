# ----------------------------------------------------------------------------
# gridcheck.py : tables against ngspice at every interval midpoint
# ----------------------------------------------------------------------------
import json
import math

from . import envelope, flow, kit, session
from .table import TableError, lookup

KINDS     = ("delay", "transition")
LIBRARIES = ("fresh", "site", "aged", "early")


class GridError(flow.FlowError):
    pass


# ---------------------------------------------------------------- points
def midpoints(axis):
    """Geometric midpoint of each interval of a rising axis of positive values."""
    if not isinstance(axis, list) or len(axis) < 2 \
            or any(isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0
                   or not math.isfinite(value) for value in axis) \
            or any(b <= a for a, b in zip(axis, axis[1:])):
        raise GridError(f"axis {axis!r} is not a rising list of positive values")
    return [math.sqrt(a * b) for a, b in zip(axis, axis[1:])]


def middle_spec(spec):
    return dict(spec, slews=midpoints(spec["slews"]), loads=midpoints(spec["loads"]))


# ---------------------------------------------------------------- comparison
def table_miss(axes, table, middle_axes, simulated, share, floor):
    """Worst miss of one table against the runs at the midpoints, as a share of
    the bound, and the number of midpoints past the bound. Axes in ns and pF.

    A tie keeps the first midpoint in slew, then load order."""
    slews, loads = axes
    middle_slews, middle_loads = middle_axes
    if not isinstance(simulated, list) or len(simulated) != len(middle_slews) \
            or any(not isinstance(row, list) or len(row) != len(middle_loads) for row in simulated):
        raise GridError(f"the runs between points are not {len(middle_slews)} by {len(middle_loads)}")
    worst, misses = None, 0
    for i, slew in enumerate(middle_slews):
        for j, load in enumerate(middle_loads):
            value = simulated[i][j]
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise GridError(f"the run at slew {slew:.4g} ns, load {load:.4g} pF holds {value!r}")
            try:
                looked_up = lookup(slews, loads, table, slew, load)
            except TableError as error:
                raise GridError(f"table cannot be read: {error}") from None
            ratio = abs(looked_up - value) / max(share * abs(value), floor)
            misses += ratio > 1
            if worst is None or ratio > worst["ratio"]:
                worst = {"ratio": ratio, "slew_ns": slew, "load_pf": load, "table": looked_up,
                         "simulated": value, "index": [i, j]}
    return worst, misses


def _key(arc):
    return (arc["pin"], arc.get("timing_type", "combinational"), arc.get("when"), arc["output_edge"])


def _arcs(name, run):
    arcs = run.get("arcs") if isinstance(run, dict) else None
    if not isinstance(arcs, list) or not arcs:
        raise GridError(f"{name} has no timing")
    try:
        return {_key(arc): arc for arc in arcs}
    except (KeyError, TypeError, AttributeError):
        raise GridError(f"{name} holds an arc without pin or output edge") from None


def compare(name, tables, middles, axes, middle_axes, share, floor, skip=()):
    """Rows of every delay and transition table of one run against its run at
    the midpoints; `skip` holds (pin, timing_type, output_edge) of edges left out."""
    ours, theirs = _arcs(name, tables), _arcs(f"{name} between points", middles)
    if set(ours) != set(theirs):
        raise GridError(f"{name}: the runs between points differ in their arcs: "
                        f"{sorted(set(ours) ^ set(theirs), key=str)}")
    rows = []
    for key in sorted(ours, key=lambda item: tuple(str(part) for part in item)):
        pin, timing_type, when, edge = key
        if (pin, timing_type, edge) in skip:
            continue
        for kind in KINDS:
            table, simulated = ours[key].get(kind), theirs[key].get(kind)
            if table is None and simulated is None:
                continue
            if table is None or simulated is None:
                raise GridError(f"{name}: {pin} {timing_type} {edge} {kind} is in one run only")
            try:
                worst, misses = table_miss(axes, table, middle_axes, simulated, share, floor)
            except GridError as error:
                raise GridError(f"{name}: {pin} {timing_type} {edge} {kind}: {error}") from None
            site = theirs[key].get(f"{kind}_site")
            worst["site"] = site[worst["index"][0]][worst["index"][1]] if site else None
            rows.append({"pin": pin, "timing_type": timing_type, "when": when, "edge": edge,
                         "kind": kind, "misses": misses,
                         "points": len(middle_axes[0]) * len(middle_axes[1]), **worst})
    return rows


def _early(runs, fresh):
    """The smallest over sites and fresh as a run with a list of arcs."""
    arcs = envelope.smallest(runs, fresh)["arcs"]
    return {"arcs": [{"pin": pin, "timing_type": timing_type, "when": when, "output_edge": edge, **value}
                     for (pin, timing_type, when, edge), value in arcs.items()]}


def cell_rows(cell, spec, runs, fresh, middle_runs, middle_fresh, share, floor):
    """Site, aged and early rows of a working cell at one corner. `runs` and
    `middle_runs` map each site to its run on the grid and at the midpoints."""
    if set(runs) != set(middle_runs):
        raise GridError(f"{cell}: the sites between points differ: {sorted(set(runs) ^ set(middle_runs))}")
    axes = (spec["slews"], spec["loads"])
    middle_axes = (midpoints(spec["slews"]), midpoints(spec["loads"]))
    rows = []
    for site, run in runs.items():
        for row in compare(f"{cell}__sbd_{site}", run, middle_runs[site], axes, middle_axes, share, floor,
                           flow.left_out(spec, [site])):
            rows.append({"library": "site", **row, "site": site})
    skip = flow.left_out(spec, list(runs))
    try:
        late, late_middle = envelope.largest(runs), envelope.largest(middle_runs)
        soon, soon_middle = _early(runs, fresh), _early(middle_runs, middle_fresh)
    except envelope.EnvelopeError as error:
        raise GridError(f"{cell}: {error}") from None
    for library, table, middle in (("aged", late, late_middle), ("early", soon, soon_middle)):
        for row in compare(f"{cell} {library}", table, middle, axes, middle_axes, share, floor, skip):
            rows.append({"library": library, **row})
    return rows


def fresh_rows(cell, spec, fresh, middle_fresh, share, floor):
    axes = (spec["slews"], spec["loads"])
    middle_axes = (midpoints(spec["slews"]), midpoints(spec["loads"]))
    return [{"library": "fresh", **row, "site": "fresh"}
            for row in compare(cell, fresh, middle_fresh, axes, middle_axes, share, floor)]


# ---------------------------------------------------------------- sessions
def middle_jobs(build, folder, specs, method, plan, fresh_cells=()):
    """Sessions at the midpoints: one for the fresh circuit of each cell of the
    plan and of `fresh_cells`, and one for each site with every corner of `plan`
    (corner, cells) where its cell works.

    Records go to FOLDER/records/CELL/SITE.json and sessions run in
    FOLDER/run/CELL/SITE; returns every job and those whose record is missing
    or came from other inputs, grid or corners."""
    rows = flow._sites(build)
    wanted = {cell: [] for cell in fresh_cells}
    for corner, cells in plan:
        for cell in cells:
            wanted.setdefault(cell, []).append((corner["simulation"], corner["resistance"], True))
    result, todo = [], []
    for cell, runs in wanted.items():
        spec = middle_spec(specs[cell])
        netlist = flow._need(build / "netlists" / f"{cell}.sp", "netlist")
        circuits = [(None, [("fresh", None, True)])]
        if runs:
            circuits += [(site, runs) for site in rows if site["cell"] == cell]
        for site, site_runs in circuits:
            name = site["site"] if site else "fresh"
            job = session.Job(cell=cell, spec=spec, method=method, netlist=netlist,
                              run_dir=folder / "run" / cell / name,
                              record=folder / "records" / cell / f"{name}.json", site=site, runs=site_runs)
            result.append(job)
            if not _reusable(job):
                todo.append(job)
    todo.sort(key=lambda job: -len(job.runs) * len(job.spec["slews"]) * len(job.spec["loads"])
              * len(job.spec["inputs"]))
    return result, todo


def _reusable(job):
    try:
        record = json.loads(job.record.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError):
        return False
    if not isinstance(record, dict) or record.get("inputs") != session.fingerprint(job) \
            or record.get("grid") != {"slews": job.spec["slews"], "loads": job.spec["loads"]}:
        return False
    held = {(run.get("simulation"), run.get("resistance")) for run in record.get("runs", [])
            if isinstance(run, dict) and run.get("arcs")}
    return all((simulation, resistance) in held for simulation, resistance, _ in job.runs)


def middle_run(job, simulation):
    """A midpoint session's timed run at one simulation, on the midpoints of the grid."""
    try:
        record = json.loads(job.record.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise GridError(f"{job.record} cannot be read: {error}") from None
    if not isinstance(record, dict) or record.get("grid") != {"slews": job.spec["slews"],
                                                              "loads": job.spec["loads"]}:
        raise GridError(f"{job.record} is not a run at the midpoints of the grid of {job.cell}")
    run = next((run for run in record.get("runs", []) if isinstance(run, dict)
                and run.get("simulation") == simulation), None)
    if run is None or not run.get("arcs"):
        failing = [row for row in (run or {}).get("dc", []) if not row.get("works")]
        raise GridError(f"{job.record} holds no timed run at {simulation}"
                        + (f"; the DC check fails: {failing}" if failing else ""))
    return run


# ---------------------------------------------------------------- check
def check(plan, specs, jobs, runs_of, fresh_of, limits_of, fresh_cells):
    """Rows of every table of the plan's cells, fresh ones once.

    `runs_of(cell, corner)` gives the site runs on the grid, `fresh_of(cell)` the
    fresh run and `limits_of(corner)` the share and floor of the bound."""
    by_name = {(job.cell, job.site["site"] if job.site else "fresh"): job for job in jobs}

    def middle(cell, site, simulation):
        if (cell, site) not in by_name:
            raise GridError(f"no session at the midpoints for {cell} {site}")
        return middle_run(by_name[(cell, site)], simulation)

    rows = []
    share, floor = flow.spec_limits()
    for cell in fresh_cells:
        rows += [{"corner": kit.CORNER, "cell": cell, **row}
                 for row in fresh_rows(cell, specs[cell], fresh_of(cell), middle(cell, "fresh", "fresh"),
                                       share, floor)]
    for corner, cells in plan:
        share, floor = limits_of(corner)
        for cell in cells:
            runs = runs_of(cell, corner)
            middle_runs = {site: middle(cell, site, corner["simulation"]) for site in runs}
            middle_fresh = middle(cell, "fresh", "fresh")
            rows += [{"corner": corner["name"], "cell": cell, **row}
                     for row in cell_rows(cell, specs[cell], runs, fresh_of(cell), middle_runs, middle_fresh,
                                          share, floor)]
    return rows


def summary(rows):
    """Worst row of each corner, cell and library, with the count of tables past the bound."""
    result = {}
    for row in rows:
        key = (row["corner"], row["cell"], row["library"])
        entry = result.setdefault(key, {"worst": row, "tables": 0, "missed": 0})
        entry["tables"] += 1
        entry["missed"] += row["ratio"] > 1
        if row["ratio"] > entry["worst"]["ratio"]:
            entry["worst"] = row
    return result


def describe(row):
    arc = row["timing_type"] + (f" when {row['when']}" if row["when"] else "")
    unit = 1e12
    return (f"{row['site'] or '-'} {row['pin']} {arc} {row['edge']} {row['kind']} at "
            f"{row['slew_ns']:.4g} ns, {row['load_pf'] * 1e3:.4g} fF: table {row['table'] * unit:.2f} ps, "
            f"ngspice {row['simulated'] * unit:.2f} ps")


def lines(rows):
    """Printed result: the worst of each corner, cell and library, then every table past the bound."""
    text = []
    for (corner, cell, library), entry in summary(rows).items():
        text.append(f"{corner} {cell.split('__')[-1]} {library}: worst {entry['worst']['ratio']:.3f} of the "
                    f"bound over {entry['tables']} tables, {describe(entry['worst'])}"
                    + (f"; {entry['missed']} tables past the bound" if entry["missed"] else ""))
    missed = [row for row in rows if row["ratio"] > 1]
    for row in sorted(missed, key=lambda row: -row["ratio"]):
        text.append(f"past the bound: {row['corner']} {row['cell'].split('__')[-1]} {row['library']} "
                    f"{row['ratio']:.3f}, {describe(row)}, {row['misses']} of {row['points']} midpoints")
    return text


# ---------------------------------------------------------------- stage
def _limits_of(corner):
    older = flow.load_toml("ageing.toml").get("older", {})
    name = "sky130_aged_older" if corner["name"] == older.get("corner") else "sky130_aged"
    return flow.spec_limits(name)


def _grid_runs(build, specs):
    def runs_of(cell, corner):
        grid = {"slews": specs[cell]["slews"], "loads": specs[cell]["loads"]}
        runs, failing = flow.site_runs(build, cell, corner, grid)
        if failing:
            raise GridError(f"{cell} has ended at {corner['name']}")
        return runs
    return runs_of


def stage(build=kit.BUILD, cells=None):
    """Every table of the CI corners and the fresh corner at the midpoints; writes
    build/checks/grid.json and returns its rows."""
    config = flow.load_toml("cells.toml")
    specs = config["cells"]
    unknown = [cell for cell in cells or () if cell not in specs]
    if unknown:
        raise GridError(f"cells {unknown} are not in config/cells.toml")
    cells = cells or list(specs)
    plan = []
    for corner, listed, _ in flow.corners_in_scope(build, "sample", config["aged"]):
        working = [cell for cell in listed if cell in cells and not flow.site_runs(build, cell, corner)[1]]
        plan.append((corner, working))
    fresh_cells = [cell for cell in config["fresh"] if cell in cells]
    jobs, todo = middle_jobs(build, build / "checks" / "grid", specs, flow.load_toml("method.toml"),
                             plan, fresh_cells)
    if todo:
        flow.run_jobs(todo, "grid check")
    rows = check(plan, specs, jobs, _grid_runs(build, specs),
                 lambda cell: flow.fresh_run(build, cell, specs[cell]), _limits_of, fresh_cells)
    path = build / "checks" / "grid.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps({"generated_by": "python -m pidra gridcheck", "rows": rows}, indent=1) + "\n")
    return rows
