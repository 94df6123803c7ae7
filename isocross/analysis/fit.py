from __future__ import annotations

import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from isocross.analysis.analyses import error_ratio
from isocross.extraction.rc import RCNetwork

FITTED = Path(__file__).resolve().parents[1] / "reduction.toml"

# node elimination thresholds tried, in ps; a threshold of 0 keeps the full network
CANDIDATES_PS = (0.0, 0.01, 0.03, 0.1, 0.3, 1.0, 3.0, 10.0, 30.0, 100.0)

# share of the unseen-alignment bound that the training alignments may use
FIT_LIMIT = 0.5

# relative difference of the extraction's total capacitance or resistance that marks another extraction
SAME_TOTAL = 1e-6


class FitError(ValueError):
    pass


@dataclass(frozen=True)
class Candidate:
    tau_ps: float
    nodes: int
    delay_ratio: float
    pushout_ratio: float

    @property
    def ratio(self) -> float:
        return max(self.delay_ratio, self.pushout_ratio)


@dataclass(frozen=True)
class Fingerprint:
    """Counts and totals of an extraction: a change of sheet or contact resistance moves total_ohm, one of
    capacitance moves total_ff."""

    nodes: int
    resistors: int
    couplings: int
    total_ff: float
    total_ohm: float


@dataclass(frozen=True)
class Fitted:
    corner: str
    tau_ps: float
    full_nets: tuple[str, ...]
    run: str
    victims: tuple[str, ...]
    fingerprint: Fingerprint
    candidates: tuple[Candidate, ...]


def choose(candidates: list[Candidate], limit: float = FIT_LIMIT) -> Candidate:
    """The threshold that leaves the fewest nodes with its training error within the limit, the
    smallest of those that leave equally few."""
    if not candidates:
        raise FitError("no candidate threshold was tried")
    for candidate in candidates:
        for ratio in (candidate.delay_ratio, candidate.pushout_ratio):
            if not (math.isfinite(ratio) and ratio >= 0):
                raise FitError(f"threshold {candidate.tau_ps:g} ps has training error {ratio!r}")
    passing = [candidate for candidate in candidates if candidate.ratio <= limit]
    if not passing:
        raise FitError(f"no threshold keeps the training error within {limit:g} of the bound "
                       f"(least {min(c.ratio for c in candidates):.3g} at "
                       f"{min(candidates, key=lambda c: c.ratio).tau_ps:g} ps)")
    return min(passing, key=lambda candidate: (candidate.nodes, candidate.tau_ps))


def fingerprint(network: RCNetwork) -> Fingerprint:
    total = float(network.ground_cap.sum() + network.cc_farad.sum()) * 1e15
    return Fingerprint(len(network.node_names), len(network.res_ohm), len(network.cc_farad), total,
                       float(network.res_ohm.sum()))


def _close(a: float, b: float) -> bool:
    return abs(a - b) <= SAME_TOTAL * max(abs(a), abs(b))


def _same(a: Fingerprint, b: Fingerprint) -> bool:
    return (a.nodes, a.resistors, a.couplings) == (b.nodes, b.resistors, b.couplings) and \
        _close(a.total_ff, b.total_ff) and _close(a.total_ohm, b.total_ohm)


def _string(text: str) -> str:
    if re.search(r'["\\\n]', text):
        raise FitError(f"{text!r} cannot be written as a plain TOML string")
    return f'"{text}"'


def write_fitted(path: Path, fits: list[Fitted], command: str) -> None:
    lines = [f"# written by `{command}`; each corner's threshold was fitted on its training alignments", ""]
    for fit in fits:
        print_ = fit.fingerprint
        lines += [
            f"[{fit.corner}]",
            f"tau_ps = {fit.tau_ps!r}",
            f"full_nets = [{', '.join(_string(net) for net in fit.full_nets)}]",
            f"run = {_string(fit.run)}",
            f"victims = [{', '.join(_string(victim) for victim in fit.victims)}]",
            f"extraction = {{ nodes = {print_.nodes}, resistors = {print_.resistors}, "
            f"couplings = {print_.couplings}, total_ff = {print_.total_ff!r}, total_ohm = {print_.total_ohm!r} }}",
        ]
        for candidate in fit.candidates:
            lines += ["", f"[[{fit.corner}.candidate]]", f"tau_ps = {candidate.tau_ps!r}",
                      f"nodes = {candidate.nodes}", f"delay_ratio = {candidate.delay_ratio:.4g}",
                      f"pushout_ratio = {candidate.pushout_ratio:.4g}"]
        lines.append("")
    Path(path).write_text("\n".join(lines))


def _number(table: dict, key: str, where: str, kind=float):
    value = table.get(key)
    wanted = "an integer" if kind is int else "a number"
    if isinstance(value, bool) or not isinstance(value, (int, float)) or \
            (kind is int and not isinstance(value, int)) or not math.isfinite(value):
        raise FitError(f"{where}: {key} is {value!r}, not {wanted}")
    return kind(value)


def _strings(table: dict, key: str, where: str) -> tuple[str, ...]:
    value = table.get(key)
    if not isinstance(value, list) or not all(isinstance(item, str) for item in value):
        raise FitError(f"{where}: {key} is {value!r}, not a list of names")
    return tuple(value)


def read_fitted(path: Path, corner: str) -> Fitted:
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise FitError(f"{path}: no fitted thresholds; run isocross fit") from None
    except tomllib.TOMLDecodeError as error:
        raise FitError(f"{path}: {error}") from None
    where = f"{path} [{corner}]"
    table = data.get(corner)
    if not isinstance(table, dict):
        raise FitError(f"{path}: no threshold fitted at {corner}; run isocross fit --corner {corner}")
    unknown = sorted(set(table) - {"tau_ps", "full_nets", "run", "victims", "extraction", "candidate"})
    if unknown:
        raise FitError(f"{where}: unknown key {unknown[0]}")
    tau = _number(table, "tau_ps", where)
    if tau < 0:
        raise FitError(f"{where}: tau_ps is {tau!r}, below zero")
    run = table.get("run")
    if not isinstance(run, str) or not run.strip():
        raise FitError(f"{where}: run is {run!r}, not the name of the run that fitted it")
    extraction = table.get("extraction")
    if not isinstance(extraction, dict):
        raise FitError(f"{where}: no extraction fingerprint")
    keys = (("nodes", int), ("resistors", int), ("couplings", int), ("total_ff", float), ("total_ohm", float))
    unknown = sorted(set(extraction) - {key for key, _ in keys})
    if unknown:
        raise FitError(f"{where} extraction: unknown key {unknown[0]}")
    print_ = Fingerprint(*(_number(extraction, key, f"{where} extraction", kind) for key, kind in keys))
    entries = table.get("candidate", [])
    if not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
        raise FitError(f"{where}: candidate is not an array of tables")
    candidates = []
    for index, entry in enumerate(entries):
        at = f"{where} candidate {index + 1}"
        candidates.append(Candidate(_number(entry, "tau_ps", at), _number(entry, "nodes", at, int),
                                    _number(entry, "delay_ratio", at), _number(entry, "pushout_ratio", at)))
    if not any(candidate.tau_ps == tau for candidate in candidates):
        raise FitError(f"{where}: tau_ps {tau:g} is not among the candidates tried")
    return Fitted(corner, tau, _strings(table, "full_nets", where), run, _strings(table, "victims", where),
                  print_, tuple(candidates))


def fitted_corners(path: Path, corners) -> dict[str, Fitted]:
    """Every corner that the file holds; no file holds none, and a garbled one fails."""
    path = Path(path)
    if not path.is_file():
        return {}
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise FitError(f"{path}: {error}") from None
    unknown = sorted(set(data) - set(corners))
    if unknown:
        raise FitError(f"{path}: {unknown[0]} is not a corner")
    return {corner: read_fitted(path, corner) for corner in corners if corner in data}


def fitted_threshold(path: Path, corner: str, network: RCNetwork) -> Fitted:
    """The corner's fitted threshold, refused when it was fitted on another extraction."""
    fitted = read_fitted(path, corner)
    now = fingerprint(network)
    if not _same(fitted.fingerprint, now):
        was = fitted.fingerprint
        raise FitError(f"{path} [{corner}]: fitted on an extraction of {was.nodes} nodes, {was.total_ff:.3f} fF "
                       f"and {was.total_ohm:.3f} ohm, this one has {now.nodes} nodes, {now.total_ff:.3f} fF and "
                       f"{now.total_ohm:.3f} ohm; run isocross fit --corner {corner}")
    missing = [net for net in fitted.full_nets if net not in network.net_names]
    if missing:
        raise FitError(f"{path} [{corner}]: net {missing[0]} kept whole is not in the network")
    return fitted


def holds_fit(path: Path, corner: str, network: RCNetwork, corners) -> bool:
    """Whether the file holds a threshold of the corner fitted on this extraction; a garbled file fails."""
    fitted = fitted_corners(path, corners)
    return corner in fitted and _same(fitted[corner].fingerprint, fingerprint(network))


def max_ratio(pairs) -> float:
    ratios = [error_ratio(reduced, full) for reduced, full in pairs]
    if not ratios:
        raise FitError("no training point to compare")
    return float(np.max(ratios))
