import pytest

from isocross.analysis import analyses
from isocross.spice import decks
from test_decks import BUF, CORNER, FLOP, INV, VDD, header_file, synthetic

pytestmark = pytest.mark.slow


@pytest.fixture(scope="module")
def runs(tmp_path_factory, extracted_cells):
    folder = tmp_path_factory.mktemp("analyses")
    netlist = extracted_cells(INV, BUF, FLOP)
    cluster, cells = synthetic([INV, INV, INV, BUF])
    deck = decks.ClusterDeck(cluster, cells, netlist, header_file(folder), VDD, CORNER, "test", {})
    calibration = analyses.calibrate(deck, folder / "calibrate")
    frame = analyses.lay_out(calibration, deck.thresholds)
    training = analyses.training_alignments(len(deck.drawn))
    batches = {family: analyses.run_trials(deck, frame, [(family, a) for a in training], folder / family)
               for family in analyses.FAMILIES}
    return deck, calibration, frame, batches


def test_frame_keeps_every_source_after_lead(runs):
    deck, calibration, frame, _ = runs
    print(calibration, frame)
    assert len(calibration.widening) == 3
    assert all(0 < widen < 2e-9 for widen in calibration.widening)
    for windows in frame.windows:
        rise, fall = windows
        assert rise.start - max(decks.ramp_times(analyses.SLEW_RANGE[1], deck.thresholds)) >= analyses.LEAD
        assert rise.start + rise.width < frame.victim_start[1]
        assert fall.start + fall.width < frame.stop


def test_quiet_delay_is_the_same_in_every_batch(runs):
    deck, _, _, batches = runs
    slowdown, speedup = batches["slowdown"].quiet, batches["speedup"].quiet
    for edge in analyses.EDGES:
        assert slowdown.delay_last[edge] == pytest.approx(speedup.delay_last[edge], rel=0, abs=1e-15)
        assert set(batches["slowdown"].quiets) == set(batches["speedup"].quiets)
        assert len(batches["slowdown"].quiets) == 2 ** len(deck.drawn)
        for levels in batches["slowdown"].quiets:
            assert batches["slowdown"].quiets[levels].delay_last[edge] == pytest.approx(
                batches["speedup"].quiets[levels].delay_last[edge], rel=0, abs=1e-15)
        assert slowdown.delay_first[edge] == pytest.approx(slowdown.delay_last[edge], rel=0, abs=1e-15)
        assert 10e-12 < slowdown.delay_last[edge] < 500e-12


def test_slowdown_is_late_and_speedup_early(runs):
    # 10 fF of the victim's 14 fF is coupling, so an aggressor edge inside the victim's transition moves it
    # by tens of picoseconds, and the sign tells the aggressor's direction. An edge that comes late can
    # give the other sign by a picosecond or two, through the Miller kick of the aggressor's inverter.
    _, _, _, batches = runs
    for edge in analyses.EDGES:
        slow = [trial.pushout[edge] for trial in batches["slowdown"].trials]
        fast = [trial.pushout[edge] for trial in batches["speedup"].trials]
        print(edge, [f"{p * 1e12:.1f}" for p in slow], [f"{p * 1e12:.1f}" for p in fast])
        assert analyses.worst_pushout("slowdown", slow) > 5e-12
        assert analyses.worst_pushout("speedup", fast) < -5e-12


# hand calculation of push-out on a linear victim

OHM = 2000.0
GROUND = 50e-15
COUPLING = 10e-15
# dfxtp_1 CLK at tt, the mean of its rise and fall charge capacitance
PIN = 1.63e-15
AGGRESSOR_SLEW = 20e-12

# the analyses as the plan defines them, written here and not read from the code under test: in a slowdown
# the aggressor net moves against the victim net (-1), in a speedup with it (+1)
SENSE = {"slowdown": -1, "speedup": 1}


def rc_victim():
    """An input port drives a dfxtp_1 CLK through 2 kohm, with 50 fF to ground and 10 fF to a port-driven net."""
    import numpy as np
    from isocross.extraction.rc import Pin, RCNetwork
    from isocross.spice.clusters import make_cluster

    network = RCNetwork(
        node_names=["vic", "ff:CLK", "agg"], node_net=np.array([0, 0, 1]), net_names=["vic", "agg"],
        ground_cap=np.array([0.0, GROUND, 0.0]), res_a=np.array([0]), res_b=np.array([1]),
        res_ohm=np.array([OHM]), cc_a=np.array([1]), cc_b=np.array([2]), cc_farad=np.array([COUPLING]),
        pins={0: Pin("", "vic", "I"), 1: Pin("ff", "CLK", "I"), 2: Pin("", "agg", "I")})
    network.validate()
    return make_cluster(network, "vic", Pin("ff", "CLK"))


def hand_pushout(family, edge, thresholds):
    """Sink crossing shift of a source ramp through one RC, under an aggressor ramp centred on the quiet crossing.

    Superposition on the sink node: the source ramp through R charges C = ground + coupling + pin, and the
    aggressor ramp injects its coupling current, which decays with the same tau = R C.
    """
    import numpy as np
    from scipy.optimize import brentq

    total = GROUND + COUPLING + PIN
    tau = OHM * total
    rise, fall = decks.ramp_times(analyses.VICTIM_SLEW, thresholds)
    ramp = rise if edge == "rise" else fall
    a_rise, a_fall = decks.ramp_times(AGGRESSOR_SLEW, thresholds)

    def quiet(t):
        # share of the swing, source ramp from t = 0
        during = (t - tau * (1 - np.exp(-t / tau))) / ramp
        after = 1 - tau / ramp * (np.exp(ramp / tau) - 1) * np.exp(-t / tau)
        return np.where(t < ramp, np.where(t > 0, during, 0.0), after)

    middle = brentq(lambda t: quiet(t) - 0.5, 1e-15, 20 * tau)

    # against the victim for slowdown, with it for speedup; the aggressor's own ramp is the one of its direction
    sense = SENSE[family]
    aggressor_rises = (sense > 0) == (edge == "rise")
    span = a_rise if aggressor_rises else a_fall
    start = middle - 0.5 * span
    kick = sense * COUPLING / total * tau / span

    def bump(t):
        during = kick * (1 - np.exp(-(t - start) / tau))
        peak = kick * (1 - np.exp(-span / tau))
        after = peak * np.exp(-(t - start - span) / tau)
        return np.where(t < start, 0.0, np.where(t < start + span, during, after))

    grid = np.linspace(0, middle + 10 * tau, 200001)
    level = quiet(grid) + bump(grid) - 0.5
    index = np.flatnonzero((level[:-1] < 0) & (level[1:] >= 0))
    pick = index[-1] if family == "slowdown" else index[0]
    crossed = brentq(lambda t: quiet(t) + bump(t) - 0.5, grid[pick], grid[pick + 1])
    return crossed - middle


@pytest.fixture(scope="module")
def rc_deck(tmp_path_factory, extracted_cells):
    """The linear victim's deck and frame, calibrated once for the push-out and the glitch cases."""
    folder = tmp_path_factory.mktemp("rc")
    deck = decks.ClusterDeck(rc_victim(), {"ff": FLOP}, extracted_cells(FLOP), header_file(folder), VDD, CORNER,
                             "hand", {})
    frame = analyses.lay_out(analyses.calibrate(deck, folder / "calibrate"), deck.thresholds)
    return deck, frame, folder


@pytest.fixture(scope="module")
def rc_runs(rc_deck):
    deck, frame, folder = rc_deck
    quiet = analyses.run_trials(deck, frame, [], folder / "quiet").quiet

    # the aggressor's input crossing on the victim's quiet sink crossing, at each edge
    th = deck.thresholds
    rise, fall = decks.ramp_times(analyses.VICTIM_SLEW, th)
    crossing = {"rise": frame.victim_start[0] + th.input_rise * rise + quiet.delay_last["rise"],
                "fall": frame.victim_start[1] + (1 - th.input_fall) * fall + quiet.delay_last["fall"]}
    shares = tuple((crossing[edge] - window.start) / window.width
                   for edge, window in zip(analyses.EDGES, frame.windows[0]))
    alignment = analyses.Alignment((shares,), (AGGRESSOR_SLEW,))
    plan = [(family, alignment) for family in analyses.FAMILIES]
    return deck, analyses.run_trials(deck, frame, plan, folder / "trials")


@pytest.mark.parametrize("family", analyses.FAMILIES)
@pytest.mark.parametrize("edge", analyses.EDGES)
def test_pushout_of_an_rc_victim_against_hand_calculation(rc_runs, family, edge):
    deck, batch = rc_runs
    measured = batch.family(family)[0].pushout[edge]
    expected = hand_pushout(family, edge, deck.thresholds)
    print(f"{family} {edge}: ngspice {measured * 1e12:.2f} ps, hand {expected * 1e12:.2f} ps")

    # the hand model takes the pin as a fixed 1.63 fF, and the output step is interpolated
    assert measured == pytest.approx(expected, rel=0.05, abs=0)


# hand calculation of a glitch on a linear victim

def hand_glitch(held, slew, thresholds):
    """Peak of the held sink under one straight aggressor ramp through the coupling capacitor.

    The ramp injects a constant current C_c V / t_r into the sink, which the victim's source holds through R,
    so the sink rises as (C_c / C) (tau / t_r) V (1 - exp(-t / tau)) with tau = R C until the ramp ends there.
    A ramp much shorter than tau gives the charge-sharing limit V C_c / C.
    """
    import math

    total = GROUND + COUPLING + PIN
    tau = OHM * total
    rise, fall = decks.ramp_times(slew, thresholds)
    ramp = rise if held == "low" else fall
    peak = COUPLING / total * tau / ramp * VDD * (1 - math.exp(-ramp / tau))
    return peak if held == "low" else -peak


@pytest.fixture(scope="module")
def glitch_runs(rc_deck):
    deck, frame, folder = rc_deck
    plan = [(analyses.GLITCH, analyses.Alignment(((0.5, 0.5),), (slew,))) for slew in (20e-12, 200e-12)]
    return deck, analyses.run_trials(deck, frame, plan, folder / "glitch")


@pytest.mark.parametrize("index, slew", [(0, 20e-12), (1, 200e-12)])
@pytest.mark.parametrize("held", analyses.HELD_RAILS)
def test_glitch_of_an_rc_victim_against_hand_calculation(glitch_runs, index, slew, held):
    deck, batch = glitch_runs
    measured = batch.glitches[index].peak[held]
    expected = hand_glitch(held, slew, deck.thresholds)
    print(f"held {held}, aggressor slew {slew * 1e12:.0f} ps: ngspice {measured * 1e3:.2f} mV, "
          f"hand {expected * 1e3:.2f} mV")

    # the hand model takes the pin as a fixed 1.63 fF
    assert measured == pytest.approx(expected, rel=0.05, abs=0)
