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


def _largest_table(sites, arcs, key, kind):
    """Entry by entry, the largest value and the site that gives it."""
    rows, columns = _shape(sites[0], f"{_label(key)} {kind}", arcs[sites[0]][key][kind])
    values = [[-math.inf] * columns for _ in range(rows)]
    origin = [[None] * columns for _ in range(rows)]
    for site in sites:
        table = arcs[site][key][kind]
        shape = _shape(site, f"{_label(key)} {kind}", table)
        if shape != (rows, columns) or any(len(row) != columns for row in table):
            raise EnvelopeError(f"site {site}: {_label(key)} {kind} is not {rows} by {columns}")
        for i in range(rows):
            for j in range(columns):
                value = _value(site, f"{_label(key)} {kind} at point ({i}, {j})", table[i][j])
                if value > values[i][j]:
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
        delay, delay_site = _largest_table(sites, arcs, key, "delay")
        transition, transition_site = _largest_table(sites, arcs, key, "transition")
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
            arc["energy"], arc["energy_site"] = _largest_table(sites, arcs, key, "energy")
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
    capacitance = {}
    pins = set(runs[sites[0]].get("capacitance", {}))
    for site in sites:
        if set(runs[site].get("capacitance", {})) != pins:
            raise EnvelopeError(f"site {site} and site {sites[0]} differ in their pin capacitances")
    for pin in sorted(pins):
        capacitance[pin] = {edge: max(_value(site, f"pin {pin} {edge} capacitance",
                                             runs[site]["capacitance"][pin][edge]) for site in sites)
                            for edge in ("rise", "fall")}

    return {"arcs": result_arcs, "leakage": leakage, "capacitance": capacitance,
            "input_energy": _largest_input_energy(runs, sites)}


# ---------------------------------------------------------------- stage
def stage(build=kit.BUILD, scope="sample"):
    """Aged library of each corner in scope; a cell with a failing site is left out."""
    config = flow.load_toml("cells.toml")
    specs, aged = config["cells"], config["aged"]
    written = []
    for corner, cells, ended in flow.corners_in_scope(build, scope, aged):
        entries = []
        for name in cells:
            runs, failing = flow.site_runs(build, name, corner)
            if failing:
                ended[name] = failing
                continue
            entries.append(aged_entry(name, specs[name], runs, corner))
        path = build / "lib" / f"{corner['name']}.lib"
        flow.write_library(path, corner, entries, COMMENT)
        path.with_suffix(".ended").write_text(json.dumps(ended, indent=1) + "\n")
        written.append(path)
    return written


COMMENT = ("Generated by python -m pidra envelope, the largest value "
           "over the sites of each cell per point")


def aged_entry(name, spec, runs, corner):
    """Library entry of a working cell at one corner, the largest over its sites' runs."""
    try:
        run = largest(runs)
    except EnvelopeError as error:
        raise EnvelopeError(f"{name} at {corner['name']}: {error}") from None
    comment = f"largest over sites {', '.join(runs)} at {corner['resistance']:.6g} Ohm"
    edges = flow.left_out(spec, runs)
    if edges:
        run = flow.without(run, edges, name)
        comment += "; left out: " + ", ".join(" ".join(edge) for edge in edges)
    return (name, name, spec, flow._area(name), run, comment)
