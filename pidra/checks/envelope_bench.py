# ----------------------------------------------------------------------------
# envelope_bench.py : aged tables against direct ngspice runs
# ----------------------------------------------------------------------------
import argparse
import collections
import concurrent.futures
import hashlib
import itertools
import json
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from pidra.checks.reader import (CURRENT_SHARE, SETTLE_DRIFT, SETTLE_SPAN, STEADY_SHARE,
                                 BenchError, Site, arc_label, breakdown_resistance,
                                 choose_points, common_grid, crossing, error_ratio, evaluate,
                                 fixed_points, function_pins, load_library, parse_function,
                                 read_cell, read_i0, read_netlist, read_settings, read_sites,
                                 read_wave, report, load_enable, place_fixed, side_states,
                                 site_subcircuit, to_number, when_state)
from pidra.table import TableError

# ---------------------------------------------------------------- settings
CHECKS_FILE     = Path("config/checks.toml")
SITES_FILE      = Path("config/sites.csv")
I0_FILE         = Path("build/ageing/i0.json")
LIBRARIES       = Path("build/lib")
AGED_LIBRARY    = "{corner}.lib"
EARLY_LIBRARY   = "{corner}_early.lib"
SITE_LIBRARY    = "sites/{corner}.lib"
DETAIL_FILE     = "envelope.json"
EARLY_DETAIL    = "early.json"
RUNS_KEPT       = Path("build/bench/envelope_runs")
FRESH           = "fresh"
LEAKAGE_GMIN    = 1e-18

# transient window and step
RAMP_START      = 20e-12    # s, quiet time before the input ramp
WINDOW_SPAN     = 10        # multiples of delay + transition after the ramp
WINDOW_LEAST    = 1e-9      # s
WINDOW_STEPS    = 4000      # largest step is the window over this

# The sites kept in a library are within 10% of the rail at DC, so an output
# further off than that at the end of the window has not settled.
SETTLE_SHARE    = 0.10      # of Vdd, end level from the rail
DRIFT_SHARE     = 0.01      # of Vdd, change over the last tenth of the window

# hold branch of a three-state output
HOLD_RELEASE    = 10e-12    # s, the switch opens before the enable edge starts
START_SHARE     = 0.02      # of Vdd, enabled output off its held rail at the edge
SWITCH_ON       = 1e-3      # Ohm
SWITCH_OFF      = 1e15      # Ohm
DISABLE_AFTER   = 3e-9      # s of disable window after the ramp
RELEASE_UPPER   = 0.8       # current shares that bound the disable transition
RELEASE_LOWER   = 0.2
LOAD_CURRENT    = "@r.xcell.rsbd[i]"
HOLD_LEVELS     = {"three_state_enable": {"rise": 0.0, "fall": 1.0},     # of Vdd, by output edge
                   "three_state_disable": {"rise": 0.5, "fall": 0.5}}



LOG_FAULTS      = re.compile(r"error|failed|abort|too small|singular|not converge",
                             re.IGNORECASE)
DONE_MARK       = "envelope bench done"




# ---------------------------------------------------------------- inputs
@dataclass
class Corner:
    header: Path
    netlist: Path
    folder: Path
    name: str
    vdd: float
    temp: float
    years: float | None
    gr: float | None




def read_corner(environment, aged=True):
    """The corner as signoff hands it over in the environment; a corner that is
    not aged has no years or growth rate."""
    def need(name):
        value = environment.get(name, "").strip()
        if not value:
            raise BenchError(f"environment variable {name} is not set")
        return value

    header = Path(need("SIGNOFF_HEADER")).resolve()
    netlist = Path(need("SIGNOFF_NETLIST")).resolve()
    folder = Path(need("SIGNOFF_DIR")).resolve()
    for path in (header, netlist):
        if not path.is_file():
            raise BenchError(f"no file at {path}")
    return Corner(header=header, netlist=netlist, folder=folder,
                  name=need("SIGNOFF_CORNER"),
                  vdd=to_number(need("SIGNOFF_VDD"), "SIGNOFF_VDD"),
                  temp=to_number(need("SIGNOFF_TEMP"), "SIGNOFF_TEMP"),
                  years=to_number(need("SIGNOFF_YEARS"), "SIGNOFF_YEARS") if aged else None,
                  gr=to_number(need("SIGNOFF_GR"), "SIGNOFF_GR") if aged else None)
















@dataclass
class Case:
    key: str
    output: str
    related: str
    output_edge: str
    input_edge: str
    state: dict
    point: int
    slew: float
    load: float
    window: float
    timing_type: str = "combinational"
    when: str = ""
    hold: float | None = None       # share of Vdd the output is held at

    @property
    def arc(self):
        return (self.output, self.related, self.timing_type, self.when)


@dataclass
class LeakageCase:
    key: str
    when: str
    state: dict


SENSES = {"positive_unate": {"positive"}, "negative_unate": {"negative"},
          "non_unate": {"positive", "negative"}}


def _flip(edge):
    return "fall" if edge == "rise" else "rise"


def _when_test(cell, arc):
    """A test of a side state against the arc's when, or one that passes all."""
    if not arc.when:
        return lambda state: True
    tree = parse_function(arc.when)
    others = [pin for pin in cell.inputs if pin != arc.related]
    unknown = function_pins(tree) - set(others)
    if unknown:
        raise BenchError(f"{cell.name}: when {arc.when} of {arc_label(arc.key)} names "
                         f"{sorted(unknown)}, not side inputs of the arc")
    return lambda state: evaluate(tree, {pin: state.get(pin, False) for pin in others})


def enabled_state(cell, output):
    """Levels of the pins that enable a three-state output; empty for any other."""
    if output not in cell.three_states:
        return {}
    text = cell.three_states[output]
    tree = parse_function(text)
    controls = sorted(function_pins(tree))
    unknown = set(controls) - set(cell.inputs)
    if unknown:
        raise BenchError(f"{cell.name} pin {output}: three_state {text!r} names {sorted(unknown)}, "
                         "not inputs of the cell")
    for levels in itertools.product((False, True), repeat=len(controls)):
        state = dict(zip(controls, levels))
        if not evaluate(tree, state):
            return state
    raise BenchError(f"{cell.name} pin {output}: three_state {text!r} never enables the output")


def arc_stimuli(cell, arc, tree):
    """Side states and input edge of each output edge of one arc.

    Returns {output_edge: [(state, input_edge), ...]}. An enable edge ends at
    the function's level and a disable edge starts from it, so Liberty's
    disable rise is the 0-to-Z arc and its fall the 1-to-Z arc.
    """
    allowed = _when_test(cell, arc)
    stimuli = {"rise": [], "fall": []}
    if arc.timing_type == "combinational":
        enabled = enabled_state(cell, arc.output)
        if arc.related in enabled:
            raise BenchError(f"{cell.name}: combinational arc {arc_label(arc.key)} starts at the "
                             "pin that enables the output")
        states = side_states(tree, arc.related)
        if not states:
            raise BenchError(f"{cell.name}: {arc.related} never moves {arc.output}")
        states = [({**enabled, **state}, sense) for state, sense in states]
        states = [(state, sense) for state, sense in states if allowed(state)]
        if not states:
            raise BenchError(f"{cell.name}: when {arc.when} of {arc_label(arc.key)} allows none "
                             f"of the states in which {arc.related} moves {arc.output}")
        against = [state for state, sense in states if sense not in SENSES[arc.sense]]
        if against:
            raise BenchError(f"{cell.name}: arc {arc_label(arc.key)} is {arc.sense}, "
                             f"but the function goes the other way under {against[0]}")
        for state, sense in states:
            for output_edge in ("rise", "fall"):
                input_edge = output_edge if sense == "positive" else _flip(output_edge)
                stimuli[output_edge].append((state, input_edge))
        return stimuli

    control = enabled_state(cell, arc.output)
    if set(control) != {arc.related}:
        raise BenchError(f"{cell.name}: {arc.timing_type} arc {arc_label(arc.key)} starts at "
                         f"{arc.related}, but three_state of {arc.output} names {sorted(control)}")
    enable_edge = "rise" if control[arc.related] else "fall"
    input_edge = enable_edge if arc.timing_type == "three_state_enable" else _flip(enable_edge)
    sense = "positive" if input_edge == "rise" else "negative"
    if sense not in SENSES[arc.sense]:
        raise BenchError(f"{cell.name}: arc {arc_label(arc.key)} is {arc.sense}, but "
                         f"{arc.related} {input_edge}s on that edge")
    data = sorted(function_pins(tree))
    if arc.related in data:
        raise BenchError(f"{cell.name}: the function of {arc.output} names {arc.related}, "
                         "which also enables it")
    for levels in itertools.product((False, True), repeat=len(data)):
        state = dict(zip(data, levels))
        if not allowed(state):
            continue
        level = evaluate(tree, state)
        if arc.timing_type == "three_state_enable":
            output_edge = "rise" if level else "fall"
        else:
            output_edge = "fall" if level else "rise"
        stimuli[output_edge].append((state, input_edge))
    if not any(stimuli.values()):
        raise BenchError(f"{cell.name}: when {arc.when} of {arc_label(arc.key)} allows no "
                         "side state")
    return stimuli


def transient_cases(aged, site_cells, points, library):
    """Transients of every arc, output edge, side state and point."""
    cases = []
    trees = {output: parse_function(text) for output, text in aged.functions.items()}
    for output, tree in trees.items():
        unknown = function_pins(tree) - set(aged.inputs)
        if unknown:
            raise BenchError(f"function of {aged.name} {output} names {sorted(unknown)}, "
                             "not inputs of the cell")
    for arc in aged.arcs:
        if arc.output not in trees or arc.related not in aged.inputs:
            raise BenchError(f"{aged.name}: arc {arc_label(arc.key)} is not between "
                             "an input and an output with a function")
        stimuli = arc_stimuli(aged, arc, trees[arc.output])
        for output_edge in ("rise", "fall"):
            names = (f"cell_{output_edge}", f"{output_edge}_transition")
            if not any(name in arc.tables for name in names):
                continue
            if not stimuli[output_edge]:
                raise BenchError(f"{aged.name}: {arc_label(arc.key)} has {output_edge} tables, "
                                 f"but no side state gives a {output_edge} of {arc.output}")
            hold = HOLD_LEVELS.get(arc.timing_type, {}).get(output_edge)
            for number, (slew, load) in enumerate(points):
                delays, transitions = [], []
                for cell in [aged] + site_cells:
                    other = cell.arc(arc.key)
                    if other is None:
                        continue
                    if names[0] in other.tables:
                        delays.append(abs(other.tables[names[0]].at(slew, load)))
                    if names[1] in other.tables:
                        transitions.append(other.tables[names[1]].at(slew, load))
                for state, input_edge in stimuli[output_edge]:
                    ramp = _ramp(slew, input_edge, library)
                    if arc.timing_type == "three_state_disable":
                        window = RAMP_START + ramp + DISABLE_AFTER
                    else:
                        window = RAMP_START + ramp + WINDOW_SPAN * library.time_scale \
                            * (max(delays, default=0.0) + max(transitions, default=0.0))
                    cases.append(Case(f"c{len(cases)}", arc.output, arc.related, output_edge,
                                      input_edge, state, number, slew, load,
                                      max(window, WINDOW_LEAST), arc.timing_type, arc.when,
                                      hold))
    return cases


def leakage_cases(aged):
    return [LeakageCase(f"l{number}", when, when_state(when, aged.inputs))
            for number, when in enumerate(aged.leakage)]


def _ramp(slew, edge, library):
    """Full rail to rail time of an input whose library slew is slew."""
    span = library.thresholds[f"slew_upper_threshold_pct_{edge}"] \
        - library.thresholds[f"slew_lower_threshold_pct_{edge}"]
    return slew * library.time_scale * library.slew_derate / span


def _pulse(source, low, high, start, ramp):
    # Width and period are far past any window, so the edge happens once.
    return f"alter @{source}[pulse] = [ {low!r} {high!r} {start!r} {ramp!r} {ramp!r} 1 2 ]"


def wave_path(deck, case):
    """Waveform file of one disable case, beside its deck."""
    return Path(deck).parent / f"{Path(deck).stem}_{case.key}.txt"


def _hold_names(output):
    output = output.lower()
    return f"vhold_{output}", f"vgate_{output}"


def write_deck(path, corner, aged, site, subcircuit_name, ports, subcircuit, cases,
               leaks, library, points):
    """One deck that runs every transient and leakage state of one site."""
    vdd = corner.vdd
    lines = [f"* envelope bench: {aged.name} site {site.name}",
             f".include {corner.header}",
             "", subcircuit.rstrip(), "",
             " ".join(["Xcell"] + ports + [subcircuit_name])]

    # sources and loads
    sources = {}
    for port in ports:
        if port in aged.supplies:
            sources[port] = f"vsup_{port}".lower()
            lines.append(f"{sources[port]} {port} 0 {aged.supplies[port] * vdd!r}")
        elif port in aged.inputs:
            sources[port] = f"vin_{port}".lower()
            lines.append(f"{sources[port]} {port} 0 pulse(0 0 0 1p 1p 1 2)")
        elif port in aged.functions:
            lines.append(f"cload_{port} {port} 0 {points[0][1] * library.capacity_scale!r}".lower())
        else:
            raise BenchError(f"port {port} of {aged.name} is neither a pin nor a pg_pin "
                             "of the aged cell")
    missing = [pin for pin in aged.inputs + list(aged.functions) if pin not in ports]
    if missing:
        raise BenchError(f"pins {missing} of {aged.name} are not ports of its subcircuit")

    # hold branch of each three-state output, open unless a case closes it
    held = sorted(aged.three_states)
    for output in held:
        hold, gate = _hold_names(output)
        lines += [f"{hold} {hold}_node 0 0",
                  f"{gate} {gate}_node 0 pulse(0 0 0 1p 1p 1 2)",
                  f"s{hold} {output} {hold}_node {gate}_node 0 holdswitch".lower()]
    if held:
        lines.append(f".model holdswitch sw vt=0.5 vh=0 ron={SWITCH_ON!r} roff={SWITCH_OFF!r}")

    lines += ["", ".control", "set num_threads=1"]
    disables = any(case.timing_type == "three_state_disable" for case in cases)
    if disables:
        lines += ["set wr_singlescale", "set wr_vecnames"]
    # a load site's R takes part of the held output's current, which is not the driver's
    if disables and site.kind == "load":
        lines.append(f"save all {LOAD_CURRENT}")
    thresholds = library.thresholds
    for case in cases:
        ramp = _ramp(case.slew, case.input_edge, library)
        for pin in aged.inputs:
            if pin == case.related:
                low, high = (0.0, vdd) if case.input_edge == "rise" else (vdd, 0.0)
                lines.append(_pulse(sources[pin], low, high, RAMP_START, ramp))
            else:
                level = vdd if case.state.get(pin, False) else 0.0
                lines.append(_pulse(sources[pin], level, level, RAMP_START, ramp))
        for output in held:
            hold, gate = _hold_names(output)
            if output != case.output or case.hold is None:
                lines.append(_pulse(gate, 0.0, 0.0, HOLD_RELEASE, 1e-12))
                continue
            lines.append(f"alter {hold} dc = {case.hold * vdd!r}")
            opened = 0.0 if case.timing_type == "three_state_enable" else 1.0
            lines.append(_pulse(gate, 1.0, opened, HOLD_RELEASE, 1e-12))
        lines.append(f"alter cload_{case.output.lower()} = {case.load * library.capacity_scale!r}")
        step = case.window / WINDOW_STEPS
        lines.append(f"tran {step!r} {case.window!r} 0 {step!r}")

        if case.timing_type == "three_state_disable":
            hold, _ = _hold_names(case.output)
            extra = f" {LOAD_CURRENT}" if site.kind == "load" else ""
            lines.append(f"wrdata {wave_path(path, case).name} v({case.related.lower()}) i({hold}){extra}")
            lines.append("destroy all")
            continue
        crossing = f"{case.input_edge}=1"
        lines.append(f"meas tran {case.key}_in when v({case.related})="
                     f"{thresholds[f'input_threshold_pct_{case.input_edge}'] * vdd!r} {crossing}")
        edge = case.output_edge
        for label, name in (("mid", f"output_threshold_pct_{edge}"),
                            ("lower", f"slew_lower_threshold_pct_{edge}"),
                            ("upper", f"slew_upper_threshold_pct_{edge}")):
            lines.append(f"meas tran {case.key}_{label} when v({case.output})="
                         f"{thresholds[name] * vdd!r} {edge}=1")
        # The last time point can land a hair before the stop time.
        lines.append(f"meas tran {case.key}_end find v({case.output}) at={case.window - step!r}")
        lines.append(f"meas tran {case.key}_late find v({case.output}) at={0.9 * case.window!r}")
        if case.timing_type == "three_state_enable":
            lines.append(f"meas tran {case.key}_start find v({case.output}) at={RAMP_START!r}")
        lines.append("destroy all")

    lines.append(f"option gmin={LEAKAGE_GMIN!r}")
    for output in held:
        lines.append(_pulse(_hold_names(output)[1], 0.0, 0.0, HOLD_RELEASE, 1e-12))
    for leak in leaks:
        for pin in aged.inputs:
            level = vdd if leak.state[pin] else 0.0
            lines.append(_pulse(sources[pin], level, level, RAMP_START, 1e-12))
        lines.append("op")
        terms = " + ".join(f"v({port})*i({source})" for port, source in sources.items())
        lines.append(f"let {leak.key}_power = -({terms})")
        lines.append(f"print {leak.key}_power")
        lines.append("destroy all")
    lines += [f"echo {DONE_MARK}", ".endc", ".end", ""]
    Path(path).write_text("\n".join(lines))


# ---------------------------------------------------------------- runs
@dataclass
class SiteRun:
    site: Site
    deck: Path
    log: Path
    arcs: dict = field(default_factory=dict)
    leakage: dict = field(default_factory=dict)
    failures: list = field(default_factory=list)
    kept: Path | None = None        # readings taken from an earlier run


def describe(case, library):
    state = ", ".join(f"{pin}={int(level)}" for pin, level in sorted(case.state.items()))
    kind = "" if case.timing_type == "combinational" else f" {case.timing_type}"
    return (f"point {case.point} (slew {case.slew * library.time_scale / 1e-9:.6g} ns, "
            f"load {case.load * library.capacity_scale / 1e-12:.6g} pF) "
            f"{case.related} {case.input_edge} to {case.output} {case.output_edge}{kind}"
            + (f" with {state}" if state else ""))


def disable_times(path, related, hold, vdd, threshold, load=False):
    """Delay and transition of one disable edge, and the enabled current.

    The driver's current into the held output is divided by its value at the
    start of the edge, so the share carries the sign and starts at 1. With a
    load site, the current that its R takes from the output is added back.
    """
    if load:
        time, edge, current, resistor = read_wave(path, [f"v({related})", f"i({hold})", LOAD_CURRENT])
        current = current + resistor
    else:
        time, edge, current = read_wave(path, [f"v({related})", f"i({hold})"])
    enabled = float(np.interp(RAMP_START, time, current))
    if enabled == 0 or abs(current[0] - enabled) > STEADY_SHARE * abs(enabled):
        raise BenchError(f"{path}: enabled current {enabled:.4g} A is zero or not steady "
                         "before the edge")
    share = current / enabled
    start = crossing(time, edge, threshold * vdd, 0.0)
    if start is None:
        raise BenchError(f"{path}: {related} never crosses {threshold:.0%} of Vdd")
    released = crossing(time, share, CURRENT_SHARE, RAMP_START)
    if released is None:
        raise BenchError(f"{path}: the current share never falls through {CURRENT_SHARE}")
    upper = crossing(time, share, RELEASE_UPPER, RAMP_START)
    lower = None if upper is None else crossing(time, share, RELEASE_LOWER, upper)
    if lower is None:
        raise BenchError(f"{path}: the current share never falls from {RELEASE_UPPER} "
                         f"through {RELEASE_LOWER}")
    late = share[time >= time[-1] * (1 - SETTLE_SPAN)]
    if abs(share[-1]) >= CURRENT_SHARE or late.max() - late.min() > SETTLE_DRIFT:
        raise BenchError(f"{path}: current share not settled, {share[-1]:.4g} at the end of "
                         f"the window, {late.max() - late.min():.4g} change over its last "
                         f"{SETTLE_SPAN:.0%}")
    return released - start, lower - upper, enabled


def case_values(case, reading, deck, library, vdd, load=False):
    """Delay and transition of one case in seconds; `load` marks a load site's deck."""
    if case.timing_type == "three_state_disable":
        threshold = library.thresholds[f"input_threshold_pct_{case.input_edge}"]
        delay, transition, _ = disable_times(wave_path(deck, case), case.related.lower(),
                                             _hold_names(case.output)[0], vdd, threshold, load)
        return delay, transition

    start = reading(f"{case.key}_in")
    delay = reading(f"{case.key}_mid") - start
    lower, upper = reading(f"{case.key}_lower"), reading(f"{case.key}_upper")
    transition = (upper - lower if case.output_edge == "rise" else lower - upper) \
        / library.slew_derate
    end, late = reading(f"{case.key}_end"), reading(f"{case.key}_late")
    rail = vdd if case.output_edge == "rise" else 0.0
    if abs(end - rail) > SETTLE_SHARE * vdd or abs(end - late) > DRIFT_SHARE * vdd:
        raise BenchError(f"output not settled, {late:.4g} V at 0.9 of the window and "
                         f"{end:.4g} V at its end ({case.window:.4g} s)")
    if case.timing_type == "three_state_enable":
        level = reading(f"{case.key}_start")
        if abs(level - case.hold * vdd) > START_SHARE * vdd:
            raise BenchError(f"output at {level:.4g} V, not at {case.hold * vdd:.4g} V, "
                             "when the enable edge starts")
    return delay, transition


def run_site(run, cases, leaks, library, vdd):
    """One ngspice process for every case of one site; readings in SI units."""
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    for case in cases:
        if case.timing_type == "three_state_disable":
            wave_path(run.deck, case).unlink(missing_ok=True)
    try:
        with open(run.log, "w") as log:
            # A .spiceinit in the folder or the home directory would change the deck.
            result = subprocess.run(["ngspice", "-n", "-b", run.deck.name], cwd=run.deck.parent,
                                    stdout=log, stderr=subprocess.STDOUT, env=environment)
    except FileNotFoundError:
        run.failures.append("ngspice is not on PATH")
        return run
    text = run.log.read_text(errors="replace")
    if result.returncode != 0:
        run.failures.append(f"ngspice exited with {result.returncode}")
    faults = [line.strip() for line in text.splitlines() if LOG_FAULTS.search(line)]
    run.failures += [f"ngspice: {line}" for line in faults]
    if DONE_MARK not in text:
        run.failures.append("ngspice stopped before the end of the deck")

    readings = {}
    for line in text.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if match:
            readings[match.group(1).lower()] = match.group(2)

    def reading(name):
        if name not in readings:
            raise BenchError(f"no reading {name}")
        return to_number(readings[name], f"reading {name}")

    for case in cases:
        try:
            delay, transition = case_values(case, reading, run.deck, library, vdd,
                                            run.site.kind == "load")
        except BenchError as error:
            run.failures.append(f"{describe(case, library)}: {error}")
            continue
        for table_name, value in ((f"cell_{case.output_edge}", delay),
                                  (f"{case.output_edge}_transition", transition)):
            key = (case.arc, table_name, case.point)
            run.arcs[key] = max(run.arcs.get(key, -math.inf), value)
    for leak in leaks:
        try:
            run.leakage[leak.when] = reading(f"{leak.key}_power")
        except BenchError as error:
            run.failures.append(f"leakage when {leak.when}: {error}")
    return run


def run_sites(runs, cases, leaks, library, vdd, jobs, header=None, kept=None):
    """Every deck, each in its own ngspice; with a header and a folder, a deck
    whose readings are kept there from an earlier run is not run again."""
    def one(run):
        if kept is None:
            return run_site(run, cases, leaks, library, vdd)
        return kept_run(run, cases, leaks, library, vdd, header, kept)

    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, min(jobs, len(runs)))) as pool:
        futures = [pool.submit(one, run) for run in runs]
        return [future.result() for future in futures]


# ---------------------------------------------------------------- reuse
def run_key(deck, header, library, vdd):
    """Hash of what a deck's readings depend on: its text, the model header's
    content and the thresholds that turn crossings into delays."""
    digest = hashlib.sha256()
    digest.update(Path(deck).read_text().replace(str(header), "HEADER").encode())
    digest.update(Path(header).read_bytes())
    digest.update(json.dumps([library.thresholds, library.slew_derate, library.time_scale, vdd],
                             sort_keys=True).encode())
    return digest.hexdigest()[:24]


def kept_run(run, cases, leaks, library, vdd, header, kept):
    """Readings of one deck, from the folder where an earlier run of the same deck
    left them, or from ngspice; a run with a failure is never kept."""
    path = Path(kept) / f"{run_key(run.deck, header, library, vdd)}.json"
    if path.is_file():
        try:
            content = json.loads(path.read_text())
            run.arcs = {(tuple(item["arc"]), item["table"], int(item["point"])): float(item["value"])
                        for item in content["arcs"]}
            run.leakage = {when: float(value) for when, value in content["leakage"].items()}
        except (OSError, ValueError, KeyError, TypeError, AttributeError) as error:
            raise BenchError(f"{path} cannot be read ({error}); remove it to run the deck again") from None
        run.kept = path
        return run
    run = run_site(run, cases, leaks, library, vdd)
    if not run.failures:
        path.parent.mkdir(parents=True, exist_ok=True)
        partial = path.with_suffix(".partial")
        partial.write_text(json.dumps({
            "deck": str(run.deck),
            "arcs": [{"arc": list(key[0]), "table": key[1], "point": key[2], "value": value}
                     for key, value in run.arcs.items()],
            "leakage": run.leakage}, indent=1) + "\n")
        partial.replace(path)
    return run


# ---------------------------------------------------------------- comparison
def largest_over_sites(values):
    """Largest value and the site that gave it, from {site: value}."""
    site = max(values, key=lambda name: values[name])
    return values[site], site


def smallest_over_sites(values):
    """Smallest value and the site (or fresh) that gave it, from {site: value}."""
    site = min(values, key=lambda name: values[name])
    return values[site], site


def compare_early(early, aged, runs, points, library, limits):
    """Items of the early tables against the smallest over the site runs and the
    fresh run; `runs` holds the fresh run too."""
    time = library.time_scale
    share, floor = limits["arc_error_pct"] / 100, limits["arc_error_ps"] * 1e-12
    expected = {arc.key: sorted(arc.tables) for arc in aged.arcs}
    found = {arc.key: sorted(arc.tables) for arc in early.arcs}
    if found != expected:
        differ = sorted(arc_label(key) for key in set(found) | set(expected)
                        if found.get(key) != expected.get(key))
        raise BenchError(f"early cell {early.name} and the aged cell differ in the tables of {differ}")
    items = []
    for arc in early.arcs:
        label = arc_label(arc.key)
        for table_name, table in arc.tables.items():
            for number, (slew, load) in enumerate(points):
                key = (arc.key, table_name, number)
                missing = [run.site.name for run in runs if key not in run.arcs]
                if missing:
                    raise BenchError(f"no simulated {table_name} of {label} at point {number} for {missing}")
                least, site = smallest_over_sites({run.site.name: run.arcs[key] for run in runs})
                value = table.at(slew, load) * time
                items.append({"cell": early.name, "table": table_name, "pin": arc.output,
                              "related_pin": arc.related, "timing_type": arc.timing_type,
                              "when": arc.when, "slew_ns": slew * time / 1e-9,
                              "load_pf": load * library.capacity_scale / 1e-12,
                              "table_value": value / 1e-9, "simulated": least / 1e-9,
                              "ratio": error_ratio(value, least, share, floor), "site": site})
    return items


def compare(aged, site_cells, runs, points, library, limits, leakage_limits):
    """Items of the detail file and the four ratios."""
    time, power = library.time_scale, library.power_scale
    arc_share, arc_floor = limits["arc_error_pct"] / 100, limits["arc_error_ps"] * 1e-12
    leak_share, leak_floor = leakage_limits["leakage_pct"] / 100, leakage_limits["leakage_nw"] * 1e-9
    by_site = dict(zip((run.site.name for run in runs), site_cells))
    arcs, leakage, counts = [], [], []

    for cell in site_cells:
        extra = {arc.key for arc in cell.arcs} - {arc.key for arc in aged.arcs}
        if extra:
            raise BenchError(f"site cell {cell.name} has arcs "
                             f"{sorted(arc_label(key) for key in extra)} that the aged cell has not")

    for arc in aged.arcs:
        label = arc_label(arc.key)
        for table_name, table in arc.tables.items():
            compared = {aged.name: 0}
            for number, (slew, load) in enumerate(points):
                key = (arc.key, table_name, number)
                missing = [run.site.name for run in runs if key not in run.arcs]
                if missing:
                    raise BenchError(f"no simulated {table_name} of {label} "
                                     f"at point {number} for sites {missing}")
                simulated = {run.site.name: run.arcs[key] for run in runs}
                largest, site = largest_over_sites(simulated)
                value = table.at(slew, load) * time
                sites = {}
                for name, own in simulated.items():
                    site_arc = by_site[name].arc(arc.key)
                    if site_arc is None or table_name not in site_arc.tables:
                        raise BenchError(f"site cell {by_site[name].name} has no {table_name} "
                                         f"of {label}")
                    site_value = site_arc.tables[table_name].at(slew, load) * time
                    sites[name] = {"simulated": own / 1e-9, "table": site_value / 1e-9,
                                   "ratio": error_ratio(site_value, own, arc_share, arc_floor)}
                    compared[by_site[name].name] = compared.get(by_site[name].name, 0) + 1
                compared[aged.name] += 1
                arcs.append({"cell": aged.name, "table": table_name, "pin": arc.output,
                             "related_pin": arc.related, "timing_type": arc.timing_type,
                             "when": arc.when, "slew_ns": slew * time / 1e-9,
                             "load_pf": load * library.capacity_scale / 1e-12,
                             "table_value": value / 1e-9, "simulated": largest / 1e-9,
                             "ratio": error_ratio(value, largest, arc_share, arc_floor),
                             "site": site, "sites": sites})
            counts += [(count, f"{name} {table_name} of {label}")
                       for name, count in compared.items()]

    for when, table_value in aged.leakage.items():
        simulated = {run.site.name: run.leakage[when] for run in runs}
        largest, site = largest_over_sites(simulated)
        value = table_value * power
        sites = {}
        for name, own in simulated.items():
            if when not in by_site[name].leakage:
                raise BenchError(f"site cell {by_site[name].name} has no leakage state {when}")
            site_value = by_site[name].leakage[when] * power
            sites[name] = {"simulated": own / 1e-9, "table": site_value / 1e-9,
                           "ratio": error_ratio(site_value, own, leak_share, leak_floor)}
        leakage.append({"cell": aged.name, "table": "leakage_power", "when": when,
                        "table_value": value / 1e-9, "simulated": largest / 1e-9,
                        "ratio": error_ratio(value, largest, leak_share, leak_floor),
                        "site": site, "sites": sites})
    for cell in site_cells:
        extra = set(cell.leakage) - set(aged.leakage)
        if extra:
            raise BenchError(f"site cell {cell.name} has leakage states {sorted(extra)} "
                             "that the aged cell has not")
    return arcs, leakage, min(counts, default=(0, "no timing table"))


def _worst_aged(items):
    return max(items, key=lambda item: item["ratio"], default=None)


def _worst_site(items):
    pairs = [(item, name) for item in items for name in item["sites"]]
    return max(pairs, key=lambda pair: pair[0]["sites"][pair[1]]["ratio"], default=(None, None))


def _where(item):
    if item["table"] == "leakage_power":
        return f"{item['cell']} leakage when {item['when']}", "nW"
    label = arc_label((item["pin"], item["related_pin"], item["timing_type"], item["when"]))
    return (f"{item['cell']} {item['table']} of {label} "
            f"at slew {item['slew_ns']:.6g} ns, load {item['load_pf']:.6g} pF"), "ns"


def worst_lines(arcs, leakage):
    lines = []
    for figure, items in (("arc_error_ratio", arcs), ("leakage_error_ratio", leakage)):
        item = _worst_aged(items)
        if item is None:
            lines.append(f"worst {figure}: nothing compared")
            continue
        where, unit = _where(item)
        lines.append(f"worst {figure} {item['ratio']:.4g}: {where}: table {item['table_value']:.6g} "
                     f"{unit}, simulated {item['simulated']:.6g} {unit} (largest at {item['site']})")
    for figure, items in (("site_arc_error_ratio", arcs), ("site_leakage_error_ratio", leakage)):
        item, name = _worst_site(items)
        if item is None:
            lines.append(f"worst {figure}: nothing compared")
            continue
        where, unit = _where(item)
        own = item["sites"][name]
        lines.append(f"worst {figure} {own['ratio']:.4g}: site {name}, {where}: table "
                     f"{own['table']:.6g} {unit}, simulated {own['simulated']:.6g} {unit}")
    return lines


# ---------------------------------------------------------------- main
def cores():
    return len(os.sched_getaffinity(0))


def bench(cell_name, limits_path, environment, points_wanted=None, jobs=None, libraries=LIBRARIES,
          early_only=False, kept=RUNS_KEPT):
    """Run the bench; returns (figures, failures, detail path). With early_only,
    the figures are those of the early library alone."""
    corner = read_corner(environment)
    limits = read_settings(limits_path, "limits", ["arc_error_pct", "arc_error_ps"])
    envelope = read_settings(CHECKS_FILE, "envelope",
                             ["leakage_pct", "leakage_nw", "points", "seed"])
    for key in ("points", "seed"):
        if not float(envelope[key]).is_integer():
            raise BenchError(f"{CHECKS_FILE} [envelope] {key} is not a whole number")
    sites = read_sites(SITES_FILE, cell_name)
    i0, i0_vdd = read_i0(I0_FILE)
    resistance = breakdown_resistance(i0_vdd, i0, corner.years, corner.gr)

    # libraries
    aged_library = load_library(Path(libraries) / AGED_LIBRARY.format(corner=corner.name))
    site_library = load_library(Path(libraries) / SITE_LIBRARY.format(corner=corner.name))
    early_library = load_library(Path(libraries) / EARLY_LIBRARY.format(corner=corner.name))
    for library in (aged_library, site_library, early_library):
        if library.voltage is not None and not math.isclose(library.voltage, corner.vdd):
            raise BenchError(f"{library.path} is at {library.voltage} V, the corner at {corner.vdd} V")
        if library.temperature is not None and not math.isclose(library.temperature, corner.temp):
            raise BenchError(f"{library.path} is at {library.temperature} C, "
                             f"the corner at {corner.temp} C")
    for name in ("time_scale", "capacity_scale", "power_scale", "thresholds", "slew_derate"):
        for library in (site_library, early_library):
            if getattr(aged_library, name) != getattr(library, name):
                raise BenchError(f"{aged_library.path} and {library.path} differ in {name}")
    aged = read_cell(aged_library, cell_name)
    early = read_cell(early_library, cell_name)
    site_cells = [read_cell(site_library, f"{cell_name}__sbd_{site.name}") for site in sites]
    index_1, index_2 = common_grid([aged, early] + site_cells)

    # points and cases
    # the points come from the bench's own seed, never signoff's sample seed
    seed = envelope["seed"]
    count = envelope["points"] if points_wanted is None else points_wanted
    points = choose_points(index_1, index_2, count, seed)
    # intervals where a table once missed, compared on every run after the drawn points
    fixed = place_fixed(index_1, index_2, fixed_points(CHECKS_FILE, "envelope", cell_name),
                        aged_library.time_scale, aged_library.capacity_scale)
    points += fixed
    cases = transient_cases(aged, site_cells, points, aged_library)
    leaks = leakage_cases(aged)

    # decks, one a site and one of the fresh cell
    corner.folder.mkdir(parents=True, exist_ok=True)
    netlist_text = read_netlist(corner.netlist)
    runs = []
    for site, site_cell in zip(sites, site_cells):
        subcircuit_name = f"{cell_name}__bench_{site.name}"
        ports, subcircuit = site_subcircuit(netlist_text, cell_name, subcircuit_name,
                                            site.gate, site.terminal, resistance,
                                            load_enable(aged, site))
        deck = corner.folder / f"{site_cell.name}.sp"
        write_deck(deck, corner, aged, site, subcircuit_name, ports, subcircuit, cases, leaks,
                   aged_library, points)
        runs.append(SiteRun(site, deck, deck.with_suffix(".log")))
    fresh_site = Site(FRESH, FRESH, "", "")
    ports, subcircuit = site_subcircuit(netlist_text, cell_name, f"{cell_name}__bench_fresh",
                                        None, None, None)
    deck = corner.folder / f"{cell_name}__fresh.sp"
    write_deck(deck, corner, aged, fresh_site, f"{cell_name}__bench_fresh", ports, subcircuit, cases,
               leaks, aged_library, points)
    runs.append(SiteRun(fresh_site, deck, deck.with_suffix(".log")))

    runs = run_sites(runs, cases, leaks, aged_library, corner.vdd, jobs or cores(), corner.header, kept)
    failures = [f"site {run.site.name}: {failure}; deck {run.deck}; log {run.log}"
                for run in runs for failure in run.failures]
    if failures:
        return None, failures, None
    site_runs, fresh = runs[:-1], runs[-1]

    early_items = compare_early(early, aged, runs, points, aged_library, limits)
    per_table = collections.Counter((item["pin"], item["related_pin"], item["timing_type"], item["when"],
                                     item["table"]) for item in early_items)
    early_least = min(per_table.values(), default=0)
    kept_from = {run.site.name: str(run.kept) for run in runs if run.kept}
    run_files = {run.site.name: {"deck": str(run.deck), "log": str(run.log)} for run in runs}
    common = {"cell": cell_name, "corner": corner.name, "resistance_ohm": resistance,
              "i0": i0, "i0_vdd": i0_vdd, "seed": seed, "fixed_points": len(fixed),
              "points": [{"slew_ns": slew * aged_library.time_scale / 1e-9,
                          "load_pf": load * aged_library.capacity_scale / 1e-12} for slew, load in points],
              "decks": run_files, "kept": kept_from}
    tail = [f"resistance_ohm {resistance:.7g}: I0 {i0:.7g} A at {i0_vdd:.7g} V, "
            f"{corner.years:.7g} years, growth rate {corner.gr:.7g} per second"]
    if kept_from:
        tail.append(f"readings of {', '.join(kept_from)} kept from an earlier run of the same decks "
                    f"in {kept}")

    if early_only:
        figures = {"early_error_ratio": max((item["ratio"] for item in early_items), default=0.0),
                   "points":            early_least}
        detail = corner.folder / EARLY_DETAIL
        detail.write_text(json.dumps({**common, "figures": figures, "early": early_items}, indent=1) + "\n")
        return figures, early_lines(early_items) + [f"least points {early_least}"] + tail, detail

    arcs, leakage, (least, fewest) = compare(aged, site_cells, site_runs, points, aged_library,
                                             limits, envelope)
    figures = {
        "arc_error_ratio":          max((item["ratio"] for item in arcs), default=0.0),
        "leakage_error_ratio":      max((item["ratio"] for item in leakage), default=0.0),
        "site_arc_error_ratio":     max((own["ratio"] for item in arcs
                                         for own in item["sites"].values()), default=0.0),
        "site_leakage_error_ratio": max((own["ratio"] for item in leakage
                                         for own in item["sites"].values()), default=0.0),
        "early_error_ratio":        max((item["ratio"] for item in early_items), default=0.0),
        "points":                   min(least, early_least),
        "resistance_ohm":           resistance,
    }
    detail = corner.folder / DETAIL_FILE
    detail.write_text(json.dumps({**common, "figures": figures, "arcs": arcs, "leakage": leakage,
                                  "early": early_items}, indent=1) + "\n")
    lines = worst_lines(arcs, leakage) + early_lines(early_items)
    lines.append(f"least points {least}: {fewest}")
    return figures, lines + tail, detail


def early_lines(items):
    item = _worst_aged(items)
    if item is None:
        return ["worst early_error_ratio: nothing compared"]
    where, unit = _where(item)
    return [f"worst early_error_ratio {item['ratio']:.4g}: {where}: early table {item['table_value']:.6g} "
            f"{unit}, simulated {item['simulated']:.6g} {unit} (smallest at {item['site']})"]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m pidra.checks.envelope_bench",
                                     description="aged and early tables against direct ngspice runs")
    parser.add_argument("--cell", required=True, help="kit name of the cell")
    parser.add_argument("--limits", required=True, help="TOML file with a [limits] table")
    parser.add_argument("--points", type=int, help="points per table instead of config/checks.toml")
    parser.add_argument("--jobs", type=int, help="ngspice processes at once, at most the CPU count")
    parser.add_argument("--libraries", default=str(LIBRARIES),
                        help="folder of CORNER.lib, CORNER_early.lib and sites/CORNER.lib "
                             "(default %(default)s)")
    parser.add_argument("--early", action="store_true",
                        help="print the early library's figures alone")
    args = parser.parse_args(argv)
    jobs = min(args.jobs or cores(), cores())

    try:
        result = bench(args.cell, args.limits, os.environ, args.points, jobs, args.libraries, args.early)
    except (BenchError, TableError) as error:
        print(f"envelope_bench: {error}", file=sys.stderr)
        return 1
    return report("envelope_bench", *result)


if __name__ == "__main__":
    sys.exit(main())
