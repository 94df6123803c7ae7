import numpy as np
import pytest
from scipy.optimize import brentq

from isocross.analysis import analyses
from isocross.extraction.rc import Pin
from isocross.kit import pdk
from isocross.kit.liberty import kit_liberty, read_thresholds
from isocross.spice import decks, lumped
from isocross.spice.lumped import LumpedCluster, LumpedDeck, LumpedNet, Stimulus
from isocross.spice.pins import measure_pin_caps

pytestmark = pytest.mark.slow

FLOP = "sky130_fd_sc_hd__dfxtp_1"
CORNER = "tt_025C_1v80"
VDD = 1.8
FF = 1e-15

# victim: an input port through 2 kohm to a dfxtp_1 CLK
OHM = 2000.0
GROUND = 60 * FF
LOADS = 10 * FF
COUPLING = 10 * FF

# a stiff port-driven aggressor, so that its far node follows its ideal ramp
AGGRESSOR_OHM = 10.0
AGGRESSOR_SLEW = 20e-12

STEP = 1e-12
START = (0.2e-9, 1.4e-9)
STOP = 2.6e-9


def cluster():
    victim = LumpedNet("vic", Pin("", "vic", "I"), "", OHM, GROUND, LOADS)
    aggressor = LumpedNet("agg", Pin("", "agg", "I"), "", AGGRESSOR_OHM, 2 * FF, 0.0)
    return LumpedCluster(victim, Pin("ff", "CLK"), FLOP, (aggressor,), (COUPLING,))


def far_capacitance(sink):
    """The far node's capacitance: half the wire, the loads, the far half of the coupling to the held
    aggressor (an ideal source behind 10 ohm, so a ground) and the sink pin."""
    return GROUND / 2 + LOADS + COUPLING / 2 + sink


def ramp_share(t, ramp, tau):
    """Far node of one RC under a rail-to-rail ramp of `ramp` seconds from t = 0, as a share of the swing."""
    during = (t - tau * (1 - np.exp(-t / tau))) / ramp
    after = 1 - tau / ramp * (np.exp(ramp / tau) - 1) * np.exp(-t / tau)
    return np.where(t < ramp, np.where(t > 0, during, 0.0), after)


def hand_delay(ramp, level, tau):
    """Stage delay from the ramp's pass through `level` to the far node's."""
    return brentq(lambda t: ramp_share(t, ramp, tau) - level, 1e-15, ramp + 20 * tau) - level * ramp


def hand_pushout(family, ramp, level, tau, span, lead):
    """Far node crossing shift under an aggressor ramp of `span` seconds that starts `lead` before the quiet
    crossing, by superposition: the far half of the coupling injects a current that decays with tau."""
    middle = brentq(lambda t: ramp_share(t, ramp, tau) - level, 1e-15, ramp + 20 * tau)
    start = middle - lead

    # against the victim in a slowdown, with it in a speedup
    sign = -1.0 if family == "slowdown" else 1.0
    kick = sign * (COUPLING / 2) * OHM / span

    def bump(t):
        during = kick * (1 - np.exp(-(t - start) / tau))
        after = kick * (1 - np.exp(-span / tau)) * np.exp(-(t - start - span) / tau)
        return np.where(t < start, 0.0, np.where(t < start + span, during, after))

    grid = np.linspace(0, middle + 10 * tau, 200001)
    share = ramp_share(grid, ramp, tau) + bump(grid) - level
    index = np.flatnonzero((share[:-1] < 0) & (share[1:] >= 0))
    pick = index[-1] if family == "slowdown" else index[0]
    crossed = brentq(lambda t: ramp_share(t, ramp, tau) + bump(t) - level, grid[pick], grid[pick + 1])
    return crossed - middle


@pytest.fixture(scope="module")
def runs(tmp_path_factory, extracted_cells):
    folder = tmp_path_factory.mktemp("lumped")
    netlist = extracted_cells(FLOP)
    header = folder / "header.spice"
    header.write_text(pdk.corner_header("tt", 25))
    thresholds = read_thresholds(kit_liberty(CORNER))
    pin = measure_pin_caps([(FLOP, "CLK")], header, netlist, VDD, folder / "pins")
    sink = {edge: pin[(FLOP, "CLK", edge)] for edge in analyses.EDGES}

    # the aggressor's input crosses its threshold at the victim's hand-calculated sink crossing
    rise, fall = decks.ramp_times(analyses.VICTIM_SLEW, thresholds)
    expected = {"rise": hand_delay(rise, thresholds.input_rise, OHM * far_capacitance(sink["rise"])),
                "fall": hand_delay(fall, 1 - thresholds.input_fall, OHM * far_capacitance(sink["fall"]))}
    crossing = (START[0] + thresholds.input_rise * rise + expected["rise"],
                START[1] + (1 - thresholds.input_fall) * fall + expected["fall"])
    quiet = Stimulus("quiet", START, analyses.VICTIM_SLEW)
    aligned = Stimulus("aligned", START, analyses.VICTIM_SLEW, (crossing,), (AGGRESSOR_SLEW,))

    results = {}
    for family in analyses.FAMILIES:
        deck = LumpedDeck(cluster(), family, netlist, header, VDD, CORNER, thresholds)
        results[family] = lumped.run_lumped(deck, quiet, [aligned], STEP, STOP, folder / family)
    return sink, expected, results, thresholds


@pytest.mark.parametrize("edge", analyses.EDGES)
def test_quiet_delay_of_a_port_driven_victim_against_hand_calculation(runs, edge):
    sink, expected, results, _ = runs
    print(f"{edge}: sink pin {sink[edge] / FF:.3f} fF, tau {OHM * far_capacitance(sink[edge]) * 1e12:.2f} ps, "
          f"hand {expected[edge] * 1e12:.2f} ps, ngspice "
          + ", ".join(f"{family} {run.quiet[edge] * 1e12:.2f} ps" for family, run in results.items()))

    # the sink pin is nonlinear and taken as its measured charge over a full swing
    for run in results.values():
        assert run.quiet[edge] == pytest.approx(expected[edge], rel=0.03, abs=0)


@pytest.mark.parametrize("edge", analyses.EDGES)
def test_aligned_aggressor_slows_and_speeds_the_victim(runs, edge):
    sink, _, results, thresholds = runs
    slow = results["slowdown"].pushout["aligned"][edge]
    fast = results["speedup"].pushout["aligned"][edge]
    print(f"{edge}: slowdown {slow * 1e12:.2f} ps, speedup {fast * 1e12:.2f} ps")
    assert slow > 5e-12
    assert fast < -5e-12


@pytest.mark.parametrize("family", analyses.FAMILIES)
@pytest.mark.parametrize("edge", analyses.EDGES)
def test_pushout_against_hand_calculation(runs, family, edge):
    sink, _, results, th = runs
    tau = OHM * far_capacitance(sink[edge])
    rise, fall = decks.ramp_times(analyses.VICTIM_SLEW, th)
    ramp, level = (rise, th.input_rise) if edge == "rise" else (fall, 1 - th.input_fall)

    # the aggressor net moves against the victim in a slowdown
    aggressor_rises = (edge == "rise") == (family == "speedup")
    a_rise, a_fall = decks.ramp_times(AGGRESSOR_SLEW, th)
    span, lead = (a_rise, th.input_rise * a_rise) if aggressor_rises else (a_fall, (1 - th.input_fall) * a_fall)
    expected = hand_pushout(family, ramp, level, tau, span, lead)
    measured = results[family].pushout["aligned"][edge]
    print(f"{family} {edge}: ngspice {measured * 1e12:.2f} ps, hand {expected * 1e12:.2f} ps")
    assert measured == pytest.approx(expected, rel=0.1, abs=0)
