# ----------------------------------------------------------------------------
# memory.py : resident memory of this process
# ----------------------------------------------------------------------------
from pathlib import Path

STATUS   = Path("/proc/self/status")
LIMIT_MB = 300.0    # one session, after its last transient


class ResidentError(RuntimeError):
    pass


def resident_mb(text=None, source=STATUS, key="VmRSS"):
    """A kB line of /proc/self/status in MB (10^6 bytes)."""
    if text is None:
        try:
            text = Path(source).read_text()
        except OSError as error:
            raise ResidentError(f"{source} cannot be read: {error}") from None
    for number, line in enumerate(text.splitlines(), start=1):
        name, _, value = line.partition(":")
        if name.strip() != key:
            continue
        fields = value.split()
        if len(fields) != 2 or fields[1] != "kB" or not fields[0].isdigit():
            raise ResidentError(f"{source}:{number}: {key} is not a count of kB: {line.strip()}")
        return int(fields[0]) * 1024 / 1e6
    raise ResidentError(f"{source} has no {key} line")


def check(megabytes, what, limit=LIMIT_MB):
    if not megabytes < limit:
        raise ResidentError(f"{what} holds {megabytes:.1f} MB, at or above the {limit:g} MB limit")
