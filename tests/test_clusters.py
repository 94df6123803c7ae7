import re
from pathlib import Path

import numpy as np
import pytest

from isocross.block import block as blocks
from isocross.block.block import instance_cells
from isocross.extraction.rc import Pin, RCNetwork
from isocross.extraction.victims import sample_victims
from isocross.kit import pdk
from isocross.kit.cells import side_inputs, subckt_ports
from isocross.kit.liberty import Thresholds
from isocross.reduction.spef import read_spef
from isocross.spice.clusters import make_cluster, side_nets_of, split_side_inputs
from isocross.spice.decks import ClusterDeck, Trial

FF = 1e-15
FLOP = "sky130_fd_sc_hd__dfxtp_1"
CORNER = "tt_025C_1v80"
BLOCK = Path(__file__).resolve().parent / "cases" / "block"
THRESHOLDS = Thresholds(0.5, 0.5, 0.5, 0.5, 0.2, 0.2, 0.8, 0.8, 1.0)


def flop_network(d_coupling):
    """Victim clk from u1:Y to ff:CLK, data net d from u2:Y to ff:D coupled to it, and a far net x at 2 fF."""
    names = ["u1:Y", "ff:CLK", "u2:Y", "ff:D", "x:1"]
    pins = {0: Pin("u1", "Y", "O"), 1: Pin("ff", "CLK", "I"), 2: Pin("u2", "Y", "O"), 3: Pin("ff", "D", "I")}
    network = RCNetwork(names, np.array([0, 0, 1, 1, 2]), ["clk", "d", "x"], np.full(5, 10 * FF),
                        np.array([0, 2]), np.array([1, 3]), np.array([100.0, 100.0]),
                        np.array([1, 0]), np.array([3, 4]), np.array([d_coupling, 2 * FF]), pins)
    network.validate()
    return network


def test_side_nets_are_the_other_inputs_of_the_sink():
    assert side_nets_of(flop_network(1 * FF), Pin("ff", "CLK")) == {"D": "d"}
    assert side_nets_of(flop_network(1 * FF), Pin("ff", "D")) == {"CLK": "clk"}


# the victim's total is 20 fF of ground plus 2 fF to x plus the coupling to d, so 1% lies near 0.22 fF
@pytest.mark.parametrize("coupling, joined", [(0.23 * FF, True), (0.22 * FF, False), (5 * FF, True)])
def test_side_input_joins_at_the_aggressor_share(coupling, joined):
    cluster = make_cluster(flop_network(coupling), "clk", Pin("ff", "CLK"))
    ties, side = split_side_inputs(cluster, {"D": 0})
    assert ("d" in cluster.aggressors) == joined
    assert side == ({"D": "d"} if joined else {})
    assert ties == ({} if joined else {"D": 0})


def test_side_input_off_any_net_is_tied():
    cluster = make_cluster(flop_network(5 * FF), "clk", Pin("ff", "CLK"))
    ties, side = split_side_inputs(cluster, {"D": 1, "RESET_B": 1})
    assert ties == {"RESET_B": 1}
    assert side == {"D": "d"}


def test_victim_on_two_pins_of_its_sink_fails():
    network = flop_network(5 * FF)
    network.pins[1] = Pin("ff", "D", "I")
    network.pins[3] = Pin("ff", "CLK", "I")
    network.node_net = np.array([0, 0, 1, 0, 2])
    with pytest.raises(ValueError, match=r"victim clk also reaches pin CLK of its sink ff"):
        make_cluster(network, "clk", Pin("ff", "D"))


# the first dfxtp_1 of the block: its D net is the strongest aggressor of its CLK net and the other way round

@pytest.fixture(scope="module")
def block():
    spef = blocks.BUILD / CORNER / "block.spef"
    if not spef.is_file():
        pytest.fail(f"{spef} is missing; run isocross reduce --corner {CORNER}")
    return read_spef(spef)


def sink_ports(text, netlist, cell):
    found = re.search(r"^Xsink (.*) (\S+)$", text, re.M)
    assert found and found[2] == cell, text
    return dict(zip(subckt_ports(netlist, cell), found[1].split()))


def switching_nets(deck, text):
    """Nets whose driver or port has a stimulus source in the deck."""
    network = deck.cluster.network
    driven = set(re.findall(r"^V\w+ (\S+) 0 PWL", text, re.M))
    for line in re.findall(r"^Xdrv_\w+ .*$", text, re.M):
        driven.update(line.split()[1:-1])
    nets = set()
    for name in network.net_names:
        node = network.driver_node(network.net_index(name))
        if deck.node[node] in driven:
            nets.add(name)
    return nets


@pytest.mark.parametrize("pin, side, aggressor", [("CLK", "D", "v[1]"), ("D", "CLK", "v[0]")])
def test_first_dfxtp_side_input_is_an_aggressor_not_a_tie(block, pin, side, aggressor):
    net, _, _, sink = next(v for v in sample_victims(block) if v[1] == FLOP and v[2] == pin)
    cluster = make_cluster(block, net, sink)
    cells = instance_cells(BLOCK / "xtblock.v")
    netlist = pdk.kit_cell_spice()
    loads = {(cells[p.instance], p.pin): 1.5 * FF for p in cluster.network.pins.values() if p.instance}
    deck = ClusterDeck(cluster, cells, netlist, Path("header.spice"), 1.8, CORNER, "reduced", loads, THRESHOLDS)
    values = {}
    for k, (t1, t2, slew, l0, l1) in enumerate([("tv1", "tv2", "sv", "vl0", "vl1")] +
                                               [(f"ta1_{k}", f"ta2_{k}", f"sa_{k}", f"al0_{k}", f"al1_{k}")
                                                for k in range(len(deck.drawn))]):
        values.update({t1: 300e-12 + 10e-12 * k, t2: 1.5e-9, slew: 100e-12, l0: 0.0, l1: 1.8})
    text, _ = deck.render([Trial("t0", values)], 10e-12, 3e-9)

    assert side in side_inputs(FLOP, pin)
    assert cluster.side_nets[side] == aggressor
    assert aggressor in cluster.aggressors

    # every tied pin of the sink sits on a net that does not switch, and the side input joins its net's node
    ports = sink_ports(text, netlist, FLOP)
    switching = switching_nets(deck, text)
    tied = {port for port, node in ports.items() if node in ("vpwr", "0") and port in cluster.side_nets}
    both = sorted(cluster.side_nets[port] for port in tied if cluster.side_nets[port] in switching)
    assert not both, f"{net}: nets tied at the sink and switching: {both}"
    assert aggressor in switching
    node = ports[side]
    index = deck.node.index(node)
    assert cluster.network.net_names[cluster.network.node_net[index]] == aggressor
    assert cluster.network.pins[index] == Pin(sink.instance, side, "I")

    # the joined pin is simulated in the cell, so it carries no pin load
    assert not re.search(rf"^Cpin\w* {node} 0 ", text, re.M)


def test_every_sample_victim_keeps_a_tenth_of_its_capacitance_switching(block):
    for net, cell, pin, sink in sample_victims(block):
        cluster = make_cluster(block, net, sink)
        switching = 0.0
        for aggressor in cluster.aggressors:
            driver = block.pins[block.driver_node(block.net_index(aggressor))]
            if driver.instance != sink.instance:
                switching += cluster.coupling[aggressor]
        share = switching / cluster.victim_total
        print(f"{net} {cell}:{pin} switching coupling {100 * share:.1f}% of {cluster.victim_total / FF:.2f} fF")
        assert share >= 0.10, f"{net} {cell}:{pin}: switching coupling {100 * share:.1f}%"
