import math
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from isocross.analysis import analyses
from isocross.analysis.analyses import (Alignment, AnalysisError, CALIBRATION_SLEWS, Calibration, DELAY_STEP,
                                        DelayTable, Frame, LEAD, MARGIN, SLEW_RANGE, Window)
from isocross.kit.liberty import Thresholds
from isocross.spice import decks
from isocross.spice.ngspice import SimulationError
from isocross.spice.waveform import MeasureError
from test_decks import synthetic

NS = 1e-9
PS = 1e-12
VDD = 2.0

# at 2 V the input thresholds are 0.8 V rising and 1.2 V falling, and the slew points 0.2 and 1.8 V
# rising and 1.4 and 0.6 V falling, derated by 0.5. A 100 ps slew is a 62.5 ps rising and a 125 ps
# falling ramp, and the slowest drawn slew (400 ps) a 250 ps and a 500 ps one.
SKEWED = Thresholds(0.4, 0.6, 0.5, 0.5, 0.1, 0.3, 0.9, 0.7, 0.5)

PREFIX = "sky130_fd_sc_hd__"
INV = PREFIX + "inv_2"
BUF = PREFIX + "buf_1"
FLOP = PREFIX + "dfxtp_1"
PORTS = {INV: "A VGND VNB VPB VPWR Y", BUF: "A VGND VNB VPB VPWR X", FLOP: "CLK D VGND VNB VPB VPWR Q"}


def stub_deck(inverting, aggressor_in=(), aggressor_out=()):
    """The parts of a ClusterDeck that the analyses read; inverting maps vic and each drawn net, and each
    aggressor's coupling node is its driver's output."""
    probes = SimpleNamespace(victim_in="in_v", victim_sink="n2", aggressor_in=list(aggressor_in),
                             aggressor_out=list(aggressor_out), aggressor_coupling=list(aggressor_out))
    return SimpleNamespace(thresholds=SKEWED, vdd=VDD, inverting=dict(inverting),
                           drawn=[name for name in inverting if name != "vic"], glitch_held={},
                           cluster=SimpleNamespace(victim="vic"), probes=probes)


def rendering(deck):
    deck.rendered = []

    def render(trials, step, stop):
        deck.rendered.append((trials, step, stop))
        return "deck text", [f"{trial.name}.raw" for trial in trials]

    deck.render = render
    return deck


def wave(*points):
    return [(t * NS, v) for t, v in points]


class FakePlot:
    """Piecewise linear vectors on the union of their breakpoints, so every crossing is exact."""

    def __init__(self, waves):
        self.time = np.unique(np.concatenate([[t for t, _ in points] for points in waves.values()]))
        self.vectors = {"time": self.time}
        for node, points in waves.items():
            times, values = zip(*points)
            self.vectors[f"v({node})"] = np.interp(self.time, times, values)

    def vector(self, name):
        return self.vectors[name]


def fake_batch(monkeypatch, plots):
    calls = []

    def run_batch(text, folder, raws):
        calls.append((text, folder, list(raws)))
        return {raw: [plots[raw.removesuffix(".raw")]] for raw in raws}

    monkeypatch.setattr(analyses, "run_batch", run_batch)
    return calls


# ramp starts

@pytest.mark.parametrize("rising, slew, expected_ps", [
    # rising 62.5 ps ramp crosses 0.4 of the way up, 25 ps after its start
    (True, 100 * PS, 975.0),
    # falling 125 ps ramp crosses 0.6 of supply after falling 0.4 of the way, 50 ps in
    (False, 100 * PS, 950.0),
    (True, 400 * PS, 900.0),
    (False, 400 * PS, 800.0),
])
def test_ramp_start(rising, slew, expected_ps):
    deck = stub_deck({"vic": False})
    start = analyses.ramp_start(deck, 1 * NS, slew, rising)
    assert start == pytest.approx(expected_ps * PS, rel=0, abs=1e-18)

    # the ramp of ramp_times crosses the input threshold of its direction at 1 ns
    rise, fall = decks.ramp_times(slew, SKEWED)
    ramp = rise if rising else fall
    level = (SKEWED.input_rise if rising else SKEWED.input_fall) * VDD
    values = [0.0, VDD] if rising else [VDD, 0.0]
    assert np.interp(1 * NS, [start, start + ramp], values) == pytest.approx(level, rel=0, abs=1e-9)


# levels

@pytest.mark.parametrize("inverting, levels", [(False, (0.0, VDD)), (True, (VDD, 0.0))])
def test_victim_levels_make_the_sink_rise_first(inverting, levels):
    assert analyses.victim_levels(stub_deck({"vic": inverting})) == levels


@pytest.mark.parametrize("family, inverting, levels", [
    # slowdown: the aggressor net falls while the victim rises
    ("slowdown", False, (VDD, 0.0)),
    ("slowdown", True, (0.0, VDD)),
    # speedup: the aggressor net rises with the victim
    ("speedup", False, (0.0, VDD)),
    ("speedup", True, (VDD, 0.0)),
])
def test_aggressor_levels(family, inverting, levels):
    deck = stub_deck({"vic": False, "a0": inverting})
    assert analyses.aggressor_levels(deck, "a0", family) == levels


def test_aggressor_levels_unknown_family():
    deck = stub_deck({"vic": False, "a0": False})
    with pytest.raises((AnalysisError, KeyError), match="sideways"):
        analyses.aggressor_levels(deck, "a0", "sideways")


# trial values

def table_ps(rise, fall):
    return DelayTable(CALIBRATION_SLEWS, tuple(value * PS for value in rise), tuple(value * PS for value in fall))


# every corner differs; the longest delays are 70 and 20 ps
SLOW_TABLE = table_ps((10, 22, 35, 51, 70), (-5, 4, 12, 25, 41))
FAST_TABLE = table_ps((3, 6, 10, 15, 20), (-12, -6, 0, 7, 13))
SETTLE = {"rise": 400 * PS, "fall": 450 * PS}


# a driver whose coupling node crosses with its input, so that a window share is an input time
NO_DELAY = DelayTable(CALIBRATION_SLEWS, (0.0,) * 5, (0.0,) * 5)

TRIAL_FRAME = Frame((1 * NS, 4 * NS),
                    ((Window(1.0 * NS, 0.4 * NS), Window(4.1 * NS, 0.2 * NS)),
                     (Window(1.1 * NS, 0.3 * NS), Window(4.0 * NS, 0.5 * NS))),
                    7 * NS, (NO_DELAY, NO_DELAY))
TRIAL_ALIGNMENT = Alignment(((0.25, 0.5), (1.0, 0.0)), (100 * PS, 200 * PS))


def trial_deck():
    return stub_deck({"vic": True, "a0": False, "a1": True})


@pytest.mark.parametrize("family, expected", [
    # a0 (buffer) crosses at 1.1 and 4.2 ns with 100 ps, a1 (inverter) at 1.4 and 4.0 ns with 200 ps
    ("slowdown", {"al0_0": VDD, "al1_0": 0.0, "ta1_0": 1050.0, "ta2_0": 4175.0,
                  "al0_1": 0.0, "al1_1": VDD, "ta1_1": 1350.0, "ta2_1": 3900.0}),
    ("speedup", {"al0_0": 0.0, "al1_0": VDD, "ta1_0": 1075.0, "ta2_0": 4150.0,
                 "al0_1": VDD, "al1_1": 0.0, "ta1_1": 1300.0, "ta2_1": 3950.0}),
])
def test_trial_values(family, expected):
    values = analyses.trial_values(trial_deck(), TRIAL_FRAME, family, TRIAL_ALIGNMENT)
    assert set(values) == {"tv1", "tv2", "sv", "vl0", "vl1"} | {f"{name}_{k}" for k in (0, 1)
                                                                for name in ("ta1", "ta2", "sa", "al0", "al1")}

    # the victim inverter's input falls first
    assert (values["vl0"], values["vl1"]) == (VDD, 0.0)
    assert (values["tv1"], values["tv2"], values["sv"]) == (1 * NS, 4 * NS, analyses.VICTIM_SLEW)
    assert (values["sa_0"], values["sa_1"]) == (100 * PS, 200 * PS)
    for name, value in expected.items():
        scale = PS if name.startswith("ta") else 1.0
        assert values[name] == pytest.approx(value * scale, rel=0, abs=1e-18), name


@pytest.mark.parametrize("shares", [((1.0 + 1e-9, 0.5), (0.5, 0.5)), ((0.5, 0.5), (0.5, -1e-9))])
def test_trial_share_outside_window(shares):
    with pytest.raises(AnalysisError, match="window share .* lies outside 0 to 1"):
        analyses.trial_values(trial_deck(), TRIAL_FRAME, "slowdown", Alignment(shares, (100 * PS, 100 * PS)))


@pytest.mark.parametrize("slew", [SLEW_RANGE[0] * (1 - 1e-9), SLEW_RANGE[1] * (1 + 1e-9)])
def test_trial_slew_outside_range(slew):
    with pytest.raises(AnalysisError, match="aggressor slew .* lies outside the drawn range"):
        analyses.trial_values(trial_deck(), TRIAL_FRAME, "slowdown",
                              Alignment(TRIAL_ALIGNMENT.shares, (100 * PS, slew)))


@pytest.mark.parametrize("slew", SLEW_RANGE)
def test_trial_slew_at_range_ends(slew):
    values = analyses.trial_values(trial_deck(), TRIAL_FRAME, "speedup",
                                   Alignment(TRIAL_ALIGNMENT.shares, (slew, slew)))
    assert values["sa_0"] == values["sa_1"] == slew


@pytest.mark.parametrize("alignment", [
    Alignment(((0.5, 0.5),), (100 * PS, 100 * PS)),
    Alignment(((0.5, 0.5), (0.5, 0.5)), (100 * PS,)),
    Alignment(((0.5, 0.5),) * 3, (100 * PS,) * 3),
])
def test_trial_wrong_aggressor_count(alignment):
    with pytest.raises(AnalysisError, match="the deck draws 2"):
        analyses.trial_values(trial_deck(), TRIAL_FRAME, "slowdown", alignment)


def test_trial_unknown_family():
    with pytest.raises(AnalysisError, match="unknown analysis family 'sideways'"):
        analyses.trial_values(trial_deck(), TRIAL_FRAME, "sideways", TRIAL_ALIGNMENT)


@pytest.mark.parametrize("offset, passes", [(-1 * 1e-15, False), (1e-15, True)])
def test_trial_start_at_lead(offset, passes):
    # the buffer's input falls first in slowdown, 125 ps at 100 ps slew, so it starts 50 ps before crossing
    deck = stub_deck({"vic": False, "a0": False})
    crossing = LEAD + 50 * PS + offset
    frame = Frame((1 * NS, 4 * NS), ((Window(crossing, 0.2 * NS), Window(4 * NS, 0.2 * NS)),), 7 * NS, (NO_DELAY,))
    alignment = Alignment(((0.0, 0.5),), (100 * PS,))
    if passes:
        values = analyses.trial_values(deck, frame, "slowdown", alignment)
        assert values["ta1_0"] == pytest.approx(LEAD + offset, rel=0, abs=1e-20)
        assert values["ta1_0"] >= LEAD
    else:
        with pytest.raises(AnalysisError, match="aggressor a0 starts at 200.0 ps, before 200 ps"):
            analyses.trial_values(deck, frame, "slowdown", alignment)


# coupling-node crossings through the quiet stage delay

def test_interpolate_off_the_grid_and_in_the_last_interval():
    # 67.5 ps lies halfway into the first interval and 350 ps 45/95 of the way into the last
    assert SLOW_TABLE.at(67.5 * PS, "rise") == pytest.approx(16.0 * PS, rel=1e-12)
    assert SLOW_TABLE.at(350 * PS, "rise") == pytest.approx(60.0 * PS, rel=1e-12)
    assert SLOW_TABLE.at(350 * PS, "fall") == pytest.approx((25 + 16 * 45 / 95) * PS, rel=1e-12)
    assert SLOW_TABLE.at(67.5 * PS, "fall") == pytest.approx(-0.5 * PS, rel=1e-12)

    # on the grid and at both ends
    assert SLOW_TABLE.at(210 * PS, "rise") == pytest.approx(35.0 * PS, rel=1e-12)
    assert SLOW_TABLE.at(20 * PS, "fall") == pytest.approx(-5.0 * PS, rel=1e-12)
    assert SLOW_TABLE.at(400 * PS, "fall") == pytest.approx(41.0 * PS, rel=1e-12)
    assert SLOW_TABLE.longest() == pytest.approx(70 * PS, rel=1e-12)


@pytest.mark.parametrize("slew", [20 * PS * (1 - 1e-9), 400 * PS * (1 + 1e-9), math.nan])
def test_interpolate_off_the_table(slew):
    with pytest.raises(AnalysisError, match="stage delay \\(rise\\) at input slew: .* lies outside the table"):
        SLOW_TABLE.at(slew, "rise")


@pytest.mark.parametrize("axis, values, message", [
    ((1.0,), (1.0,), "two or more points"),
    ((1.0, 2.0, 3.0), (1.0, 2.0), "two or more points"),
    ((1.0, 3.0, 2.0), (1.0, 2.0, 3.0), "not finite and strictly increasing"),
    ((1.0, 1.0, 2.0), (1.0, 2.0, 3.0), "not finite and strictly increasing"),
    ((1.0, 2.0, 3.0), (1.0, math.nan, 3.0), "not finite and strictly increasing"),
])
def test_interpolate_garbled_table(axis, values, message):
    with pytest.raises(AnalysisError, match=message):
        analyses.interpolate(axis, values, 1.5, "table")


def test_delay_table_edge_must_be_rise_or_fall():
    with pytest.raises(AnalysisError, match="no 'low' edge"):
        SLOW_TABLE.at(100 * PS, "low")


DELAY_FRAME = Frame((1 * NS, 4 * NS), TRIAL_FRAME.windows, 7 * NS, (SLOW_TABLE, FAST_TABLE))

# a0 off the grid in the last slew interval, a1 in the first, each at a share off the middle
DELAY_ALIGNMENT = Alignment(((0.37, 0.8), (0.5, 0.5)), (350 * PS, 67.5 * PS))


def test_trial_values_through_the_stage_delay():
    values = analyses.trial_values(trial_deck(), DELAY_FRAME, "slowdown", DELAY_ALIGNMENT)

    # a0 (buffer) node falls at 1.148 ns, 32.58 ps after its input crosses; the 437.5 ps falling ramp
    # crosses 175 ps after its start. It rises at 4.26 ns, 60 ps after its input, a 218.75 ps rising ramp
    # that crosses 87.5 ps in
    assert values["ta1_0"] == pytest.approx((1148 - (25 + 16 * 45 / 95) - 175) * PS, rel=0, abs=1e-18)
    assert values["ta2_0"] == pytest.approx((4260 - 60 - 87.5) * PS, rel=0, abs=1e-18)

    # a1 (inverter) node falls at 1.25 ns, its input crossing 9 ps later (a negative delay) on a 42.19 ps
    # rising ramp; it rises at 4.25 ns, 4.5 ps after its input, on an 84.38 ps falling ramp
    assert values["ta1_1"] == pytest.approx((1250 + 9 - 16.875) * PS, rel=0, abs=1e-18)
    assert values["ta2_1"] == pytest.approx((4250 - 4.5 - 33.75) * PS, rel=0, abs=1e-18)


def test_speedup_reads_the_other_row_of_each_table():
    values = analyses.trial_values(trial_deck(), DELAY_FRAME, "speedup", DELAY_ALIGNMENT)

    # a0 node rises first (60 ps) on a rising input, then falls (32.58 ps) on a falling one
    assert values["ta1_0"] == pytest.approx((1148 - 60 - 87.5) * PS, rel=0, abs=1e-18)
    assert values["ta2_0"] == pytest.approx((4260 - (25 + 16 * 45 / 95) - 175) * PS, rel=0, abs=1e-18)


def test_strongest_analysis_drives_every_aggressor_with_the_strongest():
    values = analyses.trial_values(trial_deck(), DELAY_FRAME, analyses.STRONGEST,
                                   analyses.strongest_alignment((0.37, 0.8), 350 * PS, 2))

    # a0 as in the slowdown; a1's rising input crosses when a0's falling one does, at the same slew
    assert values["ta1_0"] == pytest.approx((1148 - (25 + 16 * 45 / 95) - 175) * PS, rel=0, abs=1e-18)
    assert values["ta1_1"] == pytest.approx((1148 - (25 + 16 * 45 / 95) - 87.5) * PS, rel=0, abs=1e-18)
    assert values["ta2_1"] == pytest.approx((4260 - 60 - 175) * PS, rel=0, abs=1e-18)
    assert values["sa_0"] == values["sa_1"] == 350 * PS
    assert (values["al0_1"], values["al1_1"]) == (0.0, VDD)


def test_strongest_alignment_and_draws():
    assert analyses.strongest_alignment((0.2, 0.9), 50 * PS, 3) == Alignment(((0.2, 0.9),) * 3, (50 * PS,) * 3)
    drawn = analyses.draw_strongest_alignments(44, 3, NAMES, analyses.MONTE_CARLO)
    alone = analyses.draw_alignments(44, 1, NAMES, analyses.MONTE_CARLO)
    assert [alignment.shares[0] for alignment in drawn] == [alignment.shares[0] for alignment in alone]
    assert all(len(set(alignment.shares)) == 1 and len(set(alignment.slews)) == 1 for alignment in drawn)
    assert analyses.draw_strongest_alignments(8, 0, NAMES, analyses.MONTE_CARLO) == []


GLITCH_FRAME = Frame((1 * NS, 4 * NS), TRIAL_FRAME.windows, 7 * NS, (SLOW_TABLE, FAST_TABLE), analyses.GlitchFrame(
    2 * NS, ((Window(1.0 * NS, 0.0), Window(3.5 * NS, 0.0)), (Window(0.9 * NS, 0.2 * NS), Window(3.4 * NS, 0.3 * NS))),
    ((0.0, 2 * NS), (3 * NS, 5 * NS)), 5 * NS))


def test_glitch_values():
    alignment = Alignment(((0.5, 0.5), (0.25, 0.5)), (350 * PS, 67.5 * PS))
    values = analyses.glitch_values(trial_deck(), GLITCH_FRAME, alignment)

    # the victim's inverter input falls once, between the two held states
    assert (values["tv1"], values["tv2"]) == (2 * NS, decks.HELD)
    assert (values["vl0"], values["vl1"]) == (VDD, 0.0)

    # every aggressor net rises and then falls: a0 (buffer) rises at 1.0 ns through 60 ps on a rising
    # input, falls at 3.5 ns through 32.58 ps
    assert (values["al0_0"], values["al1_0"]) == (0.0, VDD)
    assert values["ta1_0"] == pytest.approx((1000 - 60 - 87.5) * PS, rel=0, abs=1e-18)
    assert values["ta2_0"] == pytest.approx((3500 - (25 + 16 * 45 / 95) - 175) * PS, rel=0, abs=1e-18)

    # a1 (inverter) rises at 0.95 ns through 4.5 ps on a falling input, falls at 3.55 ns through -9 ps
    assert (values["al0_1"], values["al1_1"]) == (VDD, 0.0)
    assert values["ta1_1"] == pytest.approx((950 - 4.5 - 33.75) * PS, rel=0, abs=1e-18)
    assert values["ta2_1"] == pytest.approx((3550 + 9 - 16.875) * PS, rel=0, abs=1e-18)


@pytest.mark.parametrize("level, inputs", [(1, {"a0": (VDD, 0.0), "a1": (0.0, VDD)}),
                                           (0, {"a0": (0.0, VDD), "a1": (VDD, 0.0)})])
def test_glitch_values_hold_a_joined_side_input(level, inputs):
    """A latch's D glitch keeps its GATE where the latch is transparent, whichever driver sense the GATE net has."""
    alignment = Alignment(((0.5, 0.5), (0.25, 0.5)), (350 * PS, 67.5 * PS))
    for name in ("a0", "a1"):
        deck = trial_deck()
        deck.glitch_held = {name: level}
        values = analyses.glitch_values(deck, GLITCH_FRAME, alignment)
        k = deck.drawn.index(name)
        assert (values[f"ta1_{k}"], values[f"ta2_{k}"]) == (decks.HELD, 2 * decks.HELD)
        assert (values[f"al0_{k}"], values[f"al1_{k}"]) == inputs[name]

        # the other aggressor is drawn as before
        other = 1 - k
        assert values[f"ta1_{other}"] < decks.HELD


def test_glitch_values_need_a_glitch_frame():
    with pytest.raises(AnalysisError, match="no glitch frame"):
        analyses.glitch_values(trial_deck(), DELAY_FRAME, DELAY_ALIGNMENT)


def test_glitch_draws_hold_the_strongest_in_the_middle():
    drawn = analyses.draw_glitch_alignments(44, 3, NAMES, analyses.MONTE_CARLO)
    plain = analyses.draw_alignments(44, 3, NAMES, analyses.MONTE_CARLO)
    for glitch, alignment in zip(drawn, plain):
        assert glitch.shares[0] == (0.5, 0.5)
        assert glitch.shares[1:] == alignment.shares[1:]
        assert glitch.slews == alignment.slews
    assert analyses.draw_glitch_alignments(2, 0, NAMES, analyses.MONTE_CARLO) == [Alignment((), ())] * 2


@pytest.mark.parametrize("family, rises", [("slowdown", False), ("speedup", True), (analyses.STRONGEST, False),
                                           (analyses.GLITCH, True)])
def test_net_rises_first(family, rises):
    assert analyses.net_rises_first(family) is rises


# a0 drives through a buffer and a1 through an inverter, so a net held high has a0's input high and a1's low
@pytest.mark.parametrize("levels, inputs", [((1, 0), {0: (VDD, 0.0), 1: (VDD, 0.0)}),
                                            ((0, 1), {0: (0.0, VDD), 1: (0.0, VDD)}),
                                            ((1, 1), {0: (VDD, 0.0), 1: (0.0, VDD)})])
def test_quiet_values_hold_each_aggressor_net_at_its_level(levels, inputs):
    values = analyses.quiet_values(trial_deck(), TRIAL_FRAME, levels)
    assert (values["tv1"], values["tv2"]) == (1 * NS, 4 * NS)
    for k in (0, 1):
        assert (values[f"ta1_{k}"], values[f"ta2_{k}"]) == (decks.HELD, 2 * decks.HELD)
        assert (values[f"al0_{k}"], values[f"al1_{k}"]) == inputs[k]


@pytest.mark.parametrize("levels", [(1,), (1, 0, 1), (1, 2), ("slowdown", "speedup")])
def test_quiet_values_refuse_levels_that_do_not_fit(levels):
    with pytest.raises(AnalysisError, match="drawn aggressors at 0 or 1"):
        analyses.quiet_values(trial_deck(), TRIAL_FRAME, levels)


def test_quiet_states_and_names():
    assert analyses.quiet_states(0) == [()]
    assert analyses.quiet_states(2) == [(0, 0), (0, 1), (1, 0), (1, 1)]
    assert len(analyses.quiet_states(3)) == 8
    assert [analyses.quiet_name(levels) for levels in ((), (1,), (1, 0, 0))] == ["quiet", "quiet_H", "quiet_HLL"]
    with pytest.raises(AnalysisError, match="not all 0 or 1"):
        analyses.quiet_name((1, 2))


@pytest.mark.parametrize("family, rise, fall", [("slowdown", (1, 1), (0, 0)), ("speedup", (0, 0), (1, 1)),
                                                (analyses.STRONGEST, (1, 1), (0, 0))])
def test_opening_levels(family, rise, fall):
    assert analyses.start_levels(family, 2) == rise
    assert analyses.opening_levels(family, 2, "rise") == rise
    assert analyses.opening_levels(family, 2, "fall") == fall
    with pytest.raises(AnalysisError, match="no victim edge 'up'"):
        analyses.opening_levels(family, 2, "up")


# held levels at a sink crossing of 1.0 ns, the slowdown's nets starting high

@pytest.mark.parametrize("first, second, level", [
    # not yet crossed, crossed at the same time, crossed just before
    (1.001, 3.0, 1), (1.0, 3.0, 1), (0.999, 3.0, 0),
    # both edges before the sink: back at the start level
    (0.5, 0.999, 1), (0.5, 1.0, 0),
])
def test_held_levels_of_one_aggressor(first, second, level):
    assert analyses.held_levels("slowdown", [(first * NS, second * NS)], 1.0 * NS) == (level,)
    assert analyses.held_levels("speedup", [(first * NS, second * NS)], 1.0 * NS) == (1 - level,)


def test_held_levels_judge_each_aggressor_from_its_own_crossing():
    early, late = (0.9 * NS, 3.0 * NS), (1.1 * NS, 3.0 * NS)
    assert analyses.held_levels("slowdown", [early, late], 1.0 * NS) == (0, 1)
    assert analyses.held_levels("slowdown", [late, early], 1.0 * NS) == (1, 0)
    assert analyses.held_levels("speedup", [early, late], 1.0 * NS) == (1, 0)


@pytest.mark.parametrize("crossings, sink", [([(1 * NS, 0.5 * NS)], 1 * NS), ([(math.nan, 2 * NS)], 1 * NS),
                                             ([(0.5 * NS, 2 * NS)], math.inf)])
def test_held_levels_refuse(crossings, sink):
    with pytest.raises(AnalysisError, match="not two times in order|is not a time"):
        analyses.held_levels("slowdown", crossings, sink)


def test_node_crossings_of_followers_in_the_sweep():
    # a0 is placed in its windows; a1 is driven at a0's input times and crosses its own stage delay later
    alignment = analyses.strongest_alignment((0.37, 0.8), 350 * PS, 2)
    crossings = analyses.node_crossings(trial_deck(), DELAY_FRAME, analyses.STRONGEST, alignment)
    values = analyses.trial_values(trial_deck(), DELAY_FRAME, analyses.STRONGEST, alignment)
    assert crossings[0] == pytest.approx((1148 * PS, 4260 * PS), rel=0, abs=1e-18)

    # a1's inputs cross with a0's, 32.58 ps before a0's node falls and 60 ps before it rises; a1's node falls
    # 9.84 ps after its input (FAST_TABLE's fall row at 350 ps) and rises 17.37 ps after it
    assert crossings[1] == pytest.approx(((1148 - (25 + 16 * 45 / 95) + (7 + 6 * 45 / 95)) * PS,
                                          (4260 - 60 + (15 + 5 * 45 / 95)) * PS), rel=0, abs=1e-18)

    # the same times from a1's ramps: its rising input crosses 87.5 ps into its start and its falling one 175 ps
    assert crossings[1] == pytest.approx((values["ta1_1"] + (87.5 + 7 + 6 * 45 / 95) * PS,
                                          values["ta2_1"] + (175 + 15 + 5 * 45 / 95) * PS), rel=0, abs=1e-18)


# frame

def assert_on_step(value):
    steps = value / analyses.FRAME_STEP
    assert steps == pytest.approx(round(steps), rel=0, abs=1e-6), value


def check_frame(frame, calibration, expected):
    first, second, stop, windows = expected
    assert frame.victim_start[0] == pytest.approx(first * PS, rel=0, abs=1e-18)
    assert frame.victim_start[1] == pytest.approx(second * PS, rel=0, abs=1e-18)
    assert frame.stop == pytest.approx(stop * PS, rel=0, abs=1e-18)
    for value in (*frame.victim_start, frame.stop):
        assert_on_step(value)
    assert len(frame.windows) == len(windows)
    assert frame.delays == calibration.delays
    for pair, hand in zip(frame.windows, windows):
        for window, (start, width) in zip(pair, hand):
            assert window.start == pytest.approx(start * PS, rel=0, abs=1e-18)
            assert window.width == pytest.approx(width * PS, rel=0, abs=1e-18)

    # every ramp of any table slew, either direction, starts at or after LEAD
    deck = stub_deck({"vic": False})
    widest = max(calibration.widening, default=0.0)
    for pair, table in zip(frame.windows, frame.delays):
        for slew in CALIBRATION_SLEWS:
            for rising in (True, False):
                for edge in analyses.EDGES:
                    driven = pair[0].start - table.at(slew, edge)
                    assert analyses.ramp_start(deck, driven, slew, rising) >= LEAD - 1e-18

    # the second edge starts once the first edge's sink and every aggressor crossing at the end of its
    # window have settled, with MARGIN to spare
    settled = first * PS + calibration.sink_span["rise"][1] + 2 * widest + MARGIN
    for pair, widen, table in zip(frame.windows, calibration.widening, frame.delays):
        assert pair[0].start + pair[0].width + widen + MARGIN <= settled + 1e-18
        assert pair[1].start >= settled
        for slew in CALIBRATION_SLEWS:
            for rising in (True, False):
                for edge in analyses.EDGES:
                    driven = pair[1].start - table.at(slew, edge)
                    assert analyses.ramp_start(deck, driven, slew, rising) >= settled - 1e-18
        assert frame.stop >= pair[1].start + pair[1].width + widen + MARGIN - 1e-18
    assert frame.victim_start[1] >= settled - 1e-18
    assert frame.stop >= frame.victim_start[1] + calibration.sink_span["fall"][1] + MARGIN


def test_lay_out_unequal_widenings():
    calibration = Calibration({"rise": (50 * PS, 150 * PS), "fall": (40 * PS, 300 * PS)}, (120 * PS, 333 * PS),
                              (SLOW_TABLE, FAST_TABLE), SETTLE)
    frame = analyses.lay_out(calibration, SKEWED)

    # ramp to crossing at most 500, so ramp start to window start 500 + 70 + 120 and 500 + 20 + 333;
    # first 200 + 853 - 50 = 1003 -> 1010; settled 1010 + 150 + 666 + 200 = 2026;
    # second 2026 + 853 - 40 = 2839 -> 2840; stop 2840 + 300 + 666 + 200 = 4006 -> 4010 (ps)
    check_frame(frame, calibration, (1010, 2840, 4010, [
        ((940, 340), (2760, 500)),
        ((727, 766), (2547, 926)),
    ]))


def test_lay_out_glitch_frame():
    calibration = Calibration({"rise": (50 * PS, 150 * PS), "fall": (40 * PS, 300 * PS)}, (120 * PS, 333 * PS),
                              (SLOW_TABLE, FAST_TABLE), SETTLE)
    glitch = analyses.lay_out(calibration, SKEWED).glitch

    # the widest other window is 926 ps, so 463 ps either side; ramp start to crossing at most 570;
    # held low: crossing 200 + 570 + 463 = 1233 -> 1240, victim ramp 1240 + 463 + 666 + 200 = 2569 -> 2570;
    # held high from 2570 + 400 + 200 = 3170, crossing 3170 + 570 + 463 = 4203 -> 4210,
    # stop 4210 + 463 + 666 + 200 = 5539 -> 5540 (ps)
    assert glitch.victim_start == pytest.approx(2570 * PS, rel=0, abs=1e-18)
    assert glitch.stop == pytest.approx(5540 * PS, rel=0, abs=1e-18)
    assert glitch.regions == ((0.0, pytest.approx(2570 * PS, rel=0, abs=1e-18)),
                              (pytest.approx(3170 * PS, rel=0, abs=1e-18), pytest.approx(5540 * PS, rel=0, abs=1e-18)))
    hand = [((1240, 0), (4210, 0)), ((857, 766), (3747, 926))]
    for pair, windows in zip(glitch.windows, hand):
        for window, (start, width) in zip(pair, windows):
            assert window.start == pytest.approx(start * PS, rel=0, abs=1e-18)
            assert window.width == pytest.approx(width * PS, rel=0, abs=1e-18)

    # every ramp starts after LEAD, the first glitch's aggressors settle before the victim moves, and the
    # second glitch's start once the victim's sink has settled high
    deck = stub_deck({"vic": False})
    for pair, table, widen in zip(glitch.windows, (SLOW_TABLE, FAST_TABLE), calibration.widening):
        low, high = pair
        for slew in CALIBRATION_SLEWS:
            for rising in (True, False):
                assert analyses.ramp_start(deck, low.start - table.at(slew, "rise"), slew, rising) >= LEAD
                assert analyses.ramp_start(deck, high.start - table.at(slew, "fall"), slew, rising) >= \
                    glitch.regions[1][0] - 1e-18
        assert low.start + low.width + 2 * widen + MARGIN <= glitch.victim_start + 1e-18
        assert high.start + high.width + 2 * widen + MARGIN <= glitch.stop + 1e-18


def test_lay_out_glitch_needs_the_settling_time():
    calibration = Calibration({"rise": (50 * PS, 150 * PS), "fall": (40 * PS, 300 * PS)}, (120 * PS,),
                              (SLOW_TABLE,), {"fall": 450 * PS})
    with pytest.raises(AnalysisError, match="no settling time of the victim's rising sink"):
        analyses.lay_out(calibration, SKEWED)


def test_lay_out_calibration_mismatch():
    calibration = Calibration({"rise": (50 * PS, 150 * PS), "fall": (40 * PS, 300 * PS)}, (120 * PS, 333 * PS),
                              (SLOW_TABLE,), SETTLE)
    with pytest.raises(AnalysisError, match="stage delays of 1 aggressors and slews of 2"):
        analyses.lay_out(calibration, SKEWED)


def test_lay_out_late_sink():
    calibration = Calibration({"rise": (1500 * PS, 1800 * PS), "fall": (1200 * PS, 1500 * PS)}, (104 * PS,),
                              (FAST_TABLE,), SETTLE)
    frame = analyses.lay_out(calibration, SKEWED)

    # LEAD itself binds the first edge; settled 200 + 1800 + 208 + 200 = 2408 -> 2410 binds the second;
    # stop 2410 + 1500 + 208 + 200 = 4318 -> 4320 (ps)
    check_frame(frame, calibration, (200, 2410, 4320, [((1596, 508), (3506, 508))]))


def test_lay_out_without_drawn_aggressor():
    calibration = Calibration({"rise": (50 * PS, 150 * PS), "fall": (40 * PS, 300 * PS)}, (), (), SETTLE)
    frame = analyses.lay_out(calibration, SKEWED)

    # first 200 + 500 - 50 = 650; settled 650 + 150 + 200 = 1000; second 1000 + 500 - 40 = 1460;
    # stop 1460 + 300 + 200 = 1960 (ps)
    check_frame(frame, calibration, (650, 1460, 1960, []))
    assert frame.windows == ()
    assert frame.glitch.windows == ()


def test_frame_regions():
    frame = Frame((1 * NS, 3 * NS), (), 5 * NS)
    assert frame.region("rise") == (1 * NS, 3 * NS)
    assert frame.region("fall") == (3 * NS, 5 * NS)


# alignments

NAMES = ("v[0]", "CLK", "slowdown", "tt_025C_1v80")


def test_draws_repeat_for_the_same_names_and_stream():
    first = analyses.draw_alignments(8, 3, NAMES, analyses.UNSEEN)
    again = analyses.draw_alignments(8, 3, NAMES, analyses.UNSEEN)
    assert first == again


@pytest.mark.parametrize("names, stream", [
    (("v[1]", "CLK", "slowdown", "tt_025C_1v80"), analyses.MONTE_CARLO),
    (("v[0]", "D", "slowdown", "tt_025C_1v80"), analyses.MONTE_CARLO),
    (("v[0]", "CLK", "speedup", "tt_025C_1v80"), analyses.MONTE_CARLO),
    (("v[0]", "CLK", "slowdown", "ss_100C_1v60"), analyses.MONTE_CARLO),
    (NAMES, analyses.UNSEEN),
])
def test_draws_differ_by_name_and_stream(names, stream):
    base = analyses.draw_alignments(8, 3, NAMES, analyses.MONTE_CARLO)
    other = analyses.draw_alignments(8, 3, names, stream)
    for a, b in zip(base, other):
        assert a.shares != b.shares and a.slews != b.slews


def test_unseen_trials_are_the_first_monte_carlo_trials():
    assert analyses.monte_carlo_trials() == 44
    monte_carlo = analyses.draw_alignments(analyses.monte_carlo_trials(), 3, NAMES, analyses.MONTE_CARLO)
    alone = analyses.draw_alignments(analyses.UNSEEN_TRIALS, 3, NAMES, analyses.MONTE_CARLO)
    assert len(monte_carlo) == 44 and len(alone) == 8
    assert monte_carlo[:8] == alone


def test_draws_inside_the_box():
    for alignment in analyses.draw_alignments(44, 3, NAMES, analyses.MONTE_CARLO):
        assert len(alignment.shares) == len(alignment.slews) == 3
        for pair in alignment.shares:
            assert len(pair) == 2 and all(0.0 <= share < 1.0 for share in pair)
        assert all(SLEW_RANGE[0] <= slew <= SLEW_RANGE[1] for slew in alignment.slews)


def test_training_alignments():
    training = analyses.training_alignments(3)
    assert analyses.TRAINING_SLEW == pytest.approx(210 * PS, rel=0, abs=1e-18)
    assert [alignment.shares[0][0] for alignment in training] == [0.0, 0.25, 0.5, 0.75]
    for alignment, share in zip(training, (0.0, 0.25, 0.5, 0.75)):
        assert alignment.shares == ((share, share),) * 3
        assert alignment.slews == (analyses.TRAINING_SLEW,) * 3
    for family in analyses.FAMILIES:
        unseen = analyses.draw_alignments(8, 3, ("v[0]", "CLK", family, "tt_025C_1v80"), analyses.UNSEEN)
        assert not set(unseen) & set(training)


def test_training_alignments_without_aggressor():
    assert analyses.training_alignments(0) == [Alignment((), ())] * 4


# figures

@pytest.mark.parametrize("full_ps, error_ps, inside", [
    # 5% of 100 ps is 5 ps
    (100.0, 4.99, True), (100.0, 5.01, False),
    (-100.0, 4.99, True), (-100.0, 5.01, False),
    # 2 ps floor below 40 ps
    (10.0, 1.99, True), (10.0, 2.01, False),
    (39.0, 1.99, True), (39.0, 2.01, False),
    (-10.0, 1.99, True), (-10.0, 2.01, False),
    # 5% of 41 ps is 2.05 ps
    (41.0, 2.04, True), (41.0, 2.06, False),
])
def test_error_ratio_bound(full_ps, error_ps, inside):
    bound = max(0.05 * abs(full_ps), 2.0)
    for sign in (1, -1):
        ratio = analyses.error_ratio((full_ps + sign * error_ps) * PS, full_ps * PS)
        assert ratio == pytest.approx(error_ps / bound, rel=1e-9, abs=0)
        assert (ratio <= 1.0) == inside


@pytest.mark.parametrize("reduced, full", [(math.nan, 1e-10), (1e-10, math.nan), (math.inf, 1e-10),
                                           (1e-10, -math.inf)])
def test_error_ratio_not_finite(reduced, full):
    with pytest.raises(AnalysisError, match="error ratio of"):
        analyses.error_ratio(reduced, full)


@pytest.mark.parametrize("family, values, worst", [
    ("slowdown", [3.0, 7.0, 5.0], 7.0),
    ("slowdown", [5.0, 7.0, 3.0], 7.0),
    ("slowdown", [-3.0, -1.0], -1.0),
    ("speedup", [-2.0, -9.0, -4.0], -9.0),
    ("speedup", [-4.0, -9.0, -2.0], -9.0),
    ("speedup", [4.0, -1.0], -1.0),
])
def test_worst_pushout(family, values, worst):
    assert analyses.worst_pushout(family, values) == worst


def test_worst_pushout_refuses():
    with pytest.raises(AnalysisError, match="no slowdown push-out"):
        analyses.worst_pushout("slowdown", [])
    with pytest.raises(AnalysisError, match="unknown analysis family 'sideways'"):
        analyses.worst_pushout("sideways", [1.0])


@pytest.mark.parametrize("measured, table, pct", [(110.0, 100.0, 10.0), (90.0, 100.0, 10.0), (250.0, 200.0, 25.0),
                                                  (0.5, 2.0, 75.0)])
def test_relative_error_pct(measured, table, pct):
    assert analyses.relative_error_pct(measured * PS, table * PS) == pytest.approx(pct, rel=1e-9, abs=0)


@pytest.mark.parametrize("measured, table", [(1e-10, 0.0), (1e-10, -1e-10), (math.nan, 1e-10), (1e-10, math.nan),
                                             (1e-10, math.inf)])
def test_relative_error_pct_refuses(measured, table):
    with pytest.raises(AnalysisError, match="against a table value"):
        analyses.relative_error_pct(measured, table)


# victim edge delays on hand waveforms

QUIET_FRAME = Frame((1 * NS, 3 * NS), (), 5 * NS)

# input crosses 0.8 V rising at 1.04 ns and 1.2 V falling at 3.04 ns
RISING_INPUT = wave((0, 0.0), (1.0, 0.0), (1.1, VDD), (3.0, VDD), (3.1, 0.0), (5.0, 0.0))

# an inverter's input, crossing 1.2 V falling at 1.08 ns and 0.8 V rising at 3.08 ns
FALLING_INPUT = wave((0, VDD), (1.0, VDD), (1.2, 0.0), (3.0, 0.0), (3.2, VDD), (5.0, VDD))

# sink crosses 0.8 V rising at 1.24 ns, dips back below it at 1.275 ns, crosses again at 1.32 ns and
# falls through 1.2 V at 3.28 ns. It passes 0.2 V at 1.21 ns, 1.8 V at 1.425 ns, 1.4 V at 3.26 ns and
# 0.6 V at 3.34 ns
DIPPING_SINK = wave((0, 0.0), (1.2, 0.0), (1.25, 1.0), (1.3, 0.6), (1.4, 1.6), (1.45, VDD), (3.2, VDD), (3.4, 0.0),
                    (5.0, 0.0))

# sink that stalls at 0.7 V, below the rising threshold
STALLED_SINK = wave((0, 0.0), (1.2, 0.0), (1.3, 0.7), (3.2, 0.7), (3.4, 0.0), (5.0, 0.0))


def quiet_plot(sink=DIPPING_SINK, drive=RISING_INPUT):
    return FakePlot({"in_v": drive, "n2": sink})


def test_sink_edges_give_every_crossing_of_each_edge():
    edges = analyses._sink_edges(quiet_plot(), stub_deck({"vic": False}), QUIET_FRAME, "quiet")
    (rise_in, rise), (fall_in, fall) = edges["rise"], edges["fall"]
    assert (rise_in, fall_in) == (pytest.approx(1.04 * NS, rel=0, abs=1e-18), pytest.approx(3.04 * NS, rel=0, abs=1e-18))
    assert rise.times == pytest.approx((1.24 * NS, 1.32 * NS), rel=0, abs=1e-18)
    assert rise.dip == pytest.approx(0.6, rel=0, abs=1e-12) and rise.double
    assert fall.times == pytest.approx((3.28 * NS,), rel=0, abs=1e-18) and not fall.double


def test_measure_quiet_gives_both_crossings_and_slews():
    quiet = analyses.measure_quiet(quiet_plot(), stub_deck({"vic": False}), QUIET_FRAME, "quiet")
    assert quiet.delay_first == {"rise": pytest.approx(0.20 * NS, rel=0, abs=1e-18),
                                 "fall": pytest.approx(0.24 * NS, rel=0, abs=1e-18)}
    assert quiet.delay_last == {"rise": pytest.approx(0.28 * NS, rel=0, abs=1e-18),
                                "fall": pytest.approx(0.24 * NS, rel=0, abs=1e-18)}

    # (1.425 - 1.21) / 0.5 and (3.34 - 3.26) / 0.5
    assert quiet.slew == {"rise": pytest.approx(0.43 * NS, rel=0, abs=1e-18),
                          "fall": pytest.approx(0.16 * NS, rel=0, abs=1e-18)}
    assert quiet.sink_time == {"rise": pytest.approx(1.32 * NS, rel=0, abs=1e-18),
                               "fall": pytest.approx(3.28 * NS, rel=0, abs=1e-18)}
    assert quiet.delay("speedup") is quiet.delay_first
    assert quiet.delay("slowdown") is quiet.delay_last


def test_inverting_victim_timed_from_the_falling_input():
    deck = stub_deck({"vic": True})
    quiet = analyses.measure_quiet(quiet_plot(drive=FALLING_INPUT), deck, QUIET_FRAME, "quiet")
    assert quiet.delay_first == {"rise": pytest.approx(0.16 * NS, rel=0, abs=1e-18),
                                 "fall": pytest.approx(0.20 * NS, rel=0, abs=1e-18)}
    assert quiet.delay_last == {"rise": pytest.approx(0.24 * NS, rel=0, abs=1e-18),
                                "fall": pytest.approx(0.20 * NS, rel=0, abs=1e-18)}

    # the same input read as a buffer's has no rising edge in the first region
    with pytest.raises(MeasureError, match="quiet: victim input: no rising crossing"):
        analyses.measure_quiet(quiet_plot(drive=FALLING_INPUT), stub_deck({"vic": False}), QUIET_FRAME, "quiet")


def test_sink_that_never_crosses():
    with pytest.raises(MeasureError, match="quiet: victim sink: no rising crossing of 0.8 V"):
        analyses.measure_quiet(quiet_plot(sink=STALLED_SINK), stub_deck({"vic": False}), QUIET_FRAME, "quiet")


# trials with ngspice stood in for

RUN_FRAME = Frame((1 * NS, 3 * NS), ((Window(1.0 * NS, 0.4 * NS), Window(3.0 * NS, 0.4 * NS)),), 5 * NS, (NO_DELAY,))

# the aggressor's node crosses at 1.2 and 3.2 ns, or at 1.4 and 3.4 ns
RUN_ALIGNMENT = Alignment(((0.5, 0.5),), (100 * PS,))
LATE_ALIGNMENT = Alignment(((1.0, 1.0),), (100 * PS,))

# crosses 0.8 V at 1.19 ns, dips to 0.6 V, and again at 1.27 ns; falls through 1.2 V at 3.18 ns
EARLY_SINK = wave((0, 0.0), (1.15, 0.0), (1.2, 1.0), (1.25, 0.6), (1.35, 1.6), (1.4, VDD), (3.1, VDD), (3.3, 0.0),
                  (5.0, 0.0))

# crosses 0.8 V at 1.24 ns, dips to 0.6 V, and again at 1.34 ns; falls through 1.2 V at 3.38 ns
LATE_SINK = wave((0, 0.0), (1.2, 0.0), (1.25, 1.0), (1.3, 0.6), (1.5, 1.6), (1.6, VDD), (3.3, VDD), (3.5, 0.0),
                 (5.0, 0.0))


def run_deck():
    return rendering(stub_deck({"vic": False, "a0": False}))


# the quiet run with the aggressor net held low: crosses 0.8 V rising once at 1.26 ns and falls through
# 1.2 V at 3.30 ns, so its delays are 0.22 and 0.26 ns against the held-high run's 0.20 or 0.28 and 0.24
OTHER_QUIET_SINK = wave((0, 0.0), (1.2, 0.0), (1.32, 1.6), (1.36, VDD), (3.22, VDD), (3.42, 0.0), (5.0, 0.0))


def run_plots(**changed):
    plots = {"quiet_H": quiet_plot(), "quiet_L": quiet_plot(OTHER_QUIET_SINK), "t0": quiet_plot(EARLY_SINK),
             "t1": quiet_plot(LATE_SINK)}
    plots.update(changed)
    return plots


RUN_PLAN = [("speedup", RUN_ALIGNMENT), ("slowdown", LATE_ALIGNMENT)]


def test_run_trials_pushout_against_the_levels_held_at_the_sink_crossing(monkeypatch, tmp_path):
    deck = run_deck()
    calls = fake_batch(monkeypatch, run_plots())
    batch = analyses.run_trials(deck, RUN_FRAME, RUN_PLAN, tmp_path)

    # one process for both quiet trials and both planned ones
    assert len(calls) == 1 and calls[0][2] == ["quiet_L.raw", "quiet_H.raw", "t0.raw", "t1.raw"]
    trials, step, stop = deck.rendered[0]
    assert (step, stop) == (DELAY_STEP, RUN_FRAME.stop)
    assert trials[0].values == analyses.quiet_values(deck, RUN_FRAME, (0,))
    assert trials[1].values == analyses.quiet_values(deck, RUN_FRAME, (1,))
    assert trials[2].values == analyses.trial_values(deck, RUN_FRAME, "speedup", RUN_ALIGNMENT)
    assert trials[3].values == analyses.trial_values(deck, RUN_FRAME, "slowdown", LATE_ALIGNMENT)

    # the reported quiet run is the one held at the slowdown start levels, the net high
    assert batch.quiet_levels == (1,) and batch.quiet is batch.quiets[(1,)]
    assert batch.quiet.delay_first["rise"] == pytest.approx(0.20 * NS, rel=0, abs=1e-18)
    assert batch.quiet.delay_last["rise"] == pytest.approx(0.28 * NS, rel=0, abs=1e-18)
    assert batch.quiets[(0,)].delay_last == {"rise": pytest.approx(0.22 * NS, rel=0, abs=1e-18),
                                             "fall": pytest.approx(0.26 * NS, rel=0, abs=1e-18)}
    speedup, slowdown = batch.trials
    assert (speedup.name, speedup.family, slowdown.name, slowdown.family) == ("t0", "speedup", "t1", "slowdown")
    assert batch.family("speedup") == [speedup] and batch.family("slowdown") == [slowdown]

    # speedup, the net starting low: its rising node at 1.2 ns is before the low-held run's sink crossing
    # (1.26 ns), so the rising edge is against the high-held run; its falling node at 3.2 ns is before the
    # high-held run's 3.28 ns, so the falling edge is against the low-held run. At the first crossing
    # that is 0.15 - 0.20 and 0.14 - 0.26 ns
    assert speedup.reference == {"rise": "quiet_H", "fall": "quiet_L"}
    assert speedup.delay == {"rise": pytest.approx(0.15 * NS, rel=0, abs=1e-18),
                             "fall": pytest.approx(0.14 * NS, rel=0, abs=1e-18)}
    assert speedup.quiet == {"rise": pytest.approx(0.20 * NS, rel=0, abs=1e-18),
                             "fall": pytest.approx(0.26 * NS, rel=0, abs=1e-18)}
    assert speedup.pushout == {"rise": pytest.approx(-0.05 * NS, rel=0, abs=1e-18),
                               "fall": pytest.approx(-0.12 * NS, rel=0, abs=1e-18)}

    # slowdown, the net starting high: its nodes at 1.4 and 3.4 ns come after the high-held run's 1.32 ns
    # and the low-held run's 3.30 ns, so each edge is against the levels as its region opens. At the last
    # crossing that is 0.30 - 0.28 and 0.34 - 0.26 ns
    assert slowdown.reference == {"rise": "quiet_H", "fall": "quiet_L"}
    assert slowdown.delay == {"rise": pytest.approx(0.30 * NS, rel=0, abs=1e-18),
                              "fall": pytest.approx(0.34 * NS, rel=0, abs=1e-18)}
    assert slowdown.pushout == {"rise": pytest.approx(0.02 * NS, rel=0, abs=1e-18),
                                "fall": pytest.approx(0.08 * NS, rel=0, abs=1e-18)}

    # both rising sinks cross twice and dip to 0.6 V, 0.2 V past the threshold; no falling one does
    assert speedup.double["rise"].times == pytest.approx((1.19 * NS, 1.27 * NS), rel=0, abs=1e-18)
    assert slowdown.double["rise"].times == pytest.approx((1.24 * NS, 1.34 * NS), rel=0, abs=1e-18)
    for trial in batch.trials:
        assert set(trial.double) == {"rise"}
        assert trial.double["rise"].depth == pytest.approx(0.2, rel=0, abs=1e-12)

    # the opening levels give the reference that two quiet runs per batch used to
    assert batch.opening("speedup") == {"rise": pytest.approx(0.22 * NS, rel=0, abs=1e-18),
                                        "fall": pytest.approx(0.24 * NS, rel=0, abs=1e-18)}


def test_run_trials_with_the_quiet_runs_swapped(monkeypatch, tmp_path):
    """The same trials against swapped quiet runs give other push-outs, so neither run stands in for the other."""
    fake_batch(monkeypatch, run_plots(quiet_H=quiet_plot(OTHER_QUIET_SINK), quiet_L=quiet_plot()))
    batch = analyses.run_trials(run_deck(), RUN_FRAME, RUN_PLAN, tmp_path)
    speedup, slowdown = batch.trials

    # speedup: node 1.2 ns before the low-held sink's 1.32 ns, then 3.2 ns before the high-held 3.30 ns, so
    # 0.15 - 0.22 and 0.14 - 0.24 ns; slowdown: nodes after 1.26 and 3.28 ns, so 0.30 - 0.22 and 0.34 - 0.24 ns
    assert speedup.reference == slowdown.reference == {"rise": "quiet_H", "fall": "quiet_L"}
    assert speedup.pushout == {"rise": pytest.approx(-0.07 * NS, rel=0, abs=1e-18),
                               "fall": pytest.approx(-0.10 * NS, rel=0, abs=1e-18)}
    assert slowdown.pushout == {"rise": pytest.approx(0.08 * NS, rel=0, abs=1e-18),
                                "fall": pytest.approx(0.10 * NS, rel=0, abs=1e-18)}


def test_run_trials_reference_just_either_side_of_the_sink_crossing(monkeypatch, tmp_path):
    """A slowdown node 10 ps after the sink's 1.32 ns quiet crossing leaves the net high, 10 ps before it not."""
    frame = Frame(RUN_FRAME.victim_start, ((Window(1.31 * NS, 0.02 * NS), Window(3.0 * NS, 0.4 * NS)),), RUN_FRAME.stop,
                  (NO_DELAY,))
    fake_batch(monkeypatch, run_plots(t0=quiet_plot(LATE_SINK)))
    before, after = (Alignment(((share, 1.0),), (100 * PS,)) for share in (0.0, 1.0))
    batch = analyses.run_trials(run_deck(), frame, [("slowdown", before), ("slowdown", after)], tmp_path)
    assert [trial.reference["rise"] for trial in batch.trials] == ["quiet_L", "quiet_H"]
    assert [trial.pushout["rise"] for trial in batch.trials] == [pytest.approx(0.08 * NS, rel=0, abs=1e-18),
                                                                 pytest.approx(0.02 * NS, rel=0, abs=1e-18)]


@pytest.mark.parametrize("failing", ["quiet_H", "quiet_L", "t1"])
def test_run_trials_failed_trial_fails_the_batch(monkeypatch, tmp_path, failing):
    fake_batch(monkeypatch, run_plots(**{failing: quiet_plot(STALLED_SINK)}))
    with pytest.raises(SimulationError, match=rf" {failing}( \(slowdown\))?: victim sink: no rising crossing"):
        analyses.run_trials(run_deck(), RUN_FRAME, RUN_PLAN, tmp_path)


def test_run_trials_sink_that_ends_mid_dip_fails_the_batch(monkeypatch, tmp_path):
    # crosses 0.8 V at 1.24 ns and back at 1.275 ns, and stays at 0.6 V until the falling region opens
    stuck = wave((0, 0.0), (1.2, 0.0), (1.25, 1.0), (1.3, 0.6), (3.2, 0.6), (3.3, 0.0), (5.0, 0.0))
    fake_batch(monkeypatch, run_plots(t1=quiet_plot(stuck)))
    with pytest.raises(SimulationError, match=r" t1 \(slowdown\): victim sink: crosses 0.8 V back .* mid-dip"):
        analyses.run_trials(run_deck(), RUN_FRAME, RUN_PLAN, tmp_path)


# glitch peaks on hand waveforms

# held low, the sink rises to 0.3 V and undershoots to -0.05 V; held high (2 V) it dips to 1.88 V and
# overshoots to 2.02 V
GLITCH_SINK = wave((0, 0.0), (0.9, 0.0), (1.0, 0.3), (1.2, -0.05), (1.4, 0.0), (2.0, 0.0), (2.3, VDD), (3.4, VDD),
                   (3.5, 1.88), (3.6, 2.02), (3.8, VDD), (5.0, VDD))

# the same with the larger excursion of each held state on the other side of its rail
OTHER_SINK = wave((0, 0.0), (0.9, 0.0), (1.0, 0.05), (1.2, -0.3), (1.4, 0.0), (2.0, 0.0), (2.3, VDD), (3.4, VDD),
                  (3.5, 1.98), (3.6, 2.12), (3.8, VDD), (5.0, VDD))


@pytest.mark.parametrize("sink, low, high", [(GLITCH_SINK, 0.3, -0.12), (OTHER_SINK, -0.3, 0.12)])
def test_measure_glitch(sink, low, high):
    plot = FakePlot({"in_v": RISING_INPUT, "n2": sink})
    peaks = analyses.measure_glitch(plot, stub_deck({"vic": False}), GLITCH_FRAME.glitch, "glitch")
    assert peaks == {"low": pytest.approx(low, rel=0, abs=1e-12), "high": pytest.approx(high, rel=0, abs=1e-12)}


def test_run_trials_glitch_at_its_own_step_and_stop(monkeypatch, tmp_path):
    deck = rendering(stub_deck({"vic": False, "a0": False}))
    frame = Frame(RUN_FRAME.victim_start, RUN_FRAME.windows, RUN_FRAME.stop, (NO_DELAY,), analyses.GlitchFrame(
        2 * NS, ((Window(1.0 * NS, 0.0), Window(3.5 * NS, 0.0)),), ((0.0, 2 * NS), (3 * NS, 5 * NS)), 5.5 * NS))
    calls = fake_batch(monkeypatch, run_plots(t0=FakePlot({"in_v": RISING_INPUT, "n2": GLITCH_SINK})))
    alignment = Alignment(((0.5, 0.5),), (100 * PS,))
    batch = analyses.run_trials(deck, frame, [(analyses.GLITCH, alignment), ("slowdown", RUN_ALIGNMENT)], tmp_path)

    assert len(calls) == 1
    trials, _, _ = deck.rendered[0]
    assert [(trial.step, trial.stop) for trial in trials] == [(DELAY_STEP, frame.stop), (DELAY_STEP, frame.stop),
                                                              (analyses.GLITCH_STEP, 5.5 * NS),
                                                              (DELAY_STEP, frame.stop)]
    assert [glitch.name for glitch in batch.glitches] == ["t0"]
    assert batch.glitches[0].peak == {"low": pytest.approx(0.3, rel=0, abs=1e-12),
                                      "high": pytest.approx(-0.12, rel=0, abs=1e-12)}
    assert [trial.name for trial in batch.trials] == ["t1"]

    # a step given to the batch holds for every trial
    analyses.run_trials(deck, frame, [(analyses.GLITCH, alignment), ("slowdown", RUN_ALIGNMENT)], tmp_path,
                        step=1e-12)
    assert [trial.step for trial in deck.rendered[1][0]] == [1e-12] * 4


def test_run_trials_glitch_without_a_glitch_frame(monkeypatch, tmp_path):
    fake_batch(monkeypatch, {})
    with pytest.raises(AnalysisError, match="no glitch frame"):
        analyses.run_trials(run_deck(), RUN_FRAME, [(analyses.GLITCH, RUN_ALIGNMENT)], tmp_path)


# calibration with ngspice stood in for

# victim sink first passes 0.2 V at 1.225 ns (it dips back at 1.283 ns and passes again at 1.32 ns), and
# last passes 1.8 V at 1.80 ns after an overshoot dip. It falls through 1.4 V at 5.36 ns and 0.6 V at 5.44 ns
CALIBRATION_SINK = wave((0, 0.0), (1.2, 0.0), (1.25, 0.4), (1.3, 0.1), (1.68, VDD), (1.75, 1.6), (1.85, VDD),
                        (5.3, VDD), (5.5, 0.0), (9.0, 0.0))
CALIBRATION_VICTIM_IN = wave((0, 0.0), (1.0, 0.0), (1.1, VDD), (5.0, VDD), (5.1, 0.0), (9.0, 0.0))

# buffer a0 in slowdown, input falling first, is timed 1.04 to 1.18 ns (0.14) with a slew of
# (1.24 - 1.16) / 0.5 = 0.16, then 5.04 to 5.26 ns (0.22) with (5.46 - 5.14) / 0.5 = 0.64, so 0.86 ns
# on the second edge
BUFFER_IN = wave((0, VDD), (1.0, VDD), (1.1, 0.0), (5.0, 0.0), (5.1, VDD), (9.0, VDD))
BUFFER_OUT = wave((0, VDD), (1.1, VDD), (1.3, 0.0), (5.1, 0.0), (5.5, VDD), (9.0, VDD))

# inverter a1 in slowdown, input rising first, is timed 1.04 to 1.21 ns (0.17) with a slew of
# (1.33 - 1.17) / 0.5 = 0.32, so 0.49 ns on the first edge, then 5.04 to 5.09 ns (0.05) with
# (5.14 - 5.06) / 0.5 = 0.16
INVERTER_IN = wave((0, 0.0), (1.0, 0.0), (1.1, VDD), (5.0, VDD), (5.1, 0.0), (9.0, 0.0))
INVERTER_OUT = wave((0, VDD), (1.05, VDD), (1.45, 0.0), (5.05, 0.0), (5.15, VDD), (9.0, VDD))

HELD_LOW = wave((0, 0.0), (9.0, 0.0))
HELD_HIGH = wave((0, VDD), (9.0, VDD))


def calibration_deck():
    return rendering(stub_deck({"vic": False, "a0": False, "a1": True}, ["in_a0", "in_a1"], ["n5", "n8"]))


def calibration_plots(shift_ns=0.0):
    """The victim run and one aggressor run per table slew; each slower slew moves both aggressor outputs
    later by shift_ns more."""
    plots = {"victim": FakePlot({"in_v": CALIBRATION_VICTIM_IN, "n2": CALIBRATION_SINK, "in_a0": HELD_HIGH,
                                 "n5": HELD_HIGH, "in_a1": HELD_LOW, "n8": HELD_HIGH})}
    for index in range(len(CALIBRATION_SLEWS)):
        later = index * shift_ns
        plots[f"aggressors{index}"] = FakePlot({
            "in_v": HELD_LOW, "n2": HELD_LOW, "in_a0": BUFFER_IN, "n5": shifted(BUFFER_OUT, later),
            "in_a1": INVERTER_IN, "n8": shifted(INVERTER_OUT, later)})
    return plots


def shifted(points, ns):
    return [(t * NS + (ns * NS if 0 < t < 9.0 else 0.0), v) for t, v in ((t / NS, v) for t, v in points)]


def test_calibrate(monkeypatch, tmp_path):
    deck = calibration_deck()
    calls = fake_batch(monkeypatch, calibration_plots(0.01))
    calibration = analyses.calibrate(deck, tmp_path)

    assert len(calls) == 1
    trials, step, stop = deck.rendered[0]
    assert (step, stop) == (DELAY_STEP, analyses.CALIBRATION_STOP)
    victim, *aggressors = trials
    assert (victim.values["tv1"], victim.values["tv2"]) == analyses.CALIBRATION_EDGES
    assert victim.values["ta1_0"] == victim.values["ta1_1"] == decks.HELD
    assert [trial.name for trial in aggressors] == [f"aggressors{index}" for index in range(5)]
    for trial, slew in zip(aggressors, CALIBRATION_SLEWS):
        assert trial.values["tv1"] == decks.HELD
        for k, levels in ((0, (VDD, 0.0)), (1, (0.0, VDD))):
            assert (trial.values[f"ta1_{k}"], trial.values[f"ta2_{k}"]) == analyses.CALIBRATION_EDGES
            assert trial.values[f"sa_{k}"] == slew
            assert (trial.values[f"al0_{k}"], trial.values[f"al1_{k}"]) == levels
    assert CALIBRATION_SLEWS == pytest.approx((20 * PS, 115 * PS, 210 * PS, 305 * PS, 400 * PS), rel=1e-12, abs=0)

    # spans after the 1 ns and 5 ns ramp starts; the sink stays within 1 mV of its rail from 1.85 and 5.5 ns
    assert calibration.sink_span["rise"] == (pytest.approx(0.225 * NS, rel=0, abs=1e-18),
                                             pytest.approx(0.80 * NS, rel=0, abs=1e-18))
    assert calibration.sink_span["fall"] == (pytest.approx(0.36 * NS, rel=0, abs=1e-18),
                                             pytest.approx(0.44 * NS, rel=0, abs=1e-18))
    assert calibration.settle == {"rise": pytest.approx(0.85 * NS, rel=0, abs=1e-18),
                                  "fall": pytest.approx(0.5 * NS, rel=0, abs=1e-18)}

    # buffer a0, input falling first: its node falls 0.14 ns after the input and rises 0.22 ns after it, with
    # slews of 0.16 and 0.64 ns; inverter a1, input rising first: falls after 0.17 ns and rises after 0.05 ns,
    # slews 0.32 and 0.16 ns. Each table slew is 10 ps later than the one before
    later = tuple(index * 10 * PS for index in range(5))
    assert calibration.delays[0].slews == CALIBRATION_SLEWS
    assert calibration.delays[0].fall == pytest.approx(tuple(140 * PS + d for d in later), rel=0, abs=1e-18)
    assert calibration.delays[0].rise == pytest.approx(tuple(220 * PS + d for d in later), rel=0, abs=1e-18)
    assert calibration.delays[1].fall == pytest.approx(tuple(170 * PS + d for d in later), rel=0, abs=1e-18)
    assert calibration.delays[1].rise == pytest.approx(tuple(50 * PS + d for d in later), rel=0, abs=1e-18)
    assert calibration.widening == (pytest.approx(0.64 * NS, rel=0, abs=1e-18),
                                    pytest.approx(0.32 * NS, rel=0, abs=1e-18))


def test_calibrate_reads_the_coupling_node(monkeypatch, tmp_path):
    deck = calibration_deck()
    deck.probes.aggressor_coupling = ["n6", "n8"]
    plots = calibration_plots()
    plots["victim"] = FakePlot({"in_v": CALIBRATION_VICTIM_IN, "n2": CALIBRATION_SINK, "in_a0": HELD_HIGH,
                                "n5": HELD_HIGH, "n6": HELD_HIGH, "in_a1": HELD_LOW, "n8": HELD_HIGH})
    for index in range(len(CALIBRATION_SLEWS)):
        # the coupling node of a0 crosses 30 ps after its driver's output
        plots[f"aggressors{index}"] = FakePlot({
            "in_v": HELD_LOW, "n2": HELD_LOW, "in_a0": BUFFER_IN, "n5": BUFFER_OUT,
            "n6": shifted(BUFFER_OUT, 0.03), "in_a1": INVERTER_IN, "n8": INVERTER_OUT})
    fake_batch(monkeypatch, plots)
    calibration = analyses.calibrate(deck, tmp_path)
    assert calibration.delays[0].fall == pytest.approx((170 * PS,) * 5, rel=0, abs=1e-18)
    assert calibration.delays[1].fall == pytest.approx((170 * PS,) * 5, rel=0, abs=1e-18)


@pytest.mark.parametrize("away_mv, settle_ns", [
    # 1.001 mV off the rail at 3.5 ns is away, 0.999 mV is settled
    (1.001, 3.0),
    (0.999, 2.5),
])
def test_settle_time(away_mv, settle_ns):
    time = np.array([0.0, 1.0, 2.0, 3.0, 3.5, 4.0, 5.0]) * NS
    sink = np.array([0.0, 1.0, 1.5, 2.0 - 0.0015, 2.0 - away_mv * 1e-3, 2.0, 2.0])
    assert analyses._settle_time(time, sink, 2.0, 1 * NS, 5 * NS, "sink") == pytest.approx(settle_ns * NS, rel=1e-12)


@pytest.mark.parametrize("sink", [
    # still off the rail at the end of the region, and never off it at all
    [0.0, 1.0, 1.5, 2.0, 2.0, 2.0, 1.99],
    [2.0, 2.0, 2.0, 2.0, 2.0, 2.0, 2.0],
])
def test_settle_time_refuses(sink):
    time = np.array([0.0, 1.0, 2.0, 3.0, 3.5, 4.0, 5.0]) * NS
    with pytest.raises(MeasureError, match="sink: does not settle within 1 mV of 2 V"):
        analyses._settle_time(time, np.array(sink), 2.0, 1 * NS, 5 * NS, "sink")


def test_calibrate_without_drawn_aggressor(monkeypatch, tmp_path):
    deck = rendering(stub_deck({"vic": False}))
    fake_batch(monkeypatch, {"victim": FakePlot({"in_v": CALIBRATION_VICTIM_IN, "n2": CALIBRATION_SINK})})
    calibration = analyses.calibrate(deck, tmp_path)
    assert [trial.name for trial in deck.rendered[0][0]] == ["victim"]
    assert calibration.widening == ()
    assert calibration.sink_span["fall"] == (pytest.approx(0.36 * NS, rel=0, abs=1e-18),
                                             pytest.approx(0.44 * NS, rel=0, abs=1e-18))


def scaled(points, factor):
    return [(t * factor, v) for t, v in points]


def test_calibrate_stretches_a_frame_the_victim_does_not_settle_in(monkeypatch, tmp_path):
    deck = rendering(stub_deck({"vic": False}))
    stalled = wave((0, 0.0), (9.0, 0.3))
    settled = {"in_v": scaled(CALIBRATION_VICTIM_IN, 4), "n2": scaled(CALIBRATION_SINK, 4)}
    answers = iter([{"victim": FakePlot({"in_v": CALIBRATION_VICTIM_IN, "n2": stalled})},
                    {"victim": FakePlot(settled)}])
    calls = []

    def run_batch(text, folder, raws):
        calls.append(folder)
        plots = next(answers)
        return {raw: [plots[raw.removesuffix(".raw")]] for raw in raws}

    monkeypatch.setattr(analyses, "run_batch", run_batch)
    calibration = analyses.calibrate(deck, tmp_path / "calibrate")
    assert calls == [tmp_path / "calibrate", tmp_path / "calibrate_4x"]
    (first_trials, _, first_stop), (trials, _, stop) = deck.rendered
    assert first_stop == analyses.CALIBRATION_STOP
    assert stop == pytest.approx(4 * analyses.CALIBRATION_STOP, rel=1e-12, abs=0)
    assert (trials[0].values["tv1"], trials[0].values["tv2"]) == pytest.approx((4 * NS, 20 * NS), rel=1e-12, abs=0)
    assert calibration.sink_span["rise"] == (pytest.approx(0.9 * NS, rel=1e-9, abs=0),
                                             pytest.approx(3.2 * NS, rel=1e-9, abs=0))


def test_calibrate_fails_once_the_longest_frame_fails(monkeypatch, tmp_path):
    deck = rendering(stub_deck({"vic": False}))
    stalled = wave((0, 0.0), (1e4, 0.3))
    calls = fake_batch(monkeypatch, {"victim": FakePlot({"in_v": CALIBRATION_VICTIM_IN, "n2": stalled})})
    with pytest.raises(SimulationError, match=r"no rising crossing .* \(frame 576 ns, the longest tried\)"):
        analyses.calibrate(deck, tmp_path / "calibrate")
    assert [folder for _, folder, _ in calls] == [tmp_path / name for name in
                                                  ("calibrate", "calibrate_4x", "calibrate_16x", "calibrate_64x")]
    assert [stop for _, _, stop in deck.rendered] == pytest.approx([9 * NS, 36 * NS, 144 * NS, 576 * NS],
                                                                   rel=1e-12, abs=0)


# a real deck takes every value that the analyses give it

def test_cluster_deck_renders_every_corner_of_the_box(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join(f".subckt {cell} {ports}\n.ends\n" for cell, ports in PORTS.items()))
    cluster, cells = synthetic([BUF, INV])
    deck = decks.ClusterDeck(cluster, cells, netlist, Path(tmp_path / "header.spice"), VDD, "tt_025C_1v80", "test",
                             {}, SKEWED)
    assert deck.drawn == ["a0", "a1"] and deck.inverting == {"vic": True, "a0": False, "a1": True}
    calibration = Calibration({"rise": (50 * PS, 150 * PS), "fall": (40 * PS, 300 * PS)}, (120 * PS, 333 * PS),
                              (SLOW_TABLE, FAST_TABLE), SETTLE)
    frame = analyses.lay_out(calibration, SKEWED)

    trials = [decks.Trial(analyses.quiet_name(levels), analyses.quiet_values(deck, frame, levels))
              for levels in analyses.quiet_states(len(deck.drawn))]
    for family in (*analyses.FAMILIES, analyses.STRONGEST, analyses.GLITCH):
        for shares in ((0.0, 0.0), (1.0, 0.0), (0.0, 1.0), (1.0, 1.0)):
            for slews in (SLEW_RANGE, SLEW_RANGE[::-1]):
                alignment = Alignment((shares, shares[::-1]), slews)
                if family == analyses.GLITCH:
                    values = analyses.glitch_values(deck, frame, alignment)
                    trials.append(decks.Trial(f"t{len(trials)}", values, analyses.GLITCH_STEP, frame.glitch.stop))
                else:
                    values = analyses.trial_values(deck, frame, family, alignment)
                    trials.append(decks.Trial(f"t{len(trials)}", values))
    text, raws = deck.render(trials, DELAY_STEP, frame.stop)
    assert len(raws) == len(trials) == 36
    assert text.count(f"tran {DELAY_STEP:.6g} {frame.stop:.6g}") == 28
    assert text.count(f"tran {analyses.GLITCH_STEP:.6g} {frame.glitch.stop:.6g}") == 8
