import importlib.util
import os
import re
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


@pytest.fixture
def born(benchmark, monkeypatch):
    """Made-up birth times by path, in place of the ones stat reads."""
    made = {}
    monkeypatch.setattr(benchmark, "birth_times", lambda paths: {path: made[path] for path in paths})
    return made


def batch(born: dict, folder: Path, deck_time: float, start: float, end: float | None, trials: int) -> None:
    folder.mkdir(parents=True)
    deck = folder / "deck.sp"
    lines = ["* cluster deck", ".control"]
    for index in range(trials):
        lines += [f"alterparam t{index}=1", "reset", "tran 1e-12 4e-09", f"write t{index}.raw v(a)", "destroy all"]
    lines += ["  tran 1 2", ".endc", ".end"]
    deck.write_text("\n".join(lines) + "\n")
    os.utime(deck, (deck_time, deck_time))
    if end is not None:
        log = folder / "deck.log"
        log.write_text("done\n")
        os.utime(log, (end, end))
        born[log] = start


def fake_ngspice(tmp_path: Path, monkeypatch, body: str) -> None:
    tools = tmp_path / "tools"
    tools.mkdir()
    script = tools / "ngspice"
    script.write_text(f"#!/bin/sh\n{body}\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")


def load_deck(folder: Path, include: str = "header.spice") -> Path:
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text("r9 b 0 1k\n")
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    deck = folder / "deck.sp"
    deck.write_text(f"* load deck\n.include {include}\nr1 a 0 1k\n.control\ntran 1n 10n\nwrite t0.raw v(a)\n"
                    f".endc\n.end\n")
    return deck


def kept_folder(message: str) -> Path:
    return Path(re.match(r"(\S+)/deck.log:", message).group(1))


# batches of a bench folder

def test_counts_of_batch_tree(benchmark, born, tmp_path):
    batch(born, tmp_path / "pins", 1000.0, 1000.0, 1002.0, 1)
    batch(born, tmp_path / "v_0" / "calibrate", 1003.0, 1003.5, 1006.0, 6)
    batch(born, tmp_path / "v_0" / "reduced", 1007.0, 1007.0, 1020.0, 3)
    batch(born, tmp_path / "v_0" / "full", 1007.0, 1008.0, 1012.5, 2)
    (tmp_path / "v_0" / "reduced" / "figures.csv").write_bytes(b"x" * 100)

    batches = benchmark.read_batches(tmp_path)
    assert [(batch.folder.relative_to(tmp_path).as_posix(), batch.runs) for batch in batches] == [
        ("pins", 1), ("v_0/calibrate", 6), ("v_0/full", 2), ("v_0/reduced", 3)]
    assert [batch.seconds for batch in batches] == pytest.approx([2.0, 2.5, 4.5, 13.0], abs=1e-6)
    victims = benchmark.victims_of(tmp_path, batches, cell=True)
    assert {tag: sorted(models) for tag, models in victims.items()} == {"v_0": ["full", "reduced"]}
    disk = sum(path.stat().st_size for path in tmp_path.rglob("*") if path.is_file())
    assert benchmark.disk_use(tmp_path) == disk


def test_seconds_per_trial_with_a_given_load(benchmark, born, tmp_path):
    # a load of 1 s: reduced (13 - 1 + 7 - 1) / (4 + 2) = 3 s, full (9 - 1 + 5 - 1) / (2 + 1) = 4 s
    batch(born, tmp_path / "v_0" / "reduced", 1000.0, 1000.0, 1013.0, 4)
    batch(born, tmp_path / "v_1" / "reduced", 1000.0, 1000.0, 1007.0, 2)
    batch(born, tmp_path / "v_0" / "full", 1000.0, 1000.0, 1009.0, 2)
    batch(born, tmp_path / "v_1" / "full", 1000.0, 1000.0, 1005.0, 1)
    batches = benchmark.read_batches(tmp_path)
    victims = benchmark.victims_of(tmp_path, batches, cell=True)
    figures = benchmark.figures_of("x", batches, victims, 1.0, 0, None)
    assert (figures.processes, figures.runs) == (4, 9)
    assert figures.per_trial == pytest.approx({"reduced": 3.0, "full": 4.0}, abs=1e-6)
    assert figures.victims["v_0"] == pytest.approx({"reduced": 3.0, "full": 4.0}, abs=1e-6)
    assert figures.victims["v_1"] == pytest.approx({"reduced": 3.0, "full": 4.0}, abs=1e-6)


@pytest.mark.parametrize(("reduced", "full", "ratio"), [
    ((11.0, 5), (9.0, 2), "2.000"),  # full 8 / 2 = 4 s against reduced 10 / 5 = 2 s
    ((9.0, 2), (11.0, 5), "0.500"),
])
def test_full_over_reduced(benchmark, born, tmp_path, capsys, reduced, full, ratio):
    batch(born, tmp_path / "v[3]" / "reduced", 1000.0, 1000.0, 1000.0 + reduced[0], reduced[1])
    batch(born, tmp_path / "v[3]" / "full", 1000.0, 1000.0, 1000.0 + full[0], full[1])
    batches = benchmark.read_batches(tmp_path)
    figures = benchmark.figures_of("x", batches, benchmark.victims_of(tmp_path, batches, cell=True), 1.0, 0, 4.0)
    benchmark.print_report("title", [figures], {"tt_025C_1v80": 40.0})
    out = capsys.readouterr().out
    assert f"x.v[3].full_over_reduced = {ratio}\n" in out
    assert "magic.tt_025C_1v80_s = 40.000\n" in out


def test_deck_without_log_fails(benchmark, born, tmp_path):
    batch(born, tmp_path / "good", 1000.0, 1000.0, 1001.0, 1)
    batch(born, tmp_path / "crashed", 1000.0, 1000.0, None, 1)
    with pytest.raises(benchmark.BenchmarkError, match=r"crashed: deck.sp has no deck.log beside it"):
        benchmark.read_batches(tmp_path)


@pytest.mark.parametrize(("start", "end", "error"), [
    (1000.0, 999.0, r"stale: deck.log is older than deck.sp"),
    (999.0, 1001.0, r"stale: deck.log was made before deck.sp was written, so it is another run's"),
])
def test_garbled_log_fails(benchmark, born, tmp_path, start, end, error):
    batch(born, tmp_path / "good", 1000.0, 1000.0, 1001.0, 1)
    batch(born, tmp_path / "stale", 1000.0, start, end, 1)
    with pytest.raises(benchmark.BenchmarkError, match=error):
        benchmark.read_batches(tmp_path)


def test_folder_without_deck_fails(benchmark, tmp_path):
    (tmp_path / "header.spice").write_text("* header\n")
    with pytest.raises(benchmark.BenchmarkError, match=r"no batch folder holds a deck.sp"):
        benchmark.measure_bench("x", tmp_path, simulates=True, cell=True, wall=None)


def test_deck_without_tran_line_fails(benchmark, born, tmp_path):
    batch(born, tmp_path / "v_0" / "reduced", 1000.0, 1000.0, 1001.0, 0)
    with pytest.raises(benchmark.BenchmarkError, match=r"v_0/reduced/deck.sp: no tran line"):
        benchmark.read_batches(tmp_path)


def test_victim_of_a_cell_bench_without_full_fails(benchmark, born, tmp_path):
    batch(born, tmp_path / "v_0" / "reduced", 1000.0, 1000.0, 1003.0, 1)
    batch(born, tmp_path / "v_0" / "full", 1000.0, 1000.0, 1003.0, 1)
    batch(born, tmp_path / "v_1" / "reduced", 1000.0, 1000.0, 1003.0, 1)
    batches = benchmark.read_batches(tmp_path)
    with pytest.raises(benchmark.BenchmarkError, match=r"v_1/full: no deck.sp, so victim v_1 has no full trials"):
        benchmark.victims_of(tmp_path, batches, cell=True)
    assert sorted(benchmark.victims_of(tmp_path, batches, cell=False)["v_1"]) == ["reduced"]


@pytest.mark.parametrize("seconds", [0.8, 1.0])
def test_trial_time_of_zero_or_less_fails(benchmark, tmp_path, seconds):
    run = benchmark.Batch(tmp_path / "v_0" / "full", 3, 1000.0, 1000.0 + seconds)
    with pytest.raises(benchmark.BenchmarkError, match=rf"v_0/full: ran {seconds:.3f} s, no longer than the model "
                                                       r"load of 1.000 s"):
        benchmark.seconds_per_trial([run], 1.0)


# a bench that starts no ngspice

def test_bench_without_ngspice_is_listed_with_its_wall_time(benchmark, tmp_path):
    (tmp_path / "header.spice").write_bytes(b"y" * 40)
    figures = benchmark.measure_bench("sense_rc", tmp_path, simulates=False, cell=False, wall=1.5)
    assert (figures.processes, figures.runs, figures.disk_bytes, figures.wall) == (0, 0, 40, 1.5)
    assert (figures.load, figures.per_trial, figures.victims) == (None, {}, {})


def test_bench_without_ngspice_that_left_a_deck_fails(benchmark, born, tmp_path):
    batch(born, tmp_path / "v_0" / "reduced", 1000.0, 1000.0, 1001.0, 1)
    with pytest.raises(benchmark.BenchmarkError, match=r"v_0/reduced: a deck.sp under a bench that starts no"):
        benchmark.measure_bench("sense_rc", tmp_path, simulates=False, cell=False, wall=1.0)


# model load

def test_load_run_replaces_the_control_block(benchmark, tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, 'grep -qx quit deck.sp && ! grep -q tran deck.sp && test -f .spiceinit && '
                                        'test "$OMP_NUM_THREADS" = 1 && grep -q "^.include /" deck.sp && sleep 0.2')
    assert 0.2 <= benchmark.load_seconds(load_deck(tmp_path / "v_0" / "reduced")) < 10


def test_missing_include_of_the_load_deck_fails(benchmark, tmp_path):
    deck = load_deck(tmp_path / "v_0" / "reduced", include="gone.spice")
    with pytest.raises(benchmark.BenchmarkError, match=r"v_0/reduced/deck.sp: includes \S+/v_0/reduced/gone.spice, "
                                                       r"which is missing"):
        benchmark.load_seconds(deck)


@pytest.mark.parametrize(("body", "error"), [
    ("echo 'ngspice stopped'; exit 1", "ngspice exited with code 1"),
    ("echo 'Error: unknown subckt: x1'", "ngspice reported an error"),
])
def test_failing_load_run_fails(benchmark, tmp_path, monkeypatch, body, error):
    fake_ngspice(tmp_path, monkeypatch, body)
    with pytest.raises(benchmark.BenchmarkError, match=rf"deck.log: {error} on the load deck of \S+/deck.sp") as raised:
        benchmark.load_seconds(load_deck(tmp_path / "v_0" / "reduced"))
    folder = kept_folder(str(raised.value))
    assert (folder / "deck.log").is_file()
    shutil.rmtree(folder)


@pytest.mark.slow
def test_load_of_a_real_deck(benchmark, tmp_path):
    folder = tmp_path / "v_0" / "reduced"
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    deck = folder / "deck.sp"
    deck.write_text("* one resistor\nr1 a 0 1k\n.control\ntran 1n 10n\n.endc\n.end\n")
    assert 0 < benchmark.load_seconds(deck) < 30


# signoff's folders

def test_missing_signoff_folder_fails(benchmark, tmp_path):
    with pytest.raises(benchmark.BenchmarkError, match=r"build/signoff/isocross/spec/x/tt_025C_1v80: no such folder; "
                                                       r"run signoff first"):
        benchmark.from_signoff(tmp_path, ["x"], set(), set())


def command_logs(born: dict, spec: Path, **seconds: float) -> None:
    for name, value in seconds.items():
        log = spec / name / "tt_025C_1v80" / "command.log"
        log.parent.mkdir(parents=True)
        log.write_text("figure = 1\n")
        os.utime(log, (1000.0 + value, 1000.0 + value))
        born[log] = 1000.0


def test_signoff_run_is_measured(benchmark, born, tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "exit 0")
    spec = tmp_path / "root" / "build" / "signoff" / "isocross" / "spec"
    command_logs(born, spec, x=30.0, quiet=0.8)
    typical = spec / "x" / "tt_025C_1v80"
    batch(born, typical / "pins", 1001.0, 1001.0, 1002.0, 1)
    batch(born, typical / "v_0" / "reduced", 1003.0, 1003.0, 1013.0, 4)
    batch(born, typical / "v_0" / "full", 1003.0, 1003.0, 1011.0, 2)
    (typical / "v_0" / "reduced" / ".spiceinit").write_text("set num_threads=1\n")

    x, quiet = benchmark.from_signoff(tmp_path / "root", ["x", "quiet"], {"x"}, {"quiet"})
    assert (x.processes, x.runs, x.wall, quiet.wall) == (3, 7, pytest.approx(30.0, abs=1e-6),
                                                         pytest.approx(0.8, abs=1e-6))
    assert 0 < x.load < 2
    assert x.per_trial["reduced"] == pytest.approx((10.0 - x.load) / 4, abs=1e-6)
    assert x.per_trial["full"] == pytest.approx((8.0 - x.load) / 2, abs=1e-6)


def test_batch_after_the_command_fails(benchmark, born, tmp_path):
    # the command.log of a bench that is still running was last written before its batches
    spec = tmp_path / "build" / "signoff" / "isocross" / "spec"
    command_logs(born, spec, x=0.0)
    batch(born, spec / "x" / "tt_025C_1v80" / "v_0" / "reduced", 1001.0, 1001.0, 1013.0, 4)
    with pytest.raises(benchmark.BenchmarkError, match=r"x/tt_025C_1v80/v_0/reduced: ran outside the bench's "
                                                       r"command.log, so the bench is still running"):
        benchmark.from_signoff(tmp_path, ["x"], {"x"}, set())


def test_root_without_from_signoff_fails(benchmark, capsys):
    assert benchmark.main(["--root", "/nowhere"]) == 2
    assert "benchmark: --root goes with --from-signoff" in capsys.readouterr().err


# file times

def test_birth_times_of_new_files(benchmark, tmp_path):
    paths = [tmp_path / "first", tmp_path / "second"]
    before = time.time()
    for path in paths:
        path.write_text("x")
    births = benchmark.birth_times(paths)
    assert set(births) == set(paths)
    assert all(before - 1 <= value <= time.time() + 1 for value in births.values())


def test_birth_time_of_a_missing_file_fails(benchmark, tmp_path):
    with pytest.raises(benchmark.BenchmarkError, match=r"stat: .*gone"):
        benchmark.birth_times([tmp_path / "gone"])


def test_magic_logs_in_corner_order(benchmark, born, tmp_path):
    corners = ("tt_025C_1v80", "ss_100C_1v60", "ff_n40C_1v95")
    for corner, seconds in zip(corners, (40.0, 42.0, 44.0)):
        log = tmp_path / corner / "magic" / "magic.log"
        log.parent.mkdir(parents=True)
        log.write_text("Magic 8.3\n")
        os.utime(log, (100.0 + seconds, 100.0 + seconds))
        born[log] = 100.0
    magic = benchmark.magic_seconds(tmp_path, corners)
    assert list(magic) == list(corners)
    assert list(magic.values()) == pytest.approx([40.0, 42.0, 44.0], abs=1e-6)
    (tmp_path / "ss_100C_1v60" / "magic" / "magic.log").unlink()
    with pytest.raises(benchmark.BenchmarkError, match=r"ss_100C_1v60/magic/magic.log: no such file; run make extract"):
        benchmark.magic_seconds(tmp_path, corners)
