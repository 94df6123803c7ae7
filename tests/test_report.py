import json
import re

import pytest

from isocross import cli
from isocross.analysis.results import (BenchResults, CrossingRecord, PointRecord, ResultsError, VictimRecord,
                                       point_ratio, read_results, write_results)
from isocross.benches.report import (BIN_LABELS, bin_counts, double_misses, find_misses, print_double_edges,
                                     report_results, worst_points)

CORNER = "tt_025C_1v80"
BENCH = "xt_dfxtp_1"
PS = 1e-12


def victim(net="v[0]", ranks=(2.5, 4.0), pin="CLK", kind="clock"):
    return VictimRecord(
        net=net, cell="sky130_fd_sc_hd__dfxtp_1", pin=pin, pin_kind=kind, nodes_full=412, nodes_reduced=37,
        grounded_share=0.31, total_farad=21.5e-15, quiet_delay={"rise": 48.2 * PS, "fall": 41.7 * PS},
        quiet_run="quiet_HHL", worst_slowdown={"rise": 9.4 * PS, "fall": 8.1 * PS},
        worst_speedup={"rise": -7.9 * PS, "fall": -6.6 * PS},
        worst_slowdown_reference={"rise": "quiet_HHL", "fall": "quiet_LLL"},
        worst_slowdown_quiet={"rise": 48.2 * PS, "fall": 40.9 * PS},
        worst_speedup_reference={"rise": "quiet_LHH", "fall": "quiet_HHH"},
        worst_speedup_quiet={"rise": 49.0 * PS, "fall": 41.7 * PS},
        worst_glitch={"low": 0.142, "high": -0.131}, topk_rank_pct=dict(zip(("rise", "fall"), ranks)))


def crossings(model="reduced", times=(1824.0, 1918.0), dip=0.827, trial=0, net="v[0]", family="slowdown",
              edge="rise"):
    return CrossingRecord(net, model, family, trial, edge, 0.9, tuple(time * PS for time in times),
                          dip if len(times) > 1 else None)


def point(kind="delay", reduced=50 * PS, full=50 * PS, trial=0, net="v[0]", edge=None):
    family = "glitch" if kind == "glitch" else "slowdown"
    return PointRecord(net, kind, family, trial, edge or ("low" if kind == "glitch" else "rise"), reduced, full)


def bench_results(points, victims=None, corner=CORNER, records=()):
    return BenchResults(BENCH, corner, tuple(victims or [victim()]), tuple(points), tuple(records))


def folder_of(tmp_path, *sets):
    folder = tmp_path / "results"
    for results in sets:
        write_results(folder / results.corner / f"{results.bench}.json", results)
    return folder


def pending_list(tmp_path, *rows):
    path = tmp_path / "pending"
    path.write_text("brief:sdf  not built: SDF of the worst push-outs\n" + "".join(f"{row}\n" for row in rows))
    return path


def test_round_trip(tmp_path):
    results = bench_results([point(), point("pushout", 9 * PS, 8.5 * PS, 1, edge="fall"),
                             point("glitch", 0.14, 0.13, 2, edge="high")],
                            [victim(), victim("v[1]", ranks=())],
                            records=[crossings(), crossings("full", (1830.0,)), crossings(family="sweep", trial=7)])
    path = tmp_path / CORNER / f"{BENCH}.json"
    write_results(path, results)
    assert read_results(path) == results


def garble(data, case):
    if case == "missing key":
        del data["victims"][0]["total_farad"]
    elif case == "unknown kind":
        data["points"][0]["kind"] = "slew"
    elif case == "NaN value":
        data["points"][0]["reduced"] = float("nan")
    elif case == "unknown victim":
        data["points"][0]["victim"] = "v[9]"
    elif case == "empty victims":
        data["victims"] = []
    elif case == "crossings out of order":
        data["crossings"][0]["crossings"] = [2e-9, 1e-9]
    elif case == "dip of one crossing":
        data["crossings"][1]["dip"] = 0.8
    elif case == "no dip":
        data["crossings"][0]["dip"] = None
    elif case == "unknown model":
        data["crossings"][0]["model"] = "lumped"
    elif case == "crossings twice":
        data["crossings"][1] = dict(data["crossings"][0])
    elif case == "crossings of no victim":
        data["crossings"][1]["victim"] = "v[9]"
    elif case == "unknown quiet run":
        data["victims"][0]["worst_speedup_reference"]["fall"] = "quiet_HXH"
    text = json.dumps(data, indent=1)
    return text.replace('"bench": "xt_dfxtp_1",', '"bench": "xt_dfxtp_1"') if case == "bad JSON" else text


@pytest.mark.parametrize("case, message", [
    ("missing key", r": victims\[0\] has no total_farad"),
    ("unknown kind", r": points\[0\]\.kind 'slew' is none of delay, pushout, glitch"),
    ("NaN value", r": points\[0\]\.reduced must be a finite number, not nan"),
    ("unknown victim", r": points\[0\]: victim v\[9\] is not among the victims"),
    ("empty victims", r": victims must be a non-empty list"),
    ("bad JSON", r":3: not JSON"),
    ("crossings out of order", r": crossings\[0\]\.crossings \[2e-09, 1e-09\] are not in increasing order"),
    ("dip of one crossing", r": crossings\[1\]\.dip 0.8 is given for a single crossing"),
    ("no dip", r": crossings\[0\]\.dip must be a finite number, not None"),
    ("unknown model", r": crossings\[0\]\.model 'lumped' is none of reduced, full"),
    ("crossings twice", r": crossings\[1\]: v\[0\] reduced slowdown trial 0 rise is given twice"),
    ("crossings of no victim", r": crossings\[1\]: victim v\[9\] is not among the victims"),
    ("unknown quiet run", r": victims\[0\]\.worst_speedup_reference\.fall 'quiet_HXH' names no quiet trial"),
])
def test_garbled_results_fail(tmp_path, case, message):
    path = tmp_path / f"{BENCH}.json"
    write_results(path, bench_results([point()], records=[crossings(), crossings("full", (1830.0,))]))
    path.write_text(garble(json.loads(path.read_text()), case))
    with pytest.raises(ResultsError, match=re.escape(str(path)) + message):
        read_results(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(ResultsError, match=rf"{BENCH}\.json: cannot read the results"):
        read_results(tmp_path / f"{BENCH}.json")


def test_report_stops_on_a_bad_file(tmp_path, capsys):
    folder = folder_of(tmp_path, bench_results([point()]))
    assert report_results(tmp_path / "none", tmp_path / "out", pending_list(tmp_path)) == 2
    assert f"{tmp_path / 'none'}: no result file" in capsys.readouterr().err

    (folder / "ss_100C_1v60").mkdir()
    (folder / "ss_100C_1v60" / f"{BENCH}.json").write_text("{")
    assert report_results(folder, tmp_path / "out", pending_list(tmp_path)) == 2
    printed = capsys.readouterr()
    assert f"ss_100C_1v60/{BENCH}.json:1: not JSON" in printed.err
    assert printed.out == ""


@pytest.mark.parametrize("miss, missed", [
    (point("glitch", 0.0150001, 0.0), True),
    (point("glitch", 0.014999, 0.0), False),
    # 2 ps holds below 40 ps, 5% above it
    (point("delay", 22.0001 * PS, 20 * PS), True),
    (point("delay", 21.999 * PS, 20 * PS), False),
    (point("delay", 21.5 * PS, 20 * PS), False),
    (point("pushout", 63.0001 * PS, 60 * PS), True),
    (point("pushout", 62.999 * PS, 60 * PS), False),
    (point("pushout", 62.5 * PS, 60 * PS), False),
])
def test_point_limits(miss, missed):
    misses = find_misses([bench_results([point(), miss])])
    assert [m.kind for m in misses] == ([miss.kind] if missed else [])


@pytest.mark.parametrize("rank, missed", [(10.0001, True), (10.0, False)])
def test_rank_limit(rank, missed):
    misses = find_misses([bench_results([point()], [victim(ranks=(3.0, rank))])])
    assert [(m.kind, m.value) for m in misses] == ([("topk", rank)] if missed else [])


def test_worst_is_the_same_in_either_order():
    low, high = point(reduced=51 * PS, trial=0), point(reduced=53 * PS, trial=1)
    for order in ([low, high], [high, low]):
        assert worst_points(bench_results(order))[("v[0]", "delay")] == high
    past, further = point(reduced=53 * PS, trial=0), point(reduced=56 * PS, trial=1)
    first = find_misses([bench_results([past, further])])
    assert find_misses([bench_results([further, past])]) == first
    assert first[0].ratio == point_ratio(further)


def test_miss_must_stand_on_the_pending_list(tmp_path, capsys):
    folder = folder_of(tmp_path, bench_results([point(), point("glitch", 0.148, 0.130, net="v[3]")],
                                               [victim(), victim("v[3]")]))

    assert report_results(folder, tmp_path / "out", pending_list(tmp_path)) == 1
    printed = capsys.readouterr().out
    assert f"v[3] at {CORNER}: glitch error 18.0 mV, 1.20 of its bound" in printed
    assert "not listed as miss:reduction:v[3]" in printed

    listed = pending_list(tmp_path, "miss:reduction:v[3]  glitch error 18.0 mV at tt_025C_1v80")
    assert cli.main(["report", "--results", str(folder), "--out", str(tmp_path / "out"),
                     "--pending", str(listed)]) == 0
    assert "listed as miss:reduction:v[3] (line 2)" in capsys.readouterr().out


def histogram(printed, name):
    counts = {}
    for line in printed.split(f"{name} error over its bound")[1].splitlines()[1:len(BIN_LABELS) + 1]:
        *label, number = line.rstrip(" #").split()
        counts[" ".join(label)] = int(number)
    return counts


def test_histograms(tmp_path, capsys):
    # a ratio on a bin edge counts in the bin below it, so exactly 1 is within its bound
    assert bin_counts([0.0, 0.1, 0.10001, 0.95, 1.0, 1.00001, 3.0]) == [2, 1, 0, 0, 0, 0, 0, 0, 0, 2, 2]

    points = [point(reduced=2 * PS, full=0.0, trial=0), point(reduced=0.0, full=0.0, trial=1),
              point(reduced=1.1 * PS, full=0.0, trial=2), point("pushout", 1 * PS, 0.0)]
    folder = folder_of(tmp_path, bench_results(points))
    assert report_results(folder, tmp_path / "out", pending_list(tmp_path)) == 0
    printed = capsys.readouterr().out
    delay = histogram(printed, "delay")
    assert (delay["0.0-0.1"], delay["0.5-0.6"], delay["0.9-1.0"], delay["above 1"]) == (1, 1, 1, 0)
    assert histogram(printed, "push-out")["0.4-0.5"] == 1
    assert "no glitch point" in printed
    assert "no net missed" in printed
    for kind in ("delay", "pushout", "glitch"):
        assert (tmp_path / "out" / f"{kind}_error.png").stat().st_size > 0
        assert f"{kind}_error.png" in printed


# double edges

@pytest.mark.parametrize("reduced, full, missed", [
    ((1824.0, 1918.0), (1830.0,), True),
    ((1830.0,), (1824.0, 1918.0), True),
    ((1824.0, 1918.0), (1826.0, 1915.0), False),
    ((1830.0,), (1831.0,), False),
])
def test_models_must_agree_on_double_edges(reduced, full, missed):
    results = bench_results([point()], records=[crossings("reduced", reduced), crossings("full", full)])
    misses = double_misses(results)
    assert [miss.row for miss in misses] == (["miss:reduction:v[0]"] if missed else [])
    if missed:
        text = misses[0].text()
        assert "unseen slowdown trial 0, rise" in text
        assert f"reduced model crosses at {', '.join(f'{time:.1f}' for time in reduced)} ps" in text
        assert f"full model at {', '.join(f'{time:.1f}' for time in full)} ps" in text


def test_double_edge_outside_the_unseen_trials_needs_no_pair():
    # trial 5 of the Monte Carlo and the sweep's trials have no full run
    results = bench_results([point()], records=[crossings(trial=5), crossings(family="sweep")])
    assert double_misses(results) == []


def test_unseen_double_edge_of_one_model_fails():
    with pytest.raises(ResultsError, match=r"unseen slowdown trial 0 rise of v\[0\] holds the crossings of the "
                                           r"reduced model only"):
        double_misses(bench_results([point()], records=[crossings()]))


def test_double_edges_listed_and_hazards_counted(capsys):
    records = [crossings(), crossings("full", (1826.0, 1915.0), dip=0.84), crossings("full", (1830.0,), trial=1),
               crossings(net="v[1]", trial=3, edge="fall", times=(3300.0, 3342.0), dip=0.95)]
    results = bench_results([point(), point(trial=1), point(net="v[1]")],
                            [victim(), victim("v[1]", pin="D", kind="data")], records=records)
    assert print_double_edges([results]) == 1
    printed = capsys.readouterr().out
    assert (f"{BENCH} at {CORNER}: v[0] dfxtp_1:CLK slowdown trial 0 (reduced) rise: crosses at 1824.0, 1918.0 ps, "
            f"dip to 827 mV, 73 mV past the threshold") in printed
    assert "v[0] dfxtp_1:CLK slowdown trial 0 (full) rise: crosses at 1826.0, 1915.0 ps, dip to 840 mV" in printed
    assert "v[1] dfxtp_1:D slowdown trial 3 (reduced) fall: crosses at 3300.0, 3342.0 ps, dip to 950 mV, 50 mV" in printed
    assert "trial 1" not in printed
    assert "hazards of the block: 1 double edge on clock or enable victims" in printed


def test_no_double_edge(capsys):
    assert print_double_edges([bench_results([point()])]) == 0
    assert "no double edge" in capsys.readouterr().out
