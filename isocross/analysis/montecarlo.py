from __future__ import annotations

import math
import sys
import zlib

import numpy as np

BASE_SEED = 20261222
TOP_K = 0.10
CONFIDENCE = 0.99
EPSILON = sys.float_info.epsilon


def trial_bound(top_k: float = TOP_K, confidence: float = CONFIDENCE) -> int:
    """Fewest trials with at least one sample in the top k with the given probability."""
    if not 0.0 < top_k < 1.0 or not 0.0 < confidence < 1.0:
        raise ValueError(f"top_k {top_k} and confidence {confidence} must lie strictly between 0 and 1")
    miss = 1.0 - confidence

    # a miss chance within rounding of (1 - k)^n counts as equal to it, so that k = 0.1 and
    # p = 1 - 0.9^4 give 4 and not 5
    def enough(n):
        return (1.0 - top_k) ** n <= miss + EPSILON * (1.0 + n * miss)

    # the logarithm ratio can land a hair either side of an exact count
    n = max(1, math.ceil(math.log(miss) / math.log1p(-top_k)))
    while n > 1 and enough(n - 1):
        n -= 1
    while not enough(n):
        n += 1
    return n


def analysis_rng(*names: str, stream: int = 0) -> np.random.Generator:
    """Generator of one analysis, seeded by the base seed and the CRC32 of its names."""
    key = zlib.crc32("/".join(names).encode())
    return np.random.default_rng(np.random.SeedSequence([BASE_SEED, key, stream]))


def rank_pct(sampled_worst: float, sweep: np.ndarray, larger_is_worse: bool = True) -> float:
    """Share of sweep values strictly worse than the sampled worst case, in percent."""
    sweep = np.asarray(sweep, dtype=float)
    if sweep.size == 0 or not np.all(np.isfinite(sweep)) or not math.isfinite(sampled_worst):
        raise ValueError("rank needs a finite sampled worst case and a non-empty finite sweep")
    worse = sweep > sampled_worst if larger_is_worse else sweep < sampled_worst
    return 100.0 * float(np.count_nonzero(worse)) / sweep.size
