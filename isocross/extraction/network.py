from __future__ import annotations

import math
from collections import defaultdict
from dataclasses import dataclass, field

import numpy as np

from isocross.extraction.magic import ExtCell, Extraction, SUPPLY_PINS, read_ext, read_netlist_caps
from isocross.extraction.rc import Pin, RCNetwork
from isocross.extraction.routes import Design, Segment, Shape
from isocross.extraction.tech import TechStyle, at_corner

ROUTING = ("li1", "met1", "met2", "met3", "met4", "met5")
GROUND_NAMES = ("VDD", "VSS", "VPWR", "VGND", "VSUBS")


class NetworkError(ValueError):
    pass


# magic uses to DEF components

ROTATED = ("E", "W", "FE", "FW")


def map_uses(top: ExtCell, design: Design) -> dict[str, str]:
    """Magic use name to DEF component, by cell and the lower-left corner of the placed cell box. The box is the
    DEF component's own size, because the bounding box of a cell's paint in the GDS reaches past its boundary."""
    placed: dict[tuple[str, int, int], str] = {}
    size: dict[str, tuple[float, float]] = {}
    for comp in design.components.values():
        placed[(comp.cell, round(comp.box[0] * 1000), round(comp.box[1] * 1000))] = comp.name
        width, height = comp.box[2] - comp.box[0], comp.box[3] - comp.box[1]
        size[comp.cell] = (height, width) if comp.orient in ROTATED else (width, height)
    out: dict[str, str] = {}
    for use in top.uses:
        if use.cell not in size:
            continue
        width, height = (v / top.unit_um for v in size[use.cell])
        corners = [use.apply(x, y) for x, y in ((0.0, 0.0), (width, height))]
        key = (use.cell, round(min(c[0] for c in corners) * top.unit_um * 1000),
               round(min(c[1] for c in corners) * top.unit_um * 1000))
        comp = placed.get(key)
        if comp is None:
            continue
        if comp in out.values():
            raise NetworkError(f"Magic uses {use.name} and another both match DEF component {comp}")
        out[use.name] = comp
    return out


def check_components(design: Design, use_component: dict[str, str], def_name: str) -> None:
    """Every DEF component on a signal net must be a use of the GDS."""
    matched = set(use_component.values())
    for net in design.nets.values():
        for conn in net.connections:
            if conn.instance and conn.instance not in matched:
                comp = design.components[conn.instance]
                raise NetworkError(f"{def_name}: component {comp.name} ({comp.cell} at {comp.box[0]:.3f} "
                                   f"{comp.box[1]:.3f}) is missing from the GDS")


# magic nodes to DEF nets

@dataclass(frozen=True)
class NodeClass:
    kind: str  # "net", "ground" or "internal"
    name: str = ""  # DEF net, or owning DEF component


class _Union:
    def __init__(self) -> None:
        self.parent: dict = {}

    def find(self, name):
        self.parent.setdefault(name, name)
        root = name
        while self.parent[root] != root:
            root = self.parent[root]
        while self.parent[name] != root:
            self.parent[name], name = root, self.parent[name]
        return root

    def join(self, a, b) -> None:
        ra, rb = self.find(a), self.find(b)
        if ra != rb:
            self.parent[rb] = ra


def classify_nodes(names: set[str], top: ExtCell, cells: dict[str, ExtCell], use_component: dict[str, str],
                   design: Design) -> dict[str, NodeClass]:
    """Class of every flat node: a DEF net through the terminals that it touches, ground, or a node inside one
    placed cell."""
    union = _Union()
    for a, b in top.merges:
        union.join(a, b)
    groups: dict[str, list[str]] = defaultdict(list)
    for name in list(union.parent) + list(names):
        union.find(name)
    for name in union.parent:
        groups[union.find(name)].append(name)

    uses = {u.name: u for u in top.uses}
    pin_net = {(c.instance, c.pin): net.name for net in design.nets.values() for c in net.connections}
    grounds = set(GROUND_NAMES) | ({top.substrate} if top.substrate else set())

    out: dict[str, NodeClass] = {}
    for name in names:
        nets: set[str] = set()
        owners: set[str] = set()
        ground = False
        loose: list[str] = []
        for member in groups[union.find(name)]:
            if member in grounds:
                ground = True
                continue
            if "/" not in member:
                if ("", member) in pin_net:
                    nets.add(pin_net[("", member)])
                else:
                    loose.append(member)
                continue
            inst, local = member.split("/", 1)
            use = uses.get(inst)
            cell = cells.get(use.cell) if use else None
            if cell is None or not cell.ports:
                if cell is None:
                    loose.append(member)
                continue
            comp = use_component.get(inst)
            if local in SUPPLY_PINS:
                ground = True
            elif comp is None:
                loose.append(member)
            elif local in cell.ports and (comp, local) in pin_net:
                nets.add(pin_net[(comp, local)])
            else:
                owners.add(comp)
        if len(nets) > 1:
            raise NetworkError(f"Magic node {name} joins DEF nets {', '.join(sorted(nets))}")
        if nets and ground:
            raise NetworkError(f"Magic node {name} joins DEF net {next(iter(nets))} to a supply")
        if nets:
            out[name] = NodeClass("net", next(iter(nets)))
        elif ground:
            out[name] = NodeClass("ground")
        elif len(owners) == 1 and not loose:
            out[name] = NodeClass("internal", next(iter(owners)))
        else:
            raise NetworkError(f"Magic node {name} maps to no DEF net")
    return out


# net capacitance with the cells' own capacitance taken out

@dataclass
class NetReport:
    """Capacitance of one net in farad."""

    magic_total: float = 0.0
    subtracted: float = 0.0
    shortfall: float = 0.0
    routing_over_cells: float = 0.0
    ground: float = 0.0
    coupling: float = 0.0
    subtracted_pins: dict[str, float] = field(default_factory=dict)

    @property
    def total(self) -> float:
        return self.ground + self.coupling


@dataclass
class NetCaps:
    ground: dict[str, float]
    coupling: dict[tuple[str, str], float]
    reports: dict[str, NetReport]


def _pair(a: str, b: str) -> tuple[str, str]:
    return (a, b) if a < b else (b, a)


def net_capacitance(caps: list[tuple[str, str, float]], classes: dict[str, NodeClass], design: Design,
                    top: ExtCell, cells: dict[str, ExtCell], use_component: dict[str, str]) -> NetCaps:
    ground: dict[str, float] = defaultdict(float)
    coupling: dict[tuple[str, str], float] = defaultdict(float)
    internal: dict[str, dict[tuple[str, str], float]] = defaultdict(lambda: defaultdict(float))
    reports = {name: NetReport() for name in design.nets}
    uses = {u.name: u for u in top.uses}

    for a, b, farad in caps:
        ca, cb = classes[a], classes[b]
        for this, other, other_name in ((ca, cb, b), (cb, ca, a)):
            if this.kind != "net":
                continue
            reports[this.name].magic_total += farad
            if other.kind == "ground":
                ground[this.name] += farad
            elif other.kind == "internal":
                internal[this.name][(other.name, other_name.split("/", 1)[1])] += farad
        if ca.kind == "net" and cb.kind == "net" and ca.name != cb.name:
            coupling[_pair(ca.name, cb.name)] += farad

    # the pin node's whole cell-alone capacitance comes off at the block's pin node
    pin_net = {(c.instance, c.pin): net.name for net in design.nets.values() for c in net.connections}
    pin_caps = {name: cell.pin_capacitance() for name, cell in cells.items()}
    for use_name, comp in use_component.items():
        own = pin_caps[uses[use_name].cell]
        for pin, parts in own.items():
            net = pin_net.get((comp, pin))
            if net is None:
                continue
            report = reports[net]
            label = f"{comp}:{pin}"
            for other, farad in parts.items():
                report.subtracted_pins[label] = report.subtracted_pins.get(label, 0.0) + farad
                if other == "":
                    pool, key = ground, net
                elif other in own:
                    other_net = pin_net.get((comp, other))
                    if other_net == net:
                        continue
                    if other_net is None:
                        pool, key = internal[net], (comp, other)
                    elif other < pin:
                        # a pin pair comes off the coupling once, from its first pin
                        continue
                    else:
                        pool, key = coupling, _pair(net, other_net)
                else:
                    pool, key = internal[net], (comp, other)
                take = min(farad, pool.get(key, 0.0))
                pool[key] = pool.get(key, 0.0) - take
                report.shortfall += farad - take
    for report in reports.values():
        report.subtracted = sum(report.subtracted_pins.values())

    # coupling left to cell-internal nodes comes from routing over the cells and is grounded
    for net, parts in internal.items():
        left = sum(parts.values())
        ground[net] += left
        reports[net].routing_over_cells = left
    for net, report in reports.items():
        report.ground = ground.get(net, 0.0)
    for (na, nb), farad in coupling.items():
        reports[na].coupling += farad
        reports[nb].coupling += farad
    return NetCaps(dict(ground), {k: v for k, v in coupling.items() if v > 0}, reports)


# resistor network of the DEF routes

def _sheet(tech: TechStyle, layer: str) -> float:
    if layer not in tech.sheet_ohm_sq:
        raise NetworkError(f"style {tech.style} has no sheet resistance for {layer}")
    return tech.sheet_ohm_sq[layer]


def _via(tech: TechStyle, lower: str, upper: str) -> float:
    if (lower, upper) not in tech.via_ohm:
        raise NetworkError(f"style {tech.style} has no contact resistance between {lower} and {upper}")
    return tech.via_ohm[(lower, upper)]


@dataclass(frozen=True)
class Piece(Segment):
    a: int
    b: int

    @property
    def length(self) -> float:
        return abs(self.x1 - self.x0) + abs(self.y1 - self.y0)

    @property
    def horizontal(self) -> bool:
        return abs(self.x1 - self.x0) >= abs(self.y1 - self.y0)


@dataclass
class _Builder:
    names: list[str] = field(default_factory=list)
    net_of: list[int] = field(default_factory=list)
    xy: list[tuple[float, float]] = field(default_factory=list)
    layer: list[str] = field(default_factory=list)
    res: list[tuple[int, int, float]] = field(default_factory=list)
    pieces: dict[int, list[Piece]] = field(default_factory=dict)
    pins: dict[int, Pin] = field(default_factory=dict)

    def add(self, name: str, net: int, x: float, y: float, layer: str) -> int:
        self.names.append(name)
        self.net_of.append(net)
        self.xy.append((x, y))
        self.layer.append(layer)
        return len(self.names) - 1


def route_network(builder: _Builder, net_name: str, net_index: int, segments: tuple[Segment, ...], vias,
                  tech: TechStyle, piece_um: float) -> None:
    nodes: dict[tuple[str, int, int], int] = {}

    def node(layer: str, x: float, y: float) -> int:
        key = (layer, round(x * 1000), round(y * 1000))
        if key not in nodes:
            nodes[key] = builder.add(f"{net_name}:{len(nodes) + 1}", net_index, x, y, layer)
        return nodes[key]

    anchors: dict[str, set[tuple[float, float]]] = defaultdict(set)
    for seg in segments:
        anchors[seg.layer].update({(seg.x0, seg.y0), (seg.x1, seg.y1)})
    for via in vias:
        anchors[via.lower].add((via.x, via.y))
        anchors[via.upper].add((via.x, via.y))

    pieces: list[Piece] = []
    for seg in segments:
        if seg.x0 == seg.x1 and seg.y0 == seg.y1:
            node(seg.layer, seg.x0, seg.y0)
            continue
        if seg.x0 != seg.x1 and seg.y0 != seg.y1:
            raise NetworkError(f"net {net_name}: {seg.layer} segment at {seg.x0} {seg.y0} is not orthogonal")
        horizontal = seg.y0 == seg.y1
        low, high = sorted((seg.x0, seg.x1) if horizontal else (seg.y0, seg.y1))
        fixed = seg.y0 if horizontal else seg.x0
        stops = {low, high}
        for ax, ay in anchors[seg.layer]:
            along, across = (ax, ay) if horizontal else (ay, ax)
            if abs(across - fixed) < 1e-6 and low < along < high:
                stops.add(along)
        stops = sorted(stops)
        points = [stops[0]]
        for stop in stops[1:]:
            count = max(1, math.ceil((stop - points[-1]) / piece_um - 1e-9))
            start = points[-1]
            points.extend(start + (stop - start) * k / count for k in range(1, count + 1))
        for p, q in zip(points, points[1:]):
            ends = ((p, fixed), (q, fixed)) if horizontal else ((fixed, p), (fixed, q))
            a, b = node(seg.layer, *ends[0]), node(seg.layer, *ends[1])
            piece = Piece(seg.layer, *ends[0], *ends[1], seg.width, a, b)
            builder.res.append((a, b, _sheet(tech, seg.layer) * piece.length / seg.width))
            pieces.append(piece)
    for via in vias:
        builder.res.append((node(via.lower, via.x, via.y), node(via.upper, via.x, via.y),
                            _via(tech, via.lower, via.upper) / via.cuts))
    builder.pieces[net_index] = pieces


def _distance(x: float, y: float, shape: Shape) -> float:
    dx = max(shape.x0 - x, 0.0, x - shape.x1)
    dy = max(shape.y0 - y, 0.0, y - shape.y1)
    return math.hypot(dx, dy)


def attach_pin(builder: _Builder, net_index: int, name: str, pin: Pin, shapes: tuple[Shape, ...],
               tech: TechStyle, reach_um: float) -> int:
    if not shapes:
        raise NetworkError(f"pin {name} has no shape on a routing layer")
    candidates = [n for n in range(len(builder.names)) if builder.net_of[n] == net_index]
    best, best_distance = -1, math.inf
    for n in candidates:
        for shape in shapes:
            distance = _distance(*builder.xy[n], shape) + (0.0 if builder.layer[n] == shape.layer else 1e-3)
            if distance < best_distance:
                best, best_distance = n, distance
    if candidates and best_distance > reach_um:
        raise NetworkError(f"pin {name} is {best_distance:.3f} um from the nearest route node of its net")
    if best >= 0 and best not in builder.pins:
        builder.names[best] = name
        builder.pins[best] = pin
        return best

    # a second pin on one route node, or a pin of a net with no route, gets a node of its own at its shape
    shape = shapes[0]
    index = builder.add(name, net_index, (shape.x0 + shape.x1) / 2, (shape.y0 + shape.y1) / 2, shape.layer)
    builder.pins[index] = pin
    if best >= 0:
        builder.res.append((best, index, _sheet(tech, "li1")))
    return index


def _net_union(builder: _Builder, net_index: int) -> tuple[list[int], _Union]:
    """Nodes of the net, and the union of those that its resistors join so far."""
    nodes = [n for n in range(len(builder.names)) if builder.net_of[n] == net_index]
    union = _Union()
    for a, b, _ in builder.res:
        if builder.net_of[a] == net_index:
            union.join(a, b)
    return nodes, union


def link_through_pins(builder: _Builder, net_index: int, attached: list[tuple[int, tuple[Shape, ...]]],
                      tech: TechStyle) -> None:
    """Routes that meet only through a pin's own shape (a wire down to the li1 of a pin, another wire leaving the
    same li1) are joined at that shape's sheet resistance, only where they are not joined already."""
    nodes, union = _net_union(builder, net_index)
    for pin_node, shapes in attached:
        x, y = builder.xy[pin_node]
        for n in nodes:
            if union.find(n) == union.find(pin_node):
                continue
            for shape in shapes:
                if builder.layer[n] == shape.layer and _distance(*builder.xy[n], shape) == 0:
                    narrow = min(shape.x1 - shape.x0, shape.y1 - shape.y0)
                    squares = max(1.0, (abs(builder.xy[n][0] - x) + abs(builder.xy[n][1] - y)) / narrow)
                    builder.res.append((pin_node, n, _sheet(tech, shape.layer) * squares))
                    union.join(pin_node, n)
                    break


# sky130 li1 minimum width (rule li.1), the width of a cell's own li1 between a route's landing and its pin
LI1_WIDTH_UM = 0.17


def link_through_cells(builder: _Builder, net_index: int, attached: list[tuple[int, tuple[Shape, ...]]],
                       boxes: list[tuple[float, float, float, float]], tech: TechStyle) -> int:
    """Routes that land on a cell's own li1, which the kit's LEF leaves out of the pin that it belongs to, are joined
    to that pin where nothing else joins them. The flow's LEF lists such li1 in the pin (the X of xor2_4, for
    example), so its router lands there, and Magic finds the net whole. The join runs through li1 at its minimum
    width from the landing to the pin's nearest shape, and a contact where that shape lies on another layer.

    boxes holds the outline of each attached pin's cell, in the order of attached. Returns the joins made."""
    nodes, union = _net_union(builder, net_index)
    joins = 0
    for (pin_node, shapes), box in zip(attached, boxes):
        if box is None:
            continue
        for n in nodes:
            x, y = builder.xy[n]
            inside = box[0] <= x <= box[2] and box[1] <= y <= box[3]
            if builder.layer[n] != "li1" or not inside or union.find(n) == union.find(pin_node):
                continue
            nearest = min(shapes, key=lambda shape: _distance(x, y, shape))
            gap = max(nearest.x0 - x, 0.0, x - nearest.x1) + max(nearest.y0 - y, 0.0, y - nearest.y1)
            ohm = _sheet(tech, "li1") * max(1.0, gap / LI1_WIDTH_UM)
            if nearest.layer != "li1":
                ohm += _via(tech, "li1", nearest.layer)
            builder.res.append((pin_node, n, ohm))
            union.join(pin_node, n)
            joins += 1
    return joins


def _link_unrouted(builder: _Builder, net_index: int, tech: TechStyle) -> None:
    """Pins of a net without a route meet through their own shapes, one li1 square each."""
    nodes = [n for n in range(len(builder.names)) if builder.net_of[n] == net_index]
    for a, b in zip(nodes, nodes[1:]):
        builder.res.append((a, b, _sheet(tech, "li1")))


# coupling placed by geometry

def _rects(pieces: list[Piece], halo: float) -> np.ndarray:
    """Each piece's metal, widened by the halo across its direction only."""
    out = np.empty((len(pieces), 4))
    for k, p in enumerate(pieces):
        half = p.width / 2
        across_x, across_y = (half, half + halo) if p.horizontal else (half + halo, half)
        out[k] = (min(p.x0, p.x1) - across_x, min(p.y0, p.y1) - across_y,
                  max(p.x0, p.x1) + across_x, max(p.y0, p.y1) + across_y)
    return out


def _position(piece: Piece, x: float, y: float) -> float:
    if piece.length == 0:
        return 0.0
    t = (x - piece.x0) / (piece.x1 - piece.x0) if piece.horizontal else (y - piece.y0) / (piece.y1 - piece.y0)
    return min(1.0, max(0.0, t))


def stretches(pieces_a: list[Piece], pieces_b: list[Piece], halo: float) -> list[tuple[Piece, float, Piece, float, float]]:
    """Where two nets run side by side on one layer within the halo, or cross on neighbouring layers, with the
    length of each stretch."""
    if not pieces_a or not pieces_b:
        return []
    level_a = np.array([ROUTING.index(p.layer) for p in pieces_a])
    level_b = np.array([ROUTING.index(p.layer) for p in pieces_b])
    grown = _rects(pieces_a, halo)
    plain_a = _rects(pieces_a, 0.0)
    plain_b = _rects(pieces_b, 0.0)
    step = np.abs(level_a[:, None] - level_b[None, :])
    rect_a = np.where((step == 0)[:, :, None], grown[:, None, :], plain_a[:, None, :])
    x0 = np.maximum(rect_a[..., 0], plain_b[None, :, 0])
    y0 = np.maximum(rect_a[..., 1], plain_b[None, :, 1])
    x1 = np.minimum(rect_a[..., 2], plain_b[None, :, 2])
    y1 = np.minimum(rect_a[..., 3], plain_b[None, :, 3])
    hit = (step <= 1) & (x1 > x0) & (y1 > y0)
    out = []
    for i, j in zip(*np.nonzero(hit)):
        pa, pb = pieces_a[i], pieces_b[j]
        along_a = (x1[i, j] - x0[i, j]) if pa.horizontal else (y1[i, j] - y0[i, j])
        along_b = (x1[i, j] - x0[i, j]) if pb.horizontal else (y1[i, j] - y0[i, j])
        if step[i, j] == 0 and pa.horizontal != pb.horizontal:
            continue
        weight = float(min(along_a, along_b))
        if weight <= 0:
            continue
        cx, cy = (x0[i, j] + x1[i, j]) / 2, (y0[i, j] + y1[i, j]) / 2
        out.append((pa, _position(pa, cx, cy), pb, _position(pb, cx, cy), weight))
    return out


def spread_coupling(pieces_a: list[Piece], pieces_b: list[Piece], farad: float, halo: float) \
        -> dict[tuple[int, int], float] | None:
    """Node pairs and their share of one coupling capacitance, in proportion to stretch length; None where the
    routes never meet."""
    found = stretches(pieces_a, pieces_b, halo)
    total = sum(s[4] for s in found)
    if total <= 0:
        return None
    out: dict[tuple[int, int], float] = defaultdict(float)
    for pa, ta, pb, tb, weight in found:
        share = farad * weight / total
        for na, fa in ((pa.a, 1 - ta), (pa.b, ta)):
            for nb, fb in ((pb.a, 1 - tb), (pb.b, tb)):
                if fa * fb > 0:
                    out[(na, nb)] += share * fa * fb
    return dict(out)


def spread_ground(pieces: list[Piece], nodes: list[int], farad: float, weight) -> dict[int, float]:
    """Ground capacitance over the route nodes in proportion to each piece's own capacitance to substrate."""
    weights = [weight(p) for p in pieces]
    total = sum(weights)
    out: dict[int, float] = defaultdict(float)
    if total <= 0:
        for n in nodes:
            out[n] += farad / len(nodes)
        return dict(out)
    for p, w in zip(pieces, weights):
        out[p.a] += farad * w / total / 2
        out[p.b] += farad * w / total / 2
    return dict(out)


def _cell_pair(builder: _Builder, ia: int, ib: int) -> tuple[int, int]:
    """Coupling with no stretch goes to the pin nodes of a cell that both nets reach, else to the closest pin
    nodes of the two nets."""
    pins_a = {n: p for n, p in builder.pins.items() if builder.net_of[n] == ia}
    pins_b = {n: p for n, p in builder.pins.items() if builder.net_of[n] == ib}
    shared = sorted((x, y) for x, px in pins_a.items() for y, py in pins_b.items()
                    if px.instance and px.instance == py.instance)
    if shared:
        return shared[0]
    options = [(x, y) for x in pins_a for y in pins_b]
    return min(options, key=lambda p: (math.dist(builder.xy[p[0]], builder.xy[p[1]]), p))


@dataclass
class Block:
    network: RCNetwork
    reports: dict[str, NetReport]
    use_component: dict[str, str]
    placed_by_pins: int
    tech: TechStyle | None = None  # as applied, with resistance at the corner's temperature
    # route landings on a cell's own li1 joined to the cell's pin
    through_cells: int = 0


def build_network(extraction: Extraction, design: Design, tech: TechStyle, piece_um: float = 10.0,
                  reach_um: float = 0.5) -> Block:
    """Coupled RC network of every signal net: Magic's capacitance less the cells' own, resistors of the DEF
    routes at the style's sheet and contact values scaled to the corner's temperature, coupling placed where the
    routes meet."""
    if tech.style != extraction.style:
        raise NetworkError(f"the {extraction.corner} extraction is in style {extraction.style}, "
                           f"not in the given {tech.style}")
    tech = at_corner(tech, extraction.corner)

    top = read_ext(extraction.ext(extraction.top))
    cells = {u.cell: None for u in top.uses}
    for name in cells:
        cells[name] = read_ext(extraction.ext(name))
    use_component = map_uses(top, design)
    check_components(design, use_component, design.name)

    caps = read_netlist_caps(extraction.spice, extraction.netlist_lines)
    classes = classify_nodes({n for a, b, _ in caps for n in (a, b)}, top, cells, use_component, design)
    nodes_of: dict[str, list[str]] = defaultdict(list)
    for node, kind in sorted(classes.items()):
        if kind.kind == "net":
            nodes_of[kind.name].append(node)
    missing = sorted(set(design.nets) - set(nodes_of))
    if missing:
        raise NetworkError(f"DEF net {missing[0]} has no Magic node ({len(missing)} nets in all)")
    split = sorted(net for net, nodes in nodes_of.items() if len(nodes) > 1)
    if split:
        raise NetworkError(f"DEF net {split[0]} is open in the GDS: Magic nodes {', '.join(nodes_of[split[0]])}")
    netcaps = net_capacitance(caps, classes, design, top, cells, use_component)
    return assemble(design, tech, netcaps, use_component, piece_um, reach_um)


def assemble(design: Design, tech: TechStyle, netcaps: NetCaps, use_component: dict[str, str],
             piece_um: float = 10.0, reach_um: float = 0.5) -> Block:
    names = sorted(design.nets)
    net_index = {n: i for i, n in enumerate(names)}
    builder = _Builder()
    through_cells = 0
    for name in names:
        net = design.nets[name]
        route_network(builder, name, net_index[name], net.segments, net.vias, tech, piece_um)
    for name in names:
        routed = any(builder.net_of[n] == net_index[name] for n in range(len(builder.names)))
        attached = []
        for conn in design.nets[name].connections:
            label = f"{conn.instance}:{conn.pin}" if conn.instance else conn.pin
            node = attach_pin(builder, net_index[name], label, Pin(conn.instance, conn.pin, conn.direction),
                              conn.shapes, tech, reach_um)
            attached.append((node, conn.shapes))
        link_through_pins(builder, net_index[name], attached, tech)
        if routed:
            outlines = [design.components[conn.instance].box if conn.instance else None
                        for conn in design.nets[name].connections]
            through_cells += link_through_cells(builder, net_index[name], attached, outlines, tech)
        else:
            _link_unrouted(builder, net_index[name], tech)

    count = len(builder.names)
    net_of = np.array(builder.net_of, dtype=np.int64)
    ground_cap = np.zeros(count)

    def piece_weight(piece: Piece) -> float:
        return piece.length * (tech.area_af_um2[piece.layer] * piece.width + 2 * tech.fringe_af_um[piece.layer])

    for name in names:
        index = net_index[name]
        nodes = [int(n) for n in np.flatnonzero(net_of == index)]
        for n, farad in spread_ground(builder.pieces.get(index, []), nodes, max(netcaps.ground.get(name, 0.0), 0.0),
                                      piece_weight).items():
            ground_cap[n] += farad

    coupled: dict[tuple[int, int], float] = defaultdict(float)
    by_pins = 0
    for (na, nb), farad in sorted(netcaps.coupling.items()):
        ia, ib = net_index[na], net_index[nb]
        placed = spread_coupling(builder.pieces.get(ia, []), builder.pieces.get(ib, []), farad, tech.sidehalo_um)
        if placed is None:
            placed = {_cell_pair(builder, ia, ib): farad}
            by_pins += 1
        for (a, b), share in placed.items():
            coupled[(a, b) if a < b else (b, a)] += share

    # parallel resistors (vias of several cuts drawn apart) become one, so that every net stays a tree
    conductance: dict[tuple[int, int], float] = defaultdict(float)
    for a, b, ohm in builder.res:
        conductance[(a, b) if a < b else (b, a)] += 1.0 / ohm
    res = np.array([(a, b, 1.0 / g) for (a, b), g in sorted(conductance.items())], dtype=float).reshape(-1, 3)
    pairs = sorted(coupled)
    network = RCNetwork(
        node_names=builder.names, node_net=net_of, net_names=names, ground_cap=ground_cap,
        res_a=res[:, 0].astype(np.int64), res_b=res[:, 1].astype(np.int64), res_ohm=res[:, 2],
        cc_a=np.array([p[0] for p in pairs], dtype=np.int64), cc_b=np.array([p[1] for p in pairs], dtype=np.int64),
        cc_farad=np.array([coupled[p] for p in pairs]), pins=dict(builder.pins), xy=np.array(builder.xy).reshape(-1, 2))
    check_connected(network)
    network.validate()
    return Block(network, netcaps.reports, use_component, by_pins, tech, through_cells)


def check_connected(network: RCNetwork) -> None:
    union = _Union()
    for a, b in zip(network.res_a.tolist(), network.res_b.tolist()):
        union.join(a, b)
    for index, name in enumerate(network.net_names):
        nodes = network.nodes_of(index).tolist()
        roots = {union.find(n) for n in nodes}
        if len(roots) > 1:
            stray = [network.node_names[n] for n in nodes if union.find(n) != union.find(nodes[0])]
            raise NetworkError(f"net {name} falls into {len(roots)} parts; node {stray[0]} is cut off")
