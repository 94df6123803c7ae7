from __future__ import annotations

import math
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path
from typing import NamedTuple

from isocross.block.block import plain

TCL_DIR = Path(__file__).resolve().parents[2] / "tcl"
DONE = "isocross done"

_PROBLEM = re.compile(r"^(Warning|Error)\b")
_FOUND = re.compile(r"^Found (\d+) (unannotated|partially unannotated) drivers\.$")
_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_EDGES = ("rise", "fall")


class StaError(RuntimeError):
    pass


class Stage(NamedTuple):
    driver: str
    driver_input: str
    driver_output: str
    sink: str
    sink_pin: str
    input_slew: float


@dataclass(frozen=True)
class SpefCheck:
    log: Path
    report: list[str]
    unrouted: list[str]
    # driver pins that the DEF puts on no net: a clock tree's dummy loads, a tie cell's unused output
    off_net: list[str]


@dataclass(frozen=True)
class StageTiming:
    stage: Stage
    sink_edge: str
    input_edge: str
    cell_delay: float
    wire_delay: float
    delay: float
    driver_slew: float
    sink_slew: float
    ceff: float
    table_delay: float


@dataclass
class Annotation:
    unannotated: list[str]
    partial: dict[str, list[str]]
    lines: list[str]


@dataclass(frozen=True)
class DefPins:
    """DEF net of every pin on a net in OpenSTA's naming (u1/Y, or the port), whether that net has a load, and the
    DEF's instances. The DEF's nets are flat, so a net that enters a module is one net with all of its pins."""

    nets: dict[str, tuple[str, bool]]
    instances: frozenset[str]


def def_pins(design) -> DefPins:
    nets = {}
    for net in design.nets.values():
        loaded = any(conn.direction in ("I", "B") if conn.instance else conn.direction in ("O", "B")
                     for conn in net.connections)
        for conn in net.connections:
            nets[f"{conn.instance}/{conn.pin}" if conn.instance else conn.pin] = (net.name, loaded)
    return DefPins(nets, frozenset(design.components))


def check_spef(netlist, liberty, spef, sdc, top, workdir, pins: DefPins) -> SpefCheck:
    """Read the SPEF against the netlist and check that every driver of a loaded net is annotated.

    A driver pin of a DEF instance that the DEF puts on no net, such as a clock tree's dummy load, has nothing to
    annotate. An instance of the netlist that the DEF lacks stops the check, since its nets cannot be judged."""
    inputs = _inputs(netlist, liberty, spef, sdc)
    log, lines, problems = run_sta(TCL_DIR / "sta_check_spef.tcl", {**inputs, "top": top}, workdir, "check_spef")
    if DONE not in lines:
        raise StaError("\n".join(problems))

    annotation = parse_annotation(lines, log)
    unrouted, dummy = [], []
    for driver in annotation.unannotated:
        if driver not in pins.nets:
            instance = driver.rpartition("/")[0]
            if not instance:
                problems.append(f"{log}: unannotated port {driver} is on no net of the DEF")
            elif instance not in pins.instances:
                problems.append(f"{log}: unannotated driver {driver} is of instance {instance}, which the DEF "
                                f"does not place")
            else:
                dummy.append(driver)
            continue
        net, loaded = pins.nets[driver]
        if loaded:
            problems.append(f"{log}: routed net {net} (driver {driver}) has no parasitics in {spef}")
        else:
            unrouted.append(driver)
    for driver, missing in annotation.partial.items():
        net = pins.nets.get(driver, ("",))[0]
        problems.append(f"{log}: routed net {net} (driver {driver}) reaches no {', '.join(missing)} "
                        f"in the parasitics of {spef}")
    if problems:
        raise StaError("\n".join(problems))
    return SpefCheck(log, annotation.lines, unrouted, dummy)


def stage_timing(netlist, liberty, spef, sdc, top, stages, workdir) -> list[StageTiming]:
    inputs = _inputs(netlist, liberty, spef, sdc)
    stages = [Stage(*stage) for stage in stages]
    if not stages:
        raise StaError("no stages to time")
    rows = []
    for index, stage in enumerate(stages):
        if not (math.isfinite(stage.input_slew) and stage.input_slew > 0):
            raise StaError(f"stage {index}: input slew {stage.input_slew!r} s is not a positive number")
        names = stage[:5]
        rows.append(" ".join(tcl_word(name) for name in names) + f" {stage.input_slew * 1e12:.9g}")
    variables = {**inputs, "top": top, "stages": "{\n  " + "\n  ".join("{" + row + "}" for row in rows) + "\n}"}
    time_unit, cap_unit = liberty_units(inputs["liberty"])

    log, lines, problems = run_sta(TCL_DIR / "sta_stage_timing.tcl", variables, workdir, "stage_timing",
                                   raw={"stages"})
    if problems:
        raise StaError("\n".join(problems))
    _check_units(lines, log)
    annotation = parse_annotation(lines, log)
    values, senses = _stage_lines(lines, log, len(stages))
    dcalc = _dcalc_sections(lines, log, len(stages))

    results = []
    for index, stage in enumerate(stages):
        driver_pin, sense = senses[index]
        if driver_pin in annotation.unannotated or driver_pin in annotation.partial:
            raise StaError(f"{log}: stage {index}: net of {driver_pin} is not fully annotated by {spef}")
        for sink_edge in _EDGES:
            row = values[index, sink_edge]
            for key in ("cell", "wire", "input_slew", "driver_slew", "sink_slew"):
                if row[key + "_max"] != row[key + "_min"]:
                    raise StaError(f"{log}: stage {index} {sink_edge}: {key} differs between max and min")
            expected = stage.input_slew * 1e12
            if abs(row["input_slew_max"] - expected) > 1e-6 * expected + 1e-6:
                raise StaError(f"{log}: stage {index}: slew at {stage.driver}/{stage.driver_input} is "
                               f"{row['input_slew_max']} ps, not the assigned {expected:.6g} ps")
            if sense == "positive_unate":
                input_edge = sink_edge
            elif sense == "negative_unate":
                input_edge = "fall" if sink_edge == "rise" else "rise"
            else:
                raise StaError(f"{log}: stage {index}: arc {stage.driver}/{stage.driver_input} -> "
                               f"{stage.driver_output} is {sense}, not unate")
            arc = dcalc[index].get(sink_edge)
            if arc is None:
                raise StaError(f"{log}: stage {index}: report_dcalc gives no arc to a {sink_edge} output")
            cell = row["cell_max"] * 1e-12
            wire = row["wire_max"] * 1e-12
            results.append(StageTiming(
                stage=stage, sink_edge=sink_edge, input_edge=input_edge,
                cell_delay=cell, wire_delay=wire, delay=cell + wire,
                driver_slew=row["driver_slew_max"] * 1e-12, sink_slew=row["sink_slew_max"] * 1e-12,
                ceff=arc["ceff"] * cap_unit, table_delay=arc["delay"] * time_unit))
    return results


def run_sta(script, variables, workdir, name, raw=()):
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    sta = shutil.which("sta")
    if sta is None:
        raise StaError("OpenSTA (sta) is not on PATH")

    run = workdir / f"{name}.tcl"
    header = [f"set {key} {value if key in raw else tcl_word(value)}" for key, value in variables.items()]
    run.write_text("\n".join(header + [f"source {tcl_word(script)}", ""]))
    log = workdir / f"{name}.log"
    with log.open("w") as out:
        process = subprocess.run([sta, "-no_init", "-no_splash", "-threads", "1", "-exit", str(run)],
                                 cwd=workdir, stdout=out, stderr=subprocess.STDOUT)
    lines = log.read_text(errors="replace").splitlines()

    problems = [f"{log}:{number}: {line}" for number, line in enumerate(lines, 1) if _PROBLEM.match(line)]
    if process.returncode != 0:
        problems.append(f"{log}: OpenSTA exited with status {process.returncode}")
    if DONE not in lines:
        problems.append(f"{log}: OpenSTA stopped before the end of the script")
    return log, lines, problems


def tcl_word(value) -> str:
    text = str(value)
    if not text or re.search(r"[{}\\\s]", text):
        raise StaError(f"{text!r} cannot be passed to OpenSTA as a plain word")
    return "{" + text + "}"


def liberty_units(path) -> tuple[float, float]:
    time_unit = cap_unit = None
    with open(path, errors="replace") as handle:
        for number, line in enumerate(handle, 1):
            found = re.match(r'\s*time_unit\s*:\s*"(\d+)(ps|ns|us)"\s*;', line)
            if found:
                time_unit = int(found[1]) * {"ps": 1e-12, "ns": 1e-9, "us": 1e-6}[found[2]]
            found = re.match(r'\s*capacitive_load_unit\s*\(\s*(' + _NUMBER + r')\s*,\s*"?(ff|pf)"?\s*\)',
                             line, re.IGNORECASE)
            if found:
                cap_unit = float(found[1]) * {"ff": 1e-15, "pf": 1e-12}[found[2].lower()]
            if time_unit and cap_unit:
                return time_unit, cap_unit
            if re.match(r"\s*cell\s*\(", line):
                break
    missing = [key for key, value in (("time_unit", time_unit), ("capacitive_load_unit", cap_unit))
               if value is None]
    raise StaError(f"{path}: no {' or '.join(missing)} in the library header")


def parse_annotation(lines, log="OpenSTA log") -> Annotation:
    try:
        start = lines.index("annotation begin")
        end = lines.index("annotation end", start)
    except ValueError:
        raise StaError(f"{log}: no report_parasitic_annotation output") from None
    body = lines[start + 1:end]
    unannotated: list[str] = []
    partial: dict[str, list[str]] = {}
    counts = {}
    section = None
    driver = None
    for offset, line in enumerate(body, start + 2):
        found = _FOUND.match(line)
        if found:
            section = found[2]
            counts[section] = int(found[1])
            continue
        if section == "unannotated" and re.match(r"^ \S+$", line):
            unannotated.append(plain(line.strip()))
        elif section == "partially unannotated" and re.match(r"^ \S+$", line):
            driver = plain(line.strip())
            partial[driver] = []
        elif section == "partially unannotated" and driver and re.match(r"^  \S+$", line):
            partial[driver].append(plain(line.strip()))
        else:
            raise StaError(f"{log}:{offset}: unparsed report_parasitic_annotation line {line!r}")
    for section, listed in (("unannotated", unannotated), ("partially unannotated", partial)):
        if section not in counts:
            raise StaError(f"{log}: report_parasitic_annotation gives no count of {section} drivers")
        if counts[section] != len(listed):
            raise StaError(f"{log}: report_parasitic_annotation counts {counts[section]} {section} drivers "
                           f"and lists {len(listed)}")
    return Annotation(unannotated, partial, body)


def _inputs(netlist, liberty, spef, sdc) -> dict[str, Path]:
    inputs = {"netlist": netlist, "liberty": liberty, "spef": spef, "sdc": sdc}
    for key, path in inputs.items():
        path = Path(path)
        if not path.is_file():
            raise StaError(f"{key} {path} does not exist")
        inputs[key] = path.resolve()
    return inputs


def _check_units(lines, log):
    for unit in (" time 1ps", " capacitance 1fF"):
        if unit not in lines:
            raise StaError(f"{log}: report_units does not give{unit}")


def _stage_lines(lines, log, count):
    values = {}
    senses = {}
    keys = [f"{key}_{limit}" for limit in ("max", "min")
            for key in ("cell", "wire", "input_slew", "driver_slew", "sink_slew")]
    for number, line in enumerate(lines, 1):
        if not line.startswith("stage "):
            continue
        found = re.match(r"^stage (\d+) driver (\S+) sense (\S+)$", line)
        if found:
            senses[int(found[1])] = (plain(found[2]), found[3])
            continue
        fields = line.split()
        if len(fields) != 3 + 2 * len(keys) or fields[2] not in _EDGES or fields[3::2] != keys:
            raise StaError(f"{log}:{number}: unparsed stage line {line!r}")
        try:
            row = {key: float(value) for key, value in zip(fields[3::2], fields[4::2])}
        except ValueError:
            raise StaError(f"{log}:{number}: unparsed stage line {line!r}") from None
        values[int(fields[1]), fields[2]] = row
    for index in range(count):
        if index not in senses or any((index, edge) not in values for edge in _EDGES):
            raise StaError(f"{log}: no timing lines for stage {index}")
    return values, senses


_DCALC_SKIP = [re.compile(pattern) for pattern in (
    r"^$",
    r"^Library: \S+$",
    r"^Cell: \S+$",
    r"^Arc sense: \S+$",
    r"^Arc type: combinational$",
    rf"^P = {_NUMBER} V = {_NUMBER} T = {_NUMBER}$",
    rf"^------- \w+ = {_NUMBER}$",
    rf"^\|\s+\w+ = {_NUMBER}$",
    rf"^\|(\s+{_NUMBER})+$",
    r"^v\s+-+$",
    rf"^{_NUMBER} \|(\s+{_NUMBER})+$",
    rf"^Table value = {_NUMBER}$",
    rf"^PVT scale factor = {_NUMBER}$",
    rf"^Slew = {_NUMBER}$",
    rf"^Driver waveform slew = {_NUMBER}$",
    r"^\.+$",
)]
_ARC = re.compile(r"^\S+ ([\^v]) -> \S+ ([\^v])$")
_PI = re.compile(rf"^Pi model C2=({_NUMBER}) Rpi=({_NUMBER}) C1=({_NUMBER}), Ceff=({_NUMBER})$")
_DELAY = re.compile(rf"^Delay = ({_NUMBER})$")


def _dcalc_sections(lines, log, count):
    sections = []
    for index in range(count):
        try:
            start = lines.index(f"dcalc {index} begin")
            end = lines.index(f"dcalc {index} end", start)
        except ValueError:
            raise StaError(f"{log}: no report_dcalc output for stage {index}") from None
        arcs: dict[str, dict[str, float]] = {}
        arc = None
        for number in range(start + 1, end):
            line = lines[number]
            found = _ARC.match(line)
            if found:
                edge = "rise" if found[2] == "^" else "fall"
                if edge in arcs:
                    raise StaError(f"{log}:{number + 1}: second report_dcalc arc to a {edge} output")
                arc = arcs[edge] = {}
                continue
            found = _PI.match(line)
            if found and arc is not None and "ceff" not in arc:
                arc["ceff"] = float(found[4])
                continue
            found = _DELAY.match(line)
            if found and arc is not None and "delay" not in arc:
                arc["delay"] = float(found[1])
                continue
            if not any(pattern.match(line) for pattern in _DCALC_SKIP):
                raise StaError(f"{log}:{number + 1}: unparsed report_dcalc line {line!r}")
        for edge, values in arcs.items():
            for key in ("ceff", "delay"):
                if key not in values:
                    raise StaError(f"{log}: stage {index}: report_dcalc of the {edge} output gives no {key}")
        sections.append(arcs)
    return sections
