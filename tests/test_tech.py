import re
from pathlib import Path

import pytest

from isocross.extraction.tech import ROUTING_LAYERS, TECH, TechError, read_tech_style

# values as written in the kit's sky130A.tech, extract section, style ngspice:
# resistances in milliohm per square or per cut, capacitances in aF/um^2 and aF/um, offsets in um
WRITTEN = {
    "ngspice()": {
        "sheet": (12800, 125, 125, 47, 47, 29),
        "via": (9300, 4500, 3410, 3410, 380),
        "sidewall": ((25.5, 0.14), (44, 0.25), (50, 0.3), (74.0, 0.40), (94.0, 0.57), (155, 0.5)),
        "area": (36.99, 25.78, 17.5, 12.37, 8.42, 6.32),
        "fringe": (40.70, 40.57, 37.76, 40.99, 36.68, 38.85),
    },
    "ngspice(hrhc)": {
        "sheet": (17000, 145, 145, 56, 56, 36),
        "via": (23000, 15000, 8000, 8000, 891),
        "sidewall": ((28.7, 0.17), (37.6, 0.14), (40.2, 0.14), (60.6, 0.30), (65.4, 0.30), (118.7, 1.6)),
        "area": (49.7, 35.7, 23.5, 16.3, 10.7, 7.76),
        "fringe": (47.02, 49.59, 46.03, 47.38, 42.40, 44.91),
    },
    "ngspice(lrlc)": {
        "sheet": (10500, 105, 105, 38, 38, 21),
        "via": (1600, 2000, 500, 500, 12),
        "sidewall": ((26.7, 0.17), (35.6, 0.14), (37.61, 0.14), (52.0, 0.30), (53.7, 0.30), (81.5, 1.6)),
        "area": (29.3, 20.2, 14.0, 10.2, 7.28, 5.56),
        "fringe": (35.69, 34.41, 32.60, 36.05, 32.39, 34.65),
    },
}

PAIRS = list(zip(ROUTING_LAYERS, ROUTING_LAYERS[1:]))


def approx(value):
    return pytest.approx(value, rel=1e-12, abs=0)


def edited(tmp_path: Path, old: str, new: str) -> tuple[Path, int]:
    """Copy of the kit's tech file with one line changed; returns the copy and the line number."""
    lines = TECH.read_text().split("\n")
    found = [number for number, line in enumerate(lines) if line == old]
    assert len(found) == 1, old
    lines[found[0]] = new
    copy = tmp_path / "sky130A.tech"
    copy.write_text("\n".join(lines))
    return copy, found[0] + 1


@pytest.mark.parametrize("style", list(WRITTEN))
def test_values_of_each_style(style):
    tech = read_tech_style(style)
    written = WRITTEN[style]
    assert tech.style == style
    assert tech.sidehalo_um == approx(8.0)
    assert tech.cap_unit_af == approx(1.0)
    assert tech.lambda_centimicrons == approx(1e6)
    for index, layer in enumerate(ROUTING_LAYERS):
        assert tech.sheet_ohm_sq[layer] == approx(written["sheet"][index] / 1000)
        assert tech.area_af_um2[layer] == approx(written["area"][index])
        assert tech.fringe_af_um[layer] == approx(written["fringe"][index])
        assert tech.sidewall_af_um[layer] == approx(written["sidewall"][index][0])
        assert tech.sidewall_offset_um[layer] == approx(written["sidewall"][index][1])
    for index, pair in enumerate(PAIRS):
        assert tech.via_ohm[pair] == approx(written["via"][index] / 1000)
    assert tech.via_names == dict(zip(PAIRS, ("mcon", "via1", "via2", "via3", "via4")))


@pytest.mark.parametrize("style", list(WRITTEN))
def test_lines_hold_the_values(style):
    text = TECH.read_text().split("\n")
    tech = read_tech_style(style)
    keywords = {"sheet": "resist", "area": "defaultareacap", "fringe": "defaultperimeter", "via": "contact",
                "sidewall": "defaultsidewall", "offset": "defaultsidewall", "cscale": "cscale", "lambda": "lambda",
                "sidehalo": "sidehalo"}
    for key, number in tech.lines.items():
        assert text[number - 1].split()[0] == keywords[key.split()[-1]], (key, number)
    assert text[tech.lines["met1 area"] - 1].split() == ["defaultareacap", "allm1", "metal1",
                                                        str(WRITTEN[style]["area"][1])]
    assert text[tech.lines["met4-met5 via"] - 1].split() == ["contact", "via4", str(WRITTEN[style]["via"][4])]


def test_styles_differ_where_the_tech_says():
    nominal, high, low = (read_tech_style(style) for style in WRITTEN)
    for first, second in ((nominal, high), (nominal, low), (high, low)):
        for layer in ROUTING_LAYERS:
            assert first.sheet_ohm_sq[layer] != second.sheet_ohm_sq[layer]
            assert first.area_af_um2[layer] != second.area_af_um2[layer]
            assert first.fringe_af_um[layer] != second.fringe_af_um[layer]
            assert first.sidewall_af_um[layer] != second.sidewall_af_um[layer]
        for pair in PAIRS:
            assert first.via_ohm[pair] != second.via_ohm[pair]
        assert first.sidehalo_um == second.sidehalo_um
    # the two corner blocks share their sidewall offsets
    assert high.sidewall_offset_um == low.sidewall_offset_um
    assert all(nominal.sidewall_offset_um[layer] != high.sidewall_offset_um[layer] for layer in ROUTING_LAYERS)


def test_variant_blocks_combine():
    high, low = read_tech_style("ngspice(hrhc)"), read_tech_style("ngspice(lrlc)")
    mixed = read_tech_style("ngspice(hrlc)")
    assert mixed.sheet_ohm_sq == high.sheet_ohm_sq and mixed.via_ohm == high.via_ohm
    assert mixed.area_af_um2 == low.area_af_um2 and mixed.sidewall_af_um == low.sidewall_af_um
    nominal, si = read_tech_style("ngspice()"), read_tech_style("ngspice(si)")
    assert si.lambda_centimicrons == approx(1.0)
    assert (si.sheet_ohm_sq, si.area_af_um2, si.fringe_af_um) == (
        nominal.sheet_ohm_sq, nominal.area_af_um2, nominal.fringe_af_um)


@pytest.mark.parametrize("style", ["ngspice(nokit)", "ngspice", "nokit()"])
def test_unknown_style(style):
    with pytest.raises(TechError, match=rf"{re.escape(str(TECH))}:\d+: no extract style {re.escape(repr(style))}"):
        read_tech_style(style)


def test_missing_file(tmp_path):
    with pytest.raises(TechError, match=rf"{re.escape(str(tmp_path / 'nokit.tech'))}: no such Magic tech file"):
        read_tech_style("ngspice()", tmp_path / "nokit.tech")


def test_copy_reads_like_the_kit(tmp_path):
    copy, _ = edited(tmp_path, " sidehalo 8", " sidehalo 8")
    assert read_tech_style("ngspice()", copy).area_af_um2 == read_tech_style("ngspice()").area_af_um2


@pytest.mark.parametrize("old, new, message", [
    (" defaultareacap     allm1 metal1 25.78", " defaultareacap     allm1 metal1 25.7x8", "garbled defaultareacap"),
    (" defaultareacap     allm1 metal1 25.78", " defaultareacap     allm1 metal1 25.78 4", "garbled defaultareacap"),
    (" defaultareacap     allm1 metal1 25.78", " defaultareacap     allm1 metal9 25.78", "unknown plane"),
    (" defaultareacap     allm1 metal1 25.78", " defaultareacap     allm1x metal1 25.78", "unknown type"),
    (" resist (*pdiff,*psd)/active\t 197000", " resist (*pdiff,*psd)/active\t 197OOO", "garbled resist"),
    (" resist (*pdiff,*psd)/active\t 197000", " resist (*pdiff,*psd)/actve\t 197000", "unknown plane"),
    (" contact mcon\t\t\t  9300", " contact mcon\t\t\t  9300 1 2", "garbled contact"),
    (" sidehalo 8", " sidehallo 8", "unknown extract keyword"),
    (" sidehalo 8", " sidehalo eight", "garbled sidehalo"),
    (" units\tmicrons", " units\tlambda", "only microns are read"),
    ("variants (hrhc),(hrlc)", "variants (hrhc),(nokit)", r"names \(nokit\)"),
])
def test_garbled_line(tmp_path, old, new, message):
    copy, number = edited(tmp_path, old, new)
    style = "ngspice(hrhc)" if old.startswith("variants") else "ngspice()"
    with pytest.raises(TechError, match=rf"{re.escape(str(copy))}:{number}: .*{message}"):
        read_tech_style(style, copy)


def test_garbled_line_of_another_variant(tmp_path):
    copy, number = edited(tmp_path, " defaultareacap     allm1 metal1 25.78", " defaultareacap     allm1 metal1 x")
    assert read_tech_style("ngspice(hrhc)", copy).area_af_um2["met1"] == approx(35.7)
    with pytest.raises(TechError, match=rf"{re.escape(str(copy))}:{number}: garbled"):
        read_tech_style("ngspice(orig)", copy)


def test_missing_value(tmp_path):
    copy, _ = edited(tmp_path, " defaultsidewall    allm3 metal3     74.0\t0.40", "")
    with pytest.raises(TechError, match=rf"{re.escape(str(copy))}:\d+: style ngspice\(\) gives no value for "
                                        r"met3 sidewall$"):
        read_tech_style("ngspice()", copy)
    assert read_tech_style("ngspice(lrlc)", copy).sidewall_af_um["met3"] == approx(52.0)


def test_value_given_twice(tmp_path):
    copy, _ = edited(tmp_path, " sidehalo 8", " sidehalo 8\n contact m2c 4600")
    with pytest.raises(TechError, match=rf"{re.escape(str(copy))}:\d+: met1-met2 via of style ngspice\(\) "
                                        r"set again \(first at line \d+\)"):
        read_tech_style("ngspice()", copy)


def test_no_units_line(tmp_path):
    copy, _ = edited(tmp_path, " units\tmicrons", "")
    with pytest.raises(TechError, match=rf"{re.escape(str(copy))}:\d+: style ngspice\(\) gives no units line"):
        read_tech_style("ngspice()", copy)
