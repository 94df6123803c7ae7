import re
from types import SimpleNamespace

import numpy as np
import pytest

from isocross.benches import userblock
from isocross.benches.userblock import CoverageError, Figures, Row
from isocross.block import block as blocks
from isocross.extraction.rc import Pin, RCNetwork
from isocross.extraction.victims import every_victim
from isocross.kit import pdk
from isocross.kit.cells import VictimError

DFXTP = "sky130_fd_sc_hd__dfxtp_1"
DLXTP = "sky130_fd_sc_hd__dlxtp_1"
DFRTP = "sky130_fd_sc_hd__dfrtp_4"
BUILT = (DFXTP, DLXTP)


def network(nets, couplings=()):
    """Nets as name -> (driver pin, [sink pins]), each pin on its own node joined to a middle node by a resistor.

    couplings are (net, net, farad) between the middle nodes."""
    names, node_net, pins, res = [], [], {}, []
    middle = {}
    for index, (net, (driver, sinks)) in enumerate(nets.items()):
        middle[net] = len(names)
        names.append(f"{net}:1")
        node_net.append(index)
        for pin in [driver, *sinks]:
            pins[len(names)] = pin
            names.append(f"{pin.instance}:{pin.pin}" if pin.instance else pin.pin)
            node_net.append(index)
            res.append((middle[net], len(names) - 1))
    cc = [(middle[a], middle[b], farad) for a, b, farad in couplings]
    return RCNetwork(names, np.array(node_net, dtype=np.int64), list(nets), np.full(len(names), 1e-15),
                     np.array([a for a, _ in res], dtype=np.int64), np.array([b for _, b in res], dtype=np.int64),
                     np.full(len(res), 10.0), np.array([a for a, _, _ in cc], dtype=np.int64),
                     np.array([b for _, b, _ in cc], dtype=np.int64), np.array([f for _, _, f in cc]), pins)


CELLS = {"u1": "sky130_fd_sc_hd__inv_2", "u2": "sky130_fd_sc_hd__inv_2", "g1": "sky130_fd_sc_hd__nand2_1",
         "ua/ff0": DFXTP, "ub/ff0": DFXTP, "ub/lat": DLXTP, "r4": DFRTP}


def block_network(aggressor_driver="u2", strength=1e-15):
    """Net v from u1 to the CLK of two flops; net a beside it, from the given driver to the latch's GATE."""
    return network({
        "v": (Pin("u1", "Y", "O"), [Pin("ub/ff0", "CLK"), Pin("ua/ff0", "CLK")]),
        "a": (Pin(aggressor_driver, "Y", "O"), [Pin("ub/lat", "GATE")]),
    }, [("v", "a", strength)])


def reason(net, network_, sink, cell=DFXTP):
    return userblock.reason_of(network_, net, cell, sink, CELLS, BUILT, set(range(len(network_.net_names))))


# victims

def test_a_net_with_two_receiver_pins_gives_two_victims(tmp_path):
    found = every_victim(block_network(), CELLS, tmp_path / "x.v")
    assert [(net, sink.instance, pin) for net, _, pin, sink in found] == [
        ("a", "ub/lat", "GATE"), ("v", "ua/ff0", "CLK"), ("v", "ub/ff0", "CLK")]


def test_pin_of_an_instance_not_in_the_netlist_fails(tmp_path):
    cells = {name: cell for name, cell in CELLS.items() if name != "ua/ff0"}
    with pytest.raises(VictimError, match=r"x\.v: no instance ua/ff0, which the network's pin ua/ff0:CLK names"):
        every_victim(block_network(), cells, tmp_path / "x.v")


# reasons to list a victim

def test_switchable_victim_has_no_reason():
    assert reason("v", block_network(), Pin("ua/ff0", "CLK")) is None


def test_unswitchable_victim_driver_is_named():
    nets = network({"v": (Pin("g1", "Y", "O"), [Pin("ua/ff0", "CLK")]), "a": (Pin("u2", "Y", "O"), [])},
                   [("v", "a", 1e-15)])
    assert reason("v", nets, Pin("ua/ff0", "CLK")) == "driver sky130_fd_sc_hd__nand2_1 not switchable yet"


def test_unswitchable_aggressor_driver_is_named():
    assert reason("v", block_network("g1"), Pin("ua/ff0", "CLK")) == \
        "aggressor a driver sky130_fd_sc_hd__nand2_1 not switchable yet"


def test_aggressor_below_the_share_leaves_no_aggressor():
    # 1e-15 ground on each of four nodes and 0.39e-16 coupling: just under 1% of the victim's 4.039 fF
    weak = block_network("g1", 0.39e-16)
    assert reason("v", weak, Pin("ua/ff0", "CLK")) == "no aggressor at or above 1% of its capacitance"
    strong = block_network("g1", 0.42e-16)
    assert reason("v", strong, Pin("ua/ff0", "CLK")).startswith("aggressor a driver")


def test_aggressor_that_the_sink_drives_is_not_stimulated():
    nets = network({"v": (Pin("u1", "Y", "O"), [Pin("ua/ff0", "D")]), "q": (Pin("ua/ff0", "Q", "O"), []),
                    "a": (Pin("u2", "Y", "O"), [])}, [("v", "q", 2e-15), ("v", "a", 1e-15)])
    assert reason("v", nets, Pin("ua/ff0", "D")) is None
    alone = network({"v": (Pin("u1", "Y", "O"), [Pin("ua/ff0", "D")]), "q": (Pin("ua/ff0", "Q", "O"), [])},
                    [("v", "q", 2e-15)])
    assert reason("v", alone, Pin("ua/ff0", "D")) == "no aggressor at or above 1% of its capacitance"


def test_port_driver_is_switchable():
    nets = network({"v": (Pin("", "clk", "I"), [Pin("ua/ff0", "CLK")]), "a": (Pin("u2", "Y", "O"), [])},
                   [("v", "a", 1e-15)])
    assert reason("v", nets, Pin("ua/ff0", "CLK")) is None


def test_pin_kind_not_built_is_named():
    nets = network({"v": (Pin("u1", "Y", "O"), [Pin("r4", "CLK")]), "a": (Pin("u2", "Y", "O"), [])},
                   [("v", "a", 1e-15)])
    assert reason("v", nets, Pin("r4", "CLK"), DFRTP) == "pin kind dfrtp_4:CLK not built yet"


def test_unrouted_net_is_named():
    nets = block_network()
    assert userblock.reason_of(nets, "v", DFXTP, Pin("ua/ff0", "CLK"), CELLS, BUILT, {1}) == \
        "net has no driver or no routing"


# the fit's sample

@pytest.mark.parametrize("first, second", [("ua/ff0", "ub/ff0"), ("ub/ff0", "ua/ff0")])
def test_fit_sample_takes_the_first_receiver_in_name_order(tmp_path, first, second):
    nets = network({
        "v1": (Pin("u1", "Y", "O"), [Pin(second, "CLK")]),
        "v2": (Pin("u2", "Y", "O"), [Pin(first, "CLK")]),
    }, [("v1", "v2", 1e-15)])
    sample = userblock.fit_sample(nets, CELLS, tmp_path / "x.v", BUILT)
    assert [(sink.instance, pin) for _, _, pin, sink in sample] == [("ua/ff0", "CLK")]


def test_fit_sample_passes_over_a_listed_victim(tmp_path):
    nets = network({
        "v1": (Pin("g1", "Y", "O"), [Pin("ua/ff0", "CLK")]),
        "v2": (Pin("u2", "Y", "O"), [Pin("ub/ff0", "CLK")]),
        "a": (Pin("u1", "Y", "O"), []),
    }, [("v1", "a", 1e-15), ("v2", "a", 1e-15)])
    sample = userblock.fit_sample(nets, CELLS, tmp_path / "x.v", BUILT)
    assert [(net, sink.instance) for net, _, _, sink in sample] == [("v2", "ub/ff0")]


def test_fit_sample_of_a_block_with_nothing_to_measure_fails(tmp_path):
    nets = network({"v": (Pin("g1", "Y", "O"), [Pin("ua/ff0", "CLK")]), "a": (Pin("u2", "Y", "O"), [])},
                   [("v", "a", 1e-15)])
    with pytest.raises(CoverageError, match=r"x\.v: no victim of the block can be measured"):
        userblock.fit_sample(nets, CELLS, tmp_path / "x.v", BUILT)


# every victim has a row or a reason

def row(instance, reason_=None):
    return Row("v", Pin(instance, "CLK"), DFXTP, "sky130_fd_sc_hd__inv_2", 3, 2, 4e-15, 1e-15, 0.0, reason_)


def result(instance):
    return SimpleNamespace(victim=SimpleNamespace(key=f"v {instance}:CLK"))


PINS = {("ua/ff0", "CLK"), ("ub/ff0", "CLK")}


def test_every_victim_with_a_row_or_a_reason_passes():
    userblock.covered([row("ua/ff0"), row("ub/ff0", "driver x not switchable yet")], [result("ua/ff0")], PINS)


@pytest.mark.parametrize("rows, results, message", [
    ([row("ua/ff0"), row("ub/ff0")], [result("ua/ff0")], "victim v ub/ff0:CLK has neither a measured row nor a reason"),
    ([row("ua/ff0", "listed"), row("ub/ff0", "x")], [result("ua/ff0")],
     r"victim v ua/ff0:CLK is listed \(listed\) and measured"),
    ([row("ua/ff0"), row("ub/ff0", "x")], [result("ua/ff0"), result("ua/ff0")], "victim v ua/ff0:CLK was measured twice"),
    ([row("ua/ff0"), row("ub/ff0", "x")], [result("ua/ff0"), result("uc/ff0")],
     "measured victim v uc/ff0:CLK is none of the block"),
    ([row("ua/ff0")], [result("ua/ff0")], r"receiver pin ub/ff0:CLK of the DEF has no row \(1 in all\)"),
    ([row("ua/ff0"), row("ub/ff0", "x"), row("uc/ff0", "x")], [result("ua/ff0")],
     "row of uc/ff0:CLK is no receiver pin on a net of the DEF"),
])
def test_victim_without_its_row_or_reason_fails(rows, results, message):
    with pytest.raises(CoverageError, match=message):
        userblock.covered(rows, results, PINS)


def test_receiver_pins_of_the_def():
    from isocross.extraction.routes import Connection, Design, Net
    connections = (Connection("u1", "Y", "O", ()), Connection("ua/ff0", "CLK", "I", ()),
                   Connection("ub/lat", "GATE", "I", ()), Connection("ub/lat", "Q", "O", ()))
    nets = {"v": Net("v", "SIGNAL", connections, (), ())}
    design = Design("blk", 1000, {}, nets, ())
    assert userblock.def_receiver_pins(design, CELLS) == {("ua/ff0", "CLK"), ("ub/lat", "GATE")}


# misses of a user's block

def figures(delay=0.5, pushout=0.5, glitch=0.010):
    edges = {"rise": 0.0, "fall": 0.0}
    return Figures(edges, edges, edges, {}, delay, pushout, glitch)


@pytest.mark.parametrize("measured, missed", [
    (figures(), None),
    (figures(delay=1.0, pushout=1.0, glitch=0.015), None),
    (figures(delay=1.001), "delay error ratio 1.001 against at most 1"),
    (figures(pushout=1.001), "push-out error ratio 1.001 against at most 1"),
    (figures(glitch=0.01501), "glitch error 15.01 mV against at most 15 mV"),
])
def test_misses_just_past_each_bound(measured, missed):
    found = userblock.misses([row("ua/ff0")], {"v ua/ff0:CLK": measured}, "tt_025C_1v80")
    if missed is None:
        assert found == []
    else:
        assert found == [("miss:reduction:v:ua/ff0:CLK", f"{missed} at tt_025C_1v80")]


def test_user_block_keeps_its_misses_and_leaves_signoff_pending_alone(tmp_path, monkeypatch, capsys):
    signoff_pending = pdk.SIGNOFF_CONFIG.parent / "pending"
    before = signoff_pending.read_bytes()
    monkeypatch.setattr(blocks, "BUILD", tmp_path)
    (tmp_path / "tt_025C_1v80").mkdir()
    rows = [row("ua/ff0"), row("ub/ff0", "driver x not switchable yet")]
    monkeypatch.setattr(userblock, "victim_rows", lambda *args: rows)
    monkeypatch.setattr(userblock, "measure_rows", lambda *args: ([result("ua/ff0")], {}))
    monkeypatch.setattr(userblock, "figures_of", lambda result_: figures(delay=1.5))
    setting = SimpleNamespace(workers=2)
    userblock.run_block(setting, "tt_025C_1v80", "full", "reduced", {}, tmp_path / "x.v", BUILT, True, 2, PINS)
    assert signoff_pending.read_bytes() == before
    own = (tmp_path / "tt_025C_1v80" / "pending").read_text()
    assert re.search(r"^miss:reduction:v:ua/ff0:CLK  delay error ratio 1\.500 against at most 1 at tt_025C_1v80$",
                     own, re.M)
    table = (tmp_path / "tt_025C_1v80" / "victims.csv").read_text().splitlines()
    assert table[0].split(",") == userblock.COLUMNS
    assert table[2].endswith("driver x not switchable yet")
    assert "1 measured, 1 listed with a reason" in capsys.readouterr().out


def test_block_with_nothing_to_measure_gets_its_table_of_reasons(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(blocks, "BUILD", tmp_path)
    (tmp_path / "tt_025C_1v80").mkdir()
    nets = network({"v": (Pin("g1", "Y", "O"), [Pin("ua/ff0", "CLK")]), "a": (Pin("u2", "Y", "O"), [])},
                   [("v", "a", 1e-15)])
    assert not userblock.measurable(nets, CELLS, tmp_path / "x.v", BUILT)
    userblock.run_block(None, "tt_025C_1v80", nets, None, CELLS, tmp_path / "x.v", BUILT, False, None,
                        {("ua/ff0", "CLK")})
    table = (tmp_path / "tt_025C_1v80" / "victims.csv").read_text().splitlines()
    assert table[1].split(",")[:6] == ["v", "ua/ff0:CLK", "dfxtp_1:CLK", "nand2_1", "3", "-"]
    assert table[1].endswith("driver sky130_fd_sc_hd__nand2_1 not switchable yet")
    assert "1 victims at tt_025C_1v80: 0 measured, 1 listed with a reason" in capsys.readouterr().out


def test_unreduced_block_with_a_measurable_victim_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(blocks, "BUILD", tmp_path)
    assert userblock.measurable(block_network(), CELLS, tmp_path / "x.v", BUILT)
    with pytest.raises(CoverageError, match=r"x\.v: 3 victims can be measured, but the block was not reduced"):
        userblock.run_block(None, "tt_025C_1v80", block_network(), None, CELLS, tmp_path / "x.v", BUILT, False, None,
                            set())
