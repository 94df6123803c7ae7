from __future__ import annotations

import fcntl
import os
import re
import shutil
import subprocess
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


ROOT = Path(__file__).resolve().parents[2]
SIGNOFF_CONFIG = ROOT / "signoff" / "isocross.toml"


def shown(path: Path) -> str:
    """A path relative to the project where it lies inside it."""
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


class CellNetlistError(RuntimeError):
    pass


def cell_netlist(cells, path: Path) -> Path:
    """The cells' layouts extracted with capacitance, as signoff hands them to a bench.

    Inside a signoff bench this is $SIGNOFF_NETLIST; elsewhere `signoff extract` writes the same
    netlists, which are joined into `path`.
    """
    cells = sorted(set(cells))
    if not cells:
        raise CellNetlistError("no cell to extract")
    given = os.environ.get("SIGNOFF_NETLIST")
    if given:
        netlist = Path(given)
        text = netlist.read_text() if netlist.is_file() else ""
        missing = [cell for cell in cells if not re.search(rf"^\.subckt\s+{cell}\s", text, re.M | re.I)]
        if missing:
            raise CellNetlistError(f"{netlist}: no .subckt {missing[0]}; the bench's cell key must name it")
        return netlist

    if shutil.which("signoff") is None:
        raise CellNetlistError("signoff is not on PATH, so the cell layouts were not extracted")
    # signoff extract refuses to start while another run holds its build folder, so runs take turns
    lock_path = ROOT / "build" / "extracted.lock"
    lock_path.parent.mkdir(parents=True, exist_ok=True)
    with open(lock_path, "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        run = subprocess.run(["signoff", "extract", str(SIGNOFF_CONFIG.relative_to(ROOT)), *cells], cwd=ROOT,
                             capture_output=True, text=True)
        if run.returncode != 0:
            raise CellNetlistError(f"signoff extract failed (exit {run.returncode}):\n{run.stdout}{run.stderr}")
        parts = []
        for cell in cells:
            extracted = ROOT / "build" / "extracted" / f"{cell}.spice"
            if not extracted.is_file():
                raise CellNetlistError(f"{extracted}: signoff extract did not write it")
            parts.append(extracted.read_text())
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("* cells extracted by signoff extract with parasitics c\n" + "\n".join(parts))
    return path
