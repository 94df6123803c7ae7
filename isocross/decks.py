from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path
from string import Template

from .cells import SIDE_INPUTS, SUPPLY_LEVELS, driver_of, subckt_ports
from .clusters import DRAWN_AGGRESSORS, Cluster
from .rc import Pin

TEMPLATES = Path(__file__).resolve().parent.parent / "decks"

# block SDC: set_load 0.005 on every output port
PORT_LOAD = 5e-15

# a held net switches far beyond the end of every transient
HELD = 1e-6


@dataclass
class Trial:
    name: str
    values: dict[str, float]


@dataclass
class Probes:
    victim_in: str
    victim_out: str
    victim_sink: str
    aggressor_in: list[str] = field(default_factory=list)
    aggressor_out: list[str] = field(default_factory=list)

    def vectors(self) -> list[str]:
        return [self.victim_in, self.victim_out, self.victim_sink, *self.aggressor_in, *self.aggressor_out]


def victim_params() -> list[str]:
    return ["tv1", "tv2", "rv", "vl0", "vl1"]


def aggressor_params(k: int) -> list[str]:
    return [f"ta1_{k}", f"ta2_{k}", f"ra_{k}", f"al0_{k}", f"al1_{k}"]


def _pwl(node: str, t1: str, t2: str, ramp: str, l0: str, l1: str, name: str) -> str:
    return (f"V{name} {node} 0 PWL(0 {{{l0}}} {{{t1}}} {{{l0}}} {{{t1}+{ramp}}} {{{l1}}} "
            f"{{{t2}}} {{{l1}}} {{{t2}+{ramp}}} {{{l0}}})")


class ClusterDeck:
    """One cluster at transistor level: drivers and the receiving sink from the cell netlist."""

    def __init__(self, cluster: Cluster, cells: dict[str, str], netlist: Path, header: Path,
                 vdd: float, corner: str, model: str, pin_loads: dict[tuple[str, str], float]):
        self.cluster = cluster
        self.cells = cells
        self.netlist = Path(netlist)
        self.header = Path(header)
        self.vdd = vdd
        self.corner = corner
        self.model = model
        self.pin_loads = pin_loads
        network = cluster.network
        self.node = [f"n{i}" for i in range(len(network.node_names))]
        self.lines_network = self._network_lines()
        self.instances: list[str] = []
        self.sources: list[str] = []
        self.inverting: dict[str, bool] = {}
        self.self_driven: list[str] = []
        self.probes = self._build()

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
        ports = subckt_ports(self.netlist, cell)
        nodes = []
        for port in ports:
            if port in connections:
                nodes.append(connections[port])
            elif port in SUPPLY_LEVELS:
                nodes.append("vpwr" if SUPPLY_LEVELS[port] == "vdd" else "0")
            else:
                nodes.append(f"{name}_{port}".lower())
        return f"X{name} {' '.join(nodes)} {cell}"

    def _driver(self, net: int, tag: str, params: list[str]) -> tuple[str, str]:
        network = self.cluster.network
        node = network.driver_node(net)
        pin = network.pins[node]
        t1, t2, ramp, l0, l1 = params
        if pin.instance == "":
            self.sources.append(_pwl(self.node[node], t1, t2, ramp, l0, l1, tag))
            self.inverting[network.net_names[net]] = False
            return self.node[node], self.node[node]
        driver = driver_of(self._cell(pin.instance))
        if pin.pin != driver.output_pin:
            raise ValueError(f"net {network.net_names[net]} is driven by {pin.instance}:{pin.pin}, "
                             f"not by the output {driver.output_pin} of {driver.cell}")
        drive = f"in_{tag}"
        self.instances.append(self._instance(f"drv_{tag}", driver.cell,
                                             {driver.input_pin: drive, driver.output_pin: self.node[node]}))
        self.sources.append(_pwl(drive, t1, t2, ramp, l0, l1, tag))
        self.inverting[network.net_names[net]] = driver.inverting
        return drive, self.node[node]

    def _build(self) -> Probes:
        cluster = self.cluster
        network = cluster.network
        victim = network.net_index(cluster.victim)
        sink_node = next(n for n, p in network.pins.items()
                         if p.instance == cluster.sink.instance and p.pin == cluster.sink.pin
                         and network.node_net[n] == victim)

        # receiving sink at transistor level
        sink_cell = self._cell(cluster.sink.instance)
        key = (sink_cell, cluster.sink.pin)
        if key not in SIDE_INPUTS:
            raise KeyError(f"no side-input levels for {sink_cell} pin {cluster.sink.pin}")
        connections = {cluster.sink.pin: self.node[sink_node]}
        for port, level in SIDE_INPUTS[key].items():
            connections[port] = "vpwr" if level else "0"
        for n, p in network.pins.items():
            if p.instance == cluster.sink.instance and n != sink_node:
                if p.direction != "O":
                    raise ValueError(f"sink {p.instance} has input {p.pin} inside the cluster")
                connections[p.pin] = self.node[n]
                self.self_driven.append(network.net_names[network.node_net[n]])
        self.instances.append(self._instance("sink", sink_cell, connections))

        # victim driver
        victim_in, victim_out = self._driver(victim, "v", victim_params())

        # aggressors: the drawn ones have their own parameters, the rest follow the strongest
        probes_in, probes_out = [], []
        drawn = [name for name in cluster.aggressors if name not in self.self_driven]
        self.drawn = drawn[:DRAWN_AGGRESSORS]
        self.followers = drawn[DRAWN_AGGRESSORS:]
        for k, name in enumerate(self.drawn):
            a_in, a_out = self._driver(network.net_index(name), f"a{k}", aggressor_params(k))
            probes_in.append(a_in)
            probes_out.append(a_out)
        for k, name in enumerate(self.followers):
            self._driver(network.net_index(name), f"f{k}", aggressor_params(0))

        # loads of every other pin
        for n, p in network.pins.items():
            if n == sink_node or p.instance == cluster.sink.instance or p.direction == "O":
                continue
            if p.instance == "":
                self.instances.append(f"Cport{n} {self.node[n]} 0 {PORT_LOAD:.6g}")
                continue
            cell = self._cell(p.instance)
            if (cell, p.pin) not in self.pin_loads:
                raise KeyError(f"no measured pin capacitance for {cell} pin {p.pin} ({p.instance})")
            self.instances.append(f"Cpin{n} {self.node[n]} 0 {self.pin_loads[(cell, p.pin)]:.6g}")

        return Probes(victim_in, victim_out, self.node[sink_node], probes_in, probes_out)

    def parameter_names(self) -> list[str]:
        names = victim_params()
        for k in range(len(self.drawn)):
            names += aggressor_params(k)
        return names

    def render(self, trials: list[Trial], step: float, stop: float) -> tuple[str, list[str]]:
        names = self.parameter_names()
        if not trials:
            raise ValueError("a deck needs at least one trial")
        first = trials[0].values
        missing = [n for n in names if n not in first]
        if missing:
            raise KeyError(f"trial {trials[0].name} lacks parameters {missing}")
        params = "\n".join(f".param {n}={first[n]:.9g}" for n in names)
        vectors = " ".join(f"v({v})" for v in self.probes.vectors())
        control, raws = [], []
        for trial in trials:
            lacking = [n for n in names if n not in trial.values]
            if lacking:
                raise KeyError(f"trial {trial.name} lacks parameters {lacking}")
            for n in names:
                control.append(f"alterparam {n}={trial.values[n]:.9g}")
            raw = f"{trial.name}.raw"
            control += ["reset", f"tran {step:.6g} {stop:.6g}", f"write {raw} {vectors}", "destroy all"]
            raws.append(raw)
        template = Template((TEMPLATES / "cluster.sp").read_text())
        deck = template.substitute(
            victim=self.cluster.victim, model=self.model, corner=self.corner,
            header=self.header, netlist=self.netlist, vdd=f"{self.vdd:.6g}", params=params,
            network="\n".join(self.lines_network), instances="\n".join(self.instances),
            sources="\n".join(self.sources), trials="\n".join(control))
        return deck, raws
