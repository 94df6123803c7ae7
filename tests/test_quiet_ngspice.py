import pytest

from isocross.analysis import analyses, measure
from isocross.analysis.analyses import Alignment, Frame, Window
from isocross.kit.pdk import LIBRARY
from isocross.spice.decks import ramp_times

pytestmark = pytest.mark.slow

CORNER = "tt_025C_1v80"

# a push-out of a trial whose aggressors switch far from the victim's edges is the quiet reference's error
QUIET_BOUND = 0.1e-12

# time between an aggressor's coupling-node crossing and the nearest victim edge or settled sink
GAP = 2e-9

PLACES = ("after", "before")


def after_frame(calibration: analyses.Calibration, frame: Frame) -> tuple[Frame, tuple[float, float]]:
    """Every drawn aggressor's coupling node crosses GAP after the victim's sink has settled, and the victim's
    next edge starts GAP after that; the victim's rising edge starts where the bench's does."""
    first = frame.victim_start[0]
    rise_node = first + calibration.settle["rise"] + GAP
    second = analyses._ceil_step(rise_node + GAP)
    fall_node = second + calibration.settle["fall"] + GAP
    stop = analyses._ceil_step(fall_node + GAP)
    windows = tuple((Window(rise_node, 0.0), Window(fall_node, 0.0)) for _ in calibration.delays)
    return Frame((first, second), windows, stop, calibration.delays), (rise_node, fall_node)


def before_frame(calibration: analyses.Calibration, thresholds) -> tuple[Frame, tuple[float, float]]:
    """Every drawn aggressor's coupling node crosses GAP before each victim edge starts, the second time after
    the victim's rising sink has settled."""
    ramp = max(ramp_times(analyses.SLEW_RANGE[1], thresholds))
    rise_node = analyses._ceil_step(analyses.LEAD + max(analyses._reach(calibration, ramp)))
    first = rise_node + GAP
    fall_node = analyses._ceil_step(first + calibration.settle["rise"] + GAP)
    second = fall_node + GAP
    stop = analyses._ceil_step(second + calibration.settle["fall"] + GAP)
    windows = tuple((Window(rise_node, 0.0), Window(fall_node, 0.0)) for _ in calibration.delays)
    return Frame((first, second), windows, stop, calibration.delays), (rise_node, fall_node)


@pytest.fixture(scope="module")
def model(tmp_path_factory):
    """The dfxtp_1 CLK victim's reduced model at tt, calibrated."""
    folder = tmp_path_factory.mktemp("quiet")
    setting = measure.Setting.local(CORNER, folder)
    full, reduced = measure.block_networks(CORNER)
    victim = [v for v in measure.victims_of((f"{LIBRARY}__dfxtp_1",), full, reduced) if v.pin == "CLK"][0]
    models = measure.prepare(setting, [victim])
    deck = models.reduced[victim.key]
    calibration = analyses.calibrate(deck, folder / "calibrate")
    return folder, victim, deck, calibration


@pytest.fixture(scope="module", params=PLACES)
def far(request, model):
    """Trials of each delay family whose aggressors switch far after, or far before, each victim edge."""
    folder, victim, deck, calibration = model
    if request.param == "after":
        frame, nodes = after_frame(calibration, analyses.lay_out(calibration, deck.thresholds))
    else:
        frame, nodes = before_frame(calibration, deck.thresholds)
    drawn = len(deck.drawn)
    alignment = Alignment(((0.0, 0.0),) * drawn, (analyses.VICTIM_SLEW,) * drawn)
    plan = [(family, alignment) for family in (*analyses.FAMILIES, analyses.STRONGEST)]
    batch = analyses.run_trials(deck, frame, plan, folder / request.param)
    return request.param, victim, deck, calibration, frame, nodes, batch


def test_far_aggressors_switch_outside_the_victim_edges(far):
    place, _, deck, calibration, frame, nodes, _ = far
    assert deck.drawn, "the victim has no drawn aggressor to switch"
    first, second = frame.victim_start
    settled = (first + calibration.settle["rise"], second + calibration.settle["fall"])
    for family in (*analyses.FAMILIES, analyses.STRONGEST):
        values = analyses.trial_values(deck, frame, family, Alignment(((0.0, 0.0),) * len(deck.drawn),
                                                                      (analyses.VICTIM_SLEW,) * len(deck.drawn)))
        for k in range(len(deck.drawn)):
            if place == "after":
                # each input ramp starts after the sink has settled
                assert values[f"ta1_{k}"] > settled[0]
                assert values[f"ta2_{k}"] > settled[1]
            else:
                # each input ramp starts after LEAD, and the second after the rising sink has settled
                assert values[f"ta1_{k}"] >= analyses.LEAD
                assert values[f"ta2_{k}"] > settled[0]
    if place == "after":
        assert nodes[0] + analyses.MARGIN < second
    else:
        assert nodes == pytest.approx((first - GAP, second - GAP), rel=0, abs=1e-15)


@pytest.mark.parametrize("family", [*analyses.FAMILIES, analyses.STRONGEST])
@pytest.mark.parametrize("edge", analyses.EDGES)
def test_far_aggressors_give_no_pushout(far, family, edge):
    place, victim, _, _, _, _, batch = far
    trial = batch.family(family)[0]
    quiets = ", ".join(f"{name} {quiet.delay(family)[edge] * 1e12:.3f} ps" for name, quiet in batch.quiets.items())
    print(f"{victim.label} aggressors {place} {family} {edge}: delay {trial.delay[edge] * 1e12:.3f} ps, "
          f"push-out {trial.pushout[edge] * 1e12:.3f} ps; quiet runs {quiets}")
    assert abs(trial.pushout[edge]) <= QUIET_BOUND
