# ----------------------------------------------------------------------------
# flow.py : stage wiring, worker pool and sample corner
# ----------------------------------------------------------------------------
import dataclasses
import json
import multiprocessing
import os
import tomllib

from . import kit, liberty, session


class FlowError(RuntimeError):
    pass


def load_toml(name):
    path = kit.CONFIG / name
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise FlowError(f"{path} is missing") from None
    except tomllib.TOMLDecodeError as error:
        raise FlowError(f"{path} cannot be read: {error}") from None


def _need(path, stage):
    if not path.is_file():
        raise FlowError(f"{path} is missing; run `python -m pidra {stage}` first")
    return path


def _sites(build):
    """Rows of sites.csv as dicts, devices space-separated as in the file."""
    from .sites import read_sites_csv
    rows = []
    for site in read_sites_csv(_need(build / "sites.csv", "netlist")):
        rows.append({"cell": site.cell, "site": site.name, "kind": site.kind, "gate": site.gate,
                     "terminal": site.terminal, "devices": " ".join(site.devices)})
    return rows


def _corners(build):
    from .ageing import read_corners_csv
    return [dataclasses.asdict(corner)
            for corner in read_corners_csv(_need(build / "ageing" / "corners.csv", "corners"))]


def _simulations(corners):
    """Distinct resistances of the corner list, one per simulation id."""
    result = {}
    for row in corners:
        result.setdefault(row["simulation"], row["resistance"])
    return result


def workers():
    # the cores this process may use, which taskset and CI runners can narrow
    return int(os.environ.get("PIDRA_WORKERS", len(os.sched_getaffinity(0))))


def _record_path(build, cell, site):
    return build / "records" / cell / f"{site or 'fresh'}.json"


# ---------------------------------------------------------------- characterise
def jobs(build, cells=None, fresh=None, aged=None, scope="sample"):
    config = load_toml("cells.toml")
    method = load_toml("method.toml")
    ageing = load_toml("ageing.toml")
    specs = config["cells"]
    cells = cells or list(specs)
    fresh = set(config["fresh"] if fresh is None else fresh)
    aged = set(config["aged"] if aged is None else aged)
    for name in cells:
        if name not in specs:
            raise FlowError(f"cell {name} is not in config/cells.toml")
    corners = _corners(build)
    simulations = _simulations(corners)
    sample = sample_corner(corners, ageing)
    result = []
    for name in cells:
        spec = specs[name]
        netlist = _need(build / "netlists" / f"{name}.sp", "netlist")
        result.append(session.Job(cell=name, spec=spec, method=method, netlist=netlist,
                                  run_dir=build / "run" / name / "fresh",
                                  record=_record_path(build, name, None),
                                  runs=[("fresh", None, name in fresh)]))
        for site in [row for row in _sites(build) if row["cell"] == name]:
            runs = []
            for simulation, resistance in simulations.items():
                timed_here = name in aged and (scope == "release" or simulation == sample["simulation"])
                runs.append((simulation, resistance, timed_here))
            result.append(session.Job(cell=name, spec=spec, method=method, netlist=netlist,
                                      run_dir=build / "run" / name / site["site"],
                                      record=_record_path(build, name, site["site"]),
                                      site=site, runs=runs))
    result.sort(key=lambda job: -sum(1 for run in job.runs if run[2]))
    return result


def _run_job(job):
    try:
        return str(session.run(job)), None
    except Exception as error:
        return None, f"{job.name}: {error}"


def characterise(build, cells=None, fresh=None, aged=None, scope="sample"):
    todo = jobs(build, cells, fresh, aged, scope)
    with multiprocessing.get_context("spawn").Pool(workers(), maxtasksperchild=1) as pool:
        results = pool.map(_run_job, todo, chunksize=1)
    errors = [error for _, error in results if error]
    if errors:
        raise FlowError("characterisation stopped:\n  " + "\n  ".join(errors))
    return [path for path, _ in results]


# ---------------------------------------------------------------- sample corner
def sample_corner(corners, ageing):
    name = ageing.get("sample")
    for row in corners:
        if row["name"] == name:
            return row
    raise FlowError(f"the sample corner {name!r} of config/ageing.toml is not in the corner list")


def choose_sample(build):
    """Oldest default corner at which every site of every cell holds logic levels."""
    corners = _corners(build)
    ageing = load_toml("ageing.toml")
    specs = load_toml("cells.toml")["cells"]
    failing = {}
    for name in specs:
        for site in [row for row in _sites(build) if row["cell"] == name]:
            path = _need(_record_path(build, name, site["site"]), "characterise")
            record = json.loads(path.read_text())
            for run in record["runs"]:
                if not run["works"]:
                    bad = [row for row in run["dc"] if not row["works"]]
                    failing.setdefault(run["simulation"], []).append(
                        {"cell": name, "site": site["site"], "states": bad})
    working = [row for row in corners if row["simulation"] not in failing]
    if not working:
        raise FlowError("no default corner keeps every site working")
    # the lowest resistance that still works, named by its fastest growth rate
    best = min(working, key=lambda row: (row["resistance"], -row["gr"]))
    configured = sample_corner(corners, ageing)
    result = {"chosen": best["name"], "configured": configured["name"],
              "resistance": best["resistance"], "failing": failing}
    (build / "ageing").mkdir(parents=True, exist_ok=True)
    (build / "ageing" / "sample.json").write_text(json.dumps(result, indent=1))
    if best["simulation"] != configured["simulation"]:
        raise FlowError(f"the DC scan picks {best['name']} as the sample corner, while "
                        f"config/ageing.toml names {configured['name']}")
    return result


# ---------------------------------------------------------------- arcs left out
def left_out(spec, sites):
    """Arc edges of a cell's left_out entries that name any of `sites`."""
    result = []
    for entry in spec.get("left_out", []):
        keys = {"pin", "timing_type", "output_edge", "sites"}
        if set(entry) != keys:
            raise FlowError(f"left_out entry {entry} must give exactly {sorted(keys)}")
        if set(entry["sites"]) & set(sites):
            result.append((entry["pin"], entry["timing_type"], entry["output_edge"]))
    return result


def without(run, edges, name):
    """A copy of a run whose listed arc edges carry no timing tables; energy stays."""
    arcs = []
    found = set()
    for arc in run["arcs"]:
        key = (arc["pin"], arc.get("timing_type", "combinational"), arc["output_edge"])
        if key in edges:
            arc = dict(arc, delay=None, transition=None)
            found.add(key)
        arcs.append(arc)
    missing = set(edges) - found
    if missing:
        raise FlowError(f"{name}: left_out names arcs that the run does not hold: {sorted(missing)}")
    return dict(run, arcs=arcs)


# ---------------------------------------------------------------- libraries
def site_runs(build, cell, corner):
    """Runs of every site of a cell at one corner, and the DC rows of the sites that fail there."""
    runs, failing = {}, {}
    for site in [row for row in _sites(build) if row["cell"] == cell]:
        path = _need(_record_path(build, cell, site["site"]), "characterise")
        try:
            record = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise FlowError(f"{path} cannot be read: {error}") from None
        run = next((r for r in record.get("runs", []) if r.get("simulation") == corner["simulation"]), None)
        if run is None or "works" not in run:
            raise FlowError(f"{path} holds no DC check at {corner['name']}")
        if not run["works"]:
            failing[site["site"]] = [row for row in run["dc"] if not row["works"]]
        elif "arcs" not in run:
            raise FlowError(f"{cell}__sbd_{site['site']} has no timing at {corner['name']}")
        else:
            runs[site["site"]] = run
    if not runs and not failing:
        raise FlowError(f"{cell} has no site in {build / 'sites.csv'}")
    return runs, failing


def _area(cell):
    from .netlist import cell_area
    return cell_area(cell)


def libraries(build, scope="sample"):
    from .netlist import read_subckt, write_site_netlist
    config = load_toml("cells.toml")
    specs = config["cells"]
    fresh, aged = config["fresh"], config["aged"]
    corners = _corners(build)
    ageing = load_toml("ageing.toml")
    written = []

    # fresh library
    entries = []
    for name in fresh:
        record = json.loads(_need(_record_path(build, name, None), "characterise").read_text())
        run = record["runs"][0]
        if "arcs" not in run:
            raise FlowError(f"fresh {name} has no timing: "
                            + json.dumps([r for r in run["dc"] if not r["works"]]))
        entries.append((name, name, specs[name], _area(name), run, None))
    path = build / "lib" / f"{kit.CORNER}.lib"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(liberty.library(kit.CORNER, kit.CORNER, entries,
                                    "Generated by python -m pidra libraries from fresh ngspice runs"))
    written.append(path)

    # site libraries, one per corner in scope; a cell with any site that fails
    # the DC check there leaves the corner whole, with all of its sites
    chosen = [sample_corner(corners, ageing)] if scope == "sample" else corners
    for corner in chosen:
        entries, ended = [], {}
        for name in aged:
            cell = read_subckt(name, build / "netlists" / f"{name}.sp")
            runs, failing = site_runs(build, name, corner)
            if failing:
                ended[name] = failing
                continue
            for site in [row for row in _sites(build) if row["cell"] == name]:
                site_name = f"{name}__sbd_{site['site']}"
                netlist = build / "netlists" / "sites" / corner["name"] / f"{site_name}.sp"
                netlist.parent.mkdir(parents=True, exist_ok=True)
                write_site_netlist(cell, session._site_object_from(name, site), corner["resistance"], netlist)
                comment = f"Rsbd {site['gate']} to {site['terminal']}, {corner['resistance']:.6g} Ohm"
                run = runs[site["site"]]
                edges = left_out(specs[name], [site["site"]])
                if edges:
                    run = without(run, edges, site_name)
                    comment += "; left out: " + ", ".join(" ".join(edge) for edge in edges)
                entries.append((site_name, name, specs[name], _area(name), run, comment))
        path = build / "lib" / "sites" / f"{corner['name']}.lib"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(liberty.library(corner["name"], corner["name"], entries,
                                        "Generated by python -m pidra libraries from site ngspice runs"))
        path.with_suffix(".ended").write_text(json.dumps(ended, indent=1) + "\n")
        written.append(path)
    return written


# ---------------------------------------------------------------- grid check
def spec_limits(name="sky130_fresh"):
    path = kit.ROOT / "signoff" / f"{name}.limits.toml"
    try:
        with open(path, "rb") as handle:
            limits = tomllib.load(handle)["limits"]
        return limits["arc_error_pct"] / 100.0, limits["arc_error_ps"] * 1e-12
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        raise FlowError(f"{path} does not give arc_error_pct and arc_error_ps: {error}") from None


def _midpoints(axis):
    return [(a + b) / 2 for a, b in zip(axis, axis[1:])]


def grid_jobs(build, cells):
    """Every cell of the timed grids at the midpoints of its intervals."""
    result = []
    for job in jobs(build, cells):
        timed = [run for run in job.runs if run[2]]
        if not timed:
            continue
        spec = dict(job.spec, slews=_midpoints(job.spec["slews"]), loads=_midpoints(job.spec["loads"]))
        site = job.site["site"] if job.site else "fresh"
        result.append(session.Job(cell=job.cell, spec=spec, method=job.method, netlist=job.netlist,
                                  run_dir=build / "run" / "grid" / job.cell / site,
                                  record=build / "checks" / "grid" / job.cell / f"{site}.json",
                                  site=job.site, runs=timed))
    return result


def worst_miss(slews, loads, table, middle_slews, middle_loads, simulated, share, floor):
    """Largest miss of the table against runs between its points, as a share of the bound.

    `slews` and `loads` are in seconds and farads, the middle axes in ns and pF."""
    from .table import lookup
    worst = (0.0, None)
    for i, slew in enumerate(middle_slews):
        for j, load in enumerate(middle_loads):
            value = simulated[i][j]
            looked_up = lookup(slews, loads, table, slew * 1e-9, load * 1e-12)
            ratio = abs(looked_up - value) / max(share * abs(value), floor)
            if ratio > worst[0]:
                worst = (ratio, (slew, load, looked_up, value))
    return worst


def _arc_key(arc):
    return (arc["pin"], arc.get("timing_type", "combinational"), arc["sense"], arc.get("when"),
            arc["output_edge"])


def grid_check(build, cells=None):
    """Worst miss between grid points, as a share of the specification's bound."""
    share, floor = spec_limits()
    todo = grid_jobs(build, cells)
    with multiprocessing.get_context("spawn").Pool(workers(), maxtasksperchild=1) as pool:
        results = pool.map(_run_job, todo, chunksize=1)
    errors = [error for _, error in results if error]
    if errors:
        raise FlowError("grid check stopped:\n  " + "\n  ".join(errors))
    report = []
    for job in todo:
        site = job.site["site"] if job.site else None
        main = json.loads(_record_path(build, job.cell, site).read_text())
        middle = json.loads(job.record.read_text())
        for run in middle["runs"]:
            reference = next(r for r in main["runs"] if r["simulation"] == run["simulation"])
            slews = [s * 1e-9 for s in main["grid"]["slews"]]
            loads = [c * 1e-12 for c in main["grid"]["loads"]]
            for arc in run.get("arcs", []):
                base = next(a for a in reference["arcs"]
                            if _arc_key(a) == _arc_key(arc))
                for kind in ("delay", "transition"):
                    if base.get(kind) is None:
                        continue
                    ratio, at = worst_miss(slews, loads, base[kind], job.spec["slews"],
                                           job.spec["loads"], arc[kind], share, floor)
                    report.append({"cell": job.cell, "site": site or "fresh", "pin": arc["pin"],
                                   "timing_type": arc["timing_type"], "when": arc["when"],
                                   "edge": arc["output_edge"], "kind": kind, "ratio": ratio, "at": at})
    path = build / "checks" / "grid.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(report, indent=1))
    return report
