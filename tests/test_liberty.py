import re

import pytest

from isocross.extraction.victims import PIN_CLASS
from isocross.kit.cells import PIN_KINDS, VictimError, side_inputs
from isocross.kit.liberty import (LibertyError, Thresholds, cell_logic, kit_liberty, live_levels, parse_function,
                                  pin_directions, read_thresholds)

HEADER = """library ("small") {
    /* thresholds of a made-up library */
    time_unit : "1ns";
    input_threshold_pct_fall : 45.0;
    input_threshold_pct_rise : 55.0;
    output_threshold_pct_fall : 40.0;
    output_threshold_pct_rise : 60.0;
    slew_derate_from_library : 0.5;
    slew_lower_threshold_pct_fall : 30.0;
    slew_lower_threshold_pct_rise : 10.0;
    slew_upper_threshold_pct_fall : 70.0;
    slew_upper_threshold_pct_rise : 90.0;
    operating_conditions ("typical") {
        input_threshold_pct_rise : 99.0;
    }
"""

CELLS = """    cell ("small_inv") {
        pg_pin ("VPWR") {
            pg_type : "primary_power";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.002;
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            timing () {
                related_pin : "A";
            }
        }
    }
    cell (small_flop) {
        pin (D) {
            direction : input;
        }
        pin ("CLK") {
            clock : "true";
            direction : "input";
        }
        pin ("Q") {
            direction : "output";
        }
        pin ("IO") {
            direction : "inout";
        }
        test_cell () {
            pin ("D") {
                direction : "output";
            }
        }
    }
}
"""


def write(tmp_path, text, name="small.lib"):
    path = tmp_path / name
    path.write_text(text)
    return path


@pytest.mark.parametrize("corner", ["tt_025C_1v80", "ss_100C_1v60", "ff_n40C_1v95"])
def test_kit_corners(corner):
    path = kit_liberty(corner)
    assert path.name == f"sky130_fd_sc_hd__{corner}.lib"
    th = read_thresholds(path)
    assert th == Thresholds.read(path)
    assert th.input_rise == th.input_fall == th.output_rise == th.output_fall == pytest.approx(0.5, rel=1e-6, abs=0)
    assert th.slew_lower_rise == th.slew_lower_fall == pytest.approx(0.2, rel=1e-6, abs=0)
    assert th.slew_upper_rise == th.slew_upper_fall == pytest.approx(0.8, rel=1e-6, abs=0)
    assert th.slew_derate == pytest.approx(1.0, rel=1e-6, abs=0)


def test_missing_corner():
    with pytest.raises(FileNotFoundError, match=r"sky130_fd_sc_hd__nokit_corner\.lib"):
        kit_liberty("nokit_corner")


def test_header_fields(tmp_path):
    th = read_thresholds(write(tmp_path, HEADER + CELLS))
    assert th == Thresholds(
        input_rise=0.55, input_fall=0.45, output_rise=0.60, output_fall=0.40,
        slew_lower_rise=0.10, slew_lower_fall=0.30, slew_upper_rise=0.90, slew_upper_fall=0.70,
        slew_derate=0.5,
    )


@pytest.mark.parametrize("attribute", [
    "input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
    "output_threshold_pct_fall", "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall", "slew_derate_from_library",
])
def test_missing_attribute(tmp_path, attribute):
    text = "\n".join(line for line in HEADER.splitlines() if not line.strip().startswith(attribute + " "))
    path = write(tmp_path, text + "\n" + CELLS, "cut.lib")
    with pytest.raises(LibertyError, match=rf"cut\.lib: library header has no {attribute}"):
        read_thresholds(path)


def test_attribute_after_first_cell_is_not_header(tmp_path):
    text = HEADER.replace("    slew_derate_from_library : 0.5;\n", "") + CELLS.replace(
        '    cell (small_flop) {', '    slew_derate_from_library : 0.5;\n    cell (small_flop) {')
    with pytest.raises(LibertyError, match=r"library header has no slew_derate_from_library"):
        read_thresholds(write(tmp_path, text))


def test_unparsable_attribute(tmp_path):
    text = HEADER.replace("output_threshold_pct_rise : 60.0;", "output_threshold_pct_rise : sixty;")
    with pytest.raises(LibertyError, match=r"small\.lib:7: output_threshold_pct_rise is not a number"):
        read_thresholds(write(tmp_path, text + CELLS))


def test_percent_just_past_limit(tmp_path):
    attribute = "slew_upper_threshold_pct_rise : "
    inside = HEADER.replace(attribute + "90.0;", attribute + "100.0;")
    assert read_thresholds(write(tmp_path, inside + CELLS, "inside.lib")).slew_upper_rise == 1.0
    outside = HEADER.replace(attribute + "90.0;", attribute + "100.001;")
    with pytest.raises(LibertyError, match=r"outside\.lib:12: slew_upper_threshold_pct_rise = 100.001 is"):
        read_thresholds(write(tmp_path, outside + CELLS, "outside.lib"))


def test_swapped_slew_thresholds(tmp_path):
    text = HEADER.replace("slew_lower_threshold_pct_fall : 30.0;", "slew_lower_threshold_pct_fall : 70.0;")
    with pytest.raises(LibertyError, match=r"slew_lower_threshold_pct_fall is not below"):
        read_thresholds(write(tmp_path, text + CELLS))


def test_duplicate_attribute(tmp_path):
    text = HEADER.replace("    time_unit", "    input_threshold_pct_rise : 50.0;\n    time_unit")
    with pytest.raises(LibertyError, match=r"small\.lib:6: library attribute input_threshold_pct_rise"):
        read_thresholds(write(tmp_path, text + CELLS))


def test_pin_directions(tmp_path):
    path = write(tmp_path, HEADER + CELLS)
    directions = pin_directions(path, ["small_inv", "small_flop"])
    assert directions == {
        "small_inv": {"A": "input", "Y": "output"},
        "small_flop": {"D": "input", "CLK": "input", "Q": "output", "IO": "inout"},
    }
    assert pin_directions(path, ["small_flop"])["small_flop"] is not directions["small_flop"]


def test_pin_directions_kit():
    path = kit_liberty("tt_025C_1v80")
    directions = pin_directions(path, ["sky130_fd_sc_hd__dfrtp_4", "sky130_fd_sc_hd__dlclkp_2"])
    assert directions["sky130_fd_sc_hd__dfrtp_4"] == {
        "CLK": "input", "D": "input", "Q": "output", "RESET_B": "input"}
    assert directions["sky130_fd_sc_hd__dlclkp_2"]["GCLK"] == "output"


def test_cell_not_found(tmp_path):
    with pytest.raises(LibertyError, match=r"small\.lib: no cell 'small_nand'"):
        pin_directions(write(tmp_path, HEADER + CELLS), ["small_inv", "small_nand"])


def test_pin_without_direction(tmp_path):
    text = CELLS.replace('            function : "!A";\n', "").replace(
        '        pin ("Y") {\n            direction : "output";\n', '        pin ("Y") {\n')
    with pytest.raises(LibertyError, match=r"small\.lib:\d+: pin 'Y' of cell 'small_inv' has no direction"):
        pin_directions(write(tmp_path, HEADER + text), ["small_inv"])


def test_missing_liberty_file(tmp_path):
    with pytest.raises(LibertyError, match=r"absent\.lib: cannot read"):
        read_thresholds(tmp_path / "absent.lib")


# logic of sequential cells

PREFIX = "sky130_fd_sc_hd__"

SEQUENTIAL = """    cell ("small_dfr") {
        ff ("IQ","IQ_N") {
            clear : "!RESET_B";
            clocked_on : "CLK";
            next_state : "D";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
        }
        pin ("CLK") {
            clock : "true";
            direction : "input";
        }
        pin ("D") {
            direction : "input";
        }
        pin ("RESET_B") {
            direction : "input";
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            timing () {
                related_pin : "CLK";
                when : "RESET_B";
            }
        }
        pin ("Q_N") {
            direction : "output";
            function : "IQ_N";
        }
    }
    cell ("small_icg") {
        pin ("CLK") {
            direction : "input";
        }
        pin ("GATE") {
            direction : "input";
        }
        pin ("GCLK") {
            direction : "output";
            state_function : "(CLK*M0)";
        }
        pin ("M0") {
            direction : "internal";
            internal_node : "M0";
        }
        statetable ("CLK GATE","M0") {
            table : "L L : - : L,\\
                     L H : - : H,\\
                     H - : - : N";
        }
    }
    cell ("small_stuck") {
        ff ("IQ","IQ_N") {
            clocked_on : "CLK";
            next_state : "D | !D";
        }
        pin ("CLK") {
            direction : "input";
        }
        pin ("D") {
            direction : "input";
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
        }
    }
    cell ("small_dead_icg") {
        latch ("IQ","IQ_N") {
            enable : "!CLK";
            data_in : "GATE";
        }
        pin ("CLK") {
            direction : "input";
        }
        pin ("GATE") {
            direction : "input";
        }
        pin ("GCLK") {
            direction : "output";
            function : "CLK & IQ & !GATE";
        }
    }
}
"""


def line_of(text, needle):
    return text[: text.index(needle)].count("\n") + 1


def sequential(tmp_path, old=None, new=None):
    text = HEADER + SEQUENTIAL
    if old is not None:
        assert old in text
        text = text.replace(old, new)
    return write(tmp_path, text), text


@pytest.mark.parametrize("text, values, expected", [
    ("!A", {"A": 0}, 1),
    ("A'", {"A": 1}, 0),
    ("A & B", {"A": 1, "B": 0}, 0),
    ("A * B", {"A": 1, "B": 1}, 1),
    ("A | B", {"A": 0, "B": 1}, 1),
    ("A + B", {"A": 0, "B": 0}, 0),
    ("A ^ B", {"A": 1, "B": 1}, 0),
    ("A ^ B", {"A": 1, "B": 0}, 1),
    ("(A)", {"A": 1}, 1),
    ("1", {}, 1),
    ("0 | A", {"A": 0}, 0),
    ("D[1] & !D[0]", {"D[1]": 1, "D[0]": 0}, 1),
])
def test_each_operator(text, values, expected):
    assert parse_function(text)(values) == expected


@pytest.mark.parametrize("text, values, expected", [
    # and before or
    ("A | B & C", {"A": 1, "B": 0, "C": 0}, 1),
    ("(A | B) & C", {"A": 1, "B": 0, "C": 0}, 0),
    # xor before and
    ("A & B ^ C", {"A": 0, "B": 1, "C": 1}, 0),
    ("(A & B) ^ C", {"A": 0, "B": 1, "C": 1}, 1),
    # inversion before everything
    ("!A & B", {"A": 1, "B": 0}, 0),
    ("!(A & B)", {"A": 1, "B": 0}, 1),
    ("A & B'", {"A": 1, "B": 0}, 1),
    ("(A & B)'", {"A": 1, "B": 1}, 0),
    ("!A'", {"A": 1}, 1),
    ("A | B ^ C & D", {"A": 0, "B": 1, "C": 1, "D": 1}, 0),
])
def test_precedence(text, values, expected):
    assert parse_function(text)(values) == expected


@pytest.mark.parametrize("text, reason", [
    ("", "empty expression"),
    ("A &", "ends where an operand is due"),
    ("(A | B", "unbalanced parenthesis"),
    ("A | B)", r"unexpected '\)'"),
    ("A B", "unexpected 'B'"),
    ("A % B", "unknown operator '%'"),
    ("2 & A", "'2' is neither a name nor the constant"),
    ("& A", "unexpected '&' where an operand is due"),
])
def test_garbled_expression(text, reason):
    with pytest.raises(LibertyError, match=reason):
        parse_function(text)


def test_function_names():
    assert parse_function("(D&!SCE) | (SCD&SCE)").names == {"D", "SCE", "SCD"}
    with pytest.raises(LibertyError, match="no value for SCD"):
        parse_function("D | SCD")({"D": 0})


def test_every_kit_function_parses():
    # a juxtaposed AND would fail here, so the kit needs none
    text = kit_liberty("tt_025C_1v80").read_text()
    found = re.findall(r'\b(?:function|state_function|next_state|clocked_on|clear|preset|enable|data_in)'
                       r'\s*:\s*"([^"]*)"', text)
    assert len(found) > 700
    for expression in found:
        parse_function(expression)


@pytest.mark.parametrize("cell", sorted({cell for cell, _ in PIN_KINDS}))
def test_kit_receiver_inputs(cell):
    logic = cell_logic(kit_liberty("tt_025C_1v80"), cell)
    pins = {pin for kind, pin in PIN_KINDS if kind == cell}
    assert set(logic.inputs) == pins | ({"RESET_B"} if cell == PREFIX + "dfrtp_4" else set())
    assert not set(logic.inputs) & {"VPWR", "VGND", "VPB", "VNB"}


def test_read_flip_flop(tmp_path):
    path, _ = sequential(tmp_path)
    logic = cell_logic(path, "small_dfr")
    assert logic.kind == "ff"
    assert logic.inputs == ("CLK", "D", "RESET_B")
    assert {pin: function.text for pin, function in logic.outputs.items()} == {"Q": "IQ", "Q_N": "IQ_N"}
    assert logic.output_values({}, 1) == {"Q": 1, "Q_N": 0}
    assert logic.next_value({"CLK": 0, "D": 1, "RESET_B": 1}, 0) == 1
    assert logic.next_value({"CLK": 1, "D": 1, "RESET_B": 1}, 0) == 0
    assert logic.next_value({"CLK": 0, "D": 1, "RESET_B": 0}, 1) == 0
    assert cell_logic(path, "small_dfr") is logic


def test_read_statetable(tmp_path):
    path, _ = sequential(tmp_path)
    logic = cell_logic(path, "small_icg")
    assert logic.kind == "statetable"
    assert logic.inputs == ("CLK", "GATE")
    assert [logic.next_value({"CLK": 0, "GATE": gate}, 1 - gate) for gate in (0, 1)] == [0, 1]
    assert [logic.next_value({"CLK": 1, "GATE": 1}, own) for own in (0, 1)] == [0, 1]
    assert logic.output_values({"CLK": 1}, 1) == {"GCLK": 1}


@pytest.mark.parametrize("cell, old, new, needle, message", [
    ("small_dfr", 'next_state : "D";', 'next_state : "D &";', 'next_state : "D &"',
     r"cannot read next_state 'D &' of cell 'small_dfr': expression ends"),
    ("small_dfr", 'function : "IQ_N";', 'function : "IQ_N D";', 'function : "IQ_N D"',
     r"cannot read function of pin Q_N 'IQ_N D' of cell 'small_dfr': unexpected 'D'"),
    ("small_dfr", 'next_state : "D";', 'next_state : "D & SE";', 'next_state : "D & SE"',
     r"next_state 'D & SE' of cell 'small_dfr' names SE, which is no input or state"),
    ("small_icg", 'state_function : "(CLK*M0)";', 'state_function : "(CLK*M1)";', "state_function",
     r"function of pin GCLK '\(CLK\*M1\)' of cell 'small_icg' names M1"),
    ("small_icg", "H - : - : N", "H L : - : N", "table :", r"statetable of cell 'small_icg' has no row for levels"),
    ("small_icg", "H - : - : N", "H - : - : X", "table :", r"cannot read statetable row 'H - : - : X'"),
])
def test_bad_cell_logic_names_file_and_line(tmp_path, cell, old, new, needle, message):
    path, text = sequential(tmp_path, old, new)
    with pytest.raises(LibertyError, match=rf"small\.lib:{line_of(text, needle)}: {message}"):
        cell_logic(path, cell)


def test_missing_cell_names_file_and_line(tmp_path):
    path, text = sequential(tmp_path)
    with pytest.raises(LibertyError, match=rf"small\.lib:{line_of(text, 'library (')}: library \"small\" has "
                                           r"no cell 'small_dfxtp'"):
        cell_logic(path, "small_dfxtp")


def test_cell_without_storage_names_file_and_line(tmp_path):
    text = HEADER + CELLS
    path = write(tmp_path, text)
    with pytest.raises(LibertyError, match=rf"small\.lib:{line_of(text, 'cell (small_flop)')}: cell 'small_flop' "
                                           r"has no ff, latch or statetable group"):
        cell_logic(path, "small_flop")


def test_nested_test_cell_is_passed_over():
    logic = cell_logic(kit_liberty("tt_025C_1v80"), PREFIX + "sdfxtp_1")
    assert logic.controls["next_state"].text == "(D&!SCE) | (SCD&SCE)"


# side-input levels

EXPECTED_LEVELS = {
    ("dfxtp_1", "CLK"): {"D": 0},
    ("dfxtp_1", "D"): {"CLK": 0},
    ("dfrtp_4", "CLK"): {"D": 0, "RESET_B": 1},
    ("dfrtp_4", "D"): {"CLK": 0, "RESET_B": 1},
    ("dlxtp_1", "GATE"): {"D": 0},
    ("dlxtp_1", "D"): {"GATE": 1},
    ("dlclkp_2", "CLK"): {"GATE": 1},
    ("dlclkp_2", "GATE"): {"CLK": 0},
    ("sdfxtp_1", "CLK"): {"D": 0, "SCD": 0, "SCE": 0},
    ("sdfxtp_1", "D"): {"CLK": 0, "SCD": 0, "SCE": 0},
    ("sdfxtp_1", "SCD"): {"CLK": 0, "D": 0, "SCE": 1},
    ("sdfxtp_1", "SCE"): {"CLK": 0, "D": 0, "SCD": 1},
    ("edfxtp_1", "CLK"): {"D": 0, "DE": 1},
    ("edfxtp_1", "D"): {"CLK": 0, "DE": 1},
    ("edfxtp_1", "DE"): {"CLK": 0, "D": 1},
}


def test_expected_levels_cover_the_pin_kinds():
    assert {(PREFIX + cell, pin) for cell, pin in EXPECTED_LEVELS} == set(PIN_KINDS)


@pytest.mark.parametrize("cell, pin", EXPECTED_LEVELS)
def test_side_input_levels(cell, pin):
    assert side_inputs(PREFIX + cell, pin) == EXPECTED_LEVELS[(cell, pin)]


def test_side_input_levels_at_another_corner():
    assert side_inputs(PREFIX + "dfrtp_4", "CLK", kit_liberty("ss_100C_1v60")) == {"D": 0, "RESET_B": 1}


@pytest.mark.parametrize("cell, pin", [(PREFIX + "dfxtp_1", "Q"), (PREFIX + "dfrtp_4", "RESET_B"),
                                       ("nokit_dfxtp_1", "D")])
def test_side_inputs_of_no_receiver_pin(cell, pin):
    with pytest.raises(VictimError, match=rf"no side-input levels for {cell} pin {pin}, which is none of"):
        side_inputs(cell, pin)


def test_made_up_cell_levels(tmp_path):
    path, _ = sequential(tmp_path)
    assert dict(live_levels(cell_logic(path, "small_dfr"), "D")) == {"CLK": 0, "RESET_B": 1}
    assert dict(live_levels(cell_logic(path, "small_icg"), "CLK")) == {"GATE": 1}


@pytest.mark.parametrize("cell, pin, message", [
    ("small_stuck", "D", "no levels of the other inputs of cell 'small_stuck' let an edge on data pin D through"),
    ("small_dead_icg", "CLK",
     "no levels of the other inputs of cell 'small_dead_icg' let an edge on clock pin CLK through"),
    ("small_dfr", "RESET_B", "pin RESET_B of cell 'small_dfr' drives its clear or preset"),
    ("small_dfr", "Q", "Q is no input of cell 'small_dfr'"),
])
def test_no_live_levels(tmp_path, cell, pin, message):
    path, _ = sequential(tmp_path)
    logic = cell_logic(path, cell)
    with pytest.raises(LibertyError, match=rf"small\.lib:{logic.line}: {message}"):
        live_levels(logic, pin)


# liveness of each tie on the cell's own function

def arc_is_live(logic, pin, ties, clock):
    """Whether an edge on pin passes the storage element of the cell with the other inputs at ties."""
    def next_value(level, own, held):
        return logic.next_value({**ties, pin: level}, own, held)

    def opened(level):
        return len({next_value(level, own, held) for own in (0, 1) for held in (0, 1)}) == 1

    def holding(level):
        return any(next_value(level, 0, held) != next_value(level, 1, held) for held in (0, 1))

    if not clock:
        return next_value(0, 0, 0) != next_value(1, 0, 0) and (opened(0) or opened(1))
    for level in (0, 1):
        if opened(level) and holding(1 - level):
            state = next_value(level, 0, 0)
            low = logic.output_values({**ties, pin: 0}, state)
            high = logic.output_values({**ties, pin: 1}, state)
            if all(low[name] != high[name] for name, function in logic.outputs.items() if pin in function.names):
                return True
    return False


@pytest.mark.parametrize("cell, pin", PIN_KINDS)
def test_each_tie_keeps_the_arc_live(cell, pin):
    logic = cell_logic(kit_liberty("tt_025C_1v80"), cell)
    assert arc_is_live(logic, pin, side_inputs(cell, pin), PIN_CLASS[(cell, pin)] == "clock")


def test_clock_gate_output_follows_its_clock():
    logic = cell_logic(kit_liberty("tt_025C_1v80"), PREFIX + "dlclkp_2")
    assert logic.outputs["GCLK"].text == "(CLK*M0)"
    assert [logic.output_values({"CLK": clk, "GATE": 1}, 1)["GCLK"] for clk in (0, 1)] == [0, 1]


@pytest.mark.parametrize("cell, pin, ties", [
    ("dlclkp_2", "CLK", {"GATE": 0}),
    ("dlxtp_1", "D", {"GATE": 0}),
    ("dfxtp_1", "D", {"CLK": 1}),
    ("dfrtp_4", "CLK", {"D": 0, "RESET_B": 0}),
    ("sdfxtp_1", "D", {"CLK": 0, "SCD": 0, "SCE": 1}),
    ("edfxtp_1", "CLK", {"D": 0, "DE": 0}),
    ("edfxtp_1", "D", {"CLK": 0, "DE": 0}),
])
def test_wrong_tie_is_dead(cell, pin, ties):
    logic = cell_logic(kit_liberty("tt_025C_1v80"), PREFIX + cell)
    assert not arc_is_live(logic, pin, ties, PIN_CLASS[(PREFIX + cell, pin)] == "clock")
