import importlib.util
import json
import math
import os
import sys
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


def command_run(folder: Path, seconds: float | None) -> None:
    folder.mkdir(parents=True)
    (folder / "command.log.cmd").write_text("cd /root && bash -e -o pipefail -c 'isocross bench sense_rc'\n")
    os.utime(folder / "command.log.cmd", ns=(10**18, 10**18))
    if seconds is not None:
        (folder / "command.log").write_text("resistance_vs_openrcx = 0.775\n")
        stamp = 10**18 + int(seconds * 1e9)
        os.utime(folder / "command.log", ns=(stamp, stamp))


@pytest.mark.parametrize(("seconds", "error"), [(2.5, None), (-1.0, "command.log is older"),
                                                (None, "no command.log$")])
def test_command_seconds(benchmark, tmp_path, seconds, error):
    command_run(tmp_path / "run", seconds)
    if error:
        with pytest.raises(benchmark.BenchmarkError, match=error):
            benchmark.command_seconds(tmp_path / "run")
    else:
        assert benchmark.command_seconds(tmp_path / "run") == pytest.approx(seconds, abs=1e-6)


def test_fault_of_a_bench_without_ngspice_is_counted_at_its_command(benchmark, tmp_path):
    fault = benchmark.Fault("planted", "sense_rc", "make spef")
    signoff_report(tmp_path, planted="pass")
    command_run(benchmark.fault_folder(tmp_path, fault), 0.8)
    assert benchmark.fault_core_seconds(tmp_path, [fault]) == {"planted": pytest.approx(0.8, abs=1e-6)}


# builds run through bash, as signoff runs them

def test_build_of_two_commands(benchmark, tmp_path):
    assert benchmark.time_build("touch first && touch second", tmp_path) >= 0
    assert (tmp_path / "first").is_file() and (tmp_path / "second").is_file()


def test_build_whose_second_command_fails(benchmark, tmp_path):
    with pytest.raises(benchmark.BenchmarkError, match=r"build 'true && echo broken && false' exited with code 1:"
                                                       r"\nbroken"):
        benchmark.time_build("true && echo broken && false", tmp_path)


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


def test_row_without_corners_runs_everywhere_and_rows_add_up(benchmark, tmp_path):
    config = benchmark.read_config(write_config(tmp_path), tmp_path)
    assert benchmark.bench_corners(config) == {"a": ["tt", "ss", "ff"], "b": ["ss", "ff"]}


def test_bench_without_row_fails(benchmark, tmp_path):
    path = write_config(tmp_path, MAIN + '\n[[bench]]\nname = "orphan"\n')
    config = benchmark.read_config(path, tmp_path)
    with pytest.raises(benchmark.BenchmarkError, match=r"main.toml: \[\[bench\]\] orphan: no \[\[spec\]\] row"):
        benchmark.bench_corners(config)


def test_row_at_unknown_corner_fails(benchmark, tmp_path):
    path = write_config(tmp_path, MAIN.replace('["ff", "ss"]', '["ff", "nokit"]'))
    config = benchmark.read_config(path, tmp_path)
    with pytest.raises(benchmark.BenchmarkError, match=r"\[\[spec\]\] b_two: corner 'nokit'"):
        benchmark.bench_corners(config)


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
    assert benchmark.resolve_faults(config) == [benchmark.Fault("planted", "b", "true")]


def test_fault_on_unknown_row_fails(benchmark, tmp_path):
    config = benchmark.read_config(write_config(tmp_path, MAIN.replace("spec:b_two", "spec:b_three")), tmp_path)
    with pytest.raises(benchmark.BenchmarkError, match=r"\[\[fault\]\] planted: fails names row b_three"):
        benchmark.resolve_faults(config)


def test_fault_on_row_of_unknown_bench_fails(benchmark, tmp_path):
    path = write_config(tmp_path, MAIN.replace('name = "b"\n', 'name = "c"\n'))
    config = benchmark.read_config(path, tmp_path)
    with pytest.raises(benchmark.BenchmarkError, match=r"planted: row b_two holds a figure of b, which is no"):
        benchmark.resolve_faults(config)


# estimate on two cores

@pytest.mark.parametrize("order", [("wide", "narrow"), ("narrow", "wide")])
@pytest.mark.parametrize(("own_seconds", "total", "over"), [(234.0, 44.9, False), (246.0, 45.1, True)])
def test_estimate_at_the_budget(benchmark, order, own_seconds, total, over):
    # three corners share the two cores (1200 core-s each, 30 min); one corner runs alone (300 s, 5 min)
    core_seconds = {"wide": 1200.0, "narrow": 300.0}
    corners = {"wide": ["tt", "ss", "ff"], "narrow": ["tt"]}
    fault = benchmark.Fault("planted", "narrow", "make spef")
    result = benchmark.estimate({name: core_seconds[name] for name in order}, {name: corners[name] for name in order},
                                [fault], {"planted": 300.0}, {"make spef": 60.0}, own_seconds, None)

    parts = dict(result.parts)
    assert parts["bench_wide_2core_min"] == pytest.approx(30.0, abs=1e-9)
    assert parts["bench_narrow_2core_min"] == pytest.approx(5.0, abs=1e-9)
    assert parts["fault_planted_min"] == pytest.approx(6.0, abs=1e-9)
    assert "before_signoff_min" not in parts
    assert result.total_minutes == pytest.approx(total, abs=1e-9)
    assert result.over_budget is over
    assert not result.before_known


def test_estimate_adds_time_before_signoff(benchmark):
    result = benchmark.estimate({"a": 60.0}, {"a": ["tt", "ss"]}, [], {}, {}, 60.0, 600.0)
    assert dict(result.parts)["before_signoff_min"] == pytest.approx(10.0, abs=1e-9)
    assert result.total_minutes == pytest.approx(12.0, abs=1e-9)
    assert result.before_known


def test_estimate_without_measured_bench_fails(benchmark):
    with pytest.raises(benchmark.BenchmarkError, match="bench b has no measured core-seconds"):
        benchmark.estimate({"a": 60.0}, {"a": ["tt"], "b": ["tt"]}, [], {}, {}, 60.0, None)


# faults are counted at the cost of their own runs, not of the healthy bench

def test_fault_counted_at_its_own_run(benchmark):
    faults = [benchmark.Fault("slow", "a", "make spef"), benchmark.Fault("quick", "a", "make spef")]
    result = benchmark.estimate({"a": 60.0}, {"a": ["tt"]}, faults, {"slow": 600.0, "quick": 30.0},
                                {"make spef": 6.0}, 0.0, None)
    parts = dict(result.parts)
    assert parts["fault_slow_min"] == pytest.approx(10.1, abs=1e-9)
    assert parts["fault_quick_min"] == pytest.approx(0.6, abs=1e-9)


def test_fault_without_its_run_fails(benchmark):
    with pytest.raises(benchmark.BenchmarkError, match="fault quick: its bench has no measured core-seconds"):
        benchmark.estimate({"a": 60.0}, {"a": ["tt"]}, [benchmark.Fault("quick", "a", "make spef")], {},
                           {"make spef": 6.0}, 0.0, None)


def signoff_report(folder, **statuses):
    items = [{"name": name, "status": status, "text": f"{name} {status}"} for name, status in statuses.items()]
    (folder / "report.json").write_text(json.dumps({"checks": {"faults": {"status": "pass", "items": items}}}))


def test_fault_folder_is_read_from_signoff_runs(benchmark, tmp_path):
    fault = benchmark.Fault("planted", "sense", "make spef")
    signoff_report(tmp_path, planted="pass")
    batch = benchmark.fault_folder(tmp_path, fault) / "v_0" / "reduced"
    batch.mkdir(parents=True)
    (batch / "deck.sp").write_text("* deck\ntran 1e-11 1e-9\n")
    (batch / "deck.log").write_text("done\n")
    os.utime(batch / "deck.sp", ns=(10**18, 10**18))
    os.utime(batch / "deck.log", ns=(10**18 + 7 * 10**9, 10**18 + 7 * 10**9))
    assert benchmark.fault_core_seconds(tmp_path, [fault]) == {"planted": pytest.approx(7.0, abs=1e-9)}


def test_fault_never_run_by_signoff_fails(benchmark, tmp_path):
    fault = benchmark.Fault("planted", "sense", "make spef")
    signoff_report(tmp_path, planted="pass")
    with pytest.raises(benchmark.BenchmarkError, match=r"faults/planted/run/spec/sense/tt_025C_1v80: no run of "
                                                       r"fault planted; run signoff first"):
        benchmark.fault_core_seconds(tmp_path, [fault])


def test_fault_that_did_not_pass_is_not_counted(benchmark, tmp_path):
    signoff_report(tmp_path, planted="fail", other="pass")
    with pytest.raises(benchmark.BenchmarkError, match=r"fault planted did not pass in signoff's last run "
                                                       r"\(planted fail\), so its cost is not known"):
        benchmark.fault_core_seconds(tmp_path, [benchmark.Fault("planted", "sense", "make spef")])


def test_fault_missing_from_the_report_fails(benchmark, tmp_path):
    signoff_report(tmp_path, other="pass")
    with pytest.raises(benchmark.BenchmarkError, match="signoff's last report has no fault planted"):
        benchmark.fault_core_seconds(tmp_path, [benchmark.Fault("planted", "sense", "make spef")])


@pytest.mark.parametrize("text", [None, "{not json", '{"checks": {}}'])
def test_missing_or_garbled_report_fails(benchmark, tmp_path, text):
    if text is not None:
        (tmp_path / "report.json").write_text(text)
    with pytest.raises(benchmark.BenchmarkError, match=r"report.json: no fault items .*run signoff first"):
        benchmark.fault_core_seconds(tmp_path, [benchmark.Fault("planted", "sense", "make spef")])
