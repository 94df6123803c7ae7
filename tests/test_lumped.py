import re

import numpy as np
import pytest

from isocross.analysis import analyses
from isocross.benches import sense
from isocross.extraction.rc import Pin, RCNetwork
from isocross.kit.liberty import Thresholds
from isocross.spice import decks, lumped
from isocross.spice.lumped import AGAINST_VICTIM, LumpedCluster, LumpedDeck, LumpedError, LumpedNet, Stimulus

PREFIX = "sky130_fd_sc_hd__"
INV = PREFIX + "inv_2"
BUF = PREFIX + "buf_1"
FLOP = PREFIX + "dfxtp_1"
VDD = 1.8
FF = 1e-15

# unequal input thresholds and slew spans, so that a swapped edge moves the crossing
SKEWED = Thresholds(0.4, 0.6, 0.5, 0.5, 0.1, 0.2, 0.9, 0.8, 1.0)

CELLS = {"u1": INV, "u2": BUF, "u3": INV, "u4": BUF, "ff": FLOP}
PIN_LOADS = {(INV, "A"): 2.0 * FF, (BUF, "A"): 1.5 * FF, (FLOP, "CLK"): 1.7 * FF, (FLOP, "D"): 1.6 * FF}
SINK = Pin("ff", "CLK")


# hand-made extraction

def small_network(branch=400.0, port_branch=50.0):
    """Victim vic from u1 (inv_2) through a tree to ff:CLK, u3:A and output port out1; aggressor agg1 from
    u2 (buf_1) to ff:D, agg2 from the sink's own Q to u4:A, and a net quiet that is not an aggressor.

    Tree of vic: u1:Y -100- vic:1, then vic:1 -200- ff:CLK, vic:1 -branch- u3:A, vic:1 -port_branch- out1."""
    names = ["u1:Y", "vic:1", "ff:CLK", "u3:A", "out1",
             "u2:X", "ff:D",
             "ff:Q", "u4:A",
             "quiet:0"]
    net = np.array([0, 0, 0, 0, 0, 1, 1, 2, 2, 3])
    ground = np.array([3.0, 4.0, 1.0, 2.0, 0.5, 6.0, 1.0, 2.0, 1.0, 9.0]) * FF
    res_a = np.array([0, 1, 1, 1, 5, 7])
    res_b = np.array([1, 2, 3, 4, 6, 8])
    res_ohm = np.array([100.0, 200.0, branch, port_branch, 300.0, 150.0])

    # vic-agg1 7 fF, vic-agg2 3 fF, vic-quiet 2 fF, agg1-agg2 0.5 fF, agg1-quiet 0.25 fF
    cc_a = np.array([1, 3, 2, 1, 6, 5])
    cc_b = np.array([5, 6, 7, 9, 8, 9])
    cc_farad = np.array([4.0, 3.0, 3.0, 2.0, 0.5, 0.25]) * FF
    pins = {0: Pin("u1", "Y", "O"), 2: Pin("ff", "CLK", "I"), 3: Pin("u3", "A", "I"), 4: Pin("", "out1", "O"),
            5: Pin("u2", "X", "O"), 6: Pin("ff", "D", "I"), 7: Pin("ff", "Q", "O"), 8: Pin("u4", "A", "I")}
    network = RCNetwork(names, net, ["vic", "agg1", "agg2", "quiet"], ground, res_a, res_b, res_ohm, cc_a, cc_b,
                        cc_farad, pins)
    network.validate()
    return network


def test_victim_resistance_is_the_path_to_the_sink():
    net = lumped.lumped_net(small_network(), "vic", {"agg1"}, CELLS, PIN_LOADS, far=SINK)
    assert net.resistance == pytest.approx(300.0, rel=0, abs=1e-9)
    assert net.driver == Pin("u1", "Y", "O")
    assert net.driver_cell == INV


@pytest.mark.parametrize("branch, port_branch, expected", [(400.0, 50.0, 500.0), (50.0, 400.0, 500.0),
                                                           (400.0, 600.0, 700.0)])
def test_without_a_sink_the_far_end_is_the_farthest_pin(branch, port_branch, expected):
    network = small_network(branch, port_branch)
    net = lumped.lumped_net(network, "vic", set(), CELLS, PIN_LOADS)
    assert net.resistance == pytest.approx(expected, rel=0, abs=1e-9)


def test_ground_holds_the_wire_and_the_coupling_outside_the_model():
    network = small_network()
    net = lumped.lumped_net(network, "vic", {"agg1"}, CELLS, PIN_LOADS, far=SINK)

    # wire 10.5 fF, agg2 3 fF and quiet 2 fF; agg1's 7 fF stays coupling
    assert net.ground == pytest.approx(15.5 * FF, rel=0, abs=1e-21)
    every = lumped.lumped_net(network, "vic", {"agg1", "agg2", "quiet"}, CELLS, PIN_LOADS, far=SINK)
    assert every.ground == pytest.approx(10.5 * FF, rel=0, abs=1e-21)


def test_loads_hold_every_pin_but_the_driver_and_the_sink():
    network = small_network()
    with_sink = lumped.lumped_net(network, "vic", set(), CELLS, PIN_LOADS, far=SINK)
    assert with_sink.loads == pytest.approx(PIN_LOADS[(INV, "A")] + decks.PORT_LOAD, rel=0, abs=1e-21)

    # no sink: the farthest pin is a load as well
    without = lumped.lumped_net(network, "vic", set(), CELLS, PIN_LOADS)
    assert without.loads == pytest.approx(PIN_LOADS[(INV, "A")] + PIN_LOADS[(FLOP, "CLK")] + decks.PORT_LOAD,
                                          rel=0, abs=1e-21)


def test_aggressor_of_the_sink_is_left_out_and_grounded():
    network = small_network()
    cluster = lumped.lumped_cluster(network, "vic", SINK, ["agg1", "agg2"], CELLS, PIN_LOADS)
    assert [net.name for net in cluster.aggressors] == ["agg1"]
    assert cluster.coupling == pytest.approx((7.0 * FF,), rel=0, abs=1e-21)
    assert cluster.sink == SINK
    assert cluster.sink_cell == FLOP

    victim = cluster.victim
    assert victim.resistance == pytest.approx(300.0, rel=0, abs=1e-9)
    assert victim.ground == pytest.approx(15.5 * FF, rel=0, abs=1e-21)

    # agg1: wire 7 fF and its coupling to agg2 and quiet; its ff:D is the sink's own side input, which joins
    # the aggressor at transistor level and so is no load
    aggressor = cluster.aggressors[0]
    assert aggressor.driver_cell == BUF
    assert aggressor.resistance == pytest.approx(300.0, rel=0, abs=1e-9)
    assert aggressor.ground == pytest.approx(7.75 * FF, rel=0, abs=1e-21)
    assert aggressor.loads == 0.0
    assert cluster.joined == {"D": "agg1"}


def test_side_input_below_the_aggressor_share_stays_tied():
    cluster = lumped.lumped_cluster(small_network(), "vic", SINK, ["agg2"], CELLS, PIN_LOADS)
    assert cluster.aggressors == ()
    assert cluster.joined == {}


def test_joined_side_input_takes_the_aggressor_far_end(netlist, tmp_path):
    cluster = lumped.lumped_cluster(small_network(), "vic", SINK, ["agg1", "agg2"], CELLS, PIN_LOADS)
    text = render(deck_of(cluster, "slowdown", netlist, tmp_path), trial(((0.6e-9, 1.6e-9),), (50e-12,)))
    assert re.search(rf"^Xsink v_far a0_far 0 0 vpwr vpwr sink_q {FLOP}$", text, re.M)


def test_joined_side_input_off_the_lumped_aggressors_fails(netlist, tmp_path):
    cluster = LumpedCluster(net_of("vic", INV), SINK, FLOP, (net_of("agg0", BUF),), (4.0 * FF,), {"D": "agg7"})
    with pytest.raises(LumpedError, match="side input D of the sink joins agg7"):
        deck_of(cluster, "slowdown", netlist, tmp_path)


def test_missing_pin_load_names_the_cell_and_pin():
    loads = {key: value for key, value in PIN_LOADS.items() if key != (INV, "A")}
    with pytest.raises(LumpedError, match=rf"{INV} pin A \(u3\)"):
        lumped.lumped_net(small_network(), "vic", set(), CELLS, loads, far=SINK)


@pytest.mark.parametrize("sink", [Pin("ff", "D"), Pin("u9", "CLK")])
def test_sink_pin_the_net_lacks_raises(sink):
    with pytest.raises(LumpedError, match=rf"net vic has 0 pins {sink.instance}:{sink.pin}"):
        lumped.lumped_net(small_network(), "vic", set(), CELLS, PIN_LOADS, far=sink)


# deck rendering on a stand-in cell netlist

@pytest.fixture
def netlist(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(f".subckt {INV} A VGND VNB VPB VPWR Y\n.ends\n"
                    f".subckt {BUF} A VGND VNB VPB VPWR X\n.ends\n"
                    f".subckt {FLOP} CLK D VGND VNB VPB VPWR Q\n.ends\n")
    return path


def net_of(name, cell, resistance=500.0, ground=20 * FF, loads=3 * FF):
    driver = Pin("", name, "I") if not cell else Pin(f"u_{name}", "Y" if cell == INV else "X", "O")
    return LumpedNet(name, driver, cell, resistance, ground, loads)


def cluster_of(victim_cell, aggressor_cells, coupling=None):
    aggressors = tuple(net_of(f"agg{k}", cell) for k, cell in enumerate(aggressor_cells))
    coupling = coupling or tuple((4.0 + k) * FF for k in range(len(aggressors)))
    return LumpedCluster(net_of("vic", victim_cell), SINK, FLOP, aggressors, coupling)


def deck_of(cluster, family, netlist, tmp_path, thresholds=SKEWED):
    return LumpedDeck(cluster, family, netlist, tmp_path / "header.spice", VDD, "tt_025C_1v80", thresholds)


def source_line(text, tag):
    found = re.findall(rf"^V{tag} (\S+) 0 PWL\((.*)\)$", text, re.M)
    assert len(found) == 1, text
    return found[0]


def level_of(word, values):
    """A PWL level, given as a number or as a parameter of the first trial."""
    bare = word.strip("{}")
    return values[bare] if bare in values else float(bare)


def levels(text, tag):
    """Start level and first-edge level of a source."""
    words = source_line(text, tag)[1].split()
    values = params(text)
    return level_of(words[1], values), level_of(words[5], values)


def params(text):
    return {name: float(value) for name, value in re.findall(r"^\.param (\w+)=(\S+)$", text, re.M)}


def waveform(text, tag):
    """Times and levels of a source's PWL with the first trial's values."""
    values = params(text)
    words = source_line(text, tag)[1].split()
    times, volts = [], []
    for when, level in zip(words[0::2], words[1::2]):
        expression = when.strip("{}")
        if "+" in expression:
            start, ramp = expression.split("+")
            times.append(values[start] + values[ramp])
        else:
            times.append(values[expression] if expression in values else float(expression))
        volts.append(level_of(level, values))
    return np.array(times), np.array(volts)


def input_crossings(text, tag, thresholds):
    """Time of each edge's pass through its input threshold."""
    times, volts = waveform(text, tag)
    out = []
    for edge in (0, 1):
        start, end = times[2 * edge + 1], times[2 * edge + 2]
        low, high = volts[2 * edge + 1], volts[2 * edge + 2]
        rising = high > low
        level = (thresholds.input_rise if rising else thresholds.input_fall) * VDD
        out.append(start + (end - start) * (level - low) / (high - low))
    return out


def render(deck, stimulus):
    text, raws = deck.render([stimulus], 1e-12, 3e-9)
    assert raws == [f"{stimulus.name}.raw"]
    return text


def trial(crossings, slews, start=(0.4e-9, 1.4e-9)):
    return Stimulus("t0", start, analyses.VICTIM_SLEW, crossings, slews)


TWO = trial(((0.6e-9, 1.6e-9), (0.7e-9, 1.7e-9)), (50e-12, 80e-12))


def test_slowdown_moves_aggressors_against_the_victim():
    assert AGAINST_VICTIM == {"slowdown": True, "speedup": False, "glitch": False}


@pytest.mark.parametrize("family", ["slowdown", "speedup", "glitch"])
def test_aggressor_levels_follow_the_analysis_definition(netlist, tmp_path, family):
    deck = deck_of(cluster_of(INV, [INV, BUF]), family, netlist, tmp_path)
    text = render(deck, TWO)

    # victim net rises first behind an inverter, so its input falls first
    assert levels(text, "v") == (VDD, 0.0)

    # a slowdown aggressor net falls first: an inverter's input rises, a buffer's falls; in a speedup and
    # in a glitch trial (the victim held low) it rises first
    net_falls = family == "slowdown"
    rise, fall = (0.0, VDD), (VDD, 0.0)
    assert levels(text, "a0") == (rise if net_falls else fall)
    assert levels(text, "a1") == (fall if net_falls else rise)
    assert deck.input_rises_first == [False, net_falls, not net_falls]


@pytest.mark.parametrize("family", ["slowdown", "speedup"])
def test_port_driven_nets_take_their_source_on_the_near_node(netlist, tmp_path, family):
    deck = deck_of(cluster_of("", [""]), family, netlist, tmp_path)
    text = render(deck, trial(((0.6e-9, 1.6e-9),), (50e-12,)))
    assert source_line(text, "v")[0] == "v_near"
    assert source_line(text, "a0")[0] == "a0_near"
    assert deck.victim_in == "v_near"
    assert "Xdrv" not in text
    assert levels(text, "v") == (0.0, VDD)
    assert levels(text, "a0") == ((VDD, 0.0) if family == "slowdown" else (0.0, VDD))


def test_driven_nets_take_their_source_on_the_driver_input(netlist, tmp_path):
    deck = deck_of(cluster_of(INV, [BUF]), "slowdown", netlist, tmp_path)
    text = render(deck, trial(((0.6e-9, 1.6e-9),), (50e-12,)))
    assert source_line(text, "v")[0] == "in_v"
    assert deck.victim_in == "in_v"
    assert re.search(rf"^Xdrv_v in_v 0 0 vpwr vpwr v_near {INV}$", text, re.M)
    assert re.search(rf"^Xdrv_a0 in_a0 0 0 vpwr vpwr a0_near {BUF}$", text, re.M)
    assert re.search(rf"^Xsink v_far 0 0 0 vpwr vpwr sink_q {FLOP}$", text, re.M)


def test_pi_sections_and_coupling_halves(netlist, tmp_path):
    deck = deck_of(cluster_of(INV, [INV, BUF], coupling=(6 * FF, 3 * FF)), "slowdown", netlist, tmp_path)
    text = render(deck, TWO)
    lines = set(text.splitlines())
    assert {"Rv v_near v_far 500", "Cv_near v_near 0 1e-14", "Cv_far v_far 0 1.3e-14"} <= lines
    assert {"CC0_near v_near a0_near 3e-15", "CC0_far v_far a0_far 3e-15",
            "CC1_near v_near a1_near 1.5e-15", "CC1_far v_far a1_far 1.5e-15"} <= lines


@pytest.mark.parametrize("family", ["slowdown", "speedup"])
@pytest.mark.parametrize("cells", [[INV, BUF], [BUF, INV]])
def test_aggressor_input_crosses_its_threshold_at_the_given_time(netlist, tmp_path, family, cells):
    deck = deck_of(cluster_of(INV, cells), family, netlist, tmp_path)
    text = render(deck, TWO)
    values = params(text)
    for k in range(2):
        assert input_crossings(text, f"a{k}", SKEWED) == pytest.approx(TWO.crossings[k], rel=0, abs=1e-15)

        # each edge takes the ramp of its own direction
        rise, fall = decks.ramp_times(TWO.slews[k], SKEWED)
        first, second = (rise, fall) if deck.input_rises_first[k + 1] else (fall, rise)
        assert values[f"r1_a{k}"] == pytest.approx(first, rel=0, abs=1e-15)
        assert values[f"r2_a{k}"] == pytest.approx(second, rel=0, abs=1e-15)


def test_victim_ramps_start_at_the_given_times(netlist, tmp_path):
    deck = deck_of(cluster_of(INV, [BUF]), "slowdown", netlist, tmp_path)
    text = render(deck, trial(((0.6e-9, 1.6e-9),), (50e-12,)))
    values = params(text)
    rise, fall = decks.ramp_times(analyses.VICTIM_SLEW, SKEWED)
    assert (values["t1_v"], values["t2_v"]) == pytest.approx((0.4e-9, 1.4e-9), rel=0, abs=1e-15)
    assert (values["r1_v"], values["r2_v"]) == pytest.approx((fall, rise), rel=0, abs=1e-15)


def test_quiet_stimulus_holds_every_aggressor(netlist, tmp_path):
    deck = deck_of(cluster_of(INV, [INV, BUF]), "slowdown", netlist, tmp_path)
    text = render(deck, Stimulus("quiet", (0.4e-9, 1.4e-9), analyses.VICTIM_SLEW))
    values = params(text)
    for k in range(2):
        assert values[f"t1_a{k}"] == pytest.approx(lumped.HOLD, rel=0, abs=1e-15)
        assert values[f"t2_a{k}"] == pytest.approx(2 * lumped.HOLD, rel=0, abs=1e-15)


@pytest.mark.parametrize("family", ["slowdown", "speedup"])
def test_quiet_held_after_the_first_edge_swaps_the_aggressor_levels(netlist, tmp_path, family):
    deck = deck_of(cluster_of(INV, [INV, BUF]), family, netlist, tmp_path)
    start = params(render(deck, Stimulus("quiet", (0.4e-9, 1.4e-9), analyses.VICTIM_SLEW)))
    after = params(render(deck, Stimulus("quiet", (0.4e-9, 1.4e-9), analyses.VICTIM_SLEW, held_after=True)))
    for k in range(2):
        assert (after[f"l0_a{k}"], after[f"l1_a{k}"]) == (start[f"l1_a{k}"], start[f"l0_a{k}"])
        assert start[f"l0_a{k}"] != start[f"l1_a{k}"]
        assert after[f"t1_a{k}"] == pytest.approx(lumped.HOLD, rel=0, abs=1e-15)

    # the victim moves as in every other run
    assert (after["l0_v"], after["l1_v"]) == (start["l0_v"], start["l1_v"])


def test_stimulus_that_holds_and_switches_fails(netlist, tmp_path):
    deck = deck_of(cluster_of(INV, [BUF]), "slowdown", netlist, tmp_path)
    stimulus = Stimulus("t0", (0.4e-9, 1.4e-9), analyses.VICTIM_SLEW, ((0.6e-9, 1.6e-9),), (50e-12,),
                        held_after=True)
    with pytest.raises(LumpedError, match="stimulus t0 both holds and switches its aggressors"):
        render(deck, stimulus)


@pytest.mark.parametrize("quiet", [Stimulus("quiet", (0.4e-9, 1.4e-9), analyses.VICTIM_SLEW, held_after=True),
                                   Stimulus("quiet", (0.4e-9, 1.4e-9), analyses.VICTIM_SLEW,
                                            ((0.6e-9, 1.6e-9),), (50e-12,))])
def test_run_lumped_needs_a_quiet_stimulus_held_at_the_start(netlist, tmp_path, quiet):
    deck = deck_of(cluster_of(INV, [BUF]), "slowdown", netlist, tmp_path)
    with pytest.raises(LumpedError, match="quiet stimulus quiet does not hold its aggressors at their start levels"):
        lumped.run_lumped(deck, quiet, [], 1e-12, 3e-9, tmp_path)


def test_run_lumped_times_each_edge_against_its_own_quiet_run(netlist, tmp_path, monkeypatch):
    """The rising edge against the run held at the start levels, the falling edge against the one held after
    the first edge: the sink ramps of the three runs are the same shape, shifted by unequal times."""
    from test_analyses import FakePlot, wave

    deck = deck_of(cluster_of(INV, [BUF]), "slowdown", netlist, tmp_path)
    drive = wave((0, VDD), (1.0, VDD), (1.05, 0.0), (3.0, 0.0), (3.05, VDD), (5.0, VDD))

    def sink(rise_shift, fall_shift):
        return wave((0, 0.0), (1.1 + rise_shift, 0.0), (1.3 + rise_shift, VDD), (3.1 + fall_shift, VDD),
                    (3.3 + fall_shift, 0.0), (5.0, 0.0))

    plots = {"quiet.raw": sink(0.0, 0.0), "quiet_after.raw": sink(0.02, 0.05), "t0.raw": sink(0.1, 0.1)}
    monkeypatch.setattr(lumped, "run_batch", lambda text, folder, raws: {
        raw: [FakePlot({deck.victim_in: drive, "v_far": plots[raw]})] for raw in raws})
    quiet = Stimulus("quiet", (1.0e-9, 3.0e-9), analyses.VICTIM_SLEW)
    run = lumped.run_lumped(deck, quiet, [trial(((1.2e-9, 3.2e-9),), (50e-12,), (1.0e-9, 3.0e-9))], 1e-12,
                            5e-9, tmp_path)
    assert run.pushout["t0"] == {"rise": pytest.approx(0.1e-9, rel=0, abs=1e-18),
                                 "fall": pytest.approx(0.05e-9, rel=0, abs=1e-18)}
    alone = lumped.run_lumped(deck, quiet, [], 1e-12, 5e-9, tmp_path)
    assert alone.quiet == run.quiet


def test_later_trials_are_altered_in_order(netlist, tmp_path):
    deck = deck_of(cluster_of(INV, [BUF]), "slowdown", netlist, tmp_path)
    quiet = Stimulus("quiet", (0.4e-9, 1.4e-9), analyses.VICTIM_SLEW)
    timed = trial(((0.65e-9, 1.6e-9),), (50e-12,))
    text, raws = deck.render([quiet, timed], 1e-12, 3e-9)
    assert raws == ["quiet.raw", "t0.raw"]
    starts = re.findall(r"^alterparam t1_a0=(\S+)$", text, re.M)

    # the buffer's input falls first in a slowdown
    _, fall = decks.ramp_times(50e-12, SKEWED)
    assert [float(value) for value in starts] == pytest.approx(
        [lumped.HOLD, 0.65e-9 - (1.0 - SKEWED.input_fall) * fall], rel=0, abs=1e-15)
    assert text.index("write quiet.raw v(in_v) v(v_far)") < text.index("write t0.raw v(in_v) v(v_far)")


def test_unknown_family_raises(netlist, tmp_path):
    with pytest.raises(LumpedError, match="unknown analysis family 'sideways'"):
        deck_of(cluster_of(INV, [BUF]), "sideways", netlist, tmp_path)


def test_sink_without_side_input_levels_raises(netlist, tmp_path):
    cluster = cluster_of(INV, [BUF])
    cluster = LumpedCluster(cluster.victim, Pin("ff", "Q"), FLOP, cluster.aggressors, cluster.coupling)
    with pytest.raises(LumpedError, match=f"no side-input levels for {FLOP} pin Q"):
        deck_of(cluster, "slowdown", netlist, tmp_path)


@pytest.mark.parametrize("crossings, slews", [
    (((0.6e-9, 1.6e-9),), (50e-12, 50e-12)),
    (((0.6e-9, 1.6e-9),), (50e-12,)),
    (((0.6e-9, 1.6e-9),) * 3, (50e-12,) * 3),
    (((0.6e-9, 1.6e-9),) * 2, (50e-12,)),
])
def test_stimulus_with_the_wrong_number_of_aggressors_raises(netlist, tmp_path, crossings, slews):
    deck = deck_of(cluster_of(INV, [INV, BUF]), "slowdown", netlist, tmp_path)
    with pytest.raises(LumpedError, match="stimulus t0 times .* aggressors, the lumped cluster holds 2"):
        deck.render([trial(crossings, slews)], 1e-12, 3e-9)


def test_no_stimulus_raises(netlist, tmp_path):
    deck = deck_of(cluster_of(INV, [BUF]), "slowdown", netlist, tmp_path)
    with pytest.raises(LumpedError, match="at least one stimulus"):
        deck.render([], 1e-12, 3e-9)


@pytest.mark.parametrize("family", ["slowdown", "speedup"])
@pytest.mark.parametrize("late, fails", [(0.0, True), (1e-13, False)])
def test_aggressor_ramp_at_time_zero_raises(netlist, tmp_path, family, late, fails):
    deck = deck_of(cluster_of(INV, [BUF, INV]), family, netlist, tmp_path)
    slew = 50e-12
    rise, fall = decks.ramp_times(slew, SKEWED)

    # the second aggressor's first ramp would start exactly at zero
    lead = SKEWED.input_rise * rise if deck.input_rises_first[2] else (1.0 - SKEWED.input_fall) * fall
    stimulus = trial(((0.6e-9, 1.6e-9), (lead + late, 1.6e-9)), (slew, slew))
    if fails:
        with pytest.raises(LumpedError, match="stimulus t0: aggressor 1 starts at 0 s"):
            deck.render([stimulus], 1e-12, 3e-9)
    else:
        text = render(deck, stimulus)
        assert params(text)["t1_a1"] == pytest.approx(late, rel=0, abs=1e-18)


# sense bench helpers

def grid_values(keys, default, given):
    """A value of every grid point and key, the default unless given as t<point>_<key>."""
    out = {f"t{point}": {key: default for key in keys} for point in range(len(sense.GRID))}
    for name, value in given.items():
        point, key = name.split("_")
        out[point][key] = value
    return out


def grid_pushouts(**given):
    """Lumped push-out of every grid point and edge, 1 ps unless given as t<point>_<edge>."""
    return grid_values(analyses.EDGES, 1e-12, given)


@pytest.mark.parametrize("given, expected", [
    ({"t3_rise": 9e-12, "t12_rise": 8e-12}, (3, "rise")),
    ({"t3_rise": 8e-12, "t12_rise": 9e-12}, (12, "rise")),
    ({"t5_rise": 6e-12, "t5_fall": 7e-12}, (5, "fall")),
    ({"t5_rise": 7e-12, "t5_fall": 6e-12}, (5, "rise")),
    ({"t2_fall": 9e-12, "t14_rise": 8e-12}, (2, "fall")),
    ({"t2_fall": 8e-12, "t14_rise": 9e-12}, (14, "rise")),
    ({"t16_fall": 1.5e-12}, (16, "fall")),
])
def test_lumped_point_picks_the_largest_pushout(given, expected):
    assert sense.lumped_point(grid_pushouts(**given)) == expected


@pytest.mark.parametrize("given, expected", [
    ({"t4_fall": 9e-12, "t10_rise": 9e-12}, (4, "fall")),
    ({"t7_rise": 9e-12, "t7_fall": 9e-12}, (7, "rise")),
])
def test_lumped_point_takes_the_first_of_equal_ones(given, expected):
    assert sense.lumped_point(grid_pushouts(**given)) == expected


@pytest.mark.parametrize("value", [0.0, -1e-12])
def test_lumped_point_without_a_positive_pushout_raises(value):
    pushouts = {f"t{point}": {edge: value for edge in analyses.EDGES} for point in range(len(sense.GRID))}
    with pytest.raises(sense.SenseError, match="no positive slowdown push-out"):
        sense.lumped_point(pushouts)

    # just past the limit
    pushouts["t9"]["fall"] = 1e-18
    assert sense.lumped_point(pushouts) == (9, "fall")


def test_lumped_point_with_a_missing_grid_point_raises():
    pushouts = grid_pushouts()
    del pushouts["t16"]
    with pytest.raises(KeyError, match="t16"):
        sense.lumped_point(pushouts)


def constant_table(rise_ps, fall_ps):
    slews = analyses.CALIBRATION_SLEWS
    return analyses.DelayTable(slews, (rise_ps * 1e-12,) * len(slews), (fall_ps * 1e-12,) * len(slews))


def frame_of():
    """Two drawn aggressors: a, whose node rises 10 ps and falls 20 ps after its input, and b, 30 and 40 ps."""
    windows = ((analyses.Window(0.5e-9, 0.2e-9), analyses.Window(1.5e-9, 0.3e-9)),
               (analyses.Window(0.4e-9, 0.4e-9), analyses.Window(1.3e-9, 0.5e-9)))
    glitch = analyses.GlitchFrame(2.0e-9, ((analyses.Window(0.6e-9, 0.0), analyses.Window(2.6e-9, 0.0)),
                                           (analyses.Window(0.4e-9, 0.4e-9), analyses.Window(2.35e-9, 0.5e-9))),
                                  ((0.0, 2.0e-9), (2.3e-9, 3.2e-9)), 3.2e-9)
    return analyses.Frame((0.3e-9, 1.2e-9), windows, 2.5e-9, (constant_table(10, 20), constant_table(30, 40)), glitch)


def test_lumped_stimuli_time_each_aggressor_in_its_windows():
    frame = frame_of()
    aggressors = (net_of("b", BUF), net_of("c", INV), net_of("a", INV))
    quiet, grid = sense.lumped_stimuli(frame, ["a", "b"], aggressors)

    assert quiet.name == "quiet"
    assert quiet.crossings is None
    assert quiet.victim_start == frame.victim_start
    assert quiet.victim_slew == analyses.VICTIM_SLEW

    assert [stimulus.name for stimulus in grid] == [f"t{point}" for point in range(len(sense.GRID))]
    for share, stimulus in zip(sense.GRID, grid):
        # b is drawn second, c is not drawn and follows a, the strongest; in a slowdown each node falls
        # on the victim's rising edge and rises on its falling edge
        b, c, a = stimulus.crossings
        assert b == pytest.approx((0.4e-9 + share * 0.4e-9 - 40e-12, 1.3e-9 + share * 0.5e-9 - 30e-12), rel=0,
                                  abs=1e-15)
        assert a == pytest.approx((0.5e-9 + share * 0.2e-9 - 20e-12, 1.5e-9 + share * 0.3e-9 - 10e-12), rel=0,
                                  abs=1e-15)
        assert c == a
        assert stimulus.slews == (analyses.VICTIM_SLEW,) * 3
        assert stimulus.victim_start == frame.victim_start
    assert sense.GRID[0] == 0.0 and sense.GRID[-1] == 1.0


def test_glitch_stimuli_hold_the_strongest_and_move_the_others():
    frame = frame_of()
    aggressors = (net_of("b", BUF), net_of("c", INV), net_of("a", INV))
    grid = sense.glitch_stimuli(frame, ["a", "b"], aggressors)
    assert [stimulus.name for stimulus in grid] == [f"t{point}" for point in range(len(sense.GRID))]
    for share, stimulus in zip(sense.GRID, grid):
        # each node rises while the victim is held low and falls while it is held high
        b, c, a = stimulus.crossings
        assert a == pytest.approx((0.6e-9 - 10e-12, 2.6e-9 - 20e-12), rel=0, abs=1e-15)
        assert c == a
        assert b == pytest.approx((0.4e-9 + share * 0.4e-9 - 30e-12, 2.35e-9 + share * 0.5e-9 - 40e-12), rel=0,
                                  abs=1e-15)
        assert stimulus.victim_start == (2.0e-9, lumped.HOLD)

    # and the reduced deck's alignment at the same point
    assert sense.glitch_alignment(0.25, 2) == analyses.Alignment(((0.5, 0.5), (0.25, 0.25)),
                                                                 (analyses.VICTIM_SLEW,) * 2)


def grid_peaks(**given):
    """Lumped glitch peak of every grid point and held rail, 1 mV unless given as t<point>_<held>."""
    return grid_values(analyses.HELD_RAILS, 1e-3, given)


@pytest.mark.parametrize("given, expected", [
    ({"t3_low": 0.09, "t12_high": -0.08}, (3, "low")),
    ({"t3_low": 0.08, "t12_high": -0.09}, (12, "high")),
    ({"t5_low": -0.06, "t5_high": 0.07}, (5, "high")),
    ({"t5_low": 0.07, "t5_high": -0.06}, (5, "low")),
    ({"t4_high": -0.09, "t10_low": 0.09}, (4, "high")),
])
def test_glitch_point_picks_the_largest_magnitude(given, expected):
    assert sense.glitch_point_of(grid_peaks(**given)) == expected


def test_glitch_point_refuses():
    peaks = {f"t{point}": {held: 0.0 for held in analyses.HELD_RAILS} for point in range(len(sense.GRID))}
    with pytest.raises(sense.SenseError, match="no glitch on the grid"):
        sense.glitch_point_of(peaks)
    peaks["t2"]["low"] = float("nan")
    with pytest.raises(sense.SenseError, match="grid point 2, held low, is nan"):
        sense.glitch_point_of(peaks)


@pytest.mark.parametrize("reduced, lumped_value, expected", [(-0.3, 0.6, -0.5), (0.3, -0.6, -0.5),
                                                             (-0.9, -0.6, 1.5)])
def test_glitch_ratio_keeps_the_sign(reduced, lumped_value, expected):
    assert sense.GlitchPoint(0.5, "high", reduced, lumped_value).ratio == pytest.approx(expected, rel=1e-12)


def test_lumped_glitch_run_needs_the_glitch_deck(netlist, tmp_path):
    deck = deck_of(cluster_of(INV, [BUF]), "slowdown", netlist, tmp_path)
    with pytest.raises(LumpedError, match="a glitch run needs the glitch deck, not the slowdown one"):
        lumped.run_lumped_glitch(deck, [], 2e-12, 3e-9, ((0.0, 1e-9), (2e-9, 3e-9)), tmp_path)


@pytest.mark.parametrize("reduced, lumped_value, expected", [(-3e-12, 6e-12, -0.5), (3e-12, 6e-12, 0.5),
                                                             (9e-12, 6e-12, 1.5)])
def test_pushout_ratio_keeps_the_sign(reduced, lumped_value, expected):
    point = sense.PushoutPoint(0.5, "rise", reduced, lumped_value)
    assert point.ratio == pytest.approx(expected, rel=0, abs=1e-12)


def test_nan_lumped_pushout_fails():
    pushouts = {f"t{k}": {"rise": 1e-12, "fall": 1e-12} for k in range(len(sense.GRID))}
    pushouts["t3"]["fall"] = float("nan")
    with pytest.raises(sense.SenseError, match=r"grid point 3, victim fall, is nan"):
        sense.lumped_point(pushouts)


@pytest.mark.parametrize("gap, fails", [(-1e-13, True), (1e-13, False)])
def test_second_edge_inside_the_first_raises(netlist, tmp_path, gap, fails):
    deck = deck_of(cluster_of(INV, [BUF]), "slowdown", netlist, tmp_path)
    slew = 50e-12
    rise, fall = decks.ramp_times(slew, SKEWED)

    # the buffer's input falls first in a slowdown, so its second ramp rises
    first_start = 0.6e-9 - (1.0 - SKEWED.input_fall) * fall
    second_crossing = first_start + fall + SKEWED.input_rise * rise + gap
    stimulus = trial(((0.6e-9, second_crossing),), (slew,))
    if fails:
        with pytest.raises(LumpedError, match="stimulus t0: the second edge of a0 starts at .* inside its first"):
            deck.render([stimulus], 1e-12, 3e-9)
    else:
        assert params(render(deck, stimulus))["t2_a0"] == pytest.approx(first_start + fall + gap, rel=0, abs=1e-18)


def test_victim_second_edge_inside_the_first_raises(netlist, tmp_path):
    deck = deck_of(cluster_of(INV, [BUF]), "slowdown", netlist, tmp_path)
    stimulus = Stimulus("t0", (0.4e-9, 0.41e-9), analyses.VICTIM_SLEW, ((0.6e-9, 1.6e-9),), (50e-12,))
    with pytest.raises(LumpedError, match="the second edge of v starts at 4.1e-10 s, inside its first"):
        deck.render([stimulus], 1e-12, 3e-9)
