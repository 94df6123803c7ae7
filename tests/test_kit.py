import pytest

from isocross.kit.pdk import (CORNERS, CellNetlistError, cell_netlist, corner, corner_header, corner_header_of,
                              kit_cell_spice)
from isocross.spice.ngspice import run_batch
from isocross.spice.waveform import crossing

TT_HEADER = """.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_global.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_fet.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_bjt.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_diodes.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/tt.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/tt/specialized_cells.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_typical__cap_typical.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_typical__cap_typical__lin.spice
.temp 25
"""

INVERTER = """inverter {name}
{header}.include {cells}
vdd vpwr 0 {vdd}
vin a 0 pwl(0 0 100p 0 200p {vdd} 600p {vdd} 700p 0)
xinv a 0 0 vpwr vpwr y sky130_fd_sc_hd__inv_1
cload y 0 5f
.option noinit
.control
set filetype=binary
tran 1p 1n
write inverter.raw v(a) v(y)
.endc
.end
"""


def test_tt_header(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/opt/pdk")
    assert corner_header("tt", 25) == TT_HEADER
    assert corner_header_of("tt_025C_1v80") == TT_HEADER


def test_rc_follows_device_corner(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/opt/pdk")
    slow = corner_header("ss", 100)
    fast = corner_header("ff", -40)
    assert "parameters_fet_ss.spice" in slow and "corners/ss/specialized_cells.spice" in slow
    assert "parameters_res_high.spice" in slow and "rescap/res_high__cap_high__lin.spice" in slow
    assert "parameters_fet_ff.spice" in fast and "corners/ff.spice" in fast
    assert "parameters_cap_low.spice" in fast and "rescap/res_low__cap_low.spice" in fast
    assert slow.endswith(".temp 100\n") and fast.endswith(".temp -40\n")


def test_corner_table():
    assert corner("tt_025C_1v80") == ("tt", 1.8, 25.0)
    assert corner("ss_100C_1v60") == ("ss", 1.6, 100.0)
    assert corner("ff_n40C_1v95") == ("ff", 1.95, -40.0)


def test_unknown_corner():
    with pytest.raises(ValueError, match="unknown corner 'nokit'"):
        corner("nokit")
    with pytest.raises(ValueError, match="unknown process 'nokit'"):
        corner_header("nokit", 25)


def test_missing_kit(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(FileNotFoundError, match=r"parameters_fet_tt\.spice"):
        corner_header("tt", 25)
    with pytest.raises(FileNotFoundError, match=r"sky130_fd_sc_hd\.spice"):
        kit_cell_spice()


@pytest.mark.slow
@pytest.mark.parametrize("name", list(CORNERS))
def test_inverter_at_corner(tmp_path, name):
    process, vdd, temp = CORNERS[name]
    deck = INVERTER.format(name=name, header=corner_header(process, temp), cells=kit_cell_spice(), vdd=vdd)
    (plot,) = run_batch(deck, tmp_path / name, ["inverter.raw"])["inverter.raw"]
    t, a, y = plot.vector("time"), plot.vector("v(a)"), plot.vector("v(y)")
    assert y[0] == pytest.approx(vdd, abs=0.01)
    assert y[-1] == pytest.approx(vdd, abs=0.01)
    a_rise = crossing(t, a, vdd / 2, True, label="v(a)")
    y_fall = crossing(t, y, vdd / 2, False, label="v(y)")
    a_fall = crossing(t, a, vdd / 2, False, label="v(a)")
    y_rise = crossing(t, y, vdd / 2, True, label="v(y)")
    assert a_rise < y_fall < 500e-12
    assert a_fall < y_rise < 1e-9
    assert y[(t > 400e-12) & (t < 550e-12)].max() < 0.01


# extracted cell netlists

@pytest.mark.slow
def test_cell_netlist_holds_the_extracted_cells(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    netlist = cell_netlist(["sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__dfxtp_1"], tmp_path / "cells.spice")
    text = netlist.read_text()
    assert ".subckt sky130_fd_sc_hd__inv_2 A VGND VNB VPB VPWR Y" in text
    assert ".subckt sky130_fd_sc_hd__dfxtp_1 CLK D VGND VNB VPB VPWR Q" in text
    assert "extracted by Magic" in text and "\nCw0 A VGND " in text


@pytest.mark.slow
def test_unknown_cell_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(CellNetlistError, match=r"(?s)signoff extract failed .*sky130_fd_sc_hd__nocell_1"):
        cell_netlist(["sky130_fd_sc_hd__nocell_1"], tmp_path / "cells.spice")


def test_bench_netlist_is_used_and_must_hold_the_cells(tmp_path, monkeypatch):
    given = tmp_path / "bench.spice"
    given.write_text(".subckt sky130_fd_sc_hd__inv_2 A VGND VNB VPB VPWR Y\n.ends\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(given))
    assert cell_netlist(["sky130_fd_sc_hd__inv_2"], tmp_path / "cells.spice") == given
    with pytest.raises(CellNetlistError, match=r"bench\.spice: no \.subckt sky130_fd_sc_hd__dfxtp_1"):
        cell_netlist(["sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__dfxtp_1"], tmp_path / "cells.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "none.spice"))
    with pytest.raises(CellNetlistError, match=r"none\.spice: no \.subckt"):
        cell_netlist(["sky130_fd_sc_hd__inv_2"], tmp_path / "cells.spice")


def test_no_signoff_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(CellNetlistError, match="signoff is not on PATH"):
        cell_netlist(["sky130_fd_sc_hd__inv_2"], tmp_path / "cells.spice")
    with pytest.raises(CellNetlistError, match="no cell"):
        cell_netlist([], tmp_path / "cells.spice")
