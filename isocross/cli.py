from __future__ import annotations

import argparse
import csv
import os
import sys
import time
from pathlib import Path

from isocross.analysis import analyses, fit, measure
from isocross.analysis.results import RESULTS
from isocross.benches import bench, checks, userblock
from isocross.benches.report import plural, report_results
from isocross.block import block as blocks
from isocross.block.block import instance_cells
from isocross.extraction import magic, network, routes, tech, victims
from isocross.extraction.rc import load_network, save_network
from isocross.kit import pdk
from isocross.kit.cells import VictimError
from isocross.kit.liberty import LibertyError, kit_liberty
from isocross.kit.pdk import CellNetlistError
from isocross.pending import PendingError, read_pending
from isocross.reduction import reduce
from isocross.reduction.spef import SpefError, pin_directions, read_spef, write_spef
from isocross.spice import pins
from isocross.spice.ngspice import SimulationError
from isocross.sta import sta

PENDING = pdk.SIGNOFF_CONFIG.parent / "pending"


def print_not_built(path: Path) -> None:
    rows = [row for row in read_pending(path) if row.key.startswith("brief:")]
    if not rows:
        print(f"every part is built (no brief: row in {pdk.shown(path)})")
        return
    print(f"parts not built yet (brief: rows of {pdk.shown(path)}):")
    width = max(len(row.key) for row in rows)
    for row in rows:
        print(f"  {row.key:<{width}}  {row.reason}")


def corners(name: str) -> list[str]:
    if name == "all":
        return list(pdk.CORNERS)
    pdk.corner(name)
    return [name]


def block_loads(spef: Path) -> list[tuple[str, str]]:
    """Cell and input pin of every instance pin that loads a net of the block."""
    netlist = blocks.current_block().file("v")
    cells = instance_cells(netlist)
    network = read_spef(spef)
    loads = set()
    for pin in network.pins.values():
        if not pin.instance or pin.direction != "I":
            continue
        if pin.instance not in cells:
            raise KeyError(f"{spef}: instance {pin.instance} is not in {netlist}")
        loads.add((cells[pin.instance], pin.pin))
    if not loads:
        raise ValueError(f"{spef}: no instance input pin")
    return sorted(loads)


def measure_pins(corner: str, spef: Path) -> Path:
    process, vdd, temp = pdk.corner(corner)
    loads = block_loads(spef)
    folder = blocks.BUILD / corner / "pins"
    netlist = pdk.cell_netlist({cell for cell, _ in loads}, folder / "cells.spice")
    caps = pins.measure_pin_caps(loads, pdk.corner_header(process, temp), netlist, vdd, folder / "run")

    table = blocks.BUILD / corner / "pins.csv"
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
    print(f"  written to {pdk.shown(table)}")
    return table


def read_in_sta(corner: str, spef: Path, design: routes.Design | None = None) -> None:
    block = blocks.current_block()
    if design is None:
        design = routes.read_def(block.file("def"))
    check = sta.check_spef(block.file("v"), kit_liberty(corner), spef, block.file("sdc"), block.top,
                           block.build / corner / "sta", sta.def_pins(design))
    dummy = f", {plural(len(check.off_net), 'driver pin')} on no net of the DEF ({', '.join(check.off_net)})" \
        if check.off_net else ""
    print(f"OpenSTA read {pdk.shown(spef)} at {corner} with no warning; every routed net is annotated "
          f"({len(check.unrouted)} unrouted drivers{dummy})")


def cores() -> int:
    return len(os.sched_getaffinity(0))


def network_path(corner: str) -> Path:
    return blocks.BUILD / corner / "network.npz"


def femto(farad: float) -> str:
    return f"{farad * 1e15:8.3f}"


def extract_block(corner_list: list[str]) -> None:
    current = blocks.current_block()
    print(f"block {current.top} from {pdk.shown(current.folder)}, built in {pdk.shown(current.build)}")
    runs = magic.extract_corners(current.file("gds"), current.top, corner_list, current.build,
                                   min(len(corner_list), cores()))
    design = routes.read_def(current.file("def"))
    openrcx = read_spef(current.openrcx) if current.openrcx else None
    for corner, run in runs.items():
        start = time.monotonic()
        block = network.build_network(run, design, tech.read_tech_style(run.style))
        save_network(block.network, network_path(corner))
        write_report(block, current.build / corner / "nets.csv")
        full = current.build / corner / "full.spef"
        directions, ports = pin_directions(block.network)
        write_spef(block.network, full, current.top, directions, ports)
        print(f"extraction at {corner} ({run.style}): Magic {run.seconds:.1f} s, network "
              f"{time.monotonic() - start:.1f} s, {len(block.network.node_names)} nodes, "
              f"{len(block.network.res_ohm)} resistors, {len(block.network.cc_farad)} coupling capacitors")
        print(f"  {magic.grid_summary(run.notices)}")
        print(f"  {block.through_cells} route landings on a cell's own li1 joined to the cell's pin")
        print(f"  {block.placed_by_pins} coupled net pairs with no side-by-side or neighbouring-layer stretch, "
              f"placed at their pin nodes")
        print(f"  {tech.scaling_line(block.tech)}")
        print_subtraction(block)
        if openrcx is None:
            print(f"  no OpenRCX SPEF in the block folder ({current.file('openrcx.spef').name} is absent), "
                  f"so the comparison with OpenRCX is not made")
        else:
            print_openrcx(block.network, openrcx)
        read_in_sta(corner, full, design)


def write_report(block: network.Block, path: Path) -> None:
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["net", "magic_fF", "subtracted_fF", "shortfall_fF", "routing_over_cells_fF", "ground_fF",
                         "coupling_fF", "total_fF"])
        for name in sorted(block.reports):
            r = block.reports[name]
            writer.writerow([name] + [f"{v * 1e15:.4f}" for v in (r.magic_total, r.subtracted, r.shortfall,
                                                                 r.routing_over_cells, r.ground, r.coupling, r.total)])


def print_subtraction(block: network.Block) -> None:
    sample = victims.sample_victims(block.network)
    width = max(8, *(len(net) for net, *_ in sample))
    pins = max(24, *(len(f"{sink.instance}:{sink.pin}") for *_, sink in sample))
    print(f"  {'victim':<{width}} {'pin':<{pins}} {'Magic fF':>8} {'cell fF':>8} {'pin fF':>8} {'over fF':>8} "
          f"{'left fF':>8}")
    for net, cell, pin, sink in sample:
        report = block.reports[net]
        label = f"{sink.instance}:{sink.pin}"
        print(f"  {net:<{width}} {label:<{pins}} {femto(report.magic_total)} {femto(report.subtracted)} "
              f"{femto(report.subtracted_pins.get(label, 0.0))} {femto(report.routing_over_cells)} "
              f"{femto(report.total)}")
    short = sum(r.shortfall for r in block.reports.values())
    if short > 0:
        print(f"  cell capacitance not found in the block's extraction: {short * 1e15:.3f} fF over all nets")


def print_openrcx(ours, openrcx) -> None:
    sample = [(net, f"{cell.removeprefix(pdk.LIBRARY + '__')}:{pin}")
              for net, cell, pin, _ in victims.sample_victims(ours)]
    rows = checks.against_openrcx(ours, openrcx, sample)
    width = max(8, *(len(row.net) for row in rows))
    others = max(10, *(len(row.aggressor) for row in rows))
    print(f"  {'victim':<{width}} {'kind':<14} {'total fF':>8} {'OpenRCX':>8} {'ratio':>6}  {'aggressor':<{others}} "
          f"{'cc fF':>8} {'OpenRCX':>8} {'ratio':>6}")
    for row in rows:
        print(f"  {row.net:<{width}} {row.kind:<14} {femto(row.total)} {femto(row.total_openrcx)} "
              f"{row.total_ratio:6.3f}  {row.aggressor:<{others}} {femto(row.coupling)} {femto(row.coupling_openrcx)} "
              f"{row.coupling_ratio:6.3f}")
    print(f"  median total over OpenRCX {checks.median([r.total_ratio for r in rows]):.3f}, median coupling to "
          f"the strongest aggressor over OpenRCX {checks.median([r.coupling_ratio for r in rows]):.3f}")


def extracted(corner: str):
    path = network_path(corner)
    if not path.is_file():
        raise measure.MeasureSetupError(f"{path}: no extracted network; run {command('extract')} --corner {corner}")
    try:
        return load_network(path)
    except ValueError as error:
        raise measure.MeasureSetupError(f"{error}; run {command('extract')} --corner {corner}") from None


def reduce_block(corner: str, tau_ps: float | None) -> Path:
    full = extracted(corner)
    keep: tuple[str, ...] = ()
    if tau_ps is None:
        fitted = fit.fitted_threshold(fitted_file(corner), corner, full)
        tau_ps, keep = fitted.tau_ps, fitted.full_nets
        print(f"threshold at {corner}: {tau_ps:g} ps, fitted by {fitted.run}")
        if keep:
            print(f"  written with their full networks: {', '.join(keep)}")
    reduced = reduce.reduce_network(full, tau_ps * 1e-12, keep)
    spef = blocks.BUILD / corner / "block.spef"
    directions, ports = pin_directions(reduced)
    write_spef(reduced, spef, blocks.TOP, directions, ports)
    back = read_spef(spef)
    if sorted(back.net_names) != sorted(full.net_names):
        raise ValueError(f"{spef}: read back with {len(back.net_names)} nets, written with {len(full.net_names)}")
    counts = reduce.node_counts(full, reduced)
    print(f"reduction at {corner}, time constant threshold {tau_ps:g} ps: {len(full.node_names)} nodes before, "
          f"{len(reduced.node_names)} after")
    sample = victims.sample_victims(full)
    width = max(8, *(len(net) for net, *_ in sample))
    for net, cell, pin, _ in sample:
        before, after = counts[net]
        print(f"  {net:<{width}} {cell.removeprefix(pdk.LIBRARY + '__') + ':' + pin:<14} {before:5d} -> {after:5d} "
              f"nodes")
    read_in_sta(corner, spef)
    return spef


def command(stage: str) -> str:
    block = blocks.current_block()
    return f"isocross {stage}" if block.committed else f"isocross --block {block.folder} {stage}"


def fitted_file(corner: str | None = None) -> Path:
    """The committed block's thresholds are in the package; another block's are in its own build folder."""
    block = blocks.current_block()
    if block.committed:
        return fit.FITTED
    path = block.build / "reduction.toml"
    if corner is not None and not path.is_file():
        raise fit.FitError(f"{path}: no threshold fitted for {block.top}; give --tau PS, or run "
                           f"{command('fit')} --corner {corner}")
    return path


def fit_thresholds(corner_list: list[str]) -> None:
    run_command = f"{command('fit')} --corner {'all' if len(corner_list) == len(pdk.CORNERS) else corner_list[0]}"
    stamp = time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime())
    path = fitted_file()
    previous = fit.fitted_corners(path, pdk.CORNERS)
    fits = []
    for corner in corner_list:
        keep = previous[corner].full_nets if corner in previous else ()
        start = time.monotonic()
        setting = measure.Setting.local(corner, blocks.BUILD / corner / "fit")
        run = f"{run_command}, {stamp}, {setting.workers} cores"
        sample = None
        if not blocks.current_block().committed:
            full = extracted(corner)
            netlist = blocks.current_block().file("v")
            sample = userblock.fit_sample(full, instance_cells(netlist), netlist, bench.built_cells())
        fitted = bench.fit_corner(setting, bench.built_cells(), keep, run, sample=sample)
        print(f"threshold fit at {corner} on {', '.join(fitted.victims)} ({time.monotonic() - start:.0f} s)")
        print(f"  {'tau ps':>7} {'nodes':>6} {'delay':>7} {'push-out':>8}")
        for candidate in fitted.candidates:
            mark = "  chosen" if candidate.tau_ps == fitted.tau_ps else ""
            print(f"  {candidate.tau_ps:7g} {candidate.nodes:6d} {candidate.delay_ratio:7.4f} "
                  f"{candidate.pushout_ratio:8.4f}{mark}")
        fits.append(fitted)

    # corners not fitted now keep their entry
    fits += [fitted for corner, fitted in previous.items() if corner not in corner_list]
    fits.sort(key=lambda fitted: list(pdk.CORNERS).index(fitted.corner))
    path.parent.mkdir(parents=True, exist_ok=True)
    fit.write_fitted(path, fits, command("fit"))
    print(f"written to {pdk.shown(path)}")


def progress_line(done: int, total: int, name: str) -> None:
    end = "\n" if done == total or not sys.stdout.isatty() else ""
    print(f"\r  batch {done}/{total} done ({name})\033[K" if sys.stdout.isatty() else
          f"  batch {done}/{total} done ({name})", end=end, flush=True)


def user_block_table(setting: measure.Setting | None, corner: str, full, reduced, monte_carlo: bool,
                     trials: int | None) -> None:
    """Every victim of a user's block measured or listed, checked against the receiver pins of its DEF; with no
    reduced network, the table of reasons alone."""
    block = blocks.current_block()
    netlist = block.file("v")
    instances = instance_cells(netlist)
    expected = userblock.def_receiver_pins(routes.read_def(block.file("def")), instances)
    userblock.run_block(setting, corner, full, reduced, instances, netlist, bench.built_cells(), monte_carlo, trials,
                        expected, progress_line)


def measure_corner(corner: str, trials: int | None = None) -> None:
    setting = measure.Setting.local(corner, blocks.BUILD / corner / "measure")
    cells = bench.built_cells()
    monte_carlo = corner in measure.MONTE_CARLO_CORNERS
    if not blocks.current_block().committed:
        full, reduced = measure.block_networks(corner)
        user_block_table(setting, corner, full, reduced, monte_carlo, trials)
        return
    print(f"measuring the sample victims of {', '.join(c.removeprefix(pdk.LIBRARY + '__') for c in cells)} at "
          f"{corner}, pool of {setting.workers}")
    results, models = bench.run_measurement(setting, cells, monte_carlo, progress_line, trials)
    timings = bench.time_stages(setting, results, models.cells)
    print_table(results)
    kit_errors = bench.kit_points(results, timings)
    print(f"median error of quiet stage delays and sink slews against OpenSTA on the kit tables: "
          f"{checks.median(p.value for p in kit_errors):.2f}%")


def print_table(results: list[measure.VictimResult]) -> None:
    print(f"  {'':<8} {'':<14} {'quiet ps':^15} {'slowdown ps':^15} {'speedup ps':^15} {'glitch mV':^15} "
          f"{'error ratio':^19} {'rank %':^7}")
    print(f"  {'victim':<8} {'pin':<14} {'rise':>7} {'fall':>7} {'rise':>7} {'fall':>7} {'rise':>7} {'fall':>7} "
          f"{'low':>7} {'high':>7} {'delay':>9} {'push-out':>9} {'':>7}")
    for result in results:
        worst = bench.worst_pushouts(result)
        delays, pushouts = bench.unseen_points([result])
        quiet = result.quiet_reduced.delay_last
        pin = f"{bench.short(result.victim.cell)}:{result.victim.pin}"
        glitch = " ".join(f"{bench.worst_glitch(result.glitch, held) * 1e3:7.1f}" if result.glitch else f"{'-':>7}"
                          for held in analyses.HELD_RAILS)
        rank = f"{max(bench.topk_ranks(result).values()):7.1f}" if result.sweep else f"{'-':>7}"
        print(f"  {result.victim.net:<8} {pin:<14} {quiet['rise'] * 1e12:7.1f} {quiet['fall'] * 1e12:7.1f} "
              f"{worst[('slowdown', 'rise')] * 1e12:7.1f} {worst[('slowdown', 'fall')] * 1e12:7.1f} "
              f"{worst[('speedup', 'rise')] * 1e12:7.1f} {worst[('speedup', 'fall')] * 1e12:7.1f} {glitch} "
              f"{bench.greatest(delays, 'delay error').value:9.3f} "
              f"{bench.greatest(pushouts, 'push-out error').value:9.3f} {rank}")


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="isocross")
    parser.add_argument("--block", type=Path, metavar="DIR",
                        help="folder of a routed block: TOP.def, TOP.gds, TOP.v, TOP.sdc and, where the flow wrote "
                             "one, TOP.openrcx.spef (default: the committed block)")
    commands = parser.add_subparsers(dest="command", required=True)
    for name, text in (("pins", "measure the input pin capacitance of the block's loads in ngspice"),
                       ("sta", "read a SPEF of the block in OpenSTA and check its annotation"),
                       ("extract", "extract the block with Magic and build its coupled RC network"),
                       ("fit", "fit the node elimination threshold of each corner on the training alignments"),
                       ("reduce", "reduce the extracted network and write the block's SPEF"),
                       ("measure", "quiet delay, push-out, glitch, sweep and unseen validation of the sample victims"),
                       ("run", "run every stage that is built, in order")):
        command = commands.add_parser(name, help=text)
        command.add_argument("--corner", default="tt_025C_1v80", help="a corner of the kit Liberty, or all")
        if name in ("pins", "sta"):
            command.add_argument("--spef", type=Path,
                                 help="SPEF of the block (default: the flow's OpenRCX SPEF in the block folder)")
        if name in ("measure", "run"):
            command.add_argument("--trials", type=int, metavar="N",
                                 help="Monte Carlo trials a family at the corners that run Monte Carlo, the first "
                                      "eight of them unseen; below the full count no sweep runs (default: the full "
                                      "count)")
        if name in ("reduce", "run"):
            command.add_argument("--tau", type=float, metavar="PS",
                                 help="time constant below which a node is eliminated, in ps "
                                      "(default: the corner's fitted threshold)")
    command = commands.add_parser("bench", help="a signoff bench, run by signoff at each corner")
    command.add_argument("name", help=", ".join(bench.bench_names()))
    command = commands.add_parser("report", help="victim table, error histograms and missed nets of the benches' "
                                                 "results at every corner")
    command.add_argument("--results", type=Path, default=RESULTS, metavar="DIR",
                         help=f"folder of CORNER/BENCH.json result files (default: {pdk.shown(RESULTS)})")
    command.add_argument("--out", type=Path, default=blocks.BUILD / "report", metavar="DIR",
                         help=f"folder of the PNG histograms (default: {pdk.shown(blocks.BUILD / 'report')})")
    command.add_argument("--pending", type=Path, default=PENDING, metavar="FILE",
                         help="pending list that must hold every missed net (default: signoff/pending)")
    args = parser.parse_args(argv)
    trials = getattr(args, "trials", None)
    if trials is not None and not 1 <= trials <= analyses.monte_carlo_trials():
        parser.error(f"--trials {trials} is outside 1 to {analyses.monte_carlo_trials()}")
    if args.command == "bench":
        if args.block is not None:
            parser.error("--block does not apply to bench; signoff's benches run on the committed block")
        return bench.bench(args.name)
    if args.command == "report":
        if args.block is not None:
            parser.error("--block does not apply to report; it reads the results of signoff's benches")
        return report_results(args.results, args.out, args.pending)
    corner_list = corners(args.corner)

    # the stages read the current block from isocross.block.block, so an in-process caller gets its own block
    # back afterwards
    previous = blocks.current_block()
    try:
        try:
            block = blocks.use_block(args.block)
            if args.command in ("pins", "sta") and args.spef is None:
                if block.openrcx is None:
                    raise blocks.BlockError(f"{block.file('openrcx.spef')}: no such file, so there is no default "
                                         f"SPEF; give --spef")
                args.spef = block.openrcx
        except blocks.BlockError as error:
            parser.error(str(error))
        return run_stages(args, corner_list)
    finally:
        blocks.set_block(previous)


def run_stages(args: argparse.Namespace, corner_list: list[str]) -> int:
    if args.command in ("extract", "run"):
        extract_block(corner_list)
    if args.command == "fit":
        fit_thresholds(corner_list)
    for corner in corner_list:
        if args.command == "run" and args.tau is None and not blocks.current_block().committed:
            path = fitted_file()
            full = extracted(corner)
            if not fit.holds_fit(path, corner, full, pdk.CORNERS):
                netlist = blocks.current_block().file("v")
                if not userblock.measurable(full, instance_cells(netlist), netlist, bench.built_cells()):
                    print(f"no victim of the block can be measured yet at {corner}, so no threshold is fitted and "
                          f"the block is not reduced")
                    user_block_table(None, corner, full, None, False, None)
                    continue
                print(f"no threshold in {pdk.shown(path)} fitted on this extraction at {corner}, so it is fitted now")
                fit_thresholds([corner])
        if args.command in ("reduce", "run"):
            reduce_block(corner, args.tau)
        if args.command == "pins":
            measure_pins(corner, args.spef.resolve())
        if args.command == "sta":
            read_in_sta(corner, args.spef.resolve())
        if args.command in ("measure", "run"):
            measure_corner(corner, args.trials)
    if args.command == "run":
        try:
            print_not_built(PENDING)
        except PendingError as error:
            print(f"isocross run: {error}", file=sys.stderr)
            return 1
    return 0


# errors of bad input or a failed tool, which name their file, line, net or instance; any other is a fault of
# isocross and keeps its traceback
STAGE_ERRORS = (blocks.BlockError, magic.MagicError, routes.LayoutError, network.NetworkError, tech.TechError,
                sta.StaError, SpefError, fit.FitError, VictimError, measure.MeasureSetupError, analyses.AnalysisError,
                SimulationError, userblock.CoverageError, PendingError, LibertyError, CellNetlistError,
                pins.PinLoadError)


def command_line() -> int:
    try:
        return main()
    except STAGE_ERRORS as error:
        print(f"isocross: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(command_line())
