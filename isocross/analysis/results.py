from __future__ import annotations

import json
import math
import numbers
import os
from dataclasses import asdict, dataclass, fields
from pathlib import Path

from isocross.analysis.analyses import error_ratio
from isocross.block import block as blocks
from isocross.kit import pdk

RESULTS = blocks.BUILD / "results"

KINDS = ("delay", "pushout", "glitch")
PIN_KINDS = ("clock", "data", "enable")
EDGES = ("rise", "fall")
MODELS = ("reduced", "full")

# delay trial lists whose sink crossings are kept; the sweep's trials are of the strongest family
TRIAL_LISTS = ("slowdown", "speedup", "slowdown_strongest", "sweep")

# pin kinds on which a double edge is a hazard of the block
HAZARD_KINDS = ("clock", "enable")

# held rail of a glitch analysis
RAILS = ("low", "high")

# bound of an unseen glitch point, reduced against full; delay and push-out take analyses.error_ratio
GLITCH_BOUND = 0.015

# bound of the top-k rank, in percent
TOPK_BOUND_PCT = 10.0


class ResultsError(ValueError):
    pass


@dataclass(frozen=True)
class PointRecord:
    victim: str
    kind: str
    family: str
    trial: int
    edge: str
    reduced: float
    full: float


@dataclass(frozen=True)
class VictimRecord:
    net: str
    cell: str
    pin: str
    pin_kind: str
    nodes_full: int
    nodes_reduced: int
    grounded_share: float
    total_farad: float
    quiet_delay: dict[str, float]
    # quiet trial of the quiet_delay column, named by its aggressor net levels
    quiet_run: str
    worst_slowdown: dict[str, float]
    worst_speedup: dict[str, float]
    # quiet trial and delay that each worst push-out was measured against
    worst_slowdown_reference: dict[str, str]
    worst_slowdown_quiet: dict[str, float]
    worst_speedup_reference: dict[str, str]
    worst_speedup_quiet: dict[str, float]
    worst_glitch: dict[str, float]
    topk_rank_pct: dict[str, float]


@dataclass(frozen=True)
class CrossingRecord:
    """Sink crossings of one trial edge, in seconds, and the deepest level between the first and last (volts)
    where there are two or more. Every double edge has one; on an unseen trial, so has the other model's edge."""

    victim: str
    model: str
    family: str
    trial: int
    edge: str
    level: float
    crossings: tuple[float, ...]
    dip: float | None

    @property
    def double(self) -> bool:
        return len(self.crossings) > 1

    @property
    def depth(self) -> float:
        """How far the dip went back past the threshold, in volts."""
        if self.dip is None:
            raise ResultsError(f"{self.victim} {self.model} {self.family} trial {self.trial} {self.edge} has no dip")
        return self.level - self.dip if self.edge == "rise" else self.dip - self.level


def crossing_text(record: CrossingRecord) -> str:
    return ", ".join(f"{time * 1e12:.1f}" for time in record.crossings) + " ps"


def model_disagreements(records, unseen: set[tuple[str, str, int]]) \
        -> list[tuple[CrossingRecord, CrossingRecord]]:
    """(reduced, full) records of each unseen trial edge, given as (victim, family, trial), on which one model's
    sink crosses more than once and the other's once. An unseen record without its other model's fails."""
    pairs: dict[tuple[str, str, int, str], dict[str, CrossingRecord]] = {}
    for record in records:
        if (record.victim, record.family, record.trial) in unseen:
            pairs.setdefault((record.victim, record.family, record.trial, record.edge), {})[record.model] = record
    found = []
    for (net, family, trial, edge), pair in pairs.items():
        if set(pair) != set(MODELS):
            raise ResultsError(f"unseen {family} trial {trial} {edge} of {net} holds the crossings of the "
                               f"{' and '.join(pair)} model only")
        if pair["reduced"].double != pair["full"].double:
            found.append((pair["reduced"], pair["full"]))
    return found


@dataclass(frozen=True)
class BenchResults:
    bench: str
    corner: str
    victims: tuple[VictimRecord, ...]
    points: tuple[PointRecord, ...]
    crossings: tuple[CrossingRecord, ...] = ()


def results_path(corner: str, bench: str) -> Path:
    return RESULTS / corner / f"{bench}.json"


def point_ratio(point: PointRecord) -> float:
    """Error of a point over its bound."""
    if point.kind == "glitch":
        return abs(point.reduced - point.full) / GLITCH_BOUND
    return error_ratio(point.reduced, point.full)


def write_results(path, results: BenchResults) -> None:
    path = Path(path)

    # numpy scalars come back from the check as plain numbers, so json can write them
    data = as_json(parse(as_json(results), path))
    path.parent.mkdir(parents=True, exist_ok=True)

    # written aside and renamed, so a report never reads half a file
    partial = path.with_name(path.name + ".partial")
    partial.write_text(json.dumps(data, indent=1, allow_nan=False) + "\n")
    os.replace(partial, path)


def as_json(results: BenchResults) -> dict:
    return {"bench": results.bench, "corner": results.corner,
            "victims": [asdict(victim) for victim in results.victims],
            "points": [asdict(point) for point in results.points],
            "crossings": [{**asdict(record), "crossings": list(record.crossings)} for record in results.crossings]}


def read_results(path) -> BenchResults:
    path = Path(path)
    try:
        content = path.read_text()
    except OSError as exc:
        raise ResultsError(f"{path}: cannot read the results ({exc.strerror or exc})") from None
    try:
        data = json.loads(content, object_pairs_hook=lambda pairs: unique_keys(pairs, path))
    except json.JSONDecodeError as exc:
        raise ResultsError(f"{path}:{exc.lineno}: not JSON ({exc.msg})") from None
    return parse(data, path)


def unique_keys(pairs: list[tuple[str, object]], path: Path) -> dict:
    # json keeps the last of repeated keys without a word
    data = {}
    for key, value in pairs:
        if key in data:
            raise ResultsError(f"{path}: key {key!r} is given twice in one object")
        data[key] = value
    return data


def parse(data, path: Path) -> BenchResults:
    check_keys(data, ("bench", "corner", "victims", "points", "crossings"), path, "results")
    bench = string(data["bench"], path, "bench")
    corner = string(data["corner"], path, "corner")
    if corner not in pdk.CORNERS:
        raise ResultsError(f"{path}: corner {corner!r} is none of {', '.join(pdk.CORNERS)}")

    # victims
    if not isinstance(data["victims"], list) or not data["victims"]:
        raise ResultsError(f"{path}: victims must be a non-empty list")
    victims = tuple(parse_victim(item, path, f"victims[{index}]") for index, item in enumerate(data["victims"]))
    nets = [victim.net for victim in victims]
    for net in nets:
        if nets.count(net) > 1:
            raise ResultsError(f"{path}: victim {net} is given {nets.count(net)} times")

    points = listed(data, "points", parse_point, ("victim", "kind", "family", "trial", "edge"), nets, path)
    records = listed(data, "crossings", parse_crossings, ("victim", "model", "family", "trial", "edge"), nets, path)
    return BenchResults(bench, corner, victims, points, records)


def listed(data, name: str, parser, key: tuple[str, ...], nets: list[str], path: Path) -> tuple:
    """The records of one list, each of a known victim and none given twice."""
    if not isinstance(data[name], list):
        raise ResultsError(f"{path}: {name} must be a list")
    records = tuple(parser(item, path, f"{name}[{index}]") for index, item in enumerate(data[name]))
    seen = set()
    for index, record in enumerate(records):
        if record.victim not in nets:
            raise ResultsError(f"{path}: {name}[{index}]: victim {record.victim} is not among the victims")
        values = tuple(getattr(record, field) for field in key)
        if values in seen:
            raise ResultsError(f"{path}: {name}[{index}]: {' '.join(map(str, values[:3]))} trial {values[3]} "
                               f"{values[4]} is given twice")
        seen.add(values)
    return records


def parse_victim(data, path: Path, where: str) -> VictimRecord:
    check_keys(data, [field.name for field in fields(VictimRecord)], path, where)
    pin_kind = string(data["pin_kind"], path, f"{where}.pin_kind")
    if pin_kind not in PIN_KINDS:
        raise ResultsError(f"{path}: {where}.pin_kind {pin_kind!r} is none of {', '.join(PIN_KINDS)}")
    nodes = {name: integer(data[name], path, f"{where}.{name}", 1) for name in ("nodes_full", "nodes_reduced")}
    share = number(data["grounded_share"], path, f"{where}.grounded_share")
    if not 0 <= share <= 1:
        raise ResultsError(f"{path}: {where}.grounded_share {share!r} lies outside 0 to 1")
    farad = number(data["total_farad"], path, f"{where}.total_farad")
    if not farad > 0:
        raise ResultsError(f"{path}: {where}.total_farad {farad!r} is not positive")
    ranks = edge_table(data["topk_rank_pct"], EDGES, path, f"{where}.topk_rank_pct", optional=True)
    for edge, rank in ranks.items():
        if not 0 <= rank <= 100:
            raise ResultsError(f"{path}: {where}.topk_rank_pct.{edge} {rank!r} lies outside 0 to 100")
    return VictimRecord(
        net=string(data["net"], path, f"{where}.net"),
        cell=string(data["cell"], path, f"{where}.cell"),
        pin=string(data["pin"], path, f"{where}.pin"),
        pin_kind=pin_kind,
        grounded_share=share,
        total_farad=farad,
        quiet_delay=edge_table(data["quiet_delay"], EDGES, path, f"{where}.quiet_delay"),
        quiet_run=quiet_run(data["quiet_run"], path, f"{where}.quiet_run"),
        worst_slowdown=edge_table(data["worst_slowdown"], EDGES, path, f"{where}.worst_slowdown"),
        worst_speedup=edge_table(data["worst_speedup"], EDGES, path, f"{where}.worst_speedup"),
        worst_slowdown_reference={edge: quiet_run(value, path, f"{where}.worst_slowdown_reference.{edge}")
                                  for edge, value in edge_names(data["worst_slowdown_reference"], path,
                                                           f"{where}.worst_slowdown_reference").items()},
        worst_slowdown_quiet=edge_table(data["worst_slowdown_quiet"], EDGES, path, f"{where}.worst_slowdown_quiet"),
        worst_speedup_reference={edge: quiet_run(value, path, f"{where}.worst_speedup_reference.{edge}")
                                 for edge, value in edge_names(data["worst_speedup_reference"], path,
                                                          f"{where}.worst_speedup_reference").items()},
        worst_speedup_quiet=edge_table(data["worst_speedup_quiet"], EDGES, path, f"{where}.worst_speedup_quiet"),
        worst_glitch=edge_table(data["worst_glitch"], RAILS, path, f"{where}.worst_glitch", optional=True),
        topk_rank_pct=ranks,
        **nodes)


def parse_point(data, path: Path, where: str) -> PointRecord:
    check_keys(data, [field.name for field in fields(PointRecord)], path, where)
    kind = string(data["kind"], path, f"{where}.kind")
    if kind not in KINDS:
        raise ResultsError(f"{path}: {where}.kind {kind!r} is none of {', '.join(KINDS)}")
    edge = string(data["edge"], path, f"{where}.edge")
    edges = RAILS if kind == "glitch" else EDGES
    if edge not in edges:
        raise ResultsError(f"{path}: {where}.edge {edge!r} of a {kind} point is none of {', '.join(edges)}")
    return PointRecord(
        victim=string(data["victim"], path, f"{where}.victim"),
        kind=kind,
        family=string(data["family"], path, f"{where}.family"),
        trial=integer(data["trial"], path, f"{where}.trial", 0),
        edge=edge,
        reduced=number(data["reduced"], path, f"{where}.reduced"),
        full=number(data["full"], path, f"{where}.full"))


def parse_crossings(data, path: Path, where: str) -> CrossingRecord:
    check_keys(data, [field.name for field in fields(CrossingRecord)], path, where)
    model = string(data["model"], path, f"{where}.model")
    if model not in MODELS:
        raise ResultsError(f"{path}: {where}.model {model!r} is none of {', '.join(MODELS)}")
    family = string(data["family"], path, f"{where}.family")
    if family not in TRIAL_LISTS:
        raise ResultsError(f"{path}: {where}.family {family!r} is none of {', '.join(TRIAL_LISTS)}")
    edge = string(data["edge"], path, f"{where}.edge")
    if edge not in EDGES:
        raise ResultsError(f"{path}: {where}.edge {edge!r} is none of {', '.join(EDGES)}")
    times = data["crossings"]
    if not isinstance(times, list) or not times:
        raise ResultsError(f"{path}: {where}.crossings must be a non-empty list")
    times = tuple(number(time, path, f"{where}.crossings[{index}]") for index, time in enumerate(times))
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise ResultsError(f"{path}: {where}.crossings {list(times)} are not in increasing order")
    dip = data["dip"]
    if len(times) > 1:
        dip = number(dip, path, f"{where}.dip")
    elif dip is not None:
        raise ResultsError(f"{path}: {where}.dip {dip!r} is given for a single crossing")
    return CrossingRecord(string(data["victim"], path, f"{where}.victim"), model, family,
                          integer(data["trial"], path, f"{where}.trial", 0), edge,
                          number(data["level"], path, f"{where}.level"), times, dip)


def quiet_run(value, path: Path, where: str) -> str:
    text = string(value, path, where)
    if not (text == "quiet" or (text.startswith("quiet_") and len(text) > 6 and set(text[6:]) <= {"H", "L"})):
        raise ResultsError(f"{path}: {where} {text!r} names no quiet trial (quiet, or quiet_ and H or L per "
                           f"aggressor)")
    return text


def edge_names(data, path: Path, where: str) -> dict:
    check_keys(data, EDGES, path, where)
    return data


def check_keys(data, names, path: Path, where: str) -> None:
    if not isinstance(data, dict):
        raise ResultsError(f"{path}: {where} must be an object, not {type(data).__name__}")
    missing = [name for name in names if name not in data]
    if missing:
        raise ResultsError(f"{path}: {where} has no {', '.join(missing)}")
    extra = [name for name in data if name not in names]
    if extra:
        raise ResultsError(f"{path}: {where} has unknown keys {', '.join(map(str, extra))}")


def string(value, path: Path, where: str) -> str:
    if not isinstance(value, str) or not value.strip():
        raise ResultsError(f"{path}: {where} must be a non-empty string, not {value!r}")
    return value


def integer(value, path: Path, where: str, least: int) -> int:
    if isinstance(value, bool) or not isinstance(value, numbers.Integral) or value < least:
        raise ResultsError(f"{path}: {where} must be an integer of at least {least}, not {value!r}")
    return int(value)


def number(value, path: Path, where: str) -> float:
    # json reads NaN and Infinity, so they are refused here
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise ResultsError(f"{path}: {where} must be a finite number, not {value!r}")
    return float(value)


def edge_table(data, names: tuple[str, ...], path: Path, where: str, optional: bool = False) -> dict[str, float]:
    """Values by edge or rail; an optional table is either empty or complete."""
    if optional and data == {}:
        return {}
    check_keys(data, names, path, where)
    return {name: number(data[name], path, f"{where}.{name}") for name in names}
