import pytest

from isocross.analysis import analyses, measure
from isocross.kit.pdk import LIBRARY

pytestmark = pytest.mark.slow

CORNER = "tt_025C_1v80"
FINE_STEP = 1e-12


@pytest.fixture(scope="module")
def steps(tmp_path_factory):
    """One slowdown trial and one glitch trial of the dfxtp_1 CLK victim's reduced model, at the analyses' own
    output steps and again at 1 ps."""
    folder = tmp_path_factory.mktemp("step")
    setting = measure.Setting.local(CORNER, folder)
    full, reduced = measure.block_networks(CORNER)
    victim = [v for v in measure.victims_of((f"{LIBRARY}__dfxtp_1",), full, reduced) if v.pin == "CLK"][0]
    models = measure.prepare(setting, [victim])
    measure.calibrate(models)
    deck, frame = models.reduced[victim.key], models.frames[victim.key]
    drawn = len(deck.drawn)
    delay = analyses.draw_alignments(1, drawn, (victim.net, victim.pin, "slowdown", CORNER), analyses.MONTE_CARLO)
    glitch = analyses.draw_glitch_alignments(1, drawn, (victim.net, victim.pin, analyses.GLITCH, CORNER),
                                             analyses.MONTE_CARLO)
    plan = [("slowdown", delay[0]), (analyses.GLITCH, glitch[0])]
    normal = analyses.run_trials(deck, frame, plan, folder / "normal")
    fine = analyses.run_trials(deck, frame, plan, folder / "fine", step=FINE_STEP)
    return normal, fine


@pytest.mark.parametrize("edge", analyses.EDGES)
def test_delay_at_its_step_against_1_ps(steps, edge):
    normal, fine = steps
    for name, ours, theirs in (("quiet", normal.quiet.delay_last[edge], fine.quiet.delay_last[edge]),
                               ("trial", normal.trials[0].delay[edge], fine.trials[0].delay[edge]),
                               ("push-out", normal.trials[0].pushout[edge], fine.trials[0].pushout[edge])):
        print(f"{name} {edge}: {ours * 1e12:.3f} ps at {analyses.DELAY_STEP * 1e12:g} ps, {theirs * 1e12:.3f} ps at 1 ps")
        assert abs(ours - theirs) < 0.1e-12


@pytest.mark.parametrize("held", analyses.HELD_RAILS)
def test_glitch_at_its_step_against_1_ps(steps, held):
    normal, fine = steps
    ours, theirs = normal.glitches[0].peak[held], fine.glitches[0].peak[held]
    print(f"held {held}: {ours * 1e3:.3f} mV at {analyses.GLITCH_STEP * 1e12:g} ps, {theirs * 1e3:.3f} mV at 1 ps")
    assert abs(ours - theirs) < 1e-3
