from __future__ import annotations

import re
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from isocross.kit.liberty import cell_logic, kit_liberty, live_levels

SUPPLY_LEVELS = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}

TYPICAL_CORNER = "tt_025C_1v80"

# the fifteen receiver pin kinds
PIN_KINDS = (
    ("sky130_fd_sc_hd__dfxtp_1", "CLK"),
    ("sky130_fd_sc_hd__dfxtp_1", "D"),
    ("sky130_fd_sc_hd__dfrtp_4", "CLK"),
    ("sky130_fd_sc_hd__dfrtp_4", "D"),
    ("sky130_fd_sc_hd__dlxtp_1", "GATE"),
    ("sky130_fd_sc_hd__dlxtp_1", "D"),
    ("sky130_fd_sc_hd__dlclkp_2", "CLK"),
    ("sky130_fd_sc_hd__dlclkp_2", "GATE"),
    ("sky130_fd_sc_hd__sdfxtp_1", "CLK"),
    ("sky130_fd_sc_hd__sdfxtp_1", "D"),
    ("sky130_fd_sc_hd__sdfxtp_1", "SCD"),
    ("sky130_fd_sc_hd__sdfxtp_1", "SCE"),
    ("sky130_fd_sc_hd__edfxtp_1", "CLK"),
    ("sky130_fd_sc_hd__edfxtp_1", "D"),
    ("sky130_fd_sc_hd__edfxtp_1", "DE"),
)


class VictimError(ValueError):
    pass


# single-input drivers that a stimulus can switch, with their sense
DRIVER_PREFIXES = {
    "inv": True,
    "clkinv": True,
    "clkinvlp": True,
    "buf": False,
    "clkbuf": False,
    "clkdlybuf4s50": False,
    "clkdlybuf4s25": False,
    "clkdlybuf4s15": False,
    "clkdlybuf4s18": False,
    "dlygate4sd1": False,
    "dlygate4sd2": False,
    "dlygate4sd3": False,
    "dlymetal6s2s": False,
}


@dataclass(frozen=True)
class Driver:
    cell: str
    input_pin: str
    output_pin: str
    inverting: bool


def driver_of(cell: str) -> Driver:
    """Input, output and sense of a single-input driver cell."""
    match = re.fullmatch(r"sky130_fd_sc_hd__([a-z0-9]+?)_(\d+|lp_\d+|\d+lp)", cell)
    base = match.group(1) if match else None
    if base not in DRIVER_PREFIXES:
        raise ValueError(f"cell {cell} is not a single-input driver that a stimulus can switch")
    inverting = DRIVER_PREFIXES[base]
    return Driver(cell, "A", "Y" if inverting else "X", inverting)


def side_inputs(cell: str, pin: str, liberty=None) -> dict[str, int]:
    """Levels of the other inputs of a receiving cell that keep the arc from pin live, from its Liberty function.

    The function is the same at every corner, so the typical corner's file stands in by default."""
    if (cell, pin) not in PIN_KINDS:
        raise VictimError(f"no side-input levels for {cell} pin {pin}, which is none of the receiver pin kinds")
    path = kit_liberty(TYPICAL_CORNER) if liberty is None else liberty
    return dict(live_levels(cell_logic(path, cell), pin))


@lru_cache(maxsize=None)
def _subckt_ports(netlist: str) -> dict[str, tuple[str, ...]]:
    ports: dict[str, tuple[str, ...]] = {}
    lines = Path(netlist).read_text().splitlines()
    index = 0
    while index < len(lines):
        line = lines[index]
        if line.lower().startswith(".subckt"):
            words = line.split()
            index += 1
            while index < len(lines) and lines[index].startswith("+"):
                words += lines[index][1:].split()
                index += 1
            ports[words[1]] = tuple(w for w in words[2:] if "=" not in w)
            continue
        index += 1
    return ports


def subckt_ports(netlist: Path, cell: str) -> tuple[str, ...]:
    ports = _subckt_ports(str(netlist))
    if cell not in ports:
        raise KeyError(f"{netlist}: no .subckt {cell}")
    return ports[cell]
