from __future__ import annotations

import re
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path
from typing import Iterable

from isocross.kit import KIT, LIBRARY, pdk_root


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
