from __future__ import annotations

import os
import sys
import time
from collections.abc import Callable
from dataclasses import dataclass
from pathlib import Path

from isocross.analysis.measure import emit
from isocross.benches import checks
from isocross.block import block as blocks
from isocross.extraction import victims
from isocross.extraction.rc import Pin, RCNetwork
from isocross.kit import pdk
from isocross.reduction.spef import SpefError, read_spef

FF = 1e15


class SenseRcError(RuntimeError):
    pass


@dataclass(frozen=True)
class VictimRatios:
    """One sample victim in the written SPEF, as read back, against the flow's OpenRCX SPEF."""

    comparison: checks.Comparison
    sink: Pin
    resistance: float
    resistance_openrcx: float

    @property
    def net(self) -> str:
        return self.comparison.net

    @property
    def resistance_ratio(self) -> float:
        return self.resistance / self.resistance_openrcx


@dataclass(frozen=True)
class Figures:
    coupling: float
    total: float
    resistance: float


def signoff_corner() -> str:
    corner = os.environ.get("SIGNOFF_CORNER")
    if not corner:
        raise SenseRcError("SIGNOFF_CORNER is not set; a bench runs under signoff")
    try:
        pdk.corner(corner)
    except ValueError as error:
        raise SenseRcError(f"SIGNOFF_CORNER: {error}") from None
    return corner


def spef_paths(corner: str) -> tuple[Path, Path]:
    return blocks.BUILD / corner / "block.spef", blocks.BLOCK / f"{blocks.TOP}.openrcx.spef"


def read(path: Path, missing: str) -> RCNetwork:
    path = Path(path)
    if not path.is_file():
        raise SenseRcError(f"{path} is missing; {missing}")
    try:
        return read_spef(path)
    except SpefError as error:
        raise SenseRcError(str(error)) from None


def sink_resistance(network: RCNetwork, path: Path, net: str, sink: Pin) -> float:
    try:
        ohm = checks.driver_sink_resistance(network, net, sink)
    except (KeyError, ValueError) as error:
        raise SenseRcError(f"{path}: net {net}: {error}") from None
    if not ohm > 0:
        raise SenseRcError(f"{path}: net {net} has {ohm!r} ohm from its driver to {sink.instance}:{sink.pin}")
    return ohm


def victim_ratios(ours: RCNetwork, ours_path: Path, openrcx: RCNetwork, openrcx_path: Path,
                  sample: list[tuple[str, str, Pin]]) -> list[VictimRatios]:
    """(net, kind, sink) of each victim; every failure names the file that lacks what the figure needs."""
    if not sample:
        raise SenseRcError(f"{ours_path}: no sample victim")
    rows = []
    for net, kind, sink in sample:
        if net not in openrcx.net_names:
            raise SenseRcError(f"{openrcx_path}: no net {net}, the sample victim on {kind}")
        try:
            aggressor, _ = checks.strongest_aggressor(ours, net)
        except (KeyError, ValueError) as error:
            raise SenseRcError(f"{ours_path}: {error}") from None
        if aggressor not in openrcx.net_names:
            raise SenseRcError(f"{openrcx_path}: no net {aggressor}, the strongest aggressor of {net}")
        try:
            comparison, = checks.against_openrcx(ours, openrcx, [(net, kind)])
        except (KeyError, ValueError) as error:
            raise SenseRcError(f"{openrcx_path}: {error}") from None
        rows.append(VictimRatios(comparison, sink, sink_resistance(ours, ours_path, net, sink),
                                 sink_resistance(openrcx, openrcx_path, net, sink)))
    return rows


def figures(rows: list[VictimRatios]) -> Figures:
    return Figures(checks.median(row.comparison.coupling_ratio for row in rows),
                   checks.median(row.comparison.total_ratio for row in rows),
                   checks.median(row.resistance_ratio for row in rows))


def compare(ours_path: Path, openrcx_path: Path, corner: str,
            sample: Callable[[RCNetwork], list] = victims.sample_victims) -> list[VictimRatios]:
    ours = read(ours_path, f"run isocross reduce --corner {corner}")
    openrcx = read(openrcx_path, "the flow's OpenRCX SPEF of the block is written by make block")
    try:
        found = sample(ours)
    except KeyError as error:
        raise SenseRcError(f"{ours_path}: {error.args[0]}") from None
    kinds = [(net, f"{cell.removeprefix(pdk.LIBRARY + '__')}:{pin}", sink) for net, cell, pin, sink in found]
    return victim_ratios(ours, ours_path, openrcx, openrcx_path, kinds)


def report(rows: list[VictimRatios]) -> None:
    print(f"  {'victim':<8} {'kind':<14} {'coupling':>8} {'total':>7} {'resistance':>10}  {'aggressor':<10} "
          f"{'cc fF':>7} {'OpenRCX':>7} {'total fF':>8} {'OpenRCX':>8} {'ohm':>8} {'OpenRCX':>8}")
    for row in rows:
        c = row.comparison
        print(f"  {c.net:<8} {c.kind:<14} {c.coupling_ratio:8.3f} {c.total_ratio:7.3f} {row.resistance_ratio:10.3f}"
              f"  {c.aggressor:<10} {c.coupling * FF:7.3f} {c.coupling_openrcx * FF:7.3f} {c.total * FF:8.3f} "
              f"{c.total_openrcx * FF:8.3f} {row.resistance:8.1f} {row.resistance_openrcx:8.1f}")


def bench(corner: str | None = None) -> int:
    """The bench at the given corner, or at signoff's."""
    start = time.monotonic()
    try:
        corner = corner or signoff_corner()
        ours_path, openrcx_path = spef_paths(corner)
        rows = compare(ours_path, openrcx_path, corner)
        result = figures(rows)
    except (SenseRcError, ValueError) as error:
        print(f"sense_rc: {error}", file=sys.stderr)
        return 1

    print(f"sense_rc at {corner}: {len(rows)} sample victims in {pdk.shown(ours_path)} against "
          f"{pdk.shown(openrcx_path)}, "
          f"each ratio ours over OpenRCX's; resistance from the driver to the victim's sink pin")
    report(rows)
    emit("coupling_vs_openrcx", result.coupling)
    emit("total_vs_openrcx", result.total)
    emit("resistance_vs_openrcx", result.resistance)
    print(f"sense_rc took {time.monotonic() - start:.1f} s, no ngspice")
    return 0
