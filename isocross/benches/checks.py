from __future__ import annotations

from dataclasses import dataclass

import numpy as np
from scipy.sparse import coo_matrix
from scipy.sparse.csgraph import dijkstra

from isocross.extraction.rc import Pin, RCNetwork
from isocross.reduction.spef import tree_fault


@dataclass
class Comparison:
    """One victim against the flow's OpenRCX extraction of the same layout, in farad."""

    net: str
    kind: str
    total: float
    total_openrcx: float
    aggressor: str
    coupling: float
    coupling_openrcx: float

    @property
    def total_ratio(self) -> float:
        return self.total / self.total_openrcx

    @property
    def coupling_ratio(self) -> float:
        return self.coupling / self.coupling_openrcx


def strongest_aggressor(network: RCNetwork, net: str) -> tuple[str, float]:
    coupling = network.coupling_of(network.net_index(net))
    if not coupling:
        raise ValueError(f"net {net} has no coupling")
    other = min(coupling, key=lambda n: (-coupling[n], network.net_names[n]))
    return network.net_names[other], coupling[other]


def against_openrcx(ours: RCNetwork, openrcx: RCNetwork, victims: list[tuple[str, str]]) -> list[Comparison]:
    """Total capacitance and coupling to the strongest aggressor (by our own extraction) of each victim."""
    out = []
    for net, kind in victims:
        aggressor, coupling = strongest_aggressor(ours, net)
        theirs = openrcx.net_index(net)
        total_openrcx = openrcx.total_cap(theirs)
        coupling_openrcx = openrcx.coupling_between(theirs, openrcx.net_index(aggressor))
        if total_openrcx <= 0 or coupling_openrcx <= 0:
            raise ValueError(f"OpenRCX gives net {net} no capacitance or no coupling to {aggressor}")
        out.append(Comparison(net, kind, ours.total_cap(ours.net_index(net)), total_openrcx, aggressor, coupling,
                              coupling_openrcx))
    return out


def median(values) -> float:
    values = np.asarray(list(values), dtype=float)
    if values.size == 0:
        raise ValueError("median of no values")
    if not np.all(np.isfinite(values)):
        raise ValueError("median of a value that is not finite")
    return float(np.median(values))


def driver_half_share(network: RCNetwork, net: str) -> float:
    """Share of a net's coupling within half the resistance from its driver to its farthest pin.

    Each node's coupling is taken as spread evenly along the resistor that feeds it from the driver side, because
    OpenRCX puts the whole coupling of a wire on the wire's far node; without that its long wires would count as
    coupled only at their far end."""
    index = network.net_index(net)
    nodes = network.nodes_of(index)
    local = {int(n): k for k, n in enumerate(nodes)}
    inside = np.isin(network.res_a, nodes)
    rows = [local[int(a)] for a in network.res_a[inside]]
    cols = [local[int(b)] for b in network.res_b[inside]]
    graph = coo_matrix((network.res_ohm[inside], (rows, cols)), shape=(len(nodes), len(nodes)))
    distance, feeder = dijkstra(graph, directed=False, indices=local[network.driver_node(index)],
                                return_predecessors=True)
    if not np.all(np.isfinite(distance)):
        raise ValueError(f"net {net} is not connected")
    half = max(distance[local[n]] for n in network.net_pins(index)) / 2

    per_node = np.zeros(len(nodes))
    for a, b, farad in zip(network.cc_a.tolist(), network.cc_b.tolist(), network.cc_farad.tolist()):
        for end in (a, b):
            if end in local:
                per_node[local[end]] += farad
    total = per_node.sum()
    if total <= 0:
        raise ValueError(f"net {net} has no coupling")

    near = 0.0
    for k in range(len(nodes)):
        start = distance[feeder[k]] if feeder[k] >= 0 else distance[k]
        if distance[k] <= start:
            near += per_node[k] * (distance[k] <= half)
        else:
            near += per_node[k] * min(1.0, max(0.0, (half - start) / (distance[k] - start)))
    return float(near / total)


HALF_BOUND = 0.2


def half_misses(ours: RCNetwork, openrcx: RCNetwork, nets: list[str], corner: str,
                bound: float = HALF_BOUND) -> dict[str, str]:
    """Pending rows of victims whose driver-half coupling share is off OpenRCX's by more than the bound."""
    rows = {}
    for net in nets:
        share, theirs = driver_half_share(ours, net), driver_half_share(openrcx, net)
        if abs(share - theirs) > bound:
            rows[f"miss:coupling-halves:{net}"] = (f"driver-half coupling share {share:.3f} against OpenRCX's "
                                                   f"{theirs:.3f} at {corner} (bound {bound:g})")
    return rows


def driver_sink_resistance(network: RCNetwork, net: str, sink: Pin) -> float:
    """Resistance in ohm of the resistor path from a net's driver to one of its pins; the resistors of a net
    must form a tree, so the path is unique."""
    index = network.net_index(net)
    label = f"{sink.instance}:{sink.pin}" if sink.instance else sink.pin
    found = [n for n, p in network.net_pins(index).items() if (p.instance, p.pin) == (sink.instance, sink.pin)]
    if not found:
        raise ValueError(f"net {net} has no pin {label}")
    if len(found) > 1:
        raise ValueError(f"net {net} has pin {label} on {len(found)} nodes")
    target = found[0]
    driver = network.driver_node(index)

    fault = tree_fault(network, index)
    if fault:
        raise ValueError(f"net {net}: {fault}")

    inside = network.node_net[network.res_a] == index
    links: dict[int, list[tuple[int, float]]] = {}
    for a, b, ohm in zip(network.res_a[inside].tolist(), network.res_b[inside].tolist(),
                         network.res_ohm[inside].tolist()):
        links.setdefault(a, []).append((b, ohm))
        links.setdefault(b, []).append((a, ohm))

    distance = {driver: 0.0}
    stack = [driver]
    while stack:
        here = stack.pop()
        for there, ohm in links.get(here, []):
            if there not in distance:
                distance[there] = distance[here] + ohm
                stack.append(there)
    return distance[target]
