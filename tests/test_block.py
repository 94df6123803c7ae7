import re
from pathlib import Path

import numpy as np
import pytest

from isocross.block.block import instance_cells
from isocross.extraction import routes
from isocross.extraction.rc import Pin, RCNetwork
from isocross.kit.pdk import KIT, LIBRARY, pdk_root
from isocross.reduction.spef import pin_directions, read_spef, res_is_tree, write_spef
from isocross.sta import sta

BLOCK = Path(__file__).resolve().parent / "cases" / "block"
NETLIST = BLOCK / "xtblock.v"
SPEF = BLOCK / "xtblock.openrcx.spef"
SDC = BLOCK / "xtblock.sdc"
TT = pdk_root() / KIT / "libs.ref" / LIBRARY / "lib" / f"{LIBRARY}__tt_025C_1v80.lib"

STAGE = ("vdrv[0].u", "A", "Y", "rx[0].dfxtp", "CLK", 50e-12)


@pytest.fixture(scope="module")
def network():
    return read_spef(SPEF)


@pytest.fixture(scope="module")
def cells():
    return instance_cells(NETLIST)


@pytest.fixture(scope="module")
def rewritten(tmp_path_factory, network):
    path = tmp_path_factory.mktemp("block") / "xtblock.spef"
    directions, ports = pin_directions(network)
    write_spef(network, path, "xtblock", directions, ports)
    return path


# instance names

def test_every_spef_instance_finds_its_cell(network, cells):
    text = SPEF.read_text()
    name_map = dict(re.findall(r"^(\*\d+) (\S+)$", text, re.M))
    listed = {name_map[index] for index in re.findall(r"^\*I (\*\d+):", text, re.M)}
    instances = {pin.instance for pin in network.pins.values() if pin.instance}
    assert len(instances) == len(listed) == 209
    assert sum("." in name for name in instances) == 82
    assert sorted(instances - cells.keys()) == []


def test_cells_agree_with_the_spef_cell_attribute(cells):
    text = SPEF.read_text()
    name_map = dict(re.findall(r"^(\*\d+) (\S+)$", text, re.M))
    attributed = {re.sub(r"\\(.)", r"\1", name_map[index]): cell
                  for index, cell in re.findall(r"^\*I (\*\d+):\S+ [IOB] \*D (\S+)$", text, re.M)}
    assert len(attributed) == 209
    assert {name: cells[name] for name in attributed} == attributed
    assert cells["rx[0].dfxtp"] == "sky130_fd_sc_hd__dfxtp_1"
    assert cells["vdrv[0].u"] == "sky130_fd_sc_hd__inv_2"


def test_duplicate_instance_names_its_line(tmp_path):
    netlist = tmp_path / "twice.v"
    netlist.write_text("module twice (a, y);\n"
                       "  sky130_fd_sc_hd__inv_2 \\u[0].x  (.A(a), .Y(n));\n"
                       "  sky130_fd_sc_hd__inv_2 \\u[0].x  (.A(n), .Y(y));\n"
                       "endmodule\n")
    with pytest.raises(ValueError, match=r"twice\.v:3: instance u\[0\]\.x appears twice"):
        instance_cells(netlist)


def test_netlist_without_cells_is_named(tmp_path):
    netlist = tmp_path / "empty.v"
    netlist.write_text("module empty (a);\n  input a;\nendmodule\n")
    with pytest.raises(ValueError, match=r"empty\.v: no cell instance found"):
        instance_cells(netlist)


# drivers

def test_input_port_drives_and_output_port_loads(network):
    assert network.node_names[network.driver_node(network.net_index("agg[0]"))] == "agg[0]"
    assert network.node_names[network.driver_node(network.net_index("agg_q[0]"))] == "output72:X"


def test_every_block_net_has_one_driver(network):
    drivers = [network.pins[network.driver_node(net)] for net in range(len(network.net_names))]
    assert len(drivers) == 280
    assert sum(pin.instance == "" for pin in drivers) == 72


def one_net(pins):
    count = len(pins)
    return RCNetwork(
        node_names=[f"{p.instance}:{p.pin}" if p.instance else p.pin for p in pins],
        node_net=np.zeros(count, dtype=np.int64), net_names=["w"], ground_cap=np.zeros(count),
        res_a=np.zeros(count - 1, dtype=np.int64), res_b=np.arange(1, count, dtype=np.int64),
        res_ohm=np.ones(count - 1), cc_a=np.zeros(0, dtype=np.int64), cc_b=np.zeros(0, dtype=np.int64),
        cc_farad=np.zeros(0), pins=dict(enumerate(pins)))


@pytest.mark.parametrize("pins, count, named", [
    ([Pin("", "w", "I"), Pin("u1", "Y", "O"), Pin("u2", "A", "I")], 2, "w u1:Y"),
    ([Pin("u1", "Y", "O"), Pin("", "w", "I"), Pin("u2", "A", "I")], 2, "u1:Y w"),
    ([Pin("", "w", "O"), Pin("u2", "A", "I")], 0, ""),
    ([Pin("u1", "A", "I"), Pin("u2", "A", "I")], 0, ""),
])
def test_net_without_exactly_one_driver_is_named(pins, count, named):
    with pytest.raises(ValueError, match=rf"^net w has {count} driver pins{' ' + named if named else ''}$"):
        one_net(pins).driver_node(0)


@pytest.mark.parametrize("pins, driver", [
    ([Pin("u2", "A", "I"), Pin("", "w", "I")], 1),
    ([Pin("", "w", "O"), Pin("u1", "X", "O")], 1),
])
def test_single_driver_in_either_order(pins, driver):
    assert one_net(pins).driver_node(0) == driver


# spef written back

def test_block_spef_written_back_is_the_same_network(network, rewritten):
    assert all(res_is_tree(network, net) for net in range(len(network.net_names)))
    back = read_spef(rewritten)
    assert back.net_names == network.net_names
    assert back.node_names == network.node_names
    assert back.pins == network.pins
    assert back.ground_cap.tolist() == pytest.approx(network.ground_cap.tolist(), rel=1e-9, abs=0)
    assert back.res_ohm.tolist() == pytest.approx(network.res_ohm.tolist(), rel=1e-9, abs=0)
    assert back.cc_farad.tolist() == pytest.approx(network.cc_farad.tolist(), rel=1e-9, abs=0)
    name_map = dict(re.findall(r"^(\*\d+) (\S+)$", rewritten.read_text(), re.M))
    assert r"rx\[0\]\.dfxtp" in name_map.values() and "agg[0]" in name_map.values()


@pytest.mark.slow
def test_opensta_reads_the_written_block_spef(rewritten, tmp_path):
    drivers = sta.def_pins(routes.read_def(BLOCK / "xtblock.def"))
    check = sta.check_spef(NETLIST, TT, rewritten, SDC, "xtblock", tmp_path, drivers)
    assert check.report == ["Found 0 unannotated drivers.", "Found 0 partially unannotated drivers."]
    assert check.unrouted == []


@pytest.mark.slow
def test_written_block_spef_times_as_openrcx_own(rewritten, tmp_path):
    own = sta.stage_timing(NETLIST, TT, SPEF, SDC, "xtblock", [STAGE], tmp_path / "own")
    written = sta.stage_timing(NETLIST, TT, rewritten, SDC, "xtblock", [STAGE], tmp_path / "written")
    assert [(t.delay, t.ceff, t.sink_slew) for t in written] == [(t.delay, t.ceff, t.sink_slew) for t in own]


# hierarchical netlists

HIER = Path(__file__).resolve().parent / "cases" / "xthier" / "xthier.v"


def test_hierarchical_netlist_names_cells_by_path():
    cells = instance_cells(HIER)
    assert cells["ua/ff0"] == cells["ub/ff0"] == "sky130_fd_sc_hd__dfxtp_1"
    assert cells["ub/lat0"] == "sky130_fd_sc_hd__dlxtp_1" and cells["clkload0"] == "sky130_fd_sc_hd__clkbuf_1"
    assert "ff0" not in cells and "ua" not in cells


def nested(tmp_path, body, top_extra=""):
    netlist = tmp_path / "nested.v"
    netlist.write_text("module sub (a, y);\n" + body + "endmodule\n"
                       "module top (a, y);\n  sub u1 (.a(a), .y(y));\n  sub u2 (.a(a), .y(y));\n" + top_extra +
                       "endmodule\n")
    return netlist


def test_module_used_twice_gives_two_paths(tmp_path):
    cells = instance_cells(nested(tmp_path, "  sky130_fd_sc_hd__inv_2 x (.A(a), .Y(y));\n"))
    assert cells == {"u1/x": "sky130_fd_sc_hd__inv_2", "u2/x": "sky130_fd_sc_hd__inv_2"}


def test_duplicate_path_names_its_line(tmp_path):
    netlist = nested(tmp_path, "  sky130_fd_sc_hd__inv_2 x (.A(a), .Y(y));\n"
                               "  sky130_fd_sc_hd__inv_2 x (.A(a), .Y(y));\n")
    with pytest.raises(ValueError, match=r"nested\.v:3: instance u1/x appears twice"):
        instance_cells(netlist)


def test_instance_of_an_unknown_module_names_its_line(tmp_path):
    netlist = nested(tmp_path, "  nokit_cell x (.A(a), .Y(y));\n")
    with pytest.raises(ValueError, match=r"nested\.v:2: instance u1/x is of nokit_cell, which is neither a module"):
        instance_cells(netlist)


def test_two_top_modules_leave_the_top_unknown(tmp_path):
    text = ("module one (a);\n  sky130_fd_sc_hd__inv_2 x (.A(a));\nendmodule\n"
            "module two (a);\n  sky130_fd_sc_hd__buf_1 y (.A(a));\nendmodule\n")
    netlist = tmp_path / "both.v"
    netlist.write_text(text)
    with pytest.raises(ValueError, match=r"both\.v: 2 modules that no other instantiates \(one, two\)"):
        instance_cells(netlist)
    assert instance_cells(netlist, "two") == {"y": "sky130_fd_sc_hd__buf_1"}
    named = tmp_path / "one.v"
    named.write_text(text)
    assert instance_cells(named) == {"x": "sky130_fd_sc_hd__inv_2"}


def test_module_without_endmodule_names_its_line(tmp_path):
    netlist = tmp_path / "cut.v"
    netlist.write_text("module cut (a);\n  sky130_fd_sc_hd__inv_2 x (.A(a));\n")
    with pytest.raises(ValueError, match=r"cut\.v:1: module cut has no endmodule"):
        instance_cells(netlist)


def test_escaped_name_holding_the_divider_fails(tmp_path):
    netlist = tmp_path / "slash.v"
    netlist.write_text("module slash (a);\n  sky130_fd_sc_hd__inv_2 \\u/x  (.A(a));\nendmodule\n")
    with pytest.raises(ValueError, match=r"slash\.v:2: instance u/x holds the hierarchy divider /"):
        instance_cells(netlist)


@pytest.mark.parametrize("text, message", [
    ("module loop (a);\n  loop u (.a(a));\nendmodule\nmodule top (a);\n  loop v (.a(a));\nendmodule\n",
     r"bad\.v:2: module loop instantiates itself"),
    ("module sub (a);\nendmodule\nmodule sub (a);\nendmodule\n", r"bad\.v:3: module sub is defined twice"),
    ("  sky130_fd_sc_hd__inv_2 x (.A(a));\n", r"bad\.v: no module found"),
])
def test_garbled_module_structure_names_its_line(tmp_path, text, message):
    netlist = tmp_path / "bad.v"
    netlist.write_text(text)
    with pytest.raises(ValueError, match=message):
        instance_cells(netlist, "top" if "top" in text else None)
