import math

import numpy as np
import pytest

from isocross.analysis import montecarlo


def test_bound_by_search():
    k, p = montecarlo.TOP_K, montecarlo.CONFIDENCE
    n = next(n for n in range(1, 1000) if 1.0 - (1.0 - k) ** n >= p)
    assert montecarlo.trial_bound() == n == 44


def hit_rate(rng, trials, runs=500_000, chunk=50_000):
    hits = 0
    for _ in range(runs // chunk):
        draws = rng.uniform(size=(chunk, trials))
        hits += int(np.count_nonzero((draws >= 1.0 - montecarlo.TOP_K).any(axis=1)))
    return hits / runs


def test_bound_by_seeded_simulation():
    n = montecarlo.trial_bound()
    p = montecarlo.CONFIDENCE
    long_stream, short_stream = np.random.SeedSequence(7).spawn(2)

    # each run draws its own trials, so the short one can come out ahead
    hit = hit_rate(np.random.default_rng(long_stream), n)
    short = hit_rate(np.random.default_rng(short_stream), n - 1)

    # a rate over 500,000 runs has a standard deviation of 0.00015 near p
    assert hit >= p - 0.00045
    assert short < p
    assert short < hit


def test_bound_exact_cases():
    exact = 1.0 - 0.9 ** 4
    assert montecarlo.trial_bound(0.1, exact) == 4
    assert montecarlo.trial_bound(0.1, exact + 1e-12) == 5
    assert montecarlo.trial_bound(0.1, exact - 1e-12) == 4
    assert montecarlo.trial_bound(0.5, 0.75) == 2
    assert montecarlo.trial_bound(0.5, 0.75 + 1e-12) == 3
    assert montecarlo.trial_bound(0.5, 0.75 - 1e-12) == 2
    assert montecarlo.trial_bound(0.1, 0.99) == 44


def test_bound_on_every_exact_count():
    for k in (0.01, 0.05, 0.1, 0.2, 0.5, 0.9):
        for n in range(1, 80):
            miss = (1.0 - k) ** n
            if miss < 1e-9:
                break
            # a thousandth of the step to the next count is well clear of rounding
            step = miss * k / 1000
            assert montecarlo.trial_bound(k, 1.0 - miss) == n, (k, n)
            assert montecarlo.trial_bound(k, 1.0 - miss + step) == n + 1, (k, n)
            assert montecarlo.trial_bound(k, 1.0 - miss - step) == n, (k, n)


@pytest.mark.parametrize("k, p", [(0.0, 0.99), (0.1, 1.0), (1.0, 0.5), (-0.1, 0.5)])
def test_bound_rejects_bad_arguments(k, p):
    with pytest.raises(ValueError):
        montecarlo.trial_bound(k, p)


def test_bound_just_past_the_limit():
    n = montecarlo.trial_bound(0.10, 0.99)
    assert 1.0 - 0.9 ** n >= 0.99 > 1.0 - 0.9 ** (n - 1)


def test_seeds_are_fixed_and_distinct():
    a = montecarlo.analysis_rng("v[0]", "CLK", "slowdown", "tt_025C_1v80").uniform(size=4)
    b = montecarlo.analysis_rng("v[0]", "CLK", "slowdown", "tt_025C_1v80").uniform(size=4)
    c = montecarlo.analysis_rng("v[0]", "CLK", "speedup", "tt_025C_1v80").uniform(size=4)
    d = montecarlo.analysis_rng("v[0]", "CLK", "slowdown", "tt_025C_1v80", stream=1).uniform(size=4)
    assert np.array_equal(a, b)
    assert not np.array_equal(a, c)
    assert not np.array_equal(a, d)


def test_rank():
    sweep = np.array([1.0, 2.0, 3.0, 4.0])
    assert montecarlo.rank_pct(3.0, sweep) == 25.0
    assert montecarlo.rank_pct(4.0, sweep) == 0.0
    assert montecarlo.rank_pct(2.0, sweep, larger_is_worse=False) == 25.0
    with pytest.raises(ValueError):
        montecarlo.rank_pct(math.nan, sweep)
    with pytest.raises(ValueError):
        montecarlo.rank_pct(1.0, np.array([]))


def test_rank_of_known_population():
    population = np.arange(1.0, 101.0)
    assert montecarlo.rank_pct(91.0, population) == 9.0
    assert montecarlo.rank_pct(100.0, population) == 0.0
    assert montecarlo.rank_pct(0.5, population) == 100.0


def test_rank_ties_are_not_worse():
    sweep = np.array([1.0, 2.0, 3.0, 3.0, 3.0, 4.0])
    assert montecarlo.rank_pct(3.0, sweep) == pytest.approx(100.0 / 6)
    assert montecarlo.rank_pct(1.0, sweep, larger_is_worse=False) == 0.0
    assert montecarlo.rank_pct(3.0, np.full(5, 3.0)) == 0.0


def test_rank_ignores_where_the_worst_value_sits():
    rest = np.linspace(1e-12, 20e-12, 39)
    first = np.concatenate(([50e-12], rest))
    last = np.concatenate((rest, [50e-12]))
    for sampled in (15e-12, 20e-12, 50e-12):
        assert montecarlo.rank_pct(sampled, first) == montecarlo.rank_pct(sampled, last)
    assert montecarlo.rank_pct(20e-12, first) == 2.5


def test_rank_of_speedup():
    # most negative is worst
    ascending = -np.arange(100.0, 0.0, -1.0) * 1e-12
    descending = ascending[::-1]
    for sweep in (ascending, descending):
        assert montecarlo.rank_pct(-91e-12, sweep, larger_is_worse=False) == 9.0
        assert montecarlo.rank_pct(-100e-12, sweep, larger_is_worse=False) == 0.0
        assert montecarlo.rank_pct(-91e-12, sweep, larger_is_worse=True) == 90.0


@pytest.mark.parametrize(
    "sampled, sweep",
    [
        (1.0, []),
        (1.0, [1.0, math.nan]),
        (1.0, [1.0, math.inf]),
        (1.0, [-math.inf, 2.0]),
        (math.nan, [1.0, 2.0]),
        (math.inf, [1.0, 2.0]),
        (-math.inf, [1.0, 2.0]),
    ],
)
def test_rank_rejects_bad_values(sampled, sweep):
    with pytest.raises(ValueError, match="finite"):
        montecarlo.rank_pct(sampled, np.array(sweep))
