from __future__ import annotations

import re
from dataclasses import dataclass, field, replace
from pathlib import Path

from isocross.kit import pdk

TECH = Path("/opt/pdk/sky130A/libs.tech/magic/sky130A.tech")

# routing layers by kit name, bottom up; each name is an alias of one Magic type in the tech's types section
ROUTING_LAYERS = ("li1", "met1", "met2", "met3", "met4", "met5")

# keywords of Magic 8.3's extract section
KEYWORDS = {
    "antenna", "areacap", "connect", "contact", "cscale", "defaultareacap", "defaultoverlap", "defaultperimeter",
    "defaultsideoverlap", "defaultsidewall", "device", "devresist", "disconnect", "fet", "fetresist",
    "fringeshieldhalo", "height", "lambda", "model", "noplaneordering", "overlap", "perimc", "planeorder",
    "resist", "rscale", "sidehalo", "sideoverlap", "sidewall", "step", "style", "substrate", "tiedown", "units",
    "variants",
}

# field counts allowed for the lines that are read here, keyword included, and the first field that
# must be a number (all fields from there on are numbers)
_SHAPES = {
    "resist": ((3, 4), 2),
    "contact": ((3, 4, 6), 2),
    "defaultareacap": ((4, 6), -1),
    "defaultperimeter": ((4, 6), -1),
    "defaultsidewall": ((4, 5), 3),
    "sidehalo": ((2,), 1),
    "cscale": ((2,), 1),
    "lambda": ((2,), 1),
    "units": ((2,), 2),
}


class TechError(ValueError):
    pass


@dataclass(frozen=True)
class TechStyle:
    """One extraction style of the tech file, with its variant, in the units the names state.

    Area, fringe and sidewall values are to substrate or to the same layer, as Magic applies them:
    a wire's ground capacitance is area_af_um2 * area + fringe_af_um * perimeter (less the fringe that a
    neighbour shields), and two parallel edges of one layer couple by
    sidewall_af_um * length / (separation + sidewall_offset_um).
    """

    style: str
    tech: Path
    cap_unit_af: float  # cscale, the capacitance unit of the .ext file
    lambda_centimicrons: float  # the style's length unit of the .ext file, before the rc file's grid scaling
    sidehalo_um: float
    sheet_ohm_sq: dict[str, float]
    via_names: dict[tuple[str, str], str]
    via_ohm: dict[tuple[str, str], float]  # per cut
    area_af_um2: dict[str, float]
    fringe_af_um: dict[str, float]
    sidewall_af_um: dict[str, float]
    sidewall_offset_um: dict[str, float]
    lines: dict[str, int] = field(default_factory=dict)  # tech file line of each value, as in 'met1 area'
    celsius: float | None = None  # None while the resistances are the style's own
    resistance_factors: dict[str, float] = field(default_factory=dict)  # by layer and by contact


@dataclass
class _Section:
    start: int
    lines: list[tuple[int, list[str]]] = field(default_factory=list)


def _sections(tech: Path) -> dict[str, _Section]:
    """Logical lines of every section, comments cut and continued lines joined, with the first line number."""
    raw = tech.read_text(errors="replace").split("\n")
    sections: dict[str, _Section] = {}
    current: _Section | None = None
    number = 0
    while number < len(raw):
        first = number + 1
        text = raw[number]
        while text.rstrip().endswith("\\") and number + 1 < len(raw):
            number += 1
            text = text.rstrip()[:-1] + " " + raw[number]
        number += 1
        words = text.split("#", 1)[0].split()
        if not words:
            continue
        if current is None:
            if len(words) != 1:
                raise TechError(f"{tech}:{first}: text outside any section: {text.strip()!r}")
            if words[0] in sections:
                raise TechError(f"{tech}:{first}: second {words[0]} section")
            current = sections[words[0]] = _Section(first)
        elif words == ["end"]:
            current = None
        else:
            current.lines.append((first, words))
    if current is not None:
        raise TechError(f"{tech}: the section starting at line {current.start} has no end")
    return sections


class _Types:
    """Type names of the types, aliases and contact sections, for reading the type lists of the extract section."""

    def __init__(self, tech: Path, sections: dict[str, _Section]):
        self.tech = tech
        for name in ("planes", "types", "contact", "aliases"):
            if name not in sections:
                raise TechError(f"{tech}: no {name} section")
        self.planes: dict[str, str] = {}
        for _, words in sections["planes"].lines:
            names = words[0].split(",")
            for name in names:
                self.planes[name] = names[0]
        self.canonical: dict[str, str] = {}
        self.plane_of: dict[str, str] = {}
        for number, words in sections["types"].lines:
            if len(words) != 2:
                raise TechError(f"{tech}:{number}: garbled type line {' '.join(words)!r}")
            plane = self.planes.get(words[0].lstrip("-"))
            if plane is None:
                raise TechError(f"{tech}:{number}: type on unknown plane {words[0]!r}")
            names = words[1].split(",")
            for name in names:
                self.canonical[name] = names[0]
            self.plane_of[names[0]] = plane
        self.residues: dict[str, set[str]] = {}
        self.contact_name: dict[str, str] = {}
        for number, words in sections["contact"].lines:
            if words[0] in self.canonical and len(words) >= 3:
                self.residues[self.canonical[words[0]]] = {self.name(word, number) for word in words[1:]}
                self.contact_name[self.canonical[words[0]]] = words[0]
        self.aliases = {words[0]: (number, words[1]) for number, words in sections["aliases"].lines
                        if len(words) == 2}

    def name(self, word: str, number: int) -> str:
        if word not in self.canonical:
            raise TechError(f"{self.tech}:{number}: unknown type {word!r}")
        return self.canonical[word]

    def expand(self, text: str, number: int, seen: frozenset[str] = frozenset()) -> set[str]:
        """Canonical types of a type list such as '(allm1)/metal1', '*m1,rm1' or 'mcon'."""
        out: set[str] = set()
        for item in text.replace("(", "").replace(")", "").split(","):
            if not item:
                raise TechError(f"{self.tech}:{number}: empty name in type list {text!r}")
            if item.startswith("~"):
                raise TechError(f"{self.tech}:{number}: complemented type list {text!r} is not read here")
            if item in self.aliases and item not in seen:
                out |= self.expand(self.aliases[item][1], number, seen | {item})
            elif item.startswith("*"):
                base = self.name(item[1:], number)
                out |= {base} | {via for via, residues in self.residues.items() if base in residues}
            elif item == "space":
                out.add("space")
            else:
                out.add(self.name(item, number))
        return out


def read_tech_style(style: str, tech: Path = TECH) -> TechStyle:
    """Sheet and via resistance, side halo and capacitance of the routing layers in one extraction style."""
    tech = Path(tech)
    if not tech.is_file():
        raise TechError(f"{tech}: no such Magic tech file")
    sections = _sections(tech)
    if "extract" not in sections:
        raise TechError(f"{tech}: no extract section")
    types = _Types(tech, sections)
    extract = sections["extract"]

    layer_type = {}
    for layer in ROUTING_LAYERS:
        if layer not in types.canonical:
            raise TechError(f"{tech}: the types section names no type {layer!r}")
        layer_type[layer] = types.canonical[layer]
    via_types = {}
    for lower, upper in zip(ROUTING_LAYERS, ROUTING_LAYERS[1:]):
        pair = {layer_type[lower], layer_type[upper]}
        found = [via for via, residues in types.residues.items() if residues == pair]
        if len(found) != 1:
            raise TechError(f"{tech}: the contact section has {len(found)} contacts between {lower} and {upper}")
        via_types[(lower, upper)] = found[0]

    # style lines of the extract section and the variants that each declares
    declared: dict[str, tuple[int, str, list[str]]] = {}
    for number, words in extract.lines:
        if words[0] != "style":
            continue
        if len(words) == 2:
            declared[words[1]] = (number, words[1], [])
        elif len(words) == 4 and words[2] == "variants":
            variants = words[3].split(",")
            if not all(re.fullmatch(r"\(\w*\)", variant) for variant in variants):
                raise TechError(f"{tech}:{number}: garbled style line {' '.join(words)!r}")
            for variant in variants:
                declared[words[1] + variant] = (number, words[1], variants)
        else:
            raise TechError(f"{tech}:{number}: garbled style line {' '.join(words)!r}")
    if style not in declared:
        known = ", ".join(declared) or "none"
        raise TechError(f"{tech}:{extract.start}: no extract style {style!r}; the styles are {known}")
    style_line, base, variants = declared[style]
    variant = style[len(base):]

    values: dict[str, float] = {}
    lines: dict[str, int] = {}
    units = None

    def store(key: str, value: float, number: int) -> None:
        if key in lines:
            raise TechError(f"{tech}:{number}: {key} of style {style} set again (first at line {lines[key]})")
        values[key] = value
        lines[key] = number

    inside = False
    active = True
    for number, words in extract.lines:
        keyword = words[0]
        if keyword not in KEYWORDS:
            raise TechError(f"{tech}:{number}: unknown extract keyword {keyword!r}")
        if keyword == "style":
            inside = number == style_line
            active = True
            continue
        if not inside:
            continue
        if keyword == "variants":
            if len(words) != 2:
                raise TechError(f"{tech}:{number}: garbled variants line {' '.join(words)!r}")
            if words[1] == "*":
                active = True
                continue
            listed = words[1].split(",")
            unknown = [item for item in listed if item not in variants]
            if unknown:
                raise TechError(f"{tech}:{number}: variants line names {', '.join(unknown)}, "
                                f"not declared by style {base}")
            active = variant in listed
            continue
        if not active or keyword not in _SHAPES:
            continue
        counts, first = _SHAPES[keyword]
        if len(words) not in counts:
            raise TechError(f"{tech}:{number}: garbled {keyword} line {' '.join(words)!r}")
        try:
            [float(word) for word in words[first:] if not (keyword == "resist" and word == "None")]
        except ValueError:
            raise TechError(f"{tech}:{number}: garbled {keyword} line {' '.join(words)!r}") from None

        if keyword == "units":
            if units is not None:
                raise TechError(f"{tech}:{number}: units of style {style} set again (first at line {units[1]})")
            units = (words[1], number)
        elif keyword in ("cscale", "lambda", "sidehalo"):
            store(keyword, float(words[1]), number)
        elif keyword == "resist":
            text, _, plane = words[1].partition("/")
            members = types.expand(text, number)
            if plane and plane not in types.planes:
                raise TechError(f"{tech}:{number}: unknown plane {plane!r}")
            for layer in ROUTING_LAYERS:
                kind = layer_type[layer]
                if kind in members and (not plane or types.planes[plane] == types.plane_of[kind]):
                    if words[2] == "None":
                        raise TechError(f"{tech}:{number}: {layer} is marked as no electrical node")
                    store(f"{layer} sheet", float(words[2]), number)
        elif keyword == "contact":
            members = types.expand(words[1], number)
            for pair, via in via_types.items():
                if via in members:
                    store(f"{pair[0]}-{pair[1]} via", float(words[-1]), number)
        else:
            members = types.expand(words[1], number)
            plane = types.planes.get(words[2])
            if plane is None:
                raise TechError(f"{tech}:{number}: unknown plane {words[2]!r}")
            value = float(words[3] if keyword == "defaultsidewall" else words[-1])
            for layer in ROUTING_LAYERS:
                kind = layer_type[layer]
                if kind not in members or plane != types.plane_of[kind]:
                    continue
                # the six-field forms give capacitance to a named lower layer, not to substrate
                if keyword == "defaultareacap" and len(words) == 4:
                    store(f"{layer} area", value, number)
                elif keyword == "defaultperimeter" and len(words) == 4:
                    store(f"{layer} fringe", value, number)
                elif keyword == "defaultsidewall":
                    store(f"{layer} sidewall", value, number)
                    offset = float(words[4]) if len(words) == 5 else 0.0
                    store(f"{layer} sidewall offset", offset, number)

    # capacitances and distances are per micron only under 'units microns'
    if units is None:
        raise TechError(f"{tech}:{style_line}: style {style} gives no units line")
    if units[0] != "microns":
        raise TechError(f"{tech}:{units[1]}: style {style} is in units {units[0]!r}; only microns are read")
    wanted = ["cscale", "lambda", "sidehalo"]
    for layer in ROUTING_LAYERS:
        wanted += [f"{layer} sheet", f"{layer} area", f"{layer} fringe", f"{layer} sidewall"]
    wanted += [f"{lower}-{upper} via" for lower, upper in via_types]
    missing = [key for key in wanted if key not in values]
    if missing:
        raise TechError(f"{tech}:{style_line}: style {style} gives no value for {', '.join(missing)}")
    negative = [key for key in wanted if values[key] < 0 or (key in ("cscale", "lambda") and values[key] == 0)]
    if negative:
        raise TechError(f"{tech}:{lines[negative[0]]}: style {style} has {negative[0]} = {values[negative[0]]}")

    # resistances are in milliohm (per square, or per cut)
    return TechStyle(
        style=style,
        tech=tech,
        cap_unit_af=values["cscale"],
        lambda_centimicrons=values["lambda"],
        sidehalo_um=values["sidehalo"],
        sheet_ohm_sq={layer: values[f"{layer} sheet"] / 1000 for layer in ROUTING_LAYERS},
        via_names={pair: types.contact_name[via] for pair, via in via_types.items()},
        via_ohm={pair: values[f"{pair[0]}-{pair[1]} via"] / 1000 for pair in via_types},
        area_af_um2={layer: values[f"{layer} area"] for layer in ROUTING_LAYERS},
        fringe_af_um={layer: values[f"{layer} fringe"] for layer in ROUTING_LAYERS},
        sidewall_af_um={layer: values[f"{layer} sidewall"] for layer in ROUTING_LAYERS},
        sidewall_offset_um={layer: values[f"{layer} sidewall offset"] for layer in ROUTING_LAYERS},
        lines=lines,
    )


# temperature of the wire resistance

LAYER_MODELS = dict(zip(ROUTING_LAYERS, (f"sky130_fd_pr__res_generic_{name}"
                                         for name in ("l1", "m1", "m2", "m3", "m4", "m5"))))

# each contact model takes its resistance from a parameter (mrcl1 from rcl1, mrcvia from rcvia and so on), and the
# kit's typical rescap file sets rcl1 = 9.3, rcvia = 4.5, rcvia2 = rcvia3 = 3.41 and rcvia4 = 0.38 ohm, which are
# Magic's mcon, via1, via2, via3 and via4 values of style ngspice() in that order. Only the names tell via2 from
# via3 (the kit's via is the cut above met1 and its viaN the cut above metN, as in Magic's type names), and the two
# carry the same coefficients.
CONTACT_MODELS = {"mcon": "mrcl1", "via1": "mrcvia", "via2": "mrcvia2", "via3": "mrcvia3", "via4": "mrcvia4"}

_ASSIGNMENT = re.compile(r'\s*(\w+)\s*=\s*(\{[^{}]*\}|"[^"]*"|[^\s={}"]+)')
_NAME = re.compile(r"[A-Za-z_]\w*")


def resistor_models() -> Path:
    return pdk.combined_models() / "continuous" / "models_resistors.spice"


@dataclass(frozen=True)
class Coefficients:
    """Temperature coefficients of one resistor model of the kit, with the line of its .model card."""

    model: str
    tc1: float
    tc2: float
    tref: float
    line: int

    def factor(self, celsius: float) -> float:
        step = celsius - self.tref
        return 1.0 + self.tc1 * step + self.tc2 * step * step


def _spice_lines(path: Path):
    """Logical lines with the number of their first line, comments dropped and '+' lines joined."""
    first, text = 0, ""
    for number, line in enumerate(path.read_text(errors="replace").split("\n"), start=1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not text:
                raise TechError(f"{path}:{number}: continuation line with nothing to continue")
            text += " " + stripped[1:]
            continue
        if text:
            yield first, text
        first, text = number, stripped
    if text:
        yield first, text


def _assignments(text: str) -> dict[str, str] | None:
    out: dict[str, str] = {}
    position = 0
    while text[position:].strip():
        match = _ASSIGNMENT.match(text, position)
        if match is None:
            return None
        out[match.group(1).lower()] = match.group(2)
        position = match.end()
    return out


def read_coefficients(path: Path | None = None, models=None) -> dict[str, Coefficients]:
    """tc1, tc2 and tref of the named resistor models (by default those of the routing layers and contacts),
    from the kit's models_resistors.spice."""
    path = Path(path) if path is not None else resistor_models()
    wanted = [m.lower() for m in (models if models is not None else
                                  (*LAYER_MODELS.values(), *CONTACT_MODELS.values()))]
    if not path.is_file():
        raise TechError(f"{path}: no such kit model file")

    params: dict[str, tuple[str, int]] = {}
    cards: dict[str, tuple[int, dict[str, str]]] = {}
    depth = 0
    for number, text in _spice_lines(path):
        keyword = text.split()[0].lower()
        if keyword == ".subckt":
            depth += 1
        elif keyword == ".ends":
            if depth == 0:
                raise TechError(f"{path}:{number}: .ends without .subckt")
            depth -= 1
        elif depth:
            continue
        elif keyword == ".param":
            found = _assignments(text[len(keyword):])
            if not found:
                raise TechError(f"{path}:{number}: garbled .param line {text!r}")
            for name, value in found.items():
                if name in params:
                    raise TechError(f"{path}:{number}: parameter {name} set again (first at line {params[name][1]})")
                params[name] = (value, number)
        elif keyword == ".model":
            words = text.split(None, 3)
            if len(words) < 2 or words[1].lower() not in wanted:
                continue
            name = words[1].lower()
            found = _assignments(words[3]) if len(words) == 4 else {}
            if len(words) < 3 or words[2].lower() != "r" or found is None:
                raise TechError(f"{path}:{number}: garbled .model line for {name}: {text!r}")
            if name in cards:
                raise TechError(f"{path}:{number}: model {name} given again (first at line {cards[name][0]})")
            cards[name] = (number, found)

    def number_of(text: str, name: str, line: int, key: str) -> float:
        bare = text[1:-1].strip() if text.startswith("{") else text
        try:
            return float(bare)
        except ValueError:
            pass
        if not _NAME.fullmatch(bare):
            raise TechError(f"{path}:{line}: {key} of model {name} is an expression {text!r}, which is not read here")
        if bare.lower() not in params:
            raise TechError(f"{path}:{line}: model {name} names parameter {bare} for {key}, which no .param sets")
        value, param_line = params[bare.lower()]
        try:
            return float(value)
        except ValueError:
            raise TechError(f"{path}:{param_line}: parameter {bare} is not a number: {value!r}") from None

    out = {}
    for name in wanted:
        if name not in cards:
            raise TechError(f"{path}: no .model line for {name}")
        line, fields = cards[name]
        for key in ("tc1", "tc2", "tref"):
            if key not in fields:
                raise TechError(f"{path}:{line}: model {name} gives no {key}")
        values = {key: number_of(fields[key], name, line, key) for key in ("tc1", "tc2", "tref")}
        out[name] = Coefficients(name, values["tc1"], values["tc2"], values["tref"], line)
    return out


def at_temperature(style: TechStyle, celsius: float, coefficients: dict[str, Coefficients] | None = None) \
        -> TechStyle:
    """The style with its sheet and contact resistance scaled to the temperature by the kit's coefficients,
    R(T) = R(tref) (1 + tc1 (T - tref) + tc2 (T - tref)^2)."""
    if style.celsius is not None:
        raise TechError(f"style {style.style} is already scaled to {style.celsius:g} C")
    if coefficients is None:
        coefficients = read_coefficients()

    # the styles carry no temperature and follow the kit's own resistor parameters (ngspice() has rm1 and rcl1
    # exactly), which the models hold at tref, so a style value is taken as the value at tref
    models = {layer: LAYER_MODELS.get(layer) for layer in style.sheet_ohm_sq}
    models.update({contact: CONTACT_MODELS.get(contact) for contact in style.via_names.values()})
    factors: dict[str, float] = {}
    for name, model in models.items():
        if model is None:
            raise TechError(f"{style.tech}: no kit resistor model is known for {name} of style {style.style}")
        if model not in coefficients:
            raise TechError(f"no temperature coefficients of model {model}, which {name} takes")
        factors[name] = coefficients[model].factor(celsius)
    bad = [name for name, factor in factors.items() if not factor > 0]
    if bad:
        raise TechError(f"resistance of {bad[0]} scales by {factors[bad[0]]:g} at {celsius:g} C")
    return replace(
        style,
        sheet_ohm_sq={layer: ohm * factors[layer] for layer, ohm in style.sheet_ohm_sq.items()},
        via_ohm={pair: ohm * factors[style.via_names[pair]] for pair, ohm in style.via_ohm.items()},
        celsius=float(celsius),
        resistance_factors=factors,
    )


def at_corner(style: TechStyle, corner: str, coefficients: dict[str, Coefficients] | None = None) -> TechStyle:
    _, _, celsius = pdk.corner(corner)
    return at_temperature(style, celsius, coefficients)


def scaling_line(style: TechStyle) -> str:
    if style.celsius is None:
        raise TechError(f"style {style.style} is not scaled to a temperature")
    factors = ", ".join(f"{name} {factor:.4f}" for name, factor in style.resistance_factors.items())
    return f"resistance of style {style.style} at {style.celsius:g} C over the style's own: {factors}"
