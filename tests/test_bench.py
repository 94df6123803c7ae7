import threading
from types import SimpleNamespace

import pytest

from isocross import bench, kit, measure
from isocross.analyses import AnalysisError, Quiet, TrialFigures
from isocross.bench import Point
from isocross.measure import MeasureSetupError, Setting
from isocross.rc import Pin
from isocross.sta import Stage, StageTiming

PS = 1e-12


# greatest point

@pytest.mark.parametrize("values, where", [([1.0, 3.0, 2.0], "b"), ([2.0, 3.0, 1.0], "b"), ([0.5, -1.0], "a"),
                                           ([-1.0, 0.5], "b")])
def test_greatest(values, where):
    points = [Point(value, name) for value, name in zip(values, "abc")]
    assert bench.greatest(points, "error") == Point(max(values), where)


def test_greatest_of_equal_values_is_the_first():
    assert bench.greatest([Point(2.0, "a"), Point(2.0, "b"), Point(1.0, "c")], "error").where == "a"


def test_greatest_of_nothing():
    with pytest.raises(AnalysisError, match="no kit error to take the greatest of"):
        bench.greatest([], "kit error")


# points of the unseen trials

def figures(name, family, delay_ps, pushout_ps):
    return TrialFigures(name, family, {edge: value * PS for edge, value in zip(("rise", "fall"), delay_ps)},
                        {edge: value * PS for edge, value in zip(("rise", "fall"), pushout_ps)})


def victim_result(label, reduced, full, monte_carlo=None):
    return SimpleNamespace(victim=SimpleNamespace(label=label), unseen_reduced=reduced, unseen_full=full,
                           monte_carlo=monte_carlo or {})


def unseen_result():
    reduced = {"slowdown": [figures("t0", "slowdown", (105.0, 98.0), (12.0, 7.0)),
                            figures("t1", "slowdown", (100.0, 60.0), (30.0, 9.5))],
               "speedup": [figures("t2", "speedup", (97.0, 30.0), (-11.0, -41.0))]}
    full = {"slowdown": [figures("t0", "slowdown", (100.0, 100.0), (10.0, 10.0)),
                         figures("t1", "slowdown", (100.0, 63.0), (31.0, 10.0))],
            "speedup": [figures("t8", "speedup", (100.0, 33.0), (-10.0, -40.0))]}
    return victim_result("v[0] dfxtp_1:CLK", reduced, full)


def test_unseen_points():
    delays, pushouts = bench.unseen_points([unseen_result()])
    where = [f"v[0] dfxtp_1:CLK {family} unseen trial {index} victim {edge}"
             for family, index in (("slowdown", 0), ("slowdown", 1), ("speedup", 0)) for edge in ("rise", "fall")]
    assert [point.where for point in delays] == [point.where for point in pushouts] == where

    # bounds: 5 ps at 100 ps, 3.15 ps at 63 ps, 2 ps below 40 ps
    assert [point.value for point in delays] == pytest.approx([1.0, 0.4, 0.0, 3 / 3.15, 0.6, 1.5],
                                                              rel=1e-9, abs=1e-12)
    assert [point.value for point in pushouts] == pytest.approx([1.0, 1.5, 0.5, 0.25, 0.5, 0.5],
                                                                rel=1e-9, abs=1e-12)


@pytest.mark.parametrize("family", ["slowdown", "speedup"])
def test_unseen_points_unequal_counts(family):
    result = unseen_result()
    result.unseen_full[family] = result.unseen_full[family] + [figures("t9", family, (1.0, 1.0), (1.0, 1.0))]
    with pytest.raises(AnalysisError, match=f"v\\[0\\] dfxtp_1:CLK {family}: \\d reduced and \\d full unseen"):
        bench.unseen_points([result])


def test_unseen_points_none():
    result = unseen_result()
    result.unseen_reduced["speedup"] = []
    result.unseen_full["speedup"] = []
    with pytest.raises(AnalysisError, match="speedup: 0 reduced and 0 full unseen trials"):
        bench.unseen_points([result])


# worst push-outs

def test_worst_pushouts_take_the_monte_carlo_trials():
    result = unseen_result()
    result.monte_carlo = {"slowdown": [figures("t0", "slowdown", (0, 0), (4.0, 9.0)),
                                       figures("t1", "slowdown", (0, 0), (6.0, 2.0))],
                          "speedup": [figures("t0", "speedup", (0, 0), (-3.0, -1.0)),
                                      figures("t1", "speedup", (0, 0), (-2.0, -5.0))]}
    worst = bench.worst_pushouts(result)
    assert worst == {("slowdown", "rise"): 6.0 * PS, ("slowdown", "fall"): 9.0 * PS,
                     ("speedup", "rise"): -3.0 * PS, ("speedup", "fall"): -5.0 * PS}


def test_worst_pushouts_without_monte_carlo_take_the_unseen_reduced():
    worst = bench.worst_pushouts(unseen_result())
    assert worst == {("slowdown", "rise"): 30.0 * PS, ("slowdown", "fall"): 9.5 * PS,
                     ("speedup", "rise"): -11.0 * PS, ("speedup", "fall"): -41.0 * PS}


# kit points

def timing(sink, pin, edge, delay_ps, slew_ps):
    stage = Stage("vdrv[0].u", "A", "Y", sink, pin, 100 * PS)
    return StageTiming(stage, edge, "fall" if edge == "rise" else "rise", 0.0, 0.0, delay_ps * PS, 0.0,
                       slew_ps * PS, 0.0, 0.0)


def kit_result(label, instance, pin, delay_ps, slew_ps):
    quiet = Quiet({}, {edge: value * PS for edge, value in zip(("rise", "fall"), delay_ps)},
                  {edge: value * PS for edge, value in zip(("rise", "fall"), slew_ps)})
    return SimpleNamespace(victim=SimpleNamespace(label=label, sink=Pin(instance, pin)), quiet_reduced=quiet)


def kit_timings():
    return [timing("rx[0].dfxtp", "CLK", "fall", 100.0, 60.0),
            timing("rx[0].dfxtp", "D", "rise", 1.0, 1.0),
            timing("rx[0].dfxtp", "CLK", "rise", 100.0, 50.0),
            timing("rx[0].dfxtp", "D", "fall", 200.0, 40.0)]


def test_kit_points():
    results = [kit_result("v[0] dfxtp_1:CLK", "rx[0].dfxtp", "CLK", (110.0, 95.0), (60.0, 48.0)),
               kit_result("v[1] dfxtp_1:D", "rx[0].dfxtp", "D", (1.5, 150.0), (1.0, 50.0))]
    points = bench.kit_points(results, kit_timings())
    assert [point.where for point in points] == [
        "v[0] dfxtp_1:CLK stage delay rise", "v[0] dfxtp_1:CLK sink slew rise",
        "v[0] dfxtp_1:CLK stage delay fall", "v[0] dfxtp_1:CLK sink slew fall",
        "v[1] dfxtp_1:D stage delay rise", "v[1] dfxtp_1:D sink slew rise",
        "v[1] dfxtp_1:D stage delay fall", "v[1] dfxtp_1:D sink slew fall"]
    assert [point.value for point in points] == pytest.approx([10.0, 20.0, 5.0, 20.0, 50.0, 0.0, 25.0, 25.0],
                                                              rel=1e-9, abs=1e-9)


def test_kit_points_missing_edge():
    results = [kit_result("v[0] dfxtp_1:CLK", "rx[0].dfxtp", "CLK", (110.0, 95.0), (60.0, 48.0))]
    timings = [t for t in kit_timings() if (t.stage.sink_pin, t.sink_edge) != ("CLK", "fall")]
    with pytest.raises(AnalysisError, match=r"OpenSTA gave no fall stage for v\[0\] dfxtp_1:CLK"):
        bench.kit_points(results, timings)


# setting under signoff

@pytest.fixture
def signoff(monkeypatch, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* models\n")
    values = {"SIGNOFF_CORNER": "tt_025C_1v80", "SIGNOFF_VDD": "1.8", "SIGNOFF_HEADER": str(header),
              "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"), "SIGNOFF_DIR": str(tmp_path / "run")}
    for name, value in values.items():
        monkeypatch.setenv(name, value)
    monkeypatch.setattr(measure.os, "sched_getaffinity", lambda pid: set(range(8)))
    return values


def test_setting_from_signoff(signoff, tmp_path):
    setting = Setting.from_signoff()
    assert setting.corner == "tt_025C_1v80" and setting.vdd == 1.8
    assert str(setting.header) == signoff["SIGNOFF_HEADER"]
    assert str(setting.netlist) == signoff["SIGNOFF_NETLIST"]
    assert str(setting.workdir) == signoff["SIGNOFF_DIR"]


@pytest.mark.parametrize("name", ["SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST",
                                  "SIGNOFF_DIR"])
def test_setting_missing_variable(signoff, monkeypatch, name):
    monkeypatch.delenv(name)
    with pytest.raises(MeasureSetupError, match=f"{name} is not set"):
        Setting.from_signoff()
    monkeypatch.setenv(name, "")
    with pytest.raises(MeasureSetupError, match=f"{name} is not set"):
        Setting.from_signoff()


@pytest.mark.parametrize("corner, vdd", [("tt_025C_1v80", "1.6"), ("ss_100C_1v60", "1.8"),
                                         ("ff_n40C_1v95", "1.9499")])
def test_setting_vdd_of_another_corner(signoff, monkeypatch, corner, vdd):
    monkeypatch.setenv("SIGNOFF_CORNER", corner)
    monkeypatch.setenv("SIGNOFF_VDD", vdd)
    with pytest.raises(MeasureSetupError, match=f"SIGNOFF_VDD is {vdd} V, the kit's corner {corner} is"):
        Setting.from_signoff()


@pytest.mark.parametrize("corner", list(kit.CORNERS))
def test_setting_vdd_of_each_corner(signoff, monkeypatch, corner):
    monkeypatch.setenv("SIGNOFF_CORNER", corner)
    monkeypatch.setenv("SIGNOFF_VDD", f"{kit.CORNERS[corner][1]:g}")
    assert Setting.from_signoff().vdd == kit.CORNERS[corner][1]


def test_setting_vdd_nan(signoff, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "nan")
    with pytest.raises(MeasureSetupError, match="SIGNOFF_VDD"):
        Setting.from_signoff()


def test_setting_vdd_garbled(signoff, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8V")
    with pytest.raises(MeasureSetupError, match="SIGNOFF_VDD"):
        Setting.from_signoff()


def test_setting_header_not_a_file(signoff, monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path))
    with pytest.raises(MeasureSetupError, match=f"SIGNOFF_HEADER {tmp_path} is not a file"):
        Setting.from_signoff()


@pytest.mark.parametrize("cores, workers", [(1, 1), (2, 1), (3, 1), (5, 1), (6, 2), (8, 2)])
def test_setting_pool_is_a_third_of_the_cores(signoff, monkeypatch, cores, workers):
    monkeypatch.setattr(measure.os, "sched_getaffinity", lambda pid: set(range(cores)))
    assert Setting.from_signoff().workers == workers


# pool

def test_pool_results_under_their_names():
    done = []

    def job(value):
        def run():
            done.append(threading.get_ident())
            return value * 2
        return run

    jobs = [(("v[0]", 1.0), job(1)), ("v[1] full", job(2)), ("v[2] reduced", job(3))]
    progress = []
    results = measure.run_pool(jobs, 2, lambda count, total, name: progress.append((count, total, name)))
    assert results == {("v[0]", 1.0): 2, "v[1] full": 4, "v[2] reduced": 6}
    assert len(done) == 3
    assert progress == [(1, 3, ("v[0]", 1.0)), (2, 3, "v[1] full"), (3, 3, "v[2] reduced")]


def test_pool_passes_a_failure_on():
    def fails():
        raise RuntimeError("ngspice batch v[1] failed")

    jobs = [("v[0]", lambda: 1), ("v[1]", fails), ("v[2]", lambda: 3)]
    with pytest.raises(RuntimeError, match="ngspice batch v\\[1\\] failed"):
        measure.run_pool(jobs, 2)


def test_pool_refuses_a_name_twice():
    def fails():
        raise RuntimeError("first job failed")

    with pytest.raises(measure.MeasureSetupError, match=r"job v\[0\] full is given twice"):
        measure.run_pool([("v[0] full", fails), ("v[0] full", lambda: 1)], 2)


# bench names

def test_unknown_bench(capsys):
    assert bench.bench("nokit_bench") == 2
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "unknown bench nokit_bench; benches are sense, sense_rc, xt_dfxtp_1" in captured.err


# batch plans

def planned_models(corner, tmp_path):
    def deck(model):
        return SimpleNamespace(drawn=["a0", "a1", "a2"], model=model)

    victim = SimpleNamespace(net="v[0]", pin="CLK", tag="v_0", label="v[0] dfxtp_1:CLK")
    setting = Setting(corner, 1.8, tmp_path / "header.spice", None, tmp_path, 2)
    return measure.Models(setting, [victim], {}, tmp_path / "cells.spice", {"v[0]": deck("reduced")},
                          {"v[0]": deck("full")}, {"v[0]": "frame"})


@pytest.fixture
def plans(monkeypatch):
    ran = []

    def fake_run(deck, frame, plan, folder):
        ran.append((deck.model, folder.name, plan))
        quiet = Quiet({"rise": 1.0, "fall": 1.0}, {"rise": 1.0, "fall": 1.0}, {"rise": 1.0, "fall": 1.0})
        trials = [TrialFigures(f"t{k}", family, {"rise": 1.0, "fall": 1.0}, {"rise": 0.0, "fall": 0.0})
                  for k, (family, _) in enumerate(plan)]
        return measure.Batch(quiet, trials)

    monkeypatch.setattr(measure.analyses, "run_trials", fake_run)
    monkeypatch.setattr(measure, "write_figures", lambda batch, path: None)
    return ran


def test_unseen_trials_at_tt_are_the_first_eight_monte_carlo_ones(plans, tmp_path):
    results = measure.measure_victims(planned_models("tt_025C_1v80", tmp_path), monte_carlo=True)
    runs = {(model, folder): plan for model, folder, plan in plans}
    assert set(runs) == {("full", "full"), ("reduced", "reduced_slowdown"), ("reduced", "reduced_speedup")}
    for family in ("slowdown", "speedup"):
        monte = runs[("reduced", f"reduced_{family}")]
        assert len(monte) == 44 and {f for f, _ in monte} == {family}
        full = [alignment for f, alignment in runs[("full", "full")] if f == family]
        assert full == [alignment for _, alignment in monte[:8]]
        assert len(results[0].monte_carlo[family]) == 44
        assert len(results[0].unseen_reduced[family]) == len(results[0].unseen_full[family]) == 8


def test_unseen_trials_at_ss_come_from_their_own_stream(plans, tmp_path):
    results = measure.measure_victims(planned_models("ss_100C_1v60", tmp_path), monte_carlo=False)
    runs = {(model, folder): plan for model, folder, plan in plans}
    assert set(runs) == {("full", "full"), ("reduced", "reduced")}
    assert runs[("full", "full")] == runs[("reduced", "reduced")]
    assert [f for f, _ in runs[("full", "full")]] == ["slowdown"] * 8 + ["speedup"] * 8
    monte = measure.analyses.draw_alignments(8, 3, ("v[0]", "CLK", "slowdown", "ss_100C_1v60"),
                                             measure.analyses.MONTE_CARLO)
    unseen = [alignment for f, alignment in runs[("full", "full")] if f == "slowdown"]
    assert unseen == measure.analyses.draw_alignments(8, 3, ("v[0]", "CLK", "slowdown", "ss_100C_1v60"),
                                                      measure.analyses.UNSEEN)
    assert unseen != monte
    assert results[0].monte_carlo == {}


def test_models_that_draw_differently_fail(plans, tmp_path):
    models = planned_models("tt_025C_1v80", tmp_path)
    models.full["v[0]"].drawn = ["a0", "a1"]
    with pytest.raises(MeasureSetupError, match="reduced model draws 3 aggressors, the full 2"):
        measure.measure_victims(models, monte_carlo=True)
