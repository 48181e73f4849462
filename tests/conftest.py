# ----------------------------------------------------------------------------
# conftest.py : shared fixtures
# ----------------------------------------------------------------------------
import multiprocessing

import pytest

from pidra import flow, netlist


@pytest.fixture(scope="session")
def fresh_netlists(tmp_path_factory):
    """Fresh netlists and sites of the five cells, written once a test run."""
    build = tmp_path_factory.mktemp("build")
    netlist.stage(list(flow.load_toml("cells.toml")["cells"]), build)
    return build


def run_jobs(jobs):
    """Each session in its own process, as the flow runs them."""
    with multiprocessing.get_context("spawn").Pool(2, maxtasksperchild=1) as pool:
        return pool.map(flow._run_job, jobs, chunksize=1)
