from __future__ import annotations

import csv
from dataclasses import dataclass
from pathlib import Path

from isocross.analysis.analyses import EDGES, HELD_RAILS
from isocross.analysis.measure import Setting, VictimResult, calibrate, make_victim, measure_victims, prepare
from isocross.benches import bench
from isocross.block import block as blocks
from isocross.extraction.rc import Pin, RCNetwork
from isocross.extraction.victims import every_victim, first_of_each_kind, routed_nets
from isocross.kit import pdk
from isocross.kit.cells import PIN_KINDS, driver_of
from isocross.reduction import reduce
from isocross.spice.clusters import MIN_COUPLING_SHARE, aggressors_of, make_cluster

# bounds of the unseen-alignment comparison, as the benches' rows give them
DELAY_BOUND = 1.0
PUSHOUT_BOUND = 1.0
GLITCH_BOUND_MV = 15.0


class CoverageError(RuntimeError):
    pass


@dataclass(frozen=True)
class Row:
    """One victim of a user's block: a net and one receiver pin on it."""

    net: str
    sink: Pin
    cell: str
    driver: str
    nodes_full: int
    # None where the block was not reduced
    nodes_reduced: int | None
    total: float
    coupling: float
    grounded_share: float
    # why the decks cannot measure it yet, or None
    reason: str | None

    @property
    def key(self) -> str:
        return f"{self.net} {self.sink.instance}:{self.sink.pin}"

    @property
    def kind(self) -> str:
        return f"{bench.short(self.cell)}:{self.sink.pin}"


def driver_text(network: RCNetwork, net: int, cells: dict[str, str]) -> str:
    pin = network.pins[network.driver_node(net)]
    return cells[pin.instance] if pin.instance else f"port {pin.pin}"


def unswitchable(network: RCNetwork, net: int, cells: dict[str, str]) -> str | None:
    """Why no stimulus can switch the net's driver yet, or None."""
    try:
        node = network.driver_node(net)
    except ValueError as error:
        return str(error)
    pin = network.pins[node]
    if not pin.instance:
        return None
    cell = cells[pin.instance]
    try:
        driver = driver_of(cell)
    except ValueError:
        return f"driver {cell} not switchable yet"
    if pin.pin != driver.output_pin:
        return f"driver {cell} pin {pin.pin} not switchable yet"
    return None


def reason_of(network: RCNetwork, net: str, cell: str, sink: Pin, cells: dict[str, str],
              built: tuple[str, ...], routed: set[int]) -> str | None:
    """Why a victim is listed rather than measured, or None when the decks can run it."""
    if cell not in built:
        return f"pin kind {bench.short(cell)}:{sink.pin} not built yet"
    index = network.net_index(net)
    if index not in routed:
        return "net has no driver or no routing"
    reason = unswitchable(network, index, cells)
    if reason:
        return reason
    try:
        cluster = make_cluster(network, net, sink)
    except ValueError as error:
        return str(error)

    # aggressors that the sink drives switch with it, so their driver is never stimulated
    switched = []
    for name in cluster.aggressors:
        try:
            driver = network.pins[network.driver_node(network.net_index(name))]
        except ValueError as error:
            return f"aggressor {error}"
        if driver.instance == sink.instance:
            continue
        switched.append(name)
        reason = unswitchable(network, network.net_index(name), cells)
        if reason:
            return f"aggressor {name} {reason}"
    if not switched:
        return f"no aggressor at or above {MIN_COUPLING_SHARE:.0%} of its capacitance"
    return None


def victim_rows(full: RCNetwork, reduced: RCNetwork | None, cells: dict[str, str], netlist: Path,
                built: tuple[str, ...]) -> list[Row]:
    """Every victim of the block with its networks' sizes and its reason to be listed, if any; on the full network
    where the block was not reduced."""
    if reduced is None:
        counts = {name: (int((full.node_net == net).sum()), None) for net, name in enumerate(full.net_names)}
        reduced = full
    else:
        counts = reduce.node_counts(full, reduced)
    routed = routed_nets(reduced)
    rows = []
    for net, cell, pin, sink in every_victim(reduced, cells, netlist):
        index = reduced.net_index(net)
        _, _, total, grounded = aggressors_of(reduced, net)
        coupling = sum(reduced.coupling_of(index).values())
        try:
            driver = driver_text(reduced, index, cells)
        except ValueError:
            driver = "none"
        rows.append(Row(net, sink, cell, driver, *counts[net], total, coupling, grounded,
                        reason_of(reduced, net, cell, sink, cells, built, routed)))
    return rows


def fit_sample(network: RCNetwork, cells: dict[str, str], netlist: Path,
               built: tuple[str, ...]) -> list[tuple[str, str, str, Pin]]:
    """The first measurable victim of each pin kind, in name order of its receiver instance."""
    routed = routed_nets(network)
    sample = first_of_each_kind(victim for victim in every_victim(network, cells, netlist)
                                if reason_of(network, victim[0], victim[1], victim[3], cells, built, routed) is None)
    if not sample:
        raise CoverageError(f"{netlist}: no victim of the block can be measured, so no threshold can be fitted")
    return sample


def measure_rows(setting: Setting, rows: list[Row], full: RCNetwork, reduced: RCNetwork, monte_carlo: bool,
                 trials: int | None, progress=None) -> tuple[list[VictimResult], dict]:
    """Every victim that the decks can run, each with its reduced and full models."""
    entries = [(row.net, row.cell, row.sink.pin, row.sink) for row in rows if row.reason is None]
    if not entries:
        return [], {}
    victims = [make_victim(net, cell, pin, sink, full, reduced) for net, cell, pin, sink in entries]
    models = prepare(setting, victims)
    calibrate(models)
    return measure_victims(models, monte_carlo, progress, trials), models.cells


def def_receiver_pins(design, cells: dict[str, str]) -> set[tuple[str, str]]:
    """(instance, pin) of every pin of the fifteen kinds that the DEF puts on a signal net."""
    kinds = set(PIN_KINDS)
    return {(conn.instance, conn.pin) for net in design.nets.values() for conn in net.connections
            if conn.instance and (cells.get(conn.instance), conn.pin) in kinds}


def covered(rows: list[Row], results: list[VictimResult], expected: set[tuple[str, str]]) -> None:
    """Every receiver pin that the DEF puts on a net has one row, and every victim its measured row or its reason;
    a victim with neither, or with both, stops the run."""
    pins = [(row.sink.instance, row.sink.pin) for row in rows]
    missing = sorted(expected - set(pins))
    if missing:
        raise CoverageError(f"receiver pin {':'.join(missing[0])} of the DEF has no row ({len(missing)} in all)")
    extra = sorted(set(pins) - expected)
    if extra:
        raise CoverageError(f"row of {':'.join(extra[0])} is no receiver pin on a net of the DEF")
    measured = [result.victim.key for result in results]
    repeated = sorted({key for key in measured if measured.count(key) > 1})
    if repeated:
        raise CoverageError(f"victim {repeated[0]} was measured twice")
    for row in rows:
        if row.reason is None and row.key not in measured:
            raise CoverageError(f"victim {row.key} has neither a measured row nor a reason")
        if row.reason is not None and row.key in measured:
            raise CoverageError(f"victim {row.key} is listed ({row.reason}) and measured")
    unknown = sorted(set(measured) - {row.key for row in rows})
    if unknown:
        raise CoverageError(f"measured victim {unknown[0]} is none of the block's victims")


@dataclass(frozen=True)
class Figures:
    quiet: dict[str, float]
    slowdown: dict[str, float]
    speedup: dict[str, float]
    glitch: dict[str, float]
    delay_error: float
    pushout_error: float
    glitch_error: float | None


def figures_of(result: VictimResult) -> Figures:
    worst = bench.worst_pushouts(result)
    delays, pushouts = bench.unseen_points([result])
    glitch_error = None
    if result.victim.glitch:
        glitch_error = bench.greatest(bench.glitch_points([result]), "glitch error").value
    return Figures(
        dict(result.quiet_reduced.delay_last),
        {edge: worst[("slowdown", edge)] for edge in EDGES},
        {edge: worst[("speedup", edge)] for edge in EDGES},
        {held: bench.worst_glitch(result.glitch, held) for held in HELD_RAILS} if result.victim.glitch else {},
        bench.greatest(delays, "delay error").value,
        bench.greatest(pushouts, "push-out error").value,
        glitch_error)


def misses(rows: list[Row], figures: dict[str, Figures], corner: str) -> list[tuple[str, str]]:
    """Pending rows of the victims whose reduced model misses a bound on its unseen alignments."""
    found = []
    for row in rows:
        if row.key not in figures:
            continue
        measured = figures[row.key]
        missed = []
        if measured.delay_error > DELAY_BOUND:
            missed.append(f"delay error ratio {measured.delay_error:.3f} against at most {DELAY_BOUND:g}")
        if measured.pushout_error > PUSHOUT_BOUND:
            missed.append(f"push-out error ratio {measured.pushout_error:.3f} against at most {PUSHOUT_BOUND:g}")
        if measured.glitch_error is not None and measured.glitch_error * 1e3 > GLITCH_BOUND_MV:
            missed.append(f"glitch error {measured.glitch_error * 1e3:.2f} mV against at most {GLITCH_BOUND_MV:g} mV")
        if missed:
            found.append((f"miss:reduction:{row.net}:{row.sink.instance}:{row.sink.pin}",
                          f"{', '.join(missed)} at {corner}"))
    return found


def write_pending(path: Path, found: list[tuple[str, str]], block: str) -> None:
    lines = [f"# victims of {block} whose reduced model misses a bound on its unseen alignments", ""]
    width = max([len(key) for key, _ in found], default=0)
    lines += [f"{key:<{width}}  {reason}" for key, reason in found]
    path.write_text("\n".join(lines) + "\n")


COLUMNS = ["net", "receiver_pin", "pin_kind", "driver", "nodes_full", "nodes_reduced", "total_fF", "coupling_fF",
           "grounded_share_pct", "quiet_rise_ps", "quiet_fall_ps", "slowdown_rise_ps", "slowdown_fall_ps",
           "speedup_rise_ps", "speedup_fall_ps", "glitch_low_mV", "glitch_high_mV", "delay_error_ratio",
           "pushout_error_ratio", "glitch_error_mV", "listed"]


def table_rows(rows: list[Row], figures: dict[str, Figures]) -> list[list[str]]:
    out = []
    for row in rows:
        line = [row.net, f"{row.sink.instance}:{row.sink.pin}", row.kind, bench.short(row.driver),
                str(row.nodes_full), "-" if row.nodes_reduced is None else str(row.nodes_reduced),
                f"{row.total * 1e15:.3f}", f"{row.coupling * 1e15:.3f}",
                f"{100 * row.grounded_share:.2f}"]
        measured = figures.get(row.key)
        if measured is None:
            line += [""] * 11 + [row.reason or ""]
        else:
            line += [f"{measured.quiet[edge] * 1e12:.2f}" for edge in EDGES]
            line += [f"{measured.slowdown[edge] * 1e12:.2f}" for edge in EDGES]
            line += [f"{measured.speedup[edge] * 1e12:.2f}" for edge in EDGES]
            line += [f"{measured.glitch[held] * 1e3:.2f}" if measured.glitch else "" for held in HELD_RAILS]
            line += [f"{measured.delay_error:.3f}", f"{measured.pushout_error:.3f}",
                     f"{measured.glitch_error * 1e3:.2f}" if measured.glitch_error is not None else "", ""]
        out.append(line)
    return out


def write_table(path: Path, lines: list[list[str]]) -> None:
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        writer.writerows(lines)


HEADINGS = ["net", "receiver pin", "kind", "driver", "nodes", "reduced", "total fF", "cc fF", "gnd %",
            "quiet rise", "fall", "slowdown rise", "fall", "speedup rise", "fall", "glitch low", "high",
            "delay err", "push-out err", "glitch err"]


def print_table(lines: list[list[str]]) -> None:
    """The table of measured victims, then the listed ones with their reasons."""
    measured = [line for line in lines if not line[-1]]
    listed = [line for line in lines if line[-1]]
    widths = [max(len(heading), *(len(line[k]) for line in lines)) for k, heading in enumerate(HEADINGS)]
    print("  " + " ".join(f"{heading:<{widths[k]}}" for k, heading in enumerate(HEADINGS)).rstrip())
    for line in measured:
        print("  " + " ".join(f"{line[k]:<{widths[k]}}" for k in range(len(HEADINGS))).rstrip())
    if listed:
        print("  listed with a reason:")
    for line in listed:
        print("  " + " ".join(f"{line[k]:<{widths[k]}}" for k in range(9)) + "  " + line[-1])


def measurable(network: RCNetwork, cells: dict[str, str], netlist: Path, built: tuple[str, ...]) -> bool:
    routed = routed_nets(network)
    return any(reason_of(network, net, cell, sink, cells, built, routed) is None
               for net, cell, _, sink in every_victim(network, cells, netlist))


def run_block(setting: Setting | None, corner: str, full: RCNetwork, reduced: RCNetwork | None,
              cells: dict[str, str], netlist: Path, built: tuple[str, ...], monte_carlo: bool, trials: int | None,
              expected: set[tuple[str, str]], progress=None) -> Path:
    """Measure every victim of a user's block, write its table and its own pending list, and check that every
    victim has a row or a reason. A block that was not reduced, since none of its victims can be measured, gets its
    table of reasons alone."""
    rows = victim_rows(full, reduced, cells, netlist, built)
    listed = [row for row in rows if row.reason is not None]
    if reduced is None and len(listed) != len(rows):
        raise CoverageError(f"{netlist}: {len(rows) - len(listed)} victims can be measured, but the block was not "
                            f"reduced")
    pool = f"; pool of {setting.workers}" if setting else ""
    print(f"{len(rows)} victims at {corner}: {len(rows) - len(listed)} measured, {len(listed)} listed with a reason"
          f"{pool}")
    results, _ = measure_rows(setting, rows, full, reduced, monte_carlo, trials, progress) if reduced else ([], {})
    covered(rows, results, expected)
    figures = {result.victim.key: figures_of(result) for result in results}

    lines = table_rows(rows, figures)
    folder = blocks.BUILD / corner
    table = folder / "victims.csv"
    write_table(table, lines)
    print_table(lines)
    found = misses(rows, figures, corner)
    pending = folder / "pending"
    write_pending(pending, found, blocks.TOP)
    print(f"  every victim has a measured row or a reason; table written to {pdk.shown(table)}")
    if found:
        print(f"  {len(found)} victims whose reduced model misses, listed in {pdk.shown(pending)}:")
        for key, reason in found:
            print(f"    {key}  {reason}")
    else:
        print(f"  no reduced model misses a bound on its unseen alignments ({pdk.shown(pending)} holds no row)")
    return table

