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

from pidra import flow, kit, measure, netlist, session    # noqa: E402
from pidra.logic import when                              # noqa: E402

# architecture.md section 8: one session stays under 300 MB after 1,000 transients
MEMORY_LIMIT_MB    = 300.0
MEMORY_TRANSIENTS  = 1000
MEMORY_CELL        = "sky130_fd_sc_hd__inv_4"

PROBE_SETTLE       = 20e-9      # s, after the ramp, long enough for buf_8 at 5.3 ns and 5.3 pF
PROBE_DOUBLINGS    = 2
REPEATS            = 3
WORKERS            = 2          # ngspice sessions at once
STATUS             = Path("/proc/self/status")


class BenchError(RuntimeError):
    pass


# ============================================================================
# memory reader
# ============================================================================
def resident_mb(text=None, source=STATUS, key="VmRSS"):
    """A kB line of /proc/self/status in MB (10^6 bytes)."""
    if text is None:
        try:
            text = source.read_text()
        except OSError as error:
            raise BenchError(f"{source} cannot be read: {error}") from None
    for number, line in enumerate(text.splitlines(), start=1):
        name, _, value = line.partition(":")
        if name.strip() != key:
            continue
        fields = value.split()
        if len(fields) != 2 or fields[1] != "kB" or not fields[0].isdigit():
            raise BenchError(f"{source}:{number}: {key} is not a count of kB: {line.strip()}")
        return int(fields[0]) * 1024 / 1e6
    raise BenchError(f"{source} has no {key} line")


def check_memory(megabytes, limit=MEMORY_LIMIT_MB):
    if not megabytes < limit:
        raise BenchError(f"session holds {megabytes:.1f} MB after {MEMORY_TRANSIENTS} transients, "
                         f"at or above the {limit:g} MB limit")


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

        # timed runs at that window, doubled once as characterisation does
        for attempt in range(2):
            seconds, points, settled = [], [], True
            for _ in range(REPEATS):
                began = time.perf_counter()
                waves = session.transient(bench, edge, slew, load, settle, None, point)
                seconds.append(time.perf_counter() - began)
                points.append(len(waves["time"]))
                try:
                    session.measure_edge(bench, waves, edge, final_level, None)
                except measure.MeasureError:
                    settled = False
            if settled:
                break
            if attempt == 1:
                bench.fail(point, "output has not settled with the window doubled")
            settle *= 2
        transients = bench.transients
    finally:
        bench.close()

    return {"cell": cell, "edge": _label(edge), "slew_ns": slew * 1e9, "load_pf": load * 1e12,
            "delay_ns": delay * 1e9, "transition_ns": transition * 1e9,
            "probe_settle_ns": probe_settle * 1e9, "settle_ns": settle * 1e9,
            "window_ns": _window(bench, slew, settle) * 1e9,
            "transient_ms": statistics.median(seconds) * 1e3,
            "transient_ms_each": [s * 1e3 for s in seconds],
            "time_points": max(points), "model_load_s": load_seconds,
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


def memory_in_own_process(build, transients=MEMORY_TRANSIENTS):
    """session_memory in a fresh process, so its RSS is the session's alone."""
    netlist.stage([MEMORY_CELL], build)
    with _pool(1) as pool:
        return pool.apply(session_memory, (str(build), transients))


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
             f"{'tran ms':>8} {'points':>7}  edge"]
    for row in rows:
        lines.append(f"{row['cell']:<26} {row['slew_ns']:>8.4g} {row['load_pf']:>8.4g} "
                     f"{row['window_ns']:>10.4g} {row['transient_ms']:>8.1f} "
                     f"{row['time_points']:>7d}  {row['edge']}")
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
