"""Pending-list guard tests."""

import pytest

from ixlo.pending import PendingError, gates, main, rows


def write(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    return path


def test_plain_rows_pass(tmp_path):
    path = write(tmp_path, "# open items\nixlo:spec:tristate  the tristate bench is not built yet\n\n"
                           "ixlo:liberty:sky130_fd_sc_hd__nand3_1/ss_100C_1v60/present  not characterised yet\n")
    assert len(rows(path)) == 2
    assert gates(path) == []
    assert main([str(path)]) == 0


@pytest.mark.parametrize("key", ["ixlo:reference", "ixlo:reference:ss_100C_1v60/extracted", "ixlo:arcs",
                                 "ixlo:arcs:sky130_fd_sc_hd__inv_2", "ixlo:spec:delay_buf_8_driver_delay_pct",
                                 "ixlo:spec:playback_inv_2_pct", "ixlo:spec:paths_pct", "ixlo*:spec:delay*"])
def test_accuracy_gate_fails(tmp_path, key):
    path = write(tmp_path, f"{key}  some reason\n")
    assert gates(path) == [(1, key)]
    assert main([str(path)]) == 1


@pytest.mark.parametrize("key", ["ixlo:spec:tristate_z_cap_pct", "ixlo:spec:return_push", "ixlo:referenced_elsewhere",
                                 "ixlo:faults:rail_zero"])
def test_neighbours_of_gates_pass(tmp_path, key):
    assert gates(write(tmp_path, f"{key}  reason\n")) == []


def test_row_without_reason_fails(tmp_path):
    with pytest.raises(PendingError, match=":2:"):
        rows(write(tmp_path, "ixlo:spec:tristate  reason\nixlo:spec:glitch\n"))


def test_garbled_key_fails(tmp_path):
    with pytest.raises(PendingError):
        rows(write(tmp_path, "ixlo spec glitch reason\n"))


def test_missing_file_fails(tmp_path):
    with pytest.raises(PendingError, match="missing"):
        rows(tmp_path / "nothing")
    assert main([str(tmp_path / "nothing")]) == 1
