import re
from dataclasses import replace
from pathlib import Path

import pytest

from isocross.extraction import network, tech
from isocross.extraction.magic import Extraction, STYLES
from isocross.extraction.tech import (Coefficients, TechError, at_corner, at_temperature, read_coefficients,
                                      read_tech_style)

MODELS = tech.resistor_models()

# models_resistors.spice of sky130A: .param lines 45-75, .model lines 115-129, all with tref = 30
KIT = {
    "sky130_fd_pr__res_generic_l1": (6.045e-4, -3.693e-7, 115),
    "sky130_fd_pr__res_generic_m1": (3.179e-3, 3.094e-7, 116),
    "sky130_fd_pr__res_generic_m2": (3.161e-3, -7.272e-7, 117),
    "sky130_fd_pr__res_generic_m3": (3.424e-3, -7.739e-7, 118),
    "sky130_fd_pr__res_generic_m4": (3.424e-3, -7.739e-7, 119),
    "sky130_fd_pr__res_generic_m5": (3.500e-3, -7.500e-7, 120),
    "mrcl1": (1.067e-3, -5.324e-6, 125),
    "mrcvia": (1.081e-3, -1.903e-7, 126),
    "mrcvia2": (2.366e-3, -1.025e-5, 127),
    "mrcvia3": (2.366e-3, -1.025e-5, 128),
    "mrcvia4": (1.77e-3, -1.60e-7, 129),
}

# hand calculation of 1 + tc1 (T - 30) + tc2 (T - 30)^2, e.g. met1 at 100 C: 1 + 3.179e-3 * 70 + 3.094e-7 * 4900
FACTORS = {
    "tt_025C_1v80": {"li1": 0.9969682675, "met1": 0.984112735, "met2": 0.98417682, "met3": 0.9828606525,
                     "met4": 0.9828606525, "met5": 0.98248125, "mcon": 0.9945319, "via1": 0.9945902425,
                     "via2": 0.98791375, "via3": 0.98791375, "via4": 0.991146},
    "ss_100C_1v60": {"li1": 1.04050543, "met1": 1.22404606, "met2": 1.21770672, "met3": 1.23588789,
                     "met4": 1.23588789, "met5": 1.241325, "mcon": 1.0486024, "via1": 1.07473753,
                     "via2": 1.115395, "via3": 1.115395, "via4": 1.123116},
    "ff_n40C_1v95": {"li1": 0.95587543, "met1": 0.77898606, "met2": 0.77516672, "met3": 0.75652789,
                     "met4": 0.75652789, "met5": 0.751325, "mcon": 0.8992224, "via1": 0.92339753,
                     "via2": 0.784155, "via3": 0.784155, "via4": 0.875316},
}


def approx(value):
    return pytest.approx(value, rel=1e-12, abs=0)


def edited(tmp_path: Path, old: str, new: str | None) -> tuple[Path, int]:
    """Copy of the kit's resistor models with one line changed, or dropped when new is None."""
    lines = MODELS.read_text().split("\n")
    found = [number for number, line in enumerate(lines) if line.rstrip() == old]
    assert len(found) == 1, old
    if new is None:
        del lines[found[0]]
    else:
        lines[found[0]] = new
    copy = tmp_path / "models_resistors.spice"
    copy.write_text("\n".join(lines))
    return copy, found[0] + 1


# coefficient reader

def test_coefficients_of_the_kit():
    read = read_coefficients()
    assert sorted(read) == sorted(KIT)
    for model, (tc1, tc2, line) in KIT.items():
        assert read[model] == Coefficients(model, approx(tc1), approx(tc2), 30.0, line)


def test_mapping_covers_every_layer_and_contact():
    style = read_tech_style("ngspice()")
    assert set(tech.LAYER_MODELS) == set(style.sheet_ohm_sq)
    assert set(tech.CONTACT_MODELS) == set(style.via_names.values())


def test_missing_parameter_fails(tmp_path):
    copy, _ = edited(tmp_path, ".param   tc1rl1=   6.045e-4", None)
    with pytest.raises(TechError, match=rf"{copy}:114: model sky130_fd_pr__res_generic_l1 names parameter "
                                        "tc1rl1 for tc1, which no .param sets"):
        read_coefficients(copy)


def test_garbled_parameter_line_fails(tmp_path):
    copy, line = edited(tmp_path, ".param   tc2rvia4= -1.60e-07", ".param   tc2rvia4 -1.60e-07")
    with pytest.raises(TechError, match=rf"{copy}:{line}: garbled .param line"):
        read_coefficients(copy)


def test_parameter_that_is_not_a_number_fails(tmp_path):
    copy, line = edited(tmp_path, ".param   tc1rvia=  1.081e-3", ".param   tc1rvia=  1.081e-3x")
    with pytest.raises(TechError, match=rf"{copy}:{line}: parameter tc1rvia is not a number: '1.081e-3x'"):
        read_coefficients(copy)


def test_model_naming_an_unknown_parameter_fails(tmp_path):
    old = ".model mrcvia2 r tc1 = {tc1rvia2} tc2 = {tc2rvia2} res = {rcvia2} tref = 30"
    copy, line = edited(tmp_path, old, old.replace("{tc2rvia2}", "{tc2rvia5}"))
    with pytest.raises(TechError, match=rf"{copy}:{line}: model mrcvia2 names parameter tc2rvia5 for tc2"):
        read_coefficients(copy)


def test_model_with_an_expression_fails(tmp_path):
    old = ".model mrcl1 r tc1 = {tc1rcl1} tc2 = {tc2rcl1} res = {rcl1} tref = 30"
    copy, line = edited(tmp_path, old, old.replace("{tc1rcl1}", "{2*tc1rcl1}"))
    with pytest.raises(TechError, match=rf"{copy}:{line}: tc1 of model mrcl1 is an expression"):
        read_coefficients(copy)


# a name and a type are a whole .model line, which is read and then fails on the first parameter it lacks;
# a line cut inside a parameter, or before its type, is garbled
@pytest.mark.parametrize("new, message", [
    (".model mrcl1 r tc1 = {tc1rcl1} tc2 = ", "garbled .model line for mrcl1"),
    (".model mrcl1", "garbled .model line for mrcl1"),
    (".model mrcl1 r", "model mrcl1 gives no tc1"),
])
def test_cut_model_line_fails(tmp_path, new, message):
    old = ".model mrcl1 r tc1 = {tc1rcl1} tc2 = {tc2rcl1} res = {rcl1} tref = 30"
    copy, line = edited(tmp_path, old, new)
    with pytest.raises(TechError, match=rf"{copy}:{line}: {message}"):
        read_coefficients(copy)


def test_model_without_tref_fails(tmp_path):
    old = next(line for line in MODELS.read_text().split("\n")
               if line.startswith(".model sky130_fd_pr__res_generic_m3 "))
    copy, line = edited(tmp_path, old, old.replace(" tref = 30", ""))
    with pytest.raises(TechError, match=rf"{copy}:{line}: model sky130_fd_pr__res_generic_m3 gives no tref"):
        read_coefficients(copy)


def test_missing_model_fails(tmp_path):
    copy, _ = edited(tmp_path, ".model mrcvia4 r tc1 = {tc1rvia4} tc2 = {tc2rvia4} res = {rcvia4} tref = 30", None)
    with pytest.raises(TechError, match=rf"{copy}: no .model line for mrcvia4"):
        read_coefficients(copy)


def test_wrong_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(TechError, match=r"nokit/sky130A/.*/models_resistors.spice: no such kit model file"):
        read_coefficients()


# scaling

@pytest.mark.parametrize("corner", list(FACTORS))
def test_scaling_at_each_corner(corner):
    style = read_tech_style(STYLES[corner])
    scaled = at_corner(style, corner)
    assert scaled.celsius == {"tt_025C_1v80": 25.0, "ss_100C_1v60": 100.0, "ff_n40C_1v95": -40.0}[corner]
    assert scaled.resistance_factors == {name: approx(value) for name, value in FACTORS[corner].items()}
    for layer, ohm in style.sheet_ohm_sq.items():
        assert scaled.sheet_ohm_sq[layer] == approx(ohm * FACTORS[corner][layer])
    for pair, ohm in style.via_ohm.items():
        assert scaled.via_ohm[pair] == approx(ohm * FACTORS[corner][style.via_names[pair]])
    assert scaled.area_af_um2 == style.area_af_um2 and scaled.sidewall_af_um == style.sidewall_af_um


def test_factor_line():
    line = tech.scaling_line(at_corner(read_tech_style("ngspice(hrhc)"), "ss_100C_1v60"))
    assert line.startswith("resistance of style ngspice(hrhc) at 100 C over the style's own: li1 1.0405, met1 1.2240")
    assert line.endswith("via4 1.1231")
    with pytest.raises(TechError, match="not scaled"):
        tech.scaling_line(read_tech_style("ngspice()"))


def test_tref_leaves_the_style_as_it_is():
    style = read_tech_style("ngspice()")
    scaled = at_temperature(style, 30.0)
    assert scaled.sheet_ohm_sq == style.sheet_ohm_sq and scaled.via_ohm == style.via_ohm


def test_factor_just_past_zero_fails():
    # tc1 = 0.01 about 30 C brings every factor to zero at -70 C
    flat = {model: Coefficients(model, 0.01, 0.0, 30.0, 1) for model in KIT}
    style = read_tech_style("ngspice()")
    assert at_temperature(style, -69.9, flat).resistance_factors["met1"] == pytest.approx(0.001, rel=1e-9)
    with pytest.raises(TechError, match="resistance of li1 scales by -1e-05 at -70.001 C"):
        at_temperature(style, -70.001, flat)


def test_unknown_corner_fails():
    with pytest.raises(ValueError, match="unknown corner 'nokit'"):
        at_corner(read_tech_style("ngspice()"), "nokit")


def test_scaling_twice_fails():
    once = at_corner(read_tech_style("ngspice()"), "tt_025C_1v80")
    with pytest.raises(TechError, match=r"style ngspice\(\) is already scaled to 25 C"):
        at_corner(once, "tt_025C_1v80")


def test_contact_without_a_kit_model_fails():
    style = read_tech_style("ngspice()")
    odd = replace(style, via_names={**style.via_names, ("met4", "met5"): "nokit"})
    with pytest.raises(TechError, match=r"no kit resistor model is known for nokit of style ngspice\(\)"):
        at_temperature(odd, 25.0)


def test_coefficients_without_a_model_fail():
    partial = {model: Coefficients(model, 0.0, 0.0, 30.0, 1) for model in KIT if model != "mrcvia3"}
    with pytest.raises(TechError, match="no temperature coefficients of model mrcvia3, which via3 takes"):
        at_temperature(read_tech_style("ngspice()"), 25.0, partial)


def test_contact_mapping_by_the_kit_values():
    # each contact model's res parameter, set in the typical rescap file, is the ngspice() value of its contact
    style = read_tech_style("ngspice()")
    rescap = (MODELS.parent.parent / "rescap" / "res_typical__cap_typical.spice").read_text()
    cards = MODELS.read_text()
    for pair, contact in style.via_names.items():
        model = tech.CONTACT_MODELS[contact]
        parameter = re.search(rf"^\.model {model} r .* res = {{(\w+)}}", cards, re.M).group(1)
        value = float(re.search(rf"^\+ {parameter}=(\S+)$", rescap, re.M).group(1))
        assert style.via_ohm[pair] == approx(value), contact


# the network takes the extraction's corner

def test_network_of_an_unknown_corner_fails(tmp_path):
    run = Extraction("nokit", "ngspice()", "xtblock", tmp_path, 0.0, 0)
    with pytest.raises(ValueError, match="unknown corner 'nokit'"):
        network.build_network(run, None, read_tech_style("ngspice()"))


def test_network_in_another_style_fails(tmp_path):
    run = Extraction("ss_100C_1v60", "ngspice(hrhc)", "xtblock", tmp_path, 0.0, 0)
    with pytest.raises(network.NetworkError, match=r"the ss_100C_1v60 extraction is in style ngspice\(hrhc\), "
                                                   r"not in the given ngspice\(\)"):
        network.build_network(run, None, read_tech_style("ngspice()"))
