from __future__ import annotations

import math
import time
from dataclasses import dataclass

import numpy as np

from . import analyses, lumped
from .analyses import EDGES, Alignment
from .measure import Setting, block_networks, calibrate, emit, prepare, run_pool, victims_of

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


def lumped_stimuli(frame: analyses.Frame, drawn: list[str], aggressors: tuple[lumped.LumpedNet, ...]):
    """The quiet run and the grid, each lumped aggressor timed as the reduced deck times it: a drawn one in its
    own windows, any other with the strongest."""
    index = {name: k for k, name in enumerate(drawn)}
    quiet = lumped.Stimulus("quiet", frame.victim_start, analyses.VICTIM_SLEW)
    grid = []
    for point, share in enumerate(GRID):
        crossings = []
        for net in aggressors:
            windows = frame.windows[index.get(net.name, 0)]
            crossings.append(tuple(window.at(share) for window in windows))
        grid.append(lumped.Stimulus(f"t{point}", frame.victim_start, analyses.VICTIM_SLEW, tuple(crossings),
                                    (analyses.VICTIM_SLEW,) * len(aggressors)))
    return quiet, grid


def pushout_point(setting: Setting) -> PushoutPoint:
    """Slowdown push-out of the sense victim's reduced model against the lumped second simulation."""
    full, reduced = block_networks(setting.corner)
    cell, pin = SENSE_VICTIM
    found = [victim for victim in victims_of((cell,), full, reduced) if victim.pin == pin]
    if len(found) != 1:
        raise SenseError(f"{len(found)} sample victims on {cell} pin {pin}")
    victim = found[0]
    models = prepare(setting, [victim])
    calibrate(models)
    deck, frame = models.reduced[victim.net], models.frames[victim.net]

    cluster = lumped.lumped_cluster(full, victim.net, victim.sink, victim.full.aggressors, models.cells,
                                    deck.pin_loads)
    lumped_deck = lumped.LumpedDeck(cluster, "slowdown", models.netlist, setting.header, setting.vdd,
                                    setting.corner, deck.thresholds)
    quiet, grid = lumped_stimuli(frame, deck.drawn, cluster.aggressors)
    drawn = len(deck.drawn)
    plan = [("slowdown", Alignment(((share, share),) * drawn, (analyses.VICTIM_SLEW,) * drawn)) for share in GRID]
    folder = setting.workdir / victim.tag
    jobs = [("reduced", lambda: analyses.run_trials(deck, frame, plan, folder / "reduced")),
            ("lumped", lambda: lumped.run_lumped(lumped_deck, quiet, grid, analyses.DELAY_STEP, frame.stop,
                                                 folder / "lumped"))]
    runs = run_pool(jobs, setting.workers)
    batch, second = runs["reduced"], runs["lumped"]

    print(f"lumped {victim.label}: wire {cluster.victim.resistance:.1f} ohm, ground "
          f"{cluster.victim.ground * FF:.3f} fF, pin loads {cluster.victim.loads * FF:.3f} fF")
    for net, farad in zip(cluster.aggressors, cluster.coupling):
        print(f"  aggressor {net.name}: coupling {farad * FF:.3f} fF, wire {net.resistance:.1f} ohm, ground "
              f"{net.ground * FF:.3f} fF, pin loads {net.loads * FF:.3f} fF")
    print(f"  quiet stage delay rise {second.quiet['rise'] * PS:.2f} ps, fall {second.quiet['fall'] * PS:.2f} ps "
          f"(reduced model {batch.quiet.delay_last['rise'] * PS:.2f} and {batch.quiet.delay_last['fall'] * PS:.2f} ps)")
    point, edge = lumped_point(second.pushout)
    result = PushoutPoint(GRID[point], edge, batch.trials[point].pushout[edge], second.pushout[f"t{point}"][edge])
    print(f"  largest lumped slowdown push-out {result.lumped * PS:.2f} ps at share {result.share:g}, victim {edge}; "
          f"reduced model {result.reduced * PS:.2f} ps there")
    return result


def bench(setting: Setting) -> int:
    start = time.monotonic()
    point = pushout_point(setting)
    emit("pushout_vs_lumped", point.ratio)
    print(f"sense took {time.monotonic() - start:.0f} s, ngspice pool of {setting.workers}")
    return 0
