# ----------------------------------------------------------------------------
# derate_check.py : derate file in OpenSTA against tables and ngspice
# ----------------------------------------------------------------------------
import argparse
import concurrent.futures
import dataclasses
import json
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from pidra.checks.envelope_bench import (FRESH, SiteRun, cores, read_corner, run_sites,
                                         transient_cases, write_deck)
from pidra.checks.reader import (BenchError, Site, breakdown_resistance, error_ratio, find_cell,
                                 load_library, read_cell, read_i0, read_netlist, read_settings,
                                 load_enable, read_sites, report, site_subcircuit, to_number, to_text,
                                 when_state)
from pidra.table import TableError

# ---------------------------------------------------------------- settings
SITES_FILE      = Path("config/sites.csv")
I0_FILE         = Path("build/ageing/i0.json")
SCRIPT          = Path(__file__).resolve().parents[2] / "sta" / "derate.tcl"
FLOOR_PS        = 20.0      # fresh delay from which the derated delay must hold the table
EDGES           = ("rise", "fall")
THREE_STATE     = ("three_state_enable", "three_state_disable")
STA_FAULTS      = re.compile(r"warning|error", re.IGNORECASE)
STA_DONE        = "derate.tcl done"
STA_SECONDS     = 600
COMMAND         = re.compile(r"set_timing_derate -cell_delay -(late|early) -(rise|fall) (\S+) "
                             r"\[get_lib_cells \*/(\S+)\]")
TAKEN           = re.compile(r"# (\S+) (rise|fall) (late|early) (\S+) from (.+) at slew (\S+) ns, "
                             r"load (\S+) pF \(.*\), over \d+ points")


@dataclass
class Factor:
    edge: str
    sense: str
    value: float | None      # None where the file leaves the factor out
    label: str = ""          # arc and table it was taken at
    slew: float = 0.0        # ns
    load: float = 0.0        # pF


def read_derates(path, cell):
    """Factors of one cell in a derate file, written or left out; every line
    must be a comment, a blank or a derate command."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise BenchError(f"no derate file at {path}") from None
    factors, taken = {}, {}
    for number, line in enumerate(lines, 1):
        text = line.strip()
        commented = text.startswith("# set_timing_derate")
        match = COMMAND.fullmatch(text[2:] if commented else text)
        if match:
            sense, edge, value, name = match.groups()
            if name != cell:
                continue
            if (edge, sense) in factors:
                raise BenchError(f"{path} line {number}: a second {sense} {edge} factor of {cell}")
            factors[(edge, sense)] = Factor(edge, sense, None if commented else to_number(value, f"{path} line {number}"))
            continue
        if not text or text.startswith("#"):
            point = TAKEN.fullmatch(text)
            if point and point.group(1) == cell:
                taken[(point.group(2), point.group(3))] = (point.group(5), to_number(point.group(6), f"{path} line {number}"),
                                                           to_number(point.group(7), f"{path} line {number}"))
            continue
        raise BenchError(f"{path} line {number}: cannot read {text!r}")
    for key in [(edge, sense) for edge in EDGES for sense in ("late", "early")]:
        if key in factors:
            if key not in taken:
                raise BenchError(f"{path}: no point is given for the {key[1]} {key[0]} factor of {cell}")
            factors[key].label, factors[key].slew, factors[key].load = taken[key]
    return factors


# ---------------------------------------------------------------- points
def input_edges(arc, output_edge):
    """Input edges of OpenSTA's timing arcs that use an output edge's table."""
    if arc.sense == "non_unate":
        return list(EDGES)
    if arc.timing_type in THREE_STATE:
        return ["rise" if arc.sense == "positive_unate" else "fall"]
    if arc.sense == "positive_unate":
        return [output_edge]
    return ["fall" if output_edge == "rise" else "rise"]


def table_label(arc, table_name):
    label = f"{arc.related} to {arc.output} {table_name}"
    if arc.timing_type != "combinational":
        label += f" {arc.timing_type}"
    return label + (f" when {arc.when}" if arc.when else "")


def output_capacitance(library, cell, output):
    """Capacitance that OpenSTA adds to a three-state output's load, by edge, in pF."""
    group = find_cell(library, cell)
    pins = [pin for pin in group.get_groups("pin") if to_text(pin.args[0]) == output]
    if len(pins) != 1:
        raise BenchError(f"{cell} has no one pin {output}")
    pin = pins[0]
    if pin.get("three_state") is None:
        return {edge: 0.0 for edge in EDGES}
    scale = library.capacity_scale / 1e-12
    result = {}
    for edge in EDGES:
        value = pin.get(f"{edge}_capacitance", pin.get("capacitance"))
        result[edge] = 0.0 if value is None else to_number(value, f"{cell} {output} capacitance") * scale
    return result


@dataclass
class Query:
    key: str
    arc: object
    table: str
    input_edge: str
    slew: float             # ns
    load: float             # pF, the table's load that OpenSTA looks up
    set_load: float         # pF, given to set_load
    cases: dict


def queries(fresh_cell, aged_cell, fresh_library):
    """One OpenSTA point for every grid point of every delay table of the aged
    cell and every input edge that reaches it."""
    result = []
    for arc in aged_cell.arcs:
        extra = output_capacitance(fresh_library, fresh_cell.name, arc.output)
        others = [pin for pin in fresh_cell.inputs if pin != arc.related]
        cases = when_state(arc.when, others) if arc.when else {}
        for edge in EDGES:
            name = f"cell_{edge}"
            if name not in arc.tables:
                continue
            table = arc.tables[name]
            for input_edge in input_edges(arc, edge):
                for slew in table.index_1:
                    for load in table.index_2:
                        # OpenSTA adds a three-state pin's own capacitance, so a
                        # load below it is looked up at that capacitance instead
                        looked = max(load, extra[edge])
                        result.append(Query(f"q{len(result)}", arc, name, input_edge, slew, looked,
                                            looked - extra[edge], cases))
    return result


def write_design(path, cell):
    ports = cell.inputs + list(cell.functions)
    lines = [f"module derate_top ({', '.join(ports)});"]
    lines += [f"input {pin};" for pin in cell.inputs]
    lines += [f"output {pin};" for pin in cell.functions]
    lines.append(f"{cell.name} u1 ({', '.join(f'.{pin}({pin})' for pin in ports)});")
    lines.append("endmodule")
    Path(path).write_text("\n".join(lines) + "\n")


def run_sta(folder, liberty, cell, points, derate_file, time_scale):
    """Max and min arrival in ns of every query; any warning or error of OpenSTA fails."""
    folder = Path(folder)
    design = folder / "derate_top.v"
    write_design(design, cell)
    listed = folder / "queries.txt"
    lines = []
    for query in points:
        cases = " ".join(f"{pin} {int(level)}" for pin, level in sorted(query.cases.items()))
        lines.append(f"{query.key} {query.arc.related} {query.input_edge} {query.arc.output} "
                     f"{query.table.split('_')[1]} {query.slew * time_scale / 1e-12!r} {query.set_load!r} {{{cases}}}")
    listed.write_text("\n".join(lines) + "\n")
    out = folder / "arrivals.txt"
    log = folder / "sta.log"
    environment = dict(os.environ, DERATE_LIBERTY=str(Path(liberty).resolve()),
                       DERATE_VERILOG=str(design), DERATE_TOP="derate_top",
                       DERATE_FILE=str(Path(derate_file).resolve()) if derate_file else "",
                       DERATE_QUERIES=str(listed), DERATE_OUT=str(out))
    try:
        result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(SCRIPT)], cwd=folder,
                                env=environment, capture_output=True, text=True, timeout=STA_SECONDS)
    except FileNotFoundError:
        raise BenchError("sta is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"sta ran past {STA_SECONDS} s; log {log}") from None
    text = result.stdout + result.stderr
    log.write_text(text)
    faults = [line for line in text.splitlines() if STA_FAULTS.search(line)]
    if result.returncode != 0 or faults or STA_DONE not in text:
        raise BenchError(f"OpenSTA: {faults[0] if faults else 'stopped early'}; log {log}")
    arrivals = {}
    for number, line in enumerate(out.read_text().splitlines(), 1):
        words = line.split()
        if len(words) != 3:
            raise BenchError(f"{out} line {number}: cannot read {line!r}")
        if "none" in words[1:]:
            raise BenchError(f"{out} line {number}: OpenSTA found no path for {words[0]}")
        arrivals[words[0]] = tuple(to_number(word, f"{out} line {number}") * 1e-3 for word in words[1:])
    missing = [query.key for query in points if query.key not in arrivals]
    if missing:
        raise BenchError(f"{out} holds no arrival of {missing[:3]}")
    return arrivals


# ---------------------------------------------------------------- comparison
def bound_misses(points, arrivals, fresh_cell, aged_cell, early_cell, factors):
    """Worst late and early miss in ns inside and outside the fresh delay's
    floor, and the number of points compared inside it. A factor that the file
    leaves out is not judged."""
    inside, outside, count = [], [], 0
    for query in points:
        late, early = arrivals[query.key]
        fresh = fresh_cell.arc(query.arc.key).tables[query.table].at(query.slew, query.load)
        tables = {"late": aged_cell.arc(query.arc.key).tables[query.table],
                  "early": early_cell.arc(query.arc.key).tables[query.table]}
        for sense, arrival in (("late", late), ("early", early)):
            factor = factors.get((query.input_edge, sense))
            if factor is None or factor.value is None:
                continue
            table = tables[sense].at(query.slew, query.load)
            miss = table - arrival if sense == "late" else arrival - table
            item = (miss, sense, query, table, arrival, fresh)
            if fresh * 1e3 >= FLOOR_PS:
                inside.append(item)
                count += 1
            else:
                outside.append(item)
    return max(inside, default=None, key=lambda item: item[0]), \
        max(outside, default=None, key=lambda item: item[0]), count


def describe(item):
    miss, sense, query, table, arrival, fresh = item
    table_name = "aged" if sense == "late" else "early"
    return (f"{sense} {query.input_edge} input, {table_label(query.arc, query.table)} at slew "
            f"{query.slew:.6g} ns, load {query.load:.6g} pF: derated {arrival * 1e3:.4g} ps, "
            f"{table_name} table {table * 1e3:.4g} ps, fresh {fresh * 1e3:.4g} ps, miss {miss * 1e3:.4g} ps")


def taken_query(points, factor):
    for query in points:
        if (query.input_edge == factor.edge and table_label(query.arc, query.table) == factor.label
                and abs(query.slew - factor.slew) <= 1e-6 * factor.slew
                and abs(max(query.load, 0) - factor.load) <= 1e-6 * max(factor.load, query.load)):
            return query
    # a three-state load below the pin's own capacitance is looked up at it
    for query in points:
        if (query.input_edge == factor.edge and table_label(query.arc, query.table) == factor.label
                and abs(query.slew - factor.slew) <= 1e-6 * factor.slew and query.set_load == 0.0):
            return query
    raise BenchError(f"the {factor.sense} {factor.edge} factor was taken at {factor.label}, slew "
                     f"{factor.slew} ns, load {factor.load} pF, which is no grid point of the aged cell")


def taken_site(sites_map, cell, factor, query, aged_cell):
    """The site (or fresh) that the aged or early library took at the factor's point."""
    entries = sites_map.get("cells", {}).get(cell, {}).get("aged" if factor.sense == "late" else "early")
    if entries is None:
        raise BenchError(f"the site map names no {cell}")
    edge = query.table.split("_")[1]
    arc = query.arc
    for entry in entries.get("arcs", []):
        if (entry.get("pin"), entry.get("timing_type"), entry.get("when") or "", entry.get("output_edge")) \
                == (arc.related, arc.timing_type, arc.when, edge):
            table = aged_cell.arc(arc.key).tables[query.table]
            try:
                return entry["delay"][table.index_1.index(factor.slew)][table.index_2.index(factor.load)]
            except (ValueError, IndexError, TypeError, KeyError):
                raise BenchError(f"the site map holds no {factor.sense} delay of {factor.label} at "
                                 f"{factor.slew} ns, {factor.load} pF") from None
    raise BenchError(f"the site map holds no entry for {factor.label}")


# ---------------------------------------------------------------- main
def check(cell_name, limits_path, environment, libraries, fresh_path, derates, jobs=None):
    corner = read_corner(environment)
    limits = read_settings(limits_path, "limits", ["arc_error_pct", "arc_error_ps"])
    share, floor = limits["arc_error_pct"] / 100, limits["arc_error_ps"] * 1e-12
    libraries = Path(libraries)
    fresh_library = load_library(fresh_path)
    aged_library = load_library(libraries / f"{corner.name}.lib")
    early_library = load_library(libraries / f"{corner.name}_early.lib")
    for name in ("time_scale", "capacity_scale", "thresholds", "slew_derate"):
        for library in (aged_library, early_library):
            if getattr(fresh_library, name) != getattr(library, name):
                raise BenchError(f"{fresh_library.path} and {library.path} differ in {name}")
    fresh_cell = read_cell(fresh_library, cell_name)
    aged_cell = read_cell(aged_library, cell_name)
    early_cell = read_cell(early_library, cell_name)
    map_path = libraries / f"{corner.name}.sites.json"
    try:
        sites_map = json.loads(map_path.read_text())
    except FileNotFoundError:
        raise BenchError(f"no site map at {map_path}") from None
    except json.JSONDecodeError as error:
        raise BenchError(f"{map_path} is not valid JSON: {error}") from None
    derate_path = Path(derates) / f"derate_{corner.name}.tcl"
    factors = read_derates(derate_path, cell_name)
    written = [factor for factor in factors.values() if factor.value is not None]
    if not written:
        raise BenchError(f"{derate_path} writes no factor of {cell_name}")

    # OpenSTA at every grid point
    corner.folder.mkdir(parents=True, exist_ok=True)
    for arc in aged_cell.arcs:
        if fresh_cell.arc(arc.key) is None or early_cell.arc(arc.key) is None:
            raise BenchError(f"{cell_name}: arc {table_label(arc, '')}is not in every library")
    points = queries(fresh_cell, aged_cell, fresh_library)
    arrivals = run_sta(corner.folder, fresh_path, fresh_cell, points, derate_path, fresh_library.time_scale)
    worst_inside, worst_outside, count = bound_misses(points, arrivals, fresh_cell, aged_cell, early_cell,
                                                      factors)

    # ngspice at the point where each factor was taken, with the site that set it
    i0, i0_vdd = read_i0(I0_FILE)
    resistance = breakdown_resistance(i0_vdd, i0, corner.years, corner.gr)
    sites = {site.name: site for site in read_sites(SITES_FILE, cell_name)}
    netlist_text = read_netlist(corner.netlist)
    # one deck a site, holding the points of every factor that the site set
    wanted, by_site = [], {}
    for number, factor in enumerate(written):
        query = taken_query(points, factor)
        name = taken_site(sites_map, cell_name, factor, query, aged_cell)
        site = Site(FRESH, FRESH, "", "") if name == FRESH else sites.get(name)
        if site is None:
            raise BenchError(f"the site map names {name}, which config/sites.csv does not declare")
        cases = [dataclasses.replace(case, point=number)
                 for case in transient_cases(aged_cell, [fresh_cell, early_cell],
                                             [(query.slew, query.load)], fresh_library)
                 if case.arc == query.arc.key and f"cell_{case.output_edge}" == query.table]
        wanted.append((number, factor, query, site.name))
        by_site.setdefault(site.name, (site, []))[1].extend(cases)
    runs, decks = [], []
    for site, cases in by_site.values():
        cases = [dataclasses.replace(case, key=f"c{index}") for index, case in enumerate(cases)]
        subcircuit_name = f"{cell_name}__derate_{site.name}"
        ports, subcircuit = site_subcircuit(netlist_text, cell_name, subcircuit_name,
                                            site.gate or None, site.terminal or None, resistance,
                                            load_enable(aged_cell, site))
        deck = corner.folder / f"{cell_name}__{site.name}.sp"
        write_deck(deck, corner, aged_cell, site, subcircuit_name, ports, subcircuit, cases, [],
                   fresh_library, [(cases[0].slew, cases[0].load)])
        runs.append(SiteRun(site, deck, deck.with_suffix(".log")))
        decks.append(cases)
    runs = _run_all(runs, decks, fresh_library, corner.vdd, jobs or cores())
    failures = [f"{run.site.name}: {failure}; deck {run.deck}; log {run.log}"
                for run in runs for failure in run.failures]
    if failures:
        return None, failures, None

    items = []
    by_name = {run.site.name: run for run in runs}
    for number, factor, query, name in wanted:
        run = by_name[name]
        key = (query.arc.key, query.table, number)
        if key not in run.arcs:
            raise BenchError(f"no simulated {query.table} of {factor.label}; deck {run.deck}")
        simulated = run.arcs[key]
        late, early = arrivals[query.key]
        derated = late if factor.sense == "late" else early
        items.append({"sense": factor.sense, "edge": factor.edge, "factor": factor.value,
                      "taken_at": factor.label, "slew_ns": query.slew, "load_pf": query.load,
                      "site": name, "derated_ns": derated, "simulated_ns": simulated / 1e-9,
                      "ratio": error_ratio(derated * 1e-9, simulated, share, floor)})

    figures = {
        "derate_error_ratio":     max(item["ratio"] for item in items),
        "derate_bound_miss_ps":   max(0.0, worst_inside[0] * 1e3) if worst_inside else 0.0,
        "derate_outside_miss_ps": max(0.0, worst_outside[0] * 1e3) if worst_outside else 0.0,
        "derate_points":          count,
    }
    detail = corner.folder / "derate.json"
    detail.write_text(json.dumps({"cell": cell_name, "corner": corner.name, "resistance_ohm": resistance,
                                  "derate_file": str(derate_path), "figures": figures, "factors": items,
                                  "worst_inside": describe(worst_inside) if worst_inside else None,
                                  "worst_outside": describe(worst_outside) if worst_outside else None},
                                 indent=1) + "\n")
    worst = max(items, key=lambda item: item["ratio"])
    lines = [f"worst derate_error_ratio {worst['ratio']:.4g}: {worst['sense']} {worst['edge']} "
             f"{worst['factor']} taken at {worst['taken_at']}, slew {worst['slew_ns']:.6g} ns, load "
             f"{worst['load_pf']:.6g} pF: OpenSTA {worst['derated_ns'] * 1e3:.4g} ps, ngspice "
             f"{worst['simulated_ns'] * 1e3:.4g} ps at {worst['site']}"]
    for figure, item in (("derate_bound_miss_ps", worst_inside), ("derate_outside_miss_ps", worst_outside)):
        lines.append(f"worst {figure}: {describe(item)}" if item else f"{figure}: no point")
    left = [f"{factor.sense} {factor.edge}" for factor in factors.values() if factor.value is None]
    if left:
        lines.append(f"left out of the derate file, so not judged: {', '.join(left)}")
    lines.append(f"resistance_ohm {resistance:.7g}: I0 {i0:.7g} A at {i0_vdd:.7g} V, "
                 f"{corner.years:.7g} years, growth rate {corner.gr:.7g} per second")
    return figures, lines, detail


def _run_all(runs, decks, library, vdd, jobs):
    """Each site's deck with its own cases, in parallel."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, min(jobs, len(runs)))) as pool:
        futures = [pool.submit(run_sites, [run], cases, [], library, vdd, 1)
                   for run, cases in zip(runs, decks)]
        return [future.result()[0] for future in futures]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m pidra.checks.derate_check",
                                     description="derate file in OpenSTA against tables and ngspice")
    parser.add_argument("--cell", required=True, help="kit name of the cell")
    parser.add_argument("--limits", required=True, help="TOML file with a [limits] table")
    parser.add_argument("--libraries", default="build/lib",
                        help="folder of CORNER.lib, CORNER_early.lib and CORNER.sites.json")
    parser.add_argument("--fresh", default="build/lib/tt_025C_1v80.lib", help="fresh library")
    parser.add_argument("--derates", default="build/sta", help="folder of derate_CORNER.tcl")
    parser.add_argument("--jobs", type=int, help="ngspice processes at once, at most the CPU count")
    args = parser.parse_args(argv)
    try:
        result = check(args.cell, args.limits, os.environ, args.libraries, args.fresh, args.derates,
                       min(args.jobs or cores(), cores()))
    except (BenchError, TableError) as error:
        print(f"derate_check: {error}", file=sys.stderr)
        return 1
    return report("derate_check", *result)


if __name__ == "__main__":
    sys.exit(main())
