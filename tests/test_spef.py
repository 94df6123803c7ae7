import itertools
import re
from pathlib import Path

import numpy as np
import pytest

from isocross.extraction.rc import Pin, RCNetwork
from isocross.reduction import spef
from isocross.reduction.spef import SpefError, pin_directions, read_spef, res_is_tree, write_spef

FIXTURES = Path(__file__).parent / "fixtures"
FF = 1e-15


def make_network(nodes, resistors, couplings=(), pins=None):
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


def coupled_nets():
    nodes = [
        ("u1:X", "victim", 0.21 * FF), ("victim:1", "victim", 1.234567891 * FF),
        ("victim:2", "victim", 0.7 * FF), ("u2:D", "victim", 0.0), ("victim:3", "victim", 0.33 * FF),
        ("u3:A", "victim", 0.05 * FF),
        ("in1", "agg[0]", 0.4 * FF), ("agg[0]:1", "agg[0]", 2.5 * FF),
        ("adrv[0].u:A", "agg[0]", 0.1 * FF),
        ("u2:Q", "q", 0.2 * FF), ("q", "q", 0.3 * FF),
    ]
    resistors = [
        ("u1:X", "victim:1", 12.5), ("victim:1", "victim:2", 101.25), ("victim:2", "u2:D", 3.3),
        ("victim:2", "victim:3", 47.0), ("victim:3", "u3:A", 8.125),
        ("in1", "agg[0]:1", 20.7286), ("agg[0]:1", "adrv[0].u:A", 9.24915),
        ("u2:Q", "q", 5.5),
    ]
    couplings = [
        ("victim:1", "agg[0]:1", 0.7 * FF),
        ("adrv[0].u:A", "victim:2", 0.3 * FF),
        ("u3:A", "in1", 0.05 * FF),
    ]
    pins = {
        "u1:X": Pin("u1", "X", "O"), "u2:D": Pin("u2", "D", "I"), "u3:A": Pin("u3", "A", "I"),
        "in1": Pin("", "in1", "I"), "adrv[0].u:A": Pin("adrv[0].u", "A", "I"),
        "u2:Q": Pin("u2", "Q", "O"), "q": Pin("", "q", "O"),
    }
    return make_network(nodes, resistors, couplings, pins)


def write(network, path):
    directions, ports = pin_directions(network)
    write_spef(network, path, "block", directions, ports)
    return path


def elements(network):
    names = network.node_names
    ground = {names[n]: (network.net_names[network.node_net[n]], float(network.ground_cap[n]))
              for n in range(len(names))}
    resistors = sorted((tuple(sorted((names[a], names[b]))), float(r))
                       for a, b, r in zip(network.res_a, network.res_b, network.res_ohm))
    couplings = sorted((tuple(sorted((names[a], names[b]))), float(c))
                       for a, b, c in zip(network.cc_a, network.cc_b, network.cc_farad))
    pins = {names[n]: (p.instance, p.pin, p.direction) for n, p in network.pins.items()}
    return ground, resistors, couplings, pins


def assert_same(first, second):
    ground, resistors, couplings, pins = elements(first)
    ground2, resistors2, couplings2, pins2 = elements(second)
    assert pins2 == pins
    assert ground2.keys() == ground.keys()
    for name, (net, farad) in ground.items():
        assert ground2[name][0] == net
        assert ground2[name][1] == pytest.approx(farad, rel=1e-9, abs=0)
    assert [pair for pair, _ in resistors2] == [pair for pair, _ in resistors]
    assert [r for _, r in resistors2] == pytest.approx([r for _, r in resistors], rel=1e-9, abs=0)
    assert [pair for pair, _ in couplings2] == [pair for pair, _ in couplings]
    assert [c for _, c in couplings2] == pytest.approx([c for _, c in couplings], rel=1e-9, abs=0)


def test_round_trip(tmp_path):
    network = coupled_nets()
    back = read_spef(write(network, tmp_path / "block.spef"))
    assert back.net_names == network.net_names
    assert_same(network, back)
    for net in range(len(network.net_names)):
        assert back.total_cap(net) == pytest.approx(network.total_cap(net), rel=1e-9, abs=0)


def test_port_convention(tmp_path):
    text = write(coupled_nets(), tmp_path / "block.spef").read_text()
    assert "*PORTS\nin1 I\nq O\n" in text
    assert "*P in1 I" in text and "*P q O" in text
    back = read_spef(tmp_path / "block.spef")
    node = back.node_names.index("in1")
    assert back.pins[node] == Pin("", "in1", "I")


def test_coupling_listed_in_both_nets_is_read_once(tmp_path):
    network = coupled_nets()
    text = write(network, tmp_path / "block.spef").read_text()
    cap_sections = re.findall(r"\*CAP\n(.*?)\*RES", text, re.S)
    coupling_lines = [line for section in cap_sections for line in section.splitlines() if len(line.split()) == 4]
    assert len(coupling_lines) == 2 * len(network.cc_farad)
    back = read_spef(tmp_path / "block.spef")
    assert len(back.cc_farad) == len(network.cc_farad)
    victim, aggressor = back.net_index("victim"), back.net_index("agg[0]")
    assert back.coupling_between(victim, aggressor) == pytest.approx(1.05 * FF, rel=1e-9, abs=0)


def test_total_line_counts_every_coupling(tmp_path):
    text = write(coupled_nets(), tmp_path / "block.spef").read_text()
    totals = dict(re.findall(r"^\*D_NET (\S+) (\S+)$", text, re.M))
    victim = 0.21 + 1.234567891 + 0.7 + 0.33 + 0.05 + 0.7 + 0.3 + 0.05
    assert float(totals["*1"]) == pytest.approx(victim * 1e-3, rel=1e-9, abs=0)


def test_write_is_reproducible(tmp_path):
    first = write(coupled_nets(), tmp_path / "first.spef").read_bytes()
    second = write(coupled_nets(), tmp_path / "second.spef").read_bytes()
    assert first == second


def test_write_replaces_the_old_file_whole(tmp_path):
    path = tmp_path / "block.spef"
    path.write_text("an older file\n")
    write(coupled_nets(), path)
    assert path.read_text().startswith('*SPEF "IEEE 1481-1998"')
    assert sorted(p.name for p in tmp_path.iterdir()) == ["block.spef"]


def test_every_res_section_is_a_tree(tmp_path):
    back = read_spef(write(coupled_nets(), tmp_path / "block.spef"))
    assert all(res_is_tree(back, net) for net in range(len(back.net_names)))


def test_res_is_tree_finds_loops():
    nodes = [("d:X", "n", 0.0), ("n:1", "n", 0.0), ("n:2", "n", 0.0), ("s:A", "n", 0.0)]
    tree = make_network(nodes, [("d:X", "n:1", 1.0), ("n:1", "n:2", 1.0), ("n:1", "s:A", 1.0)])
    assert res_is_tree(tree, 0)
    loop = make_network(nodes, [("d:X", "n:1", 1.0), ("n:1", "n:2", 1.0), ("n:2", "s:A", 1.0),
                                ("s:A", "d:X", 1.0)])
    assert not res_is_tree(loop, 0)
    parallel = make_network(nodes, [("d:X", "n:1", 1.0), ("n:1", "n:2", 1.0), ("n:1", "n:2", 2.0)])
    assert not res_is_tree(parallel, 0)
    split = make_network(nodes, [("d:X", "n:1", 1.0), ("n:2", "s:A", 1.0)])
    assert not res_is_tree(split, 0)


def rewrite(tmp_path, edit):
    path = write(coupled_nets(), tmp_path / "block.spef")
    lines = path.read_text().splitlines()
    lines = edit(lines)
    path.write_text("\n".join(lines) + "\n")
    return path


def test_duplicate_d_net_fails(tmp_path):
    def duplicate(lines):
        start = lines.index(next(line for line in lines if line.startswith("*D_NET *3 ")))
        return lines + [""] + lines[start:]

    path = rewrite(tmp_path, duplicate)
    line = max(k for k, text in enumerate(path.read_text().splitlines(), start=1) if text.startswith("*D_NET *3 "))
    with pytest.raises(SpefError, match=rf"block.spef:{line}: duplicate \*D_NET for net q"):
        read_spef(path)


def test_garbled_line_fails_with_its_number(tmp_path):
    garbled = {}

    def garble(lines):
        k = lines.index("*RES")
        lines[k + 1] = "1 *1:1"
        garbled["line"] = k + 2
        return lines

    path = rewrite(tmp_path, garble)
    with pytest.raises(SpefError, match=rf"block.spef:{garbled['line']}: unparsed line"):
        read_spef(path)


def test_truncated_file_fails(tmp_path):
    path = rewrite(tmp_path, lambda lines: lines[:-1])
    line = max(k for k, text in enumerate(path.read_text().splitlines(), start=1) if text.startswith("*D_NET"))
    with pytest.raises(SpefError, match=rf"block.spef:{line}: \*D_NET q has no \*END"):
        read_spef(path)


def test_unknown_unit_fails(tmp_path):
    path = rewrite(tmp_path, lambda lines: [line.replace("*C_UNIT 1 PF", "*C_UNIT 1 XF") for line in lines])
    with pytest.raises(SpefError, match=r"block.spef:12: unknown unit 1 XF"):
        read_spef(path)


def test_node_of_unknown_net_fails(tmp_path):
    def stray(lines):
        k = lines.index("*RES")
        return lines[:k] + ["99 *1:1 ghost:3 0.001"] + lines[k:]

    path = rewrite(tmp_path, stray)
    line = path.read_text().splitlines().index("99 *1:1 ghost:3 0.001") + 1
    with pytest.raises(SpefError, match=rf"block.spef:{line}: node ghost:3 belongs to no \*D_NET"):
        read_spef(path)


def test_unmapped_index_fails(tmp_path):
    def stray(lines):
        k = lines.index("*RES")
        return lines[:k] + ["99 *1:1 *77:3 0.001"] + lines[k:]

    path = rewrite(tmp_path, stray)
    with pytest.raises(SpefError, match=r"\*77 is not in the \*NAME_MAP"):
        read_spef(path)


def test_unequal_coupling_in_two_nets_fails(tmp_path):
    def skew(lines):
        k = next(k for k, line in enumerate(lines) if line.endswith(" *1:1 0.0007"))
        lines[k] = lines[k].replace("0.0007", "0.0008")
        return lines

    path = rewrite(tmp_path, skew)
    with pytest.raises(SpefError, match=r"coupling between victim:1 and agg\[0\]:1 is"):
        read_spef(path)


def test_file_without_header_fails(tmp_path):
    path = rewrite(tmp_path, lambda lines: lines[1:])
    with pytest.raises(SpefError, match=r"block.spef:1: the file does not begin with \*SPEF"):
        read_spef(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(SpefError, match="absent.spef"):
        read_spef(tmp_path / "absent.spef")


def test_scale_words(tmp_path):
    path = tmp_path / "units.spef"
    path.write_text("\n".join([
        '*SPEF "IEEE 1481-1998"', '*DESIGN "units"', '*DATE "x"', '*VENDOR "x"', '*PROGRAM "x"', '*VERSION "x"',
        '*DESIGN_FLOW "PIN_CAP NONE"', "*DIVIDER /", "*DELIMITER :", "*BUS_DELIMITER [ ]",
        "*T_UNIT 1 PS", "*C_UNIT 1 FF", "*R_UNIT 1 KOHM", "*L_UNIT 1 HENRY", "",
        "*D_NET n 3.5", "*CONN", "*I u1:X O", "*I u2:A I", "*CAP", "1 u1:X 1.5", "2 n:1 2", "*RES",
        "1 u1:X n:1 0.25", "2 n:1 u2:A 2", "*END", ""]))
    network = read_spef(path)
    assert network.node_names == ["u1:X", "u2:A", "n:1"]
    assert network.ground_cap.tolist() == pytest.approx([1.5 * FF, 0.0, 2 * FF], rel=1e-12, abs=0)
    assert network.res_ohm.tolist() == pytest.approx([250.0, 2000.0], rel=1e-12, abs=0)


def test_missing_direction_fails(tmp_path):
    network = coupled_nets()
    directions, ports = pin_directions(network)
    del directions[("u3", "A")]
    with pytest.raises(ValueError, match="no direction for pin u3:A of net victim"):
        write_spef(network, tmp_path / "block.spef", "block", directions, ports)
    directions, ports = pin_directions(network)
    del ports["q"]
    with pytest.raises(ValueError, match="no direction for port q of net q"):
        write_spef(network, tmp_path / "block.spef", "block", directions, ports)


def test_duplicate_net_name_fails(tmp_path):
    network = coupled_nets()
    network.net_names[2] = "victim"
    directions, ports = pin_directions(network)
    with pytest.raises(ValueError, match="net victim appears twice"):
        write_spef(network, tmp_path / "block.spef", "block", directions, ports)


def test_internal_node_name_must_carry_its_net(tmp_path):
    network = coupled_nets()
    network.node_names[network.node_names.index("victim:3")] = "victim:3a"
    directions, ports = pin_directions(network)
    with pytest.raises(ValueError, match="internal node victim:3a of net victim"):
        write_spef(network, tmp_path / "block.spef", "block", directions, ports)


def test_openrcx_excerpt():
    path = FIXTURES / "openrcx_excerpt.spef"
    network = read_spef(path)
    text = path.read_text()
    name_map = dict(re.findall(r"^(\*\d+) (\S+)$", text, re.M))
    totals = re.findall(r"^\*D_NET (\S+) (\S+)$", text, re.M)
    assert [name_map[index] for index, _ in totals] == network.net_names == ["net14", "net85", "net96"]

    # every value is printed with six significant digits, so a sum of them is within 1e-5 of the printed total
    for index, total in totals:
        net = network.net_index(name_map[index])
        assert network.total_cap(net) == pytest.approx(float(total) * 1e-12, rel=1e-5, abs=0)
        assert res_is_tree(network, net)

    assert len(network.cc_farad) == 1
    a, b = sorted((network.node_names[network.cc_a[0]], network.node_names[network.cc_b[0]]))
    assert (a, b) == ("adrv[21].u:A", "net85:12")
    assert network.cc_farad[0] == pytest.approx(0.188162 * FF, rel=1e-12, abs=0)
    pins = {network.node_names[n]: (p.instance, p.pin, p.direction) for n, p in network.pins.items()}
    assert pins["adrv[31].u:Y"] == ("adrv[31].u", "Y", "O")
    assert pins["output96:A"] == ("output96", "A", "I")
    assert len(network.res_ohm) == 9


# names

@pytest.mark.parametrize("name, bus, written", [
    ("rx[0].dfxtp", False, r"rx\[0\]\.dfxtp"),
    ("agg[0]", True, "agg[0]"),
    ("agg[0]", False, r"agg\[0\]"),
    ("a.b[12]", True, r"a\.b[12]"),
    ("m[1][2]", True, r"m\[1\][2]"),
    ("w[x]", True, r"w\[x\]"),
    ("net_7", True, "net_7"),
    ("a:b", True, r"a\:b"),
    ("ua/n[0]", True, "ua/n[0]"),
    ("ua/rx[1].ff", False, r"ua/rx\[1\]\.ff"),
])
def test_spef_name_escapes_all_but_a_trailing_bus_bit_and_the_divider(name, bus, written):
    assert spef.spef_name(name, bus) == written
    assert re.sub(r"\\(.)", r"\1", written) == name


def test_written_names_are_escaped_and_read_back_plain(tmp_path):
    path = write(coupled_nets(), tmp_path / "block.spef")
    name_map = dict(re.findall(r"^(\*\d+) (\S+)$", path.read_text(), re.M))
    assert "agg[0]" in name_map.values()
    assert r"adrv\[0\]\.u" in name_map.values()
    back = read_spef(path)
    assert "agg[0]" in back.net_names
    assert {p.instance for p in back.pins.values()} == {"", "u1", "u2", "u3", "adrv[0].u"}


@pytest.mark.parametrize("name", ["a b", "caf\u00e9", "tab\there"])
def test_unwritable_instance_name_fails(tmp_path, name):
    network = coupled_nets()
    node = network.node_names.index("u3:A")
    network.node_names[node] = f"{name}:A"
    network.pins[node] = Pin(name, "A", "I")
    directions, ports = pin_directions(network)
    with pytest.raises(ValueError, match="cannot be written to SPEF"):
        write_spef(network, tmp_path / "block.spef", "block", directions, ports)


def test_escaped_and_bus_forms_of_one_net_fail(tmp_path):
    def both(lines):
        k = lines.index("*D_NET *3 0.0005")
        lines[k] = r"*D_NET agg\[0\] 0.0005"
        return lines

    path = rewrite(tmp_path, both)
    line = path.read_text().splitlines().index(r"*D_NET agg\[0\] 0.0005") + 1
    with pytest.raises(SpefError, match=rf"block.spef:{line}: duplicate \*D_NET for net agg\[0\]"):
        read_spef(path)


# resistor trees

def mesh(size, drop=()):
    """size x size nodes on one net, pins on the four corners, resistors between neighbours."""
    corners = {(0, 0): Pin("d", "X", "O"), (0, size - 1): Pin("s1", "A"),
               (size - 1, 0): Pin("s2", "A"), (size - 1, size - 1): Pin("s3", "A")}
    names = {}
    for row, column in itertools.product(range(size), repeat=2):
        pin = corners.get((row, column))
        names[row, column] = f"{pin.instance}:{pin.pin}" if pin else f"m:{row * size + column}"
    resistors = [(names[row, column], names[row, column + 1], 10.0 + row) for row in range(size)
                 for column in range(size - 1)]
    resistors += [(names[row, column], names[row + 1, column], 20.0 + column) for row in range(size - 1)
                  for column in range(size)]
    resistors = [element for k, element in enumerate(resistors) if k not in drop]
    nodes = [(name, "m", 0.1 * FF) for name in names.values()]
    return make_network(nodes, resistors, pins={names[place]: pin for place, pin in corners.items()})


def horizontal_but_first_column(size):
    """Indices of horizontal resistors off the first column, whose removal leaves a spanning comb."""
    return [row * (size - 1) + column for row in range(1, size) for column in range(size - 1)]


@pytest.mark.parametrize("size", [2, 3])
def test_mesh_is_refused(tmp_path, size):
    path = tmp_path / "mesh.spef"
    with pytest.raises(ValueError, match=r"net m cannot be written to SPEF, its \*RES section is not a tree "
                                         r"\(resistor \S+ \S+ closes a loop\)"):
        write(mesh(size), path)
    assert not path.exists()


@pytest.mark.parametrize("size", [2, 3])
def test_spanning_tree_of_the_mesh_is_written(tmp_path, size):
    comb = horizontal_but_first_column(size)
    network = mesh(size, drop=comb)
    assert len(network.res_ohm) == size * size - 1
    back = read_spef(write(network, tmp_path / "tree.spef"))
    assert res_is_tree(back, 0)
    assert_same(network, back)


@pytest.mark.parametrize("size", [2, 3])
def test_one_resistor_more_than_a_tree_is_refused(tmp_path, size):
    comb = horizontal_but_first_column(size)
    network = mesh(size, drop=comb[1:])
    assert len(network.res_ohm) == size * size
    with pytest.raises(ValueError, match=r"net m cannot be written.*closes a loop"):
        write(network, tmp_path / "loop.spef")


@pytest.mark.parametrize("size", [2, 3])
def test_net_in_two_pieces_is_refused(tmp_path, size):
    comb = horizontal_but_first_column(size)
    network = mesh(size, drop=comb + [0])
    assert len(network.res_ohm) == size * size - 2
    with pytest.raises(ValueError, match=r"net m cannot be written.*node \S+ has no resistive path to d:X"):
        write(network, tmp_path / "split.spef")
