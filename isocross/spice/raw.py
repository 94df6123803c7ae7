from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np


class RawError(ValueError):
    pass


@dataclass
class RawPlot:
    title: str
    plotname: str
    variables: list[str]
    data: dict[str, np.ndarray]
    source: str = ""

    def vector(self, name: str) -> np.ndarray:
        wanted = name.lower()
        for variable in self.variables:
            if variable.lower() == wanted:
                return self.data[variable]
        raise RawError(
            f"{self.source or 'raw file'}: plot {self.plotname!r} has no vector {name!r} "
            f"(has {', '.join(self.variables)})"
        )


_SINGLE_KEYS = ("Title", "Date", "Plotname", "Flags", "No. Variables", "No. Points")
_REPEATED_KEYS = ("Command", "Option")
_REQUIRED_KEYS = ("Title", "Plotname", "Flags", "No. Variables", "No. Points")
_VARIABLE_LINE = re.compile(r"^\t(\d+)\t(\S+)\t(\S+)((?: \S+=\S+)*)$")
_ASCII = "ASCII raw data, write with 'set filetype=binary'"


def read_raw(path) -> list[RawPlot]:
    path = Path(path)
    try:
        blob = path.read_bytes()
    except OSError as exc:
        raise RawError(f"{path}: cannot read raw file ({exc.strerror or exc})") from None
    if not blob:
        raise RawError(f"{path}: raw file is empty")

    plots = []
    position = 0
    while position < len(blob):
        if not blob.startswith(b"Title:", position):
            if plots:
                raise RawError(
                    f"{path}: {len(blob) - position} extra bytes after the data of plot "
                    f"{len(plots)} ({plots[-1].plotname!r})"
                )
            raise RawError(f"{path}: line 1 does not start with 'Title:', not an ngspice raw file")
        plot, position = _read_plot(path, blob, position, len(plots) + 1)
        plots.append(plot)
    return plots


def _next_line(where, blob, position, line_number):
    end = blob.find(b"\n", position)
    if end < 0:
        raise RawError(f"{where}, header line {line_number + 1}: no newline before the end of the file")
    try:
        text = blob[position:end].decode("utf-8")
    except UnicodeDecodeError:
        raise RawError(f"{where}, header line {line_number + 1}: not text") from None
    return text.rstrip("\r"), end + 1, line_number + 1


def _read_plot(path, blob, position, plot_number):
    where = f"{path}: plot {plot_number}"
    header: dict[str, str] = {}
    line_number = 0

    # header lines up to Variables
    while True:
        text, position, line_number = _next_line(where, blob, position, line_number)
        if text == "Variables:":
            break
        if text == "Values:":
            raise RawError(f"{where}, header line {line_number}: {_ASCII}")
        key, colon, value = text.partition(":")
        if not colon:
            raise RawError(f"{where}, header line {line_number}: garbled header line {text!r}")
        value = value.strip()
        if key in _REPEATED_KEYS:
            continue
        if key == "Dimensions":
            raise RawError(f"{where}, header line {line_number}: multi-dimensional plots are not supported")
        if key not in _SINGLE_KEYS:
            raise RawError(f"{where}, header line {line_number}: unknown header key {key!r}")
        if key in header:
            raise RawError(f"{where}, header line {line_number}: header key {key!r} appears twice")
        header[key] = value

    for key in _REQUIRED_KEYS:
        if key not in header:
            raise RawError(f"{where}: header has no {key!r} line")
    flags = header["Flags"]
    if flags == "complex":
        raise RawError(f"{where} ({header['Plotname']!r}): complex data is not supported")
    if flags != "real":
        raise RawError(f"{where}: unknown flag {flags!r}")
    count_variables = _count(where, header, "No. Variables")
    count_points = _count(where, header, "No. Points")
    if count_variables == 0 or count_points == 0:
        raise RawError(f"{where}: plot {header['Plotname']!r} holds no data")

    # variable list
    variables = []
    seen = set()
    for index in range(count_variables):
        text, position, line_number = _next_line(where, blob, position, line_number)
        match = _VARIABLE_LINE.match(text)
        if not match or int(match.group(1)) != index:
            raise RawError(
                f"{where}, header line {line_number}: expected variable {index}, found {text!r}"
            )
        name = match.group(2)
        for option in match.group(4).split():
            if option.startswith("dims="):
                raise RawError(f"{where}, header line {line_number}: multi-dimensional vector {name!r}")
        if name.lower() in seen:
            raise RawError(f"{where}, header line {line_number}: vector {name!r} appears twice")
        seen.add(name.lower())
        variables.append(name)

    text, position, line_number = _next_line(where, blob, position, line_number)
    if text == "Values:":
        raise RawError(f"{where}, header line {line_number}: {_ASCII}")
    if text != "Binary:":
        raise RawError(f"{where}, header line {line_number}: expected 'Binary:', found {text!r}")

    # data block
    size = count_points * count_variables * 8
    available = len(blob) - position
    if available < size:
        raise RawError(
            f"{where}: truncated, plot {header['Plotname']!r} needs {size} bytes of data "
            f"({count_points} points x {count_variables} variables) and {available} remain"
        )
    table = np.frombuffer(blob, dtype="<f8", count=count_points * count_variables, offset=position)
    table = table.reshape(count_points, count_variables)
    data = {name: table[:, column].copy() for column, name in enumerate(variables)}
    plot = RawPlot(header["Title"], header["Plotname"], variables, data, str(path))
    return plot, position + size


def _count(where, header, key):
    value = header[key]
    if not value.isdigit():
        raise RawError(f"{where}: {key!r} is not a count: {value!r}")
    return int(value)
