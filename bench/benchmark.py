from __future__ import annotations

import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
import time
from dataclasses import dataclass, field
from pathlib import Path

TYPICAL = "tt_025C_1v80"
MODELS = ("reduced", "full")
SIGNOFF_SPEC = Path("build") / "signoff" / "isocross" / "spec"
DESCRIPTION = ("runs every bench once at the typical corner and measures its ngspice work, or with --from-signoff "
               "measures signoff's last run at that corner")

# quit ends the batch before ngspice looks for an analysis, which it would otherwise report as an empty netlist
LOAD_CONTROL = ".control\nquit\n.endc\n"
CONTROL_BLOCK = re.compile(r"^\.control\b.*?^\.endc\b[^\n]*\n?", re.IGNORECASE | re.MULTILINE | re.DOTALL)
INCLUDE = re.compile(r"^(\.inc(?:lude)?\s+)(\"[^\"]*\"|'[^']*'|\S+)", re.IGNORECASE | re.MULTILINE)
LOAD_ERROR = re.compile(r"^(Error\b|ERROR: )", re.MULTILINE)


class BenchmarkError(RuntimeError):
    pass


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
        return path.stat().st_mtime_ns / 1e9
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


def magic_seconds(build: Path, corners) -> dict[str, float]:
    logs = [Path(build) / corner / "magic" / "magic.log" for corner in corners]
    for log in logs:
        if not log.is_file():
            raise BenchmarkError(f"{log}: no such file; run make extract")
    return dict(zip(corners, seconds_of(logs)))


def disk_use(folder: Path) -> int:
    disk = 0
    for parent, _, files in os.walk(folder):
        for file in files:
            disk += os.lstat(os.path.join(parent, file)).st_size
    return disk


# ngspice batches

@dataclass(frozen=True)
class Batch:
    folder: Path
    runs: int
    start: float
    end: float

    @property
    def seconds(self) -> float:
        return self.end - self.start


def tran_runs(deck: Path) -> int:
    with open(deck, errors="replace") as handle:
        runs = sum(1 for line in handle if line.startswith("tran "))
    if not runs:
        raise BenchmarkError(f"{deck}: no tran line")
    return runs


def read_batches(folder: Path) -> list[Batch]:
    """Every ngspice process under a folder. Its deck.log is made when the process starts, after any wait for a
    slot, so the run is taken from the log's birth to its last write."""
    decks = sorted(Path(folder).rglob("deck.sp"))
    logs = [deck.with_name("deck.log") for deck in decks]
    for deck, log in zip(decks, logs):
        if not log.is_file():
            raise BenchmarkError(f"{deck.parent}: deck.sp has no deck.log beside it")
    born = birth_times(logs) if logs else {}

    batches = []
    for deck, log in zip(decks, logs):
        released, start, end = written(deck), born[log], written(log)
        if end < released:
            raise BenchmarkError(f"{deck.parent}: deck.log is older than deck.sp")
        if start < released:
            raise BenchmarkError(f"{deck.parent}: deck.log was made before deck.sp was written, so it is another "
                                 f"run's")
        batches.append(Batch(deck.parent, tran_runs(deck), start, end))
    return batches


def victims_of(folder: Path, batches: list[Batch], cell: bool) -> dict[str, dict[str, Batch]]:
    """The VICTIM_TAG/reduced and VICTIM_TAG/full batches of each victim folder. A cell bench runs both models on
    every victim, and any other bench may run either."""
    folder = Path(folder)
    victims: dict[str, dict[str, Batch]] = {}
    for batch in batches:
        parts = batch.folder.relative_to(folder).parts
        if len(parts) < 2 or parts[0] == "pins":
            continue
        models = victims.setdefault(parts[0], {})
        if len(parts) == 2 and parts[1] in MODELS:
            models[parts[1]] = batch

    if cell:
        for tag, models in victims.items():
            for model in MODELS:
                if model not in models:
                    raise BenchmarkError(f"{folder / tag / model}: no deck.sp, so victim {tag} has no {model} trials")
    victims = {tag: models for tag, models in sorted(victims.items()) if models}
    if not victims:
        raise BenchmarkError(f"{folder}: no VICTIM_TAG/reduced or VICTIM_TAG/full folder holds a deck.sp")
    return victims


def load_deck(folder: Path, victims: dict[str, dict[str, Batch]]) -> Path:
    for models in victims.values():
        if "reduced" in models:
            return models["reduced"].folder / "deck.sp"
    raise BenchmarkError(f"{folder}: no VICTIM_TAG/reduced/deck.sp to measure the model load on")


# model load

def load_seconds(deck: Path) -> float:
    """Wall time of ngspice reading the deck and building its circuit, with a control block that runs no
    analysis."""
    deck = Path(deck)
    text = deck.read_text(errors="replace")
    blocks = CONTROL_BLOCK.findall(text)
    if len(blocks) != 1:
        raise BenchmarkError(f"{deck}: {len(blocks)} .control blocks, where the load run replaces exactly one")
    spiceinit = deck.with_name(".spiceinit")
    if not spiceinit.is_file():
        raise BenchmarkError(f"{spiceinit}: no such file beside the deck")

    # the copy runs elsewhere, so a relative include is given the path it had beside the original
    def included(match: re.Match) -> str:
        named = match.group(2)
        quote = named[0] if named[0] in "\"'" else ""
        path = deck.parent / named.strip("\"'")
        if not path.is_file():
            raise BenchmarkError(f"{deck}: includes {path}, which is missing")
        return f"{match.group(1)}{quote}{path}{quote}"

    text = CONTROL_BLOCK.sub(lambda _: LOAD_CONTROL, INCLUDE.sub(included, text))

    folder = Path(tempfile.mkdtemp(prefix="isocross-load-"))
    (folder / "deck.sp").write_text(text)
    shutil.copyfile(spiceinit, folder / ".spiceinit")
    environment = {key: value for key, value in os.environ.items() if key != "SPICE_USERINIT_DIR"}
    environment["OMP_NUM_THREADS"] = "1"
    log = folder / "deck.log"

    start = time.monotonic()
    try:
        with open(log, "wb") as handle:
            code = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                                  stdin=subprocess.DEVNULL, stdout=handle, stderr=subprocess.STDOUT).returncode
    except FileNotFoundError:
        shutil.rmtree(folder)
        raise BenchmarkError(f"ngspice not found on PATH, so the model load of {deck} was not measured") from None
    seconds = time.monotonic() - start

    # a failed run keeps its folder, so the log named stays to be read
    if code != 0:
        raise BenchmarkError(f"{log}: ngspice exited with code {code} on the load deck of {deck}")
    if LOAD_ERROR.search(log.read_text(errors="replace")):
        raise BenchmarkError(f"{log}: ngspice reported an error on the load deck of {deck}")
    shutil.rmtree(folder)
    return seconds


# figures of a bench

@dataclass
class Figures:
    name: str
    processes: int
    runs: int
    disk_bytes: int
    wall: float | None
    load: float | None = None
    per_trial: dict[str, float] = field(default_factory=dict)
    victims: dict[str, dict[str, float]] = field(default_factory=dict)


def seconds_per_trial(batches: list[Batch], load: float) -> float:
    """Seconds of a transient run, each process's model load taken out."""
    for batch in batches:
        if batch.seconds - load <= 0:
            raise BenchmarkError(f"{batch.folder}: ran {batch.seconds:.3f} s, no longer than the model load of "
                                 f"{load:.3f} s, so that load was not measured on this deck")
    return sum(batch.seconds - load for batch in batches) / sum(batch.runs for batch in batches)


def speedup(models: dict[str, float]) -> float | None:
    if all(model in models for model in MODELS):
        return models["full"] / models["reduced"]
    return None


def figures_of(name: str, batches: list[Batch], victims: dict[str, dict[str, Batch]], load: float, disk: int,
               wall: float | None) -> Figures:
    figures = Figures(name, len(batches), sum(batch.runs for batch in batches), disk, wall, load)
    for model in MODELS:
        chosen = [models[model] for models in victims.values() if model in models]
        if chosen:
            figures.per_trial[model] = seconds_per_trial(chosen, load)
    figures.victims = {tag: {model: seconds_per_trial([batch], load) for model, batch in models.items()}
                       for tag, models in victims.items()}
    return figures


def measure_bench(name: str, folder: Path, simulates: bool, cell: bool, wall: float | None,
                  command: tuple[float, float] | None = None) -> Figures:
    folder = Path(folder)
    if not folder.is_dir():
        raise BenchmarkError(f"{folder}: no such folder")
    batches = read_batches(folder)

    # a batch outside the span of signoff's command.log belongs to a bench that is still running, or to another run
    if command is not None:
        for batch in batches:
            if batch.start < command[0] or batch.end > command[1]:
                raise BenchmarkError(f"{batch.folder}: ran outside the bench's command.log, so the bench is still "
                                     f"running or the folder holds another run")

    disk = disk_use(folder)
    if not simulates:
        if batches:
            raise BenchmarkError(f"{batches[0].folder}: a deck.sp under a bench that starts no ngspice")
        return Figures(name, 0, 0, disk, wall)
    if not batches:
        raise BenchmarkError(f"{folder}: no batch folder holds a deck.sp")
    victims = victims_of(folder, batches, cell)
    return figures_of(name, batches, victims, load_seconds(load_deck(folder, victims)), disk, wall)


# signoff's last run

def from_signoff(root: Path, names: list[str], cells, quiet) -> list[Figures]:
    spec = Path(root) / SIGNOFF_SPEC
    figures = []
    for name in names:
        folder = spec / name / TYPICAL
        if not folder.is_dir():
            raise BenchmarkError(f"{folder}: no such folder; run signoff first")
        log = folder / "command.log"
        if not log.is_file():
            raise BenchmarkError(f"{log}: no such file; run signoff first")
        wall, end = seconds_of([log])[0], written(log)
        figures.append(measure_bench(name, folder, name not in quiet, name in cells, wall, (end - wall, end)))
    return figures


# benches run here

def run_benches(build: Path) -> list[Figures]:
    from isocross.analysis import measure
    from isocross.benches.bench import BENCHES, NO_SIMULATION, bench, bench_names

    figures = []
    for name in bench_names():
        folder = Path(build) / "benchmark" / name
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
        wall = time.monotonic() - start
        figures.append(measure_bench(name, folder, name not in NO_SIMULATION, name in BENCHES, wall))
    return figures


# report

def shown(value: float | None, width: int, digits: int) -> str:
    return f"{'-':>{width}}" if value is None else f"{value:{width}.{digits}f}"


def print_report(title: str, figures: list[Figures], magic: dict[str, float]) -> None:
    print(title)
    print(f"{'bench':<12} {'processes':>9} {'runs':>6} {'load s':>7} {'reduced s/trial':>15} {'full s/trial':>12} "
          f"{'disk MB':>8} {'wall s':>8}")
    for item in figures:
        print(f"{item.name:<12} {item.processes:9d} {item.runs:6d} {shown(item.load, 7, 3)} "
              f"{shown(item.per_trial.get('reduced'), 15, 3)} {shown(item.per_trial.get('full'), 12, 3)} "
              f"{item.disk_bytes / 1e6:8.2f} {shown(item.wall, 8, 1)}")

    width = max([12] + [len(tag) for item in figures for tag in item.victims])
    print(f"\n{'bench':<12} {'victim':<{width}} {'reduced s/trial':>15} {'full s/trial':>12} {'full/reduced':>12}")
    for item in figures:
        for tag, models in item.victims.items():
            print(f"{item.name:<12} {tag:<{width}} {shown(models.get('reduced'), 15, 3)} "
                  f"{shown(models.get('full'), 12, 3)} {shown(speedup(models), 12, 2)}")

    print(f"\n{'corner':<14} {'magic s':>8}")
    for corner, seconds in magic.items():
        print(f"{corner:<14} {seconds:8.1f}")

    print()
    for item in figures:
        values = {"processes": item.processes, "runs": item.runs, "load_s": item.load,
                  **{f"{model}_s_per_trial": item.per_trial.get(model) for model in MODELS},
                  "disk_mb": item.disk_bytes / 1e6, "wall_s": item.wall}
        for key, value in values.items():
            if value is not None:
                print(f"{item.name}.{key} = {value if isinstance(value, int) else f'{value:.3f}'}")
        for tag, models in item.victims.items():
            ratio = speedup(models)
            if ratio is not None:
                print(f"{item.name}.{tag}.full_over_reduced = {ratio:.3f}")
    for corner, seconds in magic.items():
        print(f"magic.{corner}_s = {seconds:.3f}")


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description=DESCRIPTION)
    parser.add_argument("--from-signoff", action="store_true",
                        help=f"rerun nothing and read signoff's last run in ROOT/{SIGNOFF_SPEC}/BENCH/{TYPICAL}")
    parser.add_argument("--root", type=Path, metavar="DIR",
                        help="project tree whose signoff run and build/CORNER/magic logs are read (default: this "
                             "one)")
    args = parser.parse_args(argv)

    try:
        if args.root is not None and not args.from_signoff:
            raise BenchmarkError("--root goes with --from-signoff")

        # the package is imported only here and in run_benches, so that the folder readers load without it
        try:
            from isocross.benches.bench import BENCHES, NO_SIMULATION, bench_names
            from isocross.block import block as blocks
            from isocross.kit import pdk
        except ImportError as error:
            raise BenchmarkError(f"isocross does not import: {error}") from None

        if args.from_signoff:
            root = args.root or pdk.ROOT
            magic = magic_seconds(root / "build", pdk.CORNERS)
            figures = from_signoff(root, bench_names(), BENCHES, NO_SIMULATION)
            title = f"benches at {TYPICAL} in signoff's last run in {root / SIGNOFF_SPEC}"
        else:
            from isocross.analysis import measure
            magic = magic_seconds(blocks.BUILD, pdk.CORNERS)
            figures = run_benches(blocks.BUILD)
            title = f"\nbenches at {TYPICAL}, ngspice pool of {measure.cores()} on this machine"
        print_report(title, figures, magic)
        return 0
    except BenchmarkError as error:
        print(f"benchmark: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
