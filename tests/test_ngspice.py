from contextlib import contextmanager

import numpy as np
import pytest

from isocross.kit.pdk import corner_header, kit_cell_spice
from isocross.spice import ngspice
from isocross.spice.ngspice import SPICEINIT, SimulationError, alarm_lines, run_batch

RC_DECK = """{title}
vin in 0 pwl({pwl})
rload in {sink} 1k
cload {sink} 0 1p
{netlist}
.control
set filetype=binary
tran 10p 5n
write step.raw v({sink}) v(in)
{extra}
.endc
.end
"""


def rc_deck(pwl="0 0 1n 1.8", extra="", netlist="", title="runner rc step", sink="sink"):
    return RC_DECK.format(title=title, pwl=pwl, extra=extra, netlist=netlist, sink=sink)


# message forms of ngspice 45, taken from its output on the faults tested below
NGSPICE_ALARMS = [
    "Warning : voltage source vin has non-increasing PWL time points.",
    "Error: unknown subckt: xload sink nokit_cell",
    "warning, can't find model 'nokit_nfet' from line",
    "Error on line 5 or its substitute:",
    "Error: Could not find include file /tmp/nokit/models.spice",
    "ERROR: fatal error in ngspice, exit(1)",
    "Error: parameter 'nokit_param' not found,",
    "Warning: singular matrix:  check node a",
    "Warning: Dynamic gmin stepping failed",
    "Error: Transient op failed, timestep too small",
    'doAnalyses: TRAN:  Timestep too small; time = 5e-10, timestep = 1.25e-23: trouble with node "out"',
    "tran simulation(s) aborted",
    "Transient solution failed -",
    "Error: incomplete or empty netlist",
    "Warning: 'rload in sink' is not a valid resistor instance line, ignored!",
    "Warning from checkvalid: vector nonode is not available or has zero length.",
    "Error during 'write': no writable vector found.",
    "Undefined parameter [nokit_r]",
    "Cannot compute substitute",
    "nokit_command: no such command available in ngspice",
]

GOOD_LOG = """
Note: Compatibility modes selected: hs a


Circuit: error and warning checks

Doing analysis at TEMP = 27.000000 and TNOM = 27.000000

Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
in                                           0
error_net                                    0
warning                                      0
vin#branch                                   0


No. of Data Rows : 511
binary raw file "step.raw"
Reset re-loads circuit error and warning checks
Note: Simulation executed from .control section
"""


def test_spiceinit_settings():
    assert SPICEINIT.splitlines() == [
        "set num_threads=1", "set ng_nomodcheck", "set ngbehavior=hsa", "set norefvalue", "set numdgt=10"]


def test_alarm_lines_on_ngspice_forms():
    log = "\n".join(["Note: fine", *NGSPICE_ALARMS, "    Simulation interrupted due to error!"]) + "\n"
    assert alarm_lines(log) == [(number, line) for number, line in enumerate(NGSPICE_ALARMS, 2)]


def test_alarm_lines_pass_names_holding_error():
    assert alarm_lines(GOOD_LOG) == []


@pytest.mark.slow
def test_good_run(tmp_path):
    folder = tmp_path / "batch"
    results = run_batch(rc_deck(), folder, ["step.raw"])
    (plot,) = results["step.raw"]
    assert plot.variables == ["time", "v(sink)", "v(in)"]
    sink = plot.vector("v(sink)")
    assert sink[-1] == pytest.approx(1.8, rel=0.05, abs=0)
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
    assert results["short.raw"][0].vector("time")[-1] == pytest.approx(2e-9, rel=1e-6, abs=0)
    assert results["step.raw"][0].vector("time")[-1] == pytest.approx(5e-9, rel=1e-6, abs=0)


@pytest.mark.slow
def test_non_increasing_pwl_fails(tmp_path):
    deck = rc_deck(pwl="0 0 1n 0 0.9n 1.8 2n 1.8")
    with pytest.raises(SimulationError, match=r"deck\.log:\d+: Warning : voltage source vin has non-increasing PWL"):
        run_batch(deck, tmp_path, ["step.raw"])
    assert not (tmp_path / "step.raw").exists()


# each fault with the ngspice message that must fail the run; several of them exit with code 0
FAULTS = {
    "syntax": ({"replace": ("rload in sink 1k", "rload in sink")},
               r"Warning: 'rload in sink' is not a valid resistor"),
    "unknown subcircuit": ({"netlist": "xload sink nokit_cell"}, r"Error: unknown subckt: xload sink nokit_cell"),
    "unknown model": ({"netlist": "m1 sink in 0 0 nokit_nfet w=1u l=0.15u"},
                      r"warning, can't find model 'nokit_nfet'"),
    "bad include": ({"netlist": ".include {folder}/nokit/models.spice"},
                    r"Error: Could not find include file .*nokit/models\.spice"),
    "unknown alterparam": ({"netlist": ".param rvalue=1k",
                            "extra": "alterparam nokit_param=2k\nreset\ntran 10p 5n\nwrite step.raw v(sink)"},
                           r"Error: parameter 'nokit_param' not found"),
    "undefined parameter": ({"netlist": "rextra sink 0 {{nokit_r}}"}, r"Undefined parameter \[nokit_r\]"),
    # a floating resistor still gives a waveform after gmin stepping
    "singular matrix": ({"netlist": "rfloat a b 1k"}, r"Warning: singular matrix:  check node a"),
    # a source with no solution once the input passes 0.9 V
    "timestep too small": ({"netlist": "bloop out 0 v = v(in) > 0.9 ? (v(out) < 0.5 ? 1 : 0) : 0\nrout out 0 1k"},
                           r"doAnalyses: TRAN:  Timestep too small"),
    "unknown command": ({"extra": "nokit_command"}, r"nokit_command: no such command available"),
}


@pytest.mark.slow
@pytest.mark.parametrize("fault", list(FAULTS))
def test_fault_fails(tmp_path, fault):
    change, message = FAULTS[fault]
    folder = tmp_path / "batch"
    if "replace" in change:
        deck = rc_deck().replace(*change["replace"])
    else:
        deck = rc_deck(netlist=change.get("netlist", "").format(folder=tmp_path), extra=change.get("extra", ""))
    with pytest.raises(SimulationError, match=rf"deck\.log:\d+: {message}"):
        run_batch(deck, folder, ["step.raw"])


@pytest.mark.slow
def test_log_keeps_whole_lines(tmp_path):
    # 400 echo lines overfill the stdout buffer of ngspice, so the message on stderr lands
    # while a line is half written
    echoes = "\n".join(f"echo filler line {number} of the log" for number in range(400))
    deck = rc_deck(extra=echoes + "\nnokit_command\necho done")
    with pytest.raises(SimulationError, match=r"deck\.log:\d+: nokit_command: no such command available in ngspice$"):
        run_batch(deck, tmp_path, ["step.raw"])
    lines = (tmp_path / "deck.log").read_text().splitlines()
    assert [line for line in lines if line.startswith("filler")] == [
        f"filler line {number} of the log" for number in range(400)]


def test_last_line_without_newline_is_ended(tmp_path, monkeypatch):
    # a stand-in for ngspice whose output stops in the middle of a line
    tools = tmp_path / "bin"
    tools.mkdir()
    fake = tools / "ngspice"
    fake.write_text("#!/bin/sh\nprintf 'Note: Compatibility modes selected: hs a\\nlast words'\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", str(tools))
    assert run_batch(rc_deck(), tmp_path / "batch", []) == {}
    log = (tmp_path / "batch" / "deck.log").read_bytes()
    assert log.splitlines(keepends=True)[-1] == b"last words\n"
    assert log == b"Note: Compatibility modes selected: hs a\nlast words\n"


@pytest.mark.slow
def test_names_holding_error_pass(tmp_path):
    deck = rc_deck(title="error and warning checks", sink="error_net",
                   netlist="rwarn error_net warning 1k\ncwarn warning 0 1p")
    plots = run_batch(deck, tmp_path, ["step.raw"])
    assert plots["step.raw"][0].variables == ["time", "v(error_net)", "v(in)"]
    log = (tmp_path / "deck.log").read_text()
    assert "Circuit: error and warning checks" in log
    assert "\nerror_net " in log and "\nwarning " in log


@pytest.mark.slow
def test_missing_vector_fails(tmp_path):
    deck = rc_deck().replace("write step.raw v(sink) v(in)", "write step.raw v(sink) v(nonode)")
    with pytest.raises(SimulationError, match=r"deck\.log:\d+: Warning from checkvalid: vector nonode is not available"):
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


def test_ngspice_runs_inside_a_slot(tmp_path, monkeypatch):
    events = []
    run_logged = ngspice._run_logged

    @contextmanager
    def slot():
        events.append("take")
        try:
            yield
        finally:
            events.append("free")

    def logged(*args):
        events.append("run")
        return run_logged(*args)

    monkeypatch.setattr(ngspice, "slot", slot)
    monkeypatch.setattr(ngspice, "_run_logged", logged)
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(SimulationError, match="ngspice not found on PATH"):
        run_batch(rc_deck(), tmp_path / "batch", ["step.raw"])
    assert events == ["take", "run", "free"]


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


def test_kit_diode_notice_alone_passes():
    notice = "Warning: xpin7.x0:ndiode: IKR too small - model effect disabled!"
    assert alarm_lines(notice + "\n") == []
    for near in (notice + " again", "Warning: xpin7.x0:ndiode: BV too small - model effect disabled!",
                 "Warning: xpin7.x0:pdiode: IKR too small - model effect disabled!"):
        assert alarm_lines(near + "\n") == [(1, near)]


@pytest.mark.slow
def test_antenna_diode_cell_runs_clean(tmp_path, extracted_cells):
    netlist = extracted_cells("sky130_fd_sc_hd__diode_2")
    deck = (f"antenna diode\n{corner_header('tt', 25)}.include {netlist}\n"
            "vin in 0 pwl(0 0 1n 1.8)\nxd in 0 0 vpwr vpwr sky130_fd_sc_hd__diode_2\nvpwr vpwr 0 1.8\n"
            ".control\nset filetype=binary\ntran 10p 2n\nwrite diode.raw v(in)\n.endc\n.end\n")
    log = tmp_path / "deck.log"
    run_batch(deck, tmp_path, ["diode.raw"])
    assert "IKR too small" in log.read_text()
