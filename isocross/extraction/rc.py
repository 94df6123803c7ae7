from __future__ import annotations

from dataclasses import dataclass, field

import numpy as np


# a top-level port is Pin(instance="", pin=port name) on a node named after the port. Its direction
# is the port's own, as in SPEF *PORTS, so an input port ("I") is the one that drives its net.
@dataclass
class Pin:
    instance: str
    pin: str
    direction: str = "I"


@dataclass
class RCNetwork:
    """Coupled RC network in SI units (ohm, farad); node names are 'net:k' or 'instance:pin', unescaped."""

    node_names: list[str]
    node_net: np.ndarray
    net_names: list[str]
    ground_cap: np.ndarray
    res_a: np.ndarray
    res_b: np.ndarray
    res_ohm: np.ndarray
    cc_a: np.ndarray
    cc_b: np.ndarray
    cc_farad: np.ndarray
    pins: dict[int, Pin] = field(default_factory=dict)
    xy: np.ndarray | None = None

    @classmethod
    def empty(cls) -> "RCNetwork":
        f = np.zeros(0)
        i = np.zeros(0, dtype=np.int64)
        return cls([], i.copy(), [], f.copy(), i.copy(), i.copy(), f.copy(), i.copy(), i.copy(), f.copy())

    def net_index(self, name: str) -> int:
        try:
            return self.net_names.index(name)
        except ValueError:
            raise KeyError(f"no net {name!r} in the network") from None

    def nodes_of(self, net: int) -> np.ndarray:
        return np.flatnonzero(self.node_net == net)

    def net_ground_cap(self, net: int) -> float:
        return float(self.ground_cap[self.node_net == net].sum())

    def coupling_between(self, net_a: int, net_b: int) -> float:
        na = self.node_net[self.cc_a]
        nb = self.node_net[self.cc_b]
        hit = ((na == net_a) & (nb == net_b)) | ((na == net_b) & (nb == net_a))
        return float(self.cc_farad[hit].sum())

    def coupling_of(self, net: int) -> dict[int, float]:
        na = self.node_net[self.cc_a]
        nb = self.node_net[self.cc_b]
        out: dict[int, float] = {}
        for other, c in zip(np.where(na == net, nb, na)[(na == net) | (nb == net)],
                            self.cc_farad[(na == net) | (nb == net)]):
            out[int(other)] = out.get(int(other), 0.0) + float(c)
        return out

    def total_cap(self, net: int) -> float:
        return self.net_ground_cap(net) + sum(self.coupling_of(net).values())

    def net_pins(self, net: int) -> dict[int, Pin]:
        return {n: p for n, p in self.pins.items() if self.node_net[n] == net}

    def driver_node(self, net: int) -> int:
        drivers = [n for n, p in self.net_pins(net).items() if p.direction == ("O" if p.instance else "I")]
        if len(drivers) != 1:
            listed = "".join(f" {self.node_names[n]}" for n in drivers)
            raise ValueError(f"net {self.net_names[net]} has {len(drivers)} driver pins{listed}")
        return drivers[0]

    def validate(self) -> None:
        n = len(self.node_names)
        for name, arr in (("node_net", self.node_net), ("ground_cap", self.ground_cap)):
            if len(arr) != n:
                raise ValueError(f"{name} has {len(arr)} entries for {n} nodes")
        for name, arr in (("res_a", self.res_a), ("res_b", self.res_b), ("cc_a", self.cc_a), ("cc_b", self.cc_b)):
            if len(arr) and (arr.min() < 0 or arr.max() >= n):
                raise ValueError(f"{name} refers to a node outside 0..{n - 1}")
        if np.any(self.res_ohm <= 0):
            raise ValueError("a resistor is not positive")
        if np.any(self.ground_cap < 0) or np.any(self.cc_farad < 0):
            raise ValueError("a capacitance is negative")
        if np.any(self.node_net[self.res_a] != self.node_net[self.res_b]):
            raise ValueError("a resistor joins two nets")
        if np.any(self.node_net[self.cc_a] == self.node_net[self.cc_b]):
            raise ValueError("a coupling capacitor has both ends on one net")


def save_network(network: RCNetwork, path) -> None:
    network.validate()
    nodes = sorted(network.pins)
    np.savez_compressed(
        path, node_names=np.array(network.node_names), node_net=network.node_net,
        net_names=np.array(network.net_names), ground_cap=network.ground_cap, res_a=network.res_a,
        res_b=network.res_b, res_ohm=network.res_ohm, cc_a=network.cc_a, cc_b=network.cc_b,
        cc_farad=network.cc_farad, pin_node=np.array(nodes, dtype=np.int64),
        pin_fields=np.array([[network.pins[n].instance, network.pins[n].pin, network.pins[n].direction]
                             for n in nodes]).reshape(-1, 3),
        xy=network.xy if network.xy is not None else np.zeros((0, 2)))


def load_network(path) -> RCNetwork:
    try:
        data = np.load(path, allow_pickle=False)
        xy = data["xy"]
        network = RCNetwork(
            node_names=[str(n) for n in data["node_names"]], node_net=data["node_net"],
            net_names=[str(n) for n in data["net_names"]], ground_cap=data["ground_cap"], res_a=data["res_a"],
            res_b=data["res_b"], res_ohm=data["res_ohm"], cc_a=data["cc_a"], cc_b=data["cc_b"],
            cc_farad=data["cc_farad"],
            pins={int(n): Pin(str(i), str(p), str(d)) for n, (i, p, d) in zip(data["pin_node"], data["pin_fields"])},
            xy=xy if len(xy) else None)
    except (OSError, KeyError, ValueError) as error:
        raise ValueError(f"{path}: not a saved network ({error})") from None
    network.validate()
    return network
