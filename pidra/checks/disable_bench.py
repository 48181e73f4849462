# ----------------------------------------------------------------------------
# disable_bench.py : three-state disable tables against direct runs
# ----------------------------------------------------------------------------
import argparse
import concurrent.futures
import itertools
import json
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from pidra.checks.reader import (CURRENT_SHARE, SETTLE_DRIFT, SETTLE_SPAN, STEADY_SHARE,
                                 BenchError, choose_points, crossing, error_ratio, evaluate,
                                 find_cell, function_pins, load_library, logical_lines,
                                 parse_function, read_netlist, read_settings, read_supplies,
                                 read_table, read_wave, report, required_attribute,
                                 table_templates, to_number, to_text)
from pidra.table import TableError

# ---------------------------------------------------------------- settings
CHECKS_FILE     = Path("config/checks.toml")
DETAIL_FILE     = "disable.json"
JOBS            = 2         # ngspice processes at once, one a table
SETTING_KEYS    = ["points", "seed", "second_share", "second_slew_ns", "second_load_pf"]
TABLE_LEVELS    = {"cell_rise": False, "cell_fall": True}     # Z before the edge
MOVE_SHARE      = 0.10      # of Vdd, movement of Z in the second simulation
PULL_OHMS       = 50e3

# transient window and step
RAMP_START      = 20e-12    # s, quiet time before the TE_B ramp
WINDOW_AFTER    = 3e-9      # s after the ramp
TIME_STEP       = 1e-12     # s, largest step
CAPACITY_HZ     = 1e6       # Hz, small-signal capacitance of the disabled Z

LOG_FAULTS      = re.compile(r"error|failed|abort|too small|singular|not converge",
                             re.IGNORECASE)
DONE_MARK       = "disable bench done"


# ---------------------------------------------------------------- inputs
@dataclass
class Corner:
    header: Path
    netlist: Path
    folder: Path
    name: str
    vdd: float
    temp: float


def read_corner(environment):
    """The fresh corner as signoff hands it over in the environment."""
    def need(name):
        value = environment.get(name, "").strip()
        if not value:
            raise BenchError(f"environment variable {name} is not set")
        return value

    header = Path(need("SIGNOFF_HEADER")).resolve()
    netlist = Path(need("SIGNOFF_NETLIST")).resolve()
    for path in (header, netlist):
        if not path.is_file():
            raise BenchError(f"no file at {path}")
    vdd = to_number(need("SIGNOFF_VDD"), "SIGNOFF_VDD")
    if vdd <= 0:
        raise BenchError(f"SIGNOFF_VDD is {vdd}, not a positive supply")
    return Corner(header=header, netlist=netlist, folder=Path(need("SIGNOFF_DIR")).resolve(),
                  name=need("SIGNOFF_CORNER"), vdd=vdd,
                  temp=to_number(need("SIGNOFF_TEMP"), "SIGNOFF_TEMP"))


def read_disable_settings(path):
    settings = read_settings(path, "disable", SETTING_KEYS)
    for key in ("points", "seed"):
        if not float(settings[key]).is_integer():
            raise BenchError(f"{path} [disable] {key} is not a whole number")
    for key in ("second_share", "second_slew_ns", "second_load_pf"):
        if settings[key] <= 0:
            raise BenchError(f"{path} [disable] {key} is not positive")
    return settings


# ---------------------------------------------------------------- liberty
@dataclass
class DisableView:
    name: str
    output: str
    related: str
    enabled: bool               # level of the related pin that enables the output
    supplies: dict
    inputs: list
    states: dict                # table name to the data pins' levels
    tables: dict


def read_disable(library, name):
    """The three_state_disable group of one cell and the states behind it."""
    cell = find_cell(library, name)
    where = f"{library.path} cell {name}"

    supplies = read_supplies(cell, where)

    inputs, found = [], []
    for pin in cell.get_groups("pin"):
        pin_name = to_text(pin.args[0])
        if to_text(required_attribute(pin, "direction", f"{where} pin {pin_name}")) == "input":
            inputs.append(pin_name)
            continue
        for timing in pin.get_groups("timing"):
            if to_text(timing.get("timing_type", "")) == "three_state_disable":
                found.append((pin, pin_name, timing))
    if len(found) != 1:
        raise BenchError(f"{where} has {len(found)} three_state_disable timing groups, not one")
    pin, output, timing = found[0]
    place = f"{where} pin {output} three_state_disable"

    related = to_text(required_attribute(timing, "related_pin", place)).split()
    if len(related) != 1 or related[0] not in inputs:
        raise BenchError(f"{place}: related_pin {' '.join(related)!r} is not one input")
    related = related[0]
    three_state = parse_function(to_text(required_attribute(pin, "three_state", f"{where} pin {output}")))
    if function_pins(three_state) != {related}:
        raise BenchError(f"{where} pin {output}: three_state names other pins than {related}")
    enabled = [level for level in (False, True) if not evaluate(three_state, {related: level})]
    if len(enabled) != 1:
        raise BenchError(f"{where} pin {output}: three_state never or always enables the output")

    function = parse_function(to_text(required_attribute(pin, "function", f"{where} pin {output}")))
    data = sorted(function_pins(function))
    if related in data or set(data) | {related} != set(inputs):
        raise BenchError(f"{where}: inputs {inputs} are not the function's pins and {related}")

    templates = table_templates(library)
    tables, states = {}, {}
    for table_name, level in TABLE_LEVELS.items():
        groups = timing.get_groups(table_name)
        if len(groups) != 1:
            raise BenchError(f"{place} holds {len(groups)} {table_name} tables, not one")
        tables[table_name] = read_table(groups[0], templates, f"{place} {table_name}")
        matches = [dict(zip(data, levels))
                   for levels in itertools.product((False, True), repeat=len(data))
                   if evaluate(function, dict(zip(data, levels))) == level]
        if len(matches) != 1:
            raise BenchError(f"{where}: {output} = {int(level)} in {len(matches)} input states; "
                             "the bench drives exactly one")
        states[table_name] = matches[0]
    return DisableView(name, output, related, enabled[0], supplies, inputs, states, tables)


# ---------------------------------------------------------------- decks
def cell_subcircuit(netlist_text, cell):
    """Ports and text of one subcircuit of the netlist."""
    lines = logical_lines(netlist_text)
    starts = [number for number, line in enumerate(lines)
              if line.split()[:1] and line.split()[0].lower() == ".subckt"
              and len(line.split()) > 1 and line.split()[1].lower() == cell.lower()]
    if len(starts) != 1:
        raise BenchError(f"netlist defines subcircuit {cell} {len(starts)} times, not once")
    start = starts[0]
    end = next((number for number in range(start + 1, len(lines))
                if lines[number].split()[:1] and lines[number].split()[0].lower() == ".ends"), None)
    if end is None:
        raise BenchError(f"subcircuit {cell} has no .ends")
    ports = [word for word in lines[start].split()[2:] if "=" not in word]
    return ports, "\n".join(lines[start:end + 1]) + "\n"


def ramp_time(slew, edge, library):
    """Rail to rail time of an edge whose library slew is slew."""
    span = library.thresholds[f"slew_upper_threshold_pct_{edge}"] \
        - library.thresholds[f"slew_lower_threshold_pct_{edge}"]
    return slew * library.time_scale * library.slew_derate / span


def _pulse(source, low, high, ramp):
    # Width and period are far past any window, so the edge happens once.
    return f"alter @{source}[pulse] = [ {low!r} {high!r} {RAMP_START!r} {ramp!r} {ramp!r} 1 2 ]"


def _tran(ramp):
    # A stop time off the step grid can end in "timestep too small" at the stop.
    steps = math.ceil((RAMP_START + ramp + WINDOW_AFTER) / TIME_STEP)
    return f"tran {TIME_STEP!r} {steps * TIME_STEP!r} 0 {TIME_STEP!r}"


def write_deck(path, corner, view, ports, subcircuit, table_name, points, second, library):
    """One deck per table: the held output at every point, then the pulled one."""
    vdd = corner.vdd
    edge = "fall" if view.enabled else "rise"
    enabled, disabled = (vdd, 0.0) if view.enabled else (0.0, vdd)
    driven = TABLE_LEVELS[table_name]
    pull = 0.0 if driven else vdd
    folder = Path(path).parent

    # instances: held at Vdd/2, pulled through the resistor, disabled for the capacitance
    lines = [f"* disable bench: {view.name} {table_name}", f".include {corner.header}", "",
             subcircuit.rstrip(), ""]
    for tag in ("held", "pull", "cap"):
        nets = []
        for port in ports:
            if port in view.supplies:
                nets.append(f"supply_{port}".lower())
            elif port == view.related or port == view.output:
                nets.append(f"{port}_{tag}".lower())
            elif port in view.inputs:
                nets.append(f"in_{port}".lower())
            else:
                raise BenchError(f"port {port} of {view.name} is neither a pin nor a pg_pin")
        lines.append(" ".join([f"x{tag}"] + nets + [view.name]))
    missing = [pin for pin in view.inputs + [view.output] if pin not in ports]
    if missing:
        raise BenchError(f"pins {missing} of {view.name} are not ports of its subcircuit")

    # sources and loads
    related, output = view.related.lower(), view.output.lower()
    for port, level in view.supplies.items():
        lines.append(f"vsupply_{port} supply_{port} 0 {level * vdd!r}".lower())
    for pin, level in view.states[table_name].items():
        lines.append(f"vin_{pin} in_{pin} 0 {vdd if level else 0.0!r}".lower())
    lines += [f"vedge_held {related}_held 0 pulse({enabled!r} {enabled!r} 0 1p 1p 1 2)",
              f"vedge_pull {related}_pull 0 pulse({enabled!r} {enabled!r} 0 1p 1p 1 2)",
              f"vedge_cap {related}_cap 0 {disabled!r}",
              f"vhold {output}_held 0 {vdd / 2!r}",
              f"rpull {output}_pull pull {PULL_OHMS!r}",
              f"vpull pull 0 {pull!r}",
              f"cload {output}_pull 0 {second[1] * library.capacity_scale!r}",
              f"vcap {output}_cap 0 dc 0 ac 1"]

    lines += ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for number, (slew, _) in enumerate(points):
        ramp = ramp_time(slew, edge, library)
        lines += [_pulse("vedge_held", enabled, disabled, ramp), _tran(ramp),
                  f"wrdata {folder / f'{table_name}_{number}.txt'} v({related}_held) i(vhold)",
                  "destroy all"]

    # second simulation and the capacitance of the disabled output
    ramp = ramp_time(second[0], edge, library)
    lines += [_pulse("vedge_held", enabled, enabled, ramp),
              _pulse("vedge_pull", enabled, disabled, ramp), _tran(ramp),
              f"wrdata {folder / f'{table_name}_second.txt'} v({related}_pull) v({output}_pull)",
              f"meas tran settled find v({output}_pull) at={RAMP_START!r}",
              f"let middle = settled {'-' if driven else '+'} {MOVE_SHARE / 2 * vdd!r}",
              "alter vcap dc = middle",
              "destroy all",
              f"ac lin 1 {CAPACITY_HZ!r} {CAPACITY_HZ!r}",
              f"let capacity = -imag(i(vcap)) / (2 * pi * {CAPACITY_HZ!r})",
              "print capacity",
              f"echo {DONE_MARK}", ".endc", ".end", ""]
    Path(path).write_text("\n".join(lines))


# ---------------------------------------------------------------- runs
def run_deck(deck):
    """ngspice on one deck; its log text and failures."""
    log = deck.with_suffix(".log")
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        with open(log, "w") as handle:
            # A .spiceinit in the folder or the home directory would change the deck.
            result = subprocess.run(["ngspice", "-n", "-b", deck.name], cwd=deck.parent,
                                    stdout=handle, stderr=subprocess.STDOUT, env=environment)
    except FileNotFoundError:
        return None, ["ngspice is not on PATH"]
    text = log.read_text(errors="replace")
    failures = [f"ngspice: {line.strip()}" for line in text.splitlines() if LOG_FAULTS.search(line)]
    if result.returncode != 0:
        failures.append(f"ngspice exited with {result.returncode}")
    if DONE_MARK not in text:
        failures.append("ngspice stopped before the end of the deck")
    return text, failures






def input_time(time, edge, vdd, threshold):
    start = crossing(time, edge, threshold * vdd, 0.0)
    if start is None:
        raise BenchError("TE_B never crosses its threshold")
    return start


def disable_delay(path, related, vdd, threshold):
    """TE_B threshold to the signed driver current falling through its share."""
    time, edge, current = read_wave(path, [f"v({related}_held)", "i(vhold)"])
    enabled = float(np.interp(RAMP_START, time, current))
    if enabled == 0 or abs(current[0] - enabled) > STEADY_SHARE * abs(enabled):
        raise BenchError(f"enabled current {enabled:.4g} A is zero or not steady before the edge")
    share = current / enabled
    end = crossing(time, share, CURRENT_SHARE, RAMP_START)
    if end is None:
        raise BenchError(f"the current share never falls through {CURRENT_SHARE}")
    late = share[time >= time[-1] * (1 - SETTLE_SPAN)]
    if abs(share[-1]) >= CURRENT_SHARE or late.max() - late.min() > SETTLE_DRIFT:
        raise BenchError(f"current share not settled: {share[-1]:.4g} at the end of the window, "
                         f"{late.max() - late.min():.4g} change over its last {SETTLE_SPAN:.0%}")
    return end - input_time(time, edge, vdd, threshold), enabled


def second_time(path, related, output, vdd, threshold, driven):
    """TE_B threshold to Z moving its share of Vdd from the settled level."""
    time, edge, level = read_wave(path, [f"v({related}_pull)", f"v({output}_pull)"])
    settled = float(np.interp(RAMP_START, time, level))
    if abs(level[0] - settled) > STEADY_SHARE * vdd:
        raise BenchError(f"Z is not settled before the edge: {level[0]:.4g} V, then {settled:.4g} V")
    if (settled if driven else vdd - settled) <= MOVE_SHARE * vdd:
        raise BenchError(f"Z settles at {settled:.4g} V, less than {MOVE_SHARE:.0%} of Vdd "
                         "from the rail it is pulled to")
    target = settled - MOVE_SHARE * vdd if driven else settled + MOVE_SHARE * vdd
    end = crossing(time, level, target, RAMP_START)
    if end is None:
        raise BenchError(f"Z never reaches {target:.4g} V")
    return end - input_time(time, edge, vdd, threshold), settled


def reading(text, name):
    matches = re.findall(rf"^\s*{name}\s*=\s*(\S+)\s*$", text, re.MULTILINE | re.IGNORECASE)
    if len(matches) != 1:
        raise BenchError(f"{len(matches)} readings of {name}, not one")
    return to_number(matches[0], f"reading {name}")


# ---------------------------------------------------------------- comparison
def second_point(settings, view, library):
    """The second simulation's slew and load in library units."""
    point = (settings["second_slew_ns"] * 1e-9 / library.time_scale,
             settings["second_load_pf"] * 1e-12 / library.capacity_scale)
    for name, table in view.tables.items():
        if not (table.index_1[0] < point[0] < table.index_1[-1]
                and table.index_2[0] < point[1] < table.index_2[-1]):
            raise BenchError(f"second point ({settings['second_slew_ns']} ns, "
                             f"{settings['second_load_pf']} pF) is outside the grid of {name}")
    return point


def second_estimate(table_value, crossing_time, settled, capacity, load, ramp, vdd, driven,
                    share):
    """Table value against the pulled run of its arc.

    Once the driver lets go, Z relaxes from its settled level towards the
    pulled rail with tau = R (C_Z + C_load), so the pulled run crosses
    tau ln(D / (D - 0.1 Vdd)) after the table's delay. Two effects move it
    off that estimate, each one way. Charge that the switched-off
    transistors leave on Z makes it later, by up to share of the RC term.
    The resistor needs only the share g of the enabled conductance to hold
    Z within 0.1 Vdd, so Z starts to move while the drive still falls from
    g to 0.1 of it, which makes it earlier by up to that share of the ramp.
    """
    reach = settled if driven else vdd - settled       # distance to the pulled rail
    own = vdd - reach                                  # distance from the driven rail
    after = own + MOVE_SHARE * vdd
    tau = PULL_OHMS * (capacity + load)
    relax = tau * math.log(reach / (reach - MOVE_SHARE * vdd))
    conductance = (own / (vdd - own)) / (after / (vdd - after))
    estimate = crossing_time - relax
    later = share * relax
    earlier = max(conductance - CURRENT_SHARE, 0.0) * ramp
    error = estimate - table_value
    if error >= 0:
        ratio = error / later
    else:
        ratio = math.inf if earlier == 0 else -error / earlier
    return {"estimate": estimate, "relax": relax, "tau": tau, "conductance_share": conductance,
            "later_allowance": later, "earlier_allowance": earlier, "ratio": ratio}


def compare_direct(view, points, delays, library, share, floor):
    """Each table at its points against the direct runs; delays in seconds."""
    items = []
    for name, table in view.tables.items():
        for (slew, load), (simulated, enabled) in zip(points[name], delays[name]):
            value = table.at(slew, load) * library.time_scale
            items.append({"table": name, "slew_ns": slew * library.time_scale / 1e-9,
                          "load_pf": load * library.capacity_scale / 1e-12,
                          "table_ns": value / 1e-9, "simulated_ns": simulated / 1e-9,
                          "enabled_current_a": enabled,
                          "ratio": error_ratio(value, simulated, share, floor)})
    return items


def compare_second(view, readings, point, library, vdd, share):
    """Each table at the second point against the pulled run of its arc."""
    items = []
    slew, load = point
    edge = "fall" if view.enabled else "rise"
    for name, table in view.tables.items():
        crossing_time, settled, capacity = readings[name]
        value = table.at(slew, load) * library.time_scale
        ramp = ramp_time(slew, edge, library)
        result = second_estimate(value, crossing_time, settled, capacity,
                                 load * library.capacity_scale, ramp, vdd, TABLE_LEVELS[name],
                                 share)
        item = {"table": name, "slew_ns": slew * library.time_scale / 1e-9,
                "load_pf": load * library.capacity_scale / 1e-12, "table_ns": value / 1e-9,
                "crossing_ns": crossing_time / 1e-9, "settled_v": settled,
                "capacity_f": capacity, "ramp_ns": ramp / 1e-9,
                "conductance_share": result.pop("conductance_share"),
                "ratio": result.pop("ratio")}
        item.update({f"{key}_ns": seconds / 1e-9 for key, seconds in result.items()})
        items.append(item)
    return items


def worst(items):
    return max(items, key=lambda item: item["ratio"], default=None)


# ---------------------------------------------------------------- main
def simulate(corner, view, points, second, library, jobs=JOBS):
    """Both decks; delays and second readings per table, and the failures."""
    edge = "fall" if view.enabled else "rise"
    threshold = library.thresholds[f"input_threshold_pct_{edge}"]
    related, output = view.related.lower(), view.output.lower()
    corner.folder.mkdir(parents=True, exist_ok=True)
    ports, subcircuit = cell_subcircuit(read_netlist(corner.netlist), view.name)
    decks = {}
    for name in view.tables:
        decks[name] = corner.folder / f"disable_{name}.sp"
        write_deck(decks[name], corner, view, ports, subcircuit, name, points[name], second, library)
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        logs = dict(zip(decks, pool.map(run_deck, decks.values())))

    delays, readings, failures = {}, {}, []
    for name, (text, faults) in logs.items():
        where = f"{name}: deck {decks[name]}, log {decks[name].with_suffix('.log')}"
        failures += [f"{where}: {fault}" for fault in faults]
        if faults:
            continue
        delays[name] = []
        for number, (slew, _) in enumerate(points[name]):
            try:
                delays[name].append(disable_delay(corner.folder / f"{name}_{number}.txt",
                                                  related, corner.vdd, threshold))
            except BenchError as error:
                failures.append(f"{where}: point {number} (slew {slew:.6g}): {error}")
        try:
            capacity = reading(text, "capacity")
            if capacity <= 0:
                raise BenchError(f"capacitance of the disabled {view.output} is {capacity:.4g} F")
            readings[name] = (*second_time(corner.folder / f"{name}_second.txt", related, output,
                                           corner.vdd, threshold, TABLE_LEVELS[name]), capacity)
        except BenchError as error:
            failures.append(f"{where}: second simulation: {error}")
    return delays, readings, decks, failures


def bench(cell_name, library_path, limits_path, settings_path, environment, jobs=JOBS):
    """Run the bench; returns (figures, lines, detail path) or (None, failures, None)."""
    corner = read_corner(environment)
    limits = read_settings(limits_path, "limits", ["arc_error_pct", "arc_error_ps"])
    settings = read_disable_settings(settings_path)
    library = load_library(library_path)
    if library.voltage is not None and not math.isclose(library.voltage, corner.vdd):
        raise BenchError(f"{library.path} is at {library.voltage} V, the corner at {corner.vdd} V")
    if library.temperature is not None and not math.isclose(library.temperature, corner.temp):
        raise BenchError(f"{library.path} is at {library.temperature} C, "
                         f"the corner at {corner.temp} C")
    view = read_disable(library, cell_name)
    points = {name: choose_points(table.index_1, table.index_2, settings["points"], settings["seed"])
              for name, table in view.tables.items()}
    second = second_point(settings, view, library)

    delays, readings, decks, failures = simulate(corner, view, points, second, library, jobs)
    if failures:
        return None, failures, None
    direct = compare_direct(view, points, delays, library, limits["arc_error_pct"] / 100,
                            limits["arc_error_ps"] * 1e-12)
    pulled = compare_second(view, readings, second, library, corner.vdd,
                            settings["second_share"])
    figures = {"disable_error_ratio":  worst(direct)["ratio"],
               "disable_points":       min(len(delays[name]) for name in view.tables),
               "disable_second_ratio": worst(pulled)["ratio"]}
    detail = corner.folder / DETAIL_FILE
    detail.write_text(json.dumps({
        "cell": cell_name, "corner": corner.name, "library": str(library.path),
        "seed": settings["seed"], "second_share": settings["second_share"],
        "figures": figures, "decks": {name: str(deck) for name, deck in decks.items()},
        "points": direct, "second": pulled}, indent=1) + "\n")

    item = worst(direct)
    lines = [f"worst disable_error_ratio {item['ratio']:.4g}: {item['table']} at slew "
             f"{item['slew_ns']:.6g} ns, load {item['load_pf']:.6g} pF: table "
             f"{item['table_ns']:.6g} ns, simulated {item['simulated_ns']:.6g} ns"]
    for item in pulled:
        lines.append(f"second {item['table']} ratio {item['ratio']:.4g}: table "
                     f"{item['table_ns']:.6g} ns, estimate {item['estimate_ns']:.6g} ns "
                     f"(crossing {item['crossing_ns']:.6g} ns less RC {item['relax_ns']:.6g} ns), "
                     f"allowed {item['later_allowance_ns']:.4g} ns later, "
                     f"{item['earlier_allowance_ns']:.4g} ns earlier")
    return figures, lines, detail


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m pidra.checks.disable_bench",
                                     description="three-state disable tables against direct runs")
    parser.add_argument("--cell", required=True, help="kit name of the cell")
    parser.add_argument("--library", required=True, help="Liberty file under test")
    parser.add_argument("--limits", required=True, help="TOML file with a [limits] table")
    parser.add_argument("--settings", default=str(CHECKS_FILE),
                        help="TOML file with a [disable] table")
    parser.add_argument("--jobs", type=int, default=JOBS, help="ngspice processes at once")
    args = parser.parse_args(argv)

    try:
        result = bench(args.cell, args.library, args.limits, args.settings, os.environ, args.jobs)
    except (BenchError, TableError) as error:
        print(f"disable_bench: {error}", file=sys.stderr)
        return 1
    return report("disable_bench", *result)


if __name__ == "__main__":
    sys.exit(main())
