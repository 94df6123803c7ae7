import re
from pathlib import Path

import pytest

from isocross.extraction import routes
from isocross.kit.pdk import KIT, LIBRARY, pdk_root
from isocross.sta import sta
from isocross.sta.sta import StaError

ROOT = Path(__file__).resolve().parent.parent
BLOCK = ROOT / "tests" / "cases" / "block"
TT = pdk_root() / KIT / "libs.ref" / LIBRARY / "lib" / f"{LIBRARY}__tt_025C_1v80.lib"

STAGE = ("vdrv[0].u", "A", "Y", "rx[0].dfxtp", "CLK")


def block(suffix):
    return BLOCK / f"xtblock.{suffix}"


@pytest.fixture(scope="module")
def block_drivers():
    return sta.def_pins(routes.read_def(block("def")))


def block_args(spef=None):
    return block("v"), TT, spef or block("openrcx.spef"), block("sdc"), "xtblock"


def block_net_id(spef_text, net):
    escaped = re.sub(r"([\[\]./])", r"\\\1", net)
    found = re.search(rf"^(\*\d+) {re.escape(escaped)}$", spef_text, re.MULTILINE)
    assert found, f"no name map entry for {net}"
    return found[1]


def drop_dnet(spef_text, net_id):
    kept, skipping = [], False
    for line in spef_text.splitlines():
        if line.startswith(f"*D_NET {net_id} "):
            skipping = True
        if not skipping:
            kept.append(line)
        if skipping and line.startswith("*END"):
            skipping = False
    return "\n".join(kept) + "\n"


# tiny design

TINY_V = """module tiny (a, b, y, q);
  input a, b;
  output y, q;
  wire n1, n2, n3;
  sky130_fd_sc_hd__inv_2 u1 (.A(a), .Y(n1));
  sky130_fd_sc_hd__inv_2 u2 (.A(b), .Y(n2));
  sky130_fd_sc_hd__inv_2 u4 (.A(a), .Y(n3));
  sky130_fd_sc_hd__dfxtp_1 r1 (.CLK(n1), .D(n2), .Q(q));
  sky130_fd_sc_hd__buf_1 u3 (.A(n2), .X(y));
endmodule
"""

TINY_SDC = """set_input_transition 0.1 [all_inputs]
set_load 0.005 [all_outputs]
"""

SPEF_HEADER = """*SPEF "IEEE 1481-1998"
*DESIGN "tiny"
*DATE "0"
*VENDOR "isocross"
*PROGRAM "test_sta"
*VERSION "0"
*DESIGN_FLOW "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY
"""


def tiny_dnet(net, driver, loads, couplings=()):
    lines = [f"*D_NET {net} 0", "*CONN", driver] + list(loads) + ["*CAP", f"1 {net}:1 0.02"]
    for number, (other, farads) in enumerate(couplings, 2):
        lines.append(f"{number} {net}:1 {other} {farads}")
    lines.append("*RES")
    for number, pin in enumerate([driver] + list(loads), 1):
        lines.append(f"{number} {pin.split()[1]} {net}:1 50")
    return lines + ["*END", ""]


def tiny_spef(coupling_in_both, drop=(), dummy=False):
    nets = {
        "a": ("*P a I", ["*I u1:A I", "*I u4:A I"], []),
        "b": ("*P b I", ["*I u2:A I"], []),
        "n1": ("*I u1:Y O", ["*I r1:CLK I"] + (["*I clkload0:A I"] if dummy else []), [("n2:1", 0.05)]),
        "n2": ("*I u2:Y O", ["*I r1:D I", "*I u3:A I"], [("n1:1", 0.05)] if coupling_in_both else []),
        "y": ("*I u3:X O", ["*P y O"], []),
        "q": ("*I r1:Q O", ["*P q O"], []),
    }
    lines = [SPEF_HEADER]
    for net, (driver, loads, couplings) in nets.items():
        if net not in drop:
            lines += tiny_dnet(net, driver, loads, couplings)
    return "\n".join(lines)


def tiny_case(tmp_path, coupling_in_both=True, drop=(), dummy=False):
    """With dummy, a clock tree's dummy load (clkload0) sits on n1 with its output on no net."""
    tmp_path.mkdir(parents=True, exist_ok=True)
    netlist = TINY_V
    if dummy:
        netlist = TINY_V.replace("endmodule", "  sky130_fd_sc_hd__clkbuf_1 clkload0 (.A(n1));\nendmodule")
    (tmp_path / "tiny.v").write_text(netlist)
    (tmp_path / "tiny.sdc").write_text(TINY_SDC)
    spef = tmp_path / "tiny.spef"
    spef.write_text(tiny_spef(coupling_in_both, drop, dummy))
    return tmp_path / "tiny.v", TT, spef, tmp_path / "tiny.sdc", "tiny"


# DEF nets of the tiny design's drivers; u4 drives n3, which has no load
TINY_NETS = {"a": ("a", True), "b": ("b", True), "u1/Y": ("n1", True), "u2/Y": ("n2", True),
             "u4/Y": ("n3", False), "u3/X": ("y", True), "r1/Q": ("q", True)}
TINY_INSTANCES = frozenset({"u1", "u2", "u3", "u4", "r1", "clkload0"})
TINY_DRIVERS = sta.DefPins(TINY_NETS, TINY_INSTANCES)


# liberty tables read at run time

def group(text, head):
    start = text.find(head)
    assert start >= 0, f"no {head} in the liberty text"
    depth = 0
    for position in range(text.index("{", start), len(text)):
        depth += {"{": 1, "}": -1}.get(text[position], 0)
        if depth == 0:
            return text[start:position + 1]
    raise AssertionError(f"unterminated {head}")


def numbers(text, key):
    found = re.search(rf'{key}\s*\(\s*"([^)]*)"\s*\)', text, re.DOTALL)
    return [float(value) for value in re.findall(r"[-+0-9.eE]+", found[1].replace('"', " "))]


def liberty_table(path, cell, pin, related, kind):
    text = Path(path).read_text()
    pin_group = group(group(text, f'cell ("{cell}")'), f'pin ("{pin}")')
    timings = []
    position = 0
    while (position := pin_group.find("timing ()", position)) >= 0:
        timings.append(group(pin_group[position:], "timing ()"))
        position += 1
    timing = [t for t in timings if f'related_pin : "{related}"' in t]
    assert len(timing) == 1
    table = group(timing[0], f"{kind} (")
    template = re.match(rf'{kind} \("(\w+)"\)', table)[1]
    variables = group(text, f'lu_table_template ("{template}")')
    assert re.search(r'variable_1 : "input_net_transition"', variables)
    assert re.search(r'variable_2 : "total_output_net_capacitance"', variables)
    slews, loads, values = numbers(table, "index_1"), numbers(table, "index_2"), numbers(table, "values")
    assert len(values) == len(slews) * len(loads)
    rows = [values[i * len(loads):(i + 1) * len(loads)] for i in range(len(slews))]
    return slews, loads, rows


def bilinear(slews, loads, rows, slew, load):
    i = max(0, min(len(slews) - 2, sum(s <= slew for s in slews) - 1))
    j = max(0, min(len(loads) - 2, sum(c <= load for c in loads) - 1))
    u = (slew - slews[i]) / (slews[i + 1] - slews[i])
    v = (load - loads[j]) / (loads[j + 1] - loads[j])
    return ((1 - u) * (1 - v) * rows[i][j] + u * (1 - v) * rows[i + 1][j]
            + (1 - u) * v * rows[i][j + 1] + u * v * rows[i + 1][j + 1])


# report parsing

def annotation_lines(body):
    return ["annotation begin"] + body + ["annotation end"]


def test_annotation_report_unescapes_names():
    report = sta.parse_annotation(annotation_lines([
        "Found 1 unannotated drivers.",
        r" vdrv\[0\].u/Y",
        "Found 1 partially unannotated drivers.",
        " src[4]",
        "  input68/A",
        r"  rx\[0\]\.dfxtp/D",
    ]))
    assert report.unannotated == ["vdrv[0].u/Y"]
    assert report.partial == {"src[4]": ["input68/A", "rx[0].dfxtp/D"]}


@pytest.mark.parametrize("count, error", [(1, False), (2, True), (0, True)])
def test_annotation_count_must_match_list(count, error):
    lines = annotation_lines([f"Found {count} unannotated drivers.", " u1/Y",
                              "Found 0 partially unannotated drivers."])
    if error:
        with pytest.raises(StaError, match="counts"):
            sta.parse_annotation(lines, "run.log")
    else:
        assert sta.parse_annotation(lines, "run.log").unannotated == ["u1/Y"]


def test_annotation_unparsed_line_names_log_line():
    lines = annotation_lines(["Found 0 unannotated drivers.", "something else",
                              "Found 0 partially unannotated drivers."])
    with pytest.raises(StaError, match=r"run\.log:3: unparsed"):
        sta.parse_annotation(lines, "run.log")


def test_annotation_missing_report():
    with pytest.raises(StaError, match="no report_parasitic_annotation"):
        sta.parse_annotation(["Found 0 unannotated drivers."], "run.log")


def test_dcalc_unparsed_line_raises():
    lines = ["dcalc 0 begin", "A ^ -> Y v", "Pi model C2=0.1 Rpi=0.2 C1=0.3, Ceff=0.25",
             "Delay = 0.1", "Elmore delay 0.3", "dcalc 0 end"]
    with pytest.raises(StaError, match=r"run\.log:5: unparsed report_dcalc line 'Elmore delay 0\.3'"):
        sta._dcalc_sections(lines, "run.log", 1)


def test_dcalc_arc_without_ceff_raises():
    lines = ["dcalc 0 begin", "A ^ -> Y v", "Delay = 0.1", "dcalc 0 end"]
    with pytest.raises(StaError, match="gives no ceff"):
        sta._dcalc_sections(lines, "run.log", 1)


def test_stage_line_with_missing_field_raises():
    lines = ["stage 0 driver u1/Y sense negative_unate", "stage 0 rise cell_max 1.0"]
    with pytest.raises(StaError, match=r"run\.log:2: unparsed stage line"):
        sta._stage_lines(lines, "run.log", 1)


def test_tcl_word_rejects_braces_and_spaces():
    assert sta.tcl_word("rx[0].dfxtp") == "{rx[0].dfxtp}"
    for word in ("a{b", "a b", "a\\b", ""):
        with pytest.raises(StaError, match="plain word"):
            sta.tcl_word(word)


def test_liberty_units_missing_names_file(tmp_path):
    lib = tmp_path / "nokit.lib"
    lib.write_text('library (nokit) {\n  time_unit : "1ns";\n  cell ("x") {\n  }\n}\n')
    with pytest.raises(StaError, match=r"nokit\.lib: no capacitive_load_unit"):
        sta.liberty_units(lib)


def test_liberty_units_of_kit():
    assert sta.liberty_units(TT) == (1e-9, 1e-12)


# spef check

@pytest.mark.slow
def test_openrcx_spef_annotates_every_routed_net(tmp_path, block_drivers):
    check = sta.check_spef(*block_args(), tmp_path, block_drivers)
    assert check.report == ["Found 0 unannotated drivers.", "Found 0 partially unannotated drivers."]
    assert check.unrouted == []


@pytest.mark.slow
def test_spef_without_one_dnet_names_the_net(tmp_path, block_drivers):
    text = block("openrcx.spef").read_text()
    spef = tmp_path / "cut.spef"
    spef.write_text(drop_dnet(text, block_net_id(text, "v[0]")))
    with pytest.raises(StaError, match=r"routed net v\[0\] \(driver vdrv\[0\]\.u/Y\) has no parasitics"):
        sta.check_spef(*block_args(spef), tmp_path / "run", block_drivers)


@pytest.mark.slow
def test_garbled_spef_names_file_and_line(tmp_path, block_drivers):
    lines = block("openrcx.spef").read_text().splitlines()
    cap = next(n for n, line in enumerate(lines) if line == "*CAP")
    lines[cap + 1] = "1 @@ garbled"
    spef = tmp_path / "garbled.spef"
    spef.write_text("\n".join(lines) + "\n")
    with pytest.raises(StaError, match=rf"garbled\.spef line {cap + 2}, syntax error"):
        sta.check_spef(*block_args(spef), tmp_path / "run", block_drivers)


@pytest.mark.slow
def test_missing_spef_is_named(tmp_path, block_drivers):
    with pytest.raises(StaError, match=r"spef .*absent\.spef does not exist"):
        sta.check_spef(*block_args(tmp_path / "absent.spef"), tmp_path, block_drivers)


@pytest.mark.slow
def test_sta_missing_from_path(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(StaError, match=r"OpenSTA \(sta\) is not on PATH"):
        sta.check_spef(*tiny_case(tmp_path), tmp_path / "run", TINY_DRIVERS)


@pytest.mark.slow
def test_tiny_spef_keeps_unloaded_driver_apart(tmp_path):
    check = sta.check_spef(*tiny_case(tmp_path), tmp_path / "run", TINY_DRIVERS)
    assert check.unrouted == ["u4/Y"]


@pytest.mark.slow
def test_dummy_load_on_no_def_net_is_kept_apart(tmp_path):
    check = sta.check_spef(*tiny_case(tmp_path, dummy=True), tmp_path / "run", TINY_DRIVERS)
    assert (check.unrouted, check.off_net) == (["u4/Y"], ["clkload0/X"])


@pytest.mark.slow
def test_dummy_load_output_that_the_def_puts_on_a_net_fails(tmp_path):
    drivers = sta.DefPins({**TINY_NETS, "clkload0/X": ("n9", True)}, TINY_INSTANCES)
    with pytest.raises(StaError, match=r"routed net n9 \(driver clkload0/X\) has no parasitics"):
        sta.check_spef(*tiny_case(tmp_path, dummy=True), tmp_path / "run", drivers)


@pytest.mark.slow
def test_unannotated_port_on_no_def_net_fails(tmp_path):
    drivers = sta.DefPins({pin: net for pin, net in TINY_NETS.items() if pin != "a"}, TINY_INSTANCES)
    with pytest.raises(StaError, match=r"unannotated port a is on no net of the DEF"):
        sta.check_spef(*tiny_case(tmp_path, drop=("a",)), tmp_path / "run", drivers)


@pytest.mark.slow
def test_driver_of_an_instance_that_the_def_lacks_fails(tmp_path):
    # the netlist is newer than the DEF: u1 and its net n1 are in the netlist only
    drivers = sta.DefPins({pin: net for pin, net in TINY_NETS.items() if pin != "u1/Y"}, TINY_INSTANCES - {"u1"})
    with pytest.raises(StaError, match=r"unannotated driver u1/Y is of instance u1, which the DEF does not place"):
        sta.check_spef(*tiny_case(tmp_path, drop=("n1",)), tmp_path / "run", drivers)


@pytest.mark.slow
def test_tiny_spef_without_port_net_fails(tmp_path):
    with pytest.raises(StaError, match=r"routed net a \(driver a\) has no parasitics"):
        sta.check_spef(*tiny_case(tmp_path, drop=("a",)), tmp_path / "run", TINY_DRIVERS)


# stage timing

@pytest.mark.slow
def test_block_stage_both_edges(tmp_path):
    rise, fall = sta.stage_timing(*block_args(), [STAGE + (50e-12,)], tmp_path)
    assert (rise.sink_edge, rise.input_edge) == ("rise", "fall")
    assert (fall.sink_edge, fall.input_edge) == ("fall", "rise")
    for timing in (rise, fall):
        assert timing.cell_delay > 0 and timing.wire_delay > 0 and timing.sink_slew > 0
        assert timing.delay == pytest.approx(timing.cell_delay + timing.wire_delay, rel=1e-6, abs=0)
        assert timing.sink_slew >= timing.driver_slew
    assert rise.delay != fall.delay
    assert rise.sink_slew != fall.sink_slew


@pytest.mark.slow
@pytest.mark.parametrize("slews", [(40e-12, 250e-12), (250e-12, 40e-12)])
def test_slower_input_gives_longer_delay(tmp_path, slews):
    timings = sta.stage_timing(*block_args(), [STAGE + (slew,) for slew in slews], tmp_path)
    by_slew = {(t.stage.input_slew, t.sink_edge): t.delay for t in timings}
    for edge in ("rise", "fall"):
        assert by_slew[250e-12, edge] > by_slew[40e-12, edge]


@pytest.mark.slow
def test_stage_timing_does_not_depend_on_order(tmp_path):
    forward = sta.stage_timing(*block_args(), [STAGE + (40e-12,), STAGE + (250e-12,)], tmp_path / "a")
    backward = sta.stage_timing(*block_args(), [STAGE + (250e-12,), STAGE + (40e-12,)], tmp_path / "b")
    assert [t.delay for t in forward] == [t.delay for t in backward[2:] + backward[:2]]


@pytest.mark.slow
def test_wrong_instance_name_raises(tmp_path):
    stage = ("vdrv[0].v", "A", "Y", "rx[0].dfxtp", "CLK", 50e-12)
    with pytest.raises(StaError, match=r"stage 0: no pin vdrv\[0\]\.v/A"):
        sta.stage_timing(*block_args(), [stage], tmp_path)


@pytest.mark.slow
def test_sink_off_the_driver_net_raises(tmp_path):
    stage = ("vdrv[0].u", "A", "Y", "rx[0].dfxtp", "D", 50e-12)
    with pytest.raises(StaError, match=r"stage 0: 0 timing edges from vdrv\[0\]\.u/Y to rx\[0\]\.dfxtp/D"):
        sta.stage_timing(*block_args(), [stage], tmp_path)


@pytest.mark.slow
@pytest.mark.parametrize("slew", [0.0, -1e-12, float("nan")])
def test_bad_input_slew_raises(tmp_path, slew):
    with pytest.raises(StaError, match="not a positive number"):
        sta.stage_timing(*block_args(), [STAGE + (slew,)], tmp_path)


@pytest.mark.slow
def test_cell_delay_is_the_liberty_table_at_ceff(tmp_path):
    slew = 50e-12
    for timing in sta.stage_timing(*block_args(), [STAGE + (slew,)], tmp_path):
        kind = "cell_rise" if timing.sink_edge == "rise" else "cell_fall"
        table = liberty_table(TT, "sky130_fd_sc_hd__inv_2", "Y", "A", kind)
        expected = bilinear(*table, slew * 1e9, timing.ceff * 1e12) * 1e-9
        assert timing.cell_delay == pytest.approx(expected, rel=0.01, abs=0)


def test_bilinear_off_grid_and_last_interval():
    slews, loads = [1.0, 2.0, 4.0], [10.0, 20.0, 40.0]
    rows = [[1.0, 2.0, 5.0], [3.0, 7.0, 11.0], [13.0, 17.0, 29.0]]
    assert bilinear(slews, loads, rows, 1.5, 15.0) == pytest.approx((1 + 3 + 2 + 7) / 4, rel=1e-6, abs=0)
    assert bilinear(slews, loads, rows, 3.0, 30.0) == pytest.approx((7 + 17 + 11 + 29) / 4, rel=1e-6, abs=0)


@pytest.mark.slow
def test_coupling_loads_only_the_dnet_that_lists_it(tmp_path):
    stages = [("u1", "A", "Y", "r1", "CLK", 50e-12), ("u2", "A", "Y", "r1", "D", 50e-12)]
    once = sta.stage_timing(*tiny_case(tmp_path / "once", coupling_in_both=False), stages, tmp_path / "once")
    both = sta.stage_timing(*tiny_case(tmp_path / "both", coupling_in_both=True), stages, tmp_path / "both")
    assert [t.delay for t in once[:2]] == [t.delay for t in both[:2]]
    for alone, listed in zip(once[2:], both[2:]):
        assert listed.ceff > alone.ceff + 0.03e-12
        assert listed.delay > alone.delay
