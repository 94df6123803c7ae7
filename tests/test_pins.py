import math
import re
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from isocross.kit.liberty import kit_liberty
from isocross.kit.pdk import corner, corner_header, corner_header_of, kit_cell_spice
from isocross.spice import pins
from isocross.spice.ngspice import SimulationError
from isocross.spice.pins import (PinLoadError, SETTLE_LIMIT, TAIL_SHARE, edge_charge, held_high, measure_pin_caps,
                                 read_subckts, render_deck)

ROOT = Path(__file__).resolve().parent.parent
PENDING = ROOT / "signoff" / "pending"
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

START, RAMP_END, STOP = 0.5e-9, 0.55e-9, 1.5e-9


def decaying_edge(tail_fraction: float):
    """A current that decays from the start of the ramp, its window's last quarter holding the given share
    of the charge over the ramp."""
    def share(tau):
        ramp = 1 - math.exp(-(RAMP_END - START) / tau)
        return (math.exp(-0.75 * (STOP - START) / tau) - math.exp(-(STOP - START) / tau)) / ramp
    tau = brentq(lambda tau: share(tau) - tail_fraction, 1e-12, 1e-8, xtol=1e-24, rtol=1e-12)
    time = np.linspace(0.0, 2e-9, 400001)
    current = np.where(time >= START, -np.exp(-(time - START) / tau) * 1e-4, 0.0)
    return time, current, tau


def test_limit_values():
    assert TAIL_SHARE == 0.25 and SETTLE_LIMIT == 1e-3 and pins.MISS_FACTOR == 1.35


def test_settled_just_inside_limit():
    time, current, tau = decaying_edge(0.98 * SETTLE_LIMIT)
    charge = edge_charge(time, current, START, RAMP_END, STOP, True, "edge")
    assert charge == pytest.approx(1e-4 * tau * (1 - math.exp(-(RAMP_END - START) / tau)), rel=1e-6, abs=0)


def test_unsettled_just_past_limit():
    time, current, _ = decaying_edge(1.02 * SETTLE_LIMIT)
    with pytest.raises(SimulationError, match=r"edge: the pin current has not settled"):
        edge_charge(time, current, START, RAMP_END, STOP, True, "edge")


def test_steady_current_never_settles():
    time = np.linspace(0.0, 2e-9, 2001)
    with pytest.raises(SimulationError, match="has not settled"):
        edge_charge(time, np.full_like(time, -1e-6), START, RAMP_END, STOP, True, "edge")


def test_no_charge_raises():
    time = np.linspace(0.0, 2e-9, 2001)
    with pytest.raises(SimulationError, match="no charge flows into the pin over the ramp"):
        edge_charge(time, np.zeros_like(time), START, RAMP_END, STOP, True, "edge")


def test_window_past_transient_raises():
    time = np.linspace(0.0, 1e-9, 1001)
    with pytest.raises(SimulationError, match="does not cover"):
        edge_charge(time, -np.ones_like(time), START, RAMP_END, STOP, True, "edge")


@pytest.mark.parametrize("ramp_end", [START, STOP, 0.4e-9])
def test_ramp_outside_window_raises(ramp_end):
    time = np.linspace(0.0, 2e-9, 2001)
    with pytest.raises(PinLoadError, match="deck.sp: cell A edge 1 .rise.: the ramp from .* does not lie inside"):
        edge_charge(time, -np.ones_like(time), START, ramp_end, STOP, True, "deck.sp: cell A edge 1 (rise)")


def test_window_between_time_points():
    # ramp end and window end off the grid, the window end in the last interval
    time = np.array([0.0, 1.0, 2.0, 3.0, 10.0])
    current = np.array([0.0, -2.0, -2.0, 0.0, 0.0])
    assert edge_charge(time, current, 0.5, 2.5, 8.5, True, "edge") == pytest.approx(0.75 + 2.0 + 0.75, rel=1e-6, abs=0)


@pytest.mark.parametrize("rising", [True, False])
def test_charge_over_ramp_alone(rising):
    # 1 mA over the ramp and half of it back just after, so the window holds half the ramp's charge
    corners = np.array([0.0, 0.5, 0.51, 0.54, 0.55, 0.6, 0.61, 0.64, 0.65, 2.0]) * 1e-9
    levels = np.array([0.0, 0.0, -1.0, -1.0, 0.0, 0.0, 0.5, 0.5, 0.0, 0.0]) * 1e-3
    time = np.union1d(np.linspace(0.0, 2e-9, 2001), corners)
    current = np.interp(time, corners, levels) * (1 if rising else -1)
    charge = edge_charge(time, current, START, RAMP_END, STOP, rising, "edge")
    assert charge == pytest.approx((1 if rising else -1) * 1e-3 * 0.04e-9, rel=1e-9, abs=0)


@pytest.mark.parametrize("rising", [True, False])
def test_charge_against_the_edge_raises(rising):
    time, charging, _ = decaying_edge(0.5 * SETTLE_LIMIT)
    current = charging if rising else -charging
    assert (edge_charge(time, current, START, RAMP_END, STOP, rising, "edge") > 0) == rising
    edge = "rising" if rising else "falling"
    with pytest.raises(SimulationError, match=rf"edge: \S+ C flows into the pin on a {edge} edge"):
        edge_charge(time, -current, START, RAMP_END, STOP, rising, "edge")


# misses against the kit

CORNER = "tt_025C_1v80"
KIT_ONE = {("cell", "A", "rise"): 2e-15, ("cell", "A", "fall"): 1e-15}


@pytest.mark.parametrize("ratio, text", [
    (1.351, "1.35 of the kit's rise_capacitance at tt_025C_1v80 (bound 1.35)"),
    (1.349, None),
    (1 / 1.351, "0.74 of the kit's rise_capacitance at tt_025C_1v80 (bound 1.35)"),
    (1 / 1.349, None),
])
def test_miss_just_past_factor(ratio, text):
    rows = pins.miss_rows({("cell", "A", "rise"): ratio * 2e-15}, KIT_ONE, CORNER)
    assert rows == ({"miss:pinload:cell/A/rise": text} if text else {})


@pytest.mark.parametrize("order", [1, -1])
def test_miss_rows_in_either_order(order):
    measured = {("cell", "A", "rise"): 3e-15, ("cell", "A", "fall"): 0.5e-15}
    rows = pins.miss_rows(dict(list(measured.items())[::order]), KIT_ONE, CORNER)
    assert rows == {
        "miss:pinload:cell/A/fall": "0.50 of the kit's fall_capacitance at tt_025C_1v80 (bound 1.35)",
        "miss:pinload:cell/A/rise": "1.50 of the kit's rise_capacitance at tt_025C_1v80 (bound 1.35)",
    }


def test_miss_without_kit_value_raises():
    with pytest.raises(PinLoadError, match="no kit fall_capacitance for cell/B at tt_025C_1v80"):
        pins.miss_rows({("cell", "B", "fall"): 1e-15}, KIT_ONE, CORNER)


MEASURED = {("cell", "A", "rise"): 3e-15, ("cell", "A", "fall"): 1.1e-15}
ROW = "miss:pinload:cell/A/rise  1.50 of the kit's rise_capacitance at tt_025C_1v80 (bound 1.35)"


def test_pending_with_its_miss_passes(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text(f"# measured misses\n{ROW}\n"
                       "miss:pinload:cell/A/fall  1.60 of the kit's fall_capacitance at ss_100C_1v60 (bound 1.35)\n")
    pins.check_pending(pending, MEASURED, KIT_ONE, CORNER)


@pytest.mark.parametrize("text, message", [
    ("# none\n", r"pending: no row for a miss, add 'miss:pinload:cell/A/rise  1\.50 of"),
    (ROW.replace("1.50", "1.49") + "\n", r"pending:1: miss:pinload:cell/A/rise says .*1\.49.* gives .*1\.50"),
    (ROW + "\nmiss:pinload:cell/A/fall  1.10 of the kit's fall_capacitance at tt_025C_1v80 (bound 1.35)\n",
     r"pending:2: miss:pinload:cell/A/fall lies within the factor 1\.35 at tt_025C_1v80, so its row must go"),
    (ROW + "\nmiss:pinload:cell/B/rise  2.00 of the kit's rise_capacitance at tt_025C_1v80 (bound 1.35)\n",
     r"pending:2: miss:pinload:cell/B/rise names a pin that was not measured"),
    (ROW + "\n" + ROW + "\n", r"pending:2: miss:pinload:cell/A/rise at tt_025C_1v80 stands twice"),
    ("miss:pinload:cell/A/rise  about one and a half\n", r"pending:1: miss row miss:pinload:cell/A/rise gives no measured"),
    ("miss:pinload:cell/A/rise  1.5 or so\n", r"pending:1: miss:pinload:cell/A/rise is not of the form"),
    (ROW.replace("/rise", "/fall", 1) + "\n", r"pending:1: miss:pinload:cell/A/fall is not of the form"),
])
def test_pending_that_does_not_match_raises(tmp_path, text, message):
    pending = tmp_path / "pending"
    pending.write_text(text)
    with pytest.raises(PinLoadError, match=message):
        pins.check_pending(pending, MEASURED, KIT_ONE, CORNER)


def test_missing_pending_names_file(tmp_path):
    with pytest.raises(PinLoadError, match=rf"{re.escape(str(tmp_path / 'pending'))}: cannot read the pending list"):
        pins.check_pending(tmp_path / "pending", MEASURED, KIT_ONE, CORNER)


# ngspice runs

@pytest.mark.slow
def test_ideal_capacitor(tmp_path):
    caps = measure_pin_caps([("pinload_cap5f", "A")], ".temp 25", LOADS, 1.8, tmp_path)
    for edge in ("rise", "fall"):
        assert caps[("pinload_cap5f", "A", edge)] == pytest.approx(5e-15, rel=0.01, abs=0)
    assert not (tmp_path / "pinload.raw").exists()


@pytest.mark.slow
def test_moved_node_splits_rise_and_fall(tmp_path):
    # the far end of the 1 fF falls 1.8 V during each rise, so its voltage moves 3.6 V over a rise and 1.8 V over a fall
    caps = measure_pin_caps([("pinload_moved", "A")], ".temp 25", LOADS, 1.8, tmp_path, slew=50e-12, period=2e-9)
    assert caps[("pinload_moved", "A", "rise")] == pytest.approx(2e-15 + 2 * 1e-15, rel=0.01, abs=0)
    assert caps[("pinload_moved", "A", "fall")] == pytest.approx(2e-15 + 1e-15, rel=0.01, abs=0)


@pytest.mark.slow
def test_slow_pin_raises(tmp_path):
    with pytest.raises(SimulationError, match=r"pinload_slow A edge 1 \(rise\): the pin current has not settled"):
        measure_pin_caps([("pinload_cap5f", "A"), ("pinload_slow", "A")], ".temp 25", LOADS, 1.8, tmp_path)


@pytest.mark.slow
def test_dc_path_raises(tmp_path):
    with pytest.raises(SimulationError, match=r"pinload_leak A edge 1 \(rise\): the pin current has not settled"):
        measure_pin_caps([("pinload_leak", "A")], ".temp 25", LOADS, 1.8, tmp_path)


@pytest.mark.slow
def test_missing_subcircuit_in_ngspice_raises(tmp_path):
    with pytest.raises(SimulationError, match="deck.log"):
        measure_pin_caps([("pinload_broken", "A")], ".temp 25", LOADS, 1.8, tmp_path)


@pytest.mark.slow
def test_extracted_output_is_no_input(tmp_path, extracted_cells):
    netlist = extracted_cells(*sorted({cell for cell, _ in KIT_PINS}))
    with pytest.raises(PinLoadError, match=rf"{re.escape(str(netlist))}:\d+: pin Q of {PREFIX}dfxtp_1 .* is no input"):
        measure_pin_caps([(PREFIX + "dfxtp_1", "Q")], corner_header_of(CORNER), netlist, 1.8, tmp_path)


@pytest.mark.slow
def test_kit_pins_at_tt(tmp_path, extracted_cells):
    netlist = extracted_cells(*sorted({cell for cell, _ in KIT_PINS}))
    _, vdd, _ = corner(CORNER)
    caps = measure_pin_caps(KIT_PINS, corner_header_of(CORNER), netlist, vdd, tmp_path)
    assert set(caps) == {(cell, pin, edge) for cell, pin in KIT_PINS for edge in ("rise", "fall")}

    liberty = kit_liberty(CORNER)
    kit = {}
    for cell, pin in KIT_PINS:
        values = liberty_pin_caps(liberty, cell, pin)
        for edge in ("rise", "fall"):
            kit[(cell, pin, edge)] = values[f"{edge}_capacitance"]

    print(f"\nextracted cells at {CORNER} against {liberty.name} (fF)")
    print(f"{'cell':<26} {'pin':<4} {'edge':<5} {'ngspice':>8} {'kit':>7} {'ratio':>6}")
    for key in sorted(caps):
        print(f"{key[0]:<26} {key[1]:<4} {key[2]:<5} {caps[key] * 1e15:8.3f} {kit[key] * 1e15:7.3f} "
              f"{caps[key] / kit[key]:6.3f}")

    # a miss stands on the pending list instead of failing here
    pins.check_pending(PENDING, caps, kit, CORNER)
