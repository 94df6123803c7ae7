from __future__ import annotations

import argparse
import csv
import sys
from pathlib import Path

from . import kit, pins, sta
from .cells import instance_cells
from .liberty import kit_liberty
from .spef import read_spef

BLOCK = kit.ROOT / "tests" / "cases" / "block"
TOP = "xtblock"
BUILD = kit.ROOT / "build"

# stages of the plan that later work items build
NOT_BUILT = (
    "extract (Magic extraction of the block at the corner's style)",
    "reduce (whole-block reduction and the project's own SPEF)",
    "measure (quiet delay, push-out, glitch, Monte Carlo and sweep)",
    "paths (timed paths in OpenSTA and ngspice, SDF)",
    "report (per-victim table, histograms, missed nets)",
)


def corners(name: str) -> list[str]:
    if name == "all":
        return list(kit.CORNERS)
    kit.corner(name)
    return [name]


def block_loads(spef: Path) -> list[tuple[str, str]]:
    """Cell and input pin of every instance pin that loads a net of the block."""
    cells = instance_cells(BLOCK / f"{TOP}.v")
    network = read_spef(spef)
    loads = set()
    for pin in network.pins.values():
        if not pin.instance or pin.direction != "I":
            continue
        if pin.instance not in cells:
            raise KeyError(f"{spef}: instance {pin.instance} is not in {BLOCK / f'{TOP}.v'}")
        loads.add((cells[pin.instance], pin.pin))
    if not loads:
        raise ValueError(f"{spef}: no instance input pin")
    return sorted(loads)


def measure_pins(corner: str, spef: Path) -> Path:
    process, vdd, temp = kit.corner(corner)
    loads = block_loads(spef)
    folder = BUILD / corner / "pins"
    netlist = kit.cell_netlist({cell for cell, _ in loads}, folder / "cells.spice")
    caps = pins.measure_pin_caps(loads, kit.corner_header(process, temp), netlist, vdd, folder / "run")

    table = BUILD / corner / "pins.csv"
    with open(table, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["cell", "pin", "rise_fF", "fall_fF"])
        for cell, pin in loads:
            writer.writerow([cell, pin, f"{caps[(cell, pin, 'rise')] * 1e15:.4f}",
                             f"{caps[(cell, pin, 'fall')] * 1e15:.4f}"])
    print(f"pin loads at {corner} ({len(loads)} cell pins, extracted cell netlists)")
    print(f"  {'cell':<32} {'pin':<8} {'rise fF':>8} {'fall fF':>8}")
    for cell, pin in loads:
        print(f"  {cell:<32} {pin:<8} {caps[(cell, pin, 'rise')] * 1e15:8.3f} {caps[(cell, pin, 'fall')] * 1e15:8.3f}")
    print(f"  written to {table.relative_to(kit.ROOT)}")
    return table


def read_in_sta(corner: str, spef: Path) -> None:
    check = sta.check_spef(BLOCK / f"{TOP}.v", kit_liberty(corner), spef, BLOCK / f"{TOP}.sdc", TOP,
                           BUILD / corner / "sta")
    print(f"OpenSTA read {spef.relative_to(kit.ROOT) if spef.is_relative_to(kit.ROOT) else spef} at {corner} "
          f"with no warning; every routed net is annotated ({len(check.unrouted)} unrouted drivers)")


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="isocross")
    commands = parser.add_subparsers(dest="command", required=True)
    for name, text in (("pins", "measure the input pin capacitance of the block's loads in ngspice"),
                       ("sta", "read the block's SPEF in OpenSTA and check its annotation"),
                       ("run", "run every stage that is built, in order")):
        command = commands.add_parser(name, help=text)
        command.add_argument("--corner", default="tt_025C_1v80", help="a corner of the kit Liberty, or all")
        command.add_argument("--spef", type=Path, default=BLOCK / f"{TOP}.openrcx.spef",
                             help="SPEF of the block (default: the flow's OpenRCX SPEF)")
    args = parser.parse_args(argv)
    spef = args.spef.resolve()

    for corner in corners(args.corner):
        if args.command in ("pins", "run"):
            measure_pins(corner, spef)
        if args.command in ("sta", "run"):
            read_in_sta(corner, spef)
    if args.command == "run":
        print("stages not built yet (see signoff/pending):")
        for stage in NOT_BUILT:
            print(f"  {stage}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
