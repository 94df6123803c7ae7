from __future__ import annotations

import os
import re
import selectors
import subprocess
from collections.abc import Sequence
from pathlib import Path

from isocross.spice.raw import RawError, RawPlot, read_raw
from isocross.spice.slots import slot


class SimulationError(RuntimeError):
    pass


SPICEINIT = """set num_threads=1
set ng_nomodcheck
set ngbehavior=hsa
set norefvalue
set numdgt=10
"""

# ngspice 45 message forms, each matched at the start of a line, so that a title or node name
# holding the word error passes
ALARMS = tuple(re.compile(form) for form in (
    r"Error\b",
    r"ERROR: ",
    r"Warning\b",
    r"warning, ",
    r"doAnalyses: ",
    r"\w+ simulation\(s\) aborted",
    r"Transient solution failed",
    r"Undefined parameter ",
    r"Cannot compute substitute",
    r"\S+: no such command available",
))

# the kit's pw2nd diode model sets ikr = 0, which ngspice reports for each such diode as it loads it;
# the high-injection knee that this turns off lies far beyond an antenna diode held in reverse
KIT_NOTICES = (re.compile(r"Warning: [\w.]+:ndiode: IKR too small - model effect disabled!"),)

# ngspice prints this only when it has read the .spiceinit beside the deck
_SPICEINIT_READ = re.compile(r"^Note: Compatibility modes selected: hs a\s*$")


def alarm_lines(log_text: str) -> list[tuple[int, str]]:
    found = []
    for number, line in enumerate(log_text.splitlines(), 1):
        if any(form.match(line) for form in ALARMS) and not any(form.fullmatch(line.strip()) for form in KIT_NOTICES):
            found.append((number, line.strip()))
    return found


def _run_logged(command: list[str], folder: Path, environment: dict[str, str], log_path: Path) -> int:
    # ngspice buffers stdout but not stderr, so one shared file can get a message spliced into the
    # middle of a line; each stream is read on its own and only whole lines are written
    with subprocess.Popen(
        command, cwd=folder, env=environment,
        stdin=subprocess.DEVNULL, stdout=subprocess.PIPE, stderr=subprocess.PIPE,
    ) as process, open(log_path, "wb") as log, selectors.DefaultSelector() as selector:
        pending = {}
        for stream in (process.stdout, process.stderr):
            selector.register(stream, selectors.EVENT_READ)
            pending[stream] = b""

        while selector.get_map():
            for key, _ in selector.select():
                stream = key.fileobj
                chunk = os.read(stream.fileno(), 65536)
                if not chunk:
                    selector.unregister(stream)
                    if pending[stream]:
                        log.write(pending[stream] + b"\n")
                    continue
                *lines, pending[stream] = (pending[stream] + chunk).split(b"\n")
                for line in lines:
                    log.write(line + b"\n")

        return process.wait()


def run_batch(
    deck: str, folder: Path, raw_files: Sequence[str], keep_raw: bool = False
) -> dict[str, list[RawPlot]]:
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck_path = folder / "deck.sp"
    log_path = folder / "deck.log"
    raw_paths = {name: folder / name for name in raw_files}

    # stale raw files would pass for this run's output
    for path in raw_paths.values():
        path.unlink(missing_ok=True)

    deck_path.write_text(deck)
    (folder / ".spiceinit").write_text(SPICEINIT)

    # SPICE_USERINIT_DIR would take precedence over the .spiceinit beside the deck
    environment = {key: value for key, value in os.environ.items() if key != "SPICE_USERINIT_DIR"}
    environment["OMP_NUM_THREADS"] = "1"

    try:
        try:
            with slot():
                returncode = _run_logged(["ngspice", "-b", deck_path.name], folder, environment, log_path)
        except FileNotFoundError:
            raise SimulationError(f"ngspice not found on PATH, so {deck_path} was not simulated") from None

        log_text = log_path.read_text(errors="replace")
        alarms = alarm_lines(log_text)
        if alarms:
            number, line = alarms[0]
            more = f" and {len(alarms) - 1} more such lines" if len(alarms) > 1 else ""
            raise SimulationError(f"{log_path}:{number}: {line}{more}")
        if returncode != 0:
            raise SimulationError(f"{log_path}: ngspice exited with code {returncode}")
        if not any(_SPICEINIT_READ.match(line) for line in log_text.splitlines()):
            raise SimulationError(
                f"{log_path}: ngspice did not report the settings of {folder / '.spiceinit'}"
            )

        results = {}
        for name, path in raw_paths.items():
            if not path.is_file():
                raise SimulationError(f"{path}: raw file not written (see {log_path})")
            if path.stat().st_size == 0:
                raise SimulationError(f"{path}: raw file is empty (see {log_path})")
            try:
                results[name] = read_raw(path)
            except RawError as exc:
                raise SimulationError(f"{exc} (see {log_path})") from None
        return results
    finally:
        if not keep_raw:
            for path in raw_paths.values():
                path.unlink(missing_ok=True)
