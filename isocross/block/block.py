from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from isocross.kit.pdk import ROOT

SECTIONS = ("COMPONENTS", "PINS", "SPECIALNETS", "NETS")

COMMITTED_BLOCK = ROOT / "tests" / "cases" / "block"

# the current block; use_block sets all three, and stages read them when they run
BLOCK = COMMITTED_BLOCK
TOP = "xtblock"
BUILD = ROOT / "build"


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


def def_sections(path: Path) -> dict[str, int]:
    """Counts that the DEF declares for its components, pins and nets, with each section closed."""
    if not path.is_file():
        raise BlockError(f"{path}: no such DEF file")
    lines = path.read_text(errors="replace").splitlines()
    declared: dict[str, int] = {}
    opened: dict[str, int] = {}
    closed: set[str] = set()
    for number, line in enumerate(lines, 1):
        words = line.split()
        if len(words) == 3 and words[0] in SECTIONS and words[2] == ";" and words[1].isdigit():
            declared[words[0]] = int(words[1])
            opened[words[0]] = number
        elif len(words) == 2 and words[0] == "END" and words[1] in SECTIONS:
            closed.add(words[1])
    for section, number in opened.items():
        if section not in closed:
            raise BlockError(f"{path}:{number}: {section} section has no END {section}; the file is cut short")
    if not any(line.split() == ["END", "DESIGN"] for line in lines[-5:]):
        raise BlockError(f"{path}: no END DESIGN at the end of the file; the file is cut short")
    return declared


def check_def(path: Path, top: str) -> None:
    name, number = def_design(path)
    if name != top:
        raise BlockError(f"{path}:{number}: DESIGN {name}, but the file is named for {top}")
    declared = def_sections(path)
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
