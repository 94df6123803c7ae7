from __future__ import annotations

import sys
import time
from dataclasses import dataclass

from isocross.analysis import analyses, fit, results, sweep
from isocross.analysis.analyses import EDGES, FAMILIES, HELD_RAILS, error_ratio, relative_error_pct, worst_pushout
from isocross.analysis.measure import (MONTE_CARLO_CORNERS, Setting, VictimResult, batch_job, block_networks,
                                       calibrate, emit, make_victim, measure_victims, prepare, run_pool, victims_of)
from isocross.benches import checks, sense, sense_rc
from isocross.benches.report import plural
from isocross.block import block as blocks
from isocross.extraction.rc import load_network
from isocross.extraction.victims import GLITCH_DATA_PINS, pin_class
from isocross.kit import pdk
from isocross.kit.cells import driver_of
from isocross.kit.liberty import kit_liberty
from isocross.reduction import reduce
from isocross.reduction.spef import pin_directions, read_spef, write_spef
from isocross.spice.clusters import make_cluster
from isocross.spice.decks import ClusterDeck
from isocross.sta import sta

PS = 1e12

# receiver cell of each bench
BENCHES = {
    "xt_dfxtp_1": "sky130_fd_sc_hd__dfxtp_1",
    "xt_dlxtp_1": "sky130_fd_sc_hd__dlxtp_1",
    "xt_dlclkp_2": "sky130_fd_sc_hd__dlclkp_2",
}

# benches that start no ngspice process
NO_SIMULATION = ("sense_rc",)


@dataclass(frozen=True)
class Point:
    value: float
    where: str


def greatest(points: list[Point], what: str) -> Point:
    """The point of largest value; the first of equal ones."""
    if not points:
        raise analyses.AnalysisError(f"no {what} to take the greatest of")
    best = points[0]
    for point in points[1:]:
        if point.value > best.value:
            best = point
    return best


def short(cell: str) -> str:
    return cell.removeprefix(pdk.LIBRARY + "__")


def unseen_points(results: list[VictimResult]) -> tuple[list[Point], list[Point]]:
    """Error ratios of stage delay and of push-out, reduced against full, per unseen trial and edge."""
    delays, pushouts = [], []
    for result in results:
        for family in FAMILIES:
            reduced, full = result.unseen_reduced[family], result.unseen_full[family]
            if len(reduced) != len(full) or not reduced:
                raise analyses.AnalysisError(f"{result.victim.label} {family}: {len(reduced)} reduced and "
                                             f"{len(full)} full unseen trials")
            for index, (r, f) in enumerate(zip(reduced, full)):
                for edge in EDGES:
                    where = f"{result.victim.label} {family} unseen trial {index} victim {edge}"
                    delays.append(Point(error_ratio(r.delay[edge], f.delay[edge]), where))
                    pushouts.append(Point(error_ratio(r.pushout[edge], f.pushout[edge]), where))
    return delays, pushouts


def glitch_points(measured: list[VictimResult]) -> list[Point]:
    """Glitch peak errors of the reduced model against the full one, in volts, per unseen trial and held rail."""
    points = []
    for result in measured:
        if not result.victim.glitch:
            continue
        reduced, full = result.unseen_glitch_reduced, result.unseen_glitch_full
        if len(reduced) != len(full) or not reduced:
            raise analyses.AnalysisError(f"{result.victim.label}: {len(reduced)} reduced and {len(full)} full unseen "
                                         f"glitch trials")
        for index, (r, f) in enumerate(zip(reduced, full)):
            for held in HELD_RAILS:
                points.append(Point(abs(r.peak[held] - f.peak[held]),
                                    f"{result.victim.label} glitch unseen trial {index} held {held}"))
    if not points:
        raise analyses.AnalysisError("no victim of the bench has a glitch analysis")
    return points


def worst_glitch(glitches: list[analyses.GlitchFigures], held: str) -> float:
    """The peak of largest magnitude; the first of equal ones."""
    if not glitches:
        raise analyses.AnalysisError(f"no glitch held {held} to take the worst of")
    worst = glitches[0].peak[held]
    for glitch in glitches[1:]:
        if abs(glitch.peak[held]) > abs(worst):
            worst = glitch.peak[held]
    return worst


def topk_ranks(result: VictimResult) -> dict[str, float]:
    """Rank of the sampled worst slowdown of the sweep's analysis among the sweep's values, per victim edge."""
    if not result.strongest or not result.sweep:
        raise analyses.AnalysisError(f"{result.victim.label}: {len(result.strongest)} sampled and "
                                     f"{len(result.sweep)} swept trials")
    swept = {edge: [trial.pushout[edge] for trial in result.sweep] for edge in EDGES}
    return sweep.rank_by_edge(sampled_worst(result), swept)


def sampled_worst(result: VictimResult) -> dict[str, float]:
    """Worst slowdown of the sweep's analysis over its Monte Carlo trials, per victim edge."""
    return {edge: worst_pushout("slowdown", [trial.pushout[edge] for trial in result.strongest]) for edge in EDGES}


def worst_trials(result: VictimResult) -> dict[tuple[str, str], analyses.TrialFigures]:
    """Trial of the worst slowdown and speedup of each edge, over the Monte Carlo trials where they ran; the
    first of equal ones."""
    trials = result.monte_carlo or result.unseen_reduced
    worst = {}
    for family in FAMILIES:
        for edge in EDGES:
            value = worst_pushout(family, [trial.pushout[edge] for trial in trials[family]])
            worst[(family, edge)] = next(trial for trial in trials[family] if trial.pushout[edge] == value)
    return worst


def worst_pushouts(result: VictimResult) -> dict[tuple[str, str], float]:
    return {key: trial.pushout[key[1]] for key, trial in worst_trials(result).items()}


def trial_lists(result: VictimResult) -> dict[tuple[str, str], list[analyses.TrialFigures]]:
    """Delay trials of each model by list, the reduced model's unseen ones at the head of its Monte Carlo ones."""
    reduced = result.monte_carlo or result.unseen_reduced
    lists = {("reduced", family): reduced[family] for family in FAMILIES}
    lists.update({("full", family): result.unseen_full[family] for family in FAMILIES})
    if result.strongest:
        lists[("reduced", analyses.STRONGEST)] = result.strongest
    if result.sweep:
        lists[("reduced", "sweep")] = result.sweep
    return lists


def crossing_records(result: VictimResult) -> list[results.CrossingRecord]:
    """Sink crossings of every double edge, and of the other model's edge on each unseen trial that has one."""
    lists = trial_lists(result)
    unseen = unseen_trials(result)
    wanted = set()
    for (model, family), trials in lists.items():
        for index, trial in enumerate(trials):
            for edge in trial.double:
                wanted.update((other, family, index, edge) for other in results.MODELS
                              if other == model or (result.victim.net, family, index) in unseen)
    records = []
    for key in lists:
        for model, family, index, edge in sorted((item for item in wanted if item[:2] == key),
                                                 key=lambda item: (item[2], EDGES.index(item[3]))):
            sink = lists[key][index].sink[edge]
            records.append(results.CrossingRecord(result.victim.net, model, family, index, edge, sink.level,
                                                  sink.times, sink.dip))
    return records


def unseen_trials(result: VictimResult) -> set[tuple[str, str, int]]:
    return {(result.victim.net, family, index) for family in FAMILIES
            for index in range(len(result.unseen_full[family]))}


def disagreements(result: VictimResult, records: list[results.CrossingRecord]) -> list[str]:
    """Unseen trial edges on which one model crosses more than once and the other once, with both crossings."""
    return [f"{reduced.victim} unseen {reduced.family} trial {reduced.trial} victim {reduced.edge}: reduced model "
            f"crosses at {results.crossing_text(reduced)}, full model at {results.crossing_text(full)}"
            for reduced, full in results.model_disagreements(records, unseen_trials(result))]


def double_edge_text(record: results.CrossingRecord) -> str:
    return (f"{record.family} trial {record.trial} ({record.model}) victim {record.edge}: sink crosses at "
            f"{results.crossing_text(record)}, dip to {record.dip * 1e3:.0f} mV ({record.depth * 1e3:.0f} mV past "
            f"{record.level * 1e3:.0f} mV)")


def victim_stage(result: VictimResult, cells: dict[str, str]) -> sta.Stage:
    network = result.victim.reduced.network
    driver = network.pins[network.driver_node(network.net_index(result.victim.net))]
    if not driver.instance:
        raise analyses.AnalysisError(f"{result.victim.label} is driven by a port, so no kit table times it")
    cell = driver_of(cells[driver.instance])
    return sta.Stage(driver.instance, cell.input_pin, cell.output_pin, result.victim.sink.instance,
                     result.victim.sink.pin, analyses.VICTIM_SLEW)


def kit_points(results: list[VictimResult], timings: list[sta.StageTiming]) -> list[Point]:
    """Errors of the reduced model's quiet stage delays and sink slews against OpenSTA on the kit tables."""
    by_stage = {}
    for timing in timings:
        by_stage[(timing.stage.sink, timing.stage.sink_pin, timing.sink_edge)] = timing
    points = []
    for result in results:
        for edge in EDGES:
            key = (result.victim.sink.instance, result.victim.sink.pin, edge)
            if key not in by_stage:
                raise analyses.AnalysisError(f"OpenSTA gave no {edge} stage for {result.victim.label}")
            timing = by_stage[key]
            points.append(Point(relative_error_pct(result.quiet_reduced.delay_last[edge], timing.delay),
                                f"{result.victim.label} stage delay {edge}"))
            points.append(Point(relative_error_pct(result.quiet_reduced.slew[edge], timing.sink_slew),
                                f"{result.victim.label} sink slew {edge}"))
    return points


def time_stages(setting: Setting, results: list[VictimResult], cells: dict[str, str]) -> list[sta.StageTiming]:
    block = blocks.BLOCK
    return sta.stage_timing(block / f"{blocks.TOP}.v", kit_liberty(setting.corner),
                            blocks.BUILD / setting.corner / "block.spef", block / f"{blocks.TOP}.sdc", blocks.TOP,
                            [victim_stage(result, cells) for result in results], setting.workdir / "sta")


def report_victim(result: VictimResult, timings: list[sta.StageTiming]) -> None:
    victim = result.victim
    full_nodes, reduced_nodes = victim.nodes()
    cluster = victim.reduced
    quiet, quiet_full = result.quiet_reduced, result.quiet_full
    print(f"victim {victim.label}: {full_nodes} nodes full, {reduced_nodes} reduced; {len(cluster.aggressors)} "
          f"aggressors; grounded coupling {100 * cluster.grounded_share:.2f}% of {cluster.victim_total * 1e15:.2f} fF")
    print(f"  quiet stage delay rise {quiet.delay_last['rise'] * PS:.2f} ps, fall {quiet.delay_last['fall'] * PS:.2f}"
          f" ps (full model {quiet_full.delay_last['rise'] * PS:.2f} and {quiet_full.delay_last['fall'] * PS:.2f}"
          f" ps); sink slew rise {quiet.slew['rise'] * PS:.2f} ps, fall {quiet.slew['fall'] * PS:.2f} ps")
    for timing in timings:
        if (timing.stage.sink, timing.stage.sink_pin) == (victim.sink.instance, victim.sink.pin):
            print(f"  OpenSTA on the kit tables, {timing.sink_edge}: stage delay {timing.delay * PS:.2f} ps, "
                  f"sink slew {timing.sink_slew * PS:.2f} ps")
    worst = worst_trials(result)
    trials = {family: len((result.monte_carlo or result.unseen_reduced)[family]) for family in FAMILIES}
    for family in FAMILIES:
        rise, fall = worst[(family, "rise")], worst[(family, "fall")]
        print(f"  worst {family} push-out rise {rise.pushout['rise'] * PS:.2f} ps against {rise.reference['rise']}, "
              f"fall {fall.pushout['fall'] * PS:.2f} ps against {fall.reference['fall']} over {trials[family]} "
              f"trials")
    if (victim.cell, victim.pin) in GLITCH_DATA_PINS:
        for port, net in sorted(cluster.side_nets.items()):
            farad = victim.side_coupling[port]
            how = "an aggressor of the delay trials" if net in cluster.aggressors else "tied in every trial"
            print(f"  glitch trials hold {port} (net {net}, {how}) where the latch is transparent: "
                  f"{farad * 1e15:.3f} fF ({100 * farad / cluster.victim_total:.2f}%) of coupling to the victim, "
                  f"which no glitch trial switches")
    if result.victim.glitch:
        print(f"  worst glitch held low {worst_glitch(result.glitch, 'low') * 1e3:.2f} mV, held high "
              f"{worst_glitch(result.glitch, 'high') * 1e3:.2f} mV over {len(result.glitch)} trials")
    if result.sweep:
        ranks = topk_ranks(result)
        sampled = sampled_worst(result)
        swept = {edge: max(trial.pushout[edge] for trial in result.sweep) for edge in EDGES}
        print(f"  sweep of {len(result.sweep)} runs, strongest aggressor drawn: sampled worst slowdown rise "
              f"{sampled['rise'] * PS:.2f} ps (rank {ranks['rise']:.2f}%, sweep's worst {swept['rise'] * PS:.2f} ps), "
              f"fall {sampled['fall'] * PS:.2f} ps (rank {ranks['fall']:.2f}%, sweep's worst "
              f"{swept['fall'] * PS:.2f} ps)")
    records = crossing_records(result)
    doubles = [record for record in records if record.double]
    hazard = " (hazards of the block)" if pin_class(victim.cell, victim.pin) in results.HAZARD_KINDS else ""
    print(f"  {plural(len(doubles), 'double edge')}{hazard}" if doubles else "  no double edge")
    for record in doubles:
        print(f"    {double_edge_text(record)}")
    for text in disagreements(result, records):
        print(f"  miss: {text}")


def bench_names() -> list[str]:
    return sorted([*BENCHES, "sense", *NO_SIMULATION])


def bench(name: str, setting: Setting | None = None) -> int:
    if name not in bench_names():
        print(f"unknown bench {name}; benches are {', '.join(bench_names())}", file=sys.stderr)
        return 2
    if name == "sense_rc":
        return sense_rc.bench(setting.corner if setting else None)
    setting = setting or Setting.from_signoff()
    if name == "sense":
        return sense.bench(setting)
    start = time.monotonic()
    monte_carlo = setting.corner in MONTE_CARLO_CORNERS
    measured, models = run_measurement(setting, (BENCHES[name],), monte_carlo)
    timings = time_stages(setting, measured, models.cells)
    print(f"{name} at {setting.corner}: {len(measured)} victims, ngspice pool of {setting.workers}, "
          f"{time.monotonic() - start:.0f} s")
    for result in measured:
        report_victim(result, timings)

    # the results file of an earlier run never stands in for this one
    path = results.results_path(setting.corner, name)
    path.unlink(missing_ok=True)

    kit_errors = kit_points(measured, timings)
    delays, pushouts = unseen_points(measured)
    glitches = glitch_points(measured)
    emit("kit_median_error_pct", checks.median(point.value for point in kit_errors))
    worst = greatest(kit_errors, "kit error")
    print(f"worst kit error {worst.value:.2f}% at {worst.where}")
    for figure, points in (("delay_error_ratio", delays), ("pushout_error_ratio", pushouts)):
        worst = greatest(points, figure)
        emit(figure, worst.value)
        print(f"worst {figure} at {worst.where}")
    worst = greatest(glitches, "glitch error")
    emit("glitch_error_mv", worst.value * 1e3)
    print(f"worst glitch_error_mv at {worst.where}")
    if monte_carlo:
        counts = [len(result.monte_carlo[family]) for result in measured for family in FAMILIES]
        counts += [len(result.glitch) for result in measured if result.victim.glitch]
        counts += [len(result.strongest) for result in measured if result.sweep]
        emit("mc_trials", min(counts))
        ranks = [Point(rank, f"{result.victim.label} slowdown, strongest aggressor drawn, victim {edge}")
                 for result in measured if result.sweep for edge, rank in topk_ranks(result).items()]
        worst = greatest(ranks, "top-k rank")
        emit("topk_rank_pct", worst.value)
        print(f"worst topk_rank_pct at {worst.where}")
    results.write_results(path, bench_results(name, setting.corner, measured))
    print(f"results written to {pdk.shown(path)}")
    return 0


def bench_results(name: str, corner: str, measured: list[VictimResult]) -> results.BenchResults:
    victims, points, crossings = [], [], []
    for result in measured:
        victim = result.victim
        full_nodes, reduced_nodes = victim.nodes()
        worst = worst_trials(result)

        def of(family, part):
            return {edge: getattr(worst[(family, edge)], part)[edge] for edge in EDGES}

        victims.append(results.VictimRecord(
            victim.net, victim.cell, victim.pin, pin_class(victim.cell, victim.pin), full_nodes, reduced_nodes,
            victim.reduced.grounded_share, victim.reduced.victim_total, dict(result.quiet_reduced.delay_last),
            result.quiet_run, of("slowdown", "pushout"), of("speedup", "pushout"), of("slowdown", "reference"),
            of("slowdown", "quiet"), of("speedup", "reference"), of("speedup", "quiet"),
            {held: worst_glitch(result.glitch, held) for held in HELD_RAILS} if victim.glitch else {},
            topk_ranks(result) if result.sweep else {}))
        crossings += crossing_records(result)
        for family in FAMILIES:
            for index, (r, f) in enumerate(zip(result.unseen_reduced[family], result.unseen_full[family])):
                for edge in EDGES:
                    points.append(results.PointRecord(victim.net, "delay", family, index, edge, r.delay[edge],
                                                      f.delay[edge]))
                    points.append(results.PointRecord(victim.net, "pushout", family, index, edge, r.pushout[edge],
                                                      f.pushout[edge]))
        for index, (r, f) in enumerate(zip(result.unseen_glitch_reduced, result.unseen_glitch_full)):
            for held in HELD_RAILS:
                points.append(results.PointRecord(victim.net, "glitch", analyses.GLITCH, index, held, r.peak[held],
                                                  f.peak[held]))
    return results.BenchResults(name, corner, tuple(victims), tuple(points), tuple(crossings))


def run_measurement(setting: Setting, cells: tuple[str, ...], monte_carlo: bool, progress=None,
                    trials: int | None = None):
    full, reduced = block_networks(setting.corner)
    victims = victims_of(cells, full, reduced)
    models = prepare(setting, victims)
    calibrate(models)
    return measure_victims(models, monte_carlo, progress, trials), models


# threshold fit

def fit_corner(setting: Setting, cells: tuple[str, ...], keep_nets: tuple[str, ...], run: str,
               progress=None, sample: list | None = None) -> fit.Fitted:
    """Fit the node elimination threshold on the training alignments of the sample victims of the cells, or on the
    given sample of (net, cell, pin, sink)."""
    full_path = blocks.BUILD / setting.corner / "network.npz"
    if not full_path.is_file():
        raise FileNotFoundError(f"{full_path} is missing; run isocross extract --corner {setting.corner}")
    full = load_network(full_path)
    folder = setting.workdir

    reduced_models = {}
    for tau in fit.CANDIDATES_PS:
        network = reduce.reduce_network(full, tau * 1e-12, keep_nets)
        spef = folder / f"tau_{tau:g}ps.spef"
        directions, ports = pin_directions(network)
        write_spef(network, spef, blocks.TOP, directions, ports)
        reduced_models[tau] = (read_spef(spef), len(network.node_names))

    if sample is None:
        victims = victims_of(cells, full, full)
    else:
        victims = [make_victim(net, cell, pin, sink, full, full) for net, cell, pin, sink in sample]
    models = prepare(setting, victims)
    calibrate(models, "full")
    jobs = []
    plans = {}
    for victim in victims:
        drawn = len(models.full[victim.key].drawn)
        plans[victim.key] = [(family, alignment) for family in FAMILIES
                             for alignment in analyses.training_alignments(drawn)]
        jobs.append(((victim.key, "full"), batch_job(models.full[victim.key], models.frames[victim.key],
                                                     plans[victim.key], folder / victim.tag / "full")))
    full_deck = models.full[victims[0].key]
    for tau, (network, _) in reduced_models.items():
        for victim in victims:
            cluster = make_cluster(network, victim.net, victim.sink)
            deck = ClusterDeck(cluster, models.cells, models.netlist, setting.header, setting.vdd, setting.corner,
                               f"tau {tau:g} ps", full_deck.pin_loads)
            jobs.append(((victim.key, tau), batch_job(deck, models.frames[victim.key], plans[victim.key],
                                                      folder / victim.tag / f"tau_{tau:g}ps")))
    batches = run_pool(jobs, setting.workers, progress)

    candidates = []
    for tau, (_, nodes) in reduced_models.items():
        delay_pairs, pushout_pairs = [], []
        for victim in victims:
            ours, theirs = batches[(victim.key, tau)], batches[(victim.key, "full")]
            for edge in EDGES:
                delay_pairs.append((ours.quiet.delay_last[edge], theirs.quiet.delay_last[edge]))
            for r, f in zip(ours.trials, theirs.trials):
                for edge in EDGES:
                    delay_pairs.append((r.delay[edge], f.delay[edge]))
                    pushout_pairs.append((r.pushout[edge], f.pushout[edge]))
        candidates.append(fit.Candidate(tau, nodes, fit.max_ratio(delay_pairs), fit.max_ratio(pushout_pairs)))
    chosen = fit.choose(candidates)
    return fit.Fitted(setting.corner, chosen.tau_ps, tuple(keep_nets), run, tuple(v.net for v in victims),
                      fit.fingerprint(full), tuple(candidates))


def built_cells() -> tuple[str, ...]:
    return tuple(BENCHES.values())
