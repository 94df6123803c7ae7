from __future__ import annotations

import re
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

SUPPLY_LEVELS = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}

TYPICAL_CORNER = "tt_025C_1v80"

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
    # imported here, since kit and victims import this module
    from .liberty import cell_logic, kit_liberty, live_levels
    from .victims import PIN_KINDS, VictimError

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


def plain(name: str) -> str:
    r"""Name with the backslash escapes of SPEF and OpenSTA removed (rx\[0\]\.dfxtp is rx[0].dfxtp)."""
    return re.sub(r"\\(.)", r"\1", name)


def instance_cells(verilog: Path) -> dict[str, str]:
    """Instance name to cell name from a flat gate-level netlist, names in plain form."""
    text = Path(verilog).read_text()
    cells: dict[str, str] = {}
    for match in re.finditer(r"^\s*(sky130_\w+)\s+(\\\S+|\w+)\s*\(", text, re.M):
        # a Verilog escaped identifier runs from the backslash to white space and holds no escapes
        name = match.group(2).removeprefix("\\")
        if name in cells:
            line = text.count("\n", 0, match.start(2)) + 1
            raise ValueError(f"{verilog}:{line}: instance {name} appears twice")
        cells[name] = match.group(1)
    if not cells:
        raise ValueError(f"{verilog}: no cell instance found")
    return cells
