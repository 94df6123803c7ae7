from __future__ import annotations

import math
import time
from dataclasses import dataclass

import numpy as np

from isocross.analysis import analyses
from isocross.analysis.analyses import Alignment, EDGES
from isocross.analysis.measure import (Models, Setting, Victim, block_networks, calibrate, emit, prepare, run_pool,
                                       victims_of)
from isocross.spice import lumped
from isocross.spice.decks import ClusterDeck

PS = 1e12
FF = 1e15

# victim of the push-out hand check
SENSE_VICTIM = ("sky130_fd_sc_hd__dfxtp_1", "CLK")

# every drawn aggressor at the same share of its windows, at the victim's slew
GRID = tuple(float(share) for share in np.linspace(0.0, 1.0, 17))


class SenseError(RuntimeError):
    pass


@dataclass(frozen=True)
class PushoutPoint:
    share: float
    edge: str
    reduced: float
    lumped: float

    @property
    def ratio(self) -> float:
        return self.reduced / self.lumped


def lumped_point(pushouts: dict[str, dict[str, float]]) -> tuple[int, str]:
    """Grid point and edge of the largest lumped push-out; the first of equal ones."""
    best = None
    for index in range(len(GRID)):
        for edge in EDGES:
            value = pushouts[f"t{index}"][edge]
            if not math.isfinite(value):
                raise SenseError(f"lumped push-out at grid point {index}, victim {edge}, is {value!r}")
            if best is None or value > best[0]:
                best = (value, index, edge)
    if best is None or not best[0] > 0:
        raise SenseError("the lumped model gives no positive slowdown push-out on the grid")
    return best[1], best[2]


@dataclass(frozen=True)
class GlitchPoint:
    share: float
    held: str
    reduced: float
    lumped: float

    @property
    def ratio(self) -> float:
        return self.reduced / self.lumped


def glitch_point_of(peaks: dict[str, dict[str, float]]) -> tuple[int, str]:
    """Grid point and held rail of the lumped peak of largest magnitude; the first of equal ones."""
    best = None
    for index in range(len(GRID)):
        for held in analyses.HELD_RAILS:
            value = peaks[f"t{index}"][held]
            if not math.isfinite(value):
                raise SenseError(f"lumped glitch peak at grid point {index}, held {held}, is {value!r}")
            if best is None or abs(value) > best[0]:
                best = (abs(value), index, held)
    if best is None or not best[0] > 0:
        raise SenseError("the lumped model gives no glitch on the grid")
    return best[1], best[2]


def lumped_stimuli(frame: analyses.Frame, drawn: list[str], aggressors: tuple[lumped.LumpedNet, ...]):
    """The quiet run and the grid, each lumped aggressor driven at the input times of the reduced deck: a drawn
    one where its coupling node crosses at the grid's share of its windows, any other with the strongest."""
    index = {name: k for k, name in enumerate(drawn)}
    quiet = lumped.Stimulus("quiet", frame.victim_start, analyses.VICTIM_SLEW)
    grid = []
    for point, share in enumerate(GRID):
        inputs = []
        for net in aggressors:
            k = index.get(net.name, 0)
            crossings = tuple(window.at(share) for window in frame.windows[k])
            inputs.append(analyses.input_crossings(frame.delay(k), "slowdown", crossings, analyses.VICTIM_SLEW))
        grid.append(lumped.Stimulus(f"t{point}", frame.victim_start, analyses.VICTIM_SLEW, tuple(inputs),
                                    (analyses.VICTIM_SLEW,) * len(aggressors)))
    return quiet, grid


def glitch_alignment(share: float, drawn: int) -> Alignment:
    """The strongest aggressor at its fixed crossing, every other drawn one at `share` of its windows."""
    return Alignment(tuple((0.5, 0.5) if k == 0 else (share, share) for k in range(drawn)),
                     (analyses.VICTIM_SLEW,) * drawn)


def glitch_stimuli(frame: analyses.Frame, drawn: list[str], aggressors: tuple[lumped.LumpedNet, ...]):
    """The glitch grid, each lumped aggressor driven at the input times of the reduced deck."""
    glitch = frame.glitch
    index = {name: k for k, name in enumerate(drawn)}
    grid = []
    for point, share in enumerate(GRID):
        inputs = []
        for net in aggressors:
            k = index.get(net.name, 0)
            at = 0.5 if k == 0 else share
            crossings = tuple(window.at(at) for window in glitch.windows[k])
            inputs.append(analyses.input_crossings(frame.delay(k), analyses.GLITCH, crossings, analyses.VICTIM_SLEW))
        grid.append(lumped.Stimulus(f"t{point}", (glitch.victim_start, lumped.HOLD), analyses.VICTIM_SLEW,
                                    tuple(inputs), (analyses.VICTIM_SLEW,) * len(aggressors)))
    return grid


@dataclass
class SenseSetup:
    """The sense victim with its reduced deck and frame, and its lumped cluster."""

    victim: Victim
    models: Models
    deck: ClusterDeck
    frame: analyses.Frame
    cluster: lumped.LumpedCluster


def sense_setup(setting: Setting) -> SenseSetup:
    full, reduced = block_networks(setting.corner)
    cell, pin = SENSE_VICTIM
    found = [victim for victim in victims_of((cell,), full, reduced) if victim.pin == pin]
    if len(found) != 1:
        raise SenseError(f"{len(found)} sample victims on {cell} pin {pin}")
    victim = found[0]
    models = prepare(setting, [victim])
    calibrate(models)
    deck = models.reduced[victim.key]
    cluster = lumped.lumped_cluster(full, victim.net, victim.sink, victim.full.aggressors, models.cells,
                                    deck.pin_loads)
    return SenseSetup(victim, models, deck, models.frames[victim.key], cluster)


def print_cluster(setup: SenseSetup) -> None:
    cluster = setup.cluster
    print(f"lumped {setup.victim.label}: wire {cluster.victim.resistance:.1f} ohm, ground "
          f"{cluster.victim.ground * FF:.3f} fF, pin loads {cluster.victim.loads * FF:.3f} fF")
    for net, farad in zip(cluster.aggressors, cluster.coupling):
        print(f"  aggressor {net.name}: coupling {farad * FF:.3f} fF, wire {net.resistance:.1f} ohm, ground "
              f"{net.ground * FF:.3f} fF, pin loads {net.loads * FF:.3f} fF")


def sense_points(setting: Setting) -> tuple[PushoutPoint, GlitchPoint]:
    """Slowdown push-out and glitch peak of the sense victim's reduced model against the lumped second
    simulation."""
    setup = sense_setup(setting)
    deck, frame, cluster = setup.deck, setup.frame, setup.cluster
    models = setup.models
    delay_deck = lumped.LumpedDeck(cluster, "slowdown", models.netlist, setting.header, setting.vdd,
                                   setting.corner, deck.thresholds)
    glitch_deck = lumped.LumpedDeck(cluster, analyses.GLITCH, models.netlist, setting.header, setting.vdd,
                                    setting.corner, deck.thresholds)
    quiet, grid = lumped_stimuli(frame, deck.drawn, cluster.aggressors)
    glitch_grid = glitch_stimuli(frame, deck.drawn, cluster.aggressors)
    drawn = len(deck.drawn)
    plan = [("slowdown", Alignment(((share, share),) * drawn, (analyses.VICTIM_SLEW,) * drawn)) for share in GRID]
    glitch_plan = [(analyses.GLITCH, glitch_alignment(share, drawn)) for share in GRID]
    folder = setting.workdir / setup.victim.tag
    jobs = [("reduced", lambda: analyses.run_trials(deck, frame, plan, folder / "reduced")),
            ("lumped", lambda: lumped.run_lumped(delay_deck, quiet, grid, analyses.DELAY_STEP, frame.stop,
                                                 folder / "lumped")),
            ("reduced glitch", lambda: analyses.run_trials(deck, frame, glitch_plan, folder / "reduced_glitch")),
            ("lumped glitch", lambda: lumped.run_lumped_glitch(glitch_deck, glitch_grid, analyses.GLITCH_STEP,
                                                               frame.glitch.stop, frame.glitch.regions,
                                                               folder / "lumped_glitch"))]
    runs = run_pool(jobs, setting.workers)
    batch, second = runs["reduced"], runs["lumped"]

    print_cluster(setup)
    reference = batch.opening("slowdown")
    print(f"  slowdown quiet reference rise {second.quiet['rise'] * PS:.2f} ps, fall {second.quiet['fall'] * PS:.2f} ps "
          f"(reduced model {reference['rise'] * PS:.2f} and {reference['fall'] * PS:.2f} ps), aggressors held at "
          f"their levels as each edge's region opens")
    point, edge = lumped_point(second.pushout)
    trial = batch.trials[point]
    pushout = PushoutPoint(GRID[point], edge, trial.pushout[edge], second.pushout[f"t{point}"][edge])
    print(f"  largest lumped slowdown push-out {pushout.lumped * PS:.2f} ps at share {pushout.share:g}, victim {edge}; "
          f"reduced model {pushout.reduced * PS:.2f} ps there, against {trial.reference[edge]} at "
          f"{trial.quiet[edge] * PS:.2f} ps")

    peaks = runs["lumped glitch"]
    point, held = glitch_point_of(peaks)
    reduced_glitch = runs["reduced glitch"].glitches[point].peak[held]
    glitch = GlitchPoint(GRID[point], held, reduced_glitch, peaks[f"t{point}"][held])
    print(f"  largest lumped glitch {glitch.lumped * 1e3:.2f} mV at share {glitch.share:g}, held {held}; "
          f"reduced model {glitch.reduced * 1e3:.2f} mV there")
    return pushout, glitch


def bench(setting: Setting) -> int:
    start = time.monotonic()
    pushout, glitch = sense_points(setting)
    emit("pushout_vs_lumped", pushout.ratio)
    emit("glitch_vs_lumped", glitch.ratio)
    print(f"sense took {time.monotonic() - start:.0f} s, ngspice pool of {setting.workers}")
    return 0
