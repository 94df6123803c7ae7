from __future__ import annotations

import dataclasses
import heapq
import math

import numpy as np

from isocross.extraction.rc import RCNetwork


def reduce_network(network: RCNetwork, tau_threshold: float, keep_nets=()) -> RCNetwork:
    """Eliminate nodes whose time constant is below the threshold; nets in keep_nets stay whole."""
    network.validate()
    if not tau_threshold >= 0.0:
        raise ValueError(f"tau threshold {tau_threshold} is not a non-negative number")
    count = len(network.node_names)
    pins = network.pins
    whole = np.isin(network.node_net, [network.net_index(name) for name in keep_nets])

    # adjacency with parallel resistors merged
    conductance: list[dict[int, float]] = [{} for _ in range(count)]
    for a, b, ohm in zip(network.res_a.tolist(), network.res_b.tolist(), network.res_ohm.tolist()):
        if a == b:
            raise ValueError(f"resistor from node {network.node_names[a]} to itself")
        merged = conductance[a].get(b, 0.0) + 1.0 / ohm
        conductance[a][b] = merged
        conductance[b][a] = merged

    coupling: list[dict[int, float]] = [{} for _ in range(count)]
    for a, b, farad in zip(network.cc_a.tolist(), network.cc_b.tolist(), network.cc_farad.tolist()):
        merged = coupling[a].get(b, 0.0) + farad
        coupling[a][b] = merged
        coupling[b][a] = merged

    ground = network.ground_cap.astype(float).tolist()

    for node in range(count):
        if not conductance[node] and node not in pins:
            raise ValueError(f"node {network.node_names[node]} has no resistor and no pin")

    # only nodes with one or two resistive neighbours are eliminated. Eliminating a branch node
    # turns a star into a triangle of resistors, and OpenSTA walks a net's resistors as a tree and
    # silently ignores the resistor that closes a loop, so its net delays would be wrong.
    def eligible(node: int) -> bool:
        return node not in pins and not whole[node] and 1 <= len(conductance[node]) <= 2

    def time_constant(node: int) -> float:
        return (ground[node] + sum(coupling[node].values())) / sum(conductance[node].values())

    tau = [math.inf] * count
    heap: list[tuple[float, int]] = []
    for node in range(count):
        if eligible(node):
            tau[node] = time_constant(node)
            if tau[node] < tau_threshold:
                heap.append((tau[node], node))
    heapq.heapify(heap)
    removed = [False] * count

    # eliminate in order of increasing tau
    while heap:
        value, node = heapq.heappop(heap)
        if removed[node] or value != tau[node] or not eligible(node):
            continue
        neighbours = list(conductance[node].items())
        for other, _ in neighbours:
            del conductance[other][node]

        if len(neighbours) == 1:
            shares = [(neighbours[0][0], 1.0)]
        else:
            (first, g_first), (second, g_second) = neighbours
            share = g_first / (g_first + g_second)
            shares = [(first, share), (second, 1.0 - share)]
            merged = conductance[first].get(second, 0.0) + g_first * g_second / (g_first + g_second)
            conductance[first][second] = merged
            conductance[second][first] = merged

        for target, share in shares:
            ground[target] += share * ground[node]
        for other, farad in coupling[node].items():
            del coupling[other][node]
            for target, share in shares:
                merged = coupling[target].get(other, 0.0) + share * farad
                coupling[target][other] = merged
                coupling[other][target] = merged

        conductance[node] = {}
        coupling[node] = {}
        ground[node] = 0.0
        removed[node] = True
        tau[node] = math.inf

        for target, _ in shares:
            if eligible(target):
                tau[target] = time_constant(target)
                if tau[target] < tau_threshold:
                    heapq.heappush(heap, (tau[target], target))
            else:
                tau[target] = math.inf

    return _rebuild(network, removed, ground, conductance, coupling)


def _rebuild(network: RCNetwork, removed: list[bool], ground: list[float],
             conductance: list[dict[int, float]], coupling: list[dict[int, float]]) -> RCNetwork:
    keep = [node for node in range(len(removed)) if not removed[node]]
    new_index = {node: k for k, node in enumerate(keep)}

    res_a, res_b, res_ohm = [], [], []
    cc_a, cc_b, cc_farad = [], [], []
    for node in keep:
        for other in sorted(conductance[node]):
            if node < other:
                res_a.append(new_index[node])
                res_b.append(new_index[other])
                res_ohm.append(1.0 / conductance[node][other])
        for other in sorted(coupling[node]):
            if node < other:
                cc_a.append(new_index[node])
                cc_b.append(new_index[other])
                cc_farad.append(coupling[node][other])

    index = np.array(keep, dtype=np.int64)
    reduced = RCNetwork(
        node_names=[network.node_names[node] for node in keep],
        node_net=network.node_net[index].copy(),
        net_names=list(network.net_names),
        ground_cap=np.array([ground[node] for node in keep], dtype=float),
        res_a=np.array(res_a, dtype=np.int64),
        res_b=np.array(res_b, dtype=np.int64),
        res_ohm=np.array(res_ohm, dtype=float),
        cc_a=np.array(cc_a, dtype=np.int64),
        cc_b=np.array(cc_b, dtype=np.int64),
        cc_farad=np.array(cc_farad, dtype=float),
        pins={new_index[node]: dataclasses.replace(pin) for node, pin in network.pins.items()},
        xy=None if network.xy is None else network.xy[index].copy(),
    )
    reduced.validate()
    return reduced


def node_counts(before: RCNetwork, after: RCNetwork) -> dict[str, tuple[int, int]]:
    after_counts = {name: int(np.count_nonzero(after.node_net == net)) for net, name in enumerate(after.net_names)}
    counts: dict[str, tuple[int, int]] = {}
    for net, name in enumerate(before.net_names):
        if name not in after_counts:
            raise ValueError(f"net {name} is missing from the reduced network")
        counts[name] = (int(np.count_nonzero(before.node_net == net)), after_counts[name])
    extra = sorted(set(after_counts) - set(counts))
    if extra:
        raise ValueError(f"net {extra[0]} of the reduced network is not in the original")
    return counts
