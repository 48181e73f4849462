# ----------------------------------------------------------------------------
# site_currents.py : breakdown current against Ohm's law by hand
# ----------------------------------------------------------------------------
import math
import tomllib

from pidra import kit


class SiteCurrentError(ValueError):
    pass


def share(path=None):
    path = path or kit.CONFIG / "checks.toml"
    try:
        with open(path, "rb") as handle:
            value = tomllib.load(handle)["hand"]["share"]
    except (OSError, KeyError, TypeError, tomllib.TOMLDecodeError) as error:
        raise SiteCurrentError(f"{path} does not give [hand] share: {error!r}") from None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0 < value < 1:
        raise SiteCurrentError(f"{path}: [hand] share {value!r} is not a fraction")
    return float(value)


def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SiteCurrentError(f"{where} is {value!r}, not a number")
    return float(value)


def _state(text):
    """`when` string to pin levels, e.g. 'A&!B' to {A: 1, B: 0}."""
    levels = {}
    for term in text.split("&"):
        name = term.lstrip("!")
        if not name:
            raise SiteCurrentError(f"state {text!r} cannot be read")
        levels[name] = 0 if term.startswith("!") else 1
    return levels


def fresh_level(net, state, fresh_rows, spec, vdd):
    """Voltage of a cell net in the fresh cell, from the fresh record's DC rows."""
    if net in ("VGND", "VNB"):
        return 0.0
    if net in ("VPWR", "VPB"):
        return vdd
    levels = _state(state)
    if net in spec["inputs"]:
        if net not in levels:
            raise SiteCurrentError(f"state {state} does not set input {net}")
        return vdd * levels[net]
    if net == spec["output"]:
        row = next((row for row in fresh_rows if row.get("state") == state), None)
        if row is None or "level" not in row:
            raise SiteCurrentError(f"the fresh record has no output level in state {state}")
        return _number(row["level"], f"fresh output level in state {state}")
    raise SiteCurrentError(f"inner net {net} is not in the fresh record")


def _error(current, hand, resistance, vdd):
    """Miss as a share of the hand figure; where the hand figure is zero, of Vdd / R."""
    if hand == 0.0:
        return abs(current) / (vdd / resistance)
    return abs(current - hand) / abs(hand)


def compare(site, site_run, fresh_run, spec, vdd):
    """Each input state: the recorded current against (V_gate - V_terminal) / R.

    The hand figure is worked out twice, from the site circuit's own node
    voltages and from the fresh cell's."""
    resistance = _number(site_run.get("resistance"), f"site {site['site']} resistance")
    if resistance <= 0:
        raise SiteCurrentError(f"site {site['site']} resistance {resistance} is not positive")
    rows = []
    for row in site_run.get("dc", []):
        if row.get("expected") == "z":
            continue
        where = f"site {site['site']} state {row.get('state')}"
        current = _number(row.get("rsbd_current"), f"{where} current through Rsbd")
        own = (_number(row.get("gate_level"), f"{where} gate level")
               - _number(row.get("terminal_level"), f"{where} terminal level")) / resistance
        fresh = (fresh_level(site["gate"], row["state"], fresh_run.get("dc", []), spec, vdd)
                 - fresh_level(site["terminal"], row["state"], fresh_run.get("dc", []), spec, vdd)) / resistance
        rows.append({"site": site["site"], "state": row["state"], "current": current,
                     "own": own, "fresh": fresh,
                     "own_error": _error(current, own, resistance, vdd),
                     "fresh_error": _error(current, fresh, resistance, vdd)})
    if not rows:
        raise SiteCurrentError(f"site {site['site']} has no DC row with a driven output")
    return rows
