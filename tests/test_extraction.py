import pytest

from isocross.benches import checks
from isocross.extraction import magic, network, routes, tech, victims
from isocross.kit import pdk
from isocross.pending import read_pending
from isocross.reduction.spef import read_spef, res_is_tree

BLOCK = pdk.ROOT / "tests" / "cases" / "block"
CORNER = "tt_025C_1v80"
pytestmark = pytest.mark.slow


@pytest.fixture(scope="module")
def design():
    return routes.read_def(BLOCK / "xtblock.def")


@pytest.fixture(scope="module")
def run():
    # the block's extraction is made by `isocross extract`, which make runs before the tests
    return magic.load_extraction("xtblock", CORNER, pdk.ROOT / "build" / CORNER / "magic")


@pytest.fixture(scope="module")
def block(run, design):
    return network.build_network(run, design, tech.read_tech_style(run.style))


@pytest.fixture(scope="module")
def openrcx():
    return read_spef(BLOCK / "xtblock.openrcx.spef")


def test_every_def_net_once_with_all_its_pins(block, design):
    net = block.network
    assert sorted(net.net_names) == sorted(design.nets)
    for name, def_net in design.nets.items():
        pins = {(p.instance, p.pin) for p in net.net_pins(net.net_index(name)).values()}
        assert pins == {(c.instance, c.pin) for c in def_net.connections}


def test_every_net_is_a_tree(block):
    for index in range(len(block.network.net_names)):
        assert res_is_tree(block.network, index), block.network.net_names[index]


def test_subtracted_pin_capacitance_is_the_cell_alone_extraction(block, tmp_path):
    # dfxtp_1 extracted alone from the block's own GDS, in the same style
    alone = magic.extract_block(BLOCK / "xtblock.gds", "sky130_fd_sc_hd__dfxtp_1", CORNER, tmp_path)
    cell = magic.read_ext(alone.ext("sky130_fd_sc_hd__dfxtp_1"))
    whole = {pin: sum(parts.values()) for pin, parts in cell.pin_capacitance().items()}
    assert whole["CLK"] == pytest.approx(0.49e-15, abs=0.01e-15)
    for net, pin in (("v[0]", "CLK"), ("v[1]", "D")):
        subtracted = block.reports[net].subtracted_pins[f"rx[0].dfxtp:{pin}"]
        assert subtracted == pytest.approx(whole[pin], rel=0, abs=1e-21)
    assert block.reports["v[0]"].shortfall == 0.0


def test_sample_victims_hold_coupling_after_the_subtraction(block):
    for net, cell, pin, _ in victims.sample_victims(block.network):
        report = block.reports[net]
        assert report.total == pytest.approx(report.magic_total - report.subtracted + report.shortfall, rel=1e-9,
                                             abs=1e-21)
        assert report.coupling > 0.1 * report.total, net


def test_coupling_halves_against_openrcx_are_the_listed_misses(block, openrcx):
    nets = [net for net, *_ in victims.sample_victims(block.network)]
    wanted = checks.half_misses(block.network, openrcx, nets, CORNER)
    listed = {row.key: row.reason for row in read_pending(pdk.ROOT / "signoff" / "pending")
              if row.key.startswith("miss:coupling-halves:")}
    assert listed == wanted


def test_reduced_block_spef_reads_in_opensta(block, design, tmp_path):
    from isocross.kit.liberty import kit_liberty
    from isocross.reduction import reduce
    from isocross.reduction.spef import pin_directions, write_spef
    from isocross.sta import sta

    reduced = reduce.reduce_network(block.network, 0.1e-12)
    assert len(reduced.node_names) < len(block.network.node_names) / 2
    spef = tmp_path / "block.spef"
    write_spef(reduced, spef, "xtblock", *pin_directions(reduced))
    back = read_spef(spef)
    assert sorted(back.net_names) == sorted(block.network.net_names)
    for net in ("v[0]", "v[1]"):
        assert back.total_cap(back.net_index(net)) == pytest.approx(
            block.network.total_cap(block.network.net_index(net)), rel=1e-6, abs=0)
    check = sta.check_spef(BLOCK / "xtblock.v", kit_liberty(CORNER), spef, BLOCK / "xtblock.sdc", "xtblock",
                           tmp_path / "sta", sta.def_pins(design))
    assert check.unrouted == []
