from __future__ import annotations

import math
from dataclasses import dataclass, field
from pathlib import Path

from .decks import HELD, ClusterDeck, Trial, ramp_times
from .montecarlo import analysis_rng, trial_bound
from .ngspice import SimulationError, run_batch
from .waveform import MeasureError, crossing, stage_delay, transition

FAMILIES = ("slowdown", "speedup")

# victim sink edges, in their order in every transient
EDGES = ("rise", "fall")

# direction of an aggressor net against the victim net: -1 opposite, +1 alike
AGGRESSOR_SENSE = {"slowdown": -1, "speedup": 1}

# sink crossing of each family, latest for slowdown and earliest for speedup
SENSE = {"slowdown": "slowdown", "speedup": "speedup"}

SLEW_RANGE = (20e-12, 400e-12)
VICTIM_SLEW = 100e-12
DELAY_STEP = 10e-12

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


@dataclass(frozen=True)
class Alignment:
    """Place of each drawn aggressor's input edge in its window (share 0 to 1, per victim edge),
    and its input slew."""

    shares: tuple[tuple[float, float], ...]
    slews: tuple[float, ...]


@dataclass(frozen=True)
class Window:
    """Input threshold crossing times over which one aggressor edge is drawn."""

    start: float
    width: float

    def at(self, share: float) -> float:
        if not 0.0 <= share <= 1.0:
            raise AnalysisError(f"window share {share!r} lies outside 0 to 1")
        return self.start + share * self.width


@dataclass(frozen=True)
class Frame:
    """Time frame of one victim's trials: victim input ramp starts, aggressor windows, stop."""

    victim_start: tuple[float, float]
    windows: tuple[tuple[Window, Window], ...]
    stop: float

    def region(self, edge: str) -> tuple[float, float]:
        if edge == "rise":
            return self.victim_start[0], self.victim_start[1]
        return self.victim_start[1], self.stop


@dataclass(frozen=True)
class Calibration:
    """Quiet offsets of one victim, measured with its reduced model."""

    # sink transition span after the victim's input ramp start, per edge
    sink_span: dict[str, tuple[float, float]]
    # stage delay plus output slew of each drawn aggressor at the slowest input slew
    widening: tuple[float, ...]


@dataclass
class Quiet:
    delay_first: dict[str, float] = field(default_factory=dict)
    delay_last: dict[str, float] = field(default_factory=dict)
    slew: dict[str, float] = field(default_factory=dict)

    def delay(self, family: str) -> dict[str, float]:
        return self.delay_first if family == "speedup" else self.delay_last


@dataclass
class TrialFigures:
    name: str
    family: str
    delay: dict[str, float]
    pushout: dict[str, float]


@dataclass
class Batch:
    quiet: Quiet
    trials: list[TrialFigures]

    def family(self, name: str) -> list[TrialFigures]:
        return [trial for trial in self.trials if trial.family == name]


# stimulus

def victim_levels(deck: ClusterDeck) -> tuple[float, float]:
    """Driver input levels that make the victim's sink rise first."""
    inverting = deck.inverting[deck.cluster.victim]
    return (deck.vdd, 0.0) if inverting else (0.0, deck.vdd)


def aggressor_levels(deck: ClusterDeck, name: str, family: str) -> tuple[float, float]:
    """Driver input levels of an aggressor, whose net moves against or with the rising victim."""
    if family not in AGGRESSOR_SENSE:
        raise AnalysisError(f"unknown analysis family {family!r}")
    net_rises_first = AGGRESSOR_SENSE[family] > 0
    input_rises_first = net_rises_first != deck.inverting[name]
    return (0.0, deck.vdd) if input_rises_first else (deck.vdd, 0.0)


def ramp_start(deck: ClusterDeck, crossing_time: float, slew: float, rising: bool) -> float:
    """Start of a straight input ramp that crosses the input threshold at `crossing_time`."""
    rise, fall = ramp_times(slew, deck.thresholds)
    if rising:
        return crossing_time - deck.thresholds.input_rise * rise
    return crossing_time - (1.0 - deck.thresholds.input_fall) * fall


def _victim_values(deck: ClusterDeck, starts: tuple[float, float]) -> dict[str, float]:
    low, high = victim_levels(deck)
    return {"tv1": starts[0], "tv2": starts[1], "sv": VICTIM_SLEW, "vl0": low, "vl1": high}


def _held_aggressor(deck: ClusterDeck, k: int) -> dict[str, float]:
    low, high = aggressor_levels(deck, deck.drawn[k], "slowdown")
    return {f"ta1_{k}": HELD, f"ta2_{k}": 2 * HELD, f"sa_{k}": SLEW_RANGE[1], f"al0_{k}": low, f"al1_{k}": high}


def quiet_values(deck: ClusterDeck, frame: Frame) -> dict[str, float]:
    values = _victim_values(deck, frame.victim_start)
    for k in range(len(deck.drawn)):
        values.update(_held_aggressor(deck, k))
    return values


def trial_values(deck: ClusterDeck, frame: Frame, family: str, alignment: Alignment) -> dict[str, float]:
    if family not in AGGRESSOR_SENSE:
        raise AnalysisError(f"unknown analysis family {family!r}")
    if len(alignment.shares) != len(deck.drawn) or len(alignment.slews) != len(deck.drawn):
        raise AnalysisError(f"alignment holds {len(alignment.shares)} aggressors, the deck draws {len(deck.drawn)}")
    values = _victim_values(deck, frame.victim_start)
    for k, name in enumerate(deck.drawn):
        low, high = aggressor_levels(deck, name, family)
        slew = alignment.slews[k]
        if not SLEW_RANGE[0] <= slew <= SLEW_RANGE[1]:
            raise AnalysisError(f"aggressor slew {slew!r} s lies outside the drawn range")
        first_rising = high > low
        starts = []
        for edge, window, share in zip(EDGES, frame.windows[k], alignment.shares[k]):
            rising = first_rising if edge == "rise" else not first_rising
            starts.append(ramp_start(deck, window.at(share), slew, rising))
        if starts[0] < LEAD:
            raise AnalysisError(f"aggressor {name} starts at {starts[0] * 1e12:.1f} ps, before {LEAD * 1e12:.0f} ps")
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


def training_alignments(drawn: int) -> list[Alignment]:
    return [Alignment(tuple((0.5 + offset, 0.5 + offset) for _ in range(drawn)), (TRAINING_SLEW,) * drawn)
            for offset in TRAINING_OFFSETS]


# calibration and frame

def calibrate(deck: ClusterDeck, folder: Path) -> Calibration:
    """Quiet sink span of the victim and quiet delay plus slew of each drawn aggressor."""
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
    for k in range(len(deck.drawn)):
        values.update(_held_aggressor(deck, k))
    trials = [Trial("victim", values)]
    if deck.drawn:
        values = _victim_values(deck, (HELD, 2 * HELD))
        for k, name in enumerate(deck.drawn):
            low, high = aggressor_levels(deck, name, "slowdown")
            values.update({f"ta1_{k}": first, f"ta2_{k}": second, f"sa_{k}": SLEW_RANGE[1], f"al0_{k}": low,
                           f"al1_{k}": high})
        trials.append(Trial("aggressors", values))
    text, raws = deck.render(trials, DELAY_STEP, stop)
    plots = run_batch(text, folder, raws)
    return _calibration(deck, plots, raws, folder, (first, second, stop))


def _calibration(deck: ClusterDeck, plots, raws: list[str], folder: Path,
                 frame: tuple[float, float, float]) -> Calibration:
    first, second, stop = frame
    plot = plots[raws[0]][0]
    time = plot.vector("time")
    sink = plot.vector(f"v({deck.probes.victim_sink})")
    th, vdd = deck.thresholds, deck.vdd
    span = {}
    for edge, start, end_time in (("rise", first, second), ("fall", second, stop)):
        rising = edge == "rise"
        lower = (th.slew_lower_rise if rising else th.slew_lower_fall) * vdd
        upper = (th.slew_upper_rise if rising else th.slew_upper_fall) * vdd
        begin_level, end_level = (lower, upper) if rising else (upper, lower)
        label = f"{folder}: victim sink {deck.probes.victim_sink}"
        end = crossing(time, sink, end_level, rising, "last", start, end_time, label=label)
        begin = crossing(time, sink, begin_level, rising, "first", start, end, label=label)
        span[edge] = (begin - start, end - start)

    widening = []
    if deck.drawn:
        plot = plots[raws[1]][0]
        time = plot.vector("time")
        for k, name in enumerate(deck.drawn):
            v_in = plot.vector(f"v({deck.probes.aggressor_in[k]})")
            v_out = plot.vector(f"v({deck.probes.aggressor_out[k]})")
            low, high = aggressor_levels(deck, name, "slowdown")
            input_rises_first = high > low
            net_rises_first = input_rises_first != deck.inverting[name]
            worst = 0.0
            for start, end_time, in_rising, out_rising in (
                    (first, second, input_rises_first, net_rises_first),
                    (second, stop, not input_rises_first, not net_rises_first)):
                labels = (f"aggressor {name} input", f"aggressor {name} output")
                delay = stage_delay(time, v_in, v_out, vdd, th, in_rising, out_rising, start, end_time, sense="max",
                                    labels=labels)
                slew = transition(time, v_out, vdd, th, out_rising, start, end_time, label=labels[1])
                worst = max(worst, delay + slew)
            widening.append(worst)
    return Calibration(span, tuple(widening))


def _ceil_step(value: float) -> float:
    return math.ceil(value / DELAY_STEP - 1e-9) * DELAY_STEP


def lay_out(calibration: Calibration, thresholds) -> Frame:
    """Frame in which every window starts after LEAD and the two victim edges never meet."""
    widening = calibration.widening
    widest = max(widening, default=0.0)
    rise, fall = ramp_times(SLEW_RANGE[1], thresholds)
    before = max(rise, fall)

    # victim rise: earliest aggressor ramp no sooner than LEAD
    rise_begin, rise_end = calibration.sink_span["rise"]
    first = _ceil_step(max(LEAD, LEAD + before + widest - rise_begin))

    # victim fall: its windows open once the rising edge and its aggressors have settled
    settled = first + rise_end + 2 * widest + MARGIN
    fall_begin, fall_end = calibration.sink_span["fall"]
    second = _ceil_step(max(settled, settled + before + widest - fall_begin))
    stop = _ceil_step(second + fall_end + 2 * widest + MARGIN)

    windows = []
    for widen in widening:
        pair = []
        for start, (begin, end) in ((first, calibration.sink_span["rise"]), (second, calibration.sink_span["fall"])):
            pair.append(Window(start + begin - widen, end - begin + 2 * widen))
        windows.append(tuple(pair))
    return Frame((first, second), tuple(windows), stop)


# trials

def _edge_delays(plot, deck: ClusterDeck, frame: Frame, sense: str, label: str) -> dict[str, float]:
    time = plot.vector("time")
    v_in = plot.vector(f"v({deck.probes.victim_in})")
    v_sink = plot.vector(f"v({deck.probes.victim_sink})")
    inverting = deck.inverting[deck.cluster.victim]
    delays = {}
    for edge in EDGES:
        start, stop = frame.region(edge)
        sink_rising = edge == "rise"
        delays[edge] = stage_delay(time, v_in, v_sink, deck.vdd, deck.thresholds, sink_rising != inverting,
                                   sink_rising, start, stop, sense=sense,
                                   labels=(f"{label}: victim input", f"{label}: victim sink"))
    return delays


def measure_quiet(plot, deck: ClusterDeck, frame: Frame, label: str) -> Quiet:
    quiet = Quiet(_edge_delays(plot, deck, frame, "min", label), _edge_delays(plot, deck, frame, "max", label))
    time = plot.vector("time")
    v_sink = plot.vector(f"v({deck.probes.victim_sink})")
    for edge in EDGES:
        start, stop = frame.region(edge)
        quiet.slew[edge] = transition(time, v_sink, deck.vdd, deck.thresholds, edge == "rise", start, stop,
                                      label=f"{label}: victim sink")
    return quiet


def run_trials(deck: ClusterDeck, frame: Frame, plan: list[tuple[str, Alignment]], folder: Path,
               step: float = DELAY_STEP) -> Batch:
    """The quiet trial and then every planned (family, alignment), in one ngspice process."""
    trials = [Trial("quiet", quiet_values(deck, frame))]
    families = []
    for index, (family, alignment) in enumerate(plan):
        trials.append(Trial(f"t{index}", trial_values(deck, frame, family, alignment)))
        families.append(family)
    text, raws = deck.render(trials, step, frame.stop)
    plots = run_batch(text, folder, raws)

    try:
        quiet = measure_quiet(plots[raws[0]][0], deck, frame, f"{folder} quiet")
        figures = []
        for trial, raw, family in zip(trials[1:], raws[1:], families):
            delay = _edge_delays(plots[raw][0], deck, frame, SENSE[family], f"{folder} {trial.name} ({family})")
            reference = quiet.delay(family)
            figures.append(TrialFigures(trial.name, family, delay,
                                        {edge: delay[edge] - reference[edge] for edge in EDGES}))
    except MeasureError as error:
        raise SimulationError(str(error)) from None
    return Batch(quiet, figures)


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

