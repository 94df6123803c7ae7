import math

import numpy as np
import pytest

from isocross.analysis import montecarlo, sweep
from isocross.analysis.sweep import SweepError


def test_grid_is_cell_centred():
    grid = sweep.sweep_grid([100e-12])
    assert grid.shares == pytest.approx((0.1, 0.3, 0.5, 0.7, 0.9))
    assert grid.slews == pytest.approx((67.5e-12, 162.5e-12, 257.5e-12, 352.5e-12))
    points = grid.points()
    assert len(points) == 20
    assert points[:5] == [(grid.shares[0], slew) for slew in grid.slews] + [(grid.shares[1], grid.slews[0])]


def test_grid_step_follows_the_wider_window():
    grid = sweep.sweep_grid([600e-12, 450e-12])
    assert len(grid.shares) == 30
    assert sweep.sweep_grid([450e-12, 600e-12]) == grid
    assert len(sweep.sweep_grid([450e-12]).shares) == 23


@pytest.mark.parametrize("width", [20e-12, 140e-12, 200e-12, 300e-12, 600e-12])
def test_grid_on_a_step_multiple(width):
    count = round(width / 20e-12)
    assert len(sweep.sweep_grid([width]).shares) == count
    assert len(sweep.sweep_grid([width + 1e-15]).shares) == count + 1
    assert len(sweep.sweep_grid([width - 1e-15]).shares) == count


def test_grid_at_the_run_limit():
    assert len(sweep.sweep_grid([1500e-12]).points()) == sweep.RUN_LIMIT
    with pytest.raises(SweepError, match="300 runs, over the limit of 299"):
        sweep.sweep_grid([1500e-12], limit=299)
    with pytest.raises(SweepError, match="304 runs"):
        sweep.sweep_grid([1500e-12 + 1e-15])
    assert len(sweep.sweep_grid([100e-12], slew_count=1, limit=5).points()) == 5
    with pytest.raises(SweepError, match="6 runs"):
        sweep.sweep_grid([100e-12 + 1e-15], slew_count=1, limit=5)


@pytest.mark.parametrize("widths", [[], [0.0], [-20e-12], [math.nan], [math.inf], [200e-12, 0.0]])
def test_grid_rejects_bad_widths(widths):
    with pytest.raises(SweepError, match="width"):
        sweep.sweep_grid(widths)


@pytest.mark.parametrize(
    "slews", [(400e-12, 20e-12), (100e-12, 100e-12), (0.0, 400e-12), (20e-12, math.inf), (math.nan, 400e-12)]
)
def test_grid_rejects_bad_slew_ranges(slews):
    with pytest.raises(SweepError, match="slew range"):
        sweep.sweep_grid([200e-12], slew_range=slews)


@pytest.mark.parametrize(
    "options", [{"max_step": 0.0}, {"max_step": math.nan}, {"slew_count": 0}, {"slew_count": 2.0}]
)
def test_grid_rejects_bad_options(options):
    with pytest.raises(SweepError):
        sweep.sweep_grid([200e-12], **options)


def test_rank_by_edge():
    values = {"rise": np.arange(1.0, 101.0), "fall": -np.arange(1.0, 101.0)}
    assert sweep.rank_by_edge({"rise": 91.0, "fall": -10.0}, values) == {"rise": 9.0, "fall": 9.0}
    assert sweep.rank_by_edge({"rise": 91.0, "fall": -91.0}, values, larger_is_worse=False) == {
        "rise": 90.0,
        "fall": 9.0,
    }


def test_rank_by_edge_rejects_mismatched_edges():
    with pytest.raises(SweepError, match="edge fall has sweep values"):
        sweep.rank_by_edge({"rise": 1.0}, {"rise": [1.0], "fall": [1.0]})
    with pytest.raises(SweepError, match="edge fall has a sampled"):
        sweep.rank_by_edge({"rise": 1.0, "fall": 1.0}, {"rise": [1.0]})
    with pytest.raises(SweepError, match="edge fall: rank needs"):
        sweep.rank_by_edge({"rise": 1.0, "fall": 1.0}, {"rise": [1.0], "fall": []})


# push-out with one narrow alignment peak that fades with the aggressor's slew
def pushout(share, slew):
    low, high = sweep.SLEW_RANGE
    fade = 1.0 - 0.5 * (slew - low) / (high - low)
    return 30e-12 * fade * np.exp(-0.5 * ((share - 0.7) / 0.05) ** 2)


def sampled_rank(seed, share_high=1.0):
    grid = sweep.sweep_grid([600e-12])
    values = [pushout(share, slew) for share, slew in grid.points()]
    rng = np.random.default_rng(seed)
    trials = montecarlo.trial_bound()
    shares = rng.uniform(0.0, share_high, trials)
    slews = rng.uniform(*sweep.SLEW_RANGE, trials)
    return montecarlo.rank_pct(float(pushout(shares, slews).max()), values)


def test_sampler_reaches_the_peak():
    assert sampled_rank(7) <= 100 * montecarlo.TOP_K

    # a sampler kept to the first 40% of the window never comes near the peak at 70%
    assert sampled_rank(7, share_high=0.4) >= 50.0


def test_sampler_over_many_seeds():
    ranks = np.array([sampled_rank(seed) for seed in range(200)])
    assert np.mean(ranks <= 100 * montecarlo.TOP_K) >= 0.97
