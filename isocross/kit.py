from __future__ import annotations

import os
from pathlib import Path

KIT = "sky130A"
LIBRARY = "sky130_fd_sc_hd"

CORNERS = {
    "tt_025C_1v80": ("tt", 1.8, 25.0),
    "ss_100C_1v60": ("ss", 1.6, 100.0),
    "ff_n40C_1v95": ("ff", 1.95, -40.0),
}

# parameter and rescap files of the rc corner that follows each device corner
_RC_FILES = {
    "tt": ("res_nom", "cap_nom", "res_typical__cap_typical"),
    "ss": ("res_high", "cap_high", "res_high__cap_high"),
    "ff": ("res_low", "cap_low", "res_low__cap_low"),
}

_MODEL_FILES = ("global", "fet", "bjt", "diodes", "resistors", "capacitors")


def pdk_root() -> Path:
    return Path(os.environ.get("PDK_ROOT") or "/opt/pdk")


def corner(name: str) -> tuple[str, float, float]:
    try:
        return CORNERS[name]
    except KeyError:
        raise ValueError(f"unknown corner {name!r}; corners are {', '.join(CORNERS)}") from None


def combined_models() -> Path:
    return pdk_root() / KIT / "libs.tech" / "combined"


def corner_header(process: str, temp: float) -> str:
    if process not in _RC_FILES:
        raise ValueError(f"unknown process {process!r}; processes are {', '.join(_RC_FILES)}")
    resistors, capacitors, rescap = _RC_FILES[process]
    models = combined_models()
    files = [
        models / "continuous" / f"parameters_fet_{process}.spice",
        models / "continuous" / f"parameters_{resistors}.spice",
        models / "continuous" / f"parameters_{capacitors}.spice",
        *(models / "continuous" / f"models_{kind}.spice" for kind in _MODEL_FILES),
        models / "corners" / f"{process}.spice",
        models / "corners" / process / "specialized_cells.spice",
        models / "rescap" / f"{rescap}.spice",
        models / "rescap" / f"{rescap}__lin.spice",
    ]
    missing = [str(path) for path in files if not path.is_file()]
    if missing:
        raise FileNotFoundError(f"kit model files missing: {', '.join(missing)}")

    lines = [
        ".param MC_MM_SWITCH=0",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
        *(f".include {path}" for path in files),
        f".temp {temp:g}",
    ]
    return "\n".join(lines) + "\n"


def corner_header_of(name: str) -> str:
    process, _, temp = corner(name)
    return corner_header(process, temp)


def kit_cell_spice() -> Path:
    path = pdk_root() / KIT / "libs.ref" / LIBRARY / "spice" / f"{LIBRARY}.spice"
    if not path.is_file():
        raise FileNotFoundError(f"kit cell netlist missing: {path}")
    return path
