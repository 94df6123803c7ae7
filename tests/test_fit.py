import math
import re

import numpy as np
import pytest

from isocross.analysis import fit
from isocross.analysis.fit import Candidate, FIT_LIMIT, Fingerprint, FitError, Fitted
from isocross.extraction.rc import Pin, RCNetwork
from isocross.kit import pdk
from isocross.reduction.reduce import reduce_network
from test_reduce import make_network

FF = 1e-15
CORNER = "tt_025C_1v80"


# choice of threshold

def test_fewest_nodes_wins_in_either_order():
    candidates = [Candidate(0.0, 40, 0.0, 0.0), Candidate(0.3, 22, 0.2, 0.1), Candidate(1.0, 18, 0.3, 0.45),
                  Candidate(3.0, 15, 0.9, 0.2)]
    assert fit.choose(candidates).tau_ps == 1.0
    assert fit.choose(candidates[::-1]).tau_ps == 1.0


def test_equal_nodes_take_the_smallest_threshold():
    candidates = [Candidate(0.0, 40, 0.0, 0.0), Candidate(3.0, 18, 0.2, 0.2), Candidate(1.0, 18, 0.3, 0.1),
                  Candidate(10.0, 18, 0.1, 0.1)]
    assert fit.choose(candidates).tau_ps == 1.0
    assert fit.choose(candidates[::-1]).tau_ps == 1.0


@pytest.mark.parametrize("delay, pushout, chosen", [
    (FIT_LIMIT, 0.1, 1.0),
    (0.1, FIT_LIMIT, 1.0),
    (FIT_LIMIT * (1 + 1e-9), 0.1, 0.3),
    (0.1, FIT_LIMIT * (1 + 1e-9), 0.3),
])
def test_limit_is_inclusive(delay, pushout, chosen):
    candidates = [Candidate(0.3, 30, 0.2, 0.2), Candidate(1.0, 20, delay, pushout)]
    assert fit.choose(candidates).tau_ps == chosen
    assert fit.choose(candidates[::-1]).tau_ps == chosen


def test_none_passing():
    candidates = [Candidate(0.3, 30, 0.7, 0.2), Candidate(1.0, 20, 0.9, 0.6)]
    with pytest.raises(FitError, match=r"no threshold keeps the training error within 0.5 .*least 0.7 at 0.3 ps"):
        fit.choose(candidates)


@pytest.mark.parametrize("delay, pushout", [
    (math.nan, 0.1), (math.inf, 0.1), (0.1, math.inf), (-0.1, -0.2),
    (0.1, math.nan), (0.1, -0.1), (-0.1, 0.1),
])
def test_bad_ratio(delay, pushout):
    with pytest.raises(FitError, match="threshold 1 ps has training error"):
        fit.choose([Candidate(0.3, 30, 0.2, 0.2), Candidate(1.0, 20, delay, pushout)])


def test_no_candidate():
    with pytest.raises(FitError, match="no candidate threshold"):
        fit.choose([])


def test_max_ratio():
    # 3 ps over 2 ps and 10 ps over 5% of 100 ps
    assert fit.max_ratio([(13e-12, 10e-12), (110e-12, 100e-12)]) == pytest.approx(2.0, rel=1e-9, abs=0)
    with pytest.raises(FitError, match="no training point"):
        fit.max_ratio([])


# fitted file

def fitted(corner=CORNER, tau=1.0, full_nets=("v[3]", "clk"), fingerprint=Fingerprint(12, 10, 4, 5.375, 812.5)):
    return Fitted(corner, tau, full_nets, f"isocross fit --corner {corner}", ("v[0]", "v[1]"), fingerprint,
                  (Candidate(0.0, 12, 0.0, 0.0), Candidate(1.0, 8, 0.1659, 0.0705), Candidate(3.0, 8, 0.25, 0.5)))


def test_round_trip(tmp_path):
    path = tmp_path / "reduction.toml"
    fits = [fitted(), fitted("ff_n40C_1v95", 3.0, (), Fingerprint(3275, 2995, 18866, 1562.6617448323002, 48123.25))]
    fit.write_fitted(path, fits, "isocross fit")
    assert fit.read_fitted(path, CORNER) == fits[0]
    assert fit.read_fitted(path, "ff_n40C_1v95") == fits[1]


def test_names_that_toml_cannot_hold_plainly(tmp_path):
    with pytest.raises(FitError, match="cannot be written as a plain TOML string"):
        fit.write_fitted(tmp_path / "reduction.toml", [fitted(full_nets=('a"b',))], "isocross fit")


def garbled(tmp_path, pattern, replacement):
    path = tmp_path / "reduction.toml"
    fit.write_fitted(path, [fitted()], "isocross fit")
    text, count = re.subn(pattern, replacement, path.read_text(), count=1, flags=re.M)
    assert count == 1, pattern
    path.write_text(text)
    return path


@pytest.mark.parametrize("pattern, replacement, message", [
    (r"^tau_ps = 1.0$", "tau_ps = = 1.0", r"reduction.toml: "),
    (r"^run = .*$", "run = 'x'\ncolour = 1", r"reduction.toml \[tt_025C_1v80\]: unknown key colour"),
    (r"^tau_ps = 1.0$", "tau_ps = -1.0", r"tau_ps is -1.0, below zero"),
    (r"^tau_ps = 1.0$", "tau_ps = 2.0", r"tau_ps 2 is not among the candidates tried"),
    (r"^tau_ps = 1.0$", "tau_ps = true", r"tau_ps is True, not a number"),
    (r"^run = .*\n", "", r"\[tt_025C_1v80\]: run is None, not the name of the run"),
    (r"^run = .*$", 'run = "  "', r"run is '  ', not the name of the run"),
    (r"^full_nets = .*$", 'full_nets = "v[3]"', r"full_nets is 'v\[3\]', not a list of names"),
    (r"^victims = .*$", "victims = [1, 2]", r"victims is \[1, 2\], not a list of names"),
    (r"nodes = 12,", "nodes = 12.0,", r"\[tt_025C_1v80\] extraction: nodes is 12.0, not an integer"),
    (r"couplings = 4,", "", r"extraction: couplings is None, not an integer"),
    (r"^extraction = .*\n", "", r"no extraction fingerprint"),
    (r", total_ohm = 812.5", "", r"extraction: total_ohm is None, not a number"),
    (r"total_ohm = 812.5", "total_ohm = \"812.5\"", r"extraction: total_ohm is '812.5', not a number"),
    (r"total_ohm = 812.5", "total_ohm = 812.5, sheet_ohm = 1.0", r"extraction: unknown key sheet_ohm"),
    (r"^nodes = 8$", "nodes = 8.5", r"\[tt_025C_1v80\] candidate 2: nodes is 8.5, not an integer"),
    (r"^pushout_ratio = 0.5$", "pushout_ratio = nan", r"candidate 3: pushout_ratio is nan, not a number"),
])
def test_garbled_file(tmp_path, pattern, replacement, message):
    path = garbled(tmp_path, pattern, replacement)
    with pytest.raises(FitError, match=message) as error:
        fit.read_fitted(path, CORNER)
    assert str(path) in str(error.value)


def test_missing_file(tmp_path):
    path = tmp_path / "reduction.toml"
    with pytest.raises(FitError, match=f"{re.escape(str(path))}: no fitted thresholds"):
        fit.read_fitted(path, CORNER)


def test_missing_corner(tmp_path):
    path = tmp_path / "reduction.toml"
    fit.write_fitted(path, [fitted()], "isocross fit")
    with pytest.raises(FitError, match=f"{re.escape(str(path))}: no threshold fitted at ss_100C_1v60"):
        fit.read_fitted(path, "ss_100C_1v60")


def test_candidate_as_a_single_table(tmp_path):
    path = garbled(tmp_path, r"^\[\[tt_025C_1v80.candidate\]\]$", "[tt_025C_1v80.candidate]")
    text = path.read_text()
    path.write_text(text[:text.index("[[tt_025C_1v80.candidate]]")])
    with pytest.raises(FitError, match="candidate"):
        fit.read_fitted(path, CORNER)


def test_committed_thresholds_read_at_every_corner():
    for corner in pdk.CORNERS:
        fitted_here = fit.read_fitted(fit.FITTED, corner)
        assert fitted_here.corner == corner
        assert fitted_here.tau_ps in fit.CANDIDATES_PS
        assert fitted_here.run.strip() and fitted_here.victims


def test_committed_thresholds_are_the_chosen_ones():
    for corner in pdk.CORNERS:
        fitted_here = fit.read_fitted(fit.FITTED, corner)
        assert [c.tau_ps for c in fitted_here.candidates] == list(fit.CANDIDATES_PS)
        assert fit.choose(list(fitted_here.candidates)).tau_ps == fitted_here.tau_ps, corner


# fingerprint of the extraction

def twin_chains(internal=12, extra=()):
    """Two chains of the same shape, node for node coupled."""
    nodes, resistors, pins = [], [], {}
    for net, driver, sink in (("victim", "u1:X", "u2:A"), ("aggressor", "u3:X", "u4:A")):
        names = [driver] + [f"{net}:{k}" for k in range(1, internal + 1)] + [sink]
        nodes += [(name, net, 1.0 * FF) for name in names]
        resistors += [(a, b, 20.0) for a, b in zip(names, names[1:])]
        pins.update({driver: Pin(*driver.split(":"), "O"), sink: Pin(*sink.split(":"), "I")})
    count = internal + 2
    couplings = [(nodes[k][0], nodes[count + k][0], 0.5 * FF) for k in range(count)]
    return make_network(nodes + list(extra), resistors, couplings, pins)


def test_fingerprint():
    network = twin_chains()

    # 28 nodes at 1 fF, 14 couplings of 0.5 fF and 26 resistors of 20 ohm
    print_ = fit.fingerprint(network)
    assert (print_.nodes, print_.resistors, print_.couplings) == (28, 26, 14)
    assert print_.total_ff == pytest.approx(35.0, rel=1e-12, abs=0)
    assert print_.total_ohm == pytest.approx(520.0, rel=1e-12, abs=0)


def fitted_for(tmp_path, network, full_nets=("victim",)):
    path = tmp_path / "reduction.toml"
    fit.write_fitted(path, [fitted(full_nets=full_nets, fingerprint=fit.fingerprint(network))], "isocross fit")
    return path


def test_fitted_threshold_of_the_same_extraction(tmp_path):
    network = twin_chains()
    path = fitted_for(tmp_path, network)
    assert fit.fitted_threshold(path, CORNER, network).full_nets == ("victim",)


def test_fitted_threshold_refuses_one_more_node(tmp_path):
    path = fitted_for(tmp_path, twin_chains())
    grown = twin_chains(extra=[("u5:A", "victim", 0.0)])
    with pytest.raises(FitError, match=r"fitted on an extraction of 28 nodes, .* this one has 29 nodes, "):
        fit.fitted_threshold(path, CORNER, grown)


@pytest.mark.parametrize("share, passes", [(0.99e-6, True), (1.01e-6, False), (-0.99e-6, True), (-1.01e-6, False)])
def test_fitted_threshold_total_tolerance(tmp_path, share, passes):
    network = twin_chains()
    path = fitted_for(tmp_path, network)
    network.ground_cap[5] += share * 35.0 * FF
    if passes:
        fit.fitted_threshold(path, CORNER, network)
    else:
        with pytest.raises(FitError, match=r"run isocross fit --corner tt_025C_1v80"):
            fit.fitted_threshold(path, CORNER, network)


def test_fitted_threshold_refuses_a_kept_net_not_in_the_network(tmp_path):
    network = twin_chains()
    path = fitted_for(tmp_path, network, ("victim", "nokit_net"))
    with pytest.raises(FitError, match=r"net nokit_net kept whole is not in the network"):
        fit.fitted_threshold(path, CORNER, network)


# nets kept whole by the reduction

def test_kept_net_keeps_every_node():
    network = twin_chains()

    # each inner node: 1.5 fF over 2 / 20 ohm is 0.015 ps, far below the threshold
    reduced = reduce_network(network, 1e-12, keep_nets=["victim"])
    victim, aggressor = reduced.net_index("victim"), reduced.net_index("aggressor")
    assert list(reduced.node_names[n] for n in reduced.nodes_of(victim)) == \
        ["u1:X"] + [f"victim:{k}" for k in range(1, 13)] + ["u2:A"]
    assert sorted(reduced.node_names[n] for n in reduced.nodes_of(aggressor)) == ["u3:X", "u4:A"]
    for net in ("victim", "aggressor"):
        assert reduced.total_cap(reduced.net_index(net)) == pytest.approx(21.0 * FF, rel=1e-12, abs=0)

    # without it both chains shrink alike
    both = reduce_network(network, 1e-12)
    assert len(both.nodes_of(both.net_index("victim"))) == len(both.nodes_of(both.net_index("aggressor"))) == 2


def test_kept_net_unknown():
    with pytest.raises(KeyError, match="no net 'nokit_net' in the network"):
        reduce_network(twin_chains(), 1e-12, keep_nets=["nokit_net"])


def test_fitted_corners_of_no_file(tmp_path):
    assert fit.fitted_corners(tmp_path / "reduction.toml", pdk.CORNERS) == {}


def test_fitted_corners_of_the_committed_file():
    assert sorted(fit.fitted_corners(fit.FITTED, pdk.CORNERS)) == sorted(pdk.CORNERS)


@pytest.mark.parametrize("text, message", [
    ("[tt_025C_1v80\n", r"reduction\.toml: "),
    ("[nokit_corner]\ntau_ps = 1.0\n", r"reduction\.toml: nokit_corner is not a corner"),
    ("[tt_025C_1v80]\ntau_ps = 1.0\n", r"reduction\.toml \[tt_025C_1v80\]: "),
])
def test_fitted_corners_of_a_garbled_file_fail(tmp_path, text, message):
    path = tmp_path / "reduction.toml"
    path.write_text(text)
    with pytest.raises(FitError, match=message):
        fit.fitted_corners(path, pdk.CORNERS)


def scaled(network, factor):
    """The same network with every resistor scaled, as a change of every sheet and contact resistance gives."""
    from dataclasses import replace as replaced
    return replaced(network, res_ohm=network.res_ohm * factor)


@pytest.mark.parametrize("factor, same", [(1 + 0.5 * fit.SAME_TOTAL, True), (1 + 2 * fit.SAME_TOTAL, False),
                                          (1 - 2 * fit.SAME_TOTAL, False)])
def test_fitted_threshold_just_inside_and_past_the_resistance_bound(tmp_path, factor, same):
    path = fitted_for(tmp_path, twin_chains())
    if same:
        assert fit.fitted_threshold(path, CORNER, scaled(twin_chains(), factor)).full_nets == ("victim",)
    else:
        with pytest.raises(FitError, match=r"and 520.000 ohm, this one has 28 nodes, 35.000 fF and 5(19.999|20.001) ohm"):
            fit.fitted_threshold(path, CORNER, scaled(twin_chains(), factor))


def routed_pair(style):
    """A met1 route and a met2 route beside it, as the network builder gives them from the style's sheet
    resistance."""
    from isocross.extraction import network as builder_module
    from isocross.extraction.routes import Segment

    builder = builder_module._Builder()
    builder_module.route_network(builder, "victim", 0, (Segment("met1", 0.0, 0.0, 30.0, 0.0, 0.14),), (), style,
                                 10.0)
    builder_module.route_network(builder, "aggressor", 1, (Segment("met2", 0.0, 0.5, 30.0, 0.5, 0.14),), (),
                                 style, 10.0)
    count = len(builder.names)
    res = np.array(builder.res, dtype=float).reshape(-1, 3)
    return RCNetwork(list(builder.names), np.array(builder.net_of, dtype=np.int64), ["victim", "aggressor"],
                     np.full(count, 1.0 * FF), res[:, 0].astype(np.int64), res[:, 1].astype(np.int64), res[:, 2],
                     np.array([0]), np.array([count - 1]), np.array([0.5 * FF]), {})


def test_reduce_refuses_a_threshold_fitted_before_a_change_of_sheet_resistance(tmp_path, monkeypatch):
    from dataclasses import replace as replaced

    from isocross import cli
    from isocross.extraction.rc import save_network
    from isocross.extraction.tech import read_tech_style

    style = read_tech_style("ngspice()")
    path = fitted_for(tmp_path, routed_pair(style), full_nets=())

    # met1's sheet resistance 1% higher: the same nodes, resistors and capacitance
    changed = replaced(style, sheet_ohm_sq={**style.sheet_ohm_sq, "met1": style.sheet_ohm_sq["met1"] * 1.01})
    now = routed_pair(changed)
    before = fit.fingerprint(routed_pair(style))
    after = fit.fingerprint(now)
    assert (after.nodes, after.resistors, after.couplings, after.total_ff) == \
        (before.nodes, before.resistors, before.couplings, before.total_ff)
    assert after.total_ohm > before.total_ohm

    save_network(now, tmp_path / "network.npz")
    monkeypatch.setattr(cli, "network_path", lambda corner: tmp_path / "network.npz")
    monkeypatch.setattr(cli, "fitted_file", lambda corner=None: path)
    with pytest.raises(FitError, match=rf"{re.escape(str(path))} \[{CORNER}\]: fitted on an extraction of .* ohm, "
                                       rf"this one has .* ohm; run isocross fit"):
        cli.reduce_block(CORNER, None)


def test_fault_builds_that_extract_again_reduce_at_the_committed_threshold():
    """A fault planted in the network builder moves the extraction's resistance, so reduce refuses the fitted
    threshold for its network; its build names the same threshold with --tau."""
    import shlex
    import tomllib

    spec = tomllib.loads((pdk.ROOT / "signoff" / "isocross.toml").read_text())
    extracting = [fault for fault in spec["fault"] if " extract " in f" {fault['build']} "]
    assert {fault["name"] for fault in extracting} == {"resistance_half", "resistance_double"}
    for fault in extracting:
        for step in fault["build"].split("&&"):
            words = shlex.split(step)
            if "reduce" not in words:
                continue
            corner = words[words.index("--corner") + 1]
            tau = float(words[words.index("--tau") + 1])
            assert tau == fit.read_fitted(fit.FITTED, corner).tau_ps, fault["name"]


# whether isocross run fits a user's block first

def test_holds_fit_of_the_same_extraction_only(tmp_path):
    network = twin_chains()
    assert not fit.holds_fit(tmp_path / "reduction.toml", CORNER, network, [CORNER, "ss_100C_1v60"])
    path = fitted_for(tmp_path, network)
    assert fit.holds_fit(path, CORNER, network, [CORNER, "ss_100C_1v60"])
    assert not fit.holds_fit(path, "ss_100C_1v60", network, [CORNER, "ss_100C_1v60"])
    assert not fit.holds_fit(path, CORNER, twin_chains(extra=[("u5:A", "victim", 0.0)]), [CORNER])


def test_holds_fit_of_a_garbled_file_fails(tmp_path):
    path = tmp_path / "reduction.toml"
    path.write_text("[tt_025C_1v80\n")
    with pytest.raises(FitError, match=re.escape(str(path))):
        fit.holds_fit(path, CORNER, twin_chains(), [CORNER])
