import importlib.util
import json
import math
import os
import shutil
import sys
import time
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "bench" / "benchmark.py"


@pytest.fixture(scope="module")
def benchmark():
    spec = importlib.util.spec_from_file_location("benchmark_script", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    sys.modules[spec.name] = module
    spec.loader.exec_module(module)
    yield module
    del sys.modules[spec.name]


def batch(folder: Path, deck_time: float, log_time: float | None, trials: int) -> None:
    folder.mkdir(parents=True)
    deck = folder / "deck.sp"
    lines = ["* cluster deck", ".control"]
    for index in range(trials):
        lines += [f"alterparam t{index}=1", "reset", "tran 1e-12 4e-09", f"write t{index}.raw v(a)"]
    lines += ["  tran 1 2", ".endc", ".end"]
    deck.write_text("\n".join(lines) + "\n")
    os.utime(deck, (deck_time, deck_time))
    if log_time is not None:
        log = folder / "deck.log"
        log.write_text("done\n")
        os.utime(log, (log_time, log_time))


# counts of a bench folder

def test_counts_of_batch_tree(benchmark, tmp_path):
    batch(tmp_path / "n12" / "reduced_slowdown", 1000.0, 1012.5, 3)
    batch(tmp_path / "pins", 2000.0, 2003.0, 1)
    (tmp_path / "n12" / "reduced_slowdown" / "figures.csv").write_bytes(b"x" * 100)
    (tmp_path / "header.spice").write_bytes(b"y" * 40)

    counts = benchmark.count_folder(tmp_path)
    disk = sum(path.stat().st_size for path in tmp_path.rglob("*") if path.is_file())
    assert (counts.processes, counts.runs, counts.disk_bytes) == (2, 4, disk)
    assert counts.core_seconds == pytest.approx(15.5, abs=1e-6)
    assert counts.seconds_per_run == pytest.approx(15.5 / 4, abs=1e-6)


def test_log_older_than_deck_fails(benchmark, tmp_path):
    batch(tmp_path / "good", 1000.0, 1001.0, 1)
    batch(tmp_path / "stale", 1000.0, 999.0, 1)
    with pytest.raises(benchmark.BenchmarkError, match=r"stale: deck.log is older"):
        benchmark.count_folder(tmp_path)


def test_deck_without_log_fails(benchmark, tmp_path):
    batch(tmp_path / "good", 1000.0, 1001.0, 1)
    batch(tmp_path / "crashed", 1000.0, None, 1)
    with pytest.raises(benchmark.BenchmarkError, match=r"crashed: deck.sp has no deck.log"):
        benchmark.count_folder(tmp_path)


def test_folder_without_deck_fails(benchmark, tmp_path):
    (tmp_path / "header.spice").write_text("* header\n")
    with pytest.raises(benchmark.BenchmarkError, match="no batch folder"):
        benchmark.count_folder(tmp_path)


# a bench that starts no ngspice

def test_bench_without_ngspice_is_counted_at_its_own_run(benchmark, tmp_path):
    (tmp_path / "header.spice").write_bytes(b"y" * 40)
    counts = benchmark.count_folder(tmp_path, simulates=False)
    assert (counts.processes, counts.runs, counts.core_seconds, counts.disk_bytes) == (0, 0, 0.0, 40)
    counted = benchmark.own_run(counts, 1.5)
    assert (counted.processes, counted.runs, counted.core_seconds, counted.disk_bytes) == (0, 0, 1.5, 40)
    assert math.isnan(counted.seconds_per_run)


def test_bench_without_ngspice_that_left_a_deck_fails(benchmark, tmp_path):
    batch(tmp_path / "v_0" / "reduced", 1000.0, 1001.0, 1)
    with pytest.raises(benchmark.BenchmarkError, match=r"v_0/reduced: a deck.sp under a bench that starts no"):
        benchmark.count_folder(tmp_path, simulates=False)
    with pytest.raises(benchmark.BenchmarkError, match="1 ngspice processes counted for a bench that starts none"):
        benchmark.own_run(benchmark.count_folder(tmp_path), 1.0)


def test_bench_list_names_the_one_without_ngspice(benchmark):
    assert benchmark.NO_SIMULATION == ("sense_rc",)
    assert set(benchmark.NO_SIMULATION) <= set(benchmark.bench_names())


# file times: births from statx, made up here through a clock

BASE_NS = 10**18


class Clock:
    """Files with a made-up birth and last write, in seconds after BASE_NS."""

    def __init__(self):
        self.born = {}

    def file(self, path: Path, born: float, last: float, text: str = "") -> Path:
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        self.born[path] = born
        stamp = BASE_NS + round(last * 1e9)
        os.utime(path, ns=(stamp, stamp))
        return path

    def folder(self, path: Path, born: float) -> Path:
        path.mkdir(parents=True, exist_ok=True)
        self.born[path] = born
        return path

    def birth_times(self, paths):
        return {path: BASE_NS * 1e-9 + self.born[path] for path in paths}

    def job(self, folder: Path, released: float, start: float, end: float) -> None:
        self.file(folder / "deck.sp", released, released, "* deck\ntran 1e-12 4e-09\n")
        self.file(folder / "deck.log", start, end, "done\n")

    def command(self, folder: Path, start: float, end: float) -> None:
        self.file(folder / "command.log.cmd", start, start, "cd /root && isocross bench\n")
        self.file(folder / "command.log", start, end, "figure = 1\n")


@pytest.fixture
def clock(benchmark, monkeypatch):
    made = Clock()
    monkeypatch.setattr(benchmark, "birth_times", made.birth_times)
    return made


def test_birth_times_of_new_files(benchmark, tmp_path):
    paths = [tmp_path / "first", tmp_path / "second"]
    before = time.time()
    for path in paths:
        path.write_text("x")
    born = benchmark.birth_times(paths)
    assert set(born) == set(paths)
    assert all(before - 1 <= value <= time.time() + 1 for value in born.values())


def test_birth_time_of_a_missing_file_fails(benchmark, tmp_path):
    with pytest.raises(benchmark.BenchmarkError, match=r"stat: .*gone"):
        benchmark.birth_times([tmp_path / "gone"])


# a bench run in signoff's folder

def pins_calibrate_trials(clock: Clock, folder: Path) -> None:
    clock.command(folder, 0.0, 30.0)
    clock.job(folder / "pins", 1.0, 1.0, 3.0)
    clock.job(folder / "v_0" / "calibrate", 3.5, 3.5, 6.0)
    clock.job(folder / "v_1" / "calibrate", 3.5, 4.0, 5.0)
    clock.job(folder / "v_0" / "reduced", 6.5, 6.5, 20.0)
    clock.job(folder / "v_0" / "full", 6.6, 6.6, 18.0)


def test_bench_run_in_phases(benchmark, clock, tmp_path):
    pins_calibrate_trials(clock, tmp_path / "run")
    record = benchmark.read_bench_run(tmp_path / "run", "a at tt", True)
    seconds = {batch.folder: batch.end - batch.start for batch in record.batches}
    run = benchmark.to_run(record, seconds)

    # the second calibration waited half a second for a slot, which the schedule models and is not counted
    assert [phase.lead for phase in run.phases] == pytest.approx([1.0, 0.5, 0.5], abs=1e-6)
    assert [phase.jobs for phase in run.phases] == [pytest.approx((2.0,), abs=1e-6),
                                                   pytest.approx((2.5, 1.0), abs=1e-6),
                                                   pytest.approx((13.5, 11.4), abs=1e-6)]
    assert run.closing == pytest.approx(10.0, abs=1e-6)
    assert (run.jobs, run.core_seconds) == (5, pytest.approx(30.4, abs=1e-6))


def test_bench_run_without_ngspice_is_its_command(benchmark, clock, tmp_path):
    clock.command(tmp_path / "run", 0.0, 0.8)
    record = benchmark.read_bench_run(tmp_path / "run", "sense_rc at tt", False)
    run = benchmark.to_run(record, {})
    assert (run.phases, run.jobs) == ((), 0)
    assert run.closing == pytest.approx(0.8, abs=1e-6)


def test_missing_bench_run_fails(benchmark, clock, tmp_path):
    with pytest.raises(benchmark.BenchmarkError, match=r"spec/a/tt: no such folder; run signoff first"):
        benchmark.read_bench_run(tmp_path / "spec" / "a" / "tt", "a at tt", True)
    (tmp_path / "spec" / "a" / "tt").mkdir(parents=True)
    with pytest.raises(benchmark.BenchmarkError, match=r"spec/a/tt: no command.log; run signoff first"):
        benchmark.read_bench_run(tmp_path / "spec" / "a" / "tt", "a at tt", True)


@pytest.mark.parametrize(("released", "start", "end", "error"), [
    (5.0, 5.0, 4.0, r"v_0/reduced: deck.log is older than deck.sp"),
    (5.0, 4.5, 6.0, r"v_0/reduced: deck.log was made before deck.sp was written, so it is another run's"),
    (5.0, 5.0, 31.0, r"v_0/reduced: ran outside the command of"),
])
def test_garbled_batch_fails(benchmark, clock, tmp_path, released, start, end, error):
    clock.command(tmp_path / "run", 0.0, 30.0)
    clock.job(tmp_path / "run" / "pins", 1.0, 1.0, 2.0)
    clock.job(tmp_path / "run" / "v_0" / "reduced", released, start, end)
    with pytest.raises(benchmark.BenchmarkError, match=error):
        benchmark.read_bench_run(tmp_path / "run", "a at tt", True)


def test_deck_without_log_in_a_run_fails(benchmark, clock, tmp_path):
    clock.command(tmp_path / "run", 0.0, 30.0)
    clock.file(tmp_path / "run" / "pins" / "deck.sp", 1.0, 1.0)
    with pytest.raises(benchmark.BenchmarkError, match=r"pins: deck.sp has no deck.log beside it"):
        benchmark.read_bench_run(tmp_path / "run", "a at tt", True)


def test_run_of_the_wrong_kind_fails(benchmark, clock, tmp_path):
    clock.command(tmp_path / "quiet", 0.0, 1.0)
    with pytest.raises(benchmark.BenchmarkError, match=r"quiet: no batch folder holds a deck.sp"):
        benchmark.read_bench_run(tmp_path / "quiet", "a at tt", True)
    clock.command(tmp_path / "busy", 0.0, 5.0)
    clock.job(tmp_path / "busy" / "pins", 1.0, 1.0, 2.0)
    with pytest.raises(benchmark.BenchmarkError, match=r"busy/pins: a deck.sp under a bench that starts no ngspice"):
        benchmark.read_bench_run(tmp_path / "busy", "sense_rc at tt", False)


def test_overlapping_phases_fail(benchmark, clock, tmp_path):
    clock.command(tmp_path / "run", 0.0, 30.0)
    clock.job(tmp_path / "run" / "pins", 1.0, 1.0, 3.0)
    clock.job(tmp_path / "run" / "v_0" / "calibrate", 2.0, 2.0, 4.0)
    record = benchmark.read_bench_run(tmp_path / "run", "a at tt", True)
    with pytest.raises(benchmark.BenchmarkError, match=r"v_0/calibrate: written before the batches of the phase "
                                                       r"before it ended, so the phases of a at tt overlap"):
        benchmark.to_run(record, {batch.folder: 1.0 for batch in record.batches})


# ngspice on an oversubscribed machine

def test_share_of_a_core_where_more_ran_than_cores(benchmark):
    # three ran at once from 2 to 4 s on two cores, so each got two thirds of a core there
    spans = [(0.0, 4.0), (2.0, 6.0), (2.0, 4.0)]
    assert benchmark.one_core_seconds(spans, 2) == pytest.approx([2 + 4 / 3, 4 / 3 + 2, 4 / 3], abs=1e-9)
    assert benchmark.one_core_seconds(spans, 3) == pytest.approx([4.0, 4.0, 2.0], abs=1e-9)
    assert benchmark.most_at_once(spans) == 3


# the schedule on two cores

def test_two_runs_on_two_slots(benchmark):
    # a: set-up 1, jobs of 4 and 2 s, closing 1; b: set-up 2, a job of 3 s, 0.5 s, a job of 1 s.
    # a's jobs take both slots at 1; b's job waits for the 2 s one until 3 and ends at 6; a's 4 s job ends at 5,
    # so a ends at 6; b's second phase runs from 6.5 to 7.5
    a = benchmark.Run("a", (benchmark.Phase(1.0, (4.0, 2.0)),), 1.0)
    b = benchmark.Run("b", (benchmark.Phase(2.0, (3.0,)), benchmark.Phase(0.5, (1.0,))), 0.0)
    assert benchmark.schedule([a, b], 2) == pytest.approx([6.0, 7.5], abs=1e-9)


@pytest.mark.parametrize(("seconds", "ends"), [((10.0, 2.0, 2.0), [10.0, 2.0, 4.0]),
                                                ((2.0, 2.0, 10.0), [2.0, 2.0, 12.0])])
def test_runs_start_in_their_order(benchmark, seconds, ends):
    runs = [benchmark.Run(f"r{index}", (), value) for index, value in enumerate(seconds)]
    assert benchmark.schedule(runs, 2) == pytest.approx(ends, abs=1e-9)


@pytest.mark.parametrize(("order", "ends"), [(("long", "short"), {"long": 5.0, "short": 6.0}),
                                              (("short", "long"), {"long": 6.0, "short": 1.0})])
def test_slots_go_to_the_first_released(benchmark, order, ends):
    runs = {"long": benchmark.Run("long", (benchmark.Phase(0.0, (5.0, 5.0)),), 0.0),
            "short": benchmark.Run("short", (benchmark.Phase(0.0, (1.0,)),), 0.0)}
    result = benchmark.schedule([runs[name] for name in order], 2)
    assert dict(zip(order, result)) == pytest.approx(ends, abs=1e-9)


def test_run_of_zero_jobs_takes_no_slot(benchmark):
    busy = benchmark.Run("busy", (benchmark.Phase(0.0, (4.0, 4.0)),), 0.0)
    quiet = benchmark.Run("quiet", (), 3.0)
    assert benchmark.schedule([busy, quiet], 2) == pytest.approx([4.0, 3.0], abs=1e-9)


@pytest.mark.parametrize(("runs", "cores", "error"), [
    ([], 2, "no run to schedule"),
    ([("a", (), 1.0)], 0, "a schedule on 0 cores"),
    ([("a", (), -1.0)], 2, "a: a time that is negative"),
    ([("a", ((0.0, ()),), 1.0)], 2, "a: a phase without jobs"),
])
def test_schedule_refuses_what_it_cannot_run(benchmark, runs, cores, error):
    made = [benchmark.Run(name, tuple(benchmark.Phase(lead, jobs) for lead, jobs in phases), closing)
            for name, phases, closing in runs]
    with pytest.raises(benchmark.BenchmarkError, match=error):
        benchmark.schedule(made, cores)


# six receiver-cell benches

def test_projection_repeats_the_cell_benches_in_turn(benchmark):
    def run(name):
        return benchmark.Run(name, (benchmark.Phase(0.0, (1.0,)),), 0.0)

    runs = [("a", run("a at tt")), ("a", run("a at ss")), ("s", run("s at tt")), ("b", run("b at tt"))]
    names = [item.name for item in benchmark.projected(runs, ["a", "b"], 5)]
    assert names == ["a at tt", "a at ss", "s at tt", "b at tt",
                     "a at tt (as cell bench 3)", "a at ss (as cell bench 3)", "b at tt (as cell bench 4)",
                     "a at tt (as cell bench 5)", "a at ss (as cell bench 5)"]
    assert [item.name for item in benchmark.projected(runs, ["a", "b"], 2)] == [name for name, _ in
                                                                                 zip(names, range(4))]
    with pytest.raises(benchmark.BenchmarkError, match="no receiver-cell bench"):
        benchmark.projected(runs, [], 6)


# stages of make check

STAGES = ["install=60", "extract=50", "reduce=30", "test=120", "pins=30", "report=30"]


def test_stages_are_read(benchmark):
    assert benchmark.parse_stages(STAGES) == {"install": 60.0, "extract": 50.0, "reduce": 30.0, "test": 120.0,
                                              "pins": 30.0, "report": 30.0}


@pytest.mark.parametrize(("texts", "error"), [
    (STAGES[:-1], r"no --stage report=SECONDS"),
    (STAGES + ["lint=3"], r"--stage lint=3: the stages are install"),
    (STAGES[1:] + ["install=-1"], r"--stage install=-1: '-1' is not a time"),
    (STAGES[1:] + ["install=soon"], r"'soon' is not a time"),
    (STAGES[1:] + ["install"], r"--stage install: give NAME=SECONDS"),
    (STAGES + ["pins=3"], r"--stage pins is given twice"),
])
def test_bad_stages_fail(benchmark, texts, error):
    with pytest.raises(benchmark.BenchmarkError, match=error):
        benchmark.parse_stages(texts)


@pytest.mark.parametrize(("magic", "measured", "cores", "two_cores"), [
    # 44 s alone on eight cores; on two, the third run starts when the 40 s one ends
    ((40.0, 42.0, 44.0), 50.0, 8, 90.0),
    ((44.0, 42.0, 40.0), 50.0, 8, 88.0),
    ((40.0, 42.0, 44.0), 90.0, 2, 90.0),
    ((40.0, 42.0, 44.0), 130.0, 1, 88.0),
])
def test_magic_takes_two_rounds_on_two_cores(benchmark, magic, measured, cores, two_cores):
    assert benchmark.extract_seconds(measured, list(magic), cores) == pytest.approx(two_cores, abs=1e-9)


def test_extraction_shorter_than_its_magic_runs_fails(benchmark):
    assert benchmark.extract_seconds(44.0, [40.0, 42.0, 44.0], 8) == pytest.approx(84.0, abs=1e-9)
    with pytest.raises(benchmark.BenchmarkError, match=r"took 43.0 s, less than its Magic runs \(44.0 s\)"):
        benchmark.extract_seconds(43.0, [40.0, 42.0, 44.0], 8)


def magic_logs(clock: Clock, root: Path, seconds=(40.0, 42.0, 44.0)) -> None:
    for corner, value in zip(("tt_025C_1v80", "ss_100C_1v60", "ff_n40C_1v95"), seconds):
        clock.file(root / "build" / corner / "magic" / "magic.log", 100.0, 100.0 + value, "Magic 8.3\n")


def test_magic_logs_in_corner_order(benchmark, clock, tmp_path):
    magic_logs(clock, tmp_path)
    assert benchmark.magic_seconds(tmp_path) == pytest.approx([40.0, 42.0, 44.0], abs=1e-6)
    (tmp_path / "build" / "ss_100C_1v60" / "magic" / "magic.log").unlink()
    with pytest.raises(benchmark.BenchmarkError, match=r"ss_100C_1v60/magic/magic.log: no such file; run make extract"):
        benchmark.magic_seconds(tmp_path)


def test_cells_of_signoff_add_up(benchmark, clock, tmp_path):
    for cell, born in (("inv", 10.0), ("dfxtp", 11.0)):
        for tool in ("extract", "netgen"):
            clock.file(tmp_path / "cells" / cell / f"{tool}.log.cmd", born, born)
            clock.file(tmp_path / "cells" / cell / f"{tool}.log", born, born + (0.3 if tool == "extract" else 0.1))
        clock.file(tmp_path / "cells" / cell / "flat.log", born, born + 5.0)
    assert benchmark.cell_seconds(tmp_path, ["inv", "dfxtp"]) == pytest.approx(0.8, abs=1e-6)
    with pytest.raises(benchmark.BenchmarkError, match=r"cells/buf: no extraction log of buf; run signoff first"):
        benchmark.cell_seconds(tmp_path, ["inv", "buf"])


# estimate and its budget

@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize(("minutes", "over"), [(44.99, False), (45.0, True), (45.01, True)])
def test_estimate_at_the_budget(benchmark, reverse, minutes, over):
    parts = [benchmark.Part("big", 40 * 60.0, ""), benchmark.Part("small", (minutes - 40) * 60, "")]
    result = benchmark.Estimate(tuple(reversed(parts) if reverse else parts))
    assert result.total_minutes == pytest.approx(minutes, abs=1e-9)
    assert result.over_budget is over
# configuration and corners

LIMITS = """
[[corner]]
name = "tt"
[[corner]]
name = "ss"
[[corner]]
name = "ff"

[[spec]]
name = "a_delay"
figure = "a.delay_error_ratio"
max = 1

[[spec]]
name = "b_one"
figure = "b.one"
corners = ["ss"]
"""

MAIN = """
include = "limits.toml"

[[bench]]
name = "a"
[[bench]]
name = "b"

[[spec]]
name = "b_two"
figure = "b.two"
corners = ["ff", "ss"]

[[fault]]
name = "planted"
build = "true"
fails = "spec:b_two"
"""


def write_config(root: Path, main: str = MAIN, limits: str = LIMITS) -> Path:
    (root / "limits.toml").write_text(limits)
    path = root / "main.toml"
    path.write_text(main)
    return path


def test_runs_follow_the_rows_and_each_rows_corners(benchmark, tmp_path):
    # a_delay has no corners, so every [[corner]]; b_two names ff before ss, and ss came already from b_one
    config = benchmark.read_config(write_config(tmp_path), tmp_path)
    assert benchmark.run_order(config) == [("a", "tt"), ("a", "ss"), ("a", "ff"), ("b", "ss"), ("b", "ff")]
    without = benchmark.read_config(write_config(tmp_path, limits=LIMITS.split("[[spec]]\nname = \"b_one\"")[0]),
                                    tmp_path)
    assert benchmark.run_order(without) == [("a", "tt"), ("a", "ss"), ("a", "ff"), ("b", "ff"), ("b", "ss")]


def test_runs_of_one_row(benchmark, tmp_path):
    config = benchmark.read_config(write_config(tmp_path), tmp_path)
    rows = [row for row in config.specs if row.name == "b_two"]
    assert benchmark.run_order(config, rows) == [("b", "ff"), ("b", "ss")]


def test_row_of_a_figure_without_bench_runs_nothing(benchmark, tmp_path):
    path = write_config(tmp_path, MAIN + '\n[[spec]]\nname = "size"\nfigure = "cell.area_um2"\nmax = 3\n')
    config = benchmark.read_config(path, tmp_path)
    assert ("cell", "tt") not in benchmark.run_order(config)


@pytest.mark.parametrize("extra", ["samples = 8", "at = { temp = [0, 50] }"])
def test_row_that_runs_a_bench_more_than_once_a_corner_fails(benchmark, tmp_path, extra):
    path = write_config(tmp_path, MAIN.replace('corners = ["ff", "ss"]', f'corners = ["ff", "ss"]\n{extra}'))
    config = benchmark.read_config(path, tmp_path)
    with pytest.raises(benchmark.BenchmarkError, match=r"\[\[spec\]\] b_two: a row with (samples|at) runs its bench"):
        benchmark.run_order(config)


def test_row_at_unknown_corner_fails(benchmark, tmp_path):
    path = write_config(tmp_path, MAIN.replace('["ff", "ss"]', '["ff", "nokit"]'))
    config = benchmark.read_config(path, tmp_path)
    with pytest.raises(benchmark.BenchmarkError, match=r"\[\[spec\]\] b_two: corner 'nokit'"):
        benchmark.run_order(config)


def test_garbled_file_fails_naming_it(benchmark, tmp_path):
    path = write_config(tmp_path, limits=LIMITS + "\n[[spec]\nname = \n")
    with pytest.raises(benchmark.BenchmarkError, match=r"limits.toml: .*line"):
        benchmark.read_config(path, tmp_path)


def test_missing_included_file_fails_naming_it(benchmark, tmp_path):
    path = write_config(tmp_path, MAIN.replace("limits.toml", "gone.toml"))
    with pytest.raises(benchmark.BenchmarkError, match="gone.toml"):
        benchmark.read_config(path, tmp_path)


def test_fault_finds_the_bench_of_its_row(benchmark, tmp_path):
    config = benchmark.read_config(write_config(tmp_path), tmp_path)
    assert benchmark.resolve_faults(config) == [benchmark.Fault("planted", "b", "true", "b_two")]


def test_fault_planted_only_at_a_release_is_left_out(benchmark, tmp_path):
    path = write_config(tmp_path, MAIN + '\n[[fault]]\nname = "later"\nbuild = "true"\nfails = "spec:b_two"\n'
                                         'release = true\n')
    config = benchmark.read_config(path, tmp_path)
    assert [fault.name for fault in benchmark.resolve_faults(config)] == ["planted"]


def test_fault_on_unknown_row_fails(benchmark, tmp_path):
    config = benchmark.read_config(write_config(tmp_path, MAIN.replace("spec:b_two", "spec:b_three")), tmp_path)
    with pytest.raises(benchmark.BenchmarkError, match=r"\[\[fault\]\] planted: fails names row b_three"):
        benchmark.resolve_faults(config)


def test_fault_on_row_of_unknown_bench_fails(benchmark, tmp_path):
    path = write_config(tmp_path, MAIN.replace('name = "b"\n', 'name = "c"\n'))
    config = benchmark.read_config(path, tmp_path)
    with pytest.raises(benchmark.BenchmarkError, match=r"planted: row b_two holds a figure of b, which is no"):
        benchmark.resolve_faults(config)


def test_cells_of_the_benches(benchmark, tmp_path):
    path = write_config(tmp_path, MAIN.replace('name = "a"\n', 'name = "a"\ncell = ["inv", "buf"]\n')
                        .replace('name = "b"\n', 'name = "b"\ncell = ["buf", "dfxtp"]\n'))
    assert benchmark.cells_of(benchmark.read_config(path, tmp_path)) == ["inv", "buf", "dfxtp"]


# faults, from signoff's own run of each

def signoff_report(folder, **statuses):
    folder.mkdir(parents=True, exist_ok=True)
    items = [{"name": name, "status": status, "text": f"{name} {status}"} for name, status in statuses.items()]
    (folder / "report.json").write_text(json.dumps({"checks": {"faults": {"status": "pass", "items": items}}}))


def test_fault_from_its_folder_to_its_run_log(benchmark, clock, tmp_path):
    fault = benchmark.Fault("planted", "sense", "make spef", "sense_glitch")
    folder = clock.folder(tmp_path / "faults" / "planted", 100.0)
    clock.file(folder / "run.log", 104.0, 150.0)
    bench_folder = folder / "run" / "spec" / "sense" / "tt"
    clock.command(bench_folder, 110.0, 149.0)
    clock.job(bench_folder / "pins", 111.0, 111.0, 113.0)
    clock.job(bench_folder / "v_0" / "reduced", 114.0, 115.0, 140.0)
    record = benchmark.read_fault_run(tmp_path, fault, [("sense", "tt")])
    run = benchmark.to_run(record, {batch.folder: batch.end - batch.start for batch in record.batches})
    assert [phase.lead for phase in run.phases] == pytest.approx([11.0, 1.0], abs=1e-6)
    assert [phase.jobs for phase in run.phases] == [pytest.approx((2.0,), abs=1e-6), pytest.approx((25.0,), abs=1e-6)]
    assert run.closing == pytest.approx(10.0, abs=1e-6)


def test_fault_of_a_bench_without_ngspice(benchmark, clock, tmp_path):
    fault = benchmark.Fault("planted", "sense_rc", "make spef", "sense_coupling")
    folder = clock.folder(tmp_path / "faults" / "planted", 100.0)
    clock.file(folder / "run.log", 104.0, 108.5)
    clock.command(folder / "run" / "spec" / "sense_rc" / "tt", 106.0, 107.0)
    run = benchmark.to_run(benchmark.read_fault_run(tmp_path, fault, [("sense_rc", "tt")]), {})
    assert (run.phases, run.closing) == ((), pytest.approx(8.5, abs=1e-6))


def test_fault_never_run_by_signoff_fails(benchmark, clock, tmp_path):
    fault = benchmark.Fault("planted", "sense_rc", "make spef", "sense_coupling")
    with pytest.raises(benchmark.BenchmarkError, match=r"faults/planted/run.log: no run of fault planted; run signoff"):
        benchmark.read_fault_run(tmp_path, fault, [("sense_rc", "tt")])
    folder = clock.folder(tmp_path / "faults" / "planted", 100.0)
    clock.file(folder / "run.log", 104.0, 108.5)
    with pytest.raises(benchmark.BenchmarkError, match=r"run/spec/sense_rc/tt: no such folder; run signoff first"):
        benchmark.read_fault_run(tmp_path, fault, [("sense_rc", "tt")])


def test_fault_that_did_not_pass_is_not_counted(benchmark, tmp_path):
    signoff_report(tmp_path, planted="fail", other="pass")
    with pytest.raises(benchmark.BenchmarkError, match=r"fault planted did not pass in signoff's last run "
                                                       r"\(planted fail\), so its cost is not known"):
        benchmark.check_faults_passed(tmp_path, [benchmark.Fault("planted", "sense", "make spef")])


def test_fault_missing_from_the_report_fails(benchmark, tmp_path):
    signoff_report(tmp_path, other="pass")
    with pytest.raises(benchmark.BenchmarkError, match="signoff's last report has no fault planted"):
        benchmark.check_faults_passed(tmp_path, [benchmark.Fault("planted", "sense", "make spef")])


@pytest.mark.parametrize("text", [None, "{not json", '{"checks": {}}'])
def test_missing_or_garbled_report_fails(benchmark, tmp_path, text):
    if text is not None:
        (tmp_path / "report.json").write_text(text)
    with pytest.raises(benchmark.BenchmarkError, match=r"report.json: no fault items .*run signoff first"):
        benchmark.check_faults_passed(tmp_path, [benchmark.Fault("planted", "sense", "make spef")])


# the whole estimate from a made-up signoff run

ROOT_LIMITS = """
[[corner]]
name = "tt_025C_1v80"
[[corner]]
name = "ss_100C_1v60"

[[spec]]
name = "x_delay"
figure = "xt_dfxtp_1.delay_error_ratio"
max = 1
"""

ROOT_MAIN = """
include = "signoff/isocross.limits.toml"

[[bench]]
name = "xt_dfxtp_1"
cell = ["sky130_fd_sc_hd__inv_2"]
[[bench]]
name = "sense_rc"

[[spec]]
name = "rc_total"
figure = "sense_rc.total_vs_openrcx"
max = 2
corners = ["tt_025C_1v80"]

[[fault]]
name = "planted"
build = "true"
fails = "spec:rc_total"
"""


def signoff_tree(clock: Clock, root: Path) -> Path:
    (root / "signoff").mkdir(parents=True)
    (root / "signoff" / "isocross.limits.toml").write_text(ROOT_LIMITS)
    (root / "signoff" / "isocross.toml").write_text(ROOT_MAIN)
    magic_logs(clock, root)
    signoff = root / "build" / "signoff" / "isocross"
    signoff_report(signoff, planted="pass")
    clock.file(signoff / "cells" / "sky130_fd_sc_hd__inv_2" / "extract.log.cmd", 999.0, 999.0)
    clock.file(signoff / "cells" / "sky130_fd_sc_hd__inv_2" / "extract.log", 999.0, 999.5)

    typical = signoff / "spec" / "xt_dfxtp_1" / "tt_025C_1v80"
    clock.command(typical, 1000.0, 1030.0)
    clock.job(typical / "pins", 1001.0, 1001.0, 1003.0)
    clock.job(typical / "v_0" / "calibrate", 1004.0, 1004.0, 1008.0)
    clock.job(typical / "v_0" / "reduced", 1009.0, 1009.0, 1020.0)
    clock.job(typical / "v_0" / "full", 1009.0, 1009.0, 1015.0)
    slow = signoff / "spec" / "xt_dfxtp_1" / "ss_100C_1v60"
    clock.command(slow, 1000.0, 1012.0)
    clock.job(slow / "pins", 1001.0, 1001.0, 1002.0)
    clock.job(slow / "v_0" / "calibrate", 1002.5, 1002.5, 1004.0)
    clock.job(slow / "v_0" / "reduced", 1005.0, 1005.0, 1010.0)
    clock.command(signoff / "spec" / "sense_rc" / "tt_025C_1v80", 1000.0, 1001.0)

    fault = clock.folder(signoff / "faults" / "planted", 1040.0)
    clock.file(fault / "run.log", 1044.0, 1050.0)
    clock.command(fault / "run" / "spec" / "sense_rc" / "tt_025C_1v80", 1045.0, 1049.0)
    return signoff


def estimate_args(root: Path, *stages: str) -> list[str]:
    return ["--from-signoff", "--root", str(root), "--cores", "8", *(f"--stage={stage}" for stage in stages)]


def printed(text: str) -> dict[str, float]:
    values = {}
    for line in text.splitlines():
        name, equals, rest = line.partition(" = ")
        if equals and " " not in name:
            values[name] = float(rest.split()[0])
    return values


def test_estimate_from_signoff_runs(benchmark, clock, tmp_path, capsys):
    # on two slots: tt's pins 1-3, ss's pins 1-2, ss's calibration 2.5-4, tt's 4-8, ss's trial 5-10, tt's trials
    # 9-15 and 10-21, so tt ends at 31; sense_rc follows ss at 12 and ends at 13. Magic of 40, 42 and 44 s takes
    # 84 s on two cores, against 44 on eight.
    signoff_tree(clock, tmp_path)
    assert benchmark.main(estimate_args(tmp_path, *STAGES)) == 0
    values = printed(capsys.readouterr().out)
    assert values["stage_extract_2core_min"] == pytest.approx(90 / 60, abs=0.005)
    assert values["signoff_spec_2core_min"] == pytest.approx(31 / 60, abs=0.005)
    assert values["signoff_faults_2core_min"] == pytest.approx(10 / 60, abs=0.005)
    assert values["signoff_cells_min"] == pytest.approx(0.5 / 60, abs=0.005)
    assert values["ci_estimate_2core_min"] == pytest.approx(401.5 / 60, abs=0.02)
    assert values["ci_projection_6cell_2core_min"] > values["ci_estimate_2core_min"]


def test_estimate_at_the_budget_fails_the_run(benchmark, clock, tmp_path, capsys):
    signoff_tree(clock, tmp_path)
    stages = [stage for stage in STAGES if not stage.startswith("test=")] + ["test=2700"]
    assert benchmark.main(estimate_args(tmp_path, *stages)) == 1
    assert "the estimate reaches 45 minutes" in capsys.readouterr().out


def test_estimate_without_a_bench_run_fails(benchmark, clock, tmp_path, capsys):
    signoff = signoff_tree(clock, tmp_path)
    shutil.rmtree(signoff / "spec" / "xt_dfxtp_1" / "ss_100C_1v60")
    assert benchmark.main(estimate_args(tmp_path, *STAGES)) == 2
    assert "spec/xt_dfxtp_1/ss_100C_1v60: no such folder; run signoff first" in capsys.readouterr().err


@pytest.mark.parametrize(("argv", "error"), [
    (["--from-signoff", "--stage=install=1"], "--cores is None"),
    (["--stage=install=1"], "--stage, --cores and --root go with --from-signoff"),
    (["--from-signoff", "--cores", "8", "--signoff", "-1"], "--signoff -1.0 is not a time"),
])
def test_wrong_options_fail(benchmark, capsys, argv, error):
    assert benchmark.main(argv) == 2
    assert error in capsys.readouterr().err
