from __future__ import annotations

import itertools
import math
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from isocross.analysis.montecarlo import analysis_rng, trial_bound
from isocross.spice.decks import ClusterDeck, HELD, Trial, ramp_times
from isocross.spice.ngspice import SimulationError, run_batch
from isocross.spice.waveform import (SINK_CROSSING, Edge, MeasureError, crossing, glitch_peak, stage_delay, stage_edges,
                                     transition)

FAMILIES = ("slowdown", "speedup")

# the sweep's analysis: a slowdown in which the others follow the strongest aggressor
STRONGEST = "slowdown_strongest"

# held low with the aggressor nets rising, then held high with them falling, in one transient
GLITCH = "glitch"
HELD_RAILS = ("low", "high")

# victim sink edges, in their order in every transient
EDGES = ("rise", "fall")

# direction of an aggressor net against the victim net: -1 opposite, +1 alike
AGGRESSOR_SENSE = {"slowdown": -1, "speedup": 1}
BASE_FAMILY = {"slowdown": "slowdown", "speedup": "speedup", STRONGEST: "slowdown"}

# sink crossing of each family, latest for slowdown and earliest for speedup
SENSE = {"slowdown": "slowdown", "speedup": "speedup", STRONGEST: "slowdown"}

# A held aggressor sets the victim's load, and a side input of the receiving cell that is an aggressor sets
# the cell's state, so each batch runs one quiet trial per combination of the drawn aggressors' net levels,
# with the followers at their leader's. A trial and edge is measured against the quiet trial at the levels
# that its drawn aggressors hold at the victim's quiet sink crossing.
NET_LEVELS = {0: "L", 1: "H"}

SLEW_RANGE = (20e-12, 400e-12)
VICTIM_SLEW = 100e-12
# a 10 ps output step put delays up to 0.16 ps from a 1 ps run, 5 ps holds them within 0.05 ps
DELAY_STEP = 5e-12
GLITCH_STEP = 2e-12

# frame times fall on this grid
FRAME_STEP = 10e-12

# input slews of the quiet aggressor runs, over which their stage delays are interpolated
CALIBRATION_SLEWS = tuple(float(s) for s in np.linspace(SLEW_RANGE[0], SLEW_RANGE[1], 5))

# a held sink counts as settled within this of its rail
SETTLED = 1e-3

# no source moves before LEAD, and every edge region ends MARGIN after its last activity
LEAD = 200e-12
MARGIN = 200e-12

# calibration frame: victim alone, then aggressors alone, edges far apart
CALIBRATION_EDGES = (1e-9, 5e-9)
CALIBRATION_STOP = 9e-9

# a net too heavily loaded to settle in the frame is tried again in a frame this much longer, a few times
CALIBRATION_STRETCH = 4
CALIBRATION_TRIES = 4

# training alignments of the threshold fit, as offsets from the middle of each window
TRAINING_OFFSETS = (-0.5, -0.25, 0.0, 0.25)
TRAINING_SLEW = 0.5 * (SLEW_RANGE[0] + SLEW_RANGE[1])
UNSEEN_TRIALS = 8

# seed streams
MONTE_CARLO = 0
UNSEEN = 1


class AnalysisError(RuntimeError):
    pass


def interpolate(axis, values, x: float, label: str) -> float:
    """Piecewise linear value at x on a table given at increasing axis points; x must lie on the table."""
    axis = np.asarray(axis, dtype=float)
    values = np.asarray(values, dtype=float)
    if axis.ndim != 1 or axis.size < 2 or values.shape != axis.shape:
        raise AnalysisError(f"{label}: a table needs two or more points and a value at each")
    if not (np.all(np.isfinite(axis)) and np.all(np.isfinite(values))) or np.any(np.diff(axis) <= 0):
        raise AnalysisError(f"{label}: table axis {axis.tolist()} is not finite and strictly increasing")
    if not (math.isfinite(x) and axis[0] <= x <= axis[-1]):
        raise AnalysisError(f"{label}: {x!r} lies outside the table's {axis[0]:.6g} to {axis[-1]:.6g}")
    return float(np.interp(x, axis, values))


@dataclass(frozen=True)
class DelayTable:
    """Quiet stage delay of one aggressor, from its driver input's crossing to its coupling node's, over the
    driver's input slew; one row per edge of the coupling node."""

    slews: tuple[float, ...]
    rise: tuple[float, ...]
    fall: tuple[float, ...]

    def at(self, slew: float, edge: str) -> float:
        if edge not in EDGES:
            raise AnalysisError(f"delay table has no {edge!r} edge")
        return interpolate(self.slews, self.rise if edge == "rise" else self.fall, slew,
                           f"stage delay ({edge}) at input slew")

    def longest(self) -> float:
        return max(*self.rise, *self.fall)


@dataclass(frozen=True)
class Alignment:
    """Place of each drawn aggressor's coupling-node crossing in its window (share 0 to 1, per victim edge or
    held rail), and its input slew."""

    shares: tuple[tuple[float, float], ...]
    slews: tuple[float, ...]


@dataclass(frozen=True)
class Window:
    """Coupling-node crossing times over which one aggressor edge is drawn."""

    start: float
    width: float

    def at(self, share: float) -> float:
        if not 0.0 <= share <= 1.0:
            raise AnalysisError(f"window share {share!r} lies outside 0 to 1")
        return self.start + share * self.width


@dataclass(frozen=True)
class GlitchFrame:
    """Time frame of the glitch trials: the victim held low, its input ramp, then held high.

    The strongest aggressor's coupling node crosses at a fixed time in each held state, and every other drawn
    aggressor over a window centred on it."""

    victim_start: float
    windows: tuple[tuple[Window, Window], ...]
    regions: tuple[tuple[float, float], tuple[float, float]]
    stop: float


@dataclass(frozen=True)
class Frame:
    """Time frame of one victim's trials: victim input ramp starts, aggressor windows, stop, and the quiet
    stage delays that turn a coupling-node crossing into a driver input time."""

    victim_start: tuple[float, float]
    windows: tuple[tuple[Window, Window], ...]
    stop: float
    delays: tuple[DelayTable, ...] = ()
    glitch: GlitchFrame | None = None

    def region(self, edge: str) -> tuple[float, float]:
        if edge == "rise":
            return self.victim_start[0], self.victim_start[1]
        return self.victim_start[1], self.stop

    def delay(self, k: int) -> DelayTable:
        if not 0 <= k < len(self.delays):
            raise AnalysisError(f"the frame holds stage delays of {len(self.delays)} aggressors, not of aggressor {k}")
        return self.delays[k]


@dataclass(frozen=True)
class Calibration:
    """Quiet figures of one victim, measured with its reduced model."""

    # sink transition span after the victim's input ramp start, per edge
    sink_span: dict[str, tuple[float, float]]
    # quiet output slew of each drawn aggressor at its coupling node, the largest over its edges and slews
    widening: tuple[float, ...]
    # quiet stage delay of each drawn aggressor over its input slew
    delays: tuple[DelayTable, ...] = ()
    # time after the victim's input ramp start at which its sink stays within SETTLED of its rail, per edge
    settle: dict[str, float] = field(default_factory=dict)


@dataclass
class Quiet:
    delay_first: dict[str, float] = field(default_factory=dict)
    delay_last: dict[str, float] = field(default_factory=dict)
    slew: dict[str, float] = field(default_factory=dict)
    # time of the sink's last crossing of its input threshold, per edge
    sink_time: dict[str, float] = field(default_factory=dict)

    def delay(self, family: str) -> dict[str, float]:
        return self.delay_first if family == "speedup" else self.delay_last


@dataclass
class TrialFigures:
    """Stage delay and push-out of one delay trial per victim edge, the quiet trial and delay that each edge
    was measured against, and the sink's crossings of each edge."""

    name: str
    family: str
    delay: dict[str, float]
    pushout: dict[str, float]
    reference: dict[str, str] = field(default_factory=dict)
    quiet: dict[str, float] = field(default_factory=dict)
    sink: dict[str, Edge] = field(default_factory=dict)

    @property
    def double(self) -> dict[str, Edge]:
        """Edges whose sink crosses its threshold more than once."""
        return {edge: sink for edge, sink in self.sink.items() if sink.double}


@dataclass
class GlitchFigures:
    """Signed glitch peak of one trial, in volts, for the held-low and the held-high sink."""

    name: str
    peak: dict[str, float]


def quiet_states(drawn: int) -> list[tuple[int, ...]]:
    """Net level of each drawn aggressor, strongest first, in every quiet trial of a batch."""
    return list(itertools.product((0, 1), repeat=drawn))


def quiet_name(levels: tuple[int, ...]) -> str:
    """Name of the quiet trial held at the given net levels, for example quiet_HLL."""
    if any(level not in NET_LEVELS for level in levels):
        raise AnalysisError(f"net levels {levels!r} are not all 0 or 1")
    return "quiet_" + "".join(NET_LEVELS[level] for level in levels) if levels else "quiet"


def start_levels(family: str, drawn: int) -> tuple[int, ...]:
    """Net level of each drawn aggressor before its first edge in a trial of the family."""
    return (0 if net_rises_first(family) else 1,) * drawn


def opening_levels(family: str, drawn: int, edge: str) -> tuple[int, ...]:
    """Net levels as the edge's region opens: the start levels at the rising edge, and the levels that the
    first aggressor edge leads to at the falling edge."""
    if edge not in EDGES:
        raise AnalysisError(f"no victim edge {edge!r}")
    start = start_levels(family, drawn)
    return start if edge == "rise" else tuple(1 - level for level in start)


def held_levels(family: str, crossings: list[tuple[float, float]], sink_time: float) -> tuple[int, ...]:
    """Net level of each drawn aggressor at the victim's sink crossing: its start level, flipped by each of its
    two coupling-node crossings that comes before the sink's. A crossing at the same time counts as not yet
    made."""
    if not math.isfinite(sink_time):
        raise AnalysisError(f"victim sink crossing {sink_time!r} is not a time")
    levels = []
    for level, (first, second) in zip(start_levels(family, len(crossings)), crossings):
        if not (math.isfinite(first) and math.isfinite(second) and first < second):
            raise AnalysisError(f"aggressor crossings {first!r} and {second!r} are not two times in order")
        made = (first < sink_time) + (second < sink_time)
        levels.append(level if made % 2 == 0 else 1 - level)
    return tuple(levels)


@dataclass
class Batch:
    """The quiet trials, one per combination of the drawn aggressors' net levels, and the figures of every
    planned trial."""

    quiets: dict[tuple[int, ...], Quiet]
    trials: list[TrialFigures]
    glitches: list[GlitchFigures] = field(default_factory=list)

    @property
    def drawn(self) -> int:
        return len(next(iter(self.quiets)))

    @property
    def quiet_levels(self) -> tuple[int, ...]:
        """Levels of the quiet trial that the benches report: every drawn aggressor at its slowdown start."""
        return start_levels("slowdown", self.drawn)

    @property
    def quiet(self) -> Quiet:
        return self.quiets[self.quiet_levels]

    def opening(self, family: str) -> dict[str, float]:
        """Quiet delay of each edge with the aggressors held at their levels as the edge's region opens."""
        return {edge: self.quiets[opening_levels(family, self.drawn, edge)].delay(family)[edge] for edge in EDGES}

    def family(self, name: str) -> list[TrialFigures]:
        return [trial for trial in self.trials if trial.family == name]


# stimulus

def victim_levels(deck: ClusterDeck) -> tuple[float, float]:
    """Driver input levels that make the victim's sink rise first."""
    inverting = deck.inverting[deck.cluster.victim]
    return (deck.vdd, 0.0) if inverting else (0.0, deck.vdd)


def net_rises_first(family: str) -> bool:
    """Whether an aggressor net rises on its first edge: against the rising victim in a slowdown, with it in a
    speedup, and towards the held-low victim first in a glitch trial."""
    if family == GLITCH:
        return True
    if family not in BASE_FAMILY:
        raise AnalysisError(f"unknown analysis family {family!r}")
    return AGGRESSOR_SENSE[BASE_FAMILY[family]] > 0


def aggressor_levels(deck: ClusterDeck, name: str, family: str) -> tuple[float, float]:
    """Driver input levels of an aggressor, whose net moves against or with the rising victim."""
    input_rises_first = net_rises_first(family) != deck.inverting[name]
    return (0.0, deck.vdd) if input_rises_first else (deck.vdd, 0.0)


def ramp_start(deck: ClusterDeck, crossing_time: float, slew: float, rising: bool) -> float:
    """Start of a straight input ramp that crosses the input threshold at `crossing_time`."""
    rise, fall = ramp_times(slew, deck.thresholds)
    if rising:
        return crossing_time - deck.thresholds.input_rise * rise
    return crossing_time - (1.0 - deck.thresholds.input_fall) * fall


def input_crossings(table: DelayTable, family: str, crossings: tuple[float, float], slew: float) \
        -> tuple[float, float]:
    """Driver input crossing times of an aggressor whose coupling node crosses at the given times, one per edge,
    through its quiet stage delay at the input slew."""
    net_first = net_rises_first(family)
    return tuple(time - table.at(slew, "rise" if (net_first if index == 0 else not net_first) else "fall")
                 for index, time in enumerate(crossings))


def input_starts(deck: ClusterDeck, name: str, family: str, driven: tuple[float, float],
                 slew: float) -> tuple[float, float]:
    """Input ramp starts of an aggressor whose driver input crosses its threshold at the `driven` times."""
    input_first = net_rises_first(family) != deck.inverting[name]
    starts = (ramp_start(deck, driven[0], slew, input_first), ramp_start(deck, driven[1], slew, not input_first))
    if starts[0] < LEAD:
        raise AnalysisError(f"aggressor {name} starts at {starts[0] * 1e12:.1f} ps, before {LEAD * 1e12:.0f} ps")
    return starts


def _victim_values(deck: ClusterDeck, starts: tuple[float, float]) -> dict[str, float]:
    low, high = victim_levels(deck)
    return {"tv1": starts[0], "tv2": starts[1], "sv": VICTIM_SLEW, "vl0": low, "vl1": high}


def _held_at(deck: ClusterDeck, k: int, level: int) -> dict[str, float]:
    """Drawn aggressor k held with its net at the given logic level for the whole transient."""
    input_high = bool(level) != deck.inverting[deck.drawn[k]]
    first = deck.vdd if input_high else 0.0
    return {f"ta1_{k}": HELD, f"ta2_{k}": 2 * HELD, f"sa_{k}": SLEW_RANGE[1], f"al0_{k}": first,
            f"al1_{k}": deck.vdd - first}


def quiet_values(deck: ClusterDeck, frame: Frame, levels: tuple[int, ...]) -> dict[str, float]:
    """The victim's two edges with each drawn aggressor's net held at its given level, 1 high."""
    if len(levels) != len(deck.drawn) or any(level not in NET_LEVELS for level in levels):
        raise AnalysisError(f"a quiet trial holds each of the {len(deck.drawn)} drawn aggressors at 0 or 1, not "
                            f"at {levels!r}")
    values = _victim_values(deck, frame.victim_start)
    for k, level in enumerate(levels):
        values.update(_held_at(deck, k, level))
    return values


def _check_alignment(deck: ClusterDeck, alignment: Alignment) -> None:
    if len(alignment.shares) != len(deck.drawn) or len(alignment.slews) != len(deck.drawn):
        raise AnalysisError(f"alignment holds {len(alignment.shares)} aggressors, the deck draws {len(deck.drawn)}")
    for slew in alignment.slews:
        if not SLEW_RANGE[0] <= slew <= SLEW_RANGE[1]:
            raise AnalysisError(f"aggressor slew {slew!r} s lies outside the drawn range")


def _driven(frame: Frame, family: str, alignment: Alignment, drawn: int) \
        -> list[tuple[float, tuple[float, float], tuple[float, float]]]:
    """Per drawn aggressor: its input slew, its driver input's crossing times and its coupling node's. In the
    sweep's analysis every one is driven at the strongest one's input times and slew, and its coupling node
    crosses its own quiet stage delay later."""
    if family not in BASE_FAMILY:
        raise AnalysisError(f"unknown analysis family {family!r}")
    net_first = net_rises_first(family)
    node_edges = ("rise", "fall") if net_first else ("fall", "rise")
    out, leader = [], None
    for k in range(drawn):
        if family == STRONGEST and k > 0:
            slew, driven = alignment.slews[0], leader
            nodes = tuple(time + frame.delay(k).at(slew, node_edge) for time, node_edge in zip(driven, node_edges))
        else:
            slew = alignment.slews[k]
            nodes = tuple(window.at(share) for window, share in zip(frame.windows[k], alignment.shares[k]))
            driven = input_crossings(frame.delay(k), family, nodes, slew)
            leader = leader or driven
        out.append((slew, driven, nodes))
    return out


def node_crossings(deck: ClusterDeck, frame: Frame, family: str, alignment: Alignment) -> list[tuple[float, float]]:
    """Coupling-node crossing times of each drawn aggressor in a delay trial."""
    _check_alignment(deck, alignment)
    return [nodes for _, _, nodes in _driven(frame, family, alignment, len(deck.drawn))]


def trial_values(deck: ClusterDeck, frame: Frame, family: str, alignment: Alignment) -> dict[str, float]:
    """A delay trial: each drawn aggressor's coupling node crosses at its share of its windows, or in the sweep's
    analysis every one is driven at the strongest one's input times and slew."""
    if family not in BASE_FAMILY:
        raise AnalysisError(f"unknown analysis family {family!r}")
    _check_alignment(deck, alignment)
    values = _victim_values(deck, frame.victim_start)
    for k, (name, (slew, driven, _)) in enumerate(zip(deck.drawn, _driven(frame, family, alignment,
                                                                           len(deck.drawn)))):
        low, high = aggressor_levels(deck, name, family)
        starts = input_starts(deck, name, family, driven, slew)
        values.update({f"ta1_{k}": starts[0], f"ta2_{k}": starts[1], f"sa_{k}": slew, f"al0_{k}": low,
                       f"al1_{k}": high})
    return values


def glitch_values(deck: ClusterDeck, frame: Frame, alignment: Alignment) -> dict[str, float]:
    """A glitch trial: the victim held low, then high, while the aggressor nets rise and then fall."""
    glitch = frame.glitch
    if glitch is None:
        raise AnalysisError("the frame has no glitch frame")
    _check_alignment(deck, alignment)
    values = _victim_values(deck, (glitch.victim_start, HELD))
    held = deck.glitch_held
    for k, name in enumerate(deck.drawn):
        if name in held:
            values.update(_held_at(deck, k, held[name]))
            continue
        low, high = aggressor_levels(deck, name, GLITCH)
        slew = alignment.slews[k]
        crossings = tuple(window.at(share) for window, share in zip(glitch.windows[k], alignment.shares[k]))
        starts = input_starts(deck, name, GLITCH, input_crossings(frame.delay(k), GLITCH, crossings, slew), slew)
        values.update({f"ta1_{k}": starts[0], f"ta2_{k}": starts[1], f"sa_{k}": slew, f"al0_{k}": low,
                       f"al1_{k}": high})
    return values


# alignments

def monte_carlo_trials() -> int:
    return trial_bound()


def draw_alignments(count: int, drawn: int, names: tuple[str, ...], stream: int) -> list[Alignment]:
    """Monte Carlo alignments of one analysis, seeded by its names and the stream."""
    rng = analysis_rng(*names, stream=stream)
    alignments = []
    for _ in range(count):
        shares = rng.uniform(0.0, 1.0, size=(drawn, 2))
        slews = rng.uniform(SLEW_RANGE[0], SLEW_RANGE[1], size=drawn)
        alignments.append(Alignment(tuple(tuple(float(s) for s in row) for row in shares),
                                    tuple(float(s) for s in slews)))
    return alignments


def draw_glitch_alignments(count: int, drawn: int, names: tuple[str, ...], stream: int) -> list[Alignment]:
    """Glitch alignments: the strongest aggressor at the middle of its zero-width window, every other drawn
    aggressor anywhere in its window, and every slew drawn."""
    return [Alignment(((0.5, 0.5), *alignment.shares[1:]) if drawn else (), alignment.slews)
            for alignment in draw_alignments(count, drawn, names, stream)]


def strongest_alignment(shares: tuple[float, float], slew: float, drawn: int) -> Alignment:
    """An alignment of the sweep's analysis, in which every drawn aggressor follows the strongest."""
    return Alignment((tuple(shares),) * drawn, (slew,) * drawn)


def draw_strongest_alignments(count: int, drawn: int, names: tuple[str, ...], stream: int) -> list[Alignment]:
    """Alignments of the sweep's analysis: the strongest aggressor drawn, every other one following it."""
    if not drawn:
        return []
    return [strongest_alignment(alignment.shares[0], alignment.slews[0], drawn)
            for alignment in draw_alignments(count, 1, names, stream)]


def training_alignments(drawn: int) -> list[Alignment]:
    return [Alignment(tuple((0.5 + offset, 0.5 + offset) for _ in range(drawn)), (TRAINING_SLEW,) * drawn)
            for offset in TRAINING_OFFSETS]


# calibration and frame

def calibrate(deck: ClusterDeck, folder: Path) -> Calibration:
    """Quiet sink span of the victim, and quiet stage delay and output slew of each drawn aggressor."""
    for attempt in range(CALIBRATION_TRIES):
        scale = CALIBRATION_STRETCH ** attempt

        # each longer frame keeps its own deck and log
        where = folder if attempt == 0 else folder.with_name(f"{folder.name}_{scale}x")
        try:
            return _calibrate_in(deck, where, scale)
        except MeasureError as error:
            if attempt == CALIBRATION_TRIES - 1:
                raise SimulationError(f"{error} (frame {CALIBRATION_STOP * scale * 1e9:g} ns, the longest tried)") \
                    from None


def _calibrate_in(deck: ClusterDeck, folder: Path, scale: float) -> Calibration:
    first, second = (edge * scale for edge in CALIBRATION_EDGES)
    stop = CALIBRATION_STOP * scale
    values = _victim_values(deck, (first, second))
    for k, level in enumerate(start_levels("slowdown", len(deck.drawn))):
        values.update(_held_at(deck, k, level))
    trials = [Trial("victim", values)]
    if deck.drawn:
        for index, slew in enumerate(CALIBRATION_SLEWS):
            values = _victim_values(deck, (HELD, 2 * HELD))
            for k, name in enumerate(deck.drawn):
                low, high = aggressor_levels(deck, name, "slowdown")
                values.update({f"ta1_{k}": first, f"ta2_{k}": second, f"sa_{k}": slew, f"al0_{k}": low,
                               f"al1_{k}": high})
            trials.append(Trial(f"aggressors{index}", values))
    text, raws = deck.render(trials, DELAY_STEP, stop)
    plots = run_batch(text, folder, raws)
    return _calibration(deck, plots, raws, folder, (first, second, stop))


def _settle_time(time, sink, rail: float, start: float, stop: float, label: str) -> float:
    """Time after `start` from which the sink stays within SETTLED of the rail until `stop`."""
    inside = np.flatnonzero((time >= start) & (time <= stop))
    away = inside[np.abs(sink[inside] - rail) > SETTLED]
    if inside.size == 0 or away.size == 0 or away[-1] == inside[-1]:
        raise MeasureError(f"{label}: does not settle within {SETTLED * 1e3:g} mV of {rail:g} V in "
                           f"[{start:.6g}, {stop:.6g}] s")
    return float(time[away[-1] + 1] - start)


def _calibration(deck: ClusterDeck, plots, raws: list[str], folder: Path,
                 frame: tuple[float, float, float]) -> Calibration:
    first, second, stop = frame
    plot = plots[raws[0]][0]
    time = plot.vector("time")
    sink = plot.vector(f"v({deck.probes.victim_sink})")
    th, vdd = deck.thresholds, deck.vdd
    span, settle = {}, {}
    label = f"{folder}: victim sink {deck.probes.victim_sink}"
    for edge, start, end_time in (("rise", first, second), ("fall", second, stop)):
        rising = edge == "rise"
        lower = (th.slew_lower_rise if rising else th.slew_lower_fall) * vdd
        upper = (th.slew_upper_rise if rising else th.slew_upper_fall) * vdd
        begin_level, end_level = (lower, upper) if rising else (upper, lower)
        end = crossing(time, sink, end_level, rising, "last", start, end_time, label=label)
        begin = crossing(time, sink, begin_level, rising, "first", start, end, label=label)
        span[edge] = (begin - start, end - start)
        settle[edge] = _settle_time(time, sink, vdd if rising else 0.0, start, end_time, label)

    widening, delays = [], []
    for k, name in enumerate(deck.drawn):
        low, high = aggressor_levels(deck, name, "slowdown")
        input_rises_first = high > low
        net_rises = input_rises_first != deck.inverting[name]
        table = {"rise": [], "fall": []}
        slowest = 0.0
        for raw in raws[1:]:
            plot = plots[raw][0]
            time = plot.vector("time")
            v_in = plot.vector(f"v({deck.probes.aggressor_in[k]})")
            v_node = plot.vector(f"v({deck.probes.aggressor_coupling[k]})")
            labels = (f"{folder} {raw}: aggressor {name} input",
                      f"{folder} {raw}: aggressor {name} coupling node {deck.probes.aggressor_coupling[k]}")
            for start, end_time, in_rising, out_rising in (
                    (first, second, input_rises_first, net_rises),
                    (second, stop, not input_rises_first, not net_rises)):
                table["rise" if out_rising else "fall"].append(
                    stage_delay(time, v_in, v_node, vdd, th, in_rising, out_rising, start, end_time, sense="max",
                                labels=labels))
                slowest = max(slowest, transition(time, v_node, vdd, th, out_rising, start, end_time,
                                                  label=labels[1]))
        delays.append(DelayTable(CALIBRATION_SLEWS, tuple(table["rise"]), tuple(table["fall"])))
        widening.append(slowest)
    return Calibration(span, tuple(widening), tuple(delays), settle)


def _ceil_step(value: float) -> float:
    return math.ceil(value / FRAME_STEP - 1e-9) * FRAME_STEP


def _reach(calibration: Calibration, before: float) -> list[float]:
    """Per drawn aggressor, the longest time from its input ramp's start to its coupling node's crossing."""
    if len(calibration.delays) != len(calibration.widening):
        raise AnalysisError(f"calibration holds stage delays of {len(calibration.delays)} aggressors and slews of "
                            f"{len(calibration.widening)}")
    return [before + table.longest() for table in calibration.delays]


def lay_out(calibration: Calibration, thresholds) -> Frame:
    """Frame in which every window starts after LEAD and the two victim edges never meet.

    Each window spans the victim's quiet sink transition widened on each side by the aggressor's quiet output
    slew, in coupling-node time."""
    widening = calibration.widening
    widest = max(widening, default=0.0)
    rise, fall = ramp_times(SLEW_RANGE[1], thresholds)
    reach = _reach(calibration, max(rise, fall))
    lead = max((r + w for r, w in zip(reach, widening)), default=max(rise, fall))

    # victim rise: earliest aggressor ramp no sooner than LEAD
    rise_begin, rise_end = calibration.sink_span["rise"]
    first = _ceil_step(max(LEAD, LEAD + lead - rise_begin))

    # victim fall: its windows open once the rising edge and its aggressors have settled
    settled = first + rise_end + 2 * widest + MARGIN
    fall_begin, fall_end = calibration.sink_span["fall"]
    second = _ceil_step(max(settled, settled + lead - fall_begin))
    stop = _ceil_step(second + fall_end + 2 * widest + MARGIN)

    windows = []
    for widen in widening:
        pair = []
        for start, (begin, end) in ((first, calibration.sink_span["rise"]), (second, calibration.sink_span["fall"])):
            pair.append(Window(start + begin - widen, end - begin + 2 * widen))
        windows.append(tuple(pair))
    frame = Frame((first, second), tuple(windows), stop, calibration.delays)
    return replace(frame, glitch=lay_out_glitch(calibration, frame, thresholds))


def lay_out_glitch(calibration: Calibration, frame: Frame, thresholds) -> GlitchFrame:
    """Glitch frame: the strongest aggressor crosses at a fixed time in each held state, and every other one
    over a window of its delay window's width centred on that time."""
    widening = calibration.widening
    widest = max(widening, default=0.0)
    rise, fall = ramp_times(SLEW_RANGE[1], thresholds)
    reach = max(_reach(calibration, max(rise, fall)), default=max(rise, fall))
    half = max((window.width / 2 for pair in frame.windows[1:] for window in pair), default=0.0)
    if "rise" not in calibration.settle:
        raise AnalysisError("the calibration gives no settling time of the victim's rising sink")

    # held low: every aggressor ramp starts after LEAD and settles before the victim's input moves
    low_crossing = _ceil_step(LEAD + reach + half)
    victim_start = _ceil_step(low_crossing + half + 2 * widest + MARGIN)

    # held high: every aggressor ramp starts once the victim's sink has settled on its rail
    held_high = _ceil_step(victim_start + calibration.settle["rise"] + MARGIN)
    high_crossing = _ceil_step(held_high + reach + half)
    stop = _ceil_step(high_crossing + half + 2 * widest + MARGIN)

    windows = []
    for k, pair in enumerate(frame.windows):
        centred = []
        for crossing_time, window in zip((low_crossing, high_crossing), pair):
            width = 0.0 if k == 0 else window.width
            centred.append(Window(crossing_time - width / 2, width))
        windows.append(tuple(centred))
    return GlitchFrame(victim_start, tuple(windows), ((0.0, victim_start), (held_high, stop)), stop)


# trials

def _sink_edges(plot, deck: ClusterDeck, frame: Frame, label: str) -> dict[str, tuple[float, Edge]]:
    """Per victim edge, the driver input's crossing time and every sink crossing."""
    time = plot.vector("time")
    v_in = plot.vector(f"v({deck.probes.victim_in})")
    v_sink = plot.vector(f"v({deck.probes.victim_sink})")
    inverting = deck.inverting[deck.cluster.victim]
    edges = {}
    for edge in EDGES:
        start, stop = frame.region(edge)
        sink_rising = edge == "rise"
        edges[edge] = stage_edges(time, v_in, v_sink, deck.vdd, deck.thresholds, sink_rising != inverting,
                                  sink_rising, start, stop, labels=(f"{label}: victim input", f"{label}: victim sink"))
    return edges


def measure_quiet(plot, deck: ClusterDeck, frame: Frame, label: str) -> Quiet:
    edges = _sink_edges(plot, deck, frame, label)
    quiet = Quiet({edge: sink.times[0] - t_in for edge, (t_in, sink) in edges.items()},
                  {edge: sink.times[-1] - t_in for edge, (t_in, sink) in edges.items()},
                  sink_time={edge: sink.times[-1] for edge, (_, sink) in edges.items()})
    time = plot.vector("time")
    v_sink = plot.vector(f"v({deck.probes.victim_sink})")
    for edge in EDGES:
        start, stop = frame.region(edge)
        quiet.slew[edge] = transition(time, v_sink, deck.vdd, deck.thresholds, edge == "rise", start, stop,
                                      label=f"{label}: victim sink")
    return quiet


def measure_trial(plot, deck: ClusterDeck, frame: Frame, family: str, alignment: Alignment,
                  quiets: dict[tuple[int, ...], Quiet], name: str, label: str) -> TrialFigures:
    """Stage delay of each victim edge at the family's crossing, against the quiet trial at the levels that the
    drawn aggressors hold at the victim's quiet sink crossing. That crossing is read from the quiet trial at the
    levels held as the edge's region opens."""
    edges = _sink_edges(plot, deck, frame, label)
    crossings = node_crossings(deck, frame, family, alignment)
    drawn = len(deck.drawn)
    first = SINK_CROSSING[SENSE[family]] == "first"
    figures = TrialFigures(name, family, {}, {})
    for edge, (t_in, sink) in edges.items():
        opening = quiets[opening_levels(family, drawn, edge)]
        levels = held_levels(family, crossings, opening.sink_time[edge])
        if levels not in quiets:
            raise AnalysisError(f"{label}: no quiet trial {quiet_name(levels)} for the {edge} edge")
        figures.delay[edge] = (sink.times[0] if first else sink.times[-1]) - t_in
        figures.reference[edge] = quiet_name(levels)
        figures.quiet[edge] = quiets[levels].delay(family)[edge]
        figures.pushout[edge] = figures.delay[edge] - figures.quiet[edge]
        figures.sink[edge] = sink
    return figures


def measure_glitch(plot, deck: ClusterDeck, glitch: GlitchFrame, label: str) -> dict[str, float]:
    """Signed peak of the held-low and the held-high sink, in volts."""
    time = plot.vector("time")
    v_sink = plot.vector(f"v({deck.probes.victim_sink})")
    peaks = {}
    for held, (start, stop), rail in zip(HELD_RAILS, glitch.regions, (0.0, deck.vdd)):
        peaks[held] = 1e-3 * glitch_peak(time, v_sink, rail, start, stop, label=f"{label}: victim sink held {held}")
    return peaks


def run_trials(deck: ClusterDeck, frame: Frame, plan: list[tuple[str, Alignment]], folder: Path,
               step: float | None = None) -> Batch:
    """The quiet trials and then every planned (family, alignment), in one ngspice process.

    Delay trials run at DELAY_STEP and glitch trials at GLITCH_STEP, unless `step` sets one for every trial."""
    states = quiet_states(len(deck.drawn))
    trials = [Trial(quiet_name(levels), quiet_values(deck, frame, levels), step or DELAY_STEP, frame.stop)
              for levels in states]
    for index, (family, alignment) in enumerate(plan):
        if family == GLITCH:
            if frame.glitch is None:
                raise AnalysisError("the frame has no glitch frame")
            trials.append(Trial(f"t{index}", glitch_values(deck, frame, alignment), step or GLITCH_STEP,
                                frame.glitch.stop))
        else:
            trials.append(Trial(f"t{index}", trial_values(deck, frame, family, alignment), step or DELAY_STEP,
                                frame.stop))
    text, raws = deck.render(trials, step or DELAY_STEP, frame.stop)
    plots = run_batch(text, folder, raws)

    quiet_count = len(states)
    try:
        quiets = {levels: measure_quiet(plots[raw][0], deck, frame, f"{folder} {trial.name}")
                  for levels, trial, raw in zip(states, trials, raws)}
        figures, glitches = [], []
        for trial, raw, (family, alignment) in zip(trials[quiet_count:], raws[quiet_count:], plan):
            if family == GLITCH:
                glitches.append(GlitchFigures(trial.name, measure_glitch(plots[raw][0], deck, frame.glitch,
                                                                         f"{folder} {trial.name} (glitch)")))
                continue
            figures.append(measure_trial(plots[raw][0], deck, frame, family, alignment, quiets, trial.name,
                                         f"{folder} {trial.name} ({family})"))
    except MeasureError as error:
        raise SimulationError(str(error)) from None
    return Batch(quiets, figures, glitches)


# figures

def error_ratio(reduced: float, full: float) -> float:
    """Absolute error over the larger of 5% of the full model's value and 2 ps."""
    if not (math.isfinite(reduced) and math.isfinite(full)):
        raise AnalysisError(f"error ratio of {reduced!r} against {full!r}")
    return abs(reduced - full) / max(0.05 * abs(full), 2e-12)


def worst_pushout(family: str, pushouts: list[float]) -> float:
    """Largest slowdown push-out, or most negative speedup push-out."""
    if not pushouts:
        raise AnalysisError(f"no {family} push-out to take the worst of")
    if family == "slowdown":
        return max(pushouts)
    if family == "speedup":
        return min(pushouts)
    raise AnalysisError(f"unknown analysis family {family!r}")


def relative_error_pct(measured: float, table: float) -> float:
    if not (math.isfinite(measured) and math.isfinite(table)) or table <= 0:
        raise AnalysisError(f"error of {measured!r} against a table value of {table!r}")
    return 100.0 * abs(measured - table) / table

