from dataclasses import replace

import numpy as np
import pytest

from isocross.extraction import network
from isocross.extraction.magic import ExtCell, Use
from isocross.extraction.network import NetworkError, NodeClass, Piece
from isocross.extraction.rc import Pin, RCNetwork
from isocross.extraction.routes import Component, Connection, Design, Net, Segment, Shape, Via
from isocross.extraction.tech import read_tech_style

FF = 1e-15
BUF = "sky130_fd_sc_hd__buf_1"
B0, B1 = f"{BUF}_0", f"{BUF}_1"
VIA = "VIA_M1M2_PR"
WIDTH, HEIGHT = 1.38, 2.72


def approx(value):
    return pytest.approx(value, rel=1e-12, abs=0)


def farad(value):
    return pytest.approx(value, rel=0, abs=1e-24)


def um(value):
    return pytest.approx(value, rel=0, abs=1e-9)


@pytest.fixture(scope="module")
def tech():
    return read_tech_style("ngspice()")


# two buffers in a row: in -> u1 -> mid -> u2 -> out, u2 flipped (FS) on the row above

def component(name: str, x: float, y: float, orient: str) -> Component:
    return Component(name, BUF, x, y, orient, (x, y, x + WIDTH, y + HEIGHT))


def connection(instance: str, pin: str, direction: str) -> Connection:
    return Connection(instance, pin, direction, ())


def make_design(*extra: Component) -> Design:
    components = {c.name: c for c in (component("u1", 10.12, 19.04, "N"), component("u2", 10.12, 21.76, "FS"),
                                      *extra)}
    nets = {
        "in": Net("in", "SIGNAL", (connection("", "in", "I"), connection("u1", "A", "I")), (), ()),
        "mid": Net("mid", "SIGNAL", (connection("u1", "X", "O"), connection("u2", "A", "I")), (), ()),
        "out": Net("out", "SIGNAL", (connection("u2", "X", "O"), connection("", "out", "O")), (), ()),
    }
    return Design("blk", 1000, components, nets, ("VPWR", "VGND"))


# magic units of 5 nm: u1 at (2024, 3808); the FS use has its origin on the top edge, 4352 + 544
USE_N = Use(BUF, B0, (1, 0, 2024, 0, 1, 3808))
USE_FS = Use(BUF, B1, (1, 0, 2024, 0, -1, 4896))
USE_VIA = Use(VIA, f"{VIA}_0", (1, 0, 2162, 0, 1, 4414))


def make_top(*merges: tuple[str, str], uses=(USE_N, USE_FS, USE_VIA)) -> ExtCell:
    return ExtCell("blk", 0.005, ports=["in", "out"], uses=list(uses), merges=list(merges), substrate="VSUBS")


def make_buf() -> ExtCell:
    # cell alone: A has 0.6 fF to ground, 0.05 fF to X, 0.4 fF inside; X has 0.75, 0.05 and 0.3 fF
    return ExtCell(
        BUF, 0.005, ports=["VGND", "X", "A", "VPWR", "VPB", "VNB"],
        node_cap={"A": 0.3 * FF, "X": 0.5 * FF, "a_27_47#": 0.1 * FF, "VGND": 0.9 * FF, "VPWR": 0.8 * FF},
        caps=[("A", "VGND", 0.2 * FF), ("VPWR", "A", 0.1 * FF), ("X", "A", 0.05 * FF),
              ("A", "a_27_47#", 0.4 * FF), ("VPB", "X", 0.25 * FF), ("a_27_47#", "X", 0.3 * FF),
              ("VGND", "VPWR", 2.0 * FF)],
        substrate="VNB")


CELLS = {BUF: make_buf(), VIA: ExtCell(VIA, 0.005)}
MAPPED = {B0: "u1", B1: "u2"}


# magic uses to DEF components

def test_n_and_fs_uses_map_to_their_components():
    assert network.map_uses(make_top(), make_design()) == MAPPED


def test_use_that_matches_nothing_is_left_out():
    moved = Use(BUF, f"{BUF}_2", (1, 0, 2024 + 276, 0, 1, 3808))
    flipped = Use(BUF, f"{BUF}_3", (1, 0, 2024, 0, -1, 3808))
    assert network.map_uses(make_top(uses=(USE_N, USE_FS, moved, flipped)), make_design()) == MAPPED


def test_two_uses_on_one_component_fail():
    twin = Use(BUF, f"{BUF}_2", USE_N.transform)
    with pytest.raises(NetworkError, match=rf"Magic uses {BUF}_2 and another both match DEF component u1"):
        network.map_uses(make_top(uses=(USE_N, USE_FS, twin)), make_design())


def test_every_component_on_a_net_matched_passes():
    network.check_components(make_design(), MAPPED, "blk.def")


def test_component_missing_from_the_gds_fails_naming_it():
    design = make_design(component("u3", 20.24, 19.04, "N"))
    design.nets["mid"] = replace(design.nets["mid"], connections=design.nets["mid"].connections
                                 + (connection("u3", "A", "I"),))
    use_component = network.map_uses(make_top(), design)
    with pytest.raises(NetworkError, match=rf"blk\.def: component u3 \({BUF} at 20\.240 19\.040\) "
                                           r"is missing from the GDS"):
        network.check_components(design, use_component, "blk.def")


# magic nodes to DEF nets

def classify(names, *merges):
    return network.classify_nodes(set(names), make_top(*merges), CELLS, MAPPED, make_design())


def test_nodes_map_to_nets_ground_and_cell_insides():
    classes = classify(
        ["in", f"{B0}/X", f"{B1}/X", "m1_300_400#", f"{B0}/VPWR", f"{B0}/a_27_47#", f"{B1}/a_27_47#"],
        ("in", f"{B0}/A"), (f"{B0}/X", f"{B1}/A"), ("in", f"{VIA}_0/m1_n16_n48#"), ("m1_300_400#", "VSS"))
    assert classes == {
        "in": NodeClass("net", "in"),
        f"{B0}/X": NodeClass("net", "mid"),
        f"{B1}/X": NodeClass("net", "out"),
        "m1_300_400#": NodeClass("ground"),
        f"{B0}/VPWR": NodeClass("ground"),
        f"{B0}/a_27_47#": NodeClass("internal", "u1"),
        f"{B1}/a_27_47#": NodeClass("internal", "u2"),
    }


def test_port_label_alone_maps_to_its_net():
    assert classify(["out"]) == {"out": NodeClass("net", "out")}


def test_terminal_alone_maps_to_its_net():
    assert classify([f"{B0}/A"]) == {f"{B0}/A": NodeClass("net", "in")}


def test_node_joining_two_nets_fails_naming_both():
    with pytest.raises(NetworkError, match=r"Magic node in joins DEF nets in, out$"):
        classify(["in"], ("in", f"{B1}/X"))


def test_node_joining_a_net_to_a_supply_fails():
    with pytest.raises(NetworkError, match=rf"Magic node {B0}/X joins DEF net mid to a supply"):
        classify([f"{B0}/X"], (f"{B0}/X", "VDD"))


def test_node_joining_a_net_to_a_cell_supply_fails():
    with pytest.raises(NetworkError, match=r"Magic node in joins DEF net in to a supply"):
        classify(["in"], ("in", f"{B1}/VGND"))


def test_top_node_without_a_terminal_fails():
    with pytest.raises(NetworkError, match=r"Magic node a_10_20# maps to no DEF net"):
        classify(["in", "a_10_20#"], ("in", f"{B0}/A"))


# net capacitance less the cells' own

FLAT_CLASSES = {
    "in": NodeClass("net", "in"),
    f"{B0}/X": NodeClass("net", "mid"),
    f"{B1}/X": NodeClass("net", "out"),
    "VSS": NodeClass("ground"),
    "VSUBS": NodeClass("ground"),
    f"{B0}/a_27_47#": NodeClass("internal", "u1"),
    f"{B1}/a_27_47#": NodeClass("internal", "u2"),
}


def flat_caps(out_ground: float = 0.5) -> list[tuple[str, str, float]]:
    return [(a, b, c * FF) for a, b, c in [
        ("in", "VSS", 2.0), ("VSUBS", "in", 0.5),
        ("in", f"{B0}/a_27_47#", 0.4),  # u1 A inside, all of it the cell's own
        (f"{B1}/a_27_47#", "in", 0.2),  # in runs over u2
        ("in", f"{B0}/X", 1.05),  # u1 A to X 0.05 plus 1.0 of routing
        (f"{B0}/X", "VSS", 3.0),
        (f"{B0}/X", f"{B0}/a_27_47#", 0.3), (f"{B1}/a_27_47#", f"{B0}/X", 0.4),
        (f"{B1}/X", f"{B0}/X", 0.55),  # u2 A to X 0.05 plus 0.5 of routing
        (f"{B1}/X", "VSS", out_ground),
        (f"{B1}/X", f"{B1}/a_27_47#", 0.3),
        (f"{B0}/a_27_47#", "VSS", 7.0), (f"{B0}/a_27_47#", f"{B1}/a_27_47#", 9.0),
    ]]


def net_caps(out_ground: float = 0.5):
    return network.net_capacitance(flat_caps(out_ground), FLAT_CLASSES, make_design(), make_top(), CELLS, MAPPED)


def test_cell_capacitance_comes_off_each_pin_node():
    caps = net_caps(out_ground=0.9)
    assert caps.ground == {"in": farad(1.9 * FF + 0.2 * FF), "mid": farad(3.0 * FF - 0.75 * FF - 0.6 * FF),
                           "out": farad(0.9 * FF - 0.75 * FF)}

    # each pin pair of one cell comes off the coupling once, though both pins list it
    assert caps.coupling == {("in", "mid"): farad(1.0 * FF), ("mid", "out"): farad(0.5 * FF)}

    reports = caps.reports
    assert reports["in"].magic_total == farad(4.15 * FF)
    assert reports["in"].subtracted_pins == {"u1:A": farad(1.05 * FF)}
    assert reports["in"].routing_over_cells == farad(0.2 * FF)
    assert reports["in"].coupling == farad(1.0 * FF)
    assert reports["mid"].subtracted_pins == {"u1:X": farad(1.1 * FF), "u2:A": farad(1.05 * FF)}
    assert reports["mid"].subtracted == farad(2.15 * FF)
    assert reports["mid"].routing_over_cells == 0.0
    assert reports["mid"].coupling == farad(1.5 * FF)
    assert reports["mid"].total == farad(1.65 * FF + 1.5 * FF)
    assert [r.shortfall for r in reports.values()] == [farad(0.0)] * 3


def test_cell_capacitance_beyond_the_block_is_clamped_as_shortfall():
    caps = net_caps(out_ground=0.5)
    assert caps.ground["out"] == 0.0
    assert caps.reports["out"].shortfall == farad(0.25 * FF)
    assert caps.reports["out"].subtracted == farad(1.1 * FF)
    assert caps.reports["out"].magic_total == farad(1.35 * FF)
    assert caps.reports["in"].shortfall == 0.0 and caps.reports["mid"].shortfall == 0.0


# resistor network of the routes

def routed(*segments: Segment, vias: tuple[Via, ...] = ()) -> Net:
    return Net("n", "SIGNAL", (), segments, vias)


def builder_of(net: Net, tech, piece_um: float = 100.0):
    builder = network._Builder()
    network.route_network(builder, net.name, 0, net.segments, net.vias, tech, piece_um)
    return builder


def resistors(builder) -> dict[frozenset, float]:
    out = {}
    for a, b, ohm in builder.res:
        key = frozenset({(builder.layer[a], *builder.xy[a]), (builder.layer[b], *builder.xy[b])})
        assert key not in out
        out[key] = ohm
    return out


def end(layer, x, y):
    return (layer, x, y)


def as_network(builder, names=("n",)) -> RCNetwork:
    count = len(builder.names)
    res = np.array(builder.res, dtype=float).reshape(-1, 3)
    empty = np.zeros(0, dtype=np.int64)
    return RCNetwork(list(builder.names), np.array(builder.net_of, dtype=np.int64), list(names), np.zeros(count),
                     res[:, 0].astype(np.int64), res[:, 1].astype(np.int64), res[:, 2], empty, empty.copy(),
                     np.zeros(0), dict(builder.pins))


def test_l_shaped_route_through_a_via(tech):
    net = routed(Segment("met1", 0.0, 0.0, 10.0, 0.0, 0.14), Segment("met2", 10.0, 0.0, 10.0, 5.0, 0.28),
                 vias=(Via(10.0, 0.0, "met1", "met2", 2, "M1M2_PR"),))
    builder = builder_of(net, tech)

    assert resistors(builder) == {
        frozenset({end("met1", 0.0, 0.0), end("met1", 10.0, 0.0)}): approx(tech.sheet_ohm_sq["met1"] * 10 / 0.14),
        frozenset({end("met1", 10.0, 0.0), end("met2", 10.0, 0.0)}): approx(tech.via_ohm[("met1", "met2")] / 2),
        frozenset({end("met2", 10.0, 0.0), end("met2", 10.0, 5.0)}): approx(tech.sheet_ohm_sq["met2"] * 5 / 0.28),
    }
    assert sorted(builder.names) == ["n:1", "n:2", "n:3", "n:4"]
    assert [(p.layer, p.length) for p in builder.pieces[0]] == [("met1", um(10.0)), ("met2", um(5.0))]


def test_t_join_splits_the_through_segment(tech):
    net = routed(Segment("li1", 0.0, 0.0, 10.0, 0.0, 0.17), Segment("li1", 4.0, 0.0, 4.0, 6.0, 0.17))
    sheet = tech.sheet_ohm_sq["li1"]
    assert resistors(builder_of(net, tech)) == {
        frozenset({end("li1", 0.0, 0.0), end("li1", 4.0, 0.0)}): approx(sheet * 4 / 0.17),
        frozenset({end("li1", 4.0, 0.0), end("li1", 10.0, 0.0)}): approx(sheet * 6 / 0.17),
        frozenset({end("li1", 4.0, 0.0), end("li1", 4.0, 6.0)}): approx(sheet * 6 / 0.17),
    }


def test_long_segment_is_cut_into_equal_pieces(tech):
    builder = builder_of(routed(Segment("met3", 0.0, 1.0, 25.0, 1.0, 0.3)), tech, piece_um=10.0)
    third = 25 / 3
    assert [(p.x0, p.x1) for p in builder.pieces[0]] == [(0.0, um(third)), (um(third), um(2 * third)),
                                                          (um(2 * third), 25.0)]
    assert [ohm for _, _, ohm in builder.res] == [approx(tech.sheet_ohm_sq["met3"] * 25 / 3 / 0.3)] * 3


def pin_shape(x0, y0, x1, y1, layer="met1"):
    return (Shape(layer, x0, y0, x1, y1),)


@pytest.mark.parametrize("gap, fits", [(0.499, True), (0.501, False)])
def test_pin_within_reach_attaches_and_just_past_fails(tech, gap, fits):
    builder = builder_of(routed(Segment("met1", 0.0, 0.0, 10.0, 0.0, 0.14)), tech)
    shapes = pin_shape(10.0 + gap, -0.1, 10.5 + gap, 0.1)
    if fits:
        node = network.attach_pin(builder, 0, "u1:A", Pin("u1", "A", "I"), shapes, tech, 0.5)
        assert builder.xy[node] == (10.0, 0.0)
        assert builder.names[node] == "u1:A"
        assert builder.pins == {node: Pin("u1", "A", "I")}
    else:
        with pytest.raises(NetworkError, match=r"pin u1:A is 0\.501 um from the nearest route node of its net"):
            network.attach_pin(builder, 0, "u1:A", Pin("u1", "A", "I"), shapes, tech, 0.5)


def test_second_pin_on_one_route_node_gets_its_own(tech):
    builder = builder_of(routed(Segment("li1", 0.0, 0.0, 10.0, 0.0, 0.17)), tech)
    first = network.attach_pin(builder, 0, "u1:A", Pin("u1", "A", "I"), pin_shape(-0.1, -0.1, 0.1, 0.1, "li1"),
                               tech, 0.5)
    second = network.attach_pin(builder, 0, "u2:A", Pin("u2", "A", "I"), pin_shape(-0.2, -0.2, 0.0, 0.1, "li1"),
                                tech, 0.5)

    assert first != second and builder.xy[first] == (0.0, 0.0)
    assert builder.xy[second] == (um(-0.1), um(-0.05)) and builder.layer[second] == "li1"
    assert (builder.names[first], builder.names[second]) == ("u1:A", "u2:A")
    assert builder.res[-1] == (first, second, approx(tech.sheet_ohm_sq["li1"]))
    assert len(builder.res) == 2
    network.check_connected(as_network(builder))


def test_routes_meeting_only_in_a_pin_shape_are_joined_once(tech):
    # route 1 comes down to li1 at the left of the pin, route 2 leaves from its right; neither reaches the other
    net = routed(Segment("met1", -5.0, 0.25, 0.2, 0.25, 0.14), Segment("li1", 0.2, 0.25, 0.6, 0.25, 0.17),
                 Segment("li1", 1.5, 0.25, 1.8, 0.25, 0.17), Segment("met1", 1.8, 0.25, 7.0, 0.25, 0.14),
                 vias=(Via(0.2, 0.25, "li1", "met1", 1, "L1M1_PR"), Via(1.8, 0.25, "li1", "met1", 1, "L1M1_PR")))
    builder = builder_of(net, tech)
    shapes = pin_shape(0.0, 0.0, 2.0, 0.5, "li1")
    node = network.attach_pin(builder, 0, "u1:A", Pin("u1", "A", "I"), shapes, tech, 0.5)
    before = len(builder.res)
    with pytest.raises(NetworkError, match=r"net n falls into 2 parts"):
        network.check_connected(as_network(builder))

    network.link_through_pins(builder, 0, [(node, shapes), (node, shapes)], tech)

    assert len(builder.res) == before + 1
    a, b, ohm = builder.res[-1]
    assert a == node and builder.layer[b] == "li1"
    squares = (abs(builder.xy[a][0] - builder.xy[b][0]) + abs(builder.xy[a][1] - builder.xy[b][1])) / 0.5
    assert ohm == approx(tech.sheet_ohm_sq["li1"] * max(1.0, squares))
    assert len(builder.res) == len(builder.names) - 1
    network.check_connected(as_network(builder))


def test_net_in_two_pieces_fails_naming_a_cut_off_node(tech):
    builder = builder_of(routed(Segment("met1", 0.0, 0.0, 10.0, 0.0, 0.14), Segment("met1", 0.0, 5.0, 10.0, 5.0, 0.14)),
                         tech)
    cut = builder.names[2]
    with pytest.raises(NetworkError, match=rf"net n falls into 2 parts; node {cut} is cut off"):
        network.check_connected(as_network(builder))


# coupling placed by geometry

def piece(layer, x0, y0, x1, y1, a, b, width=0.14):
    return Piece(layer, x0, y0, x1, y1, width, a, b)


def beside(separation: float) -> tuple[list[Piece], list[Piece]]:
    """Two met1 wires of 0.14 um on parallel tracks, the edges separation apart, overlapping from x = 4 to 10."""
    return [piece("met1", 0.0, 0.0, 10.0, 0.0, 0, 1)], [piece("met1", 4.0, separation + 0.14, 20.0, separation + 0.14,
                                                              10, 11)]


def test_parallel_wires_within_the_halo_give_one_stretch_of_their_overlap(tech):
    victim, aggressor = beside(tech.sidehalo_um - 0.01)
    found = network.stretches(victim, aggressor, tech.sidehalo_um)
    assert len(found) == 1
    # the metal faces the other wire from x = 3.93 to 10.07, with the ends half a width past the centre lines
    assert found[0][4] == um(6.14)


def test_parallel_wires_just_past_the_halo_give_none(tech):
    victim, aggressor = beside(tech.sidehalo_um + 0.01)
    assert network.stretches(victim, aggressor, tech.sidehalo_um) == []
    assert network.spread_coupling(victim, aggressor, 1.0 * FF, tech.sidehalo_um) is None


def crossing(upper: str) -> tuple[list[Piece], list[Piece]]:
    return [piece("met1", 0.0, 0.0, 10.0, 0.0, 0, 1)], [piece(upper, 4.0, -5.0, 4.0, 5.0, 10, 11)]


def test_crossing_on_neighbouring_layers_gives_one_stretch(tech):
    victim, aggressor = crossing("met2")
    found = network.stretches(victim, aggressor, tech.sidehalo_um)
    assert len(found) == 1
    assert (found[0][1], found[0][3]) == (um(0.4), um(0.5))

    shares = network.spread_coupling(victim, aggressor, 2.0 * FF, tech.sidehalo_um)
    assert shares == {(0, 10): farad(0.6 * FF), (0, 11): farad(0.6 * FF), (1, 10): farad(0.4 * FF),
                      (1, 11): farad(0.4 * FF)}


def test_crossing_two_layers_apart_gives_none(tech):
    victim, aggressor = crossing("met3")
    assert network.stretches(victim, aggressor, tech.sidehalo_um) == []


def test_swapped_nets_give_the_same_total_and_mirrored_pairs(tech):
    victim, aggressor = beside(2.0)
    forward = network.spread_coupling(victim, aggressor, 3.0 * FF, tech.sidehalo_um)
    backward = network.spread_coupling(aggressor, victim, 3.0 * FF, tech.sidehalo_um)

    assert sum(forward.values()) == farad(3.0 * FF)
    assert sum(backward.values()) == farad(3.0 * FF)
    assert {(b, a): share for (a, b), share in backward.items()} == {k: farad(v) for k, v in forward.items()}


@pytest.mark.parametrize("reverse", [False, True])
def test_coupling_goes_in_proportion_to_stretch_length(tech, reverse):
    # the short aggressor wire runs beside victim wire 0-1, the long one beside wire 2-3, each within its span
    victim = [piece("met1", 0.0, 0.0, 40.0, 0.0, 0, 1), piece("met1", 0.0, 30.0, 40.0, 30.0, 2, 3)]
    aggressor = [piece("met1", 10.0, 1.0, 12.0, 1.0, 10, 11), piece("met1", 10.0, 31.0, 16.0, 31.0, 12, 13)]
    if reverse:
        victim.reverse()
        aggressor.reverse()
    shares = network.spread_coupling(victim, aggressor, 8.0 * FF, tech.sidehalo_um)

    short = sum(v for (a, b), v in shares.items() if a in (0, 1))
    long = sum(v for (a, b), v in shares.items() if a in (2, 3))
    assert short + long == farad(8.0 * FF)
    assert short == farad(8.0 * FF * 2.14 / (2.14 + 6.14))
    assert long == farad(8.0 * FF * 6.14 / (2.14 + 6.14))
    assert {b for (a, b) in shares if a in (0, 1)} == {10, 11}


@pytest.mark.parametrize("lengths", [(2.0, 6.0), (6.0, 2.0)])
def test_ground_spreads_by_the_weight_of_each_piece(lengths):
    first, second = lengths
    pieces = [piece("met1", 0.0, 0.0, first, 0.0, 0, 1), piece("met1", first, 0.0, first + second, 0.0, 1, 2)]
    shares = network.spread_ground(pieces, [0, 1, 2], 8.0 * FF, lambda p: p.length ** 2)

    total = first ** 2 + second ** 2
    assert shares == {0: farad(4.0 * FF * first ** 2 / total), 1: farad(4.0 * FF),
                      2: farad(4.0 * FF * second ** 2 / total)}
    assert sum(shares.values()) == farad(8.0 * FF)


def test_ground_of_a_net_without_route_goes_evenly_to_its_pins():
    assert network.spread_ground([], [4, 7], 3.0 * FF, lambda p: 1.0) == {4: farad(1.5 * FF), 7: farad(1.5 * FF)}


def landed_in_a_cell(tech):
    """Route 1 reaches the met1 pin at x 0 to 3; route 2 lands through a via on li1 at x 5, inside the cell
    (x 0 to 6) but off the pin that the kit's LEF gives, as the flow's router does on the X of xor2_4."""
    net = routed(Segment("met1", -5.0, 0.25, 0.5, 0.25, 0.14), Segment("met1", 5.0, 0.25, 9.0, 0.25, 0.14),
                 vias=(Via(5.0, 0.25, "li1", "met1", 1, "L1M1_PR"),))
    builder = builder_of(net, tech)
    shapes = pin_shape(0.0, 0.0, 3.0, 0.5, "met1")
    node = network.attach_pin(builder, 0, "u1:X", Pin("u1", "X", "O"), shapes, tech, 0.5)
    return builder, node, shapes


def test_route_landing_on_a_cells_own_li1_is_joined_to_its_pin(tech):
    builder, node, shapes = landed_in_a_cell(tech)
    with pytest.raises(NetworkError, match=r"net n falls into 2 parts"):
        network.check_connected(as_network(builder))

    assert network.link_through_cells(builder, 0, [(node, shapes)], [(0.0, 0.0, 6.0, 2.72)], tech) == 1
    a, b, ohm = builder.res[-1]
    assert a == node and builder.layer[b] == "li1" and builder.xy[b] == (5.0, 0.25)

    # 2 um of li1 from the landing to the pin's edge at x 3, at 0.17 um wide, and the li1 to met1 contact
    assert ohm == approx(tech.sheet_ohm_sq["li1"] * 2.0 / 0.17 + tech.via_ohm[("li1", "met1")])
    network.check_connected(as_network(builder))
    assert network.link_through_cells(builder, 0, [(node, shapes)], [(0.0, 0.0, 6.0, 2.72)], tech) == 0


def test_route_landing_outside_the_cell_is_left_apart(tech):
    builder, node, shapes = landed_in_a_cell(tech)
    assert network.link_through_cells(builder, 0, [(node, shapes)], [(0.0, 0.0, 4.9, 2.72)], tech) == 0
    assert network.link_through_cells(builder, 0, [(node, shapes)], [None], tech) == 0
    with pytest.raises(NetworkError, match=r"net n falls into 2 parts"):
        network.check_connected(as_network(builder))
