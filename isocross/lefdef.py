from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

SKY130_TECH_LEF = Path("/opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef")

ORIENTS = ("N", "S", "E", "W", "FN", "FS", "FE", "FW")


class DefError(ValueError):
    pass


@dataclass
class Component:
    name: str
    cell: str
    x: float
    y: float
    orient: str
    status: str


@dataclass
class Segment:
    layer: str
    x0: float
    y0: float
    x1: float
    y1: float
    width: float

    @property
    def length(self) -> float:
        return abs(self.x1 - self.x0) + abs(self.y1 - self.y0)


@dataclass
class Via:
    name: str
    layer: str
    x: float
    y: float


@dataclass
class Net:
    name: str
    connections: list[tuple[str, str]] = field(default_factory=list)
    segments: list[Segment] = field(default_factory=list)
    vias: list[Via] = field(default_factory=list)
    use: str = "SIGNAL"
    special: bool = False


@dataclass
class Port:
    name: str
    net: str
    direction: str
    use: str
    rects: list[tuple[str, float, float, float, float]] = field(default_factory=list)


@dataclass
class Design:
    name: str
    dbu: int
    components: dict[str, Component]
    nets: dict[str, Net]
    special_nets: dict[str, Net]
    ports: dict[str, Port]

    def pin_net(self) -> dict[tuple[str, str], str]:
        """(component, pin) -> net; top-level ports appear as ('PIN', port)."""
        out: dict[tuple[str, str], str] = {}
        for net in list(self.special_nets.values()) + list(self.nets.values()):
            for conn in net.connections:
                out[conn] = net.name
        return out

    def signal_nets(self) -> list[str]:
        return [n.name for n in self.nets.values() if n.use not in ("POWER", "GROUND")]


def read_lef_widths(path: str | Path = SKY130_TECH_LEF) -> dict[str, float]:
    """Default WIDTH of every ROUTING layer of a technology LEF, in um."""
    widths: dict[str, float] = {}
    layer = None
    routing = False
    path = Path(path)
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split("#")[0].split()
        if not words:
            continue
        if words[0] == "LAYER" and len(words) >= 2:
            layer, routing = words[1], False
        elif words[0] == "END" and layer is not None and len(words) >= 2 and words[1] == layer:
            layer = None
        elif layer is not None and words[0] == "TYPE":
            routing = len(words) > 1 and words[1] == "ROUTING"
        elif layer is not None and routing and words[0] == "WIDTH" and layer not in widths:
            try:
                widths[layer] = float(words[1])
            except (IndexError, ValueError):
                raise DefError(f"{path}:{number}: garbled WIDTH of layer {layer}") from None
    if not widths:
        raise DefError(f"{path}: no ROUTING layer with a WIDTH")
    return widths


class _Tokens:
    def __init__(self, path: Path):
        self.path = path
        self.words: list[str] = []
        self.lines: list[int] = []
        for number, line in enumerate(path.read_text().splitlines(), 1):
            if line.lstrip().startswith("#"):
                continue
            for word in line.split():
                self.words.append(word)
                self.lines.append(number)
        self.pos = 0

    def error(self, message: str) -> DefError:
        line = self.lines[min(self.pos, len(self.lines) - 1)] if self.lines else 0
        return DefError(f"{self.path}:{line}: {message}")

    def peek(self) -> str | None:
        return self.words[self.pos] if self.pos < len(self.words) else None

    def next(self) -> str:
        if self.pos >= len(self.words):
            raise self.error("unexpected end of file")
        word = self.words[self.pos]
        self.pos += 1
        return word

    def expect(self, word: str) -> None:
        got = self.next()
        if got != word:
            self.pos -= 1
            raise self.error(f"expected {word!r}, found {got!r}")

    def number(self) -> float:
        word = self.next()
        try:
            return float(word)
        except ValueError:
            self.pos -= 1
            raise self.error(f"expected a number, found {word!r}") from None

    def skip_statement(self) -> None:
        while self.next() != ";":
            pass


def read_def(path: str | Path, layer_widths: dict[str, float] | None = None) -> Design:
    path = Path(path)
    if not path.is_file():
        raise DefError(f"{path}: no such DEF file")
    widths = read_lef_widths() if layer_widths is None else layer_widths
    tokens = _Tokens(path)
    name = ""
    dbu = 0
    components: dict[str, Component] = {}
    nets: dict[str, Net] = {}
    special: dict[str, Net] = {}
    ports: dict[str, Port] = {}
    rules: dict[str, dict[str, float]] = {}
    seen: set[str] = set()

    while tokens.peek() is not None:
        word = tokens.next()
        if word == "DESIGN":
            name = tokens.next()
            tokens.expect(";")
        elif word == "UNITS":
            tokens.expect("DISTANCE")
            tokens.expect("MICRONS")
            dbu = int(tokens.number())
            tokens.expect(";")
        elif word == "NONDEFAULTRULES":
            _read_rules(tokens, rules)
        elif word == "COMPONENTS":
            _need_units(tokens, dbu)
            _read_components(tokens, dbu, components)
            seen.add(word)
        elif word == "PINS":
            _need_units(tokens, dbu)
            _read_ports(tokens, dbu, ports)
            seen.add(word)
        elif word == "SPECIALNETS":
            _need_units(tokens, dbu)
            _read_nets(tokens, dbu, special, widths, rules, special=True)
        elif word == "NETS":
            _need_units(tokens, dbu)
            _read_nets(tokens, dbu, nets, widths, rules, special=False)
            seen.add(word)
        elif word == "END" and tokens.peek() == "DESIGN":
            break
        elif word in ("VERSION", "DIVIDERCHAR", "BUSBITCHARS", "DIEAREA", "ROW", "TRACKS", "GCELLGRID",
                      "PROPERTYDEFINITIONS", "VIAS", "BLOCKAGES", "REGIONS", "GROUPS", "FILLS", "TECHNOLOGY",
                      "HISTORY", "SCANCHAINS"):
            _skip_block(tokens, word)
        else:
            raise tokens.error(f"unknown DEF statement {word!r}")

    for section in ("COMPONENTS", "PINS", "NETS"):
        if section not in seen:
            raise DefError(f"{path}: no {section} section")
    return Design(name, dbu, components, nets, special, ports)


def _need_units(tokens: _Tokens, dbu: int) -> None:
    if dbu <= 0:
        raise tokens.error("section before UNITS DISTANCE MICRONS")


def _skip_block(tokens: _Tokens, word: str) -> None:
    blocks = {"PROPERTYDEFINITIONS", "VIAS", "BLOCKAGES", "REGIONS", "GROUPS", "FILLS", "SCANCHAINS"}
    if word in blocks:
        while True:
            got = tokens.next()
            if got == "END" and tokens.peek() == word:
                tokens.next()
                return
    tokens.skip_statement()


def _read_rules(tokens: _Tokens, rules: dict[str, dict[str, float]]) -> None:
    tokens.skip_statement()
    while True:
        word = tokens.next()
        if word == "END":
            tokens.expect("NONDEFAULTRULES")
            return
        if word != "-":
            raise tokens.error(f"expected '-' in NONDEFAULTRULES, found {word!r}")
        rule = tokens.next()
        widths: dict[str, float] = {}
        while (word := tokens.next()) != ";":
            if word == "LAYER":
                layer = tokens.next()
                while tokens.peek() not in ("+", ";"):
                    key = tokens.next()
                    value = tokens.number()
                    if key == "WIDTH":
                        widths[layer] = value / 1000.0
        rules[rule] = widths


def _read_components(tokens: _Tokens, dbu: int, out: dict[str, Component]) -> None:
    count = int(tokens.number())
    tokens.expect(";")
    while True:
        word = tokens.next()
        if word == "END":
            tokens.expect("COMPONENTS")
            break
        if word != "-":
            raise tokens.error(f"expected '-' in COMPONENTS, found {word!r}")
        name = tokens.next()
        cell = tokens.next()
        status, x, y, orient = "UNPLACED", 0.0, 0.0, "N"
        while (word := tokens.next()) != ";":
            if word in ("PLACED", "FIXED", "COVER"):
                status = word
                tokens.expect("(")
                x = tokens.number() / dbu
                y = tokens.number() / dbu
                tokens.expect(")")
                orient = tokens.next()
                if orient not in ORIENTS:
                    tokens.pos -= 1
                    raise tokens.error(f"unknown orientation {orient!r} of component {name}")
        if name in out:
            raise tokens.error(f"component {name} appears twice")
        out[name] = Component(name, cell, x, y, orient, status)
    if len(out) != count:
        raise tokens.error(f"COMPONENTS announces {count} and holds {len(out)}")


def _read_ports(tokens: _Tokens, dbu: int, out: dict[str, Port]) -> None:
    tokens.number()
    tokens.expect(";")
    while True:
        word = tokens.next()
        if word == "END":
            tokens.expect("PINS")
            break
        if word != "-":
            raise tokens.error(f"expected '-' in PINS, found {word!r}")
        name = tokens.next()
        port = Port(name, name, "INOUT", "SIGNAL")
        local: list[tuple[str, float, float, float, float]] = []
        origin = (0.0, 0.0)
        orient = "N"
        while (word := tokens.next()) != ";":
            if word == "NET":
                port.net = tokens.next()
            elif word == "DIRECTION":
                port.direction = tokens.next()
            elif word == "USE":
                port.use = tokens.next()
            elif word == "LAYER":
                layer = tokens.next()
                if tokens.peek() == "MASK":
                    tokens.next()
                    tokens.next()
                tokens.expect("(")
                x0, y0 = tokens.number() / dbu, tokens.number() / dbu
                tokens.expect(")")
                tokens.expect("(")
                x1, y1 = tokens.number() / dbu, tokens.number() / dbu
                tokens.expect(")")
                local.append((layer, x0, y0, x1, y1))
            elif word in ("PLACED", "FIXED", "COVER"):
                tokens.expect("(")
                origin = (tokens.number() / dbu, tokens.number() / dbu)
                tokens.expect(")")
                orient = tokens.next()
        for layer, x0, y0, x1, y1 in local:
            corners = [_orient_point(orient, x, y) for x, y in ((x0, y0), (x1, y1))]
            xs = sorted(c[0] + origin[0] for c in corners)
            ys = sorted(c[1] + origin[1] for c in corners)
            port.rects.append((layer, xs[0], ys[0], xs[1], ys[1]))
        out[name] = port


def _orient_point(orient: str, x: float, y: float) -> tuple[float, float]:
    return {"N": (x, y), "S": (-x, -y), "E": (y, -x), "W": (-y, x),
            "FN": (-x, y), "FS": (x, -y), "FE": (y, x), "FW": (-y, -x)}[orient]


def _read_nets(tokens: _Tokens, dbu: int, out: dict[str, Net], widths: dict[str, float],
               rules: dict[str, dict[str, float]], special: bool) -> None:
    section = "SPECIALNETS" if special else "NETS"
    tokens.number()
    tokens.expect(";")
    while True:
        word = tokens.next()
        if word == "END":
            tokens.expect(section)
            break
        if word != "-":
            raise tokens.error(f"expected '-' in {section}, found {word!r}")
        net = Net(tokens.next(), special=special)

        # connections
        while tokens.peek() == "(":
            tokens.next()
            instance = tokens.next()
            pin = tokens.next()
            while tokens.next() != ")":
                pass
            net.connections.append((instance, pin))

        # options and wiring
        rule: dict[str, float] = {}
        while (word := tokens.next()) != ";":
            if word == "+":
                continue
            if word == "USE":
                net.use = tokens.next()
            elif word == "NONDEFAULTRULE":
                rule_name = tokens.next()
                if rule_name not in rules:
                    tokens.pos -= 1
                    raise tokens.error(f"net {net.name} names an undefined NONDEFAULTRULE {rule_name}")
                rule = rules[rule_name]
            elif word in ("ROUTED", "FIXED", "COVER", "NOSHIELD"):
                _read_wiring(tokens, dbu, net, widths, rule, special)
                if tokens.peek() == ";":
                    tokens.next()
                    break
            elif word in ("SOURCE", "WEIGHT", "PATTERN", "SHAPE", "ORIGINAL", "VOLTAGE", "FIXEDBUMP",
                          "FREQUENCY", "ESTCAP"):
                tokens.next()
            elif word == "PROPERTY":
                tokens.next()
                tokens.next()
            else:
                raise tokens.error(f"unknown token {word!r} in net {net.name}")
        if net.name in out:
            raise tokens.error(f"net {net.name} appears twice")
        out[net.name] = net


def _read_wiring(tokens: _Tokens, dbu: int, net: Net, widths: dict[str, float],
                 rule: dict[str, float], special: bool) -> None:
    """One ROUTED statement with its NEW continuations; stops before '+' or ';'."""
    while True:
        layer = tokens.next()
        width = None
        taper = False
        if special:
            width = tokens.number() / dbu
        last: tuple[float, float] | None = None
        while tokens.peek() is not None and tokens.peek() != "NEW":
            if tokens.peek() == "+":
                following = tokens.words[tokens.pos + 1] if tokens.pos + 1 < len(tokens.words) else ""
                if following not in ("SHAPE", "MASK", "STYLE"):
                    break
                tokens.next()
            elif tokens.peek() == ";":
                break
            word = tokens.next()
            if word == "TAPER":
                taper = True
            elif word in ("TAPERRULE", "STYLE", "MASK", "SHAPE"):
                tokens.next()
            elif word == "(":
                x = tokens.next()
                y = tokens.next()
                if tokens.peek() != ")":
                    tokens.next()
                tokens.expect(")")
                try:
                    px = last[0] if x == "*" else float(x) / dbu
                    py = last[1] if y == "*" else float(y) / dbu
                except (TypeError, ValueError):
                    raise tokens.error(f"garbled point ( {x} {y} ) in net {net.name}") from None
                if last is not None:
                    if layer not in widths:
                        raise tokens.error(f"layer {layer} of net {net.name} has no default width")
                    w = width if width is not None else (widths[layer] if taper else rule.get(layer, widths[layer]))
                    net.segments.append(Segment(layer, last[0], last[1], px, py, w))
                last = (px, py)
            elif word == "RECT":
                tokens.expect("(")
                for _ in range(4):
                    tokens.number()
                tokens.expect(")")
            elif word == "VIRTUAL":
                tokens.expect("(")
                tokens.next()
                tokens.next()
                tokens.expect(")")
                last = None
            else:
                if last is None:
                    raise tokens.error(f"via {word} of net {net.name} has no point")
                net.vias.append(Via(word, layer, last[0], last[1]))
        if tokens.peek() == "NEW":
            tokens.next()
            continue
        return
