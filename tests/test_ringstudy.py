# ----------------------------------------------------------------------------
# test_ringstudy.py : the ring study's inv_4 site library
# ----------------------------------------------------------------------------
import json

import pytest

from pidra import flow, kit, ringstudy, session


def test_study_jobs_time_each_site_at_10_kohm(fresh_netlists):
    jobs = ringstudy.jobs(fresh_netlists)
    assert sorted(job.site["site"] for job in jobs) == ["X0_gd", "X0_gs", "load_gd", "load_gs", "load_vdd"]
    assert all(job.study and job.runs == [("study", 10000.0, True)] for job in jobs)
    # its own folders, apart from the corners' records
    assert all(job.record.parent == fresh_netlists / "study" / "records" for job in jobs)


def test_built_study_record_times_a_site_past_its_dc_check():
    # 10 kOhm lies just above X0_gd's end of life, where its output holds
    # 1.61 V for a 1, short of the 1.62 V that the DC check asks
    job = [job for job in ringstudy.jobs(kit.BUILD) if job.site["site"] == "X0_gd"][0]
    if not job.record.is_file():
        pytest.fail(f"{job.record} is missing; make writes it before the tests run")
    run = ringstudy.read_run(job, 10000.0)
    assert not run["works"] and run["arcs"]
    assert ringstudy.library_path(kit.BUILD).is_file()


def test_missing_garbled_or_foreign_study_record_fails(fresh_netlists):
    job = ringstudy.jobs(fresh_netlists)[0]
    with pytest.raises(flow.FlowError, match="no study record"):
        ringstudy.read_run(job, 10000.0)
    job.record.parent.mkdir(parents=True)
    job.record.write_text("{ runs")
    with pytest.raises(flow.FlowError, match="cannot be read"):
        ringstudy.read_run(job, 10000.0)
    run = {"simulation": "study", "resistance": 10000.0, "arcs": []}
    job.record.write_text(json.dumps({"inputs": "other", "runs": [run]}))
    with pytest.raises(flow.FlowError, match="other code or inputs"):
        ringstudy.read_run(job, 10000.0)
    record = {"inputs": session.fingerprint(job), "runs": [dict(run, resistance=10100.0)]}
    job.record.write_text(json.dumps(record))
    with pytest.raises(flow.FlowError, match="not 10000 Ohm"):
        ringstudy.read_run(job, 10000.0)
    record["runs"] = [{key: value for key, value in run.items() if key != "arcs"}]
    job.record.write_text(json.dumps(record))
    with pytest.raises(flow.FlowError, match="no timed run"):
        ringstudy.read_run(job, 10000.0)
    record["runs"] = [run]
    job.record.write_text(json.dumps(record))
    assert ringstudy.read_run(job, 10000.0) == run
