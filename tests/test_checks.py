import math
import numpy as np
import pytest

from isocross.benches import checks
from isocross.extraction.rc import Pin, RCNetwork


def chain(r1, r2, cc_victim=(1,), cc=(2e-15,), other_cc=1e-15):
    """Victim v: driver u:Y - v:1 - sink f:D; net x beside it with a node of its own, net y with another."""
    names = ["u:Y", "v:1", "f:D", "x:1", "y:1", "w:A", "w:B"]
    node_net = np.array([0, 0, 0, 1, 2, 1, 2])
    cc_a = list(cc_victim) + [3]
    cc_b = [3] * len(cc_victim) + [4]
    farad = list(cc) + [other_cc]
    return RCNetwork(
        node_names=names, node_net=node_net, net_names=["v", "x", "y"], ground_cap=np.full(7, 1e-15),
        res_a=np.array([0, 1, 3, 4]), res_b=np.array([1, 2, 5, 6]), res_ohm=np.array([r1, r2, 10.0, 10.0]),
        cc_a=np.array(cc_a), cc_b=np.array(cc_b), cc_farad=np.array(farad),
        pins={0: Pin("u", "Y", "O"), 2: Pin("f", "D", "I"), 5: Pin("w", "A", "I"), 6: Pin("w", "B", "I")})


def test_half_misses_exactly_at_the_bound_and_just_past_it():
    ours, theirs = chain(300.0, 100.0), chain(100.0, 300.0)
    gap = abs(checks.driver_half_share(ours, "v") - checks.driver_half_share(theirs, "v"))
    for first, second in ((ours, theirs), (theirs, ours)):
        # a gap of exactly the bound is within it
        assert checks.half_misses(first, second, ["v"], "tt_025C_1v80", bound=gap) == {}
        past = checks.half_misses(first, second, ["v"], "tt_025C_1v80", bound=math.nextafter(gap, 0.0))
        assert list(past) == ["miss:coupling-halves:v"]


def test_half_share_by_hand():
    # v:1 is fed over 300 ohm, the far pin is 400 ohm away, so 200/300 of its coupling is in the driver half
    assert checks.driver_half_share(chain(300.0, 100.0), "v") == pytest.approx(2 / 3, rel=0, abs=1e-12)
    assert checks.driver_half_share(chain(100.0, 300.0), "v") == pytest.approx(1.0, rel=0, abs=1e-12)


def test_half_share_of_coupling_at_the_ends():
    assert checks.driver_half_share(chain(100.0, 100.0, cc_victim=(0,)), "v") == 1.0
    assert checks.driver_half_share(chain(100.0, 100.0, cc_victim=(2,)), "v") == pytest.approx(0.0, abs=1e-12)


def test_half_share_needs_coupling():
    with pytest.raises(ValueError, match="net v has no coupling"):
        checks.driver_half_share(chain(100.0, 100.0, cc_victim=(), cc=()), "v")


def test_strongest_aggressor_in_both_orders():
    for first, second in ((3e-15, 1e-15), (1e-15, 3e-15)):
        network = chain(100.0, 100.0)
        network.cc_a = np.array([1, 1, 3])
        network.cc_b = np.array([3, 4, 4])
        network.cc_farad = np.array([first, second, 1e-15])
        assert checks.strongest_aggressor(network, "v") == (("x", first) if first > second else ("y", second))


def test_comparison_by_hand():
    ours = chain(100.0, 100.0, cc=(2e-15,))
    theirs = chain(100.0, 100.0, cc=(4e-15,))
    row, = checks.against_openrcx(ours, theirs, [("v", "dfxtp_1:CLK")])
    # totals: three nodes of 1 fF plus the coupling
    assert row.total_ratio == pytest.approx(5 / 7, rel=1e-12, abs=0)
    assert row.coupling_ratio == pytest.approx(0.5, rel=1e-12, abs=0)
    assert row.aggressor == "x"


def test_comparison_without_openrcx_coupling_fails():
    ours = chain(100.0, 100.0)
    theirs = chain(100.0, 100.0, cc_victim=(), cc=())
    with pytest.raises(ValueError, match="no coupling to x"):
        checks.against_openrcx(ours, theirs, [("v", "dfxtp_1:CLK")])


def test_median_of_nothing_fails():
    with pytest.raises(ValueError, match="median of no values"):
        checks.median([])
    with pytest.raises(ValueError, match="not finite"):
        checks.median([1.0, math.nan])
    assert checks.median([3.0, 1.0, 2.0]) == 2.0
    assert checks.median([4.0, 1.0, 3.0, 2.0]) == 2.5
    assert checks.median(value for value in (7.0,)) == 7.0


def test_half_misses_just_past_the_bound():
    ours = chain(300.0, 100.0)   # 2/3
    inside = chain(100.0, 300.0)   # 1.0, 0.333 away
    assert checks.half_misses(ours, inside, ["v"], "tt_025C_1v80", bound=0.34) == {}
    rows = checks.half_misses(ours, inside, ["v"], "tt_025C_1v80", bound=0.33)
    assert rows == {"miss:coupling-halves:v": "driver-half coupling share 0.667 against OpenRCX's 1.000 at "
                                              "tt_025C_1v80 (bound 0.33)"}
    assert checks.half_misses(inside, ours, ["v"], "tt_025C_1v80", bound=0.33).keys() == rows.keys()
