from __future__ import annotations

import math
import os
import re
from collections.abc import Mapping
from pathlib import Path
from types import MappingProxyType

import numpy as np

from isocross.block.block import plain
from isocross.extraction.rc import Pin, RCNetwork

PROGRAM_VERSION = "0.1.0"
DIRECTIONS = ("I", "O", "B")

CAP_UNITS = {"FF": 1e-15, "PF": 1e-12}
RES_UNITS = {"OHM": 1.0, "KOHM": 1e3}
TIME_UNITS = {"NS": 1e-9, "PS": 1e-12}
INDUCTANCE_UNITS = {"HENRY": 1.0, "MH": 1e-3, "UH": 1e-6}

_TOKEN = re.compile(r"(?:\\.|[^\s\\])+")
_NUMBER = re.compile(r"[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?")
_INDEX = re.compile(r"\*[0-9]+")
_DIGITS = re.compile(r"[0-9]+")
_COMMENT = re.compile(r"(?:^|\s)//.*$")
_BUS_BIT = re.compile(r"(.*?)(\[[0-9]+\])?", re.S)
_SPECIAL = re.compile(r"([^A-Za-z0-9_])")


class SpefError(Exception):
    pass


def _tree_fault(network: RCNetwork, nodes: list[int], resistors: list[int]) -> str | None:
    names = network.node_names
    parent = {node: node for node in nodes}

    def root(node: int) -> int:
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    # no loop and one piece make a spanning tree
    for element in resistors:
        a, b = int(network.res_a[element]), int(network.res_b[element])
        top_a, top_b = root(a), root(b)
        if top_a == top_b:
            return f"resistor {names[a]} {names[b]} closes a loop"
        parent[top_a] = top_b
    if nodes:
        first = root(nodes[0])
        apart = next((node for node in nodes if root(node) != first), None)
        if apart is not None:
            return f"node {names[apart]} has no resistive path to {names[nodes[0]]}"
    return None


def tree_fault(network: RCNetwork, net: int) -> str | None:
    """Why the resistors of a net are not one tree over its nodes, or None when they are."""
    nodes = network.nodes_of(net).tolist()
    resistors = np.flatnonzero(network.node_net[network.res_a] == net).tolist()
    return _tree_fault(network, nodes, resistors)


def res_is_tree(network: RCNetwork, net: int) -> bool:
    return tree_fault(network, net) is None


def spef_name(name: str, bus: bool = True) -> str:
    """SPEF form of a plain name, with a trailing [digits] left as a bus subscript when bus is set.

    A / is the hierarchy divider of a path inside a module (ua/n[0]), so it is written unescaped."""
    stem, bit = _BUS_BIT.fullmatch(name).groups() if bus else (name, None)
    return "/".join(_SPECIAL.sub(r"\\\1", part) for part in stem.split("/")) + (bit or "")


def pin_directions(network: RCNetwork) -> tuple[dict[tuple[str, str], str], dict[str, str]]:
    directions: dict[tuple[str, str], str] = {}
    ports: dict[str, str] = {}
    for node in sorted(network.pins):
        pin = network.pins[node]
        if pin.instance:
            directions[(pin.instance, pin.pin)] = pin.direction
        else:
            ports[pin.pin] = pin.direction
    return directions, ports


def _number(value: float) -> str:
    return f"{value:.10g}"


def _check_name(name: str, what: str) -> None:
    if not name or not name.isascii() or not name.isprintable() or any(ch.isspace() for ch in name):
        raise ValueError(f"{what} {name!r} cannot be written to SPEF")


def write_spef(network: RCNetwork, path: str | Path, design: str,
               directions: Mapping[tuple[str, str], str],
               ports: Mapping[str, str] = MappingProxyType({})) -> None:
    network.validate()
    net_names = network.net_names
    seen: set[str] = set()
    for name in net_names:
        _check_name(name, "net")
        if name in seen:
            raise ValueError(f"net {name} appears twice in the network")
        seen.add(name)
    for port, direction in ports.items():
        _check_name(port, "port")
        if direction not in DIRECTIONS:
            raise ValueError(f"port {port} has direction {direction!r}, not one of I, O, B")

    # name map, nets first and then instances
    instance_index: dict[str, int] = {}
    for node in sorted(network.pins):
        pin = network.pins[node]
        _check_name(pin.pin, "pin")
        expected = f"{pin.instance}:{pin.pin}" if pin.instance else pin.pin
        if network.node_names[node] != expected:
            raise ValueError(f"pin node {network.node_names[node]} carries pin {expected}")
        if pin.instance and pin.instance not in instance_index:
            _check_name(pin.instance, "instance")
            instance_index[pin.instance] = len(net_names) + len(instance_index) + 1

    node_net = network.node_net.tolist()
    nodes_by_net: list[list[int]] = [[] for _ in net_names]
    for node, net in enumerate(node_net):
        nodes_by_net[net].append(node)

    def spef_node(node: int) -> str:
        pin = network.pins.get(node)
        if pin is not None:
            return f"*{instance_index[pin.instance]}:{spef_name(pin.pin)}" if pin.instance else spef_name(pin.pin)
        net = node_net[node]
        prefix, _, suffix = network.node_names[node].rpartition(":")
        if prefix != net_names[net] or not _DIGITS.fullmatch(suffix):
            raise ValueError(f"internal node {network.node_names[node]} of net {net_names[net]} "
                             f"is not named {net_names[net]}:<number>")
        # OpenSTA looks up the prefix of net:number as an instance first
        if net_names[net] in instance_index:
            raise ValueError(f"net {net_names[net]} has internal nodes and shares its name with an instance")
        return f"*{net + 1}:{suffix}"

    names = [spef_node(node) for node in range(len(node_net))]

    res_by_net: list[list[int]] = [[] for _ in net_names]
    for k, a in enumerate(network.res_a.tolist()):
        res_by_net[node_net[a]].append(k)

    # OpenSTA walks a net's resistors as a tree and drops a resistor that closes a loop without a
    # warning, so a mesh or a net in pieces is refused here rather than timed wrong there
    for net, net_name in enumerate(net_names):
        fault = _tree_fault(network, nodes_by_net[net], res_by_net[net])
        if fault:
            raise ValueError(f"net {net_name} cannot be written to SPEF, its *RES section is not a tree ({fault})")

    # every coupling capacitor goes into the *D_NET of both of its nets
    cc_by_net: list[list[tuple[int, int, float]]] = [[] for _ in net_names]
    for a, b, farad in zip(network.cc_a.tolist(), network.cc_b.tolist(), network.cc_farad.tolist()):
        cc_by_net[node_net[a]].append((a, b, farad))
        cc_by_net[node_net[b]].append((b, a, farad))

    lines = [
        '*SPEF "IEEE 1481-1998"',
        f'*DESIGN "{design}"',
        '*DATE "not recorded"',
        '*VENDOR "isocross"',
        '*PROGRAM "isocross"',
        f'*VERSION "{PROGRAM_VERSION}"',
        '*DESIGN_FLOW "NAME_SCOPE LOCAL" "PIN_CAP NONE"',
        "*DIVIDER /",
        "*DELIMITER :",
        "*BUS_DELIMITER [ ]",
        "*T_UNIT 1 NS",
        "*C_UNIT 1 PF",
        "*R_UNIT 1 OHM",
        "*L_UNIT 1 HENRY",
        "",
        "*NAME_MAP",
    ]
    lines += [f"*{net + 1} {spef_name(name)}" for net, name in enumerate(net_names)]
    lines += [f"*{index} {spef_name(instance, bus=False)}" for instance, index in instance_index.items()]
    if ports:
        lines += ["", "*PORTS"]
        lines += [f"{spef_name(port)} {direction}" for port, direction in ports.items()]

    ground = network.ground_cap.tolist()
    res_a, res_b, res_ohm = network.res_a.tolist(), network.res_b.tolist(), network.res_ohm.tolist()
    for net, net_name in enumerate(net_names):
        total = sum(ground[node] for node in nodes_by_net[net]) + sum(c for _, _, c in cc_by_net[net])
        lines += ["", f"*D_NET *{net + 1} {_number(total * 1e12)}"]

        connections = []
        for node in nodes_by_net[net]:
            pin = network.pins.get(node)
            if pin is None:
                continue
            if pin.instance:
                direction = directions.get((pin.instance, pin.pin))
                if direction is None:
                    raise ValueError(f"no direction for pin {pin.instance}:{pin.pin} of net {net_name}")
                kind = "*I"
            else:
                direction = ports.get(pin.pin)
                if direction is None:
                    raise ValueError(f"no direction for port {pin.pin} of net {net_name}")
                kind = "*P"
            if direction not in DIRECTIONS:
                raise ValueError(f"pin {names[node]} of net {net_name} has direction {direction!r}")
            connections.append(f"{kind} {names[node]} {direction}")
        # OpenSTA's grammar has no empty *CONN section
        if connections:
            lines.append("*CONN")
            lines += connections

        lines.append("*CAP")
        k = 0
        for node in nodes_by_net[net]:
            k += 1
            lines.append(f"{k} {names[node]} {_number(ground[node] * 1e12)}")
        for own, other, farad in cc_by_net[net]:
            k += 1
            lines.append(f"{k} {names[own]} {names[other]} {_number(farad * 1e12)}")

        lines.append("*RES")
        for k, element in enumerate(res_by_net[net], start=1):
            lines.append(f"{k} {names[res_a[element]]} {names[res_b[element]]} {_number(res_ohm[element])}")
        lines.append("*END")

    # a reader of the old file never sees half of the new one
    path = Path(path)
    partial = path.with_name(path.name + ".partial")
    with open(partial, "w", encoding="utf-8", newline="\n") as handle:
        handle.write("\n".join(lines) + "\n")
    os.replace(partial, path)


def _split_node(token: str, delimiter: str) -> tuple[str | None, str]:
    cut = -1
    escaped = False
    for position, ch in enumerate(token):
        if escaped:
            escaped = False
        elif ch == "\\":
            escaped = True
        elif ch == delimiter:
            cut = position
    if cut < 0:
        return None, token
    return token[:cut], token[cut + 1:]


class _DNet:
    def __init__(self, name: str, line: int):
        self.name = name
        self.line = line
        self.nodes: dict[str, int] = {}
        self.pins: dict[str, Pin] = {}
        self.ground: list[tuple[str, float]] = []
        self.resistors: list[tuple[str, str, float, int]] = []
        self.couplings: list[tuple[str, str, float, int]] = []


class _Reader:
    def __init__(self, path: str | Path):
        self.path = str(path)
        self.line = 0
        self.delimiter = ":"
        self.name_map: dict[str, str] = {}
        self.units: dict[str, float] = {}
        self.nets: list[_DNet] = []
        self.net_by_name: dict[str, _DNet] = {}
        self.pin_net: dict[str, _DNet] = {}

    def fail(self, message: str, line: int | None = None) -> SpefError:
        return SpefError(f"{self.path}:{self.line if line is None else line}: {message}")

    def value(self, token: str, what: str) -> float:
        if not _NUMBER.fullmatch(token):
            raise self.fail(f"{what} {token!r} is not a number")
        number = float(token)
        if number < 0:
            raise self.fail(f"{what} {token} is negative")
        return number

    # every name leaves the reader in plain form, so the network matches the Verilog netlist
    def name(self, token: str) -> str:
        if _INDEX.fullmatch(token):
            if token not in self.name_map:
                raise self.fail(f"{token} is not in the *NAME_MAP")
            return self.name_map[token]
        return plain(token)

    def node(self, token: str) -> tuple[str | None, str]:
        prefix, suffix = _split_node(token, self.delimiter)
        if prefix is None:
            return None, self.name(token)
        return self.name(prefix), plain(suffix)

    def node_name(self, token: str) -> str:
        prefix, suffix = self.node(token)
        return suffix if prefix is None else f"{prefix}:{suffix}"

    def own_node(self, net: _DNet, token: str) -> str:
        name = self.node_name(token)
        if name in net.pins:
            return name
        if name in self.pin_net:
            raise self.fail(f"node {name} is a pin of net {self.pin_net[name].name}, not of net {net.name}")
        prefix, suffix = self.node(token)
        if prefix != net.name or not _DIGITS.fullmatch(suffix):
            raise self.fail(f"node {name} is neither a pin in the *CONN of net {net.name} nor {net.name}:<number>")
        return name

    def net_of(self, name: str, line: int) -> _DNet:
        if name in self.pin_net:
            return self.pin_net[name]
        prefix, _, suffix = name.rpartition(":")
        if _DIGITS.fullmatch(suffix) and prefix in self.net_by_name:
            return self.net_by_name[prefix]
        raise self.fail(f"node {name} belongs to no *D_NET of the file", line)

    def read(self) -> RCNetwork:
        try:
            text = Path(self.path).read_text(encoding="utf-8")
        except OSError as error:
            raise SpefError(f"{self.path}: cannot read: {error.strerror}") from None

        section = None
        net: _DNet | None = None
        header_seen = False
        for self.line, raw in enumerate(text.splitlines(), start=1):
            line = _COMMENT.sub("", raw).strip()
            if not line:
                continue
            tokens = _TOKEN.findall(line)
            keyword = tokens[0] if tokens[0].startswith("*") and not _INDEX.fullmatch(tokens[0]) else None

            if keyword == "*SPEF":
                header_seen = True
                section = "header"
                continue
            if not header_seen:
                raise self.fail("the file does not begin with *SPEF")

            if net is not None:
                section = self.net_line(net, keyword, tokens, section)
                if section == "closed":
                    net = None
                    section = None
                continue

            if keyword in ("*DESIGN", "*DATE", "*VENDOR", "*PROGRAM", "*VERSION", "*DESIGN_FLOW", "*DIVIDER",
                           "*BUS_DELIMITER"):
                continue
            if keyword == "*DELIMITER" and len(tokens) == 2 and len(tokens[1]) == 1:
                self.delimiter = tokens[1]
                continue
            if keyword in ("*T_UNIT", "*C_UNIT", "*R_UNIT", "*L_UNIT"):
                self.unit(keyword, tokens)
                continue
            if keyword in ("*NAME_MAP", "*PORTS", "*POWER_NETS", "*GROUND_NETS"):
                section = keyword
                continue
            if keyword == "*D_NET":
                net = self.open_net(tokens)
                section = "*D_NET"
                continue
            if keyword is None and section == "*NAME_MAP" and len(tokens) == 2 and _INDEX.fullmatch(tokens[0]):
                if tokens[0] in self.name_map:
                    raise self.fail(f"{tokens[0]} is mapped twice")
                self.name_map[tokens[0]] = plain(tokens[1])
                continue
            if keyword is None and section == "*PORTS" and len(tokens) >= 2 and tokens[1] in DIRECTIONS:
                self.connection_attributes(tokens[2:])
                continue
            if section in ("*POWER_NETS", "*GROUND_NETS") and keyword is None:
                continue
            raise self.fail(f"unparsed line {raw.strip()!r}")

        if net is not None:
            raise self.fail(f"*D_NET {net.name} has no *END before the end of the file", net.line)
        if not header_seen:
            raise SpefError(f"{self.path}:1: the file does not begin with *SPEF")
        if not self.nets:
            raise SpefError(f"{self.path}: no *D_NET in the file")
        return self.build()

    def unit(self, keyword: str, tokens: list[str]) -> None:
        table = {"*T_UNIT": TIME_UNITS, "*C_UNIT": CAP_UNITS, "*R_UNIT": RES_UNITS,
                 "*L_UNIT": INDUCTANCE_UNITS}[keyword]
        if len(tokens) != 3:
            raise self.fail(f"unparsed unit line {' '.join(tokens)!r}")
        scale = self.value(tokens[1], f"{keyword} scale")
        word = tokens[2].upper()
        if word not in table or scale <= 0:
            raise self.fail(f"unknown unit {tokens[1]} {tokens[2]} for {keyword}")
        self.units[keyword] = scale * table[word]

    def open_net(self, tokens: list[str]) -> _DNet:
        for keyword in ("*C_UNIT", "*R_UNIT"):
            if keyword not in self.units:
                raise self.fail(f"no {keyword} before the first *D_NET")
        if len(tokens) != 3:
            raise self.fail(f"unparsed *D_NET line {' '.join(tokens)!r}")
        name = self.name(tokens[1])
        self.value(tokens[2], "total capacitance")
        if name in self.net_by_name:
            raise self.fail(f"duplicate *D_NET for net {name} (first at line {self.net_by_name[name].line})")
        net = _DNet(name, self.line)
        self.nets.append(net)
        self.net_by_name[name] = net
        return net

    def connection_attributes(self, tokens: list[str]) -> None:
        widths = {"*C": 2, "*L": 1, "*D": 1}
        position = 0
        while position < len(tokens):
            keyword = tokens[position]
            if keyword == "*S":
                width = 4 if len(tokens) - position - 1 >= 4 and all(
                    _NUMBER.fullmatch(t) for t in tokens[position + 1:position + 5]) else 2
            elif keyword in widths:
                width = widths[keyword]
            else:
                raise self.fail(f"unparsed connection attribute {keyword!r}")
            operands = tokens[position + 1:position + 1 + width]
            if len(operands) != width:
                raise self.fail(f"{keyword} needs {width} values")
            if keyword != "*D":
                for operand in operands:
                    if not _NUMBER.fullmatch(operand):
                        raise self.fail(f"{keyword} value {operand!r} is not a number")
            position += 1 + width

    def net_line(self, net: _DNet, keyword: str | None, tokens: list[str], section: str) -> str:
        if keyword == "*END":
            if len(tokens) != 1:
                raise self.fail("unparsed *END line")
            return "closed"
        if keyword in ("*CONN", "*CAP", "*RES") and len(tokens) == 1:
            return keyword
        if keyword == "*V" and section == "*D_NET" and len(tokens) == 2:
            return section
        if keyword == "*D_NET":
            raise self.fail(f"*D_NET inside *D_NET {net.name}, which has no *END")

        if section == "*CONN" and keyword in ("*P", "*I") and len(tokens) >= 3 and tokens[2] in DIRECTIONS:
            self.connection_attributes(tokens[3:])
            name = self.node_name(tokens[1])
            prefix, suffix = self.node(tokens[1])
            if keyword == "*P":
                if prefix is not None:
                    raise self.fail(f"port {name} of *P has a delimiter")
                pin = Pin("", name, tokens[2])
            else:
                if prefix is None or not prefix or not suffix:
                    raise self.fail(f"pin {name} of *I is not instance:pin")
                pin = Pin(prefix, suffix, tokens[2])
            if name in self.pin_net:
                raise self.fail(f"pin {name} is connected to net {self.pin_net[name].name} and net {net.name}")
            self.pin_net[name] = net
            net.pins[name] = pin
            net.nodes.setdefault(name, len(net.nodes))
            return section
        if section == "*CONN" and keyword == "*N" and len(tokens) == 5 and tokens[2] == "*C":
            self.own_node(net, tokens[1])
            self.connection_attributes(tokens[2:])
            return section

        if section == "*CAP" and keyword is None and _DIGITS.fullmatch(tokens[0]) and len(tokens) in (3, 4):
            value = self.value(tokens[-1], "capacitance") * self.units["*C_UNIT"]
            if len(tokens) == 3:
                name = self.own_node(net, tokens[1])
                net.nodes.setdefault(name, len(net.nodes))
                net.ground.append((name, value))
            else:
                net.couplings.append((self.node_name(tokens[1]), self.node_name(tokens[2]), value, self.line))
            return section

        if section == "*RES" and keyword is None and _DIGITS.fullmatch(tokens[0]) and len(tokens) == 4:
            a = self.own_node(net, tokens[1])
            b = self.own_node(net, tokens[2])
            value = self.value(tokens[3], "resistance") * self.units["*R_UNIT"]
            if value <= 0:
                raise self.fail(f"resistor {tokens[0]} of net {net.name} is not positive")
            net.nodes.setdefault(a, len(net.nodes))
            net.nodes.setdefault(b, len(net.nodes))
            net.resistors.append((a, b, value, self.line))
            return section

        raise self.fail(f"unparsed line in *D_NET {net.name}: {' '.join(tokens)!r}")

    def build(self) -> RCNetwork:
        # coupling entries name nodes of nets read later, so they are placed once every net is known
        placed: list[tuple[_DNet, str, _DNet, str, float, int]] = []
        for net in self.nets:
            for first, second, value, line in net.couplings:
                first_net = self.net_of(first, line)
                second_net = self.net_of(second, line)
                if first_net is net and second_net is not net:
                    placed.append((net, first, second_net, second, value, line))
                elif second_net is net and first_net is not net:
                    placed.append((net, second, first_net, first, value, line))
                elif first_net is net:
                    raise self.fail(f"coupling capacitor with both ends on net {net.name}", line)
                else:
                    raise self.fail(f"coupling capacitor between {first} and {second} does not touch net {net.name}",
                                    line)
        for net, own, *_ in placed:
            net.nodes.setdefault(own, len(net.nodes))
        for _, _, other_net, other, _, line in placed:
            if other not in other_net.nodes:
                raise self.fail(f"node {other} is not in the *D_NET of net {other_net.name}", line)

        node_names: list[str] = []
        node_net: list[int] = []
        offset: dict[str, int] = {}
        for index, net in enumerate(self.nets):
            offset[net.name] = len(node_names)
            node_names += list(net.nodes)
            node_net += [index] * len(net.nodes)

        def node_index(net: _DNet, name: str) -> int:
            return offset[net.name] + net.nodes[name]

        ground = np.zeros(len(node_names))
        res_a, res_b, res_ohm = [], [], []
        pins: dict[int, Pin] = {}
        for net in self.nets:
            for name, value in net.ground:
                ground[node_index(net, name)] += value
            for a, b, value, _ in net.resistors:
                res_a.append(node_index(net, a))
                res_b.append(node_index(net, b))
                res_ohm.append(value)
            for name, pin in net.pins.items():
                pins[node_index(net, name)] = pin

        # a coupling capacitor listed in the *D_NET of both nets is kept once
        listed: dict[tuple[int, int], dict[str, list]] = {}
        for net, own, other_net, other, value, line in placed:
            a, b = node_index(net, own), node_index(other_net, other)
            pair = (min(a, b), max(a, b))
            entry = listed.setdefault(pair, {}).setdefault(net.name, [0.0, line])
            entry[0] += value
        cc_a, cc_b, cc_farad = [], [], []
        for pair, by_net in listed.items():
            values = list(by_net.values())
            if len(values) == 2 and not math.isclose(values[0][0], values[1][0], rel_tol=1e-9, abs_tol=0.0):
                raise self.fail(f"coupling between {node_names[pair[0]]} and {node_names[pair[1]]} is "
                                f"{values[0][0]:.6g} F here and {values[1][0]:.6g} F at line {values[1][1]}",
                                values[0][1])
            # OpenSTA drops zero coupling capacitors too
            if values[0][0] > 0.0:
                cc_a.append(pair[0])
                cc_b.append(pair[1])
                cc_farad.append(values[0][0])

        network = RCNetwork(
            node_names=node_names,
            node_net=np.array(node_net, dtype=np.int64),
            net_names=[net.name for net in self.nets],
            ground_cap=ground,
            res_a=np.array(res_a, dtype=np.int64),
            res_b=np.array(res_b, dtype=np.int64),
            res_ohm=np.array(res_ohm, dtype=float),
            cc_a=np.array(cc_a, dtype=np.int64),
            cc_b=np.array(cc_b, dtype=np.int64),
            cc_farad=np.array(cc_farad, dtype=float),
            pins=pins,
        )
        network.validate()
        return network


def read_spef(path: str | Path) -> RCNetwork:
    return _Reader(path).read()
