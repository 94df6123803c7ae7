from __future__ import annotations

import math
from dataclasses import dataclass, field, replace
from pathlib import Path
from string import Template

import numpy as np
from scipy.sparse import coo_matrix
from scipy.sparse.csgraph import dijkstra

from isocross.extraction.rc import Pin, RCNetwork
from isocross.kit.cells import VictimError, driver_of, side_inputs
from isocross.kit.liberty import Thresholds
from isocross.spice.clusters import side_nets_of
from isocross.spice.decks import PORT_LOAD, TEMPLATES, instance_line, ramp_times
from isocross.spice.ngspice import SimulationError, run_batch
from isocross.spice.waveform import MeasureError, glitch_peak, stage_delay

# the analyses as the plan defines them: in a slowdown every aggressor net moves against the
# victim net, in a speedup with it, and in a glitch trial it rises while the victim is held low
# and falls while it is held high. The product's stimulus code is not read here, so that an
# inverted aggressor there shows as a figure of the other sign.
AGAINST_VICTIM = {"slowdown": True, "speedup": False, "glitch": False}

# a held aggressor switches long after the transient ends
HOLD = 1e-6


class LumpedError(ValueError):
    pass


@dataclass(frozen=True)
class LumpedNet:
    """One net as a pi section: its driver, the wire resistance to its far end, and the capacitance to
    ground (wire, coupling to nets outside the model, and every pin load but the receiving sink's)."""

    name: str
    driver: Pin
    driver_cell: str
    resistance: float
    ground: float
    loads: float


@dataclass(frozen=True)
class LumpedCluster:
    victim: LumpedNet
    sink: Pin
    sink_cell: str
    aggressors: tuple[LumpedNet, ...]
    coupling: tuple[float, ...]
    joined: dict[str, str] = field(default_factory=dict)


@dataclass(frozen=True)
class Stimulus:
    """Victim input ramp starts and slew, and the input threshold crossing times and slews of every aggressor.

    No crossings hold the aggressors: at their start levels, or with `held_after` at the levels that their
    first edge leads to."""

    name: str
    victim_start: tuple[float, float]
    victim_slew: float
    crossings: tuple[tuple[float, float], ...] | None = None
    slews: tuple[float, ...] = ()
    held_after: bool = False


def _distances(network: RCNetwork, net: int, source: int) -> dict[int, float]:
    nodes = network.nodes_of(net)
    local = {int(n): k for k, n in enumerate(nodes)}
    inside = np.isin(network.res_a, nodes) & np.isin(network.res_b, nodes)
    rows = [local[int(a)] for a in network.res_a[inside]]
    cols = [local[int(b)] for b in network.res_b[inside]]
    graph = coo_matrix((network.res_ohm[inside], (rows, cols)), shape=(len(nodes), len(nodes)))
    distance = dijkstra(graph, directed=False, indices=local[source])
    return {int(n): float(distance[k]) for n, k in local.items()}


def _sink_node(network: RCNetwork, net: int, sink: Pin) -> int:
    found = [n for n, p in network.net_pins(net).items() if (p.instance, p.pin) == (sink.instance, sink.pin)]
    if len(found) != 1:
        raise LumpedError(f"net {network.net_names[net]} has {len(found)} pins {sink.instance}:{sink.pin}")
    return found[0]


def lumped_net(network: RCNetwork, name: str, coupled: set[str], cells: dict[str, str],
               pin_loads: dict[tuple[str, str], float], far: Pin | None = None,
               simulated: tuple[Pin, ...] = ()) -> LumpedNet:
    """Totals of one net, whose coupling to any net but the `coupled` ones is grounded. The far end is the
    receiving sink `far`, or else the pin farthest from the driver. The `simulated` pins are cell pins at
    transistor level, so they add no load."""
    net = network.net_index(name)
    driver_node = network.driver_node(net)
    distance = _distances(network, net, driver_node)
    pins = network.net_pins(net)
    if far is None:
        end = max(pins, key=lambda n: (distance[n], network.node_names[n]))
    else:
        end = _sink_node(network, net, far)
    if not math.isfinite(distance[end]):
        raise LumpedError(f"net {name} does not connect its driver to {network.node_names[end]}")

    ground = network.net_ground_cap(net)
    for other, farad in network.coupling_of(net).items():
        if network.net_names[other] not in coupled:
            ground += farad

    loads = 0.0
    for node, pin in pins.items():
        if node == driver_node or (far is not None and node == end):
            continue
        if any((pin.instance, pin.pin) == (other.instance, other.pin) for other in simulated):
            continue
        if not pin.instance:
            loads += PORT_LOAD
            continue
        key = (cells[pin.instance], pin.pin)
        if key not in pin_loads:
            raise LumpedError(f"no measured pin capacitance for {key[0]} pin {key[1]} ({pin.instance})")
        loads += pin_loads[key]
    driver = pins[driver_node]
    return LumpedNet(name, driver, cells[driver.instance] if driver.instance else "", distance[end], ground, loads)


def _side_inputs(cell: str, pin: str) -> dict[str, int]:
    try:
        return side_inputs(cell, pin)
    except VictimError as exc:
        raise LumpedError(str(exc)) from None


def lumped_cluster(network: RCNetwork, victim: str, sink: Pin, aggressors: list[str], cells: dict[str, str],
                   pin_loads: dict[tuple[str, str], float]) -> LumpedCluster:
    """The victim and its switching aggressors from the extraction's totals.

    An aggressor driven by the receiving sink itself holds still in every trial, so it is left out and its
    coupling grounded. A side input of the sink on a switching aggressor joins that aggressor's far end, as
    the reduced deck joins it, and is tied otherwise."""
    switching = []
    for name in aggressors:
        driver = network.pins[network.driver_node(network.net_index(name))]
        if driver.instance != sink.instance:
            switching.append(name)
    levels = _side_inputs(cells[sink.instance], sink.pin)
    joined = {port: net for port, net in side_nets_of(network, sink).items() if port in levels and net in switching}
    victim_net = lumped_net(network, victim, set(switching), cells, pin_loads, far=sink)
    index = network.net_index(victim)
    coupling = tuple(network.coupling_between(index, network.net_index(name)) for name in switching)
    nets = tuple(lumped_net(network, name, {victim}, cells, pin_loads,
                            simulated=tuple(Pin(sink.instance, port) for port, net in joined.items() if net == name))
                 for name in switching)
    return LumpedCluster(victim_net, sink, cells[sink.instance], nets, coupling, joined)


class LumpedDeck:
    """The lumped cluster at transistor level, with the levels of one analysis family."""

    def __init__(self, cluster: LumpedCluster, family: str, netlist: Path, header: Path, vdd: float, corner: str,
                 thresholds: Thresholds):
        if family not in AGAINST_VICTIM:
            raise LumpedError(f"unknown analysis family {family!r}")
        self.cluster = cluster
        self.family = family
        self.netlist = Path(netlist)
        self.header = Path(header)
        self.vdd = vdd
        self.corner = corner
        self.thresholds = thresholds
        self.network: list[str] = []
        self.instances: list[str] = []
        self.sources: list[str] = []
        self.input_rises_first: list[bool] = []
        self._build()

    def _cell(self, name: str, cell: str, connections: dict[str, str]) -> str:
        return instance_line(self.netlist, name, cell, connections)

    def _net(self, tag: str, net: LumpedNet, net_rises_first: bool) -> None:
        near, far = f"{tag}_near", f"{tag}_far"
        self.network += [f"R{tag} {near} {far} {max(net.resistance, 1e-3):.6g}",
                         f"C{tag}_near {near} 0 {net.ground / 2:.6g}",
                         f"C{tag}_far {far} 0 {net.ground / 2 + net.loads:.6g}"]
        if net.driver.instance:
            driver = driver_of(net.driver_cell)
            self.instances.append(self._cell(f"drv_{tag}", driver.cell,
                                             {driver.input_pin: f"in_{tag}", driver.output_pin: near}))
            source, inverting = f"in_{tag}", driver.inverting
        else:
            source, inverting = near, False
        rises = net_rises_first != inverting
        self.input_rises_first.append(rises)
        first, then = f"{{l0_{tag}}}", f"{{l1_{tag}}}"
        self.sources.append(f"V{tag} {source} 0 PWL(0 {first} {{t1_{tag}}} {first} {{t1_{tag}+r1_{tag}}} {then} "
                            f"{{t2_{tag}}} {then} {{t2_{tag}+r2_{tag}}} {first})")

    def _build(self) -> None:
        cluster = self.cluster

        # the victim's sink rises on the first edge, and in a slowdown each aggressor net falls
        self._net("v", cluster.victim, True)
        for k, (net, farad) in enumerate(zip(cluster.aggressors, cluster.coupling)):
            self._net(f"a{k}", net, not AGAINST_VICTIM[self.family])
            self.network += [f"CC{k}_near v_near a{k}_near {farad / 2:.6g}",
                             f"CC{k}_far v_far a{k}_far {farad / 2:.6g}"]

        index = {net.name: k for k, net in enumerate(cluster.aggressors)}
        side = {}
        for port, level in _side_inputs(cluster.sink_cell, cluster.sink.pin).items():
            net = cluster.joined.get(port)
            if net is None:
                side[port] = "vpwr" if level else "0"
            elif net in index:
                side[port] = f"a{index[net]}_far"
            else:
                raise LumpedError(f"side input {port} of the sink joins {net}, which is not a lumped aggressor")
        self.instances.append(self._cell("sink", cluster.sink_cell, {cluster.sink.pin: "v_far", **side}))

    @property
    def victim_in(self) -> str:
        return "in_v" if self.cluster.victim.driver.instance else "v_near"

    def _levels(self, tag: str, rises: bool) -> dict[str, float]:
        """Start level and first-edge level of a source."""
        low, high = (0.0, self.vdd) if rises else (self.vdd, 0.0)
        return {f"l0_{tag}": low, f"l1_{tag}": high}

    def _values(self, stimulus: Stimulus) -> dict[str, float]:
        values = {}
        rise, fall = ramp_times(stimulus.victim_slew, self.thresholds)
        first, second = (rise, fall) if self.input_rises_first[0] else (fall, rise)
        values.update({"t1_v": stimulus.victim_start[0], "t2_v": stimulus.victim_start[1], "r1_v": first,
                       "r2_v": second})
        values.update(self._levels("v", self.input_rises_first[0]))
        count = len(self.cluster.aggressors)
        if stimulus.crossings is not None and (len(stimulus.crossings) != count or len(stimulus.slews) != count):
            raise LumpedError(f"stimulus {stimulus.name} times {len(stimulus.crossings)} aggressors, the lumped "
                              f"cluster holds {count}")
        if stimulus.crossings is not None and stimulus.held_after:
            raise LumpedError(f"stimulus {stimulus.name} both holds and switches its aggressors")
        th = self.thresholds
        for k in range(count):
            tag = f"a{k}"
            rises = self.input_rises_first[k + 1]
            if stimulus.crossings is None:
                rise, fall = ramp_times(stimulus.victim_slew, th)
                starts = (HOLD, 2 * HOLD)
            else:
                rise, fall = ramp_times(stimulus.slews[k], th)
                starts = []
                for crossing, rising in zip(stimulus.crossings[k], (rises, not rises)):
                    starts.append(crossing - (th.input_rise * rise if rising else (1.0 - th.input_fall) * fall))
                if starts[0] <= 0:
                    raise LumpedError(f"stimulus {stimulus.name}: aggressor {k} starts at {starts[0]:.6g} s")
            first, second = (rise, fall) if rises else (fall, rise)
            values.update({f"t1_{tag}": starts[0], f"t2_{tag}": starts[1], f"r1_{tag}": first,
                           f"r2_{tag}": second})
            values.update(self._levels(tag, rises != stimulus.held_after))

        # a PWL whose second edge starts inside the first simulates another waveform
        for tag in ["v", *(f"a{k}" for k in range(count))]:
            if not values[f"t2_{tag}"] >= values[f"t1_{tag}"] + values[f"r1_{tag}"]:
                raise LumpedError(f"stimulus {stimulus.name}: the second edge of {tag} starts at "
                                  f"{values[f't2_{tag}']:.6g} s, inside its first edge")
        return values

    def render(self, stimuli: list[Stimulus], step: float, stop: float) -> tuple[str, list[str]]:
        if not stimuli:
            raise LumpedError("a lumped deck needs at least one stimulus")
        values = [self._values(stimulus) for stimulus in stimuli]
        control, raws = [], []
        for stimulus, trial in zip(stimuli, values):
            control += [f"alterparam {name}={value:.9g}" for name, value in trial.items()]
            raw = f"{stimulus.name}.raw"
            control += ["reset", f"tran {step:.6g} {stop:.6g}", f"write {raw} v({self.victim_in}) v(v_far)",
                        "destroy all"]
            raws.append(raw)
        template = Template((TEMPLATES / "lumped.sp").read_text())
        deck = template.substitute(
            victim=self.cluster.victim.name, corner=self.corner, header=self.header, netlist=self.netlist,
            vdd=f"{self.vdd:.6g}", params="\n".join(f".param {n}={v:.9g}" for n, v in values[0].items()),
            network="\n".join(self.network), instances="\n".join(self.instances), sources="\n".join(self.sources),
            trials="\n".join(control))
        return deck, raws


@dataclass
class LumpedRun:
    """The quiet delay that each victim edge is measured against, and each trial's push-out per edge."""

    quiet: dict[str, float]
    pushout: dict[str, dict[str, float]]


def run_lumped(deck: LumpedDeck, quiet: Stimulus, trials: list[Stimulus], step: float, stop: float,
               folder: Path) -> LumpedRun:
    """Stage delay of each victim edge, quiet and in each trial, and the trial's push-out over the quiet run.

    The quiet stimulus runs twice: with the aggressors held at their start levels, the rising edge's
    reference, and held at the levels that their first edge leads to, the falling edge's, since a trial
    leaves them there after the victim's first edge. The sink is timed at its latest crossing in a slowdown
    and its earliest in a speedup."""
    if quiet.crossings is not None or quiet.held_after:
        raise LumpedError(f"quiet stimulus {quiet.name} does not hold its aggressors at their start levels")
    after = replace(quiet, name=f"{quiet.name}_after", held_after=True)
    text, raws = deck.render([quiet, after, *trials], step, stop)
    plots = run_batch(text, folder, raws)
    regions = {"rise": (quiet.victim_start[0], quiet.victim_start[1]), "fall": (quiet.victim_start[1], stop)}
    sense = "max" if deck.family == "slowdown" else "min"
    inverting = not deck.input_rises_first[0]

    def delays(raw: str, label: str) -> dict[str, float]:
        plot = plots[raw][0]
        time = plot.vector("time")
        v_in, v_sink = plot.vector(f"v({deck.victim_in})"), plot.vector("v(v_far)")
        out = {}
        for edge, (start, stop_edge) in regions.items():
            sink_rising = edge == "rise"
            out[edge] = stage_delay(time, v_in, v_sink, deck.vdd, deck.thresholds, sink_rising != inverting,
                                    sink_rising, start, stop_edge, sense=sense,
                                    labels=(f"{label}: victim input", f"{label}: victim sink"))
        return out

    try:
        reference = {"rise": delays(raws[0], f"{folder} {quiet.name}")["rise"],
                     "fall": delays(raws[1], f"{folder} {after.name}")["fall"]}
        pushout = {}
        for stimulus, raw in zip(trials, raws[2:]):
            delay = delays(raw, f"{folder} {stimulus.name}")
            pushout[stimulus.name] = {edge: delay[edge] - reference[edge] for edge in regions}
    except MeasureError as error:
        raise SimulationError(str(error)) from None
    return LumpedRun(reference, pushout)


def run_lumped_glitch(deck: LumpedDeck, trials: list[Stimulus], step: float, stop: float,
                      regions: tuple[tuple[float, float], tuple[float, float]], folder: Path) -> dict[str, dict[str, float]]:
    """Signed peak of the held-low and the held-high sink of each trial, in volts."""
    if deck.family != "glitch":
        raise LumpedError(f"a glitch run needs the glitch deck, not the {deck.family} one")
    text, raws = deck.render(trials, step, stop)
    plots = run_batch(text, folder, raws)
    peaks = {}
    try:
        for stimulus, raw in zip(trials, raws):
            plot = plots[raw][0]
            time, v_sink = plot.vector("time"), plot.vector("v(v_far)")
            peaks[stimulus.name] = {
                held: 1e-3 * glitch_peak(time, v_sink, rail, start, end, label=f"{folder} {stimulus.name}: victim "
                                                                               f"sink held {held}")
                for held, (start, end), rail in zip(("low", "high"), regions, (0.0, deck.vdd))}
    except MeasureError as error:
        raise SimulationError(str(error)) from None
    return peaks
