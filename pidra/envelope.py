# ----------------------------------------------------------------------------
# envelope.py : aged library, the slowest site per point
# ----------------------------------------------------------------------------
import json
import math

from . import flow, kit


class EnvelopeError(RuntimeError):
    pass


# ---------------------------------------------------------------- merge
def _value(site, what, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise EnvelopeError(f"site {site}: {what} holds {value!r}, not a finite value")
    return float(value)


def _tables(site, run):
    arcs = run.get("arcs")
    if not arcs:
        raise EnvelopeError(f"site {site} has no timing")
    return {(arc["pin"], arc.get("timing_type", "combinational"), arc.get("when"), arc["output_edge"]): arc
            for arc in arcs}


def _label(key):
    pin, timing_type, _, output_edge = key
    return f"{pin} {output_edge}" if timing_type == "combinational" else f"{pin} {timing_type} {output_edge}"


def _shape(site, what, table):
    if not isinstance(table, list) or not table or not all(isinstance(row, list) and row for row in table):
        raise EnvelopeError(f"site {site}: {what} holds {table!r}, not a table")
    return len(table), len(table[0])


def _extreme_table(sites, arcs, key, kind, smallest=False):
    """Entry by entry, the largest (or smallest) value and the site that gives it.

    A tie keeps the site that comes first in `sites`."""
    rows, columns = _shape(sites[0], f"{_label(key)} {kind}", arcs[sites[0]][key][kind])
    start = math.inf if smallest else -math.inf
    values = [[start] * columns for _ in range(rows)]
    origin = [[None] * columns for _ in range(rows)]
    for site in sites:
        table = arcs[site][key][kind]
        shape = _shape(site, f"{_label(key)} {kind}", table)
        if shape != (rows, columns) or any(len(row) != columns for row in table):
            raise EnvelopeError(f"site {site}: {_label(key)} {kind} is not {rows} by {columns}")
        for i in range(rows):
            for j in range(columns):
                value = _value(site, f"{_label(key)} {kind} at point ({i}, {j})", table[i][j])
                if (value < values[i][j]) if smallest else (value > values[i][j]):
                    values[i][j] = value
                    origin[i][j] = site
    return values, origin


def _largest_input_energy(runs, sites):
    """Input-pin energy per pin, edge and slew, the largest over the sites."""
    pins = set(runs[sites[0]].get("input_energy") or {})
    for site in sites[1:]:
        if set(runs[site].get("input_energy") or {}) != pins:
            raise EnvelopeError(f"site {site} and site {sites[0]} differ in their input-pin energies: "
                                f"{sorted(pins ^ set(runs[site].get('input_energy') or {}))}")
    result = {}
    for pin in sorted(pins):
        entries = {site: runs[site]["input_energy"][pin] for site in sites}
        conditions = {site: entry.get("when") for site, entry in entries.items()}
        if len(set(conditions.values())) != 1:
            raise EnvelopeError(f"sites disagree on the when of pin {pin} input energy: {conditions}")
        result[pin] = {"when": conditions[sites[0]]}
        for edge in ("rise", "fall"):
            first = entries[sites[0]].get(edge)
            if not isinstance(first, list) or not first:
                raise EnvelopeError(f"site {sites[0]}: pin {pin} {edge} input energy holds {first!r}")
            values, origin = [-math.inf] * len(first), [None] * len(first)
            for site in sites:
                row = entries[site].get(edge)
                if not isinstance(row, list) or len(row) != len(first):
                    raise EnvelopeError(f"site {site}: pin {pin} {edge} input energy is not {len(first)} long")
                for index, raw in enumerate(row):
                    value = _value(site, f"pin {pin} {edge} input energy at slew {index}", raw)
                    if value > values[index]:
                        values[index], origin[index] = value, site
            result[pin][edge] = values
            result[pin][f"{edge}_site"] = origin
    return result


def _extreme_capacitance(runs, sites, smallest=False):
    """Rise and fall capacitance of each pin, the largest (or smallest) over the sites."""
    pins = set(runs[sites[0]].get("capacitance", {}))
    for site in sites:
        if set(runs[site].get("capacitance", {})) != pins:
            raise EnvelopeError(f"site {site} and site {sites[0]} differ in their pin capacitances")
    values, origin = {}, {}
    for pin in sorted(pins):
        values[pin], origin[pin] = {}, {}
        for edge in ("rise", "fall"):
            best = None
            for site in sites:
                value = _value(site, f"pin {pin} {edge} capacitance", runs[site]["capacitance"][pin][edge])
                if best is None or ((value < best) if smallest else (value > best)):
                    best, origin[pin][edge] = value, site
            values[pin][edge] = best
    return values, origin


def largest(runs):
    """One run from the runs of a cell's sites, each entry the largest over them.

    `runs` maps the site name to its run at one resistance. Delay, transition,
    internal energy, each input-pin energy, each leakage state and each pin
    capacitance are taken separately."""
    if not runs:
        raise EnvelopeError("no site run to take the largest of")
    sites = list(runs)
    arcs = {site: _tables(site, run) for site, run in runs.items()}
    keys = set(arcs[sites[0]])
    for site in sites[1:]:
        if set(arcs[site]) != keys:
            missing = sorted(keys ^ set(arcs[site]))
            raise EnvelopeError(f"site {site} and site {sites[0]} differ in their arcs: {missing}")

    # timing
    result_arcs = []
    for key in sorted(keys, key=lambda item: tuple(str(part) for part in item)):
        pin, timing_type, condition, output_edge = key
        senses = {arcs[site][key]["sense"] for site in sites}
        if len(senses) != 1:
            raise EnvelopeError(f"sites disagree on the sense of {pin} to {output_edge}: {sorted(senses)}")
        sides = {site: arcs[site][key].get("sides") for site in sites}
        if any(value != sides[sites[0]] for value in sides.values()):
            raise EnvelopeError(f"sites disagree on the side states of {_label(key)}: {sides}")
        delay, delay_site = _extreme_table(sites, arcs, key, "delay")
        transition, transition_site = _extreme_table(sites, arcs, key, "transition")
        arc = {"pin": pin, "timing_type": timing_type, "when": condition,
               "output_edge": output_edge, "sense": senses.pop(), "sides": sides[sites[0]],
               "delay": delay, "transition": transition,
               "delay_site": delay_site, "transition_site": transition_site,
               "energy": None, "energy_site": None}

        # internal energy, from every site or from none
        lacking = [site for site in sites if arcs[site][key].get("energy") is None]
        if lacking and len(lacking) != len(sites):
            having = next(site for site in sites if site not in lacking)
            raise EnvelopeError(f"site {lacking[0]} has no internal energy for {_label(key)}, "
                                f"while site {having} has")
        if not lacking:
            arc["energy"], arc["energy_site"] = _extreme_table(sites, arcs, key, "energy")
        result_arcs.append(arc)

    # leakage per state
    states = [row["state"] for row in runs[sites[0]].get("leakage", [])]
    if not states:
        raise EnvelopeError(f"site {sites[0]} has no leakage states")
    leakage = []
    for state in states:
        best = (-math.inf, None)
        for site in sites:
            found = [row["power"] for row in runs[site].get("leakage", []) if row["state"] == state]
            if len(found) != 1:
                raise EnvelopeError(f"site {site} has {len(found)} leakage values in state {state}")
            value = _value(site, f"leakage in state {state}", found[0])
            if value > best[0]:
                best = (value, site)
        leakage.append({"state": state, "power": best[0], "site": best[1]})
    for site in sites:
        extra = {row["state"] for row in runs[site]["leakage"]} - set(states)
        if extra:
            raise EnvelopeError(f"site {site} has leakage states {sorted(extra)} that {sites[0]} lacks")

    # pin capacitance; the writer takes rise and fall only, so a three-state
    # output's per-state values are not carried
    capacitance, capacitance_site = _extreme_capacitance(runs, sites)

    return {"arcs": result_arcs, "leakage": leakage, "capacitance": capacitance,
            "capacitance_site": capacitance_site, "input_energy": _largest_input_energy(runs, sites)}


FRESH = "fresh"


def smallest(runs, fresh):
    """Early timing of a cell: delay and transition entry by entry the smallest
    over the sites' runs and the fresh run, and the pin capacitances likewise.

    Returns {"arcs": {key: arc}, "capacitance": ..., "capacitance_site": ...},
    with "fresh" as the name of the fresh run. A tie keeps fresh."""
    if not runs:
        raise EnvelopeError("no site run to take the smallest of")
    if FRESH in runs:
        raise EnvelopeError(f"a site is named {FRESH}")
    named = {FRESH: fresh, **runs}
    names = list(named)
    arcs = {name: _tables(name, run) for name, run in named.items()}
    keys = set(arcs[FRESH])
    for name in names[1:]:
        if set(arcs[name]) != keys:
            missing = sorted(keys ^ set(arcs[name]))
            raise EnvelopeError(f"site {name} and the fresh cell differ in their arcs: {missing}")
    result = {}
    for key in sorted(keys, key=lambda item: tuple(str(part) for part in item)):
        senses = {arcs[name][key]["sense"] for name in names}
        if len(senses) != 1:
            raise EnvelopeError(f"sites and fresh disagree on the sense of {_label(key)}: {sorted(senses)}")
        delay, delay_site = _extreme_table(names, arcs, key, "delay", smallest=True)
        transition, transition_site = _extreme_table(names, arcs, key, "transition", smallest=True)
        result[key] = {"delay": delay, "transition": transition,
                       "delay_site": delay_site, "transition_site": transition_site}
    capacitance, capacitance_site = _extreme_capacitance(named, names, smallest=True)
    return {"arcs": result, "capacitance": capacitance, "capacitance_site": capacitance_site}


def early(runs, fresh):
    """One run whose timing is the smallest over sites and fresh; energy and
    leakage are the aged run's, the largest over the sites."""
    late = largest(runs)
    timing = smallest(runs, fresh)
    arcs = []
    for arc in late["arcs"]:
        key = (arc["pin"], arc["timing_type"], arc["when"], arc["output_edge"])
        arcs.append(dict(arc, **timing["arcs"][key]))
    return dict(late, arcs=arcs, capacitance=timing["capacitance"],
                capacitance_site=timing["capacitance_site"])


def site_map(run):
    """Names of the site that gave each entry of a largest or early run."""
    arcs = []
    for arc in run["arcs"]:
        arcs.append({"pin": arc["pin"], "timing_type": arc["timing_type"], "when": arc["when"],
                     "output_edge": arc["output_edge"],
                     "delay": arc["delay_site"] if arc["delay"] is not None else None,
                     "transition": arc["transition_site"] if arc["transition"] is not None else None,
                     "energy": arc.get("energy_site")})
    result = {"arcs": arcs, "capacitance": run["capacitance_site"]}
    if "leakage" in run:
        result["leakage"] = {row["state"]: row["site"] for row in run["leakage"]}
    energy = run.get("input_energy") or {}
    result["input_energy"] = {pin: {edge: energy[pin][f"{edge}_site"] for edge in ("rise", "fall")}
                              for pin in energy}
    return result


# ---------------------------------------------------------------- stage
def stage(build=kit.BUILD, scope="sample"):
    """Aged and early library and site map of each corner in scope; a cell with a
    failing site is left out of all three."""
    config = flow.load_toml("cells.toml")
    specs, aged = config["cells"], config["aged"]
    written = []
    for corner, cells, ended in flow.corners_in_scope(build, scope, aged):
        views = []
        for name in cells:
            runs, failing = flow.site_runs(build, name, corner)
            if failing:
                ended[name] = failing
                continue
            views.append(corner_entries(name, specs[name], runs, flow.fresh_run(build, name, specs[name]),
                                        corner))
        paths = write_views(build / "lib", corner, views, "python -m pidra envelope")
        paths[0].with_suffix(".ended").write_text(json.dumps(ended, indent=1) + "\n")
        written += paths
    return written


def corner_entries(name, spec, runs, fresh, corner):
    """Aged and early library entries of a working cell at one corner, and the
    site that each of their entries took."""
    try:
        late = largest(runs)
        soon = early(runs, fresh)
    except EnvelopeError as error:
        raise EnvelopeError(f"{name} at {corner['name']}: {error}") from None
    resistance = f"{corner['resistance']:.6g} Ohm"
    late_comment = f"largest over sites {', '.join(runs)} at {resistance}"
    early_comment = f"delay and transition the smallest over fresh and sites {', '.join(runs)} at {resistance}"
    # an edge left out of the aged cell is left out of the early cell too
    edges = flow.left_out(spec, runs)
    if edges:
        late = flow.without(late, edges, name)
        soon = flow.without(soon, edges, name)
        note = "; left out: " + ", ".join(" ".join(edge) for edge in edges)
        late_comment += note
        early_comment += note
    area = flow._area(name)
    return ((name, name, spec, area, late, late_comment),
            (name, name, spec, area, soon, early_comment),
            {"aged": site_map(late), "early": site_map(soon)})


def write_views(folder, corner, views, command):
    """CORNER.lib, CORNER_early.lib and CORNER.sites.json in one folder."""
    name = corner["name"]
    aged_path = flow.write_library(folder / f"{name}.lib", corner, [view[0] for view in views],
                                   f"Generated by {command}, the largest value over the sites of "
                                   "each cell per point")
    early_path = flow.write_library(folder / f"{name}_early.lib", corner, [view[1] for view in views],
                                    f"Generated by {command}, the smallest delay and transition over "
                                    "the sites and the fresh cell of each cell per point",
                                    library_name=f"{name}_early")
    sites_path = folder / f"{name}.sites.json"
    sites_path.write_text(json.dumps({
        "generated_by": command, "corner": name, "resistance": corner["resistance"],
        "cells": {view[0][0]: view[2] for view in views}}, indent=1) + "\n")
    return [aged_path, early_path, sites_path]
