import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from isocross.extraction.tech import read_tech_style

SCRIPT = Path(__file__).parent / "cases" / "twowire" / "twowire.tcl"
MAGIC_RC = Path("/opt/pdk/sky130A/libs.tech/magic/sky130A.magicrc")

# drawn by the script: metal1 at the width and spacing of rules met1.1 and met1.2
LENGTH_UM = 100.0
WIDTH_UM = 0.14
SPACING_UM = 0.14

STYLES = {"tt_025C_1v80": "ngspice()", "ss_100C_1v60": "ngspice(hrhc)", "ff_n40C_1v95": "ngspice(lrlc)"}

# Every figure must agree with its hand value within 1 %, so a factor of two in any term fails.
# The netlist prints six digits.
BOUND = 0.01

_UNITS = {"a": 1e-18, "f": 1e-15, "p": 1e-12}


def hand_figures(style: str) -> tuple[float, float]:
    """Ground capacitance of one wire and coupling between the two, in farad, from the tech file's values."""
    tech = read_tech_style(style)
    area = tech.area_af_um2["met1"]
    fringe = tech.fringe_af_um["met1"]
    assert SPACING_UM < tech.sidehalo_um

    # The neighbour blocks part of the fringe of the facing edge. What still reaches the substrate is
    # 0.6366 * atan(m * spacing) of it, with m = 0.02 / um times the area capacitance in aF/um^2
    # (Magic 8.3 extractor, fringe shielding of routine extRemoveSubcap). The outer edge and the two
    # ends keep their whole fringe.
    facing = 0.6366 * math.atan(0.02 * area * SPACING_UM)
    ground = area * LENGTH_UM * WIDTH_UM + fringe * (LENGTH_UM + 2 * WIDTH_UM + facing * LENGTH_UM)

    # Parallel wire capacitance falls as the inverse of the distance between the edges (Magic
    # Maintainer's Manual #2: The Technology File, section "Extract section"). The defaultsidewall
    # offset is added to the distance, and the pair of edges gets the coefficient once
    # (Magic 8.3 extractor, routine extSideCommon).
    coupling = tech.sidewall_af_um["met1"] * LENGTH_UM / (SPACING_UM + tech.sidewall_offset_um["met1"])
    return ground * 1e-18, coupling * 1e-18


def read_capacitors(path: Path) -> dict[frozenset[str], float]:
    if not path.is_file():
        pytest.fail(f"{path}: Magic wrote no netlist")
    caps = {}
    for number, line in enumerate(path.read_text().split("\n"), 1):
        if not line.strip() or line.startswith("*"):
            continue
        match = re.fullmatch(r"C\d+ (\S+) (\S+) (\d+(?:\.\d*)?(?:e[-+]?\d+)?)([afp])", line.strip())
        if not match:
            pytest.fail(f"{path}:{number}: unparsed netlist line {line!r}")
        nodes = frozenset(match.group(1, 2))
        if nodes in caps:
            pytest.fail(f"{path}:{number}: second capacitor between {' and '.join(sorted(nodes))}")
        caps[nodes] = float(match.group(3)) * _UNITS[match.group(4)]
    return caps


def run_magic(style: str, folder: Path) -> list[str]:
    if shutil.which("magic") is None:
        pytest.fail("magic is not on PATH")
    if not MAGIC_RC.is_file():
        pytest.fail(f"{MAGIC_RC}: no such Magic rc file")
    env = dict(os.environ, TWOWIRE_STYLE=style, PDK_ROOT="/opt/pdk")
    proc = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGIC_RC), str(SCRIPT)], cwd=folder,
                          env=env, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=120)
    lines = (proc.stdout + proc.stderr).split("\n")
    (folder / "magic.log").write_text("\n".join(lines))
    for number, line in enumerate(lines, 1):
        if re.search(r"error", line, re.IGNORECASE) and line.strip() != "No errors found.":
            pytest.fail(f"{folder / 'magic.log'}:{number}: {line.strip()}")
    if proc.returncode != 0 or "TWOWIRE DONE" not in lines:
        pytest.fail(f"Magic stopped before the end of {SCRIPT.name} (exit {proc.returncode}), see {folder}")
    return lines


@pytest.mark.slow
@pytest.mark.parametrize("corner", list(STYLES))
def test_two_wires(corner, tmp_path):
    style = STYLES[corner]
    lines = run_magic(style, tmp_path)

    # Magic goes on with its default style when it does not know the one asked for
    ext = (tmp_path / "twowire.ext").read_text().split("\n")
    assert f"style {style}" in ext

    # the wires pass the tech's DRC, and a probe one grid step narrower and closer fails both rules
    assert [line for line in lines if line.startswith("TWOWIRE WIRES")] == []
    probe = {line.removeprefix("TWOWIRE PROBE ") for line in lines if line.startswith("TWOWIRE PROBE")}
    assert probe == {"Metal1 width < 0.14um (met1.1)", "Metal1 spacing < 0.14um (met1.2)"}

    caps = read_capacitors(tmp_path / "twowire.spice")
    ground_a = frozenset({"A", "VSUBS"})
    ground_b = frozenset({"B", "VSUBS"})
    coupling_ab = frozenset({"A", "B"})
    assert set(caps) == {ground_a, ground_b, coupling_ab}

    ground, coupling = hand_figures(style)
    for name, nodes, hand in (("ground A", ground_a, ground), ("ground B", ground_b, ground),
                              ("coupling", coupling_ab, coupling)):
        ratio = caps[nodes] / hand
        print(f"{corner} {style} {name}: Magic {caps[nodes] * 1e15:.6g} fF, hand {hand * 1e15:.6g} fF, "
              f"ratio {ratio:.6f}")
        assert caps[nodes] == pytest.approx(hand, rel=BOUND, abs=0), f"{name} ratio {ratio:.4f}"
