import threading
from types import SimpleNamespace

import pytest

from isocross.analysis import analyses, measure
from isocross.analysis.analyses import AnalysisError, Quiet, TrialFigures
from isocross.analysis.measure import MeasureSetupError, Setting
from isocross.analysis.sweep import SweepError
from isocross.benches import bench
from isocross.benches.bench import Point
from isocross.extraction.rc import Pin
from isocross.kit import pdk
from isocross.spice.waveform import Edge
from isocross.sta.sta import Stage, StageTiming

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

def figures(name, family, delay_ps, pushout_ps, sink=None):
    """Trial figures against quiet_HL; `sink` gives the rising edge's crossings in ps, by default one."""
    pushout = {edge: value * PS for edge, value in zip(("rise", "fall"), pushout_ps)}
    delay = {edge: value * PS for edge, value in zip(("rise", "fall"), delay_ps)}
    rise = tuple(time * PS for time in (sink or (1000.0 + delay_ps[0],)))
    edges = {"rise": Edge(rise, 0.9, True, 0.8 if len(rise) > 1 else None),
             "fall": Edge((3000.0 * PS + delay["fall"],), 0.9, False)}
    return TrialFigures(name, family, delay, pushout, {"rise": "quiet_HL", "fall": "quiet_LH"},
                        {edge: delay[edge] - pushout[edge] for edge in delay}, edges)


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


# glitch points, worst glitch and top-k rank

def glitch(name, low_mv, high_mv):
    return analyses.GlitchFigures(name, {"low": low_mv * 1e-3, "high": high_mv * 1e-3})


def glitch_result(reduced, full, has_glitch=True):
    return SimpleNamespace(victim=SimpleNamespace(label="v[0] dfxtp_1:CLK", glitch=has_glitch),
                           unseen_glitch_reduced=reduced, unseen_glitch_full=full)


def test_glitch_points():
    result = glitch_result([glitch("t0", 101.0, -450.0), glitch("t1", 90.0, -400.0)],
                           [glitch("t0", 100.0, -455.0), glitch("t1", 92.5, -399.0)])
    data = glitch_result([], [], has_glitch=False)
    points = bench.glitch_points([data, result])
    assert [point.where for point in points] == [f"v[0] dfxtp_1:CLK glitch unseen trial {index} held {held}"
                                                 for index in (0, 1) for held in ("low", "high")]
    assert [point.value for point in points] == pytest.approx([1e-3, 5e-3, 2.5e-3, 1e-3], rel=1e-9, abs=1e-15)


def test_glitch_points_refuse():
    with pytest.raises(AnalysisError, match="1 reduced and 0 full unseen glitch trials"):
        bench.glitch_points([glitch_result([glitch("t0", 1.0, 1.0)], [])])
    with pytest.raises(AnalysisError, match="no victim of the bench has a glitch analysis"):
        bench.glitch_points([glitch_result([], [], has_glitch=False)])


@pytest.mark.parametrize("peaks, low, high", [
    ([(30.0, -450.0), (-40.0, 20.0)], -40.0, -450.0),
    ([(-40.0, 20.0), (30.0, -450.0)], -40.0, -450.0),
    ([(5.0, 7.0), (-5.0, -7.0)], 5.0, 7.0),
])
def test_worst_glitch_is_the_largest_magnitude(peaks, low, high):
    glitches = [glitch(f"t{index}", *pair) for index, pair in enumerate(peaks)]
    assert bench.worst_glitch(glitches, "low") == pytest.approx(low * 1e-3, rel=1e-12)
    assert bench.worst_glitch(glitches, "high") == pytest.approx(high * 1e-3, rel=1e-12)


def test_worst_glitch_of_nothing():
    with pytest.raises(AnalysisError, match="no glitch held low"):
        bench.worst_glitch([], "low")


def test_topk_ranks():
    # sampled worst 9 ps rise and 5 ps fall; the sweep has one of 4 above 9 ps and two above 5 ps
    strongest = [figures("t0", analyses.STRONGEST, (0, 0), (9.0, 2.0)),
                 figures("t1", analyses.STRONGEST, (0, 0), (4.0, 5.0))]
    swept = [figures(f"s{index}", analyses.STRONGEST, (0, 0), pair)
             for index, pair in enumerate([(10.0, 6.0), (9.0, 5.0), (3.0, 7.0), (1.0, 1.0)])]
    result = SimpleNamespace(victim=SimpleNamespace(label="v[0] dfxtp_1:CLK"), strongest=strongest, sweep=swept)
    assert bench.topk_ranks(result) == {"rise": 25.0, "fall": 50.0}
    result.sweep = []
    with pytest.raises(AnalysisError, match="2 sampled and 0 swept trials"):
        bench.topk_ranks(result)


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


@pytest.mark.parametrize("corner", list(pdk.CORNERS))
def test_setting_vdd_of_each_corner(signoff, monkeypatch, corner):
    monkeypatch.setenv("SIGNOFF_CORNER", corner)
    monkeypatch.setenv("SIGNOFF_VDD", f"{pdk.CORNERS[corner][1]:g}")
    assert Setting.from_signoff().vdd == pdk.CORNERS[corner][1]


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


@pytest.mark.parametrize("cores, workers", [(1, 1), (2, 2), (3, 3), (8, 8)])
def test_setting_pool_takes_every_core_of_the_mask(signoff, monkeypatch, cores, workers):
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
    assert "unknown bench nokit_bench; benches are sense, sense_rc, xt_dfxtp_1, xt_dlclkp_2, xt_dlxtp_1" in captured.err


# batch plans

# rise windows of 330 and 210 ps, fall windows of 250 and 150 ps: the sweep steps the 330 ps window in 17 shares
PLAN_FRAME = analyses.Frame((1e-9, 3e-9), ((analyses.Window(1.0e-9, 330e-12), analyses.Window(3.0e-9, 250e-12)),
                                           (analyses.Window(1.1e-9, 210e-12), analyses.Window(3.1e-9, 150e-12))),
                            5e-9)


def planned_models(corner, tmp_path, pin="CLK", glitch=True):
    def deck(model):
        return SimpleNamespace(drawn=["a0", "a1", "a2"], model=model)

    victim = SimpleNamespace(net="v[0]", key="v[0]", cell="sky130_fd_sc_hd__dfxtp_1", pin=pin, tag="v_0",
                             label=f"v[0] dfxtp_1:{pin}", glitch=glitch)
    setting = Setting(corner, 1.8, tmp_path / "header.spice", None, tmp_path, 2)
    return measure.Models(setting, [victim], {}, tmp_path / "cells.spice", {"v[0]": deck("reduced")},
                          {"v[0]": deck("full")}, {"v[0]": PLAN_FRAME})


@pytest.fixture
def plans(monkeypatch):
    ran = []

    def fake_run(deck, frame, plan, folder):
        ran.append((deck.model, folder.name, plan))
        quiet = Quiet({"rise": 1.0, "fall": 1.0}, {"rise": 1.0, "fall": 1.0}, {"rise": 1.0, "fall": 1.0})
        trials = [TrialFigures(f"t{k}", family, {"rise": 1.0, "fall": 1.0}, {"rise": 0.0, "fall": 0.0})
                  for k, (family, _) in enumerate(plan) if family != analyses.GLITCH]
        glitches = [analyses.GlitchFigures(f"t{k}", {"low": 0.01, "high": -0.01})
                    for k, (family, _) in enumerate(plan) if family == analyses.GLITCH]
        return measure.Batch({levels: quiet for levels in analyses.quiet_states(len(deck.drawn))}, trials, glitches)

    monkeypatch.setattr(measure.analyses, "run_trials", fake_run)
    monkeypatch.setattr(measure, "write_figures", lambda batch, path: None)
    return ran


def test_unseen_trials_at_tt_are_the_first_eight_monte_carlo_ones(plans, tmp_path):
    results = measure.measure_victims(planned_models("tt_025C_1v80", tmp_path), monte_carlo=True)

    # one ngspice process per model of the victim
    runs = {(model, folder): plan for model, folder, plan in plans}
    assert set(runs) == {("full", "full"), ("reduced", "reduced")}
    reduced = runs[("reduced", "reduced")]
    for family in ("slowdown", "speedup", analyses.GLITCH):
        monte = [alignment for f, alignment in reduced if f == family]
        assert len(monte) == 44
        full = [alignment for f, alignment in runs[("full", "full")] if f == family]
        assert full == monte[:8]
    for family in ("slowdown", "speedup"):
        assert len(results[0].monte_carlo[family]) == 44
        assert len(results[0].unseen_reduced[family]) == len(results[0].unseen_full[family]) == 8
    assert len(results[0].glitch) == 44
    assert len(results[0].unseen_glitch_reduced) == len(results[0].unseen_glitch_full) == 8

    # the sweep's analysis: 44 drawn trials, then 17 shares of the wider window by four slews
    swept = [(f, alignment) for f, alignment in reduced if f == analyses.STRONGEST]
    assert reduced[-len(swept):] == swept
    assert swept[:44] == [(analyses.STRONGEST, alignment) for alignment in analyses.draw_strongest_alignments(
        44, 3, ("v[0]", "CLK", analyses.STRONGEST, "tt_025C_1v80"), analyses.MONTE_CARLO)]
    assert len(swept) == 44 + 17 * 4
    shares = sorted({alignment.shares[0][0] for _, alignment in swept[44:]})
    assert shares == pytest.approx([(index + 0.5) / 17 for index in range(17)], rel=1e-12)
    assert all(alignment.shares[0][0] == alignment.shares[0][1] for _, alignment in swept[44:])
    assert len(results[0].strongest) == 44 and len(results[0].sweep) == 68


def test_sweep_runs_on_the_first_victim_of_each_cell(plans, tmp_path):
    models = planned_models("tt_025C_1v80", tmp_path)
    first = models.victims[0]
    victims = [first, SimpleNamespace(**{**vars(first), "net": "v[1]", "key": "v[1]", "pin": "D", "tag": "v_1",
                                         "glitch": False}),
               SimpleNamespace(**{**vars(first), "net": "v[2]", "key": "v[2]", "cell": "sky130_fd_sc_hd__dlxtp_1",
                                  "tag": "v_2"})]
    models.victims = victims
    for victim in victims[1:]:
        models.reduced[victim.key], models.full[victim.key] = models.reduced["v[0]"], models.full["v[0]"]
        models.frames[victim.key] = PLAN_FRAME
    results = measure.measure_victims(models, monte_carlo=True)
    assert [len(result.sweep) for result in results] == [68, 0, 68]
    assert [len(result.strongest) for result in results] == [44, 0, 44]
    assert measure.sweep_victims(victims) == {"v[0]", "v[2]"}
    assert measure.sweep_victims(victims[::-1]) == {"v[1]", "v[2]"}


def test_data_victim_has_no_glitch_trial(plans, tmp_path):
    results = measure.measure_victims(planned_models("tt_025C_1v80", tmp_path, "D", glitch=False),
                                      monte_carlo=True)
    for _, _, plan in plans:
        assert analyses.GLITCH not in {f for f, _ in plan}
    assert results[0].glitch == [] and results[0].unseen_glitch_full == []


def test_unseen_trials_at_ss_come_from_their_own_stream(plans, tmp_path):
    results = measure.measure_victims(planned_models("ss_100C_1v60", tmp_path), monte_carlo=False)
    runs = {(model, folder): plan for model, folder, plan in plans}
    assert set(runs) == {("full", "full"), ("reduced", "reduced")}
    assert runs[("full", "full")] == runs[("reduced", "reduced")]
    assert [f for f, _ in runs[("full", "full")]] == ["slowdown"] * 8 + ["speedup"] * 8 + [analyses.GLITCH] * 8
    monte = measure.analyses.draw_alignments(8, 3, ("v[0]", "CLK", "slowdown", "ss_100C_1v60"),
                                             measure.analyses.MONTE_CARLO)
    unseen = [alignment for f, alignment in runs[("full", "full")] if f == "slowdown"]
    assert unseen == measure.analyses.draw_alignments(8, 3, ("v[0]", "CLK", "slowdown", "ss_100C_1v60"),
                                                      measure.analyses.UNSEEN)
    assert unseen != monte
    glitch = [alignment for f, alignment in runs[("full", "full")] if f == analyses.GLITCH]
    assert glitch == analyses.draw_glitch_alignments(8, 3, ("v[0]", "CLK", analyses.GLITCH, "ss_100C_1v60"),
                                                     analyses.UNSEEN)
    assert results[0].monte_carlo == {} and results[0].sweep == []
    assert len(results[0].unseen_glitch_reduced) == len(results[0].unseen_glitch_full) == 8


def test_sweep_over_its_run_limit_fails(plans, tmp_path):
    models = planned_models("tt_025C_1v80", tmp_path)
    wide = analyses.Window(1.0e-9, 1.5e-9 + 1e-15)
    models.frames["v[0]"] = analyses.Frame((1e-9, 3e-9), ((wide, wide),) * 3, 5e-9)
    with pytest.raises(SweepError, match="is 304 runs, over the limit of 300"):
        measure.measure_victims(models, monte_carlo=True)


def test_models_that_draw_differently_fail(plans, tmp_path):
    models = planned_models("tt_025C_1v80", tmp_path)
    models.full["v[0]"].drawn = ["a0", "a1"]
    with pytest.raises(MeasureSetupError, match="reduced model draws 3 aggressors, the full 2"):
        measure.measure_victims(models, monte_carlo=True)


# result file of the bench, as the report reads it

def test_bench_results_carry_the_bench_figures(tmp_path):
    from isocross.analysis import results

    victim = SimpleNamespace(net="v[0]", cell="sky130_fd_sc_hd__dfxtp_1", pin="CLK", glitch=True,
                             label="v[0] dfxtp_1:CLK", nodes=lambda: (20, 2),
                             reduced=SimpleNamespace(grounded_share=0.0047, victim_total=19.44e-15))
    measured = unseen_result()
    measured.victim = victim
    measured.quiet_reduced = Quiet({}, {"rise": 132e-12, "fall": 75e-12}, {})
    measured.unseen_glitch_reduced = [glitch("t0", 101.0, -450.0)]
    measured.unseen_glitch_full = [glitch("t0", 100.0, -466.5)]
    measured.glitch = [glitch("t0", 101.0, -450.0), glitch("t1", 120.0, -300.0)]
    measured.strongest = [figures("t0", analyses.STRONGEST, (0, 0), (9.0, 2.0))]
    measured.sweep = [figures("s0", analyses.STRONGEST, (0, 0), (10.0, 1.0)),
                      figures("s1", analyses.STRONGEST, (0, 0), (8.0, 1.0), sink=(1800.0, 1850.0))]
    measured.quiet_run = "quiet_HH"
    path = tmp_path / "tt_025C_1v80" / "xt_dfxtp_1.json"
    results.write_results(path, bench.bench_results("xt_dfxtp_1", "tt_025C_1v80", [measured]))
    read = results.read_results(path)

    record = read.victims[0]
    assert (record.pin_kind, record.nodes_full, record.nodes_reduced) == ("clock", 20, 2)
    assert record.worst_glitch == {"low": pytest.approx(0.120), "high": pytest.approx(-0.450)}
    assert record.topk_rank_pct == {"rise": 50.0, "fall": 0.0}
    assert record.worst_slowdown == {"rise": pytest.approx(30e-12), "fall": pytest.approx(9.5e-12)}

    # the worst slowdown (t1) is measured 70 and 50.5 ps after its input, against quiet runs at 70 and 50.5 ps
    assert record.quiet_run == "quiet_HH"
    assert record.worst_slowdown_reference == {"rise": "quiet_HL", "fall": "quiet_LH"}
    assert record.worst_slowdown_quiet == {"rise": pytest.approx(70e-12), "fall": pytest.approx(50.5e-12)}
    assert record.worst_speedup_quiet == {"rise": pytest.approx(108e-12), "fall": pytest.approx(71e-12)}

    # the sweep's second trial crosses twice, and no unseen trial does
    assert [(c.model, c.family, c.trial, c.edge, c.crossings, c.dip) for c in read.crossings] == [
        ("reduced", "sweep", 1, "rise", (1800e-12, 1850e-12), 0.8)]

    # each point's error over its bound is the bench's own figure
    delays, pushouts = bench.unseen_points([measured])
    glitches = bench.glitch_points([measured])
    ratios = {kind: [results.point_ratio(point) for point in read.points if point.kind == kind]
              for kind in ("delay", "pushout", "glitch")}
    assert ratios["delay"] == pytest.approx([point.value for point in delays], rel=1e-9)
    assert ratios["pushout"] == pytest.approx([point.value for point in pushouts], rel=1e-9)

    # 16.5 mV over the 15 mV bound, held high
    assert ratios["glitch"] == pytest.approx([point.value / 15e-3 for point in glitches], rel=1e-9)
    assert ratios["glitch"][1] == pytest.approx(1.1, rel=1e-9)


# double edges

def double_result(reduced_sink, full_sink, trial=1):
    """One victim whose unseen slowdown trial `trial` crosses as given in each model."""
    reduced = [figures(f"t{k}", "slowdown", (100.0, 50.0), (1.0, 1.0), reduced_sink if k == trial else None)
               for k in range(3)]
    full = [figures(f"t{k}", "slowdown", (100.0, 50.0), (1.0, 1.0), full_sink if k == trial else None)
            for k in range(2)]
    result = victim_result("v[0] dfxtp_1:CLK", {"slowdown": reduced[:2], "speedup": []},
                           {"slowdown": full, "speedup": []},
                           {"slowdown": reduced, "speedup": []})
    result.victim.net = "v[0]"
    result.strongest, result.sweep = [], []
    return result


@pytest.mark.parametrize("reduced, full, missed", [((1100.0, 1180.0), None, True), (None, (1100.0, 1180.0), True),
                                                   ((1100.0, 1180.0), (1102.0, 1175.0), False)])
def test_crossings_of_both_models_on_an_unseen_double_edge(reduced, full, missed):
    result = double_result(reduced, full)
    records = bench.crossing_records(result)
    assert {(record.model, record.trial, record.edge) for record in records} == {("reduced", 1, "rise"),
                                                                                  ("full", 1, "rise")}
    found = bench.disagreements(result, records)
    if missed:
        assert len(found) == 1 and "unseen slowdown trial 1 victim rise" in found[0]
        assert "1100.0, 1180.0 ps" in found[0] and "at 1100.0 ps" in found[0]
    else:
        assert found == []


def test_double_edge_past_the_unseen_trials_is_kept_alone():
    result = double_result((1100.0, 1180.0), None, trial=2)
    records = bench.crossing_records(result)
    assert [(record.model, record.trial) for record in records] == [("reduced", 2)]
    assert bench.disagreements(result, records) == []
    assert "dip to 800 mV (100 mV past 900 mV)" in bench.double_edge_text(records[0])


# a count of trials below the Monte Carlo count

def test_two_trials_a_family_draw_two_and_run_no_sweep(plans, tmp_path):
    results = measure.measure_victims(planned_models("tt_025C_1v80", tmp_path), monte_carlo=True, trials=2)
    runs = {(model, folder): plan for model, folder, plan in plans}
    reduced, full = runs[("reduced", "reduced")], runs[("full", "full")]
    for family in ("slowdown", "speedup", analyses.GLITCH):
        assert len([f for f, _ in reduced if f == family]) == 2
        assert [a for f, a in full if f == family] == [a for f, a in reduced if f == family]
    assert analyses.STRONGEST not in {f for f, _ in reduced}
    assert results[0].sweep == [] and results[0].strongest == []
    assert len(results[0].unseen_reduced["slowdown"]) == len(results[0].monte_carlo["slowdown"]) == 2


def test_trials_leave_the_unseen_count_alone_without_monte_carlo(plans, tmp_path):
    results = measure.measure_victims(planned_models("ss_100C_1v60", tmp_path), monte_carlo=False, trials=2)
    assert len(results[0].unseen_reduced["slowdown"]) == len(results[0].unseen_full["speedup"]) == 8


@pytest.mark.parametrize("trials", [0, 45])
def test_trials_outside_the_monte_carlo_count_fail(plans, tmp_path, trials):
    with pytest.raises(MeasureSetupError, match=rf"{trials} trials a family is outside 1 to 44"):
        measure.measure_victims(planned_models("tt_025C_1v80", tmp_path), monte_carlo=True, trials=trials)


def test_local_pool_is_sized_to_the_affinity_mask(tmp_path, monkeypatch):
    monkeypatch.setattr(measure.os, "sched_getaffinity", lambda pid: {3, 5})
    monkeypatch.setattr(measure.os, "cpu_count", lambda: 64)
    assert measure.Setting.local("tt_025C_1v80", tmp_path).workers == 2


def test_victims_whose_names_differ_only_in_brackets_get_their_own_folders():
    def victim(net):
        return measure.Victim(net, "sky130_fd_sc_hd__dfxtp_1", "CLK", Pin("ua/ff0", "CLK"), None, None)
    first, second = victim("a[0]"), victim("a_0_")
    assert first.tag.startswith("a_0_ua_ff0_CLK-") and second.tag.startswith("a_0_ua_ff0_CLK-")
    assert first.tag != second.tag and first.tag == victim("a[0]").tag
