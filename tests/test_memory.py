# ----------------------------------------------------------------------------
# test_memory.py : resident memory of the characterisation sessions
# ----------------------------------------------------------------------------
import json
import re
from pathlib import Path

import pytest

from pidra import kit, memory
from pidra.memory import ResidentError

CASES = Path(__file__).parent / "cases"


def session_figures(records):
    """Resident memory of every session record under a folder, by record."""
    paths = sorted(Path(records).glob("*/*.json"))
    if not paths:
        raise ResidentError(f"{records} holds no session record")
    figures = {}
    for path in paths:
        record = json.loads(path.read_text())
        if "resident_mb" not in record:
            raise ResidentError(f"{path} has no resident_mb")
        figures[str(path)] = record["resident_mb"]
    return figures


# ---------------------------------------------------------------- sessions of the run
def test_every_session_of_the_run_stays_under_the_limit():
    figures = session_figures(kit.BUILD / "records")
    for path, megabytes in figures.items():
        memory.check(megabytes, path)
    print(f"{len(figures)} sessions, largest {max(figures.values()):.1f} MB")


def test_a_record_without_the_figure_fails(tmp_path):
    (tmp_path / "cell").mkdir()
    (tmp_path / "cell" / "fresh.json").write_text(json.dumps({"resident_mb": 120.0}))
    (tmp_path / "cell" / "X0_gd.json").write_text(json.dumps({"transients": 3}))
    with pytest.raises(ResidentError, match="X0_gd.json has no resident_mb"):
        session_figures(tmp_path)


def test_no_record_fails(tmp_path):
    with pytest.raises(ResidentError, match="holds no session record"):
        session_figures(tmp_path)


# ---------------------------------------------------------------- limit
def test_limit_is_the_design_figure():
    assert memory.LIMIT_MB == 300.0


@pytest.mark.parametrize("megabytes", [300.0, 300.001])
def test_memory_at_or_past_limit_fails(megabytes):
    with pytest.raises(ResidentError, match="300 MB limit"):
        memory.check(megabytes, "session")


def test_memory_just_under_limit_passes():
    memory.check(299.999, "session")


# ---------------------------------------------------------------- reader
def test_reader_takes_vmrss_in_kb():
    assert memory.resident_mb(source=CASES / "status_ok.txt") == pytest.approx(204800 * 1024 / 1e6)


def test_reader_fails_without_vmrss():
    path = CASES / "status_no_vmrss.txt"
    with pytest.raises(ResidentError, match=re.escape(f"{path} has no VmRSS line")):
        memory.resident_mb(source=path)


def test_reader_fails_on_garbled_vmrss():
    path = CASES / "status_garbled_vmrss.txt"
    with pytest.raises(ResidentError, match=re.escape(f"{path}:8: VmRSS is not a count of kB")):
        memory.resident_mb(source=path)


def test_reader_fails_on_missing_file(tmp_path):
    with pytest.raises(ResidentError, match="cannot be read"):
        memory.resident_mb(source=tmp_path / "status")


def test_reader_reads_this_process():
    assert 1.0 < memory.resident_mb() < memory.LIMIT_MB
