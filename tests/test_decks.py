import math
import re
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from isocross.block.block import instance_cells
from isocross.extraction.rc import Pin, RCNetwork
from isocross.kit.liberty import Thresholds, kit_liberty, read_thresholds
from isocross.kit.pdk import corner_header_of
from isocross.reduction.spef import read_spef
from isocross.spice import decks
from isocross.spice.clusters import make_cluster
from isocross.spice.ngspice import run_batch
from isocross.spice.pins import measure_pin_caps
from isocross.spice.waveform import crossings, transition
from isocross.sta.sta import stage_timing

ROOT = Path(__file__).resolve().parent.parent
BLOCK = ROOT / "tests" / "cases" / "block"
CORNER = "tt_025C_1v80"
VDD = 1.8
PREFIX = "sky130_fd_sc_hd__"
INV = PREFIX + "inv_2"
BUF = PREFIX + "buf_1"
FLOP = PREFIX + "dfxtp_1"

# port order of the extracted cell netlists
PORTS = {
    INV: "A VGND VNB VPB VPWR Y",
    BUF: "A VGND VNB VPB VPWR X",
    FLOP: "CLK D VGND VNB VPB VPWR Q",
}

# rise and fall slew thresholds that differ, for the ramp of each edge
SKEWED = Thresholds(0.5, 0.5, 0.5, 0.5, 0.1, 0.3, 0.9, 0.7, 0.5)

STEP = 2e-12
STOP = 1.6e-9
FIRST = 300e-12
SECOND = 900e-12

# the block's clkdlybuf4s50_1 drivers take about 600 ps, so its edges lie further apart
BLOCK_SECOND = 1.5e-9
BLOCK_STOP = 3e-9
BLOCK_SLEW = 150e-12


def synthetic(aggressor_cells):
    """A victim from an inv_2 to a dfxtp_1 CLK, and aggressors coupled to it, strongest first."""
    names, nets, ground, pins, resistors, couplings = [], [], [], {}, [], []

    def node(name, net, farad, pin=None):
        names.append(name)
        nets.append(net)
        ground.append(farad)
        if pin is not None:
            pins[len(names) - 1] = pin
        return len(names) - 1

    driver = node("dv:Y", 0, 0.5e-15, Pin("dv", "Y", "O"))
    wire = node("vic:1", 0, 2e-15)
    sink = node("ff:CLK", 0, 0.5e-15, Pin("ff", "CLK", "I"))
    resistors += [(driver, wire, 100.0), (wire, sink, 100.0)]
    cells = {"dv": INV, "ff": FLOP}
    for k, cell in enumerate(aggressor_cells):
        output = "Y" if "inv" in cell else "X"
        start = node(f"da{k}:{output}", k + 1, 0.5e-15, Pin(f"da{k}", output, "O"))
        end = node(f"a{k}:1", k + 1, 2e-15)
        resistors.append((start, end, 100.0))
        couplings.append((wire, end, (len(aggressor_cells) - k) * 1e-15))
        cells[f"da{k}"] = cell

    def integers(values):
        return np.array(values, dtype=np.int64)

    network = RCNetwork(
        node_names=names, node_net=integers(nets), net_names=["vic"] + [f"a{k}" for k in range(len(aggressor_cells))],
        ground_cap=np.array(ground),
        res_a=integers([a for a, _, _ in resistors]), res_b=integers([b for _, b, _ in resistors]),
        res_ohm=np.array([r for _, _, r in resistors]),
        cc_a=integers([a for a, _, _ in couplings]), cc_b=integers([b for _, b, _ in couplings]),
        cc_farad=np.array([c for _, _, c in couplings]),
        pins=pins,
    )
    network.validate()
    return make_cluster(network, "vic", Pin("ff", "CLK")), cells


def port_netlist(path):
    path.write_text("".join(f".subckt {cell} {ports}\n.ends\n" for cell, ports in PORTS.items()))
    return path


def input_levels(net_rises_first, inverting):
    rises = net_rises_first != inverting
    return (0.0, VDD) if rises else (VDD, 0.0)


def stimulus(deck, victim, aggressor):
    """Trial values from (first time, second time, slew, net rises first), one for every aggressor."""
    values = {}
    sources = [(decks.victim_params(), deck.cluster.victim, victim)]
    sources += [(decks.aggressor_params(k), name, aggressor) for k, name in enumerate(deck.drawn)]
    for params, net, (first, second, slew, rising) in sources:
        values.update(zip(params, (first, second, slew, *input_levels(rising, deck.inverting[net]))))
    return values


def held(slew=100e-12):
    return (decks.HELD, 2 * decks.HELD, slew, True)


def header_file(folder):
    path = folder / "header.spice"
    path.write_text(corner_header_of(CORNER))
    return path


def simulate(deck, trials, folder, step=STEP, stop=STOP):
    text, raws = deck.render(trials, step, stop)
    plots = run_batch(text, folder, raws)
    return {trial.name: plots[raw][0] for trial, raw in zip(trials, raws)}, text


def edges(time, voltage, label):
    """Crossings of half supply as (time, +1 rising or -1 falling)."""
    times, directions = crossings(time, voltage, VDD / 2, label=label)
    return list(zip(times.tolist(), directions.tolist()))


# ramps from the liberty slew

def test_ramp_times_of_kit_thresholds():
    thresholds = read_thresholds(kit_liberty(CORNER))
    span = thresholds.slew_upper_rise - thresholds.slew_lower_rise
    rise, fall = decks.ramp_times(120e-12, thresholds)
    assert rise == pytest.approx(120e-12 * thresholds.slew_derate / span, rel=1e-12, abs=0)
    assert fall == pytest.approx(rise, rel=1e-12, abs=0)


@pytest.mark.parametrize("thresholds", [SKEWED, Thresholds(0.5, 0.5, 0.5, 0.5, 0.3, 0.1, 0.7, 0.9, 0.5)])
def test_ramp_times_differ_per_edge(thresholds):
    rise, fall = decks.ramp_times(100e-12, thresholds)

    # each straight ramp crosses its own thresholds one derated slew apart
    for ramp, lower, upper in ((rise, thresholds.slew_lower_rise, thresholds.slew_upper_rise),
                               (fall, thresholds.slew_lower_fall, thresholds.slew_upper_fall)):
        assert (upper - lower) * ramp / thresholds.slew_derate == pytest.approx(100e-12, rel=1e-12, abs=0)
    assert rise != pytest.approx(fall, rel=1e-6, abs=0)


@pytest.mark.parametrize("slew", [0.0, -1e-12, math.nan, math.inf])
def test_ramp_times_refuse_bad_slew(slew):
    with pytest.raises(ValueError, match="is not a positive number"):
        decks.ramp_times(slew, SKEWED)


@pytest.mark.parametrize("edge, thresholds", [
    ("rise", replace(SKEWED, slew_upper_rise=SKEWED.slew_lower_rise)),
    ("fall", replace(SKEWED, slew_lower_fall=SKEWED.slew_upper_fall + 0.01)),
])
def test_ramp_times_refuse_thresholds_without_span(edge, thresholds):
    with pytest.raises(ValueError, match=f"{edge} slew thresholds .* leave no span"):
        decks.ramp_times(100e-12, thresholds)


# pin loads of a deck

def test_pin_loads_take_the_edge_mean_in_either_order():
    first = decks.pin_loads_of({(INV, "A", "rise"): 2e-15, (INV, "A", "fall"): 3e-15})
    second = decks.pin_loads_of({(INV, "A", "fall"): 2e-15, (INV, "A", "rise"): 3e-15})
    assert first == second == {(INV, "A"): pytest.approx(2.5e-15, rel=1e-12, abs=0)}


def test_pin_loads_missing_edge_names_pin():
    with pytest.raises(ValueError, match=f"no fall pin capacitance for {FLOP} pin D"):
        decks.pin_loads_of({(FLOP, "D", "rise"): 1.6e-15})


@pytest.mark.parametrize("key, farad, message", [
    ((INV, "A", "up"), 2e-15, "has edge 'up'"),
    ((INV, "A", "rise"), 0.0, r"\(rise\) is 0.0 F"),
    ((INV, "A", "rise"), math.nan, r"\(rise\) is nan F"),
])
def test_pin_loads_garbled(key, farad, message):
    with pytest.raises(ValueError, match=message):
        decks.pin_loads_of({key: farad})


# followers

def source_line(text, tag):
    found = re.search(rf"^V{tag} (\S+) 0 PWL\((.*)\)$", text, re.M)
    assert found, f"no source V{tag}"
    return found[2].split()


@pytest.mark.parametrize("strongest, follower, inverted", [
    (INV, BUF, True), (BUF, INV, True), (INV, INV, False), (BUF, BUF, False)])
def test_follower_levels_follow_its_driver_sense(tmp_path, strongest, follower, inverted):
    cluster, cells = synthetic([strongest, INV, INV, follower])
    deck = decks.ClusterDeck(cluster, cells, port_netlist(tmp_path / "cells.spice"), tmp_path / "header.spice",
                             VDD, CORNER, "test", {})
    assert deck.drawn == ["a0", "a1", "a2"] and deck.followers == ["a3"]
    trial = decks.Trial("t", stimulus(deck, held(), (FIRST, SECOND, 100e-12, False)))
    text, _ = deck.render([trial], STEP, STOP)
    leader = source_line(text, "a0")
    points = source_line(text, "f0")

    # same switching times, levels swapped when the senses differ
    assert points[2:7:4] == leader[2:7:4] == ["{ta1_0}", "{ta2_0}"]
    low, high = leader[1], leader[5]
    assert leader[1::2] == [low, low, high, high, low]
    assert points[1::2] == ([high, high, low, low, high] if inverted else [low, low, high, high, low])


@pytest.mark.slow
def test_follower_net_switches_with_strongest(tmp_path, extracted_cells):
    netlist = extracted_cells(INV, BUF, FLOP)
    cluster, cells = synthetic([INV, INV, INV, BUF])
    deck = decks.ClusterDeck(cluster, cells, netlist, header_file(tmp_path), VDD, CORNER, "test", {})
    trial = decks.Trial("follow", stimulus(deck, held(), (FIRST, SECOND, 100e-12, False)))
    plots, _ = simulate(deck, [trial], tmp_path / "run")
    plot = plots["follow"]
    time = plot.vector("time")

    found = {}
    for name, node in (("strongest", deck.probes.aggressor_out[0]), ("follower", deck.probes.follower_out[0])):
        found[name] = edges(time, plot.vector(f"v({node})"), name)
    print({name: [(f"{t * 1e12:.1f} ps", d) for t, d in crossed] for name, crossed in found.items()})

    # one fall after the first input edge and one rise after the second, for both nets
    for name, crossed in found.items():
        assert [d for _, d in crossed] == [-1, 1], f"{name} net edges {crossed}"
        assert FIRST < crossed[0][0] < SECOND and SECOND < crossed[1][0] < STOP, f"{name} net edges {crossed}"


# the block's v[0]: the D net of the same flop is the strongest aggressor

@pytest.fixture(scope="module")
def block_v0(tmp_path_factory, extracted_cells):
    folder = tmp_path_factory.mktemp("v0")
    network = read_spef(BLOCK / "xtblock.openrcx.spef")
    victim = "v[0]"
    sink = next(pin for pin in network.net_pins(network.net_index(victim)).values()
                if pin.instance == "rx[0].dfxtp" and pin.pin == "CLK")
    cluster = make_cluster(network, victim, sink)
    cells = instance_cells(BLOCK / "xtblock.v")
    instances = {pin.instance for pin in cluster.network.pins.values() if pin.instance}
    netlist = extracted_cells(*(cells[name] for name in instances))

    # every input pin of the cluster, since the deck loads all but the receiving one
    loads = sorted({(cells[pin.instance], pin.pin) for pin in cluster.network.pins.values()
                    if pin.instance and pin.direction == "I"})
    measured = measure_pin_caps(loads, corner_header_of(CORNER), netlist, VDD, folder / "pins")
    pin_loads = decks.pin_loads_of(measured)

    deck = decks.ClusterDeck(cluster, cells, netlist, header_file(folder), VDD, CORNER, "openrcx", pin_loads)
    quiet = decks.Trial("quiet", stimulus(deck, (FIRST, BLOCK_SECOND, BLOCK_SLEW, True), held()))
    slowdown = decks.Trial("slowdown", stimulus(deck, (FIRST, BLOCK_SECOND, BLOCK_SLEW, True),
                                                (FIRST, BLOCK_SECOND, 100e-12, False)))
    plots, text = simulate(deck, [quiet, slowdown], folder / "run", step=5e-12, stop=BLOCK_STOP)
    return {"deck": deck, "text": text, "plots": plots, "measured": measured, "pin_loads": pin_loads,
            "netlist": netlist}


@pytest.mark.slow
def test_block_v0_side_input_joins_its_aggressor(block_v0):
    deck = block_v0["deck"]
    network = deck.cluster.network
    text = block_v0["text"]
    assert deck.drawn[0] == "v[1]"

    # the D pin of the receiving flop sits on the strongest aggressor, so it joins that net's node
    d_node = next(n for n, pin in network.pins.items()
                  if pin.instance == "rx[0].dfxtp" and pin.pin == "D")
    assert network.net_names[network.node_net[d_node]] == "v[1]"
    sink_line = re.search(r"^Xsink (.*) (\S+)$", text, re.M)
    assert sink_line and sink_line[2] == FLOP
    ports = dict(zip(PORTS[FLOP].split(), sink_line[1].split()))
    assert ports["D"] == deck.node[d_node]
    assert deck.joined == {"D": "v[1]"} and deck.ties == {}

    # and that node carries no pin capacitance, since the flop's own D is simulated there
    assert not re.findall(rf"^Cpin\w* {deck.node[d_node]} 0 ", text, re.M)

    # the victim edge reaches the sink, rising then falling, quiet and with every aggressor against it
    for name, plot in block_v0["plots"].items():
        time = plot.vector("time")
        crossed = edges(time, plot.vector(f"v({deck.probes.victim_sink})"), name)
        print(name, [(f"{t * 1e12:.1f} ps", d) for t, d in crossed])
        assert [d for _, d in crossed] == [1, -1], f"{name}: sink edges {crossed}"
        assert FIRST < crossed[0][0] < BLOCK_SECOND < crossed[1][0] < BLOCK_STOP

    # against it means every aggressor net falls then rises, the inverter-driven strongest one
    # and the buffer-driven follower alike
    assert [deck.inverting[name] for name in (deck.drawn[0], *deck.followers)] == [True, False]
    plot = block_v0["plots"]["slowdown"]
    for name, node in zip([*deck.drawn, *deck.followers], deck.probes.aggressor_out + deck.probes.follower_out):
        crossed = edges(plot.vector("time"), plot.vector(f"v({node})"), name)
        print(name, [(f"{t * 1e12:.1f} ps", d) for t, d in crossed])
        assert [d for _, d in crossed] == [-1, 1], f"{name}: net edges {crossed}"
        assert FIRST < crossed[0][0] < BLOCK_SECOND < crossed[1][0] < BLOCK_STOP


@pytest.mark.slow
def test_block_v0_ramp_is_the_sta_input_slew(block_v0, tmp_path):
    deck = block_v0["deck"]
    thresholds = read_thresholds(kit_liberty(CORNER))
    plot = block_v0["plots"]["quiet"]
    time = plot.vector("time")
    drive = plot.vector(f"v({deck.probes.victim_in})")

    # the inverter's input falls first for a rising victim
    measured = {
        "fall": transition(time, drive, VDD, thresholds, False, FIRST, BLOCK_SECOND, label="fall"),
        "rise": transition(time, drive, VDD, thresholds, True, BLOCK_SECOND, BLOCK_STOP, label="rise"),
    }
    print({edge: f"{value * 1e12:.4f} ps" for edge, value in measured.items()})
    for value in measured.values():
        assert value == pytest.approx(BLOCK_SLEW, rel=1e-4, abs=0)

    # opensta is given the same slew at the same pin, vdrv[0].u/A
    stage = ("vdrv[0].u", "A", "Y", "rx[0].dfxtp", "CLK", BLOCK_SLEW)
    timings = stage_timing(BLOCK / "xtblock.v", kit_liberty(CORNER), BLOCK / "xtblock.openrcx.spef",
                           BLOCK / "xtblock.sdc", "xtblock", [stage], tmp_path)
    assert {timing.input_edge for timing in timings} == {"rise", "fall"}
    log = (tmp_path / "stage_timing.log").read_text()
    for edge in ("rise", "fall"):
        found = re.search(rf"^stage 0 {edge} .*\binput_slew_max (\S+)", log, re.M)
        assert found, f"no input slew for the {edge} edge in the log"
        print(edge, "opensta input slew", found[1], "ps")
        assert float(found[1]) * 1e-12 == pytest.approx(BLOCK_SLEW, rel=1e-6, abs=0)


@pytest.mark.slow
def test_each_edge_gets_its_own_ramp(tmp_path, extracted_cells):
    netlist = extracted_cells(INV, FLOP)
    cluster, cells = synthetic([INV])
    deck = decks.ClusterDeck(cluster, cells, netlist, header_file(tmp_path), VDD, CORNER, "test", {}, SKEWED)
    slew = 80e-12
    up = decks.Trial("up", stimulus(deck, (FIRST, SECOND, slew, False), held()))
    down = decks.Trial("down", stimulus(deck, (FIRST, SECOND, slew, True), held()))
    plots, _ = simulate(deck, [up, down], tmp_path / "run")
    for name, first_rising in (("up", True), ("down", False)):
        time = plots[name].vector("time")
        drive = plots[name].vector(f"v({deck.probes.victim_in})")
        first = transition(time, drive, VDD, SKEWED, first_rising, 0.0, SECOND, label=name)
        second = transition(time, drive, VDD, SKEWED, not first_rising, SECOND, STOP, label=name)
        print(name, f"{first * 1e12:.4f} ps, {second * 1e12:.4f} ps")
        assert first == pytest.approx(slew, rel=1e-4, abs=0)
        assert second == pytest.approx(slew, rel=1e-4, abs=0)


# trial values

def rendered_deck(tmp_path, thresholds=SKEWED, aggressors=(INV,)):
    cluster, cells = synthetic(list(aggressors))
    return decks.ClusterDeck(cluster, cells, port_netlist(tmp_path / "cells.spice"), tmp_path / "header.spice",
                             VDD, CORNER, "test", {}, thresholds)


@pytest.mark.parametrize("rising", [True, False])
def test_first_edge_takes_its_direction_ramp(tmp_path, rising):
    deck = rendered_deck(tmp_path)
    rise, fall = decks.ramp_times(100e-12, SKEWED)
    values = deck.deck_values(decks.Trial("t", stimulus(deck, (FIRST, SECOND, 100e-12, rising), held())))

    # the victim driver is an inverter, so a rising net has a falling input first
    first, second = (fall, rise) if rising else (rise, fall)
    assert values["rv1"] == pytest.approx(first, rel=1e-12, abs=0)
    assert values["rv2"] == pytest.approx(second, rel=1e-12, abs=0)


def test_inverted_follower_takes_swapped_ramps(tmp_path):
    deck = rendered_deck(tmp_path, aggressors=(INV, INV, INV, BUF))
    text, _ = deck.render([decks.Trial("t", stimulus(deck, held(), held()))], STEP, STOP)
    assert source_line(text, "a0")[4:9:4] == ["{ta1_0+ra1_0}", "{ta2_0+ra2_0}"]
    assert source_line(text, "f0")[4:9:4] == ["{ta1_0+ra2_0}", "{ta2_0+ra1_0}"]


def test_second_edge_just_after_first(tmp_path):
    deck = rendered_deck(tmp_path)
    rise, fall = decks.ramp_times(100e-12, SKEWED)
    values = stimulus(deck, (FIRST, FIRST + rise, 100e-12, False), held())
    with pytest.raises(ValueError, match=r"trial t: tv2 = .* s is not after the first edge"):
        deck.deck_values(decks.Trial("t", values))
    values["tv2"] = FIRST + rise * (1 + 1e-6)
    assert deck.deck_values(decks.Trial("t", values))["tv2"] == values["tv2"]


@pytest.mark.parametrize("name, value, message", [
    ("tv1", 0.0, r"tv1 = 0.0 s is not after time zero"),
    ("vl1", 0.9, r"vl1 = 0.9 V is neither rail"),
    ("al1_0", None, r"al0_0 and al1_0 are the same rail"),
    ("sv", -1e-12, r"slew -1e-12 s is not a positive number"),
])
def test_bad_trial_values(tmp_path, name, value, message):
    deck = rendered_deck(tmp_path)
    values = stimulus(deck, (FIRST, SECOND, 100e-12, True), held())
    values[name] = values["al0_0"] if value is None else value
    with pytest.raises(ValueError, match=message):
        deck.deck_values(decks.Trial("t", values))


def test_missing_trial_value_named(tmp_path):
    deck = rendered_deck(tmp_path)
    values = stimulus(deck, (FIRST, SECOND, 100e-12, True), held())
    del values["sa_0"]
    with pytest.raises(KeyError, match=r"trial t lacks parameters \['sa_0'\]"):
        deck.render([decks.Trial("t", values)], STEP, STOP)


def test_sink_pin_off_the_victim_named(tmp_path):
    cluster, cells = synthetic([INV])
    cluster = replace(cluster, sink=Pin("ff", "D"))
    with pytest.raises(ValueError, match=r"victim vic has 0 nodes on sink pin ff:D"):
        decks.ClusterDeck(cluster, cells, port_netlist(tmp_path / "cells.spice"), tmp_path / "header.spice",
                          VDD, CORNER, "test", {}, SKEWED)


# coupling node of each drawn aggressor

def coupled_twice(first_ff, second_ff, swap_ends=False):
    """The synthetic victim with one buffer aggressor whose wire and second node both couple to it."""
    cluster, cells = synthetic([BUF])
    network = cluster.network
    names = list(network.node_names) + ["a0:2"]
    extra = len(names) - 1
    victim_wire = names.index("vic:1")
    aggressor_wire = names.index("a0:1")
    pair = (extra, victim_wire) if swap_ends else (victim_wire, extra)
    grown = RCNetwork(
        node_names=names, node_net=np.append(network.node_net, 1), net_names=network.net_names,
        ground_cap=np.append(network.ground_cap, 1e-15),
        res_a=np.append(network.res_a, aggressor_wire), res_b=np.append(network.res_b, extra),
        res_ohm=np.append(network.res_ohm, 100.0),
        cc_a=np.array([victim_wire, pair[0]]), cc_b=np.array([aggressor_wire, pair[1]]),
        cc_farad=np.array([first_ff, second_ff]) * 1e-15, pins=network.pins)
    grown.validate()
    return make_cluster(grown, "vic", Pin("ff", "CLK")), cells


@pytest.mark.parametrize("first_ff, second_ff, swap_ends, node", [
    (3.0, 1.0, False, "a0:1"), (1.0, 3.0, False, "a0:2"),
    (3.0, 1.0, True, "a0:1"), (1.0, 3.0, True, "a0:2"),
    # a tie goes to the lower node index
    (2.0, 2.0, False, "a0:1"),
])
def test_coupling_node_holds_the_most_coupling(tmp_path, first_ff, second_ff, swap_ends, node):
    cluster, cells = coupled_twice(first_ff, second_ff, swap_ends)
    deck = decks.ClusterDeck(cluster, cells, port_netlist(tmp_path / "cells.spice"), tmp_path / "header.spice",
                             VDD, CORNER, "test", {}, SKEWED)
    index = int(deck.probes.aggressor_coupling[0].removeprefix("n"))
    assert cluster.network.node_names[index] == node
    assert deck.probes.aggressor_coupling[0] in deck.probes.vectors()


# a latch's data glitch holds its gate open

def side_joined(sink_cell, victim_pin, side_pin):
    """A victim from an inv_2 to victim_pin of the sink, and one aggressor whose net also reaches side_pin."""
    names = ["dv:Y", "vic:1", f"ff:{victim_pin}", "da0:Y", "a0:1", f"ff:{side_pin}"]
    nets = np.array([0, 0, 0, 1, 1, 1], dtype=np.int64)
    pins = {0: Pin("dv", "Y", "O"), 2: Pin("ff", victim_pin, "I"), 3: Pin("da0", "Y", "O"),
            5: Pin("ff", side_pin, "I")}
    network = RCNetwork(
        node_names=names, node_net=nets, net_names=["vic", "a0"], ground_cap=np.full(6, 0.5e-15),
        res_a=np.array([0, 1, 3, 4], dtype=np.int64), res_b=np.array([1, 2, 4, 5], dtype=np.int64),
        res_ohm=np.full(4, 100.0), cc_a=np.array([1], dtype=np.int64), cc_b=np.array([4], dtype=np.int64),
        cc_farad=np.array([2e-15]), pins=pins)
    network.validate()
    return make_cluster(network, "vic", Pin("ff", victim_pin)), {"dv": INV, "da0": INV, "ff": sink_cell}


@pytest.mark.parametrize("sink_cell, victim_pin, side_pin, held", [
    (PREFIX + "dlxtp_1", "D", "GATE", {"a0": 1}),
    (FLOP, "D", "CLK", {}),
    (PREFIX + "dlxtp_1", "GATE", "D", {}),
])
def test_glitch_holds_a_joined_gate_of_a_latch_data_victim(tmp_path, sink_cell, victim_pin, side_pin, held):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(f".subckt {INV} {PORTS[INV]}\n.ends\n.subckt {FLOP} {PORTS[FLOP]}\n.ends\n"
                       f".subckt {PREFIX}dlxtp_1 D GATE VGND VNB VPB VPWR Q\n.ends\n")
    cluster, cells = side_joined(sink_cell, victim_pin, side_pin)
    deck = decks.ClusterDeck(cluster, cells, netlist, tmp_path / "header.spice", VDD, CORNER, "test", {}, SKEWED)
    assert deck.joined == {side_pin: "a0"} and deck.drawn == ["a0"]
    assert deck.glitch_held == held
