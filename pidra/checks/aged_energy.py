# ----------------------------------------------------------------------------
# aged_energy.py : aged ebufn_2 internal energy against site runs
# ----------------------------------------------------------------------------
import argparse
import csv
import json
import math
import sys
import tomllib
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np

from pidra import kit
from pidra.checks.reader import (BenchError, find_cell, read_netlist, read_settings, read_sites,
                                 read_table, site_subcircuit, table_templates, to_text)
from pidra.checks.power_hand import (Point, PowerHandError, load_library,
                                     read_cell_power, read_energy_table, run_ngspice,
                                     select_group, table_value)

# ---------------------------------------------------------------- settings
CELL            = "sky130_fd_sc_hd__ebufn_2"
OUTPUT          = "Z"
RELATED         = "A"
ENABLE          = "TE_B"        # held low, so A drives Z
SUPPLY_PORTS    = ("VPWR", "VPB")
GROUND_PORTS    = ("VGND", "VNB")
EDGES           = ("rise", "fall")

NETLIST         = kit.BUILD / "netlists" / f"{CELL}.sp"
SITES_FILE      = kit.CONFIG / "sites.csv"
CORNERS_FILE    = kit.BUILD / "ageing" / "corners.csv"
AGEING_FILE     = kit.CONFIG / "ageing.toml"
METHOD_FILE     = kit.CONFIG / "method.toml"
CHECKS_FILE     = kit.CONFIG / "checks.toml"
AGED_LIBRARY    = kit.BUILD / "lib" / "{corner}.lib"
WORK            = kit.BUILD / "checks" / "aged_energy"
DETAIL_FILE     = "aged_energy.json"
DECK_FILE       = "aged_energy.sp"
LOG_FILE        = "aged_energy.log"
SWEEP_FILE      = "sweep.txt"
RESISTOR        = "@r.xsite{index}.rsbd[i]"    # read from Rsbd itself, gate net to terminal net
MODEL_SECTION   = "tt"

WINDOW_FACTOR   = 2         # window after the ramp against the characterisation's
STEPS           = 20000     # largest step is the run over this
SETTLE_SPAN     = 0.05      # last share of the run for the settle test

NANOSECOND      = 1e-9
PICOFARAD       = 1e-12
PICOJOULE       = 1e-12
CORNER_COLUMNS  = ("name", "resistance")
METHOD_KEYS     = ["start", "ramp_share", "first_settle", "settle_factor", "settled_share"]
SHARE_KEYS      = ["sweep_steps", "share_floor"]
DELAY_TABLES    = {"rise": ("cell_rise", "rise_transition"),
                   "fall": ("cell_fall", "fall_transition")}

DONE_MARK       = "aged energy done"


class AgedEnergyError(Exception):
    pass


# ---------------------------------------------------------------- settings files
def read_bound(path=CHECKS_FILE):
    """Share of the simulated energy that a table may miss by ([aged_energy] share)."""
    share = read_settings(path, "aged_energy", ["share"])["share"]
    if share <= 0:
        raise AgedEnergyError(f"{path} [aged_energy] share is {share}, not positive")
    return share


def read_method(path=METHOD_FILE):
    values = read_settings(path, "transient", METHOD_KEYS)
    shares = read_settings(path, "site_energy", SHARE_KEYS)
    steps = shares["sweep_steps"]
    if steps != int(steps) or steps < 1:
        raise AgedEnergyError(f"{path} [site_energy] sweep_steps is {steps}, not a whole "
                              "number of at least 1")
    if not shares["share_floor"] > 0:
        raise AgedEnergyError(f"{path} [site_energy] share_floor is "
                              f"{shares['share_floor']}, not positive")
    try:
        content = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise AgedEnergyError(f"{path} cannot be read: {error}") from None
    vdd = content.get("vdd")
    if isinstance(vdd, bool) or not isinstance(vdd, (int, float)) or not vdd > 0:
        raise AgedEnergyError(f"{path} vdd is not a positive number: {vdd!r}")
    return dict(values, sweep_steps=int(steps), share_floor=float(shares["share_floor"]),
                vdd=float(vdd))


def sample_corner(path=AGEING_FILE):
    try:
        content = tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise AgedEnergyError(f"no ageing file at {path}") from None
    except tomllib.TOMLDecodeError as error:
        raise AgedEnergyError(f"{path} is not valid TOML: {error}") from None
    name = content.get("sample")
    if not isinstance(name, str) or not name.strip():
        raise AgedEnergyError(f"{path} names no sample corner")
    return name.strip()


def corner_resistance(corner, path=CORNERS_FILE):
    """Rsbd of a corner as the corners stage wrote it, at full precision."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise AgedEnergyError(f"no corners file at {path}") from None
    rows = list(csv.reader(lines))
    if not rows or any(column not in rows[0] for column in CORNER_COLUMNS):
        raise AgedEnergyError(f"{path}: header lacks {', '.join(CORNER_COLUMNS)}")
    header = rows[0]
    found = []
    for number, row in enumerate(rows[1:], 2):
        if len(row) != len(header):
            raise AgedEnergyError(f"{path} line {number}: {len(row)} fields, header has "
                                  f"{len(header)}")
        entry = dict(zip(header, row))
        if entry["name"].strip() == corner:
            found.append((number, entry["resistance"]))
    if len(found) != 1:
        raise AgedEnergyError(f"{path} holds corner {corner} {len(found)} times, not once")
    number, text = found[0]
    try:
        value = float(text)
    except ValueError:
        raise AgedEnergyError(f"{path} line {number}: resistance {text!r} is not a number") \
            from None
    if not math.isfinite(value) or value <= 0:
        raise AgedEnergyError(f"{path} line {number}: resistance {text!r} is not positive")
    return value


# ---------------------------------------------------------------- library
@dataclass(frozen=True)
class Grid:
    slews: tuple        # library time unit
    loads: tuple        # library capacitance unit


@dataclass
class Target:
    label: str          # smallest_slew or largest_slew
    row: int
    column: int
    slew: float         # ns
    load: float         # pF
    settle: dict        # output edge to seconds after the ramp
    table: dict = field(default_factory=dict)     # output edge to joules


def _library(path):
    try:
        return load_library(path)
    except BenchError as error:
        raise AgedEnergyError(str(error)) from None


def energy_group(library):
    """The Z from A group with TE_B low, and its rise and fall grid."""
    try:
        cell = read_cell_power(library, CELL)
        tables = {}
        for edge in EDGES:
            point = Point(CELL, OUTPUT, RELATED, ((ENABLE, 0),), edge, 0.0, 0.0)
            group, _ = select_group(cell, point)
            tables[edge] = read_energy_table(group.tables[edge], cell.templates,
                                             f"{group.where} {edge}_power")
    except (PowerHandError, BenchError) as error:
        raise AgedEnergyError(str(error)) from None
    grids = {edge: (tuple(table.slews), tuple(table.loads or ())) for edge, table in tables.items()}
    if grids["rise"] != grids["fall"]:
        raise AgedEnergyError(f"{library.path} {CELL}: rise_power and fall_power of {OUTPUT} "
                              f"from {RELATED} lie on different grids")
    slews, loads = grids["rise"]
    if len(slews) < 2 or not loads:
        raise AgedEnergyError(f"{library.path} {CELL}: the energy of {OUTPUT} from {RELATED} "
                              "needs two slews and a load axis")
    return cell, Grid(slews, loads)


def delay_tables(library):
    """Delay and transition tables of Z from A, by output edge."""
    try:
        cell = find_cell(library, CELL)
    except BenchError as error:
        raise AgedEnergyError(str(error)) from None
    templates = table_templates(library)
    where = f"{library.path} cell {CELL} pin {OUTPUT}"
    timings = [timing for pin in cell.get_groups("pin") if to_text(pin.args[0]) == OUTPUT
               for timing in pin.get_groups("timing")
               if timing.get("related_pin") is not None
               and RELATED in to_text(timing.get("related_pin")).split()]
    if len(timings) != 1:
        raise AgedEnergyError(f"{where}: {len(timings)} timing groups from {RELATED}, not one")
    tables = {}
    for edge, names in DELAY_TABLES.items():
        found = []
        for name in names:
            groups = timings[0].get_groups(name)
            if len(groups) != 1:
                raise AgedEnergyError(f"{where} timing from {RELATED}: {len(groups)} {name} "
                                      "groups, not one")
            try:
                found.append(read_table(groups[0], templates, f"{where} {name}"))
            except (BenchError, ValueError, TypeError) as error:
                raise AgedEnergyError(str(error)) from None
        tables[edge] = found
    return tables


def characterisation_settle(delays, grid, row, column, method, library):
    """Window after the ramp that the characterisation gives a grid point.

    The first point of an arc gets first_settle; the others take settle_factor
    times (delay + transition) of the neighbour before them, scaled up by the
    load ratio where the load grows."""
    if column > 0:
        neighbour, ratio = (row, column - 1), grid.loads[column] / grid.loads[column - 1]
    elif row > 0:
        neighbour, ratio = (row - 1, 0), 1.0
    else:
        return method["first_settle"]
    for table in delays:
        if tuple(table.index_1) != grid.slews or tuple(table.index_2) != grid.loads:
            raise AgedEnergyError(f"{library.path} {CELL}: timing tables of {OUTPUT} from "
                                  f"{RELATED} lie on another grid than its energy")
    delay, transition = (float(table.values[neighbour]) * library.time_scale
                         for table in delays)
    return method["settle_factor"] * (abs(delay) + transition) * max(1.0, ratio)


def targets(library, cell, grid, method):
    """The two compared points, each with its window and table values."""
    delays = delay_tables(library)
    column = (len(grid.loads) - 1) // 2
    chosen = []
    for label, row in (("smallest_slew", 0), ("largest_slew", len(grid.slews) - 1)):
        settle = {edge: WINDOW_FACTOR * max(method["first_settle"],
                                            characterisation_settle(delays[edge], grid, row,
                                                                    column, method, library))
                  for edge in EDGES}
        target = Target(label, row, column,
                        grid.slews[row] * library.time_scale / NANOSECOND,
                        grid.loads[column] * library.capacity_scale / PICOFARAD, settle)
        for edge in EDGES:
            point = Point(CELL, OUTPUT, RELATED, ((ENABLE, 0),), edge, target.slew, target.load)
            try:
                target.table[edge] = table_value(library, {CELL: cell}, point)
            except (PowerHandError, BenchError) as error:
                raise AgedEnergyError(str(error)) from None
        chosen.append(target)
    return chosen


# ---------------------------------------------------------------- decks
@dataclass
class Transient:
    target: str
    edge: str               # input and output edge alike, A drives Z positive
    start: float
    ramp: float
    end: float
    step: float
    load: float             # F
    wave: str               # file name in the run folder


@dataclass
class SiteRun:
    site: object
    resistance: float
    folder: Path            # the site's sweep and waves
    deck: Path              # one deck and log for every site
    log: Path
    transients: list
    vdd: float
    sweep_steps: int
    index: int              # suffix of the site's nodes and readings in the deck


def plan_transients(chosen, method, library):
    transients = []
    for target in chosen:
        for edge in EDGES:
            span = library.thresholds[f"slew_upper_threshold_pct_{edge}"] \
                - library.thresholds[f"slew_lower_threshold_pct_{edge}"]
            if not math.isclose(span, method["ramp_share"], rel_tol=1e-9):
                raise AgedEnergyError(f"{library.path}: slew thresholds span {span:g} of Vdd, "
                                      f"the method's ramp {method['ramp_share']:g}")
            ramp = target.slew * NANOSECOND * library.slew_derate / span
            end = method["start"] + ramp + target.settle[edge]
            transients.append(Transient(target.label, edge, method["start"], ramp, end,
                                        end / STEPS, target.load * PICOFARAD,
                                        f"{target.label}_{edge}.txt"))
    return transients


def _nodes(ports, supply, output):
    nodes = []
    for port in ports:
        if port in SUPPLY_PORTS:
            nodes.append(supply)
        elif port in GROUND_PORTS or port == ENABLE:
            nodes.append("0")
        elif port == RELATED:
            nodes.append("a")
        elif port == OUTPUT:
            nodes.append(output)
        else:
            raise AgedEnergyError(f"port {port} of {CELL} is neither a supply, an input "
                                  "nor the output")
    return nodes


def write_deck(runs, netlist, netlist_text, model, temperature):
    """One deck for every site: static states, the DC sweep of A and every transient.

    Each site circuit has its own supply, and the fresh cell stands beside them
    on its own supply as the open circuit, all driven by the same A. The models
    are loaded once, and the open circuit is simulated once for all sites."""
    if not runs:
        raise AgedEnergyError("no site to run")
    first = runs[0]
    shared = ("deck", "log", "transients", "vdd", "resistance", "sweep_steps")
    for run in runs[1:]:
        differ = [name for name in shared if getattr(run, name) != getattr(first, name)]
        if differ:
            raise AgedEnergyError(f"site {run.site.name} differs from site {first.site.name} "
                                  f"in {', '.join(differ)}, which the sites of a deck share")
    if len({run.index for run in runs}) != len(runs) \
            or len({run.folder for run in runs}) != len(runs):
        raise AgedEnergyError("every site of a deck needs an index and a folder of its own")
    vdd = first.vdd
    loads = {transient.load for transient in first.transients}
    if len(loads) != 1:
        raise AgedEnergyError("the compared points must share one load")
    load = loads.pop()

    lines = [f"* aged energy check: {CELL}, {len(runs)} sites, Rsbd {first.resistance!r} Ohm",
             f".lib {model} {MODEL_SECTION}",
             f".include {netlist}",
             f".temp {temperature!r}",
             ""]
    circuits, saved = [], ["v(a)", "vopen#branch"]
    for run in runs:
        name = f"{CELL}__check_{run.site.name}"
        try:
            # a site subcircuit keeps the ports of the kit cell, which the open circuit takes
            ports, subcircuit = site_subcircuit(netlist_text, CELL, name, run.site.gate,
                                                run.site.terminal, run.resistance,
                                                ENABLE if run.site.kind == "load" else None)
        except BenchError as error:
            raise AgedEnergyError(str(error)) from None
        supply, output = f"vsite{run.index}", f"zsite{run.index}"
        lines.append(subcircuit)
        circuits += [f"* site {run.site.name}: Rsbd {run.site.gate} to {run.site.terminal}",
                     f"{supply} {supply} 0 {vdd!r}",
                     " ".join([f"xsite{run.index}"] + _nodes(ports, supply, output) + [name]),
                     f"csite{run.index} {output} 0 {load!r}"]
        saved += [f"v({output})", f"{supply}#branch", RESISTOR.format(index=run.index)]

    # width and period are far past the window, so the edge happens once
    lines += ["va a 0 pulse(0 0 0 1e-12 1e-12 1 2)",
              *circuits,
              f"vopen vopen 0 {vdd!r}",
              " ".join(["xopen"] + _nodes(ports, "vopen", "zopen") + [CELL]),
              "",
              ".control",
              "set num_threads=1",
              "set wr_singlescale",
              "set wr_vecnames",
              "save " + " ".join(saved)]

    # static states with A at each rail
    for label, level in (("low", 0.0), ("high", vdd)):
        lines += [f"alter @va[pulse] = [ {level!r} {level!r} 0 1e-12 1e-12 1 2 ]", "op",
                  f"let {label}_open = vopen#branch", f"print {label}_open"]
        for run in runs:
            lines += [f"let {label}_zsite{run.index} = v(zsite{run.index})",
                      f"print {label}_zsite{run.index}",
                      f"let {label}_psite{run.index} = vsite{run.index}#branch",
                      f"print {label}_psite{run.index}"]
        lines.append("destroy all")

    # supply share of the Rsbd current
    lines.append(f"dc va 0 {vdd!r} {vdd / first.sweep_steps!r}")
    lines += [f"wrdata {_wave(run, SWEEP_FILE)} vsite{run.index}#branch vopen#branch "
              f"{RESISTOR.format(index=run.index)}" for run in runs]
    lines.append("destroy all")

    for transient in first.transients:
        low, high = (0.0, vdd) if transient.edge == "rise" else (vdd, 0.0)
        lines += [f"alter @va[pulse] = [ {low!r} {high!r} {transient.start!r} "
                  f"{transient.ramp!r} {transient.ramp!r} 1 2 ]",
                  f"tran {transient.step!r} {transient.end!r} 0 {transient.step!r}"]
        lines += [f"wrdata {_wave(run, transient.wave)} v(a) v(zsite{run.index}) "
                  f"vsite{run.index}#branch {RESISTOR.format(index=run.index)}" for run in runs]
        lines.append("destroy all")
    lines += [f"echo {DONE_MARK}", ".endc", ".end", ""]
    first.deck.write_text("\n".join(lines))

    # An earlier run's files are removed, so a run that writes none cannot pass on them.
    for run in runs:
        for wave in [SWEEP_FILE] + [transient.wave for transient in run.transients]:
            (run.folder / wave).unlink(missing_ok=True)


def _wave(run, name):
    """A site's file as the deck names it, from the deck's own folder."""
    try:
        return run.folder.relative_to(run.deck.parent) / name
    except ValueError:
        raise AgedEnergyError(f"site {run.site.name}: folder {run.folder} is not under the "
                              f"deck's folder {run.deck.parent}") from None


def run_deck(runs):
    """ngspice on the deck; readings by name, or an error naming deck and log."""
    deck, log = runs[0].deck, runs[0].log
    return run_ngspice(deck, log, f"deck {deck}, log {log}", AgedEnergyError, DONE_MARK)


# ---------------------------------------------------------------- results
def read_columns(path, count):
    """Columns of one wrdata file, the scale first, as arrays."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise AgedEnergyError(f"no ngspice result at {path}") from None
    if not lines or len(lines[0].split()) != count:
        raise AgedEnergyError(f"{path}: header does not name {count} columns")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        try:
            row = [float(word) for word in line.split()]
        except ValueError:
            raise AgedEnergyError(f"{path} line {number}: {line.strip()!r} is not numbers") \
                from None
        if len(row) != count or not all(math.isfinite(value) for value in row):
            raise AgedEnergyError(f"{path} line {number}: expected {count} finite numbers")
        rows.append(row)
    data = np.array(rows).reshape(-1, count)
    if len(rows) < 3 or np.any(np.diff(data[:, 0]) < 0):
        raise AgedEnergyError(f"{path}: fewer than three rows, or the scale decreases")
    return data.T


def reading(readings, name, where):
    if name not in readings:
        raise AgedEnergyError(f"{where}: no reading {name}")
    try:
        value = float(readings[name])
    except ValueError:
        raise AgedEnergyError(f"{where}: reading {name} is not a number: "
                              f"{readings[name]!r}") from None
    if not math.isfinite(value):
        raise AgedEnergyError(f"{where}: reading {name} is not finite")
    return value


@dataclass
class Statics:
    open: dict              # A level (low, high) to W out of VPWR of the open circuit
    output: dict            # A level to V at Z of the site circuit
    own: dict = field(default_factory=dict)     # A level to W out of VPWR of the site circuit


def read_statics(readings, vdd, where, index):
    statics = Statics({}, {})
    for level in ("low", "high"):
        # ngspice reports the current into the source's positive node
        statics.open[level] = -vdd * reading(readings, f"{level}_open", where)
        statics.output[level] = reading(readings, f"{level}_zsite{index}", where)
        statics.own[level] = -vdd * reading(readings, f"{level}_psite{index}", where)
    return statics


# ---------------------------------------------------------------- supply share
@dataclass
class Share:
    levels: np.ndarray      # V at A, increasing
    values: np.ndarray      # share of the Rsbd current that VPWR delivers


def supply_share(levels, site, open_circuit, resistor, floor):
    """Share k of the Rsbd current that VPWR delivers, at each swept level of A.

    `site` and `open_circuit` are the VPWR currents of both circuits. A level
    where Rsbd carries less than `floor` takes k of the nearest level that
    carries at least that, the lower one on a tie, and k is zero where none does."""
    levels, site, open_circuit, resistor = (np.asarray(values, dtype=float) for values in
                                            (levels, site, open_circuit, resistor))
    if levels.ndim != 1 or levels.size < 2 or \
            any(values.shape != levels.shape for values in (site, open_circuit, resistor)):
        raise AgedEnergyError("the sweep needs two or more levels, each with three currents")
    if np.any(np.diff(levels) <= 0):
        raise AgedEnergyError("the sweep levels of A do not increase")
    if not floor > 0:
        raise AgedEnergyError(f"share floor {floor!r} A is not positive")

    carrying = [index for index in range(levels.size) if abs(resistor[index]) >= floor]
    values = np.zeros(levels.size)
    for index in carrying:
        values[index] = (site[index] - open_circuit[index]) / resistor[index]
    for index in range(levels.size):
        if index in carrying or not carrying:
            continue
        nearest = min(carrying, key=lambda other: (abs(levels[other] - levels[index]),
                                                   levels[other]))
        values[index] = values[nearest]
    return Share(levels, values)


def read_share(path, vdd, steps, floor):
    """k from the sweep file; the levels must run from 0 to Vdd in `steps` steps."""
    levels, site, open_circuit, resistor = read_columns(path, 4)
    if levels.size != steps + 1 or abs(levels[0]) > 1e-9 * vdd \
            or abs(levels[-1] - vdd) > 1e-9 * vdd:
        raise AgedEnergyError(f"{path}: the sweep holds {levels.size} levels from "
                              f"{levels[0]:.4g} to {levels[-1]:.4g} V, not {steps + 1} from 0 "
                              f"to {vdd:.4g} V")
    # ngspice reports the current into the source's positive node
    try:
        return supply_share(levels, -site, -open_circuit, resistor, floor)
    except AgedEnergyError as error:
        raise AgedEnergyError(f"{path}: {error}") from None


# ---------------------------------------------------------------- edge energy
def integral(time, values, start, end):
    """Trapezoid integral between two times inside the run."""
    if not time[0] <= start < end <= time[-1]:
        raise AgedEnergyError(f"integral from {start:.4g} s to {end:.4g} s lies outside the run")
    inside = (time > start) & (time < end)
    points = np.concatenate(([start], time[inside], [end]))
    samples = np.concatenate(([np.interp(start, time, values)], values[inside],
                              [np.interp(end, time, values)]))
    return float(np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(points)))


def crossing(time, values, level, edge, after):
    """First time after `after` at which values pass level in the edge's direction."""
    for number in range(1, len(time)):
        if time[number] <= after:
            continue
        low, high = values[number - 1], values[number]
        if (edge == "rise" and low < level <= high) or (edge == "fall" and low > level >= high):
            return float(time[number - 1] + (level - low) * (time[number] - time[number - 1])
                         / (high - low))
    raise AgedEnergyError(f"the output never {edge}s through {level:.4g} V")


@dataclass
class Waves:
    time: np.ndarray        # s
    level: np.ndarray       # V at A
    output: np.ndarray      # V at Z
    supply: np.ndarray      # A out of VPWR of the site circuit
    resistor: np.ndarray    # A through Rsbd, gate net to terminal net


@dataclass
class Energy:
    supplied: float         # J, Vdd times the VPWR charge from the edge on
    through_site: float     # J, Vdd times the share k of the Rsbd charge
    split: float            # s, Z's 50% crossing
    before: float           # W, open circuit's static power before the split
    after: float            # W, and after it
    static: float           # J
    charging: float         # J, C_load Vdd times the site's DC swing of a rising Z
    internal: float         # J


# The table is worked out by this same rule, so an error of the rule itself
# cannot be seen here. The rule decides a great deal for X1_gs, X1_gd and
# X7_gd. On the runs at tt_025C_1v80_gr6p4_9y the plain split rule (the site
# circuit's own static power and C_load Vdd^2) put them between -139% and +17%
# from this rule, X5_gd about 2% lower and the other sites within 0.02%, and
# moved the largest over sites by -1.9% to +13.5%.
def edge_energy(waves, share, transient, vdd, before, after, swing):
    """Internal energy of one edge by the site rule; with no share, as a load
    site takes it, against the static powers given and nothing taken off."""
    time = waves.time
    end = float(time[-1])
    supplied = vdd * integral(time, waves.supply, transient.start, end)
    through_site = 0.0
    if share is not None:
        taken = np.interp(waves.level, share.levels, share.values) * waves.resistor
        through_site = vdd * integral(time, taken, transient.start, end)
    split = crossing(time, waves.output, vdd / 2, transient.edge, transient.start)
    static = before * (split - transient.start) + after * (end - split)
    charging = transient.load * vdd * swing if transient.edge == "rise" else 0.0
    return Energy(supplied, through_site, split, before, after, static, charging,
                  supplied - through_site - static - charging)


def settled(time, output, level, share, vdd):
    late = time >= time[-1] - SETTLE_SPAN * (time[-1] - time[0])
    return bool(np.all(np.abs(output[late] - level) <= share * vdd))


@dataclass
class SiteResult:
    site: str
    energies: dict          # (target, edge) to Energy
    statics: Statics
    share: Share


def site_result(run, readings, method):
    """The energy of every transient of one site, from the deck's readings and files."""
    where = f"site {run.site.name} (deck {run.deck}, log {run.log})"
    statics = read_statics(readings, run.vdd, where, run.index)
    floor = method["share_floor"] * run.vdd / run.resistance
    try:
        share = read_share(run.folder / SWEEP_FILE, run.vdd, run.sweep_steps, floor)
    except AgedEnergyError as error:
        raise AgedEnergyError(f"{where}: {error}") from None
    energies = {}
    for transient in run.transients:
        place = f"{where} {transient.target} {transient.edge}"
        try:
            time, level, output, branch, resistor = read_columns(run.folder / transient.wave, 5)
        except AgedEnergyError as error:
            raise AgedEnergyError(f"{place}: {error}") from None
        if time[-1] < transient.end * (1 - 1e-6):
            raise AgedEnergyError(f"{place}: the run stops at {time[-1]:.4g} s, "
                                  f"short of {transient.end:.4g} s")
        first, last = ("low", "high") if transient.edge == "rise" else ("high", "low")
        if not settled(time, output, statics.output[last], method["settled_share"], run.vdd):
            raise AgedEnergyError(f"{place}: Z has not settled to {statics.output[last]:.4g} V")
        waves = Waves(time, level, output, -branch, resistor)
        # a load site's R lies on the net outside the cell, so the site
        # circuit's own static powers are taken, as the sessions take them
        load = run.site.kind == "load"
        static = statics.own if load else statics.open
        try:
            energies[(transient.target, transient.edge)] = edge_energy(
                waves, None if load else share, transient, run.vdd, static[first], static[last],
                statics.output[last] - statics.output[first])
        except AgedEnergyError as error:
            raise AgedEnergyError(f"{place}: {error}") from None
    return SiteResult(run.site.name, energies, statics, share)


def simulate(runs, netlist, netlist_text, model, temperature, method):
    """Deck, ngspice run and the energy of every transient of every site."""
    write_deck(runs, Path(netlist).resolve(), netlist_text, model, temperature)
    readings = run_deck(runs)
    results, failures = [], []
    for run in runs:
        try:
            results.append(site_result(run, readings, method))
        except AgedEnergyError as error:
            failures.append(str(error))
    if failures:
        raise AgedEnergyError(f"{len(failures)} of {len(runs)} sites failed:\n"
                              + "\n".join(failures))
    return results


# ---------------------------------------------------------------- comparison
@dataclass
class Comparison:
    target: str
    edge: str
    slew: float             # ns
    load: float             # pF
    table: float            # J
    largest: float          # J
    site: str
    ratio: float
    sites: dict             # site to J


def largest_over_sites(values):
    """Largest value and the site that gave it, from {site: value}."""
    if not values:
        raise AgedEnergyError("no site to take the largest over")
    site = max(values, key=lambda name: values[name])
    return values[site], site


def error_ratio(table, simulated, share):
    """Miss as a share of the bound; the bound is a share of the simulated figure."""
    if simulated == 0.0:
        return math.inf if table != 0.0 else 0.0
    return abs(table - simulated) / (share * abs(simulated))


def site_values(chosen, results):
    """Each compared point's energy per site."""
    values = {}
    for target in chosen:
        for edge in EDGES:
            own = values.setdefault((target.label, edge), {})
            for result in results:
                if (target.label, edge) not in result.energies:
                    raise AgedEnergyError(f"site {result.site}: no {target.label} {edge} energy")
                own[result.site] = result.energies[(target.label, edge)].internal
    return values


def compare(chosen, values, share):
    """Largest over sites against the table, per point and edge."""
    comparisons = []
    for target in chosen:
        for edge in EDGES:
            own = values.get((target.label, edge))
            if not own:
                raise AgedEnergyError(f"no simulated {target.label} {edge} energy")
            largest, site = largest_over_sites(own)
            table = target.table[edge]
            comparisons.append(Comparison(target.label, edge, target.slew,
                                          target.load, table, largest, site,
                                          error_ratio(table, largest, share), dict(own)))
    return comparisons


def read_targets(library_path, method):
    """The library and its two compared points."""
    library = _library(library_path)
    if library.voltage is None or library.temperature is None:
        raise AgedEnergyError(f"{library.path} has no nom_voltage or nom_temperature")
    if not math.isclose(library.voltage, method["vdd"]):
        raise AgedEnergyError(f"{library.path} is at {library.voltage} V, the method at "
                              f"{method['vdd']} V")
    cell, grid = energy_group(library)
    return library, targets(library, cell, grid, method)


def judge(library_path, values, share, method_file=METHOD_FILE):
    """Simulated figures of an earlier run against another library's tables."""
    _, chosen = read_targets(library_path, read_method(method_file))
    return compare(chosen, values, share)


def figures(comparisons):
    lines = {f"{item.target}_{item.edge}_ratio": item.ratio for item in comparisons}
    lines["worst_ratio"] = max(lines.values(), default=math.inf)
    return lines


def describe(item):
    own = ", ".join(f"{site} {value / PICOJOULE:.6g}" for site, value in item.sites.items())
    return (f"{item.target} {item.edge}_power slew {item.slew:g} ns load {item.load:g} pF, "
            f"table {item.table / PICOJOULE:.6g} pJ, largest "
            f"{item.largest / PICOJOULE:.6g} pJ at {item.site}, ratio {item.ratio:.4g} "
            f"(sites in pJ: {own})")


# ---------------------------------------------------------------- main
def measure(library_path, resistance, work=WORK, netlist=NETLIST, sites_file=SITES_FILE,
            method_file=METHOD_FILE):
    """Table values of both points and the site runs behind them."""
    method = read_method(method_file)
    library, chosen = read_targets(library_path, method)
    transients = plan_transients(chosen, method, library)
    try:
        sites = read_sites(sites_file, CELL)
        netlist_text = read_netlist(netlist)
        model = kit.model_lib()
    except (PowerHandError, BenchError, kit.KitError) as error:
        raise AgedEnergyError(str(error)) from None

    work = Path(work)
    runs = []
    for index, site in enumerate(sites):
        folder = work / site.name
        folder.mkdir(parents=True, exist_ok=True)
        runs.append(SiteRun(site, resistance, folder, work / DECK_FILE, work / LOG_FILE,
                            transients, library.voltage, method["sweep_steps"], index))
    results = simulate(runs, netlist, netlist_text, model, library.temperature, method)
    return chosen, runs, results


def detail(chosen, runs, results, comparisons, resistance, share):
    return {
        "cell": CELL, "resistance_ohm": resistance, "bound_share": share,
        "points": [{**asdict(target)} for target in chosen],
        "sites": [{"site": result.site, "deck": str(run.deck), "log": str(run.log),
                   "folder": str(run.folder), "index": run.index,
                   "statics": asdict(result.statics),
                   "share": {"levels": result.share.levels.tolist(),
                             "values": result.share.values.tolist()},
                   "energies": [{"target": target, "edge": edge, **asdict(energy)}
                                for (target, edge), energy in result.energies.items()]}
                  for run, result in zip(runs, results)],
        "comparisons": [asdict(item) for item in comparisons],
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m pidra.checks.aged_energy",
                                     description="aged ebufn_2 internal energy against site runs")
    parser.add_argument("--corner", help="aged corner; the sample corner of config/ageing.toml "
                                         "when left out")
    parser.add_argument("--library", help="Liberty file; build/lib/CORNER.lib when left out")
    parser.add_argument("--resistance", type=float,
                        help="Rsbd in Ohm instead of the corner's, for a fresh library")
    parser.add_argument("--corners", default=str(CORNERS_FILE), help="corners.csv of the build")
    parser.add_argument("--netlist", default=str(NETLIST), help="fresh netlist of ebufn_2")
    parser.add_argument("--work", default=str(WORK), help="folder for decks, logs and detail")
    args = parser.parse_args(argv)

    try:
        share = read_bound()
        if args.resistance is not None:
            if not math.isfinite(args.resistance) or args.resistance <= 0:
                raise AgedEnergyError(f"resistance {args.resistance} is not positive")
            resistance = args.resistance
            corner = args.corner
        else:
            corner = args.corner or sample_corner()
            resistance = corner_resistance(corner, args.corners)
        if args.library is None and corner is None:
            raise AgedEnergyError("name a --library or a --corner")
        library = args.library or str(AGED_LIBRARY).format(corner=corner)
        chosen, runs, results = measure(library, resistance, args.work, args.netlist)
        comparisons = compare(chosen, site_values(chosen, results), share)
    except (AgedEnergyError, BenchError) as error:
        print(f"aged_energy: {error}", file=sys.stderr)
        return 1

    path = Path(args.work) / DETAIL_FILE
    path.write_text(json.dumps(detail(chosen, runs, results, comparisons, resistance, share),
                               indent=1) + "\n")
    for item in comparisons:
        print(describe(item), file=sys.stderr)
    print(f"resistance {resistance!r} Ohm, detail in {path}", file=sys.stderr)
    for name, value in figures(comparisons).items():
        print(f"{name} = {value:.6g}")
    misses = [item for item in comparisons if not item.ratio <= 1]
    if misses:
        print(f"aged_energy: {len(misses)} of {len(comparisons)} comparisons past the "
              f"{100 * share:g}% bound", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
