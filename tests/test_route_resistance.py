import numpy as np
import pytest

from isocross.benches import checks
from isocross.block import block as blocks
from isocross.extraction import routes
from isocross.extraction.rc import Pin, RCNetwork
from isocross.reduction.spef import read_spef


def network(names, resistors, pins, nets=None):
    """One net 'n' (or the nets given per node) with resistors (a, b, ohm) between named nodes."""
    index = {name: k for k, name in enumerate(names)}
    node_net = np.array(nets if nets is not None else [0] * len(names))
    return RCNetwork(
        node_names=list(names), node_net=node_net, net_names=["n", "m"][:int(node_net.max()) + 1],
        ground_cap=np.full(len(names), 1e-15),
        res_a=np.array([index[a] for a, _, _ in resistors], dtype=np.int64),
        res_b=np.array([index[b] for _, b, _ in resistors], dtype=np.int64),
        res_ohm=np.array([ohm for _, _, ohm in resistors], dtype=float),
        cc_a=np.zeros(0, dtype=np.int64), cc_b=np.zeros(0, dtype=np.int64), cc_farad=np.zeros(0),
        pins={index[name]: pin for name, pin in pins.items()})


def branch():
    # driver u:Y at a junction n:1, sinks f:D and g:D on branches of unequal resistance
    return network(["u:Y", "n:1", "n:2", "f:D", "g:D"],
                   [("u:Y", "n:1", 10.0), ("n:1", "n:2", 20.0), ("n:2", "f:D", 30.0), ("n:1", "g:D", 5.0)],
                   {"u:Y": Pin("u", "Y", "O"), "f:D": Pin("f", "D", "I"), "g:D": Pin("g", "D", "I")})


def test_chain():
    chain = network(["u:Y", "n:1", "n:2", "f:D"],
                    [("n:2", "f:D", 7.5), ("u:Y", "n:1", 100.0), ("n:1", "n:2", 40.0)],
                    {"u:Y": Pin("u", "Y", "O"), "f:D": Pin("f", "D", "I")})
    assert checks.driver_sink_resistance(chain, "n", Pin("f", "D")) == pytest.approx(147.5, rel=1e-12, abs=0)


def test_branch_counts_only_the_path():
    net = branch()
    assert checks.driver_sink_resistance(net, "n", Pin("f", "D")) == pytest.approx(60.0, rel=1e-12, abs=0)
    assert checks.driver_sink_resistance(net, "n", Pin("g", "D")) == pytest.approx(15.0, rel=1e-12, abs=0)


def test_input_port_drives():
    net = network(["a", "n:1", "f:D"], [("a", "n:1", 3.0), ("n:1", "f:D", 4.0)],
                  {"a": Pin("", "a", "I"), "f:D": Pin("f", "D", "I")})
    assert checks.driver_sink_resistance(net, "n", Pin("f", "D")) == pytest.approx(7.0, rel=1e-12, abs=0)


def test_driver_as_sink_is_zero():
    assert checks.driver_sink_resistance(branch(), "n", Pin("u", "Y")) == 0.0


def test_missing_sink_fails():
    with pytest.raises(ValueError, match="net n has no pin h:D"):
        checks.driver_sink_resistance(branch(), "n", Pin("h", "D"))


def test_pin_of_another_net_fails():
    net = network(["u:Y", "f:D", "w:Y", "h:D"], [("u:Y", "f:D", 1.0), ("w:Y", "h:D", 1.0)],
                  {"u:Y": Pin("u", "Y", "O"), "f:D": Pin("f", "D", "I"), "w:Y": Pin("w", "Y", "O"),
                   "h:D": Pin("h", "D", "I")}, nets=[0, 0, 1, 1])
    with pytest.raises(ValueError, match="net n has no pin h:D"):
        checks.driver_sink_resistance(net, "n", Pin("h", "D"))


def test_unknown_net_fails():
    with pytest.raises(KeyError, match="no net 'q'"):
        checks.driver_sink_resistance(branch(), "q", Pin("f", "D"))


def test_loop_fails():
    net = branch()
    net.res_a = np.append(net.res_a, 2)
    net.res_b = np.append(net.res_b, 4)
    net.res_ohm = np.append(net.res_ohm, 1.0)
    with pytest.raises(ValueError, match="net n: resistor n:2 g:D closes a loop"):
        checks.driver_sink_resistance(net, "n", Pin("f", "D"))


def test_parallel_resistors_are_a_loop():
    net = network(["u:Y", "f:D"], [("u:Y", "f:D", 2.0), ("f:D", "u:Y", 2.0)],
                  {"u:Y": Pin("u", "Y", "O"), "f:D": Pin("f", "D", "I")})
    with pytest.raises(ValueError, match="net n: resistor f:D u:Y closes a loop"):
        checks.driver_sink_resistance(net, "n", Pin("f", "D"))


def test_broken_net_fails():
    net = network(["u:Y", "n:1", "n:2", "f:D"], [("u:Y", "n:1", 1.0), ("n:2", "f:D", 1.0)],
                  {"u:Y": Pin("u", "Y", "O"), "f:D": Pin("f", "D", "I")})
    with pytest.raises(ValueError, match="net n: node n:2 has no resistive path to u:Y"):
        checks.driver_sink_resistance(net, "n", Pin("f", "D"))


def test_break_away_from_the_path_fails():
    net = branch()
    net.node_names.append("n:3")
    net.node_net = np.append(net.node_net, 0)
    net.ground_cap = np.append(net.ground_cap, 1e-15)
    with pytest.raises(ValueError, match="net n: node n:3 has no resistive path"):
        checks.driver_sink_resistance(net, "n", Pin("f", "D"))


def test_two_drivers_fail():
    net = branch()
    net.pins[4] = Pin("g", "Y", "O")
    with pytest.raises(ValueError, match="net n has 2 driver pins"):
        checks.driver_sink_resistance(net, "n", Pin("f", "D"))


# v[0], driver vdrv[0].u Y, sink rx[0].dfxtp CLK, xtblock.def lines 6488 to 6494. The path runs from the driver's
# li1 up through L1M1_PR_MR (line 6494), along met1 (line 6490) and through M1M2_PR (line 6491) to met2 (line 6489),
# then down through M1M2_PR (line 6493) and L1M1_PR_MR (line 6492) to the sink's li1. Both L1M1_PR_MR sit inside
# their pin's li1 shape, so no li1 join adds to the path, and cutting met1 into pieces keeps its length. Widths are
# the tech LEF's met1 and met2 WIDTH (sky130_fd_sc_hd__nom.tlef lines 107 and 151).
WIRES = (("met1", 164.910 - 25.070, 0.14), ("met2", 20.230 - 17.850, 0.14))
CUTS = {"mcon": 2, "via1": 2}

# sheet (ohm per square) and cut (ohm) resistance, sky130A.tech resist and contact lines
STYLE = {
    "tt_025C_1v80": {"met1": 0.125, "met2": 0.125, "mcon": 9.3, "via1": 4.5},  # lines 4990, 4991, 5004, 5005
    "ss_100C_1v60": {"met1": 0.145, "met2": 0.145, "mcon": 23.0, "via1": 15.0},  # lines 5038, 5039, 5052, 5053
    "ff_n40C_1v95": {"met1": 0.105, "met2": 0.105, "mcon": 1.6, "via1": 2.0},  # lines 5086, 5087, 5100, 5101
}
CELSIUS = {"tt_025C_1v80": 25.0, "ss_100C_1v60": 100.0, "ff_n40C_1v95": -40.0}

# tc1 and tc2 about tref = 30 C, models_resistors.spice lines 47 to 50 and 66 to 69 (models
# sky130_fd_pr__res_generic_m1 and _m2, mrcl1 and mrcvia on lines 116, 117, 125 and 126)
TC = {"met1": (3.179e-3, 3.094e-7), "met2": (3.161e-3, -7.272e-7), "mcon": (1.067e-3, -5.324e-6),
      "via1": (1.081e-3, -1.903e-7)}
TREF = 30.0

SINK = Pin("rx[0].dfxtp", "CLK")


def hand_resistance(corner: str) -> float:
    step = CELSIUS[corner] - TREF
    scale = {name: 1 + tc1 * step + tc2 * step ** 2 for name, (tc1, tc2) in TC.items()}
    style = STYLE[corner]
    wires = sum(style[layer] * scale[layer] * length / width for layer, length, width in WIRES)
    cuts = sum(style[name] * scale[name] * count for name, count in CUTS.items())
    return wires + cuts


@pytest.mark.slow
def test_listed_route_is_the_def_route():
    net = routes.read_def(blocks.BLOCK / "xtblock.def").nets["v[0]"]
    assert sorted((s.layer, round(abs(s.x1 - s.x0) + abs(s.y1 - s.y0), 6), s.width) for s in net.segments) == \
        sorted((layer, round(length, 6), width) for layer, length, width in WIRES)
    names = {("li1", "met1"): "mcon", ("met1", "met2"): "via1"}
    cuts: dict[str, int] = {}
    for via in net.vias:
        cuts[names[(via.lower, via.upper)]] = cuts.get(names[(via.lower, via.upper)], 0) + via.cuts
    assert cuts == CUTS
    assert {(c.instance, c.pin, c.direction) for c in net.connections} == {("vdrv[0].u", "Y", "O"),
                                                                          ("rx[0].dfxtp", "CLK", "I")}


@pytest.mark.slow
@pytest.mark.parametrize("corner", list(CELSIUS))
def test_v0_against_the_hand_calculation(corner):
    written = checks.driver_sink_resistance(read_spef(blocks.BUILD / corner / "block.spef"), "v[0]", SINK)
    assert written == pytest.approx(hand_resistance(corner), rel=0.01, abs=0)
