from __future__ import annotations

from pathlib import Path

import numpy as np

from isocross.block import block as blocks
from isocross.block.block import instance_cells
from isocross.extraction.rc import Pin, RCNetwork
from isocross.kit import pdk
from isocross.kit.cells import PIN_KINDS, VictimError

# clock, data or enable, by receiver cell and pin
PIN_CLASS = {
    ("sky130_fd_sc_hd__dfxtp_1", "CLK"): "clock",
    ("sky130_fd_sc_hd__dfxtp_1", "D"): "data",
    ("sky130_fd_sc_hd__dfrtp_4", "CLK"): "clock",
    ("sky130_fd_sc_hd__dfrtp_4", "D"): "data",
    ("sky130_fd_sc_hd__dlxtp_1", "GATE"): "clock",
    ("sky130_fd_sc_hd__dlxtp_1", "D"): "data",
    ("sky130_fd_sc_hd__dlclkp_2", "CLK"): "clock",
    ("sky130_fd_sc_hd__dlclkp_2", "GATE"): "enable",
    ("sky130_fd_sc_hd__sdfxtp_1", "CLK"): "clock",
    ("sky130_fd_sc_hd__sdfxtp_1", "D"): "data",
    ("sky130_fd_sc_hd__sdfxtp_1", "SCD"): "data",
    ("sky130_fd_sc_hd__sdfxtp_1", "SCE"): "enable",
    ("sky130_fd_sc_hd__edfxtp_1", "CLK"): "clock",
    ("sky130_fd_sc_hd__edfxtp_1", "D"): "data",
    ("sky130_fd_sc_hd__edfxtp_1", "DE"): "enable",
}

# a latch's D glitch reaches its output while the latch is transparent
GLITCH_DATA_PINS = {("sky130_fd_sc_hd__dlxtp_1", "D")}

# the receiver of each cell whose nets form the fixed sample
SAMPLE_INSTANCE = {
    "sky130_fd_sc_hd__dfxtp_1": "rx[0].dfxtp",
    "sky130_fd_sc_hd__dfrtp_4": "rx[0].dfrtp",
    "sky130_fd_sc_hd__dlxtp_1": "rx[0].dlxtp",
    "sky130_fd_sc_hd__dlclkp_2": "rx[0].dlclkp",
    "sky130_fd_sc_hd__sdfxtp_1": "rx[0].sdfxtp",
    "sky130_fd_sc_hd__edfxtp_1": "rx[0].edfxtp",
}


def pin_class(cell: str, pin: str) -> str:
    if (cell, pin) not in PIN_CLASS:
        raise VictimError(f"{cell} pin {pin} is none of the receiver pin kinds")
    return PIN_CLASS[(cell, pin)]


def has_glitch(cell: str, pin: str) -> bool:
    """Clock and enable pins, and the latch's D, get the two glitch analyses."""
    return pin_class(cell, pin) in ("clock", "enable") or (cell, pin) in GLITCH_DATA_PINS


def sample_victims(network: RCNetwork) -> list[tuple[str, str, str, Pin]]:
    """(net, cell, pin, sink) of the sample victim of every pin kind of the current block."""
    block = blocks.current_block()
    if block.committed:
        return fixed_sample(network)
    netlist = block.file("v")
    return first_sinks(network, instance_cells(netlist), netlist)


def fixed_sample(network: RCNetwork) -> list[tuple[str, str, str, Pin]]:
    sinks = {(p.instance, p.pin): n for n, p in network.pins.items()}
    out = []
    for cell, pin in PIN_KINDS:
        instance = SAMPLE_INSTANCE[cell]
        node = sinks.get((instance, pin))
        if node is None:
            raise KeyError(f"the network has no sink pin {instance}:{pin} ({cell})")
        out.append((network.net_names[int(network.node_net[node])], cell, pin, network.pins[node]))
    return out


def routed_nets(network: RCNetwork) -> set[int]:
    """Nets with a driver and at least one resistor."""
    driven = {int(network.node_net[n]) for n, p in network.pins.items()
              if p.direction == ("O" if p.instance else "I")}
    wired = {int(net) for net in np.unique(network.node_net[network.res_a])}
    return driven & wired


def receiver_pins(network: RCNetwork, cells: dict[str, str], netlist: Path) -> list[tuple[str, str, str, Pin]]:
    """(net, cell, pin, sink) of every pin of the fifteen kinds on a net of the network, by net and then pin."""
    kinds = set(PIN_KINDS)
    found = []
    for node, pin in network.pins.items():
        if not pin.instance:
            continue
        if pin.instance not in cells:
            raise VictimError(f"{netlist}: no instance {pin.instance}, which the network's pin "
                              f"{network.node_names[node]} names")
        if (cells[pin.instance], pin.pin) in kinds:
            found.append((network.net_names[int(network.node_net[node])], cells[pin.instance], pin.pin, pin))
    return sorted(found, key=lambda victim: (victim[0], victim[3].instance, victim[3].pin))


def first_sinks(network: RCNetwork, cells: dict[str, str], netlist: Path) -> list[tuple[str, str, str, Pin]]:
    """Per pin kind, the sink of the first instance of the cell, in name order, whose pin is on a routed net."""
    receivers = sorted({cell for cell, _ in PIN_KINDS})
    if not any(cell in receivers for cell in cells.values()):
        raise VictimError(f"{netlist}: none of the receiver cells "
                          f"({', '.join(c.removeprefix(pdk.LIBRARY + '__') for c in receivers)}) is in the block, "
                          f"so it has no victim")
    routed = routed_nets(network)
    found = first_of_each_kind(victim for victim in receiver_pins(network, cells, netlist)
                               if network.net_index(victim[0]) in routed)
    if not found:
        raise VictimError(f"{netlist}: no pin of a receiver cell is on a routed net, so the block has no victim")
    return found


def first_of_each_kind(victims) -> list[tuple[str, str, str, Pin]]:
    """Per pin kind, in the kinds' order, the victim of the first receiver instance in name order."""
    found: dict[tuple[str, str], tuple[str, str, str, Pin]] = {}
    for victim in victims:
        kind = victim[1:3]
        if kind not in found or (victim[3].instance, victim[0]) < (found[kind][3].instance, found[kind][0]):
            found[kind] = victim
    return [found[kind] for kind in PIN_KINDS if kind in found]


def every_victim(network: RCNetwork, cells: dict[str, str], netlist: Path) -> list[tuple[str, str, str, Pin]]:
    """(net, cell, pin, sink) of every receiver pin of the fifteen kinds, routed or not, by net and then pin."""
    found = receiver_pins(network, cells, netlist)
    if not found:
        raise VictimError(f"{netlist}: no pin of a receiver cell is on a net, so the block has no victim")
    return found
