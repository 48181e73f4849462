# ----------------------------------------------------------------------------
# pending.py : print the unmet list and refuse accuracy gates on it
# ----------------------------------------------------------------------------
import re
import sys
from pathlib import Path

# signoff checks and project checks that judge accuracy
SIGNOFF_GATES = {"arcs", "reference"}
OWN_GATES = {"envelope", "disable", "ring", "path", "derate", "interpolation", "kit_median"}
# [[spec]] rows of the own benches that judge accuracy, by row prefix
SPEC_GATES = ("envelope_", "site_arcs", "site_leakage", "early_", "derate_", "disable_", "ring_")
NOT_BUILT = "not built"

_ROW = re.compile(r"^(\S+)\s+(\S.*)$")


class PendingError(ValueError):
    pass


def read(path):
    rows = []
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise PendingError(f"{path} cannot be read: {error}") from None
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        match = _ROW.match(line.strip())
        if not match:
            raise PendingError(f"{path}:{number}: a row needs a key and a reason: {line!r}")
        rows.append((number, match.group(1), match.group(2)))
    return rows


def gate_rows(rows):
    """Rows that park an accuracy gate on the list."""
    found = []
    for number, key, reason in rows:
        parts = key.split(":")
        if len(parts) < 2:
            found.append((number, key, "a key needs NAME:CHECK"))
            continue
        check = parts[1]
        if parts[0].startswith("sky130_"):
            item = parts[2] if len(parts) > 2 else ""
            if check in SIGNOFF_GATES or (check == "spec" and item.startswith(SPEC_GATES)):
                found.append((number, key, "signoff's accuracy checks cannot be pending"))
        elif check in OWN_GATES and not reason.startswith(NOT_BUILT):
            found.append((number, key, "a built accuracy check cannot be pending"))
    return found


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python -m pidra.pending signoff/pending", file=sys.stderr)
        return 2
    try:
        rows = read(argv[0])
    except PendingError as error:
        print(f"pending: {error}", file=sys.stderr)
        return 1
    print(f"pending: {len(rows)} rows in {argv[0]}")
    for _, key, reason in rows:
        print(f"  {key:48s} {reason}")
    bad = gate_rows(rows)
    for number, key, why in bad:
        print(f"pending: line {number} ({key}): {why}", file=sys.stderr)
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
