from __future__ import annotations

import math
from dataclasses import dataclass, field
from pathlib import Path
from string import Template

from isocross.extraction.victims import GLITCH_DATA_PINS
from isocross.kit.cells import SUPPLY_LEVELS, driver_of, side_inputs, subckt_ports
from isocross.kit.liberty import Thresholds, kit_liberty, read_thresholds
from isocross.spice.clusters import Cluster, DRAWN_AGGRESSORS, split_side_inputs

TEMPLATES = Path(__file__).resolve().parents[2] / "decks"

# block SDC: set_load 0.005 on every output port
PORT_LOAD = 5e-15

# a held net switches far beyond the end of every transient
HELD = 1e-6


@dataclass
class Trial:
    """Parameter values of one transient, with its own output step and stop where they differ from the deck's."""

    name: str
    values: dict[str, float]
    step: float | None = None
    stop: float | None = None


@dataclass
class Probes:
    victim_in: str
    victim_out: str
    victim_sink: str
    aggressor_in: list[str] = field(default_factory=list)
    aggressor_out: list[str] = field(default_factory=list)
    follower_in: list[str] = field(default_factory=list)
    follower_out: list[str] = field(default_factory=list)
    aggressor_coupling: list[str] = field(default_factory=list)

    def vectors(self) -> list[str]:
        # a port-driven net has its source on the net itself, so a node can be named twice
        return list(dict.fromkeys([self.victim_in, self.victim_out, self.victim_sink, *self.aggressor_in,
                                   *self.aggressor_out, *self.follower_in, *self.follower_out,
                                   *self.aggressor_coupling]))


def victim_params() -> list[str]:
    return ["tv1", "tv2", "sv", "vl0", "vl1"]


def aggressor_params(k: int) -> list[str]:
    return [f"ta1_{k}", f"ta2_{k}", f"sa_{k}", f"al0_{k}", f"al1_{k}"]


def victim_ramps() -> list[str]:
    return ["rv1", "rv2"]


def aggressor_ramps(k: int) -> list[str]:
    return [f"ra1_{k}", f"ra2_{k}"]


def ramp_times(slew: float, thresholds: Thresholds) -> tuple[float, float]:
    """Rail-to-rail time of a straight rising and falling ramp whose Liberty slew is `slew`."""
    if not (math.isfinite(slew) and slew > 0):
        raise ValueError(f"slew {slew!r} s is not a positive number")

    # liberty slew = (t_upper - t_lower) / slew_derate_from_library
    ramps = []
    for edge, lower, upper in (("rise", thresholds.slew_lower_rise, thresholds.slew_upper_rise),
                               ("fall", thresholds.slew_lower_fall, thresholds.slew_upper_fall)):
        if not upper > lower:
            raise ValueError(f"{edge} slew thresholds {lower:g} to {upper:g} leave no span for a ramp")
        ramps.append(slew * thresholds.slew_derate / (upper - lower))
    return ramps[0], ramps[1]


def pin_loads_of(measured: dict[tuple[str, str, str], float]) -> dict[tuple[str, str], float]:
    """One load per cell and pin, the mean of its rising and falling pin capacitance."""
    edges: dict[tuple[str, str], dict[str, float]] = {}
    for (cell, pin, edge), farad in measured.items():
        if edge not in ("rise", "fall"):
            raise ValueError(f"pin capacitance of {cell} pin {pin} has edge {edge!r}, not rise or fall")
        if not (math.isfinite(farad) and farad > 0):
            raise ValueError(f"pin capacitance of {cell} pin {pin} ({edge}) is {farad!r} F, not a positive number")
        edges.setdefault((cell, pin), {})[edge] = farad
    loads = {}
    for (cell, pin), values in edges.items():
        missing = [edge for edge in ("rise", "fall") if edge not in values]
        if missing:
            raise ValueError(f"no {missing[0]} pin capacitance for {cell} pin {pin}")
        loads[(cell, pin)] = 0.5 * (values["rise"] + values["fall"])
    return loads


def instance_line(netlist: Path, name: str, cell: str, connections: dict[str, str]) -> str:
    """A cell instance: given nodes, supplies on their rails, and every other port on a node of its own."""
    nodes = []
    for port in subckt_ports(netlist, cell):
        if port in connections:
            nodes.append(connections[port])
        elif port in SUPPLY_LEVELS:
            nodes.append("vpwr" if SUPPLY_LEVELS[port] == "vdd" else "0")
        else:
            nodes.append(f"{name}_{port}".lower())
    return f"X{name} {' '.join(nodes)} {cell}"


def _pwl(node: str, t1: str, t2: str, ramp1: str, ramp2: str, l0: str, l1: str, name: str) -> str:
    return (f"V{name} {node} 0 PWL(0 {{{l0}}} {{{t1}}} {{{l0}}} {{{t1}+{ramp1}}} {{{l1}}} "
            f"{{{t2}}} {{{l1}}} {{{t2}+{ramp2}}} {{{l0}}})")


class ClusterDeck:
    """One cluster at transistor level: drivers and the receiving sink from the cell netlist.

    A trial gives each source two input times, an input slew as Liberty measures it, and two input
    levels on the rails.
    """

    def __init__(self, cluster: Cluster, cells: dict[str, str], netlist: Path, header: Path,
                 vdd: float, corner: str, model: str, pin_loads: dict[tuple[str, str], float],
                 thresholds: Thresholds | None = None):
        self.cluster = cluster
        self.cells = cells
        self.netlist = Path(netlist)
        self.header = Path(header)
        self.vdd = vdd
        self.corner = corner
        self.model = model
        self.pin_loads = pin_loads
        self.thresholds = thresholds if thresholds is not None else read_thresholds(kit_liberty(corner))
        network = cluster.network
        self.node = [f"n{i}" for i in range(len(network.node_names))]
        self.lines_network = self._network_lines()
        self.instances: list[str] = []
        self.sources: list[str] = []
        self.inverting: dict[str, bool] = {}
        self.self_driven: list[str] = []
        self.probes = self._build()
        self.glitch_held = self._glitch_held()

    def _network_lines(self) -> list[str]:
        network = self.cluster.network
        lines = []
        for k, (a, b, r) in enumerate(zip(network.res_a, network.res_b, network.res_ohm)):
            lines.append(f"R{k} {self.node[a]} {self.node[b]} {r:.6g}")
        for k, c in enumerate(network.ground_cap):
            if c > 0:
                lines.append(f"C{k} {self.node[k]} 0 {c:.6g}")
        for k, (a, b, c) in enumerate(zip(network.cc_a, network.cc_b, network.cc_farad)):
            lines.append(f"CC{k} {self.node[a]} {self.node[b]} {c:.6g}")
        return lines

    def _cell(self, instance: str) -> str:
        if instance not in self.cells:
            raise KeyError(f"instance {instance} is not in the block netlist")
        return self.cells[instance]

    def _instance(self, name: str, cell: str, connections: dict[str, str]) -> str:
        return instance_line(self.netlist, name, cell, connections)

    def _driver(self, net: int, tag: str, params: list[str], ramps: list[str],
                inverted: bool = False) -> tuple[str, str]:
        network = self.cluster.network
        node = network.driver_node(net)
        pin = network.pins[node]
        t1, t2, _, l0, l1 = params
        ramp1, ramp2 = ramps
        if inverted:
            l0, l1, ramp1, ramp2 = l1, l0, ramp2, ramp1
        if pin.instance == "":
            self.sources.append(_pwl(self.node[node], t1, t2, ramp1, ramp2, l0, l1, tag))
            self.inverting[network.net_names[net]] = False
            return self.node[node], self.node[node]
        driver = driver_of(self._cell(pin.instance))
        if pin.pin != driver.output_pin:
            raise ValueError(f"net {network.net_names[net]} is driven by {pin.instance}:{pin.pin}, "
                             f"not by the output {driver.output_pin} of {driver.cell}")
        drive = f"in_{tag}"
        self.instances.append(self._instance(f"drv_{tag}", driver.cell,
                                             {driver.input_pin: drive, driver.output_pin: self.node[node]}))
        self.sources.append(_pwl(drive, t1, t2, ramp1, ramp2, l0, l1, tag))
        self.inverting[network.net_names[net]] = driver.inverting
        return drive, self.node[node]

    def _sense(self, net: int) -> bool:
        network = self.cluster.network
        pin = network.pins[network.driver_node(net)]
        return pin.instance != "" and driver_of(self._cell(pin.instance)).inverting

    def _build(self) -> Probes:
        cluster = self.cluster
        network = cluster.network
        victim = network.net_index(cluster.victim)
        sink_nodes = [n for n, p in network.pins.items()
                      if p.instance == cluster.sink.instance and p.pin == cluster.sink.pin
                      and network.node_net[n] == victim]
        if len(sink_nodes) != 1:
            raise ValueError(f"victim {cluster.victim} has {len(sink_nodes)} nodes on sink pin "
                             f"{cluster.sink.instance}:{cluster.sink.pin}")
        sink_node = sink_nodes[0]

        # receiving sink at transistor level
        sink_cell = self._cell(cluster.sink.instance)
        connections = {cluster.sink.pin: self.node[sink_node]}
        self.side_levels = side_inputs(sink_cell, cluster.sink.pin)
        self.ties, self.joined = split_side_inputs(cluster, self.side_levels)
        for port, level in self.ties.items():
            connections[port] = "vpwr" if level else "0"
        joined_nodes = set()
        for port, net in self.joined.items():
            node = self._sink_pin_node(port, net)
            connections[port] = self.node[node]
            joined_nodes.add(node)

        # sink outputs on cluster nets
        for n, p in network.pins.items():
            if p.instance == cluster.sink.instance and n != sink_node and p.direction == "O":
                connections[p.pin] = self.node[n]
                self.self_driven.append(network.net_names[network.node_net[n]])
        self.instances.append(self._instance("sink", sink_cell, connections))

        # victim driver
        victim_in, victim_out = self._driver(victim, "v", victim_params(), victim_ramps())

        # aggressors: the drawn ones have their own parameters, the rest follow the strongest
        probes_in, probes_out = [], []
        drawn = [name for name in cluster.aggressors if name not in self.self_driven]
        self.drawn = drawn[:DRAWN_AGGRESSORS]
        self.followers = drawn[DRAWN_AGGRESSORS:]
        for k, name in enumerate(self.drawn):
            a_in, a_out = self._driver(network.net_index(name), f"a{k}", aggressor_params(k), aggressor_ramps(k))
            probes_in.append(a_in)
            probes_out.append(a_out)

        # a follower whose driver has the other sense takes the strongest one's input edge inverted,
        # so that its net moves the same way as the strongest net
        follow_in, follow_out = [], []
        for k, name in enumerate(self.followers):
            net = network.net_index(name)
            inverted = self._sense(net) != self._sense(network.net_index(self.drawn[0]))
            f_in, f_out = self._driver(net, f"f{k}", aggressor_params(0), aggressor_ramps(0), inverted)
            follow_in.append(f_in)
            follow_out.append(f_out)

        switching = {cluster.victim, *self.drawn, *self.followers}
        tied = sorted(set(self.tied_nets()) & switching)
        if tied:
            raise ValueError(f"victim {cluster.victim}: net {tied[0]} is tied at the sink and switches")

        # loads of every other pin
        drivers = {network.driver_node(net) for net in range(len(network.net_names))}
        for n, p in network.pins.items():
            if n == sink_node or n in drivers or n in joined_nodes:
                continue
            if p.instance == "":
                self.instances.append(f"Cport{n} {self.node[n]} 0 {PORT_LOAD:.6g}")
                continue
            cell = self._cell(p.instance)
            if (cell, p.pin) not in self.pin_loads:
                raise KeyError(f"no measured pin capacitance for {cell} pin {p.pin} ({p.instance})")
            self.instances.append(f"Cpin{n} {self.node[n]} 0 {self.pin_loads[(cell, p.pin)]:.6g}")

        coupling = [self.node[self._coupling_node(victim, network.net_index(name))] for name in self.drawn]
        return Probes(victim_in, victim_out, self.node[sink_node], probes_in, probes_out, follow_in, follow_out,
                      coupling)

    def _glitch_held(self) -> dict[str, int]:
        """Joined side inputs that a latch's data glitch holds where the latch is transparent, as net to level."""
        sink = self.cluster.sink
        if (self._cell(sink.instance), sink.pin) not in GLITCH_DATA_PINS:
            return {}
        return {net: self.side_levels[port] for port, net in self.joined.items()}

    def _coupling_node(self, victim: int, aggressor: int) -> int:
        """Node of the aggressor net that holds the most coupling to the victim net; the lowest of equal ones."""
        network = self.cluster.network
        held: dict[int, float] = {}
        for a, b, farad in zip(network.cc_a, network.cc_b, network.cc_farad):
            nets = (int(network.node_net[a]), int(network.node_net[b]))
            if nets == (victim, aggressor):
                held[int(b)] = held.get(int(b), 0.0) + float(farad)
            elif nets == (aggressor, victim):
                held[int(a)] = held.get(int(a), 0.0) + float(farad)
        if not held:
            raise ValueError(f"aggressor {network.net_names[aggressor]} has no coupling capacitor to victim "
                             f"{self.cluster.victim}")
        return min(held, key=lambda node: (-held[node], node))

    def _sink_pin_node(self, port: str, net: str) -> int:
        network = self.cluster.network
        sink = self.cluster.sink
        found = [n for n, p in network.net_pins(network.net_index(net)).items()
                 if p.instance == sink.instance and p.pin == port]
        if len(found) != 1:
            raise ValueError(f"aggressor {net} has {len(found)} nodes on sink pin {sink.instance}:{port}")
        return found[0]

    def tied_nets(self) -> dict[str, str]:
        """Tied side inputs of the receiving sink that sit on routed nets, as net to pin."""
        return {self.cluster.side_nets[port]: port for port in self.ties if port in self.cluster.side_nets}

    def parameter_names(self) -> list[str]:
        """Values that every trial gives."""
        names = victim_params()
        for k in range(len(self.drawn)):
            names += aggressor_params(k)
        return names

    def _sources(self) -> list[tuple[list[str], list[str]]]:
        groups = [(victim_params(), victim_ramps())]
        groups += [(aggressor_params(k), aggressor_ramps(k)) for k in range(len(self.drawn))]
        return groups

    def deck_values(self, trial: Trial) -> dict[str, float]:
        """The trial's values with each slew turned into the ramps of the first and second edge."""
        lacking = [n for n in self.parameter_names() if n not in trial.values]
        if lacking:
            raise KeyError(f"trial {trial.name} lacks parameters {lacking}")
        values = {}
        for (t1, t2, slew, l0, l1), (ramp1, ramp2) in self._sources():
            levels = []
            for name in (l0, l1):
                level = trial.values[name]
                if not (abs(level) <= 1e-9 * self.vdd or abs(level - self.vdd) <= 1e-9 * self.vdd):
                    raise ValueError(f"trial {trial.name}: {name} = {level!r} V is neither rail "
                                     f"(0 or {self.vdd:g} V)")
                levels.append(level)
            if (levels[0] > 0.5 * self.vdd) == (levels[1] > 0.5 * self.vdd):
                raise ValueError(f"trial {trial.name}: {l0} and {l1} are the same rail, so no edge")
            rise, fall = ramp_times(trial.values[slew], self.thresholds)
            first, second = (rise, fall) if levels[1] > levels[0] else (fall, rise)
            start, stop = trial.values[t1], trial.values[t2]
            if not start > 0:
                raise ValueError(f"trial {trial.name}: {t1} = {start!r} s is not after time zero")
            if not stop > start + first:
                raise ValueError(f"trial {trial.name}: {t2} = {stop:.6g} s is not after the first edge, "
                                 f"which ends at {start + first:.6g} s")
            values.update({t1: start, t2: stop, ramp1: first, ramp2: second, l0: levels[0], l1: levels[1]})
        return values

    def render(self, trials: list[Trial], step: float, stop: float) -> tuple[str, list[str]]:
        if not trials:
            raise ValueError("a deck needs at least one trial")
        values = [self.deck_values(trial) for trial in trials]
        params = "\n".join(f".param {n}={v:.9g}" for n, v in values[0].items())
        vectors = " ".join(f"v({v})" for v in self.probes.vectors())
        control, raws = [], []
        for trial, trial_values in zip(trials, values):
            for n, v in trial_values.items():
                control.append(f"alterparam {n}={v:.9g}")
            raw = f"{trial.name}.raw"
            trial_step = step if trial.step is None else trial.step
            trial_stop = stop if trial.stop is None else trial.stop
            control += ["reset", f"tran {trial_step:.6g} {trial_stop:.6g}", f"write {raw} {vectors}", "destroy all"]
            raws.append(raw)
        template = Template((TEMPLATES / "cluster.sp").read_text())
        deck = template.substitute(
            victim=self.cluster.victim, model=self.model, corner=self.corner,
            header=self.header, netlist=self.netlist, vdd=f"{self.vdd:.6g}", params=params,
            network="\n".join(self.lines_network), instances="\n".join(self.instances),
            sources="\n".join(self.sources), trials="\n".join(control))
        return deck, raws
