from __future__ import annotations

import sys
from bisect import bisect_left
from dataclasses import dataclass
from pathlib import Path

from isocross.analysis.results import (BenchResults, EDGES, HAZARD_KINDS, KINDS, PointRecord, RAILS, ResultsError,
                                       TOPK_BOUND_PCT, crossing_text, model_disagreements, point_ratio, read_results)
from isocross.kit import pdk
from isocross.pending import PendingError, Row, read_pending

KIND_NAMES = {"delay": "delay", "pushout": "push-out", "glitch": "glitch"}

# upper edges of the histogram bins; a ratio on an edge counts in the bin below it, so 1.0 is not above 1
UPPER_EDGES = tuple(step / 10 for step in range(1, 11))
BIN_LABELS = tuple(f"{(step - 1) / 10:.1f}-{step / 10:.1f}" for step in range(1, 11)) + ("above 1",)

BAR_WIDTH = 40


@dataclass(frozen=True)
class Miss:
    net: str
    corner: str
    kind: str
    ratio: float
    value: float
    where: str

    @property
    def row(self) -> str:
        return f"miss:{'topk' if self.kind == 'topk' else 'reduction'}:{self.net}"

    def text(self) -> str:
        if self.kind == "double":
            return f"{self.net} at {self.corner}: double edge in one model only, {self.where}"
        if self.kind == "topk":
            measured = f"top-k rank {self.value:.2f}%"
        elif self.kind == "glitch":
            measured = f"glitch error {self.value * 1e3:.1f} mV"
        else:
            measured = f"{KIND_NAMES[self.kind]} error {self.value * 1e12:.2f} ps"
        return f"{self.net} at {self.corner}: {measured}, {self.ratio:.2f} of its bound ({self.where})"


def load_results(folder: Path) -> list[BenchResults]:
    folder = Path(folder)
    files = sorted(folder.glob("*/*.json"))
    if not files:
        raise ResultsError(f"{folder}: no result file (CORNER/BENCH.json); run the signoff benches first")
    loaded = []
    for path in files:
        results = read_results(path)
        if (results.corner, results.bench) != (path.parent.name, path.stem):
            raise ResultsError(f"{path}: holds bench {results.bench} at {results.corner}, which belongs in "
                               f"{results.corner}/{results.bench}.json")
        loaded.append(results)
    loaded.sort(key=lambda results: (list(pdk.CORNERS).index(results.corner), results.bench))
    return loaded


def worst_points(results: BenchResults) -> dict[tuple[str, str], PointRecord]:
    """Point of largest error over its bound per victim and kind; the first of equal ones."""
    worst = {}
    for point in results.points:
        key = (point.victim, point.kind)
        if key not in worst or point_ratio(point) > point_ratio(worst[key]):
            worst[key] = point
    return worst


def worst_rank(ranks: dict[str, float]) -> tuple[str, float] | None:
    if not ranks:
        return None
    edge = max(EDGES, key=lambda edge: ranks[edge])
    return edge, ranks[edge]


def double_misses(results: BenchResults) -> list[Miss]:
    """Unseen trial edges on which one model's sink crosses more than once and the other's once."""
    unseen = {(point.victim, point.family, point.trial) for point in results.points if point.kind == "delay"}
    try:
        pairs = model_disagreements(results.crossings, unseen)
    except ResultsError as error:
        raise ResultsError(f"{results.corner}/{results.bench}: {error}") from None
    return [Miss(reduced.victim, results.corner, "double", 0.0, 0.0,
                 f"unseen {reduced.family} trial {reduced.trial}, {reduced.edge}: reduced model crosses at "
                 f"{crossing_text(reduced)}, full model at {crossing_text(full)}") for reduced, full in pairs]


def find_misses(loaded: list[BenchResults]) -> list[Miss]:
    misses = []
    for results in loaded:
        misses += double_misses(results)
        worst = worst_points(results)
        for victim in results.victims:
            for kind in KINDS:
                point = worst.get((victim.net, kind))
                if point is not None and point_ratio(point) > 1:
                    where = f"{point.family} trial {point.trial}, {point.edge}"
                    misses.append(Miss(victim.net, results.corner, kind, point_ratio(point),
                                       abs(point.reduced - point.full), where))
            rank = worst_rank(victim.topk_rank_pct)
            if rank is not None and rank[1] > TOPK_BOUND_PCT:
                misses.append(Miss(victim.net, results.corner, "topk", rank[1] / TOPK_BOUND_PCT, rank[1],
                                   f"{rank[0]} edge"))
    return misses


def bin_counts(ratios: list[float]) -> list[int]:
    counts = [0] * len(BIN_LABELS)
    for ratio in ratios:
        counts[bisect_left(UPPER_EDGES, ratio)] += 1
    return counts


def plural(number: int, noun: str) -> str:
    return f"{number} {noun}" if number == 1 else f"{number} {noun}s"


def print_table(loaded: list[BenchResults]) -> None:
    for results in loaded:
        worst = worst_points(results)
        width = max(8, *(len(victim.net) for victim in results.victims))
        print(f"{results.bench} at {results.corner}")
        held = max(6, *(len(victim.quiet_run) for victim in results.victims))
        print(f"  {'':<{width}} {'':<14} {'':<7} {'':>13} {'':>5} {'quiet ps':^{held + 14}} {'slowdown ps':^13} "
              f"{'speedup ps':^13} {'glitch mV':^13} {'error over its bound':^26} {'top-k':>6}")
        print(f"  {'victim':<{width}} {'pin':<14} {'kind':<7} {'nodes':>13} {'gnd %':>5} {'run':<{held}} "
              f"{'rise':>6} {'fall':>6} {'rise':>6} {'fall':>6} {'rise':>6} {'fall':>6} {'low':>6} {'high':>6} "
              f"{'delay':>8} {'push-out':>8} {'glitch':>8} {'rank %':>6}")
        for victim in results.victims:
            pin = f"{victim.cell.removeprefix(pdk.LIBRARY + '__')}:{victim.pin}"
            nodes = f"{victim.nodes_full} -> {victim.nodes_reduced}"
            picoseconds = [table[edge] * 1e12 for table in (victim.quiet_delay, victim.worst_slowdown,
                                                            victim.worst_speedup) for edge in EDGES]
            glitch = [f"{victim.worst_glitch[rail] * 1e3:6.1f}" if victim.worst_glitch else f"{'-':>6}"
                      for rail in RAILS]
            ratios = [f"{point_ratio(worst[(victim.net, kind)]):8.3f}" if (victim.net, kind) in worst
                      else f"{'-':>8}" for kind in KINDS]
            rank = worst_rank(victim.topk_rank_pct)
            rank_text = f"{rank[1]:.1f}" if rank else "-"
            print(f"  {victim.net:<{width}} {pin:<14} {victim.pin_kind:<7} {nodes:>13} "
                  f"{victim.grounded_share * 100:5.1f} {victim.quiet_run:<{held}} "
                  f"{' '.join(f'{value:6.1f}' for value in picoseconds)} "
                  f"{' '.join(glitch)} {' '.join(ratios)} {rank_text:>6}")
        print()
    print("the quiet column's run holds each drawn aggressor net high (H) or low (L), strongest first; each "
          "worst push-out is measured against the run at the levels its aggressors hold at that edge")
    print()


def print_double_edges(loaded: list[BenchResults]) -> int:
    """List every double edge; the count of those on clock and enable victims, the hazards of the block."""
    hazards = set()
    found = False
    for results in loaded:
        kinds = {victim.net: victim for victim in results.victims}
        doubles = [record for record in results.crossings if record.double]
        if not doubles:
            continue
        if not found:
            print("double edges")
            found = True
        for record in doubles:
            victim = kinds[record.victim]
            pin = f"{victim.cell.removeprefix(pdk.LIBRARY + '__')}:{victim.pin}"
            print(f"  {results.bench} at {results.corner}: {record.victim} {pin} {record.family} trial "
                  f"{record.trial} ({record.model}) {record.edge}: crosses at {crossing_text(record)}, dip to "
                  f"{record.dip * 1e3:.0f} mV, {record.depth * 1e3:.0f} mV past the threshold")
            if victim.pin_kind in HAZARD_KINDS:
                hazards.add((results.corner, record.victim, record.family, record.trial, record.edge))
    if not found:
        print("no double edge")
    print(f"hazards of the block: {plural(len(hazards), 'double edge')} on clock or enable victims")
    print()
    return len(hazards)


def print_histograms(counts: dict[str, list[int]], corners: list[str]) -> None:
    for kind, bins in counts.items():
        print(f"{KIND_NAMES[kind]} error over its bound, {plural(sum(bins), 'point')} at {', '.join(corners)}")
        if not sum(bins):
            print(f"  no {KIND_NAMES[kind]} point")
        else:
            largest = max(bins)
            for label, number in zip(BIN_LABELS, bins):
                bar = "#" * max(round(BAR_WIDTH * number / largest), 1) if number else ""
                print(f"  {label:<8} {number:6d} {bar}".rstrip())
        print()


def plot_histograms(counts: dict[str, list[int]], corners: list[str], folder: Path) -> list[Path]:
    # matplotlib is needed by the report only
    from matplotlib.backends.backend_agg import FigureCanvasAgg
    from matplotlib.figure import Figure
    from matplotlib.ticker import MaxNLocator

    folder.mkdir(parents=True, exist_ok=True)
    paths = []
    for kind, bins in counts.items():
        figure = Figure(figsize=(6.4, 3.6), layout="constrained")
        FigureCanvasAgg(figure)
        axes = figure.subplots()

        # the bin above 1 has no upper edge, so it is drawn from 1.0 to 1.1 in its own colour
        lefts = [step / 10 for step in range(len(bins))]
        axes.bar(lefts[:-1], bins[:-1], width=0.1, align="edge", color="tab:blue", edgecolor="black",
                 linewidth=0.5, label="within its bound")
        axes.bar(lefts[-1:], bins[-1:], width=0.1, align="edge", color="tab:red", edgecolor="black",
                 linewidth=0.5, label="above 1")
        axes.axvline(1.0, color="black", linestyle="--", linewidth=1)
        axes.set_xlim(0, 1.1)
        axes.yaxis.set_major_locator(MaxNLocator(integer=True))
        axes.legend(fontsize=8, loc="upper left")
        axes.set_xlabel("error over its bound")
        axes.set_ylabel("points")
        axes.set_title(f"{KIND_NAMES[kind]}, {plural(sum(bins), 'point')} at {', '.join(corners)}", fontsize=9)

        path = folder / f"{kind}_error.png"
        figure.savefig(path, dpi=120)
        paths.append(path)
    return paths


def check_pending(misses: list[Miss], rows: list[Row], loaded: list[BenchResults]) -> bool:
    """Print whether each miss stands on the pending list; true when every one does."""
    listed = {row.key: row for row in rows}
    if not misses:
        print("no net missed")
    else:
        print("missed nets")
    for miss in misses:
        print(f"  {miss.text()}")
        row = listed.get(miss.row)
        print(f"    {'listed' if row else 'not listed'} as {miss.row}" + (f" (line {row.line})" if row else ""))

    # rows of nets that were reported and met at every corner
    missed = {miss.row for miss in misses}
    nets = {victim.net for results in loaded for victim in results.victims}
    stale = [row for row in rows if row.key.startswith(("miss:reduction:", "miss:topk:"))
             and row.key.split(":", 2)[2] in nets and row.key not in missed]
    for row in stale:
        print(f"  {row.key} (line {row.line}) stands on the pending list, but {row.key.split(':', 2)[2]} missed "
              f"at no corner reported")
    return all(miss.row in listed for miss in misses)


def report_results(results_folder: Path, out: Path, pending: Path) -> int:
    # every input is read before anything is printed, so a bad file leaves no partial table
    try:
        loaded = load_results(results_folder)
        rows = read_pending(pending)
        misses = find_misses(loaded)
    except (ResultsError, PendingError) as error:
        print(f"isocross report: {error}", file=sys.stderr)
        return 2

    corners = list(dict.fromkeys(results.corner for results in loaded))
    points = [point for results in loaded for point in results.points]
    counts = {kind: bin_counts([point_ratio(point) for point in points if point.kind == kind]) for kind in KINDS}

    print_table(loaded)
    print_double_edges(loaded)
    print_histograms(counts, corners)
    paths = plot_histograms(counts, corners, Path(out))
    print(f"histograms written to {', '.join(pdk.shown(path) for path in paths)}")
    print()
    if not check_pending(misses, rows, loaded):
        print(f"a missed net is not on the pending list {pdk.shown(pending)}")
        return 1
    return 0
