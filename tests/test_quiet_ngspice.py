import pytest

from isocross.analysis import analyses, measure
from isocross.analysis.analyses import Alignment, Frame, Window
from isocross.kit.pdk import LIBRARY

pytestmark = pytest.mark.slow

CORNER = "tt_025C_1v80"

# a push-out of a trial whose aggressors switch only after the victim has settled is the quiet
# reference's error
QUIET_BOUND = 0.1e-12

# time left after each settled sink, or after each aggressor edge, before the next source moves
GAP = 2e-9


def far_frame(calibration: analyses.Calibration, frame: Frame) -> tuple[Frame, float]:
    """A frame in which every drawn aggressor's coupling node crosses GAP after the victim's sink has settled,
    and the victim's next edge starts GAP after that; the victim's rising edge starts where the bench's does."""
    first = frame.victim_start[0]
    rise_node = first + calibration.settle["rise"] + GAP
    second = analyses._ceil_step(rise_node + GAP)
    fall_node = second + calibration.settle["fall"] + GAP
    stop = analyses._ceil_step(fall_node + GAP)
    windows = tuple((Window(rise_node, 0.0), Window(fall_node, 0.0)) for _ in calibration.delays)
    return Frame((first, second), windows, stop, calibration.delays), rise_node


@pytest.fixture(scope="module")
def far(tmp_path_factory):
    """The dfxtp_1 CLK victim's reduced model at tt, with its aggressors switching far outside its edges in
    each delay family."""
    folder = tmp_path_factory.mktemp("quiet")
    setting = measure.Setting.local(CORNER, folder)
    full, reduced = measure.block_networks(CORNER)
    victim = [v for v in measure.victims_of((f"{LIBRARY}__dfxtp_1",), full, reduced) if v.pin == "CLK"][0]
    models = measure.prepare(setting, [victim])
    deck = models.reduced[victim.net]
    calibration = analyses.calibrate(deck, folder / "calibrate")
    frame, rise_node = far_frame(calibration, analyses.lay_out(calibration, deck.thresholds))
    drawn = len(deck.drawn)
    alignment = Alignment(((0.0, 0.0),) * drawn, (analyses.VICTIM_SLEW,) * drawn)
    plan = [(family, alignment) for family in (*analyses.FAMILIES, analyses.STRONGEST)]
    return victim, deck, calibration, frame, rise_node, analyses.run_trials(deck, frame, plan, folder / "trials")


def test_far_aggressors_switch_after_the_victim_settles(far):
    _, deck, calibration, frame, rise_node, _ = far
    assert deck.drawn, "the victim has no drawn aggressor to switch"

    # each aggressor's input ramp starts after the rising sink has settled
    for family in (*analyses.FAMILIES, analyses.STRONGEST):
        values = analyses.trial_values(deck, frame, family, Alignment(((0.0, 0.0),) * len(deck.drawn),
                                                                      (analyses.VICTIM_SLEW,) * len(deck.drawn)))
        settled = frame.victim_start[0] + calibration.settle["rise"]
        for k in range(len(deck.drawn)):
            assert values[f"ta1_{k}"] > settled
            assert values[f"ta2_{k}"] > frame.victim_start[1] + calibration.settle["fall"]
    assert rise_node + analyses.MARGIN < frame.victim_start[1]


@pytest.mark.parametrize("family", [*analyses.FAMILIES, analyses.STRONGEST])
@pytest.mark.parametrize("edge", analyses.EDGES)
def test_far_aggressors_give_no_pushout(far, family, edge):
    victim, _, _, _, _, batch = far
    trial = batch.family(family)[0]
    quiets = {state: batch.quiets[state].delay(family)[edge] for state in analyses.FAMILIES}
    print(f"{victim.label} {family} {edge}: delay {trial.delay[edge] * 1e12:.3f} ps, quiet held at the slowdown "
          f"start {quiets['slowdown'] * 1e12:.3f} ps, at the speedup start {quiets['speedup'] * 1e12:.3f} ps, "
          f"push-out {trial.pushout[edge] * 1e12:.3f} ps")
    assert abs(trial.pushout[edge]) <= QUIET_BOUND
