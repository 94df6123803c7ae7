import numpy as np
import pytest

from isocross.kit import corner_header, kit_cell_spice
from isocross.ngspice import BENIGN, SPICEINIT, SimulationError, alarm_lines, run_batch

RC_DECK = """runner rc step
vin in 0 pwl({pwl})
rload in sink 1k
cload sink 0 1p
.option noinit
.control
set filetype=binary
tran 10p 5n
write step.raw v(sink) v(in)
{extra}
.endc
.end
"""


def rc_deck(pwl="0 0 1n 1.8", extra=""):
    return RC_DECK.format(pwl=pwl, extra=extra)


def test_spiceinit_settings():
    assert SPICEINIT.splitlines() == [
        "set num_threads=1", "set ng_nomodcheck", "set ngbehavior=hsa", "set norefvalue", "set numdgt=10"]


def test_alarm_lines_any_case():
    log = "Note: fine\nERROR: bad\nthe Warning here\nwarnings\nnothing\n"
    assert alarm_lines(log) == [(2, "ERROR: bad"), (3, "the Warning here"), (4, "warnings")]
    assert BENIGN == ()


@pytest.mark.slow
def test_good_run(tmp_path):
    folder = tmp_path / "batch"
    results = run_batch(rc_deck(), folder, ["step.raw"])
    (plot,) = results["step.raw"]
    assert plot.variables == ["time", "v(sink)", "v(in)"]
    sink = plot.vector("v(sink)")
    assert sink[-1] == pytest.approx(1.8, rel=0.05)
    assert np.all(np.diff(sink) >= -1e-9)
    assert not (folder / "step.raw").exists()
    assert (folder / "deck.sp").read_text() == rc_deck()
    assert (folder / ".spiceinit").read_text() == SPICEINIT
    assert "binary raw file" in (folder / "deck.log").read_text()


@pytest.mark.slow
def test_keep_raw(tmp_path):
    run_batch(rc_deck(), tmp_path, ["step.raw"], keep_raw=True)
    assert (tmp_path / "step.raw").stat().st_size > 0


@pytest.mark.slow
def test_two_raw_files(tmp_path):
    deck = rc_deck(extra="tran 10p 2n\nwrite short.raw v(sink)")
    results = run_batch(deck, tmp_path, ["step.raw", "short.raw"])
    assert results["short.raw"][0].vector("time")[-1] == pytest.approx(2e-9)
    assert results["step.raw"][0].vector("time")[-1] == pytest.approx(5e-9)


@pytest.mark.slow
def test_non_increasing_pwl_fails(tmp_path):
    deck = rc_deck(pwl="0 0 1n 0 0.9n 1.8 2n 1.8")
    with pytest.raises(SimulationError, match=r"deck\.log:\d+: Warning.*non-increasing PWL"):
        run_batch(deck, tmp_path, ["step.raw"])
    assert not (tmp_path / "step.raw").exists()


@pytest.mark.slow
def test_syntax_error_fails(tmp_path):
    deck = rc_deck().replace("rload in sink 1k", "rload in sink")
    with pytest.raises(SimulationError, match=r"deck\.log:\d+: .*not a valid resistor"):
        run_batch(deck, tmp_path, ["step.raw"])


@pytest.mark.slow
def test_unknown_subcircuit_fails(tmp_path):
    deck = rc_deck().replace("cload sink 0 1p", "cload sink 0 1p\nxload sink nokit_cell")
    with pytest.raises(SimulationError, match=r"deck\.log:\d+: Error: unknown subckt"):
        run_batch(deck, tmp_path, ["step.raw"])


@pytest.mark.slow
def test_missing_vector_fails(tmp_path):
    deck = rc_deck().replace("write step.raw v(sink) v(in)", "write step.raw v(sink) v(nonode)")
    with pytest.raises(SimulationError, match=r"deck\.log:\d+: .*nonode is not available"):
        run_batch(deck, tmp_path, ["step.raw"])


@pytest.mark.slow
def test_no_raw_written_fails(tmp_path):
    # a raw file of the same name left from an earlier run must not pass
    (tmp_path / "step.raw").write_bytes(b"stale")
    deck = rc_deck().replace("write step.raw v(sink) v(in)", "")
    with pytest.raises(SimulationError, match=r"step\.raw: raw file not written \(see .*deck\.log\)"):
        run_batch(deck, tmp_path, ["step.raw"])


@pytest.mark.slow
def test_other_raw_name_fails(tmp_path):
    with pytest.raises(SimulationError, match=r"trial_0\.raw: raw file not written"):
        run_batch(rc_deck(), tmp_path, ["step.raw", "trial_0.raw"])
    assert not (tmp_path / "step.raw").exists()


def test_ngspice_not_found(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(SimulationError, match=r"ngspice not found on PATH, so .*deck\.sp was not simulated"):
        run_batch(rc_deck(), tmp_path / "batch", ["step.raw"])


@pytest.mark.slow
def test_kit_models_pass_and_warning_still_fails(tmp_path):
    deck = f"""kit inverter
{corner_header("tt", 25)}.include {kit_cell_spice()}
vdd vpwr 0 1.8
vin a 0 pwl({{pwl}})
xinv a 0 0 vpwr vpwr y sky130_fd_sc_hd__inv_1
cload y 0 2f
.control
set filetype=binary
tran 1p 600p
write inv.raw v(a) v(y)
.endc
.end
"""
    plots = run_batch(deck.format(pwl="0 0 100p 0 200p 1.8"), tmp_path / "good", ["inv.raw"])
    assert plots["inv.raw"][0].vector("v(y)")[-1] == pytest.approx(0.0, abs=0.01)
    with pytest.raises(SimulationError, match=r"Warning.*non-increasing PWL"):
        run_batch(deck.format(pwl="0 0 200p 0 100p 1.8"), tmp_path / "bad", ["inv.raw"])
