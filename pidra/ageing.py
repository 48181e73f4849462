# ----------------------------------------------------------------------------
# ageing.py : defect current, breakdown resistance and aged corners
# ----------------------------------------------------------------------------
import csv
import json
import math
import os
import re
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

from pidra import kit


class AgeingError(RuntimeError):
    pass


# ---------------------------------------------------------------- constants
SECONDS_PER_YEAR = 365.25 * 86400

DEVICE         = "sky130_fd_pr__nfet_01v8"
WIDTH          = 0.65      # um
LENGTH         = 0.15      # um
GMIN_USED      = 1e-18
GMIN_CHECK     = 1e-21
GMIN_LIMIT     = 0.01      # relative difference between the two readings
LEAKAGE_FACTOR = 2.0       # inv_4 leakage per NMOS against I0
RAIL_SHARE     = 0.10      # inv_4 output within 10% of Vdd
INVERTER       = "sky130_fd_sc_hd__inv_4"
TIMEOUT        = 600       # s, one ngspice run

PRODUCT_DIGITS = 9         # significant digits of t * GR when corners are grouped
CSV_COLUMNS    = ["name", "gr", "years", "product", "resistance", "simulation"]

I0_DECK = kit.DECKS / "i0.sp"

# The op line of a batch run prints every model parameter, so the control
# block runs it and prints only the two values that are read back.
INVERTER_DECK = """\
* inv_4 leakage bench, input low
.lib {model_lib} tt
.include {cell_spice}
.temp {temp}
.option gmin={gmin}

Vvpwr vpwr 0 {vdd}
Vvgnd vgnd 0 0
Va    a    0 0
Xdut  {ports} {cell}

.control
set num_threads=1
op
let idd  = i(Vvpwr)
let vout = v(y)
print idd vout
.endc
.end
"""
INVERTER_NETS = {"A": "a", "Y": "y", "VGND": "vgnd", "VNB": "vgnd", "VPWR": "vpwr", "VPB": "vpwr"}


# ============================================================================
# ngspice runs
# ============================================================================
def _start(text, folder):
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "deck.sp"
    log = folder / "ngspice.log"
    deck.write_text(text)
    if log.exists():
        log.unlink()
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        process = subprocess.Popen(["ngspice", "-b", "-o", log.name, deck.name], cwd=folder,
                                   env=environment, stdin=subprocess.DEVNULL,
                                   stdout=subprocess.DEVNULL, stderr=subprocess.PIPE, text=True)
    except FileNotFoundError:
        raise AgeingError(f"ngspice is not on PATH, deck {deck} cannot run") from None
    return process, deck, log


def _finish(job):
    process, deck, log = job
    try:
        _, errors = process.communicate(timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        process.kill()
        process.communicate()
        raise AgeingError(f"deck {deck} ran past {TIMEOUT} s (log {log})") from None
    if process.returncode != 0:
        detail = errors.strip().splitlines()[-1] if errors.strip() else "no message"
        raise AgeingError(f"deck {deck} ended with status {process.returncode}: {detail} (log {log})")
    if not log.is_file():
        raise AgeingError(f"deck {deck} wrote no log {log}")
    return log.read_text(errors="replace")


def _run_all(jobs):
    """Start every deck at once, so callers pass at most two."""
    started = []
    try:
        for text, folder in jobs:
            started.append(_start(text, folder))
        return [_finish(job) for job in started]
    finally:
        for process, _, _ in started:
            if process.poll() is None:
                process.kill()
                process.wait()


def read_measurement(text, name, deck, log):
    match = re.search(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", text, re.MULTILINE)
    if match is None:
        raise AgeingError(f"no value of {name} in log {log} of deck {deck}")
    try:
        value = float(match.group(1))
    except ValueError:
        raise AgeingError(f"{name} = {match.group(1)!r} in log {log} of deck {deck} "
                          "is not a number") from None
    if not math.isfinite(value):
        raise AgeingError(f"{name} = {value} in log {log} of deck {deck} is not finite")
    return value


# ============================================================================
# defect current
# ============================================================================
def _run_folder(build, gmin):
    return Path(build) / "run" / "i0" / f"gmin_{gmin:g}"


def i0_deck(gmin):
    if not I0_DECK.is_file():
        raise AgeingError(f"deck template {I0_DECK} is missing")
    return I0_DECK.read_text().format(model_lib=kit.model_lib(), temp=kit.TEMP, gmin=f"{gmin:g}",
                                      vdd=kit.VDD, w=WIDTH, l=LENGTH)


def compare_gmin(current_used, current_check):
    """Relative difference of the two readings, over the smaller one."""
    for current in (current_used, current_check):
        if not math.isfinite(current) or current <= 0:
            raise AgeingError(f"defect current {current!r} A is not a positive reading")
    difference = abs(current_used - current_check) / min(current_used, current_check)
    if difference > GMIN_LIMIT:
        raise AgeingError(f"defect current differs by {difference:.2%} between gmin {GMIN_USED:g} "
                          f"({current_used:.4e} A) and gmin {GMIN_CHECK:g} ({current_check:.4e} A), "
                          f"more than {GMIN_LIMIT:.0%}, so gmin dominates the reading")
    return difference


def check_leakage(i0, per_nmos):
    """Ratio of the inv_4 leakage per NMOS to I0, which must lie within a factor of 2."""
    if not (math.isfinite(per_nmos) and per_nmos > 0):
        raise AgeingError(f"inv_4 leakage per NMOS {per_nmos!r} A is not a positive reading")
    if not (math.isfinite(i0) and i0 > 0):
        raise AgeingError(f"defect current {i0!r} A is not a positive reading")
    ratio = per_nmos / i0
    if not 1 / LEAKAGE_FACTOR <= ratio <= LEAKAGE_FACTOR:
        raise AgeingError(f"inv_4 leakage per NMOS {per_nmos:.4e} A is {ratio:.3g} times "
                          f"I0 = {i0:.4e} A, outside a factor of {LEAKAGE_FACTOR:g}")
    return ratio


def _inverter_ports():
    path = kit.cell_spice()
    lines = path.read_text().splitlines()
    header = None
    nmos = 0
    for number, line in enumerate(lines, 1):
        words = line.split()
        if header is None:
            if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == INVERTER:
                header = words[2:]
            continue
        if words and words[0].lower() == ".ends":
            break
        if DEVICE in words:
            nmos += 1
    else:
        raise AgeingError(f"subcircuit {INVERTER} is missing or has no .ends in {path}")
    unknown = [port for port in header if port not in INVERTER_NETS]
    if unknown:
        raise AgeingError(f"{INVERTER} in {path} has ports {unknown} that the leakage bench does not drive")
    if nmos == 0:
        raise AgeingError(f"{INVERTER} in {path} holds no {DEVICE}")
    return " ".join(INVERTER_NETS[port] for port in header), nmos


def leakage_per_nmos(build):
    """Fresh inv_4 supply current with A low, over its NMOS count."""
    ports, nmos = _inverter_ports()
    text = INVERTER_DECK.format(model_lib=kit.model_lib(), cell_spice=kit.cell_spice(),
                                temp=kit.TEMP, gmin=f"{GMIN_USED:g}", vdd=kit.VDD,
                                ports=ports, cell=INVERTER)
    folder = Path(build) / "run" / "i0" / "inv_4"
    (log_text,) = _run_all([(text, folder)])
    deck, log = folder / "deck.sp", folder / "ngspice.log"

    output = read_measurement(log_text, "vout", deck, log)
    if output < (1 - RAIL_SHARE) * kit.VDD:
        raise AgeingError(f"inv_4 output settles at {output:.4g} V with A low, not at Vdd "
                          f"(deck {deck}, log {log})")
    current = -read_measurement(log_text, "idd", deck, log)
    if current <= 0:
        raise AgeingError(f"inv_4 supply delivers {current:.4e} A with A low (deck {deck}, log {log})")
    return current / nmos


def measure_i0(build):
    build = Path(build)
    target = build / "ageing" / "i0.json"
    if target.exists():
        target.unlink()

    # both gmin values
    gmins = [GMIN_USED, GMIN_CHECK]
    folders = [_run_folder(build, gmin) for gmin in gmins]
    texts = _run_all([(i0_deck(gmin), folder) for gmin, folder in zip(gmins, folders)])
    readings = []
    for gmin, folder, text in zip(gmins, folders, texts):
        deck, log = folder / "deck.sp", folder / "ngspice.log"
        current = -read_measurement(text, "idd_avg", deck, log)
        if current <= 0:
            raise AgeingError(f"supply delivers {current:.4e} A at gmin {gmin:g} (deck {deck}, log {log})")
        readings.append({"gmin": gmin, "current": current, "log": str(log.relative_to(build))})
    difference = compare_gmin(readings[0]["current"], readings[1]["current"])
    i0 = readings[0]["current"]

    # second simulation
    per_nmos = leakage_per_nmos(build)
    ratio = check_leakage(i0, per_nmos)

    record = {
        "i0": i0,
        "gmin": GMIN_USED,
        "vdd": kit.VDD,
        "temp": kit.TEMP,
        "device": {"model": DEVICE, "w_um": WIDTH, "l_um": LENGTH},
        "deck": str(I0_DECK.relative_to(kit.ROOT)),
        "readings": readings,
        "relative_difference": difference,
        "inv_4": {"cell": INVERTER, "state": "!A", "gmin": GMIN_USED,
                  "leakage_per_nmos": per_nmos, "ratio_to_i0": ratio},
    }
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(json.dumps(record, indent=2) + "\n")
    return record


def load_i0(path):
    path = Path(path)
    if not path.is_file():
        raise AgeingError(f"{path} is missing, the defect current stage must run first")
    try:
        record = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise AgeingError(f"{path} cannot be read as JSON: {error}") from None
    if not isinstance(record, dict):
        raise AgeingError(f"{path} does not hold a JSON object")
    for key in ("i0", "vdd"):
        _positive(record.get(key), f"{path}: '{key}'")
    return record


# ============================================================================
# breakdown resistance
# ============================================================================
def resistance(i0, vdd, years, gr):
    """R_SBD = Vdd / I0 * exp(-t * GR), t in seconds."""
    if not i0 > 0:
        raise AgeingError(f"defect current {i0!r} A must be positive")
    return vdd / i0 * math.exp(-years * SECONDS_PER_YEAR * gr)


def study_sweep():
    """1 MOhm down to 1 kOhm in the 1-2-5 series."""
    values = []
    for exponent in range(6, 2, -1):
        values.append(10.0 ** exponent)
        if exponent > 3:
            values += [5 * 10.0 ** (exponent - 1), 2 * 10.0 ** (exponent - 1)]
    return values


# ============================================================================
# corners
# ============================================================================
@dataclass(frozen=True)
class Corner:
    name: str
    gr: float
    years: float
    product: float
    resistance: float
    simulation: str


def _positive(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) \
            or not math.isfinite(value) or value <= 0:
        raise AgeingError(f"{where} must be a positive number, found {value!r}")
    return float(value)


def _number(table, key, where):
    return _positive(table.get(key), f"{where}: '{key}'")


def load_config(path=None):
    path = Path(path) if path is not None else kit.CONFIG / "ageing.toml"
    if not path.is_file():
        raise AgeingError(f"{path} is missing")
    try:
        raw = tomllib.loads(path.read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise AgeingError(f"{path} cannot be read as TOML: {error}") from None

    rates = raw.get("rates")
    if not isinstance(rates, list) or not rates:
        raise AgeingError(f"{path}: 'rates' must be a list of growth rates")
    rates = [_positive(rate, f"{path}: rate {index + 1}") for index, rate in enumerate(rates)]

    defaults = raw.get("defaults")
    if not isinstance(defaults, dict):
        raise AgeingError(f"{path}: table [defaults] is missing")
    where = f"{path} [defaults]"
    rule = {key: _number(defaults, key, where) for key in ("rate", "step", "r_low", "r_high")}
    if rule["r_low"] >= rule["r_high"]:
        raise AgeingError(f"{where}: r_low {rule['r_low']:g} must lie below r_high {rule['r_high']:g}")
    slower = defaults.get("slower", [])
    if not isinstance(slower, list) or not all(isinstance(entry, dict) for entry in slower):
        raise AgeingError(f"{where}: 'slower' must be a list of {{ rate, factor }} tables")
    rule["slower"] = [(_number(entry, "rate", f"{where} slower"),
                       _number(entry, "factor", f"{where} slower")) for entry in slower]

    covered = [rule["rate"]] + [rate for rate, _ in rule["slower"]]
    if sorted(covered) != sorted(rates):
        raise AgeingError(f"{path}: default ages are given for rates {covered}, "
                          f"which must be exactly the listed rates {rates}")

    extra = raw.get("extra", [])
    if not isinstance(extra, list) or not all(isinstance(entry, dict) for entry in extra):
        raise AgeingError(f"{path}: 'extra' must be a list of {{ rate, years }} tables")
    extra = [(_number(entry, "rate", f"{path} extra[{index}]"),
              _number(entry, "years", f"{path} extra[{index}]")) for index, entry in enumerate(extra)]

    return {"path": str(path), "rates": rates, "defaults": rule, "extra": extra}


def default_ages(i0, config, vdd=kit.VDD):
    """Ages at the fastest rate, in steps, spanning r_high down to r_low plus one step each side."""
    rule = config["defaults"]
    fresh = vdd / i0
    if fresh <= rule["r_high"]:
        raise AgeingError(f"fresh resistance Vdd / I0 = {fresh:.4g} Ohm lies below "
                          f"r_high = {rule['r_high']:g} Ohm, so no age spans the sweep")
    year_rate = rule["rate"] * SECONDS_PER_YEAR
    first = math.log(fresh / rule["r_high"]) / year_rate / rule["step"]
    last = math.log(fresh / rule["r_low"]) / year_rate / rule["step"]

    # rounded first, so that an age landing on a span end counts as inside it
    low = math.ceil(round(first, 9)) - 1
    high = math.floor(round(last, 9)) + 1
    if low < 1:
        raise AgeingError(f"the default span starts {first * rule['step']:.3g} years in, "
                          "less than one step after the fresh device")
    return [index * rule["step"] for index in range(low, high + 1)]


def _label(value):
    text = f"{value:.6f}".rstrip("0").rstrip(".")
    return text.replace(".", "p")


def corner_name(gr, years):
    return f"{kit.CORNER}_gr{_label(gr / 1e-8)}_{_label(years)}y"


def corners(i0, config, vdd=kit.VDD):
    if not isinstance(config, dict):
        config = load_config(config)
    rule = config["defaults"]

    # growth rate and years of every corner
    ages = default_ages(i0, config, vdd)
    factors = {rule["rate"]: 1.0, **dict(rule["slower"])}
    pairs = []
    for rate in config["rates"]:
        pairs += [(rate, age * factors[rate]) for age in ages]
    pairs += config["extra"]

    # one simulation per product
    products = [float(f"{years * SECONDS_PER_YEAR * gr:.{PRODUCT_DIGITS}g}") for gr, years in pairs]
    distinct = sorted(set(products))
    width = len(str(len(distinct)))
    simulations = {product: f"sim{index:0{max(width, 2)}d}" for index, product in enumerate(distinct, 1)}

    # R of each product from its first corner, so that equal products share one value
    values = {}
    for (gr, years), product in zip(pairs, products):
        if product not in values:
            values[product] = resistance(i0, vdd, years, gr)

    table = []
    seen = set()
    for (gr, years), product in zip(pairs, products):
        name = corner_name(gr, years)
        if name in seen:
            raise AgeingError(f"corner {name} is listed twice in {config.get('path', 'the ageing config')}")
        seen.add(name)
        table.append(Corner(name=name, gr=gr, years=years, product=product,
                            resistance=values[product],
                            simulation=simulations[product]))
    return table


def write_corners_csv(table, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(CSV_COLUMNS)
        for corner in table:
            writer.writerow([corner.name, repr(corner.gr), repr(corner.years), repr(corner.product),
                             repr(corner.resistance), corner.simulation])
    return path


def read_corners_csv(path):
    path = Path(path)
    if not path.is_file():
        raise AgeingError(f"{path} is missing, the corners stage must run first")
    try:
        with open(path, newline="") as handle:
            rows = list(csv.reader(handle))
    except (OSError, UnicodeDecodeError, csv.Error) as error:
        raise AgeingError(f"{path} cannot be read as CSV: {error}") from None
    if not rows or rows[0] != CSV_COLUMNS:
        raise AgeingError(f"{path} line 1: header must be {','.join(CSV_COLUMNS)}")

    table = []
    names = set()
    for number, row in enumerate(rows[1:], 2):
        if len(row) != len(CSV_COLUMNS):
            raise AgeingError(f"{path} line {number}: {len(row)} fields, {len(CSV_COLUMNS)} expected")
        name, simulation = row[0], row[5]
        try:
            gr, years, product, value = (float(field) for field in row[1:5])
        except ValueError:
            raise AgeingError(f"{path} line {number}: gr, years, product and resistance "
                              "must be numbers") from None
        if not all(math.isfinite(field) and field > 0 for field in (gr, years, product, value)):
            raise AgeingError(f"{path} line {number}: gr, years, product and resistance must be positive")
        if not name or not simulation:
            raise AgeingError(f"{path} line {number}: name and simulation must not be empty")
        if name in names:
            raise AgeingError(f"{path} line {number}: corner {name} is listed twice")
        names.add(name)
        table.append(Corner(name, gr, years, product, value, simulation))
    if not table:
        raise AgeingError(f"{path} lists no corner")
    return table


# ============================================================================
# stages
# ============================================================================
def stage_i0(build=kit.BUILD):
    return measure_i0(build)


def stage_corners(build=kit.BUILD, config=None):
    build = Path(build)
    record = load_i0(build / "ageing" / "i0.json")
    table = corners(record["i0"], load_config(config), record["vdd"])
    write_corners_csv(table, build / "ageing" / "corners.csv")
    return table
