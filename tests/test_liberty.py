import pytest

from isocross.liberty import LibertyError, Thresholds, kit_liberty, pin_directions, read_thresholds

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
