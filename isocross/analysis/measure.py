from __future__ import annotations

import csv
import hashlib
import os
import re
from collections.abc import Callable
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from isocross.analysis import analyses, sweep
from isocross.analysis.analyses import Alignment, Batch, Frame, GlitchFigures, TrialFigures
from isocross.block import block as blocks
from isocross.block.block import instance_cells
from isocross.extraction.rc import Pin, RCNetwork, load_network
from isocross.extraction.victims import has_glitch, sample_victims
from isocross.kit import pdk
from isocross.reduction.spef import read_spef
from isocross.spice.clusters import Cluster, make_cluster
from isocross.spice.decks import ClusterDeck, pin_loads_of
from isocross.spice.pins import measure_pin_caps

MONTE_CARLO_CORNERS = ("tt_025C_1v80",)


class MeasureSetupError(RuntimeError):
    pass


def cores() -> int:
    return len(os.sched_getaffinity(0))


@dataclass(frozen=True)
class Setting:
    """Where a measurement runs: corner, model header, cell netlists, folder and pool size."""

    corner: str
    vdd: float
    header: Path
    netlist: Path | None
    workdir: Path
    workers: int

    @classmethod
    def from_signoff(cls) -> "Setting":
        needed = ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
        missing = [name for name in needed if not os.environ.get(name)]
        if missing:
            raise MeasureSetupError(f"{missing[0]} is not set; a bench runs under signoff")
        corner = os.environ["SIGNOFF_CORNER"]
        _, vdd, _ = pdk.corner(corner)
        try:
            given = float(os.environ["SIGNOFF_VDD"])
        except ValueError:
            raise MeasureSetupError(f"SIGNOFF_VDD is {os.environ['SIGNOFF_VDD']!r}, not a number") from None
        if not abs(given - vdd) <= 1e-6:
            raise MeasureSetupError(f"SIGNOFF_VDD is {given:g} V, the kit's corner {corner} is {vdd:g} V")
        header = Path(os.environ["SIGNOFF_HEADER"])
        if not header.is_file():
            raise MeasureSetupError(f"SIGNOFF_HEADER {header} is not a file")

        # nproc reads 1 inside a bench; the bench processes that signoff runs at once share the ngspice slots of
        # every core in the affinity mask, so each may start as many threads as there are cores
        workers = cores()
        return cls(corner, vdd, header, Path(os.environ["SIGNOFF_NETLIST"]), Path(os.environ["SIGNOFF_DIR"]),
                   workers)

    @classmethod
    def local(cls, corner: str, workdir: Path) -> "Setting":
        process, vdd, temp = pdk.corner(corner)
        workdir = Path(workdir)
        workdir.mkdir(parents=True, exist_ok=True)
        header = workdir / "header.spice"
        header.write_text(pdk.corner_header(process, temp))
        return cls(corner, vdd, header, None, workdir, cores())

    def cell_netlist(self, cells) -> Path:
        # inside a bench pdk.cell_netlist takes $SIGNOFF_NETLIST and checks that it holds the cells
        return pdk.cell_netlist(cells, self.workdir / "cells.spice")


@dataclass
class Victim:
    net: str
    cell: str
    pin: str
    sink: Pin
    reduced: Cluster
    full: Cluster
    # coupling of each side input's net to the victim, by sink pin
    side_coupling: dict[str, float] = field(default_factory=dict)

    @property
    def label(self) -> str:
        return f"{self.net} {self.cell.removeprefix(pdk.LIBRARY + '__')}:{self.pin}"

    @property
    def key(self) -> str:
        """Net and receiver pin, which name a victim of a user's block, where one net can end on many pins."""
        return f"{self.net} {self.sink.instance}:{self.pin}"

    @property
    def tag(self) -> str:
        """Folder name of the victim. Names that differ only in the characters a folder name drops (a[0] and a_0_)
        keep apart by the hash of the key."""
        plain = re.sub(r"_+", "_", re.sub(r"[^A-Za-z0-9_.]", "_", f"{self.net}_{self.sink.instance}_{self.pin}"))
        return f"{plain.strip('_')}-{hashlib.sha1(self.key.encode()).hexdigest()[:6]}"

    @property
    def glitch(self) -> bool:
        return has_glitch(self.cell, self.pin)

    def nodes(self) -> tuple[int, int]:
        def count(cluster):
            return int((cluster.network.node_net == cluster.network.net_index(self.net)).sum())
        return count(self.full), count(self.reduced)


@dataclass
class Models:
    """Decks and frames of the victims, with the pool that runs them."""

    setting: Setting
    victims: list[Victim]
    cells: dict[str, str]
    netlist: Path
    reduced: dict[str, ClusterDeck] = field(default_factory=dict)
    full: dict[str, ClusterDeck] = field(default_factory=dict)
    frames: dict[str, Frame] = field(default_factory=dict)


def block_networks(corner: str) -> tuple[RCNetwork, RCNetwork]:
    """The full extracted network, and the reduced one as read back from the block's SPEF."""
    folder = blocks.BUILD / corner
    full_path, spef = folder / "network.npz", folder / "block.spef"
    for path, command in ((full_path, "isocross extract"), (spef, "isocross reduce")):
        if not path.is_file():
            raise MeasureSetupError(f"{path} is missing; run {command} --corner {corner}")
    return load_network(full_path), read_spef(spef)


def make_victim(net: str, cell: str, pin: str, sink: Pin, full: RCNetwork, reduced: RCNetwork) -> Victim:
    cluster = make_cluster(reduced, net, sink)
    coupling = reduced.coupling_of(reduced.net_index(net))
    side = {port: coupling.get(reduced.net_index(side_net), 0.0) for port, side_net in cluster.side_nets.items()}
    return Victim(net, cell, pin, sink, cluster, make_cluster(full, net, sink), side)


def victims_of(cells: tuple[str, ...], full: RCNetwork, reduced: RCNetwork) -> list[Victim]:
    found = [make_victim(net, cell, pin, sink, full, reduced) for net, cell, pin, sink in sample_victims(full)
             if cell in cells]
    if not found:
        raise MeasureSetupError(f"no sample victim on {', '.join(cells)}")
    return found


def clusters_cells(clusters: list[Cluster], cells: dict[str, str]) -> list[str]:
    used = set()
    for cluster in clusters:
        for pin in cluster.network.pins.values():
            if pin.instance:
                if pin.instance not in cells:
                    raise MeasureSetupError(f"instance {pin.instance} is not in the block netlist")
                used.add(cells[pin.instance])
    return sorted(used)


def run_pool(jobs: list[tuple[str, Callable]], workers: int, progress=None) -> dict:
    """Run named jobs in a pool of threads, each waiting on one ngspice process."""
    names = [name for name, _ in jobs]
    repeated = sorted({str(name) for name in names if names.count(name) > 1})
    if repeated:
        raise MeasureSetupError(f"job {repeated[0]} is given twice")
    results = {}
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {name: pool.submit(job) for name, job in jobs}
        try:
            for done, (name, future) in enumerate(futures.items(), 1):
                results[name] = future.result()
                if progress:
                    progress(done, len(futures), name)
        except BaseException:
            # batches not started yet are dropped, so a failure ends the run soon
            for future in futures.values():
                future.cancel()
            raise
    return results


def prepare(setting: Setting, victims: list[Victim]) -> Models:
    cells = instance_cells(blocks.BLOCK / f"{blocks.TOP}.v")
    clusters = [v.full for v in victims] + [v.reduced for v in victims]
    netlist = setting.cell_netlist(clusters_cells(clusters, cells))

    # every instance input pin of the clusters, since all but the receiving one are loads
    loads = sorted({(cells[pin.instance], pin.pin) for cluster in clusters for pin in cluster.network.pins.values()
                    if pin.instance and pin.direction == "I"})
    pin_loads = pin_loads_of(measure_pin_caps(loads, setting.header, netlist, setting.vdd,
                                              setting.workdir / "pins"))
    models = Models(setting, victims, cells, netlist)
    for victim in victims:
        for model, cluster, decks in (("reduced", victim.reduced, models.reduced), ("full", victim.full, models.full)):
            decks[victim.key] = ClusterDeck(cluster, cells, netlist, setting.header, setting.vdd, setting.corner,
                                            model, pin_loads)
    return models


def calibrate(models: Models, model: str = "reduced", progress=None) -> None:
    """Frames from the quiet runs of each victim's reduced model (full model in the fit)."""
    decks = models.reduced if model == "reduced" else models.full
    jobs = [(victim.key, lambda victim=victim: analyses.calibrate(
        decks[victim.key], models.setting.workdir / victim.tag / "calibrate")) for victim in models.victims]
    calibrations = run_pool(jobs, models.setting.workers, progress)
    for victim in models.victims:
        models.frames[victim.key] = analyses.lay_out(calibrations[victim.key], decks[victim.key].thresholds)


def emit(name: str, value: float) -> None:
    """A figure as signoff reads it from a bench."""
    print(f"{name} = {value:.6g}", flush=True)


def write_figures(batch: Batch, path: Path) -> None:
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["trial", "family", "edge", "delay_ps", "pushout_ps", "reference", "sink_crossings_ps",
                         "dip_mv"])
        for levels, quiet in batch.quiets.items():
            for edge in analyses.EDGES:
                writer.writerow([analyses.quiet_name(levels), "", edge, f"{quiet.delay_last[edge] * 1e12:.4f}", "", "",
                                 "", ""])
        for trial in batch.trials:
            for edge in analyses.EDGES:
                double = trial.double.get(edge)
                crossings = " ".join(f"{time * 1e12:.2f}" for time in double.times) if double else ""
                writer.writerow([trial.name, trial.family, edge, f"{trial.delay[edge] * 1e12:.4f}",
                                 f"{trial.pushout[edge] * 1e12:.4f}", trial.reference[edge], crossings,
                                 f"{double.dip * 1e3:.1f}" if double else ""])
    if batch.glitches:
        with open(path.with_name("glitch.csv"), "w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(["trial", "held", "peak_mv"])
            for glitch in batch.glitches:
                for held in analyses.HELD_RAILS:
                    writer.writerow([glitch.name, held, f"{glitch.peak[held] * 1e3:.4f}"])


def batch_job(deck: ClusterDeck, frame: Frame, plan: list[tuple[str, Alignment]], folder: Path):
    def job() -> Batch:
        batch = analyses.run_trials(deck, frame, plan, folder)
        write_figures(batch, folder / "figures.csv")
        return batch
    return job


@dataclass
class VictimResult:
    victim: Victim
    quiet_reduced: analyses.Quiet
    quiet_full: analyses.Quiet
    monte_carlo: dict[str, list[TrialFigures]]
    unseen_reduced: dict[str, list[TrialFigures]]
    unseen_full: dict[str, list[TrialFigures]]
    glitch: list[GlitchFigures] = field(default_factory=list)
    unseen_glitch_reduced: list[GlitchFigures] = field(default_factory=list)
    unseen_glitch_full: list[GlitchFigures] = field(default_factory=list)
    strongest: list[TrialFigures] = field(default_factory=list)
    sweep: list[TrialFigures] = field(default_factory=list)
    # quiet trial of quiet_reduced and quiet_full
    quiet_run: str = "quiet"


def sweep_plan(frame: Frame, drawn: int) -> list[tuple[str, Alignment]]:
    """The sweep's grid over the strongest aggressor's box, every other drawn aggressor following it."""
    if drawn == 0:
        raise MeasureSetupError("a victim with no drawn aggressor has no alignment to sweep")
    grid = sweep.sweep_grid([window.width for window in frame.windows[0]], analyses.SLEW_RANGE)
    return [(analyses.STRONGEST, analyses.strongest_alignment((share, share), slew, drawn))
            for share, slew in grid.points()]


def sweep_victims(victims: list[Victim]) -> set[str]:
    """Keys of the victims that get the sweep: the first of each receiver cell."""
    chosen = {}
    for victim in victims:
        chosen.setdefault(victim.cell, victim.key)
    return set(chosen.values())


def measure_victims(models: Models, monte_carlo: bool, progress=None, trials: int | None = None) -> list[VictimResult]:
    """Monte Carlo on the reduced model, and reduced against full on unseen alignments.

    With Monte Carlo the glitch analyses and the sweep's analysis run too, with the sweep itself on the first victim
    of each cell. Every analysis of one victim and model runs in one ngspice process, so the models load once.
    A count of trials below the Monte Carlo count draws that many a family, the first eight unseen, and runs no
    sweep, whose rank needs the whole count. Without Monte Carlo it changes nothing."""
    corner = models.setting.corner
    jobs = []
    full_count = analyses.monte_carlo_trials()
    if trials is not None and not 1 <= trials <= full_count:
        raise MeasureSetupError(f"{trials} trials a family is outside 1 to {full_count}")
    mc_trials = full_count if trials is None else trials
    count = min(analyses.UNSEEN_TRIALS, mc_trials) if monte_carlo else analyses.UNSEEN_TRIALS
    swept = sweep_victims(models.victims) if mc_trials == full_count else set()
    for victim in models.victims:
        reduced, full = models.reduced[victim.key], models.full[victim.key]
        frame = models.frames[victim.key]
        folder = models.setting.workdir / victim.tag
        drawn = len(reduced.drawn)
        if len(full.drawn) != drawn:
            raise MeasureSetupError(f"{victim.label}: the reduced model draws {drawn} aggressors, the full "
                                    f"{len(full.drawn)}")
        names = {family: (victim.net, victim.pin, family, corner)
                 for family in (*analyses.FAMILIES, analyses.GLITCH, analyses.STRONGEST)}
        if monte_carlo:
            # the first eight Monte Carlo trials of each family are the unseen ones
            draws = {family: analyses.draw_alignments(mc_trials, drawn, names[family], analyses.MONTE_CARLO)
                     for family in analyses.FAMILIES}
            if victim.glitch:
                draws[analyses.GLITCH] = analyses.draw_glitch_alignments(mc_trials, drawn, names[analyses.GLITCH],
                                                                         analyses.MONTE_CARLO)
            plan = [(family, alignment) for family, alignments in draws.items() for alignment in alignments]
            unseen = [(family, alignment) for family, alignments in draws.items() for alignment in alignments[:count]]
            if victim.key in swept:
                strongest = analyses.draw_strongest_alignments(mc_trials, drawn, names[analyses.STRONGEST],
                                                               analyses.MONTE_CARLO)
                plan += [(analyses.STRONGEST, alignment) for alignment in strongest] + sweep_plan(frame, drawn)
        else:
            unseen = [(family, alignment) for family in analyses.FAMILIES
                      for alignment in analyses.draw_alignments(count, drawn, names[family], analyses.UNSEEN)]
            if victim.glitch:
                unseen += [(analyses.GLITCH, alignment) for alignment in
                           analyses.draw_glitch_alignments(count, drawn, names[analyses.GLITCH], analyses.UNSEEN)]
            plan = unseen
        jobs.append((f"{victim.key} full", batch_job(full, frame, unseen, folder / "full")))
        jobs.append((f"{victim.key} reduced", batch_job(reduced, frame, plan, folder / "reduced")))

    batches = run_pool(jobs, models.setting.workers, progress)
    results = []
    for victim in models.victims:
        full, reduced = batches[f"{victim.key} full"], batches[f"{victim.key} reduced"]
        unseen_full = {family: full.family(family) for family in analyses.FAMILIES}
        runs = {family: reduced.family(family) for family in analyses.FAMILIES}
        glitch = list(reduced.glitches)
        if monte_carlo:
            strongest = reduced.family(analyses.STRONGEST)
            results.append(VictimResult(
                victim, reduced.quiet, full.quiet, runs, {family: runs[family][:count] for family in analyses.FAMILIES},
                unseen_full, glitch, glitch[:count], list(full.glitches), strongest[:mc_trials], strongest[mc_trials:],
                analyses.quiet_name(reduced.quiet_levels)))
        else:
            results.append(VictimResult(victim, reduced.quiet, full.quiet, {}, runs, unseen_full, glitch, glitch,
                                        list(full.glitches), quiet_run=analyses.quiet_name(reduced.quiet_levels)))
    return results
