from __future__ import annotations

import argparse
import heapq
import itertools
import json
import math
import os
import shutil
import subprocess
import sys
import time
import tomllib
from collections import deque
from dataclasses import dataclass, replace
from pathlib import Path

from isocross import kit, measure
from isocross.bench import BENCHES, NO_SIMULATION, bench, bench_names

TYPICAL = "tt_025C_1v80"
DESCRIPTION = ("runs every bench once at the typical corner and counts its ngspice work, or with --from-signoff "
               "estimates CI on two cores from signoff's last run and the measured stages of make check")
CI_CORES = 2
BUDGET_MINUTES = 45.0
PROJECTED_CELLS = 6
ARRAYS = ("bench", "spec", "corner", "fault")
STAGES = ("install", "extract", "reduce", "test", "pins", "report")
PHASES = ("pins", "calibrate", "trials")


class BenchmarkError(RuntimeError):
    pass


# configuration

@dataclass(frozen=True)
class Item:
    kind: str
    table: dict
    source: Path
    index: int

    @property
    def name(self) -> str:
        return str(self.table.get("name", f"#{self.index}"))

    @property
    def where(self) -> str:
        return f"{self.source}: [[{self.kind}]] {self.name}"

    def text(self, key: str) -> str:
        value = self.table.get(key)
        if not isinstance(value, str) or not value:
            raise BenchmarkError(f"{self.where}: {key} is {value!r}, not a string")
        return value


@dataclass
class Config:
    benches: list[Item]
    specs: list[Item]
    corners: list[Item]
    faults: list[Item]


def read_config(path: Path, root: Path, parents: tuple[Path, ...] = ()) -> Config:
    """The configuration with its included files, whose arrays of tables add up as signoff adds them."""
    path = Path(path)
    if path.resolve() in parents:
        raise BenchmarkError(f"{path} includes itself")
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise BenchmarkError(f"{path}: {error}") from None

    included = data.get("include", [])
    if isinstance(included, str):
        included = [included]
    if not isinstance(included, list) or not all(isinstance(other, str) for other in included):
        raise BenchmarkError(f"{path}: include is {included!r}, not a file name or a list of them")

    config = Config([], [], [], [])
    for other in included:
        part = read_config(root / other, root, (*parents, path.resolve()))
        for kind in ARRAYS:
            items_of(config, kind).extend(items_of(part, kind))

    for kind in ARRAYS:
        tables = data.get(kind, [])
        if not isinstance(tables, list) or not all(isinstance(table, dict) for table in tables):
            raise BenchmarkError(f"{path}: {kind} is not an array of tables")
        items = [Item(kind, table, path, index) for index, table in enumerate(tables)]
        if kind == "corner":
            # an included corner may be named again to add its files, so the first of a name stands
            known = {item.name for item in config.corners}
            items = [item for item in items if item.name not in known]
        items_of(config, kind).extend(items)
    return config


def items_of(config: Config, kind: str) -> list[Item]:
    return {"bench": config.benches, "spec": config.specs, "corner": config.corners, "fault": config.faults}[kind]


def run_order(config: Config, rows: list[Item] | None = None) -> list[tuple[str, str]]:
    """(bench, corner) of every run that signoff makes for the rows, in its order: the rows as the files hold
    them, the included file first, each row over its own list of corners or else every [[corner]]."""
    every = [item.text("name") for item in config.corners]
    if not every:
        raise BenchmarkError("the configuration has no [[corner]]")
    benches = {item.text("name") for item in config.benches}
    wanted: dict[tuple[str, str], None] = {}
    for row in config.specs if rows is None else rows:
        figure = row.table.get("figure", "")
        if not isinstance(figure, str):
            raise BenchmarkError(f"{row.where}: figure is {figure!r}, not a string")
        bench_name = figure.rpartition(".")[0]
        if bench_name not in benches:
            continue
        for key in ("samples", "at"):
            if key in row.table:
                raise BenchmarkError(f"{row.where}: a row with {key} runs its bench more than once a corner, "
                                     f"which the estimate does not model")
        corners = row.table.get("corners", every)
        if not isinstance(corners, list) or not corners:
            raise BenchmarkError(f"{row.where}: corners is {corners!r}, not a list of corner names")
        unknown = [corner for corner in corners if corner not in every]
        if unknown:
            raise BenchmarkError(f"{row.where}: corner {unknown[0]!r} is not a [[corner]]")
        wanted |= dict.fromkeys((bench_name, corner) for corner in corners)
    return list(wanted)


@dataclass(frozen=True)
class Fault:
    name: str
    bench: str
    build: str
    row: str = ""


def resolve_faults(config: Config) -> list[Fault]:
    """Each fault that signoff plants outside a release, with the bench that makes the figure of its row."""
    rows = {row.text("name"): row for row in config.specs}
    benches = {item.text("name") for item in config.benches}
    faults = []
    for item in config.faults:
        if item.table.get("release"):
            continue
        fails = item.text("fails")
        kind, _, row_name = fails.partition(":")
        if kind != "spec" or not row_name:
            raise BenchmarkError(f"{item.where}: fails is {fails!r}, not spec:ROW")
        if row_name not in rows:
            raise BenchmarkError(f"{item.where}: fails names row {row_name}, which no [[spec]] holds")
        bench_name = rows[row_name].text("figure").split(".", 1)[0]
        if bench_name not in benches:
            raise BenchmarkError(f"{item.where}: row {row_name} holds a figure of {bench_name}, which is no [[bench]]")
        faults.append(Fault(item.text("name"), bench_name, item.text("build"), row_name))
    return faults


def cells_of(config: Config) -> list[str]:
    """Cells that signoff extracts for the benches, in the order the benches name them."""
    cells: dict[str, None] = {}
    for item in config.benches:
        named = item.table.get("cell", [])
        if isinstance(named, str):
            named = [named]
        if not isinstance(named, list) or not all(isinstance(cell, str) for cell in named):
            raise BenchmarkError(f"{item.where}: cell is {named!r}, not a list of cell names")
        cells |= dict.fromkeys(named)
    return list(cells)


# counts of a bench folder

@dataclass(frozen=True)
class Counts:
    processes: int
    runs: int
    core_seconds: float
    disk_bytes: int

    @property
    def seconds_per_run(self) -> float:
        return self.core_seconds / self.runs if self.runs else math.nan


def count_folder(folder: Path, simulates: bool = True) -> Counts:
    """ngspice processes, transient runs, core-seconds and bytes on disk left under a bench folder."""
    folder = Path(folder)
    if not folder.is_dir():
        raise BenchmarkError(f"{folder}: no such folder")
    if not simulates:
        decks = sorted(folder.rglob("deck.sp"))
        if decks:
            raise BenchmarkError(f"{decks[0].parent}: a deck.sp under a bench that starts no ngspice")
        return Counts(0, 0, 0.0, disk_use(folder))
    processes = runs = 0
    nanoseconds = 0
    for deck in sorted(folder.rglob("deck.sp")):
        batch = deck.parent
        log = batch / "deck.log"
        if not log.is_file():
            raise BenchmarkError(f"{batch}: deck.sp has no deck.log beside it")
        elapsed = log.stat().st_mtime_ns - deck.stat().st_mtime_ns
        if elapsed < 0:
            raise BenchmarkError(f"{batch}: deck.log is older than deck.sp")
        processes += 1
        nanoseconds += elapsed
        with open(deck, errors="replace") as handle:
            runs += sum(1 for line in handle if line.startswith("tran "))
    if not processes:
        raise BenchmarkError(f"{folder}: no batch folder holds a deck.sp")
    if not runs:
        raise BenchmarkError(f"{folder}: no deck holds a tran line")
    return Counts(processes, runs, nanoseconds * 1e-9, disk_use(folder))


def disk_use(folder: Path) -> int:
    disk = 0
    for parent, _, files in os.walk(folder):
        for file in files:
            disk += os.lstat(os.path.join(parent, file)).st_size
    return disk


def own_run(counts: Counts, seconds: float) -> Counts:
    """A bench that starts no ngspice is counted as one core for the seconds that its own process ran."""
    if counts.processes or counts.runs:
        raise BenchmarkError(f"{counts.processes} ngspice processes counted for a bench that starts none")
    if not seconds >= 0:
        raise BenchmarkError(f"a run of {seconds!r} s")
    return Counts(0, 0, seconds, counts.disk_bytes)


# file times

def birth_times(paths: list[Path]) -> dict[Path, float]:
    """When each file or folder was made, from statx through GNU stat, as Python 3.11 gives no birth time on Linux."""
    born = {}
    for first in range(0, len(paths), 500):
        chunk = paths[first:first + 500]
        try:
            run = subprocess.run(["stat", "--printf", r"%.9W\n", "--", *map(str, chunk)], capture_output=True,
                                 text=True)
        except OSError as error:
            raise BenchmarkError(f"stat: {error}") from None
        if run.returncode != 0:
            raise BenchmarkError(f"stat: {run.stderr.strip()}")
        values = run.stdout.splitlines()
        if len(values) != len(chunk):
            raise BenchmarkError(f"stat gave {len(values)} birth times for {len(chunk)} files")
        for path, value in zip(chunk, values):
            try:
                seconds = float(value)
            except ValueError:
                raise BenchmarkError(f"{path}: stat gave the birth time {value!r}") from None
            if not seconds > 0:
                raise BenchmarkError(f"{path}: the file system keeps no birth time, so the start of its run is not "
                                     f"known")
            born[path] = seconds
    return born


def written(path: Path) -> float:
    try:
        return path.stat().st_mtime_ns * 1e-9
    except OSError as error:
        raise BenchmarkError(f"{path}: {error.strerror}") from None


def seconds_of(logs: list[Path]) -> list[float]:
    """Each log's run, from its making to its last write."""
    born = birth_times(logs)
    spans = []
    for log in logs:
        elapsed = written(log) - born[log]
        if elapsed < 0:
            raise BenchmarkError(f"{log}: last written before it was made")
        spans.append(elapsed)
    return spans


# runs in signoff's folders

@dataclass(frozen=True)
class Batch:
    folder: Path
    phase: int
    released: float
    start: float
    end: float


@dataclass(frozen=True)
class Record:
    name: str
    start: float
    end: float
    batches: tuple[Batch, ...]


def phase_of(batch: Path, folder: Path) -> int:
    parts = batch.relative_to(folder).parts
    if parts and parts[0] == "pins":
        return PHASES.index("pins")
    if batch.name == "calibrate":
        return PHASES.index("calibrate")
    return PHASES.index("trials")


def read_batches(folder: Path) -> list[Batch]:
    """Each ngspice process under a folder: released when its deck.sp was written, started when its deck.log was
    made (after any wait for a slot) and ended at the log's last write."""
    decks = sorted(folder.rglob("deck.sp"))
    logs = [deck.with_name("deck.log") for deck in decks]
    for deck, log in zip(decks, logs):
        if not log.is_file():
            raise BenchmarkError(f"{deck.parent}: deck.sp has no deck.log beside it")
    born = birth_times(logs)
    batches = []
    for deck, log in zip(decks, logs):
        released, start, end = written(deck), born[log], written(log)
        if end < released:
            raise BenchmarkError(f"{deck.parent}: deck.log is older than deck.sp")
        if start < released:
            raise BenchmarkError(f"{deck.parent}: deck.log was made before deck.sp was written, so it is another "
                                 f"run's")
        batches.append(Batch(deck.parent, phase_of(deck.parent, folder), released, start, end))
    return batches


def read_bench_run(folder: Path, name: str, simulates: bool) -> Record:
    """A bench run in signoff's folder, from its command.log's making, when it had a core, to its last write."""
    folder = Path(folder)
    if not folder.is_dir():
        raise BenchmarkError(f"{folder}: no such folder; run signoff first")
    log = folder / "command.log"
    if not log.is_file():
        raise BenchmarkError(f"{folder}: no command.log; run signoff first")
    start, end = birth_times([log])[log], written(log)
    batches = read_batches(folder)
    if not simulates and batches:
        raise BenchmarkError(f"{batches[0].folder}: a deck.sp under a bench that starts no ngspice")
    if simulates and not batches:
        raise BenchmarkError(f"{folder}: no batch folder holds a deck.sp")
    for batch in batches:
        if batch.released < start or batch.end > end:
            raise BenchmarkError(f"{batch.folder}: ran outside the command of {folder}")
    return Record(name, start, end, tuple(batches))


def read_fault_run(signoff_dir: Path, fault: Fault, runs: list[tuple[str, str]]) -> Record:
    """A fault from the making of its folder, before signoff copies the project, to the end of its run.log; its
    bench runs follow one another, since signoff gives the planted run one core."""
    folder = Path(signoff_dir) / "faults" / fault.name
    log = folder / "run.log"
    if not folder.is_dir() or not log.is_file():
        raise BenchmarkError(f"{log}: no run of fault {fault.name}; run signoff first")
    if not runs:
        raise BenchmarkError(f"fault {fault.name}: its row {fault.row} runs no bench")
    start, end = birth_times([folder])[folder], written(log)
    batches = []
    for index, (bench_name, corner) in enumerate(runs):
        run = read_bench_run(folder / "run" / "spec" / bench_name / corner, f"{fault.name} {bench_name}",
                             bench_name not in NO_SIMULATION)
        if run.start < start or run.end > end:
            raise BenchmarkError(f"{folder}: its bench ran outside the fault's own run")
        batches += [replace(batch, phase=batch.phase + index * len(PHASES)) for batch in run.batches]
    return Record(fault.name, start, end, tuple(batches))


def fault_items(signoff_dir: Path) -> dict[str, dict]:
    """Fault items of signoff's last report, by name."""
    path = Path(signoff_dir) / "report.json"
    try:
        report = json.loads(path.read_text())
        items = report["checks"]["faults"]["items"]
        return {str(item["name"]): item for item in items}
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise BenchmarkError(f"{path}: no fault items ({type(error).__name__}: {error}); run signoff first") \
            from None


def check_faults_passed(signoff_dir: Path, faults: list[Fault]) -> None:
    """A fault that signoff did not pass may have been stopped at its time-out, and its folder then holds only part
    of the run."""
    items = fault_items(signoff_dir)
    for fault in faults:
        item = items.get(fault.name)
        if item is None:
            raise BenchmarkError(f"signoff's last report has no fault {fault.name}; run signoff first")
        if item.get("status") != "pass":
            raise BenchmarkError(f"fault {fault.name} did not pass in signoff's last run ({item.get('text')}), so "
                                 f"its cost is not known")


def cell_seconds(signoff_dir: Path, cells: list[str]) -> float:
    """Seconds of signoff's own extraction of each cell, every tool run under cells/CELL that left a .cmd."""
    logs = []
    for cell in cells:
        folder = Path(signoff_dir) / "cells" / cell
        found = sorted(log for log in folder.glob("*.log") if log.with_name(log.name + ".cmd").is_file())
        if not found:
            raise BenchmarkError(f"{folder}: no extraction log of {cell}; run signoff first")
        logs += found
    return sum(seconds_of(logs))


def one_core_seconds(spans: list[tuple[float, float]], cores: int) -> list[float]:
    """Seconds of a whole core in each span, where more spans ran at once than the machine had cores."""
    if cores < 1:
        raise BenchmarkError(f"a machine of {cores} cores")
    points = sorted({moment for span in spans for moment in span})
    segments = []
    for left, right in zip(points, points[1:]):
        middle = (left + right) / 2
        running = sum(1 for start, end in spans if start <= middle < end)
        segments.append((left, right, min(1.0, cores / running) if running else 1.0))
    shares = []
    for start, end in spans:
        share = 0.0
        for left, right, fraction in segments:
            overlap = min(end, right) - max(start, left)
            if overlap > 0:
                share += overlap * fraction
        shares.append(share)
    return shares


def most_at_once(spans: list[tuple[float, float]]) -> int:
    events = sorted([(start, 1) for start, _ in spans] + [(end, -1) for _, end in spans])
    running = most = 0
    for _, step in events:
        running += step
        most = max(most, running)
    return most


# the schedule on two cores

@dataclass(frozen=True)
class Phase:
    lead: float
    jobs: tuple[float, ...]


@dataclass(frozen=True)
class Run:
    name: str
    phases: tuple[Phase, ...]
    closing: float

    @property
    def core_seconds(self) -> float:
        return sum(sum(phase.jobs) for phase in self.phases)

    @property
    def jobs(self) -> int:
        return sum(len(phase.jobs) for phase in self.phases)


def to_run(record: Record, seconds: dict[Path, float]) -> Run:
    """Each phase's lead is the bench's own work from the end of the phase before, or from its start, to the first
    deck that the phase wrote."""
    phases = []
    last = record.start
    for phase in sorted({batch.phase for batch in record.batches}):
        batches = sorted((batch for batch in record.batches if batch.phase == phase),
                         key=lambda batch: (batch.released, str(batch.folder)))
        if batches[0].released < last:
            raise BenchmarkError(f"{batches[0].folder}: written before the batches of the phase before it ended, so "
                                 f"the phases of {record.name} overlap")
        phases.append(Phase(batches[0].released - last, tuple(seconds[batch.folder] for batch in batches)))
        last = max(batch.end for batch in batches)
    if record.end < last:
        raise BenchmarkError(f"{record.name}: its command ended before its last ngspice process")
    return Run(record.name, tuple(phases), record.end - last)


def schedule(runs: list[Run], cores: int) -> list[float]:
    """End of each run when at most `cores` runs go at once, started in their order, and the ngspice jobs of every
    running one share `cores` slots in the order they were released."""
    if cores < 1:
        raise BenchmarkError(f"a schedule on {cores} cores")
    if not runs:
        raise BenchmarkError("no run to schedule")
    for run in runs:
        if any(not phase.jobs for phase in run.phases):
            raise BenchmarkError(f"{run.name}: a phase without jobs")
        times = [run.closing, *(phase.lead for phase in run.phases), *(job for phase in run.phases
                                                                        for job in phase.jobs)]
        if not all(math.isfinite(value) and value >= 0 for value in times):
            raise BenchmarkError(f"{run.name}: a time that is negative or not a number")

    ends = [math.nan] * len(runs)
    waiting = deque(range(len(runs)))
    released: deque[tuple[int, float]] = deque()
    events: list[tuple[float, int, str, int]] = []
    order = itertools.count()
    next_phase = [0] * len(runs)
    left = [0] * len(runs)
    free_runs = free_slots = cores

    def advance(index: int, now: float) -> None:
        run = runs[index]
        if next_phase[index] < len(run.phases):
            heapq.heappush(events, (now + run.phases[next_phase[index]].lead, next(order), "release", index))
        else:
            heapq.heappush(events, (now + run.closing, next(order), "end", index))

    now = 0.0
    while True:
        while free_runs and waiting:
            free_runs -= 1
            advance(waiting.popleft(), now)
        while free_slots and released:
            free_slots -= 1
            index, seconds = released.popleft()
            heapq.heappush(events, (now + seconds, next(order), "job", index))
        if not events:
            break

        now, _, kind, index = heapq.heappop(events)
        if kind == "release":
            jobs = runs[index].phases[next_phase[index]].jobs
            next_phase[index] += 1
            left[index] = len(jobs)
            released.extend((index, seconds) for seconds in jobs)
        elif kind == "job":
            free_slots += 1
            left[index] -= 1
            if not left[index]:
                advance(index, now)
        else:
            ends[index] = now
            free_runs += 1
    return ends


def makespan(seconds: list[float], workers: int) -> float:
    """Wall time of independent one-core runs in a pool of workers, taken in order."""
    return max(schedule([Run(f"#{index}", (), value) for index, value in enumerate(seconds)], workers))


def projected(runs: list[tuple[str, Run]], cell_benches: list[str], count: int = PROJECTED_CELLS) -> list[Run]:
    """The runs with those of further cell benches appended, as their rows would come after the existing ones:
    each a copy of a measured cell bench's runs, taken in turn, up to count cell benches."""
    if not cell_benches:
        raise BenchmarkError("no receiver-cell bench was run, so there is nothing to project")
    extra = []
    for index in range(len(cell_benches), count):
        source = cell_benches[index % len(cell_benches)]
        extra += [replace(run, name=f"{run.name} (as cell bench {index + 1})") for name, run in runs
                  if name == source]
    return [run for _, run in runs] + extra


# stages before and after signoff

def parse_stages(texts: list[str]) -> dict[str, float]:
    stages = {}
    for text in texts:
        name, equals, value = text.partition("=")
        if name not in STAGES:
            raise BenchmarkError(f"--stage {text}: the stages are {', '.join(STAGES)}")
        if not equals:
            raise BenchmarkError(f"--stage {text}: give NAME=SECONDS")
        if name in stages:
            raise BenchmarkError(f"--stage {name} is given twice")
        try:
            seconds = float(value)
        except ValueError:
            raise BenchmarkError(f"--stage {text}: {value!r} is not a time") from None
        if not (math.isfinite(seconds) and seconds >= 0):
            raise BenchmarkError(f"--stage {text}: {value!r} is not a time")
        stages[name] = seconds
    missing = [name for name in STAGES if name not in stages]
    if missing:
        raise BenchmarkError(f"no --stage {missing[0]}=SECONDS: make check times every stage and passes it")
    return stages


def magic_seconds(root: Path) -> list[float]:
    """Each corner's Magic run of the last extraction, in the order isocross extract --corner all starts them."""
    logs = [Path(root) / "build" / corner / "magic" / "magic.log" for corner in kit.CORNERS]
    for log in logs:
        if not log.is_file():
            raise BenchmarkError(f"{log}: no such file; run make extract")
    return seconds_of(logs)


def extract_seconds(measured: float, magic: list[float], measured_cores: int, cores: int = CI_CORES) -> float:
    """The stage with its Magic runs taken out as they ran, side by side on the measured cores, and put back as
    they would run on the CI's cores; the rest of the stage runs on one core."""
    here = makespan(magic, min(len(magic), measured_cores))
    if measured < here:
        raise BenchmarkError(f"the extract stage took {measured:.1f} s, less than its Magic runs ({here:.1f} s), so "
                             f"build/CORNER/magic/magic.log are from another extraction")
    return measured - here + makespan(magic, min(len(magic), cores))


# estimate

@dataclass(frozen=True)
class Part:
    name: str
    seconds: float
    assumes: str

    @property
    def minutes(self) -> float:
        return self.seconds / 60


@dataclass(frozen=True)
class Estimate:
    parts: tuple[Part, ...]

    @property
    def total_minutes(self) -> float:
        return sum(part.minutes for part in self.parts)

    @property
    def over_budget(self) -> bool:
        return self.total_minutes >= BUDGET_MINUTES


def with_spec(estimate: Estimate, spec: Part) -> Estimate:
    return Estimate(tuple(spec if part.name == spec.name else part for part in estimate.parts))


def print_runs(title: str, runs: list[Run], ends: list[float]) -> None:
    print(title)
    print(f"  {'run':<44} {'jobs':>4} {'phases':>6} {'core-s':>8} {'own s':>7} {'ends s':>8}")
    for run, end in zip(runs, ends):
        own = run.closing + sum(phase.lead for phase in run.phases)
        print(f"  {run.name:<44} {run.jobs:4d} {len(run.phases):6d} {run.core_seconds:8.1f} {own:7.1f} {end:8.1f}")


def from_signoff(root: Path, stages: dict[str, float], cores: int, signoff_seconds: float | None,
                 started: float) -> int:
    root = Path(root)
    signoff_dir = root / "build" / "signoff" / "isocross"
    config = read_config(root / "signoff" / "isocross.toml", root)
    names = bench_names()
    unknown = [item.text("name") for item in config.benches if item.text("name") not in names]
    if unknown:
        raise BenchmarkError(f"{root / 'signoff' / 'isocross.toml'}: [[bench]] {unknown[0]} is not a bench of "
                             f"isocross")
    order = run_order(config)
    faults = resolve_faults(config)
    rows = {row.text("name"): row for row in config.specs}

    # signoff's folders
    check_faults_passed(signoff_dir, faults)
    spec_records = [read_bench_run(signoff_dir / "spec" / bench_name / corner, f"{bench_name} at {corner}",
                                   bench_name not in NO_SIMULATION) for bench_name, corner in order]
    fault_records = [read_fault_run(signoff_dir, fault, run_order(config, [rows[fault.row]])) for fault in faults]
    cells = cells_of(config)
    cells_time = cell_seconds(signoff_dir, cells) if cells else 0.0

    # each ngspice job at its share of a core
    batches = [batch for record in spec_records + fault_records for batch in record.batches]
    spans = [(batch.start, batch.end) for batch in batches]
    shares = dict(zip((batch.folder for batch in batches), one_core_seconds(spans, cores)))
    spec_runs = [to_run(record, shares) for record in spec_records]
    fault_runs = [to_run(record, shares) for record in fault_records]

    spec_ends = schedule(spec_runs, CI_CORES)
    fault_ends = schedule(fault_runs, CI_CORES) if fault_runs else []
    cell_benches = [item.text("name") for item in config.benches if item.text("name") in BENCHES]
    six = projected([(bench_name, run) for (bench_name, _), run in zip(order, spec_runs)], cell_benches)
    six_ends = schedule(six, CI_CORES)

    magic = magic_seconds(root)
    extract = extract_seconds(stages["extract"], magic, cores)

    print(f"signoff's last run in {signoff_dir}, measured on {cores} cores: {len(batches)} ngspice processes, at "
          f"most {most_at_once(spans)} at once; each is counted at its share of a core while more ran than there "
          f"were cores, and set-ups, builds and closings as measured")
    print_runs(f"\nbench runs in signoff's order, {CI_CORES} at once, their ngspice jobs on {CI_CORES} slots shared "
               f"by all runs (first released, first served); phases are pin loads, calibration and trials, and own "
               f"time is the bench's set-up, its work between phases and its closing",
               spec_runs, spec_ends)
    if fault_runs:
        print_runs(f"\nfaults in [[fault]] order, {CI_CORES} at once, each from its folder's making (before the copy "
                   f"of the project) to its run.log, its bench's jobs on the {CI_CORES} shared slots",
                   fault_runs, fault_ends)
    copies = len(six) - len(spec_runs)
    print(f"\nprojection for {PROJECTED_CELLS} receiver-cell benches: {len(cell_benches)} measured "
          f"({', '.join(cell_benches)}), and {copies} more runs copied from them in turn, after the existing runs")

    serial = f"one process at a time, as measured on {cores} cores"
    parts = [
        Part("stage_install_min", stages["install"], serial),
        Part("stage_extract_2core_min", extract,
             f"Magic at {len(magic)} corners ({', '.join(f'{value:.1f}' for value in magic)} s), "
             f"{min(len(magic), cores)} at once when measured and {min(len(magic), CI_CORES)} at once on "
             f"{CI_CORES} cores; the other {stages['extract'] - makespan(magic, min(len(magic), cores)):.1f} s on "
             f"one core"),
        Part("stage_reduce_min", stages["reduce"], serial),
        Part("stage_test_min", stages["test"], f"pytest one test at a time, as measured on {cores} cores"),
        Part("stage_pins_min", stages["pins"], f"one ngspice process, as measured on {cores} cores"),
        Part("signoff_cells_min", cells_time,
             f"signoff's Magic and netgen runs of {len(cells)} cells, one after another" if cells
             else "no [[bench]] names a cell"),
        Part("signoff_spec_2core_min", max(spec_ends), f"schedule of {len(spec_runs)} bench runs above"),
        Part("signoff_faults_2core_min", max(fault_ends) if fault_ends else 0.0,
             f"schedule of {len(fault_runs)} faults above" if fault_runs else "no [[fault]] outside a release"),
        Part("stage_report_min", stages["report"], serial),
        Part("benchmark_min", time.monotonic() - started, "this run's own time"),
    ]
    result = Estimate(tuple(parts))
    projection = with_spec(result, Part("signoff_spec_2core_min", max(six_ends), ""))

    print(f"\nCI on {CI_CORES} cores")
    for part in result.parts:
        print(f"{part.name} = {part.minutes:.2f}  ({part.assumes})")
    print(f"ci_estimate_2core_min = {result.total_minutes:.2f}")
    print(f"ci_projection_6cell_2core_min = {projection.total_minutes:.2f}  (signoff_spec_2core_min "
          f"{max(six_ends) / 60:.2f} with {PROJECTED_CELLS} cell benches, every other part as above; gates nothing)")
    if signoff_seconds is not None:
        modelled = sum(part.minutes for part in parts if part.name.startswith("signoff_"))
        print(f"signoff run measured here: {signoff_seconds / 60:.2f} min on {cores} cores; its parts above come to "
              f"{modelled:.2f} min on {CI_CORES}")
    if result.over_budget:
        print(f"the estimate reaches {BUDGET_MINUTES:g} minutes: make the fixed sample of victims at ss and ff "
              f"smaller, and keep every row's counts")
        return 1
    return 0


# benches run here

def run_bench(name: str, folder: Path) -> float:
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    print(f"== {name} at {TYPICAL} in {folder}", flush=True)
    start = time.monotonic()
    try:
        code = bench(name, measure.Setting.local(TYPICAL, folder))
    except Exception as error:
        raise BenchmarkError(f"bench {name} raised {type(error).__name__}: {error}") from error
    if code != 0:
        raise BenchmarkError(f"bench {name} exited with code {code}")
    return time.monotonic() - start


def print_table(counts: dict[str, Counts], walls: dict[str, float]) -> None:
    print(f"{'bench':<12} {'processes':>9} {'runs':>6} {'core-s':>9} {'s/run':>7} {'disk MB':>8} {'wall s':>8}")
    for name, count in counts.items():
        per_run = f"{count.seconds_per_run:7.3f}" if count.runs else f"{'-':>7}"
        print(f"{name:<12} {count.processes:9d} {count.runs:6d} {count.core_seconds:9.1f} "
              f"{per_run} {count.disk_bytes / 1e6:8.2f} {walls[name]:8.1f}")


def local_benches() -> None:
    # configuration first, so a broken file fails before the simulations
    config = read_config(kit.SIGNOFF_CONFIG, kit.ROOT)
    run_order(config)
    resolve_faults(config)
    names = bench_names()
    listed = {item.text("name") for item in config.benches}
    unlisted = sorted(set(names) - listed)
    if unlisted:
        raise BenchmarkError(f"{kit.SIGNOFF_CONFIG}: bench {unlisted[0]} has no [[bench]]")
    unknown = sorted(listed - set(names))
    if unknown:
        raise BenchmarkError(f"{kit.SIGNOFF_CONFIG}: [[bench]] {unknown[0]} is not a bench of isocross")

    walls, counts = {}, {}
    for name in names:
        folder = kit.BUILD / "benchmark" / name
        walls[name] = run_bench(name, folder)
        if name in NO_SIMULATION:
            counts[name] = own_run(count_folder(folder, simulates=False), walls[name])
        else:
            counts[name] = count_folder(folder)

    print(f"\nbenches at {TYPICAL}, ngspice pool of {measure.cores()} on this machine")
    print_table(counts, walls)
    print("no CI estimate: make check runs this with --from-signoff and the measured stages")


def main(argv: list[str] | None = None) -> int:
    started = time.monotonic()
    parser = argparse.ArgumentParser(description=DESCRIPTION)
    parser.add_argument("--from-signoff", action="store_true",
                        help="estimate CI from signoff's last run in build/signoff/isocross instead of running "
                             "the benches")
    parser.add_argument("--root", type=Path, default=kit.ROOT, metavar="DIR",
                        help="project tree whose configuration, build/CORNER/magic logs and signoff run are read "
                             "(default: this one)")
    parser.add_argument("--stage", action="append", default=[], metavar="NAME=SECONDS",
                        help=f"measured time of a stage of make check, one of {', '.join(STAGES)}")
    parser.add_argument("--cores", type=int, metavar="N",
                        help="cores that the stages and signoff ran on (the affinity mask)")
    parser.add_argument("--signoff", type=float, metavar="SECONDS",
                        help="measured time of the signoff run, printed beside the estimate")
    args = parser.parse_args(argv)

    try:
        if args.signoff is not None and not (math.isfinite(args.signoff) and args.signoff >= 0):
            raise BenchmarkError(f"--signoff {args.signoff!r} is not a time")
        if not args.from_signoff:
            if args.stage or args.cores is not None or args.root != kit.ROOT:
                raise BenchmarkError("--stage, --cores and --root go with --from-signoff")
            local_benches()
            return 0
        if args.cores is None or args.cores < 1:
            raise BenchmarkError(f"--cores is {args.cores!r}: give the cores that the stages and signoff ran on")
        return from_signoff(args.root, parse_stages(args.stage), args.cores, args.signoff, started)
    except BenchmarkError as error:
        print(f"benchmark: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
