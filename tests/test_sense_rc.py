import numpy as np
import pytest

from isocross.benches import checks, sense_rc
from isocross.block import block as blocks
from isocross.extraction.rc import Pin, RCNetwork
from isocross.reduction.spef import pin_directions, write_spef

FF = 1e-15
SINK = Pin("rx", "CLK", "I")


def block(r_trunk, r_sink, r_branch, ground, cc_strong, cc_weak, scale_r=1.0, scale_cc=1.0):
    """Victim v: driver dv:Y - v:1 - sink rx:CLK, with a branch v:1 - lx:A; aggressors a and b beside it."""
    names = ["dv:Y", "v:1", "rx:CLK", "lx:A", "da:Y", "a:1", "la:A", "db:Y", "lb:A"]
    node_net = np.array([0, 0, 0, 0, 1, 1, 1, 2, 2])
    ground_cap = np.array([ground] * 4 + [1 * FF] * 5)
    return RCNetwork(
        node_names=names, node_net=node_net, net_names=["v", "a", "b"], ground_cap=ground_cap,
        res_a=np.array([0, 1, 1, 4, 5, 7]), res_b=np.array([1, 2, 3, 5, 6, 8]),
        res_ohm=np.array([r_trunk, r_sink, r_branch, 20.0, 20.0, 20.0]) * scale_r,
        cc_a=np.array([1, 2]), cc_b=np.array([5, 8]), cc_farad=np.array([cc_strong, cc_weak]) * scale_cc,
        pins={0: Pin("dv", "Y", "O"), 2: SINK, 3: Pin("lx", "A", "I"), 4: Pin("da", "Y", "O"),
              6: Pin("la", "A", "I"), 7: Pin("db", "Y", "O"), 8: Pin("lb", "A", "I")})


def ours(**scale):
    # 150 ohm to the sink past a 400 ohm branch; 4 fF ground, 3 fF to a, 1 fF to b: 8 fF in all
    return block(100.0, 50.0, 400.0, 1 * FF, 3 * FF, 1 * FF, **scale)


def openrcx():
    # 300 ohm to the sink; 2 fF ground, 2 fF to a, 1 fF to b: 5 fF in all
    return block(200.0, 100.0, 10.0, 0.5 * FF, 2 * FF, 1 * FF)


def spef(network, path):
    directions, ports = pin_directions(network)
    write_spef(network, path, "tiny", directions, ports)
    return path


def sample(network):
    return [("v", "sky130_fd_sc_hd__dfxtp_1", "CLK", SINK)]


def ratios(tmp_path, mine, theirs):
    rows = sense_rc.compare(spef(mine, tmp_path / "ours.spef"), spef(theirs, tmp_path / "openrcx.spef"),
                            "tt_025C_1v80", sample)
    return rows, sense_rc.figures(rows)


# ratios against a hand calculation

def test_ratios_by_hand(tmp_path):
    rows, figures = ratios(tmp_path, ours(), openrcx())
    row, = rows
    assert (row.net, row.comparison.kind, row.comparison.aggressor) == ("v", "dfxtp_1:CLK", "a")
    assert row.resistance == pytest.approx(150.0, rel=1e-9, abs=0)
    assert row.resistance_openrcx == pytest.approx(300.0, rel=1e-9, abs=0)
    assert figures.coupling == pytest.approx(1.5, rel=1e-9, abs=0)
    assert figures.total == pytest.approx(1.6, rel=1e-9, abs=0)
    assert figures.resistance == pytest.approx(0.5, rel=1e-9, abs=0)


def test_factor_of_two_shows(tmp_path):
    _, doubled = ratios(tmp_path, ours(scale_r=2.0, scale_cc=2.0), openrcx())
    assert doubled.coupling == pytest.approx(3.0, rel=1e-9, abs=0)
    assert doubled.resistance == pytest.approx(1.0, rel=1e-9, abs=0)
    # 4 fF ground and 8 fF coupling over 5 fF
    assert doubled.total == pytest.approx(2.4, rel=1e-9, abs=0)
    _, halved = ratios(tmp_path, ours(scale_r=0.5, scale_cc=0.5), openrcx())
    assert halved.coupling == pytest.approx(0.75, rel=1e-9, abs=0)
    assert halved.resistance == pytest.approx(0.25, rel=1e-9, abs=0)


def test_swapped_files_invert_every_ratio(tmp_path):
    _, swapped = ratios(tmp_path, openrcx(), ours())
    assert swapped.coupling == pytest.approx(2 / 3, rel=1e-9, abs=0)
    assert swapped.total == pytest.approx(5 / 8, rel=1e-9, abs=0)
    assert swapped.resistance == pytest.approx(2.0, rel=1e-9, abs=0)


def test_resistance_follows_the_sink_not_the_branch(tmp_path):
    # a longer branch to the other sink changes nothing on the path to the victim's sink
    longer = block(100.0, 50.0, 4000.0, 1 * FF, 3 * FF, 1 * FF)
    _, figures = ratios(tmp_path, longer, openrcx())
    assert figures.resistance == pytest.approx(0.5, rel=1e-9, abs=0)


def test_printed_totals_in_femtofarad(tmp_path, capsys):
    rows, _ = ratios(tmp_path, ours(), openrcx())
    sense_rc.report(rows)
    header, line = capsys.readouterr().out.splitlines()

    # each figure is right-aligned under its heading, and OpenRCX's total is the column after ours
    ours_end = header.index("total fF") + len("total fF")
    openrcx_end = header.index("OpenRCX", ours_end) + len("OpenRCX")
    assert float(line[:ours_end].split()[-1]) == pytest.approx(8.0, abs=1e-3)
    # four nodes of 0.5 fF to ground, 2 fF to a and 1 fF to b
    assert float(line[:openrcx_end].split()[-1]) == pytest.approx(5.0, abs=1e-3)


# median over the victims

def row(net, coupling, total, resistance):
    comparison = checks.Comparison(net, "dfxtp_1:CLK", total * FF, 1 * FF, "a", coupling * FF, 1 * FF)
    return sense_rc.VictimRatios(comparison, SINK, resistance * 100.0, 100.0)


@pytest.mark.parametrize("reverse", [False, True])
def test_median_of_unequal_values_in_both_orders(reverse):
    rows = [row("v0", 1.3, 0.9, 0.70), row("v1", 0.8, 1.1, 0.90), row("v2", 1.0, 0.6, 0.75)]
    figures = sense_rc.figures(rows[::-1] if reverse else rows)
    assert figures.coupling == pytest.approx(1.0, rel=1e-12, abs=0)
    assert figures.total == pytest.approx(0.9, rel=1e-12, abs=0)
    assert figures.resistance == pytest.approx(0.75, rel=1e-12, abs=0)


# missing or garbled input

def test_missing_spef_names_the_file(tmp_path):
    theirs = spef(openrcx(), tmp_path / "openrcx.spef")
    with pytest.raises(sense_rc.SenseRcError, match=r"gone.spef is missing; run isocross reduce --corner tt_025C_1v80"):
        sense_rc.compare(tmp_path / "gone.spef", theirs, "tt_025C_1v80", sample)


def test_garbled_spef_names_the_file_and_line(tmp_path):
    path = spef(ours(), tmp_path / "ours.spef")
    lines = path.read_text().splitlines()
    at = next(k for k, line in enumerate(lines) if line.startswith("*RES")) + 1
    lines[at] = "1 v:1 *garbled"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(sense_rc.SenseRcError, match=rf"ours.spef:{at + 1}:"):
        sense_rc.compare(path, spef(openrcx(), tmp_path / "openrcx.spef"), "tt_025C_1v80", sample)


def test_victim_that_openrcx_lacks(tmp_path):
    theirs = openrcx()
    theirs.net_names = ["w", "a", "b"]
    theirs.node_names[1] = "w:1"
    with pytest.raises(sense_rc.SenseRcError, match=r"openrcx.spef: no net v, the sample victim on dfxtp_1:CLK"):
        ratios(tmp_path, ours(), theirs)


def test_sink_that_openrcx_lacks(tmp_path):
    theirs = openrcx()
    theirs.pins[2] = Pin("other", "CLK", "I")
    theirs.node_names[2] = "other:CLK"
    with pytest.raises(sense_rc.SenseRcError, match=r"openrcx.spef: net v: net v has no pin rx:CLK"):
        ratios(tmp_path, ours(), theirs)


def test_bench_stops_on_a_missing_spef(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(blocks, "BUILD", tmp_path)
    assert sense_rc.bench("tt_025C_1v80") == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert f"sense_rc: {tmp_path}/tt_025C_1v80/block.spef is missing" in captured.err


def test_bench_needs_a_corner(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    assert sense_rc.bench() == 1
    assert "SIGNOFF_CORNER is not set" in capsys.readouterr().err
    monkeypatch.setenv("SIGNOFF_CORNER", "nokit")
    assert sense_rc.bench() == 1
    assert "unknown corner 'nokit'" in capsys.readouterr().err
