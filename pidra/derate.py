# ----------------------------------------------------------------------------
# derate.py : OpenSTA cell delay derates per aged corner
# ----------------------------------------------------------------------------
import math
from dataclasses import dataclass, field
from pathlib import Path

from . import flow, kit
from .checks.reader import BenchError, load_library, read_cell, to_text

FLOOR_NS    = 0.020     # both delays of a ratio at least this
DIGITS      = 6         # significant digits of a written factor
WARN_ABOVE  = 2.0       # OpenSTA warns on a derate above this (message 469)
EDGES       = ("rise", "fall")
THREE_STATE = ("three_state_enable", "three_state_disable")


class DerateError(RuntimeError):
    pass


# ---------------------------------------------------------------- edges
def _flip(edge):
    return "fall" if edge == "rise" else "rise"


def input_edges(arc, output_edge):
    """Input edges whose timing arcs in OpenSTA use an output edge's table.

    A three-state group gives both output edges from the one input edge of its
    sense; a combinational group follows its sense, and non_unate takes both."""
    if arc.sense == "non_unate":
        return list(EDGES)
    if arc.timing_type in THREE_STATE:
        return ["rise" if arc.sense == "positive_unate" else "fall"]
    return [output_edge if arc.sense == "positive_unate" else _flip(output_edge)]


# ---------------------------------------------------------------- factors
@dataclass
class Point:
    label: str          # arc and table
    slew: float         # ns
    load: float         # pF
    fresh: float        # ns
    other: float        # ns, aged or early

    def text(self):
        return (f"{self.label} at slew {self.slew:.6g} ns, load {self.load:.6g} pF "
                f"({self.other * 1e3:.4g} ps against fresh {self.fresh * 1e3:.4g} ps)")


@dataclass
class Factor:
    cell: str
    edge: str                   # input edge
    sense: str                  # late or early
    value: float
    point: Point
    ratios: int                 # grid points in the ratio domain
    left_out: list = field(default_factory=list)     # points outside it
    worst: tuple = None         # (miss in ns, Point) at the points left out
    bound: tuple = None         # (miss in ns, Point) where the fresh delay is at least FLOOR_NS
    reason: str = None          # why the factor is not written

    @property
    def key(self):
        return f"{self.cell}:{self.edge}:{self.sense}"


def _round(value, up):
    """A factor to DIGITS significant digits, rounded away from the bound it must hold."""
    scale = 10.0 ** (math.floor(math.log10(value)) - DIGITS + 1)
    steps = value / scale
    steps = math.ceil(steps - 1e-9) if up else math.floor(steps + 1e-9)
    return float(f"{steps * scale:.{DIGITS}g}")


def _label(arc, table_name):
    label = f"{arc.related} to {arc.output} {table_name}"
    if arc.timing_type != "combinational":
        label += f" {arc.timing_type}"
    return label + (f" when {arc.when}" if arc.when else "")


def _tables(fresh_cell, other_cell, which):
    """(arc, table name, fresh table, other table) of every delay table of the other cell."""
    result = []
    for arc in other_cell.arcs:
        fresh_arc = fresh_cell.arc(arc.key)
        if fresh_arc is None:
            raise DerateError(f"{other_cell.name}: {which} arc {_label(arc, '')}has no fresh arc")
        for edge in EDGES:
            name = f"cell_{edge}"
            if name not in arc.tables:
                continue
            if name not in fresh_arc.tables:
                raise DerateError(f"{other_cell.name}: fresh arc {_label(arc, name)} has no table")
            fresh, other = fresh_arc.tables[name], arc.tables[name]
            if fresh.index_1 != other.index_1 or fresh.index_2 != other.index_2:
                raise DerateError(f"{other_cell.name}: {which} {_label(arc, name)} is on another grid "
                                  "than the fresh one")
            result.append((arc, name, fresh, other))
    return result


def _ratio(point):
    return point.other / point.fresh


def _miss(factor, point):
    """How far the derated fresh delay lies on the wrong side of the table, in ns."""
    if factor.sense == "late":
        return point.other - factor.value * point.fresh
    return factor.value * point.fresh - point.other


def _worst(factor, points):
    if not points:
        return None
    point = max(points, key=lambda point: _miss(factor, point))
    return _miss(factor, point), point


def judge(factors, bound_ns):
    """Mark each factor that cannot be written: OpenSTA warns on it, or it
    misses its table by more than the bound at a point with a fresh delay of at
    least FLOOR_NS, where the derate check holds it."""
    for factor in factors:
        if factor.value > WARN_ABOVE:
            factor.reason = (f"{factor.value:.{DIGITS}g} is above {WARN_ABOVE:g}, on which OpenSTA "
                             "warns (message 469)")
        elif factor.bound is not None and factor.bound[0] > bound_ns:
            miss, point = factor.bound
            side = "below the aged" if factor.sense == "late" else "above the early"
            factor.reason = (f"{factor.value:.{DIGITS}g} lies {miss * 1e3:.4g} ps {side} table, "
                             f"past the {bound_ns * 1e3:g} ps bound, {point.text()}")
    return factors


def cell_factors(fresh_cell, aged_cell, early_cell):
    """Late and early factor of each input edge of one cell."""
    if {arc.key for arc in aged_cell.arcs} != {arc.key for arc in early_cell.arcs}:
        raise DerateError(f"{aged_cell.name}: the aged and early cells hold different arcs")
    factors = []
    for sense, cell in (("late", aged_cell), ("early", early_cell)):
        tables = _tables(fresh_cell, cell, "aged" if sense == "late" else "early")
        for edge in EDGES:
            inside, outside, reached = [], [], False
            for arc, name, fresh, other in tables:
                if edge not in input_edges(arc, name.split("_")[1]):
                    continue
                reached = True
                for i, slew in enumerate(fresh.index_1):
                    for j, load in enumerate(fresh.index_2):
                        point = Point(_label(arc, name), slew, load,
                                      float(fresh.values[i, j]), float(other.values[i, j]))
                        if point.fresh >= FLOOR_NS and point.other >= FLOOR_NS:
                            inside.append(point)
                        else:
                            outside.append(point)
            if not reached:
                continue
            if not inside:
                raise DerateError(f"{cell.name}: no {edge} input point has both delays of at least "
                                  f"{FLOOR_NS * 1e3:g} ps for the {sense} factor")
            chosen = max(inside, key=_ratio) if sense == "late" else min(inside, key=_ratio)
            value = _round(_ratio(chosen), up=sense == "late")
            if not value > 0:
                raise DerateError(f"{cell.name}: {sense} {edge} factor {value} is not above zero")
            factor = Factor(cell.name, edge, sense, value, chosen, len(inside), outside)
            factor.worst = _worst(factor, outside)
            factor.bound = _worst(factor, [point for point in outside if point.fresh >= FLOOR_NS])
            factors.append(factor)
    return factors


# ---------------------------------------------------------------- file
def uncovered(fresh_cell, aged_cell):
    """Delay tables of the fresh cell that the aged cell leaves out; OpenSTA
    derates them all the same, since a derate cannot name a timing type."""
    result = []
    for arc in fresh_cell.arcs:
        aged_arc = aged_cell.arc(arc.key)
        for edge in EDGES:
            name = f"cell_{edge}"
            if name in arc.tables and (aged_arc is None or name not in aged_arc.tables):
                result.append(_label(arc, name))
    return result


def tcl_text(corner, factors, sources, uncovered_tables=None):
    name = f"derate_{corner}.tcl"
    lines = ["# " + "-" * 76,
             f"# {name} : cell delay derates of an aged corner",
             "# " + "-" * 76,
             f"# Generated by python -m pidra derate (pidra/derate.py) from {', '.join(sources)};",
             "# edit the generator, not this file. Read with the fresh library. OpenSTA picks",
             "# a cell delay derate by the edge at the arc's input. A factor is the largest",
             "# (late) or smallest (early) ratio to the fresh delay over the cell's grid points",
             f"# where both delays are at least {FLOOR_NS * 1e3:g} ps. A factor that OpenSTA warns on, or",
             "# that misses its table past the bound where the fresh delay is at least",
             f"# {FLOOR_NS * 1e3:g} ps, is left out, and the aged and early libraries stay the accurate view."]
    for cell, tables in (uncovered_tables or {}).items():
        if tables:
            lines.append(f"# not covered, left out of the aged library but derated by OpenSTA: {cell} "
                         + ", ".join(tables))
    for factor in factors:
        lines.append("")
        lines.append(f"# {factor.cell} {factor.edge} {factor.sense} {factor.value:.{DIGITS}g} "
                     f"from {factor.point.text()}, over {factor.ratios} points")
        if factor.worst is None:
            lines.append("# no grid point left out")
        else:
            miss, point = factor.worst
            side = "below the aged" if factor.sense == "late" else "above the early"
            lines.append(f"# worst miss at the {len(factor.left_out)} points left out: "
                         f"{miss * 1e3:.4g} ps {side} table, {point.text()}")
        command = (f"set_timing_derate -cell_delay -{factor.sense} -{factor.edge} "
                   f"{factor.value:.{DIGITS}g} [get_lib_cells */{factor.cell}]")
        if factor.reason:
            lines.append(f"# left out: {factor.reason}")
            lines.append(f"# {command}")
        else:
            lines.append(command)
    return "\n".join(lines) + "\n"


def read_view(path, names):
    try:
        library = load_library(path)
        return {name: read_cell(library, name) for name in names}
    except BenchError as error:
        raise DerateError(str(error)) from None


def cells_of(path):
    """Cell names of a written library, in file order."""
    try:
        library = load_library(path)
    except BenchError as error:
        raise DerateError(str(error)) from None
    return [to_text(group.args[0]) for group in library.group.get_groups("cell")]


def write(fresh_path, aged_path, early_path, corner, out, bound_ns):
    """derate_CORNER.tcl from the fresh, aged and early libraries of one corner."""
    names = cells_of(aged_path)
    if not names:
        raise DerateError(f"{aged_path} holds no cell")
    if cells_of(early_path) != names:
        raise DerateError(f"{early_path} holds other cells than {aged_path}")
    fresh = read_view(fresh_path, names)
    aged = read_view(aged_path, names)
    soon = read_view(early_path, names)
    factors = []
    for name in names:
        factors += cell_factors(fresh[name], aged[name], soon[name])
    judge(factors, bound_ns)
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(tcl_text(corner, factors, [Path(path).name for path in (fresh_path, aged_path, early_path)],
                            {name: uncovered(fresh[name], aged[name]) for name in names}))
    return out, factors


def bound_ns(limits="sky130_aged"):
    return flow.spec_limits(limits)[1] * 1e9


def row_key(corner, factor):
    return f"pidra:left_out:derate:{corner}:{factor.key}"


def row_errors(corner, factors, rows):
    """Factors left out without their row on the unmet list, and rows of this
    corner that name a factor that is written."""
    keys = {key for _, key, _ in rows}
    errors = []
    for factor in factors:
        key = row_key(corner, factor)
        if factor.reason and key not in keys:
            errors.append(f"{key} is not on signoff/pending: {factor.reason}")
        if not factor.reason and key in keys:
            errors.append(f"{key} is on signoff/pending, but the factor is written")
    written = {row_key(corner, factor) for factor in factors}
    for key in keys:
        if key.startswith(f"pidra:left_out:derate:{corner}:") and key not in written:
            errors.append(f"{key} on signoff/pending names no factor of {corner}")
    return errors


# ---------------------------------------------------------------- stage
def stage(build=kit.BUILD, scope="sample"):
    from .pending import read
    aged = flow.load_toml("cells.toml")["aged"]
    rows = read(kit.ROOT / "signoff" / "pending")
    written, errors = [], []
    for corner, _, _ in flow.corners_in_scope(build, scope, aged):
        name = corner["name"]
        folder = build / "lib"
        path, factors = write(folder / f"{kit.CORNER}.lib", folder / f"{name}.lib",
                              folder / f"{name}_early.lib", name, build / "sta" / f"derate_{name}.tcl",
                              bound_ns())
        errors += row_errors(name, factors, rows)
        written.append(path)
    if errors:
        raise DerateError("the derate files and the unmet list disagree:\n  " + "\n  ".join(errors))
    return written
