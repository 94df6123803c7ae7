import math

import numpy as np
import pytest

from isocross import montecarlo


def test_bound_by_search():
    k, p = montecarlo.TOP_K, montecarlo.CONFIDENCE
    n = next(n for n in range(1, 1000) if 1.0 - (1.0 - k) ** n >= p)
    assert montecarlo.trial_bound() == n == 44


def test_bound_by_seeded_simulation():
    rng = np.random.default_rng(7)
    n = montecarlo.trial_bound()
    draws = rng.uniform(size=(20000, n))
    hit = (draws >= 1.0 - montecarlo.TOP_K).any(axis=1).mean()
    assert hit >= montecarlo.CONFIDENCE - 0.003
    short = (draws[:, : n - 1] >= 1.0 - montecarlo.TOP_K).any(axis=1).mean()
    assert 1.0 - (1.0 - montecarlo.TOP_K) ** (n - 1) < montecarlo.CONFIDENCE
    assert short < hit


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
