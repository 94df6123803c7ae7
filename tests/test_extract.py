import re
import shutil
from pathlib import Path

import pytest

from isocross.extraction import magic
from isocross.extraction.magic import MagicError

CASES = Path(__file__).parent / "cases" / "extract"
CLEAN_LOG = CASES / "magic_clean.txt"
KIT_GDS = Path("/opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds")
AF = 1e-18


def approx(value):
    return pytest.approx(value, rel=1e-12, abs=0)


def edited(tmp_path: Path, source: Path, change) -> Path:
    """Copy of a case file whose lines are those that change(lines) returns."""
    copy = tmp_path / source.name
    copy.write_text("\n".join(change(source.read_text().split("\n"))))
    return copy


def without(*dropped: str):
    return lambda lines: [line for line in lines if line not in dropped]


def replaced(number: int, new: str):
    return lambda lines: lines[:number - 1] + [new] + lines[number:]


def inserted(number: int, new: str):
    return lambda lines: lines[:number] + [new] + lines[number:]


def line_of(path: Path, text: str) -> int:
    found = [n for n, line in enumerate(path.read_text().split("\n"), 1) if line == text]
    assert len(found) == 1, text
    return found[0]


# magic log

def test_clean_log_gives_netlist_line_count():
    assert magic.check_log(CLEAN_LOG) == 16213


def test_clean_log_without_the_diode_notice_passes(tmp_path):
    feedback = line_of(CLEAN_LOG, "ISOCROSS FEEDBACK 1")
    log = edited(tmp_path, CLEAN_LOG,
                 lambda lines: without(*magic.KIT_NOTICES)(replaced(feedback, "ISOCROSS FEEDBACK 0")(lines)))
    assert magic.check_log(log) == 16213


def test_unknown_log_line_fails_naming_file_and_line(tmp_path):
    number = line_of(CLEAN_LOG, "Extracting xtblock into xtblock.ext:")
    log = edited(tmp_path, CLEAN_LOG, inserted(number, "Error: no such layer met7"))
    with pytest.raises(MagicError, match=rf"{re.escape(str(log))}:{number + 1}: unexpected Magic output "
                                         r"'Error: no such layer met7'"):
        magic.check_log(log)


def test_failed_line_fails_with_its_message(tmp_path):
    number = line_of(CLEAN_LOG, 'Reading "xtblock".')
    log = edited(tmp_path, CLEAN_LOG, inserted(number, "ISOCROSS EXTRACT FAILED: /tmp/x.gds holds no cell xtblock"))
    with pytest.raises(MagicError, match=rf"{re.escape(str(log))}:{number + 1}: /tmp/x\.gds holds no cell xtblock$"):
        magic.check_log(log)


@pytest.mark.parametrize("cut", ["ISOCROSS EXTRACT DONE", "ISOCROSS NETLIST LINES 16213", "ISOCROSS FEEDBACK 1"])
def test_log_cut_short_fails(tmp_path, cut):
    log = edited(tmp_path, CLEAN_LOG, without(cut))
    with pytest.raises(MagicError, match=rf"{re.escape(str(log))}: Magic stopped before the end"):
        magic.check_log(log)


@pytest.mark.parametrize("kept", range(3))
def test_part_of_the_diode_notice_fails(tmp_path, kept):
    # one line of the three is left in, with the feedback count as Magic would print it
    dropped = [line for k, line in enumerate(magic.KIT_NOTICES) if k != kept]
    log = edited(tmp_path, CLEAN_LOG, without(*dropped))
    with pytest.raises(MagicError, match=rf"{re.escape(str(log))}: 1 feedback entries, but only the diode_2"):
        magic.check_log(log)


def test_second_feedback_entry_with_the_diode_notice_fails(tmp_path):
    log = edited(tmp_path, CLEAN_LOG, replaced(line_of(CLEAN_LOG, "ISOCROSS FEEDBACK 1"), "ISOCROSS FEEDBACK 2"))
    with pytest.raises(MagicError, match=rf"{re.escape(str(log))}: 2 feedback entries"):
        magic.check_log(log)


def test_feedback_count_without_the_notice_fails(tmp_path):
    log = edited(tmp_path, CLEAN_LOG, without(*magic.KIT_NOTICES))
    with pytest.raises(MagicError, match=r"1 feedback entries, but only the diode_2 notice is known"):
        magic.check_log(log)


def test_missing_log_fails_naming_it(tmp_path):
    with pytest.raises(MagicError, match=rf"{re.escape(str(tmp_path / 'magic.log'))}: Magic wrote no log"):
        magic.check_log(tmp_path / "magic.log")


# grid notices

RESCALED = "CIF file read warning: CIF style sky130(): units rescaled by factor of 5 / 1"

# magic.log of the layout that off_grid_layout draws, as test_off_grid_layout_gives_both_notices extracts it
SNAPPED_LOG = CASES / "magic_snapped.txt"


def off_grid_layout(path):
    """Three met2 pins with their labels at y = 242 nm, as the flow places them, and a met1 box whose lower edge
    lies 2 nm off Magic's 5 nm grid."""
    import klayout.db as kdb

    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("xtgrid")
    met2, pin, label, met1 = (layout.layer(69, 20), layout.layer(69, 16), layout.layer(69, 5),
                              layout.layer(68, 20))
    for index, name in enumerate(["req_msg[0]", "req_msg[1]", "req_msg[2]"]):
        x = 15800 + 460 * index
        top.shapes(met2).insert(kdb.Box(x, 0, x + 140, 20000))
        top.shapes(pin).insert(kdb.Box(x, 0, x + 140, 485))
        top.shapes(label).insert(kdb.Text(name, kdb.Trans(x + 70, 242)))
    top.shapes(met1).insert(kdb.Box(15000, 5000, 17500, 5140))
    top.shapes(met1).insert(kdb.Box(15000, 8002, 17500, 8142))
    layout.write(str(path))


@pytest.mark.slow
def test_off_grid_layout_gives_both_notices(tmp_path):
    off_grid_layout(tmp_path / "xtgrid.gds")
    result = magic.extract_block(tmp_path / "xtgrid.gds", "xtgrid", "tt_025C_1v80", tmp_path / "run")
    assert result.notices == {"rescaled": 1, "snapped": 1}
    ours = [line for line in (tmp_path / "run" / "magic.log").read_text().splitlines() if "CIF" in line]
    assert ours == [line for line in SNAPPED_LOG.read_text().splitlines() if "CIF" in line]


def test_clean_log_has_no_grid_notices():
    assert magic.read_log(CLEAN_LOG) == (16213, {"rescaled": 0, "snapped": 0})


def test_rescale_after_the_top_cell_passes_and_is_counted(tmp_path):
    log = edited(tmp_path, CLEAN_LOG, inserted(line_of(CLEAN_LOG, 'Reading "xtblock".'), RESCALED))
    assert magic.read_log(log) == (16213, {"rescaled": 1, "snapped": 0})
    assert magic.check_log(log) == 16213


def test_snapped_log_passes_and_is_counted():
    assert magic.read_log(SNAPPED_LOG) == (16, {"rescaled": 1, "snapped": 1})


@pytest.mark.parametrize("notice", [
    "CIF file read warning: CIF style sky130(): units rescaled by factor of 10 / 1",
    "CIF file read warning: CIF style sky130(): units rescaled by factor of 5 / 2",
    "CIF file read warning: CIF style sky130(vendor): units rescaled by factor of 5 / 1",
    "CIF file read warning: CIF style sky130(): units rescaled by factor of 5 /",
    "CIF file read warning: Input off lambda grid by 2/5; grid redefined.",
    "CIF file read warning: Input off lambda grid by 1/5; snapped to grid.",
    "CIF file read warning: Input off lambda grid by 3/5; snapped to grid.",
    "CIF file read warning: Input off lambda grid by 4/5; snapped to grid.",
    "CIF file read warning: Input off lambda grid by 5/5; snapped to grid.",
    "CIF file read warning: Input off lambda grid by 1/10; snapped to grid.",
    "CIF file read warning: CIF units at maximum scale; value is rounded",
])
def test_unmeasured_grid_notice_fails_naming_file_and_line(tmp_path, notice):
    number = line_of(CLEAN_LOG, 'Reading "xtblock".')
    log = edited(tmp_path, CLEAN_LOG, inserted(number, notice))
    with pytest.raises(MagicError, match=rf"{re.escape(str(log))}:{number + 1}: unexpected Magic output "
                                         rf"{re.escape(repr(notice))}$"):
        magic.read_log(log)


@pytest.mark.parametrize("cut", ["ISOCROSS EXTRACT DONE", "ISOCROSS NETLIST LINES 16", "ISOCROSS FEEDBACK 0"])
def test_snapped_log_cut_short_fails(tmp_path, cut):
    log = edited(tmp_path, SNAPPED_LOG, without(cut))
    with pytest.raises(MagicError, match=rf"{re.escape(str(log))}: Magic stopped before the end"):
        magic.read_log(log)


def test_missing_log_fails_before_counting(tmp_path):
    with pytest.raises(MagicError, match=rf"{re.escape(str(tmp_path / 'magic.log'))}: Magic wrote no log"):
        magic.read_log(tmp_path / "magic.log")


def test_loaded_extraction_carries_the_grid_notices(tmp_path):
    shutil.copyfile(SNAPPED_LOG, tmp_path / "magic.log")
    shutil.copyfile(CASES / "top.ext", tmp_path / "top.ext")
    shutil.copyfile(CASES / "netlist.spice", tmp_path / "top.spice")
    result = magic.load_extraction("top", "tt_025C_1v80", tmp_path)
    assert result.notices == {"rescaled": 1, "snapped": 1}
    assert magic.grid_summary(result.notices) == "Magic grid notices: 1 units rescaled by 5 / 1, 1 snapped to grid"


def test_grid_summary_of_a_clean_run():
    notices = magic.Extraction("tt_025C_1v80", "ngspice()", "xtblock", Path("."), 0.0, 0).notices
    assert magic.grid_summary(notices) == "Magic grid notices: 0 units rescaled by 5 / 1, 0 snapped to grid"


# .ext files

def test_cell_ext_units_ports_and_nodes():
    cell = magic.read_ext(CASES / "buf.ext")

    assert cell.name == "buf"
    assert cell.unit_um == approx(500000 * 1e-8)
    assert cell.ports == ["VGND", "X", "X", "A", "VPWR", "VPB", "VNB"]
    assert cell.substrate == "VNB"
    assert cell.node_cap["A"] == approx(20 * 2 * AF)
    assert cell.node_cap["a_27_47#"] == approx(4 * 2 * AF)
    assert cell.node_cap["VNB"] == 0.0
    assert ("X", "A", approx(4 * 2 * AF)) in cell.caps
    assert len(cell.caps) == 9
    assert cell.devices == 1
    assert cell.uses == [] and cell.merges == []


def test_top_ext_uses_and_merges():
    top = magic.read_ext(CASES / "top.ext")

    assert top.unit_um == approx(0.005)
    assert [(u.cell, u.name, u.transform) for u in top.uses] == [
        ("sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__buf_1_0", (1, 0, 2024, 0, 1, 3808)),
        ("sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__buf_1_1", (1, 0, 2024, 0, -1, 4896)),
        ("VIA_M1M2_PR", "VIA_M1M2_PR_0", (1, 0, 2162, 0, 1, 4414)),
    ]
    assert top.uses[1].apply(0, 544) == (2024, 4352)
    assert top.merges == [("in", "sky130_fd_sc_hd__buf_1_0/A"),
                          ("sky130_fd_sc_hd__buf_1_0/X", "sky130_fd_sc_hd__buf_1_1/A"),
                          ("in", "VIA_M1M2_PR_0/m1_n16_n48#")]
    assert top.ports == ["in"]
    assert top.substrate == "VSUBS"
    assert top.node_cap["in"] == approx(1.25 * AF)
    assert top.caps == [("in", "sky130_fd_sc_hd__buf_1_0/X", approx(143.635 * AF))]


def test_pin_capacitance_of_a_cell():
    pins = magic.read_ext(CASES / "buf.ext").pin_capacitance()

    # ground is the substrate node capacitance plus the caps to the supplies and the substrate node
    assert sorted(pins) == ["A", "X"]
    assert pins["A"] == {"": approx((20 + 3 + 2 + 1 + 0.5) * 2 * AF), "X": approx(4 * 2 * AF),
                         "a_27_47#": approx(6 * 2 * AF)}
    assert pins["X"] == {"": approx((15 + 5) * 2 * AF), "A": approx(4 * 2 * AF),
                         "a_27_47#": approx(7 * 2 * AF)}


@pytest.mark.parametrize("old, new", [
    ('cap "X" "A" 4', 'cap "X" "A" four'),
    ('cap "X" "A" 4', 'cap "X" "A"'),
    ('node "A" 1502 20 29 221 li 0 0 0 0', 'node "A" 1502'),
    ('scale 1000 2 500000', 'scale 1000 2'),
])
def test_garbled_ext_line_fails_naming_file_and_line(tmp_path, old, new):
    number = line_of(CASES / "buf.ext", old)
    ext = edited(tmp_path, CASES / "buf.ext", replaced(number, new))
    with pytest.raises(MagicError, match=rf"{re.escape(str(ext))}:{number}: garbled line"):
        magic.read_ext(ext)


def test_garbled_use_line_fails_naming_file_and_line(tmp_path):
    old = "use VIA_M1M2_PR VIA_M1M2_PR_0 1 0 2162 0 1 4414"
    number = line_of(CASES / "top.ext", old)
    ext = edited(tmp_path, CASES / "top.ext", replaced(number, old.rsplit(" ", 1)[0]))
    with pytest.raises(MagicError, match=rf"{re.escape(str(ext))}:{number}: garbled line"):
        magic.read_ext(ext)


def test_unknown_ext_keyword_fails_naming_file_and_line(tmp_path):
    # a cap line with its keyword cut must not drop out of the pin capacitance unseen
    number = line_of(CASES / "buf.ext", 'cap "X" "A" 4')
    ext = edited(tmp_path, CASES / "buf.ext", replaced(number, 'ca "X" "A" 4'))
    with pytest.raises(MagicError, match=rf"{re.escape(str(ext))}:{number}:"):
        magic.read_ext(ext)


def test_ext_without_scale_line_fails(tmp_path):
    ext = edited(tmp_path, CASES / "buf.ext", without("scale 1000 2 500000"))
    with pytest.raises(MagicError, match=rf"{re.escape(str(ext))}: no scale line"):
        magic.read_ext(ext)


def test_missing_ext_fails_naming_it(tmp_path):
    with pytest.raises(MagicError, match=rf"{re.escape(str(tmp_path / 'nokit.ext'))}: no such \.ext file"):
        magic.read_ext(tmp_path / "nokit.ext")


# flat netlist

def test_netlist_caps_in_farad_without_zeros():
    caps = magic.read_netlist_caps(CASES / "netlist.spice", 9)
    assert caps == [
        ("u1/X", "u1/A", approx(1.5e-15)),
        ("u1/A", "VSS", approx(250e-18)),
        ("u1/X", "VSS", approx(2e-15)),
        ("u1/a_27_47#", "VSS", approx(0.0088e-15)),
        ("m1_2024_3760#", "u1/A", approx(0.12e-12)),
    ]


def test_truncated_netlist_fails(tmp_path):
    netlist = edited(tmp_path, CASES / "netlist.spice", lambda lines: lines[:7])
    with pytest.raises(MagicError, match=rf"{re.escape(str(netlist))}: 7 lines, but Magic wrote 9"):
        magic.read_netlist_caps(netlist, 9)


@pytest.mark.parametrize("new, error", [
    ("C1 u1/A VSS 250x", r"garbled capacitor value '250x'"),
    ("C1 u1/A VSS f", r"garbled capacitor value 'f'"),
    ("R1 u1/A VSS 250", r"unparsed netlist line 'R1 u1/A VSS 250'"),
    (".ends", r"unparsed netlist line '\.ends'"),
    ("C1 u1/A VSS 250a junk", r"unparsed netlist line"),
    ("C1 u1/A VSS", r"unparsed netlist line"),
    ("C1 u1/A VSS -250a", r"negative capacitor 'C1 u1/A VSS -250a'"),
])
def test_bad_netlist_line_fails_naming_file_and_line(tmp_path, new, error):
    number = line_of(CASES / "netlist.spice", "C1 u1/A VSS 250a")
    netlist = edited(tmp_path, CASES / "netlist.spice", replaced(number, new))
    with pytest.raises(MagicError, match=rf"{re.escape(str(netlist))}:{number}: {error}"):
        magic.read_netlist_caps(netlist, 9)


def test_missing_netlist_fails_naming_it(tmp_path):
    with pytest.raises(MagicError, match=rf"{re.escape(str(tmp_path / 'xtblock.spice'))}: no such netlist"):
        magic.read_netlist_caps(tmp_path / "xtblock.spice", 9)


# magic run

def test_unknown_corner_has_no_style():
    with pytest.raises(MagicError, match=r"no Magic extraction style for corner 'nokit'; corners are tt_025C_1v80"):
        magic.style_of("nokit")


def test_corner_styles():
    assert [magic.style_of(c) for c in ("tt_025C_1v80", "ss_100C_1v60", "ff_n40C_1v95")] == [
        "ngspice()", "ngspice(hrhc)", "ngspice(lrlc)"]


def test_missing_gds_fails_naming_it(tmp_path):
    gds = tmp_path / "nokit.gds"
    with pytest.raises(MagicError, match=rf"{re.escape(str(gds))}: no such GDS file"):
        magic.extract_block(gds, "xtblock", "tt_025C_1v80", tmp_path / "magic")
    assert not (tmp_path / "magic").exists()


@pytest.mark.slow
def test_gds_without_the_top_cell_fails_naming_gds_and_cell(tmp_path):
    gds = tmp_path / "cells.gds"
    shutil.copyfile(KIT_GDS, gds)
    with pytest.raises(MagicError, match=rf"magic\.log:\d+: {re.escape(str(gds))} holds no cell nokit_top$"):
        magic.extract_block(gds, "nokit_top", "tt_025C_1v80", tmp_path / "magic")
