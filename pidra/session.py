# ----------------------------------------------------------------------------
# session.py : one ngspice session per cell and site
# ----------------------------------------------------------------------------
import json
import time as clock
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import kit, measure
from .logic import Function, when
from .spice import Session, SpiceError

OPEN = 1e15
HOLD = 1e-3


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

    @property
    def name(self):
        return f"{self.cell}/{self.site['site'] if self.site else 'fresh'}"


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

    def hold(self, volts):
        if volts is None:
            self.spice.command(f"alter rhold resistance = {OPEN:g}")
            self.spice.command("alter vhold dc = 0")
        else:
            self.spice.command(f"alter rhold resistance = {HOLD:g}")
            self.spice.command(f"alter vhold dc = {volts:.6g}")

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


def state_after(edge, inputs):
    """`when` of the state that an edge leaves, in input order as final_levels keys it."""
    state = {**edge.side, edge.pin: 1 if edge.direction == "rise" else 0}
    return when({name: state[name] for name in inputs})


def edges(function, pin):
    result = []
    for side in function.side_states(pin):
        for direction in ("rise", "fall"):
            after = function.value({**side, pin: 1 if direction == "rise" else 0})
            result.append(Edge(pin, direction, side, "rise" if after == 1 else "fall"))
    return result


def transient(bench, edge, slew, load, settle, site, point):
    """One edge at one point; returns the saved waveforms."""
    method = bench.job.method["transient"]
    ramp = slew / method["ramp_share"]
    start = method["start"]
    stop = start + ramp + settle
    bench.state({**edge.side, edge.pin: 0 if edge.direction == "rise" else 1})
    bench.edge(edge.pin, edge.direction, start, ramp)
    bench.load(load)
    step = stop / method["steps"]
    try:
        bench.spice.run(f"tran {step:.4g} {stop:.6g} 0 {step:.4g}")
    except SpiceError as error:
        bench.fail(point, f"transient failed: {error}")
    bench.transients += 1
    pin = _node(edge.pin)
    time = bench.spice.vector("time")
    stimulus = bench.spice.vector(pin)
    response = bench.spice.vector(bench.output)
    source = bench.spice.vector(f"v{pin}#branch")
    resistor = bench.spice.vector("@r.xdut.rsbd[i]") if site else None
    bench.spice.destroy()
    return time, stimulus, response, source, resistor


def measure_edge(bench, waves, edge, final_level, site):
    time, stimulus, response, source, resistor = waves
    vdd = bench.vdd
    start = bench.job.method["transient"]["start"]
    share = bench.job.method["transient"]["settled_share"]
    value_delay = measure.delay(time, stimulus, response, vdd, edge.direction, edge.output, after=start)
    value_transition = measure.transition(time, response, vdd, edge.output, after=start)
    if not measure.settled(time, response, final_level, share * vdd):
        raise measure.MeasureError(f"output has not settled to {final_level:.4g} V")

    # input charge, less what the resistor conducts at the pin
    into_pin = -source
    if site and site["gate"].lower() == edge.pin.lower():
        into_pin = into_pin - resistor
    elif site and site["terminal"].lower() == edge.pin.lower():
        into_pin = into_pin + resistor
    charge = measure.integral(time, into_pin, start, time[-1])
    capacitance = (charge if edge.direction == "rise" else -charge) / vdd
    return value_delay, value_transition, capacitance


def final_levels(bench):
    """DC output level in every input state, for the settle test."""
    levels = {}
    for state in bench.function.states():
        if bench.function.value(state) == "z":
            continue
        bench.state(state)
        bench.op(f"final level {when(state)}")
        levels[when(state)] = float(bench.spice.vector(bench.output)[0])
        bench.spice.destroy()
    return levels


def keep_slowest(table, i, j, delay, transition, label):
    """Largest delay and largest transition over the side states of one point."""
    if delay > table["delay"][i, j]:
        table["delay"][i, j] = delay
        table["delay_side"][i][j] = label
    table["transition"][i, j] = max(table["transition"][i, j], transition)


def characterise_arcs(bench, site):
    spec = bench.spec
    method = bench.job.method["transient"]
    slews = [s * 1e-9 for s in spec["slews"]]
    loads = [c * 1e-12 for c in spec["loads"]]
    levels = final_levels(bench)
    arcs = {}
    capacitance = {}
    reference = (bench.job.method["capacitance"]["slew_index"],
                 bench.job.method["capacitance"]["load_index"])
    for pin in spec["inputs"]:
        if pin == spec.get("three_state"):
            continue
        for edge in edges(bench.function, pin):
            key = (pin, edge.output)
            table = arcs.setdefault(key, {
                "pin": pin, "output_edge": edge.output,
                "delay": np.full((len(slews), len(loads)), -np.inf),
                "transition": np.full((len(slews), len(loads)), -np.inf),
                "delay_side": [[None] * len(loads) for _ in slews],
            })
            final_level = levels[state_after(edge, spec["inputs"])]
            neighbour = None
            row_start = None
            for i, slew in enumerate(slews):
                for j, load in enumerate(loads):
                    if j == 0:
                        neighbour = row_start
                    if neighbour is None:
                        settle = method["first_settle"]
                    else:
                        nb_delay, nb_transition, nb_load = neighbour
                        settle = (method["settle_factor"] * (abs(nb_delay) + nb_transition)
                                  * max(1.0, load / nb_load))
                    point = (f"{pin} {edge.direction} side {when(edge.side) or '-'} "
                             f"slew {slew * 1e9:.4g} ns load {load * 1e12:.4g} pF")
                    result = None
                    for attempt in range(2):
                        waves = transient(bench, edge, slew, load, settle, site, point)
                        try:
                            result = measure_edge(bench, waves, edge, final_level, site)
                            break
                        except measure.MeasureError as error:
                            if attempt == 1:
                                bench.fail(point, f"{error} with the window doubled")
                            settle *= 2
                    value_delay, value_transition, value_cap = result
                    neighbour = (value_delay, value_transition, load)
                    if j == 0:
                        row_start = neighbour
                    keep_slowest(table, i, j, value_delay, value_transition,
                                 f"{edge.direction} {when(edge.side) or '-'}")
                    if (i, j) == reference:
                        caps = capacitance.setdefault(pin, {"rise": [], "fall": []})
                        caps[edge.direction].append(value_cap)
                        # same charge with the window doubled, so no conduction is counted
                        waves = transient(bench, edge, slew, load, 2 * settle, site, point)
                        doubled = measure_edge(bench, waves, edge, final_level, site)[2]
                        agreement = bench.job.method["capacitance"]["window_agreement"]
                        if abs(doubled - value_cap) > agreement * abs(value_cap):
                            bench.fail(point, f"pin capacitance {value_cap * 1e15:.4g} fF moves to "
                                              f"{doubled * 1e15:.4g} fF with the window doubled")
    result = []
    for table in arcs.values():
        result.append({
            "pin": table["pin"], "output_edge": table["output_edge"],
            "sense": bench.function.sense(table["pin"]),
            "delay": table["delay"].tolist(), "transition": table["transition"].tolist(),
            "delay_side": table["delay_side"],
        })
    pins = {pin: {"rise": max(v["rise"]), "fall": max(v["fall"])} for pin, v in capacitance.items()}
    return result, pins


# ---------------------------------------------------------------- session
def run(job):
    """Characterise one cell or site; writes the record and returns its path."""
    from .netlist import read_subckt, write_site_netlist
    job.run_dir.mkdir(parents=True, exist_ok=True)
    began = clock.time()
    if job.site:
        cell = read_subckt(job.cell, job.netlist)
        first = job.runs[0][1] if job.runs else OPEN
        netlist = job.run_dir / f"{job.cell}__sbd_{job.site['site']}.sp"
        write_site_netlist(cell, _site_object_from(job.cell, job.site), first, netlist)
        subckt = f"{job.cell}__sbd_{job.site['site']}"
    else:
        cell = read_subckt(job.cell, job.netlist)
        netlist = job.netlist
        subckt = job.cell
    deck = write_deck(job, netlist.resolve(), subckt, cell.ports)
    log = job.run_dir / "ngspice.log"
    bench = Bench(job, deck, log)
    dc = job.method["dc"]
    record = {"cell": job.cell, "site": job.site, "deck": str(deck), "log": str(log),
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
            if entry["works"] and timed:
                entry["arcs"], entry["capacitance"] = characterise_arcs(bench, job.site)
            record["runs"].append(entry)
    finally:
        record["transients"] = bench.transients
        record["seconds"] = clock.time() - began
        bench.close()
    job.record.parent.mkdir(parents=True, exist_ok=True)
    job.record.write_text(json.dumps(record, indent=1))
    return job.record


def _site_object_from(cell, row):
    from .sites import Site
    return Site(cell=cell, name=row["site"], kind=row["kind"], gate=row["gate"],
                terminal=row["terminal"], devices=tuple(row["devices"].split()))
