import numpy as np
import pytest
from scipy.optimize import brentq

from isocross.kit.liberty import Thresholds
from isocross.spice.waveform import MeasureError, crossing, crossings, edge, glitch_peak, stage_delay, transition

PS = 1e-12
KIT = Thresholds(0.5, 0.5, 0.5, 0.5, 0.2, 0.2, 0.8, 0.8, 1.0)
SKEWED = Thresholds(input_rise=0.4, input_fall=0.6, output_rise=0.3, output_fall=0.7,
                    slew_lower_rise=0.1, slew_lower_fall=0.3, slew_upper_rise=0.9, slew_upper_fall=0.7,
                    slew_derate=0.5)


def ramp(t, begin, end, low, high):
    return np.interp(t, [begin, end], [low, high])


def test_crossings_of_ramp():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0]) * PS
    v = np.array([0.0, 0.5, 1.5, 2.0, 0.0])
    times, directions = crossings(t, v, 0.9)
    np.testing.assert_allclose(times, [1.4 * PS, 3.55 * PS], rtol=1e-12)
    assert list(directions) == [1, -1]


def test_interpolation_against_exact_value():
    # 1.8 V over 137 ps, sampled every 10 ps from 3 ps, so no sample sits on a threshold
    t = np.arange(3.0, 400.0, 10.0) * PS
    v = ramp(t, 50 * PS, 187 * PS, 0.0, 1.8)
    for level in (0.36, 0.9, 1.44, 0.123):
        exact = 50 * PS + level / 1.8 * 137 * PS
        assert crossing(t, v, level, True) == pytest.approx(exact, rel=1e-12, abs=1e-24)
    falling = 1.8 - v
    assert crossing(t, falling, 0.5, False) == pytest.approx(50 * PS + 1.3 / 1.8 * 137 * PS, rel=1e-12, abs=0)


def test_crossing_in_last_interval():
    t = np.array([0.0, 10.0, 20.0, 30.0]) * PS
    v = np.array([1.8, 1.8, 1.8, 0.0])
    assert crossing(t, v, 0.36, False, "first") == pytest.approx(28 * PS, rel=1e-12, abs=0)
    assert crossing(t, 1.8 - v, 0.36, True, "last") == pytest.approx(22 * PS, rel=1e-12, abs=0)


def test_sample_on_level_counts_once():
    t = np.array([0.0, 1.0, 2.0])
    times, directions = crossings(t, np.array([0.0, 0.9, 1.8]), 0.9)
    assert list(times) == [1.0] and list(directions) == [1]


def test_non_monotonic_edge_first_and_last():
    t = np.array([0, 10, 20, 30, 40, 50, 60]) * PS
    v = np.array([0.0, 1.0, 0.8, 0.6, 1.2, 1.8, 1.8])
    first = crossing(t, v, 0.9, True, "first")
    last = crossing(t, v, 0.9, True, "last")
    assert first == pytest.approx(9 * PS, rel=1e-6, abs=0)
    assert last == pytest.approx(35 * PS, rel=1e-6, abs=0)
    assert crossing(t, v, 0.9, False) == pytest.approx(15 * PS, rel=1e-6, abs=0)


def test_never_crosses():
    t = np.linspace(0, 100 * PS, 11)
    v = np.full_like(t, 0.3)
    with pytest.raises(MeasureError, match=r"v\(xsink\): no rising crossing of 0.9 V"):
        crossing(t, v, 0.9, True, label="v(xsink)")
    with pytest.raises(MeasureError, match="no falling crossing"):
        crossing(t, ramp(t, 0, 100 * PS, 0.0, 1.8), 0.9, False)


def test_window_just_inside_and_just_outside():
    t = np.linspace(0, 100 * PS, 11)
    v = ramp(t, 0, 100 * PS, 0.0, 1.8)
    assert crossing(t, v, 0.9, True, start=50 * PS) == pytest.approx(50 * PS, rel=1e-6, abs=0)
    assert crossing(t, v, 0.9, True, stop=50 * PS) == pytest.approx(50 * PS, rel=1e-6, abs=0)
    with pytest.raises(MeasureError, match="no rising crossing"):
        crossing(t, v, 0.9, True, start=50.001 * PS)
    with pytest.raises(MeasureError, match="no rising crossing"):
        crossing(t, v, 0.9, True, stop=49.999 * PS)


def test_window_outside_simulation():
    t = np.linspace(0, 100 * PS, 11)
    v = ramp(t, 0, 100 * PS, 0.0, 1.8)
    with pytest.raises(MeasureError, match="outside the simulated"):
        crossing(t, v, 0.9, True, stop=101 * PS)
    with pytest.raises(MeasureError, match="empty window"):
        crossing(t, v, 0.9, True, start=60 * PS, stop=60 * PS)


def test_garbled_waveforms():
    with pytest.raises(MeasureError, match=r"v\(a\): time goes backwards at index 2"):
        crossings([0.0, 2.0, 1.0], [0.0, 1.0, 2.0], 0.5, label="v(a)")
    with pytest.raises(MeasureError, match="differ in shape"):
        crossings([0.0, 1.0], [0.0, 1.0, 2.0], 0.5)
    with pytest.raises(MeasureError, match="not finite"):
        crossings([0.0, 1.0], [0.0, np.nan], 0.5)
    with pytest.raises(ValueError, match="which must be"):
        crossing([0.0, 1.0], [0.0, 1.0], 0.5, True, "worst")


def test_stage_delay_uses_input_thresholds_at_both_ends():
    vdd = 1.8
    t = np.arange(0, 1001, 1.0) * PS
    v_in = ramp(t, 100 * PS, 300 * PS, 0.0, vdd)
    v_out = ramp(t, 250 * PS, 450 * PS, vdd, 0.0)
    delay = stage_delay(t, v_in, v_out, vdd, SKEWED, True, False, 0.0, 1000 * PS, sense="max")
    # input rising at 40 %, sink falling at input_threshold_pct_fall = 60 %
    assert delay == pytest.approx((250 + 0.4 * 200) * PS - (100 + 0.4 * 200) * PS, rel=1e-9, abs=0)
    delay = stage_delay(t, vdd - v_in, vdd - v_out, vdd, SKEWED, False, True, 0.0, 1000 * PS, sense="min")
    assert delay == pytest.approx((250 + 0.4 * 200) * PS - (100 + 0.4 * 200) * PS, rel=1e-9, abs=0)


def test_stage_delay_sense_picks_sink_crossing():
    vdd = 1.8
    t = np.array([0, 100, 200, 300, 400, 500, 600, 700]) * PS
    v_in = np.array([0, 0, 1.8, 1.8, 1.8, 1.8, 1.8, 1.8])
    v_out = np.array([1.8, 1.8, 1.8, 0.0, 1.2, 0.0, 0.0, 0.0])
    for sense in ("max", "slowdown"):
        delay = stage_delay(t, v_in, v_out, vdd, KIT, True, False, 0.0, 700 * PS, sense=sense)
        assert delay == pytest.approx(425 * PS - 150 * PS, rel=1e-6, abs=0)
    for sense in ("min", "speedup"):
        delay = stage_delay(t, v_in, v_out, vdd, KIT, True, False, 0.0, 700 * PS, sense=sense)
        assert delay == pytest.approx(250 * PS - 150 * PS, rel=1e-6, abs=0)


def test_stage_delay_needs_a_sense():
    t = np.linspace(0, 100 * PS, 11)
    v_in = ramp(t, 0, 40 * PS, 0.0, 1.8)
    v_out = ramp(t, 40 * PS, 80 * PS, 1.8, 0.0)
    with pytest.raises(TypeError, match="sense"):
        stage_delay(t, v_in, v_out, 1.8, KIT, True, False, 0.0, 100 * PS)
    with pytest.raises(TypeError):
        stage_delay(t, v_in, v_out, 1.8, KIT, True, False, 0.0, 100 * PS, "first")
    for wrong in ("last", "first", "setup", ""):
        with pytest.raises(ValueError, match=f"sense must be one of max, slowdown, min, speedup, not '{wrong}'"):
            stage_delay(t, v_in, v_out, 1.8, KIT, True, False, 0.0, 100 * PS, sense=wrong)


def lifted_victim(t_ps):
    # victim at 2.7 mV/ps reaches 750 mV at 300 ps, when an aggressor edge of 1 ps adds 150 mV
    # that decays with 20 ps
    x = t_ps - 300.0
    bump = 0.15 * np.clip(x, 0.0, 1.0) * np.exp(-np.maximum(x - 1.0, 0.0) / 20.0)
    return np.clip(0.75 + 2.7e-3 * x, 0.0, 1.8) + bump


def test_speedup_counts_the_early_crossing_of_a_lifted_edge():
    vdd = 1.8
    # samples on the aggressor's corners, so the early crossing interpolates exactly
    t_ps = np.arange(0.0, 900.0, 0.5)
    quiet = 300.0 + 0.15 / 2.7e-3
    early = brentq(lambda x: lifted_victim(x) - 0.9, 300.0, 301.0, xtol=1e-12)
    late = brentq(lambda x: lifted_victim(x) - 0.9, 325.0, quiet, xtol=1e-12)
    assert quiet - early == pytest.approx(54.6, abs=0.05)
    assert quiet - late == pytest.approx(4.6, abs=0.05)

    # inverter driver, input falling through 900 mV at 100 ps
    v_in = ramp(t_ps, 50.0, 150.0, vdd, 0.0)
    rising = lifted_victim(t_ps)
    for sense, sink in (("speedup", early), ("min", early), ("slowdown", late), ("max", late)):
        delay = stage_delay(t_ps * PS, v_in, rising, vdd, KIT, False, True, 0.0, 899 * PS, sense=sense)
        assert delay == pytest.approx((sink - 100.0) * PS, abs=1e-3 * PS)

    # the same edge falling, pushed down by the aggressor
    falling = vdd - rising
    for sense, sink in (("speedup", early), ("min", early), ("slowdown", late), ("max", late)):
        delay = stage_delay(t_ps * PS, vdd - v_in, falling, vdd, KIT, True, False, 0.0, 899 * PS, sense=sense)
        assert delay == pytest.approx((sink - 100.0) * PS, abs=1e-3 * PS)


def test_stage_delay_takes_first_input_crossing():
    vdd = 1.8
    t = np.array([0, 100, 200, 300, 400, 500]) * PS
    v_in = np.array([0.0, 1.8, 0.0, 1.8, 1.8, 1.8])
    v_out = np.array([1.8, 1.8, 1.8, 1.8, 0.0, 0.0])
    for sense in ("max", "min"):
        delay = stage_delay(t, v_in, v_out, vdd, KIT, True, False, 0.0, 500 * PS, sense=sense)
        assert delay == pytest.approx(300 * PS, rel=1e-6, abs=0)


def test_stage_delay_names_the_node():
    t = np.linspace(0, 100 * PS, 11)
    quiet = np.zeros_like(t)
    with pytest.raises(MeasureError, match=r"^v\(xsink\): no falling crossing"):
        stage_delay(t, ramp(t, 0, 50 * PS, 0, 1.8), quiet, 1.8, KIT, True, False, 0.0, 100 * PS,
                    sense="max", labels=("v(xdrv)", "v(xsink)"))


def test_transition_rising_and_falling():
    vdd = 1.6
    t = np.arange(0, 1001, 7.0) * PS
    up = ramp(t, 200 * PS, 500 * PS, 0.0, vdd)
    assert transition(t, up, vdd, KIT, True, 0.0, 994 * PS) == pytest.approx(180 * PS, rel=1e-9, abs=0)
    # derate 0.5 doubles the 10 % to 90 % time
    assert transition(t, up, vdd, SKEWED, True, 0.0, 994 * PS) == pytest.approx(2 * 240 * PS, rel=1e-9, abs=0)
    down = vdd - up
    assert transition(t, down, vdd, KIT, False, 0.0, 994 * PS) == pytest.approx(180 * PS, rel=1e-9, abs=0)
    assert transition(t, down, vdd, SKEWED, False, 0.0, 994 * PS) == pytest.approx(2 * 120 * PS, rel=1e-9, abs=0)


def test_transition_of_last_edge():
    vdd = 1.8
    t = np.array([0, 100, 200, 300, 400, 500, 600]) * PS
    v = np.array([0.0, 1.8, 1.8, 0.0, 0.0, 1.8, 1.8])
    assert transition(t, v, vdd, KIT, True, 0.0, 600 * PS) == pytest.approx(60 * PS, rel=1e-6, abs=0)
    dipped = np.array([0.0, 0.0, 1.8, 1.0, 1.8, 1.8, 1.8])
    # dip to 1.0 V stays above the 20 % level, so the edge runs from the first 20 % pass
    assert transition(t, dipped, vdd, KIT, True, 0.0, 600 * PS) == pytest.approx(355 * PS - 120 * PS, rel=1e-6, abs=0)


def test_transition_without_edge():
    t = np.linspace(0, 100 * PS, 11)
    with pytest.raises(MeasureError, match=r"v\(q\): no rising crossing of 1.44 V"):
        transition(t, ramp(t, 0, 100 * PS, 0, 1.2), 1.8, KIT, True, 0.0, 100 * PS, label="v(q)")


def test_glitch_peak_larger_magnitude_wins_both_orders():
    t = np.array([0, 10, 20, 30, 40, 50, 60]) * PS
    positive_first = np.array([0.0, 0.05, 0.0, -0.08, 0.0, 0.0, 0.0])
    negative_first = np.array([0.0, -0.05, 0.0, 0.08, 0.0, 0.0, 0.0])
    assert glitch_peak(t, positive_first, 0.0, 0.0, 60 * PS) == pytest.approx(-80.0, rel=1e-6, abs=0)
    assert glitch_peak(t, negative_first, 0.0, 0.0, 60 * PS) == pytest.approx(80.0, rel=1e-6, abs=0)
    assert glitch_peak(t, -positive_first, 0.0, 0.0, 60 * PS) == pytest.approx(80.0, rel=1e-6, abs=0)
    assert glitch_peak(t, -negative_first, 0.0, 0.0, 60 * PS) == pytest.approx(-80.0, rel=1e-6, abs=0)


def test_glitch_peak_in_millivolts_from_either_rail():
    t = np.array([0, 10, 20, 30]) * PS
    assert glitch_peak(t, np.array([1.8, 1.8, 1.71, 1.8]), 1.8, 0.0, 30 * PS) == pytest.approx(-90.0, rel=1e-6, abs=0)
    assert glitch_peak(t, np.array([0.0, 0.0, 0.0123, 0.0]), 0.0, 0.0, 30 * PS) == pytest.approx(12.3, rel=1e-6, abs=0)
    # 15 mV is the bound on glitch peaks, so one just past it must read 15.1 and not 0.0151
    assert glitch_peak(t, np.array([0.0, 0.0151, 0.0, 0.0]), 0.0, 0.0, 30 * PS) == pytest.approx(15.1, rel=1e-6, abs=0)


def test_glitch_peak_window():
    t = np.array([0, 10, 20, 30, 40]) * PS
    v = np.array([0.0, 0.5, 0.0, 0.02, 0.0])
    assert glitch_peak(t, v, 0.0, 20 * PS, 40 * PS) == pytest.approx(20.0, rel=1e-6, abs=0)
    # window edge inside a slope takes the interpolated value
    assert glitch_peak(t, v, 0.0, 15 * PS, 40 * PS) == pytest.approx(250.0, rel=1e-6, abs=0)
    # and inside the last interval
    late = np.array([0.0, 0.0, 0.0, 0.0, -0.05])
    assert glitch_peak(t, late, 0.0, 20 * PS, 33 * PS) == pytest.approx(-15.0, rel=1e-6, abs=0)
    with pytest.raises(MeasureError, match="outside the simulated"):
        glitch_peak(t, v, 0.0, -1 * PS, 40 * PS)


def test_glitch_peak_garbled_input():
    t = np.array([0, 10, 20, 30]) * PS
    with pytest.raises(MeasureError, match=r"^v\(xsink\): rail nan V is not finite"):
        glitch_peak(t, np.zeros(4), float("nan"), 0.0, 30 * PS, label="v(xsink)")
    with pytest.raises(MeasureError, match=r"^v\(xsink\): waveform holds a value that is not finite"):
        glitch_peak(t, np.array([0.0, np.nan, 0.0, 0.0]), 0.0, 0.0, 30 * PS, label="v(xsink)")


# double edges at 0.9 V, sampled every 10 ps

STEPS = np.arange(0, 9) * 10 * PS


@pytest.mark.parametrize("low, double", [(0.9, False), (0.8999, True)])
def test_dip_that_reaches_the_threshold_is_one_crossing(low, double):
    rising = np.array([0.0, 0.5, 1.2, 1.0, low, 1.1, 1.8, 1.8, 1.8])
    for sign, level in ((1.0, 0.9), (-1.0, -0.9)):
        found = edge(STEPS, sign * rising, level, sign > 0)
        assert found.double is double
        if double:
            assert found.times[0] == pytest.approx(15.714285714 * PS, rel=1e-8, abs=0)
            assert found.dip == pytest.approx(sign * low, rel=0, abs=1e-12)
            assert found.depth == pytest.approx(1e-4, rel=0, abs=1e-12)
        else:
            assert len(found.times) == 1 and found.dip is None


@pytest.mark.parametrize("dips", [(0.7, 0.5), (0.5, 0.7)])
def test_deepest_of_two_dips(dips):
    v = np.array([0.0, 1.2, dips[0], 1.2, dips[1], 1.2, 1.8, 1.8, 1.8])
    found = edge(STEPS, v, 0.9, True)
    assert len(found.times) == 3
    assert found.dip == pytest.approx(0.5, rel=0, abs=1e-12)
    assert found.depth == pytest.approx(0.4, rel=0, abs=1e-12)
    falling = edge(STEPS, 1.8 - v, 0.9, False)
    assert falling.dip == pytest.approx(1.3, rel=0, abs=1e-12) and falling.depth == pytest.approx(0.4, abs=1e-12)


def test_edge_that_ends_mid_dip_fails():
    v = np.array([0.0, 0.5, 1.2, 1.0, 0.6, 0.5, 0.5, 0.5, 0.5])
    with pytest.raises(MeasureError, match=r"v\(sink\): crosses 0.9 V back at .* mid-dip"):
        edge(STEPS, v, 0.9, True, label="v(sink)")
    with pytest.raises(MeasureError, match="mid-dip"):
        edge(STEPS, 1.8 - v, 0.9, False)

    # the same dip inside a window that ends before it
    assert edge(STEPS, v, 0.9, True, 0.0, 25 * PS).times == pytest.approx((15.714285714 * PS,), rel=1e-8)


def test_edge_with_no_crossing_or_garbled_input_fails():
    with pytest.raises(MeasureError, match="no rising crossing of 0.9 V"):
        edge(STEPS, np.full(9, 0.5), 0.9, True)
    with pytest.raises(MeasureError, match="not finite"):
        edge(STEPS, np.array([0.0, np.nan, 1.8, 1.8, 1.8, 1.8, 1.8, 1.8, 1.8]), 0.9, True)
