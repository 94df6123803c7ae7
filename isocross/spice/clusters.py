from __future__ import annotations

from dataclasses import dataclass, field

import numpy as np

from isocross.extraction.rc import Pin, RCNetwork

MIN_COUPLING_SHARE = 0.01
DRAWN_AGGRESSORS = 3


@dataclass
class Cluster:
    victim: str
    sink: Pin
    network: RCNetwork
    aggressors: list[str]
    coupling: dict[str, float]
    victim_total: float
    grounded_share: float
    side_nets: dict[str, str] = field(default_factory=dict)


def aggressors_of(network: RCNetwork, victim: str, min_share: float = MIN_COUPLING_SHARE):
    """Nets coupled to the victim by at least min_share of its total, strongest first."""
    index = network.net_index(victim)
    coupling = network.coupling_of(index)
    total = network.total_cap(index)
    if total <= 0:
        raise ValueError(f"victim {victim} has no capacitance")
    strong = {network.net_names[n]: c for n, c in coupling.items() if c >= min_share * total}
    weak = sum(c for n, c in coupling.items() if c < min_share * total)
    order = sorted(strong, key=lambda name: (-strong[name], name))
    return order, strong, total, weak / total


def subnetwork(network: RCNetwork, nets: list[str]) -> RCNetwork:
    """The named nets alone; coupling to any other net is grounded at its node."""
    keep_nets = [network.net_index(name) for name in nets]
    keep = np.isin(network.node_net, keep_nets)
    old = np.flatnonzero(keep)
    new_index = -np.ones(len(network.node_names), dtype=np.int64)
    new_index[old] = np.arange(len(old))
    net_map = {old_net: k for k, old_net in enumerate(keep_nets)}

    ground = network.ground_cap[old].copy()
    in_a = keep[network.cc_a]
    in_b = keep[network.cc_b]
    both = in_a & in_b
    only_a = in_a & ~in_b
    only_b = in_b & ~in_a
    np.add.at(ground, new_index[network.cc_a[only_a]], network.cc_farad[only_a])
    np.add.at(ground, new_index[network.cc_b[only_b]], network.cc_farad[only_b])

    res = keep[network.res_a] & keep[network.res_b]
    pins = {int(new_index[n]): p for n, p in network.pins.items() if keep[n]}
    sub = RCNetwork(
        node_names=[network.node_names[n] for n in old],
        node_net=np.array([net_map[int(network.node_net[n])] for n in old], dtype=np.int64),
        net_names=list(nets),
        ground_cap=ground,
        res_a=new_index[network.res_a[res]],
        res_b=new_index[network.res_b[res]],
        res_ohm=network.res_ohm[res].copy(),
        cc_a=new_index[network.cc_a[both]],
        cc_b=new_index[network.cc_b[both]],
        cc_farad=network.cc_farad[both].copy(),
        pins=pins,
        xy=None if network.xy is None else network.xy[old].copy(),
    )
    sub.validate()
    return sub


def side_nets_of(network: RCNetwork, sink: Pin) -> dict[str, str]:
    """Net of every other input pin of the receiving sink, by pin name."""
    nets = {}
    for node, pin in network.pins.items():
        if pin.instance == sink.instance and pin.pin != sink.pin and pin.direction == "I":
            nets[pin.pin] = network.net_names[int(network.node_net[node])]
    return nets


def make_cluster(network: RCNetwork, victim: str, sink: Pin, min_share: float = MIN_COUPLING_SHARE) -> Cluster:
    aggressors, coupling, total, grounded = aggressors_of(network, victim, min_share)
    index = network.net_index(victim)
    if not any(p.instance == sink.instance and p.pin == sink.pin for p in network.net_pins(index).values()):
        raise ValueError(f"victim {victim} has no sink pin {sink.instance}:{sink.pin}")
    side = side_nets_of(network, sink)
    looped = sorted(port for port, net in side.items() if net == victim)
    if looped:
        raise ValueError(f"victim {victim} also reaches pin {looped[0]} of its sink {sink.instance}")
    sub = subnetwork(network, [victim] + aggressors)
    return Cluster(victim, sink, sub, aggressors, coupling, total, grounded, side)


def split_side_inputs(cluster: Cluster, levels: dict[str, int]) -> tuple[dict[str, int], dict[str, str]]:
    """Side inputs of the receiving sink: those to tie, with their level, and those whose net is an aggressor.

    A side input whose net couples to the victim by the aggressor share or more switches with its own driver,
    so a net is never both tied and an aggressor."""
    ties, joined = {}, {}
    for port, level in levels.items():
        net = cluster.side_nets.get(port)
        if net is not None and net in cluster.coupling:
            joined[port] = net
        else:
            ties[port] = level
    return ties, joined
