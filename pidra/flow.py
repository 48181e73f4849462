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
    from .sites import classes_text, read_sites_csv
    rows = []
    for site in read_sites_csv(_need(build / "sites.csv", "netlist")):
        rows.append({"cell": site.cell, "site": site.name, "kind": site.kind, "gate": site.gate,
                     "terminal": site.terminal, "devices": " ".join(site.devices),
                     "classes": classes_text(site.classes)})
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
def jobs(build, cells=None, fresh=None, aged=None, scope="sample", sites=None, corners=None):
    """Session jobs; `sites` and `corners` narrow them to those site and corner names."""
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
    table = _corners(build)
    simulations = _simulations(table)
    timed = {}
    for corner, listed in ci_corners(table, ageing, config["aged"]):
        timed.setdefault(corner["simulation"], set()).update(listed)
    if corners:
        names = {row["name"]: row["simulation"] for row in table}
        unknown = [name for name in corners if name not in names]
        if unknown:
            raise FlowError(f"corners {unknown} are not in {build / 'ageing' / 'corners.csv'}")
        simulations = {key: value for key, value in simulations.items()
                       if key in {names[name] for name in corners}}
    rows = _sites(build)
    if sites:
        unknown = [site for site in sites if not any(r["site"] == site and r["cell"] in cells for r in rows)]
        if unknown:
            raise FlowError(f"sites {unknown} are not sites of {cells}")
    result = []
    for name in cells:
        spec = specs[name]
        netlist = _need(build / "netlists" / f"{name}.sp", "netlist")
        if not sites and not corners:
            result.append(session.Job(cell=name, spec=spec, method=method, netlist=netlist,
                                      run_dir=build / "run" / name / "fresh",
                                      record=_record_path(build, name, None),
                                      runs=[("fresh", None, name in fresh)]))
        for site in [row for row in rows if row["cell"] == name]:
            if sites and site["site"] not in sites:
                continue
            runs = []
            for simulation, resistance in simulations.items():
                timed_here = name in aged and (scope == "release" or name in timed.get(simulation, ()))
                runs.append((simulation, resistance, timed_here))
            # a narrowed session keeps out of the full session's folder, whose
            # deck and log the full record names
            record = _record_path(build, name, site["site"])
            run_dir = build / "run" / name / site["site"]
            if corners:
                record = record.with_suffix(".update.json")
                run_dir = run_dir / "update"
            result.append(session.Job(cell=name, spec=spec, method=method, netlist=netlist,
                                      run_dir=run_dir, record=record, site=site, runs=runs))
    result.sort(key=lambda job: -sum(1 for run in job.runs if run[2]))
    return result


def merge_record(base, update):
    """Put the runs of a session narrowed by corner into the site's full record."""
    records = []
    for path in (base, update):
        if not path.is_file():
            raise FlowError(f"{path} is missing; a run narrowed by corner updates a full record")
        try:
            records.append(json.loads(path.read_text()))
        except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
            raise FlowError(f"{path} cannot be read: {error}") from None
    whole, part = records
    places = {run.get("simulation"): index for index, run in enumerate(whole.get("runs", []))}
    for run in part["runs"]:
        if run["simulation"] not in places:
            raise FlowError(f"{base} holds no run at {run['simulation']} to replace")
        whole["runs"][places[run["simulation"]]] = run
    # runs from other code or inputs make the record one that no release reuses
    if part.get("inputs") != whole.get("inputs"):
        whole["inputs"] = "mixed"
    whole.setdefault("updates", []).append(
        {key: part[key] for key in ("site", "deck", "log", "transients", "seconds", "resident_mb")}
        | {"simulations": [run["simulation"] for run in part["runs"]]})
    base.write_text(json.dumps(whole, indent=1))
    update.unlink()
    return base


def _run_job(job):
    try:
        return str(session.run(job)), None
    except Exception as error:
        return None, f"{job.name}: {error}"


def run_jobs(todo, what):
    """Every session of the list, one a worker; a failed one stops `what` after the others end."""
    with multiprocessing.get_context("spawn").Pool(min(workers(), len(todo)), maxtasksperchild=1) as pool:
        results = pool.map(_run_job, todo, chunksize=1)
    errors = [error for _, error in results if error]
    if errors:
        raise FlowError(f"{what} stopped:\n  " + "\n  ".join(errors))
    return results


def characterise(build, cells=None, fresh=None, aged=None, scope="sample", sites=None, corners=None):
    todo = jobs(build, cells, fresh, aged, scope, sites, corners)
    if cells is None and sites is None and corners is None and scope == "sample":
        # the ring study's sessions fill the cores that the longest sessions leave
        from . import ringstudy
        todo += ringstudy.jobs(build)
    if not todo:
        raise FlowError("no session to run")
    results = run_jobs(todo, "characterisation")
    if corners:
        return [str(merge_record(_record_path(build, job.cell, job.site["site"]), job.record)) for job in todo]
    return [path for path, _ in results]


# ---------------------------------------------------------------- CI corners
def sample_corner(corners, ageing):
    name = ageing.get("sample")
    for row in corners:
        if row["name"] == name:
            return row
    raise FlowError(f"the sample corner {name!r} of config/ageing.toml is not in the corner list")


def ci_corners(corners, ageing, aged):
    """The sample corner with every aged cell, then the older corner with its listed cells."""
    result = [(sample_corner(corners, ageing), list(aged))]
    older = ageing.get("older")
    if older is None:
        return result
    if not isinstance(older, dict) or set(older) != {"corner", "cells"}:
        raise FlowError("[older] of config/ageing.toml must give exactly corner and cells")
    row = next((row for row in corners if row["name"] == older["corner"]), None)
    if row is None:
        raise FlowError(f"the older corner {older['corner']!r} of config/ageing.toml is not in the corner list")
    strangers = [cell for cell in older["cells"] if cell not in aged]
    if strangers:
        raise FlowError(f"[older] of config/ageing.toml lists {strangers}, which are not aged cells")
    return result + [(row, list(older["cells"]))]


def dc_failures(build, cells, corner):
    """Failing DC rows of each cell's failing sites at one corner; a working cell maps to {}."""
    result = {}
    for name in cells:
        result[name] = {site: [row for row in run["dc"] if not row["works"]]
                        for site, run in dc_runs(build, name, corner).items() if not run["works"]}
    return result


def corners_in_scope(build, scope, aged):
    """Corners a library stage writes, each with the cells timed there and the others that have ended."""
    corners = _corners(build)
    if scope == "sample":
        chosen = ci_corners(corners, load_toml("ageing.toml"), aged)
    else:
        chosen = [(row, list(aged)) for row in corners]
    result = []
    for corner, cells in chosen:
        others = [name for name in aged if name not in cells]
        ended = {name: sites for name, sites in dc_failures(build, others, corner).items() if sites}
        result.append((corner, cells, ended))
    return result


def choose_sample(build):
    """Oldest default corner at which every site of every cell holds logic levels."""
    corners = _corners(build)
    ageing = load_toml("ageing.toml")
    config = load_toml("cells.toml")
    aged = config.get("aged", list(config["cells"]))

    # failing sites of every cell at each distinct resistance
    scan = {corner["simulation"]: dc_failures(build, list(config["cells"]), corner)
            for corner in {row["simulation"]: row for row in corners}.values()}
    failing = {}
    for simulation, cells in scan.items():
        for name, sites in cells.items():
            for site, states in sites.items():
                failing.setdefault(simulation, []).append({"cell": name, "site": site, "states": states})
    working = [row for row in corners if row["simulation"] not in failing]
    if not working:
        raise FlowError("no default corner keeps every site working")

    # the lowest resistance that still works, named by its fastest growth rate
    best = min(working, key=lambda row: (row["resistance"], -row["gr"]))
    configured = sample_corner(corners, ageing)
    result = {"chosen": best["name"], "configured": configured["name"],
              "resistance": best["resistance"], "failing": failing, "ci": []}
    problems = []
    if best["simulation"] != configured["simulation"]:
        problems.append(f"the DC scan picks {best['name']} as the sample corner, while "
                        f"config/ageing.toml names {configured['name']}")

    # every CI corner's cells against the DC scan there
    for corner, listed in ci_corners(corners, ageing, aged):
        ended = {cell: sites for cell, sites in scan[corner["simulation"]].items() if cell in aged and sites}
        result["ci"].append({"corner": corner["name"], "cells": listed, "ended": ended})
        problems += list_errors(corner["name"], listed, ended, aged)
    older = ageing.get("older")
    if older is not None:
        row = next(row for row in corners if row["name"] == older["corner"])
        step = ageing.get("defaults", {}).get("step")
        if row["gr"] != configured["gr"] or step is None \
                or abs(row["years"] - configured["years"] - step) > 1e-9:
            problems.append(f"the older corner {row['name']} must be one step of {step} years older "
                            f"than {configured['name']} at its growth rate")

    (build / "ageing").mkdir(parents=True, exist_ok=True)
    (build / "ageing" / "sample.json").write_text(json.dumps(result, indent=1))
    if problems:
        raise FlowError("\n  ".join(problems))
    return result


def list_errors(corner, listed, ended, cells):
    """A listed cell that has ended, or a working cell left off the list, each named."""
    errors = []
    for cell in cells:
        if cell in listed and cell in ended:
            sites = ", ".join(f"{site} ({', '.join(row['state'] for row in rows)})"
                              for site, rows in ended[cell].items())
            errors.append(f"{cell} is listed at {corner} but has ended there: {sites} fail the DC check")
        elif cell not in listed and cell not in ended:
            errors.append(f"{cell} works at {corner} (every site passes the DC check) but is not listed")
    strangers = [cell for cell in listed if cell not in cells]
    if strangers:
        errors.append(f"{strangers} are listed at {corner} but are not aged cells")
    return errors


def configuration_errors(build, path, ended=None, aged=None, kind="aged"):
    """A signoff configuration's site and aged (or early) cells against the DC records of the build.

    `ended` maps each cell that has ended at the corner to its failing sites, where
    the caller has read the DC runs already, and `aged` lists the cells judged
    (default: the aged cells of cells.toml). An early configuration holds no site cell."""
    try:
        with open(path, "rb") as handle:
            configuration = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise FlowError(f"{path} cannot be read: {error}") from None
    names = [row.get("name") for row in configuration.get("corner", [])]
    if len(names) != 1:
        raise FlowError(f"{path} must name exactly one corner, found {names}")
    corner = next((row for row in _corners(build) if row["name"] == names[0]), None)
    if corner is None:
        raise FlowError(f"{path} names corner {names[0]}, which is not in the corner list")

    aged = load_toml("cells.toml")["aged"] if aged is None else aged
    listed = [row["name"] for row in configuration.get("cell", [])]
    library = configuration.get("library", {}).get("cells", [])
    if ended is None:
        ended = {cell: sites for cell, sites in dc_failures(build, aged, corner).items() if sites}
    errors = list_errors(corner["name"], listed, ended, aged)

    # site cells follow their aged cell, in both directions
    wanted = {f"{row['cell']}__sbd_{row['site']}" for row in _sites(build)
              if row["cell"] in aged and row["cell"] not in ended and kind == "aged"}
    present = {name for name in library if "__sbd_" in name}
    for name in sorted(present - wanted):
        errors.append(f"site cell {name} is listed in {path} but its cell has ended or it is no site of the build")
    for name in sorted(wanted - present):
        errors.append(f"site cell {name} of a working cell is not listed in {path}")
    for name in listed:
        if name not in library:
            errors.append(f"aged cell {name} has a [[cell]] entry but is not in [library] cells of {path}")
    return errors + bench_errors(configuration, path, [cell for cell in aged if cell not in ended], kind)


# benches of each working cell by kind of configuration: bench prefix, module,
# its option, and the rows with the figure that each binds. The first bench
# judges the cell in place of signoff's logic and arcs checks.
BENCHES = {
    "aged":  [("envelope", "envelope_bench", "",
               {"envelope_arcs": "arc_error_ratio", "envelope_leakage": "leakage_error_ratio",
                "site_arcs": "site_arc_error_ratio", "site_leakage": "site_leakage_error_ratio",
                "early_arcs": "early_error_ratio", "envelope_points": "points"}),
              ("derate", "derate_check", "",
               {"derate_error": "derate_error_ratio", "derate_bound": "derate_bound_miss_ps",
                "derate_points": "derate_points"}),
              ("ring", "ring", "",
               {"ring_error": "ring_error_ratio", "ring_sdf": "ring_sdf_ratio", "ring_cases": "ring_cases"})],
    "early": [("early", "envelope_bench", "--early",
               {"early_arcs": "early_error_ratio", "early_points": "points"})],
}
BENCH_ROWS = BENCHES["aged"][0][3]
# benches that judge some cells only, by bench prefix; the others judge every working cell
BENCH_CELLS = {"ring": {"sky130_fd_sc_hd__inv_4"}}
# least value of each count row, by row prefix; ratio rows have max 1
ROW_LEAST = {"envelope_points": 8, "early_points": 8, "derate_points": 1, "ring_cases": 21}


def judged_by(prefix, cell):
    """Whether the bench of that prefix judges the cell where it works."""
    return prefix not in BENCH_CELLS or cell in BENCH_CELLS[prefix]


def bench_errors(configuration, path, working, kind="aged"):
    """Each working cell judged by its own benches and rows; no bench or row for another cell."""
    errors = []
    cells = {row.get("name"): row for row in configuration.get("cell", [])}
    benches = {row.get("name"): row for row in configuration.get("bench", [])}
    rows = {row.get("name"): row for row in configuration.get("spec", [])}
    expected_benches, expected_rows = set(), set()
    for cell in working:
        short = cell.split("__")[-1]
        for number, (prefix, module, option, figures) in enumerate(BENCHES[kind]):
            if not judged_by(prefix, cell):
                continue
            bench = f"{prefix}_{short}"
            expected_benches.add(bench)
            if number == 0 and cells.get(cell, {}).get("bench") != bench:
                errors.append(f"[[cell]] {cell} of {path} is not judged by bench {bench}")
            command = benches.get(bench, {}).get("command", "")
            if benches.get(bench, {}).get("cell") != cell or f"pidra.checks.{module} --cell {cell} " not in command \
                    or (option and f" {option}" not in command):
                errors.append(f"{path} has no [[bench]] {bench} that runs pidra.checks.{module} "
                              f"{option + ' ' if option else ''}on {cell}")
            for row_prefix, figure in figures.items():
                name = f"{row_prefix}_{short}"
                expected_rows.add(name)
                row = rows.get(name)
                if row is None or row.get("figure") != f"{bench}.{figure}":
                    errors.append(f"{path} has no [[spec]] {name} on figure {bench}.{figure}")
    prefixes = {prefix for entry in BENCHES.values() for prefix, _, _, _ in entry}
    row_prefixes = {row for entry in BENCHES.values() for _, _, _, figures in entry for row in figures}
    for bench in sorted(set(benches) - expected_benches):
        if any(bench.startswith(prefix + "_") for prefix in prefixes):
            errors.append(f"[[bench]] {bench} of {path} judges no working cell of its corner")
    for name in sorted(set(rows) - expected_rows):
        if any(name.startswith(prefix + "_") for prefix in row_prefixes):
            errors.append(f"[[spec]] {name} of {path} binds no working cell of its corner")
    return errors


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
def dc_runs(build, cell, corner, grid=None):
    """Run of every site of a cell at one corner, each holding at least its DC check;
    with `grid` ({"slews", "loads"}), each record must have been timed on it."""
    runs = {}
    for site in [row for row in _sites(build) if row["cell"] == cell]:
        path = _need(_record_path(build, cell, site["site"]), "characterise")
        try:
            record = json.loads(path.read_text())
        except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
            raise FlowError(f"{path} cannot be read: {error}") from None
        runs_here = record.get("runs") if isinstance(record, dict) else None
        run = next((r for r in runs_here or [] if isinstance(r, dict)
                    and r.get("simulation") == corner["simulation"]), None)
        if run is None or not isinstance(run.get("works"), bool) or not isinstance(run.get("dc"), list):
            raise FlowError(f"{path} holds no DC check at {corner['name']}")
        if grid is not None and record.get("grid") != grid:
            raise FlowError(f"{path} was timed on another grid than config/cells.toml gives {cell}")
        runs[site["site"]] = run
    if not runs:
        raise FlowError(f"{cell} has no site in {build / 'sites.csv'}")
    return runs


def site_runs(build, cell, corner, grid=None):
    """Runs of every site of a cell at one corner, and the DC rows of the sites that fail there."""
    runs, failing = {}, {}
    for site, run in dc_runs(build, cell, corner, grid).items():
        if not run["works"]:
            failing[site] = [row for row in run["dc"] if not row["works"]]
        elif "arcs" not in run:
            raise FlowError(f"{cell}__sbd_{site} has no timing at {corner['name']}")
        else:
            runs[site] = run
    return runs, failing


def fresh_run(build, cell, spec):
    """Timed run of the fresh cell, on the cell's present grid."""
    path = _need(_record_path(build, cell, None), "characterise")
    try:
        record = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise FlowError(f"{path} cannot be read: {error}") from None
    runs = record.get("runs") if isinstance(record, dict) else None
    if not isinstance(runs, list) or len(runs) != 1 or not isinstance(runs[0], dict) \
            or runs[0].get("simulation") != "fresh":
        raise FlowError(f"{path} holds no fresh run")
    run = runs[0]
    if "arcs" not in run:
        raise FlowError(f"fresh {cell} has no timing: "
                        + json.dumps([row for row in run.get("dc", []) if not row.get("works")]))
    grid = {"slews": spec["slews"], "loads": spec["loads"]}
    if record.get("grid") != grid:
        raise FlowError(f"{path} was timed on another grid than config/cells.toml gives {cell}")
    return run


def _area(cell):
    from .netlist import cell_area
    return cell_area(cell)


def libraries(build, scope="sample"):
    config = load_toml("cells.toml")
    specs = config["cells"]
    fresh, aged = config["fresh"], config["aged"]
    written = []

    # fresh library
    entries = []
    for name in fresh:
        entries.append((name, name, specs[name], _area(name), fresh_run(build, name, specs[name]), None))
    path = build / "lib" / f"{kit.CORNER}.lib"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(liberty.library(kit.CORNER, kit.CORNER, entries,
                                    "Generated by python -m pidra libraries from fresh ngspice runs"))
    written.append(path)

    # site libraries, one per corner in scope; a cell with any site that fails
    # the DC check there leaves the corner whole, with all of its sites
    for corner, cells, ended in corners_in_scope(build, scope, aged):
        entries = []
        for name in cells:
            runs, failing = site_runs(build, name, corner)
            if failing:
                ended[name] = failing
                continue
            entries += site_entries(build, name, specs[name], runs, corner,
                                    build / "netlists" / "sites" / corner["name"])
        path = build / "lib" / "sites" / f"{corner['name']}.lib"
        write_library(path, corner, entries, "Generated by python -m pidra libraries from site ngspice runs")
        path.with_suffix(".ended").write_text(json.dumps(ended, indent=1) + "\n")
        written.append(path)
    return written


def site_entries(build, name, spec, runs, corner, netlist_folder):
    """Library entries of a working cell's site cells; writes each site netlist with the corner's R."""
    from .netlist import read_subckt, write_site_netlist
    from .sites import INVERTER
    cell = read_subckt(name, build / "netlists" / f"{name}.sp")
    entries = []
    for site in [row for row in _sites(build) if row["cell"] == name]:
        site_name = f"{name}__sbd_{site['site']}"
        netlist = netlist_folder / f"{site_name}.sp"
        netlist.parent.mkdir(parents=True, exist_ok=True)
        write_site_netlist(cell, session._site_object_from(name, site), corner["resistance"], netlist,
                           spec.get("three_state"))
        far = "an inverter of it" if site["terminal"] == INVERTER else site["terminal"]
        comment = f"Rsbd {site['gate']} to {far}, {corner['resistance']:.6g} Ohm"
        if spec.get("three_state") and site["kind"] == "load":
            comment += f", open while {spec['three_state']} disables {site['gate']}"
        run = runs[site["site"]]
        edges = left_out(spec, [site["site"]])
        if edges:
            run = without(run, edges, site_name)
            comment += "; left out: " + ", ".join(" ".join(edge) for edge in edges)
        entries.append((site_name, name, spec, _area(name), run, comment))
    return entries


def write_library(path, corner, entries, comment, library_name=None):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(liberty.library(library_name or corner["name"], corner["name"], entries, comment))
    return path


# ---------------------------------------------------------------- limits
def spec_limits(name="sky130_fresh"):
    path = kit.ROOT / "signoff" / f"{name}.limits.toml"
    try:
        with open(path, "rb") as handle:
            limits = tomllib.load(handle)["limits"]
        return limits["arc_error_pct"] / 100.0, limits["arc_error_ps"] * 1e-12
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        raise FlowError(f"{path} does not give arc_error_pct and arc_error_ps: {error}") from None
