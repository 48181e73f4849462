# ----------------------------------------------------------------------------
# test_pending.py : the unmet list holds no accuracy gate
# ----------------------------------------------------------------------------
import pytest

from pidra import kit, pending


def rows(text, tmp_path):
    path = tmp_path / "pending"
    path.write_text(text)
    return pending.read(path)


def test_project_list_is_clean():
    assert pending.gate_rows(pending.read(kit.ROOT / "signoff" / "pending")) == []


@pytest.mark.parametrize("line", [
    "sky130_fresh:reference  median too high",
    "sky130_aged:arcs:sky130_fd_sc_hd__inv_4__sbd_X0_gd/x  misses between points",
    "sky130_aged:spec:envelope_arc  over the bound",
    "pidra:ring  misses by 12%",
    "sky130_aged:spec:ring_error_inv_4  misses by 12%",
    "sky130_aged_older:spec:site_arcs_buf_8  2.35 times the bound",
    "sky130_fresh:spec:ring_fresh_error  over the bound",
])
def test_accuracy_gates_are_refused(line, tmp_path):
    assert len(pending.gate_rows(rows(line + "\n", tmp_path))) == 1


def test_unbuilt_parts_may_stand(tmp_path):
    assert pending.gate_rows(rows("pidra:ring  not built: rings\n", tmp_path)) == []
    # a spec row of signoff's own that no bench of the project writes
    assert pending.gate_rows(rows("sky130_aged:spec:ringing  not an own gate\n", tmp_path)) == []


def test_garbled_and_missing_lists_fail(tmp_path):
    with pytest.raises(pending.PendingError, match="key and a reason"):
        rows("pidra:ring\n", tmp_path)
    with pytest.raises(pending.PendingError, match="cannot be read"):
        pending.read(tmp_path / "absent")
    assert pending.main([str(tmp_path / "absent")]) == 1
