# ----------------------------------------------------------------------------
# power_hand.py : internal energy tables against a hand sum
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
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

from pidra import kit
from pidra.checks.reader import (BenchError, evaluate, find_cell, function_pins, load_library,
                                 parse_function, read_settings, to_number, to_text, unit_scale)

# ---------------------------------------------------------------- settings
NETLISTS        = Path("build/netlists")
WORK            = Path("build/checks/power_hand")
DETAIL_FILE     = "power_hand.json"
MODEL_SECTION   = "tt"
JOBS            = 2

CHECKS_FILE     = kit.CONFIG / "checks.toml"


def read_bound(path=CHECKS_FILE):
    """Share of the hand figure that a table may miss by ([power_hand] share)."""
    return read_settings(path, "power_hand", ["share"])["share"]


BOUND_SHARE     = read_bound()

RAMP_START      = 20e-12    # s, quiet time before the input ramp
SETTLE          = 3e-9      # s, window after the ramp
STEPS           = 20000     # largest step is the window over this
SETTLE_SHARE    = 0.02      # of Vdd, output end level from its rail
DRIFT_SHARE     = 0.005     # of Vdd, change over the last tenth of the window
QUIET_SHARE     = 0.10      # of Vdd, output swing allowed on an input pin edge

VOLTAGE_UNITS   = {"v": 1.0, "mv": 1e-3}
AXIS_NAMES      = {"input_transition_time": "slew",
                   "total_output_net_capacitance": "load"}
AXIS_MATCH      = 1e-9      # relative, a point on the grid
NANOSECOND      = 1e-9
PICOFARAD       = 1e-12
SUPPLY_PORTS    = ("VPWR", "VPB")
GROUND_PORTS    = ("VGND", "VNB")

LOG_FAULTS      = re.compile(r"error|failed|abort|too small|singular|not converge",
                             re.IGNORECASE)
READING         = re.compile(r"^\s*(\w+)\s*=\s*(\S+)")
DONE_MARK       = "power hand done"


class PowerHandError(Exception):
    pass


# ---------------------------------------------------------------- points
@dataclass(frozen=True)
class Point:
    cell: str
    pin: str            # output pin, or the input pin of an input energy point
    related: str | None  # None on an input energy point
    group: tuple        # side levels that pick one group, as (pin, level)
    edge: str           # table compared: rise_power or fall_power
    slew: float         # ns
    load: float         # pF

    @property
    def name(self):
        source = f" from {self.related}" if self.related else ""
        group = "&".join(pin if level else f"!{pin}" for pin, level in self.group)
        return f"{self.cell} {self.pin}{source}" + (f" when {group}" if group else "")


# Each point sits on the grid of its cell, at a load and slew where the
# compared table and the other edge's table differ by several bounds.
POINTS = (
    Point("sky130_fd_sc_hd__inv_4",   "Y", "A",  (),                     "rise", 0.07,   0.0035),
    Point("sky130_fd_sc_hd__nand3_1", "Y", "A",  (),                     "rise", 0.0649, 0.00295),
    Point("sky130_fd_sc_hd__mux2i_1", "Y", "S",  (("A0", 1), ("A1", 0)), "fall", 0.0649, 0.00229),
    Point("sky130_fd_sc_hd__ebufn_2", "Z", "A",  (),                     "rise", 0.0649, 0.00612),
    Point("sky130_fd_sc_hd__buf_8",   "X", "A",  (),                     "fall", 0.0811, 0.0178),
    Point("sky130_fd_sc_hd__nand3_1", "A", None, (),                     "fall", 0.0649, 0.0004),
)


# ---------------------------------------------------------------- liberty
@dataclass
class EnergyTable:
    slews: list
    loads: list | None
    values: np.ndarray

    def at(self, slew, load, where):
        """Value at a grid point; a point between grid values is refused."""
        row = _grid_index(self.slews, slew, f"{where}: slew {slew:g}")
        if self.loads is None:
            return float(self.values[row])
        column = _grid_index(self.loads, load, f"{where}: load {load:g}")
        return float(self.values[row, column])


@dataclass
class EnergyGroup:
    pin: str
    related: str | None
    when: str | None
    tables: dict        # rise or fall to its Liberty group, read when compared
    where: str


@dataclass
class CellPower:
    name: str
    inputs: list
    outputs: dict       # output pin to (function tree, three_state tree or None)
    groups: list
    templates: dict


def _grid_index(axis, value, where):
    for number, grid in enumerate(axis):
        if math.isclose(grid, value, rel_tol=AXIS_MATCH):
            return number
    raise PowerHandError(f"{where} is not a grid point of {axis}")


def _axis(group, template, name, where):
    source = group if group.get(name) is not None else template
    if source.get(name) is None:
        raise PowerHandError(f"{where}: no {name}")
    try:
        values = [float(value) for value in np.asarray(source.get_array(name)).ravel()]
    except (ValueError, TypeError) as error:
        raise PowerHandError(f"{where}: {name} cannot be read: {error}") from None
    if not values or not all(math.isfinite(value) for value in values):
        raise PowerHandError(f"{where}: {name} holds a value that is not a finite number")
    if any(b <= a for a, b in zip(values, values[1:])):
        raise PowerHandError(f"{where}: {name} {values} is not increasing")
    return values


def read_energy_table(group, templates, where):
    """One rise_power or fall_power group as slews, loads and values."""
    name = to_text(group.args[0]) if group.args else ""
    template = templates.get(name)
    if template is None:
        raise PowerHandError(f"{where}: template {name!r} is not a power_lut_template "
                             "of the library")

    # axes by variable name
    axes = {}
    for number in (1, 2, 3):
        variable = template.get(f"variable_{number}")
        if variable is None:
            continue
        variable = to_text(variable)
        if variable not in AXIS_NAMES or AXIS_NAMES[variable] in axes:
            raise PowerHandError(f"{where}: template {name} variable_{number} is {variable!r}")
        axes[AXIS_NAMES[variable]] = (number, _axis(group, template, f"index_{number}", where))
    if "slew" not in axes:
        raise PowerHandError(f"{where}: template {name} has no input_transition_time axis")

    try:
        values = np.asarray(group.get_array("values"), dtype=float)
    except (ValueError, TypeError) as error:
        raise PowerHandError(f"{where}: values cannot be read: {error}") from None
    if not np.all(np.isfinite(values)):
        raise PowerHandError(f"{where}: values hold a number that is not finite")

    slew_number, slews = axes["slew"]
    if "load" not in axes:
        values = values.ravel()
        if values.shape != (len(slews),):
            raise PowerHandError(f"{where}: {values.size} values on {len(slews)} slews")
        return EnergyTable(slews, None, values)
    load_number, loads = axes["load"]
    shape = (len(slews), len(loads)) if slew_number < load_number else (len(loads), len(slews))
    if values.shape != shape:
        raise PowerHandError(f"{where}: values are {values.shape}, axes {shape}")
    if slew_number > load_number:
        values = values.T
    return EnergyTable(slews, loads, values)


def energy_scale(library):
    """Joules of one library energy unit, capacitive_load_unit times voltage_unit squared."""
    text = library.group.get("voltage_unit")
    if text is None:
        raise PowerHandError(f"{library.path} has no voltage_unit")
    try:
        volt = unit_scale(to_text(text), VOLTAGE_UNITS, f"{library.path} voltage_unit")
    except BenchError as error:
        raise PowerHandError(str(error)) from None
    return library.capacity_scale * volt ** 2


def read_cell_power(library, name):
    """Pins, functions and internal_power groups of one cell."""
    try:
        cell = find_cell(library, name)
    except BenchError as error:
        raise PowerHandError(str(error)) from None
    where = f"{library.path} cell {name}"
    templates = {to_text(group.args[0]): group
                 for group in library.group.get_groups("power_lut_template")}

    inputs, outputs, groups = [], {}, []
    for pin in cell.get_groups("pin"):
        pin_name = to_text(pin.args[0])
        place = f"{where} pin {pin_name}"
        direction = pin.get("direction")
        if direction is None:
            raise PowerHandError(f"{place} has no direction")
        direction = to_text(direction)
        if direction == "input":
            inputs.append(pin_name)
        elif direction == "output":
            function = pin.get("function")
            if function is None:
                raise PowerHandError(f"{place} has no function")
            three_state = pin.get("three_state")
            try:
                outputs[pin_name] = (parse_function(to_text(function)),
                                     None if three_state is None
                                     else parse_function(to_text(three_state)))
            except BenchError as error:
                raise PowerHandError(f"{place}: {error}") from None
        else:
            raise PowerHandError(f"{place} is {direction}, which the check does not drive")

        for number, power in enumerate(pin.get_groups("internal_power")):
            group_place = f"{place} internal_power {number + 1}"
            related = power.get("related_pin")
            when = power.get("when")
            tables = {}
            for edge in ("rise", "fall"):
                found = power.get_groups(f"{edge}_power")
                if len(found) > 1:
                    raise PowerHandError(f"{group_place}: {edge}_power appears twice")
                if found:
                    tables[edge] = found[0]
            groups.append(EnergyGroup(pin_name,
                                      None if related is None else to_text(related).strip(),
                                      None if when is None else to_text(when).strip(), tables,
                                      group_place))
    return CellPower(name, inputs, outputs, groups, templates)


# ---------------------------------------------------------------- states
def _output_value(cell, output, state):
    function, three_state = cell.outputs[output]
    if three_state is not None and evaluate(three_state, state):
        return "z"
    return evaluate(function, state)


def _other_states(cell, pin):
    others = [name for name in cell.inputs if name != pin]
    for levels in itertools.product((False, True), repeat=len(others)):
        yield dict(zip(others, levels))


def moving_states(cell, output, pin):
    """States of the other inputs in which pin moves the output, with the sense."""
    states = []
    for state in _other_states(cell, pin):
        low = _output_value(cell, output, {**state, pin: False})
        high = _output_value(cell, output, {**state, pin: True})
        if "z" not in (low, high) and low != high:
            states.append((state, "positive" if high else "negative"))
    return states


def quiet_states(cell, pin):
    """States of the other inputs in which an edge on pin moves no output."""
    return [state for state in _other_states(cell, pin)
            if all(_output_value(cell, output, {**state, pin: False})
                   == _output_value(cell, output, {**state, pin: True})
                   for output in cell.outputs)]


def _holds(when, state, where):
    if when is None:
        return True
    try:
        tree = parse_function(when)
    except BenchError as error:
        raise PowerHandError(f"{where}: {error}") from None
    unknown = function_pins(tree) - set(state)
    if unknown:
        raise PowerHandError(f"{where}: when {when!r} names {sorted(unknown)}, "
                             "which are not side inputs")
    return evaluate(tree, state)


def select_group(cell, point):
    """The internal_power group of the point and the side states it covers.

    States come as (state, sense); the sense is None on an input energy point."""
    where = f"{cell.name} pin {point.pin}"
    if point.related is None:
        if point.pin not in cell.inputs:
            raise PowerHandError(f"{where} is not an input of the cell")
        states = [(state, None) for state in quiet_states(cell, point.pin)]
    else:
        if point.pin not in cell.outputs or point.related not in cell.inputs:
            raise PowerHandError(f"{where} from {point.related} is not an arc of the cell")
        states = moving_states(cell, point.pin, point.related)
    states = [(state, sense) for state, sense in states
              if all(state.get(name) == bool(level) for name, level in point.group)]
    if not states:
        raise PowerHandError(f"{point.name}: no side state of the point exercises the pin")

    candidates = [group for group in cell.groups
                  if group.pin == point.pin and group.related == point.related
                  and any(_holds(group.when, state, where) for state, _ in states)]
    if not candidates:
        raise PowerHandError(f"{point.name}: no internal_power group in the library")
    if len(candidates) > 1:
        raise PowerHandError(f"{point.name}: {len(candidates)} internal_power groups match")
    group = candidates[0]
    if point.edge not in group.tables:
        raise PowerHandError(f"{point.name}: the group has no {point.edge}_power")
    return group, [(state, sense) for state, sense in states if _holds(group.when, state, where)]


# ---------------------------------------------------------------- decks
@dataclass
class Instance:
    state: dict
    input_edge: str
    output_edge: str | None     # None where the output stays


@dataclass
class Run:
    point: Point
    deck: Path
    log: Path
    output: str
    instances: list
    vdd: float
    start: float
    ramp: float
    end: float
    step: float
    load: float                 # F

    @property
    def late(self):
        """Start of the last tenth of the settling time."""
        return self.end - 0.1 * (self.end - self.start - self.ramp)


def subcircuit_ports(netlist, cell):
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise PowerHandError(f"netlist {netlist} cannot be read: {error}") from None
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return [word for word in words[2:] if "=" not in word]
    raise PowerHandError(f"netlist {netlist} has no .subckt {cell}")


def model_path():
    try:
        return kit.model_lib()
    except kit.KitError as error:
        raise PowerHandError(str(error)) from None


def _flip(edge):
    return "fall" if edge == "rise" else "rise"


def plan_run(point, cell, states, library, folder):
    """Instances, window and step of the one transient of a point."""
    vdd, thresholds = library.voltage, library.thresholds
    if vdd is None or library.temperature is None:
        raise PowerHandError(f"{library.path} has no nom_voltage or nom_temperature")
    if point.related is None:
        if len(cell.outputs) != 1:
            raise PowerHandError(f"{cell.name} has {len(cell.outputs)} outputs, not one")
        output = next(iter(cell.outputs))
        # the input edge is the compared table's; the output holds its level
        instances = [Instance(state, point.edge, None) for state, _ in states]
    else:
        output = point.pin
        instances = [Instance(state, point.edge if sense == "positive" else _flip(point.edge),
                              point.edge) for state, sense in states]
    edges = {instance.input_edge for instance in instances}
    if len(edges) != 1:
        raise PowerHandError(f"{point.name}: the group covers both senses, so no one input "
                             "edge drives it")
    edge = edges.pop()
    span = thresholds[f"slew_upper_threshold_pct_{edge}"] \
        - thresholds[f"slew_lower_threshold_pct_{edge}"]
    ramp = point.slew * NANOSECOND * library.slew_derate / span
    end = RAMP_START + ramp + SETTLE
    stem = re.sub(r"\W+", "_", f"{point.name} {point.edge} {point.slew:g} {point.load:g}").strip("_")
    return Run(point, folder / f"{stem}.sp", folder / f"{stem}.log", output, instances, vdd,
               RAMP_START, ramp, end, end / STEPS, point.load * PICOFARAD)


def write_deck(run, ports, netlist, model, temperature):
    point, vdd = run.point, run.vdd
    edge_pin = point.related or point.pin
    rising = run.instances[0].input_edge == "rise"
    low, high = (0.0, vdd) if rising else (vdd, 0.0)
    lines = [f"* power hand check: {point.name}, {point.edge}_power",
             f".lib {model} {MODEL_SECTION}",
             f".include {netlist}",
             f".temp {temperature!r}",
             "",
             f"vhigh high 0 {vdd!r}",
             # width and period are far past the window, so the edge happens once
             f"vedge edge 0 pulse({low!r} {high!r} {run.start!r} {run.ramp!r} {run.ramp!r} 1 2)"]

    if run.output not in ports:
        raise PowerHandError(f"output {run.output} is not a port of {point.cell}")

    # One instance per side state, each on its own supply. VPB shares the
    # VPWR source, as in the characterisation bench, so n-well current counts.
    for number, instance in enumerate(run.instances):
        nodes = []
        for port in ports:
            if port in SUPPLY_PORTS:
                nodes.append(f"vpwr{number}")
            elif port in GROUND_PORTS:
                nodes.append("0")
            elif port == edge_pin:
                nodes.append("edge")
            elif port in instance.state:
                nodes.append("high" if instance.state[port] else "0")
            elif port == run.output:
                nodes.append(f"out{number}")
            else:
                raise PowerHandError(f"port {port} of {point.cell} is neither a supply, "
                                     "an input nor the output")
        lines += ["", f"vvpwr{number} vpwr{number} 0 {vdd!r}",
                  f"cload{number} out{number} 0 {run.load!r}",
                  " ".join([f"x{number}"] + nodes + [point.cell])]

    # transient and readings
    lines += ["", ".control", "set num_threads=1",
              f"tran {run.step!r} {run.end!r} 0 {run.step!r}"]
    for number, instance in enumerate(run.instances):
        lines.append(f"meas tran charge{number} integ i(vvpwr{number}) "
                     f"from={run.start!r} to={run.end!r}")
        if instance.output_edge:
            lines.append(f"meas tran cross{number} when v(out{number})={vdd / 2!r} "
                         f"{instance.output_edge}=1")
        # the last time point can land a hair before the stop time
        lines.append(f"meas tran final{number} find v(out{number}) at={run.end - run.step!r}")
        lines.append(f"meas tran late{number} find v(out{number}) at={run.late!r}")
        lines.append(f"meas tran least{number} min v(out{number}) from={run.start!r} to={run.end!r}")
        lines.append(f"meas tran most{number} max v(out{number}) from={run.start!r} to={run.end!r}")

    # static supply current before and after the edge
    for label, level in (("before", low), ("after", high)):
        lines.append(f"alter @vedge[pulse] = [ {level!r} {level!r} 0 1e-12 1e-12 1 2 ]")
        lines.append("op")
        for number in range(len(run.instances)):
            lines.append(f"let {label}{number} = vvpwr{number}#branch")
            lines.append(f"print {label}{number}")
    lines += [f"echo {DONE_MARK}", ".endc", ".end", ""]
    run.deck.write_text("\n".join(lines))


# ---------------------------------------------------------------- runs
def read_log(text):
    readings = {}
    for line in text.splitlines():
        match = READING.match(line)
        if match:
            readings[match.group(1).lower()] = match.group(2)
    return readings


def run_ngspice(deck, log_path, where, error=PowerHandError, done_mark=DONE_MARK):
    """ngspice in batch on a deck; its readings by name, or `error` naming `where`."""
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    with open(log_path, "w") as log:
        try:
            # A .spiceinit in the folder or the home directory would change the deck.
            result = subprocess.run(["ngspice", "-n", "-b", deck.name], cwd=deck.parent,
                                    stdout=log, stderr=subprocess.STDOUT, env=environment)
        except FileNotFoundError:
            raise error("ngspice is not on PATH") from None
    text = log_path.read_text(errors="replace")
    if result.returncode != 0:
        raise error(f"{where}: ngspice exited with {result.returncode}")
    faults = [line.strip() for line in text.splitlines() if LOG_FAULTS.search(line)]
    if faults:
        raise error(f"{where}: ngspice: {faults[0]}")
    if done_mark not in text:
        raise error(f"{where}: ngspice stopped before the end of the deck")
    return read_log(text)


def run_deck(run):
    """ngspice on the deck; readings by name, or PowerHandError naming deck and log."""
    return run_ngspice(run.deck, run.log, f"{run.point.name} (deck {run.deck}, log {run.log})")


# ---------------------------------------------------------------- hand sum
@dataclass
class Energy:
    charge: float           # C, out of VPWR over the window
    supplied: float         # J, Vdd times the charge
    split: float            # s, output 50% crossing (input 50% on an input point)
    static_before: float    # W, VPWR in the initial state
    static_after: float     # W, VPWR in the final state
    static: float           # J, over the window
    charging: float         # J, C_load Vdd^2 on a rising output
    internal: float         # J


def hand_energy(readings, run, number, where):
    """Internal energy of one instance, step by step from the printed readings."""
    def reading(name):
        if name not in readings:
            raise PowerHandError(f"{where}: no reading {name}")
        try:
            return to_number(readings[name], f"{where}: reading {name}")
        except BenchError as error:
            raise PowerHandError(str(error)) from None

    instance = run.instances[number]
    vdd, start, end = run.vdd, run.start, run.end

    # settled output, or a quiet one on an input point
    final, late = reading(f"final{number}"), reading(f"late{number}")
    least, most = reading(f"least{number}"), reading(f"most{number}")
    if instance.output_edge:
        rail = vdd if instance.output_edge == "rise" else 0.0
        if abs(final - rail) > SETTLE_SHARE * vdd or abs(final - late) > DRIFT_SHARE * vdd:
            raise PowerHandError(f"{where}: output not settled, {late:.4g} V at "
                                 f"{run.late:.4g} s and {final:.4g} V at the end")
    else:
        rail = vdd if final > vdd / 2 else 0.0
        if max(abs(least - rail), abs(most - rail)) > QUIET_SHARE * vdd:
            raise PowerHandError(f"{where}: output moves from {least:.4g} V to {most:.4g} V "
                                 "on an edge that should leave it")

    # supply charge: ngspice gives the current into the source's positive node
    charge = -reading(f"charge{number}")
    supplied = vdd * charge

    # static share, split where the output crosses 50%
    if instance.output_edge:
        split = reading(f"cross{number}")
    else:
        split = start + run.ramp / 2
    if not start < split < end:
        raise PowerHandError(f"{where}: split {split:.4g} s lies outside the window")
    static_before = vdd * -reading(f"before{number}")
    static_after = vdd * -reading(f"after{number}")
    static = static_before * (split - start) + static_after * (end - split)

    # the load's own share on a rising output
    charging = run.load * vdd ** 2 if instance.output_edge == "rise" else 0.0

    internal = supplied - static - charging
    return Energy(charge, supplied, split, static_before, static_after, static, charging,
                  internal)


def largest(energies):
    """Largest internal energy and the index of the state that gave it."""
    number = max(range(len(energies)), key=lambda index: energies[index].internal)
    return energies[number].internal, number


@dataclass
class Hand:
    point: Point
    run: Run
    energies: list
    value: float            # J, largest over the instances
    state: dict


def simulate(run, library, netlists):
    """Deck, ngspice run and hand sum of one point."""
    netlist = Path(netlists) / f"{run.point.cell}.sp"
    ports = subcircuit_ports(netlist, run.point.cell)
    write_deck(run, ports, netlist.resolve(), model_path(), library.temperature)
    readings = run_deck(run)
    energies = []
    for number, instance in enumerate(run.instances):
        state = ", ".join(f"{pin}={int(level)}" for pin, level in sorted(instance.state.items()))
        where = f"{run.point.name} ({state or 'no side input'}; deck {run.deck}, log {run.log})"
        energies.append(hand_energy(readings, run, number, where))
    value, number = largest(energies)
    return Hand(run.point, run, energies, value, run.instances[number].state)


# ---------------------------------------------------------------- comparison
@dataclass
class Result:
    point: Point
    table: float            # J
    hand: float             # J
    ratio: float


def error_ratio(table, hand):
    """Miss as a share of the bound; the bound is a share of the hand figure."""
    if hand == 0.0:
        return math.inf if table != 0.0 else 0.0
    return abs(table - hand) / (BOUND_SHARE * abs(hand))


def table_value(library, cells, point):
    cell = cells[point.cell]
    group, _ = select_group(cell, point)
    table = read_energy_table(group.tables[point.edge], cell.templates,
                              f"{group.where} {point.edge}_power")
    value = table.at(point.slew * NANOSECOND / library.time_scale,
                     point.load * PICOFARAD / library.capacity_scale,
                     f"{point.name} {point.edge}_power")
    return value * energy_scale(library)


def read_cells(library, points):
    return {name: read_cell_power(library, name)
            for name in dict.fromkeys(point.cell for point in points)}


def judge(library_path, hands):
    """Each hand figure against the library's table at the same grid point."""
    library = _library(library_path)
    cells = read_cells(library, [hand.point for hand in hands])
    results = []
    for hand in hands:
        table = table_value(library, cells, hand.point)
        results.append(Result(hand.point, table, hand.value, error_ratio(table, hand.value)))
    return results


def _library(path):
    try:
        return load_library(path)
    except BenchError as error:
        raise PowerHandError(str(error)) from None


def measure(library_path, netlists=NETLISTS, work=WORK, points=POINTS, jobs=JOBS):
    """One transient per point and its hand figure."""
    library = _library(library_path)
    cells = read_cells(library, points)

    # every table is read before any run, so a garbled library costs no time
    for point in points:
        table_value(library, cells, point)

    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    runs = []
    for point in points:
        _, states = select_group(cells[point.cell], point)
        runs.append(plan_run(point, cells[point.cell], states, library, work))
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = [pool.submit(simulate, run, library, netlists) for run in runs]
    hands, failures = [], []
    for future in futures:
        try:
            hands.append(future.result())
        except PowerHandError as error:
            failures.append(str(error))
    if failures:
        raise PowerHandError(f"{len(failures)} of {len(runs)} points failed:\n"
                             + "\n".join(failures))
    return hands


def detail(hands, results):
    items = []
    for hand, result in zip(hands, results):
        items.append({
            "point": hand.point.name, "edge": hand.point.edge,
            "slew_ns": hand.point.slew, "load_pf": hand.point.load,
            "deck": str(hand.run.deck), "log": str(hand.run.log),
            "window_s": [hand.run.start, hand.run.end], "step_s": hand.run.step,
            "states": [{"state": {pin: int(level) for pin, level in instance.state.items()},
                        "input_edge": instance.input_edge, **asdict(energy)}
                       for instance, energy in zip(hand.run.instances, hand.energies)],
            "hand_j": hand.value, "table_j": result.table, "ratio": result.ratio})
    return {"bound_share": BOUND_SHARE, "points": items}


def line(result):
    point = result.point
    return (f"{point.name} {point.edge}_power slew {point.slew:g} ns load {point.load:g} pF "
            f"table {result.table / 1e-12:.6g} pJ hand {result.hand / 1e-12:.6g} pJ "
            f"ratio {result.ratio:.4g}")


# ---------------------------------------------------------------- main
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m pidra.checks.power_hand",
                                     description="internal energy tables against a hand sum")
    parser.add_argument("--library", required=True, help="Liberty file with internal_power")
    parser.add_argument("--netlists", default=str(NETLISTS), help="folder of CELL.sp netlists")
    parser.add_argument("--work", default=str(WORK), help="folder for decks, logs and detail")
    parser.add_argument("--jobs", type=int, default=JOBS, help="ngspice processes at once")
    args = parser.parse_args(argv)

    try:
        hands = measure(args.library, args.netlists, args.work, POINTS, args.jobs)
        results = judge(args.library, hands)
    except (PowerHandError, BenchError) as error:
        print(f"power_hand: {error}", file=sys.stderr)
        return 1
    path = Path(args.work) / DETAIL_FILE
    path.write_text(json.dumps(detail(hands, results), indent=1) + "\n")
    for result in results:
        print(line(result))
    misses = [result for result in results if not result.ratio <= 1]
    print(f"detail in {path}", file=sys.stderr)
    if misses:
        print(f"power_hand: {len(misses)} of {len(results)} points past the "
              f"{BOUND_SHARE:.0%} bound", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
