# ----------------------------------------------------------------------------
# reader.py : libraries, netlists and settings for the benches
# ----------------------------------------------------------------------------
import csv
import itertools
import json
import math
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty
from liberty.types import EscapedString

from pidra.table import lookup

# ---------------------------------------------------------------- settings
SITES_HEADER    = ["cell", "site", "kind", "gate", "terminal", "devices", "classes"]
SITE_KINDS      = {"gs", "gd", "load"}

# load sites: far end of each, the load_gd inverter at 1.8 V, and the switch
# that opens R while a three-state output is disabled
LOAD_FAR        = {"load_gs": "VGND", "load_vdd": "VPWR", "load_gd": "sbd_inv"}
FAR_CLASSES     = {"vgnd": ("load_gs", "load_gs"), "stack": ("load_gs", "load_gs"),
                   "inverting": ("load_gd", "load_gd"), "high": ("load_vdd", "load_vdd"),
                   "stack_high": ("load_gs", "load_vdd"), "floating": (None, None)}
HALF_SUPPLY     = 0.9       # V, load_gd's inverter midpoint and the switch threshold
INVERTER_GAIN   = 20        # per V
LOAD_SWITCH     = "sbd_open"
TABLE_NAMES     = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
SECONDS_A_YEAR  = 365.25 * 86400
TIMING_TYPES    = ("combinational", "three_state_enable", "three_state_disable")

# points inside an interval, as shares of its width
INSIDE_LOW      = 0.2
INSIDE_HIGH     = 0.8
POINT_DIGITS    = 6

# pg_type to a share of Vdd
SUPPLY_LEVELS   = {"primary_power": 1.0, "nwell": 1.0,
                   "primary_ground": 0.0, "pwell": 0.0}

TIME_UNITS      = {"ps": 1e-12, "ns": 1e-9, "us": 1e-6}
CAPACITY_UNITS  = {"ff": 1e-15, "pf": 1e-12}
POWER_UNITS     = {"pw": 1e-12, "nw": 1e-9, "uw": 1e-6, "mw": 1e-3}

# disable delay, the same in the disable and envelope benches
CURRENT_SHARE   = 0.10      # of the enabled current, end of the disable delay
STEADY_SHARE    = 1e-3      # change before the edge, of the current or of Vdd
SETTLE_SPAN     = 0.05      # last share of the window for the settle test
SETTLE_DRIFT    = 0.02      # share of the enabled current, change over that span


class BenchError(Exception):
    pass


# ---------------------------------------------------------------- inputs
def to_number(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise BenchError(f"{where} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise BenchError(f"{where} is not finite: {text!r}")
    return value


def _read_toml(path):
    try:
        return tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise BenchError(f"no settings file at {path}") from None
    except tomllib.TOMLDecodeError as error:
        raise BenchError(f"{path} is not valid TOML: {error}") from None


def read_settings(path, table, keys):
    """Numbers of one TOML table; a missing key or a non-number stops the bench."""
    path = Path(path)
    content = _read_toml(path)
    if not isinstance(content.get(table), dict):
        raise BenchError(f"{path} has no table [{table}]")
    values = {}
    for key in keys:
        if key not in content[table]:
            raise BenchError(f"{path} [{table}] has no key {key}")
        value = content[table][key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value):
            raise BenchError(f"{path} [{table}] {key} is not a number: {value!r}")
        values[key] = value
    return values


@dataclass(frozen=True)
class Site:
    name: str
    kind: str
    gate: str
    terminal: str
    classes: tuple = ()     # (side state, class) of an input-pin site

    def load_sites(self, side="-"):
        """Load sites that stand for this input-pin site on its driving net,
        for a rising and for a falling driver output."""
        classes = dict(self.classes)
        if side not in classes:
            raise BenchError(f"site {self.name} has no far-terminal class in side state {side}")
        return FAR_CLASSES[classes[side]]


def read_sites(path, cell):
    """Declared sites of one cell, in file order."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise BenchError(f"no sites file at {path}") from None
    numbered = [(number, line) for number, line in enumerate(lines, 1)
                if line.strip() and not line.lstrip().startswith("#")]
    if not numbered:
        raise BenchError(f"{path} holds no header")
    rows = list(csv.reader(line for _, line in numbered))
    if [cell.strip() for cell in rows[0]] != SITES_HEADER:
        raise BenchError(f"{path} line {numbered[0][0]}: header is not {','.join(SITES_HEADER)}")

    sites = []
    for (number, _), row in zip(numbered[1:], rows[1:]):
        if len(row) != len(SITES_HEADER) or not all(value.strip() for value in row):
            raise BenchError(f"{path} line {number}: expected {len(SITES_HEADER)} fields, "
                             f"got {row}")
        name, site, kind, gate, terminal, _, classes = (value.strip() for value in row)
        if kind not in SITE_KINDS:
            raise BenchError(f"{path} line {number}: kind {kind!r} is not gs, gd or load")
        if kind == "load" and LOAD_FAR.get(site) != terminal:
            raise BenchError(f"{path} line {number}: load site {site} does not go to "
                             f"{LOAD_FAR.get(site, 'a known far end')}")
        classes = _classes(classes, f"{path} line {number}")
        if name == cell:
            sites.append(Site(site, kind, gate, terminal, classes))
    if not sites:
        raise BenchError(f"{path} declares no site of {cell}")
    names = [site.name for site in sites]
    if len(set(names)) != len(names):
        raise BenchError(f"{path} declares a site of {cell} twice")
    return sites


def _classes(text, where):
    if text == "-":
        return ()
    pairs = []
    for item in text.split():
        side, _, name = item.partition("=")
        if not side or name not in FAR_CLASSES or side in dict(pairs):
            raise BenchError(f"{where}: far-terminal class {item!r} is not SIDE=CLASS with CLASS "
                             f"one of {', '.join(FAR_CLASSES)}, once a side state")
        pairs.append((side, name))
    return tuple(pairs)


def read_i0(path):
    """I0 and the supply it was taken at."""
    path = Path(path)
    try:
        content = json.loads(path.read_text())
    except FileNotFoundError:
        raise BenchError(f"no I0 file at {path}") from None
    except json.JSONDecodeError as error:
        raise BenchError(f"{path} is not valid JSON: {error}") from None
    if not isinstance(content, dict):
        raise BenchError(f"{path} holds no object")
    values = []
    for key in ("i0", "vdd"):
        if key not in content:
            raise BenchError(f"{path} has no key {key}")
        value = content[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value) or value <= 0:
            raise BenchError(f"{path} {key} is not a positive number: {value!r}")
        values.append(float(value))
    return tuple(values)


def breakdown_resistance(vdd, i0, years, gr):
    return vdd / i0 * math.exp(-years * SECONDS_A_YEAR * gr)


def error_ratio(table, simulated, share, floor):
    return abs(table - simulated) / max(share * abs(simulated), floor)


# ---------------------------------------------------------------- logic
OPERAND_START = re.compile(r"[A-Za-z_01(!]")
TOKENS        = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_\[\]\.]*|[01])|([!'&*|+^()]))")


def parse_function(text):
    """Liberty function or when expression as a tree of tuples."""
    tokens = []
    position = 0
    text = text.strip()
    while position < len(text):
        match = TOKENS.match(text, position)
        if not match or match.end() == position:
            raise BenchError(f"function {text!r}: cannot read from {text[position:]!r}")
        tokens.append(match.group(1) or match.group(2))
        position = match.end()
        while position < len(text) and text[position].isspace():
            position += 1
    place = 0

    def peek():
        return tokens[place] if place < len(tokens) else None

    def take():
        nonlocal place
        if place >= len(tokens):
            raise BenchError(f"function {text!r} ends early")
        place += 1
        return tokens[place - 1]

    def either():
        node = both()
        while peek() in ("|", "+"):
            take()
            node = ("or", node, both())
        return node

    def both():
        node = exclusive()
        while peek() is not None and (peek() in ("&", "*") or OPERAND_START.match(peek())):
            if peek() in ("&", "*"):
                take()
            node = ("and", node, exclusive())
        return node

    def exclusive():
        node = unary()
        while peek() == "^":
            take()
            node = ("xor", node, unary())
        return node

    def unary():
        if peek() == "!":
            take()
            return ("not", unary())
        node = primary()
        while peek() == "'":
            take()
            node = ("not", node)
        return node

    def primary():
        token = take()
        if token == "(":
            node = either()
            if take() != ")":
                raise BenchError(f"function {text!r}: unbalanced parentheses")
            return node
        if token in ("0", "1"):
            return ("const", token == "1")
        if re.fullmatch(r"[A-Za-z_][A-Za-z0-9_\[\]\.]*", token):
            return ("pin", token)
        raise BenchError(f"function {text!r}: unexpected {token!r}")

    tree = either()
    if place != len(tokens):
        raise BenchError(f"function {text!r}: unexpected {tokens[place]!r}")
    return tree


def evaluate(tree, values):
    kind = tree[0]
    if kind == "const":
        return tree[1]
    if kind == "pin":
        return values[tree[1]]
    if kind == "not":
        return not evaluate(tree[1], values)
    left, right = evaluate(tree[1], values), evaluate(tree[2], values)
    if kind == "and":
        return left and right
    if kind == "or":
        return left or right
    return left != right


def function_pins(tree):
    if tree[0] == "pin":
        return {tree[1]}
    if tree[0] == "const":
        return set()
    return set().union(*(function_pins(node) for node in tree[1:]))


def side_states(tree, pin):
    """Every state of the other pins under which pin moves the output.

    Each entry is (state, sense), sense "positive" when the output follows pin.
    """
    others = sorted(function_pins(tree) - {pin})
    states = []
    for levels in itertools.product((False, True), repeat=len(others)):
        state = dict(zip(others, levels))
        low = evaluate(tree, {**state, pin: False})
        high = evaluate(tree, {**state, pin: True})
        if low != high:
            states.append((state, "positive" if high else "negative"))
    return states


def when_state(text, inputs):
    """The one input state that a when expression names."""
    tree = parse_function(text)
    unknown = function_pins(tree) - set(inputs)
    if unknown:
        raise BenchError(f"when {text!r} names {sorted(unknown)}, not inputs of the cell")
    matches = []
    for levels in itertools.product((False, True), repeat=len(inputs)):
        state = dict(zip(inputs, levels))
        if evaluate(tree, state):
            matches.append(state)
    if len(matches) != 1:
        raise BenchError(f"when {text!r} holds {len(matches)} input states, not one")
    return matches[0]


# ---------------------------------------------------------------- liberty
@dataclass
class Table:
    index_1: list
    index_2: list
    values: np.ndarray

    def at(self, slew, load):
        return lookup(self.index_1, self.index_2, self.values, slew, load)


@dataclass
class Arc:
    output: str
    related: str
    sense: str
    tables: dict
    timing_type: str = "combinational"
    when: str = ""

    @property
    def key(self):
        return (self.output, self.related, self.timing_type, self.when)


def arc_label(key):
    output, related, timing_type, when = key
    label = f"{related} to {output}"
    if timing_type != "combinational":
        label += f" {timing_type}"
    return label + (f" when {when}" if when else "")


@dataclass
class CellView:
    name: str
    inputs: list
    functions: dict
    supplies: dict
    arcs: list
    leakage: dict = field(default_factory=dict)
    three_states: dict = field(default_factory=dict)

    def arc(self, key):
        for arc in self.arcs:
            if arc.key == key:
                return arc
        return None


@dataclass
class LibraryView:
    path: Path
    group: object
    time_scale: float
    capacity_scale: float
    power_scale: float
    thresholds: dict
    slew_derate: float
    voltage: float | None
    temperature: float | None


def to_text(value):
    if isinstance(value, EscapedString):
        return str(value.value)
    return str(value)


def required_attribute(group, name, where):
    value = group.get(name)
    if value is None:
        raise BenchError(f"{where} has no {name}")
    return value


def unit_scale(text, units, where):
    match = re.fullmatch(r"\s*([0-9.eE+-]*)\s*([A-Za-z]+)\s*", text)
    if not match or match.group(2).lower() not in units:
        raise BenchError(f"{where}: unit {text!r} is not one of {sorted(units)}")
    factor = to_number(match.group(1), where) if match.group(1) else 1.0
    return factor * units[match.group(2).lower()]


def load_library(path):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise BenchError(f"no library at {path}") from None
    try:
        group = parse_liberty(text)
    except Exception as error:
        raise BenchError(f"{path} does not parse: {error}") from None
    where = str(path)

    capacity = required_attribute(group, "capacitive_load_unit", where)
    if not isinstance(capacity, list) or len(capacity) != 2:
        raise BenchError(f"{where}: capacitive_load_unit {capacity!r} is not (number, unit)")
    capacity_scale = to_number(capacity[0], f"{where} capacitive_load_unit") \
        * unit_scale(to_text(capacity[1]), CAPACITY_UNITS, where)

    thresholds = {}
    for name in ("input_threshold_pct_rise", "input_threshold_pct_fall",
                 "output_threshold_pct_rise", "output_threshold_pct_fall",
                 "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
                 "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall"):
        thresholds[name] = to_number(required_attribute(group, name, where), f"{where} {name}") / 100
    for edge in ("rise", "fall"):
        if thresholds[f"slew_upper_threshold_pct_{edge}"] <= thresholds[f"slew_lower_threshold_pct_{edge}"]:
            raise BenchError(f"{where}: slew thresholds of {edge} are not increasing")
    derate = group.get("slew_derate_from_library")
    voltage = group.get("nom_voltage")
    temperature = group.get("nom_temperature")
    return LibraryView(
        path=path, group=group,
        time_scale=unit_scale(to_text(required_attribute(group, "time_unit", where)), TIME_UNITS, where),
        capacity_scale=capacity_scale,
        power_scale=unit_scale(to_text(required_attribute(group, "leakage_power_unit", where)), POWER_UNITS, where),
        thresholds=thresholds,
        slew_derate=1.0 if derate is None else to_number(derate, f"{where} slew_derate_from_library"),
        voltage=None if voltage is None else to_number(voltage, f"{where} nom_voltage"),
        temperature=None if temperature is None else to_number(temperature, f"{where} nom_temperature"))


def table_templates(library):
    templates = {}
    for group in library.group.get_groups("lu_table_template"):
        templates[to_text(group.args[0])] = group
    return templates


def read_table(group, templates, where):
    template_name = to_text(group.args[0]) if group.args else ""
    template = templates.get(template_name)
    if template is None:
        raise BenchError(f"{where}: template {template_name!r} is not in the library")
    variables = (to_text(template.get("variable_1", "")), to_text(template.get("variable_2", "")))
    if variables != ("input_net_transition", "total_output_net_capacitance"):
        raise BenchError(f"{where}: template {template_name} has variables {variables}, "
                         "not input_net_transition by total_output_net_capacitance")
    axes = []
    for name in ("index_1", "index_2"):
        source = group if group.get(name) is not None else template
        if source.get(name) is None:
            raise BenchError(f"{where}: no {name}")
        try:
            axes.append([float(value) for value in np.asarray(source.get_array(name)).ravel()])
        except (TypeError, ValueError):
            raise BenchError(f"{where}: {name} is not a list of numbers") from None
    try:
        values = np.asarray(group.get_array("values"), dtype=float)
    except (TypeError, ValueError):
        raise BenchError(f"{where}: values are not rows of numbers of one length") from None
    if values.shape != (len(axes[0]), len(axes[1])):
        raise BenchError(f"{where}: values are {values.shape}, axes "
                         f"{len(axes[0])} by {len(axes[1])}")
    return Table(axes[0], axes[1], values)


def find_cell(library, name):
    """The one cell group of that name."""
    cells = [group for group in library.group.get_groups("cell") if to_text(group.args[0]) == name]
    if not cells:
        raise BenchError(f"cell {name} is not in {library.path}")
    if len(cells) > 1:
        raise BenchError(f"cell {name} is in {library.path} more than once")
    return cells[0]


def read_supplies(cell, where):
    """Each pg_pin of a cell group and the share of Vdd that its pg_type sets."""
    supplies = {}
    for group in cell.get_groups("pg_pin"):
        pg_type = to_text(required_attribute(group, "pg_type", f"{where} pg_pin {group.args[0]}"))
        if pg_type not in SUPPLY_LEVELS:
            raise BenchError(f"{where}: pg_pin {group.args[0]} has pg_type {pg_type}")
        supplies[to_text(group.args[0])] = SUPPLY_LEVELS[pg_type]
    return supplies


def read_cell(library, name):
    """Pins, timing tables and leakage states of one cell."""
    cell = find_cell(library, name)
    where = f"{library.path} cell {name}"
    templates = table_templates(library)

    supplies = read_supplies(cell, where)

    inputs, functions, arcs, three_states = [], {}, [], {}
    for pin in cell.get_groups("pin"):
        pin_name = to_text(pin.args[0])
        direction = to_text(required_attribute(pin, "direction", f"{where} pin {pin_name}"))
        if direction == "input":
            inputs.append(pin_name)
            continue
        if direction != "output":
            raise BenchError(f"{where}: pin {pin_name} is {direction}, which the bench does not drive")
        functions[pin_name] = to_text(required_attribute(pin, "function", f"{where} pin {pin_name}"))
        if pin.get("three_state") is not None:
            three_states[pin_name] = to_text(pin.get("three_state"))
        for timing in pin.get_groups("timing"):
            timing_type = to_text(timing.get("timing_type", "combinational"))
            place = (f"{where} pin {pin_name} {timing_type} timing from "
                     f"{to_text(timing.get('related_pin', '?'))}")
            if timing_type not in TIMING_TYPES:
                raise BenchError(f"{place}: timing_type {timing_type} is not one of "
                                 f"{', '.join(TIMING_TYPES)}")
            if timing_type != "combinational" and pin.get("three_state") is None:
                raise BenchError(f"{place}: {timing_type} on a pin without three_state")
            when = re.sub(r"\s+", "", to_text(timing.get("when", "")))
            sense = to_text(required_attribute(timing, "timing_sense", place))
            if sense not in ("positive_unate", "negative_unate", "non_unate"):
                raise BenchError(f"{place}: timing_sense {sense} is not known")
            tables = {}
            for table_name in TABLE_NAMES:
                groups = timing.get_groups(table_name)
                if len(groups) > 1:
                    raise BenchError(f"{place}: {table_name} appears twice")
                if groups:
                    tables[table_name] = read_table(groups[0], templates, f"{place} {table_name}")
            if not tables:
                raise BenchError(f"{place}: no delay or transition table")
            for related in to_text(required_attribute(timing, "related_pin", place)).split():
                arc = Arc(pin_name, related, sense, tables, timing_type, when)
                if any(other.key == arc.key for other in arcs):
                    raise BenchError(f"{place}: arc {arc_label(arc.key)} appears twice")
                arcs.append(arc)

    view = CellView(name, inputs, functions, supplies, arcs, three_states=three_states)
    for group in cell.get_groups("leakage_power"):
        when = to_text(group.get("when", "")).strip()
        if not when:
            raise BenchError(f"{where}: leakage_power without when")
        if when in view.leakage:
            raise BenchError(f"{where}: leakage state {when} appears twice")
        view.leakage[when] = to_number(required_attribute(group, "value", f"{where} leakage {when}"),
                                     f"{where} leakage {when}")
    return view


def common_grid(cells):
    """The one grid of every timing table of the cells."""
    grid = None
    for cell in cells:
        for arc in cell.arcs:
            for table_name, table in arc.tables.items():
                axes = (tuple(table.index_1), tuple(table.index_2))
                if grid is None:
                    grid = axes
                elif axes != grid:
                    raise BenchError(f"cell {cell.name}: {table_name} of {arc_label(arc.key)} "
                                     "is on another grid than the cell's other tables")
    if grid is None:
        raise BenchError(f"cell {cells[0].name} has no timing table")
    return grid


# ---------------------------------------------------------------- points
def _significant(value):
    return float(f"{value:.{POINT_DIGITS}g}")


def fixed_points(path, table, cell):
    """Points that a bench compares beside its drawn ones: [slew ns, load pF] pairs
    under [TABLE.fixed] for the cell, none where the cell has no entry."""
    path = Path(path)
    section = _read_toml(path).get(table, {})
    if not isinstance(section, dict):
        raise BenchError(f"{path} [{table}] is not a table")
    fixed = section.get("fixed", {})
    if not isinstance(fixed, dict):
        raise BenchError(f"{path} [{table}.fixed] is not a table of cells")
    entries = fixed.get(cell, [])
    if not isinstance(entries, list):
        raise BenchError(f"{path} [{table}.fixed] {cell} is not a list of [slew, load] pairs")
    points = []
    for entry in entries:
        if not isinstance(entry, list) or len(entry) != 2 \
                or any(isinstance(value, bool) or not isinstance(value, (int, float))
                       or not math.isfinite(value) or value <= 0 for value in entry):
            raise BenchError(f"{path} [{table}.fixed] {cell} holds {entry!r}, not a pair of "
                             "positive numbers [slew ns, load pF]")
        points.append((float(entry[0]), float(entry[1])))
    return points


def place_fixed(index_1, index_2, points, time_scale, capacity_scale):
    """Fixed points in library units; each must lie strictly inside an interval of both axes."""
    placed = []
    for slew_ns, load_pf in points:
        slew, load = slew_ns * 1e-9 / time_scale, load_pf * 1e-12 / capacity_scale
        for axis, value, name in ((index_1, slew, f"slew {slew_ns} ns"), (index_2, load, f"load {load_pf} pF")):
            if not axis[0] < value < axis[-1]:
                raise BenchError(f"fixed point at {slew_ns} ns, {load_pf} pF: {name} lies outside the "
                                 f"grid {axis[0]:g} to {axis[-1]:g}")
            if any(math.isclose(value, grid, rel_tol=1e-9) for grid in axis):
                raise BenchError(f"fixed point at {slew_ns} ns, {load_pf} pF: {name} lies on a grid "
                                 "point, where no interpolation is tested")
        placed.append((slew, load))
    return placed


def choose_points(index_1, index_2, count, seed):
    """Off-grid points, the four corner intervals first, the rest at random."""
    count = int(count)
    if count < 1:
        raise BenchError(f"points is {count}; at least one is needed")
    last_1, last_2 = len(index_1) - 2, len(index_2) - 2
    if last_1 < 0 or last_2 < 0:
        raise BenchError("an axis needs at least two points")
    random = np.random.default_rng(int(seed))

    corners = []
    for pair in [(0, 0), (last_1, last_2), (0, last_2), (last_1, 0)]:
        if pair not in corners:
            corners.append(pair)
    intervals = corners[:count]
    others = [(i, j) for i in range(last_1 + 1) for j in range(last_2 + 1) if (i, j) not in corners]
    wanted = count - len(intervals)
    if wanted > 0:
        if not others:
            others = corners
        picks = random.choice(len(others), size=wanted, replace=wanted > len(others))
        intervals += [others[pick] for pick in picks]

    points = []
    for i, j in intervals:
        u, v = random.uniform(INSIDE_LOW, INSIDE_HIGH, size=2)
        slew = _significant(index_1[i] + u * (index_1[i + 1] - index_1[i]))
        load = _significant(index_2[j] + v * (index_2[j + 1] - index_2[j]))
        if not (index_1[i] < slew < index_1[i + 1] and index_2[j] < load < index_2[j + 1]):
            raise BenchError(f"interval {i},{j} is too narrow for a point off the grid")
        points.append((slew, load))
    return points


# ---------------------------------------------------------------- decks
def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


def read_netlist(path, depth=0):
    """Netlist text with its .include lines replaced by the files they name."""
    path = Path(path)
    if depth > 8:
        raise BenchError(f"{path}: .include nested too deep")
    try:
        text = path.read_text()
    except OSError as error:
        raise BenchError(f"netlist {path} cannot be read: {error}") from None
    lines = []
    for line in text.splitlines():
        words = line.split(None, 1)
        if words and words[0].lower() == ".include":
            if len(words) < 2:
                raise BenchError(f"{path}: .include names no file")
            target = Path(words[1].strip().strip('"').strip("'"))
            lines.append(read_netlist(target if target.is_absolute() else path.parent / target,
                                      depth + 1))
        else:
            lines.append(line)
    return "\n".join(lines)


def load_enable(view, site):
    """Three-state control pin that opens a load site's R, or None."""
    if site.kind != "load" or not view.three_states:
        return None
    controls = {text.strip() for text in view.three_states.values()}
    control = controls.pop()
    if controls or control not in view.inputs:
        raise BenchError(f"{view.name}: three-state control {view.three_states} is not one input pin")
    return control


def site_subcircuit(netlist_text, cell, name, gate, terminal, resistance, enable=None):
    """The kit subcircuit under a new name with Rsbd between two of its nets;
    with no gate, the fresh cell under the new name. A load site's far end
    sbd_inv is an inverter of the gate net, and with `enable` (the three-state
    control pin) R is open while that pin is high."""
    lines = logical_lines(netlist_text)
    start = None
    for number, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == cell.lower():
            if start is not None:
                raise BenchError(f"netlist defines {cell} twice")
            start = number
    if start is None:
        raise BenchError(f"netlist has no subcircuit {cell}")
    end = next((number for number in range(start + 1, len(lines))
                if lines[number].split()[:1] and lines[number].split()[0].lower() == ".ends"), None)
    if end is None:
        raise BenchError(f"subcircuit {cell} has no .ends")

    ports = [word for word in lines[start].split()[2:] if "=" not in word]
    nets = {port.lower() for port in ports}
    for line in lines[start + 1:end]:
        words = line.split()
        if words and not words[0].startswith("*"):
            nets.update(word.lower() for word in words[1:] if "=" not in word)
    inverter = terminal == LOAD_FAR["load_gd"]
    named = [] if gate is None else [gate] + ([] if inverter else [terminal]) + ([enable] if enable else [])
    for net in named:
        if net.lower() not in nets:
            raise BenchError(f"net {net} is not in subcircuit {cell}")

    body = [" ".join([".subckt", name] + lines[start].split()[2:])]
    body += lines[start + 1:end]
    if gate is not None:
        if inverter:
            body.append(f"Bsbd {terminal} VGND v = {HALF_SUPPLY!r} - {HALF_SUPPLY!r}*"
                        f"tanh({INVERTER_GAIN!r}*(v({gate}) - v(VGND) - {HALF_SUPPLY!r}))")
        if enable:
            body += [f"Rsbd {gate} {LOAD_SWITCH} {resistance!r}",
                     f"Ssbd {LOAD_SWITCH} {terminal} VPWR {enable} sbdswitch",
                     f".model sbdswitch sw vt={HALF_SUPPLY!r} vh=0 ron=1e-3 roff=1e15"]
        else:
            body.append(f"Rsbd {gate} {terminal} {resistance!r}")
    body.append(f".ends {name}")
    return ports, "\n".join(body) + "\n"


# ---------------------------------------------------------------- waveforms
def read_wave(path, names):
    """Columns of one wrdata file as arrays, time first."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise BenchError(f"no waveform at {path}") from None
    if not lines or lines[0].split() != ["time"] + names:
        raise BenchError(f"{path}: header is not time {' '.join(names)}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        try:
            row = [float(word) for word in line.split()]
        except ValueError:
            raise BenchError(f"{path} line {number}: {line.strip()!r} is not numbers") from None
        if len(row) != len(names) + 1 or not all(math.isfinite(value) for value in row):
            raise BenchError(f"{path} line {number}: expected {len(names) + 1} finite numbers")
        rows.append(row)
    data = np.array(rows)
    if len(rows) < 3 or np.any(np.diff(data[:, 0]) <= 0):
        raise BenchError(f"{path}: fewer than three rows, or time does not increase")
    return data.T


def crossing(time, values, level, after):
    """First time after a given time at which values pass level, or None."""
    above = values >= level
    for number in range(1, len(time)):
        if time[number] > after and above[number] != above[number - 1]:
            low, high = values[number - 1], values[number]
            return time[number - 1] + (level - low) * (time[number] - time[number - 1]) / (high - low)
    return None


# ---------------------------------------------------------------- report
def report(name, figures, lines, detail):
    """Figures as signoff reads them on stdout, the rest on stderr; the exit status."""
    if figures is None:
        print(f"{name}: {len(lines)} failures", file=sys.stderr)
        for line in lines:
            print(line, file=sys.stderr)
        return 1
    for line in lines:
        print(line, file=sys.stderr)
    print(f"detail in {detail}", file=sys.stderr)
    for figure, value in figures.items():
        print(f"{figure} = {value}" if isinstance(value, int) else f"{figure} = {value:.7g}")
    return 0
