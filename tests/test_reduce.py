import itertools
import math

import numpy as np
import pytest

from isocross.extraction.rc import Pin, RCNetwork
from isocross.reduction.reduce import node_counts, reduce_network
from isocross.reduction.spef import res_is_tree

FF = 1e-15


def make_network(nodes, resistors, couplings=(), pins=None):
    """nodes: (name, net, ground farad); resistors and couplings: (name, name, value)."""
    net_names = list(dict.fromkeys(net for _, net, _ in nodes))
    index = {name: k for k, (name, _, _) in enumerate(nodes)}
    network = RCNetwork(
        node_names=[name for name, _, _ in nodes],
        node_net=np.array([net_names.index(net) for _, net, _ in nodes], dtype=np.int64),
        net_names=net_names,
        ground_cap=np.array([c for _, _, c in nodes], dtype=float),
        res_a=np.array([index[a] for a, _, _ in resistors], dtype=np.int64),
        res_b=np.array([index[b] for _, b, _ in resistors], dtype=np.int64),
        res_ohm=np.array([r for _, _, r in resistors], dtype=float),
        cc_a=np.array([index[a] for a, _, _ in couplings], dtype=np.int64),
        cc_b=np.array([index[b] for _, b, _ in couplings], dtype=np.int64),
        cc_farad=np.array([c for _, _, c in couplings], dtype=float),
        pins={index[name]: pin for name, pin in (pins or {}).items()},
    )
    network.validate()
    return network


def chain(net, driver, sink, internal, ohm, farad):
    names = [driver] + [f"{net}:{k}" for k in range(1, internal + 1)] + [sink]
    nodes = [(name, net, farad) for name in names]
    resistors = [(a, b, ohm) for a, b in zip(names, names[1:])]
    pins = {driver: Pin(*driver.split(":"), "O"), sink: Pin(*sink.split(":"), "I")}
    return names, nodes, resistors, pins


def coupled_chains(internal=12):
    victim, victim_nodes, victim_res, victim_pins = chain("victim", "u1:X", "u2:A", internal, 20.0, 1.0 * FF)
    aggressor, aggressor_nodes, aggressor_res, aggressor_pins = chain("aggressor", "u3:X", "u4:A", internal,
                                                                      15.0, 0.8 * FF)
    couplings = [(a, b, 0.5 * FF) for a, b in zip(victim, aggressor)]
    return make_network(victim_nodes + aggressor_nodes, victim_res + aggressor_res, couplings,
                        {**victim_pins, **aggressor_pins})


def assert_conserved(before, after):
    for net, name in enumerate(before.net_names):
        other = after.net_index(name)
        assert after.net_ground_cap(other) == pytest.approx(before.net_ground_cap(net), rel=1e-12, abs=0)
        for peer, farad in before.coupling_of(net).items():
            assert after.coupling_between(other, after.net_index(before.net_names[peer])) == pytest.approx(
                farad, rel=1e-12, abs=0)
        assert set(after.coupling_of(other)) == {after.net_index(before.net_names[p]) for p in before.coupling_of(net)}


def pin_resistances(network, net):
    nodes = network.nodes_of(net)
    position = {int(node): k for k, node in enumerate(nodes)}
    laplacian = np.zeros((len(nodes), len(nodes)))
    for a, b, ohm in zip(network.res_a, network.res_b, network.res_ohm):
        if int(a) in position:
            i, j = position[int(a)], position[int(b)]
            laplacian[[i, j], [i, j]] += 1.0 / ohm
            laplacian[i, j] -= 1.0 / ohm
            laplacian[j, i] -= 1.0 / ohm
    inverse = np.linalg.pinv(laplacian)
    pins = sorted((network.node_names[n], position[n]) for n in network.net_pins(net))
    return {(p, q): inverse[i, i] + inverse[j, j] - 2 * inverse[i, j]
            for (p, i), (q, j) in itertools.combinations(pins, 2)}


def assert_pin_resistance_kept(before, after):
    for net, name in enumerate(before.net_names):
        old = pin_resistances(before, net)
        new = pin_resistances(after, after.net_index(name))
        assert new.keys() == old.keys()
        for pair in old:
            assert new[pair] == pytest.approx(old[pair], rel=1e-9, abs=0)


def test_coupled_chain_loses_nodes():
    network = coupled_chains(internal=12)
    reduced = reduce_network(network, 1e-12)
    counts = node_counts(network, reduced)
    assert counts["victim"][0] == 14
    assert counts["victim"][1] < 14
    assert counts["aggressor"][1] < 14
    assert_conserved(network, reduced)
    assert_pin_resistance_kept(network, reduced)
    assert all(res_is_tree(reduced, net) for net in range(len(reduced.net_names)))
    assert len(reduced.pins) == 4


def test_branch_node_stays():
    nodes = [(name, "n", 1.0 * FF) for name in
             ("d:X", "n:1", "n:2", "n:3", "n:4", "n:5", "s1:A", "s2:A", "s3:A")]
    resistors = [("d:X", "n:1", 10.0), ("n:1", "n:2", 12.0), ("n:2", "n:3", 30.0), ("n:3", "s1:A", 7.0),
                 ("n:2", "n:4", 40.0), ("n:4", "s2:A", 9.0), ("n:2", "n:5", 25.0), ("n:5", "s3:A", 3.0)]
    pins = {"d:X": Pin("d", "X", "O"), "s1:A": Pin("s1", "A"), "s2:A": Pin("s2", "A"), "s3:A": Pin("s3", "A")}
    network = make_network(nodes, resistors, pins=pins)
    reduced = reduce_network(network, 1.0)
    assert sorted(reduced.node_names) == ["d:X", "n:2", "s1:A", "s2:A", "s3:A"]
    assert res_is_tree(reduced, 0)
    assert_conserved(network, reduced)
    assert_pin_resistance_kept(network, reduced)


def test_two_sink_tree_with_dangling_end():
    nodes = [("d:X", "n", 2 * FF), ("n:1", "n", 1 * FF), ("n:2", "n", 3 * FF), ("n:3", "n", 1 * FF),
             ("n:4", "n", 2 * FF), ("n:5", "n", 0.5 * FF), ("n:6", "n", 0.25 * FF),
             ("s1:A", "n", 1 * FF), ("s2:A", "n", 1 * FF), ("a:X", "a", 1 * FF), ("a:1", "a", 1 * FF),
             ("b:Y", "a", 1 * FF)]
    resistors = [("d:X", "n:1", 5.0), ("n:1", "n:2", 50.0), ("n:2", "n:3", 20.0), ("n:3", "s1:A", 8.0),
                 ("n:2", "n:4", 60.0), ("n:4", "s2:A", 4.0), ("n:1", "n:5", 30.0), ("n:5", "n:6", 30.0),
                 ("a:X", "a:1", 10.0), ("a:1", "b:Y", 10.0)]
    couplings = [("n:6", "a:1", 0.4 * FF), ("n:3", "a:1", 0.3 * FF), ("n:4", "b:Y", 0.2 * FF)]
    pins = {"d:X": Pin("d", "X", "O"), "s1:A": Pin("s1", "A"), "s2:A": Pin("s2", "A"),
            "a:X": Pin("a", "X", "O"), "b:Y": Pin("b", "Y")}
    network = make_network(nodes, resistors, couplings, pins)
    reduced = reduce_network(network, 1.0)
    assert "n:2" in reduced.node_names
    assert not {"n:5", "n:6"} & set(reduced.node_names)
    assert res_is_tree(reduced, reduced.net_index("n"))
    assert_conserved(network, reduced)
    assert_pin_resistance_kept(network, reduced)


def test_dangling_end_moves_all_its_capacitance():
    nodes = [("d:X", "n", 0.0), ("n:1", "n", 10 * FF), ("n:2", "n", 1 * FF), ("s:A", "n", 0.0),
             ("a:X", "a", 0.0), ("b:A", "a", 0.0)]
    resistors = [("d:X", "n:1", 100.0), ("n:1", "s:A", 100.0), ("n:1", "n:2", 100.0), ("a:X", "b:A", 10.0)]
    couplings = [("n:2", "b:A", 0.5 * FF)]
    pins = {"d:X": Pin("d", "X", "O"), "s:A": Pin("s", "A"), "a:X": Pin("a", "X", "O"), "b:A": Pin("b", "A")}
    network = make_network(nodes, resistors, couplings, pins)

    # the dangling n:2 has tau 150 fs, and n:1 rises to 575 fs once n:2 is gone
    reduced = reduce_network(network, 200e-15)
    assert "n:2" not in reduced.node_names
    node = reduced.node_names.index("n:1")
    assert reduced.ground_cap[node] == pytest.approx(11 * FF, rel=1e-12, abs=0)
    assert reduced.node_names[reduced.cc_a[0]] == "n:1" or reduced.node_names[reduced.cc_b[0]] == "n:1"
    assert reduced.cc_farad.tolist() == pytest.approx([0.5 * FF], rel=1e-12, abs=0)


def test_loop_merges_parallel_paths():
    nodes = [("d:X", "n", 0.0), ("n:1", "n", 1 * FF), ("n:2", "n", 2 * FF), ("s:A", "n", 0.0)]
    resistors = [("d:X", "n:1", 10.0), ("n:1", "s:A", 30.0), ("d:X", "n:2", 20.0), ("n:2", "s:A", 60.0)]
    pins = {"d:X": Pin("d", "X", "O"), "s:A": Pin("s", "A")}
    network = make_network(nodes, resistors, pins=pins)
    assert not res_is_tree(network, 0)
    reduced = reduce_network(network, 1.0)
    assert reduced.node_names == ["d:X", "s:A"]
    assert reduced.res_ohm.tolist() == pytest.approx([1.0 / (1 / 40.0 + 1 / 80.0)], rel=1e-12, abs=0)
    assert res_is_tree(reduced, 0)
    assert_conserved(network, reduced)


def test_zero_threshold_eliminates_nothing():
    network = coupled_chains(internal=12)
    reduced = reduce_network(network, 0.0)
    assert reduced.node_names == network.node_names
    assert reduced.ground_cap.tolist() == network.ground_cap.tolist()
    assert sorted(zip(reduced.res_a.tolist(), reduced.res_b.tolist())) == sorted(
        zip(network.res_a.tolist(), network.res_b.tolist()))
    assert np.sort(reduced.res_ohm) == pytest.approx(np.sort(network.res_ohm), rel=1e-15, abs=0)
    assert sorted(reduced.cc_farad.tolist()) == sorted(network.cc_farad.tolist())
    assert node_counts(network, reduced) == {"victim": (14, 14), "aggressor": (14, 14)}


def single_node_network():
    nodes = [("d:X", "n", 0.0), ("n:1", "n", 1 * FF), ("s:A", "n", 0.0), ("a:X", "a", 0.0)]
    resistors = [("d:X", "n:1", 100.0), ("n:1", "s:A", 100.0)]
    couplings = [("n:1", "a:X", 0.5 * FF)]
    pins = {"d:X": Pin("d", "X", "O"), "s:A": Pin("s", "A"), "a:X": Pin("a", "X", "O")}
    network = make_network(nodes, resistors, couplings, pins)
    tau = (1 * FF + (0 + 0.5 * FF)) / (0 + 1 / 100.0 + 1 / 100.0)
    return network, tau


def test_tau_just_above_threshold_stays():
    network, tau = single_node_network()
    reduced = reduce_network(network, math.nextafter(tau, 0.0))
    assert "n:1" in reduced.node_names
    reduced = reduce_network(network, tau)
    assert "n:1" in reduced.node_names


def test_tau_just_below_threshold_goes():
    network, tau = single_node_network()
    reduced = reduce_network(network, math.nextafter(tau, 1.0))
    assert reduced.node_names == ["d:X", "s:A", "a:X"]
    assert reduced.ground_cap.tolist() == pytest.approx([0.5 * FF, 0.5 * FF, 0.0], rel=1e-12, abs=0)
    assert sorted(reduced.cc_farad.tolist()) == pytest.approx([0.25 * FF, 0.25 * FF], rel=1e-12, abs=0)


@pytest.mark.parametrize("low_first", [True, False])
@pytest.mark.parametrize("reverse_listing", [False, True])
def test_lower_tau_goes_first(low_first, reverse_listing):
    # either node alone is below 2 fs, but eliminating one lifts the other above it
    low, high = 2 * FF, 3 * FF
    first_cap, second_cap = (low, high) if low_first else (high, low)
    nodes = [("d:X", "n", 0.0), ("n:1", "n", first_cap), ("n:2", "n", second_cap), ("s:A", "n", 0.0)]
    if reverse_listing:
        nodes = nodes[::-1]
    resistors = [("d:X", "n:1", 1.0), ("n:1", "n:2", 1.0), ("n:2", "s:A", 1.0)]
    pins = {"d:X": Pin("d", "X", "O"), "s:A": Pin("s", "A")}
    network = make_network(nodes, resistors, pins=pins)
    reduced = reduce_network(network, 2e-15)
    survivor = "n:2" if low_first else "n:1"
    assert sorted(reduced.node_names) == sorted(["d:X", survivor, "s:A"])
    node = reduced.node_names.index(survivor)
    assert reduced.ground_cap[node] == pytest.approx(high + low / 2, rel=1e-12, abs=0)


def test_block_of_many_nets():
    nets, internal = 300, 80
    nodes, resistors, couplings, pins = [], [], [], {}
    previous = None
    for k in range(nets):
        names, net_nodes, net_res, net_pins = chain(f"w{k}", f"d{k}:X", f"s{k}:A", internal,
                                                    5.0 + k % 7, (0.2 + 0.01 * (k % 5)) * FF)
        nodes += net_nodes
        resistors += net_res
        pins.update(net_pins)
        if previous is not None:
            couplings += [(a, b, 0.1 * FF) for a, b in zip(previous[1:-1], names[1:-1])]
        previous = names
    network = make_network(nodes, resistors, couplings, pins)
    assert len(network.node_names) == nets * (internal + 2)
    reduced = reduce_network(network, 1e-12)
    assert len(reduced.node_names) < len(network.node_names) / 4
    assert_conserved(network, reduced)


def test_resistor_across_two_nets_fails():
    network = coupled_chains(internal=3)
    network.res_b[0] = network.node_names.index("aggressor:2")
    with pytest.raises(ValueError, match="joins two nets"):
        reduce_network(network, 1e-12)


def test_isolated_node_fails():
    nodes = [("d:X", "n", 0.0), ("n:1", "n", 1 * FF), ("n:7", "n", 1 * FF), ("s:A", "n", 0.0)]
    resistors = [("d:X", "n:1", 10.0), ("n:1", "s:A", 10.0)]
    network = make_network(nodes, resistors, pins={"d:X": Pin("d", "X", "O"), "s:A": Pin("s", "A")})
    with pytest.raises(ValueError, match="node n:7 has no resistor"):
        reduce_network(network, 1e-12)


def test_negative_threshold_fails():
    network, _ = single_node_network()
    with pytest.raises(ValueError, match="threshold"):
        reduce_network(network, -1e-12)


def test_node_counts_needs_every_net():
    network = coupled_chains(internal=2)
    reduced = reduce_network(network, 1e-12)
    reduced.net_names[1] = "renamed"
    with pytest.raises(ValueError, match="net aggressor is missing"):
        node_counts(network, reduced)
