# ----------------------------------------------------------------------------
# ring.py : inv_4 rings, the period timed by OpenSTA against ngspice
# ----------------------------------------------------------------------------
# The cases and figures are those of method section 15. The study case is
# reported beside the ring study's table 1 and gates nothing.
import argparse
import concurrent.futures
import json
import os
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from pidra.checks.envelope_bench import cores, read_corner
from pidra.checks.reader import (BenchError, load_library, read_cell, read_netlist, read_settings,
                                 read_sites, read_wave, report, site_subcircuit, to_number)
from pidra.table import TableError

# ---------------------------------------------------------------- settings
ROOT            = Path(__file__).resolve().parents[2]
CHECKS_FILE     = ROOT / "config" / "checks.toml"
DECK            = ROOT / "decks" / "ring.sp"
SCRIPT          = ROOT / "sta" / "ring.tcl"
SITES_FILE      = Path("config/sites.csv")
SETTINGS        = ["bound_pct", "sdf_ps", "slew_ps", "iterations", "first_cycle", "last_cycle",
                   "cycle_spread", "swing_share", "swing_drift", "window_periods", "max_step_ps",
                   "study_ohms"]
FIRST_SLEW_PS   = 20.0      # input slew the iteration starts from
STA_SECONDS     = 600
SPICE_SECONDS   = 1800
STA_FAULTS      = re.compile(r"warning|error", re.IGNORECASE)
STA_DONE        = "ring.tcl done"
LOG_FAULTS      = re.compile(r"error|abort|too small|singular|not converge", re.IGNORECASE)
DONE_MARK       = "ring deck done"
GATED           = ("fresh", "aged", "site")


def settings(path=CHECKS_FILE):
    values = read_settings(path, "ring", SETTINGS)
    stages = tomllib.loads(Path(path).read_text())["ring"].get("stages")
    if not isinstance(stages, list) or not stages or any(not isinstance(n, int) or n < 3 or n % 2 == 0
                                                          for n in stages):
        raise BenchError(f"{path}: [ring] stages must list odd stage counts of 3 or more")
    if not 1 <= values["first_cycle"] < values["last_cycle"]:
        raise BenchError(f"{path}: [ring] first_cycle must be at least 1 and below last_cycle")
    values["stages"] = stages
    return values


# ---------------------------------------------------------------- rings
@dataclass
class Ring:
    """One ring of one case: the subcircuit and the library cell of each stage."""
    case: str           # fresh, aged, site or study
    site: str           # "" for the fresh ring
    stages: int
    subcircuits: list   # ngspice subcircuit of each stage, stage 1 first
    cells: list         # library cell of each stage, then of the load stage

    @property
    def key(self):
        return f"{self.case}_{self.site}_{self.stages}" if self.site else f"{self.case}_{self.stages}"


def rings(cell, sites, stages, cases):
    """Every ring of the listed cases; `sites` are the cell's declared sites.

    In a one-site ring the stage that drives an input-pin site is timed from
    the load site of that site's far-terminal class, since the site acts on
    the driving net; the study's rings break the cell's own sites alone."""
    result = []
    for count in stages:
        if count < 3:
            raise BenchError(f"a ring of {count} stages has no stage between the broken one and its driver")
        if "fresh" in cases:
            result.append(Ring("fresh", "", count, [cell] * count, [cell] * (count + 1)))
        for site in sites:
            broken = f"{cell}__sbd_{site.name}"
            if "aged" in cases:
                result.append(Ring("aged", site.name, count, [broken] * count, [cell] * (count + 1)))
            for case in ("site", "study"):
                if case not in cases or (case == "study" and site.kind == "load"):
                    continue
                rising, falling = site.load_sites() if site.classes else (None, None)
                if rising != falling:
                    raise BenchError(f"site {site.name} takes {rising} for a rising driver and {falling} "
                                     "for a falling one, and a ring times one cell a stage")
                driver = f"{cell}__sbd_{rising}" if rising else cell
                result.append(Ring(case, site.name, count, [broken] + [cell] * (count - 1),
                                   [broken] + [cell] * (count - 2) + [driver, broken]))
    return result


# ---------------------------------------------------------------- ngspice
def stage_line(name, ports, subcircuit, supplies, node_in, node_out, where):
    """One stage instance: A from node_in, Y to node_out, each pg port at its rail."""
    nets = []
    for port in ports:
        if port == "A":
            nets.append(node_in)
        elif port == "Y":
            nets.append(node_out)
        elif port in supplies:
            nets.append("pwr" if supplies[port] == 1.0 else "0")
        else:
            raise BenchError(f"{where}: port {port} of {subcircuit} is neither A, Y nor a pg_pin")
    return " ".join([name] + nets + [subcircuit])


def write_deck(path, title, header, netlists, ring_list, supplies, vdd, stop, max_step):
    """A deck that runs every ring of the list in one transient and writes node 1
    of each ring to the deck's .txt file.

    `netlists` maps each subcircuit name to its netlist file."""
    texts, includes = {}, []
    for name in sorted({sub for ring in ring_list for sub in ring.subcircuits}):
        if name not in netlists:
            raise BenchError(f"no netlist is given for subcircuit {name}")
        netlist = Path(netlists[name]).resolve()
        if not netlist.is_file():
            raise BenchError(f"no netlist at {netlist}")
        # the text with its own includes, as ngspice reads it
        texts[name] = read_netlist(netlist)
        if f".include {netlist}" not in includes:
            includes.append(f".include {netlist}")
    lines, levels = [], []
    for ring in ring_list:
        lines.append(f"* {ring.key}")
        for stage, sub in enumerate(ring.subcircuits, 1):
            node_in = node(ring, stage)
            node_out = node(ring, stage % ring.stages + 1)
            try:
                ports, _ = site_subcircuit(texts[sub], sub, sub, None, None, None)
            except BenchError as error:
                raise BenchError(f"{netlists[sub]}: {error}") from None
            lines.append(stage_line(f"x{node_in}", ports, sub, supplies, node_in, node_out, netlists[sub]))
            levels.append(f"v({node_in})={0.0 if stage % 2 else vdd!r}")
    text = DECK.read_text().format(title=title, header=header, netlists="\n".join(includes),
                                   vdd=repr(vdd), rings="\n".join(lines), levels=" ".join(levels),
                                   step=repr(max_step), stop=repr(stop), max_step=repr(max_step),
                                   wave=wave_path(path).name, done=DONE_MARK,
                                   vectors=" ".join(f"v({node(ring, 1)})" for ring in ring_list))
    Path(path).write_text(text)
    return path


def node(ring, stage):
    return f"{ring.key}_{stage}".lower()


def wave_path(deck):
    return Path(deck).with_suffix(".txt")


def run_deck(deck, ring_list, seconds=SPICE_SECONDS):
    """ngspice on one deck; time and node 1 of each ring, by ring key."""
    deck = Path(deck)
    log = deck.with_suffix(".log")
    wave_path(deck).unlink(missing_ok=True)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        with open(log, "w") as handle:
            result = subprocess.run(["ngspice", "-n", "-b", deck.name], cwd=deck.parent, stdout=handle,
                                    stderr=subprocess.STDOUT, env=environment, timeout=seconds)
    except FileNotFoundError:
        raise BenchError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"ngspice ran past {seconds} s on {deck}; log {log}") from None
    text = log.read_text(errors="replace")
    faults = [line for line in text.splitlines() if LOG_FAULTS.search(line)]
    if result.returncode != 0 or faults or DONE_MARK not in text:
        reason = faults[0] if faults else (f"exit {result.returncode}" if result.returncode
                                           else "it stopped before the end of the deck")
        raise BenchError(f"ngspice on {deck}: {reason}; log {log}")
    columns = read_wave(wave_path(deck), [f"v({node(ring, 1)})" for ring in ring_list])
    return columns[0], {ring.key: column for ring, column in zip(ring_list, columns[1:])}, log


def rising(time, voltage, level):
    """Times at which the voltage rises through the level, by linear interpolation."""
    below = voltage < level
    steps = np.nonzero(below[:-1] & ~below[1:])[0]
    low, high = voltage[steps], voltage[steps + 1]
    return time[steps] + (level - low) * (time[steps + 1] - time[steps]) / (high - low)


def period(time, voltage, key, vdd, config, deck, log):
    """Mean period over the measured cycles, in seconds.

    Cycle k runs from the k-th to the (k+1)-th rising 50% crossing of node 1.
    Every measured cycle must reach both rails within the share of Vdd, keep its
    swing, and last as long as the others within the spread."""
    first, last = int(config["first_cycle"]), int(config["last_cycle"])
    where = f"deck {deck}, log {log}"
    times = rising(np.asarray(time), np.asarray(voltage), vdd / 2)
    if len(times) < last + 1:
        raise BenchError(f"ring {key} does not oscillate: node 1 rose {len(times)} times within the simulated "
                         f"time, and cycles {first} to {last} need {last + 1}; {where}")
    times = times[first - 1:last + 1]
    lengths = np.diff(times)
    mean = (times[-1] - times[0]) / len(lengths)
    if (lengths.max() - lengths.min()) / mean > config["cycle_spread"]:
        raise BenchError(f"ring {key}: cycles {first} to {last} differ by "
                         f"{(lengths.max() - lengths.min()) / mean:.2%} of the mean period, more than "
                         f"{config['cycle_spread']:.0%}; {where}")
    swings = []
    for number, (begin, end) in enumerate(zip(times, times[1:]), first):
        inside = (time >= begin) & (time <= end)
        high, low = float(np.max(voltage[inside])), float(np.min(voltage[inside]))
        if high < (1 - config["swing_share"]) * vdd or low > config["swing_share"] * vdd:
            raise BenchError(f"ring {key}: cycle {number} swings from {low:.4g} V to {high:.4g} V, short of "
                             f"{config['swing_share']:.0%} of Vdd from either rail; {where}")
        swings.append(high - low)
    if abs(swings[-1] - swings[0]) > config["swing_drift"] * vdd:
        raise BenchError(f"ring {key}: its swing moved from {swings[0]:.4g} V in cycle {first} to "
                         f"{swings[-1]:.4g} V in cycle {last}, more than {config['swing_drift']:.0%} of Vdd; "
                         f"{where}")
    return mean


def longest(periods):
    """Site and period of the longest; the first listed wins a tie."""
    if not periods:
        raise BenchError("no site period to take the longest of")
    best = None
    for site, value in periods.items():
        if best is None or value > best[1]:
            best = (site, value)
    return best


# ---------------------------------------------------------------- OpenSTA
def write_verilog(path, top, cells):
    """The ring opened at stage 1's input: stages 1..N, and one more as the load of out."""
    count = len(cells) - 1
    nets = ["in"] + [f"n{stage}" for stage in range(2, count + 1)] + ["out", "spare"]
    lines = [f"module {top} (in, out);", "  input in;", "  output out;",
             f"  wire {', '.join(nets[1:count] + ['spare'])};"]
    for stage, cell in enumerate(cells, 1):
        lines.append(f"  {cell} u{stage} (.A({nets[stage - 1]}), .Y({nets[stage]}));")
    lines.append("endmodule")
    Path(path).write_text("\n".join(lines) + "\n")
    return path


@dataclass
class Timed:
    """Path delays of one timed ring, in seconds."""
    rise_start: float
    fall_start: float
    slew_rise: float
    slew_fall: float
    steps: int

    @property
    def period(self):
        return self.rise_start + self.fall_start


def run_sta(folder, name, cells, libraries=(), max_libraries=(), min_libraries=(), sdf_write="",
            sdf_read="", config=None):
    """OpenSTA on one opened ring; returns {kind: Timed}, kind max, min or sdf."""
    config = config or settings()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    verilog = write_verilog(folder / f"{name}.v", f"ring_{name}", cells)
    out = folder / f"{name}{'_sdf' if sdf_read else ''}.out"
    log = out.with_suffix(".log")
    environment = dict(os.environ,
                       RING_LIBERTY=" ".join(str(Path(path).resolve()) for path in libraries),
                       RING_LIBERTY_MAX=" ".join(str(Path(path).resolve()) for path in max_libraries),
                       RING_LIBERTY_MIN=" ".join(str(Path(path).resolve()) for path in min_libraries),
                       RING_VERILOG=str(verilog), RING_TOP=f"ring_{name}", RING_LAST=f"u{len(cells) - 1}/Y",
                       RING_SLEW_PS=repr(FIRST_SLEW_PS), RING_TOLERANCE_PS=repr(float(config["slew_ps"])),
                       RING_COUNT=str(int(config["iterations"])), RING_SDF_WRITE=str(sdf_write),
                       RING_SDF_READ=str(sdf_read), RING_OUT=str(out))
    try:
        result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(SCRIPT)], cwd=folder,
                                env=environment, capture_output=True, text=True, timeout=STA_SECONDS)
    except FileNotFoundError:
        raise BenchError("sta is not on PATH") from None
    except subprocess.TimeoutExpired as error:
        log.write_text(_text(error.stdout) + _text(error.stderr))
        raise BenchError(f"sta ran past {STA_SECONDS} s on ring {name}; log {log}") from None
    text = result.stdout + result.stderr
    log.write_text(text)
    faults = [line for line in text.splitlines() if STA_FAULTS.search(line)]
    if result.returncode != 0 or faults or STA_DONE not in text:
        raise BenchError(f"OpenSTA on ring {name}: {faults[0] if faults else 'stopped early'}; log {log}")
    return read_timed(out, name)


def _text(output):
    if isinstance(output, bytes):
        return output.decode(errors="replace")
    return output or ""


def read_timed(path, name):
    """Lines of ring.tcl's results file, each kind once."""
    timed = {}
    try:
        lines = Path(path).read_text().splitlines()
    except FileNotFoundError:
        raise BenchError(f"OpenSTA wrote no results at {path}") from None
    for number, line in enumerate(lines, 1):
        words = line.split()
        where = f"{path} line {number}"
        if not words or words[0] not in ("max", "min", "sdf") or words[0] in timed or len(words) % 2 != 1:
            raise BenchError(f"{where}: cannot read {line!r}")
        fields = dict(zip(words[1::2], words[2::2]))
        if "none" in fields.values():
            raise BenchError(f"{where}: OpenSTA found no path through ring {name}")
        if words[0] == "sdf":
            if set(fields) != {"rise_start", "fall_start"}:
                raise BenchError(f"{where}: cannot read {line!r}")
            timed["sdf"] = Timed(to_number(fields["rise_start"], where) * 1e-12,
                                 to_number(fields["fall_start"], where) * 1e-12, 0.0, 0.0, 0)
            continue
        if set(fields) != {"settled", "steps", "slew_rise", "slew_fall", "rise_start", "fall_start"}:
            raise BenchError(f"{where}: cannot read {line!r}")
        if fields["settled"] != "1":
            raise BenchError(f"ring {name}: the input slew still moved by the tolerance or more after "
                             f"{fields['steps']} steps ({path})")
        timed[words[0]] = Timed(*(to_number(fields[key], where) * 1e-12
                                  for key in ("rise_start", "fall_start", "slew_rise", "slew_fall")),
                                int(to_number(fields["steps"], where)))
    if "max" not in timed and "sdf" not in timed:
        raise BenchError(f"{path} holds no timed path")
    return timed


# ---------------------------------------------------------------- comparison
def error_share(timed, simulated, bound_pct):
    """Timed period against the simulated one, as a share of the bound."""
    if simulated <= 0:
        raise BenchError(f"simulated period {simulated!r} s is not positive")
    return abs(timed - simulated) / (bound_pct / 100 * simulated)


@dataclass
class Libraries:
    fresh: Path
    aged: Path | None = None
    early: Path | None = None
    sites: Path | None = None
    study: Path | None = None


def same_conditions(library, vdd, temp):
    """The library's thresholds give a period as the sum of two path delays, and
    its voltage and temperature are the corner's."""
    thresholds = library.thresholds
    for edge in ("rise", "fall"):
        if thresholds[f"input_threshold_pct_{edge}"] != thresholds[f"output_threshold_pct_{edge}"]:
            raise BenchError(f"{library.path}: input and output thresholds of {edge} differ, so the two path "
                             "delays do not add up to a period")
    if library.voltage is None or abs(library.voltage - vdd) > 1e-6 * vdd:
        raise BenchError(f"{library.path} is at {library.voltage} V, not the corner's {vdd:g} V")
    if library.temperature is None or abs(library.temperature - temp) > 1e-6:
        raise BenchError(f"{library.path} is at {library.temperature} C, not the corner's {temp:g} C")


def check(cell_name, environment, libraries, netlists, study_netlists, fresh_only, jobs, config=None):
    config = config or settings()
    signoff = read_corner(environment, aged=False)
    header, fresh_netlist, folder = signoff.header, signoff.netlist, signoff.folder
    corner, vdd, temp = signoff.name, signoff.vdd, signoff.temp

    # the libraries, each holding the cells that its rings use
    fresh_library = load_library(libraries.fresh)
    fresh_cell = read_cell(fresh_library, cell_name)
    if fresh_cell.inputs != ["A"] or list(fresh_cell.functions) != ["Y"]:
        raise BenchError(f"{cell_name} in {libraries.fresh} is no inverter with input A and output Y")
    declared = read_sites(SITES_FILE, cell_name)
    sites = [site.name for site in declared]
    cases = ("fresh", "study") if fresh_only else ("fresh", "aged", "site")
    site_library = libraries.study if fresh_only else libraries.sites
    site_netlists = Path(study_netlists if fresh_only else netlists)
    loaded = {libraries.fresh: fresh_library}
    for path in [libraries.aged, libraries.early, site_library]:
        if path is not None:
            loaded[path] = load_library(path)
    if not fresh_only:
        for path in (libraries.aged, libraries.early):
            read_cell(loaded[path], cell_name)
    for site in sites:
        read_cell(loaded[site_library], f"{cell_name}__sbd_{site}")
    for library in loaded.values():
        same_conditions(library, vdd, temp)

    ring_list = rings(cell_name, declared, config["stages"], cases)
    netlist_files = {cell_name: fresh_netlist}
    for site in sites:
        netlist_files[f"{cell_name}__sbd_{site}"] = site_netlists / f"{cell_name}__sbd_{site}.sp"

    # OpenSTA: every timed ring, its SDF read back, and aged -max with early -min
    sta_folder = folder / "sta"
    timed_rings = {}
    for ring in ring_list:
        if ring.case == "aged" and ring.site != sites[0]:
            continue
        name = f"aged_{ring.stages}" if ring.case == "aged" else ring.key
        used = {"fresh": [libraries.fresh], "aged": [libraries.aged]}.get(ring.case,
                                                                           [libraries.fresh, site_library])
        timed_rings[name] = (ring, used)

    def time_one(item):
        name, (ring, used) = item
        try:
            sdf = sta_folder / f"{name}.sdf"
            result = run_sta(sta_folder, name, ring.cells, libraries=used, sdf_write=sdf, config=config)
            result.update(run_sta(sta_folder, name, ring.cells, libraries=used, sdf_read=sdf, config=config))
            if ring.case == "aged":
                both = run_sta(sta_folder, f"{name}_early", ring.cells, max_libraries=[libraries.aged],
                               min_libraries=[libraries.early], config=config)
                result["late"], result["early"] = both["max"], both["min"]
                if result["early"].period > result["late"].period:
                    raise BenchError(f"ring {name}: the early period {result['early'].period * 1e12:.4f} ps "
                                     f"is longer than the late {result['late'].period * 1e12:.4f} ps")
        except BenchError as error:
            if ring.case != "study":
                raise
            return name, str(error)
        return name, result

    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        timed = dict(pool.map(time_one, timed_rings.items()))

    # ngspice: one deck a stage count, every gated case of it in one transient,
    # and the study's rings in decks of their own, whose failure gates nothing
    spice_folder = folder / "spice"
    spice_folder.mkdir(parents=True, exist_ok=True)
    decks = []
    for count in config["stages"]:
        for study in (False, True):
            members = [ring for ring in ring_list if ring.stages == count and (ring.case == "study") == study]
            if not members:
                continue
            periods = [timed[f"aged_{count}" if ring.case == "aged" else ring.key] for ring in members]
            periods = [result["max"].period for result in periods if not isinstance(result, str)]
            if not periods:
                continue
            stop = config["window_periods"] * max(periods)
            deck = write_deck(spice_folder / f"ring_{'study_' if study else ''}{count}.sp",
                              f"{cell_name}, {count} stages, corner {corner}", header, netlist_files,
                              members, fresh_cell.supplies, vdd, stop, config["max_step_ps"] * 1e-12)
            decks.append((deck, members, study))

    def simulate(item):
        deck, members, study = item
        try:
            time, voltages, log = run_deck(deck, members)
        except BenchError as error:
            if not study:
                raise
            return {ring.key: str(error) for ring in members}
        result = {}
        for ring in members:
            try:
                result[ring.key] = period(time, voltages[ring.key], ring.key, vdd, config, deck, log)
            except BenchError as error:
                if not study:
                    raise
                result[ring.key] = str(error)
        return result

    simulated = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        for result in pool.map(simulate, decks):
            simulated.update(result)

    # comparison
    rows, lines = [], []
    for count in config["stages"]:
        comparisons = [("fresh", "", f"fresh_{count}", simulated[f"fresh_{count}"])]
        if "aged" in cases:
            site, value = longest({site: simulated[f"aged_{site}_{count}"] for site in sites})
            comparisons.append(("aged", site, f"aged_{count}", value))
        for case in ("site", "study"):
            if case in cases:
                comparisons += [(case, site, f"{case}_{site}_{count}", simulated.get(f"{case}_{site}_{count}"))
                                for site in sites if f"{case}_{site}_{count}" in timed]
        for case, site, name, value in comparisons:
            row = {"case": case, "site": site, "stages": count, "gated": case in GATED}
            result = timed[name]
            failures = [text for text in (value, result) if isinstance(text, str)]
            if value is None and not failures:
                failures.append("its deck was not run, since its timing failed")
            if failures:
                row["failed"] = failures[0]
                rows.append(row)
                lines.append(describe(row, config))
                continue
            row.update({"simulated_ps": value * 1e12, "timed_ps": result["max"].period * 1e12,
                        "error_ratio": error_share(result["max"].period, value, config["bound_pct"]),
                        "sdf_ps": result["sdf"].period * 1e12,
                        "sdf_difference_ps": abs(result["sdf"].period - result["max"].period) * 1e12,
                        "slew_rise_ps": result["max"].slew_rise * 1e12,
                        "slew_fall_ps": result["max"].slew_fall * 1e12, "steps": result["max"].steps})
            if case == "aged":
                row["late_ps"] = result["late"].period * 1e12
                row["early_ps"] = result["early"].period * 1e12
                row["site_periods_ps"] = {site: simulated[f"aged_{site}_{count}"] * 1e12 for site in sites}
            if case in ("site", "study"):
                row["fresh_simulated_ps"] = simulated[f"fresh_{count}"] * 1e12
                row["change_pct"] = (value / simulated[f"fresh_{count}"] - 1) * 100
            rows.append(row)
            lines.append(describe(row, config))

    gated = [row for row in rows if row["gated"]]
    worst = max(gated, key=lambda row: row["error_ratio"])
    sdf = max((row for row in rows if "sdf_difference_ps" in row), key=lambda row: row["sdf_difference_ps"])
    figures = {"ring_error_ratio": worst["error_ratio"],
               "ring_sdf_ratio": sdf["sdf_difference_ps"] / config["sdf_ps"],
               "ring_cases": len(gated)}
    lines.append(f"worst: {describe(worst, config)}")
    detail = folder / "ring.json"
    detail.write_text(json.dumps({"corner": corner, "cell": cell_name, "rows": rows}, indent=1) + "\n")
    return figures, lines, detail


def describe(row, config):
    names = {"fresh": "fresh", "aged": "aged (longest site {site})", "site": "one site {site}",
             "study": "study, one site {site} at the study's resistance"}
    if "failed" in row:
        return (f"{names[row['case']].format(site=row['site'])}, {row['stages']} stages: not compared, "
                f"{row['failed']} (reported, not gated)")
    text = (f"{names[row['case']].format(site=row['site'])}, {row['stages']} stages: ngspice {row['simulated_ps']:.2f} ps, OpenSTA "
            f"{row['timed_ps']:.2f} ps, {row['error_ratio']:.3f} of {config['bound_pct']:g}%; SDF read back "
            f"{row['sdf_ps']:.4f} ps")
    if "early_ps" in row:
        text += f"; aged -max {row['late_ps']:.2f} ps, early -min {row['early_ps']:.2f} ps"
    if "change_pct" in row:
        text += f"; {row['change_pct']:+.2f}% from the fresh ring"
    if not row["gated"]:
        text += " (reported, not gated)"
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m pidra.checks.ring",
                                     description="inv_4 rings, OpenSTA against ngspice")
    parser.add_argument("--cell", required=True, help="kit name of the inverter")
    parser.add_argument("--fresh", default="build/lib/tt_025C_1v80.lib", help="fresh library")
    parser.add_argument("--libraries", default="build/lib",
                        help="folder of CORNER.lib, CORNER_early.lib and sites/CORNER.lib")
    parser.add_argument("--netlists", help="folder of the corner's site netlists "
                                           "(default build/netlists/sites/CORNER)")
    parser.add_argument("--fresh-only", action="store_true",
                        help="the fresh corner: fresh rings, and the study's one-site rings")
    parser.add_argument("--study", default="build/study", help="folder of the ring study's library and netlists")
    parser.add_argument("--jobs", type=int, help="processes at once, at most the CPU count")
    args = parser.parse_args(argv)
    corner = os.environ.get("SIGNOFF_CORNER", "").strip()
    folder = Path(args.libraries)
    study = Path(args.study)
    if args.fresh_only:
        libraries = Libraries(fresh=Path(args.fresh), study=study / "ring_study.lib")
    else:
        libraries = Libraries(fresh=Path(args.fresh), aged=folder / f"{corner}.lib",
                              early=folder / f"{corner}_early.lib", sites=folder / "sites" / f"{corner}.lib")
    netlists = Path(args.netlists) if args.netlists else Path("build/netlists/sites") / corner
    try:
        result = check(args.cell, os.environ, libraries, netlists, study / "netlists", args.fresh_only,
                       min(args.jobs or cores(), cores()))
    except (BenchError, TableError) as error:
        print(f"ring: {error}", file=sys.stderr)
        return 1
    return report("ring", *result)


if __name__ == "__main__":
    sys.exit(main())
