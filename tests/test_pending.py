import pytest

from isocross.kit.pdk import ROOT
from isocross.pending import PendingError, accuracy_rows, read_pending

PENDING = ROOT / "signoff" / "pending"


def rows_of(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    return read_pending(path)


def test_committed_list_holds_no_accuracy_row():
    rows = read_pending(PENDING)
    assert rows
    assert [row.key for row in accuracy_rows(rows)] == []


@pytest.mark.parametrize("key", [
    "isocross:spec:dfxtp_1_kit", "isocross:spec:dfxtp_1_delay", "isocross:spec:dfxtp_1_pushout",
    "isocross:spec:dlxtp_1_glitch", "isocross:spec:quiet_paths", "isocross:spec:si_paths",
    "isocross:spec:dfxtp_1_pushout:tt_025C_1v80", "brief:spec:dfrtp_4_kit", "miss:si_paths",
])
def test_accuracy_row_is_found(tmp_path, key):
    rows = rows_of(tmp_path, f"isocross:spec:sense_pushout  not built: later\n{key}  not built: 3 ps off\n")
    assert [row.key for row in accuracy_rows(rows)] == [key]


@pytest.mark.parametrize("key", [
    "isocross:spec:sense_pushout", "isocross:spec:sense_glitch", "isocross:spec:sense_coupling",
    "isocross:spec:si_pushout_max", "isocross:spec:dfxtp_1_trials", "isocross:spec:dfxtp_1_topk",
    "brief:pin:dfxtp_1/D", "brief:analysis:delay", "miss:pinload:sky130_fd_sc_hd__dfxtp_1/CLK/rise",
])
def test_other_rows_pass(tmp_path, key):
    assert accuracy_rows(rows_of(tmp_path, f"{key}  not built: 1.5 of its bound\n")) == []


@pytest.mark.parametrize("text, message", [
    ("isocross:spec:sense_pushout\n", r"pending:1: row isocross:spec:sense_pushout gives no reason"),
    ("# note\n\nnokit:spec:row  not built\n", r"pending:3: key 'nokit:spec:row' is none of"),
    ("brief  not built\n", r"pending:1: key 'brief' is none of"),
    ("brief:sdf  later\n", r"pending:1: brief row brief:sdf does not say 'not built'"),
    ("miss:victim:v[0]  too slow\n", r"pending:1: miss row miss:victim:v\[0\] gives no measured value"),
])
def test_garbled_row_fails(tmp_path, text, message):
    with pytest.raises(PendingError, match=message):
        rows_of(tmp_path, text)


def test_missing_list_fails(tmp_path):
    with pytest.raises(PendingError, match="cannot read the pending list"):
        read_pending(tmp_path / "pending")
