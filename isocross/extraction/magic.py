from __future__ import annotations

import os
import re
import shutil
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from isocross.kit import pdk

STYLES = {
    "tt_025C_1v80": "ngspice()",
    "ss_100C_1v60": "ngspice(hrhc)",
    "ff_n40C_1v95": "ngspice(lrlc)",
}
SCRIPT = pdk.ROOT / "tcl" / "extract.tcl"
SUPPLY_PINS = ("VPWR", "VGND", "VPB", "VNB")

# every line that Magic 8.3 prints on a clean extraction of a kit block; anything else stops the run
LOG_FORMS = [re.compile(form) for form in (
    r"",
    r"Magic \d+\.\d+ revision \d+ - Compiled on .*",
    r"Starting magic under Tcl interpreter",
    r"Using the terminal as the console\.",
    r"Using NULL graphics device\.",
    r"WARNING: RLIMIT_NOFILE is above \d+ and Tcl_Version<9 this may cause runtime issues \[rlim_cur=\d+\]",
    r"Processing system \.magicrc file",
    r"Sourcing design \.magicrc for technology sky130A \.\.\.",
    r"Loading sky130A Device Generator Menu \.\.\.",
    r"\d+ Magic internal units = \d+ Lambda",
    r"Scaled tech values by \d+ / \d+ to match internal grid scaling",
    r"Input style sky130\(\): scaleFactor=\d+, multiplier=\d+",
    r"Loading \"[^\"]+\" from command line\.",
    r"Switching to (WIRING|PICK|NETLIST|BOX) tool\.",
    r"Warning: Calma reading is not undoable!  I hope that's OK\.",
    r"Library written using GDS-II Release \d+\.\d+",
    r"Library name: \S+",
    r"Reading \"[^\"]+\"\.",
    r"Extraction style is now \"[^\"]+\"",
    r"The following types are not handled by extraction and will be treated as non-electrical types:",
    r"    ubm ",
    r"Extracting \S+ into \S+\.ext:",
    r"exttospice finished\.",
    r"ISOCROSS FEEDBACK \d+",
    r"ISOCROSS NETLIST LINES \d+",
    r"ISOCROSS EXTRACT DONE",
)]

# The kit's diode_2 layout gives one extraction warning in every style ("Could not determine device
# boundary"); its netlist is still whole. Exactly these lines are let through, once each.
KIT_NOTICES = (
    "sky130_fd_sc_hd__diode_2: 1 warning",
    "Total of 1 warning.",
    "Feedback #1: Could not determine device boundary",
)


# Magic's notes on off-grid input of a 1 nm GDS are counted rather than stopped on, because their effect was
# measured as small. Moving the 29 off-grid gcd labels (y 242 nm) onto the grid changed no port, node cap or
# netlist cap beyond Magic's own run-to-run rounding, and a met1 edge snapped by 2 nm at 140 nm space moved its
# coupling cap by 0.5 %.
GRID_NOTICES = {
    "rescaled": re.compile(r"CIF file read warning: CIF style sky130\(\): units rescaled by factor of 5 / 1"),
    "snapped": re.compile(r"CIF file read warning: Input off lambda grid by 2/5; snapped to grid\."),
}


class MagicError(RuntimeError):
    pass


@dataclass
class Extraction:
    corner: str
    style: str
    top: str
    folder: Path
    seconds: float
    netlist_lines: int
    notices: dict[str, int] = field(default_factory=lambda: dict.fromkeys(GRID_NOTICES, 0))

    @property
    def spice(self) -> Path:
        return self.folder / f"{self.top}.spice"

    @property
    def log(self) -> Path:
        return self.folder / "magic.log"

    def ext(self, cell: str) -> Path:
        return self.folder / f"{cell}.ext"


def style_of(corner: str) -> str:
    if corner not in STYLES:
        raise MagicError(f"no Magic extraction style for corner {corner!r}; corners are {', '.join(STYLES)}")
    return STYLES[corner]


def magic_rc() -> Path:
    return pdk.pdk_root() / pdk.KIT / "libs.tech" / "magic" / f"{pdk.KIT}.magicrc"


def check_log(path: Path) -> int:
    """Line count of the netlist that Magic reports; any line outside the known forms stops the run."""
    return read_log(path)[0]


def read_log(path: Path) -> tuple[int, dict[str, int]]:
    """Netlist line count and the count of each grid notice, after the checks of check_log."""
    if not path.is_file():
        raise MagicError(f"{path}: Magic wrote no log")
    lines = path.read_text(errors="replace").splitlines()
    failed = [n for n, line in enumerate(lines, 1) if line.startswith("ISOCROSS EXTRACT FAILED")]
    if failed:
        raise MagicError(f"{path}:{failed[0]}: {lines[failed[0] - 1][len('ISOCROSS EXTRACT FAILED: '):]}")

    notices = list(KIT_NOTICES)
    grid = dict.fromkeys(GRID_NOTICES, 0)
    for number, line in enumerate(lines, 1):
        if line in notices:
            notices.remove(line)
            continue
        kind = next((kind for kind, form in GRID_NOTICES.items() if form.fullmatch(line)), None)
        if kind:
            grid[kind] += 1
            continue
        if not any(form.fullmatch(line) for form in LOG_FORMS):
            raise MagicError(f"{path}:{number}: unexpected Magic output {line.strip()!r}")

    feedback = [int(line.split()[-1]) for line in lines if line.startswith("ISOCROSS FEEDBACK")]
    done = [line for line in lines if line == "ISOCROSS EXTRACT DONE"]
    counts = [int(line.split()[-1]) for line in lines if line.startswith("ISOCROSS NETLIST LINES")]
    if len(feedback) != 1 or len(done) != 1 or len(counts) != 1:
        raise MagicError(f"{path}: Magic stopped before the end of the extraction script")
    seen = len(KIT_NOTICES) - len(notices)
    if seen not in (0, len(KIT_NOTICES)) or feedback[0] != (1 if seen else 0):
        raise MagicError(f"{path}: {feedback[0]} feedback entries, but only the diode_2 notice is known")
    return counts[0], grid


def grid_summary(notices: dict[str, int]) -> str:
    """One line for the extraction printout; counts are of log lines, not of shapes.

    Magic printed a single snap line for four off-grid met1 edges in one cell.
    """
    return (f"Magic grid notices: {notices.get('rescaled', 0)} units rescaled by 5 / 1, "
            f"{notices.get('snapped', 0)} snapped to grid")


def extract_block(gds: str | Path, top: str, corner: str, folder: str | Path, magic: str = "magic") -> Extraction:
    """Magic run of one corner's style; the folder gets the .ext files and the flat netlist."""
    style = style_of(corner)
    gds = Path(gds).resolve()
    folder = Path(folder).resolve()
    if not gds.is_file():
        raise MagicError(f"{gds}: no such GDS file")
    if shutil.which(magic) is None:
        raise MagicError(f"Magic ({magic}) is not on PATH")
    for path in (magic_rc(), SCRIPT):
        if not path.is_file():
            raise MagicError(f"{path}: no such file")
    folder.mkdir(parents=True, exist_ok=True)
    for stale in [*folder.glob("*.ext"), folder / f"{top}.spice", folder / "magic.log"]:
        stale.unlink(missing_ok=True)

    env = dict(os.environ, ISOCROSS_GDS=str(gds), ISOCROSS_TOP=top, ISOCROSS_STYLE=style, OMP_NUM_THREADS="1",
               PDK_ROOT=str(pdk.pdk_root()))
    log = folder / "magic.log"
    start = time.monotonic()
    with open(log, "w") as handle:
        proc = subprocess.run([magic, "-dnull", "-noconsole", "-rcfile", str(magic_rc()), str(SCRIPT)],
                              cwd=folder, env=env, stdout=handle, stderr=subprocess.STDOUT,
                              stdin=subprocess.DEVNULL)
    seconds = time.monotonic() - start
    lines, notices = read_log(log)
    if proc.returncode != 0:
        raise MagicError(f"{log}: Magic exited with {proc.returncode}")
    result = Extraction(corner, style, top, folder, seconds, lines, notices)
    for path in (result.spice, result.ext(top)):
        if not path.is_file() or path.stat().st_size == 0:
            raise MagicError(f"{path}: Magic wrote no such file at {corner}, see {log}")
    check_style(result)
    return result


def check_style(result: Extraction) -> None:
    """Magic falls back to its default style, with no error, when asked for one it does not know."""
    written = read_ext(result.ext(result.top)).style
    if written != result.style:
        raise MagicError(f"{result.ext(result.top)}: extracted in style {written!r}, not {result.style!r}")


def extract_corners(gds: str | Path, top: str, corners: list[str], build: str | Path, workers: int,
                    magic: str = "magic") -> dict[str, Extraction]:
    """One Magic process per corner in build/CORNER/magic/, side by side."""
    build = Path(build)
    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        futures = {c: pool.submit(extract_block, gds, top, c, build / c / "magic", magic) for c in corners}
        return {c: f.result() for c, f in futures.items()}


def load_extraction(top: str, corner: str, folder: str | Path) -> Extraction:
    """An extraction already in its folder, checked as after a run."""
    folder = Path(folder).resolve()
    lines, notices = read_log(folder / "magic.log")
    result = Extraction(corner, style_of(corner), top, folder, float("nan"), lines, notices)
    for path in (result.spice, result.ext(top)):
        if not path.is_file():
            raise MagicError(f"{path}: no such file; run isocross extract --corner {corner}")
    check_style(result)
    return result


# .ext files and the flat netlist

@dataclass
class Use:
    cell: str
    name: str
    transform: tuple[int, int, int, int, int, int]

    def apply(self, x: float, y: float) -> tuple[float, float]:
        a, b, c, d, e, f = self.transform
        return a * x + b * y + c, d * x + e * y + f


@dataclass
class ExtCell:
    """One cell's .ext; capacitance in farad, coordinates in Magic units of unit_um."""

    name: str
    unit_um: float
    style: str = ""
    ports: list[str] = field(default_factory=list)
    node_cap: dict[str, float] = field(default_factory=dict)
    caps: list[tuple[str, str, float]] = field(default_factory=list)
    uses: list[Use] = field(default_factory=list)
    merges: list[tuple[str, str]] = field(default_factory=list)
    substrate: str | None = None
    devices: int = 0

    def pin_capacitance(self) -> dict[str, dict[str, float]]:
        """Whole capacitance of each signal port node: to ground ('') and to every other node by name."""
        grounds = set(SUPPLY_PINS) | ({self.substrate} if self.substrate else set())
        out = {pin: {"": self.node_cap.get(pin, 0.0)} for pin in self.ports if pin not in grounds}
        for a, b, farad in self.caps:
            for pin, other in ((a, b), (b, a)):
                if pin in out:
                    key = "" if other in grounds else other
                    out[pin][key] = out[pin].get(key, 0.0) + farad
        return out


_TOKEN = re.compile(r'"[^"]*"|\S+')
# keywords of the .ext files that Magic 8.3 writes for the kit's cells and blocks
EXT_KEYWORDS = {"timestamp", "version", "tech", "style", "scale", "resistclasses", "parameters", "port", "node",
                "substrate", "cap", "use", "merge", "equiv", "device", "fet"}


def read_ext(path: str | Path) -> ExtCell:
    path = Path(path)
    if not path.is_file():
        raise MagicError(f"{path}: no such .ext file")
    cell = ExtCell(path.stem, 0.0)
    cap_scale = 0.0
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = [w.strip('"') for w in _TOKEN.findall(line)]
        if not words:
            continue
        try:
            key = words[0]
            if key == "scale":
                cap_scale = float(words[2])
                cell.unit_um = float(words[3]) * 1e-8
            elif key == "style":
                cell.style = words[1]
            elif key == "use":
                cell.uses.append(Use(words[1], words[2], tuple(int(w) for w in words[3:9])))
                if len(cell.uses[-1].transform) != 6:
                    raise IndexError
            elif key == "port":
                cell.ports.append(words[1])
            elif key in ("node", "substrate"):
                cell.node_cap[words[1]] = float(words[3]) * cap_scale * 1e-18
                if key == "substrate":
                    cell.substrate = words[1]
            elif key == "cap":
                cell.caps.append((words[1], words[2], float(words[3]) * cap_scale * 1e-18))
            elif key in ("merge", "equiv"):
                cell.merges.append((words[1], words[2]))
            elif key in ("device", "fet"):
                cell.devices += 1
            elif key not in EXT_KEYWORDS:
                raise MagicError(f"{path}:{number}: unknown .ext keyword {key!r}")
            if key in ("node", "substrate", "cap") and cap_scale <= 0:
                raise MagicError(f"{path}: no scale line before the {key} line {number}")
        except (IndexError, ValueError):
            raise MagicError(f"{path}:{number}: garbled line {line.strip()!r}") from None
    if cell.unit_um <= 0 or cap_scale <= 0:
        raise MagicError(f"{path}: no scale line")
    return cell


_SI = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def spice_value(word: str) -> float:
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([afpnum]?)", word)
    if not match:
        raise ValueError(word)
    return float(match.group(1)) * _SI.get(match.group(2), 1.0)


def read_netlist_caps(path: str | Path, lines: int) -> list[tuple[str, str, float]]:
    """Capacitors of Magic's flat netlist in farad, zero values left out; lines is Magic's own count."""
    path = Path(path)
    if not path.is_file():
        raise MagicError(f"{path}: no such netlist")
    text = path.read_text().rstrip("\n").split("\n")
    if len(text) != lines:
        raise MagicError(f"{path}: {len(text)} lines, but Magic wrote {lines}; the netlist is truncated")
    out = []
    for number, line in enumerate(text, 1):
        if not line or line[0] in "*X":
            continue
        words = line.split()
        if line[0] != "C" or len(words) < 4 or (len(words) > 4 and words[4] != "$"):
            raise MagicError(f"{path}:{number}: unparsed netlist line {line.strip()!r}")
        try:
            value = spice_value(words[3])
        except ValueError:
            raise MagicError(f"{path}:{number}: garbled capacitor value {words[3]!r}") from None
        if value < 0:
            raise MagicError(f"{path}:{number}: negative capacitor {line.strip()!r}")
        if value > 0:
            out.append((words[1], words[2], value))
    return out
