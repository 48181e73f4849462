# ----------------------------------------------------------------------------
# release.py : every default corner, written and judged
# ----------------------------------------------------------------------------
import datetime
import json
import math
import multiprocessing
import os
import re
import shutil
import subprocess
import sys
import time as clock
from concurrent.futures import ProcessPoolExecutor, ThreadPoolExecutor, as_completed
from concurrent.futures.process import BrokenProcessPool
from pathlib import Path

from . import derate, envelope, flow, gridcheck, kit, liberty, session
from .logic import Function

CONFIGURATION = "sky130_aged"
EARLY         = "sky130_early"
LIMITS        = "signoff/sky130_aged.limits.toml"
PENDING       = kit.ROOT / "signoff" / "pending"
REPORT        = kit.ROOT / "doc" / "release.md"
ENERGY_CELL   = "sky130_fd_sc_hd__ebufn_2"
VERDICT       = re.compile(r"^SIGNOFF (PASS|OPEN|PARTIAL|FAIL|ERROR)\b")
FIGURE        = re.compile(r"^(\w+) = (\S+)$")

# bench rows of each cell, as the report names them
BENCH_FIGURES = (("aged arcs", "envelope_arcs"), ("site arcs", "site_arcs"),
                 ("aged leakage", "envelope_leakage"), ("site leakage", "site_leakage"),
                 ("early arcs", "early_arcs"), ("derate", "derate_error"), ("derate bound", "derate_bound"),
                 ("ring", "ring_error"))

CAPACITANCE_DIFFERS = ("a site cell's pin capacitance leaves out the charge that its breakdown "
                       "resistor conducts over the edge, which charge over swing counts")
AGED_REASON = ("each table entry is the largest over the cell's breakdown sites, so no single netlist "
               "reproduces it; the envelope bench runs every site and takes its own largest")
EARLY_REASON = ("each delay and slew entry is the smallest over the fresh cell and its breakdown sites, so "
                "no single netlist reproduces it; the envelope bench runs the fresh cell and every site and "
                "takes its own smallest")
BENCH_OPTIONS = {"envelope_bench": "--limits {limits} --libraries {here}",
                 "derate_check": "--limits {limits} --libraries {here} --fresh {fresh} --derates {here}",
                 "ring": "--libraries {here} --fresh {fresh} --netlists {here}/netlists"}


class ReleaseError(flow.FlowError):
    pass


# ---------------------------------------------------------------- records
def read_record(path):
    """A session record, or None where there is none; one that cannot be read stops the release."""
    if not path.exists():
        return None
    try:
        record = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise ReleaseError(f"{path} cannot be read as a session record ({error}); it is not taken "
                           "as done, so remove it to run its session again") from None
    if not isinstance(record, dict) or not isinstance(record.get("runs"), list) \
            or not isinstance(record.get("grid"), dict) or not isinstance(record.get("cell"), str):
        raise ReleaseError(f"{path} is not a session record (cell, grid or runs missing); it is not "
                           "taken as done, so remove it to run its session again")
    return record


def _close(value, reference):
    return isinstance(value, (int, float)) and not isinstance(value, bool) \
        and math.isclose(value, reference, rel_tol=1e-9)


def find_run(records, simulation, resistance, timed, grid):
    """First finished run at one resistance: (record path, run) or None.

    A timed run must come from a record of the cell's present grid."""
    for path, record in records:
        if timed and record["grid"] != grid:
            continue
        for run in record["runs"]:
            if not isinstance(run, dict) or run.get("simulation") != simulation:
                continue
            if not _close(run.get("resistance"), resistance):
                continue
            if not isinstance(run.get("works"), bool) or not isinstance(run.get("dc"), list):
                continue
            if timed and not run.get("arcs"):
                continue
            return path, run
    return None


class Records:
    """Session records of one build and release, read once each."""

    def __init__(self, build, release, specs, method):
        self.build = build
        self.release = release
        self.specs = specs
        self.method = method
        self.cache = {}

    def of(self, cell, site):
        """Records of one cell and site that came from the present code and inputs:
        the CI session's, then the release's own sessions'. A record from other
        inputs is passed over, and its session runs again."""
        key = (cell, site["site"])
        if key not in self.cache:
            found = []
            inputs = session.fingerprint(_job(self.build, self.release, self.specs[cell], self.method,
                                              cell, site, [], "inputs"))
            ci = flow._record_path(self.build, cell, site["site"])
            own = sorted((self.release / "records" / cell).glob(f"{site['site']}.*.json"))
            for path in [ci] + own:
                record = read_record(path)
                if record is None:
                    continue
                if record["cell"] != cell:
                    raise ReleaseError(f"{path} is a record of {record['cell']}, not of {cell}; "
                                       "remove it to run its session again")
                if record.get("inputs") == inputs:
                    found.append((path, record))
            self.cache[key] = found
        return self.cache[key]


def _job(build, release, spec, method, cell, site, runs, kind):
    tag = f"{kind}.{'-'.join(run[0] for run in runs)}"
    return session.Job(cell=cell, spec=spec, method=method,
                       netlist=build / "netlists" / f"{cell}.sp",
                       run_dir=release / "run" / cell / f"{site['site']}.{tag}",
                       record=release / "records" / cell / f"{site['site']}.{tag}.json",
                       site=site, runs=runs)


def _fresh_job(build, release, spec, method, cell):
    return session.Job(cell=cell, spec=spec, method=method,
                       netlist=build / "netlists" / f"{cell}.sp",
                       run_dir=release / "run" / cell / "fresh.timed",
                       record=release / "records" / cell / "fresh.timed.json",
                       runs=[("fresh", None, True)])


# ---------------------------------------------------------------- plan
def fresh_scan(build, release, specs, cells, method):
    """Timed fresh run of every cell, for the early libraries, and the fresh
    sessions still to run. The CI session's record is taken where it came from
    the present code, inputs and grid."""
    found, todo = {}, []
    for cell in cells:
        spec = specs[cell]
        job = _fresh_job(build, release, spec, method, cell)
        inputs = session.fingerprint(job)
        grid = {"slews": spec["slews"], "loads": spec["loads"]}
        for path in (flow._record_path(build, cell, None), job.record):
            record = read_record(path)
            if record is None:
                continue
            if record["cell"] != cell:
                raise ReleaseError(f"{path} is a record of {record['cell']}, not of {cell}; "
                                   "remove it to run its session again")
            if record.get("inputs") != inputs or record["grid"] != grid:
                continue
            run = next((run for run in record["runs"] if isinstance(run, dict)
                        and run.get("simulation") == "fresh" and run.get("arcs")), None)
            if run is not None:
                found[cell] = (path, run)
                break
        else:
            todo.append(job)
    return found, todo


def dc_scan(build, release, specs, cells, rows, simulations, method):
    """DC run of every site at every resistance, and the DC sessions still to run."""
    records = Records(build, release, specs, method)
    found, todo = {}, []
    for cell in cells:
        for site in [row for row in rows if row["cell"] == cell]:
            runs, missing = {}, []
            for simulation, resistance in simulations.items():
                hit = find_run(records.of(cell, site), simulation, resistance, False, None)
                if hit:
                    runs[simulation] = hit
                else:
                    missing.append((simulation, resistance, False))
            found[(cell, site["site"])] = runs
            if missing:
                todo.append(_job(build, release, specs[cell], method, cell, site, missing, "dc"))
    return found, todo


def timed_scan(build, release, specs, cells, rows, simulations, dc, method):
    """Timed runs of every cell at each resistance where it works, the DC rows of
    the cells that have ended, and the timed sessions still to run."""
    records = Records(build, release, specs, method)
    timed, ended, missing = {}, {}, {}
    for cell in cells:
        sites = [row for row in rows if row["cell"] == cell]
        grid = {"slews": specs[cell]["slews"], "loads": specs[cell]["loads"]}
        for simulation, resistance in simulations.items():
            failing = {}
            for site in sites:
                _, run = dc[(cell, site["site"])][simulation]
                if not run["works"]:
                    failing[site["site"]] = [row for row in run["dc"] if not row.get("works")]
            if failing:
                ended[(cell, simulation)] = failing
                continue
            for site in sites:
                hit = find_run(records.of(cell, site), simulation, resistance, True, grid)
                if hit:
                    timed.setdefault((cell, simulation), {})[site["site"]] = hit
                else:
                    missing.setdefault((cell, site["site"]), (site, []))[1].append(
                        (simulation, resistance, True))
    todo = [_job(build, release, specs[cell], method, cell, site, runs, "timed")
            for (cell, _), (site, runs) in missing.items()]
    todo.sort(key=lambda job: -estimate(job))
    return timed, ended, todo


def estimate(job):
    """Transients that a session's timed runs take: table points times edges and side states."""
    spec = job.spec
    function = Function(spec["function"], spec["inputs"], spec.get("three_state"))
    edges = 0
    for pin in spec["inputs"]:
        if pin == spec.get("three_state"):
            edges += len(session.three_state_edges(function, pin))
        else:
            edges += len(session.edges(function, pin))
    timed = sum(1 for run in job.runs if run[2])
    return timed * edges * len(spec["slews"]) * len(spec["loads"])


# ---------------------------------------------------------------- sessions
def run_sessions(todo, workers, say=print, runner=flow._run_job):
    """Every session of the list, a line on the terminal as each ends; returns
    the sessions and transients simulated. A failed session stops the release after
    the others have ended, and every finished record is kept."""
    if not todo:
        return 0, 0
    left = sum(estimate(job) for job in todo)
    done, errors = 0, []
    say(f"release: {len(todo)} sessions, about {left} transients, {min(workers, len(todo))} at a time")
    executor = ProcessPoolExecutor(min(workers, len(todo)), mp_context=multiprocessing.get_context("spawn"),
                                   max_tasks_per_child=1)
    try:
        futures = {executor.submit(runner, job): job for job in todo}
        for count, future in enumerate(as_completed(futures), 1):
            job = futures[future]
            left -= estimate(job)
            try:
                path, error = future.result()
            except BrokenProcessPool:
                raise ReleaseError(f"the process of session {job.name} ended without a result (a crash "
                                   "of ngspice or the memory limit); the finished records are kept") from None
            if error:
                errors.append(error)
                say(f"release: session {count}/{len(todo)} {job.name} failed; sessions left {len(todo) - count}")
                continue
            record = json.loads(Path(path).read_text())
            done += record["transients"]
            names = ", ".join(run[0] for run in job.runs)
            say(f"release: session {count}/{len(todo)} {job.name} ({names}): "
                f"{record['transients']} transients in {record['seconds']:.0f} s; "
                f"sessions left {len(todo) - count}, transients done {done} and about {max(left, 0)} left")
    except BaseException:
        # A session still running would write its record after the stop, so its
        # process is ended here; the executor has no public call for that.
        for process in list(executor._processes.values()):
            process.terminate()
        executor.shutdown(wait=False, cancel_futures=True)
        raise
    executor.shutdown()
    if errors:
        raise ReleaseError("sessions failed, and the finished ones are kept:\n  " + "\n  ".join(errors))
    return len(todo), done


def characterise(build, release, specs, cells, rows, simulations, method, workers, say=print):
    """DC at every resistance, then timing where each cell works, reusing every finished record."""
    dc, todo = dc_scan(build, release, specs, cells, rows, simulations, method)
    sessions, transients = run_sessions(todo, workers, say)
    if todo:
        dc, todo = dc_scan(build, release, specs, cells, rows, simulations, method)
        if todo:
            raise ReleaseError(f"{len(todo)} DC sessions left no run, first {todo[0].record}")
    timed, ended, todo = timed_scan(build, release, specs, cells, rows, simulations, dc, method)
    fresh, fresh_todo = fresh_scan(build, release, specs, cells, method)
    more = run_sessions(todo + fresh_todo, workers, say)
    sessions, transients = sessions + more[0], transients + more[1]
    if todo:
        timed, ended, todo = timed_scan(build, release, specs, cells, rows, simulations, dc, method)
        if todo:
            raise ReleaseError(f"{len(todo)} timed sessions left no run, first {todo[0].record}")
    if fresh_todo:
        fresh, fresh_todo = fresh_scan(build, release, specs, cells, method)
        if fresh_todo:
            raise ReleaseError(f"{len(fresh_todo)} fresh sessions left no run, first {fresh_todo[0].record}")
    return timed, ended, fresh, (sessions, transients)


# ---------------------------------------------------------------- corners
def _ohms(value):
    for scale, unit in ((1e6, "MOhm"), (1e3, "kOhm")):
        if value >= scale:
            return f"{value / scale:.3g} {unit}"
    return f"{value:.3g} Ohm"


def _relative(path):
    return os.path.relpath(path, kit.ROOT)


def _list(names, indent):
    return ("[\n" + ",\n".join(f'{" " * indent}"{name}"' for name in names) + "]")


def _header(configuration, role, corner, method, unlike_kit, libraries):
    """Banner, include, name and [[corner]] of a generated configuration."""
    name = corner["name"]
    resistor = (f"{_ohms(corner['resistance'])} ({corner['years']:g} years at a growth rate of "
                f"{corner['gr']:g} per second)")
    return [
        "# " + "-" * 76,
        f"# {configuration}.toml : {role} of release corner {name}",
        "# " + "-" * 76,
        "# Generated by python -m pidra release (pidra/release.py); edit the generator, not this file.",
        f'include = "{LIMITS}"',
        f'name    = "{configuration}-{name}"',
        "",
        "[[corner]]",
        f'name       = "{name}"',
        'process    = "tt"',
        f"vdd        = {method['vdd']}",
        f"temp       = {method['temp']:g}",
        f"params     = {{years = {corner['years']!r}, gr = {corner['gr']!r}}}",
        f'unlike_kit = "{unlike_kit.format(resistor=resistor)}"',
        "lib        = [" + ", ".join(f'"{path}"' for path in libraries) + "]",
    ]


def configuration(corner, cells, rows, folder, method, fresh):
    """Text of a corner's generated signoff configuration; `fresh` is the fresh library's path."""
    name = corner["name"]
    here = _relative(folder)
    site_cells = [f"{row['cell']}__sbd_{row['site']}" for cell in cells for row in rows if row["cell"] == cell]
    lines = _header(CONFIGURATION, "site and aged libraries", corner, method,
                    "each cell carries a soft-breakdown resistor of {resistor}, which the kit's tables "
                    "do not model", [f"{here}/sites/{name}.lib", f"{here}/{name}.lib"])
    lines += [
        "",
        "# every site cell of the cells that work at this corner, then their aged cells",
        "[library]",
        f"cells   = {_list(site_cells + list(cells), 11)}",
        f'netlist = "{here}/netlists/{{cell}}.sp"',
        "",
        "[models]",
        f'differs = {{capacitance = "{CAPACITANCE_DIFFERS}"}}',
    ]
    lines += bench_lines(cells, "aged", AGED_REASON, here, fresh)
    return "\n".join(lines) + "\n"


def bench_lines(cells, kind, reason, here, fresh):
    """[[cell]], [[bench]] and [[spec]] entries of the working cells, as flow.BENCHES gives them."""
    lines = []
    benches = flow.BENCHES[kind]
    floor_ps = flow.spec_limits(CONFIGURATION)[1] * 1e12
    for cell in cells:
        lines += ["", "[[cell]]", f'name    = "{cell}"', f'netlist = "build/netlists/{cell}.sp"',
                  f'bench   = "{benches[0][0]}_{cell.split("__")[-1]}"', f'reason  = "{reason}"']
    for prefix, module, option, _ in benches:
        for cell in [cell for cell in cells if flow.judged_by(prefix, cell)]:
            where = BENCH_OPTIONS[module].format(limits=LIMITS, here=here, fresh=fresh)
            lines += ["", "[[bench]]", f'name    = "{prefix}_{cell.split("__")[-1]}"',
                      f'command = ".venv/bin/python -m pidra.checks.{module} --cell {cell} '
                      f'{where}{" " + option if option else ""}"',
                      f'cell    = "{cell}"']
    for prefix, _, _, figures in benches:
        for cell in [cell for cell in cells if flow.judged_by(prefix, cell)]:
            short = cell.split("__")[-1]
            for row, figure in figures.items():
                if row in flow.ROW_LEAST:
                    bound = f"min    = {flow.ROW_LEAST[row]}"
                elif figure.endswith("_ps"):
                    bound = f"max    = {floor_ps:g}"
                else:
                    bound = "max    = 1"
                lines += ["", "[[spec]]", f'name   = "{row}_{short}"', f'figure = "{prefix}_{short}.{figure}"',
                          bound, f'about  = "{row.replace("_", " ")} of {short}, as the CI configurations judge it"']
    return lines


def early_configuration(corner, cells, folder, method):
    """Text of a corner's generated signoff configuration of the early library."""
    here = _relative(folder)
    lines = _header(EARLY, "early library", corner, method,
                    "each table entry is the smallest over the fresh cell and the cell with a "
                    "soft-breakdown resistor of {resistor} at each site, which the kit's tables do not model",
                    [f"{here}/{corner['name']}_early.lib"])
    lines += ["", "[library]", f"cells   = {_list(list(cells), 11)}"]
    lines += bench_lines(cells, "early", EARLY_REASON, here, None)
    return "\n".join(lines) + "\n"


def left_out_cells(ageing, corners, cells, rows):
    """Cells left out of release corners for a miss, by corner; each needs its row on the unmet list."""
    names = {corner["name"] for corner in corners}
    keys = {key for _, key, _ in rows}
    result = {}
    for entry in ageing.get("left_out", []):
        if not isinstance(entry, dict) or set(entry) != {"cell", "corners"} \
                or not isinstance(entry["corners"], list):
            raise ReleaseError(f"[[left_out]] entry {entry} of config/ageing.toml must give exactly "
                               "cell and a list of corners")
        if entry["cell"] not in cells:
            raise ReleaseError(f"[[left_out]] of config/ageing.toml names {entry['cell']}, which is no cell")
        for name in entry["corners"]:
            if name not in names:
                raise ReleaseError(f"[[left_out]] of config/ageing.toml names corner {name}, which is "
                                   "not in the corner list")
            key = f"pidra:left_out:{entry['cell']}:{name}"
            if key not in keys:
                raise ReleaseError(f"{entry['cell']} is left out of {name} but {key} is not on "
                                   f"{_relative(PENDING)} with its measured error")
            result.setdefault(name, []).append(entry["cell"])
    return result


def assemble(build, candidate, corners, specs, cells, rows, timed, ended, fresh, method, left_out=None):
    """Libraries, site map, site netlists and configuration of every corner that keeps a working cell.

    `left_out` maps a corner name to the working cells that are left out of it
    for a miss."""
    left_out = left_out or {}
    written, empty = [], []

    # the fresh library that each corner's derate file is read with
    fresh_path = candidate / f"{kit.CORNER}.lib"
    entries = [(cell, cell, specs[cell], flow._area(cell), fresh[cell][1], None) for cell in cells if cell in fresh]
    fresh_path.parent.mkdir(parents=True, exist_ok=True)
    fresh_path.write_text(liberty.library(kit.CORNER, kit.CORNER, entries,
                                          "Generated by python -m pidra release from fresh ngspice runs"))
    bound = derate.bound_ns()

    for corner in corners:
        simulation = corner["simulation"]
        missed = [cell for cell in left_out.get(corner["name"], []) if (cell, simulation) in timed]
        working = [cell for cell in cells if (cell, simulation) in timed and cell not in missed]
        ended_here = {cell: ended[(cell, simulation)] for cell in cells if (cell, simulation) in ended}
        if not working:
            empty.append({"corner": corner, "ended": ended_here, "left_out": missed})
            continue
        folder = candidate / corner["name"]
        site_entries, views, sources = [], [], {}
        for cell in working:
            if cell not in fresh:
                raise ReleaseError(f"{cell} has no fresh run for the early library of {corner['name']}")
            runs = {site: run for site, (_, run) in timed[(cell, simulation)].items()}
            site_entries += flow.site_entries(build, cell, specs[cell], runs, corner, folder / "netlists")
            views.append(envelope.corner_entries(cell, specs[cell], runs, fresh[cell][1], corner))
            sources[cell] = {site: str(path) for site, (path, _) in timed[(cell, simulation)].items()}
            sources[cell]["fresh"] = str(fresh[cell][0])
        name = corner["name"]
        flow.write_library(folder / "sites" / f"{name}.lib", corner, site_entries,
                           "Generated by python -m pidra release from site ngspice runs")
        envelope.write_views(folder, corner, views, "python -m pidra release")
        _, factors = derate.write(fresh_path, folder / f"{name}.lib", folder / f"{name}_early.lib", name,
                                  folder / f"derate_{name}.tcl", bound)
        (folder / "ended.json").write_text(json.dumps(ended_here, indent=1) + "\n")
        (folder / "records.json").write_text(json.dumps(sources, indent=1) + "\n")
        path = folder / f"{CONFIGURATION}.toml"
        path.write_text(configuration(corner, working, rows, folder, method, _relative(fresh_path)))
        early_path = folder / f"{EARLY}.toml"
        early_path.write_text(early_configuration(corner, working, folder, method))
        # a cell left out for a miss is not judged here, so the check leaves it out too
        judged = [cell for cell in cells if cell not in missed]
        errors = flow.configuration_errors(build, path, ended_here, judged)
        errors += flow.configuration_errors(build, early_path, ended_here, judged, kind="early")
        if errors:
            raise ReleaseError(f"the configurations of {folder} disagree with the DC runs:\n  "
                               + "\n  ".join(errors))
        written.append({"corner": corner, "folder": folder, "cells": working, "ended": ended_here,
                        "left_out": missed,
                        "derate_left_out": [(factor.key, factor.reason) for factor in factors if factor.reason]})
    return written, empty


# ---------------------------------------------------------------- grid check
def grid_check(build, release, written, timed, fresh, specs, method, workers, say=print):
    """Every table of each written corner against ngspice at the midpoints of its
    grid; the rows go into each corner's item. Returns the sessions and
    transients simulated."""
    plan = [(item["corner"], item["cells"]) for item in written]
    jobs, todo = gridcheck.middle_jobs(build, release / "grid", specs, method, plan, list(fresh))
    done = run_sessions(todo, workers, say)
    rows = gridcheck.check(plan, specs, jobs,
                           lambda cell, corner: {site: run for site, (_, run)
                                                 in timed[(cell, corner["simulation"])].items()},
                           lambda cell: fresh[cell][1], lambda corner: flow.spec_limits(CONFIGURATION),
                           list(fresh))
    for item in written:
        item["grid"] = [row for row in rows if row["corner"] == item["corner"]["name"]]
    fresh_rows = [row for row in rows if row["library"] == "fresh"]
    for line in gridcheck.lines(rows):
        say(f"release: grid check {line}")
    return done, fresh_rows


# ---------------------------------------------------------------- judging
def read_verdict(text):
    """The verdict word of signoff's last line, or None when that line is no verdict."""
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines:
        return None
    match = VERDICT.match(lines[-1].strip())
    return match.group(1) if match else None


def signoff(item, say=print, configuration=CONFIGURATION):
    """Signoff run whole on one of a corner's configurations; its verdict and figures."""
    folder, name = item["folder"], item["corner"]["name"]
    log = folder / ("signoff.log" if configuration == CONFIGURATION else f"signoff_{configuration}.log")
    began = clock.monotonic()
    report = kit.ROOT / "build" / "signoff" / f"{configuration}-{name}" / "report.json"
    if report.exists():
        report.unlink()
    with open(log, "w") as handle:
        status = subprocess.run(["signoff", "run", _relative(folder / f"{configuration}.toml")],
                                cwd=kit.ROOT, stdout=handle, stderr=subprocess.STDOUT).returncode
    verdict = read_verdict(log.read_text())
    figures = {}
    if report.is_file():
        shutil.copyfile(report, log.with_suffix(".json"))
        try:
            figures = json.loads(report.read_text()).get("figures", {})
        except (OSError, json.JSONDecodeError):
            verdict = None
    else:
        verdict = None
    passed = verdict == "PASS" and status == 0
    say(f"release: signoff {configuration} {name}: {verdict or 'no verdict'} (exit {status}) in "
        f"{clock.monotonic() - began:.0f} s, log {_relative(log)}")
    return {"verdict": verdict or "none", "status": status, "passed": passed, "figures": figures}


def aged_energy(item):
    """The ebufn_2 aged energy check on one corner's aged library."""
    folder, name = item["folder"], item["corner"]["name"]
    work = folder / "aged_energy"
    work.mkdir(parents=True, exist_ok=True)
    result = subprocess.run([sys.executable, "-m", "pidra.checks.aged_energy", "--corner", name,
                             "--library", str(folder / f"{name}.lib"), "--work", str(work)],
                            cwd=kit.ROOT, capture_output=True, text=True,
                            env=dict(os.environ, OMP_NUM_THREADS="1"))
    (work / "aged_energy.out").write_text(result.stdout + result.stderr)
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return {"passed": result.returncode == 0 and bool(figures), "status": result.returncode,
            "figures": figures, "log": str(work / "aged_energy.out")}


def judge(written, workers, say=print):
    """Aged energy checks side by side, then signoff corner by corner."""
    energy_items = [item for item in written if ENERGY_CELL in item["cells"]]
    with ThreadPoolExecutor(min(workers, len(energy_items)) or 1) as pool:
        for item, result in zip(energy_items, pool.map(aged_energy, energy_items)):
            item["aged_energy"] = result
            say(f"release: aged energy {item['corner']['name']}: "
                f"{'pass' if result['passed'] else 'FAIL'} (exit {result['status']})")
    # the early configuration reuses the bench runs of the aged one, so it comes after
    for item in written:
        item["signoff"] = signoff(item, say)
        item["signoff_early"] = signoff(item, say, EARLY)
    return written


# ---------------------------------------------------------------- release rule
def standing(written, rows):
    """What stops the release: corners not passed and the rows of the unmet list."""
    reasons = []
    for item in written:
        name = item["corner"]["name"]
        for key, configuration in (("signoff", CONFIGURATION), ("signoff_early", EARLY)):
            if not item.get(key, {}).get("passed"):
                reasons.append(f"{name}: signoff of {configuration} said "
                               f"{item.get(key, {}).get('verdict', 'nothing')}")
        for key, reason in item.get("derate_left_out", []):
            reasons.append(f"{name}: derate factor {key} is left out: {reason}")
        for row in item.get("grid", []):
            if row["ratio"] > 1:
                reasons.append(f"{name}: {row['cell']} {row['library']} table misses between grid points, "
                               f"{row['ratio']:.3f} of the bound: {gridcheck.describe(row)}")
        energy = item.get("aged_energy")
        if energy is not None and not energy["passed"]:
            reasons.append(f"{name}: the aged energy check failed (log {energy['log']})")
    if not written:
        reasons.append("no corner was written")
    reasons += [f"signoff/pending holds {key}" for _, key, _ in rows]
    return reasons


def released(release):
    """Folder of the earlier release, or None."""
    current = release / "current"
    return current.resolve() if current.is_symlink() else None


def clear_candidates(release):
    """Remove the candidates of earlier runs that were never released."""
    kept = released(release)
    for folder in sorted((release / "runs").glob("*")):
        if folder.resolve() != kept:
            shutil.rmtree(folder)


def finish(release, candidate, reasons):
    """Release the candidate when nothing stands; otherwise stop, leaving both as they are.

    The candidate is never moved, because its configurations name its paths;
    `current` is a link, switched in one step, and the earlier release is
    removed only after the switch."""
    if reasons:
        raise ReleaseError(f"not released: {len(reasons)} items stand, and the candidate stays in "
                           f"{_relative(candidate)}:\n  " + "\n  ".join(reasons))
    earlier = released(release)
    link = release / "current.new"
    if link.is_symlink() or link.exists():
        link.unlink()
    link.symlink_to(os.path.relpath(candidate, release))
    os.replace(link, release / "current")
    if earlier is not None and earlier != candidate.resolve() and earlier.exists():
        shutil.rmtree(earlier)
    return release / "current"


# ---------------------------------------------------------------- report
def _ratio(value):
    if value is None:
        return "-"
    return f"{value:.3f}" if value >= 1e-3 else f"{value:.1e}"


def _ps(value):
    return "-" if value is None else f"{value:.2f}"


def _commit():
    try:
        result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=kit.ROOT,
                                capture_output=True, text=True, check=True)
        return result.stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"


def _ended_text(ended):
    parts = []
    for cell, sites in ended.items():
        failing = ", ".join(f"{site} ({', '.join(row['state'] for row in rows)})" for site, rows in sites.items())
        parts.append(f"{cell.split('__')[-1]}: {failing}")
    return "; ".join(parts) or "none"


def grid_lines(written, fresh_rows=()):
    """Worst share of the bound between grid points per corner and cell, by library."""
    lines = ["", "## Tables between grid points", "",
             "Every delay and transition table written was compared with ngspice runs at the geometric "
             "midpoint of every interval of its grid, the aged table against the largest and the early table "
             "against the smallest of the runs there. The worst error of each cell is given in the "
             "following table as a share of the 5% or 2 ps bound, with the site that gave it.", "",
             "| corner | cell | site tables | aged | early | tables past the bound |", "|---|---|---|---|---|---|"]
    fresh = gridcheck.summary(fresh_rows)
    for (corner, cell, _), entry in fresh.items():
        lines.append(f"| {corner} | {cell.split('__')[-1]} | - | - | - | "
                     f"{entry['missed']} of {entry['tables']} (fresh, worst {_ratio(entry['worst']['ratio'])}) |")
    for item in written:
        result = gridcheck.summary(item.get("grid", []))
        for cell in item["cells"]:
            cells = [result.get((item["corner"]["name"], cell, library)) for library in ("site", "aged", "early")]
            shares = [f"{_ratio(entry['worst']['ratio'])} ({entry['worst']['site']})" if entry else "not run"
                      for entry in cells]
            missed = sum(entry["missed"] for entry in cells if entry)
            tables = sum(entry["tables"] for entry in cells if entry)
            lines.append(f"| {item['corner']['name']} | {cell.split('__')[-1]} | " + " | ".join(shares)
                         + f" | {missed} of {tables} |")
    return lines


def report_text(run, written, empty, reasons, pending=(), fresh_grid=()):
    lines = [
        "# Release report",
        "",
        "Generated by `python -m pidra release` (`make release`) from its own run; "
        "edit the generator in pidra/release.py, not this file.",
        "",
        f"Run: {run['date']}, commit {run['commit']}, folder {run['folder']}, "
        f"{run['workers']} sessions at a time on "
        f"{run['cores']} cores, {run['seconds'] / 60:.1f} minutes in all. Sessions simulated in this run: "
        f"{run['sessions']} ({run['transients']:,} transients), and {run.get('grid_sessions', 0)} at the "
        f"midpoints of the grids ({run.get('grid_transients', 0):,} transients); every other run was read from a "
        "finished session record. The growth rates are the study's assumptions, not fitted to sky130.",
        "",
        f"Outcome: {'released' if not reasons else 'not released'}.",
    ]
    if reasons:
        lines += ["", "The release was stopped short by the following items.", ""]
        lines += [f"- {reason}" for reason in reasons]
    lines += ["", "## Corners written", "",
              "Each written corner was judged by signoff run whole on its two generated configurations, "
              "of the site and aged libraries and of the early library. The bench figures are the "
              "envelope and derate benches' and the ring check's worst errors as a share of their bound "
              "(at most 1; the ring check judges inv_4 alone), and the derate bound's worst miss in ps "
              "(at most 2), read from that corner's signoff report of "
              "the aged configuration.", "",
              "| corner | R | signoff | early signoff | cell | aged arcs | site arcs | aged leakage | "
              "site leakage | early arcs | derate | derate bound (ps) | ring | points |",
              "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for item in written:
        corner = item["corner"]
        figures = item.get("signoff", {}).get("figures", {})
        for cell in item["cells"]:
            short = cell.split("__")[-1]
            values = [(prefix, figures.get(f"spec.{prefix}_{short}")) for _, prefix in BENCH_FIGURES]
            points = figures.get(f"spec.envelope_points_{short}")
            lines.append(f"| {corner['name']} | {_ohms(corner['resistance'])} | "
                         f"{item.get('signoff', {}).get('verdict', 'not run')} | "
                         f"{item.get('signoff_early', {}).get('verdict', 'not run')} | {short} | "
                         + " | ".join(_ps(value) if prefix == "derate_bound" else _ratio(value)
                                      for prefix, value in values)
                         + f" | {'-' if points is None else int(points)} |")
    lines += grid_lines(written, fresh_grid)
    lines += ["", "The cells that have ended by the DC check at each written corner are listed in "
              "the following table, each with its failing sites and input states.", "",
              "| corner | cells ended |", "|---|---|"]
    for item in written:
        lines.append(f"| {item['corner']['name']} | {_ended_text(item['ended'])} |")
    missed = [(item["corner"]["name"], cell) for item in written + empty for cell in item.get("left_out", [])]
    if missed:
        lines += ["", "The cells left out of a corner because their model misses there are listed "
                  "in the following table, each with its row of the unmet list.", "",
                  "| corner | cell | measured error |", "|---|---|---|"]
        reasons_by_key = {key: reason for _, key, reason in pending}
        for name, cell in missed:
            lines.append(f"| {name} | {cell.split('__')[-1]} | "
                         f"{reasons_by_key.get(f'pidra:left_out:{cell}:{name}', 'no row')} |")
    derates = [(item["corner"]["name"], key, reason) for item in written
               for key, reason in item.get("derate_left_out", [])]
    if derates:
        lines += ["", "The derate factors left out of a corner's derate file are listed in the following "
                  "table, each with its reason.", "", "| corner | cell, input edge, sense | reason |",
                  "|---|---|---|"]
        lines += [f"| {name} | {key} | {reason} |" for name, key, reason in derates]
    energy = [item for item in written if "aged_energy" in item]
    if energy:
        lines += ["", "The aged internal energy of ebufn_2 against its site runs, as a share of its "
                  "bound, is given in the following table.", "", "| corner | result | figures |", "|---|---|---|"]
        for item in energy:
            result = item["aged_energy"]
            text = ", ".join(f"{key} {value:.3f}" for key, value in result["figures"].items()) or "none"
            lines.append(f"| {item['corner']['name']} | {'pass' if result['passed'] else 'fail'} | {text} |")
    lines += ["", "## Corners not written", "",
              "A corner is not written when no cell works there, or when every cell that works "
              "is left out for a miss. These corners are listed in the following table with the "
              "failing sites of every cell that has ended.", "",
              "| corner | R | cells ended | cells left out |", "|---|---|---|---|"]
    for item in empty:
        missed = ", ".join(cell.split("__")[-1] for cell in item.get("left_out", [])) or "none"
        lines.append(f"| {item['corner']['name']} | {_ohms(item['corner']['resistance'])} | "
                     f"{_ended_text(item['ended'])} | {missed} |")
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- stage
def stage(build=kit.BUILD, workers=None, say=print):
    began = clock.monotonic()
    release = build / "release"
    config = flow.load_toml("cells.toml")
    method = flow.load_toml("method.toml")
    # every cell of the kit list is judged in the release, also one that the CI
    # sample leaves out
    specs = config["cells"]
    cells = list(specs)
    rows = flow._sites(build)
    corners = flow._corners(build)
    simulations = flow._simulations(corners)
    workers = workers or flow.workers()
    from .pending import read
    pending = read(PENDING)
    left_out = left_out_cells(flow.load_toml("ageing.toml"), corners, cells, pending)

    timed, ended, fresh, (sessions, transients) = characterise(build, release, specs, cells, rows,
                                                               simulations, method, workers, say)
    clear_candidates(release)
    candidate = release / "runs" / datetime.datetime.now().strftime("%Y%m%d-%H%M%S")
    written, empty = assemble(build, candidate, corners, specs, cells, rows, timed, ended, fresh, method,
                              left_out)
    for item in empty:
        if item["left_out"]:
            say(f"release: {item['corner']['name']} not written, every cell that works there is left "
                f"out for a miss ({', '.join(item['left_out'])})")
        else:
            say(f"release: {item['corner']['name']} not written, no cell works there")
    (grid_sessions, grid_transients), fresh_grid = grid_check(build, release, written, timed, fresh, specs,
                                                              method, workers, say)
    judge(written, workers, say)

    say(f"release: {len(pending)} rows on {_relative(PENDING)}")
    for _, key, reason in pending:
        say(f"  {key:48s} {reason}")
    reasons = standing(written, pending)
    reasons += [f"fresh {row['cell']} table misses between grid points, {row['ratio']:.3f} of the bound: "
                f"{gridcheck.describe(row)}" for row in fresh_grid if row["ratio"] > 1]
    run = {"date": datetime.date.today().isoformat(), "commit": _commit(), "workers": workers,
           "folder": _relative(candidate),
           "cores": os.cpu_count(), "seconds": clock.monotonic() - began,
           "sessions": sessions, "transients": transients,
           "grid_sessions": grid_sessions, "grid_transients": grid_transients}
    REPORT.write_text(report_text(run, written, empty, reasons, pending, fresh_grid))
    say(f"release: report {_relative(REPORT)}")
    return finish(release, candidate, reasons)
