from __future__ import annotations

import fcntl
import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from .cells import instance_cells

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


ROOT = Path(__file__).resolve().parent.parent
SIGNOFF_CONFIG = ROOT / "signoff" / "isocross.toml"
COMMITTED_BLOCK = ROOT / "tests" / "cases" / "block"

# the current block; use_block sets all three, and stages read them when they run
BLOCK = COMMITTED_BLOCK
TOP = "xtblock"
BUILD = ROOT / "build"


def shown(path: Path) -> str:
    """A path relative to the project where it lies inside it."""
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


class BlockError(ValueError):
    pass


@dataclass(frozen=True)
class Block:
    folder: Path
    top: str
    build: Path

    def file(self, suffix: str) -> Path:
        return self.folder / f"{self.top}.{suffix}"

    @property
    def committed(self) -> bool:
        return self.folder.resolve() == COMMITTED_BLOCK.resolve()

    @property
    def openrcx(self) -> Path | None:
        path = self.file("openrcx.spef")
        return path if path.is_file() else None


def build_folder(folder: Path, top: str) -> Path:
    """The committed block builds in build/, any other in build/blocks/TOP/, so neither overwrites the other."""
    if Path(folder).resolve() == COMMITTED_BLOCK.resolve():
        return ROOT / "build"
    return ROOT / "build" / "blocks" / top


def read_block(folder: str | Path) -> Block:
    """A block folder checked before any stage runs: one DEF, whose stem is the top, and its GDS, netlist and SDC."""
    folder = Path(folder).resolve()
    if not folder.is_dir():
        raise BlockError(f"{folder}: no such block folder")
    defs = sorted(folder.glob("*.def"))
    if not defs:
        raise BlockError(f"{folder}: no routed DEF (*.def) in the block folder")
    if len(defs) > 1:
        raise BlockError(f"{folder}: {len(defs)} DEF files ({', '.join(d.name for d in defs)}); a block folder "
                         f"holds exactly one, named after its top cell")
    top = defs[0].stem
    if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", top):
        raise BlockError(f"{defs[0]}: {top!r} is not a plain cell name, and the DEF's stem names the top cell")
    block = Block(folder, top, build_folder(folder, top))
    for suffix, what in (("gds", "layout"), ("v", "gate-level netlist"), ("sdc", "timing constraints")):
        if not block.file(suffix).is_file():
            raise BlockError(f"{block.file(suffix)}: no such file; the block folder needs the {what} of {top}")
    check_def(block.file("def"), top)
    check_gds(block.file("gds"), top)
    check_netlist(block.file("v"), top)
    check_sdc(block.file("sdc"))
    return block


def use_block(folder: str | Path | None = None) -> Block:
    """Make a block folder the current block, the committed one when none is given."""
    return set_block(read_block(COMMITTED_BLOCK if folder is None else folder))


def set_block(block: Block) -> Block:
    global BLOCK, TOP, BUILD
    BLOCK, TOP, BUILD = block.folder, block.top, block.build
    return block


def current_block() -> Block:
    return Block(BLOCK, TOP, BUILD)


def def_design(path: Path) -> tuple[str, int]:
    """Name in the DEF's DESIGN statement, and its line."""
    with open(path, errors="replace") as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if words[:1] == ["DESIGN"]:
                if len(words) != 3 or words[2] != ";":
                    raise BlockError(f"{path}:{number}: DESIGN statement is not 'DESIGN name ;'")
                return words[1], number
            if words[:1] in (["COMPONENTS"], ["NETS"]):
                break
    raise BlockError(f"{path}: no DESIGN statement before the components, so it is not a readable DEF")


def check_def(path: Path, top: str) -> None:
    # imported here because layout imports kit
    from .layout import LayoutError, def_sections

    name, number = def_design(path)
    if name != top:
        raise BlockError(f"{path}:{number}: DESIGN {name}, but the file is named for {top}")
    try:
        declared = def_sections(path)
    except LayoutError as error:
        raise BlockError(str(error)) from None
    if not declared.get("COMPONENTS"):
        raise BlockError(f"{path}: declares no component, so the block has no placed cell")


def gds_cells(path: Path) -> list[str]:
    """Names of the cells of a GDSII stream file."""
    import klayout.db as kdb

    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise BlockError(f"{path}: not a readable GDS ({str(error).split(', in file:')[0]})") from None
    return [cell.name for cell in layout.each_cell()]


def check_gds(path: Path, top: str) -> None:
    names = gds_cells(path)
    if top not in names:
        raise BlockError(f"{path}: no cell {top} among its {len(names)} cells")


def check_netlist(path: Path, top: str) -> None:
    text = path.read_text(errors="replace")
    if not re.search(rf"^\s*module\s+{top}\b", text, re.M):
        raise BlockError(f"{path}: no module {top}")
    try:
        instance_cells(path)
    except ValueError as error:
        raise BlockError(str(error)) from None


def check_sdc(path: Path) -> None:
    commands = [line for line in path.read_text(errors="replace").splitlines()
                if line.strip() and not line.lstrip().startswith("#")]
    if not commands:
        raise BlockError(f"{path}: no constraint in it; the block needs its SDC")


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
