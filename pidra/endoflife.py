# ----------------------------------------------------------------------------
# endoflife.py : last working age of each cell from the DC scan
# ----------------------------------------------------------------------------
import tomllib

from . import flow, kit

HEADER = ["cell", "growth rate (1/s)", "last working age (y)", "R (kOhm)", "ends at (y)",
          "R at the end (kOhm)", "ending site: settled value (state)"]


def _distance(row, dc):
    """How far a failing row lies from what it should hold, as a share of its own bound."""
    if row.get("expected") == "z":
        return row["current"] / row["drive"] / dc["release_share"]
    return abs(row["level"] - row["expected"] * kit.VDD) / kit.VDD / dc["rail_share"]


def _settled(row):
    if row.get("expected") == "z":
        return (f"Z current {row['current'] * 1e6:.4g} uA, {row['current'] / row['drive']:.0%} of the "
                f"enabled {row['drive'] * 1e6:.4g} uA ({row['state']})")
    return f"{row['level']:.4g} V for a {row['expected']} ({row['state']})"


def ending(failing):
    """Each failing site of one corner with its state furthest from its rail or release."""
    with open(kit.CONFIG / "method.toml", "rb") as handle:
        dc = tomllib.load(handle)["dc"]
    return "; ".join(f"{site}: {_settled(max(failing[site], key=lambda row: _distance(row, dc)))}"
                     for site in sorted(failing))


def cell_life(build, cell, corners):
    """Rows for one cell, one per growth rate, walking each rate's corners by age."""
    verdicts = {}
    for corner in corners:
        if corner["simulation"] not in verdicts:
            verdicts[corner["simulation"]] = flow.dc_failures(build, [cell], corner)[cell]
    rows = []
    for rate in sorted({corner["gr"] for corner in corners}, reverse=True):
        ladder = sorted((corner for corner in corners if corner["gr"] == rate), key=lambda c: c["years"])
        last, end = None, None
        for corner in ladder:
            if verdicts[corner["simulation"]]:
                end = corner
                break
            last = corner
        rows.append({"cell": cell, "gr": rate, "last": last, "end": end,
                     "failing": verdicts[end["simulation"]] if end else {}})
    return rows


def scan(build=kit.BUILD):
    cells = flow.load_toml("cells.toml")["aged"]
    corners = flow._corners(build)
    return [row for cell in cells for row in cell_life(build, cell, corners)]


def _age(corner):
    return "none" if corner is None else f"{corner['years']:g}"


def _kilohm(corner):
    return "" if corner is None else f"{corner['resistance'] / 1e3:.4g}"


def markdown(rows):
    lines = ["| " + " | ".join(HEADER) + " |", "|" + "---|" * len(HEADER)]
    for row in rows:
        short = row["cell"].replace("sky130_fd_sc_hd__", "")
        text = ending(row["failing"]) if row["end"] else "none within the default corners"
        lines.append(f"| {short} | {row['gr']:g} | {_age(row['last'])} | {_kilohm(row['last'])} | "
                     f"{_age(row['end'])} | {_kilohm(row['end'])} | {text} |")
    return "\n".join(lines) + "\n"


def stage(build=kit.BUILD):
    text = markdown(scan(build))
    path = build / "ageing" / "endoflife.md"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path, text
