from __future__ import annotations

import re
from collections.abc import Iterable
from dataclasses import dataclass
from pathlib import Path
from string import Template

import numpy as np

from isocross.pending import PendingError, read_pending
from isocross.spice.ngspice import SimulationError, run_batch

TEMPLATE = Path(__file__).resolve().parents[2] / "decks" / "pinload.sp"
RAW_FILE = "pinload.raw"

SUPPLY_LEVELS = {"VPWR": "pin_vdd", "VPB": "pin_vdd", "VGND": "0", "VNB": "0"}
EDGES = ("rise", "fall")

# inputs held high while a pin is driven; every other input is held low
ALWAYS_HIGH = ("RESET_B", "SET_B")
HELD_HIGH = {
    # cell family   driven   held high   so that
    ("dlxtp", "D"): ("GATE",),  # the latch is transparent
    ("dlclkp", "CLK"): ("GATE",),  # GCLK follows CLK
    ("sdlclkp", "CLK"): ("GATE",),  # GCLK follows CLK
    ("sdfxtp", "SCD"): ("SCE",),  # the scan mux passes SCD
    ("edfxtp", "CLK"): ("DE",),  # the flop loads D at each edge
    ("edfxtp", "D"): ("DE",),  # the mux passes D
}

# the pin rises and falls once to set the state of flops and latches, then once more to be measured
EDGE_COUNT = 4

# a measured pin load further than this factor from the kit's, either way, stands on the pending list
MISS_FACTOR = 1.35

# an edge counts as settled when the last quarter of its window holds less than 0.1% of the charge
# over its ramp, which also bounds the share of any steady current in the result
TAIL_SHARE = 0.25
SETTLE_LIMIT = 1e-3


class PinLoadError(ValueError):
    pass


@dataclass(frozen=True)
class Subckt:
    name: str
    ports: tuple[str, ...]
    path: Path
    line: int
    gates: frozenset[str]
    conducting: frozenset[str]


def _logical_lines(path: Path):
    try:
        text = path.read_text(errors="replace")
    except OSError as exc:
        raise PinLoadError(f"{path}: cannot read cell netlist ({exc.strerror or exc})") from None
    words: list[str] = []
    start = 0
    for number, line in enumerate(text.splitlines(), 1):
        line = re.split(r"\s[$;]", line)[0].rstrip()
        stripped = line.lstrip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not words:
                raise PinLoadError(f"{path}:{number}: continuation line with nothing to continue")
            words += stripped[1:].split()
            continue
        if words:
            yield start, words
        words, start = stripped.split(), number
    if words:
        yield start, words


def _element_nodes(words: list[str]) -> tuple[list[str], list[str]]:
    """Gate and conducting nodes of one element line."""
    kind = words[0][0].lower()
    tokens = [word for word in words[1:] if "=" not in word]
    if kind == "x":
        model = tokens[-1].lower() if tokens else ""
        nodes = tokens[:-1]
        if "fet" in model and len(nodes) == 4:
            return [nodes[1]], [nodes[0], nodes[2]]
        if "diode" in model:
            return [], []
        return [], nodes
    if kind == "m" and len(tokens) >= 4:
        return [tokens[1]], [tokens[0], tokens[2]]
    if kind in "cd":
        return [], []
    return [], tokens[:2]


def read_subckts(netlist: Path, seen: set[Path] | None = None) -> dict[str, Subckt]:
    """Subcircuits of a netlist and of the files that it includes, by lower-case name."""
    netlist = Path(netlist)
    seen = set() if seen is None else seen
    if netlist.resolve() in seen:
        return {}
    seen.add(netlist.resolve())

    found: dict[str, Subckt] = {}
    current: dict | None = None
    for number, words in _logical_lines(netlist):
        keyword = words[0].lower()
        if keyword in (".include", ".inc"):
            if len(words) < 2:
                raise PinLoadError(f"{netlist}:{number}: {words[0]} names no file")
            included = Path(words[1].strip("\"'"))
            if not included.is_absolute():
                included = netlist.parent / included
            for name, subckt in read_subckts(included, seen).items():
                found.setdefault(name, subckt)
        elif keyword == ".subckt":
            if current is not None:
                raise PinLoadError(f"{netlist}:{number}: .subckt inside .subckt {current['name']} of line {current['line']}")
            ports = [word for word in words[2:] if "=" not in word and word.lower() != "params:"]
            if len(words) < 2 or "=" in words[1] or not ports:
                raise PinLoadError(f"{netlist}:{number}: .subckt line has no name or no ports")
            if len({port.lower() for port in ports}) != len(ports):
                raise PinLoadError(f"{netlist}:{number}: .subckt {words[1]} repeats a port")
            current = {"name": words[1], "ports": tuple(ports), "line": number, "gates": set(), "conducting": set()}
        elif keyword == ".ends":
            if current is None:
                raise PinLoadError(f"{netlist}:{number}: .ends without .subckt")

            # ngspice keeps the first definition of a subcircuit
            found.setdefault(current["name"].lower(), Subckt(
                current["name"], current["ports"], netlist, current["line"],
                frozenset(current["gates"]), frozenset(current["conducting"]),
            ))
            current = None
        elif current is not None and not keyword.startswith("."):
            gates, conducting = _element_nodes(words)
            current["gates"].update(node.lower() for node in gates)
            current["conducting"].update(node.lower() for node in conducting)
    if current is not None:
        raise PinLoadError(f"{netlist}:{current['line']}: .subckt {current['name']} has no .ends")
    return found


def cell_family(cell: str) -> str:
    name = cell.split("__", 1)[-1]
    return re.sub(r"_\d+$", "", name)


def held_high(cell: str, pin: str) -> set[str]:
    return set(ALWAYS_HIGH) | set(HELD_HIGH.get((cell_family(cell), pin), ()))


def _port_nodes(subckt: Subckt, pin: str, index: int, where: str) -> list[str]:
    wanted = [port for port in subckt.ports if port.lower() == pin.lower()]
    if not wanted:
        raise PinLoadError(f"{where}: .subckt {subckt.name} has no pin {pin} (ports {' '.join(subckt.ports)})")
    if pin.lower() in subckt.conducting:
        raise PinLoadError(f"{where}: pin {pin} of {subckt.name} reaches a channel or a resistor, so it is no input")

    high = {name.lower() for name in held_high(subckt.name, wanted[0])}
    nodes = []
    for port in subckt.ports:
        upper = port.upper()
        if port.lower() == pin.lower():
            nodes.append(f"pin{index}")
        elif upper in SUPPLY_LEVELS:
            nodes.append(SUPPLY_LEVELS[upper])
        elif port.lower() in subckt.conducting:
            nodes.append(f"pin{index}_{port.lower()}")
        else:
            nodes.append("pin_vdd" if port.lower() in high else "0")
    return nodes


def _pwl(vdd: float, slew: float, period: float) -> str:
    points = ["0 0"]
    level = 0.0
    for edge in range(1, EDGE_COUNT + 1):
        start = edge * period
        points.append(f"{start:.6g} {level:g}")
        level = vdd - level
        points.append(f"{start + slew:.6g} {level:g}")
    return " ".join(points)


def _window_charge(time: np.ndarray, current: np.ndarray, start: float, stop: float) -> float:
    inside = (time > start) & (time < stop)
    times = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate(([np.interp(start, time, current)], current[inside], [np.interp(stop, time, current)]))
    return float(np.trapezoid(values, times))


def edge_charge(
    time: np.ndarray, current: np.ndarray, start: float, ramp_end: float, stop: float, rising: bool, where: str,
) -> float:
    """Charge into the pin over the input ramp from `start` to `ramp_end`, once its current has settled
    by `stop`.

    `current` is the branch current of the driving source, which ngspice counts negative while the
    source charges the pin.
    """
    if not start < ramp_end < stop:
        raise PinLoadError(f"{where}: the ramp from {start:.4g} s to {ramp_end:.4g} s does not lie inside "
                           f"its window to {stop:.4g} s")
    if time.size < 2 or time[0] > start or time[-1] < stop:
        raise SimulationError(f"{where}: the transient does not cover {start:.4g} s to {stop:.4g} s")

    # over a whole settled window a rise takes exactly the charge that a fall gives back, so only the
    # ramp itself tells the two edges apart
    charge = -_window_charge(time, current, start, ramp_end)
    tail = -_window_charge(time, current, stop - TAIL_SHARE * (stop - start), stop)
    if not np.isfinite(charge) or charge == 0.0:
        raise SimulationError(f"{where}: no charge flows into the pin over the ramp")
    if not np.isfinite(tail) or abs(tail) > SETTLE_LIMIT * abs(charge):
        raise SimulationError(
            f"{where}: the pin current has not settled, the last {TAIL_SHARE:.0%} of the window holds "
            f"{abs(tail / charge):.3%} of the charge over the ramp (limit {SETTLE_LIMIT:.1%})"
        )
    if (charge > 0) != rising:
        edge = "rising" if rising else "falling"
        raise SimulationError(f"{where}: {charge:.4g} C flows into the pin on a {edge} edge")
    return charge


def render_deck(
    cells_pins: list[tuple[str, str]], subckts: dict[str, Subckt], header: str | Path, netlist: Path,
    vdd: float, slew: float, period: float,
) -> str:
    where = str(netlist)
    instances = []
    for index, (cell, pin) in enumerate(cells_pins):
        subckt = subckts.get(cell.lower())
        if subckt is None:
            raise PinLoadError(f"{where}: no .subckt {cell}")
        nodes = _port_nodes(subckt, pin, index, f"{subckt.path}:{subckt.line}")
        instances.append(f"* {cell} {pin}")
        instances.append(f"xpin{index} {' '.join(nodes)} {subckt.name}")
        instances.append(f"vpin{index} pin{index} 0 pwl({_pwl(vdd, slew, period)})")

    header_text = f'.include "{header}"' if isinstance(header, Path) else header.rstrip("\n")
    return Template(TEMPLATE.read_text()).substitute(
        header=header_text,
        netlist=Path(netlist).resolve(),
        vdd=f"{vdd:g}",
        instances="\n".join(instances),
        step=f"{slew / 50:.6g}",
        stop=f"{(EDGE_COUNT + 1) * period:.6g}",
        max_step=f"{slew / 20:.6g}",
        raw=RAW_FILE,
        currents=" ".join(f"i(vpin{index})" for index in range(len(cells_pins))),
    )


def measure_pin_caps(
    cells_pins: Iterable[tuple[str, str]], header: str | Path, netlist: Path, vdd: float, workdir: Path,
    slew: float = 50e-12, period: float = 2e-9,
) -> dict[tuple[str, str, str], float]:
    """Input capacitance of each cell pin, the charge over a rising and a falling ramp of `slew` seconds,
    rail to rail, divided by `vdd`.

    `netlist` holds the cells as the benches simulate them (`pdk.cell_netlist`). `header` is the text of
    the model header, or a Path that the deck includes. All pins share one ngspice process, each on
    its own instance and source.
    """
    pairs = list(dict.fromkeys((str(cell), str(pin)) for cell, pin in cells_pins))
    if not pairs:
        raise PinLoadError("no cell pin to measure")
    if vdd <= 0 or slew <= 0 or period <= 2 * slew:
        raise PinLoadError(f"vdd {vdd} V, slew {slew} s and period {period} s do not make a ramp")

    netlist = Path(netlist)
    deck = render_deck(pairs, read_subckts(netlist), header, netlist, vdd, slew, period)
    workdir = Path(workdir)
    plots = run_batch(deck, workdir, [RAW_FILE])[RAW_FILE]
    if len(plots) != 1:
        raise SimulationError(f"{workdir / RAW_FILE}: {len(plots)} plots, expected one")
    plot = plots[0]
    time = plot.vector("time")

    caps = {}
    for index, (cell, pin) in enumerate(pairs):
        current = plot.vector(f"i(vpin{index})")
        for edge in range(1, EDGE_COUNT + 1):
            name = EDGES[(edge - 1) % 2]
            where = f"{workdir / 'deck.sp'}: {cell} {pin} edge {edge} ({name})"
            start = edge * period
            charge = edge_charge(time, current, start, start + slew, start + period, name == "rise", where)
            if edge > EDGE_COUNT - 2:
                caps[(cell, pin, name)] = abs(charge) / vdd
    return caps


def miss_rows(
    measured: dict[tuple[str, str, str], float], kit: dict[tuple[str, str, str], float], corner: str,
    factor: float = MISS_FACTOR,
) -> dict[str, str]:
    """Pending rows, key to text, of each (cell, pin, edge) that is off the kit's capacitance by more than `factor`."""
    rows = {}
    for key in sorted(measured):
        cell, pin, edge = key
        if kit.get(key, 0.0) <= 0.0:
            raise PinLoadError(f"no kit {edge}_capacitance for {cell}/{pin} at {corner}")
        ratio = measured[key] / kit[key]
        if ratio > factor or ratio < 1 / factor:
            rows[f"miss:pinload:{cell}/{pin}/{edge}"] = (
                f"{ratio:.2f} of the kit's {edge}_capacitance at {corner} (bound {factor:g})"
            )
    return rows


_MISS_ROW = re.compile(r"(?P<ratio>\d+\.\d\d) of the kit's (?P<edge>rise|fall)_capacitance at (?P<corner>\S+) "
                       r"\(bound (?P<factor>[\d.]+)\)")


def check_pending(
    path: Path, measured: dict[tuple[str, str, str], float], kit: dict[tuple[str, str, str], float], corner: str,
    factor: float = MISS_FACTOR,
) -> None:
    """Hold the pinload rows of `corner` on the pending list at `path` to the misses of this measurement.

    Every miss needs its row with the same ratio to two decimals, and a row whose pin now lies within
    the factor, or that names a pin not measured, must go.
    """
    path = Path(path)
    try:
        rows = read_pending(path)
    except PendingError as exc:
        raise PinLoadError(str(exc)) from None
    wanted = miss_rows(measured, kit, corner, factor)

    problems, found = [], set()
    for row in rows:
        key, reason, number = row.key, row.reason, row.line
        if not key.startswith("miss:pinload:"):
            continue
        match = _MISS_ROW.fullmatch(reason)
        cell_pin_edge = key.removeprefix("miss:pinload:").split("/")
        if match is None or len(cell_pin_edge) != 3 or cell_pin_edge[2] != match["edge"]:
            problems.append(f"{path}:{number}: {key} is not of the form "
                            f"'miss:pinload:CELL/PIN/EDGE  R.RR of the kit's EDGE_capacitance at CORNER (bound F)'")
            continue
        if match["corner"] != corner:
            continue
        if key in found:
            problems.append(f"{path}:{number}: {key} at {corner} stands twice")
        found.add(key)
        if tuple(cell_pin_edge) not in measured:
            problems.append(f"{path}:{number}: {key} names a pin that was not measured at {corner}")
        elif key not in wanted:
            problems.append(f"{path}:{number}: {key} lies within the factor {factor:g} at {corner}, so its row must go")
        elif reason != wanted[key]:
            problems.append(f"{path}:{number}: {key} says '{reason}', the measurement gives '{wanted[key]}'")
    for key in wanted:
        if key not in found:
            problems.append(f"{path}: no row for a miss, add '{key}  {wanted[key]}'")
    if problems:
        raise PinLoadError("\n".join(problems))
