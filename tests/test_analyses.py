import math
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from isocross import analyses, decks
from isocross.analyses import (DELAY_STEP, LEAD, MARGIN, SLEW_RANGE, Alignment, AnalysisError, Calibration, Frame,
                               Window)
from isocross.liberty import Thresholds
from isocross.ngspice import SimulationError
from isocross.waveform import MeasureError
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
    """The parts of a ClusterDeck that the analyses read; inverting maps vic and each drawn net."""
    probes = SimpleNamespace(victim_in="in_v", victim_sink="n2", aggressor_in=list(aggressor_in),
                             aggressor_out=list(aggressor_out))
    return SimpleNamespace(thresholds=SKEWED, vdd=VDD, inverting=dict(inverting),
                           drawn=[name for name in inverting if name != "vic"],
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

TRIAL_FRAME = Frame((1 * NS, 4 * NS),
                    ((Window(1.0 * NS, 0.4 * NS), Window(4.1 * NS, 0.2 * NS)),
                     (Window(1.1 * NS, 0.3 * NS), Window(4.0 * NS, 0.5 * NS))),
                    7 * NS)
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
    frame = Frame((1 * NS, 4 * NS), ((Window(crossing, 0.2 * NS), Window(4 * NS, 0.2 * NS)),), 7 * NS)
    alignment = Alignment(((0.0, 0.5),), (100 * PS,))
    if passes:
        values = analyses.trial_values(deck, frame, "slowdown", alignment)
        assert values["ta1_0"] == pytest.approx(LEAD + offset, rel=0, abs=1e-20)
        assert values["ta1_0"] >= LEAD
    else:
        with pytest.raises(AnalysisError, match="aggressor a0 starts at 200.0 ps, before 200 ps"):
            analyses.trial_values(deck, frame, "slowdown", alignment)


def test_quiet_values_hold_every_aggressor():
    values = analyses.quiet_values(trial_deck(), TRIAL_FRAME)
    assert (values["tv1"], values["tv2"]) == (1 * NS, 4 * NS)
    for k in (0, 1):
        assert (values[f"ta1_{k}"], values[f"ta2_{k}"]) == (decks.HELD, 2 * decks.HELD)


# frame

def assert_on_step(value):
    steps = value / DELAY_STEP
    assert steps == pytest.approx(round(steps), rel=0, abs=1e-6), value


def check_frame(frame, calibration, expected):
    first, second, stop, windows = expected
    assert frame.victim_start[0] == pytest.approx(first * PS, rel=0, abs=1e-18)
    assert frame.victim_start[1] == pytest.approx(second * PS, rel=0, abs=1e-18)
    assert frame.stop == pytest.approx(stop * PS, rel=0, abs=1e-18)
    for value in (*frame.victim_start, frame.stop):
        assert_on_step(value)
    assert len(frame.windows) == len(windows)
    for pair, hand in zip(frame.windows, windows):
        for window, (start, width) in zip(pair, hand):
            assert window.start == pytest.approx(start * PS, rel=0, abs=1e-18)
            assert window.width == pytest.approx(width * PS, rel=0, abs=1e-18)

    # every ramp of the slowest slew, either direction, starts at or after LEAD
    deck = stub_deck({"vic": False})
    widest = max(calibration.widening, default=0.0)
    for pair in frame.windows:
        for rising in (True, False):
            assert analyses.ramp_start(deck, pair[0].start, SLEW_RANGE[1], rising) >= LEAD - 1e-18

    # the second edge starts once the first edge's sink and every aggressor driven at the end of its
    # window have settled, with MARGIN to spare
    settled = first * PS + calibration.sink_span["rise"][1] + 2 * widest + MARGIN
    for pair, widen in zip(frame.windows, calibration.widening):
        assert pair[0].start + pair[0].width + widen + MARGIN <= settled + 1e-18
        assert pair[1].start >= settled
        for rising in (True, False):
            assert analyses.ramp_start(deck, pair[1].start, SLEW_RANGE[1], rising) >= settled - 1e-18
        assert frame.stop >= pair[1].start + pair[1].width + widen + MARGIN - 1e-18
    assert frame.victim_start[1] >= settled - 1e-18
    assert frame.stop >= frame.victim_start[1] + calibration.sink_span["fall"][1] + MARGIN


def test_lay_out_unequal_widenings():
    calibration = Calibration({"rise": (50 * PS, 150 * PS), "fall": (40 * PS, 300 * PS)}, (120 * PS, 333 * PS))
    frame = analyses.lay_out(calibration, SKEWED)

    # first 200 + 500 + 333 - 50 = 983 -> 990; settled 990 + 150 + 666 + 200 = 2006;
    # second 2006 + 500 + 333 - 40 = 2799 -> 2800; stop 2800 + 300 + 666 + 200 = 3966 -> 3970 (ps)
    check_frame(frame, calibration, (990, 2800, 3970, [
        ((920, 340), (2720, 500)),
        ((707, 766), (2507, 926)),
    ]))


def test_lay_out_late_sink():
    calibration = Calibration({"rise": (1500 * PS, 1800 * PS), "fall": (1200 * PS, 1500 * PS)}, (104 * PS,))
    frame = analyses.lay_out(calibration, SKEWED)

    # LEAD itself binds the first edge; settled 200 + 1800 + 208 + 200 = 2408 -> 2410 binds the second;
    # stop 2410 + 1500 + 208 + 200 = 4318 -> 4320 (ps)
    check_frame(frame, calibration, (200, 2410, 4320, [((1596, 508), (3506, 508))]))


def test_lay_out_without_drawn_aggressor():
    calibration = Calibration({"rise": (50 * PS, 150 * PS), "fall": (40 * PS, 300 * PS)}, ())
    frame = analyses.lay_out(calibration, SKEWED)

    # first 200 + 500 - 50 = 650; settled 650 + 150 + 200 = 1000; second 1000 + 500 - 40 = 1460;
    # stop 1460 + 300 + 200 = 1960 (ps)
    check_frame(frame, calibration, (650, 1460, 1960, []))
    assert frame.windows == ()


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


def test_edge_delays_speedup_first_slowdown_last():
    deck = stub_deck({"vic": False})
    plot = quiet_plot()
    speedup = analyses._edge_delays(plot, deck, QUIET_FRAME, "speedup", "quiet")
    slowdown = analyses._edge_delays(plot, deck, QUIET_FRAME, "slowdown", "quiet")
    assert speedup["rise"] == pytest.approx(0.20 * NS, rel=0, abs=1e-18)
    assert slowdown["rise"] == pytest.approx(0.28 * NS, rel=0, abs=1e-18)
    assert speedup["fall"] == pytest.approx(0.24 * NS, rel=0, abs=1e-18)
    assert slowdown["fall"] == pytest.approx(0.24 * NS, rel=0, abs=1e-18)


def test_measure_quiet_gives_both_crossings_and_slews():
    quiet = analyses.measure_quiet(quiet_plot(), stub_deck({"vic": False}), QUIET_FRAME, "quiet")
    assert quiet.delay_first == {"rise": pytest.approx(0.20 * NS, rel=0, abs=1e-18),
                                 "fall": pytest.approx(0.24 * NS, rel=0, abs=1e-18)}
    assert quiet.delay_last == {"rise": pytest.approx(0.28 * NS, rel=0, abs=1e-18),
                                "fall": pytest.approx(0.24 * NS, rel=0, abs=1e-18)}

    # (1.425 - 1.21) / 0.5 and (3.34 - 3.26) / 0.5
    assert quiet.slew == {"rise": pytest.approx(0.43 * NS, rel=0, abs=1e-18),
                          "fall": pytest.approx(0.16 * NS, rel=0, abs=1e-18)}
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

RUN_FRAME = Frame((1 * NS, 3 * NS), ((Window(1.0 * NS, 0.4 * NS), Window(3.0 * NS, 0.4 * NS)),), 5 * NS)
RUN_ALIGNMENT = Alignment(((0.5, 0.5),), (100 * PS,))

# crosses 0.8 V at 1.19 ns, dips, and again at 1.27 ns; falls through 1.2 V at 3.18 ns
EARLY_SINK = wave((0, 0.0), (1.15, 0.0), (1.2, 1.0), (1.25, 0.6), (1.35, 1.6), (1.4, VDD), (3.1, VDD), (3.3, 0.0),
                  (5.0, 0.0))

# crosses 0.8 V at 1.24 ns, dips, and again at 1.34 ns; falls through 1.2 V at 3.38 ns
LATE_SINK = wave((0, 0.0), (1.2, 0.0), (1.25, 1.0), (1.3, 0.6), (1.5, 1.6), (1.6, VDD), (3.3, VDD), (3.5, 0.0),
                 (5.0, 0.0))


def run_deck():
    return rendering(stub_deck({"vic": False, "a0": False}))


def test_run_trials_pushout_against_the_same_batch(monkeypatch, tmp_path):
    deck = run_deck()
    calls = fake_batch(monkeypatch, {"quiet": quiet_plot(), "t0": quiet_plot(EARLY_SINK),
                                     "t1": quiet_plot(LATE_SINK)})
    plan = [("speedup", RUN_ALIGNMENT), ("slowdown", RUN_ALIGNMENT)]
    batch = analyses.run_trials(deck, RUN_FRAME, plan, tmp_path)

    # one process for the quiet trial and both planned ones
    assert len(calls) == 1 and calls[0][2] == ["quiet.raw", "t0.raw", "t1.raw"]
    trials, step, stop = deck.rendered[0]
    assert (step, stop) == (DELAY_STEP, RUN_FRAME.stop)
    assert [trial.name for trial in trials] == ["quiet", "t0", "t1"]
    assert trials[0].values["ta1_0"] == decks.HELD
    assert trials[1].values == analyses.trial_values(deck, RUN_FRAME, "speedup", RUN_ALIGNMENT)
    assert trials[2].values == analyses.trial_values(deck, RUN_FRAME, "slowdown", RUN_ALIGNMENT)

    assert batch.quiet.delay_first["rise"] == pytest.approx(0.20 * NS, rel=0, abs=1e-18)
    assert batch.quiet.delay_last["rise"] == pytest.approx(0.28 * NS, rel=0, abs=1e-18)
    speedup, slowdown = batch.trials
    assert (speedup.name, speedup.family, slowdown.name, slowdown.family) == ("t0", "speedup", "t1", "slowdown")
    assert batch.family("speedup") == [speedup] and batch.family("slowdown") == [slowdown]

    # speedup at its first crossing against the quiet first crossing: 0.15 - 0.20, 0.14 - 0.24 ns
    assert speedup.delay == {"rise": pytest.approx(0.15 * NS, rel=0, abs=1e-18),
                             "fall": pytest.approx(0.14 * NS, rel=0, abs=1e-18)}
    assert speedup.pushout == {"rise": pytest.approx(-0.05 * NS, rel=0, abs=1e-18),
                               "fall": pytest.approx(-0.10 * NS, rel=0, abs=1e-18)}

    # slowdown at its last crossing against the quiet last crossing: 0.30 - 0.28, 0.34 - 0.24 ns
    assert slowdown.delay == {"rise": pytest.approx(0.30 * NS, rel=0, abs=1e-18),
                              "fall": pytest.approx(0.34 * NS, rel=0, abs=1e-18)}
    assert slowdown.pushout == {"rise": pytest.approx(0.02 * NS, rel=0, abs=1e-18),
                                "fall": pytest.approx(0.10 * NS, rel=0, abs=1e-18)}


@pytest.mark.parametrize("failing", ["quiet", "t1"])
def test_run_trials_failed_trial_fails_the_batch(monkeypatch, tmp_path, failing):
    plots = {"quiet": quiet_plot(), "t0": quiet_plot(EARLY_SINK), "t1": quiet_plot(LATE_SINK)}
    plots[failing] = quiet_plot(STALLED_SINK)
    fake_batch(monkeypatch, plots)
    plan = [("speedup", RUN_ALIGNMENT), ("slowdown", RUN_ALIGNMENT)]
    with pytest.raises(SimulationError, match=rf" {failing}( \(slowdown\))?: victim sink: no rising crossing"):
        analyses.run_trials(run_deck(), RUN_FRAME, plan, tmp_path)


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


def test_calibrate(monkeypatch, tmp_path):
    deck = calibration_deck()
    plots = {
        "victim": FakePlot({"in_v": CALIBRATION_VICTIM_IN, "n2": CALIBRATION_SINK, "in_a0": HELD_HIGH,
                            "n5": HELD_HIGH, "in_a1": HELD_LOW, "n8": HELD_HIGH}),
        "aggressors": FakePlot({"in_v": HELD_LOW, "n2": HELD_LOW, "in_a0": BUFFER_IN, "n5": BUFFER_OUT,
                                "in_a1": INVERTER_IN, "n8": INVERTER_OUT}),
    }
    calls = fake_batch(monkeypatch, plots)
    calibration = analyses.calibrate(deck, tmp_path)

    assert len(calls) == 1
    trials, step, stop = deck.rendered[0]
    assert (step, stop) == (DELAY_STEP, analyses.CALIBRATION_STOP)
    victim, aggressors = trials
    assert (victim.values["tv1"], victim.values["tv2"]) == analyses.CALIBRATION_EDGES
    assert victim.values["ta1_0"] == victim.values["ta1_1"] == decks.HELD
    assert aggressors.values["tv1"] == decks.HELD
    for k, levels in ((0, (VDD, 0.0)), (1, (0.0, VDD))):
        assert (aggressors.values[f"ta1_{k}"], aggressors.values[f"ta2_{k}"]) == analyses.CALIBRATION_EDGES
        assert aggressors.values[f"sa_{k}"] == SLEW_RANGE[1]
        assert (aggressors.values[f"al0_{k}"], aggressors.values[f"al1_{k}"]) == levels

    # spans after the 1 ns and 5 ns ramp starts
    assert calibration.sink_span["rise"] == (pytest.approx(0.225 * NS, rel=0, abs=1e-18),
                                             pytest.approx(0.80 * NS, rel=0, abs=1e-18))
    assert calibration.sink_span["fall"] == (pytest.approx(0.36 * NS, rel=0, abs=1e-18),
                                             pytest.approx(0.44 * NS, rel=0, abs=1e-18))
    assert calibration.widening == (pytest.approx(0.86 * NS, rel=0, abs=1e-18),
                                    pytest.approx(0.49 * NS, rel=0, abs=1e-18))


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
    calibration = Calibration({"rise": (50 * PS, 150 * PS), "fall": (40 * PS, 300 * PS)}, (120 * PS, 333 * PS))
    frame = analyses.lay_out(calibration, SKEWED)

    trials = [decks.Trial("quiet", analyses.quiet_values(deck, frame))]
    for family in analyses.FAMILIES:
        for shares in ((0.0, 0.0), (1.0, 0.0), (0.0, 1.0), (1.0, 1.0)):
            for slews in (SLEW_RANGE, SLEW_RANGE[::-1]):
                alignment = Alignment((shares, shares[::-1]), slews)
                trials.append(decks.Trial(f"t{len(trials)}", analyses.trial_values(deck, frame, family, alignment)))
    text, raws = deck.render(trials, DELAY_STEP, frame.stop)
    assert len(raws) == len(trials) == 17
    assert text.count("tran ") == 17
