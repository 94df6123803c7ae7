from __future__ import annotations

import re
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

SUPPLY_LEVELS = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}

# levels of the side inputs that let each victim arc through; a flop's clock
# victim holds D and releases reset, a data victim holds the clock low so that
# the master latch is transparent and D sees its full load
SIDE_INPUTS = {
    ("sky130_fd_sc_hd__dfxtp_1", "CLK"): {"D": 0},
    ("sky130_fd_sc_hd__dfxtp_1", "D"): {"CLK": 0},
    ("sky130_fd_sc_hd__dfrtp_4", "CLK"): {"D": 0, "RESET_B": 1},
    ("sky130_fd_sc_hd__dfrtp_4", "D"): {"CLK": 0, "RESET_B": 1},
    ("sky130_fd_sc_hd__dlxtp_1", "GATE"): {"D": 0},
    ("sky130_fd_sc_hd__dlxtp_1", "D"): {"GATE": 1},
    ("sky130_fd_sc_hd__dlclkp_2", "CLK"): {"GATE": 1},
    ("sky130_fd_sc_hd__dlclkp_2", "GATE"): {"CLK": 0},
    ("sky130_fd_sc_hd__sdfxtp_1", "CLK"): {"D": 0, "SCD": 0, "SCE": 0},
    ("sky130_fd_sc_hd__sdfxtp_1", "D"): {"CLK": 0, "SCD": 0, "SCE": 0},
    ("sky130_fd_sc_hd__sdfxtp_1", "SCD"): {"CLK": 0, "D": 0, "SCE": 1},
    ("sky130_fd_sc_hd__sdfxtp_1", "SCE"): {"CLK": 0, "D": 0, "SCD": 1},
    ("sky130_fd_sc_hd__edfxtp_1", "CLK"): {"D": 0, "DE": 1},
    ("sky130_fd_sc_hd__edfxtp_1", "D"): {"CLK": 0, "DE": 1},
    ("sky130_fd_sc_hd__edfxtp_1", "DE"): {"CLK": 0, "D": 1},
}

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
