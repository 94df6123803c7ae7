import pytest

from isocross.extraction.victims import PIN_CLASS, has_glitch, pin_class
from isocross.kit.cells import PIN_KINDS, VictimError

PREFIX = "sky130_fd_sc_hd__"


def test_every_pin_kind_has_a_class():
    assert set(PIN_CLASS) == set(PIN_KINDS)
    counts = {kind: sum(1 for value in PIN_CLASS.values() if value == kind) for kind in ("clock", "data", "enable")}
    assert counts == {"clock": 6, "data": 6, "enable": 3}


@pytest.mark.parametrize("cell, pin, glitch", [
    ("dfxtp_1", "CLK", True), ("dfxtp_1", "D", False), ("dlxtp_1", "GATE", True), ("dlxtp_1", "D", True),
    ("dlclkp_2", "CLK", True), ("dlclkp_2", "GATE", True), ("sdfxtp_1", "SCD", False), ("sdfxtp_1", "SCE", True),
    ("edfxtp_1", "DE", True), ("edfxtp_1", "D", False), ("dfrtp_4", "D", False),
])
def test_glitch_pins(cell, pin, glitch):
    assert has_glitch(PREFIX + cell, pin) is glitch


def test_unknown_pin_kind_fails():
    with pytest.raises(VictimError, match="sky130_fd_sc_hd__dfxtp_1 pin Q is none of the receiver pin kinds"):
        pin_class(PREFIX + "dfxtp_1", "Q")
    with pytest.raises(VictimError, match="nokit_cell pin CLK"):
        has_glitch("nokit_cell", "CLK")
