# ----------------------------------------------------------------------------
# session.py : one ngspice session per cell and site
# ----------------------------------------------------------------------------
import hashlib
import json
import time as clock
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import kit, measure, memory
from .logic import Function, when
from .spice import Session, SpiceError

OPEN = 1e15
HOLD = 1e-3

# what a session's runs depend on besides the resistance and the grid
INPUT_FILES = ("pidra/session.py", "pidra/measure.py", "pidra/spice.py", "pidra/logic.py",
               "pidra/netlist.py", "pidra/sites.py", "pidra/kit.py", "decks/cell.sp")


class CellError(RuntimeError):
    pass


@dataclass
class Job:
    cell: str
    spec: dict                  # the cell's entry of config/cells.toml
    method: dict                # config/method.toml
    netlist: Path               # fresh netlist written by the netlist stage
    run_dir: Path
    record: Path
    site: dict | None = None    # row of sites.csv
    runs: list = field(default_factory=list)    # (simulation, resistance, timed)
    # a study session times each run whatever its DC check, for the ring
    # study's site library only; no corner's library is written from it
    study: bool = False

    @property
    def name(self):
        return f"{self.cell}/{self.site['site'] if self.site else 'fresh'}"


def fingerprint(job):
    """Hash of the code, deck, models, netlist, cell, site and rules that a
    session's runs come from; the grid is left out, as it is kept beside it."""
    digest = hashlib.sha256()
    for name in INPUT_FILES:
        digest.update((kit.ROOT / name).read_bytes())
    spec = {key: value for key, value in job.spec.items() if key not in ("slews", "loads")}
    digest.update(json.dumps([spec, job.method, job.site, str(kit.model_lib())], sort_keys=True).encode())
    digest.update(Path(job.netlist).read_bytes())
    return digest.hexdigest()[:20]


def _node(pin):
    return pin.lower()


def _bench_node(net, spec):
    """Bench node of a cell net: a pin, a supply, or an inner net of the instance."""
    if net in spec["inputs"] or net == spec["output"]:
        return _node(net)
    if net in ("VGND", "VNB"):
        return "vgnd"
    if net in ("VPWR", "VPB"):
        return "vpwr"
    return f"xdut.{net.lower()}"


# ---------------------------------------------------------------- deck
def write_deck(job, netlist, subckt, ports):
    template = (kit.DECKS / "cell.sp").read_text()
    inputs = job.spec["inputs"]
    sources = "\n".join(f"V{pin.lower()} {_node(pin)} 0 pulse(0 0 0 1p 1p 1 2)" for pin in inputs)
    nets = [_bench_node(port, job.spec) for port in ports]
    inner = [port for port, net in zip(ports, nets) if net.startswith("xdut.")]
    if inner:
        raise CellError(f"{job.cell}: port {inner[0]} is neither a pin of cells.toml nor a supply")
    deck = template.format(subckt=subckt, model_lib=kit.model_lib(), netlist=netlist,
                           temp=job.method["temp"], vdd=job.method["vdd"], sources=sources,
                           output=_node(job.spec["output"]), ports=" ".join(nets))
    path = job.run_dir / "bench.sp"
    path.write_text(deck)
    return path


class Bench:
    """Drives the deck: levels, edges, load, resistor and hold source."""

    def __init__(self, job, deck, log):
        self.job = job
        self.vdd = job.method["vdd"]
        self.spec = job.spec
        self.function = Function(job.spec["function"], job.spec["inputs"], job.spec.get("three_state"))
        self.output = _node(job.spec["output"])
        self.deck = deck
        self.log = log
        self.spice = Session(deck, log)
        self.transients = 0

        # keep only what is measured, so plots stay small
        saved = [self.output, "vvpwr#branch", "vhold#branch"]
        for pin in job.spec["inputs"]:
            saved += [_node(pin), f"v{pin.lower()}#branch"]
        self.site_nodes = None
        if job.site:
            saved.append("@r.xdut.rsbd[i]")
            self.site_nodes = (_bench_node(job.site["gate"], job.spec),
                               _bench_node(job.site["terminal"], job.spec))
            saved += [node for node in self.site_nodes if node not in saved]
        self.spice.command("save " + " ".join(saved))

    def fail(self, point, message):
        raise CellError(f"{self.job.name}: {message} at {point} (deck {self.deck}, log {self.log})")

    def level(self, pin, value):
        volts = self.vdd * value
        self.spice.command(f"alter @v{pin.lower()}[pulse] = [ {volts} {volts} 0 1e-12 1e-12 1 2 ]")

    def edge(self, pin, direction, start, ramp):
        low, high = (0.0, self.vdd) if direction == "rise" else (self.vdd, 0.0)
        self.spice.command(f"alter @v{pin.lower()}[pulse] = [ {low} {high} {start:.6g} "
                           f"{ramp:.6g} {ramp:.6g} 1 2 ]")

    def state(self, state):
        for pin, value in state.items():
            self.level(pin, value)

    def load(self, farads):
        self.spice.command(f"alter cload capacitance = {farads:.6g}")

    def _pulse(self, source, first, second, delay=0.0, ramp=1e-12):
        self.spice.command(f"alter @{source}[pulse] = [ {first:.6g} {second:.6g} {delay:.6g} "
                           f"{ramp:.6g} {ramp:.6g} 1 2 ]")

    def hold(self, volts, release=None):
        """Output held at `volts` through the switch, opened at `release` if given."""
        if volts is None:
            self._pulse("vhctl", 0, 0)
            self._pulse("vhold", 0, 0)
            return
        self._pulse("vhctl", 1, 1 if release is None else 0, release or 0.0)
        self._pulse("vhold", volts, volts)

    def drive_output(self, direction, start, ramp):
        """Output driven rail to rail by the hold source, switch closed."""
        low, high = (0.0, self.vdd) if direction == "rise" else (self.vdd, 0.0)
        self._pulse("vhctl", 1, 1)
        self._pulse("vhold", low, high, start, ramp)

    def resistor(self, ohms):
        self.spice.command(f"alter r.xdut.rsbd resistance = {ohms:.6g}")

    def gmin(self, value):
        self.spice.command(f"option gmin = {value:g}")

    def op(self, point):
        try:
            self.spice.run("op")
        except SpiceError as error:
            self.fail(point, f"operating point failed: {error}")

    def source_power(self):
        """DC power delivered by every source of the last operating point."""
        power = self.vdd * -self.spice.vector("vvpwr#branch")[0]
        for pin in self.spec["inputs"]:
            volts = self.spice.vector(_node(pin))[0]
            power += volts * -self.spice.vector(f"v{pin.lower()}#branch")[0]
        return float(power)

    def close(self):
        self.spice.close()


# ---------------------------------------------------------------- DC check
def enabled_drive(bench):
    """Smallest current of the enabled driver into the output held at Vdd/2."""
    drives = []
    for state in bench.function.states():
        if bench.function.value(state) == "z":
            continue
        bench.state(state)
        bench.hold(bench.vdd / 2)
        bench.op(f"drive {when(state)}")
        drives.append(abs(bench.spice.vector("vhold#branch")[0]))
        bench.spice.destroy()
    bench.hold(None)
    return min(drives)


def dc_check(bench, rail_share, release_share, reference_drive):
    """Each input state: a level within the rail share, or a released output."""
    rows = []
    for state in bench.function.states():
        expected = bench.function.value(state)
        bench.state(state)
        row = {"state": when(state), "expected": expected}
        if expected == "z":
            currents = []
            for rail in (0.0, bench.vdd):
                bench.hold(rail)
                bench.op(f"dc {row['state']} held at {rail} V")
                currents.append(abs(bench.spice.vector("vhold#branch")[0]))
                bench.spice.destroy()
            bench.hold(None)
            worst = max(currents)
            row.update(current=worst, drive=reference_drive,
                       works=bool(worst <= release_share * reference_drive))
        else:
            bench.op(f"dc {row['state']}")
            level = float(bench.spice.vector(bench.output)[0])
            if bench.site_nodes:
                gate, terminal = bench.site_nodes
                row.update(rsbd_current=float(bench.spice.vector("@r.xdut.rsbd[i]")[0]),
                           gate_level=float(bench.spice.vector(gate)[0]),
                           terminal_level=float(bench.spice.vector(terminal)[0]))
            bench.spice.destroy()
            rail = bench.vdd * expected
            row.update(level=level, works=bool(abs(level - rail) <= rail_share * bench.vdd))
        rows.append(row)
    return rows


def leakage(bench, gmin, restore):
    rows = []
    bench.gmin(gmin)
    for state in bench.function.states():
        bench.state(state)
        bench.op(f"leakage {when(state)}")
        rows.append({"state": when(state), "power": bench.source_power()})
        bench.spice.destroy()
    bench.gmin(restore)
    return rows


# ---------------------------------------------------------------- transients
@dataclass
class Edge:
    pin: str
    direction: str      # input edge
    side: dict
    output: str         # output edge
    timing_type: str = "combinational"


def _state_of(edge, level):
    return {**edge.side, edge.pin: level}


def _when_of(edge, inputs, after):
    """`when` of the state before or after an edge, in input order as the static table keys it."""
    state = _state_of(edge, int((edge.direction == "rise") == after))
    return when({name: state[name] for name in inputs})


def state_before(edge, inputs):
    return _when_of(edge, inputs, after=False)


def state_after(edge, inputs):
    return _when_of(edge, inputs, after=True)


def _sense(direction):
    return "positive_unate" if direction == "rise" else "negative_unate"


def edges(function, pin):
    result = []
    for side in function.side_states(pin):
        for direction in ("rise", "fall"):
            after = function.value({**side, pin: 1 if direction == "rise" else 0})
            result.append(Edge(pin, direction, side, "rise" if after == 1 else "fall"))
    return result


def three_state_edges(function, pin):
    """Enable and disable edges of the three-state pin, one per level of the other inputs."""
    if function.three_state != pin:
        raise CellError(f"three-state control {function.three_state!r} is not the single pin {pin}")
    result = []
    others = [name for name in function.inputs if name != pin]
    for side in function.states():
        if side[pin] != 0:
            continue
        side = {name: side[name] for name in others}
        enabled_level = next(level for level in (0, 1) if function.value({**side, pin: level}) != "z")
        value = function.value({**side, pin: enabled_level})
        enable = "rise" if enabled_level == 1 else "fall"
        disable = "fall" if enable == "rise" else "rise"
        result.append(Edge(pin, enable, side, "rise" if value == 1 else "fall", "three_state_enable"))
        # Liberty's disable rise is the 0-to-Z arc and its fall the 1-to-Z arc
        result.append(Edge(pin, disable, side, "rise" if value == 0 else "fall", "three_state_disable"))
    return result


def quiet_sides(function, pin):
    """States of the other inputs in which an edge of `pin` leaves the output as it was."""
    result = []
    others = [name for name in function.inputs if name != pin]
    for state in function.states():
        if state[pin] != 0:
            continue
        side = {name: state[name] for name in others}
        if function.value({**side, pin: 0}) == function.value({**side, pin: 1}):
            result.append(side)
    return result


def transient(bench, edge, slew, load, settle, site, point, hold=None, fixed=True):
    """One input edge at one point; returns the saved vectors by name.

    `hold` is None for an open hold branch, or (volts, release) to hold the
    output through the switch, opened at `release` (None keeps it closed).
    `fixed` marks a window of set length rather than one scaled from the
    neighbouring point's edge, which takes the finer step."""
    method = bench.job.method["transient"]
    ramp = slew / method["ramp_share"]
    start = method["start"]
    stop = start + ramp + settle
    bench.state(_state_of(edge, 0 if edge.direction == "rise" else 1))
    bench.edge(edge.pin, edge.direction, start, ramp)
    bench.load(load)
    if hold is None:
        bench.hold(None)
    else:
        bench.hold(*hold)
    step = stop / method["fixed_steps" if fixed else "steps"]
    try:
        bench.spice.run(f"tran {step:.4g} {stop:.6g} 0 {step:.4g}")
    except SpiceError as error:
        bench.fail(point, f"transient failed: {error}")
    bench.transients += 1
    pin = _node(edge.pin)
    waves = {"time": bench.spice.vector("time"), "stimulus": bench.spice.vector(pin),
             "response": bench.spice.vector(bench.output),
             "source": bench.spice.vector(f"v{pin}#branch"),
             "supply": -bench.spice.vector("vvpwr#branch"),
             "hold": bench.spice.vector("vhold#branch"),
             "resistor": bench.spice.vector("@r.xdut.rsbd[i]") if site else None}
    bench.spice.destroy()
    return waves


def _input_charge(bench, waves, edge, site):
    """Charge into the pin from the edge on, less what the resistor conducts there."""
    start = bench.job.method["transient"]["start"]
    into_pin = -waves["source"]
    if site and site["gate"].lower() == edge.pin.lower():
        into_pin = into_pin - waves["resistor"]
    elif site and site["terminal"].lower() == edge.pin.lower():
        into_pin = into_pin + waves["resistor"]
    charge = measure.integral(waves["time"], into_pin, start, waves["time"][-1])
    return (charge if edge.direction == "rise" else -charge) / bench.vdd


def measure_edge(bench, waves, edge, final_level, site, static=None, load=0.0, supply=None, swing=None):
    """Delay, transition, pin capacitance and, given the static powers, internal energy.

    `supply` stands in for the transient's own VPWR current where given, and
    `swing` for the output's rail-to-rail swing on the load."""
    time, stimulus, response = waves["time"], waves["stimulus"], waves["response"]
    vdd = bench.vdd
    start = bench.job.method["transient"]["start"]
    share = bench.job.method["transient"]["settled_share"]
    value_delay = measure.delay(time, stimulus, response, vdd, edge.direction, edge.output, after=start)
    value_transition = measure.transition(time, response, vdd, edge.output, after=start)
    if not measure.settled(time, response, final_level, share * vdd):
        raise measure.MeasureError(f"output has not settled to {final_level:.4g} V")
    value_energy = None
    if static is not None:
        split = measure.crossing(time, response, 0.5 * vdd, edge.output, after=start)
        before, after = static
        supply = waves["supply"] if supply is None else supply
        value_energy = measure.energy(time, supply, vdd, start, split, before, after)
        if edge.output == "rise":
            value_energy -= load * vdd * (vdd if swing is None else swing)
    return value_delay, value_transition, _input_charge(bench, waves, edge, site), value_energy


def static_states(bench):
    """Output level and supply power of every input state at the transient gmin."""
    rows = {}
    bench.hold(None)
    for state in bench.function.states():
        bench.state(state)
        bench.op(f"static {when(state)}")
        level = None
        if bench.function.value(state) != "z":
            level = float(bench.spice.vector(bench.output)[0])
        rows[when(state)] = {"level": level,
                             "power": bench.vdd * -float(bench.spice.vector("vvpwr#branch")[0])}
        bench.spice.destroy()
    return rows


def final_levels(bench):
    """DC output level in every driven input state, for the settle test."""
    return {state: row["level"] for state, row in static_states(bench).items()
            if row["level"] is not None}


def supply_sweep(bench, pin, side, label):
    """VPWR and Rsbd currents against the level of `pin`, swept from 0 to Vdd with the others at `side`."""
    vdd = bench.vdd
    steps = bench.job.method["site_energy"]["sweep_steps"]
    bench.state(side)
    bench.hold(None)
    try:
        bench.spice.run(f"dc v{pin.lower()} 0 {vdd:.6g} {vdd / steps:.6g}")
    except SpiceError as error:
        bench.fail(label, f"DC sweep failed: {error}")
    volts = bench.spice.vector(_node(pin))
    supply = -bench.spice.vector("vvpwr#branch")
    resistor = bench.spice.vector("@r.xdut.rsbd[i]")
    bench.spice.destroy()
    return volts, supply, resistor


def keep_slowest(table, i, j, delay, transition, label, energy=None):
    """Largest delay, transition and energy over the side states of one point."""
    if delay > table["delay"][i, j]:
        table["delay"][i, j] = delay
        table["delay_side"][i][j] = label
    if transition is not None:
        table["transition"][i, j] = max(table["transition"][i, j], transition)
    if energy is not None:
        table["energy"][i, j] = max(table["energy"][i, j], energy)


def _new_table(rows, columns):
    return {"delay": np.full((rows, columns), -np.inf), "transition": np.full((rows, columns), -np.inf),
            "energy": np.full((rows, columns), -np.inf),
            "delay_side": [[None] * columns for _ in range(rows)], "sides": []}


def _settle(method, neighbour, load):
    if neighbour is None:
        return method["first_settle"]
    delay, transition, neighbour_load = neighbour
    return method["settle_factor"] * (abs(delay) + transition) * max(1.0, load / neighbour_load)


def _point(edge, slew, load):
    return (f"{edge.pin} {edge.direction} side {when(edge.side) or '-'} "
            f"slew {slew * 1e9:.4g} ns load {load * 1e12:.4g} pF")


class Arcs:
    """Tables of one cell or site, filled edge by edge."""

    def __init__(self, bench, site, resistance=None):
        self.bench = bench
        self.site = site
        self.spec = bench.spec
        self.method = bench.job.method["transient"]
        self.slews = [s * 1e-9 for s in self.spec["slews"]]
        self.loads = [c * 1e-12 for c in self.spec["loads"]]
        self.reference = (bench.job.method["capacitance"]["slew_index"],
                          bench.job.method["capacitance"]["load_index"])
        self.static = static_states(bench)
        self.resistance = resistance
        self.open_static = None
        self.shares = {}
        self.inputs = self.spec["inputs"]
        self.tables = {}
        self.capacitance = {}

    def _own_statics(self):
        # A load site's R lies outside the cell, on the net, so its energy is
        # taken against the site circuit's own static powers, as the amended
        # internal-energy rule has it, with no share of the Rsbd current taken off.
        return self.site is None or self.site["kind"] == "load"

    def _static_pair(self, edge):
        # a site's Rsbd current is taken off by _supply, so the rest of its
        # leakage is the open circuit's
        static = self.static if self._own_statics() else self._open_static()
        return (static[state_before(edge, self.inputs)]["power"],
                static[state_after(edge, self.inputs)]["power"])

    # -------------------------------------------------------- site energy
    def _open(self, action):
        """`action` run with Rsbd open, which leaves the fresh circuit, and R put back."""
        if self.resistance is None:
            raise CellError(f"{self.bench.job.name}: a site's energy needs its resistance")
        self.bench.resistor(OPEN)
        try:
            return action()
        finally:
            self.bench.resistor(self.resistance)

    def _open_static(self):
        if self.open_static is None:
            self.open_static = self._open(lambda: static_states(self.bench))
        return self.open_static

    def _share(self, edge):
        """Share of the Rsbd current that VPWR delivers, against the level of the edge's pin."""
        key = (edge.pin, when(edge.side))
        if key not in self.shares:
            label = f"{edge.pin} sweep side {when(edge.side) or '-'}"
            volts, site_supply, resistor = supply_sweep(self.bench, edge.pin, edge.side, label)
            _, open_supply, _ = self._open(lambda: supply_sweep(self.bench, edge.pin, edge.side, label))
            floor = self.bench.job.method["site_energy"]["share_floor"] * self.bench.vdd / self.resistance
            try:
                self.shares[key] = (volts, measure.supply_share(volts, site_supply - open_supply, resistor, floor))
            except measure.MeasureError as error:
                self.bench.fail(label, str(error))
        return self.shares[key]

    def _swing(self, edge):
        """DC swing of the output over an edge; a disabled output starts at the rail it is held at."""
        after = self.static[state_after(edge, self.inputs)]["level"]
        before = self.static[state_before(edge, self.inputs)]["level"]
        if before is None:
            before = 0.0 if edge.output == "rise" else self.bench.vdd
        return after - before

    def _supply(self, edge, waves):
        """VPWR current of a transient, less the part of a site's Rsbd current that it delivers."""
        if self._own_statics():
            return waves["supply"]
        volts, share = self._share(edge)
        return waves["supply"] - np.interp(waves["stimulus"], volts, share) * waves["resistor"]

    def _table(self, edge, sense):
        key = (edge.pin, edge.timing_type, sense, edge.output)
        if key not in self.tables:
            self.tables[key] = _new_table(len(self.slews), len(self.loads))
        table = self.tables[key]
        side = when(edge.side) or "-"
        if side not in table["sides"]:
            table["sides"].append(side)
        return table

    def _capacitance(self, edge, value, doubled, point):
        agreement = self.bench.job.method["capacitance"]["window_agreement"]
        if abs(doubled - value) > agreement * abs(value):
            self.bench.fail(point, f"pin capacitance {value * 1e15:.4g} fF moves to "
                                   f"{doubled * 1e15:.4g} fF with the window doubled")
        caps = self.capacitance.setdefault(edge.pin, {"rise": [], "fall": []})
        caps[edge.direction].append(value)

    def _run(self, edge, slew, load, settle, point, final_level, hold=None, fixed=False):
        """A transient measured, rerun once with the window doubled where it has not settled."""
        for attempt in range(2):
            waves = transient(self.bench, edge, slew, load, settle, self.site, point, hold, fixed)
            try:
                values = measure_edge(self.bench, waves, edge, final_level, self.site,
                                      self._static_pair(edge), load, self._supply(edge, waves),
                                      self._swing(edge))
                return values, settle, waves
            except measure.MeasureError as error:
                if attempt == 1:
                    self.bench.fail(point, f"{error} with the window doubled")
                settle *= 2

    # -------------------------------------------------------- output edges
    def switching(self, edge, sense, hold_rail=None):
        """Every grid point of an edge that moves the output; enable edges hold it first."""
        table = self._table(edge, sense)
        final_level = self.static[state_after(edge, self.inputs)]["level"]
        start = self.method["start"]
        neighbour = row_start = None
        for i, slew in enumerate(self.slews):
            for j, load in enumerate(self.loads):
                if j == 0:
                    neighbour = row_start
                settle = _settle(self.method, neighbour, load)
                fixed = neighbour is None
                point = _point(edge, slew, load)
                hold = None if hold_rail is None else (hold_rail, start / 2)
                (delay, transition, capacitance, energy), settle, waves = self._run(
                    edge, slew, load, settle, point, final_level, hold, fixed)
                if hold is not None:
                    self._check_start(waves, point, hold_rail)
                neighbour = (delay, transition, load)
                if j == 0:
                    row_start = neighbour
                keep_slowest(table, i, j, delay, transition,
                             f"{edge.direction} {when(edge.side) or '-'}", energy)
                if (i, j) == self.reference:
                    again = self._run(edge, slew, load, 2 * settle, point, final_level, hold, fixed)[0][2]
                    self._capacitance(edge, capacitance, again, point)

    def _check_start(self, waves, point, rail):
        # the output must still sit at the other rail when the enable edge starts
        level = float(np.interp(self.method["start"], waves["time"], waves["response"]))
        if abs(level - rail) > self.bench.job.method["three_state"]["start_share"] * self.bench.vdd:
            self.bench.fail(point, f"output at {level:.4g} V, not at {rail:.4g} V, when the enable edge starts")

    # -------------------------------------------------------- disable edges
    def disable(self, edge, sense):
        """Driver current into the output held at Vdd/2, falling to a share of its enabled value."""
        table = self._table(edge, sense)
        vdd = self.bench.vdd
        start = self.method["start"]
        release = self.bench.job.method["three_state"]["release_share"]
        settle = self.method["first_settle"]
        final = self._held_current(state_after(edge, self.inputs))
        for i, slew in enumerate(self.slews):
            point = _point(edge, slew, self.loads[0])
            waves = transient(self.bench, edge, slew, self.loads[0], settle, self.site, point, (vdd / 2, None))
            time = waves["time"]
            # a load site's R takes part of the held output's current, so it is added back
            driver = waves["hold"]
            if self.site and self.site["kind"] == "load":
                driver = driver + waves["resistor"]
            try:
                value, fall_time, share = measure.release(time, waves["stimulus"], driver, vdd,
                                                          edge.direction, start, release)
            except measure.MeasureError as error:
                self.bench.fail(point, str(error))
            enabled = float(np.interp(start, time, driver))
            if not measure.settled(time, share, final / enabled, self.method["settled_share"]):
                self.bench.fail(point, f"driver current has not settled to {final / enabled:.4g} "
                                       "of its enabled value")
            # the ideal source holds the output, so the load takes no part
            for j in range(len(self.loads)):
                keep_slowest(table, i, j, value, fall_time, f"{edge.direction} {when(edge.side) or '-'}")

        # energy and pin capacitance with the output left at its rail on the load
        for i, slew in enumerate(self.slews):
            for j, load in enumerate(self.loads):
                point = _point(edge, slew, load)
                waves = transient(self.bench, edge, slew, load, settle, self.site, point)
                split = measure.crossing(waves["time"], waves["stimulus"], 0.5 * vdd, edge.direction, start)
                before, after = self._static_pair(edge)
                energy = measure.energy(waves["time"], self._supply(edge, waves), vdd, start, split,
                                        before, after)
                table["energy"][i, j] = max(table["energy"][i, j], energy)
                if (i, j) == self.reference:
                    again = transient(self.bench, edge, slew, load, 2 * settle, self.site, point)
                    self._capacitance(edge, _input_charge(self.bench, waves, edge, self.site),
                                      _input_charge(self.bench, again, edge, self.site), point)

    def _held_current(self, state):
        """DC current into the output held at Vdd/2 in one input state."""
        bench = self.bench
        bench.state({name: int(bit) for name, bit in _parse_when(state, self.inputs).items()})
        bench.hold(bench.vdd / 2)
        bench.op(f"held output {state}")
        current = float(bench.spice.vector("vhold#branch")[0])
        bench.spice.destroy()
        bench.hold(None)
        return current

    # -------------------------------------------------------- input pin energy
    def input_energy(self, pin):
        """Largest supply energy over the states in which an edge of `pin` leaves the output."""
        vdd = self.bench.vdd
        start = self.method["start"]
        settle = self.method["first_settle"]
        result = {"rise": [], "fall": []}
        sides = quiet_sides(self.bench.function, pin)
        for slew in self.slews:
            for direction in ("rise", "fall"):
                largest = -np.inf
                for side in sides:
                    edge = Edge(pin, direction, side, "none")
                    point = _point(edge, slew, self.loads[0])
                    waves = transient(self.bench, edge, slew, self.loads[0], settle, self.site, point)
                    split = measure.crossing(waves["time"], waves["stimulus"], 0.5 * vdd, direction, start)
                    before, after = self._static_pair(edge)
                    largest = max(largest, measure.energy(waves["time"], self._supply(edge, waves), vdd,
                                                          start, split, before, after))
                result[direction].append(largest)
        # only these states, since the output's own groups hold the energy of the others
        result["when"] = "|".join(f"({when(side)})" if len(sides) > 1 else when(side) for side in sides)
        return result

    # -------------------------------------------------------- three-state output
    def output_capacitance(self):
        """Charge into the disabled output over a rail-to-rail edge, less its own DC current."""
        bench = self.bench
        vdd = bench.vdd
        start = self.method["start"]
        slew = self.slews[self.reference[0]]
        ramp = slew / self.method["ramp_share"]
        result = {"rise": [], "fall": []}
        states = {}
        for state in bench.function.states():
            if bench.function.value(state) != "z":
                continue
            label = f"{self.spec['output']} driven, {when(state)}"
            bench.state(state)
            bench.load(0.0)

            # DC current of the pin against its voltage
            bench.hold(0.0)
            try:
                bench.spice.run(f"dc vhold 0 {vdd:.6g} {vdd / 100:.6g}")
            except SpiceError as error:
                bench.fail(label, f"DC sweep failed: {error}")
            volts = bench.spice.vector(bench.output)
            into_pin = -bench.spice.vector("vhold#branch")
            bench.spice.destroy()

            for direction in ("rise", "fall"):
                values = []
                for settle in (self.method["first_settle"], 2 * self.method["first_settle"]):
                    bench.drive_output(direction, start, ramp)
                    stop = start + ramp + settle
                    step = stop / self.method["fixed_steps"]
                    try:
                        bench.spice.run(f"tran {step:.4g} {stop:.6g} 0 {step:.4g}")
                    except SpiceError as error:
                        bench.fail(label, f"transient failed: {error}")
                    bench.transients += 1
                    time = bench.spice.vector("time")
                    level = bench.spice.vector(bench.output)
                    current = -bench.spice.vector("vhold#branch") - np.interp(level, volts, into_pin)
                    bench.spice.destroy()
                    charge = measure.integral(time, current, start, time[-1])
                    values.append((charge if direction == "rise" else -charge) / vdd)
                agreement = bench.job.method["capacitance"]["window_agreement"]
                if abs(values[1] - values[0]) > agreement * abs(values[0]):
                    bench.fail(label, f"{direction} capacitance {values[0] * 1e15:.4g} fF moves to "
                                      f"{values[1] * 1e15:.4g} fF with the window doubled")
                result[direction].append(values[0])
                states[f"{direction} {when(state)}"] = values[0]
        bench.hold(None)
        return {**{edge: max(values) for edge, values in result.items()}, "states": states}

    # -------------------------------------------------------- result
    def arcs(self):
        function = self.bench.function
        groups = {}
        for key, table in self.tables.items():
            pin, timing_type, sense, _ = key
            groups.setdefault((pin, timing_type), set()).add(sense)
        result = []
        for (pin, timing_type, sense, output_edge), table in self.tables.items():
            when_text = None
            if timing_type == "combinational" and len(groups[(pin, timing_type)]) > 1:
                sides = [side for side in function.side_states(pin)
                         if _sense("rise" if function.value({**side, pin: 1}) == 1 else "fall") == sense]
                when_text = "|".join(f"({when(side)})" if len(sides) > 1 else when(side) for side in sides)
            result.append({
                "pin": pin, "timing_type": timing_type, "sense": sense, "when": when_text,
                "output_edge": output_edge, "sides": table["sides"],
                "delay": table["delay"].tolist(),
                "transition": table["transition"].tolist(),
                "energy": table["energy"].tolist(),
                "delay_side": table["delay_side"],
            })
        return result


def _parse_when(text, inputs):
    state = {}
    for term in text.split("&"):
        name = term.lstrip("!")
        state[name] = 0 if term.startswith("!") else 1
    if set(state) != set(inputs):
        raise CellError(f"state {text!r} does not name every input of {inputs}")
    return state


def characterise_arcs(bench, site, resistance=None):
    spec = bench.spec
    arcs = Arcs(bench, site, resistance)
    three_state = spec.get("three_state")
    for pin in spec["inputs"]:
        if pin == three_state:
            for edge in three_state_edges(bench.function, pin):
                sense = _sense(edge.direction)
                if edge.timing_type == "three_state_enable":
                    rail = 0.0 if edge.output == "rise" else bench.vdd
                    arcs.switching(edge, sense, hold_rail=rail)
                else:
                    arcs.disable(edge, sense)
            continue
        for edge in edges(bench.function, pin):
            rises = bench.function.value({**edge.side, pin: 1}) == 1
            arcs.switching(edge, _sense("rise" if rises else "fall"))
    capacitance = {pin: {"rise": max(v["rise"]), "fall": max(v["fall"])}
                   for pin, v in arcs.capacitance.items()}
    input_energy = {}
    for pin in spec["inputs"]:
        if pin != three_state and quiet_sides(bench.function, pin):
            input_energy[pin] = arcs.input_energy(pin)
    if three_state:
        capacitance[spec["output"]] = arcs.output_capacitance()
    return arcs.arcs(), capacitance, input_energy


# ---------------------------------------------------------------- session
def open_bench(job):
    """Bench of the job's cell, or of its site cell with Rsbd at the first resistance."""
    from .netlist import read_subckt, write_site_netlist
    job.run_dir.mkdir(parents=True, exist_ok=True)
    if job.site:
        cell = read_subckt(job.cell, job.netlist)
        first = job.runs[0][1] if job.runs else OPEN
        netlist = job.run_dir / f"{job.cell}__sbd_{job.site['site']}.sp"
        write_site_netlist(cell, _site_object_from(job.cell, job.site), first, netlist,
                           job.spec.get("three_state"))
        subckt = f"{job.cell}__sbd_{job.site['site']}"
    else:
        cell = read_subckt(job.cell, job.netlist)
        netlist = job.netlist
        subckt = job.cell
    deck = write_deck(job, netlist.resolve(), subckt, cell.ports)
    return Bench(job, deck, job.run_dir / "ngspice.log")


def run(job):
    """Characterise one cell or site; writes the record and returns its path."""
    began = clock.time()
    bench = open_bench(job)
    deck, log = bench.deck, bench.log
    dc = job.method["dc"]
    record = {"cell": job.cell, "site": job.site, "deck": str(deck), "log": str(log),
              "inputs": fingerprint(job),
              "grid": {"slews": job.spec["slews"], "loads": job.spec["loads"]}, "runs": []}
    try:
        if job.site:
            bench.resistor(OPEN)
        reference_drive = enabled_drive(bench) if job.spec.get("three_state") else None
        for simulation, resistance, timed in job.runs:
            if job.site:
                bench.resistor(resistance)
            entry = {"simulation": simulation, "resistance": resistance}
            entry["dc"] = dc_check(bench, dc["rail_share"], dc["release_share"], reference_drive)
            entry["works"] = all(row["works"] for row in entry["dc"])
            entry["leakage"] = leakage(bench, dc["leakage_gmin"], dc["transient_gmin"])
            if timed and (entry["works"] or job.study):
                entry["arcs"], entry["capacitance"], entry["input_energy"] = characterise_arcs(bench, job.site, resistance)
            record["runs"].append(entry)
    finally:
        record["transients"] = bench.transients
        record["seconds"] = clock.time() - began
        record["resident_mb"] = memory.resident_mb()
        bench.close()
    # the record appears whole or not at all, so an interrupted session
    # leaves nothing that a resumed release could take as done
    job.record.parent.mkdir(parents=True, exist_ok=True)
    partial = job.record.with_name(job.record.name + ".partial")
    partial.write_text(json.dumps(record, indent=1))
    partial.replace(job.record)
    return job.record


def _site_object_from(cell, row):
    from .sites import Site, classes_from
    return Site(cell=cell, name=row["site"], kind=row["kind"], gate=row["gate"],
                terminal=row["terminal"], devices=tuple(row["devices"].split()),
                classes=classes_from(row.get("classes", "-"), f"site {row['site']} of {cell}"))
