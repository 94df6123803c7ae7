from __future__ import annotations

import argparse
import json
import math
import os
import shutil
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

from isocross import kit, measure
from isocross.bench import NO_SIMULATION, bench, bench_names

TYPICAL = "tt_025C_1v80"
DESCRIPTION = "runs every bench once at the typical corner, counts its ngspice work and estimates CI on two cores"
CI_CORES = 2
BUDGET_MINUTES = 45.0
ARRAYS = ("bench", "spec", "corner", "fault")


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


def bench_corners(config: Config) -> dict[str, list[str]]:
    """Corners of each bench: the union over the rows whose figure it makes, in the order of [[corner]]."""
    every = [item.text("name") for item in config.corners]
    if not every:
        raise BenchmarkError("the configuration has no [[corner]]")
    wanted: dict[str, set[str]] = {item.text("name"): set() for item in config.benches}
    for row in config.specs:
        figure = row.text("figure")
        bench_name = figure.split(".", 1)[0]
        corners = row.table.get("corners", every)
        if not isinstance(corners, list) or not corners:
            raise BenchmarkError(f"{row.where}: corners is {corners!r}, not a list of corner names")
        unknown = [corner for corner in corners if corner not in every]
        if unknown:
            raise BenchmarkError(f"{row.where}: corner {unknown[0]!r} is not a [[corner]]")
        if bench_name in wanted:
            wanted[bench_name].update(corners)

    unused = [item for item in config.benches if not wanted[item.text("name")]]
    if unused:
        raise BenchmarkError(f"{unused[0].where}: no [[spec]] row names a figure of this bench")
    return {name: [corner for corner in every if corner in corners] for name, corners in wanted.items()}


@dataclass(frozen=True)
class Fault:
    name: str
    bench: str
    build: str


def resolve_faults(config: Config) -> list[Fault]:
    """Each fault with the bench that makes the figure of the row it fails."""
    rows = {row.text("name"): row for row in config.specs}
    benches = {item.text("name") for item in config.benches}
    faults = []
    for item in config.faults:
        fails = item.text("fails")
        kind, _, row_name = fails.partition(":")
        if kind != "spec" or not row_name:
            raise BenchmarkError(f"{item.where}: fails is {fails!r}, not spec:ROW")
        if row_name not in rows:
            raise BenchmarkError(f"{item.where}: fails names row {row_name}, which no [[spec]] holds")
        bench_name = rows[row_name].text("figure").split(".", 1)[0]
        if bench_name not in benches:
            raise BenchmarkError(f"{item.where}: row {row_name} holds a figure of {bench_name}, which is no [[bench]]")
        faults.append(Fault(item.text("name"), bench_name, item.text("build")))
    return faults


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


def command_seconds(folder: Path) -> float:
    """Seconds of a command bench in signoff's folder, from the command line's write to the log's last write.

    signoff writes the command line before the run waits for a free core, so this can overstate the run."""
    folder = Path(folder)
    command, log = folder / "command.log.cmd", folder / "command.log"
    for path in (command, log):
        if not path.is_file():
            raise BenchmarkError(f"{folder}: no {path.name}")
    elapsed = log.stat().st_mtime_ns - command.stat().st_mtime_ns
    if elapsed < 0:
        raise BenchmarkError(f"{folder}: command.log is older than command.log.cmd")
    return elapsed * 1e-9


# estimate for the CI machine

@dataclass(frozen=True)
class Estimate:
    parts: list[tuple[str, float]]
    total_minutes: float
    before_known: bool

    @property
    def over_budget(self) -> bool:
        return self.total_minutes >= BUDGET_MINUTES


def pool_on(cores: int) -> int:
    # signoff starts every corner of a bench at once, and the bench gives each a third of the cores
    return max(1, cores // len(kit.CORNERS))


def bench_wall_seconds(core_seconds: float, corner_count: int, cores: int = CI_CORES) -> float:
    return core_seconds * corner_count / min(cores, corner_count * pool_on(cores))


def fault_folder(signoff_dir: Path, fault: Fault) -> Path:
    return Path(signoff_dir) / "faults" / fault.name / "run" / "spec" / fault.bench / TYPICAL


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


def fault_core_seconds(signoff_dir: Path, faults: list[Fault], quiet: tuple[str, ...] = NO_SIMULATION) \
        -> dict[str, float]:
    """Core-seconds of each fault's bench as signoff last ran it on the planted copy; a bench named in quiet
    starts no ngspice and is counted at its command's run time.

    A planted fault can slow its bench by far (a coupling of 1000 times stretches every frame), so the healthy
    bench's cost is not taken for it. A fault that signoff did not pass may have been stopped at its time-out,
    and its folder then holds only part of the run."""
    items = fault_items(signoff_dir)
    seconds = {}
    for fault in faults:
        item = items.get(fault.name)
        if item is None:
            raise BenchmarkError(f"signoff's last report has no fault {fault.name}; run signoff first")
        if item.get("status") != "pass":
            raise BenchmarkError(f"fault {fault.name} did not pass in signoff's last run ({item.get('text')}), so "
                                 f"its cost is not known")
        folder = fault_folder(signoff_dir, fault)
        if not folder.is_dir():
            raise BenchmarkError(f"{folder}: no run of fault {fault.name}; run signoff first")
        if fault.bench in quiet:
            count_folder(folder, simulates=False)
            seconds[fault.name] = command_seconds(folder)
        else:
            seconds[fault.name] = count_folder(folder).core_seconds
    return seconds


def estimate(core_seconds: dict[str, float], corners: dict[str, list[str]], faults: list[Fault],
             fault_seconds: dict[str, float], build_seconds: dict[str, float], own_seconds: float,
             before_seconds: float | None) -> Estimate:
    """Minutes of CI on two cores: benches one after another, faults, the time before and of the benchmark."""
    parts = []
    for name, corner_list in corners.items():
        if name not in core_seconds:
            raise BenchmarkError(f"bench {name} has no measured core-seconds")
        parts.append((f"bench_{name}_2core_min", bench_wall_seconds(core_seconds[name], len(corner_list)) / 60))
    for fault in faults:
        if fault.name not in fault_seconds:
            raise BenchmarkError(f"fault {fault.name}: its bench has no measured core-seconds")
        if fault.build not in build_seconds:
            raise BenchmarkError(f"fault {fault.name}: build {fault.build!r} was not timed")
        parts.append((f"fault_{fault.name}_min", (build_seconds[fault.build] + fault_seconds[fault.name]) / 60))
    if before_seconds is not None:
        parts.append(("before_signoff_min", before_seconds / 60))
    parts.append(("benchmark_min", own_seconds / 60))
    return Estimate(parts, sum(minutes for _, minutes in parts), before_seconds is not None)


# running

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


def time_build(command: str, root: Path) -> float:
    # through bash as signoff runs a fault's build, so that a build of two commands joined by && works
    start = time.monotonic()
    try:
        run = subprocess.run(["bash", "-eo", "pipefail", "-c", command], cwd=root, capture_output=True, text=True)
    except OSError as error:
        raise BenchmarkError(f"build {command!r}: {error}") from None
    if run.returncode != 0:
        tail = "\n".join((run.stdout + run.stderr).splitlines()[-20:])
        raise BenchmarkError(f"build {command!r} exited with code {run.returncode}:\n{tail}")
    return time.monotonic() - start


def print_table(counts: dict[str, Counts], walls: dict[str, float]) -> None:
    print(f"{'bench':<12} {'processes':>9} {'runs':>6} {'core-s':>9} {'s/run':>7} {'disk MB':>8} {'wall s':>8}")
    for name, count in counts.items():
        per_run = f"{count.seconds_per_run:7.3f}" if count.runs else f"{'-':>7}"
        print(f"{name:<12} {count.processes:9d} {count.runs:6d} {count.core_seconds:9.1f} "
              f"{per_run} {count.disk_bytes / 1e6:8.2f} {walls[name]:8.1f}")


def main(argv: list[str] | None = None) -> int:
    start = time.monotonic()
    parser = argparse.ArgumentParser(description=DESCRIPTION)
    parser.add_argument("--before", type=float, metavar="SECONDS",
                        help="measured time of the CI stages before signoff (install, extraction, tests, reduction)")
    parser.add_argument("--signoff", type=float, metavar="SECONDS",
                        help="measured time of the signoff run, printed beside the estimate")
    args = parser.parse_args(argv)

    try:
        for option, value in (("--before", args.before), ("--signoff", args.signoff)):
            if value is not None and not value >= 0:
                raise BenchmarkError(f"{option} {value!r} is not a time")
        before = args.before

        # configuration first, so a broken file fails before the simulations
        config = read_config(kit.SIGNOFF_CONFIG, kit.ROOT)
        corners = bench_corners(config)
        faults = resolve_faults(config)
        names = bench_names()
        unlisted = sorted(set(names) - set(corners))
        if unlisted:
            raise BenchmarkError(f"{kit.SIGNOFF_CONFIG}: bench {unlisted[0]} has no [[bench]]")
        unknown = sorted(set(corners) - set(names))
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

        builds = {}
        for fault in faults:
            if fault.build not in builds:
                builds[fault.build] = time_build(fault.build, kit.ROOT)
                print(f"build {fault.build!r} took {builds[fault.build]:.1f} s")

        fault_seconds = fault_core_seconds(kit.BUILD / "signoff" / "isocross", faults)
        core_seconds = {name: count.core_seconds for name, count in counts.items()}
        result = estimate(core_seconds, corners, faults, fault_seconds, builds, time.monotonic() - start, before)
    except BenchmarkError as error:
        print(f"benchmark: {error}", file=sys.stderr)
        return 2

    print(f"\nCI on {CI_CORES} cores, ngspice pool of {pool_on(CI_CORES)} per corner")
    for name, corner_list in corners.items():
        plural = "s" if len(corner_list) > 1 else ""
        print(f"{name}: {len(corner_list)} corner{plural} ({', '.join(corner_list)}) at {core_seconds[name]:.1f} "
              f"core-s each")
    for name, minutes in result.parts:
        print(f"{name} = {minutes:.2f}")
    left_out = "" if result.before_known else " (leaves out the stages before signoff, no --before given)"
    print(f"ci_estimate_2core_min = {result.total_minutes:.2f}{left_out}")
    if args.signoff is not None:
        print(f"signoff run measured here: {args.signoff / 60:.2f} min on {measure.cores()} cores")
    if result.over_budget:
        print(f"the estimate reaches {BUDGET_MINUTES:g} minutes: make the fixed sample of victims at ss and ff "
              f"smaller, and keep every row's counts")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
