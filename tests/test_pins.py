import math
import re
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from isocross.kit import corner_header, kit_cell_spice
from isocross.liberty import kit_liberty
from isocross.ngspice import SimulationError
from isocross.pins import (
    SETTLE_LIMIT, TAIL_SHARE, PinLoadError, edge_charge, held_high, measure_pin_caps, read_subckts, render_deck,
)

CASES = Path(__file__).parent / "cases"
LOADS = CASES / "pinload_cells.spice"
PREFIX = "sky130_fd_sc_hd__"
KIT_PINS = [(PREFIX + "inv_2", "A"), (PREFIX + "dfxtp_1", "CLK"), (PREFIX + "dfxtp_1", "D")]


def liberty_pin_caps(path: Path, cell: str, pin: str) -> dict[str, float]:
    """capacitance, rise_capacitance and fall_capacitance of one pin, in farad."""
    text = path.read_text()
    unit = re.search(r"capacitive_load_unit\s*\(\s*([\d.eE+-]+)\s*,\s*\"?(\w+)\"?\s*\)", text)
    if unit is None:
        raise ValueError(f"{path}: no capacitive_load_unit")
    scale = float(unit.group(1)) * {"ff": 1e-15, "pf": 1e-12}[unit.group(2).lower()]

    cell_match = re.search(rf"\bcell\s*\(\s*\"?{re.escape(cell)}\"?\s*\)\s*\{{", text)
    if cell_match is None:
        raise ValueError(f"{path}: no cell {cell}")
    pin_match = re.compile(rf"\bpin\s*\(\s*\"?{re.escape(pin)}\"?\s*\)\s*\{{").search(text, cell_match.end())
    if pin_match is None:
        raise ValueError(f"{path}: no pin {pin} in cell {cell}")

    # attributes of the pin group itself, not of its timing groups
    depth, position, body = 1, pin_match.end(), []
    while depth:
        brace = re.compile(r"[{}]").search(text, position)
        if depth == 1:
            body.append(text[position:brace.start()])
        depth += 1 if brace.group() == "{" else -1
        position = brace.end()
    values = {}
    for name in ("capacitance", "rise_capacitance", "fall_capacitance"):
        found = re.search(rf"(?<!\w){name}\s*:\s*([\d.eE+-]+)\s*;", "".join(body))
        if found is None:
            raise ValueError(f"{path}: pin {pin} of {cell} has no {name}")
        values[name] = float(found.group(1)) * scale
    return values


# netlist reading

def test_ports_in_order_with_continuation_and_params(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(
        "* cells\n"
        ".subckt Cell_A Z VGND\n+ A VPWR params: w=1\n"
        "x1 VPWR A Z VPWR sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n"
        "x2 Z A VGND VGND sky130_fd_pr__nfet_01v8 w=1 l=0.15\n"
        "c1 A VGND 0.1f\n"
        ".ends\n"
        ".subckt cell_a A Z\n.ends\n"
    )
    subckt = read_subckts(netlist)["cell_a"]
    assert subckt.name == "Cell_A"
    assert subckt.ports == ("Z", "VGND", "A", "VPWR")
    assert subckt.line == 2
    assert subckt.gates == {"a"}
    assert subckt.conducting == {"vpwr", "z", "vgnd"}


def test_include_followed(tmp_path):
    (tmp_path / "inner.spice").write_text(".subckt inner A VGND\nc1 A VGND 1f\n.ends\n")
    outer = tmp_path / "outer.spice"
    outer.write_text('.include "inner.spice"\n')
    assert read_subckts(outer)["inner"].path == tmp_path / "inner.spice"


def test_kit_port_order():
    subckts = read_subckts(kit_cell_spice())
    assert subckts[PREFIX + "dfxtp_1"].ports == ("CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q")
    assert subckts[PREFIX + "inv_2"].ports == ("A", "VGND", "VNB", "VPB", "VPWR", "Y")


def test_missing_netlist_names_file(tmp_path):
    with pytest.raises(PinLoadError, match=re.escape(str(tmp_path / "none.spice"))):
        read_subckts(tmp_path / "none.spice")


@pytest.mark.parametrize("text, message", [
    ("* top\n.subckt\nc1 a b 1f\n.ends\n", r"cells\.spice:2: \.subckt line has no name"),
    ("* top\n.subckt lonely\n.ends\n", r"cells\.spice:2: \.subckt line has no name or no ports"),
    (".subckt open A B\nc1 A B 1f\n", r"cells\.spice:1: \.subckt open has no \.ends"),
    (".subckt twice A A\n.ends\n", r"cells\.spice:1: \.subckt twice repeats a port"),
    ("c1 a b 1f\n.ends\n", r"cells\.spice:2: \.ends without \.subckt"),
    ("+ A B\n", r"cells\.spice:1: continuation line"),
])
def test_garbled_netlist(tmp_path, text, message):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(text)
    with pytest.raises(PinLoadError, match=message):
        read_subckts(netlist)


def test_unknown_cell_named(tmp_path):
    with pytest.raises(PinLoadError, match=rf"{re.escape(str(kit_cell_spice()))}: no \.subckt {PREFIX}nocell_1"):
        measure_pin_caps([(PREFIX + "nocell_1", "A")], corner_header("tt", 25), kit_cell_spice(), 1.8, tmp_path)
    assert not (tmp_path / "deck.sp").exists()


@pytest.mark.parametrize("pin, message", [("Y", "pin Y .* is no input"), ("B", "has no pin B")])
def test_pin_that_is_no_input(tmp_path, pin, message):
    with pytest.raises(PinLoadError, match=rf"sky130_fd_sc_hd\.spice:\d+: .*{message}"):
        measure_pin_caps([(PREFIX + "inv_2", pin)], corner_header("tt", 25), kit_cell_spice(), 1.8, tmp_path)


def test_nothing_to_measure(tmp_path):
    with pytest.raises(PinLoadError, match="no cell pin"):
        measure_pin_caps([], "", LOADS, 1.8, tmp_path)


@pytest.mark.parametrize("slew, period", [(50e-12, 100e-12), (0.0, 1e-9)])
def test_ramp_that_does_not_fit(tmp_path, slew, period):
    with pytest.raises(PinLoadError, match="do not make a ramp"):
        measure_pin_caps([("pinload_cap5f", "A")], "", LOADS, 1.8, tmp_path, slew=slew, period=period)


# side inputs

def instance_line(deck: str, cell: str) -> list[str]:
    (line,) = [line for line in deck.splitlines() if line.startswith("xpin") and line.endswith(" " + cell)]
    return line.split()[1:-1]


@pytest.mark.parametrize("cell, pin, expected", [
    ("dfxtp_1", "CLK", ["pin0", "0", "0", "0", "pin_vdd", "pin_vdd", "pin0_q"]),
    ("dfrtp_4", "CLK", ["pin0", "0", "pin_vdd", "0", "0", "pin_vdd", "pin_vdd", "pin0_q"]),
    ("dlxtp_1", "D", ["pin0", "pin_vdd", "0", "0", "pin_vdd", "pin_vdd", "pin0_q"]),
    ("dlxtp_1", "GATE", ["0", "pin0", "0", "0", "pin_vdd", "pin_vdd", "pin0_q"]),
    ("dlclkp_2", "CLK", ["pin0", "pin_vdd", "0", "0", "pin_vdd", "pin_vdd", "pin0_gclk"]),
    ("dlclkp_2", "GATE", ["0", "pin0", "0", "0", "pin_vdd", "pin_vdd", "pin0_gclk"]),
    ("sdfxtp_1", "SCD", ["0", "0", "pin0", "pin_vdd", "0", "0", "pin_vdd", "pin_vdd", "pin0_q"]),
    ("edfxtp_1", "CLK", ["pin0", "0", "pin_vdd", "0", "0", "pin_vdd", "pin_vdd", "pin0_q"]),
])
def test_side_input_levels(cell, pin, expected):
    netlist = kit_cell_spice()
    deck = render_deck([(PREFIX + cell, pin)], read_subckts(netlist), "* no models", netlist, 1.8, 50e-12, 1e-9)
    assert instance_line(deck, PREFIX + cell) == expected


def test_held_high_by_family():
    assert held_high(PREFIX + "dfrtp_1", "D") == {"RESET_B", "SET_B"}
    assert "GATE" in held_high(PREFIX + "dlclkp_4", "CLK")
    assert "GATE" not in held_high(PREFIX + "dlclkp_4", "GATE")


def test_deck_starts_with_title_and_includes_path_header(tmp_path):
    header = tmp_path / "header.spice"
    deck = render_deck([("pinload_cap5f", "A")], read_subckts(LOADS), header, LOADS, 1.8, 50e-12, 1e-9)
    lines = deck.splitlines()
    assert lines[0] == "* isocross pin load at 1.8 V"
    assert lines[1] == f'.include "{header}"'
    assert lines[2] == f'.include "{LOADS.resolve()}"'
    assert "vpin0 pin0 0 pwl(0 0 1e-09 0 1.05e-09 1.8 2e-09 1.8 2.05e-09 0 " in deck
    assert "write pinload.raw i(vpin0)" in deck


# settling

def exponential_edge(tail_fraction: float):
    """A decaying current over a 1 ns window whose last quarter holds the given share of its charge."""
    def share(tau):
        return (math.exp(-0.75e-9 / tau) - math.exp(-1e-9 / tau)) / (1 - math.exp(-1e-9 / tau))
    tau = brentq(lambda tau: share(tau) - tail_fraction, 1e-12, 1e-8)
    time = np.linspace(0.0, 2e-9, 400001)
    current = np.where(time >= 0.5e-9, -np.exp(-(time - 0.5e-9) / tau) * 1e-4, 0.0)
    return time, current, tau


def test_settle_limit_values():
    assert TAIL_SHARE == 0.25 and SETTLE_LIMIT == 1e-3


def test_settled_just_inside_limit():
    time, current, tau = exponential_edge(0.98 * SETTLE_LIMIT)
    charge = edge_charge(time, current, 0.5e-9, 1.5e-9, "edge")
    assert charge == pytest.approx(-1e-4 * tau * (1 - math.exp(-1e-9 / tau)), rel=1e-6)


def test_unsettled_just_past_limit():
    time, current, _ = exponential_edge(1.02 * SETTLE_LIMIT)
    with pytest.raises(SimulationError, match=r"edge: the pin current has not settled"):
        edge_charge(time, current, 0.5e-9, 1.5e-9, "edge")


def test_steady_current_never_settles():
    time = np.linspace(0.0, 2e-9, 2001)
    with pytest.raises(SimulationError, match="has not settled"):
        edge_charge(time, np.full_like(time, 1e-6), 0.5e-9, 1.5e-9, "edge")


def test_no_charge_raises():
    time = np.linspace(0.0, 2e-9, 2001)
    with pytest.raises(SimulationError, match="no charge"):
        edge_charge(time, np.zeros_like(time), 0.5e-9, 1.5e-9, "edge")


def test_window_past_transient_raises():
    time = np.linspace(0.0, 1e-9, 1001)
    with pytest.raises(SimulationError, match="does not cover"):
        edge_charge(time, np.ones_like(time), 0.5e-9, 1.5e-9, "edge")


def test_window_between_time_points():
    time = np.array([0.0, 1.0, 2.0, 3.0, 10.0])
    current = np.array([0.0, 2.0, 2.0, 0.0, 0.0])
    assert edge_charge(time, current, 0.5, 8.5, "edge") == pytest.approx(0.75 + 2.0 + 1.0)


# ngspice runs

@pytest.mark.slow
def test_ideal_capacitor(tmp_path):
    caps = measure_pin_caps([("pinload_cap5f", "A")], ".temp 25", LOADS, 1.8, tmp_path)
    for edge in ("rise", "fall"):
        assert caps[("pinload_cap5f", "A", edge)] == pytest.approx(5e-15, rel=0.02)
    assert not (tmp_path / "pinload.raw").exists()


@pytest.mark.slow
def test_slow_pin_raises(tmp_path):
    with pytest.raises(SimulationError, match=r"pinload_slow A edge 1 \(rise\): the pin current has not settled"):
        measure_pin_caps([("pinload_cap5f", "A"), ("pinload_slow", "A")], ".temp 25", LOADS, 1.8, tmp_path)


@pytest.mark.slow
def test_missing_subcircuit_in_ngspice_raises(tmp_path):
    with pytest.raises(SimulationError, match="deck.log"):
        measure_pin_caps([("pinload_broken", "A")], ".temp 25", LOADS, 1.8, tmp_path)


@pytest.mark.slow
def test_kit_pins_at_tt(tmp_path):
    caps = measure_pin_caps(KIT_PINS, corner_header("tt", 25), kit_cell_spice(), 1.8, tmp_path)
    assert set(caps) == {(cell, pin, edge) for cell, pin in KIT_PINS for edge in ("rise", "fall")}

    liberty = kit_liberty("tt_025C_1v80")
    print(f"\nkit plain SPICE at tt against {liberty.name} (fF)")
    print(f"{'cell':<26} {'pin':<4} {'rise':>7} {'fall':>7} {'lib rise':>9} {'lib fall':>9} {'lib cap':>8}")
    for cell, pin in KIT_PINS:
        rise, fall = caps[(cell, pin, "rise")], caps[(cell, pin, "fall")]
        kit = liberty_pin_caps(liberty, cell, pin)
        print(f"{cell:<26} {pin:<4} {rise * 1e15:7.3f} {fall * 1e15:7.3f} {kit['rise_capacitance'] * 1e15:9.3f} "
              f"{kit['fall_capacitance'] * 1e15:9.3f} {kit['capacitance'] * 1e15:8.3f}")
        assert 1e-15 < rise < 10e-15
        assert 1e-15 < fall < 10e-15
