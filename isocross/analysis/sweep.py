from __future__ import annotations

import math
from dataclasses import dataclass
from typing import Sequence

from isocross.analysis.montecarlo import rank_pct

MAX_TIME_STEP = 20e-12
SLEW_COUNT = 4
RUN_LIMIT = 300
SLEW_RANGE = (20e-12, 400e-12)

# a width to step ratio this close to a whole number is taken as that number, because
# 200 ps / 20 ps comes out a hair over 10 in floating point
RATIO_TOLERANCE = 1e-9


class SweepError(ValueError):
    pass


@dataclass(frozen=True)
class Grid:
    shares: tuple[float, ...]
    slews: tuple[float, ...]

    def points(self) -> list[tuple[float, float]]:
        """Every (share, slew) of the grid, shares outer and slews inner."""
        return [(share, slew) for share in self.shares for slew in self.slews]


def share_count(width: float, max_step: float) -> int:
    """Fewest cells that split the window into steps no longer than max_step."""
    ratio = width / max_step
    whole = round(ratio)
    if whole >= 1 and math.isclose(ratio, whole, rel_tol=RATIO_TOLERANCE):
        return whole
    return math.ceil(ratio)


def sweep_grid(
    widths: Sequence[float],
    slew_range: tuple[float, float] = SLEW_RANGE,
    max_step: float = MAX_TIME_STEP,
    slew_count: int = SLEW_COUNT,
    limit: int = RUN_LIMIT,
) -> Grid:
    """Cell-centred grid of time shares and slews that steps every window by max_step or less."""
    # arguments
    if len(widths) == 0:
        raise SweepError("the sweep needs at least one window width")
    for width in widths:
        if not (math.isfinite(width) and width > 0.0):
            raise SweepError(f"window width {width} s is not a positive finite number")
    if not (math.isfinite(max_step) and max_step > 0.0):
        raise SweepError(f"time step {max_step} s is not a positive finite number")
    low, high = slew_range
    if not (math.isfinite(low) and math.isfinite(high) and 0.0 < low < high):
        raise SweepError(f"slew range [{low}, {high}] s is not a positive, finite, increasing pair")
    if isinstance(slew_count, bool) or not isinstance(slew_count, int) or slew_count < 1:
        raise SweepError(f"slew count {slew_count} is not a positive whole number")

    # budget
    count = max(share_count(width, max_step) for width in widths)
    runs = count * slew_count
    if runs > limit:
        raise SweepError(
            f"sweep of {count} shares x {slew_count} slews is {runs} runs, over the limit of {limit} "
            f"(widest window {max(widths)} s, step {max_step} s)"
        )

    shares = tuple((i + 0.5) / count for i in range(count))
    slews = tuple(low + (j + 0.5) * (high - low) / slew_count for j in range(slew_count))
    return Grid(shares, slews)


def rank_by_edge(
    sampled: dict[str, float], sweep: dict[str, Sequence[float]], larger_is_worse: bool = True
) -> dict[str, float]:
    """Rank of each edge's sampled worst case among that edge's sweep values, in percent."""
    for edge in sampled:
        if edge not in sweep:
            raise SweepError(f"edge {edge} has a sampled worst case but no sweep values")
    for edge in sweep:
        if edge not in sampled:
            raise SweepError(f"edge {edge} has sweep values but no sampled worst case")

    ranks = {}
    for edge, worst in sampled.items():
        try:
            ranks[edge] = rank_pct(worst, sweep[edge], larger_is_worse)
        except ValueError as exc:
            raise SweepError(f"edge {edge}: {exc}") from None
    return ranks
