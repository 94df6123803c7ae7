from __future__ import annotations

import re
from dataclasses import dataclass
from functools import lru_cache
from itertools import product
from pathlib import Path
from typing import Iterable

from isocross.kit.pdk import KIT, LIBRARY, pdk_root


class LibertyError(ValueError):
    pass


def kit_liberty(corner: str) -> Path:
    path = pdk_root() / KIT / "libs.ref" / LIBRARY / "lib" / f"{LIBRARY}__{corner}.lib"
    if not path.is_file():
        raise FileNotFoundError(f"no kit Liberty file for corner {corner!r}: {path}")
    return path


@dataclass(frozen=True)
class Thresholds:
    input_rise: float
    input_fall: float
    output_rise: float
    output_fall: float
    slew_lower_rise: float
    slew_lower_fall: float
    slew_upper_rise: float
    slew_upper_fall: float
    slew_derate: float

    @classmethod
    def read(cls, path) -> "Thresholds":
        return read_thresholds(path)


_THRESHOLD_ATTRIBUTES = {
    "input_rise": "input_threshold_pct_rise",
    "input_fall": "input_threshold_pct_fall",
    "output_rise": "output_threshold_pct_rise",
    "output_fall": "output_threshold_pct_fall",
    "slew_lower_rise": "slew_lower_threshold_pct_rise",
    "slew_lower_fall": "slew_lower_threshold_pct_fall",
    "slew_upper_rise": "slew_upper_threshold_pct_rise",
    "slew_upper_fall": "slew_upper_threshold_pct_fall",
}

_COMMENT = re.compile(r"/\*.*?\*/", re.S)
_FIRST_CELL = re.compile(r"\bcell\s*\(")
_CELL = re.compile(r"\bcell\s*\(\s*\"?([^\")\s]+)\"?\s*\)\s*\{")
_HEADER_TOKEN = re.compile(r"\{|\}|\b(\w+)\s*:\s*(\"[^\"]*\"|[^;{}\"]*?)\s*;")
_CELL_TOKEN = re.compile(
    r"\bpin\s*\(([^)]*)\)\s*\{|\b(bus|bundle)\s*\(|\bdirection\s*:\s*\"?(\w+)\"?\s*;|\{|\}"
)
_DIRECTIONS = ("input", "output", "inout", "internal")


@lru_cache(maxsize=8)
def _text(path: Path, stamp: tuple[int, int]) -> str:
    try:
        text = path.read_text(encoding="utf-8", errors="strict")
    except OSError as exc:
        raise LibertyError(f"{path}: cannot read Liberty file ({exc.strerror or exc})") from None
    except UnicodeDecodeError as exc:
        raise LibertyError(f"{path}: not a text file (byte {exc.start})") from None

    # blank comments out in place so that offsets keep their line numbers
    return _COMMENT.sub(lambda match: re.sub(r"[^\n]", " ", match.group()), text)


def _load(path) -> tuple[Path, str]:
    path = Path(path)
    try:
        status = path.stat()
    except OSError as exc:
        raise LibertyError(f"{path}: cannot read Liberty file ({exc.strerror or exc})") from None
    return path, _text(path, (status.st_mtime_ns, status.st_size))


def _line(text: str, offset: int) -> int:
    return text.count("\n", 0, offset) + 1


def read_thresholds(path) -> Thresholds:
    path, text = _load(path)
    first_cell = _FIRST_CELL.search(text)
    if not first_cell:
        raise LibertyError(f"{path}: no cell group, so no library header to read")
    header = text[: first_cell.start()]
    if not re.search(r"\blibrary\s*\(", header):
        raise LibertyError(f"{path}: no library group before the first cell")

    # library-level simple attributes only
    attributes: dict[str, tuple[str, int]] = {}
    depth = 0
    for token in _HEADER_TOKEN.finditer(header):
        if token.group() == "{":
            depth += 1
        elif token.group() == "}":
            depth -= 1
        elif depth == 1:
            name = token.group(1)
            line = _line(text, token.start())
            if name in attributes:
                raise LibertyError(f"{path}:{line}: library attribute {name} appears twice")
            attributes[name] = (token.group(2), line)

    values = {}
    for field, name in _THRESHOLD_ATTRIBUTES.items():
        value = _number(path, attributes, name)
        if not 0.0 <= value <= 100.0:
            raise LibertyError(f"{path}:{attributes[name][1]}: {name} = {value} is outside 0 to 100")
        values[field] = value / 100.0
    derate = _number(path, attributes, "slew_derate_from_library")
    if derate <= 0.0:
        line = attributes["slew_derate_from_library"][1]
        raise LibertyError(f"{path}:{line}: slew_derate_from_library = {derate} is not positive")
    for edge in ("rise", "fall"):
        if values[f"slew_lower_{edge}"] >= values[f"slew_upper_{edge}"]:
            raise LibertyError(
                f"{path}: slew_lower_threshold_pct_{edge} is not below slew_upper_threshold_pct_{edge}"
            )
    return Thresholds(slew_derate=derate, **values)


def _number(path, attributes, name) -> float:
    if name not in attributes:
        raise LibertyError(f"{path}: library header has no {name}")
    value, line = attributes[name]
    try:
        return float(value.strip('"'))
    except ValueError:
        raise LibertyError(f"{path}:{line}: {name} is not a number: {value!r}") from None


def pin_directions(path, cells: Iterable[str]) -> dict[str, dict[str, str]]:
    path, text = _load(path)
    index = _cell_index(path, text)
    result = {}
    for cell in cells:
        if cell not in index:
            raise LibertyError(f"{path}: no cell {cell!r}")
        result[cell] = dict(_cell_pins(path, text, cell, index[cell]))
    return result


@lru_cache(maxsize=8)
def _cell_index(path: Path, text: str) -> dict[str, int]:
    index = {}
    for match in _CELL.finditer(text):
        name = match.group(1)
        if name in index:
            raise LibertyError(f"{path}:{_line(text, match.start())}: cell {name!r} appears twice")
        index[name] = match.end()
    return index


@lru_cache(maxsize=256)
def _cell_pins(path: Path, text: str, cell: str, start: int) -> tuple[tuple[str, str], ...]:
    pins: dict[str, str | None] = {}
    pin_offsets: dict[str, int] = {}
    current: list[str] = []
    depth = 0
    for token in _CELL_TOKEN.finditer(text, start):
        if token.group(1) is not None and depth > 0:
            # pins of a nested group such as test_cell
            depth += 1
        elif token.group(1) is not None:
            offset = token.start()
            current = [name.strip().strip('"') for name in token.group(1).split(",")]
            for name in current:
                if not name or name in pins:
                    raise LibertyError(
                        f"{path}:{_line(text, offset)}: bad or repeated pin name {name!r} in cell {cell!r}"
                    )
                pins[name] = None
                pin_offsets[name] = offset
            depth = 1
        elif token.group(2):
            raise LibertyError(
                f"{path}:{_line(text, token.start())}: {token.group(2)} groups are not read (cell {cell!r})"
            )
        elif token.group(3):
            if depth == 1 and current:
                direction = token.group(3)
                if direction not in _DIRECTIONS:
                    line = _line(text, token.start())
                    raise LibertyError(f"{path}:{line}: unknown direction {direction!r} in cell {cell!r}")
                for name in current:
                    pins[name] = direction
        elif token.group() == "{":
            depth += 1
        else:
            depth -= 1
            if depth == 0:
                current = []
            elif depth < 0:
                break
    else:
        raise LibertyError(f"{path}: cell {cell!r} is not closed")

    for name, direction in pins.items():
        if direction is None:
            line = _line(text, pin_offsets[name])
            raise LibertyError(f"{path}:{line}: pin {name!r} of cell {cell!r} has no direction")
    return tuple(pins.items())


SUPPLY_PINS = ("VPWR", "VGND", "VPB", "VNB")

_STORAGE_KINDS = ("ff", "latch", "statetable")
_STORAGE_ATTRIBUTES = {
    "ff": ("clocked_on", "next_state"),
    "latch": ("enable", "data_in"),
    "statetable": (),
}
_FUNCTION_TOKEN = re.compile(r"\s*(?:(\w+(?:\[\d+\])?)|(\S))")
_BODY_TOKEN = re.compile(
    r"(\w+)\s*\(([^()]*)\)\s*(\{|;)|(\w+)\s*:\s*(\"[^\"]*\"|[^;{}\"]*?)\s*;|(\})|(\S)"
)
_BINARY = {"|": "or", "+": "or", "&": "and", "*": "and", "^": "xor"}


@dataclass(frozen=True)
class Function:
    """A Liberty Boolean expression, parsed once and evaluated on 0/1 values by name."""

    text: str
    tree: tuple
    names: frozenset[str]

    def __call__(self, values) -> int:
        return _evaluate(self.tree, values, self.text)


def parse_function(text: str) -> Function:
    """Parse a Liberty Boolean expression: ! ' ^ & * | + and parentheses, names and 0/1."""
    tokens = []
    for match in _FUNCTION_TOKEN.finditer(text):
        word, symbol = match.groups()
        if word is not None and word[0].isdigit() and word not in ("0", "1"):
            raise LibertyError(f"{word!r} is neither a name nor the constant 0 or 1")
        if symbol is not None and symbol not in "!'&*|+^()":
            raise LibertyError(f"unknown operator {symbol!r}")
        tokens.append(word if word is not None else symbol)
    if not tokens:
        raise LibertyError("empty expression")

    parser = _Parser(tokens)
    tree = parser.disjunction()
    if parser.position < len(tokens):
        raise LibertyError(f"unexpected {tokens[parser.position]!r} after {' '.join(tokens[:parser.position])!r}")
    return Function(text, tree, frozenset(_names(tree)))


class _Parser:
    # precedence from low to high: or, and, xor, then the inversions
    def __init__(self, tokens: list[str]):
        self.tokens = tokens
        self.position = 0

    def _peek(self) -> str | None:
        return self.tokens[self.position] if self.position < len(self.tokens) else None

    def _binary(self, operators: str, operand) -> tuple:
        tree = operand()
        while (token := self._peek()) is not None and token in operators:
            self.position += 1
            tree = (_BINARY[token], tree, operand())
        return tree

    def disjunction(self) -> tuple:
        return self._binary("|+", self.conjunction)

    def conjunction(self) -> tuple:
        return self._binary("&*", self.exclusive)

    def exclusive(self) -> tuple:
        return self._binary("^", self.inversion)

    def inversion(self) -> tuple:
        if self._peek() == "!":
            self.position += 1
            return ("not", self.inversion())
        tree = self.primary()
        while self._peek() == "'":
            self.position += 1
            tree = ("not", tree)
        return tree

    def primary(self) -> tuple:
        token = self._peek()
        if token is None:
            raise LibertyError("expression ends where an operand is due")
        self.position += 1
        if token == "(":
            tree = self.disjunction()
            if self._peek() != ")":
                raise LibertyError("unbalanced parenthesis")
            self.position += 1
            return tree
        if token in ("0", "1"):
            return ("constant", int(token))
        if token[0] == "_" or token[0].isalnum():
            return ("name", token)
        raise LibertyError(f"unexpected {token!r} where an operand is due")


def _names(tree: tuple):
    if tree[0] == "name":
        yield tree[1]
    elif tree[0] != "constant":
        for branch in tree[1:]:
            yield from _names(branch)


def _evaluate(tree: tuple, values, text: str) -> int:
    kind = tree[0]
    if kind == "name":
        if tree[1] not in values:
            raise LibertyError(f"no value for {tree[1]} in {text!r}")
        return 1 if values[tree[1]] else 0
    if kind == "constant":
        return tree[1]
    if kind == "not":
        return 1 - _evaluate(tree[1], values, text)
    left, right = _evaluate(tree[1], values, text), _evaluate(tree[2], values, text)
    if kind == "and":
        return left & right
    if kind == "or":
        return left | right
    return left ^ right


@dataclass(frozen=True, eq=False)
class CellLogic:
    """Inputs, output functions and the one storage element of a sequential Liberty cell."""

    path: Path
    cell: str
    line: int
    kind: str
    inputs: tuple[str, ...]
    outputs: dict[str, Function]
    variables: dict[str, bool]
    controls: dict[str, Function]
    table_inputs: tuple[str, ...] = ()
    table: tuple[tuple[str, ...], ...] = ()
    clear_preset: str | None = None

    def state_values(self, state: int) -> dict[str, int]:
        """The storage variables and internal nodes at the given stored level."""
        return {name: state ^ int(inverted) for name, inverted in self.variables.items()}

    def output_values(self, values, state: int) -> dict[str, int]:
        present = {**values, **self.state_values(state)}
        return {pin: function(present) for pin, function in self.outputs.items()}

    def next_value(self, values, own: int, held: int | None = None) -> int:
        """Next value of the element taken as level-sensitive, from the inputs and its state.

        A flip-flop is taken as its master latch: own is the master's state and held the flip-flop's
        IQ, which next_state may read; a latch or statetable has one state, own."""
        held = own if held is None else held
        clear = self._active("clear", values, own)
        preset = self._active("preset", values, own)
        if clear and preset:
            if self.clear_preset not in ("L", "H"):
                raise LibertyError(f"{self.path}:{self.line}: cell {self.cell!r} has clear and preset both "
                                   f"active and no clear_preset_var1 of L or H")
            return int(self.clear_preset == "H")
        if clear or preset:
            return int(preset)

        if self.kind == "ff":
            if self.controls["clocked_on"]({**values, **self.state_values(held)}):
                return own
            return self.controls["next_state"]({**values, **self.state_values(held)})
        if self.kind == "latch":
            present = {**values, **self.state_values(own)}
            return self.controls["data_in"](present) if self.controls["enable"](present) else own
        return self._table_next(values, own)

    def _active(self, name: str, values, own: int) -> int:
        function = self.controls.get(name)
        return function({**values, **self.state_values(own)}) if function else 0

    def _table_next(self, values, own: int) -> int:
        missing = [name for name in self.table_inputs if name not in values]
        if missing:
            raise LibertyError(f"no value for {missing[0]} in the statetable of cell {self.cell!r}")
        levels = [values[name] for name in self.table_inputs] + [own]
        for row in self.table:
            if all(token == "-" or int(token == "H") == level for token, level in zip(row, levels)):
                return own if row[-1] == "N" else int(row[-1] == "H")
        raise LibertyError(f"{self.path}:{self.line}: no statetable row of cell {self.cell!r} matches "
                           f"{dict(zip(self.table_inputs, levels))}")


def cell_logic(path, cell: str) -> CellLogic:
    """Inputs, output functions and storage element of one cell of a Liberty file."""
    path, text = _load(path)
    index = _cell_index(path, text)
    if cell not in index:
        library = re.search(r"\blibrary\s*\(([^)]*)\)", text)
        if not library:
            raise LibertyError(f"{path}:1: no library group, so no cell {cell!r}")
        raise LibertyError(f"{path}:{_line(text, library.start())}: library {library.group(1).strip()} "
                           f"has no cell {cell!r}")
    return _cell_logic(path, text, cell, index[cell])


@lru_cache(maxsize=256)
def _cell_logic(path: Path, text: str, cell: str, start: int) -> CellLogic:
    directions = dict(_cell_pins(path, text, cell, start))
    pin_attributes: dict[str, dict[str, tuple[str, int]]] = {name: {} for name in directions}
    storage: list[tuple[str, list[str], int, dict[str, tuple[str, int]]]] = []

    # cell-level pin and storage groups only, so a test_cell's model is passed over
    stack: list[str] = []
    pins: list[str] = []
    for token in _BODY_TOKEN.finditer(text, start):
        group, arguments, opening, attribute, value, closing, stray = token.groups()
        if stray:
            raise LibertyError(f"{path}:{_line(text, token.start())}: cannot read {stray!r} in cell {cell!r}")
        if closing:
            if not stack:
                break
            stack.pop()
        elif opening == "{":
            if not stack and group == "pin":
                pins = [name.strip().strip('"') for name in arguments.split(",")]
            elif not stack and group in _STORAGE_KINDS:
                names = [name.strip().strip('"') for name in arguments.split(",")]
                storage.append((group, names, _line(text, token.start()), {}))
            elif not stack and group in ("ff_bank", "latch_bank"):
                raise LibertyError(f"{path}:{_line(text, token.start())}: {group} groups are not read "
                                   f"(cell {cell!r})")
            stack.append(group)
        elif attribute and stack == ["pin"]:
            for name in pins:
                pin_attributes[name][attribute] = (value.strip('"'), _line(text, token.start()))
        elif attribute and len(stack) == 1 and stack[0] in _STORAGE_KINDS:
            storage[-1][3][attribute] = (value.strip('"'), _line(text, token.start()))

    cell_line = _line(text, start)
    if not storage:
        raise LibertyError(f"{path}:{cell_line}: cell {cell!r} has no ff, latch or statetable group")
    if len(storage) > 1:
        raise LibertyError(f"{path}:{storage[1][2]}: cell {cell!r} has more than one storage group")
    kind, names, line, attributes = storage[0]

    inputs = tuple(name for name, direction in directions.items()
                   if direction == "input" and name not in SUPPLY_PINS)
    for name, direction in directions.items():
        if direction == "inout":
            raise LibertyError(f"{path}:{cell_line}: inout pin {name!r} of cell {cell!r} is not read")

    # state variables, and the internal pins that show a statetable node
    table_inputs: tuple[str, ...] = ()
    table: tuple[tuple[str, ...], ...] = ()
    if kind == "statetable":
        if len(names) != 2:
            raise LibertyError(f"{path}:{line}: statetable of cell {cell!r} needs input and node lists")
        table_inputs, nodes = tuple(names[0].split()), names[1].split()
        if len(nodes) != 1:
            raise LibertyError(f"{path}:{line}: statetable of cell {cell!r} has {len(nodes)} nodes, not one")
        unknown = [name for name in table_inputs if name not in inputs]
        if unknown:
            raise LibertyError(f"{path}:{line}: statetable of cell {cell!r} reads {unknown[0]}, "
                               f"which is no input of the cell")
        variables = {nodes[0]: False}
        for name, direction in directions.items():
            if direction == "internal":
                node = pin_attributes[name].get("internal_node")
                if node is None or node[0] != nodes[0]:
                    raise LibertyError(f"{path}:{cell_line}: internal pin {name!r} of cell {cell!r} "
                                       f"is no node of its statetable")
                variables[name] = False
        if "table" not in attributes:
            raise LibertyError(f"{path}:{line}: statetable of cell {cell!r} has no table")
        table = _read_table(path, cell, *attributes["table"], len(table_inputs))
    else:
        if len(names) != 2 or not all(names):
            raise LibertyError(f"{path}:{line}: {kind} group of cell {cell!r} needs two state variables")
        variables = {names[0]: False, names[1]: True}
    known = set(inputs) | set(variables)

    controls = {}
    for name in (*_STORAGE_ATTRIBUTES[kind], "clear", "preset"):
        if name in attributes:
            controls[name] = _read_function(path, cell, name, *attributes[name], known)
        elif name not in ("clear", "preset"):
            raise LibertyError(f"{path}:{line}: {kind} group of cell {cell!r} has no {name}")

    outputs = {}
    for name, direction in directions.items():
        if direction != "output":
            continue
        found = pin_attributes[name].get("function") or pin_attributes[name].get("state_function")
        if found is None:
            raise LibertyError(f"{path}:{cell_line}: output pin {name!r} of cell {cell!r} has no function")
        outputs[name] = _read_function(path, cell, f"function of pin {name}", *found, known)

    clear_preset = attributes.get("clear_preset_var1", (None,))[0]
    return CellLogic(path, cell, line, kind, inputs, outputs, variables, controls, table_inputs, table,
                     clear_preset)


def _read_function(path: Path, cell: str, attribute: str, text: str, line: int, known: set[str]) -> Function:
    try:
        function = parse_function(text)
    except LibertyError as exc:
        raise LibertyError(f"{path}:{line}: cannot read {attribute} {text!r} of cell {cell!r}: {exc}") from None
    unknown = sorted(function.names - known)
    if unknown:
        raise LibertyError(f"{path}:{line}: {attribute} {text!r} of cell {cell!r} names {unknown[0]}, "
                           f"which is no input or state of the cell")
    return function


def _read_table(path: Path, cell: str, text: str, line: int, width: int) -> tuple[tuple[str, ...], ...]:
    rows = []
    for row in text.split(","):
        row = " ".join(row.replace("\\", " ").split())
        fields = [part.split() for part in row.split(":")]
        if (len(fields) != 3 or len(fields[0]) != width or len(fields[1]) != 1 or len(fields[2]) != 1
                or any(token not in ("L", "H", "-") for token in fields[0] + fields[1])
                or fields[2][0] not in ("L", "H", "N")):
            raise LibertyError(f"{path}:{line}: cannot read statetable row {row!r} of cell {cell!r}")
        rows.append((*fields[0], fields[1][0], fields[2][0]))

    # the rows must cover every input and state level, and agree where they overlap
    for levels in product((0, 1), repeat=width + 1):
        outcomes = {row[-1] if row[-1] != "N" else "LH"[levels[-1]] for row in rows
                    if all(token == "-" or int(token == "H") == level for token, level in zip(row, levels))}
        if len(outcomes) != 1:
            problem = "no row" if not outcomes else "rows that disagree"
            raise LibertyError(f"{path}:{line}: statetable of cell {cell!r} has {problem} for levels {levels}")
    return tuple(rows)


@lru_cache(maxsize=64)
def live_levels(logic: CellLogic, pin: str) -> tuple[tuple[str, int], ...]:
    """Levels of the other inputs, by name, under which an edge on pin passes through the storage element."""
    where = f"{logic.path}:{logic.line}"
    if pin not in logic.inputs:
        raise LibertyError(f"{where}: {pin} is no input of cell {logic.cell!r}")

    # clear and preset pins first go to the levels that release them
    released = sorted({name for control in ("clear", "preset") if control in logic.controls
                       for name in logic.controls[control].names} & set(logic.inputs))
    if pin in released:
        raise LibertyError(f"{where}: pin {pin} of cell {logic.cell!r} drives its clear or preset")
    fixed = None
    for levels in product((0, 1), repeat=len(released)):
        trial = dict(zip(released, levels))
        if not any(logic.controls[name](trial) for name in ("clear", "preset") if name in logic.controls):
            fixed = trial
            break
    if fixed is None:
        raise LibertyError(f"{where}: no levels of {', '.join(released)} release cell {logic.cell!r}")

    others = sorted(set(logic.inputs) - {pin} - set(fixed))
    assignments = [{**fixed, **dict(zip(others, levels))} for levels in product((0, 1), repeat=len(others))]

    # a clock decides whether the element keeps its own state; a flip-flop's IQ fed back through next_state
    # is not that state, so edfxtp_1's DE stays a data pin
    clock = any(_holds(logic, {**values, pin: 0}) != _holds(logic, {**values, pin: 1}) for values in assignments)
    if clock:
        chosen = next((values for values in assignments if _loads(logic, pin, values)), None)
    else:
        chosen = next((values for values in assignments
                       if logic.next_value({**values, pin: 0}, 0) != logic.next_value({**values, pin: 1}, 0)), None)
    if chosen is None:
        role = "clock" if clock else "data"
        raise LibertyError(f"{where}: no levels of the other inputs of cell {logic.cell!r} let an edge on "
                           f"{role} pin {pin} through")
    return tuple(sorted(chosen.items()))


def _holds(logic: CellLogic, values) -> bool:
    return any(logic.next_value(values, 0, held) != logic.next_value(values, 1, held) for held in (0, 1))


def _open(logic: CellLogic, values) -> bool:
    # open means free of the fed-back IQ as well, so a clock edge with DE low loads nothing new
    return len({logic.next_value(values, own, held) for own in (0, 1) for held in (0, 1)}) == 1


def _loads(logic: CellLogic, pin: str, values) -> bool:
    for level in (0, 1):
        loading, holding = {**values, pin: level}, {**values, pin: 1 - level}
        if not _open(logic, loading) or not _holds(logic, holding):
            continue
        state = logic.next_value(loading, 0)
        low = logic.output_values({**values, pin: 0}, state)
        high = logic.output_values({**values, pin: 1}, state)
        if all(low[name] != high[name] for name, function in logic.outputs.items() if pin in function.names):
            return True
    return False
