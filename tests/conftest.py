# ----------------------------------------------------------------------------
# conftest.py : shared fixtures
# ----------------------------------------------------------------------------
import json
import math
import multiprocessing
import shutil

import pytest

from pidra import flow, kit


def pytest_collection_modifyitems(items):
    # The long simulations go out to the workers first, in the order of their
    # marker's rank, so that none of them starts last and holds the whole run.
    # xdist hands out its first units in this order, so ranks 1 and 2 start
    # on separate workers.
    def rank(item):
        marker = item.get_closest_marker("long")
        return marker.args[0] if marker else math.inf
    items.sort(key=rank)


@pytest.fixture(scope="session")
def fresh_netlists(tmp_path_factory):
    """The build's fresh netlists and site list, in a folder of this worker's own."""
    build = tmp_path_factory.mktemp("build")
    (build / "netlists").mkdir()
    sources = [kit.BUILD / "netlists" / f"{cell}.sp" for cell in flow.load_toml("cells.toml")["cells"]]
    for source in sources + [kit.BUILD / "sites.csv"]:
        if not source.is_file():
            pytest.fail(f"{source} is missing; make writes it before the tests run")
    for source in sources:
        shutil.copy(source, build / "netlists" / source.name)
    shutil.copy(kit.BUILD / "sites.csv", build / "sites.csv")
    return build


def build_run(cell, site, corner):
    """The run of the build's record of a cell's site (None for fresh) at a named corner,
    on the cell's configured grid."""
    if corner == kit.CORNER:
        simulation = "fresh"
    else:
        rows = [row for row in flow._corners(kit.BUILD) if row["name"] == corner]
        if len(rows) != 1:
            pytest.fail(f"{kit.BUILD / 'ageing' / 'corners.csv'} holds corner {corner} {len(rows)} times")
        simulation = rows[0]["simulation"]
    path = flow._record_path(kit.BUILD, cell, site)
    if not path.is_file():
        pytest.fail(f"{path} is missing; make characterises it before the tests run")
    try:
        record = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        pytest.fail(f"{path} cannot be read: {error}")
    spec = flow.load_toml("cells.toml")["cells"][cell]
    if record.get("grid") != {"slews": spec["slews"], "loads": spec["loads"]}:
        pytest.fail(f"{path} was run on another grid than config/cells.toml gives {cell}")
    runs = [run for run in record.get("runs", []) if run.get("simulation") == simulation]
    if len(runs) != 1 or "arcs" not in runs[0]:
        pytest.fail(f"{path} holds no timed run at {corner}")
    return record, runs[0]


def run_jobs(jobs):
    """Each session in its own process, as the flow runs them, one at a time, so
    that a test takes no more than one core."""
    with multiprocessing.get_context("spawn").Pool(1, maxtasksperchild=1) as pool:
        return pool.map(flow._run_job, jobs, chunksize=1)
