from __future__ import annotations

import hashlib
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
    """The committed block builds in build/, any other in build/blocks/TOP-HASH/, the hash taken of its folder's
    path, so that two folders of one top name never share a build."""
    folder = Path(folder).resolve()
    if folder == COMMITTED_BLOCK.resolve():
        return ROOT / "build"
    return ROOT / "build" / "blocks" / f"{top}-{hashlib.sha1(str(folder).encode()).hexdigest()[:8]}"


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
        instance_cells(path, top)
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


# Verilog words that can open a line of a module body and are not instance types
_KEYWORDS = {"module", "endmodule", "input", "output", "inout", "wire", "reg", "assign", "supply0", "supply1",
             "tri", "wand", "wor", "parameter", "localparam", "genvar", "generate", "endgenerate"}

_MODULE = re.compile(r"^\s*module\s+(\\\S+|\w+)", re.M)
_INSTANCE = re.compile(r"^\s*(\\\S+|\w+)\s+(\\\S+|\w+)\s*\(", re.M)
_END = re.compile(r"^\s*endmodule\b", re.M)


def _identifier(word: str) -> str:
    # a Verilog escaped identifier runs from the backslash to white space and holds no escapes
    return word.removeprefix("\\")


def instance_cells(verilog: Path, top: str | None = None) -> dict[str, str]:
    """Library cell of every leaf instance, by its path from the top module with the DEF's divider (ua/ff0).

    Names are in plain form, and a netlist without modules below its top gives the flat names. The top is the one
    given, else the module named after the file (as in a block folder), else the one module that no other
    instantiates."""
    text = Path(verilog).read_text()

    def line_of(position: int) -> int:
        return text.count("\n", 0, position) + 1

    # module bodies and their instances
    modules: dict[str, list[tuple[str, str, int]]] = {}
    for match in _MODULE.finditer(text):
        name = _identifier(match.group(1))
        end = _END.search(text, match.end())
        if end is None:
            raise ValueError(f"{verilog}:{line_of(match.start())}: module {name} has no endmodule")
        if name in modules:
            raise ValueError(f"{verilog}:{line_of(match.start())}: module {name} is defined twice")
        body = text[match.end():end.start()]
        header = body.find(";")
        instances = []
        for found in _INSTANCE.finditer(body, header + 1):
            kind = _identifier(found.group(1))
            if kind in _KEYWORDS:
                continue
            instances.append((kind, _identifier(found.group(2)), line_of(match.end() + found.start(2))))
        modules[name] = instances
    if not modules:
        raise ValueError(f"{verilog}: no module found")

    # the top and the leaf paths below it
    used = {kind for instances in modules.values() for kind, _, _ in instances if kind in modules}
    if top is None and Path(verilog).stem in modules:
        top = Path(verilog).stem
    if top is None:
        tops = sorted(set(modules) - used)
        if len(tops) != 1:
            raise ValueError(f"{verilog}: {len(tops)} modules that no other instantiates ({', '.join(tops)}), "
                             f"so the top is not known")
        top = tops[0]
    elif top not in modules:
        raise ValueError(f"{verilog}: no module {top}")
    cells: dict[str, str] = {}

    def walk(module: str, prefix: str, stack: tuple[str, ...]) -> None:
        for kind, name, line in modules[module]:
            if "/" in name:
                raise ValueError(f"{verilog}:{line}: instance {name} holds the hierarchy divider /")
            path = prefix + name
            if kind in modules:
                if kind in stack:
                    raise ValueError(f"{verilog}:{line}: module {kind} instantiates itself")
                walk(kind, path + "/", stack + (kind,))
            elif not kind.startswith("sky130_"):
                raise ValueError(f"{verilog}:{line}: instance {path} is of {kind}, which is neither a module of the "
                                 f"netlist nor a library cell")
            elif path in cells:
                raise ValueError(f"{verilog}:{line}: instance {path} appears twice")
            else:
                cells[path] = kind

    walk(top, "", (top,))
    if not cells:
        raise ValueError(f"{verilog}: no cell instance found")
    return cells
