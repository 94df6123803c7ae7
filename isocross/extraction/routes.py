from __future__ import annotations

import json
import re
import shutil
import subprocess
import tempfile
from dataclasses import dataclass
from pathlib import Path

from isocross.block.block import BlockError, def_sections, plain
from isocross.kit.pdk import KIT, LIBRARY, pdk_root

DUMP_SCRIPT = Path(__file__).resolve().parents[1] / "block" / "odb_dump.py"
DUMP_TIMEOUT = 300

DIRECTIONS = {"INPUT": "I", "OUTPUT": "O", "INOUT": "B"}

# odb orientation names against the DEF names of the file that was read
ORIENTS = {"R0": "N", "R90": "W", "R180": "S", "R270": "E",
           "MY": "FN", "MYR90": "FE", "MX": "FS", "MXR90": "FW"}
PLACED = {"PLACED", "FIRM", "LOCKED", "COVER"}
SUPPLY_USES = {"POWER", "GROUND"}

_PROBLEM = re.compile(r"\berror\b", re.I)


class LayoutError(RuntimeError):
    pass


@dataclass(frozen=True)
class Segment:
    layer: str
    x0: float
    y0: float
    x1: float
    y1: float
    width: float


@dataclass(frozen=True)
class Via:
    x: float
    y: float
    lower: str
    upper: str
    cuts: int
    name: str


@dataclass(frozen=True)
class Shape:
    layer: str
    x0: float
    y0: float
    x1: float
    y1: float


@dataclass(frozen=True)
class Connection:
    instance: str
    pin: str
    direction: str
    shapes: tuple[Shape, ...]

    @property
    def label(self) -> str:
        return f"{self.instance}:{self.pin}" if self.instance else self.pin


@dataclass(frozen=True)
class Net:
    name: str
    use: str
    connections: tuple[Connection, ...]
    segments: tuple[Segment, ...]
    vias: tuple[Via, ...]


@dataclass(frozen=True)
class Component:
    name: str
    cell: str
    x: float
    y: float
    orient: str
    box: tuple[float, float, float, float]


@dataclass
class Design:
    name: str
    dbu: int
    components: dict[str, Component]
    nets: dict[str, Net]
    power_nets: tuple[str, ...] = ()
    unconnected_nets: tuple[str, ...] = ()


def kit_tech_lef() -> Path:
    return pdk_root() / KIT / "libs.ref" / LIBRARY / "techlef" / f"{LIBRARY}__nom.tlef"


def kit_cell_lef() -> Path:
    return pdk_root() / KIT / "libs.ref" / LIBRARY / "lef" / f"{LIBRARY}.lef"


def read_def(path, tech_lef: Path | None = None, cell_lef: Path | None = None,
             workdir: Path | None = None) -> Design:
    """Routed DEF read through odb: placed components and the signal nets with their routes and pins."""
    path = Path(path)
    try:
        declared = def_sections(path)
    except BlockError as error:
        raise LayoutError(str(error)) from None
    if workdir is not None:
        return _read(path, tech_lef, cell_lef, Path(workdir), declared)
    with tempfile.TemporaryDirectory(prefix="odb_dump_") as scratch:
        return _read(path, tech_lef, cell_lef, Path(scratch), declared)


def _read(path, tech, cells, workdir, declared) -> Design:
    dump = dump_def(path, workdir / f"{path.stem}.json", tech, cells)
    design = load_json(dump)
    counts = json.loads(dump.read_text()).get("counts")
    if not isinstance(counts, dict):
        raise LayoutError(f"{dump}: no counts of what odb read")
    check_counts(path, declared, counts)
    return design


def check_counts(path: Path, declared: dict[str, int], counts: dict[str, int]) -> None:
    # odb accepts a section that holds fewer items than its header declares without a word
    for section, key in (("COMPONENTS", "components"), ("PINS", "ports"), ("NETS", "nets"),
                         ("SPECIALNETS", "special_nets")):
        if key not in counts:
            raise LayoutError(f"{path}: the odb dump gives no count of {key}")
        if declared.get(section, 0) != counts[key]:
            raise LayoutError(f"{path}: {section} declares {declared.get(section, 0)} items, odb read {counts[key]}")


def dump_def(path, json_path, tech: Path | None = None, cells: Path | None = None) -> Path:
    """Run the odb dump script on one DEF and return the JSON that it wrote."""
    path, json_path = Path(path), Path(json_path)
    tech = Path(tech).resolve() if tech is not None else kit_tech_lef()
    cells = Path(cells).resolve() if cells is not None else kit_cell_lef()
    for lef in (tech, cells):
        if not lef.is_file():
            raise LayoutError(f"{lef}: no such LEF file, needed to read {path}")
    openroad = shutil.which("openroad")
    if openroad is None:
        raise LayoutError(f"openroad is not on PATH, so {path} cannot be read")

    json_path.parent.mkdir(parents=True, exist_ok=True)
    json_path.unlink(missing_ok=True)
    command = [openroad, "-no_init", "-no_splash", "-threads", "1", "-python", "-exit", str(DUMP_SCRIPT),
               str(path.resolve()), str(tech), str(cells), str(json_path.resolve())]
    log = json_path.with_suffix(".log")
    try:
        run = subprocess.run(command, capture_output=True, text=True, timeout=DUMP_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise LayoutError(f"{path}: openroad did not finish reading it in {DUMP_TIMEOUT} s") from None
    output = run.stdout + run.stderr
    log.write_text(output)

    # odb reports parser errors inside warning lines, so any line but an INFO one that says error counts
    problems = [line for line in output.splitlines() if _PROBLEM.search(line) and not line.startswith("[INFO")]
    if run.returncode != 0 or problems:
        shown = "\n".join(problems[:10]) or "\n".join(output.splitlines()[-10:])
        raise LayoutError(f"{path}: openroad failed to read it (exit {run.returncode}, log {log}):\n{shown}")
    if not json_path.is_file():
        raise LayoutError(f"{path}: openroad wrote no {json_path} (log {log})")
    return json_path


def load_json(path) -> Design:
    """Design from the JSON that the odb dump script writes, in micrometres with plain names."""
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no such file")
    try:
        data = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        line = f":{error.lineno}" if isinstance(error, json.JSONDecodeError) else ""
        raise LayoutError(f"{path}{line}: not valid JSON ({error})") from None
    try:
        return _design(data)
    except (KeyError, TypeError, ValueError, AttributeError) as error:
        raise LayoutError(f"{path}: {_describe(error)}") from None


def _describe(error: Exception) -> str:
    return f"missing key {error}" if isinstance(error, KeyError) else str(error)


def _design(data: dict) -> Design:
    dbu = data["dbu"]
    if isinstance(dbu, bool) or not isinstance(dbu, int) or dbu <= 0:
        raise ValueError(f"database units per micron {dbu!r} is not a positive integer")

    def um(value) -> float:
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ValueError(f"coordinate {value!r} is not a number of database units")
        return value / dbu

    components: dict[str, Component] = {}
    for index, item in enumerate(data["components"]):
        where = f"component {plain(item['name']) if 'name' in item else index}"
        try:
            component = _component(item, um)
        except (KeyError, TypeError, ValueError) as error:
            raise ValueError(f"{where}: {_describe(error)}") from None
        if component.name in components:
            raise ValueError(f"{where} appears twice")
        components[component.name] = component

    nets: dict[str, Net] = {}
    power: list[str] = []
    unconnected: list[str] = []
    seen: set[str] = set()
    for index, item in enumerate(data["nets"]):
        where = f"net {plain(item['name']) if 'name' in item else index}"
        try:
            name = plain(item["name"])
            if name in seen:
                raise ValueError("appears twice")
            seen.add(name)
            if item["special"] or item["use"] in SUPPLY_USES:
                power.append(name)
            elif not item["connections"]:
                unconnected.append(name)
            else:
                nets[name] = _net(name, item, um)
        except (KeyError, TypeError, ValueError) as error:
            raise ValueError(f"{where}: {_describe(error)}") from None

    return Design(plain(data["design"]), dbu, components, nets, tuple(power), tuple(unconnected))


def _component(item: dict, um) -> Component:
    if item["status"] not in PLACED:
        raise ValueError(f"not placed (status {item['status']})")
    if item["orient"] not in ORIENTS:
        raise ValueError(f"unknown orientation {item['orient']!r}")
    return Component(plain(item["name"]), item["cell"], um(item["x"]), um(item["y"]), ORIENTS[item["orient"]],
                     tuple(um(value) for value in _four(item["box"])))


def _net(name: str, item: dict, um) -> Net:
    connections = tuple(_connection(conn, um) for conn in item["connections"])
    segments = [Segment(layer, um(x0), um(y0), um(x1), um(y1), um(width))
                for layer, x0, y0, x1, y1, width in item["segments"]]
    segments += [Segment(layer, *(um(value) for value in _patch_line(box))) for layer, *box in item["patches"]]
    vias = tuple(Via(um(x), um(y), lower, upper, int(cuts), via_name)
                 for x, y, lower, upper, cuts, via_name in item["vias"])
    return Net(name, item["use"], connections, tuple(segments), vias)


def _four(values):
    if len(values) != 4:
        raise ValueError(f"a box needs four coordinates, not {len(values)}")
    return values


def _connection(item: dict, um) -> Connection:
    instance, pin = plain(item["instance"]), plain(item["pin"])
    label = f"{instance}:{pin}" if instance else f"port {pin}"
    if item["io"] not in DIRECTIONS:
        raise ValueError(f"{label} has direction {item['io']!r}, not one of {', '.join(DIRECTIONS)}")
    try:
        shapes = tuple(Shape(layer, *(um(value) for value in _four(box))) for layer, *box in item["shapes"])
    except (TypeError, ValueError) as error:
        raise ValueError(f"{label}: {error}") from None
    return Connection(instance, pin, DIRECTIONS[item["io"]], shapes)


def _patch_line(box) -> tuple[float, ...]:
    # a RECT patch becomes a wire along its long side that spans the whole patch
    x0, y0, x1, y1 = _four(box)
    if x1 - x0 >= y1 - y0:
        return x0, (y0 + y1) / 2, x1, (y0 + y1) / 2, y1 - y0
    return (x0 + x1) / 2, y0, (x0 + x1) / 2, y1, x1 - x0


def drivers(net: Net) -> tuple[Connection, ...]:
    """Connections that drive the net: instance outputs and top input ports."""
    return tuple(conn for conn in net.connections
                 if (conn.instance and conn.direction == "O") or (not conn.instance and conn.direction == "I"))


def pieces(net: Net, slack: float = 1e-6) -> list[tuple[str, ...]]:
    """Groups of the net's connections, segments and vias that touch one another.

    A segment covers its centre line widened by half its width on every side. A via joins what it
    touches on its two layers, and a pin shape joins what overlaps it on its own layer.
    """
    items: list[tuple[str, dict[str, tuple[float, float, float, float]]]] = []
    for conn in net.connections:
        boxes: dict[str, list] = {}
        for shape in conn.shapes:
            boxes.setdefault(shape.layer, []).append((shape.x0, shape.y0, shape.x1, shape.y1))
        items.append((conn.label, boxes))
    for index, seg in enumerate(net.segments):
        half = seg.width / 2
        box = (min(seg.x0, seg.x1) - half, min(seg.y0, seg.y1) - half,
               max(seg.x0, seg.x1) + half, max(seg.y0, seg.y1) + half)
        items.append((f"segment {index} {seg.layer}", {seg.layer: [box]}))
    for index, via in enumerate(net.vias):
        point = (via.x, via.y, via.x, via.y)
        items.append((f"via {index} {via.name}", {via.lower: [point], via.upper: [point]}))

    parent = list(range(len(items)))

    def root(index: int) -> int:
        while parent[index] != index:
            parent[index] = parent[parent[index]]
            index = parent[index]
        return index

    def overlap(a, b) -> bool:
        return a[0] <= b[2] + slack and b[0] <= a[2] + slack and a[1] <= b[3] + slack and b[1] <= a[3] + slack

    for first in range(len(items)):
        for second in range(first + 1, len(items)):
            if root(first) == root(second):
                continue
            boxes_a, boxes_b = items[first][1], items[second][1]
            if any(overlap(a, b) for layer in boxes_a.keys() & boxes_b.keys()
                   for a in boxes_a[layer] for b in boxes_b[layer]):
                parent[root(first)] = root(second)

    groups: dict[int, list[str]] = {}
    for index, (label, _) in enumerate(items):
        groups.setdefault(root(index), []).append(label)
    return [tuple(labels) for labels in groups.values()]
