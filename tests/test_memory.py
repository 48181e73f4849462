# ----------------------------------------------------------------------------
# test_memory.py : session memory after 1,000 transients
# ----------------------------------------------------------------------------
import re
from pathlib import Path

import pytest

from benchmarks import transient as bench
from benchmarks.transient import BenchError

CASES = Path(__file__).parent / "cases"


# ---------------------------------------------------------------- session
@pytest.mark.spice
def test_inv_4_session_after_1000_transients(tmp_path):
    figures = bench.memory_in_own_process(tmp_path)
    assert figures["transients"] == bench.MEMORY_TRANSIENTS == 1000
    assert figures["before_mb"] < figures["loaded_mb"] <= figures["peak_mb"]
    assert figures["after_mb"] < bench.MEMORY_LIMIT_MB


# ---------------------------------------------------------------- limit
def test_limit_is_the_design_figure():
    assert bench.MEMORY_LIMIT_MB == 300.0


@pytest.mark.parametrize("megabytes", [300.0, 300.001])
def test_memory_at_or_past_limit_fails(megabytes):
    with pytest.raises(BenchError, match="300 MB limit"):
        bench.check_memory(megabytes)


def test_memory_just_under_limit_passes():
    bench.check_memory(299.999)


# ---------------------------------------------------------------- reader
def test_reader_takes_vmrss_in_kb():
    assert bench.resident_mb(source=CASES / "status_ok.txt") == pytest.approx(204800 * 1024 / 1e6)


def test_reader_fails_without_vmrss():
    path = CASES / "status_no_vmrss.txt"
    with pytest.raises(BenchError, match=re.escape(f"{path} has no VmRSS line")):
        bench.resident_mb(source=path)


def test_reader_fails_on_garbled_vmrss():
    path = CASES / "status_garbled_vmrss.txt"
    with pytest.raises(BenchError, match=re.escape(f"{path}:8: VmRSS is not a count of kB")):
        bench.resident_mb(source=path)


def test_reader_fails_on_missing_file(tmp_path):
    with pytest.raises(BenchError, match="cannot be read"):
        bench.resident_mb(source=tmp_path / "status")
