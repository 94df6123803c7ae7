import json
import re
import time
from pathlib import Path

import pytest

from isocross.extraction import routes
from isocross.extraction.routes import Connection, LayoutError, Net, Segment, Shape, Via

CASES = Path(__file__).parent / "cases" / "layout"
BLOCK_DEF = Path(__file__).parent / "cases" / "block" / "xtblock.def"


def approx(value):
    return pytest.approx(value, abs=1e-9)


# json loading

def test_small_json_gives_micrometres_and_plain_names():
    design = routes.load_json(CASES / "small.json")

    assert design.name == "small"
    assert design.dbu == 1000
    assert design.power_nets == ("VPWR",)
    assert design.unconnected_nets == ("spare",)
    assert sorted(design.nets) == ["in", "v[3]"]

    driver = design.components["drv[3].u"]
    assert driver.cell == "sky130_fd_sc_hd__inv_2"
    assert driver.orient == "FS"
    assert (driver.x, driver.y) == (approx(1.84), approx(2.72))
    assert driver.box == (approx(1.84), approx(2.72), approx(3.68), approx(5.44))
    assert design.components["ff"].orient == "N"

    net = design.nets["v[3]"]
    assert net.use == "SIGNAL"
    assert [(c.instance, c.pin, c.direction) for c in net.connections] == [("drv[3].u", "Y", "O"), ("ff", "D", "I")]
    assert net.connections[0].shapes == (Shape("li1", approx(2.4), approx(3.0), approx(2.73), approx(4.0)),)
    assert net.segments[0] == Segment("met1", approx(2.565), approx(3.57), approx(6.11), approx(3.57), approx(0.14))
    assert net.vias[1] == Via(approx(6.11), approx(3.57), "li1", "met1", 1, "L1M1_PR_MR")

    # the vertical patch becomes a vertical wire over its full height
    assert net.segments[1] == Segment("met1", approx(6.11), approx(3.5), approx(6.11), approx(3.9), approx(0.14))

    port = design.nets["in"].connections[0]
    assert (port.instance, port.pin, port.direction) == ("", "in", "I")
    assert design.nets["in"].use == "CLOCK"


def test_garbled_json_fails_naming_file_and_line(tmp_path):
    text = (CASES / "small.json").read_text()
    garbled = tmp_path / "garbled.json"
    garbled.write_text(text[: len(text) // 2])
    with pytest.raises(LayoutError, match=rf"{re.escape(str(garbled))}:\d+: not valid JSON"):
        routes.load_json(garbled)


def test_missing_json_fails_naming_file(tmp_path):
    with pytest.raises(LayoutError, match=re.escape(str(tmp_path / "none.json"))):
        routes.load_json(tmp_path / "none.json")


def edited_json(tmp_path, edit):
    data = json.loads((CASES / "small.json").read_text())
    edit(data)
    path = tmp_path / "edited.json"
    path.write_text(json.dumps(data))
    return path


def test_net_without_segments_fails_naming_net(tmp_path):
    path = edited_json(tmp_path, lambda data: data["nets"][1].pop("segments"))
    with pytest.raises(LayoutError, match=rf"{re.escape(str(path))}: net v\[3\]: missing key 'segments'"):
        routes.load_json(path)


def test_short_segment_fails_naming_net(tmp_path):
    path = edited_json(tmp_path, lambda data: data["nets"][1]["segments"][0].pop())
    with pytest.raises(LayoutError, match=r"net v\[3\]: not enough values"):
        routes.load_json(path)


def test_feedthrough_pin_fails_naming_pin(tmp_path):
    def edit(data):
        data["nets"][1]["connections"][1]["io"] = "FEEDTHRU"

    with pytest.raises(LayoutError, match=r"net v\[3\]: ff:D has direction 'FEEDTHRU'"):
        routes.load_json(edited_json(tmp_path, edit))


def test_text_coordinate_fails_naming_pin(tmp_path):
    def edit(data):
        data["nets"][1]["connections"][0]["shapes"][0][2] = "3000"

    with pytest.raises(LayoutError, match=r"net v\[3\]: drv\[3\]\.u:Y: coordinate '3000'"):
        routes.load_json(edited_json(tmp_path, edit))


def test_unplaced_component_fails_naming_it(tmp_path):
    def edit(data):
        data["components"][1]["status"] = "UNPLACED"

    with pytest.raises(LayoutError, match=r"component ff: not placed"):
        routes.load_json(edited_json(tmp_path, edit))


def test_net_twice_fails(tmp_path):
    path = edited_json(tmp_path, lambda data: data["nets"].append(dict(data["nets"][2])))
    with pytest.raises(LayoutError, match=r"net in: appears twice"):
        routes.load_json(path)


# def checks that need no openroad

def test_missing_def_fails_naming_file(tmp_path):
    missing = tmp_path / "none.def"
    with pytest.raises(LayoutError, match=rf"{re.escape(str(missing))}: no such DEF file"):
        routes.read_def(missing)


def test_truncated_nets_section_fails_before_openroad(monkeypatch):
    monkeypatch.setattr(routes.shutil, "which", lambda name: None)
    path = CASES / "truncated.def"
    with pytest.raises(LayoutError, match=rf"{re.escape(str(path))}:36: NETS section has no END NETS"):
        routes.read_def(path)


def test_missing_openroad_fails_naming_def(monkeypatch):
    monkeypatch.setattr(routes.shutil, "which", lambda name: None)
    with pytest.raises(LayoutError, match=r"openroad is not on PATH, so .*tiny\.def cannot be read"):
        routes.read_def(CASES / "tiny.def")


def test_counts_against_the_def_header():
    declared = {"COMPONENTS": 3, "PINS": 2, "SPECIALNETS": 2, "NETS": 4}
    read = {"components": 3, "ports": 2, "special_nets": 2, "nets": 4}
    routes.check_counts(Path("x.def"), declared, read)
    with pytest.raises(LayoutError, match=r"x\.def: NETS declares 4 items, odb read 3"):
        routes.check_counts(Path("x.def"), declared, {**read, "nets": 3})
    with pytest.raises(LayoutError, match=r"x\.def: NETS declares 4 items, odb read 5"):
        routes.check_counts(Path("x.def"), declared, {**read, "nets": 5})
    with pytest.raises(LayoutError, match=r"PINS declares 0 items, odb read 2"):
        routes.check_counts(Path("x.def"), {**declared, "PINS": 0}, read)


def fake_openroad(tmp_path, monkeypatch, body):
    tool = tmp_path / "bin" / "openroad"
    tool.parent.mkdir()
    tool.write_text("#!/bin/sh\n" + body + "\n")
    tool.chmod(0o755)
    monkeypatch.setenv("PATH", str(tool.parent))
    return tool


def test_openroad_exit_status_fails(tmp_path, monkeypatch):
    fake_openroad(tmp_path, monkeypatch, 'echo "[ERROR ODB-0421] DEF parser returns an error!"; exit 1')
    with pytest.raises(LayoutError, match=r"tiny\.def: openroad failed to read it \(exit 1.*\n\[ERROR ODB-0421\]"):
        routes.read_def(CASES / "tiny.def", workdir=tmp_path / "run")


def test_openroad_error_line_fails_despite_exit_zero(tmp_path, monkeypatch):
    # writes a good JSON to the last argument but reports a parser error on the way
    fake_openroad(tmp_path, monkeypatch, f'echo "[WARNING ODB-0003] ERROR (DEFPARS-6002): Incomplete def file."\n'
                                         f'for last; do :; done; /bin/cp {CASES / "small.json"} "$last"')
    with pytest.raises(LayoutError, match=r"tiny\.def: openroad failed to read it \(exit 0.*\n.*DEFPARS-6002"):
        routes.read_def(CASES / "tiny.def", workdir=tmp_path / "run")


def test_openroad_without_json_fails(tmp_path, monkeypatch):
    fake_openroad(tmp_path, monkeypatch, "exit 0")
    with pytest.raises(LayoutError, match=r"tiny\.def: openroad wrote no .*tiny\.json"):
        routes.read_def(CASES / "tiny.def", workdir=tmp_path / "run")


# connectivity and drivers

def pin(label, direction, *shapes):
    instance, _, name = label.rpartition(":")
    return Connection(instance, name, direction, tuple(Shape(*shape) for shape in shapes))


def test_tee_joins_within_half_width():
    net = Net("n", "SIGNAL", (), (Segment("met1", 0, 0, 10, 0, 0.14), Segment("met1", 5, 0.07, 5, 3, 0.14)), ())
    assert len(routes.pieces(net)) == 1


@pytest.mark.parametrize("start, count", [(1.139, 1), (1.141, 2)])
def test_gap_just_past_two_half_widths_splits(start, count):
    net = Net("n", "SIGNAL", (), (Segment("met1", 0, 0, 1, 0, 0.14), Segment("met1", start, 0, 2, 0, 0.14)), ())
    assert len(routes.pieces(net)) == count


def test_layers_join_only_through_a_via():
    segments = (Segment("met1", 0, 0, 2, 0, 0.14), Segment("met2", 2, 0, 2, 3, 0.14))
    assert len(routes.pieces(Net("n", "SIGNAL", (), segments, ()))) == 2
    via = Via(2, 0, "met1", "met2", 1, "M1M2_PR")
    assert len(routes.pieces(Net("n", "SIGNAL", (), segments, (via,)))) == 1


def test_pin_joins_through_via_on_its_layer():
    sink = pin("u1:A", "I", ("li1", 0.3, 1.0, 0.6, 1.3))
    wire = (Segment("met1", 0.45, 1.1, 4, 1.1, 0.14),)
    on_pin = Via(0.45, 1.1, "li1", "met1", 1, "L1M1_PR_MR")
    off_pin = Via(3.0, 1.1, "li1", "met1", 1, "L1M1_PR_MR")
    assert len(routes.pieces(Net("n", "SIGNAL", (sink,), wire, (on_pin,)))) == 1
    groups = routes.pieces(Net("n", "SIGNAL", (sink,), wire, (off_pin,)))
    assert sorted(map(sorted, groups)) == [["segment 0 met1", "via 0 L1M1_PR_MR"], ["u1:A"]]


def test_drivers_are_outputs_and_input_ports():
    connections = (pin("u1:Y", "O"), pin("u2:A", "I"), pin(":in", "I"), pin(":out", "O"), pin("u3:Z", "B"))
    net = Net("n", "SIGNAL", connections, (), ())
    assert [c.label for c in routes.drivers(net)] == ["u1:Y", "in"]


# openroad runs

@pytest.mark.slow
def test_tiny_def_geometry(tmp_path):
    design = routes.read_def(CASES / "tiny.def", workdir=tmp_path)

    assert design.name == "tiny"
    assert design.power_nets == ("VPWR", "VGND")
    assert design.unconnected_nets == ("spare",)
    assert sorted(design.nets) == ["a[0]", "q", "y"]

    flop = design.components["u2[0]"]
    assert (flop.orient, flop.box) == ("FS", (approx(5.52), approx(2.72), approx(12.88), approx(5.44)))
    assert design.components["tap"].orient == "N"

    net = design.nets["a[0]"]
    assert net.segments == (Segment("met2", approx(1.0), approx(0.5), approx(1.0), approx(3.91), approx(0.14)),
                            Segment("met1", approx(1.0), approx(3.91), approx(3.245), approx(3.91), approx(0.14)))
    assert net.vias == (Via(approx(1.0), approx(3.91), "met1", "met2", 1, "M1M2_PR"),
                        Via(approx(3.245), approx(3.91), "li1", "met1", 1, "L1M1_PR_MR"))
    port = next(c for c in net.connections if not c.instance)
    assert (port.pin, port.direction) == ("a[0]", "I")
    assert port.shapes == (Shape("met2", approx(0.93), approx(0.0), approx(1.07), approx(1.0)),)

    # the rule's width carries past the via, a taper returns to the layer's own width
    net = design.nets["y"]
    assert [(s.layer, s.width) for s in net.segments] == [("li1", approx(0.17)), ("met1", approx(0.28)),
                                                          ("met1", approx(0.14)), ("met1", approx(0.14))]
    assert net.segments[3] == Segment("met1", approx(5.485), approx(4.14), approx(5.785), approx(4.14), approx(0.14))
    assert [(v.x, v.y, v.lower, v.upper) for v in net.vias] == [(approx(3.645), approx(4.14), "li1", "met1"),
                                                                (approx(5.785), approx(4.14), "li1", "met1")]

    # CLK of dfxtp_1 (LEF 0.09 0.975 0.44 1.625) mirrored about the row of the FS flop
    clock = next(c for c in net.connections if c.pin == "CLK")
    assert (clock.instance, clock.direction) == ("u2[0]", "I")
    assert clock.shapes == (Shape("li1", approx(5.61), approx(3.815), approx(5.96), approx(4.465)),)
    assert len(routes.pieces(net)) == 1

    assert design.nets["q"].segments == ()
    assert (tmp_path / "tiny.json").is_file()


@pytest.mark.slow
def test_odb_rejects_a_def_cut_inside_nets(tmp_path):
    path = CASES / "truncated.def"
    with pytest.raises(LayoutError, match=rf"{re.escape(str(path))}: openroad failed to read it.*\n.*DEFPARS"):
        routes.dump_def(path, tmp_path / "truncated.json")


@pytest.mark.slow
def test_nets_section_shorter_than_its_count_fails():
    with pytest.raises(LayoutError, match=r"short_nets\.def: NETS declares 5 items, odb read 4"):
        routes.read_def(CASES / "short_nets.def")


@pytest.fixture(scope="module")
def block():
    start = time.monotonic()
    design = routes.read_def(BLOCK_DEF)
    print(f"\n{BLOCK_DEF.name} read through odb in {time.monotonic() - start:.2f} s")
    return design


@pytest.mark.slow
def test_block_counts(block):
    assert block.name == "xtblock"
    assert len(block.nets) == 280
    assert len(block.components) == 2733
    assert block.power_nets == ("VDD", "VSS")
    assert block.unconnected_nets == ()
    ports = {c.pin for net in block.nets.values() for c in net.connections if not c.instance}
    assert len(ports) == 124


@pytest.mark.slow
def test_block_nets_have_one_driver(block):
    wrong = {name: [c.label for c in routes.drivers(net)] for name, net in block.nets.items()
             if len(routes.drivers(net)) != 1}
    assert not wrong, f"nets without exactly one driver: {wrong}"


@pytest.mark.slow
def test_block_victim_pins(block):
    net = block.nets["v[0]"]
    assert sorted((c.instance, c.pin, c.direction) for c in net.connections) == [
        ("rx[0].dfxtp", "CLK", "I"), ("vdrv[0].u", "Y", "O")]
    assert block.components["rx[0].dfxtp"].cell == "sky130_fd_sc_hd__dfxtp_1"


@pytest.mark.slow
def test_block_flop_has_its_lef_size(block):
    text = routes.kit_cell_lef().read_text()
    size = re.search(r"^MACRO sky130_fd_sc_hd__dfxtp_1\n(?:.*\n)*?\s*SIZE ([\d.]+) BY ([\d.]+) ;", text, re.M)
    width, height = float(size.group(1)), float(size.group(2))
    flops = [c for c in block.components.values() if c.cell == "sky130_fd_sc_hd__dfxtp_1"]
    assert flops
    for flop in flops:
        assert flop.orient in ("N", "S", "FN", "FS")
        assert flop.box[2] - flop.box[0] == approx(width)
        assert flop.box[3] - flop.box[1] == approx(height)
        assert (flop.box[0], flop.box[1]) == (approx(flop.x), approx(flop.y))


@pytest.mark.slow
def test_block_connections_have_shapes(block):
    bare = [f"{name} {c.label}" for name, net in block.nets.items() for c in net.connections if not c.shapes]
    assert not bare, f"connections without pin shapes: {bare}"
    layers = {s.layer for net in block.nets.values() for c in net.connections for s in c.shapes}
    assert layers <= {"li1", "met1", "met2", "met3", "met4", "met5"}


@pytest.mark.slow
def test_block_routes_are_connected(block):
    unrouted = [name for name, net in block.nets.items() if not net.segments]
    broken = {name: routes.pieces(net) for name, net in block.nets.items()}
    broken = {name: groups for name, groups in broken.items() if len(groups) != 1}
    assert not unrouted, f"nets without segments: {unrouted}"
    assert not broken, f"nets that fall apart: {broken}"
