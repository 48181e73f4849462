#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# transient.py : transient time per cell and session memory
# ----------------------------------------------------------------------------
import itertools
import json
import multiprocessing
import os
import statistics
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from pidra import flow, kit, measure, memory, netlist, session    # noqa: E402
from pidra.logic import when                              # noqa: E402

# architecture.md section 8: one session stays under 300 MB after 1,000 transients
MEMORY_LIMIT_MB    = memory.LIMIT_MB
MEMORY_TRANSIENTS  = 1000
MEMORY_CELL        = "sky130_fd_sc_hd__inv_4"

REPLACED_STEPS     = 2000       # step rule before issue 8: the window over this
PROBE_SETTLE       = 20e-9      # s, after the ramp, long enough for buf_8 at 5.3 ns and 5.3 pF
PROBE_DOUBLINGS    = 2
REPEATS            = 3
WORKERS            = 2          # ngspice sessions at once


class BenchError(RuntimeError):
    pass


# ============================================================================
# memory
# ============================================================================
def resident_mb(key="VmRSS"):
    try:
        return memory.resident_mb(key=key)
    except memory.ResidentError as error:
        raise BenchError(str(error)) from None


def check_memory(megabytes, limit=MEMORY_LIMIT_MB):
    try:
        memory.check(megabytes, f"session after {MEMORY_TRANSIENTS} transients", limit)
    except memory.ResidentError as error:
        raise BenchError(str(error)) from None


# ============================================================================
# sessions
# ============================================================================
def _job(build, cell, spec, method, folder):
    run_dir = build / "run" / folder
    run_dir.mkdir(parents=True, exist_ok=True)
    return session.Job(cell=cell, spec=spec, method=method,
                       netlist=build / "netlists" / f"{cell}.sp",
                       run_dir=run_dir, record=run_dir / "record.json")


def _open(job):
    subckt = netlist.read_subckt(job.cell, job.netlist)
    deck = session.write_deck(job, job.netlist.resolve(), job.cell, subckt.ports)
    return session.Bench(job, deck, job.run_dir / "ngspice.log")


def _arc_edges(bench):
    result = []
    for pin in bench.spec["inputs"]:
        if pin != bench.spec.get("three_state"):
            result += session.edges(bench.function, pin)
    if not result:
        raise BenchError(f"{bench.job.cell}: no input edge moves the output")
    return result


def _label(edge):
    return f"{edge.pin} {edge.direction} side {when(edge.side) or '-'}"


def _window(bench, slew, settle):
    method = bench.job.method["transient"]
    return method["start"] + slew / method["ramp_share"] + settle


def _probe(bench, edge, slew, load, final_level, point):
    settle = PROBE_SETTLE
    for attempt in range(PROBE_DOUBLINGS + 1):
        waves = session.transient(bench, edge, slew, load, settle, None, point)
        try:
            delay, transition = session.measure_edge(bench, waves, edge, final_level, None)[:2]
            return delay, transition, settle
        except measure.MeasureError as error:
            if attempt == PROBE_DOUBLINGS:
                bench.fail(point, f"probe: {error} with a window of "
                                  f"{_window(bench, slew, settle) * 1e9:.4g} ns")
            settle *= 2


def cell_timing(build, cell):
    """Longest window of the cell at its largest slew and load, timed."""
    build = Path(build)
    spec = flow.load_toml("cells.toml")["cells"][cell]
    method = flow.load_toml("method.toml")
    factor = method["transient"]["settle_factor"]
    slew, load = max(spec["slews"]) * 1e-9, max(spec["loads"]) * 1e-12

    began = time.perf_counter()
    bench = _open(_job(build, cell, spec, method, cell))
    load_seconds = time.perf_counter() - began
    try:
        levels = session.final_levels(bench)

        # probe every edge, keep the longest window
        slowest = None
        for edge in _arc_edges(bench):
            final_level = levels[session.state_after(edge, bench.spec["inputs"])]
            point = f"{_label(edge)} slew {slew * 1e9:.4g} ns load {load * 1e12:.4g} pF"
            delay, transition, probe_settle = _probe(bench, edge, slew, load, final_level, point)
            settle = factor * (abs(delay) + transition)
            if slowest is None or settle > slowest[1]:
                slowest = (edge, settle, final_level, point, delay, transition, probe_settle)
        edge, settle, final_level, point, delay, transition, probe_settle = slowest

        # timed runs at that window under the replaced and the current step rule,
        # alternating, each against ngspice's own analysis time of the same run
        rules = {"replaced": REPLACED_STEPS, "current": method["transient"]["steps"]}
        for attempt in range(2):
            timings = {rule: {"wall": [], "analysis": [], "points": []} for rule in rules}
            settled = True
            for _ in range(REPEATS):
                for rule, steps in rules.items():
                    bench.job.method["transient"]["steps"] = steps
                    analysed = bench.spice.analysis_seconds()
                    began = time.perf_counter()
                    waves = session.transient(bench, edge, slew, load, settle, None, point, fixed=False)
                    timings[rule]["wall"].append(time.perf_counter() - began)
                    timings[rule]["analysis"].append(bench.spice.analysis_seconds() - analysed)
                    timings[rule]["points"].append(len(waves["time"]))
                    try:
                        session.measure_edge(bench, waves, edge, final_level, None)
                    except measure.MeasureError:
                        settled = False
            if settled:
                break
            if attempt == 1:
                bench.fail(point, "output has not settled with the window doubled")
            settle *= 2
        bench.job.method["transient"]["steps"] = rules["current"]
        transients = bench.transients
    finally:
        bench.close()

    medians = {rule: {kind: statistics.median(values) * 1e3 for kind, values in timing.items()
                      if kind != "points"} for rule, timing in timings.items()}
    return {"cell": cell, "edge": _label(edge), "slew_ns": slew * 1e9, "load_pf": load * 1e12,
            "delay_ns": delay * 1e9, "transition_ns": transition * 1e9,
            "probe_settle_ns": probe_settle * 1e9, "settle_ns": settle * 1e9,
            "window_ns": _window(bench, slew, settle) * 1e9,
            "transient_ms": medians["current"]["wall"],
            "analysis_ms": medians["current"]["analysis"],
            "replaced_ms": medians["replaced"]["wall"],
            "replaced_analysis_ms": medians["replaced"]["analysis"],
            "transient_ms_each": [value * 1e3 for value in timings["current"]["wall"]],
            "time_points": max(timings["current"]["points"]),
            "replaced_time_points": max(timings["replaced"]["points"]),
            "model_load_s": load_seconds,
            "session_transients": transients}


def session_memory(build, transients=MEMORY_TRANSIENTS):
    """One fresh inv_4 session cycled over its grid; RSS before and after."""
    build = Path(build)
    spec = flow.load_toml("cells.toml")["cells"][MEMORY_CELL]
    method = flow.load_toml("method.toml")
    settle = method["transient"]["first_settle"]
    before = resident_mb()

    bench = _open(_job(build, MEMORY_CELL, spec, method, "memory"))
    try:
        loaded = resident_mb()
        grid = itertools.cycle(itertools.product(spec["slews"], spec["loads"], _arc_edges(bench)))
        began = time.perf_counter()
        for _ in range(transients):
            slew, load, edge = next(grid)
            point = f"{_label(edge)} slew {slew:.4g} ns load {load:.4g} pF"
            waves = session.transient(bench, edge, slew * 1e-9, load * 1e-12, settle, None, point)
            if len(waves["time"]) < 2:
                bench.fail(point, "transient returned fewer than two time points")
        seconds = time.perf_counter() - began
        after = resident_mb()
        peak = resident_mb(key="VmHWM")
        done = bench.transients
    finally:
        bench.close()

    if done != transients:
        raise BenchError(f"{MEMORY_CELL}: session counted {done} transients, {transients} were run")
    return {"cell": MEMORY_CELL, "transients": done, "settle_ns": settle * 1e9,
            "before_mb": before, "loaded_mb": loaded, "after_mb": after, "peak_mb": peak,
            "seconds": seconds, "limit_mb": MEMORY_LIMIT_MB}


def _pool(workers):
    # one session per process, since libngspice keeps global state
    return multiprocessing.get_context("spawn").Pool(workers, maxtasksperchild=1)


# ============================================================================
# report
# ============================================================================
def machine():
    model = "not listed in /proc/cpuinfo"
    try:
        for line in Path("/proc/cpuinfo").read_text().splitlines():
            if line.startswith("model name"):
                model = line.partition(":")[2].strip()
                break
    except OSError as error:
        raise BenchError(f"/proc/cpuinfo cannot be read: {error}") from None
    return {"nproc": len(os.sched_getaffinity(0)), "cpu": model}


def _table(rows):
    lines = [f"{'cell':<26} {'slew ns':>8} {'load pF':>8} {'window ns':>10} "
             f"{'before ms':>10} {'ngspice':>8} {'after ms':>9} {'ngspice':>8} {'ratio':>6} "
             f"{'points':>7}  edge"]
    for row in rows:
        lines.append(f"{row['cell']:<26} {row['slew_ns']:>8.4g} {row['load_pf']:>8.4g} "
                     f"{row['window_ns']:>10.4g} {row['replaced_ms']:>10.1f} "
                     f"{row['replaced_analysis_ms']:>8.1f} {row['transient_ms']:>9.1f} "
                     f"{row['analysis_ms']:>8.1f} "
                     f"{row['transient_ms'] / row['replaced_analysis_ms']:>6.2f} "
                     f"{row['time_points']:>7d}  {row['edge']}")
    lines.append("before and after: session ms a transient under the replaced step rule (the "
                 "window over 2000) and the current one; ngspice: its own analysis time of the "
                 "same run; ratio: after against ngspice's analysis time before")
    return "\n".join(lines)


def main():
    build = kit.BUILD / "bench"
    cells = list(flow.load_toml("cells.toml")["cells"])
    netlist.stage(cells, build)

    # memory first, since it runs longest
    errors = []
    with _pool(WORKERS) as pool:
        memory_task = pool.apply_async(session_memory, (str(build),))
        cell_tasks = [(cell, pool.apply_async(cell_timing, (str(build), cell))) for cell in cells]
        rows = []
        for cell, task in cell_tasks:
            try:
                rows.append(task.get())
            except Exception as error:
                errors.append(f"{cell}: {error}")
        try:
            memory = memory_task.get()
        except Exception as error:
            memory = None
            errors.append(f"memory: {error}")

    host = machine()
    print(f"machine: {host['nproc']} cores, {host['cpu']}, {WORKERS} sessions at once")
    print(_table(rows))
    if memory:
        print(f"memory of one {memory['cell']} session: {memory['before_mb']:.1f} MB before, "
              f"{memory['loaded_mb']:.1f} MB with the deck loaded, {memory['after_mb']:.1f} MB "
              f"after {memory['transients']} transients (peak {memory['peak_mb']:.1f} MB, "
              f"limit {MEMORY_LIMIT_MB:g} MB)")
        try:
            check_memory(memory["after_mb"])
        except BenchError as error:
            errors.append(str(error))

    path = build / "transient.json"
    path.write_text(json.dumps({"machine": host, "workers": WORKERS, "repeats": REPEATS,
                                "cells": rows, "memory": memory, "errors": errors}, indent=1))
    print(f"wrote {path}")
    for error in errors:
        print(f"bench: {error}", file=sys.stderr)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
